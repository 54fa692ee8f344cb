"""Solver screen's comparison of sampled states"""

import importlib.util
import math

import numpy as np
import pytest

from simdeltaclock import spice
from simdeltaclock.config import ROOT

PERIOD = 31.25e-9
FIRST = 15.575e-9
FULL_SCALE = 0.6
EDGES = 40


def screen():
    spec = importlib.util.spec_from_file_location("solver_screen", ROOT / "doc" / "scripts" / "solver_screen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_states(folder, x1, x2):
    """A states file as the screen's deck writes it, two points a cycle, the first at each rising edge."""
    folder.mkdir(parents=True, exist_ok=True)
    times = np.sort(np.concatenate([FIRST + PERIOD * np.arange(EDGES), FIRST + PERIOD * (np.arange(EDGES) + 0.5)]))
    first = np.repeat(x1, 2)
    second = np.repeat(x2, 2)
    rows = "\n".join(f" {t:.8e}  {a:.8e}  {b:.8e}" for t, a, b in zip(times, first, second))
    (folder / "states.txt").write_text(" time            x1d             x2d\n" + rows + "\n")
    return {"folder": folder}


def reference_states():
    x2 = 0.2 * np.where(np.arange(EDGES) % 2, 1.0, -1.0)
    return np.full(EDGES, 0.1), x2


def test_same_states_agree_to_the_last_edge(tmp_path):
    print("screen: a run equal to the reference keeps its decisions to the last edge", flush=True)
    module = screen()
    x1, x2 = reference_states()
    reference = write_states(tmp_path / "reference", x1, x2)
    run = write_states(tmp_path / "run", x1, x2)
    parting, share1, share2 = module.compare(run, reference, FIRST, PERIOD, EDGES, FULL_SCALE)
    assert parting == EDGES
    assert share1 == pytest.approx(0.0, abs=0)
    assert share2 == pytest.approx(0.0, abs=0)


@pytest.mark.parametrize("offset_share, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_state_difference_just_inside_and_just_past_the_limit(tmp_path, offset_share, passes):
    print(f"screen: x2 off by {offset_share:.1e} of full scale, limit {1e-3:.0e}", flush=True)
    module = screen()
    x1, x2 = reference_states()
    reference = write_states(tmp_path / "reference", x1, x2)
    run = write_states(tmp_path / "run", x1, x2 + offset_share * FULL_SCALE)
    parting, share1, share2 = module.compare(run, reference, FIRST, PERIOD, EDGES, FULL_SCALE)
    assert parting == EDGES
    assert share2 == pytest.approx(offset_share, rel=1e-6, abs=0)
    assert (share1 <= module.STATE_SHARE and share2 <= module.STATE_SHARE) is passes


def test_parting_edge_and_both_orders(tmp_path):
    print("screen: decisions part at edge 25, and the shares are the same in both orders", flush=True)
    module = screen()
    x1, x2 = reference_states()
    other1, other2 = x1.copy(), x2.copy()
    other1[10] += 0.003
    other2[25] = -other2[25]
    other2[30] += 0.5
    one = write_states(tmp_path / "one", x1, x2)
    two = write_states(tmp_path / "two", other1, other2)
    forward = module.compare(two, one, FIRST, PERIOD, EDGES, FULL_SCALE)
    backward = module.compare(one, two, FIRST, PERIOD, EDGES, FULL_SCALE)
    assert forward[0] == backward[0] == 25
    assert forward[1] == pytest.approx(0.003 / FULL_SCALE, rel=1e-6, abs=0)
    assert backward[1] == pytest.approx(forward[1], rel=1e-9, abs=0)
    assert forward[2] == pytest.approx(0.0, abs=1e-12)


def test_decisions_parting_at_the_first_edge_give_no_share(tmp_path):
    print("screen: decisions that part at once leave nothing to compare, which must not pass", flush=True)
    module = screen()
    x1, x2 = reference_states()
    reference = write_states(tmp_path / "reference", x1, x2)
    run = write_states(tmp_path / "run", x1, -x2)
    parting, share1, share2 = module.compare(run, reference, FIRST, PERIOD, EDGES, FULL_SCALE)
    assert parting == 0
    assert math.isnan(share1) and math.isnan(share2)
    assert not (share1 <= module.STATE_SHARE and share2 <= module.STATE_SHARE)


def test_missing_and_garbled_states_fail(tmp_path):
    print("screen: a missing states file and a garbled one must fail", flush=True)
    module = screen()
    x1, x2 = reference_states()
    reference = write_states(tmp_path / "reference", x1, x2)
    with pytest.raises(spice.SimulationError, match="not found"):
        module.compare({"folder": tmp_path / "none"}, reference, FIRST, PERIOD, EDGES, FULL_SCALE)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "states.txt").write_text(" time            x1d             x2d\n 1.0e-9  0.1  zero\n")
    with pytest.raises(spice.SimulationError, match="unparsed"):
        module.compare({"folder": garbled}, reference, FIRST, PERIOD, EDGES, FULL_SCALE)
