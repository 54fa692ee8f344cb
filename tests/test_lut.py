"""gm/ID tables"""

import argparse
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from simdeltaclock import parallel, spice
from simdeltaclock.config import SpecError
from simdeltaclock.sizing import lut

CASES = Path(__file__).resolve().parent / "cases"
NOKIT = CASES / "lut_nokit_spec.toml"
WIDTH_UM = 10.0


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    print(f"build four tables into {folder}", flush=True)

    # build the three sets at once, each table in its own run folder
    parallel.threads([
        lambda: lut.build(folder, jobs=2, processes=("tt",), temps=(27,)),
        lambda: lut.build(folder, jobs=2, devices=("nmos",), processes=("ss",), temps=(125,)),
        lambda: lut.build(folder, jobs=2, devices=("pmos",), processes=("ff",), temps=(-40,)),
    ])
    return folder


def operating_point(device, process, temp, length, vgs, vds, vsb, folder):
    """id, gm and cgg from .op and .ac, sid and sfl from .noise, of the 10 um device."""
    header = spice.process_header(process, temp) + f".param vgs={vgs} vds={vds} vsb={vsb} length={length}u\n"
    figures = spice.run(
        CASES / f"lut_{device}.sp", folder, header, expect=["id", "gm", "cgg", "noise_1hz", "noise_1mhz"]
    ).figures

    # Split the drain noise at 1 Hz and 1 MHz into its flicker (1/f) and white parts. The
    # noise of the 4 um PMOS at ff and -40 C rises again above 10 MHz, so 1 MHz is used.
    flicker = (figures["noise_1hz"] - figures["noise_1mhz"]) / (1 - 1e-6)
    figures["sfl"] = flicker
    figures["sid"] = figures["noise_1mhz"] - flicker * 1e-6
    return figures


def relative(table_value, reference):
    return table_value / reference - 1


# on-grid and off-grid points against a direct simulation

@pytest.mark.parametrize(
    "device, process, temp, length, vgs, vds, vsb",
    [
        ("nmos", "tt", 27, 1.0, 0.5, 0.6, 0.2),
        ("pmos", "tt", 27, 0.5, 0.7, 0.9, 0.4),
        ("nmos", "ss", 125, 0.18, 0.45, 0.3, 0.0),
        ("pmos", "ff", -40, 4.0, 0.55, 0.5, 0.2),
    ],
)
def test_on_grid_point_matches_op(tables, tmp_path, device, process, temp, length, vgs, vds, vsb):
    print(f"{device} {process} {temp} C at L {length} um, VGS {vgs} V, VDS {vds} V, VSB {vsb} V", flush=True)
    direct = operating_point(device, process, temp, length, vgs, vds, vsb, tmp_path / "run")

    # The .noise output also holds the gate resistance's noise (4 kT rg gm^2), which is
    # 0.8 % of sid for the NMOS at ss, 125 C and L 0.18 um.
    for name, tolerance in (("id", 0.01), ("gm", 0.01), ("cgg", 0.01), ("sid", 0.01), ("sfl", 0.01)):
        table = WIDTH_UM * lut.lookup(device, f"{name}/w", l=length, vds=vds, vsb=vsb, vgs=vgs, corner=process, temp=temp, folder=tables)
        error = relative(table, direct[name])
        print(f"  {name}: table {table:.5g}, simulation {direct[name]:.5g}, {100 * error:+.3f} %", flush=True)
        assert abs(error) < tolerance
    assert direct["id"] > 0 and direct["gm"] > 0


@pytest.mark.parametrize(
    "device, length, vgs, vds, vsb",
    [
        ("nmos", 0.7, 0.5125, 0.425, 0.1),
        ("pmos", 0.35, 0.6375, 0.775, 0.3),
    ],
)
def test_off_grid_point_matches_op(tables, tmp_path, device, length, vgs, vds, vsb):
    print(f"{device} tt 27 C between grid points: L {length} um, VGS {vgs} V, VDS {vds} V, VSB {vsb} V", flush=True)
    direct = operating_point(device, "tt", 27, length, vgs, vds, vsb, tmp_path / "run")
    for name in ("id", "gm"):
        table = WIDTH_UM * lut.lookup(device, f"{name}/w", l=length, vds=vds, vsb=vsb, vgs=vgs, folder=tables)
        error = relative(table, direct[name])
        print(f"  {name}: table {table:.5g}, simulation {direct[name]:.5g}, {100 * error:+.3f} %", flush=True)
        assert abs(error) < 0.03


