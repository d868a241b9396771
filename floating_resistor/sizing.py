"""Floating resistor sizing"""

import argparse
import functools
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from outline_cells.layout import LayoutError
from outline_cells.mim import MimArray
from outline_cells.mirror import InterdigitatedMirror
from outline_cells.pair import CommonCentroidPair

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "floating_resistor.limits.toml"
PROJECT = ROOT / "signoff" / "floating_resistor.toml"
CHOSEN = ROOT / "floating_resistor" / "sizing.toml"
SIZE_KEYS = ("w1", "l1", "wf", "lf", "wnd", "lnd", "wndc", "lndc", "wpc", "lpc", "wp", "lp", "wpk", "lpk",
             "wn", "ln", "wnk", "lnk", "w15", "w16", "l16", "w33", "w34", "l34", "w35", "l35", "w25", "l25",
             "w26", "l26")
KIT_MODELS = {"nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
              "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}
GRID = 0.05

# the design's own choices; W1 and W15 follow from these and the kit
DESIGN = {
    "r_mid": 50e3,       # the setting that linearity, offset and mismatch are judged at
    "a_mid": 0.5,        # overdrive at r_mid at the reference corner, so that M1 and M2 both conduct over +-0.5 V
    "reference": "tt",
    "l1": 17.0,                        # M1, M2, M15 and the clamp follower M33
    "wf": 4.0, "lf": 20.0,             # the followers M4 and M6 and their replica M5
    "wnd": 1.0, "lnd": 4.0,            # the replica's NMOS diode M29 and copy M30
    "wndc": 4.0, "lndc": 4.0,          # their stacked cascodes M31 and M32
    "wpc": 20.0, "lpc": 20.0,          # the PMOS diode M28 and its copies M27 and M3
    "wp": 360.0, "lp": 12.0,           # the PMOS mirrors M7/M8 and M11/M12
    "wpk": 16.0, "lpk": 1.0,           # their wide-swing cascodes M17, M18, M21 and M22
    "wn": 5.0, "ln": 20.0,             # the NMOS mirrors M9/M10 and M13/M14
    "wnk": 10.0, "lnk": 4.0,           # their stacked cascodes M19, M20, M23 and M24
    "w16": 0.42, "l16": 20.0,          # each of the three devices of M16, M15's bias: gates at VSS
    "w25": 0.42, "l25": 6.0,           # M25, the diode that sets the cascode bias vbp
    "w26": 0.42, "l26": 20.0,          # each of the three devices of M26, the diode under M25
    "w33": 4.0,                        # M33, the clamp follower beside M15
    "w34": 2.0, "l34": 4.0,            # M34, the clamp's NMOS diode from VDD
    "w35": 0.42, "l35": 20.0,          # each of the three devices of M35, M34's sink, a copy of M26
    "r_top": 125e3,      # R that VC = VDD must reach at every corner, a quarter above the span's 100 kOhm
    "u_max": 0.5,        # largest VX - VY
    "routing": 1.3,      # area factor for wiring between the primitives
}
# devices in series in each of M16, M26 and M35, as the schematic draws them
STACK = 3
SETTINGS = (25e3, 50e3, 100e3)
# the filter row's capacitors in MiM units of 10 x 10 um
FILTER_UNITS = (68, 34)
DRIVES = ("balanced", "y_held", "x_held")
DRIVE_WORDS = {"balanced": "balanced", "y_held": "with Y held", "x_held": "with X held"}


class SizingError(RuntimeError):
    """The sizing cannot run: a corner, a device or a simulation is missing"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str

    def spice(self):
        return f"x{self.name.lower()} {self.d} {self.g} {self.s} {self.b} {KIT_MODELS[self.model]} w={self.w:g} l={self.l:g}"


def corners(limits=LIMITS):
    """The specification's corners, by name"""
    path = Path(limits)
    if not path.is_file():
        raise SizingError(f"{path}: the limits file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: corner {entry!r} lacks a name, process, vdd or temp") from None
    if not found:
        raise SizingError(f"{path}: no [[corner]] entries")
    return found


def limits(path=LIMITS, project=PROJECT):
    """The limits the sizing judges: span, supply current, area, offset, port mismatch and bias speed"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    if any("name" not in row for row in data.get("spec", [])):
        raise SizingError(f"{path}: a [[spec]] row has no name")
    rows = {row["name"]: row for row in data.get("spec", [])}
    try:
        return {"r_low": rows["span_low"]["max"] * 1e3, "r_high": rows["span_high"]["min"] * 1e3,
                "idd": rows["supply_current"]["max"] * 1e-6, "area": rows["area"]["max"],
                "offset": (rows["offset"]["min"] * 1e-3, rows["offset"]["max"] * 1e-3),
                "port_pos": (rows["port_mismatch_pos"]["min"] * 1e-2, rows["port_mismatch_pos"]["max"] * 1e-2),
                "port_neg": (rows["port_mismatch_neg"]["min"] * 1e-2, rows["port_mismatch_neg"]["max"] * 1e-2),
                "speed": project_row(project, "bias_speed")["min"]}
    except KeyError as error:
        raise SizingError(f"{path}: row or bound {error} is missing") from None


def project_row(path, name):
    """One of the project's own rows, from its signoff configuration"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    for row in data.get("spec", []):
        if row.get("name") == name:
            return row
    raise SizingError(f"{path}: the project's row {name} is missing")


def pick(names, known):
    """The named corners, or all of them"""
    if not names:
        return list(known.values())
    missing = [name for name in names if name not in known]
    if missing:
        raise SizingError(f"corner {', '.join(missing)} is not in the specification (it has {', '.join(known)})")
    return [known[name] for name in names]


def snap(value, up=True):
    """A size on the 0.05 um grid, rounded up or down"""
    steps = math.ceil(value / GRID - 1e-9) if up else math.floor(value / GRID + 1e-9)
    return round(steps * GRID, 2)


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"{path}: the kit's model library is missing")
    return path


