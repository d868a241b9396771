"""Nodeset of the floating resistor's benches"""

import importlib.util
import os
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "nodeset.py"
NODESET_CASES = CASES / "nodeset"
BENCHES = sorted(path.stem for path in (ROOT / "floating_resistor" / "tb").glob("*.sch"))
RERUN = "rerun .venv/bin/python floating_resistor/tb/nodeset.py, then make netlists"

# vdd, dvtn and dvtp of tt, ss, ff, sf and fs
CORNERS = np.array([(5.0, 0.0, 0.0), (4.5, 0.02, -0.04), (5.5, -0.02, 0.04), (4.5, -0.045, -0.08), (4.5, 0.045, 0.08)])
LINEAR = np.array([0.3, 0.7, 1.5, -0.8])


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


nodeset = load("nodeset_generator", SCRIPT)


def exact(coefficients=LINEAR):
    return coefficients[0] + CORNERS @ coefficients[1:]


def off_plane():
    """The one pattern over the five corners that no plane follows, with its largest entry 1"""
    design = np.column_stack([np.ones(len(CORNERS)), CORNERS])
    pattern = np.linalg.svd(design.T)[2][-1]
    return pattern / pattern[np.argmax(np.abs(pattern))]


def nodeset_nets(line):
    """The nets of one .nodeset line, and any entry that does not name a net of xdut"""
    entries = re.findall(r"(\S+?)=\{[^}]*\}", line.removeprefix(".nodeset"))
    nets = [match[1] for match in (re.fullmatch(r"v\(xdut\.(\w+)\)", entry) for entry in entries) if match]
    return nets, [entry for entry in entries if not re.fullmatch(r"v\(xdut\.\w+\)", entry)]


def present_nets():
    netlist = nodeset.NETLIST
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} is missing; run make netlists")
    return nodeset.inner_nets(netlist)


# fit of the five corners

