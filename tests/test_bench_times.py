"""Bench times printed after each sign-off run"""

import os
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "tools" / "bench_times.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def fake_run(folder, bench, name, start, end, log="post.log"):
    """A run folder whose netlist was written at start and whose log at end"""
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("* cells\n")
    (path / log).write_text("x = 1\n")
    os.utime(path / "cells.spice", (start, start))
    os.utime(path / log, (end, end))


def test_seconds_by_bench_and_samples(tmp_path):
    fake_run(tmp_path, "offset", "tt", 1000, 1003)
    fake_run(tmp_path, "offset", "tt_sample_1", 1000, 1002.5)
    fake_run(tmp_path, "offset", "ff_sample_2", 1000, 1001.5)
    fake_run(tmp_path, "tune", "tt", 1000, 1004, log="run.log")
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:-1]}
    assert rows["offset"] == ["1", "3.0", "2", "4.0"]
    assert rows["tune"] == ["1", "4.0", "0", "0.0"]
    assert "all runs 11.0 s of simulation, of which the Monte Carlo samples 4.0 s (36%)" in result.stdout


def test_run_without_log_fails(tmp_path):
    fake_run(tmp_path, "tune", "tt", 1000, 1004)
    (tmp_path / "spec" / "tune" / "tt" / "post.log").unlink()
    result = run(tmp_path)
    assert result.returncode == 1 and "no log" in result.stderr


def test_missing_and_empty_runs_fail(tmp_path):
    assert run(tmp_path / "nothing").returncode == 1
    (tmp_path / "spec").mkdir()
    result = run(tmp_path)
    assert result.returncode == 1 and "holds no run" in result.stderr
