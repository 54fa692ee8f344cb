"""Loop with finite OTAs"""

import math

import numpy as np
import pytest

from simdeltaclock.loop import behave, ct, ntf, ota
from simdeltaclock.sizing import scaling

FS = 32e6
BW = 250e3
TARGET = ntf.synthesize(2, 64)
LOOP = ct.realize(TARGET, 0.5)
SCALED = scaling.scale_states(LOOP, (10.2117, 28.01))
SHORT = {"cycles": 8192, "tone_bin": 13, "phases": 4}


def miss(loop, gbw_hz, dc_gain):
    wanted = ntf.loop_filter_impulse(TARGET, ct.CHECK)
    return np.max(np.abs(ota.pulse_response(loop, FS, gbw_hz, dc_gain) - wanted)) / np.max(np.abs(wanted))


@pytest.mark.parametrize("stf", ["filtering", "unity"])
@pytest.mark.parametrize("gbw_hz", [None, (None, None)])
def test_ideal_otas_keep_the_ideal_mapping(stf, gbw_hz):
    print(f"{stf} STF, gbw_hz {gbw_hz}, unscaled and scaled", flush=True)
    for loop in (ct.realize(TARGET, 0.5, stf), scaling.scale_states(ct.realize(TARGET, 0.5, stf), (10.2117, 28.01))):
        mapped = ota.compensate(loop, FS, gbw_hz, None)
        error = max(np.abs(mapped.a - loop.a).max(), np.abs(mapped.b - loop.b).max(), abs(mapped.k0 - loop.k0))
        print(f"  largest change {error:.1e}, miss {mapped.mismatch:.1e}", flush=True)
        assert error < 1e-9 and mapped.mismatch < 1e-9
        assert np.array_equal(mapped.c, loop.c) and np.array_equal(mapped.g, loop.g)


@pytest.mark.parametrize("loop, gbw_hz, dc_gain", [
    (LOOP, (60e6, 60e6), None),
    (LOOP, (None, 124e6), 1000.0),
    (SCALED, (60e6, 60e6), None),
    (SCALED, (None, 48e6), (None, 100.0)),
    (SCALED, (124e6, 124e6), 316.0),
])
def test_mapping_brings_the_pulse_response_closer(loop, gbw_hz, dc_gain):
    name = "scaled" if loop is SCALED else "unscaled"
    print(f"{name} loop, gbw_hz {gbw_hz}, dc_gain {dc_gain}", flush=True)
    mapped = ota.compensate(loop, FS, gbw_hz, dc_gain, target=TARGET)
    before, after = miss(loop, gbw_hz, dc_gain), miss(mapped, gbw_hz, dc_gain)
    radius = ntf.largest(ota.closed_loop_poles(mapped, FS, gbw_hz, dc_gain))
    print(f"  a {np.round(mapped.a / loop.a, 3)} and k0 {mapped.k0 / loop.k0:.3f} of the ideal", flush=True)
    print(f"  miss {before:.4f} before, {after:.4f} after, largest closed-loop pole {radius:.3f}", flush=True)
    assert after < before
    assert after == pytest.approx(mapped.mismatch)
    assert radius < 1

    # the first two samples and the step from 3 to 4 are met exactly
    wanted = ntf.loop_filter_impulse(TARGET, 5)
    response = ota.pulse_response(mapped, FS, gbw_hz, dc_gain, count=5)
    assert np.allclose(response[1:3], wanted[1:3], atol=1e-9)
    assert response[4] - response[3] == pytest.approx(wanted[4] - wanted[3], abs=1e-9)

    # the input path follows a1 for the filtering STF
    assert mapped.b[0] == mapped.a[0] and not np.any(mapped.b[1:])


def test_mapping_at_a_corner_holds_there():
    print("mapped at rc_scale 0.804 and checked there", flush=True)
    mapped = ota.compensate(SCALED, FS, (60e6, 60e6), None, rc_scale=0.804)
    wanted = ct.pulse_response(SCALED)
    response = ota.pulse_response(mapped, FS, (60e6, 60e6), None, rc_scale=0.804)
    print(f"  miss {mapped.mismatch:.4f}, sample 1 {response[1]:.6f}", flush=True)
    assert response[1] == pytest.approx(wanted[1], abs=1e-9) and response[2] == pytest.approx(wanted[2], abs=1e-9)


