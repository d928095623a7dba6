import math
import sys
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit, sim

DEVICES = {"nmos": kit.NMOS, "pmos": kit.PMOS}
SWITCHES = ("nmos", "pmos", "tg")
DEFAULT_FOLDER = Path("build/tables")

# table devices are one finger of this width, values are stored per metre
WIDTH = 1e-6
SWITCH_LENGTH = kit.LMIN
SWITCH_WIDTH = kit.SWITCH_FINGER
SWITCH_STEP = 10e-3  # small Vds across a switch, centred on the channel voltage
# gate drives of the bootstrapped NMOS switch, whose gate rides this far above its channel
BOOSTS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)

# OPERATING POINT
# The overlaps and the drain junction are added to PSP's intrinsic capacitances.
# The sums match the gate and drain admittance of an ac run to 0.3 %.
OP_QUANTITIES = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cdd",
                 "cgsol", "cgdol", "cjd")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd", "vth", "vdsat")
FLOOR = 1e-30


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1e-6, 2e-6, 4e-6)
    vgs: tuple = (0.0, 1.2, 0.025)     # start, stop, step of the dc sweep
    vds: tuple = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.05, 1.2)
    vsb: tuple = (0.0, 0.4, 0.2)       # start, stop, step, the second dc source
    switch_step: float = 0.01          # channel voltage step of the switch table

    def axis(self, name):
        if name in ("vgs", "vsb"):
            start, stop, step = getattr(self, name)
            count = int(round((stop - start) / step)) + 1
            return np.round(start + step * np.arange(count), 9)
        return np.array(getattr(self, name), dtype=float)

    def check(self):
        for name in ("lengths", "vgs", "vds", "vsb"):
            values = self.axis(name)
            if len(values) < 2 or np.any(np.diff(values) <= 0):
                raise ValueError(f"grid axis {name} needs two or more rising values")


GRID = Grid()


def _sources(device, vgs=0.0, vds=0.0, vsb=0.0):
    """Sources that give positive VGS, VDS and VSB magnitudes for either type."""
    if device == "nmos":
        return [f"vs s 0 dc {vsb:g}", f"vg g s dc {vgs:g}", f"vd d s dc {vds:g}"]
    return [f"vs 0 s dc {vsb:g}", f"vg s g dc {vgs:g}", f"vd s d dc {vds:g}"]


def _length(value):
    return f"{value * 1e6:.6g}u"


# DECKS

def device_deck(corner, device, grid=GRID):
    name = DEVICES[device]
    lines = sim.header(f"* gm/ID table {name} {corner.name}", corner)
    lines += _sources(device)
    vectors = []
    for index, length in enumerate(grid.lengths):
        lines.append(f"xm{index} d g s 0 {name} w={_length(WIDTH)} l={_length(length)}")
        vectors += [kit.op_vector(f"xm{index}", name, quantity) for quantity in OP_QUANTITIES]
    vectors += ["v(s)", "v(d)"]

    start, stop, step = grid.vgs
    vsb_start, vsb_stop, vsb_step = grid.vsb
    body = [f"save {' '.join(vectors)}",
            f"foreach vds {' '.join(f'{value:g}' for value in grid.vds)}",
            "alter vd dc = $vds",
            f"dc vg {start:g} {stop:g} {step:g} vs {vsb_start:g} {vsb_stop:g} {vsb_step:g}",
            *sim.wrdata("table.txt", vectors),
            "end"]
    return "\n".join(lines + sim.control(body)), vectors


