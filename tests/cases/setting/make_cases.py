"""Setting search test cases"""

import math
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import load  # noqa: E402

NAMES = ["vc", "r_kohm", "reached", "r_check_kohm"]
TARGETS_KOHM = (25, 50, 100)


tune_cases = load("tune_cases_for_setting", HERE.parent / "tune" / "make_cases.py")

# Square-law run of the tune cases, R = 1/(2 K (VDD - VC + Vov)), every point counted
K = tune_cases.K
VDD = tune_cases.VDD
OVERDRIVE = tune_cases.OVERDRIVE
MOVED_V = 0.1

# Windows of the Monte Carlo benches as (centre, from, to) in V: one about the
# 50 kOhm setting at 4.5 V, whose centre lies 40 mV below it, and one that
# holds no crossing of 50 kOhm
WINDOW = (4.46, 4.0, 5.0)
WINDOW_WITHOUT_CROSSING = (2.5, 2.0, 3.0)
WINDOW_NAMES = ["window_centre", "window_from", "window_to"]

# Stub cells for ngspice, G in S against VC in V
LINEAR = {"g0": 50e-6, "g1": -8.4e-6, "mismatch_above": 4.765, "mismatch": -0.05}
VEE = {"g0": 9e-6, "g1": 5.2e-6, "corner": 2.4}
NO_POINT = {"g0": 50e-6, "g1": -8.4e-6, "mismatch": 0.05}

# Clamp of the flat stub: R held at 30 kOhm below the linear G's knee, tilted by 1e-9 per volt
CLAMP = {"g0": 50e-6, "g1": -8.4e-6, "r_clamp": 30e3, "tilt": 1e-9}

# VC bands of the banded stub, each breaking one condition of the count: the
# slopes only, the ports in the balanced drive only, in y_held only, in x_held only
BANDS = {"slopes": (0.495, 0.995), "balanced": (1.995, 2.495), "y_held": (2.995, 3.495), "x_held": (4.465, 4.975)}
SLOPE_ERROR = 0.03
PORT_ERROR = 0.24


def square_law_setting(target_kohm):
    """VC, R in kOhm and reached of the square-law run, from its closed form"""
    overdrive = 1 / (2 * K * target_kohm * 1e3)
    vc = VDD + OVERDRIVE - overdrive
    if vc <= VDD:
        return vc, float(target_kohm), 1.0
    return VDD, 1 / (2 * K * OVERDRIVE) / 1e3, 0.0


def windowed_setting(target_kohm, low, high):
    """The square-law run's setting inside a window, or the window's end nearest the target"""
    vc, r_kohm, reached = square_law_setting(target_kohm)
    if reached and low <= vc <= high:
        return vc, r_kohm, reached
    ends = [(end, 1 / (2 * K * (VDD - end + OVERDRIVE)) / 1e3) for end in (low, high)]
    vc, r_kohm = min(ends, key=lambda end: abs(math.log(end[1] / target_kohm)))
    return vc, r_kohm, 0.0


def row_text(names, values):
    header = "".join(f" {name:<17}" for name in names)
    row = "".join(f"{value: .10e} " for value in values)
    return f"{header}\n{row}\n"


def setting_text(vc, r_kohm, reached):
    return row_text(NAMES, (vc, r_kohm, reached, r_kohm))


def write_run(folder, moved=None, window=None, sweep_window=None):
    """The eight tune sweeps and the three settings of the square-law run

    With window, the sweeps cover only that window (or sweep_window, to plant a
    run whose sweeps and window disagree), and only the 50 kOhm setting is written.
    """
    folder.mkdir(parents=True, exist_ok=True)
    sweeps = tune_cases.sweeps()
    if window is None:
        tune_cases.write(folder, sweeps)
        for target in TARGETS_KOHM:
            vc, r_kohm, reached = square_law_setting(target)
            if target == moved:
                vc -= MOVED_V
            (folder / f"setting_{target}k.txt").write_text(setting_text(vc, r_kohm, reached))
        return

    # keep the points inside the window
    _, low, high = sweep_window or window
    inside = {name: sweep[(sweep[:, 0] >= low - 1e-9) & (sweep[:, 0] <= high + 1e-9)] for name, sweep in sweeps.items()}
    tune_cases.write(folder, inside)
    (folder / "setting_window.txt").write_text(row_text(WINDOW_NAMES, window))
    vc, r_kohm, reached = windowed_setting(50, *window[1:])
    (folder / "setting_50k.txt").write_text(setting_text(vc, r_kohm, reached))


