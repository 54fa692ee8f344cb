"""Loop with finite OTAs"""

import math
from functools import partial
from typing import NamedTuple

import numpy as np

from simdeltaclock import parallel
from simdeltaclock.bench import fft
from simdeltaclock.loop import behave, ct, ntf
from simdeltaclock.loop.cifb import input_vector

PASSES = 100
SETTLED = 1e-12

# A coefficient a thousand times the largest ideal one means the OTAs cannot reach the target.
RUNAWAY = 1e3

CYCLES = 32768
TONE_BIN = 51
PHASES = 4
LEVEL_DBFS = -6.0
GBW_GRID_HZ = tuple(float(value) for value in np.geomspace(20e6, 400e6, 14))
GAIN_GRID_DB = (20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0, 60.0)


class Need(NamedTuple):
    ota: int
    gbw_hz: float | None
    dc_gain_db: float | None
    gbw_loss_db: np.ndarray
    gain_loss_db: np.ndarray


class Spread(NamedTuple):
    rc_scale: float
    end: str
    gbw_hz: tuple
    sndr_db: float
    ideal_db: float
    loss_db: float


class Faulty(NamedTuple):
    normal_db: float
    faulty_db: float
    cost_db: float


class Fault(NamedTuple):
    ota: int
    corner: str
    cost_db: float
    table: dict


def cycle_maps(model, eld):
    matrix = behave.augmented(model, 0.0)
    first, second = behave.propagators(matrix, eld), behave.propagators(matrix, 1 - eld)
    step, _, previous, present = behave.cycle_maps(first, second, len(model.system), model.k0_height)
    return step, previous, present


def sampled(model, eld, count=ct.CHECK):
    """Samples 0 to count - 1 of the comparator input for one bit at t = 0, signed as ct.pulse_response."""
    step, previous, present = cycle_maps(model, eld)
    last = model.order - 1
    samples = np.zeros(count)
    state = present.copy()
    for k in range(1, count):
        samples[k] = -model.output_gain * state[last]
        state = step @ state + (previous if k == 1 else 0.0)
    return samples


def pulse_response(loop, fs_hz, gbw_hz=None, dc_gain=None, rc_scale=1.0, count=ct.CHECK):
    """Sampled response of the loop with the given OTAs to one bit, samples 0 to count - 1."""
    return sampled(behave.model(loop, fs_hz, rc_scale, dc_gain, gbw_hz), float(loop.eld), count)


def closed_loop(loop, fs_hz, gbw_hz, dc_gain, rc_scale):
    """Cycle map of the loop closed through a unit quantizer gain, the previous bit kept as the last state.

    Also returns where the quantization error enters and how the comparator input is read.
    """
    model = behave.model(loop, fs_hz, rc_scale, dc_gain, gbw_hz)
    step, previous, present = cycle_maps(model, float(loop.eld))
    size = len(step)
    output = np.zeros(size)
    output[model.order - 1] = model.output_gain
    closed = np.zeros((size + 1, size + 1))
    closed[:size, :size] = step + np.outer(present, output)
    closed[:size, size] = previous
    closed[size, :size] = output
    return closed, np.append(present, 1.0), np.append(output, 0.0)


def closed_loop_poles(loop, fs_hz, gbw_hz=None, dc_gain=None, rc_scale=1.0):
    """Poles of the sampled loop with the given OTAs, the roots of 1 + L1(z) with the OTA poles included."""
    return np.linalg.eigvals(closed_loop(loop, fs_hz, gbw_hz, dc_gain, rc_scale)[0])


def noise_transfer(loop, fs_hz, frequency, gbw_hz=None, dc_gain=None, rc_scale=1.0):
    """NTF of the sampled loop with the given OTAs and a unit quantizer gain, at frequency in units of fs."""
    closed, entry, reading = closed_loop(loop, fs_hz, gbw_hz, dc_gain, rc_scale)
    identity = np.eye(len(closed))
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float))
    return np.array([1 + reading @ np.linalg.solve(point * identity - closed, entry) for point in np.atleast_1d(z)])


