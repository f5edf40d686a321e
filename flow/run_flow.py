#!/usr/bin/env python3
# ============================================================================
# run_flow.py   Akavco test logic through the ORFS flow
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "akavco_test.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN   = "akavco_test"
STAGES   = ("logs", "objects", "reports", "results")
CLOCKS   = ("ref_clk", "div_clk")

LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "akavco setup [sta::worst_slack -max]"
puts "akavco hold [sta::worst_slack -min]"
"""


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Folders and tools
# ----------------------------------------------------------------------------

def work_folder(argument):
    if argument:
        return Path(argument).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the PATH")
    return path


def environment_folder(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is unset or not a folder")
    return Path(value)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_make(flow_home, work):
    for stage in STAGES:
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        tool("make"), "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        "NUM_CORES=1",
        "finish",
    ]
    log = work / "make.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make finish failed with exit {result.returncode}, see {log}")


def stage_folder(work, stage):
    return work / stage / PLATFORM / DESIGN / "base"


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def route_violations(work):
    metrics = stage_folder(work, "logs") / "5_2_route.json"
    try:
        figures = json.loads(metrics.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics}: {error}")
    count = figures.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"no detailed-route violation count in {metrics}")
    return count


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def corner_slacks(work, corner, library):
    results = stage_folder(work, "results")
    odb     = results / "6_final.odb"
    spef    = results / "6_final.spef"
    for path in (odb, spef, library):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    script = work / f"sta_{corner}.tcl"
    log    = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(lib=library, odb=odb, sdc=SDC, spef=spef))
    command = [tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"openroad failed at the {corner} corner with exit {result.returncode}, see {log}")

    text = log.read_text()
    if re.search(r"^\[?(ERROR|Error)", text, re.M):
        raise FlowError(f"openroad reported an error at the {corner} corner, see {log}")

    for clock in CLOCKS:
        if f"Path Group: {clock}" not in text:
            raise FlowError(f"no path of {clock} is timed at the {corner} corner, see {log}")

    slacks = {}
    for check in ("setup", "hold"):
        match = re.search(rf"^akavco {check} (\S+)$", text, re.M)
        if match is None:
            raise FlowError(f"no {check} slack in {log}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"{check} slack at the {corner} corner is {match.group(1)}, see {log}")
        # OpenSTA gives a huge slack where no path is constrained.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} at the {corner} corner is unconstrained, see {log}")
        slacks[check] = value
    return slacks


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the Akavco test logic through ORFS.")
    parser.add_argument("--work", help="ORFS work folder (default $SIGNOFF_DIR/flow, else build/flow)")
    arguments = parser.parse_args()

    try:
        work      = work_folder(arguments.work)
        flow_home = environment_folder("FLOW_HOME")
        pdk_root  = environment_folder("PDK_ROOT")

        run_make(flow_home, work)

        figures = {"route_violations": route_violations(work)}
        for corner, name in CORNERS.items():
            slacks = corner_slacks(work, corner, pdk_root / LIBRARY / name)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"]  = slacks["hold"]
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    # signoff puts the bench's name in front of each figure
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
