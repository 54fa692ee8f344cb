"""Behavioural loop against the ideal ngspice model"""

import time
from concurrent.futures import ThreadPoolExecutor
from functools import cache, partial

import numpy as np
import pytest

from simdeltaclock import parallel
from simdeltaclock.bench import fft, overload
from simdeltaclock.config import load_spec
from simdeltaclock.loop import behave, ct, ideal, ntf

FS = 32e6
BW = 250e3
LOOP = ct.realize(ntf.synthesize(2, 64), 0.5)
POINTS = 32768
LEVEL_DBFS = -6.0
TONE_BIN = 51
PHASES = np.arange(4) * np.pi / 2
RAMP_CYCLES = 16384
BOUNDS = overload.IDEAL_BOUNDS
FINE_STEP_NS = 0.5

COARSE = ("tone", ideal.STEP_NS, "")
FINE = ("tone", FINE_STEP_NS, "")
RAMPS = ("ramp", ideal.STEP_NS, "")

SQNR_LIMIT_DB = 1.0
MSA_LIMIT_DB = 0.5
STEP_LIMIT_DB = 0.5


def timed(function, *args, **options):
    start = time.perf_counter()
    result = function(*args, **options)
    return result, time.perf_counter() - start


def differing(first, second):
    where = np.flatnonzero(np.asarray(first) != np.asarray(second))
    return f"{where.size} of {len(first)} bits differ" + (f", the first at cycle {where[0]}" if where.size else "")


def bench_setting():
    """Maximum step and solver of the sndr bench."""
    sndr = load_spec()["benches"]["sndr"]
    return float(sndr["step_ns"]), sndr["solver"]


def wanted(names):
    """Ideal-model run sets of the named tests as (kind, maximum step, solver), the slowest first."""
    needs = {
        "test_sqnr_agrees_over_four_phases": [COARSE],
        "test_maximum_stable_input_agrees": [RAMPS],
        "test_three_ns_step_against_half_ns": [FINE, COARSE],
    }
    if "test_sndr_bench_solver_against_trapezoidal_at_half_ns" in names:
        needs["test_sndr_bench_solver_against_trapezoidal_at_half_ns"] = [FINE, ("tone", *bench_setting())]
    found = [FINE] if any(FINE in needs.get(name, ()) for name in names) else []
    for name in names:
        for run_set in needs.get(name, ()):
            if run_set not in found:
                found.append(run_set)
    return found


class IdealRuns:
    """Runs of the ideal model at the four phases on one thread per core, shared by the tests of this module."""

    def __init__(self, pool):
        self.pool = pool
        self.futures = {}
        self.tone_results = {}

    def start(self, kind, step_ns, solver=""):
        for phase in PHASES:
            if (kind, step_ns, solver, phase) in self.futures:
                continue
            if kind == "tone":
                call = partial(timed, ideal.tone, LOOP, FS, POINTS, LEVEL_DBFS, TONE_BIN, phase=phase, step_ns=step_ns, solver=solver)
            else:
                call = partial(timed, ideal.ramp, LOOP, FS, RAMP_CYCLES, phase=phase)
            self.futures[kind, step_ns, solver, phase] = self.pool.submit(call)

    def results(self, kind, step_ns, solver=""):
        """(run, seconds) at each phase. The earliest phase whose run failed raises its error."""
        self.start(kind, step_ns, solver)
        return [self.futures[kind, step_ns, solver, phase].result() for phase in PHASES]

    def tones(self, step_ns, solver=""):
        """SQNR, seconds and bits of the ideal model at each phase."""
        if (step_ns, solver) not in self.tone_results:
            results = []
            for phase, (run, seconds) in zip(PHASES, self.results("tone", step_ns, solver)):
                sqnr = fft.sndr(run.bits, FS, BW, TONE_BIN).sndr_db
                print(f"  ideal model, {step_ns:g} ns step, solver '{solver}', phase {phase:.4f}: SQNR {sqnr:.2f} dB, "
                      f"{seconds:.1f} s for {ideal.SETTLE} + {POINTS} cycles", flush=True)
                results.append((sqnr, seconds, run.bits))
            self.tone_results[step_ns, solver] = results
        return self.tone_results[step_ns, solver]


@pytest.fixture(scope="module")
def runs(request):
    # start every run that the selected tests of this module need, the slowest first
    names = [item.originalname for item in request.session.items if getattr(item, "module", None) is request.module]
    with ThreadPoolExecutor(parallel.cores()) as pool:
        shared = IdealRuns(pool)
        for run_set in wanted(names):
            shared.start(*run_set)
        yield shared

        # drop the runs that no test waited for
        for future in shared.futures.values():
            future.cancel()


@cache
def behavioural_tones():
    """SQNR and bits of the behavioural loop at each phase."""
    results = []
    tones = parallel.processes(partial(behave.tone, LOOP, FS, POINTS, LEVEL_DBFS, TONE_BIN, phase=phase) for phase in PHASES)
    for phase, run in zip(PHASES, tones):
        results.append((fft.sndr(run.bits, FS, BW, TONE_BIN).sndr_db, run.bits))
        print(f"  behavioural loop, phase {phase:.4f}: SQNR {results[-1][0]:.2f} dB", flush=True)
    return results


