import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# TIMING SESSION

def test_slack_of_a_corner():
    slack = bench.section(case("slack.log"), "slack")
    assert bench.worst_slack(slack, "max") == pytest.approx(-1.2345)
    assert bench.worst_slack(slack, "min") == pytest.approx(0.0456)
    assert bench.worst_slack(bench.section(case("slack.log"), "underated"), "max") == pytest.approx(-0.9876)


def test_untimed_or_missing_slack_fails():
    garbled = case("slack_garbled.log")
    with pytest.raises(bench.BenchError, match="no path is timed"):
        bench.worst_slack(bench.section(garbled, "slack"), "min")
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.worst_slack(bench.section(garbled, "underated"), "max")
    with pytest.raises(bench.BenchError, match="0 worst min"):
        bench.worst_slack(["worst slack max 1.0"], "min")
    with pytest.raises(bench.BenchError, match="no section"):
        bench.section(garbled, "power")


def test_section_must_close():
    with pytest.raises(bench.BenchError, match="no end"):
        bench.section("VIGLO BEGIN slack\nworst slack max 1.0\n", "slack")
    with pytest.raises(bench.BenchError, match="twice"):
        bench.section("VIGLO BEGIN slack\nVIGLO END slack\nVIGLO BEGIN slack\nVIGLO END slack\n", "slack")


@pytest.mark.parametrize("slow, fast", [((-0.5, 0.2), (0.3, -0.1)), ((0.3, -0.1), (-0.5, 0.2))])
def test_worse_corner_in_either_order(slow, fast):
    figures = bench.slack_figures({"slow": slow, "fast": fast})
    assert list(figures) == ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                             "hold_slack_fast_ns", "setup_slack_ns", "hold_slack_ns"]
    assert figures["setup_slack_slow_ns"] == slow[0]
    assert figures["hold_slack_fast_ns"] == fast[1]
    assert figures["setup_slack_ns"] == -0.5
    assert figures["hold_slack_ns"] == -0.1


def test_unconstrained_endpoints():
    assert bench.unconstrained_endpoints(bench.section(case("slack.log"), "unconstrained")) == 3
    assert bench.unconstrained_endpoints([]) == 0
    with pytest.raises(bench.BenchError, match="3 unconstrained endpoints announced, 2 listed"):
        bench.unconstrained_endpoints(bench.section(case("slack_garbled.log"), "unconstrained"))
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.unconstrained_endpoints(["  band[0]"])


def test_parasitic_annotation():
    assert bench.unannotated_drivers(bench.section(case("slack.log"), "annotation")) == 0
    assert bench.unannotated_drivers(bench.section(case("typical.log"), "annotation")) == 2
    with pytest.raises(bench.BenchError, match="incomplete"):
        bench.unannotated_drivers(bench.section(case("slack_garbled.log"), "annotation"))


def test_derate_factors():
    assert bench.derate_factors(case("session.sdc")) == (0.95, 1.05)
    with pytest.raises(bench.BenchError, match="no early and late"):
        bench.derate_factors(case("session_no_derate.sdc"))


# TYPICAL SESSION

def test_typical_figures():
    text = case("typical.log")
    assert bench.clock_periods(bench.section(text, "clocks")) == bench.POWER_CLOCKS
    assert bench.total_power_mw(bench.section(text, "power")) == pytest.approx(13.91180)
    assert bench.design_area(bench.section(text, "area")) == (67318, 52)
    counts = bench.cell_counts(bench.section(text, "cells"))
    assert counts["Tap cell"] == 1742
    assert bench.logic_cells(counts) == 8623 - 1742
    assert bench.antenna_violations(bench.section(text, "antennas")) == 2


def test_garbled_typical_figures_fail():
    text = case("typical_garbled.log")
    assert bench.clock_periods(bench.section(text, "clocks"))["fb"] == 2.93
    with pytest.raises(bench.BenchError, match="does not add up"):
        bench.total_power_mw(bench.section(text, "power"))
    with pytest.raises(bench.BenchError, match="2 design area lines"):
        bench.design_area(bench.section(text, "area"))
    with pytest.raises(bench.BenchError, match="add up to 2354"):
        bench.cell_counts(bench.section(text, "cells"))
    with pytest.raises(bench.BenchError, match="no net and pin counts"):
        bench.antenna_violations(bench.section(text, "antennas"))
    with pytest.raises(bench.BenchError, match="no unit line"):
        bench.total_power_mw(["Total 1 2 3 6 100.0%"])
    with pytest.raises(bench.BenchError, match="unparsed clock line"):
        bench.clock_periods(["fb 10.00 0.00"])


# ROUTING DRC

