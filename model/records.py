#!/usr/bin/env python3
"""Longer records of the loop model from the block figures that model bench runs left."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

AMPLITUDES_DBFS = np.array([-60, -50, -40, -30, -20, -15, -12, -9, -6, -4.5, -3, -2.5, -2, -1.5, -1, -0.5])
# whole cycles of 2^16 samples, with harmonics up to the third in band for the low ones
FREQUENCIES = np.array([312.5, 1250, 2500, 4375, 6250, 8750, 12500, 15000, 17500, 19375])
LEVELS = np.round(np.linspace(-1, 1, 41), 3)
RUN_LEVELS = np.round(np.arange(0.80, 1.0001, 0.01), 3)
MEAN_CYCLES = 4096
RUN_CYCLES = 16384
DETECTION = 64


def load(folder):
    found = sorted(Path(folder).rglob("blocks.json"))
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} blocks.json files, not one")
    return loop.Blocks(**json.loads(found[0].read_text())).check()


def records(blocks):
    sndr = loop.sndr_sweep(blocks, AMPLITUDES_DBFS)
    peak = float(AMPLITUDES_DBFS[int(np.argmax(sndr))])
    by_frequency = loop.sndr_sweep(blocks, np.full(len(FREQUENCIES), peak), FREQUENCIES)
    means = np.mean(loop.simulate(blocks, LEVELS, cycles=MEAN_CYCLES), axis=0)
    levels = np.concatenate([-RUN_LEVELS, RUN_LEVELS])
    bits = loop.simulate(blocks, levels, cycles=RUN_CYCLES)
    runs = np.array([loop.longest_run(bits[:, k]) for k in range(len(levels))])
    return {"sndr": sndr, "peak": peak, "by_frequency": by_frequency, "means": means,
            "run_levels": levels, "runs": runs}


def write_text(path, results, failures):
    lines = []
    for corner, result in results.items():
        lines.append(f"corner {corner}")
        lines.append("  sndr against amplitude, 4375 Hz (dBFS, dB)")
        lines += [f"    {a:6.1f} {s:7.2f}" for a, s in zip(AMPLITUDES_DBFS, result["sndr"])]
        lines.append(f"  sndr against input frequency at {result['peak']:g} dBFS (Hz, dB)")
        lines += [f"    {f:8.1f} {s:7.2f}" for f, s in zip(FREQUENCIES, result["by_frequency"])]
        lines.append(f"  stream mean error against DC input, {MEAN_CYCLES} cycles (FS, FS)")
        lines += [f"    {u:6.3f} {m - u:+.5f}" for u, m in zip(LEVELS, result["means"])]
        lines.append(f"  longest run of equal bits against DC input, {RUN_CYCLES} cycles (FS, bits)")
        lines += [f"    {u:6.3f} {r:6d}" for u, r in zip(result["run_levels"], result["runs"])]
        below = np.abs(result["run_levels"]) < 0.95
        lines.append(f"  longest run below 0.95 FS: {int(np.max(result['runs'][below]))} bits, "
                     f"detection at {DETECTION}")
    for corner, reason in failures.items():
        lines.append(f"corner {corner} failed: {reason}")
    path.write_text("\n".join(lines) + "\n")


def plot(results, out):
    def figure():
        fig, axis = plt.subplots(figsize=(4.2, 2.8), dpi=110)
        axis.grid(True, alpha=0.3)
        return fig, axis

    def save(fig, axis, name):
        axis.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(out / name)
        plt.close(fig)

    fig, axis = figure()
    for corner, result in results.items():
        axis.plot(AMPLITUDES_DBFS, result["sndr"], marker=".", label=corner)
    axis.set(xlabel="input (dBFS)", ylabel="SNDR (dB)", ylim=(0, 80), title="Model SNDR, 4375 Hz")
    save(fig, axis, "model_sndr_amplitude.png")

    fig, axis = figure()
    for corner, result in results.items():
        axis.plot(FREQUENCIES / 1e3, result["by_frequency"], marker=".", label=f"{corner}, {result['peak']:g} dBFS")
    axis.set(xlabel="input frequency (kHz)", ylabel="SNDR (dB)", title="Model SNDR at peak amplitude")
    save(fig, axis, "model_sndr_frequency.png")

    fig, axis = figure()
    for corner, result in results.items():
        axis.plot(LEVELS, result["means"] - LEVELS, marker=".", label=corner)
    axis.set(xlabel="DC input (FS)", ylabel="mean error (FS)", title=f"Model stream mean, {MEAN_CYCLES} cycles")
    save(fig, axis, "model_stream_mean.png")

    fig, axis = figure()
    for corner, result in results.items():
        positive = result["run_levels"] > 0
        axis.plot(result["run_levels"][positive], result["runs"][positive], marker=".", label=f"{corner}, +")
        axis.plot(-result["run_levels"][~positive], result["runs"][~positive], marker="x", ls=":", label=f"{corner}, -")
    axis.axhline(DETECTION, color="k", lw=0.8)
    axis.set(xlabel="|DC input| (FS)", ylabel="longest run (bits)", yscale="log", title="Longest run of equal bits")
    save(fig, axis, "model_longest_run.png")


def main():
    parser = argparse.ArgumentParser(description="Model records from the model bench's block figures.")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a model bench run")
    parser.add_argument("--text", required=True)
    parser.add_argument("--plots", required=True)
    options = parser.parse_args()

    results, failures = {}, {}
    for entry in options.runs:
        corner, _, folder = entry.partition("=")
        try:
            results[corner] = records(load(folder))
        except (OSError, ValueError) as error:
            failures[corner] = str(error)

    text = Path(options.text)
    text.parent.mkdir(parents=True, exist_ok=True)
    write_text(text, results, failures)
    if results:
        plot(results, Path(options.plots))
    print(text.read_text(), end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
