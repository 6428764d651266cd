import pytest

from imatun.errors import MeasureError
from imatun.pulsegen.split import quiet, variants


def test_a_quiet_cell_sets_its_own_mismatch_factor():
    text = ".SUBCKT cell a b\nX1 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ENDS\n"
    assert quiet(text).splitlines()[-2:] == [".param mismatch_factor=0", ".ENDS"]
    with pytest.raises(MeasureError, match="one subcircuit"):
        quiet(text + text)


def test_each_cell_has_a_set_of_its_own():
    labels = [label for label, _ in variants()]
    assert labels == ["every cell", "bias alone", "reference alone", "delay cell alone", "NOR alone"]
    assert all(len(loud) == 1 for label, loud in variants()[1:])
