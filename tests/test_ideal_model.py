"""Ideal ngspice model of the loop"""

import numpy as np
import pytest

from simdeltaclock import netlist, spice
from simdeltaclock.loop import ct, ideal, ntf

FS = 32e6
LOOP = ct.realize(ntf.synthesize(2, 64), 0.5)
SAMPLES = 16
TOLERANCE = 0.01


def shown(values):
    return " ".join(f"{value + 0.0:9.6f}" for value in values)


def test_k0_path_alone_adds_k0_z1():
    print(f"one bit on the k0 path alone, k0 = {LOOP.k0:g}, {SAMPLES} rising edges", flush=True)
    response = ideal.pulse(LOOP, FS, count=SAMPLES, k0_only=True)
    expected = np.zeros(SAMPLES)
    expected[1] = LOOP.k0
    error = np.abs(response - expected)
    print(f"  ideal model  {shown(response)}", flush=True)
    print(f"  k0 z^-1      {shown(expected)}", flush=True)
    print(f"  largest error {error.max():.2e}, {error.max() / LOOP.k0:.2e} of k0", flush=True)
    assert np.all(error <= TOLERANCE * LOOP.k0)


def test_sampled_pulse_response_matches_the_ct_loop():
    print(f"one bit on the DAC and k0 paths, {SAMPLES} rising edges against ct.pulse_response", flush=True)
    response = ideal.pulse(LOOP, FS, count=SAMPLES)
    expected = ct.pulse_response(LOOP, SAMPLES)

    # a zero sample is held to 1 % of the first nonzero one
    limit = TOLERANCE * np.maximum(np.abs(expected), np.abs(expected[1]))
    error = np.abs(response - expected)
    print(f"  ideal model     {shown(response)}", flush=True)
    print(f"  pulse_response  {shown(expected)}", flush=True)
    print(f"  largest error {error.max():.2e}, {np.max(error / limit) * TOLERANCE:.2e} of its sample", flush=True)
    assert np.all(error <= limit)


def test_deck_holds_only_ideal_elements():
    print("render a short tone deck and list its elements", flush=True)
    source = ideal.Source("tone", amplitude=0.5, frequency_hz=FS / 64)
    deck = ideal.render(LOOP, FS, 64, source, ideal.BUILD / "render_check")
    text = deck.read_text()
    netlist_part = text[: text.index(".control")].splitlines()[1:]
    elements = sorted({line[0].lower() for line in netlist_part if line.strip() and line[0] not in "*."})
    print(f"  element letters {elements}", flush=True)
    assert set(elements) <= {"a", "b", "c", "v"}
    assert "sg13" not in text and ".lib" not in text and ".include" not in text
    assert "ideal_loop" not in netlist.CELLS


def test_eld_of_zero_is_refused():
    print("ask for the ideal model of a loop without ELD", flush=True)
    with pytest.raises(ValueError, match="0 < eld < 1"):
        ideal.render(LOOP._replace(eld=0.0), FS, 64, ideal.Source("none"), ideal.BUILD / "render_check")


@pytest.mark.parametrize("name", ["missing", "ascii", "short", "complex"])
def test_unreadable_record_fails(tmp_path, name):
    print(f"read a raw record that is {name}", flush=True)
    header = "Title: x\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(x1)\tvoltage\n"
    path = tmp_path / "states.raw"
    if name == "ascii":
        path.write_text(header.format(flags="real") + "Values:\n0 0 0\n")
    elif name == "short":
        path.write_bytes(header.format(flags="real").encode() + b"Binary:\n" + np.zeros(5).tobytes())
    elif name == "complex":
        path.write_bytes(header.format(flags="complex").encode() + b"Binary:\n" + np.zeros(12).tobytes())
    with pytest.raises(spice.SimulationError) as error:
        ideal.read_raw(path)
    print(f"  {error.value}", flush=True)


def test_good_record_is_read(tmp_path):
    print("read a three-point raw record", flush=True)
    header = "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(x1)\tvoltage\nBinary:\n"
    values = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    (tmp_path / "states.raw").write_bytes(header.encode() + values.astype("<f8").tobytes())
    vectors = ideal.read_raw(tmp_path / "states.raw")
    assert sorted(vectors) == ["time", "v(x1)"]
    assert np.array_equal(vectors["v(x1)"], [1.0, 2.0, 3.0])


def test_settling_cycles_run_ahead_of_the_record():
    # The same tone of fs / 64 runs once as 64 settling and 64 recorded cycles, and once as 128 recorded
    # cycles. Both decks are the same, so the first run must give exactly the second half of the second.
    print("tone of fs / 64 at -6 dBFS, 64 + 64 cycles against 0 + 128 cycles", flush=True)
    folder = ideal.BUILD / "settling_check"
    settled = ideal.tone(LOOP, FS, 64, -6.0, 1, settle=64, folder=folder / "settled")
    whole = ideal.tone(LOOP, FS, 128, -6.0, 2, settle=0, folder=folder / "whole")
    print(f"  settled  {''.join('+' if bit > 0 else '-' for bit in settled.bits)}", flush=True)
    print(f"  whole    {''.join('+' if bit > 0 else '-' for bit in whole.bits[64:])}", flush=True)
    assert np.array_equal(settled.bits, whole.bits[64:])
    assert np.array_equal(settled.states, whole.states[64:])


def test_ramp_without_a_hold_rises_from_the_start(tmp_path):
    print("render a ramp source made without hold_s", flush=True)
    source = ideal.Source("ramp", frequency_hz=FS / 64, start_dbfs=-8.0, slope_db_per_s=1e6)
    text = ideal.render(LOOP, FS, 64, source, tmp_path).read_text()
    line = next(line for line in text.splitlines() if line.startswith("bu "))
    print(f"  {line}", flush=True)
    assert "max(time - 0.000000000000000e+00, 0)" in line