def basis(loop, fs_hz, gbw_hz, dc_gain, rc_scale, count=ct.CHECK):
    """Pulse samples for a unit a on each integrator and a unit k0 (columns), the OTA poles held at the loop's loads."""
    model = behave.model(loop, fs_hz, rc_scale, dc_gain, gbw_hz)
    eld = float(loop.eld)
    columns = []
    for row in behave.entry_rows(loop.order, gbw_hz):
        dac = np.zeros(len(model.system))
        dac[row] = -1.0 / rc_scale
        columns.append(sampled(model._replace(dac=dac, k0_height=0.0), eld, count))
    silent = np.zeros(len(model.system))
    columns.append(sampled(model._replace(dac=silent, k0_height=1.0 / (1 - eld) / rc_scale), eld, count))
    return np.column_stack(columns)


def checked_loop(loop, fs_hz, gbw_hz, dc_gain, rc_scale):
    positive(fs_hz, "fs_hz")
    positive(rc_scale, "rc_scale")
    behave.per_integrator(gbw_hz, loop.order, "gbw_hz")
    behave.per_integrator(dc_gain, loop.order, "dc_gain")


def compensate(loop, fs_hz, gbw_hz, dc_gain, rc_scale=1.0, target=None):
    """The loop with a and k0 re-solved so that, with the given OTAs at rc_scale, its pulse response is 1/NTF - 1.

    target is the Ntf, or None to take the ideal loop's own pulse response, which ct.realize made equal to 1/NTF - 1
    (scaling.scale_states keeps it). b follows a as the STF option sets it. The mismatch field holds the largest
    difference from the target over ct.CHECK samples, relative to its largest sample.
    """
    checked_loop(loop, fs_hz, gbw_hz, dc_gain, rc_scale)
    if loop.order != 2:
        raise ValueError(f"the mapping with finite OTAs covers order 2, not {loop.order}")
    order = loop.order
    wanted = ct.pulse_response(loop) if target is None else ntf.loop_filter_impulse(target, ct.CHECK)

    # Solve exactly on samples 1 and 2 and on the step from sample 3 to 4, which is neither of the usual choices.
    # Three coefficients cannot follow both the offset and the slope of the ramp that the OTA poles leave, and the
    # slope sets the in-band NTF. With the scaled loop and 60 MHz on both OTAs this gave 70.2, 69.8 and 68.8 dB at
    # rc_scale 0.804, 1 and 1.232, against 58.5, 71.7 and 70.4 dB for samples 1 to 3 (slope 22 % high) and 67.3,
    # 68.1 and 67.0 dB for least squares over ct.CHECK samples, which the large late samples lead. With A0 = 100
    # least squares chased the leak and left a closed-loop pole at 8.5. a1 is solved too, because with it held the
    # unscaled loop at 60 MHz fell to 54.6 to 58.5 dB.
    # The OTA poles follow the loads, which follow a and k0, so the solve is repeated until they settle.
    functionals = np.zeros((order + 1, 5))
    functionals[0, 1], functionals[1, 2], functionals[2, 4], functionals[2, 3] = 1.0, 1.0, 1.0, -1.0
    current = loop
    coefficients = np.append(loop.a, loop.k0)
    bound = RUNAWAY * np.max(np.abs(coefficients))
    for _ in range(PASSES):
        columns = basis(current, fs_hz, gbw_hz, dc_gain, rc_scale, functionals.shape[1])
        try:
            solved = np.linalg.solve(functionals @ columns, functionals @ wanted[:5])
        except np.linalg.LinAlgError:
            solved = np.full(order + 1, np.inf)
        if not np.max(np.abs(solved)) < bound:
            raise ArithmeticError(
                f"the mapping with gbw_hz = {gbw_hz!r} and dc_gain = {dc_gain!r} at rc_scale {rc_scale:g} ran away, "
                f"so these OTAs leave no a and k0 that give 1/NTF - 1"
            )
        change = np.max(np.abs(solved - coefficients)) / np.max(np.abs(solved))
        coefficients = solved
        a = solved[:order]
        current = loop._replace(a=a, b=input_vector(a, loop.stf), k0=float(solved[order]))
        if change < SETTLED:
            break
    else:
        raise ArithmeticError(
            f"the mapping with gbw_hz = {gbw_hz!r} and dc_gain = {dc_gain!r} at rc_scale {rc_scale:g} still moved "
            f"by {change:.1e} after {PASSES} passes"
        )

    # report the miss over the whole check, and refuse a loop that the OTAs leave unstable
    response = pulse_response(current, fs_hz, gbw_hz, dc_gain, rc_scale)
    mismatch = float(np.max(np.abs(response - wanted)) / np.max(np.abs(wanted)))
    radius = ntf.largest(closed_loop_poles(current, fs_hz, gbw_hz, dc_gain, rc_scale))
    if not radius < 1:
        raise ArithmeticError(
            f"the mapped loop with gbw_hz = {gbw_hz!r} and dc_gain = {dc_gain!r} has a closed-loop pole at |z| = {radius:.3f}"
        )
    return current._replace(mismatch=mismatch)


