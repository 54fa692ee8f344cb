"""Integrator resistors and capacitors"""

import math
from typing import NamedTuple

import numpy as np

from simdeltaclock.loop import ct

# cap_cmim density of the kit's cmim_core model at typ: CJ per um2 and CJSW per um of perimeter
CAP_AREA_F = 1.5e-15
CAP_PERIMETER_F = 40e-18
CAP_GRID_UM = 0.01
REFERENCE_SEARCH = 0.8

KEYS = {
    "input": "rin",
    "DAC": "rdac",
    "k0, retimed bit": "rk0",
    "k0, re-sampled bit": "rk0",
}


class Resistor(NamedTuple):
    path: str
    key: str
    coefficient: float
    units: int
    ohm: float
    error: float


class Integrator(NamedTuple):
    index: int
    resistors: list
    capacitor_f: float
    side_um: float

    def value(self, key):
        found = [resistor for resistor in self.resistors if resistor.key == key]
        if not found:
            raise KeyError(f"integrator {self.index} has no resistor {key}")
        return found[0]


def key(path, index):
    """Short name of a path's resistor into integrator index: rin, rdac, rk0, rc from the one before, rg from the one after."""
    if path in KEYS:
        return KEYS[path]
    if path == f"integrator {index - 1}":
        return "rc"
    if path == f"integrator {index + 1}":
        return "rg"
    raise ValueError(f"path '{path}' into integrator {index} has no resistor name")


def square_side(capacitance_f):
    """Side in um of a square cap_cmim of the given capacitance at typ, on the layout grid."""
    if not capacitance_f > 0:
        raise ValueError(f"capacitance {capacitance_f!r} F must be above 0")
    side = (-4 * CAP_PERIMETER_F + math.sqrt(16 * CAP_PERIMETER_F**2 + 4 * CAP_AREA_F * capacitance_f)) / (2 * CAP_AREA_F)
    return round(side / CAP_GRID_UM) * CAP_GRID_UM


def square_capacitance(side_um):
    return CAP_AREA_F * side_um**2 + CAP_PERIMETER_F * 4 * side_um


def balanced(paths, reference, units, unit_ohm, fs_hz):
    """Units of each path against the reference, and the capacitor set between the values that they ask."""
    chosen = [(path, coefficient, max(1, round(units * reference / coefficient))) for path, coefficient in paths]
    wanted = [1 / (coefficient * count * unit_ohm * fs_hz) for _, coefficient, count in chosen]
    side = square_side(math.sqrt(min(wanted) * max(wanted)))
    capacitance = square_capacitance(side)
    errors = [1 / (count * unit_ohm * capacitance * fs_hz) / coefficient - 1 for _, coefficient, count in chosen]
    return chosen, capacitance, side, errors


def size(loop, fs_hz, unit_ohm, reference_units, search=REFERENCE_SEARCH):
    """Whole-unit resistors and square capacitors that realise every path of the scaled loop.

    The DAC path of the first integrator takes reference_units units. In every later integrator the path with
    the smallest coefficient takes between search and 1 times as many, whichever count gives the smallest
    largest coefficient error, so no resistor is larger than the input resistors. The rest are rounded to
    whole units, and each capacitor is set between the values that its rounded paths ask.
    """
    if isinstance(reference_units, bool) or not isinstance(reference_units, int) or reference_units < 1:
        raise ValueError(f"reference units = {reference_units!r} must be a positive integer")
    rows = ct.components(loop, fs_hz, 1.0)
    integrators = []
    for index in range(1, loop.order + 1):
        paths = [(row.path, abs(row.coefficient)) for row in rows if row.integrator == index]
        if index == 1:
            counts = [reference_units]
            reference = dict(paths)["DAC"]
        else:
            counts = range(reference_units, max(1, math.ceil(search * reference_units)) - 1, -1)
            reference = min(coefficient for _, coefficient in paths)

        # keep the count with the smallest largest error, the larger count on a tie
        best = None
        for count in counts:
            trial = balanced(paths, reference, count, unit_ohm, fs_hz)
            if best is None or max(map(abs, trial[3])) < max(map(abs, best[3])) - 1e-12:
                best = trial
        chosen, capacitance, side, errors = best

        resistors = [
            Resistor(path, key(path, index), coefficient, count, count * unit_ohm, error)
            for (path, coefficient, count), error in zip(chosen, errors)
        ]
        integrators.append(Integrator(index, resistors, capacitance, side))
    return integrators


def realised(loop, integrators, fs_hz):
    """The loop that the sized values build, with every coefficient taken from its R and C."""
    a, b, c, g = (np.array(values, dtype=float) for values in (loop.a, loop.b, loop.c, loop.g))
    k0 = loop.k0
    for integrator in integrators:
        index = integrator.index - 1
        for resistor in integrator.resistors:
            value = math.copysign(1 / (resistor.ohm * integrator.capacitor_f * fs_hz), resistor.coefficient)
            if resistor.key == "rdac":
                a[index] = math.copysign(value, loop.a[index])
            elif resistor.key == "rin":
                b[index] = math.copysign(value, loop.b[index])
            elif resistor.key == "rk0":
                k0 = math.copysign(value, loop.k0) * (1 - loop.eld)
            elif resistor.key == "rc":
                c[index - 1] = math.copysign(value, loop.c[index - 1])
            elif resistor.key == "rg":
                g[index] = math.copysign(value, loop.g[index])
    return loop._replace(a=a, b=b, c=c, g=g, k0=float(k0))
