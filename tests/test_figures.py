"""Figure table printed after each sign-off run"""

import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "tools" / "figures.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def write(folder, bench, corner, log, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


def test_table_by_bench_and_corner(tmp_path):
    write(tmp_path, "tune", "ss", "post.log", "tune: read 8 sweeps\nr_min_kohm = 40.1\n")
    write(tmp_path, "tune", "tt", "post.log", "r_min_kohm = 27.5\nr_max_kohm = 121\n")
    write(tmp_path, "tune", "tt_sample_3", "post.log", "r_min_kohm = 99\n")
    write(tmp_path, "hand", "tt", "run.log", "note: x = y z\nr_error_pct = -1.7\n")
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    header = next(line for line in lines if "== tune" in line)
    assert header.split()[2:] == ["tt", "ss"]
    assert next(line for line in lines if "r_min_kohm" in line).split()[1:] == ["27.5", "40.1"]
    assert next(line for line in lines if "r_max_kohm" in line).split()[1:] == ["121", "-"]
    nominal = result.stdout.split("Monte Carlo")[0]
    assert "99" not in nominal and "note" not in result.stdout


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "nothing")
    assert result.returncode == 1 and "run signoff first" in result.stderr


def test_run_without_figures_fails(tmp_path):
    write(tmp_path, "tune", "tt", "post.log", "tune: no point counted\n")
    result = run(tmp_path)
    assert result.returncode == 1 and "printed a figure" in result.stderr


def test_monte_carlo_statistics(tmp_path):
    """Three samples of 1, 2 and 6 give mean 3, sigma 2.6458 and mean -+ 3 sigma -4.937 and 10.937"""
    for sample, value in ((1, "1"), (2, "2"), (3, "6")):
        write(tmp_path, "offset", f"ff_sample_{sample}", "post.log", f"vos_mv = {value}\n")
    write(tmp_path, "offset", "tt_sample_1", "post.log", "vos_mv = -4\n")
    write(tmp_path, "offset", "tt", "post.log", "vos_mv = -4.4\n")
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    rows = [line.split() for line in result.stdout.splitlines() if line.split()[:2] in (["vos_mv", "ff"], ["vos_mv", "tt"])]
    assert [row[1] for row in rows] == ["tt", "ff"]
    count, mean, sigma, low, high = (float(field) for field in rows[1][2:])
    assert (count, mean) == (3, 3)
    assert abs(sigma - 2.6458) < 1e-4 and abs(low + 4.9373) < 1e-4 and abs(high - 10.937) < 1e-3
    assert rows[0][2:5] == ["1", "-4", "0"]
