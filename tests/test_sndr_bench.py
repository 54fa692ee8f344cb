"""The sndr bench"""

import copy
import re
import tomllib

import pytest

from simdeltaclock import netlist, spice
from simdeltaclock.bench import sndr, sndr_run
from simdeltaclock.config import ROOT, SpecError, load_design, load_spec


def test_tone_and_window_by_hand():
    print("the tone, the clock and the recorded window of the sndr bench", flush=True)
    values = sndr.context(load_spec(), load_design())
    # -6 dBFS of a 0.6 V differential peak is 0.3 * 10^(-6/20) = 0.15036 V on each side
    assert values["tone"]["amplitude_v"] == pytest.approx(0.3 * 10 ** (-6 / 20))
    # bin 13 of 8192 at 32 MHz
    assert values["tone"]["frequency_hz"] == pytest.approx(13 * 32e6 / 8192)
    period = 1 / 32e6
    assert values["record"]["start_s"] == pytest.approx(512.75 * period)
    assert values["record"]["stop_s"] - values["record"]["start_s"] == pytest.approx(8191 * period)
    # the clock's rising edge is half way up at Ts / 2 and its falling edge at Ts
    clock = values["clock"]
    assert clock["delay_s"] + clock["edge_s"] / 2 == pytest.approx(period / 2)
    assert clock["delay_s"] + clock["edge_s"] + clock["high_s"] + clock["edge_s"] / 2 == pytest.approx(period)


@pytest.mark.parametrize("field, value, words", [
    ("cycles", 8000, "power of two"),
    ("tone_bin", 15, "prime"),
    ("tone_bin", 67, "in band"),
    ("level_dbfs", "low", "level_dbfs"),
    ("solver", "method gear", "solver"),
    ("solver", 7, "solver"),
])
def test_bad_bench_setting_names_its_field(field, value, words):
    print(f"sndr bench settings with {field} = {value!r}", flush=True)
    spec = copy.deepcopy(load_spec())
    spec["benches"]["sndr"][field] = value
    with pytest.raises(SpecError, match=words):
        sndr.context(spec, load_design())


def test_missing_bench_table_fails():
    print("a specification without [benches.sndr]", flush=True)
    spec = copy.deepcopy(load_spec())
    del spec["benches"]["sndr"]
    with pytest.raises(SpecError, match="benches.sndr"):
        sndr.context(spec, load_design())


def test_deck_counts_every_pin_in_the_current():
    print("the sndr deck's current: vdd, both references, vcm and ibias", flush=True)
    text = netlist.render("benches", "sndr")
    formula = re.search(r"^let current_ua = (.*)$", text, re.MULTILINE).group(1)
    for name in ("ivdd_a", "irefp_a", "irefn_a", "icm_a", "ibias_a"):
        assert name in formula
    for source in ("i(vdd)", "i(vrefp)", "i(vrefn)", "i(vcm)"):
        assert source in text
    assert "xdut inp inn clk out vrefp vrefn vcm ibias vdd 0 modulator" in text


def test_bench_runs_its_command():
    print("the sndr bench of signoff/modulator.toml runs the command on the modulator", flush=True)
    config = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "sndr")
    assert bench["command"].endswith("-m simdeltaclock.bench.sndr_run")
    assert bench["cell"] == "modulator"


# the command's fresh starts, with ngspice stood in for

TEXT = "* sndr\nvdd vdd 0 {vdd}\n.option rshunt=1e12 klu method=gear\n.control\ntran 3.125e-08 2.7e-04 1.6e-05 3.0n\n.endc\n.end\n"


def test_deck_takes_the_cells_the_step_and_the_options(tmp_path):
    print("the command's deck at a 2.9 ns step with first-order Gear", flush=True)
    text = sndr_run.deck_at(TEXT, tmp_path / "cells.spice", 2.9, "maxord=1")
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "tran 3.125e-08 2.7e-04 1.6e-05 2.9n" in text
    assert ".option rshunt=1e12 klu method=gear maxord=1\n" in text
    for broken in (TEXT.replace("tran", "* no"), TEXT.replace(".option rshunt", "* no")):
        with pytest.raises(sndr_run.BenchError):
            sndr_run.deck_at(broken, tmp_path / "cells.spice", 2.9)


def stand_in(outcomes):
    """A spice.run that raises or returns the outcomes in turn."""
    calls = []

    def run(deck, folder, header="", seed=1, expect=(), timeout=None):
        calls.append(deck.read_text())
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return run, calls


STOP = spice.SimulationError("ngspice reported 1 error line(s):\n  doAnalyses: TRAN:  Timestep too small; time = 1.2e-04, timestep = 3.75e-21")


def test_stopped_run_starts_again_at_a_shorter_step(tmp_path, monkeypatch):
    print("a run that stops twice and finishes at the third attempt", flush=True)
    run, calls = stand_in([STOP, STOP, "finished"])
    monkeypatch.setattr(spice, "run", run)
    result, number = sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1)
    assert (result, number) == ("finished", 3)
    assert "2.9n" in calls[1] and "maxord=1" not in calls[1]
    assert "2.8n" in calls[2] and "maxord=1" not in calls[2]


def test_every_attempt_stopped_fails(tmp_path, monkeypatch):
    print("a corner where every attempt stops, the last with first-order Gear", flush=True)
    run, calls = stand_in([STOP] * len(sndr_run.ATTEMPTS))
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(sndr_run.BenchError, match="every attempt"):
        sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1)
    assert len(calls) == len(sndr_run.ATTEMPTS)
    assert "maxord=1" in calls[-1]


def test_other_error_is_not_tried_again(tmp_path, monkeypatch):
    print("a run that fails for another reason", flush=True)
    run, calls = stand_in([spice.SimulationError("ngspice reported 1 error line(s):\n  Error: unknown subckt"), "finished"])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1)
    assert len(calls) == 1


def test_command_outside_signoff_fails(monkeypatch):
    print("the command without the folder, header and netlist of signoff", flush=True)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sndr_run.main() == 1
