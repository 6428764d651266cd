"""Figures of the benches at the 50 ohm load, taken in periodic steady state and printed as signoff reads them."""

import sys
from pathlib import Path

import numpy as np

from .. import spec as specification
from ..errors import ImatunError, MeasureError
from ..measure import (count_pulses, crossing, crossings, peak, pulse, read_wrdata, signoff_run,
                      waveform, worst)
from ..trim import reaching
from .benches import CODES, PERIOD, RANGE, SETTLED, SHIFTS, SUPPLY, held, window

RANGE_SETTINGS = [tag for tag, _, _ in RANGE]
SUPPLY_SETTINGS = [tag for tag, _, _ in SUPPLY]
SPEC = "specs/pulsegen.toml"
STEP = 1e-12
PAD = 8
BAND_DB = 10
# an impulse whose peak stays under this share of the supply has collapsed into the ripple
COLLAPSED = 0.02


def covered(time, value, start, stop):
    time, value = waveform(time, value)
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform from {time[0]:.4g} s to {time[-1]:.4g} s does not cover "
                           f"the window from {start:.4g} s to {stop:.4g} s")
    return time, value


def clipped(time, value, start, stop):
    """Samples inside the window, with both ends interpolated onto its edges."""
    time, value = covered(time, value, start, stop)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


# impulse at the load

def impulse(time, value, start, stop):
    """Half-peak crossings and peak of the first excursion above half the window's highest value."""
    time, value = covered(time, value, start, stop)
    top = peak(time, value, start, stop)
    if not top > 0:
        raise MeasureError(f"no impulse between {start:.4g} s and {stop:.4g} s, v(out) never rises above 0 V")

    # We find the excursion at half the highest value and not at a small threshold, so small bumps
    # are skipped here just as the count skips them, and a later, larger impulse still counts.
    rise, fall = pulse(time, value, top / 2, after=start)
    if fall > stop:
        raise MeasureError(f"the impulse rising at {rise:.4g} s does not end by {stop:.4g} s")
    height = peak(time, value, rise, fall)

    # the excursion never drops below height/2, so its half-height edges lie outside it
    half = height / 2
    before = crossings(time, value, half, "rise")
    before = before[(before > start) & (before < fall)]
    if before.size == 0:
        raise MeasureError(f"the impulse of {height:.4g} V starts above half its peak when the window opens")
    after = crossing(time, value, half, "fall", rise)
    if after > stop:
        raise MeasureError(f"the impulse of {height:.4g} V does not fall to half its peak by {stop:.4g} s")
    return float(before[-1]), after, height


def fwhm(time, value, start, stop):
    rise, fall, _ = impulse(time, value, start, stop)
    return fall - rise


def impulse_figures(time, value, start, stop):
    """Width at half peak, peak and impulse count of one setting."""
    rise, fall, height = impulse(time, value, start, stop)
    return {"fwhm": fall - rise, "peak": height, "count": count_pulses(time, value, height / 2, start, stop)}


def period_impulse(time, value, period, supply):
    """Width, peak and count of the impulse in one clock period. A collapsed impulse has no width,
    so its width is taken as the whole period and its count as none, and every width row fails on it."""
    start, stop = window(period)
    time, value = covered(time, value, start, stop)
    top = peak(time, value, start, stop)
    if top < COLLAPSED * supply:
        return {"fwhm": PERIOD, "peak": top, "count": 0, "collapsed": True}
    return {**impulse_figures(time, value, start, stop), "collapsed": False}


def change_percent(value, before):
    if not (np.isfinite(value) and np.isfinite(before) and before != 0):
        raise MeasureError(f"no change from {before!r} to {value!r}")
    return float(100 * abs(value / before - 1))


def settled(time, value, period, supply):
    """The impulse of one period, with its width's change from the period before as settle."""
    figures = period_impulse(time, value, period, supply)
    before = period_impulse(time, value, period - 1, supply)
    return {**figures, "settle": change_percent(figures["fwhm"], before["fwhm"])}


def range_worst(settings):
    """The narrowest and widest impulse, the lowest peak, the largest count and the largest settle
    over the settings. A collapsed setting makes the narrowest figure the whole period, so that its
    row fails, and never counts as the widest."""
    def each(key, keep=lambda figures: True):
        return {name: figures[key] for name, figures in settings.items() if keep(figures)}

    widths = each("fwhm", lambda figures: not figures.get("collapsed", False))
    collapsed = len(widths) < len(settings)
    return {
        "fwhm_narrowest_ns": (PERIOD if collapsed else worst(widths, "least")[1]) * 1e9,
        "fwhm_widest_ns": worst(widths, "greatest")[1] * 1e9 if widths else 0.0,
        "peak_lowest_v": worst(each("peak"), "least")[1],
        "impulse_count": worst(each("count"), "greatest")[1],
        "settle_pct": worst(each("settle"), "greatest")[1],
    }


# supply current

def average(time, value, start, stop):
    time, value = clipped(time, value, start, stop)
    return float(np.sum(np.diff(time) * (value[:-1] + value[1:]) / 2) / (stop - start))


# monocycle

def areas(time, value, start, stop):
    """Net and absolute integrals, with a trapezoid that changes sign split at its zero."""
    time, value = clipped(time, value, start, stop)
    step = np.diff(time)
    left, right = value[:-1], value[1:]
    net = np.sum(step * (left + right) / 2)
    same = left * right >= 0
    spread = np.abs(left) + np.abs(right)
    split = np.divide(left ** 2 + right ** 2, spread, out=np.zeros_like(spread), where=spread > 0)
    absolute = np.sum(np.where(same, step * np.abs(left + right) / 2, step * split / 2))
    return float(net), float(absolute)


