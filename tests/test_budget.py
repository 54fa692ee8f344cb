"""Noise budget"""

import math

import numpy as np
import pytest

from simdeltaclock import spice
from simdeltaclock.config import load_design
from simdeltaclock.sizing import budget

BW = 250e3
K = 1.380649e-23
VALUES = budget.Values(100e3, 100e3, 1e-12, 50e3, 200e3, 250e3, 2e-12)


def test_target_by_hand():
    # -6 dBFS of 0.6 V is 0.30071 V peak, 0.045214 V2, and 70 dB below that is 4.5214e-9 V2
    found = budget.target_v2(0.6, -6.0, -70.0)
    print(f"target {found:.5e} V2, by hand 4.5214e-09 V2", flush=True)
    assert found == pytest.approx(4.5214e-9, rel=1e-4, abs=0)


def test_resistors_and_ota_left_by_hand():
    total = 4.5214e-9
    found = budget.corner_budget("tt", 27.0, VALUES, total, BW, 64, 0.05)

    # 16 kT R over the band: 16 x 1.380649e-23 x 300.15 x 1e5 x 2.5e5 = 1.6576e-9 V2
    print(f"Rin and Rdac {found.resistors_v2:.5e} V2, by hand 1.6576e-09 V2", flush=True)
    assert found.resistors_v2 == pytest.approx(1.6576e-9, rel=1e-4, abs=0)
    assert found.input_v2 == pytest.approx(found.dac_v2, rel=1e-12, abs=0)

    # integrator 2: 4kT x 2 x (50k + 50k^2/200k + 2 x 50k^2/250k) = 8kT x 82.5k over (2 pi 1e-7)^2 x BW^3 / 3
    referral = (2 * math.pi * 1e-7) ** 2 * BW**3 / 3
    resistors = 8 * K * 300.15 * 82.5e3 * referral
    print(f"integrator 2 {found.second_v2:.5e} V2, by hand {resistors + 0.05 * total:.5e} V2", flush=True)
    assert found.second_v2 == pytest.approx(resistors + 0.05 * total, rel=1e-6, abs=0)

    # the first OTA takes the rest through a noise gain of 2
    left = (total - 1.6576e-9 - resistors - 0.05 * total) / (4 * BW)
    print(f"first OTA left {found.ota1_left_nv:.3f} nV/rtHz, by hand {1e9 * math.sqrt(left):.3f}", flush=True)
    assert found.ota1_left_nv == pytest.approx(1e9 * math.sqrt(left), rel=1e-4)

    # the second OTA's share through its noise gain 1 + 50/200 + 2 x 50/250 = 1.65
    ota2 = 0.05 * total / (referral * 1.65**2)
    assert found.ota2_left_nv == pytest.approx(1e9 * math.sqrt(ota2), rel=1e-9)


def test_ktc_terms_by_hand():
    # 2 kT / C1 / OSR: 2 x 1.380649e-23 x 398.15 / 1 pF / 64 = 1.7178e-10 V2, and half that on C2 = 2 pF
    found = budget.corner_budget("ff_hot", 125.0, VALUES, 4.5214e-9, BW, 64, 0.05)
    print(f"kT/C of C1 {found.ktc1_v2:.5e} V2, of C2 {found.ktc2_v2:.5e} V2, by hand 1.7178e-10 and 8.589e-11", flush=True)
    assert found.ktc1_v2 == pytest.approx(2 * K * 398.15 / 1e-12 / 64, rel=1e-9, abs=0)
    assert found.ktc2_v2 == pytest.approx(2 * K * 398.15 / 2e-12 / 64, rel=1e-9, abs=0)
    assert found.ktc1_v2 == pytest.approx(1.7178e-10, rel=1e-4, abs=0)


def test_over_budget_leaves_no_ota_noise():
    print("resistors that take more than the whole budget", flush=True)
    found = budget.corner_budget("ff_hot", 125.0, VALUES, 1e-9, BW, 64, 0.05)
    assert found.ota1_left_v2 < 0 and math.isnan(found.ota1_left_nv)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_least_margin_in_either_order(order):
    # tt leaves 52.5 - 26.5 = 26.0 nV/rtHz, ff_hot 44.7 - 33.6 = 11.1
    entries = {
        "tt": budget.corner_budget("tt", 27.0, VALUES, 4.5214e-9, BW, 64, 0.05),
        "ff_hot": budget.corner_budget("ff_hot", 125.0, VALUES, 4.5214e-9, BW, 64, 0.05),
    }
    densities = {name: (entries[name].ota1_left_nv - margin) * 1e-9 for name, margin in (("tt", 26.0), ("ff_hot", 11.1))}
    entry, margin = budget.least_margin([entries[name] for name in order], densities)
    print(f"corners {order}: least margin {margin:.2f} nV/rtHz at {entry.corner}", flush=True)
    assert entry.corner == "ff_hot" and margin == pytest.approx(11.1)


