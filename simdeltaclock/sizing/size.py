"""Integrator sizing"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock import spice
from simdeltaclock.bench import fft
from simdeltaclock.config import ROOT, SpecError, load_design, load_spec, need, number, read_toml
from simdeltaclock.loop import behave, ct, ntf, report
from simdeltaclock.loop import ota as loop_ota
from simdeltaclock.sizing import budget, integrators, linear_range, logic, ota, ota_noise, passives, scaling

DESIGN = ROOT / "design" / "modulator.toml"
SPEC = ROOT / "design" / "spec.toml"
RUNS = ROOT / "build" / "runs" / "size"
ITERATIONS = 10
SQNR_CYCLES = 32768
SQNR_BIN = 51
HEADER = (
    "# Written by simdeltaclock size from design/spec.toml. Change the specification and run it again.\n"
    "# Widths are the total of all fingers, in um.\n"
)
OTAS = ("ota1", "ota2")
NULLING_LENGTHS_UM = (2.0, 8.0)
TRANSISTOR_BUDGET = 130
CORNER_CYCLES = 32768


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
    otas: dict
    tables: dict
    mapped: ct.Ct
    corner_sndr: dict
    ideal_sndr: dict
    fault: object
    fs_hz: float
    range_load_ohm: float
    dc_gain_min_db: float
    logic: dict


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


def swing_range(spec):
    """Differential DAC swing vrefp - vrefn, which is the full scale while Rin = Rdac."""
    modulator = spec["modulator"]
    swing = number(modulator, "vrefp", "[modulator]") - number(modulator, "vrefn", "[modulator]")
    if swing <= 0:
        raise SpecError("design/spec.toml [modulator]: vrefp must lie above vrefn")
    return swing


def scale_at(spec, loop, design, values, folder, share):
    """Linear range of each OTA with its own load, and the scaling against them at every corner."""
    names = list(values)
    ranges = {cell: linear_range.measure(names, folder=Path(folder) / cell, spec=spec, design=design, cell=cell) for cell in OTAS}

    # the first integrator has the first OTA, and every later one an OTA like the second
    corners = {
        name: scaling.Corner(values[name].rc_ratio, (ranges["ota1"][name].range_v,) + (ranges["ota2"][name].range_v,) * (loop.order - 1))
        for name in names
    }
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
    first = design["integrator1"]
    loaded = {**design, "integrator1": {**first, "rnext_ohm": first.get("range_load_ohm", first["rnext_ohm"])}}
    ranges, scaled = scale_at(spec, loop, loaded, values, Path(folder) / "range", settings.swing_share)
    return loop, scaled, values, ranges


def scaled_mismatch(loop, target):
    """Largest difference between the sampled pulse response and 1/NTF - 1, relative to its largest sample."""
    wanted = ntf.loop_filter_impulse(target, ct.CHECK)
    return float(np.max(np.abs(ct.pulse_response(loop) - wanted)) / np.max(np.abs(wanted)))


def scaled_table(built, result):
    """Scale factors, swing at every corner and the RC values of the scaled loop.

    built is the loop report's build of the specification, and result what loop_scaling returns.
    """
    loop, states, _, _ = result
    scaled = scaling.scale_states(loop, states.factors)
    settings = built.settings
    lines = [
        "",
        f"Scaled loop, each integrator's peak held at {states.share:.0%} of the OTA's linear range at every corner",
        f"  swing of a {scaling.LEVEL_DBFS:g} dBFS tone over {scaling.CYCLES} cycles, bins"
        f" {', '.join(map(str, scaling.TONE_BINS))} and {scaling.PHASES} phases, at each corner's own RC",
        *scaling.table(states, loop.order),
        f"  sampled pulse response      equals 1/NTF - 1 within {scaled_mismatch(scaled, built.ntf):.1e} over {ct.CHECK} samples",
        "",
        f"RC values of the scaled loop, R = {settings.rin_ohm / 1e3:g} kOhm on the first path into each integrator",
        f"  {'integrator':<12}{'path':<22}{'coefficient':>12}{'RC ns':>12}{'R kOhm':>12}{'C fF':>12}",
    ]
    for row in ct.components(scaled, settings.fs_hz, settings.rin_ohm):
        lines.append(
            f"  {row.integrator:<12}{row.path:<22}{row.coefficient:12.5f}{row.rc_s * 1e9:12.3f}"
            f"{row.r_ohm / 1e3:12.3f}{row.c_f * 1e15:12.2f}"
        )
    return "\n".join(lines)


def loop_section(spec, spec_path, built):
    """The scaled loop as the loop command prints it, or the reason there is none."""
    try:
        return scaled_table(built, loop_scaling(spec, spec_path))
    except scaling.Unstable as error:
        return f"Scaled loop: none, {error}"


def ota_corners(values, limits=spice.LIMITS):
    """The corners of the limits file with the capacitor and resistor ratios of each, for the OTA sizing."""
    found = []
    for entry in read_toml(limits).get("corner", []):
        value = values[entry["name"]]
        found.append(ota.Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                value.capacitance_ratio, value.resistance_ratio))
    return found


def parallel(*resistors):
    return 1 / sum(1 / value for value in resistors)


def ota_loads(design):
    """What each OTA drives, from the integrator tables of the design."""
    first, second = design["integrator1"], design["integrator2"]
    return {
        "ota1": ota.Load(first["c1_pf"] * 1e-12, first["load_pf"] * 1e-12, first["rnext_ohm"],
                         parallel(first["rin_ohm"], first["rdac_ohm"])),
        "ota2": ota.Load(second["c2_pf"] * 1e-12, second["load_pf"] * 1e-12, None,
                         parallel(second["rc_ohm"], second["rdac_ohm"], second["rk0_ohm"], second["rk0_ohm"])),
    }


def nulling_points(width_um, folder):
    """(length um, ohm) of two rppd at the nulling resistor's width, at tt."""
    points = []
    for length in NULLING_LENGTHS_UM:
        measured = passives.measure(["tt"], width_um, length, folder=Path(folder) / f"nulling_{length:g}")
        points.append((length, measured["tt"].resistance_ohm))
    return points


