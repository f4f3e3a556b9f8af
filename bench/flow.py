#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  violations and slack of the controller's stock flow
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

RUN_FLOW  = ROOT / "flow/run.sh"
SLACK_TCL = ROOT / "flow/slack.tcl"
SDC       = ROOT / "flow/calib_ctrl.sdc"
BUILT     = "build/flow/{kind}/sky130hd/calib_ctrl/base"
KIT_LIB   = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# one library a run, as the flow's corners name them
LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}

FLOW_MINUTES  = 20
SLACK_MINUTES = 5


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read(path, what):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {what} {path}: {error.strerror}") from None


def drc_markers(report):
    """The markers of a detailed-route DRC report, each opened by its line 'violation type: KIND'."""
    markers = re.findall(r"(?m)^\s*violation type:\s*(\S.*)$", report)
    if report.strip() and not markers:
        raise FlowError("the DRC report holds text but no line 'violation type:'")
    return len(markers)


def last_count(log, pattern, what):
    """The number in the last line of a log that matches pattern, whose group is that number."""
    found = re.findall(pattern, log)
    if not found:
        raise FlowError(f"the route log holds no line of {what}")
    return int(found[-1])


def route_violations(report, log):
    """DRC markers of the routed design and its antenna violations, checked against the router's own count."""
    markers = drc_markers(report)
    routed = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "the router's violation count")
    if routed != markers:
        raise FlowError(f"the router counts {routed} violations where its DRC report holds {markers} markers")
    antenna = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "the antenna check")
    return markers + antenna


def worst_slack(log, check):
    """The value of the line 'CHECK_worst VALUE' in ns that slack.tcl prints."""
    found = re.findall(rf"(?m)^{check}_worst (\S+)\s*$", log)
    if len(found) != 1:
        raise FlowError(f"the slack run printed {len(found)} lines '{check}_worst', where one is expected")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"the slack run printed the worst {check} slack as '{found[0]}'") from None
    if not math.isfinite(value):
        raise FlowError(f"the worst {check} slack is {found[0]}, so no path was timed")
    return value


def setup_findings(log):
    """The lines between 'check_setup:' and 'check_setup end', each a constraint that check_setup found missing."""
    match = re.search(r"(?ms)^check_setup:\n(.*?)^check_setup end$", log)
    if not match:
        raise FlowError("the slack run printed no check_setup section")
    return [line for line in match[1].splitlines() if line.strip()]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, log, minutes, environment=None):
    """Run a tool from the project's root with its output in log; return the output."""
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=minutes * 60,
                              env=os.environ | (environment or {}))
    except subprocess.TimeoutExpired:
        raise FlowError(f"{pathlib.Path(command[0]).name} had not finished after {minutes} minutes") from None
    except OSError as error:
        raise FlowError(f"{command[0]} did not start: {error}") from None
    log.write_text(done.stdout)
    if done.returncode:
        raise FlowError(f"{pathlib.Path(command[0]).name} exited with {done.returncode}; see {log}")
    return done.stdout


def slack(corner, results, work):
    """Worst setup and hold slack at one library, in ns."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_LIB / LIBRARIES[corner]
    inputs = {"SLACK_LIB": library, "SLACK_ODB": results / "6_final.odb", "SLACK_SPEF": results / "6_final.spef",
              "SLACK_SDC": SDC}
    for name, path in inputs.items():
        if not path.is_file():
            raise FlowError(f"missing {name.lower().removeprefix('slack_')} file {path}")
    log = work / f"slack_{corner}.log"
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", SLACK_TCL], log, SLACK_MINUTES,
               {name: str(path) for name, path in inputs.items()})
    if findings := setup_findings(text):
        raise FlowError(f"check_setup at the {corner} library found {findings[0].strip()}; see {log}")
    return worst_slack(text, "setup"), worst_slack(text, "hold")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock flow on the controller and print its figures.")
    parser.add_argument("--work", help="folder for logs (default $SIGNOFF_DIR, else build/flow_figures)")
    arguments = parser.parse_args(argv)
    work = pathlib.Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow_figures").resolve()
    reports, logs, results = (ROOT / BUILT.format(kind=kind) for kind in ("reports", "logs", "results"))

    try:
        if missing := [tool for tool in ("openroad", "yosys", "make") if not shutil.which(tool)]:
            raise FlowError(f"missing tool: {', '.join(missing)}")
        if "PDK_ROOT" not in os.environ:
            raise FlowError("PDK_ROOT names no PDK root")
        work.mkdir(parents=True, exist_ok=True)
        run([RUN_FLOW], work / "flow.log", FLOW_MINUTES)
        violations = route_violations(read(reports / "5_route_drc.rpt", "DRC report"),
                                      read(logs / "5_2_route.log", "route log"))
        slacks = {corner: slack(corner, results, work) for corner in LIBRARIES}
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
