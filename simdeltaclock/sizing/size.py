"""Integrator sizing"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock import spice
from simdeltaclock.bench import fft
from simdeltaclock.config import ROOT, SpecError, load_design, load_spec, need, number, read_toml
from simdeltaclock.loop import behave, ct, ntf, report
from simdeltaclock.sizing import budget, integrators, linear_range, ota_noise, passives, scaling

DESIGN = ROOT / "design" / "modulator.toml"
SPEC = ROOT / "design" / "spec.toml"
RUNS = ROOT / "build" / "runs" / "size"
ITERATIONS = 6
SQNR_CYCLES = 32768
SQNR_BIN = 51
HEADER = (
    "# Written by simdeltaclock size from design/spec.toml. Change the specification and run it again.\n"
    "# The [ota] tables are carried over until the OTA sizing writes them. Widths are the total of all fingers, in um.\n"
)


class Settings(NamedTuple):
    resistor_w_um: float
    resistor_l_um: float
    swing_share: float
    noise_level_dbfs: float
    noise_target_db: float
    resistor_noise_share: float
    ota2_noise_share: float
    wiring_pf: float


class Sizing(NamedTuple):
    settings: Settings
    loop: ct.Ct
    scaled: ct.Ct
    built: ct.Ct
    passives: dict
    ranges: dict
    noise: dict
    scaling: scaling.Scaling
    unit_ohm: float
    reference_units: int
    resistor_corner: str
    integrators: list
    budgets: list
    full_scale_v: float
    iterations: int
    sqnr_db: tuple


def read_settings(spec):
    where = "design/spec.toml [modulator.sizing]"
    table = need(need(spec, "modulator", "design/spec.toml"), "sizing", "design/spec.toml [modulator]")
    values = Settings(*(number(table, field, where) for field in Settings._fields))
    for field in ("resistor_w_um", "resistor_l_um", "wiring_pf"):
        if getattr(values, field) <= 0:
            raise SpecError(f"{where}: field '{field}' must be above 0")
    for field in ("swing_share", "resistor_noise_share", "ota2_noise_share"):
        if not 0 < getattr(values, field) < 1:
            raise SpecError(f"{where}: field '{field}' must lie between 0 and 1")
    if values.resistor_noise_share + values.ota2_noise_share >= 1:
        raise SpecError(f"{where}: the resistor and second OTA shares leave nothing for the first OTA")
    return values


def corner_temperatures(limits=spice.LIMITS):
    return {entry["name"]: float(entry["temp"]) for entry in read_toml(limits).get("corner", [])}


def with_load(design, rnext_ohm, load_pf):
    """A copy of the design with the first integrator's load set, for the OTA benches."""
    changed = {**design, "integrator1": {**design.get("integrator1", {}), "rnext_ohm": rnext_ohm, "load_pf": load_pf}}
    return changed


def swing_range(spec):
    """Differential DAC swing vrefp - vrefn, which is the full scale while Rin = Rdac."""
    modulator = spec["modulator"]
    swing = number(modulator, "vrefp", "[modulator]") - number(modulator, "vrefn", "[modulator]")
    if swing <= 0:
        raise SpecError("design/spec.toml [modulator]: vrefp must lie above vrefn")
    return swing


def scale_at(spec, loop, design, values, folder, share):
    """Linear range of the OTA with the design's load, and the scaling against it at every corner."""
    names = list(values)
    ranges = linear_range.measure(names, folder=folder, spec=spec, design=design)
    corners = {name: scaling.Corner(values[name].rc_ratio, ranges[name].range_v) for name in names}
    fs_hz = float(spec["modulator"]["fs_hz"])
    return ranges, scaling.scale(loop, fs_hz, swing_range(spec), corners, share)


