"""Continuous-time mapping with ELD compensation"""

import importlib.util

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from simdeltaclock.config import ROOT, SpecError
from simdeltaclock.loop import ct, ntf

SAMPLES = 12


def integrated(loop, samples=SAMPLES):
    """Quantizer-input samples for one bit at t = 0, by numerical integration of the state equations.

    The DAC pulse is 1 from eld to 1 + eld, and the k0 pulse is k0 / (1 - eld) from eld to 1 and
    its negative from 1 + eld to 2, all in units of Ts.
    """
    order, eld = loop.order, loop.eld
    height = loop.k0 / (1 - eld)

    def derivative(time, state, dac, direct):
        slope = np.zeros(order)
        for i in range(order):
            slope[i] = loop.a[i] * dac
            if i:
                slope[i] += loop.c[i - 1] * state[i - 1]
            if i < order - 1:
                slope[i] -= loop.g[i] * state[i + 1]
        slope[-1] += direct
        return slope

    edges = sorted({0.0, eld, 1.0, 1.0 + eld, *range(2, samples + 1)})
    state = np.zeros(order)
    values = {0.0: 0.0}
    for start, stop in zip(edges[:-1], edges[1:]):
        dac = 1.0 if eld <= start < 1 + eld else 0.0
        direct = height if eld <= start < 1 else -height if 1 + eld <= start < 2 else 0.0
        run = solve_ivp(derivative, (start, stop), state, args=(dac, direct), method="DOP853", rtol=1e-12, atol=1e-13)
        assert run.success, run.message
        state = run.y[:, -1]
        values[stop] = loop.c[-1] * state[-1]
    return np.array([values[float(k)] for k in range(samples)])


def check_against_integration(target, eld):
    loop = ct.realize(target, eld)
    exact = ct.pulse_response(loop, SAMPLES)
    numerical = integrated(loop)
    wanted = ntf.loop_filter_impulse(target, SAMPLES)
    error = np.max(np.abs(numerical - wanted) / np.maximum(1, np.abs(wanted)))
    print(f"  a {np.round(loop.a, 6)}, k0 {loop.k0:.6f}", flush=True)
    print(f"  DT loop filter {np.round(wanted[:6], 6)}", flush=True)
    print(f"  integrated     {np.round(numerical[:6], 6)}, largest error {error:.1e}", flush=True)
    assert error < 1e-6
    assert np.max(np.abs(exact - numerical) / np.maximum(1, np.abs(wanted))) < 1e-6
    return loop


def test_no_delay_gives_the_textbook_nrz_coefficients():
    # With the pulse on [0, Ts): x1(1) = a1, x2(1) = a1 / 2 + a2 + k0, x2(2) = 3 a1 / 2 + a2,
    # x2(3) = 5 a1 / 2 + a2. Against 2, 3, 4: a1 = 1, a2 = 1.5, k0 = 0.
    print("ELD 0, order 2: k1 = 1, k2 = 1.5, no k0", flush=True)
    loop = check_against_integration(ntf.synthesize(2, 64), 0.0)
    assert np.allclose(loop.a, [1.0, 1.5]) and abs(loop.k0) < 1e-12


def test_half_sample_delay_gives_the_known_solution():
    # With the pulse on [Ts/2, 3Ts/2): x2(1) = a1 / 8 + a2 / 2 + k0, x2(2) = a1 + a2, x2(3) = 2 a1 + a2.
    # Against 2, 3, 4: a1 = 1, a2 = 2, k0 = 2 - 1/8 - 1 = 0.875.
    print("ELD 0.5, order 2: a1 = 1, a2 = 2, k0 = 0.875", flush=True)
    loop = check_against_integration(ntf.synthesize(2, 64), 0.5)
    assert np.allclose(loop.a, [1.0, 2.0]) and loop.k0 == pytest.approx(0.875)


@pytest.mark.parametrize("order, zeros, bound, eld", [
    (1, "dc", None, 0.5),
    (3, "dc", None, 0.3),
    (4, "optimal", 1.5, 0.5),
    (5, "optimal", 1.5, 0.75),
])
def test_other_loops_match_by_integration(order, zeros, bound, eld):
    print(f"order {order}, zeros {zeros}, bound {bound}, ELD {eld}", flush=True)
    check_against_integration(ntf.synthesize(order, 64, zeros, bound), eld)


