"""Maximum stable input picker"""

from functools import partial

import numpy as np
import pytest

from simdeltaclock import parallel
from simdeltaclock.bench import overload
from simdeltaclock.loop import behave, ct, ntf

FS = 32e6
LOOP = ct.realize(ntf.synthesize(2, 64), 0.5)
BOUNDS = overload.IDEAL_BOUNDS
RAMP_CYCLES = 16384
RAMPS = range(1, 201)
BATCH = 50

# A loop whose MSA sits near -1 dBFS does not lose ten ramps in 200 to the tone's phase. Fewer than 190 at
# -4 dBFS or above means the loop or the picker has changed, and every miss is listed either way.
RAMPS_AT_MINUS_4 = 190


def quiet(cycles, start=-8.0, stop=0.0):
    """A synthetic ramp that stays stable: alternating bits and peaks at half the bounds."""
    level = np.linspace(start, stop, cycles)
    peaks = np.tile(np.array(BOUNDS) / 2, (cycles, 1))
    bits = np.where(np.arange(cycles) % 2, 1.0, -1.0)
    return level, peaks, bits


def test_stable_ramp_gives_its_last_level_less_half_a_db():
    print("stable synthetic ramp from -8 to 0 dBFS", flush=True)
    level, peaks, bits = quiet(1000)
    assert overload.first_unstable(level, peaks, bits, BOUNDS).cycle is None
    assert overload.msa(level, peaks, bits, BOUNDS) == pytest.approx(-0.5)


@pytest.mark.parametrize("integrator", [0, 1])
def test_state_just_past_its_bound_is_unstable(integrator):
    print(f"integrator {integrator + 1} at its bound, then just past it", flush=True)
    level, peaks, bits = quiet(1000)
    peaks[400, integrator] = BOUNDS[integrator]
    assert overload.first_unstable(level, peaks, bits, BOUNDS).cycle is None
    peaks[600, integrator] = BOUNDS[integrator] * (1 + 1e-9)
    verdict = overload.first_unstable(level, peaks, bits, BOUNDS)
    print(f"  cycle {verdict.cycle}: {verdict.reason}", flush=True)
    assert verdict.cycle == 600 and f"integrator {integrator + 1}" in verdict.reason
    assert overload.msa(level, peaks, bits, BOUNDS) == pytest.approx(level[600] - 0.5)


def test_negative_state_past_its_bound_is_unstable():
    print("integrator 2 at minus its bound and a little more", flush=True)
    level, peaks, bits = quiet(100)
    peaks[70, 1] = -BOUNDS[1] * 1.001
    assert overload.first_unstable(level, peaks, bits, BOUNDS).cycle == 70


@pytest.mark.parametrize("run, unstable", [(32, False), (33, True)])
def test_run_of_equal_bits(run, unstable):
    print(f"run of {run} equal bits from cycle 500", flush=True)
    level, peaks, bits = quiet(1000)
    bits[500 : 500 + run] = -1.0
    bits[500 + run] = 1.0
    verdict = overload.first_unstable(level, peaks, bits, BOUNDS)
    print(f"  {verdict}", flush=True)
    if unstable:
        assert verdict.cycle == 500 + 32 and "33 equal bits" in verdict.reason
    else:
        assert verdict.cycle is None


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_unequal_peaks_in_both_orders(first, second):
    print(f"integrator {first + 1} past its bound at cycle 300, integrator {second + 1} at cycle 700", flush=True)
    level, peaks, bits = quiet(1000)
    peaks[300, first] = 2 * BOUNDS[first]
    peaks[700, second] = 5 * BOUNDS[second]
    verdict = overload.first_unstable(level, peaks, bits, BOUNDS)
    assert verdict.cycle == 300 and f"integrator {first + 1}" in verdict.reason

    # both past at once: the one further past its bound is named
    peaks[300, second] = 3 * BOUNDS[second]
    verdict = overload.first_unstable(level, peaks, bits, BOUNDS)
    print(f"  {verdict.reason}", flush=True)
    assert verdict.cycle == 300 and f"integrator {second + 1}" in verdict.reason


def test_run_and_swing_together_take_the_earlier():
    print("a run of 40 bits ending at cycle 539 against a swing at cycle 520, in both orders", flush=True)
    level, peaks, bits = quiet(1000)
    bits[500:540] = -1.0
    peaks[520, 0] = 2 * BOUNDS[0]
    assert overload.first_unstable(level, peaks, bits, BOUNDS).cycle == 520
    peaks[520, 0] = BOUNDS[0] / 2
    peaks[560, 0] = 2 * BOUNDS[0]
    assert overload.first_unstable(level, peaks, bits, BOUNDS).cycle == 532


def test_synthetic_loop_unstable_at_minus_3_dbfs():
    # The swing runs away from -3.5 dBFS, so the loop is unstable by -3 dBFS.
    print("synthetic ramp whose second integrator runs away from -3.5 dBFS", flush=True)
    level, peaks, bits = quiet(8001)
    runaway = level >= -3.5
    peaks[runaway, 1] = BOUNDS[1] * (1.01 + level[runaway] + 3.5)
    picked = overload.msa(level, peaks, bits, BOUNDS)
    print(f"  MSA {picked:.3f} dBFS", flush=True)
    assert picked <= -4.0


