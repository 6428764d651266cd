import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


def needs(tool):
    return pytest.mark.skipif(shutil.which(tool) is None, reason=f"{tool} is not on PATH")


def periodic(widths, top=0.4, edge=0.1e-9, delay=1e-9, tops=None):
    """v(out) of a steady-state bench: one trapezoid impulse a clock period, whose width at half
    height in period k is widths[k] (its flat top plus one edge), and samples to the end of the last."""
    from imatun.pulsegen import benches

    times, values = [0.0], [0.0]
    for period, width in enumerate(widths):
        height = top if tops is None else tops[period]
        start = benches.START + period * benches.PERIOD + delay
        flat = width - edge
        times += [start, start + edge, start + edge + flat, start + 2 * edge + flat]
        values += [0.0, height, height, 0.0]
    end = benches.stop(len(widths) - 1)
    corners = np.array(times + [end])
    fine = np.concatenate([np.arange(t - 2e-11, t + 2e-11, 2e-12) for t in corners[1:-1]])
    grid = np.unique(np.concatenate([np.linspace(0, end, 4001), corners, fine]))
    return grid, np.interp(grid, corners, np.array(values + [0.0]))


def write_columns(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.12e")


def stepped_periods(settings):
    """Widths of every period of a stepped transient from the width of each setting, as benches.held
    lays the settings out."""
    from imatun.pulsegen import benches

    schedule = benches.held(len(settings))
    periods = []
    for index, (first, measured) in enumerate(schedule):
        periods += [settings[index]] * (measured + 1 - first)
    return periods
