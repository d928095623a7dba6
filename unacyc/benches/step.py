import numpy as np

NAME = "step"
FRACTION = 1e-3            # settled within 0.1 % of the step
TAIL = 20e-9               # the final value is the mean of the last 20 ns
SLOPE_LIMIT = 0.05e-3      # the two tails' slopes may differ by 0.05 mV in the held time


class MeasureError(ValueError):
    pass


def _checked(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise MeasureError(f"{name}: time and vres need equal lengths of ten or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time must rise")
    return time, value


def _tail_slope(time, value):
    keep = time >= time[-1] - TAIL
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three points in the last 20 ns")
    return float(np.polyfit(time[keep], value[keep], 1)[0])


def settling_time(time, value, reference_time, reference, start, name="step"):
    """Time from start after which the step stays within FRACTION of itself around its final value.

    The held run without a step (reference) gives the drift of leakage, which is taken out
    of the step's waveform before its final value, the mean of the last 20 ns, is read.
    The run fails if the two tails' slopes differ by more than SLOPE_LIMIT over the held
    time, because a tail that still settles must not pass as drift.
    """
    time, value = _checked(time, value, name)
    reference_time, reference = _checked(reference_time, reference, f"{name} reference")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{name}: the start of the phase lies outside the waveform")
    if reference_time[0] > time[0] or reference_time[-1] < time[-1]:
        raise MeasureError(f"{name}: the held run without a step does not span the step's run")
    drift = np.interp(time, reference_time, reference)
    held = time[-1] - start
    difference = (_tail_slope(time, value) - _tail_slope(reference_time, reference)) * held
    if abs(difference) > SLOPE_LIMIT:
        raise MeasureError(f"{name}: the tail's slope differs from the held run's by {difference * 1e3:.3f} mV "
                           f"over {held * 1e9:.0f} ns, so it is still settling")
    before = int(np.searchsorted(time, start, side="right")) - 1
    corrected = value - (drift - drift[before])
    final = float(np.mean(corrected[time >= time[-1] - TAIL]))
    initial = float(corrected[before])
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError(f"{name}: no step at the start of the phase")
    band = FRACTION * abs(step)
    outside = np.nonzero((time >= start) & (np.abs(corrected - final) > band))[0]
    if outside.size == 0:
        return 0.0, step
    last = int(outside[-1])
    if last + 1 >= time.size or time[last + 1] >= time[-1] - TAIL:
        raise MeasureError(f"{name}: the step does not settle within {band * 1e3:.3f} mV before its tail")
    # the crossing into the band between the last point outside and the next one
    error = np.abs(corrected - final) - band
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start), step


def slowest(results):
    """The slowest case of a set of {case: settling time}."""
    if not results:
        raise MeasureError("no case to judge")
    case = max(results, key=lambda name: results[name])
    return case, results[case]
