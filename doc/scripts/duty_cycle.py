"""Loop poles against clock duty cycle"""

import numpy as np

A1, A2, K0 = 1.0, 2.0, 0.875
STEPS = 4000
SAMPLES = 12


def pulse_response(high):
    """Sampled quantizer input for one DAC pulse, falling edge at high * Ts."""
    time = np.arange(SAMPLES * STEPS + 1) / STEPS
    step = 1.0 / STEPS

    # NRZ DAC pulse and the differentiated RZ k0 pulse, both from the falling edge
    dac = ((time >= high) & (time < 1 + high)).astype(float)
    direct = ((time >= high) & (time < 1)).astype(float) - ((time >= 1 + high) & (time < 2)).astype(float)

    # integrate both stages
    first = np.cumsum(A1 * dac) * step
    second = np.cumsum(first + A2 * dac + 2 * K0 * direct) * step
    return second[STEPS::STEPS][: SAMPLES - 1]


def largest_pole(high):
    # samples past the second grow by a constant step, so (1 - z^-1)^2 L(z) is a short polynomial
    response = np.concatenate([[0.0], pulse_response(high)])
    numerator = np.convolve(response, [1, -2, 1])[:5]
    characteristic = np.array([1.0, -2.0, 1.0, 0.0, 0.0]) + numerator
    return np.abs(np.roots(np.trim_zeros(characteristic, "b"))).max()


if __name__ == "__main__":
    print("high time  largest |z|")
    for high in np.arange(0.30, 0.701, 0.05):
        print(f"{100 * high:6.0f} %   {largest_pole(high):.3f}")
