"""Cell netlists and design data"""

import pytest

from simdeltaclock import netlist
from simdeltaclock.config import SpecError, load_spec

GOOD = """* cell
.subckt cell a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=1u ng=1
xr1 a b vss rppd w=0.5u l=2u b=0
xc1 a b cap_cmim w=5u l=5u
.ends cell
"""


def test_rendered_ota_holds_only_kit_devices():
    print("render the OTA and count its devices", flush=True)
    count = netlist.check_devices(netlist.render("cells", "ota1"))
    print(f"  {count} devices", flush=True)
    assert count >= 20


def test_kit_devices_pass():
    print("a cell of kit devices", flush=True)
    assert netlist.check_devices(GOOD) == 3


@pytest.mark.parametrize("line", [
    "r1 a b 100k",
    "c1 a vss 1p",
    "v1 a vss 0.6",
    "b1 a vss v=1",
    "xm9 a b vss vss nokit_nmos w=1u l=1u",
    ".param w=1u",
])
def test_ideal_or_foreign_element_fails(line):
    print(f"a cell with '{line}'", flush=True)
    text = GOOD.replace(".ends cell", f"{line}\n.ends cell")
    with pytest.raises(netlist.NetlistError):
        netlist.check_devices(text)


def test_empty_netlist_fails():
    print("a netlist with no subcircuit", flush=True)
    with pytest.raises(netlist.NetlistError):
        netlist.check_devices("* nothing\n")


@pytest.mark.parametrize("old, new, field", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ("fs_hz = 32e6\n", "", "fs_hz"),
])
def test_bad_spec_names_its_field(tmp_path, old, new, field):
    print(f"a specification with '{old.strip()}' changed to '{new.strip()}'", flush=True)
    path = tmp_path / "spec.toml"
    path.write_text(open(netlist.ROOT / "design" / "spec.toml").read().replace(old, new))
    with pytest.raises(SpecError, match=field):
        load_spec(path)


def test_garbled_or_missing_spec_fails(tmp_path):
    print("a garbled and a missing specification", flush=True)
    path = tmp_path / "spec.toml"
    path.write_text("kit = [unclosed\n")
    with pytest.raises(SpecError, match="TOML"):
        load_spec(path)
    with pytest.raises(SpecError, match="not found"):
        load_spec(tmp_path / "none.toml")
