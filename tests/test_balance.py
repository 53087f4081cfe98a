"""Balance bench tests"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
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

# The log of a bench run on a cell with inputs: 10 fF on AT against 9.69 fF on AF
# (3.1%), 5 fF on BT against 4.9 fF on BF (2%)
INPUT_LOG = GOOD_LOG.replace("ngspice-45 done\n", """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
im_at = -6.283185307e-11
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
im_af = -6.088406564e-11
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
im_bt = -3.141592654e-11
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
im_bf = -3.078760800e-11
ngspice-45 done
""")
PAIRS = [("AT", "AF"), ("BT", "BF")]

# Figures of a bench run, in the order that the bench prints them
NAMES = ("c_yt_ff", "c_yf_ff", "mismatch_pct", "c_at_ff", "c_af_ff", "c_bt_ff", "c_bf_ff",
         "input_mismatch_pct")


def ac_log(**values):
    """An ngspice log with the current that each net's capacitance in fF draws."""
    lines = []
    for net, value in values.items():
        current = -2 * math.pi * balance.FREQUENCY * balance.AMPLITUDE * value * 1e-15
        lines += ["No. of Data Rows : 1", f"im_{net} = {current:.9e}"]
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


CAPACITORS = """\
* {cell}, capacitors only
.subckt {cell} {ports}
Cw0 YT VSS {c_yt}f
Cw1 YF VSS {c_yf}f
{inputs}
{extra}
.ends {cell}
"""


