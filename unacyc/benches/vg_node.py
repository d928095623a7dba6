from pathlib import Path

from .. import sim
from .loop import CLOSED

NAME = "vg_node"


class MeasureError(ValueError):
    pass


def _nodes(record, closed):
    sc = record["blocks"]["sc_core"]
    nodes = {"vg": "vg", "vres": "vcm", "u1": "u1", "vss": "0"}
    for control in (port for port in sc["ports"] if port + "_b" in sc["ports"]):
        nodes[control], nodes[control + "_b"] = ("vdd", "0") if control in closed else ("0", "vdd")
    return " ".join(nodes.get(port, port) for port in sc["ports"])


def _header(record, corner, subcircuits, title):
    levels = record["levels"]
    lines = sim.header(title, corner)
    lines += [f".include {Path(path).resolve()}" for path in subcircuits]
    lines += [".option rshunt=1e11",
              "vsup vdd 0 {vdd}",
              f"vvcmsrc vcm 0 {levels['vcm']:g}",
              f"vvrefpsrc vrefp 0 {levels['vrefp']:g}",
              f"vvrefnsrc vrefn 0 {levels['vrefn']:g}"]
    return lines


def capacitance_deck(record, corner, subcircuits, configuration="hold"):
    """sc_core in one configuration with an ac source on vg and every other port an ac ground.

    The susceptance at 10 MHz is then C3, the parasitics on the virtual ground and, in a
    transfer, the capacitor that transfers.
    """
    vcm = record["levels"]["vcm"]
    lines = _header(record, corner, subcircuits, f"* capacitance of sc_core's virtual ground, {configuration}")
    lines += [f"vprobe vg 0 dc {vcm:g} ac 1", f"vu1 u1 0 {vcm:g}",
              f"xsc {_nodes(record, CLOSED[configuration])} sc_core"]
    body = ["op", "ac lin 1 1e7 1e7", "let cvg = -imag(i(vprobe))/(2*pi*1e7)", "print cvg"]
    return "\n".join(lines + sim.control(body)) + "\n", ["cvg"]


def resistance_deck(record, corner, subcircuits, step=5e-3):
    """Dc resistance of the two switches of C1's transfer path.

    The virtual-ground switch is measured from vg to C1's top plate with the top plate's vcm
    switch closed as well, and the reference select from u1 to vcm.
    """
    vcm = record["levels"]["vcm"]
    lines = _header(record, corner, subcircuits, "* resistance of C1's transfer path")
    lines += [f"vprobe vg 0 dc {vcm + step:g}", f"vu1 u1 0 dc {vcm + step:g}",
              f"xsc {_nodes(record, ('s1t', 's1c', 's1m'))} sc_core"]
    body = ["op",
            "let r_vg = (v(vg) - v(xsc.t1))/(-i(vprobe))",
            f"let r_reference = {step:g}/(-i(vu1))",
            "print r_vg r_reference"]
    return "\n".join(lines + sim.control(body)) + "\n", ["r_vg", "r_reference"]


def run(record, corner, subcircuits, folder):
    """Capacitance at vg in hold and the transfer path's dc resistance, at one corner."""
    decks = [capacitance_deck(record, corner, subcircuits), resistance_deck(record, corner, subcircuits)]
    jobs = [sim.Job(sim.prepare(Path(folder) / f"{corner.name}_{index}", text), tuple(names))
            for index, (text, names) in enumerate(decks)]
    capacitance, resistance = sim.run_many(jobs, workers=2)
    for name, value in (("cvg", capacitance["cvg"]), ("r_vg", resistance["r_vg"]),
                        ("r_reference", resistance["r_reference"])):
        if not value > 0:
            raise MeasureError(f"{name} = {value:g} at {corner.name} is not positive")
    return {"c_vg_hold": capacitance["cvg"], "r_vg": resistance["r_vg"], "r_reference": resistance["r_reference"]}


def compare(record, figures, corner_name):
    """Figures of one corner against the sizing record's estimates, with their ratios.

    The parasitic is the capacitance at vg in hold less C3 (its typical value), and the
    estimate is the switches' and plates' part of the sizing model's Cp at that corner.
    """
    sc = record["blocks"]["sc_core"]
    parts = record["blocks"]["ota"]["predicted"]["corners"][corner_name]["cp_parts"]
    estimate_cp = parts["switches"] + parts["plates"]
    cp = figures["c_vg_hold"] - sc["values"]["c3"]
    table = sc["switch_table"]
    estimate_r = table["s1t"]["r_predicted"] + table["s1m"]["r_predicted"]
    r = figures["r_vg"] + figures["r_reference"]
    if not cp > 0:
        raise MeasureError(f"the capacitance at vg in hold is not above C3 at {corner_name}")
    return {"cp": cp, "cp_estimate": estimate_cp, "cp_ratio": cp / estimate_cp,
            "r_transfer": r, "r_estimate": estimate_r, "r_ratio": r / estimate_r}


def feedback_factors(record, corner, subcircuits, folder):
    """C3 over the capacitance on vg in each configuration (reset has beta = 1 by its switch)."""
    jobs = []
    for configuration in ("input", "doubling", "hold"):
        text, names = capacitance_deck(record, corner, subcircuits, configuration)
        jobs.append(sim.Job(sim.prepare(Path(folder) / f"{corner.name}_{configuration}", text), tuple(names)))
    c3 = record["blocks"]["sc_core"]["values"]["c3"]
    results = sim.run_many(jobs, workers=2)
    return {configuration: c3 / values["cvg"] for configuration, values in zip(("input", "doubling", "hold"), results)}
