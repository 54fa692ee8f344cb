"""Measures of the ota bench"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from simdeltaclock import netlist, spice
from simdeltaclock.config import load_design

STAND_IN = Path(__file__).resolve().parent / "cases" / "ota_stand_in.spice"

# stand-in values: 40 dB with poles at 500 kHz and 150 MHz, common mode 0.9 vcm with a pole at 10 MHz
GAIN = 100.0
FIRST_HZ = 1 / (2 * math.pi * 100e3 * 3.1831e-12)
SECOND_HZ = 1 / (2 * math.pi * 1e3 * 1.061e-12)
MODE_HZ = 1 / (2 * math.pi * 1e3 * 15.915e-12)


def loop_gain(frequency, integrator, gain=GAIN):
    """Loop gain of the stand-in in the bench's integrator, with the resistors across C1 and the gate replicas."""
    s = 2j * math.pi * frequency
    amplifier = gain / ((1 + s / (2 * math.pi * FIRST_HZ)) * (1 + s / (2 * math.pi * SECOND_HZ)))
    vground = 1 / (1 / integrator["rin_ohm"] + 1 / integrator["rdac_ohm"])
    feedback = s * integrator["c1_pf"] * 1e-12 + 1 / round(netlist.DC_FEEDBACK * vground)
    gates = s * load_design()["ota1"]["pair"]["gate_ff"] * 1e-15
    return amplifier * feedback / (feedback + 1 / integrator["rin_ohm"] + 1 / integrator["rdac_ohm"] + gates)


def run_stand_in(folder, gain=GAIN):
    """The ota1 bench on the stand-in amplifier with its first stage set for the given DC gain."""
    (folder / "netlist").mkdir()
    (folder / "benches").mkdir()
    text = STAND_IN.read_text().replace("gfirst vss first inp inn 1m", f"gfirst vss first inp inn {gain / 100:g}m")
    assert f"{gain / 100:g}m" in text
    (folder / "netlist" / "ota1.spice").write_text(text)
    (folder / "benches" / "ota1.sp").write_text(netlist.render("benches", "ota1"))
    print(f"run the ota bench on the stand-in amplifier with a gain of {gain:g} at tt", flush=True)
    return spice.run(folder / "benches" / "ota1.sp", folder / "run", spice.corner_header("tt")).figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_stand_in(tmp_path_factory.mktemp("ota_bench"))


def test_phase_margin_after_a_rising_crossing(tmp_path):
    # With a DC gain of 10 the loop gain starts below 0 dB, rises through it and falls through it near the
    # GBW, and the margin must be read at the last crossing.
    gain = 10.0
    found = run_stand_in(tmp_path, gain)
    integrator = load_design()["integrator1"]
    frequency = np.logspace(1, 10, 400001)
    magnitude = np.abs(loop_gain(frequency, integrator, gain))
    rising = frequency[np.flatnonzero((magnitude[:-1] < 1) & (magnitude[1:] >= 1))]
    falling = frequency[np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))]
    assert len(rising) == 1 and len(falling) == 1 and rising[0] < falling[0]
    margin = 180 + np.degrees(np.angle(loop_gain(falling[0], integrator, gain)))
    print(f"  crossings at {rising[0]:.4g} Hz (rising) and {falling[0]:.4g} Hz (falling)", flush=True)
    print(f"  phase margin {found['phase_margin_deg']:.3f} deg, by hand {margin:.3f} deg", flush=True)
    assert found["crossing_hz"] == pytest.approx(falling[0], rel=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_phase_margin_at_the_last_crossing(figures):
    integrator = load_design()["integrator1"]
    frequency = np.logspace(1, 10, 400001)
    magnitude = np.abs(loop_gain(frequency, integrator))

    # The DC loop gain is the stand-in's 100 over the divider of the resistor across C1, about 2.4, so the
    # loop gain falls through 0 dB once, near the GBW.
    rising = frequency[np.flatnonzero((magnitude[:-1] < 1) & (magnitude[1:] >= 1))]
    falling = frequency[np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))]
    assert len(rising) == 0 and len(falling) == 1 and falling[0] > 1e6
    margin = 180 + np.degrees(np.angle(loop_gain(falling[-1], integrator)))
    print(f"  DC loop gain {magnitude[0]:.3f}, crossing at {falling[0]:.4g} Hz (falling)", flush=True)
    print(f"  phase margin {figures['phase_margin_deg']:.3f} deg, by hand {margin:.3f} deg", flush=True)
    assert figures["crossing_hz"] == pytest.approx(falling[-1], rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_gain_and_common_mode_margin(figures):
    # open-loop unity gain of the two-pole stand-in
    frequency = np.logspace(6, 9, 300001)
    response = GAIN / np.abs((1 + 1j * frequency / FIRST_HZ) * (1 + 1j * frequency / SECOND_HZ))
    unity = frequency[np.flatnonzero(response <= 1)[0]]
    print(f"  DC gain {figures['dc_gain_db']:.3f} dB, GBW {figures['gbw_mhz']:.3f} MHz, by hand {unity / 1e6:.3f} MHz", flush=True)
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)

    # T = H / (1 - H) with H = 0.9 / (1 + s / p) crosses 0 dB at f = p sqrt(0.8), phase -atan(sqrt(0.8) / 0.1)
    margin = 180 - math.degrees(math.atan(math.sqrt(0.8) / 0.1))
    print(f"  CM phase margin {figures['cm_phase_margin_deg']:.3f} deg, by hand {margin:.3f} deg", flush=True)
    assert figures["cm_crossing_hz"] == pytest.approx(MODE_HZ * math.sqrt(0.8), rel=2e-3)
    assert figures["cm_phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["out_cm_mv"] == pytest.approx(-60.0, abs=0.01)