@pytest.mark.parametrize("device, gm_id", [("nmos", 12.0), ("pmos", 20.0)])
def test_gm_id_lookup_matches_op(tables, tmp_path, device, gm_id):
    length, vds, vsb = 0.7, 0.425, 0.1
    vgs = lut.lookup(device, "vgs", l=length, vds=vds, vsb=vsb, gm_id=gm_id, folder=tables)
    density = lut.lookup(device, "id/w", l=length, vds=vds, vsb=vsb, gm_id=gm_id, folder=tables)
    print(f"{device} at gm/ID {gm_id} S/A: table gives VGS {vgs:.4f} V and {density:.4g} A/um", flush=True)
    assert lut.lookup(device, "gm/id", l=length, vds=vds, vsb=vsb, gm_id=gm_id, folder=tables) == pytest.approx(gm_id, rel=1e-9)

    # simulate the device at that VGS
    direct = operating_point(device, "tt", 27, length, round(vgs, 6), vds, vsb, tmp_path / "run")
    ratio = direct["gm"] / direct["id"]
    print(f"  simulation: gm/ID {ratio:.4g} S/A, id {direct['id']:.4g} A", flush=True)
    assert abs(relative(gm_id, ratio)) < 0.03
    assert abs(relative(WIDTH_UM * density, direct["id"])) < 0.03


def test_peak_gm_id_is_near_weak_inversion_limit(tables):
    print("peak gm/ID of the long NMOS against 1 / (n UT)", flush=True)
    low, high = lut.load("nmos", folder=tables).gm_id_range(4.0, 0.6)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    print(f"  range {low:.3g} to {high:.3g} S/A, 1 / UT = {1 / thermal:.3g} S/A", flush=True)

    # a slope factor n between 1.1 and 1.5 is expected for a bulk device
    assert 1 / (1.5 * thermal) < high < 1 / (1.1 * thermal)
    assert 0 < low < 5


# missing, garbled and stale tables

def test_missing_table_names_the_command(tmp_path):
    print("look up in an empty folder", flush=True)
    with pytest.raises(lut.TableError, match="simdeltaclock lut") as error:
        lut.lookup("nmos", "gm/id", l=1.0, vds=0.6, vgs=0.5, folder=tmp_path)
    print(f"  {error.value}", flush=True)


def test_garbled_case_fails():
    print("load a file that is not a table", flush=True)
    with pytest.raises(lut.TableError, match="garbled or truncated") as error:
        lut.Table.load(CASES / "lut_garbled.npz")
    print(f"  {error.value}", flush=True)


def test_truncated_table_fails(tables, tmp_path):
    print("load a table cut to half its length", flush=True)
    path = tmp_path / "nmos_tt_27.npz"
    data = (tables / "nmos_tt_27.npz").read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(lut.TableError, match="garbled or truncated"):
        lut.Table.load(path)
    with pytest.raises(lut.TableError, match="garbled or truncated"):
        lut.lookup("nmos", "gm/id", l=1.0, vds=0.6, vgs=0.5, folder=tmp_path)


def test_flipped_bytes_fail(tables, tmp_path):
    print("load a table with 64 bytes inverted in its middle", flush=True)
    path = tmp_path / "nmos_tt_27.npz"
    data = bytearray((tables / "nmos_tt_27.npz").read_bytes())
    middle = len(data) // 2
    data[middle : middle + 64] = bytes(255 - value for value in data[middle : middle + 64])
    path.write_bytes(bytes(data))
    with pytest.raises(lut.TableError, match="garbled or truncated") as error:
        lut.Table.load(path)
    print(f"  {error.value}", flush=True)


