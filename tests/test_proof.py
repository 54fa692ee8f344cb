"""OTA predictions against ngspice"""

import math
import shutil
import time
import tomllib
from pathlib import Path

import pytest

from simdeltaclock import netlist, spice
from simdeltaclock.sizing import ota, proof

CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "ota_stand_in.spice"
TABLE = tomllib.loads((CASES / "proof_ota.toml").read_text())["ota1"]


def point(corner, gbw_hz):
    return ota.Point._make([corner] + [1.0] * (len(ota.Point._fields) - 1))._replace(gbw_hz=gbw_hz)


@pytest.mark.parametrize("tolerance, measured", [(proof.GM_TOLERANCE, 170e-6), (proof.GBW_TOLERANCE, 75e6)])
def test_relative_tolerance_edges(tolerance, measured):
    print(f"ratios 0.001 inside and past {tolerance:.0%}, high and low", flush=True)
    for ratio, holds in (
        (1 + tolerance + 0.001, False),
        (1 - tolerance - 0.001, False),
        (1 + tolerance - 0.001, True),
        (1 - tolerance + 0.001, True),
    ):
        record = proof.agree("case", ratio * measured, measured, tolerance, "relative")
        print(f"  ratio {ratio:.3f}: error {record.error:+.4f}, holds {record.holds}", flush=True)
        assert record.holds is holds
        assert record.error == pytest.approx(ratio - 1, abs=1e-12)


def test_db_tolerance_edges():
    measured = 26.5e-9
    print("densities 1.51 and 1.49 dB above and below the measured one", flush=True)
    for step_db, holds in ((1.51, False), (-1.51, False), (1.49, True), (-1.49, True)):
        record = proof.agree("case", measured * 10 ** (step_db / 20), measured, proof.NOISE_TOLERANCE_DB, "db")
        print(f"  {step_db:+.2f} dB: error {record.error:+.4f} dB, holds {record.holds}", flush=True)
        assert record.holds is holds
        assert record.error == pytest.approx(step_db, abs=1e-9)


def test_missing_and_garbled_values_fail():
    print("zero, negative, NaN, infinite, missing and text values on either side", flush=True)
    for value in (0.0, -1e-6, math.nan, math.inf, None, "1e-6", True):
        for kind in proof.KINDS:
            with pytest.raises(proof.ProofError, match="predicted value"):
                proof.agree("case", value, 1e-6, 0.1, kind)
            with pytest.raises(proof.ProofError, match="measured value"):
                proof.agree("case", 1e-6, value, 0.1, kind)
    with pytest.raises(proof.ProofError, match="tolerance value"):
        proof.agree("case", 1e-6, 1e-6, 0.0, "relative")
    with pytest.raises(proof.ProofError, match="unknown kind"):
        proof.agree("case", 1e-6, 1e-6, 0.1, "percent")


def test_verdict_and_worst_in_both_orders():
    near = proof.agree("near", 1.02, 1.0, 0.1, "relative")
    far = proof.agree("far", 1.08, 1.0, 0.1, "relative")
    low = proof.agree("low", 1.0, 1.3, 1.5, "db")
    print("worst record with the two unequal errors in both orders", flush=True)
    for records in ((near, far), (far, near)):
        verdict = proof.check(records)
        assert verdict.holds and verdict.misses == [] and verdict.worst is far

    print("a miss in decibels makes the verdict fail", flush=True)
    for records in ((near, low), (low, near)):
        verdict = proof.check(records)
        print(f"  misses {[record.name for record in verdict.misses]}, worst {verdict.worst.name}", flush=True)
        assert not verdict.holds and verdict.misses == [low] and verdict.worst is low

    print("no records and a record of another type fail", flush=True)
    with pytest.raises(proof.ProofError, match="no comparison"):
        proof.check([])
    with pytest.raises(proof.ProofError, match="not a comparison"):
        proof.check([near, (1.0, 1.0)])


def test_slowest_corner_in_both_orders():
    print("least GBW of two unequal corners in both orders", flush=True)
    slow, fast = point("ss_hot", 50e6), point("ff_cold", 97e6)
    assert proof.slowest([slow, fast]).corner == "ss_hot"
    assert proof.slowest([fast, slow]).corner == "ss_hot"

    print("no corners and a NaN GBW fail", flush=True)
    with pytest.raises(proof.ProofError, match="no predicted corner"):
        proof.slowest([])
    with pytest.raises(proof.ProofError, match="not a positive number"):
        proof.slowest([slow, point("tt", math.nan)])


