"""Report parsing of the flow bench"""

import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import flow_bench  # noqa: E402


def slack_table(groups):
    lines = ["Group                                  Slack",
             "--------------------------------------------"]
    lines += [f"{name:<38} {value:>6.2f}" for name, value in groups]
    return "\n".join(lines) + "\n\n"


def slack_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return ("corner slow max\n" + slack_table([("path delay", 18.51), ("r1", slow_setup), ("ck_b", 300.0)])
            + "corner slow min\n" + slack_table([("r1", slow_hold), ("r2", 0.5)])
            + "corner fast max\n" + slack_table([("path delay", 18.80), ("r1", fast_setup), ("ck_b", 300.0)])
            + "corner fast min\n" + slack_table([("r1", 0.9), ("r2", fast_hold)]))


def write_run(folder, slacks, route=None, finish=None, drc=""):
    reports = folder / "reports" / flow_bench.STAGE
    logs = folder / "logs" / flow_bench.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(slacks)
    (reports / "5_route_drc.rpt").write_text(drc)
    route = route if route is not None else {"detailedroute__route__drc_errors": 0,
                                             "detailedroute__antenna__violating__nets": 0}
    finish = finish if finish is not None else {"finish__timing__drv__max_slew": 0,
                                                "finish__timing__drv__max_cap": 0,
                                                "finish__timing__drv__max_fanout": 0}
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))


def test_worst_setup_is_slow_corner():
    print("worst setup at slow, worst hold at fast")
    worst = flow_bench.corner_slacks(slack_report(12.30, 0.40, 15.60, 0.12))
    assert worst[("slow", "setup")] == pytest.approx(12.30)
    assert worst[("fast", "setup")] == pytest.approx(15.60)
    assert worst[("slow", "hold")] == pytest.approx(0.40)
    assert worst[("fast", "hold")] == pytest.approx(0.12)


def test_worst_of_both_orders(tmp_path):
    print("the worst corner is picked whichever it is")
    write_run(tmp_path / "a", slack_report(12.30, 0.40, 15.60, 0.12))
    write_run(tmp_path / "b", slack_report(15.60, 0.12, 12.30, 0.40))
    for name in ("a", "b"):
        figures = flow_bench.flow_figures(str(tmp_path / name))
        assert figures["setup_slack_ns"] == pytest.approx(12.30)
        assert figures["hold_slack_ns"] == pytest.approx(0.12)


def test_negative_slack_keeps_its_sign(tmp_path):
    print("a negative slack stays negative")
    write_run(tmp_path, slack_report(-0.25, 0.40, 15.60, -0.05))
    figures = flow_bench.flow_figures(str(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)
    assert figures["setup_slack_fast_ns"] == pytest.approx(15.60)


def test_violations_add_up(tmp_path):
    print("route violations sum DRC, antenna and electrical counts")
    write_run(tmp_path, slack_report(12.3, 0.4, 15.6, 0.1),
              route={"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2},
              finish={"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
                      "finish__timing__drv__max_fanout": 1},
              drc="violation type: Short\n\tsrcs: net1 net2\n")
    figures = flow_bench.flow_figures(str(tmp_path))
    assert figures["route_violations"] == 6
    assert figures["drc_errors"] == 3
    assert figures["antenna_nets"] == 2


def test_missing_corner_fails():
    print("a report without the fast corner fails")
    text = slack_report(12.3, 0.4, 15.6, 0.1).split("corner fast max")[0]
    with pytest.raises(flow_bench.BenchError, match="fast"):
        flow_bench.corner_slacks(text)


def test_garbled_slack_fails():
    print("an unparsed slack fails")
    text = slack_report(12.3, 0.4, 15.6, 0.1).replace("0.40", "0.4O")
    with pytest.raises(flow_bench.BenchError, match="unparsed"):
        flow_bench.corner_slacks(text)


def test_empty_table_fails():
    print("a corner with no paths fails")
    text = slack_report(12.3, 0.4, 15.6, 0.1) + "corner slow min\n"
    with pytest.raises(flow_bench.BenchError):
        flow_bench.corner_slacks(text)


def test_missing_report_fails(tmp_path):
    print("a missing slack report fails")
    write_run(tmp_path, slack_report(12.3, 0.4, 15.6, 0.1))
    os.remove(tmp_path / "reports" / flow_bench.STAGE / "6_corner_slack.rpt")
    with pytest.raises(flow_bench.BenchError, match="6_corner_slack.rpt"):
        flow_bench.flow_figures(str(tmp_path))


def test_missing_metric_fails(tmp_path):
    print("a metrics file without the DRC count fails")
    write_run(tmp_path, slack_report(12.3, 0.4, 15.6, 0.1),
              route={"detailedroute__antenna__violating__nets": 0})
    with pytest.raises(flow_bench.BenchError, match="drc_errors"):
        flow_bench.flow_figures(str(tmp_path))


def test_garbled_metrics_fail(tmp_path):
    print("a truncated metrics file fails")
    write_run(tmp_path, slack_report(12.3, 0.4, 15.6, 0.1))
    path = tmp_path / "logs" / flow_bench.STAGE / "6_report.json"
    path.write_text(path.read_text()[:-5])
    with pytest.raises(flow_bench.BenchError, match="not JSON"):
        flow_bench.flow_figures(str(tmp_path))


def test_drc_report_must_match_count(tmp_path):
    print("a DRC report with violations against a zero count fails")
    write_run(tmp_path, slack_report(12.3, 0.4, 15.6, 0.1), drc="violation type: Short\n")
    with pytest.raises(flow_bench.BenchError, match="DRC report"):
        flow_bench.flow_figures(str(tmp_path))


def test_failed_flow_fails(tmp_path, monkeypatch):
    print("a flow that exits non-zero fails without figures")
    script = tmp_path / "fail.sh"
    script.write_text("echo placing\necho 'ERROR: detailed placement failed'\nexit 3\n")
    monkeypatch.setattr(flow_bench, "RUN_SCRIPT", str(script))
    with pytest.raises(flow_bench.BenchError, match=r"exited with 3 \(ERROR: detailed placement failed\)"):
        flow_bench.run_flow(str(tmp_path / "work"), 1)


def test_bench_prints_figures_or_nothing(tmp_path):
    print("the bench prints the three figures, and none when a report is missing")
    script = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "flow_bench.py")
    write_run(tmp_path / "flow", slack_report(12.3, 0.4, 15.6, 0.1))
    result = subprocess.run([sys.executable, script, "--out", str(tmp_path), "--reports-only"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "setup_slack_ns = 12.3\n" in result.stdout
    assert "hold_slack_ns = 0.1\n" in result.stdout
    assert "route_violations = 0\n" in result.stdout

    os.remove(tmp_path / "flow" / "logs" / flow_bench.STAGE / "5_2_route.json")
    result = subprocess.run([sys.executable, script, "--out", str(tmp_path), "--reports-only"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "5_2_route.json" in result.stderr