def size_otas(spec, design, corners, known=None):
    """Both OTAs for the loads of the design, with their design tables.

    known maps the arguments of earlier calls to their OTAs, which are taken again for the same arguments.
    """
    modulator = spec["modulator"]
    limits = modulator["ota"]
    ibias_a = float(modulator["ibias_ua"]) * 1e-6
    loads = ota_loads(design)
    requests = []
    for name in OTAS:
        settings = ota.read_settings(spec, name)
        required = max(settings.gbw_hz, float(limits["gbw_min_over_fs"]) * float(modulator["fs_hz"]))
        print(f"size: {name} for {required / 1e6:.1f} MHz at its slowest corner", flush=True)
        requests.append((
            name, settings, corners, loads[name], required, float(limits["dc_gain_min_db"]),
            float(limits["headroom_min_mv"]) * 1e-3, float(modulator["vcm"]), ibias_a,
        ))

    # size both at once, unless an earlier pass had the same loads
    key = repr(requests)
    known = {} if known is None else known
    if key not in known:
        known[key] = dict(zip(OTAS, ota.size_each(requests)))
    return known[key]


def ota_tables(sized, spec, points):
    """Design tables of both sized OTAs, the nulling resistor's length from the measured rppd."""
    tables = {}
    for name, entry in sized.items():
        settings = ota.read_settings(spec, name)
        short, long = points[settings.nulling_w_um]
        length = ota.nulling_length(entry.rz_ohm, short, long)
        tables[name] = ota.tables(entry, float(spec["modulator"]["ibias_ua"]), length, settings)
    return tables


def response(sized):
    """Each OTA's GBW in the loop at the geometric middle of its corners."""
    middles = []
    for name in OTAS:
        speeds = [point.gbw_hz for point in sized[name].points]
        middles.append(math.sqrt(min(speeds) * max(speeds)))
    return tuple(middles)


