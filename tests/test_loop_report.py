"""Loop reports and the loop command"""

import ast
import tomllib
from pathlib import Path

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

    # check the scaled section: five corners, the deciding corner at 70 % and a pulse response unchanged
    section = output[output.index("Scaled loop"):]
    with capsys.disabled():
        print(section, flush=True)
    rows = [line.split() for line in section.splitlines() if line.split()[:1] in (["tt"], ["ss_hot"], ["ss_cold"], ["ff_hot"], ["ff_cold"])]
    assert len(rows) == 5
    for index in (1, 2):
        deciding = next(line for line in section.splitlines() if line.strip().startswith(f"integrator {index}: scale"))
        corner = deciding.split()[-1]
        # each integrator has its range, swing and share columns after the corner and its RC
        share = float(next(row for row in rows if row[0] == corner)[1 + 3 * index])
        print(f"  integrator {index}: set by {corner} at {share} %", flush=True)
        assert share == pytest.approx(70.0, abs=0.05)
        assert all(float(row[1 + 3 * index]) <= 70.05 for row in rows)
    assert "RC values of the scaled loop" in section


def test_unstable_scaling_prints_its_reason(tmp_path, capsys, monkeypatch):
    from simdeltaclock.sizing import scaling, size

    with capsys.disabled():
        print("simdeltaclock loop with a scaling that runs away", flush=True)

    def unstable(spec, path):
        raise scaling.Unstable("integrator 2 runs away at ff_cold")

    monkeypatch.setattr(size, "loop_scaling", unstable)
    assert cli.main(["loop", "--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "\n\nScaled loop: none, integrator 2 runs away at ff_cold\n  wrote " in output
    assert "RC values of the scaled loop" not in output


def test_loop_layer_imports_nothing_of_the_sizing():
    print("imports of every module under simdeltaclock/loop, inside functions too", flush=True)
    found = []
    for path in sorted((ROOT / "simdeltaclock" / "loop").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                # resolve a relative import against simdeltaclock.loop
                base = ["simdeltaclock", "loop"][: 3 - node.level] if node.level else []
                module = ".".join(base + ([node.module] if node.module else []))
                names = [module] + [f"{module}.{alias.name}" for alias in node.names]
            else:
                continue
            found += [f"{path.name}: {name}" for name in names if name.startswith("simdeltaclock.sizing")]
    print(f"  {found or 'none'}", flush=True)
    assert found == []


def test_sqnr_of_the_linear_model_by_hand(design):
    # |NTF|^2 = 16 sin^4(pi f), whose integral up to fb = 1/128 is 16 (3 fb / 8 - sin(2 pi fb) / (4 pi) + sin(4 pi fb) / (32 pi)).
    # Levels of +-1 give a step of 2, so the noise is 4 / 12 x 2 x that integral = 6.046e-9 against 10^-0.6 / 2 = 0.1256.
    fb = 1 / 128
    integral = 16 * (3 * fb / 8 - np.sin(2 * np.pi * fb) / (4 * np.pi) + np.sin(4 * np.pi * fb) / (32 * np.pi))
    expected = 10 * np.log10(10 ** (-6 / 10) / 2 / (4 / 12 * 2 * integral))
    found = report.sqnr_ntf(design.ntf, 1)
    print(f"  |NTF| SQNR at -6 dBFS: {found:.4f} dB against {expected:.4f} dB by hand", flush=True)
    assert found == pytest.approx(expected, abs=1e-3)
    assert found == pytest.approx(73.175, abs=1e-3)


def test_unity_stf_dc_gain(design):
    for kind in ("DT", "CT"):
        figure = design.figures["unity", kind]
        print(f"  unity {kind}: DC gain {figure.dc_gain:.12f}", flush=True)
        assert figure.dc_gain == pytest.approx(1, abs=1e-9)


def test_table_rows_in_full(design):
    # The DAC path of integrator 2 has a2 = 2, so RC = 1 / (2 x 32 MHz) = 15.625 ns and R = 100 kOhm / 2
    # on C2 = 1 / (32 MHz x 100 kOhm) = 312.5 fF.
    sections = {}
    for block in report.table(design, "design/spec.toml").split("\n\n"):
        title, *rows = block.splitlines()
        sections[title] = rows
    second = "  2              2.00000   2.00000   0.00000   1.00000   0.00000"
    comparator = "  comparator               1.00000   0.00000"
    expected = {
        "DT prototype, CIFB": [second, comparator],
        "CT loop, NRZ DAC from 0.5 Ts to 1.5 Ts, coefficients in units of fs": [second, comparator],
        "RC values, filtering STF, R = 100 kOhm on the first path into each integrator": [
            "  2           DAC                        2.00000      15.625      50.000      312.50",
        ],
    }
    for title, lines in expected.items():
        print(f"  {title}", flush=True)
        for line in lines:
            print(f"  {line}", flush=True)
            assert line in sections[title]


def test_each_plot_shows_its_own_response(design, tmp_path, monkeypatch):
    from matplotlib.figure import Figure

    print("titles and legends of the three saved plots", flush=True)
    shown = {}
    save = Figure.savefig

    # record each figure as it is saved
    def spy(figure, path, *args, **options):
        axes = figure.axes[0]
        shown[Path(path).name] = (axes.get_title(), [text.get_text() for text in axes.get_legend().get_texts()])
        return save(figure, path, *args, **options)

    monkeypatch.setattr(Figure, "savefig", spy)
    report.plots(design, tmp_path)
    suffix = ", order 2, OSR 64, ELD 0.5 Ts"
    curves = ["unity, DT", "unity, CT", "filtering, DT", "filtering, CT"]
    expected = {
        "ntf.png": (f"|NTF|{suffix}", ["NTF", "BW"]),
        "stf.png": (f"|STF|{suffix}", [*curves, "BW"]),
        "rstf.png": (f"|RSTF|{suffix}", ["unity, DT (below the axis)", *curves[1:], "BW"]),
    }
    for name, (title, legend) in shown.items():
        print(f"  {name}: {title}, {legend}", flush=True)
    assert shown == expected
