# =============================================================================
# test_flow_figures.py  Figures read from the sequencer flow's reports
# =============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 30.1, 41.3 ) - ( 30.3, 41.5 ) on Layer Metal2
"""


def flow_run(work, violations=0, setup=0.1234, hold=0.5, text_setup="0.12",
             address_slow=0.3, address_fast=0.05):
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * violations)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                    "finish__timing__hold__ws": hold}))
    (reports / "6_finish.rpt").write_text(f"finish report_worst_slack\nworst slack max {text_setup}\n")
    (reports / "address_check.rpt").write_text(
        f"address_slack_slow_ns = {address_slow:.4f}\naddress_margin_slow_ns = 0.4\n"
        f"address_slack_fast_ns = {address_fast:.4f}\naddress_margin_fast_ns = 0.3\n")
    return reports, logs


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def test_clean_run(tmp_path):
    flow_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 0.0500",
                                          "hold_slack_ns = 0.5000",
                                          "register_setup_slack_ns = 0.1234",
                                          "address_slack_slow_ns = 0.3000",
                                          "address_slack_fast_ns = 0.0500"]


@pytest.mark.parametrize("slow, fast, worst", [(-0.12, 0.3, -0.12), (0.3, -0.12, -0.12),
                                                (0.2, 0.25, 0.1234)])
def test_worst_setup_of_registers_and_address(tmp_path, slow, fast, worst):
    flow_run(tmp_path, address_slow=slow, address_fast=fast)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"setup_slack_ns = {worst:.4f}" in result.stdout


def test_violations_counted(tmp_path):
    flow_run(tmp_path, violations=3, setup=-0.2014, text_setup="-0.20")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "route_violations = 3" in result.stdout
    assert "setup_slack_ns = -0.2014" in result.stdout


@pytest.mark.parametrize("damage", ["no_drc", "no_finish_json", "no_hold", "no_text", "disagree",
                                    "no_address", "address_corner_missing",
                                    "address_garbled"])
def test_broken_reports_fail(tmp_path, damage):
    reports, logs = flow_run(tmp_path)
    if damage == "no_drc":
        (reports / "5_route_drc.rpt").unlink()
    elif damage == "no_finish_json":
        (logs / "6_report.json").write_text("{")
    elif damage == "no_hold":
        (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 0.1}))
    elif damage == "no_text":
        (reports / "6_finish.rpt").write_text("finish report_worst_slack\n")
    elif damage == "disagree":
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    elif damage == "no_address":
        (reports / "address_check.rpt").unlink()
    elif damage == "address_corner_missing":
        (reports / "address_check.rpt").write_text("address_slack_slow_ns = 0.3000\n")
    elif damage == "address_garbled":
        (reports / "address_check.rpt").write_text("address_slack_slow_ns = 0.3000\n"
                                                   "address_slack_fast_ns = n/a\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
