"""Second OTA GBW over the corners"""

import math
import multiprocessing
import os
import time

# Pin the BLAS pools to one thread before numpy loads, because five workers share the machine.
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np

from simdeltaclock.bench import fft
from simdeltaclock.loop import behave, ct, ntf, ota
from simdeltaclock.sizing import scaling

FS_HZ = 32e6
BW_HZ = 250e3
LOOP = scaling.scale_states(ct.realize(ntf.synthesize(2, 64), 0.5), (10.2117, 28.01))

CYCLES = 32768
SETTLE = 512
LEVEL_DBFS = -6.0
TONE_BINS = (37, 51, 67, 83)
PHASES = 8
WORKERS = 5

LIMIT_DB = 1.0
RESOLVED = 3.0

GBW1_TT_HZ = 74e6
GBW2_GRID_HZ = (60e6, 80e6, 100e6, 125e6, 160e6, 200e6, 250e6)
UNMAPPED_GBW2_HZ = 125e6
DC_GAIN = (10 ** (44 / 20), 10 ** (56 / 20))

# RC ratio and GBW against tt, the same GBW factor for both OTAs
CORNERS = {
    "tt": (1.0, 1.0),
    "ss_hot": (0.822, 0.74),
    "ss_cold": (1.214, 1.22),
    "ff_hot": (1.232, 0.73),
    "ff_cold": (0.804, 1.38),
}


def measure(task):
    case, corner, place, loop, rc_scale, gbw_hz, dc_gain, tone_bin, phase = task
    try:
        run = behave.tone(
            loop, FS_HZ, CYCLES, LEVEL_DBFS, tone_bin, settle=SETTLE, phase=phase, rc_scale=rc_scale, dc_gain=dc_gain, gbw_hz=gbw_hz
        )
        return case, corner, place, fft.sndr(run.bits, FS_HZ, BW_HZ, tone_bin).sndr_db, None
    except (ValueError, ArithmeticError) as error:
        return case, corner, place, math.nan, str(error)


def corner_gbw(gbw2_hz, factor):
    return (GBW1_TT_HZ * factor, gbw2_hz * factor)


def cases():
    """(label, loop, OTAs at each corner or None for ideal, note) for every row, and the refused grid values."""
    factors = [factor for _, factor in CORNERS.values()]
    middle = math.sqrt(min(factors) * max(factors))
    rows = [("ideal", LOOP, None, "uncompensated loop, ideal OTAs")]
    refused = {}

    # map the loop at the middle of each OTA's spread
    for gbw2 in GBW2_GRID_HZ:
        label = f"{gbw2 / 1e6:.0f} MHz"
        centre = [GBW1_TT_HZ * middle, gbw2 * middle]
        try:
            mapped = ota.compensate(LOOP, FS_HZ, centre, DC_GAIN, rc_scale=1.0)
        except (ValueError, ArithmeticError) as error:
            refused[label] = str(error)
            print(f"{label}: compensate refused: {error}", flush=True)
            continue
        note = f"mapped at {centre[0] / 1e6:.1f} and {centre[1] / 1e6:.1f} MHz, miss {mapped.mismatch:.2e}"
        print(f"{label}: {note}", flush=True)
        rows.append((label, mapped, gbw2, note))

    # keep the ideal coefficients with real OTAs
    rows.append((f"{UNMAPPED_GBW2_HZ / 1e6:.0f} MHz unmapped", LOOP, UNMAPPED_GBW2_HZ, "uncompensated loop, corner OTAs"))
    return rows, refused


def tasks(rows):
    phases = np.arange(PHASES) * 2 * math.pi / PHASES
    for label, loop, gbw2, _ in rows:
        for corner, (rc_scale, factor) in CORNERS.items():
            gbw_hz = None if gbw2 is None else corner_gbw(gbw2, factor)
            dc_gain = None if gbw2 is None else DC_GAIN
            for row, tone_bin in enumerate(TONE_BINS):
                for column, phase in enumerate(phases):
                    yield label, corner, (row, column), loop, rc_scale, gbw_hz, dc_gain, tone_bin, float(phase)


def standard_error(values):
    values = np.ravel(values)
    return float(np.std(values, ddof=1) / math.sqrt(values.size))