def capacitor_netlist(folder, c_yt, c_yf, extra="", cell="wddl_or2",
                      ports="AT AF BT BF YT YF VDD VSS", inputs=None):
    """A netlist of capacitors to VSS, 5 fF on each input unless inputs gives its fF."""
    inputs = inputs or {}
    lines = [f"Cin{port} {port} VSS {inputs.get(port, 5)}f" for port in ports.split()
             if port.upper() not in balance.OUTPUTS + balance.SUPPLIES]
    path = folder / f"{cell}.spice"
    path.write_text(CAPACITORS.format(cell=cell, ports=ports, c_yt=c_yt, c_yf=c_yf,
                                      inputs="\n".join(lines), extra=extra),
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
    assert tuple(found) == NAMES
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


def test_input_log():
    print("reading the output and input currents from a complete log")
    nets = balance.OUTPUTS + ("AT", "AF", "BT", "BF")
    currents = balance.parse_currents(INPUT_LOG, nets)
    assert set(currents) == set(nets)
    assert currents["BF"] == pytest.approx(-3.0787608e-11)
    print("turning them into 10 against 9.69 fF on A and 5 against 4.9 fF on B, in print order")
    found = balance.read_figures(INPUT_LOG, PAIRS)
    assert tuple(found) == NAMES
    for name, value in {"c_yt_ff": 10, "c_yf_ff": 9.69, "c_at_ff": 10, "c_af_ff": 9.69,
                        "c_bt_ff": 5, "c_bf_ff": 4.9}.items():
        assert found[name] == pytest.approx(value, rel=1e-6)
    assert found["mismatch_pct"] == pytest.approx(3.1, rel=1e-6)
    assert found["input_mismatch_pct"] == pytest.approx(3.1, rel=1e-6)
    print("without pairs only the output figures, as before")
    assert tuple(balance.read_figures(INPUT_LOG)) == NAMES[:3]


def test_input_pairs():
    print("pairing the inputs of the usual port order and of a shuffled one")
    assert balance.input_pairs("AT AF BT BF YT YF VDD VSS".split()) == PAIRS
    assert balance.input_pairs("YF VSS YT AT BT VDD AF BF".split()) == PAIRS
    assert balance.input_pairs("at af bt bf yt yf vdd vss".split()) == PAIRS
    print("refusing an input without its twin")
    expect_error(lambda: balance.input_pairs("AT AF BT YT YF VDD VSS".split()), "inputs BT have no")
    expect_error(lambda: balance.input_pairs("AT AF BF YT YF VDD VSS".split()), "inputs BF have no")
    expect_error(lambda: balance.input_pairs("AT AF BT BF C YT YF VDD VSS".split()), "inputs C have no")
    print("read_ports must refuse them too")
    text = ".subckt owddl_and2 AT AF BT YT YF VDD VSS\n.ends\n"
    expect_error(lambda: balance.read_ports(text, "owddl_and2"), "BT", "twin")


# Capacitances in fF of AT, AF, BT and BF, with the A pair 5% and the B pair 2% apart
A_WORSE = {"AT": 10, "AF": 9.5, "BT": 5, "BF": 4.9}
B_WORSE = {"AT": 10, "AF": 9.8, "BT": 5, "BF": 4.75}


@pytest.mark.parametrize("values, worst, pct", [(A_WORSE, ("AT", "AF"), 5), (B_WORSE, ("BT", "BF"), 5)],
                         ids=["A worse", "B worse"])
def test_worst_pair(values, worst, pct):
    print(f"picking {worst} at {pct}% from {values}")
    assert balance.worst_pair(PAIRS, values) == (worst, pytest.approx(pct))
    print("the same with true and false exchanged in every pair")
    exchanged = {net: values[net[0] + ("F" if net.endswith("T") else "T")] for net in values}
    assert balance.worst_pair(PAIRS, exchanged) == (worst, pytest.approx(pct))
    print("and through read_figures of a log")
    found = balance.read_figures(ac_log(yt=10, yf=10, **{net.lower(): value for net, value in values.items()}),
                                 PAIRS)
    assert found["input_mismatch_pct"] == pytest.approx(pct, rel=1e-6)
    assert found["mismatch_pct"] == 0


def test_input_log_without_figure():
    print("reading a log without im_bf")
    log = INPUT_LOG.replace("im_bf = -3.078760800e-11\n", "")
    expect_error(lambda: balance.read_figures(log, PAIRS), "no current for BF")
    print("a log without input currents at all names all four")
    expect_error(lambda: balance.read_figures(GOOD_LOG, PAIRS), "no current for AT AF BT BF")


def test_input_log_with_garbled_number():
    print("reading a log with a garbled im_bt")
    log = INPUT_LOG.replace("im_bt = -3.141592654e-11", "im_bt = -3.14x1592654e-11")
    expect_error(lambda: balance.read_figures(log, PAIRS), "BT", "not a number")
    print("reading a log with im_af = inf")
    log = INPUT_LOG.replace("im_af = -6.088406564e-11", "im_af = inf")
    expect_error(lambda: balance.read_figures(log, PAIRS), "AF", "not finite")
    print("reading a log with a positive im_at")
    log = INPUT_LOG.replace("im_at = -6.283185307e-11", "im_at = 6.283185307e-11")
    expect_error(lambda: balance.read_figures(log, PAIRS), "not positive")


def test_input_log_printed_twice():
    print("reading a log with im_af twice, once with another value")
    expect_error(lambda: balance.read_figures(INPUT_LOG + "im_af = -1e-11\n", PAIRS), "AF", "twice")
    print("and once with the same value")
    expect_error(lambda: balance.read_figures(INPUT_LOG + "im_af = -6.088406564e-11\n", PAIRS),
                 "AF", "twice")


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


@pytest.mark.parametrize("cell", ["owddl_and2", "wddl_or2"])
@pytest.mark.parametrize("c_af, above", [(9.69, True), (9.71, False)])
def test_input_three_percent_line(tmp_path, cell, c_af, above):
    side = "above" if above else "below"
    row = ngspice.spec_rows(f"balance_{cell}")["input_mismatch_pct"]
    print(f"{cell}: AT 10 fF against AF {c_af} fF must print an input mismatch just {side} "
          f"the {row['name']} limit of {row['max']}%")
    assert row["max"] == 3
    netlist = capacitor_netlist(tmp_path, 10, 10, cell=cell, inputs={"AT": 10, "AF": c_af, "BT": 10, "BF": 10})
    found = figures(run_bench(tmp_path, netlist, cell=cell))
    assert found["c_at_ff"] == pytest.approx(10, rel=1e-4)
    assert found["c_af_ff"] == pytest.approx(c_af, rel=1e-4)
    assert found["input_mismatch_pct"] == pytest.approx(100 * (10 - c_af) / 10, abs=0.005)
    assert (found["input_mismatch_pct"] > 3) == above
    assert ngspice.within(row, found["input_mismatch_pct"]) != above
    assert found["mismatch_pct"] == pytest.approx(0, abs=1e-4)


def test_worst_pair_through_bench(tmp_path):
    print("the bench must print the worse pair's mismatch, A worse and then B worse, "
          "and the same with F larger than T")
    runs = {}
    exchanged = {"AT": B_WORSE["AF"], "AF": B_WORSE["AT"], "BT": B_WORSE["BF"], "BF": B_WORSE["BT"]}
    for order, values in {"A worse": A_WORSE, "B worse": B_WORSE, "B worse, F larger": exchanged}.items():
        folder = tmp_path / order.replace(" ", "_").replace(",", "")
        folder.mkdir()
        print(f"{order}: {values}")
        runs[order] = found = figures(run_bench(folder, capacitor_netlist(folder, 10, 10, inputs=values)))
        for net, value in values.items():
            assert found[f"c_{net.lower()}_ff"] == pytest.approx(value, rel=1e-4)
        assert found["input_mismatch_pct"] == pytest.approx(5, abs=0.005)
    first = runs["A worse"]
    assert first["input_mismatch_pct"] == pytest.approx(
        balance.mismatch_pct(first["c_at_ff"], first["c_af_ff"]), rel=1e-9)
    for order in ("B worse", "B worse, F larger"):
        found = runs[order]
        assert found["input_mismatch_pct"] == pytest.approx(
            balance.mismatch_pct(found["c_bt_ff"], found["c_bf_ff"]), rel=1e-9)
    assert runs["B worse"]["c_bt_ff"] > runs["B worse"]["c_bf_ff"]
    assert runs["B worse, F larger"]["c_bt_ff"] < runs["B worse, F larger"]["c_bf_ff"]
    assert runs["B worse"]["input_mismatch_pct"] == pytest.approx(
        runs["B worse, F larger"]["input_mismatch_pct"], abs=1e-4)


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


@pytest.mark.parametrize("ports, lone", [("AT AF BT YT YF VDD VSS", "BT"),
                                         ("AT AF BT BF C YT YF VDD VSS", "C")])
def test_input_without_twin(tmp_path, ports, lone):
    print(f"a cell with the ports {ports} must fail on {lone}, which has no twin")
    netlist = capacitor_netlist(tmp_path, 10, 10, cell="owddl_and2", ports=ports)
    expect_failure(run_bench(tmp_path, netlist, cell="owddl_and2"), f"inputs {lone} have no", "twin")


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
    path = fake_ngspice(tmp_path / "bin", INPUT_LOG.replace("im_yf = -6.088406564e-11\n", ""))
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), path=path)
    expect_failure(result, "no current for YF")


