"""Magic batch runner"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import tcl
from .layout import LayoutError


class MagicError(RuntimeError):
    """Magic failed or wrote nothing"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"kit magicrc not found at {path}")
    return path


def build(layout, out_dir, timeout=300):
    """Write the layout's Tcl, run Magic in batch and leave .tcl, .mag and .gds in out_dir

    Everything is made in a scratch folder first, so a failure leaves no partial output.
    """
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    rc = magicrc()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    name = layout.name
    with tempfile.TemporaryDirectory(prefix=f"oc_{name}_", dir=out_dir) as scratch:
        scratch = Path(scratch)
        text = tcl.script(layout, name, f"{name}.gds")
        (scratch / f"{name}.tcl").write_text(text)
        try:
            run = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), f"{name}.tcl"],
                cwd=scratch, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as error:
            raise MagicError(f"magic timed out after {timeout} s on {name}") from error
        (scratch / f"{name}.magic.log").write_text(run.stdout + run.stderr)
        made = [scratch / f"{name}.mag", scratch / f"{name}.gds"]
        if run.returncode != 0 or f"outline_cells: wrote {name}" not in run.stdout \
                or not all(p.is_file() and p.stat().st_size for p in made):
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
            raise MagicError(f"magic failed on {name} (exit {run.returncode}):\n{tail}")
        for suffix in (".tcl", ".mag", ".gds", ".magic.log"):
            os.replace(scratch / f"{name}{suffix}", out_dir / f"{name}{suffix}")
    return out_dir / f"{name}.gds"


__all__ = ["build", "MagicError", "LayoutError"]
