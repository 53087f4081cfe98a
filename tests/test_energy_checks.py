"""Cross-checks of the energy bench against hand calculations and other simulations"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from icduo.measure import balance, energy, ngspice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
NAND = "sg13g2_nand2_1"


def tt_corner():
    corner = ngspice.corners()[0]
    assert corner.name == "tt"
    return corner


def require_extracted():
    """Fail, not skip, when make extract has not written every cell of the deck"""
    missing = [cell for cell in energy.CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    assert not missing, f"no extracted netlist of {' '.join(missing)} in {EXTRACTED}: run make extract"


def name(vector):
    return f"{vector >> 1}{vector & 1}"


def cycles(before, after):
    """Measured cycles whose transition takes the input vector from before to after"""
    return [cycle for cycle in energy.MEASURED
            if before(energy.VECTORS[cycle - 1]) and after(energy.VECTORS[cycle])]


def energy_of(run, cycle, kind="supply"):
    return getattr(run, kind)[energy.MEASURED.index(cycle)]


def print_run(run):
    print(f"  {run.design} {run.load} at {run.vdd:g} V")
    for transition, own, drawn in zip(energy.transition_names(), run.supply, run.inputs):
        print(f"    {transition}: E_k {own:8.4f} fJ, Ein_k {drawn:8.4f} fJ")


@pytest.fixture(scope="module")
def single_rail(tmp_path_factory):
    """tt runs of both single-rail designs, by design name"""
    require_extracted()
    cases = [(design, "matched") for design in energy.SINGLE_RAIL]
    runs = energy.simulate(cases, EXTRACTED, tt_corner(), tmp_path_factory.mktemp("energy_sr"), jobs=2)
    return {run.design: run for run in runs}


# (a) The output of sr_nand2 rising on 11 -> 01 against (C0 + C_Y) VDD^2, with C_Y the
# extracted capacitors and the zero-bias drain junctions on Y. A falls and B stays
# high, so net1 stays discharged. The sum leaves out the gate overlap and channel
# charge of X1 and X3, which the falling A draws through VDD and Y, the second Cw3
# that A's fall moves across A-Y (0.26 fJ), and the short-circuit current of the
# 1 ns edge (0.74 fJ: a trial with a 50 ps edge gave 19.29 fJ). It counts Cw8 and the PMOS drain
# junctions, which sit on VDD and draw on the fall, not the rise (0.81 fF, 1.2 fJ).
# That leaves about 3.5 fJ of gate charge. At tt the bench reads 20% above the sum,
# so it must lie from 10% below to 40% above it: half the energy (-40%) or twice it
# (+141%) fails.
RISE_LOW, RISE_HIGH = -0.10, 0.40


def test_output_rise_against_hand(single_rail):
    run = single_rail["sr_nand2"]
    cycle = cycles(lambda vector: vector == 0b11, lambda vector: vector == 0b01)[0]
    text = (EXTRACTED / f"{NAND}.spice").read_text(encoding="utf-8")
    junctions = balance.kit_junctions(os.environ.get("PDK_ROOT"), tt_corner().section)
    c_y = balance.net_capacitance(text, NAND, "Y", junctions)
    expected = (energy.C0 + c_y.total) * run.vdd ** 2 * 1e15
    measured = energy_of(run, cycle)
    deviation = measured / expected - 1
    print(f"sr_nand2 cycle {cycle}, 11 -> 01, Y rises")
    print(f"  C_Y {c_y.total * 1e15:.3f} fF (wiring {c_y.wiring * 1e15:.3f}, "
          f"junction {c_y.junction * 1e15:.3f}), C0 {energy.C0 * 1e15:g} fF, VDD {run.vdd:g} V")
    print(f"  hand {expected:.3f} fJ, bench {measured:.3f} fJ, {100 * deviation:+.1f}%")
    assert RISE_LOW <= deviation <= RISE_HIGH


# (b) The NSDDL AND at matched load, the case whose NSD moved most with the step.
# At tt the largest shift of an E_k from 10 ps to 5 ps read 0.003 fJ.
MAXIMUM_SHIFT = 0.05


def test_step_halved(tmp_path):
    require_extracted()
    corner = tt_corner()

    # One simulate call per step, both at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {step: pool.submit(energy.simulate, [("nsddl", "matched")], EXTRACTED, corner,
                                     tmp_path / f"step_{step}ps", step=step, jobs=1)
                   for step in (energy.STEP, 5)}
        coarse, fine = (futures[step].result()[0] for step in (energy.STEP, 5))
    print(f"nsddl matched, E_k at {energy.STEP} ps and 5 ps maximum step")
    shifts = []
    for transition, first, second in zip(energy.transition_names(), coarse.supply, fine.supply):
        shifts.append(second - first)
        print(f"  {transition}: {first:8.4f} fJ, {second:8.4f} fJ, {second - first:+.4f} fJ")
    for kind, run in ((f"{energy.STEP} ps", coarse), ("5 ps", fine)):
        found = energy.figures(run.supply)
        print(f"  {kind}: Eav {found.eav:.4f} fJ, NSD {found.nsd_pct:.4f} %")
    print(f"  largest shift {max(shifts, key=abs):+.4f} fJ")
    assert all(abs(shift) <= MAXIMUM_SHIFT for shift in shifts)


# (c) 10% of the smallest E_k that makes the output rise
QUIET = 0.10
RISES = {
    "sr_and2": (lambda vector: vector != 0b11, lambda vector: vector == 0b11),
    "sr_nand2": (lambda vector: vector == 0b11, lambda vector: vector != 0b11),
}


@pytest.mark.parametrize("design", energy.SINGLE_RAIL)
def test_no_change_is_quiet(single_rail, design):
    run = single_rail[design]
    print_run(run)
    rising = {cycle: energy_of(run, cycle) for cycle in cycles(*RISES[design])}
    still = {cycle: energy_of(run, cycle) for cycle in energy.MEASURED
             if energy.VECTORS[cycle - 1] == energy.VECTORS[cycle]}
    assert len(rising) == 3 and len(still) == 4
    least = min(rising.values())
    print(f"  output rises: {', '.join(f'{value:.3f}' for value in rising.values())} fJ, "
          f"limit {QUIET * least:.3f} fJ")
    for cycle, value in still.items():
        print(f"  {name(energy.VECTORS[cycle])} stays: {value:.4f} fJ, {100 * value / least:.2f}%")
        assert value < QUIET * least


# (d) Ein_k of A's rise on 00 -> 10 against the charge that an AC run of the extracted
# nand2 gives A from 0 to VDD, with B = 0 and Y held high on C0. The AC runs at 1 kHz,
# where net1 follows A through X1 as it does in the bench. In a trial transient of the
# cell alone a 1 us ramp moved 2.287 fC and a 1 ns one 2.306 fC, so 1 ns is slow enough.
# At balance's 1 MHz, net1 cannot follow through the nearly off X1 and the charge read
# 2.519 fC, 9% high. At tt Ein_k reads
# 1% below Q VDD, so it must lie within 10% of it: half or twice the charge fails.
FREQUENCY = 1e3
LEVELS = 13
INPUT_LOW, INPUT_HIGH = -0.10, 0.10


def input_deck(netlist, header, vdd):
    ports, _ = balance.subckt_body(netlist.read_text(encoding="utf-8"), NAND)
    assert sorted(port.upper() for port in ports) == ["A", "B", "VDD", "VSS", "Y"]
    lines = [
        f"* {NAND} capacitance of input A with B = 0, {vdd:g} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {' '.join(port.lower() for port in ports)} {NAND}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        "vb b 0 0",
        f"va a 0 dc 0 ac {balance.AMPLITUDE:g}",
        f"cy y 0 {energy.C0:g}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    for index in range(LEVELS):
        lines += [f"alter @va[dc] = {vdd * index / (LEVELS - 1):.6g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let im_a_{index} = imag(i(va))",
                  f"print im_a_{index}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def test_input_charge_against_ac(single_rail, tmp_path):
    run = single_rail["sr_nand2"]
    corner = tt_corner()
    cycle = cycles(lambda vector: vector == 0b00, lambda vector: vector == 0b10)[0]
    netlist = EXTRACTED / f"{NAND}.spice"
    header = tmp_path / "corner.spice"
    header.write_text(ngspice.header(corner), encoding="utf-8")
    deck = tmp_path / "input.sp"
    deck.write_text(input_deck(netlist.resolve(), header.resolve(), corner.vdd), encoding="utf-8")
    log = ngspice.run(deck, tmp_path)
    names = [f"im_a_{index}" for index in range(LEVELS)]
    currents = ngspice.read_figures(log, names, ngspice.NgspiceError)

    # Integrate C dV from 0 to VDD with the trapezoid rule
    step = corner.vdd / (LEVELS - 1)
    values = [balance.capacitance(currents[entry], FREQUENCY) for entry in names]
    charge = step * (sum(values) - (values[0] + values[-1]) / 2)
    print(f"sr_nand2 cycle {cycle}, 00 -> 10, A rises alone")
    for index, value in enumerate(values):
        print(f"  C_A({corner.vdd * index / (LEVELS - 1):.2f} V) = {value * 1e15:.4f} fF")
    expected = charge * corner.vdd * 1e15
    measured = energy_of(run, cycle, "inputs")
    deviation = measured / expected - 1
    print(f"  Q {charge * 1e15:.4f} fC, Q VDD {expected:.4f} fJ, Ein_k {measured:.4f} fJ, "
          f"{100 * deviation:+.1f}%")
    assert INPUT_LOW <= deviation <= INPUT_HIGH
