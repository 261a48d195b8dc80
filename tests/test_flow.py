import shutil
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_known_slacks_at_both_corners():
    worst, totals = flow.corner_slacks(text("corners_known.rpt"))
    assert worst == {
        ("slow", "setup"): -0.215, ("slow", "hold"): 0.244,
        ("fast", "setup"): 2.983, ("fast", "hold"): 0.081,
    }
    assert totals[("slow", "setup")] == -1.732


def test_worst_is_taken_in_either_order():
    first, _ = flow.corner_slacks(text("corners_worst_first.rpt"))
    last, _ = flow.corner_slacks(text("corners_worst_last.rpt"))
    assert first == last
    assert first[("slow", "setup")] == 0.12
    assert first[("fast", "hold")] == 0.04


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_slacks(text("corners_no_fast_hold.rpt"))


def test_garbled_line_fails():
    with pytest.raises(flow.FlowError, match="line 3"):
        flow.corner_slacks(text("corners_garbled.rpt"))


def test_unknown_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text("corners_known.rpt").replace("fast hold clk ", "typical hold clk "))


def test_derate_from_the_final_sdc():
    assert flow.derate_pct(text("final_known.sdc")) == 5.0
    weaker = text("final_known.sdc").replace("-late 1.0500", "-late 1.0200")
    assert flow.derate_pct(weaker) == 2.0


def test_derate_missing_fails():
    with pytest.raises(flow.FlowError, match="late"):
        flow.derate_pct(text("final_no_late.sdc"))


def test_route_violations():
    assert flow.route_violations(text("route_drc_two.rpt"), text("route_two.log")) == 2
    assert flow.route_violations(text("route_drc_clean.rpt"), text("route_clean.log")) == 0


def test_route_report_against_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("route_drc_clean.rpt"), text("route_two.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("route_drc_two.rpt"), "")


def lay_out_run(work, corners="corners_known.rpt"):
    paths = flow.folders(work)
    for folder in paths.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route_drc_clean.rpt", paths["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / "route_clean.log", paths["logs"] / "5_2_route.log")
    shutil.copy(CASES / "final_known.sdc", paths["results"] / "6_final.sdc")
    shutil.copy(CASES / corners, paths["reports"] / "6_corners.rpt")
    shutil.copy(CASES / "finish_metrics.json", paths["logs"] / "6_report.json")
    shutil.copy(CASES / "finish_power.rpt", paths["reports"] / "6_finish.rpt")
    shutil.copy(CASES / "synth.log", paths["logs"] / "1_2_yosys.log")
    return paths


def test_figures_of_a_whole_run(tmp_path):
    paths = lay_out_run(tmp_path)
    (paths["logs"] / "5_2_route.log").write_text(text("route_clean.log") + text("route.log"))
    locked, informative = flow.figures(tmp_path)
    assert locked == {
        "route_violations": 0, "derate_pct": 5.0,
        "setup_slack_slow_ns": -0.215, "hold_slack_slow_ns": 0.244,
        "setup_slack_fast_ns": 2.983, "hold_slack_fast_ns": 0.081,
    }
    assert informative["cells"] == 24928
    assert informative["utilisation_pct"] == 57.2
    assert informative["power_slow_mw"] == 63.7
    assert informative["power_fast_mw"] == 93.0
    assert informative["time_1_2_yosys_s"] == 41.4
    assert informative["time_5_2_route_s"] == 3725.5


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "logs/5_2_route.log", "results/6_final.sdc",
                                     "reports/6_corners.rpt", "logs/6_report.json", "reports/6_finish.rpt"])
def test_missing_report_fails(tmp_path, missing):
    paths = lay_out_run(tmp_path)
    folder, name = missing.split("/")
    (paths[folder] / name).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path)


def test_power_of_a_missing_corner_fails():
    slow_only = text("finish_power.rpt").split("Corner: fast")[0]
    with pytest.raises(flow.FlowError, match="fast"):
        flow.power(slow_only)


def test_bench_exits_non_zero_without_reports(tmp_path, capsys):
    assert flow.main(["--workdir", str(tmp_path), "--reports-only"]) == 1
    assert "=" not in capsys.readouterr().out


def test_flow_make_runs_without_the_callers_job_server():
    caller = {"MAKEFLAGS": "-j3 -O --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j3", "MAKELEVEL": "1",
              "PATH": "/usr/bin", "TMPDIR": "/var/tmp"}
    env = flow.flow_environment(caller)
    assert env == {"PATH": "/usr/bin", "TMPDIR": "/tmp"}
    assert caller["MAKEFLAGS"].startswith("-j3")
