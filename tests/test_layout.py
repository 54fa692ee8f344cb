"""Layouts drawn by the kit's generators in Magic, with EXTBlock added by KLayout"""

import shutil

import pytest

from simdeltaclock import layout, netlist
from simdeltaclock.config import ROOT, read_toml
from simdeltaclock.layout import floorplan, magic, schematic
from simdeltaclock.layout.geometry import Rect

PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")


def copy_project(target):
    """The files that a layout is built from, in a folder of its own."""
    for folder in ("design", "layout", "templates"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = copy_project(tmp_path_factory.mktemp("project"))
    print("build the OTA's layout in a copy of the project", flush=True)
    paths = layout.build(root)
    return root, paths


def test_ota_gds_has_extblock_labels_and_rings(built):
    root, paths = built
    gds = root / "build" / "gds" / "ota1.gds"
    print(f"  wrote {[str(path.relative_to(root)) for path in paths]}", flush=True)
    assert gds in paths and gds.is_file() and gds.stat().st_size > 0
    assert (root / "build" / "layout" / "ota1.tcl").is_file()

    print("read the GDS back with KLayout", flush=True)
    found = layout.facts(gds, "ota1", root, "ota")
    resistors = found["resistors"]
    print(f"  {len(resistors)} rppd bodies: {resistors}", flush=True)
    assert len(resistors) == 2
    assert all(one["covered"] for one in resistors)
    for port in PORTS:
        on_metal = [label for label in found["labels"].get(port, []) if label[-1]]
        print(f"  port {port}: {on_metal}", flush=True)
        assert on_metal, f"no label {port} on metal"
    for ring in found["rings"]:
        print(f"  {ring['name']}: {ring['problems'] or 'closed, tied and around its devices'}", flush=True)
    assert {ring["name"] for ring in found["rings"]} == {"p+ guard ring", "n+ well ring"}
    assert not [problem for ring in found["rings"] for problem in ring["problems"]]


def test_unknown_generator_fails(tmp_path):
    print("a Magic script that calls a generator the kit does not have", flush=True)
    script = magic.wrap("load broken -silent\nmagic::gencell sg13g2::sg13_lv_nofet xm1 w 1 l 1")
    with pytest.raises(magic.LayoutError) as error:
        magic.run(script, tmp_path, "broken")
    print(f"  raised: {error.value}", flush=True)
    assert "No import routine" in str(error.value)


def test_magic_error_fails(tmp_path):
    print("a Magic script that paints an unknown layer", flush=True)
    with pytest.raises(magic.LayoutError) as error:
        magic.run(magic.wrap("load broken -silent\nbox values 0 0 1um 1um\npaint nosuchlayer"), tmp_path, "broken")
    print(f"  raised: {error.value}", flush=True)


def test_deleted_guard_ring_is_caught(tmp_path, monkeypatch):
    root = copy_project(tmp_path)
    print("build the OTA with its p+ guard ring left out", flush=True)
    monkeypatch.setattr(floorplan, "guard_ring", lambda canvas, outer: None)
    with pytest.raises(layout.LayoutError) as error:
        layout.build(root)
    print(f"  raised: {error.value}", flush=True)
    assert "p+ guard ring" in str(error.value)


def test_floorplan_must_place_every_device():
    print("a floorplan that leaves xm7b out", flush=True)
    plan = read_toml(ROOT / "layout" / "ota.toml")
    plan["row"][0]["groups"] = [["xm7a"]]
    elements, ports = schematic.read(netlist.render("cells", "ota1"), "ota1")
    with pytest.raises(layout.LayoutError) as error:
        floorplan.Floorplan(plan, elements, ports)
    print(f"  raised: {error.value}", flush=True)
    assert "xm7b" in str(error.value)


def test_fingers_keep_the_total_width():
    print("11.5 um in 3 fingers on the generators' 10 nm grid", flush=True)
    width = floorplan.finger_width(11.5, 3, "xm3")
    print(f"  {width} um each, {3 * width:.3f} um in all", flush=True)
    assert width == 3.83
    with pytest.raises(layout.LayoutError):
        floorplan.finger_width(0.01, 3, "tiny")


def test_rotation_is_magics():
    print("a cell turned as Magic's getcell turns it", flush=True)
    # measured with getcell on a 3 x 1 um rectangle at the origin
    assert Rect(0, 0, 3000, 1000).rotated(90) == Rect(0, -3000, 1000, 0)
    assert Rect(0, 0, 3000, 1000).rotated(270) == Rect(-1000, 0, 0, 3000)


def test_tail_in_halves():
    print("a tail of four fingers in two halves, and one of three that cannot be", flush=True)
    element = schematic.Element("xmt", "sg13_lv_nmos", ["tail", "ibias", "vss", "vss"], {"w": 31.48, "l": 2.0, "ng": 4})
    found = floorplan.schematic_devices({"xmt": element}, {"fingers": {"xmt": "halves"}})
    print(f"  instances {sorted(found)}: {[found[name].spec for name in sorted(found)]}", flush=True)
    assert sorted(found) == ["xmt.1", "xmt.2"]
    assert [found[name].spec[3] for name in sorted(found)] == [2, 2]
    assert all(found[name].spec[1] == 7.87 for name in found)
    odd = schematic.Element("xmt", "sg13_lv_nmos", ["tail", "ibias", "vss", "vss"], {"w": 23.61, "l": 2.0, "ng": 3})
    with pytest.raises(layout.LayoutError, match="two equal halves"):
        floorplan.schematic_devices({"xmt": odd}, {"fingers": {"xmt": "halves"}})
