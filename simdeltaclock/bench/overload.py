"""Maximum stable input of a ramp"""

from typing import NamedTuple

import numpy as np

BACKOFF_DB = 0.5

# Bounds on |x1| and |x2| of the ideal loop in full-scale units, close to twice the peak swing of a -2 dBFS tone
# (up to 3.1 and 6.7 over four phases on 16384 cycles). A stable crest stays well inside them, while the swing
# of a loop that runs away grows past them (x2 reaches 70 in a 0 dBFS tone).
IDEAL_BOUNDS = (6.0, 12.0)


class Verdict(NamedTuple):
    cycle: int | None
    reason: str


def longest_runs(bits):
    """Length of the run of equal bits that ends at each cycle."""
    change = np.flatnonzero(np.diff(bits) != 0) + 1
    starts = np.zeros(len(bits), dtype=int)
    starts[change] = change
    starts = np.maximum.accumulate(starts)
    return np.arange(len(bits)) - starts + 1


def validated(level_dbfs, peaks, bits, bounds, max_run):
    level = np.asarray(level_dbfs, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    bits = np.asarray(bits, dtype=float)
    bounds = np.atleast_1d(np.asarray(bounds, dtype=float))
    if level.ndim != 1 or level.size == 0:
        raise ValueError(f"level_dbfs must be a non-empty list, one level per cycle, got shape {level.shape}")
    if peaks.ndim == 1:
        peaks = peaks[:, None]
    if peaks.ndim != 2 or bits.ndim != 1 or len(peaks) != len(level) or len(bits) != len(level):
        raise ValueError(f"levels {level.shape}, peaks {peaks.shape} and bits {bits.shape} must have one row per cycle")
    if bounds.ndim != 1 or len(bounds) != peaks.shape[1]:
        raise ValueError(f"{len(bounds)} bounds given for {peaks.shape[1]} integrators")
    for name, values in (("level_dbfs", level), ("peaks", peaks), ("bits", bits), ("bounds", bounds)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds values that are not finite")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bits must be +1 or -1")
    if np.any(bounds <= 0):
        raise ValueError(f"bounds {bounds} must be above 0")
    if isinstance(max_run, bool) or not isinstance(max_run, (int, np.integer)) or max_run < 1:
        raise ValueError(f"max_run = {max_run!r} must be a positive integer")
    return level, np.abs(peaks), bits, bounds


def first_unstable(level_dbfs, peaks, bits, bounds, max_run=32):
    """First cycle at which an integrator leaves its bound or the bits hold one value for more than max_run cycles."""
    level, peaks, bits, bounds = validated(level_dbfs, peaks, bits, bounds, max_run)
    over = np.any(peaks > bounds, axis=1)
    stuck = longest_runs(bits) > max_run
    unstable = np.flatnonzero(over | stuck)
    if not unstable.size:
        return Verdict(None, "stable to the end")
    cycle = int(unstable[0])
    if over[cycle]:
        integrator = int(np.argmax(peaks[cycle] / bounds))
        reason = f"integrator {integrator + 1} reaches {peaks[cycle, integrator]:.3g}, past its bound {bounds[integrator]:.3g}"
    else:
        reason = f"{max_run + 1} equal bits in a row"
    return Verdict(cycle, reason)


def msa(level_dbfs, peaks, bits, bounds, max_run=32):
    """Maximum stable input in dBFS: the level of the first unstable cycle less 0.5 dB, or the last level less 0.5 dB."""
    verdict = first_unstable(level_dbfs, peaks, bits, bounds, max_run)
    level = np.asarray(level_dbfs, dtype=float)
    cycle = len(level) - 1 if verdict.cycle is None else verdict.cycle
    return float(level[cycle] - BACKOFF_DB)
