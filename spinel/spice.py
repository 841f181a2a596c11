# ======================================================================
# spice.py   ngspice runs under the project's behaviour
# ======================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = ROOT / "benches" / ".spiceinit"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(Exception):
    """An ngspice run that could not be made or did not finish cleanly."""


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SpiceError(f"no standard cell netlist at {path}")
    return path


def run(deck, folder, name="deck"):
    """Run a deck in its own folder with the project's .spiceinit; returns its output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    if not SPICEINIT.is_file():
        raise SpiceError(f"the project's {SPICEINIT} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder)})
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"ngspice failed on {folder / name}.sp:\n{output[-2000:]}")
    return output


def values(output, names):
    """name = value lines printed by a run, for exactly the names asked."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE | re.IGNORECASE)
        if len(matches) != 1:
            raise SpiceError(f"expected one printed value of {name}, found {len(matches)}")
        found[name] = float(matches[0])
    return found
