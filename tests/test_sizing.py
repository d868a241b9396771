"""Floating resistor sizing"""

import dataclasses
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from floating_resistor import sizing

SIZING_CASES = CASES / "sizing"
TT = sizing.Corner("tt", "tt", 5.0, 27.0)
SIGNOFF = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5", "SIGNOFF_TEMP": "27"}

# Square law of M1 at tt, as a hand calculation
KP_N = 86e-6
VT_N = 0.77

# Schematic benches at 559473b. Nominal: signoff sim signoff/floating_resistor.toml offset (and ports)
# --schematic --samples 0, runs of 2026-12-25. Sampled: the 30-sample runs of the same day.
NOMINAL_OFFSET_MV = {"tt": -4.409, "ss": -2.561, "ff": -5.832, "sf": -3.304, "fs": -2.918}
NOMINAL_PORT_PCT = {"tt": (0.675, -0.680), "ss": (-0.537, 0.534), "ff": (1.423, -1.443),
                    "sf": (0.329, -0.330), "fs": (-0.362, 0.360)}
SAMPLED_OFFSET_SIGMA_MV = {"tt": 2.03, "ss": 2.07, "ff": 2.01, "sf": 1.99, "fs": 2.10}
SAMPLED_OFFSET_MEAN_MV = {"tt": -4.0, "ff": -5.3}
SAMPLED_PORT_SIGMA_PCT = (0.26, 0.5)
SAMPLED_PORT_FF_PCT = (2.32, -2.29)
DRAIN_MARGIN_MV = {"tt": 127, "ss": -224, "ff": 465, "sf": -147, "fs": -82}


@pytest.fixture(scope="module")
def tt_kit():
    print("characterising tt at the committed sizes", flush=True)
    return sizing.characterise(TT, sizing.load_sizes(ROOT / sizing.CHOSEN))


@pytest.fixture(scope="module")
def designed():
    return sizing.design(ROOT / sizing.LIMITS, log=lambda line: print(line, flush=True))


def within(hand, bench, factor=1.5):
    """Same sign and a ratio inside 1/factor to factor"""
    return hand * bench > 0 and 1 / factor <= hand / bench <= factor


def test_unknown_corner_stops():
    completed = subprocess.run([sys.executable, "-m", "floating_resistor.sizing", "--corner", "nokit_corner"], cwd=ROOT,
                               capture_output=True, text=True, timeout=120)
    print(f"exit {completed.returncode}: {completed.stderr.strip()}")
    assert completed.returncode == 2
    assert completed.stderr.startswith("sizing: corner nokit_corner is not in the specification (it has tt, ")
    assert "Traceback" not in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize("case, reader, message", [
    ("limits_no_corners.toml", sizing.corners, r"no \[\[corner\]\] entries"),
    ("limits_garbled.toml", sizing.corners, r"limits_garbled\.toml: .*line 5"),
    ("limits_garbled.toml", sizing.limits, r"limits_garbled\.toml: .*line 5"),
    ("limits_no_span_low.toml", sizing.limits, r"row or bound 'span_low' is missing"),
    ("limits_no_offset.toml", sizing.limits, r"row or bound 'offset' is missing"),
    ("limits_missing.toml", sizing.corners, r"limits_missing\.toml: the limits file is missing"),
    ("limits_missing.toml", sizing.limits, r"limits_missing\.toml: "),
    ("limits_unnamed_row.toml", sizing.limits, r"a \[\[spec\]\] row has no name"),
], ids=["no_corners-corners", "garbled-corners", "garbled-limits", "no_span_low-limits", "no_offset-limits", "missing-corners",
        "missing-limits", "unnamed-limits"])
def test_bad_limits_file_stops(case, reader, message):
    with pytest.raises(sizing.SizingError, match=message) as raised:
        reader(SIZING_CASES / case)
    print(f"{reader.__name__}({case}): {raised.value}")


@pytest.mark.parametrize("case", ["limits_no_corners.toml", "limits_garbled.toml", "limits_no_span_low.toml",
                                  "limits_missing.toml"])
