#!/usr/bin/env python3
"""Bitstream and spectrum plots of the transistor sine run at tt (doc/bitstream.png, doc/spectrum.png)."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import stream  # noqa: E402

RECORD = "build/signoff/curwake.sim.sine/spec/sine/tt/stream.txt"
FREQUENCY = 4375.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=RECORD)
    parser.add_argument("--out", default="doc")
    parser.add_argument("--netlist", default="integrator 1 extracted", help="what the run simulated, for the titles")
    parser.add_argument("--wake", help="a wake bench record (wake.txt), drawn into wakeup.png instead")
    options = parser.parse_args()
    if options.wake:
        return wake(options.wake, Path(options.out), options.netlist)

    time, clk, bit, valid = stream.read_record(options.record)
    bits, valids, period = stream.sample_cycles(time, clk, bit, valid)
    samples = stream.valid_stream(bits, valids, stream.SNDR_CYCLES)
    sndr = stream.sndr_db(samples, period, FREQUENCY)
    out = Path(options.out)

    # bitstream against the input over two input periods
    count = int(round(2 / (FREQUENCY * period)))
    cycles = np.arange(count)
    average = np.convolve(samples[:count], np.ones(16) / 16, mode="same")
    figure, axes = plt.subplots(figsize=(7, 3))
    axes.step(cycles, samples[:count], where="post", linewidth=0.5, color="0.6", label="bit (as +1/-1)")
    axes.plot(cycles, average, color="C0", label="16-cycle average")
    axes.axhline(0.707, color="0.3", linewidth=0.5, linestyle=":")
    axes.axhline(-0.707, color="0.3", linewidth=0.5, linestyle=":")
    axes.set_xlabel("cycle after valid")
    axes.set_ylabel("FS")
    axes.set_title(f"Curwake bitstream, tt, sine bench, -3 dBFS input\n{options.netlist}", fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "bitstream.png", dpi=100)

    # spectrum of the whole record, Hann window
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(samples)) / len(samples))
    spectrum = np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2
    spectrum /= np.max(spectrum)
    frequency = np.arange(len(spectrum)) / (len(samples) * period)
    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] + 1e-20), linewidth=0.6)
    axes.axvline(20e3, color="C3", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB relative to the tone")
    axes.set_ylim(-140, 5)
    # two lines, because the netlist's description is long
    axes.set_title(f"Curwake spectrum, tt, 4096 cycles, SNDR {sndr:.1f} dB in 20 kHz\n{options.netlist}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=100)
    print(f"sndr_db = {sndr:.2f}")
    return 0


def wake(record, out, netlist):
    names = ["v(en)", "v(pd)", "v(valid)", "v(vdda)", "v(xdut.vdd_sw)", "v(xdut.x1p)", "v(xdut.x1n)"]
    time, en, pd, valid, vdda, vdd_sw, x1p, x1n = stream.read_table(record, names)
    micro = time * 1e6
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for offset, (trace, label) in enumerate([(en, "en"), (pd, "pd"), (valid, "valid")]):
        logic.plot(micro, trace / max(np.max(trace), 1e-9) * 0.8 + 1.2 * (2 - offset), linewidth=0.8, label=label)
    logic.set_yticks([2.8, 1.6, 0.4], ["en", "pd", "valid"])
    logic.set_title(f"Wake-up from a discharged macro, tt, {netlist}", fontsize=9)
    analog.plot(micro, vdda, linewidth=0.8, label="VDDA")
    analog.plot(micro, vdd_sw, linewidth=0.8, label="vdd_sw")
    analog.plot(micro, x1p, linewidth=0.6, label="x1p (integrator 1 out)")
    analog.plot(micro, x1n, linewidth=0.6, label="x1n")
    analog.set_xlabel("time (us)")
    analog.set_ylabel("V")
    analog.set_xlim(0, 20)
    analog.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
