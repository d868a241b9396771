"""The Makefile's Python environment: made once, made again when pyproject.toml changes, never half made"""

import os
import subprocess
import time

import pytest

from conftest import ROOT

# A stand-in for python3: '-m venv DIR' makes DIR/bin/pip, which counts each
# install in the log and fails with pip's kind of message while FAIL exists
FAKE_PYTHON = """#!/bin/sh
[ "$1" = "-m" ] && [ "$2" = "venv" ] || { echo "fake python3: unexpected $*"; exit 3; }
mkdir -p "$3/bin"
cat > "$3/bin/pip" <<'PIP'
#!/bin/sh
here=$(dirname "$0")/../..
echo install >> "$here/install.log"
if [ -e "$here/FAIL" ]; then
  echo "ERROR: No matching distribution found for nokit==0.0"
  exit 1
fi
PIP
chmod +x "$3/bin/pip"
"""


@pytest.fixture
def project(tmp_path):
    """A folder with a pyproject.toml and a stand-in python3"""
    fake = tmp_path / "fake" / "python3"
    fake.parent.mkdir()
    fake.write_text(FAKE_PYTHON)
    fake.chmod(0o755)
    folder = tmp_path / "project"
    folder.mkdir()
    (folder / "pyproject.toml").write_text("[project]\nname = \"nokit\"\n")
    return folder, fake


def make(folder, fake, *targets):
    completed = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(folder),
                                f"BOOTSTRAP_PYTHON={fake}", *targets],
                               capture_output=True, text=True, timeout=60)
    print(f"make {' '.join(targets)} -> {completed.returncode}\n{completed.stdout}{completed.stderr}")
    return completed


def installs(folder):
    log = folder / "install.log"
    return len(log.read_text().split()) if log.exists() else 0


def newer(path):
    # move a file's time past the stamp's without waiting
    later = time.time() + 10
    os.utime(path, (later, later))


def test_a_second_make_does_not_reinstall(project):
    folder, fake = project
    assert make(folder, fake, "venv").returncode == 0
    assert installs(folder) == 1 and (folder / ".venv" / "installed.stamp").exists()
    again = make(folder, fake, "venv")
    assert again.returncode == 0 and installs(folder) == 1
    assert "making the project's environment" not in again.stdout


def test_a_newer_pyproject_reinstalls(project):
    folder, fake = project
    assert make(folder, fake, "venv").returncode == 0
    newer(folder / "pyproject.toml")
    assert make(folder, fake, "venv").returncode == 0
    assert installs(folder) == 2


def test_a_failed_install_stops_and_leaves_no_stamp(project):
    folder, fake = project
    (folder / "FAIL").write_text("")
    failed = make(folder, fake, "venv")
    assert failed.returncode != 0
    assert "No matching distribution found for nokit==0.0" in failed.stdout
    assert not (folder / ".venv" / "installed.stamp").exists()
    # the next make tries again, and a good install writes the stamp
    (folder / "FAIL").unlink()
    assert make(folder, fake, "venv").returncode == 0
    assert installs(folder) == 2 and (folder / ".venv" / "installed.stamp").exists()


def test_a_missing_python_stops_make(project):
    folder, _ = project
    missing = make(folder, folder / "nokit-python3", "venv")
    assert missing.returncode != 0
    assert "nokit-python3 is not on PATH" in missing.stdout
    assert not (folder / ".venv").exists()


def test_clean_keeps_the_environment_and_distclean_removes_it(project):
    folder, fake = project
    assert make(folder, fake, "venv").returncode == 0
    (folder / "build").mkdir()
    assert make(folder, fake, "clean").returncode == 0
    assert not (folder / "build").exists() and (folder / ".venv" / "installed.stamp").exists()
    assert make(folder, fake, "distclean").returncode == 0
    assert not (folder / ".venv").exists()