def test_ngspice_with_garbled_number(tmp_path):
    print("an ngspice log with a garbled im_yt must fail although ngspice exits 0")
    log = INPUT_LOG.replace("im_yt = -6.283185307e-11", "im_yt = -6.28#185307e-11")
    path = fake_ngspice(tmp_path / "bin", log)
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), path=path)
    expect_failure(result, "YT", "not a number")


def test_ngspice_reporting_error(tmp_path):
    print("an ngspice log with an error line must fail even with every current")
    path = fake_ngspice(tmp_path / "bin", "Error: no such vector i(vyt)\n" + INPUT_LOG)
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), path=path)
    expect_failure(result, "no such vector")


@pytest.mark.parametrize("case, log, fragments", [
    ("without im_bt", INPUT_LOG.replace("im_bt = -3.141592654e-11\n", ""), ("no current for BT",)),
    ("with a garbled im_af", INPUT_LOG.replace("im_af = -6.088406564e-11", "im_af = -6.08z8406564e-11"),
     ("AF", "not a number")),
    ("with im_at twice", INPUT_LOG + "im_at = -6.283185307e-11\n", ("AT", "twice")),
], ids=["missing", "garbled", "twice"])
def test_ngspice_with_bad_input_current(tmp_path, case, log, fragments):
    print(f"an ngspice log {case} must fail although ngspice exits 0")
    path = fake_ngspice(tmp_path / "bin", log)
    result = run_bench(tmp_path, capacitor_netlist(tmp_path, 10, 10), path=path)
    expect_failure(result, *fragments)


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


