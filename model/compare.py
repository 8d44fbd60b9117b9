#!/usr/bin/env python3
"""The noiseless loop model on the record of the sine bench, beside a transistor record.

The sine bench drives sin(2 pi f t) from t = 0, its clock rises 100.5 ns + k Ts, and en
rises at 2 us, so the sequencer releases the integrators at the rising edge of cycle 30
and valid rises 5.5 cycles later. The model starts at that release with the input at its
phase there, and its window opens with the sixth decision after the release, as the
transistor record's opens with its first valid cycle.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, stream  # noqa: E402

CYCLES = 4096
FREQUENCY = 4375.0
AMPLITUDE_DBFS = -3.0
RELEASE = 100.5e-9 + 30 / loop.CLOCK
FIRST = 5

# the DAC state that the last priming decision leaves at the release depends on the state
# that the flip-flop powered up in, so the model is run from both
DAC_STATES = {"q_high": 1.0, "q_low": -1.0}


def model_figures(blocks, amplitude_dbfs=AMPLITUDE_DBFS, frequency=FREQUENCY, release=RELEASE,
                  initial=1.0, cycles=CYCLES, substeps=loop.SUBSTEPS):
    """SNDR, harmonics and SNR of the noiseless model on the sine bench's window"""
    amplitude = 10 ** (amplitude_dbfs / 20)
    bits = loop.simulate(blocks, [amplitude], frequency, cycles=cycles, settle=FIRST, substeps=substeps,
                         noise=False, start=release, initial=initial)[:, 0]
    if np.all(bits == bits[0]):
        raise stream.RecordError("the model's stream is stuck")
    return stream.harmonic_figures(bits, 1 / loop.CLOCK, frequency)


def transistor_figures(path, frequency=FREQUENCY, cycles=CYCLES):
    """SNDR, harmonics and SNR of a sine record from its first valid cycle, and the time
    of its release, six clock periods before the edge that samples that cycle"""
    time, clk, bit, valid = stream.read_record(path)
    moments, period = stream.sample_times(time, clk)
    bits, valids, _ = stream.sample_cycles(time, clk, bit, valid)
    window = stream.valid_stream(bits, valids, cycles)
    rises = np.nonzero(valids & ~np.concatenate([[False], valids[:-1]]))[0]
    release = moments[rises[0]] + 0.02 * period - (FIRST + 1) * period
    if abs(period * loop.CLOCK - 1) > 1e-3:
        raise stream.RecordError(f"the record's clock period is {period:.6g} s, not 1 / {loop.CLOCK:g} Hz")
    return stream.harmonic_figures(window, period, frequency), float(release)


def load(folder):
    found = sorted(Path(folder).rglob("blocks.json"))
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} blocks.json files, not one")
    return loop.Blocks(**json.loads(found[0].read_text())).check()


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Noiseless model figures on the sine bench's record.")
    parser.add_argument("folder", help="a model bench run folder, which holds blocks.json")
    parser.add_argument("--record", help="a transistor record of v(clk) v(bit) v(valid) from the sine bench")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE_DBFS, help="dBFS")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="Hz")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--substeps", type=int, default=loop.SUBSTEPS)
    options = parser.parse_args(arguments)

    try:
        blocks = load(options.folder)
        release = RELEASE
        if options.record:
            figures, release = transistor_figures(options.record, options.frequency, options.cycles)
            print(f"transistor_release_us = {release * 1e6:.6g}")
            for name, value in figures.items():
                print(f"transistor_{name} = {value:.4g}")
        for state, initial in DAC_STATES.items():
            figures = model_figures(blocks, options.amplitude, options.frequency, release, initial,
                                    options.cycles, options.substeps)
            for name, value in figures.items():
                print(f"model_{state}_{name} = {value:.4g}")
    except (stream.RecordError, ValueError, OSError) as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