def net_area_percent(time, value, start, stop):
    net, absolute = areas(time, value, start, stop)
    if not absolute > 0:
        raise MeasureError("the monocycle has no area in the window")
    return 100 * abs(net) / absolute


def band_edge(frequency, magnitude, level, index):
    """Frequency between bins index-1 and index where the magnitude passes level."""
    low, high = magnitude[index - 1], magnitude[index]
    return float(frequency[index - 1] + (level - low) * (frequency[index] - frequency[index - 1]) / (high - low))


def bandwidth(time, value, start, stop):
    """Width of the band within 10 dB of the spectrum's peak, from a 1 ps resample of the window."""
    time, value = covered(time, value, start, stop)
    grid = start + STEP * np.arange(int(np.floor((stop - start) / STEP + 1e-9)) + 1)
    samples = np.interp(grid, time, value)
    length = 1 << int(np.ceil(np.log2(PAD * samples.size)))
    magnitude = np.abs(np.fft.rfft(samples, length))
    frequency = np.fft.rfftfreq(length, STEP)

    top = int(np.argmax(magnitude))
    if not magnitude[top] > 0:
        raise MeasureError("the monocycle has no spectrum, the window is flat at 0 V")
    level = magnitude[top] * 10 ** (-BAND_DB / 20)

    above = np.nonzero(magnitude[top:] <= level)[0]
    if above.size == 0:
        raise MeasureError(f"the spectrum stays within {BAND_DB} dB of its peak up to the Nyquist frequency")
    upper = band_edge(frequency, magnitude, level, top + above[0])
    below = np.nonzero(magnitude[:top + 1] <= level)[0]
    lower = 0.0 if below.size == 0 else band_edge(frequency, magnitude, level, below[-1] + 1)
    return upper - lower


# figures of each bench

def range_figures(folder, supply):
    settings = {}
    for name in RANGE_SETTINGS:
        time, (out,) = read_wrdata(Path(folder) / f"range_{name}.txt", 1)
        try:
            settings[name] = settled(time, out, SETTLED, supply)
        except MeasureError as error:
            raise MeasureError(f"range_{name}: {error}") from None
    return range_worst(settings)


def supply_figures(folder, supply):
    currents, changes = {}, {}
    for name in SUPPLY_SETTINGS:
        time, (current,) = read_wrdata(Path(folder) / f"supply_{name}.txt", 1)
        try:
            currents[name] = average(time, current, *window(SETTLED))
            changes[name] = change_percent(currents[name], average(time, current, *window(SETTLED - 1)))
        except MeasureError as error:
            raise MeasureError(f"supply_{name}: {error}") from None
    name, current = worst(currents, "greatest")
    # a negative average means the deck wrote the source's own current, which points out of the block
    if not current > 0:
        raise MeasureError(f"supply_{name}: average VDD current {current:.4g} A is not positive")
    return {"idd_avg_ma": current * 1e3, "settle_pct": worst(changes, "greatest")[1]}


def mono_figures(folder, supply):
    time, (mono, out) = read_wrdata(Path(folder) / "mono.txt", 2)
    return {
        "net_area_pct": net_area_percent(time, mono, *window(SETTLED)),
        "bw10db_ghz": bandwidth(time, mono, *window(SETTLED)) / 1e9,
        "settle_pct": settled(time, out, SETTLED, supply)["settle"],
    }


def shift_mv(time, node):
    """Mean of a bias node over the measured period against its value at the operating point, which
    the transient starts from."""
    return (average(time, node, *window(SETTLED)) - float(node[0])) * 1e3


def narrowest_figures(folder, supply):
    time, (out, vbias, vbp) = read_wrdata(Path(folder) / "narrowest.txt", 3)
    figures = settled(time, out, SETTLED, supply)
    return {"fwhm_ns": figures["fwhm"] * 1e9, "peak_v": figures["peak"], "settle_pct": figures["settle"],
            "vbias_shift_mv": shift_mv(time, vbias), "vbp_shift_mv": shift_mv(time, vbp)}


# trim

def stepped_widths(folder, name, count, supply):
    """Width and settle of each of count settings that a stepped transient saved as NAME.txt."""
    time, (out,) = read_wrdata(Path(folder) / f"{name}.txt", 1)
    found = []
    for index, (_, period) in enumerate(held(count)):
        try:
            figures = settled(time, out, period, supply)
        except MeasureError as error:
            raise MeasureError(f"{name}, setting {index}: {error}") from None
        found.append((figures["fwhm"], figures["settle"]))
    return found


def code_widths(folder, supply, name="trim"):
    """FWHM at the load of each of the 16 codes of a trim run, and the largest settle among them."""
    found = stepped_widths(folder, name, CODES, supply)
    return {code: width for code, (width, _) in enumerate(found)}, max(settle for _, settle in found)


def trim_target():
    """The trimmed width that the specification asks for, read from the project's own file."""
    return specification.load(SPEC).width["trim_target"]


def trim_figures(folder, supply):
    widths, settle = code_widths(folder, supply)
    code, width, short = reaching(widths, trim_target())
    return {"fwhm_trimmed_ns": width * 1e9, "trim_code": code, "reach_short_ns": short * 1e9, "settle_pct": settle}


BENCHES = {"range": range_figures, "supply": supply_figures, "mono": mono_figures, "narrowest": narrowest_figures,
           "trim": trim_figures}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if len(arguments) != 1 or arguments[0] not in BENCHES:
            raise MeasureError(f"the bench must be one of {', '.join(BENCHES)}, not {' '.join(arguments)!r}")
        folder, supply = signoff_run()
        values = BENCHES[arguments[0]](folder, supply)
        for name, value in values.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} = {value} is not finite")
    except ImatunError as error:
        print(f"loadpost: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
