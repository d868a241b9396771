"""Window of the Monte Carlo setting search"""

import importlib.util
import os
import re
import subprocess

import numpy as np
import pytest

from case_compare import compare_files
from conftest import ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "window.py"
COMMITTED = ROOT / "floating_resistor" / "tb" / "window.spice"
RUN = ROOT / "tests" / "fixtures" / "window_run"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


window = load("window_generator", SCRIPT)

# A plane through five made-up corners of (vdd, dvtn, dvtp, temp)
ROWS = [(5.0, 0.0, 0.0, 27.0), (4.5, 0.05, 0.04, 70.0), (5.5, -0.05, -0.04, 0.0), (4.5, -0.03, 0.06, 0.0),
        (4.5, 0.03, -0.06, 70.0)]
PLANE = (-0.5, 1.05, 1.3, -0.12, -0.0046)


def plane(rows, coefficients=PLANE):
    return [coefficients[0] + np.dot(coefficients[1:], row) for row in rows]


def setting_file(folder, vc=4.6, reached=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    names = ["xdut.d1", "vc", "r_kohm", "reached", "r_check_kohm"]
    values = [3.9, vc, 50.0, reached, 50.0]
    (folder / "setting_50k.txt").write_text("".join(f" {name:<17}" for name in names) + "\n"
                                             + "".join(f" {value: .10e}" for value in values) + "\n")
    return folder


def test_committed_window_matches_its_run(tmp_path):
    # fit the recorded run again and compare the numbers within the stated tolerance
    out = tmp_path / "window.spice"
    assert window.main(["--run", str(RUN), "--out", str(out)]) == 0
    print(out.read_text())
    compare_files(COMMITTED, out)


def test_fit_recovers_a_plane():
    coefficients, residual = window.fit(ROWS, plane(ROWS))
    print(coefficients, residual)
    assert coefficients == pytest.approx(PLANE, abs=1e-8)
    assert residual < 1e-9


def test_fit_refuses_corners_that_leave_a_coefficient_free():
    rows = ROWS[:4] + [ROWS[0]]
    with pytest.raises(window.WindowError, match="do not fix the 5 coefficients"):
        window.fit(rows, plane(rows))


def test_fit_refuses_a_count_that_does_not_match():
    with pytest.raises(window.WindowError, match=r"4 values do not match 5 corners of \(vdd, dvtn, dvtp, temp\)"):
        window.fit(ROWS, plane(ROWS)[:4])


@pytest.mark.parametrize("first", [True, False], ids=["moved_corner_first", "moved_corner_last"])
@pytest.mark.parametrize("moved_mv, refused", [(1.8, False), (2.2, True)], ids=["just_under", "just_past"])
def test_residual_limit(first, moved_mv, refused):
    # a sixth corner repeats the first with its setting moved, so the fit misses both by half the move
    rows = ROWS + [ROWS[0]]
    values = plane(rows)
    values[-1] += moved_mv * 1e-3
    if first:
        rows, values = rows[::-1], values[::-1]
    if refused:
        with pytest.raises(window.WindowError, match=r"misses a corner by 1\.1 mV, more than 1 mV"):
            window.fit(rows, values)
    else:
        _, residual = window.fit(rows, values)
        assert residual == pytest.approx(0.9e-3, abs=1e-9)


def test_nominal_setting_reads_vc(tmp_path):
    assert window.nominal_setting(setting_file(tmp_path / "tt", vc=4.60681)) == 4.60681


@pytest.mark.parametrize("damage, message", [
    ("unreached", r"did not reach 50 kOhm"),
    ("missing", r"setting_50k\.txt is missing"),
    ("garbled", r"a value is not numeric"),
    ("no_vc", r"has no vc or reached column"),
])
def test_nominal_setting_refuses(tmp_path, damage, message):
    folder = setting_file(tmp_path / "ss", reached=0.0 if damage == "unreached" else 1.0)
    path = folder / "setting_50k.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("3.9000000000e+00", "3.9OOe+00"))
    elif damage == "no_vc":
        path.write_text(path.read_text().replace(" vc ", " vx "))
    with pytest.raises(window.WindowError, match=message):
        window.nominal_setting(folder)


def test_main_stops_on_a_missing_corner(tmp_path, capsys):
    for corner in CORNERS[:4]:
        setting_file(tmp_path / corner)
    out = tmp_path / "window.spice"
    assert window.main(["--run", str(tmp_path), "--out", str(out)]) == 2
    assert "fs: setting_50k.txt is missing" in capsys.readouterr().err
    assert not out.exists()


def centre_in_ngspice(folder, corner):
    """The committed centre as ngspice evaluates it with the kit's parameters of one corner"""
    name, process, vdd, temp = next(entry for entry in window.nodeset.corners() if entry[0] == corner)
    deck = [f"* window centre at {name}", f".lib {window.nodeset.library()} {process}", f".temp {temp:g}",
            f".param vdd={vdd:g}", COMMITTED.read_text(), ".control", "op",
            "let centre = v(setting_centre)", 'echo "centre = $&centre"', ".endc", ".end", ""]
    (folder / "centre.sp").write_text("\n".join(deck))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    completed = subprocess.run(["ngspice", "-b", "centre.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                               env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    found = re.search(r"^centre = (\S+)$", completed.stdout, re.M)
    assert completed.returncode == 0 and found, completed.stdout[-800:] + completed.stderr[-800:]
    return float(found[1])


@pytest.mark.parametrize("corner", CORNERS)
def test_ngspice_puts_the_centre_on_the_nominal_setting(tmp_path, corner):
    # the kit's threshold shifts and the corner's temperature reach the expression as in a sign-off run
    centre = centre_in_ngspice(tmp_path, corner)
    nominal = window.nominal_setting(RUN / corner)
    print(f"{corner}: centre {centre:.6f} V, nominal setting {nominal:.6f} V")
    assert centre == pytest.approx(nominal, abs=1e-5)


@pytest.mark.parametrize("bench", ["offset", "ports"])
def test_monte_carlo_benches_search_a_window(bench):
    deck = (ROOT / "build" / "tb" / f"{bench}.spice").read_text()
    assert re.search(r"^set setting_window = 0\.2$", deck, re.M)
    assert len(re.findall(r"^bsetting_centre setting_centre 0 ", deck, re.M)) == 1


@pytest.mark.parametrize("bench", ["lin", "hand", "ac", "thd", "tempco", "sallen_key"])
def test_other_benches_search_the_whole_supply(bench):
    deck = (ROOT / "build" / "tb" / f"{bench}.spice").read_text()
    assert not re.search(r"^set setting_window", deck, re.M)