def test_behavioural_loop_unstable_before_minus_3_dbfs():
    # Bound the first integrator at its swing below -4.5 dBFS, so the loop counts as unstable from there on.
    print("behavioural ramp, seed 1, with the first integrator bounded at its swing below -4.5 dBFS", flush=True)
    run = behave.ramp(LOOP, FS, RAMP_CYCLES, phase=np.random.default_rng(1).uniform(0, 2 * np.pi))
    bounds = (run.peaks[run.level_dbfs < -4.5, 0].max(), BOUNDS[1])
    verdict = overload.first_unstable(run.level_dbfs, run.peaks, run.bits, bounds)
    picked = overload.msa(run.level_dbfs, run.peaks, run.bits, bounds)
    print(f"  unstable at {run.level_dbfs[verdict.cycle]:.2f} dBFS ({verdict.reason}), MSA {picked:.2f} dBFS", flush=True)
    assert run.level_dbfs[verdict.cycle] <= -3.0
    assert picked <= -4.0


@pytest.mark.parametrize("name", ["unequal levels", "unequal peaks", "unequal bits", "nan level", "nan peak", "empty",
                                  "bits of 0", "bounds for three", "bound of 0", "max_run of 0"])
def test_garbled_input_fails(name):
    print(f"garbled input: {name}", flush=True)
    level, peaks, bits = quiet(100)
    bounds, max_run = BOUNDS, 32
    if name == "unequal levels":
        level = level[:-1]
    elif name == "unequal peaks":
        peaks = peaks[1:]
    elif name == "unequal bits":
        bits = np.append(bits, 1.0)
    elif name == "nan level":
        level[10] = np.nan
    elif name == "nan peak":
        peaks[10, 1] = np.nan
    elif name == "empty":
        level, peaks, bits = [], np.zeros((0, 2)), []
    elif name == "bits of 0":
        bits[5] = 0.0
    elif name == "bounds for three":
        bounds = (1.0, 2.0, 3.0)
    elif name == "bound of 0":
        bounds = (0.0, 12.0)
    elif name == "max_run of 0":
        max_run = 0
    with pytest.raises(ValueError) as error:
        overload.msa(level, peaks, bits, bounds, max_run)
    print(f"  {error.value}", flush=True)


def test_ideal_bounds_stand_twice_above_the_swing_at_minus_2_dbfs():
    print("peak swing of a -2 dBFS tone over four phases against IDEAL_BOUNDS", flush=True)
    swing = np.max([behave.tone(LOOP, FS, RAMP_CYCLES, -2.0, 26, phase=phase).peaks.max(axis=0) for phase in np.arange(4) * np.pi / 2], axis=0)
    ratio = np.array(BOUNDS) / swing
    print(f"  swing {np.round(swing, 2)}, bounds {BOUNDS}, ratio {np.round(ratio, 2)}", flush=True)
    assert np.all((ratio > 1.5) & (ratio < 2.5))


def test_two_hundred_ramps_of_the_ideal_loop():
    print(f"{len(RAMPS)} ramps of {RAMP_CYCLES} cycles from -8 to 0 dBFS, bounds {BOUNDS}, phase drawn from each seed", flush=True)
    picked, misses = {}, []
    phases = {seed: np.random.default_rng(seed).uniform(0, 2 * np.pi) for seed in RAMPS}

    # run each batch on one process per core and judge it in seed order, to hold few runs at a time
    for start in range(0, len(RAMPS), BATCH):
        seeds = RAMPS[start : start + BATCH]
        ramps = parallel.processes(partial(behave.ramp, LOOP, FS, RAMP_CYCLES, phase=phases[seed], seed=seed) for seed in seeds)
        for seed, run in zip(seeds, ramps):
            phase = phases[seed]
            picked[seed] = overload.msa(run.level_dbfs, run.peaks, run.bits, BOUNDS)
            if picked[seed] < -4.0:
                misses.append(seed)
                print(f"  miss: seed {seed}, phase {phase:.3f}, MSA {picked[seed]:.2f} dBFS", flush=True)
            if seed % 25 == 0:
                print(f"  {seed} ramps, lowest MSA so far {min(picked.values()):.2f} dBFS", flush=True)
    values = np.array(list(picked.values()))
    passed = int(np.count_nonzero(values >= -4.0))
    lowest = min(picked, key=picked.get)
    print(f"  {passed} of {len(values)} ramps at -4 dBFS or above, lowest {picked[lowest]:.2f} dBFS (seed {lowest}), "
          f"highest {values.max():.2f} dBFS, misses {misses or 'none'}", flush=True)
    assert len(values) == len(RAMPS) and np.all(np.isfinite(values))
    assert passed >= RAMPS_AT_MINUS_4