def test_bad_limits_file_exits_2(case, capsys):
    # expect a stop before any ngspice run, with one line on stderr
    code = sizing.main(["--limits", str(SIZING_CASES / case)])
    error = capsys.readouterr().err
    print(f"{case}: exit {code}, {error.strip()}")
    assert code == 2
    assert error.startswith("sizing: ") and error.count("\n") == 1


def test_unknown_device_stops(monkeypatch):
    probes = list(sizing.PROBES)
    probes[0] = (probes[0][0], "nokit_fet", *probes[0][2:])
    monkeypatch.setattr(sizing, "PROBES", probes)
    with pytest.raises(sizing.SizingError, match=r"device 'nokit_fet' is unknown; the sizing knows nfet_g5v0d10v5") as raised:
        sizing.characterise(TT, sizing.load_sizes(ROOT / sizing.CHOSEN))
    print(raised.value)


def test_process_the_kit_lacks_stops():
    corner = sizing.Corner("nokit_corner", "nokit", 5.0, 27.0)
    with pytest.raises(sizing.SizingError, match=r"ngspice failed at corner nokit_corner: .*nokit not found") as raised:
        sizing.characterise(corner, sizing.load_sizes(ROOT / sizing.CHOSEN))
    print(raised.value)


def test_ngspice_off_path_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match=r"ngspice is not on PATH.*corner tt") as raised:
        sizing.characterise(TT, sizing.load_sizes(ROOT / sizing.CHOSEN))
    print(raised.value)


@pytest.mark.parametrize("case, message", [
    ("sizes_missing_key.toml", r"sizes_missing_key\.toml: w15 missing or not a number"),
    ("sizes_string_value.toml", r"sizes_string_value\.toml: w1 missing or not a number"),
    ("sizes_missing.toml", r"sizes_missing\.toml: .*No such file"),
], ids=["missing_key", "string_value", "missing_file"])
def test_load_sizes_refuses(case, message):
    with pytest.raises(sizing.SizingError, match=message) as raised:
        sizing.load_sizes(SIZING_CASES / case)
    print(raised.value)


def test_load_sizes_reads_committed():
    sizes = sizing.load_sizes(ROOT / sizing.CHOSEN)
    print(sizes)
    assert list(sizes) == list(sizing.SIZE_KEYS)
    assert sizes["w1"] == 3.95 and sizes["l1"] == 17.0


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_TEMP": None}, r"SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_VDD": "5 V"}, r"a SIGNOFF_ variable is not a number"),
], ids=["temp_missing", "vdd_not_numeric"])
def test_corner_from_env_refuses(change, message):
    environment = {**SIGNOFF, **change}
    environment = {key: value for key, value in environment.items() if value is not None}
    with pytest.raises(sizing.SizingError, match=message) as raised:
        sizing.corner_from_env(environment)
    print(raised.value)


def test_corner_from_env_reads_numbers():
    corner = sizing.corner_from_env(SIGNOFF)
    print(corner)
    assert corner == TT


@pytest.mark.parametrize("amps", [-1e-6, 0.0, 10e-6, 12e-6])
def test_volts_at_refuses_current_outside_sweep(amps):
    curve = sizing.Curve(np.linspace(0.0, 1.0, 11), np.linspace(0.0, 10e-6, 11))
    with pytest.raises(sizing.SizingError, match=r"lies outside the swept 0 to 10 uA") as raised:
        curve.volts_at(amps)
    print(raised.value)


def test_volts_at_inside_sweep():
    curve = sizing.Curve(np.linspace(0.0, 1.0, 11), np.linspace(0.0, 10e-6, 11))
    assert curve.volts_at(2.5e-6) == pytest.approx(0.25)


@pytest.mark.parametrize("value, up, snapped", [
    (3.95, True, 3.95), (3.95, False, 3.95),
    (3.951, True, 4.0), (3.951, False, 3.95),
    (3.949, True, 3.95), (3.949, False, 3.9),
    (3.95 + 1e-6, True, 4.0), (3.95 - 1e-6, False, 3.9),
    (0.42, True, 0.45), (0.42, False, 0.4),
])
def test_snap(value, up, snapped):
    print(f"snap({value}, up={up}) = {sizing.snap(value, up)}")
    assert sizing.snap(value, up) == snapped


