"""Loop report"""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock.config import ROOT, SpecError, load_spec
from simdeltaclock.loop import cifb, ct, ntf, settings

POINTS = 4000
FLOOR = 1e-12
SHOWN_FLOOR_DB = -200.0
LEVEL_DBFS = -6.0
BOTTOM_DB = -100.0


class Figures(NamedTuple):
    dc_gain: float
    oob_gain_db: float
    oob_frequency_hz: float
    oob_flat: bool
    rstf_db: float
    rstf_frequency_hz: float


class Design(NamedTuple):
    settings: settings.Settings
    ntf: ntf.Ntf
    prototypes: dict
    loops: dict
    figures: dict


def decibels(value):
    return 20 * np.log10(np.maximum(np.abs(value), FLOOR))


def peak_between(frequency, values, low, high):
    """Greatest |value| for low <= frequency <= high, and where it occurs."""
    frequency = np.asarray(frequency)
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise ValueError(f"no frequency between {low:g} and {high:g}")
    return ntf.peak(frequency[inside], np.asarray(values)[inside])


def out_of_band(frequency, response, band):
    """Peak |STF| from band to fs/2, where it occurs, and whether |STF| is flat there."""
    gain, gain_at = peak_between(frequency, response, band, 0.5)
    outside = np.abs(response)[(np.asarray(frequency) >= band) & (np.asarray(frequency) <= 0.5)]
    return gain, gain_at, bool(gain - outside.min() < 1e-9)


def responses(design, frequency):
    """STF and RSTF = 1 - STF of the DT prototype and the CT loop for both options, keyed (stf, kind)."""
    transfer = {}
    for stf in cifb.STFS:
        transfer[stf, "DT"] = cifb.stf(design.prototypes[stf], frequency)
        transfer[stf, "CT"] = ct.stf(design.loops[stf], design.ntf, frequency)
    return transfer, {key: 1 - values for key, values in transfer.items()}


def sqnr_formula(order, bits, osr, level_db=LEVEL_DBFS):
    """Peak SQNR of Broadband Direct RF Digitization Receivers, eq. (1.20), moved to level_db."""
    peak = 6.02 * bits + 1.76 + (20 * order + 10) * np.log10(osr) - 10 * np.log10(np.pi ** (2 * order) / (2 * order + 1))
    return float(peak + level_db)


def sqnr_ntf(target, bits, level_db=LEVEL_DBFS):
    """SQNR of the linear model, with levels spread over +-1 and white noise shaped by |NTF| in band."""
    step = 2.0 / (2**bits - 1)
    frequency = np.linspace(0.0, 0.5 / target.osr, POINTS + 1)
    shaped = np.abs(ntf.factored_response(target.zeros, target.poles, frequency)) ** 2
    noise = step**2 / 12 * 2 * np.trapezoid(shaped, frequency)
    signal_power = 10 ** (level_db / 10) / 2
    return float(10 * np.log10(signal_power / noise))


def build(spec, path):
    """NTF, DT prototypes and CT loops for both STF options, with their figures."""
    loop = settings.read(spec, path)
    try:
        target = ntf.synthesize(loop.order, loop.osr, loop.zeros, loop.bound)
        ct.validate_eld(loop.eld)
        if loop.stf not in cifb.STFS:
            raise SpecError(f"field 'stf' = {loop.stf!r} must be one of {', '.join(cifb.STFS)}")
        prototypes = {stf: cifb.realize(target, stf) for stf in cifb.STFS}
        loops = {stf: ct.realize(target, loop.eld, stf) for stf in cifb.STFS}
    except SpecError as error:
        raise SpecError(f"{path} [modulator]: {error}") from None

    # take the DC gains from the polynomials and the rest from a grid in units of fs
    design = Design(loop, target, prototypes, loops, {})
    band = loop.bw_hz / loop.fs_hz
    frequency = np.unique(np.concatenate([np.linspace(0, band, POINTS + 1)[1:], np.linspace(band, 0.5, 10 * POINTS + 1)]))
    transfer, residue = responses(design, frequency)
    for stf in cifb.STFS:
        numerator, denominator = cifb.transfer(prototypes[stf])[1]
        dc_gains = {
            "DT": float(np.real(np.polyval(numerator, 1.0) / np.polyval(denominator, 1.0))),
            "CT": float(np.real(ct.stf(loops[stf], target, [0.0])[0])),
        }
        for kind, dc_gain in dc_gains.items():
            gain, gain_at, flat = out_of_band(frequency, transfer[stf, kind], band)
            largest, largest_at = peak_between(frequency, residue[stf, kind], 0.0, band)
            design.figures[stf, kind] = Figures(
                dc_gain, float(decibels(gain)), gain_at * loop.fs_hz, flat, float(decibels(largest)), largest_at * loop.fs_hz
            )
    return design