# Device sweeps, one probe each. A probe is its device lines (model, size keys, pins), its fixed
# sources, the swept source, the source whose current is read, and how the swept voltage becomes
# a bias: 'up' from VSS, 'down' from VDD, or a number the bias is counted down from.
PROBES = [
    ("n1", [("nfet_g5v0d10v5", "w1", "l1", "d1 g1 0 0")], ["vd1 d1 0 2"], "vg1 g1 0", "vd1", "up"),
    ("n15", [("nfet_g5v0d10v5", "w15", "l1", "d15 g15 0 0")], ["vd15 d15 0 2"], "vg15 g15 0", "vd15", "up"),
    ("n33", [("nfet_g5v0d10v5", "w33", "l1", "d33 g33 0 0")], ["vd33 d33 0 2"], "vg33 g33 0", "vd33", "up"),
    # M16's three devices in series, their common gate at VSS, swept at the top source
    ("p16", [("pfet_g5v0d10v5", "w16", "l16", "m16a 0 s16 vdd"), ("pfet_g5v0d10v5", "w16", "l16", "m16b 0 m16a vdd"),
             ("pfet_g5v0d10v5", "w16", "l16", "0 0 m16b vdd")], [], "vs16 s16 0", "vs16", "up"),
    ("p5", [("pfet_g5v0d10v5", "wf", "lf", "d5 g5 vdd vdd")], ["vd5 d5 0 2"], "vg5 g5 0", "vd5", "down"),
    ("p_copy", [("pfet_g5v0d10v5", "wpc", "lpc", "dc dc vdd vdd")], [], "vdc dc 0", "vdc", "down"),
    # the PMOS mirror held at the small VSD that its wide-swing cascode leaves it
    ("p_mirror", [("pfet_g5v0d10v5", "wp", "lp", "dm gm vdd vdd")], ["vdm dm 0 {drain05}"], "vgm gm 0", "vdm", "down"),
    ("p_casc", [("pfet_g5v0d10v5", "wpk", "lpk", "dk gk sk vdd")], ["vsk sk 0 {drain04}", "vdk dk 0 2"], "vgk gk 0", "vsk",
     "casc_p"),
    ("n_diode", [("nfet_g5v0d10v5", "wn", "ln", "dn dn 0 0")], [], "vdn dn 0", "vdn", "up"),
    ("n_casc", [("nfet_g5v0d10v5", "wnk", "lnk", "dq gq sq 0")], ["vsq sq 0 1.8", "vdq dq 0 3.5"], "vgq gq 0", "vsq", 1.8),
    ("p25", [("pfet_g5v0d10v5", "w25", "l25", "d25 d25 vdd vdd")], [], "vd25 d25 0", "vd25", "down"),
    # M26's three devices in series as one diode, their common gate at the top drain
    ("n26", [("nfet_g5v0d10v5", "w26", "l26", "t26 t26 m26a 0"), ("nfet_g5v0d10v5", "w26", "l26", "m26a t26 m26b 0"),
             ("nfet_g5v0d10v5", "w26", "l26", "m26b t26 0 0")], [], "vt26 t26 0", "vt26", "up"),
    ("n34", [("nfet_g5v0d10v5", "w34", "l34", "d34 d34 0 0")], [], "vd34 d34 0", "vd34", "up"),
]


# Gate capacitance probes, one op each in saturation: name, model, size keys, d g s b, sources
CAPACITANCE_PROBES = [
    ("c1", "nfet_g5v0d10v5", ("w1", "l1"), "cd1 cg1 0 0", ["vcd1 cd1 0 2", "vcg1 cg1 0 1.3"]),
    ("cc", "pfet_g5v0d10v5", ("wpc", "lpc"), "cdc cgc vdd vdd", ["vcdc cdc 0 {drain05}", "vcgc cgc 0 {gate13}"]),
    ("cp", "pfet_g5v0d10v5", ("wp", "lp"), "cdp cdp vdd vdd", ["vcdp cdp 0 {gate13}"]),
    ("cn", "nfet_g5v0d10v5", ("wn", "ln"), "cdn cdn 0 0", ["vcdn cdn 0 1.3"]),
]
CAPACITANCES = ("cgg_c1", "cgd_cc", "cgg_cp", "cgg_cn")


@dataclass
class Curve:
    """Drain current against a bias voltage, both as magnitudes"""
    volts: np.ndarray
    amps: np.ndarray

    def threshold(self):
        """Threshold and K of the square law, from the tangent of sqrt(Id) at its steepest point"""
        root = np.sqrt(np.clip(self.amps, 0, None))
        slope = np.gradient(root, self.volts)
        k = int(np.argmax(slope))
        if slope[k] <= 0:
            raise SizingError("a device curve never rises; its sweep did not turn the device on")
        return float(self.volts[k] - root[k] / slope[k]), float(2 * slope[k] ** 2)

    def volts_at(self, amps):
        """The bias that gives this current"""
        if not self.amps[0] < amps < self.amps[-1]:
            raise SizingError(f"{amps * 1e6:.3g} uA lies outside the swept {self.amps[0] * 1e6:.3g} to {self.amps[-1] * 1e6:.3g} uA")
        rising = np.maximum.accumulate(self.amps)
        return float(np.interp(amps, rising, self.volts))

    def amps_at(self, volts):
        return float(np.interp(volts, self.volts, self.amps))

    def gm_over_id(self, amps):
        """gm / Id at this current, from the slope of ln Id over 10 mV either side"""
        volts, step = self.volts_at(amps), 0.01
        low, high = self.amps_at(volts - step), self.amps_at(volts + step)
        if not 0 < low < high:
            raise SizingError(f"the curve does not rise around {amps * 1e6:.3g} uA, so it gives no gm/Id there")
        return math.log(high / low) / (2 * step)


def read_curve(path, vdd, bias):
    """One wrdata sweep as a Curve; the swept voltage becomes the probe's bias"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: not a two-column sweep")
    if bias == "up":
        volts = data[:, 0]
    elif bias == "down":
        volts = vdd - data[:, 0]
    elif bias == "casc_p":
        volts = vdd - CASCODE_DROP - data[:, 0]
    else:
        volts = data[:, 0] - bias
    order = np.argsort(volts)
    return Curve(volts[order], np.abs(data[order, 1]))


# the PMOS cascode's source sits this far below VDD in its probe, near where the mirror leaves it
CASCODE_DROP = 0.4


def run_sweeps(deck, corner, workdir, read):
    """Run one deck of device sweeps in a folder of its own and return what read makes of its files"""
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        Path(folder, "sweeps.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "sweeps.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise SizingError(f"ngspice is not on PATH, so corner {corner.name} cannot be characterised") from None
        except subprocess.TimeoutExpired:
            raise SizingError(f"ngspice took over 300 s at corner {corner.name}") from None
        errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
        if result.returncode or errors:
            raise SizingError(f"ngspice failed at corner {corner.name}: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))
        return read(folder)


def characterise(corner, sizes, workdir=None):
    """Sweep one probe of each device kind at this corner on the kit's models"""
    vdd = corner.vdd
    values = {"drain05": vdd - 0.5, "drain04": vdd - CASCODE_DROP, "gate13": vdd - 1.3}
    lines, control = [f"vdd vdd 0 {vdd:g}"], ["set num_threads=1", "set wr_singlescale"]
    for name, devices, fixed, swept, current, bias in PROBES:
        for index, (model, w, l, pins) in enumerate(devices):
            if model not in KIT_MODELS:
                raise SizingError(f"device {model!r} is unknown; the sizing knows {', '.join(KIT_MODELS)}")
            lines.append(f"x{name}_{index} {pins} {KIT_MODELS[model]} w={sizes[w]:g} l={sizes[l]:g}")
        lines += [source.format(**values) for source in fixed]
        lines.append(f"{swept} 0")
        high = vdd if bias != "casc_p" else vdd - CASCODE_DROP
        control += [f"dc {swept.split()[0]} 0 {high:g} 0.005", f"wrdata {name}.txt i({current})"]

    # read the gate capacitances at one bias in saturation
    for name, model, (w, l), pins, sources in CAPACITANCE_PROBES:
        lines.append(f"x{name} {pins} {KIT_MODELS[model]} w={sizes[w]:g} l={sizes[l]:g}")
        lines += [source.format(**values) for source in sources]
    control.append("op")
    for vector in CAPACITANCES:
        quantity, name = vector.split("_")
        model = KIT_MODELS[next(probe[1] for probe in CAPACITANCE_PROBES if probe[0] == name)]
        control.append(f"let {vector} = @m.x{name}.m{model}[{quantity}]")
    control.append(f"wrdata capacitances.txt {' '.join(CAPACITANCES)}")
    deck = "\n".join([f"* device sweeps at {corner.name}", f".lib {library()} {corner.process}",
                      f".temp {corner.temp:g}", ".option reltol=1e-5", *lines,
                      ".control", *control, ".endc", ".end", ""])
    return run_sweeps(deck, corner, workdir, lambda folder: Kit(
        corner, {name: read_curve(Path(folder, f"{name}.txt"), vdd, bias) for name, *_, bias in PROBES}, sizes["w15"],
        read_capacitances(Path(folder, "capacitances.txt"))))