def test_characterise_tt_against_hand(tt_kit):
    sizes = sizing.load_sizes(ROOT / sizing.CHOSEN)
    k_hand = KP_N * sizes["w1"] / sizes["l1"]
    print(f"K {tt_kit.k1 * 1e6:.2f} uA/V2 against {k_hand * 1e6:.2f} from the square law, VTn {tt_kit.vt1:.3f} V against {VT_N} V")
    assert tt_kit.k1 == pytest.approx(k_hand, rel=0.15)
    assert tt_kit.vt1 == pytest.approx(VT_N, abs=0.1)


def test_r_hand_at_one_vc(tt_kit):
    w15 = sizing.load_sizes(ROOT / sizing.CHOSEN)["w15"]
    vc = 4.6
    # take M15's overdrive from the shifted control, against M1's threshold
    vcs, _ = tt_kit.shift(vc, w15)
    a = TT.vdd - vc + (vc - vcs - tt_kit.vt1)
    expected = 1 / (2 * tt_kit.k1 * a)
    print(f"VC {vc} V: VCS {vcs:.4f} V, a {a:.4f} V, R {expected / 1e3:.2f} kOhm")
    assert 0 < a < TT.vdd
    assert sizing.r_hand(tt_kit, vc, w15) == pytest.approx(expected, rel=1e-12)


def test_design_gives_committed_sizes(designed):
    sizes, _ = designed
    committed = sizing.load_sizes(ROOT / sizing.CHOSEN)
    print(f"designed {sizes}")
    assert sizes.keys() == committed.keys()
    for key in sizing.SIZE_KEYS:
        assert sizes[key] == pytest.approx(committed[key], abs=1e-9), key


def test_report_names_failures(designed):
    sizes, kits = designed
    lines = []
    broken = sizing.report(sizes, kits, ["tt"], sizing.limits(ROOT / sizing.LIMITS), out=lines.append)
    text = "\n".join(lines)
    print(text)
    assert "  fails M3 headroom at 25 kOhm" in text
    assert any(fail.startswith("tt: M3 headroom at 25 kOhm") for fail in broken)
    assert "  fails drain headroom at 50 kOhm: M2 at +0.5 V with Y held leaves -0.1" in text
    assert "  fails drain headroom at 50 kOhm: M1 at -0.5 V with X held leaves -0.1" in text
    assert re.search(r"  offset at 50 kOhm: systematic -4\.\d\d mV, sigma 2\.\d\d mV", text)
    assert "  port mismatch at +0.5 V with Y held: systematic +0." in text
    assert lines[-1] == f"sizing: {len(broken)} inequalities fail"

    # find one row of the table for each setting
    for setting in sizing.SETTINGS:
        rows = [line for line in lines if re.match(rf"\s+{setting / 1e3:g}\s+-?\d+\.\d{{3}}\s", line)]
        assert len(rows) == 1, setting


