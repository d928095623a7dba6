import math
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

NGSPICE = "ngspice"
MIN_VERSION = 44  # oldest ngspice the project accepts
TIMEOUT = 3600  # seconds, a safety net only

# LOG PATTERNS
ERROR_PATTERNS = [
    re.compile(r"^\s*error\b(?!\s*=)", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"out of interval", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"not available or has zero length", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
]
# When gmin and source stepping both fail, ngspice 45 ramps the circuit in a
# transient run and takes its end as the operating point. That point depends
# on the ramp and on the capacitors, so a deck that needs it is refused.
FALLBACK = re.compile(r"\btransient op started\b", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)(.*)$")
WINDOW = re.compile(r"\bfrom=\s*(\S+)\s+to=\s*(\S+)")


class SimError(RuntimeError):
    pass


# DECK TEXT

def header(title, corner, mismatch_seed=None, params=None):
    """Title, models, temperature and parameters of a deck for one corner.

    A mismatch deck loads the *_mismatch sections. Its seed goes in as
    `.option seed`, because ngspice 45 draws agauss() while it parses the
    netlist: `set rndseed` in a control block runs too late, and in the
    .spiceinit it does not fix the draw either. A `reset` parses again and
    seeds again, so a seeded deck gets the same draw back after a reset,
    while an unseeded one gets a new draw.
    """
    lines = [title]
    if mismatch_seed is not None:
        lines.append(f".option seed={int(mismatch_seed)}")
    lines += corner.model_lines(mismatch=mismatch_seed is not None)
    lines.append(f".temp {corner.temp:g}")
    values = {"vdd": corner.vdd, **(params or {})}
    lines += [f".param {name}={value:g}" for name, value in values.items()]
    return lines


def corner_deck(text, corner, netlists):
    """A bench's deck for one corner: its title, the corner's header, an .include of each netlist, then the rest."""
    body = text.splitlines()
    lines = header(body[0], corner) + [f".include {Path(path).resolve()}" for path in netlists] + body[1:]
    return "\n".join(lines) + "\n"


def control(lines):
    """Control block with one solver thread, ending in quit.

    The quit matters: without it, batch mode runs the analyses once more
    after the block whenever the netlist holds .meas cards.
    """
    return [".control", "set num_threads=1", *lines, "quit", ".endc", ".end"]


def wrdata(output, vectors):
    """Control lines that append vectors to a text file, one scale column."""
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"wrdata {output} {' '.join(vectors)}",
    ]


def param_sweep(name, values, lines):
    """Control lines that run `lines` once for each value of a .param.

    Each run is an alterparam and a reset. $&sweep_index counts the runs from
    0, so that printed names can be told apart (echo gain_$&sweep_index = ...).
    """
    return ["let sweep_index = 0",
            f"foreach sweep_value {' '.join(str(value) for value in values)}",
            f"alterparam {name} = $sweep_value",
            "reset",
            *lines,
            "let sweep_index = sweep_index + 1",
            "end"]


def prepare(folder, text, name="deck.sp"):
    """Write a deck into its run folder beside a copy of the kit's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    if not isinstance(text, str):
        text = "\n".join(text)
    deck.write_text(text.rstrip("\n") + "\n")
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    return deck


# LOG READING

def finite_number(text):
    """The finite float of a text, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def check_log(lines, deck, log):
    for number, line in enumerate(lines, 1):
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SimError(f"{deck}: ngspice error at {log} line {number}: {line.strip()}")
        if FALLBACK.search(line):
            raise SimError(
                f"{deck}: operating point found only by the transient fallback at {log} line {number}: "
                f"{line.strip()}"
            )

        match = VALUE_LINE.match(line)
        window = WINDOW.search(line)
        if match and window:
            start, stop = finite_number(window.group(1)), finite_number(window.group(2))
            if start is not None and stop is not None and stop < start:
                raise SimError(
                    f"{deck}: measure window outside the simulated range at {log} line {number}: {line.strip()}"
                )


def parse_values(lines, names, deck, log):
    """Values of `name = value` lines for the expected names, errors first."""
    check_log(lines, deck, log)
    wanted = {name.lower(): name for name in names}
    found = {}
    where = {}
    for number, line in enumerate(lines, 1):
        match = VALUE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        value = finite_number(match.group(2))
        if value is None:
            raise SimError(f"{deck}: value of {name} is not a number at {log} line {number}: {line.strip()}")
        if name in found and value != found[name]:
            raise SimError(
                f"{deck}: {name} printed twice with different values at {log} lines "
                f"{where[name]} and {number}: {line.strip()}"
            )
        found[name] = value
        where[name] = number

    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{deck}: no line '{missing[0]} = value' in {log}" + (
            f" (also missing: {', '.join(missing[1:])})" if len(missing) > 1 else ""))
    return found


