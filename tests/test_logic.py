"""Comparator, flip-flop and DAC driver sizing and checks"""

import copy
import math

import numpy as np
import pytest

from simdeltaclock import netlist
from simdeltaclock.bench import logic
from simdeltaclock.config import SpecError, load_design, load_spec
from simdeltaclock.sizing import logic as rules

PERIOD = 1 / 32e6
VDD = 1.2
VREFP, VREFN = 0.9, 0.3
MODULATOR = {"vrefp": VREFP, "vrefn": VREFN, "logic": {"dac_drop_share": 0.01}}


# sizing rules

def test_rules_of_the_specification_read():
    print("read the logic rules of design/spec.toml", flush=True)
    values = rules.read_rules(load_spec())
    assert values.l_um == pytest.approx(0.13)
    assert 0 < values.dac_drop_share < 0.1


@pytest.mark.parametrize("field, value", [("n_um", -1.0), ("dac_drop_share", 0.1), ("p_um", "wide"), ("l_um", None)])
def test_bad_rule_names_its_field(field, value):
    print(f"a rule table with {field} = {value!r}", flush=True)
    spec = copy.deepcopy(load_spec())
    if value is None:
        del spec["modulator"]["logic"][field]
    else:
        spec["modulator"]["logic"][field] = value
    with pytest.raises(SpecError, match=field):
        rules.read_rules(spec)


def test_missing_rule_table_fails():
    print("a specification without [modulator.logic]", flush=True)
    spec = copy.deepcopy(load_spec())
    del spec["modulator"]["logic"]
    with pytest.raises(SpecError, match="logic"):
        rules.read_rules(spec)


@pytest.mark.parametrize("width, fingers", [(19.99, 1), (20.0, 1), (20.01, 2), (45.0, 3)])
def test_device_takes_the_fewest_fingers(width, fingers):
    print(f"a device {width} um wide with fingers of at most 20 um", flush=True)
    device = rules.device(width, 0.13, 20.0)
    assert device["ng"] == fingers
    assert device["w"] == pytest.approx(width, abs=0.01)


def test_node_current_by_hand():
    print("the current of one DAC node against a hand calculation", flush=True)
    design = {"integrator1": {"rdac_ohm": 100e3}, "integrator2": {"rdac_ohm": 100e3, "rk0_ohm": 50e3}}
    # 0.3 V across 100k, 100k and 50k in parallel is 12 uA, and 15 uA with every resistor 20 % low
    assert rules.node_current(MODULATOR, design, 1.0) == pytest.approx(12e-6, rel=1e-6, abs=0)
    assert rules.node_current(MODULATOR, design, 0.8) == pytest.approx(15e-6, rel=1e-6, abs=0)


def test_bias_pmos_carries_the_second_ota_current():
    print("the bias mirror's PMOS at the first OTA's pbias density", flush=True)
    design = {"ota1": {"ibias_ua": 10.0, "pbias": {"w": 17.88, "l": 4.0, "ng": 2}}, "ota2": {"ibias_ua": 5.0}}
    device = rules.bias_pmos(design, rules.read_rules(load_spec()))
    assert device == {"w": pytest.approx(8.94), "l": 4.0, "ng": 1}


def test_driver_deck_probes_with_ten_millivolts():
    print("the DAC driver deck: 10 mV across each device, and the same 10 mV in its on-resistance", flush=True)
    deck = rules.driver_deck(MODULATOR, 0.13, nmos_um=2.0, pmos_um=3.0)
    lines = [line.split() for line in deck.splitlines()]
    sources = {words[0]: float(words[3]) for words in lines if words and words[0] in ("vsn", "vdn", "vsp", "vdp")}
    assert sources["vdn"] - sources["vsn"] == pytest.approx(0.01, rel=1e-9)
    assert sources["vsp"] - sources["vdp"] == pytest.approx(0.01, rel=1e-9)
    assert "let nmos_ohm_um = 0.02 / -i(vdn)" in deck
    assert "let pmos_ohm_um = 0.03 / i(vdp)" in deck


