"""andor4 pair capacitance tests"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pairs"
SCRIPT = ROOT / "block" / "andor4" / "pairs.py"

# The whole run takes the block from make block unless ANDOR4_BLOCK names another folder
BUILT = Path(os.environ.get("ANDOR4_BLOCK") or ROOT / "build" / "block")

sys.path.insert(0, str(SCRIPT.parent))
import pairs  # noqa: E402


def expect_error(function, *fragments):
    with pytest.raises(pairs.PairsError) as caught:
        function()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


def row(true, false, ct, cf, length_t=10.0, length_f=10.0):
    return pairs.Row(true, false, ct, cf, length_t, length_f)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


@pytest.fixture
def case_block(tmp_path):
    """A block folder holding the hand-written DEF and empty database and GDS files"""
    folder = tmp_path / "block"
    folder.mkdir()
    (folder / "andor4.def").write_text((CASES / "block.def").read_text(encoding="utf-8"), encoding="utf-8")
    (folder / "andor4.odb").write_bytes(b"")
    (folder / "andor4.gds").write_bytes(b"")
    return folder


# SPEF

def test_good_spef():
    totals = pairs.read_spef(CASES / "good.spef")
    print(f"totals {totals}")
    assert totals == pytest.approx({"abt0": 2.5, "abf0": 2.0, "nx": 0.6})


def test_missing_spef(tmp_path):
    print("a SPEF that does not exist fails")
    expect_error(lambda: pairs.read_spef(tmp_path / "none.spef"), "no SPEF")


@pytest.mark.parametrize("name, fragment", [
    ("garbled_dnet.spef", "unreadable *D_NET line"),
    ("garbled_value.spef", "'0.0008x' is not a number"),
    ("wrong_total.spef", "*CAP entries add up to 2.5000 fF"),
])
def test_garbled_spef(name, fragment):
    print(f"{name} fails")
    expect_error(lambda: pairs.read_spef(CASES / name), fragment)


def test_not_spef(tmp_path):
    path = tmp_path / "andor4.spef"
    path.write_text("VERSION 5.8 ;\n", encoding="utf-8")
    print("a file without the SPEF header fails")
    expect_error(lambda: pairs.read_spef(path), "not a SPEF file")


@pytest.mark.parametrize("name, fragment", [
    ("missing_net.spef", "no net abf0"),
    ("zero_net.spef", "abf0 a capacitance of 0.0 fF"),
])
def test_pair_not_skipped(name, fragment):
    totals = pairs.read_spef(CASES / name)
    print(f"{name} reads as {totals}, and the pair abt0/abf0 fails")
    expect_error(lambda: pairs.pair_rows(totals, None), fragment)


@pytest.mark.parametrize("name, fragment", [
    ("none.spef", "no SPEF"),
    ("garbled_dnet.spef", "unreadable *D_NET line"),
    ("garbled_value.spef", "is not a number"),
    ("missing_net.spef", "no net abf0"),
])
def test_script_exit(case_block, tmp_path, name, fragment):
    done = run_script("--block", case_block, "--spef", CASES / name, "--report", tmp_path / "report.md")
    print(f"{name}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert "pairs failed:" in done.stderr and fragment in done.stderr
    assert not (tmp_path / "report.md").exists()


def test_script_without_block(tmp_path):
    done = run_script("--block", tmp_path, "--report", tmp_path / "report.md")
    print(f"empty block folder: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert "andor4.odb: missing, run make block first" in done.stderr


# Figures

def test_hand_mismatch():
    totals = pairs.read_spef(CASES / "good.spef")
    expected = 100 * (2.5 - 2.0) / 2.5
    found = pairs.mismatch(totals["abt0"], totals["abf0"])
    print(f"abt0 2.5 fF against abf0 2.0 fF: {found:.6f}%, by hand {expected}%")
    assert found == pytest.approx(20.0)


def test_exchanged_rails_same_mismatch():
    for ct, cf in ((2.5, 2.0), (0.77, 1.517), (3.0, 3.0)):
        print(f"Ct {ct}, Cf {cf} and exchanged: {pairs.mismatch(ct, cf):.4f}%")
        assert pairs.mismatch(ct, cf) == pairs.mismatch(cf, ct)
        assert row("t", "f", ct, cf).mismatch == row("t", "f", cf, ct).mismatch


def test_mismatch_needs_two_values():
    print("a zero or negative rail fails")
    expect_error(lambda: pairs.mismatch(0.0, 1.0), "positive")
    expect_error(lambda: pairs.mismatch(1.0, -1.0), "positive")


def test_worst_pair_either_order():
    small = row("abt0", "abf0", 2.0, 2.2)
    large = row("ot1", "of1", 1.5, 0.9)
    middle = row("yt2", "yf2", 1.0, 1.3)
    for order in ([small, large, middle], [middle, large, small], [large, small, middle]):
        found = pairs.worst(order)
        print(f"order {[each.true for each in order]}: worst {found.true}")
        assert found is large
    exchanged = row("ot1", "of1", 0.9, 1.5)
    assert pairs.worst([small, exchanged, middle]) is exchanged
    expect_error(lambda: pairs.worst([]), "no pairs")


def test_median():
    rows = [row("a", "b", 1.0, 1.0), row("c", "d", 1.0, 0.9), row("e", "f", 1.0, 0.5)]
    print(f"median of 0, 10 and 50%: {pairs.median_mismatch(rows)}")
    assert pairs.median_mismatch(rows) == pytest.approx(10.0)


# DEF

def test_def_lengths_and_labels():
    design = pairs.read_def(CASES / "block.def")
    print(f"lengths abt0 {design.length('abt0')}, abf0 {design.length('abf0')}, yt0 {design.length('yt0')}")
    assert design.length("abt0") == pytest.approx(9.0)
    assert design.length("abf0") == pytest.approx(5.5)
    assert design.length("yt0") == pytest.approx(2.5)
    assert pairs.label_point(design, "abt0") == ("Metal3", 5.0, 5.0)
    assert pairs.label_point(design, "abf0") == ("Metal2", 5.0, 3.5)
    assert design.net("yt0").pins == [("PIN", "yt0"), ("nort0", "OUT")]
    assert design.components == {"and0": "owddl_and2", "or0": "wddl_or2", "nort0": "dnor_x1"}
    expect_error(lambda: design.net("ot0"), "no net ot0")


def test_cell_pin_capacitance():
    design = pairs.read_def(CASES / "block.def")
    extracted = CASES / "extracted"
    driver_and_receiver = pairs.cell_pin_capacitance(design, "abt0", extracted)
    driver_only = pairs.cell_pin_capacitance(design, "yt0", extracted)
    print(f"abt0: owddl_and2 YT 0.4 fF + wddl_or2 AT 0.15 fF = {driver_and_receiver:.4f} fF")
    print(f"yt0: dnor_x1 OUT 0.25 fF, block pin none = {driver_only:.4f} fF")
    assert driver_and_receiver == pytest.approx(0.55)
    assert driver_only == pytest.approx(0.25)


# Cross-check

RCX_T, RCX_F = 1.0, 2.0
MAGIC_T, MAGIC_F = 1.3, 2.5


def test_cross_check_honest():
    print(f"Magic {MAGIC_T}/{MAGIC_F} fF against OpenRCX {RCX_T}/{RCX_F} fF passes")
    assert pairs.agrees(MAGIC_T, MAGIC_F, RCX_T, RCX_F)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_cross_check_factor_two(factor):
    cases = {
        "Magic Ct": (MAGIC_T * factor, MAGIC_F, RCX_T, RCX_F),
        "Magic Cf": (MAGIC_T, MAGIC_F * factor, RCX_T, RCX_F),
        "OpenRCX Ct": (MAGIC_T, MAGIC_F, RCX_T * factor, RCX_F),
        "OpenRCX Cf": (MAGIC_T, MAGIC_F, RCX_T, RCX_F * factor),
    }
    for name, figures in cases.items():
        print(f"{name} times {factor}: {'passes' if pairs.agrees(*figures) else 'fails'}")
        assert not pairs.agrees(*figures)


def test_cross_check_exchanged():
    print("Magic's Ct and Cf exchanged fail")
    assert not pairs.agrees(MAGIC_F, MAGIC_T, RCX_T, RCX_F)
    assert pairs.exchange_shows(MAGIC_T, MAGIC_F, RCX_T, RCX_F)
    print("OpenRCX's Ct and Cf exchanged fail")
    assert not pairs.agrees(MAGIC_T, MAGIC_F, RCX_F, RCX_T)


@pytest.mark.parametrize("ratio", [pairs.RATIO_LOW, 1.2, 1.5, 0.999 * pairs.RATIO_HIGH])
def test_band_refuses_double(ratio):
    print(f"ratio {ratio:.4f} passes, {2 * ratio:.4f} and {ratio / 2:.4f} fail")
    assert pairs.within_band(ratio, 1.0)
    assert not pairs.within_band(2 * ratio, 1.0)
    assert not pairs.within_band(ratio / 2, 1.0)


def test_cross_check_pair_choice():
    close = row("abt0", "abf0", 2.4, 2.2, 15.0, 18.0)
    apart = row("yt1", "yf1", 1.1, 2.0, 9.0, 17.0)
    short = row("ot1", "of1", 0.8, 1.5, 7.0, 9.0)
    remainders = {"abt0": 3.3, "abf0": 2.8, "yt1": 1.3, "yf1": 2.5, "ot1": 0.9, "of1": 2.8}
    chosen, reason = pairs.cross_check_pair([short, close, apart], remainders)
    print(f"chosen {chosen.true}/{chosen.false}, {reason}")
    assert chosen is apart
    assert "abt0/abf0 would still pass" in reason
    chosen, reason = pairs.cross_check_pair([short, apart], remainders)
    assert chosen is apart and reason == "the longest pair"
    print("only pairs with close rails fail")
    expect_error(lambda: pairs.cross_check_pair([close], remainders), "no pair")


# Whole run

def test_block_end_to_end(tmp_path):
    if not (BUILT / "andor4.odb").is_file():
        pytest.fail(f"{BUILT / 'andor4.odb'} is missing: run make block before the tests")
    report = tmp_path / "andor4_pairs.md"
    start = time.monotonic()
    done = run_script("--block", BUILT, "--run-dir", tmp_path / "run", "--report", report)
    seconds = time.monotonic() - start
    print(done.stdout)
    print(done.stderr)
    print(f"whole run took {seconds:.1f} s")
    assert done.returncode == 0
    assert "passed" in done.stdout

    # Every pair is in the SPEF and the report
    totals = pairs.read_spef(tmp_path / "run" / "rcx" / "andor4.spef")
    text = report.read_text(encoding="utf-8")
    for true, false in pairs.PAIRS:
        assert totals[true] > 0 and totals[false] > 0
        assert f"| {true}/{false} |" in text
    assert "The cross-check passes." in text
