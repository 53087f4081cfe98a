"""oWDDL size search tests"""

import json
import math
import re
from pathlib import Path

import pytest

from icduo.measure import balance, ngspice
from icduo.measure import owddl_search as search

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "owddl_search"
SCHEMATIC = CASES / "owddl_and2.spice"
RESULTS = CASES / "results.json"
UNITS = {"n": 1.23, "p": 1.64, "vdd": 1.2}
INNER = search.Point(*(levels[1] for levels in search.COARSE.values()))
EPSILON_0 = 8.8541878128e-12
LIMIT_PS = 146.0


def expect_error(function, *fragments, errors=search.SearchError):
    with pytest.raises(errors) as caught:
        function()
    message = str(caught.value)
    print(f"  {message}")
    for fragment in fragments:
        assert fragment in message
    return message


def schematic():
    return SCHEMATIC.read_text(encoding="utf-8")


def device_line(text, device):
    return next(line for line in text.splitlines() if line.upper().startswith(f"X{device} "))


def without_device(text, device):
    return "\n".join(line for line in text.splitlines() if not line.upper().startswith(f"X{device} ")) + "\n"


def halved(steps):
    return {name: (step / 2 if name == "inverter" else max(search.GRID, search.snap(step / 2)))
            for name, step in steps.items()}


def outcome(name, mismatch, nsd, error="", delay=140.0):
    return search.Result(name, {}, input_mismatch_pct=mismatch, nsd_pct=nsd, error=error,
                         delay_ps=delay, delay_limit_ps=LIMIT_PS)


# Width limits

@pytest.mark.parametrize("device, width, passes", [
    ("MNAT", 290, False), ("MNAT", 300, True), ("MNAT", 1000, True), ("MNAT", 1010, False),
    ("MNIF", 290, False), ("MNIF", 1010, False),
    ("MPAT", 290, False), ("MPAT", 300, True), ("MPAT", 1200, True), ("MPAT", 1210, False),
    ("MPBF", 290, False), ("MPBF", 1210, False),
    ("MNAF", 305, False), ("MPAF", 305, False),
])
def test_check_widths_limits(device, width, passes):
    widths = dict(search.FIRST, **{device: width})
    print(f"{device} ({search.TYPE[device]}mos) at {width} nm, expected to {'pass' if passes else 'fail'}")
    if passes:
        search.check_widths(widths)
    else:
        expect_error(lambda: search.check_widths(widths), device, str(width))


def test_check_widths_missing_device():
    print("first sizes without MPBF")
    widths = {device: width for device, width in search.FIRST.items() if device != "MPBF"}
    expect_error(lambda: search.check_widths(widths), "MPBF")


def test_widths_of_by_hand():
    point = search.Point(640, 840, 550, 0.85)
    print(f"{point} with MPAF 910 nm and MPBF 900 nm")
    widths = search.widths_of(point, {"MPAF": 910, "MPBF": 900})

    # Expected inverters: 0.85 x 740 = 629, 0.85 x 1120 = 952
    expected = {"MNAT": 640, "MNBT": 640, "MPAT": 840, "MPBT": 840, "MNAF": 550, "MNBF": 550,
                "MPAF": 910, "MPBF": 900, "MNIT": 630, "MNIF": 630, "MPIT": 950, "MPIF": 950}
    print(f"  {widths}")
    assert widths == expected


@pytest.mark.parametrize("point, balanced, device", [
    (search.Point(290, 840, 550, 0.85), {}, "MNAT"),
    (search.Point(1010, 840, 550, 0.85), {}, "MNAT"),
    (search.Point(640, 290, 550, 0.85), {}, "MPAT"),
    (search.Point(640, 1210, 550, 0.85), {}, "MPAT"),
    (search.Point(640, 840, 290, 0.85), {}, "MNAF"),
    (search.Point(640, 840, 1010, 0.85), {}, "MNAF"),
    (search.Point(640, 840, 550, 1.08), {}, "MPIT"),
    (search.Point(645, 840, 550, 0.85), {}, "MNAT"),
    (INNER, {"MPAF": 1210}, "MPAF"),
    (INNER, {"MPBF": 290}, "MPBF"),
])
def test_widths_of_past_limits(point, balanced, device):
    given = dict({"MPAF": 840, "MPBF": 840}, **balanced)
    print(f"{point} with {given}, expected to fail on {device}")
    expect_error(lambda: search.widths_of(point, given), device)


