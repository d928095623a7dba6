#!/usr/bin/env python3
"""Compensation variants of the integrator OTA on the schematic loop bench.

Run from the project root after `make build`: python3 studies/compensation.py [OUT]
"""
import copy
import json
import re
import sys
from pathlib import Path

from unacyc import netlist, sim
from unacyc import spec as specification
from unacyc.benches import loop, step
from unacyc.netlist import um

LIMITS = "signoff/rsd_cell.limits.toml"
SIZED_COMPARATOR = {"w": 21.1e-6, "l": 1e-6, "node_v": 0.3}   # 1.2 mV with 3.9 mV um, 112 fF at tt
ESTIMATE_COMPARATOR = {"w": 4e-6, "l": 0.5e-6, "node_v": 0.3}
# mode controls of the variants that have them, per loop configuration
CONTROLS = {"input": ("0", "vdd", "0", "vdd"), "doubling": ("0", "vdd", "0", "vdd"),
            "hold": ("vdd", "0", "0", "vdd"), "reset": ("vdd", "0", "vdd", "0")}


# VARIANTS
# The first OTA's devices (no steering in reset, 30 uA tail), with the tail, the second stage and
# the cascode branches scaled to the variant's currents at the first OTA's current densities.
def amplifier(tail=15e-6, out=20e-6, extra=(), split=0.0, steer=0.0, controls=False):
    bias, branch = 5e-6, 2.5e-6
    scale = (tail - branch) / 2 / ((30e-6 - branch) / 2)
    source = lambda current: 2.98e-6 * current / bias
    ports = "inp inn out ibias vdd vss" + (" phase1 phase1_b reset reset_b" if controls else "")
    lines = [f".subckt ota {ports}",
             "XMB0 ibias ibias vss vss sg13_lv_nmos w=2.98u l=2u ng=1",
             f"XMT tail ibias vss vss sg13_lv_nmos w={um(source(tail * (1 - split - steer)))} l=2u ng=4",
             "XM1 x1 inn tail vss sg13_lv_nmos w=18u l=1u ng=8",
             "XM2 x2 inp tail vss sg13_lv_nmos w=18u l=1u ng=8",
             f"XM3 d1 vbn x1 vss sg13_lv_nmos w={um(11.99e-6 * scale)} l=0.5u ng=2",
             f"XM4 o1 vbn x2 vss sg13_lv_nmos w={um(11.99e-6 * scale)} l=0.5u ng=2",
             f"XM5 d1 vbp y1 vdd sg13_lv_pmos w={um(25.27e-6 * scale)} l=0.5u ng=4",
             f"XM6 o1 vbp y2 vdd sg13_lv_pmos w={um(25.27e-6 * scale)} l=0.5u ng=4",
             f"XM7 y1 d1 vdd vdd sg13_lv_pmos w={um(12.51e-6 * scale)} l=0.5u ng=2",
             f"XM8 y2 d1 vdd vdd sg13_lv_pmos w={um(12.51e-6 * scale)} l=0.5u ng=2",
             f"XM9 out o1 vdd vdd sg13_lv_pmos w={um(28.46e-6 * out / 26.89e-6)} l=0.3924u ng=8",
             f"XM10 out ibias vss vss sg13_lv_nmos w={um(source(out))} l=2u ng=5",
             "XMB1 vpb ibias vss vss sg13_lv_nmos w=1.49u l=2u ng=1",
             "XMB2 vpb vpb vdd vdd sg13_lv_pmos w=2.28u l=0.5u ng=1",
             "XMB3 vbn vpb vdd vdd sg13_lv_pmos w=2.28u l=0.5u ng=1",
             "XMB4 vbn vbn tail vss sg13_lv_nmos w=0.57u l=4u ng=1",
             "XMB5 vbp ibias vss vss sg13_lv_nmos w=1.49u l=2u ng=1",
             "XMB6 vbp vbp vdd vdd sg13_lv_pmos w=1.06u l=2u ng=1",
             "CBN vbn vss 1p", "CBP vbp vdd 1p"]
    if split:
        # part of the tail that phase 1 (hold and reset) opens
        lines += [f"XMTS ts ibias vss vss sg13_lv_nmos w={um(source(tail * split))} l=2u ng=2",
                  "XSTS tail phase1_b ts vss sg13_lv_nmos w=2u l=0.13u ng=1"]
    if steer:
        # part of the tail that reset steers into the cascodes' sources
        for side in (1, 2):
            lines += [f"XMR{side} r{side} ibias vss vss sg13_lv_nmos w={um(source(tail * steer / 2))} l=2u ng=2",
                      f"XSR{side} tail reset_b r{side} vss sg13_lv_nmos w=2u l=0.13u ng=1",
                      f"XSX{side} x{side} reset r{side} vss sg13_lv_nmos w=2u l=0.13u ng=1"]
    return "\n".join(lines + list(extra) + [".ends ota"]) + "\n"