def test_finite_model_poles_match_the_ct_loop_when_ideal():
    # A triple pole at 0 comes out of an eigenvalue solver spread by about eps^(1/3), 6e-6.
    print("closed-loop poles of the OTA model with ideal OTAs against ct.closed_loop_poles", flush=True)
    for scale in (1.0, 0.81, 1.23):
        wanted = ct.closed_loop_poles(behave.scaled(LOOP, scale))
        found = ota.closed_loop_poles(LOOP, FS, rc_scale=scale)
        distance = max(np.abs(found - pole).min() for pole in wanted)
        print(f"  rc_scale {scale}: largest {ntf.largest(found):.4f} against {ntf.largest(wanted):.4f}", flush=True)
        assert len(found) == len(wanted) and distance < 1e-4

    # the flipped k0 of review R17 shows in both
    flipped = LOOP._replace(k0=-LOOP.k0)
    print(f"  k0 flipped: {ntf.largest(ota.closed_loop_poles(flipped, FS)):.3f}", flush=True)
    assert ntf.largest(ota.closed_loop_poles(flipped, FS)) == pytest.approx(ntf.largest(ct.closed_loop_poles(flipped)), abs=1e-6)


def test_ntf_with_ideal_otas_is_the_target():
    print("NTF of the OTA model with ideal OTAs against (1 - 1/z)^2, and with 60 MHz OTAs mapped", flush=True)
    frequency = np.linspace(0.001, 0.5, 200)
    wanted = ntf.factored_response(TARGET.zeros, TARGET.poles, frequency)
    ideal = ota.noise_transfer(SCALED, FS, frequency)
    mapped = ota.compensate(SCALED, FS, (60e6, 60e6), None)
    slow = ota.noise_transfer(mapped, FS, frequency, (60e6, 60e6))
    print(f"  ideal within {np.abs(ideal - wanted).max():.1e}, mapped 60 MHz peak {np.abs(slow).max():.2f}", flush=True)
    assert np.abs(ideal - wanted).max() < 1e-9
    assert np.abs(slow - wanted).max() > 0.1
    assert np.abs(slow[0]) < 1e-4


@pytest.mark.parametrize("scale", [1.0, 0.81])
def test_second_integrator_pole_sits_at_gbw_plus_one_over_rc(scale):
    # With Rin = 100 kOhm: C2 = 312.5 fF, 1/RC of the paths into the second integrator is 32e6 (integrator 1),
    # 64e6 (DAC) and 56e6 twice (k0), 208e6 rad/s in all, so the pole is at 2 pi 48 MHz + 208e6 / rc_scale.
    print(f"eigenvalues with only the second OTA at 48 MHz, rc_scale {scale}", flush=True)
    loop = ct.realize(TARGET, 0.5)
    rows = [row for row in ct.components(loop, FS, 100e3) if row.integrator == 2]
    total = sum(1 / row.rc_s for row in rows)
    assert total == pytest.approx(208e6)
    model = behave.model(loop, FS, scale, None, (None, 48e6))
    eigenvalues = np.sort(np.linalg.eigvals(model.system).real)
    pole = -eigenvalues[0] * FS
    wanted = 2 * math.pi * 48e6 + total / scale
    print(f"  pole {pole / 1e6:.3f} Mrad/s, wanted {wanted / 1e6:.3f} Mrad/s, others {eigenvalues[1:]}", flush=True)
    assert model.system.shape == (3, 3)
    assert pole == pytest.approx(wanted, rel=1e-12)
    assert np.allclose(eigenvalues[1:], 0.0, atol=1e-12)

    # the output follows the inner integrator with gain GBW / (GBW + 1/RC)
    assert model.system[1, 2] / model.system[1, 1] == pytest.approx(-2 * math.pi * 48e6 / wanted, rel=1e-12)


@pytest.mark.parametrize("loop, gbw_hz, message", [
    (LOOP, (40e6, 40e6), "ran away"),
    (SCALED, (20e6, 20e6), "closed-loop pole"),
])
def test_unreachable_mapping_fails(loop, gbw_hz, message):
    print(f"gbw_hz {gbw_hz} on the {'scaled' if loop is SCALED else 'unscaled'} loop", flush=True)
    with pytest.raises(ArithmeticError, match=message):
        ota.compensate(loop, FS, gbw_hz, None)


