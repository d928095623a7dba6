import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from unacyc.benches import loop as bench
from unacyc.benches.loop import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMIT = 55.0  # lowest loop gain (dB) and phase margin (deg) allowed


def sweep(per_decade=40):
    return np.logspace(2, 10, 8 * per_decade + 1)


def two_pole(frequency, a0, p1, p2):
    return a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))


def with_margin(margin, crossing, p1):
    """Gain and second pole of a two-pole loop with unity gain at `crossing` and `margin` deg there."""
    p2 = crossing / math.tan(math.radians(180 - margin) - math.atan(crossing / p1))
    a0 = math.hypot(1, crossing / p1) * math.hypot(1, crossing / p2)
    return a0, p2


def with_gain(gain_db, p1, p2, at=1e3):
    """Gain of a two-pole loop with `gain_db` at `at`."""
    return 10 ** (gain_db / 20) * math.hypot(1, at / p1) * math.hypot(1, at / p2)


def probe_values(loop, ratio):
    """Probe voltages and current of both runs for a loop gain T.

    The driver has an output impedance Zo, the network an input impedance
    Zl, ratio = Zo/Zl, and the unloaded gain around the loop is H = T (1 + ratio).
    """
    unloaded = loop * (1 + ratio)
    vb = -1 / (1 + unloaded + ratio)
    return vb, 1 + vb, -(1 + unloaded) / (1 + unloaded + ratio)


def write_wrdata(path, frequency, columns):
    """A file in the layout of ngspice wrdata with wr_singlescale, wr_vecnames and complex vectors."""
    names = ["frequency"]
    data = [np.asarray(frequency, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values, dtype=complex)
        names += [name, name]
        data += [values.real, values.imag]
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*data)]
    Path(path).write_text("\n".join(lines) + "\n")


def bench_columns(gains, frequency):
    """vb, va and ip of every configuration for a driver resistance into a capacitive load.

    The resistance and the load make a pole at 2 GHz, so ratio = j f / 2 GHz.
    """
    ratio = 1j * frequency / 2e9
    columns = {}
    for name, loop in gains.items():
        vb, va, ip = probe_values(loop, ratio)
        columns.update({f"vb_{name}": vb, f"va_{name}": va, f"ip_{name}": ip})
    return columns


def bench_gains(frequency):
    """Loop gains of the four configurations, each with its own figures."""
    shapes = {"input": (62.0, 80e6), "doubling": (58.0, 120e6), "hold": (66.0, 60e6), "reset": (71.0, 150e6)}
    gains = {}
    for name, (margin, crossing) in shapes.items():
        a0, p2 = with_margin(margin, crossing, 1e5)
        gains[name] = two_pole(frequency, a0, 1e5, p2)
    return gains


def good_file(path, per_decade=40):
    frequency = sweep(per_decade)
    write_wrdata(path, frequency, bench_columns(bench_gains(frequency), frequency))
    return path


# KNOWN FIGURES

@pytest.mark.parametrize("margin, crossing, p1", [
    (45.0, 2.0e8, 1e5),
    (60.0, 5.3e7, 2e4),
    (76.3, 3.7e6, 3e3),
    (88.0, 7.7e5, 1e4),
])
def test_two_pole_loop_figures(margin, crossing, p1):
    frequency = sweep()
    a0, p2 = with_margin(margin, crossing, p1)
    loop = two_pole(frequency, a0, p1, p2)

    measured, measured_crossing = bench.phase_margin(frequency, loop)
    gain = bench.gain_db_at(frequency, loop)

    assert measured == pytest.approx(margin, abs=0.5)
    assert measured_crossing == pytest.approx(crossing, rel=0.01)
    assert gain == pytest.approx(20 * math.log10(abs(two_pole(1e3, a0, p1, p2))), abs=0.05)


# LIMITS