def differences(old, new):
    """Lines of the design tables that differ, as text."""
    before, after = toml_tables(old).splitlines(), toml_tables(new).splitlines()
    changed = [f"{first} -> {second}" for first, second in zip(before, after) if first != second]
    if len(before) != len(after):
        changed.append(f"{len(before)} lines -> {len(after)} lines")
    return changed


def corner_table(sized, values):
    """{corner: (rc_scale, gbw1, gbw2, dc_gain1, dc_gain2)} from the predicted OTAs."""
    table = {}
    for index, point in enumerate(sized["ota1"].points):
        other = sized["ota2"].points[index]
        table[point.corner] = (values[point.corner].rc_ratio, point.gbw_hz, other.gbw_hz,
                               10 ** (point.dc_gain_db / 20), 10 ** (other.dc_gain_db / 20))
    return table


def size(spec=None, design=None, folder=RUNS, spec_path=SPEC):
    """Both OTAs from the gm/ID tables, the loop scaled against their range and mapped with their response, and
    every R and C from the noise budget at every corner, repeated until the design file stops changing."""
    spec = spec or load_spec(spec_path)
    design = design or load_design(path=DESIGN)
    settings = read_settings(spec)
    modulator = spec["modulator"]
    if modulator.get("order") != 2:
        raise SpecError(f"{spec_path} [modulator]: the sizing covers order 2, not {modulator.get('order')!r}")
    fs_hz, bw_hz = float(modulator["fs_hz"]), float(modulator["bw_hz"])
    loop = report.build(spec, spec_path).loops[modulator["stf"]]
    folder = Path(folder)

    # corner values of the unit resistor and the capacitor, and of the nulling rppd
    print("size: rppd and cap_cmim at every corner", flush=True)
    temperatures = corner_temperatures()
    values = passives.measure(
        list(temperatures), settings.resistor_w_um, settings.resistor_l_um, folder=folder / "passives"
    )
    unit_ohm = values["tt"].resistance_ohm
    widths = {ota.read_settings(spec, name).nulling_w_um for name in OTAS}
    points = {width: nulling_points(width, folder / f"rppd_{width:g}") for width in widths}
    corners = ota_corners(values)

    # Rin = Rdac from the resistor share of the budget
    full_scale_v = swing_range(spec)
    total_v2 = budget.target_v2(full_scale_v, settings.noise_level_dbfs, settings.noise_target_db)
    resistor_corners = {name: (temperatures[name], values[name].resistance_ratio) for name in temperatures}
    units, resistor_corner = budget.largest_units(unit_ohm, resistor_corners, total_v2, bw_hz, settings.resistor_noise_share)
    print(f"size: Rin = Rdac = {units} units of {unit_ohm:.1f} ohm, set at {resistor_corner}", flush=True)

    # OTAs for the design file's loads, then range, scaling, mapping and integrators until they settle, and again
    # until the OTAs stop changing
    # The coupling resistor loads the first OTA, so its range depends on it, and the range sets the resistor
    # through the scaling. In whole units the two can flip between neighbours for ever, so the range is taken with
    # the smallest coupling resistor met so far, which only falls and so settles. The design file keeps it.
    current = {name: design[name] for name in ("integrator1", "integrator2")}
    range_load = stored(float(current["integrator1"].get("range_load_ohm", current["integrator1"]["rnext_ohm"])))
    previous = None
    known = {}
    for outer in range(1, ITERATIONS + 1):
        print(f"size: OTAs, pass {outer}", flush=True)
        sized_otas = size_otas(spec, current, corners, known)
        tables = ota_tables(sized_otas, spec, points)
        middles = response(sized_otas)
        for iteration in range(1, ITERATIONS + 1):
            range_load = min(range_load, stored(current["integrator1"]["rnext_ohm"]))
            print(f"size: integrators, pass {iteration}, range with {range_load / 1e3:.3f} kOhm", flush=True)
            trial = {**design, **current, **tables}
            loaded = {**trial, "integrator1": {**trial["integrator1"], "rnext_ohm": range_load}}
            ranges, scaled_states = scale_at(spec, loop, loaded, values, folder / f"range{outer}_{iteration}", settings.swing_share)
            scaled = scaling.scale_states(loop, scaled_states.factors)
            mapped = loop_ota.compensate(scaled, fs_hz, middles, None)
            sized = integrators.size(mapped, fs_hz, unit_ohm, units)
            following = integrator_tables(sized, settings, scaled_states.factors, range_load)
            changed = differences(current, following)
            if not changed:
                break
            print(f"size: integrators changed {'; '.join(changed)}", flush=True)
            current = following
        else:
            raise ArithmeticError(f"the integrators still changed after {ITERATIONS} passes")
        if previous is not None and not differences(previous, tables):
            break
        previous = tables
    else:
        raise ArithmeticError(f"the OTAs still changed after {ITERATIONS} passes")
    if sized[0].value("rin").units != sized[0].value("rdac").units:
        raise ArithmeticError("Rin and Rdac differ, so the full scale is not vrefp - vrefn")

    # noise of the first OTA, measured and predicted
    print("size: in-band noise of the first OTA at every corner", flush=True)
    noise = ota_noise.measure(list(temperatures), folder=folder / "ota_noise", spec=spec, design=trial, cell="ota1")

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
    predicted = {point.corner: point.noise_v for point in sized_otas["ota1"].points}
    over = [entry.corner for entry in budgets if 1e9 * predicted[entry.corner] > entry.ota1_left_nv]
    if over:
        raise ArithmeticError(f"the first OTA's predicted noise is over its budget at {', '.join(over)}")

    # the loop as built, and its SNDR at every corner with the OTAs as predicted
    built = integrators.realised(mapped, sized, fs_hz)
    sqnr_db = tuple(mean_sqnr(candidate, fs_hz, bw_hz) for candidate in (loop, built))
    print("size: behavioural SNDR at every corner, with each OTA's tail at a quarter", flush=True)
    table = corner_table(sized_otas, values)
    fault = quarter_tails(spec, sized_otas, corners, trial, built, table, budgets, sized, full_scale_v, settings)
    corner_sndr = {corner: fault[0].table[1, corner].normal_db for corner in table}
    print("size: behavioural SQNR of the ideal loop at every corner", flush=True)
    cases = [(scaled, entry[0], None, None) for entry in table.values()]
    ideal_sndr = dict(zip(table, loop_ota.sndrs(cases, fs_hz, bw_hz, cycles=CORNER_CYCLES)))

    # comparator, flip-flops, clock buffer, DAC drivers and bias mirror, the drivers for the lowest rppd
    print("size: comparator, flip-flops, DAC drivers and bias by rule", flush=True)
    lowest = min(value.resistance_ratio for value in values.values())
    cells = logic.size(spec, {**design, **current, **tables}, lowest, folder=folder / "logic")
    return Sizing(
        settings, loop, scaled, built, values, ranges, noise, scaled_states, unit_ohm, units,
        resistor_corner, sized, budgets, full_scale_v, iteration, sqnr_db, sized_otas, tables, mapped,
        corner_sndr, ideal_sndr, fault, fs_hz, range_load, float(modulator["ota"]["dc_gain_min_db"]), cells,
    )


