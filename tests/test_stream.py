import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import stream  # noqa: E402

PERIOD = 1 / 2.56e6
VDDL = 1.8
STEPS = 16


def record(bits, valids, change=0.5, single_scale=False, header=False):
    """A wrdata table. clk rises at k + 1/2 periods, and bit and valid of
    cycle k take their value the given share of a period after the rising
    edge before it (one half is the falling edge)."""
    cycles = len(bits)
    time = np.arange(cycles * STEPS + 1) * PERIOD / STEPS
    phase = time / PERIOD
    clk = VDDL * (np.mod(phase, 1.0) >= 0.5)
    index = np.clip(np.floor(phase + 0.5 - change).astype(int), 0, cycles - 1)
    bit = VDDL * np.asarray(bits, dtype=float)[index]
    valid = VDDL * np.asarray(valids, dtype=float)[index]
    if single_scale:
        table = np.column_stack([time, clk, bit, valid])
    else:
        table = np.column_stack([time, clk, time, bit, time, valid])
    lines = ["time v(clk) v(bit) v(valid)"] if header else []
    lines += [" ".join(f"{value:.9e}" for value in row) for row in table]
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def mod2(inputs):
    """Ideal second-order modulator, NTF (1 - z^-1)^2, bits as 0 and 1."""
    first = second = 0.0
    bits = np.empty(len(inputs), dtype=int)
    for n, value in enumerate(inputs):
        bits[n] = second >= 0
        feedback = 2.0 * bits[n] - 1.0
        first += value - feedback
        second += first - feedback
    return bits


# sampling

@pytest.mark.parametrize("change", [0.25, 0.5, 0.85])
def test_samples_match_cycles(tmp_path, change):
    generator = np.random.default_rng(3)
    bits = generator.integers(0, 2, 300)
    valids = np.arange(300) >= 10
    path = write(tmp_path, "r.txt", record(bits, valids, change=change))
    sampled, sampled_valid, period = stream.sample_cycles(*stream.read_record(path))
    assert len(sampled) == 300
    assert np.array_equal(sampled, bits == 1)
    assert np.array_equal(sampled_valid, valids)
    assert period == pytest.approx(PERIOD, rel=1e-9)


def test_single_scale_and_header(tmp_path):
    bits = np.arange(40) % 3 == 0
    valids = np.ones(40, dtype=bool)
    plain = stream.sample_cycles(*stream.read_record(write(tmp_path, "a.txt", record(bits, valids))))
    other = stream.sample_cycles(*stream.read_record(write(tmp_path, "b.txt", record(bits, valids, single_scale=True, header=True))))
    assert np.array_equal(plain[0], other[0]) and np.array_equal(plain[0], bits)


# stream mean

def mean_record(before=20, after=50):
    """Ones before valid, then a window with mean +0.25 (five ones in eight), then zeros."""
    window = np.tile([1, 1, 1, 1, 1, 0, 0, 0], 32)
    bits = np.concatenate([np.ones(before, dtype=int), window, np.zeros(after, dtype=int)])
    valids = np.arange(len(bits)) >= before
    return bits, valids