def switch_deck(corner, grid=GRID):
    nmos, pmos = kit.NMOS, kit.PMOS
    half = SWITCH_STEP / 2
    lines = sim.header(f"* switch table {corner.name}", corner)
    lines += [
        "vc c 0 dc 0",
        f"vdn dn c dc {half:g}",
        f"vsn c sn dc {half:g}",
        "vgn gn 0 dc {vdd}",
        f"xn dn gn sn 0 {nmos} w={_length(SWITCH_WIDTH)} l={_length(SWITCH_LENGTH)}",
        f"vdp dp c dc {half:g}",
        f"vsp c sp dc {half:g}",
        "vbp bp 0 dc {vdd}",
        f"xp dp 0 sp bp {pmos} w={_length(SWITCH_WIDTH)} l={_length(SWITCH_LENGTH)}",
    ]
    for index, boost in enumerate(BOOSTS):
        lines += [f"vgb{index} gb{index} c dc {boost:g}",
                  f"xb{index} dn gb{index} sn 0 {nmos} w={_length(SWITCH_WIDTH)} l={_length(SWITCH_LENGTH)}"]
    vectors = [kit.op_vector(instance, name, quantity)
               for instance, name in (("xn", nmos), ("xp", pmos))
               for quantity in ("ids", "cdd", "cgdol", "cjd")]
    vectors += [kit.op_vector(f"xb{index}", nmos, quantity) for index in range(len(BOOSTS))
                for quantity in ("ids", "cgg")]
    count = max(int(round(corner.vdd / grid.switch_step)), 2)
    body = [f"save {' '.join(vectors)}",
            f"dc vc 0 {corner.vdd:g} {corner.vdd / count:.9g}",
            *sim.wrdata("switch.txt", vectors)]
    return "\n".join(lines + sim.control(body)), vectors


def op_deck(corner, device, length, vgs, vds, vsb, width=WIDTH, ac=False):
    """One operating point of one device, printing its op quantities."""
    name = DEVICES[device]
    lines = sim.header(f"* operating point {name} {corner.name}", corner)
    lines += _sources(device, vgs, vds, vsb)
    lines.append(f"xm0 d g s 0 {name} w={_length(width)} l={_length(length)}")
    vectors = [kit.op_vector("xm0", name, quantity) for quantity in OP_QUANTITIES]
    body = ["op", f"print {' '.join(vectors)}"]
    if ac:
        body += ["alter vg ac = 1", "ac lin 1 1e6 1e6",
                 "let cgate = abs(imag(i(vg)))/(2*pi*1e6)", "print cgate",
                 "alter vg ac = 0", "alter vd ac = 1", "ac lin 1 1e6 1e6",
                 "let cdrain = abs(imag(i(vd)))/(2*pi*1e6)", "print cdrain"]
    return "\n".join(lines + sim.control(body)), vectors


# READING RUNS

def per_width(op, width=WIDTH):
    """Table quantities per metre of width from PSP op values of one device."""
    return {
        "id": op["ids"] / width,
        "gm": op["gm"] / width,
        "gds": op["gds"] / width,
        "gmb": op["gmb"] / width,
        "cgg": (op["cgg"] + op["cgsol"] + op["cgdol"]) / width,
        "cgs": (op["cgs"] + op["cgsol"]) / width,
        "cgd": (op["cgd"] + op["cgdol"]) / width,
        "cdd": (op["cdd"] + op["cgdol"] + op["cjd"]) / width,
        "cjd": op["cjd"] / width,
        "vth": op["vth"],
        "vdsat": op["vdss"],
    }


def _device_arrays(device, grid, columns, deck):
    name = DEVICES[device]
    vgs, vds, vsb = grid.axis("vgs"), grid.axis("vds"), grid.axis("vsb")
    shape = (len(vds), len(vsb), len(vgs))
    sweep = columns["v-sweep"]
    if sweep.size != math.prod(shape):
        raise sim.SimError(f"{deck}: {sweep.size} sweep points, expected {math.prod(shape)}")

    # rows run VGS fastest, then VSB (second dc source), then VDS (control loop)
    measured = (sweep.reshape(shape),
                np.abs(columns["v(s)"]).reshape(shape),
                np.abs(columns["v(d)"] - columns["v(s)"]).reshape(shape))
    expected = np.meshgrid(vds, vsb, vgs, indexing="ij")
    for got, want, axis in zip(measured, (expected[2], expected[1], expected[0]), ("VGS", "VSB", "VDS")):
        if not np.allclose(got, want, rtol=0, atol=1e-6):
            raise sim.SimError(f"{deck}: {axis} of the sweep does not follow the grid")

    tables = {quantity: np.empty((len(grid.lengths), len(vgs), len(vds), len(vsb)))
              for quantity in QUANTITIES}
    for index in range(len(grid.lengths)):
        op = {quantity: columns[kit.op_vector(f"xm{index}", name, quantity)].reshape(shape)
              for quantity in OP_QUANTITIES}
        for quantity, values in per_width(op).items():
            tables[quantity][index] = values.transpose(2, 0, 1)
    return tables


