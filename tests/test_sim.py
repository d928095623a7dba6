import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from unacyc import kit, sim

CASES = Path(__file__).parent / "cases"
TT = kit.Corner("tt", "tt", 1.2, 27)
SS_COLD = kit.Corner("ss_cold", "ss", 1.08, -40, "wcs")


def place(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / case
    shutil.copyfile(CASES / case, deck)
    return deck


def mismatch_deck(folder, seed):
    """The mismatch body under the mismatch sections, unseeded when seed is None."""
    if seed is None:
        lines = ["* mismatch, unseeded", *TT.model_lines(mismatch=True), ".temp 27", ".param vdd=1.2"]
    else:
        lines = sim.header("* mismatch persistence", TT, mismatch_seed=seed)
    return sim.prepare(folder, lines + (CASES / "mismatch_body.sp").read_text().splitlines())


def test_ngspice_is_accepted():
    assert sim.version() >= sim.MIN_VERSION


def fake_version(stdout):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args[0], 0, stdout=stdout, stderr="")
    return run


def test_version_is_read_from_the_banner(monkeypatch):
    banner = "******\n** ngspice-44.2 : Circuit level simulation program\n"
    monkeypatch.setattr(subprocess, "run", fake_version(banner))
    assert sim.version() == 44


@pytest.mark.parametrize("stdout", ["", "** ngspice-x : Circuit level simulation program\n", "ngspice 45\n"])
def test_garbled_version_raises(monkeypatch, stdout):
    monkeypatch.setattr(subprocess, "run", fake_version(stdout))
    with pytest.raises(sim.SimError, match="gave no version"):
        sim.version()


def test_version_without_simulator_raises(monkeypatch):
    monkeypatch.setattr(sim, "NGSPICE", "ngspice-missing")
    with pytest.raises(sim.SimError, match="ngspice-missing not found"):
        sim.version()


# DECK TEXT

def test_header_of_a_mismatch_deck():
    lines = sim.header("* title", SS_COLD, mismatch_seed=11, params={"vcm": 0.6})
    assert lines == [
        "* title",
        ".option seed=11",
        ".lib cornerMOSlv.lib mos_ss_mismatch",
        ".lib cornerCAP.lib cap_wcs_mismatch",
        ".temp -40",
        ".param vdd=1.08",
        ".param vcm=0.6",
    ]


def test_header_without_mismatch_loads_plain_sections():
    lines = sim.header("* title", TT)
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert not any("seed" in line or "mismatch" in line for line in lines)


