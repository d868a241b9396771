* 1:2 pfet mirror: output current against the reference
* The reference carries 10 uA for each of its 2 fingers. The output drain
* is held at the diode's voltage first, so any error comes from the layout,
* then 1 V and 4 V below the source for the mirror's output conductance.
vsup vdd 0 {vdd}
iref da 0 20u
vs s 0 {vdd}
vout db 0 0
xdut da db s vdd mirror_1to2_p
.control
set num_threads=1
op
let vda = v(da)
alter vout dc = $&vda
op
let iout = i(vout)
let error = 100 * (iout / (2 * 20e-6) - 1)
let iout_ua = iout * 1e6
let vsd_v = v(s) - v(da)
echo "diode_v = $&vsd_v"
echo "out_ua = $&iout_ua"
echo "ratio_error_pct = $&error"
let vlow = v(s) - 1
alter vout dc = $&vlow
op
let error = 100 * (i(vout) / (2 * 20e-6) - 1)
echo "ratio_error_1v_pct = $&error"
let vhigh = v(s) - 4
alter vout dc = $&vhigh
op
let error = 100 * (i(vout) / (2 * 20e-6) - 1)
echo "ratio_error_4v_pct = $&error"
.endc
.end
