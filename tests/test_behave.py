"""Behavioural CT loop"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from simdeltaclock.bench import fft
from simdeltaclock.loop import behave, ct, ntf

FS = 32e6
BW = 250e3
LOOP = ct.realize(ntf.synthesize(2, 64), 0.5)


def pair(value):
    return list(value) if isinstance(value, (tuple, list)) else [value, value]


def equations(rc_scale, dc_gain, gbw_hz):
    """Right-hand side of the second-order loop in units of Ts, written out integrator by integrator.

    The state is x1, x2 (the outputs) and w1, w2 (ideal lossy integrators ahead of the output poles). An integrator
    without a GBW integrates on its output directly and keeps its w at zero.
    """
    b1, a1, a2 = LOOP.b[0] / rc_scale, LOOP.a[0] / rc_scale, LOOP.a[1] / rc_scale
    c1, height = LOOP.c[0] / rc_scale, LOOP.k0_weight / rc_scale
    loads = (b1 + a1, c1 + a2 + 2 * height)
    leaks = [0.0 if gain is None else load / gain for load, gain in zip(loads, pair(dc_gain))]
    unities = [None if gbw is None else 2 * math.pi * gbw / FS for gbw in pair(gbw_hz)]

    def inflow(x1, u, v, k):
        return b1 * u - a1 * v, c1 * x1 - a2 * v - k

    def derivative(t, state, u, v, k):
        outputs, inner = state[:2], state[2:]
        slopes = inflow(outputs[0], u(t), v, k)
        result = [0.0] * 4
        for index, unity in enumerate(unities):
            if unity is None:
                result[index] = slopes[index] - leaks[index] * outputs[index]
            else:
                pole = unity + loads[index]
                result[index] = pole * (unity / pole * inner[index] - outputs[index])
                result[2 + index] = slopes[index] - leaks[index] * inner[index]
        return result
    return derivative, 4


def replay(run, level_dbfs, frequency, phase, rc_scale=1.0, dc_gain=None, gbw_hz=None):
    """Edge states and per-cycle peaks of the loop driven by the run's own bits, by numerical integration."""
    derivative, size = equations(rc_scale, dc_gain, gbw_hz)
    amplitude = 10 ** (level_dbfs / 20)
    omega = 2 * math.pi * frequency / FS

    def u(t):
        return amplitude * math.sin(omega * t + phase)

    state = np.zeros(size)
    states, peaks, prior = [], [], 1.0
    height = LOOP.k0_weight / rc_scale
    for n, bit in enumerate(run.bits):
        states.append(state[:2].copy())
        edge = n + LOOP.eld + run.edges_s[n] * FS
        peak = np.abs(state[:2])
        for start, stop, v, k in ((n, edge, prior, 0.0), (edge, n + 1, bit, height * (bit - prior))):
            solved = solve_ivp(derivative, (start, stop), state, args=(u, v, k), method="DOP853", rtol=1e-11, atol=1e-12, dense_output=True)
            assert solved.success, solved.message
            grid = solved.sol(np.linspace(start, stop, 65))[:2]
            peak = np.maximum(peak, np.abs(grid).max(axis=1))
            state = solved.y[:, -1]
        peaks.append(peak)
        prior = bit
    return np.array(states), np.array(peaks)


@pytest.mark.parametrize("options", [
    {},
    {"rc_scale": 0.81},
    {"rc_scale": 1.21},
    {"dc_gain": 100.0, "gbw_hz": 48e6},
    {"dc_gain": (None, 100.0), "gbw_hz": (None, 48e6)},
    {"dc_gain": (300.0, 100.0), "gbw_hz": (96e6, 48e6), "rc_scale": 0.81},
    {"jitter_s": 200e-12, "seed": 3},
])
def test_edge_states_match_numerical_integration(options):
    print(f"300 cycles at -3 dBFS, {options or 'ideal'}, against solve_ivp with the same bits", flush=True)
    cycles, tone_bin, phase = 300, 2, 0.4
    run = behave.tone(LOOP, FS, cycles, -3.0, tone_bin, settle=0, phase=phase, **options)
    model_options = {key: value for key, value in options.items() if key in ("rc_scale", "dc_gain", "gbw_hz")}
    states, peaks = replay(run, -3.0, tone_bin * FS / cycles, phase, **model_options)
    state_error = np.abs(run.states - states).max()
    peak_error = np.abs(run.peaks - peaks).max() / np.abs(peaks).max()
    print(f"  largest state {np.abs(states).max():.3f}, state error {state_error:.1e}, peak error {peak_error:.1%}", flush=True)
    assert state_error < 1e-7

    # the comparator decides on the replayed state
    decided = np.where(states[:, 1] >= 0, 1.0, -1.0)
    assert np.array_equal(decided, run.bits)

    # the grid of peaks misses little between its points
    assert np.all(run.peaks >= np.abs(run.states) - 1e-12)
    assert peak_error < 0.01