@pytest.mark.parametrize("arguments, message", [
    ({"gbw_hz": (60e6,)}, "gbw_hz"),
    ({"gbw_hz": (60e6, math.nan)}, "gbw_hz"),
    ({"dc_gain": (100.0, -1.0)}, "dc_gain"),
    ({"dc_gain": True}, "dc_gain"),
    ({"fs_hz": 0.0}, "fs_hz"),
    ({"rc_scale": math.inf}, "rc_scale"),
    ({"rc_scale": "0.8"}, "rc_scale"),
])
def test_bad_mapping_inputs_fail(arguments, message):
    print(f"compensate with {arguments}", flush=True)
    options = {"fs_hz": FS, "gbw_hz": (60e6, 60e6), "dc_gain": None, **arguments}
    with pytest.raises(ValueError, match=message):
        ota.compensate(LOOP, options["fs_hz"], options["gbw_hz"], options["dc_gain"], rc_scale=arguments.get("rc_scale", 1.0))


def test_mapping_of_another_order_fails():
    print("order 3 loop", flush=True)
    with pytest.raises(ValueError, match="order 2"):
        ota.compensate(ct.realize(ntf.synthesize(3, 64), 0.5), FS, 60e6, None)


def fake(losses, ideal=70.0):
    """A measure that loses losses[(rc_scale, gbw_hz, dc_gain)] against ideal, and records every call."""
    calls = []

    def measure(loop, rc_scale, gbw_hz, dc_gain):
        calls.append((rc_scale, None if gbw_hz is None else tuple(gbw_hz), None if dc_gain is None else tuple(dc_gain)))
        return ideal - losses.get(calls[-1], 0.0)
    return measure, calls


def grid_losses(values, ota_index=1, scales=(0.8, 1.2)):
    """Losses of the second OTA's GBW sweep, {grid value: (loss at each rc_scale)}."""
    losses = {}
    for gbw, row in values.items():
        entries = [None, None]
        entries[ota_index] = gbw
        for scale, loss in zip(scales, row):
            losses[scale, tuple(entries), None] = loss
    return losses


@pytest.mark.parametrize("rows, wanted", [
    ({20e6: (2.0, 0.1), 40e6: (0.4, 0.3), 80e6: (1.2, 0.1), 160e6: (0.3, 0.2)}, 160e6),
    ({20e6: (2.0, 0.1), 40e6: (0.4, 0.3), 80e6: (0.3, 0.1), 160e6: (0.2, 0.2)}, 40e6),
    ({20e6: (0.1, 2.0), 40e6: (0.3, 0.4), 80e6: (0.1, 0.3), 160e6: (0.2, 0.2)}, 40e6),
    ({20e6: (0.5, 0.5), 40e6: (0.5, 0.5), 80e6: (0.1, 0.1), 160e6: (0.0, 0.0)}, 20e6),
    ({20e6: (0.50001, 0.1), 40e6: (0.5, 0.5), 80e6: (0.1, 0.1), 160e6: (0.0, 0.0)}, 40e6),
    ({20e6: (0.1, 0.1), 40e6: (0.1, 0.1), 80e6: (0.1, 0.1), 160e6: (0.1, 0.6)}, None),
])
def test_needs_takes_the_lowest_gbw_kept_up_the_grid(rows, wanted):
    print(f"second OTA losses {rows}, loss_db 0.5", flush=True)
    measure, calls = fake(grid_losses(rows))
    found = ota.needs(LOOP, FS, BW, (0.8, 1.2), 0.5, tuple(rows), (40.0, 60.0), measure=measure)
    print(f"  needs {found[1].gbw_hz}, first OTA {found[0].gbw_hz}", flush=True)
    assert found[1].gbw_hz == wanted
    assert found[0].gbw_hz == 20e6 and found[0].dc_gain_db == 40.0
    assert found[1].gbw_loss_db.shape == (4, 2)
    assert (0.8, None, None) in calls and (1.2, (None, 80e6), None) in calls


