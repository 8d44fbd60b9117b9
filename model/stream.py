#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

OSR = 64
MEAN_CYCLES = 256
SNDR_CYCLES = 4096
SIGNAL_HALF_WIDTH = 2
SAMPLE_LEAD = 0.02

# integrator 1's input node: each pin carries the source's capacitance (the bench's cpin) and
# the wells with their wiring, and the input capacitor (two 16 um MIM units) joins the pins
SOURCE_CAPACITANCE = 2e-12
PIN_TO_GROUND = 0.18e-12
INPUT_CAP_UNITS = 2
INPUT_CAP_SIDE_UM = 16.0
INPUT_CAP_WIRING = 49.5e-15

# integrator 1's plates: six 28 um units between them and one 20 um unit from each to ground
FLOATING_UNITS = 6
FLOATING_SIDE_UM = 28.0
GROUNDED_SIDE_UM = 20.0
FULL_SCALE = 1e-6

# the plates take 0.29 to 0.31 of the differential charge that leaves the pins at the nominal
# corners, not the mirror's 0.5, so part of the wells' current is not mirrored; the share is the
# one that makes the figure smooth across the window's start in the dc bench's records
PLATE_SHARE = 0.30

# cap_mim_m3_1 area (F/um2) and perimeter (F/um) capacitance at the kit's cap settings, and the
# shrink of each drawn side (m3_dw); the tolerance on m3 width is left out, at most 0.5% of C
MIM = {"typ": (2.00e-15, 0.19e-15), "high": (2.231e-15, 0.35e-15), "low": (1.778e-15, 0.03e-15)}
MIM_SHRINK_UM = 0.025


class RecordError(ValueError):
    pass


def resolve(path):
    path = Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def read_table(path, names):
    """time and one array per name from an ngspice wrdata file of those vectors"""
    path = resolve(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error

    rows = [line.split() for line in lines if line.strip()]
    if rows and not _numeric(rows[0]):
        rows = rows[1:]
    if not rows:
        raise RecordError(f"{path} holds no samples")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path} is not a table of numbers") from error

    # wrdata repeats the time column before every vector unless wr_singlescale is set
    count = len(names)
    if table.ndim != 2:
        raise RecordError(f"{path} has rows of unequal length")
    if table.shape[1] == 2 * count:
        times = table[:, 0::2]
        if not np.all(times == times[:, :1]):
            raise RecordError(f"{path} has time columns that disagree")
        time, values = table[:, 0], table[:, 1::2]
    elif table.shape[1] == count + 1:
        time, values = table[:, 0], table[:, 1:]
    else:
        raise RecordError(f"{path} has {table.shape[1]} columns, expected {' '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} has a non-finite value")

    # wrdata prints ten significant digits, so two solver points a fraction of a
    # picosecond apart can print as one time. keep the later of them
    step = np.diff(time)
    if np.any(step < 0):
        raise RecordError(f"{path} has a time that goes back")
    keep = np.concatenate([step > 0, [True]])
    time, values = time[keep], values[keep]
    if len(time) < 2:
        raise RecordError(f"{path} holds fewer than two distinct times")
    return (time,) + tuple(values.T)


def read_record(path):
    """time, clk, bit and valid from an ngspice wrdata file of v(clk) v(bit) v(valid)"""
    return read_table(path, ["v(clk)", "v(bit)", "v(valid)"])


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def clock_edges(time, clk):
    """times of the rising edges of clk, and its swing's midpoint"""
    low, high = np.min(clk), np.max(clk)
    if high - low < 0.5:
        raise RecordError(f"clk swings {high - low:.3g} V only")
    threshold = (low + high) / 2

    above = clk >= threshold
    crossing = np.nonzero(~above[:-1] & above[1:])[0]
    if len(crossing) < 3:
        raise RecordError(f"clk has {len(crossing)} rising edges")
    before, after = crossing, crossing + 1
    edges = time[before] + (threshold - clk[before]) * (time[after] - time[before]) / (clk[after] - clk[before])
    return edges, threshold


def sample_times(time, clk):
    """the moment at which each cycle is sampled, and the clock period"""
    edges, _ = clock_edges(time, clk)
    period = float(np.median(np.diff(edges)))

    # sample 2% of a period ahead of the edge, before anything that the edge moves
    moments = edges - SAMPLE_LEAD * period
    return moments[moments > time[0]], period


