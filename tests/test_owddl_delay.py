"""oWDDL delay tests"""

import bisect
import math
import re
from pathlib import Path

import pytest

from icduo.measure import balance, ngspice
from icduo.measure import owddl_search as search

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "owddl_delay"
LIBERTY = ROOT / "tests" / "fixtures" / "sg13g2_stdcell_typ_1p20V_25C_and2_or2.lib"
LIBERTY_SOURCE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELLS = ("sg13g2_and2_1", "sg13g2_or2_1")
VDD = 1.2

# Delays of the PDK pair at tt, in the order of delay_names
KIT_DELAYS = {"delay_rise_11": 114.914, "delay_fall_11": 75.4286, "delay_rise_01": 95.9585,
              "delay_fall_01": 127.47, "delay_rise_10": 92.2997, "delay_fall_10": 123.547,
              "delay_rise_00": 78.7953, "delay_fall_00": 134.222}
LIMIT_PS = max(KIT_DELAYS.values())


def expect_error(function, *fragments):
    with pytest.raises(search.SearchError) as caught:
        function()
    message = str(caught.value)
    print(f"  {message}")
    for fragment in fragments:
        assert fragment in message
    return message


def extracted(cell):
    path = search.EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"no extracted netlist {path}, run make extract"
    return path


def write_header(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "corner.spice"
    path.write_text(ngspice.header(search.corner_named("tt")), encoding="utf-8")
    return path


# Slowest delay and the filter

def fake_candidate(monkeypatch, figures):
    """Stand in for the build, balance and delay runs of evaluate, which then gets the given delays"""
    monkeypatch.setattr(search, "sized_netlist", lambda text, widths: text)
    monkeypatch.setattr(search, "build_and_extract", lambda folder, text, log: Path(folder) / "cell.spice")
    monkeypatch.setattr(search, "layout_width", lambda root: 5.0)
    capacitances = {f"c_{net}_ff": 1.0 for net in ("at", "af", "bt", "bf")}
    monkeypatch.setattr(balance, "run", lambda *arguments: dict(capacitances, input_mismatch_pct=1.0,
                                                                mismatch_pct=0.5))
    monkeypatch.setattr(search, "delays", lambda *arguments: dict(figures))


@pytest.mark.parametrize("limit, fast", [(135.0, True), (134.9, False)], ids=["at limit", "past limit"])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_slowest_delay(tmp_path, monkeypatch, order, limit, fast):
    values = [100.0 + 5 * index for index in range(8)]
    if order == "falling":
        values.reverse()
    figures = dict(zip(search.delay_names(), values))
    fake_candidate(monkeypatch, figures)
    print(f"delays {values} against a limit of {limit} ps")

    point = search.Point(640, 840, 550, 1.0)
    units = {"n": 1.23, "p": 1.64, "vdd": VDD, "delay_ps": limit}
    result = search.evaluate("hand", point, {"A": 840, "B": 840}, "", tmp_path, units, tmp_path / "corner.spice",
                             with_energy=False)
    print(f"  slowest {result.delay_ps} ps, limit {result.delay_limit_ps} ps, fast {result.fast}")
    assert not result.error
    assert result.delays_ps == figures
    assert result.delay_ps == 135.0
    assert result.delay_limit_ps == limit
    assert result.fast is fast


def hand_result(name, nsd, delay):
    return search.Result(name, {}, input_mismatch_pct=1.0, nsd_pct=nsd, delay_ps=delay, delay_limit_ps=LIMIT_PS)


@pytest.mark.parametrize("delay, kept", [(LIMIT_PS, True), (LIMIT_PS + 0.1, False)], ids=["at limit", "past limit"])
def test_pick_delay_filter(delay, kept):
    edge = hand_result("edge", 0.10, delay)
    other = hand_result("other", 0.20, 90.0)
    for order in ([edge, other], [other, edge]):
        chosen = search.pick(order).name
        print(f"edge at {delay:.1f} ps against {LIMIT_PS:.1f} ps with the lowest NSD, "
              f"order {[result.name for result in order]}: {chosen}")
        assert edge.fast is kept
        assert chosen == ("edge" if kept else "other")


def test_pick_all_slow():
    print(f"every candidate past {LIMIT_PS} ps")
    expect_error(lambda: search.pick([hand_result("slow", 0.10, LIMIT_PS + 0.1),
                                      hand_result("untimed", 0.05, math.nan)]), "as fast as the PDK pair")


# Log parsing

GOOD_LOG = ("Circuit: * owddl_and2 output delays at 10 ff with 100 ps input edges\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 3658\n"
            + "".join(f"{name} = {value}\n" for name, value in KIT_DELAYS.items())
            + "ngspice-45 done\n")


def fake_delays(tmp_path):
    return search.delays(search.CELL, tmp_path / "corner.spice", [tmp_path / "owddl_and2.spice"], VDD,
                         tmp_path / "run")


def test_log_good(tmp_path, fake_ngspice):
    print("a log with the eight delays")
    fake_ngspice(GOOD_LOG)
    assert fake_delays(tmp_path) == KIT_DELAYS


def replaced(name, value):
    return GOOD_LOG.replace(f"{name} = {KIT_DELAYS[name]}\n", f"{name} = {value}\n")


@pytest.mark.parametrize("log, fragments", [
    (GOOD_LOG.replace("delay_fall_01 = 127.47\n", ""), ("no figure delay_fall_01",)),
    (replaced("delay_rise_10", "92.2#997"), ("delay_rise_10", "not a number")),
    (replaced("delay_rise_11", ""), ("delay_rise_11", "not a number")),
    (GOOD_LOG + "delay_rise_11 = 114.914\n", ("delay_rise_11", "twice")),
    (replaced("delay_fall_00", "nan"), ("delay_fall_00", "not finite")),
    (replaced("delay_fall_00", "-12.5"), ("delay_fall_00", "outside its slot")),
    (replaced("delay_rise_00", "-0.1"), ("delay_rise_00", "outside its slot")),
    (replaced("delay_rise_00", "0"), ("delay_rise_00", "outside its slot")),
    (replaced("delay_fall_11", "2000"), ("delay_fall_11", "outside its slot")),
    (replaced("delay_fall_11", "2000.1"), ("delay_fall_11", "outside its slot")),
    (replaced("delay_rise_01", "4061.3"), ("delay_rise_01", "outside its slot")),
], ids=["missing", "garbled", "empty", "twice", "nan", "negative", "just below zero", "zero", "slot",
        "just past slot", "next vector"])
def test_log_bad(tmp_path, fake_ngspice, log, fragments):
    print(f"a bad log must fail, expecting {fragments}")
    fake_ngspice(log)
    expect_error(lambda: fake_delays(tmp_path), *fragments)


@pytest.mark.parametrize("name, value", [("delay_rise_00", 0.1), ("delay_fall_11", 1999.9)])
def test_log_just_inside(tmp_path, fake_ngspice, name, value):
    print(f"{name} = {value} lies inside its slot")
    fake_ngspice(replaced(name, value))
    assert fake_delays(tmp_path)[name] == value


# Deck

PWL = re.compile(r"^v(\w+) (\w+) 0 pwl\((.*)\)$", re.MULTILINE)
MEASURE = re.compile(r"^meas tran m_(\w+) trig at=(\S+)p targ v\((\w+)\) val=(\S+) (rise|fall)=1 td=(\S+)p$",
                     re.MULTILINE)


def picoseconds(text):
    return float(text[:-1]) if text.endswith("p") else float(text) * 1e12


def pwl_points(text):
    words = text.split()
    return [(picoseconds(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]


def pwl_value(points, time):
    times = [point[0] for point in points]
    if time <= times[0]:
        return points[0][1]
    if time >= times[-1]:
        return points[-1][1]
    index = bisect.bisect_right(times, time) - 1
    (start, low), (end, high) = points[index], points[index + 1]
    return low + (high - low) * (time - start) / (end - start)


def rail_level(rail, vector):
    """Logic level of a rail in a data slot, A being the first digit of the vector"""
    bit = int(vector[0 if rail[0] == "a" else 1])
    return bit if rail.endswith("t") else 1 - bit


def test_deck_rails():
    deck = search.delay_deck(search.CELL, Path("corner.spice"), [Path("owddl_and2.spice")], VDD)
    rails = {name: pwl_points(points) for name, net, points in PWL.findall(deck) if name == net}
    print(f"rails {sorted(rails)}")
    assert sorted(rails) == ["af", "at", "bf", "bt"]
    assert "xdut at af bt bf yt yf vdd vss owddl_and2" in deck.splitlines()
    slot, edge = search.DELAY_SLOT, search.DELAY_EDGE

    for rail, points in rails.items():
        times = [time for time, _ in points]
        assert times == sorted(times)

        # Check the level of every slot
        for number in range(2 * len(search.VECTORS) + 1):
            start = number * slot
            vector = search.VECTORS[number // 2] if number % 2 else None
            level = rail_level(rail, vector) * VDD if vector else 0.0
            for time in (start + edge, start + slot / 2, start + slot):
                assert pwl_value(points, time) == pytest.approx(level, abs=1e-9), (rail, vector, time)
            if vector and level:
                assert pwl_value(points, start + edge / 2) == pytest.approx(VDD / 2)
                assert pwl_value(points, start + slot + edge / 2) == pytest.approx(VDD / 2)

        # Count the rising edges
        rises = sum(1 for (_, low), (_, high) in zip(points, points[1:]) if low < VDD / 2 < high)
        expected = sum(rail_level(rail, vector) for vector in search.VECTORS)
        high = [vector for vector in search.VECTORS if rail_level(rail, vector)]
        print(f"  {rail}: {rises} rises, high in {high}")
        assert rises == expected


def test_deck_measures():
    deck = search.delay_deck("scwddl_and2", Path("corner.spice"), [Path("and2.spice"), Path("or2.spice")], VDD)
    lines = deck.splitlines()
    assert "xtrue yt at bt vdd vss sg13g2_and2_1" in lines
    assert "xfalse yf af bf vdd vss sg13g2_or2_1" in lines
    rails = {name: pwl_points(points) for name, net, points in PWL.findall(deck)}
    measures = {name: rest for name, *rest in MEASURE.findall(deck)}
    names = search.delay_names()
    assert sorted(measures) == sorted(names)
    assert len(set(names)) == 2 * len(search.VECTORS)
    slot, edge = search.DELAY_SLOT, search.DELAY_EDGE

    for number, vector in enumerate(search.VECTORS):
        start = (2 * number + 1) * slot
        for sense, moment in (("rise", start), ("fall", start + slot)):
            name = f"delay_{sense}_{vector}"
            trigger, output, value, targeted, delay = measures[name]
            print(f"  {name}: trig {trigger} ps, v({output}) {targeted} at {value} V after {delay} ps")
            assert output == ("yt" if vector == "11" else "yf")
            assert targeted == sense
            assert float(value) == pytest.approx(VDD / 2)
            assert float(delay) == moment
            assert float(trigger) == moment + edge / 2
            assert f"echo {name} = $&{name}" in lines

            # Check the trigger against the switching rails
            switching = [rail for rail in rails if rail_level(rail, vector)]
            for rail in switching:
                assert pwl_value(rails[rail], float(trigger)) == pytest.approx(VDD / 2)


# Cross-check against the PDK's Liberty

TOKEN = re.compile(r'"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]')


def liberty_group(tokens, position=0):
    """One group's attributes and subgroups from its tokens, up to its closing brace"""
    group = {"attributes": {}, "groups": []}
    while position < len(tokens) and tokens[position] != "}":
        name, mark = tokens[position], tokens[position + 1]
        if mark == ":":
            group["attributes"][name] = tokens[position + 2].strip('"')
            assert tokens[position + 3] == ";", f"{name} is not one value"
            position += 4
            continue
        assert mark == "(", f"no ( after {name}"
        end = tokens.index(")", position)
        arguments = [token.strip('"') for token in tokens[position + 2:end] if token != ","]
        if tokens[end + 1] == "{":
            child, position = liberty_group(tokens, end + 2)
            child.update(name=name, arguments=arguments)
            group["groups"].append(child)
            position += 1
        else:
            group["attributes"][name] = arguments
            position = end + 2
    return group, position


def read_liberty(path):
    text = Path(path).read_text(encoding="utf-8")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    top, _ = liberty_group(TOKEN.findall(text))
    libraries = [group for group in top["groups"] if group["name"] == "library"]
    assert len(libraries) == 1
    return libraries[0]


def subgroups(group, name, argument=None):
    return [child for child in group["groups"]
            if child["name"] == name and (argument is None or child["arguments"][:1] == [argument])]


def only(groups, what):
    assert len(groups) == 1, f"{len(groups)} groups {what}"
    return groups[0]


def numbers(text):
    return [float(word) for word in text.split(",")]


def bilinear(index_1, index_2, rows, first, second):
    assert index_1[0] <= first <= index_1[-1] and index_2[0] <= second <= index_2[-1]
    row = min(bisect.bisect_right(index_1, first), len(index_1) - 1) - 1
    column = min(bisect.bisect_right(index_2, second), len(index_2) - 1) - 1
    across = (second - index_2[column]) / (index_2[column + 1] - index_2[column])
    low = rows[row][column] + across * (rows[row][column + 1] - rows[row][column])
    high = rows[row + 1][column] + across * (rows[row + 1][column + 1] - rows[row + 1][column])
    return low + (high - low) * (first - index_1[row]) / (index_1[row + 1] - index_1[row])


def liberty_delays(path):
    """cell_rise and cell_fall in ps of pin X of both PDK cells at the deck's input edge and load"""
    library = read_liberty(path)
    attributes = library["attributes"]

    # Read units and thresholds
    amount, unit = re.fullmatch(r"(\d+(?:\.\d+)?)(ps|ns)", attributes["time_unit"]).groups()
    time_ps = float(amount) * {"ps": 1, "ns": 1000}[unit]
    amount, unit = attributes["capacitive_load_unit"]
    load_ff = float(amount) * {"ff": 1, "pf": 1000}[unit.lower()]
    for edge in ("rise", "fall"):
        for kind in ("input", "output"):
            assert float(attributes[f"{kind}_threshold_pct_{edge}"]) == 50
    derate = float(attributes["slew_derate_from_library"])

    # Convert the 0 to 100% ramp into the library's transition, per input edge
    transition = {}
    for edge in ("rise", "fall"):
        span = (float(attributes[f"slew_upper_threshold_pct_{edge}"])
                - float(attributes[f"slew_lower_threshold_pct_{edge}"])) / 100
        transition[edge] = span * search.DELAY_EDGE / derate / time_ps
    load = search.DELAY_LOAD / load_ff
    print(f"  Liberty point: transition {transition} of {time_ps:g} ps, load {load} of {load_ff:g} fF")

    found = {}
    for cell in KIT_CELLS:
        pin = only(subgroups(only(subgroups(library, "cell", cell), cell), "pin", "X"), f"pin X of {cell}")
        for timing in subgroups(pin, "timing"):
            related = timing["attributes"]["related_pin"]
            assert timing["attributes"]["timing_sense"] == "positive_unate"
            for edge in ("rise", "fall"):
                table = only(subgroups(timing, f"cell_{edge}"), f"cell_{edge} of {cell} {related}")
                template = only(subgroups(library, "lu_table_template", table["arguments"][0]), "template")
                assert template["attributes"]["variable_1"] == "input_net_transition"
                assert template["attributes"]["variable_2"] == "total_output_net_capacitance"
                rows = [numbers(row) for row in table["attributes"]["values"]]
                value = bilinear(numbers(table["attributes"]["index_1"][0]),
                                 numbers(table["attributes"]["index_2"][0]), rows, transition[edge], load)
                found[(cell, related, edge)] = value * time_ps
    return found


# Liberty arcs of each vector, by the rails that switch (AT and BT on the AND2, AF and BF on the OR2)
ARCS = {"11": ("sg13g2_and2_1", ("A", "B")), "01": ("sg13g2_or2_1", ("A",)),
        "10": ("sg13g2_or2_1", ("B",)), "00": ("sg13g2_or2_1", ("A", "B"))}

# In 11 and 00 both inputs switch at once. The output edge driven through the two parallel
# devices (X fall of the AND2, X rise of the OR2) then reads 19 to 22% below the faster
# Liberty arc, while the edge through the series stack stays near the one-input arcs.
PARALLEL = {("fall", "11"), ("rise", "00")}

# The deck read 4 to 7% below Liberty on the one-input arcs and between the A and B arcs on
# the series edges, so those must lie within 10% of Liberty. The parallel edges must lie from
# 40% below the faster arc up to it, since twice the drive can at most halve the delay.
# Running the deck at the Liberty's 25 C instead of 27 C moved every delay by less than 0.1 ps.
SERIES_BAND = (0.90, 1.10)
PARALLEL_BAND = (0.60, 1.00)


def band(liberty, edge, vector):
    cell, pins = ARCS[vector]
    values = [liberty[(cell, pin, edge)] for pin in pins]
    if (edge, vector) in PARALLEL:
        return PARALLEL_BAND[0] * min(values), PARALLEL_BAND[1] * min(values)
    return SERIES_BAND[0] * min(values), SERIES_BAND[1] * max(values)


def outside(liberty, figures):
    misses = []
    for vector in search.VECTORS:
        for edge in ("rise", "fall"):
            low, high = band(liberty, edge, vector)
            if not low <= figures[f"delay_{edge}_{vector}"] <= high:
                misses.append(f"delay_{edge}_{vector}")
    return misses


@pytest.fixture(scope="module")
def kit_delays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    netlists = [extracted(cell) for cell in KIT_CELLS]
    return search.delays("scwddl_and2", write_header(folder), netlists, VDD, folder / "delay")


def test_liberty_excerpt_matches_pdk():
    source = ngspice.pdk_root() / LIBERTY_SOURCE
    print(f"excerpt {LIBERTY.name} against {source}")
    assert source.is_file(), f"no {source}"
    assert LIBERTY_SOURCE in LIBERTY.read_text(encoding="utf-8").splitlines()[0]

    # Find every excerpt line in the same order in the PDK file
    lines = iter(source.read_text(encoding="utf-8").splitlines())
    excerpt = LIBERTY.read_text(encoding="utf-8").splitlines()[2:]
    for line in excerpt:
        assert any(line == other for other in lines), f"{line!r} is not in {source} in this order"
    print(f"  {len(excerpt)} lines found in order")


def test_kit_delays_against_liberty(kit_delays):
    print("PDK pair delays of the deck against the Liberty, tt")
    liberty = liberty_delays(LIBERTY)
    for vector in search.VECTORS:
        cell, pins = ARCS[vector]
        for edge in ("rise", "fall"):
            name = f"delay_{edge}_{vector}"
            low, high = band(liberty, edge, vector)
            arcs = ", ".join(f"{pin} {liberty[(cell, pin, edge)]:.1f}" for pin in pins)
            print(f"  {name}: deck {kit_delays[name]:.1f} ps, {cell} cell_{edge} {arcs} ps, "
                  f"band {low:.1f} to {high:.1f} ps")
    assert outside(liberty, kit_delays) == []


def test_liberty_band_catches_errors(kit_delays):
    liberty = liberty_delays(LIBERTY)

    # Swap rise and fall of each vector
    for vector in search.VECTORS:
        swapped = dict(kit_delays)
        rise, fall = f"delay_rise_{vector}", f"delay_fall_{vector}"
        swapped[rise], swapped[fall] = kit_delays[fall], kit_delays[rise]
        misses = outside(liberty, swapped)
        print(f"  {vector} with rise and fall swapped: outside {misses}")
        assert misses

    # Scale every figure by 2 and by a half
    for factor in (2.0, 0.5):
        for name in search.delay_names():
            scaled = dict(kit_delays, **{name: kit_delays[name] * factor})
            assert outside(liberty, scaled) == [name], (name, factor)
        print(f"  every figure times {factor:g} is outside its band")


# owddl_and2

@pytest.mark.parametrize("case, kit, fragment", [
    ("stuck_outputs", False, "m_delay_rise_11"),
    ("swapped_outputs", True, "m_delay_rise_01"),
], ids=["stuck", "swapped"])
def test_owddl_bad_outputs(tmp_path, case, kit, fragment):
    print(f"a cell with {case.replace('_', ' ')} must fail")
    netlists = [extracted(cell) for cell in KIT_CELLS if kit] + [CASES / f"{case}.spice"]
    expect_error(lambda: search.delays(search.CELL, write_header(tmp_path), netlists, VDD, tmp_path / "delay"),
                 fragment)


def test_owddl_delays(tmp_path):
    print("delays of the extracted owddl_and2, tt")
    figures = search.delays(search.CELL, write_header(tmp_path), [extracted(search.CELL)], VDD, tmp_path / "delay")
    for name, value in figures.items():
        print(f"  {name} = {value:.1f} ps")
    assert list(figures) == search.delay_names()
    assert all(0 < value < search.DELAY_SLOT for value in figures.values())