def read_capacitances(path):
    """The probes' gate capacitances in F, by name, from one wrdata row after its scale column"""
    try:
        text = Path(path).read_text()
        row = np.loadtxt(text.splitlines(), ndmin=1) if text.strip() else np.array([])
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from None
    if row.shape != (len(CAPACITANCES) + 1,) or not np.all(np.isfinite(row)):
        raise SizingError(f"{path}: not one row of {len(CAPACITANCES)} capacitances")
    values = dict(zip(CAPACITANCES, (abs(float(value)) for value in row[1:])))
    if not all(values.values()):
        raise SizingError(f"{path}: a gate capacitance reads zero")
    return values


@dataclass
class Kit:
    """The kit's operating point of each device kind at one corner"""
    corner: Corner
    curves: dict
    w15_probe: float
    capacitances: dict = field(default_factory=dict)

    def __post_init__(self):
        self.vt1, self.k1 = self.curves["n1"].threshold()
        self.vt15, _ = self.curves["n15"].threshold()
        self.vtp5, self.k5 = self.curves["p5"].threshold()
        self.vtp_mirror, _ = self.curves["p_mirror"].threshold()
        self.vtp_casc, _ = self.curves["p_casc"].threshold()
        self.vtp_copy, _ = self.curves["p_copy"].threshold()
        self.vtn_mirror, _ = self.curves["n_diode"].threshold()
        self.vtn_casc, _ = self.curves["n_casc"].threshold()

    def vgs15(self, amps, w15):
        """VGS of M15 at this current, from the probe's curve scaled to width w15"""
        curve = self.curves["n15"]
        scaled = amps * self.w15_probe / w15
        return float(curve.volts[0]) if scaled <= curve.amps[0] else curve.volts_at(scaled)

    def follower_source(self, gate, vgs):
        """The source of a follower on the shifted control vcs, which M16 sinks, as the bisection finds it"""
        low, high = 0.0, gate
        for _ in range(60):
            vcs = (low + high) / 2
            if vcs + vgs(self.curves["p16"].amps_at(vcs)) > gate:
                high = vcs
            else:
                low = vcs
        return vcs, self.curves["p16"].amps_at(vcs)

    def shift(self, vc, w15):
        """The shifted control vcs and M16's current, where M15 and M16 carry one current"""
        return self.follower_source(vc, lambda amps: self.vgs15(amps, w15))

    def vov15(self, vc, w15):
        """M15's overdrive against the threshold of M1 and M2, which it cancels"""
        vcs, _ = self.shift(vc, w15)
        return vc - vcs - self.vt1

    def reference(self):
        """The cascode bias current, where M25 and M26 share VDD, and the bias vbp"""
        vdd = self.corner.vdd
        p25, n26 = self.curves["p25"], self.curves["n26"]
        low = max(p25.amps[1], n26.amps[1], 1e-12)
        high = min(p25.amps[-2], n26.amps[-2])
        if not low < high:
            raise SizingError("the probes of M25 and M26 share no current")
        for _ in range(80):
            amps = math.sqrt(low * high)
            if p25.volts_at(amps) + n26.volts_at(amps) > vdd:
                high = amps
            else:
                low = amps
        amps = math.sqrt(low * high)
        return amps, vdd - p25.volts_at(amps)

    def clamp(self):
        """The clamp: M34's node vcl, the shifted control that M33 holds, and the overdrive a there"""
        amps, _ = self.reference()
        vcl = self.corner.vdd - self.curves["n34"].volts_at(amps)
        n33 = self.curves["n33"]
        vcs, i16 = self.follower_source(vcl, lambda current: float(n33.volts[0]) if current <= n33.amps[0]
                                         else n33.volts_at(current))
        return {"vcl": vcl, "vcs": vcs, "a": self.corner.vdd - vcs - self.vt1, "i16": i16, "iref": amps}


def control_for(kit, r, w15):
    """VC that sets R by the hand equation a = VDD - VC + Vov15, R = 1/(2 K a)"""
    a = 1 / (2 * kit.k1 * r)
    vc = kit.corner.vdd - a
    for _ in range(30):
        vc = kit.corner.vdd - a + kit.vov15(vc, w15)
    return vc, a


def r_hand(kit, vc, w15):
    """R of the hand equation at this VC"""
    a = kit.corner.vdd - vc + kit.vov15(vc, w15)
    return 1 / (2 * kit.k1 * a) if a > 0 else math.inf


def bisect(function, low, high, steps=80):
    """Root of a function that is positive at low and negative at high"""
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def drain_node(kit, amps):
    """The input node of a PMOS mirror at this current: VDD less the diode's source-gate voltage"""
    try:
        return kit.corner.vdd - kit.curves["p_mirror"].volts_at(amps)
    except SizingError:
        return -math.inf


def flat_overdrive(kit):
    """The overdrive where M1 and M2 leave saturation at mid common mode, from the square law

    Beyond it R stops falling, so the clamp must hold a at or below it for R never to rise as VC falls.
    """
    vdd = kit.corner.vdd
    return bisect(lambda a: drain_node(kit, kit.k1 / 2 * a ** 2) - vdd / 2 - a, 0.05, vdd / 2)


