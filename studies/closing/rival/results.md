# Rival floating resistor with cascoded mirrors

The rival keeps the core of the 16-device floating resistor (M1 to M6, M15, M16, N = 1 and R = 1/(2K(VDD - VC + Vov15))) and replaces its four simple mirrors with cascoded ones. It has 26 devices, all `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`, every channel 1 um or longer. M1, M2 and M15 sit in isolated p-wells with the body at the source, and M4 and M6 in their own n-wells, as in the base. Every added PMOS has its body at VDD and every added NMOS at VSS.

Each PMOS mirror is a wide-swing cascode. The diode M11 (and M7) is short and wide, 120/12 against 30/18 in the base, so its source-gate voltage at 10 uA drops from 1.60 V to 1.24 V at ss and the drain of M2 (and M1) rises by that much. The cascodes M21 and M22 (M17 and M18 in the chain of M1) share the gate vbp, so M11 and M12 see the same drain voltage whatever sits below M12. Each NMOS mirror is a stacked cascode. The diode M23 on M13 sets the gate of M24, so M14 sits at the drain voltage of M13 instead of at X. This removes the unequal drain voltages of the base (design review, O4 and B3) and takes the systematic offset from -5.5 mV to under 0.1 mV and the systematic port mismatch from about 2.3% to under 0.04%.

The bias vbp comes from the PMOS diode M25 and the NMOS M26, whose gate is the shifted control vcs. M26 carries 3.1 uA at the 50 kOhm setting at ss and 11.9 uA at ff, and 0.4 uA at VC = 0 at tt. The cascodes therefore also limit the current of the mirrors below the tuning range. Without the limit, a diode strong enough for the drain headroom at 4.5 V lets M1 and M2 saturate at VC = 0 at ff, and the supply rose to 157 uA in a trial (row at most 150), because 2 (I1 + I2) alone is then 147 uA. With it the supply peaks at 134.3 uA near VC = 3.3 V at ff. The bias adds current only at small a, as the architecture (Speed) prefers. A sink from VDD-referenced devices could not do this: its current rose 2.7 to 3 times from ss to ff, so no size gave both a saturated M11 at ss and the limit at ff.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| M1, M2 | nfet | 3.95/17 | port pair, unchanged |
| M3 to M6 | pfet | 2/20 | bias pairs and followers, unchanged |
| M15, M16 | nfet, pfet | 39/17, 0.42/20 | level shift, unchanged |
| M7, M8, M11, M12 | pfet | 120/12 | PMOS mirrors (diodes M7 and M11) |
| M17, M18, M21, M22 | pfet | 8/1 | PMOS cascodes, gates at vbp |
| M9, M10, M13, M14 | nfet | 5/20 | NMOS mirrors (diodes M9 and M13) |
| M19, M20, M23, M24 | nfet | 10/4 | NMOS cascodes, M19 and M23 diode-connected |
| M25 | pfet | 1.5/4 | cascode bias diode, drain vbp |
| M26 | nfet | 0.42/20 | cascode bias sink, gate at vcs |

## Running it

You netlist the schematic and run the benches with

    studies/closing/rival/run.sh                      # tune, hand, lin, op, offset, ports, ac, thd, tempco
    studies/closing/rival/run.sh lin op -- -j 8       # some benches, with options for signoff sim

The project's benches now carry the nodeset of the circuit that goes to layout, whose nets the rival lacks, so you run the script on the benches of commit 7189e89 or older, as the README of the base circuit explains. The script netlists `floating_resistor.sch` as the Makefile netlists the cell (xschem with `set lvs_netlist 1`) into `build/floating_resistor.spice` beside it. It then runs `signoff sim floating_resistor.toml BENCH --schematic` for each bench, one at a time, into `build/signoff/BENCH`. The configuration is the project's own with the schematic path changed. The hand and op posts size the kit from the committed `floating_resistor/sizing.toml`. They use only M1, M2, M15 and M16 from it, which the rival keeps, so the hand row, M15's rows and the drain margins hold for the rival. The mirror sizes in that file describe the base and are not used.

## Hand calculation of the headroom

