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
# Under `make test` the outer make passes its variables down through the environment and MAKEFLAGS,
# so the make of a test starts without them.
ENV = {name: value for name, value in os.environ.items()
       if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTHON", "SPEC", "OUT", "JOBS", "WORKERS", "SIGNOFF")}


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
             f"PYTHON={sys.executable} {STUB}"], capture_output=True, text=True, timeout=60, env=ENV)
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


# COMMANDS OF THE TEST AND SIGN-OFF TARGETS
def dry_run(folder, *args):
    """The commands that make would run in folder with the project's Makefile, none of them run."""
    result = subprocess.run(["make", "-n", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-C", str(folder),
                             *args], capture_output=True, text=True, timeout=60, env=ENV)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_pytest_and_signoff_take_every_core(tmp_path):
    cores = len(os.sched_getaffinity(0))
    assert f"-m pytest -q -n {cores}\n" in dry_run(tmp_path, "pytest")
    assert f" -j {cores} " in dry_run(ROOT, "signoff", f"OUT={tmp_path}", "SIGNOFF=signoff-stub")
    assert "-m pytest -q -n 3\n" in dry_run(tmp_path, "pytest", "JOBS=3")


def test_python_is_the_venv_when_there_is_one(tmp_path):
    assert dry_run(tmp_path, "pytest").startswith("python3 -m pytest")
    venv = tmp_path / "build" / "venv" / "bin"
    venv.mkdir(parents=True)
    (venv / "python").write_text("")
    assert dry_run(tmp_path, "pytest").startswith("build/venv/bin/python -m pytest")
    assert dry_run(tmp_path, "pytest", "PYTHON=python3.11").startswith("python3.11 -m pytest")


def test_reports_stay_beside_their_build(tmp_path):
    out = tmp_path / "other"
    commands = dry_run(ROOT, "signoff", f"OUT={out}", "SIGNOFF=signoff-stub")
    assert f"signoff-stub run signoff/rsd_cell.toml -D build={out} --out {out}/signoff/rsd_cell " in commands
    assert f"tee {out}/signoff.out" in commands
    assert f"-m unacyc.times {out}/signoff/rsd_cell/report.json" in commands


@pytest.mark.parametrize("command, busy", [("import time; time.sleep(1.5)", False),
                                           ("import time\nstart = time.process_time()\n"
                                            "while time.process_time() - start < 1.5: pass", True)])
def test_part_records_the_cpu_time_of_what_it_ran(tmp_path, command, busy):
    script = tmp_path / "part.py"
    script.write_text(command + "\n")
    probe = f"probe: ; @mkdir -p $(OUT) && $(call timed,probe,{sys.executable} {script})"
    result = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", f"--eval={probe}", "probe",
                             f"OUT={tmp_path}"], capture_output=True, text=True, timeout=60, env=ENV)
    assert result.returncode == 0, result.stdout + result.stderr
    part, seconds, status = (tmp_path / "times.txt").read_text().split()
    name, cpu = (tmp_path / "cpu.txt").read_text().split()
    assert (part, name, status) == ("probe", "probe", "0") and int(seconds) >= 1
    assert (int(cpu) >= 1) == busy, cpu
