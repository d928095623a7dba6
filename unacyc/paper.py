import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from scipy.constants import Boltzmann as BOLTZMANN

from . import behaviour
from .sim import finite_number

TITLE = "A Versatile 1.4-mW 6-bits CMOS ADC for Pulse-Based UWB Communication Systems"
CITATION = f'S. Ghamari et al., "{TITLE}"'
TABLE = "Table 2"
CAPTION = f"**{TABLE}**"
DEFAULT_TABLE = "tests/fixtures/ghamari_table2.tsv"

# The paper's figures, from section 3.3 (ADC Cell's Building Blocks) of
# "A Versatile 1.4-mW 6-bits CMOS ADC for Pulse-Based UWB Communication Systems".
STATED_KTC_NOISE_V = 200e-6  # 103 fF sampling capacitor
STATED_LSB_V = 3.9e-3  # 6 bits, 250 mVpp FSR

# TOLERANCES
# The paper gives kT/C and the LSB to two digits, its gains in whole dB and its
# rates in whole kbps cut off rather than rounded (1428 for 1428.6), so a
# figure must lie within 1 % of our value, a gain within 0.5 dB and a rate
# within 1 kbps.
FIGURE_TOLERANCE = 0.01
GAIN_TOLERANCE_DB = 0.5
RATE_TOLERANCE_KBPS = 1.0

# column of each field, found by a word of the joined header lines
COLUMNS = {"config": "config", "bits": "bits", "adder": "adder", "doubler": "doubler",
           "total": "total", "gain": "gain", "rate": "rate"}
CYCLE_FIELDS = ("bits", "adder", "doubler", "total")
HEADING = re.compile(r"^#+\s+(\d+(?:\.\d+)*)\.?\s")


class PaperError(ValueError):
    pass


@dataclass
class Row:
    line: int
    config: str
    bits: int
    adder: int
    doubler: int
    total: int
    gain_db: float
    rate_kbps: float


@dataclass
class Figure:
    name: str
    computed: float
    stated: float
    unit: str
    scale: float

    @property
    def flagged(self):
        return not figure_follows(self.computed, self.stated)


@dataclass
class RowCheck:
    row: Row
    total: int
    gain_db: float
    rate_kbps: float
    reasons: list = field(default_factory=list)


# ARITHMETIC
def _positive(name, value):
    if not value > 0:
        raise PaperError(f"{name} must be positive, not {value:g}")


def ktc_noise(capacitance=103e-15, temperature=300.0):
    _positive("capacitance", capacitance)
    _positive("temperature", temperature)
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def lsb(fsr=0.25, bits=6):
    _positive("FSR", fsr)
    if bits != int(bits) or bits < 1:
        raise PaperError(f"bits must be a whole number of at least 1, not {bits:g}")
    return fsr / 2 ** int(bits)


def adder_gain_db(cycles):
    _positive("adder cycles", cycles)
    return 10 * math.log10(cycles)


def rate_kbps(clock, cycles):
    _positive("clock", clock)
    _positive("total cycles", cycles)
    return clock / cycles / 1e3


def figure_follows(computed, stated):
    return abs(stated - computed) <= FIGURE_TOLERANCE * abs(computed)


def figures(capacitance=103e-15, temperature=300.0, fsr=0.25, bits=6):
    return [
        Figure(f"kT/C noise of {capacitance * 1e15:g} fF at {temperature:g} K",
               ktc_noise(capacitance, temperature), STATED_KTC_NOISE_V, "uV", 1e6),
        Figure(f"LSB of {fsr * 1e3:g} mVpp at {bits:g} bits", lsb(fsr, bits), STATED_LSB_V, "mV", 1e3),
    ]


