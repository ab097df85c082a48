from pathlib import Path

import pytest

from howl import flowreport
from howl.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def path(corner, kind, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return """Startpoint: a (rising edge-triggered flip-flop clocked by refclk)
Endpoint: b (rising edge-triggered flip-flop clocked by refclk)
Path Group: refclk
Path Type: %s
Corner: %s

                           100.00   data arrival time
-----------------------------------------------------------------------------
                        %8.2f   slack (%s)

""" % (kind, corner, slack, status)


def report(slacks):
    return "".join(path(corner, kind, slack) for (corner, kind), slack in slacks.items())


# KNOWN REPORT

def test_known_report():
    text = (CASES / "flow_final_corners.rpt").read_text()
    flowreport.check_complete(text)
    flowreport.check_constraints(text)
    worst, each = flowreport.worst_slacks(text)
    assert each[("slow", "setup")] == pytest.approx(0.87431)
    assert each[("fast", "setup")] == pytest.approx(1.01853)
    assert each[("slow", "hold")] == pytest.approx(0.05304)
    assert each[("fast", "hold")] == pytest.approx(0.01837)
    assert worst == {"setup": pytest.approx(0.87431), "hold": pytest.approx(0.01837)}
    assert flowreport.power_mw(text) == pytest.approx(0.209)
    assert flowreport.cell_area(text) == pytest.approx(379.707)


def test_known_router_report():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    log = "[INFO DRT-0199]   Number of violations = 9.\n" \
          "[INFO DRT-0199]   Number of violations = 2.\n"
    assert flowreport.route_violations(drc, log) == 2
    assert flowreport.route_violations("", log.replace("= 2.", "= 0.")) == 0


# WORST OF THE CORNERS, IN BOTH ORDERS

def test_worst_setup_and_hold_in_either_corner():
    first = {("slow", "max"): 120.0, ("fast", "max"): 900.0,
             ("slow", "min"): 40.0, ("fast", "min"): 15.0}
    second = {("slow", "max"): 900.0, ("fast", "max"): 120.0,
              ("slow", "min"): 15.0, ("fast", "min"): 40.0}
    for slacks in (first, second):
        worst, _ = flowreport.worst_slacks(report(slacks))
        assert worst["setup"] == pytest.approx(0.120)
        assert worst["hold"] == pytest.approx(0.015)


def test_setup_and_hold_are_not_swapped():
    slacks = {("slow", "max"): 500.0, ("fast", "max"): 700.0,
              ("slow", "min"): 30.0, ("fast", "min"): 60.0}
    worst, each = flowreport.worst_slacks(report(slacks))
    assert worst == {"setup": pytest.approx(0.5), "hold": pytest.approx(0.03)}
    assert each[("fast", "setup")] == pytest.approx(0.7)


def test_negative_slack_is_kept_in_ns():
    slacks = {("slow", "max"): -250.5, ("fast", "max"): 10.0,
              ("slow", "min"): 5.0, ("fast", "min"): -3.0}
    worst, _ = flowreport.worst_slacks(report(slacks))
    assert worst == {"setup": pytest.approx(-0.2505), "hold": pytest.approx(-0.003)}


def test_worst_of_several_paths_at_one_corner():
    text = report({("slow", "max"): 300.0, ("fast", "max"): 400.0,
                   ("slow", "min"): 30.0, ("fast", "min"): 40.0})
    text += path("slow", "max", 200.0) + path("fast", "min", 35.0)
    worst, each = flowreport.worst_slacks(text)
    assert each[("slow", "setup")] == pytest.approx(0.2)
    assert worst["hold"] == pytest.approx(0.03)


def test_router_count_in_either_order():
    drc = "  violation type: Short\n    srcs: net1 net2\n" \
          "    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n"
    rising = "[INFO DRT-0199]   Number of violations = 0.\n" \
             "[INFO DRT-0199]   Number of violations = 1.\n"
    falling = "[INFO DRT-0199]   Number of violations = 5.\n" \
              "[INFO DRT-0199]   Number of violations = 1.\n"
    assert flowreport.route_violations(drc, rising) == 1
    assert flowreport.route_violations(drc, falling) == 1


# MISSING OR GARBLED REPORTS

def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flowreport.read_text(tmp_path / "final_corners.rpt")


def test_missing_corner_fails():
    text = report({("slow", "max"): 300.0, ("slow", "min"): 30.0, ("fast", "max"): 400.0})
    with pytest.raises(MeasurementError):
        flowreport.worst_slacks(text)


def test_report_without_paths_fails():
    with pytest.raises(MeasurementError):
        flowreport.worst_slacks("No paths found.\n")


def test_path_without_slack_fails():
    text = report({("slow", "max"): 300.0, ("fast", "max"): 400.0,
                   ("slow", "min"): 30.0, ("fast", "min"): 40.0})
    with pytest.raises(MeasurementError):
        flowreport.worst_slacks(text.replace("   slack (MET)", "", 1))


def test_slack_marked_against_its_sign_fails():
    text = report({("slow", "max"): 300.0, ("fast", "max"): 400.0,
                   ("slow", "min"): 30.0, ("fast", "min"): 40.0})
    with pytest.raises(MeasurementError):
        flowreport.worst_slacks(text.replace("slack (MET)", "slack (VIOLATED)", 1))


def test_truncated_report_fails():
    text = (CASES / "flow_final_corners.rpt").read_text()
    with pytest.raises(MeasurementError):
        flowreport.check_complete(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        flowreport.cell_area(text[: len(text) // 2])


def test_garbled_power_fails():
    text = (CASES / "flow_final_corners.rpt").read_text()
    with pytest.raises(MeasurementError):
        flowreport.power_mw(text.replace("Corner: typical", "Corner: slow"))
    with pytest.raises(MeasurementError):
        flowreport.power_mw(text.replace("Total  ", "Sum    "))


def test_router_report_and_log_that_disagree_fail():
    drc = "  violation type: Short\n    srcs: net1 net2\n"
    with pytest.raises(MeasurementError):
        flowreport.route_violations(drc, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(MeasurementError):
        flowreport.route_violations("", "routing stopped\n")
    with pytest.raises(MeasurementError):
        flowreport.route_violations("Segmentation fault\n",
                                    "[INFO DRT-0199]   Number of violations = 0.\n")


def test_incomplete_constraints_fail():
    with pytest.raises(MeasurementError):
        flowreport.check_constraints("Warning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(MeasurementError):
        flowreport.check_constraints("Warning: There are 10 input ports missing set_input_delay.\n"
                                     "  count[0]\n")
