import pytest

from conftest import CASES
from imatun import cli
from imatun.errors import SimulationError
from imatun.pulsegen import mc, rangereport


def written(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file() and "build" not in path.parts)


def size(tmp_path, spec, *extra):
    return cli.main(["size", "pulsegen", "--spec", str(spec), "--root", str(tmp_path), *extra])


@pytest.mark.parametrize("case", ["spec_missing.toml", "spec_garbled.toml", "spec_incomplete.toml"])
def test_bad_specification_writes_nothing(tmp_path, capsys, case):
    assert size(tmp_path, CASES / case) == 1
    assert "imatun:" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_unknown_corner_writes_nothing(tmp_path, capsys):
    assert size(tmp_path, CASES / "spec_good.toml", "--corners", "tt,nocorner") == 1
    assert "nocorner" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_missing_pdk_root_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert size(tmp_path, CASES / "spec_good.toml") == 1
    assert "PDK_ROOT" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_missing_simulator_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert size(tmp_path, CASES / "spec_good.toml") == 1
    assert "ngspice" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_files_are_written_all_or_none(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder should be")
    with pytest.raises(OSError):
        cli.write_all({tmp_path / "a" / "first.txt": "one", blocker / "second.txt": "two"})
    assert not (tmp_path / "a" / "first.txt").exists()
    assert [path.name for path in (tmp_path / "a").iterdir()] == []
    cli.write_all({tmp_path / "a" / "first.txt": "one"})
    assert (tmp_path / "a" / "first.txt").read_text() == "one"


@pytest.fixture
def handed(monkeypatch):
    """Worker counts that reach the sampler, which stops before the first simulation."""
    counts = []

    def run_samples(block, sizing, netlist_file, runs, seed, runs_dir, count, bench):
        counts.append(count)
        raise SimulationError("stopped before the first sample")

    monkeypatch.setattr(rangereport, "limits", lambda: {})
    monkeypatch.setattr(cli, "model_library", lambda: None)
    monkeypatch.setattr(mc, "run_samples", run_samples)
    return counts


def mc_run(folder, *workers):
    extracted = folder / "pulsegen.spice"
    extracted.write_text(".subckt pulsegen clk vctrl trim0 trim1 trim2 trim3 out mono vdd vss\n.ends\n")
    sizing_file = folder / "pulsegen.json"
    sizing_file.write_text("{}\n")
    return cli.main(["mc", "pulsegen", "--runs", "4", *workers, "--netlist", str(extracted),
                     "--sizing", str(sizing_file), "--root", str(folder / "project")])


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_mc_refuses_no_workers_and_writes_nothing(tmp_path, capsys, handed, workers):
    assert mc_run(tmp_path, "--workers", workers) == 1
    assert f"--workers {workers} is not a count of workers" in capsys.readouterr().err
    assert handed == []
    assert not (tmp_path / "project").exists()


@pytest.mark.parametrize("workers", [1, 8, None])
def test_mc_hands_a_valid_worker_count_on(tmp_path, capsys, handed, workers):
    # no count leaves the choice to the sampler
    assert mc_run(tmp_path, *(["--workers", str(workers)] if workers else [])) == 1
    assert "stopped before the first sample" in capsys.readouterr().err
    assert handed == [workers]
    assert not (tmp_path / "project").exists()
