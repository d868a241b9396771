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

# Schematic benches of the circuit that goes to layout, one sign-off run of its configuration on
# 2026-12-25 (signoff run with --only spec): nominal figures at each corner, and the mean and sigma of the
# 30 samples of the offset and ports benches.
BENCH_R_MIN_KOHM = {"tt": 22.54, "ss": 32.01, "ff": 17.44, "sf": 21.38, "fs": 31.81}
BENCH_SUPPLY_UA = {"tt": 75.15, "ss": 49.41, "ff": 103.64, "sf": 70.17, "fs": 56.80}
BENCH_OFFSET_SIGMA_MV = {"tt": 1.699, "ss": 1.802, "ff": 1.640, "sf": 1.602, "fs": 1.840}
BENCH_PORT_SIGMA_PCT = {"tt": (0.564, 0.437), "ss": (0.522, 0.402), "ff": (0.598, 0.465), "sf": (0.594, 0.462),
                        "fs": (0.526, 0.405)}
BENCH_DRAIN_MARGIN_MV = {"tt": 595, "ss": 255, "ff": 909, "sf": 281, "fs": 384}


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
    name, devices, *rest = probes[0]
    probes[0] = (name, [("nokit_fet", *devices[0][1:])], *rest)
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
    broken = sizing.report(sizes, kits, ["tt", "fs"], sizing.limits(ROOT / sizing.LIMITS), out=lines.append)
    text = "\n".join(lines)
    print(text)
    assert lines[1].startswith("area estimate: ") and "(limit 20000)" in lines[1]
    assert broken[0].startswith("area: estimate ")
    assert "  fails bias_speed at 100 kOhm" in text
    assert "  fails span_low: 25 kOhm needs a = 1.27 V, above the clamp's 1.1" in text
    assert any(fail.startswith("fs: span_low: 25 kOhm needs a") for fail in broken)
    assert not any(fail.startswith("tt: span_low") or "monotonic" in fail for fail in broken)
    assert re.search(r"  offset at 50 kOhm: systematic \+0\.00 mV, sigma 1\.\d\d mV", text)
    assert re.search(r"  cascode bias \d\.\d\d uA, vbp \d\.\d\d V below VDD; clamp a 1\.\d{3} V", text)
    assert lines[-1] == f"sizing: {len(broken)} inequalities fail"

    # find one row of the table for each setting
    for setting in sizing.SETTINGS:
        rows = [line for line in lines if re.match(rf"\s+{setting / 1e3:g}\s+-?\d+\.\d{{3}}\s", line)]
        assert len(rows) == 2, setting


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


def test_reference_shares_vdd(tt_kit):
    # M25 and M26 split VDD at the reference current
    amps, vbp = tt_kit.reference()
    vsg25, vgs26 = tt_kit.curves["p25"].volts_at(amps), tt_kit.curves["n26"].volts_at(amps)
    print(f"reference {amps * 1e6:.3f} uA, VSG25 {vsg25:.3f} V, VGS26 {vgs26:.3f} V, vbp {vbp:.3f} V")
    assert vsg25 + vgs26 == pytest.approx(TT.vdd, abs=1e-3)
    assert vbp == pytest.approx(TT.vdd - vsg25, abs=1e-9)


def test_clamp_by_hand(tt_kit):
    # M34 drops vcl one VGS below VDD at the reference current, and M33 holds vcs one VGS below that
    clamp = tt_kit.clamp()
    amps, _ = tt_kit.reference()
    vcl = TT.vdd - tt_kit.curves["n34"].volts_at(amps)
    i16 = tt_kit.curves["p16"].amps_at(clamp["vcs"])
    vgs33 = tt_kit.curves["n33"].volts_at(i16)
    print(f"vcl {clamp['vcl']:.4f} V ({vcl:.4f}), vcs {clamp['vcs']:.4f} V, M16 {i16 * 1e6:.3f} uA, VGS33 {vgs33:.3f} V, "
          f"a {clamp['a']:.4f} V")
    assert clamp["vcl"] == pytest.approx(vcl, abs=1e-9)
    assert clamp["vcs"] + vgs33 == pytest.approx(vcl, abs=2e-3)
    assert clamp["a"] == pytest.approx(TT.vdd - clamp["vcs"] - tt_kit.vt1, abs=1e-9)


def test_flat_overdrive_by_hand(tt_kit):
    # at the flat overdrive the drain of M2 sits a above VDD/2, with the mirror diode at K a^2 / 2
    a = sizing.flat_overdrive(tt_kit)
    drain = TT.vdd - tt_kit.curves["p_mirror"].volts_at(tt_kit.k1 / 2 * a ** 2)
    print(f"flat overdrive {a:.4f} V, drain {drain:.4f} V")
    assert drain - TT.vdd / 2 == pytest.approx(a, abs=1e-6)