def test_duty_cycle_script_agrees_at_half_duty():
    print("doc/scripts/duty_cycle.py at 50 % against the exact pulse response", flush=True)
    spec = importlib.util.spec_from_file_location("duty_cycle", ROOT / "doc" / "scripts" / "duty_cycle.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    exact = ct.pulse_response(ct.realize(ntf.synthesize(2, 64), 0.5), script.SAMPLES)[1:]
    print(f"  script {np.round(script.pulse_response(0.5)[:4], 4)}, exact {exact[:4]}", flush=True)
    assert np.allclose(script.pulse_response(0.5), exact, atol=2e-3)


def test_closed_loop_poles_and_a_flipped_k0():
    loop = ct.realize(ntf.synthesize(2, 64), 0.5)
    radius = ntf.largest(ct.closed_loop_poles(loop))
    flipped = ntf.largest(ct.closed_loop_poles(loop._replace(k0=-loop.k0)))
    dropped = ntf.largest(ct.closed_loop_poles(loop._replace(k0=0.0)))
    print(f"  largest pole {radius:.2e}, with k0 flipped {flipped:.3f}, without k0 {dropped:.3f}", flush=True)
    assert radius < 1e-3
    assert flipped > 1 and dropped > 1


def test_bounded_loop_keeps_the_ntf_poles():
    target = ntf.synthesize(4, 64, "optimal", 1.5)
    poles = ct.closed_loop_poles(ct.realize(target, 0.5))
    wanted = np.append(target.poles, 0.0)
    distance = max(np.abs(wanted - pole).min() for pole in poles)
    print(f"  order 4: CT loop poles within {distance:.1e} of the NTF poles and one at 0", flush=True)
    assert distance < 1e-6


def test_rc_values_for_100_kohm():
    # C1 = 1 / (b1 fs Rin) = 1 / (32e6 x 100e3) = 312.5 fF; a2 = 2 takes 50 kOhm on C2 = 312.5 fF;
    # each k0 resistor carries k0 / (1 - 0.5) = 1.75, so 100 / 1.75 = 57.14 kOhm.
    print("RC values of the design for Rin = 100 kOhm", flush=True)
    rows = ct.components(ct.realize(ntf.synthesize(2, 64), 0.5), 32e6, 100e3)
    found = {(row.integrator, row.path): row for row in rows}
    for row in rows:
        print(f"  {row.integrator} {row.path:<20} {row.coefficient:8.4f} {row.r_ohm / 1e3:8.3f} kOhm {row.c_f * 1e15:7.2f} fF", flush=True)
    assert found[1, "input"].c_f == pytest.approx(312.5e-15, rel=1e-6, abs=0)
    assert found[1, "DAC"].r_ohm == pytest.approx(100e3)
    assert found[2, "integrator 1"].c_f == pytest.approx(312.5e-15, rel=1e-6, abs=0)
    assert found[2, "DAC"].r_ohm == pytest.approx(50e3)
    assert found[2, "k0, retimed bit"].r_ohm == pytest.approx(100e3 / 1.75)
    assert found[2, "k0, re-sampled bit"].r_ohm == pytest.approx(100e3 / 1.75)
    assert found[2, "DAC"].rc_s == pytest.approx(1 / (2 * 32e6), rel=1e-6, abs=0)


@pytest.mark.parametrize("eld", [-0.1, 1.0, 1.5, "half", True])
def test_eld_outside_a_period_fails(eld):
    print(f"ELD {eld!r}", flush=True)
    with pytest.raises(SpecError, match="eld_fraction"):
        ct.realize(ntf.synthesize(2, 64), eld)


@pytest.mark.parametrize("stretch, accepted", [(2.5e-7, True), (3.8e-7, False)])
def test_detuned_resonator_just_inside_and_just_past_the_tolerance(stretch, accepted):
    # Stretching the resonator angles but not the NTF zeros detunes the CT resonator, so its
    # pulse response misses 1/NTF - 1 by about 0.79e-6 and 1.19e-6 of the largest sample.
    print(f"order 2, optimal zeros, resonator angle stretched by 1 + {stretch:g}", flush=True)
    target = ntf.synthesize(2, 64, "optimal")
    detuned = target._replace(angles=target.angles * (1 + stretch))
    if accepted:
        loop = ct.realize(detuned, 0.5)
        print(f"  realised, miss {loop.mismatch:.3e}", flush=True)
        assert 0.7e-6 < loop.mismatch < 1e-6
    else:
        with pytest.raises(ArithmeticError, match="misses the DT loop filter by 1.19e-06") as error:
            ct.realize(detuned, 0.5)
        print(f"  {error.value}", flush=True)


def test_miss_equal_to_the_tolerance_is_accepted(monkeypatch):
    print("set the tolerance to the exact miss of a detuned loop, which must still realise", flush=True)
    target = ntf.synthesize(2, 64, "optimal")
    detuned = target._replace(angles=target.angles * (1 + 2.5e-7))
    monkeypatch.setattr(ct, "TOLERANCE", 1.0)
    miss = ct.realize(detuned, 0.5).mismatch
    monkeypatch.setattr(ct, "TOLERANCE", miss)
    print(f"  tolerance and miss {miss:.6e}", flush=True)
    assert ct.realize(detuned, 0.5).mismatch == miss