def test_sqnr_agrees_over_four_phases(runs):
    print(f"SQNR at {LEVEL_DBFS:g} dBFS, bin {TONE_BIN} of {POINTS}, {ideal.STEP_NS:g} ns step, phases {np.round(PHASES, 4)}", flush=True)
    behavioural = behavioural_tones()
    modelled = runs.tones(ideal.STEP_NS)

    # compare phase by phase, then on the mean
    for phase, (first, first_bits), (second, _, second_bits) in zip(PHASES, behavioural, modelled):
        print(f"  phase {phase:.4f}: behavioural {first:.2f} dB, ideal {second:.2f} dB, difference {second - first:+.2f} dB, "
              f"{differing(first_bits, second_bits)}", flush=True)
    first_mean = float(np.mean([sqnr for sqnr, _ in behavioural]))
    second_mean = float(np.mean([sqnr for sqnr, _, _ in modelled]))
    difference = second_mean - first_mean
    print(f"  mean: behavioural {first_mean:.2f} dB, ideal {second_mean:.2f} dB, "
          f"difference {difference:+.2f} dB, limit {SQNR_LIMIT_DB:g} dB", flush=True)
    assert abs(difference) <= SQNR_LIMIT_DB


def test_maximum_stable_input_agrees(runs):
    print(f"ramps of {RAMP_CYCLES} cycles from -8 to 0 dBFS at four phases, bounds {BOUNDS}, lowest MSA of each model", flush=True)

    def judged(run):
        verdict = overload.first_unstable(run.level_dbfs, run.peaks, run.bits, BOUNDS)
        return overload.msa(run.level_dbfs, run.peaks, run.bits, BOUNDS), verdict.reason

    ramps = parallel.processes(partial(behave.ramp, LOOP, FS, RAMP_CYCLES, phase=phase) for phase in PHASES)
    behavioural = [judged(run) for run in ramps]
    modelled = []
    for phase, first, (run, seconds) in zip(PHASES, behavioural, runs.results(*RAMPS)):
        modelled.append(judged(run))
        print(f"  phase {phase:.4f}: behavioural {first[0]:.2f} dBFS ({first[1]}), "
              f"ideal {modelled[-1][0]:.2f} dBFS ({modelled[-1][1]}), ideal run {seconds:.1f} s", flush=True)

    # take the lowest ramp of each model as its MSA
    lowest_behavioural = min(value for value, _ in behavioural)
    lowest_modelled = min(value for value, _ in modelled)
    difference = lowest_modelled - lowest_behavioural
    print(f"  MSA: behavioural {lowest_behavioural:.2f} dBFS, ideal {lowest_modelled:.2f} dBFS, "
          f"difference {difference:+.2f} dB, limit {MSA_LIMIT_DB:g} dB", flush=True)
    assert abs(difference) <= MSA_LIMIT_DB


def test_three_ns_step_against_half_ns(runs):
    print(f"ideal model at {ideal.STEP_NS:g} ns and {FINE_STEP_NS:g} ns maximum step on the same four tones", flush=True)
    coarse = runs.tones(ideal.STEP_NS)
    fine = runs.tones(FINE_STEP_NS)
    behavioural = behavioural_tones()
    for phase, first, second, third in zip(PHASES, coarse, fine, behavioural):
        print(f"  phase {phase:.4f}: {ideal.STEP_NS:g} ns {first[0]:.2f} dB in {first[1]:.1f} s, "
              f"{FINE_STEP_NS:g} ns {second[0]:.2f} dB in {second[1]:.1f} s, {differing(first[2], second[2])}", flush=True)
        print(f"    {FINE_STEP_NS:g} ns against the behavioural loop: {differing(second[2], third[1])}", flush=True)
    coarse_mean = float(np.mean([sqnr for sqnr, _, _ in coarse]))
    fine_mean = float(np.mean([sqnr for sqnr, _, _ in fine]))
    difference = coarse_mean - fine_mean
    print(f"  mean: {ideal.STEP_NS:g} ns {coarse_mean:.2f} dB, {FINE_STEP_NS:g} ns {fine_mean:.2f} dB, "
          f"difference {difference:+.2f} dB, limit {STEP_LIMIT_DB:g} dB", flush=True)
    assert abs(difference) <= STEP_LIMIT_DB


def test_sndr_bench_solver_against_trapezoidal_at_half_ns(runs):
    step_ns, solver = bench_setting()
    print(f"ideal model with the sndr bench's solver '{solver}' at {step_ns:g} ns against trap at {FINE_STEP_NS:g} ns", flush=True)
    coarse = runs.tones(step_ns, solver)
    fine = runs.tones(FINE_STEP_NS)
    for phase, first, second in zip(PHASES, coarse, fine):
        print(f"  phase {phase:.4f}: bench solver {first[0]:.2f} dB in {first[1]:.1f} s, trap {second[0]:.2f} dB, "
              f"{differing(first[2], second[2])}", flush=True)
    difference = float(np.mean([sqnr for sqnr, _, _ in coarse]) - np.mean([sqnr for sqnr, _, _ in fine]))
    print(f"  mean difference {difference:+.2f} dB, limit {STEP_LIMIT_DB:g} dB", flush=True)
    assert abs(difference) <= STEP_LIMIT_DB