def loop_scaling(spec, spec_path, design=None, folder=RUNS / "loop"):
    """The scaling of the synthesised loop against the OTA with the committed design's load, for the loop report."""
    design = design or load_design(path=DESIGN)
    settings = read_settings(spec)
    loop = report.build(spec, spec_path).loops[spec["modulator"]["stf"]]
    values = passives.measure(
        list(corner_temperatures()), settings.resistor_w_um, settings.resistor_l_um, folder=Path(folder) / "passives"
    )
    ranges, scaled = scale_at(spec, loop, design, values, Path(folder) / "range", settings.swing_share)
    return loop, scaled, values, ranges


def size(spec=None, design=None, folder=RUNS, spec_path=SPEC):
    """Scale the loop against the OTA's range and size every R and C from the noise budget at every corner."""
    spec = spec or load_spec(spec_path)
    design = design or load_design(path=DESIGN)
    settings = read_settings(spec)
    modulator = spec["modulator"]
    if modulator.get("order") != 2:
        raise SpecError(f"{spec_path} [modulator]: the sizing covers order 2, not {modulator.get('order')!r}")
    fs_hz, bw_hz = float(modulator["fs_hz"]), float(modulator["bw_hz"])
    loop = report.build(spec, spec_path).loops[modulator["stf"]]
    folder = Path(folder)

    # corner values of the unit resistor and the capacitor
    print("size: rppd and cap_cmim at every corner", flush=True)
    temperatures = corner_temperatures()
    values = passives.measure(
        list(temperatures), settings.resistor_w_um, settings.resistor_l_um, folder=folder / "passives"
    )
    unit_ohm = values["tt"].resistance_ohm

    # Rin = Rdac from the resistor share of the budget
    full_scale_v = swing_range(spec)
    total_v2 = budget.target_v2(full_scale_v, settings.noise_level_dbfs, settings.noise_target_db)
    resistor_corners = {name: (temperatures[name], values[name].resistance_ratio) for name in temperatures}
    units, resistor_corner = budget.largest_units(unit_ohm, resistor_corners, total_v2, bw_hz, settings.resistor_noise_share)
    print(f"size: Rin = Rdac = {units} units of {unit_ohm:.1f} ohm, set at {resistor_corner}", flush=True)

    # scale against the range with the load that the sizing gives, until the load stops changing
    # The load is taken as the design file stores it, so the loop report measures the same range.
    rnext_ohm = stored(float(design.get("integrator1", {}).get("rnext_ohm", units * unit_ohm)))
    for iteration in range(1, ITERATIONS + 1):
        print(f"size: linear range with a {rnext_ohm / 1e3:.3f} kOhm load, pass {iteration}", flush=True)
        loaded = with_load(design, rnext_ohm, settings.wiring_pf)
        ranges, scaled_states = scale_at(spec, loop, loaded, values, folder / f"range{iteration}", settings.swing_share)
        scaled = scaling.scale_states(loop, scaled_states.factors)
        sized = integrators.size(scaled, fs_hz, unit_ohm, units)
        coupling = stored(sized[1].value("rc").ohm)
        if coupling == rnext_ohm:
            break
        rnext_ohm = coupling
    else:
        raise ArithmeticError(f"the coupling resistor still changed after {ITERATIONS} passes")
    if sized[0].value("rin").units != sized[0].value("rdac").units:
        raise ArithmeticError("Rin and Rdac differ, so the full scale is not vrefp - vrefn")

    # noise of today's OTA, for the margin
    print("size: in-band noise of the OTA at every corner", flush=True)
    noise = ota_noise.measure(list(temperatures), folder=folder / "ota_noise", spec=spec, design=loaded)

    # budget at every corner with that corner's R and C
    budgets = []
    for name, temp_c in temperatures.items():
        corner_values = corner_integrators(sized, values[name])
        budgets.append(
            budget.corner_budget(
                name, temp_c, corner_values, total_v2, bw_hz, fs_hz / (2 * bw_hz), settings.ota2_noise_share
            )
        )
    exhausted = [entry.corner for entry in budgets if not entry.ota1_left_v2 > 0]
    if exhausted:
        raise ArithmeticError(f"the budget leaves no noise for the first OTA at {', '.join(exhausted)}")

    # compare the loop as sized with the ideal one
    built = integrators.realised(scaled, sized, fs_hz)
    sqnr_db = tuple(mean_sqnr(candidate, fs_hz, bw_hz) for candidate in (loop, built))
    return Sizing(
        settings, loop, scaled, built, values, ranges, noise, scaled_states, unit_ohm, units,
        resistor_corner, sized, budgets, full_scale_v, iteration, sqnr_db,
    )


