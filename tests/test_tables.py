import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from helpers import boosted_resistance, gate_resistance
from unacyc import kit, sim, tables

LIMITS = Path(__file__).parents[1] / "signoff" / "rsd_cell.limits.toml"
SMALL = tables.Grid(lengths=(0.13e-6, 0.5e-6, 1e-6), vgs=(0.0, 1.2, 0.05),
                    vds=(0.05, 0.3, 0.6, 1.2), vsb=(0.0, 0.2, 0.2), switch_step=0.02)


def corner(name):
    entries = tomllib.loads(LIMITS.read_text())["corner"]
    entry = next(entry for entry in entries if entry["name"] == name)
    return kit.Corner(**entry)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    paths = tables.build(folder, [corner("tt"), corner("ss_cold")], workers=2, grid=SMALL)
    assert [path.name for path in paths] == ["tt.npz", "ss_cold.npz"]
    return folder


@pytest.fixture(scope="module")
def table(built):
    return tables.Tables(built)


def op_point(folder, device, corner_name, length, vgs, vds, vsb, ac=False):
    text, names = tables.op_deck(corner(corner_name), device, length, vgs, vds, vsb, ac=ac)
    values = sim.run(sim.prepare(folder, text), names + (["cgate", "cdrain"] if ac else []))
    name = tables.DEVICES[device]
    op = {quantity: values[kit.op_vector("xm0", name, quantity)] for quantity in tables.OP_QUANTITIES}
    return tables.per_width(op), values


def switch_slope(folder, corner_name, voltage):
    """R times W of a transmission gate of the switch tables' finger width around voltage."""
    return gate_resistance(folder, corner(corner_name), tables.SWITCH_WIDTH, voltage) * tables.SWITCH_WIDTH


# GM/ID POINTS

@pytest.mark.parametrize("device, corner_name, length, vgs, vds, vsb", [
    ("nmos", "tt", 0.5e-6, 0.6, 0.6, 0.0),
    ("pmos", "ss_cold", 1e-6, 0.6, 0.3, 0.2),
])
def test_table_point_against_op_and_slope(table, tmp_path, device, corner_name, length, vgs, vds, vsb):
    mos = table.mos(device, corner_name)
    direct, _ = op_point(tmp_path / "op", device, corner_name, length, vgs, vds, vsb)
    for quantity in ("id", "gm", "gds", "cgg", "cdd", "vth", "vdsat"):
        assert mos.lookup(quantity, length, vgs, vds, vsb) == pytest.approx(direct[quantity], rel=1e-4)

    # gm by hand, from the drain current of two op runs 10 mV apart
    below, _ = op_point(tmp_path / "below", device, corner_name, length, vgs - 5e-3, vds, vsb)
    above, _ = op_point(tmp_path / "above", device, corner_name, length, vgs + 5e-3, vds, vsb)
    slope = (above["id"] - below["id"]) / 10e-3
    assert mos.lookup("gm", length, vgs, vds, vsb) == pytest.approx(slope, rel=0.02)


def test_capacitances_against_ac_admittance(table, tmp_path):
    length, vgs, vds = 0.5e-6, 0.6, 0.6
    _, values = op_point(tmp_path, "nmos", "tt", length, vgs, vds, 0.0, ac=True)
    mos = table.mos("nmos", "tt")
    assert mos.lookup("cgg", length, vgs, vds) * tables.WIDTH == pytest.approx(values["cgate"], rel=0.02)
    assert mos.lookup("cdd", length, vgs, vds) * tables.WIDTH == pytest.approx(values["cdrain"], rel=0.02)


def test_interpolation_between_grid_points(table, tmp_path):
    point = (0.7e-6, 0.625, 0.45, 0.1)
    direct, _ = op_point(tmp_path, "nmos", "tt", *point)
    mos = table.mos("nmos", "tt")
    for quantity in ("id", "gm", "cgg", "cdd"):
        assert mos.lookup(quantity, *point) == pytest.approx(direct[quantity], rel=0.1)

    # the test grid has VDS points at 0.3 and 0.6 only, so gds is the least exact
    assert mos.lookup("gds", *point) == pytest.approx(direct["gds"], rel=0.25)