def miller(cc, resistor):
    return [f"CC z out {cc:g}", f"RZ z o1 {resistor:g}"]


def gate(width):
    return ["XRZN z vdd o1 vss sg13_lv_nmos w={0} l=0.13u ng=1".format(width),
            "XRZP z vss o1 vdd sg13_lv_pmos w={0} l=0.13u ng=1".format(width), "CC z out 150f"]


def steered(share, record):
    """The sized OTA of the build with another share of the pair's current steered in reset."""
    text = Path("build/netlist/ota.spice").read_text()
    fixed = record["blocks"]["ota"]["search"]["fixed"]
    tail = record["blocks"]["ota"]["search"]["variables"]["i_tail"]
    side = (tail - fixed["i_branch"]) / 2
    old, new = fixed["steer"] * side, share * side
    scale = {"MR1": new / old, "MR2": new / old, "MT": (tail - 2 * new) / (tail - 2 * old)}
    return re.sub(r"^X(MT|MR1|MR2) (.* w=)([0-9.]+)u",
                  lambda m: f"X{m.group(1)} {m.group(2)}{float(m.group(3)) * scale[m.group(1)]:.4g}u",
                  text, flags=re.M)


VARIANTS = {
    "sized OTA, estimated comparators": (None, ESTIMATE_COMPARATOR),
    "sized OTA, sized comparators": (None, SIZED_COMPARATOR),
    "sized OTA, 0.6 of the pair's current steered in reset": (lambda record: steered(0.6, record), ESTIMATE_COMPARATOR),
    "sized OTA, 0.8 of the pair's current steered in reset": (lambda record: steered(0.8, record), ESTIMATE_COMPARATOR),
    "Miller 150 fF, ideal Rz 12 kOhm": (amplifier(extra=miller(150e-15, 12e3)), SIZED_COMPARATOR),
    "Miller 400 fF, ideal Rz 8 kOhm": (amplifier(extra=miller(400e-15, 8e3)), SIZED_COMPARATOR),
    "Miller 150 fF, Rz a 0.5 um gate": (amplifier(extra=gate("0.5u")), SIZED_COMPARATOR),
    "cascode 150 fF, Miller 50 fF, tail halved in phase 1":
        (amplifier(extra=["CC x2 out 150f", "CM o1 out 50f"], split=0.5, controls=True), SIZED_COMPARATOR),
    "cascode 150 fF, Miller 50 fF, 3/4 of the tail steered in reset":
        (amplifier(extra=["CC x2 out 150f", "CM o1 out 50f"], steer=0.75, controls=True), SIZED_COMPARATOR),
}


# BENCH

