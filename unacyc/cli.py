import argparse
import dataclasses
import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from . import benches, layout, netlist, offsets, paper, sizing, stress, tables
from . import spec as specification
from .benches import inject, ota_op, step, track, vg_node
from .layout import check as layout_check
from .sim import Job, SimError, corner_deck, prepare, run_many

DONE = ".done"

# what each step rewrites: its own folder and every folder made from it
REWRITES = {
    "tables": ("tables", "sizing", "netlist", "gds"),
    "size": ("sizing", "netlist", "gds"),
    "netlist": ("netlist",),
    "layout": ("gds",),
    "op": ("op",),
    "parasitics": ("parasitics",),
    "inject": ("inject",),
    "step": ("step",),
    "track": ("track",),
    "offsets": ("offsets",),
    "stress": ("stress",),
}


class StepError(RuntimeError):
    pass


def _say(verb, text):
    print(f"unacyc {verb}: {text}", flush=True)


def _clear(args, verb):
    for name in REWRITES[verb]:
        shutil.rmtree(args.out / name, ignore_errors=True)


def _wrote(verb, paths):
    for path in paths:
        _say(verb, f"wrote {path}")


def _finished(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DONE).write_text(text + "\n")


def _record(args, verb):
    """The sizing record, refused when it was sized from other inputs than these."""
    path = args.out / "sizing" / "record.json"
    if not path.is_file():
        raise StepError(f"{path} is missing; run `unacyc size` first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StepError(f"{path} is not a sizing record ({error})") from None
    hashes = sizing.input_hashes(args.spec, args.limits)
    for name, value in hashes.items():
        if record.get("hashes", {}).get(name) != value:
            raise StepError(f"{path} was sized from another {name} file than {getattr(args, name)}; "
                            f"run `unacyc size` first")
    return path, record


# STEPS
def run_tables(args, spec):
    corner_list = specification.corners(args.limits)
    _clear(args, "tables")
    folder = args.out / "tables"

    def progress(done, total, job):
        _say("tables", f"{done} of {total} runs done ({Path(job.deck).parent.name})")

    try:
        paths = tables.build(folder=folder, corners=corner_list, workers=args.workers, progress=progress)
    except SimError as error:
        raise StepError(str(error)) from None
    _finished(folder, " ".join(corner.name for corner in corner_list))
    _wrote("tables", paths)


def run_size(args, spec):
    limit_set = specification.limits(args.limits)
    _clear(args, "size")
    folder = args.out / "tables"
    if not (folder / DONE).is_file():
        raise StepError(f"{folder / DONE} is missing; run `unacyc tables` first")
    path = args.out / "sizing" / "record.json"

    def progress(done, total, best):
        _say("size", f"{done} of {total} trials, best objective {best:.2f}")

    try:
        record = sizing.size(spec, limit_set, folder, path, progress=progress)
    except (sizing.ota.SizingError, tables.TableError) as error:
        raise StepError(str(error)) from None
    for miss in sizing.unmet(record):
        _say("size", f"budget not met at {miss['corner']}: {miss['budget']} "
                     f"{miss['predicted']:.4g} against {miss['wanted']:.4g}")
    _wrote("size", [path])


def run_netlist(args, spec):
    path, _ = _record(args, "netlist")
    _clear(args, "netlist")
    folder = args.out / "netlist"
    written = netlist.write_all(path, folder) + benches.write_decks(path, folder)
    _finished(folder, str(path))
    _wrote("netlist", written)


def run_layout(args, spec):
    path, _ = _record(args, "layout")
    _clear(args, "layout")
    folder = args.out / "gds"
    layout.build_all(path, folder)
    _finished(folder, str(path))
    _wrote("layout", sorted(folder.glob("*.gds")))


def run_op(args, spec):
    path, record = _record(args, "op")
    ota_file = args.out / "netlist" / "ota.spice"
    if not ota_file.is_file():
        raise StepError(f"{ota_file} is missing; run `unacyc netlist` first")
    _clear(args, "op")
    folder = args.out / "op"
    try:
        figures = ota_op.run_corners(record, ota_file, folder / "runs", specification.corners(args.limits),
                                     args.workers)
    except SimError as error:
        raise StepError(str(error)) from None
    text = ota_op.report(figures, record)
    typical = next(corner for corner in specification.corners(args.limits) if corner.name == "tt")
    try:
        offsets_v = np.array(ota_op.offset_monte_carlo(record, ota_file, folder / "offset", typical,
                                                       workers=args.workers))
    except SimError as error:
        raise StepError(str(error)) from None
    table = record["blocks"]["ota"]["offset"]
    text += (f"input offset at tt over {offsets_v.size} mismatch samples (seeds 1 to {offsets_v.size}): "
             f"sigma {np.std(offsets_v, ddof=1) * 1e3:.3f} mV, mean {np.mean(offsets_v) * 1e3:.3f} mV; "
             f"the sizing record's table gives {table['total_v'] * 1e3:.3f} mV (pair {table['pair_v'] * 1e3:.3f}, "
             f"mirror at the input {table['mirror_at_input_v'] * 1e3:.3f})\n")
    (folder / "ota.txt").write_text(text)
    print(text, end="")
    _wrote("op", [folder / "ota.txt"])


def run_build(args, spec):
    for verb in ("tables", "size", "netlist", "layout"):
        _timed(verb, STEPS[verb], args, spec)


def run_spec(args, spec):
    limit_set = specification.limits(args.limits)
    cell = sizing.budget.cell_budget(spec, limit_set)
    caps = sizing.sc_core.capacitors(spec, cell)
    print(specification.describe(spec, limit_set.corners))
    for name, value in cell.items():
        shown = " .. ".join(f"{item:g}" for item in value) if isinstance(value, tuple) else f"{value:g}"
        print(f"{'budget.' + name:<28} {shown}")
    print(f"{'ktc_noise_v':<28} {caps['ktc_noise_v']:g}")


def run_paper(args, spec):
    try:
        text = paper.report(args.table)
    except paper.PaperError as error:
        raise StepError(str(error)) from None
    for line in text.splitlines():
        _say("paper", line)


def run_offsets(args, spec):
    limit_set = specification.limits(args.limits)
    cell = sizing.budget.cell_budget(spec, limit_set)
    caps = sizing.sc_core.capacitors(spec, cell)
    _clear(args, "offsets")
    folder = args.out / "offsets"
    folder.mkdir(parents=True)

    start = time.monotonic()
    points = offsets.grid(spec.vr, spec.fsr_vpp, spec.bits, caps["ratio_sigma"], workers=args.workers)
    cost = (time.monotonic() - start) * args.workers / (len(points) * offsets.SAMPLES)
    checks = [offsets.evaluate(spread, spec.vr, spec.fsr_vpp, spec.bits) for spread in offsets.CHECKS]
    b = spec.budget
    try:
        widest = offsets.widest_comparator(points, b.ota_offset_sigma, b.injection_mean)
    except offsets.behaviour.BehaviourError as error:
        raise StepError(str(error)) from None

    text = offsets.report(points)
    text += "\nchecks of the earlier quick model, without capacitor mismatch\n" + offsets.report(checks)
    text += (f"\nwidest comparator sigma meeting {offsets.COUNT} of {offsets.OF} with {offsets.TARGET:.0%} at the "
             f"lower bound, OTA {b.ota_offset_sigma * 1e3:g} mV and injection {b.injection_mean * 1e3:g} mV: "
             f"{widest.spread.comparator_sigma * 1e3:g} mV; the specification holds "
             f"{b.comparator_offset_sigma * 1e3:g} mV\n")
    text += f"model cost about {cost * 1e3:.1f} ms of one core a sample, {args.workers} workers\n"
    (folder / "report.txt").write_text(text)
    print(text, end="")
    _wrote("offsets", [folder / "report.txt"])


def run_check(args, spec):
    folder = args.out / "gds"
    report = folder / "check.txt"
    report.unlink(missing_ok=True)
    if not (folder / DONE).is_file():
        raise StepError(f"{folder / DONE} is missing; run `unacyc layout` first")
    cells = [name for name in layout_check.GROUPS if name in layout.WRITERS]
    try:
        checked = layout_check.check_folder(folder, cells)
    except layout_check.CheckError as error:
        raise StepError(f"layout check failed:\n{error}") from None
    report.write_text("".join(f"{item}: matched groups pass\n" for item in checked))
    for item in checked:
        _say("check", f"{item}: matched groups pass")
    _wrote("check", [report])


def run_step(args, spec):
    _, corners, jobs, folder = _bench_runs(args, spec, "step", step, ("step_bench_done",), False)
    try:
        run_many(jobs, args.workers)
    except SimError as error:
        raise StepError(str(error)) from None
    lines = [f"settling of the integrator on {args.netlists}, ns to 0.1 % from the start of phase 2"]
    failed = []
    for corner, job in zip(corners, jobs):
        run = Path(job.deck).parent
        try:
            figures = step.figures(*step.read(run, log="run.log"))
        except step.MeasureError as error:
            lines.append(f"{corner.name:8s} not measured: {error}")
            failed.append(corner.name)
            continue
        lines.append(f"{corner.name:8s} slowest {figures['settle_ns']:6.2f} ({figures['slowest_case']})  "
                     + "  ".join(f"{name} {'>' if name in figures['unsettled'] else ' '}"
                                 f"{figures[f'settle_{name}_ns']:6.2f}"
                                 for name in ("positive", "negative", "doubling"))
                     + f"  hold error {figures['hold_error_pct']:.3f} %  droop {figures['droop_mv']:.3f} mV"
                     + f"  reset memory {figures['reset_memory_mv']:.3f} mV")
    _report("step", folder, lines, failed)


def run_track(args, spec):
    cells = ("sc_core", "bootstrap_switch")
    record, corners, jobs, folder = _bench_runs(args, spec, "track", track, ("track_bench_done",), False, cells)
    netlists = [args.netlists / f"{name}.spice" for name in cells]
    pump = []
    for corner in corners:
        deck = corner_deck(track.pump_deck(record), corner, netlists)
        pump.append(Job(prepare(folder / "runs" / f"{corner.name}_pump", deck, "run.sp"), ("pump_bench_done",)))
    try:
        run_many(jobs + pump, args.workers)
    except SimError as error:
        raise StepError(str(error)) from None
    lines = [f"track bandwidth of T/H1 into C1 on {args.netlists}, MHz at each input level "
             f"({', '.join(f'{level:.3f}' for level in track.levels(record))} V)"]
    failed = []
    for corner, job, pump_job in zip(corners, jobs, pump):
        try:
            figures = track.figures(*track.read(Path(job.deck).parent))
            current = track.pump_current(Path(pump_job.deck).parent)
        except track.MeasureError as error:
            lines.append(f"{corner.name:8s} not measured: {error}")
            failed.append(corner.name)
            continue
        predicted = record["blocks"]["bootstrap_switch"]["predicted"][corner.name]
        lines.append(f"{corner.name:8s} lowest {figures['bandwidth_mhz']:7.1f} at {figures['lowest_level_v']:.3f} V  "
                     + " ".join(f"{figures[f'bandwidth_{index}_mhz']:.0f}" for index in range(track.LEVELS))
                     + f"  predicted {predicted['bandwidth_hz'] / 1e6:.1f}, with Cb halved "
                     + f"{predicted['bandwidth_half_cb_hz'] / 1e6:.1f}  pump {current * 1e6:.3f} uA")
    _report("track", folder, lines, failed)


def _report(verb, folder, lines, failed):
    """Write a bench's report, then fail the verb when a corner was not measured."""
    text = "\n".join(lines) + "\n"
    (folder / "report.txt").write_text(text)
    print(text, end="")
    _wrote(verb, [folder / "report.txt"])
    if failed:
        raise StepError(f"not measured at {', '.join(failed)}, see {folder / 'report.txt'}")


def run_stress(args, spec):
    _, record = _record(args, "stress")
    netlists = {name: args.netlists / f"{name}.spice" for name in ("ota", "sc_core", "bootstrap_switch")}
    for path in netlists.values():
        if not path.is_file():
            raise StepError(f"{path} is missing")
    _clear(args, "stress")
    folder = args.out / "stress"
    corners = specification.corners(args.limits)
    try:
        results = {"step": stress.run(record, netlists["ota"], netlists["sc_core"], corners, folder / "step",
                                      args.workers),
                   "track": stress.run_track(record, netlists["sc_core"], netlists["bootstrap_switch"], corners,
                                             folder / "track", args.workers)}
    except (SimError, stress.StressError) as error:
        raise StepError(str(error)) from None
    text = "".join(stress.report(result, args.netlists, bench) for bench, result in results.items())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    _wrote("stress", [folder / "report.txt"])
    count = sum(len(result.violations) for bench in results.values() for result in bench.values())
    if count:
        raise StepError(f"{count} violations of the stress limits, see {folder / 'report.txt'}")


def run_parasitics(args, spec):
    _, record = _record(args, "parasitics")
    if not args.netlist.is_file():
        raise StepError(f"{args.netlist} is missing")
    _clear(args, "parasitics")
    corners = {corner.name: corner for corner in specification.corners(args.limits)}
    folder = args.out / "parasitics"
    lines = [f"virtual ground of sc_core from {args.netlist}"]
    results = {}
    for name in ("tt", "ss_cold"):
        try:
            figures = vg_node.run(record, corners[name], [args.netlist], folder / "runs")
            results[name] = vg_node.compare(record, figures, name)
        except (SimError, vg_node.MeasureError) as error:
            raise StepError(str(error)) from None
    typical, cold = results["tt"], results["ss_cold"]
    lines.append(f"Cp in hold at tt: {typical['cp'] * 1e15:.1f} fF against {typical['cp_estimate'] * 1e15:.1f} fF "
                 f"in the sizing model (ratio {typical['cp_ratio']:.2f})")
    lines.append(f"transfer path at ss_cold: {cold['r_transfer'] / 1e3:.2f} kOhm against "
                 f"{cold['r_estimate'] / 1e3:.2f} kOhm from the switch table (ratio {cold['r_ratio']:.2f})")
    try:
        betas = vg_node.feedback_factors(record, corners["tt"], [args.netlist], folder / "runs")
    except SimError as error:
        raise StepError(str(error)) from None
    predicted = record["blocks"]["ota"]["predicted"]["corners"]["tt"]["configs"]
    lines.append("feedback factor at tt of sc_core alone, C3 (typical) over the capacitance on vg without the "
                 "OTA's input, and in brackets the sizing model's with it: "
                 + ", ".join(f"{name} {beta:.3f} ({predicted[name]['beta']:.3f})" for name, beta in betas.items()))
    text = "\n".join(lines) + "\n"
    (folder / "report.txt").write_text(text)
    print(text, end="")
    _wrote("parasitics", [folder / "report.txt"])


def _bench_runs(args, spec, verb, bench, names, low_supply, cells=("ota", "sc_core")):
    """The deck of a bench on the netlists of its cells in a folder, at every corner."""
    _, record = _record(args, verb)
    netlists = [args.netlists / f"{name}.spice" for name in cells]
    for path in netlists:
        if not path.is_file():
            raise StepError(f"{path} is missing")
    _clear(args, verb)
    corners = specification.corners(args.limits)
    if low_supply:
        corners.append(dataclasses.replace(corners[0], name=f"{corners[0].name}_vdd_min", vdd=spec.vdd_min))
    folder = args.out / verb
    jobs = []
    for corner in corners:
        deck = corner_deck(bench.deck(record), corner, netlists)
        jobs.append(Job(prepare(folder / "runs" / corner.name, deck, "run.sp"), names))
    return record, corners, jobs, folder


def run_inject(args, spec):
    _, corners, jobs, folder = _bench_runs(args, spec, "inject", inject, inject.NAMES, True)
    low = corners[-1]
    corners = corners[:-1]
    try:
        results = run_many(jobs, args.workers)
        lines = [f"doubling of vcm + {inject.INPUT * 1e3:g} mV with D = 0 on {args.netlists}"]
        for corner, values in zip([*corners, low], results):
            residues = [values[name] for name in inject.NAMES]
            offset, gain, deviation = inject.shift(residues, spec.vr)
            lines.append(f"{corner.name:16s} shift {offset * 1e3:7.3f} mV  doubling gain {gain:.4f}  "
                         f"V(1) {residues[0] * 1e3:7.2f} mV  fit within {deviation * 1e3:.3f} mV")
    except (SimError, inject.MeasureError) as error:
        raise StepError(str(error)) from None
    text = "\n".join(lines) + "\n"
    (folder / "report.txt").write_text(text)
    print(text, end="")
    _wrote("inject", [folder / "report.txt"])


STEPS = {
    "spec": run_spec,
    "tables": run_tables,
    "size": run_size,
    "netlist": run_netlist,
    "layout": run_layout,
    "build": run_build,
    "op": run_op,
    "paper": run_paper,
    "offsets": run_offsets,
    "check": run_check,
    "parasitics": run_parasitics,
    "inject": run_inject,
    "step": run_step,
    "stress": run_stress,
    "track": run_track,
}


def _timed(verb, step, args, spec):
    start = time.monotonic()
    step(args, spec)
    _say(verb, f"done in {time.monotonic() - start:.1f} s")


# ARGUMENTS
def _workers(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be at least 1")
    return value


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--spec", type=Path, default=Path(specification.DEFAULT_SPEC),
                        help="specification TOML (default: %(default)s)")
    common.add_argument("--limits", type=Path, default=Path(specification.DEFAULT_LIMITS),
                        help="limits file with the corners and the rows (default: %(default)s)")
    common.add_argument("--out", type=Path, default=Path("build"),
                        help="build folder (default: %(default)s)")
    common.add_argument("--workers", type=_workers, default=2,
                        help="parallel simulator processes (default: %(default)s)")

    top = argparse.ArgumentParser(prog="unacyc",
                                  description="Cyclic RSD ADC cell on IHP SG13G2.")
    verbs = top.add_subparsers(dest="verb", required=True, metavar="VERB")
    verbs.add_parser("spec", parents=[common], help="print the checked specification")
    verbs.add_parser("tables", parents=[common], help="gm/ID and switch tables")
    verbs.add_parser("size", parents=[common], help="sizing record")
    verbs.add_parser("netlist", parents=[common], help="subcircuits and testbenches")
    verbs.add_parser("layout", parents=[common], help="GDS of the blocks")
    verbs.add_parser("build", parents=[common], help="tables, size, netlist and layout in order")
    verbs.add_parser("op", parents=[common],
                     help="OTA current and saturation margins at every corner (schematic)")
    verb = verbs.add_parser("parasitics", parents=[common],
                            help="sc_core's virtual-ground capacitance and transfer-path resistance")
    verb.add_argument("--netlist", type=Path,
                      help="sc_core netlist, schematic or extracted (default: sc_core.spice in the netlist folder of --out)")
    verb = verbs.add_parser("inject", parents=[common],
                            help="doubling gain and threshold shift from injection at every corner")
    verb.add_argument("--netlists", type=Path,
                      help="folder with ota.spice and sc_core.spice, schematic or extracted (default: the netlist folder of --out)")
    verb = verbs.add_parser("step", parents=[common],
                            help="settling of the integrator at every corner (the step bench)")
    verb.add_argument("--netlists", type=Path,
                      help="folder with ota.spice and sc_core.spice, schematic or extracted (default: the netlist folder of --out)")
    verb = verbs.add_parser("track", parents=[common],
                            help="track bandwidth of T/H1 at every corner (the track bench)")
    verb.add_argument("--netlists", type=Path,
                      help="folder with sc_core.spice and bootstrap_switch.spice (default: the netlist folder of --out)")
    verb = verbs.add_parser("stress", parents=[common],
                            help="voltages across every device in the step and track benches at every corner")
    verb.add_argument("--netlists", type=Path,
                      help="folder with ota.spice, sc_core.spice and bootstrap_switch.spice (default: the netlist folder of --out)")
    verbs.add_parser("check", parents=[common],
                     help="layout check of the matched groups in the GDS of the build")
    verbs.add_parser("offsets", parents=[common],
                     help="behavioural Monte Carlo of the threshold-shift split")
    verb = verbs.add_parser("paper", parents=[common],
                            help="recompute the reference paper's kT/C, LSB and Table 2")
    verb.add_argument("--table", type=Path, default=Path(paper.DEFAULT_TABLE),
                      help="Table 2 as TSV (default: %(default)s)")
    return top


def arguments(argv=None):
    """The parsed command line, with the netlists taken from the build folder of --out unless named."""
    args = parser().parse_args(argv)
    if getattr(args, "netlists", False) is None:
        args.netlists = args.out / "netlist"
    if getattr(args, "netlist", False) is None:
        args.netlist = args.out / "netlist" / "sc_core.spice"
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        spec = specification.read(args.spec)
        if args.verb in ("spec", "build"):
            STEPS[args.verb](args, spec)
        else:
            _timed(args.verb, STEPS[args.verb], args, spec)
    except (specification.SpecError, StepError) as err:
        print(f"unacyc {args.verb}: error: {err}", file=sys.stderr)
        return 1
    return 0
