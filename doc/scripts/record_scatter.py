"""Scatter of the sndr bench's records in the behavioural loop"""

import sys

import numpy as np

from simdeltaclock.config import load_design, load_spec
from simdeltaclock.sizing import proof

SHORT_PHASES_DEG = (0.0, 90.0, 180.0, 270.0)


def main(corners=("tt", "ss_hot")):
    spec, design = load_spec(), load_design()
    long_phases = spec["benches"]["sndr"]["long"]["phases_deg"]
    print(f"{'corner':<8}{'form':<7}{'phases deg':<24}{'SQNR dB each':<36}{'mean':>7}{'std':>7}")
    for corner in corners:
        for form, phases in (("short", SHORT_PHASES_DEG), ("long", long_phases)):
            print(f"record scatter: {corner} {form} form", file=sys.stderr, flush=True)
            values, _ = proof.sndr_prediction(spec, design, corner, form, list(phases))
            each = " ".join(f"{value:.2f}" for value in values)
            print(f"{corner:<8}{form:<7}{' '.join(f'{phase:g}' for phase in phases):<24}{each:<36}{np.mean(values):7.2f}{np.std(values, ddof=1):7.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
