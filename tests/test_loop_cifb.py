"""CIFB realisation"""

from functools import lru_cache
from math import comb

import numpy as np
import pytest

from simdeltaclock.loop import cifb, ntf

GRID = np.concatenate([[0.0], np.geomspace(1e-6, 0.5, 2000)])
DESIGNS = [(order, zeros, bound) for order in range(1, 7) for zeros in ("dc", "optimal") for bound in (None, 1.5)]


@lru_cache
def synthesize(order, zeros, bound):
    return ntf.synthesize(order, 64, zeros, bound)


def test_first_order_textbook_coefficients():
    # NTF = 1 - z^-1, so L1 = 1/NTF - 1 = 1 / (z - 1) = a1 / (z - 1): a1 = 1.
    # Unity STF: L0 = b1 / (z - 1) + b2 = L1 + 1 with b1 = a1, b2 = 1.
    print("order 1: a = 1, b unity = (1, 1), b filtering = (1, 0)", flush=True)
    target = ntf.synthesize(1, 64)
    unity, filtering = cifb.realize(target, "unity"), cifb.realize(target, "filtering")
    print(f"  a {unity.a}, b {unity.b} and {filtering.b}, c {unity.c}, g {unity.g}", flush=True)
    assert np.allclose(unity.a, [1]) and np.allclose(unity.c, [1]) and np.allclose(unity.g, [0])
    assert np.allclose(unity.b, [1, 1]) and np.allclose(filtering.b, [1, 0])


def test_second_order_textbook_coefficients():
    # NTF = (1 - z^-1)^2, so L1 = (2 z - 1) / (z - 1)^2. The chain gives
    # a1 / (z - 1)^2 + a2 / (z - 1) = (a2 z + a1 - a2) / (z - 1)^2: a2 = 2 and a1 - a2 = -1, so a1 = 1.
    print("order 2: a = (1, 2), b unity = (1, 2, 1), b filtering = (1, 0, 0)", flush=True)
    target = ntf.synthesize(2, 64)
    unity, filtering = cifb.realize(target, "unity"), cifb.realize(target, "filtering")
    print(f"  a {unity.a}, b {unity.b} and {filtering.b}, c {unity.c}, g {unity.g}", flush=True)
    assert np.allclose(unity.a, [1, 2]) and np.allclose(unity.c, [1, 1]) and np.allclose(unity.g, [0, 0])
    assert np.allclose(unity.b, [1, 2, 1]) and np.allclose(filtering.b, [1, 0, 0])


def test_higher_orders_give_binomial_coefficients():
    print("zeros at DC: a_i = C(n, i - 1), so a = (1, 3, 3) for order 3", flush=True)
    for order in range(3, 7):
        a = cifb.realize(ntf.synthesize(order, 64)).a
        expected = [comb(order, i) for i in range(order)]
        print(f"  order {order}: {np.round(a, 6)}", flush=True)
        assert np.allclose(a, expected)


@pytest.mark.parametrize("order, zeros, bound", DESIGNS)
def test_realised_ntf_equals_the_synthesised_ntf(order, zeros, bound):
    target = synthesize(order, zeros, bound)
    realised = cifb.realize(target)
    numerator, denominator = cifb.transfer(realised)[0]
    error = max(np.abs(numerator - target.numerator).max(), np.abs(denominator - target.denominator).max())
    print(f"  order {order}, {zeros}, bound {bound}: NTF polynomials differ by {error:.1e}, g {np.round(realised.g, 6)}", flush=True)
    assert error < 1e-9
    assert cifb.mismatch(realised, target) < 1e-6


@pytest.mark.parametrize("order, zeros, bound", DESIGNS)
def test_unity_stf_is_one_at_every_frequency(order, zeros, bound):
    target = synthesize(order, zeros, bound)
    response = cifb.stf(cifb.realize(target, "unity"), GRID)
    error = np.abs(response - 1).max()
    print(f"  order {order}, {zeros}, bound {bound}: |STF - 1| at most {error:.1e} from DC to fs/2", flush=True)
    assert error < 1e-9


@pytest.mark.parametrize("order", range(1, 7))
def test_filtering_stf_has_unity_dc_gain_and_no_gain_out_of_band(order):
    # With the poles of (1 - z^-1)^n at 0, b = (a1, 0, ...) gives STF = a1 / z^n = z^-n.
    target = ntf.synthesize(order, 64)
    response = cifb.stf(cifb.realize(target, "filtering"), GRID)
    band = GRID >= 1 / 128
    print(f"  order {order}: DC gain {response[0].real:.12f}, largest |STF| out of band {np.abs(response[band]).max():.12f}", flush=True)
    assert abs(response[0] - 1) < 1e-12
    assert np.allclose(response, np.exp(-2j * np.pi * GRID * order), atol=1e-9)
    assert np.abs(response[band]).max() <= 1 + 1e-12


def test_unknown_stf_fails():
    print("an STF named flat", flush=True)
    with pytest.raises(ValueError, match="stf"):
        cifb.realize(ntf.synthesize(2, 64), "flat")
