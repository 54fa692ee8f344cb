"""OTA headroom check"""

import argparse
import math

from simdeltaclock.checks import headroom

MINIMUM_MV = 50


def points(**devices):
    """Every listed device at 100 mV of margin, except those given."""
    table = {device: (0.3, 0.2) for device, _, _ in headroom.DEVICES}
    table.update(devices)
    return table


def test_just_under_fails_and_just_over_passes():
    print("xmt at 49.9 mV and at 50.1 mV", flush=True)
    under = headroom.judge({"ss_hot": points(xmt=(0.2499, 0.2))}, MINIMUM_MV)
    over = headroom.judge({"ss_hot": points(xmt=(0.2501, 0.2))}, MINIMUM_MV)
    print(f"  {headroom.last_line(under)}", flush=True)
    print(f"  {headroom.last_line(over)}", flush=True)
    assert not under.passed and under.device == "xmt" and math.isclose(under.margin_mv, 49.9)
    assert over.passed and over.device == "xmt"


def test_pmos_signs_are_taken_as_magnitudes():
    print("xm3 with negative vds and vdsat", flush=True)
    verdict = headroom.judge({"ss_cold": points(xm3=(-0.24, -0.2))}, MINIMUM_MV)
    assert not verdict.passed and verdict.device == "xm3" and math.isclose(verdict.margin_mv, 40.0)


def test_worst_device_does_not_depend_on_order():
    print("xmta at 60 mV and xm4 at 70 mV, in both orders", flush=True)
    forward = {"ss_cold": points(xmta=(0.26, 0.2), xm4=(0.27, 0.2))}
    backward = {"ss_cold": dict(reversed(list(forward["ss_cold"].items())))}
    first = headroom.judge(forward, MINIMUM_MV)
    second = headroom.judge(backward, MINIMUM_MV)
    assert (first.device, first.margin_mv) == (second.device, second.margin_mv)
    assert first.device == "xmta" and first.passed

    # swap the corners too
    both = {"ss_cold": points(xmta=(0.27, 0.2)), "ss_hot": points(xmta=(0.26, 0.2))}
    swapped = dict(reversed(list(both.items())))
    assert headroom.judge(both, MINIMUM_MV).corner == headroom.judge(swapped, MINIMUM_MV).corner == "ss_hot"


def test_missing_operating_point_fails():
    print("xm7b left out", flush=True)
    table = points()
    del table["xm7b"]
    verdict = headroom.judge({"ss_cold": table}, MINIMUM_MV)
    print(f"  {headroom.last_line(verdict)}", flush=True)
    assert not verdict.passed and verdict.device == "xm7b" and verdict.problem

    # an empty run is undecided
    assert not headroom.judge({}, MINIMUM_MV).passed
    assert not headroom.judge({"ss_cold": {}}, MINIMUM_MV).passed


def test_garbled_value_fails():
    for value in (math.nan, "0.3x", None, math.inf, (0.3,)):
        print(f"  xmd1 given {value!r}", flush=True)
        pair = value if isinstance(value, tuple) else (value, 0.1)
        verdict = headroom.judge({"ss_hot": points(xmd1=pair)}, MINIMUM_MV)
        assert not verdict.passed and verdict.device == "xmd1" and verdict.problem


def test_real_check_at_slow_corners(capsys):
    print("run both OTA benches' .op at ss_cold and ss_hot", flush=True)
    code = headroom.main(argparse.Namespace(corners="ss_cold,ss_hot", cells="ota1,ota2"))
    lines = capsys.readouterr().out.splitlines()
    for line in lines:
        print(line, flush=True)

    # check the table is whole and sane
    rows = [line.split() for line in lines if line.startswith(("ota1 ", "ota2 "))]
    assert len(rows) == 4 * len(headroom.DEVICES)
    rows = [[f"{cell} {corner}", *rest] for cell, corner, *rest in rows]
    for corner, device, vds, vdsat, margin, *_ in rows:
        assert 0 < float(vdsat) < 1.08 and 0 < float(vds) < 1.08, (corner, device)
        assert math.isclose(float(margin), 1e3 * (float(vds) - float(vdsat)), abs_tol=1.0)

    # check the verdict agrees with the return code
    assert lines[-1] == "headroom PASS" if code == 0 else lines[-1].startswith("headroom FAIL: ")

    # compare the tail's VDSsat with a hand estimate of 3 to 8 UT near weak inversion
    for corner, kelvin in (("ota1 ss_cold", 233.15), ("ota1 ss_hot", 398.15), ("ota2 ss_cold", 233.15), ("ota2 ss_hot", 398.15)):
        thermal = 8.617e-5 * kelvin
        vdsat = next(float(row[3]) for row in rows if row[0] == corner and row[1] == "xmt")
        print(f"  xmt at {corner}: VDSsat {vdsat:.3f} V = {vdsat / thermal:.1f} UT", flush=True)
        assert 3 * thermal <= vdsat <= 8 * thermal

    # hold the design to the bound
    assert code == 0, lines[-1]
