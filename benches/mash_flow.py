#!/usr/bin/env python3
"""dco_ctrl through the kit's stock OpenROAD flow, then its routing violations and slack."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "dco_ctrl" / "config.mk"
SDC = ROOT / "flow" / "dco_ctrl" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "dco_ctrl"
NUM_CORES = 2

# The flow's RCX rules hold one corner, so R and C are scaled up at the slow corner and down at
# the fast one to stand for max and min RC.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# dwa reaches its synchronizer's first flop through a false path, so check_setup lists that D
# pin as an unconstrained endpoint. It is the one warning accepted.
SYNCHRONIZER_WARNING = ["Warning: There is 1 unconstrained endpoint.", "dwa_meta$_DFF_P_/D"]


class BenchError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    return Path(folder).resolve()


def flow_home():
    home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (home / "Makefile").is_file():
        raise BenchError(f"{home} does not hold the OpenROAD flow (set FLOW_HOME)")
    return home


class Flow:
    def __init__(self, work):
        self.work = work
        tail = Path(PLATFORM) / DESIGN / "base"
        self.logs = work / "logs" / tail
        self.reports = work / "reports" / tail
        self.results = work / "results" / tail

    def run(self, home):
        # Every output goes under WORK_HOME. The final report's log is the last file that the
        # flow writes before the GDS, which is not needed here.
        target = self.logs / "6_report.log"
        command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}",
                   f"NUM_CORES={NUM_CORES}", str(target)]
        log = self.work / "flow.log"
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0 or not target.is_file():
            tail = "\n".join(log.read_text().splitlines()[-30:])
            raise BenchError(f"the flow failed (exit {result.returncode}), see {log}\n{tail}")


def route_violations(flow):
    """Violations left after detailed routing, from the router's report, checked against its log
    and metrics."""
    report = flow.reports / "5_route_drc.rpt"
    log = flow.logs / "5_2_route.log"
    metrics = flow.logs / "5_2_route.json"
    for path in (report, log, metrics):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    text = report.read_text()
    in_report = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and in_report == 0:
        raise BenchError(f"{report} holds no violation that can be read")

    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise BenchError(f"no violation count in {log}")
    try:
        in_metrics = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise BenchError(f"no violation count in {metrics}: {error}") from error

    if not in_report == int(counts[-1]) == in_metrics:
        raise BenchError(f"violations disagree: report {in_report}, log {counts[-1]},"
                         f" metrics {in_metrics}")
    return in_report


def cell_area(flow):
    """Area of the logic's cells in um^2, fill left out, from the final metrics and checked
    against the final report."""
    metrics = flow.logs / "6_report.json"
    log = flow.logs / "6_report.log"
    for path in (metrics, log):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    try:
        area = float(json.loads(metrics.read_text())["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no cell area in {metrics}: {error}") from error
    reported = re.findall(r"^Design area " + NUMBER + r" um\^2", log.read_text(), re.MULTILINE)
    if len(reported) != 1:
        raise BenchError(f"{log} holds {len(reported)} design areas, not one")
    if not 0 < area < 1e7 or abs(area - float(reported[0])) > 1:
        raise BenchError(f"cell area {area} um^2 in the metrics, {reported[0]} in the report")
    return area


def timing_script(flow, corner, library, scale, spef):
    rules = flow_home() / "platforms" / PLATFORM / "rcx_patterns.rules"
    return f"""read_liberty {library}
read_db {flow.results / '6_final.odb'}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {scale} -cc_factor {scale} -gndc_factor {scale}
write_spef {spef}
read_spef {spef}

# The SDC picks its reference pin from propagated arrivals, and a load that it sets after the
# SPEF is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
source {SDC}
read_spef {spef}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set latest {{}}
set earliest {{}}
foreach port [get_ports {{t[*]}}] {{
  set driver [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"]
  lappend latest [expr {{max([get_property $driver arrival_max_rise], [get_property $driver arrival_max_fall])}}]
  lappend earliest [expr {{min([get_property $driver arrival_min_rise], [get_property $driver arrival_min_fall])}}]
}}

puts "result reference [get_full_name [mean_arrival_pin]]"
puts "result t_bits [llength $latest]"
puts "result setup [worst_slack -max]"
puts "result hold [worst_slack -min]"
puts "result t_window [expr {{[tcl::mathfunc::max {{*}}$latest] - [tcl::mathfunc::min {{*}}$earliest]}}]"
puts "result done"
"""


def read_timing(corner, text):
    """Setup and hold slack and the window of T at one corner, from the timing run's log."""
    inside = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.DOTALL | re.MULTILINE)
    if inside is None:
        raise BenchError(f"{corner}: check_setup did not run")
    problems = [line.strip() for line in inside.group(1).splitlines() if line.strip()]
    if problems and problems != SYNCHRONIZER_WARNING:
        raise BenchError(f"{corner}: check_setup found problems\n{inside.group(1)}")

    results = {}
    for key, value in re.findall(r"^result (\w+) ?(.*)$", text, re.MULTILINE):
        if key in results:
            raise BenchError(f"{corner}: {key} printed twice")
        results[key] = value.strip()
    if "done" not in results:
        raise BenchError(f"{corner}: the timing run stopped early")
    if results.get("t_bits") != "64":
        raise BenchError(f"{corner}: {results.get('t_bits')} T outputs found, not 64")

    figures = {}
    for key in ("setup", "hold", "t_window"):
        value = results.get(key, "")
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"{corner}: {key} '{value}' is not a number")
        figures[key] = float(value)
        # an unconstrained check reads as a huge slack
        if abs(figures[key]) > 100:
            raise BenchError(f"{corner}: {key} of {value} ns, so nothing was timed")
    figures["reference"] = results.get("reference", "")
    return figures


def timing(flow, corner):
    library_name, scale = CORNERS[corner]
    library = flow_home() / "platforms" / PLATFORM / "lib" / library_name
    folder = flow.work / "timing"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(timing_script(flow, corner, library, scale, folder / f"{corner}.spef"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^(\[ERROR|Error)", log, re.MULTILINE):
        raise BenchError(f"{corner}: the timing run failed, see {folder / f'{corner}.log'}")
    return read_timing(corner, log)


def worst_slack(corners):
    """The worst of setup and hold over the corners."""
    if not corners:
        raise BenchError("no corner was timed")
    return min(min(figures["setup"], figures["hold"]) for figures in corners.values())


def main():
    folder = run_folder()
    home = flow_home()
    if shutil.which("openroad") is None:
        raise BenchError("openroad is not installed")
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow = Flow(work)

    start = time.monotonic()
    flow.run(home)
    flow_seconds = time.monotonic() - start
    violations = route_violations(flow)
    area = cell_area(flow)
    corners = {corner: timing(flow, corner) for corner in CORNERS}

    print(f"flow on {NUM_CORES} cores: {flow_seconds:.0f} s, timing {time.monotonic() - start - flow_seconds:.0f} s")
    for corner, figures in corners.items():
        print(f"{corner}: reference pin {figures['reference']}")
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
        print(f"t_window_{corner}_ps = {figures['t_window'] * 1e3:.1f}")
    print(f"area_um2 = {area:.0f}")
    print(f"route_violations = {violations}")
    print(f"worst_slack_ns = {worst_slack(corners):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"mash_flow: {error}", file=sys.stderr)
        sys.exit(1)