def _switch_arrays(columns, corner, deck):
    nmos, pmos = kit.NMOS, kit.PMOS
    voltage = columns["v-sweep"]
    if voltage[0] != 0 or abs(voltage[-1] - corner.vdd) > 1e-6 or np.any(np.diff(voltage) <= 0):
        raise sim.SimError(f"{deck}: channel voltage does not sweep 0 to {corner.vdd:g} V")
    current = {kind: np.abs(columns[kit.op_vector(instance, name, "ids")])
               for kind, instance, name in (("nmos", "xn", nmos), ("pmos", "xp", pmos))}
    current["tg"] = current["nmos"] + current["pmos"]
    junction = {kind: columns[kit.op_vector(instance, name, "cjd")]
                for kind, instance, name in (("nmos", "xn", nmos), ("pmos", "xp", pmos))}
    terminal = {kind: sum(columns[kit.op_vector(instance, name, quantity)] for quantity in ("cdd", "cgdol", "cjd"))
                for kind, instance, name in (("nmos", "xn", nmos), ("pmos", "xp", pmos))}
    junction["tg"] = junction["nmos"] + junction["pmos"]
    terminal["tg"] = terminal["nmos"] + terminal["pmos"]

    arrays = {"switch_v": voltage, "switch_boost": np.array(BOOSTS)}
    boosted = [np.abs(columns[kit.op_vector(f"xb{index}", nmos, "ids")]) for index in range(len(BOOSTS))]
    arrays["switch_boot_r_w"] = SWITCH_STEP / np.maximum(np.array(boosted), FLOOR) * SWITCH_WIDTH
    arrays["switch_boot_cgg_w"] = np.array([columns[kit.op_vector(f"xb{index}", nmos, "cgg")]
                                            for index in range(len(BOOSTS))]) / SWITCH_WIDTH
    for kind in SWITCHES:
        arrays[f"switch_{kind}_r_w"] = SWITCH_STEP / np.maximum(current[kind], FLOOR) * SWITCH_WIDTH
        arrays[f"switch_{kind}_cj_w"] = junction[kind] / SWITCH_WIDTH
        arrays[f"switch_{kind}_c_w"] = terminal[kind] / SWITCH_WIDTH
    return arrays


# BUILD

def jobs(folder, corners, grid=GRID):
    """Decks of every corner (nmos, pmos, switch), each in its own run folder."""
    grid.check()
    result = []
    for corner in corners:
        for device in DEVICES:
            text, vectors = device_deck(corner, device, grid)
            deck = sim.prepare(Path(folder) / "runs" / f"{corner.name}_{device}", text)
            result.append(sim.Job(deck, output="table.txt", vectors=("v-sweep", *vectors)))
        text, vectors = switch_deck(corner, grid)
        deck = sim.prepare(Path(folder) / "runs" / f"{corner.name}_switch", text)
        result.append(sim.Job(deck, output="switch.txt", vectors=("v-sweep", *vectors)))
    return result


def build(folder=DEFAULT_FOLDER, corners=(), workers=2, grid=GRID, progress=None):
    """Simulate and store the tables, one compressed file per corner."""
    folder = Path(folder)
    corners = list(corners)
    if not corners:
        raise ValueError("no corners to build")
    folder.mkdir(parents=True, exist_ok=True)
    work = jobs(folder, corners, grid)
    results = sim.run_many(work, workers=workers, progress=progress)

    written = []
    for index, corner in enumerate(corners):
        runs = list(zip(work[3 * index:3 * index + 3], results[3 * index:3 * index + 3]))
        arrays = {
            "kit": np.array(kit.NAME), "corner": np.array(corner.name),
            "process": np.array(corner.process), "cap": np.array(corner.cap),
            "vdd": np.array(corner.vdd), "temp": np.array(corner.temp),
            "width": np.array(WIDTH), "switch_length": np.array(SWITCH_LENGTH),
            "switch_width": np.array(SWITCH_WIDTH),
            "lengths": grid.axis("lengths"), "vgs": grid.axis("vgs"),
            "vds": grid.axis("vds"), "vsb": grid.axis("vsb"),
        }
        for device, (job, columns) in zip(DEVICES, runs):
            tables = _device_arrays(device, grid, columns, job.deck)
            arrays.update({f"{device}_{quantity}": values for quantity, values in tables.items()})
        arrays.update(_switch_arrays(runs[2][1], corner, runs[2][0].deck))

        path = folder / f"{corner.name}.npz"
        np.savez_compressed(path, **arrays)
        written.append(path)
    return written