def noise_db(budget_entry, density_v, first, signal_v2, bw_hz):
    """In-band thermal noise against the tone, in dB, with the first OTA at density_v rms over the band."""
    noise_gain = 1 + first.value("rin").ohm / first.value("rdac").ohm
    others = budget_entry.input_v2 + budget_entry.dac_v2 + budget_entry.second_v2
    return 10 * math.log10((others + (noise_gain * density_v) ** 2 * bw_hz) / signal_v2)


def quarter_tails(spec, sized_otas, corners, design, built, table, budgets, sized, full_scale_v, settings):
    """Each OTA with its tail cut to a quarter of its width, as predicted, and the behavioural SNDR of each case."""
    modulator = spec["modulator"]
    loads = ota_loads(design)
    ibias_a = float(modulator["ibias_ua"]) * 1e-6
    cut = {}
    for name in OTAS:
        entry = sized_otas[name]
        devices = dict(entry.devices)
        devices["tail"] = devices["tail"]._replace(finger_um=devices["tail"].finger_um / 4)
        points = ota.predict(corners, float(modulator["vcm"]), ibias_a, devices, loads[name], ota.read_settings(spec, name),
                             entry.miller_f, entry.rz_ohm)
        cut[name] = {point.corner: point for point in points}

    # faulty OTAs, and the thermal noise with and without the first OTA's quarter tail
    quarter = {
        corner: (cut["ota1"][corner].gbw_hz, cut["ota2"][corner].gbw_hz,
                 10 ** (cut["ota1"][corner].dc_gain_db / 20), 10 ** (cut["ota2"][corner].dc_gain_db / 20))
        for corner in table
    }
    signal_v2 = (full_scale_v * 10 ** (settings.noise_level_dbfs / 20)) ** 2 / 2
    bw_hz = float(modulator["bw_hz"])
    sound = {point.corner: point.noise_v for point in sized_otas["ota1"].points}
    normal_db = {entry.corner: noise_db(entry, sound[entry.corner], sized[0], signal_v2, bw_hz) for entry in budgets}
    quarter_db = {entry.corner: noise_db(entry, cut["ota1"][entry.corner].noise_v, sized[0], signal_v2, bw_hz) for entry in budgets}
    fault = loop_ota.quarter_tail(built, float(modulator["fs_hz"]), bw_hz, table, quarter, normal_db, quarter_db, cycles=CORNER_CYCLES)
    return fault, cut, normal_db, quarter_db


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


