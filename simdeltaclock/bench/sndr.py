"""Settings of the sndr bench"""

import math
import re

from simdeltaclock.config import SpecError, need, number

RECORD = "bits.txt"
# place each sample three quarters into its period, between the rising edge and the falling edge that retimes the bit
SAMPLE_AT = 0.75


def full_scale_v(modulator, design):
    """Differential peak of a 0 dBFS sine: (vrefp - vrefn) Rin / Rdac."""
    first = design["integrator1"]
    return (float(modulator["vrefp"]) - float(modulator["vrefn"])) * first["rin_ohm"] / first["rdac_ohm"]


def context(spec, design):
    """Template variables of the sndr bench: its settings, the clock, the tone and the recorded window."""
    where = "design/spec.toml [benches.sndr]"
    settings = spec.get("benches", {}).get("sndr")
    if settings is None:
        raise SpecError(f"{where}: missing table")
    values = {key: number(settings, key, where) for key in ("level_dbfs", "tone_bin", "settle_cycles", "cycles", "step_ns", "clock_edge_ns")}
    cycles, tone_bin = int(values["cycles"]), int(values["tone_bin"])
    if cycles <= 0 or cycles & (cycles - 1):
        raise SpecError(f"{where}: field 'cycles' = {cycles} is not a power of two")
    if tone_bin < 2 or any(tone_bin % factor == 0 for factor in range(2, math.isqrt(tone_bin) + 1)):
        raise SpecError(f"{where}: field 'tone_bin' = {tone_bin} is not a prime")
    solver = need(settings, "solver", where)
    if not isinstance(solver, str) or not re.fullmatch(r"(\s*[a-z]+=[\w.+-]+)+\s*", solver):
        raise SpecError(f"{where}: field 'solver' = {solver!r} is not ngspice options of the form name=value")
    modulator = spec["modulator"]
    fs_hz = float(modulator["fs_hz"])
    if tone_bin >= float(modulator["bw_hz"]) / fs_hz * cycles:
        raise SpecError(f"{where}: field 'tone_bin' = {tone_bin} is not in band")
    period = 1 / fs_hz
    edge = values["clock_edge_ns"] * 1e-9
    full_scale = full_scale_v(modulator, design)
    start = (values["settle_cycles"] + SAMPLE_AT) * period
    return {
        "sndr": {**settings, "cycles": cycles, "tone_bin": tone_bin, "settle_cycles": int(values["settle_cycles"])},
        "clock": {"period_s": period, "edge_s": edge, "delay_s": period / 2 - edge / 2, "high_s": period / 2 - edge},
        "tone": {"amplitude_v": 0.5 * full_scale * 10 ** (values["level_dbfs"] / 20), "frequency_hz": tone_bin * fs_hz / cycles},
        "record": {"start_s": start, "stop_s": start + (cycles - 1) * period, "file": RECORD},
        "full_scale_mv": 1e3 * full_scale,
    }
