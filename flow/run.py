"""Runs the kit's stock OpenROAD flow on the control logic and prints its worst slack and violations."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ctrl.sdc"
NETLIST = ROOT / "build" / "logic" / "ctrl.v"
RTL = ROOT / "rtl" / "snostep_ctrl.sv"
TOP = "snostep_ctrl"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"

STA = """
read_db {odb}
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}

# the platform's extraction rules have one corner, so both corners read the same parasitics
read_spef -corner slow {spef}
read_spef -corner fast {spef}
read_sdc {sdc}

foreach corner {{slow fast}} {{
  puts "setup_${{corner}}_ns = [sta::worst_slack -max -corner $corner]"
  puts "hold_${{corner}}_ns = [sta::worst_slack -min -corner $corner]"
}}
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"

# unconstrained endpoints, missing delays, loops and the like, one line each
check_setup -verbose > {checks}
set lines [split [string trim [read [open {checks}]]] "\n"]
puts "constraint_warnings = [llength $lines]"

# a net with pins and no wire is not routed
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"}} {{
    incr unrouted
  }}
}}
puts "unrouted_nets = $unrouted"

set antenna [check_antennas]
puts "antenna_violations = $antenna"

set block [ord::get_db_block]
set die [$block getDieArea]
puts "die_width_um = [expr {{[$die dx] / 1000.0}}]"
puts "die_height_um = [expr {{[$die dy] / 1000.0}}]"
set cells 0
foreach instance [$block getInsts] {{
  if {{![[$instance getMaster] isFiller] && [[$instance getMaster] getType] eq "CORE"}} {{ incr cells }}
}}
puts "logic_cells = $cells"
"""

EQUIVALENCE = """
read_liberty -ignore_miss_func -ignore_miss_dir {lib}
read_verilog {routed}
rename {top} routed
read_verilog {netlist}
rename {top} simulated
read_slang {rtl}
rename {top} rtl
proc
flatten routed simulated rtl
miter -equiv -flatten -make_assert simulated routed routed_miter
miter -equiv -flatten -make_assert rtl simulated rtl_miter
sat -verify -prove-asserts routed_miter
sat -verify -prove-asserts rtl_miter
"""


class FlowError(RuntimeError):
    pass


def run(command, log, **options):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, **options)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed, see {log}")
    return result.stdout


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (-?[\d.eE+-]+)\s*$", text)}


def main():
    missing = [tool for tool in ("make", "yosys", "openroad") if not shutil.which(tool)]
    missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        print(f"missing: {', '.join(missing)}", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    libs = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    environment = dict(os.environ, WORK_HOME=str(work), NUM_CORES="2", TMPDIR="/tmp")

    try:
        run(["make", "-s", "logic"], work / "logic.log", cwd=ROOT, env=environment)
        run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}"],
            work / "flow.log", cwd=work, env=environment)

        results = work / "results" / "sky130hd" / "ctrl" / "base"
        script = work / "final.tcl"
        script.write_text(STA.format(odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
                                     checks=work / "check_setup.txt",
                                     **{corner: libs / name for corner, name in CORNERS.items()}))
        found = figures(run(["openroad", "-no_init", "-exit", script], work / "final.log", cwd=work, env=environment))

        # the routed netlist against the one that the benches simulate, and that one against the rtl
        script = work / "equivalence.ys"
        script.write_text(EQUIVALENCE.format(lib=libs / TYPICAL, routed=results / "6_final.v", netlist=NETLIST,
                                             rtl=RTL, top=TOP))
        run(["yosys", "-q", "-s", script], work / "equivalence.log", cwd=work, env=environment)

        drc = work / "reports" / "sky130hd" / "ctrl" / "base" / "5_route_drc.rpt"
        if not drc.is_file():
            raise FlowError(f"{drc}: no routing DRC report")
        found["drc_violations"] = len(re.findall(r"(?m)^\s*violation type", drc.read_text()))
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1

    slacks = [f"{kind}_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS]
    counts = ["drc_violations", "antenna_violations", "unrouted_nets", "constraint_warnings",
              "slew_violations", "capacitance_violations"]
    layout = ["logic_cells", "die_width_um", "die_height_um"]
    if absent := [name for name in slacks + counts + layout if name not in found]:
        print(f"the final timing session did not report {', '.join(absent)}", file=sys.stderr)
        return 1
    for name in slacks + counts + layout:
        print(f"{name} = {found[name]:g}")
    print(f"worst_slack_ns = {min(found[name] for name in slacks):.4f}")
    print(f"violations = {sum(int(found[name]) for name in counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
