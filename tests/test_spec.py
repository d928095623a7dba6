import copy
import math
import tomllib
from pathlib import Path

import pytest

from unacyc import kit
from unacyc.spec import (BUDGET_KEYS, TABLES, Budget, Spec, SpecError, check_supply, corners,
                         corners_from_dict, describe, from_dict, limits, limits_from_dict, read)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEFAULT = ROOT / "specs" / "rsd6_sg13g2.toml"
LIMITS = ROOT / "signoff" / "rsd_cell.limits.toml"


@pytest.fixture
def data():
    return tomllib.loads(DEFAULT.read_text())


def changed(data, table, key, value):
    result = copy.deepcopy(data)
    result[table][key] = value
    return result


# DEFAULT SPECIFICATION
def test_default_values():
    spec = read(DEFAULT)
    assert isinstance(spec, Spec) and isinstance(spec.budget, Budget)
    assert spec.kit == "ihp-sg13g2"
    assert spec.bits == 6 and isinstance(spec.bits, int)
    assert spec.fsr_vpp == 0.4
    assert spec.clock_hz == 10e6
    assert (spec.vdd_min, spec.vdd_nominal, spec.vdd_max) == (1.08, 1.2, 1.2)
    assert spec.vcm == 0.6 and spec.ibias_a == 5e-6
    assert spec.budget.units_per_cap == 4 and spec.timing.gap_s == 1e-9
    assert spec.kit_module is kit


def test_derived_values():
    spec = read(DEFAULT)
    assert spec.lsb == pytest.approx(6.25e-3)
    assert spec.vr == pytest.approx(0.2)
    assert spec.threshold == pytest.approx(0.1)
    assert (spec.vthn, spec.vthp) == (pytest.approx(0.5), pytest.approx(0.7))
    assert (spec.vrefn, spec.vrefp) == (pytest.approx(0.4), pytest.approx(0.8))
    assert spec.period == pytest.approx(100e-9)
    assert spec.transfer_phase == pytest.approx(50e-9)
    # 50 ns less two 1 ns gaps and the 8 ns comparator margin
    assert spec.settle_window == pytest.approx(40e-9)
    assert spec.levels() == pytest.approx({"vcm": 0.6, "vrefp": 0.8, "vrefn": 0.4, "vthp": 0.7, "vthn": 0.5})


def test_spec_is_frozen():
    spec = read(DEFAULT)
    with pytest.raises(AttributeError):
        spec.bits = 7


def test_describe_lists_values_and_corners():
    text = describe(read(DEFAULT), corners(LIMITS))
    assert "lsb" in text and "0.00625" in text
    assert "budget.phase_margin_margin_deg" in text and "timing.gap_s" in text
    assert "corner.ss_cold" in text and "-40" in text


# BAD FILES
@pytest.mark.parametrize("case, key", [
    ("spec_missing_key", "adc.bits: missing"),
    ("spec_wrong_type", "adc.fsr_vpp: expected float, got str"),
    ("spec_out_of_range", "adc.bits: 13 is outside 3 .. 12"),
    ("spec_unknown_key", "budget.settle_time_ns: unknown key"),
    ("spec_no_settling", "timing.gap_s, timing.comparator_margin_s"),
    ("spec_nokit", "kit: unknown kit 'nokit'"),
    ("spec_vdd_order", "supply.vdd_min"),
    ("spec_vcm_outside", "bias.vcm"),
])
def test_bad_case_names_key(case, key):
    path = CASES / f"{case}.toml"
    with pytest.raises(SpecError) as err:
        read(path)
    assert key in str(err.value)
    assert str(path) in str(err.value)


def test_garbled_file():
    path = CASES / "spec_garbled.toml"
    with pytest.raises(SpecError, match="not valid TOML") as err:
        read(path)
    assert "line 10" in str(err.value)


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="file not found"):
        read(tmp_path / "absent.toml")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00kit")
    with pytest.raises(SpecError, match="cannot be read"):
        read(path)


# LIMITS OF EVERY KEY
def past(kind, bound, direction):
    if kind is int:
        return bound + direction
    return math.nextafter(bound, direction * math.inf)


RANGED = [(table, key, rule) for table, rules in TABLES.items() for key, rule in rules.items()]


@pytest.mark.parametrize("table, key, rule", RANGED, ids=[f"{t}.{k}" for t, k, _ in RANGED])
def test_just_past_each_limit(data, table, key, rule):
    kind, low, high = rule
    for value in (past(kind, low, -1), past(kind, high, +1)):
        with pytest.raises(SpecError, match=f"^{table}.{key}: .* is outside"):
            from_dict(changed(data, table, key, value))


