from pathlib import Path

from .. import kit, sim
from ..netlist import instance
from . import phases

NAME = "ota_op"


def follower(ota):
    """The OTA in unity feedback at vcm, its mode controls (if any) as in phase 2."""
    nodes = {"inp": "vcm", "inn": "out", "out": "out", "ibias": "ibias", "vss": "0"}
    for control in phases.controls_of(ota):
        nodes[control], nodes[control + "_b"] = "0", "vdd"
    return instance("xdut", "ota", ota, nodes)


def deck(record, corner, ota_file):
    """The OTA in unity feedback at vcm, printing the supply current and each device's drain voltages."""
    ota = record["blocks"]["ota"]
    lines = sim.header("* operating point of the OTA in unity feedback", corner)
    lines += [f".include {Path(ota_file).resolve()}",
              "vsup vdd 0 {vdd}",
              f"vcmsrc vcm 0 {record['levels']['vcm']:g}",
              f"ib vdd ibias {ota['bias']['ibias']:g}",
              follower(ota)]
    names = ["current"]
    prints = ["let current = -i(vsup)", "print current"]
    for device in ota["devices"]:
        inner = f"xdut.x{device['name'].lower()}"
        for quantity in ("vds", "vdss", "ids"):
            vector = kit.op_vector(inner, device["model"], quantity)
            label = f"{device['name'].lower()}_{quantity}"
            prints += [f"let {label} = {vector}", f"print {label}"]
            names.append(label)
    return "\n".join(lines + sim.control(["op", *prints])) + "\n", names


def run_corners(record, ota_file, folder, corners, workers=2):
    """Supply current and saturation margin (|vds| - |vdsat|) of every device but the switches at every corner."""
    jobs = []
    for corner in corners:
        text, names = deck(record, corner, ota_file)
        path = sim.prepare(Path(folder) / corner.name, text, "ota_op.sp")
        jobs.append(sim.Job(path, tuple(names)))
    results = sim.run_many(jobs, workers)
    figures = {}
    for corner, values in zip(corners, results):
        margins = {}
        for device in record["blocks"]["ota"]["devices"]:
            if device.get("switch"):
                continue
            name = device["name"].lower()
            margins[device["name"]] = abs(values[f"{name}_vds"]) - abs(values[f"{name}_vdss"])
        figures[corner.name] = {"current_a": values["current"], "margins_v": margins}
    return figures


def report(figures, record):
    """Text table of the figures, one corner a line, with the smallest margin and its device."""
    predicted = record["blocks"]["ota"]["predicted"]["supply_current_a"]
    lines = [f"OTA operating point in unity feedback, schematic; predicted current {predicted * 1e6:.1f} uA; "
             "switches left out of the margins"]
    for corner, values in figures.items():
        worst = min(values["margins_v"], key=values["margins_v"].get)
        below = ", ".join(f"{name} {margin * 1e3:.0f} mV" for name, margin in values["margins_v"].items()
                          if margin < 0)
        lines.append(f"{corner:8s} current {values['current_a'] * 1e6:6.1f} uA   smallest margin "
                     f"{worst} {values['margins_v'][worst] * 1e3:5.0f} mV   below vdsat: {below or 'none'}")
    return "\n".join(lines) + "\n"



# OFFSET MONTE CARLO

SAMPLES = 40


def offset_deck(record, corner, ota_file, seed):
    """One mismatch sample of the OTA in unity feedback at vcm, printing its input offset."""
    ota = record["blocks"]["ota"]
    vcm = record["levels"]["vcm"]
    lines = sim.header("* input offset of one mismatch sample of the OTA", corner, mismatch_seed=seed)
    lines += [f".include {Path(ota_file).resolve()}",
              "vsup vdd 0 {vdd}",
              f"vcmsrc vcm 0 {vcm:g}",
              f"ib vdd ibias {ota['bias']['ibias']:g}",
              follower(ota)]
    body = ["op", f"let offset = v(out) - {vcm:g}", "print offset"]
    return "\n".join(lines + sim.control(body)) + "\n"


def offset_monte_carlo(record, ota_file, folder, corner, samples=SAMPLES, workers=2):
    """Input offsets of fixed-seed mismatch samples, seeds 1 to samples."""
    jobs = [sim.Job(sim.prepare(Path(folder) / f"sample{seed}", offset_deck(record, corner, ota_file, seed),
                                "offset.sp"), ("offset",)) for seed in range(1, samples + 1)]
    return [values["offset"] for values in sim.run_many(jobs, workers)]
