"""State scaling"""

import math
from functools import partial
from typing import NamedTuple

import numpy as np

from simdeltaclock import parallel
from simdeltaclock.loop import behave

LEVEL_DBFS = -3.5
CYCLES = 8192
PHASES = 4
SHARE = 0.7

# A peak of a hundred times full scale means the loop has left its bounds, not that it swings far.
UNSTABLE_PEAK = 100.0

# The overload ramp's tone (fs / 640) lands near bin 13 of 8192 and the band edge near bin 61.
# Both are taken, because the second integrator swings a little further near the band edge.
TONE_BINS = (13, 61)


class Unstable(ArithmeticError):
    """A loop whose integrators run away at a corner, so no scale can hold them."""


class Corner(NamedTuple):
    """RC product against nominal, and the linear range in volts: one for every integrator, or one of each."""

    rc_factor: float
    range_v: object


class Swing(NamedTuple):
    corner: str
    rc_factor: float
    range_v: np.ndarray
    peaks: np.ndarray
    volts: np.ndarray


class Scaling(NamedTuple):
    factors: np.ndarray
    deciding: list
    swings: list
    full_scale_v: float
    share: float

    def percent(self, swing):
        """Peak of each scaled integrator output as a percentage of the linear range at its corner."""
        return 100 * swing.volts / self.factors / swing.range_v


def scale_states(ct, factors):
    """The loop with integrator output i divided by factors[i], its sampled response unchanged.

    Every path into integrator i is divided by factors[i], and every path out of it is multiplied by
    factors[i]. The comparator's own gain c[-1] takes the last factor, so its input is unchanged.
    """
    factors = np.asarray(factors, dtype=float)
    order = ct.order
    if factors.shape != (order,) or not np.all(np.isfinite(factors)) or np.any(factors <= 0):
        raise ValueError(f"scale factors {factors!r} must be {order} finite numbers above 0")

    # paths into and out of each integrator
    a = np.asarray(ct.a, dtype=float) / factors
    b = np.append(np.asarray(ct.b[:-1], dtype=float) / factors, ct.b[-1])
    following = np.append(factors[1:], 1.0)
    c = np.asarray(ct.c, dtype=float) * factors / following
    g = np.asarray(ct.g, dtype=float) * following / factors
    return ct._replace(a=a, b=b, c=c, g=g, k0=ct.k0 / factors[-1])


def peaks(ct, fs_hz, rc_factor, cycles=CYCLES, level_dbfs=LEVEL_DBFS, tone_bins=TONE_BINS, phases=PHASES):
    """Largest |output| of each integrator, in units of full scale, over every tone and phase."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < CYCLES:
        raise ValueError(f"cycles = {cycles!r} must be an integer of at least {CYCLES}")
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < PHASES:
        raise ValueError(f"phases = {phases!r} must be an integer of at least {PHASES}")
    calls = [
        partial(tone_peaks, ct, fs_hz, cycles, level_dbfs, tone_bin, phase, rc_factor)
        for tone_bin in tone_bins
        for phase in np.arange(phases) * 2 * math.pi / phases
    ]
    largest = np.zeros(ct.order)
    for found in parallel.processes(calls):
        largest = np.maximum(largest, found)
    return largest


def tone_peaks(ct, fs_hz, cycles, level_dbfs, tone_bin, phase, rc_factor):
    """Largest |output| of each integrator in one tone."""
    return behave.tone(ct, fs_hz, cycles, level_dbfs, tone_bin, phase=phase, rc_scale=rc_factor).peaks.max(axis=0)


def checked_corner(name, corner, order):
    """The corner's linear range as one value per integrator."""
    values = [("rc_factor", corner.rc_factor)]
    ranges = corner.range_v if isinstance(corner.range_v, (tuple, list, np.ndarray)) else [corner.range_v] * order
    if len(ranges) != order:
        raise ValueError(f"corner {name}: range_v = {corner.range_v!r} must be one value or {order}")
    values += [("range_v", value) for value in ranges]
    for field, value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"corner {name}: {field} = {value!r} must be a finite number above 0")
    return np.array(ranges, dtype=float)


def scale(ct, fs_hz, full_scale_v, corners, share=SHARE, swing=peaks):
    """Scale factors that hold every integrator's peak at share of the OTA's linear range at every corner.

    corners maps a corner's name to its Corner (RC product against nominal, linear range in volts).
    Each corner's swing is taken at its own RC, and the corner that needs the largest factor decides.
    """
    if not corners:
        raise ValueError("no corners to scale at")
    if not 0 < share <= 1:
        raise ValueError(f"share = {share!r} must lie above 0 and at most 1")
    if not full_scale_v > 0:
        raise ValueError(f"full scale = {full_scale_v!r} V must be above 0")

    # swing of the unscaled loop at each corner's own RC
    swings = []
    for name, corner in corners.items():
        ranges = checked_corner(name, corner, ct.order)
        largest = np.asarray(swing(ct, fs_hz, corner.rc_factor), dtype=float)
        if largest.shape != (ct.order,) or not np.all(np.isfinite(largest)) or np.any(largest <= 0):
            raise ValueError(f"corner {name}: swing {largest!r} is not {ct.order} finite peaks above 0")
        if largest.max() > UNSTABLE_PEAK:
            raise Unstable(f"the loop runs away at {name} (RC {corner.rc_factor - 1:+.1%}): a peak of {largest.max():.3g} times full scale")
        swings.append(Swing(name, float(corner.rc_factor), ranges, largest, largest * full_scale_v))

    # pick the tightest corner of each integrator
    needed = np.array([swing.volts / (share * swing.range_v) for swing in swings])
    worst = needed.argmax(axis=0)
    factors = needed.max(axis=0)
    deciding = [swings[index].corner for index in worst]
    return Scaling(factors, deciding, swings, float(full_scale_v), float(share))


def table(scaling, order):
    """Peak swing of each integrator at each corner against its linear range."""
    lines = [f"  {'corner':<10}{'RC':>8}" + "".join(f"{f'range{index + 1} V':>10}{f'x{index + 1} V':>10}{f'x{index + 1} %':>8}" for index in range(order))]
    for swing in scaling.swings:
        percent = scaling.percent(swing)
        cells = "".join(
            f"{limit:10.3f}{volts / factor:10.3f}{share:8.1f}"
            for limit, volts, factor, share in zip(swing.range_v, swing.volts, scaling.factors, percent)
        )
        lines.append(f"  {swing.corner:<10}{swing.rc_factor - 1:+8.1%}{cells}")
    for index, (factor, corner) in enumerate(zip(scaling.factors, scaling.deciding)):
        lines.append(f"  integrator {index + 1}: scale {factor:.4f}, set by {corner}")
    return lines
