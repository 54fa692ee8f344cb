"""OTA in-band input noise"""

import math
from pathlib import Path

import numpy as np
import pytest

from simdeltaclock import spice
from simdeltaclock.sizing import ota_noise

CASES = Path(__file__).resolve().parent / "cases"
LOW, HIGH = 11718.75, 250e3


def test_band_edges():
    print("band from the spec", flush=True)
    assert ota_noise.band() == (LOW, HIGH)


def test_white_and_flicker_against_hand_calculation():
    frequency = np.linspace(LOW, HIGH, 2001)
    print("white 20 nV/rtHz", flush=True)
    white = ota_noise.band_noise(frequency, np.full_like(frequency, 20e-9), LOW, HIGH)
    assert white.rms_density == pytest.approx(20e-9, rel=1e-9, abs=0)

    # 1/f power with its corner at 100 kHz, integrated by hand
    print("20 nV/rtHz white plus flicker with a 100 kHz corner", flush=True)
    power = (20e-9) ** 2 * (1 + 100e3 / frequency)
    found = ota_noise.band_noise(frequency, np.sqrt(power), LOW, HIGH)
    hand = math.sqrt((20e-9) ** 2 * ((HIGH - LOW) + 100e3 * math.log(HIGH / LOW)) / (HIGH - LOW))
    print(f"  {1e9 * found.rms_density:.4f} nV/rtHz, hand {1e9 * hand:.4f}", flush=True)
    assert found.rms_density == pytest.approx(hand, rel=1e-4, abs=0)
    assert found.low_density == pytest.approx(20e-9 * math.sqrt(1 + 100e3 / LOW), rel=1e-6, abs=0)
    assert found.high_density == pytest.approx(20e-9 * math.sqrt(1.4), rel=1e-6, abs=0)


def test_band_edge_tolerance():
    print("first frequency 0.5e-6 and 2e-6 above the band edge", flush=True)
    density = np.full(101, 20e-9)
    inside = ota_noise.band_noise(np.linspace(LOW * (1 + 0.5e-6), HIGH, 101), density, LOW, HIGH)
    assert inside.rms_density == pytest.approx(20e-9, rel=1e-6, abs=0)
    with pytest.raises(ota_noise.NoiseError, match="first frequency"):
        ota_noise.band_noise(np.linspace(LOW * (1 + 2e-6), HIGH, 101), density, LOW, HIGH)
    with pytest.raises(ota_noise.NoiseError, match="last frequency"):
        ota_noise.band_noise(np.linspace(LOW, HIGH * (1 - 2e-6), 101), density, LOW, HIGH)


def test_garbled_spectra_fail(tmp_path):
    frequency = np.linspace(LOW, HIGH, 101)
    density = np.full(101, 20e-9)
    spoiled = density.copy()
    spoiled[50] = math.nan
    cases = {
        "a NaN": (frequency, spoiled, "not finite"),
        "ten points": (frequency[:10], density[:10], "at least 11"),
        "a zero density": (frequency, np.where(frequency > 1e5, 0.0, density), "not positive"),
        "a falling sweep": (frequency[::-1], density, "not strictly rising"),
        "a shorter density": (frequency, density[:-1], "shapes differ"),
        "text": (frequency, ["2e-8"] * 100 + ["x"], "not numeric"),
    }
    for name, (sweep, values, message) in cases.items():
        print(f"  {name}", flush=True)
        with pytest.raises(ota_noise.NoiseError, match=message):
            ota_noise.band_noise(sweep, values, LOW, HIGH)

    # broken wrdata files
    print("  missing file, wrong header, unparsed row", flush=True)
    with pytest.raises(ota_noise.NoiseError, match="not found"):
        ota_noise.read_spectrum(tmp_path / "none.txt")
    with pytest.raises(ota_noise.NoiseError, match="header"):
        ota_noise.read_spectrum(CASES / "spectrum_wrong_header.txt")
    with pytest.raises(ota_noise.NoiseError, match="unparsed"):
        ota_noise.read_spectrum(CASES / "spectrum_unparsed.txt")


def test_repeated_frequency_fails_as_garbled():
    print("a spectrum file that repeats one frequency", flush=True)
    frequency, density = ota_noise.read_spectrum(CASES / "spectrum_repeated_frequency.txt")
    with pytest.raises(ota_noise.NoiseError, match="not strictly rising"):
        ota_noise.band_noise(frequency, density, LOW, HIGH)

    # the same file without the repeated row reads
    keep = np.append(np.diff(frequency) > 0, True)
    found = ota_noise.band_noise(frequency[keep], density[keep], LOW, HIGH)
    assert len(frequency) - np.count_nonzero(keep) == 1
    assert found.rms_density == pytest.approx(20e-9, rel=1e-9, abs=0)


def test_real_ota_at_ff_hot(tmp_path):
    print("run .noise of the ota bench at ff_hot", flush=True)
    found = ota_noise.measure(["ff_hot"], folder=tmp_path)["ff_hot"]
    print(
        f"  rms {1e9 * found.rms_density:.2f} nV/rtHz, {1e9 * found.low_density:.2f} at {LOW:g} Hz, "
        f"{1e9 * found.high_density:.2f} at {HIGH:g} Hz",
        flush=True,
    )

    # compare with ngspice's own integral over the same sweep
    total = spice.figures((tmp_path / "ff_hot" / "run.log").read_text())["inoise_total"]
    second = total / math.sqrt(HIGH - LOW)
    print(f"  inoise_total {total:.4e} V, {1e9 * second:.2f} nV/rtHz", flush=True)
    assert found.rms_density == pytest.approx(second, rel=0.01, abs=0)

    # fit white plus 1/f power through the two edge densities and integrate by hand
    low, high = found.low_density**2, found.high_density**2
    flicker = (low - high) / (1 / LOW - 1 / HIGH)
    white = high - flicker / HIGH
    hand = math.sqrt((flicker * math.log(HIGH / LOW) + white * (HIGH - LOW)) / (HIGH - LOW))
    print(f"  two-point 1/f fit {1e9 * hand:.2f} nV/rtHz, flicker corner {flicker / white / 1e3:.0f} kHz", flush=True)
    assert found.rms_density == pytest.approx(hand, rel=0.03, abs=0)

    # Flicker noise must be in the figure, so the low edge is well above the high edge.
    assert found.low_density > 1.5 * found.high_density
