"""Time-domain model of the loop with the blocks as built.

Time is in clock periods and currents in full scale (FS, the delivered reference), so
with the comparator decision v = +-1 the loop of model/synthesis.py reads

    i      = u + n - (dac1 + m) v            current at the input pins
    dp/dt  = (i - g(p)) / tau                pins against the mirror's input
    dr/dt  = w1 (g(p) - r)                   integrator 1's own pole
    dx1/dt = k1 r - k1 x1 / (3 k2 A1)        integrator 1 with its DC gain in operation
    dq/dt  = w2 (x1 - k2 dac2 v - q)         integrator 2's input pole
    dx2/dt = g2 q - g2 k2 x2 / (k0 A2)       integrator 2 with its DC gain
    y      = x2 - g2 k0 dac0 v - offset      comparator input

n is the input-referred noise of integrator 1 and m the flicker of DAC1's tails, which
DAC1 steers with v. The comparator decides v from y at each rising clock edge, and the
retiming flip-flop applies it delay after that edge. The input chopper swaps the pins
between the mirror's wells at the same moment, and because the wells hold a share s of
the input node's capacitance, p becomes (1 - 2 s) p there. Where v changes, DAC1 can
also leave a charge of dac1_edge + dac1_edge_slope p at the pins.

p is the pins' differential voltage over the wells' resistance at the loop's balance
point, so it is a current in FS, and g(p) is the current that the wells take from the
pins at that voltage. Each pin carries the common-mode level c of the same unit, and
each well takes the current h of its own voltage from its pin,

    ep, en = c + p / 2, c - p / 2            the two pins, in the unit of p
    h(e)   = e + a2 e^2 + a3 e^3 + a4 e^4 + a5 e^5
    g(p)   = h(ep) - h(en)
    dc/dt  = -(h(ep) + h(en)) / (2 kc tau)   kc: common-mode over differential capacitance

which is the wells' DC curve, fitted to a sweep of the pin current at the balance point
(a2 to a5 are well_square, well_cube, well_fourth and well_fifth).
The mirror copies the well's current whatever its voltage, so the curve costs nothing in
the steady state, but the charge that the pins and wells exchange at each chopper edge
goes with the voltage, and that voltage is not linear in the current. With every ak at
zero, g(p) = p and c stays at zero.

A unit of x1 is one DAC unit (FS/3) of integrator 1's output current over k2, and a
unit of y one DAC unit of comparator input current over k0, so the block simulations
give k1 = 3 k2 w_u1 Ts and g2 = w_u2 Ts k0 / k2 from the unity current-gain frequencies.
The linear part of the loop is taken over each sub-step with its exact transition matrix,
so with a linear well the integration error is that of holding u and n over a sub-step.
The wells' remainder g(p) - p and the common-mode term enter as two more inputs, taken as
a ramp over the sub-step from a predictor at its end.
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
WELL_SPAN = 1.5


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

    # input pins and chopper
    input_tau: float = 0.0
    well_share: float = 0.0

    # wells' curve and the pins' common-mode capacitance against their differential one
    well_square: float = 0.0
    well_cube: float = 0.0
    well_fourth: float = 0.0
    well_fifth: float = 0.0
    common_capacitance: float = 1.0

    # dacs against their nominal currents
    dac1: float = 1.0
    dac2: float = 1.0
    dac0: float = 1.0

    # charge at the pins per DAC1 transition in FS Ts, of one sign for both directions, and
    # per FS of the pins' differential voltage just before the transition
    dac1_edge: float = 0.0
    dac1_edge_slope: float = 0.0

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
        for name in ("dac1_edge", "dac1_edge_slope"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"block figure {name} = {getattr(self, name):g} must be finite")
        for name in ("input_tau", "regeneration", "decision", "thermal", "flicker", "dac_flicker"):
            if not 0 <= getattr(self, name) < math.inf:
                raise ValueError(f"block figure {name} = {getattr(self, name):g} must be finite and not negative")
        # a source smaller than the wells leaves a share above one half, and the edge then
        # turns the input node's differential state over
        if not 0 <= self.well_share < 1:
            raise ValueError(f"block figure well_share = {self.well_share:g} lies outside [0, 1)")
        if not 0 < self.delay < 1:
            raise ValueError(f"block figure delay = {self.delay:g} Ts lies outside (0, 1)")
        if not 0 < self.common_capacitance < math.inf:
            raise ValueError(f"block figure common_capacitance = {self.common_capacitance:g} must be positive")
        if self.curved:
            if self.input_tau <= 0:
                raise ValueError("a curved well needs the input node's time constant, input_tau is zero")
            # the fit covers about one FS either way; a curve that turns back a little beyond
            # that would let the pins run away
            span = np.linspace(-WELL_SPAN, WELL_SPAN, 401)
            if np.min(well_slope(self.well_coefficients, span)) <= 0:
                raise ValueError(f"the wells' curve {self.well_coefficients} turns back within "
                                 f"{WELL_SPAN:g} FS of the balance point")
        return self

    @property
    def well_coefficients(self):
        return (self.well_square, self.well_cube, self.well_fourth, self.well_fifth)

    @property
    def curved(self):
        return any(value != 0 for value in self.well_coefficients)


IDEAL = Blocks()


def well_remainder(coefficients, w):
    """h(w) - w of the wells' curve, in Horner's form"""
    a2, a3, a4, a5 = coefficients
    return w * w * (a2 + w * (a3 + w * (a4 + w * a5)))


def well_slope(coefficients, w):
    a2, a3, a4, a5 = coefficients
    return 1 + w * (2 * a2 + w * (3 * a3 + w * (4 * a4 + w * 5 * a5)))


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

        half = self.substeps // 2
        self.early = self._transition(b.delay / half)
        self.late = self._transition((1 - b.delay) / half)
        self.edge = np.ones(5)
        self.edge[0] = 1 - 2 * b.well_share
        self.direct = b.g2 * K0 * b.dac0
        self.edge_charge = b.dac1_edge != 0 or b.dac1_edge_slope != 0

        # curved wells: the common-mode level as a sixth state, and the remainder g(p) - p
        # and the common-mode term as inputs
        self.curved = b.curved
        if self.curved:
            c_rate = p_rate / b.common_capacitance
            self.A_wells = np.zeros((6, 6))
            self.A_wells[:5, :5] = A
            self.A_wells[5, 5] = -c_rate
            self.B_wells = np.zeros((6, 2))
            self.B_wells[0, 0] = -p_rate
            self.B_wells[1, 0] = r_rate
            self.B_wells[5, 1] = -c_rate
            self.early_wells = self._ramp(b.delay / half)
            self.late_wells = self._ramp((1 - b.delay) / half)

    def _transition(self, step):
        n, m = self.B.shape
        block = np.zeros((n + m, n + m))
        block[:n, :n] = self.A
        block[:n, n:] = self.B
        exact = expm(block * step)
        return exact[:n, :n], exact[:n, n:]

    def _ramp(self, step):
        """the wells' transition, and the response to their inputs held and ramped over a step"""
        n, m = self.B_wells.shape
        block = np.zeros((n + 2 * m, n + 2 * m))
        block[:n, :n] = self.A_wells * step
        block[:n, n:n + m] = self.B_wells * step
        block[n:n + m, n + m:] = np.eye(m)
        exact = expm(block)
        return exact[:n, :n], exact[:n, n:n + m], exact[:n, n + m:]

    def _wells(self, p, c):
        """g(p) - p and the common-mode term of the wells"""
        coefficients = self.blocks.well_coefficients
        upper = well_remainder(coefficients, c + p / 2)
        lower = well_remainder(coefficients, c - p / 2)
        return np.stack([upper - lower, (upper + lower) / 2])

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
        """bit streams for inputs of shape (cycles, substeps, count) in FS, from rest with
        the DACs at initial"""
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
        if self.curved:
            common = np.zeros(count)
            early_wells, late_wells = self.early_wells, self.late_wells

        for n in range(cycles):
            y = state[4] - self.direct * v - b.offset
            decided = np.where(y > 0, 1.0, -1.0)
            v_next = np.where(self.late_decision(y), v, decided)
            bits[n] = v_next

            for step in range(substeps):
                if step == half:
                    if self.edge_charge:
                        charge = (v_next != v) * (b.dac1_edge + b.dac1_edge_slope * state[0])
                    v = v_next
                    state *= self.edge[:, None]
                    if self.edge_charge:
                        state += self.B[:, :1] * charge
                a, e = (early_a, early_b) if step < half else (late_a, late_b)
                drive[0] = current[n, step]
                if dac_noise is not None:
                    drive[0] -= dac_noise[n] * v
                drive[1] = v
                if not self.curved:
                    state = a @ state + e @ drive
                    continue

                # predictor with the wells' terms held, corrector with them ramped to its end
                decay, held, ramp = early_wells if step < half else late_wells
                start = self._wells(state[0], common)
                state_next = a @ state + e @ drive + held[:5] @ start
                common_next = decay[5, 5] * common + held[5] @ start
                change = self._wells(state_next[0], common_next) - start
                state = state_next + ramp[:5] @ change
                common = common_next + ramp[5] @ change
        return bits


def noise_sequences(blocks, cycles, substeps, count):
    """input-referred noise of integrator 1 for each sub-step, and the flicker of DAC1's
    tails for each period, both in FS and from fixed seeds"""
    thermal = np.zeros((cycles, substeps, count))
    if blocks.thermal > 0:
        generator = np.random.default_rng(THERMAL_SEED)
        # white noise held over a sub-step: a one-sided density S has a variance of S rate / 2
        rate = CLOCK * substeps
        thermal = generator.standard_normal(thermal.shape) * math.sqrt(blocks.thermal * rate / 2)
    flicker = _flicker(blocks.flicker, cycles, count, FLICKER_SEED)
    dac = _flicker(blocks.dac_flicker, cycles, count, FLICKER_SEED + 1)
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
             start=0.0, initial=1.0):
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
    thermal, dac = noise_sequences(blocks, total, substeps, len(levels)) if noise else (None, None)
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
