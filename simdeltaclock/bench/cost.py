"""Cost of a transistor-level transient"""

import re
import time
from pathlib import Path

from simdeltaclock import netlist, spice
from simdeltaclock.config import ROOT, load_design, load_spec

TRANSISTOR = re.compile(r"^\s*[xm]\S*\s.*\bsg13_lv_[np]mos\b", re.IGNORECASE | re.MULTILINE)


def transistors(path):
    return len(TRANSISTOR.findall(Path(path).read_text()))


def measure(cell_netlist, steps_ns=(3.0, 0.5), cycles=1000, corner="tt", root=ROOT, index=1):
    """Seconds per 1000 clock cycles of integrator index at each maximum step."""
    cell_netlist = Path(cell_netlist).resolve()
    if not cell_netlist.is_file():
        raise FileNotFoundError(f"{cell_netlist} not found; run 'signoff extract signoff/modulator.toml ota{index}' first")
    spec = load_spec(Path(root) / "design" / "spec.toml")
    design = load_design(path=Path(root) / "design" / "modulator.toml")
    header = spice.corner_header(corner)
    count = transistors(cell_netlist)
    results = []
    for step in steps_ns:
        # render and run one deck for this step
        folder = Path(root) / "build" / "runs" / f"cost_ota{index}_{step:g}ns"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "ota_tran.sp"
        template = netlist.environment(root).get_template("benches/ota_tran.sp.j2")
        deck.write_text(template.render(**netlist.context(spec, design, index), netlist=cell_netlist, step_ns=step, cycles=cycles))
        print(f"cost: {cycles} cycles at a {step:g} ns step, {count} transistors", flush=True)
        start = time.perf_counter()
        result = spice.run(deck, folder / "run", header=header, expect=("swing_mv",))
        seconds = time.perf_counter() - start
        per_thousand = seconds * 1000 / cycles
        print(f"cost: {per_thousand:.1f} s per 1000 cycles, swing {result.figures['swing_mv']:.0f} mV", flush=True)
        results.append({"step_ns": step, "cycles": cycles, "transistors": count, "seconds_per_1000": per_thousand})
    return results


def measure_modulator(cell_netlist, cycles=1024, corner="tt", root=ROOT):
    """Seconds per 1000 clock cycles of the sndr bench on the modulator's netlist, without settling cycles."""
    cell_netlist = Path(cell_netlist).resolve()
    if not cell_netlist.is_file():
        raise FileNotFoundError(f"{cell_netlist} not found; run 'simdeltaclock build' first")
    if cycles & (cycles - 1):
        raise ValueError(f"--cycles {cycles} must be a power of two, as the sndr bench records")
    spec = load_spec(Path(root) / "design" / "spec.toml")
    design = load_design(path=Path(root) / "design" / "modulator.toml")
    # take a prime bin in the band of the shorter record
    modulator = spec["modulator"]
    band = int(float(modulator["bw_hz"]) / float(modulator["fs_hz"]) * cycles)
    primes = [n for n in range(5, band) if all(n % k for k in range(2, n))]
    if not primes:
        raise ValueError(f"--cycles {cycles} leaves no prime bin in the band")
    spec["benches"]["sndr"].update(cycles=cycles, settle_cycles=0, tone_bin=primes[-1])
    count = transistors(cell_netlist)
    folder = Path(root) / "build" / "runs" / "cost_modulator"
    folder.mkdir(parents=True, exist_ok=True)
    title, body = netlist.render("benches", "sndr", spec, design, root).split("\n", 1)
    deck = folder / "sndr.sp"
    deck.write_text(f"{title}\n.include {cell_netlist}\n{body}")
    step = spec["benches"]["sndr"]["step_ns"]
    print(f"cost: modulator, {cycles} cycles at a {step:g} ns step, {count} transistors", flush=True)
    start = time.perf_counter()
    result = spice.run(deck, folder / "run", header=spice.corner_header(corner), expect=("current_ua",))
    seconds = time.perf_counter() - start
    per_thousand = seconds * 1000 / cycles
    print(f"cost: {per_thousand:.1f} s per 1000 cycles, {result.figures['current_ua']:.0f} uA", flush=True)
    return [{"step_ns": step, "cycles": cycles, "transistors": count, "seconds_per_1000": per_thousand}]


def reference(cycles=1000, root=ROOT):
    """Seconds of the ideal ngspice model of the loop for cycles clock periods at its 3 ns step, a tone at -6 dBFS."""
    from simdeltaclock.loop import ct, ideal, ntf

    loop = ct.realize(ntf.synthesize(2, 64), 0.5)
    folder = Path(root) / "build" / "runs" / "cost_reference"
    start = time.perf_counter()
    ideal.tone(loop, 32e6, cycles, -6.0, 3, settle=0, folder=folder)
    seconds = time.perf_counter() - start
    print(f"cost: ideal model, {cycles} cycles, {seconds:.2f} s", flush=True)
    return seconds


def main(args):
    if args.runs < 1:
        raise ValueError(f"--runs {args.runs} must be 1 or more")
    if args.cell == "modulator":
        path = args.netlist or "build/netlist/modulator.spice"

        def rows():
            return measure_modulator(path, cycles=args.cycles)
    else:
        path = args.netlist or f"build/extracted/{args.cell}.spice"

        def rows():
            return measure(path, cycles=args.cycles, index=int(args.cell[-1]))

    # take the least of the runs, each with the ideal model run beside it
    least, least_reference = {}, None
    for run in range(1, args.runs + 1):
        print(f"cost: run {run} of {args.runs}", flush=True)
        for row in rows():
            key = row["step_ns"]
            if key not in least or row["seconds_per_1000"] < least[key]["seconds_per_1000"]:
                least[key] = row
        seconds = reference(args.cycles) * 1000 / args.cycles
        least_reference = seconds if least_reference is None else min(least_reference, seconds)
    print(f"least of {args.runs} runs; the ideal model took {least_reference:.2f} s per 1000 cycles")
    print("step ns  transistors  s per 1000 cycles  ratio to the ideal model")
    for row in least.values():
        print(f"{row['step_ns']:7g}  {row['transistors']:11d}  {row['seconds_per_1000']:17.1f}  {row['seconds_per_1000'] / least_reference:24.1f}")
    return 0
