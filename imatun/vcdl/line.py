import numpy as np

from ..errors import MeasureError
from ..measure import crossings, read_wrdata
from .cells import TOP, top_ports

# The frame clock's first rising edge comes START after the operating point; two whole frames
# pass before the measured one (the third), and the run ends once its falling edge has reached the
# last tap with room for a line a little slower than lock.
START = 1e-9
EDGE = 20e-12
SETTLED = 2
TAIL_SPACINGS = 1.5
TSTEP = 10e-12
# Against a 50 ps cap, a 150 ps cap moved the last tap's delay by 18 ps and a spacing by at most
# 4 ps (tt, 27 C, at lock) and takes two thirds of the time. Without a cap ngspice takes longer
# still on the slow ramps.
TMAX = 150e-12
WAVES = "taps.txt"


class MissingEdge(MeasureError):
    """A tap did not switch as often as the input: the line is too slow at this vline."""


def stop(frame, taps):
    return START + (SETTLED + 1.5) * frame + TAIL_SPACINGS * frame / taps


def stimulus(vdd, vline, frame, taps):
    """Supply, vline, the frame clock and the line, as SPICE lines."""
    half = frame / 2
    nets = " ".join(top_ports(taps)[:-1])
    return [
        f"vsupply vdd 0 {vdd:g}",
        f"vvline vline 0 {vline:.6g}",
        f"vclock in 0 pulse(0 {vdd:g} {START:g} {EDGE:g} {EDGE:g} {half - EDGE:g} {frame:g})",
        f"xline {nets} 0 {TOP}",
    ]


def control(frame, taps):
    probes = " ".join(["v(in)"] + [f"v(tap{index})" for index in range(taps + 1)])
    return [
        ".control",
        f"tran {TSTEP:g} {stop(frame, taps):g} 0 {TMAX:g}",
        f"wrdata {WAVES} {probes}",
        ".endc",
        ".end",
    ]


def deck(title, includes, vdd, vline, frame, taps):
    """A transient of the whole line at one vline; includes are the model and netlist lines."""
    return "\n".join([f"* {title}", *includes, *stimulus(vdd, vline, frame, taps), *control(frame, taps)]) + "\n"


def matched(time, clock, taps, level, edge):
    """Crossings of every tap, matched by count to the input's edges: row k holds tap k-1's
    crossings (row 0 the input's), each a list in order. A tap may lag (fewer crossings), but
    it must never lead its input nor switch more often."""
    rows = [crossings(time, clock, level, edge)]
    if len(rows[0]) == 0:
        raise MeasureError(f"the frame clock has no {edge} edge")
    for index, wave in enumerate(taps):
        found = crossings(time, wave, level, edge)
        before = rows[-1]
        if len(found) > len(before):
            raise MeasureError(f"tap{index} has {len(found)} {edge} edges, more than the {len(before)} that drive it")
        early = [number for number, when in enumerate(found) if when <= before[number]]
        if early:
            raise MeasureError(f"tap{index}'s {edge} edge {early[0] + 1} comes before the edge that drives it")
        rows.append(found)
    return rows


def frame_times(rows, number, edge):
    """Times of the number-th edge (counted from 0) at tap0 to the last tap."""
    times = []
    for index, found in enumerate(rows[1:]):
        if len(found) <= number:
            raise MissingEdge(f"tap{index} has no {edge} edge {number + 1}")
        times.append(float(found[number]))
    return np.array(times)


def read(path, taps):
    time, waves = read_wrdata(path, taps + 2)
    return time, waves[0], waves[1:]


def last_tap_delay(path, taps, vdd):
    """The last tap's delay after tap0 on the measured frame's rising edge, from a run's waveforms."""
    time, clock, waves = read(path, taps)
    rows = matched(time, clock, waves, vdd / 2, "rise")
    times = frame_times(rows, SETTLED, "rise")
    return float(times[-1] - times[0])


def figures(path, taps, vdd, frame):
    """Spacings on both edges of the measured frame, and how much it moved from the frame before."""
    time, clock, waves = read(path, taps)
    nominal = frame / taps
    spacings, settle, delays = {}, 0.0, {}
    for edge in ("rise", "fall"):
        rows = matched(time, clock, waves, vdd / 2, edge)
        now = frame_times(rows, SETTLED, edge)
        before = frame_times(rows, SETTLED - 1, edge)
        spacings[edge] = np.diff(now)
        delays[edge] = float(now[-1] - now[0])
        for new, old in ((now[-1] - now[0], before[-1] - before[0]), (np.max(np.diff(now)), np.max(np.diff(before)))):
            settle = max(settle, abs(new - old) / new * 100)
    every = np.concatenate([spacings["rise"], spacings["fall"]])
    if np.any(every <= 0):
        raise MeasureError("a tap spacing is not positive")
    return {
        "spacing_min_ns": float(np.min(every)) * 1e9,
        "spacing_max_ns": float(np.max(every)) * 1e9,
        "spacing_worst_pct": float(np.max(np.abs(every - nominal))) / nominal * 100,
        "rise_fall_ps": float(np.max(np.abs(spacings["rise"] - spacings["fall"]))) * 1e12,
        "settle_pct": float(settle),
        "delay_rise_ns": delays["rise"] * 1e9,
        "delay_fall_ns": delays["fall"] * 1e9,
        "spacings_rise_ns": [float(value) * 1e9 for value in spacings["rise"]],
        "spacings_fall_ns": [float(value) * 1e9 for value in spacings["fall"]],
    }
