import math
from dataclasses import dataclass, field, replace

import numpy as np

RAMP_POINTS = 4096
RAMP_MARGIN = 0.25         # ramp reaches past the full scale by this share of it


class BehaviourError(ValueError):
    pass


class RangeError(BehaviourError):
    """The ramp never reaches an end code, so the cell loses codes at the end of its range."""


# CODE

def round_half_away(values):
    values = np.asarray(values, dtype=float)
    return np.sign(values) * np.floor(np.abs(values) + 0.5)


def code_range(decisions, bits):
    """Lowest and highest code of a conversion with the given number of decisions."""
    if decisions == bits:
        return -2 ** (bits - 1), 2 ** (bits - 1) - 1
    if decisions == bits - 1:
        return -(2 ** decisions - 1), 2 ** decisions - 1
    raise BehaviourError(f"{decisions} decisions make no {bits}-bit code (use {bits} or {bits - 1})")


def code(decision_rows, bits):
    """Output code of doubler-mode conversions from their decisions, one row each.

    With as many decisions as bits, the signed-digit sum is halved, rounded half away
    from zero and clipped to the code range; with one decision fewer it is the code itself.
    """
    rows = np.asarray(decision_rows)
    decisions = rows.shape[-1]
    low, high = code_range(decisions, bits)
    weights = 2.0 ** np.arange(decisions - 1, -1, -1)
    total = rows @ weights
    if decisions == bits:
        total = round_half_away(total / 2)
    return np.clip(total, low, high).astype(int)


# RESIDUE MAPS

@dataclass(frozen=True)
class Maps:
    """The cell as the converter sees it, all voltages taken from vcm.

    first holds the polynomial coefficients (lowest order first) of V(1) against the input,
    double[D] those of V(k+1) against V(k) for the decision D of V(k), and add[D] those of
    the adder-mode transfer V(k+1) = add[D](V(k)) + add_input * vin. thresholds are the
    effective lower and upper thresholds on V.
    """
    first: tuple
    double: dict
    thresholds: tuple
    add: dict = field(default_factory=dict)
    add_input: float = 1.0
    vr: float = 0.2


def _apply(coefficients, values):
    return np.polynomial.polynomial.polyval(values, np.asarray(coefficients, dtype=float))


def decide(residue, thresholds):
    lower, upper = thresholds
    return np.where(residue > upper, 1, np.where(residue < lower, -1, 0))


def doubler_decisions(maps, vin, decisions, noise=0.0, rng=None):
    """Decisions of doubler-mode conversions of the inputs vin (one row per input)."""
    vin = np.asarray(vin, dtype=float)
    residue = _apply(maps.first, vin)
    rows = []
    for step in range(decisions):
        if noise:
            residue = residue + rng.normal(0.0, noise, residue.shape)
        digit = decide(residue, maps.thresholds)
        rows.append(digit)
        if step < decisions - 1:
            residue = np.select([digit == d for d in (-1, 0, 1)],
                                [_apply(maps.double[d], residue) for d in (-1, 0, 1)])
    return np.stack(rows, axis=-1)


def adder_sum(maps, vin, cycles, noise=0.0, rng=None):
    """Sum of the decisions of adder-mode conversions over the given number of cycles.

    Every cycle samples the input again with its own noise, so noise is drawn per cycle.
    """
    if not maps.add:
        raise BehaviourError("the maps hold no adder-mode transfer")
    vin = np.asarray(vin, dtype=float)
    sample = vin + (rng.normal(0.0, noise, vin.shape) if noise else 0.0)
    residue = _apply(maps.first, sample)
    total = np.zeros(vin.shape, dtype=int)
    for step in range(cycles):
        digit = decide(residue, maps.thresholds)
        total += digit
        if step < cycles - 1:
            sample = vin + (rng.normal(0.0, noise, vin.shape) if noise else 0.0)
            residue = np.select([digit == d for d in (-1, 0, 1)],
                                [_apply(maps.add[d], residue) for d in (-1, 0, 1)]) + maps.add_input * sample
    return total


# LINEARITY

