"""NTF synthesis"""

import numpy as np
import pytest

from simdeltaclock.config import SpecError
from simdeltaclock.loop import cifb, ntf

BAND = np.linspace(0.0, 0.5, 4097)[1:]


def test_optimum_zeros_match_hand_values():
    print("optimum zeros over the band edge: 1/sqrt(3); 0, sqrt(3/5); sqrt(3/7 -+ 2/7 sqrt(6/5))", flush=True)
    inner, outer = np.sqrt(3 / 7 - 2 / 7 * np.sqrt(6 / 5)), np.sqrt(3 / 7 + 2 / 7 * np.sqrt(6 / 5))
    for order, expected in ((1, [0.0]), (2, [1 / np.sqrt(3)]), (3, [0.0, np.sqrt(3 / 5)]), (4, [inner, outer])):
        found = ntf.optimum_zeros(order)
        print(f"  order {order}: {np.round(found, 5)}", flush=True)
        assert np.allclose(found, expected, atol=1e-12)


def test_optimum_zeros_sit_in_band_on_the_unit_circle():
    for order in range(1, 7):
        target = ntf.synthesize(order, 64, "optimal")
        angles = np.abs(np.angle(target.zeros))
        print(f"  order {order}: largest zero at {angles.max() * 64 / np.pi:.4f} of the band edge", flush=True)
        assert np.allclose(np.abs(target.zeros), 1.0)
        assert angles.max() < np.pi / 64


def test_default_ntf_is_the_double_differentiator():
    print("order 2, zeros at DC, no bound: (1 - z^-1)^2 with both poles at 0", flush=True)
    target = ntf.synthesize(2, 64)
    assert np.allclose(target.numerator, [1, -2, 1])
    assert np.allclose(target.denominator, [1, 0, 0])
    print(f"  loop filter samples {ntf.loop_filter_impulse(target, 5)}", flush=True)
    assert np.allclose(ntf.loop_filter_impulse(target, 5), [0, 2, 3, 4, 5])


@pytest.mark.parametrize("zeros", ["dc", "optimal"])
@pytest.mark.parametrize("bound", [1.5, 3.0])
def test_lee_bounded_ntf_meets_its_bound_with_poles_inside(zeros, bound):
    for order in range(1, 7):
        target = ntf.synthesize(order, 64, zeros, bound)
        gain = ntf.peak(BAND, ntf.factored_response(target.zeros, target.poles, BAND))[0]
        radius = ntf.largest(target.poles)
        print(f"  order {order}, {zeros}, bound {bound}: peak {gain:.6f}, largest pole {radius:.4f}", flush=True)
        assert bound - 1e-6 <= gain <= bound + 1e-9
        assert radius < 1


def test_lee_bounded_one_bit_loops_stay_bounded_and_the_unbounded_do_not():
    n = np.arange(16384)
    tone = 0.5 * np.sin(2 * np.pi * n * 250e3 / 3 / 32e6)
    for order in range(3, 7):
        bounded = cifb.simulate(cifb.realize(ntf.synthesize(order, 64, "dc", 1.5)), tone)[1]
        print(f"  order {order}, |NTF| <= 1.5: largest comparator input {np.abs(bounded).max():.3f}", flush=True)
        assert np.abs(bounded).max() < 10

    # run the same check on the fourth-order differentiator, whose peak gain of 16 must fail it
    unbounded = cifb.simulate(cifb.realize(ntf.synthesize(4, 64)), tone)[1]
    print(f"  order 4, no bound: largest comparator input {np.abs(unbounded).max():.3g}", flush=True)
    assert np.abs(unbounded).max() > 1e3


def test_peak_picks_the_greatest_magnitude_in_either_order():
    print("peak of unequal values, both orders, with a negative and a complex value", flush=True)
    assert ntf.peak([1.0, 2.0], [0.5, 3.0]) == (3.0, 2.0)
    assert ntf.peak([1.0, 2.0], [3.0, 0.5]) == (3.0, 1.0)
    assert ntf.peak([1.0, 2.0], [-4.0, 3j]) == (4.0, 1.0)
    assert ntf.peak([1.0, 2.0], [3j, -4.0]) == (4.0, 2.0)


def test_largest_picks_the_greatest_radius_in_either_order():
    print("largest pole of unequal sets, both orders", flush=True)
    assert ntf.largest([0.5, 0.9j]) == pytest.approx(0.9)
    assert ntf.largest([0.9j, 0.5]) == pytest.approx(0.9)
    assert ntf.largest([-1.2, 0.3 + 0.4j]) == pytest.approx(1.2)
    assert ntf.largest([0.3 + 0.4j, -1.2]) == pytest.approx(1.2)


@pytest.mark.parametrize("arguments, field", [
    ((0, 64), "order"),
    ((7, 64), "order"),
    ((True, 64), "order"),
    ((2, 3.9), "bw_hz"),
    ((2, 64, "middle"), "ntf_zeros"),
    ((2, 64, "dc", 1.0), "ntf_max_gain"),
    ((6, 4, "optimal", 1.5), "ntf_max_gain"),
])
def test_bad_arguments_name_their_field(arguments, field):
    print(f"synthesize{arguments} must name {field}", flush=True)
    with pytest.raises(SpecError, match=field):
        ntf.synthesize(*arguments)
