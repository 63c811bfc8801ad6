# ============================================================================
# test_flow_report.py  Slack, derate and violation readers of the flow
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))

from run_flow import ReportError, derate_percent, read_corner_report, read_route_violations

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SLOW = os.path.join(CASES, "rc_calibration_timing_slow.rpt")
FAST = os.path.join(CASES, "rc_calibration_timing_fast.rpt")

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 36 violations.
[INFO DRT-0199]   Number of violations = 36.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found {antennas} net violations.
[INFO ANT-0001] Found {antennas} pin violations.
"""

MARKER = """\
violation type: Metal Spacing
\tsrcs: net:net8
\tbbox = (40.6950, 24.5050) - (40.9000, 24.6800) on Layer Metal2
"""


def altered(tmp_path, source, old, new):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "altered.rpt"
    path.write_text(text.replace(old, new))
    return str(path)


def route_files(tmp_path, last, antennas, markers):
    log = tmp_path / "5_2_route.log"
    drc = tmp_path / "5_route_drc.rpt"
    log.write_text(ROUTE_LOG.format(last=last, antennas=antennas))
    drc.write_text(MARKER * markers)
    return str(log), str(drc)


# ----------------------------------------------------------------------------
# Corner reports
# ----------------------------------------------------------------------------
def test_slacks_of_the_slow_corner():
    figures = read_corner_report(SLOW, "slow")
    assert figures["setup"] == pytest.approx(9.7153, abs=1e-6)
    assert figures["hold"] == pytest.approx(0.3354, abs=1e-6)
    assert figures["late"] == pytest.approx(1.05, abs=1e-4)
    assert figures["early"] == pytest.approx(0.95, abs=1e-4)


def test_slacks_of_the_fast_corner():
    figures = read_corner_report(FAST, "fast")
    assert figures["setup"] == pytest.approx(9.8854, abs=1e-6)
    assert figures["hold"] == pytest.approx(0.1130, abs=1e-6)


def test_negative_slack_keeps_its_sign(tmp_path):
    path = altered(tmp_path, SLOW, "worst slack min 0.3354", "worst slack min -0.3354")
    assert read_corner_report(path, "slow")["hold"] == pytest.approx(-0.3354, abs=1e-6)


def test_swapped_reports_fail():
    with pytest.raises(ReportError, match="corner fast, expected slow"):
        read_corner_report(FAST, "slow")
    with pytest.raises(ReportError, match="corner slow, expected fast"):
        read_corner_report(SLOW, "fast")


def test_header_that_disagrees_with_the_liberty_fails(tmp_path):
    path = altered(tmp_path, FAST, "corner fast", "corner slow")
    with pytest.raises(ReportError, match="Liberty of corners"):
        read_corner_report(path, "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_corner_report(str(tmp_path / "none.rpt"), "slow")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 9.7153", "worst slack max INF", "nothing was timed"),
    ("worst slack max 9.7153", "worst slack max 9,7153", "not a number"),
    ("worst slack min 0.3354\n", "", "0 lines of hold slack"),
    ("worst slack min 0.3354\n", "worst slack min 0.3354\nworst slack min 0.1000\n", "2 lines of hold slack"),
    ("derate late 1.05000", "derate late", "not a number"),
    ("derate early 0.95001", "derate early 9.5001", "out of range"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    path = altered(tmp_path, SLOW, old, new)
    with pytest.raises(ReportError, match=message):
        read_corner_report(path, "slow")


def test_derate_is_the_smallest_side():
    reports = {"slow": read_corner_report(SLOW, "slow"), "fast": read_corner_report(FAST, "fast")}
    assert derate_percent(reports) == pytest.approx(5.0, abs=0.01)
    reports["fast"]["early"] = 1.0
    assert derate_percent(reports) == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
def test_clean_route_counts_zero(tmp_path):
    assert read_route_violations(*route_files(tmp_path, last=0, antennas=0, markers=0)) == 0


def test_last_iteration_and_antennas_add_up(tmp_path):
    assert read_route_violations(*route_files(tmp_path, last=2, antennas=1, markers=2)) == 3


def test_marker_count_must_match_the_log(tmp_path):
    with pytest.raises(ReportError, match="1 markers"):
        read_route_violations(*route_files(tmp_path, last=2, antennas=0, markers=1))


def test_unfinished_route_fails(tmp_path):
    log, drc = route_files(tmp_path, last=0, antennas=0, markers=0)
    with open(log) as handle:
        text = handle.read()
    with open(log, "w") as handle:
        handle.write(text.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(ReportError, match="did not complete"):
        read_route_violations(log, drc)


def test_missing_drc_report_fails(tmp_path):
    log, drc = route_files(tmp_path, last=0, antennas=0, markers=0)
    os.remove(drc)
    with pytest.raises(ReportError, match="missing"):
        read_route_violations(log, drc)
