#!/usr/bin/env python3
"""Loop coefficients of the second-order CIFB modulator.

Normalised to Ts = 1 and v = +-1, the loop is

    dx1/dt = k1 (u - v)
    dx2/dt = g2 (x1 - k2 v)
    y      = x2 - g2 k0 v

v is held for one period, starting td after the comparator samples y. Because the
quantizer has one bit, g2 only scales y, and the synthesis takes g2 = 1.

The coefficients follow from impulse-invariant matching: the sampled response of y
to one DAC pulse (v = 1 from td to td + 1) must equal the impulse response of the
discrete-time loop filter L(z) = 1 - 1/NTF(z). With v = y + e that loop gives
v = NTF e.
"""
import argparse

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq
from scipy.signal import butter, lfilter

OUT_OF_BAND_GAIN = 1.5
MATCH_SAMPLES = 24
MATCH_TOLERANCE = 1e-9

# states (x1, x2), output y = x2
A = np.array([[0.0, 0.0], [1.0, 0.0]])
C = np.array([0.0, 1.0])


def check_ntf(num, den):
    """Return num and den as float arrays after checking a second-order monic NTF."""
    try:
        num = np.asarray(num, dtype=float)
        den = np.asarray(den, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"NTF coefficients are not numbers: {error}") from None
    if num.ndim != 1 or den.ndim != 1 or len(num) != 3 or len(den) != 3:
        raise ValueError(
            f"NTF must be second order, three coefficients each, got {np.shape(num)} and {np.shape(den)}"
        )
    if not (np.all(np.isfinite(num)) and np.all(np.isfinite(den))):
        raise ValueError("NTF coefficients must be finite")
    if den[0] == 0:
        raise ValueError("NTF denominator has a zero leading coefficient")
    if abs(num[0] / den[0] - 1) > 1e-9:
        raise ValueError(
            f"NTF is not monic: its first impulse-response sample is {num[0] / den[0]:g}, not 1"
        )
    poles = np.roots(den)
    if np.any(np.abs(poles) >= 1):
        raise ValueError(f"NTF has poles on or outside the unit circle: {poles}")
    zeros = np.roots(num)
    if np.any(np.abs(zeros - 1) > 1e-6):
        raise ValueError(
            f"NTF zeros must both sit at z = 1 for a loop of two integrators, got {zeros}"
        )
    return num / den[0], den / den[0]


def loop_filter_response(num, den, samples=MATCH_SAMPLES):
    """Impulse response of L(z) = 1 - 1/NTF(z), samples 0 .. samples-1."""
    impulse = np.zeros(samples)
    impulse[0] = 1.0
    return impulse - lfilter(den, num, impulse)


def state_after(B, duration):
    """State reached from rest after a unit input held for duration through input vector B."""
    block = np.zeros((3, 3))
    block[:2, :2] = A
    block[:2, 2] = B
    return expm(block * duration)[:2, 2]


def pulse_response(B, td, samples=MATCH_SAMPLES):
    """Sampled y for a DAC pulse from td to td + 1 entering through input vector B."""
    response = np.zeros(samples)
    end_state = state_after(B, 1.0)
    for n in range(samples):
        if n <= td:
            continue
        if n < td + 1:
            response[n] = C @ state_after(B, n - td)
        else:
            response[n] = C @ expm(A * (n - td - 1)) @ end_state
    return response


def direct_response(td, samples=MATCH_SAMPLES):
    """Sampled -v for the same pulse, as seen through the k0 path."""
    response = np.zeros(samples)
    for n in range(samples):
        if td <= n < td + 1:
            response[n] = -1.0
    return response


def loop_response(k0, k1, k2, td, samples=MATCH_SAMPLES):
    """Sampled response of y to one DAC pulse for given coefficients (g2 = 1)."""
    return (
        k1 * pulse_response(np.array([-1.0, 0.0]), td, samples)
        + k2 * pulse_response(np.array([0.0, -1.0]), td, samples)
        + k0 * direct_response(td, samples)
    )


