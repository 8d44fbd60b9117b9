#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from stream import RecordError, read_table


def window_means(time, values, start, width, count):
    """trapezoid mean of each column over count windows of the given width"""
    if start < time[0] or start + count * width > time[-1]:
        raise RecordError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, "
                          f"the windows {start:.4g} to {start + count * width:.4g} s")
    bounds = start + width * np.arange(count + 1)
    grid = np.union1d(time, bounds)
    means = []
    for column in values:
        level = np.interp(grid, time, column)
        area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
        at = np.interp(bounds, grid, area)
        means.append(np.diff(at) / width)
    return means


def settled_level(output, drive, tolerance):
    """means of a settled level, refused where its two halves differ by more than the tolerance"""
    half = len(output) // 2
    drift = abs(np.mean(output[half:]) - np.mean(output[:half]))
    if drift > tolerance:
        raise RecordError(f"the output moves {drift:.3g} A between the halves of a level, so it has not settled")
    return float(np.mean(output)), float(np.mean(drive))


def dc_gain(first, second):
    """signed ratio of the output change to the net input change between two settled levels"""
    (output_1, drive_1), (output_2, drive_2) = first, second
    if drive_2 == drive_1:
        raise RecordError("the net input is the same at both levels")
    return (output_2 - output_1) / (drive_2 - drive_1)


def signed_db(gain):
    if gain == 0:
        raise RecordError("the output does not move")
    return float(np.sign(gain) * 20 * np.log10(abs(gain)))


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Signed DC current gain of an integrator held by a slow servo at two input levels, "
                    "from a wrdata record of its output current and its net input current.")
    parser.add_argument("file")
    parser.add_argument("--first", type=float, required=True, help="start of the windows on the first level, s")
    parser.add_argument("--second", type=float, required=True, help="start of the windows on the second level, s")
    parser.add_argument("--window", type=float, required=True, help="window width, whole chopper and dac periods, s")
    parser.add_argument("--count", type=int, required=True, help="windows on each level")
    parser.add_argument("--settle", type=float, default=1e-9, help="largest output drift within a level, A")
    options = parser.parse_args(arguments)

    try:
        if options.count < 2 or options.window <= 0:
            raise RecordError("at least two windows of positive width are needed on each level")
        time, output, drive = read_table(options.file, ["iout", "inet"])
        levels = []
        for start in (options.first, options.second):
            means = window_means(time, [output, drive], start, options.window, options.count)
            levels.append(settled_level(*means, options.settle))
        gain = dc_gain(*levels)
        value = signed_db(gain)
    except RecordError as error:
        print(f"gain.py: {error}", file=sys.stderr)
        return 1

    print(f"dc_gain_db = {value:.6g}")
    print(f"dc_gain = {gain:.6g}")
    print(f"net_input_first_na = {1e9 * levels[0][1]:.6g}")
    print(f"net_input_second_na = {1e9 * levels[1][1]:.6g}")
    print(f"output_first_na = {1e9 * levels[0][0]:.6g}")
    print(f"output_second_na = {1e9 * levels[1][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