def test_table_reader_against_hand_values():
    print("devices and Miller capacitor of the hand-drawn table", flush=True)
    devices = proof.devices_from_table(TABLE)
    assert set(devices) == set(ota.INSTANCES)
    assert devices["pair"] == ota.Device(8.0, 2.0, 1)
    assert devices["second"] == ota.Device(5.0, 0.5, 8)
    assert devices["load"].finger_um == pytest.approx(11.5 / 3)
    assert devices["load"].w == pytest.approx(11.5)

    # 14 x 14 um at 1.5 fF/um2 and 0.04 fF/um of perimeter
    assert proof.miller_capacitance(TABLE) == pytest.approx(196 * 1.5e-15 + 56 * 0.04e-15, rel=1e-12, abs=0)


def test_garbled_tables_fail():
    def changed(key, **fields):
        return {**TABLE, key: {**TABLE[key], **fields}}

    cases = {
        "no tail": ({name: value for name, value in TABLE.items() if name != "tail"}, "no device 'tail'"),
        "zero fingers": (changed("sink", ng=0), "whole number of fingers"),
        "half a finger": (changed("sink", ng=2.5), "whole number of fingers"),
        "negative width": (changed("load", w=-11.5), "not positive numbers"),
        "text length": (changed("load", l="4.0"), "not positive numbers"),
        "one unit a side": (changed("pair", units=1), "1 units a side"),
    }
    for name, (table, message) in cases.items():
        print(f"  {name}", flush=True)
        with pytest.raises(proof.ProofError, match=message):
            proof.devices_from_table(table)

    print("  rectangular and missing Miller capacitor", flush=True)
    with pytest.raises(proof.ProofError, match="not square"):
        proof.miller_capacitance(changed("miller", l=12.0))
    with pytest.raises(proof.ProofError, match="no positive w and l"):
        proof.miller_capacitance({name: value for name, value in TABLE.items() if name != "miller"})


def test_pair_gm_fails_without_the_pair(tmp_path):
    print("read the pair's gm from a stand-in OTA that has no transistors", flush=True)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(STAND_IN, tmp_path / "netlist" / "ota1.spice")
    (tmp_path / "benches" / "ota1.sp").write_text(netlist.render("benches", "ota1"))
    with pytest.raises(spice.SimulationError, match="xm1a") as error:
        proof.pair_gm(tmp_path / "benches" / "ota1.sp", tmp_path / "op", spice.corner_header("tt"))
    print(f"  {str(error.value).splitlines()[1].strip()}", flush=True)


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    print("predict and measure both OTAs at tt and at each one's slowest corner", flush=True)
    start = time.monotonic()
    found = proof.compare(folder=tmp_path_factory.mktemp("proof"))
    print(f"  {time.monotonic() - start:.1f} s", flush=True)
    for row in found:
        record = row.agreement
        unit = "dB" if record.kind == "db" else ""
        print(
            f"  {row.cell} {row.corner:<8}{row.figure:<6}{record.predicted:12.4g}{record.measured:12.4g}"
            f"  {record.error:+.4f} {unit:<2} limit {record.tolerance:g}{'' if row.held else ', reported only'}",
            flush=True,
        )
    return found


def test_real_corners_are_tt_and_the_slowest(rows):
    for cell in ("ota1", "ota2"):
        corners = list(dict.fromkeys(row.corner for row in rows if row.cell == cell))
        print(f"  {cell} measured at {', '.join(corners)}", flush=True)
        assert corners[0] == "tt" and len(corners) in (1, 2)
        assert {row.figure for row in rows if row.cell == cell} == {"gm1", "gbw", "noise"}