def test_supply_at_clamp_by_hand(tt_kit):
    clamp = tt_kit.clamp()
    a, u = clamp["a"], sizing.DESIGN["u_max"]
    bias = tt_kit.curves["p5"].amps_at(TT.vdd - clamp["vcs"])
    # two port currents and their copies, four replica currents, the reference and its copy, and M16
    hand = tt_kit.k1 * ((a + u) ** 2 + (a - u) ** 2) + 4 * bias + 2 * clamp["iref"] + clamp["i16"]
    print(f"supply {sizing.supply_at_clamp(tt_kit, clamp) * 1e6:.2f} uA, by hand {hand * 1e6:.2f} uA")
    assert sizing.supply_at_clamp(tt_kit, clamp) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("order", [sizing.DRIVES, tuple(reversed(sizing.DRIVES))], ids=["forward", "reversed"])
def test_chain_margins_pick_the_least_drive_in_both_orders(tt_kit, monkeypatch, order):
    monkeypatch.setattr(sizing, "DRIVES", order)
    vc, a = sizing.control_for(tt_kit, 50e3, sizing.load_sizes()["w15"])
    vcs, _ = tt_kit.shift(vc, sizing.load_sizes()["w15"])
    found = sizing.chain_margins(tt_kit, a, 0.5, vcs, tt_kit.reference()[1])
    print(order, found)
    # the sink has least room where the port it sinks from is lowest, the copy where a port is highest
    assert found["NMOS sink"][1] == "x_held"
    assert found["copy"][1] == "y_held"


def test_monotonic_check_just_past_the_flat_overdrive(designed, monkeypatch):
    sizes, kits = designed
    bounds = sizing.limits(ROOT / sizing.LIMITS)
    a = kits["tt"].clamp()["a"]
    for flat, fails in ((a * 0.999, True), (a * 1.001, False)):
        monkeypatch.setattr(sizing, "flat_overdrive", lambda kit, flat=flat: flat)
        _, found = sizing.study(kits["tt"], sizes, bounds)
        print(f"flat overdrive {flat:.4f} V against the clamp's {a:.4f} V: {[f for f in found if 'monotonic' in f]}")
        assert any(fail.startswith("monotonic: ") for fail in found) == fails


def test_budgets_against_bench(designed):
    """Which hand figures land within a factor of 1.5 of the schematic benches, and which do not

    The clamp's R, the supply at the clamp, the sigma of the offset and of the port mismatch land at
    every corner. The clamp's R is 5% to 11% below the tune bench's least counted R, which the clamp
    sets at every corner, and the supply 3% to 6% above the bench's. The offset's sigma is 0.7 to 0.9 of
    the bench's. The square-law drain margin of M1 and M2 lands at none: it takes saturation at
    VDS = a + u, while BSIM's VDSAT is lower, so it sits 0.15 V to 0.3 V below the op bench.
    """
    sizes, kits = designed
    bounds = sizing.limits(ROOT / sizing.LIMITS)
    for name, kit in kits.items():
        figures, _ = sizing.study(kit, sizes, bounds)
        _, offset_sigma = figures["offset"]
        _, pos_sigma, _, _ = figures["port_pos"]
        _, neg_sigma, _, _ = figures["port_neg"]
        margin = figures["settings"][sizing.DESIGN["r_mid"]]["drain_margin"]
        bench_pos, bench_neg = BENCH_PORT_SIGMA_PCT[name]
        print(f"{name}: clamp R {figures['r_clamp_kohm']:.2f} ({BENCH_R_MIN_KOHM[name]:.2f}) kOhm, supply "
              f"{figures['idd_ua']:.1f} ({BENCH_SUPPLY_UA[name]:.1f}) uA, offset sigma {offset_sigma * 1e3:.2f} "
              f"({BENCH_OFFSET_SIGMA_MV[name]:.2f}) mV, port sigma {pos_sigma * 100:.3f} ({bench_pos:.3f}) and "
              f"{neg_sigma * 100:.3f} ({bench_neg:.3f}) %, drain margin {margin * 1e3:+.0f} ({BENCH_DRAIN_MARGIN_MV[name]:+d}) mV")
        assert 0.85 < figures["r_clamp_kohm"] / BENCH_R_MIN_KOHM[name] < 1.0, name
        assert 1.0 < figures["idd_ua"] / BENCH_SUPPLY_UA[name] < 1.1, name
        assert 0.65 < offset_sigma * 1e3 / BENCH_OFFSET_SIGMA_MV[name] < 0.95, name
        assert within(pos_sigma * 100, bench_pos) and within(neg_sigma * 100, bench_neg), name
        assert -0.3 <= margin - BENCH_DRAIN_MARGIN_MV[name] * 1e-3 <= -0.15, name


