from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, netlist, sim
from .benches import step, track

OUTPUT = "stress_v.txt"
GROUND = "0"
MODELS = (kit.NMOS, kit.PMOS)
TERMINALS = ("d", "g", "s", "b")
# copies of ota and sc_core in the step deck
COPIES = step.COPIES

# LIMITS
VMAX = kit.VMAX_DEVICE
# SG13G2 Process Specification, Rev. 1.2, sections 2.1 (NMOS) and 2.2 (PMOS), gives only the breakdown
# of the S/D-to-body junctions (BVNPW and BVPNW, at least 12 V at 1 mA/cm^2) as a wafer acceptance figure,
# and no operating rating. The same wells carry the 3.3 V supply of the thick-oxide module (its section 1),
# so a junction is held to that supply plus 10 %. A bootstrapped gate at vin + vdd (about 2 V) puts its
# pull-down's drain junction and the pump's NWell that far above the substrate.
JUNCTION_REVERSE = 3.63
# At 0.3 V forward a junction carries about five decades less current than at its 0.6 V knee, so the
# limit lets brief injection dips through and catches a junction that starts to conduct.
JUNCTION_FORWARD = 0.3
# A device counts as on once Vgs or Vgd (Vsg or Vdg of a PMOS) reaches this value. A higher value counts
# more devices as off and so checks Vgb on more of them. At 0.5 V, the typical threshold of the short lv
# devices, a device counted as on has an inverted channel, and a bootstrapped switch (Vgs near vdd) still does.
OFF_THRESHOLD = 0.5

# the largest stress of each kind, as the report names it
LARGEST = {"gs": "|Vgs|", "gd": "|Vgd|", "ds": "|Vds|", "gb": "off |Vgb|",
           "reverse": "junction reverse", "forward": "junction forward"}


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Stress:
    device: str
    pair: str             # gs, gd, ds, gb, db, sb or well (the NWell of a PMOS over the substrate)
    value: float          # magnitude compared with the limit
    time: float
    corner: str
    limit: float
    forward: bool = False  # a junction biased forward

    def describe(self):
        direction = " forward" if self.forward else ""
        return (f"{self.device} {self.pair}{direction} {self.value:.3f} V at {self.time * 1e9:.2f} ns "
                f"(limit {self.limit:.2f} V)")


@dataclass(frozen=True)
class Result:
    corner: str
    violations: tuple
    largest: dict          # key of LARGEST -> Stress, or None when no device was off for gb


# MAPPING

def map_devices(block, instance, nodes, global_nodes=(GROUND,)):
    """The devices of a block as seen from a flat deck through one instance of its subcircuit.

    A port takes the outer node that nodes gives, or keeps its own name as netlist.instance does.
    An internal node n becomes <instance>.n in lower case, which is how ngspice names it.
    """
    ports = block.get("ports")
    if not ports or "devices" not in block:
        raise StressError(f"{instance}: the block has no ports or no devices")
    unknown = sorted(set(nodes) - set(ports))
    if unknown:
        raise StressError(f"{instance}: {', '.join(unknown)} is not a port of the block")
    outer = {port: nodes.get(port, port).lower() for port in ports}
    prefix = instance.lower()

    result = []
    for device in block["devices"]:
        name = device.get("name")
        missing = [key for key in ("model", *TERMINALS) if not device.get(key)]
        if not name or missing:
            raise StressError(f"{instance}.{name}: device without {', '.join(missing) or 'a name'}")
        flat = {"name": f"{instance}.{name}", "model": device["model"]}
        for terminal in TERMINALS:
            node = device[terminal]
            if node in outer:
                flat[terminal] = outer[node]
            elif node.lower() in global_nodes:
                flat[terminal] = node.lower()
            else:
                flat[terminal] = f"{prefix}.{node.lower()}"
        result.append(flat)
    return result


