#!/usr/bin/env python3
import json
import sys

import numpy as np

import blocks
from blocks import loop

AMPLITUDES_DBFS = [-20, -12, -9, -6, -4.5, -3, -2.5, -2, -1.5, -1]
FREQUENCY = 4375.0


def main():
    work = blocks.folder()
    parameters, report = blocks.measure(work, done=("model",))
    blocks.print_blocks(parameters, report)
    (work / "blocks.json").write_text(json.dumps(vars(parameters), indent=1) + "\n")

    sndr = loop.sndr_sweep(parameters, AMPLITUDES_DBFS, FREQUENCY)
    for amplitude, value in zip(AMPLITUDES_DBFS, sndr):
        print(f"sndr_at_{str(amplitude).replace('-', 'm').replace('.', 'p')}_dbfs = {value:.4g}")
    best = int(np.argmax(sndr))
    print(f"peak_amplitude_dbfs = {AMPLITUDES_DBFS[best]:g}")
    print(f"sndr_db = {sndr[best]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
