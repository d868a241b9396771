"""Operating-point bench test cases"""

import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent
NAMES = ["vdd", "vc_v", "m15_id_ua", "m15_vbs_mv"]
PORT_NAMES = ["m1_vds", "m1_vdsat", "m1_id_ua", "m2_vds", "m2_vdsat", "m2_id_ua"]
DRIVES = ("balanced", "y_held", "x_held")
STEPS = ("0.5", "-0.5")

# M15's current that the sizing designs at tt, 5 V, 27 C and VC = 4.5 V
VDD = 5.0
VC = 4.5
DESIGN_UA = 0.48730
VBS_MV = -0.0024
ABOVE = 0.20

# VDSAT in V of the conducting and the starved device at +-0.5 V
VDSAT_ON = 0.758
VDSAT_OFF = 0.060

# Drain margins VDS - VDSAT in mV of M1 and M2, by drive and step
MARGINS = {(drive, step): (300.0 + 40 * index, 320.0 + 40 * index)
           for index, (drive, step) in enumerate((drive, step) for drive in DRIVES for step in STEPS)}
LEAST = {"margins_least_first": {("balanced", "0.5"): (50.0, 320.0), ("x_held", "-0.5"): (500.0, 50.5)},
         "margins_least_last": {("balanced", "0.5"): (50.5, 320.0), ("x_held", "-0.5"): (500.0, 50.0)}}

# Mirror chains of M2 and M1 and the follower copies, in the order of the columns
CHAINS = {"0.5": ("m11", "m21", "m12", "m22", "m23", "m13", "m24", "m14"),
          "-0.5": ("m7", "m17", "m8", "m18", "m19", "m9", "m20", "m10")}
COPIES = ("m27", "m3")
DEVICES = CHAINS["0.5"] + CHAINS["-0.5"] + COPIES
PMOS = ("m11", "m21", "m12", "m22", "m7", "m17", "m8", "m18", "m27", "m3")
MARGIN_NAMES = PORT_NAMES + [f"{device}_{quantity}" for device in DEVICES for quantity in ("vds", "vdsat")]

# VDSAT in V of every chain and copy device, and the idle chain's margin in mV
VDSAT_MIRROR = 0.25
IDLE_MV = 1500.0


def device_margin(drive, step, device):
    """The default drain margin in mV of a device beside M1 and M2"""
    index = DRIVES.index(drive) * len(STEPS) + STEPS.index(step)
    if device in COPIES:
        return 900.0 + 40 * index + 10 * COPIES.index(device)
    if device in CHAINS[step]:
        return 600.0 + 40 * index + 10 * CHAINS[step].index(device)
    return IDLE_MV


# Margins of the chains and copies planted by each case, by drive and step
PLANTED = {
    "margins_least_pmos": {("balanced", "0.5"): {"m22": 50.0}, ("x_held", "-0.5"): {"m19": 50.5}},
    "margins_least_nmos": {("balanced", "0.5"): {"m22": 50.5}, ("x_held", "-0.5"): {"m19": 50.0}},
    "margins_idle_chain": {("y_held", "0.5"): {"m8": -900.0}, ("balanced", "-0.5"): {"m23": -900.0}},
    "copy_past_limit": {("x_held", "-0.5"): {"m27": -1.0}},
    "copy_inside_limit": {("y_held", "0.5"): {"m3": 1.0}},
}


def header(names):
    return "".join(f" {name:<15}" for name in names)


def row(values):
    return "".join(value if isinstance(value, str) else f"{value: .8e} " for value in values)


def margin_files(changes=None, planted=None):
    """The six files of M1, M2, the chains and the copies, by name, with any margins changed"""
    margins = MARGINS | (changes or {})
    files = {}
    for (drive, step), (m1, m2) in margins.items():
        # let the device on the higher port carry the current
        m1_vdsat, m2_vdsat = (VDSAT_OFF, VDSAT_ON) if step == "0.5" else (VDSAT_ON, VDSAT_OFF)
        m1_id, m2_id = (0.03, 9.9) if step == "0.5" else (9.9, 0.03)
        values = [m1_vdsat + m1 / 1e3, m1_vdsat, m1_id, m2_vdsat + m2 / 1e3, m2_vdsat, m2_id]

        # give the pfets negative VDS and VDSAT, which the post reads as magnitudes
        for device in DEVICES:
            margin = (planted or {}).get((drive, step), {}).get(device, device_margin(drive, step, device))
            sign = -1 if device in PMOS else 1
            values += [sign * (VDSAT_MIRROR + margin / 1e3), sign * VDSAT_MIRROR]
        files[f"op_{drive}_{step}.txt"] = [header(MARGIN_NAMES), row(values)]
    return files


def cases():
    """Each case's files, by folder name and file name"""
    good = [VDD, VC, DESIGN_UA, VBS_MV]
    m15 = {
        "plus_20pct": [header(NAMES), row([VDD, VC, DESIGN_UA * (1 + ABOVE), VBS_MV])],
        "bad_length_mismatch": [header(NAMES), row(good[:3])],
        "bad_not_numeric": [header(NAMES), row(good[:2] + [" 1.4981100O+00 ", VBS_MV])],
        "bad_nan": [header(NAMES), row(good[:2] + [float("nan"), VBS_MV])],
        "bad_missing_column": [header(NAMES[:2] + NAMES[3:]), row(good[:2] + good[3:])],
        "bad_no_body_column": [header(NAMES[:3]), row(good[:3])],
        "bad_extra_row": [header(NAMES), row(good), row([VDD, VC + 0.1, DESIGN_UA, VBS_MV])],
    }
    result = {case: {"op_m15.txt": lines, **margin_files()} for case, lines in m15.items()}
    result["bad_missing_file"] = margin_files()

    # put the least margin first or last in the order of reading, beside one half a mV above it
    for case, changes in LEAST.items():
        result[case] = {"op_m15.txt": m15["plus_20pct"], **margin_files(changes)}

    # plant margins in the chains and copies
    for case, planted in PLANTED.items():
        result[case] = {"op_m15.txt": m15["plus_20pct"], **margin_files(planted=planted)}

    # drop M2's VDSAT from one file, M22's from another, and one file whole
    files = {"op_m15.txt": m15["plus_20pct"], **margin_files()}
    names, values = files["op_y_held_-0.5.txt"][0].split(), files["op_y_held_-0.5.txt"][1].split()
    files["op_y_held_-0.5.txt"] = [header(names[:4] + names[5:]), "".join(f"{value:>15} " for value in values[:4] + values[5:])]
    result["bad_margin_missing_column"] = files
    files = {"op_m15.txt": m15["plus_20pct"], **margin_files()}
    names, values = files["op_balanced_0.5.txt"][0].split(), files["op_balanced_0.5.txt"][1].split()
    keep = [index for index, name in enumerate(names) if name != "m22_vdsat"]
    files["op_balanced_0.5.txt"] = [header([names[index] for index in keep]),
                                    "".join(f"{values[index]:>15} " for index in keep)]
    result["bad_device_missing_column"] = files
    files = {"op_m15.txt": m15["plus_20pct"], **margin_files()}
    del files["op_x_held_0.5.txt"]
    result["bad_margin_missing_file"] = files
    return result


def write_cases(out):
    for case, files in cases().items():
        print(f"writing {case}", flush=True)
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for name, lines in files.items():
            (folder / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_cases(HERE)