def test_drc_report_and_metric():
    assert bench.drc_violations(case("5_route_drc.rpt")) == 3
    assert bench.drc_violations("") == 0
    # The route after antenna repair writes the key again; the last one is the final route.
    assert bench.drc_metric(case("5_2_route.json")) == 3


def test_garbled_drc_fails():
    with pytest.raises(bench.BenchError, match="unparsed DRC report line"):
        bench.drc_violations(case("5_route_drc_garbled.rpt"))
    truncated = "\n".join(case("5_route_drc.rpt").splitlines()[:-1])
    with pytest.raises(bench.BenchError, match="not three a violation"):
        bench.drc_violations(truncated)
    with pytest.raises(bench.BenchError, match="hold no"):
        bench.drc_metric('{"detailedroute__route__wirelength": 1000}')
    with pytest.raises(bench.BenchError, match="hold no"):
        bench.drc_metric("{")


# ACTIVITY DUMPS

def test_activity_session():
    text = case("activity.log")
    assert bench.clock_periods(bench.section(text, "clocks")) == bench.POWER_CLOCKS
    groups = bench.power_groups(bench.section(text, "power"))
    assert groups["Total"] == pytest.approx(8.484735)
    assert groups["Clock"] == pytest.approx(3.788449)
    assert groups["Sequential"] == pytest.approx(3.986554)
    assert groups["Combinational"] == pytest.approx(0.709733)
    assert bench.annotated_share(bench.section(text, "activity")) == pytest.approx(21887 / 21888)
    groups, share = bench.activity_power("fractional", text)
    assert groups["Total"] == pytest.approx(8.484735)
    assert share > bench.ANNOTATED_LEAST


def test_garbled_activity_session_fails():
    text = case("activity_garbled.log")
    with pytest.raises(bench.BenchError, match="no Clock row"):
        bench.power_groups(bench.section(text, "power"))
    with pytest.raises(bench.BenchError, match="unparsed activity annotation line"):
        bench.annotated_share(bench.section(text, "activity"))
    with pytest.raises(bench.BenchError, match="differs from SDC clock period"):
        bench.activity_power("fractional", text)
    with pytest.raises(bench.BenchError, match="no vcd and unannotated rows"):
        bench.annotated_share(["unannotated 21790"])
    with pytest.raises(bench.BenchError, match="annotated 0.45%"):
        bench.activity_power("fractional", case("activity.log").replace("vcd         21887", "vcd            98")
                             .replace("unannotated     1", "unannotated 21790"))
    with pytest.raises(bench.BenchError, match="no section activity"):
        bench.activity_power("fractional", case("typical.log"))


def test_power_groups_must_add_up():
    lines = bench.section(case("activity.log"), "power")
    short = [line.replace("3.788449e-03  44.7%", "2.788449e-03  44.7%").replace("1.656079e-03", "6.560790e-04")
             for line in lines]
    with pytest.raises(bench.BenchError, match="groups add up to"):
        bench.power_groups(short)
    with pytest.raises(bench.BenchError, match="does not add up"):
        bench.power_groups([line.replace("2.353188e-04", "3.353188e-04") for line in lines])
    with pytest.raises(bench.BenchError, match="two Clock rows"):
        bench.power_groups(lines + [line for line in lines if line.startswith("Clock")])
    with pytest.raises(bench.BenchError, match="no unit line"):
        bench.power_groups([line for line in lines if "(Watts)" not in line])


def test_dump_window():
    text = case("dump.log")
    assert bench.dump_window(text, "fractional_700_tt") == pytest.approx(6000.0)
    with pytest.raises(bench.BenchError, match="did not run to its end"):
        bench.dump_window(text, "integer_900")
    with pytest.raises(bench.BenchError, match="failed 1 of 10 checks"):
        bench.dump_window(text.replace("checks 10 failures 0", "checks 10 failures 1"), "fractional_700_tt")
    with pytest.raises(bench.BenchError, match="closed no activity dump"):
        bench.dump_window("\n".join(line for line in text.splitlines() if "activity dump" not in line),
                          "fractional_700_tt")
    with pytest.raises(bench.BenchError, match="dumped 500 REF cycles"):
        bench.dump_window(text.replace("dump of 600 REF cycles from 54490.0 ns to 60490.0",
                                       "dump of 500 REF cycles from 54490.0 ns to 59490.0"), "fractional_700_tt")
    with pytest.raises(bench.BenchError, match="differ from the RTL in 3 of 600"):
        bench.dump_window(text.replace("in 0 of 600", "in 3 of 600"), "fractional_700_tt")
    with pytest.raises(bench.BenchError, match="no comparison"):
        bench.dump_window(text.replace("in 0 of 600", "in 0 of 500"), "fractional_700_tt")
