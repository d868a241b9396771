"""Sallen-Key bench post script"""

import math
import sys
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "floating_resistor" / "tb"))
import setting  # noqa: E402

SETTINGS = (25, 50, 100)
MID = 50
C1_UNITS, C2_UNITS = 68, 34
CAP_AT = 1e5
# the cutoff is the half-power point, 3.01 dB down, where the closed form of the maximally flat filter lies
HALF_POWER = 1 / math.sqrt(2)
R_HEADER = ["i-sweep", "v_in", "v_a", "v_b", "i_in"]
AC_HEADER = ["frequency", "h", "c1", "c2"]
# each tile's R in the filter must lie this close to the R of its setting
R_LIMIT = 0.05
# the filter's gain at the lowest frequency must be unity this closely
GAIN_LIMIT = 0.01
# C1 over C2 must be 68 over 34 this closely
RATIO_LIMIT = 0.01
# bisection steps in ln f for the lcapy cutoff, far below any figure's last digit
BISECTIONS = 60


class FilterError(RuntimeError):
    """The bench's files are missing, unreadable or give no figure"""


def read_table(path, header, least):
    """A wrdata file as an array of its columns, whose first column must rise"""
    return setting.read_rising_table(path, header, least, FilterError)


def resistances(folder, target):
    """R1 and R2 from the current step through both tiles, in ohms

    The step draws the current out of the node between R2 and C2, so R2 carries
    the step itself and R1 the current that the input source delivers.
    """
    name = f"filter_r_{target}k.txt"
    data = read_table(Path(folder, name), R_HEADER, 3)
    if len(data) != 3:
        raise FilterError(f"{name}: {len(data)} points, not the 3 of minus, zero and plus one step")
    step, v_in, v_a, v_b, i_in = data.T
    if not (step[0] < 0 < step[2] and abs(step[1]) <= 1e-6 * step[2]):
        raise FilterError(f"{name}: the steps are {step[0]:g}, {step[1]:g} and {step[2]:g} A, not minus, zero and plus")

    # take each tile's drop over the whole step
    drop_1, drop_2 = v_in - v_a, v_a - v_b
    if i_in[2] == i_in[0]:
        raise FilterError(f"{name}: the input current does not move with the step")
    r1 = (drop_1[2] - drop_1[0]) / (i_in[2] - i_in[0])
    r2 = (drop_2[2] - drop_2[0]) / (step[2] - step[0])
    for label, value in (("R1", r1), ("R2", r2)):
        if not value > 0:
            raise FilterError(f"{name}: {label} reads {value:g} ohm")
    return r1, r2


def capacitances(frequency, c1, c2, name):
    """C1 and C2 in farads at CAP_AT, with their ratio checked against 68 to 34"""
    c1_value = setting.at_frequency(frequency, c1, CAP_AT, name, FilterError)
    c2_value = setting.at_frequency(frequency, c2, CAP_AT, name, FilterError)
    for label, value in (("C1", c1_value), ("C2", c2_value)):
        if not value > 0:
            raise FilterError(f"{name}: {label} reads {value:g} F")
    ratio = c1_value / c2_value
    if abs(ratio / (C1_UNITS / C2_UNITS) - 1) > RATIO_LIMIT:
        raise FilterError(f"{name}: C1 / C2 is {ratio:.4f}, not {C1_UNITS} / {C2_UNITS} within 1%")
    return c1_value, c2_value


def cutoff(frequency, gain, name):
    """Where the gain first falls to half power below its value at the lowest frequency, interpolated in log f and dB"""
    level = 20 * np.log10(gain / gain[0])
    drop = 20 * math.log10(HALF_POWER)
    below = np.flatnonzero(level < drop)
    if below.size == 0:
        raise FilterError(f"{name}: the gain does not fall to half power below its low-frequency value by {frequency[-1]:g} Hz")
    k = below[0]
    span = (drop - level[k - 1]) / (level[k] - level[k - 1])
    return float(math.exp(math.log(frequency[k - 1]) + span * math.log(frequency[k] / frequency[k - 1])))


def worst(errors):
    """The error of largest magnitude, with its sign, and the setting that gave it; the first setting wins a tie"""
    target = max(errors, key=lambda key: abs(errors[key]))
    return errors[target], target


