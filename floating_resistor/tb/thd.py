"""Distortion bench post script"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lin  # noqa: E402
import setting  # noqa: E402

TARGET_KOHM = 50
PORTS = ("i_x", "i_y")
TRANSIENT_HEADER = ["time", *PORTS]
SWEEP_HEADER = ["v-sweep", *PORTS]
RECORD = "thd_record.txt"
RECORD_COLUMNS = ("frequency_hz", "amplitude_v", "periods")
HARMONICS = range(2, 10)
LEAST_POINTS_PER_PERIOD = 32
LEAST_SWEEP_POINTS = 101
GRID_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-6
SWEEP_TOLERANCE = 1e-6
THETA_POINTS = 8192

# Energy outside the harmonics, against the fundamental. The bench leaves 2e-6 %
# to 1e-5 % on the schematic at the five corners, and a record that starts
# without settling leaves 0.04 %, so 0.01 % passes the first and refuses the second.
LEAKAGE_FLOOR_PCT = 0.01


class ThdError(RuntimeError):
    """The bench's records are missing, unreadable or not coherent"""


def read_table(path, header, least):
    return setting.read_table(path, header, least, ThdError)


def read_record(folder):
    """Fundamental, amplitude of VX - VY and recorded periods, as the deck wrote them"""
    try:
        row = setting.read_named(Path(folder, RECORD))
    except setting.SettingError as error:
        raise ThdError(str(error)) from None
    missing = [name for name in RECORD_COLUMNS if name not in row]
    if missing:
        raise ThdError(f"{RECORD} has no column {', '.join(missing)}")
    frequency, amplitude, periods = (row[name] for name in RECORD_COLUMNS)
    if frequency <= 0 or amplitude <= 0:
        raise ThdError(f"{RECORD}: frequency {frequency:g} Hz and amplitude {amplitude:g} V must be positive")
    if periods < 1 or periods != round(periods):
        raise ThdError(f"{RECORD}: {periods:g} periods is not a whole number")
    return frequency, amplitude, int(periods)


def coherent_samples(path, frequency, periods):
    """The record's samples without its last point, checked to hold exactly `periods` periods

    ngspice's linearize writes both ends of the record, so the last point is
    the first one a whole number of periods later.
    """
    data = read_table(path, TRANSIENT_HEADER, LEAST_POINTS_PER_PERIOD * periods + 1)

    # check the grid, then the span against the deck's periods
    time = data[:, 0]
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > GRID_TOLERANCE * step:
        raise ThdError(f"{path.name}: the time step is not uniform")
    spanned = (time[-1] - time[0]) * frequency
    if abs(spanned - periods) > PERIOD_TOLERANCE * periods:
        raise ThdError(f"{path.name}: the record spans {spanned:.6f} periods of {frequency:g} Hz,"
                       f" not the {periods} of {RECORD}")
    return data[:-1, 1:]


def spectrum(path, current, periods):
    """Harmonic amplitudes 1 to 9 and the leakage in %, by a coherent FFT"""
    magnitude = 2 * np.abs(np.fft.rfft(current)) / len(current)
    harmonic = magnitude[periods::periods]
    fundamental = harmonic[0]
    if not fundamental > 0:
        raise ThdError(f"{path.name}: the record holds no fundamental")

    # sum every bin but DC and the harmonics as leakage
    others = np.ones(len(magnitude), dtype=bool)
    others[::periods] = False
    leakage = 100 * np.sqrt(np.sum(magnitude[others] ** 2)) / fundamental
    if leakage > LEAKAGE_FLOOR_PCT:
        worst_bin = int(np.argmax(np.where(others, magnitude, 0)))
        raise ThdError(f"{path.name}: {leakage:.4g} % of the fundamental lies outside its harmonics"
                       f" (most at {worst_bin / periods:g} times the fundamental), above the floor of"
                       f" {LEAKAGE_FLOOR_PCT:g} %, so the record is not coherent")
    return harmonic[:max(HARMONICS)], leakage


