"""State scaling"""

import math

import numpy as np
import pytest

from simdeltaclock.bench import fft
from simdeltaclock.loop import behave, ct, ntf
from simdeltaclock.sizing import scaling

FS = 32e6
BW = 250e3
FACTORS = [10.2, 28.0]


@pytest.mark.parametrize("zeros", ["dc", "optimal"])
def test_scaled_pulse_response_is_unchanged(zeros):
    target = ntf.synthesize(2, 64, zeros)
    loop = ct.realize(target, 0.5)
    scaled = scaling.scale_states(loop, FACTORS)
    wanted = ntf.loop_filter_impulse(target, ct.CHECK)
    miss = np.max(np.abs(ct.pulse_response(scaled) - wanted)) / np.max(np.abs(wanted))
    print(f"{zeros} zeros, states divided by {FACTORS}: pulse response within {miss:.1e} of 1/NTF - 1", flush=True)
    assert miss < 1e-9
    assert scaled.a[0] == pytest.approx(loop.a[0] / FACTORS[0]) and scaled.k0 == pytest.approx(loop.k0 / FACTORS[1])


def test_scaled_loop_gives_the_same_bits_and_smaller_peaks():
    loop = ct.realize(ntf.synthesize(2, 64), 0.5)
    scaled = scaling.scale_states(loop, FACTORS)
    plain = behave.tone(loop, FS, 8192, -6.0, 13, phase=1.0)
    small = behave.tone(scaled, FS, 8192, -6.0, 13, phase=1.0)
    first, second = (fft.sndr(run.bits, FS, BW, 13).sndr_db for run in (plain, small))
    print(f"SQNR at -6 dBFS, phase 1: {first:.4f} dB unscaled, {second:.4f} dB scaled", flush=True)
    assert np.array_equal(plain.bits, small.bits) and second == first
    assert np.allclose(small.peaks * FACTORS, plain.peaks, rtol=1e-9)


@pytest.mark.parametrize("factors", [[1.0], [1.0, 0.0], [1.0, math.nan], [1.0, -2.0]])
def test_bad_factors_fail(factors):
    print(f"scale by {factors}", flush=True)
    with pytest.raises(ValueError, match="scale factors"):
        scaling.scale_states(ct.realize(ntf.synthesize(2, 64), 0.5), factors)


def stub(peaks_by_rc):
    return lambda ct, fs_hz, rc_factor: np.array(peaks_by_rc[rc_factor])


LOOP = ct.realize(ntf.synthesize(2, 64), 0.5)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_tightest_corner_decides_in_either_order(order):
    # slow needs 1.0 x 0.6 / (0.7 x 0.4) = 2.1429 on x1, fast 1.2 x 0.6 / (0.7 x 0.48) = 2.1429 x 1.0001
    corners = {
        "slow": scaling.Corner(1.2, 0.4),
        "fast": scaling.Corner(0.8, 0.48),
    }
    corners = {name: corners[name] for name in order}
    found = scaling.scale(LOOP, FS, 0.6, corners, 0.7, swing=stub({1.2: [1.0, 5.0], 0.8: [1.2001, 3.0]}))
    print(f"corners in order {order}: factors {found.factors}, set by {found.deciding}", flush=True)
    assert found.deciding == ["fast", "slow"]
    assert found.factors[0] == pytest.approx(1.2001 * 0.6 / (0.7 * 0.48))
    assert found.factors[1] == pytest.approx(5.0 * 0.6 / (0.7 * 0.4))

    # check that the deciding corner sits exactly at the share and the other below it
    percent = {swing.corner: found.percent(swing) for swing in found.swings}
    assert percent["fast"][0] == pytest.approx(70.0) and percent["slow"][0] < 70.0
    assert percent["slow"][1] == pytest.approx(70.0) and percent["fast"][1] < 70.0


@pytest.mark.parametrize("corner", [
    scaling.Corner(1.0, math.nan),
    scaling.Corner(1.0, 0.0),
    scaling.Corner(0.0, 0.5),
    scaling.Corner(-1.0, 0.5),
    scaling.Corner(True, 0.5),
    scaling.Corner("1.0", 0.5),
])
def test_garbled_corner_fails(corner):
    print(f"scale at {corner}", flush=True)
    with pytest.raises(ValueError, match="corner tt"):
        scaling.scale(LOOP, FS, 0.6, {"tt": corner}, swing=stub({1.0: [1.0, 1.0]}))


@pytest.mark.parametrize("peaks", [[1.0, math.nan], [1.0], [0.0, 1.0]])
def test_garbled_swing_fails(peaks):
    print(f"a swing of {peaks}", flush=True)
    with pytest.raises(ValueError, match="swing"):
        scaling.scale(LOOP, FS, 0.6, {"tt": scaling.Corner(1.0, 0.5)}, swing=stub({1.0: peaks}))


def test_runaway_loop_and_empty_corners_fail():
    print("a peak just past a hundred times full scale, then no corners", flush=True)
    with pytest.raises(scaling.Unstable, match="runs away at tt"):
        scaling.scale(LOOP, FS, 0.6, {"tt": scaling.Corner(1.0, 0.5)}, swing=stub({1.0: [1.0, 100.01]}))
    assert scaling.scale(LOOP, FS, 0.6, {"tt": scaling.Corner(1.0, 0.5)}, swing=stub({1.0: [1.0, 100.0]}))
    with pytest.raises(ValueError, match="no corners"):
        scaling.scale(LOOP, FS, 0.6, {})


def test_short_swing_runs_fail():
    print("a swing run of 8191 cycles or three phases", flush=True)
    with pytest.raises(ValueError, match="8192"):
        scaling.peaks(LOOP, FS, 1.0, cycles=8191)
    with pytest.raises(ValueError, match="phases"):
        scaling.peaks(LOOP, FS, 1.0, phases=3)


def test_swing_grows_as_rc_shrinks():
    small, nominal, large = (scaling.peaks(LOOP, FS, factor, level_dbfs=-4.0) for factor in (0.81, 1.0, 1.21))
    print(f"peaks at -4 dBFS, RC -19 %: {small}, nominal: {nominal}, +21 %: {large}", flush=True)
    assert np.all(small > nominal) and np.all(nominal > large)

    # compare with the plan's figures at -4 dBFS, 3.9 and 9.4 at -19 %, 2.4 and 4.1 at +21 %
    assert small == pytest.approx([3.9, 9.4], rel=0.15) and large == pytest.approx([2.4, 4.1], rel=0.15)
