"""OTA sizing"""

import copy
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from simdeltaclock.config import SpecError, load_design, load_spec
from simdeltaclock.sizing import integrators, lut, ota, size

IBIAS_A = 10e-6
VCM = 0.6
TT = ota.Corner("tt", "tt", 27.0, 1.2, 1.0, 1.0)


@pytest.fixture(scope="module")
def spec():
    return load_spec()


@pytest.fixture(scope="module")
def settings(spec):
    return ota.read_settings(spec, "ota1")


def changed_spec(spec, field, value=None, remove=False):
    changed = copy.deepcopy(spec)
    table = changed["modulator"]["ota1"]
    if remove:
        del table[field]
    else:
        table[field] = value
    return changed


# settings from the specification

@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_committed_settings_read(spec, name):
    values = ota.read_settings(spec, name)
    print(f"{name}: {values.gbw_hz / 1e6:g} MHz, pair at gm/ID {values.pair_gm_id:g}, trim share {values.trim_share:g}", flush=True)
    assert values.gbw_hz == spec["modulator"][name]["gbw_hz"]
    assert values.cmfb_fingers == int(values.cmfb_fingers)


@pytest.mark.parametrize("field", ota.Settings._fields)
def test_missing_field_fails(spec, field):
    print(f"drop {field}", flush=True)
    with pytest.raises(SpecError, match=f"missing field '{field}'"):
        ota.read_settings(changed_spec(spec, field, remove=True), "ota1")


@pytest.mark.parametrize("value", ["17.0", True, math.nan])
def test_field_not_a_number_fails(spec, value):
    print(f"pair_gm_id = {value!r}", flush=True)
    with pytest.raises(SpecError, match="'pair_gm_id'.*not a number"):
        ota.read_settings(changed_spec(spec, "pair_gm_id", value), "ota1")


@pytest.mark.parametrize("value", [0.0, -1.0])
@pytest.mark.parametrize("field", [field for field in ota.Settings._fields if field != "dc_gain_margin_db"])
def test_field_not_above_zero_fails(spec, field, value):
    with pytest.raises(SpecError, match=f"'{field}'"):
        ota.read_settings(changed_spec(spec, field, value), "ota1")


def test_gain_margin_may_be_zero_or_negative(spec):
    for value in (0.0, -3.0):
        print(f"dc_gain_margin_db = {value}", flush=True)
        assert ota.read_settings(changed_spec(spec, "dc_gain_margin_db", value), "ota1").dc_gain_margin_db == value


@pytest.mark.parametrize("value, fails", [(0.0, True), (0.001, False), (0.999, False), (1.0, True), (1.000001, True)])
def test_trim_share_limits(spec, value, fails):
    print(f"trim_share = {value}", flush=True)
    changed = changed_spec(spec, "trim_share", value)
    if fails:
        with pytest.raises(SpecError, match="'trim_share'"):
            ota.read_settings(changed, "ota1")
    else:
        assert ota.read_settings(changed, "ota1").trim_share == value


@pytest.mark.parametrize("field", ["cmfb_fingers", "pbias_fingers"])
@pytest.mark.parametrize("value, fails", [(1.5, True), (2.000001, True), (2.0, False), (3, False)])
def test_whole_fingers(spec, field, value, fails):
    print(f"{field} = {value}", flush=True)
    changed = changed_spec(spec, field, value)
    if fails:
        with pytest.raises(SpecError, match=f"'{field}' must be a whole number"):
            ota.read_settings(changed, "ota1")
    else:
        assert getattr(ota.read_settings(changed, "ota1"), field) == value


def test_missing_ota_table_fails(spec):
    with pytest.raises(SpecError, match="ota3"):
        ota.read_settings(spec, "ota3")


# finger ratios