# READER

class MosTable:
    # Interpolation runs on log L and log VDS, and on asinh(x / scale) of every
    # quantity but vth and vdsat: a logarithm for the wide positive range that
    # stays smooth through the small negative gm that GIDL gives near VGS = 0.
    LINEAR = ("vth", "vdsat")

    def __init__(self, device, corner, axes, values):
        self.device = device
        self.corner = corner
        self.lengths, self.vgs, self.vds, self.vsb = axes
        self._scale = {}
        stack = []
        for quantity in QUANTITIES:
            data = values[quantity]
            if quantity not in self.LINEAR:
                self._scale[quantity] = 1e-9 * float(np.max(np.abs(data))) or 1.0
                data = np.arcsinh(data / self._scale[quantity])
            stack.append(data)
        self._interpolator = RegularGridInterpolator(
            (np.log(self.lengths), self.vgs, np.log(self.vds), self.vsb), np.stack(stack, axis=-1),
            method="linear", bounds_error=True)

    def _points(self, L, VGS, VDS, VSB):
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VGS, VDS, VSB)))
        axes = (self.lengths, self.vgs, self.vds, self.vsb)
        for values, axis, label in zip(arrays, axes, ("L", "VGS", "VDS", "VSB")):
            low, high = axis[0], axis[-1]
            slack = 1e-9 * max(abs(high), 1e-6)
            if np.any(values < low - slack) or np.any(values > high + slack):
                raise TableError(f"{self.device} {self.corner}: {label} outside the table ({low:g} to {high:g})")
        clipped = [np.clip(values, axis[0], axis[-1]) for values, axis in zip(arrays, axes)]
        points = np.stack([np.log(clipped[0]), clipped[1], np.log(clipped[2]), clipped[3]], axis=-1)
        return points, arrays[0].shape

    def lookup_all(self, L, VGS, VDS, VSB=0.0):
        points, shape = self._points(L, VGS, VDS, VSB)
        raw = self._interpolator(points.reshape(-1, 4))
        result = {}
        for index, quantity in enumerate(QUANTITIES):
            column = raw[:, index]
            if quantity in self._scale:
                column = self._scale[quantity] * np.sinh(column)
            result[quantity] = column.reshape(shape) if shape else float(column[0])
        return result

    def lookup(self, quantity, L, VGS, VDS, VSB=0.0):
        """A quantity per metre of width (volts for vth and vdsat)."""
        if quantity not in QUANTITIES:
            raise KeyError(f"unknown quantity {quantity!r}, known: {', '.join(QUANTITIES)}")
        return self.lookup_all(L, VGS, VDS, VSB)[quantity]

    def at_gmid(self, gmid, L, VDS, VSB=0.0, step=2.5e-3):
        """Operating point at a given gm/ID, on the strong-inversion side of its peak."""
        vgs = np.arange(self.vgs[0], self.vgs[-1] + step / 2, step)
        curve = self.lookup_all(np.full_like(vgs, L), vgs, VDS, VSB)
        ratio = curve["gm"] / curve["id"]
        peak = int(np.argmax(ratio))
        if gmid > ratio[peak]:
            raise TableError(f"{self.device} {self.corner}: gm/ID {gmid:g} is above the largest, "
                             f"{ratio[peak]:.3g} at L = {L:g}")
        below = np.nonzero(ratio[peak:] <= gmid)[0]
        if below.size == 0:
            raise TableError(f"{self.device} {self.corner}: gm/ID {gmid:g} is below the smallest, "
                             f"{ratio[-1]:.3g} at VGS = {vgs[-1]:g}")
        upper = peak + int(below[0])
        if upper == peak:
            point = vgs[peak]
        else:
            lower = upper - 1
            fraction = (ratio[lower] - gmid) / (ratio[lower] - ratio[upper])
            point = vgs[lower] + fraction * (vgs[upper] - vgs[lower])

        values = self.lookup_all(L, point, VDS, VSB)
        return {
            "gm_id": values["gm"] / values["id"],
            "id_w": values["id"],
            "gm_w": values["gm"],
            "gm_gds": values["gm"] / values["gds"],
            "cgg_w": values["cgg"],
            "cdd_w": values["cdd"],
            "vgs": float(point),
            "vth": values["vth"],
            "vdsat": values["vdsat"],
            "ft": values["gm"] / (2 * math.pi * values["cgg"]),
        }


