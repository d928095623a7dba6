import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import kit, sim
from ..netlist import instance, um
from . import phases

NAME = "loop"
OUTPUT = "loop_t.txt"
CONFIGURATIONS = ("input", "doubling", "hold", "reset")


class MeasureError(ValueError):
    pass


# DECK
# switches of sc_core closed in each configuration; every other one is open
CLOSED = {"input": ("s1t", "s1m"), "doubling": ("s2t", "s2m"), "hold": ("s2c", "s2a"), "reset": ("rst",)}

# The probe inductor closes the loop at dc and parallels C3 at every frequency. At the bottom
# of the sweep its admittance must stay below a thousandth of C3's, so that T there is within
# 0.01 dB of the loop without it. The deck takes the least inductance that meets this.
BOTTOM = 100.0             # Hz, lowest frequency of the sweep
PROBE_SHARE = 1e-3         # 1/(w^2 L C3) at BOTTOM

# A plate that no closed switch reaches sees only leakage, about 1 pS at ss_cold, where the
# operating point then fails every stepping method. A tie to vcm gives such a plate a dc path
# and holds it near vcm where the leakage is small; at the hot corners the leakage still pulls
# it toward vdd. The tie must stay well below the leakage resistance at ss_cold, and
# above the plate's own impedance at BOTTOM, or the plate is grounded in ac there and the open
# switch's junction joins the virtual ground. 1e11 Ohm meets both within a factor of about
# three. Nothing is tied to the virtual ground itself.
TIE = 1e11                 # Ohm


def probe_inductance(c3, bottom=BOTTOM, share=PROBE_SHARE):
    """Smallest inductance, rounded up to one digit, whose admittance at bottom is share of C3's."""
    least = 1 / (share * (2 * math.pi * bottom) ** 2 * c3)
    scale = 10 ** math.floor(math.log10(least))
    return math.ceil(least / scale - 1e-9) * scale


def floating_plates(record, name):
    """Plates of sc_core's capacitors that no closed switch reaches in one configuration.

    C3's plates are left out: vg is closed at dc by the probe and vres is driven.
    """
    sc = record["blocks"]["sc_core"]
    reached = set()
    for device in sc["devices"]:
        if device["g"].removesuffix("_b") in CLOSED[name]:
            reached.update((device["d"], device["s"]))
    plates = [net for capacitor in sc["capacitors"] for net in (capacitor["plus"], capacitor["minus"])]
    return [net for net in plates if net not in reached and net not in ("vg", "vres")]