# f3dB in kHz of the schematic's ac bench at 50 and 100 kOhm, from the same sign-off run as the figures above
BENCH_F3DB_KHZ = {"tt": (523.2, 130.0), "ss": (579.1, 172.1), "ff": (482.7, 106.8), "sf": (292.1, 9.81),
                  "fs": (607.9, 214.3)}


def test_speed_against_bench(designed):
    """The hand speed estimate lands within a factor of 1.6 of the ac bench

    Wherever the follower carries its bias in strong inversion the estimate lies 4% to 27% below
    the bench, where the PMOS mirror's pole, a diode's gm into the gates of both mirror devices,
    sets it. At 100 kOhm at sf, where the follower pole alone sets f3dB, it sits 1.44 times
    above the bench, because it leaves out the junctions and M4's own capacitance on the gate of M2.
    """
    sizes, kits = designed
    bounds = sizing.limits(ROOT / sizing.LIMITS)
    for name, bench in BENCH_F3DB_KHZ.items():
        figures, fails = sizing.study(kits[name], sizes, bounds)
        for r, measured in zip((50e3, 100e3), bench):
            estimate = figures["settings"][r]["f3db"] / 1e3
            print(f"{name} at {r / 1e3:g} kOhm: estimate {estimate:.1f} kHz, bench {measured:.1f} kHz")
            assert 1 / 1.6 < estimate / measured < 1.6, (name, r)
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
    ("", "not one row of 4 capacitances"),
    (" 5.0 1e-13 2e-14 8e-14\n", "not one row of 4 capacitances"),
    (" 5.0 1e-13 2e-14 8e-14 nan\n", "not one row of 4 capacitances"),
    (" 5.0 1e-13 0 8e-14 3e-12\n", "a gate capacitance reads zero"),
    (" 5.0 1e-13 2e-14 8e-14 1e-1S\n", "capacitances.txt"),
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


def test_netlist_sizes_match_committed():
    # read the cell netlist that signoff wrote for the recorded hand run
    sizes = sizing.netlist_sizes(CASES / "hand_run" / "cells.spice")
    print(sizes)
    assert list(sizing.SIZE_DEVICES) == list(sizing.SIZE_KEYS)
    assert sizes == sizing.load_sizes(ROOT / sizing.CHOSEN)


def test_netlist_sizes_follow_the_netlist():
    # take W of M1 from a continuation line, where the case widened it to 4.2 um
    sizes = sizing.netlist_sizes(SIZING_CASES / "netlist_continued.spice")
    print(f"w1 = {sizes['w1']:g}, l1 = {sizes['l1']:g}")
    assert sizes["w1"] == 4.2 and sizes["l1"] == 17.0


@pytest.mark.parametrize("case, message", [
    ("netlist_no_m15.spice", r"floating_resistor has no XM15$"),
    ("netlist_garbled_w.spice", r"XM7 has W = 36O, not a number in um"),
    ("netlist_no_l.spice", r"XM9 has no L$"),
    ("netlist_zero_w.spice", r"XM25 has W = 0, not a positive size"),
    ("netlist_m15_short.spice", r"XM15 has L = 8, not the L of XM1, 17"),
    ("netlist_no_subckt.spice", r"no subcircuit floating_resistor"),
    ("netlist_missing.spice", r"netlist_missing\.spice: No such file"),
])
def test_netlist_sizes_refuse(case, message):
    with pytest.raises(sizing.SizingError, match=message) as raised:
        sizing.netlist_sizes(SIZING_CASES / case)
    print(raised.value)


def test_run_post_reads_the_run_netlist(tmp_path, monkeypatch, capsys):
    # give the post a run whose netlist has M1 at 4.2 um, and one without a netlist
    seen = []
    monkeypatch.setattr(sizing, "characterise", lambda corner, sizes: seen.append(sizes["w1"]) or "kit")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    (tmp_path / "cells.spice").write_text((SIZING_CASES / "netlist_continued.spice").read_text())
    code = sizing.run_post("hand", lambda folder, kit, w15: {"w15_um": w15}, (RuntimeError,),
                           argv=["hand.py", str(tmp_path)])
    first = capsys.readouterr()
    (tmp_path / "cells.spice").unlink()
    missing = sizing.run_post("hand", lambda folder, kit, w15: {"w15_um": w15}, (RuntimeError,),
                              argv=["hand.py", str(tmp_path)])
    second = capsys.readouterr()
    print(first.out, first.err, second.out, second.err)
    assert code == 0 and seen == [4.2] and "w15_um = 13" in first.out
    assert missing == 1 and "cells.spice" in second.err and second.out.count("=") == 0
