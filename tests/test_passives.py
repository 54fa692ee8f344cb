"""Corner values of rppd and cap_cmim"""

import math
from pathlib import Path

import pytest

from simdeltaclock import spice
from simdeltaclock.config import SpecError
from simdeltaclock.sizing import passives

CASES = Path(__file__).resolve().parent / "cases"

# kit values read from cornerRES.lib, cornerCAP.lib, resistors_mod.lib and capacitors_mod.lib
SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
AREA_F_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CORNERS = {
    "tt": (27, "typ", "typ"),
    "ss_hot": (125, "bcs", "bcs"),
    "ss_cold": (-40, "wcs", "wcs"),
    "ff_hot": (125, "wcs", "wcs"),
    "ff_cold": (-40, "bcs", "bcs"),
}


def hand_resistance(corner, width_um=2.0, length_um=20.0):
    temp, res, _ = CORNERS[corner]
    rise = temp - 27

    # The rppd subcircuit widens the body by 6 nm and r3_cmc adds its own xw of 6 nm.
    body = SHEET_OHM[res] * length_um / (width_um + 0.012) * (1 + 170e-6 * rise + 0.4e-6 * rise**2)
    heads = 2 * 35.0 / width_um * (1 - 950e-6 * rise)
    return body + heads


def hand_capacitance(corner, width_um=30.0, length_um=30.0):
    temp, _, cap = CORNERS[corner]
    rise = temp - 27
    plate = AREA_F_UM2[cap] * width_um * length_um + 40e-18 * 2 * (width_um + length_um)
    return plate * (1 + 3.6e-6 * rise + 2e-9 * rise**2)


def test_corners_against_hand_calculation(tmp_path):
    print("run rppd 2 x 20 um and cap_cmim 30 x 30 um at every corner", flush=True)
    table = passives.measure(folder=tmp_path)
    assert list(table) == list(CORNERS)
    for corner, row in table.items():
        resistance, capacitance = hand_resistance(corner), hand_capacitance(corner)
        print(
            f"  {corner:<8} R {row.resistance_ohm:8.1f} ohm (hand {resistance:8.1f})  "
            f"C {1e12 * row.capacitance_f:7.4f} pF (hand {1e12 * capacitance:7.4f})  "
            f"R/Rtt {row.resistance_ratio:.4f}  C/Ctt {row.capacitance_ratio:.4f}  RC {row.rc_ratio:.4f}",
            flush=True,
        )
        assert row.resistance_ohm == pytest.approx(resistance, rel=0.01)
        assert row.capacitance_f == pytest.approx(capacitance, rel=0.01, abs=0)
        assert row.rc_ratio == pytest.approx(row.resistance_ratio * row.capacitance_ratio)

    # check the loop's RC spread
    assert table["tt"].rc_ratio == 1.0
    assert 0.78 < table["ss_hot"].rc_ratio < 0.86
    assert 1.16 < table["ss_cold"].rc_ratio < 1.24


def test_other_sizes_scale(tmp_path):
    print("run rppd 2 x 10 um and cap_cmim 15 x 15 um at tt", flush=True)
    table = passives.measure(["tt"], length_um=10.0, cap_width_um=15.0, cap_length_um=15.0, folder=tmp_path)
    row = table["tt"]
    print(f"  R {row.resistance_ohm:.1f} ohm  C {1e12 * row.capacitance_f:.4f} pF", flush=True)
    assert row.resistance_ohm == pytest.approx(hand_resistance("tt", length_um=10.0), rel=0.01)
    assert row.capacitance_f == pytest.approx(hand_capacitance("tt", 15.0, 15.0), rel=0.01, abs=0)


def test_ratios_need_positive_values():
    print("ratios just past zero, at zero, NaN, garbled and without tt", flush=True)
    good = passives.ratios({"tt": (2000.0, 1e-12), "ss_hot": (1800.0, 1e-18)})
    assert good["ss_hot"].capacitance_ratio == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert good["ss_hot"].rc_ratio == pytest.approx(0.9e-6, rel=1e-6, abs=0)
    for bad in ((2000.0, 0.0), (math.nan, 1e-12), (2000.0, -1e-12), (2000.0, "1p"), (2000.0,), None):
        print(f"  ss_hot given {bad!r}", flush=True)
        with pytest.raises(spice.SimulationError):
            passives.ratios({"tt": (2000.0, 1e-12), "ss_hot": bad})
    with pytest.raises(spice.SimulationError, match="reference corner tt"):
        passives.ratios({"ss_hot": (1800.0, 1e-12)})


def test_bad_sizes_and_kit_fail(tmp_path):
    for size in (0.0, -2.0, math.nan, "2u"):
        print(f"  width {size!r}", flush=True)
        with pytest.raises(SpecError, match="width_um"):
            passives.measure(["tt"], width_um=size, folder=tmp_path)

    # a limits file naming the kit nokit
    print("  limits naming the kit nokit", flush=True)
    with pytest.raises(SpecError, match="nokit"):
        passives.measure(folder=tmp_path, limits=CASES / "passives_nokit_limits.toml")