@pytest.mark.parametrize("table, key, value, others", [
    ("adc", "bits", 3, {}),
    ("adc", "bits", 12, {}),
    ("adc", "fsr_vpp", 0.05, {}),
    ("adc", "fsr_vpp", 2.0, {("bias", "vcm"): 1.0, ("supply", "vdd_min"): 2.0,
                             ("supply", "vdd_nominal"): 2.0, ("supply", "vdd_max"): 2.0}),
    ("adc", "clock_hz", 1e5, {}),
    ("adc", "clock_hz", 1e9, {("timing", "gap_s"): 1e-10, ("timing", "comparator_margin_s"): 1e-10}),
    ("adc", "duty", 0.3, {}),
    ("adc", "duty", 0.7, {}),
    ("supply", "vdd_min", 0.5, {("bias", "vcm"): 0.25}),
    ("supply", "vdd_max", 2.0, {}),
    ("bias", "ibias_a", 1e-7, {}),
    ("bias", "ibias_a", 1e-3, {}),
    ("budget", "unit_cap_um", 2.0, {}),
    ("budget", "unit_cap_um", 30.0, {}),
    ("budget", "units_per_cap", 1, {}),
    ("budget", "units_per_cap", 64, {}),
    ("budget", "wiring_cap_f", 0.0, {}),
    ("budget", "phase_margin_margin_deg", 30.0, {}),
    ("timing", "gap_s", 0.0, {}),
])
def test_at_limit_passes(data, table, key, value, others):
    data = changed(data, table, key, value)
    for (other_table, other_key), other in others.items():
        data[other_table][other_key] = other
    spec = from_dict(data)
    assert getattr({"budget": spec.budget, "timing": spec.timing}.get(table, spec), key) == value


# TYPES
@pytest.mark.parametrize("table, key, value, message", [
    ("adc", "bits", 6.0, "adc.bits: expected int, got float"),
    ("adc", "bits", True, "adc.bits: expected int, got bool"),
    ("adc", "clock_hz", "10 MHz", "adc.clock_hz: expected float, got str"),
    ("supply", "vdd_min", [1.08], "supply.vdd_min: expected float, got list"),
    ("budget", "units_per_cap", 4.5, "budget.units_per_cap: expected int"),
])
def test_wrong_type(data, table, key, value, message):
    with pytest.raises(SpecError, match=message):
        from_dict(changed(data, table, key, value))


def test_int_accepted_for_float(data):
    spec = from_dict(changed(data, "supply", "vdd_max", 2))
    assert spec.vdd_max == 2.0 and isinstance(spec.vdd_max, float)


def test_kit_must_be_text(data):
    data["kit"] = 3
    with pytest.raises(SpecError, match="^kit: expected str"):
        from_dict(data)


def test_missing_table(data):
    del data["budget"]
    with pytest.raises(SpecError, match="^budget: missing table"):
        from_dict(data)


def test_table_that_is_a_value(data):
    data["bias"] = 0.6
    with pytest.raises(SpecError, match="^bias: expected a table"):
        from_dict(data)


def test_unknown_top_level_key(data):
    data["adc_extra"] = {}
    with pytest.raises(SpecError, match="^adc_extra: unknown key"):
        from_dict(data)


@pytest.mark.parametrize("key", sorted(BUDGET_KEYS))
def test_every_budget_key_required(data, key):
    del data["budget"][key]
    with pytest.raises(SpecError, match=f"^budget.{key}: missing"):
        from_dict(data)


# CROSS CHECKS
def test_supply_order(data):
    from_dict(changed(data, "supply", "vdd_min", 1.2))
    with pytest.raises(SpecError, match="^supply.vdd_min: .* above supply.vdd_nominal"):
        from_dict(changed(data, "supply", "vdd_min", 1.21))
    with pytest.raises(SpecError, match="^supply.vdd_nominal: .* above supply.vdd_max"):
        from_dict(changed(data, "supply", "vdd_max", 1.19))


def test_vcm_window_both_sides(data):
    # 0.6 V +- 0.2 V: the window is vcm in 0.2 .. 0.88 V at vdd_min 1.08 V
    from_dict(changed(data, "bias", "vcm", 0.2))
    from_dict(changed(data, "bias", "vcm", 0.88))
    for vcm in (0.199, 0.881):
        with pytest.raises(SpecError, match="^bias.vcm: .* outside 0 .. supply.vdd_min"):
            from_dict(changed(data, "bias", "vcm", vcm))


def test_settling_window_inside_the_transfer_phase(data):
    # 50 ns phase: two gaps of 1 ns and a margin just under 48 ns leave a little time
    data = changed(data, "timing", "comparator_margin_s", 47.9e-9)
    assert from_dict(data).settle_window == pytest.approx(0.1e-9)
    with pytest.raises(SpecError, match="^timing.gap_s, timing.comparator_margin_s: .* no settling time"):
        from_dict(changed(data, "timing", "comparator_margin_s", 48e-9))
    with pytest.raises(SpecError, match="adc.duty"):
        from_dict(changed(data, "adc", "duty", 0.53))