def configuration(index, name, record):
    """One copy of the integrator loop held in one configuration.

    The OTA output drives node a, sc_core's vres sees node b, and the Tian
    probe sits between them. The inductor closes the loop at dc only, so
    that switch leakage into the virtual ground cannot push the operating
    point to a rail. Plates that float are tied to vcm (see TIE); a plate
    inside sc_core is reached by its flattened name xsc<k>.<net>.
    """
    k = index
    sc = record["blocks"]["sc_core"]
    ota = record["blocks"]["ota"]
    sw, load = sc["switches"], ota["load"]
    nodes = {"vg": f"vg{k}", "vres": f"b{k}", "u1": f"u1{k}", "vss": "0"}
    for control in phases.controls_of(sc):
        on = control in CLOSED[name]
        nodes[control], nodes[control + "_b"] = ("vdd", "0") if on else ("0", "vdd")
    amplifier = {"inp": "vcm", "inn": f"vg{k}", "out": f"a{k}", "ibias": f"ibias{k}", "vss": "0"}
    for control in phases.controls_of(ota):      # the OTA's mode follows the switch of the same name
        on = control in CLOSED[name]
        amplifier[control], amplifier[control + "_b"] = ("vdd", "0") if on else ("0", "vdd")
    lines = [f"* {name.upper()}",
             instance(f"xota{k}", "ota", ota, amplifier),
             f"ib{k} vdd ibias{k} {ota['bias']['ibias']:g}",
             f"vz{k} a{k} b{k} dc 0 ac 1",
             f"iz{k} 0 b{k} dc 0 ac 0",
             f"lop{k} b{k} vg{k} {probe_inductance(sc['values']['c3']):g}",
             f"xsc{k} {' '.join(nodes.get(port, port) for port in sc['ports'])} sc_core"]
    for net in floating_plates(record, name):
        node = nodes[net] if net in sc["ports"] else f"xsc{k}.{net}"
        lines.append(f"rtie{k}{net} {node} vcm {TIE:g}")

    # T/H1's sampling switch on C1's driven plate, off
    lines.append(f"xs1i{k} u1{k} 0 vcm 0 {kit.NMOS} w={um(sw['input']['w'])} "
                 f"l={um(sw['input']['l'])} ng={kit.fingers(sw['input']['w'])}")

    # comparator input pairs, vres against each threshold, and wiring on vres
    comparator = load["comparator"]
    size = f"w={um(comparator['w'])} l={um(comparator['l'])} ng=1"
    for side, threshold in ((1, "vthp"), (2, "vthn")):
        lines.append(f"xq{side}{k} q{k} b{k} q{k} 0 {kit.NMOS} {size}")
        lines.append(f"xr{side}{k} q{k} {threshold} q{k} 0 {kit.NMOS} {size}")
    lines.append(f"vq{k} q{k} 0 {comparator['node_v']:g}")
    lines.append(f"cwire{k} b{k} 0 {load['wiring']:g}")

    vcm = record["levels"]["vcm"]
    lines.append(f".nodeset v(vg{k})={vcm:g} v(a{k})={vcm:g} v(b{k})={vcm:g}")
    return lines


def deck(record, output=OUTPUT):
    """The loop bench: four loop copies, two ac runs, T written with wrdata.

    Run 1 injects a voltage at every probe, run 2 a current. The loop gain of
    each copy follows from the two runs by Tian's formula (see tian below).
    """
    levels = record["levels"]
    lines = ["* loop gain of the integrator in four configurations, Tian probe at the OTA output",
             # No rshunt: ngspice 45 stamps it on every node in ac with Sparse but not with KLU,
             # and the virtual ground of the extracted blocks spans about 50 nodes.
             ".options klu",
             "vsup vdd 0 {vdd}"]
    lines += [f"v{name}src {name} 0 {levels[name]:g}" for name in ("vcm", "vrefp", "vrefn", "vthp", "vthn")]
    for index, name in enumerate(CONFIGURATIONS):
        lines += configuration(index, name, record)
    # each ac run finds its own operating point
    lines += [".control",
              "set num_threads=1",
              f"ac dec 40 {BOTTOM:g} 10g"]
    for index in range(len(CONFIGURATIONS)):
        lines += [f"alter vz{index} acmag=0", f"alter iz{index} acmag=1"]
    lines += [f"ac dec 40 {BOTTOM:g} 10g"]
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


def corner_deck(record, corner, subcircuits):
    """The loop bench for one corner on given netlists of ota and sc_core (schematic or extracted)."""
    return sim.corner_deck(deck(record), corner, subcircuits)


def run_corners(record, subcircuits, folder, corners, workers=2):
    """Loop figures at every corner, one run folder per corner."""
    jobs = []
    for corner in corners:
        path = sim.prepare(Path(folder) / corner.name, corner_deck(record, corner, subcircuits), "loop.sp")
        jobs.append(sim.Job(path, ("loop_bench_done",)))
    sim.run_many(jobs, workers)
    return {corner.name: file_figures(Path(job.deck).parent / OUTPUT)
            for corner, job in zip(corners, jobs)}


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
    # multiplied out, so that an ideal voltage driver (ip = -1) needs no special case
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


def _above(frequency, gain, reference):
    """Magnitude in dB and phase unwrapped from the reference on, after checking the loop's sense."""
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
    phase = np.full(frequency.size, np.nan)
    phase[start:] = np.degrees(np.unwrap(np.angle(gain[start:])))
    return frequency, magnitude, phase, start


