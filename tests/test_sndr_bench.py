"""The sndr bench"""

import copy
import re
import tomllib

import pytest

from simdeltaclock import netlist, spice
from simdeltaclock.bench import sndr, sndr_run
from simdeltaclock.config import ROOT, SpecError, load_design, load_spec


def test_tone_and_window_by_hand():
    print("the tone, the clock and the recorded window of the sndr bench's short form", flush=True)
    values = sndr.context(load_spec(), load_design())
    # -6 dBFS of a 0.6 V differential peak is 0.3 * 10^(-6/20) = 0.15036 V on each side
    assert values["tone"]["amplitude_v"] == pytest.approx(0.3 * 10 ** (-6 / 20))
    # bin 7 of 4096 at 32 MHz
    assert values["tone"]["frequency_hz"] == pytest.approx(7 * 32e6 / 4096)
    period_ns = 1e9 / 32e6
    assert values["record"]["start_s"] * 1e9 == pytest.approx(128.75 * period_ns)
    assert (values["record"]["stop_s"] - values["record"]["start_s"]) * 1e9 == pytest.approx(4095 * period_ns)
    # the clock's rising edge is half way up at Ts / 2 and its falling edge at Ts
    clock = {key: value * 1e9 for key, value in values["clock"].items()}
    assert clock["delay_s"] + clock["edge_s"] / 2 == pytest.approx(period_ns / 2)
    assert clock["delay_s"] + clock["edge_s"] + clock["high_s"] + clock["edge_s"] / 2 == pytest.approx(period_ns)


def test_long_form_and_phase_by_hand():
    print("the long form's record and tone, at its second phase", flush=True)
    spec = load_spec()
    values = sndr.context(spec, load_design(), "long", 90.0)
    assert values["sndr"]["cycles"] == 16384 and values["sndr"]["tone_bin"] == 29
    assert values["tone"]["frequency_hz"] == pytest.approx(29 * 32e6 / 16384)
    assert values["tone"]["phase_deg"] == 90.0
    # the settling is the same in both forms
    assert values["record"]["start_s"] * 1e9 == pytest.approx(128.75 * 1e9 / 32e6)
    text = sndr_run.deck_text(spec, load_design(), "long", 90.0)
    assert re.search(r"^vinp inp 0 sin\(0\.6 1\.503562e-01 5\.664062500e\+04 0 0 90\)$", text, re.MULTILINE)
    assert "16384 recorded cycles (long form)" in text.splitlines()[0]


