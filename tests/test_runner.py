import pytest

from conftest import needs
from imatun.errors import SimulationError
from imatun.runner import Job, check_log, parse_results, run, run_many


def test_results_are_read():
    text = "noise\nRESULT i_unit 5.0e-07\nRESULT c_s 4.1e-14\n"
    assert parse_results(text, ["i_unit", "c_s"]) == {"i_unit": 5.0e-07, "c_s": 4.1e-14}


@pytest.mark.parametrize(
    "text",
    [
        "RESULT i_unit\n",
        "RESULT i_unit five\n",
        "RESULT i_unit nan\n",
        "RESULT i_unit 1\nRESULT i_unit 2\n",
        "RESULT other 1\n",
        "",
    ],
)
def test_bad_results_fail(text):
    with pytest.raises(SimulationError):
        parse_results(text, ["i_unit"])


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  ta  trig(TRIG) : out of interval",
        " meas tran ta trig v(clk) val=0.6 rise=1 targ v(a) val=0.6 fall=1 failed!",
        "Error: could not find a valid modelname",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    ],
)
def test_fatal_log_lines(line):
    with pytest.raises(SimulationError):
        check_log("Circuit: x\n" + line + "\n")


def test_clean_log_passes():
    check_log("Circuit: x\nNote: Simulation executed from .control section\n")


RC = """* rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
meas tran t50 when v(out)=0.5 rise=1
echo RESULT t50 $&t50
.endc
.end
"""


@needs("ngspice")
def test_ngspice_run_and_its_failures(tmp_path):
    value = run(Job("rc", RC, ["t50"]), tmp_path)["t50"]
    # 1 ns ramp into a 1 ns RC leaves 1/e at 1 ns, then 1 - 0.632 exp(-(t - 1 ns) / 1 ns) = 0.5
    assert value == pytest.approx(1.2345e-9, rel=0.01)
    with pytest.raises(SimulationError):
        run(Job("unreached", RC.replace("v(out)=0.5", "v(out)=1.5"), ["t50"]), tmp_path)
    with pytest.raises(SimulationError):
        run(Job("broken", RC.replace("r1 in out 1k", "r1 in out"), ["t50"]), tmp_path)
    with pytest.raises(SimulationError):
        run_many([Job("same", RC, ["t50"]), Job("same", RC, ["t50"])], tmp_path)


def test_progress_counts_every_run(monkeypatch, capsys, tmp_path):
    from imatun import runner

    monkeypatch.setattr(runner, "run", lambda job, runs_dir: {"name": job.name})
    monkeypatch.setitem(runner.progress, "shown", False)
    run_many([Job("quiet", "")], tmp_path)
    assert capsys.readouterr().err == ""

    monkeypatch.setitem(runner.progress, "shown", True)
    jobs = [Job(f"run{index}", "") for index in range(5)]
    assert run_many(jobs, tmp_path, 2, stage="driver grid") == [{"name": job.name} for job in jobs]
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == len(jobs)
    assert [line.split(": ")[1] for line in lines] == ["driver grid"] * 5
    assert [line.split(": ")[2].split(" runs")[0] for line in lines] == [f"{done} of 5" for done in range(1, 6)]


def test_progress_line_reads_minutes_and_seconds():
    from imatun.runner import progress_line

    assert progress_line("trim table", 3, 9, 125.7) == "imatun: trim table: 3 of 9 runs done, 2:05 elapsed"
