"""The loop as the design file builds it, and that loop with a measured excess delay"""

import numpy as np

from simdeltaclock.config import SpecError
from simdeltaclock.loop import stability


def from_design(loop, design, fs_hz):
    """The CT loop that the resistors and capacitors of the design file build, in units of full scale.

    Each coefficient is 1 / (R C fs) with the sign of the synthesised loop's, and the comparator gain and ELD are the
    loop's. This is integrators.realised taken from the design file instead of the sizing's own values.
    """
    if loop.order != 2:
        raise SpecError(f"the design file holds a loop of order 2, not {loop.order}")
    first, second = design["integrator1"], design["integrator2"]
    c1, c2 = first["c1_pf"] * 1e-12, second["c2_pf"] * 1e-12
    for name, value in (("c1_pf", c1), ("c2_pf", c2)):
        if not value > 0:
            raise SpecError(f"design file: field '{name}' must be above 0")

    def coefficient(ohm, capacitance, sign):
        if not ohm > 0:
            raise SpecError(f"design file: a resistor of {ohm!r} ohm is not above 0")
        return float(np.copysign(1 / (ohm * capacitance * fs_hz), sign))

    a = np.array([coefficient(first["rdac_ohm"], c1, loop.a[0]), coefficient(second["rdac_ohm"], c2, loop.a[1])])
    b = np.array([coefficient(first["rin_ohm"], c1, loop.b[0]), 0.0, loop.b[2]])
    c = np.array([coefficient(second["rc_ohm"], c2, loop.c[0]), loop.c[1]])
    k0 = coefficient(second["rk0_ohm"], c2, loop.k0) * (1 - loop.eld)
    return loop._replace(a=a, b=b, c=c, g=np.zeros(2), k0=k0)


def with_delay(loop, delay_s, fs_hz):
    """The loop with its DAC edge moved by delay_s, the k0 resistors' pulse height kept and its end on the rising edge."""
    eld = loop.eld + float(delay_s) * fs_hz
    if not (delay_s >= 0 and eld < 1):
        raise ValueError(f"a delay of {delay_s!r} s moves the DAC edge to {eld:g} Ts, outside {loop.eld:g} to 1 Ts")
    return loop._replace(eld=eld, k0=loop.k0_weight * (1 - eld))


def check(loop, fs_hz, bw_hz, delay_s, rc_scale):
    """Largest closed-loop pole and behavioural SQNR at -6 dBFS, with and without the delay."""
    plain = stability.check(loop, fs_hz, bw_hz, rc_scale)
    delayed = stability.check(with_delay(loop, delay_s, fs_hz), fs_hz, bw_hz, rc_scale)
    return plain, delayed