def test_widths_of_missing_device():
    print("inner point with MPAF only")
    expect_error(lambda: search.widths_of(INNER, {"MPAF": 840}), "MPBF")


# Schematic netlist

def test_sized_netlist_replaces_every_width():
    text = schematic()

    # Give every device its own width, so that a swap shows
    widths = {device: 310 + 60 * index for index, device in enumerate(search.DEVICES)}
    print(f"sizing the schematic copy to {widths}")
    sized = search.sized_netlist(text, widths)

    before, after = text.splitlines(), sized.splitlines()
    assert len(before) == len(after)
    assert sized.endswith("\n")
    for old, new in zip(before, after):
        words = old.split()
        name = words[0][1:].upper() if words else ""
        if name not in widths:
            assert new == old
            continue

        # Read the new width and put the old one back
        values = re.findall(r"\bw=(\S+)", new)
        assert len(values) == 1, new
        assert balance.spice_number(values[0]) == pytest.approx(widths[name] * 1e-9, rel=1e-9)
        assert new.replace(f"w={values[0]}", re.search(r"\bw=\S+", old).group(0)) == old
        print(f"  {name}: w={values[0]}")

    print("reading the widths back")
    assert search.schematic_widths(sized) == widths


def test_sized_netlist_missing_device():
    print("sizing a netlist without MNBF")
    text = without_device(schematic(), "MNBF")
    expect_error(lambda: search.sized_netlist(text, search.FIRST), "MNBF")


def test_sized_netlist_two_widths():
    print("sizing a netlist whose MPAT line has two w=")
    text = schematic()
    line = device_line(text, "MPAT")
    text = text.replace(line, line + " w=0.84u")
    expect_error(lambda: search.sized_netlist(text, search.FIRST), "MPAT")


def test_schematic_widths_first_sizes():
    print("reading the widths of the schematic copy")
    widths = search.schematic_widths(schematic())
    print(f"  {widths}")
    assert widths == search.FIRST


def test_schematic_widths_garbled():
    print("reading a schematic whose MNAT width is 0.6x4u")
    text = schematic()
    line = device_line(text, "MNAT")
    text = text.replace(line, line.replace("w=0.64u", "w=0.6x4u"))

    # The width reader of the balance bench raises its own error
    expect_error(lambda: search.schematic_widths(text), "0.6x4u",
                 errors=(search.SearchError, balance.BalanceError))


def test_schematic_widths_missing_device():
    print("reading a schematic without MPIF")
    expect_error(lambda: search.schematic_widths(without_device(schematic(), "MPIF")), "MPIF")


# Choice of the best candidate

def test_pick_lowest_nsd_both_orders():
    low, high = outcome("low", 0.5, 0.31), outcome("high", 0.4, 0.42)
    for order in ([low, high], [high, low]):
        print(f"NSD {[result.nsd_pct for result in order]}")
        assert search.pick(order).name == "low"


@pytest.mark.parametrize("mismatch, kept", [(3.01, False), (3.00, True)])
def test_pick_input_limit(mismatch, kept):
    balanced = outcome("balanced", 0.8, 0.50)
    edge = outcome("edge", mismatch, 0.10)
    for order in ([balanced, edge], [edge, balanced]):
        chosen = search.pick(order).name
        print(f"edge at {mismatch:.2f}% with the lowest NSD, order {[result.name for result in order]}: {chosen}")
        assert chosen == ("edge" if kept else "balanced")


def test_pick_skips_failed():
    balanced = outcome("balanced", 0.8, 0.50)
    failed = outcome("failed", 0.2, 0.10, error="icduo.cli failed")
    for order in ([balanced, failed], [failed, balanced]):
        print(f"failed candidate with the lowest NSD, order {[result.name for result in order]}")
        assert search.pick(order).name == "balanced"


