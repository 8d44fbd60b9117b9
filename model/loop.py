"""Time-domain model of the loop with the blocks as built.

Time is in clock periods and currents in full scale (FS, the delivered reference), so
with the comparator decision v = +-1 the loop of model/synthesis.py reads

    i      = u + n - (dac1 + m) v            current at the input pins
    dp/dt  = (i - p) / tau                   pins against the mirror's input
    dr/dt  = w1 (p - r)                      integrator 1's own pole
    dx1/dt = k1 r - k1 x1 / (3 k2 A1)        integrator 1 with its DC gain in operation
    dq/dt  = w2 (t(x1) - k2 dac2 v - q)      integrator 2's input pole
    dx2/dt = g2 q - g2 k2 x2 / (k0 A2)       integrator 2 with its DC gain
    y      = x2 - g2 k0 dac0 v - offset      comparator input

n is the input-referred noise of integrator 1 and m the flicker of DAC1's tails, which
DAC1 steers with v, and t(x1) is the current of integrator 1's output transconductor.
The comparator decides v from y at each rising clock edge, and the
retiming flip-flop applies it delay after that edge. The input chopper swaps the pins
between the mirror's wells at the same moment, and because the wells hold a share s of
the input node's capacitance, p becomes (1 - 2 s) p there.

A unit of x1 is one DAC unit (FS/3) of integrator 1's output current over k2, and a
unit of y one DAC unit of comparator input current over k0, so the block simulations
give k1 = 3 k2 w_u1 Ts and g2 = w_u2 Ts k0 / k2 from the unity current-gain frequencies.
x1 is the capacitor voltage of integrator 1 times the transconductor's gm at balance, and
the transconductor is a differential pair, whose output current cannot exceed its tail, so

    t(x1)  = X tanh(x1 / X)                  X: the tail current in units of x1

with X (the block figure compression) fitted to a DC sweep of the capacitor voltage, and
t(x1) = x1 where X is zero.

Between edges the loop is linear but for t(x1), and each sub-step is taken with its exact
transition matrix, so the integration error is that of holding u and n over a sub-step.
The remainder t(x1) - x1 enters q as a third input, ramped over the sub-step from a
predictor at its end.
"""
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.linalg import expm

from . import stream, synthesis

CLOCK = 2.56e6
RECORD = 2 ** 16
SETTLE = 512
SUBSTEPS = 8
RETIME_EDGE = 0.5
STUCK_DB = -100.0
THERMAL_SEED = 1
FLICKER_SEED = 2


def design_coefficients(delay=0.5):
    num, den = synthesis.design_ntf()
    return synthesis.synthesize(num, den, delay)


K0, K1, K2 = design_coefficients()


@dataclass(frozen=True)
class Blocks:
    """block figures of one corner; times in clock periods, rates per period, currents in FS"""
    # integrators
    k1: float = K1
    g2: float = 1.0
    gain1: float = math.inf
    gain2: float = math.inf
    pole1: float = math.inf
    pole2: float = math.inf
    compression: float = 0.0

    # input pins and chopper
    input_tau: float = 0.0
    well_share: float = 0.0

    # dacs against their nominal currents
    dac1: float = 1.0
    dac2: float = 1.0
    dac0: float = 1.0

    # comparator and retiming
    delay: float = 0.5
    offset: float = 0.0
    regeneration: float = 0.0
    decision: float = 0.0

    # one-sided densities in FS^2/Hz, flicker at 1 Hz
    thermal: float = 0.0
    flicker: float = 0.0
    dac_flicker: float = 0.0

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ValueError(f"block figure {field.name} is {value!r}, not a number")
        # a negative k1, g2 or DAC ratio is a sign error in a block, which the loop must show
        for name in ("k1", "g2", "dac1", "dac2", "dac0"):
            if not 0 < abs(getattr(self, name)) < 10:
                raise ValueError(f"block figure {name} = {getattr(self, name):g} has a magnitude outside (0, 10)")
        for name in ("gain1", "gain2"):
            if getattr(self, name) == 0:
                raise ValueError(f"block figure {name} is zero")
        for name in ("pole1", "pole2"):
            if not getattr(self, name) > 0:
                raise ValueError(f"block figure {name} = {getattr(self, name):g} must be positive")
        if not self.compression >= 0:
            raise ValueError(f"block figure compression = {self.compression:g} must not be negative")
        # the tail must carry DAC2's current, or integrator 2 can never balance it
        if self.compressed and self.compression <= K2 * abs(self.dac2):
            raise ValueError(f"block figure compression = {self.compression:g} leaves integrator 1 short "
                             f"of DAC2's current {K2 * abs(self.dac2):g}")
        for name in ("input_tau", "regeneration", "decision", "thermal", "flicker", "dac_flicker"):
            if not 0 <= getattr(self, name) < math.inf:
                raise ValueError(f"block figure {name} = {getattr(self, name):g} must be finite and not negative")
        # a source smaller than the wells leaves a share above one half, and the edge then
        # turns the input node's differential state over
        if not 0 <= self.well_share < 1:
            raise ValueError(f"block figure well_share = {self.well_share:g} lies outside [0, 1)")
        if not 0 < self.delay < 1:
            raise ValueError(f"block figure delay = {self.delay:g} Ts lies outside (0, 1)")
        return self

    @property
    def compressed(self):
        return 0 < self.compression < math.inf