class SwitchTable:
    def __init__(self, kind, corner, voltage, r_w, cj_w, c_w):
        self.kind = kind
        self.corner = corner
        self.voltage = voltage
        self._log_r = np.log(r_w)
        self._cj = cj_w
        self._c = c_w

    def _check(self, v):
        v = np.asarray(v, dtype=float)
        if np.any(v < self.voltage[0] - 1e-9) or np.any(v > self.voltage[-1] + 1e-9):
            raise TableError(f"switch {self.kind} {self.corner}: channel voltage outside "
                             f"{self.voltage[0]:g} to {self.voltage[-1]:g} V")
        return v

    def _result(self, values):
        return float(values) if np.ndim(values) == 0 else values

    def r_w(self, v):
        """On resistance times width (ohm m) at channel voltage v."""
        return self._result(np.exp(np.interp(self._check(v), self.voltage, self._log_r)))

    def cj_w(self, v):
        """Junction capacitance of one terminal per metre of width."""
        return self._result(np.interp(self._check(v), self.voltage, self._cj))

    def c_w(self, v):
        """All capacitance of one terminal (junction, overlap, channel) per metre."""
        return self._result(np.interp(self._check(v), self.voltage, self._c))


class BootTable:
    """The bootstrapped NMOS switch: gate held a boost above its channel, bulk at ground."""

    def __init__(self, corner, voltage, boost, r_w, cgg_w):
        self.corner = corner
        self.voltage = voltage
        self.boost = boost
        self._log_r = RegularGridInterpolator((boost, voltage), np.log(r_w))
        self._cgg = RegularGridInterpolator((boost, voltage), cgg_w)

    def _points(self, v, boost):
        v, boost = np.broadcast_arrays(np.asarray(v, dtype=float), np.asarray(boost, dtype=float))
        if np.any(v < self.voltage[0] - 1e-9) or np.any(v > self.voltage[-1] + 1e-9):
            raise TableError(f"bootstrapped switch {self.corner}: channel voltage outside "
                             f"{self.voltage[0]:g} to {self.voltage[-1]:g} V")
        if np.any(boost < self.boost[0] - 1e-9) or np.any(boost > self.boost[-1] + 1e-9):
            raise TableError(f"bootstrapped switch {self.corner}: boost outside "
                             f"{self.boost[0]:g} to {self.boost[-1]:g} V")
        return np.stack([boost, v], axis=-1), v.shape

    def r_w(self, v, boost):
        """On resistance times width (ohm m) at channel voltage v with the gate boost above it."""
        points, shape = self._points(v, boost)
        values = np.exp(self._log_r(points.reshape(-1, 2))).reshape(shape)
        return float(values) if not shape else values

    def cgg_w(self, v, boost):
        """Gate capacitance per metre of width, channel on."""
        points, shape = self._points(v, boost)
        values = self._cgg(points.reshape(-1, 2)).reshape(shape)
        return float(values) if not shape else values


class Tables:
    META = ("kit", "corner", "vdd", "temp", "lengths", "vgs", "vds", "vsb", "switch_v", "switch_boost")

    def __init__(self, folder=DEFAULT_FOLDER):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise FileNotFoundError(f"no table folder {self.folder}, build the tables first")
        self._files = {}
        self._mos = {}
        self._switch = {}

    def corners(self):
        return sorted(path.stem for path in self.folder.glob("*.npz"))

    def data(self, corner):
        if corner not in self._files:
            path = self.folder / f"{corner}.npz"
            if not path.is_file():
                raise FileNotFoundError(f"no table for corner {corner} in {self.folder}")
            self._files[corner] = _load(path, corner)
        return self._files[corner]

    def mos(self, device, corner):
        if device not in DEVICES:
            raise KeyError(f"unknown device {device!r}, known: {', '.join(DEVICES)}")
        key = (device, corner)
        if key not in self._mos:
            data = self.data(corner)
            axes = (data["lengths"], data["vgs"], data["vds"], data["vsb"])
            values = {quantity: data[f"{device}_{quantity}"] for quantity in QUANTITIES}
            self._mos[key] = MosTable(device, corner, axes, values)
        return self._mos[key]

    def at_gmid(self, device, corner, gmid, L, VDS, VSB=0.0):
        return self.mos(device, corner).at_gmid(gmid, L, VDS, VSB)

    def switch(self, kind, corner):
        if kind not in SWITCHES:
            raise KeyError(f"unknown switch {kind!r}, known: {', '.join(SWITCHES)}")
        key = (kind, corner)
        if key not in self._switch:
            data = self.data(corner)
            self._switch[key] = SwitchTable(kind, corner, data["switch_v"], data[f"switch_{kind}_r_w"],
                                            data[f"switch_{kind}_cj_w"], data[f"switch_{kind}_c_w"])
        return self._switch[key]

    def boot(self, corner):
        key = ("boot", corner)
        if key not in self._switch:
            data = self.data(corner)
            self._switch[key] = BootTable(corner, data["switch_v"], data["switch_boost"],
                                          data["switch_boot_r_w"], data["switch_boot_cgg_w"])
        return self._switch[key]

    def vdd(self, corner):
        return float(self.data(corner)["vdd"])