@pytest.mark.parametrize("margin", [54.9, 55.1])
def test_phase_margin_just_past_the_limit(margin):
    frequency = sweep()
    a0, p2 = with_margin(margin, 1.37e8, 2e5)
    figures = bench.figures(frequency, {"input": two_pole(frequency, a0, 2e5, p2)})

    assert (figures["phase_margin_deg"] >= LIMIT) == (margin > LIMIT)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("gain_db", [54.9, 55.1])
def test_loop_gain_just_past_the_limit(gain_db):
    # the first pole at 2 kHz puts the gain at 1 kHz about 1 dB below its dc value
    frequency = sweep()
    a0 = with_gain(gain_db, 2e3, 4e8)
    figures = bench.figures(frequency, {"input": two_pole(frequency, a0, 2e3, 4e8)})

    assert (figures["loop_gain_db"] >= LIMIT) == (gain_db > LIMIT)
    assert figures["loop_gain_db"] == pytest.approx(gain_db, abs=0.01)


# LOWEST OVER CONFIGURATIONS

@pytest.mark.parametrize("worse_first", [True, False])
def test_lowest_loop_gain_is_picked(worse_first):
    frequency = sweep()
    worse = two_pole(frequency, with_gain(52.0, 1e5, 1e9), 1e5, 1e9)
    better = two_pole(frequency, with_gain(61.0, 1e5, 1e9), 1e5, 1e9)
    pairs = [("hold", worse), ("reset", better)]
    gains = dict(pairs if worse_first else pairs[::-1])

    figures = bench.figures(frequency, gains)

    assert figures["loop_gain_config"] == "hold"
    assert figures["loop_gain_db"] == pytest.approx(52.0, abs=0.01)
    assert figures["each"]["reset"]["loop_gain_db"] == pytest.approx(61.0, abs=0.01)


