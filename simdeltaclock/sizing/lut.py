"""gm/ID tables"""

import hashlib
import json
import math
import os
import sys
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from simdeltaclock import spice
from simdeltaclock.config import KITS, ROOT, SpecError, load_spec

FORMAT = 1
FOLDER = ROOT / "build" / "lut"
COMMAND = "simdeltaclock lut (make lut)"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = spice.PROCESSES
TEMPS = (-40, 27, 125)

# sweep settings, voltages as magnitudes and grids as start, stop, step
WIDTH_UM = 10.0
LENGTHS_UM = (0.13, 0.15, 0.18, 0.21, 0.25, 0.3, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
VGS = (0.0, 1.325, 0.025)
VDS = (0.0, 1.35, 0.05)
VSB = (0.0, 0.4, 0.2)
MODEL_FILES = (
    "models/cornerMOSlv.lib",
    "models/sg13g2_moslv_mod.lib",
    "models/sg13g2_moslv_parm.lib",
    "osdi/psp103.osdi",
)

# PSP outputs read at every point. cgg, cgd and cdd leave out the overlap and junction
# parts, which are added back below so that each matches an AC run of the same device.
OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "sid", "sfl", "vth", "vdss")
DENSITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "sid", "sfl")
QUANTITIES = (*DENSITIES, "vth", "vdsat")
AXES = ("length", "vsb", "vds", "vgs")
UNITS = {"length": "um", "vsb": "V", "vds": "V", "vgs": "V"}
TOLERANCE = 1e-9


class TableError(RuntimeError):
    """A gm/ID table that is missing, unreadable, stale or asked outside its grid."""


class Outcome(NamedTuple):
    name: str
    status: str
    reason: str
    seconds: float


def grid(start, stop, step):
    count = round((stop - start) / step)
    return np.round(start + step * np.arange(count + 1), 9)


def table_name(device, process, temp):
    return f"{device}_{process}_{temp}"


def table_path(device, process, temp, folder=None):
    return Path(folder or FOLDER) / f"{table_name(*known(device, process, temp))}.npz"


def spec_kit(spec=None):
    """The kit of the specification, with its MOS devices checked against the tables."""
    path = Path(spec) if spec else ROOT / "design" / "spec.toml"
    status = path.stat() if path.is_file() else None
    return checked_kit(str(path), (status.st_mtime_ns, status.st_size) if status else None)


# Read the specification again only when it changes, because the sizing asks for the kit at every table lookup.
@lru_cache(maxsize=32)
def checked_kit(path, stamp):
    spec = load_spec(path)
    devices = spec["devices"]
    if not isinstance(devices, dict):
        raise SpecError("specification [devices] is not a table")
    for device, model in DEVICES.items():
        if devices.get(device) != model:
            raise SpecError(f"specification [devices] {device} = {devices.get(device)!r}, the gm/ID tables hold {model}")
    return spec["kit"]


@lru_cache(maxsize=None)
def digests(kit):
    """SHA-256 of every model and OSDI file that a sweep reads."""
    if kit not in KITS:
        raise SpecError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    folder = spice.pdk_root() / kit / "libs.tech" / "ngspice"
    found = {}
    for name in MODEL_FILES:
        path = folder / name
        if not path.is_file():
            raise TableError(f"model file {path} not found")
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def known(device, process, temp):
    """The device, process and temperature of a table, with the temperature as the table names it."""
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")
    if process not in PROCESSES:
        raise TableError(f"unknown corner '{process}' (known: {', '.join(PROCESSES)})")
    if isinstance(temp, bool) or temp not in TEMPS:
        raise TableError(f"no table at {temp} C (tables at {', '.join(str(value) for value in TEMPS)} C)")
    return device, process, TEMPS[TEMPS.index(temp)]


def settings(device, process, temp, kit):
    """Everything a table depends on, stored in the table as its key."""
    device, process, temp = known(device, process, temp)
    return {
        "format": FORMAT,
        "kit": kit,
        "device": DEVICES[device],
        "process": process,
        "temp": temp,
        "width_um": WIDTH_UM,
        "ng": 1,
        "length_um": list(LENGTHS_UM),
        "vgs": list(VGS),
        "vds": list(VDS),
        "vsb": list(VSB),
        "files": digests(kit),
    }


