"""Figures of the pair bench in periodic steady state, printed as signoff reads them."""

import sys
from pathlib import Path

from ..errors import ImatunError
from ..measure import count_pulses, crossing, peak, pulse, read_wrdata, signoff_run
from .benches import PAIR, PAIR_SETTLED as SETTLED, PERIOD, START, window

PEAK_MARGIN = 0.2e-9


def edge(period):
    return START + period * PERIOD


def first_width(time, wave, level, period=SETTLED):
    """Start, end and width of the first pulse after the rising edge of a period."""
    start, end = pulse(time, wave, level, after=edge(period))
    return start, end, end - start


def settle(time, wave, level):
    """Change of the width in the measured period from the period before, in percent."""
    width = first_width(time, wave, level)[2]
    before = first_width(time, wave, level, SETTLED - 1)[2]
    return 100 * abs(width / before - 1)


def fall_margin(time, a, b, level):
    """On the clock's falling edge in the measured period, how long after A rises B falls; negative
    when B falls first."""
    falling = edge(SETTLED) + PERIOD / 2
    return crossing(time, b, level, "fall", falling) - crossing(time, a, level, "rise", falling)


def figures(folder, vdd):
    folder = Path(folder)
    time, waves = read_wrdata(folder / "pair_period.txt", len(PAIR))
    chains = dict(zip(PAIR, waves))
    level = vdd / 2
    start, end, narrowest = first_width(time, chains["s"], level)
    widths = {tag: first_width(time, chains[tag], level)[2] for tag in PAIR}
    edges_time, edges = read_wrdata(folder / "pair_edges.txt", 6)
    margins = [fall_margin(edges_time, edges[2 * k], edges[2 * k + 1], level) for k in range(3)]
    return {
        "width_slowest_ns": narrowest * 1e9,
        "width_fastest_ns": widths["f"] * 1e9,
        "width_trim_ns": widths["t"] * 1e9,
        "swing_narrowest_v": peak(time, chains["s"], start - PEAK_MARGIN, end + PEAK_MARGIN),
        "impulse_count": max(count_pulses(time, chains[tag], level, *window(SETTLED)) for tag in ("s", "f")),
        "fall_margin_ns": min(margins) * 1e9,
        "settle_pct": max(settle(time, chains[tag], level) for tag in PAIR),
    }


def main():
    try:
        values = figures(*signoff_run())
    except ImatunError as error:
        print(f"pairpost: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
