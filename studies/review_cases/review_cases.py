# Review cases of the floating resistor
import os
import subprocess
import sys
import time

import numpy as np

LIBRARY = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# The gates of M3 and M5 are driven by an ideal source (vcp) that stands for M15,
# so vcp is the control voltage already shifted down by the NMOS threshold.
# Junction areas are left at zero, so only gate and overlap capacitance load the
# gates of M1 and M2 in the ac run.
RESISTOR = f"""
.subckt floating_resistor x y vcp vdd w1=4 l1=17 w3=2 w4=2 lm=18
xm1 d1 v1 x x {NFET} w={{w1}} l={{l1}}
xm2 d2 v2 y y {NFET} w={{w1}} l={{l1}}
xm3 v2 vcp vdd vdd {PFET} w={{w3}} l=20
xm4 0 x v2 v2 {PFET} w={{w4}} l=20
xm5 v1 vcp vdd vdd {PFET} w={{w3}} l=20
xm6 0 y v1 v1 {PFET} w={{w4}} l=20
xm7 d1 d1 vdd vdd {PFET} w=30 l={{lm}}
xm8 n1 d1 vdd vdd {PFET} w=30 l={{lm}}
xm9 n1 n1 0 0 {NFET} w=10 l={{lm}}
xm10 y n1 0 0 {NFET} w=10 l={{lm}}
xm11 d2 d2 vdd vdd {PFET} w=30 l={{lm}}
xm12 n2 d2 vdd vdd {PFET} w=30 l={{lm}}
xm13 n2 n2 0 0 {NFET} w=10 l={{lm}}
xm14 x n2 0 0 {NFET} w=10 l={{lm}}
.ends
"""

# drive VX - VY from vu, with the gains of ex and ey choosing the port that moves
DRIVE = """
vsup vdd 0 {vdd}
vcm cm 0 {middle}
vu u 0 dc 0 ac 1
ex xe cm u 0 0.5
ey ye cm u 0 -0.5
"""

CORNERS = {
    "tt": ("tt", 5.0, 27),
    "ss": ("ss", 4.5, 70),
    "sf0": ("sf", 4.5, 0),
    "sf27": ("sf", 4.5, 27),
    "fs27": ("fs", 4.5, 27),
}


def device(instance, model, parameter):
    return f"@m.{instance}.m{model}[{parameter}]"


def netlist(title, corner, body, control):
    process, vdd, temp = CORNERS[corner]
    return (f"* {title}\n.lib {LIBRARY} {process}\n.temp {temp}\n" + RESISTOR
            + DRIVE.format(vdd=vdd, middle=vdd / 2) + body
            + ".control\nset num_threads=1\nset wr_singlescale\n" + control + ".endc\n.end\n")


def single(vcp):
    return f"""vmx xe x 0
vmy ye y 0
vcp vcp 0 {vcp}
xr x y vcp vdd floating_resistor
"""


def simulate(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "deck.sp"), "w") as deck:
        deck.write(text)
    start = time.time()
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(path, "ngspice.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed in {path}")
    print(f"  {name}: ngspice {time.time() - start:.1f} s", flush=True)
    return path, run.stdout


def load(path, name):
    return np.loadtxt(os.path.join(path, name), ndmin=2)


def echoed(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith(name + " =")]
    if not values:
        sys.exit(f"no value of {name} in the ngspice output")
    return float(values[-1])


def report(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}", flush=True)


def tune(folder, name, corner, steps):
    # sweep the shifted control at each differential step
    vdd = CORNERS[corner][1]
    control = ""
    for index, step in enumerate(steps):
        control += f"alter vu dc = {step}\ndc vcp 0 {vdd} 0.02\nwrdata tune{index}.txt i(vmx) i(vmy)\n"
    path, _ = simulate(folder, name, netlist(name, corner, single(vdd / 2), control))
    sweeps = [load(path, f"tune{index}.txt") for index in range(len(steps))]
    vcp = sweeps[0][:, 0]
    into_x = np.column_stack([sweep[:, 1] for sweep in sweeps])
    out_of_y = -np.column_stack([sweep[:, 2] for sweep in sweeps])
    return vcp, into_x, out_of_y


def setting(vcp, resistance, target):
    # interpolate the last upward crossing of the target
    index = np.where((resistance[:-1] < target) & (resistance[1:] >= target))[0][-1]
    fraction = (target - resistance[index]) / (resistance[index + 1] - resistance[index])
    return vcp[index] + fraction * (vcp[index + 1] - vcp[index])


def mismatch(into_x, out_of_y):
    return 100 * (into_x - out_of_y) / into_x


