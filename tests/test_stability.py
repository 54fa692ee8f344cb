"""Loop stability check"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from simdeltaclock.bench import overload
from simdeltaclock.config import ROOT
from simdeltaclock.loop import behave, ct, ntf, stability

FS = 32e6
BW = 250e3
LOOP = ct.realize(ntf.synthesize(2, 64), 0.5)


def largest_pole(scale):
    return ntf.largest(ct.closed_loop_poles(LOOP._replace(k0=LOOP.k0 * scale)))


def show(verdict):
    print(f"  largest pole {verdict.largest_pole:.4f}, SQNR {verdict.sqnr_db:.2f} dB: {stability.summary(verdict)}", flush=True)


def test_design_is_stable():
    print("design loop as built", flush=True)
    assert stability.tone_bin(FS, BW) == 51
    verdict = stability.check(LOOP, FS, BW)
    show(verdict)
    assert verdict.stable and verdict.largest_pole < 1e-6 and verdict.sqnr_db > stability.SQNR_FLOOR_DB
    assert stability.summary(verdict).startswith("loop STABLE")


@pytest.mark.parametrize("radius, stable", [(0.99, True), (1.01, False)])
def test_pole_just_inside_passes_and_just_outside_fails(radius, stable):
    # A k0 larger than 0.875 moves the poles out from z = 0, past |z| = 1 near 1.29 k0.
    scale = brentq(lambda value: largest_pole(value) - radius, 1.2, 1.3, xtol=1e-12)
    print(f"k0 scaled by {scale:.5f} for a largest pole of {radius}", flush=True)
    verdict = stability.check(LOOP._replace(k0=LOOP.k0 * scale), FS, BW)
    show(verdict)
    assert verdict.largest_pole == pytest.approx(radius, abs=1e-6)
    assert verdict.stable is stable
    if not stable:
        assert verdict.reasons == (f"largest closed-loop pole {verdict.largest_pole:.4f} is outside the unit circle",)


def test_flipped_eld_sign_fails_on_the_poles_though_its_run_stays_bounded():
    print("k0 negated", flush=True)
    flipped = LOOP._replace(k0=-LOOP.k0)
    verdict = stability.check(flipped, FS, BW)
    show(verdict)
    assert not verdict.stable
    assert verdict.largest_pole == pytest.approx(1.67, abs=0.01)
    assert any("outside the unit circle" in reason for reason in verdict.reasons)
    assert stability.summary(verdict).startswith("loop UNSTABLE: largest closed-loop pole 1.67")

    # the run itself neither diverges nor sticks
    run = behave.tone(flipped, FS, stability.POINTS, stability.LEVEL_DBFS, stability.tone_bin(FS, BW))
    longest = overload.longest_runs(run.bits).max()
    print(f"  -6 dBFS run: largest states {np.round(run.peaks.max(axis=0), 2)}, longest run {longest} bits", flush=True)
    assert np.all(np.isfinite(run.peaks)) and run.peaks.max() < 50 and longest <= 32


@pytest.mark.parametrize("rc_scale", [0.81, 1.21])
def test_rc_corners_pass(rc_scale):
    print(f"RC scaled by {rc_scale}", flush=True)
    verdict = stability.check(LOOP, FS, BW, rc_scale=rc_scale)
    show(verdict)
    assert verdict.stable


def test_low_sqnr_alone_fails():
    # RC four times too large keeps every pole inside but leaves too little loop gain in band.
    print("RC scaled by 4", flush=True)
    verdict = stability.check(LOOP, FS, BW, rc_scale=4.0)
    show(verdict)
    assert verdict.largest_pole < 1 and not verdict.stable
    assert len(verdict.reasons) == 1 and "below the 60 dB floor" in verdict.reasons[0]
    assert stability.summary(verdict).startswith("loop UNSTABLE: SQNR")


def run_check(root):
    environment = dict(os.environ, PYTHONPATH=str(root))
    done = subprocess.run([sys.executable, "-m", "simdeltaclock", "loop", "--check"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=600)
    print("  " + (done.stdout + done.stderr).strip().replace("\n", "\n  "), flush=True)
    return done


def test_command_passes_on_the_design():
    print("simdeltaclock loop --check on the work tree", flush=True)
    done = run_check(ROOT)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1].startswith("loop STABLE: largest pole 0.0000")


def test_command_catches_the_planted_eld_sign_fault(tmp_path):
    print("simdeltaclock loop --check on a copy with tests/faults/eld_sign.patch", flush=True)
    copy = tmp_path / "project"
    for folder in ("simdeltaclock", "design"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / "eld_sign.patch")],
                             cwd=copy, capture_output=True, text=True)
    print(f"  {patched.stdout.strip()}", flush=True)
    assert patched.returncode == 0
    done = run_check(copy)
    assert done.returncode == 1
    assert "loop UNSTABLE: largest closed-loop pole 1.67" in done.stdout