def test_driver_on_resistance_against_the_retime_bench(corners):
    print("the DAC drop predicted from the drivers' on-resistance against the retime bench at ss_cold", flush=True)
    from simdeltaclock.sizing import passives

    spec, design = load_spec(), load_design()
    n, p = design["dac"]["n"]["w"], design["dac"]["p"]["w"]
    folder = logic.RUNS / "test_drivers"
    found = rules.drivers(spec["modulator"], rules.read_rules(spec), corners=("ss_cold",), folder=folder, nmos_um=n, pmos_um=p)
    unit = design["resistor"]
    ratio = passives.measure(["ss_cold"], unit["w_um"], unit["l_um"], folder=folder / "passives")["ss_cold"].resistance_ratio
    node = rules.node_current(spec["modulator"], design, ratio)
    predicted_mv = 1e3 * node * max(found[0].nmos_ohm_um / n, found[0].pmos_ohm_um / p)
    result = corners["retime", "ss_cold"]
    print(f"  predicted {predicted_mv:.2f} mV, bench {result.level_error_mv:.2f} mV", flush=True)
    assert result.level_error_mv == pytest.approx(predicted_mv, rel=0.1)


# judges of the benches, on made-up records

def retime_record(bits, delay=0.4e-9, flip_r=None, flip_s=None, offset_mv=0.0, count=None):
    """Ideal waveforms of the retime bench: r inverts bits[k] from the falling edge (k + 1) Ts plus delay."""
    count = len(bits) if count is None else count
    time = np.arange(0, (count + 3) * PERIOD, 0.05e-9)
    clock = np.where((time % PERIOD) >= PERIOD / 2, VDD, 0.0)
    r = np.zeros_like(time)
    s = np.zeros_like(time)
    for k, bit in enumerate(bits):
        value = 1 - bit
        if flip_r == k:
            value = 1 - value
        r[time >= (k + 1) * PERIOD + delay] = value * VDD
        held = 1 - bit if flip_s != k else bit
        s[time >= (k + 1.5) * PERIOD + delay] = held * VDD
    high = r > VDD / 2
    shigh = s > VDD / 2
    offset = offset_mv * 1e-3
    return {
        "time": time, "v(clk)": clock, "v(r)": r, "v(s)": s,
        "v(dp)": np.where(high, VREFN + offset, VREFP), "v(dn)": np.where(high, VREFP, VREFN),
        "v(kp)": np.where(shigh, VREFP, VREFN), "v(kn)": np.where(shigh, VREFN, VREFP),
    }


BITS = logic.pattern(16)


def test_pattern_is_the_maximal_sequence():
    print("the 7-bit maximal-length sequence", flush=True)
    bits = logic.pattern(127)
    assert sum(bits) == 64
    assert logic.pattern(16) == bits[:16]


