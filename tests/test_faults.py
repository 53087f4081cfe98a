"""Layout faults change the layout they are planted in"""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CASES = ROOT / "tests" / "cases"


def layout_faults():
    return [p for p in FAULTS if "+++ b/icduo/" in p.read_text()]


def library():
    with open(ROOT / "signoff" / "icduo.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def copy_project(target):
    shutil.copytree(ROOT / "icduo", target / "icduo")
    (target / "build" / "netlist").mkdir(parents=True)
    for cell in library():
        shutil.copyfile(CASES / f"{cell}.spice", target / "build" / "netlist" / f"{cell}.spice")


def build_all(project):
    cells = sorted(p.stem for p in (project / "build" / "netlist").glob("*.spice"))
    environment = dict(os.environ, PYTHONPATH=str(project))
    subprocess.run([sys.executable, "-m", "icduo.cli", "build", *cells], cwd=project, env=environment, check=True)
    return cells


def geometry(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index)).merged()
            for index, info in ((i, layout.get_info(i)) for i in layout.layer_indexes())}


def changed(clean, faulty):
    a, b = geometry(clean), geometry(faulty)
    return any(not (a.get(k, db.Region()) ^ b.get(k, db.Region())).is_empty() for k in set(a) | set(b))


def test_layout_faults_exist():
    names = [p.stem for p in layout_faults()]
    print(f"layout faults: {names}")
    assert "nsddl_dis_gate_cut" in names


@pytest.mark.parametrize("patch", layout_faults(), ids=lambda p: p.stem)
def test_fault_changes_a_gds(patch, tmp_path):
    first = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first

    clean = tmp_path / "clean"
    faulty = tmp_path / "faulty"
    copy_project(clean)
    copy_project(faulty)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=faulty, check=True)

    cells = build_all(clean)
    build_all(faulty)
    moved = [c for c in cells if changed(clean / "build" / "gds" / f"{c}.gds", faulty / "build" / "gds" / f"{c}.gds")]
    print(f"{patch.stem} changes the GDS of {moved}")
    assert moved
