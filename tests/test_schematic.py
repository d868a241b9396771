"""Floating resistor schematic and tune bench"""

import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT

CELL = ROOT / "build" / "netlist" / "floating_resistor.spice"
TUNE = ROOT / "build" / "tb" / "tune.spice"
PORTS = ["x", "y", "vc", "vdd", "vss"]
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# drain, gate, source, body and model of every device
DEVICES = {
    # port pair and followers
    "xm1": ("d1", "g1", "x", "x", NFET),
    "xm2": ("d2", "g2", "y", "y", NFET),
    "xm6": ("vss", "y", "g1", "g1", PFET),
    "xm4": ("vss", "x", "g2", "g2", PFET),
    # level shift, its bias and the clamp
    "xm15": ("vdd", "vc", "vcs", "vcs", NFET),
    "xm16a": ("s16_1", "vss", "vcs", "vdd", PFET),
    "xm16b": ("s16_2", "vss", "s16_1", "vdd", PFET),
    "xm16c": ("vss", "vss", "s16_2", "vdd", PFET),
    "xm33": ("vdd", "vcl", "vcs", "vcs", NFET),
    "xm34": ("vdd", "vdd", "vcl", "vcl", NFET),
    "xm35a": ("vcl", "vbp", "r35_1", "vss", NFET),
    "xm35b": ("r35_1", "vbp", "r35_2", "vss", NFET),
    "xm35c": ("r35_2", "vbp", "vss", "vss", NFET),
    # replica of the follower bias and its PMOS copies
    "xm5": ("nr", "vcs", "vdd", "vdd", PFET),
    "xm31": ("nr", "nr", "nb", "vss", NFET),
    "xm29": ("nb", "nb", "vss", "vss", NFET),
    "xm32": ("pb", "nr", "nc", "vss", NFET),
    "xm30": ("nc", "nb", "vss", "vss", NFET),
    "xm28": ("pb", "pb", "vdd", "vdd", PFET),
    "xm27": ("g1", "pb", "vdd", "vdd", PFET),
    "xm3": ("g2", "pb", "vdd", "vdd", PFET),
    # cascode bias, apart from VC
    "xm25": ("vbp", "vbp", "vdd", "vdd", PFET),
    "xm26a": ("vbp", "vbp", "r26_1", "vss", NFET),
    "xm26b": ("r26_1", "vbp", "r26_2", "vss", NFET),
    "xm26c": ("r26_2", "vbp", "vss", "vss", NFET),
    # mirrors of M1's current into Y
    "xm7": ("p7", "d1", "vdd", "vdd", PFET),
    "xm17": ("d1", "vbp", "p7", "vdd", PFET),
    "xm8": ("p8", "d1", "vdd", "vdd", PFET),
    "xm18": ("n1", "vbp", "p8", "vdd", PFET),
    "xm19": ("n1", "n1", "q9", "vss", NFET),
    "xm9": ("q9", "q9", "vss", "vss", NFET),
    "xm20": ("y", "n1", "q10", "vss", NFET),
    "xm10": ("q10", "q9", "vss", "vss", NFET),
    # mirrors of M2's current into X
    "xm11": ("p11", "d2", "vdd", "vdd", PFET),
    "xm21": ("d2", "vbp", "p11", "vdd", PFET),
    "xm12": ("p12", "d2", "vdd", "vdd", PFET),
    "xm22": ("n2", "vbp", "p12", "vdd", PFET),
    "xm23": ("n2", "n2", "q13", "vss", NFET),
    "xm13": ("q13", "q13", "vss", "vss", NFET),
    "xm24": ("x", "n2", "q14", "vss", NFET),
    "xm14": ("q14", "q13", "vss", "vss", NFET),
}
ISOLATED = ["xm1", "xm2", "xm15", "xm33", "xm34"]
IDEAL = "vircelfghb"