@pytest.mark.parametrize("worse_first", [True, False])
def test_lowest_phase_margin_is_picked(worse_first):
    frequency = sweep()
    a0_worse, p2_worse = with_margin(48.0, 1e8, 1e5)
    a0_better, p2_better = with_margin(67.0, 1e8, 1e5)
    pairs = [("doubling", two_pole(frequency, a0_worse, 1e5, p2_worse)),
             ("input", two_pole(frequency, a0_better, 1e5, p2_better))]
    gains = dict(pairs if worse_first else pairs[::-1])

    figures = bench.figures(frequency, gains)

    assert figures["phase_margin_config"] == "doubling"
    assert figures["phase_margin_deg"] == pytest.approx(48.0, abs=0.5)
    assert figures["each"]["input"]["phase_margin_deg"] == pytest.approx(67.0, abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_gain_and_margin_come_from_different_configurations(order):
    frequency = sweep()
    gains = dict(list(bench_gains(frequency).items())[::order])

    figures = bench.figures(frequency, gains)
    each = figures["each"]

    assert figures["phase_margin_config"] == "doubling"
    assert figures["phase_margin_deg"] == each["doubling"]["phase_margin_deg"]
    assert figures["loop_gain_config"] == "hold"
    assert figures["loop_gain_db"] == each["hold"]["loop_gain_db"]
    assert all(figures["loop_gain_db"] < each[name]["loop_gain_db"] for name in each if name != "hold")


# TIAN PROBE

def probe_circuit(gain, ro, r3, r1, injected_v, injected_i):
    """Node solution of an inverting amplifier loop with the probe between a and b.

    The amplifier is a VCVS of gain -gain from n to o behind ro, driving the
    divider r3 (b to n) and r1 (n to ground). Returns v(b), v(a) and the probe
    current from a into b.
    """
    # unknowns: v(o), v(a), v(b), v(n), VCVS current, probe current
    matrix = np.array([
        [1, 0, 0, gain, 0, 0],
        [-1 / ro, 1 / ro, 0, 0, 1, 0],
        [1 / ro, -1 / ro, 0, 0, 0, -1],
        [0, 0, -1 / r3, 1 / r3, 0, 1],
        [0, 0, 1 / r3, -1 / r3 - 1 / r1, 0, 0],
        [0, 1, -1, 0, 0, 0],
    ], dtype=complex)
    source = np.array([0, 0, 0, -injected_i, 0, injected_v], dtype=complex)
    solution = np.linalg.solve(matrix, source)
    return solution[2], solution[1], solution[5]


def probe_runs(amplifier, ro, r3, r1):
    """vb and va of the voltage run and ip of the current run, for each amplifier gain."""
    first = np.array([probe_circuit(gain, ro, r3, r1, 1, 0) for gain in amplifier])
    second = np.array([probe_circuit(gain, ro, r3, r1, 0, 1) for gain in amplifier])
    return first[:, 0], first[:, 1], second[:, 2]


@pytest.mark.parametrize("ro, r3, r1", [(1e3, 2e5, 1e5), (5e4, 1e4, 3e4), (1e-3, 1e6, 1e6)])
def test_tian_recovers_loop_of_a_resistive_divider(ro, r3, r1):
    frequency = sweep(5)
    amplifier = 3e3 / (1 + 1j * frequency / 1e6)
    beta = r1 / (r1 + r3)
    loaded = amplifier * (r1 + r3) / (ro + r1 + r3)

    loop = bench.tian(*probe_runs(amplifier, ro, r3, r1))

    np.testing.assert_allclose(loop, loaded * beta, rtol=1e-9)
    assert abs(np.angle(loop[0], deg=True)) < 1


@pytest.mark.parametrize("ratio", [1e-6, 0.3, 4.0, 1j * 0.2])
def test_tian_recovers_a_known_loop(ratio):
    frequency = sweep()
    a0, p2 = with_margin(63.0, 9e7, 1e4)
    loop = two_pole(frequency, a0, 1e4, p2)

    np.testing.assert_allclose(bench.tian(*probe_values(loop, ratio)), loop, rtol=1e-9)


def test_tian_with_an_ideal_voltage_driver():
    frequency = sweep(5)
    loop = two_pole(frequency, 2e3, 1e5, 3e8)
    vb = -1 / (1 + loop)

    np.testing.assert_allclose(bench.tian(vb, 1 + vb, -np.ones_like(vb)), loop, rtol=1e-9)


def test_tian_positive_feedback_is_refused():
    frequency = sweep(5)
    loop = bench.tian(*probe_runs(-3e3 / (1 + 1j * frequency / 1e6), 1e3, 2e5, 1e5))

    assert abs(np.angle(loop[0], deg=True)) > 179
    with pytest.raises(MeasureError, match="sense"):
        bench.figures(frequency, {"input": loop})


def test_tian_zero_probe_voltage_gives_ti():
    # vb = 0 makes Tv infinite, where the loop gain is Ti = -ip/(ip + 1)
    gain = bench.tian([0.0, -1e-3], [1.0, 1.0], [-0.5, -0.5])
    assert gain[0] == pytest.approx(1.0)


def test_tian_vanishing_denominator_raises():
    # vb = va/2 with ip = 0 makes the denominator zero
    with pytest.raises(MeasureError):
        bench.tian([0.5, 0.5], [1.0, 1.0], [0.0, 0.0])


# WRDATA FILES

def test_read_complex_small_file(tmp_path):
    frequency = np.array([1e2, 1e3, 1e4, 1e5, 1e6])
    x = np.array([1 - 2j, 3e-4 + 5e-7j, -0.25 + 0j, 7e3 - 1e-9j, 0 + 1j])
    y = (1 + 1j * frequency / 1e4) ** -1
    path = tmp_path / "loop_t_small.txt"
    write_wrdata(path, frequency, {"x": x, "y": y})
    assert path.read_text().split("\n")[0].split() == ["frequency", "x", "x", "y", "y"]

    scale, columns = bench.read_complex(path, ["y", "x"])

    assert list(columns) == ["y", "x"]
    np.testing.assert_allclose(scale, frequency, rtol=1e-8)
    np.testing.assert_allclose(columns["x"].real, x.real, rtol=1e-8)
    np.testing.assert_allclose(columns["x"].imag, x.imag, rtol=1e-8)
    np.testing.assert_allclose(columns["y"], y, rtol=1e-8)


def test_loop_file_figures_of_a_good_file(tmp_path):
    frequency = sweep()
    gains = bench_gains(frequency)
    expected = bench.figures(frequency, gains)

    figures = bench.file_figures(good_file(tmp_path / "loop_t.txt"), bench.CONFIGURATIONS)

    assert figures["loop_gain_config"] == "hold"
    assert figures["phase_margin_config"] == "doubling"
    assert figures["loop_gain_db"] == pytest.approx(expected["loop_gain_db"], abs=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(58.0, abs=0.5)


def good_lines(tmp_path):
    return good_file(tmp_path / "good.txt").read_text().splitlines()


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def glue(line):
    """Two fields run together, as when a value overflows its column."""
    fields = line.split()
    return " ".join([fields[0], fields[1] + fields[2], *fields[3:]])


def unparsable(lines):
    lines[20] = glue(lines[20])
    return lines


def unequal_rows(lines):
    lines[30] = " ".join(lines[30].split()[:-1])
    return lines


def real_vectors(lines):
    """Real parts only, as wrdata writes a vector that is not complex."""
    header = lines[0].split()
    keep = [0] + list(range(1, len(header), 2))
    return [" ".join(line.split()[i] for i in keep) for line in lines]


def swapped_header(lines):
    header = lines[0].split()
    header[1], header[3] = header[3], header[1]
    return [" ".join(header)] + lines[1:]


def missing_vector(lines):
    return [" ".join(line.split()[:-2]) for line in lines]


def not_rising(lines):
    lines[40], lines[41] = lines[41], lines[40]
    return lines


def repeated_frequency(lines):
    lines[41] = replace_field(lines[41], 0, lines[40].split()[0])
    return lines


def wrong_scale(lines):
    return [lines[0].replace("frequency", "time", 1)] + lines[1:]


def garbled_frequency(lines):
    lines[50] = replace_field(lines[50], 0, "nan")
    return lines


@pytest.mark.parametrize("text, column", [
    *[(text, column) for text in ("nan", "-nan", "inf", "-inf") for column in (1, 2, 4, 6)],
])
def test_non_finite_probe_value_raises(tmp_path, text, column):
    lines = good_lines(tmp_path)
    lines[100] = replace_field(lines[100], column, text)
    path = tmp_path / "loop_t.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError):
        bench.file_figures(path, bench.CONFIGURATIONS)


@pytest.mark.parametrize("garble, message", [
    (unparsable, "line 21"),
    (unequal_rows, "unequal length"),
    (real_vectors, "pair real and imaginary"),
    (swapped_header, "pair real and imaginary"),
    (missing_vector, "missing: ip_reset"),
    (not_rising, "rising"),
    (repeated_frequency, "rising"),
    (garbled_frequency, "not finite"),
    (wrong_scale, "do not fit the header time"),
    (lambda lines: lines[:1], "too few"),
    (lambda lines: lines[:3], "too few"),
    (lambda lines: lines[1:], "do not fit the header"),
], ids=["unparsable", "unequal_rows", "real_vectors", "swapped_header", "missing_vector", "not_rising",
        "repeated_frequency", "nan_frequency", "wrong_scale", "header_only", "two_rows", "no_header"])
def test_garbled_file_raises(tmp_path, garble, message):
    path = tmp_path / "loop_t.txt"
    path.write_text("\n".join(garble(good_lines(tmp_path))) + "\n")

    with pytest.raises(MeasureError, match=message):
        bench.file_figures(path, bench.CONFIGURATIONS)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        bench.file_figures(tmp_path / "loop_t.txt", bench.CONFIGURATIONS)


@pytest.mark.parametrize("text", ["", "\n\n  \n"])
def test_empty_file_raises(tmp_path, text):
    path = tmp_path / "loop_t.txt"
    path.write_text(text)

    with pytest.raises(MeasureError):
        bench.file_figures(path, bench.CONFIGURATIONS)


def test_committed_garbled_case_raises_on_its_bad_line(tmp_path):
    path = CASES / "loop_t_garbled.txt"
    with pytest.raises(MeasureError, match="line"):
        bench.file_figures(path, bench.CONFIGURATIONS)

    # without the bad line the same data measures
    lines = path.read_text().splitlines()
    good = [line for line in lines[1:] if len(line.split()) == len(lines[0].split())]
    good = [line for line in good if all(is_number(field) for field in line.split())]
    assert len(good) == len(lines) - 2
    repaired = tmp_path / "loop_t.txt"
    repaired.write_text("\n".join([lines[0], *good]) + "\n")
    figures = bench.file_figures(repaired, bench.CONFIGURATIONS)
    assert figures["phase_margin_config"] == "doubling"


# LOOP SHAPES THAT GIVE NO FIGURES

def shaped_loop(shape, frequency):
    if shape == "never_unity":
        return two_pole(frequency, 1e4, 1e7, 1e12)
    if shape == "below_unity":
        return two_pole(frequency, 0.5, 1e6, 1e9)
    if shape == "barely_below_unity":
        return two_pole(frequency, 0.999, 1e6, 1e9)
    if shape == "wrong_sense":
        a0, p2 = with_margin(60.0, 1e8, 1e5)
        return -two_pole(frequency, a0, 1e5, p2)
    raise ValueError(shape)


SHAPES = {"never_unity": "does not fall to unity",
          "below_unity": "below unity",
          "barely_below_unity": "below unity",
          "wrong_sense": "sense of negative feedback"}


@pytest.mark.parametrize("shape, message", SHAPES.items())
def test_loop_shape_without_figures_raises(shape, message):
    frequency = sweep()
    gains = bench_gains(frequency)
    gains["reset"] = shaped_loop(shape, frequency)

    with pytest.raises(MeasureError, match=message):
        bench.figures(frequency, gains)


@pytest.mark.parametrize("shape, message", SHAPES.items())
def test_loop_shape_without_figures_in_a_file_raises(tmp_path, shape, message):
    frequency = sweep()
    gains = bench_gains(frequency)
    gains["hold"] = shaped_loop(shape, frequency)
    path = tmp_path / "loop_t.txt"
    write_wrdata(path, frequency, bench_columns(gains, frequency))

    with pytest.raises(MeasureError, match=message):
        bench.file_figures(path, bench.CONFIGURATIONS)


def test_no_configuration_raises():
    with pytest.raises(MeasureError):
        bench.figures(sweep(), {})


@pytest.mark.parametrize("frequency, gain", [
    ([1e2, 1e3], [10, 1]),
    ([1e2, 1e3, 1e4], [10, 1]),
    ([1e2, 1e3, 1e3, 1e4], [10, 5, 1, 0.1]),
    ([-1e2, 1e3, 1e4, 1e5], [10, 5, 1, 0.1]),
    ([1e2, 1e4, 1e3, 1e5], [10, 5, 1, 0.1]),
])
def test_short_or_unordered_sweep_raises(frequency, gain):
    with pytest.raises(MeasureError):
        bench.phase_margin(frequency, gain)
    with pytest.raises(MeasureError):
        bench.gain_db_at(frequency, gain)


def test_reference_outside_the_sweep_raises():
    frequency = np.logspace(4, 10, 241)
    loop = two_pole(frequency, 1e3, 1e5, 1e9)
    with pytest.raises(MeasureError):
        bench.gain_db_at(frequency, loop)


# POST SCRIPT

CONVERGED_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
loop_bench_done = 1
"""
FALLBACK_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
loop_bench_done = 1
"""


def post(folder, log=CONVERGED_LOG):
    if log is not None:
        (Path(folder) / "run.log").write_text(log)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "unacyc.benches.loop"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_post_script_prints_figures(tmp_path):
    good_file(tmp_path / "loop_t.txt")
    expected = bench.file_figures(tmp_path / "loop_t.txt", bench.CONFIGURATIONS)

    completed = post(tmp_path)

    assert completed.returncode == 0, completed.stderr
    values = printed(completed.stdout)
    assert values["loop_gain_db"] == pytest.approx(expected["loop_gain_db"], abs=1e-4)
    assert values["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=1e-4)
    for name in bench.CONFIGURATIONS:
        assert f"loop_gain_{name}_db" in values
        assert f"phase_margin_{name}_deg" in values
        assert 0 <= values[f"flatness_{name}_db"] < 1e-3
        for at, key in ((100.0, "100hz"), (1e4, "10khz")):
            assert values[f"loop_gain_{name}_{key}_db"] == pytest.approx(
                bench.gain_db_at(sweep(), bench_gains(sweep())[name], at), abs=1e-4)
        assert values[f"crossing_{name}_mhz"] == pytest.approx(expected["each"][name]["crossing_hz"] / 1e6,
                                                               abs=1e-4)


@pytest.mark.parametrize("case", ["garbled", "missing", "below_unity"])
def test_post_script_fails_without_good_data(tmp_path, case):
    if case == "garbled":
        (tmp_path / "loop_t.txt").write_text((CASES / "loop_t_garbled.txt").read_text())
    if case == "below_unity":
        frequency = sweep()
        gains = bench_gains(frequency)
        gains["input"] = shaped_loop("below_unity", frequency)
        write_wrdata(tmp_path / "loop_t.txt", frequency, bench_columns(gains, frequency))

    completed = post(tmp_path)

    assert completed.returncode != 0
    assert "loop_gain_db" not in completed.stdout
    assert "phase_margin_deg" not in completed.stdout
    assert "loop:" in completed.stderr


@pytest.mark.parametrize("angle, fails", [(44.9, False), (45.1, True), (-44.9, False), (-45.1, True)])
def test_sense_check_just_past_45_degrees(angle, fails):
    # a loop turned by a fixed angle at the 1 kHz reference
    frequency = sweep()
    a0, p2 = with_margin(70.0, 1e8, 1e-3)
    loop = two_pole(frequency, a0, 1e-3, p2) * np.exp(1j * math.radians(angle)) * 1j
    at = np.angle(loop[np.searchsorted(frequency, 1e3)], deg=True)
    assert at == pytest.approx(angle, abs=0.01)
    if fails:
        with pytest.raises(MeasureError, match="sense of negative feedback"):
            bench.phase_margin(frequency, loop)
    else:
        bench.phase_margin(frequency, loop)


def test_phase_margin_reference_above_the_sweep_raises():
    frequency = sweep()
    loop = two_pole(frequency, 1e4, 1e5, 1e9)
    with pytest.raises(MeasureError, match="lies above the sweep"):
        bench.phase_margin(frequency, loop, reference=2e10)
    with pytest.raises(MeasureError, match="below unity"):
        bench.phase_margin(frequency, loop, reference=frequency[-1])


@pytest.mark.parametrize("log, message", [(FALLBACK_LOG, "line 7: operating point found only by the transient fallback"),
                                          (None, "simulator log not found")])
def test_post_script_refuses_a_fallback_or_a_missing_log(tmp_path, log, message):
    good_file(tmp_path / "loop_t.txt")
    completed = post(tmp_path, log)
    assert completed.returncode != 0
    assert "loop_gain_db" not in completed.stdout
    assert message in completed.stderr


# GAIN MARGIN AND SEVERAL UNITY CROSSINGS

def three_pole(frequency, a0, p1, p2):
    return a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2) ** 2)


@pytest.mark.parametrize("margin_db", [5.9, 6.1])
def test_gain_margin_just_past_6_db(margin_db):
    # with p1 far below p2 the phase reaches -180 deg where f = p2 (90 + 2 x 45), and there
    # |T| = a0 p1 / (2 p2), so a0 = 2 p2 / p1 / 10^(GM/20)
    p1, p2 = 1e3, 1e8
    a0 = 2 * p2 / p1 / 10 ** (margin_db / 20)
    frequency = sweep(200)
    margin, where = bench.gain_margin(frequency, three_pole(frequency, a0, p1, p2), reference=1e2)
    assert margin == pytest.approx(margin_db, abs=0.02)
    assert where == pytest.approx(p2, rel=0.01)
    assert (margin >= 6.0) == (margin_db > 6.0)


def peaked(frequency, a0, p1, resonance, q):
    """A one-pole loop with a resonant pole pair, so that |T| crosses unity three times."""
    s = 1j * frequency / resonance
    return a0 / (1 + 1j * frequency / p1) / (1 + s / q + s * s)


@pytest.mark.parametrize("q, crossings_expected", [(20.0, 3), (1.2, 1)])
def test_smallest_phase_margin_over_every_crossing(q, crossings_expected):
    # the loop crosses unity near 10 MHz; with Q = 20 the pole pair at 50 MHz lifts it above unity
    # again (0.2 Q there), and its last crossing, past the pair, has the smaller margin
    frequency = sweep(400)
    loop = peaked(frequency, 1e3, 1e4, 5e7, q)
    magnitude = 20 * np.log10(np.abs(loop))
    crossings = np.nonzero(np.diff(np.sign(magnitude)))[0]
    assert len(crossings) == crossings_expected
    margin, where = bench.phase_margin(frequency, loop, reference=1e3)
    if crossings_expected == 3:
        assert where > 5e7 and margin < 20
    else:
        assert where == pytest.approx(frequency[crossings[0]], rel=0.02) and margin > 45


def test_gain_margin_without_a_phase_crossover_is_a_lower_bound():
    frequency = sweep()
    loop = two_pole(frequency, 1e4, 1e5, 1e9)
    margin, where = bench.gain_margin(frequency, loop)
    assert where is None
    assert margin == pytest.approx(-20 * np.log10(np.abs(loop[np.argmax(20 * np.log10(np.abs(loop)) < 0)])), abs=0.5)


@pytest.mark.parametrize("worse_first", [True, False])
def test_lowest_gain_margin_is_picked(worse_first):
    frequency = sweep(200)
    weak = three_pole(frequency, 2 * 1e8 / 1e3 / 10 ** (2.0 / 20), 1e3, 1e8)
    strong = three_pole(frequency, 2 * 1e8 / 1e3 / 10 ** (9.0 / 20), 1e3, 1e8)
    gains = {"reset": weak, "hold": strong} if worse_first else {"hold": strong, "reset": weak}
    result = bench.figures(frequency, gains, at=1e2)
    assert result["gain_margin_config"] == "reset"
    assert result["gain_margin_db"] == pytest.approx(2.0, abs=0.05)


# FLATNESS FROM 100 HZ TO 10 KHZ

def dominant(frequency, gain_db=67.0, pole=15e3):
    """A loop with its dominant pole in the window and a second pole far above it."""
    return 10 ** (gain_db / 20) / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / 3e8))


