"""Long form of the sndr bench at every corner"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from simdeltaclock import spice
from simdeltaclock.bench import sndr
from simdeltaclock.config import ROOT, load_design, load_spec, read_toml


def corners(limits=spice.LIMITS):
    return [entry["name"] for entry in read_toml(limits).get("corner", [])]


def run_one(corner, phase_deg):
    """One long-form run through the bench's own command; its figures, or the error that it printed."""
    command = [sys.executable, "-m", "simdeltaclock.bench.sndr_run", "--form", "long", "--corner", corner, "--phase", f"{phase_deg:g}"]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    print(f"corners: {corner} at {phase_deg:g} deg started", flush=True)
    start = time.perf_counter()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    minutes = (time.perf_counter() - start) / 60
    figures = spice.figures(done.stdout)
    if done.returncode != 0 or "sndr_db" not in figures:
        reason = (done.stderr.strip().splitlines() or ["no figures"])[-1]
        print(f"corners: {corner} at {phase_deg:g} deg FAILED after {minutes:.0f} min: {reason}", flush=True)
        return {"corner": corner, "phase": phase_deg, "error": reason, "minutes": minutes}
    print(f"corners: {corner} at {phase_deg:g} deg, SNDR {figures['sndr_db']:.2f} dB in {minutes:.0f} min", flush=True)
    return {"corner": corner, "phase": phase_deg, "minutes": minutes, **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="simdeltaclock.bench.corners", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=corners())
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    spec = load_spec()
    values = sndr.context(spec, load_design(), "long")
    phases = sndr.form_settings(spec["benches"]["sndr"], "long", "design/spec.toml [benches.sndr]")["phases_deg"]
    print(f"corners: long form, {values['sndr']['cycles']} cycles, bin {values['sndr']['tone_bin']}, phases {phases} deg", flush=True)
    jobs = [(corner, phase) for corner in args.corners for phase in phases]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    # one line a run, then the mean of each corner
    print(f"\n{'corner':<9}{'phase':>7}{'SNDR dB':>9}{'current uA':>12}{'rerun':>7}{'minutes':>9}")
    failed = 0
    for result in results:
        if "error" in result:
            failed += 1
            print(f"{result['corner']:<9}{result['phase']:7g}  failed: {result['error']}")
            continue
        print(f"{result['corner']:<9}{result['phase']:7g}{result['sndr_db']:9.2f}{result['current_ua']:12.1f}{int(result['rerun']):7d}{result['minutes']:9.0f}")
    for corner in args.corners:
        found = [result["sndr_db"] for result in results if result["corner"] == corner and "error" not in result]
        if len(found) == len(phases):
            print(f"{corner:<9}{'mean':>7}{sum(found) / len(found):9.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