SOURCES = {
    "vsup": ("vdd", "0", "{vdd}"),
    "vx": ("x", "0", "{vdd/2 + (1 + hold) * u / 2}"),
    "vy": ("y", "0", "{vdd/2 - (1 - hold) * u / 2}"),
    "vvc": ("vc", "0", "0"),
}
SETTING_SOURCES = {
    "vsup": ("vdd", "0", "{vdd}"),
    "vvc": ("vc", "0", "0"),
    "vu": ("u", "0", "0"),
    "vmid": ("mid", "0", "{vdd/2}"),
    "ex": ("x", "mid", "u 0 {(1 + hold) / 2}"),
    "ey": ("y", "mid", "u 0 {(hold - 1) / 2}"),
}
# Sources that a bench sets apart from the setting search's: the ac bench drives u through a step,
# the thd bench with a sine
SOURCES_OF = {"ac": {"vu": ("u0", "0", "dc 0 ac 1")}, "thd": {"vu": ("u", "0", "dc 0 sin(0 0.5 10k)")}}
TUNE_FILES = [f"tune_balanced_{u}.txt" for u in ("0.1", "-0.1", "0.5", "-0.5")] + \
             [f"tune_{held}_held_{u}.txt" for held in ("y", "x") for u in ("0.5", "-0.5")]


def built(path):
    """The text of a netlist that make netlists writes"""
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make netlists before the tests")
    return path.read_text()


def statements(text):
    """SPICE statements with continuations joined, comments dropped and case folded"""
    joined = []
    for line in text.lower().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def sources_in(lines, names):
    """Nodes and value of each named source among a deck's statements"""
    found = {}
    for line in lines:
        words = line.split(maxsplit=3)
        if words[0] in names:
            found[words[0]] = (words[1], words[2], re.sub(r"\s+", " ", words[3]))
    return found


def read_cell(text):
    """Ports, devices and stray lines of the floating_resistor subcircuit"""
    cell = {"ports": None, "devices": {}, "stray": [], "subckts": 0}
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            cell["subckts"] += 1
            if words[1] == "floating_resistor":
                cell["ports"] = words[2:]
        elif words[0] in (".ends", ".end"):
            continue
        elif words[0].startswith("x"):
            pins = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            cell["devices"][words[0]] = {"pins": pins[:-1], "model": pins[-1], "params": params}
        else:
            cell["stray"].append(line)
    return cell


