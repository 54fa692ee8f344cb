"""Loop settings of the specification"""

from typing import NamedTuple

from simdeltaclock.config import SpecError, need, number


class Settings(NamedTuple):
    fs_hz: float
    bw_hz: float
    order: int
    zeros: str
    stf: str
    eld: float
    rin_ohm: float
    bits: int
    bound: float | None

    @property
    def osr(self):
        return self.fs_hz / (2 * self.bw_hz)


def integer(table, key, where):
    value = need(table, key, where)
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"{where}: field '{key}' = {value!r} is not an integer")
    return value


def text(table, key, where):
    value = need(table, key, where)
    if not isinstance(value, str):
        raise SpecError(f"{where}: field '{key}' = {value!r} is not a string")
    return value


def read(spec, path):
    """Loop fields of [modulator], after load_spec has checked the file, fs_hz and bw_hz."""
    where = f"{path} [modulator]"
    modulator = need(spec, "modulator", path)
    settings = Settings(
        fs_hz=number(modulator, "fs_hz", where),
        bw_hz=number(modulator, "bw_hz", where),
        order=integer(modulator, "order", where),
        zeros=text(modulator, "ntf_zeros", where),
        stf=text(modulator, "stf", where),
        eld=number(modulator, "eld_fraction", where),
        rin_ohm=number(modulator, "rin_ohm", where),
        bits=integer(modulator, "quantizer_bits", where),
        bound=number(modulator, "ntf_max_gain", where) if "ntf_max_gain" in modulator else None,
    )
    if settings.rin_ohm <= 0:
        raise SpecError(f"{where}: field 'rin_ohm' = {settings.rin_ohm:g} must be above 0")
    if settings.bits < 1:
        raise SpecError(f"{where}: field 'quantizer_bits' = {settings.bits} must be 1 or more")
    return settings
