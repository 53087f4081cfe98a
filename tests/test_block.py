"""andor4 block GDS merge"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
CELLS = ["dnor_x1", "nsddl_ph", "owddl_and2", "wddl_or2"]


def platform():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set"
    return Path(home) / "platforms" / "ihp-sg13g2"


def merge(out, cells=CELLS, fill=True):
    assert (BLOCK / "andor4.def").is_file(), "run make block first: build/block/andor4.def is missing"
    kit = platform()
    args = [sys.executable, str(ROOT / "block" / "andor4" / "merge_gds.py"), "--def", str(BLOCK / "andor4.def"),
            "--map", str(kit / "sg13g2.map"), "--out", str(out),
            "--lef", str(kit / "lef" / "sg13g2_tech.lef"), "--lef", str(kit / "lef" / "sg13g2_stdcell.lef")]
    args += [arg for cell in CELLS for arg in ("--lef", str(ROOT / "build" / "lef" / f"{cell}.lef"))]
    args += [arg for cell in cells for arg in ("--gds", str(ROOT / "build" / "gds" / f"{cell}.gds"))]
    if fill:
        args += ["--gds", str(kit / "gds" / "sg13g2_stdcell.gds")]
    return subprocess.run(args, capture_output=True, text=True, timeout=300)


def test_merged_block_holds_every_cell(tmp_path):
    done = merge(tmp_path / "andor4.gds")
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "andor4.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["andor4"]
    names = {cell.name for cell in layout.each_cell()}
    print(f"cells in the block GDS: {' '.join(sorted(n for n in names if not n.startswith('VIA_')))}")
    assert set(CELLS) <= names
    assert any(name.startswith("sg13g2_fill") for name in names)
    for cell in layout.each_cell():
        assert not cell.is_empty(), f"{cell.name} is empty"


@pytest.mark.parametrize("cells, fill, missing", [
    (["dnor_x1", "nsddl_ph", "wddl_or2"], True, "owddl_and2"),
    (CELLS, False, "sg13g2_fill"),
], ids=["own_cell_missing", "fill_cells_missing"])
def test_missing_layout_fails(tmp_path, cells, fill, missing):
    done = merge(tmp_path / "andor4.gds", cells, fill)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert missing in done.stderr
    assert not (tmp_path / "andor4.gds").exists()