def deck_devices(text, record):
    """Every lv device of a flat deck: those inside the instances of the record's blocks and
    those written at the top level."""
    blocks = {name: record["blocks"][name] for name in netlist.SUBCIRCUITS if name in record.get("blocks", {})}
    devices = []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif word.startswith("+"):
            raise StressError(f"deck line {number}: continuation lines are not read")
        if inside or not word.startswith("x"):
            continue
        if fields[-1] in blocks:
            ports = blocks[fields[-1]]["ports"]
            if len(fields) - 2 != len(ports):
                raise StressError(f"deck line {number}: {fields[0]} has {len(fields) - 2} nodes, "
                                  f"{fields[-1]} has {len(ports)} ports")
            devices += map_devices(blocks[fields[-1]], fields[0], dict(zip(ports, fields[1:-1])))
        elif len(fields) >= 6 and fields[5] in MODELS:
            devices.append({"name": fields[0], "model": fields[5],
                            **{terminal: node.lower() for terminal, node in zip(TERMINALS, fields[1:5])}})
    return devices


def nodes_of(devices):
    """Nodes that the devices use, ground left out."""
    return sorted({device[terminal] for device in devices for terminal in TERMINALS} - {GROUND})


def with_wrdata(text, devices, output=OUTPUT):
    """The deck with a wrdata of every node of the devices before the quit of its control block."""
    nodes = nodes_of(devices)
    if not nodes:
        raise StressError("no node to write")
    lines = text.splitlines()
    inside = False
    where = None
    for index, line in enumerate(lines):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word == "quit":
            where = index
    if where is None:
        raise StressError("the deck has no quit in a control block")
    lines[where:where] = ["set wr_singlescale", "set wr_vecnames",
                          f"wrdata {output} {' '.join(f'v({node})' for node in nodes)}"]
    return "\n".join(lines) + "\n"


# CHECK

def _waveforms(time, voltages, corner):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise StressError(f"{corner}: empty waveform")
    if not np.all(np.isfinite(time)):
        raise StressError(f"{corner}: a time that is not finite")
    lowered = {}
    for node, value in voltages.items():
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise StressError(f"{corner}: v({node}) has {value.size} points, time has {time.size}")
        if not np.all(np.isfinite(value)):
            raise StressError(f"{corner}: v({node}) holds a value that is not finite")
        lowered[node.lower()] = value
    lowered[GROUND] = np.zeros_like(time)
    return time, lowered


def _worst(waveform, mask=None):
    """Index of the largest value, within the mask when one is given, or None."""
    if mask is not None:
        if not mask.any():
            return None
        waveform = np.where(mask, waveform, -np.inf)
    return int(np.argmax(waveform))


def check(time, voltages, devices, corner, off_threshold=OFF_THRESHOLD):
    """Violations of the stress limits by the devices over the waveforms of one corner, and the
    largest stress of each kind.

    voltages maps each node to its waveform; ground is 0 V.
    """
    time, wave = _waveforms(time, voltages, corner)
    if not devices:
        raise StressError(f"{corner}: no device to check")
    violations = []
    largest = dict.fromkeys(LARGEST)
    seen = set()

    for device in devices:
        name = device.get("name")
        if not name or name in seen:
            raise StressError(f"{corner}: a device without a name or named twice ({name})")
        seen.add(name)
        if device.get("model") not in MODELS:
            raise StressError(f"{corner}: {name} has model {device.get('model')}, not an lv device")
        v = {}
        for terminal in TERMINALS:
            node = device.get(terminal)
            if not node:
                raise StressError(f"{corner}: {name} has no node on terminal {terminal}")
            if node.lower() not in wave:
                raise StressError(f"{corner}: no waveform of node {node} ({name}.{terminal})")
            v[terminal] = wave[node.lower()]
        sign = 1.0 if device["model"] == kit.NMOS else -1.0

        # terminal pairs
        vgs, vgd = v["g"] - v["s"], v["g"] - v["d"]
        off = (sign * vgs < off_threshold) & (sign * vgd < off_threshold)
        checks = [("gs", "gs", np.abs(vgs), VMAX, None, False),
                  ("gd", "gd", np.abs(vgd), VMAX, None, False),
                  ("ds", "ds", np.abs(v["d"] - v["s"]), VMAX, None, False),
                  ("gb", "gb", np.abs(v["g"] - v["b"]), VMAX, off, False)]

        # junctions, reverse when positive
        junctions = {"db": sign * (v["d"] - v["b"]), "sb": sign * (v["s"] - v["b"])}
        if device["model"] == kit.PMOS:
            junctions["well"] = v["b"] - wave[GROUND]
        for pair, reverse in junctions.items():
            checks.append(("reverse", pair, reverse, JUNCTION_REVERSE, None, False))
            checks.append(("forward", pair, -reverse, JUNCTION_FORWARD, None, True))

        for key, pair, waveform, limit, mask, forward in checks:
            index = _worst(waveform, mask)
            if index is None:
                continue
            stress = Stress(name, pair, float(waveform[index]) + 0.0, float(time[index]), corner, limit, forward)
            if stress.value > limit:
                violations.append(stress)
            if largest[key] is None or stress.value > largest[key].value:
                largest[key] = stress
    return Result(corner, tuple(violations), largest)


