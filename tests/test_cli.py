import subprocess
import sys
import tomllib
import types
from pathlib import Path

import pytest

from unacyc import cli
from unacyc.kit import Corner
from unacyc.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP_MODULES = ("unacyc.tables", "unacyc.sizing", "unacyc.netlist", "unacyc.layout")


def unacyc(*args):
    return subprocess.run([sys.executable, "-m", "unacyc", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def steps(monkeypatch):
    """Stand-in step modules that record their calls in order."""
    calls = []

    def tables_build(folder, corners, workers):
        calls.append(("tables", folder, corners, workers))
        folder.mkdir(parents=True, exist_ok=True)

    def size(spec, tables_folder, record_path):
        calls.append(("size", spec, tables_folder, record_path))
        record_path.write_text("{}")

    def write_all(record_path, folder):
        calls.append(("netlist", record_path, folder))

    def build_all(record_path, folder):
        calls.append(("layout", record_path, folder))

    for name, function_name, function in (
            ("unacyc.tables", "build", tables_build),
            ("unacyc.sizing", "size", size),
            ("unacyc.netlist", "write_all", write_all),
            ("unacyc.layout", "build_all", build_all)):
        module = types.ModuleType(name)
        setattr(module, function_name, function)
        monkeypatch.setitem(sys.modules, name, module)
    monkeypatch.chdir(ROOT)
    return calls


# SPEC VERB
def test_spec_verb_prints_checked_values():
    result = unacyc("spec")
    assert result.returncode == 0, result.stderr
    assert "bits                         6" in result.stdout
    assert "lsb                          0.00625" in result.stdout
    assert result.stdout.count("corner.") == 5


@pytest.mark.parametrize("case, key", [
    ("spec_missing_key", "adc.bits: missing"),
    ("spec_nokit", "kit: unknown kit 'nokit'"),
    ("spec_garbled", "not valid TOML"),
])
def test_spec_verb_bad_input(case, key):
    result = unacyc("spec", "--spec", str(CASES / f"{case}.toml"))
    assert result.returncode == 1
    assert key in result.stderr and "Traceback" not in result.stderr


def test_spec_verb_bad_corners():
    result = unacyc("spec", "--limits", str(CASES / "spec_corner_process.toml"))
    assert result.returncode == 1
    assert "corner[1].process" in result.stderr


def test_help_and_unknown_verb():
    assert unacyc("--help").returncode == 0
    assert unacyc("route").returncode == 2


# LOADING WITHOUT THE STEPS
def test_cli_loads_without_step_modules():
    code = ("import sys, unacyc.cli; "
            f"print([m for m in {STEP_MODULES!r} if m in sys.modules])")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


@pytest.mark.parametrize("verb, module", [
    ("tables", "unacyc.tables"),
    ("netlist", "unacyc.netlist"),
    ("layout", "unacyc.layout"),
])
def test_missing_step_module(monkeypatch, tmp_path, capsys, verb, module):
    monkeypatch.chdir(ROOT)
    monkeypatch.setitem(sys.modules, module, None)
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "record.json").write_text("{}")
    assert cli.main([verb, "--out", str(tmp_path)]) == 1
    assert f"{module} is not available" in capsys.readouterr().err


def test_step_module_without_function(steps, tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "unacyc.tables", types.ModuleType("unacyc.tables"))
    assert cli.main(["tables", "--out", str(tmp_path)]) == 1
    assert "unacyc.tables has no build()" in capsys.readouterr().err


# STEP VERBS
def test_build_runs_every_step_in_order(steps, tmp_path):
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    assert [call[0] for call in steps] == ["tables", "size", "netlist", "layout"]

    tables, size, netlist, layout = steps
    assert tables[1] == tmp_path / "tables"
    assert [corner.name for corner in tables[2]] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert all(isinstance(corner, Corner) for corner in tables[2])
    assert tables[3] == 2

    record = tmp_path / "sizing" / "record.json"
    assert isinstance(size[1], Spec) and size[1].bits == 6
    assert size[2:] == (tmp_path / "tables", record)
    assert netlist[1:] == (record, tmp_path / "netlist")
    assert layout[1:] == (record, tmp_path / "gds")
    for folder in ("tables", "netlist", "gds"):
        assert (tmp_path / folder / ".done").is_file()


def test_workers_option(steps, tmp_path):
    assert cli.main(["tables", "--out", str(tmp_path), "--workers", "1"]) == 0
    assert steps[0][3] == 1


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_bad_workers(steps, tmp_path, value):
    with pytest.raises(SystemExit) as err:
        cli.main(["tables", "--out", str(tmp_path), "--workers", value])
    assert err.value.code == 2


def test_failed_tables_leave_no_done(steps, tmp_path, monkeypatch):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / ".done").write_text("old\n")

    def broken(folder, corners, workers):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(sys.modules["unacyc.tables"], "build", broken)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        cli.main(["tables", "--out", str(tmp_path)])
    assert not (tmp_path / "tables" / ".done").exists()


def test_size_needs_tables(steps, tmp_path, capsys):
    assert cli.main(["size", "--out", str(tmp_path)]) == 1
    assert "tables/.done is missing" in capsys.readouterr().err
    assert steps == []


def test_size_must_write_record(steps, tmp_path, capsys, monkeypatch):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / ".done").write_text("\n")
    monkeypatch.setattr(sys.modules["unacyc.sizing"], "size", lambda *args: None)
    assert cli.main(["size", "--out", str(tmp_path)]) == 1
    assert "without writing" in capsys.readouterr().err


@pytest.mark.parametrize("verb", ["netlist", "layout"])
def test_record_needed(steps, tmp_path, capsys, verb):
    assert cli.main([verb, "--out", str(tmp_path)]) == 1
    assert "record.json is missing" in capsys.readouterr().err
    assert steps == []


def test_bad_spec_stops_before_any_step(steps, tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path),
                     "--spec", str(CASES / "spec_out_of_range.toml")]) == 1
    assert "adc.bits" in capsys.readouterr().err
    assert steps == []


# ENTRY POINT
def test_entry_point():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert project["project"]["scripts"]["unacyc"] == "unacyc.cli:main"
    assert callable(cli.main)
