import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import loop, stream, synthesis  # noqa: E402
import blocks  # noqa: E402

FREQUENCIES = [1953.125, 3125.0, 4375.0, 6250.0]
SHORT = 2 ** 14
TONE = 4375.0

# block figures of the model bench at tt (extracted integrator 1), rounded
TYPICAL = loop.Blocks(
    k1=0.180, g2=0.993, gain1=125.0, gain2=545.0, pole2=9.9, input_tau=0.94, well_share=0.075,
    dac1=0.9998, dac2=0.9998, dac0=0.9998, delay=0.504, offset=-2.7e-4, regeneration=0.0018,
    decision=0.017, thermal=8.3e-12, dac_flicker=2.4e-9,
)


def discrete_time_modulator(amplitudes, frequencies, cycles=loop.RECORD, settle=loop.SETTLE):
    """ideal one-bit modulator with the design NTF and a unity STF, one column per input"""
    _, den = synthesis.design_ntf()
    d1, d2 = den[1], den[2]
    c1, c2 = -2 - d1, 1 - d2
    total = settle + cycles
    u = np.asarray(amplitudes) * np.sin(2 * np.pi * np.outer(np.arange(total), frequencies) / loop.CLOCK)
    e1 = e2 = f1 = f2 = np.zeros(len(frequencies))
    bits = np.empty_like(u)
    for n in range(total):
        f = c1 * e1 + c2 * e2 - d1 * f1 - d2 * f2
        w = u[n] + f
        bits[n] = np.where(w >= 0, 1.0, -1.0)
        e1, e2 = bits[n] - w, e1
        f1, f2 = f, f1
    return bits[settle:]


# known answers

def test_ideal_blocks_follow_the_synthesis_loop_bit_for_bit():
    k0, k1, k2 = synthesis.synthesize(*synthesis.design_ntf(), 0.5)
    for level in (0.3, -0.62):
        reference = synthesis.simulate(k0, k1, k2, 0.5, level, 2000, steps=64)
        bits = loop.simulate(loop.IDEAL, [level], cycles=2000, settle=0, noise=False)[:, 0]
        assert np.array_equal(bits, reference)


def test_ideal_blocks_match_a_discrete_time_modulator_at_minus_3_dbfs():
    amplitude = 10 ** (-3 / 20)
    model = loop.sndr_sweep(loop.IDEAL, [-3] * len(FREQUENCIES), FREQUENCIES, noise=False)
    bits = discrete_time_modulator([amplitude] * len(FREQUENCIES), FREQUENCIES)
    reference = [stream.sndr_db(bits[:, k], 1 / loop.CLOCK, f) for k, f in enumerate(FREQUENCIES)]
    # single records scatter by about a dB, so the mean over four tones is compared
    assert np.mean(model) == pytest.approx(np.mean(reference), abs=1.0)
    assert np.mean(model) > 65


def test_doubled_k1_lowers_the_small_signal_noise_by_6_db():
    ideal = loop.sndr_sweep(loop.IDEAL, [-20, -3], noise=False)
    doubled = loop.sndr_sweep(replace(loop.IDEAL, k1=2 * loop.K1), [-20, -3], noise=False)
    # in band the NTF goes as 1 / (k1 g2), and the stronger loop overloads sooner
    assert doubled[0] - ideal[0] == pytest.approx(6.0, abs=1.5)
    assert doubled[1] < ideal[1] - 1


def test_flipped_dac0_shows_in_the_sndr_and_the_longest_run():
    flipped = replace(loop.IDEAL, dac0=-1.0)
    amplitudes = [-12, -6, -4.5, -3, -2]
    assert max(loop.sndr_sweep(flipped, amplitudes, noise=False, cycles=SHORT)) < max(loop.sndr_sweep(loop.IDEAL, amplitudes, noise=False, cycles=SHORT)) - 6
    bits = loop.simulate(flipped, [0.9], cycles=4096, noise=False)[:, 0]
    ideal = loop.simulate(loop.IDEAL, [0.9], cycles=4096, noise=False)[:, 0]
    assert loop.longest_run(bits) > 1.5 * loop.longest_run(ideal)


def test_inverted_integrator_2_runs_away():
    assert loop.sndr_sweep(replace(loop.IDEAL, g2=-1.0), [-6], noise=False, cycles=SHORT)[0] == loop.STUCK_DB


def test_typical_blocks_cost_a_few_db_only():
    ideal, typical = loop.sndr_sweep(loop.IDEAL, [-3], noise=False, cycles=SHORT), loop.sndr_sweep(TYPICAL, [-3], cycles=SHORT)
    assert typical[0] < ideal[0]
    assert typical[0] > 55


