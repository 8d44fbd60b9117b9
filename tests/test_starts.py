import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import starts  # noqa: E402
import starts_deck  # noqa: E402
from stream import RecordError, read_table  # noqa: E402

PERIOD = 1 / 2.56e6
VDDL = 1.8
STEPS = 16
RELEASE = 26
BOUND = 12


def first_order(dc, count):
    """a stream of +-1 whose mean follows dc, with runs of about 1 / (1 - |dc|)"""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1.0 if state >= 0 else 0.0
        state += dc - (2 * bit - 1)
        bits.append(bit)
    return bits


class Plan:
    """per-cycle levels of en, rst_int, valid, bit and the dc input"""

    def __init__(self):
        self.en, self.rst, self.valid, self.bit, self.level = [], [], [], [], []

    def idle(self, cycles, level):
        for _ in range(cycles):
            self.en.append(0)
            self.rst.append(1)
            self.valid.append(0)
            self.bit.append(0)
            self.level.append(level)

    def cycle(self, rst, valid, bit, level):
        self.en.append(1)
        self.rst.append(rst)
        self.valid.append(valid)
        self.bit.append(bit)
        self.level.append(level)

    def power_up(self, dc, wait=6, bits=None, length=110):
        self.idle(10, dc)
        stream = bits if bits is not None else first_order(dc, length)
        for k in range(length):
            self.cycle(int(k < RELEASE), int(k >= RELEASE + wait), stream[k - RELEASE] if k >= RELEASE else 0, dc)

    def through_trip(self, dc, overload, wait=8):
        self.idle(10, overload)
        high = 1 if overload > 0 else 0
        trip = RELEASE + 67
        rerelease = trip + 24
        stream = first_order(dc, 200)
        for k in range(rerelease + 100):
            level = overload if k < trip + 5 else dc
            if k < RELEASE:
                self.cycle(1, 0, 0, level)
            elif k < trip:
                self.cycle(0, int(k >= RELEASE + 6), high, level)
            elif k < rerelease:
                self.cycle(1, 0, high, level)
            else:
                self.cycle(0, int(k >= rerelease + wait), stream[k - rerelease], level)

    def table(self):
        cycles = len(self.en) + 10
        self.idle(10, self.level[-1])
        time = np.arange(cycles * STEPS + 1) * PERIOD / STEPS
        phase = time / PERIOD
        clk = VDDL * (np.mod(phase, 1.0) >= 0.5)
        at_fall = np.clip(np.floor(phase).astype(int), 0, cycles - 1)
        at_rise = np.clip(np.floor(phase - 0.5).astype(int), 0, cycles - 1)
        columns = [clk, VDDL * np.array(self.bit, float)[at_fall], VDDL * np.array(self.valid, float)[at_fall],
                   VDDL * np.array(self.rst, float)[at_rise], VDDL * np.array(self.en, float)[at_fall],
                   np.array(self.level, float)[at_fall]]
        return time, columns


def write(folder, plan, drop=None):
    time, columns = plan.table()
    if drop is not None:
        columns = columns[:drop] + columns[drop + 1:]
    table = np.column_stack([value for column in columns for value in (time, column)])
    path = Path(folder) / "stream.txt"
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in table) + "\n")
    return path


def judge(path):
    return starts.judge(read_table(path, starts.NAMES), lambda dc: BOUND)


def clean_plan():
    plan = Plan()
    for dc in (0.8, -0.5, 0.0):
        plan.power_up(dc)
    plan.through_trip(-0.7, 1.5)
    plan.through_trip(0.5, -1.5)
    return plan


def test_clean_bursts_count_none(tmp_path):
    lines, stuck = judge(write(tmp_path, clean_plan()))
    assert stuck == 0
    assert len(lines) == 5
    assert all(line.endswith("clean") for line in lines)
    assert "after an overload trip at -0.70 FS" in lines[3]


def test_start_stuck_at_ones_counts(tmp_path):
    plan = Plan()
    plan.power_up(0.5, wait=200, bits=[1] * 110)
    plan.power_up(-0.5)
    lines, stuck = judge(write(tmp_path, plan))
    assert stuck == 1
    assert "valid never rose" in lines[0]
    assert lines[1].endswith("clean")


def test_valid_one_cycle_late_counts(tmp_path):
    plan = Plan()
    plan.power_up(0.2, wait=7)
    plan.power_up(0.2, wait=6)
    lines, stuck = judge(write(tmp_path, plan))
    assert stuck == 1
    assert "valid 6.5 cycles after release, 5.5 allowed" in lines[0]


def test_trip_path_may_wait_for_the_longest_run(tmp_path):
    plan = Plan()
    plan.through_trip(0.3, 1.5, wait=6 + BOUND)
    plan.through_trip(0.3, 1.5, wait=7 + BOUND)
    lines, stuck = judge(write(tmp_path, plan))
    assert stuck == 1
    assert lines[0].endswith("clean")
    assert f"{5.5 + BOUND + 1:g} cycles after release" in lines[1]


def test_long_run_in_the_window_counts(tmp_path):
    plan = Plan()
    bits = [1, 0] * 20 + [1] * (BOUND + 1) + [0, 1] * 30
    plan.power_up(0.0, bits=bits, length=RELEASE + len(bits))
    lines, stuck = judge(write(tmp_path, plan))
    assert stuck == 1
    assert f"a run of {BOUND + 1} equal bits" in lines[0]


def test_trip_after_release_counts(tmp_path):
    plan = Plan()
    plan.through_trip(0.5, 1.5)
    plan.rst[-40] = 1
    lines, stuck = judge(write(tmp_path, plan))
    assert stuck == 1
    assert "overload trip" in lines[0]


def test_step_without_a_trip_fails(tmp_path):
    plan = Plan()
    plan.through_trip(0.5, 1.5)
    plan.rst = [value if k < 30 or k > 150 else 0 for k, value in enumerate(plan.rst)]
    with pytest.raises(RecordError):
        judge(write(tmp_path, plan))


def test_missing_column_fails(tmp_path):
    with pytest.raises(RecordError):
        judge(write(tmp_path, clean_plan(), drop=5))


def test_deck_matches_its_generator():
    assert (ROOT / "benches" / "starts.sp").read_text() == starts_deck.deck()


def test_bursts_cover_both_signs_and_both_paths():
    inputs = [dc for _, dc, _ in starts_deck.BURSTS]
    assert len(starts_deck.BURSTS) >= 8
    assert min(inputs) <= -0.9 and max(inputs) >= 0.9
    trips = [extra for kind, _, extra in starts_deck.BURSTS if kind == "trip"]
    assert min(trips) < -1 and max(trips) > 1
    forced = [extra for kind, _, extra in starts_deck.BURSTS if kind == "power_up"]
    assert {q for q, _ in forced} == {0, 1} and {d for _, d in forced} == {0, 1}
