"""Ideal ngspice model of the loop"""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock import netlist, spice
from simdeltaclock.config import ROOT
from simdeltaclock.loop.behave import RAMP_TONE, Run

STEP_NS = 3.0
EDGE_S = 1e-12
ADVANCE_S = 10e-12
SETTLE = 512
RECORD = "states.raw"
BUILD = ROOT / "build" / "ideal"


class Source(NamedTuple):
    kind: str
    amplitude: float = 0.0
    frequency_hz: float = 0.0
    phase: float = 0.0
    start_dbfs: float = 0.0
    slope_db_per_s: float = 0.0
    hold_s: float = 0.0


class Trace(NamedTuple):
    time_s: np.ndarray
    states: np.ndarray
    dac: np.ndarray


def delays(eld, fs_hz, edge=EDGE_S, advance=ADVANCE_S):
    """Delays of the clock phases from the early oscillator, in seconds."""
    return {
        "edge": edge,
        "advance": advance,
        "phase_deg": 360 * ((1 - eld + advance * fs_hz) % 1),
        # the strobe toggles on n Ts, the comparator clock follows the bridged decision
        "strobe": advance - 2 * edge,
        "sample": advance + 1.05 * edge,
        # every flop adds two edges, so the DAC and held bit start on (n + d) Ts and n Ts
        "retime": advance - 2 * edge,
        "resample": advance - 2 * edge,
    }


def currents(ct, a, k0):
    """Input of each integrator in units of fs, as B-source expressions."""
    terms = []
    for index in range(ct.order):
        parts = []
        if ct.b[index]:
            parts.append(f"{ct.b[index]:.15g} * v(u)")
        if a[index]:
            parts.append(f"{-a[index]:.15g} * v(dac)")
        if index > 0 and ct.c[index - 1]:
            parts.append(f"{ct.c[index - 1]:.15g} * v(x{index})")
        if index < ct.order - 1 and ct.g[index]:
            parts.append(f"{-ct.g[index]:.15g} * v(x{index + 2})")
        if index == ct.order - 1 and k0:
            parts.append(f"{k0 / (1 - ct.eld):.15g} * (v(held) - v(dac))")
        terms.append(" + ".join(parts) if parts else "0")
    return terms