def sample_cycles(time, clk, bit, valid):
    """bit and valid just before each rising edge of clk, and the clock period"""
    _, threshold = clock_edges(time, clk)
    moments, period = sample_times(time, clk)
    bits = np.interp(moments, time, bit) > threshold
    valids = np.interp(moments, time, valid) > threshold
    return bits, valids, period


def window_first(valids, cycles, burst=1):
    """index of the first valid cycle of a burst that stays valid for the given cycles"""
    rises = np.nonzero(valids & ~np.concatenate([[False], valids[:-1]]))[0]
    if len(rises) < burst:
        raise RecordError(f"valid rises {len(rises)} times, burst {burst} asked for")
    first = int(rises[burst - 1])
    window = slice(first, first + cycles)
    count = int(np.sum(valids[window]))
    if count < cycles:
        falls = [int(n) for n in np.nonzero(~valids[window])[0][:1]]
        lows = int(np.sum(~valids[window]))
        raise RecordError(f"{count} valid cycles after valid rose, {cycles} needed (valid rose at cycle {first} of "
                          f"{len(valids)} recorded, {lows} cycles low in the window"
                          + (f" from cycle {first + falls[0]} on)" if falls else ")"))
    return first


def valid_stream(bits, valids, cycles, burst=1):
    """the given number of cycles as +1 and -1, from the first valid cycle of a burst"""
    first = window_first(valids, cycles, burst)
    return 2.0 * bits[first:first + cycles] - 1.0


def stream_mean(stream):
    return float(np.mean(stream))


def mean_error(stream, target):
    return abs(stream_mean(stream) - target)


def mim_capacitance(side_um, setting):
    if setting not in MIM:
        raise RecordError(f"cap setting {setting!r} is not one of {', '.join(MIM)}")
    area, perimeter = MIM[setting]
    side = side_um - MIM_SHRINK_UM
    return area * side * side + perimeter * 4 * side


def pin_capacitance(setting="typ", source=SOURCE_CAPACITANCE):
    """capacitance that differential current into the pins charges, as inp - inn"""
    between = INPUT_CAP_UNITS * mim_capacitance(INPUT_CAP_SIDE_UM, setting) + INPUT_CAP_WIRING
    return source + PIN_TO_GROUND + 2 * between


def plate_capacitance(setting="typ"):
    """capacitance that differential current into the plates charges, as zp - zn"""
    floating = FLOATING_UNITS * mim_capacitance(FLOATING_SIDE_UM, setting)
    return 2 * floating + mim_capacitance(GROUNDED_SIDE_UM, setting)


def held_cycles(pins, plates, period, setting="typ", source=SOURCE_CAPACITANCE):
    """full-scale cycles of input error held on the pins and on the plates, from their differential
    voltages; input above the feedback raises inp over inn and, once mirrored, pulls zp below zn"""
    charge = FULL_SCALE * period
    return pins * pin_capacitance(setting, source) / charge - plates * plate_capacitance(setting) / (PLATE_SHARE * charge)


def fine_mean(stream, held_start, held_end):
    """stream mean corrected by the input error that the window leaves held in integrator 1,
    which the bits have not yet shown"""
    return stream_mean(stream) + (held_end - held_start) / len(stream)


def window_ends(record, moments, period, first, cycles):
    """each recorded vector at the falling clock edges that open and close the window, just
    before the DACs and the choppers move"""
    if first + cycles >= len(moments):
        raise RecordError(f"the record ends before the falling edge that closes the window at cycle {first + cycles}")
    time, *vectors = record
    ends = moments[[first, first + cycles]] + (SAMPLE_LEAD - 0.5) * period
    if ends[0] < time[0] or ends[1] > time[-1]:
        raise RecordError(f"the nodes are recorded from {time[0]:g} s to {time[-1]:g} s, "
                          f"not over the window from {ends[0]:g} s to {ends[1]:g} s")
    return [np.interp(ends, time, vector) for vector in vectors]


