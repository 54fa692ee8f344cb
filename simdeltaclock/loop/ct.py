"""Continuous-time loop filter"""

from typing import NamedTuple

import numpy as np
from scipy import linalg, signal

from simdeltaclock.config import SpecError
from simdeltaclock.loop.cifb import input_vector, structure
from simdeltaclock.loop.ntf import loop_filter_impulse

CHECK = 128
TOLERANCE = 1e-6


class Ct(NamedTuple):
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    g: np.ndarray
    k0: float
    eld: float
    stf: str
    mismatch: float

    @property
    def order(self):
        return len(self.a)

    @property
    def k0_weight(self):
        """Height of the k0 pulse, per resistor, in units of fs."""
        return self.k0 / (1 - self.eld)


def resonator_gains(angles, c):
    """CT g for each resonator, so that the pair rings at the zero angle times fs."""
    order = len(angles)
    g = np.zeros(order)
    for index in range(order % 2, order, 2):
        g[index] = angles[index] ** 2 / c[index]
    return g


def hold(A, tau):
    """exp(A tau) and the integral of exp(A s) from 0 to tau."""
    order = len(A)
    block = np.zeros((2 * order, 2 * order))
    block[:order, :order] = A
    block[:order, order:] = np.eye(order)
    step = linalg.expm(block * tau)
    return step[:order, :order], step[:order, order:]


def pulses(order, eld):
    """Intervals of the DAC and k0 pulses for one bit at t = 0, with their input matrices.

    Columns 0 to order - 1 are unit DAC paths into each integrator, and the last column is a unit
    k0, whose pulse is k0 / (1 - eld) from eld to 1 and the negative of it from 1 + eld to 2.
    """
    height = 1.0 / (1.0 - eld)
    edges = sorted({0.0, eld, 1.0, 1.0 + eld, 2.0})
    intervals = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inputs = np.zeros((order, order + 1))
        if eld <= start < 1 + eld:
            inputs[:, :order] = np.eye(order)
        if eld <= start < 1:
            inputs[-1, order] = height
        if 1 + eld <= start < 2:
            inputs[-1, order] = -height
        intervals.append((start, stop, inputs))
    return intervals


def basis_states(c, g, eld):
    """States at t = 1 and t = 2 for each unit coefficient (columns), and exp(A Ts)."""
    A = structure(np.asarray(c, dtype=float), np.asarray(g, dtype=float))
    order = len(A)
    states = np.zeros((order, order + 1))
    taken = {}
    for start, stop, inputs in pulses(order, eld):
        decay, integral = hold(A, stop - start)
        states = decay @ states + integral @ inputs
        taken[stop] = states.copy()
    return taken[1.0], taken[2.0], hold(A, 1.0)[0]


def sampled(c, g, eld, count):
    """Samples 0 to count - 1 of the CT loop filter for each unit coefficient, as columns."""
    first, second, step = basis_states(c, g, eld)
    samples = np.zeros((count, len(c) + 1))
    state = second
    samples[1] = first[-1] * c[-1]
    for k in range(2, count):
        samples[k] = state[-1] * c[-1]
        state = step @ state
    return samples


def validate_eld(eld):
    if isinstance(eld, bool) or not isinstance(eld, (int, float)) or not 0 <= eld < 1:
        raise SpecError(f"field 'eld_fraction' = {eld!r} must be a number from 0 up to but not including 1")


def realize(ntf, eld=0.5, stf="filtering", c=None):
    """CT coefficients and k0 whose sampled NRZ pulse response equals the loop filter 1 / NTF - 1."""
    validate_eld(eld)
    order = ntf.order
    c = np.ones(order) if c is None else np.asarray(c, dtype=float)
    g = resonator_gains(ntf.angles, c)

    # solve on the first order + 1 samples, then check the rest
    basis = sampled(c, g, eld, CHECK)
    target = loop_filter_impulse(ntf, CHECK)
    solution = np.linalg.solve(basis[1 : order + 2], target[1 : order + 2])
    error = float(np.max(np.abs(basis @ solution - target)) / np.max(np.abs(target)))
    if error > TOLERANCE:
        raise ArithmeticError(f"CT loop filter misses the DT loop filter by {error:.2e} of its largest sample")
    a, k0 = solution[:order], float(solution[order])
    return Ct(a, input_vector(a, stf), c, g, k0, float(eld), stf, error)


def pulse_response(ct, count=CHECK):
    """Sampled response of the CT loop filter to one bit, samples 0 to count - 1."""
    return sampled(ct.c, ct.g, ct.eld, count) @ np.append(ct.a, ct.k0)


def sampled_transfer(ct):
    """Numerator and denominator in z of the sampled CT loop filter."""
    first, second, step = basis_states(ct.c, ct.g, ct.eld)
    coefficients = np.append(ct.a, ct.k0)
    output = np.zeros((1, ct.order))
    output[0, -1] = ct.c[-1]

    # add h[1] z^-1 to C (zI - exp(A))^-1 x(2) z^-1
    numerator, denominator = signal.ss2tf(step, (second @ coefficients)[:, None], output, [[0.0]])
    first_sample = (first @ coefficients)[-1] * ct.c[-1]
    numerator = np.polyadd(first_sample * denominator, numerator[0])
    return numerator, np.polymul([1.0, 0.0], denominator)


def closed_loop_poles(ct):
    """Poles of the sampled CT loop, the roots of 1 + L1(z)."""
    numerator, denominator = sampled_transfer(ct)
    return np.roots(np.polyadd(denominator, numerator))


def stf(ct, ntf, frequency):
    """STF of the CT modulator, L0(j 2 pi f) NTF(z), for an input tone at frequency in units of fs."""
    A = structure(ct.c, ct.g)
    output = np.zeros((1, ct.order))
    output[0, -1] = ct.c[-1]
    numerator = signal.ss2tf(A, ct.b[:-1, None], output, [[ct.b[-1]]])[0][0]
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z = np.exp(s)

    # pair each integrator pole s_k with the NTF zero exp(s_k), so the ratio stays exact near DC
    ratio = np.ones_like(s)
    for pole in 1j * np.angle(ntf.zeros):
        offset = s - pole
        safe = np.where(offset == 0, 1.0, offset)
        ratio = ratio * np.exp(pole) * np.where(offset == 0, 1.0, np.expm1(safe) / safe)
    return np.polyval(numerator, s) * ratio / np.prod(z[..., None] - ntf.poles, axis=-1)


class Component(NamedTuple):
    integrator: int
    path: str
    coefficient: float
    rc_s: float
    r_ohm: float
    c_f: float


def components(ct, fs_hz, r_ohm):
    """R and C of every path, with R = r_ohm on the first path into each integrator."""
    rows = []
    for index in range(ct.order):
        paths = [("input", ct.b[0])] if index == 0 else [(f"integrator {index}", ct.c[index - 1])]
        if index and ct.b[index]:
            paths.append(("input", ct.b[index]))
        paths.append(("DAC", ct.a[index]))
        if ct.g[index]:
            paths.append((f"integrator {index + 2}", ct.g[index]))
        if index == ct.order - 1 and abs(ct.k0) > 1e-12:
            paths += [("k0, retimed bit", ct.k0_weight), ("k0, re-sampled bit", ct.k0_weight)]

        # size the capacitor from the first path
        capacitor = 1.0 / (abs(paths[0][1]) * fs_hz * r_ohm)
        for name, coefficient in paths:
            rc = 1.0 / (abs(coefficient) * fs_hz)
            rows.append(Component(index + 1, name, float(coefficient), rc, rc / capacitor, capacitor))
    return rows
