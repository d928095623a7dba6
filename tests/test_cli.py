import importlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from unacyc import cli, sizing
from unacyc.kit import Corner
from unacyc.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "rsd6_sg13g2.toml"
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"


def unacyc(*args):
    return subprocess.run([sys.executable, "-m", "unacyc", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def fake_record(path, spec=SPEC, limits=LIMITS):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"hashes": sizing.input_hashes(spec, limits), "blocks": {}}))


@pytest.fixture
def steps(monkeypatch):
    """Stand-in steps that record their calls in order and write what the real ones write."""
    calls = []

    def tables_build(folder, corners, workers, progress=None):
        calls.append(("tables", folder, corners, workers))
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "tt.npz"
        path.write_text("table")
        return [path]

    def size(spec, limits, tables_folder, record_path, progress=None):
        calls.append(("size", spec, tables_folder, record_path))
        fake_record(record_path)
        return {"budget": {"offsets": {"p_38_of_40_lower": 0.995, "target": 0.99}},
                "blocks": {"ota": {"search": {"unmet": []}, "offset": {"total_v": 1e-3, "budget_v": 1.5e-3}},
                           "bootstrap_switch": {"unmet": []}}}

    def write_all(record_path, folder):
        calls.append(("netlist", record_path, folder))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ota.spice").write_text("* ota\n")
        return [folder / "ota.spice"]

    def write_decks(record_path, folder):
        calls.append(("decks", record_path, folder))
        (folder / "loop.sp").write_text("* loop\n")
        return [folder / "loop.sp"]

    def build_all(record_path, folder):
        calls.append(("layout", record_path, folder))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ota.gds").write_text("gds")

    monkeypatch.setattr(cli.tables, "build", tables_build)
    monkeypatch.setattr(cli.sizing, "size", size)
    monkeypatch.setattr(cli.netlist, "write_all", write_all)
    monkeypatch.setattr(cli.benches, "write_decks", write_decks)
    monkeypatch.setattr(cli.layout, "build_all", build_all)
    monkeypatch.chdir(ROOT)
    return calls


def built(folder):
    """A complete build folder from the default inputs."""
    for name in ("tables", "netlist", "gds"):
        (folder / name).mkdir(parents=True)
        (folder / name / ".done").write_text("\n")
    (folder / "netlist" / "ota.spice").write_text("* old ota\n")
    (folder / "gds" / "ota.gds").write_text("old gds")
    fake_record(folder / "sizing" / "record.json")


# SPEC VERB
def test_spec_verb_prints_checked_and_derived_values():
    result = unacyc("spec")
    assert result.returncode == 0, result.stderr
    assert "bits                         6" in result.stdout
    assert "lsb                          0.00625" in result.stdout
    assert result.stdout.count("corner.") == 5
    # 50 ns transfer phase less two 1 ns gaps and the 8 ns comparator margin
    assert "budget.settle_time_s         4e-08" in result.stdout
    assert "budget.loop_gain_db          61" in result.stdout


