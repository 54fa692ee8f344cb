"""OTA predictions against ngspice, as an rst table"""

import contextlib
import sys

from simdeltaclock.sizing import proof

FIGURES = {"gm1": ("gm1", "uS", 1e6), "gbw": ("GBW", "MHz", 1e-6), "noise": ("Noise", "nV/rtHz", 1e9)}
HEADINGS = ("OTA", "Corner", "Figure", "Predicted", "Measured", "Error", "Limit", "Result")


def cells(row):
    record = row.agreement
    label, unit, scale = FIGURES[row.figure]
    if record.kind == "db":
        error, limit = f"{record.error:+.2f} dB", f"{record.tolerance:g} dB"
    else:
        error, limit = f"{100 * record.error:+.1f} %", f"{100 * record.tolerance:g} %"
    result = ("holds" if record.holds else "misses") if row.held else "reported"
    return (
        row.cell, row.corner, f"{label} {unit}", f"{scale * record.predicted:.1f}", f"{scale * record.measured:.1f}",
        error, limit, result,
    )


def table(rows):
    lines = [HEADINGS, *(cells(row) for row in rows)]
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADINGS))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(HEADINGS, widths)).rstrip(), rule]
    text += ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in lines[1:]]
    return "\n".join([*text, rule])


if __name__ == "__main__":
    # run the benches with their progress on stderr, so stdout holds only the table
    with contextlib.redirect_stdout(sys.stderr):
        rows = proof.compare(folder=proof.RUNS)
        verdict = proof.check(proof.held(rows))
    print(table(rows))
    if not verdict.holds:
        print(f"{len(verdict.misses)} held row(s) miss: {', '.join(record.name for record in verdict.misses)}", file=sys.stderr)
        sys.exit(1)