def projected(current, u, amplitude):
    """Harmonic amplitudes 1 to 9 of I(amplitude sin theta), by projection over one period"""
    # interpolate the sweep at u = amplitude sin(theta) over a closed period
    theta = np.linspace(0, 2 * np.pi, THETA_POINTS + 1)
    wave = np.interp(amplitude * np.sin(theta), u, current)
    return np.array([np.abs(np.trapezoid(wave * np.exp(-1j * k * theta), theta)) / np.pi
                     for k in range(1, max(HARMONICS) + 1)])


def distortion_pct(harmonic):
    """THD over harmonics 2 to 9, in % of the fundamental"""
    return 100 * np.sqrt(np.sum(harmonic[[k - 1 for k in HARMONICS]] ** 2)) / harmonic[0]


def quasi_static(path, amplitude):
    """Harmonics of each port current that the DC sweep of VX - VY predicts"""
    data = read_table(path, SWEEP_HEADER, LEAST_SWEEP_POINTS)
    u = data[:, 0]
    if np.any(np.diff(u) <= 0):
        raise ThdError(f"{path.name}: the sweep of VX - VY does not rise")
    if u[0] > -amplitude + SWEEP_TOLERANCE or u[-1] < amplitude - SWEEP_TOLERANCE:
        raise ThdError(f"{path.name}: the sweep covers {u[0]:g} V to {u[-1]:g} V, not +-{amplitude:g} V")
    result = {}
    for column, port in enumerate(PORTS, start=1):
        harmonic = projected(data[:, column], u, amplitude)
        if not harmonic[0] > 0:
            raise ThdError(f"{path.name}: {port} has no fundamental")
        result[port] = harmonic
    return result


def figures(folder):
    """Every figure of one run"""
    setting.read(folder, TARGET_KOHM)
    frequency, amplitude, periods = read_record(folder)

    # take each drive's FFT and quasi-static harmonics of both port currents
    fft, static, leakage = {}, {}, []
    for drive in lin.DRIVES:
        path = Path(folder, f"thd_{drive}.txt")
        samples = coherent_samples(path, frequency, periods)
        for column, port in enumerate(PORTS):
            fft[drive, port], leaked = spectrum(path, samples[:, column], periods)
            leakage.append(leaked)
        for port, harmonic in quasi_static(Path(folder, f"thd_dc_{drive}.txt"), amplitude).items():
            static[drive, port] = harmonic
        by_fft = ", ".join(f"{port.upper()} {distortion_pct(fft[drive, port]):.4g} %" for port in PORTS)
        by_sweep = ", ".join(f"{port.upper()} {distortion_pct(static[drive, port]):.4g} %" for port in PORTS)
        print(f"thd: {drive} drive, FFT {by_fft}, quasi-static {by_sweep}", flush=True)

    # pick the worst drive and port of each method
    thd = {key: distortion_pct(harmonic) for key, harmonic in fft.items()}
    thd_static = {key: distortion_pct(harmonic) for key, harmonic in static.items()}
    worst = max(thd, key=thd.get)
    worst_static = max(thd_static, key=thd_static.get)
    print(f"thd: the worst is {worst[1].upper()} in the {worst[0]} drive by FFT,"
          f" {worst_static[1].upper()} in the {worst_static[0]} drive quasi-statically", flush=True)

    # print the worst, each drive's worse port, and the harmonics of the worst
    harmonic = fft[worst]
    result = {"thd_pct": thd[worst]}
    for drive in lin.DRIVES:
        result[f"thd_{drive}_pct"] = max(thd[drive, port] for port in PORTS)
    result["hd2_pct"] = 100 * harmonic[1] / harmonic[0]
    result["hd3_pct"] = 100 * harmonic[2] / harmonic[0]
    result["leakage_pct"] = max(leakage)
    result["thd_quasistatic_pct"] = thd_static[worst_static]
    for drive in lin.DRIVES:
        result[f"thd_quasistatic_{drive}_pct"] = max(thd_static[drive, port] for port in PORTS)

    # compare the methods, and read R from the balanced fundamental
    result["quasistatic_gap_pct"] = result["thd_pct"] - result["thd_quasistatic_pct"]
    result["r_fundamental_kohm"] = amplitude / fft["balanced", "i_x"][0] / 1e3
    return result


def main(argv=None):
    return setting.run_post("thd", figures, (ThdError,), argv)


if __name__ == "__main__":
    sys.exit(main())
