import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "make_stub.py"
SPEC = ROOT / "specs" / "rsd6_sg13g2.toml"


@pytest.fixture
def project(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    spec = tmp_path / "spec.toml"
    shutil.copyfile(SPEC, spec)
    out = tmp_path / "out"

    def make():
        log = out / "steps.txt"
        log.unlink(missing_ok=True)
        result = subprocess.run(
            ["make", "-C", str(ROOT), "--no-print-directory", "build", f"OUT={out}", f"SPEC={spec}",
             f"PYTHON={sys.executable} {STUB}"], capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        return log.read_text().split() if log.is_file() else []
    return spec, make


def age(path, seconds=3600):
    then = time.time() - seconds
    os.utime(path, (then, then))


def test_first_build_runs_every_step(project):
    _, make = project
    assert make() == ["tables", "size", "netlist", "layout", "check"]
    assert make() == []


def test_newer_spec_with_the_same_content_rebuilds_nothing(project):
    spec, make = project
    make()
    spec.write_text(spec.read_text())
    assert make() == []


def test_changed_spec_rebuilds_even_when_older(project):
    spec, make = project
    make()
    spec.write_text(spec.read_text().replace("clock_hz = 10e6", "clock_hz = 12e6"))
    age(spec)
    assert make() == ["size", "netlist", "layout", "check"]