def check_row(row, clock=10e6):
    total = row.adder + row.doubler
    result = RowCheck(row, total, adder_gain_db(row.adder), rate_kbps(clock, total))
    if abs(result.gain_db - row.gain_db) > GAIN_TOLERANCE_DB:
        result.reasons.append("gain")
    if total != row.total:
        result.reasons.append("total")
    if abs(result.rate_kbps - row.rate_kbps) > RATE_TOLERANCE_KBPS:
        result.reasons.append("rate")
    return result


# TABLE
def _columns(name, header):
    widths = {len(fields) for _, fields in header}
    if len(widths) != 1:
        raise PaperError(f"{name}:{header[0][0]}: the header lines have {' and '.join(map(str, sorted(widths)))} "
                         f"fields")
    width = widths.pop()
    joined = [" ".join(fields[index] for _, fields in header).lower() for index in range(width)]
    columns = {}
    for key, word in COLUMNS.items():
        found = [index for index, text in enumerate(joined) if word in text]
        if len(found) != 1:
            raise PaperError(f"{name}:{header[0][0]}: the header names {len(found)} columns with "
                             f"'{word}' where it must name one")
        columns[key] = found[0]
    return width, columns


def _row(name, number, fields, width, columns):
    where = f"{name}:{number}"
    if len(fields) != width:
        raise PaperError(f"{where}: {len(fields)} fields where the header has {width}")
    config = fields[columns["config"]].strip()
    if not config:
        raise PaperError(f"{where}: no configuration name")
    values = {}
    for key in COLUMNS:
        if key == "config":
            continue
        text = fields[columns[key]]
        value = finite_number(text)
        if value is None:
            raise PaperError(f"{where}: {key} '{text}' is not a number")
        if key in CYCLE_FIELDS:
            if value != int(value) or value < 0:
                raise PaperError(f"{where}: {key} '{text}' is not a whole count")
            value = int(value)
        values[key] = value
    if values["adder"] < 1:
        raise PaperError(f"{where}: a configuration needs at least one adder cycle")
    return Row(number, config, values["bits"], values["adder"], values["doubler"], values["total"],
               values["gain"], values["rate"])


def _parse(name, numbered):
    """Header lines and rows of a table given as (line number, text) pairs.

    The header is the first line and every following line that has an empty
    first field and no number, so a two-line header is read as it stands.
    """
    if not numbered:
        raise PaperError(f"{name}: no table")
    split = [(number, text.split("\t")) for number, text in numbered]
    count = 1
    while (count < len(split) and not split[count][1][0].strip()
           and all(finite_number(text) is None for text in split[count][1])):
        count += 1
    width, columns = _columns(name, split[:count])
    rows = [_row(name, number, fields, width, columns) for number, fields in split[count:]]
    if not rows:
        raise PaperError(f"{name}:{split[count - 1][0]}: no rows after the header")
    return count, rows


def _lines(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PaperError(f"{path}: cannot be read ({error})") from None


def read_table(path):
    """Rows of a table file: comment lines starting with #, the header, one row a line."""
    lines = _lines(path)
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    _, rows = _parse(str(path), [(index + 1, lines[index]) for index in range(start, len(lines))])
    return rows


# EXTRACTION
def _source_note(lines, caption):
    title = next((line[2:].strip() for line in lines if line.startswith("# ")), None)
    if title is None:
        raise PaperError("no title heading (a line starting with '# ')")
    section = None
    for index, line in enumerate(lines):
        match = HEADING.match(line)
        if match:
            section = match.group(1)
        elif TABLE in line and index != caption:
            break
    else:
        section = None
    place = f"{TABLE} (section {section})" if section else TABLE
    return (f'# Taken from {place} of "{title}" by python3 -m unacyc.paper extract, '
            f"not edited.")


def extract(source, target):
    """Copy the tab-separated table under the caption of Table 2 to target, after a note of its origin."""
    lines = _lines(source)
    caption = next((index for index, line in enumerate(lines) if line.startswith(CAPTION)), None)
    if caption is None:
        raise PaperError(f"{source}: no caption starting with {CAPTION}")
    try:
        note = _source_note(lines, caption)
    except PaperError as error:
        raise PaperError(f"{source}: {error}") from None

    # the table is the block of tab-separated lines after the caption
    index = caption + 1
    while index < len(lines) and not lines[index].strip():
        index += 1
    block = []
    while index < len(lines) and "\t" in lines[index]:
        block.append((index + 1, lines[index]))
        index += 1
    if not block:
        raise PaperError(f"{source}:{caption + 1}: no tab-separated table after the caption")
    _, rows = _parse(str(source), block)

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([note] + [text for _, text in block]) + "\n", encoding="utf-8")
    return rows