def run(record, text, comparator, folder, corners):
    record = copy.deepcopy(record)
    record["blocks"]["ota"]["load"]["comparator"] = comparator
    if callable(text):
        text = text(record)
    elif text:
        # the first OTA's ports; the mode controls of a variant are added below
        record["blocks"]["ota"]["ports"] = ["inp", "inn", "out", "ibias", "vdd", "vss"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ota = folder / "ota.spice"
    ota.write_text(text or Path("build/netlist/ota.spice").read_text())
    sc_core = folder / "sc_core.spice"
    sc_core.write_text(netlist.subcircuit("sc_core", record["blocks"]["sc_core"]))
    jobs = []
    for corner in corners:
        deck = loop.corner_deck(record, corner, [ota, sc_core])
        if text and " phase1 " in text.splitlines()[0]:
            deck = re.sub(r"^(xota(\d) .* vdd 0) ota$",
                          lambda m: f"{m.group(1)} {' '.join(CONTROLS[loop.CONFIGURATIONS[int(m.group(2))]])} ota",
                          deck, flags=re.M)
        path = sim.prepare(folder / corner.name, deck, "loop.sp")
        jobs.append(sim.Job(path, ("loop_bench_done",)))
    sim.run_many(jobs, 5)
    return {corner.name: loop.file_figures(Path(job.deck).parent / loop.OUTPUT) for corner, job in zip(corners, jobs)}


def doubled_cc():
    """The sized OTA of the build with CC of twice its area (the review's mutation)."""
    text = Path("build/netlist/ota.spice").read_text()
    grow = lambda m: f"{m.group(1)}{float(m.group(2)) * 2 ** 0.5:.4g}u"
    return re.sub(r"^(XCC .* [wl]=)([0-9.]+)u", grow, re.sub(r"^(XCC .* w=)([0-9.]+)u", grow, text, flags=re.M),
                  flags=re.M)


STEP_VARIANTS = {"sized OTA": None, "sized OTA, CC doubled": doubled_cc}


def settle(record, text, folder, corners):
    """Step bench figures of the schematic with the given OTA at every corner."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ota = folder / "ota.spice"
    ota.write_text(text or Path("build/netlist/ota.spice").read_text())
    sc_core = folder / "sc_core.spice"
    sc_core.write_text(netlist.subcircuit("sc_core", record["blocks"]["sc_core"]))
    jobs = []
    for corner in corners:
        deck = sim.corner_deck(step.deck(record), corner, (ota, sc_core))
        jobs.append(sim.Job(sim.prepare(folder / corner.name, deck, "run.sp"), ("step_bench_done",)))
    sim.run_many(jobs, 5)
    return {corner.name: step.figures(*step.read(Path(job.deck).parent, log="run.log"))
            for corner, job in zip(corners, jobs)}


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/study")
    record = json.loads(Path("build/sizing/record.json").read_text())
    corners = specification.corners(LIMITS)
    lines = ["loop gain dB / phase margin deg / gain margin dB / crossing MHz, schematic loop bench"]
    for index, (name, (text, comparator)) in enumerate(VARIANTS.items()):
        lines.append(f"\n{name}")
        figures = run(record, text, comparator, out / f"variant{index}", corners)
        for corner, values in figures.items():
            lines.append(f"  {corner:8s} " + "  ".join(
                f"{config} {v['loop_gain_db']:.1f}/{v['phase_margin_deg']:.1f}/{v['gain_margin_db']:.1f}/"
                f"{v['crossing_hz'] / 1e6:.0f}" for config, v in values["each"].items()))
    lines.append("\nsettling of the slowest case (positive, negative, doubling) ns, schematic step bench")
    for index, (name, variant) in enumerate(STEP_VARIANTS.items()):
        lines.append(f"\n{name}")
        figures = settle(record, variant() if variant else None, out / f"step{index}", corners)
        for corner, values in figures.items():
            lines.append(f"  {corner:8s} {values['settle_ns']:.1f} ({values['settle_positive_ns']:.1f}, "
                         f"{values['settle_negative_ns']:.1f}, {values['settle_doubling_ns']:.1f})")
    text = "\n".join(lines) + "\n"
    (out / "report.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