@pytest.mark.parametrize("delay, kept", [(LIMIT_PS + 0.1, False), (LIMIT_PS, True)])
def test_pick_delay_limit(delay, kept):
    fast = outcome("fast", 0.8, 0.50, delay=120.0)
    edge = outcome("edge", 0.8, 0.10, delay=delay)
    for order in ([fast, edge], [edge, fast]):
        chosen = search.pick(order).name
        print(f"edge at {delay:.1f} ps against {LIMIT_PS:.1f} ps with the lowest NSD, "
              f"order {[result.name for result in order]}: {chosen}")
        assert chosen == ("edge" if kept else "fast")


@pytest.mark.parametrize("results", [
    [],
    [outcome("loose", 3.01, 0.10)],
    [outcome("failed", 0.5, 0.10, error="icduo.cli failed")],
    [outcome("unscored", 0.5, math.nan), outcome("loose", 4.0, 0.2)],
    [outcome("slow", 0.5, 0.10, delay=LIMIT_PS + 0.1), outcome("untimed", 0.5, 0.10, delay=math.nan)],
], ids=["none", "unbalanced", "failed", "no energy", "slow"])
def test_pick_nothing_scored(results):
    print(f"candidates {[result.name for result in results]}")
    expect_error(lambda: search.pick(results))


# Neighbourhood of the next stage

def inside_limits(points):
    for point in points:
        for name in ("nand_n", "nand_p", "nor_n"):
            kind = "p" if name == "nand_p" else "n"
            value = getattr(point, name)
            assert search.LEAST[kind] <= value <= search.MOST[kind], point
            assert value % search.GRID == 0, point
        search.widths_of(point, {"MPAF": 840, "MPBF": 840})


def test_neighbourhood_inner_point():
    steps = halved(search.coarse_steps())
    print(f"around {INNER} at {steps}")
    points = search.neighbourhood(INNER, steps)
    print(f"  {len(points)} points")
    assert len(points) == 81
    assert len(set(points)) == 81
    assert INNER in points

    # Check the three levels of each variable
    for name in ("nand_n", "nand_p", "nor_n", "inverter"):
        centre, step = getattr(INNER, name), steps[name]
        expected = [round(centre + sign * step, 4) for sign in (-1, 0, 1)]
        found = sorted({getattr(point, name) for point in points})
        print(f"  {name} {found}")
        assert found == pytest.approx(expected)
    inside_limits(points)


def test_neighbourhood_clamped():
    steps = halved(search.coarse_steps())
    widest = search.Point(search.MOST["n"], search.MOST["p"], search.MOST["n"], INNER.inverter)
    least = round(search.LEAST["n"] / search.INVERTER["n"], 4)
    narrowest = search.Point(search.LEAST["n"], search.LEAST["p"], search.LEAST["n"], least)
    for point, sign in ((widest, -1), (narrowest, 1)):
        print(f"around {point} at {steps}")
        points = search.neighbourhood(point, steps)
        print(f"  {len(points)} points")
        for name in ("nand_n", "nand_p", "nor_n"):
            found = sorted({getattr(each, name) for each in points})
            assert found == sorted([getattr(point, name), getattr(point, name) + sign * steps[name]]), name
        inverters = sorted({each.inverter for each in points})
        if point is narrowest:
            assert inverters == pytest.approx([least, least + steps["inverter"]])
        assert len(points) == 8 * len(inverters)
        inside_limits(points)


def test_neighbourhood_inverter_clamped():
    # Follow the search from the top coarse inverter level through the default stages
    point = search.Point(640, 840, 550, max(search.COARSE["inverter"]))
    steps = search.coarse_steps()
    for stage in range(2, search.STAGES + 1):
        steps = halved(steps)
        points = search.neighbourhood(point, steps)
        print(f"stage {stage} around {point}, inverter levels {sorted({each.inverter for each in points})}")
        inside_limits(points)
        top = search.Point(point.nand_n, point.nand_p, point.nor_n, max(each.inverter for each in points))
        point = search.point_of(search.Result(top.key(), search.widths_of(top, {"MPAF": 840, "MPBF": 840}),
                                              point=vars(top)))


def test_neighbourhood_deterministic():
    steps = halved(search.coarse_steps())
    print("same point and steps twice")
    assert search.neighbourhood(INNER, steps) == search.neighbourhood(INNER, dict(steps))


