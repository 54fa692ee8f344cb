"""Command of the sndr bench: one corner of signoff, with a fresh start when ngspice stops"""

import os
import re
import sys
from pathlib import Path

from simdeltaclock import spice
from simdeltaclock.bench import fft, sndr
from simdeltaclock.config import ROOT, load_design, load_spec

DECK = ROOT / "build" / "benches" / "sndr.sp"
# ngspice stops now and then at the comparator's decision with 'timestep too small' (doc/modulator.rst); a run that
# stops so is started again from t = 0 at a shorter maximum step, which takes the solver along other time points, and
# last with first-order Gear, which took over an hour where Gear takes about 38 minutes
FIRST_ORDER = "maxord=1"
ATTEMPTS = ((3.0, ""), (2.9, ""), (2.8, ""), (3.0, FIRST_ORDER))
STOPPED = re.compile(r"timestep too small", re.IGNORECASE)
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)$", re.IGNORECASE | re.MULTILINE)
OPTION = re.compile(r"^(\.option rshunt=.*)$", re.IGNORECASE | re.MULTILINE)
FIGURES = ("current_ua", "swing1_v", "swing2_v", "offset_mv", "samples")


class BenchError(RuntimeError):
    """A corner that gave no figures."""


def environment():
    """Folder, header and netlist that signoff hands over."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this command")
    folder, header, cells = (Path(os.environ[name]) for name in names)
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    return folder, header.read_text(), cells


def deck_at(text, cells, step_ns, options=""):
    """The rendered sndr deck with the cells included, its maximum step set to step_ns and options added to its own."""
    title, body = text.split("\n", 1)
    body, count = TRAN.subn(lambda match: f"{match.group(1)}{step_ns:g}n", body)
    if count != 1:
        raise BenchError(f"{DECK} holds {count} tran lines, expected one")
    body, count = OPTION.subn(lambda match: f"{match.group(1)} {options}".rstrip(), body)
    if count != 1:
        raise BenchError(f"{DECK} holds {count} lines of its solver options, expected one")
    return f"{title}\n.include {cells}\n{body}"


def attempts(folder, header, cells, text, seed, plan=ATTEMPTS):
    """Run the deck with each step and options in turn until a run finishes; return its result and the attempt's number."""
    stops = []
    for number, (step, options) in enumerate(plan, start=1):
        run = Path(folder) / f"attempt{number}"
        run.mkdir(parents=True, exist_ok=True)
        deck = run / "sndr.sp"
        deck.write_text(deck_at(text, cells, step, options))
        print(f"sndr: attempt {number} at a {step:g} ns maximum step{', ' + options if options else ''}", flush=True)
        try:
            # the bench's minutes of signoff/modulator.toml bound the whole command
            return spice.run(deck, run / "run", header=header, seed=seed, expect=FIGURES, timeout=None), number
        except spice.SimulationError as error:
            if not STOPPED.search(str(error)):
                raise
            where = re.search(r"time = (\S+),", str(error))
            stops.append(f"{step:g} ns{' ' + options if options else ''} at {where.group(1) if where else 'an unknown time'} s")
            print(f"sndr: attempt {number} stopped with 'timestep too small' ({stops[-1]})", flush=True)
    raise BenchError(f"every attempt stopped with 'timestep too small': {'; '.join(stops)}")


def main():
    try:
        folder, header, cells = environment()
        if not DECK.is_file():
            raise BenchError(f"{DECK} not found; run 'simdeltaclock build' first")
        spec, design = load_spec(), load_design()
        tone_bin = sndr.context(spec, design)["sndr"]["tone_bin"]
        seed = int(os.environ.get("SIGNOFF_SEED") or spice.SEED)
        result, number = attempts(folder, header, cells, DECK.read_text(), seed)

        # figures of the deck, then the FFT of its bit stream
        record = result.log.parent / sndr.RECORD
        modulator = spec["modulator"]
        spectrum = fft.sndr(fft.read_record(record), float(modulator["fs_hz"]), float(modulator["bw_hz"]), tone_bin)
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name in FIGURES:
        print(f"{name} = {result.figures[name]:.6g}")
    print(f"attempt = {number}")
    print(fft.figures(spectrum), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