@pytest.mark.parametrize("ratio, expected", [
    (0.5, (2, 1)),
    (2.8, (1, 3)),
    (1.0, (1, 1)),
    (0.99, (1, 1)),
    (1.49, (1, 1)),
    (1.51, (1, 2)),
    (0.3, (3, 1)),
])
def test_ratio_fingers(ratio, expected):
    print(f"ratio {ratio}: {ota.ratio_fingers(ratio)}", flush=True)
    assert ota.ratio_fingers(ratio) == expected


def test_ratio_below_one_takes_the_nearest():
    # 0.41 lies 0.090 from 1/2 and 0.077 from 1/3
    found = ota.ratio_fingers(0.41)
    print(f"ratio 0.41: {found}, {found[1] / found[0]:.3f}", flush=True)
    assert found == (3, 1)


@pytest.mark.parametrize("ratio", [0.0, -0.5, math.nan])
def test_bad_ratio_fails(ratio):
    with pytest.raises(ota.SizingError, match="not above 0"):
        ota.ratio_fingers(ratio)


# nulling resistor length

SHORT, LONG = (2.0, 1155.6), (8.0, 4202.5)
SLOPE = (4202.5 - 1155.6) / 6


def test_nulling_length_by_hand():
    # 507.817 ohm/um, so 4320 ohm is 2 + 3164.4 / 507.817 = 8.2314 um
    found = ota.nulling_length(4320.0, SHORT, LONG)
    print(f"4320 ohm: {found} um, by hand 8.2314 um", flush=True)
    assert found == pytest.approx(8.23, abs=1e-9)
    assert ota.nulling_length(1155.6, SHORT, LONG) == pytest.approx(2.0, abs=1e-9)


def test_nulling_length_near_zero():
    at_zero = 1155.6 - 2.0 * SLOPE
    assert ota.nulling_length(at_zero + 0.01 * SLOPE, SHORT, LONG) == pytest.approx(0.01, abs=1e-9)
    with pytest.raises(ota.SizingError, match="no rppd length"):
        ota.nulling_length(at_zero - 0.001 * SLOPE, SHORT, LONG)
    with pytest.raises(ota.SizingError, match="no rppd length"):
        ota.nulling_length(100.0, SHORT, LONG)


@pytest.mark.parametrize("rz, short, long", [
    (4320.0, (2.0, 4202.5), (8.0, 1155.6)),
    (4320.0, (2.0, 1155.6), (8.0, 1155.6)),
    (math.nan, SHORT, LONG),
])
def test_bad_nulling_line_fails(rz, short, long):
    print(f"{rz} ohm on the line through {short} and {long}", flush=True)
    with pytest.raises(ota.SizingError, match="no rppd length"):
        ota.nulling_length(rz, short, long)


def test_equal_lengths_fail():
    with pytest.raises(ArithmeticError) as error:
        ota.nulling_length(4320.0, (2.0, 1155.6), (2.0, 4202.5))
    print(f"  {type(error.value).__name__}: {error.value}", flush=True)


# VGS at a current density

@pytest.mark.parametrize("device, length, vds, vgs", [("nmos", 2.0, 0.35, 0.5), ("pmos", 0.5, 0.6, 0.7)])
def test_density_vgs_on_the_grid(device, length, vds, vgs):
    table = lut.load(device)
    axis = table.axes["vgs"]
    index = int(np.argmin(np.abs(axis - vgs)))
    current = table.curve("id", length, vds, 0.0)
    found = ota.density_vgs(table, length, vds, 0.0, float(current[index]))
    print(f"{device} at {current[index]:.4g} A/um: VGS {found:.6f} V, grid {axis[index]:.3f} V", flush=True)
    assert found == pytest.approx(axis[index], abs=1e-9)

    # halfway in log current between two grid points
    middle = math.sqrt(current[index] * current[index + 1])
    assert ota.density_vgs(table, length, vds, 0.0, middle) == pytest.approx(0.5 * (axis[index] + axis[index + 1]), abs=1e-9)


