"""Runs the control logic's self-checking Icarus testbench and prints its failure count."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/snostep_ctrl.sv", "rtl/snostep_ctrl_tb.sv"]


class BenchError(RuntimeError):
    pass


def figures(log):
    """(checks, failures) from the testbench's log, which must print each once."""
    found = {}
    for name in ("checks", "failures"):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", log)
        if len(values) != 1:
            raise BenchError(f"the testbench printed {name} {len(values)} times")
        found[name] = int(values[0])
    if found["checks"] == 0:
        raise BenchError("the testbench made no check")
    return found["checks"], found["failures"]


def run(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "bench.vvp"),
                               *(str(ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = simulated.stdout + simulated.stderr
    (folder / "bench.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed:\n{log}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    try:
        log = run(folder)
        checks, failures = figures(log)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if not re.match(r"(checks|failures) = ", line):
            print(line, file=sys.stderr)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
