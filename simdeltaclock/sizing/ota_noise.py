"""OTA in-band input noise"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock import parallel, spice
from simdeltaclock.bench.fft import FIRST_BIN
from simdeltaclock.config import ROOT, load_spec, number
from simdeltaclock.sizing.linear_range import bench, corners

RUNS = ROOT / "build" / "runs" / "ota_noise"
SPECTRUM = "spectrum.txt"
RECORD = 8192
POINTS = 2001
MIN_POINTS = 11
EDGE_TOLERANCE = 1e-6


class NoiseError(ValueError):
    """A noise spectrum from which no in-band figure can be read."""


class OtaNoise(NamedTuple):
    rms_density: float
    low_density: float
    high_density: float


def band(spec=None):
    """Lowest and highest in-band frequency: bin 3 of an 8192-point record, and BW."""
    spec = spec or load_spec()
    modulator = spec["modulator"]
    fs_hz = number(modulator, "fs_hz", "spec [modulator]")
    bw_hz = number(modulator, "bw_hz", "spec [modulator]")
    return FIRST_BIN * fs_hz / RECORD, bw_hz


def control(low_hz, high_hz, points=POINTS):
    """A .noise control block that writes the input-referred spectrum over the band."""
    return "\n".join((
        ".control",
        f"noise v(outp, outn) vdiff lin {points} {low_hz!r} {high_hz!r}",
        "",
        "* spectrum",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SPECTRUM} inoise_spectrum",
        "let points = length(inoise_spectrum)",
        "print points",
        "",
        "* ngspice's own integral over the sweep",
        "setplot noise2",
        "print inoise_total",
        ".endc",
    )) + "\n"


def read_spectrum(path):
    """Frequency and input noise density columns of the wrdata file."""
    table = spice.read_columns(path, ("frequency", "inoise_spectrum"), NoiseError, exact=True)
    return table[:, 0], table[:, 1]


def band_noise(frequency, density, low_hz, high_hz):
    """RMS density over the band and the densities at its edges, from a density in V/rtHz."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"spectrum is not numeric ({error})") from error

    # check the spectrum
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError(f"frequency and density shapes differ or are not flat: {frequency.shape} and {density.shape}")
    if len(frequency) < MIN_POINTS:
        raise NoiseError(f"{len(frequency)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds a value that is not finite")
    if np.any(density <= 0):
        raise NoiseError("spectrum holds a density that is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies are not strictly rising")
    if not 0 < low_hz < high_hz:
        raise NoiseError(f"band {low_hz:g} to {high_hz:g} Hz is empty")

    # The sweep must span exactly the band, because the integral is taken over the sweep.
    for name, edge, target in (("first", frequency[0], low_hz), ("last", frequency[-1], high_hz)):
        if abs(edge - target) > EDGE_TOLERANCE * target:
            raise NoiseError(f"{name} frequency {edge:.9g} Hz is not the band edge {target:.9g} Hz")

    # integrate the power density
    power = np.trapezoid(density**2, frequency)
    rms = math.sqrt(power / (frequency[-1] - frequency[0]))
    return OtaNoise(rms, float(density[0]), float(density[-1]))


def measure(corner_names=None, folder=RUNS, spec=None, design=None, limits=spice.LIMITS, cell="ota1"):
    """In-band input noise of one OTA in its own bench at each corner, keyed by corner."""
    spec = spec or load_spec()
    corner_names = corner_names or corners(limits)
    low_hz, high_hz = band(spec)
    folder = Path(folder)
    path = bench(cell, folder / "bench", spec, design)
    block = control(low_hz, high_hz)

    # one run per corner, all at once
    calls = []
    for corner in corner_names:
        print(f"ota noise: .noise of {cell} from {low_hz:g} to {high_hz:g} Hz at {corner}", flush=True)
        header = spice.corner_header(corner, limits)
        calls.append(lambda corner=corner, header=header: spice.run(path, folder / corner, header, control=block, expect=["points"]))
    table = {}
    for corner, result in zip(corner_names, parallel.threads(calls)):
        frequency, density = read_spectrum(result.log.parent / SPECTRUM)
        if len(frequency) != int(result.figures["points"]):
            raise NoiseError(f"{result.log.parent / SPECTRUM}: {len(frequency)} rows, the run printed {result.figures['points']:g}")
        table[corner] = band_noise(frequency, density, low_hz, high_hz)
    return table
