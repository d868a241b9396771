"""Low-end study of the span"""

import subprocess
import sys

from conftest import CASES, ROOT

SCRIPT = ROOT / "studies" / "closing" / "low_end.py"
TUNE = CASES / "tune"


def runs(tmp_path, cases):
    """A folder of tune runs by corner, each a link to a tune case"""
    for corner, case in cases.items():
        (tmp_path / corner).symlink_to(TUNE / case, target_is_directory=True)
    return tmp_path


def study(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def rows(stdout):
    return {line.split("|")[1].strip(): [field.strip() for field in line.split("|")[2:-1]]
            for line in stdout.splitlines() if line.startswith("| ") and not line.startswith("| Corner")}


def test_least_r_in_both_orders(tmp_path):
    """R falls towards VC = 0 in square_law and towards VC = VDD in square_law_falling"""
    folder = runs(tmp_path, {"tt": "square_law", "ss": "square_law_falling", "ff": "typical_tt",
                             "sf": "square_law", "fs": "square_law_falling"})
    result = study(folder)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = rows(result.stdout)
    assert found["tt"][3] == "0.00" and found["ss"][3] == "5.00"
    assert found["tt"][2] == found["tt"][1] and found["ss"][2] == found["ss"][1]
    assert found["tt"][5].startswith("none")

    # the thinned tt run holds a lower R below its counted range, refused by the ports
    assert found["ff"][:4] == ["4.15", "28.4", "27.3", "4.05"]
    assert found["ff"][5] == "x_held 0.5 V at VC = 4.10 V (-2.32 %)"


def test_missing_corner_fails(tmp_path):
    folder = runs(tmp_path, {"tt": "square_law", "ss": "square_law"})
    result = study(folder)
    assert result.returncode == 1 and "ff" in result.stderr


def test_garbled_run_fails(tmp_path):
    folder = runs(tmp_path, {corner: "bad_garbled_line" for corner in ("tt", "ss", "ff", "sf", "fs")})
    result = study(folder)
    assert result.returncode == 1 and "is not a number" in result.stderr