def polynomial(coefficients):
    """Coefficients of z^0, z^-1, ... as text."""
    terms = []
    for power, value in enumerate(np.real(coefficients)):
        if abs(value) < 1e-12:
            continue
        sign = "-" if value < 0 else "+"
        size = abs(value)
        number = "" if power and abs(size - 1) < 1e-12 else f"{size:.6g}"
        symbol = f"z^-{power}" if power else ""
        terms.append((sign, " ".join(part for part in (number, symbol) if part)))
    if not terms:
        return "0"
    text = ("-" if terms[0][0] == "-" else "") + terms[0][1]
    return text + "".join(f" {sign} {term}" for sign, term in terms[1:])


def fraction(numerator, denominator):
    top, bottom = polynomial(numerator), polynomial(denominator)
    if bottom == "1":
        return top
    return f"({top}) / ({bottom})"


def roots_text(values):
    parts = []
    for value in np.sort_complex(np.asarray(values, dtype=complex)):
        if abs(value.imag) < 1e-9:
            parts.append(f"{value.real:.4f}")
        elif value.imag > 0:
            parts.append(f"{value.real:.4f} +- {value.imag:.4f}j")
    return ", ".join(parts)


def rounded(value):
    return 0.0 if abs(value) < 1e-12 else value


def shown_db(value):
    return f"below {SHOWN_FLOOR_DB:.0f} dB" if value <= SHOWN_FLOOR_DB else f"{value:.3f} dB"


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def table(design, path):
    loop, target = design.settings, design.ntf
    poles = ct.closed_loop_poles(design.loops[loop.stf])
    grid = np.linspace(0, 0.5, ntf.GRID + 1)
    peak, peak_at = ntf.peak(grid, ntf.factored_response(target.zeros, target.poles, grid))
    zeros = "at DC" if loop.zeros == "dc" else "optimised in band"
    bound = "" if loop.bound is None else f", bounded to {loop.bound:g}"
    lines = [
        f"Loop of {path}",
        f"  fs                          {hertz(loop.fs_hz)}",
        f"  BW                          {hertz(loop.bw_hz)}",
        f"  OSR                         {loop.osr:g}",
        f"  order                       {loop.order}, zeros {zeros}{bound}",
        f"  NTF                         {fraction(target.numerator, target.denominator)}",
        f"  NTF zeros                   {roots_text(target.zeros)}",
        f"  NTF poles                   {roots_text(target.poles)}",
        f"  NTF peak gain               {peak:.4f} ({decibels(peak):.2f} dB) at {hertz(peak_at * loop.fs_hz)}",
        f"  SQNR at {LEVEL_DBFS:g} dBFS, eq. 1.20   {sqnr_formula(loop.order, loop.bits, loop.osr):.1f} dB",
        f"  SQNR at {LEVEL_DBFS:g} dBFS, |NTF|      {sqnr_ntf(target, loop.bits):.1f} dB",
        "",
        "DT prototype, CIFB",
        f"  {'integrator':<12}{'a':>10}{'b unity':>10}{'b filt.':>10}{'c':>10}{'g':>10}",
    ]
    unity, filtering = design.prototypes["unity"], design.prototypes["filtering"]
    for index in range(loop.order):
        lines.append(
            f"  {index + 1:<12}{unity.a[index]:10.5f}{unity.b[index]:10.5f}{filtering.b[index]:10.5f}"
            f"{unity.c[index]:10.5f}{unity.g[index]:10.5f}"
        )
    lines.append(f"  {'comparator':<12}{'':>10}{unity.b[-1]:10.5f}{filtering.b[-1]:10.5f}")

    # list the CT loop
    mapped = design.loops[loop.stf]
    lines += [
        "",
        f"CT loop, NRZ DAC from {loop.eld:g} Ts to {1 + loop.eld:g} Ts, coefficients in units of fs",
        f"  {'integrator':<12}{'a':>10}{'b unity':>10}{'b filt.':>10}{'c':>10}{'g':>10}",
    ]
    for index in range(loop.order):
        lines.append(
            f"  {index + 1:<12}{mapped.a[index]:10.5f}{design.loops['unity'].b[index]:10.5f}"
            f"{design.loops['filtering'].b[index]:10.5f}{mapped.c[index]:10.5f}{mapped.g[index]:10.5f}"
        )
    lines += [
        f"  {'comparator':<12}{'':>10}{design.loops['unity'].b[-1]:10.5f}{design.loops['filtering'].b[-1]:10.5f}",
        f"  k0                          {rounded(mapped.k0):.5f}, a pulse of {rounded(mapped.k0_weight):.5f} on each k0 resistor",
        f"  sampled pulse response      equals 1/NTF - 1 within {mapped.mismatch:.1e} over {ct.CHECK} samples",
        f"  largest closed-loop pole    {ntf.largest(poles):.4f}",
        "",
        "STF and RSTF, out of band from BW to fs/2",
        f"  {'STF':<11}{'loop':<6}{'DC gain':>9}   {'STF out-of-band gain':<28}RSTF in band, largest",
    ]
    for stf in cifb.STFS:
        for kind in ("DT", "CT"):
            figure = design.figures[stf, kind]
            where = "flat" if figure.oob_flat else f"at {hertz(figure.oob_frequency_hz)}"
            gain = f"{shown_db(figure.oob_gain_db)} {where}"
            residue = shown_db(figure.rstf_db)
            if figure.rstf_db > SHOWN_FLOOR_DB:
                residue += f" at {hertz(figure.rstf_frequency_hz)}"
            lines.append(f"  {stf:<11}{kind:<6}{figure.dc_gain:9.5f}   {gain:<28}{residue:<28}".rstrip())

    # list the resistors and capacitors
    lines += [
        "",
        f"RC values, {loop.stf} STF, R = {loop.rin_ohm / 1e3:g} kOhm on the first path into each integrator",
        f"  {'integrator':<12}{'path':<22}{'coefficient':>12}{'RC ns':>12}{'R kOhm':>12}{'C fF':>12}",
    ]
    for row in ct.components(mapped, loop.fs_hz, loop.rin_ohm):
        lines.append(
            f"  {row.integrator:<12}{row.path:<22}{row.coefficient:12.5f}{row.rc_s * 1e9:12.3f}"
            f"{row.r_ohm / 1e3:12.3f}{row.c_f * 1e15:12.2f}"
        )
    if loop.stf == "unity":
        lines.append("  the unity STF also adds the input at the comparator with weight 1")
    return "\n".join(lines)


