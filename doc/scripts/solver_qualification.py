"""Solver settings of the sndr bench against a tight reference"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from simdeltaclock import spice
from simdeltaclock.bench import fft, sndr, sndr_run
from simdeltaclock.config import ROOT, load_design, load_spec

REFERENCE = ("reference", 1.0, "method=gear reltol=1e-5 vntol=1e-8 gmin=1e-10")
PHASES_DEG = (0.0, 90.0, 180.0, 270.0)
STATES = "states.txt"
# share of full scale within which the sampled states must agree until the bit streams part
STATE_SHARE = 1e-3
FLOOR_DB = 0.5


def settings(spec, names):
    """Settings by name, or as NAME=STEP:SOLVER for one that the bench does not have."""
    known = {name: (name, step, solver) for name, step, solver in sndr.plan(spec)} | {REFERENCE[0]: REFERENCE}
    chosen = []
    for entry in names:
        if "=" in entry:
            name, value = entry.split("=", 1)
            step, solver = value.split(":", 1)
            chosen.append((name, float(step), solver))
        else:
            chosen.append(known[entry])
    return chosen


def run_one(corner, setting, phase_deg, root, cells=sndr_run.CELLS):
    """One short-form run at a setting and phase, with the integrators' states written at every time point."""
    spec, design = load_spec(), load_design()
    name, step, solver = setting
    folder = Path(root) / corner / f"{name}_{phase_deg:g}deg"
    folder.mkdir(parents=True, exist_ok=True)
    text = sndr_run.deck_text(spec, design, "short", phase_deg)
    deck = sndr_run.deck_at(text, cells, step, solver)

    # write both differential states after the tran line, before linearize replaces the plot
    states = (
        "let x1d = v(xdut.x1p) - v(xdut.x1n)\nlet x2d = v(xdut.x2p) - v(xdut.x2n)\n"
        f"set wr_singlescale\nset wr_vecnames\nwrdata {STATES} x1d x2d\nunset wr_singlescale\nunset wr_vecnames\n"
    )
    deck = sndr_run.TRAN.sub(lambda match: match.group(0) + "\n" + states, deck, count=1)
    (folder / "sndr.sp").write_text(deck)

    print(f"qualify: {corner} {name} {phase_deg:g} deg started, {step:g} ns, {solver}", flush=True)
    start = time.perf_counter()
    try:
        result = spice.run(folder / "sndr.sp", folder / "run", header=spice.corner_header(corner), expect=sndr_run.FIGURES, timeout=None)
    except spice.SimulationError as error:
        print(f"qualify: {corner} {name} {phase_deg:g} deg FAILED after {time.perf_counter() - start:.0f} s: {sndr_run.stop_place(error)}", flush=True)
        return {"name": name, "phase": phase_deg, "error": str(error).splitlines()[-1], "seconds": time.perf_counter() - start}
    seconds = time.perf_counter() - start
    values = sndr.context(spec, design, "short", phase_deg)
    modulator = spec["modulator"]
    bits = fft.read_record(result.log.parent / sndr.RECORD)
    spectrum = fft.sndr(bits, float(modulator["fs_hz"]), float(modulator["bw_hz"]), values["sndr"]["tone_bin"])
    print(f"qualify: {corner} {name} {phase_deg:g} deg SNDR {spectrum.sndr_db:.2f} dB, floor {spectrum.signal_dbfs - spectrum.sndr_db:.2f} dBFS, {seconds:.0f} s", flush=True)
    return {
        "name": name, "phase": phase_deg, "seconds": seconds, "sndr_db": spectrum.sndr_db,
        "floor_dbfs": spectrum.signal_dbfs - spectrum.sndr_db, "bits": np.asarray(bits), "folder": result.log.parent,
    }


def read_one(corner, setting, phase_deg, root):
    """A run of run_one read back from its folder, for a comparison made after the runs."""
    spec, design = load_spec(), load_design()
    name = setting[0]
    folder = Path(root) / corner / f"{name}_{phase_deg:g}deg" / "run"
    log = folder / "run.log"
    if not log.is_file():
        return {"name": name, "phase": phase_deg, "error": f"{log} not found", "seconds": math.nan}
    found = spice.errors(log.read_text(errors="replace"))
    if found or not (folder / sndr.RECORD).is_file():
        return {"name": name, "phase": phase_deg, "error": (found or ["no bit stream"])[0], "seconds": math.nan}
    values = sndr.context(spec, design, "short", phase_deg)
    modulator = spec["modulator"]
    bits = fft.read_record(folder / sndr.RECORD)
    spectrum = fft.sndr(bits, float(modulator["fs_hz"]), float(modulator["bw_hz"]), values["sndr"]["tone_bin"])
    return {
        "name": name, "phase": phase_deg, "seconds": math.nan, "sndr_db": spectrum.sndr_db,
        "floor_dbfs": spectrum.signal_dbfs - spectrum.sndr_db, "bits": np.asarray(bits), "folder": folder,
    }