def test_run_fields_and_settling():
    print("field shapes, settling and a fixed seed", flush=True)
    run = behave.tone(LOOP, FS, 1024, -6.0, 5, settle=100)
    longer = behave.tone(LOOP, FS, 1024, -6.0, 5, settle=0)
    assert run.bits.shape == (1024,) and run.states.shape == (1024, 2) and run.peaks.shape == (1024, 2)
    assert np.all(np.isin(run.bits, (-1.0, 1.0)))
    assert np.all(run.level_dbfs == -6.0) and np.all(run.edges_s == 0.0)
    assert not np.array_equal(run.states, longer.states)

    # the same seed gives the same jitter and bits
    first = behave.tone(LOOP, FS, 1024, -6.0, 5, jitter_s=10e-12, seed=4)
    again = behave.tone(LOOP, FS, 1024, -6.0, 5, jitter_s=10e-12, seed=4)
    other = behave.tone(LOOP, FS, 1024, -6.0, 5, jitter_s=10e-12, seed=5)
    print(f"  jitter rms {first.edges_s.std() * 1e12:.2f} ps", flush=True)
    assert np.array_equal(first.edges_s, again.edges_s) and np.array_equal(first.bits, again.bits)
    assert not np.array_equal(first.edges_s, other.edges_s)
    assert 8e-12 < first.edges_s.std() < 12e-12


def test_ramp_rises_linearly_in_db():
    print("ramp of 4096 cycles from -8 to 0 dBFS", flush=True)
    run = behave.ramp(LOOP, FS, 4096, phase=1.0)
    steps = np.diff(run.level_dbfs)
    print(f"  {run.level_dbfs[0]:.2f} to {run.level_dbfs[-1]:.2f} dBFS, steps {steps.min():.6f} to {steps.max():.6f} dB", flush=True)
    assert run.level_dbfs[0] == -8.0 and run.level_dbfs[-1] == 0.0
    assert np.allclose(steps, 8.0 / 4095)
    assert run.bits.shape == (4096,) and run.peaks.shape == (4096, 2)


def test_sqnr_of_the_design_at_minus_6_dbfs():
    print("SQNR at -6 dBFS on 32768 points over four phases", flush=True)
    figures = []
    for phase in np.arange(4) * np.pi / 2:
        spectrum = fft.sndr(behave.tone(LOOP, FS, 32768, -6.0, 51, phase=phase).bits, FS, BW, 51)
        figures.append(spectrum.sndr_db)
        print(f"  phase {phase:.2f}: {spectrum.sndr_db:.2f} dB, tone {spectrum.signal_dbfs:.3f} dBFS", flush=True)
        assert spectrum.signal_dbfs == pytest.approx(-6.0, abs=0.05)
    print(f"  mean {np.mean(figures):.2f} dB", flush=True)
    assert 66 < np.mean(figures) < 74


def test_jitter_loss_matches_the_error_charge_estimate():
    # The NRZ edge error adds (sigma fs)^2 E[(y[n] - y[n-1])^2] of DAC power, 1 / OSR of it in band.
    print("100 ps of edge jitter against the error-charge estimate", flush=True)
    clean = fft.sndr(behave.tone(LOOP, FS, 32768, -6.0, 51).bits, FS, BW, 51)
    run = behave.tone(LOOP, FS, 32768, -6.0, 51, jitter_s=100e-12, seed=1)
    jittered = fft.sndr(run.bits, FS, BW, 51)
    noise = 10 ** (-clean.sndr_db / 10) * 0.125 + (100e-12 * FS) ** 2 * np.mean(np.diff(run.bits) ** 2) / 64
    expected = 10 * math.log10(0.125 / noise)
    print(f"  clean {clean.sndr_db:.2f} dB, jittered {jittered.sndr_db:.2f} dB, estimate {expected:.2f} dB", flush=True)
    assert abs(jittered.sndr_db - expected) < 1.0


def test_nearly_ideal_integrators_give_the_ideal_states():
    print("DC gain 1e9 and GBW 1e15 Hz against ideal integrators, 300 cycles", flush=True)
    ideal = behave.tone(LOOP, FS, 300, -6.0, 2, settle=0)
    near = behave.tone(LOOP, FS, 300, -6.0, 2, settle=0, dc_gain=1e9, gbw_hz=1e15)
    error = np.abs(ideal.states - near.states).max()
    print(f"  largest difference {error:.1e}", flush=True)
    assert np.array_equal(ideal.bits, near.bits) and error < 1e-5