def test_needs_takes_the_lowest_dc_gain():
    print("first OTA DC gain losses 1.5, 0.8 and 0.2 dB at 20, 40 and 60 dB, loss_db 1", flush=True)
    losses = {}
    for gain_db, loss in ((20.0, 1.5), (40.0, 0.8), (60.0, 0.2)):
        losses[1.0, None, (10 ** (gain_db / 20), None)] = loss
    measure, _ = fake(losses)
    found = ota.needs(LOOP, FS, BW, (1.0,), 1.0, (100e6,), (20.0, 40.0, 60.0), measure=measure)
    assert found[0].dc_gain_db == 40.0 and found[1].dc_gain_db == 20.0
    assert np.allclose(found[0].gain_loss_db[:, 0], [1.5, 0.8, 0.2])


@pytest.mark.parametrize("arguments, message", [
    ({"rc_scales": ()}, "rc_scales"),
    ({"rc_scales": (1.0, math.nan)}, "rc_scale"),
    ({"loss_db": 0.0}, "loss_db"),
    ({"gbw_grid_hz": (80e6, 40e6)}, "rising order"),
    ({"gain_grid_db": ()}, "gain_grid_db"),
    ({"cycles": 8192}, "measure of your own"),
])
def test_bad_needs_inputs_fail(arguments, message):
    print(f"needs with {arguments}", flush=True)
    measure, _ = fake({})
    options = {"rc_scales": (1.0,), "loss_db": 0.5, "gbw_grid_hz": (40e6, 80e6), "gain_grid_db": (40.0,), **arguments}
    with pytest.raises(ValueError, match=message):
        ota.needs(LOOP, FS, BW, measure=measure, **options)


def test_second_ota_gbw_costs_more_at_small_rc():
    # Review T3: the second OTA's GBW costs most at RC -19 %.
    print("second OTA alone at 60 and 124 MHz, rc_scale 0.81 and 1.23, unscaled loop", flush=True)
    found = ota.needs(LOOP, FS, BW, (0.81, 1.23), 1.0, (60e6, 124e6), (60.0,), **SHORT)
    for gbw, row in zip((60e6, 124e6), found[1].gbw_loss_db):
        print(f"  {gbw / 1e6:.0f} MHz: loss {row[0]:.2f} dB at 0.81, {row[1]:.2f} dB at 1.23", flush=True)
    assert np.all(found[1].gbw_loss_db[:, 0] > found[1].gbw_loss_db[:, 1])


def test_sndr_of_the_ideal_loop_against_mean_sqnr():
    print("sndr() with ideal OTAs at nominal RC against the sizing's mean_sqnr", flush=True)
    from simdeltaclock.sizing import size

    found = ota.sndr(LOOP, FS, BW, 1.0, None, None, **SHORT)
    wanted = size.mean_sqnr(LOOP, FS, BW, cycles=8192, tone_bin=13)
    print(f"  {found:.3f} dB against {wanted:.3f} dB", flush=True)
    assert found == wanted


@pytest.mark.parametrize("options, message", [
    ({"phases": 0}, "phases"),
    ({"phases": True}, "phases"),
    ({"cycles": 6000}, "power of two"),
    ({"gbw_hz": (60e6, 0.0)}, "gbw_hz"),
])
def test_bad_sndr_inputs_fail(options, message):
    print(f"sndr with {options}", flush=True)
    arguments = {"gbw_hz": None, **SHORT, **options}
    gbw_hz = arguments.pop("gbw_hz")
    with pytest.raises(ValueError, match=message):
        ota.sndr(LOOP, FS, BW, 1.0, gbw_hz, None, **arguments)


def test_spread_maps_at_the_middle_and_measures_both_ends():
    print("spread of 60 to 124 MHz on both OTAs, scaled loop, rc_scale 0.804 and 1.232", flush=True)
    mapped, rows = ota.spread(SCALED, FS, BW, (0.804, 1.232), (60e6, 60e6), (124e6, 124e6), 1000.0, **SHORT)
    middle = math.sqrt(60e6 * 124e6)
    wanted = ota.compensate(SCALED, FS, [middle, middle], 1000.0)
    for row in rows:
        print(f"  rc_scale {row.rc_scale}, {row.end}: {row.sndr_db:.2f} dB, ideal {row.ideal_db:.2f} dB, loss {row.loss_db:.2f} dB", flush=True)
    assert np.array_equal(mapped.a, wanted.a) and mapped.k0 == wanted.k0
    assert [(row.rc_scale, row.end) for row in rows] == [(0.804, "low"), (0.804, "high"), (1.232, "low"), (1.232, "high")]
    assert rows[0].gbw_hz == (60e6, 60e6) and rows[1].gbw_hz == (124e6, 124e6)
    for row in rows:
        assert row.loss_db == pytest.approx(row.ideal_db - row.sndr_db)
        assert 40 < row.sndr_db < 80