def _crossings(frequency, values, level, start):
    """Log frequencies and fractions where values cross level between neighbouring points from start on."""
    result = []
    for index in range(start, frequency.size - 1):
        low, high = values[index] - level, values[index + 1] - level
        if low == 0 or low * high < 0:
            fraction = low / (low - high)
            result.append((index, fraction))
    return result


def _at(frequency, values, index, fraction):
    log_f = math.log10(frequency[index]) + fraction * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
    return 10 ** log_f, values[index] + fraction * (values[index + 1] - values[index])


def phase_margin(frequency, gain, reference=1e3):
    """Smallest phase margin over every unity crossing above the reference frequency.

    The loop must have the sense of negative feedback at the reference
    (within 45 deg of zero phase); below it, leakage of the off switches
    may turn the phase, so the search starts there. Returns the margin and
    the frequency of its crossing.
    """
    frequency, magnitude, phase, start = _above(frequency, gain, reference)
    crossings = _crossings(frequency, magnitude, 0.0, start)
    if not crossings:
        raise MeasureError(f"loop gain does not fall to unity by {frequency[-1]:g} Hz")
    margins = []
    for index, fraction in crossings:
        where, angle = _at(frequency, phase, index, fraction)
        margins.append((180 + angle, where))
    margin, where = min(margins)
    return float(margin), float(where)


def gain_margin(frequency, gain, reference=1e3):
    """Smallest gain margin in dB over every crossing of the phase through -180 deg (and -540, ...).

    Where the phase reaches no such crossing within the sweep, the smallest attenuation
    above the first unity crossing is returned instead, a lower bound, with no frequency.
    """
    frequency, magnitude, phase, start = _above(frequency, gain, reference)
    margins = []
    for turn in range(-1, -8, -2):
        for index, fraction in _crossings(frequency, phase, 180.0 * turn, start):
            where, level = _at(frequency, magnitude, index, fraction)
            margins.append((-level, where))
    if margins:
        margin, where = min(margins)
        return float(margin), float(where)
    crossings = _crossings(frequency, magnitude, 0.0, start)
    if not crossings:
        raise MeasureError(f"loop gain does not fall to unity by {frequency[-1]:g} Hz")
    first = crossings[0][0] + 1
    return float(-np.max(magnitude[first:])), None


# FLATNESS
# The loop is judged against its own dominant pole and the leakage corner of its virtual
# ground, because the correct loop has both between 100 Hz and 10 kHz.
FLAT_FROM = 100.0          # Hz
FLAT_TO = 1e4              # Hz
FLAT_DB = 0.1              # largest departure from the fitted loop
FLAT_POINTS = 9            # least number of points between FLAT_FROM and FLAT_TO
DB = 20 / math.log(10)     # dB per neper, so that a phase in radians weighs like a gain in dB


def _flat_model(frequency, parameters):
    gain_db, pole, zero, corner = parameters
    s = 1j * frequency
    return 10 ** (gain_db / 20) * (s + 10 ** zero) / (s + 10 ** corner) / (1 + s / 10 ** pole)


