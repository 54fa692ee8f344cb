"""CIFB loop filter"""

from typing import NamedTuple

import numpy as np
from scipy import signal

from simdeltaclock.config import SpecError
from simdeltaclock.loop.ntf import loop_filter_impulse

STFS = ("unity", "filtering")


class Cifb(NamedTuple):
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    g: np.ndarray
    stf: str

    @property
    def order(self):
        return len(self.a)


def input_vector(a, stf):
    if stf == "unity":
        return np.append(a, 1.0)
    if stf == "filtering":
        b = np.zeros(len(a) + 1)
        b[0] = a[0]
        return b
    raise SpecError(f"field 'stf' = {stf!r} must be one of {', '.join(STFS)}")


def structure(c, g):
    """Integrator chain of gains c with resonator feedback -g from integrator i + 1 into i."""
    return np.diag(c[:-1], -1) - np.diag(g[:-1], 1)


def abcd(c, g, columns):
    """x[n+1] = A x[n] + B w[n] and y = C x, with one column of B per input signal.

    The second integrator of each resonator adds its neighbour's new value, so its row takes c
    times the row above. This keeps the resonator poles on the unit circle.
    """
    order = len(c)
    A = np.eye(order) + structure(c, g)
    B = np.array(columns, dtype=float).reshape(order, -1).copy()
    for row in range(1, order):
        if g[row - 1] != 0:
            A[row] += c[row - 1] * (A[row - 1] - np.eye(order)[row - 1])
            B[row] += c[row - 1] * B[row - 1]
    C = np.zeros((1, order))
    C[0, -1] = c[-1]
    return A, B, C


def resonator_gains(angles, c):
    """g from the zero angles, 0 where an integrator closes no resonator."""
    order = len(angles)
    g = np.zeros(order)
    for index in range(order % 2, order, 2):
        if angles[index] > 0:
            g[index] = (2 - 2 * np.cos(angles[index])) / c[index]
    return g


def impulse(A, B, C, count):
    """Samples 0 to count - 1 of C (zI - A)^-1 B."""
    samples = np.zeros(count)
    state = B[:, 0].copy()
    for k in range(1, count):
        samples[k] = (C @ state)[0]
        state = A @ state
    return samples


def realize(ntf, stf="filtering", c=None):
    """CIFB coefficients whose loop filter is 1 / NTF - 1, with the unity or filtering STF."""
    order = ntf.order
    c = np.ones(order) if c is None else np.asarray(c, dtype=float)
    g = resonator_gains(ntf.angles, c)
    if stf not in STFS:
        raise SpecError(f"field 'stf' = {stf!r} must be one of {', '.join(STFS)}")

    # match one impulse response per feedback coefficient on the first order samples
    columns = np.eye(order)
    basis = np.array([impulse(*abcd(c, g, columns[:, [i]]), order + 1)[1:] for i in range(order)]).T
    target = loop_filter_impulse(ntf, order + 1)[1:]
    a = np.linalg.solve(basis, target)
    return Cifb(a, input_vector(a, stf), c, g, stf)


def state_space(cifb):
    """A, B (columns u and v), C, D (u) of the realised modulator, v entering with a minus sign."""
    A, B, C = abcd(cifb.c, cifb.g, np.column_stack([cifb.b[:-1], -cifb.a]))
    return A, B, C, cifb.b[-1]


def transfer(cifb):
    """Numerator and denominator polynomials in z of the realised NTF and STF."""
    A, B, C, D = state_space(cifb)
    input_numerator, denominator = signal.ss2tf(A, B[:, [0]], C, [[D]])
    feedback_numerator = signal.ss2tf(A, -B[:, [1]], C, [[0.0]])[0]

    # form NTF = 1 / (1 + L1) and STF = L0 / (1 + L1) over the common denominator of L0 and L1
    closed = denominator + feedback_numerator[0]
    return (denominator / closed[0], closed / closed[0]), (input_numerator[0] / closed[0], closed / closed[0])


def mismatch(cifb, ntf, count=128):
    """Largest difference between the realised loop filter and 1 / NTF - 1, relative to its largest sample."""
    A, B, C, _ = state_space(cifb)
    realised = impulse(A, -B[:, [1]], C, count)
    target = loop_filter_impulse(ntf, count)
    return float(np.max(np.abs(realised - target)) / np.max(np.abs(target)))


def stf(cifb, frequency):
    """STF of the DT prototype at frequency in units of fs."""
    numerator, denominator = transfer(cifb)[1]
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float))
    return np.polyval(numerator, z) / np.polyval(denominator, z)


def simulate(cifb, u):
    """Bits and comparator input of the DT prototype with a one-bit quantizer, driven by u."""
    A, B, C, D = state_space(cifb)
    state = np.zeros(cifb.order)
    bits = np.zeros(len(u))
    comparator = np.zeros(len(u))
    for n, sample in enumerate(u):
        comparator[n] = (C @ state)[0] + D * sample
        bits[n] = 1.0 if comparator[n] >= 0 else -1.0
        state = A @ state + B @ np.array([sample, bits[n]])
    return bits, comparator
