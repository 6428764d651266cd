import pytest

from conftest import ROOT
from imatun import cli
from imatun.errors import MeasureError
from imatun.pulsegen import mc
from imatun.pulsegen.rangereport import limits

LIMITS = limits(ROOT / "signoff" / "pulsegen.limits.toml")


def sample(seed, trimmed=0.8e-9, narrowest=0.4, peak=0.35, count=1, ff_narrowest=0.3, short=0.0, settle=0.05):
    trim = {"code": 5, "width": trimmed, "error": trimmed - 0.8e-9, "at_nominal": trimmed, "short": short,
            "settle": settle}
    return {
        "seed": seed,
        "trim_tt": trim,
        "trim_ff_cold": dict(trim, code=9),
        "range_ss_hot": {"fwhm_narrowest_ns": narrowest, "fwhm_widest_ns": 1.8, "peak_lowest_v": peak,
                         "impulse_count": count, "settle_pct": settle},
        "range_ff_cold": {"fwhm_narrowest_ns": ff_narrowest, "fwhm_widest_ns": 1.7, "peak_lowest_v": 0.45,
                          "impulse_count": 1, "settle_pct": 0.01},
    }


def result(samples):
    return {"runs": len(samples), "seeds": [s["seed"] for s in samples], "workers": 2, "seconds": 10.0,
            "target": 0.8e-9, "nominal_codes": {"tt": 5, "ff_cold": 7}, "samples": samples, "pelgrom": 0.015e-9,
            "nominal_range": {label: {"fwhm_narrowest_ns": 0.42, "peak_lowest_v": 0.36, "impulse_count": 1,
                                      "settle_pct": 0.02}
                              for label in ("ss_hot", "ff_cold")}}


def rows(lines, start):
    return [line for line in lines if line.startswith(start)]


def test_the_worst_sample_in_both_orders():
    first, second = sample(7, narrowest=0.45), sample(8, narrowest=0.41)
    assert mc.picked([first, second], "range_ss_hot", "fwhm_narrowest_ns", "greatest") == (7, 0.45)
    assert mc.picked([second, first], "range_ss_hot", "fwhm_narrowest_ns", "greatest") == (7, 0.45)
    first, second = sample(7, peak=0.30), sample(8, peak=0.26)
    assert mc.picked([first, second], "range_ss_hot", "peak_lowest_v", "least") == (8, 0.26)
    assert mc.picked([second, first], "range_ss_hot", "peak_lowest_v", "least") == (8, 0.26)


def test_samples_just_past_each_limit_are_counted_as_misses():
    samples = [sample(7), sample(8, trimmed=0.8801e-9, narrowest=0.5001, peak=0.2499, count=2, settle=0.21),
               sample(9, trimmed=0.7199e-9, short=0.01e-9), sample(10, trimmed=0.88e-9, narrowest=0.5, peak=0.25)]
    lines = mc.section(result(samples), LIMITS, "imatun mc pulsegen --runs 4 --seed 7", "abc1234")
    tt = rows(lines, "| tt |")[0].split(" | ")
    assert tt[-2] == "2" and tt[-1] == "0.210 |"
    assert tt[4] == "0.720, 9" and tt[5] == "0.880, 8"
    # every sample picks code 5 at tt and code 9 at ff_cold, which sets trim3; one is beyond reach
    assert tt[-4] == "0" and tt[-3] == "1"
    assert rows(lines, "| ff_cold | 7 |")[0].split(" | ")[-4] == "4"
    hot = rows(lines, "| ss_hot |")
    assert hot[0].endswith("| 0.420 | 0.500 (8) | 0.450 | 0.050 | 1 |")
    assert hot[1].endswith("| 0.020 | 0.210 (8) | 0.090 | 0.069 | 0 |")
    assert hot[2].endswith("| 0.360 | 0.250 (8) | 0.300 | 0.050 | 1 |")
    assert hot[3].endswith("| 1 | 2 (8) | 1 | 0.433 | 1 |")
    cold = [row for row in rows(lines, "| ff_cold | ") if not row.startswith("| ff_cold | 7 |")]
    assert len(cold) == 4 and all(row.endswith("| 0 |") for row in cold)


def test_a_missing_figure_fails_the_section():
    broken = sample(8)
    del broken["range_ff_cold"]["peak_lowest_v"]
    with pytest.raises(KeyError):
        mc.section(result([sample(7), broken]), LIMITS, "imatun mc", "abc1234")
    garbled = sample(8, peak=float("nan"))
    with pytest.raises(MeasureError, match="not finite"):
        mc.section(result([sample(7), garbled]), LIMITS, "imatun mc", "abc1234")


def test_a_run_replaces_its_own_section_and_keeps_the_others():
    long = mc.report("", ["## 400 samples, seeds 7 to 406", "", "section gamma"], 400)
    both = mc.report(long, ["## 40 samples, seeds 7 to 46", "", "section alpha"], 40)
    assert both.index("## 40 samples") < both.index("## 400 samples")
    again = mc.report(both, ["## 40 samples, seeds 7 to 46", "", "section beta"], 40)
    assert "section beta" in again and "section alpha" not in again and "section gamma" in again
    assert again.startswith("# pulsegen mismatch")


def test_mc_refuses_too_few_runs_and_a_missing_netlist(tmp_path, capsys):
    assert cli.main(["mc", "pulsegen", "--runs", "1", "--root", str(tmp_path)]) == 1
    assert "two samples" in capsys.readouterr().err
    assert cli.main(["mc", "pulsegen", "--runs", "4", "--netlist", str(tmp_path / "none.spice"),
                     "--root", str(tmp_path)]) == 1
    assert "signoff extract" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()