def test_at_gmid_lands_on_the_requested_gmid(table, tmp_path):
    point = table.at_gmid("nmos", "tt", gmid=12.0, L=0.5e-6, VDS=0.3, VSB=0.0)
    assert set(point) >= {"id_w", "gm_gds", "cgg_w", "cdd_w", "vgs", "vdsat", "ft"}
    assert point["gm_id"] == pytest.approx(12.0, rel=1e-3)

    direct, _ = op_point(tmp_path, "nmos", "tt", 0.5e-6, point["vgs"], 0.3, 0.0)
    assert direct["gm"] / direct["id"] == pytest.approx(12.0, rel=0.03)
    assert point["id_w"] == pytest.approx(direct["id"], rel=0.05)
    assert point["gm_gds"] == pytest.approx(direct["gm"] / direct["gds"], rel=0.1)
    assert point["ft"] == pytest.approx(direct["gm"] / (2 * math.pi * direct["cgg"]), rel=0.05)


def test_at_gmid_limits(table):
    mos = table.mos("pmos", "ss_cold")
    vgs = np.arange(0, 1.2001, 2.5e-3)
    curve = mos.lookup_all(np.full_like(vgs, 0.5e-6), vgs, 0.3, 0.0)
    ratio = curve["gm"] / curve["id"]
    peak, least = ratio.max(), ratio[-1]

    assert mos.at_gmid(peak * 0.999, 0.5e-6, 0.3)["gm_id"] == pytest.approx(peak * 0.999, rel=1e-3)
    with pytest.raises(tables.TableError, match="above the largest"):
        mos.at_gmid(peak * 1.001, 0.5e-6, 0.3)
    assert mos.at_gmid(least * 1.001, 0.5e-6, 0.3)["vgs"] < 1.2
    with pytest.raises(tables.TableError, match="below the smallest"):
        mos.at_gmid(least * 0.999, 0.5e-6, 0.3)


def test_lookup_outside_the_table_raises(table):
    mos = table.mos("nmos", "tt")
    assert mos.lookup("gm", 0.13e-6, 0.6, 0.3) > 0
    assert mos.lookup("gm", 1e-6, 0.6, 1.2, 0.2) > 0
    for point in ((0.129e-6, 0.6, 0.3, 0.0), (1.01e-6, 0.6, 0.3, 0.0), (0.5e-6, 1.21, 0.3, 0.0),
                  (0.5e-6, 0.6, 0.04, 0.0), (0.5e-6, 0.6, 0.3, 0.21), (0.5e-6, 0.6, 0.3, -0.01)):
        with pytest.raises(tables.TableError, match="outside the table"):
            mos.lookup("gm", *point)
    with pytest.raises(KeyError):
        mos.lookup("gain", 0.5e-6, 0.6, 0.3)
    with pytest.raises(KeyError):
        table.mos("unknown_nmos", "tt")


def test_gm_grows_with_vgs_and_vth_with_vsb(table):
    for device in ("nmos", "pmos"):
        mos = table.mos(device, "tt")
        assert mos.lookup("gm", 0.5e-6, 0.6, 0.3) > mos.lookup("gm", 0.5e-6, 0.5, 0.3)
        assert mos.lookup("vth", 0.5e-6, 0.6, 0.3, 0.2) > mos.lookup("vth", 0.5e-6, 0.6, 0.3, 0.0)


# SWITCHES

@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_switch_resistance_against_op_slope(table, tmp_path, corner_name):
    voltage = 0.6
    by_hand = switch_slope(tmp_path, corner_name, voltage)
    assert table.switch("tg", corner_name).r_w(voltage) == pytest.approx(by_hand, rel=0.05)


@pytest.mark.parametrize("corner_name, voltage, boost", [("ss_cold", 0.8, 0.9), ("tt", 0.4, 1.1)])
def test_bootstrapped_switch_against_op_slope(table, tmp_path, corner_name, voltage, boost):
    by_hand = boosted_resistance(tmp_path, corner(corner_name), tables.SWITCH_WIDTH, voltage, boost)
    assert table.boot(corner_name).r_w(voltage, boost) == pytest.approx(by_hand * tables.SWITCH_WIDTH, rel=0.05)