def flat_fit(frequency, gain, low=FLAT_FROM, high=FLAT_TO):
    """The loop's own response fitted from low to high: its gain, its departure and the fit's corners.

    The model is a dominant pole times the pole-zero pair that the off switches'
    leakage makes with the capacitors on the virtual ground. Gain and phase are
    fitted together, as ln T. Returns the frequencies of the window and the
    departure of the measured gain from the fit in dB at each, and the fitted
    dc gain (dB), pole, zero and leakage corner (Hz).
    """
    from scipy.optimize import least_squares

    frequency, gain = _check(frequency, gain)
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not span "
                           f"{low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if np.count_nonzero(inside) < FLAT_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {low:g} to {high:g} Hz, "
                           f"fewer than {FLAT_POINTS}")
    f, t = frequency[inside], gain[inside]
    if np.any(t == 0):
        raise MeasureError("loop gain is zero in the flatness window")

    s = 1j * f

    def residual(parameters):
        ratio = np.log(t / _flat_model(f, parameters)) * DB
        return np.concatenate([ratio.real, ratio.imag])

    def jacobian(parameters):
        pole, zero, corner = 10.0 ** np.asarray(parameters[1:])
        slopes = [np.full(f.size, 1 / DB + 0j),
                  s * math.log(10) / (pole + s),
                  zero * math.log(10) / (s + zero),
                  -corner * math.log(10) / (s + corner)]
        columns = np.array(slopes).T * -DB
        return np.vstack([columns.real, columns.imag])

    top = 20 * math.log10(float(np.max(np.abs(t))))
    bounds = ([top - 60, math.log10(low) - 2, -3, -3], [top + 60, 12, 7, 7])
    best = None
    for corner in (0.0, math.log10(low), math.log10(high)):
        start = [top, math.log10(high), corner, corner]
        fit = least_squares(residual, start, jac=jacobian, bounds=bounds)
        if best is None or fit.cost < best.cost:
            best = fit
    departure = np.log(np.abs(t / _flat_model(f, best.x))) * DB
    gain_db, pole, zero, corner = best.x
    return f, departure, {"gain_db": float(gain_db), "pole_hz": float(10 ** pole),
                          "zero_hz": float(10 ** zero), "corner_hz": float(10 ** corner)}


def flatness(frequency, gain, low=FLAT_FROM, high=FLAT_TO, limit=FLAT_DB):
    """Largest departure in dB of the loop gain from its own fitted response, and its frequency.

    A departure past limit raises MeasureError, because a figure read off such a
    response cannot be trusted.
    """
    f, departure, _ = flat_fit(frequency, gain, low, high)
    worst = int(np.argmax(np.abs(departure)))
    if abs(departure[worst]) > limit:
        raise MeasureError(f"loop gain departs {departure[worst]:+.3f} dB at {f[worst]:g} Hz from its own "
                           f"dominant pole and leakage corner fitted from {low:g} to {high:g} Hz "
                           f"(limit {limit:g} dB)")
    return float(abs(departure[worst])), float(f[worst])


# CLOSED-LOOP SETTLING

SMALL = 0.03             # |T| at the end of the sweep, past which 1/(1 + T) is held at its last value
STEPS_PER_RADIAN = 8     # integration points per radian of sin(w t) at the largest time


def step_error(frequency, gain, times):
    """The error of the closed loop after a unit step, relative to the step, at each time.

    The error follows 1/(1 + T); its step response is (2/pi) times the integral of
    Re(1/(1 + T(jw))) sin(w t) / w over w, taken on a fine logarithmic grid up to the
    end of the sweep, where |T| must be below SMALL, with the parts below and above the
    sweep added in closed form (Re(1/(1 + T)) held at its end values).
    """
    from scipy.interpolate import CubicSpline
    from scipy.special import sici

    frequency, gain = _check(frequency, gain)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise MeasureError("times must be positive and finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is below unity at {frequency[0]:g} Hz, the start of the sweep")
    if magnitude[-1] >= SMALL:
        raise MeasureError(f"loop gain is {magnitude[-1]:.3g} at {frequency[-1]:g} Hz, not below {SMALL:g}: "
                           "the sweep ends too low")
    top = frequency.size
    error = 1 / (1 + gain[:top])
    w_low, w_high = 2 * math.pi * frequency[0], 2 * math.pi * frequency[top - 1]
    spacing = 1 / (STEPS_PER_RADIAN * w_high * float(np.max(times)))
    grid = np.arange(math.log(w_low), math.log(w_high), spacing)
    real = CubicSpline(np.log(2 * math.pi * frequency[:top]), error.real)(grid)
    w = np.exp(grid)
    result = np.empty(times.size)
    for index, t in enumerate(times):
        inside = np.trapezoid(real * np.sin(w * t), grid)
        low_part = error.real[0] * sici(w_low * t)[0]
        high_part = error.real[-1] * (math.pi / 2 - sici(w_high * t)[0])
        result[index] = 2 / math.pi * (inside + low_part + high_part)
    return result