@pytest.mark.parametrize("case, key", [
    ("spec_missing_key", "adc.bits: missing"),
    ("spec_nokit", "kit: unknown kit 'nokit'"),
    ("spec_garbled", "not valid TOML"),
    ("spec_8bit", "budget.unit_cap_um, budget.units_per_cap, adc.bits, adc.fsr_vpp: kT/C noise"),
    ("spec_supply_corners", "supply.vdd_min, supply.vdd_max: 1 .. 1.2 V disagree with the corners"),
    ("spec_no_settling", "timing.gap_s, timing.comparator_margin_s"),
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
    result = unacyc("--help")
    assert result.returncode == 0 and "--limits" in unacyc("size", "--help").stdout
    assert unacyc("route").returncode == 2


# STEP VERBS
def test_build_runs_every_step_in_order(steps, tmp_path):
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    assert [call[0] for call in steps] == ["tables", "size", "netlist", "decks", "layout"]

    tables, size, netlist, decks, layout = steps
    assert tables[1] == tmp_path / "tables"
    assert [corner.name for corner in tables[2]] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert all(isinstance(corner, Corner) for corner in tables[2])
    assert tables[3] == 2

    record = tmp_path / "sizing" / "record.json"
    assert isinstance(size[1], Spec) and size[1].bits == 6
    assert size[2:] == (tmp_path / "tables", record)
    assert netlist[1:] == (record, tmp_path / "netlist")
    assert decks[1:] == (record, tmp_path / "netlist")
    assert layout[1:] == (record, tmp_path / "gds")
    for folder in ("tables", "netlist", "gds"):
        assert (tmp_path / folder / ".done").is_file()


def test_every_step_says_what_it_wrote(steps, tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for path in ("tables/tt.npz", "sizing/record.json", "netlist/ota.spice", "netlist/loop.sp", "gds/ota.gds"):
        assert f"wrote {tmp_path / path}" in out, path


def test_workers_option(steps, tmp_path):
    assert cli.main(["tables", "--out", str(tmp_path), "--workers", "1"]) == 0
    assert steps[0][3] == 1


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_bad_workers(steps, tmp_path, value):
    with pytest.raises(SystemExit) as err:
        cli.main(["tables", "--out", str(tmp_path), "--workers", value])
    assert err.value.code == 2


def test_failed_tables_leave_nothing_made_from_them(steps, tmp_path, monkeypatch):
    built(tmp_path)

    def broken(folder, corners, workers, progress=None):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(cli.tables, "build", broken)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        cli.main(["tables", "--out", str(tmp_path)])
    for name in ("tables", "sizing", "netlist", "gds"):
        assert not (tmp_path / name).exists(), name


def test_failed_size_leaves_no_netlist_or_gds(steps, tmp_path, monkeypatch, capsys):
    built(tmp_path)

    def broken(*args, **kwargs):
        raise sizing.ota.SizingError("the search found no OTA inside the tables")
    monkeypatch.setattr(cli.sizing, "size", broken)
    assert cli.main(["size", "--out", str(tmp_path)]) == 1
    assert "found no OTA" in capsys.readouterr().err
    assert (tmp_path / "tables" / ".done").is_file()
    for name in ("sizing", "netlist", "gds"):
        assert not (tmp_path / name).exists(), name


def test_failed_netlist_leaves_the_gds_and_no_netlist(steps, tmp_path, monkeypatch):
    built(tmp_path)

    def broken(record_path, folder):
        raise ValueError("sizing record: ota.ports is missing")
    monkeypatch.setattr(cli.netlist, "write_all", broken)
    with pytest.raises(ValueError):
        cli.main(["netlist", "--out", str(tmp_path)])
    assert not (tmp_path / "netlist").exists()
    assert (tmp_path / "gds" / "ota.gds").is_file()


def test_size_needs_tables(steps, tmp_path, capsys):
    assert cli.main(["size", "--out", str(tmp_path)]) == 1
    assert "tables/.done is missing" in capsys.readouterr().err
    assert steps == []


@pytest.mark.parametrize("verb", ["netlist", "layout", "op"])
def test_record_needed(steps, tmp_path, capsys, verb):
    assert cli.main([verb, "--out", str(tmp_path)]) == 1
    assert "record.json is missing" in capsys.readouterr().err
    assert steps == []


@pytest.mark.parametrize("verb", ["netlist", "layout"])
@pytest.mark.parametrize("stale", ["spec", "limits"])
def test_record_of_other_inputs_is_refused(steps, tmp_path, capsys, verb, stale):
    other = CASES / "spec_fast.toml"
    fake_record(tmp_path / "sizing" / "record.json",
                spec=other if stale == "spec" else SPEC, limits=other if stale == "limits" else LIMITS)
    assert cli.main([verb, "--out", str(tmp_path)]) == 1
    assert f"sized from another {stale} file" in capsys.readouterr().err
    assert steps == []


# every verb that reads the sizing record, and the folder that it rewrites
RECORD_VERBS = {"netlist": "netlist", "layout": "gds", "op": "op", "parasitics": "parasitics", "inject": "inject",
                "step": "step", "track": "track", "stress": "stress"}


@pytest.mark.parametrize("verb", RECORD_VERBS)
def test_refused_step_leaves_the_earlier_folder(steps, tmp_path, capsys, verb):
    built(tmp_path)
    folder = tmp_path / RECORD_VERBS[verb]
    folder.mkdir(exist_ok=True)
    (folder / "report.txt").write_text("earlier run\n")
    before = {path.name: path.read_bytes() for path in folder.iterdir()}
    assert cli.main([verb, "--out", str(tmp_path), "--spec", str(CASES / "spec_fast.toml")]) == 1
    assert "sized from another spec file" in capsys.readouterr().err
    assert {path.name: path.read_bytes() for path in folder.iterdir()} == before
    assert steps == []


def test_garbled_record_is_refused(steps, tmp_path, capsys):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "record.json").write_text("{\"hashes\": ")
    assert cli.main(["netlist", "--out", str(tmp_path)]) == 1
    assert "not a sizing record" in capsys.readouterr().err


def test_bad_spec_stops_before_any_step(steps, tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path),
                     "--spec", str(CASES / "spec_out_of_range.toml")]) == 1
    assert "adc.bits" in capsys.readouterr().err
    assert steps == []


