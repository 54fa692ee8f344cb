"""In-band thermal noise budget"""

import math
from typing import NamedTuple

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class Values(NamedTuple):
    """Differential integrator values at one corner: resistances in ohm per side, capacitances in F."""

    rin: float
    rdac: float
    c1: float
    rc: float
    rdac2: float
    rk0: float
    c2: float


class Budget(NamedTuple):
    corner: str
    temp_c: float
    total_v2: float
    input_v2: float
    dac_v2: float
    second_v2: float
    ota1_left_v2: float
    ota1_left_nv: float
    ota2_left_nv: float
    ktc1_v2: float
    ktc2_v2: float

    @property
    def resistors_v2(self):
        return self.input_v2 + self.dac_v2

    def share(self, value):
        return value / self.total_v2


def target_v2(full_scale_v, level_dbfs, target_db):
    """In-band noise power allowed by target_db below a sine of level_dbfs, in V2 differential."""
    amplitude = full_scale_v * 10 ** (level_dbfs / 20)
    return amplitude**2 / 2 * 10 ** (target_db / 10)


def band_gain(rin, c1, bw_hz):
    """Integral over the band of |2 pi f Rin C1|^2, which refers integrator 2's input to the modulator's input."""
    return (2 * math.pi * rin * c1) ** 2 * bw_hz**3 / 3


def second_noise_gain(values):
    """Noise gain of the second OTA, 1 + Rc / (Rdac2 || Rk0 || Rk0)."""
    return 1 + values.rc / values.rdac2 + 2 * values.rc / values.rk0


def second_resistors(values, temp_c):
    """Density at integrator 2's input of its own resistors, V2/Hz differential, both sides."""
    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)
    per_side = values.rc + values.rc**2 / values.rdac2 + 2 * values.rc**2 / values.rk0
    return 2 * four_kt * per_side


def corner_budget(corner, temp_c, values, total_v2, bw_hz, osr, ota2_share):
    """Every contribution at one corner, with the OTA noise left inside total_v2.

    Both sides count: the resistors of each side add in power. The first OTA's input noise sees a noise
    gain of 1 + Rin/Rdac. Integrator 2 is referred to the input through integrator 1's gain 1/(2 pi f Rin C1),
    and its OTA takes ota2_share of the budget.
    """
    for name, value in values._asdict().items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"corner {corner}: {name} = {value!r} must be a finite number above 0")
    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)

    # first integrator's resistors, referred to the input
    input_v2 = 2 * four_kt * values.rin * bw_hz
    dac_v2 = 2 * four_kt * values.rin**2 / values.rdac * bw_hz

    # second integrator, its resistors and its OTA's share
    referral = band_gain(values.rin, values.c1, bw_hz)
    resistors2_v2 = second_resistors(values, temp_c) * referral
    ota2_v2 = ota2_share * total_v2
    ota2_density = ota2_v2 / (referral * second_noise_gain(values) ** 2)

    # what is left for the first OTA
    noise_gain = 1 + values.rin / values.rdac
    left_v2 = total_v2 - input_v2 - dac_v2 - resistors2_v2 - ota2_v2
    density = left_v2 / (noise_gain**2 * bw_hz)
    left_nv = 1e9 * math.sqrt(density) if density > 0 else math.nan

    # kT/C of each integrating capacitor over the OSR, for comparison only
    kt = BOLTZMANN * (temp_c + KELVIN)
    return Budget(
        corner, float(temp_c), total_v2, input_v2, dac_v2, resistors2_v2 + ota2_v2, left_v2, left_nv,
        1e9 * math.sqrt(ota2_density), 2 * kt / values.c1 / osr, 2 * kt / values.c2 / osr,
    )


def largest_units(unit_ohm, corners, total_v2, bw_hz, share):
    """Largest whole number of units for Rin = Rdac whose noise stays within share of total_v2 at every corner.

    corners maps a name to (temperature in C, resistance against nominal). Returns the units and the corner
    that set them.
    """
    if not corners:
        raise ValueError("no corners for the resistor budget")
    if not 0 < share < 1:
        raise ValueError(f"resistor share = {share!r} must lie between 0 and 1")
    if not unit_ohm > 0:
        raise ValueError(f"unit resistance = {unit_ohm!r} must be above 0")

    # 16 kT R for Rin = Rdac on both sides
    limits = {}
    for name, (temp_c, ratio) in corners.items():
        if not (math.isfinite(temp_c) and math.isfinite(ratio) and ratio > 0):
            raise ValueError(f"corner {name}: temperature {temp_c!r} or resistance ratio {ratio!r} is not usable")
        limits[name] = share * total_v2 / (16 * BOLTZMANN * (temp_c + KELVIN) * ratio * bw_hz)
    corner = min(limits, key=limits.get)
    units = math.floor(limits[corner] / unit_ohm)
    if units < 1:
        raise ValueError(f"not even one unit of {unit_ohm:g} ohm fits the budget at {corner}")
    return units, corner


def least_margin(budgets, densities):
    """The budget whose first-OTA allowance exceeds the measured density by least, with that margin in nV/rtHz.

    densities maps a corner to the first OTA's rms input density in V/rtHz. A corner with no noise left,
    or without a usable density, fails.
    """
    if not budgets:
        raise ValueError("no corners to compare")
    margins = []
    for entry in budgets:
        density = densities.get(entry.corner)
        if isinstance(density, bool) or not isinstance(density, (int, float)) or not math.isfinite(density) or density <= 0:
            raise ValueError(f"corner {entry.corner}: OTA density {density!r} is not a number above 0")
        if not math.isfinite(entry.ota1_left_nv):
            raise ValueError(f"corner {entry.corner}: the budget leaves no noise for the first OTA")
        margins.append((entry.ota1_left_nv - 1e9 * density, entry))
    margin, entry = min(margins, key=lambda pair: pair[0])
    return entry, margin
