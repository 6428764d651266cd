import pytest

from conftest import CASES
from imatun import cli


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