def test_point_of_round_trip():
    for point in search.coarse_points():
        widths = search.widths_of(point, {"MPAF": 840, "MPBF": 840})
        again = search.point_of(search.Result(point.key(), widths, point=vars(point)))
        print(f"{point} back as {again}")
        assert search.widths_of(again, {"MPAF": 840, "MPBF": 840}) == widths


# First guess of the NOR2 pmos

@pytest.mark.parametrize("point, width", [
    (search.Point(640, 840, 550, 0.85), 910),
    (search.Point(400, 500, 750, 0.85), 300),
    (search.Point(1000, 1200, 300, 0.85), 1200),
], ids=["inner", "narrowest", "widest"])
def test_first_guess_by_hand(point, width):
    # Expected at a ratio of 0.75: 840 + 90 x 0.75 = 907.5, 500 - 350 x 0.75 = 237.5,
    # 1200 + 700 x 0.75 = 1725
    guess = search.first_guess(point, 0.75)
    print(f"{point} at ratio 0.75: {guess}")
    assert guess == {"A": width, "B": width}


# Unit gate capacitance

RAMP_V = 5e-3
RAMP_S = 10e-9
# Drain, gate, source and bulk at the spacer: the pmos on, the nmos off with its drain at VDD
BIAS = {"p": ["vdd", "g", "vdd", "vdd"], "n": ["vdd", "g", "0", "0"]}
MODELS = {"p": "sg13_lv_pmos", "n": "sg13_lv_nmos"}


def unit_run(corner, folder, kind):
    """The AC figure of the search and the device line of its deck, checked for its bias"""
    small_signal = search.unit_capacitance(corner, folder, kind)
    deck = (folder / f"unit_{kind}.sp").read_text(encoding="utf-8")
    line = next(line for line in deck.splitlines() if line.lower().startswith("x"))
    words = line.split()
    print(f"  AC deck: {line}")
    assert words[1:5] == BIAS[kind]
    assert words[5] == MODELS[kind]
    parameters = dict(word.split("=", 1) for word in words[6:])
    assert balance.spice_number(parameters["w"]) == pytest.approx(1e-6)
    assert balance.spice_number(parameters["l"]) == pytest.approx(0.13e-6)
    return small_signal, line, parameters


def ramp_capacitance(corner, folder, device):
    """Gate capacitance in fF from the charge of a slow ramp across the spacer level"""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(ngspice.header(corner), encoding="utf-8")

    # Hold, ramp by RAMP_V around 0 V, hold
    # The gate leaks a few pA, so the mean charge of the two holds is taken off the ramp's.
    half = RAMP_V / 2
    deck = folder / "ramp.sp"
    deck.write_text("\n".join([
        f"* gate charge of a 1 um device at the spacer over a {RAMP_V * 1e3:g} mV ramp",
        f'.include "{header.resolve()}"',
        device,
        f"vvdd vdd 0 {corner.vdd}",
        f"vg g 0 pwl(0 {-half:g} {RAMP_S:g} {-half:g} {2 * RAMP_S:g} {half:g} {3 * RAMP_S:g} {half:g})",
        ".control", "set num_threads=1", "set numdgt=10",
        f"tran {RAMP_S / 200:g} {3 * RAMP_S:g}",
        f"meas tran q_before integ i(vg) from=0 to={RAMP_S:g}",
        f"meas tran q_ramp integ i(vg) from={RAMP_S:g} to={2 * RAMP_S:g}",
        f"meas tran q_after integ i(vg) from={2 * RAMP_S:g} to={3 * RAMP_S:g}",
        "let q_leak = (q_before + q_after) / 2",
        f"let c_gate = -(q_ramp - q_leak) / {RAMP_V:g}",
        "print c_gate q_leak", "quit", ".endc", ".end"]) + "\n", encoding="utf-8")
    log = ngspice.run(deck, folder)
    figures = ngspice.read_figures(log, ("c_gate", "q_leak"), ngspice.NgspiceError)
    print(f"  leakage charge of one hold {figures['q_leak']:.3g} C, "
          f"{abs(figures['q_leak'] / (figures['c_gate'] * RAMP_V)) * 100:.2f}% of the ramp's")
    return figures["c_gate"] * 1e15


