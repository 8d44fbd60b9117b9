#!/usr/bin/env python3
import sys

import numpy as np

import blocks
from blocks import loop
from stream import RecordError, read_record, sample_cycles, valid_stream

LEVEL = 0.5
CYCLES = 256
# valid rises with the sixth decision after release
SETTLE = 5


def main():
    work = blocks.folder()
    try:
        bits, valids, _ = sample_cycles(*read_record(work / "stream.txt"))
        transistors = float(np.mean(valid_stream(bits, valids, CYCLES)))
    except RecordError as error:
        raise blocks.BlockError(f"transistor stream: {error}") from None

    parameters, report = blocks.measure(work, noise=False)
    blocks.print_blocks(parameters, report)

    # the transient has no noise, so neither has the model here
    bits = loop.simulate(parameters, [LEVEL], cycles=CYCLES, settle=SETTLE, noise=False)[:, 0]
    model = float(np.mean(bits))
    print(f"transistor_mean = {transistors:.6g}")
    print(f"model_mean = {model:.6g}")
    print(f"mean_gap = {abs(model - transistors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
