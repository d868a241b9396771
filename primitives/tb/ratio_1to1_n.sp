* 1:1 nfet mirror: output current against the reference
* The reference carries 10 uA for each of its 2 fingers. The output drain
* is held at the diode's voltage first, so any error comes from the layout,
* then 1 V and 4 V above the source for the mirror's output conductance.
vsup vdd 0 {vdd}
iref vdd da 20u
vs s 0 0
vout db 0 0
xdut da db s 0 mirror_1to1_n
.control
set num_threads=1
op
let vda = v(da)
alter vout dc = $&vda
op
let iout = -i(vout)
let error = 100 * (iout / (1 * 20e-6) - 1)
let iout_ua = iout * 1e6
let vda_v = v(da)
echo "diode_v = $&vda_v"
echo "out_ua = $&iout_ua"
echo "ratio_error_pct = $&error"
alter vout dc = 1
op
let error = 100 * (-i(vout) / (1 * 20e-6) - 1)
echo "ratio_error_1v_pct = $&error"
alter vout dc = 4
op
let error = 100 * (-i(vout) / (1 * 20e-6) - 1)
echo "ratio_error_4v_pct = $&error"
.endc
.end