def sndr(loop, fs_hz, bw_hz, rc_scale, gbw_hz, dc_gain, level_dbfs=LEVEL_DBFS, cycles=CYCLES, tone_bin=TONE_BIN, phases=PHASES):
    """Mean behavioural SNDR of the loop with the given OTAs at rc_scale, over phases evenly spaced tone phases."""
    calls = phase_calls(loop, fs_hz, bw_hz, rc_scale, gbw_hz, dc_gain, level_dbfs, cycles, tone_bin, phases)
    return float(np.mean(parallel.processes(calls)))


def sndrs(cases, fs_hz, bw_hz, level_dbfs=LEVEL_DBFS, cycles=CYCLES, tone_bin=TONE_BIN, phases=PHASES):
    """sndr() of every (loop, rc_scale, gbw_hz, dc_gain) case, the tones of all cases run at once."""
    groups = [
        phase_calls(loop, fs_hz, bw_hz, rc_scale, gbw_hz, dc_gain, level_dbfs, cycles, tone_bin, phases)
        for loop, rc_scale, gbw_hz, dc_gain in cases
    ]
    found = iter(parallel.processes(call for group in groups for call in group))
    return [float(np.mean([next(found) for _ in group])) for group in groups]


def phase_calls(loop, fs_hz, bw_hz, rc_scale, gbw_hz, dc_gain, level_dbfs, cycles, tone_bin, phases):
    """One call of tone_sndr() for each of phases evenly spaced tone phases."""
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 1:
        raise ValueError(f"phases = {phases!r} must be a positive integer")
    return [
        partial(tone_sndr, loop, fs_hz, bw_hz, cycles, level_dbfs, tone_bin, phase, rc_scale, dc_gain, gbw_hz)
        for phase in np.arange(phases) * 2 * math.pi / phases
    ]


def tone_sndr(loop, fs_hz, bw_hz, cycles, level_dbfs, tone_bin, phase, rc_scale=1.0, dc_gain=None, gbw_hz=None):
    """Behavioural SNDR of one tone phase."""
    run = behave.tone(loop, fs_hz, cycles, level_dbfs, tone_bin, phase=phase, rc_scale=rc_scale, dc_gain=dc_gain, gbw_hz=gbw_hz)
    return fft.sndr(run.bits, fs_hz, bw_hz, tone_bin).sndr_db


def meter(fs_hz, bw_hz, **options):
    """measure(loop, rc_scale, gbw_hz, dc_gain), the SNDR of sndr() with the given run options."""
    def measure(loop, rc_scale, gbw_hz, dc_gain):
        return sndr(loop, fs_hz, bw_hz, rc_scale, gbw_hz, dc_gain, **options)
    return measure


def chosen_meter(fs_hz, bw_hz, measure, options):
    if measure is None:
        return meter(fs_hz, bw_hz, **options)
    if options:
        raise ValueError(f"run options {sorted(options)} go to sndr(), so they cannot come with a measure of your own")
    return measure


def positive(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} = {value!r} must be a number")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value!r} must be finite and above 0")
    return float(value)


def ascending(values, name):
    values = [positive(value, name) for value in values]
    if not values or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{name} = {values!r} must hold at least one value, in rising order")
    return values


def lowest_passing(grid, losses, loss_db):
    """Lowest grid value from which every higher value keeps the loss within loss_db at every rc_scale, or None.

    A lone passing point below a failing one is not taken, because the four-phase SNDR scatters by a few tenths of
    a dB from point to point.
    """
    passing = np.all(losses <= loss_db, axis=1)
    if not passing[-1]:
        return None
    index = len(grid) - 1
    while index > 0 and passing[index - 1]:
        index -= 1
    return grid[index]