The calculation was first made for the trial sizes (mirrors of 80/6) before they were simulated, and it predicted margins of +0.18 V at ss and +0.33 V at fs against +0.177 V and +0.326 V from the op bench. The table repeats it for the final sizes. It takes the operating point of the base at the 50 kOhm setting in the held drive (Y at VDD/2 = 2.25 V, X at 2.75 V), where M2 carries 9.9 uA at ss and 9.6 uA at fs and needs VDSAT = 0.87 V (ss) and 0.85 V (fs). The square law gives the source-gate voltage of M11 with KP of the PMOS near 25 uA/V2 at ss and 70 C and 30 uA/V2 at fs and 70 C (Device facts, less for the slow PMOS).

| | ss, 4.5 V, 70 C | fs, 4.5 V, 70 C |
|---|---|---|
| abs(VTp) of M11 | 0.97 V | 0.85 V |
| Vov of M11 at 120/12 | sqrt(2 x 9.9 / (25 x 10)) = 0.28 V | sqrt(2 x 9.6 / (30 x 10)) = 0.25 V |
| drain of M2 = VDD - VSG11 | 4.5 - 1.25 = 3.25 V | 4.5 - 1.10 = 3.40 V |
| VDS of M2 | 1.00 V | 1.15 V |
| VDS - VDSAT of M2, hand | +0.13 V | +0.30 V |
| the same, simulated (op bench) | +0.142 V | +0.289 V |
| the same, base | -0.224 V | -0.082 V |

M11 must stay saturated too, because its drain is the source of the cascode. Its drain sits at VDD - VSD11 with VSD11 = VSG25 - VSG21. With vbp 1.72 V below VDD at ss and M21 at 1.33 V, VSD11 is 0.39 V against a VDSAT of 0.24 V. M21 itself has VSG11 - VSD11 = 0.85 V across it against 0.25 V. The bias pair is the limit that the rival cannot move. In the held drive at u = +0.5 V, M3 has VSD3 = vcs - VX, and at fs that is 0.38 V against a VDSAT of 0.48 V. The architecture's inequality 2a <= VDD - VX - 2 VTn + abs(VTp) gives a <= 0.50 V at fs with X at 2.75 V, against a = 0.62 V at 50 kOhm. M1 to M6 and M15 fix this, and the mirrors do not enter it.

## Figures on the schematic

All figures are from `signoff sim ... --schematic` on the rival at commit time. The base figures are the signoff runs of 2026-12-25 at 559473b.

| Row | Limit | tt | ss | ff | sf | fs | Base, worst |
|---|---|---|---|---|---|---|---|
| span_low (kOhm) | at most 25 | 25.65 | 37.11 | 19.17 | 24.24 | 39.43 | 40.45 at fs |
| span_high (kOhm) | at least 100 | 199.7 | 319.2 | 136.6 | 221.1 | 284.5 | 68.8 at ff |
| linearity (%) | at most 2 | 1.43 | 3.08 | 1.05 | 1.49 | 5.69 | 14.44 at ss |
| drain_headroom (mV) | at least 0 | 487 | 142 | 806 | 177 | 289 | -224 at ss |
| offset, mean +- 3 sigma (mV) | -10 to 10 | -7.28, +5.94 | -7.49, +6.10 | -7.19, +5.82 | -7.10, +5.85 | -7.58, +6.16 | -11.3 at ff |
| port_mismatch_pos, mean +- 3 sigma (%) | -2 to 2 | -1.24, +1.58 | -1.17, +1.44 | -1.30, +1.68 | -1.32, +1.63 | -1.19, +1.49 | +2.32 at ff |
| port_mismatch_neg, mean +- 3 sigma (%) | -2 to 2 | -1.43, +1.16 | -1.33, +1.12 | -1.52, +1.20 | -1.47, +1.22 | -1.37, +1.14 | -2.29 at ff |
| supply_current (uA) | at most 150 | 88.2 | 53.1 | 134.3 | 77.3 | 53.2 | 132.7 at ff |
| hand (%) | -15 to 15 at tt | -1.90 | -2.49 | -1.85 | -2.19 | -2.52 | met |
| threshold_independence (%) | -2 to 2 | -0.50 | | | | | met |
| top_reach (kOhm) | at least 100 | 199.7 | 319.2 | 136.6 | 221.1 | 284.5 | met |
| m15_body (mV) | -1 to 1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 | met |
| m15_bias (%) | -10 to 10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 | met |
| offset, nominal (mV) | printed | -0.039 | -0.026 | -0.073 | -0.021 | -0.032 | about -5.5 |
| port mismatch, nominal (%) | printed | +0.014 | -0.012 | +0.033 | -0.002 | -0.006 | about 2.3 at ff |
| linearity_25k (%) | stretch, 2 | 21.98 | 26.31 | 1.42 | 25.97 | 24.35 | |
| linearity_100k (%) | stretch, 2 | 11.68 | 4.94 | 17.55 | 17.11 | 5.15 | |