def replica_current(kit, vcs):
    """The replica M5's current, which the copies give each follower, at this shifted control"""
    return kit.curves["p5"].amps_at(kit.corner.vdd - vcs)


def supply_at_clamp(kit, clamp):
    """Supply current at the clamp, where the port devices are driven hardest, at VX - VY = u_max

    The port pair and the PMOS copies of its currents draw 2 K (a^2 + u^2) in every drive. The
    replica, its NMOS copy and the two followers each carry the replica's current, and the cascode
    bias, the clamp's diode and M16 add their own.
    """
    a, u = clamp["a"], DESIGN["u_max"]
    ports = 2 * kit.k1 * (a ** 2 + u ** 2)
    return ports + 4 * replica_current(kit, clamp["vcs"]) + 2 * clamp["iref"] + clamp["i16"]


@functools.lru_cache(maxsize=None)
def mim_unit():
    """One 10 x 10 um MiM unit at the typical corner in F, as the library computes it"""
    try:
        return MimArray("unit", "2:2", 10, 10).capacitance()["A"] / 2 * 1e-15
    except LayoutError as error:
        raise SizingError(f"MiM unit: {error}") from None


def filter_cutoff(r):
    """Cutoff of the filter row's Sallen-Key on its MiM units at resistance r, typical capacitors"""
    c1, c2 = (units * mim_unit() for units in FILTER_UNITS)
    return 1 / (2 * math.pi * r * math.sqrt(c1 * c2))


def first_drop(frequency, response):
    """Where a response normalised to 1 at low frequency first falls below 1/sqrt(2), or inf"""
    below = np.flatnonzero(np.abs(response) < 1 / math.sqrt(2))
    return float(frequency[below[0]]) if below.size else math.inf


def speed(kit, vc, a, w15):
    """Hand estimate of where abs(Y) falls 3 dB with X driven and Y held, from three poles

    The gate of M2 follows X through M4's gm into M2's gate capacitance and the copy M3's drain. The
    copy of each port device's current passes a PMOS and an NMOS mirror, each a diode's gm into the
    gates of its pair. Of the low-frequency value, I_X is (1 + Pf Pp Pn) / 2 and I_Y is (Pf + Pp Pn) / 2.
    """
    caps = kit.capacitances
    vcs, _ = kit.shift(vc, w15)
    bias = replica_current(kit, vcs)
    port = kit.k1 / 2 * a ** 2
    poles = {
        "follower": bias * kit.curves["p5"].gm_over_id(bias) / (2 * math.pi * (caps["cgg_c1"] + caps["cgd_cc"])),
        "pmos": port * kit.curves["p_mirror"].gm_over_id(port) / (2 * math.pi * 2 * caps["cgg_cp"]),
        "nmos": port * kit.curves["n_diode"].gm_over_id(port) / (2 * math.pi * 2 * caps["cgg_cn"]),
    }
    frequency = np.logspace(2, 9, 1401)
    follower, pmos, nmos = (1 / (1 + 1j * frequency / poles[name]) for name in ("follower", "pmos", "nmos"))
    f3db = min(first_drop(frequency, (1 + follower * pmos * nmos) / 2), first_drop(frequency, (follower + pmos * nmos) / 2))
    return {"bias": bias, "poles": poles, "f3db": f3db}


def port_voltages(vdd, u, drive):
    """VX and VY at VX - VY = u in one of the three port drives"""
    if drive == "balanced":
        return vdd / 2 + u / 2, vdd / 2 - u / 2
    if drive == "y_held":
        return vdd / 2 + u, vdd / 2
    if drive == "x_held":
        return vdd / 2, vdd / 2 - u
    raise SizingError(f"drive {drive!r} is unknown; the drives are {', '.join(DRIVES)}")


def drain_margins(kit, a, u):
    """Square-law drain margin VDS - (a + u) of the conducting port device in each drive, at the worse sign of u

    M2 conducts at +u with its drain at the input node of M11's mirror, and M1 at -u under M7's. Each
    drive maps to the device, the sign of u and the margin in V.
    """
    vdd = kit.corner.vdd
    drain = drain_node(kit, kit.k1 / 2 * (a + u) ** 2)
    margins = {}
    for drive in DRIVES:
        _, vy = port_voltages(vdd, u, drive)
        vx, _ = port_voltages(vdd, -u, drive)
        m2, m1 = drain - vy - (a + u), drain - vx - (a + u)
        margins[drive] = ("M2", 1, m2) if m2 <= m1 else ("M1", -1, m1)
    return margins


def chain_margins(kit, a, u, vcs, vbp):
    """Square-law margins VDS - VDSAT at VX - VY = +-u of the devices that carry the conducting current

    The conducting port device's current passes its PMOS mirror diode and cascode, and the sink stack
    at the other port. The copies M27 and M3 carry the follower bias, and the one at the higher port's
    gate has the least room. Each entry is the least over the drives, with the drive it sits in.
    """
    vdd = kit.corner.vdd
    amps = kit.k1 / 2 * (a + u) ** 2
    mirror, cascode = kit.curves["p_mirror"], kit.curves["p_casc"]
    vsg_mirror, vsg_cascode = mirror.volts_at(amps), cascode.volts_at(amps)
    vsd_mirror = vdd - vbp - vsg_cascode
    bias = replica_current(kit, vcs)
    copy_vdsat = kit.curves["p_copy"].volts_at(bias) - kit.vtp_copy
    sink_vgs = kit.curves["n_diode"].volts_at(amps)
    sink_vdsat = kit.curves["n_casc"].volts_at(amps) - kit.vtn_casc
    found = {"PMOS mirror": (vsd_mirror - (vsg_mirror - kit.vtp_mirror), "every drive"),
             "PMOS cascode": (vsg_mirror - vsd_mirror - (vsg_cascode - kit.vtp_casc), "every drive")}
    sinks, copies = {}, {}
    for drive in DRIVES:
        # the sink at the port the conducting current leaves by, and the gate that follows the higher port
        vx, vy = port_voltages(vdd, u, drive)
        sinks[drive] = vx - sink_vgs - sink_vdsat
        copies[drive] = vcs - max(vx, vy) - copy_vdsat
    for label, values in (("NMOS sink", sinks), ("copy", copies)):
        drive = min(values, key=values.get)
        found[label] = (values[drive], drive)
    return found


def least(margins):
    """The drive with the least margin, and its entry; the first drive wins a tie"""
    drive = min(margins, key=lambda name: margins[name][-1])
    return drive, margins[drive]


def largest(values):
    """The drive whose value is largest in magnitude; the first drive wins a tie"""
    return max(values, key=lambda name: abs(values[name]))