# ENTRY POINT
def test_entry_point_runs_the_command(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    module, function = project["project"]["scripts"]["unacyc"].split(":")
    main = getattr(importlib.import_module(module), function)
    assert main(["spec"]) == 0
    assert "lsb" in capsys.readouterr().out


# LAYOUT CHECK
def test_check_needs_the_layout(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["check", "--out", str(tmp_path)]) == 1
    assert "gds/.done is missing" in capsys.readouterr().err


def test_check_failure_fails_the_step(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / ".done").write_text("\n")

    def failing(folder, cells):
        raise cli.layout_check.CheckError("ota pair: device inp: centroid 12 nm off the centre")
    monkeypatch.setattr(cli.layout_check, "check_folder", failing)
    assert cli.main(["check", "--out", str(tmp_path)]) == 1
    assert "centroid 12 nm off" in capsys.readouterr().err
    assert not (tmp_path / "gds" / "check.txt").exists()


def test_check_covers_every_drawn_cell_with_groups(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / ".done").write_text("\n")
    asked = []
    monkeypatch.setattr(cli.layout_check, "check_folder",
                        lambda folder, cells: asked.append(cells) or [f"{name}.gds:{name}" for name in cells])
    assert cli.main(["check", "--out", str(tmp_path)]) == 0
    assert asked == [[name for name in cli.layout_check.GROUPS if name in cli.layout.WRITERS]]
    assert "ota" in asked[0]


# BENCH VERBS
def fake_bench(monkeypatch, tmp_path, verb):
    """Two corners whose runs have nothing to do: the bench's reading decides."""
    corners = [Corner("tt", "tt", 1.2, 27), Corner("ss_cold", "ss", 1.08, -40, "wcs")]
    folder = tmp_path / verb
    jobs = []
    for corner in corners:
        run = folder / "runs" / corner.name
        run.mkdir(parents=True)
        (run / "run.sp").write_text("* bench\n")
        jobs.append(cli.Job(run / "run.sp"))
    record = {"levels": {"vrefn": 0.4, "vrefp": 0.8},
              "blocks": {"bootstrap_switch": {"predicted": {corner.name: {"bandwidth_hz": 120e6,
                                                                          "bandwidth_half_cb_hz": 90e6}
                                                            for corner in corners}}}}
    monkeypatch.setattr(cli, "_bench_runs", lambda *args, **kwargs: (record, corners, jobs, folder))
    monkeypatch.setattr(cli, "run_many", lambda jobs, workers: [{} for _ in jobs])
    monkeypatch.chdir(ROOT)
    return folder


def test_step_fails_when_a_corner_is_not_measured(tmp_path, monkeypatch, capsys):
    folder = fake_bench(monkeypatch, tmp_path, "step")
    settled = {"settle_ns": 38.0, "slowest_case": "positive", "settle_positive_ns": 38.0, "settle_negative_ns": 37.0,
               "settle_doubling_ns": 36.0, "hold_error_pct": 0.05, "droop_mv": 0.5, "reset_memory_mv": 0.05,
               "unsettled": {}}

    def read(run, log):
        if run.name == "ss_cold":
            raise cli.step.MeasureError("no line 'step_bench_done = value'")
        return {}, {}
    monkeypatch.setattr(cli.step, "read", read)
    monkeypatch.setattr(cli.step, "figures", lambda columns, marks: settled)
    assert cli.main(["step", "--out", str(tmp_path)]) == 1
    assert "not measured at ss_cold" in capsys.readouterr().err
    report = (folder / "report.txt").read_text()
    assert "tt       slowest  38.00" in report and "ss_cold  not measured: no line" in report


def test_track_fails_when_a_corner_is_not_measured(tmp_path, monkeypatch, capsys):
    folder = fake_bench(monkeypatch, tmp_path, "track")
    bandwidths = {"bandwidth_mhz": 110.0, "lowest_level_v": 0.8,
                  **{f"bandwidth_{index}_mhz": 110.0 + index for index in range(cli.track.LEVELS)}}

    def read(run):
        if run.name == "tt":
            raise cli.track.MeasureError("vector v(u1_3) is not in track_v.txt")
        return {}, {}
    monkeypatch.setattr(cli.track, "pump_deck", lambda record: "* pump\n.end\n")
    monkeypatch.setattr(cli.track, "read", read)
    monkeypatch.setattr(cli.track, "figures", lambda columns, values: bandwidths)
    monkeypatch.setattr(cli.track, "pump_current", lambda run: 0.3e-6)
    assert cli.main(["track", "--out", str(tmp_path)]) == 1
    assert "not measured at tt" in capsys.readouterr().err
    report = (folder / "report.txt").read_text()
    assert "tt       not measured: vector v(u1_3)" in report and "ss_cold  lowest   110.0" in report


def test_step_passes_when_every_corner_is_measured(tmp_path, monkeypatch):
    folder = fake_bench(monkeypatch, tmp_path, "step")
    settled = {"settle_ns": 38.0, "slowest_case": "positive", "settle_positive_ns": 38.0, "settle_negative_ns": 37.0,
               "settle_doubling_ns": 36.0, "hold_error_pct": 0.05, "droop_mv": 0.5, "reset_memory_mv": 0.05,
               "unsettled": {}}
    monkeypatch.setattr(cli.step, "read", lambda run, log: ({}, {}))
    monkeypatch.setattr(cli.step, "figures", lambda columns, marks: settled)
    assert cli.main(["step", "--out", str(tmp_path)]) == 0
    assert "not measured" not in (folder / "report.txt").read_text()


@pytest.mark.parametrize("verb", ["step", "track", "inject", "stress"])
def test_netlists_follow_the_build_folder(verb, tmp_path):
    assert cli.arguments([verb, "--out", str(tmp_path)]).netlists == tmp_path / "netlist"
    named = tmp_path / "extracted"
    assert cli.arguments([verb, "--out", str(tmp_path), "--netlists", str(named)]).netlists == named


def test_parasitics_netlist_follows_the_build_folder(tmp_path):
    assert cli.arguments(["parasitics", "--out", str(tmp_path)]).netlist == tmp_path / "netlist" / "sc_core.spice"
