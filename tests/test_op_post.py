"""Post script of the floating resistor's operating-point bench"""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "op.py"
OP_CASES = CASES / "op"
SIGNOFF = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5", "SIGNOFF_TEMP": "27"}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


op = load("op_post", SCRIPT)
cases = load("op_cases", OP_CASES / "make_cases.py")
sizing = op.sizing

# Cases that must stop and the message each must give
BAD_CASES = {
    "bad_missing_file": r"op_m15\.txt is missing",
    "bad_margin_missing_file": r"op_x_held_0\.5\.txt is missing",
    "bad_margin_missing_column": r"op_y_held_-0\.5\.txt has no column m2_vdsat",
    "bad_device_missing_column": r"op_balanced_0\.5\.txt has no column m22_vdsat",
    "bad_length_mismatch": r"op_m15\.txt: 4 names against 3 values",
    "bad_not_numeric": r"op_m15\.txt: a value is not numeric: '5\.00000000e\+00  4\.50000000e\+00  1\.4981100O\+00 -2\.40000000e-03'",
    "bad_nan": r"op_m15\.txt: a value is not finite",
    "bad_missing_column": r"op_m15\.txt has no column m15_id_ua",
    "bad_no_body_column": r"op_m15\.txt has no column m15_vbs_mv",
    "bad_extra_row": r"op_m15\.txt must hold a header and one row, not 3 lines",
}


