* A|BB|A nfet pair in isolated p-wells: systematic drain-current mismatch
* Both halves see the same gate, drain and source voltages, so any difference in
* drain current comes from the layout's wiring and diffusion geometry. The sources
* and their wells sit 1 V above ground, as M1 and M2 do in the floating resistor,
* and the drains 0.5 V above mid supply keep both halves in saturation.
vsup vdd 0 {vdd}
vga ga 0 2.5
vgb gb 0 2.5
vda da 0 {vdd/2+0.5}
vdb db 0 {vdd/2+0.5}
vsa sa 0 1.0
vsb sb 0 1.0
xdut da db ga gb sa sb vdd 0 pair_isolated_n
.control
set num_threads=1
op
let ia = -i(vda)
let ib = -i(vdb)
let mismatch = 100 * (ia - ib) / ia
let ia_ua = ia * 1e6
let ib_ua = ib * 1e6
echo "drain_a_ua = $&ia_ua"
echo "drain_b_ua = $&ib_ua"
echo "mismatch_pct = $&mismatch"
.endc
.end
