"""OTA tail and mirror headroom"""

import math
from typing import NamedTuple

from simdeltaclock import netlist, spice
from simdeltaclock.config import ROOT, SpecError, load_spec, need

BENCHES = ROOT / "build" / "benches"
RUNS = ROOT / "build" / "runs" / "headroom"

# The diodes xmb, xmpb, xmd1 and xmd2 are saturated by construction. They are listed so that
# their operating point can be read beside the mirrors.
DEVICES = (
    ("xmb", "nmos", "bias diode"),
    ("xmt", "nmos", "tail"),
    ("xm7a", "nmos", "second-stage sink"),
    ("xm7b", "nmos", "second-stage sink"),
    ("xmta", "nmos", "cmfb tail"),
    ("xmtb", "nmos", "cmfb tail"),
    ("xmnb", "nmos", "pbias sink"),
    ("xm3", "pmos", "first-stage load"),
    ("xm4", "pmos", "first-stage load"),
    ("xm3c", "pmos", "first-stage trim"),
    ("xm4c", "pmos", "first-stage trim"),
    ("xmpb", "pmos", "pbias diode"),
    ("xmd1", "pmos", "cmfb diode"),
    ("xmd2", "pmos", "cmfb diode"),
)


class Row(NamedTuple):
    corner: str
    device: str
    vds: float
    vdsat: float
    margin_mv: float
    problem: str


class Verdict(NamedTuple):
    passed: bool
    corner: str
    device: str
    margin_mv: float
    problem: str
    rows: list


def number(value):
    """A finite float, or None for anything else."""
    if isinstance(value, bool):
        return None
    try:
        value = float(value)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def judge(points, minimum_mv, devices=DEVICES):
    """Judge operating points given as {corner: {device: (vds, vdsat)}}."""
    rows = []
    for corner, table in points.items():
        for device, _, _ in devices:
            pair = table.get(device)
            if not isinstance(pair, (tuple, list)) or len(pair) != 2:
                rows.append(Row(corner, device, math.nan, math.nan, math.nan, "no operating point"))
                continue
            vds, vdsat = number(pair[0]), number(pair[1])
            if vds is None or vdsat is None:
                rows.append(Row(corner, device, math.nan, math.nan, math.nan, f"unusable operating point {pair!r}"))
                continue
            margin = 1e3 * (abs(vds) - abs(vdsat))
            rows.append(Row(corner, device, vds, vdsat, margin, ""))

    # An empty table is undecided, so it fails.
    if not rows:
        return Verdict(False, "", "", math.nan, "no corners", rows)

    # pick the worst row, broken rows first
    broken = [row for row in rows if row.problem]
    worst = broken[0] if broken else min(rows, key=lambda row: row.margin_mv)
    passed = not broken and worst.margin_mv >= minimum_mv
    return Verdict(passed, worst.corner, worst.device, worst.margin_mv, worst.problem, rows)


def control(models, devices=DEVICES):
    """An .op control block that prints vds and vdss of every listed device."""
    lines = [".control", "op"]
    names = []
    for device, kind, _ in devices:
        for field in ("vds", "vdss"):
            name = f"{device}_{field}"
            lines.append(f"let {name} = @n.xdut.{device}.n{models[kind]}[{field}]")
            names.append(name)
    lines += [f"print {name}" for name in names]
    lines.append(".endc")
    return "\n".join(lines) + "\n", names


def operating_points(figures, devices=DEVICES):
    points = {}
    for device, _, _ in devices:
        vds = figures.get(f"{device}_vds")
        vdsat = figures.get(f"{device}_vdss")
        if vds is not None and vdsat is not None:
            points[device] = (vds, vdsat)
    return points


def simulate(corners, spec, cells=("ota1", "ota2")):
    """Operating points of each OTA's bench at each corner, keyed "CELL CORNER"."""
    models = {"nmos": spec["devices"]["nmos"], "pmos": spec["devices"]["pmos"]}
    block, _ = control(models)
    points = {}
    for cell in cells:
        for corner in corners:
            print(f"headroom: .op of {cell} at {corner}", flush=True)
            header = spice.corner_header(corner)
            result = spice.run(BENCHES / f"{cell}.sp", RUNS / cell / corner, header, control=block)
            points[f"{cell} {corner}"] = operating_points(result.figures)
    return points


def table(verdict):
    lines = [f"{'corner':<15} {'device':<6} {'vds':>8} {'vdsat':>8} {'margin mV':>10}  role"]
    roles = {device: role for device, _, role in DEVICES}
    for row in verdict.rows:
        if row.problem:
            lines.append(f"{row.corner:<15} {row.device:<6} {row.problem}")
            continue
        lines.append(
            f"{row.corner:<15} {row.device:<6} {row.vds:8.3f} {row.vdsat:8.3f} {row.margin_mv:10.1f}  "
            f"{roles.get(row.device, '')}"
        )
    return "\n".join(lines)


def last_line(verdict):
    if verdict.passed:
        return "headroom PASS"
    if not verdict.rows:
        return f"headroom FAIL: {verdict.problem}"
    if verdict.problem:
        return f"headroom FAIL: {verdict.device} {verdict.problem} at {verdict.corner}"
    return f"headroom FAIL: {verdict.device} {verdict.margin_mv:.1f} mV at {verdict.corner}"


def main(args):
    spec = load_spec()
    ota = need(need(spec, "modulator", "spec"), "ota", "spec [modulator]")
    minimum_mv = number(need(ota, "headroom_min_mv", "spec [modulator.ota]"))
    if minimum_mv is None:
        raise SpecError("spec [modulator.ota]: field 'headroom_min_mv' is not a number")
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    cells = [name.strip() for name in args.cells.split(",") if name.strip()]

    # render the bench and run it
    netlist.build(ROOT)
    try:
        points = simulate(corners, spec, cells)
    except spice.SimulationError as error:
        print(f"headroom FAIL: {error}", flush=True)
        return 1

    # judge and report
    verdict = judge(points, minimum_mv)
    print(table(verdict))
    print(f"minimum {minimum_mv} mV")
    print(last_line(verdict), flush=True)
    return 0 if verdict.passed else 1