def transitions(inputs, codes, low, high):
    """Input at each code transition of a rising ramp, by the histogram of the codes.

    The transition into code i is the ramp's start plus its step times the number of
    inputs that gave a code below i, so a code that is hit out of order still counts once.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 3:
        raise BehaviourError("the ramp and its codes need equal lengths of three or more")
    step = np.diff(inputs)
    if np.any(step <= 0) or not np.allclose(step, step[0], rtol=1e-6):
        raise BehaviourError("the ramp must rise in equal steps")
    if np.count_nonzero(codes == low) == 0 or np.count_nonzero(codes == high) == 0:
        raise RangeError(f"the ramp from {inputs[0]:.4g} to {inputs[-1]:.4g} V does not reach both "
                             f"end codes {low} and {high}")
    below = np.array([np.count_nonzero(codes < level) for level in range(low + 1, high + 1)])
    return inputs[0] - step[0] / 2 + step[0] * below


def linearity(edges):
    """DNL and INL in LSB from the transitions, with the end points as reference."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise BehaviourError("fewer than three transitions")
    lsb = (edges[-1] - edges[0]) / (edges.size - 1)
    if not lsb > 0:
        raise BehaviourError("the transitions do not rise from the first to the last")
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(edges.size)
    return {"lsb": lsb, "dnl": dnl, "inl": inl,
            "dnl_max": float(np.max(np.abs(dnl))), "inl_max": float(np.max(np.abs(inl)))}


def ramp(fsr, points=RAMP_POINTS, margin=RAMP_MARGIN):
    half = fsr / 2 * (1 + margin)
    return np.linspace(-half, half, points)


def transfer(maps, fsr, bits, decisions=None, points=RAMP_POINTS):
    """Codes of a ramp across the full scale, its transitions, DNL and INL."""
    decisions = bits if decisions is None else decisions
    inputs = ramp(fsr, points)
    codes = code(doubler_decisions(maps, inputs, decisions), bits)
    low, high = code_range(decisions, bits)
    edges = transitions(inputs, codes, low, high)
    result = linearity(edges)
    result.update(inputs=inputs, codes=codes, transitions=edges)
    return result


def passes(result, dnl_limit=0.5, inl_limit=1.0):
    return result["dnl_max"] <= dnl_limit and result["inl_max"] <= inl_limit


# THE CELL

@dataclass(frozen=True)
class Cell:
    """The switched-capacitor cell with its non-idealities, voltages from vcm.

    Capacitors are relative to C3; cp is the parasitic on the virtual ground. vos is the
    OTA's input offset, gain its open-loop gain, injection the charge injected onto the
    virtual ground at each transfer divided by C3, and shift_low and shift_high the shifts
    of the comparators' thresholds.
    """
    vr: float = 0.2
    c1: float = 1.0
    c2: float = 1.0
    c3: float = 1.0
    cp: float = 0.0
    gain: float = math.inf
    vos: float = 0.0
    injection: float = 0.0
    shift_low: float = 0.0
    shift_high: float = 0.0

    def maps(self):
        """Residue maps of the charge transfers, with the top plates sampled at vcm.

        Before a transfer the virtual ground sits at vos - V/gain from vcm. After a
        reset, C3 holds no charge and V = vos gain/(gain + 1). Charge conservation on the
        virtual ground then gives, with C1 = C2 = C3 and an ideal OTA, 2 vos on the first
        transfer and vos on each doubling.
        """
        c1, c2, c3, cp = self.c1, self.c2, self.c3, self.cp
        inverse = 0.0 if math.isinf(self.gain) else 1.0 / self.gain
        reset = self.vos / (1 + inverse)

        # sampling transfer of C1: V' den = (C3 + (C3 + Cp)/A) V + C1 (vin + vos - D vr)
        sample = c3 + (c1 + c3 + cp) * inverse
        keep_sample = (c3 + (c3 + cp) * inverse) / sample
        first = (keep_sample * reset + c1 * self.vos / sample + self.injection, c1 / sample)
        add = {d: (c1 * (self.vos - d * self.vr) / sample + self.injection, keep_sample) for d in (-1, 0, 1)}

        # doubling transfer of C2: V' den = (C2 + C3 + (C3 + Cp)/A) V + C2 (vos - D vr)
        double = c3 + (c2 + c3 + cp) * inverse
        slope = (c2 + c3 + (c3 + cp) * inverse) / double
        doubles = {d: (c2 * (self.vos - d * self.vr) / double + self.injection, slope) for d in (-1, 0, 1)}

        thresholds = (-self.vr / 2 + self.shift_low, self.vr / 2 + self.shift_high)
        return Maps(first=first, double=doubles, thresholds=thresholds, add=add,
                    add_input=c1 / sample, vr=self.vr)


