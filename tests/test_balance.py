"""Balance bench tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from icduo.measure import balance, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "balance"
HEADER = CASES / "header_tt.spice"

GOOD_LOG = """\
Circuit: * wddl_or2 output capacitance at the spacer, 1.2 v
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
im_yt = -6.283185307e-11
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
im_yf = -6.088406564e-11
ngspice-45 done
"""

CAPACITORS = """\
* {cell}, capacitors only
.subckt {cell} {ports}
Cw0 YT VSS {c_yt}f
Cw1 YF VSS {c_yf}f
{extra}
.ends {cell}
"""


def capacitor_netlist(folder, c_yt, c_yf, extra="", cell="wddl_or2",
                      ports="AT AF BT BF YT YF VDD VSS"):
    path = folder / f"{cell}.spice"
    path.write_text(CAPACITORS.format(cell=cell, ports=ports, c_yt=c_yt, c_yf=c_yf, extra=extra),
                    encoding="utf-8")
    return path


def run_bench(folder, netlist, cell="wddl_or2", header=HEADER, path=None, signoff=False):
    """Run the bench from the repository root, with its inputs as options or as signoff gives them."""
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    inputs = {"netlist": netlist, "header": header, "vdd": 1.2, "dir": folder / "run"}
    command = [sys.executable, "-m", "icduo.measure.balance", cell]
    for name, value in inputs.items():
        if signoff:
            env[f"SIGNOFF_{name.upper()}"] = str(value)
        else:
            command += [f"--{name}", str(value)]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=120)
    print(f"  exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  | {line}")
    return result


def figures(result):
    assert result.returncode == 0, "the bench failed"
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        found[name.strip()] = float(value)
    assert set(found) == {"c_yt_ff", "c_yf_ff", "mismatch_pct"}
    return found


def expect_failure(result, *fragments):
    assert result.returncode != 0, "the bench passed"
    assert "mismatch_pct" not in result.stdout
    for fragment in fragments:
        assert fragment in result.stderr


def expect_error(function, *fragments):
    with pytest.raises(balance.BalanceError) as caught:
        function()
    message = str(caught.value)
    print(f"  {message}")
    for fragment in fragments:
        assert fragment in message


def test_mismatch_formula():
    print("mismatch of 10 fF against 9.69 fF, in both orders")
    assert balance.mismatch_pct(10e-15, 9.69e-15) == pytest.approx(3.1)
    assert balance.mismatch_pct(9.69e-15, 10e-15) == pytest.approx(3.1)
    assert balance.mismatch_pct(4e-15, 4e-15) == 0


def test_capacitance_sign():
    print("10 fF at 1 mV and 1 MHz draws -62.83 pA of imaginary current through its source")
    assert balance.capacitance(-6.283185307e-11) == pytest.approx(10e-15)
    print("a positive imaginary current is refused")
    expect_error(lambda: balance.capacitance(6.283185307e-11), "not positive")


def test_good_log():
    print("reading both currents from a complete log")
    currents = balance.parse_currents(GOOD_LOG)
    assert currents == {"YT": pytest.approx(-6.283185307e-11), "YF": pytest.approx(-6.088406564e-11)}
    assert ngspice.log_errors(GOOD_LOG) == []
    print("turning them into 10 fF on YT and 9.69 fF on YF")
    found = balance.read_figures(GOOD_LOG)
    assert found["c_yt_ff"] == pytest.approx(10, rel=1e-6)
    assert found["c_yf_ff"] == pytest.approx(9.69, rel=1e-6)
    assert found["mismatch_pct"] == pytest.approx(3.1, rel=1e-6)


def test_log_without_figure():
    print("reading a log without im_yf")
    log = GOOD_LOG.replace("im_yf = -6.088406564e-11\n", "")
    expect_error(lambda: balance.parse_currents(log), "no current for YF")


def test_log_with_garbled_number():
    print("reading a log with a garbled im_yt")
    log = GOOD_LOG.replace("-6.283185307e-11", "-6.28x3185307e-11")
    expect_error(lambda: balance.parse_currents(log), "YT", "not a number")
    print("reading a log with an empty im_yt")
    log = GOOD_LOG.replace("-6.283185307e-11", "")
    expect_error(lambda: balance.parse_currents(log), "YT", "not a number")
    print("reading a log with im_yf = nan")
    log = GOOD_LOG.replace("-6.088406564e-11", "nan")
    expect_error(lambda: balance.parse_currents(log), "YF", "not finite")


def test_log_printed_twice():
    print("reading a log with im_yt twice")
    expect_error(lambda: balance.parse_currents(GOOD_LOG + "im_yt = -1e-11\n"), "twice")


def test_log_errors():
    print("finding the error lines of a failed run")
    log = ("Error on line 7 or its substitute:\n  c.xdut.c9 yt vss abcf\n"
           "  unknown parameter (abcf)\n    Simulation interrupted due to error!\n" + GOOD_LOG)
    errors = ngspice.log_errors(log)
    print(f"  {errors}")
    assert len(errors) == 3
    print("refusing the figures of that run although both currents are there")
    expect_error(lambda: balance.read_figures(log), "ngspice reported", "Error on line 7")


def test_port_order():
    print("reading the ports of a subcircuit split over two lines")
    text = ".subckt owddl_and2 YT YF AT AF\n+ BT BF VDD VSS\nCw0 YT VSS 1f\n.ends\n"
    assert balance.read_ports(text, "owddl_and2") == ["YT", "YF", "AT", "AF", "BT", "BF", "VDD", "VSS"]
    print("refusing a subcircuit without YF")
    text = ".subckt owddl_and2 AT AF BT BF YT Y VDD VSS\n.ends\n"
    expect_error(lambda: balance.read_ports(text, "owddl_and2"), "YF")


def test_net_sum_by_hand():
    print("summing one NMOS drain and two capacitors on YT, and nothing across YT pieces")
    junctions = {"sg13_lv_nmos": balance.Junction(bottom=1e-3, sti=2e-11, gate=3e-11)}
    text = ("* test\n.subckt wddl_or2 AT AF BT BF YT YF VDD VSS\n"
            "X0 YT AT VSS VSS sg13_lv_nmos ad=1p pd=4u as=0.5p ps=3u w=1u l=0.13u\n"
            "Cw0 YT VSS 1f\nCw1 YT__1 YF 0.5f\nCw2 YT YT__1 2f\nCw3 YF VSS 7f\n.ends wddl_or2\n")
    found = balance.net_capacitance(text, "wddl_or2", "YT", junctions)

    # 1 um2 of bottom, 3 um of STI edge and 1 um of gate edge
    print(f"  wiring {found.wiring * 1e15:.4f} fF, junction {found.junction * 1e15:.4f} fF")
    assert found.wiring == pytest.approx(1.5e-15)
    assert found.junction == pytest.approx(1e-15 + 0.06e-15 + 0.03e-15)


@pytest.mark.parametrize("c_yf, above", [(9.69, True), (9.71, False)])
def test_three_percent_line(tmp_path, c_yf, above):
    side = "above" if above else "below"
    print(f"10 fF against {c_yf} fF must print a mismatch just {side} 3%")
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, c_yf))
    found = figures(result)
    assert found["c_yt_ff"] == pytest.approx(10, rel=1e-4)
    assert found["c_yf_ff"] == pytest.approx(c_yf, rel=1e-4)
    assert found["mismatch_pct"] == pytest.approx(100 * (10 - c_yf) / 10, abs=0.005)
    assert (found["mismatch_pct"] > 3) == above


def test_both_orders(tmp_path):
    print("YT larger and YF larger must give the same mismatch and opposite differences")
    runs = {}
    for order, (c_yt, c_yf) in {"YT larger": (10, 9.69), "YF larger": (9.69, 10)}.items():
        folder = tmp_path / order.replace(" ", "_")
        folder.mkdir()
        print(f"{order}: YT {c_yt} fF, YF {c_yf} fF")
        runs[order] = figures(run_bench(folder, capacitor_netlist(folder, c_yt, c_yf)))
    first, second = runs["YT larger"], runs["YF larger"]
    assert first["mismatch_pct"] == pytest.approx(second["mismatch_pct"], abs=1e-4)
    assert first["c_yt_ff"] - first["c_yf_ff"] == pytest.approx(0.31, abs=0.001)
    assert second["c_yt_ff"] - second["c_yf_ff"] == pytest.approx(-0.31, abs=0.001)


def test_port_order_of_netlist(tmp_path):
    print("owddl_and2 with its ports in another order must still give 10 fF on YT")
    netlist = capacitor_netlist(tmp_path, 10, 9.69, cell="owddl_and2",
                                ports="YF VSS YT AT BT VDD AF BF")
    found = figures(run_bench(tmp_path, netlist, cell="owddl_and2"))
    assert found["c_yt_ff"] == pytest.approx(10, rel=1e-4)
    assert found["c_yf_ff"] == pytest.approx(9.69, rel=1e-4)


def test_coupling_counts_on_both(tmp_path):
    print("2 fF from YT to YF must add to both outputs")
    netlist = capacitor_netlist(tmp_path, 5, 5, extra="Cw2 YT YF 2f")
    found = figures(run_bench(tmp_path, netlist))
    assert found["c_yt_ff"] == pytest.approx(7, rel=1e-4)
    assert found["c_yf_ff"] == pytest.approx(7, rel=1e-4)


def test_signoff_variables(tmp_path):
    print("the bench must take its inputs from SIGNOFF_NETLIST, _HEADER, _VDD and _DIR")
    found = figures(run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 9.69), signoff=True))
    assert found["mismatch_pct"] == pytest.approx(3.1, abs=0.005)
    assert (tmp_path / "run" / "balance.log").is_file()


def test_missing_inputs(tmp_path):
    print("a run with no netlist, header, supply or folder must fail")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "icduo.measure.balance", "wddl_or2"], cwd=ROOT,
                            env=dict(env, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    print(f"  {result.stderr.strip()}")
    expect_failure(result, "--netlist, --header, --vdd, --dir")


def test_missing_netlist(tmp_path):
    print("a netlist that does not exist must fail")
    expect_failure(run_bench(tmp_path, tmp_path / "absent.spice"), "absent.spice", "does not exist")
    print("a header that does not exist must fail")
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), header=tmp_path / "absent.lib")
    expect_failure(result, "absent.lib", "does not exist")


def test_netlist_without_cell(tmp_path):
    print("a netlist that holds no .subckt of the cell must fail")
    path = tmp_path / "wddl_or2.spice"
    path.write_text("* wddl_or2\nthis is no netlist\n\x00\x17garbage\n", encoding="utf-8")
    expect_failure(run_bench(tmp_path, path), "no .subckt wddl_or2")


def test_garbled_netlist(tmp_path):
    # ngspice reads 9x.71f as 9 F without a word
    print("a netlist with a garbled capacitor value must fail")
    path = capacitor_netlist(tmp_path, 10, "9x.71")
    expect_failure(run_bench(tmp_path, path), "not a SPICE number", "9x.71f")
    print("a netlist with a garbled transistor width must fail")
    path = capacitor_netlist(tmp_path, 10, 10, extra="X0 YT AT VSS VSS sg13_lv_nmos w=1x.2u l=0.13u")
    expect_failure(run_bench(tmp_path, path), "not a SPICE number", "1x.2u")
    print("a netlist with a transistor short of nodes must fail on the ngspice error")
    path = capacitor_netlist(tmp_path, 10, 10, extra="X0 YT AT sg13_lv_nmos w=1u l=0.13u")
    expect_failure(run_bench(tmp_path, path), "ngspice reported")


def fake_ngspice(folder, log):
    """Put an ngspice that prints a fixed log and exits 0 first on the path."""
    folder.mkdir()
    (folder / "log.txt").write_text(log, encoding="utf-8")
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\n", encoding="utf-8")
    script.chmod(0o755)
    return folder


def test_ngspice_without_figure(tmp_path):
    print("an ngspice log without im_yf must fail although ngspice exits 0")
    path = fake_ngspice(tmp_path / "bin", GOOD_LOG.replace("im_yf = -6.088406564e-11\n", ""))
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), path=path)
    expect_failure(result, "no current for YF")


def test_ngspice_with_garbled_number(tmp_path):
    print("an ngspice log with a garbled im_yt must fail although ngspice exits 0")
    path = fake_ngspice(tmp_path / "bin", GOOD_LOG.replace("-6.283185307e-11", "-6.28#185307e-11"))
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), path=path)
    expect_failure(result, "YT", "not a number")


def test_ngspice_reporting_error(tmp_path):
    print("an ngspice log with an error line must fail even with both currents")
    path = fake_ngspice(tmp_path / "bin", "Error: no such vector i(vyt)\n" + GOOD_LOG)
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), path=path)
    expect_failure(result, "no such vector")


# The AC figure is expected above the sum. The output inverters add about 0.8 fF
# of gate overlap and channel capacitance to each output, which the sum leaves out,
# and the PMOS drains lose about a third of their junction capacitance under the
# 1.2 V reverse bias of the spacer. With the hand-made wddl_or2 the AC figure read
# 17% (YT) and 24% (YF) above the sum, so each must lie from 10% below to 35% above
# it. Half the capacitance then reads about 40% below and twice about 135% above.
# The gate terms are equal on both outputs and cancel in YT - YF, which read 3%
# below the sum's difference, so the difference must agree within 15% and have the
# same sign. Swapped outputs fail both the window of YF and the sign.
LOW, HIGH, DIFFERENCE = -0.10, 0.35, 0.15


def test_against_junction_sum(tmp_path):
    print("AC figures of the hand-made wddl_or2 against its capacitors and junctions")
    netlist = CASES / "wddl_or2.spice"
    found = figures(run_bench(tmp_path, netlist))
    text = netlist.read_text(encoding="utf-8")
    junctions = balance.kit_junctions(os.environ.get("PDK_ROOT"), "mos_tt")

    # Compare each output
    sums = {}
    for net in balance.OUTPUTS:
        summed = balance.net_capacitance(text, "wddl_or2", net, junctions)
        sums[net] = summed.total * 1e15
        measured = found[f"c_{net.lower()}_ff"]
        deviation = measured / sums[net] - 1
        print(f"  {net}: AC {measured:.3f} fF, sum {sums[net]:.3f} fF "
              f"(wiring {summed.wiring * 1e15:.3f}, junction {summed.junction * 1e15:.3f}), "
              f"{100 * deviation:+.1f}%")
        assert summed.junction > 0.2 * summed.total
        assert LOW <= deviation <= HIGH

    # Compare the difference
    measured = found["c_yt_ff"] - found["c_yf_ff"]
    expected = sums["YT"] - sums["YF"]
    print(f"  YT - YF: AC {measured:.3f} fF, sum {expected:.3f} fF")
    assert math.copysign(1, measured) == math.copysign(1, expected)
    assert abs(measured / expected - 1) <= DIFFERENCE


# On a drawn cell at the spacer the inverter that drives each output is on, so its channel
# adds gate capacitance that the sum leaves out: both cells read 52% above their sums
# at tt. The AC figure must lie from the sum to 80% above it, which half or twice the
# capacitance (24% below or 204% above) fails.
CELL_LOW, CELL_HIGH = 0.0, 0.80


@pytest.mark.parametrize("cell", ["owddl_and2", "wddl_or2"])
def test_extracted_cell_against_junction_sum(tmp_path, cell):
    print(f"AC figures of the extracted {cell} against its capacitors and junctions")
    extracted = subprocess.run(["signoff", "extract", "signoff/icduo.toml", cell], cwd=ROOT,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    found = figures(run_bench(tmp_path, netlist, cell=cell))
    text = netlist.read_text(encoding="utf-8")
    junctions = balance.kit_junctions(os.environ.get("PDK_ROOT"), "mos_tt")

    # Compare each output
    for net in balance.OUTPUTS:
        summed = balance.net_capacitance(text, cell, net, junctions).total * 1e15
        measured = found[f"c_{net.lower()}_ff"]
        deviation = measured / summed - 1
        print(f"  {net}: AC {measured:.3f} fF, sum {summed:.3f} fF, {100 * deviation:+.1f}%")
        assert CELL_LOW <= deviation <= CELL_HIGH
