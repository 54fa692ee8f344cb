"""OTA predictions against ngspice"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock import spice
from simdeltaclock.config import ROOT, load_design, load_spec
from simdeltaclock.sizing import integrators, linear_range, ota, ota_noise, passives, size

RUNS = ROOT / "build" / "runs" / "proof"
GM_TOLERANCE = 0.10
GBW_TOLERANCE = 0.15
NOISE_TOLERANCE_DB = 1.5
KINDS = ("relative", "db", "difference")

# only the first OTA's noise is held to its tolerance, the second's is reported
NOISE_HELD = ("ota1",)

# one side of the pair: both units on inp
PAIR_SIDE = ("xm1a", "xm1b")
PAIR_MODEL = "nsg13_lv_nmos"


class ProofError(ValueError):
    """A comparison that can't be made from the values given."""


class Agreement(NamedTuple):
    name: str
    kind: str
    predicted: float
    measured: float
    tolerance: float
    error: float
    holds: bool

    @property
    def share(self):
        """Error as a share of the tolerance."""
        return abs(self.error) / self.tolerance


class Verdict(NamedTuple):
    holds: bool
    misses: list
    worst: Agreement


class Measured(NamedTuple):
    corner: str
    gm1: float
    gbw_hz: float
    noise_v: float


class Row(NamedTuple):
    cell: str
    corner: str
    figure: str
    agreement: Agreement
    held: bool


def positive(value):
    return (
        not isinstance(value, bool)
        and isinstance(value, (int, float, np.floating, np.integer))
        and math.isfinite(value)
        and value > 0
    )


def agree(name, predicted, measured, tolerance, kind):
    """Predicted against measured: a relative error, or a ratio in dB for densities."""
    for label, value in (("predicted", predicted), ("measured", measured), ("tolerance", tolerance)):
        if not positive(value):
            raise ProofError(f"{name}: {label} value {value!r} is not a positive number")
    if kind == "relative":
        error = predicted / measured - 1
    elif kind == "db":
        error = 20 * math.log10(predicted / measured)
    elif kind == "difference":
        error = predicted - measured
    else:
        raise ProofError(f"{name}: unknown kind '{kind}' (known: {', '.join(KINDS)})")
    return Agreement(name, kind, float(predicted), float(measured), float(tolerance), float(error), abs(error) <= tolerance)


def check(records):
    """Verdict over the records: holds when every one holds, with the misses and the record nearest its limit."""
    records = list(records)
    if not records:
        raise ProofError("no comparison to judge")
    for record in records:
        if not isinstance(record, Agreement):
            raise ProofError(f"{record!r} is not a comparison")
    misses = [record for record in records if not record.holds]
    worst = max(records, key=lambda record: record.share)
    return Verdict(not misses, misses, worst)