def drain_fails(name, u, margins):
    """One failure for each drive that leaves the conducting device in triode"""
    return [f"drain headroom at {name}: {device} at {sign * u:+g} V {DRIVE_WORDS[drive]} leaves {margin:.3f} V"
            for drive, (device, sign, margin) in margins.items() if margin < 0]
@functools.lru_cache(maxsize=None)
def model_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"{path}: {error}") from None


def threshold_mismatch(process, folder=None):
    """sigma(VT) sqrt(W L) in V um of each device kind, from the kit's mismatch section of this process

    The section sets MC_MM_SWITCH and mismatch_factor, and each device's model adds
    sw_mm_vth0 mismatch_factor MC_MM_SWITCH AGAUSS(0, 1, 1) / sqrt(l w mult) to its threshold.
    """
    path = library() if folder is None else Path(folder) / "sky130.lib.spice"
    name = f"{process}_mm"
    section = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", model_text(path), re.S | re.M)
    if not section:
        raise SizingError(f"{path}: no section {name}, so the kit gives no mismatch at {process}")
    body = section[1]
    switch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", body, re.M | re.I)
    factor = re.search(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", body, re.M | re.I)
    if not switch or switch[1] != "1" or not factor:
        raise SizingError(f"{path}: section {name} does not set MC_MM_SWITCH=1 and a mismatch_factor")
    try:
        factor = float(factor[1])
    except ValueError:
        raise SizingError(f"{path}: mismatch_factor {factor[1]!r} in section {name} is not a number") from None
    models = "\n".join(model_text(path.parent / include) for include in re.findall(r"^\.include\s+(\S+)", body, re.M | re.I))

    found = {}
    for kind, model in KIT_MODELS.items():
        value = re.search(rf"^\+?\s*sw_mm_vth0_{model}\s*=\s*(\S+)", models, re.M)
        if not value:
            raise SizingError(f"{path}: the models of section {name} give no sw_mm_vth0_{model}")
        try:
            found[kind] = float(value[1]) * factor
        except ValueError:
            raise SizingError(f"{path}: sw_mm_vth0_{model} = {value[1]!r} is not a number") from None

        # refuse a model whose threshold term no longer scales as 1/sqrt(W L)
        subckt = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", models, re.S | re.M)
        term = f"sw_mm_vth0_{model}*mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)"
        if not subckt or term not in re.sub(r"\s", "", subckt[0]).lower():
            raise SizingError(f"{path}: the model {model} does not add {term} to its threshold")
    return found


def vt_sigma(mismatch, kind, w, l):
    """sigma(VT) of one device in V"""
    return mismatch[kind] / math.sqrt(w * l)


def chain_variance(kit, amps, sizes, mismatch):
    """Variance of a chain's gain from its four mirror devices' thresholds, each giving (gm/Id) dVT

    The cascodes carry the current without setting it, so their thresholds do not enter.
    """
    sigma_p = vt_sigma(mismatch, "pfet_g5v0d10v5", sizes["wp"], sizes["lp"])
    sigma_n = vt_sigma(mismatch, "nfet_g5v0d10v5", sizes["wn"], sizes["ln"])
    return (2 * (kit.curves["p_mirror"].gm_over_id(amps) * sigma_p) ** 2
            + 2 * (kit.curves["n_diode"].gm_over_id(amps) * sigma_n) ** 2)


def offset_budget(kit, sizes, mismatch):
    """Offset at r_mid: the systematic part and its sigma, in V

    The cascodes hold each mirror's two drains at one voltage, so no current flows at VX = VY and the
    systematic part is taken as zero. A threshold shift of M1, M2, M4 or M6 moves one gate alone while
    u moves both, so it shifts the zero by half of itself. So does a current error of the copy M27 or
    M3, once its follower turns it into a voltage: (gm/Id of the copy) dVT over gm/Id of the follower.
    The replica M5 feeds both copies alike, so its own threshold moves no zero.
    """
    vc, _ = control_for(kit, DESIGN["r_mid"], sizes["w15"])
    vcs, _ = kit.shift(vc, sizes["w15"])
    bias = replica_current(kit, vcs)
    sigma_port = vt_sigma(mismatch, "nfet_g5v0d10v5", sizes["w1"], sizes["l1"])
    sigma_follower = vt_sigma(mismatch, "pfet_g5v0d10v5", sizes["wf"], sizes["lf"])
    ratio = kit.curves["p_copy"].gm_over_id(bias) / kit.curves["p5"].gm_over_id(bias)
    sigma_copy = vt_sigma(mismatch, "pfet_g5v0d10v5", sizes["wpc"], sizes["lpc"]) * ratio
    variance = (2 * sigma_port ** 2 + 2 * sigma_follower ** 2 + 2 * sigma_copy ** 2) / 4
    return 0.0, math.sqrt(variance)


def port_budget(kit, sizes, mismatch, u):
    """(I_X - I_Y) / I_X at VX - VY = u and r_mid: the systematic part in each drive, and its sigma

    With I_X = I2 (1 + e2) - I1 and I_Y = I2 - I1 (1 + e1) the mismatch is (e2 I2 + e1 I1) / I_X. The
    cascodes leave no systematic e, so only the thresholds of the mirror devices give one. Mismatch of
    M1 to M6 moves both ports alike.
    """
    _, a = control_for(kit, DESIGN["r_mid"], sizes["w15"])
    i1, i2 = kit.k1 / 2 * max(a - u, 0) ** 2, kit.k1 / 2 * max(a + u, 0) ** 2
    i_x = i2 - i1
    if i_x == 0:
        raise SizingError("the port currents are equal, so the port mismatch has no reference")

    # leave out a chain that carries under 0.01% of I_X
    chains = [amps for amps in (i2, i1) if amps > 1e-4 * abs(i_x)]
    variance = sum((amps / i_x) ** 2 * chain_variance(kit, amps, sizes, mismatch) for amps in chains)
    return {drive: 0.0 for drive in DRIVES}, math.sqrt(variance)


def spread_fails(row, systematic, sigma, bounds, unit, scale):
    """A failure for each bound that the systematic part plus or minus 3 sigma passes"""
    low, high = systematic - 3 * sigma, systematic + 3 * sigma
    text = f"systematic {systematic * scale:+.2f} {unit} with sigma {sigma * scale:.2f} {unit}"
    fails = []
    if low < bounds[0]:
        fails.append(f"{row}: {text} reaches {low * scale:+.2f} {unit}, below {bounds[0] * scale:g} {unit}")
    if high > bounds[1]:
        fails.append(f"{row}: {text} reaches {high * scale:+.2f} {unit}, above {bounds[1] * scale:g} {unit}")
    return fails


def area_estimate(sizes):
    """Layout area from the library's own primitives at these sizes, times a wiring factor

    Each matched group is one primitive in its ring. M15 and M33 share a source, and M34 has its own
    well, so each is drawn as an isolated pair of quarters. The followers M4 and M6 each need a well
    of their own, which a shared-well pair underestimates.
    """
    half = lambda w: max(round(w / 2 / 0.005) * 0.005, 0.42)
    nfet, pfet = KIT_MODELS["nfet_g5v0d10v5"], KIT_MODELS["pfet_g5v0d10v5"]
    blocks = [
        CommonCentroidPair("m1_m2", nfet, half(sizes["w1"]), sizes["l1"], "A|BB|A"),
        CommonCentroidPair("m4_m6", pfet, half(sizes["wf"]), sizes["lf"], "ABBA"),
        InterdigitatedMirror("m28_m27_m3", pfet, half(sizes["wpc"]), sizes["lpc"], "1:1:1", fingers=2),
        InterdigitatedMirror("m29_m30", nfet, sizes["wnd"], sizes["lnd"], "1:1"),
        CommonCentroidPair("m31_m32", nfet, half(sizes["wndc"]), sizes["lndc"], "ABBA"),
        InterdigitatedMirror("m7_m8", pfet, half(sizes["wp"]), sizes["lp"], "1:1", fingers=2),
        InterdigitatedMirror("m11_m12", pfet, half(sizes["wp"]), sizes["lp"], "1:1", fingers=2),
        CommonCentroidPair("m17_m18", pfet, half(sizes["wpk"]), sizes["lpk"], "ABBA"),
        CommonCentroidPair("m21_m22", pfet, half(sizes["wpk"]), sizes["lpk"], "ABBA"),
        InterdigitatedMirror("m9_m10", nfet, half(sizes["wn"]), sizes["ln"], "1:1", fingers=2),
        InterdigitatedMirror("m13_m14", nfet, half(sizes["wn"]), sizes["ln"], "1:1", fingers=2),
        CommonCentroidPair("m19_m20", nfet, half(sizes["wnk"]), sizes["lnk"], "ABBA"),
        CommonCentroidPair("m23_m24", nfet, half(sizes["wnk"]), sizes["lnk"], "ABBA"),
        CommonCentroidPair("m15", nfet, half(sizes["w15"] / 2), sizes["l1"], "A|BB|A"),
        CommonCentroidPair("m33", nfet, half(sizes["w33"] / 2), sizes["l1"], "A|BB|A"),
        CommonCentroidPair("m34", nfet, half(sizes["w34"] / 2), sizes["l34"], "A|BB|A"),
    ]
    total = 0.0
    for block in blocks:
        try:
            x0, y0, x1, y1 = block.layout().bbox()
        except LayoutError as error:
            raise SizingError(f"area estimate of {block.name}: {error}") from None
        total += (x1 - x0) * (y1 - y0) * 1e-6
    # single fingers: the replica M5 and the series devices of M16, M25, M26 and M35, each with a
    # well margin of 2 um each side
    singles = [("wf", "lf")] + [("w16", "l16"), ("w26", "l26"), ("w35", "l35")] * STACK + [("w25", "l25")]
    total += sum((sizes[w] + 4) * (sizes[l] + 4) for w, l in singles)
    return total * DESIGN["routing"]


def characterise_all(chosen, sizes):
    """The kit at every chosen corner, one ngspice run each, in parallel"""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=min(len(chosen), os.cpu_count() or 1)) as pool:
        return dict(zip([c.name for c in chosen], pool.map(lambda corner: characterise(corner, sizes), chosen)))


