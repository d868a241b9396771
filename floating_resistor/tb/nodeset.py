"""Nodeset of the floating resistor's benches"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from floating_resistor import sizing  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "floating_resistor.spice"
LIMITS = ROOT / "signoff" / "floating_resistor.limits.toml"
OUTPUT = ROOT / "floating_resistor" / "tb" / "nodeset.spice"
CELL = "floating_resistor"
PORTS = ("x", "y", "vc", "vdd", "vss")
INSTANCE = "xdut"
PARAMETERS = {"dvtn": "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5", "dvtp": "sw_vth0_sky130_fd_pr__pfet_g5v0d10v5"}
PORT_STEP = 0.05
SPICEINIT = "set ngbehavior=hsa\n"
RESIDUAL_LIMIT = 0.05


class NodesetError(RuntimeError):
    """The nodeset cannot be fitted: a net, a corner, a kit parameter or a run is missing or wrong"""


def inner_nets(path=NETLIST, cell=CELL):
    """Every net of the cell's subcircuit except its ports, in lower case and sorted"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NodesetError(f"{path}: {error.strerror}; run make netlists") from None

    nets, inside, ports = set(), False, None
    for line in sizing.joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif head == ".ends" and inside:
            break
        elif inside and head[0] in "xm":
            # the pins stand between the name and the model, ahead of the first parameter
            pins = [word for word in words[1:] if "=" not in word][:-1]
            nets.update(pin.lower() for pin in pins)
    if ports is None:
        raise NodesetError(f"{path}: no .subckt {cell}")
    if sorted(ports) != sorted(PORTS):
        raise NodesetError(f"{path}: the ports of {cell} are {' '.join(ports)}, not {' '.join(PORTS)}")
    inner = sorted(nets - set(PORTS) - {"0"})
    if not inner:
        raise NodesetError(f"{path}: {cell} has no inner net")
    return inner


def corners(path=LIMITS):
    """The specification's corners as (name, process, vdd, temp), read by the sizing's own reader"""
    try:
        return [(corner.name, corner.process, corner.vdd, corner.temp) for corner in sizing.corners(path).values()]
    except sizing.SizingError as error:
        raise NodesetError(str(error)) from None


def library():
    """The kit's model library, found by the sizing's own lookup"""
    try:
        return sizing.library()
    except sizing.SizingError as error:
        raise NodesetError(str(error)) from None