def test_density_vgs_range():
    table = lut.load("nmos")
    current = table.curve("id", 2.0, 0.35, 0.0)
    vgs = table.axes["vgs"]

    # the top grid point reads, past it fails
    assert ota.density_vgs(table, 2.0, 0.35, 0.0, float(current[-1])) == pytest.approx(vgs[-1], abs=1e-9)
    assert vgs[-2] < ota.density_vgs(table, 2.0, 0.35, 0.0, float(current[-1]) * 0.999) < vgs[-1]
    for density in (float(current[-1]) * 1.001, float(current[1]) * 0.999, 0.0, -1e-6, math.nan):
        print(f"density {density:.4g} A/um", flush=True)
        with pytest.raises(ota.SizingError, match="outside the table"):
            ota.density_vgs(table, 2.0, 0.35, 0.0, density)

    # above the second grid point it reads
    assert vgs[1] < ota.density_vgs(table, 2.0, 0.35, 0.0, float(current[1]) * 1.001) < vgs[2]


# two-stage model against the Miller closed form

STAGES = ota.Stages(
    gm1=100e-6, g1=1e-6, c1=0.2e-12, gm6=1e-3, g2=10e-6, c2=1e-12, cc=1e-12, rz=0.0,
    cf=1e-30, vground_g=1.0, vground_c=0.0, delay=0.0, second_delay=0.0,
)


def miller(stages, omega):
    """gm1 (gm6 - s Cc) over the two-pole denominator of a Miller OTA with Rz = 0 and no feedback network."""
    s = 1j * np.asarray(omega, dtype=float)
    quadratic = stages.c1 * stages.c2 + stages.cc * (stages.c1 + stages.c2)
    linear = stages.g1 * (stages.c2 + stages.cc) + stages.g2 * (stages.c1 + stages.cc) + stages.gm6 * stages.cc
    return stages.gm1 * (stages.gm6 - s * stages.cc) / (quadratic * s**2 + linear * s + stages.g1 * stages.g2)


def miller_phase_deg(stages, omega):
    """Phase from the zero and the denominator, both continuous, without unwrapping."""
    quadratic = stages.c1 * stages.c2 + stages.cc * (stages.c1 + stages.c2)
    linear = stages.g1 * (stages.c2 + stages.cc) + stages.g2 * (stages.c1 + stages.cc) + stages.gm6 * stages.cc
    zero = -math.atan(omega * stages.cc / stages.gm6)
    poles = math.atan2(omega * linear, stages.g1 * stages.g2 - quadratic * omega**2)
    return math.degrees(zero - poles)


def test_stages_match_closed_form():
    omega = 2 * math.pi * np.geomspace(1e2, 1e10, 81)
    model, closed = STAGES.gain(omega), miller(STAGES, omega)
    print(f"largest deviation from the closed form {np.max(np.abs(model / closed - 1)):.2e}", flush=True)
    assert np.allclose(model, closed, rtol=1e-9, atol=0)

    # DC gain gm1/g1 x gm6/g2 = 100 x 100
    low = abs(complex(STAGES.gain(2 * math.pi * 1e-2)))
    print(f"gain at 10 mHz {low:.6g}, by hand 10000", flush=True)
    assert low == pytest.approx(STAGES.gm1 / STAGES.g1 * STAGES.gm6 / STAGES.g2, rel=1e-6)


def test_crossing_matches_closed_form():
    unity = brentq(lambda omega: abs(miller(STAGES, omega)) - 1, 2 * math.pi * 1e3, 2 * math.pi * 1e11, xtol=1e-3, rtol=1e-14)
    margin = 180 + miller_phase_deg(STAGES, unity)
    found_hz, found_margin = STAGES.crossing()
    print(f"unity gain {found_hz / 1e6:.4f} MHz at {found_margin:.3f} deg, closed form {unity / 2 / math.pi / 1e6:.4f} MHz at {margin:.3f} deg", flush=True)
    assert found_hz == pytest.approx(unity / (2 * math.pi), rel=1e-4)
    assert found_margin == pytest.approx(margin, abs=0.01)

    # near gm1 / (2 pi Cc) = 15.9 MHz with about 76 degrees
    assert 14e6 < found_hz < 16e6 and 70 < found_margin < 80


