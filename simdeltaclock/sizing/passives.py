"""Corner values of rppd and cap_cmim"""

import math
from pathlib import Path
from typing import NamedTuple

from simdeltaclock import parallel, spice
from simdeltaclock.config import ROOT, SpecError
from simdeltaclock.sizing.linear_range import corners

RUNS = ROOT / "build" / "runs" / "passives"
REFERENCE = "tt"
PROBE_V = 0.1
FREQUENCY_HZ = 1e6


class Passives(NamedTuple):
    resistance_ohm: float
    capacitance_f: float
    resistance_ratio: float
    capacitance_ratio: float
    rc_ratio: float


def deck(width_um, length_um, cap_width_um, cap_length_um):
    """A deck that prints the resistance of one rppd segment and the capacitance of one cap_cmim."""
    for name, value in (
        ("width_um", width_um),
        ("length_um", length_um),
        ("cap_width_um", cap_width_um),
        ("cap_length_um", cap_length_um),
    ):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpecError(f"passives: {name} = {value!r} is not a positive number")

    # Read C at 1 MHz, where a 30 x 30 um cap_cmim is about 120 kOhm and its 55 mOhm series resistor
    # is far below the printed precision.
    return "\n".join((
        "* passives: one rppd segment and one cap_cmim",
        f"vr top 0 {PROBE_V}",
        f"xr top 0 0 rppd w={width_um}u l={length_um}u b=0",
        "vc plate 0 dc 0 ac 1",
        f"xc plate 0 cap_cmim w={cap_width_um}u l={cap_length_um}u",
        "",
        ".control",
        "* resistance from the operating point",
        "op",
        "let resistance_ohm = v(top) / -i(vr)",
        "print resistance_ohm",
        "",
        "* capacitance from the reactive current",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let capacitance_f = -imag(i(vc)) / (2 * pi * {FREQUENCY_HZ:g})",
        "print capacitance_f",
        ".endc",
        ".end",
    )) + "\n"


def ratios(values, reference=REFERENCE):
    """Each corner's resistance and capacitance, given as {corner: (ohm, farad)}, against the reference corner."""
    checked = {}
    for corner, pair in values.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise spice.SimulationError(f"passives at {corner}: {pair!r} is not a resistance and a capacitance")
        for name, value in zip(("resistance", "capacitance"), pair):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise spice.SimulationError(f"passives at {corner}: {name} {value!r} is not a positive number")
        checked[corner] = (float(pair[0]), float(pair[1]))
    if reference not in checked:
        raise spice.SimulationError(f"passives: no value at the reference corner {reference}")

    # normalize to the reference
    base_r, base_c = checked[reference]
    table = {}
    for corner, (resistance, capacitance) in checked.items():
        r_ratio = resistance / base_r
        c_ratio = capacitance / base_c
        table[corner] = Passives(resistance, capacitance, r_ratio, c_ratio, r_ratio * c_ratio)
    return table


def measure(
    corner_names=None,
    width_um=2.0,
    length_um=20.0,
    cap_width_um=30.0,
    cap_length_um=30.0,
    folder=RUNS,
    limits=spice.LIMITS,
):
    """Resistance, capacitance and their ratios to tt at each corner, keyed by corner."""
    corner_names = list(corner_names or corners(limits))
    if REFERENCE not in corner_names:
        corner_names.insert(0, REFERENCE)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "passives.sp"
    path.write_text(deck(width_um, length_um, cap_width_um, cap_length_um))

    # one run per corner, all at once
    calls = []
    for corner in corner_names:
        print(f"passives: rppd {width_um} x {length_um} um, cap_cmim {cap_width_um} x {cap_length_um} um at {corner}", flush=True)
        header = spice.corner_header(corner, limits)
        calls.append(lambda corner=corner, header=header: spice.run(
            path, folder / corner, header, expect=["resistance_ohm", "capacitance_f"]
        ))
    values = {}
    for corner, result in zip(corner_names, parallel.threads(calls)):
        values[corner] = (result.figures["resistance_ohm"], result.figures["capacitance_f"])
    return ratios(values)
