"""Admittance bench post script"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import setting  # noqa: E402

SETTINGS = (25, 50, 100)
MID = 50
# the filter row's capacitors in MiM units of 10 x 10 um
C1_UNITS, C2_UNITS = 68, 34
FLAT_TO = 1e6
ASYMMETRY_AT = 1e6
CAP_AT = 1e5
DROP_DB = -3.0
# the low-frequency admittance must match the setting's R this closely
LOW_FREQUENCY_LIMIT = 0.05
# the step record counts as settled when its last fifth moves less than this share of the step
SETTLE_LIMIT = 0.002
AC_HEADER = ["frequency", "y_x", "y_y"]
CAP_HEADER = ["frequency", "c_unit"]
STEP_HEADER = ["time", "v_x", "i_x", "i_y"]


class AcError(RuntimeError):
    """The bench's sweeps are missing, unreadable or give no figure"""


def read_table(path, header, least=10):
    """A wrdata file as an array of its columns, whose first column must rise"""
    return setting.read_rising_table(path, header, least, AcError)


def at_frequency(frequency, values, where, name):
    """A curve's value at one frequency, interpolated in log f"""
    return setting.at_frequency(frequency, values, where, name, AcError)


def f3db(frequency, magnitude, name):
    """Where a magnitude first falls 3 dB below its value at the lowest frequency, interpolated in log f and dB

    A curve that does not fall 3 dB inside the sweep gives inf.
    """
    if magnitude[0] <= 0:
        raise AcError(f"{name}: abs(Y) is {magnitude[0]:g} S at {frequency[0]:g} Hz")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude / magnitude[0])
    below = np.flatnonzero(level < DROP_DB)
    if below.size == 0:
        return math.inf
    k = below[0]
    span = (DROP_DB - level[k - 1]) / (level[k] - level[k - 1])
    return float(math.exp(math.log(frequency[k - 1]) + span * math.log(frequency[k] / frequency[k - 1])))


def flatness(frequency, magnitude, up_to=FLAT_TO):
    """Largest deviation in dB of a magnitude from its value at the lowest frequency, up to a frequency"""
    level = 20 * np.log10(magnitude / magnitude[0])
    inside = frequency <= up_to * (1 + 1e-9)
    return float(np.max(np.abs(level[inside])))


def worse(first, second, lower_is_worse):
    """The worse of two figures of the two port currents, with the port that gave it"""
    if lower_is_worse:
        return (first, "x") if first <= second else (second, "y")
    return (first, "x") if first >= second else (second, "y")


def bounded(value, top):
    """The worse f3dB of the two currents, or the top of the sweep where neither falls 3 dB inside it

    The top is then a lower bound of f3dB, so a row that needs f3dB high enough is judged on less
    than the tile has. The second value says whether the bound was taken.
    """
    if math.isfinite(value):
        return value, False
    return float(top), True


def step_response(time, drive, current, frequency):
    """The admittance at each frequency from a transient step, both signals taken as piecewise linear

    Each signal's transform is the sum over its segments of slope times the exact integral of
    exp(-j w t) over the segment, and the record is taken as flat after its end.
    """
    w = 2 * np.pi * np.asarray(frequency)[:, None]
    t0, t1 = time[:-1][None, :], time[1:][None, :]
    kernel = (np.exp(-1j * w * t0) - np.exp(-1j * w * t1)) / (1j * w)

    def transform(signal):
        return kernel @ (np.diff(signal) / np.diff(time))
    return transform(current) / transform(drive)


def settled(time, signal):
    """Whether a step record has stopped moving over its last fifth"""
    step = signal[-1] - signal[0]
    tail = signal[time >= time[0] + 0.8 * (time[-1] - time[0])]
    return step != 0 and np.ptp(tail) <= SETTLE_LIMIT * abs(step)