IDEAL = Blocks()


def compression_remainder(scale, x):
    """t(x) - x of integrator 1's output transconductor"""
    return scale * np.tanh(x / scale) - x


class Loop:
    """the loop's matrices for one set of blocks"""

    def __init__(self, blocks=IDEAL, substeps=SUBSTEPS):
        self.blocks = blocks.check()
        if substeps < 2 or substeps % 2:
            raise ValueError("substeps must be even and at least 2")
        self.substeps = substeps
        self._build()

    def _build(self):
        b = self.blocks
        leak1 = b.k1 / (3 * K2 * b.gain1)
        leak2 = b.g2 * K2 / (K0 * b.gain2)

        # states p, r, x1, q, x2 and inputs i (current at the pins, less dac1 v) and v;
        # an absent pole is a state that follows its input within a tiny fraction of a period
        fast = 1e4
        p_rate = 1 / b.input_tau if b.input_tau > 0 else fast
        r_rate = min(b.pole1, fast)
        q_rate = min(b.pole2, fast)
        A = np.zeros((5, 5))
        B = np.zeros((5, 2))
        A[0, 0] = -p_rate
        B[0, 0] = p_rate
        B[0, 1] = -b.dac1 * p_rate
        A[1, 0], A[1, 1] = r_rate, -r_rate
        A[2, 1], A[2, 2] = b.k1, -leak1
        A[3, 2], A[3, 3] = q_rate, -q_rate
        B[3, 1] = -K2 * b.dac2 * q_rate
        A[4, 3], A[4, 4] = b.g2, -leak2
        self.A, self.B = A, B
        self.B_remainder = np.zeros((5, 1))
        self.B_remainder[3, 0] = q_rate

        half = self.substeps // 2
        self.early = self._transition(b.delay / half)
        self.late = self._transition((1 - b.delay) / half)
        self.compressed = b.compressed
        if self.compressed:
            self.early_ramp = self._ramp(b.delay / half)
            self.late_ramp = self._ramp((1 - b.delay) / half)
        self.edge = np.ones(5)
        self.edge[0] = 1 - 2 * b.well_share
        self.direct = b.g2 * K0 * b.dac0

    def _transition(self, step):
        n, m = self.B.shape
        block = np.zeros((n + m, n + m))
        block[:n, :n] = self.A
        block[:n, n:] = self.B
        exact = expm(block * step)
        return exact[:n, :n], exact[:n, n:]

    def _ramp(self, step):
        """the response to the remainder held, and ramped from 0 to 1, over a step"""
        n = self.A.shape[0]
        block = np.zeros((n + 2, n + 2))
        block[:n, :n] = self.A * step
        block[:n, n:n + 1] = self.B_remainder * step
        block[n, n + 1] = 1
        exact = expm(block)
        return exact[:n, n], exact[:n, n + 1]

    def late_decision(self, y):
        """True where the comparator has not resolved y before the retiming edge"""
        b = self.blocks
        if b.regeneration == 0:
            return np.zeros_like(y, dtype=bool)
        current = np.maximum(np.abs(y) / (3 * K0), 1e-30)
        # a decision takes decision periods at 1 FS and one regeneration time more per e-fold
        # below, and it must be there at the falling clock edge that the flip-flop takes it on
        return b.decision + b.regeneration * np.log(1 / current) > RETIME_EDGE

    def run(self, inputs, noise=None, dac_noise=None, initial=1.0):
        """bit streams for inputs of shape (cycles, substeps, count) in FS, from the DAC
        state initial"""
        b = self.blocks
        cycles, substeps, count = inputs.shape
        if substeps != self.substeps:
            raise ValueError(f"inputs carry {substeps} sub-steps, the loop {self.substeps}")
        current = inputs if noise is None else inputs + noise
        half = substeps // 2
        (early_a, early_b), (late_a, late_b) = self.early, self.late
        state = np.zeros((5, count))
        v = np.full(count, float(initial))
        bits = np.empty((cycles, count))
        drive = np.empty((2, count))

        for n in range(cycles):
            y = state[4] - self.direct * v - b.offset
            decided = np.where(y > 0, 1.0, -1.0)
            v_next = np.where(self.late_decision(y), v, decided)
            bits[n] = v_next

            for step in range(substeps):
                if step == half:
                    v = v_next
                    state *= self.edge[:, None]
                a, e = (early_a, early_b) if step < half else (late_a, late_b)
                drive[0] = current[n, step]
                if dac_noise is not None:
                    drive[0] -= dac_noise[n] * v
                drive[1] = v
                if not self.compressed:
                    state = a @ state + e @ drive
                    continue

                # predictor with the remainder held, corrector with it ramped to its end
                held, ramp = self.early_ramp if step < half else self.late_ramp
                start = compression_remainder(b.compression, state[2])
                predicted = a @ state + e @ drive + held[:, None] * start
                change = compression_remainder(b.compression, predicted[2]) - start
                state = predicted + ramp[:, None] * change
        return bits


