"""Figures of the pair bench from the waveforms its deck writes, printed as signoff reads them."""

import sys
from pathlib import Path

from .benches import PERIOD, START
from .errors import ImatunError
from .measure import count_pulses, crossing, peak, pulse, read_wrdata, shift_percent, signoff_run

# the impulse count looks at one whole period, opening half a nanosecond before the first edge
COUNT_OPEN = 0.5e-9
PEAK_MARGIN = 0.2e-9


def first_width(time, wave, level):
    start, end = pulse(time, wave, level, after=START)
    return start, end, end - start


def shifted(folder, name):
    """Width of the trim setting's first impulse at the supply that the file records."""
    time, (wave, supply) = read_wrdata(Path(folder) / name, 2)
    level = float(supply[-1]) / 2
    return first_width(time, wave, level)[2]


def fall_margin(time, a, b, level):
    """On the clock's falling edge, how long after A rises B falls; negative when B falls first."""
    edge = START + PERIOD / 2
    return crossing(time, b, level, "fall", edge) - crossing(time, a, level, "rise", edge)


def figures(folder, vdd):
    folder = Path(folder)
    time, (slowest, fastest, trim) = read_wrdata(folder / "pair_period.txt", 3)
    level = vdd / 2
    start, end, narrowest = first_width(time, slowest, level)
    window = (START - COUNT_OPEN, START - COUNT_OPEN + PERIOD)
    nominal = first_width(time, trim, level)[2]
    edges_time, edges = read_wrdata(folder / "pair_edges.txt", 6)
    margins = [fall_margin(edges_time, edges[2 * k], edges[2 * k + 1], level) for k in range(3)]
    return {
        "width_slowest_ns": narrowest * 1e9,
        "width_fastest_ns": first_width(time, fastest, level)[2] * 1e9,
        "width_trim_ns": nominal * 1e9,
        "shift_trim_pct": shift_percent(nominal, shifted(folder, "pair_low.txt"), shifted(folder, "pair_high.txt")),
        "swing_narrowest_v": peak(time, slowest, start - PEAK_MARGIN, end + PEAK_MARGIN),
        "impulse_count": max(count_pulses(time, wave, level, *window) for wave in (slowest, fastest)),
        "fall_margin_ns": min(margins) * 1e9,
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
