# ==============================================================================
# test_flow.py           report reading of the flow bench
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from sarmeas import flow

CASE = Path(__file__).resolve().parent / "cases" / "flow_reports"


@pytest.fixture
def logs(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "logs"))


def test_figures_of_the_case():
    assert flow.figures(CASE) == {"setup_slack_ns": 171.25, "hold_slack_ns": -0.125, "route_violations": 3}


def test_missing_key_fails(logs):
    report = json.loads((logs / "6_report.json").read_text())
    del report["finish__timing__hold__ws"]
    (logs / "6_report.json").write_text(json.dumps(report))
    with pytest.raises(flow.FlowError, match="finish__timing__hold__ws"):
        flow.figures(logs)


def test_missing_route_report_fails(logs):
    (logs / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.figures(logs)


def test_garbled_value_fails(logs):
    route = json.loads((logs / "5_2_route.json").read_text())
    route["detailedroute__route__drc_errors"] = "N/A"
    (logs / "5_2_route.json").write_text(json.dumps(route))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(logs)


def test_missing_corner_fails(logs):
    text = (logs / "6_report.log").read_text()
    (logs / "6_report.log").write_text("\n".join(line for line in text.splitlines() if "-corner fast" not in line))
    with pytest.raises(flow.FlowError, match="fast"):
        flow.figures(logs)


def test_platform_copy_of_a_library_fails(logs):
    text = (logs / "6_report.log").read_text()
    text = text.replace("/kits/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow",
                        "/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow")
    (logs / "6_report.log").write_text(text)
    with pytest.raises(flow.FlowError, match="slow"):
        flow.figures(logs)


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "SCRIPT", Path("/bin/false"))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
