"""Loop stability check"""

from pathlib import Path
from typing import NamedTuple

from simdeltaclock.bench import fft
from simdeltaclock.config import ROOT, load_spec
from simdeltaclock.loop import behave, ct, ntf, report

POLE_LIMIT = 1.0
LEVEL_DBFS = -6.0
POINTS = 32768

# The design gives about 70 dB at -6 dBFS on 32768 points (68.5 to 70.7 dB over four phases of the tone, 68.9 dB
# at the RC corner 0.81). A 60 dB floor leaves room for that spread, and the flipped ELD sign still falls below it
# with 54.8 dB.
SQNR_FLOOR_DB = 60.0


class Verdict(NamedTuple):
    stable: bool
    largest_pole: float
    sqnr_db: float
    reasons: tuple


def tone_bin(fs_hz, bw_hz):
    """Odd bin nearest a fifth of the band (bin 51 at the design)."""
    return int(round(bw_hz / fs_hz * POINTS / 5)) | 1


def check(loop, fs_hz, bw_hz, rc_scale=1.0):
    """Closed-loop poles of the linearised loop as built and the behavioural SQNR at -6 dBFS, with the reasons for a failure."""
    reasons = []

    # check the poles of the loop as built
    largest = ntf.largest(ct.closed_loop_poles(behave.scaled(loop, rc_scale)))
    if not largest < POLE_LIMIT:
        reasons.append(f"largest closed-loop pole {largest:.4f} is outside the unit circle")

    # run the behavioural loop at -6 dBFS
    run = behave.tone(loop, fs_hz, POINTS, LEVEL_DBFS, tone_bin(fs_hz, bw_hz), rc_scale=rc_scale)
    try:
        sqnr = fft.sndr(run.bits, fs_hz, bw_hz, tone_bin(fs_hz, bw_hz)).sndr_db
    except ValueError as error:
        sqnr = float("nan")
        reasons.append(f"no SQNR from the behavioural run ({error})")
    else:
        if not sqnr > SQNR_FLOOR_DB:
            reasons.append(f"SQNR {sqnr:.1f} dB at {LEVEL_DBFS:g} dBFS is below the {SQNR_FLOOR_DB:g} dB floor")
    return Verdict(not reasons, float(largest), float(sqnr), tuple(reasons))


def summary(verdict):
    if verdict.stable:
        return f"loop STABLE: largest pole {verdict.largest_pole:.4f}, SQNR {verdict.sqnr_db:.1f} dB at {LEVEL_DBFS:g} dBFS"
    return "loop UNSTABLE: " + "; ".join(verdict.reasons)


def main(args):
    path = Path(args.spec) if args.spec else ROOT / "design" / "spec.toml"
    design = report.build(load_spec(path), path)
    loop = design.loops[design.settings.stf]
    print(f"Stability of {report.shown(path)}, {design.settings.stf} STF, ELD {loop.eld:g} Ts, k0 {loop.k0:.5f}", flush=True)

    verdict = check(loop, design.settings.fs_hz, design.settings.bw_hz)
    print(f"  largest closed-loop pole    {verdict.largest_pole:.4f}, limit {POLE_LIMIT:g}", flush=True)
    print(f"  behavioural SQNR            {verdict.sqnr_db:.1f} dB at {LEVEL_DBFS:g} dBFS on {POINTS} points, floor {SQNR_FLOOR_DB:g} dB")
    print(summary(verdict), flush=True)
    return 0 if verdict.stable else 1