def test_spread_of_zero_is_accepted():
    print("the same GBW at both ends, then a low end 1 Hz above the high end", flush=True)
    measure, calls = fake({})
    mapped, rows = ota.spread(SCALED, FS, BW, (1.0,), (60e6, 60e6), (60e6, 60e6), measure=measure)
    wanted = ota.compensate(SCALED, FS, [60e6, 60e6], None)
    assert np.array_equal(mapped.a, wanted.a) and mapped.k0 == wanted.k0
    assert [(row.end, row.gbw_hz) for row in rows] == [("low", (60e6, 60e6)), ("high", (60e6, 60e6))]
    assert calls == [(1.0, None, None), (1.0, (60e6, 60e6), None), (1.0, (60e6, 60e6), None)]
    with pytest.raises(ValueError, match="must not lie above"):
        ota.spread(SCALED, FS, BW, (1.0,), (60e6, 60e6 + 1), (60e6, 60e6), measure=measure)


@pytest.mark.parametrize("low, high, message", [
    ((124e6, 60e6), (60e6, 124e6), "must not lie above"),
    ((60e6,), (124e6,), "one GBW per OTA"),
    ((60e6, None), (124e6, 124e6), "gbw_low_hz"),
])
def test_bad_spread_inputs_fail(low, high, message):
    print(f"spread from {low} to {high}", flush=True)
    measure, _ = fake({})
    with pytest.raises(ValueError, match=message):
        ota.spread(SCALED, FS, BW, (1.0,), low, high, measure=measure)


def test_corners_pass_each_row_to_the_measure():
    print("two corners through a recording measure", flush=True)
    measure, calls = fake({(0.804, (60e6, 50e6), (300.0, 200.0)): 2.5})
    found = ota.corners(LOOP, FS, BW, {"ss_hot": (0.804, 60e6, 50e6, 300.0, 200.0), "tt": (1.0, 90e6, 80e6, 400.0, 300.0)}, measure=measure)
    print(f"  {found}", flush=True)
    assert found == {"ss_hot": 67.5, "tt": 70.0}
    assert calls == [(0.804, (60e6, 50e6), (300.0, 200.0)), (1.0, (90e6, 80e6), (400.0, 300.0))]


def test_corners_run_the_loop():
    print("tt with 124 MHz and 60 dB on both OTAs, short record", flush=True)
    found = ota.corners(SCALED, FS, BW, {"tt": (1.0, 124e6, 124e6, 1000.0, 1000.0)}, **SHORT)
    wanted = ota.sndr(SCALED, FS, BW, 1.0, (124e6, 124e6), (1000.0, 1000.0), **SHORT)
    assert found == {"tt": wanted}


@pytest.mark.parametrize("table", [
    {},
    {"tt": (1.0, 90e6, 80e6, 400.0)},
    {"tt": (1.0, 90e6, math.nan, 400.0, 300.0)},
    {"tt": (1.0, 90e6, None, 400.0, 300.0)},
    {"tt": "1.0 90e6 80e6 400 300"},
])
def test_bad_corner_tables_fail(table):
    print(f"corner table {table}", flush=True)
    measure, _ = fake({})
    with pytest.raises(ValueError):
        ota.corners(LOOP, FS, BW, table, measure=measure)


NORMAL = {"tt": (1.0, 90e6, 80e6, 400.0, 300.0), "ss_hot": (0.804, 60e6, 50e6, 300.0, 200.0)}
QUARTER = {"tt": (45e6, 40e6, 200.0, 150.0), "ss_hot": (30e6, 25e6, 150.0, 100.0)}
NOISE = {"tt": -80.0, "ss_hot": -79.0}
QUARTER_NOISE = {"tt": -77.0, "ss_hot": -76.0}


