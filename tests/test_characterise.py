import subprocess

import pytest

from imatun.errors import MeasureError
from imatun.pulsegen.characterise import FIGURES, finished, parse_summary, report, CORNERS

LINE = "cells tt: " + ", ".join(f"{name}={index + 1}.5" for index, (name, _) in enumerate(FIGURES))


def test_summary_line_is_read():
    figures = parse_summary("noise\n" + LINE + "\nNot a sign-off.\n", "cells", "tt")
    assert figures["ta_c0_v0_ns"] == 1.5 and figures["nor_fall_ns"] == 6.5


@pytest.mark.parametrize(
    "text",
    [
        "",
        LINE + "\n" + LINE,
        LINE.replace("=1.5", "=x"),
        LINE.replace("nor_fall_ns=6.5", "other=6.5"),
        "cells tt: the measure ta_c0_v0 found nothing, and other figures rest on it",
    ],
)
def test_bad_summaries_fail(text):
    with pytest.raises(MeasureError):
        parse_summary(text, "cells", "tt")


def test_report_puts_extracted_beside_schematic():
    results = {}
    for corner in CORNERS:
        results[(corner, True)] = {name: 1.0 for name, _ in FIGURES}
        results[(corner, False)] = {name: 1.5 for name, _ in FIGURES}
    text = report(results, "abc1234")
    assert "| tt | 1.000 | 1.500 | +50 % |" in text
    assert "abc1234" in text
    assert "taken in clock period 9, after 8 whole periods" in text


def test_a_sim_that_misses_a_row_is_finished_and_a_crash_is_not():
    ran = ["signoff", "sim"]
    finished(ran, subprocess.CompletedProcess(ran, 1, "row x, missed\nNot a sign-off. Extracted netlists\n", ""))
    finished(ran, subprocess.CompletedProcess(ran, 0, "Not a sign-off. Extracted netlists\n", ""))
    for code, out in ((1, "row x, missed\n"), (2, "Not a sign-off.\n"), (0, "")):
        with pytest.raises(MeasureError, match="exited with"):
            finished(ran, subprocess.CompletedProcess(ran, code, out, ""))