def lcapy_transfer(r1, r2, c1, c2, lag_hz=None):
    """Numerator and denominator of the filter's transfer function in s, highest power first

    The filter is built in lcapy from R1, R2, C1, C2 and a unity-gain buffer.
    With lag_hz, each resistor becomes R (1 + s / (2 pi lag_hz)), a resistor in
    series with an inductor R / (2 pi lag_hz), which is a tile whose admittance
    has one pole at lag_hz.
    """
    from lcapy import Circuit

    r1, r2, c1, c2 = (float(value) for value in (r1, r2, c1, c2))
    lines = [f"C1 2 4 {c1!r}", f"C2 3 0 {c2!r}", "E1 4 0 3 0 1"]
    if lag_hz is None:
        lines += [f"R1 1 2 {r1!r}", f"R2 2 3 {r2!r}"]
    else:
        omega = 2 * math.pi * float(lag_hz)
        lines += [f"R1 1 5 {r1!r}", f"L1 5 2 {r1 / omega!r}", f"R2 2 6 {r2!r}", f"L2 6 3 {r2 / omega!r}"]

    # lcapy warns of what it rewrites; the figures do not depend on those warnings
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            transfer = Circuit("\n".join(lines)).transfer(1, 0, 4, 0)
            numerator, denominator = transfer.as_N_D()
            return (np.array([float(value.expr) for value in numerator.coeffs()]),
                    np.array([float(value.expr) for value in denominator.coeffs()]))
    except Exception as error:
        raise FilterError(f"lcapy cannot build the filter of R1 {r1:g}, R2 {r2:g}, C1 {c1:g}, C2 {c2:g}: {error}") from None


def magnitude(transfer, frequency):
    """abs(H(j 2 pi f)) of a numerator and denominator pair"""
    numerator, denominator = transfer
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.abs(np.polyval(numerator, s) / np.polyval(denominator, s))


def lcapy_cutoff(transfer, guess_hz):
    """Where abs(H) first falls to half power below abs(H(0)), found on a grid around a guess and then by bisection"""
    numerator, denominator = transfer
    if denominator[-1] == 0:
        raise FilterError("the lcapy transfer function has a pole at s = 0")
    level_zero = abs(numerator[-1] / denominator[-1])
    goal = level_zero * HALF_POWER
    grid = guess_hz * np.geomspace(1e-3, 1e3, 6001)
    below = np.flatnonzero(magnitude(transfer, grid) < goal)
    if below.size == 0 or below[0] == 0:
        raise FilterError(f"the lcapy transfer function does not fall to half power between {grid[0]:g} and {grid[-1]:g} Hz")
    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if magnitude(transfer, [math.exp(middle)])[0] < goal:
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


def closed_form(r, c1, c2):
    """Cutoff of the maximally flat filter, 1 / (2 pi R sqrt(C1 C2)), for equal resistors and C1 = 2 C2"""
    return 1 / (2 * math.pi * r * math.sqrt(c1 * c2))


def figures(folder):
    """Every figure of one run"""
    result, errors = {}, {}
    for target in SETTINGS:
        chosen = setting.read(folder, target)
        r1, r2 = resistances(folder, target)
        r_setting = chosen["r_kohm"] * 1e3
        for label, value in (("R1", r1), ("R2", r2)):
            if abs(value / r_setting - 1) > R_LIMIT:
                raise FilterError(f"filter_r_{target}k.txt: {label} is {value / 1e3:.4g} kOhm,"
                                  f" {100 * (value / r_setting - 1):+.1f}% from the setting's {chosen['r_kohm']:.4g} kOhm")

        # check the buffer's unity gain, then read both capacitors and the cutoff
        name = f"filter_ac_{target}k.txt"
        data = read_table(Path(folder, name), AC_HEADER, 10)
        frequency, gain = data[:, 0], data[:, 1]
        if np.any(gain <= 0):
            raise FilterError(f"{name}: the gain is not positive at {frequency[np.argmax(gain <= 0)]:g} Hz")
        if abs(gain[0] - 1) > GAIN_LIMIT:
            raise FilterError(f"{name}: the gain at {frequency[0]:g} Hz is {gain[0]:.4g}, not 1 within 1%")
        c1, c2 = capacitances(frequency, data[:, 2], data[:, 3], name)
        fc_sim = cutoff(frequency, gain, name)

        # compare with the lcapy filter of the same R and C
        fc_lcapy = lcapy_cutoff(lcapy_transfer(r1, r2, c1, c2), closed_form(math.sqrt(r1 * r2), c1, c2))
        errors[target] = 100 * (fc_sim / fc_lcapy - 1)
        result[f"r_{target}k_kohm"] = chosen["r_kohm"]
        result[f"r1_{target}k_kohm"] = r1 / 1e3
        result[f"r2_{target}k_kohm"] = r2 / 1e3
        result[f"fc_sim_{target}k_khz"] = fc_sim / 1e3
        result[f"fc_lcapy_{target}k_khz"] = fc_lcapy / 1e3
        result[f"fc_error_{target}k_pct"] = errors[target]
        result[f"peak_{target}k_db"] = float(np.max(20 * np.log10(gain / gain[0])))
        if target == MID:
            result["c1_pf"], result["c2_pf"] = c1 * 1e12, c2 * 1e12
    result["fc_error_pct"], _ = worst(errors)
    result["peak_db"] = max(result[f"peak_{target}k_db"] for target in SETTINGS)
    return result


def main(argv=None):
    return setting.run_post("filter", figures, (FilterError,), argv)


if __name__ == "__main__":
    sys.exit(main())