def test_mean_known_answer(tmp_path, capsys):
    path = write(tmp_path, "dc.txt", record(*mean_record()))
    assert stream.main(["mean", str(path), "--target", "0.5", "--name", "mean_error_pos"]) == 0
    assert stream.main(["mean", str(path), "--target", "-0.5", "--name", "mean_error_neg"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0] == "mean_error_pos = 0.25"
    assert lines[1] == "mean_error_neg = 0.75"


def test_second_burst(tmp_path, capsys):
    """+0.25 in the first burst, -0.5 in the second, with en low between"""
    first, valid_first = mean_record(after=0)
    second = np.tile([1, 0, 0, 0], 64)
    bits = np.concatenate([first, np.zeros(30, dtype=int), second, np.ones(5, dtype=int)])
    valids = np.concatenate([valid_first, np.zeros(30, dtype=bool), np.ones(256 + 5, dtype=bool)])
    path = write(tmp_path, "two.txt", record(bits, valids))
    assert stream.main(["mean", str(path), "--target", "0.5", "--name", "pos"]) == 0
    assert stream.main(["mean", str(path), "--target", "-0.5", "--burst", "2", "--name", "neg"]) == 0
    assert capsys.readouterr().out == "pos = 0.25\nneg = 0\n"
    assert stream.main(["mean", str(path), "--target", "0.5", "--burst", "3"]) == 1
    assert stream.main(["mean", str(path), "--target", "0.5", "--burst", "0"]) == 1


def test_relative_path_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write(tmp_path, "dc.txt", record(*mean_record()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stream.main(["mean", "dc.txt", "--target", "0.25", "--name", "x"]) == 0
    assert capsys.readouterr().out == "x = 0\n"


def test_too_few_valid_cycles_fail(tmp_path, capsys):
    bits, valids = mean_record(after=0)
    exact = write(tmp_path, "exact.txt", record(bits, valids))
    assert stream.main(["mean", str(exact), "--target", "0.5"]) == 0
    capsys.readouterr()
    short = write(tmp_path, "short.txt", record(bits[:-1], valids[:-1]))
    assert stream.main(["mean", str(short), "--target", "0.5"]) == 1
    gap = valids.copy()
    gap[100] = False
    dropped = write(tmp_path, "gap.txt", record(bits, gap))
    assert stream.main(["mean", str(dropped), "--target", "0.5"]) == 1
    never = write(tmp_path, "never.txt", record(bits, np.zeros(len(bits), dtype=bool)))
    assert stream.main(["mean", str(never), "--target", "0.5"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(clk) v(bit) v(valid)\n",
    "0 0 0 0 0\n1e-9 1 1e-9 1 1e-9\n",
    "0 0 0 0 0 0\n1e-9 1.8 1e-9 oops 1e-9 0\n",
    "0 0 0 0 0 0\n1e-9 1.8 2e-9 0 1e-9 0\n",
    "0 0 0 0 0 0\n1e-9 nan 1e-9 0 1e-9 0\n",
    "0 0 0 0 0 0\n0 1.8 0 0 0 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = write(tmp_path, "bad.txt", text)
    assert stream.main(["mean", str(path), "--target", "0.5"]) == 1
    assert stream.main(["sndr", str(path)]) == 1


def test_flat_clock_fails(tmp_path):
    text = record(*mean_record()).replace(" 1.800000000e+00 ", " 1.000000000e-02 ")
    path = write(tmp_path, "flat.txt", text)
    with pytest.raises(stream.RecordError):
        stream.sample_cycles(*stream.read_record(path))


def test_missing_file_fails(tmp_path):
    assert stream.main(["mean", str(tmp_path / "none.txt"), "--target", "0.5"]) == 1
    assert stream.main(["sndr", str(tmp_path / "none.txt")]) == 1


# sndr

def test_sndr_two_tones_known_answer():
    """Signal 0.5 at bin 7, an in-band tone 0.005 at bin 31: 40 dB exactly.
    An offset, a large tone at bin 34 just out of band, and one between bins
    far out of band (which leaks into the band without the window) must not
    count."""
    count = 4096
    n = np.arange(count)
    values = (0.1 + 0.5 * np.sin(2 * np.pi * 7 * n / count) + 0.005 * np.sin(2 * np.pi * 31 * n / count + 1)
              + 0.3 * np.sin(2 * np.pi * 34 * n / count) + 0.5 * np.sin(2 * np.pi * 200.5 * n / count))
    assert stream.sndr_db(values, PERIOD) == pytest.approx(40.0, abs=1e-6)
    assert stream.sndr_db(values, PERIOD, 7 / (count * PERIOD)) == pytest.approx(40.0, abs=1e-6)
    assert stream.sndr_db(values, PERIOD, 31 / (count * PERIOD)) == pytest.approx(-40.0, abs=1e-6)


def test_sndr_frequency_out_of_band_fails():
    values = np.sin(2 * np.pi * 7 * np.arange(4096) / 4096)
    with pytest.raises(stream.RecordError):
        stream.sndr_db(values, PERIOD, 40e3)


def test_sndr_second_order_modulator(tmp_path, capsys):
    """-6 dBFS at bin 7 (4.375 kHz). The linear model of an ideal second-order
    loop gives 73 dB at OSR 64, and the 1-bit loop lands a few dB below it."""
    count, settle = 4096, 1000
    n = np.arange(settle + count + 10)
    bits = mod2(0.5 * np.sin(2 * np.pi * 7 * (n - settle) / count))
    valids = n >= settle
    path = write(tmp_path, "sine.txt", record(bits, valids))

    assert stream.main(["sndr", str(path), "--cycles", "4096", "--name", "sndr_db"]) == 0
    found = capsys.readouterr().out
    assert found.startswith("sndr_db = ")
    value = float(found.split("=")[1])
    assert 68.0 < value < 76.0

    direct = stream.sndr_db(2.0 * bits[settle:settle + count] - 1.0, PERIOD, 4375.0)
    assert value == pytest.approx(direct, abs=1e-4)


# harmonics

def test_harmonics_known_answer():
    """Signal 0.5 at bin 5 with a third harmonic 40 dB down and a second 60 dB
    down, and an in-band tone 0.0005 at bin 29: every figure is exact. A tone
    out of band must not count."""
    count = 4096
    n = np.arange(count)
    values = (0.5 * np.sin(2 * np.pi * 5 * n / count) + 0.005 * np.sin(2 * np.pi * 15 * n / count + 0.3)
              + 0.0005 * np.sin(2 * np.pi * 10 * n / count) + 0.0005 * np.sin(2 * np.pi * 29 * n / count)
              + 0.05 * np.sin(2 * np.pi * 40 * n / count))
    frequency = 5 / (count * PERIOD)
    figures = stream.harmonic_figures(values, PERIOD, frequency)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert figures["hd4_dbc"] < -200 and figures["hd5_dbc"] < -200
    assert figures["snr_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-4 + 2e-6), abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(stream.sndr_db(values, PERIOD, frequency), abs=1e-9)


def test_harmonics_order_is_not_swapped():
    count = 4096
    n = np.arange(count)
    values = 0.5 * np.sin(2 * np.pi * 7 * n / count) + 0.005 * np.sin(2 * np.pi * 14 * n / count)
    figures = stream.harmonic_figures(values, PERIOD, 7 / (count * PERIOD))
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["hd3_dbc"] < -200


def test_harmonics_needs_an_in_band_frequency(tmp_path):
    values = np.sin(2 * np.pi * 7 * np.arange(4096) / 4096)
    with pytest.raises(stream.RecordError):
        stream.harmonic_figures(values, PERIOD, 40e3)
    assert stream.main(["spectrum", str(tmp_path / "none.txt"), "--frequency", "4375"]) == 1


def test_spectrum_command_prints_every_figure(tmp_path, capsys):
    count, settle = 4096, 1000
    n = np.arange(settle + count + 10)
    bits = mod2(0.5 * np.sin(2 * np.pi * 7 * (n - settle) / count))
    path = write(tmp_path, "sine.txt", record(bits, n >= settle))
    assert stream.main(["spectrum", str(path), "--frequency", "4375"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["hd2_dbc", "hd3_dbc", "hd4_dbc", "sndr_db", "snr_db"]


# equal print times

def test_equal_print_times_read_as_one_point(tmp_path):
    """wrdata prints ten digits, so two solver points close together share a time"""
    bits = np.arange(300) % 3 == 0
    valids = np.arange(300) >= 10
    lines = record(bits, valids).splitlines()
    doubled = []
    for number, line in enumerate(lines):
        doubled.append(line)
        if number % 7 == 3:
            doubled.append(line)
    path = write(tmp_path, "equal.txt", "\n".join(doubled) + "\n")
    sampled, sampled_valid, _ = stream.sample_cycles(*stream.read_record(path))
    assert np.array_equal(sampled, bits) and np.array_equal(sampled_valid, valids)


def test_time_that_goes_back_fails(tmp_path):
    lines = record(np.ones(40, dtype=int), np.ones(40, dtype=bool)).splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path = write(tmp_path, "back.txt", "\n".join(lines) + "\n")
    with pytest.raises(stream.RecordError):
        stream.read_record(path)


def test_record_with_equal_print_times():
    """tests/cases/sine_equal_times.txt is cut from the wrdata record of a sine bench run at tt
    with a 5 ns step (the first build's setting), around 1.28 ms, where four pairs of solver
    points print as equal times"""
    path = Path(__file__).resolve().parent / "cases" / "sine_equal_times.txt"
    raw = np.loadtxt(path)
    assert np.sum(np.diff(raw[:, 0]) == 0) == 4
    time, clk, bit, valid = stream.read_record(path)
    assert len(time) == len(raw) - 4 and np.all(np.diff(time) > 0)
    bits, valids, period = stream.sample_cycles(time, clk, bit, valid)
    assert len(bits) == 6 and np.all(valids)
    assert period == pytest.approx(PERIOD, rel=1e-3)


# overload detection and recovery

def overload_record(fall=116, back=150, count=420):
    """valid from cycle 10, an overload of ones from cycle 50 to 140, valid low from the
    given fall to the given return, then three ones in four (mean +0.5)"""
    bits = np.tile([1, 1, 0, 1], count // 4)
    bits[50:140] = 1
    valids = np.arange(count) >= 10
    valids[fall:back] = False
    return bits, valids


def overload_figures(tmp_path, bits, valids, start=50, end=140, target=0.5):
    path = write(tmp_path, "o.txt", record(bits, valids))
    time, clk, bit, valid = stream.read_record(path)
    moments, _ = stream.sample_times(time, clk)
    sampled, sampled_valid, _ = stream.sample_cycles(time, clk, bit, valid)
    return stream.overload_figures(moments, sampled, sampled_valid, start * PERIOD, end * PERIOD, 256, target)


def test_overload_known_answer(tmp_path):
    fall, recovery, error = overload_figures(tmp_path, *overload_record())
    assert (fall, recovery) == (66, 10)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_overload_window_starts_at_the_end_if_valid_came_back_early(tmp_path):
    bits, valids = overload_record(fall=60, back=100)
    fall, recovery, error = overload_figures(tmp_path, bits, valids)
    assert (fall, recovery) == (10, 0)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_overload_mean_error_against_the_target(tmp_path):
    _, _, error = overload_figures(tmp_path, *overload_record(), target=0.25)
    assert error == pytest.approx(0.25)
    _, _, error = overload_figures(tmp_path, *overload_record(), target=-0.5)
    assert error == pytest.approx(1.0)


def test_overload_stale_window_counts(tmp_path):
    bits, valids = overload_record()
    bits[150:170] = 1
    _, _, error = overload_figures(tmp_path, bits, valids)
    assert error == pytest.approx(2 * 5 / 256)


@pytest.mark.parametrize("case", ["never_falls", "never_returns", "short_window", "low_at_start", "outside"])
def test_overload_refuses(tmp_path, case):
    bits, valids = overload_record()
    start, end = 50, 140
    if case == "never_falls":
        valids[116:150] = True
    elif case == "never_returns":
        valids[116:] = False
    elif case == "short_window":
        valids[300:310] = False
    elif case == "low_at_start":
        valids[:60] = False
    else:
        start, end = 50, 500
    with pytest.raises(stream.RecordError):
        overload_figures(tmp_path, bits, valids, start=start, end=end)


def test_overload_command_prints_three_figures(tmp_path, capsys):
    bits, valids = overload_record()
    path = write(tmp_path, "o.txt", record(bits, valids))
    code = stream.main(["overload", str(path), "--start", str(50 * PERIOD), "--end", str(140 * PERIOD), "--target", "0.5"])
    assert code == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["fall_cycles = 66", "recovery_cycles = 10", "mean_error = 0"]


def test_overload_command_fails_on_a_garbled_record(tmp_path):
    path = write(tmp_path, "o.txt", "time v(clk)\n0 0\nx y\n")
    assert stream.main(["overload", str(path), "--start", "1e-6", "--end", "2e-6", "--target", "0.5"]) == 1


# stream mean corrected by the error held in integrator 1

PIN_VOLTS = 89.40e-3
PLATE_VOLTS = 5.903e-3


def held_text(time, inp, inn, zp, zn):
    table = np.column_stack([time, inp, time, inn, time, zp, time, zn])
    lines = ["time v(inp) v(inn) v(xdut.z1p) v(xdut.z1n)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in table]
    return "\n".join(lines) + "\n"


def held_record(cycles, pins, plates, steps=2 * STEPS):
    """held voltages from the error held on the pins and the plates in full-scale cycles, as
    functions of time in periods, around the levels of a run"""
    time = np.arange(cycles * steps + 1) * PERIOD / steps
    phase = time / PERIOD
    pin = PIN_VOLTS * pins(phase)
    plate = -PLATE_VOLTS * plates(phase)
    return held_text(time, 0.76 + pin / 2, 0.76 - pin / 2, 0.45 + plate / 2, 0.45 - plate / 2)


def test_held_scales():
    """89.4 mV across 4.37 pF of pins and 5.9 mV across 19.9 pF of plates at 0.30 per full-scale cycle"""
    assert PERIOD * 1e-6 / stream.pin_capacitance() == pytest.approx(PIN_VOLTS, rel=1e-3)
    assert 0.30 * PERIOD * 1e-6 / stream.plate_capacitance() == pytest.approx(PLATE_VOLTS, rel=1e-3)
    assert stream.held_cycles(PIN_VOLTS, 0.0, PERIOD) == pytest.approx(1.0, rel=1e-3)
    assert stream.held_cycles(0.0, -PLATE_VOLTS, PERIOD) == pytest.approx(1.0, rel=1e-3)
    assert stream.pin_capacitance(source=0.1e-12) == pytest.approx(stream.pin_capacitance() - 1.9e-12)
    assert stream.plate_capacitance("high") / stream.plate_capacitance() == pytest.approx(1.125, abs=0.005)
    assert stream.plate_capacitance("low") / stream.plate_capacitance() == pytest.approx(0.879, abs=0.005)
    with pytest.raises(stream.RecordError):
        stream.plate_capacitance("slow")


def test_fine_known_answer(tmp_path, capsys):
    """a window of mean +0.25 over cycles 20 to 276, which leaves 2 cycles of error more on the
    pins and 3 on the plates: +0.25 + 5/256. A swapped or doubled term misses by 2/256 or more"""
    bits, valids = mean_record()
    cycles = len(bits)
    path = write(tmp_path, "dc.txt", record(bits, valids))
    held = write(tmp_path, "held.txt", held_record(cycles, lambda phase: 2.0 * (phase > 100), lambda phase: 3.0 * (phase > 150)))
    assert stream.main(["fine", str(path), str(held), "--name", "mean_fine_pos", "--cap", "typ", "--cpin", "2p"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "mean_fine_pos"
    assert float(value) == pytest.approx(0.25 + 5 / 256, abs=2e-5)


def test_fine_recovers_the_input_of_a_modulator(tmp_path, capsys):
    """an ideal loop at +0.3 with its error split between the pins (the last cycle's) and the plates
    (the rest): the corrected mean is the input, where the plain one is a whole step off. The
    record's clk steps between two points, so its edges read half a point (1/32 period) early,
    and the DACs are taken to move there, on a point of the held record"""
    count, settle = 320, 30
    target = 0.3
    bits = mod2(np.full(count, target))
    valids = np.arange(count) >= settle
    error = np.concatenate([[0.0], np.cumsum(target - (2.0 * bits - 1.0))])

    def held(phase):
        return np.interp(phase + 1 / 32, np.arange(count + 1), error)

    path = write(tmp_path, "dc.txt", record(bits, valids))
    charge = write(tmp_path, "held.txt", held_record(count, lambda phase: held(phase) - held(phase - 1),
                                                     lambda phase: held(phase - 1)))
    for start in range(settle, settle + 8):
        valids = np.arange(count) >= start
        path = write(tmp_path, "dc.txt", record(bits, valids))
        assert stream.main(["fine", str(path), str(charge), "--cap", "typ", "--cpin", "2p"]) == 0
        assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(target, abs=1e-5)
        plain = stream.stream_mean(2.0 * bits[start:start + 256] - 1.0)
        assert abs(plain - target) > 1e-3


def test_fine_follows_the_cap_setting_and_the_source(tmp_path, capsys):
    bits, valids = mean_record()
    path = write(tmp_path, "dc.txt", record(bits, valids))
    held = write(tmp_path, "held.txt", held_record(len(bits), lambda phase: 2.0 * (phase > 100), lambda phase: 0 * phase))
    figures = []
    for options in (["--cap", "typ", "--cpin", "2p"], ["--cap", "high", "--cpin", "2p"], ["--cap", "typ", "--cpin", "0.1p"]):
        assert stream.main(["fine", str(path), str(held)] + options) == 0
        figures.append(float(capsys.readouterr().out.split(" = ")[1]) - 0.25)
    assert figures[0] == pytest.approx(2 / 256, rel=1e-3)
    assert figures[1] / figures[0] == pytest.approx(stream.pin_capacitance("high") / stream.pin_capacitance(), rel=1e-4)
    assert figures[2] / figures[0] == pytest.approx(stream.pin_capacitance(source=0.1e-12) / stream.pin_capacitance(), rel=1e-4)


def test_fine_reads_the_setting_from_signoff(tmp_path, monkeypatch, capsys):
    bits, valids = mean_record()
    path = write(tmp_path, "dc.txt", record(bits, valids))
    held = write(tmp_path, "held.txt", held_record(len(bits), lambda phase: 0 * phase, lambda phase: 3.0 * (phase > 150)))
    monkeypatch.setenv("SIGNOFF_CAP", "low")
    monkeypatch.setenv("SIGNOFF_CPIN", "2p")
    assert stream.main(["fine", str(path), str(held)]) == 0
    found = float(capsys.readouterr().out.split(" = ")[1]) - 0.25
    assert found == pytest.approx(3 / 256 * stream.plate_capacitance("low") / stream.plate_capacitance(), rel=1e-3)
    monkeypatch.setenv("SIGNOFF_CAP", "nominal")
    assert stream.main(["fine", str(path), str(held)]) == 1


@pytest.mark.parametrize("case", ["missing_column", "no_file", "short", "garbled", "second_burst"])
def test_fine_refuses(tmp_path, case):
    bits, valids = mean_record()
    cycles = len(bits)
    path = write(tmp_path, "dc.txt", record(bits, valids))
    text = held_record(cycles, lambda phase: 0 * phase, lambda phase: 0 * phase)
    rows = text.splitlines()
    arguments = []
    if case == "missing_column":
        text = "\n".join(" ".join(row.split()[:6]) for row in rows) + "\n"
    elif case == "short":
        text = "\n".join(rows[:2 * STEPS * 270]) + "\n"
    elif case == "garbled":
        rows[500] = rows[500].replace("e-01", "e-0l", 1)
        text = "\n".join(rows) + "\n"
    elif case == "second_burst":
        arguments = ["--burst", "2"]
    held = tmp_path / "held.txt"
    if case != "no_file":
        held.write_text(text)
    assert stream.main(["fine", str(path), str(held), "--cap", "typ"] + arguments) == 1