@pytest.mark.parametrize("field, value, words", [
    ("cycles", 4000, "power of two"),
    ("tone_bin", 15, "prime"),
    ("tone_bin", 37, "in band"),
    ("level_dbfs", "low", "level_dbfs"),
    ("phase_deg", "early", "phase_deg"),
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
    with pytest.raises(SpecError, match="benches.sndr"):
        sndr.plan(spec)


@pytest.mark.parametrize("change, words", [
    ({"long": None}, "long.*missing"),
    ({"long": {"tone_bin": 29, "cycles": 16384, "phases_deg": []}}, "phases_deg"),
    ({"long": {"tone_bin": 29, "cycles": 16384, "phases_deg": ["zero"]}}, "phases_deg"),
    ({"long": {"tone_bin": 30, "cycles": 16384, "phases_deg": [0.0]}}, "prime"),
])
def test_bad_long_form_names_its_field(change, words):
    print(f"a long form with {change}", flush=True)
    spec = copy.deepcopy(load_spec())
    spec["benches"]["sndr"].update(change)
    if change["long"] is None:
        del spec["benches"]["sndr"]["long"]
    with pytest.raises(SpecError, match=words):
        sndr.context(spec, load_design(), "long")
    with pytest.raises(SpecError, match="form"):
        sndr.context(load_spec(), load_design(), "medium")


def test_plan_is_the_bench_setting_then_its_rerun():
    print("the bench's setting and its single rerun", flush=True)
    settings = load_spec()["benches"]["sndr"]
    plan = sndr.plan(load_spec())
    assert [name for name, _, _ in plan] == ["bench", "rerun"]
    assert plan[0][1:] == (settings["step_ns"], settings["solver"])
    assert plan[1][1:] == (settings["rerun_step_ns"], settings["rerun_solver"])


@pytest.mark.parametrize("field, value, words", [
    ("step_ns", 0.0, "step_ns"),
    ("rerun_step_ns", 10.5, "rerun_step_ns"),
    ("rerun_solver", "maxord 1", "rerun_solver"),
    ("rerun_solver", None, "rerun_solver"),
])
def test_bad_plan_names_its_field(field, value, words):
    print(f"a plan with {field} = {value!r}", flush=True)
    spec = copy.deepcopy(load_spec())
    if value is None:
        del spec["benches"]["sndr"][field]
    else:
        spec["benches"]["sndr"][field] = value
    with pytest.raises(SpecError, match=words):
        sndr.plan(spec)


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


# the command's single rerun, with ngspice stood in for

TEXT = "* sndr\nvdd vdd 0 {vdd}\n.option rshunt=1e12 klu method=gear\n.control\ntran 3.125e-08 1.3e-04 4.0e-06 2.5n\n.endc\n.end\n"
PLAN = [("bench", 2.5, "method=gear reltol=5e-4"), ("rerun", 2.0, "method=gear reltol=2e-4")]


def test_deck_takes_the_cells_the_step_and_the_solver(tmp_path):
    print("the command's deck at a 2 ns step with other solver options", flush=True)
    text = sndr_run.deck_at(TEXT, tmp_path / "cells.spice", 2.0, "method=gear reltol=2e-4")
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "tran 3.125e-08 1.3e-04 4.0e-06 2n" in text
    assert ".option rshunt=1e12 klu method=gear reltol=2e-4\n" in text
    for broken in (TEXT.replace("tran", "* no"), TEXT.replace(".option rshunt", "* no")):
        with pytest.raises(sndr_run.BenchError):
            sndr_run.deck_at(broken, tmp_path / "cells.spice", 2.0, "method=gear")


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


def stop(time, node):
    return spice.SimulationError(
        f"ngspice reported 1 error line(s):\n  doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 3.75e-21: trouble with node \"{node}\""
    )


def test_first_run_that_finishes_makes_the_figure(tmp_path, monkeypatch):
    print("a run that finishes at the bench's setting is not run again", flush=True)
    run, calls = stand_in(["finished"])
    monkeypatch.setattr(spice, "run", run)
    assert sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1, PLAN) == ("finished", "bench")
    assert len(calls) == 1 and "2.5n" in calls[0] and "reltol=5e-4" in calls[0]


def test_stopped_run_is_run_once_more_at_the_rerun_setting(tmp_path, monkeypatch, capsys):
    print("a run that stops once and finishes at the rerun setting", flush=True)
    run, calls = stand_in([stop("4.73906e-05", "ibias"), "finished"])
    monkeypatch.setattr(spice, "run", run)
    assert sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1, PLAN) == ("finished", "rerun")
    assert "2n" in calls[1] and "reltol=2e-4" in calls[1] and "reltol=5e-4" not in calls[1]
    printed = capsys.readouterr().out
    assert "stopped with 'timestep too small' at 4.73906e-05 s, node ibias" in printed
    assert "run 2 at the rerun setting" in printed


def test_run_that_stops_twice_fails_with_both_places(tmp_path, monkeypatch):
    print("a corner whose run stops at both settings", flush=True)
    run, calls = stand_in([stop("4.73906e-05", "ibias"), stop("9.1e-05", "xdut.x1p"), "never asked"])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(sndr_run.BenchError, match=r"bench setting at 4.73906e-05 s, node ibias; rerun setting at 9.1e-05 s, node xdut.x1p"):
        sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1, PLAN)
    assert len(calls) == 2


def test_stop_without_time_or_node_still_fails(tmp_path, monkeypatch):
    print("a stop whose message names no time and no node", flush=True)
    bare = spice.SimulationError("ngspice reported 1 error line(s):\n  Timestep too small")
    run, calls = stand_in([bare, bare])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(sndr_run.BenchError, match="an unknown time, node unknown"):
        sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1, PLAN)


def test_other_error_is_not_run_again(tmp_path, monkeypatch):
    print("a run that fails for another reason", flush=True)
    run, calls = stand_in([spice.SimulationError("ngspice reported 1 error line(s):\n  Error: unknown subckt"), "finished"])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        sndr_run.attempts(tmp_path, "* header\n", tmp_path / "cells.spice", TEXT, 1, PLAN)
    assert len(calls) == 1


def test_command_outside_signoff_without_a_corner_fails(monkeypatch):
    print("the command without the folder, header and netlist of signoff and without --corner", flush=True)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert sndr_run.main([]) == 1
    assert sndr_run.main(["--corner", "nocorner"]) == 1
