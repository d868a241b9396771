# Bootstrapped floating resistor

The gate of M2 follows X through the source follower M4, whose only bias is M3's current, Kp (a + VTn - abs(VTp))^2. When that current starves (100 kOhm, sf, 0 C: 9.0 kHz on the schematic) the gate lags X and abs(Y) falls. This variant keeps the 16 devices and their sizes and adds a capacitor Cb from each port to the gate that follows it: X to the gate of M2 (g2) and Y to the gate of M1 (g1), each made of MiM units of 10 x 10 um. At DC the capacitors carry nothing, so every DC figure is the base design's. Above gm4 / (2 pi Cb) the gate follows the port through the divider Cb / (Cb + Cg), where Cg is what else loads the gate (mostly M2's own gate capacitance, 145 fF at tt), and the follower no longer sets the speed. What is left is the mirrors' pole.

The price is a step in abs(Y) between gm4 / (2 pi (Cb + Cg)) and gm4 / (2 pi Cb): above it the port device's gate sees only k = Cb / (Cb + Cg) of the port's swing, so abs(Y) sits at about (1 + k) / 2 of its DC value, 0.984 for 25 units (-0.14 dB) and 0.95 for 8 units (-0.42 dB). A filter that uses the tile therefore sees an R 1.6% (25 units) or 5% (8 units) above the DC value that the tune bench measures, from a few kHz up, and the filter row, which builds its reference from the DC R, would see that gap. The capacitors also cost area. The library's MiM array with a dummy ring is 5,184 um2 for 8 + 8 units and 10,586 um2 for 24 + 24 units, against 1,800 um2 left under the area row by the sizing's estimate of 18,196 um2, unless the capacitors sit above the devices.

## How it is run

`make.py` writes each variant's netlist from `studies/closing/base/build/floating_resistor.spice` with the capacitors added inside the cell as repeated `sky130_fd_pr__cap_mim_m3_1` units, and a configuration that is `signoff/floating_resistor.toml` with the schematic pointing at that netlist. The variants are:

| Variant | Sizes | Units on each side | Cb |
|---|---|---|---|
| b8 | committed (`studies/closing/base/sizing.toml`) | 8 | 1.65 pF |
| b25 | committed | 25 | 5.15 pF |
| b25_mirror_l6 | `studies/closing/sizing/s_mirror_l6` (PMOS mirrors 10/6, NMOS mirrors 0.42/6.55) | 25 | 5.15 pF |

You run them with

    studies/closing/base/netlist.sh
    python3 studies/closing/bootstrap/make.py
    signoff sim studies/closing/bootstrap/NAME/floating_resistor.toml ac thd --schematic -j 6 --out build/closing/boot_all_NAME

and `tools/figures.py build/closing/boot_all_NAME` prints every figure at every corner. The figures below are from those runs on 2026-12-25, on the benches of commit ad1007a. The DC rows of b25 were checked with `signoff sim ... tune lin`: span, supply and linearity read the base figures at every corner to the printed digit, as they must. b25_mirror_l6 has the DC figures of s_mirror_l6 in `studies/closing/sizing/results.md`.

## Figures

f3dB is the worse of the two port currents. Where neither falls 3 dB below its low-frequency value inside the sweep, the ac post script takes the top of the sweep, 100 MHz, as a lower bound; those entries read "> 100000".

| Figure | Variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| bias_speed, f3dB / cutoff (at least 30) | base | 0.90 | 1.59 | 1.19 | 0.056 | 2.64 |
| | b8 | 3.56 | 4.37 | 2.69 | 3.58 | 3.80 |
| | b25 | 4.06 | 4.88 | 3.12 | 4.04 | 4.32 |
| | b25_mirror_l6 | 171.9 | 308.0 | 20.9 | 29.06 | 252.9 |
| f3dB at 25 kOhm (kHz) | base | 1236 | 908 | 1305 | 869 | 1098 |
| | b8 | 2075 | 1623 | 1979 | 1932 | 1637 |
| | b25 | 2368 | 1819 | 2294 | 2212 | 1855 |
| | b25_mirror_l6 | > 100000 | > 100000 | 15380 | > 100000 | > 100000 |
| f3dB at 50 kOhm (kHz) | base | 647 | 718 | 592 | 274 | 849 |
| | b8 | 1174 | 1236 | 1121 | 1150 | 1222 |
| | b25 | 1331 | 1380 | 1294 | 1299 | 1388 |
| | b25_mirror_l6 | > 100000 | > 100000 | 9342 | 9336 | > 100000 |
| f3dB at 100 kOhm (kHz) | base | 145.2 | 224.5 | 317.8 | 9.0 | 434.4 |
| | b8 | 609.8 | 652.7 | 839.5 | 595.4 | 638.4 |
| | b25 | 687.2 | 724.7 | 965.9 | 669.9 | 723.2 |
| | b25_mirror_l6 | > 100000 | > 100000 | 8217 | 4859 | > 100000 |
| admittance flatness to 1 MHz (dB, at most 1) | base | 5.73 | 5.00 | 6.38 | 11.34 | 3.92 |
| | b8 | 2.46 | 2.29 | 2.62 | 2.52 | 2.34 |
| | b25 | 1.95 | 1.83 | 2.05 | 2.02 | 1.82 |
| | b25_mirror_l6 | 0.28 | 0.25 | 0.32 | 0.28 | 0.28 |
| port asymmetry at 1 MHz (%) | base | -0.58 | -1.00 | -0.59 | -1.43 | -0.50 |
| | b25 | 0.04 | 0.09 | 0.02 | 0.01 | 0.11 |
| THD, worst drive (%, at most 0.3) | base | 0.86 | 3.84 | 0.51 | 3.02 | 2.99 |
| | b8 | 0.86 | 3.83 | 0.51 | 3.05 | 2.96 |
| | b25 | 0.85 | 3.77 | 0.50 | 2.95 | 2.81 |
| | b25_mirror_l6 | 0.82 | 3.72 | 0.46 | 2.78 | 2.75 |

At 25 kOhm the settings used 27.5, 40.1, 25.0, 30.6 and 40.5 kOhm (b8 and b25, as the base), and at 100 kOhm 68.8 kOhm at ff; b25_mirror_l6 used 59.6 kOhm there. The f3dB of the 10 mV step agrees with the ac sweep within 0.5% for b8 and b25 at every corner, and within 4.8% for b25_mirror_l6 at ff and sf, the two corners where abs(Y) falls 3 dB.

## What it shows

The capacitors remove the starvation of R2-3: at 100 kOhm and sf, f3dB rises from 9.0 kHz to 596 kHz with 8 units and 670 kHz with 25, and the least ratio of every corner lies between 2.7 and 4.9. The PMOS mirror pole, near 1.4 MHz at 50 kOhm with the committed 30/18 devices, then sets f3dB, so more capacitance gains little. With short mirrors as well (b25_mirror_l6) abs(Y) stays within 3 dB up to 100 MHz at tt, ss and fs and is flat within 0.32 dB to 1 MHz at every corner, which meets the admittance row, but bias_speed still reads 20.9 at ff and 29.06 at sf. Those mirrors lose the port agreement of 7 of 150 Monte Carlo samples (no counted VC point, so no setting) and move span_high at ff from 68.8 to 59.6 kOhm (`studies/closing/sizing/results.md`, s_mirror_l6). THD falls by at most 0.24 points, because the distortion comes from the held drive's triode, not from speed.

None of the variants is taken into the design. b8 and b25 leave bias_speed at a tenth of its limit at best, and their capacitors do not fit the area row beside the devices. b25_mirror_l6 comes closest but depends on mirrors that break the mismatch rows.