def settling_estimate(frequency, gain, fraction=1e-3, t_max=60e-9, step=0.2e-9):
    """Time after which the closed loop's step response stays within fraction of the step of its final value."""
    frequency, gain = _check(frequency, gain)
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction:g} lies outside 0 to 1")
    times = np.arange(step, t_max + step / 2, step)
    error = step_error(frequency, gain, times)
    final = float((1 / (1 + gain[0])).real)
    band = fraction * (1 - final)
    outside = np.nonzero(np.abs(error - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last + 1 >= times.size:
        raise MeasureError(f"the closed loop does not settle within {fraction:g} of its step in "
                           f"{t_max * 1e9:.0f} ns")
    distance = np.abs(error - final) - band
    share = distance[last] / (distance[last] - distance[last + 1])
    return float(times[last] + share * step)


def figures(frequency, gains, at=1e3):
    """Figures of each configuration and the lowest over them.

    gains maps a configuration name to its complex loop gain.
    """
    if not gains:
        raise MeasureError("no configuration to measure")
    each = {}
    for name, gain in gains.items():
        margin, crossing = phase_margin(frequency, gain, at)
        attenuation, _ = gain_margin(frequency, gain, at)
        departure, _ = flatness(frequency, gain)
        each[name] = {"loop_gain_db": gain_db_at(frequency, gain, at),
                      "loop_gain_100hz_db": gain_db_at(frequency, gain, FLAT_FROM),
                      "loop_gain_10khz_db": gain_db_at(frequency, gain, FLAT_TO),
                      "phase_margin_deg": margin,
                      "gain_margin_db": attenuation,
                      "crossing_hz": crossing,
                      "flatness_db": departure}
    worst_gain = min(each, key=lambda name: each[name]["loop_gain_db"])
    worst_margin = min(each, key=lambda name: each[name]["phase_margin_deg"])
    worst_attenuation = min(each, key=lambda name: each[name]["gain_margin_db"])
    return {"loop_gain_db": each[worst_gain]["loop_gain_db"],
            "loop_gain_config": worst_gain,
            "phase_margin_deg": each[worst_margin]["phase_margin_deg"],
            "phase_margin_config": worst_margin,
            "gain_margin_db": each[worst_attenuation]["gain_margin_db"],
            "gain_margin_config": worst_attenuation,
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


def file_figures(path, configurations=CONFIGURATIONS, at=1e3):
    names = [f"{kind}_{name}" for name in configurations for kind in ("vb", "va", "ip")]
    frequency, columns = read_complex(path, names)
    gains = {name: tian(columns[f"vb_{name}"], columns[f"va_{name}"], columns[f"ip_{name}"])
             for name in configurations}
    return figures(frequency, gains, at)


# POST SCRIPT OF THE SIGN-OFF

def check_run_log(path):
    """The simulator's log of the deck must show no transient fallback for an operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: simulator log not found")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if sim.FALLBACK.search(line):
            raise MeasureError(f"{path} line {number}: operating point found only by the transient fallback")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_run_log(folder / "run.log")
        result = file_figures(folder / OUTPUT)
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, values in result["each"].items():
        print(f"loop_gain_{name}_db = {values['loop_gain_db']:.4f}")
        print(f"loop_gain_{name}_100hz_db = {values['loop_gain_100hz_db']:.4f}")
        print(f"loop_gain_{name}_10khz_db = {values['loop_gain_10khz_db']:.4f}")
        print(f"phase_margin_{name}_deg = {values['phase_margin_deg']:.4f}")
        print(f"gain_margin_{name}_db = {values['gain_margin_db']:.4f}")
        print(f"crossing_{name}_mhz = {values['crossing_hz'] / 1e6:.4f}")
        print(f"flatness_{name}_db = {values['flatness_db']:.4f}")
    print(f"loop_gain_db = {result['loop_gain_db']:.4f}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.4f}")
    print(f"gain_margin_db = {result['gain_margin_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