def _load(path, corner):
    try:
        with np.load(path, allow_pickle=False) as archive:
            data = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})") from error

    needed = list(Tables.META)
    needed += [f"{device}_{quantity}" for device in DEVICES for quantity in QUANTITIES]
    needed += [f"switch_{kind}_{name}" for kind in SWITCHES for name in ("r_w", "cj_w", "c_w")]
    needed += ["switch_boot_r_w", "switch_boot_cgg_w"]
    for key in needed:
        if key not in data:
            raise TableError(f"{path}: {key} missing")
    if str(data["kit"]) != kit.NAME:
        raise TableError(f"{path}: made for kit {data['kit']}, not {kit.NAME}")
    if str(data["corner"]) != corner:
        raise TableError(f"{path}: holds corner {data['corner']}, not {corner}")

    for axis in ("vdd", "temp", "lengths", "vgs", "vds", "vsb", "switch_v", "switch_boost"):
        if not np.all(np.isfinite(data[axis])):
            raise TableError(f"{path}: {axis} holds values that are not finite")
    shape = tuple(len(data[axis]) for axis in ("lengths", "vgs", "vds", "vsb"))
    for key in needed[len(Tables.META):]:
        want = shape if not key.startswith("switch_") else data["switch_v"].shape
        if key.startswith("switch_boot_"):
            want = (len(data["switch_boost"]), len(data["switch_v"]))
        if data[key].shape != want:
            raise TableError(f"{path}: {key} has shape {data[key].shape}, expected {want}")
        if not np.all(np.isfinite(data[key])):
            raise TableError(f"{path}: {key} holds values that are not finite")
    return data


# SPEED

SPEED_GRID = Grid(lengths=(0.13e-6, 0.5e-6, 2e-6), vgs=(0.3, 0.9, 0.1), vds=(0.3, 0.6), vsb=(0.0, 0.2, 0.2))


def compare_speed(folder, corner, device="nmos", grid=SPEED_GRID):
    """Time the in-deck sweep against one ngspice process per point, same grid."""
    folder = Path(folder)
    name = DEVICES[device]

    start = time.perf_counter()
    text, vectors = device_deck(corner, device, grid)
    deck = sim.prepare(folder / "sweep", text)
    columns = sim.run_vectors(deck, "table.txt", ("v-sweep", *vectors))
    swept = _device_arrays(device, grid, columns, deck)
    sweep_time = time.perf_counter() - start

    start = time.perf_counter()
    worst = 0.0
    count = 0
    for index, length in enumerate(grid.lengths):
        for i, vgs in enumerate(grid.axis("vgs")):
            for j, vds in enumerate(grid.axis("vds")):
                for k, vsb in enumerate(grid.axis("vsb")):
                    text, names = op_deck(corner, device, length, vgs, vds, vsb)
                    deck = sim.prepare(folder / f"point{count}", text)
                    op = sim.run(deck, names)
                    single = per_width({quantity: op[kit.op_vector("xm0", name, quantity)]
                                        for quantity in OP_QUANTITIES})
                    for quantity in ("id", "gm", "gds", "cgg"):
                        table = swept[quantity][index, i, j, k]
                        worst = max(worst, abs(table - single[quantity]) / abs(single[quantity]))
                    count += 1
    point_time = time.perf_counter() - start
    return {"points": count, "sweep_s": sweep_time, "per_point_s": point_time,
            "ratio": point_time / sweep_time, "largest_difference": worst}


