* ABBA/BAAB nfet pair: systematic drain-current mismatch
* Both halves see the same gate, drain and source voltages, so any difference in
* drain current comes from the layout's wiring and diffusion geometry.
vsup vdd 0 {vdd}
vga ga 0 1.5
vgb gb 0 1.5
vda da 0 {vdd/2}
vdb db 0 {vdd/2}
vs s 0 0
xdut da db ga gb s 0 pair_abba_baab_n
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
