import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noisebench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def held_density(sizes, points, seed, span):
    _, values = noisebench.sequences(sizes, points, seed, 0.0, span)
    frequency, power = noisebench.density(values[:, 0] * 1e-9, noisebench.STEP)
    return frequency, power


def test_white_density_matches_its_size():
    density = (2e-12) ** 2
    sizes = {"xp": {"white": density, "flicker": 0.0, "place": "between"}}
    frequency, power = held_density(sizes, ["xp"], 1, 20e-3)
    low = (frequency > 1e3) & (frequency < 200e3)
    assert np.mean(power[low]) == pytest.approx(density, rel=0.05)


def test_flicker_density_and_slope():
    coefficient = (1e-12) ** 2 * 1e3
    sizes = {"outp": {"white": 0.0, "flicker": coefficient, "place": "outside"}}
    frequency, power = held_density(sizes, ["outp"], 2, 20e-3)
    band = (frequency > 2e3) & (frequency < 50e3)
    level = np.mean(power[band] * frequency[band])
    assert level == pytest.approx(coefficient, rel=0.25)
    assert noisebench.slope_per_decade(frequency, power, (1e3, 80e3)) == pytest.approx(-10, abs=1.5)


def test_between_points_get_no_flicker():
    sizes = {"scp": {"white": 0.0, "flicker": 1e-21, "place": "between"}}
    _, values = noisebench.sequences(sizes, ["scp"], 3, 0.0, 1e-4)
    assert np.all(values == 0)


def test_one_seed_repeats_and_another_differs():
    sizes = {"inp": {"white": 1e-24, "flicker": 1e-22, "place": "pins"}}
    _, first = noisebench.sequences(sizes, ["inp"], 5, 1e-7, 1e-4)
    _, again = noisebench.sequences(sizes, ["inp"], 5, 1e-7, 1e-4)
    _, other = noisebench.sequences(sizes, ["inp"], 6, 1e-7, 1e-4)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_sequence_file_starts_at_zero(tmp_path):
    time = np.array([1e-7, 2e-7])
    values = np.array([[1.0, -2.0], [3.0, 4.0]])
    noisebench.write_sequences(tmp_path / "table.txt", time, values)
    rows = [line.split() for line in (tmp_path / "table.txt").read_text().splitlines()]
    assert rows[0] == ["0", "0", "0"]
    assert [float(word) for word in rows[2]] == [2e-7, 3.0, 4.0]


def test_extracted_devices_map_to_points():
    devices = noisebench.subcircuit((CASES / "int1_extracted_part.spice").read_text())
    points = {name: noisebench.point_of(nets) for name, nets in devices.items()}
    assert points["x0"] == "scn"
    assert points["x21"] is None
    assert points["x1"] == "inp"
    assert points["x2"] == "inp"
    assert points["x7"] == "xn"
    assert points["x10"] == "ts"
    assert points["x22"] == "ymp"
    assert "x12" not in devices


def test_resistor_segments_map_to_the_ends_of_their_chain():
    text = """.subckt curwake_integrator1 scp dcp vss
X0 scp c dcp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X1 dcp n1 vss sky130_fd_pr__res_high_po_0p35 l=107
X2 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=107
X3 dcp vss vss sky130_fd_pr__res_high_po_0p35 l=214
.ends curwake_integrator1
"""
    devices = noisebench.chain_ends(noisebench.subcircuit(text))
    points = {name: noisebench.point_of(nets) for name, nets in devices.items()}
    assert points == {"x0": "sdp", "x1": "dcp", "x2": "dcp", "x3": "dcp"}


def test_missing_subcircuit_fails():
    with pytest.raises(noisebench.NoiseError):
        noisebench.subcircuit(".subckt other a b\nX1 a b c d sky130_fd_pr__nfet_01v8_lvt\n.ends other\n")


def test_rawfile_reads_and_garbled_fails(tmp_path):
    vectors = noisebench.read_raw(CASES / "noise_small.raw")
    assert list(vectors["frequency"]) == [10.0, 100.0]
    assert vectors["onoise_spectrum"][1] == pytest.approx(2e-10)
    text = (CASES / "noise_small.raw").read_text().replace("2.0e-10", "")
    (tmp_path / "short.raw").write_text(text)
    with pytest.raises(noisebench.NoiseError):
        noisebench.read_raw(tmp_path / "short.raw")
    with pytest.raises(noisebench.NoiseError):
        noisebench.read_raw(tmp_path / "missing.raw")


def test_tone_gain_known_answer():
    step = noisebench.SAMPLE
    count = 4096
    time = np.arange(count) * step
    period = count * step
    samples = 3 * noisebench.TONE_AMPLITUDE * np.sin(2 * np.pi * 5 * time / period)
    gains = noisebench.tone_gains(samples, step, {"outp": ([5], 1), "mp": ([5], 2)})
    assert gains["outp"][0] == pytest.approx(3.0, rel=1e-6)
    assert gains["mp"][0] == pytest.approx(1.5, rel=1e-6)


def test_expected_density_sums_the_points():
    frequency = np.array([1e4, 2e4])
    sizes = {"mp": {"white": 4.0, "flicker": 0.0}, "outp": {"white": 1.0, "flicker": 1e4}}
    gains = {"mp": {"bins": [1], "gain": np.array([0.5])}, "outp": {"bins": [1], "gain": np.array([2.0])}}
    expected = noisebench.expected_density(frequency, sizes, gains, 1e-4)
    assert expected == pytest.approx([4 * 0.25 + 2 * 4, 4 * 0.25 + 1.5 * 4])


def test_record_outside_the_window_fails():
    time = np.linspace(0, 1e-5, 11)
    with pytest.raises(noisebench.NoiseError):
        noisebench.uniform(time, time, 0.0, 2e-5, 1e-6)


def test_the_model_keeps_white_noise_and_the_flicker_outside_the_choppers():
    frequency = np.logspace(1, 6, 51)
    ones = np.ones_like(frequency)

    def device(point, white, flicker):
        return {"point": point, "white": white * ones, "flicker": flicker / frequency}

    devices = [device("scp", 1e-24, 5e-20), device("outp", 2e-24, 3e-21), device("inp", 4e-25, 7e-20),
               device(None, 1e-25, 1e-18)]
    kept, white = noisebench.in_band_input(frequency, devices, (1.25e3, 20e3))
    log_mean = math.log(20e3 / 1.25e3) / (20e3 - 1.25e3)
    assert white == pytest.approx(3.5e-24, rel=2e-3)
    # the chopped sink's flicker, DAC1's own and that of a device at no point stay out
    assert kept == pytest.approx(3.5e-24 + 3e-21 * log_mean, rel=2e-3)
    assert kept < 3.5e-24 + (3e-21 + 5e-20) * log_mean / 2
