import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from unacyc import kit

DEFAULT_SPEC = "specs/rsd6_sg13g2.toml"
DEFAULT_LIMITS = "signoff/rsd_cell.limits.toml"

KITS = {kit.NAME: kit}


class SpecError(ValueError):
    pass


# ACCEPTED RANGES
# Every bound is inclusive. The ranges are wide enough for any cell that the
# tool can size on the kits it knows, and narrow enough to stop a unit slip
# (mV for V, MHz for Hz, fF for F) at the reader.

ADC_KEYS = {
    "bits": (int, 3, 12),
    "fsr_vpp": (float, 0.05, 2.0),
    "clock_hz": (float, 1e5, 1e9),
    "duty": (float, 0.3, 0.7),
}
SUPPLY_KEYS = {
    "vdd_min": (float, 0.5, 2.0),
    "vdd_max": (float, 0.5, 2.0),
    "vdd_nominal": (float, 0.5, 2.0),
}
BIAS_KEYS = {
    "vcm": (float, 0.0, 2.0),
    "ibias_a": (float, 1e-7, 1e-3),
}
TIMING_KEYS = {
    "gap_s": (float, 0.0, 1e-6),
    "comparator_margin_s": (float, 0.0, 1e-5),
}
BUDGET_KEYS = {
    "unit_cap_um": (float, 2.0, 30.0),
    "units_per_cap": (int, 1, 64),
    "wiring_cap_f": (float, 0.0, 1e-12),
    "settle_fraction": (float, 1e-6, 0.1),
    "settle_share": (float, 0.1, 1.0),
    "loop_gain_margin_db": (float, 0.0, 40.0),
    "phase_margin_margin_deg": (float, 0.0, 30.0),
    "ota_offset_sigma": (float, 0.0, 0.05),
    "comparator_offset_sigma": (float, 0.0, 0.05),
    "injection_mean": (float, 0.0, 0.05),
}
TABLES = {"adc": ADC_KEYS, "supply": SUPPLY_KEYS, "bias": BIAS_KEYS, "timing": TIMING_KEYS,
          "budget": BUDGET_KEYS}

CORNER_KEYS = {
    "name": (str, None, None),
    "process": (str, None, None),
    "vdd": (float, 0.5, 2.0),
    "temp": (float, -55.0, 150.0),
    "cap": (str, None, None),
}
CORNER_REQUIRED = ("name", "process", "vdd", "temp")


@dataclass(frozen=True)
class Timing:
    gap_s: float
    comparator_margin_s: float


@dataclass(frozen=True)
class Budget:
    unit_cap_um: float
    units_per_cap: int
    wiring_cap_f: float
    settle_fraction: float
    settle_share: float
    loop_gain_margin_db: float
    phase_margin_margin_deg: float
    ota_offset_sigma: float
    comparator_offset_sigma: float
    injection_mean: float


@dataclass(frozen=True)
class Spec:
    kit: str
    bits: int
    fsr_vpp: float
    clock_hz: float
    duty: float
    vdd_min: float
    vdd_max: float
    vdd_nominal: float
    vcm: float
    ibias_a: float
    timing: Timing
    budget: Budget
    source: str = ""

    @property
    def lsb(self):
        return self.fsr_vpp / 2**self.bits

    @property
    def vr(self):
        return self.fsr_vpp / 2

    @property
    def threshold(self):
        return self.fsr_vpp / 4

    @property
    def vthp(self):
        return self.vcm + self.threshold

    @property
    def vthn(self):
        return self.vcm - self.threshold

    @property
    def vrefp(self):
        return self.vcm + self.vr

    @property
    def vrefn(self):
        return self.vcm - self.vr

    @property
    def period(self):
        return 1.0 / self.clock_hz

    @property
    def transfer_phase(self):
        return (1.0 - self.duty) / self.clock_hz

    @property
    def settle_window(self):
        """Time from the start of the transfer phase until the comparators sample."""
        return self.transfer_phase - 2 * self.timing.gap_s - self.timing.comparator_margin_s

    def levels(self):
        return {"vcm": self.vcm, "vrefp": self.vrefp, "vrefn": self.vrefn,
                "vthp": self.vthp, "vthn": self.vthn}

    @property
    def kit_module(self):
        return KITS[self.kit]

    def derived(self):
        return {
            "lsb": self.lsb,
            "vr": self.vr,
            "vthp": self.vthp,
            "vthn": self.vthn,
            "vrefp": self.vrefp,
            "vrefn": self.vrefn,
            "period": self.period,
            "transfer_phase": self.transfer_phase,
            "settle_window": self.settle_window,
        }


