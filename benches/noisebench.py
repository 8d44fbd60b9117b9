#!/usr/bin/env python3
"""Noise of integrator 1 from .noise, and seeded sources that carry it into a chopped transient."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
from stream import RecordError, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
PROBE_OHMS = 1e12
CELL = "curwake_integrator1"
TCLK = 1 / 2.56e6

# injection points of integrator 1 as (node, node, place), by the probe that reads each
# transfer in benches/int1_noise.sp; "between" lies between the input and output choppers
POINTS = {
    "inp": ("inp", "vss", "pins"),
    "inn": ("inn", "vss", "pins"),
    "xp": ("xp", "vdd_sw", "between"),
    "xn": ("xn", "vdd_sw", "between"),
    "sxp": ("sxp", "vss", "between"),
    "sxn": ("sxn", "vss", "between"),
    "xsp": ("xp", "sxp", "between"),
    "xsn": ("xn", "sxn", "between"),
    "mp": ("mp", "vdd_sw", "between"),
    "mn": ("mn", "vdd_sw", "between"),
    "ymp": ("yp", "mp", "between"),
    "ymn": ("yn", "mn", "between"),
    "ysp": ("yp", "scp", "between"),
    "ysn": ("yn", "scn", "between"),
    "scp": ("scp", "vss", "between"),
    "scn": ("scn", "vss", "between"),
    "sdp": ("scp", "dcp", "between"),
    "sdn": ("scn", "dcn", "between"),
    "dcp": ("dcp", "vss", "between"),
    "dcn": ("dcn", "vss", "between"),
    "outp": ("outp", "ts", "outside"),
    "outn": ("outn", "ts", "outside"),
    "ts": ("ts", "vss", "outside"),
}

# dac1's own nets come out of extraction with generated names, so its devices are found by
# their nets; q is high in the deck, so all of dac1 delivers into inp
DAC_NET = re.compile(r"^(net_|tail_|steer_)")

WHITE_BAND = (1e3, 100e3)
FLICKER_BAND = (10.0, 3e3)
TABLE_FREQUENCIES = (1e3, 10e3)

# source step: a quarter clock period, so that every chopper edge falls on a step edge
STEP = TCLK / 4
FLICKER_RATIO = 2.0
# flicker above 1/(4 x 16 steps) = 160 kHz lies far under the white noise of every point
FLICKER_STEP = 16 * STEP


class NoiseError(RuntimeError):
    pass


def read_raw(path):
    """vectors of an ascii ngspice rawfile, by lower-case name"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1].lower() for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ascii rawfile") from None
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(words)} numbers, expected {points * (count + 1)}")
    table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a non-finite value")
    return {name: table[:, k] for k, name in enumerate(names)}


def subcircuit(text, name=CELL):
    """device name to (drain, gate, source, bulk) of the MOS devices and resistors of one subcircuit"""
    devices = {}
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if words[0] == ".ends" and inside:
            return devices
        if inside and words[0].startswith("x") and len(words) > 5 and "fet" in words[5]:
            devices[words[0]] = tuple(words[1:5])
        elif inside and words[0].startswith("x") and len(words) > 4 and "__res_" in words[4]:
            # a resistor as (end, no gate, end, body), so that it maps to a point like a device
            devices[words[0]] = (words[1], "", words[2], words[3])
    if not devices:
        raise NoiseError(f"no MOS device of {name} in the netlist")
    raise NoiseError(f"the netlist does not close {name}")


def chain_ends(devices):
    """a resistor's nets replaced by the ends of its series chain, where extraction splits
    one resistor into segments joined at nets that nothing else touches"""
    touches = {}
    for device, nets in devices.items():
        ends = (nets[0], nets[2]) if nets[1] == "" else nets
        for net in ends:
            touches.setdefault(net, []).append(device)
    inner = {net for net, users in touches.items()
             if len(users) == 2 and all(devices[user][1] == "" for user in users)}
    merged = {}
    for device, nets in devices.items():
        if nets[1] != "":
            merged[device] = nets
            continue
        ends = []
        for start in (nets[0], nets[2]):
            net, previous = start, device
            while net in inner:
                following = next(user for user in touches[net] if user != previous)
                first, _, second, _ = devices[following]
                net, previous = (second if first == net else first), following
            ends.append(net)
        merged[device] = (ends[0], "", ends[1], nets[3])
    return merged


