"""Behavioural CT loop"""

import math
import operator
from typing import NamedTuple

import numpy as np
from scipy import linalg

from simdeltaclock.loop.cifb import structure

SUBSTEPS = 8
RAMP_TONE = 1 / 640
SERIES_TERMS = 12
SERIES_REACH = 0.1


class Run(NamedTuple):
    bits: np.ndarray
    states: np.ndarray
    peaks: np.ndarray
    level_dbfs: np.ndarray
    edges_s: np.ndarray


class Model(NamedTuple):
    system: np.ndarray
    signal: np.ndarray
    dac: np.ndarray
    direct: np.ndarray
    k0_height: float
    order: int
    output_gain: float
    feedthrough: float


def scaled(ct, rc_scale=1.0):
    """The loop with every RC path divided by rc_scale, the comparator's own gains kept."""
    scale = float(rc_scale)
    return ct._replace(
        a=np.asarray(ct.a, dtype=float) / scale,
        b=np.append(np.asarray(ct.b[:-1], dtype=float) / scale, ct.b[-1]),
        c=np.append(np.asarray(ct.c[:-1], dtype=float) / scale, ct.c[-1]),
        g=np.asarray(ct.g, dtype=float) / scale,
        k0=ct.k0 / scale,
    )


def per_integrator(value, order, name):
    """One entry per integrator from None, one positive number or a sequence of order entries, each None or a number."""
    entries = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value] * order
    if len(entries) != order:
        raise ValueError(f"{name} = {value!r} must hold one entry per integrator, {order} in all")
    for entry in entries:
        if entry is None:
            continue
        if isinstance(entry, (bool, np.bool_)) or not isinstance(entry, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} = {value!r} must be numbers above 0, or None for an ideal integrator")
        if not (math.isfinite(entry) and entry > 0):
            raise ValueError(f"{name} = {value!r} must be finite and above 0, or None for an ideal integrator")
    return [None if entry is None else float(entry) for entry in entries]


def loads(loop):
    """Sum of the path coefficients into each integrator, both k0 resistors included."""
    coupling = structure(loop.c, loop.g)
    load = np.abs(coupling).sum(axis=1) + np.abs(loop.b[:-1]) + np.abs(loop.a)
    load[-1] += 2 * abs(loop.k0_weight)
    return load


def entry_rows(order, gbw_hz):
    """Row of the state equations that takes the inputs of each integrator.

    An integrator with a finite GBW gets a second state ahead of its output pole, placed after the order outputs, and
    its inputs go there. An ideal one takes them on its output row.
    """
    rows, extra = [], order
    for index, unity in enumerate(per_integrator(gbw_hz, order, "gbw_hz")):
        if unity is None:
            rows.append(index)
        else:
            rows.append(extra)
            extra += 1
    return rows


def model(ct, fs_hz, rc_scale=1.0, dc_gain=None, gbw_hz=None):
    """State equations of the loop in units of Ts, for a unit DAC level and a unit k0 level.

    Each integrator follows eq. III.13 (leak 1 / A0) and eq. III.14 (gain GBW / (GBW + 1/RC) and a pole at GBW + 1/RC)
    of Wideband Analog-to-Digital Converter Design for Power Amplifiers Linearization, section III.2.1. Its 1/RC is taken
    as the sum of the coefficients of every path into it, because every resistor loads the virtual ground. dc_gain and
    gbw_hz take None, one value for every integrator or one entry per integrator. The first order states are always the
    integrator outputs.
    """
    loop = scaled(ct, rc_scale)
    order = loop.order
    a, b, g = loop.a, loop.b[:-1], loop.g
    height = loop.k0_weight
    coupling = structure(loop.c, g)
    gains = per_integrator(dc_gain, order, "dc_gain")
    unities = per_integrator(gbw_hz, order, "gbw_hz")

    # leak of each integrator from its load
    load = loads(loop)
    leak = np.array([0.0 if gain is None else load[index] / gain for index, gain in enumerate(gains)])
    direct = np.zeros(order)
    direct[-1] = -1.0

    # outputs first, then an ideal lossy integrator ahead of each finite output pole
    rows = entry_rows(order, gbw_hz)
    size = order + sum(unity is not None for unity in unities)
    system = np.zeros((size, size))
    signal, dac, direct_column = np.zeros(size), np.zeros(size), np.zeros(size)
    for index, row in enumerate(rows):
        system[row, :order] = coupling[index]
        system[row, row] -= leak[index]
        if row != index:
            unity = 2 * math.pi * unities[index] / float(fs_hz)
            pole = unity + load[index]
            system[index, index] = -pole
            system[index, row] = pole * (unity / (unity + load[index]))
        signal[row], dac[row], direct_column[row] = b[index], -a[index], direct[index]
    return Model(system, signal, dac, direct_column, height, order, float(loop.c[-1]), float(loop.b[-1]))