def parse_parameters(text, names=tuple(PARAMETERS.values()), corner_factor=1.0, source="parameters"):
    """The value of each named kit parameter, from its line .param NAME = {BASE+corner_factor*STEP}"""
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    form = re.compile(rf"\{{\s*({number})\s*\+\s*corner_factor\s*\*\s*({number})\s*\}}")
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.*)$", line, re.I)
        if not match or match[1].lower() not in (name.lower() for name in names):
            continue
        name = next(name for name in names if name.lower() == match[1].lower())
        value = form.fullmatch(match[2].strip())
        if not value:
            raise NodesetError(f"{source}: {name} reads '{match[2].strip()}', not {{BASE+corner_factor*STEP}}")
        if name in values:
            raise NodesetError(f"{source}: {name} is given twice")
        values[name] = float(value[1]) + corner_factor * float(value[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise NodesetError(f"{source}: no .param {', '.join(missing)}")
    return values


def kit_parameters(process, path=None):
    """dvtn and dvtp of a process corner, from the kit's section of that corner and its parameters_fet file"""
    path = Path(path) if path else library()
    try:
        text = path.read_text()
    except OSError as error:
        raise NodesetError(f"{path}: {error.strerror}") from None
    section = re.search(rf"^\.lib\s+{re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not section:
        raise NodesetError(f"{path}: no section {process}")
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)\s*$", section[1], re.M | re.I)
    include = re.search(r"^\.include\s+[\"']?(\S*parameters_fet_\w+\.spice)[\"']?\s*$", section[1], re.M | re.I)
    if not factor or not include:
        raise NodesetError(f"{path}: section {process} sets no corner_factor or includes no parameters_fet file")
    try:
        corner_factor = float(factor[1])
    except ValueError:
        raise NodesetError(f"{path}: section {process} sets corner_factor to {factor[1]}") from None
    parameters = path.parent / include[1]
    try:
        text = parameters.read_text()
    except OSError as error:
        raise NodesetError(f"{parameters}: {error.strerror}") from None
    values = parse_parameters(text, corner_factor=corner_factor, source=str(parameters))
    return {key: values[name] for key, name in PARAMETERS.items()}


def deck(name, process, vdd, temp, nets, netlist, models):
    """One operating point at VC = 0 with X and Y 0.05 V either side of VDD/2"""
    lines = [f"* nodeset operating point at {name}", f".lib {models} {process}", f".temp {temp:g}",
             f".param vdd={vdd:g}", f".include {netlist}",
             f"{INSTANCE} x y vc vdd 0 {CELL}", "vsup vdd 0 {vdd}", "vvc vc 0 0",
             f"vx x 0 {{vdd/2 + {PORT_STEP:g}}}", f"vy y 0 {{vdd/2 - {PORT_STEP:g}}}",
             ".control", "set num_threads=1", 'echo "ngbehavior = $ngbehavior"', "op"]
    for index, net in enumerate(nets):
        lines += [f"let node_{index} = v({INSTANCE}.{net})", f'echo "node {index} = $&node_{index}"']
    return "\n".join(lines + [".endc", ".end", ""])


def operating_point(corner, nets, netlist=NETLIST, models=None, spiceinit=SPICEINIT):
    """The voltage of every inner net at one corner, from ngspice in HSPICE mode"""
    name, process, vdd, temp = corner
    models = models or library()
    with tempfile.TemporaryDirectory(prefix=f"nodeset_{name}_") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit)
        Path(folder, "op.sp").write_text(deck(name, process, vdd, temp, nets, Path(netlist).resolve(), models))
        # read the start-up file from the run folder only, as sign-off does from its own
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder)
        try:
            result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=300, env=environment)
        except FileNotFoundError:
            raise NodesetError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise NodesetError(f"ngspice took over 300 s at corner {name}") from None

    # check the compatibility mode before the errors, which an unread start-up file also raises
    output = result.stdout + result.stderr
    echoed = re.search(r"^ngbehavior = (\S*)\s*$", output, re.M)
    if (echoed and echoed[1] != "hsa") or "ngbehavior: no such variable" in output:
        raise NodesetError(f"ngspice did not read the .spiceinit of the run at corner {name}, so it ran outside HSPICE mode")
    errors = [line.strip() for line in output.splitlines() if re.search(r"error|fatal|aborted", line, re.I)]
    if result.returncode or errors or not echoed:
        raise NodesetError(f"ngspice failed at corner {name}: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))

    # read every net's voltage
    found = {int(index): value for index, value in re.findall(r"^node (\d+) = (\S+)\s*$", output, re.M)}
    volts = {}
    for index, net in enumerate(nets):
        try:
            volts[net] = float(found[index])
        except (KeyError, ValueError):
            raise NodesetError(f"ngspice gave no voltage of {net} at corner {name}") from None
        if not np.isfinite(volts[net]):
            raise NodesetError(f"ngspice gave {found[index]} V on {net} at corner {name}")
    return volts


def fit(rows, values, limit=RESIDUAL_LIMIT, names=("vdd", "dvtn", "dvtp"), digits=None):
    """The coefficients of a plane in names, c0 + c1 vdd + c2 dvtn + c3 dvtp by default, and the largest residual

    rows holds the values of names at each corner and values the net's voltage
    there. With digits, the coefficients are rounded as they will be written
    before the worst corner is judged.
    """
    rows = np.asarray(rows, dtype=float)
    values = np.asarray(values, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(values) != len(rows):
        raise NodesetError(f"{len(values)} values do not match {len(rows)} corners of ({', '.join(names)})")
    # refuse corners that leave a coefficient free
    design = np.column_stack([np.ones(len(rows)), rows])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise NodesetError(f"the corners do not fix the {design.shape[1]} coefficients")
    # fit by least squares and judge the worst corner
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    if digits is not None:
        coefficients = np.array([float(f"{value:.{digits}g}") for value in coefficients])
    residual = float(np.max(np.abs(design @ coefficients - values)))
    if not residual <= limit:
        raise NodesetError(f"the fit misses a corner by {residual * 1e3:.1f} mV, more than {limit * 1e3:g} mV")
    return coefficients, residual


def expression(coefficients):
    c0, c1, c2, c3 = coefficients
    return f"{{{c0:.5g}{c1:+.5g}*vdd{c2:+.5g}*{PARAMETERS['dvtn']}{c3:+.5g}*{PARAMETERS['dvtp']}}}"


def nodeset_text(fits):
    """The nodeset file: a title, a comment and one .nodeset line of every net"""
    pairs = " ".join(f"v({INSTANCE}.{net})={expression(coefficients)}" for net, coefficients in fits.items())
    return ("* Nodeset of the floating resistor's benches, written by floating_resistor/tb/nodeset.py. Do not edit it.\n"
            "* An initial guess for every DC solution of the benches, which changes no result\n"
            f".nodeset {pairs}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the nodeset of the floating resistor's benches")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        nets = inner_nets(args.netlist)
        print(f"nodeset: {len(nets)} inner nets in {args.netlist}")

        # run one operating point per corner
        rows, points = [], []
        for corner in corners(args.limits):
            name, process, vdd, _ = corner
            shifts = kit_parameters(process)
            print(f"nodeset: {name} at {vdd:g} V, dvtn {shifts['dvtn']:+g} V, dvtp {shifts['dvtp']:+g} V", flush=True)
            points.append(operating_point(corner, nets))
            rows.append((vdd, shifts["dvtn"], shifts["dvtp"]))

        # fit every net and report its worst corner
        fits, refused = {}, []
        for net in nets:
            try:
                fits[net], residual = fit(rows, [point[net] for point in points])
                print(f"nodeset: {net:10s} largest residual {residual * 1e3:6.2f} mV")
            except NodesetError as error:
                refused.append(f"{net}: {error}")
                print(f"nodeset: {net:10s} {error}")
        if refused:
            raise NodesetError(f"{len(refused)} nets do not fit: " + "; ".join(refused))

        Path(args.out).write_text(nodeset_text(fits))
        print(f"nodeset: written to {args.out}, now run make netlists")
    except NodesetError as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
