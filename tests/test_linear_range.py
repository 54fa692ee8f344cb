"""OTA linear output range"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from simdeltaclock import spice
from simdeltaclock.config import load_design
from simdeltaclock.sizing import linear_range

CASES = Path(__file__).resolve().parent / "cases"

# tanh(x) / x falls 1 dB below 1 at this x
EDGE = brentq(lambda x: math.tanh(x) / x - 10 ** (-1 / 20), 0.1, 2.0)


def tanh_curve(start, stop, amplitude=0.4, scale=1e-3, offset=0.0, points=4001):
    vin = np.linspace(start, stop, points)
    return vin, amplitude * np.tanh((vin - offset) / scale)


def test_tanh_against_hand_calculation():
    print(f"tanh of 0.4 V and 1 mV, offset 0.3 mV, 1 dB point at x = {EDGE:.5f}", flush=True)
    vin, vout = tanh_curve(-5e-3, 5e-3, offset=0.3e-3)
    found = linear_range.pick(vin, vout)
    print(f"  {found}", flush=True)
    assert found.offset_v == pytest.approx(0.3e-3, abs=1e-8)
    assert found.gain == pytest.approx(400.0, rel=1e-4)
    assert found.pos_v == pytest.approx(0.4 * math.tanh(EDGE), rel=1e-3)
    assert found.neg_v == pytest.approx(-0.4 * math.tanh(EDGE), rel=1e-3)
    assert found.range_v == pytest.approx(0.4 * math.tanh(EDGE), rel=1e-3)


def test_sweep_just_past_and_short_of_the_edge():
    print("tanh swept to 1.002 and to 0.998 of its 1 dB point", flush=True)
    vin, vout = tanh_curve(-1.002 * EDGE * 1e-3, 1.002 * EDGE * 1e-3)
    assert linear_range.pick(vin, vout).range_v == pytest.approx(0.4 * math.tanh(EDGE), rel=1e-3)
    vin, vout = tanh_curve(-1.002 * EDGE * 1e-3, 0.998 * EDGE * 1e-3)
    with pytest.raises(linear_range.RangeError, match="positive side never reaches 1 dB") as error:
        linear_range.pick(vin, vout)
    print(f"  {error.value}", flush=True)


def test_tighter_side_in_both_orders():
    narrow, wide = (0.3, 0.75e-3), (0.5, 1.25e-3)
    for low, high, side in ((narrow, wide, "negative"), (wide, narrow, "positive")):
        print(f"  {side} side tighter", flush=True)
        vin = np.linspace(-5e-3, 5e-3, 4001)
        vout = np.where(vin < 0, low[0] * np.tanh(vin / low[1]), high[0] * np.tanh(vin / high[1]))
        found = linear_range.pick(vin, vout)
        assert found.gain == pytest.approx(400.0, rel=1e-4)
        assert found.neg_v == pytest.approx(-low[0] * math.tanh(EDGE), rel=1e-3)
        assert found.pos_v == pytest.approx(high[0] * math.tanh(EDGE), rel=1e-3)
        assert found.range_v == pytest.approx(0.3 * math.tanh(EDGE), rel=1e-3)


def test_two_points_below_the_balance_point():
    # Straight at a gain of 400, clipped at 1.2 steps below and 1.5 steps above the balance point. A point
    # counts on a side when it lies more than half a step from the balance point.
    step = 1e-4
    vin = step * np.arange(-2, 9)
    limit = 10 ** (-1 / 20)
    for nearer, counted in ((0.55, True), (0.45, False)):
        offset = (nearer - 1) * step
        vout = np.clip(400 * (vin - offset), -400 * 1.2 * step, 400 * 1.5 * step)
        print(f"  nearer point below {nearer} steps from the balance point", flush=True)
        if not counted:
            with pytest.raises(linear_range.RangeError, match="end of the sweep"):
                linear_range.pick(vin, vout)
            continue

        # compression between the two points below, by hand
        found = linear_range.pick(vin, vout)
        near, far = -400 * nearer * step, -400 * 1.2 * step
        share = (1 - limit) / (1 - 1.2 / (1 + nearer))
        print(f"  {found}", flush=True)
        assert found.gain == pytest.approx(400.0, rel=1e-9)
        assert found.offset_v == pytest.approx(offset, rel=1e-9, abs=0)
        assert found.neg_v == pytest.approx(near + share * (far - near), rel=1e-9)


def test_garbled_curves_fail():
    vin, vout = tanh_curve(-5e-3, 5e-3)
    spoiled = vout.copy()
    spoiled[100] = math.nan
    cases = {
        "a NaN": (vin, spoiled, "not finite"),
        "ten points": (vin[::400][:10], vout[::400][:10], "at least 11"),
        "a straight line": (vin, 400 * vin, "never reaches 1 dB"),
        "no zero crossing": (vin, vout + 0.5, "never crosses zero"),
        "a falling curve": (vin, -vout, "not positive"),
        "two crossings": (vin, vout**2 - 0.01, "crosses zero 2 times"),
        "a shorter output": (vin, vout[:-1], "shapes differ"),
        "a falling sweep": (vin[::-1], vout, "not strictly rising"),
        "text": (vin, ["0.1"] * 3 + ["x"] * (len(vin) - 3), "not numeric"),
    }
    for name, (sweep, curve, message) in cases.items():
        print(f"  {name}", flush=True)
        with pytest.raises(linear_range.RangeError, match=message):
            linear_range.pick(sweep, curve)


def test_garbled_transfer_file_fails(tmp_path):
    print("  missing file, wrong header, unparsed row", flush=True)
    with pytest.raises(linear_range.RangeError, match="not found"):
        linear_range.read_transfer(tmp_path / "none.txt")
    with pytest.raises(linear_range.RangeError, match="header"):
        linear_range.read_transfer(CASES / "transfer_wrong_header.txt")
    with pytest.raises(linear_range.RangeError, match="unparsed"):
        linear_range.read_transfer(CASES / "transfer_unparsed.txt")


def test_real_ota_at_tt(tmp_path):
    print("sweep the OTA open loop at tt", flush=True)
    found = linear_range.measure(["tt"], folder=tmp_path)["tt"]
    print(f"  {found}", flush=True)
    bench = tmp_path / "bench" / "benches" / "ota1_dc.sp"
    rnext = load_design()["integrator1"]["rnext_ohm"]
    assert f"rnp outp vcm {rnext}\n" in bench.read_text()

    # read the output devices at the balance point
    control = "\n".join((
        ".control",
        f"alter vdiff dc = {found.offset_v!r}",
        "op",
        "let vdsat6 = abs(@n.xdut.xm6a.nsg13_lv_pmos[vdss])",
        "let vdsat7 = abs(@n.xdut.xm7a.nsg13_lv_nmos[vdss])",
        "let supply = v(vdd)",
        "let common = v(vcm)",
        "print vdsat6 vdsat7 supply common",
        ".endc",
    ))
    op = spice.run(bench, tmp_path / "op", spice.corner_header("tt"), control=control, expect=["vdsat6", "vdsat7", "supply", "common"])
    vdd, vcm = op.figures["supply"], op.figures["common"]
    up = vdd - vcm - op.figures["vdsat6"]
    down = vcm - op.figures["vdsat7"]
    estimate = 2 * min(up, down)
    print(f"  headroom up {up:.3f} V, down {down:.3f} V, estimate {estimate:.3f} V differential", flush=True)

    # The CMFB sense pairs let the output common mode sag at large swings, so the 1 dB point comes
    # before an output device leaves saturation. Expect 0.5 to 1.0 times the estimate.
    assert 0.5 * estimate <= found.range_v <= estimate

    # compare the gain with the ota bench's .ac gain at 100 Hz
    ota = linear_range.bench("ota1", tmp_path / "ac")
    ac = spice.run(ota, tmp_path / "ac" / "tt", spice.corner_header("tt"), expect=["dc_gain_db"])
    gain_db = 20 * math.log10(found.gain)
    print(f"  gain {gain_db:.2f} dB from .dc, {ac.figures['dc_gain_db']:.2f} dB from .ac", flush=True)
    assert gain_db == pytest.approx(ac.figures["dc_gain_db"], abs=0.3)
