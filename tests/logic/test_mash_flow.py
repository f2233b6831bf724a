"""Reading the flow's routing report and the timing runs' logs."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mash_flow  # noqa: E402

TIMING_LOG = """OpenROAD
check_setup begin
check_setup end
Startpoint: ...
result reference t[2]$_DFF_P_/CLK
result t_bits 64
result setup 0.0983
result hold -0.0125
result t_window 0.182
result done
"""

VIOLATION = """  violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
"""


# timing

SYNCHRONIZER = "Warning: There is 1 unconstrained endpoint.\n  dwa_meta$_DFF_P_/D\n"


@pytest.mark.parametrize("log", [
    TIMING_LOG,
    TIMING_LOG.replace("check_setup end", SYNCHRONIZER + "check_setup end"),
])
def test_timing_is_read(log):
    figures = mash_flow.read_timing("slow", log)
    assert figures["setup"] == pytest.approx(0.0983)
    assert figures["hold"] == pytest.approx(-0.0125)
    assert figures["t_window"] == pytest.approx(0.182)


@pytest.mark.parametrize("broken", [
    TIMING_LOG.replace("result done\n", ""),
    TIMING_LOG.replace("result setup 0.0983", "result setup INF"),
    TIMING_LOG.replace("result setup 0.0983", "result setup 1e+30"),
    TIMING_LOG.replace("result hold -0.0125\n", ""),
    TIMING_LOG.replace("result t_bits 64", "result t_bits 63"),
    TIMING_LOG.replace("check_setup end", "Warning: There are 3 unconstrained endpoints.\ncheck_setup end"),
    TIMING_LOG.replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\n"
                       "  word_q[3]$_DFF_P_/D\ncheck_setup end"),
    TIMING_LOG.replace("check_setup end", "Warning: There are 2 unconstrained endpoints.\n"
                       "  dwa_meta$_DFF_P_/D\n  word_q[3]$_DFF_P_/D\ncheck_setup end"),
    TIMING_LOG.replace("check_setup end",
                       SYNCHRONIZER + "Warning: There is 1 clock loop.\ncheck_setup end"),
    TIMING_LOG.replace("check_setup begin\ncheck_setup end\n", ""),
    TIMING_LOG + "result setup 0.5\n",
    "",
])
def test_broken_timing_log_fails(broken):
    with pytest.raises(mash_flow.BenchError):
        mash_flow.read_timing("slow", broken)


@pytest.mark.parametrize("slow, fast, worst", [
    ((0.10, 0.20), (0.50, 0.05), 0.05),
    ((0.05, 0.20), (0.50, 0.10), 0.05),
    ((0.30, -0.02), (-0.07, 0.40), -0.07),
    ((-0.07, 0.40), (0.30, -0.02), -0.07),
])
def test_worst_slack_in_either_order(slow, fast, worst):
    corners = {"slow": {"setup": slow[0], "hold": slow[1]},
               "fast": {"setup": fast[0], "hold": fast[1]}}
    assert mash_flow.worst_slack(corners) == pytest.approx(worst)


# routing

def routed(tmp_path, report, logged, in_metrics):
    flow = mash_flow.Flow(tmp_path)
    for folder in (flow.logs, flow.reports):
        folder.mkdir(parents=True, exist_ok=True)
    (flow.reports / "5_route_drc.rpt").write_text(report)
    (flow.logs / "5_2_route.log").write_text(
        f"[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = {logged}.\n")
    (flow.logs / "5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors": in_metrics}))
    return flow


def test_clean_route_reads_zero(tmp_path):
    assert mash_flow.route_violations(routed(tmp_path, "", 0, 0)) == 0


def test_violations_are_counted(tmp_path):
    assert mash_flow.route_violations(routed(tmp_path, VIOLATION * 2, 2, 2)) == 2


@pytest.mark.parametrize("report, logged, in_metrics", [
    (VIOLATION * 2, 0, 0),
    ("", 3, 3),
    (VIOLATION, 1, 0),
    ("garbled\n", 0, 0),
])
def test_disagreeing_counts_fail(tmp_path, report, logged, in_metrics):
    with pytest.raises(mash_flow.BenchError):
        mash_flow.route_violations(routed(tmp_path, report, logged, in_metrics))


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "logs/5_2_route.log",
                                     "logs/5_2_route.json"])
def test_missing_report_fails(tmp_path, missing):
    flow = routed(tmp_path, "", 0, 0)
    folder, name = missing.split("/")
    (getattr(flow, folder) / name).unlink()
    with pytest.raises(mash_flow.BenchError):
        mash_flow.route_violations(flow)


# cell area

def finished(tmp_path, in_metrics, report):
    flow = mash_flow.Flow(tmp_path)
    flow.logs.mkdir(parents=True, exist_ok=True)
    (flow.logs / "6_report.json").write_text(
        json.dumps({"finish__design__instance__area__stdcell": in_metrics,
                    "finish__design__instance__area__class:fill_cell": 17663.2}))
    (flow.logs / "6_report.log").write_text(f"finish report_design_area\n{report}\n")
    return flow


def test_area_is_read(tmp_path):
    flow = finished(tmp_path, 20090.9, "Design area 20091 um^2 53% utilization.")
    assert mash_flow.cell_area(flow) == pytest.approx(20090.9)


@pytest.mark.parametrize("in_metrics, report", [
    (20090.9, "Design area 40182 um^2 53% utilization."),
    (10045.5, "Design area 20091 um^2 53% utilization."),
    (20090.9, "Design area 20091 um^2 53% utilization.\nDesign area 20091 um^2 53% utilization."),
    (20090.9, "no area here"),
    ("ERR", "Design area 20091 um^2 53% utilization."),
    (None, "Design area 20091 um^2 53% utilization."),
    (0, "Design area 0 um^2 0% utilization."),
])
def test_bad_area_fails(tmp_path, in_metrics, report):
    with pytest.raises(mash_flow.BenchError):
        mash_flow.cell_area(finished(tmp_path, in_metrics, report))


@pytest.mark.parametrize("missing", ["6_report.json", "6_report.log"])
def test_missing_area_report_fails(tmp_path, missing):
    flow = finished(tmp_path, 20090.9, "Design area 20091 um^2 53% utilization.")
    (flow.logs / missing).unlink()
    with pytest.raises(mash_flow.BenchError):
        mash_flow.cell_area(flow)