@pytest.mark.parametrize("figure", ["gm1", "gbw", "noise"])
def test_real_predictions_hold(rows, figure):
    chosen = [row.agreement for row in rows if row.figure == figure and row.held]
    assert chosen, f"no held {figure} row"
    verdict = proof.check(chosen)
    print(f"  {figure}: worst {verdict.worst.name} at {verdict.worst.share:.0%} of its limit", flush=True)
    assert verdict.holds, "misses: " + "; ".join(
        f"{record.name} predicted {record.predicted:.4g}, measured {record.measured:.4g}, error {record.error:+.4f}"
        for record in verdict.misses
    )


# the SNDR proof's reader and limit

def signoff_folder(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text("{}")
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return tmp_path


def test_signed_off_sndr_is_read_at_its_corner(tmp_path):
    print("the sndr figure at tt among the rows of a sign-off run", flush=True)
    folder = signoff_folder(tmp_path, ["peak_sndr,ss_hot,61.0,dB,schematic", "peak_sndr,tt,66.5,dB,schematic", "current,tt,360,uA,schematic"])
    assert proof.signed_off_sndr(folder) == pytest.approx(66.5)


@pytest.mark.parametrize("lines", [[], ["peak_sndr,tt,66.5,dB,schematic", "peak_sndr,tt,60.1,dB,schematic"], ["peak_sndr,tt,high,dB,schematic"],
                                   ["peak_sndr,tt,nan,dB,schematic"]])
def test_missing_or_garbled_sndr_figure_fails(tmp_path, lines):
    print(f"a sign-off run whose values hold {lines}", flush=True)
    with pytest.raises(proof.ProofError):
        proof.signed_off_sndr(signoff_folder(tmp_path, lines))


def sndr_log(folder, corner, text):
    path = folder / "spec" / "sndr" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder


def test_corner_log_stands_in_when_the_row_kept_no_value(tmp_path):
    print("a sign-off run whose peak_sndr row kept no value, with the figure in the tt log", flush=True)
    folder = signoff_folder(tmp_path, ["peak_sndr_fault,ff_hot,70.4,dB,schematic"])
    sndr_log(folder, "tt", "sndr: run 1 at the bench setting\ncurrent_ua = 363.9\nsndr_db = 66.768\nsignal_dbfs = -5.9\n")
    assert proof.signed_off_sndr(folder) == pytest.approx(66.768, abs=1e-9)
    sndr_log(folder, "ss_hot", "sndr_db = 62.985\n")
    assert proof.signed_off_sndr(folder, "ss_hot") == pytest.approx(62.985, abs=1e-9)


@pytest.mark.parametrize("text", [None, "error: both runs stopped\n", "sndr_db = 66.7\nsndr_db = 61.0\n", "sndr_db = high\n",
                                  "sndr_db = nan\n"])
def test_missing_or_garbled_corner_log_fails(tmp_path, text):
    print(f"a row without values and a tt log of {text!r}", flush=True)
    folder = signoff_folder(tmp_path, [])
    if text is not None:
        sndr_log(folder, "tt", text)
    with pytest.raises(proof.ProofError):
        proof.signed_off_sndr(folder)


def test_sign_off_run_without_its_report_fails(tmp_path):
    print("values of a sign-off run without report.json", flush=True)
    folder = signoff_folder(tmp_path, ["peak_sndr,tt,66.5,dB,schematic"])
    (folder / "report.json").unlink()
    with pytest.raises(proof.ProofError):
        proof.signed_off_sndr(folder)


@pytest.mark.parametrize("predicted, measured, holds", [(69.0, 66.0, True), (69.1, 66.0, False), (63.0, 66.0, True), (62.9, 66.0, False)])
def test_sndr_limit_in_both_directions(predicted, measured, holds):
    print(f"predicted {predicted} dB against {measured} dB and the 3 dB limit", flush=True)
    assert proof.sndr_agreement(predicted, measured).holds is holds


def test_listed_miss_is_found(tmp_path):
    print("the SNDR miss among the rows of a pending list", flush=True)
    path = tmp_path / "pending"
    path.write_text("# open items\nproof:modulator   the SNDR misses\nmiss:proof_sndr_tt   3.8 dB apart at tt\n")
    assert proof.listed_miss(path) == "3.8 dB apart at tt"
    path.write_text("# open items\nmiss:proof_sndr_ttx   another row\n")
    assert proof.listed_miss(path) is None
    with pytest.raises(proof.ProofError):
        proof.listed_miss(tmp_path / "missing")
