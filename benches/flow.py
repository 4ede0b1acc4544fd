# ----------------------------------------------------------------------
# flow.py    ossra_cal routed, then timed at slow and fast
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ossra import flowreport  # noqa: E402

WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "ossra_cal" / "base"
LIBRARIES = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_TIMEOUT = 1200     # s
STA_TIMEOUT = 120       # s

# One corner a session, on the final database and the flow's own extraction. The
# row's 5% derate is set here after the SDC, so the figure holds whatever the SDC says.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
read_spef {spef}
report_units

# unannotated drivers that have loads
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set unannotated 0
foreach line [split $listing "\\n"] {{
  if {{![string match " *" $line]}} continue
  set net [get_nets -quiet -of_objects [get_pins [string trim $line]]]
  if {{$net ne "NULL" && [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1}} {{
    incr unannotated
  }}
}}
puts "unannotated_nets = $unannotated"

# constraints
sta::redirect_string_begin
check_setup -verbose
foreach line [split [sta::redirect_string_end] "\\n"] {{
  if {{[string trim $line] ne ""}} {{ puts "check_setup: $line" }}
}}

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -group_path_count 3

# cells
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  set name [$master getName]
  dict incr count $name
  dict set kind $name [$master getType]
  dict set area $name [expr {{double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
foreach name [lsort [dict keys $count]] {{
  set number [dict get $count $name]
  puts [format "master %s %s %d %.4f" $name [dict get $kind $name] $number [expr {{$number * [dict get $area $name]}}]]
}}
"""


class BenchError(RuntimeError):
    pass


def run(command, log, timeout):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran over {timeout} s; see {log}") from None
        except OSError as error:
            raise BenchError(f"{command[0]} did not start: {error}") from None
    if done.returncode:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}\n{tail}")


def timing(base, corner):
    results = WORK / "results" / STAGE
    liberty = LIBRARIES / CORNERS[corner]
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    script = base / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb",
                                        sdc=ROOT / "flow" / "constraints.sdc", spef=results / "6_final.spef"))
    log = base / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], log, STA_TIMEOUT)
    text = flowreport.read_text(log)
    flowreport.sta_health(text)
    return text


def main():
    base = Path(os.environ.get("SIGNOFF_DIR") or WORK.parent / "flow-sta")
    base.mkdir(parents=True, exist_ok=True)

    # The script clears build/flow first, so nothing is taken from an earlier run.
    run(["sh", str(ROOT / "flow" / "run.sh")], base / "flow.log", FLOW_TIMEOUT)

    route_log = flowreport.read_text(WORK / "logs" / STAGE / "5_2_route.log")
    drc = flowreport.route_drc(flowreport.read_text(WORK / "reports" / STAGE / "5_route_drc.rpt"), route_log)
    antenna = flowreport.antenna_violations(route_log)
    flowreport.read_text(WORK / "reports" / STAGE / "drt_antennas.log")

    figures = {"route_violations": drc + antenna}
    for corner in CORNERS:
        text = timing(base, corner)
        setup, hold = flowreport.worst_slacks(text)
        print(f"# {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
        figures[f"slack_{corner}_ns"] = min(setup, hold)
        if corner == "slow":
            # cells and area_um2 count every cell but fill, decap and tap cells; antenna diodes count
            figures["cells"], figures["area_um2"] = flowreport.cell_usage(text)

    # abstract views, written by the flow's generate_abstract step
    results = WORK / "results" / STAGE
    liberties = {corner: flowreport.read_text(results / f"ossra_cal_{corner}.lib") for corner in CORNERS}
    width, height, pins = flowreport.abstract_views(flowreport.read_text(results / "ossra_cal.lef"), liberties, "ossra_cal")
    print(f"# abstract: LEF {width:.3f} x {height:.3f} um with {pins} pins, Liberty at {' and '.join(CORNERS)} with the same pins")
    figures["abstract_pins"] = pins

    print(f"# route: {drc} DRC and {antenna} antenna violations")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, flowreport.FlowReportError) as error:
        print(f"error: {error}")
        sys.exit(1)
