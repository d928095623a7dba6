import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# LOOP GAIN

def tian(vb, va, ip):
    """Loop gain from a voltage run and a current run of one probe.

    Run 1 puts 1 V in series between the driver node a and the load node b
    (v(a) - v(b) = 1), run 2 injects 1 A into b. vb and va are the node
    voltages of run 1, ip the current from a into b through the probe in
    run 2. With Tv = -va/vb and Ti = -ip/(ip + 1), the loop gain is
    (Tv Ti - 1)/(Tv + Ti + 2), positive and real at low frequency for
    negative feedback.
    """
    vb = np.asarray(vb, dtype=complex)
    va = np.asarray(va, dtype=complex)
    ip = np.asarray(ip, dtype=complex)
    if not (np.all(np.isfinite(vb)) and np.all(np.isfinite(va)) and np.all(np.isfinite(ip))):
        raise MeasureError("probe values hold a value that is not finite")
    # Tian's (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -va/vb and Ti = -ip/(ip + 1),
    # multiplied out so that an ideal voltage driver (ip = -1) needs no special case
    numerator = ip * (va - vb) - vb
    denominator = ip * (vb - va) + 2 * vb - va
    if np.any(denominator == 0):
        raise MeasureError("probe values give no loop gain: the denominator vanishes")
    return numerator / denominator


def _check(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise MeasureError("frequency and loop gain need equal lengths of three or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    return frequency, gain


def gain_db_at(frequency, gain, at=1e3):
    frequency, gain = _check(frequency, gain)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    return float(np.interp(math.log10(at), np.log10(frequency), magnitude))


def phase_margin(frequency, gain, reference=1e3):
    """Phase margin at the first unity crossing above the reference frequency.

    The loop must have the sense of negative feedback at the reference
    (within 45 deg of zero phase); below it, leakage of the off switches
    may turn the phase, so the search starts there.
    """
    frequency, gain = _check(frequency, gain)
    magnitude = 20 * np.log10(np.abs(gain))
    start = int(np.searchsorted(frequency, reference))
    if start >= frequency.size:
        raise MeasureError(f"reference {reference:g} Hz lies above the sweep")
    if magnitude[start] <= 0:
        raise MeasureError(f"loop gain is {magnitude[start]:.3g} dB at {frequency[start]:g} Hz, below unity")
    if abs(np.angle(gain[start], deg=True)) > 45:
        raise MeasureError(f"loop gain has {np.angle(gain[start], deg=True):.1f} deg at {frequency[start]:g} Hz, "
                           "not the sense of negative feedback")
    below = start + np.nonzero(magnitude[start:] <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"loop gain does not fall to unity by {frequency[-1]:g} Hz")
    upper = int(below[0])
    lower = upper - 1
    phase = np.full(frequency.size, np.nan)
    phase[start:upper + 1] = np.degrees(np.unwrap(np.angle(gain[start:upper + 1])))
    fraction = magnitude[lower] / (magnitude[lower] - magnitude[upper])
    log_f = math.log10(frequency[lower]) + fraction * (math.log10(frequency[upper]) - math.log10(frequency[lower]))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return float(180 + crossing_phase), float(10 ** log_f)


def loop_figures(frequency, gains, at=1e3):
    """Figures of each configuration and the lowest over them.

    gains maps a configuration name to its complex loop gain.
    """
    if not gains:
        raise MeasureError("no configuration to measure")
    each = {}
    for name, gain in gains.items():
        margin, crossing = phase_margin(frequency, gain, at)
        each[name] = {"loop_gain_db": gain_db_at(frequency, gain, at),
                      "phase_margin_deg": margin,
                      "crossing_hz": crossing}
    worst_gain = min(each, key=lambda name: each[name]["loop_gain_db"])
    worst_margin = min(each, key=lambda name: each[name]["phase_margin_deg"])
    return {"loop_gain_db": each[worst_gain]["loop_gain_db"],
            "loop_gain_config": worst_gain,
            "phase_margin_deg": each[worst_margin]["phase_margin_deg"],
            "phase_margin_config": worst_margin,
            "each": each}


# WRDATA FILES

def read_complex(path, names):
    """Columns of a wrdata file written with wr_singlescale, wr_vecnames and complex vectors.

    Returns the frequency and a dict of complex arrays. A missing file,
    a missing vector or a line that does not parse raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise MeasureError(f"{path}: {len(lines)} lines, too few to measure")
    header = lines[0].split()
    columns = {}
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {line.strip()[:60]}") from error
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    names_in = header[1:]
    if header[0] != "frequency" or width != len(header):
        raise MeasureError(f"{path}: {width} columns do not fit the header {' '.join(header[:3])} ...")
    # ngspice names both columns of a complex vector, real part first
    if len(names_in) % 2 or names_in[0::2] != names_in[1::2]:
        raise MeasureError(f"{path}: the header does not pair real and imaginary columns")
    frequency = data[:, 0]
    for index, name in enumerate(names_in[0::2]):
        columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: vectors missing: {', '.join(missing)}")
    return frequency, {name: columns[name] for name in names}


def loop_file_figures(path, configurations, at=1e3):
    names = [f"{kind}_{name}" for name in configurations for kind in ("vb", "va", "ip")]
    frequency, columns = read_complex(path, names)
    gains = {name: tian(columns[f"vb_{name}"], columns[f"va_{name}"], columns[f"ip_{name}"])
             for name in configurations}
    return loop_figures(frequency, gains, at)
