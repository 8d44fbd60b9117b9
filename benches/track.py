#!/usr/bin/env python3
import sys

import numpy as np

import blocks
from blocks import loop
from stream import (RecordError, harmonic_figures, read_record, sample_cycles, sample_times, window_first)

CYCLES = 4096
FREQUENCY = 4375.0
# the deck's floating source drives 0.35355 of the reference into each pin
AMPLITUDE = 2 * 0.35355
# valid rises with the sixth decision after release
SETTLE = 5
SEEDS = 6


def transistor_window(path):
    """the record's figures from its first valid cycle, and the release time, six clock
    periods before the edge that samples that cycle"""
    time, clk, bit, valid = read_record(path)
    moments, period = sample_times(time, clk)
    bits, valids, _ = sample_cycles(time, clk, bit, valid)
    first = window_first(valids, CYCLES)
    if abs(period * loop.CLOCK - 1) > 1e-3:
        raise RecordError(f"the record's clock period is {period:.6g} s, not 1 / {loop.CLOCK:g} Hz")
    stream = 2.0 * bits[first:first + CYCLES] - 1.0
    release = moments[first] + 0.02 * period - (SETTLE + 1) * period
    return harmonic_figures(stream, period, FREQUENCY), float(release)


def model_window(parameters, release):
    """the model's figures on the same window, one column a noise seed"""
    levels = np.full(SEEDS, AMPLITUDE)
    bits = loop.simulate(parameters, levels, FREQUENCY, cycles=CYCLES, settle=SETTLE, start=release)
    records = []
    for column in bits.T:
        # a stuck stream carries no signal, and the gap then shows the fault
        if np.all(column == column[0]):
            records.append({"sndr_db": loop.STUCK_DB, "hd3_dbc": 0.0, "snr_db": loop.STUCK_DB})
        else:
            records.append(harmonic_figures(column, 1 / loop.CLOCK, FREQUENCY))
    return records


def main():
    work = blocks.folder()
    try:
        transistors, release = transistor_window(work / "stream.txt")
    except RecordError as error:
        raise blocks.BlockError(f"transistor stream: {error}") from None

    parameters, report = blocks.measure(work)
    blocks.print_blocks(parameters, report)

    records = model_window(parameters, release)
    sndr = np.array([record["sndr_db"] for record in records])
    hd3 = np.array([record["hd3_dbc"] for record in records])
    snr = np.array([record["snr_db"] for record in records])
    model = float(np.mean(sndr))
    print(f"release_us = {release * 1e6:.6g}")
    print(f"transistor_sndr_db = {transistors['sndr_db']:.4g}")
    print(f"transistor_hd3_dbc = {transistors['hd3_dbc']:.4g}")
    print(f"transistor_snr_db = {transistors['snr_db']:.4g}")
    print(f"model_sndr_db = {model:.4g}")
    print(f"model_sndr_least_db = {np.min(sndr):.4g}")
    print(f"model_sndr_greatest_db = {np.max(sndr):.4g}")
    print(f"model_hd3_dbc = {np.median(hd3):.4g}")
    print(f"model_snr_db = {np.mean(snr):.4g}")
    print(f"model_gap_db = {abs(model - transistors['sndr_db']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"track: {error}", file=sys.stderr)
        sys.exit(1)
