"""Solver settings of the sndr deck against a tight reference over its first cycles"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from simdeltaclock import spice
from simdeltaclock.bench import sndr, sndr_run
from simdeltaclock.config import ROOT, load_design, load_spec

REFERENCE = "reference=1:method=gear reltol=1e-5 vntol=1e-8 gmin=1e-10"
STATES = "states.txt"
# share of full scale within which the sampled states must agree until the decisions part
STATE_SHARE = 1e-3
CONTROL_END = "wrdata states.txt x1d x2d"


def parse(entry):
    """NAME=STEP:SOLVER as a setting."""
    name, value = entry.split("=", 1)
    step, solver = value.split(":", 1)
    return name, float(step), solver


def deck(corner, setting, phase_deg, cycles):
    """The short-form deck cut to its first cycles from t = 0, with both states written at every time point."""
    spec, design = load_spec(), load_design()
    name, step, solver = setting
    text = sndr_run.deck_at(sndr_run.deck_text(spec, design, "short", phase_deg), sndr_run.CELLS, step, solver)
    period = sndr.context(spec, design)["clock"]["period_s"]

    # end the run after its first cycles and save from t = 0
    text = sndr_run.TRAN.sub(lambda match: f"tran {period:e} {cycles * period:e} 0 {step:g}n", text, count=1)
    states = (
        "let x1d = v(xdut.x1p) - v(xdut.x1n)\nlet x2d = v(xdut.x2p) - v(xdut.x2n)\n"
        f"set wr_singlescale\nset wr_vecnames\n{CONTROL_END}\nprint length(x1d)\n.endc\n.end\n"
    )
    # keep the deck up to its tran line
    return text[: sndr_run.TRAN.search(text).end()] + "\n" + states


def run_one(corner, setting, phase_deg, cycles, root):
    """One cut run; its folder, seconds and error."""
    name = setting[0]
    folder = Path(root) / corner / f"{name}_{phase_deg:g}deg"
    print(f"screen: {corner} {name} {phase_deg:g} deg started, {setting[1]:g} ns, {setting[2]}", flush=True)
    start = time.perf_counter()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "screen.sp").write_text(deck(corner, setting, phase_deg, cycles))
        spice.run(folder / "screen.sp", folder / "run", header=spice.corner_header(corner), timeout=None)
    except spice.SimulationError as error:
        print(f"screen: {corner} {name} FAILED: {sndr_run.stop_place(error)}", flush=True)
        return {"name": name, "error": str(error).splitlines()[-1], "seconds": time.perf_counter() - start}
    seconds = time.perf_counter() - start
    print(f"screen: {corner} {name} {phase_deg:g} deg done in {seconds:.0f} s", flush=True)
    return {"name": name, "folder": folder / "run", "seconds": seconds}


def edge_states(folder, first_edge, period, count):
    """Both differential states at every rising clock edge."""
    table = spice.read_columns(Path(folder) / STATES, ["time", "x1d", "x2d"], exact=True)
    times = first_edge + period * np.arange(count)
    return np.interp(times, table[:, 0], table[:, 1]), np.interp(times, table[:, 0], table[:, 2])


def compare(run, reference, first_edge, period, count, full_scale):
    """Edge where the decisions part, and the largest difference of each state before it, as a share of full scale."""
    x1, x2 = edge_states(run["folder"], first_edge, period, count)
    r1, r2 = edge_states(reference["folder"], first_edge, period, count)
    differ = np.flatnonzero(np.sign(x2) != np.sign(r2))
    parting = int(differ[0]) if differ.size else count
    if parting == 0:
        return parting, math.nan, math.nan
    return parting, float(np.max(np.abs(x1 - r1)[:parting])) / full_scale, float(np.max(np.abs(x2 - r2)[:parting])) / full_scale


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("--cycles", type=int, default=192)
    parser.add_argument("--settings", nargs="+", required=True, help="NAME=STEP:SOLVER, the reference is added")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--root", default=str(ROOT / "build" / "runs" / "screen"))
    parser.add_argument("--read", action="store_true", help="compare the runs already in the root, run nothing")
    parser.add_argument("--keep-reference", action="store_true", help="reuse the reference run already in the root")
    args = parser.parse_args(argv)

    spec, design = load_spec(), load_design()
    chosen = [parse(REFERENCE)] + [parse(entry) for entry in args.settings]
    if args.read:
        results = [{"name": s[0], "folder": Path(args.root) / args.corner / f"{s[0]}_{args.phase:g}deg" / "run", "seconds": math.nan} for s in chosen]
    else:
        # run the reference too, unless it is kept from an earlier screen
        kept = Path(args.root) / args.corner / f"{chosen[0][0]}_{args.phase:g}deg" / "run"
        if args.keep_reference and not (kept / STATES).is_file():
            parser.error(f"--keep-reference: {kept / STATES} not found")
        todo = chosen[1:] if args.keep_reference else chosen
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda s: run_one(args.corner, s, args.phase, args.cycles, args.root), todo))
        if args.keep_reference:
            results = [{"name": chosen[0][0], "folder": kept, "seconds": math.nan}] + results

    # compare every setting with the reference at each rising edge
    values = sndr.context(spec, design)
    period = values["clock"]["period_s"]
    # sample each state where clk starts to rise
    first_edge = float(values["clock"]["delay_s"])
    full_scale = sndr.full_scale_v(spec["modulator"], design)
    reference = results[0]
    if "error" in reference:
        print("screen: FAIL, the reference stopped")
        return 1
    print(f"\n{'setting':<12}{'seconds':>9}{'parting':>9}{'x1 share':>10}{'x2 share':>10}")
    verdict = 0
    for run in results[1:]:
        if "error" in run:
            print(f"{run['name']:<12}  stopped: {run['error']}")
            verdict = 1
            continue
        parting, x1, x2 = compare(run, reference, first_edge, period, args.cycles - 1, full_scale)
        print(f"{run['name']:<12}{run['seconds']:9.0f}{parting:9d}{x1:10.1e}{x2:10.1e}")
        verdict |= int(not (x1 <= STATE_SHARE and x2 <= STATE_SHARE))
    print("screen: PASS" if verdict == 0 else "screen: FAIL", flush=True)
    return verdict


if __name__ == "__main__":
    sys.exit(main())