def case_span(folder):
    print("case 1: span agreement at low control, tt 5.0 V 27 C", flush=True)
    vcp, into_x, out_of_y = tune(folder, "case1_tune", "tt", [0.1, -0.1, 0.5, -0.5])
    r_x = 0.2 / (into_x[:, 0] - into_x[:, 1])
    r_y = 0.2 / (out_of_y[:, 0] - out_of_y[:, 1])
    agreement = 100 * (r_x / r_y - 1)
    positive = mismatch(into_x[:, 2], out_of_y[:, 2])
    negative = mismatch(into_x[:, 3], out_of_y[:, 3])
    counted = (r_x > 0) & (np.abs(agreement) < 2)
    ports = counted & (np.abs(positive) <= 2) & (np.abs(negative) <= 2)

    # judge the point that sets the lowest R
    lowest = np.argmin(np.where(counted, r_x, np.inf))
    report("case1.vcp_v", vcp[lowest])
    report("case1.r_x_kohm", r_x[lowest] / 1e3)
    report("case1.r_y_kohm", r_y[lowest] / 1e3)
    report("case1.agreement_pct", agreement[lowest], 4)
    report("case1.mismatch_0p1_pct", mismatch(into_x[lowest, 0], out_of_y[lowest, 0]))
    report("case1.mismatch_pos_pct", positive[lowest])
    report("case1.mismatch_neg_pct", negative[lowest])

    # count the points over the whole sweep
    report("case1.largest_disagreement_pct", np.max(np.abs(agreement[r_x > 0])), 4)
    report("case1.points_swept", np.count_nonzero(r_x > 0), 0)
    report("case1.points_rejected", np.count_nonzero((r_x > 0) & ~counted), 0)
    report("case1.points_failing_ports", np.count_nonzero(counted & ~ports), 0)
    if ports.any():
        report("case1.r_min_with_ports_kohm", np.min(r_x[ports]) / 1e3)
        report("case1.r_max_with_ports_kohm", np.max(r_x[ports]) / 1e3)


def case_common_mode(folder):
    print("case 2: one port held, ss 4.5 V 70 C", flush=True)
    vcp, into_x, _ = tune(folder, "case2_tune", "ss", [0.02, -0.02])
    vcp_50k = setting(vcp, 0.04 / (into_x[:, 0] - into_x[:, 1]), 50e3)
    report("case2.vcp_v", vcp_50k, 4)

    # sweep VX - VY with both ports moving, then X alone, then Y alone
    modes = {"balanced": (0.5, -0.5), "x_moves": (1, 0), "y_moves": (0, -1)}
    saved = " ".join(device(f"xr.{name}", NFET, parameter) for name in ("xm1", "xm2") for parameter in ("vds", "vdsat"))
    control = f"save i(vmx) i(vmy) {saved}\n"
    for mode, (gain_x, gain_y) in modes.items():
        control += f"alter ex gain = {gain_x}\nalter ey gain = {gain_y}\ndc vu -0.5 0.5 0.025\nwrdata {mode}.txt i(vmx) i(vmy) {saved}\n"
    path, _ = simulate(folder, "case2_linearity", netlist("case2_linearity", "ss", single(vcp_50k), control))

    for mode in modes:
        data = load(path, f"{mode}.txt")
        step, into_x, out_of_y = data[:, 0], data[:, 1], -data[:, 2]
        centre = len(step) // 2
        slope = (step[centre + 1] - step[centre - 1]) / (into_x[centre + 1] - into_x[centre - 1])
        outer = np.abs(step) >= 0.05 - 1e-9
        chord = step[outer] / (into_x[outer] - into_x[centre])
        report(f"case2.{mode}.r_kohm", slope / 1e3)
        report(f"case2.{mode}.deviation_pct", 100 * np.max(np.abs(chord / slope - 1)))
        report(f"case2.{mode}.mismatch_pos_pct", mismatch(into_x[-1], out_of_y[-1]))
        report(f"case2.{mode}.mismatch_neg_pct", mismatch(into_x[0], out_of_y[0]))

        # report the drain margin (VDS - VDSAT) of the conducting device
        report(f"case2.{mode}.m2_margin_pos_v", data[-1, 5] - data[-1, 6], 3)
        report(f"case2.{mode}.m1_margin_neg_v", data[0, 3] - data[0, 4], 3)


