import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import loop, stream  # noqa: E402
import blocks  # noqa: E402

TONE = 4375.0
AMPLITUDE = 10 ** (-3 / 20)


# the model

@pytest.mark.parametrize("off", [0.0, math.inf])
def test_compression_off_gives_the_linear_bits(off):
    linear = loop.simulate(loop.IDEAL, [AMPLITUDE, -0.4], TONE, cycles=2048)
    unpressed = loop.simulate(replace(loop.IDEAL, compression=off), [AMPLITUDE, -0.4], TONE, cycles=2048)
    assert np.array_equal(linear, unpressed)


def ramp_response(compression):
    """x1 and integrator 2's input state q while x1 is driven from 0 to 2 over 64 periods,
    with a fast input pole and the DACs at zero"""
    blocks = replace(loop.IDEAL, compression=compression, pole2=1e3)
    model = loop.Loop(blocks)
    a, e = model.late
    ramp = []
    state = np.zeros((5, 1))
    for n in range(64 * model.substeps):
        state[2] = 2 * n / (64 * model.substeps)
        if model.compressed:
            held, _ = model.late_ramp
            start = loop.compression_remainder(blocks.compression, state[2])
            state = a @ state + held[:, None] * start
        else:
            state = a @ state
        ramp.append((state[2, 0], state[3, 0]))
    return np.array(ramp)


def test_a_known_scale_compresses_a_ramp_by_its_tanh():
    scale = 1.5
    ramp = ramp_response(scale)
    x1, q = ramp[-200:].T
    # q lags x1 by its pole over a sub-step, well within 1e-3 of t(x1) on this slow ramp
    assert q == pytest.approx(scale * np.tanh(x1 / scale), abs=2e-3)
    assert q[-1] == pytest.approx(1.5 * math.tanh(2 / 1.5), abs=2e-3)
    linear = ramp_response(0.0)[-200:]
    assert linear[:, 1] == pytest.approx(linear[:, 0], abs=2e-3)


def test_a_strong_compression_raises_the_third_harmonic():
    cycles = 2 ** 14
    plain = loop.simulate(loop.IDEAL, [AMPLITUDE], TONE, cycles=cycles, noise=False)[:, 0]
    pressed = loop.simulate(replace(loop.IDEAL, compression=1.2), [AMPLITUDE], TONE, cycles=cycles,
                            noise=False)[:, 0]
    hd3_plain = stream.harmonic_figures(plain, 1 / loop.CLOCK, TONE)["hd3_dbc"]
    hd3_pressed = stream.harmonic_figures(pressed, 1 / loop.CLOCK, TONE)["hd3_dbc"]
    assert hd3_pressed > hd3_plain + 6


def test_blocks_reject_a_garbled_compression():
    with pytest.raises(ValueError, match="compression"):
        replace(loop.IDEAL, compression=-1.0).check()
    with pytest.raises(ValueError, match="compression"):
        replace(loop.IDEAL, compression=float("nan")).check()
    with pytest.raises(ValueError, match="DAC2"):
        replace(loop.IDEAL, compression=0.7).check()
    assert not replace(loop.IDEAL, compression=math.inf).check().compressed


# the sweep

def transconductor_sweep(path, tail=1333.0, linear_range=0.07, centre=0.002, span=0.24, miss=0.0):
    """the model deck's transconductor sweep from a known tanh, as wrdata writes it"""
    forced = np.linspace(-span, span, 121)
    voltage = forced + miss * forced / span
    current = -tail * np.tanh((voltage - centre) / linear_range) + 3.0
    path.write_text("".join(f"{f:.10e} {v:.10e} {f:.10e} {i:.10e}\n" for f, v, i in zip(forced, voltage, current)))


def test_the_compression_comes_back_from_a_known_sweep(tmp_path):
    transconductor_sweep(tmp_path / "model_transconductor.txt")
    # one step on another solution, as ngspice sometimes finds, is dropped
    lines = (tmp_path / "model_transconductor.txt").read_text().splitlines()
    forced = lines[110].split()[0]
    lines[110] = f"{forced} -9.96e-02 {forced} 1.0096e+03"
    (tmp_path / "model_transconductor.txt").write_text("\n".join(lines) + "\n")
    found = blocks.transconductor(tmp_path, 999.7)
    assert found["transconductor_dropped"] == 1
    # a tail of four units against a DAC unit, times k2
    assert found["compression"] == pytest.approx(loop.K2 * 1333.0 / (999.7 / 3), rel=1e-4)
    assert found["transconductor_range_mv"] == pytest.approx(70.0, rel=1e-4)
    assert found["transconductor_centre_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["transconductor_gm_us"] == pytest.approx(1333.0 / 70.0, rel=1e-4)


def test_steps_where_the_plates_run_out_of_headroom_are_dropped(tmp_path):
    path = tmp_path / "model_transconductor.txt"
    transconductor_sweep(path)
    # beyond 0.13 V the plates lose the forced voltage
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows:
        if abs(float(row[0])) > 0.13:
            row[1] = f"{-0.36 * math.copysign(1, float(row[0])):.6e}"
            row[3] = "8.29e+05"
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    found = blocks.transconductor(tmp_path, 999.7)
    assert found["transconductor_dropped"] == 56
    assert found["compression"] == pytest.approx(loop.K2 * 1333.0 / (999.7 / 3), rel=1e-4)


def test_a_sweep_short_of_the_compression_fails(tmp_path):
    transconductor_sweep(tmp_path / "model_transconductor.txt", span=0.08)
    with pytest.raises(blocks.BlockError, match="linear ranges"):
        blocks.transconductor(tmp_path, 999.7)


def test_a_curve_unlike_tanh_fails(tmp_path):
    forced = np.linspace(-0.24, 0.24, 121)
    current = -1333.0 * np.clip(forced / 0.1, -1, 1)
    (tmp_path / "model_transconductor.txt").write_text(
        "".join(f"{f:.10e} {f:.10e} {f:.10e} {i:.10e}\n" for f, i in zip(forced, current)))
    with pytest.raises(blocks.BlockError, match="misses"):
        blocks.transconductor(tmp_path, 999.7)


def test_a_missing_garbled_or_unheld_sweep_fails(tmp_path):
    path = tmp_path / "model_transconductor.txt"
    with pytest.raises(blocks.BlockError, match="model_transconductor.txt"):
        blocks.transconductor(tmp_path, 999.7)
    path.write_text("-0.24 -0.24 -0.24 x\n" * 40)
    with pytest.raises(blocks.BlockError, match="model_transconductor.txt"):
        blocks.transconductor(tmp_path, 999.7)
    transconductor_sweep(path, miss=0.01)
    with pytest.raises(blocks.BlockError, match="forced"):
        blocks.transconductor(tmp_path, 999.7)
    path.write_text("".join(f"{f:.6e} {f:.6e} {f:.6e} 5.0\n" for f in np.linspace(-0.24, 0.24, 40)))
    with pytest.raises(blocks.BlockError, match="no current"):
        blocks.transconductor(tmp_path, 999.7)


# the input noise

def test_the_band_mean_of_a_known_density():
    frequency = np.logspace(1, 6, 51)
    white, flicker = 4e-24, 2e-21
    found = blocks.band_density(frequency, white + flicker / frequency)
    expected = white + flicker * math.log(20e3 / 1.25e3) / (20e3 - 1.25e3)
    assert found == pytest.approx(expected, rel=2e-3)
    with pytest.raises(blocks.BlockError, match="not over"):
        blocks.band_density(frequency[frequency > 2e3], white + flicker / frequency[frequency > 2e3])