def augmented(loop, omega):
    """State matrix with the tone generator (amplitude times sin and cos) and the held DAC and k0 levels appended."""
    size = len(loop.system)
    matrix = np.zeros((size + 4, size + 4))
    matrix[:size, :size] = loop.system
    matrix[:size, size] = loop.signal
    matrix[:size, size + 2] = loop.dac
    matrix[:size, size + 3] = loop.direct
    matrix[size, size + 1] = omega
    matrix[size + 1, size] = -omega
    return matrix


def propagators(matrix, durations):
    durations = np.asarray(durations, dtype=float)
    return linalg.expm(matrix * durations[..., None, None])


def shifted(matrix, duration, shifts):
    """expm(matrix (duration + shift)) for every shift, by a power series around expm(matrix duration).

    A batched expm of one matrix per cycle costs seconds, while a jitter shift is a few thousandths of Ts, where
    SERIES_TERMS terms of the series are exact to rounding.
    """
    shifts = np.asarray(shifts, dtype=float)
    if np.abs(shifts).max(initial=0.0) * np.abs(matrix).sum(axis=1).max() > SERIES_REACH:
        return propagators(matrix, duration + shifts)
    powers = [np.eye(len(matrix))]
    for _ in range(1, SERIES_TERMS):
        powers.append(powers[-1] @ matrix)
    weights = np.column_stack([shifts**k / math.factorial(k) for k in range(SERIES_TERMS)])
    return propagators(matrix, duration) @ np.tensordot(weights, np.array(powers), axes=1)


def cycle_maps(first, second, size, height):
    """z(n + 1) = step z(n) + drive o(n) + previous y(n - 1) + present y(n), from the two interval propagators."""
    states, tone, level, direct = slice(0, size), slice(size, size + 2), size + 2, size + 3
    step = second[..., states, states] @ first[..., states, states]
    drive = second[..., states, states] @ first[..., states, tone] + second[..., states, tone] @ first[..., tone, tone]
    previous = np.einsum("...ij,...j->...i", second[..., states, states], first[..., states, level]) - height * second[..., states, direct]
    present = second[..., states, level] + height * second[..., states, direct]
    return step, drive, previous, present


def simulate(ct, fs_hz, omega, amplitude, phase, rc_scale, dc_gain, gbw_hz, jitter_s, seed):
    """Bits, edge states and per-cycle peaks for the whole run, settling cycles included."""
    total = len(amplitude)
    loop = model(ct, fs_hz, rc_scale, dc_gain, gbw_hz)
    size = len(loop.system)
    matrix = augmented(loop, omega)
    eld = float(ct.eld)

    # draw the DAC edge offsets
    offsets = np.zeros(total)
    if jitter_s:
        offsets = np.random.default_rng(seed).normal(0.0, float(jitter_s), total)
    split = eld + offsets * fs_hz
    if np.any(split < 0) or np.any(split >= 1):
        raise ValueError(f"jitter of {jitter_s:g} s moves a DAC edge across a clock edge at {fs_hz:g} Hz")

    # build the cycle maps, one per cycle only with jitter
    if jitter_s:
        first, second = shifted(matrix, eld, split - eld), shifted(matrix, 1 - eld, eld - split)
    else:
        first, second = propagators(matrix, eld), propagators(matrix, 1 - eld)
    step, drive, previous, present = cycle_maps(first, second, size, loop.k0_height)

    # tone at each rising edge
    angle = omega * np.arange(total) + phase
    tone = amplitude[:, None] * np.column_stack([np.sin(angle), np.cos(angle)])
    forced = np.einsum("...ij,...j->...i", drive, tone)
    comparator_input = loop.feedthrough * tone[:, 0]

    # run the quantizer edge by edge, on plain floats because numpy costs more than the arithmetic here
    per_cycle = step.ndim == 3
    step, forced, previous, present = step.tolist(), forced.tolist(), previous.tolist(), present.tolist()
    comparator_input = comparator_input.tolist()
    states = [[0.0] * size]
    bits = [0.0] * total
    state = states[0]
    last, gain, prior = loop.order - 1, loop.output_gain, 1.0
    for n in range(total):
        bit = 1.0 if gain * state[last] + comparator_input[n] >= 0 else -1.0
        bits[n] = bit
        rows, before, after = (step[n], previous[n], present[n]) if per_cycle else (step, previous, present)
        state = [
            sum(map(operator.mul, row, state)) + force + weight * prior + now * bit
            for row, force, weight, now in zip(rows, forced[n], before, after)
        ]
        states.append(state)
        prior = bit
    bits, states = np.array(bits), np.array(states)

    return bits, states, peaks(matrix, eld, loop, states, bits, tone, first), offsets