def test_crossing_at_the_first_frequency():
    scale = 1 / abs(complex(STAGES.gain(2 * math.pi * 1e3)))
    print(f"gain at 1 kHz scaled to 0 dB by {scale:.4g}", flush=True)
    found_hz, _ = STAGES._replace(gm1=STAGES.gm1 * scale * 1.001).crossing()
    assert 1e3 < found_hz < 1.01e3
    with pytest.raises(ota.SizingError, match="does not cross 0 dB"):
        STAGES._replace(gm1=STAGES.gm1 * scale * 0.999).crossing()


@pytest.mark.parametrize("case, change", [
    ("no gain", {"gm1": 1e-10}),
    ("still above 0 dB at 100 GHz", {"c1": 1e-24, "c2": 1e-24, "cc": 1e-24}),
])
def test_crossing_outside_the_grid_fails(case, change):
    print(case, flush=True)
    with pytest.raises(ota.SizingError, match="does not cross 0 dB"):
        STAGES._replace(**change).crossing()


# devices at tt

def test_mirror_families_share_finger_widths(settings):
    devices = ota.devices_for(settings, IBIAS_A, 2, 5, settings.pair_gm_id, 1.2, VCM)
    for key, device in devices.items():
        print(f"  {key:<12}{device.fingers:4d} x {device.finger_um:.2f} um, L {device.l:g} um", flush=True)
        assert isinstance(device.fingers, int) and device.fingers >= 1
        assert device.finger_um > 0

    nmos = {devices[key].finger_um for key in ("bias", "tail", "sink", "cmfb_tail", "pbias_sink")}
    assert nmos == {devices["bias"].finger_um} == {ota.nmos_finger(settings)}
    assert devices["load"].finger_um == devices["pbias"].finger_um
    assert devices["load_trim"].finger_um == devices["cmfb_load"].finger_um
    assert devices["tail"].fingers == 2 and devices["sink"].fingers == 5
    assert devices["bias"].fingers == round(IBIAS_A / (settings.unit_ua * 1e-6))
    assert devices["second"].finger_um <= settings.finger_max_um


@pytest.mark.parametrize("share, fails", [(0.24, True), (0.26, False), (0.05, True)])
def test_fixed_loads_taking_the_tail_fail(settings, share, fails):
    # Two tail fingers leave 10 uA a side, and the pbias diode carries 10 uA. Below a trim share of 1/4 the fixed
    # load's ratio lies nearer 1 than 1/2, so it takes one finger against one and all of the side.
    changed = settings._replace(trim_share=share)
    print(f"trim share {share}", flush=True)
    if fails:
        with pytest.raises(ota.SizingError, match="fixed loads carry"):
            ota.devices_for(changed, IBIAS_A, 2, 5, settings.pair_gm_id, 1.2, VCM)
    else:
        devices = ota.devices_for(changed, IBIAS_A, 2, 5, settings.pair_gm_id, 1.2, VCM)
        assert (devices["pbias"].fingers, devices["load"].fingers) == (2, 1)


@pytest.mark.parametrize("tail, fails", [(2, False), (1, True)])
def test_load_balance_limit(settings, tail, fails):
    # 40 uA of pbias, 10 uA of CMFB and a trim share of 0.85. Two tail fingers give 1/27 of 40 uA fixed and 10 uA
    # trim against 10 uA (14.8 % over), one tail finger 1/53 of 40 uA and 5 uA against 5 uA (15.1 % over).
    changed = settings._replace(pbias_fingers=4.0, cmfb_fingers=1.0, trim_share=0.85)
    print(f"{tail} tail finger(s)", flush=True)
    if fails:
        with pytest.raises(ota.SizingError, match="CMFB would have to pull"):
            ota.devices_for(changed, IBIAS_A, tail, 5, settings.pair_gm_id, 1.2, VCM)
    else:
        devices = ota.devices_for(changed, IBIAS_A, tail, 5, settings.pair_gm_id, 1.2, VCM)
        assert (devices["pbias"].fingers, devices["cmfb_load"].fingers) == (27, 1)


