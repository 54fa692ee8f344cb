"""Comparator, flip-flops, clock buffer, DAC drivers and bias mirror, sized by rule"""

import math
from pathlib import Path
from typing import NamedTuple

from simdeltaclock import parallel, spice
from simdeltaclock.config import ROOT, SpecError, number
from simdeltaclock.sizing.ota import snap

RUNS = ROOT / "build" / "runs" / "logic"
# corners where the DAC drivers are weakest: slow devices at the lowest supply
DRIVER_CORNERS = ("ss_hot", "ss_cold")
# drain-source voltage of the on-resistance probe, small against the DAC swing
PROBE_V = 0.01
# The threshold depends on the width, so the probe is run again at the width that it asked for, this many times.
DRIVER_PASSES = 3
# width over the least that meets dac_drop_share, so that the check of the drop holds at the worst corner
DRIVER_MARGIN = 1.1
FIELDS = (
    "l_um", "n_um", "p_um", "clock_drive", "comparator_pair_um", "comparator_tail_um", "comparator_cross_um",
    "comparator_reset_um", "dac_drop_share", "finger_max_um",
)


class Rules(NamedTuple):
    l_um: float
    n_um: float
    p_um: float
    clock_drive: float
    comparator_pair_um: float
    comparator_tail_um: float
    comparator_cross_um: float
    comparator_reset_um: float
    dac_drop_share: float
    finger_max_um: float


class Driver(NamedTuple):
    corner: str
    nmos_ohm_um: float
    pmos_ohm_um: float


def read_rules(spec):
    where = "design/spec.toml [modulator.logic]"
    table = spec.get("modulator", {}).get("logic")
    if table is None:
        raise SpecError(f"{where}: missing table")
    values = Rules(*(number(table, field, where) for field in FIELDS))
    for field in FIELDS:
        if not getattr(values, field) > 0:
            raise SpecError(f"{where}: field '{field}' must be above 0")
    if not values.dac_drop_share < 0.1:
        raise SpecError(f"{where}: field 'dac_drop_share' must be under 0.1")
    return values


def device(width_um, l_um, finger_max_um):
    """A device of the design file: total width, length and the fewest fingers of at most finger_max_um."""
    fingers = max(1, math.ceil(width_um / finger_max_um - 1e-9))
    return {"w": round(snap(width_um / fingers) * fingers, 3), "l": l_um, "ng": fingers}


def driver_deck(modulator, l_um, nmos_um=1.0, pmos_um=1.0):
    """A deck that prints the on-resistance times width of the NMOS and PMOS of a DAC driver at the given widths."""
    vrefp, vrefn = float(modulator["vrefp"]), float(modulator["vrefn"])
    return "\n".join((
        "* DAC driver on-resistance",
        "vdd vdd 0 {vdd}",
        f"vsn sn 0 {vrefn}",
        f"vdn dn 0 {vrefn + PROBE_V}",
        f"xn dn vdd sn 0 sg13_lv_nmos w={nmos_um:g}u l={l_um}u ng=1",
        f"vsp sp 0 {vrefp}",
        f"vdp dp 0 {vrefp - PROBE_V}",
        f"xp dp 0 sp vdd sg13_lv_pmos w={pmos_um:g}u l={l_um}u ng=1",
        ".control",
        "op",
        f"let nmos_ohm_um = {PROBE_V * nmos_um:g} / -i(vdn)",
        f"let pmos_ohm_um = {PROBE_V * pmos_um:g} / i(vdp)",
        "print nmos_ohm_um pmos_ohm_um",
        ".endc",
        ".end",
    )) + "\n"


