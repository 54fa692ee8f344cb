"""Cell netlists and design data"""

import pytest

from simdeltaclock import netlist
from simdeltaclock.config import SpecError, load_design, load_spec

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


def test_instance_of_a_cell_in_the_same_text_passes():
    print("a cell that holds another cell of the same text", flush=True)
    text = GOOD + ".subckt top a b vss\nxc a b vss cell\n.ends top\n"
    assert netlist.check_devices(text) == 3


def test_instance_of_an_unknown_cell_fails():
    print("a cell that holds a cell that no text defines", flush=True)
    text = GOOD + ".subckt top a b vss\nxc a b vss elsewhere\n.ends top\n"
    with pytest.raises(netlist.NetlistError):
        netlist.check_devices(text)


def test_string_length_by_hand():
    print("the length of one rppd with the resistance of a string of unit segments", flush=True)
    unit = {"w_um": 2.0, "l_um": 20.0, "ohm": 2619.49}
    # 35 ohm um at each end of a 2 um segment is 17.5 ohm, so the body is 2584.49 ohm
    assert netlist.string_length(1, unit) == pytest.approx(20.0)
    assert netlist.string_length(35, unit) == pytest.approx(20.0 * (35 * 2619.49 - 35.0) / 2584.49)
    with pytest.raises(ValueError):
        netlist.string_length(0, unit)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_long_rppd_equals_its_string(tmp_path, corner):
    print(f"one long rppd against 35 unit segments in series at {corner}", flush=True)
    from simdeltaclock import spice

    unit = load_design()["resistor"]
    length = netlist.string_length(35, unit)
    chain = [f"xs{k} s{k} s{k + 1} 0 rppd w={unit['w_um']}u l={unit['l_um']}u b=0" for k in range(35)]
    deck = tmp_path / "string.sp"
    deck.write_text("\n".join([
        "* string: one long rppd against unit segments",
        "vs s0 0 0.3", *chain, "vsend s35 0 0",
        "vl l0 0 0.3", f"xl l0 0 0 rppd w={unit['w_um']}u l={length:.3f}u b=0",
        ".control", "op", "let string_ohm = 0.3 / i(vsend)", "let long_ohm = 0.3 / -i(vl)", "print string_ohm long_ohm",
        ".endc", ".end",
    ]) + "\n")
    result = spice.run(deck, tmp_path / "run", header=spice.corner_header(corner), expect=("string_ohm", "long_ohm"))
    string, long = result.figures["string_ohm"], result.figures["long_ohm"]
    print(f"  string {string:.1f} ohm, long {long:.1f} ohm, {long / string - 1:+.3%}", flush=True)
    # the heads' temperature coefficient differs from the body's, which leaves -0.25 % at -40 C
    assert long == pytest.approx(string, rel=5e-3)