@pytest.mark.parametrize("ibias_a", [10.5e-6, 0.0])
def test_bias_not_whole_units_fails(settings, ibias_a):
    with pytest.raises(ota.SizingError, match="not a whole number of fingers"):
        ota.devices_for(settings, ibias_a, 2, 5, settings.pair_gm_id, 1.2, VCM)


# prediction of the committed first OTA

def committed_devices(design, name):
    return {
        key: ota.Device(entry["w"] / entry["ng"], entry["l"], int(entry["ng"]))
        for key, entry in design[name].items()
        if isinstance(entry, dict) and "ng" in entry
    }


def test_committed_currents_at_tt(settings):
    design = load_design()
    devices = committed_devices(design, "ota1")
    load = size.ota_loads(design)["ota1"]
    miller_f = integrators.square_capacitance(design["ota1"]["miller"]["w"])
    (point,) = ota.predict([TT], VCM, IBIAS_A, devices, load, settings, miller_f)

    # the mirrors' currents, each at its own drain voltage, read back through the point's load currents
    predictor = ota.Predictor(TT, VCM, IBIAS_A, devices, load, settings, miller_f)
    vgs_bias = predictor.diode_vgs("nmos", devices["bias"], IBIAS_A)
    sink = predictor.mirrored("nmos", devices["sink"], VCM, vgs_bias)
    pbias = point.fixed_a * devices["pbias"].w / devices["load"].w
    cmfb = point.trim_a * devices["cmfb_load"].w / devices["load_trim"].w
    total = IBIAS_A + point.tail_a + 2 * sink + pbias + 2 * cmfb
    print(
        f"tail {point.tail_a * 1e6:.2f} uA, sink {sink * 1e6:.2f}, pbias {pbias * 1e6:.2f}, CMFB {cmfb * 1e6:.2f},"
        f" total {total * 1e6:.2f} against {point.current_a * 1e6:.2f} uA",
        flush=True,
    )
    assert point.current_a == pytest.approx(total, rel=1e-9, abs=0)
    assert pbias == pytest.approx(predictor.mirrored("nmos", devices["pbias_sink"], TT.vdd - 0.55, vgs_bias), rel=1e-9, abs=0)
    assert cmfb == pytest.approx(predictor.mirrored("nmos", devices["cmfb_tail"], 0.3, vgs_bias), rel=1e-9, abs=0)

    # the trimmed loads carry half the tail
    balance = (point.fixed_a + point.trim_a) / (point.tail_a / 2) - 1
    print(f"fixed {point.fixed_a * 1e6:.3f} + trim {point.trim_a * 1e6:.3f} uA against half the tail, {balance:+.3%}", flush=True)
    assert abs(balance) < 0.01


def test_predict_needs_tt(settings):
    design = load_design()
    devices = committed_devices(design, "ota1")
    cold = TT._replace(name="ff_cold", process="ff", temp=-40.0)
    with pytest.raises(ota.SizingError, match="no tt corner"):
        ota.predict([cold], VCM, IBIAS_A, devices, size.ota_loads(design)["ota1"], settings, 0.2e-12)


# sizing

def test_unreachable_gbw_names_the_ota(settings):
    load = size.ota_loads(load_design())["ota1"]
    print("size ota1 for 2 GHz at tt alone", flush=True)
    with pytest.raises(ota.SizingError, match="ota1: no tail and sink") as error:
        ota.size("ota1", settings, [TT], load, 2e9, 40.0, 0.05, VCM, IBIAS_A)
    print(f"  {error.value}", flush=True)