@pytest.fixture(scope="module")
def tt_kit():
    print("characterising tt at the committed sizes", flush=True)
    return sizing.characterise(sizing.corner_from_env(SIGNOFF), sizing.load_sizes(ROOT / sizing.CHOSEN))


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def headroom_limit():
    rows = tomllib.loads((ROOT / "signoff" / "floating_resistor.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "drain_headroom")["min"]


def test_current_above_design(tt_kit):
    w15 = sizing.load_sizes(ROOT / sizing.CHOSEN)["w15"]
    result = op.figures(OP_CASES / "plus_20pct", tt_kit, w15)
    print(result)
    assert result["m15_id_design_ua"] == pytest.approx(cases.DESIGN_UA, rel=0.004)
    assert result["m15_id_error_pct"] == pytest.approx(100 * cases.ABOVE, abs=0.5)
    assert result["drain_margin_mv"] == pytest.approx(min(min(pair) for pair in cases.MARGINS.values()), abs=1e-6)


@pytest.mark.parametrize("case, least", [("margins_least_first", "m1_margin_balanced_pos_mv"),
                                         ("margins_least_last", "m2_margin_x_held_neg_mv")])
def test_least_drain_margin_in_either_order(case, least):
    # find the least margin first or last of the twelve read, half a mV below the next
    result, name = op.drain_margins(OP_CASES / case)
    planted = cases.MARGINS | cases.LEAST[case]
    print(f"{case}: least {name} = {result['drain_margin_mv']:.4f} mV")
    assert name == least
    assert result["drain_margin_mv"] == pytest.approx(50.0, abs=1e-6)
    for (drive, step), (m1, m2) in planted.items():
        sense = "pos" if step == "0.5" else "neg"
        assert result[f"m1_margin_{drive}_{sense}_mv"] == pytest.approx(m1, abs=1e-6)
        assert result[f"m2_margin_{drive}_{sense}_mv"] == pytest.approx(m2, abs=1e-6)
    assert len(result) == 17


@pytest.mark.parametrize("case, least, group, second", [
    ("margins_least_pmos", "m22_margin_balanced_pos_mv", "pmos", "nmos"),
    ("margins_least_nmos", "m19_margin_x_held_neg_mv", "nmos", "pmos")])
def test_least_drain_margin_in_mirror_chains(case, least, group, second):
    # find the least in a PMOS mirror and in an NMOS sink, half a mV below the other
    result, name = op.drain_margins(OP_CASES / case)
    print(f"{case}: least {name} = {result['drain_margin_mv']:.4f} mV")
    assert name == least
    assert result["drain_margin_mv"] == pytest.approx(50.0, abs=1e-6)
    assert result[f"drain_margin_{group}_mv"] == pytest.approx(50.0, abs=1e-6)
    assert result[f"drain_margin_{second}_mv"] == pytest.approx(50.5, abs=1e-6)
    assert result["drain_margin_ports_mv"] == pytest.approx(300.0, abs=1e-6)
    assert result["drain_margin_copies_mv"] == pytest.approx(900.0, abs=1e-6)


def test_idle_chain_not_judged():
    # leave out M8 at +0.5 V and M23 at -0.5 V, each 900 mV below its VDSAT
    result, name = op.drain_margins(OP_CASES / "margins_idle_chain")
    print(f"margins_idle_chain: least {name} = {result['drain_margin_mv']:.4f} mV")
    assert name == "m1_margin_balanced_pos_mv"
    assert result["drain_margin_mv"] == pytest.approx(300.0, abs=1e-6)
    assert result["drain_margin_pmos_mv"] == pytest.approx(600.0, abs=1e-6)
    assert result["drain_margin_nmos_mv"] == pytest.approx(640.0, abs=1e-6)


@pytest.mark.parametrize("case, least, margin, passes", [
    ("copy_past_limit", "m27_margin_x_held_neg_mv", -1.0, False),
    ("copy_inside_limit", "m3_margin_y_held_pos_mv", 1.0, True)])
def test_copy_sets_drain_margin(case, least, margin, passes):
    # let a copy 1 mV either side of the row's limit set the figure
    result, name = op.drain_margins(OP_CASES / case)
    limit = headroom_limit()
    print(f"{case}: least {name} = {result['drain_margin_mv']:.4f} mV against at least {limit} mV")
    assert name == least
    assert result["drain_margin_mv"] == pytest.approx(margin, abs=1e-6)
    assert result["drain_margin_copies_mv"] == pytest.approx(margin, abs=1e-6)
    assert (result["drain_margin_mv"] >= limit) == passes


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case, tt_kit, monkeypatch, capsys):
    # run main as signoff would, with the tt kit characterised once for every case
    folder = OP_CASES / case
    monkeypatch.chdir(ROOT)
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(sizing, "characterise", lambda corner, sizes: tt_kit)
    monkeypatch.setattr(sizing, "netlist_sizes", lambda path: sizing.load_sizes(ROOT / sizing.CHOSEN))
    code = op.main()
    output = capsys.readouterr()
    print(f"{case}: exit {code}, {output.err.strip()}")
    assert code == 1
    assert re.search(rf"^op: {BAD_CASES[case]}", output.err)
    assert printed(output.out) == {}


def test_typical_run():
    # read one ngspice run of the floating resistor at tt, 5 V, 27 C
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "op_run")], cwd=ROOT,
                               env={**environment, **SIGNOFF}, capture_output=True, text=True, timeout=300)
    result = printed(completed.stdout)
    print(completed.stdout, completed.stderr)
    assert completed.returncode == 0, completed.stderr
    assert abs(result["m15_id_error_pct"]) <= 2
    assert result["m15_id_design_ua"] > 0
    assert abs(result["m15_vbs_mv"]) < 0.01

    # take the drain margin as the least of the four groups, M1 and M2 among them
    margins = {name: value for name, value in result.items() if re.fullmatch(r"m[12]_margin_\w+_mv", name)}
    assert len(margins) == 12
    assert result["drain_margin_ports_mv"] == min(margins.values())
    groups = [result[f"drain_margin_{group}_mv"] for group in ("ports", "pmos", "nmos", "copies")]
    assert result["drain_margin_mv"] == min(groups)
    assert "op: the least drain margin is" in completed.stdout
    for title in ("port pair", "PMOS mirrors", "NMOS sinks", "bias copies"):
        assert f"op: the least drain margin of the {title} is" in completed.stdout


def test_cases_match_generator(tmp_path):
    # write every synthetic case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(OP_CASES) for path in OP_CASES.rglob("*.txt"))
    assert written == committed
    compare_trees(OP_CASES, tmp_path, written)