@pytest.mark.parametrize("kind", ["p", "n"])
def test_unit_capacitance_against_ramp(tmp_path, kind):
    corner = search.corner_named("tt")
    print(f"{kind}mos at {corner.name}, AC at {balance.FREQUENCY:g} Hz")
    small_signal, device, _ = unit_run(corner, tmp_path / "ac", kind)
    print(f"  AC {small_signal:.4f} fF/um")
    print(f"{kind}mos, transient ramp of {RAMP_V * 1e3:g} mV in {RAMP_S * 1e9:g} ns")
    charge = ramp_capacitance(corner, tmp_path / "ramp", device)
    print(f"  ramp {charge:.4f} fF/um, AC {100 * (small_signal / charge - 1):+.3f}% from it")
    assert small_signal == pytest.approx(charge, rel=0.01)


def card_values(model, names, instance):
    """Values of a kit model card at mos_tt, its expressions worked out for one instance"""
    models = ngspice.pdk_root() / ngspice.KIT / "libs.tech" / "ngspice" / "models"
    cards = (models / "sg13g2_moslv_parm.lib").read_text(encoding="utf-8")
    corners = (models / "cornerMOSlv.lib").read_text(encoding="utf-8")
    block = re.search(r"^\s*\.lib\s+mos_tt\s*$(.*?)^\s*\.endl", corners, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert block, "cornerMOSlv.lib has no mos_tt"
    known = {name.lower(): float(value) for name, value in
             re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", block.group(1), re.MULTILINE)}
    known.update(instance)
    card = balance.model_card(cards, model)

    # Work out the card's expressions, which use only numbers, corner factors and instance values
    values = {}
    for name in names:
        expression = card[name]
        assert re.fullmatch(r"[\w.+\-*/() ]+", expression), expression
        values[name] = float(eval(expression, {"__builtins__": {}}, known))
    return values


def test_unit_capacitance_pmos_by_hand(tmp_path):
    corner = search.corner_named("tt")
    print("pmos at tt, AC figure of the search")
    small_signal, _, parameters = unit_run(corner, tmp_path, "p")
    layout = float(parameters.get("pre_layout", 1))
    names = ("toxo", "epsroxo", "lvaro", "lvarl", "lap", "wot", "dlq", "dwq", "lov", "toxovo", "cfrw")
    card = card_values("sg13g2_lv_pmos_psp", names, {"pre_layout": layout, "ng": 1})
    print(f"  card at pre_layout={layout:g}: " + ", ".join(f"{name} {value:.4g}" for name, value in card.items()))
    assert card["toxo"] == pytest.approx(1.97e-9, rel=0.01)

    # Add channel, both overlaps and both outer fringes at W = 1 um, L = 0.13 um, with the PSP length
    # and width offsets of the card
    # Each part is taken at its full oxide capacitance, so the sum is an upper estimate. Poly depletion,
    # the depth of the inversion charge and the doping of the overlaps take some of it away, so the AC
    # figure is asked to lie between 0.7 and 1.0 of the sum.
    width, length = 1e-6, 0.13e-6
    length_cv = length + card["lvaro"] * (1 + card["lvarl"] * 1e-6 / length) - 2 * card["lap"] + card["dlq"]
    width_cv = width - 2 * card["wot"] + card["dwq"]
    channel = card["epsroxo"] * EPSILON_0 / card["toxo"] * width_cv * length_cv
    overlaps = 2 * card["epsroxo"] * EPSILON_0 / card["toxovo"] * width_cv * card["lov"]
    fringes = 2 * card["cfrw"] * width / 1e-6
    total = (channel + overlaps + fringes) * 1e15
    print(f"  channel {channel * 1e15:.3f} fF on {length_cv * 1e9:.1f} nm, overlaps {overlaps * 1e15:.3f} fF, "
          f"fringes {fringes * 1e15:.3f} fF, sum {total:.3f} fF")
    print(f"  AC {small_signal:.4f} fF, {small_signal / total:.3f} of the sum")
    assert 0.7 <= small_signal / total <= 1.0


# Build of one candidate

def garbled_source():
    lines = schematic().splitlines()

    # Put a line that the synthesiser cannot read inside the subcircuit
    index = lines.index(device_line(schematic(), "MNAT"))
    lines.insert(index, "this line is not spice")
    return "\n".join(lines) + "\n"


def test_build_of_garbled_netlist(tmp_path):
    print("building a netlist with a line that is not SPICE")
    log_path = tmp_path / "build.log"
    with open(log_path, "w", encoding="utf-8") as log:
        message = expect_error(lambda: search.build_and_extract(tmp_path / "root", garbled_source(), log),
                               "the build failed", "not spice")
    assert "extraction" not in message

    # Check that the extraction never ran
    text = log_path.read_text(encoding="utf-8")
    assert "icduo.cli build owddl_and2" in text
    assert "signoff extract" not in text
    assert not (tmp_path / "root" / "build" / "extracted").exists()


@pytest.mark.parametrize("case, source, fragment", [
    ("garbled line", garbled_source, "the build failed"),
    ("missing device", lambda: without_device(schematic(), "MNBF"), "MNBF"),
], ids=["garbled line", "missing device"])
def test_evaluate_records_error(tmp_path, case, source, fragment):
    header = tmp_path / "corner.spice"
    header.write_text(ngspice.header(search.corner_named("tt")), encoding="utf-8")
    print(f"evaluating a candidate from a netlist with a {case}")
    result = search.evaluate("broken", INNER, {"A": 840, "B": 840}, source(), tmp_path / "candidate",
                             UNITS, header)
    print(f"  error: {result.error}")
    assert fragment in result.error
    assert not result.balanced
    assert not result.scored
    assert math.isnan(result.nsd_pct)
    assert (tmp_path / "candidate" / "search.log").is_file()
    expect_error(lambda: search.pick([result]))


# Report

def run_main(*arguments):
    code = search.main(["--report-only", *map(str, arguments)])
    print(f"  exit {code}")
    return code


def test_report_from_results(tmp_path):
    report = tmp_path / "owddl_sizing.md"
    print(f"writing the report of {RESULTS.name}")
    code = run_main("--dir", CASES, "--report", report)
    assert code == 0
    text = report.read_text(encoding="utf-8")
    data = json.loads(RESULTS.read_text(encoding="utf-8"))
    best = next(result for result in data["results"] if result["name"] == data["best"])
    lines = text.splitlines()

    # Find the chosen candidate in the text and its widths in the device table
    assert any(best["name"] in line for line in lines if not line.startswith("|"))
    header = next(line for line in lines if line.startswith("| Device |")).split("|")
    column = next(index for index, cell in enumerate(header) if "Chosen" in cell)
    for device, width in best["widths"].items():
        row = next(line for line in lines if line.startswith(f"| {device} |"))
        print(f"  {row}")
        assert float(row.split("|")[column]) == pytest.approx(width / 1000), row

    # Find every candidate in a table row
    rows = [line for line in lines if line.startswith("|")]
    for result in data["results"]:
        assert any(f"| {result['name']} |" in row for row in rows), result["name"]
    errored = next(result for result in data["results"] if result["error"])
    assert any(errored["name"] in row and errored["error"] in row for row in rows)


def test_report_missing_results(tmp_path, capsys):
    report = tmp_path / "owddl_sizing.md"
    code = run_main("--dir", tmp_path / "empty", "--report", report)
    error = capsys.readouterr().err
    print(f"missing results.json: exit {code}, {error.strip()}")
    assert code != 0
    assert "results.json" in error
    assert not report.exists()


def test_report_garbled_results(tmp_path, capsys):
    text = RESULTS.read_text(encoding="utf-8")
    (tmp_path / "results.json").write_text(text[:len(text) // 2], encoding="utf-8")
    report = tmp_path / "owddl_sizing.md"
    code = run_main("--dir", tmp_path, "--report", report)
    error = capsys.readouterr().err
    print(f"truncated results.json: exit {code}, {error.strip()}")
    assert code != 0
    assert error.strip()
    assert not report.exists()


def test_report_best_not_in_results(tmp_path, capsys):
    data = json.loads(RESULTS.read_text(encoding="utf-8"))
    data["best"] = "n999_p999_f999_i99"
    (tmp_path / "results.json").write_text(json.dumps(data), encoding="utf-8")
    report = tmp_path / "owddl_sizing.md"
    print("results.json whose best is not a candidate")
    code = run_main("--dir", tmp_path, "--report", report)
    error = capsys.readouterr().err
    assert code != 0
    assert error.strip()