def noise_sequences(blocks, cycles, substeps, count, seed=0):
    """input-referred noise of integrator 1 for each sub-step, and the flicker of DAC1's
    tails for each period, both in FS and from fixed seeds, moved by seed"""
    thermal = np.zeros((cycles, substeps, count))
    if blocks.thermal > 0:
        generator = np.random.default_rng(THERMAL_SEED + 10 * seed)
        # white noise held over a sub-step: a one-sided density S has a variance of S rate / 2
        rate = CLOCK * substeps
        thermal = generator.standard_normal(thermal.shape) * math.sqrt(blocks.thermal * rate / 2)
    flicker = _flicker(blocks.flicker, cycles, count, FLICKER_SEED + 10 * seed)
    dac = _flicker(blocks.dac_flicker, cycles, count, FLICKER_SEED + 1 + 10 * seed)
    return thermal + flicker[:, None, :], dac


def _flicker(density, cycles, count, seed):
    """one sample a period of noise with a one-sided density of density / f"""
    if density == 0:
        return np.zeros((cycles, count))
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal((cycles, count)), axis=0)
    frequency = np.fft.rfftfreq(cycles, 1 / CLOCK)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density / frequency[1:] * CLOCK / 2)
    return np.fft.irfft(spectrum * shape[:, None], n=cycles, axis=0)


def simulate(blocks, levels, frequency=0.0, cycles=RECORD, settle=SETTLE, substeps=SUBSTEPS, noise=True,
             start=0.0, initial=1.0, seed=0):
    """bit streams of shape (cycles, len(levels)) after settle periods from reset; a level is
    the DC input in FS, or the sine amplitude in FS when a frequency in Hz is given, and the
    sine's phase is that of start seconds at the release"""
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    frequency = np.broadcast_to(np.asarray(frequency, dtype=float), levels.shape)
    loop = Loop(blocks, substeps)
    total = settle + cycles
    half = substeps // 2
    offsets = np.concatenate([(np.arange(half) + 0.5) * blocks.delay / half,
                              blocks.delay + (np.arange(half) + 0.5) * (1 - blocks.delay) / half])
    time = start + (np.arange(total)[:, None, None] + offsets[None, :, None]) / CLOCK
    shape = np.where(frequency > 0, np.sin(2 * np.pi * frequency * time), 1.0)
    inputs = shape * levels
    thermal, dac = noise_sequences(blocks, total, substeps, len(levels), seed) if noise else (None, None)
    return loop.run(inputs, thermal, dac, initial)[settle:]


def sndr_sweep(blocks, amplitudes_dbfs, frequency=4375.0, cycles=RECORD, noise=True):
    """in-band SNDR in dB for each amplitude in dBFS (and frequency in Hz), Hann window"""
    amplitudes = 10 ** (np.atleast_1d(np.asarray(amplitudes_dbfs, dtype=float)) / 20)
    frequency = np.broadcast_to(np.asarray(frequency, dtype=float), amplitudes.shape)
    bits = simulate(blocks, amplitudes, frequency, cycles, noise=noise)
    return np.array([_sndr(bits[:, k], frequency[k]) for k in range(len(amplitudes))])


def _sndr(bits, frequency):
    # a loop that has run away holds one level, which carries neither signal nor noise
    if np.all(bits == bits[0]):
        return STUCK_DB
    return stream.sndr_db(bits, 1 / CLOCK, frequency)


def longest_run(bits):
    """longest run of equal bits in a stream"""
    bits = np.asarray(bits)
    changes = np.flatnonzero(np.diff(bits) != 0)
    edges = np.concatenate([[-1], changes, [len(bits) - 1]])
    return int(np.max(np.diff(edges)))
