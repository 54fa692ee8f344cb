"""Noise transfer function"""

from typing import NamedTuple

import numpy as np
from scipy import signal

from simdeltaclock.config import SpecError

ORDERS = range(1, 7)
ZEROS = ("dc", "optimal")
GRID = 8192


class Ntf(NamedTuple):
    order: int
    osr: float
    zeros: np.ndarray
    poles: np.ndarray
    angles: np.ndarray
    bound: float | None

    @property
    def numerator(self):
        return np.real(np.poly(self.zeros))

    @property
    def denominator(self):
        return np.real(np.poly(self.poles))


def optimum_zeros(order):
    """Zero frequencies that minimise in-band noise, as fractions of the band edge, ascending."""
    roots = np.polynomial.legendre.leggauss(order)[0]
    return np.sort(roots[roots >= -1e-12].clip(min=0.0))


def zero_angles(order, osr, placement="dc"):
    """One angle per integrator: 0 for a zero at DC, then the resonator angles in pairs."""
    if placement == "dc":
        return np.zeros(order)
    positive = optimum_zeros(order) * np.pi / osr
    angles = [0.0] if order % 2 else []
    for angle in positive[order % 2:]:
        angles += [angle, angle]
    return np.array(angles)


def unit_circle_zeros(angles):
    zeros = []
    pairs = angles[angles > 0][::2]
    zeros += [1.0] * int(np.count_nonzero(angles == 0))
    for angle in pairs:
        zeros += [np.exp(1j * angle), np.exp(-1j * angle)]
    return np.array(zeros, dtype=complex)


def peak(frequency, values):
    """Greatest |value| and the frequency where it occurs."""
    magnitude = np.abs(np.asarray(values))
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(np.asarray(frequency)[index])


def largest(values):
    """Greatest magnitude of a set of numbers, 0 for an empty set."""
    values = np.asarray(values)
    return float(np.abs(values).max()) if values.size else 0.0


def factored_response(zeros, poles, frequency):
    """H(z) as a product of root factors, which keeps clustered roots accurate."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float))[..., None]
    return np.prod(z - np.asarray(zeros), axis=-1) / np.prod(z - np.asarray(poles), axis=-1)


def peak_gain(zeros, poles):
    frequency = np.linspace(0.0, 0.5, GRID + 1)[1:]
    return peak(frequency, factored_response(zeros, poles, frequency))[0]


def bounded_poles(order, zeros, bound, osr):
    """Butterworth highpass poles, with the cutoff raised until the peak |NTF| equals bound."""
    def gain(cutoff):
        poles = signal.butter(order, cutoff, btype="highpass", output="zpk")[1]
        return peak_gain(zeros, poles), poles

    # scan the cutoff, then bisect on the rising side past the lowest peak
    cutoffs = np.geomspace(1e-3, 0.95, 60)
    gains = np.array([gain(cutoff)[0] for cutoff in cutoffs])
    lowest = int(np.argmin(gains))
    if gains[lowest] > bound:
        raise SpecError(
            f"field 'ntf_max_gain' = {bound:g} is below {gains[lowest]:.3f}, the lowest peak gain "
            f"of an order {order} NTF at OSR {osr:g}"
        )
    above = np.nonzero(gains[lowest:] >= bound)[0]
    if not above.size:
        raise SpecError(f"field 'ntf_max_gain' = {bound:g} is above every peak gain of an order {order} NTF")
    high = lowest + int(above[0])
    if high == lowest:
        return gain(cutoffs[high])[1]
    low, high = cutoffs[high - 1], cutoffs[high]
    for _ in range(50):
        middle = 0.5 * (low + high)
        if gain(middle)[0] < bound:
            low = middle
        else:
            high = middle
    return gain(low)[1]


def synthesize(order, osr, zeros="dc", bound=None):
    """NTF of the given order with all poles at z = 0, or Butterworth poles under a peak-gain bound."""
    if isinstance(order, bool) or not isinstance(order, int) or order not in ORDERS:
        raise SpecError(f"field 'order' = {order!r} must be an integer from 1 to 6")
    if not osr >= 4:
        raise SpecError(f"field 'bw_hz' gives OSR = fs_hz / (2 bw_hz) = {osr:g}, below 4")
    if zeros not in ZEROS:
        raise SpecError(f"field 'ntf_zeros' = {zeros!r} must be one of {', '.join(ZEROS)}")
    if bound is not None and not bound > 1:
        raise SpecError(f"field 'ntf_max_gain' = {bound!r} must be above 1")

    angles = zero_angles(order, osr, zeros)
    roots = unit_circle_zeros(angles)
    poles = np.zeros(order, dtype=complex) if bound is None else bounded_poles(order, roots, bound, osr).astype(complex)
    return Ntf(order, float(osr), roots, poles, angles, bound)


def loop_filter_impulse(ntf, count):
    """Samples 0 to count - 1 of the loop filter 1 / NTF - 1."""
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return signal.lfilter(ntf.denominator - ntf.numerator, ntf.numerator, impulse)