def read_vectors(path, vectors, deck="?"):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), blocks joined."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{deck}: vector file {path} was not written")
    names = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        values = [finite_number(field) for field in fields]
        if all(value is None for value in values):
            heading = [field.lower() for field in fields]
            if names is not None and heading != names:
                raise SimError(f"{deck}: {path} line {number} starts a block with other vectors")
            names = heading
            continue
        if names is None:
            raise SimError(f"{deck}: {path} line {number} has data before a heading")
        if len(values) != len(names) or any(value is None for value in values):
            raise SimError(f"{deck}: {path} line {number} is garbled: {line.strip()}")
        rows.append(values)

    if not rows:
        raise SimError(f"{deck}: {path} holds no data")
    table = np.array(rows)
    result = {}
    for vector in vectors:
        if vector.lower() not in names:
            raise SimError(f"{deck}: vector {vector} is not in {path}")
        result[vector] = table[:, names.index(vector.lower())]
    return result


def read_run(folder, output, vectors, names, deck, log="run.log"):
    """The vectors a run wrote with wrdata and the values it printed into its log."""
    folder = Path(folder)
    log = folder / log
    if not log.is_file():
        raise SimError(f"{log}: simulator log not found")
    values = parse_values(log.read_text(errors="replace").splitlines(), names, deck, log)
    return read_vectors(folder / output, vectors, deck), values


# RUNNING

@dataclass(frozen=True)
class Job:
    deck: Path             # deck file in its own run folder
    names: tuple = ()      # printed values expected in the log
    output: str = None     # wrdata file beside the deck
    vectors: tuple = ()    # vectors expected in it
    timeout: float = TIMEOUT


def version():
    try:
        completed = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise SimError(f"{NGSPICE} not found") from error
    match = re.search(r"ngspice-(\d+)", completed.stdout)
    if not match:
        raise SimError(f"{NGSPICE} -v gave no version")
    return int(match.group(1))


def execute(job):
    """Run one deck and return its values (floats) and vectors (arrays)."""
    deck = Path(job.deck).resolve()
    if not deck.is_file():
        raise SimError(f"{deck}: deck not found")
    folder = deck.parent
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    log = deck.with_suffix(".log")
    if job.output:
        (folder / job.output).unlink(missing_ok=True)

    try:
        completed = subprocess.run(
            [NGSPICE, "-b", deck.name], cwd=folder, env=kit.spice_env(),
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            errors="replace", timeout=job.timeout,
        )
    except FileNotFoundError as error:
        raise SimError(f"{deck}: {NGSPICE} not found") from error
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise SimError(f"{deck}: ngspice did not finish within {job.timeout} s") from error
    log.write_text(completed.stdout)
    lines = completed.stdout.splitlines()

    check_log(lines, deck, log)
    if completed.returncode != 0:
        raise SimError(f"{deck}: ngspice exited with code {completed.returncode}, see {log}")
    result = parse_values(lines, job.names, deck, log)
    if job.output:
        result.update(read_vectors(folder / job.output, job.vectors, deck))
    return result


def run(deck, names, timeout=TIMEOUT):
    """Run a deck and return the expected `name = value` lines as floats."""
    return execute(Job(Path(deck), tuple(names), timeout=timeout))


def run_vectors(deck, output, vectors, names=(), timeout=TIMEOUT):
    """Run a deck that writes `output` with wrdata and return its columns."""
    return execute(Job(Path(deck), tuple(names), output, tuple(vectors), timeout))


def run_many(jobs, workers=2, progress=None):
    """Run jobs on a process pool and return their results in job order.

    progress, when given, is called with (done, total, job) as each job ends.
    """
    jobs = list(jobs)
    folders = [Path(job.deck).resolve().parent for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("every job needs its own run folder")
    if workers < 1:
        raise ValueError("workers must be at least 1")
    results = [None] * len(jobs)
    if workers == 1 or len(jobs) < 2:
        for index, job in enumerate(jobs):
            results[index] = execute(job)
            if progress:
                progress(index + 1, len(jobs), job)
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(execute, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            results[index] = future.result()
            if progress:
                progress(done, len(jobs), jobs[index])
    return results