def test_bootstrapped_switch_conducts_more_with_more_boost_and_less_body(table):
    boot = table.boot("ss_cold")
    assert boot.r_w(0.6, 1.0) < boot.r_w(0.6, 0.8) < boot.r_w(0.6, 0.6)
    assert boot.r_w(0.4, 0.9) < boot.r_w(0.8, 0.9)
    assert boot.cgg_w(0.6, 1.0) > 0


@pytest.mark.parametrize("voltage, boost", [(1.09, 0.9), (-0.01, 0.9), (0.6, 0.49), (0.6, 1.21)])
def test_bootstrapped_switch_outside_the_table_raises(table, voltage, boost):
    with pytest.raises(tables.TableError, match="outside"):
        table.boot("ss_cold").r_w(voltage, boost)


def test_switch_kinds_add_up(table):
    for voltage in (0.0, 0.3, 0.6, 1.0):
        nmos, pmos, gate = (table.switch(kind, "ss_cold") for kind in ("nmos", "pmos", "tg"))
        conductance = 1 / nmos.r_w(voltage) + 1 / pmos.r_w(voltage)
        assert gate.r_w(voltage) == pytest.approx(1 / conductance, rel=1e-6)
        assert gate.cj_w(voltage) == pytest.approx(nmos.cj_w(voltage) + pmos.cj_w(voltage), rel=1e-6)
        assert gate.c_w(voltage) > gate.cj_w(voltage)

    # NMOS conducts at the bottom and PMOS at the top of the range
    nmos, pmos = table.switch("nmos", "ss_cold"), table.switch("pmos", "ss_cold")
    assert nmos.r_w(0.1) < pmos.r_w(0.1)
    assert pmos.r_w(0.9) < nmos.r_w(0.9)


def test_mid_rail_switch_is_worst_at_ss_cold(table):
    cold, typical = table.switch("tg", "ss_cold"), table.switch("tg", "tt")
    assert cold.r_w(0.6) > 3 * typical.r_w(0.6)
    assert cold.r_w(0.6) > cold.r_w(0.4) and cold.r_w(0.6) > cold.r_w(0.8)


def test_switch_voltage_outside_the_table_raises(table):
    gate = table.switch("tg", "ss_cold")
    assert gate.r_w(1.08) > 0
    with pytest.raises(tables.TableError, match="outside"):
        gate.r_w(1.09)
    with pytest.raises(tables.TableError, match="outside"):
        gate.cj_w(-0.01)
    with pytest.raises(KeyError):
        table.switch("unknown_gate", "tt")


# FILES

def test_missing_folder_or_corner_raises(built, tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.Tables(tmp_path / "none")
    with pytest.raises(FileNotFoundError, match="ff_hot"):
        tables.Tables(built).mos("nmos", "ff_hot")
    assert tables.Tables(built).corners() == ["ss_cold", "tt"]
    assert tables.Tables(built).vdd("ss_cold") == pytest.approx(1.08)


def test_garbled_table_file_raises(tmp_path):
    (tmp_path / "tt.npz").write_text("not a table\n")
    with pytest.raises(tables.TableError, match="tt.npz"):
        tables.Tables(tmp_path).mos("nmos", "tt")


def damaged(built, tmp_path, change):
    with np.load(built / "tt.npz") as archive:
        data = {key: archive[key] for key in archive.files}
    change(data)
    tmp_path.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(tmp_path / "tt.npz", **data)
    return tables.Tables(tmp_path)


def test_table_without_the_bootstrapped_switch_raises(built, tmp_path):
    result = damaged(built, tmp_path, lambda data: data.pop("switch_boot_r_w"))
    with pytest.raises(tables.TableError, match="switch_boot_r_w missing"):
        result.boot("tt")


def test_table_with_a_missing_quantity_raises(built, tmp_path):
    result = damaged(built, tmp_path, lambda data: data.pop("pmos_cgg"))
    with pytest.raises(tables.TableError, match="pmos_cgg missing"):
        result.mos("nmos", "tt")


def test_table_with_a_value_that_is_not_finite_raises(built, tmp_path):
    def spoil(data):
        data["nmos_gm"][0, 0, 0, 0] = np.nan
    with pytest.raises(tables.TableError, match="nmos_gm holds values that are not finite"):
        damaged(built, tmp_path, spoil).switch("tg", "tt")


def test_table_of_another_corner_or_kit_raises(built, tmp_path):
    def rename(data):
        data["corner"] = np.array("ss_cold")
    with pytest.raises(tables.TableError, match="holds corner ss_cold"):
        damaged(built, tmp_path / "a", rename).mos("nmos", "tt")

    def other_kit(data):
        data["kit"] = np.array("nokit")
    with pytest.raises(tables.TableError, match="kit nokit"):
        damaged(built, tmp_path / "b", other_kit).mos("nmos", "tt")


def test_grid_needs_two_rising_values():
    with pytest.raises(ValueError, match="vds"):
        tables.Grid(vds=(0.3,)).check()
    with pytest.raises(ValueError, match="lengths"):
        tables.Grid(lengths=(1e-6, 0.5e-6)).check()


def test_build_fails_when_a_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "OP_QUANTITIES", tables.OP_QUANTITIES + ("unknown_quantity",))
    with pytest.raises(sim.SimError, match="tt_nmos"):
        tables.build(tmp_path, [corner("tt")], workers=1, grid=SMALL)


