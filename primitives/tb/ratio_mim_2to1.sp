* MiM 2:1 array: capacitance of A and B and their ratio
* Each top plate is driven in turn with 1 V AC while the other is held at AC
* ground, and the capacitance is read from the current into BOT, also held at
* AC ground. Current that the driven plate's wiring sends to TB, TA or VSS is
* not counted.
vta ta 0 dc 0 ac 1
vtb tb 0 dc 0 ac 0
vbot bot 0 dc 0
xdut ta tb bot 0 mim_2to1
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_a = 1e15 * imag(i(vbot)) / (2 * pi * frequency)
alter vta acmag = 0
alter vtb acmag = 1
ac lin 1 1meg 1meg
let c_b = 1e15 * imag(i(vbot)) / (2 * pi * frequency)
let c_a_ff = ac1.c_a
let c_b_ff = c_b
let ratio_error = 100 * (c_a_ff / (2 * c_b_ff) - 1)
echo "c_a_ff = $&c_a_ff"
echo "c_b_ff = $&c_b_ff"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
