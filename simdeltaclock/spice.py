"""ngspice runner"""

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock.config import KITS, ROOT, SpecError, need, read_toml

KIT = "ihp-sg13g2"
SEED = 1
MAX_LINES = 100_000
TIMEOUT = 3600
LIMITS = ROOT / "signoff" / "modulator.limits.toml"

PROCESSES = ("tt", "ss", "ff")
RC_CORNERS = ("typ", "bcs", "wcs")

FIGURE = re.compile(
    r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
    re.IGNORECASE,
)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)

# Every line that matches one of these fails the run. ngspice 45 exits 0 after a
# failed measure and after an OSDI load error, so the log is read whatever the exit code.
ERRORS = re.compile(
    "|".join((
        r"\berror\s*:",
        r"\berror\s*,",
        r"\berror on line",
        r"\berror opening",
        r"could not find a valid modelname",
        r"unknown subckt",
        r"couldn't be loaded",
        r"\bfailed!",
        r"simulation interrupted",
        r"no simulations run",
        r"simulation\(s\) aborted",
        r"timestep too small",
        r"\bfatal\b",
        r"not available or has zero length",
        r"line, ignored",
    )),
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable result."""


class Result(NamedTuple):
    figures: dict
    log: Path


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def kit_folder():
    folder = pdk_root() / KIT
    if not folder.is_dir():
        raise SimulationError(f"PDK {KIT} not found under {pdk_root()}")
    return folder


def corner_header(corner, limits=LIMITS):
    """Model, temperature and supply lines for one corner of the limits file."""
    table = read_toml(limits)
    kit = need(table, "kit", limits)
    if kit not in KITS:
        raise SpecError(f"{limits}: unknown kit '{kit}' (known: {', '.join(KITS)})")

    # find the corner
    corners = {entry.get("name"): entry for entry in table.get("corner", [])}
    if corner not in corners:
        known = ", ".join(str(name) for name in corners) or "none"
        raise SpecError(f"{limits}: no corner '{corner}' (known: {known})")
    entry = corners[corner]
    where = f"{limits} corner {corner}"
    process = need(entry, "process", where)
    vdd = need(entry, "vdd", where)
    temp = need(entry, "temp", where)
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")

    # check the section names
    if process not in PROCESSES:
        raise SpecError(f"{where}: unknown process '{process}' (known: {', '.join(PROCESSES)})")
    for field, value in (("res", res), ("cap", cap)):
        if value not in RC_CORNERS:
            raise SpecError(f"{where}: unknown {field} corner '{value}' (known: {', '.join(RC_CORNERS)})")
    for field, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where}: field '{field}' is not a number")

    models = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    return "\n".join((
        f"* corner {corner}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    )) + "\n"


def process_header(process, temp, vdd=1.2, kit=KIT):
    """MOS model, temperature and supply lines for any process and temperature."""
    if kit not in KITS:
        raise SpecError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    if process not in PROCESSES:
        raise SpecError(f"unknown process '{process}' (known: {', '.join(PROCESSES)})")
    for field, value in (("temp", temp), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"process header: {field} = {value!r} is not a number")

    models = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    return "\n".join((
        f"* process {process}, {temp} C, {vdd} V",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    )) + "\n"


def compose(deck, header="", control=None, seed=SEED):
    """The deck with the header after its title line and its include paths made absolute."""
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"deck {deck} not found")
    text = deck.read_text()

    # swap the control block
    if control is not None:
        text, count = CONTROL.subn(lambda match: control.rstrip("\n") + "\n", text, count=1)
        if count != 1:
            raise SimulationError(f"deck {deck} has no .control block to replace")

    # resolve relative includes against the deck's folder
    lines = text.splitlines()
    if not lines:
        raise SimulationError(f"deck {deck} is empty")
    for number, line in enumerate(lines[1:], start=1):
        match = INCLUDE.match(line)
        if not match:
            continue
        name = match.group(2).strip("\"'")
        target = deck.parent / name
        if not Path(name).is_absolute() and target.exists():
            lines[number] = f"{match.group(1)}{target.resolve()}{match.group(3)}"

    # The title line is always taken as a comment, so the header must go below it.
    title, body = lines[0], lines[1:]
    return "\n".join([title, header.rstrip("\n"), f".option seed={seed}", *body]) + "\n"


def figures(text):
    """Every 'name = number' line of a log, the last one of a name winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def run(deck, folder, header="", control=None, seed=SEED, expect=(), max_lines=MAX_LINES, timeout=TIMEOUT):
    """Run one deck in batch in its own folder and return its figures and log. timeout=None leaves the run unbounded,
    for a caller that a time-out of its own bounds."""
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice not found on PATH")
    kit = kit_folder()
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"{init} not found")

    # lay out the run folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        init.read_text().rstrip("\n") + f"\n\n* one thread and a fixed seed\nset num_threads=1\nset rndseed={seed}\n"
    )
    (folder / "run.sp").write_text(compose(deck, header, control, seed))
    log = folder / "run.log"

    # run ngspice, streaming the log to count its lines
    environment = {**os.environ, "PDK": KIT, "PDK_ROOT": str(pdk_root())}
    expired = threading.Event()
    lines = 0
    with log.open("w") as out, subprocess.Popen(
        [program, "-b", "run.sp"],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    ) as process:
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill())) if timeout is not None else None
        if timer is not None:
            timer.start()
        try:
            for line in process.stdout:
                out.write(line)
                lines += 1
                if lines > max_lines:
                    process.kill()
                    break
            code = process.wait()
        finally:
            if timer is not None:
                timer.cancel()

    # judge the run
    if expired.is_set():
        raise SimulationError(f"ngspice ran past the {timeout} s time-out, see {log}")
    if lines > max_lines:
        raise SimulationError(f"ngspice wrote more than {max_lines} log lines, see {log}")
    text = log.read_text(errors="replace")
    found = errors(text)
    if found:
        listed = "\n  ".join(found[:5])
        raise SimulationError(f"ngspice reported {len(found)} error line(s) in {log}:\n  {listed}")
    if code != 0:
        raise SimulationError(f"ngspice exited with code {code}, see {log}")
    result = figures(text)
    missing = [name for name in expect if name not in result]
    if missing:
        raise SimulationError(f"figures {', '.join(missing)} missing from {log}")
    return Result(result, log)


def read_columns(path, names, error=SimulationError, exact=False):
    """Columns of a wrdata file whose first line starts with names, as one float array a row.

    With exact, the file must hold no more columns than names.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {' '.join(names)} file not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[: len(names)] != list(names):
        raise error(f"{path}: header is not '{' '.join(names)}'")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as problem:
        raise error(f"{path}: unparsed line ({problem})") from problem
    if table.shape[1] < len(names) or (exact and table.shape[1] != len(names)):
        raise error(f"{path}: {table.shape[1]} columns, {len(names)} expected")
    return table
