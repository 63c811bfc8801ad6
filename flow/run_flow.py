#!/usr/bin/env python3
# ============================================================================
# run_flow.py  Calibration logic through ORFS, slacks and violations
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
BLOCK_DIR = os.path.join(HERE, "rc_calibration")
CONFIG = os.path.join(BLOCK_DIR, "config.mk")
TIMING_TCL = os.path.join(BLOCK_DIR, "corner_timing.tcl")
DESIGN = "rc_calibration"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 4


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def single(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of {what}, expected exactly one")
    return found[0]


def number(field, path, what):
    try:
        value = float(field)
    except ValueError:
        raise ReportError(f"{path}: {what} '{field}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {field}, so nothing was timed")
    return value


def liberty_role(path):
    match = re.search(r"sg13g2_stdcell_(slow|fast|typ)_", os.path.basename(path))
    return match.group(1) if match else None


def read_corner_report(path, corner):
    """Slacks (ns) and measured derate factors of one corner's timing report.

    The corner is taken from the report's own header and from the Liberty
    files that its session read, and both must agree with the caller's.
    """
    text = read_text(path)
    stated = single(r"^corner (\S+)\s*$", text, path, "corner")
    if stated != corner:
        raise ReportError(f"{path}: report of corner {stated}, expected {corner}")
    roles = {liberty_role(name) for name in re.findall(r"^liberty (\S+)\s*$", text, re.MULTILINE)}
    roles.discard(None)
    if roles != {corner}:
        raise ReportError(f"{path}: Liberty of corners {sorted(roles) or 'none'}, expected {corner} alone")
    figures = {
        "setup": number(single(r"^worst slack max (\S+)\s*$", text, path, "setup slack"), path, "setup slack"),
        "hold": number(single(r"^worst slack min (\S+)\s*$", text, path, "hold slack"), path, "hold slack"),
    }
    for side in ("late", "early"):
        factor = number(single(rf"^derate {side} (\S+) ", text, path, f"{side} derate"), path, f"{side} derate")
        if not 0.5 < factor < 1.5:
            raise ReportError(f"{path}: {side} derate {factor} is out of range")
        figures[side] = factor
    return figures


def derate_percent(reports):
    """The smallest derate applied on either side at any corner, in percent."""
    sides = []
    for figures in reports.values():
        sides += [100 * (figures["late"] - 1), 100 * (1 - figures["early"])]
    return min(sides)


def read_route_violations(log_path, drc_path):
    """The detailed router's final DRC count plus antenna net violations."""
    text = read_text(log_path)
    drc_text = read_text(drc_path)
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError(f"{log_path}: no violation count of the detailed router")
    violations = int(counts[-1])
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if markers != violations:
        raise ReportError(f"{drc_path}: {markers} markers, the router's log counts {violations}")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not antennas:
        raise ReportError(f"{log_path}: no antenna check after routing")
    return violations + int(antennas[-1])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def flow_command(flow_home, work, *targets):
    return ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_variables(flow_home, work, names):
    result = subprocess.run(flow_command(flow_home, work, "-s", *(f"print-{name}" for name in names)),
                            cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise ReportError(f"flow variables: make exited {result.returncode}\n{result.stderr}")
    values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise ReportError(f"flow variables: {', '.join(missing)} not set")
    return {name: values[name].strip() for name in names}


def run_logged(command, log_path, environment=None, cwd=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
    if result.returncode:
        with open(log_path) as log:
            tail = log.readlines()[-25:]
        raise ReportError(f"{' '.join(command[:3])} exited {result.returncode}, see {log_path}\n{''.join(tail)}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise ReportError("FLOW_HOME must name the flow folder of OpenROAD-flow-scripts")
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rc_calibration_flow.")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    print(f"run_flow: work folder {work}", file=sys.stderr)

    # A stale tree of an earlier run would let make skip steps.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder, PLATFORM, DESIGN), ignore_errors=True)

    run_logged(flow_command(flow_home, work, "finish"), os.path.join(work, "flow.log"), cwd=work)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(flow_home, work, names)
    results = variables["RESULTS_DIR"]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, name)):
            raise ReportError(f"{results}/{name}: missing after the flow")

    # One corner per session
    reports = {}
    for corner in CORNERS:
        report = os.path.join(variables["REPORTS_DIR"], f"{DESIGN}_timing_{corner}.rpt")
        environment = dict(os.environ, CORNER=corner, RESULTS_DIR=results,
                           CORNER_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"])
        run_logged([variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-exit", TIMING_TCL], report, environment, work)
        reports[corner] = read_corner_report(report, corner)

    violations = read_route_violations(os.path.join(variables["LOG_DIR"], "5_2_route.log"),
                                       os.path.join(variables["REPORTS_DIR"], "5_route_drc.rpt"))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {reports[corner]['setup']:.4f}")
    for corner in CORNERS:
        print(f"hold_slack_{corner}_ns = {reports[corner]['hold']:.4f}")
    print(f"derate_percent = {derate_percent(reports):.2f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
