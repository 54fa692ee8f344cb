"""Design data"""

import math
import tomllib
from pathlib import Path

KITS = ("ihp-sg13g2",)
ROOT = Path(__file__).resolve().parent.parent


class SpecError(ValueError):
    """A specification or design file that can't be used."""


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: file not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from error


def need(table, key, where):
    if key not in table:
        raise SpecError(f"{where}: missing field '{key}'")
    return table[key]


def number(table, key, where):
    value = need(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: field '{key}' = {value!r} is not a number")
    return float(value)


def load_spec(path=None):
    path = Path(path) if path else ROOT / "design" / "spec.toml"
    spec = read_toml(path)

    # check the kit and the fields every step reads
    kit = need(spec, "kit", path)
    if kit not in KITS:
        raise SpecError(f"{path}: field 'kit' names an unknown kit '{kit}' (known: {', '.join(KITS)})")
    supply = need(spec, "supply", path)
    for key in ("vdd_min", "vdd", "vdd_max", "temp_min", "temp_max"):
        need(supply, key, f"{path} [supply]")
    modulator = need(spec, "modulator", path)
    for key in ("fs_hz", "bw_hz", "vcm", "vrefp", "vrefn", "ibias_ua"):
        need(modulator, key, f"{path} [modulator]")
    need(spec, "devices", path)

    # check the sampling rate against the band
    fs_hz = number(modulator, "fs_hz", f"{path} [modulator]")
    bw_hz = number(modulator, "bw_hz", f"{path} [modulator]")
    if fs_hz <= 0 or bw_hz <= 0:
        raise SpecError(f"{path} [modulator]: fields 'fs_hz' and 'bw_hz' must be above 0")
    if bw_hz >= fs_hz / 2:
        raise SpecError(f"{path} [modulator]: field 'bw_hz' = {bw_hz:g} is at or above fs_hz / 2 = {fs_hz / 2:g}")
    return spec


def load_design(name="modulator", path=None):
    path = Path(path) if path else ROOT / "design" / f"{name}.toml"
    return read_toml(path)