def step_f3db(folder, frequency):
    """f3dB of each port current from the step at the 50 kOhm setting"""
    data = read_table(Path(folder, "ac_step_50k.txt"), STEP_HEADER)
    time, drive = data[:, 0], data[:, 1]
    result = {}
    for column, port in ((2, "x"), (3, "y")):
        current = data[:, column]
        if not settled(time, current) or not settled(time, drive):
            raise AcError(f"ac_step_50k.txt: I_{port.upper()} has not settled by {time[-1]:g} s")
        magnitude = np.abs(step_response(time, drive, current, frequency))
        result[port] = f3db(frequency, magnitude, f"ac_step_50k.txt, I_{port.upper()}")
    return result


def capacitance(folder):
    """One MiM unit's capacitance at this corner, and its spread over the sweep up to 1 MHz"""
    data = read_table(Path(folder, "ac_cap.txt"), CAP_HEADER)
    frequency, c_unit = data[:, 0], data[:, 1]
    value = at_frequency(frequency, c_unit, CAP_AT, "ac_cap.txt")
    if value <= 0:
        raise AcError(f"ac_cap.txt: the MiM unit reads {value:g} F")
    return value


def figures(folder):
    """Every figure of one run"""
    c_unit = capacitance(folder)
    result = {"c_unit_ff": c_unit * 1e15}
    ratios = {}
    for target in SETTINGS:
        chosen = setting.read(folder, target)
        name = f"ac_{target}k.txt"
        data = read_table(Path(folder, name), AC_HEADER)
        frequency, y_x, y_y = data[:, 0], data[:, 1], data[:, 2]

        # check the low-frequency admittance against the setting's R
        r_used = chosen["r_kohm"] * 1e3
        for port, values in (("x", y_x), ("y", y_y)):
            error = values[0] * r_used - 1
            if abs(error) > LOW_FREQUENCY_LIMIT:
                raise AcError(f"{name}: abs(I_{port.upper()} / V_X) at {frequency[0]:g} Hz is {values[0]:.4g} S,"
                              f" {100 * error:+.1f}% from 1 / {chosen['r_kohm']:.4g} kOhm")

        # take each figure on both port currents and keep the worse
        f3db_value, _ = worse(f3db(frequency, y_x, f"{name}, I_X"), f3db(frequency, y_y, f"{name}, I_Y"), True)
        f3db_value, above = bounded(f3db_value, frequency[-1])
        fc = 1 / (2 * math.pi * r_used * c_unit * math.sqrt(C1_UNITS * C2_UNITS))
        ratios[target] = f3db_value / fc
        result[f"f3db_{target}k_khz"] = f3db_value / 1e3
        result[f"f3db_{target}k_above_sweep"] = int(above)
        result[f"r_{target}k_kohm"] = chosen["r_kohm"]
        result[f"fc_{target}k_khz"] = fc / 1e3
        result[f"f3db_ratio_{target}k"] = ratios[target]
        if target == MID:
            result["flatness_db"], _ = worse(flatness(frequency, y_x), flatness(frequency, y_y), False)
            at_x = at_frequency(frequency, y_x, ASYMMETRY_AT, name)
            at_y = at_frequency(frequency, y_y, ASYMMETRY_AT, name)
            result["port_asymmetry_pct"] = 100 * (at_x - at_y) / at_x
            mid_frequency, mid_f3db = frequency, f3db_value
    result["f3db_ratio_min"] = min(ratios.values())

    # read f3dB again from the step at 50 kOhm
    by_port = step_f3db(folder, mid_frequency)
    step_value, _ = worse(by_port["x"], by_port["y"], True)
    step_value, _ = bounded(step_value, mid_frequency[-1])
    result["f3db_step_50k_khz"] = step_value / 1e3
    result["step_error_pct"] = 100 * (step_value / mid_f3db - 1)
    return result


def main(argv=None):
    return setting.run_post("ac", figures, (AcError,), argv)


if __name__ == "__main__":
    sys.exit(main())