# LIMITS
def test_limits_rows_and_bounds():
    result = limits(LIMITS)
    assert result.bound("settling", "max") == 40.0
    assert result.bound("loop_gain", "min") == 55.0
    assert result.temp_max == 85.0 and result.vdd_range == (1.08, 1.2)


def test_limits_missing_row_or_bound_fails():
    data = tomllib.loads(LIMITS.read_text())
    result = limits_from_dict(data, "limits.toml")
    with pytest.raises(SpecError, match="limits.toml: spec row 'bandwidth' is missing"):
        result.bound("bandwidth", "min")
    with pytest.raises(SpecError, match="spec row 'settling' has no number for min"):
        result.bound("settling", "min")
    data["spec"][0]["min"] = "55"
    with pytest.raises(SpecError, match="no number"):
        limits_from_dict(data).bound("loop_gain", "min")


def test_limits_garbled_spec_rows():
    data = tomllib.loads(LIMITS.read_text())
    data["spec"] = {"name": "loop_gain"}
    with pytest.raises(SpecError, match="expected a list"):
        limits_from_dict(data)
    data["spec"] = [{"figure": "loop.loop_gain_db"}]
    with pytest.raises(SpecError, match=r"spec\[0\]: expected a table with a name"):
        limits_from_dict(data)


@pytest.mark.parametrize("key, value, fails", [
    ("vdd_min", 1.08, False), ("vdd_min", 1.0799, True), ("vdd_min", 1.0801, True),
    ("vdd_max", 1.2001, True), ("vdd_max", 1.1999, True),
])
def test_supply_must_match_the_corners(data, key, value, fails):
    data = changed(data, "supply", key, value)
    if key == "vdd_max" and value < 1.2:
        data["supply"]["vdd_nominal"] = value
    spec = from_dict(data)
    if fails:
        with pytest.raises(SpecError, match="^supply.vdd_min, supply.vdd_max: .* disagree with the corners"):
            check_supply(spec, limits(LIMITS))
    else:
        check_supply(spec, limits(LIMITS))


# CORNERS
def test_corners_of_the_limits_file():
    result = corners(LIMITS)
    assert [corner.name for corner in result] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert all(isinstance(corner, kit.Corner) for corner in result)
    cold = result[2]
    assert (cold.process, cold.vdd, cold.temp, cold.cap) == ("ss", 1.08, -40.0, "wcs")
    assert result[0].cap == "typ"
    assert cold.model_lines() == [".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs"]


def test_corners_default_path(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert len(corners()) == 5


def test_corner_unknown_process():
    path = CASES / "spec_corner_process.toml"
    with pytest.raises(SpecError, match=r"corner\[1\].process: unknown process 'sx'") as err:
        corners(path)
    assert str(path) in str(err.value)


def test_no_corners():
    with pytest.raises(SpecError, match="corner: no \\[\\[corner\\]\\] table"):
        corners(CASES / "spec_corner_none.toml")


def test_corners_garbled_and_missing(tmp_path):
    with pytest.raises(SpecError, match="not valid TOML"):
        corners(CASES / "spec_garbled.toml")
    with pytest.raises(SpecError, match="file not found"):
        corners(tmp_path / "absent.toml")


def corner_data(**change):
    table = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    table.update(change)
    return {"kit": "ihp-sg13g2", "corner": [table]}


@pytest.mark.parametrize("change, message", [
    ({"cap": "worst"}, r"corner\[0\].cap: unknown capacitor corner"),
    ({"vdd": 2.01}, r"corner\[0\].vdd: 2.01 is outside"),
    ({"vdd": 0.49}, r"corner\[0\].vdd: 0.49 is outside"),
    ({"temp": -56}, r"corner\[0\].temp"),
    ({"temp": 151}, r"corner\[0\].temp"),
    ({"temp": "hot"}, r"corner\[0\].temp: expected float"),
    ({"volts": 1.2}, r"corner\[0\].volts: unknown key"),
])
def test_bad_corner(change, message):
    with pytest.raises(SpecError, match=message):
        corners_from_dict(corner_data(**change))


def test_corner_missing_key():
    data = corner_data()
    del data["corner"][0]["vdd"]
    with pytest.raises(SpecError, match=r"corner\[0\].vdd: missing"):
        corners_from_dict(data)


def test_corner_listed_twice():
    data = corner_data()
    data["corner"].append(dict(data["corner"][0]))
    with pytest.raises(SpecError, match=r"corner\[1\].name: corner 'tt' is listed twice"):
        corners_from_dict(data)


def test_corner_kit_unknown():
    data = corner_data()
    data["kit"] = "nokit"
    with pytest.raises(SpecError, match="kit: unknown kit 'nokit'"):
        corners_from_dict(data)