# REPORT
def report(table=DEFAULT_TABLE, clock=10e6, capacitance=103e-15, temperature=300.0, fsr=0.25, bits=6):
    rows = read_table(table)
    _positive("clock", clock)
    checks = [check_row(row, clock) for row in rows]
    lines = []
    for figure in figures(capacitance, temperature, fsr, bits):
        mark = "  FLAGGED" if figure.flagged else ""
        lines.append(f"{figure.name}: computed {figure.computed * figure.scale:.4g} {figure.unit}, "
                     f"stated {figure.stated * figure.scale:g} {figure.unit}{mark}")

    lines.append(f"{TABLE} at a {clock / 1e6:g} MHz clock, from {table}")
    lines.append(f"{'':<22}{'total':>16}{'gain dB':>16}{'rate kbps':>20}")
    lines.append(f"{'config':<8}{'adder':>6}{'doubler':>8}{'computed':>9}{'stated':>7}"
                 f"{'computed':>9}{'stated':>7}{'computed':>10}{'stated':>10}")
    for check in checks:
        row = check.row
        mark = f"  FLAGGED ({', '.join(check.reasons)})" if check.reasons else ""
        lines.append(f"{row.config:<8}{row.adder:>6}{row.doubler:>8}{check.total:>9}{row.total:>7}"
                     f"{check.gain_db:>9.2f}{row.gain_db:>7g}{check.rate_kbps:>10.1f}{row.rate_kbps:>10g}{mark}")

    flagged = sum(1 for check in checks if check.reasons)
    lines.append(f"{flagged} of {len(checks)} rows flagged. A rate must lie within "
                 f"{RATE_TOLERANCE_KBPS:g} kbps of clock / total cycles, a gain within "
                 f"{GAIN_TOLERANCE_DB:g} dB of 10 log10(adder cycles), a figure within "
                 f"{FIGURE_TOLERANCE * 100:g} % of ours.")
    cycles = 2 ** (bits - 1)
    model = behaviour.processing_gain_db(behaviour.Cell(), cycles)
    lines.append(f"adder-mode gain of the behavioural model, {cycles}/0 with {behaviour.ADDER_NOISE * 1e3:g} mV rms "
                 f"of noise on each sample: {model:.2f} dB against 10 log10({cycles}) = {adder_gain_db(cycles):.2f} dB")
    lines.append(f"Reference: {CITATION}, section 3.2 (Adder Mode of Operation, {TABLE}) and "
                 f"section 3.3 (ADC Cell's Building Blocks).")
    return "\n".join(lines) + "\n"


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m unacyc.paper",
                                  description="Tables taken from a reference in markdown.")
    verbs = top.add_subparsers(dest="verb", required=True, metavar="VERB")
    verb = verbs.add_parser("extract", help=f"copy {TABLE} of a markdown source to a TSV file")
    verb.add_argument("source", type=Path, help="the reference in markdown")
    verb.add_argument("target", type=Path, help="TSV file to write")
    args = top.parse_args(argv)
    try:
        rows = extract(args.source, args.target)
    except PaperError as error:
        print(f"unacyc.paper extract: error: {error}", file=sys.stderr)
        return 1
    print(f"unacyc.paper extract: wrote {len(rows)} rows to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
