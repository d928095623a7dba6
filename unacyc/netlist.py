import json
from pathlib import Path

from . import kit

OTA_PORTS = ("inp", "inn", "out", "ibias", "vdd", "vss")
CONFIGURATIONS = ("input", "doubling", "hold", "reset")


def _um(value):
    return f"{value * 1e6:.4g}u"


def device_line(device):
    """One instance line of a MOS device from the sizing record."""
    nodes = " ".join(device[key] for key in ("d", "g", "s", "b"))
    return (f"X{device['name']} {nodes} {device['model']} "
            f"w={_um(device['w'])} l={_um(device['l'])} ng={device['nf']} m=1")


def capacitor_line(capacitor):
    return (f"X{capacitor['name']} {capacitor['plus']} {capacitor['minus']} {capacitor['model']} "
            f"w={_um(capacitor['w'])} l={_um(capacitor['l'])} m=1")


def ota_subcircuit(record):
    ota = record["ota"]
    if tuple(ota["ports"]) != OTA_PORTS:
        raise ValueError(f"ota ports {ota['ports']} differ from {OTA_PORTS}")
    lines = [f".subckt ota {' '.join(OTA_PORTS)}"]
    lines += [device_line(device) for device in ota["devices"]]
    lines += [capacitor_line(capacitor) for capacitor in ota.get("capacitors", [])]
    lines.append(".ends ota")
    return "\n".join(lines) + "\n"


# LOOP BENCH

def _switch(name, a, b, on, width, length, vss="0"):
    """Transmission gate between a and b, held on or off by its gate levels."""
    gate_n, gate_p = ("vdd", vss) if on else (vss, "vdd")
    fingers = kit.fingers(width)
    return [f"X{name}n {a} {gate_n} {b} {vss} {kit.NMOS} w={_um(width)} l={_um(length)} ng={fingers}",
            f"X{name}p {a} {gate_p} {b} vdd {kit.PMOS} w={_um(width)} l={_um(length)} ng={fingers}"]


def _unit_caps(name, plus, minus, cap):
    side = cap["unit_side"]
    return [f"X{name} {plus} {minus} {kit.MIM} w={_um(side)} l={_um(side)} m={cap['units']}"]


def loop_configuration(index, name, record):
    """One copy of the integrator loop held in one configuration.

    The OTA output drives node a, the network sees node b, and the Tian
    probe sits between them. The inductor closes the loop at dc only, so
    that switch leakage into the virtual ground cannot push the operating
    point to a rail, and it is an open circuit at 1 kHz.
    """
    k = index
    caps = record["capacitors"]
    sw = record["switches"]
    load = record["load"]
    transfer_1 = name == "input"
    transfer_2 = name == "doubling"
    track_2 = name == "hold"
    reset = name == "reset"
    lines = [f"* {name.upper()}",
             f"xota{k} vcm vg{k} a{k} ibias{k} vdd 0 ota",
             f"ib{k} vdd ibias{k} {record['ota_bias']['ibias']:g}",
             f"vz{k} a{k} b{k} dc 0 ac 1",
             f"iz{k} 0 b{k} dc 0 ac 0",
             f"lop{k} b{k} vg{k} 1e12"]
    # C3 with its top plate on the virtual ground, and the reset switch across it
    lines += _unit_caps(f"c3{k}", f"vg{k}", f"b{k}", caps)
    lines += _switch(f"srst{k}", f"b{k}", f"vg{k}", reset, sw["reset"]["w"], sw["reset"]["l"])
    # comparator inputs and wiring on vres
    comparator = load["comparator"]
    for side in (1, 2):
        lines.append(f"xq{side}{k} q{k} b{k} q{k} 0 {kit.NMOS} w={_um(comparator['w'])} "
                     f"l={_um(comparator['l'])} ng=1")
    lines.append(f"vq{k} q{k} 0 {load['comparator']['node_v']:g}")
    lines.append(f"cwire{k} b{k} 0 {load['wiring']:g}")
    # C1: top plate t1, driven plate u1
    lines += _unit_caps(f"c1{k}", f"t1{k}", f"u1{k}", caps)
    lines += _switch(f"s1t{k}", f"t1{k}", f"vg{k}", transfer_1, sw["transfer"]["w"], sw["transfer"]["l"])
    lines += _switch(f"s1c{k}", f"t1{k}", "vcm", False, sw["sample"]["w"], sw["sample"]["l"])
    lines += _switch(f"s1r{k}", f"u1{k}", "vcm", transfer_1, sw["reference"]["w"], sw["reference"]["l"])
    lines.append(f"xs1i{k} u1{k} 0 vcm 0 {kit.NMOS} w={_um(sw['input']['w'])} "
                 f"l={_um(sw['input']['l'])} ng={kit.fingers(sw['input']['w'])}")
    # C2: plate t2 faces the virtual ground, plate u2 tracks vres
    lines += _unit_caps(f"c2{k}", f"t2{k}", f"u2{k}", caps)
    lines += _switch(f"s2t{k}", f"t2{k}", f"vg{k}", transfer_2, sw["transfer"]["w"], sw["transfer"]["l"])
    lines += _switch(f"s2c{k}", f"t2{k}", "vcm", track_2, sw["sample"]["w"], sw["sample"]["l"])
    lines += _switch(f"s2a{k}", f"u2{k}", f"b{k}", track_2, sw["track"]["w"], sw["track"]["l"])
    lines += _switch(f"s2r{k}", f"u2{k}", "vcm", transfer_2, sw["reference"]["w"], sw["reference"]["l"])
    return lines


def loop_deck(record, output="loop_t.txt", ota_include=None):
    """The loop bench: four loop copies, two ac runs, T written with wrdata.

    Run 1 injects a voltage at every probe, run 2 a current. The loop gain of
    each copy follows from the two runs by Tian's formula, as written out in
    unacyc.measure.
    """
    lines = ["* loop gain of the integrator in four configurations, Tian probe at the OTA output"]
    if ota_include:
        lines.append(f".include {ota_include}")
    lines += ["vsup vdd 0 {vdd}",
              f"vcmsrc vcm 0 {record['vcm']:g}"]
    for index, name in enumerate(CONFIGURATIONS):
        lines += loop_configuration(index, name, record)
    lines += [".control",
              "set num_threads=1",
              "op",
              "ac dec 40 100 10g"]
    for index in range(len(CONFIGURATIONS)):
        lines += [f"alter vz{index} acmag=0", f"alter iz{index} acmag=1"]
    lines += ["ac dec 40 100 10g"]
    vectors = []
    for index, name in enumerate(CONFIGURATIONS):
        lines += [f"let vb_{name} = ac1.v(b{index})",
                  f"let va_{name} = ac1.v(a{index})",
                  f"let ip_{name} = ac2.i(vz{index})"]
        vectors += [f"vb_{name}", f"va_{name}", f"ip_{name}"]
    lines += ["set wr_singlescale", "set wr_vecnames", "set wr_complex"]
    lines.append(f"wrdata {output} {' '.join(vectors)}")
    lines += ["echo loop_bench_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_all(record_path, folder):
    record = json.loads(Path(record_path).read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota.spice").write_text(
        "* ota, written by unacyc netlist from the sizing record\n" + ota_subcircuit(record))
    (folder / "loop.sp").write_text(loop_deck(record))
