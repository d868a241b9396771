"""Sizing of the 16-device floating resistor"""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from outline_cells.layout import LayoutError  # noqa: E402
from outline_cells.mirror import InterdigitatedMirror  # noqa: E402
from outline_cells.pair import CommonCentroidPair  # noqa: E402
# the kit's probes, bounds and report helpers are the project's sizing module's own
from floating_resistor.sizing import (  # noqa: E402
    bisect, control_for, Corner, corner_from_env, corners, Curve, drain_fails, filter_cutoff, first_drop,
    largest, least, library, limits, pick, port_voltages, r_hand, run_sweeps, SizingError, snap, spread_fails,
    spread_line, threshold_mismatch, vt_sigma)

LIMITS = ROOT / "signoff" / "floating_resistor.limits.toml"
PROJECT = ROOT / "signoff" / "floating_resistor.toml"
CHOSEN = Path(__file__).resolve().parent / "sizing.toml"
SIZE_KEYS = ("w1", "l1", "w3", "l3", "wp", "lp", "wn", "ln", "w15", "w16", "l16")
KIT_MODELS = {"nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
              "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}
GRID = 0.05

# the design's own choices; every other size follows from these and the kit
DESIGN = {
    "r_mid": 50e3,       # the setting that linearity, offset and mismatch are judged at
    "a_mid": 0.5,        # overdrive at r_mid at the reference corner, so that M1 and M2 both conduct over +-0.5 V
    "reference": "tt",
    "l1": 17.0,          # M1, M2 and M15
    "w3": 2.0, "l3": 20.0,         # the equal bias pairs M3/M4 and M5/M6
    "wp": 30.0, "lp": 18.0,        # the PMOS mirrors M7/M8 and M11/M12
    "ln": 18.0,                    # the NMOS mirrors M9/M10 and M13/M14
    "w16": 0.42, "l16": 20.0,      # M16, the bias of M15: gate at VSS, the longest channel the kit bins
    "r_top": 125e3,      # R that VC = VDD must reach at every corner, a quarter above the span's 100 kOhm
    "u_max": 0.5,        # largest VX - VY
    "routing": 1.3,      # area factor for wiring between the primitives
}
SETTINGS = (25e3, 50e3, 100e3)
# the filter row's capacitors in MiM units of 10 x 10 um
FILTER_UNITS = (68, 34)
DRIVES = ("balanced", "y_held", "x_held")
DRIVE_WORDS = {"balanced": "balanced", "y_held": "with Y held", "x_held": "with X held"}


# Device sweeps, one probe each: the swept source, the current's source, and how the sweep becomes a bias
PROBES = [
    # name, model, size keys, d g s b, fixed sources, swept source, current source, bias
    ("n1", "nfet_g5v0d10v5", ("w1", "l1"), "d1 g1 0 0", ["vd1 d1 0 2"], "vg1 g1 0", "vd1", "up"),
    ("n15", "nfet_g5v0d10v5", ("w15", "l1"), "d15 g15 0 0", ["vd15 d15 0 2"], "vg15 g15 0", "vd15", "up"),
    ("nm_15v", "nfet_g5v0d10v5", ("wn", "ln"), "dm1 gm1 0 0", ["vdm1 dm1 0 1.5"], "vgm1 gm1 0", "vdm1", "up"),
    ("nm_35v", "nfet_g5v0d10v5", ("wn", "ln"), "dm3 gm3 0 0", ["vdm3 dm3 0 3.5"], "vgm3 gm3 0", "vdm3", "up"),
    ("n_diode", "nfet_g5v0d10v5", ("wn", "ln"), "dn dn 0 0", [], "vdn dn 0", "vdn", "up"),
    ("p3", "pfet_g5v0d10v5", ("w3", "l3"), "d3 g3 vdd vdd", ["vd3 d3 0 {drain2}"], "vg3 g3 0", "vd3", "down"),
    ("pm_15v", "pfet_g5v0d10v5", ("wp", "lp"), "dp1 gp1 vdd vdd", ["vdp1 dp1 0 {drain15}"], "vgp1 gp1 0", "vdp1", "down"),
    ("pm_35v", "pfet_g5v0d10v5", ("wp", "lp"), "dp3 gp3 vdd vdd", ["vdp3 dp3 0 {drain35}"], "vgp3 gp3 0", "vdp3", "down"),
    ("p_diode", "pfet_g5v0d10v5", ("wp", "lp"), "dp dp vdd vdd", [], "vdp dp 0", "vdp", "down"),
    ("p16", "pfet_g5v0d10v5", ("w16", "l16"), "0 0 s16 vdd", [], "vs16 s16 0", "vs16", "up"),
]


# Gate capacitance probes, one op each in saturation: name, model, size keys, d g s b, sources
CAPACITANCE_PROBES = [
    ("c1", "nfet_g5v0d10v5", ("w1", "l1"), "cd1 cg1 0 0", ["vcd1 cd1 0 2", "vcg1 cg1 0 1.3"]),
    ("c3", "pfet_g5v0d10v5", ("w3", "l3"), "cd3 cg3 vdd vdd", ["vcd3 cd3 0 {drain2}", "vcg3 cg3 0 {gate13}"]),
    ("cp", "pfet_g5v0d10v5", ("wp", "lp"), "cdp cdp vdd vdd", ["vcdp cdp 0 {gate13}"]),
    ("cn", "nfet_g5v0d10v5", ("wn", "ln"), "cdn cdn 0 0", ["vcdn cdn 0 1.3"]),
]
CAPACITANCES = ("cgg_c1", "cgd_c3", "cgg_c3", "cgg_cp", "cgg_cn")


def read_curve(path, vdd, bias):
    """One wrdata sweep as a Curve; a pfet's gate or diode sweep becomes its source-gate voltage"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: not a two-column sweep")
    volts = vdd - data[:, 0] if bias == "down" else data[:, 0]
    order = np.argsort(volts)
    return Curve(volts[order], np.abs(data[order, 1]))


def characterise(corner, sizes, workdir=None):
    """Sweep one probe of each device kind at this corner on the kit's models"""
    vdd = corner.vdd
    lines, control = [f"vdd vdd 0 {vdd:g}"], ["set num_threads=1", "set wr_singlescale"]
    for name, model, (w, l), pins, fixed, swept, current, bias in PROBES:
        if model not in KIT_MODELS:
            raise SizingError(f"device {model!r} is unknown; the sizing knows {', '.join(KIT_MODELS)}")
        lines.append(f"x{name} {pins} {KIT_MODELS[model]} w={sizes[w]:g} l={sizes[l]:g}")
        lines += [source.format(drain2=vdd - 2.0, drain15=vdd - 1.5, drain35=vdd - 3.5) for source in fixed]
        lines.append(f"{swept} {0 if bias == 'up' else vdd:g}")
        control += [f"dc {swept.split()[0]} 0 {vdd:g} 0.005", f"wrdata {name}.txt i({current})"]

    # read the gate capacitances at one bias in saturation
    for name, model, (w, l), pins, sources in CAPACITANCE_PROBES:
        lines.append(f"x{name} {pins} {KIT_MODELS[model]} w={sizes[w]:g} l={sizes[l]:g}")
        lines += [source.format(drain2=vdd - 2.0, gate13=vdd - 1.3) for source in sources]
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
        self.vtp3, self.k3 = self.curves["p3"].threshold()
        self.vtn_mirror, _ = self.curves["nm_35v"].threshold()
        self.vtp16, _ = self.curves["p16"].threshold()

    def vgs15(self, amps, w15):
        """VGS of M15 at this current, from the probe's curve scaled to width w15"""
        curve = self.curves["n15"]
        scaled = amps * self.w15_probe / w15
        return float(curve.volts[0]) if scaled <= curve.amps[0] else curve.volts_at(scaled)

    def shift(self, vc, w15):
        """The shifted control vcs and M16's current, where M15 and M16 carry one current"""
        low, high = 0.0, vc
        for _ in range(60):
            vcs = (low + high) / 2
            if vcs + self.vgs15(self.curves["p16"].amps_at(vcs), w15) > vc:
                high = vcs
            else:
                low = vcs
        return vcs, self.curves["p16"].amps_at(vcs)

    def vov15(self, vc, w15):
        """M15's overdrive against the threshold of M1 and M2, which it cancels"""
        vcs, _ = self.shift(vc, w15)
        return vc - vcs - self.vt1

    def lam(self, kind, volts):
        """Channel-length modulation per volt between VDS of 1.5 V and 3.5 V"""
        low, high = self.curves[f"{kind}_15v"].amps_at(volts), self.curves[f"{kind}_35v"].amps_at(volts)
        if not low > 0 or not math.isfinite(high):
            raise SizingError(f"the {kind} mirror probe carries no current at {volts:.3g} V, so it gives no lambda")
        return (high / low - 1) / 2.0

    def lam_from_diode(self, kind, volts):
        """Channel-length modulation per volt from the diode at VDS = VGS to the 3.5 V probe

        At 10 uA the NMOS mirror diode sits near 3.1 V, where the 1.5 V probe is in triode and lam() reads
        up to ten times too high, so the budgets take two points in saturation.
        """
        if not volts < 3.5 - 0.25:
            raise SizingError(f"the {kind} mirror diode sits at {volts:.3g} V, too near the 3.5 V probe for a lambda")
        diode = self.curves[f"{kind[0]}_diode"].amps_at(volts)
        high = self.curves[f"{kind}_35v"].amps_at(volts)
        if not diode > 0 or not high > 0 or not math.isfinite(high):
            raise SizingError(f"the {kind} mirror probes carry no current at {volts:.3g} V, so they give no lambda")
        return (high / diode - 1) / (3.5 - volts)


def square_law(k, vov, vds):
    if vov <= 0:
        return 0.0
    if vds >= vov:
        return k / 2 * vov ** 2
    return k * (vov * vds - vds ** 2 / 2)


def supply_at_zero(kit):
    """Supply current at VC = 0, where M1 and M2 are driven hardest, in the worst of the port drives

    The drives are both ports at VDD/2, and one port held at VDD/2 with the other 0.5 V below it,
    which lowers the sources of the port devices under gates that follow the other port.
    """
    vdd = kit.corner.vdd
    k3 = kit.k3
    # M15 is off, so M16 pulls the shifted control down to its own threshold
    vcs = kit.vtp16
    vsg3 = vdd - vcs

    def follower(port):
        """Gate voltage that M3 and M4 set one source-gate voltage above a port, and their current"""
        def bias(gate):
            return square_law(k3, vsg3 - kit.vtp3, vdd - gate) - square_law(k3, gate - port - kit.vtp3, vdd)
        gate = bisect(bias, port + kit.vtp3, vdd)
        return gate, square_law(k3, gate - port - kit.vtp3, vdd)

    def port_current(gate, source):
        """Current of a port device whose drain sits one mirror diode below VDD"""
        vov = gate - source - kit.vt1
        if vov <= 0:
            return 0.0

        def excess(amps):
            return square_law(kit.k1, vov, vdd - kit.curves["p_diode"].volts_at(amps) - source) - amps
        top = kit.k1 / 2 * vov ** 2
        return bisect(excess, kit.curves["p_diode"].amps[1], min(top, kit.curves["p_diode"].amps[-2]))

    worst = 0.0
    for vx, vy in ((vdd / 2, vdd / 2), (vdd / 2, vdd / 2 - DESIGN["u_max"])):
        # M1 sits at X under the gate that follows Y, and M2 the other way round
        g1, i5 = follower(vy)
        g2, i3 = follower(vx)
        i1, i2 = port_current(g1, vx), port_current(g2, vy)
        worst = max(worst, 2 * (i1 + i2) + i3 + i5 + kit.curves["p16"].amps_at(vcs))
    return worst


def speed(kit, vc, a, w15):
    """Hand estimate of where abs(Y) falls 3 dB with X driven and Y held, from three poles

    The gate of M2 follows X through M4's gm into M2's gate capacitance. The copy of each port
    device's current passes a PMOS and an NMOS mirror, each a diode's gm into the gates of its
    pair. Of the low-frequency value, I_X is (1 + Pf Pp Pn) / 2 and I_Y is (Pf + Pp Pn) / 2.
    """
    vdd, caps = kit.corner.vdd, kit.capacitances
    vcs, _ = kit.shift(vc, w15)
    bias = kit.curves["p3"].amps_at(vdd - vcs)
    port = kit.k1 / 2 * a ** 2
    poles = {
        "follower": bias * kit.curves["p3"].gm_over_id(bias) / (2 * math.pi * (caps["cgg_c1"] + caps["cgd_c3"])),
        "pmos": port * kit.curves["p_diode"].gm_over_id(port) / (2 * math.pi * 2 * caps["cgg_cp"]),
        "nmos": port * kit.curves["n_diode"].gm_over_id(port) / (2 * math.pi * 2 * caps["cgg_cn"]),
    }
    frequency = np.logspace(2, 9, 1401)
    follower, pmos, nmos = (1 / (1 + 1j * frequency / poles[name]) for name in ("follower", "pmos", "nmos"))
    f3db = min(first_drop(frequency, (1 + follower * pmos * nmos) / 2), first_drop(frequency, (follower + pmos * nmos) / 2))
    return {"bias": bias, "poles": poles, "f3db": f3db}


def drain_margins(kit, a, u):
    """Square-law drain margin VDS - (a + u) of the conducting port device in each drive, at the worse sign of u

    M2 conducts at +u with its drain one diode M11 below VDD, and M1 at -u under M7. Each drive maps to
    the device, the sign of u and the margin in V.
    """
    vdd = kit.corner.vdd
    try:
        drain = vdd - kit.curves["p_diode"].volts_at(kit.k1 / 2 * (a + u) ** 2)
    except SizingError:
        drain = -math.inf
    margins = {}
    for drive in DRIVES:
        _, vy = port_voltages(vdd, u, drive)
        vx, _ = port_voltages(vdd, -u, drive)
        m2, m1 = drain - vy - (a + u), drain - vx - (a + u)
        margins[drive] = ("M2", 1, m2) if m2 <= m1 else ("M1", -1, m1)
    return margins


def chain_error(kit, amps, port):
    """First-order gain error of one mirror chain from channel-length modulation

    A chain is a PMOS diode and its copy, then an NMOS diode and the sink at a port: M11 to M14 into X,
    and M7 to M10 into Y. The copy sits at VDD less the NMOS diode, and the sink at the port.
    """
    vdd = kit.corner.vdd
    vsg = kit.curves["p_diode"].volts_at(amps)
    vgs = kit.curves["n_diode"].volts_at(amps)
    error = kit.lam_from_diode("pm", vsg) * (vdd - vgs - vsg) + kit.lam_from_diode("nm", vgs) * (port - vgs)
    if not math.isfinite(error):
        raise SizingError(f"the mirror probes give no gain error at {amps * 1e6:.3g} uA")
    return error


def chain_variance(kit, amps, sizes, mismatch):
    """Variance of a chain's gain from its four devices' thresholds, each giving (gm/Id) dVT"""
    sigma_p = vt_sigma(mismatch, "pfet_g5v0d10v5", sizes["wp"], sizes["lp"])
    sigma_n = vt_sigma(mismatch, "nfet_g5v0d10v5", sizes["wn"], sizes["ln"])
    return (2 * (kit.curves["p_diode"].gm_over_id(amps) * sigma_p) ** 2
            + 2 * (kit.curves["n_diode"].gm_over_id(amps) * sigma_n) ** 2)


def offset_budget(kit, sizes, mismatch):
    """Systematic offset at r_mid and its sigma, in V

    At VX = VY, X sits at VDD/2 in every drive and the chain M11 to M14 passes e2 K a^2 / 2 into X, so
    I_X = 2 K a u + e2 K a^2 / 2 is zero at u = -e2 a / 4. A threshold shift of M1, M2 or of a bias pair
    device moves one gate alone while u moves both, so it shifts the zero by half of itself.
    """
    _, a = control_for(kit, DESIGN["r_mid"], sizes["w15"])
    amps = kit.k1 / 2 * a ** 2
    systematic = -chain_error(kit, amps, kit.corner.vdd / 2) * a / 4
    sigma_port = vt_sigma(mismatch, "nfet_g5v0d10v5", sizes["w1"], sizes["l1"])
    sigma_bias = vt_sigma(mismatch, "pfet_g5v0d10v5", sizes["w3"], sizes["l3"])
    variance = (2 * sigma_port ** 2 + 4 * sigma_bias ** 2) / 4 + (a / 4) ** 2 * chain_variance(kit, amps, sizes, mismatch)
    return systematic, math.sqrt(variance)


def port_budget(kit, sizes, mismatch, u):
    """(I_X - I_Y) / I_X at VX - VY = u and r_mid: the systematic part in each drive, and its sigma

    With I_X = I2 (1 + e2) - I1 and I_Y = I2 - I1 (1 + e1) the mismatch is (e2 I2 + e1 I1) / I_X, which is
    about e2 at +0.5 V, where M1 is nearly off, and -e1 at -0.5 V. Mismatch of M1 to M6 moves both ports alike.
    """
    _, a = control_for(kit, DESIGN["r_mid"], sizes["w15"])
    i1, i2 = kit.k1 / 2 * max(a - u, 0) ** 2, kit.k1 / 2 * max(a + u, 0) ** 2
    i_x = i2 - i1
    if i_x == 0:
        raise SizingError("the port currents are equal, so the port mismatch has no reference")

    # leave out a chain that carries under 0.01% of I_X
    chains = [(amps, side) for amps, side in ((i2, 0), (i1, 1)) if amps > 1e-4 * abs(i_x)]
    systematic = {}
    for drive in DRIVES:
        ports = port_voltages(kit.corner.vdd, u, drive)
        errors = {side: chain_error(kit, amps, ports[side]) for amps, side in chains}
        e2, e1 = errors.get(0, 0.0), errors.get(1, 0.0)
        systematic[drive] = (e2 * i2 + e1 * i1) / (i2 * (1 + e2) - i1)
    variance = sum((amps / i_x) ** 2 * chain_variance(kit, amps, sizes, mismatch) for amps, _ in chains)
    return systematic, math.sqrt(variance)


def area_estimate(sizes):
    """Layout area from the library's own primitives at these sizes, times a wiring factor"""
    half = lambda w: max(round(w / 2 / 0.005) * 0.005, 0.42)
    blocks = [
        CommonCentroidPair("m1_m2", KIT_MODELS["nfet_g5v0d10v5"], half(sizes["w1"]), sizes["l1"], "A|BB|A"),
        CommonCentroidPair("m3_m5", KIT_MODELS["pfet_g5v0d10v5"], half(sizes["w3"]), sizes["l3"], "ABBA"),
        CommonCentroidPair("m4_m6", KIT_MODELS["pfet_g5v0d10v5"], half(sizes["w3"]), sizes["l3"], "ABBA"),
        InterdigitatedMirror("m7_m8", KIT_MODELS["pfet_g5v0d10v5"], half(sizes["wp"]), sizes["lp"], "1:1", fingers=2),
        InterdigitatedMirror("m11_m12", KIT_MODELS["pfet_g5v0d10v5"], half(sizes["wp"]), sizes["lp"], "1:1", fingers=2),
        InterdigitatedMirror("m9_m10", KIT_MODELS["nfet_g5v0d10v5"], half(sizes["wn"]), sizes["ln"], "1:1", fingers=2),
        InterdigitatedMirror("m13_m14", KIT_MODELS["nfet_g5v0d10v5"], half(sizes["wn"]), sizes["ln"], "1:1", fingers=2),
        CommonCentroidPair("m15", KIT_MODELS["nfet_g5v0d10v5"], half(sizes["w15"] / 2), sizes["l1"], "A|BB|A"),
    ]
    total = 0.0
    for block in blocks:
        try:
            x0, y0, x1, y1 = block.layout().bbox()
        except LayoutError as error:
            raise SizingError(f"area estimate of {block.name}: {error}") from None
        total += (x1 - x0) * (y1 - y0) * 1e-6
    # M16 is one narrow finger: its gate with a well margin of 2 um each side
    total += (sizes["w16"] + 4) * (sizes["l16"] + 4)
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
    sizes = {key: DESIGN[key] for key in ("l1", "w3", "l3", "wp", "lp", "ln", "w16", "l16")}
    sizes.update(w1=4.0, wn=1.0, w15=20.0)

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

    # balance the mirrors' drain voltages at R_mid and +u_max at the reference corner
    kit = kits[DESIGN["reference"]]
    vdd, vx = kit.corner.vdd, kit.corner.vdd / 2
    amps = kit.k1 / 2 * (DESIGN["a_mid"] + DESIGN["u_max"]) ** 2
    vsg = kit.curves["p_diode"].volts_at(amps)
    lam_p = kit.lam("pm", vsg)
    vgs = vx
    for _ in range(20):
        lam_n = kit.lam("nm", vgs)
        vgs = (lam_p * (vdd - vsg) + lam_n * vx) / (lam_p + lam_n)
    sizes["wn"] = max(snap(sizes["wn"] * amps / kit.curves["n_diode"].amps_at(vgs)), 0.42)

    log(f"sizing: characterising again at the chosen sizes")
    kits = characterise_all(chosen, sizes)
    return sizes, kits


def study(kit, sizes, bounds, mismatch=None):
    """Every figure of one corner, and the inequalities it breaks"""
    vdd, u = kit.corner.vdd, DESIGN["u_max"]
    if mismatch is None:
        mismatch = threshold_mismatch(kit.corner.process)
    figures = {"k_ua": kit.k1 * 1e6, "vt1": kit.vt1, "vt15_gap_mv": (kit.vt15 - kit.vt1) * 1e3,
               "vtp": kit.vtp3, "mismatch": mismatch, "settings": {}}
    fails = []
    for r in SETTINGS:
        vc, a = control_for(kit, r, sizes["w15"])
        vov15 = kit.vov15(vc, sizes["w15"])
        # M3 saturates while VDD - v2 exceeds its overdrive; X highest with Y held
        vx_high = vdd / 2 + u
        m3 = (vdd - (vx_high + a + kit.vt1)) - (a + kit.vt1 - kit.vtp3)
        drains = drain_margins(kit, a, u)
        amps = kit.k1 / 2 * (a + u) ** 2
        sink = vdd / 2 - (kit.curves["n_diode"].volts_at(amps) - kit.vtn_mirror) if amps < kit.curves["n_diode"].amps[-1] else -math.inf
        _, i16 = kit.shift(vc, sizes["w15"])
        fast = speed(kit, vc, a, sizes["w15"])
        figures["settings"][r] = {"vc": vc, "a": a, "vov15": vov15, "r_hand": r_hand(kit, vc, sizes["w15"]),
                                  "m3_margin": m3, "drains": drains, "drain_margin": least(drains)[1][-1],
                                  "sink_margin": sink, "bias_ua": fast["bias"] * 1e6,
                                  "i16_ua": i16 * 1e6, "poles": fast["poles"], "f3db": fast["f3db"],
                                  "speed_ratio": fast["f3db"] / filter_cutoff(r)}
        name = f"{r / 1e3:g} kOhm"
        if figures["settings"][r]["speed_ratio"] < bounds["speed"]:
            fails.append(f"bias_speed at {name}: f3dB estimate {fast['f3db'] / 1e3:.0f} kHz is"
                         f" {figures['settings'][r]['speed_ratio']:.2f} times the filter's cutoff, below {bounds['speed']:g}")
        if vc > vdd:
            fails.append(f"span_high: {name} needs VC = {vc:.2f} V, above VDD")
        if vc < 0:
            fails.append(f"span_low: {name} needs VC = {vc:.2f} V, below VSS")
        if m3 < 0:
            fails.append(f"M3 headroom at {name}: a = {a:.2f} V puts M3 {-m3:.2f} V into triode with X at VDD/2 + {u:g} V")
        fails += drain_fails(name, u, drains)
        if sink < 0:
            fails.append(f"sink headroom of M14 at {name}: {sink:.2f} V")
    a_mid = figures["settings"][DESIGN["r_mid"]]["a"]
    if a_mid < u:
        fails.append(f"linearity: a = {a_mid:.2f} V at {DESIGN['r_mid'] / 1e3:g} kOhm, below {u:g} V, so M1 or M2 cuts off inside +-{u:g} V")
    r_top = r_hand(kit, vdd, sizes["w15"])
    figures["r_top_kohm"] = r_top / 1e3
    if r_top < bounds["r_high"]:
        fails.append(f"span_high: R at VC = VDD is {r_top / 1e3:.0f} kOhm")
    figures["idd_ua"] = supply_at_zero(kit) * 1e6
    if figures["idd_ua"] > bounds["idd"] * 1e6:
        fails.append(f"supply_current: {figures['idd_ua']:.0f} uA at VC = 0")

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


def report(sizes, kits, chosen, bounds, out=print):
    """Print the sizes, each corner's figures and every broken inequality"""
    out("sizes (W/L in um): " + ", ".join(
        f"{label} {sizes[w]:g}/{sizes[l]:g}" for label, w, l in
        [("M1 M2", "w1", "l1"), ("M3-M6", "w3", "l3"), ("M7 M8 M11 M12", "wp", "lp"),
         ("M9 M10 M13 M14", "wn", "ln"), ("M15", "w15", "l1"), ("M16", "w16", "l16")]))
    area = area_estimate(sizes)
    out(f"area estimate: {area:.0f} um2 (limit {bounds['area']:g})")
    broken = [] if area <= bounds["area"] else [f"area: estimate {area:.0f} um2"]
    u, r_mid = DESIGN["u_max"], DESIGN["r_mid"]
    for name in chosen:
        kit = kits[name]
        figures, fails = study(kit, sizes, bounds)
        c = kit.corner
        out(f"corner {name} ({c.process}, {c.vdd:g} V, {c.temp:g} C): K {figures['k_ua']:.2f} uA/V2, VTn {figures['vt1']:.3f} V, "
            f"VT15 - VTn {figures['vt15_gap_mv']:+.0f} mV, VTp {figures['vtp']:.3f} V, R at VC = VDD {figures['r_top_kohm']:.0f} kOhm, "
            f"supply at VC = 0 {figures['idd_ua']:.0f} uA")
        out("  R (kOhm)   a (V)  VC (V)  Vov15 (V)  R_hand (kOhm)  M3 margin (V)  drain margin balanced, Y held, X held (V)  "
            "sink margin (V)  bias pair (uA)  M15 (uA)")
        for r, s in figures["settings"].items():
            drains = "".join(f"{s['drains'][drive][-1]:14.2f}" for drive in DRIVES)
            out(f"  {r / 1e3:8.0f} {s['a']:7.3f} {s['vc']:7.3f} {s['vov15']:10.3f} {s['r_hand'] / 1e3:14.1f} "
                f"{s['m3_margin']:14.2f} {drains} {s['sink_margin']:16.2f} {s['bias_ua']:15.4f} {s['i16_ua']:9.3f}")

        # print the speed estimate beside the filter's cutoff at each setting
        out("  R (kOhm)  follower pole (kHz)  PMOS mirror (kHz)  NMOS mirror (kHz)  f3dB estimate (kHz)  cutoff (kHz)  f3dB / cutoff")
        for r, s in figures["settings"].items():
            poles = s["poles"]
            out(f"  {r / 1e3:8.0f} {poles['follower'] / 1e3:20.1f} {poles['pmos'] / 1e3:18.1f} {poles['nmos'] / 1e3:18.1f} "
                f"{s['f3db'] / 1e3:20.1f} {filter_cutoff(r) / 1e3:13.1f} {s['speed_ratio']:14.2f}")

        # print the least drain margin and the budgets at r_mid
        drive, (device, sign, margin) = least(figures["settings"][r_mid]["drains"])
        out(f"  least drain margin at {r_mid / 1e3:g} kOhm (square law): {device} at {sign * u:+g} V {DRIVE_WORDS[drive]}, {margin:+.3f} V")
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
    lines = ["# Floating resistor sizes in um, written by python3 studies/closing/base/sizing.py --write; do not edit",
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


def run_post(name, figures, errors, argv=sys.argv):
    """A bench's post script: characterise the run's corner, compute its figures and print them

    errors is the tuple of the script's own exceptions, which stop it with exit 1.
    """
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print(f"{name}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        sizes = load_sizes()
        print(f"{name}: characterising the kit at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
        results = figures(folder, characterise(corner_from_env(), sizes), sizes["w15"])
    except (SizingError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/closing/base/sizing.py",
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