def window(frequency):
    return np.nonzero((frequency >= bench.FLAT_FROM) & (frequency <= bench.FLAT_TO * (1 + 1e-9)))[0]


def test_single_pole_loop_is_flat():
    frequency = sweep()
    departure, _ = bench.flatness(frequency, dominant(frequency))
    assert departure < 1e-3


@pytest.mark.parametrize("corner, zero", [(577.0, 0.1), (13.0, 1.6), (300.0, 30.0)])
def test_leakage_corner_of_the_virtual_ground_is_part_of_the_loop(corner, zero):
    # off-switch leakage on vg: T falls below the corner, by 14 dB at 100 Hz for the first case
    frequency = sweep()
    loop = dominant(frequency) * (1j * frequency + zero) / (1j * frequency + corner)
    departure, _ = bench.flatness(frequency, loop)
    _, _, fit = bench.flat_fit(frequency, loop)

    assert departure < 1e-3
    assert fit["pole_hz"] == pytest.approx(15e3, rel=1e-3)
    assert fit["corner_hz"] == pytest.approx(corner, rel=1e-2)


@pytest.mark.parametrize("edge", [150.0, 300.0, 500.0, 900.0])
@pytest.mark.parametrize("step_db", [1.0, -1.0])
def test_step_of_1_db_below_1_khz_fails(edge, step_db):
    frequency = sweep()
    loop = dominant(frequency) * np.where(frequency < edge, 10 ** (step_db / 20), 1.0)
    with pytest.raises(MeasureError, match="departs"):
        bench.flatness(frequency, loop)


