"""ngspice runner"""

from pathlib import Path

import pytest

from simdeltaclock import spice
from simdeltaclock.config import SpecError

CASES = Path(__file__).resolve().parent / "cases"


def test_good_deck_gives_its_figure(tmp_path):
    print("run the NMOS diode at tt", flush=True)
    result = spice.run(CASES / "good.sp", tmp_path / "run", spice.corner_header("tt"), expect=["vgs_mv"])
    print(f"  vgs_mv = {result.figures['vgs_mv']}", flush=True)
    assert 200 < result.figures["vgs_mv"] < 800
    assert result.log == tmp_path / "run" / "run.log"

    # check the folder setup
    init = (tmp_path / "run" / ".spiceinit").read_text()
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert "set num_threads=1" in init and f"set rndseed={spice.SEED}" in init
    assert f".option seed={spice.SEED}" in deck and ".temp 27" in deck


def test_failing_measure_fails(tmp_path):
    print("run a deck whose measure never triggers", flush=True)
    with pytest.raises(spice.SimulationError, match="failed!") as error:
        spice.run(CASES / "failing_measure.sp", tmp_path / "run")
    print(f"  {error.value}", flush=True)
    assert str(tmp_path / "run" / "run.log") in str(error.value)


def test_missing_model_fails(tmp_path):
    print("run a deck with a device of an unknown model", flush=True)
    with pytest.raises(spice.SimulationError, match="valid modelname") as error:
        spice.run(CASES / "missing_model.sp", tmp_path / "run", spice.corner_header("tt"))
    print(f"  {error.value}", flush=True)


def test_garbled_deck_fails(tmp_path):
    print("run a garbled deck", flush=True)
    with pytest.raises(spice.SimulationError, match="error line") as error:
        spice.run(CASES / "garbled.sp", tmp_path / "run", spice.corner_header("tt"))
    print(f"  {error.value}", flush=True)


def test_unknown_corner_fails():
    print("ask for the header of an unknown corner", flush=True)
    with pytest.raises(SpecError, match="no corner 'nocorner'"):
        spice.corner_header("nocorner")


def test_unknown_kit_fails(tmp_path):
    print("ask for a header from limits naming the kit nokit", flush=True)
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(SpecError, match="nokit"):
        spice.corner_header("tt", limits)


def test_line_limit_fails(tmp_path):
    print("run the good deck with a five-line log limit", flush=True)
    with pytest.raises(spice.SimulationError, match="more than 5 log lines"):
        spice.run(CASES / "good.sp", tmp_path / "run", spice.corner_header("tt"), max_lines=5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("run with an empty PATH", flush=True)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice not found"):
        spice.run(CASES / "good.sp", tmp_path / "run")


def test_missing_figure_fails(tmp_path):
    print("ask the good deck for a figure it does not print", flush=True)
    with pytest.raises(spice.SimulationError, match="gain_db missing"):
        spice.run(CASES / "good.sp", tmp_path / "run", spice.corner_header("tt"), expect=["gain_db"])


def test_osdi_load_errors_are_caught():
    print("scan the log lines of a failed OSDI load", flush=True)
    log = (
        'Error opening osdi lib "/pdk/nokit/libs.tech/ngspice/osdi/psp103.osdi": No such file or directory!\n'
        "Error: Library /pdk/nokit/libs.tech/ngspice/osdi/psp103.osdi couldn't be loaded!\n"
        "vgs_mv = 4.19e+02\n"
    )
    assert len(spice.errors(log)) == 2
    assert spice.figures(log) == {"vgs_mv": 419.0}


def test_process_header_matches_corner_header(tmp_path):
    print("run the NMOS diode at ss, 125 C, 1.08 V and at the corner ss_hot", flush=True)
    header = spice.process_header("ss", 125, vdd=1.08)
    assert "mos_ss" in header and ".temp 125" in header and ".param vdd=1.08" in header
    free = spice.run(CASES / "good.sp", tmp_path / "free", header, expect=["vgs_mv"]).figures["vgs_mv"]
    corner = spice.run(CASES / "good.sp", tmp_path / "corner", spice.corner_header("ss_hot"), expect=["vgs_mv"]).figures["vgs_mv"]
    print(f"  vgs_mv = {free} and {corner}", flush=True)
    assert free == corner

    # check that the process and temperature reach ngspice
    cold = spice.run(CASES / "good.sp", tmp_path / "cold", spice.process_header("ff", -40), expect=["vgs_mv"]).figures["vgs_mv"]
    print(f"  vgs_mv at ff, -40 C = {cold}", flush=True)
    assert cold != free


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"process": "sf", "temp": 27}, "unknown process 'sf'"),
        ({"process": "tt", "temp": "hot"}, "temp = 'hot' is not a number"),
        ({"process": "tt", "temp": 27, "vdd": float("nan")}, "vdd = nan is not a number"),
        ({"process": "tt", "temp": 27, "kit": "nokit"}, "unknown kit 'nokit'"),
    ],
)
def test_process_header_faults_fail(arguments, message):
    print(f"ask for a process header with {arguments}", flush=True)
    with pytest.raises(SpecError, match=message):
        spice.process_header(**arguments)


def test_unbounded_run_gives_its_figure(tmp_path):
    print("run the good deck without a time-out of the runner", flush=True)
    result = spice.run(CASES / "good.sp", tmp_path / "run", spice.corner_header("tt"), expect=["vgs_mv"], timeout=None)
    assert result.figures["vgs_mv"] > 0
