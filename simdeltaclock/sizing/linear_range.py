"""OTA linear output range"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock import netlist, parallel, spice
from simdeltaclock.config import ROOT, SpecError, load_design, load_spec, read_toml

RUNS = ROOT / "build" / "runs" / "linear_range"
TRANSFER = "transfer.txt"
COMPRESSION_DB = 1.0
MIN_POINTS = 11


class RangeError(ValueError):
    """A transfer curve from which no linear range can be read."""


class LinearRange(NamedTuple):
    offset_v: float
    gain: float
    neg_v: float
    pos_v: float
    range_v: float


def corners(limits=spice.LIMITS):
    """Names of every corner of the limits file, in its order."""
    names = [entry.get("name") for entry in read_toml(limits).get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise SpecError(f"{limits}: no usable corner list")
    return names


def bench(name, folder, spec=None, design=None):
    """Render one bench (ota1, ota2_dc, ...) and the OTA cell it holds into their own folders under folder."""
    spec = spec or load_spec()
    design = design or load_design()
    folder = Path(folder)
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    name_of_cell = name.split("_")[0]
    cell = netlist.render("cells", name_of_cell, spec, design)
    netlist.check_devices(cell)
    (folder / "netlist" / f"{name_of_cell}.spice").write_text(cell)
    path = folder / "benches" / f"{name}.sp"
    path.write_text(netlist.render("benches", name, spec, design))
    return path


def compression_point(vout, ideal, side, limit):
    """Output where the curve first falls to limit times the ideal line on one side."""
    for index in range(len(vout)):
        ratio = vout[index] / ideal[index]
        if ratio > limit:
            continue
        if index == 0:
            raise RangeError(f"{side} side is compressed at its first point past the balance point")
        before = vout[index - 1] / ideal[index - 1]
        share = (before - limit) / (before - ratio)
        return vout[index - 1] + share * (vout[index] - vout[index - 1])
    raise RangeError(f"{side} side never reaches {-20 * math.log10(limit):g} dB of compression")


def pick(vin, vout, compression_db=COMPRESSION_DB):
    """Offset, gain and the outputs at the compression points of a DC transfer curve."""
    try:
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError) as error:
        raise RangeError(f"transfer curve is not numeric ({error})") from error

    # check the curve
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise RangeError(f"input and output shapes differ or are not flat: {vin.shape} and {vout.shape}")
    if len(vin) < MIN_POINTS:
        raise RangeError(f"{len(vin)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise RangeError("transfer curve holds a value that is not finite")
    if np.any(np.diff(vin) <= 0):
        raise RangeError("sweep is not strictly rising")

    # find the single balance point
    crossings = np.flatnonzero(np.signbit(vout[:-1]) != np.signbit(vout[1:]))
    if len(crossings) == 0:
        raise RangeError("output never crosses zero")
    if len(crossings) > 1:
        raise RangeError(f"output crosses zero {len(crossings)} times")
    low = crossings[0]
    offset = vin[low] - vout[low] * (vin[low + 1] - vin[low]) / (vout[low + 1] - vout[low])
    if not math.isfinite(offset):
        raise RangeError("balance point can't be placed between two zero outputs")

    # Take the gain as the slope of a parabola through the three points nearest the balance point,
    # because a chord across the crossing is biased by the curvature of an offset curve.
    nearest = np.sort(np.argsort(np.abs(vin - offset))[:3])
    fit = np.polyfit(vin[nearest] - offset, vout[nearest], 2)
    gain = float(fit[1])
    if not math.isfinite(gain) or gain <= 0:
        raise RangeError(f"gain at the balance point is {gain:g}, not positive")

    # walk out from the balance point on each side
    limit = 10 ** (-compression_db / 20)
    ideal = gain * (vin - offset)
    step = np.median(np.diff(vin))
    upper = np.flatnonzero(vin - offset > 0.5 * step)
    lower = np.flatnonzero(offset - vin > 0.5 * step)[::-1]
    if len(upper) < 2 or len(lower) < 2:
        raise RangeError("balance point is at an end of the sweep")
    pos = compression_point(vout[upper], ideal[upper], "positive", limit)
    neg = compression_point(vout[lower], ideal[lower], "negative", limit)
    if not neg < 0 < pos:
        raise RangeError(f"compression outputs {neg:g} and {pos:g} do not straddle zero")
    return LinearRange(float(offset), gain, float(neg), float(pos), float(min(-neg, pos)))


def read_transfer(path):
    """Sweep and differential output columns of the bench's wrdata file."""
    table = spice.read_columns(path, ("v-sweep", "vout"), RangeError)
    return table[:, 0], table[:, 1]


def measure(corner_names=None, folder=RUNS, spec=None, design=None, limits=spice.LIMITS, cell="ota1"):
    """Linear output range of one OTA with its own load at each corner, keyed by corner."""
    corner_names = corner_names or corners(limits)
    folder = Path(folder)
    path = bench(f"{cell}_dc", folder / "bench", spec, design)
    calls = []
    for corner in corner_names:
        print(f"linear range: .dc sweep of {cell} at {corner}", flush=True)
        header = spice.corner_header(corner, limits)
        calls.append(lambda corner=corner, header=header: spice.run(path, folder / corner, header, expect=["points"]))

    # read each sweep in corner order
    ranges = {}
    for corner, result in zip(corner_names, parallel.threads(calls)):
        vin, vout = read_transfer(result.log.parent / TRANSFER)
        if len(vin) != int(result.figures["points"]):
            raise RangeError(f"{result.log.parent / TRANSFER}: {len(vin)} rows, the run printed {result.figures['points']:g}")
        ranges[corner] = pick(vin, vout)
    return ranges
