"""The loop from the design file and with a measured delay"""

import math

import numpy as np
import pytest

from simdeltaclock.config import SpecError, load_spec
from simdeltaclock.loop import delay, report

FS = 32e6


def loop():
    return report.build(load_spec(), "design/spec.toml").loops["filtering"]


DESIGN = {
    "integrator1": {"rin_ohm": 100e3, "rdac_ohm": 100e3, "c1_pf": 3.125},
    "integrator2": {"rc_ohm": 20e3, "rdac_ohm": 80e3, "rk0_ohm": 50e3, "c2_pf": 3.125},
}


def test_coefficients_by_hand():
    print("coefficients of a made-up design file against 1 / (R C fs)", flush=True)
    built = delay.from_design(loop(), DESIGN, FS)
    # 100 kOhm on 3.125 pF at 32 MHz is 0.1, 20 kOhm 0.5, 80 kOhm 0.125 and 50 kOhm 0.2
    assert built.a == pytest.approx([0.1, 0.125])
    assert built.b[:2] == pytest.approx([0.1, 0.0])
    assert built.c[0] == pytest.approx(0.5)
    assert built.k0_weight == pytest.approx(0.2)
    assert built.k0 == pytest.approx(0.1)


def test_bad_design_value_fails():
    print("a design file with a capacitor of 0 pF", flush=True)
    design = {name: dict(table) for name, table in DESIGN.items()}
    design["integrator2"]["c2_pf"] = 0.0
    with pytest.raises(SpecError, match="c2_pf"):
        delay.from_design(loop(), design, FS)


def test_delay_keeps_the_k0_height():
    print("a 0.5 ns delay moves the DAC edge and keeps the k0 resistors' pulse", flush=True)
    built = delay.from_design(loop(), DESIGN, FS)
    moved = delay.with_delay(built, 0.5e-9, FS)
    assert moved.eld == pytest.approx(0.5 + 0.016)
    assert moved.k0_weight == pytest.approx(built.k0_weight)
    assert delay.with_delay(built, 0.0, FS).k0 == pytest.approx(built.k0)


@pytest.mark.parametrize("value", [-1e-12, 15.7e-9, math.nan])
def test_delay_outside_the_period_fails(value):
    print(f"a delay of {value} s", flush=True)
    with pytest.raises(ValueError):
        delay.with_delay(delay.from_design(loop(), DESIGN, FS), value, FS)


def test_longer_delay_moves_the_pole_out():
    print("the largest pole grows with the delay", flush=True)
    built = delay.from_design(loop(), DESIGN, FS)
    plain, delayed = delay.check(built, FS, 250e3, 2e-9, 1.0)
    _, longer = delay.check(built, FS, 250e3, 4e-9, 1.0)
    print(f"  poles {plain.largest_pole:.4f}, {delayed.largest_pole:.4f}, {longer.largest_pole:.4f}", flush=True)
    assert plain.largest_pole < delayed.largest_pole < longer.largest_pole