@pytest.mark.parametrize("ripple_db, fails", [(0.099, False), (0.101, True)])
def test_ripple_just_past_0_1_db(ripple_db, fails):
    # the pattern + - - + is orthogonal to a level and a slope, so the fit does not take it up
    frequency = sweep()
    ripple = np.zeros(frequency.size)
    inside = window(frequency)[1:]
    ripple[inside] = ripple_db * np.resize([1, -1, -1, 1], inside.size)
    loop = dominant(frequency) * 10 ** (ripple / 20)
    if fails:
        with pytest.raises(MeasureError, match="departs"):
            bench.flatness(frequency, loop)
    else:
        departure, _ = bench.flatness(frequency, loop)
        assert departure == pytest.approx(ripple_db, abs=2e-3)


@pytest.mark.parametrize("low, high, message", [
    (110.0, 1e10, "does not span 100 to 10000 Hz"),
    (100.0, 9.9e3, "does not span 100 to 10000 Hz"),
    (99.0, 9.9e3, "does not span 100 to 10000 Hz"),
    (100.0, 1e4, None),
])
def test_sweep_must_span_100_hz_to_10_khz(low, high, message):
    frequency = np.logspace(math.log10(low), math.log10(high), 161)
    loop = dominant(frequency)
    if message is None:
        bench.flatness(frequency, loop)
    else:
        with pytest.raises(MeasureError, match=message):
            bench.flatness(frequency, loop)


