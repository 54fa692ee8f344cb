"""Loop reports and the loop command"""

import tomllib

import numpy as np
import pytest

from simdeltaclock import cli
from simdeltaclock.config import ROOT, SpecError, load_spec
from simdeltaclock.loop import report

CASES = tomllib.loads((ROOT / "tests" / "cases" / "loop_specs.toml").read_text())
DESIGN_SPEC = ROOT / "design" / "spec.toml"


def edited(tmp_path, case):
    """The design specification with the case's edits, each of which must apply."""
    text = DESIGN_SPEC.read_text()
    for old, new in case["edits"]:
        assert old in text, f"case '{case['name']}': '{old}' is not in {DESIGN_SPEC}"
        text = text.replace(old, new, 1)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def design():
    return report.build(load_spec(DESIGN_SPEC), DESIGN_SPEC)


def test_osr_and_default_loop(design):
    print(f"OSR = 32 MHz / (2 x 250 kHz) = 64, found {design.settings.osr:g}", flush=True)
    assert design.settings.osr == 64
    assert np.allclose(design.loops["filtering"].a, [1, 2]) and design.loops["filtering"].k0 == pytest.approx(0.875)


def test_rstf_is_one_minus_stf_at_every_frequency(design):
    frequency = np.geomspace(1e-6, 0.5, 3000)
    transfer, residue = report.responses(design, frequency)
    for key in transfer:
        print(f"  {key}: RSTF + STF - 1 at most {np.abs(residue[key] + transfer[key] - 1).max():.1e}", flush=True)
        assert np.array_equal(residue[key], 1 - transfer[key])


def test_rstf_attenuation_has_the_right_sign_and_value(design):
    # The DT filtering STF is z^-2, so |RSTF| at the band edge is |1 - exp(-j 4 pi BW / fs)| = 2 sin(pi / 64).
    # The CT filtering STF is exp(-j w) (sin(w/2) / (w/2))^2 with w = 2 pi BW / fs.
    edge = 2 * np.pi / 128
    dt_db = 20 * np.log10(2 * np.sin(np.pi / 64))
    ct_db = 20 * np.log10(abs(1 - np.exp(-1j * edge) * (np.sin(edge / 2) / (edge / 2)) ** 2))
    found_dt, found_ct = design.figures["filtering", "DT"], design.figures["filtering", "CT"]
    print(f"  filtering DT: {found_dt.rstf_db:.4f} dB against {dt_db:.4f} dB by hand", flush=True)
    print(f"  filtering CT: {found_ct.rstf_db:.4f} dB against {ct_db:.4f} dB by hand", flush=True)
    assert found_dt.rstf_db == pytest.approx(dt_db, abs=1e-6) and found_dt.rstf_db < 0
    assert found_ct.rstf_db == pytest.approx(ct_db, abs=1e-6) and found_ct.rstf_db < 0
    assert found_dt.rstf_frequency_hz == pytest.approx(250e3)

    # check that nothing is left of the unity DT STF, which is exactly 1
    print(f"  unity DT: {design.figures['unity', 'DT'].rstf_db:.1f} dB", flush=True)
    assert design.figures["unity", "DT"].rstf_db < report.SHOWN_FLOOR_DB


def test_rstf_gain_above_one_reads_positive():
    print("an STF of -1 in band leaves |RSTF| = 2, +6.02 dB", flush=True)
    frequency = np.array([0.001, 0.002, 0.003])
    largest, where = report.peak_between(frequency, 1 - np.array([-1.0, 0.9, 0.5]), 0.0, 0.0025)
    assert report.decibels(largest) == pytest.approx(20 * np.log10(2)) and where == 0.001


def test_filtering_stf_gains(design):
    for kind in ("DT", "CT"):
        figure = design.figures["filtering", kind]
        print(f"  filtering {kind}: DC gain {figure.dc_gain:.12f}, out of band {figure.oob_gain_db:.4f} dB", flush=True)
        assert figure.dc_gain == pytest.approx(1, abs=1e-12)

    # compare the pure delay of the DT STF with the CT STF, which falls below 0 dB past the band
    assert design.figures["filtering", "DT"].oob_flat and abs(design.figures["filtering", "DT"].oob_gain_db) < 1e-9
    assert design.figures["filtering", "CT"].oob_gain_db < 0
    assert design.figures["unity", "CT"].oob_gain_db > 10