def rewrite(source, target, change):
    """Copy a table with one array changed, keeping its key unless the change sets one."""
    with np.load(source, allow_pickle=False) as data:
        contents = {name: data[name] for name in data.files}
    change(contents)
    with target.open("wb") as handle:
        np.savez(handle, **contents)


@pytest.mark.parametrize(
    "case, change, message",
    [
        ("not finite", lambda contents: contents["gm"].__setitem__((3, 1, 10, 20), np.nan), "not finite"),
        ("quantity missing", lambda contents: contents.pop("gds"), "quantity 'gds' missing"),
        ("axis missing", lambda contents: contents.pop("vsb"), "axis 'vsb' missing"),
        ("shape", lambda contents: contents.__setitem__("sid", contents["sid"][:, :, :, :-1]), "has shape"),
        ("axis order", lambda contents: contents.__setitem__("vds", contents["vds"][::-1].copy()), "increasing"),
        ("key", lambda contents: contents.__setitem__("key", np.array("0" * 64)), "key does not match"),
        ("settings", lambda contents: contents.__setitem__("settings", np.array("{not json")), "garbled or truncated"),
    ],
)
def test_garbled_contents_fail(tables, tmp_path, case, change, message):
    print(f"load a table with a planted fault: {case}", flush=True)
    path = tmp_path / "nmos_tt_27.npz"
    rewrite(tables / "nmos_tt_27.npz", path, change)
    with pytest.raises(lut.TableError, match=message) as error:
        lut.Table.load(path)
    print(f"  {error.value}", flush=True)


def test_stale_table_fails_then_rebuilds(tables, tmp_path):
    print("change a model digest in a copied table", flush=True)
    path = tmp_path / "nmos_tt_27.npz"

    def stale(contents):
        fields = json.loads(str(contents["settings"]))
        fields["files"]["osdi/psp103.osdi"] = "0" * 64
        contents["settings"] = np.array(json.dumps(fields, sort_keys=True))
        contents["key"] = np.array(lut.key(fields))

    rewrite(tables / "nmos_tt_27.npz", path, stale)
    lut.Table.load(path)
    with pytest.raises(lut.TableError, match=r"stale table \(changed: files\)") as error:
        lut.lookup("nmos", "gm/id", l=1.0, vds=0.6, vgs=0.5, folder=tmp_path)
    print(f"  {error.value}", flush=True)

    # rebuild, then keep
    print("bring the copy up to date twice", flush=True)
    (outcome,) = lut.build(tmp_path, jobs=1, devices=("nmos",), processes=("tt",), temps=(27,))
    assert (outcome.status, outcome.reason) == ("built", "changed: files")
    (outcome,) = lut.build(tmp_path, jobs=1, devices=("nmos",), processes=("tt",), temps=(27,))
    assert outcome.status == "kept"
    assert lut.lookup("nmos", "gm/id", l=1.0, vds=0.6, vgs=0.5, folder=tmp_path) == pytest.approx(
        lut.lookup("nmos", "gm/id", l=1.0, vds=0.6, vgs=0.5, folder=tables), rel=1e-12
    )


def test_garbled_table_is_rebuilt(tmp_path):
    print("build over a garbled table", flush=True)
    shutil.copy(CASES / "lut_garbled.npz", tmp_path / "pmos_tt_27.npz")
    (outcome,) = lut.build(tmp_path, jobs=1, devices=("pmos",), processes=("tt",), temps=(27,))
    print(f"  {outcome}", flush=True)
    assert outcome.status == "built" and outcome.reason.startswith("unreadable")
    lut.Table.load(tmp_path / "pmos_tt_27.npz")


# points outside the tables

