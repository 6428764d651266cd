import numpy as np
import pytest

from conftest import periodic, write_columns
from imatun.errors import MeasureError
from imatun.pulsegen import pair
from imatun.pulsegen.benches import PERIOD, START
from imatun.pulsegen.pair import Setting

VDD = 1.2
SETTINGS = {"n": Setting(0, 0.0), "w": Setting(15, VDD)}


def write(folder, narrow, wide, nodes=("c",)):
    """waves.txt of two chains whose NOR output has the given width in each period."""
    time = np.unique(np.concatenate([periodic(widths, VDD, edge=1e-12)[0] for widths in (narrow, wide)]
                                    + [np.arange(-0.1e-9, 0.1e-9, 1e-12) + START + pair.EDGE / 2 + k * PERIOD + delay
                                       for k in range(len(narrow)) for delay in (3e-9, 3.4e-9)]))
    columns = []
    for widths in (narrow, wide):
        c = np.interp(time, *periodic(widths, VDD, edge=1e-12))
        for node in nodes:
            columns.append(c if node == "c" else edges(time, node))
    write_columns(folder / "waves.txt", time, *columns)


def edges(time, node):
    """A falls 3 ns and B rises 3.4 ns after the clock's half-supply point, every period."""
    phase = np.mod(time - START - pair.EDGE / 2, PERIOD)
    if node == "a":
        return VDD * ((phase < 3e-9) | (phase > PERIOD / 2))
    return VDD * ((phase > 3.4e-9) & (phase < PERIOD / 2))


def test_width_of_the_measured_period_and_its_change(tmp_path):
    # the fifth period is measured; 0.3 ns after 0.3006 ns is a change of 0.2 %
    write(tmp_path, [0.4e-9, 0.35e-9, 0.31e-9, 0.3006e-9, 0.3e-9], [1.4e-9] * 5)
    found = pair.widths(tmp_path, SETTINGS, VDD)
    assert found["n"]["width"] == pytest.approx(0.3e-9, rel=1e-3)
    assert found["n"]["settle"] == pytest.approx(100 * (1 - 0.3 / 0.3006), rel=0.05)
    assert found["w"]["width"] == pytest.approx(1.4e-9, rel=1e-3)
    assert found["w"]["settle"] == pytest.approx(0.0, abs=0.01)
    # an earlier period, after two whole ones, can be asked for
    assert pair.widths(tmp_path, SETTINGS, VDD, period=2)["n"]["width"] == pytest.approx(0.31e-9, rel=1e-3)


def test_a_period_without_an_impulse_fails(tmp_path):
    write(tmp_path, [0.4e-9, 0.35e-9, 0.31e-9, 0.0, 0.3e-9], [1.4e-9] * 5)
    with pytest.raises(MeasureError, match="n: no impulse in period 3"):
        pair.widths(tmp_path, SETTINGS, VDD)


def test_delays_from_the_clock_edge_of_the_measured_period(tmp_path):
    write(tmp_path, [0.4e-9] * 5, [1.4e-9] * 5, nodes=("c", "a", "b"))
    found = pair.delays(tmp_path, SETTINGS, VDD)
    assert found["n"]["ta"] == pytest.approx(3e-9, abs=2e-12)
    assert found["n"]["tb"] == pytest.approx(3.4e-9, abs=2e-12)


def test_missing_or_short_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError):
        pair.widths(tmp_path, SETTINGS, VDD)
    write(tmp_path, [0.4e-9] * 3, [1.4e-9] * 3)
    with pytest.raises(MeasureError):
        pair.widths(tmp_path, SETTINGS, VDD)