# READING
def _load(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise SpecError(f"{path}: cannot be read ({err})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: not valid TOML ({err})") from None


def _value(table, key, rule, where):
    kind, low, high = rule
    name = f"{where}.{key}" if where else key
    if key not in table:
        raise SpecError(f"{name}: missing")
    value = table[key]

    # bool is an int to Python, so it is refused first
    if isinstance(value, bool):
        raise SpecError(f"{name}: expected {kind.__name__}, got bool {value!r}")
    if kind is float and isinstance(value, int):
        value = float(value)
    if not isinstance(value, kind):
        raise SpecError(f"{name}: expected {kind.__name__}, got {type(value).__name__} {value!r}")

    if low is not None and not low <= value <= high:
        raise SpecError(f"{name}: {value!r} is outside {low!r} .. {high!r}")
    return value


def _unknown(table, known, where):
    for key in table:
        if key not in known:
            name = f"{where}.{key}" if where else key
            raise SpecError(f"{name}: unknown key")


def _table(data, name):
    if name not in data:
        raise SpecError(f"{name}: missing table")
    table = data[name]
    if not isinstance(table, dict):
        raise SpecError(f"{name}: expected a table, got {type(table).__name__}")
    return table


def from_dict(data, source=""):
    _unknown(data, {"kit", *TABLES}, "")

    kit_name = _value(data, "kit", (str, None, None), "")
    if kit_name not in KITS:
        raise SpecError(f"kit: unknown kit {kit_name!r} (known: {', '.join(sorted(KITS))})")

    values = {}
    for name, rules in TABLES.items():
        table = _table(data, name)
        _unknown(table, rules, name)
        values[name] = {key: _value(table, key, rule, name) for key, rule in rules.items()}

    adc, supply, bias = values["adc"], values["supply"], values["bias"]

    # supply order
    if supply["vdd_min"] > supply["vdd_nominal"]:
        raise SpecError(
            f"supply.vdd_min: {supply['vdd_min']} is above supply.vdd_nominal {supply['vdd_nominal']}")
    if supply["vdd_nominal"] > supply["vdd_max"]:
        raise SpecError(
            f"supply.vdd_nominal: {supply['vdd_nominal']} is above supply.vdd_max {supply['vdd_max']}")

    # the whole input range must fit between vss and the lowest supply
    half = adc["fsr_vpp"] / 2
    if bias["vcm"] - half < 0.0 or bias["vcm"] + half > supply["vdd_min"]:
        raise SpecError(
            f"bias.vcm: {bias['vcm']} V with adc.fsr_vpp {adc['fsr_vpp']} V spans "
            f"{bias['vcm'] - half:.3f} .. {bias['vcm'] + half:.3f} V, outside 0 .. supply.vdd_min "
            f"{supply['vdd_min']} V")

    # settling must end inside the transfer phase (clock low)
    timing = values["timing"]
    phase = (1.0 - adc["duty"]) / adc["clock_hz"]
    window = phase - 2 * timing["gap_s"] - timing["comparator_margin_s"]
    if window <= 0:
        raise SpecError(
            f"timing.gap_s, timing.comparator_margin_s: two gaps of {timing['gap_s']:g} s and a margin of "
            f"{timing['comparator_margin_s']:g} s leave no settling time in the {phase:.3g} s transfer phase "
            f"of adc.clock_hz {adc['clock_hz']:g} and adc.duty {adc['duty']:g}")

    return Spec(kit=kit_name, timing=Timing(**timing), budget=Budget(**values["budget"]),
                source=str(source), **adc, **supply, **bias)


def _read(path, reader, **options):
    data = _load(path)
    try:
        return reader(data, **options)
    except SpecError as err:
        raise SpecError(f"{path}: {err}") from None


def read(path=DEFAULT_SPEC):
    return _read(path, from_dict, source=path)


# CORNERS
def corners_from_dict(data, kit_name=None):
    if "corner" not in data:
        raise SpecError("corner: no [[corner]] table")
    tables = data["corner"]
    if not isinstance(tables, list) or not tables:
        raise SpecError("corner: expected a list of [[corner]] tables")

    if kit_name is None:
        kit_name = _value(data, "kit", (str, None, None), "") if "kit" in data else kit.NAME
    if kit_name not in KITS:
        raise SpecError(f"kit: unknown kit {kit_name!r} (known: {', '.join(sorted(KITS))})")
    module = KITS[kit_name]

    result = []
    for index, table in enumerate(tables):
        where = f"corner[{index}]"
        if not isinstance(table, dict):
            raise SpecError(f"{where}: expected a table")
        _unknown(table, CORNER_KEYS, where)
        values = {key: _value(table, key, CORNER_KEYS[key], where) for key in CORNER_REQUIRED}
        if "cap" in table:
            values["cap"] = _value(table, "cap", CORNER_KEYS["cap"], where)

        if values["process"] not in module.MOS_SECTIONS:
            raise SpecError(
                f"{where}.process: unknown process {values['process']!r} "
                f"(known: {', '.join(module.MOS_SECTIONS)})")
        if values.get("cap", "typ") not in module.CAP_SECTIONS:
            raise SpecError(
                f"{where}.cap: unknown capacitor corner {values['cap']!r} "
                f"(known: {', '.join(module.CAP_SECTIONS)})")
        if any(corner.name == values["name"] for corner in result):
            raise SpecError(f"{where}.name: corner {values['name']!r} is listed twice")
        result.append(module.Corner(**values))
    return result


def corners(path=DEFAULT_LIMITS):
    return _read(path, corners_from_dict)


def describe(spec, corner_list=()):
    rows = [("spec", spec.source), ("kit", spec.kit)]
    rows += [(item.name, f"{getattr(spec, item.name):g}")
             for item in fields(spec) if item.name not in ("kit", "timing", "budget", "source")]
    rows += [(name, f"{value:g}") for name, value in spec.derived().items()]
    rows += [(f"timing.{item.name}", f"{getattr(spec.timing, item.name):g}")
             for item in fields(spec.timing)]
    rows += [(f"budget.{item.name}", f"{getattr(spec.budget, item.name):g}")
             for item in fields(spec.budget)]
    rows += [(f"corner.{corner.name}",
              f"{corner.process} {corner.vdd:g} V {corner.temp:g} C cap {corner.cap}")
             for corner in corner_list]
    return "\n".join(f"{name:<28} {value}" for name, value in rows)


# LIMITS
@dataclass(frozen=True)
class Limits:
    corners: tuple
    rows: dict             # row name -> {"min": ..., "max": ..., "figure": ...}
    source: str = ""

    def bound(self, row, side):
        where = f"{self.source}: " if self.source else ""
        if row not in self.rows:
            raise SpecError(f"{where}spec row {row!r} is missing")
        value = self.rows[row].get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where}spec row {row!r} has no number for {side}")
        return float(value)

    @property
    def temp_max(self):
        return max(corner.temp for corner in self.corners)

    @property
    def vdd_range(self):
        values = [corner.vdd for corner in self.corners]
        return min(values), max(values)


def limits_from_dict(data, source=""):
    corner_list = corners_from_dict(data)
    rows = {}
    tables = data.get("spec", [])
    if not isinstance(tables, list):
        raise SpecError("spec: expected a list of [[spec]] tables")
    for index, table in enumerate(tables):
        if not isinstance(table, dict) or not isinstance(table.get("name"), str):
            raise SpecError(f"spec[{index}]: expected a table with a name")
        rows[table["name"]] = table
    return Limits(corners=tuple(corner_list), rows=rows, source=str(source))


def limits(path=DEFAULT_LIMITS):
    return _read(path, limits_from_dict, source=path)


def check_supply(spec, limit_set):
    """The specification's supply range must be the one its corners simulate."""
    low, high = limit_set.vdd_range
    if abs(spec.vdd_min - low) > 1e-9 or abs(spec.vdd_max - high) > 1e-9:
        raise SpecError(
            f"supply.vdd_min, supply.vdd_max: {spec.vdd_min:g} .. {spec.vdd_max:g} V disagree with the "
            f"corners of {limit_set.source or 'the limits file'}, which run {low:g} .. {high:g} V")