def design(limits_path=LIMITS, log=print):
    """Size the devices over every corner of the specification; returns the sizes and the kit at each corner"""
    known = corners(limits_path)
    chosen = list(known.values())
    if DESIGN["reference"] not in known:
        raise SizingError(f"the reference corner {DESIGN['reference']} is not in the specification")
    sizes = {key: DESIGN[key] for key in SIZE_KEYS if key in DESIGN}
    sizes.update(w1=4.0, w15=20.0)

    # size M1 and M2 for K = 1/(2 R a) at the reference corner
    log(f"sizing: characterising {DESIGN['reference']} for K")
    reference = characterise(known[DESIGN["reference"]], sizes)
    k_target = 1 / (2 * DESIGN["r_mid"] * DESIGN["a_mid"])
    # round W1 down, so that the overdrive at R_mid stays at or above a_mid
    sizes["w1"] = snap(k_target / (reference.k1 / sizes["w1"]), up=False)
    log(f"sizing: characterising {', '.join(c.name for c in chosen)} at W1 = {sizes['w1']:g} um")
    kits = characterise_all(chosen, sizes)

    # widen M15 until VC = VDD reaches r_top at every corner
    for step in range(1, 401):
        w15 = step * 0.5
        if all(kit.vov15(kit.corner.vdd, w15) <= 1 / (2 * kit.k1 * DESIGN["r_top"]) for kit in kits.values()):
            break
    sizes["w15"] = w15

    log(f"sizing: characterising again at the chosen sizes")
    kits = characterise_all(chosen, sizes)
    return sizes, kits