def test_pattern_starts_from_all_ones():
    # From 1111111 the taps at 7 and 6 give six zeros before the first one.
    print("the first 16 bits of the sequence", flush=True)
    assert logic.pattern(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_clean_retime_record_holds():
    print("a made-up retime record without faults", flush=True)
    result = logic.judge_retime(retime_record(BITS), BITS, PERIOD, VDD, VREFP, VREFN)
    assert (result.errors_r, result.errors_s) == (0, 0)
    assert result.delay_dac_ns == pytest.approx(0.4, abs=0.06)
    assert logic.retime_holds(result, MODULATOR)


@pytest.mark.parametrize("flip_r, flip_s, expected", [(5, None, (1, 0)), (None, 7, (0, 1))])
def test_wrong_bit_is_counted(flip_r, flip_s, expected):
    print(f"a retime record with r wrong at {flip_r} and s wrong at {flip_s}", flush=True)
    result = logic.judge_retime(retime_record(BITS, flip_r=flip_r, flip_s=flip_s), BITS, PERIOD, VDD, VREFP, VREFN)
    assert (result.errors_r, result.errors_s) == expected
    assert not logic.retime_holds(result, MODULATOR)


@pytest.mark.parametrize("bit, level, errors", [(0, 0.49, 1), (0, 0.51, 0), (1, 0.51, 1), (1, 0.49, 0)])
def test_retime_bit_read_at_half_the_supply(bit, level, errors):
    print(f"a retime record whose r sits at {level} x VDD through its first {bit} bit", flush=True)
    record = retime_record(BITS)
    k = BITS.index(bit)
    held = (record["time"] >= (k + 1) * PERIOD + 0.4e-9) & (record["time"] < (k + 2) * PERIOD + 0.4e-9)
    record["v(r)"][held] = level * VDD
    result = logic.judge_retime(record, BITS, PERIOD, VDD, VREFP, VREFN)
    assert (result.errors_r, result.errors_s) == (errors, 0)


@pytest.mark.parametrize("offset_mv, holds", [(2.9, True), (3.1, False)])
def test_dac_level_just_past_its_limit(offset_mv, holds):
    print(f"a DAC node {offset_mv} mV off its reference against the 3 mV limit", flush=True)
    result = logic.judge_retime(retime_record(BITS, offset_mv=offset_mv), BITS, PERIOD, VDD, VREFP, VREFN)
    assert result.level_error_mv == pytest.approx(offset_mv, abs=0.01)
    assert logic.retime_holds(result, MODULATOR) is holds


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "backwards"])
def test_damaged_retime_record_fails(damage):
    print(f"a retime record that is {damage}", flush=True)
    record = retime_record(BITS)
    if damage == "missing":
        del record["v(kp)"]
    elif damage == "nan":
        record["v(r)"][100] = math.nan
    elif damage == "short":
        record = retime_record(BITS[:8], count=8)
    else:
        record["time"] = record["time"][::-1].copy()
    with pytest.raises(logic.CheckError):
        logic.judge_retime(record, BITS, PERIOD, VDD, VREFP, VREFN)


def comparator_record(inputs, delays):
    """Ideal waveforms of the comparator bench: q takes decision k a delay after the rising edge (k + 1/2) Ts."""
    time = np.arange(0, (len(inputs) + 1) * PERIOD, 0.02e-9)
    clock = np.where((time % PERIOD) >= PERIOD / 2, VDD, 0.0)
    q = np.zeros_like(time)
    for k, (value, delay) in enumerate(zip(inputs, delays)):
        q[time >= (k + 0.5) * PERIOD + delay] = VDD if value > 0 else 0.0
    return {"time": time, "v(clk)": clock, "v(q)": q, "v(qb)": VDD - q}


INPUTS = [1.0, -1.0] * 8


@pytest.mark.parametrize("resolve_ns, holds", [(14.5, True), (14.7, False)])
def test_resolve_time_just_past_its_limit(resolve_ns, holds):
    print(f"a comparator that resolves in {resolve_ns} ns against the {logic.comparator_limit_ns(PERIOD):.3f} ns limit", flush=True)
    result = logic.judge_comparator(comparator_record(INPUTS, [resolve_ns * 1e-9] * 16), INPUTS, PERIOD, VDD)
    assert result.resolve_ns == pytest.approx(resolve_ns, abs=0.03)
    assert logic.comparator_holds(result, PERIOD) is holds


@pytest.mark.parametrize("delays", [[1e-9, 3e-9] * 8, [3e-9, 1e-9] * 8])
def test_longest_resolve_time_is_taken_in_either_order(delays):
    print(f"resolve times {delays[0] * 1e9:g} and {delays[1] * 1e9:g} ns in turn", flush=True)
    result = logic.judge_comparator(comparator_record(INPUTS, delays), INPUTS, PERIOD, VDD)
    assert result.resolve_ns == pytest.approx(3.0, abs=0.03)


def test_latch_that_flips_before_the_clock_fails():
    print("a comparator whose latch flips 1 ns before the rising edge once", flush=True)
    delays = [1e-9] * 16
    delays[5] = -1e-9
    result = logic.judge_comparator(comparator_record(INPUTS, delays), INPUTS, PERIOD, VDD)
    assert math.isinf(result.resolve_ns)
    assert not logic.comparator_holds(result, PERIOD)


