import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def model_lib(corner="tt"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit cannot be found")
    return f".lib {Path(root) / 'sky130A' / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {corner}"


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"ngspice failed on {path}, see {folder / (name + '.log')}")
    return log