def key(fields):
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()


def changed(old, new):
    return sorted(name for name in set(old) | set(new) if old.get(name) != new.get(name))


def blend(low, high, t, log):
    """Interpolate between two grid slices, geometrically where both are above zero."""
    linear = low + t * (high - low)
    if not log:
        return linear
    both = (low > 0) & (high > 0)
    geometric = np.exp((1 - t) * np.log(np.where(both, low, 1.0)) + t * np.log(np.where(both, high, 1.0)))
    return np.where(both, geometric, linear)


class Table:
    """One device at one process and temperature, every density per um of width."""

    def __init__(self, axes, values, fields, path=None):
        self.path = path
        where = str(path) if path else "table"

        # check the axes
        self.axes = {}
        for name in AXES:
            if name not in axes:
                raise TableError(f"{where}: axis '{name}' missing")
            axis = np.asarray(axes[name], dtype=float)
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
                raise TableError(f"{where}: axis '{name}' is not an increasing list of at least two numbers")
            self.axes[name] = axis
        if self.axes["length"][0] <= 0:
            raise TableError(f"{where}: lengths must be above 0")

        # check the quantities
        shape = tuple(self.axes[name].size for name in AXES)
        self.values = {}
        for name in QUANTITIES:
            if name not in values:
                raise TableError(f"{where}: quantity '{name}' missing")
            array = np.asarray(values[name], dtype=float)
            if array.shape != shape:
                raise TableError(f"{where}: quantity '{name}' has shape {array.shape}, the axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{where}: quantity '{name}' holds {np.count_nonzero(~np.isfinite(array))} values that are not finite")
            self.values[name] = array
        self.settings = dict(fields)
        self.key = key(self.settings)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: gm/ID table missing, build it with {COMMAND}")

        # read every array, then the key
        try:
            with np.load(path, allow_pickle=False) as data:
                contents = {name: data[name] for name in data.files}
            fields = json.loads(str(contents["settings"]))
            stored = str(contents["key"])
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{path}: garbled or truncated table ({type(error).__name__}: {error}), rebuild it with {COMMAND}") from error
        if not isinstance(fields, dict) or stored != key(fields):
            raise TableError(f"{path}: garbled table, its key does not match its settings, rebuild it with {COMMAND}")
        return cls(contents, contents, fields, path)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        with partial.open("wb") as handle:
            np.savez_compressed(
                handle,
                **self.axes,
                **self.values,
                settings=np.array(json.dumps(self.settings, sort_keys=True)),
                key=np.array(self.key),
            )
        os.replace(partial, path)
        self.path = path
        return path

    def bracket(self, name, x):
        axis = self.axes[name]
        if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)) or not math.isfinite(x):
            raise TableError(f"{name} = {x!r} is not a number")
        if x < axis[0] - TOLERANCE or x > axis[-1] + TOLERANCE:
            unit = UNITS[name]
            raise TableError(f"{name} = {x:g} {unit} is outside the table ({axis[0]:g} to {axis[-1]:g} {unit})")
        index = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2))
        low, high = axis[index], axis[index + 1]
        if name == "length":
            t = math.log(x / low) / math.log(high / low)
        else:
            t = (x - low) / (high - low)
        return index, min(max(t, 0.0), 1.0)

    def curve(self, name, l, vds, vsb):
        """One quantity along the VGS axis, interpolated in length, VSB and VDS."""
        (il, tl), (ib, tb), (id_, _) = self.bracket("length", l), self.bracket("vsb", vsb), self.bracket("vds", vds)

        # PCHIP slopes on one step need only the next point on each side
        first, last = max(id_ - 1, 0), min(id_ + 3, self.axes["vds"].size)
        block = self.values[name][:, ib : ib + 2, first:last]

        # Reduce length on a cubic spline of log value over log length, because short-channel
        # effects bend id against length too much for a straight line between grid points.
        positive = np.all(block > 0, axis=0)
        weights = self.spline_weights(l)
        spline = np.exp(np.tensordot(weights, np.log(np.where(positive, block, 1.0)), axes=1))
        linear = block[il] + tl * (block[il + 1] - block[il])
        block = np.where(positive, spline, linear)

        # reduce VSB geometrically
        block = blend(block[0], block[1], tb, log=True)

        # Reduce VDS on a monotone cubic, because a straight line misses the bend of id
        # below about 4 UT by several percent.
        return PchipInterpolator(self.axes["vds"][first:last], block, axis=0)(vds)

    def spline_weights(self, l):
        """Weights of the grid lengths in the not-a-knot spline over log length at l."""
        return length_weights(tuple(self.axes["length"].tolist()), float(l))

    def branch(self, l, vds, vsb):
        """The VGS indices over which gm/ID falls from its peak, with the gm/ID values."""
        current, gm = self.curve("id", l, vds, vsb), self.curve("gm", l, vds, vsb)
        where = f"length {l:g} um, vds {vds:g} V, vsb {vsb:g} V"

        # Leave out points where id or gm is not above 0. The PMOS tables at 27 C and below
        # have gm below 0 at up to the first seven VGS points (0 to 150 mV).
        valid = (current > 0) & (gm > 0)
        if not np.any(valid):
            raise TableError(f"no gm/ID curve at {where}: id or gm is not above 0 on the VGS grid")
        ratio = np.where(valid, gm / np.where(valid, current, 1.0), -np.inf)
        start = stop = int(np.argmax(ratio))
        while stop + 1 < ratio.size and valid[stop + 1] and ratio[stop + 1] < ratio[stop]:
            stop += 1
        if stop == start:
            raise TableError(f"no gm/ID curve at {where}: gm/ID does not fall after its peak")
        return start, stop, ratio

    def gm_id_range(self, l, vds, vsb=0.0):
        """Least and greatest gm/ID (S/A) that a lookup at this point can reach."""
        start, stop, ratio = self.branch(l, vds, vsb)
        return float(ratio[stop]), float(ratio[start])

    def vgs_at(self, gm_id, l, vds, vsb=0.0):
        """VGS magnitude at which the device runs at the given gm/ID."""
        start, stop, ratio = self.branch(l, vds, vsb)
        if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float, np.floating, np.integer)) or not math.isfinite(gm_id):
            raise TableError(f"gm/ID = {gm_id!r} is not a number")
        if not ratio[stop] - TOLERANCE <= gm_id <= ratio[start] + TOLERANCE:
            raise TableError(
                f"gm/ID = {gm_id:g} S/A is outside the curve ({ratio[stop]:.4g} to {ratio[start]:.4g} S/A)"
                f" at length {l:g} um, vds {vds:g} V, vsb {vsb:g} V"
            )

        # gm and id are interpolated geometrically in VGS, so log(gm/ID) is linear in each step
        index = min(start + int(np.count_nonzero(ratio[start : stop + 1] >= gm_id)) - 1, stop - 1)
        index = max(index, start)
        t = math.log(ratio[index] / gm_id) / math.log(ratio[index] / ratio[index + 1])
        vgs = self.axes["vgs"]
        return float(vgs[index] + min(max(t, 0.0), 1.0) * (vgs[index + 1] - vgs[index]))

    def value(self, name, l, vds, vsb, vgs):
        index, t = self.bracket("vgs", vgs)
        curve = self.curve(name, l, vds, vsb)
        return float(blend(curve[index], curve[index + 1], t, log=True))

    def lookup(self, quantity, l, vds, vsb=0.0, vgs=None, gm_id=None):
        """One quantity at a VGS or at a gm/ID (S/A), interpolated between grid points."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if gm_id is not None:
            vgs = self.vgs_at(gm_id, l, vds, vsb)

        # read the quantity or the ratio
        if quantity == "vgs":
            self.bracket("vgs", vgs)
            result = float(vgs)
        elif quantity in ("vth", "vdsat"):
            result = self.value(quantity, l, vds, vsb, vgs)
        else:
            parts = quantity.split("/")
            if len(parts) != 2 or parts[0] not in DENSITIES or parts[1] not in (*DENSITIES, "w"):
                raise TableError(
                    f"unknown quantity '{quantity}' (known: vgs, vth, vdsat, or a/b with a one of"
                    f" {', '.join(DENSITIES)} and b one of those or w)"
                )
            numerator = self.value(parts[0], l, vds, vsb, vgs)
            result = numerator if parts[1] == "w" else numerator / self.value(parts[1], l, vds, vsb, vgs)
        if not math.isfinite(result):
            raise TableError(f"{quantity} is not finite at length {l:g} um, vds {vds:g} V, vsb {vsb:g} V, vgs {vgs:g} V")
        return result


@lru_cache(maxsize=256)
def length_weights(lengths, l):
    """Spline weights of the grid lengths at l; the sizing asks for few lengths many times."""
    axis = np.log(np.array(lengths))
    return CubicSpline(axis, np.eye(axis.size), axis=0)(math.log(l))


@lru_cache(maxsize=32)
def cached(path, stamp):
    return Table.load(path)


def load(device, corner="tt", temp=27, folder=None, spec=None):
    """The table of one device, process corner and temperature, checked against today's models."""
    expected = settings(device, corner, temp, spec_kit(spec))
    path = table_path(device, corner, temp, folder)
    if not path.is_file():
        raise TableError(f"{path}: gm/ID table missing, build it with {COMMAND}")
    status = path.stat()
    table = cached(str(path), (status.st_mtime_ns, status.st_size))
    if table.settings != expected:
        raise TableError(f"{path}: stale table (changed: {', '.join(changed(table.settings, expected))}), rebuild it with {COMMAND}")
    return table