def check_delay(td):
    try:
        td = float(td)
    except (TypeError, ValueError):
        raise ValueError(f"excess loop delay must be a number, got {td!r}") from None
    if not np.isfinite(td) or td < 0 or td >= 1:
        raise ValueError(f"excess loop delay must lie in [0, 1) of Ts, got {td}")
    return td


def synthesize(num, den, td):
    """Map an NTF (z polynomials, highest power first) and delay td to (k0, k1, k2)."""
    num, den = check_ntf(num, den)
    td = check_delay(td)
    target = loop_filter_response(num, den)

    # only samples after the first count, since a causal loop has l[0] = 0
    basis = [
        pulse_response(np.array([-1.0, 0.0]), td),
        pulse_response(np.array([0.0, -1.0]), td),
    ]
    if td > 0:
        basis.append(direct_response(td))
    matrix = np.column_stack(basis)[1:]
    solution, *_ = np.linalg.lstsq(matrix, target[1:], rcond=None)
    residual = np.max(np.abs(matrix @ solution - target[1:]))
    if residual > MATCH_TOLERANCE * max(1.0, np.max(np.abs(target))):
        raise ValueError(f"the loop cannot realise this NTF, residual {residual:g}")

    k1, k2 = solution[0], solution[1]
    k0 = solution[2] if td > 0 else 0.0
    return float(k0), float(k1), float(k2)


def realized_ntf(k0, k1, k2, td):
    """NTF (num, den) that the continuous-time loop gives for given coefficients.

    The pulse response times (1 - z^-1)^2 is a short polynomial N, so the loop filter
    is N / (1 - z^-1)^2 and NTF = 1 / (1 - L) = (1 - z^-1)^2 / ((1 - z^-1)^2 - N).
    """
    response = loop_response(k0, k1, k2, td)
    double_zero = np.array([1.0, -2.0, 1.0])
    numerator = np.convolve(response, double_zero)[:4]
    den = np.concatenate([double_zero, [0.0]]) - numerator
    return np.concatenate([double_zero, [0.0]]), den


def design_ntf(out_of_band_gain=OUT_OF_BAND_GAIN):
    """Second-order highpass Butterworth NTF with both zeros at z = 1.

    The corner is solved so that |NTF(-1)| equals the out-of-band gain, with the
    NTF scaled to be monic.
    """
    def denominator(corner):
        _, den = butter(2, corner, btype="highpass")
        return den / den[0]

    def gain_error(corner):
        den = denominator(corner)
        return 4.0 / abs(np.polyval(den, -1.0)) - out_of_band_gain

    corner = brentq(gain_error, 1e-4, 0.999)
    return np.array([1.0, -2.0, 1.0]), denominator(corner)


def simulate(k0, k1, k2, td, u, cycles, steps=64, g2=1.0):
    """Ideal loop with a DC input, simulated on a fine grid; returns the bit stream."""
    dt = 1.0 / steps
    delay_steps = int(round(td * steps))
    x1 = x2 = 0.0
    v_applied = 1.0
    v_next = 1.0
    bits = np.empty(cycles)
    for n in range(cycles):
        y = x2 - g2 * k0 * v_applied
        v_next = 1.0 if y >= 0 else -1.0
        bits[n] = v_next
        for step in range(steps):
            if step == delay_steps:
                v_applied = v_next
            x1_old = x1
            x1 += k1 * (u - v_applied) * dt
            x2 += g2 * (0.5 * (x1_old + x1) - k2 * v_applied) * dt
    return bits


def main():
    parser = argparse.ArgumentParser(description="CIFB loop coefficients for the design NTF")
    parser.add_argument("--delay", type=float, default=0.5, help="excess loop delay in Ts")
    parser.add_argument("--gain", type=float, default=OUT_OF_BAND_GAIN, help="out-of-band gain")
    args = parser.parse_args()

    num, den = design_ntf(args.gain)
    k0, k1, k2 = synthesize(num, den, args.delay)
    print(f"ntf_den = {den[1]:.6f} {den[2]:.6f}")
    print(f"k0 = {k0:.4f}")
    print(f"k1 = {k1:.4f}")
    print(f"k2 = {k2:.4f}")


if __name__ == "__main__":
    main()
