import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import synthesis  # noqa: E402

DOUBLE_ZERO = [1.0, -2.0, 1.0]
PURE_DIFFERENTIATOR = (DOUBLE_ZERO, [1.0, 0.0, 0.0])


# known answers

def test_pure_differentiator_without_delay():
    k0, k1, k2 = synthesis.synthesize(*PURE_DIFFERENTIATOR, 0.0)
    assert k1 == pytest.approx(1.0, abs=5e-4)
    assert k2 == pytest.approx(1.5, abs=5e-4)
    assert k0 == pytest.approx(0.0, abs=5e-4)


def test_pure_differentiator_with_half_period_delay():
    k0, k1, k2 = synthesis.synthesize(*PURE_DIFFERENTIATOR, 0.5)
    assert k1 == pytest.approx(1.0, abs=5e-4)
    assert k2 == pytest.approx(2.0, abs=5e-4)
    assert k0 == pytest.approx(0.875, abs=5e-4)


def test_design_ntf_with_half_period_delay():
    k0, k1, k2 = synthesis.synthesize(*synthesis.design_ntf(), 0.5)
    assert k1 == pytest.approx(0.229, abs=5e-4)
    assert k2 == pytest.approx(0.781, abs=5e-4)
    assert k0 == pytest.approx(0.362, abs=5e-4)


def test_design_ntf_without_delay():
    k0, k1, k2 = synthesis.synthesize(*synthesis.design_ntf(), 0.0)
    assert k1 == pytest.approx(0.229, abs=5e-4)
    assert k2 == pytest.approx(0.667, abs=5e-4)
    assert k0 == 0.0


def test_design_ntf_gain_and_zeros():
    num, den = synthesis.design_ntf()
    assert abs(np.polyval(num, -1.0) / np.polyval(den, -1.0)) == pytest.approx(1.5, abs=1e-6)
    assert np.allclose(np.roots(num), 1.0, atol=1e-6)
    assert np.all(np.abs(np.roots(den)) < 1)


def test_design_ntf_follows_requested_gain():
    num, den = synthesis.design_ntf(2.0)
    assert abs(np.polyval(num, -1.0) / np.polyval(den, -1.0)) == pytest.approx(2.0, abs=1e-6)


def test_realized_loop_matches_ntf():
    num, den = synthesis.design_ntf()
    for delay in (0.0, 0.25, 0.5, 0.75):
        coefficients = synthesis.synthesize(num, den, delay)
        _, realized = synthesis.realized_ntf(*coefficients, delay)
        assert np.allclose(realized[:3], den, atol=1e-9)
        assert abs(realized[3]) < 1e-9


# garbled inputs

@pytest.mark.parametrize(
    "num, den, message",
    [
        (DOUBLE_ZERO, [1.0, -2.5, 1.5], "outside"),
        ([2.0, -4.0, 2.0], [1.0, 0.0, 0.0], "monic"),
        ([0.0, 1.0, -2.0], [1.0, 0.0, 0.0], "monic"),
        ([1.0, -1.0], [1.0, 0.0], "second order"),
        ([1.0, -3.0, 3.0, -1.0], [1.0, 0.0, 0.0, 0.0], "second order"),
        ([1.0, float("nan"), 1.0], [1.0, 0.0, 0.0], "finite"),
        (DOUBLE_ZERO, [1.0, float("inf"), 0.0], "finite"),
        ([1.0, -1.0, 0.0], [1.0, 0.0, 0.0], "z = 1"),
        (["one", "two", "three"], [1.0, 0.0, 0.0], "not numbers"),
    ],
)
def test_garbled_ntf_is_refused(num, den, message):
    with pytest.raises(ValueError, match=message):
        synthesis.synthesize(num, den, 0.5)


@pytest.mark.parametrize("delay", [-0.1, 1.0, 1.5, float("nan"), None])
def test_delay_out_of_range_is_refused(delay):
    with pytest.raises(ValueError, match="delay"):
        synthesis.synthesize(*PURE_DIFFERENTIATOR, delay)


# behaviour of the loop

def test_ideal_loop_tracks_half_scale():
    coefficients = synthesis.synthesize(*synthesis.design_ntf(), 0.5)
    for level in (0.5, -0.5):
        bits = synthesis.simulate(*coefficients, 0.5, level, cycles=2000)
        assert abs(bits.mean() - level) < 0.01


def test_flipped_direct_path_breaks_the_loop():
    num, den = synthesis.design_ntf()
    k0, k1, k2 = synthesis.synthesize(num, den, 0.5)
    _, good = synthesis.realized_ntf(k0, k1, k2, 0.5)
    _, flipped = synthesis.realized_ntf(-k0, k1, k2, 0.5)
    assert np.max(np.abs(np.roots(good))) < 1
    assert np.max(np.abs(np.roots(flipped))) > 1
    assert not np.allclose(flipped[:3], den, atol=1e-3)


def test_missing_delay_term_changes_the_ntf():
    num, den = synthesis.design_ntf()
    k0, k1, k2 = synthesis.synthesize(num, den, 0.5)
    _, without_direct = synthesis.realized_ntf(0.0, k1, k2, 0.5)
    assert not np.allclose(without_direct[:3], den, atol=1e-3)