# IN-DECK SWEEP

def test_in_deck_sweep_matches_one_process_per_point(tmp_path):
    grid = tables.Grid(lengths=(0.13e-6, 0.5e-6), vgs=(0.4, 0.6, 0.2), vds=(0.3, 0.6), vsb=(0.0, 0.2, 0.2))
    result = tables.compare_speed(tmp_path, corner("tt"), "pmos", grid)
    assert result["points"] == 16
    assert result["largest_difference"] < 1e-4


# SWEEP CHECKS
# Columns as ngspice writes them: the control loop steps VDS, the dc sweep
# steps VSB (second source) and VGS (first source, fastest).

TINY = tables.Grid(lengths=(0.13e-6, 0.5e-6), vgs=(0.0, 1.2, 0.6), vds=(0.6, 1.2), vsb=(0.0, 0.4, 0.2))


def marker(length, vgs, vds, vsb):
    """A value that differs at every point, so a misplaced row shows."""
    return length * 1e6 + vgs + 10 * vds + 100 * vsb


def sweep_columns(device, grid=TINY, shift=None, order=("vds", "vsb", "vgs")):
    """Columns of a device sweep; shift = (axis, value or None for all, volts)."""
    name = tables.DEVICES[device]
    axes = {axis: grid.axis(axis) for axis in ("vgs", "vds", "vsb")}
    rows = []
    for outer in axes[order[0]]:
        for middle in axes[order[1]]:
            for inner in axes[order[2]]:
                rows.append(dict(zip(order, (outer, middle, inner))))

    columns = {"v-sweep": [], "v(s)": [], "v(d)": []}
    for index in range(len(grid.lengths)):
        for quantity in tables.OP_QUANTITIES:
            columns[kit.op_vector(f"xm{index}", name, quantity)] = []
    sign = 1 if device == "nmos" else -1
    for row in rows:
        applied = dict(row)
        if shift is not None:
            axis, where, amount = shift
            if where is None or row[axis] == where:
                applied[axis] += amount
        columns["v-sweep"].append(applied["vgs"])
        columns["v(s)"].append(sign * applied["vsb"])
        columns["v(d)"].append(sign * (applied["vsb"] + applied["vds"]))
        for index, length in enumerate(grid.lengths):
            for position, quantity in enumerate(tables.OP_QUANTITIES, 1):
                value = position * marker(length, row["vgs"], row["vds"], row["vsb"])
                columns[kit.op_vector(f"xm{index}", name, quantity)].append(value)
    return {key: np.array(values) for key, values in columns.items()}


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_sweep_columns_fill_the_tables(device):
    result = tables._device_arrays(device, TINY, sweep_columns(device), "deck.sp")
    assert result["id"].shape == (2, 3, 2, 3)
    vth_position = tables.OP_QUANTITIES.index("vth") + 1
    for index, length in enumerate(TINY.lengths):
        for i, vgs in enumerate(TINY.axis("vgs")):
            for j, vds in enumerate(TINY.axis("vds")):
                for k, vsb in enumerate(TINY.axis("vsb")):
                    expected = marker(length, vgs, vds, vsb)
                    assert result["id"][index, i, j, k] * tables.WIDTH == pytest.approx(expected)
                    assert result["vth"][index, i, j, k] == pytest.approx(vth_position * expected)


