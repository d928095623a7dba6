import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from scipy.stats import beta

from . import behaviour

SEED = 11
SAMPLES = 1000
COUNT, OF = 38, 40          # the binding row: 38 of 40 mismatch samples
TARGET = 0.99               # probability of meeting the row that the split must give
CONFIDENCE = 0.95           # one-sided, of the lower bound on a point's share
# the loop gain row with beta of about 0.4 allows an OTA gain as low as 63 dB
OTA_GAIN = 10 ** (63 / 20)

# GRID, sigmas and means in volts
OTA_SIGMAS = (1.0e-3, 1.25e-3, 1.5e-3)
COMPARATOR_SIGMAS = (0.8e-3, 1.0e-3, 1.2e-3, 1.4e-3, 1.6e-3, 2.0e-3)
INJECTIONS = (0.0, 0.5e-3, 1.0e-3)
# points of an earlier quick model of the same recursion, checked against this one
CHECKS = (behaviour.Spread(1.46e-3, 1.2e-3, 1.0e-3), behaviour.Spread(1.46e-3, 2.0e-3, 1.0e-3),
          behaviour.Spread(1.46e-3, 3.9e-3, 1.0e-3))


@dataclass(frozen=True)
class Point:
    spread: behaviour.Spread
    share: float
    samples: int

    @property
    def row(self):
        return behaviour.at_least(self.share, COUNT, OF)

    @property
    def lower(self):
        """Lower bound of the share at the stated confidence (Clopper-Pearson)."""
        good = round(self.share * self.samples)
        if good == 0:
            return 0.0
        return float(beta.ppf(1 - CONFIDENCE, good, self.samples - good + 1))

    @property
    def row_lower(self):
        return behaviour.at_least(self.lower, COUNT, OF)

    @property
    def every(self):
        return self.share ** OF


def evaluate(spread, vr, fsr, bits, samples=SAMPLES, seed=SEED):
    cell = behaviour.Cell(vr=vr, gain=OTA_GAIN)
    return Point(spread, behaviour.share_passing(cell, spread, fsr, bits, samples, seed), samples)


def _evaluate(arguments):
    return evaluate(*arguments)


def grid(vr, fsr, bits, ratio_sigma, samples=SAMPLES, seed=SEED, workers=2,
         ota=OTA_SIGMAS, comparator=COMPARATOR_SIGMAS, injection=INJECTIONS):
    """Every point of the grid, the same seed at each, so that the points differ by their spread only."""
    spreads = [behaviour.Spread(o, c, i, ratio_sigma) for o in ota for c in comparator for i in injection]
    work = [(spread, vr, fsr, bits, samples, seed) for spread in spreads]
    if workers == 1:
        return [_evaluate(item) for item in work]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_evaluate, work))


def widest_comparator(points, ota_sigma, injection):
    """The largest comparator sigma that still meets the row with the target probability."""
    chosen = [point for point in points
              if math.isclose(point.spread.ota_sigma, ota_sigma) and math.isclose(point.spread.injection, injection)
              and point.row_lower >= TARGET]
    if not chosen:
        raise behaviour.BehaviourError(f"no comparator sigma meets {COUNT} of {OF} with {TARGET:.0%} "
                                       f"at an OTA sigma of {ota_sigma * 1e3:g} mV and {injection * 1e3:g} mV "
                                       "of injection")
    return max(chosen, key=lambda point: point.spread.comparator_sigma)


def report(points):
    lines = [f"share of samples with |DNL| <= 0.5 LSB and |INL| <= 1 LSB, {points[0].samples} samples a point;",
             f"low: the share's lower bound at {CONFIDENCE:.0%} confidence and P({COUNT}/{OF}) from it",
             f"{'ota mV':>7} {'comp mV':>8} {'inj mV':>7} {'share':>7} {'low':>7} "
             f"{f'P({COUNT}/{OF})':>9} {'low':>7} {f'P({OF}/{OF})':>9}"]
    for point in points:
        spread = point.spread
        lines.append(f"{spread.ota_sigma * 1e3:7.2f} {spread.comparator_sigma * 1e3:8.2f} "
                     f"{spread.injection * 1e3:7.2f} {point.share:7.4f} {point.lower:7.4f} "
                     f"{point.row:9.4f} {point.row_lower:7.4f} {point.every:9.4f}")
    return "\n".join(lines) + "\n"
