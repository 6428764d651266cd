import os
from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: time, then each vector's (x, y) pair."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line[:60]!r}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}: line {number} has {len(values)} numbers, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def waveform(time, value):
    """Time and value as float arrays, equal in length, of two samples or more and all finite."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    return time, value


def crossings(time, value, level, edge):
    """Every time the waveform passes level on a rising or falling edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, value, level, edge, after=0.0, number=1):
    """The number-th crossing after a time, counted from 1."""
    if number < 1:
        raise MeasureError("crossings are counted from 1")
    times = crossings(time, value, level, edge)
    times = times[times > after]
    if len(times) < number:
        raise MeasureError(f"{edge} crossing {number} of {level} V after {after:.4g} s not found")
    return float(times[number - 1])


def delay(time, source, target, level, source_edge, target_edge, after=0.0):
    """From the source's first crossing after a time to the target's next one."""
    start = crossing(time, source, level, source_edge, after)
    return crossing(time, target, level, target_edge, start) - start


def starved_delay(capacitance, swing, current):
    """Time for a constant current to move a node by swing, the first-order starved delay."""
    if capacitance <= 0 or swing <= 0:
        raise MeasureError("capacitance and swing must be positive")
    if current <= 0:
        raise MeasureError(f"leg current {current} A is not positive")
    return capacitance * swing / current


def worst(values, pick):
    """The least or greatest of named figures, with its name."""
    if pick not in ("least", "greatest"):
        raise MeasureError(f"pick must be least or greatest, not {pick!r}")
    if not values:
        raise MeasureError("no figures to pick from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"figure {name} is missing or not finite")
    choose = min if pick == "least" else max
    name = choose(values, key=values.get)
    return name, values[name]


def pulse(time, value, level, after=0.0):
    """Start and end of the first pulse above level that rises after a time."""
    start = crossing(time, value, level, "rise", after)
    end = crossing(time, value, level, "fall", start)
    return start, end


def pulse_width(time, value, level, after=0.0):
    start, end = pulse(time, value, level, after)
    return end - start


def peak(time, value, start, stop):
    """Highest value in a window; the window must hold samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return float(np.max(value[inside]))


def count_pulses(time, value, level, start, stop):
    """Pulses above level in a window: rising crossings, and one more if it opens high."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform from {time[0]:.4g} s to {time[-1]:.4g} s does not cover the window")
    rises = crossings(time, value, level, "rise")
    count = int(np.count_nonzero((rises > start) & (rises <= stop)))
    return count + int(np.interp(start, time, value) >= level)


def supply_coefficient(width_low, width_high, vdd_low, vdd_high):
    """k = d ln W / d ln VDD from widths at two supplies."""
    for name, value in (("width_low", width_low), ("width_high", width_high), ("vdd_low", vdd_low), ("vdd_high", vdd_high)):
        if value is None or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value} is not a positive figure")
    if not vdd_high > vdd_low:
        raise MeasureError("the high supply must lie above the low one")
    return float(np.log(width_high / width_low) / np.log(vdd_high / vdd_low))


def shift_percent(nominal, low, high):
    """The larger change of width at the two shifted supplies, in percent of the nominal width."""
    for name, value in (("nominal", nominal), ("low", low), ("high", high)):
        if value is None or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"width at the {name} supply = {value} is not a positive figure")
    return float(100 * max(abs(low / nominal - 1), abs(high / nominal - 1)))


def trim_steps(widths):
    """Steps between neighbouring codes, code order kept; widths must rise with the code."""
    widths = [float(w) for w in widths]
    if len(widths) < 2:
        raise MeasureError("a step needs two codes or more")
    if not all(np.isfinite(w) and w > 0 for w in widths):
        raise MeasureError("every code needs a positive, finite width")
    steps = [after - before for before, after in zip(widths, widths[1:])]
    for code, step in enumerate(steps):
        if step <= 0:
            raise MeasureError(f"width does not rise from code {code} to code {code + 1}")
    return steps


def signoff_run():
    """The run folder and supply that signoff gives a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")
    try:
        return folder, float(supply)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {supply!r} is not a number") from None


def environment():
    """Run folder, header, netlist and supply that signoff gives a bench command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} must be set by signoff")
    supply = os.environ["SIGNOFF_VDD"]
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(supply))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {supply!r} is not a number") from None