def cell_for(spec, **changes):
    return replace(Cell(vr=spec.vr), **changes)


# MONTE CARLO OF THE THRESHOLD SHIFTS

@dataclass(frozen=True)
class Spread:
    """The mismatch of one Monte Carlo point, as sigmas and a mean, in volts and ratios."""
    ota_sigma: float
    comparator_sigma: float
    injection: float
    ratio_sigma: float = 0.0


def draw(cell, spread, rng):
    """One mismatch sample of the cell: OTA offset, both comparators' offsets, capacitor ratios."""
    return replace(cell,
                   vos=cell.vos + rng.normal(0.0, spread.ota_sigma),
                   shift_low=cell.shift_low + rng.normal(0.0, spread.comparator_sigma),
                   shift_high=cell.shift_high + rng.normal(0.0, spread.comparator_sigma),
                   injection=cell.injection + spread.injection,
                   c1=cell.c1 * (1 + rng.normal(0.0, spread.ratio_sigma)),
                   c2=cell.c2 * (1 + rng.normal(0.0, spread.ratio_sigma)))


def share_passing(cell, spread, fsr, bits, samples, seed, points=RAMP_POINTS):
    """Share of mismatch samples with |DNL| <= 0.5 LSB and |INL| <= 1 LSB."""
    if samples < 1:
        raise BehaviourError("a Monte Carlo needs one sample or more")
    rng = np.random.default_rng(seed)
    good = 0
    for _ in range(samples):
        try:
            good += passes(transfer(draw(cell, spread, rng).maps(), fsr, bits, points=points))
        except RangeError:
            pass
    return good / samples


def at_least(p, count, of):
    """Probability that at least count of of independent samples pass, each with probability p."""
    if not 0.0 <= p <= 1.0:
        raise BehaviourError(f"probability {p} outside 0 .. 1")
    return float(sum(math.comb(of, k) * p ** k * (1 - p) ** (of - k) for k in range(count, of + 1)))


# PROCESSING GAIN OF THE ADDER MODE

ADDER_NOISE = 40e-3        # input noise of each sample, V rms
ADDER_SAMPLES = 4000


def processing_gain_db(cell, cycles, noise=ADDER_NOISE, vin=0.02, samples=ADDER_SAMPLES, seed=5):
    """SNR gain of adder-mode conversions of a held input with fresh noise on every sample.

    The estimate of each conversion is the decision sum times vr over the cycles; the gain
    compares the noise of one sample with the spread of the estimates.
    """
    if noise <= 0 or samples < 2:
        raise BehaviourError("the processing gain needs input noise and two conversions or more")
    rng = np.random.default_rng(seed)
    total = adder_sum(cell.maps(), np.full(samples, vin), cycles, noise, rng)
    spread = np.var(total * cell.vr / cycles)
    if spread == 0:
        raise BehaviourError("every conversion gave the same code, so no gain can be measured")
    return 10 * math.log10(noise ** 2 / spread)


# CASES OF THE DESIGN NOTE

CASES = (
    ("ideal, six decisions", {}, 6),
    ("ideal, five decisions", {}, 5),
    ("both thresholds 3 mV up", {"shift_low": 3e-3, "shift_high": 3e-3}, 6),
    ("both thresholds 7 mV up", {"shift_low": 7e-3, "shift_high": 7e-3}, 6),
    ("C2/C3 of 1.0035", {"c2": 1.0035}, 6),
    ("C2/C3 of 0.9965", {"c2": 0.9965}, 6),
    ("C2/C3 of 1.04", {"c2": 1.04}, 6),
    ("C2/C3 of 0.96", {"c2": 0.96}, 6),
    ("fixed OTA offset of 3.5 mV", {"vos": 3.5e-3}, 6),
)


def main():
    print("largest |DNL| and |INL| in LSB, 6 bits, 400 mVpp, ramp of 16384 inputs")
    for name, changes, decisions in CASES:
        result = transfer(Cell(**changes).maps(), 0.4, 6, decisions, points=16384)
        verdict = "passes" if passes(result) else "fails"
        print(f"{name:<30} DNL {result['dnl_max']:.3f}  INL {result['inl_max']:.3f}  {verdict}")


if __name__ == "__main__":
    main()