@pytest.mark.parametrize(
    "point, message",
    [
        ({"l": 0.129}, "length = 0.129 um is outside the table"),
        ({"l": 4.01}, "length = 4.01 um is outside the table"),
        ({"vgs": -0.001}, "vgs = -0.001 V is outside the table"),
        ({"vgs": 1.326}, "vgs = 1.326 V is outside the table"),
        ({"vds": -0.001}, "vds = -0.001 V is outside the table"),
        ({"vds": 1.351}, "vds = 1.351 V is outside the table"),
        ({"vsb": -0.001}, "vsb = -0.001 V is outside the table"),
        ({"vsb": 0.401}, "vsb = 0.401 V is outside the table"),
        ({"vds": math.nan}, "not a number"),
        ({"temp": 26}, "no table at 26 C"),
        ({"corner": "sf"}, "unknown corner 'sf'"),
    ],
)
def test_point_outside_fails(tables, point, message):
    arguments = {"l": 1.0, "vds": 0.6, "vsb": 0.0, "vgs": 0.5, "folder": tables, **point}
    print(f"look up at {point}", flush=True)
    with pytest.raises(lut.TableError, match=message):
        lut.lookup("nmos", "id/w", **arguments)


def test_grid_edges_are_inside(tables):
    print("look up at the corners of the grid", flush=True)
    for l, vgs, vds, vsb in ((0.13, 0.0, 0.0, 0.0), (4.0, 1.325, 1.35, 0.4)):
        value = lut.lookup("nmos", "cgg/w", l=l, vds=vds, vsb=vsb, vgs=vgs, folder=tables)
        assert value > 0


def test_gm_id_outside_curve_fails(tables):
    table = lut.load("pmos", folder=tables)
    low, high = table.gm_id_range(0.5, 0.6, 0.2)
    print(f"pmos at L 0.5 um reaches gm/ID {low:.4g} to {high:.4g} S/A", flush=True)
    for inside in (low * 1.001, high * 0.999):
        table.lookup("gm/gds", 0.5, 0.6, 0.2, gm_id=inside)
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(lut.TableError, match="outside the curve"):
            table.lookup("gm/gds", 0.5, 0.6, 0.2, gm_id=outside)
    with pytest.raises(lut.TableError, match="outside the curve"):
        lut.lookup("pmos", "gm/gds", l=0.5, vds=0.6, vsb=0.2, gm_id=40, folder=tables)


def test_no_gm_id_curve_at_zero_vds(tables):
    print("ask for gm/ID at VDS 0", flush=True)
    with pytest.raises(lut.TableError, match="no gm/ID curve"):
        lut.lookup("nmos", "vgs", l=1.0, vds=0.0, gm_id=15, folder=tables)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"quantity": "gm/foo", "vgs": 0.5}, "unknown quantity"),
        ({"quantity": "id", "vgs": 0.5}, "unknown quantity"),
        ({"quantity": "gm/id"}, "exactly one of vgs and gm_id"),
        ({"quantity": "gm/id", "vgs": 0.5, "gm_id": 10}, "exactly one of vgs and gm_id"),
        ({"quantity": "gm/id", "gm_id": "15"}, "not a number"),
    ],
)
def test_bad_request_fails(tables, arguments, message):
    print(f"look up with {arguments}", flush=True)
    with pytest.raises(lut.TableError, match=message):
        lut.lookup("nmos", l=1.0, vds=0.6, folder=tables, **arguments)


def test_unknown_device_fails(tables):
    with pytest.raises(lut.TableError, match="unknown device 'nfet'"):
        lut.lookup("nfet", "gm/id", l=1.0, vds=0.6, vgs=0.5, folder=tables)


# kit and tools

def test_nokit_fails(tables, tmp_path):
    print("name the kit nokit in the spec, in a build and in a header", flush=True)
    with pytest.raises(SpecError, match="nokit"):
        lut.lookup("nmos", "gm/id", l=1.0, vds=0.6, vgs=0.5, folder=tables, spec=NOKIT)
    with pytest.raises(SpecError, match="nokit"):
        lut.build(tmp_path, jobs=1, spec=NOKIT)
    with pytest.raises(SpecError, match="nokit") as error:
        lut.build_table("nmos", "tt", 27, tmp_path, kit="nokit")
    print(f"  {error.value}", flush=True)
    assert not list(tmp_path.iterdir())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("build a table with an empty PATH", flush=True)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lut.TableError, match="1 of 1 gm/ID tables failed"):
        lut.build(tmp_path, jobs=1, devices=("nmos",), processes=("tt",), temps=(27,))
    assert not (tmp_path / "nmos_tt_27.npz").exists()