# RUNNER

def run(record, ota_netlist, sc_netlist, corners, folder, workers=2):
    """The step bench at every corner with the nodes of every device written, and the check of each run."""
    expected = [f"{cell}_{copy}" for copy in COPIES for cell in ("xota", "xsc")]
    return run_deck(record, step.deck(record), [ota_netlist, sc_netlist], "step_bench_done", expected,
                    corners, folder, workers, "step")


def run_track(record, sc_netlist, bootstrap_netlist, corners, folder, workers=2):
    """The same on the track bench: T/H1's bootstrapped switch and sc_core at every input level."""
    expected = [f"{cell}_{index}" for index in range(track.LEVELS) for cell in ("xbs", "xsc")]
    return run_deck(record, track.deck(record), [sc_netlist, bootstrap_netlist], "track_bench_done", expected,
                    corners, folder, workers, "track")


def run_deck(record, text, netlists, done, expected, corners, folder, workers, bench):
    netlists = [Path(path).resolve() for path in netlists]
    for path in netlists:
        if not path.is_file():
            raise StressError(f"{path} is missing")
    if not corners:
        raise StressError("no corner to run")

    devices = deck_devices(text, record)
    names = {device["name"].split(".")[0] for device in devices}
    absent = [name for name in expected if name not in names]
    if absent:
        raise StressError(f"{bench} deck: no instance {', '.join(absent)}")
    nodes = nodes_of(devices)
    vectors = tuple(f"v({node})" for node in nodes)

    jobs = []
    for corner in corners:
        deck = sim.prepare(Path(folder) / corner.name, with_wrdata(sim.corner_deck(text, corner, netlists), devices),
                           "run.sp")
        jobs.append(sim.Job(deck, (done,), OUTPUT, ("time", *vectors)))
    results = sim.run_many(jobs, workers)
    return {corner.name: check(values["time"], {node: values[f"v({node})"] for node in nodes},
                               devices, corner.name)
            for corner, values in zip(corners, results)}


def report(results, source, bench="step"):
    """Text of the largest stresses of every corner and of every violation."""
    lines = [f"device stress in the {bench} bench on {source}: |Vgs|, |Vgd|, |Vds| and off-state |Vgb| "
             f"within {VMAX:.2f} V, junctions within {JUNCTION_REVERSE:.2f} V reverse and "
             f"{JUNCTION_FORWARD:.2f} V forward"]
    for corner, result in results.items():
        lines.append(f"{corner}")
        for key, label in LARGEST.items():
            stress = result.largest[key]
            shown = "no device off" if stress is None else stress.describe()
            lines.append(f"  {label:18s} {shown}")
    violations = [stress for result in results.values() for stress in result.violations]
    lines.append(f"{len(violations)} violations")
    lines += [f"  {stress.corner:8s} {stress.describe()}" for stress in violations]
    return "\n".join(lines) + "\n"