def test_run_post_without_folder_gives_usage(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = sizing.run_post("hand", lambda folder, kit, w15: {}, (RuntimeError,), argv=["hand.py"])
    output = capsys.readouterr()
    print(output.err)
    assert code == 2 and "give the run folder" in output.err and output.out == ""


def test_limits_read_offset_and_ports():
    bounds = sizing.limits(ROOT / sizing.LIMITS)
    print({key: bounds[key] for key in ("offset", "port_pos", "port_neg")})
    assert bounds["offset"] == pytest.approx((-10e-3, 10e-3))
    assert bounds["port_pos"] == pytest.approx((-0.02, 0.02)) and bounds["port_neg"] == pytest.approx((-0.02, 0.02))


@pytest.mark.parametrize("margin, fails", [(-0.001, 1), (0.001, 0)], ids=["past", "inside"])
def test_drain_fails_at_zero(margin, fails):
    margins = {"balanced": ("M2", 1, 0.2), "y_held": ("M2", 1, margin), "x_held": ("M1", -1, 0.1)}
    found = sizing.drain_fails("50 kOhm", 0.5, margins)
    print(found)
    assert len(found) == fails
    if fails:
        assert found[0] == "drain headroom at 50 kOhm: M2 at +0.5 V with Y held leaves -0.001 V"


@pytest.mark.parametrize("row, systematic, sigma, bounds, unit, scale, message", [
    ("offset", -4.0e-3, 2.0004e-3, (-10e-3, 10e-3), "mV", 1e3, "reaches -10.00 mV, below -10 mV"),
    ("offset", -4.0e-3, 1.9996e-3, (-10e-3, 10e-3), "mV", 1e3, None),
    ("offset", 4.0e-3, 2.0004e-3, (-10e-3, 10e-3), "mV", 1e3, "reaches +10.00 mV, above 10 mV"),
    ("offset", 4.0e-3, 1.9996e-3, (-10e-3, 10e-3), "mV", 1e3, None),
    ("port_mismatch_pos", 0.011, 0.003001, (-0.02, 0.02), "%", 1e2, "reaches +2.00 %, above 2 %"),
    ("port_mismatch_pos", 0.011, 0.002999, (-0.02, 0.02), "%", 1e2, None),
    ("port_mismatch_neg", -0.011, 0.003001, (-0.02, 0.02), "%", 1e2, "reaches -2.00 %, below -2 %"),
    ("port_mismatch_neg", -0.011, 0.002999, (-0.02, 0.02), "%", 1e2, None),
], ids=["offset_low_past", "offset_low_inside", "offset_high_past", "offset_high_inside",
        "port_pos_past", "port_pos_inside", "port_neg_past", "port_neg_inside"])
def test_spread_fails_at_limits(row, systematic, sigma, bounds, unit, scale, message):
    found = sizing.spread_fails(row, systematic, sigma, bounds, unit, scale)
    print(found)
    if message is None:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(f"{row}: ") and found[0].endswith(message)


@pytest.mark.parametrize("order", [sizing.DRIVES, tuple(reversed(sizing.DRIVES))], ids=["forward", "reversed"])
def test_worst_drive_in_both_orders(order):
    margins = {"balanced": ("M2", 1, 0.12), "y_held": ("M2", 1, -0.13), "x_held": ("M1", -1, -0.05)}
    mismatch = {"balanced": 0.004, "y_held": -0.003, "x_held": -0.0055}
    drive, entry = sizing.least({name: margins[name] for name in order})
    worst = sizing.largest({name: mismatch[name] for name in order})
    print(f"{order}: least margin {drive} {entry}, largest mismatch {worst}")
    assert (drive, entry) == ("y_held", ("M2", 1, -0.13))
    assert worst == "x_held"


def test_drain_margins_name_the_conducting_device(tt_kit):
    a, u = 0.5, 0.5
    margins = sizing.drain_margins(tt_kit, a, u)
    print(margins)
    assert [margins[drive][:2] for drive in sizing.DRIVES] == [("M2", 1), ("M2", 1), ("M1", -1)]
    # expect a held port to take u/2 of headroom from the balanced drive
    assert margins["y_held"][2] == pytest.approx(margins["balanced"][2] - u / 2)
    assert margins["x_held"][2] == pytest.approx(margins["y_held"][2])


def test_gm_over_id_of_an_exponential():
    volts = np.linspace(0.0, 1.0, 201)
    curve = sizing.Curve(volts, 1e-12 * np.exp(volts / 0.05))
    print(f"gm/Id {curve.gm_over_id(1e-9):.3f} /V")
    assert curve.gm_over_id(1e-9) == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("curve, kind", [("p_diode", "flat"), ("n_diode", "flat"), ("pm_35v", "zero"), ("nm_35v", "zero")])
def test_chain_error_refuses_dead_curve(tt_kit, curve, kind):
    old = tt_kit.curves[curve]
    amps = np.full_like(old.amps, 2e-6) if kind == "flat" else np.zeros_like(old.amps)
    with pytest.raises(sizing.SizingError) as raised:
        kit = dataclasses.replace(tt_kit, curves={**tt_kit.curves, curve: sizing.Curve(old.volts, amps)})
        sizing.chain_error(kit, 2.5e-6, 2.5)
    print(raised.value)


def test_lambda_refuses_diode_near_the_probe(tt_kit):
    with pytest.raises(sizing.SizingError, match=r"too near the 3.5 V probe") as raised:
        tt_kit.lam_from_diode("nm", 3.3)
    print(raised.value)


def test_gm_over_id_refuses_curve_at_zero():
    volts = np.linspace(0.0, 1.0, 101)
    curve = sizing.Curve(volts, np.clip(volts - 0.5, 0, None) * 1e-5)
    with pytest.raises(sizing.SizingError, match=r"does not rise around") as raised:
        curve.gm_over_id(1e-9)
    print(raised.value)


def test_threshold_mismatch_of_the_kit():
    found = sizing.threshold_mismatch("tt")
    print(found)
    assert found == {"nfet_g5v0d10v5": pytest.approx(8.2e-3), "pfet_g5v0d10v5": pytest.approx(12e-3)}


def write_kit(folder, change=None):
    """A small stand-in for the kit's library with one line changed"""
    files = {
        "sky130.lib.spice": ".lib tt_mm\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n"
                            ".include models_global.spice\n.include models_fet.spice\n.endl tt_mm\n",
        "models_global.spice": ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT\n"
                               "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT\n",
        "models_fet.spice": "".join(
            f".subckt  sky130_fd_pr__{kind}_g5v0d10v5  d g s b  mult=1\n"
            f"+ delvto = {{sw_vth0+sw_mm_vth0_sky130_fd_pr__{kind}_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}\n"
            f".ends sky130_fd_pr__{kind}_g5v0d10v5\n" for kind in ("nfet", "pfet")),
    }
    if change:
        name, old, new = change
        assert old in files[name]
        files[name] = files[name].replace(old, new)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def test_threshold_mismatch_reads_stand_in(tmp_path):
    found = sizing.threshold_mismatch("tt", write_kit(tmp_path, ("sky130.lib.spice", "mismatch_factor=1", "mismatch_factor=2")))
    print(found)
    assert found == {"nfet_g5v0d10v5": pytest.approx(16.4e-3), "pfet_g5v0d10v5": pytest.approx(24e-3)}


@pytest.mark.parametrize("change, message", [
    (("models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03", "+ sw_mm_other = 1"),
     r"give no sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
    (("models_global.spice", "1.200e-02", "twelve"), r"sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 'twelve' is not a number"),
    (("models_fet.spice", "/sqrt(l*w*mult)}\n.ends sky130_fd_pr__pfet", "/(l*w*mult)}\n.ends sky130_fd_pr__pfet"),
     r"the model sky130_fd_pr__pfet_g5v0d10v5 does not add"),
    (("sky130.lib.spice", "MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), r"does not set MC_MM_SWITCH=1"),
    (("sky130.lib.spice", ".param mismatch_factor=1\n", ""), r"does not set MC_MM_SWITCH=1 and a mismatch_factor"),
    (("sky130.lib.spice", ".lib tt_mm", ".lib tt"), r"no section tt_mm"),
    (("sky130.lib.spice", ".include models_fet.spice", ".include models_gone.spice"), r"models_gone\.spice: "),
], ids=["nfet_coefficient_missing", "pfet_coefficient_text", "pfet_scaling_changed", "switch_off", "factor_missing",
        "section_missing", "include_missing"])
def test_threshold_mismatch_refuses(tmp_path, change, message):
    with pytest.raises(sizing.SizingError, match=message) as raised:
        sizing.threshold_mismatch("tt", write_kit(tmp_path, change))
    print(raised.value)


def test_offset_at_tt_against_bench(tt_kit):
    """The budget's systematic offset at tt against the nominal schematic

    Bench: signoff sim signoff/floating_resistor.toml offset --schematic --corner tt --samples 0, at 559473b,
    run of 2026-12-25, gave -4.409 mV in the worst drive (the three drives agree within 2 uV).
    """
    sizes = sizing.load_sizes(ROOT / sizing.CHOSEN)
    systematic, sigma = sizing.offset_budget(tt_kit, sizes, sizing.threshold_mismatch("tt"))
    print(f"systematic {systematic * 1e3:+.3f} mV against {NOMINAL_OFFSET_MV['tt']:+.3f} mV, sigma {sigma * 1e3:.2f} mV")
    assert systematic * 1e3 == pytest.approx(NOMINAL_OFFSET_MV["tt"], rel=0.2)


def test_budgets_against_bench(designed):
    """Which hand figures land within a factor of 1.5 of the schematic benches, and which do not

    The offset, its sigma and the 3 sigma bounds of the port mismatch land at every corner. The
    systematic port mismatch lands at tt and ff only. At ss, sf and fs the hand figure is 0.14% to
    0.28% and the bench's 0.33% to 0.54%, with the same sign and worst drive. The bench moves more
    between the held drives, from the output conductance of the sinks M10 and M14 just above their
    saturation edge (VGS of 2.7 V to 3.1 V at 10 uA), which the probes at VDS = VGS and 3.5 V miss. The square-law drain margin lands nowhere: it takes saturation at
    VDS = a + u, while BSIM's VDSAT is lower (0.76 V at 1.0 V of overdrive in an operating point of
    M2's size at tt), so the hand margin sits 0.2 V to 0.35 V below the bench at every corner.
    """
    sizes, kits = designed
    bounds = sizing.limits(ROOT / sizing.LIMITS)
    lands = {}
    for name, kit in kits.items():
        figures, _ = sizing.study(kit, sizes, bounds)
        offset, offset_sigma = figures["offset"]
        pos, pos_sigma, pos_drive, _ = figures["port_pos"]
        neg, neg_sigma, neg_drive, _ = figures["port_neg"]
        margin = figures["settings"][sizing.DESIGN["r_mid"]]["drain_margin"]
        bench_pos, bench_neg = NOMINAL_PORT_PCT[name]
        print(f"{name}: offset {offset * 1e3:+.2f} ({NOMINAL_OFFSET_MV[name]:+.2f}) mV, sigma {offset_sigma * 1e3:.2f} "
              f"({SAMPLED_OFFSET_SIGMA_MV[name]:.2f}) mV, ports {pos * 100:+.2f} ({bench_pos:+.2f}) and {neg * 100:+.2f} "
              f"({bench_neg:+.2f}) %, sigma {pos_sigma * 100:.2f} and {neg_sigma * 100:.2f} %, "
              f"drain margin {margin * 1e3:+.0f} ({DRAIN_MARGIN_MV[name]:+d}) mV")
        lands[name] = {"offset": within(offset * 1e3, NOMINAL_OFFSET_MV[name]),
                       "offset_sigma": within(offset_sigma * 1e3, SAMPLED_OFFSET_SIGMA_MV[name]),
                       "port": within(pos * 100, bench_pos) and within(neg * 100, bench_neg),
                       "drain": within(margin * 1e3, DRAIN_MARGIN_MV[name])}
        if name in SAMPLED_OFFSET_MEAN_MV:
            lands[name]["offset"] &= within(offset * 1e3, SAMPLED_OFFSET_MEAN_MV[name])

        # check the port mismatch's sign and sigma, and the drain margin's distance from the bench
        assert pos * bench_pos > 0 and neg * bench_neg > 0, name
        low, high = SAMPLED_PORT_SIGMA_PCT
        assert low / 1.5 <= pos_sigma * 100 <= high * 1.5 and low / 1.5 <= neg_sigma * 100 <= high * 1.5, name
        assert -0.35 <= margin - DRAIN_MARGIN_MV[name] * 1e-3 <= -0.2, name
    print(lands)
    assert all(lands[name]["offset"] and lands[name]["offset_sigma"] for name in lands)
    assert [name for name in lands if lands[name]["port"]] == ["tt", "ff"]
    assert not any(lands[name]["drain"] for name in lands)

    # compare the bounds at ff, the one corner where the bench passes 2%
    ff = sizing.study(kits["ff"], sizes, bounds)[0]
    top, bottom = ff["port_pos"][0] + 3 * ff["port_pos"][1], ff["port_neg"][0] - 3 * ff["port_neg"][1]
    print(f"ff port mismatch bounds {top * 100:+.2f} and {bottom * 100:+.2f} %")
    assert within(top * 100, SAMPLED_PORT_FF_PCT[0]) and within(bottom * 100, SAMPLED_PORT_FF_PCT[1])
    ff_offset = ff["offset"][0] - 3 * ff["offset"][1]
    print(f"ff offset mean - 3 sigma {ff_offset * 1e3:+.2f} mV against -11.3 mV")
    assert within(ff_offset * 1e3, -11.3)


# f3dB in kHz of the schematic's ac bench at 50 and 100 kOhm, where both settings are reached
# (signoff sim signoff/floating_resistor.toml ac --schematic at each corner, runs of 2026-12-25 on the
# schematic of commit fb8dd8a)
BENCH_F3DB_KHZ = {"tt": (647.2, 145.2), "ss": (718.4, 224.5), "sf": (274.1, 8.99), "fs": (849.3, 434.4)}


def test_speed_against_bench(designed):
    """The hand speed estimate lands within a factor of 1.5 of the ac bench, 2% to 43% above it

    The estimate leaves out the junctions and M4's own capacitance on the gates of M1 and M2,
    so it is high at every corner, most at sf, where the follower pole alone sets f3dB.
    """
    sizes, kits = designed
    bounds = sizing.limits(ROOT / sizing.LIMITS)
    for name, bench in BENCH_F3DB_KHZ.items():
        figures, fails = sizing.study(kits[name], sizes, bounds)
        for r, measured in zip((50e3, 100e3), bench):
            estimate = figures["settings"][r]["f3db"] / 1e3
            print(f"{name} at {r / 1e3:g} kOhm: estimate {estimate:.1f} kHz, bench {measured:.1f} kHz")
            assert 1.0 < estimate / measured < 1.5, (name, r)
        assert any(fail.startswith("bias_speed at 100 kOhm:") for fail in fails)


def test_filter_cutoff_by_hand():
    # 68 and 34 units of 10 x 10 um at about 2 fF/um2 put 50 kOhm near 320 kHz
    unit = sizing.mim_unit()
    want = 1 / (2 * np.pi * 50e3 * unit * np.sqrt(68 * 34))
    print(f"MiM unit {unit * 1e15:.2f} fF, cutoff at 50 kOhm {sizing.filter_cutoff(50e3) / 1e3:.1f} kHz")
    assert 200e-15 < unit < 215e-15
    assert sizing.filter_cutoff(50e3) == pytest.approx(want, rel=1e-12)
    assert sizing.filter_cutoff(25e3) == pytest.approx(2 * sizing.filter_cutoff(50e3), rel=1e-12)


def test_first_drop_of_one_pole():
    frequency = np.logspace(2, 9, 1401)
    found = sizing.first_drop(frequency, 1 / (1 + 1j * frequency / 1e6))
    print(f"one pole at 1 MHz drops below -3 dB at {found:.4g} Hz")
    assert 1e6 <= found < 1e6 * 10 ** (7 / 1400)
    assert sizing.first_drop(frequency, np.ones(frequency.size)) == float("inf")


@pytest.mark.parametrize("change, message", [
    ("", "not one row of 5 capacitances"),
    (" 5.0 1e-13 2e-14 8e-14 3e-12\n", "not one row of 5 capacitances"),
    (" 5.0 1e-13 2e-14 8e-14 3e-12 nan\n", "not one row of 5 capacitances"),
    (" 5.0 1e-13 0 8e-14 3e-12 1e-13\n", "a gate capacitance reads zero"),
    (" 5.0 1e-13 2e-14 8e-14 3e-12 1e-1S\n", "capacitances.txt"),
])
def test_read_capacitances_refuses(tmp_path, change, message):
    path = tmp_path / "capacitances.txt"
    path.write_text(change)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_capacitances(path)


def test_speed_ratio_just_past_the_row(designed, monkeypatch):
    # a bias_speed bound just above the estimate's ratio fails, one just below does not
    sizes, kits = designed
    bounds = sizing.limits(ROOT / sizing.LIMITS)
    figures, _ = sizing.study(kits["fs"], sizes, bounds)
    ratio = min(entry["speed_ratio"] for entry in figures["settings"].values())
    for bound, fails in ((ratio * 1.001, True), (ratio * 0.999, False)):
        _, found = sizing.study(kits["fs"], sizes, {**bounds, "speed": bound})
        print(f"bound {bound:.4f}: {[fail for fail in found if fail.startswith('bias_speed')]}")
        assert any(fail.startswith("bias_speed") for fail in found) == fails
