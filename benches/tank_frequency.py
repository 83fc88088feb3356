# ==============================================================================
# tank_frequency.py : tank frequency corrected for trapezoidal integration
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from whole_steps import BenchError, rising_crossings

LEAST_STEPS = 10
ITERATIONS  = 50
CONVERGED   = 1e-14


@dataclass
class Window:
    first: float
    last: float
    read_hz: float
    corrected_hz: float


# ------------------------------------------------------------------------------
# Integrator correction
# ------------------------------------------------------------------------------
def window_steps(time, first, last):
    """Accepted steps between first and last, the outer two cut at the window ends."""
    if not time[0] <= first < last <= time[-1]:
        raise BenchError(f"the window from {first * 1e9:.3f} to {last * 1e9:.3f} ns lies outside the record "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = time[np.searchsorted(time, first, side="right"):np.searchsorted(time, last, side="left")]
    steps = np.diff(np.concatenate(([first], inside, [last])))
    if len(steps) < LEAST_STEPS:
        raise BenchError(f"the window from {first * 1e9:.3f} to {last * 1e9:.3f} ns holds {len(steps)} steps, "
                         f"fewer than {LEAST_STEPS}")
    return steps


def trapezoidal_factor(time, first, last, frequency):
    """True over read frequency for the steps that the run took inside the window."""
    steps = window_steps(np.asarray(time, dtype=float), first, last)
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"no correction for a read frequency of {frequency} Hz")

    # Each step of size h advances the phase by 2 atan(w h / 2) rather than
    # w h. That exact per-step sum is solved for w by fixed-point iteration.
    read = 2 * math.pi * frequency
    span = steps.sum()
    true = read
    for _ in range(ITERATIONS):
        apparent = np.sum(2 * np.arctan(true * steps / 2)) / span
        updated = true * read / apparent
        if abs(updated - true) <= CONVERGED * true:
            return updated / read
        true = updated
    raise BenchError(f"the correction of {frequency / 1e9:.4f} GHz does not converge, "
                     f"the steps are too long for that frequency")


# ------------------------------------------------------------------------------
# Windows of whole periods
# ------------------------------------------------------------------------------
def measure(time, crossings, index, periods):
    first, last = crossings[index], crossings[index + periods]
    read = periods / (last - first)
    return Window(first, last, read, read * trapezoidal_factor(time, first, last, read))


def window(time, diff, start, periods):
    """Frequency over `periods` periods from the first rising crossing at or after start."""
    crossings = rising_crossings(time, diff)
    index = np.searchsorted(crossings, start, side="left")
    if periods < 1 or index + periods >= len(crossings):
        raise BenchError(f"the record holds {len(crossings) - index} rising crossings from {start * 1e9:.3f} ns, "
                         f"too few for {periods} periods")
    return measure(time, crossings, index, periods)


def sliding(time, diff, start, stop, periods):
    """Windows from successive rising crossings after start, each ending by stop."""
    crossings = rising_crossings(time, diff)
    begin = np.searchsorted(crossings, start, side="left")
    indices = [index for index in range(begin, len(crossings) - periods) if crossings[index + periods] <= stop]
    if periods < 1 or not indices:
        raise BenchError(f"no window of {periods} periods fits between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    windows = [measure(time, crossings, index, periods) for index in indices]
    return (np.array([item.first for item in windows]),
            np.array([item.last for item in windows]),
            np.array([item.corrected_hz for item in windows]))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settled_from(moments, values, reference, tolerance):
    """Moment of the first value of the final run within tolerance of reference."""
    moments, values = np.asarray(moments, dtype=float), np.asarray(values, dtype=float)
    if len(values) == 0 or len(moments) != len(values):
        raise BenchError(f"{len(moments)} moments and {len(values)} values cannot be judged for settling")
    outside = np.nonzero(~(np.abs(values - reference) <= tolerance))[0]
    if len(outside) == 0:
        return moments[0]
    if outside[-1] == len(values) - 1:
        raise BenchError(f"the last value {values[-1]:.6g} lies more than {tolerance:.3g} from {reference:.6g}")
    return moments[outside[-1] + 1]