def lookup(device, quantity, *, l, vds, corner="tt", temp=27, vsb=0.0, vgs=None, gm_id=None, folder=None, spec=None):
    """One quantity of a device, with voltages as magnitudes and densities per um of width.

    For example lookup("nmos", "gm/gds", l=1.0, vds=0.3, corner="ss", temp=125, gm_id=15).
    """
    return load(device, corner, temp, folder, spec).lookup(quantity, l, vds, vsb, vgs, gm_id)


def deck(device):
    """The sweep deck: one instance per length and VSB on shared gate and drain sources."""
    model = DEVICES[device]
    lengths, bodies = LENGTHS_UM, grid(*VSB)
    nmos = device == "nmos"
    lines = [
        f"* gm/ID sweep of {model}",
        "vgs g 0 0" if nmos else "vgs 0 g 0",
        "vds d 0 0" if nmos else "vds 0 d 0",
    ]
    for number, vsb in enumerate(bodies):
        lines.append(f"vsb{number} 0 b{number} {vsb:g}" if nmos else f"vsb{number} b{number} 0 {vsb:g}")
    names = ["v(g)", "v(d)"]
    count = 0
    for number in range(len(bodies)):
        for length in lengths:
            count += 1
            lines.append(f"x{count} d g 0 b{number} {model} w={WIDTH_UM:g}u l={length:g}u ng=1")
            names += [f"@n.x{count}.n{model}[{output}]" for output in OUTPUTS]

    # sweep VGS inside VDS and write every vector
    lines += [".control", *(f"save {' '.join(names[index : index + 16])}" for index in range(0, len(names), 16))]
    lines += [
        f"dc vgs {VGS[0]:g} {VGS[1]:g} {VGS[2]:g} vds {VDS[0]:g} {VDS[1]:g} {VDS[2]:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {' '.join(names)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def parse(path, device, names):
    """The table arrays from the sweep's data file, every row checked against the grid."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: sweep data missing")
    with path.open() as handle:
        header = handle.readline().split()
    if header[1:] != names:
        raise TableError(f"{path}: columns do not match the sweep's vectors")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: unreadable sweep data ({error})") from error

    # check the rows against the grid
    vgs, vds, bodies = grid(*VGS), grid(*VDS), grid(*VSB)
    if data.shape != (vgs.size * vds.size, len(names) + 1):
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {vgs.size * vds.size} of {len(names) + 1}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: sweep data holds values that are not finite")
    sign = 1.0 if device == "nmos" else -1.0
    gate = data[:, 1].reshape(vds.size, vgs.size)
    drain = data[:, 2].reshape(vds.size, vgs.size)
    if np.max(np.abs(gate - sign * vgs[None, :])) > 1e-6 or np.max(np.abs(drain - sign * vds[:, None])) > 1e-6:
        raise TableError(f"{path}: rows do not follow the VGS and VDS grids")

    # gather every output as length, VSB, VDS, VGS
    shape = (len(bodies), len(LENGTHS_UM), vds.size, vgs.size)
    raw = {
        output: data[:, 3 + position :: len(OUTPUTS)].T.reshape(shape).transpose(1, 0, 2, 3)
        for position, output in enumerate(OUTPUTS)
    }
    width = WIDTH_UM
    values = {
        "id": raw["ids"] / width,
        "gm": raw["gm"] / width,
        "gds": raw["gds"] / width,
        "gmb": raw["gmb"] / width,
        "cgg": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / width,
        "cgd": (raw["cgd"] + raw["cgdol"]) / width,
        "cdd": (raw["cdd"] + raw["cgdol"] + raw["cjd"]) / width,
        "sid": raw["sid"] / width,
        "sfl": raw["sfl"] / width,
        "vth": raw["vth"],
        "vdsat": raw["vdss"],
    }
    axes = {"length": np.array(LENGTHS_UM), "vsb": bodies, "vds": vds, "vgs": vgs}
    return axes, values


def build_table(device, process, temp, folder=None, kit=spice.KIT):
    """Run the sweep of one table in its own folder and save it; returns the table's path."""
    fields = settings(device, process, temp, kit)
    device, process, temp = known(device, process, temp)
    header = spice.process_header(process, temp, kit=kit)
    name = table_name(device, process, temp)
    run = Path(folder or FOLDER) / "run" / name
    run.mkdir(parents=True, exist_ok=True)

    # clear the data of an earlier run, so that a failed run can't leave it behind
    text, names = deck(device)
    (run / "sweep.sp").write_text(text)
    (run / "sweep.txt").unlink(missing_ok=True)
    spice.run(run / "sweep.sp", run, header)
    axes, values = parse(run / "sweep.txt", device, names)

    # drop the data file once it is parsed, the deck and log stay
    (run / "sweep.txt").unlink()
    return Table(axes, values, fields).save(table_path(device, process, temp, folder))


def refresh(device, process, temp, folder, kit, force):
    """Build one table unless it is intact and its key matches; returns the status and why."""
    path = table_path(device, process, temp, folder)
    reason = "forced"
    if not force:
        expected = settings(device, process, temp, kit)
        if not path.is_file():
            reason = "missing"
        else:
            try:
                table = Table.load(path)
            except TableError as error:
                reason = f"unreadable: {error}"
            else:
                if table.settings == expected:
                    return "kept", ""
                reason = f"changed: {', '.join(changed(table.settings, expected))}"
    build_table(device, process, temp, folder, kit)
    return "built", reason


def build(folder=None, force=False, jobs=None, spec=None, devices=tuple(DEVICES), processes=PROCESSES, temps=TEMPS):
    """Bring every table up to date with up to jobs ngspice runs at a time; returns one Outcome per table."""
    kit = spec_kit(spec)
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise TableError(f"jobs = {jobs!r}, must be a whole number of at least 1")
    folder = Path(folder or FOLDER)
    wanted = [(device, process, temp) for device in devices for process in processes for temp in temps]
    print(f"lut: {len(wanted)} tables into {folder} with {jobs} job(s)", flush=True)

    def task(device, process, temp):
        began = time.perf_counter()
        try:
            status, reason = refresh(device, process, temp, folder, kit, force)
        except (TableError, spice.SimulationError, SpecError) as error:
            status, reason = "failed", str(error)
        return status, reason, time.perf_counter() - began

    # report each table as it finishes
    rows, failed = [], 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(task, *entry): table_name(*entry) for entry in wanted}
        for future in as_completed(futures):
            name = futures[future]
            status, reason, seconds = future.result()
            note = f" ({reason})" if reason else ""
            print(f"  {status} {name} in {seconds:.1f} s{note}", flush=True)
            rows.append(Outcome(name, status, reason, seconds))
            failed += status == "failed"
    if failed:
        raise TableError(f"{failed} of {len(wanted)} gm/ID tables failed")
    return rows


def main(args):
    try:
        build(force=args.force, jobs=args.jobs)
    except (TableError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