def study(kit, sizes, bounds, mismatch=None):
    """Every figure of one corner, and the inequalities it breaks"""
    vdd, u = kit.corner.vdd, DESIGN["u_max"]
    if mismatch is None:
        mismatch = threshold_mismatch(kit.corner.process)
    iref, vbp = kit.reference()
    clamp = kit.clamp()
    a_flat = flat_overdrive(kit)
    figures = {"k_ua": kit.k1 * 1e6, "vt1": kit.vt1, "vt15_gap_mv": (kit.vt15 - kit.vt1) * 1e3,
               "vtp": kit.vtp5, "mismatch": mismatch, "settings": {}, "iref_ua": iref * 1e6, "vbp_drop": vdd - vbp,
               "clamp": clamp, "a_flat": a_flat, "r_clamp_kohm": 1 / (2 * kit.k1 * clamp["a"]) / 1e3}
    fails = []
    for r in SETTINGS:
        vc, a = control_for(kit, r, sizes["w15"])
        vov15 = kit.vov15(vc, sizes["w15"])
        vcs, i16 = kit.shift(vc, sizes["w15"])
        drains = drain_margins(kit, a, u)
        fast = speed(kit, vc, a, sizes["w15"])
        figures["settings"][r] = {"vc": vc, "a": a, "vov15": vov15, "r_hand": r_hand(kit, vc, sizes["w15"]),
                                  "drains": drains, "drain_margin": least(drains)[1][-1],
                                  "bias_ua": fast["bias"] * 1e6, "i16_ua": i16 * 1e6, "poles": fast["poles"],
                                  "f3db": fast["f3db"], "speed_ratio": fast["f3db"] / filter_cutoff(r)}
        name = f"{r / 1e3:g} kOhm"
        if figures["settings"][r]["speed_ratio"] < bounds["speed"]:
            fails.append(f"bias_speed at {name}: f3dB estimate {fast['f3db'] / 1e3:.0f} kHz is"
                         f" {figures['settings'][r]['speed_ratio']:.2f} times the filter's cutoff, below {bounds['speed']:g}")
        if vc > vdd:
            fails.append(f"span_high: {name} needs VC = {vc:.2f} V, above VDD")
        if a > clamp["a"]:
            fails.append(f"span_low: {name} needs a = {a:.2f} V, above the clamp's {clamp['a']:.2f} V")
        if r == DESIGN["r_mid"]:
            fails += drain_fails(name, u, drains)
            chains = chain_margins(kit, a, u, vcs, vbp)
            figures["chains"] = chains
            fails += [f"drain headroom at {name}: {label} at +-{u:g} V ({drive}) leaves {margin:.3f} V"
                      for label, (margin, drive) in chains.items() if margin < 0]
    a_mid = figures["settings"][DESIGN["r_mid"]]["a"]
    if a_mid < u:
        fails.append(f"linearity: a = {a_mid:.2f} V at {DESIGN['r_mid'] / 1e3:g} kOhm, below {u:g} V, so M1 or M2 cuts off inside +-{u:g} V")
    if clamp["a"] > a_flat:
        fails.append(f"monotonic: the clamp lets a reach {clamp['a']:.2f} V, beyond the {a_flat:.2f} V where M1 and M2"
                     f" leave saturation, so R rises again below the tuning range")
    r_top = r_hand(kit, vdd, sizes["w15"])
    figures["r_top_kohm"] = r_top / 1e3
    if r_top < bounds["r_high"]:
        fails.append(f"span_high: R at VC = VDD is {r_top / 1e3:.0f} kOhm")
    figures["idd_ua"] = supply_at_clamp(kit, clamp) * 1e6
    if figures["idd_ua"] > bounds["idd"] * 1e6:
        fails.append(f"supply_current: {figures['idd_ua']:.0f} uA at the clamp")

    # budget offset and port mismatch at r_mid against mean +- 3 sigma
    figures["offset"] = offset_budget(kit, sizes, mismatch)
    fails += spread_fails("offset", *figures["offset"], bounds["offset"], "mV", 1e3)
    for sense, sign in (("pos", 1), ("neg", -1)):
        by_drive, sigma = port_budget(kit, sizes, mismatch, sign * u)
        drive = largest(by_drive)
        figures[f"port_{sense}"] = (by_drive[drive], sigma, drive, by_drive)
        fails += spread_fails(f"port_mismatch_{sense} {DRIVE_WORDS[drive]}", by_drive[drive], sigma,
                              bounds[f"port_{sense}"], "%", 1e2)
    return figures, fails


def spread_line(label, systematic, sigma, bounds, unit, scale):
    return (f"  {label}: systematic {systematic * scale:+.2f} {unit}, sigma {sigma * scale:.2f} {unit}, "
            f"mean +- 3 sigma {(systematic - 3 * sigma) * scale:+.2f} to {(systematic + 3 * sigma) * scale:+.2f} {unit} "
            f"(limit {bounds[0] * scale:g} to {bounds[1] * scale:g})")


def report(sizes, kits, chosen, bounds, out=print):
    """Print the sizes, each corner's figures and every broken inequality"""
    out("sizes (W/L in um): " + ", ".join(
        f"{label} {sizes[w]:g}/{sizes[l]:g}" for label, w, l in
        [("M1 M2", "w1", "l1"), ("M4 M5 M6", "wf", "lf"), ("M29 M30", "wnd", "lnd"), ("M31 M32", "wndc", "lndc"),
         ("M3 M27 M28", "wpc", "lpc"), ("M7 M8 M11 M12", "wp", "lp"), ("M17 M18 M21 M22", "wpk", "lpk"),
         ("M9 M10 M13 M14", "wn", "ln"), ("M19 M20 M23 M24", "wnk", "lnk"), ("M15 M33", "w15", "l1"),
         ("M16 (each)", "w16", "l16"), ("M25", "w25", "l25"), ("M26 (each)", "w26", "l26"), ("M34", "w34", "l34"),
         ("M35 (each)", "w35", "l35")]) + f"; M33 is {sizes['w33']:g} um wide")
    area = area_estimate(sizes)
    out(f"area estimate: {area:.0f} um2 (limit {bounds['area']:g})")
    broken = [] if area <= bounds["area"] else [f"area: estimate {area:.0f} um2"]
    u, r_mid = DESIGN["u_max"], DESIGN["r_mid"]
    for name in chosen:
        kit = kits[name]
        figures, fails = study(kit, sizes, bounds)
        c = kit.corner
        clamp = figures["clamp"]
        out(f"corner {name} ({c.process}, {c.vdd:g} V, {c.temp:g} C): K {figures['k_ua']:.2f} uA/V2, VTn {figures['vt1']:.3f} V, "
            f"VT15 - VTn {figures['vt15_gap_mv']:+.0f} mV, VTp {figures['vtp']:.3f} V, R at VC = VDD {figures['r_top_kohm']:.0f} kOhm")
        out(f"  cascode bias {figures['iref_ua']:.2f} uA, vbp {figures['vbp_drop']:.2f} V below VDD; clamp a {clamp['a']:.3f} V "
            f"(R {figures['r_clamp_kohm']:.1f} kOhm), M1 and M2 leave saturation at a = {figures['a_flat']:.3f} V; "
            f"supply at the clamp {figures['idd_ua']:.0f} uA")
        out("  R (kOhm)   a (V)  VC (V)  Vov15 (V)  R_hand (kOhm)  drain margin balanced, Y held, X held (V)  follower bias (uA)  M15 (uA)")
        for r, s in figures["settings"].items():
            drains = "".join(f"{s['drains'][drive][-1]:14.2f}" for drive in DRIVES)
            out(f"  {r / 1e3:8.0f} {s['a']:7.3f} {s['vc']:7.3f} {s['vov15']:10.3f} {s['r_hand'] / 1e3:14.1f} "
                f"{drains} {s['bias_ua']:19.4f} {s['i16_ua']:9.3f}")

        # print the speed estimate beside the filter's cutoff at each setting
        out("  R (kOhm)  follower pole (kHz)  PMOS mirror (kHz)  NMOS mirror (kHz)  f3dB estimate (kHz)  cutoff (kHz)  f3dB / cutoff")
        for r, s in figures["settings"].items():
            poles = s["poles"]
            out(f"  {r / 1e3:8.0f} {poles['follower'] / 1e3:20.1f} {poles['pmos'] / 1e3:18.1f} {poles['nmos'] / 1e3:18.1f} "
                f"{s['f3db'] / 1e3:20.1f} {filter_cutoff(r) / 1e3:13.1f} {s['speed_ratio']:14.2f}")

        # print the least drain margins and the budgets at r_mid
        drive, (device, sign, margin) = least(figures["settings"][r_mid]["drains"])
        out(f"  least drain margin at {r_mid / 1e3:g} kOhm (square law): {device} at {sign * u:+g} V {DRIVE_WORDS[drive]}, {margin:+.3f} V; "
            + ", ".join(f"{label} {value:+.3f} V ({where})" for label, (value, where) in figures["chains"].items()))
        mismatch = figures["mismatch"]
        out(f"  threshold mismatch from {c.process}_mm: nfet {mismatch['nfet_g5v0d10v5'] * 1e3:g} mV um, "
            f"pfet {mismatch['pfet_g5v0d10v5'] * 1e3:g} mV um")
        out(spread_line(f"offset at {r_mid / 1e3:g} kOhm", *figures["offset"], bounds["offset"], "mV", 1e3))
        for sense, sign in (("pos", 1), ("neg", -1)):
            systematic, sigma, drive, _ = figures[f"port_{sense}"]
            out(spread_line(f"port mismatch at {sign * u:+g} V {DRIVE_WORDS[drive]}", systematic, sigma,
                            bounds[f"port_{sense}"], "%", 1e2))
        for fail in fails:
            out(f"  fails {fail}")
        broken += [f"{name}: {fail}" for fail in fails]
    out(f"sizing: {len(broken)} inequalities fail" if broken else "sizing: every inequality holds")
    return broken