@pytest.mark.parametrize("rows", [slice(0, -1), slice(1, None), slice(0, 0)])
def test_sweep_with_a_wrong_point_count_raises(rows):
    columns = {key: values[rows] for key, values in sweep_columns("nmos").items()}
    count = len(columns["v-sweep"])
    with pytest.raises(sim.SimError, match=f"deck.sp: {count} sweep points, expected 18"):
        tables._device_arrays("nmos", TINY, columns, "deck.sp")


def test_sweep_with_one_point_more_raises():
    columns = {key: np.append(values, values[-1]) for key, values in sweep_columns("nmos").items()}
    with pytest.raises(sim.SimError, match="19 sweep points, expected 18"):
        tables._device_arrays("nmos", TINY, columns, "deck.sp")


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("axis", ["vgs", "vsb", "vds"])
@pytest.mark.parametrize("amount", [0.5e-6, -0.5e-6])
def test_sweep_within_the_tolerance_passes(device, axis, amount):
    columns = sweep_columns(device, shift=(axis, None, amount))
    result = tables._device_arrays(device, TINY, columns, "deck.sp")
    assert result["id"][1, 2, 1, 2] * tables.WIDTH == pytest.approx(marker(0.5e-6, 1.2, 1.2, 0.4))


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("axis, value, amount", [
    ("vgs", 0.0, 1.5e-6),
    ("vsb", 0.0, 1.5e-6),
    ("vgs", 0.6, 1e-3),
    ("vsb", 0.2, -1e-3),
    ("vds", 0.6, 1e-3),
    ("vgs", 1.2, 1.5e-6),
    ("vsb", 0.4, 1.5e-6),
    ("vds", 1.2, 1.5e-6),
])
def test_sweep_off_the_grid_raises(device, axis, value, amount):
    columns = sweep_columns(device, shift=(axis, value, amount))
    with pytest.raises(sim.SimError, match=f"{axis.upper()} of the sweep does not follow the grid"):
        tables._device_arrays(device, TINY, columns, "deck.sp")


def test_sweep_with_the_loops_swapped_raises():
    columns = sweep_columns("nmos", order=("vsb", "vds", "vgs"))
    with pytest.raises(sim.SimError, match="VSB of the sweep does not follow the grid"):
        tables._device_arrays("nmos", TINY, columns, "deck.sp")


def test_sweep_without_a_column_raises():
    columns = sweep_columns("pmos")
    columns.pop("v(d)")
    with pytest.raises(KeyError, match=r"v\(d\)"):
        tables._device_arrays("pmos", TINY, columns, "deck.sp")


# SWITCH SWEEP CHECKS

def switch_columns(voltage):
    voltage = np.asarray(voltage, dtype=float)
    columns = {"v-sweep": voltage}
    for instance, name, rising in (("xn", kit.NMOS, False), ("xp", kit.PMOS, True)):
        ramp = voltage if rising else voltage[::-1]
        columns[kit.op_vector(instance, name, "ids")] = 1e-6 + 1e-4 * ramp
        for position, quantity in enumerate(("cdd", "cgdol", "cjd"), 1):
            columns[kit.op_vector(instance, name, quantity)] = position * 1e-16 * (1 + ramp)
    for index, boost in enumerate(tables.BOOSTS):
        columns[kit.op_vector(f"xb{index}", kit.NMOS, "ids")] = 1e-5 * boost * (2 - voltage)
        columns[kit.op_vector(f"xb{index}", kit.NMOS, "cgg")] = 1e-15 * (1 + boost) + 0 * voltage
    return columns


@pytest.mark.parametrize("last", [1.2, 1.2 - 0.5e-6, 1.2 + 0.5e-6])
def test_switch_sweep_from_zero_to_vdd_passes(last):
    voltage = np.append(np.linspace(0, 1.2, 13)[:-1], last)
    arrays = tables._switch_arrays(switch_columns(voltage), corner("tt"), "switch.sp")
    assert np.array_equal(arrays["switch_v"], voltage)
    assert np.all(arrays["switch_tg_r_w"] < arrays["switch_nmos_r_w"])
    assert np.all(arrays["switch_tg_r_w"] < arrays["switch_pmos_r_w"])


def changed(values, index, value):
    values = np.array(values, dtype=float)
    values[index] = value
    return values