def test_wrong_decision_is_counted():
    print("a comparator that takes one decision the wrong way", flush=True)
    wrong = list(INPUTS)
    wrong[6] = -wrong[6]
    result = logic.judge_comparator(comparator_record(wrong, [1e-9] * 16), INPUTS, PERIOD, VDD)
    assert result.errors == 1
    assert not logic.comparator_holds(result, PERIOD)


def test_stuck_comparator_fails():
    print("a comparator whose latch never flips", flush=True)
    record = comparator_record(INPUTS, [1e-9] * 16)
    record["v(q)"][:] = 0.0
    result = logic.judge_comparator(record, INPUTS, PERIOD, VDD)
    assert result.errors == 8 and math.isinf(result.resolve_ns)
    assert not logic.comparator_holds(result, PERIOD)


def test_comparator_record_without_q_fails():
    print("a comparator record without q", flush=True)
    record = comparator_record(INPUTS, [1e-9] * 16)
    del record["v(q)"]
    with pytest.raises(logic.CheckError):
        logic.judge_comparator(record, INPUTS, PERIOD, VDD)


def test_comparator_deck_alternates_one_millivolt(tmp_path):
    print("the comparator deck's inputs, rendered without a netlist", flush=True)
    deck, inputs = logic.comparator_deck(load_spec(), load_design(), tmp_path / "none.spice", tmp_path)
    assert inputs == [1.0, -1.0] * (logic.COMPARATOR_CYCLES // 2)

    # the values that the pwl() of the positive input holds, one a period
    line = next(line for line in deck.read_text().splitlines() if line.startswith("bp "))
    points = line[line.index("pwl(time, ") + len("pwl(time, "):line.rindex(")")].split(", ")
    values = [float(value) for value in points[1::2]]
    print(f"  {len(values)} points, held values {values[0::2][:4]} ...", flush=True)
    assert values[0::2] == inputs
    assert "+ 0.5e-3 * pwl(time" in line


def test_fingers_count_every_finger():
    print("count the fingers of a netlist", flush=True)
    text = "xm1 a b c d sg13_lv_nmos w=2u l=1u ng=3\nxm2 a b c d sg13_lv_pmos w=2u l=1u ng=1\nxr a b vss rppd w=2u l=3u b=0\n"
    assert logic.fingers(text) == 4
    with pytest.raises(logic.CheckError):
        logic.fingers("xm1 a b c d sg13_lv_nmos w=2u l=1u\n")


# the cells at every corner

@pytest.fixture(scope="module")
def corners():
    print("run the comparator and retime benches at every corner", flush=True)
    return logic.run_all()


@pytest.mark.parametrize("corner", logic.CORNERS)
def test_comparator_resolves_one_millivolt(corners, corner):
    result = corners["comparator", corner]
    print(f"  {corner}: {result.errors} errors, longest resolve {result.resolve_ns:.3f} ns", flush=True)
    assert logic.comparator_holds(result, PERIOD)


@pytest.mark.parametrize("corner", logic.CORNERS)
def test_flip_flops_capture_at_32_mhz(corners, corner):
    result = corners["retime", corner]
    print(f"  {corner}: {result.errors_r} and {result.errors_s} errors, DAC {result.level_error_mv:.2f} mV,"
          f" delays {result.delay_dac_ns:.3f} and {result.delay_k0_ns:.3f} ns", flush=True)
    assert logic.retime_holds(result, load_spec()["modulator"])


def test_modulator_cells_render_from_the_design_file():
    print("render the modulator and count its devices", flush=True)
    text = netlist.render("cells", "modulator")
    count = netlist.check_devices(text)
    print(f"  {count} devices, {logic.fingers(text)} transistors after extraction", flush=True)
    for cell in ("ota1", "ota2", "integrator1", "integrator2", "clock", "comparator", "retime", "dac", "bias", "modulator"):
        assert f".subckt {cell} " in text