def point_of(nets):
    """injection point of a device, None where it has none"""
    drain, _, source, _ = nets
    if DAC_NET.match(drain) or DAC_NET.match(source):
        return "inp"
    pair = {drain, source}
    for point, (first, second, _) in POINTS.items():
        if pair == {first, second}:
            return point
    return None


def device_noise(vectors, device):
    """output-referred white and flicker power densities of one device"""
    prefix = next((name for name in vectors if name.startswith(f"onoise.m.xint1.{device}.")
                   and name.count(".") == 4), None)
    if prefix is not None:
        total = vectors[prefix] ** 2
        flicker = vectors[f"{prefix}.1overf"] ** 2
        return np.maximum(total - flicker, 0.0), flicker
    # a resistor subcircuit holds a head and a body, each with its own vectors
    parts = [name for name in vectors if name.startswith(f"onoise_r.xint1.{device}.")
             and name.rsplit(".", 1)[1] in ("rbody", "rhead")]
    if not parts:
        raise NoiseError(f"no noise vector for device {device} of integrator 1")
    total = sum(vectors[name] ** 2 for name in parts)
    flicker = sum(vectors.get(f"{name}_1overf", 0.0 * vectors[name]) ** 2 for name in parts)
    return np.maximum(total - flicker, 0.0), flicker


def analyse(raw_path, netlist_text, temperature):
    """per device and per injection point densities from one .noise run"""
    vectors = read_raw(raw_path)
    frequency = vectors["frequency"]
    if "inoise_spectrum" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("the noise run wrote no input or output spectrum")
    # ngspice refers inoise to one unit of Itest, which is half a unit of i(inp) - i(inn)
    gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"] / 2) ** 2
    probe = 4 * BOLTZMANN * (temperature + 273.15) / PROBE_OHMS
    transfer = {}
    for point in POINTS:
        name = f"onoise_rprobe_{point}_thermal"
        if name not in vectors:
            raise NoiseError(f"the noise run has no probe {point}")
        transfer[point] = vectors[name] ** 2 / probe

    devices = []
    for device, nets in sorted(chain_ends(subcircuit(netlist_text)).items()):
        if nets[0] == nets[2]:
            continue
        white, flicker = device_noise(vectors, device)
        devices.append({"device": device, "nets": nets, "point": point_of(nets),
                        "white": white / gain, "flicker": flicker / gain,
                        "white_out": white, "flicker_out": flicker})
    return frequency, gain, transfer, devices


def band_median(frequency, values, band):
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 3:
        raise NoiseError(f"too few noise points from {band[0]:g} to {band[1]:g} Hz")
    return float(np.median(values[keep]))


def size_points(frequency, transfer, devices):
    """white density (A^2/Hz) and flicker coefficient (A^2, density K/f) of each point"""
    sizes = {}
    for point, (_, _, place) in POINTS.items():
        members = [device for device in devices if device["point"] == point]
        if not members:
            continue
        white = sum(device["white_out"] for device in members) / transfer[point]
        flicker = sum(device["flicker_out"] for device in members) * frequency / transfer[point]
        sizes[point] = {
            "white": band_median(frequency, white, WHITE_BAND),
            "flicker": band_median(frequency, flicker, FLICKER_BAND) if place != "between" else 0.0,
            "place": place, "devices": [device["device"] for device in members],
        }
    if "inp" not in sizes:
        raise NoiseError("no dac1 device found at the pins")
    return sizes


def flicker_steps(span, step=FLICKER_STEP, ratio=FLICKER_RATIO):
    """steps of the held sources whose sum is 1/f from about 1/span to 1/(4 step)"""
    count = int(math.ceil(math.log(span / step) / math.log(ratio))) + 1
    return [step * ratio ** k for k in range(count)]


def flicker_sigma(coefficient, ratio=FLICKER_RATIO):
    """standard deviation of each held source: equal sources with steps spaced by ratio sum
    to a one-sided density of sigma^2 / (f ln ratio)"""
    return math.sqrt(coefficient * math.log(ratio))


