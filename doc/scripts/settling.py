"""Settling of the integrators in the sndr bench"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from simdeltaclock import spice
from simdeltaclock.bench import sndr, sndr_run
from simdeltaclock.config import ROOT, load_design, load_spec

BLOCK = 32
STATES = "states.txt"
# a block is steady when its peak stays within this share of the peak of the last half of the run
STEADY_SHARE = 1.1


def run_one(corner, cycles, cells, root, label):
    """The sndr deck from t = 0 for cycles periods at the bench's setting, with both states at every time point."""
    spec, design = load_spec(), load_design()
    name, step, solver = sndr.plan(spec)[0]
    period = 1 / float(spec["modulator"]["fs_hz"])
    text = sndr_run.deck_text(spec, design)

    # cut the control block to the tran line and the states
    body = sndr_run.deck_at(text, cells, step, solver)
    head, _ = body.split(".control", 1)
    control = (
        f".control\nsave v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)\ntran {period:.6e} {cycles * period:.9e} 0 {step:g}n\n"
        "let x1d = v(xdut.x1p) - v(xdut.x1n)\nlet x2d = v(xdut.x2p) - v(xdut.x2n)\n"
        f"set wr_singlescale\nset wr_vecnames\nwrdata {STATES} x1d x2d\n.endc\n.end\n"
    )
    folder = Path(root) / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settle.sp").write_text(head + control)
    print(f"settling: {label} at {corner}, {cycles} cycles", flush=True)
    result = spice.run(folder / "settle.sp", folder / "run", header=spice.corner_header(corner), timeout=None)
    table = spice.read_columns(result.log.parent / STATES, ["time", "x1d", "x2d"], exact=True)
    blocks = (table[:, 0] / (BLOCK * period)).astype(int)
    peaks = np.array([[np.max(np.abs(table[blocks == index, column])) for column in (1, 2)] for index in range(cycles // BLOCK)])
    return label, peaks


def steady_from(peaks):
    """First cycle from which every block's peak of both states stays within STEADY_SHARE of the last half's peak."""
    later = peaks[len(peaks) // 2 :].max(axis=0)
    outside = np.flatnonzero(np.any(peaks > STEADY_SHARE * later, axis=1))
    return int(outside[-1] + 1) * BLOCK if outside.size else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="LABEL:CORNER[:NETLIST]")
    parser.add_argument("--cycles", type=int, default=512)
    parser.add_argument("--root", default=str(ROOT / "build" / "runs" / "settling"))
    args = parser.parse_args(argv)

    jobs = []
    for entry in args.runs:
        label, corner, *cells = entry.split(":")
        jobs.append((corner, args.cycles, Path(cells[0]) if cells else sndr_run.CELLS, args.root, label))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))
    for label, peaks in results:
        print(f"\n{label}: peak |x1| and |x2| in V per block of {BLOCK} cycles, steady from cycle {steady_from(peaks)}")
        for index, (x1, x2) in enumerate(peaks):
            print(f"  {index * BLOCK:5d}  {x1:7.3f}  {x2:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
