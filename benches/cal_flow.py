#!/usr/bin/env python3
"""Filkor calibration logic through the kit's stock OpenROAD flow, then its slack at slow and fast."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flowreport  # noqa: E402

DESIGN = "filkor_cal"
LIBRARY = "sky130_fd_sc_hd"
# nearest Liberty views to the slow (1.62 V, -40 C) and fast (1.98 V, 125 C) corners; the flow
# routes with the first two, and hold is timed at fast and cold as well, where the cells are fastest
CORNER_LIBS = {"slow": "ss_n40C_1v60", "fast": "ff_100C_1v95", "fast_cold": "ff_n40C_1v95"}
FLOW_CORNERS = ("slow", "fast")
CORES = 2

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = sky130hd
export VERILOG_FILES = {root}/rtl/{design}.sv
export SDC_FILE = {root}/rtl/{design}.sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export SLOW_LIB_FILES = {slow}
export FAST_LIB_FILES = {fast}
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
"""

# one corner loaded at a time, with the design's own constraints and the routed parasitics
TIMING = """\
read_db {results}/6_final.odb
read_liberty {lib}
read_sdc {root}/rtl/{design}.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "slack setup [format %.4f [expr {{[sta::worst_slack_cmd max] * 1e9}}]]"
puts "slack hold [format %.4f [expr {{[sta::worst_slack_cmd min] * 1e9}}]]"
with_output_to_variable problems {{
  check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
}}
puts $problems
puts "setup problems [llength [split [string trim $problems] \\n]]"
"""


class FlowError(Exception):
    pass


def run(command, log, folder, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        raise FlowError(f"{command[0]} exited with {status}; see {log}")
    return pathlib.Path(log).read_text(errors="replace")


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        flow_home = pathlib.Path(os.environ["FLOW_HOME"])
        pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    except KeyError as error:
        raise FlowError(f"{error} is unset") from error
    libs = {corner: pdk / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{name}.lib" for corner, name in CORNER_LIBS.items()}
    for path in [flow_home / "Makefile", *libs.values()]:
        if not path.exists():
            raise FlowError(f"{path} is missing")

    config = folder / "config.mk"
    config.write_text(CONFIG.format(design=DESIGN, root=ROOT, **{corner: str(libs[corner]) for corner in FLOW_CORNERS}))
    env = dict(os.environ, DESIGN_CONFIG=str(config), WORK_HOME=str(folder / "flow"), FLOW_VARIANT="base",
               NUM_CORES=str(CORES))
    run(["make", "-C", str(flow_home), "finish"], folder / "flow.log", folder, env)

    results = folder / "flow" / "results" / "sky130hd" / DESIGN / "base"
    logs = folder / "flow" / "logs" / "sky130hd" / DESIGN / "base"
    route_log = (logs / "5_2_route.log").read_text(errors="replace")
    violations = flowreport.route_violations(route_log) + flowreport.antenna_violations(route_log)

    slacks = {}
    for corner, lib in libs.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(results=results, lib=lib, root=ROOT, design=DESIGN))
        text = run(["openroad", "-no_init", "-exit", str(script)], folder / f"timing_{corner}.log", folder)
        slacks[corner] = flowreport.slacks(text)
        print(f"# {corner}: setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns")

    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, flowreport.ReportError, OSError) as error:
        print(f"cal_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