def render(ct, fs_hz, cycles, source, folder, *, step_ns=STEP_NS, drive="loop", levels=(-1.0, 1.0), initial=1, a=None, k0=None,
           solver=""):
    """Write the deck for cycles clock periods into folder and return its path."""
    if not 0 < ct.eld < 1:
        raise ValueError(f"the ideal model retimes on the falling clock edge, so it needs 0 < eld < 1, not {ct.eld:g}")
    if not step_ns > 0:
        raise ValueError(f"step_ns = {step_ns!r} must be above 0")
    if not re.fullmatch(r"(\s*[a-z]+=[\w.+-]+)*\s*", solver):
        raise ValueError(f"solver = {solver!r} must be ngspice options of the form name=value")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    a = ct.a if a is None else np.asarray(a, dtype=float)
    k0 = ct.k0 if k0 is None else float(k0)
    comparator = f"{ct.c[-1]:.15g} * v(x{ct.order})" + (f" + {ct.b[-1]:.15g} * v(u)" if ct.b[-1] else "")
    template = netlist.environment().get_template("benches/ideal_loop.sp.j2")
    text = template.render(
        order=ct.order,
        currents=currents(ct, a, k0),
        comparator=comparator,
        eld=ct.eld,
        fs_hz=fs_hz,
        cycles=cycles,
        step_ns=step_ns,
        source=source,
        drive=drive,
        levels=levels,
        initial=initial,
        delay=delays(ct.eld, fs_hz),
        saved=[f"v(x{index + 1})" for index in range(ct.order)] + ["v(dac)"],
        record=RECORD,
        pi=math.pi,
        log10=math.log(10),
        solver=solver,
    )
    deck = folder / "ideal_loop.sp"
    deck.write_text(text)
    return deck


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path} is not a binary raw file")

    # read the counts and the names
    fields = {}
    names = []
    listing = False
    for line in data[:marker].decode("ascii", errors="replace").splitlines():
        if listing:
            words = line.split()
            if len(words) < 3:
                raise spice.SimulationError(f"{path}: unreadable variable line '{line}'")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        listing = key.strip() == "Variables"
    if fields.get("Flags") != "real":
        raise spice.SimulationError(f"{path}: flags '{fields.get('Flags')}', expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"{path}: no readable variable and point counts") from None
    if len(names) != count:
        raise spice.SimulationError(f"{path}: {len(names)} variable names for {count} variables")

    # take the values, one row per time point
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise spice.SimulationError(f"{path}: {values.size} values for {points} points of {count} variables")
    values = values.reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def simulate(ct, fs_hz, cycles, source, folder, **options):
    """Render and run one deck, and return its time points, states and DAC output."""
    deck = render(ct, fs_hz, cycles, source, folder, **options)
    result = spice.run(deck, Path(folder) / "run", expect=("points",))
    vectors = read_raw(result.log.parent / RECORD)

    # check the record against the log and the run length
    names = [f"v(x{index + 1})" for index in range(ct.order)] + ["v(dac)"]
    missing = [name for name in ["time", *names] if name not in vectors]
    if missing:
        raise spice.SimulationError(f"{RECORD} of {folder} lacks {', '.join(missing)}")
    stamps = vectors["time"]
    if stamps.size != int(result.figures["points"]):
        raise spice.SimulationError(f"{RECORD} holds {stamps.size} points, the log says {result.figures['points']:g}")
    stop = cycles / fs_hz
    if abs(stamps[-1] - stop) > 1e-6 / fs_hz or np.any(np.diff(stamps) <= 0):
        raise spice.SimulationError(f"{RECORD} of {folder} does not run in order up to {stop:g} s")
    states = np.column_stack([vectors[name] for name in names[:-1]])
    if not (np.all(np.isfinite(states)) and np.all(np.isfinite(vectors["v(dac)"]))):
        raise spice.SimulationError(f"{RECORD} of {folder} holds values that are not finite")
    return Trace(stamps, states, vectors["v(dac)"])


def per_cycle(trace, fs_hz, first, cycles):
    """Bits, states at the rising edges, and peak |state| within each cycle, from cycle first on."""
    period = 1.0 / fs_hz
    edges = (first + np.arange(cycles + 1)) * period

    # The DAC holds bit n from (n + d) Ts to (n + 1 + d) Ts, so it is read at (n + 1) Ts.
    dac = np.interp(edges[1:], trace.time_s, trace.dac)
    if np.any(np.abs(np.abs(dac) - 1) > 1e-9):
        raise spice.SimulationError("DAC output between its levels at a rising clock edge")
    bits = np.where(dac > 0, 1.0, -1.0)
    states = np.column_stack([np.interp(edges[:-1], trace.time_s, column) for column in trace.states.T])

    # take the largest |state| over the time points of each cycle, both edges included
    starts = np.searchsorted(trace.time_s, edges[:-1], side="left")
    stops = np.searchsorted(trace.time_s, edges[1:], side="right")
    magnitude = np.abs(trace.states)
    peaks = np.array([magnitude[start:stop].max(axis=0) for start, stop in zip(starts, stops)])
    return bits, states, np.maximum(peaks, np.abs(states))


def folder_for(name, folder):
    return Path(folder) if folder is not None else BUILD / name


def tone(ct, fs_hz, cycles, level_dbfs, tone_bin, *, settle=SETTLE, phase=0.0, step_ns=STEP_NS, folder=None, solver=""):
    """Run of cycles samples after settle cycles, for a sine of level_dbfs at tone_bin * fs / cycles.

    As in behave.tone, the phase is the tone's at t = 0, the start of the settling cycles.
    """
    frequency = tone_bin * fs_hz / cycles
    source = Source("tone", amplitude=10 ** (level_dbfs / 20), frequency_hz=frequency, phase=phase)
    label = "_" + re.sub(r"\W+", "_", solver.strip()) if solver.strip() else ""
    name = f"tone_{level_dbfs:g}dBFS_bin{tone_bin}_{cycles}_phase{phase:.4f}_{step_ns:g}ns{label}"
    trace = simulate(ct, fs_hz, settle + cycles, source, folder_for(name, folder), step_ns=step_ns, solver=solver)
    bits, states, peaks = per_cycle(trace, fs_hz, settle, cycles)
    return Run(bits, states, peaks, np.full(cycles, float(level_dbfs)), np.zeros(cycles))


def ramp(ct, fs_hz, cycles, *, start_dbfs=-8.0, stop_dbfs=0.0, tone_hz=None, phase=0.0, settle=SETTLE, step_ns=STEP_NS, folder=None):
    """Run whose sine rises linearly in dB from start_dbfs to stop_dbfs over cycles, held at start_dbfs while settling.

    behave.ramp holds the level over each cycle, while this level rises continuously through the same
    value at every rising edge.
    """
    frequency = fs_hz * RAMP_TONE if tone_hz is None else float(tone_hz)
    slope = (stop_dbfs - start_dbfs) * fs_hz / max(cycles - 1, 1)
    source = Source("ramp", frequency_hz=frequency, phase=phase, start_dbfs=start_dbfs, slope_db_per_s=slope, hold_s=settle / fs_hz)
    name = f"ramp_{start_dbfs:g}_{stop_dbfs:g}dBFS_{cycles}_phase{phase:.4f}_{step_ns:g}ns"
    trace = simulate(ct, fs_hz, settle + cycles, source, folder_for(name, folder), step_ns=step_ns)
    bits, states, peaks = per_cycle(trace, fs_hz, settle, cycles)
    return Run(bits, states, peaks, np.linspace(start_dbfs, stop_dbfs, cycles), np.zeros(cycles))


def pulse(ct, fs_hz, *, count=12, k0_only=False, step_ns=STEP_NS, folder=None, at=4):
    """Sampled loop filter response to one bit, samples 0 to count - 1, of the DAC and k0 paths or of k0 alone.

    The comparator takes a bit pattern in place of the loop, and the DAC levels are 0 and 1, so exactly one
    bit of 1 enters at rising edge at. The loop subtracts the DAC, so the response is minus the comparator input.
    """
    period = 1.0 / fs_hz
    rise, fall = (at - 0.25) * period, (at + 0.25) * period
    corners = [(0.0, 0.0), (rise, 0.0), (rise + EDGE_S, 1.0), (fall, 1.0), (fall + EDGE_S, 0.0)]
    drive = " ".join(f"{moment:.12e} {value:g}" for moment, value in corners)
    a = np.zeros(ct.order) if k0_only else ct.a
    name = f"pulse_{'k0' if k0_only else 'loop'}_{step_ns:g}ns"
    trace = simulate(
        ct, fs_hz, at + count, Source("none"), folder_for(name, folder),
        step_ns=step_ns, drive=drive, levels=(0.0, 1.0), initial=0, a=a,
    )
    edges = (at + np.arange(count)) * period
    return -ct.c[-1] * np.interp(edges, trace.time_s, trace.states[:, -1])