def test_fit_recovers_a_plane():
    coefficients, residual = nodeset.fit(CORNERS, exact())
    print(f"coefficients {coefficients}, residual {residual:.2e} V")
    assert coefficients == pytest.approx(LINEAR, abs=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("miss, accepted", [(0.0499, True), (0.0501, False)], ids=["under_50mv", "over_50mv"])
def test_fit_refuses_a_residual_over_50mv(miss, accepted):
    values = exact() + miss * off_plane()
    print(f"voltages {values} V, off the plane by {miss * 1e3:g} mV at the worst corner")
    if accepted:
        coefficients, residual = nodeset.fit(CORNERS, values)
        print(f"accepted with a residual of {residual * 1e3:.3f} mV")
        assert residual == pytest.approx(miss, abs=1e-9)
        assert coefficients == pytest.approx(LINEAR, abs=1e-9)
    else:
        with pytest.raises(nodeset.NodesetError, match="50 mV") as error:
            nodeset.fit(CORNERS, values)
        print(f"refused: {error.value}")


@pytest.mark.parametrize("rows, values", [(CORNERS[:3], exact()[:3]), (CORNERS, exact()[:4])],
                         ids=["three_corners", "four_voltages"])
def test_fit_refuses_too_few_corners_or_voltages(rows, values):
    with pytest.raises(nodeset.NodesetError) as error:
        nodeset.fit(rows, values)
    print(f"refused: {error.value}")


def test_expression_keeps_the_fit():
    # evaluate the written expression at every corner with Python
    coefficients = np.array([-0.96836, 0.96477, 2.3151, 0.52511])
    text = nodeset.expression(coefficients)
    print(text)
    for vdd, dvtn, dvtp in CORNERS:
        names = {"vdd": vdd, nodeset.PARAMETERS["dvtn"]: dvtn, nodeset.PARAMETERS["dvtp"]: dvtp}
        value = eval(text.strip("{}"), {"__builtins__": {}}, names)
        assert value == pytest.approx(coefficients[0] + coefficients[1:] @ (vdd, dvtn, dvtp), abs=1e-6)


# the kit's corner parameters

def test_parameters_read_with_corner_factor():
    good = NODESET_CASES / "parameters_fet_good.spice"
    values = nodeset.parse_parameters(good.read_text(), source=good.name)
    print(values)
    assert values == {nodeset.PARAMETERS["dvtn"]: pytest.approx(-0.045), nodeset.PARAMETERS["dvtp"]: pytest.approx(0.09)}
    for section, dvtn, dvtp in (("good", -0.045, 0.09), ("half", -0.0225, 0.05)):
        shifts = nodeset.kit_parameters(section, NODESET_CASES / "models.lib.spice")
        print(f"section {section}: {shifts}")
        assert shifts == {"dvtn": pytest.approx(dvtn), "dvtp": pytest.approx(dvtp)}


@pytest.mark.parametrize("section, message", [("missing", "no .param sw_vth0_sky130_fd_pr__pfet"),
                                              ("garbled", "not {BASE"), ("no_factor", "no corner_factor"),
                                              ("absent", "no section absent")])
def test_parameters_refused(section, message):
    with pytest.raises(nodeset.NodesetError, match=re.escape(message)) as error:
        nodeset.kit_parameters(section, NODESET_CASES / "models.lib.spice")
    print(f"section {section} refused: {error.value}")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_kit_corners_read():
    expected = {"tt": (0, 0), "ss": (0.02, -0.04), "ff": (-0.02, 0.04), "sf": (-0.045, -0.08), "fs": (0.045, 0.08)}
    for process, (dvtn, dvtp) in expected.items():
        shifts = nodeset.kit_parameters(process)
        print(f"{process}: dvtn {shifts['dvtn']:+g} V, dvtp {shifts['dvtp']:+g} V")
        assert (shifts["dvtn"], shifts["dvtp"]) == (pytest.approx(dvtn), pytest.approx(dvtp))


# the cell's nets

def test_inner_nets_leave_out_ports_and_other_cells():
    nets = nodeset.inner_nets(NODESET_CASES / "cell.spice")
    print(nets)
    assert nets == ["d1", "g1", "mid"]


def test_netlist_without_the_cell_refused(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt other a b\nXM1 a c b b nmos L=1 W=1\n.ends\n")
    with pytest.raises(nodeset.NodesetError, match="no .subckt floating_resistor"):
        nodeset.inner_nets(tmp_path / "other.spice")


def test_committed_nodeset_names_the_present_nets():
    nets = present_nets()
    lines = (ROOT / "floating_resistor" / "tb" / "nodeset.spice").read_text().splitlines()
    print(f"{len(nets)} inner nets: {' '.join(nets)}")
    assert "written by floating_resistor/tb/nodeset.py" in lines[0]
    found = [line for line in lines if line.startswith(".nodeset")]
    assert len(found) == 1, f"nodeset.spice holds {len(found)} .nodeset lines; {RERUN}"
    named, others = nodeset_nets(found[0])
    assert not others, f"nodeset.spice sets {others}, which are not nets of xdut; {RERUN}"
    missing, stale = sorted(set(nets) - set(named)), sorted(set(named) - set(nets))
    assert not missing and not stale and len(named) == len(nets), (
        f"nodeset.spice misses {missing} and names {stale}, which the netlist lacks; {RERUN}")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_committed_nodeset_lies_within_the_supply():
    line = next(line for line in (ROOT / "floating_resistor" / "tb" / "nodeset.spice").read_text().splitlines()
                if line.startswith(".nodeset"))
    for name, process, vdd, _ in nodeset.corners():
        names = {"vdd": vdd, **{nodeset.PARAMETERS[key]: value for key, value in nodeset.kit_parameters(process).items()}}
        guesses = {net: eval(text, {"__builtins__": {}}, names)
                   for net, text in re.findall(r"v\(xdut\.(\w+)\)=\{([^}]*)\}", line)}
        print(f"{name}: {min(guesses.values()):.3f} V to {max(guesses.values()):.3f} V")
        assert all(-0.1 <= value <= vdd + 0.1 for value in guesses.values()), guesses


# the built benches

def test_every_bench_is_covered():
    print(f"benches: {' '.join(BENCHES)}")
    assert {"tune", "hand", "lin", "offset", "ports", "op", "ac", "thd", "tempco"} <= set(BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_deck_carries_the_nodeset(bench):
    nets = present_nets()
    deck = ROOT / "build" / "tb" / f"{bench}.spice"
    if not deck.is_file():
        pytest.fail(f"{deck.relative_to(ROOT)} is missing; run make netlists")

    # find the .nodeset lines and whether they sit in a control block
    found, control = [], False
    for line in deck.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".nodeset":
            found.append((line, control))
    print(f"{bench}: {len(found)} .nodeset lines")
    assert len(found) == 1, f"{deck.name} holds {len(found)} .nodeset lines; run make netlists"
    line, inside = found[0]
    assert not inside, f"{deck.name}: the .nodeset line lies inside .control, where it is no netlist line"
    named, others = nodeset_nets(line)
    print(f"{bench}: {len(named)} nets set")
    assert not others, f"{deck.name} sets {others}"
    assert sorted(named) == nets, f"{deck.name} sets {sorted(named)}, the netlist has {nets}; {RERUN}"


def test_sallen_key_deck_sets_every_tile():
    # give the setting tile and both filter tiles the nodeset, each under its own name
    nets = present_nets()
    deck = ROOT / "build" / "tb" / "sallen_key.spice"
    if not deck.is_file():
        pytest.fail(f"{deck.relative_to(ROOT)} is missing; run make netlists")
    lines = [line for line in deck.read_text().splitlines() if line.lower().startswith(".nodeset")]
    print(f"sallen_key: {len(lines)} .nodeset lines")
    assert len(lines) == 3
    for line, instance in zip(lines, ("xdut", "xr1", "xr2")):
        named = re.findall(rf"v\({instance}\.(\w+)\)=", line)
        print(f"  {instance}: {len(named)} nets")
        assert sorted(named) == nets, f"{instance} sets {sorted(named)}, the netlist has {nets}; {RERUN}"


# the generator's own runs

def runnable():
    return bool(os.environ.get("PDK_ROOT")) and nodeset.NETLIST.is_file()


@pytest.mark.skipif(not runnable(), reason="PDK_ROOT is not set or the cell's netlist is not built")
def test_run_reads_hsa_and_refuses_a_missing_net():
    tt = next(corner for corner in nodeset.corners() if corner[0] == "tt")
    volts = nodeset.operating_point(tt, ["vcs", "vbp"])
    print(f"tt: vcs {volts['vcs']:.4f} V, vbp {volts['vbp']:.4f} V")
    assert all(0 < value < tt[2] for value in volts.values())
    with pytest.raises(nodeset.NodesetError) as error:
        nodeset.operating_point(tt, ["vcs", "no_such_net"])
    print(f"missing net refused: {error.value}")


@pytest.mark.skipif(not runnable(), reason="PDK_ROOT is not set or the cell's netlist is not built")
def test_run_without_hsa_refused():
    tt = next(corner for corner in nodeset.corners() if corner[0] == "tt")
    with pytest.raises(nodeset.NodesetError, match="outside HSPICE mode") as error:
        nodeset.operating_point(tt, ["vcs"], spiceinit="* no compatibility mode\n")
    print(f"refused: {error.value}")