def number(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def cell_problems(cell):
    """Every way the netlist departs from the drawn circuit, empty when it matches"""
    problems = []

    # check the header and the device names
    if cell["subckts"] != 1 or cell["ports"] != PORTS:
        problems.append(f"header: want one .subckt floating_resistor {' '.join(PORTS)}, "
                        f"found {cell['subckts']} with ports {cell['ports']}")
    names = set(cell["devices"])
    if len(names) != len(DEVICES):
        problems.append(f"count: {len(names)} devices, want {len(DEVICES)}")
    for name in sorted(set(DEVICES) - names):
        problems.append(f"{name}: missing")
    for name in sorted(names - set(DEVICES)):
        problems.append(f"{name}: not in the circuit")

    # compare pins, model and sizes
    for name, (*pins, model) in DEVICES.items():
        device = cell["devices"].get(name)
        if device is None:
            continue
        if device["pins"] != pins:
            problems.append(f"{name}: pins {device['pins']}, want {pins}")
        if device["model"] != model:
            problems.append(f"{name}: model {device['model']}, want {model}")
        width, length = number(device["params"].get("w")), number(device["params"].get("l"))
        if width is None or width <= 0:
            problems.append(f"{name}: W is {device['params'].get('w')}, want a positive number")
        if length is None or length < 0.5:
            problems.append(f"{name}: L is {device['params'].get('l')}, want 0.5 or more")
        for key in ("nf", "m", "mult"):
            if key in device["params"] and number(device["params"][key]) != 1:
                problems.append(f"{name}: {key}={device['params'][key]}, want 1")

    # check the isolated wells
    for name in ISOLATED:
        device = cell["devices"].get(name)
        if device and len(device["pins"]) == 4 and device["pins"][3] != device["pins"][2]:
            problems.append(f"{name}: body at {device['pins'][3]}, not at its source {device['pins'][2]}")

    # refuse ideal elements and any other line
    for line in cell["stray"]:
        kind = "ideal element" if line[0] in IDEAL else "stray line"
        problems.append(f"{kind}: {line}")
    return problems


def test_cell_matches_the_circuit():
    cell = read_cell(built(CELL))
    print(f"ports {cell['ports']}, {len(cell['devices'])} devices")
    assert cell_problems(cell) == []


def test_cell_header_and_port_order():
    lines = statements(built(CELL))
    headers = [line for line in lines if line.startswith(".subckt")]
    print(headers)
    assert headers == [".subckt floating_resistor x y vc vdd vss"]
    assert lines[-1] == ".ends"


def test_cell_has_no_models_or_top_level():
    # keep every line inside the subcircuit, because sign-off reads the file as the cell alone
    lines = statements(built(CELL))
    inside = False
    for line in lines:
        print(line)
        assert not line.startswith((".lib", ".include", ".param", ".model", ".control"))
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        else:
            assert inside, f"line outside the subcircuit: {line}"


@pytest.mark.parametrize("case, expected", [
    ("missing_m9", ["count: 40 devices, want 41", "xm9: missing"]),
    ("m1_body_at_vss", ["xm1: pins ['d1', 'g1', 'x', 'vss'], want ['d1', 'g1', 'x', 'x']",
                        "xm1: body at vss, not at its source x"]),
])
def test_garbled_cell_is_refused(case, expected):
    problems = cell_problems(read_cell((CASES / "schematic" / f"{case}.spice").read_text()))
    print(f"{case}: {problems}")
    assert problems == expected


def test_ideal_element_is_refused():
    text = (CASES / "schematic" / "missing_m9.spice").read_text().replace(".ends", "R1 X Y 50k\n.ends")
    problems = cell_problems(read_cell(text))
    print(problems)
    assert "ideal element: r1 x y 50k" in problems


def test_tune_deck_sources_and_dut():
    text = built(TUNE)
    lines = statements(text)

    # find the four sources and the title
    found = sources_in(lines, SOURCES)
    print(found)
    assert found == SOURCES
    assert text.splitlines()[0].startswith("*"), "the deck must begin with a title line"

    # find the one call of the cell
    calls = [line.split() for line in lines if line.startswith("xdut ")]
    print(calls)
    assert len(calls) == 1
    assert calls[0][1:5] == ["x", "y", "vc", "vdd"] and calls[0][5] in ("0", "gnd")
    assert calls[0][6:] == ["floating_resistor"]


def test_tune_deck_control_and_no_models():
    lines = statements(built(TUNE))
    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    control = lines[lines.index(".control"):lines.index(".endc")]
    print("\n".join(control))
    assert ".param u=0 hold=0" in lines
    assert sum(line.startswith("dc vvc 0 $vc_top 0.01") for line in control) == 3
    assert sum(line.startswith("wrdata tune_") for line in control) == 3
    # leave the models and the supply to sign-off
    assert not any(line.startswith((".lib", ".include", ".inc ")) for line in lines)
    assert not any(re.match(r"\.param\b.*\bvdd\s*=", line) for line in lines)


def test_tune_deck_runs_at_tt(tmp_path):
    # add models, supply and cell after the title as sign-off does, and drop the deck's own copy
    built(CELL)
    deck = re.sub(r"^\.subckt floating_resistor .*?^\.ends\n", "", built(TUNE), flags=re.M | re.S | re.I)
    title, body = deck.split("\n", 1)
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = f"{title}\n.param vdd=5.0\n.lib {library} tt\n.include {CELL}\n{body}"
    (tmp_path / "deck.sp").write_text(text)
    print(f"running ngspice in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr

    # count the rows of every sweep's file
    for name in TUNE_FILES:
        path = tmp_path / name
        assert path.exists(), f"{name} not written\n" + result.stdout
        rows = path.read_text().splitlines()[1:]
        print(f"{name}: {len(rows)} rows")
        assert len(rows) == 501


def test_sizes_are_the_sizings():
    """Every W and L of the schematic equals the committed choice of the sizing"""
    from floating_resistor import sizing
    sizes = sizing.load_sizes()
    expected = {
        "xm1": ("w1", "l1"), "xm2": ("w1", "l1"),
        **{name: ("wf", "lf") for name in ("xm4", "xm5", "xm6")},
        **{name: ("wnd", "lnd") for name in ("xm29", "xm30")},
        **{name: ("wndc", "lndc") for name in ("xm31", "xm32")},
        **{name: ("wpc", "lpc") for name in ("xm3", "xm27", "xm28")},
        **{name: ("wp", "lp") for name in ("xm7", "xm8", "xm11", "xm12")},
        **{name: ("wpk", "lpk") for name in ("xm17", "xm18", "xm21", "xm22")},
        **{name: ("wn", "ln") for name in ("xm9", "xm10", "xm13", "xm14")},
        **{name: ("wnk", "lnk") for name in ("xm19", "xm20", "xm23", "xm24")},
        "xm15": ("w15", "l1"), "xm33": ("w33", "l1"), "xm34": ("w34", "l34"), "xm25": ("w25", "l25"),
        **{f"xm16{part}": ("w16", "l16") for part in "abc"},
        **{f"xm26{part}": ("w26", "l26") for part in "abc"},
        **{f"xm35{part}": ("w35", "l35") for part in "abc"},
    }
    devices = read_cell(built(CELL))["devices"]
    for name, (width, length) in expected.items():
        params = devices[name]["params"]
        print(f"{name}: W {params['w']} L {params['l']}, sizing {sizes[width]:g}/{sizes[length]:g}")
        assert number(params["w"]) == pytest.approx(sizes[width], abs=1e-9)
        assert number(params["l"]) == pytest.approx(sizes[length], abs=1e-9)


@pytest.mark.parametrize("bench, sources", [
    ("hand", {"vx": ("x", "0", "dc {vdd/2 + u/2} ac 0.5"), "vy": ("y", "0", "dc {vdd/2 - u/2} ac 0.5 180"),
              "vvc": ("vc", "0", "{vdd - drop}"), "vsup": ("vdd", "0", "{vdd}")}),
])
def test_other_decks_sources_and_files(bench, sources):
    lines = statements(built(ROOT / "build" / "tb" / f"{bench}.spice"))
    found = sources_in(lines, sources)
    print(found)
    assert found == sources
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert any(line.startswith(f"wrdata {bench}_") for line in control)
    assert not any(line.startswith((".lib", ".include", ".inc ")) for line in lines)


@pytest.mark.parametrize("bench", ["lin", "offset", "ports", "op", "tempco", "ac", "thd"])
def test_setting_decks_sources_and_files(bench):
    lines = statements(built(ROOT / "build" / "tb" / f"{bench}.spice"))
    found = sources_in(lines, SETTING_SOURCES)
    print(found)
    assert found == {**SETTING_SOURCES, **SOURCES_OF.get(bench, {})}

    # find the setting search once, ahead of the bench's own files
    control = [line for line in lines[lines.index(".control"):] if line not in (".control", ".endc")]
    assert ".param hold=0" in lines
    assert sum(line.startswith("dc vvc $vc_from $vc_to 0.01") for line in control) == 3
    assert sum(line.startswith("wrdata tune_") for line in control) == 5
    assert sum(line.startswith("wrdata setting_{$target}k.txt") for line in control) == 1
    assert sum(line.startswith("wrdata setting_window.txt") for line in control) == 1
    writes = [index for index, line in enumerate(control) if line.startswith(f"wrdata {bench}_")]
    assert writes and min(writes) > control.index("wrdata setting_{$target}k.txt vc r_kohm reached r_check_kohm")
    assert not any(line.startswith((".lib", ".include", ".inc ")) for line in lines)
    assert not any(re.match(r"\.param\b.*\bvdd\s*=", line) for line in lines)


def test_op_deck_sets_m15_below_the_supply():
    # put VC 0.5 V below the measured supply with the ports at VDD/2 for M15
    lines = statements(built(ROOT / "build" / "tb" / "op.spice"))
    control = lines[lines.index(".control"):]
    start = control.index("let vc_m15 = $vc_top - 0.5")
    print("\n".join(control[start - 3:start + 6]))
    assert control[start - 2:start] == ["alterparam hold = 0", "reset"]
    assert control[start + 1:start + 3] == ["alter vvc dc = $&vc_m15", "op"]
    assert any(line.startswith("wrdata op_m15.txt") for line in control[start:])
    assert any(line.startswith("wrdata op_{$drive}_{$u}.txt m1_vds m1_vdsat") for line in control[start:])


def test_ac_deck_steps_and_measures_a_unit():
    # put the step in series with the ac drive, and one MiM unit on its own source
    lines = statements(built(ROOT / "build" / "tb" / "ac.spice"))
    found = sources_in(lines, {"vstep", "vcap"})
    print(found)
    assert found == {"vstep": ("u", "u0", "dc 0 pulse(0 0.01 1n 1n 1n 1 2)"), "vcap": ("cu", "0", "dc 0 ac 1")}
    assert "xcunit cu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1" in lines
    control = lines[lines.index(".control"):]
    assert control.index("alterparam hold = 1") < control.index("ac dec 40 10 100meg") < control.index("tran 2n 50u 0 2n")


def test_sallen_key_deck_wires_the_filter():
    # put R1 and R2 in series on one VC, C1 to the buffer's output, C2 to ground, and the buffer on C2
    lines = statements(built(ROOT / "build" / "tb" / "sallen_key.spice"))
    print("\n".join(line for line in lines if line[0] in "xeiv"))
    assert "xr1 in a vc vdd 0 floating_resistor" in lines
    assert "xr2 a b vc vdd 0 floating_resistor" in lines
    assert "xdut x y vc vdd 0 floating_resistor" in lines
    assert "xc1 a out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=68 m=68" in lines
    assert "xc2 b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=34 m=34" in lines
    assert "ebuf out 0 b 0 1" in lines

    # measure copies of C1 and C2 at their own bias on sources of their own
    assert "xcm1 c1t mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=68 m=68" in lines
    assert "xcm2 c2t 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=34 m=34" in lines
    found = sources_in(lines, {"vin", "itest", "vcap1", "vcap2", *SETTING_SOURCES})
    assert found == {**SETTING_SOURCES, "vin": ("in", "0", "dc {vdd/2} ac 1"), "itest": ("b", "0", "0"),
                     "vcap1": ("c1t", "0", "dc {vdd/2} ac 1"), "vcap2": ("c2t", "0", "dc {vdd/2} ac 1")}

    # find the setting search ahead of the filter's own files
    control = [line for line in lines[lines.index(".control"):] if line not in (".control", ".endc")]
    assert sum(line.startswith("dc vvc $vc_from $vc_to 0.01") for line in control) == 3
    settings = control.index("wrdata setting_{$target}k.txt vc r_kohm reached r_check_kohm")
    steps = control.index("wrdata filter_r_{$target}k.txt v_in v_a v_b i_in")
    sweep = control.index("wrdata filter_ac_{$target}k.txt h c1 c2")
    assert settings < steps < sweep
    assert not any(line.startswith((".lib", ".include", ".inc ")) for line in lines)
    assert not any(re.match(r"\.param\b.*\bvdd\s*=", line) for line in lines)
