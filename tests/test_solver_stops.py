"""Stops of the sndr bench's solver on an inverter chain"""

from pathlib import Path

import pytest

from simdeltaclock import spice
from simdeltaclock.bench import sndr, sndr_run
from simdeltaclock.config import ROOT, load_spec

CHAIN = ROOT / "tests" / "cases" / "inverter_chain.sp"


def chain_run(tmp_path, step_ns, solver):
    cells = tmp_path / "none.spice"
    cells.write_text("* no cells\n")
    folder = tmp_path / f"chain_{step_ns:g}ns"
    folder.mkdir()
    (folder / "chain.sp").write_text(sndr_run.deck_at(CHAIN.read_text(), cells, step_ns, solver))
    return spice.run(folder / "chain.sp", folder / "run", header=spice.corner_header("tt"), expect=("last",))


def test_chain_stops_at_plain_gear_and_three_ns(tmp_path):
    print("inverter chain at plain Gear and a 3 ns step: must stop at the third rising clock edge", flush=True)
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small") as stopped:
        chain_run(tmp_path, 3.0, "method=gear")
    print(f"  stopped {sndr_run.stop_place(stopped.value)}", flush=True)
    assert "7.8075e-08" in str(stopped.value)


def test_chain_passes_at_the_bench_setting(tmp_path):
    name, step, solver = sndr.plan(load_spec())[0]
    print(f"inverter chain at the {name} setting, {step:g} ns, {solver}: must run 16 cycles", flush=True)
    result = chain_run(tmp_path, step, solver)
    assert result.figures["last"] > 0.9 * 1.2
