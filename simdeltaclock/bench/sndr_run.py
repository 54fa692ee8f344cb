"""Command of the sndr bench"""

import argparse
import os
import re
import sys
from pathlib import Path

from simdeltaclock import netlist, spice
from simdeltaclock.bench import fft, sndr
from simdeltaclock.config import ROOT, SpecError, load_design, load_spec

CELLS = ROOT / "build" / "netlist" / "modulator.spice"
RUNS = ROOT / "build" / "runs" / "sndr"
STOPPED = re.compile(r"timestep too small", re.IGNORECASE)
STOP_TIME = re.compile(r"time = ([-+0-9.eE]+)")
STOP_NODE = re.compile(r"trouble with node \"?([^\"\s]+)\"?", re.IGNORECASE)
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)$", re.IGNORECASE | re.MULTILINE)
OPTION = re.compile(r"^(\.option rshunt=\S+ klu)\b.*$", re.IGNORECASE | re.MULTILINE)
FIGURES = ("current_ua", "swing1_v", "swing2_v", "offset_mv", "samples")


class BenchError(RuntimeError):
    """A corner that gave no figures."""


def environment(corner=None):
    """Folder, header and netlist that signoff hands over, or the project's own for a corner named outside signoff."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if all(os.environ.get(name) for name in names):
        folder, header, cells = (Path(os.environ[name]) for name in names)
        if not header.is_file():
            raise BenchError(f"{header} not found")
        header = header.read_text()
    elif corner:
        folder, cells = RUNS / corner, CELLS
        header = spice.corner_header(corner)
    else:
        missing = [name for name in names if not os.environ.get(name)]
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this command, or name a corner with --corner")
    if not cells.is_file():
        raise BenchError(f"{cells} not found; run 'simdeltaclock build' first")
    return folder, header, cells


def deck_text(spec, design, form="short", phase_deg=None, level_dbfs=None):
    """The sndr deck of a form, phase and level, rendered from its template."""
    values = netlist.context(spec, design) | sndr.context(spec, design, form, phase_deg, level_dbfs)
    return netlist.environment().get_template("benches/sndr.sp.j2").render(**values)


def deck_at(text, cells, step_ns, solver):
    """The deck with the cells included, its maximum step set to step_ns and its solver options set to solver."""
    title, body = text.split("\n", 1)
    body, count = TRAN.subn(lambda match: f"{match.group(1)}{step_ns:g}n", body)
    if count != 1:
        raise BenchError(f"the sndr deck holds {count} tran lines, expected one")
    body, count = OPTION.subn(lambda match: f"{match.group(1)} {solver}".rstrip(), body)
    if count != 1:
        raise BenchError(f"the sndr deck holds {count} lines of its solver options, expected one")
    return f"{title}\n.include {cells}\n{body}"


def stop_place(error):
    """Time and node of a stop, from the runner's error."""
    text = str(error)
    time, node = STOP_TIME.search(text), STOP_NODE.search(text)
    return f"at {time.group(1) + ' s' if time else 'an unknown time'}, node {node.group(1) if node else 'unknown'}"


def attempts(folder, header, cells, text, seed, plan):
    """Run the deck at the bench's setting and, after a stop, once more from t = 0 at the rerun setting.

    Return the result and the name of the setting that made it."""
    stops = []
    for number, (name, step, solver) in enumerate(plan[:2], start=1):
        run = Path(folder) / f"{name}_setting"
        run.mkdir(parents=True, exist_ok=True)
        deck = run / "sndr.sp"
        deck.write_text(deck_at(text, cells, step, solver))
        print(f"sndr: run {number} at the {name} setting, {step:g} ns maximum step, {solver}", flush=True)
        try:
            # the bench's minutes of signoff/modulator.toml bound the whole command
            return spice.run(deck, run / "run", header=header, seed=seed, expect=FIGURES, timeout=None), name
        except spice.SimulationError as error:
            if not STOPPED.search(str(error)):
                raise
            stops.append(f"{name} setting {stop_place(error)}")
            print(f"sndr: run {number} stopped with 'timestep too small' {stop_place(error)}", flush=True)
    raise BenchError(f"both runs stopped with 'timestep too small': {'; '.join(stops)}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="simdeltaclock.bench.sndr_run", description="the sndr bench at one corner")
    parser.add_argument("--form", choices=sndr.FORMS, default="short", help="short (the sign-off's) or long record")
    parser.add_argument("--phase", type=float, help="tone phase in degrees (default: the form's first)")
    parser.add_argument("--level", type=float, help="tone level in dBFS (default: the bench's)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner, outside signoff")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        folder, header, cells = environment(args.corner)
        spec, design = load_spec(), load_design()
        values = sndr.context(spec, design, args.form, args.phase, args.level)
        if not os.environ.get("SIGNOFF_DIR"):
            folder = folder / f"{args.form}_{values['tone']['phase_deg']:g}deg_{values['sndr']['level_dbfs']:g}dBFS"
        seed = int(os.environ.get("SIGNOFF_SEED") or spice.SEED)
        text = deck_text(spec, design, args.form, args.phase, args.level)
        result, setting = attempts(folder, header, cells, text, seed, sndr.plan(spec))

        # figures of the deck, then the FFT of its bit stream
        record = result.log.parent / sndr.RECORD
        modulator = spec["modulator"]
        spectrum = fft.sndr(fft.read_record(record), float(modulator["fs_hz"]), float(modulator["bw_hz"]), values["sndr"]["tone_bin"])
    except (BenchError, SpecError, spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name in FIGURES:
        print(f"{name} = {result.figures[name]:.6g}")
    print(f"rerun = {int(setting == 'rerun')}")
    print(fft.figures(spectrum), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