def needs(loop, fs_hz, bw_hz, rc_scales, loss_db, gbw_grid_hz=GBW_GRID_HZ, gain_grid_db=GAIN_GRID_DB, measure=None, **options):
    """For each OTA alone, the others ideal, the lowest GBW and the lowest DC gain on the grids that cost at most loss_db.

    The loss is taken against the loop with ideal OTAs at the same rc_scale, at every rc_scale, on the loop as
    given (not mapped for the OTA). The GBW sweep keeps the DC gain ideal and the gain sweep keeps the GBW ideal.
    """
    measure = chosen_meter(fs_hz, bw_hz, measure, options)
    scales = [positive(scale, "rc_scale") for scale in rc_scales]
    if not scales:
        raise ValueError("rc_scales must hold at least one value")
    loss_db = positive(loss_db, "loss_db")
    gbw_grid = ascending(gbw_grid_hz, "gbw_grid_hz")
    gain_grid = ascending(gain_grid_db, "gain_grid_db")

    # ideal OTAs at each rc_scale
    ideal = np.array([measure(loop, scale, None, None) for scale in scales])

    # sweep each OTA with the others ideal
    found = []
    for index in range(loop.order):
        def alone(value):
            entries = [None] * loop.order
            entries[index] = value
            return entries

        print(f"ota: OTA{index + 1} alone over {len(gbw_grid)} GBW and {len(gain_grid)} DC gains", flush=True)
        gbw_loss = np.array([[measure(loop, scale, alone(gbw), None) for scale in scales] for gbw in gbw_grid])
        gain_loss = np.array([[measure(loop, scale, None, alone(10 ** (gain / 20))) for scale in scales] for gain in gain_grid])
        gbw_loss, gain_loss = ideal - gbw_loss, ideal - gain_loss
        gbw_need, gain_need = lowest_passing(gbw_grid, gbw_loss, loss_db), lowest_passing(gain_grid, gain_loss, loss_db)
        found.append(Need(index + 1, gbw_need, gain_need, gbw_loss, gain_loss))
    return tuple(found)


def spread(loop, fs_hz, bw_hz, rc_scales, gbw_low_hz, gbw_high_hz, dc_gain=None, measure=None, **options):
    """The loop mapped at the geometric middle of each OTA's GBW spread, and its SNDR at both ends at every rc_scale.

    gbw_low_hz and gbw_high_hz hold one GBW per OTA, the slowest and fastest over the corners, and every OTA is
    taken at the same end. The loss is against the given loop with ideal OTAs at the same rc_scale.
    """
    measure = chosen_meter(fs_hz, bw_hz, measure, options)
    scales = [positive(scale, "rc_scale") for scale in rc_scales]
    if not scales:
        raise ValueError("rc_scales must hold at least one value")
    if len(gbw_low_hz) != loop.order or len(gbw_high_hz) != loop.order:
        raise ValueError(f"gbw_low_hz and gbw_high_hz must hold one GBW per OTA, {loop.order} each")
    low = [positive(value, "gbw_low_hz") for value in gbw_low_hz]
    high = [positive(value, "gbw_high_hz") for value in gbw_high_hz]
    if any(slow > fast for slow, fast in zip(low, high)):
        raise ValueError(f"gbw_low_hz {low} must not lie above gbw_high_hz {high}")
    behave.per_integrator(dc_gain, loop.order, "dc_gain")

    # map at the middle of the spread
    middle = [math.sqrt(slow * fast) for slow, fast in zip(low, high)]
    mapped = compensate(loop, fs_hz, middle, dc_gain)
    print(f"ota: mapped at {', '.join(f'{value / 1e6:.1f}' for value in middle)} MHz, miss {mapped.mismatch:.1e}", flush=True)

    # both ends at every rc_scale
    rows = []
    for scale in scales:
        ideal = measure(loop, scale, None, None)
        for end, gbw in (("low", low), ("high", high)):
            value = measure(mapped, scale, gbw, dc_gain)
            rows.append(Spread(scale, end, tuple(gbw), value, ideal, ideal - value))
    return mapped, rows


def corner_entry(name, entry, fields):
    """A corner row of finite numbers above 0, as floats, checked for its length."""
    if not isinstance(entry, (tuple, list)) or len(entry) != fields:
        raise ValueError(f"corner {name!r} = {entry!r} must hold {fields} values")
    return [positive(value, f"corner {name!r} value") for value in entry]