# The ss_hot ratios are made up to give it 10 % more C and R than tt, so it is the slower corner.
SLOW = ota.Corner("ss_hot", "ss", 125.0, 1.08, 1.1, 1.1)


def test_slowest_corner_in_either_order(settings):
    load = size.ota_loads(load_design())["ota1"]
    results = []
    for corners in ([TT, SLOW], [SLOW, TT]):
        print(f"size ota1 at {', '.join(corner.name for corner in corners)}", flush=True)
        sized = ota.size("ota1", settings, corners, load, settings.gbw_hz, 40.0, 0.05, VCM, IBIAS_A)
        speeds = {point.corner: point.gbw_hz for point in sized.points}
        slowest = min(sized.points, key=lambda point: point.gbw_hz)
        print(f"  {', '.join(f'{name} {value / 1e6:.2f} MHz' for name, value in speeds.items())}, Cc {sized.miller_f * 1e12:.4f} pF", flush=True)
        assert slowest.corner == "ss_hot"
        assert speeds["tt"] > 1.05 * speeds["ss_hot"]
        assert slowest.gbw_hz >= settings.gbw_hz * settings.gbw_margin
        results.append((sized.devices, sized.miller_f, sized.pair_gm_id, speeds))
    assert results[0] == results[1]


def test_trimmed_loads_are_checked_again(settings, monkeypatch):
    load = size.ota_loads(load_design())["ota1"]
    plain = ota.predict

    # Spoil the phase margin of the trimmed OTA only, whose fixed loads no longer match the pbias diode's fingers.
    def spoiled(corners, vcm, ibias_a, devices, *rest, **options):
        points = plain(corners, vcm, ibias_a, devices, *rest, **options)
        if devices["load"].finger_um != devices["pbias"].finger_um:
            points = [point._replace(phase_margin_deg=0.0) for point in points]
        return points

    monkeypatch.setattr(ota, "predict", spoiled)
    print("size ota1 at tt with the trimmed OTA's phase margin spoiled", flush=True)
    with pytest.raises(ota.SizingError, match="ota1: the OTA no longer meets") as error:
        ota.size("ota1", settings, [TT], load, settings.gbw_hz, 40.0, 0.05, VCM, IBIAS_A)
    print(f"  {error.value}", flush=True)


# transistor count

HAND_TABLE = {
    "ibias_ua": 10.0,
    "bias": {"ng": 1}, "tail": {"ng": 2}, "pbias_sink": {"ng": 3}, "pbias": {"ng": 4},
    "pair": {"ng": 5, "units": 2}, "load": {"ng": 6}, "load_trim": {"ng": 7}, "second": {"ng": 8},
    "sink": {"ng": 9}, "cmfb_pair": {"ng": 10}, "cmfb_tail": {"ng": 11}, "cmfb_load": {"ng": 12},
    "miller": {"w": 13.19, "l": 13.19}, "nulling": {"w": 0.5, "l": 8.23},
}


def test_transistors_by_hand():
    # 1 + 2 + 3 + 4 + 4 x 5 + 2 x (6 + 7 + 8 + 9) + 4 x 10 + 2 x (11 + 12) + 2 dummies = 178
    found = ota.transistors(HAND_TABLE)
    print(f"{found} transistors, by hand 178", flush=True)
    assert found == 178


def test_transistors_missing_entry_fails():
    table = {key: value for key, value in HAND_TABLE.items() if key != "cmfb_load"}
    with pytest.raises(KeyError) as error:
        ota.transistors(table)
    print(f"  {type(error.value).__name__}: {error.value}", flush=True)


@pytest.mark.parametrize("fingers", [2.5, "two"])
def test_transistors_garbled_fingers_fail(fingers):
    table = {**HAND_TABLE, "sink": {"ng": fingers}}
    print(f"sink ng = {fingers!r}", flush=True)
    with pytest.raises((ValueError, TypeError, ota.SizingError)):
        print(f"  counted {ota.transistors(table)}", flush=True)
