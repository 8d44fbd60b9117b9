"""Block simulations of one corner for the loop model, and the model's figures from them.

The decks run in the signoff run folder, on the cells and models that signoff configured
for the bench (cells.spice and the header of run.sp), so each run simulates its own blocks.
"""
import math
import os
import re
import subprocess
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
from model import loop  # noqa: E402
import gain  # noqa: E402
from stream import RecordError, read_table  # noqa: E402

DECKS = ["model", "transconductor", "integrator", "g2", "comparator"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# integrator bench windows, as its post line in signoff/curwake.toml reads them
GAIN_FIRST = 39.5e-6
GAIN_SECOND = 89.5e-6
GAIN_WINDOW = 1.5625e-6
GAIN_COUNT = 8

NOISE_BAND = (10.0, 300e3)
# the signal band, above the lowest in-band bin of a 4096-cycle record, over which the
# model's white input noise takes the mean of the input-referred density
SIGNAL_BAND = (1.25e3, 20e3)

# output transconductor: the sweep must run to 1.5 linear ranges either way, where tanh
# reaches 0.9, and the fit must follow it to 1% of the tail
TRANSCONDUCTOR_REACH = 1.5
TRANSCONDUCTOR_MISFIT = 0.01
TRANSCONDUCTOR_HOLD_MV = 1.0
TRANSCONDUCTOR_HELD = 0.5

# phase of an ideal integrator of the design's sign: the model deck feeds integrator 1's
# pins and reads the current that it draws from integrator 2's wells, which lags by 90
# degrees, and the g2 bench feeds integrator 2's wells and reads the current it draws from
# the comparator, which leads by 90 degrees
INT1_PHASE = -90.0
INT2_PHASE = 90.0
ADMITTANCE_FREQUENCY = 100e3


class BlockError(RuntimeError):
    pass


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise BlockError("SIGNOFF_DIR is not set, so there is no run folder")
    return Path(path)


def header(work):
    """models, corner and cells of this run, from the deck signoff wrote"""
    named = os.environ.get("SIGNOFF_HEADER")
    if named and Path(named).is_file():
        return Path(named).read_text().splitlines() + [f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines = (work / "run.sp").read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return lines[:index + 1]
    raise BlockError("run.sp holds no '.include cells.spice' line")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def compose(head, body):
    """a block deck from the run's header and a bench body; the run's parameters go in
    again after the body, as signoff does, because an included default such as cpin
    would otherwise override them"""
    parameters = [line for line in head if line.strip().lower().startswith(".param")]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(body)
    return head + body[:at] + parameters + body[at:]


def run_deck(work, name):
    """run benches/NAME.sp on this run's header and cells, return what it printed"""
    body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    deck = work / f"block_{name}.sp"
    deck.write_text("\n".join(compose(header(work), body)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"block_{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise BlockError(f"the {name} deck failed ({reason}); see {deck.with_suffix('.log')}")
    return figures(log)


def need(found, deck, *names):
    values = []
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise BlockError(f"the {deck} deck printed no {name}")
        values.append(value)
    return values


def read_columns(path, count):
    """the scale and count vectors of a wrdata file"""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * count or not np.all(np.isfinite(table)):
        raise BlockError(f"{path} does not hold {count} finite vectors")
    return table[:, 0], table[:, 1::2]


def unity_crossing(frequency, magnitude):
    """first frequency at which a falling magnitude crosses 1, interpolated in log-log"""
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(below) == 0:
        raise BlockError("the response never falls through unity")
    k = below[0]
    x = np.log(frequency[k:k + 2])
    y = np.log(magnitude[k:k + 2])
    return float(np.exp(x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def integrator_sign(phase_deg, design_deg):
    """+1 where an integrator's phase lies on the side of the design's, -1 where it is inverted"""
    return 1.0 if phase_deg * design_deg > 0 else -1.0


def integrator_lag(phase_deg):
    """phase lag against an ideal integrator of either sign, degrees"""
    return 90 - phase_deg if phase_deg > 0 else -90 - phase_deg


def fit_noise(frequency, density):
    """white, 1/f and f^2 parts of a one-sided density, fitted with equal relative weight;
    the f^2 part is the noise behind integrator 1 referred back through its gain"""
    keep = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    f, s = frequency[keep], density[keep]
    if len(f) < 6:
        raise BlockError("too few noise points in the fit band")
    matrix = np.column_stack([1 / s, 1 / (f * s), f ** 2 / s])
    parts, *_ = np.linalg.lstsq(matrix, np.ones(len(f)), rcond=None)
    return tuple(max(part, 0.0) for part in parts)


def read_sweep(path, count):
    """the sweep and count vectors of a wrdata file of a dc sweep"""
    scale, columns = read_columns(path, count)
    if len(scale) < 8 or np.any(np.diff(scale) <= 0):
        raise BlockError(f"{path} is not a rising sweep of at least 8 points")
    return scale, columns


def band_density(frequency, density, band=SIGNAL_BAND):
    """mean of a one-sided density over a band, trapezoid in frequency"""
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise BlockError(f"the noise runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not over {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    s = np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))
    return float(np.sum((s[1:] + s[:-1]) / 2 * np.diff(f)) / (high - low))


def integrator1(work, reference):
    """k1, input pole, well share, own pole and noise of integrator 1 from the model deck's files"""
    frequency, columns = read_columns(work / "model_ac.txt", 6)
    response = columns[:, 0] + 1j * columns[:, 1]
    voltage = columns[:, 2] + 1j * columns[:, 3]
    current = columns[:, 4] + 1j * columns[:, 5]
    omega = 2 * np.pi * frequency

    # the pins' whole admittance and the macro's own, per differential unit
    total = 1 / voltage
    macro = current / voltage
    point = int(np.argmin(np.abs(frequency - ADMITTANCE_FREQUENCY)))
    resistance = 1 / macro[0].real
    capacitance = total[point].imag / omega[point]
    well = macro[point].imag / omega[point]
    if not (resistance > 0 and capacitance > 0 and 0 <= well < capacitance):
        raise BlockError(f"input admittance out of range: {resistance:g} Ohm, {capacitance:g} F, {well:g} F")
    tau = resistance * capacitance

    unity = unity_crossing(frequency, np.abs(response))
    phase = float(np.degrees(np.angle(np.interp(np.log(unity), np.log(frequency), response.real)
                                      + 1j * np.interp(np.log(unity), np.log(frequency), response.imag))))
    w_unity = 2 * np.pi * unity
    lag_input = math.degrees(math.atan(w_unity * tau))
    lag_rest = integrator_lag(phase) - lag_input
    ts = 1 / loop.CLOCK
    pole = w_unity * ts / math.tan(math.radians(lag_rest)) if lag_rest > 0.5 else math.inf
    k1 = integrator_sign(phase, INT1_PHASE) * 3 * loop.K2 * w_unity * math.sqrt(1 + (w_unity * tau) ** 2) * ts

    # input-referred noise: integrator 1's output noise over its response
    noise_frequency, noise = read_columns(work / "model_noise.txt", 1)
    magnitude = np.exp(np.interp(np.log(noise_frequency), np.log(frequency), np.log(np.abs(response))))
    white, flicker, behind = fit_noise(noise_frequency, (noise[:, 0] / magnitude) ** 2)
    dac_frequency, dac_noise = read_columns(work / "model_dac_noise.txt", 1)
    _, dac_flicker, _ = fit_noise(dac_frequency, dac_noise[:, 0] ** 2)

    scale = (reference * 1e-9) ** 2
    return {
        "k1": k1, "input_tau": tau / ts, "well_share": well / capacitance, "pole1": pole,
        "white": white / scale, "flicker_chopped": flicker / scale, "dac_flicker": 3 * dac_flicker / scale,
        "behind": behind / scale,
        "int1_unity_khz": unity / 1e3, "int1_unity_deg": phase, "input_resistance_kohm": resistance / 1e3,
        "input_capacitance_pf": capacitance * 1e12, "well_capacitance_ff": well * 1e15,
    }


def tanh_curve(voltage, current_offset, tail, centre, linear_range):
    return current_offset + tail * np.tanh((voltage - centre) / linear_range)


def transconductor_curve(voltage, current):
    """the tail (nA), centre (V), linear range (V) and largest misfit (nA) of a tanh fitted to the
    output current (nA) against the capacitor's voltage (V)"""
    if len(voltage) < 16 or not np.all(np.isfinite(current)) or np.ptp(current) <= 0:
        raise BlockError("the transconductor's sweep holds no current")
    slope = np.gradient(current, voltage)
    middle = int(np.argmax(np.abs(slope)))
    tail = np.ptp(current) / 2 * np.sign(slope[middle])
    guess = [np.mean(current), tail, voltage[middle], abs(tail / slope[middle])]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            found, _ = curve_fit(tanh_curve, voltage, current, p0=guess, maxfev=4000)
    except (RuntimeError, ValueError) as error:
        raise BlockError(f"no tanh fits the transconductor's sweep: {error}") from None
    current_offset, tail, centre, linear_range = (float(value) for value in found)
    if not linear_range > 0:
        raise BlockError(f"the transconductor's fit has a linear range of {linear_range:g} V")
    misfit = float(np.max(np.abs(tanh_curve(voltage, *found) - current)))
    return tail, centre, linear_range, misfit


def transconductor(work, reference):
    """integrator 1's output current against its capacitor's voltage from the transconductor
    deck's sweep, and the compression scale in units of x1; reference in nA"""
    forced, columns = read_sweep(work / "model_transconductor.txt", 2)
    voltage, current = columns.T

    # a step where the plates do not hold the forced voltage is dropped, and the reach below
    # still needs the compression on both sides
    held = np.abs(voltage - forced) * 1e3 <= TRANSCONDUCTOR_HOLD_MV
    if np.count_nonzero(held) < TRANSCONDUCTOR_HELD * len(forced):
        raise BlockError(f"the plates hold the forced voltage at only {np.count_nonzero(held)} "
                         f"of {len(forced)} steps")
    voltage, current = voltage[held], current[held]
    tail, centre, linear_range, misfit = transconductor_curve(voltage, current)

    reach = np.array([np.min(voltage) - centre, np.max(voltage) - centre]) / linear_range
    if reach[0] > -TRANSCONDUCTOR_REACH or reach[1] < TRANSCONDUCTOR_REACH:
        raise BlockError(f"the transconductor's sweep runs {reach[0]:.3g} to {reach[1]:.3g} linear ranges, "
                         f"not into the compression at {TRANSCONDUCTOR_REACH:g} either way")
    if misfit > TRANSCONDUCTOR_MISFIT * abs(tail):
        raise BlockError(f"the tanh misses the transconductor's sweep by {misfit:.3g} nA "
                         f"against a tail of {abs(tail):.4g} nA")

    # a unit of x1 is a DAC unit of the output current over k2
    return {
        "compression": loop.K2 * abs(tail) / (reference / 3),
        "transconductor_tail_na": abs(tail), "transconductor_range_mv": linear_range * 1e3,
        "transconductor_gm_us": abs(tail) / linear_range * 1e-3, "transconductor_centre_mv": centre * 1e3,
        "transconductor_misfit_na": misfit, "transconductor_dropped": float(np.count_nonzero(~held)),
    }


def integrator1_noise(work):
    """in-band input noise of integrator 1 by device, from the .noise deck of the noisy sine
    bench on this run's header and cells: (kept, white) in A^2/Hz"""
    import noisebench
    try:
        return noisebench.model_noise(work, header(work))
    except noisebench.NoiseError as error:
        raise BlockError(f"integrator 1's noise: {error}") from None


def integrator1_gain(work):
    try:
        time, output, drive = read_table(work / "integrator.txt", ["iout", "inet"])
        levels = []
        for start in (GAIN_FIRST, GAIN_SECOND):
            means = gain.window_means(time, [output, drive], start, GAIN_WINDOW, GAIN_COUNT)
            levels.append(gain.settled_level(*means, 1e-9))
        return gain.dc_gain(*levels)
    except RecordError as error:
        raise BlockError(f"integrator 1's gain in operation: {error}") from None


def measure(work, done=(), noise=True):
    """run the block decks (those not in done) and return (Blocks, printed block figures);
    without noise the .noise deck is not run and the blocks carry no thermal noise"""
    # each deck is its own single-threaded ngspice run, so they run beside each other
    todo = [name for name in DECKS if name not in done]
    with ThreadPoolExecutor(max_workers=max(len(todo), 1)) as pool:
        ran = dict(zip(todo, pool.map(lambda name: run_deck(work, name), todo)))
    printed = {name: ran[name] if name in ran else figures((work / "run.log").read_text()) for name in DECKS}

    reference, servo_high, servo_low, dac2_high, dac2_low, dac0_high, dac0_low = need(
        printed["model"], "model", "reference_na", "servo_high_na", "servo_low_na",
        "dac2_na", "dac2_low_na", "dac0_na", "dac0_low_na")
    if not reference > 0:
        raise BlockError(f"the reference delivers {reference:g} nA")
    unit = reference / 3
    first = integrator1(work, reference)
    thermal, white = integrator1_noise(work) if noise else (0.0, 0.0)
    first["thermal"] = thermal / (reference * 1e-9) ** 2
    output = transconductor(work, reference)
    gain1 = integrator1_gain(work)

    g2, unity2, deg2, gain2_db = need(printed["g2"], "g2", "g2", "int2_unity_khz", "int2_unity_deg", "int2_dc_gain_db")
    lag2 = integrator_lag(deg2)
    w2 = 2 * math.pi * unity2 * 1e3 / loop.CLOCK
    pole2 = w2 / math.tan(math.radians(lag2)) if lag2 > 0.5 else math.inf

    delay, delay_1u, retime, offset = need(printed["comparator"], "comparator",
                                           "delay_ns", "delay_1u_ns", "retime_ns", "offset_na")
    regeneration = max(delay - delay_1u, 0.0) / math.log(10)

    blocks = loop.Blocks(
        k1=first["k1"], g2=integrator_sign(deg2, INT2_PHASE) * g2, gain1=gain1, gain2=10 ** (gain2_db / 20), pole1=first["pole1"], pole2=pole2,
        compression=output["compression"], input_tau=first["input_tau"], well_share=first["well_share"],
        dac1=(servo_high - servo_low) / reference, dac2=(dac2_high - dac2_low) / 2 / unit,
        dac0=(dac0_high - dac0_low) / 2 / unit, delay=0.5 + retime * 1e-9 * loop.CLOCK,
        offset=3 * loop.K0 * offset / reference, regeneration=regeneration * 1e-9 * loop.CLOCK,
        decision=delay_1u * 1e-9 * loop.CLOCK, thermal=first["thermal"], flicker=0.0,
        dac_flicker=first["dac_flicker"],
    )
    try:
        blocks.check()
    except ValueError as error:
        raise BlockError(str(error)) from None

    report = {
        "reference_na": reference, "int1_gain_db": math.copysign(20 * math.log10(abs(gain1)), gain1),
        "int1_unity_khz": first["int1_unity_khz"], "int1_unity_deg": first["int1_unity_deg"],
        "input_resistance_kohm": first["input_resistance_kohm"],
        "input_capacitance_pf": first["input_capacitance_pf"], "well_capacitance_ff": first["well_capacitance_ff"],
        **{name: value for name, value in output.items() if name != "compression"},
        "int2_unity_khz": unity2, "int2_unity_deg": deg2, "int2_gain_db": gain2_db,
        "comparator_delay_ns": delay, "comparator_delay_1u_ns": delay_1u, "retime_ns": retime,
        "comparator_offset_na": offset,
        "thermal_pa_rthz": 1e3 * math.sqrt(first["thermal"]) * reference,
        "white_pa_rthz": 1e12 * math.sqrt(white),
        "wide_fit_white_pa_rthz": 1e3 * math.sqrt(first["white"]) * reference,
        "dac1_flicker_pa_at_1khz": 1e3 * math.sqrt(first["dac_flicker"] / 1e3) * reference,
        "chopped_flicker_pa_at_1khz": 1e3 * math.sqrt(first["flicker_chopped"] / 1e3) * reference,
        "behind_pa_at_20khz": 1e3 * math.sqrt(first["behind"]) * 20e3 * reference,
    }
    return blocks, report


def print_blocks(blocks, report):
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    for name, value in vars(blocks).items():
        if math.isfinite(value):
            print(f"model_{name} = {value:.6g}")
    print("note: the noise figures are estimates from .noise with the chopper at rest. The model takes "
          "thermal_pa_rthz, the mean from 1.25 to 20 kHz of integrator 1's input-referred density by device "
          "without the flicker of the devices between the choppers, as white noise at the input, and "
          "dac1_flicker_pa_at_1khz steered by the bit")