def corners(loop, fs_hz, bw_hz, table, measure=None, **options):
    """SNDR of the loop at each corner of {corner: (rc_scale, gbw1_hz, gbw2_hz, dc_gain1, dc_gain2)}."""
    if loop.order != 2:
        raise ValueError(f"the corner table covers two OTAs, not {loop.order}")
    measure = chosen_meter(fs_hz, bw_hz, measure, options)
    if not table:
        raise ValueError("the corner table is empty")
    found = {}
    for name, entry in table.items():
        scale, gbw1, gbw2, gain1, gain2 = corner_entry(name, entry, 5)
        found[name] = measure(loop, scale, (gbw1, gbw2), (gain1, gain2))
        print(f"ota: {name} SNDR {found[name]:.2f} dB", flush=True)
    return found


def power_sum(sqnr_db, noise_db):
    """SNDR from a quantization SQNR and a thermal noise power relative to the tone, in dB."""
    return -10 * math.log10(10 ** (-sqnr_db / 10) + 10 ** (noise_db / 10))


def quarter_tail(loop, fs_hz, bw_hz, normal, quarter, noise_db, quarter_noise_db, measure=None, **options):
    """The OTA whose quarter tail costs most SNDR against the sound design, and the corner where it does.

    normal is {corner: (rc_scale, gbw1_hz, gbw2_hz, dc_gain1, dc_gain2)} and quarter is {corner: (gbw1_hz, gbw2_hz,
    dc_gain1, dc_gain2)} with each OTA's own tail at a quarter. noise_db is the in-band thermal noise power relative
    to a -6 dBFS tone, and quarter_noise_db the same with the first OTA's tail at a quarter. The second OTA's quarter
    tail is taken to leave the noise as it is. The faulty OTA takes its quarter values and the other OTA its normal
    ones. The table holds a Faulty row for every (OTA, corner). On equal costs the earlier corner, then the first OTA,
    is kept.
    """
    if loop.order != 2:
        raise ValueError(f"the quarter-tail prediction covers two OTAs, not {loop.order}")
    batched = measure is None
    measure = chosen_meter(fs_hz, bw_hz, measure, options)
    names = list(normal)
    if not names:
        raise ValueError("the corner table is empty")
    for label, other in (("quarter", quarter), ("noise_db", noise_db), ("quarter_noise_db", quarter_noise_db)):
        missing = [name for name in names if name not in other]
        extra = [name for name in other if name not in normal]
        if missing or extra:
            raise ValueError(f"{label} must name exactly the corners of the normal table, missing {missing}, extra {extra}")

    # check every value before the first run
    rows = {}
    for name in names:
        scale, gbw1, gbw2, gain1, gain2 = corner_entry(name, normal[name], 5)
        slow1, slow2, weak1, weak2 = corner_entry(name, quarter[name], 4)
        noise = [noise_db[name], quarter_noise_db[name]]
        for value in noise:
            number = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
            if not (number and -math.inf < value < 0):
                raise ValueError(f"corner {name!r}: the noise {value!r} must be a finite power in dB below the tone")
        cases = (
            (scale, (gbw1, gbw2), (gain1, gain2), noise[0]),
            (scale, (slow1, gbw2), (weak1, gain2), noise[1]),
            (scale, (gbw1, slow2), (gain1, weak2), noise[0]),
        )
        rows[name] = cases

    # measure every case, the tones of all of them at once with the default meter
    cases = [(loop, *case[:3]) for sound, *faulty in rows.values() for case in (sound, *faulty)]
    found = iter(sndrs(cases, fs_hz, bw_hz, **options) if batched else [measure(*case) for case in cases])

    # predict every faulty case
    table, worst = {}, None
    for name, (sound, *faulty) in rows.items():
        normal_db = power_sum(next(found), sound[3])
        for ota, case in enumerate(faulty, start=1):
            faulty_db = power_sum(next(found), case[3])
            table[ota, name] = Faulty(normal_db, faulty_db, normal_db - faulty_db)
            print(f"ota: {name} OTA{ota} quarter tail {faulty_db:.2f} dB against {normal_db:.2f} dB", flush=True)
            if worst is None or normal_db - faulty_db > worst[2]:
                worst = (ota, name, normal_db - faulty_db)
    return Fault(*worst, table)
