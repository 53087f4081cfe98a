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


def cheapest_first():
    """Library cells in order of their device count, so a fault found early skips the big cells"""
    counts = {cell: sum(1 for line in (CASES / f"{cell}.spice").read_text().splitlines()
                        if line.upper().startswith("X")) for cell in library()}
    return sorted(counts, key=lambda cell: (counts[cell], cell))


def build(project, cell):
    environment = dict(os.environ, PYTHONPATH=str(project))
    subprocess.run([sys.executable, "-m", "icduo.cli", "build", cell], cwd=project, env=environment, check=True)
    return project / "build" / "gds" / f"{cell}.gds"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """A clean copy, holding the GDS that make built from the same sources where there is one"""
    project = tmp_path_factory.mktemp("clean")
    copy_project(project)
    (project / "build" / "gds").mkdir()
    for cell in library():
        built = ROOT / "build" / "gds" / f"{cell}.gds"
        if built.is_file() and built.stat().st_mtime > newest_source():
            shutil.copyfile(built, project / "build" / "gds" / built.name)
    return project


def newest_source():
    """Modification time of the newest synthesiser source or case netlist"""
    sources = list((ROOT / "icduo").rglob("*.py")) + list(CASES.glob("*.spice"))
    return max(path.stat().st_mtime for path in sources)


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
def test_fault_changes_a_gds(patch, clean, tmp_path):
    first = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first

    faulty = tmp_path / "faulty"
    copy_project(faulty)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=faulty, check=True)

    # Build cell by cell until one differs
    for cell in cheapest_first():
        reference = clean / "build" / "gds" / f"{cell}.gds"
        if not reference.is_file():
            build(clean, cell)
        print(f"{patch.stem}: building {cell}")
        if changed(reference, build(faulty, cell)):
            print(f"{patch.stem} changes the GDS of {cell}")
            return
    pytest.fail(f"{patch.stem} changes no GDS of {' '.join(cheapest_first())}")


def test_cases_match_schematics():
    """The netlists the fault tests build from are the ones xschem writes today"""
    for cell in library():
        built = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not built.is_file():
            pytest.fail(f"{built} is missing; run make first")
        ours = [line for line in (CASES / f"{cell}.spice").read_text().splitlines() if not line.startswith("**")]
        theirs = [line for line in built.read_text().splitlines() if not line.startswith("**")]
        print(f"{cell}: tests/cases copy against build/netlist")
        assert ours == theirs, f"tests/cases/{cell}.spice differs from {built}; copy it again"
