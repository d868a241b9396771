"""Floating resistor sizing"""

import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from outline_cells import sizing

SIZING_CASES = CASES / "sizing"
TT = sizing.Corner("tt", "tt", 5.0, 27.0)
SIGNOFF = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5", "SIGNOFF_TEMP": "27"}

# Square law of M1 at tt, as a hand calculation
KP_N = 86e-6
VT_N = 0.77


@pytest.fixture(scope="module")
def tt_kit():
    print("characterising tt at the committed sizes", flush=True)
    return sizing.characterise(TT, sizing.load_sizes(ROOT / sizing.CHOSEN))


@pytest.fixture(scope="module")
def designed():
    return sizing.design(ROOT / sizing.LIMITS, log=lambda line: print(line, flush=True))


def test_unknown_corner_stops():
    completed = subprocess.run([sys.executable, "-m", "outline_cells.sizing", "--corner", "nokit_corner"], cwd=ROOT,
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
    ("limits_missing.toml", sizing.corners, r"limits_missing\.toml: the limits file is missing"),
    ("limits_missing.toml", sizing.limits, r"limits_missing\.toml: "),
    ("limits_unnamed_row.toml", sizing.limits, r"a \[\[spec\]\] row has no name"),
], ids=["no_corners-corners", "garbled-corners", "garbled-limits", "no_span_low-limits", "missing-corners",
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
    assert lines[-1] == f"sizing: {len(broken)} inequalities fail"

    # find one row of the table for each setting
    for setting in sizing.SETTINGS:
        rows = [line for line in lines if re.match(rf"\s+{setting / 1e3:g}\s+-?\d+\.\d{{3}}\s", line)]
        assert len(rows) == 1, setting


def test_run_post_without_folder_gives_usage(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = sizing.run_post("hand", lambda folder, kit, w15: {}, RuntimeError, argv=["hand.py"])
    output = capsys.readouterr()
    print(output.err)
    assert code == 2 and "give the run folder" in output.err and output.out == ""
