"""Cost of a transient"""

import pytest

from simdeltaclock.bench import cost


def test_transistors_counts_mos_lines(tmp_path):
    print("count the MOS lines of a netlist", flush=True)
    path = tmp_path / "cell.spice"
    path.write_text("* cell\nxm1 a b c d sg13_lv_nmos w=1u l=1u ng=4\nxm2 a b c d sg13_lv_pmos w=1u l=1u\nxr a b 0 rppd w=2u l=20u b=0\n")
    assert cost.transistors(path) == 2


def test_modulator_cost_needs_its_netlist(tmp_path):
    print("the modulator's cost without a netlist", flush=True)
    with pytest.raises(FileNotFoundError):
        cost.measure_modulator(tmp_path / "missing.spice")


def test_modulator_cost_needs_a_power_of_two(tmp_path):
    print("the modulator's cost over 1000 cycles, which the sndr bench can't record", flush=True)
    path = tmp_path / "modulator.spice"
    path.write_text("* modulator\n")
    with pytest.raises(ValueError, match="power of two"):
        cost.measure_modulator(path, cycles=1000)