def main():
    start = time.perf_counter()
    print(f"loop a = {LOOP.a}, k0 = {LOOP.k0:.5f}, c = {LOOP.c}", flush=True)
    print(f"{len(TONE_BINS)} bins {TONE_BINS} x {PHASES} phases, {CYCLES} cycles after {SETTLE}, {LEVEL_DBFS:g} dBFS", flush=True)
    rows, refused = cases()

    # run every case, corner, bin and phase
    work = list(tasks(rows))
    per_group = len(TONE_BINS) * PHASES
    sndr = {(label, corner): np.full((len(TONE_BINS), PHASES), math.nan) for label, *_ in rows for corner in CORNERS}
    errors = {}
    counts = dict.fromkeys(sndr, 0)
    print(f"{len(work)} runs on {WORKERS} workers", flush=True)
    with multiprocessing.Pool(WORKERS) as pool:
        for done, (label, corner, place, value, error) in enumerate(pool.imap_unordered(measure, work), start=1):
            sndr[label, corner][place] = value
            if error:
                errors.setdefault((label, corner), error)
            counts[label, corner] += 1
            if counts[label, corner] == per_group:
                values = sndr[label, corner]
                print(
                    f"  {label:<18}{corner:<9}{np.nanmean(values):7.2f} dB  ({done}/{len(work)} runs, "
                    f"{time.perf_counter() - start:.0f} s)",
                    flush=True,
                )

    # tabulate against the ideal loop at the same corner, paired by bin and phase
    print()
    print(f"{'OTA2 at tt':<18}{'corner':<9}{'RC':>6}{'GBW1':>7}{'GBW2':>7}{'SNDR':>8}{'s.e.':>6}{'loss':>7}{'s.e.':>6}  verdict")
    worst = {}
    for label, _, gbw2, note in rows:
        print(f"{label:<18}{note}")
        for corner, (rc_scale, factor) in CORNERS.items():
            values = sndr[label, corner]
            gbw = ("-", "-") if gbw2 is None else tuple(f"{value / 1e6:.1f}" for value in corner_gbw(gbw2, factor))
            cells = f"{'':<18}{corner:<9}{rc_scale:6.3f}{gbw[0]:>7}{gbw[1]:>7}"
            if (label, corner) in errors:
                failed = int(np.count_nonzero(np.isnan(values)))
                print(f"{cells}  {failed} of {values.size} runs failed: {errors[label, corner]}")
                worst[label] = (math.inf, math.nan, corner)
                continue
            cells += f"{values.mean():8.2f}{standard_error(values):6.2f}"
            if gbw2 is None:
                print(cells)
                continue
            difference = sndr["ideal", corner] - values
            loss, error = float(difference.mean()), standard_error(difference)
            verdict = "in scatter"
            if abs(loss) > RESOLVED * error:
                verdict = "resolved" if loss > 0 else "resolved gain"
            print(f"{cells}{loss:7.2f}{error:6.2f}  {verdict}")
            if label not in worst or loss > worst[label][0]:
                worst[label] = (loss, error, corner)
    for label, reason in refused.items():
        print(f"{label:<18}compensate refused: {reason}")

    # find the lowest grid value that holds every corner
    print()
    print(f"worst corner of each row (limit {LIMIT_DB:g} dB)")
    passing = []
    for gbw2 in GBW2_GRID_HZ:
        label = f"{gbw2 / 1e6:.0f} MHz"
        if label in refused:
            print(f"  {label:<18}refused")
            passing.append(False)
            continue
        loss, error, corner = worst[label]
        passing.append(loss < LIMIT_DB)
        margin = (LIMIT_DB - loss) / error
        print(f"  {label:<18}{corner:<9}{loss:6.2f} +- {error:.2f} dB, {abs(margin):.1f} s.e. {'below' if margin > 0 else 'above'} the limit")
    label = f"{UNMAPPED_GBW2_HZ / 1e6:.0f} MHz unmapped"
    loss, error, corner = worst[label]
    print(f"  {label:<18}{corner:<9}{loss:6.2f} +- {error:.2f} dB")
    lowest = next((gbw2 for gbw2, held in zip(GBW2_GRID_HZ, passing) if held), None)
    if lowest is None:
        print("no grid value keeps every corner below the limit")
    else:
        above = all(passing[GBW2_GRID_HZ.index(lowest):])
        print(f"lowest OTA2 GBW at tt with every corner below {LIMIT_DB:g} dB: {lowest / 1e6:.0f} MHz"
              + ("" if above else ", but a higher grid value fails"))
    print(f"wall time {time.perf_counter() - start:.0f} s", flush=True)


if __name__ == "__main__":
    main()