def test_command_fails_on_zero_jobs(capsys):
    print("run the command with --jobs 0", flush=True)
    assert lut.main(argparse.Namespace(force=False, jobs=0)) == 1
    assert "jobs = 0" in capsys.readouterr().err


# sweep data

def test_sweep_data_faults_fail(tmp_path):
    text, names = lut.deck("nmos")
    assert text.startswith("* gm/ID sweep of sg13_lv_nmos")
    path = tmp_path / "sweep.txt"

    print("parse missing, short, garbled and off-grid sweep data", flush=True)
    with pytest.raises(lut.TableError, match="sweep data missing"):
        lut.parse(path, "nmos", names)
    path.write_text(" v-sweep " + " ".join(names) + "\n" + "0 " * (len(names) + 1) + "\n")
    with pytest.raises(lut.TableError, match="1 rows"):
        lut.parse(path, "nmos", names)
    path.write_text(" v-sweep " + " ".join(names[:-1]) + "\n")
    with pytest.raises(lut.TableError, match="columns do not match"):
        lut.parse(path, "nmos", names)
    path.write_text(" v-sweep " + " ".join(names) + "\n1 2 three\n")
    with pytest.raises(lut.TableError, match="unreadable"):
        lut.parse(path, "nmos", names)

    # full size, with the gate running the wrong way
    vgs, vds = lut.grid(*lut.VGS), lut.grid(*lut.VDS)
    data = np.ones((vgs.size * vds.size, len(names) + 1))
    data[:, 1] = np.tile(vgs, vds.size)
    data[:, 2] = np.repeat(vds, vgs.size)
    np.savetxt(path, data, header=" v-sweep " + " ".join(names), comments="")
    lut.parse(path, "nmos", names)
    with pytest.raises(lut.TableError, match="do not follow"):
        lut.parse(path, "pmos", names)


# interpolation against hand calculations on made-up tables

def made_up(current):
    """A table whose id, gm and every other quantity follow the given id(vgs, vds, vsb, length)."""
    axes = {
        "length": np.array([0.2, 0.5, 1.0, 2.0]),
        "vsb": np.array([0.0, 0.2, 0.4]),
        "vds": np.array([0.1, 0.3, 0.5, 0.7]),
        "vgs": np.round(np.arange(0.0, 1.0001, 0.025), 9),
    }
    length, vsb, vds, vgs = np.meshgrid(*(axes[name] for name in lut.AXES), indexing="ij")
    step = 1e-6
    values = {name: np.ones(length.shape) for name in lut.QUANTITIES}
    values["id"] = current(vgs, vds, vsb, length)
    values["gm"] = (current(vgs + step, vds, vsb, length) - current(vgs - step, vds, vsb, length)) / (2 * step)
    return lut.Table(axes, values, {"made up": True})


def exponential(vgs, vds, vsb, length):
    return 1e-7 * np.exp(vgs / 0.05) * np.exp(-vsb / 0.4) * (1 + 0.2 * vds) / length


def ekv(vgs, vds, vsb, length):
    slope, thermal = 1.3, 0.02585
    x = (vgs - 0.35 - 0.1 * vsb) / (2 * slope * thermal)
    return 2e-5 * np.log1p(np.exp(x)) ** 2 * (1 + 0.1 * vds) / length


def test_exponential_interpolates_exactly():
    print("interpolate a pure exponential off every grid axis", flush=True)
    table = made_up(exponential)
    value = table.lookup("id/w", 0.7, 0.42, 0.13, vgs=0.4321)
    expected = exponential(0.4321, 0.42, 0.13, 0.7)
    print(f"  table {value:.6g}, hand {expected:.6g}", flush=True)
    assert value == pytest.approx(expected, rel=1e-6)
    assert table.lookup("gm/id", 0.7, 0.42, 0.13, vgs=0.4321) == pytest.approx(20.0, rel=1e-6)


def bent(vgs, vds, vsb, length):
    """The EKV current with a drain characteristic that bends below about 0.3 V."""
    return ekv(vgs, vds, vsb, length) / (1 + 0.1 * vds) * np.tanh(vds / 0.15)