def test_finite_gain_and_gbw_cost_sqnr():
    print("SQNR with a DC gain of 100 and a GBW of 48 MHz", flush=True)
    ideal = fft.sndr(behave.tone(LOOP, FS, 32768, -6.0, 51).bits, FS, BW, 51).sndr_db
    lossy = fft.sndr(behave.tone(LOOP, FS, 32768, -6.0, 51, dc_gain=100.0).bits, FS, BW, 51).sndr_db
    slow = fft.sndr(behave.tone(LOOP, FS, 32768, -6.0, 51, gbw_hz=48e6).bits, FS, BW, 51).sndr_db
    print(f"  ideal {ideal:.2f} dB, A0 100 {lossy:.2f} dB, GBW 48 MHz {slow:.2f} dB", flush=True)
    assert lossy < ideal and slow < ideal


@pytest.mark.parametrize("options, message", [
    ({"rc_scale": 0.0}, "rc_scale"),
    ({"dc_gain": -1.0}, "dc_gain"),
    ({"gbw_hz": 0.0}, "gbw_hz"),
    ({"jitter_s": -1e-12}, "jitter_s"),
    ({"jitter_s": 20e-9}, "across a clock edge"),
    ({"settle": -1}, "settle"),
    ({"gbw_hz": (48e6,)}, "gbw_hz"),
    ({"dc_gain": (100.0, 100.0, 100.0)}, "dc_gain"),
    ({"gbw_hz": (None, math.nan)}, "gbw_hz"),
    ({"dc_gain": (100.0, math.inf)}, "dc_gain"),
    ({"gbw_hz": math.inf}, "gbw_hz"),
    ({"dc_gain": (0.0, 100.0)}, "dc_gain"),
    ({"gbw_hz": (48e6, -1e6)}, "gbw_hz"),
    ({"dc_gain": (True, 100.0)}, "dc_gain"),
    ({"gbw_hz": True}, "gbw_hz"),
    ({"gbw_hz": ("48e6", None)}, "gbw_hz"),
])
def test_bad_options_fail(options, message):
    print(f"options {options}", flush=True)
    with pytest.raises(ValueError, match=message):
        behave.tone(LOOP, FS, 256, -6.0, 3, **options)


def test_ramp_refuses_a_short_gbw_list():
    print("ramp with one GBW for two integrators", flush=True)
    with pytest.raises(ValueError, match="one entry per integrator"):
        behave.ramp(LOOP, FS, 256, gbw_hz=[48e6])


def test_scalar_gain_and_gbw_keep_the_block_model():
    # The model before per-integrator values was one block matrix for both integrators, rebuilt here.
    print("scalar DC gain and GBW against the block model and against equal pairs", flush=True)
    loop = behave.scaled(LOOP, 0.81)
    coupling = np.array([[0.0, 0.0], [loop.c[0], 0.0]])
    load = np.abs(coupling).sum(axis=1) + np.abs(loop.b[:-1]) + np.abs(loop.a)
    load[-1] += 2 * abs(loop.k0_weight)
    leak = load / 300.0
    unity = 2 * math.pi * 48e6 / FS
    pole, gain = unity + load, unity / (unity + load)
    block = np.block([[-np.diag(pole), np.diag(pole * gain)], [coupling, -np.diag(leak)]])
    model = behave.model(LOOP, FS, 0.81, 300.0, 48e6)
    assert np.array_equal(model.system, block)
    assert np.array_equal(model.dac, np.append(np.zeros(2), -loop.a))
    assert np.array_equal(model.signal, np.append(np.zeros(2), loop.b[:-1]))

    # equal pairs give the same bits and states
    scalar = behave.tone(LOOP, FS, 2048, -6.0, 5, rc_scale=0.81, dc_gain=300.0, gbw_hz=48e6)
    pairs = behave.tone(LOOP, FS, 2048, -6.0, 5, rc_scale=0.81, dc_gain=[300.0, 300.0], gbw_hz=(48e6, 48e6))
    assert np.array_equal(scalar.bits, pairs.bits) and np.array_equal(scalar.states, pairs.states)


def test_swapped_entries_give_another_loop():
    print("GBW and DC gain on the second integrator only, then on the first only, 300 cycles", flush=True)
    second = behave.tone(LOOP, FS, 300, -3.0, 2, settle=0, dc_gain=(None, 100.0), gbw_hz=(None, 48e6))
    first = behave.tone(LOOP, FS, 300, -3.0, 2, settle=0, dc_gain=(100.0, None), gbw_hz=(48e6, None))
    difference = np.abs(second.states - first.states).max()
    print(f"  largest state difference {difference:.3f}, {np.count_nonzero(second.bits != first.bits)} bits differ", flush=True)
    assert difference > 1e-2 and not np.array_equal(second.bits, first.bits)
    assert behave.model(LOOP, FS, gbw_hz=(None, 48e6)).system.shape == (3, 3)