def mean_sqnr(loop, fs_hz, bw_hz, level_dbfs=-6.0, cycles=SQNR_CYCLES, tone_bin=SQNR_BIN):
    """Mean behavioural SQNR over four phases at nominal RC."""
    results = []
    for phase in np.arange(4) * math.pi / 2:
        run = behave.tone(loop, fs_hz, cycles, level_dbfs, tone_bin, phase=phase)
        results.append(fft.sndr(run.bits, fs_hz, bw_hz, tone_bin).sndr_db)
    return float(np.mean(results))


def corner_integrators(sized, corner):
    """Budget values of the sized integrators at one corner."""
    first = sized[0]
    second = sized[1]
    r, c = corner.resistance_ratio, corner.capacitance_ratio
    return budget.Values(
        first.value("rin").ohm * r, first.value("rdac").ohm * r, first.capacitor_f * c,
        second.value("rc").ohm * r, second.value("rdac").ohm * r, second.value("rk0").ohm * r, second.capacitor_f * c,
    )


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise TypeError(f"no TOML form for {value!r}")


def stored(value):
    """A float as the design file holds it."""
    return float(toml_value(float(value)))


def toml_tables(table, prefix=""):
    """TOML text of nested tables whose leaves are numbers and strings, in their own order."""
    lines, nested = [], []
    for name, value in table.items():
        if isinstance(value, dict):
            nested.append((name, value))
        else:
            lines.append(f"{name} = {toml_value(value)}")
    text = (f"[{prefix}]\n" if prefix and lines else "") + "".join(line + "\n" for line in lines)
    for name, value in nested:
        inner = toml_tables(value, f"{prefix}.{name}" if prefix else name)
        text += ("\n" if text else "") + inner
    return text


def design_tables(sizing, ota):
    """The design file's tables: the OTA as given, then the resistor unit and both integrators."""
    first, second = sizing.integrators[0], sizing.integrators[1]
    tables = {"ota": ota}
    tables["resistor"] = {
        "w_um": sizing.settings.resistor_w_um,
        "l_um": sizing.settings.resistor_l_um,
        "ohm": sizing.unit_ohm,
    }
    tables["integrator1"] = {
        "scale": float(sizing.scaling.factors[0]),
        "rin_units": first.value("rin").units,
        "rin_ohm": first.value("rin").ohm,
        "rdac_units": first.value("rdac").units,
        "rdac_ohm": first.value("rdac").ohm,
        "c1_pf": first.capacitor_f * 1e12,
        "c1_side_um": first.side_um,
        "load_pf": sizing.settings.wiring_pf,
        "rnext_ohm": second.value("rc").ohm,
    }
    tables["integrator2"] = {
        "scale": float(sizing.scaling.factors[1]),
        "rc_units": second.value("rc").units,
        "rc_ohm": second.value("rc").ohm,
        "rdac_units": second.value("rdac").units,
        "rdac_ohm": second.value("rdac").ohm,
        "rk0_units": second.value("rk0").units,
        "rk0_ohm": second.value("rk0").ohm,
        "c2_pf": second.capacitor_f * 1e12,
        "c2_side_um": second.side_um,
    }
    return tables


def design_text(sizing, ota):
    return HEADER + "\n" + toml_tables(design_tables(sizing, ota))


