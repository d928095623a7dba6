import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from unacyc.layout import devices, ota, tech

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "ota_record_example.json"
SCRATCH = Path("build") / "scratch" / "test_layout"
CONFIG = SCRATCH / "layout_cells.toml"
REPORT = ROOT / "build" / "signoff" / "layout_cells" / "report.json"
TIMEOUT = 900

pytestmark = pytest.mark.slow


def micro(nanometres):
    return f"{nanometres / 1000:g}u"


def si(metres):
    return f"{metres * 1e6:.6g}u"


def schematic(record):
    """The OTA subcircuit in the form that the netlist writer uses, for LVS of the scratch cell."""
    part = record["ota"]
    lines = ["* ota", ".subckt ota " + " ".join(part["ports"])]
    for device in part["devices"]:
        lines.append(f"X{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} "
                     f"w={si(device['w'])} l={si(device['l'])} ng={device['nf']} m=1")
    for capacitor in part["capacitors"]:
        lines.append(f"X{capacitor['name']} {capacitor['plus']} {capacitor['minus']} {capacitor['model']} "
                     f"w={si(capacitor['w'])} l={si(capacitor['l'])} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def new_top(name):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, devices.Block(layout, name)


def mos_cell(folder, name, model, w, l, nf, dummies, bulk):
    layout, top = new_top(name)
    device = devices.mos(layout, f"{name}_mos", model, w, l, nf, "d", "g", "s", dummies=dummies)
    box = device.bbox()
    pitch = tech.PITCH
    x0, y0 = tech.snap_down(box.left - 1200, pitch), tech.snap_down(box.bottom - 1200, pitch)
    x1, y1 = tech.snap_up(box.right + 1200, pitch), tech.snap_up(box.top + 1200, pitch)
    ring = devices.ring(layout, f"{name}_ring", x1 - x0, y1 - y0, "ptap" if model == tech.NMOS else "ntap", bulk)
    devices.place(top, ring, db.Trans(x0, y0))
    placed = devices.place(top, device, db.Trans(0, 0))
    for pin in placed.pins():
        top.label(pin.layer, pin.box, pin.net)
    top.label("Metal1", devices.Placed(ring, db.Trans(x0, y0)).pins()[0].box, bulk)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(
        f"* {name}\n.subckt {name} d g s {bulk}\n"
        f"XM1 d g s {bulk} {model} w={micro(w)} l={micro(l)} ng={nf} m=1\n.ends\n")


def mim_cell(folder, name, w, l):
    layout, top = new_top(name)
    cap = devices.mim(layout, f"{name}_cap", w, l, "plus", "minus")
    placed = devices.place(top, cap, db.Trans(0, 0))
    for pin in placed.pins():
        top.label(pin.layer, pin.box, pin.net)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(
        f"* {name}\n.subckt {name} plus minus\nXC1 plus minus cap_cmim w={micro(w)} l={micro(l)} m=1\n.ends\n")


CELLS = ["scratch_nmos", "scratch_pmos", "scratch_short", "scratch_mim", "ota"]


@pytest.fixture(scope="module")
def report():
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not installed")
    folder = ROOT / SCRATCH
    folder.mkdir(parents=True, exist_ok=True)
    mos_cell(folder, "scratch_nmos", tech.NMOS, 8000, 500, 4, 0, "vss")
    mos_cell(folder, "scratch_pmos", tech.PMOS, 6000, 300, 3, 1, "vdd")
    mos_cell(folder, "scratch_short", tech.NMOS, 500, 130, 1, 1, "vss")
    mim_cell(folder, "scratch_mim", 10000, 10000)
    record = json.loads(EXAMPLE.read_text())
    ota.write_ota(record, folder / "ota.gds")
    (folder / "ota.spice").write_text(schematic(record))
    (ROOT / CONFIG).write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n[library]\n'
        f"cells = {json.dumps(CELLS)}\n"
        f'layout = "{SCRATCH.as_posix()}/{{cell}}.gds"\nschematic = "{SCRATCH.as_posix()}/{{cell}}.spice"\n')
    REPORT.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "run", str(CONFIG), "--only", "drc,lvs,pex", "-v"], cwd=ROOT,
                         capture_output=True, text=True, timeout=TIMEOUT)
    if not REPORT.is_file():
        pytest.fail(f"signoff wrote no report:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return json.loads(REPORT.read_text())


@pytest.mark.parametrize("check", ["drc", "lvs", "pex"])
def test_cells_pass_signoff(report, check):
    items = report["checks"][check]["items"]
    names = {item["name"].split("/")[0] for item in items}
    assert names >= set(CELLS)
    failed = [f"{item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
    assert not failed, "\n".join(failed)


def test_ota_devices_match(report):
    item = next(item for item in report["checks"]["lvs"]["items"] if item["name"] == "ota")
    record = json.loads(EXAMPLE.read_text())["ota"]
    count = len(record["devices"]) + len(record["capacitors"])
    assert item["text"] == f"{count} devices and {len(record['ports'])} ports match"
