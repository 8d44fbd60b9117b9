#!/usr/bin/env python3
import math
import sys

import numpy as np

import blocks
from blocks import loop
from starts_deck import BURSTS
from stream import RecordError, clock_edges, read_table, sample_cycles, sample_times

NAMES = ["v(clk)", "v(bit)", "v(valid)", "v(rst_int)", "v(en)", "v(level)"]

# valid rises at the falling edge that ends the sixth decision period after
# release (SETTLE = 5 in the sequencer), 5.5 cycles after the release edge
RELEASE_TO_VALID = 5.5
WINDOW = 64
TOWARD_FULL_SCALE = 0.03
RUN_RECORD = 4096
OVERLOAD = 1.0


def crossings(time, signal, threshold, rising):
    above = signal >= threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index + 1]


def judge(record, run_bound):
    """one line of findings for each burst, and the number of stuck bursts"""
    time, clk, bit, valid, rst_int, en, level = record
    _, threshold = clock_edges(time, clk)
    moments, period = sample_times(time, clk)
    bits, valids, _ = sample_cycles(time, clk, bit, valid)

    rises = crossings(time, en, threshold, True)
    falls = crossings(time, en, threshold, False)
    if len(rises) != len(falls) or np.any(falls < rises):
        raise RecordError("en does not rise and fall in pairs")

    lines, stuck = [], 0
    for number, (start, end) in enumerate(zip(rises, falls), 1):
        inside = lambda times: times[(times > start) & (times < end)]
        releases = inside(crossings(time, rst_int, threshold, False))
        trips = inside(crossings(time, rst_int, threshold, True))
        levels = np.interp(releases, time, level)
        in_range = np.nonzero(np.abs(levels) <= OVERLOAD)[0]
        if len(in_range) == 0:
            raise RecordError(f"burst {number} has no release at a dc input within full scale")
        release = releases[in_range[0]]
        dc = float(levels[in_range[0]])
        through_trip = in_range[0] > 0
        if through_trip and not np.any(trips < release):
            raise RecordError(f"burst {number} steps to its dc input without an overload trip")
        if not np.all(np.abs(np.interp(moments[(moments > release) & (moments < end)], time, level) - dc) < 1e-6):
            raise RecordError(f"burst {number} changes its input after the release")

        bound = run_bound(dc)
        findings = []
        late_trips = trips[trips > release]
        if len(late_trips):
            findings.append(f"overload trip {(late_trips[0] - release) / period:.1f} cycles after release")

        valid_rises = inside(crossings(time, valid, threshold, True))
        valid_rises = valid_rises[valid_rises > release]
        limit = RELEASE_TO_VALID + (bound if through_trip else 0)
        if len(valid_rises) == 0:
            findings.append("valid never rose")
            wait = math.nan
        else:
            wait = round(2 * (valid_rises[0] - release) / period) / 2
            if wait > limit:
                findings.append(f"valid {wait:g} cycles after release, {limit:g} allowed")

        longest = 0
        if len(valid_rises):
            first = int(np.searchsorted(moments, valid_rises[0]))
            window = slice(first, first + WINDOW)
            if np.count_nonzero(valids[window]) < WINDOW or moments[first + WINDOW - 1] > end:
                findings.append(f"fewer than {WINDOW} valid cycles")
            else:
                longest = int(loop.longest_run(bits[window]))
                if longest > bound:
                    findings.append(f"a run of {longest} equal bits, {bound} allowed")

        stuck += bool(findings)
        kind = "after an overload trip" if through_trip else "from power-up"
        lines.append(f"burst {number} {kind} at {dc:+.2f} FS: valid {wait:g} cycles after release, "
                     f"longest run {longest} of at most {bound}: " + ("; ".join(findings) or "clean"))
    return lines, stuck


def model_bound(parameters):
    """longest run of the noiseless model, with the input moved toward full scale"""
    cache = {}

    def bound(dc):
        moved = math.copysign(min(abs(dc) + TOWARD_FULL_SCALE, 1.0), dc) if dc else TOWARD_FULL_SCALE
        key = round(moved, 6)
        if key not in cache:
            bits = loop.simulate(parameters, [moved], cycles=RUN_RECORD, noise=False)[:, 0]
            cache[key] = loop.longest_run(bits)
        return cache[key]

    return bound


def main():
    work = blocks.folder()
    try:
        record = read_table(work / "stream.txt", NAMES)
    except RecordError as error:
        raise blocks.BlockError(f"starts record: {error}") from None

    parameters, report = blocks.measure(work, noise=False)
    blocks.print_blocks(parameters, report)

    try:
        lines, stuck = judge(record, model_bound(parameters))
    except RecordError as error:
        raise blocks.BlockError(f"starts record: {error}") from None
    if len(lines) != len(BURSTS):
        raise blocks.BlockError(f"the record holds {len(lines)} bursts, the bench drives {len(BURSTS)}")
    print("\n".join(lines))
    print(f"stuck_bursts = {stuck}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"starts: {error}", file=sys.stderr)
        sys.exit(1)
