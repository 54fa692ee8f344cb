"""simdeltaclock size"""

import tomllib

import pytest

from simdeltaclock import cli, netlist
from simdeltaclock.config import ROOT, SpecError, load_spec
from simdeltaclock.sizing import ota, size

DESIGN = ROOT / "design" / "modulator.toml"


def test_committed_design_is_what_the_command_writes(tmp_path, capsys):
    print("run simdeltaclock size into a scratch file", flush=True)
    out = tmp_path / "modulator.toml"
    with capsys.disabled():
        assert cli.main(["size", "--out", str(out)]) == 0
    written, committed = out.read_text(), DESIGN.read_text()
    assert written.splitlines()[0].startswith("# Written by simdeltaclock size")
    differing = [
        f"  {old!r} against {new!r}" for old, new in zip(committed.splitlines(), written.splitlines()) if old != new
    ]
    print("\n".join(differing) or "  no line differs", flush=True)
    assert written == committed, "design/modulator.toml differs from what simdeltaclock size writes"


@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_transistor_count_is_the_netlists(cell):
    design = tomllib.loads(DESIGN.read_text())
    fingers = 0
    for line in netlist.render("cells", cell).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xm") and words[-1].startswith("ng="):
            fingers += int(words[-1][3:])
    print(f"{cell}: {fingers} fingers in the netlist, {ota.transistors(design[cell])} counted with the dummies", flush=True)
    assert ota.transistors(design[cell]) == fingers + ota.DUMMIES


def test_toml_writer_round_trip():
    tables = {"a": {"n": 3, "x": 2.0, "small": 1.5e-05, "word": 'say "hi"', "inner": {"y": 0.1}}, "b": {"z": 12345678.9}}
    text = size.toml_tables(tables)
    print(text, flush=True)
    found = tomllib.loads(text)
    assert found["a"]["n"] == 3 and isinstance(found["a"]["x"], float) and found["a"]["word"] == 'say "hi"'
    assert found["a"]["inner"]["y"] == 0.1 and found["b"]["z"] == pytest.approx(12345700.0)
    with pytest.raises(TypeError):
        size.toml_value([1, 2])


@pytest.mark.parametrize("field, value, message", [
    ("swing_share", "1.0", "swing_share"),
    ("resistor_noise_share", "0.96", "leave nothing"),
    ("resistor_l_um", "0.0", "resistor_l_um"),
    ("wiring_pf", '"0.2"', "wiring_pf"),
])
def test_bad_sizing_fields_fail(tmp_path, field, value, message):
    text = (ROOT / "design" / "spec.toml").read_text()
    start = text.index(f"{field} = ")
    end = text.index("\n", start)
    path = tmp_path / "spec.toml"
    path.write_text(text[:start] + f"{field} = {value}" + text[end:])
    print(f"{field} = {value}", flush=True)
    with pytest.raises(SpecError, match=message):
        size.read_settings(load_spec(path))


def test_missing_sizing_table_fails(tmp_path):
    text = (ROOT / "design" / "spec.toml").read_text().replace("[modulator.sizing]", "[modulator.unused]")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    print("a specification without [modulator.sizing]", flush=True)
    with pytest.raises(SpecError, match="sizing"):
        size.read_settings(load_spec(path))


def test_other_orders_fail(tmp_path):
    text = (ROOT / "design" / "spec.toml").read_text().replace("order = 2", "order = 3")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    print("size a third-order loop", flush=True)
    with pytest.raises(SpecError, match="order 2"):
        size.size(spec=load_spec(path), spec_path=path, folder=tmp_path / "runs")


def test_differences_name_the_changed_lines():
    old = {"integrator1": {"scale": 8.8686, "rc_units": 7}}
    new = {"integrator1": {"scale": 8.4553, "rc_units": 7}}
    print("one changed value, in both orders, and none", flush=True)
    assert size.differences(old, new) == ["scale = 8.8686 -> scale = 8.4553"]
    assert size.differences(new, old) == ["scale = 8.4553 -> scale = 8.8686"]
    assert size.differences(old, old) == []
    longer = {"integrator1": {"scale": 8.8686, "rc_units": 7, "range_load_ohm": 18336.5}}
    print(f"  a new line: {size.differences(old, longer)}", flush=True)
    assert size.differences(old, longer) == ["3 lines -> 4 lines"]