def test_too_few_points_in_the_window_fail():
    frequency = np.logspace(2, 10, 33)   # four a decade, so nine from 100 Hz to 10 kHz
    bench.flatness(frequency, dominant(frequency))
    frequency = np.logspace(2, 10, 25)   # three a decade, seven in the window
    with pytest.raises(MeasureError, match="fewer than 9"):
        bench.flatness(frequency, dominant(frequency))


@pytest.mark.parametrize("stepped_first", [True, False])
def test_a_stepped_configuration_fails_the_figures_in_either_order(stepped_first):
    frequency = sweep()
    gains = bench_gains(frequency)
    stepped = gains["hold"] * np.where(frequency < 500, 10 ** (1 / 20), 1.0)
    pairs = [("hold", stepped), ("input", gains["input"])]
    with pytest.raises(MeasureError, match="departs"):
        bench.figures(frequency, dict(pairs if stepped_first else pairs[::-1]))


def test_figures_carry_the_flatness_of_each_configuration():
    frequency = sweep()
    figures = bench.figures(frequency, bench_gains(frequency))
    assert all(0 <= values["flatness_db"] < 1e-3 for values in figures["each"].values())


def test_post_script_fails_a_loop_that_is_not_flat(tmp_path):
    frequency = sweep()
    gains = bench_gains(frequency)
    gains["input"] = gains["input"] * np.where(frequency < 500, 10 ** (1 / 20), 1.0)
    write_wrdata(tmp_path / "loop_t.txt", frequency, bench_columns(gains, frequency))

    completed = post(tmp_path)

    assert completed.returncode != 0
    assert "loop_gain_db" not in completed.stdout
    assert "departs" in completed.stderr
