"""Loop settings"""

import pytest

from simdeltaclock.config import ROOT, SpecError, load_spec
from simdeltaclock.loop import settings

DESIGN_SPEC = ROOT / "design" / "spec.toml"


def with_input_resistor(value):
    spec = load_spec(DESIGN_SPEC)
    spec["modulator"]["rin_ohm"] = value
    return spec


def test_input_resistor_just_above_zero_is_read():
    print("rin_ohm = 0.5", flush=True)
    assert settings.read(with_input_resistor(0.5), DESIGN_SPEC).rin_ohm == 0.5


@pytest.mark.parametrize("value", [0, -0.5, "100k"])
def test_input_resistor_at_or_below_zero_or_garbled_fails(value):
    print(f"rin_ohm = {value!r}", flush=True)
    with pytest.raises(SpecError, match="rin_ohm") as error:
        settings.read(with_input_resistor(value), DESIGN_SPEC)
    print(f"  {error.value}", flush=True)
