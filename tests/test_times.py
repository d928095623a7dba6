import json
import subprocess
import sys
from pathlib import Path

import pytest

from unacyc import times

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REPORT = CASES / "signoff_report.json"


def reordered(folder, reverse):
    """The report case with its checks in the given order."""
    report = json.loads(REPORT.read_text())
    names = sorted(report["checks"], reverse=reverse)
    report["checks"] = {name: report["checks"][name] for name in names}
    path = folder / f"report_{'reversed' if reverse else 'sorted'}.json"
    path.write_text(json.dumps(report))
    return path


def test_checks_slowest_first():
    assert times.read(REPORT) == [("spec", "open", 564.2), ("drc", "pass", 9.0), ("lvs", "pass", 1.7)]


@pytest.mark.parametrize("reverse", [False, True])
def test_order_of_the_report_does_not_matter(tmp_path, reverse):
    assert [name for name, _, _ in times.read(reordered(tmp_path, reverse))] == ["spec", "drc", "lvs"]


def test_equal_times_by_name(tmp_path):
    report = json.loads(REPORT.read_text())
    for result in report["checks"].values():
        result["seconds"] = 2
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    assert [name for name, _, _ in times.read(path)] == ["drc", "lvs", "spec"]


def test_text_names_each_check():
    shown = times.text(REPORT).splitlines()
    assert shown[1:] == ["check spec    564.2 s  open", "check drc       9.0 s  pass", "check lvs       1.7 s  pass"]


@pytest.mark.parametrize("case, message", [
    ("signoff_report_missing.json", "file not found"),
    ("signoff_report_garbled.json", "not a sign-off report"),
    ("signoff_report_no_time.json", "check lvs has no time"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(times.ReportError, match=message):
        times.read(CASES / case)


@pytest.mark.parametrize("checks, message", [
    ({}, "holds no checks"),
    ([], "holds no checks"),
    ({"drc": {"status": "pass", "seconds": "9"}}, "check drc has no time"),
    ({"drc": {"status": "pass", "seconds": True}}, "check drc has no time"),
    ({"drc": {"status": "pass", "seconds": -0.1}}, "check drc has no time"),
    ({"drc": {"seconds": 9.0}}, "check drc has no status"),
    ({"drc": 9.0}, "check drc has no time"),
])
def test_checks_without_a_time_or_status_fail(tmp_path, checks, message):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    with pytest.raises(times.ReportError, match=message):
        times.read(path)


def run(*args):
    return subprocess.run([sys.executable, "-m", "unacyc.times", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def test_command_prints_the_times():
    completed = run(str(REPORT))
    assert completed.returncode == 0, completed.stderr
    assert "check spec    564.2 s  open" in completed.stdout


def test_command_fails_on_a_bad_report():
    completed = run(str(CASES / "signoff_report_no_time.json"))
    assert completed.returncode == 1 and "check lvs has no time" in completed.stderr and completed.stdout == ""
    assert run().returncode == 2
