from pathlib import Path

import pytest

from datpipe import flow
from datpipe.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def report(name):
    return flow.read(CASES / name)


def test_slacks_of_one_corner():
    slow = report("flow_timing_slow.txt")
    assert flow.worst_slack(slow, "max") == pytest.approx(36.9472)
    assert flow.worst_slack(slow, "min") == pytest.approx(0.2821)


def test_worst_corner_in_either_order():
    slow = report("flow_timing_slow.txt")
    fast = report("flow_timing_fast.txt")
    for corners in (("slow", "fast"), ("fast", "slow")):
        texts = {"slow": slow, "fast": fast}
        setup = {corner: flow.worst_slack(texts[corner], "max") for corner in corners}
        hold = {corner: flow.worst_slack(texts[corner], "min") for corner in corners}
        assert flow.worst(setup) == (pytest.approx(36.9472), "slow")
        assert flow.worst(hold) == (pytest.approx(0.1123), "fast")


def test_negative_slack_keeps_its_sign():
    negative = report("flow_timing_negative.txt")
    assert flow.worst_slack(negative, "min") == pytest.approx(-0.0377)
    hold = {"slow": flow.worst_slack(report("flow_timing_slow.txt"), "min"), "fast": flow.worst_slack(negative, "min")}
    assert flow.worst(hold)[0] < 0


def test_missing_report_fails():
    with pytest.raises(MeasureError):
        flow.read(CASES / "flow_timing_absent.txt")
    # a session that stopped before its last lines
    cut = report("flow_timing_slow.txt").split("worst slack")[0]
    with pytest.raises(MeasureError):
        flow.worst_slack(cut, "max")
    with pytest.raises(MeasureError):
        flow.worst({})


def test_garbled_report_fails():
    garbled = report("flow_timing_garbled.txt")
    assert flow.worst_slack(garbled, "max") == pytest.approx(37.5912)
    with pytest.raises(MeasureError):
        flow.worst_slack(garbled, "min")
    with pytest.raises(MeasureError):
        flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(MeasureError):
        flow.worst_slack(report("flow_timing_slow.txt") * 2, "max")


def test_route_counts():
    table = flow.metrics(report("flow_route.json"), "flow_route.json")
    assert flow.route_violations(table) == 0
    assert flow.antenna_violations(table) == 0
    table.update({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__pins": 2})
    assert flow.route_violations(table) == 3
    assert flow.antenna_violations(table) == 2


def test_route_report_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        flow.metrics(report("flow_route_garbled.json"), "flow_route_garbled.json")
    table = flow.metrics(report("flow_route.json"), "flow_route.json")
    del table["detailedroute__route__drc_errors"]
    with pytest.raises(MeasureError):
        flow.route_violations(table)
    for value in (-1, 2.5, "0", None):
        table["detailedroute__route__drc_errors"] = value
        with pytest.raises(MeasureError):
            flow.route_violations(table)


def test_power_of_each_corner():
    text = report("flow_finish_power.txt")
    assert flow.corner_power(text, "slow") == pytest.approx(175.0)
    assert flow.corner_power(text, "fast") == pytest.approx(267.0)
    with pytest.raises(MeasureError):
        flow.corner_power(text, "typical")
    with pytest.raises(MeasureError):
        flow.corner_power(text.replace("Total                  1.24e-04", "Total"), "slow")
    with pytest.raises(MeasureError):
        flow.corner_power(text.split("finish report_power")[0], "slow")


def test_total_power_of_a_plain_report():
    table = ("Group                  Internal  Switching    Leakage      Total\n"
             "                          Power      Power      Power      Power (Watts)\n"
             "----------------------------------------------------------------\n"
             "Sequential             4.00e-05   2.00e-06   1.00e-07   4.21e-05  60.1%\n"
             "----------------------------------------------------------------\n"
             "Total                  5.00e-05   2.00e-05   1.00e-07   7.01e-05 100.0%\n")
    assert flow.total_power(table) == pytest.approx(70.1)
    with pytest.raises(MeasureError):
        flow.total_power(table.replace("Total  ", "Sum    "))
    with pytest.raises(MeasureError):
        flow.total_power(table.replace("7.01e-05", "seventy"))


# POWER WITH SIMULATED ACTIVITY
SESSION_SECTIONS = ("default activity", "annotation", "simulated activity", "end")


def test_power_session_figures():
    parts = flow.sections(report("flow_power_session.txt"), SESSION_SECTIONS)
    assert flow.total_power(parts["default activity"]) == pytest.approx(175.8152)
    assert flow.total_power(parts["simulated activity"]) == pytest.approx(84.04141)
    assert flow.annotated_pct(parts["annotation"]) == pytest.approx(100.0)
    simulated = parts["simulated activity"]
    assert flow.group_power(simulated, "Sequential") == pytest.approx(14.00673)
    assert flow.group_power(simulated, "Clock") == pytest.approx(26.04634)
    assert flow.group_power(simulated, "Combinational") == pytest.approx(43.98833)


def test_annotated_share_counts_every_origin():
    assert flow.annotated_pct("vcd 95\nunannotated 5\n") == pytest.approx(95.0)
    assert flow.annotated_pct("unannotated 30\nvcd 10\n") == pytest.approx(25.0)
    assert flow.annotated_pct("vcd 80\nuser 10\nunannotated 10\n") == pytest.approx(80.0)


def test_garbled_power_session_fails():
    parts = flow.sections(report("flow_power_session_garbled.txt"), SESSION_SECTIONS)
    with pytest.raises(MeasureError):
        flow.annotated_pct(parts["annotation"])
    for text in ("vcd 10\n", "unannotated 10\n", "vcd 0\nunannotated 0\n", "vcd 10 pins\nunannotated 0\n",
                 "vcd 5\nvcd 5\nunannotated 0\n"):
        with pytest.raises(MeasureError):
            flow.annotated_pct(text)
    with pytest.raises(MeasureError):
        flow.group_power(parts["simulated activity"], "Register")
    with pytest.raises(MeasureError):
        flow.group_power(parts["simulated activity"].replace("1.400673e-05", "n/a"), "Sequential")


def test_missing_power_section_fails():
    with pytest.raises(MeasureError):
        flow.sections(report("flow_power_session_missing.txt"), SESSION_SECTIONS)
    doubled = report("flow_power_session.txt") + "=== end\n"
    with pytest.raises(MeasureError):
        flow.sections(doubled, SESSION_SECTIONS)


def test_power_bench_trace():
    traces, reads = flow.power_trace(report("flow_power_bench.txt"))
    assert len(traces) == 5 and reads == 1
    assert flow.same_trace(traces, traces) is None
    moved = traces[:3] + [traces[3].replace(" 8 1 0", " 9 1 0")] + traces[4:]
    assert flow.same_trace(traces, moved) == "3"
    assert flow.same_trace(moved, traces) == "3"
    with pytest.raises(MeasureError):
        flow.same_trace(traces, traces[:4])


def test_bad_power_bench_fails():
    text = report("flow_power_bench.txt")
    for bad in (text.replace("failures=0", "failures=2"), text.replace("RESULT", "DONE"),
                text.replace("crossings=5", "crossings=6"), text.replace("reads=1", "reads=0"),
                text.replace("window_ns=480.750", "window_ns=?"), text + text.splitlines()[-1] + "\n"):
        with pytest.raises(MeasureError):
            flow.power_trace(bad)