@pytest.mark.parametrize("density, total, message", [
    (None, 4.5214e-9, "density"),
    (math.nan, 4.5214e-9, "density"),
    (0.0, 4.5214e-9, "density"),
    (30e-9, 1e-9, "no noise"),
])
def test_least_margin_fails_without_a_margin(density, total, message):
    print(f"density {density!r}, target {total:g} V2", flush=True)
    entry = budget.corner_budget("tt", 27.0, VALUES, total, BW, 64, 0.05)
    densities = {} if density is None else {"tt": density}
    with pytest.raises(ValueError, match=message):
        budget.least_margin([entry], densities)
    with pytest.raises(ValueError, match="no corners"):
        budget.least_margin([], densities)


@pytest.mark.parametrize("field", ["rin", "c1", "rk0"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, "1e5"])
def test_garbled_values_fail(field, value):
    print(f"{field} = {value!r}", flush=True)
    with pytest.raises(ValueError, match=field):
        budget.corner_budget("tt", 27.0, VALUES._replace(**{field: value}), 4.5e-9, BW, 64, 0.05)


def limit_units(temp_c, ratio, total, share, unit):
    return share * total / (16 * K * (temp_c + 273.15) * ratio * BW) / unit


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_largest_units_at_the_worst_corner(order):
    corners = {"hot": (125.0, 1.12), "cold": (-40.0, 1.09)}
    corners = {name: corners[name] for name in order}
    exact = limit_units(125.0, 1.12, 4.5214e-9, 0.5, 1.0)

    # set the unit so that the hot limit lies just above and just below 35 units
    for units, scale in ((35, 0.9999), (34, 1.0001)):
        unit = exact / 35 * scale
        found = budget.largest_units(unit, corners, 4.5214e-9, BW, 0.5)
        print(f"corners {order}, unit {unit:.2f} ohm: {found}", flush=True)
        assert found == (units, "hot")


@pytest.mark.parametrize("corners, share, unit, message", [
    ({}, 0.5, 2600.0, "no corners"),
    ({"tt": (27.0, 1.0)}, 1.0, 2600.0, "share"),
    ({"tt": (27.0, 1.0)}, 0.5, 0.0, "unit"),
    ({"tt": (27.0, math.nan)}, 0.5, 2600.0, "tt"),
    ({"tt": (27.0, 1.0)}, 0.5, 1e9, "not even one unit"),
])
def test_bad_resistor_budget_fails(corners, share, unit, message):
    print(f"corners {corners}, share {share}, unit {unit}", flush=True)
    with pytest.raises(ValueError, match=message):
        budget.largest_units(unit, corners, 4.5214e-9, BW, share)


def integrator_deck(design, units):
    """The first integrator with a noiseless ideal amplifier, its rppd resistors drawn as unit segments."""
    unit = design["resistor"]
    lines = [
        "* first integrator with an ideal amplifier, for the resistor noise",
        "vcm vcm 0 0.6",
        "vdiff vdiff 0 dc 0 ac 1",
        "eip inp vcm vdiff 0 0.5",
        "ein inn vcm vdiff 0 -0.5",
    ]

    # Rin from each input and Rdac from each DAC level, as strings of unit segments
    for side, source, ground in (("p", "inp", "vgp"), ("n", "inn", "vgn")):
        for name, start in (("in", source), ("dac", "vcm")):
            nodes = [start] + [f"{name}{side}{index}" for index in range(1, units)] + [ground]
            for index in range(units):
                lines.append(
                    f"xr{name}{side}{index} {nodes[index]} {nodes[index + 1]} 0 rppd w={unit['w_um']}u l={unit['l_um']}u b=0"
                )

    # ideal amplifier, integrating capacitors and a noiseless DC path
    c1 = design["integrator1"]["c1_pf"]
    lines += [
        "eop outp vcm vgn vgp 1e6",
        "eon outn vcm vgp vgn 1e6",
        f"c1p vgp outn {c1}p",
        f"c1n vgn outp {c1}p",
        "rdcp vgp outn 100meg noisy=0",
        "rdcn vgn outp 100meg noisy=0",
        ".control",
        f"noise v(outp, outn) vdiff dec 20 10k {BW:g}",
        "setplot noise1",
        "let density = inoise_spectrum",
        "let low = density[0]",
        "let high = density[length(density) - 1]",
        "print low high",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_resistor_noise_against_noise_analysis(tmp_path):
    design = load_design()
    units = design["integrator1"]["rin_units"]
    assert design["integrator1"]["rdac_units"] == units
    deck = tmp_path / "integrator.sp"
    deck.write_text(integrator_deck(design, units))
    print(f"run .noise of the first integrator, {units} + {units} units a side, at ff_hot", flush=True)
    result = spice.run(deck, tmp_path / "run", spice.corner_header("ff_hot"), expect=["low", "high"])

    # compare with 16 kT R of the budget at the corner's resistance, taken from the segment's own run
    from simdeltaclock.sizing import passives

    ratio = passives.measure(["ff_hot"], design["resistor"]["w_um"], design["resistor"]["l_um"], folder=tmp_path / "unit")
    resistance = units * design["resistor"]["ohm"] * ratio["ff_hot"].resistance_ratio
    expected = 16 * K * (125 + 273.15) * resistance
    for name in ("low", "high"):
        found = result.figures[name] ** 2
        difference = 10 * np.log10(found / expected)
        print(f"  {name} end of the band: {found:.4e} V2/Hz from .noise, {expected:.4e} from the budget, {difference:+.3f} dB", flush=True)
        assert abs(difference) < 0.5