def devices_from_table(table):
    """ota.Device of every entry of a design [otaN] table. The pair entry is one unit, two units a side."""
    devices = {}
    for key in ota.INSTANCES:
        entry = table.get(key)
        if not isinstance(entry, dict):
            raise ProofError(f"design table has no device '{key}'")
        width, length, fingers = entry.get("w"), entry.get("l"), entry.get("ng")
        if not (positive(width) and positive(length)):
            raise ProofError(f"device '{key}': w = {width!r}, l = {length!r} are not positive numbers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ProofError(f"device '{key}': ng = {fingers!r} is not a whole number of fingers")
        devices[key] = ota.Device(width / fingers, float(length), fingers)

    # The tables read both units of one side as one device of twice the fingers.
    units = table["pair"].get("units")
    if units != 2:
        raise ProofError(f"pair has {units!r} units a side, the prediction takes 2")
    return devices


def miller_capacitance(table):
    """Capacitance of the table's Miller cap_cmim at typ, which must be square."""
    entry = table.get("miller")
    if not isinstance(entry, dict) or not (positive(entry.get("w")) and positive(entry.get("l"))):
        raise ProofError(f"design table's miller entry {entry!r} has no positive w and l")
    if entry["w"] != entry["l"]:
        raise ProofError(f"miller cap_cmim is {entry['w']} x {entry['l']} um, not square")
    return integrators.square_capacitance(entry["w"])


def slowest(points):
    """The point of least predicted GBW in the loop."""
    points = list(points)
    if not points:
        raise ProofError("no predicted corner")
    for point in points:
        if not positive(point.gbw_hz):
            raise ProofError(f"{point.corner}: predicted GBW {point.gbw_hz!r} is not a positive number")
    return min(points, key=lambda point: point.gbw_hz)


def gm_control():
    """A .control block that prints the gm of both units of one side of the pair after .op."""
    lines = [".control", "op"]
    for unit in PAIR_SIDE:
        lines.append(f"let gm_{unit} = @n.xdut.{unit}.{PAIR_MODEL}[gm]")
    lines += ["print " + " ".join(f"gm_{unit}" for unit in PAIR_SIDE), ".endc"]
    return "\n".join(lines) + "\n"


def pair_gm(path, folder, header):
    """gm of one side of the pair from .op of the bench at path."""
    names = [f"gm_{unit}" for unit in PAIR_SIDE]
    result = spice.run(path, folder, header, control=gm_control(), expect=names)
    for name in names:
        if not positive(result.figures[name]):
            raise ProofError(f"{result.log}: {name} = {result.figures[name]!r} is not a positive number")
    return sum(result.figures[name] for name in names)


def measure(cell, corner, folder=RUNS, spec=None, design=None, limits=spice.LIMITS):
    """gm of one side of the pair from .op, the bench's GBW from .ac and the band noise from .noise at one corner."""
    spec = spec or load_spec()
    design = design or load_design()
    folder = Path(folder) / cell
    path = linear_range.bench(cell, folder / "bench", spec, design)
    header = spice.corner_header(corner, limits)

    # read the pair's gm from .op
    print(f"proof: .op of {cell} at {corner}", flush=True)
    gm1 = pair_gm(path, folder / corner / "op", header)

    # read the GBW from the bench's own .ac
    print(f"proof: ota bench of {cell} at {corner}", flush=True)
    bench = spice.run(path, folder / corner / "ac", header, expect=["gbw_mhz"])
    gbw_hz = bench.figures["gbw_mhz"] * 1e6
    if not positive(gbw_hz):
        raise ProofError(f"{bench.log}: gbw_mhz = {bench.figures['gbw_mhz']!r} is not a positive number")

    # integrate the noise over the band
    noise = ota_noise.measure([corner], folder=folder / corner / "noise", spec=spec, design=design, limits=limits, cell=cell)
    return Measured(corner, gm1, gbw_hz, noise[corner].rms_density)


def predict(spec, design, cell, corners):
    """ota.predict of one OTA as its design table draws it, with the nulling resistor set as the sizing sets it."""
    table = design.get(cell)
    if not isinstance(table, dict):
        raise ProofError(f"design has no [{cell}] table")
    if not positive(table.get("ibias_ua")):
        raise ProofError(f"[{cell}] ibias_ua = {table.get('ibias_ua')!r} is not a positive number")
    load = size.ota_loads(design)[cell]
    settings = ota.read_settings(spec, cell)
    vcm = float(spec["modulator"]["vcm"])
    return ota.predict(corners, vcm, table["ibias_ua"] * 1e-6, devices_from_table(table), load, settings, miller_capacitance(table))


def compare(cells=("ota1", "ota2"), folder=RUNS, spec=None, design=None, limits=spice.LIMITS):
    """Rows of predicted against measured gm1, GBW and band noise, at tt and at each OTA's slowest predicted corner."""
    spec = spec or load_spec()
    design = design or load_design()
    folder = Path(folder)

    # measure rppd and cap_cmim at every corner, as the sizing does
    settings = size.read_settings(spec)
    values = passives.measure(
        list(size.corner_temperatures(limits)), settings.resistor_w_um, settings.resistor_l_um,
        folder=folder / "passives", limits=limits,
    )
    corners = size.ota_corners(values, limits)

    rows = []
    for cell in cells:
        print(f"proof: predict {cell} at every corner", flush=True)
        points = {point.corner: point for point in predict(spec, design, cell, corners)}
        worst = slowest(points.values()).corner
        for corner in dict.fromkeys(("tt", worst)):
            found = measure(cell, corner, folder, spec, design, limits)
            point = points[corner]
            for figure, predicted, measured, tolerance, kind, held in (
                ("gm1", point.gm1, found.gm1, GM_TOLERANCE, "relative", True),
                ("gbw", point.gbw_hz, found.gbw_hz, GBW_TOLERANCE, "relative", True),
                ("noise", point.noise_v, found.noise_v, NOISE_TOLERANCE_DB, "db", cell in NOISE_HELD),
            ):
                record = agree(f"{cell} {corner} {figure}", predicted, measured, tolerance, kind)
                rows.append(Row(cell, corner, figure, record, held))
    return rows


def held(rows):
    """The agreements that the tolerances hold."""
    return [row.agreement for row in rows if row.held]


# SNDR of the modulator: the behavioural loop with both OTAs as predicted, against the last sign-off run

SNDR_TOLERANCE_DB = 3.0
SIGNOFF = ROOT / "build" / "signoff" / "modulator"


def sndr_prediction(spec, design, corner="tt", form="short", phases_deg=None):
    """Behavioural SQNR at the sndr bench's level, tone, record and settling, with the loop that the design file
    builds at the corner's RC and each OTA's predicted DC gain and GBW in the loop at that corner. With phases_deg,
    a list of SQNRs, one a tone phase."""
    from simdeltaclock.bench import fft, sndr
    from simdeltaclock.loop import behave, delay, report

    modulator = spec["modulator"]
    fs_hz, bw_hz = float(modulator["fs_hz"]), float(modulator["bw_hz"])
    bench = sndr.context(spec, design, form)["sndr"]
    loop = delay.from_design(report.build(spec, ROOT / "design" / "spec.toml").loops[modulator["stf"]], design, fs_hz)
    unit = design["resistor"]
    values = passives.measure(list(size.corner_temperatures()), unit["w_um"], unit["l_um"], folder=RUNS / "sndr" / "passives")
    corners = size.ota_corners(values)
    points = [next(point for point in predict(spec, design, cell, corners) if point.corner == corner) for cell in ("ota1", "ota2")]
    gains = [10 ** (point.dc_gain_db / 20) for point in points]
    gbws = [point.gbw_hz for point in points]
    results = []
    for phase in [0.0] if phases_deg is None else phases_deg:
        run = behave.tone(loop, fs_hz, bench["cycles"], float(bench["level_dbfs"]), bench["tone_bin"], settle=bench["settle_cycles"],
                          phase=math.radians(phase), rc_scale=values[corner].rc_ratio, dc_gain=gains, gbw_hz=gbws)
        results.append(fft.sndr(run.bits, fs_hz, bw_hz, bench["tone_bin"]).sndr_db)
    return (results[0] if phases_deg is None else results), points


def signed_off_sndr(folder=SIGNOFF, corner="tt", row="peak_sndr"):
    """The row's sndr figure at one corner from spec/values.csv of a sign-off run, whose report.json must be beside it."""
    import csv

    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    for path in (folder / "report.json", values):
        if not path.is_file():
            raise ProofError(f"{path} not found; run 'signoff run signoff/modulator.toml' first")
    with values.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ProofError(f"{values}: no row, where and value columns")
        found = [entry["value"] for entry in reader if entry["row"] == row and entry["where"] == corner]

    # Take the corner's own log when signoff kept no value of the row, which it does when a run of another corner
    # gave none (a solver stop); the log is the same run's.
    if not found:
        return logged_sndr(folder, corner)
    if len(found) != 1:
        raise ProofError(f"{values}: {len(found)} values of {row} at {corner}, expected one")
    return finite(found[0], f"{values}: {row} at {corner}")


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ProofError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ProofError(f"{where} is not finite")
    return value


def logged_sndr(folder, corner, bench="sndr"):
    """The sndr_db that the bench's command printed at one corner of a sign-off run."""
    log = Path(folder) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise ProofError(f"{log} not found, and the run's values.csv holds no value at {corner}")
    found = [line.split("=", 1)[1].strip() for line in log.read_text(errors="replace").splitlines()
             if line.split("=", 1)[0].strip() == "sndr_db" and "=" in line]
    if len(found) != 1:
        raise ProofError(f"{log}: {len(found)} sndr_db lines, expected one")
    return finite(found[0], f"{log}: sndr_db")


def sndr_agreement(predicted_db, measured_db):
    """The predicted SNDR against the signed-off one, in dB."""
    return agree("SNDR", predicted_db, measured_db, SNDR_TOLERANCE_DB, "difference")


MISS = "miss:proof_sndr_tt"


def listed_miss(pending=ROOT / "signoff" / "pending", key=MISS):
    """The reason of the pending row that lists the SNDR comparison as a miss, or None."""
    path = Path(pending)
    if not path.is_file():
        raise ProofError(f"{path} not found")
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    return None