def drivers(modulator, rules, corners=DRIVER_CORNERS, folder=RUNS, nmos_um=1.0, pmos_um=1.0):
    """On-resistance times width of the drivers at the given widths at each corner, one ngspice run each."""
    calls = []
    for corner in corners:
        run = Path(folder) / f"driver_{corner}"
        run.mkdir(parents=True, exist_ok=True)
        deck = run / "driver.sp"
        deck.write_text(driver_deck(modulator, rules.l_um, nmos_um, pmos_um))
        print(f"logic: DAC driver on-resistance at {corner}", flush=True)
        header = spice.corner_header(corner)
        calls.append(lambda deck=deck, run=run, header=header: spice.run(
            deck, run / "run", header=header, expect=("nmos_ohm_um", "pmos_ohm_um")
        ))

    # check each corner in order
    found = []
    for corner, result in zip(corners, parallel.threads(calls)):
        values = [result.figures[name] for name in ("nmos_ohm_um", "pmos_ohm_um")]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ArithmeticError(f"driver on-resistance at {corner} is {values}, not two positive numbers")
        found.append(Driver(corner, *values))
    return found


def node_current(modulator, design, resistance_ratio):
    """Largest current of one DAC node: the DAC resistors of both integrators and one k0 resistor, at the lowest R."""
    swing = (float(modulator["vrefp"]) - float(modulator["vrefn"])) / 2
    first, second = design["integrator1"], design["integrator2"]
    conductance = 1 / first["rdac_ohm"] + 1 / second["rdac_ohm"] + 1 / second["rk0_ohm"]
    return swing * conductance / resistance_ratio


def bias_pmos(design, rules):
    """PMOS pair of the bias mirror, diode and output alike: the first OTA's pbias length and current density, in the
    fewest fingers of at most finger_max_um."""
    ota = design["ota1"]
    density = ota["ibias_ua"] / ota["pbias"]["w"]
    width = design["ota2"]["ibias_ua"] / density
    return device(width, ota["pbias"]["l"], rules.finger_max_um)


def size(spec, design, resistance_ratio, folder=RUNS):
    """Design tables of the clock buffer, comparator, retime flip-flops, DAC drivers and bias mirror."""
    rules = read_rules(spec)
    modulator = spec["modulator"]
    l, most = rules.l_um, rules.finger_max_um

    # DAC drivers: the drop across the weaker device at most dac_drop_share of the half swing
    current = node_current(modulator, design, resistance_ratio)
    swing = (float(modulator["vrefp"]) - float(modulator["vrefn"])) / 2
    limit_ohm = rules.dac_drop_share * swing / current
    nmos_w = pmos_w = 1.0
    for _ in range(DRIVER_PASSES):
        found = drivers(modulator, rules, folder=folder, nmos_um=round(nmos_w, 2), pmos_um=round(pmos_w, 2))
        nmos_w = DRIVER_MARGIN * max(entry.nmos_ohm_um for entry in found) / limit_ohm
        pmos_w = DRIVER_MARGIN * max(entry.pmos_ohm_um for entry in found) / limit_ohm
    print(f"logic: DAC node current {current * 1e6:.2f} uA, drivers {nmos_w:.2f} and {pmos_w:.2f} um for {limit_ohm:.0f} ohm", flush=True)

    # the first OTA's bias device mirrors ibias into the second OTA's bias through a PMOS pair
    bias_n = dict(design["ota1"]["bias"])
    return {
        "clock": {
            "first": {"n": device(rules.n_um, l, most), "p": device(rules.p_um, l, most)},
            "second": {"n": device(rules.clock_drive * rules.n_um, l, most), "p": device(rules.clock_drive * rules.p_um, l, most)},
        },
        "comparator": {
            "tail": device(rules.comparator_tail_um, l, most),
            "pair": device(rules.comparator_pair_um, l, most),
            "cross_n": device(rules.comparator_cross_um, l, most),
            "cross_p": device(rules.comparator_cross_um, l, most),
            "reset": device(rules.comparator_reset_um, l, most),
            "buffer": {"n": device(rules.n_um, l, most), "p": device(rules.p_um, l, most)},
            "nor_n": device(rules.n_um, l, most),
            "nor_p": device(rules.p_um, l, most),
        },
        "retime": {
            "n": device(rules.n_um, l, most),
            "p": device(rules.p_um, l, most),
            "out": {"n": device(rules.n_um, l, most), "p": device(rules.p_um, l, most)},
        },
        "dac": {"n": device(nmos_w, l, most), "p": device(pmos_w, l, most), "limit_ohm": round(limit_ohm, 1)},
        "bias": {"n": bias_n, "p": bias_pmos(design, rules)},
    }