def write_sizes(path, sizes):
    lines = ["# Floating resistor sizes in um, written by python3 -m floating_resistor.sizing --write; do not edit",
             *[f"{key} = {sizes[key]:g}" for key in SIZE_KEYS], ""]
    Path(path).write_text("\n".join(lines))


def load_sizes(path=CHOSEN):
    """The sizes that the sizing chose, as committed"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    missing = [key for key in SIZE_KEYS if not isinstance(data.get(key), (int, float)) or isinstance(data.get(key), bool)]
    if missing:
        raise SizingError(f"{path}: {', '.join(missing)} missing or not a number")
    return {key: float(data[key]) for key in SIZE_KEYS}


# the device of the cell that each size is read from in a netlist; l1 is also the length of M15 and M33
SIZE_DEVICES = {"w1": ("XM1", "w"), "l1": ("XM1", "l"), "wf": ("XM4", "w"), "lf": ("XM4", "l"),
                "wnd": ("XM29", "w"), "lnd": ("XM29", "l"), "wndc": ("XM31", "w"), "lndc": ("XM31", "l"),
                "wpc": ("XM3", "w"), "lpc": ("XM3", "l"), "wp": ("XM7", "w"), "lp": ("XM7", "l"),
                "wpk": ("XM17", "w"), "lpk": ("XM17", "l"), "wn": ("XM9", "w"), "ln": ("XM9", "l"),
                "wnk": ("XM19", "w"), "lnk": ("XM19", "l"), "w15": ("XM15", "w"), "w16": ("XM16A", "w"),
                "l16": ("XM16A", "l"), "w33": ("XM33", "w"), "w34": ("XM34", "w"), "l34": ("XM34", "l"),
                "w35": ("XM35A", "w"), "l35": ("XM35A", "l"), "w25": ("XM25", "w"), "l25": ("XM25", "l"),
                "w26": ("XM26A", "w"), "l26": ("XM26A", "l")}
SHARED_LENGTH = ("XM15", "XM33")


def joined_lines(text):
    """The lines of a SPICE netlist, each continuation line joined to the line it continues"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def netlist_devices(path, cell="floating_resistor"):
    """Each X device of the cell's subcircuit in a SPICE netlist, with its W and L in um, by upper-case name"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror or error}") from None

    devices, inside, found = {}, False, False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            params = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
            size = {}
            for key in ("w", "l"):
                try:
                    size[key] = float(params[key])
                except KeyError:
                    raise SizingError(f"{path}: {words[0]} has no {key.upper()}") from None
                except ValueError:
                    raise SizingError(f"{path}: {words[0]} has {key.upper()} = {params[key]}, "
                                      "not a number in um") from None
                if not math.isfinite(size[key]) or size[key] <= 0:
                    raise SizingError(f"{path}: {words[0]} has {key.upper()} = {params[key]}, not a positive size")
            devices[words[0].upper()] = size
    if not found:
        raise SizingError(f"{path}: no subcircuit {cell}")
    return devices


def netlist_sizes(path, cell="floating_resistor"):
    """The sizes, keyed as in SIZE_KEYS, that the cell's devices have in the netlist a bench simulates"""
    devices = netlist_devices(path, cell)
    missing = sorted({device for device, _ in SIZE_DEVICES.values()} - set(devices))
    if missing:
        raise SizingError(f"{path}: {cell} has no {', '.join(missing)}")
    sizes = {key: devices[device][side] for key, (device, side) in SIZE_DEVICES.items()}

    # refuse a netlist whose M15 or M33 is not as long as M1, which the sizing's kit assumes
    for device in SHARED_LENGTH:
        if devices[device]["l"] != sizes["l1"]:
            raise SizingError(f"{path}: {device} has L = {devices[device]['l']:g}, not the L of XM1, "
                              f"{sizes['l1']:g}")
    return sizes


def corner_from_env(environ=os.environ):
    """The corner that signoff runs a bench at, from its SIGNOFF_ variables"""
    try:
        return Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                      float(environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise SizingError(f"{error.args[0]} is not set; run under signoff or give the corner") from None
    except ValueError as error:
        raise SizingError(f"a SIGNOFF_ variable is not a number: {error}") from None


def run_post(name, figures, errors, argv=sys.argv):
    """A bench's post script: characterise the run's corner, compute its figures and print them

    errors is the tuple of the script's own exceptions, which stop it with exit 1.
    """
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print(f"{name}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        sizes = netlist_sizes(Path(folder, "cells.spice"))
        print(f"{name}: characterising the kit at {os.environ.get('SIGNOFF_CORNER', '?')} with the sizes of the"
              " run's netlist", flush=True)
        results = figures(folder, characterise(corner_from_env(), sizes), sizes["w15"])
    except (SizingError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m floating_resistor.sizing",
                                     description="size the floating resistor from the kit's operating point")
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--write", metavar="TOML", help="write the chosen sizes here")
    args = parser.parse_args(argv)
    try:
        bounds = limits(args.limits)
        chosen = [corner.name for corner in pick(args.corner, corners(args.limits))]
        sizes, kits = design(args.limits)
        report(sizes, kits, chosen, bounds)
        if args.write:
            write_sizes(args.write, sizes)
            print(f"sizing: sizes written to {args.write}")
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