def tail_losses(first_tt, first_hot, second_tt, second_hot):
    """SQNR losses of each faulty case, for a measure that is 70 dB with sound OTAs."""
    return {
        (1.0, (45e6, 80e6), (200.0, 300.0)): first_tt,
        (0.804, (30e6, 50e6), (150.0, 200.0)): first_hot,
        (1.0, (90e6, 40e6), (400.0, 150.0)): second_tt,
        (0.804, (60e6, 25e6), (300.0, 100.0)): second_hot,
    }


@pytest.mark.parametrize("losses, wanted", [
    ((0.0, 0.0, 1.0, 6.0), (2, "ss_hot")),
    ((0.0, 0.0, 6.0, 1.0), (2, "tt")),
    ((0.0, 9.0, 1.0, 6.0), (1, "ss_hot")),
    ((9.0, 0.0, 6.0, 1.0), (1, "tt")),
])
def test_quarter_tail_names_the_costliest_case(losses, wanted):
    print(f"SQNR losses (OTA1 tt, OTA1 ss_hot, OTA2 tt, OTA2 ss_hot) {losses}", flush=True)
    measure, _ = fake(tail_losses(*losses))
    fault = ota.quarter_tail(LOOP, FS, BW, NORMAL, QUARTER, NOISE, QUARTER_NOISE, measure=measure)
    for key, row in fault.table.items():
        print(f"  OTA{key[0]} {key[1]}: {row.faulty_db:.2f} dB against {row.normal_db:.2f} dB", flush=True)
    print(f"  picked OTA{fault.ota} at {fault.corner}, {fault.cost_db:.2f} dB", flush=True)
    assert (fault.ota, fault.corner) == wanted
    assert fault.cost_db == max(row.cost_db for row in fault.table.values())


def test_quarter_tail_adds_the_noise_by_power():
    # 70 dB of SQNR with noise 80 dB below the tone gives 69.586 dB, with noise 77 dB below it 69.210 dB.
    print("power sum of SQNR and thermal noise at tt", flush=True)
    measure, _ = fake({})
    fault = ota.quarter_tail(LOOP, FS, BW, NORMAL, QUARTER, NOISE, QUARTER_NOISE, measure=measure)
    assert fault.table[1, "tt"].normal_db == pytest.approx(69.586, abs=1e-3)
    assert fault.table[1, "tt"].faulty_db == pytest.approx(69.210, abs=1e-3)
    assert fault.table[2, "tt"].faulty_db == pytest.approx(69.586, abs=1e-3)
    assert (fault.ota, fault.corner) == (1, "ss_hot")


def broken(table, corner, value):
    changed = dict(table)
    if value is None:
        del changed[corner]
    else:
        changed[corner] = value
    return changed


@pytest.mark.parametrize("name, arguments", [
    ("quarter without ss_hot", {"quarter": broken(QUARTER, "ss_hot", None)}),
    ("noise without tt", {"noise_db": broken(NOISE, "tt", None)}),
    ("quarter noise with an extra corner", {"quarter_noise_db": {**QUARTER_NOISE, "ff_cold": -70.0}}),
    ("normal without tt", {"normal": broken(NORMAL, "tt", None)}),
    ("noise not finite", {"noise_db": broken(NOISE, "tt", -math.inf)}),
    ("quarter noise not a number", {"quarter_noise_db": broken(QUARTER_NOISE, "tt", math.nan)}),
    ("noise above the tone", {"noise_db": broken(NOISE, "tt", 80.0)}),
    ("quarter GBW not finite", {"quarter": broken(QUARTER, "tt", (math.inf, 40e6, 200.0, 150.0))}),
    ("quarter row too short", {"quarter": broken(QUARTER, "tt", (45e6, 40e6, 200.0))}),
    ("normal rc_scale garbled", {"normal": broken(NORMAL, "tt", ("1.0", 90e6, 80e6, 400.0, 300.0))}),
])
def test_bad_quarter_tail_inputs_fail(name, arguments):
    print(name, flush=True)
    measure, calls = fake({})
    tables = {"normal": NORMAL, "quarter": QUARTER, "noise_db": NOISE, "quarter_noise_db": QUARTER_NOISE, **arguments}
    with pytest.raises(ValueError):
        ota.quarter_tail(LOOP, FS, BW, tables["normal"], tables["quarter"], tables["noise_db"], tables["quarter_noise_db"], measure=measure)
    assert not calls