def midpoints(grid):
    """Grid halfway between the points of another, in the table's own axes."""
    lengths = np.sqrt(np.multiply(grid.lengths[:-1], grid.lengths[1:]))
    vds = np.sqrt(np.multiply(grid.vds[:-1], grid.vds[1:]))
    start, stop, step = grid.vgs
    vsb_start, vsb_stop, vsb_step = grid.vsb
    return Grid(lengths=tuple(lengths), vgs=(start + step / 2, stop - step / 2, step), vds=tuple(vds),
                vsb=(vsb_start + vsb_step / 2, vsb_stop - vsb_step / 2, vsb_step))


def compare_midpoints(folder, corner, grid=GRID, vgs_low=0.2, margin=0.05):
    """Interpolation error of the stored tables against a sweep halfway between their points.

    Returns, for each device and quantity, the median and the largest relative
    error over the points with VGS of at least vgs_low, first over all of them
    and then over those in saturation (VDS at least vdsat + margin).
    """
    folder = Path(folder)
    reader = Tables(folder)
    between = midpoints(grid)
    between.check()
    result = {}
    for device in DEVICES:
        text, vectors = device_deck(corner, device, between)
        deck = sim.prepare(folder / "runs" / f"{corner.name}_{device}_midpoints", text)
        columns = sim.run_vectors(deck, "table.txt", ("v-sweep", *vectors))
        direct = _device_arrays(device, between, columns, deck)
        axes = np.meshgrid(between.axis("lengths"), between.axis("vgs"), between.axis("vds"),
                           between.axis("vsb"), indexing="ij")
        looked = reader.mos(device, corner.name).lookup_all(*axes)
        every = axes[1] >= vgs_low
        saturated = every & (axes[2] >= direct["vdsat"] + margin)
        for quantity in QUANTITIES:
            error = np.abs(looked[quantity] / direct[quantity] - 1)
            result[device, quantity] = tuple(
                (float(np.median(error[keep])), float(np.max(error[keep]))) for keep in (every, saturated))
    return result


def main(argv=None):
    from .spec import corners as spec_corners

    argv = list(sys.argv[1:] if argv is None else argv)
    command = argv[0] if argv else "build"
    corner_list = spec_corners()
    if command == "build":
        folder = Path(argv[1]) if len(argv) > 1 else DEFAULT_FOLDER
        folder.mkdir(parents=True, exist_ok=True)
        start = time.perf_counter()
        paths = build(folder, corner_list, workers=2)
        print(f"{len(paths)} corner tables in {folder}, {time.perf_counter() - start:.1f} s")
    elif command == "speed":
        folder = Path(argv[1]) if len(argv) > 1 else Path("build/speed")
        corner = next(corner for corner in corner_list if corner.name == "tt")
        result = compare_speed(folder, corner)
        print(f"{result['points']} points: in-deck sweep {result['sweep_s']:.2f} s, "
              f"one process per point {result['per_point_s']:.2f} s, ratio {result['ratio']:.0f}, "
              f"largest difference {result['largest_difference']:.1e}")
    elif command == "accuracy":
        folder = Path(argv[1]) if len(argv) > 1 else DEFAULT_FOLDER
        for corner in corner_list:
            result = compare_midpoints(folder, corner)
            for (device, quantity), (every, saturated) in result.items():
                print(f"{corner.name:8s} {device} {quantity:6s} median {every[0]:6.1%} largest {every[1]:6.1%}"
                      f"   in saturation median {saturated[0]:6.1%} largest {saturated[1]:6.1%}")
    elif command == "switches":
        folder = Path(argv[1]) if len(argv) > 1 else DEFAULT_FOLDER
        reader = Tables(folder)
        voltages = (0.2, 0.4, 0.6, 0.8, 1.0)
        print("corner   " + "".join(f"{v:>8g} V" for v in voltages) + "  NMOS 0.6 V   (R*W of a transmission gate, kOhm um)")
        for corner in corner_list:
            gate, nmos = reader.switch("tg", corner.name), reader.switch("nmos", corner.name)
            print(f"{corner.name:8s} " + "".join(f"{gate.r_w(v) * 1e3:10.1f}" for v in voltages)
                  + f"{nmos.r_w(0.6) * 1e3:12.0f}")
    else:
        raise SystemExit(f"unknown command {command!r}, use build, speed, accuracy or switches")


if __name__ == "__main__":
    main()
