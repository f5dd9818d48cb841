import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_report.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)

DRC_ENTRY = """violation type: Metal Spacing
\tsrcs: net:_010_
\tbbox = (46.4550, 50.1250) - (46.6600, 50.3000) on Layer Metal2
"""


def run(capsys, folder):
    status = flow_report.main(["--logs", str(folder), "--reports", str(folder)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return status, figures, captured.err


def copy_case(tmp_path, name="flow_good"):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def test_good_case(capsys):
    status, figures, _ = run(capsys, CASES / "flow_good")
    assert status == 0
    assert figures == {"setup_slack_ns": 2.4369, "hold_slack_ns": 0.2194, "violations": 0}


def test_violations_add_up(capsys, tmp_path):
    folder = copy_case(tmp_path)
    (folder / "5_route_drc.rpt").write_text(DRC_ENTRY * 2)
    metrics = json.loads((folder / "5_2_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 2
    (folder / "5_2_route.json").write_text(json.dumps(metrics))
    checks = (folder / "6_final_checks.rpt").read_text()
    (folder / "6_final_checks.rpt").write_text(checks.replace("antenna_nets 0", "antenna_nets 1")
                                                     .replace("unrouted_nets 0", "unrouted_nets 4"))
    status, figures, _ = run(capsys, folder)
    assert status == 0
    assert figures["violations"] == 7


def test_garbled_case(capsys):
    status, figures, error = run(capsys, CASES / "flow_garbled")
    assert status == 1
    assert not figures
    assert "6_final_checks.rpt:4" in error


def test_missing_case(capsys):
    status, figures, error = run(capsys, CASES / "flow_missing")
    assert status == 1
    assert not figures
    assert "6_final_checks.rpt" in error


@pytest.mark.parametrize("file, old, new, says", [
    ("6_report.json", '"finish__timing__hold__ws": 0.219356,', '"finish__timing__hold__ws": 0.2', "not JSON"),
    ("6_report.json", "0.219356", '"n/a"', "no number"),
    ("6_final_checks.rpt", "hold_slack_ns fast 0.2194", "hold_slack_ns fast nan", "cannot read"),
    ("6_final_checks.rpt", "hold_slack_ns fast 0.2194\n", "", "no hold_slack_ns at the fast corner"),
    ("6_final_checks.rpt", "antenna_nets 0", "antenna_nets -1", "cannot read"),
    ("6_final_checks.rpt", "setup_slack_ns slow 2.4369", "setup_slack_ns slow 1.9", "disagree"),
    ("5_route_drc.rpt", "", DRC_ENTRY, "lists 1"),
])
def test_damaged_file(capsys, tmp_path, file, old, new, says):
    folder = copy_case(tmp_path)
    path = folder / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1) if old else new)
    status, figures, error = run(capsys, folder)
    assert status == 1
    assert not figures
    assert says in error