def test_thermal_noise_sets_the_floor_that_its_density_gives():
    # 2 pA/sqrt(Hz) in 20 kHz is 0.28 nA rms against 0.35 uA rms at -9 dBFS
    noisy = replace(loop.IDEAL, thermal=(2e-12 / 1e-6) ** 2)
    thermal = 20 * math.log10(10 ** (-9 / 20) / math.sqrt(2) / (2e-6 * math.sqrt(20e3)))
    quantization = loop.sndr_sweep(loop.IDEAL, [-9], noise=False, cycles=SHORT)[0]
    expected = -10 * math.log10(10 ** (-thermal / 10) + 10 ** (-quantization / 10))
    assert loop.sndr_sweep(noisy, [-9], cycles=SHORT)[0] == pytest.approx(expected, abs=1.0)


def test_seeded_noise_repeats():
    first = loop.simulate(TYPICAL, [0.2], cycles=512)
    assert np.array_equal(first, loop.simulate(TYPICAL, [0.2], cycles=512))


# longest run of equal bits, against the sequencer's overload count of 64

def test_longest_run_counts_equal_bits():
    assert loop.longest_run([1, 1, -1, -1, -1, 1]) == 3
    assert loop.longest_run([1] * 5) == 5


@pytest.mark.parametrize("parameters", [loop.IDEAL, TYPICAL], ids=["ideal", "typical"])
def test_detection_at_64_never_fires_below_0_95_fs(parameters):
    levels = np.concatenate([np.linspace(-0.95, 0.95, 39), [0.949, -0.949]])
    bits = loop.simulate(parameters, levels, cycles=8192, noise=False)
    runs = [loop.longest_run(bits[:, k]) for k in range(len(levels))]
    assert max(runs) < 64


def test_ideal_longest_runs_near_full_scale():
    bits = loop.simulate(loop.IDEAL, [0.95, 0.96, 0.97], cycles=8192, noise=False)
    runs = [loop.longest_run(bits[:, k]) for k in range(3)]
    assert runs[0] < 64 <= runs[2]
    assert runs[0] < runs[1] < runs[2]


# block figures

def test_blocks_reject_a_garbled_figure():
    with pytest.raises(ValueError, match="gain1"):
        replace(loop.IDEAL, gain1=float("nan")).check()
    with pytest.raises(ValueError, match="dac2"):
        replace(loop.IDEAL, dac2=0.0).check()
    with pytest.raises(ValueError, match="delay"):
        replace(loop.IDEAL, delay=1.2).check()


def test_wells_may_outweigh_a_small_source():
    # 0.17 pF of wells against a 0.1 pF source
    replace(TYPICAL, well_share=0.63, input_tau=0.118).check()
    with pytest.raises(ValueError, match="well_share"):
        replace(TYPICAL, well_share=1.0).check()


MODEL_DECK = """reference_na = 999.7
dac2_na = 333.2
dac0_na = 333.2
servo_high_na = 499.8
servo_low_na = -499.8
dac2_low_na = -333.2
dac0_low_na = -333.2
"""


@pytest.mark.parametrize("line, name", [
    ("dac2_na = 333.2\n", "dac2_na"),
    ("servo_low_na = -499.8\n", "servo_low_na"),
])
def test_a_missing_block_figure_fails_the_bench(tmp_path, line, name):
    (tmp_path / "run.log").write_text(MODEL_DECK.replace(line, ""))
    with pytest.raises(blocks.BlockError, match=name):
        blocks.measure(tmp_path, done=blocks.DECKS)


def test_a_garbled_block_figure_fails_the_bench(tmp_path):
    (tmp_path / "run.log").write_text(MODEL_DECK.replace("dac0_na = 333.2", "dac0_na = 3x3.2"))
    with pytest.raises(blocks.BlockError, match="dac0_na"):
        blocks.measure(tmp_path, done=blocks.DECKS)


def test_a_missing_response_file_fails_the_bench(tmp_path):
    (tmp_path / "run.log").write_text(MODEL_DECK)
    with pytest.raises(blocks.BlockError, match="model_ac.txt"):
        blocks.measure(tmp_path, done=blocks.DECKS)


def test_integrator_signs_follow_the_phase():
    assert blocks.integrator_sign(-94.0, blocks.INT1_PHASE) == 1
    assert blocks.integrator_sign(86.0, blocks.INT1_PHASE) == -1
    assert blocks.integrator_sign(77.8, blocks.INT2_PHASE) == 1
    assert blocks.integrator_sign(-102.2, blocks.INT2_PHASE) == -1
    assert blocks.integrator_lag(77.8) == pytest.approx(12.2)
    assert blocks.integrator_lag(-102.2) == pytest.approx(12.2)


def test_block_decks_repeat_the_run_parameters_after_the_body():
    head = [".param vdd=1.0", ".param cpin=0.1p", ".include cells.spice"]
    body = [".include benches/lib/source.spice", ".control", "op", ".endc", ".end"]
    deck = blocks.compose(head, body)
    assert deck[-1] == ".end"
    assert deck[-3:-1] == [".param vdd=1.0", ".param cpin=0.1p"]
    assert deck.index(".param cpin=0.1p", 3) > deck.index(".include benches/lib/source.spice")
    assert blocks.compose(head, body[:-1])[-1] == ".param cpin=0.1p"
