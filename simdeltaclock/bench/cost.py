"""Cost of a transistor-level transient"""

import re
import time
from pathlib import Path

from simdeltaclock import netlist, spice
from simdeltaclock.config import ROOT, load_design, load_spec

TRANSISTOR = re.compile(r"^\s*[xm]\S*\s.*\bsg13_lv_[np]mos\b", re.IGNORECASE | re.MULTILINE)


def transistors(path):
    return len(TRANSISTOR.findall(Path(path).read_text()))


def measure(cell_netlist, steps_ns=(3.0, 0.5), cycles=1000, corner="tt", root=ROOT):
    """Seconds per 1000 clock cycles of the first integrator at each maximum step."""
    cell_netlist = Path(cell_netlist).resolve()
    if not cell_netlist.is_file():
        raise FileNotFoundError(f"{cell_netlist} not found; run 'signoff extract signoff/modulator.toml ota' first")
    spec = load_spec(Path(root) / "design" / "spec.toml")
    design = load_design(path=Path(root) / "design" / "modulator.toml")
    header = spice.corner_header(corner)
    count = transistors(cell_netlist)
    results = []
    for step in steps_ns:
        # render and run one deck for this step
        folder = Path(root) / "build" / "runs" / f"cost_{step:g}ns"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "ota_tran.sp"
        template = netlist.environment(root).get_template("benches/ota_tran.sp.j2")
        deck.write_text(template.render(**netlist.context(spec, design), netlist=cell_netlist, step_ns=step, cycles=cycles))
        print(f"cost: {cycles} cycles at a {step:g} ns step, {count} transistors", flush=True)
        start = time.perf_counter()
        result = spice.run(deck, folder / "run", header=header, expect=("swing_mv",))
        seconds = time.perf_counter() - start
        per_thousand = seconds * 1000 / cycles
        print(f"cost: {per_thousand:.1f} s per 1000 cycles, swing {result.figures['swing_mv']:.0f} mV", flush=True)
        results.append({"step_ns": step, "cycles": cycles, "transistors": count, "seconds_per_1000": per_thousand})
    return results


def main(args):
    results = measure(args.netlist, cycles=args.cycles)
    print("step ns  transistors  s per 1000 cycles")
    for row in results:
        print(f"{row['step_ns']:7g}  {row['transistors']:11d}  {row['seconds_per_1000']:17.1f}")
    return 0