def extracted_figures(folder, cell):
    """Extract a drawn cell with signoff and run the bench on it."""
    extracted = subprocess.run(["signoff", "extract", "signoff/icduo.toml", cell], cwd=ROOT,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    return netlist.read_text(encoding="utf-8"), figures(run_bench(folder, netlist, cell=cell))


# On a drawn cell at the spacer the inverter that drives each output is on, so its channel
# adds gate capacitance that the sum leaves out: both cells read 52% above their sums
# at tt. The AC figure must lie from the sum to 80% above it, which half or twice the
# capacitance (24% below or 204% above) fails.
CELL_LOW, CELL_HIGH = 0.0, 0.80


@pytest.mark.parametrize("cell", ["owddl_and2", "wddl_or2"])
def test_extracted_cell_against_junction_sum(tmp_path, cell):
    print(f"AC figures of the extracted {cell} against its capacitors and junctions")
    text, found = extracted_figures(tmp_path, cell)
    junctions = balance.kit_junctions(os.environ.get("PDK_ROOT"), "mos_tt")

    # Compare each output
    for net in balance.OUTPUTS:
        summed = balance.net_capacitance(text, cell, net, junctions).total * 1e15
        measured = found[f"c_{net.lower()}_ff"]
        deviation = measured / summed - 1
        print(f"  {net}: AC {measured:.3f} fF, sum {summed:.3f} fF, {100 * deviation:+.1f}%")
        assert CELL_LOW <= deviation <= CELL_HIGH


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: float
    params: tuple


def node_name(node):
    # Resistive extraction splits a net into pieces named NET__n
    return node.upper().partition("__")[0]


def read_devices(text, cell):
    """The transistors of a cell, each with its W times m in um and its other parameters."""
    _, body = balance.subckt_body(text, cell)
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].upper() not in "XM":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
        assert values.get("ng", "1") == "1", f"{words[0]} has fingers, which the sum does not split"
        size = balance.spice_number(values["w"]) * balance.spice_number(values.get("m", "1")) * 1e6
        params = tuple((name, values[name]) for name in ("l", "pre_layout") if name in values)
        drain, gate, source, bulk, model = nodes[:5]
        devices.append(Device(words[0], model.lower(), node_name(drain), node_name(gate),
                              node_name(source), node_name(bulk), size, params))
    return devices


def spacer_levels(devices, ports, vdd):
    """The level of each net at the spacer of 0 V: the ports and every net that an on device ties to one.

    A PMOS with its gate at 0 V passes VDD and an NMOS with its gate at VDD passes 0 V.
    The nets left out float, such as the node between two off NMOS in series.
    """
    levels = {node_name(port): vdd if node_name(port) == "VDD" else 0.0 for port in ports}
    on = {"sg13_lv_pmos": (0.0, vdd), "sg13_lv_nmos": (vdd, 0.0)}
    changed = True
    while changed:
        changed = False
        for device in devices:
            gate, passed = on[device.model]
            if levels.get(device.gate) != gate:
                continue
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if levels.get(here) == passed and there not in levels:
                    levels[there] = passed
                    changed = True
    return levels