def test_corner_deck_puts_the_includes_between_header_and_body(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    text = sim.corner_deck("* bench title\nvsup vdd 0 {vdd}\n.end\n", SS_COLD, ["ota.spice", tmp_path / "sc.spice"])
    assert text.splitlines() == [*sim.header("* bench title", SS_COLD),
                                 f".include {tmp_path / 'ota.spice'}", f".include {tmp_path / 'sc.spice'}",
                                 "vsup vdd 0 {vdd}", ".end"]
    assert text.endswith(".end\n")


def test_control_block_uses_one_thread_and_quits():
    lines = sim.control(["op"])
    assert lines[:2] == [".control", "set num_threads=1"]
    assert lines[-3:] == ["quit", ".endc", ".end"]


# VALUES

def test_good_deck_returns_values(tmp_path):
    deck = place("sim_good.sp", tmp_path)
    values = sim.run(deck, ["rise", "vfinal", "tau", "corner"])
    tau = 1e3 * 1e-12
    assert values["tau"] == pytest.approx(tau)
    assert values["rise"] == pytest.approx(tau * math.log(9), rel=0.02)
    assert values["vfinal"] == pytest.approx(1 - math.exp(-18), abs=1e-3)
    assert values["corner"] == 27
    assert (tmp_path / ".spiceinit").is_file()
    assert (tmp_path / "sim_good.log").is_file()


def test_error_line_raises_with_deck_and_line(tmp_path):
    deck = place("sim_error.sp", tmp_path)
    with pytest.raises(sim.SimError) as error:
        sim.run(deck, ["v(out)"])
    message = str(error.value)
    assert str(deck) in message
    assert "line" in message and "no_such_cell" in message


def test_failed_measure_raises_with_deck_and_line(tmp_path):
    deck = place("sim_failed_measure.sp", tmp_path)
    with pytest.raises(sim.SimError) as error:
        sim.run(deck, ["vmax", "tcross"])
    message = str(error.value)
    assert str(deck) in message
    assert "tcross" in message or "out of interval" in message
    assert " line " in message


def test_measure_window_past_the_end_raises(tmp_path):
    deck = place("sim_window.sp", tmp_path)
    with pytest.raises(sim.SimError, match="measure window") as error:
        sim.run(deck, ["vlate"])
    assert "vlate" in str(error.value)


def test_missing_value_raises_with_deck(tmp_path):
    deck = place("sim_missing.sp", tmp_path)
    assert sim.run(deck, ["half"])["half"] == pytest.approx(0.5)
    with pytest.raises(sim.SimError, match="no line 'quarter = value'") as error:
        sim.run(deck, ["half", "quarter"])
    assert str(deck) in str(error.value)


def test_garbled_log_raises_with_line():
    lines = (CASES / "sim_garbled_log.txt").read_text().splitlines()
    assert sim.parse_values(lines, ["gain"], "garbled.sp", "garbled.log") == {"gain": 45.0}
    with pytest.raises(sim.SimError, match=r"garbled.sp: value of offset .* line 10: offset = 1.2.3e-3"):
        sim.parse_values(lines, ["gain", "offset"], "garbled.sp", "garbled.log")


def test_values_that_are_not_finite_raise():
    with pytest.raises(sim.SimError, match="not a number"):
        sim.parse_values(["gain = nan"], ["gain"], "d.sp", "d.log")
    with pytest.raises(sim.SimError, match="not a number"):
        sim.parse_values(["gain = inf"], ["gain"], "d.sp", "d.log")


def test_a_value_printed_twice_must_agree():
    same = ["gain = 2.0", "gain = 2.0"]
    assert sim.parse_values(same, ["gain"], "d.sp", "d.log") == {"gain": 2.0}
    for lines in (["gain = 2.0", "gain = 3.0"], ["gain = 3.0", "gain = 2.0"]):
        with pytest.raises(sim.SimError, match="lines 1 and 2"):
            sim.parse_values(lines, ["gain"], "d.sp", "d.log")


def test_a_value_named_error_is_not_an_error_line():
    values = sim.parse_values(["error = 0.25"], ["error"], "d.sp", "d.log")
    assert values == {"error": 0.25}
    with pytest.raises(sim.SimError, match="line 2: Error: no such vector x"):
        sim.parse_values(["error = 0.25", "Error: no such vector x"], ["error"], "d.sp", "d.log")


def test_non_zero_exit_raises(tmp_path, monkeypatch):
    deck = place("sim_good.sp", tmp_path)
    monkeypatch.setattr(sim, "NGSPICE", "false")
    with pytest.raises(sim.SimError, match="exited with code 1"):
        sim.run(deck, ["tau"])


def test_missing_simulator_raises(tmp_path, monkeypatch):
    deck = place("sim_good.sp", tmp_path)
    monkeypatch.setattr(sim, "NGSPICE", "ngspice-missing")
    with pytest.raises(sim.SimError, match="not found"):
        sim.run(deck, ["tau"])


def test_missing_deck_raises(tmp_path):
    with pytest.raises(sim.SimError, match="deck not found"):
        sim.run(tmp_path / "none.sp", ["tau"])


def test_time_out_raises(tmp_path):
    deck = sim.prepare(tmp_path, [
        "* long transient", "vin in 0 sin(0 1 1g)", "r1 in out 1k", "c1 out 0 1p",
        *sim.control(["tran 1p 10u", "print v(out)[0]"])])
    with pytest.raises(sim.SimError, match="did not finish within 1 s"):
        sim.run(deck, ["v(out)[0]"], timeout=1)


# OPERATING POINT

STEPPING_FAILED = [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Warning: True gmin stepping failed",
    "Note: Starting source stepping",
]


def test_transient_fallback_raises_with_deck_log_and_line():
    lines = ["Circuit: * bench", *STEPPING_FAILED, "Warning: source stepping failed",
             "Note: Transient op started", "Note: Transient op finished successfully", "v(out) = 0.6"]
    with pytest.raises(sim.SimError, match=r"^d.sp: operating point found only by the transient fallback "
                                           r"at d.log line 8: Note: Transient op started$"):
        sim.check_log(lines, "d.sp", "d.log")


def test_transient_fallback_after_a_progress_line_raises():
    lines = [*STEPPING_FAILED, "Warning: source stepping failed",
             " Reference value :  0.00000e+00Note: Transient op started"]
    with pytest.raises(sim.SimError, match="transient fallback at d.log line 7"):
        sim.check_log(lines, "d.sp", "d.log")


@pytest.mark.parametrize("lines", [
    ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"],
    [*STEPPING_FAILED[:3], "Note: True gmin stepping completed"],
    [*STEPPING_FAILED, "Note: Source stepping completed"],
])
def test_completed_stepping_passes(lines):
    assert sim.parse_values([*lines, "v(out) = 0.6"], ["v(out)"], "d.sp", "d.log") == {"v(out)": 0.6}


def test_deck_that_needs_the_transient_fallback_raises(tmp_path):
    deck = place("sim_fallback.sp", tmp_path)
    with pytest.raises(sim.SimError, match="transient fallback") as error:
        sim.run(deck, ["v(plate)"])
    message = str(error.value)
    assert message.startswith(str(deck))
    number = int(re.search(r" line (\d+):", message).group(1))
    log = (tmp_path / "sim_fallback.log").read_text().splitlines()
    assert "Transient op started" in log[number - 1]
    assert any("source stepping failed" in line for line in log[:number])


def test_the_same_plate_converges_when_hot(tmp_path):
    deck = place("sim_fallback.sp", tmp_path)
    text = deck.read_text()
    assert ".temp -40\n" in text
    deck.write_text(text.replace(".temp -40\n", ".temp 85\n"))
    plate = sim.run(deck, ["v(plate)"])["v(plate)"]
    assert 0 < plate < 1.08
    assert "Transient op" not in (tmp_path / "sim_fallback.log").read_text()


# VECTORS

def test_vectors_come_back_as_arrays(tmp_path):
    deck = place("sim_vectors.sp", tmp_path)
    (tmp_path / "divider.txt").write_text("stale\n")
    columns = sim.run_vectors(deck, "divider.txt", ["v-sweep", "v(out)", "i(vin)"])
    sweep = np.tile(np.linspace(0, 1, 5), 2)
    share = np.repeat([0.75, 0.5], 5)
    assert np.allclose(columns["v-sweep"], sweep)
    assert np.allclose(columns["v(out)"], sweep * share)
    assert np.allclose(-columns["i(vin)"], sweep / np.repeat([4e3, 2e3], 5))


def test_garbled_vector_file_raises():
    with pytest.raises(sim.SimError, match="line 4 is garbled"):
        sim.read_vectors(CASES / "vectors_garbled.txt", ["v(out)"], "d.sp")


def test_missing_vector_file_or_column_raises(tmp_path):
    with pytest.raises(sim.SimError, match="was not written"):
        sim.read_vectors(tmp_path / "none.txt", ["v(out)"], "d.sp")
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep v(out)\n 0 0\n 1 0.5\n")
    assert np.allclose(sim.read_vectors(good, ["v(out)"])["v(out)"], [0, 0.5])
    with pytest.raises(sim.SimError, match="vector v\\(in\\) is not in"):
        sim.read_vectors(good, ["v(in)"], "d.sp")
    empty = tmp_path / "empty.txt"
    empty.write_text(" v-sweep v(out)\n")
    with pytest.raises(sim.SimError, match="holds no data"):
        sim.read_vectors(empty, ["v(out)"], "d.sp")


def test_vector_blocks_must_share_their_heading(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(" v-sweep v(out)\n 0 0\n v-sweep v(in)\n 0 1\n")
    with pytest.raises(sim.SimError, match="line 3 starts a block with other vectors"):
        sim.read_vectors(path, ["v(out)"], "d.sp")


def test_vector_run_with_an_error_line_raises(tmp_path):
    deck = place("sim_error.sp", tmp_path)
    with pytest.raises(sim.SimError, match="no_such_cell"):
        sim.run_vectors(deck, "out.txt", ["v(out)"])


# PARALLEL RUNS

def test_run_many_keeps_order_and_own_folders(tmp_path):
    jobs = [sim.Job(place("sim_missing.sp", tmp_path / "a"), ("half",)),
            sim.Job(place("sim_good.sp", tmp_path / "b"), ("tau",))]
    first, second = sim.run_many(jobs, workers=2)
    assert first == {"half": pytest.approx(0.5)}
    assert second == {"tau": pytest.approx(1e-9)}


def test_run_many_refuses_a_shared_folder(tmp_path):
    deck = place("sim_good.sp", tmp_path)
    other = place("sim_missing.sp", tmp_path)
    with pytest.raises(ValueError, match="own run folder"):
        sim.run_many([sim.Job(deck, ("tau",)), sim.Job(other, ("half",))])


def test_run_many_passes_a_failure_on(tmp_path):
    jobs = [sim.Job(place("sim_good.sp", tmp_path / "a"), ("tau",)),
            sim.Job(place("sim_error.sp", tmp_path / "b"), ("v(out)",))]
    with pytest.raises(sim.SimError, match="no_such_cell"):
        sim.run_many(jobs, workers=2)


def test_param_sweep_runs_every_value_in_one_deck(tmp_path):
    lines = ["* divider sweep", ".param load=1k", "vin in 0 1", "r1 in out 1k", "r2 out 0 {load}"]
    body = sim.param_sweep("load", ["1k", "3k", "9k"], [
        "op", "let share = v(out)", "echo share_$&sweep_index = $&share"])
    deck = sim.prepare(tmp_path, lines + sim.control(body))
    values = sim.run(deck, ["share_0", "share_1", "share_2"])
    assert [values[f"share_{index}"] for index in range(3)] == pytest.approx([0.5, 0.75, 0.9])


# MISMATCH

NAMES = ["c1_op", "c2_op", "dvt_op", "c1_tran", "c2_tran", "dvt_tran", "c1_reset", "c2_reset", "dvt_reset"]


def test_option_seed_fixes_the_mismatch_draw(tmp_path):
    first = sim.run(mismatch_deck(tmp_path / "a", 3), NAMES)
    again = sim.run(mismatch_deck(tmp_path / "b", 3), NAMES)
    other = sim.run(mismatch_deck(tmp_path / "c", 4), NAMES)
    assert first == again
    assert first["c1_op"] != other["c1_op"]
    assert first["dvt_op"] != other["dvt_op"]


@pytest.mark.parametrize("place_seed", ["control", "spiceinit"])
def test_rndseed_does_not_fix_the_mismatch_draw(tmp_path, place_seed):
    drawn = []
    for name in ("a", "b"):
        deck = mismatch_deck(tmp_path / name, None)
        if place_seed == "control":
            lines = deck.read_text().splitlines()
            lines.insert(lines.index(".control") + 1, "set rndseed=3")
            deck.write_text("\n".join(lines) + "\n")
        else:
            init = deck.parent / ".spiceinit"
            init.write_text(init.read_text() + "\nset rndseed=3\n")

        # run directly, because execute() puts the kit's own .spiceinit back
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=kit.spice_env(),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
        drawn.append(sim.parse_values(completed.stdout.splitlines(), NAMES, deck, "output"))
    assert drawn[0]["dvt_op"] != drawn[1]["dvt_op"]


def test_mismatch_survives_the_bench_sequence(tmp_path):
    values = sim.run(mismatch_deck(tmp_path, 5), NAMES)

    # the draw is real: two equal capacitors differ and the MOS has an offset
    assert values["c1_op"] != values["c2_op"]
    assert values["dvt_op"] != 0

    # op, tran, measures and prints leave every device value as drawn
    for device in ("c1", "c2", "dvt"):
        assert values[f"{device}_tran"] == values[f"{device}_op"]

    # with .option seed a reset seeds again and repeats the same draw
    for device in ("c1", "c2", "dvt"):
        assert values[f"{device}_reset"] == values[f"{device}_op"]


def test_reset_redraws_an_unseeded_mismatch_deck(tmp_path):
    values = sim.run(mismatch_deck(tmp_path, None), NAMES)
    for device in ("c1", "c2", "dvt"):
        assert values[f"{device}_tran"] == values[f"{device}_op"]
        assert values[f"{device}_reset"] != values[f"{device}_tran"]


def test_param_sweep_keeps_the_draw_of_a_seeded_deck(tmp_path):
    lines = sim.header("* length sweep", TT, mismatch_seed=4, params={"length": 0.5e-6})
    lines += ["vg g 0 0.6", "vd d 0 0.6", f"xm1 d g 0 0 {kit.NMOS} w=1u l={{length}}"]
    body = sim.param_sweep("length", ["0.5u", "2u"], [
        "op", f"let shift = {kit.op_vector('xm1', kit.NMOS, 'delvto')}",
        "echo shift_$&sweep_index = $&shift"])
    values = sim.run(sim.prepare(tmp_path, lines + sim.control(body)), ["shift_0", "shift_1"])

    # the same normal draw, scaled by the kit's 1/sqrt(W L)
    assert values["shift_0"] != 0
    assert values["shift_1"] == pytest.approx(values["shift_0"] / 2, rel=0.01)
