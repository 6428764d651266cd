import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, needs


def test_pythonpath_copy_imports_its_own_package(tmp_path, root):
    # design-review R6: a patched copy run with PYTHONPATH=$ROOT must run its own code
    copy = tmp_path / "copy"
    shutil.copytree(root / "imatun", copy / "imatun", ignore=shutil.ignore_patterns("__pycache__"))
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run(
        [sys.executable, "-c", "import imatun; print(imatun.__file__)"],
        cwd=tmp_path,
        env=environment,
        capture_output=True,
        text=True,
        check=True,
    )
    assert done.stdout.strip().startswith(str(copy))


MAGIC = ["magic", "-dnull", "-noconsole"]


def layout_run(tmp_path, root, sizing_text):
    project = tmp_path / "project"
    shutil.copytree(root / "layout", project / "layout")
    if sizing_text is not None:
        (project / "sizing").mkdir()
        (project / "sizing" / "pulsegen.json").write_text(sizing_text)
    rc = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    return subprocess.run(
        [*MAGIC, "-rcfile", rc, "layout/pulsegen_nor.tcl"],
        cwd=project,
        capture_output=True,
        text=True,
        timeout=300,
        stdin=subprocess.DEVNULL,
    ), project


@needs("magic")
@pytest.mark.parametrize("case", ["missing", "garbled", "no_role"])
def test_layout_refuses_bad_sizing(tmp_path, root, case):
    sizing = json.loads((root / "sizing" / "pulsegen.json").read_text())
    del sizing["cells"]["pulsegen_nor"]["devices"]["pa"]
    text = {"missing": None, "garbled": "{ not json", "no_role": json.dumps(sizing)}[case]
    done, project = layout_run(tmp_path, root, text)
    assert done.returncode != 0
    assert "ERROR" in done.stderr
    assert not (project / "build" / "gds" / "pulsegen_nor.gds").exists()


def test_the_rebuilt_check_names_every_generated_deck():
    import tomllib

    from imatun.pulsegen.benches import DECKS

    config = tomllib.loads((ROOT / "signoff" / "pulsegen.toml").read_text())
    named = {entry["committed"] for entry in config["rebuilt"] if entry["committed"].startswith("benches/")}
    assert named == {f"benches/{name}.sp" for name in DECKS}
    committed = {f"benches/{path.name}" for path in (ROOT / "benches").glob("*.sp")}
    assert committed - named == {"benches/trim_check.sp"}