@pytest.mark.parametrize("values, expected", [([0.2, 0.9, 0.4, 3.0], (0.9, 0.002)), ([0.2, 0.4, 0.9, 3.0], (0.9, 0.003))])
def test_peak_between_keeps_to_its_band_in_either_order(values, expected):
    print(f"peak of {values} between 0.0015 and 0.0035", flush=True)
    frequency = [0.001, 0.002, 0.003, 0.004]
    assert report.peak_between(frequency, values, 0.0015, 0.0035) == pytest.approx(expected)


@pytest.mark.parametrize("values, flat", [([1.0, 1.0, 1.0], True), ([1.0, 0.5, 1.0], False), ([0.5, 1.0, 1.0], False)])
def test_out_of_band_gain_and_flatness(values, flat):
    print(f"out-of-band |STF| {values}", flush=True)
    gain, where, found = report.out_of_band(np.array([0.1, 0.2, 0.3]), np.array(values), 0.05)
    assert gain == 1.0 and found is flat


def test_sqnr_prediction():
    # eq. (1.20) with N = 1, L = 2, OSR = 64: 6.02 + 1.76 + 50 log10(64) - 10 log10(pi^4 / 5) = 85.19 dB
    expected = 6.02 + 1.76 + 50 * np.log10(64) - 10 * np.log10(np.pi**4 / 5) - 6
    found = report.sqnr_formula(2, 1, 64)
    print(f"  eq. 1.20 at -6 dBFS: {found:.2f} dB against {expected:.2f} dB", flush=True)
    assert found == pytest.approx(expected) and found == pytest.approx(79.19, abs=0.01)


def test_table_of_the_design(design):
    text = report.table(design, "design/spec.toml")
    print(text, flush=True)
    for line in ("OSR                         64", "k0                          0.87500", "NTF                         1 - 2 z^-1 + z^-2"):
        assert line in text


@pytest.mark.parametrize("case", CASES["bad"], ids=[case["name"] for case in CASES["bad"]])
def test_bad_specification_names_its_field(tmp_path, capsys, case):
    print(f"{case['name']}: must name {case['field']}", flush=True)
    path = edited(tmp_path, case)
    with pytest.raises(SpecError, match=case["field"]):
        report.build(load_spec(path), path)

    # run the command, which must exit 2 with one line
    capsys.readouterr()
    assert cli.main(["loop", "--spec", str(path), "--out", str(tmp_path / "plots")]) == 2
    message = capsys.readouterr().err.strip()
    print(f"  {message}", flush=True)
    assert len(message.splitlines()) == 1 and case["field"] in message
    assert not (tmp_path / "plots").exists()


def test_missing_specification_fails(tmp_path, capsys):
    print("a specification that does not exist", flush=True)
    assert cli.main(["loop", "--spec", str(tmp_path / "none.toml")]) == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("case", CASES["good"], ids=[case["name"] for case in CASES["good"]])
def test_good_specification_runs(tmp_path, capsys, case):
    print(f"{case['name']}", flush=True)
    path = edited(tmp_path, case)
    assert cli.main(["loop", "--spec", str(path), "--out", str(tmp_path / "plots")]) == 0
    output = capsys.readouterr().out
    design = report.build(load_spec(path), path)
    with capsys.disabled():
        print(output, flush=True)
    assert design.settings.order == case["order"] and design.ntf.bound == case["bound"]
    assert f"bounded to {case['bound']:g}" in output
    for name in ("ntf", "stf", "rstf"):
        assert (tmp_path / "plots" / f"{name}.png").stat().st_size > 10000


def test_design_command_writes_the_plots(tmp_path, capsys):
    print("simdeltaclock loop on design/spec.toml", flush=True)
    assert cli.main(["loop", "--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "OSR                         64" in output
    for name in ("ntf", "stf", "rstf"):
        assert (tmp_path / f"{name}.png").stat().st_size > 10000