def edge_states(folder, period, start, count):
    """Both differential states at every rising clock edge of the record, interpolated from every time point."""
    table = spice.read_columns(Path(folder) / STATES, ["time", "x1d", "x2d"], exact=True)
    # bit k of the record was decided at the rising edge 1.25 periods before its sample
    times = start - (sndr.SAMPLE_AT + 0.5) * period + period * np.arange(count)
    return np.interp(times, table[:, 0], table[:, 1]), np.interp(times, table[:, 0], table[:, 2])


def compare(run, reference, period, start, full_scale):
    """Cycle where the bit streams part, and the largest difference of each state before it, as a share of full scale."""
    bits, wanted = run["bits"], reference["bits"]
    differ = np.flatnonzero(bits != wanted)
    parting = int(differ[0]) if differ.size else len(bits)
    if parting == 0:
        return parting, math.nan, math.nan
    ours = edge_states(run["folder"], period, start, parting)
    theirs = edge_states(reference["folder"], period, start, parting)
    return parting, *(float(np.max(np.abs(a - b))) / full_scale for a, b in zip(ours, theirs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settings", nargs="+", default=["bench", "rerun", "reference"])
    parser.add_argument("--phases", nargs="+", type=float, default=list(PHASES_DEG))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--root", default=str(ROOT / "build" / "runs" / "solver"))
    parser.add_argument("--cells", default=str(sndr_run.CELLS), help="the modulator's netlist, for a planted fault")
    parser.add_argument("--read", action="store_true", help="compare the runs already in the root, run nothing")
    args = parser.parse_args(argv)

    spec, design = load_spec(), load_design()
    chosen = settings(spec, args.settings)
    jobs = [(setting, phase) for setting in chosen for phase in args.phases]
    if args.read:
        results = [read_one(args.corner, setting, phase, args.root) for setting, phase in jobs]
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda job: run_one(args.corner, job[0], job[1], args.root, Path(args.cells)), jobs))

    # compare each setting with the reference, phase by phase
    values = sndr.context(spec, design)
    period, start = values["clock"]["period_s"], values["record"]["start_s"]
    full_scale = sndr.full_scale_v(spec["modulator"], design)
    found = {(run["name"], run["phase"]): run for run in results}
    failed = [run for run in results if "error" in run]
    print(f"\n{'setting':<10}{'phase':>7}{'SNDR dB':>9}{'floor dBFS':>12}{'seconds':>9}{'parting':>9}{'x1 share':>10}{'x2 share':>10}")
    verdict = 0 if not failed else 1
    for name, _, _ in chosen:
        floors = []
        for phase in args.phases:
            run = found[(name, phase)]
            if "error" in run:
                print(f"{name:<10}{phase:7g}  stopped: {run['error']}")
                continue
            floors.append(run["floor_dbfs"])
            reference = found.get(("reference", phase))
            parting, x1, x2 = (compare(run, reference, period, start, full_scale) if reference and "error" not in reference and name != "reference"
                               else (len(run["bits"]), 0.0, 0.0))
            print(f"{name:<10}{phase:7g}{run['sndr_db']:9.2f}{run['floor_dbfs']:12.2f}{run['seconds']:9.0f}{parting:9d}{x1:10.1e}{x2:10.1e}")
            if name != "reference" and not (x1 <= STATE_SHARE and x2 <= STATE_SHARE):
                verdict = 1
        if floors:
            found[(name, "mean")] = float(np.mean(floors))
            print(f"{name:<10}{'mean':>7}{'':9}{found[(name, 'mean')]:12.2f}")
    # compare the floors over the phases that both settings finished
    for name, _, _ in chosen:
        if name == "reference":
            continue
        common = [phase for phase in args.phases if "error" not in found[(name, phase)] and ("reference", phase) in found
                  and "error" not in found[("reference", phase)]]
        if not common:
            print(f"{name}: no phase finished at both settings")
            verdict = 1
            continue
        difference = float(np.mean([found[(name, phase)]["floor_dbfs"] - found[("reference", phase)]["floor_dbfs"] for phase in common]))
        print(f"{name}: mean floor {difference:+.2f} dB against the reference over phases {', '.join(f'{phase:g}' for phase in common)}, limit {FLOOR_DB} dB")
        verdict |= int(abs(difference) > FLOOR_DB or len(common) < len(args.phases))
    print("qualify: PASS" if verdict == 0 else "qualify: FAIL", flush=True)
    return verdict


if __name__ == "__main__":
    sys.exit(main())
