import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import gain  # noqa: E402

PERIOD = 1 / 2.56e6
WINDOW = 4 * PERIOD
FLIP = 52e-6
END = 102e-6
ARGUMENTS = ["--first", "39.5e-6", "--second", "89.5e-6", "--window", str(WINDOW), "--count", "8"]


def servo_record(dc_gain, offset=0.3e-9, level=100e-9, ripple=80e-9, single_scale=False):
    """Two settled levels of an integrator held by a servo: the output steps from +level to
    -level and settles, the net input is output / gain plus an offset, and a triangle at
    the window period rides on the output. Time points are uneven, as the solver's are."""
    generator = np.random.default_rng(5)
    time = np.sort(np.concatenate([np.linspace(0, END, 20001), generator.uniform(0, END, 3000)]))
    settle = np.exp(-np.clip(time - FLIP, 0, None) / 3e-6)
    target = np.where(time < FLIP, level, -level + 2 * level * settle)
    phase = np.mod(time / WINDOW, 1.0)
    triangle = ripple * (4 * np.abs(phase - 0.5) - 1)
    output = target + triangle
    net = target / dc_gain + offset
    if single_scale:
        table = np.column_stack([time, output, net])
    else:
        table = np.column_stack([time, output, time, net])
    return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table) + "\n"


def run(tmp_path, text, capsys, extra=()):
    path = tmp_path / "integrator.txt"
    path.write_text(text)
    code = gain.main([str(path), *ARGUMENTS, *extra])
    output = capsys.readouterr().out
    values = dict(line.split(" = ") for line in output.splitlines())
    return code, {key: float(value) for key, value in values.items()}


@pytest.mark.parametrize("dc_gain", [120.0, 31.6, 1000.0])
def test_known_gain(tmp_path, capsys, dc_gain):
    code, values = run(tmp_path, servo_record(dc_gain), capsys)
    assert code == 0
    assert values["dc_gain"] == pytest.approx(dc_gain, rel=2e-3)
    assert values["dc_gain_db"] == pytest.approx(20 * np.log10(dc_gain), abs=0.02)


def test_single_scale_record(tmp_path, capsys):
    code, values = run(tmp_path, servo_record(120.0, single_scale=True), capsys)
    assert code == 0 and values["dc_gain"] == pytest.approx(120.0, rel=2e-3)


def test_inverted_gain_keeps_its_sign(tmp_path, capsys):
    code, values = run(tmp_path, servo_record(-120.0), capsys)
    assert code == 0
    assert values["dc_gain_db"] == pytest.approx(-20 * np.log10(120.0), abs=0.02)


def test_levels_in_either_order(tmp_path, capsys):
    """the same gain whichever level comes first"""
    first = servo_record(120.0, level=100e-9)
    second = servo_record(120.0, level=-100e-9)
    code_1, values_1 = run(tmp_path, first, capsys)
    code_2, values_2 = run(tmp_path, second, capsys)
    assert code_1 == code_2 == 0
    assert values_1["dc_gain"] == pytest.approx(values_2["dc_gain"], rel=1e-3)


def test_unsettled_level_fails(tmp_path, capsys):
    text = servo_record(120.0)
    rows = [list(map(float, line.split())) for line in text.splitlines()]
    for row in rows:
        row[1] += 2e-9 * row[0] / 1e-6
    drifting = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    code, values = run(tmp_path, drifting, capsys)
    assert code == 1 and values == {}


def test_flat_output_fails(tmp_path, capsys):
    text = servo_record(120.0, level=0.0, ripple=0.0, offset=0.0)
    code, _ = run(tmp_path, text, capsys)
    assert code == 1


@pytest.mark.parametrize("text", [
    "",
    "time iout inet\n",
    "0 1 0 2\n1e-6 1 1e-6 oops\n",
    "0 1 0 2\n1e-6 1 2e-6 2\n",
    "0 1 0 2 0\n1e-6 1 1e-6 2 1e-6\n",
    "0 1 0 2\n1e-6 nan 1e-6 2\n",
])
def test_garbled_record_fails(tmp_path, capsys, text):
    code, values = run(tmp_path, text, capsys)
    assert code == 1 and values == {}


def test_short_record_fails(tmp_path, capsys):
    text = servo_record(120.0)
    lines = [line for line in text.splitlines() if float(line.split()[0]) < 95e-6]
    code, _ = run(tmp_path, "\n".join(lines) + "\n", capsys)
    assert code == 1


def test_missing_record_fails(tmp_path, capsys):
    assert gain.main([str(tmp_path / "none.txt"), *ARGUMENTS]) == 1
