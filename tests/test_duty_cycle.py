"""Loop poles against clock duty cycle"""

import importlib.util

import numpy as np

from simdeltaclock.config import ROOT


def load_script():
    spec = importlib.util.spec_from_file_location("duty_cycle", ROOT / "doc" / "scripts" / "duty_cycle.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_half_duty_gives_the_ntf_samples():
    duty = load_script()
    print("pulse response at 50 % against (2 - z^-1) z^-1 / (1 - z^-1)^2 = 2, 3, 4, 5", flush=True)
    samples = duty.pulse_response(0.5)[:4]
    print(f"  {np.round(samples, 4)}", flush=True)
    assert np.allclose(samples, [2, 3, 4, 5], atol=2e-3)
    assert duty.largest_pole(0.5) < 0.1


def test_long_high_time_cuts_the_first_sample():
    duty = load_script()
    print("first sample at 65 %: 0.35 + 0.35^2 / 2 + 2 x 0.35 + 0.875 x 0.7 = 1.374", flush=True)
    assert abs(duty.pulse_response(0.65)[0] - 1.374) < 2e-3


def test_pole_leaves_the_circle_on_both_sides():
    duty = load_script()
    for high, inside in ((0.40, False), (0.45, True), (0.60, True), (0.65, False)):
        pole = duty.largest_pole(high)
        print(f"  high time {100 * high:.0f} %: largest pole {pole:.3f}", flush=True)
        assert (pole < 1) == inside