RAMP = np.linspace(0, 1.2, 13)


@pytest.mark.parametrize("corner_name, voltage", [
    ("tt", changed(RAMP, 0, 1e-6)),
    ("tt", changed(RAMP, 0, -1e-6)),
    ("tt", changed(RAMP, -1, 1.2 - 1.5e-6)),
    ("tt", changed(RAMP, -1, 1.2 + 1.5e-6)),
    ("tt", np.linspace(0, 1.08, 13)),
    ("ss_cold", RAMP),
    ("tt", changed(RAMP, 5, RAMP[4])),
    ("tt", changed(RAMP, 5, RAMP[4] - 0.01)),
    ("tt", RAMP[::-1]),
    ("tt", [0.0]),
], ids=["start above", "start below", "end short", "end past", "vdd of ss", "vdd of tt",
        "repeated point", "falling step", "reversed", "one point"])
def test_switch_sweep_that_misses_the_range_raises(corner_name, voltage):
    item = corner(corner_name)
    with pytest.raises(sim.SimError, match=f"switch.sp: channel voltage does not sweep 0 to {item.vdd:g} V"):
        tables._switch_arrays(switch_columns(voltage), item, "switch.sp")


# STORED SHAPES

def store(folder, change=None):
    """A small table file of corner tt with the given change applied."""
    grid = TINY
    shape = (len(grid.lengths), len(grid.axis("vgs")), len(grid.axis("vds")), len(grid.axis("vsb")))
    switch_v = np.linspace(0, 1.2, 7)
    data = {"kit": np.array(kit.NAME), "corner": np.array("tt"), "process": np.array("tt"),
            "cap": np.array("typ"), "vdd": np.array(1.2), "temp": np.array(27.0),
            "width": np.array(tables.WIDTH), "switch_length": np.array(tables.SWITCH_LENGTH),
            "lengths": grid.axis("lengths"), "vgs": grid.axis("vgs"), "vds": grid.axis("vds"),
            "vsb": grid.axis("vsb"), "switch_v": switch_v}
    for device in tables.DEVICES:
        for position, quantity in enumerate(tables.QUANTITIES, 1):
            data[f"{device}_{quantity}"] = np.full(shape, float(position))
    for kind in tables.SWITCHES:
        for position, name in enumerate(("r_w", "cj_w", "c_w"), 1):
            data[f"switch_{kind}_{name}"] = np.full(switch_v.shape, float(position))
    data["switch_boost"] = np.array(tables.BOOSTS)
    for position, name in enumerate(("r_w", "cgg_w"), 1):
        data[f"switch_boot_{name}"] = np.full((len(tables.BOOSTS), switch_v.size), float(position))
    if change is not None:
        change(data)
    folder.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(folder / "tt.npz", **data)
    return tables.Tables(folder)


def test_stored_table_of_the_right_shapes_reads(tmp_path):
    stored = store(tmp_path)
    assert stored.mos("pmos", "tt").lookup("gm", 0.3e-6, 0.9, 0.8, 0.1) == pytest.approx(2.0)
    assert stored.switch("tg", "tt").c_w(0.5) == pytest.approx(3.0)


@pytest.mark.parametrize("key, reshape", [
    ("nmos_gm", lambda values: values[:, :-1]),
    ("pmos_vth", lambda values: values.transpose(0, 1, 3, 2)),
    ("nmos_id", lambda values: np.concatenate([values, values[:1]])),
    ("pmos_cjd", lambda values: values[..., 0]),
    ("switch_tg_c_w", lambda values: values[:-1]),
    ("switch_nmos_r_w", lambda values: values[None, :]),
    ("switch_boot_r_w", lambda values: values[:, :-1]),
])
def test_stored_quantity_of_the_wrong_shape_raises(tmp_path, key, reshape):
    def change(data):
        data[key] = reshape(data[key])
    stored = store(tmp_path, change)
    with pytest.raises(tables.TableError, match=f"tt.npz: {key} has shape"):
        stored.mos("nmos", "tt")


def test_stored_switch_voltage_that_is_not_finite_raises(tmp_path):
    def change(data):
        data["switch_v"][3] = np.nan
    with pytest.raises(tables.TableError, match="switch_v"):
        store(tmp_path, change).switch("tg", "tt")