def stub(name, current_x, current_y=None):
    # draw I_X in at X and drive I_Y out at Y
    return (f"* Stub floating resistor {name}, written by tests/cases/setting/make_cases.py\n"
            ".subckt floating_resistor x y vc vdd vss\n"
            f"bx x vss i = {current_x}\n"
            f"by vss y i = {current_y or current_x}\n"
            ".ends\n")


def band(name):
    low, high = BANDS[name]
    return f"(v(vc) > {low:g} && v(vc) < {high:g} ? 1 : 0)"


def stubs():
    """Test-only cells for the ngspice run of the setting search, by file name"""
    conductance = f"({LINEAR['g0']:g} - {-LINEAR['g1']:g} * v(vc))"
    linear = f"{conductance} * (v(x) - v(y))"
    vee = f"({VEE['g0']:g} + {VEE['g1']:g} * abs(v(vc) - {VEE['corner']:g})) * (v(x) - v(y))"
    no_point = f"({NO_POINT['g0']:g} - {-NO_POINT['g1']:g} * v(vc)) * (v(x) - v(y))"
    clamp = (f"min({CLAMP['g0']:g} - {-CLAMP['g1']:g} * v(vc), (1 - {CLAMP['tilt']:g} * v(vc)) / {CLAMP['r_clamp']:g})"
             " * (v(x) - v(y))")

    # u = VX - VY, and w and z how far X rises and Y falls from VDD/2: w = z in
    # the balanced drive, z = 0 with Y held and w = 0 with X held
    u, w, z = "(v(x) - v(y))", "(v(x) - v(vdd) / 2)", "(v(vdd) / 2 - v(y))"
    error = (f"{band('slopes')} * {SLOPE_ERROR:g} * ({u} - 4 * {u} * {u} * {u})"
             f" + {PORT_ERROR:g} * ({band('balanced')} * {w} * {z} + {band('y_held')} * ({w} - {z}) * {w}"
             f" + {band('x_held')} * ({z} - {w}) * {z})")
    return {
        "stub_linear.spice": stub("with G linear in VC and I_Y 5% low above 4.765 V", linear,
                                  f"(1 + (v(vc) > {LINEAR['mismatch_above']:g} ? {LINEAR['mismatch']:g} : 0)) * {linear}"),
        "stub_vee.spice": stub("with G lowest at VC = 2.4 V", vee),
        "stub_no_point.spice": stub("with ports 5% apart everywhere", no_point, f"{1 + NO_POINT['mismatch']:g} * {no_point}"),
        "stub_clamp.spice": stub("with R clamped flat at 30 kOhm below the linear G", clamp),
        "stub_bands.spice": stub("with G linear in VC and one condition of the count broken in each of four bands",
                                 linear, f"{conductance} * ({u} + {error})"),
    }


def write_cases(out):
    for case, moved in (("square_law", None), ("bad_moved", 50)):
        print(f"writing {case}", flush=True)
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        write_run(folder, moved)

    # windowed runs: good, without a crossing, without the window's file, and
    # with sweeps over the whole supply
    windowed = {"window_square_law": {"window": WINDOW},
                "bad_window_no_crossing": {"window": WINDOW_WITHOUT_CROSSING},
                "bad_window_missing": {"window": WINDOW},
                "bad_window_grid": {"window": WINDOW, "sweep_window": (VDD / 2, 0.0, VDD)}}
    for case, arguments in windowed.items():
        print(f"writing {case}", flush=True)
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        write_run(folder, **arguments)
    (out / "bad_window_missing" / "setting_window.txt").unlink()
    for name, text in stubs().items():
        print(f"writing {name}", flush=True)
        (out / name).write_text(text)


if __name__ == "__main__":
    write_cases(HERE)