def gate_deck(params, header, vdd):
    """AC deck of one 1 um NMOS and one 1 um PMOS in the bias of the input devices at the spacer."""
    extra = " ".join(f"{name}={value}" for name, value in params)
    amplitude, frequency = balance.AMPLITUDE, balance.FREQUENCY
    return "\n".join([
        "* gate capacitance per um of the kit devices at the spacer",
        f'.include "{header}"',
        f"vvdd vdd 0 {vdd:g}",
        # NMOS off: gate and bulk at 0 V, drain at VDD, source at 0 V, each end on its own source
        f"vnd nd 0 {vdd:g}",
        "vns ns 0 0",
        "vnb nb 0 0",
        "vng ng 0 dc 0 ac 0",
        f"xn nd ng ns nb sg13_lv_nmos w=1u {extra}",
        # PMOS on: gate at 0 V, source, drain and bulk at VDD
        "vpg pg 0 dc 0 ac 0",
        f"xp vdd pg vdd vdd sg13_lv_pmos w=1u {extra}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"alter @vng[acmag] = {amplitude:g}",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let n_g = imag(i(vng))",
        "let n_d = imag(i(vnd))",
        "let n_s = imag(i(vns))",
        "let n_b = imag(i(vnb))",
        "print n_g n_d n_s n_b",
        "alter @vng[acmag] = 0",
        f"alter @vpg[acmag] = {amplitude:g}",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let p_g = imag(i(vpg))",
        "print p_g",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def gate_units(folder, params, vdd):
    """Gate capacitance per um in fF: PMOS on, and the NMOS off split into its ends and bulk."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "gate.sp"
    deck.write_text(gate_deck(params, HEADER.resolve(), vdd), encoding="utf-8")
    log = ngspice.run(deck, folder)
    read = ngspice.read_figures(log, ("n_g", "n_d", "n_s", "n_b", "p_g"), ngspice.NgspiceError)
    scale = 1e15 / (2 * math.pi * balance.FREQUENCY * balance.AMPLITUDE)
    units = {
        "pmos": -read["p_g"] * scale,
        "nmos": -read["n_g"] * scale,
        "end at VDD": read["n_d"] * scale,
        "end at 0": read["n_s"] * scale,
        "bulk": read["n_b"] * scale,
    }
    print("  per um: PMOS on {pmos:.4f} fF; NMOS off {nmos:.4f} fF = {end at VDD:.4f} to the end "
          "at VDD + {end at 0:.4f} to the end at 0 V + {bulk:.4f} to the bulk".format(**units))

    # The charge that the NMOS gate draws leaves through its three other terminals
    assert units["end at VDD"] + units["end at 0"] + units["bulk"] == pytest.approx(units["nmos"], rel=0.01)
    return units


def expected_input(net, devices, levels, units, text, cell, junctions, vdd):
    """Capacitance in fF of one input at the spacer, from the widths of the devices that it gates."""
    gate = 0.0
    drives = {}
    for device in devices:
        if device.gate != net:
            continue
        if device.model == "sg13_lv_pmos":
            ends = [levels.get(node) for node in (device.drain, device.source, device.bulk)]
            assert ends == [vdd] * 3, f"{device.name} is not on with its ends at VDD, a bias the trial lacks"
            gate += device.size * units["pmos"]
            continue
        assert levels.get(device.bulk) == 0.0, f"{device.name} has its bulk off VSS"
        gate += device.size * units["bulk"]
        for end in (device.drain, device.source):
            if levels.get(end) == vdd:
                gate += device.size * units["end at VDD"]
            elif levels.get(end) == 0.0:
                gate += device.size * units["end at 0"]
            else:
                drives[end] = drives.get(end, 0.0) + device.size * units["end at 0"]

    # A floating node takes the gate's charge through the capacitance in series with its own load:
    # its junctions, its wiring and the ends of the off devices that the other inputs gate.
    # The wiring from the node to this input counts as load, not as drive (2 aF on the drawn cells).
    floating = 0.0
    for node, drive in drives.items():
        summed = balance.net_capacitance(text, cell, node, junctions)
        load = (summed.wiring + summed.junction) * 1e15
        for device in devices:
            if device.gate == net:
                continue
            for end in (device.drain, device.source):
                if end == node:
                    assert device.model == "sg13_lv_nmos" and levels.get(device.gate) == 0.0, \
                        f"{device.name} on the floating node {node} is not an off NMOS"
                    load += device.size * units["end at 0"]
        floating += drive * load / (drive + load)
        print(f"  {net}: floating node {node}, {drive:.4f} fF of drive in series with {load:.4f} fF of load")

    summed = balance.net_capacitance(text, cell, net, junctions)
    assert summed.junction == 0, f"{net} reaches a drain or source, which the gate sum leaves out"
    return gate + floating + summed.wiring * 1e15, summed.wiring * 1e15


def input_failures(measured, expected, pairs):
    """The reasons why measured input capacitances disagree with the ones expected from the widths."""
    failures = []
    for net, value in measured.items():
        deviation = value / expected[net] - 1
        if abs(deviation) > INPUT_BAND:
            failures.append(f"{net} {100 * deviation:+.1f}% off")
    for true, false in pairs:
        difference = measured[true] - measured[false]
        wanted = expected[true] - expected[false]
        if abs(difference - wanted) > INPUT_DIFFERENCE:
            failures.append(f"{true} - {false} {difference:+.4f} fF, not {wanted:+.4f} fF")
        if abs(wanted) > 2 * INPUT_DIFFERENCE and math.copysign(1, difference) != math.copysign(1, wanted):
            failures.append(f"{true} - {false} has the wrong sign")
    return failures


# At the spacer each input pmos is on with source, drain and bulk at VDD, and each input nmos is off
# with its ends at VDD, at VSS or on the stack node between two off nmos (st of owddl_and2, sf of
# wddl_or2, near 49 mV), whose share of the gate charge reaches the input only through the series
# load of that node. The 1 um trial devices take the l and pre_layout of the cell's devices, because
# with the kit's default pre_layout=1 they read 27% (nmos) and 60% (pmos) more. With the first sizes
# of owddl_and2 the trial read 1.023 fF/um (pmos) and 0.972 fF/um (nmos), and the sum met the bench
# within 0.1% on every input of both cells and each T - F difference within 3 aF. Each input must lie
# within 1% of the sum and each difference within 10 aF, with the sign of the sum once it exceeds
# 20 aF, so half or twice the capacitance fails, and so does AT exchanged with AF at the first sizes.
INPUT_BAND, INPUT_DIFFERENCE = 0.01, 0.010


@pytest.mark.parametrize("cell", ["owddl_and2", "wddl_or2"])
def test_extracted_inputs_against_gate_widths(tmp_path, cell):
    print(f"AC figures of the inputs of the extracted {cell} against the gate capacitance of their widths")
    text, found = extracted_figures(tmp_path, cell)
    ports = balance.read_ports(text, cell)
    pairs = balance.input_pairs(ports)
    junctions = balance.kit_junctions(os.environ.get("PDK_ROOT"), "mos_tt")

    # The trial devices take the length and layout switch of the input devices
    vdd = 1.2
    assert balance.SPACER[cell] == 0, "the biases below hold for a spacer of 0 V"
    devices = read_devices(text, cell)
    inputs = [net for pair in pairs for net in pair]
    kinds = {device.params for device in devices if device.gate in inputs}
    assert len(kinds) == 1, f"the input devices differ in length or layout switch: {kinds}"
    params = kinds.pop()
    assert {device.model for device in devices} <= {"sg13_lv_nmos", "sg13_lv_pmos"}
    print("measuring the gate capacitance of one NMOS and one PMOS 1 um wide, "
          + " ".join(f"{name}={value}" for name, value in params))
    units = gate_units(tmp_path / "trial", params, vdd)

    # Compare each input
    levels = spacer_levels(devices, ports, vdd)
    floating = sorted({end for device in devices for end in (device.drain, device.source)} - set(levels))
    print(f"  nets that float at the spacer: {' '.join(floating) or 'none'}")
    measured, expected = {}, {}
    for net in inputs:
        expected[net], wiring = expected_input(net, devices, levels, units, text, cell, junctions, vdd)
        measured[net] = found[f"c_{net.lower()}_ff"]
        widths = ", ".join(f"{device.name} {device.size:g} um" for device in devices if device.gate == net)
        print(f"  {net}: AC {measured[net]:.4f} fF, from the widths {expected[net]:.4f} fF "
              f"({widths}; wiring {wiring:.4f}), {100 * (measured[net] / expected[net] - 1):+.2f}%")
    for true, false in pairs:
        print(f"  {true} - {false}: AC {measured[true] - measured[false]:+.4f} fF, "
              f"from the widths {expected[true] - expected[false]:+.4f} fF")
    assert input_failures(measured, expected, pairs) == []

    # Half, twice and exchanged rails must fail
    for label, scale in (("half", 0.5), ("twice", 2.0)):
        failures = input_failures({net: value * scale for net, value in measured.items()}, expected, pairs)
        print(f"  {label} the capacitance: {'; '.join(failures)}")
        assert len(failures) >= len(inputs)
    for true, false in pairs:
        wanted = expected[true] - expected[false]
        exchanged = dict(measured, **{true: measured[false], false: measured[true]})
        failures = input_failures(exchanged, expected, pairs)
        print(f"  {true} and {false} exchanged: {'; '.join(failures) or 'passes'}")
        if abs(wanted) > 2 * INPUT_DIFFERENCE:
            assert failures
        else:
            print(f"  ({true} and {false} are within {1000 * abs(wanted):.0f} aF, so the exchange is immaterial)")