def spice_value(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip().lower()
    try:
        if text and text[-1] in scales:
            return float(text[:-1]) * scales[text[-1]]
        return float(text)
    except ValueError as error:
        raise RecordError(f"{text!r} is not a capacitance") from error


def sndr_db(stream, period, frequency=None):
    """in-band SNDR of a +1/-1 stream, Hann window, band fs / (2 OSR)"""
    count = len(stream)
    band = count // (2 * OSR)
    if band < 1:
        raise RecordError(f"{count} cycles hold no in-band bin")
    # take out the offset as seen through the window, because it would leak
    # into bin 1 and count as noise. a plain mean would carry the leakage of
    # out-of-band tones into bin 1 instead
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    offset = np.sum(stream * window) / np.sum(window)
    samples = (stream - offset) * window
    power = np.abs(np.fft.rfft(samples)) ** 2

    if frequency is None:
        centre = 1 + int(np.argmax(power[1:band + 1]))
    else:
        centre = int(round(frequency * count * period))
        if not 1 <= centre <= band:
            raise RecordError(f"{frequency:g} Hz is bin {centre}, outside bins 1 to {band}")

    in_band = np.zeros(len(power), dtype=bool)
    in_band[1:band + 1] = True
    signal = np.zeros(len(power), dtype=bool)
    signal[max(1, centre - SIGNAL_HALF_WIDTH):centre + SIGNAL_HALF_WIDTH + 1] = True
    noise = float(np.sum(power[in_band & ~signal]))
    if noise <= 0:
        raise RecordError("no power in band outside the signal bins")
    return 10 * np.log10(np.sum(power[in_band & signal]) / noise)


HARMONIC_HALF_WIDTH = 1


def harmonic_figures(stream, period, frequency, orders=(2, 3, 4, 5)):
    """in-band SNDR, each in-band harmonic in dBc and the SNR without the harmonics,
    on the Hann-windowed spectrum of sndr_db. A harmonic of a tone on a bin keeps to
    the window's main lobe, one bin each side"""
    count = len(stream)
    band = count // (2 * OSR)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    offset = np.sum(stream * window) / np.sum(window)
    power = np.abs(np.fft.rfft((stream - offset) * window)) ** 2

    centre = int(round(frequency * count * period))
    if not 1 <= centre <= band:
        raise RecordError(f"{frequency:g} Hz is bin {centre}, outside bins 1 to {band}")

    def bins(middle, half_width):
        mask = np.zeros(len(power), dtype=bool)
        mask[max(1, middle - half_width):middle + half_width + 1] = True
        return mask

    in_band = np.zeros(len(power), dtype=bool)
    in_band[1:band + 1] = True
    signal = bins(centre, SIGNAL_HALF_WIDTH)
    carrier = float(np.sum(power[signal]))
    figures = {}
    harmonics = np.zeros(len(power), dtype=bool)
    for order in orders:
        if order * centre > band:
            continue
        mask = bins(order * centre, HARMONIC_HALF_WIDTH) & in_band & ~signal
        harmonics |= mask
        figures[f"hd{order}_dbc"] = 10 * np.log10(max(float(np.sum(power[mask])), 1e-30) / carrier)
    noise = float(np.sum(power[in_band & ~signal]))
    rest = float(np.sum(power[in_band & ~signal & ~harmonics]))
    if noise <= 0 or rest <= 0:
        raise RecordError("no power in band outside the signal and its harmonics")
    figures["sndr_db"] = 10 * np.log10(carrier / noise)
    figures["snr_db"] = 10 * np.log10(carrier / rest)
    return figures


def overload_figures(moments, bits, valids, start, end, cycles, target):
    """cycles from the start of an overload to the fall of valid, cycles from its end to
    the first valid cycle, and the mean error over the window that begins there"""
    if not moments[0] < start < end < moments[-1]:
        raise RecordError(f"the overload from {start:g} s to {end:g} s is not inside the record")
    first = int(np.searchsorted(moments, start))
    last = int(np.searchsorted(moments, end))

    falls = [n for n in range(max(first, 1), len(valids)) if valids[n - 1] and not valids[n]]
    if not falls:
        raise RecordError("valid never falls after the overload starts")
    if not valids[first - 1]:
        raise RecordError("valid is low when the overload starts")

    back = np.nonzero(valids[last:])[0]
    if len(back) == 0:
        raise RecordError("valid never returns after the overload")
    begin = last + int(back[0])
    window = valids[begin:begin + cycles]
    if len(window) < cycles or not np.all(window):
        raise RecordError(f"valid does not stay high for {cycles} cycles after it returns")
    stream = 2.0 * bits[begin:begin + cycles] - 1.0
    return falls[0] - first, begin - last, mean_error(stream, target)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Stream figures from a wrdata record of v(clk) v(bit) v(valid).")
    commands = parser.add_subparsers(dest="command", required=True)

    mean = commands.add_parser("mean", help="stream mean error over the first valid cycles")
    mean.add_argument("file")
    mean.add_argument("--target", type=float, required=True)
    mean.add_argument("--cycles", type=int, default=MEAN_CYCLES)
    mean.add_argument("--name", default="mean_error")
    mean.add_argument("--burst", type=int, default=1, help="count from the nth rise of valid")

    fine = commands.add_parser("fine", help="stream mean corrected by the error held in integrator 1 at the window's ends")
    fine.add_argument("file")
    fine.add_argument("held", help="wrdata record of v(inp) v(inn) v(xdut.z1p) v(xdut.z1n) from the same run")
    fine.add_argument("--cycles", type=int, default=MEAN_CYCLES)
    fine.add_argument("--name", default="mean_fine")
    fine.add_argument("--burst", type=int, default=1, help="count from the nth rise of valid")
    fine.add_argument("--cap", default=os.environ.get("SIGNOFF_CAP", "typ"),
                      help="the kit's cap setting (default: SIGNOFF_CAP, else typ)")
    fine.add_argument("--cpin", default=os.environ.get("SIGNOFF_CPIN", str(SOURCE_CAPACITANCE)),
                      help="source capacitance per pin (default: SIGNOFF_CPIN, else 2 pF)")

    sndr = commands.add_parser("sndr", help="in-band SNDR from the first valid cycle")
    sndr.add_argument("file")
    sndr.add_argument("--cycles", type=int, default=SNDR_CYCLES)
    sndr.add_argument("--frequency", type=float, help="input frequency in Hz (default: the largest in-band bin)")
    sndr.add_argument("--name", default="sndr_db")
    sndr.add_argument("--burst", type=int, default=1, help="count from the nth rise of valid")

    spectrum = commands.add_parser("spectrum", help="SNDR, in-band harmonics and SNR without them")
    spectrum.add_argument("file")
    spectrum.add_argument("--cycles", type=int, default=SNDR_CYCLES)
    spectrum.add_argument("--frequency", type=float, required=True, help="input frequency in Hz")
    spectrum.add_argument("--burst", type=int, default=1, help="count from the nth rise of valid")
    spectrum.add_argument("--orders", default="2,3,4,5", help="harmonics to take out, comma-separated")

    overload = commands.add_parser("overload", help="detection and recovery around an input beyond full scale")
    overload.add_argument("file")
    overload.add_argument("--start", type=float, required=True, help="time the overload starts, s")
    overload.add_argument("--end", type=float, required=True, help="time the input returns, s")
    overload.add_argument("--target", type=float, required=True)
    overload.add_argument("--cycles", type=int, default=MEAN_CYCLES)

    options = parser.parse_args(arguments)
    try:
        if options.command == "overload":
            time, clk, bit, valid = read_record(options.file)
            moments, _ = sample_times(time, clk)
            bits, valids, _ = sample_cycles(time, clk, bit, valid)
            fall, recovery, error = overload_figures(moments, bits, valids, options.start, options.end,
                                                     options.cycles, options.target)
            print(f"fall_cycles = {fall}\nrecovery_cycles = {recovery}\nmean_error = {error:.6g}")
            return 0
        if options.command == "fine":
            if options.burst < 1:
                raise RecordError("--burst counts from 1")
            time, clk, bit, valid = read_record(options.file)
            held = read_table(options.held, ["v(inp)", "v(inn)", "v(xdut.z1p)", "v(xdut.z1n)"])
            moments, _ = sample_times(time, clk)
            bits, valids, period = sample_cycles(time, clk, bit, valid)
            first = window_first(valids, options.cycles, options.burst)
            stream = 2.0 * bits[first:first + options.cycles] - 1.0
            inp, inn, zp, zn = window_ends(held, moments, period, first, options.cycles)
            start, end = held_cycles(inp - inn, zp - zn, period, options.cap, spice_value(options.cpin))
            print(f"{options.name} = {fine_mean(stream, start, end):.6g}")
            return 0
        bits, valids, period = sample_cycles(*read_record(options.file))
        if options.burst < 1:
            raise RecordError("--burst counts from 1")
        stream = valid_stream(bits, valids, options.cycles, options.burst)
        if options.command == "spectrum":
            orders = [int(order) for order in options.orders.split(",")]
            for name, figure in harmonic_figures(stream, period, options.frequency, orders).items():
                print(f"{name} = {figure:.6g}")
            return 0
        if options.command == "mean":
            value = mean_error(stream, options.target)
        else:
            value = sndr_db(stream, period, options.frequency)
    except RecordError as error:
        print(f"stream.py: {error}", file=sys.stderr)
        return 1
    print(f"{options.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