def plots(design, folder):
    """|NTF|, |STF| and |RSTF| against frequency, as PNG files in folder."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    loop, target = design.settings, design.ntf
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.geomspace(loop.bw_hz / 100, loop.fs_hz / 2, POINTS) / loop.fs_hz
    hertz_axis = frequency * loop.fs_hz
    transfer, residue = responses(design, frequency)

    written = []
    for name, title in (("ntf", "|NTF|"), ("stf", "|STF|"), ("rstf", "|RSTF|")):
        figure, axes = pyplot.subplots(figsize=(7, 4.5))
        if name == "ntf":
            axes.semilogx(hertz_axis, decibels(ntf.factored_response(target.zeros, target.poles, frequency)), label="NTF")
            if loop.bound is not None:
                axes.axhline(decibels(loop.bound), color="grey", linestyle=":", label=f"bound {loop.bound:g}")
        else:
            for (stf, kind), values in (transfer if name == "stf" else residue).items():
                style = "-" if kind == "CT" else "--"
                label = f"{stf}, {kind}"
                if name == "rstf" and decibels(values).max() < BOTTOM_DB:
                    label += " (below the axis)"
                axes.semilogx(hertz_axis, decibels(values), style, label=label)
            if name == "rstf":
                axes.set_ylim(BOTTOM_DB, 20)
        axes.axvline(loop.bw_hz, color="grey", linestyle="-.", label="BW")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel(f"{title} (dB)")
        axes.set_title(f"{title}, order {loop.order}, OSR {loop.osr:g}, ELD {loop.eld:g} Ts")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        written.append(path)
    return written


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(args, scaled=None):
    """The loop command. A scaled(spec, path, design) that is given returns the text of the scaled loop, which is
    printed between the tables and the plots."""
    path = Path(args.spec) if args.spec else ROOT / "design" / "spec.toml"
    spec = load_spec(path)
    design = build(spec, path)
    print(table(design, shown(path)), flush=True)

    # the caller's scaled loop
    if scaled is not None:
        print("", flush=True)
        print(scaled(spec, path, design), flush=True)

    folder = Path(args.out) if args.out else ROOT / "build" / "loop"
    for written in plots(design, folder):
        print(f"  wrote {shown(written)}", flush=True)
    return 0
