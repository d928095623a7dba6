import json
from pathlib import Path

# blocks with a subcircuit of their own, in the order they are written
SUBCIRCUITS = ("ota", "sc_core", "bootstrap_switch")


def um(value):
    return f"{value * 1e6:.4g}u"


def device_line(device):
    """One instance line of a MOS device from the sizing record."""
    nodes = " ".join(device[key] for key in ("d", "g", "s", "b"))
    return (f"X{device['name']} {nodes} {device['model']} "
            f"w={um(device['w'])} l={um(device['l'])} ng={device['nf']} m=1")


def capacitor_line(capacitor):
    return (f"X{capacitor['name']} {capacitor['plus']} {capacitor['minus']} {capacitor['model']} "
            f"w={um(capacitor['w'])} l={um(capacitor['l'])} m={capacitor.get('m', 1)}")


def instance(name, cell, block, nodes):
    """An instance line of a block's subcircuit, each port on the node that nodes gives or its own name."""
    return f"{name} {' '.join(nodes.get(port, port) for port in block['ports'])} {cell}"


def subcircuit(name, block):
    """The subcircuit of one block of the sizing record (ports, devices, capacitors)."""
    for key in ("ports", "devices"):
        if key not in block:
            raise ValueError(f"sizing record: {name}.{key} is missing")
    lines = [f".subckt {name} {' '.join(block['ports'])}"]
    lines += [device_line(device) for device in block["devices"]]
    lines += [capacitor_line(capacitor) for capacitor in block.get("capacitors", [])]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_all(record_path, folder):
    """Subcircuits of the blocks. Returns the paths written."""
    record = json.loads(Path(record_path).read_text())
    blocks = record.get("blocks", {})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in SUBCIRCUITS:
        if name not in blocks:
            raise ValueError(f"{record_path}: no block {name} in the sizing record")
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}, written by unacyc netlist from {record_path}\n"
                        + subcircuit(name, blocks[name]))
        written.append(path)
    return written