@pytest.mark.parametrize("vds", [0.42, 0.63])
def test_vds_interpolation_matches_the_whole_axis(vds):
    print(f"id at VDS {vds} V, on grid in length and VSB, against a monotone cubic through every VDS point", flush=True)
    table = made_up(bent)
    found = table.curve("id", 0.5, vds, 0.2)
    whole = PchipInterpolator(table.axes["vds"], table.values["id"][1, 1], axis=0)(vds)
    print(f"  largest difference {np.max(np.abs(found / whole - 1)):.1e}", flush=True)
    assert np.allclose(found, whole, rtol=1e-12, atol=0)


def test_gm_id_lookup_at_both_ends_of_the_curve():
    print("VGS at the least and greatest gm/ID of a curve that falls from VGS 0 to the last VGS point", flush=True)
    table = made_up(ekv)
    low, high = table.gm_id_range(0.7, 0.42, 0.13)
    start, stop, _ = table.branch(0.7, 0.42, 0.13)
    print(f"  gm/ID {high:.4g} S/A at point {start}, {low:.4g} S/A at point {stop}", flush=True)
    assert (start, stop) == (0, table.axes["vgs"].size - 1)
    assert table.vgs_at(low, 0.7, 0.42, 0.13) == pytest.approx(1.0, abs=1e-12)
    assert table.vgs_at(high, 0.7, 0.42, 0.13) == pytest.approx(0.0, abs=1e-12)
    assert table.lookup("gm/id", 0.7, 0.42, 0.13, gm_id=low) == pytest.approx(low, rel=1e-9)


def test_rising_gm_id_has_no_curve():
    print("ask a table whose gm/ID rises all along VGS for a gm/ID", flush=True)
    table = made_up(lambda vgs, vds, vsb, length: 1e-7 * np.exp((vgs + 0.1) ** 2 / 0.1) / length)
    with pytest.raises(lut.TableError, match="does not fall"):
        table.lookup("vgs", 0.7, 0.42, 0.13, gm_id=10.0)


def leaky(vgs, vds, vsb, length):
    return ekv(vgs, vds, vsb, length) + 3e-9


def falling_leak(vgs, vds, vsb, length):
    return ekv(vgs, vds, vsb, length) + 1e-8 * np.exp(-vgs / 0.02)


@pytest.mark.parametrize(
    "current, peak_inside",
    [(ekv, False), (leaky, True), (falling_leak, True)],
)
def test_gm_id_lookup_takes_the_falling_side(current, peak_inside):
    print(f"{current.__name__} current: gm/ID peaks {'inside the grid' if peak_inside else 'at VGS 0'}", flush=True)
    table = made_up(current)
    low, high = table.gm_id_range(0.7, 0.42, 0.13)
    curves = table.curve("gm", 0.7, 0.42, 0.13), table.curve("id", 0.7, 0.42, 0.13)
    ratio = np.where(curves[0] > 0, curves[0] / curves[1], -np.inf)
    peak = int(np.argmax(ratio))
    print(f"  range {low:.4g} to {high:.4g} S/A, peak at VGS {table.axes['vgs'][peak]:.3f} V, gm below 0 at {np.count_nonzero(curves[0] <= 0)} points", flush=True)
    assert high == pytest.approx(ratio.max()) and low == pytest.approx(ratio[-1])
    assert (peak > 0) == peak_inside

    # below the peak, where gm/ID rises too, the falling side must win
    target = 0.5 * (high + max(ratio[0], 0.0)) if peak_inside else 0.8 * high

    def gm_id(vgs):
        step = 1e-6
        gm = (current(vgs + step, 0.42, 0.13, 0.7) - current(vgs - step, 0.42, 0.13, 0.7)) / (2 * step)
        return gm / current(vgs, 0.42, 0.13, 0.7) - target

    hand = brentq(gm_id, table.axes["vgs"][peak], 1.0)
    vgs = table.vgs_at(target, 0.7, 0.42, 0.13)
    print(f"  gm/ID {target:.4g} S/A: table VGS {vgs:.5f} V, hand {hand:.5f} V", flush=True)
    assert vgs == pytest.approx(hand, abs=1e-3)
