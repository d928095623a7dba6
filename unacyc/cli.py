import argparse
import importlib
import sys
import time
from pathlib import Path

from unacyc import spec as specification

DONE = ".done"


class StepError(RuntimeError):
    pass


def _function(module_name, function_name):
    # The step modules are imported only when their verb runs, so that the
    # spec verb and the help work before every step exists.
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as err:
        if err.name == module_name:
            raise StepError(f"{module_name} is not available") from None
        raise
    function = getattr(module, function_name, None)
    if function is None:
        raise StepError(f"{module_name} has no {function_name}()")
    return function


def _require(path, verb):
    if not Path(path).exists():
        raise StepError(f"{path} is missing; run `unacyc {verb}` first")


def _finished(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DONE).write_text(text + "\n")


# STEPS
def run_tables(args, spec):
    corner_list = specification.corners(args.limits)
    folder = args.out / "tables"
    (folder / DONE).unlink(missing_ok=True)

    build = _function("unacyc.tables", "build")
    build(folder=folder, corners=corner_list, workers=args.workers)
    _finished(folder, " ".join(corner.name for corner in corner_list))


def run_size(args, spec):
    folder = args.out / "tables"
    _require(folder / DONE, "tables")
    record = args.out / "sizing" / "record.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.unlink(missing_ok=True)

    size = _function("unacyc.sizing", "size")
    result = size(spec, folder, record)
    if not record.is_file():
        raise StepError(f"sizing finished without writing {record}")
    for miss in (result or {}).get("search", {}).get("unmet", []):
        print(f"unacyc size: budget not met at {miss['corner']}: {miss['budget']} "
              f"{miss['predicted']:.4g} against {miss['wanted']:.4g}")


def _from_record(args, folder_name, module, function):
    record = args.out / "sizing" / "record.json"
    _require(record, "size")
    folder = args.out / folder_name
    (folder / DONE).unlink(missing_ok=True)

    _function(module, function)(record, folder)
    _finished(folder, str(record))


def run_netlist(args, spec):
    _from_record(args, "netlist", "unacyc.netlist", "write_all")


def run_layout(args, spec):
    _from_record(args, "gds", "unacyc.layout", "build_all")


def run_build(args, spec):
    for verb in ("tables", "size", "netlist", "layout"):
        _timed(verb, STEPS[verb], args, spec)


def run_spec(args, spec):
    print(specification.describe(spec, specification.corners(args.limits)))


STEPS = {
    "spec": run_spec,
    "tables": run_tables,
    "size": run_size,
    "netlist": run_netlist,
    "layout": run_layout,
    "build": run_build,
}


def _timed(verb, step, args, spec):
    start = time.monotonic()
    step(args, spec)
    print(f"unacyc {verb}: done in {time.monotonic() - start:.1f} s", flush=True)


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
                        help="limits file with the corners (default: %(default)s)")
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
    verbs.add_parser("layout", parents=[common], help="GDS of the blocks and the cell")
    verbs.add_parser("build", parents=[common], help="tables, size, netlist and layout in order")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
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