def report_text(sizing):
    """The sizing report: corners, swing, values and the noise budget."""
    settings = sizing.settings
    lines = [
        "Corners: unit rppd segment, cap_cmim and the OTA's linear range",
        f"  {'corner':<10}{'unit ohm':>10}{'R':>8}{'C':>8}{'RC':>8}{'range V':>10}{'gain':>8}",
    ]
    for name, value in sizing.passives.items():
        found = sizing.ranges[name]
        lines.append(
            f"  {name:<10}{value.resistance_ohm:10.1f}{value.resistance_ratio - 1:+8.1%}{value.capacitance_ratio - 1:+8.1%}"
            f"{value.rc_ratio - 1:+8.1%}{found.range_v:10.3f}{found.gain:8.0f}"
        )
    lines += [
        "",
        f"Swing of a {scaling.LEVEL_DBFS:g} dBFS tone, {scaling.CYCLES} cycles, bins {', '.join(map(str, scaling.TONE_BINS))},"
        f" {scaling.PHASES} phases, against {settings.swing_share:.0%} of the range",
        *scaling.table(sizing.scaling, sizing.loop.order),
        "",
        f"Integrators, unit rppd {settings.resistor_w_um:g} x {settings.resistor_l_um:g} um of {sizing.unit_ohm:.1f} ohm at tt,"
        f" Rin = Rdac set at {sizing.resistor_corner}",
        f"  {'integrator':<12}{'path':<20}{'coefficient':>12}{'units':>7}{'R kOhm':>10}{'error':>9}{'C pF':>8}{'side um':>9}",
    ]
    for integrator in sizing.integrators:
        for resistor in integrator.resistors:
            lines.append(
                f"  {integrator.index:<12}{resistor.path:<20}{resistor.coefficient:12.5f}{resistor.units:7d}"
                f"{resistor.ohm / 1e3:10.3f}{resistor.error:+9.2%}{integrator.capacitor_f * 1e12:8.4f}{integrator.side_um:9.2f}"
            )
    poles = ct.closed_loop_poles(sizing.built)
    lines += [
        f"  largest closed-loop pole of the sized loop {ntf.largest(poles):.4f}",
        f"  SQNR at -6 dBFS, {SQNR_CYCLES} cycles, mean of four phases: {sizing.sqnr_db[1]:.2f} dB sized,"
        f" {sizing.sqnr_db[0]:.2f} dB as synthesised",
        "",
        f"Noise budget in band, {settings.noise_target_db:g} dB below a {settings.noise_level_dbfs:g} dBFS tone,"
        f" {sizing.budgets[0].total_v2:.3e} V2",
        f"  {'corner':<10}{'temp C':>7}{'Rin+Rdac':>10}{'integ. 2':>10}{'OTA1 left':>11}{'OTA1 now':>10}{'OTA2 left':>11}{'kT/C1':>9}{'kT/C2':>9}",
    ]
    for entry in sizing.budgets:
        now = sizing.noise[entry.corner].rms_density * 1e9
        lines.append(
            f"  {entry.corner:<10}{entry.temp_c:7.0f}{entry.share(entry.resistors_v2):10.1%}{entry.share(entry.second_v2):10.1%}"
            f"{entry.ota1_left_nv:11.1f}{now:10.1f}{entry.ota2_left_nv:11.1f}{entry.share(entry.ktc1_v2):9.1%}"
            f"{entry.share(entry.ktc2_v2):9.1%}"
        )
    lines += [
        "  shares of the budget; OTA noise in nV/rtHz differential at the input, rms over the band;",
        "  kT/C over the OSR is shown for comparison and not added",
    ]
    tightest, margin = budget.least_margin(sizing.budgets, {name: found.rms_density for name, found in sizing.noise.items()})
    lines.append(f"  first OTA's least margin {margin:+.1f} nV/rtHz at {tightest.corner}")
    return "\n".join(lines)


def main(args):
    out = Path(args.out) if args.out else DESIGN
    design = load_design(path=DESIGN)
    if "ota" not in design:
        raise SpecError(f"{DESIGN}: no [ota] tables to carry over")
    sizing = size(design=design)
    print(report_text(sizing), flush=True)
    out.write_text(design_text(sizing, design["ota"]))
    print(f"  wrote {out}", flush=True)
    return 0
