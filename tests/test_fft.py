"""SNDR definition and the FFT post script"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import windows

from simdeltaclock.bench import fft
from simdeltaclock.loop import behave, ct, ntf

CASES = Path(__file__).resolve().parent / "cases"
FS = 32e6
BW = 250e3
POINTS = 32768
TONE_BIN = 51
FULL_SCALE_V = 0.6


def sine(amplitude, tone_bin, points=POINTS, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points + phase)


def write_wrdata(path, values):
    time = np.arange(len(values)) / FS
    path.write_text("".join(f" {t:.9e}  {v:.9e}\n" for t, v in zip(time, values)))
    return path


def test_dc_offset_is_reported_apart_from_the_sndr():
    print("-6 dBFS tone from the behavioural loop, with and without 4 mV of DC on a 0.6 V full scale", flush=True)
    loop = ct.realize(ntf.synthesize(2, 64), 0.5)
    bits = behave.tone(loop, FS, POINTS, -6.0, TONE_BIN).bits
    offset = 0.004 / FULL_SCALE_V
    clean = fft.sndr(bits - bits.mean(), FS, BW, TONE_BIN)
    shifted = fft.sndr(bits - bits.mean() + offset, FS, BW, TONE_BIN)
    print(f"  tone only {clean.sndr_db:.2f} dB, with DC {shifted.sndr_db:.2f} dB, offset {shifted.offset:.5f}", flush=True)
    assert abs(shifted.sndr_db - clean.sndr_db) < 0.3
    assert shifted.offset == pytest.approx(offset, abs=1e-9)
    assert (shifted.first_bin, shifted.last_bin, shifted.tone_bin) == (3, 256, TONE_BIN)


def test_tone_in_white_noise_matches_the_hand_calculation():
    # A = 0.5 is -6.02 dBFS with a power of 0.125. White noise of 1e-6 spreads over 16384 one-sided bins, and the
    # band holds bins 3 to 256 less the five signal bins, so 249 bins: 0.125 / (1e-6 x 249 / 16384) = 69.15 dB.
    print("tone of amplitude 0.5 in white noise of 1e-3 rms", flush=True)
    noise = np.random.default_rng(7).normal(0.0, 1e-3, POINTS)
    spectrum = fft.sndr(sine(0.5, TONE_BIN) + noise, FS, BW)
    expected = 10 * math.log10(0.125 / (1e-6 * 249 / (POINTS / 2)))
    print(f"  SNDR {spectrum.sndr_db:.2f} dB against {expected:.2f} dB, tone {spectrum.signal_dbfs:.3f} dBFS", flush=True)
    assert spectrum.tone_bin == TONE_BIN
    assert abs(spectrum.sndr_db - expected) < 1.0
    assert spectrum.signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_harmonics_count_as_noise():
    # The third harmonic at -40 dBc sits in band at bin 153, so the SNDR can be no better than 40 dB.
    print("tone with a third harmonic at -40 dBc", flush=True)
    noise = np.random.default_rng(8).normal(0.0, 1e-5, POINTS)
    record = sine(0.5, TONE_BIN) + sine(0.005, 3 * TONE_BIN) + noise
    spectrum = fft.sndr(record, FS, BW)
    print(f"  SNDR {spectrum.sndr_db:.2f} dB", flush=True)
    assert spectrum.sndr_db == pytest.approx(40.0, abs=0.3)


@pytest.mark.parametrize("distance", [3, -3, 4, -4])
def test_spur_beside_the_signal_bins_counts_as_noise(distance):
    # A Hann window spreads an on-bin spur over its own bin at 4/6 of its power and one bin each side at 1/6.
    # A spur 3 bins from the tone leaves 5/6 of its power outside the five signal bins, one 4 bins away all of it.
    print(f"tone with a spur at -40 dBc {distance:+d} bins away", flush=True)
    noise = np.random.default_rng(10).normal(0.0, 1e-6, POINTS)
    record = sine(0.5, TONE_BIN) + sine(0.005, TONE_BIN + distance) + noise
    spectrum = fft.sndr(record, FS, BW)
    expected = 40.0 - 10 * math.log10(5 / 6 if abs(distance) == 3 else 1.0)
    print(f"  SNDR {spectrum.sndr_db:.3f} dB, by hand {expected:.3f} dB", flush=True)
    assert spectrum.tone_bin == TONE_BIN
    assert spectrum.sndr_db == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("tone_bin", [51.5, 51.05, 50.98])
def test_tone_off_its_bin_fails(tone_bin):
    print(f"tone at bin {tone_bin}", flush=True)
    noise = np.random.default_rng(9).normal(0.0, 1e-3, POINTS)
    with pytest.raises(ValueError, match="off its bin") as error:
        fft.sndr(sine(0.5, tone_bin) + noise, FS, BW)
    print(f"  {error.value}", flush=True)


def test_tone_bin_that_is_not_the_tone_fails():
    print("tone at bin 51 measured as bin 53", flush=True)
    noise = np.random.default_rng(10).normal(0.0, 1e-3, POINTS)
    with pytest.raises(ValueError, match="not centred on bin 53"):
        fft.sndr(sine(0.5, TONE_BIN) + noise, FS, BW, tone_bin=53)


@pytest.mark.parametrize("points", [30000, 32767, 1])
def test_record_of_the_wrong_length_fails(points):
    print(f"record of {points} samples", flush=True)
    with pytest.raises(ValueError, match="power of two|too few"):
        fft.sndr(np.resize(sine(0.5, TONE_BIN), points), FS, BW)


@pytest.mark.parametrize("values", [[], [0.1, float("nan"), 0.2, 0.3], np.zeros((64, 2))])
def test_empty_or_not_finite_record_fails(values):
    print(f"record {np.asarray(values).shape}", flush=True)
    with pytest.raises(ValueError):
        fft.sndr(values, FS, BW)


def test_post_script_reads_a_wrdata_file(tmp_path, capsys):
    print("post script on a wrdata record in volts", flush=True)
    noise = np.random.default_rng(11).normal(0.0, 1e-3, POINTS)
    path = write_wrdata(tmp_path / "bits.txt", FULL_SCALE_V * (sine(0.5, TONE_BIN) + noise))
    code = fft.main([str(path), "--fs-hz", "32e6", "--bw-hz", "250e3", "--full-scale", str(FULL_SCALE_V)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed, flush=True)
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert code == 0
    assert float(figures["sndr_db"]) == pytest.approx(fft.sndr(sine(0.5, TONE_BIN) + noise, FS, BW).sndr_db, abs=1e-3)
    assert int(figures["tone_bin"]) == TONE_BIN and int(figures["last_bin"]) == 256


def test_one_value_per_line_reads_the_same(tmp_path):
    print("one value per line against wrdata", flush=True)
    values = sine(0.5, TONE_BIN, points=64)
    plain = tmp_path / "plain.txt"
    plain.write_text("".join(f"{v:.12e}\n" for v in values))
    assert np.allclose(fft.read_record(plain), values)
    assert np.allclose(fft.read_record(write_wrdata(tmp_path / "wr.txt", values)), values, atol=1e-9)


@pytest.mark.parametrize("name, content", [
    ("empty", ""),
    ("blank", "\n\n  \n"),
    ("header only", "time v(out)\n"),
    ("text", "this is not a record\nat all\n"),
    ("ragged", "0 1\n1e-9 -1\n2e-9\n"),
    ("time going back", "0 1\n2e-9 -1\n1e-9 1\n"),
    ("not finite", "1\nnan\n-1\n"),
])
def test_empty_or_garbled_file_fails(tmp_path, capsys, name, content):
    print(f"{name} record", flush=True)
    path = tmp_path / "record.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        fft.read_record(path)
    assert fft.main([str(path), "--fs-hz", "32e6", "--bw-hz", "250e3"]) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"  {error.strip()}", flush=True)
    assert error.startswith("error: ")


def test_garbled_case_and_missing_file_fail(tmp_path, capsys):
    print("tests/cases/garbled_record.txt and a file that is not there", flush=True)
    with pytest.raises(ValueError, match="line 4"):
        fft.read_record(CASES / "garbled_record.txt")
    assert fft.main([str(CASES / "garbled_record.txt"), "--fs-hz", "32e6", "--bw-hz", "250e3"]) == 1
    assert fft.main([str(tmp_path / "none.txt"), "--fs-hz", "32e6", "--bw-hz", "250e3"]) == 1
    with capsys.disabled():
        print("  " + capsys.readouterr().err.strip().replace("\n", "\n  "), flush=True)


@pytest.mark.parametrize("tone_bin, expected", [(51.3, 0.3), (50.7, -0.3)])
def test_bin_offset_of_a_tone_between_bins(tone_bin, expected):
    print(f"Hann-windowed tone at bin {tone_bin}, read around bin {TONE_BIN}", flush=True)
    magnitude = np.abs(np.fft.rfft(sine(0.5, tone_bin) * windows.hann(POINTS, sym=False)))
    found = fft.bin_offset(magnitude, TONE_BIN)
    print(f"  offset {found:+.4f} bin", flush=True)
    assert found == pytest.approx(expected, abs=1e-3)


def test_band_and_centring_messages_in_full():
    print("band at fs / 2, then a tone at bin 51 measured as bin 53", flush=True)
    with pytest.raises(ValueError) as band:
        fft.sndr(sine(0.5, TONE_BIN), FS, FS / 2)
    noise = np.random.default_rng(10).normal(0.0, 1e-3, POINTS)
    with pytest.raises(ValueError) as centring:
        fft.sndr(sine(0.5, TONE_BIN) + noise, FS, BW, tone_bin=53)
    print(f"  {band.value}\n  {centring.value}", flush=True)
    assert str(band.value) == "band 1.6e+07 Hz must lie between 0 and fs / 2 = 1.6e+07 Hz"
    assert str(centring.value) == "tone is not centred on bin 53: bin 51 is larger"


def test_repeated_time_fails_as_garbled(capsys):
    print("tests/cases/repeated_time_record.txt, whose third sample repeats the second's time", flush=True)
    with pytest.raises(ValueError, match="time column does not rise"):
        fft.read_record(CASES / "repeated_time_record.txt")
    assert fft.main([str(CASES / "repeated_time_record.txt"), "--fs-hz", "32e6", "--bw-hz", "250e3"]) == 1
    captured = capsys.readouterr()
    with capsys.disabled():
        print(captured.out + "  " + captured.err.strip(), flush=True)