def integrator_tables(sized, settings, factors, range_load_ohm):
    """Both integrators' tables of the design file."""
    first, second = sized[0], sized[1]
    return {
        "integrator1": {
            "scale": float(factors[0]),
            "rin_units": first.value("rin").units,
            "rin_ohm": first.value("rin").ohm,
            "rdac_units": first.value("rdac").units,
            "rdac_ohm": first.value("rdac").ohm,
            "c1_pf": first.capacitor_f * 1e12,
            "c1_side_um": first.side_um,
            "load_pf": settings.wiring_pf,
            "rnext_ohm": second.value("rc").ohm,
            "range_load_ohm": range_load_ohm,
        },
        "integrator2": {
            "scale": float(factors[1]),
            "rc_units": second.value("rc").units,
            "rc_ohm": second.value("rc").ohm,
            "rdac_units": second.value("rdac").units,
            "rdac_ohm": second.value("rdac").ohm,
            "rk0_units": second.value("rk0").units,
            "rk0_ohm": second.value("rk0").ohm,
            "c2_pf": second.capacitor_f * 1e12,
            "c2_side_um": second.side_um,
            "load_pf": settings.wiring_pf,
        },
    }


def design_tables(sizing):
    """The design file's tables: both OTAs, the resistor unit and both integrators."""
    resistor = {"w_um": sizing.settings.resistor_w_um, "l_um": sizing.settings.resistor_l_um, "ohm": sizing.unit_ohm}
    tables = integrator_tables(sizing.integrators, sizing.settings, sizing.scaling.factors, sizing.range_load_ohm)
    return {**sizing.tables, "resistor": resistor, **tables, **sizing.logic}


def design_text(sizing):
    return HEADER + "\n" + toml_tables(design_tables(sizing))