def peaks(matrix, eld, loop, states, bits, tone, first):
    """Largest |integrator output| in each cycle, on a grid of SUBSTEPS points on each side of the DAC edge.

    The grid starts from the exact state at each edge, so it holds exact states while the jitter stays below
    min(eld, 1 - eld) Ts / SUBSTEPS (2 ns at the design).
    """
    size, order = len(loop.system), loop.order
    start, end = states[:-1], states[1:]
    prior = np.append(1.0, bits[:-1])
    augmented_start = np.column_stack([start, tone, prior, np.zeros_like(prior)])
    largest = np.maximum(np.abs(start[:, :order]), np.abs(end[:, :order]))

    # before the DAC edge, the previous bit on the DAC and nothing on k0
    for fraction in np.arange(1, SUBSTEPS) / SUBSTEPS:
        inside = augmented_start @ propagators(matrix, eld * fraction).T
        largest = np.maximum(largest, np.abs(inside[:, :order]))

    # after it, the present bit on the DAC and the step on k0
    edge = np.einsum("...ij,...j->...i", first, augmented_start)
    largest = np.maximum(largest, np.abs(edge[:, :order]))
    edge[:, size + 2] = bits
    edge[:, size + 3] = loop.k0_height * (bits - prior)
    for fraction in np.arange(1, SUBSTEPS) / SUBSTEPS:
        inside = edge @ propagators(matrix, (1 - eld) * fraction).T
        largest = np.maximum(largest, np.abs(inside[:, :order]))
    return largest


def checked(cycles, settle, rc_scale, dc_gain, gbw_hz, jitter_s, order):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles = {cycles!r} must be a positive integer")
    if isinstance(settle, bool) or not isinstance(settle, (int, np.integer)) or settle < 0:
        raise ValueError(f"settle = {settle!r} must be a non-negative integer")
    if not rc_scale > 0:
        raise ValueError(f"rc_scale = {rc_scale!r} must be above 0")
    per_integrator(dc_gain, order, "dc_gain")
    per_integrator(gbw_hz, order, "gbw_hz")
    if not jitter_s >= 0:
        raise ValueError(f"jitter_s = {jitter_s!r} must be 0 or more")


def run(ct, fs_hz, frequency_hz, levels, settle, phase, options):
    omega = 2 * math.pi * frequency_hz / fs_hz
    amplitude = 10 ** (np.asarray(levels, dtype=float) / 20)
    bits, states, largest, offsets = simulate(ct, fs_hz, omega, amplitude, float(phase), **options)
    kept = slice(settle, None)
    return Run(bits[kept], states[:-1][kept, : ct.order], largest[kept], np.asarray(levels, dtype=float)[kept], offsets[kept])


def tone(ct, fs_hz, cycles, level_dbfs, tone_bin, *, settle=512, phase=0.0, rc_scale=1.0, dc_gain=None, gbw_hz=None, jitter_s=0.0, seed=1):
    """Run of cycles samples after settle cycles, for a sine of level_dbfs at tone_bin * fs / cycles.

    The phase is the tone's at t = 0, the start of the settling cycles. The sine is integrated exactly, because its
    generator is part of the state equations. jitter_s moves each DAC edge by a Gaussian offset drawn with seed,
    dc_gain is in V/V and gbw_hz in Hz, each one value or one entry per integrator, and None leaves an integrator ideal.
    """
    checked(cycles, settle, rc_scale, dc_gain, gbw_hz, jitter_s, ct.order)
    if not math.isfinite(level_dbfs):
        raise ValueError(f"level_dbfs = {level_dbfs!r} must be a finite number")
    levels = np.full(settle + cycles, float(level_dbfs))
    options = dict(rc_scale=rc_scale, dc_gain=dc_gain, gbw_hz=gbw_hz, jitter_s=jitter_s, seed=seed)
    return run(ct, fs_hz, tone_bin * fs_hz / cycles, levels, settle, phase, options)


def ramp(ct, fs_hz, cycles, *, start_dbfs=-8.0, stop_dbfs=0.0, tone_hz=None, phase=0.0, settle=512, rc_scale=1.0, dc_gain=None,
         gbw_hz=None, jitter_s=0.0, seed=1):
    """Run whose sine rises linearly in dB from start_dbfs to stop_dbfs over cycles, held at start_dbfs while settling.

    The amplitude is held over each cycle. The tone defaults to fs / 640, a fifth of the band at OSR 64.
    """
    checked(cycles, settle, rc_scale, dc_gain, gbw_hz, jitter_s, ct.order)
    if not (math.isfinite(start_dbfs) and math.isfinite(stop_dbfs)):
        raise ValueError(f"ramp from {start_dbfs!r} to {stop_dbfs!r} dBFS must have finite ends")
    frequency = fs_hz * RAMP_TONE if tone_hz is None else float(tone_hz)
    levels = np.concatenate([np.full(settle, float(start_dbfs)), np.linspace(start_dbfs, stop_dbfs, cycles)])
    options = dict(rc_scale=rc_scale, dc_gain=dc_gain, gbw_hz=gbw_hz, jitter_s=jitter_s, seed=seed)
    return run(ct, fs_hz, frequency, levels, settle, phase, options)
