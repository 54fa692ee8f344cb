"""SNDR of a bit stream"""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.signal import windows

FIRST_BIN = 3
SIGNAL_SIDE = 2
LEAKAGE_SHARE = 0.01
SKIRT = 4096


class Spectrum(NamedTuple):
    sndr_db: float
    signal_dbfs: float
    offset: float
    tone_bin: int
    first_bin: int
    last_bin: int


def hann_shape(distance):
    """Amplitude of a Hann-windowed tone at distance bins from it, relative to an on-bin tone's centre bin."""
    distance = np.asarray(distance, dtype=float)
    near = np.isclose(np.abs(distance), 1.0)
    safe = np.where(near, 0.0, distance)
    return np.where(near, 0.5, np.sinc(safe) / (1 - safe**2))


def skirt_share(offset):
    """Power that a tone off its bin by offset puts beyond the five signal bins, relative to an on-bin tone's centre bin."""
    distance = np.concatenate([np.arange(-SKIRT, -SIGNAL_SIDE), np.arange(SIGNAL_SIDE + 1, SKIRT + 1)]) - offset
    return float(np.sum(hann_shape(distance) ** 2))


def bin_offset(magnitude, tone_bin):
    """Offset of a lone tone from tone_bin, in bins, from the three Hann bins around it (exact for |offset| < 1)."""
    below, centre, above = magnitude[tone_bin - 1 : tone_bin + 2]
    total = below + 2 * centre + above
    if total <= 0:
        return 0.0
    return float(2 * (above - below) / total)


def sndr(samples, fs_hz, bw_hz, tone_bin=None):
    """SNDR of a coherent record, with the mean removed, a Hann window and the band from bin 3 to BW."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise ValueError(f"record must be a non-empty list of samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"record holds {np.count_nonzero(~np.isfinite(record))} samples that are not finite")
    count = record.size
    if count & (count - 1):
        raise ValueError(f"record has {count} samples, which is not a power of two")
    if not 0 < bw_hz < fs_hz / 2:
        raise ValueError(f"band {bw_hz:g} Hz must lie between 0 and fs / 2 = {fs_hz / 2:g} Hz")
    last_bin = math.floor(bw_hz / fs_hz * count)
    if last_bin < FIRST_BIN + 2 * SIGNAL_SIDE + 1:
        raise ValueError(f"record of {count} samples puts only bins {FIRST_BIN} to {last_bin} in band, too few for a tone and its noise")

    # window the record less its mean
    offset = float(record.mean())
    window = windows.hann(count, sym=False)
    transform = np.fft.rfft((record - offset) * window)
    power = 2 * np.abs(transform) ** 2 / (count * np.sum(window**2))

    # find the tone
    band = np.arange(FIRST_BIN, last_bin + 1)
    if tone_bin is None:
        tone_bin = int(band[np.argmax(power[band])])
    tone_bin = int(tone_bin)
    if not FIRST_BIN + SIGNAL_SIDE <= tone_bin <= last_bin:
        raise ValueError(f"tone bin {tone_bin} is outside bins {FIRST_BIN + SIGNAL_SIDE} to {last_bin}")
    signal_bins = np.arange(tone_bin - SIGNAL_SIDE, tone_bin + SIGNAL_SIDE + 1)
    signal = float(power[signal_bins].sum())
    noise_bins = band[(band < signal_bins[0]) | (band > signal_bins[-1])]
    noise = float(power[noise_bins].sum())
    if signal <= 0:
        raise ValueError(f"record has no power at the tone bin {tone_bin}")
    if noise <= 0:
        raise ValueError("record has no power in its noise bins, so its SNDR is undefined")
    if int(np.argmax(power[signal_bins])) != SIGNAL_SIDE:
        raise ValueError(f"tone is not centred on bin {tone_bin}: bin {int(signal_bins[np.argmax(power[signal_bins])])} is larger")

    # refuse a tone whose Hann skirt would pass for noise
    offset_bins = bin_offset(np.abs(transform), tone_bin)
    leakage = float(power[tone_bin] / hann_shape(offset_bins) ** 2 * skirt_share(offset_bins))
    if leakage > LEAKAGE_SHARE * noise:
        raise ValueError(
            f"tone at bin {tone_bin} is {offset_bins:+.3f} bin off its bin, so {leakage / signal:.1e} of its power leaks out of "
            f"the five signal bins, {leakage / noise:.0%} of the in-band noise; choose a coherent tone (cycles x tone bin / points)"
        )

    return Spectrum(
        sndr_db=10 * math.log10(signal / noise),
        signal_dbfs=10 * math.log10(signal / 0.5),
        offset=offset,
        tone_bin=tone_bin,
        first_bin=FIRST_BIN,
        last_bin=last_bin,
    )


def read_record(path):
    """Values of a wrdata file (time and value columns, the first value column is taken) or of one value per line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    rows = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not rows:
        raise ValueError(f"{path}: empty record")

    # skip one header line of vector names
    def parsed(fields):
        try:
            return [float(field) for field in fields]
        except ValueError:
            return None

    if parsed(rows[0][1]) is None and all(parsed([field]) is None for field in rows[0][1]):
        rows = rows[1:]
        if not rows:
            raise ValueError(f"{path}: header without samples")

    # read every line with the same number of columns
    width = len(rows[0][1])
    values = np.zeros((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        row = parsed(fields)
        if row is None or len(row) != width:
            raise ValueError(f"{path}, line {number}: expected {width} numbers, got {' '.join(fields)[:60]!r}")
        values[index] = row
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: record holds values that are not finite")
    if width == 1:
        return values[:, 0]
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError(f"{path}: time column does not rise on every line")
    return values[:, 1]


def figures(spectrum):
    """The spectrum's figures as 'name = value' lines."""
    return "\n".join((
        f"sndr_db = {spectrum.sndr_db:.3f}",
        f"signal_dbfs = {spectrum.signal_dbfs:.3f}",
        f"offset = {spectrum.offset:.6g}",
        f"tone_bin = {spectrum.tone_bin}",
        f"first_bin = {spectrum.first_bin}",
        f"last_bin = {spectrum.last_bin}",
    ))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m simdeltaclock.bench.fft", description="SNDR of a record of the modulator output")
    parser.add_argument("record", help="wrdata file or one value per line")
    parser.add_argument("--fs-hz", type=float, help="sample rate, fs_hz of design/spec.toml by default")
    parser.add_argument("--bw-hz", type=float, help="band edge, bw_hz of design/spec.toml by default")
    parser.add_argument("--tone-bin", type=int, help="bin of the tone, the largest in band by default")
    parser.add_argument("--full-scale", type=float, default=1.0, help="amplitude of a 0 dBFS sine in the record's units")
    args = parser.parse_args(argv)

    try:
        fs_hz, bw_hz = args.fs_hz, args.bw_hz
        if fs_hz is None or bw_hz is None:
            from simdeltaclock.config import load_spec

            modulator = load_spec()["modulator"]
            fs_hz = modulator["fs_hz"] if fs_hz is None else fs_hz
            bw_hz = modulator["bw_hz"] if bw_hz is None else bw_hz
        if not args.full_scale > 0:
            raise ValueError(f"full scale {args.full_scale:g} must be above 0")
        spectrum = sndr(read_record(args.record) / args.full_scale, fs_hz, bw_hz, args.tone_bin)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    print(figures(spectrum), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
