import re
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_corner_slack.rpt").read_text()


def blocks(report):
    return re.split(r"^(?=Startpoint: )", report, flags=re.M)[1:]


def swap_corners(report):
    return report.replace("Corner: slow", "Corner: @").replace("Corner: fast", "Corner: slow").replace(
        "Corner: @", "Corner: fast")


def test_worst_slack_by_corner():
    worst = flow.worst_slacks(REPORT)
    assert worst == {("slow", "max"): 28.4011, ("slow", "min"): 0.2009,
                     ("fast", "max"): 29.8448, ("fast", "min"): 0.1622}


def test_worst_picked_in_either_order():
    for report in (REPORT, "".join(reversed(blocks(REPORT)))):
        worst = flow.worst_slacks(report)
        assert worst[("slow", "min")] == 0.2009
        assert worst[("fast", "min")] == 0.1622

    swapped = flow.worst_slacks(swap_corners(REPORT))
    assert swapped[("slow", "max")] == 29.8448 and swapped[("fast", "max")] == 28.4011
    assert swapped[("slow", "min")] == 0.1622 and swapped[("fast", "min")] == 0.2009


def test_negative_slack_keeps_its_sign():
    report = REPORT.replace("0.1622   slack (MET)", "-0.1622   slack (VIOLATED)")
    assert flow.worst_slacks(report)[("fast", "min")] == -0.1622


def test_missing_corner_fails():
    slow_only = "".join(block for block in blocks(REPORT) if "Corner: slow" in block)
    with pytest.raises(ValueError, match="fast max, fast min"):
        flow.worst_slacks(slow_only)
    with pytest.raises(ValueError, match="no path"):
        flow.worst_slacks("")


def test_truncated_or_garbled_report_fails():
    with pytest.raises(ValueError, match="no single type, corner and slack"):
        flow.worst_slacks(REPORT[: REPORT.rindex("slack (MET)") - 20])
    with pytest.raises(ValueError, match="marked MET"):
        flow.worst_slacks(REPORT.replace("0.1622   slack (MET)", "-0.1622   slack (MET)"))
    with pytest.raises(ValueError, match="not one of"):
        flow.worst_slacks(REPORT.replace("Corner: fast", "Corner: typical"))
    with pytest.raises(ValueError, match="before the first path"):
        flow.worst_slacks("No paths found.\n" + REPORT)


def test_unconstrained_endpoint_fails():
    flow.unconstrained("")
    with pytest.raises(ValueError, match="unconstrained"):
        flow.unconstrained("Warning: There is 1 unconstrained endpoint.\n  q[5]\n")


def test_derate_of_routed_sdc():
    flow.check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(ValueError, match="under 5%"):
        flow.check_derate("set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n")
    with pytest.raises(ValueError, match="no late derate"):
        flow.check_derate("set_timing_derate -early 0.9500\n")


def test_route_violations():
    assert flow.route_violations((CASES / "flow_route.log").read_text(), "") == 0
    stopped = (CASES / "flow_route_stopped.log").read_text()
    assert flow.route_violations(stopped, (CASES / "flow_route_stopped_drc.rpt").read_text()) == 3


def test_route_report_that_disagrees_or_is_cut_fails():
    log = (CASES / "flow_route.log").read_text()
    stopped = (CASES / "flow_route_stopped.log").read_text()
    with pytest.raises(ValueError, match="0 markers where the route log counts 3"):
        flow.route_violations(stopped, "")
    with pytest.raises(ValueError, match="did not complete"):
        flow.route_violations(log[: log.index("[INFO DRT-0198]")], "")
    with pytest.raises(ValueError, match="no antenna check"):
        flow.route_violations(log[: log.index("[INFO ANT-0002]")], "")


def test_hold_only_report():
    holds = "".join(block for block in blocks(REPORT) if "Path Type: min" in block)
    assert flow.worst_slacks(holds, kinds=("min",)) == {("slow", "min"): 0.2009, ("fast", "min"): 0.1622}
    with pytest.raises(ValueError, match="a max path"):
        flow.worst_slacks(REPORT, kinds=("min",))
