#!/usr/bin/env python3
"""Writes benches/starts.sp from the burst table below."""
import sys
from pathlib import Path

DECK = Path(__file__).with_name("starts.sp")

# times in us
POWER_UP_ON = 40.0
TRIP_ON = 82.0
OFF = 4.0
FORCE_AT = 5.0
STEP_AT = 40.0
PULSE = 0.01
FORCE_CURRENT = 20e-6

# kind, dc input in FS, overload in FS or forced q and d
BURSTS = [
    ("power_up", 0.9, (0, 0)),
    ("power_up", -0.9, (1, 1)),
    ("power_up", 0.45, (1, 0)),
    ("power_up", -0.45, (0, 1)),
    ("power_up", 0.0, (1, 1)),
    ("trip", -0.7, 1.5),
    ("trip", 0.7, -1.5),
    ("trip", 0.8, 1.5),
    ("trip", -0.25, -1.5),
]


def schedule():
    """en edges, input steps and forcing pulses of every burst"""
    time = 2.0
    en, level, force_q, force_d = [], [], [], []
    for kind, dc, extra in BURSTS:
        on = POWER_UP_ON if kind == "power_up" else TRIP_ON
        if kind == "power_up":
            level.append((max(time - OFF / 2, 0.0), dc))
            force_q.append((time + FORCE_AT, 1 if extra[0] else -1))
            force_d.append((time + FORCE_AT, 1 if extra[1] else -1))
        else:
            level.append((max(time - OFF / 2, 0.0), extra))
            level.append((time + STEP_AT, dc))
        en.append((time, time + on))
        time += on + OFF
    return en, level, force_q, force_d, time - OFF / 2


def pwl(points):
    """times in us; a value is a number or a deck expression"""
    return " ".join(f"{t:g}u {v if isinstance(v, str) else f'{v:g}'}" for t, v in points)


def steps(changes, edge=0.01):
    """a pwl that holds each value until the next change, the first from time 0"""
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        points.append((time, points[-1][1]))
        points.append((time + edge, value))
    return points


def pulses(events, amplitude):
    points = [(0.0, 0.0)]
    for time, sign in events:
        points += [(time, 0.0), (time + 0.001, sign * amplitude), (time + PULSE, sign * amplitude),
                   (time + PULSE + 0.001, 0.0)]
    return points


def deck():
    en, level, force_q, force_d, end = schedule()
    en_points = [(0.0, 0.0)]
    for rise, fall in en:
        en_points += [(rise, 0.0), (rise + 0.001, "{vddl}"), (fall, "{vddl}"), (fall + 0.001, 0.0)]
    lines = [
        "Curwake starts bench, written by benches/starts_deck.py",
        ".include benches/lib/loop.spice",
        "",
        "Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})",
        "",
        "* v(level) is the dc input in FS, and the floating source carries half of it",
        f"Vlevel level 0 pwl({pwl(steps(level))})",
        "Bsig inn inp i = 0.5*i(Vimeter)*v(level)",
        "Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})",
        f"Ven en 0 pwl({pwl(en_points)})",
        "",
        "* forcing of the retiming flip-flop's master and of the comparator's sr latch",
        "* during reset, in place of an .ic that the power-down before each burst would undo",
        f"Ifm 0 xdut.xretime.m pwl({pwl(pulses(force_q, FORCE_CURRENT))})",
        f"Ifmb 0 xdut.xretime.mb pwl({pwl(pulses(force_q, -FORCE_CURRENT))})",
        f"Ifd 0 xdut.d pwl({pwl(pulses(force_d, FORCE_CURRENT))})",
        f"Ifdb 0 xdut.xcmp.db pwl({pwl(pulses(force_d, -FORCE_CURRENT))})",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(clk) v(bit) v(valid) v(rst_int) v(en) v(level)",
        f"tran 20n {end:g}u",
        "wrdata stream.txt v(clk) v(bit) v(valid) v(rst_int) v(en) v(level)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    text = deck()
    if "--check" in sys.argv[1:]:
        if DECK.read_text() != text:
            print(f"{DECK} differs from its generator", file=sys.stderr)
            sys.exit(1)
        return
    DECK.write_text(text)


if __name__ == "__main__":
    main()