def ota_report(sizing):
    """Devices, predicted figures and transistor counts of both OTAs."""
    lines = []
    for name in OTAS:
        entry, table = sizing.otas[name], sizing.tables[name]
        lines += [
            "",
            f"{name}: pair at gm/ID {entry.pair_gm_id:g} at tt, Cc {entry.miller_f * 1e12:.3f} pF, Rz {entry.rz_ohm / 1e3:.2f} kOhm,"
            f" {ota.transistors(table)} transistors extracted",
            f"  {'device':<12}{'fingers':>8}{'finger um':>11}{'W um':>8}{'L um':>7}",
        ]
        for key, device in entry.devices.items():
            lines.append(f"  {key:<12}{device.fingers:8d}{device.finger_um:11.2f}{device.w:8.2f}{device.l:7.2f}")
        lines += [
            f"  {'corner':<10}{'gm1 uS':>8}{'GBW MHz':>9}{'bare':>7}{'PM deg':>8}{'bare':>7}{'CM PM':>7}{'gain dB':>9}"
            f"{'tail mV':>9}{'noise nV':>10}{'I uA':>8}",
        ]
        for point in entry.points:
            lines.append(
                f"  {point.corner:<10}{point.gm1 * 1e6:8.1f}{point.gbw_hz / 1e6:9.1f}{point.bare_gbw_hz / 1e6:7.1f}"
                f"{point.phase_margin_deg:8.1f}{point.bare_phase_margin_deg:7.1f}{point.cm_phase_margin_deg:7.1f}"
                f"{point.dc_gain_db:9.1f}{point.tail_margin_v * 1e3:9.0f}{point.noise_v * 1e9:10.1f}{point.current_a * 1e6:8.1f}"
            )
        slowest = min(entry.points, key=lambda point: point.gbw_hz)
        weakest = min(entry.points, key=lambda point: point.dc_gain_db)
        lines.append(
            f"  needs {entry.required_hz / 1e6:.1f} MHz in the loop at its slowest corner, has {slowest.gbw_hz / 1e6:.1f} MHz"
            f" at {slowest.corner} ({slowest.gbw_hz / entry.required_hz - 1:+.0%});"
            f" needs {sizing.dc_gain_min_db:g} dB of DC gain, has {weakest.dc_gain_db:.1f} dB at {weakest.corner}"
        )
    hot = {name: {point.corner: point.current_a for point in sizing.otas[name].points} for name in OTAS}
    total = {corner: sum(hot[name][corner] for name in OTAS) for corner in hot["ota1"]}
    worst = max(total, key=total.get)
    count = sum(ota.transistors(sizing.tables[name]) for name in OTAS)
    lines += [
        "",
        f"Both OTAs draw {total['tt'] * 1e6:.1f} uA at tt and at most {total[worst] * 1e6:.1f} uA at {worst}, ibias pins included",
        f"They extract to {count} transistors, which leaves {TRANSISTOR_BUDGET - count} of the modulator's {TRANSISTOR_BUDGET}"
        " for the cells that are not sized yet",
    ]
    return lines


def loop_report(sizing):
    """The mapping with the OTAs' response, and the SNDR that the OTAs leave at every corner."""
    middles = response(sizing.otas)
    mapped = sizing.mapped
    lines = [
        "",
        f"Mapping with each OTA's closed-loop response at the middle of its corners, {middles[0] / 1e6:.1f} and"
        f" {middles[1] / 1e6:.1f} MHz",
        f"  a {mapped.a[0]:.5f} {mapped.a[1]:.5f} against {sizing.scaled.a[0]:.5f} {sizing.scaled.a[1]:.5f},"
        f" k0 {mapped.k0:.5f} against {sizing.scaled.k0:.5f}, pulse response within {mapped.mismatch:.1e} of 1/NTF - 1",
        f"  SNDR at -6 dBFS, {CORNER_CYCLES} cycles, four phases, with thermal noise; ideal is the loop with ideal OTAs and no noise",
        f"  {'corner':<10}{'RC':>8}{'GBW1 MHz':>10}{'GBW2 MHz':>10}{'SNDR dB':>9}{'ideal dB':>10}{'OTA1/4 dB':>11}{'OTA2/4 dB':>11}",
    ]
    fault = sizing.fault[0]
    for corner, entry in corner_table(sizing.otas, sizing.passives).items():
        lines.append(
            f"  {corner:<10}{entry[0] - 1:+8.1%}{entry[1] / 1e6:10.1f}{entry[2] / 1e6:10.1f}{sizing.corner_sndr[corner]:9.2f}"
            f"{sizing.ideal_sndr[corner]:10.2f}{fault.table[1, corner].faulty_db:11.2f}{fault.table[2, corner].faulty_db:11.2f}"
        )
    lines.append(f"  a quarter tail costs most in ota{fault.ota}, {fault.cost_db:.2f} dB at {fault.corner}")
    return lines


