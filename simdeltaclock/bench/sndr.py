"""Settings of the sndr bench"""

import math
import re

from simdeltaclock.config import SpecError, need, number

RECORD = "bits.txt"
FORMS = ("short", "long")
# place each sample three quarters into its period, between the rising edge and the falling edge that retimes the bit
SAMPLE_AT = 0.75
SOLVER = re.compile(r"(\s*[a-z]+=[\w.+-]+)+\s*")


def full_scale_v(modulator, design):
    """Differential peak of a 0 dBFS sine: (vrefp - vrefn) Rin / Rdac."""
    first = design["integrator1"]
    return (float(modulator["vrefp"]) - float(modulator["vrefn"])) * first["rin_ohm"] / first["rdac_ohm"]


def solver_field(settings, key, where):
    solver = need(settings, key, where)
    if not isinstance(solver, str) or not SOLVER.fullmatch(solver):
        raise SpecError(f"{where}: field '{key}' = {solver!r} is not ngspice options of the form name=value")
    return solver


def is_prime(value):
    return value >= 2 and not any(value % factor == 0 for factor in range(2, math.isqrt(value) + 1))


def form_settings(settings, form, where):
    """Record length, tone bin and phases of the short form (the sign-off's) or the long form."""
    if form not in FORMS:
        raise SpecError(f"{where}: unknown form '{form}' (known: {', '.join(FORMS)})")
    if form == "short":
        return {
            "cycles": number(settings, "cycles", where),
            "tone_bin": number(settings, "tone_bin", where),
            "phases_deg": [number(settings, "phase_deg", where)],
        }
    where = f"{where[:-1]}.long]"
    long = settings.get("long")
    if not isinstance(long, dict):
        raise SpecError(f"{where}: missing table")
    phases = need(long, "phases_deg", where)
    if not isinstance(phases, list) or not phases or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in phases):
        raise SpecError(f"{where}: field 'phases_deg' = {phases!r} is not a list of numbers")
    return {"cycles": number(long, "cycles", where), "tone_bin": number(long, "tone_bin", where), "phases_deg": [float(value) for value in phases]}


def plan(spec):
    """The bench's setting and the one of its single rerun: (name, maximum step in ns, solver options) each."""
    where = "design/spec.toml [benches.sndr]"
    settings = spec.get("benches", {}).get("sndr")
    if settings is None:
        raise SpecError(f"{where}: missing table")
    steps = [number(settings, key, where) for key in ("step_ns", "rerun_step_ns")]
    for key, step in zip(("step_ns", "rerun_step_ns"), steps):
        if not 0 < step <= 10:
            raise SpecError(f"{where}: field '{key}' = {step:g} is not a step between 0 and 10 ns")
    return [("bench", steps[0], solver_field(settings, "solver", where)), ("rerun", steps[1], solver_field(settings, "rerun_solver", where))]


def context(spec, design, form="short", phase_deg=None, level_dbfs=None):
    """Template variables of the sndr bench: its settings, the clock, the tone and the recorded window."""
    where = "design/spec.toml [benches.sndr]"
    settings = spec.get("benches", {}).get("sndr")
    if settings is None:
        raise SpecError(f"{where}: missing table")
    values = {key: number(settings, key, where) for key in ("level_dbfs", "settle_cycles", "step_ns", "clock_edge_ns")}
    chosen = form_settings(settings, form, where)
    cycles, tone_bin = int(chosen["cycles"]), int(chosen["tone_bin"])
    if cycles <= 0 or cycles & (cycles - 1):
        raise SpecError(f"{where}: field 'cycles' = {cycles} is not a power of two")
    if not is_prime(tone_bin):
        raise SpecError(f"{where}: field 'tone_bin' = {tone_bin} is not a prime")
    solver = solver_field(settings, "solver", where)
    modulator = spec["modulator"]
    fs_hz = float(modulator["fs_hz"])
    if tone_bin >= float(modulator["bw_hz"]) / fs_hz * cycles:
        raise SpecError(f"{where}: field 'tone_bin' = {tone_bin} is not in band")
    level = values["level_dbfs"] if level_dbfs is None else float(level_dbfs)
    phase = chosen["phases_deg"][0] if phase_deg is None else float(phase_deg)
    period = 1 / fs_hz
    edge = values["clock_edge_ns"] * 1e-9
    full_scale = full_scale_v(modulator, design)
    start = (values["settle_cycles"] + SAMPLE_AT) * period
    return {
        "sndr": {
            **settings, "solver": solver, "cycles": cycles, "tone_bin": tone_bin, "settle_cycles": int(values["settle_cycles"]),
            "level_dbfs": level, "form": form,
        },
        "clock": {"period_s": period, "edge_s": edge, "delay_s": period / 2 - edge / 2, "high_s": period / 2 - edge},
        "tone": {"amplitude_v": 0.5 * full_scale * 10 ** (level / 20), "frequency_hz": tone_bin * fs_hz / cycles, "phase_deg": phase},
        "record": {"start_s": start, "stop_s": start + (cycles - 1) * period, "file": RECORD},
        "full_scale_mv": 1e3 * full_scale,
    }