def case_bias_branch(folder):
    print("case 3: gate-bias branch at 100 kOhm, sf 4.5 V 0 C", flush=True)
    vcp, into_x, _ = tune(folder, "case3_tune", "sf0", [0.02, -0.02])
    resistance = 0.04 / (into_x[:, 0] - into_x[:, 1])
    targets = {"100k": 100e3, "50k": 50e3}
    settings = {name: setting(vcp, resistance, value) for name, value in targets.items()}

    # print the operating point of M3, then sweep the admittance between X and Y
    m3 = {parameter: device("xr.xm3", PFET, parameter) for parameter in ("vth", "id", "gm")}
    cgg = device("xr.xm2", NFET, "cgg")
    control = ""
    for name, vcp_value in settings.items():
        control += f"alter vcp dc = {vcp_value}\nop\n"
        control += f"let vsg = v(vdd) - v(vcp)\necho \"{name}.vsg = $&vsg\"\n"
        for parameter, vector in m3.items():
            control += f"let m3_{parameter} = {vector}\necho \"{name}.{parameter} = $&m3_{parameter}\"\n"
        control += f"let c2 = {cgg}\necho \"{name}.cgg = $&c2\"\n"
        control += f"ac dec 20 10 1e6\nlet admittance = mag(i(vmx))\nwrdata ac_{name}.txt admittance\n"
    path, output = simulate(folder, "case3_ac", netlist("case3_ac", "sf0", single(settings["100k"]), control))

    for name in targets:
        report(f"case3.{name}.vcp_v", settings[name], 4)
        report(f"case3.{name}.m3_vsg_v", echoed(output, f"{name}.vsg"), 3)
        report(f"case3.{name}.m3_vth_v", abs(echoed(output, f"{name}.vth")), 3)
        report(f"case3.{name}.m3_id_na", abs(echoed(output, f"{name}.id")) * 1e9, 3)
        report(f"case3.{name}.m3_gm_ns", echoed(output, f"{name}.gm") * 1e9, 2)
        report(f"case3.{name}.m2_cgg_ff", echoed(output, f"{name}.cgg") * 1e15, 1)

        data = load(path, f"ac_{name}.txt")
        frequency, admittance = data[:, 0], data[:, 1]
        level_db = 20 * np.log10(admittance / admittance[0])
        report(f"case3.{name}.r_low_kohm", 1e-3 / admittance[0])
        report(f"case3.{name}.r_1mhz_kohm", 1e-3 / admittance[-1])
        report(f"case3.{name}.flatness_db", np.max(np.abs(level_db)))
        below = np.where(level_db <= -3)[0]
        if below.size:
            index = below[0]
            fraction = (-3 - level_db[index - 1]) / (level_db[index] - level_db[index - 1])
            cutoff = 10 ** (np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1]))
            report(f"case3.{name}.f_3db_khz", cutoff / 1e3, 3)
        else:
            print(f"case3.{name}.f_3db_khz = none below 1 MHz", flush=True)


def case_ratio(folder):
    print("case 4: bias pair ratio at one VDD - VC, sf and fs 4.5 V 27 C", flush=True)
    overdrive = 0.35
    pairs = {"n1": (2, 2), "n4": (8, 2)}
    figures = {}
    for corner in ("sf27", "fs27"):
        vdd = CORNERS[corner][1]
        body = "vkd kd 0 1.5\nvkg kg 0 1\nxk kd kg 0 0 " + NFET + " w=4 l=17\n"
        for name, (w3, w4) in pairs.items():
            body += f"vmx_{name} xe x_{name} 0\nvmy_{name} ye y_{name} 0\nvcp_{name} vcp_{name} 0 {vdd - overdrive - 0.8}\n"
            body += f"xr_{name} x_{name} y_{name} vcp_{name} vdd floating_resistor w3={w3} w4={w4}\n"

        # shift VC by the mean threshold of M1 and M2, as M15 would
        control = "repeat 4\nop\n"
        for name in pairs:
            threshold = " + ".join(device(f"xr_{name}.{side}", NFET, "vth") for side in ("xm1", "xm2"))
            control += f"let vt_{name} = ({threshold}) / 2\nlet vc_{name} = {vdd - overdrive} - vt_{name}\n"
            control += f"alter vcp_{name} dc = $&vc_{name}\necho \"{name}.vtn = $&vt_{name}\"\n"
        control += "end\n"
        control += "dc vu -0.1 0.1 0.2\nwrdata ports.txt " + " ".join(f"i(vmx_{name})" for name in pairs) + "\n"
        control += "dc vkg 0 3 0.01\nwrdata probe.txt i(vkd)\n"
        path, output = simulate(folder, f"case4_{corner}", netlist(f"case4_{corner}", corner, body, control))

        # take K from the steepest slope of sqrt(ID) of a lone 4/17 device
        probe = load(path, "probe.txt")
        root = np.sqrt(np.abs(probe[:, 1]))
        k = 2 * np.max(np.gradient(root, probe[:, 0])) ** 2
        ports = load(path, "ports.txt")
        process = CORNERS[corner][0]
        report(f"case4.{process}.k_ua_per_v2", k * 1e6)
        report(f"case4.{process}.r_hand_kohm", 1e-3 / (2 * k * overdrive))
        for index, name in enumerate(pairs):
            resistance = 0.2 / (ports[1, 1 + index] - ports[0, 1 + index])
            figures[process, name] = resistance
            report(f"case4.{process}.{name}.vtn_v", echoed(output, f"{name}.vtn"), 3)
            report(f"case4.{process}.{name}.r_kohm", resistance / 1e3)
            report(f"case4.{process}.{name}.r_over_hand", resistance * 2 * k * overdrive, 3)
        figures[process, "k"] = k

    report("case4.k_fs_over_k_sf", figures["fs", "k"] / figures["sf", "k"], 3)
    for name in pairs:
        report(f"case4.{name}.r_sf_over_r_fs", figures["sf", name] / figures["fs", name], 3)


if len(sys.argv) != 2:
    sys.exit("usage: python3 review_cases.py RUNDIR")
run_folder = os.path.abspath(sys.argv[1])
os.makedirs(run_folder, exist_ok=True)
begin = time.time()
case_span(run_folder)
case_common_mode(run_folder)
case_bias_branch(run_folder)
case_ratio(run_folder)
print(f"done in {time.time() - begin:.0f} s", flush=True)