def report_text(sizing):
    """The sizing report: corners, swing, values, the noise budget and both OTAs."""
    settings = sizing.settings
    lines = [
        "Corners: unit rppd segment, cap_cmim and each OTA's linear range",
        f"  {'corner':<10}{'unit ohm':>10}{'R':>8}{'C':>8}{'RC':>8}{'ota1 V':>9}{'gain':>7}{'ota2 V':>9}{'gain':>7}",
    ]
    for name, value in sizing.passives.items():
        first, second = sizing.ranges["ota1"][name], sizing.ranges["ota2"][name]
        lines.append(
            f"  {name:<10}{value.resistance_ohm:10.1f}{value.resistance_ratio - 1:+8.1%}{value.capacitance_ratio - 1:+8.1%}"
            f"{value.rc_ratio - 1:+8.1%}{first.range_v:9.3f}{first.gain:7.0f}{second.range_v:9.3f}{second.gain:7.0f}"
        )
    lines += [
        "",
        f"Swing of a {scaling.LEVEL_DBFS:g} dBFS tone, {scaling.CYCLES} cycles, bins {', '.join(map(str, scaling.TONE_BINS))},"
        f" {scaling.PHASES} phases, against {settings.swing_share:.0%} of each range",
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
    middles = response(sizing.otas)
    poles = loop_ota.closed_loop_poles(sizing.built, sizing.fs_hz, middles, None)
    lines += [
        f"  largest closed-loop pole of the sized loop with the OTAs at their middle GBW {ntf.largest(poles):.4f}",
        f"  SQNR at -6 dBFS, {SQNR_CYCLES} cycles, mean of four phases, ideal OTAs: {sizing.sqnr_db[1]:.2f} dB sized,"
        f" {sizing.sqnr_db[0]:.2f} dB as synthesised",
        "",
        f"Noise budget in band, {settings.noise_target_db:g} dB below a {settings.noise_level_dbfs:g} dBFS tone,"
        f" {sizing.budgets[0].total_v2:.3e} V2",
        f"  {'corner':<10}{'temp C':>7}{'Rin+Rdac':>10}{'integ. 2':>10}{'OTA1 left':>11}{'OTA1 now':>10}{'predicted':>11}{'OTA2 left':>11}{'kT/C1':>9}{'kT/C2':>9}",
    ]
    predicted = {point.corner: point.noise_v for point in sizing.otas["ota1"].points}
    for entry in sizing.budgets:
        now = sizing.noise[entry.corner].rms_density * 1e9
        lines.append(
            f"  {entry.corner:<10}{entry.temp_c:7.0f}{entry.share(entry.resistors_v2):10.1%}{entry.share(entry.second_v2):10.1%}"
            f"{entry.ota1_left_nv:11.1f}{now:10.1f}{predicted[entry.corner] * 1e9:11.1f}{entry.ota2_left_nv:11.1f}"
            f"{entry.share(entry.ktc1_v2):9.1%}{entry.share(entry.ktc2_v2):9.1%}"
        )
    lines += [
        "  shares of the budget; OTA noise in nV/rtHz differential at the input, rms over the band, now from .noise,"
        " predicted from the tables;",
        "  kT/C over the OSR is shown for comparison and not added",
    ]
    tightest, margin = budget.least_margin(sizing.budgets, {name: found.rms_density for name, found in sizing.noise.items()})
    lines.append(f"  first OTA's least margin {margin:+.1f} nV/rtHz at {tightest.corner}")
    lines += ota_report(sizing)
    lines += loop_report(sizing)
    return "\n".join(lines)


def main(args):
    out = Path(args.out) if args.out else DESIGN
    design = load_design(path=DESIGN)
    missing = [name for name in ("integrator1", "integrator2") if name not in design]
    if missing:
        raise SpecError(f"{DESIGN}: no [{missing[0]}] table to start from")
    sizing = size(design=design)
    print(report_text(sizing), flush=True)
    out.write_text(design_text(sizing))
    print(f"  wrote {out}", flush=True)
    return 0