def white_sigma(density, step=STEP):
    """a held gaussian sequence has a one-sided density of 2 sigma^2 step at low frequency"""
    return math.sqrt(density / (2 * step))


def sequences(sizes, points, seed, delay, span):
    """held gaussian sequences in nA, one column a point, on steps from delay to past span:
    white noise, and for points outside the choppers flicker as a sum of held parts whose
    steps double from FLICKER_STEP, which is 1/f from about 1/span to 1/(4 FLICKER_STEP)"""
    generator = np.random.default_rng(seed)
    count = int(math.ceil((span - delay) / STEP)) + 2
    columns = []
    for point in points:
        size = sizes.get(point, {"white": 0.0, "flicker": 0.0, "place": POINTS[point][2]})
        column = generator.normal(0.0, 1e9 * white_sigma(size["white"]), count)
        if POINTS[point][2] != "between" and size["flicker"] > 0:
            sigma = 1e9 * flicker_sigma(size["flicker"])
            for step in flicker_steps(span):
                hold = int(round(step / STEP))
                parts = generator.normal(0.0, sigma, count // hold + 1)
                column += np.repeat(parts, hold)[:count]
        columns.append(column)
    time = delay + STEP * np.arange(count)
    return time, np.column_stack(columns)


def write_sequences(path, time, values):
    """a file for ngspice's filesource, which holds each value to the next time and gives 0
    after the last, so the table starts at 0 and ends a step past the simulation"""
    with open(path, "w") as out:
        out.write("0" + " 0" * values.shape[1] + "\n")
        for moment, row in zip(time, values):
            out.write(f"{moment:.12g} " + " ".join(f"{value:.6g}" for value in row) + "\n")


def source_lines(points, nodes, table):
    """a filesource that plays the sequences of table onto nodes nz_<point>, and a current
    source at each point driven by it"""
    count = len(points)
    zeros = " ".join(["0"] * count)
    ones = " ".join(["1"] * count)
    lines = [f"anoise %v([{' '.join(f'nz_{point}' for point in points)}]) noise_table",
             f".model noise_table filesource (file=\"{table}\" amploffset=[{zeros}] amplscale=[{ones}] "
             "timeoffset=0 timescale=1 timerelative=false amplstep=true)"]
    for point in points:
        first, second, _ = POINTS[point]
        if point == "inp":
            # dac1's tail current, and its noise, go whole to the pin that q selects
            steer = f"0.5*(1+tanh(20*(v({nodes('q')})-v({nodes('qb')}))))"
            lines.append(f"Bnoise_dacp {nodes('inp')} {nodes('vss')} i = 1e-9*v(nz_inp)*{steer}")
            lines.append(f"Bnoise_dacn {nodes('inn')} {nodes('vss')} i = 1e-9*v(nz_inp)*(1-{steer})")
        else:
            lines.append(f"Bnoise_{point} {nodes(first)} {nodes(second)} i = 1e-9*v(nz_{point})")
    return lines


def node_map(prefix, outer):
    """the deck's name of each net of integrator 1: outer names for its pins, else flattened"""
    def name(net):
        return outer.get(net, f"{prefix}.{net}")
    return name


INTEGRATOR_NODES = node_map("xdut", {"inp": "inp", "inn": "inn", "outp": "x1p", "outn": "x1n",
                                     "vdd_sw": "vdda", "vss": "0", "q": "q", "qb": "qb", "chop": "chop"})
LOOP_NODES = node_map("xdut.xint1", {"inp": "inp", "inn": "inn", "outp": "xdut.x1p", "outn": "xdut.x1n",
                                     "vdd_sw": "xdut.vdd_sw", "vss": "0", "q": "xdut.q", "qb": "xdut.qb",
                                     "chop": "xdut.chop"})


def corner_of(work):
    return os.environ.get("SIGNOFF_CORNER") or work.name


def temperature_of(head):
    for line in head:
        words = line.lower().split()
        if len(words) == 2 and words[0] == ".temp":
            return float(words[1])
    raise NoiseError("the run's header sets no .temp")


def measured(work):
    """the .noise run of this run folder, analysed on its own netlist"""
    head = blocks.header(work)
    netlist = (work / "cells.spice").read_text()
    return analyse(work / "int1_noise.raw", netlist, temperature_of(head)), head


def rooted(line):
    """an include of the project's own files by its whole path, so that the deck runs anywhere"""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
        return f".include {ROOT / words[1]}"
    return line


def run_body(work, head, name, body):
    body = [rooted(line) for line in body]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(blocks.compose(head, body)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise NoiseError(f"the {name} deck failed ({reason}); see {name}.log")
    return log


def write_sources(work, sizes, points, nodes, seed, delay, span, name):
    time, values = sequences(sizes, points, seed, delay, span)
    write_sequences(work / f"{name}.txt", time, values)
    lines = source_lines(points, nodes, f"{name}.txt")
    (work / f"{name}.spice").write_text("* seeded noise sources of integrator 1, written by benches/noisebench.py\n"
                                        + "\n".join(lines) + "\n")
    return time, values


def in_band_input(frequency, devices, band):
    """mean input-referred density (A^2/Hz) over the band of every device's white noise and
    the flicker of the devices outside the choppers, less DAC1's tails, whose flicker the bit
    steers and the loop model takes apart; the white part alone is returned beside it"""
    white = sum(device["white"] for device in devices)
    kept = white + sum(device["flicker"] for device in devices
                       if device["point"] is not None and device["point"] != "inp"
                       and POINTS[device["point"]][2] != "between")
    return blocks.band_density(frequency, kept, band), blocks.band_density(frequency, white, band)


def model_noise(work, head):
    """run the .noise deck on this run's header and cells for the loop model"""
    body = (ROOT / "benches" / "int1_noise.sp").read_text().splitlines()[1:]
    run_body(work, head, "int1_noise", body)
    netlist = (work / "cells.spice").read_text()
    frequency, _, _, devices = analyse(work / "int1_noise.raw", netlist, temperature_of(head))
    return in_band_input(frequency, devices, blocks.SIGNAL_BAND)


# table

def table_rows(frequency, gain, devices):
    """input-referred density by device at the table's frequencies, largest first"""
    total = {f: 0.0 for f in TABLE_FREQUENCIES}
    rows = []
    for device in devices:
        row = {"device": device["device"], "point": device["point"] or "", "nets": device["nets"],
               "white": band_median(frequency, device["white"], WHITE_BAND)}
        for f in TABLE_FREQUENCIES:
            value = float(np.exp(np.interp(np.log(f), np.log(frequency),
                                           np.log(device["white"] + device["flicker"] + 1e-60))))
            row[f] = value
            total[f] += value
        rows.append(row)
    rows.sort(key=lambda row: -row[TABLE_FREQUENCIES[0]])
    return rows, total


def format_table(rows, total, title, limit=30):
    first, second = TABLE_FREQUENCIES
    out = [title, "",
           "| device | drain, source | point | between choppers | 1 kHz (pA/rtHz) | share | 10 kHz (pA/rtHz) | share | white (pA/rtHz) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows[:limit]:
        point = row["point"]
        between = "yes" if point and POINTS[point][2] == "between" else "no"
        out.append(f"| {row['device']} | {row['nets'][0]}, {row['nets'][2]} | {point or '-'} | {between} | "
                   f"{1e12 * math.sqrt(row[first]):.3g} | {100 * row[first] / total[first]:.1f}% | "
                   f"{1e12 * math.sqrt(row[second]):.3g} | {100 * row[second] / total[second]:.1f}% | "
                   f"{1e12 * math.sqrt(row['white']):.3g} |")
    rest = rows[limit:]
    if rest:
        out.append(f"| {len(rest)} more | | | | {1e12 * math.sqrt(sum(row[first] for row in rest)):.3g} | "
                   f"{100 * sum(row[first] for row in rest) / total[first]:.1f}% | "
                   f"{1e12 * math.sqrt(sum(row[second] for row in rest)):.3g} | "
                   f"{100 * sum(row[second] for row in rest) / total[second]:.1f}% | |")
    out.append(f"| all {len(rows)} devices | | | | {1e12 * math.sqrt(total[first]):.3g} | 100% | "
               f"{1e12 * math.sqrt(total[second]):.3g} | 100% | |")
    out += ["", "Densities are referred to the differential input current by .noise with both choppers at rest. "
            "For the devices between the choppers the running loop moves the flicker noise out of the band and "
            "keeps the white part, which the last column gives.", ""]
    return "\n".join(out)


def table(work):
    (frequency, gain, transfer, devices), _ = measured(work)
    rows, total = table_rows(frequency, gain, devices)
    sizes = size_points(frequency, transfer, devices)
    title = f"Input-referred noise of integrator 1 by device at {corner_of(work)}, chopper at rest"
    (work / "noise_table.txt").write_text(format_table(rows, total, title) + "\n")
    for point, size in sizes.items():
        print(f"{point}_white_pa = {1e12 * math.sqrt(size['white']):.4g}")
        if size["flicker"] > 0:
            print(f"{point}_flicker_pa_at_1khz = {1e12 * math.sqrt(size['flicker'] / 1e3):.4g}")
    for f in TABLE_FREQUENCIES:
        print(f"input_noise_pa_at_{int(f / 1e3)}khz = {1e12 * math.sqrt(total[f]):.4g}")


# chopped integrator check

RECORD_START = 30e-6
RECORD_END = 230e-6
SAMPLE = TCLK / 8
# up to a quarter of the chopper frequency, where the tone gains are still smooth
CHECK_BAND = (5e3, 300e3)
TONE_AMPLITUDE = 2e-9
FLICKER_FIT = (1e3, 80e3)
FLICKER_SPAN = 20e-3
# the chopper's edges end 1 ns after the clock's, and the output chopper's phases follow a
# gate or two later; a source step that falls on a pulse corner to within rounding stops the solver
CHOP_DELAY = TCLK + 2.5e-9


# the two sides of each pair get one tone comb, with opposite signs
GROUPS = {
    "dac1": ["inp"], "well": ["xp", "xn"], "sink": ["sxp", "sxn"], "sink_cascode": ["xsp", "xsn"],
    "mirror": ["mp", "mn"], "mirror_cascode": ["ymp", "ymn"], "correction_cascode": ["ysp", "ysn"],
    "correction": ["scp", "scn"], "degenerated_correction": ["sdp", "sdn"],
    "correction_resistor": ["dcp", "dcn"], "transconductor": ["outp", "outn"], "tail": ["ts"],
}


def tone_lines(points, nodes, period, band):
    """one comb of tones for each group of points, on bins of its own; between the choppers
    a tone goes with the chopper's sign, so that it reaches the output in the band"""
    lines = []
    low = int(math.ceil(band[0] * period))
    top = int(band[1] * period)
    chopper = f"(1-2*v({nodes('chop')})/{{vddl}})"
    groups = {group: [point for point in members if point in points] for group, members in GROUPS.items()}
    groups = {group: members for group, members in groups.items() if members}
    bins = {}
    for index, (group, members) in enumerate(groups.items()):
        own = list(range(low + index, top + 1, len(groups)))
        if len(own) < 2:
            raise NoiseError(f"the record is too short for a comb of tones at {group}")
        wave = " + ".join(f"sin({2 * math.pi * k / period:.9g}*time)" for k in own)
        for side, point in enumerate(members):
            first, second, place = POINTS[point]
            sign = "-" if side else ""
            chopped = f"*{chopper}" if place == "between" else ""
            lines.append(f"Btone_{point} {nodes(first)} {nodes(second)} i = "
                         f"{sign}{TONE_AMPLITUDE:g}*({wave}){chopped}")
            bins[point] = (own, len(members))
    return lines, bins


def uniform(time, value, start, end, step):
    """means of a record over equal intervals, by the trapezoid rule"""
    if start < time[0] or end > time[-1]:
        raise NoiseError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {end:.4g} s")
    count = int(round((end - start) / step))
    bounds = start + step * np.arange(count + 1)
    grid = np.union1d(time, bounds)
    level = np.interp(grid, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    return np.diff(np.interp(bounds, grid, area)) / step


def density(samples, step):
    """one-sided power density of a record without its mean, rectangular window"""
    spectrum = np.fft.rfft(samples - np.mean(samples))
    power = 2 * np.abs(spectrum) ** 2 * step / len(samples)
    power[0] /= 2
    return np.fft.rfftfreq(len(samples), step), power


def tone_gains(samples, step, bins):
    """magnitude of the output at each tone bin over the tone's amplitude; a pair's two
    sides are taken as equal, as they are by symmetry on nominal devices"""
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2 / len(samples)
    return {point: np.abs(spectrum[own]) / (TONE_AMPLITUDE * sides) for point, (own, sides) in bins.items()}


def gain_at(frequency, tone_frequency, gain):
    """a point's gain at every frequency, log-log between its tones and flat beyond them"""
    if len(tone_frequency) == 1:
        return np.full(len(frequency), gain[0])
    return np.exp(np.interp(np.log(frequency), np.log(tone_frequency), np.log(gain)))


def expected_density(frequency, sizes, gains, period):
    """sum over the points of each source's density times its gain to the output"""
    total = np.zeros(len(frequency))
    for point, size in sizes.items():
        if point not in gains:
            continue
        own = gains[point]
        tone_frequency = np.array(own["bins"]) / period
        level = size["white"] + (size["flicker"] / frequency if point != "inp" else 0.0)
        total += level * gain_at(frequency, tone_frequency, own["gain"]) ** 2
    return total


def slope_per_decade(frequency, power, band):
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 4:
        raise NoiseError("too few bins for a slope")
    fit = np.polyfit(np.log10(frequency[keep]), 10 * np.log10(power[keep]), 1)
    return float(fit[0])


def read_output(path):
    time, output = read_table(path, ["iout"])
    return time, output


def deck_seed(body):
    """the last noise_seed that a deck body sets"""
    seeds = [line.split("=")[1] for line in body if line.replace(" ", "").lower().startswith(".paramnoise_seed=")]
    if not seeds:
        raise NoiseError("the deck sets no noise_seed")
    return int(float(seeds[-1]))


def flicker_slope(sizes, points, seed, delay, span, point="inp"):
    """slope of the flicker part of one point's sequence, dB per decade"""
    white_only = {name: dict(size, flicker=0.0) for name, size in sizes.items()}
    _, whole = sequences(sizes, points, seed, delay, span)
    _, white = sequences(white_only, points, seed, delay, span)
    column = points.index(point)
    frequency, power = density(whole[:, column] - white[:, column], STEP)
    return slope_per_decade(frequency, power, FLICKER_FIT)


def integrator(work):
    (frequency, gain, transfer, devices), head = measured(work)
    sizes = size_points(frequency, transfer, devices)
    points = [point for point in POINTS if point in sizes and point != "inn"]
    body = (ROOT / "benches" / "int1_chopped.sp").read_text().splitlines()[1:]
    seed = deck_seed(body + head)
    period = RECORD_END - RECORD_START

    write_sources(work, sizes, points, INTEGRATOR_NODES, seed, CHOP_DELAY, RECORD_END, "int1_injection")
    run_body(work, head, "int1_chopped_noise", body)
    time, output = read_output(work / "int1_chopped.txt")
    noise_samples = uniform(time, output, RECORD_START, RECORD_END, SAMPLE)
    (work / "int1_chopped.txt").rename(work / "int1_chopped_noise.txt")

    lines, bins = tone_lines(points, INTEGRATOR_NODES, period, CHECK_BAND)
    (work / "int1_injection.spice").write_text("* tones of the gain run, written by benches/noisebench.py\n"
                                               + "\n".join(lines) + "\n")
    run_body(work, head, "int1_chopped_tones", body)
    time, output = read_output(work / "int1_chopped.txt")
    tone_samples = uniform(time, output, RECORD_START, RECORD_END, SAMPLE)
    (work / "int1_chopped.txt").rename(work / "int1_chopped_tones.txt")
    gains = {point: {"bins": bins[point][0], "gain": value}
             for point, value in tone_gains(tone_samples, SAMPLE, bins).items()}

    bin_frequency, power = density(noise_samples, SAMPLE)
    keep = (bin_frequency >= CHECK_BAND[0]) & (bin_frequency <= CHECK_BAND[1])
    expected = expected_density(bin_frequency[keep], sizes, gains, period)
    # every bin weighs the same, so that the few low bins, where the density is highest, do
    # not set the figure alone; each bin's ratio has a standard deviation of one
    ratios = power[keep] / expected
    ratio_db = 10 * math.log10(float(np.mean(ratios)))
    bins_used = len(ratios)

    with open(work / "int1_chopped_bins.txt", "w") as out:
        out.write("# frequency_hz measured_a2_per_hz expected_a2_per_hz\n")
        for f, measured_value, expected_value in zip(bin_frequency[keep], power[keep], expected):
            out.write(f"{f:.6g} {measured_value:.6g} {expected_value:.6g}\n")
    print(f"noise_seed = {seed}")
    print(f"bins = {bins_used}")
    print(f"measured_pa = {1e12 * math.sqrt(float(np.mean(power[keep]))):.4g}")
    print(f"expected_pa = {1e12 * math.sqrt(float(np.mean(expected))):.4g}")
    print(f"density_ratio_db = {ratio_db:.3f}")
    print(f"density_error_db = {abs(ratio_db):.3f}")
    print(f"scatter_db = {10 * math.log10(1 + 1 / math.sqrt(bins_used)):.3f}")
    print(f"bin_scatter_db = {10 * math.log10(1 + float(np.std(ratios)) / math.sqrt(bins_used)):.3f}")
    for point in sorted(gains):
        print(f"gain_{point} = {float(np.median(gains[point]['gain'])):.4g}")
    # the record is too short to show the flicker's slope, so it is taken from a longer
    # sequence of the same sources
    slope = flicker_slope(sizes, points, seed, CHOP_DELAY, FLICKER_SPAN)
    print(f"dac1_flicker_slope_db = {slope:.2f}")


# noisy sine

# the loop's clock falls at 100 ns + tclk/2 and the chopper follows a few ns later
LOOP_DELAY = 100e-9 + TCLK / 2 + 3e-9
SINE_END = 1620e-6
LOOP_POINTS = [point for point in POINTS if point != "inn"]
LOOP_TABLE = "noise_sources.txt"


def loop_sources():
    """the loop's source file; the sine deck writes the table that it plays"""
    lines = ["* seeded noise sources of integrator 1 in the loop, written by "
             "python3 benches/noisebench.py sources",
             f"* the sine deck writes {LOOP_TABLE} from the .noise run of its own corner before the transient"]
    lines += source_lines(LOOP_POINTS, LOOP_NODES, LOOP_TABLE)
    return "\n".join(lines) + "\n"


def loop_table(work, seed, span):
    """run the .noise deck on this run's header and cells, and write the loop's table"""
    target = work / LOOP_TABLE
    target.unlink(missing_ok=True)
    head = blocks.header(work)
    body = (ROOT / "benches" / "int1_noise.sp").read_text().splitlines()[1:]
    run_body(work, head, "int1_noise", body)
    netlist = (work / "cells.spice").read_text()
    frequency, _, transfer, devices = analyse(work / "int1_noise.raw", netlist, temperature_of(head))
    sized = size_points(frequency, transfer, devices)
    time, values = sequences(sized, LOOP_POINTS, seed, LOOP_DELAY, span)
    write_sequences(target, time, values)
    print(f"noise table: seed {seed}, {len(time)} steps of {STEP * 1e9:.4g} ns, "
          f"dac1 white {1e12 * math.sqrt(sized['inp']['white']):.3g} pA/rtHz")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Noise of integrator 1 by device, and seeded sources from it.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("table", help="input-referred noise by device")
    commands.add_parser("integrator", help="chopped integrator 1 with the sources, against their expected density")
    loop = commands.add_parser("table_file", help="the loop's noise table from this folder's .noise run")
    loop.add_argument("--seed", type=float, required=True)
    loop.add_argument("--span", type=float, default=SINE_END)
    commands.add_parser("sources", help="print the loop's source file")
    options = parser.parse_args(arguments)
    if options.command == "sources":
        print(loop_sources(), end="")
        return 0
    work = Path.cwd() if options.command == "table_file" else blocks.folder()
    try:
        if options.command == "table":
            table(work)
        elif options.command == "integrator":
            integrator(work)
        else:
            loop_table(work, int(options.seed), options.span)
    except (NoiseError, blocks.BlockError, RecordError, ValueError, OSError) as error:
        print(f"noisebench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
