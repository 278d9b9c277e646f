import shutil
from pathlib import Path

import pytest

from meas import MeasureError
from meas import flow
from meas.flow import constrained, drc_count, measure, metric_count, route_violations, slack_report, worst

CASES = Path(__file__).parent / "cases"
ROUTE = "detailedroute__route__drc_errors"


def case(name):
    return (CASES / name).read_text()


def slack_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\nfast setup {fast_setup}\nfast hold {fast_hold}\n"
            "max_slew 0\nmax_capacitance 0\nmax_fanout 0\n")


def flow_folder(root, drc="flow_route_drc.rpt", route="flow_route.json", slack="flow_slack.rpt", layout="4\n"):
    """A run folder laid out as the flow leaves it, from the case files."""
    reports = root / "reports" / flow.DESIGN
    logs = root / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / slack, reports / "7_slack.rpt")
    (reports / "7_check_setup.rpt").write_text("")
    (reports / "6_drc_count.rpt").write_text(layout)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return root


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# detailed-route report

def test_route_report_counts_each_violation():
    assert route_violations(case("flow_route_drc.rpt")) == 5


def test_empty_route_report_has_no_violation():
    assert route_violations("") == 0


def test_route_report_without_a_box_fails():
    text = "\n".join(case("flow_route_drc.rpt").splitlines()[:-1])
    with pytest.raises(MeasureError, match="5 violations with 4 boxes"):
        route_violations(text)


def test_garbled_route_report_fails():
    with pytest.raises(MeasureError, match="unexpected line"):
        route_violations("Segmentation fault\n")


# klayout drc count

def test_drc_count():
    assert drc_count("0\n") == 0
    assert drc_count("12\n") == 12


@pytest.mark.parametrize("text", ["", "\n", "3 4\n", "-1\n", "grep: no such file\n"])
def test_bad_drc_count_fails(text):
    with pytest.raises(MeasureError, match="KLayout DRC count"):
        drc_count(text)


# metrics

def test_metric_count():
    text = case("flow_route.json")
    assert metric_count(text, ROUTE, "route") == 5
    assert metric_count(text, "detailedroute__antenna__violating__nets", "route") == 2


@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__route__net": 21}', "has no"),
    ('{"detailedroute__route__drc_errors": 5', "not JSON"),
    ('{"detailedroute__route__drc_errors": "5"}', "not a number"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ('{"detailedroute__route__drc_errors": 2.5}', "not a count"),
])
def test_bad_metric_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        metric_count(text, ROUTE, "route")


# slack report

def test_slack_report_with_a_negative_slack():
    slack, electrical = slack_report(case("flow_slack.rpt"))
    assert slack[("slow", "setup")] == pytest.approx(13.4173)
    assert slack[("fast", "hold")] == pytest.approx(-0.0375)
    assert worst(slack, "slow") == pytest.approx(0.1452)
    assert worst(slack, "fast") == pytest.approx(-0.0375)
    assert electrical == {"max_slew": 1, "max_capacitance": 0, "max_fanout": 2}


@pytest.mark.parametrize("setup, hold, expected", [(0.8, 0.3, 0.3), (0.3, 0.8, 0.3), (-0.2, 0.5, -0.2)])
def test_worst_of_setup_and_hold_in_both_orders(setup, hold, expected):
    slack, _ = slack_report(slack_text(setup, hold, hold, setup))
    assert worst(slack, "slow") == pytest.approx(expected)
    assert worst(slack, "fast") == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(1.5, 0.25), (0.25, 1.5)])
def test_repeated_line_keeps_its_worst(first, second):
    text = slack_text(10, 1, 10, 1) + f"slow hold {first}\nslow hold {second}\nmax_slew 3\nmax_slew 0\n"
    slack, electrical = slack_report(text)
    assert slack[("slow", "hold")] == pytest.approx(0.25)
    assert electrical["max_slew"] == 3


@pytest.mark.parametrize("text, message", [
    ("slow setup 13.4\nslow hold 0.14\nfast setup 14.9\nmax_slew 0\nmax_capacitance 0\nmax_fanout 0\n",
     "no fast hold"),
    (slack_text(13.4, 0.14, 14.9, 0.25).replace("max_fanout 0\n", ""), "no max_fanout"),
    (slack_text(13.4, "nan", 14.9, 0.25), "no hold path is timed"),
    (slack_text(13.4, 0.14, "1000000043329398871556523614962693701632.0000", 0.25), "no setup path is timed"),
    (slack_text(13.4, 0.14, 14.9, "0.2x"), "not a number"),
    (slack_text(13.4, 0.14, 14.9, 0.25).replace("max_slew 0", "max_slew -1"), "not a count"),
    (slack_text(13.4, 0.14, 14.9, 0.25) + "typical setup 9.1\n", "unexpected line"),
    ("", "has no slow setup"),
])
def test_bad_slack_report_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        slack_report(text)


def test_incomplete_constraints_fail():
    constrained("\n")
    with pytest.raises(MeasureError, match="missing set_output_delay"):
        constrained(case("flow_check_setup.rpt"))


# the whole measurement on a run folder

def test_figures_of_a_run_folder(tmp_path, capsys):
    measure(flow_folder(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert figures["route_drc"] == 5
    assert figures["antenna_nets"] == 2
    assert figures["klayout_drc"] == 4
    assert figures["electrical"] == 3
    assert figures["violations"] == 14
    assert figures["slack_slow_ns"] == pytest.approx(0.1452)
    assert figures["slack_fast_ns"] == pytest.approx(-0.0375)
    assert figures["setup_fast_ns"] == pytest.approx(14.9492)
    assert figures["cells"] == 31
    assert figures["area_um2"] == pytest.approx(245.235)


@pytest.mark.parametrize("missing", [
    "reports/{design}/5_route_drc.rpt",
    "reports/{design}/7_slack.rpt",
    "reports/{design}/7_check_setup.rpt",
    "reports/{design}/6_drc_count.rpt",
    "logs/{design}/5_2_route.json",
    "logs/{design}/6_report.json",
])
def test_missing_report_fails(tmp_path, capsys, missing):
    folder = flow_folder(tmp_path)
    (folder / missing.format(design=flow.DESIGN)).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        measure(folder)
    assert capsys.readouterr().out == ""


def test_route_report_and_metrics_must_agree(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "reports" / flow.DESIGN / "5_route_drc.rpt").write_text("")
    with pytest.raises(MeasureError, match="lists 0 violations and the route metrics 5"):
        measure(folder)


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "SCRIPT", Path(shutil.which("false")))
    with pytest.raises(MeasureError, match="exit status 1"):
        flow.flow(tmp_path)


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        flow.bench()
