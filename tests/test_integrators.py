"""Integrator resistors and capacitors"""

import numpy as np
import pytest

from simdeltaclock.loop import ct, ntf
from simdeltaclock.sizing import integrators, scaling

FS = 32e6
UNIT = 2619.5
TARGET = ntf.synthesize(2, 64)
SCALED = scaling.scale_states(ct.realize(TARGET, 0.5), [10.2, 28.0])


def test_square_capacitor_by_hand():
    # 30 x 30 um: 900 um2 x 1.5 fF + 120 um x 40 aF = 1.3548 pF, as the passives run gives at tt
    print(f"30 um square: {integrators.square_capacitance(30.0) * 1e12:.4f} pF", flush=True)
    assert integrators.square_capacitance(30.0) == pytest.approx(1.3548e-12, rel=1e-6, abs=0)
    assert integrators.square_side(1.3548e-12) == pytest.approx(30.0)
    with pytest.raises(ValueError, match="above 0"):
        integrators.square_side(0.0)


def test_sized_values_realise_the_scaled_loop():
    sized = integrators.size(SCALED, FS, UNIT, 35)
    first, second = sized
    for integrator in sized:
        for resistor in integrator.resistors:
            print(f"  {integrator.index} {resistor.path:<20} {resistor.units:3d} units {resistor.error:+.3%}", flush=True)

    # check the first integrator by hand: C1 = 1 / (a1 fs R) with a1 = 1 / 10.2
    assert first.value("rin").units == first.value("rdac").units == 35
    assert first.capacitor_f == pytest.approx(10.2 / (FS * 35 * UNIT), rel=1e-3, abs=0)
    assert max(resistor.units for resistor in second.resistors) <= 35

    # the realised loop carries exactly the reported errors
    built = integrators.realised(SCALED, sized, FS)
    assert built.a[1] / SCALED.a[1] - 1 == pytest.approx(second.value("rdac").error, abs=1e-12)
    assert built.c[0] / SCALED.c[0] - 1 == pytest.approx(second.value("rc").error, abs=1e-12)
    assert built.k0 / SCALED.k0 - 1 == pytest.approx(second.value("rk0").error, abs=1e-12)
    largest = max(abs(resistor.error) for integrator in sized for resistor in integrator.resistors)
    assert largest < 0.02

    # and stays stable
    assert ntf.largest(ct.closed_loop_poles(built)) < 0.5


def test_capacitor_halves_the_largest_error():
    print("two paths of 10 units asking for capacitors 1 % apart", flush=True)
    paths = [("input", 1.0), ("DAC", 1.01)]
    chosen, capacitance, side, errors = integrators.balanced(paths, 1.0, 10, 1000.0, FS)
    print(f"  units {[count for _, _, count in chosen]}, {side} um, errors {errors}", flush=True)
    assert [count for _, _, count in chosen] == [10, 10]
    assert errors[0] == pytest.approx(-errors[1], abs=3e-4) and abs(errors[0]) == pytest.approx(0.005, abs=3e-4)


@pytest.mark.parametrize("units", [0, -3, 2.5, True])
def test_bad_reference_units_fail(units):
    print(f"reference units {units!r}", flush=True)
    with pytest.raises(ValueError, match="reference units"):
        integrators.size(SCALED, FS, UNIT, units)


def test_unknown_path_fails():
    print("a path that no resistor name covers", flush=True)
    with pytest.raises(ValueError, match="no resistor name"):
        integrators.key("integrator 5", 2)
    assert integrators.key("integrator 1", 2) == "rc" and integrators.key("integrator 3", 2) == "rg"
    assert np.isclose(SCALED.k0_weight, SCALED.k0 / 0.5)