The Monte Carlo rows ran 30 samples at each corner with the kit's mismatch. Their means are -0.6 mV to -0.7 mV for the offset and +0.14% to +0.19% (pos) and -0.11% to -0.16% (neg) for the ports, and 3 sigma is 6.5 mV to 6.9 mV and 1.2% to 1.5%. The offset's random part is mostly the bias pairs M3 to M6, which the rival keeps. The ports' random part is mostly the PMOS mirror devices, which is why they are 120/12 and not smaller: a VT sensitivity estimate gave 1.9% at 80/8 against 1.4% at 120/12.

The rival closes span_high, offset, port_mismatch_pos and port_mismatch_neg, and drain_headroom at every corner. It closes linearity at tt and sf, where the base failed, and keeps it at ff. It closes span_low at sf (24.24 kOhm) and keeps it at ff. It keeps supply_current, hand, threshold_independence, top_reach and M15's rows.

It leaves linearity open at ss (3.08%) and fs (5.69%), both in the held drive at u = +0.5 V. There the bias pair M3 (M5 in the other drive) leaves saturation as described above, its current falls and VSG4 drops by 22 mV at fs, which compresses the current of M2 by about 4%. Balanced, the deviation is 1.12% at ss and 1.18% at fs. It leaves span_low open at tt (25.65 kOhm), ss and fs, because R stops falling once M3 enters triode at mid common mode, the limit of design review B1. Both need a change to M3 to M6 or M15, which this attempt was not to make.

It breaks the area row. The sum of W times L grows from 3,209 um2 to 7,332 um2, almost all of it in the four PMOS mirror devices (2,160 um2 to 5,760 um2). The library's own estimate (`area_estimate` of the sizing module, with its primitives and its routing factor of 1.3, and the cascodes and bias added as interdigitated mirrors and single fingers) gives 27,300 um2 against 18,200 um2 for the base and the limit of 20,000 um2. Mirrors of 80/12 would take the estimate to 23,300 um2 with about the same estimated port mismatch, but span_low at sf becomes 25.03 kOhm and linearity at ss 3.56%.

## Behaviour below the tuning range

Below the counted range the cascode bias starves the mirrors. The resistance at mid common mode rises again as VC falls (about 780 kOhm at VC = 0 at tt, against about 21 kOhm in the base), and I_X and I_Y no longer agree, so the tune bench counts none of those points. The lowest counted VC is 3.81 V at tt, 3.56 V at ss, 3.98 V at ff, 3.60 V at sf and 3.53 V at fs (base: 3.98, 3.63, 4.33, 3.56 and 3.61 V), so the counted range is as wide as the base's or wider. A user who drives VC below the range sees a high resistance and not a low one.

## Speed

`studies/closing/rival/run.sh ac thd -- -j 5` on 2026-12-25, on the benches of commit ad1007a, gives the rival's admittance and distortion. Its mirrors are larger than the base's (PMOS 120/12 with cascodes), and it is as slow. The least f3dB over the filter's cutoff is 0.90, 1.47, 0.63, 0.060 and 2.13 at tt, ss, ff, sf and fs (bias_speed asks for 30), with f3dB at 100 kOhm of 144.5, 207.7, 115.2, 9.6 and 342.2 kHz. The follower M3/M4 is the base's, so at sf it starves just as the base's does.

Its THD at 10 kHz and 50 kOhm in the worst drive is 0.42, 0.80, 0.44, 0.58 and 1.56% at tt, ss, ff, sf and fs, against 0.51% to 3.84% for the base, because its drain headroom keeps the conducting port device saturated. The DC sweep of the same run predicts 0.33, 0.79, 0.37, 0.47 and 1.54%, so at tt, ff and sf a fifth of the rival's distortion at 10 kHz is not static. Why was not studied further.
