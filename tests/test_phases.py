"""Phase bench tests"""

import os
import subprocess
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

import pytest

from icduo.measure import ngspice, phase_delays, phases

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "nsddl_ph.spice"
SCHEMATIC = ROOT / "build" / "netlist" / "nsddl_ph.spice"

# Synthetic runs, timed as benches/phases.sp
VDD = 1.2
PERIOD = 2e-9
EDGE = 50e-12
FIRST_RISE = 1.025e-9
SKEW = 50e-12
ASSERT = 0.5e-9
RELEASE = 8.025e-9
STEP = 5e-12
STOP = 42e-9
DELAYS = {"pre_rise": 280e-12, "dis_rise": 230e-12, "dis_fall": 200e-12, "pre_fall": 200e-12}


def limits():
    return ngspice.spec_rows("phases")


def within(name, value):
    return ngspice.within(limits()[name], value)


def ramps(transitions, stop=STOP, start=0.0):
    """Points of a 0 to VDD waveform with an EDGE-long ramp centred on each (time, rising)"""
    points = [(0.0, start)]
    level = start
    for when, rising in sorted(change for change in transitions if change[0] < stop - EDGE):
        points.append((when - EDGE / 2, level))
        level = VDD if rising else 0.0
        points.append((when + EDGE / 2, level))
    points.append((stop, level))
    return points


def sample(points, when):
    times = [time for time, _ in points]
    index = bisect_right(times, when)
    if index >= len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 if t1 == t0 else v0 + (when - t0) / (t1 - t0) * (v1 - v0)


def clock(shift):
    edges = []
    for index in range(int(STOP / PERIOD) + 1):
        rise = FIRST_RISE + shift + index * PERIOD
        edges += [(rise, True), (rise + PERIOD / 2, False)]
    return edges


def generator(shift, initial=0, delays=None, skipped=(), glitches=None):
    """PRE and DIS points of a generator in phase with the release, with changes per cycle"""
    delays, glitches = delays or {}, glitches or {}
    first = min(when for when, rising in clock(shift) if rising and when > RELEASE)
    pre, dis, bumps = [], [], []

    # Leave Q = 1 once the reset is asserted
    if initial:
        pre.append((ASSERT + 250e-12, False))
        dis.append((ASSERT + 200e-12, False))

    for index in range(phases.CYCLES + 1):
        if index in skipped:
            continue
        start = first + 2 * index * PERIOD
        delay = dict(DELAYS, **delays.get(index, {}))
        pre += [(start + delay["pre_rise"], True), (start + PERIOD + delay["pre_fall"], False)]
        dis += [(start + PERIOD / 2 + delay["dis_rise"], True),
                (start + PERIOD + delay["dis_fall"], False)]
        if index in glitches:
            bumps.append((start + 100e-12, glitches[index]))
    level = VDD if initial else 0.0
    return ramps(pre, start=level), ramps(dis, start=level), bumps


def synthetic(first=None, second=None):
    """Waves of a run in which both generators follow the phases, unless told otherwise"""
    time = [index * STEP for index in range(int(round(STOP / STEP)) + 1)]
    reset = [(0.0, VDD), (ASSERT - EDGE / 2, VDD), (ASSERT + EDGE / 2, 0.0),
             (RELEASE - EDGE / 2, 0.0), (RELEASE + EDGE / 2, VDD), (STOP, VDD)]
    columns = {"time": time, "v(vdd)": [VDD] * len(time),
               "v(reset_b)": [sample(reset, when) for when in time]}
    for name, shift, changes in (("1", 0.0, first), ("2", SKEW, second)):
        pre, dis, bumps = generator(shift, **dict({"initial": phases.START[name]}, **(changes or {})))
        edges = ramps(clock(shift))
        columns[f"v(clk{name})"] = [sample(edges, when) for when in time]
        columns[f"v(pre{name})"] = [sample(pre, when) for when in time]

        # Add a 100 ps wide triangle on DIS for each glitch
        values = [sample(dis, when) for when in time]
        for centre, height in bumps:
            values = [value + height * max(0.0, 1 - abs(when - centre) / 50e-12)
                      for value, when in zip(values, time)]
        columns[f"v(dis{name})"] = values
    return phases.Waves(time, columns)


def write_run(folder, waves, log="release_ns = 8.025\n"):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(waves.columns)
    rows = [" ".join(names)]
    for index in range(len(waves.time)):
        rows.append(" ".join(f"{waves.columns[name][index]:.10e}" for name in names))
    (folder / phases.WAVES).write_text("\n".join(rows) + "\n", encoding="utf-8")
    if log is not None:
        (folder / phases.LOG).write_text(log, encoding="utf-8")
    return folder


def expect_error(function, *fragments):
    with pytest.raises(phases.PhaseError) as caught:
        function()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


# Figures of synthetic runs

def test_ideal_run():
    print("a run that follows the phases gives T/2 - 280 + 230 ps and T/2 - 230 + 200 ps")
    found = phases.measure(synthetic(), RELEASE)
    print(f"  {found}")
    assert found["eval_ns"] == pytest.approx(0.95, abs=1e-6)
    assert found["discharge_ns"] == pytest.approx(0.97, abs=1e-6)
    assert found["glitch_pct"] == 0
    assert found["reset_errors"] == 0


def ending(name, target):
    """Delays that end the phase after target ns, with PRE falling 10 ps after DIS"""
    if name == "eval_ns":
        return {"dis_rise": target * 1e-9 - PERIOD / 2 + DELAYS["pre_rise"]}
    fall = target * 1e-9 - PERIOD / 2 + DELAYS["dis_rise"]
    return {"dis_fall": fall, "pre_fall": fall + 10e-12}


@pytest.mark.parametrize("name", ["eval_ns", "discharge_ns"])
def test_phase_length_limits(name):
    inside, outside = 0.81, 0.79
    for target in (inside, outside):
        # Shorten the phase in cycle 3 of X1
        delays = {3: ending(name, target)}
        found = phases.measure(synthetic(first={"delays": delays}), RELEASE)
        print(f"{name} of {target} ns in one cycle reads {found[name]:.4f} ns")
        assert found[name] == pytest.approx(target, abs=1e-6)
        assert within(name, found[name]) == (target == inside)


@pytest.mark.parametrize("height, passes", [(0.099 * VDD, True), (0.101 * VDD, False)])
def test_glitch_limit(height, passes):
    found = phases.measure(synthetic(first={"glitches": {2: height}}), RELEASE)
    print(f"a DIS pulse of {height:.4f} V at the start of evaluation reads {found['glitch_pct']:.3f}%")
    assert found["glitch_pct"] == pytest.approx(height / VDD * 100, abs=1e-4)
    assert within("glitch_pct", found["glitch_pct"]) == passes


def test_glitch_floor():
    print("a DIS held 5 mV under VSS through evaluation reads a glitch of 0, not a negative share")
    waves = synthetic()
    waves.columns["v(dis1)"] = [value - 0.005 for value in waves["v(dis1)"]]
    assert phases.measure(waves, RELEASE)["glitch_pct"] == 0


@pytest.mark.parametrize("generator", ["first", "second"])
def test_reset_limit(generator):
    found = phases.measure(synthetic(**{generator: {"skipped": (4,)}}), RELEASE)
    print(f"the {generator} generator precharging through cycle 4 gives {found['reset_errors']} error")
    assert found["reset_errors"] == 1
    assert not within("reset_errors", found["reset_errors"])


def test_cycle_counted_once():
    print("a cycle whose evaluation and precharge both miss counts once")
    delays = {5: {"pre_rise": 1.5e-9, "dis_rise": -0.9e-9, "dis_fall": 1.6e-9, "pre_fall": 1.7e-9}}
    waves = synthetic(first={"delays": delays})
    print(f"  missed cycles {phases.missed_cycles(waves, '1', RELEASE)}")
    assert phases.missed_cycles(waves, "1", RELEASE) == [5]
    assert phases.measure(waves, RELEASE)["reset_errors"] == 1


def test_both_generators_count():
    print("a cycle missed by each generator counts twice")
    found = phases.measure(synthetic(first={"skipped": (0,)}, second={"skipped": (7,)}), RELEASE)
    assert found["reset_errors"] == 2


def test_level_between_thresholds_misses():
    print("PRE at half of VDD in evaluation is neither level and counts as a miss")
    waves = synthetic()
    when = phases.cycles(waves, "1", RELEASE)[6].samples()["evaluation"]
    index = bisect_left(waves.time, when)
    waves.columns["v(pre1)"][index - 3:index + 4] = [VDD / 2] * 7
    assert phases.missed_cycles(waves, "1", RELEASE) == [6]


@pytest.mark.parametrize("name", ["eval_ns", "discharge_ns"])
@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_shortest_phase_in_both_orders(name, order):
    short, long = order
    delays = {short: ending(name, 0.85), long: ending(name, 0.90)}
    found = phases.measure(synthetic(first={"delays": delays}), RELEASE)
    print(f"{name} of 0.85 ns in cycle {short} and 0.90 ns in cycle {long} gives {found[name]:.4f}")
    assert found[name] == pytest.approx(0.85, abs=1e-6)


@pytest.mark.parametrize("order", [(1, 6), (6, 1)])
def test_highest_glitch_in_both_orders(order):
    high, low = order
    found = phases.measure(synthetic(first={"glitches": {high: 0.084, low: 0.048}}), RELEASE)
    print(f"DIS pulses of 7% in cycle {high} and 4% in cycle {low} give {found['glitch_pct']:.3f}%")
    assert found["glitch_pct"] == pytest.approx(7, abs=1e-4)


def test_glitch_window_starts_at_clock_rise():
    print("a DIS pulse 10 ps after the CLK rise that starts evaluation is seen")
    waves = synthetic()
    rise = phases.cycles(waves, "1", RELEASE)[0].rise
    waves.columns["v(dis1)"] = [value + 0.3 * max(0.0, 1 - abs(when - rise - 10e-12) / 10e-12)
                                for value, when in zip(waves["v(dis1)"], waves.time)]
    assert phases.measure(waves, RELEASE)["glitch_pct"] == pytest.approx(25, abs=1e-4)


@pytest.mark.parametrize("name, number", [("first", "1"), ("second", "2")])
def test_start_state_missed(name, number):
    print(f"a run whose generator X{number} did not take its .ic start fails")
    changes = {"initial": 1 - phases.START[number]}
    expect_error(lambda: phases.measure(synthetic(**{name: changes}), RELEASE),
                 f"X{number} did not start")


def test_start_without_events():
    print("a run in which neither RESET_B nor a clock switches fails")
    waves = synthetic()
    waves.columns["v(reset_b)"] = [VDD] * len(waves.time)
    for number in phases.GENERATORS:
        waves.columns[f"v(clk{number})"] = [0.0] * len(waves.time)
    expect_error(lambda: phases.measure(waves, RELEASE), "neither RESET_B nor a clock")


# Logs and waveform files

def test_read_run(tmp_path):
    print("a run folder with run.log and phases.txt gives the figures")
    found = phases.read_run(write_run(tmp_path, synthetic()))
    assert found["eval_ns"] == pytest.approx(0.95, abs=1e-6)


def test_missing_log(tmp_path):
    print("a run folder without run.log fails")
    expect_error(lambda: phases.read_run(write_run(tmp_path, synthetic(), log=None)), "log")


@pytest.mark.parametrize("case, log, fragments", [
    ("no release_ns", "Note: Simulation executed\n", ["release_ns"]),
    ("a garbled release_ns", "release_ns = 8.0x25\n", ["release_ns", "not a number"]),
    ("an ngspice error line", "Error: no such vector v(pre1)\nrelease_ns = 8.025\n",
     ["ngspice reported"]),
    ("an .ic on a missing net", "Warning : IC on non-existent node - x1.q, ignored\n"
     "release_ns = 8.025\n", ["non-existent node"]),
])
def test_bad_log(tmp_path, case, log, fragments):
    print(f"a log with {case} fails")
    folder = write_run(tmp_path, synthetic(), log=log)
    expect_error(lambda: phases.read_run(folder), *fragments)


def test_missing_waves(tmp_path):
    print("a run folder without phases.txt fails")
    folder = write_run(tmp_path, synthetic())
    (folder / phases.WAVES).unlink()
    expect_error(lambda: phases.read_run(folder), "cannot be read")


def test_garbled_waves(tmp_path):
    print("a phases.txt with a garbled number fails")
    folder = write_run(tmp_path, synthetic())
    path = folder / phases.WAVES
    lines = path.read_text(encoding="utf-8").splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    expect_error(lambda: phases.read_run(folder), "line 101")


@pytest.mark.parametrize("column", ["v(dis2)", "v(reset_b)"])
def test_waves_without_column(tmp_path, column):
    print(f"a phases.txt without {column} fails")
    waves = synthetic()
    del waves.columns[column]
    expect_error(lambda: phases.read_run(write_run(tmp_path, waves)), column)


# Netlists

PORT_LINE = ".subckt nsddl_ph CLK RESET_B PRE DIS VDD VSS\n"


@pytest.mark.parametrize("case, text, fragment", [
    ("no nsddl_ph", ".subckt dnor_x1 IN PRE DIS OUT VDD VSS\n.ends\n", "0 .subckt nsddl_ph"),
    ("two nsddl_ph", PORT_LINE + ".ends\n" + PORT_LINE + ".ends\n", "2 .subckt nsddl_ph"),
    ("PRE and DIS exchanged", ".subckt nsddl_ph CLK RESET_B DIS PRE VDD VSS\n.ends\n", "not CLK"),
    ("no RESET_B", ".subckt nsddl_ph CLK PRE DIS VDD VSS\n.ends\n", "not CLK"),
    ("no .ends", PORT_LINE + "XMCKN ckb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n", ".ends"),
    ("bytes that are not text", None, "cannot be read"),
])
def test_bad_netlist(tmp_path, case, text, fragment):
    print(f"a netlist with {case} fails")
    path = tmp_path / "nsddl_ph.spice"
    if text is None:
        path.write_bytes(b"\xff\xfe\x00.subckt")
    else:
        path.write_text(text, encoding="utf-8")
    expect_error(lambda: phases.check_netlist(path), fragment)


def test_missing_netlist(tmp_path):
    print("a netlist that does not exist fails before ngspice runs")
    expect_error(lambda: phases.simulate(tmp_path / "absent.spice", corner("tt"), tmp_path / "run"),
                 "does not exist")


def test_extracted_netlist_form(tmp_path):
    print("a flat netlist in the form that signoff extract writes, split over lines, is accepted")
    path = tmp_path / "nsddl_ph.spice"
    path.write_text("* nsddl_ph, extracted by Magic\n.subckt nsddl_ph CLK RESET_B PRE\n+ DIS VDD VSS\n"
                    "X0 ckb CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1.1u w=0.42u l=0.13u pre_layout=0\n"
                    "Cw0 CLK VSS 2.2e-17\n.ends nsddl_ph\n", encoding="utf-8")
    assert phases.check_netlist(path) == path


def test_short_run():
    print("a run that ends before the eighth data cycle fails")
    waves = synthetic()
    end = bisect_left(waves.time, 38e-9)
    short = phases.Waves(waves.time[:end], {name: values[:end] for name, values in waves.columns.items()})
    expect_error(lambda: phases.measure(short, RELEASE), "CLK1 rises")


def run_post(folder):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "icduo.measure.phases"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    print(f"  exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  | {line}")
    return result


def test_post_under_signoff(tmp_path):
    print("the post script reads SIGNOFF_DIR and prints the four figures")
    result = run_post(write_run(tmp_path, synthetic()))
    assert result.returncode == 0
    printed = ngspice.read_figures(result.stdout, list(limits()), phases.PhaseError)
    assert printed["reset_errors"] == 0


def test_post_without_log(tmp_path):
    print("the post script fails without run.log and prints no figure")
    result = run_post(write_run(tmp_path, synthetic(), log=None))
    assert result.returncode != 0
    assert "=" not in result.stdout


# Runs of the bench

def netlist():
    path = EXTRACTED if EXTRACTED.is_file() else SCHEMATIC
    assert path.is_file(), f"no nsddl_ph netlist: build {SCHEMATIC.relative_to(ROOT)} first"
    return path


def corner(name):
    return next(corner for corner in ngspice.corners() if corner.name == name)


@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phases_tt")
    print(f"\nrunning benches/phases.sp on {netlist().relative_to(ROOT)} at tt in {folder}")
    return phases.simulate(netlist(), corner("tt"), folder)


@pytest.fixture(scope="module")
def delays_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delays_tt")
    print(f"\nrunning benches/phase_delays.sp at tt in {folder}")
    return phase_delays.simulate(netlist(), corner("tt"), folder)


def test_bench_at_tt(bench_tt):
    print(f"phase figures at tt: {bench_tt}")
    for name, value in bench_tt.items():
        assert within(name, value), f"{name} = {value} is outside its spec row"


def test_bench_without_reset(tmp_path):
    print("the same run with RESET_B held high must count reset errors")
    deck = tmp_path / "phases_no_reset.sp"
    lines = phases.DECK.read_text(encoding="utf-8").splitlines()
    reset = [index for index, line in enumerate(lines) if line.startswith("VRESET ")]
    assert len(reset) == 1, "the deck has no single VRESET line"
    lines[reset[0]] = "VRESET reset_b 0 {vdd}"
    lines[0] = "deliberate test bug: nsddl_ph phases with RESET_B held high the whole run"
    deck.write_text("\n".join(lines) + "\n", encoding="utf-8")
    found = phases.simulate(netlist(), corner("tt"), tmp_path / "run", deck=deck)
    print(f"  {found}")
    assert found["reset_errors"] > 0


def deck_without_start(folder, title, change):
    """The phase deck with each .ic line changed"""
    lines = phases.DECK.read_text(encoding="utf-8").splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(".ic ")]
    assert len(starts) == 2, "the deck has no two .ic lines"
    for index in starts:
        lines[index] = change(lines[index])
    lines[0] = f"deliberate test bug: nsddl_ph phases {title}"
    deck = folder / "phases_start.sp"
    deck.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return deck


def test_bench_with_renamed_nets(tmp_path):
    print("the same run with .ic lines on nets that the netlist lacks must fail")
    deck = deck_without_start(tmp_path, "with .ic lines on renamed nets",
                              lambda line: line.replace("v(x1.", "v(x1.lost_").replace("v(x2.", "v(x2.lost_"))
    expect_error(lambda: phases.simulate(netlist(), corner("tt"), tmp_path / "run", deck=deck),
                 "ngspice reported")


def test_bench_without_start(tmp_path):
    print("the same run without its .ic lines starts both generators alike and must fail")
    deck = deck_without_start(tmp_path, "without .ic lines", lambda line: "* " + line)
    expect_error(lambda: phases.simulate(netlist(), corner("tt"), tmp_path / "run", deck=deck),
                 "did not start")


TOLERANCE = phase_delays.TOLERANCE
cross_check = phase_delays.cross_check


def test_delays_agree(bench_tt, delays_tt):
    print(f"delays at tt: {delays_tt}")
    evaluation, discharge = cross_check(bench_tt, delays_tt)
    print(f"  eval_ns off by {evaluation * 1e3:+.2f} ps, discharge_ns by {discharge * 1e3:+.2f} ps")
    assert abs(evaluation) <= TOLERANCE
    assert abs(discharge) <= TOLERANCE


def doubled(figures, delays):
    return dict(figures, eval_ns=2 * figures["eval_ns"]), delays


def doubled_discharge(figures, delays):
    return dict(figures, discharge_ns=2 * figures["discharge_ns"]), delays


def output_edge_swapped(figures, delays):
    return figures, dict(delays, pre_rise_ns=delays["pre_fall_ns"])


def clock_edge_swapped(figures, delays):
    return figures, dict(delays, dis_rise_ns=delays["dis_rise_ns"] + delays["high_ns"])


def exchanged(figures, delays):
    return dict(figures, eval_ns=figures["discharge_ns"], discharge_ns=figures["eval_ns"]), delays


@pytest.mark.parametrize("mistake, failing", [
    (doubled, "evaluation"),
    (doubled_discharge, "discharge"),
    (output_edge_swapped, "evaluation"),
    (clock_edge_swapped, "both"),
    (exchanged, "both"),
])
def test_planted_mistake_fails(bench_tt, delays_tt, mistake, failing):
    # Deliberate test bug: each mistake acts on copies of the figures
    figures, delays = mistake(dict(bench_tt), dict(delays_tt))
    evaluation, discharge = cross_check(figures, delays)
    print(f"{mistake.__name__}: eval_ns off by {evaluation * 1e3:+.2f} ps, "
          f"discharge_ns by {discharge * 1e3:+.2f} ps, {failing} must fail")
    if failing in ("evaluation", "both"):
        assert abs(evaluation) > TOLERANCE
    if failing in ("discharge", "both"):
        assert abs(discharge) > TOLERANCE


# Delay cross-check as a command

DELAY_LOG = ("high_ns = 0.95\nlow_ns = 1.05\npre_rise_ns = 0.3047\ndis_rise_ns = 0.2295\n"
             "dis_fall_ns = 0.1987\npre_fall_ns = 0.2535\n")


def expect_delay_error(function, *fragments):
    with pytest.raises(phase_delays.DelayError) as caught:
        function()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


def test_read_delays():
    print("a log with the six delays gives them in ns")
    found = phase_delays.read_delays(DELAY_LOG)
    assert found["pre_rise_ns"] == pytest.approx(0.3047)


@pytest.mark.parametrize("case, log, fragments", [
    ("no dis_fall_ns", DELAY_LOG.replace("dis_fall_ns = 0.1987\n", ""), ["dis_fall_ns", "missing"]),
    ("a garbled low_ns", DELAY_LOG.replace("low_ns = 1.05", "low_ns = 1.0x5"), ["low_ns", "not a number"]),
    ("a negative pre_rise_ns", DELAY_LOG.replace("= 0.3047", "= -0.3047"), ["pre_rise_ns", "positive"]),
    ("a failed measure", "Error: measure  pre_fall  (TRIG) : out of interval\n" + DELAY_LOG,
     ["ngspice reported"]),
])
def test_bad_delay_log(case, log, fragments):
    print(f"a delay log with {case} fails")
    expect_delay_error(lambda: phase_delays.read_delays(log), *fragments)


def test_delays_bad_netlist(tmp_path):
    print("the cross-check fails on a missing netlist and on one with its ports in another order")
    assert phase_delays.main(["--netlist", str(tmp_path / "absent.spice"), "--dir", str(tmp_path)]) == 1
    path = tmp_path / "nsddl_ph.spice"
    path.write_text(".subckt nsddl_ph CLK RESET_B DIS PRE VDD VSS\n.ends\n", encoding="utf-8")
    assert phase_delays.main(["--netlist", str(path), "--dir", str(tmp_path / "run")]) == 1
    assert not (tmp_path / "run").exists()


def test_delays_unknown_corner(tmp_path):
    print("the cross-check fails at a corner that the limits file does not name")
    assert phase_delays.main(["--netlist", str(netlist()), "--dir", str(tmp_path),
                              "--corner", "ff"]) == 1


@pytest.mark.parametrize("offset, status", [(0.0, 0), (0.006, 1), (-0.006, 1)])
def test_delays_tolerance(tmp_path, monkeypatch, offset, status):
    print(f"an eval_ns {offset * 1e3:+.0f} ps off the delays gives exit status {status}")
    delays = phase_delays.read_delays(DELAY_LOG)
    figures = {"eval_ns": 0.95 - 0.3047 + 0.2295 + offset, "discharge_ns": 1.05 - 0.2295 + 0.1987}
    monkeypatch.setattr(phases, "simulate", lambda *arguments: figures)
    monkeypatch.setattr(phase_delays, "simulate", lambda *arguments: delays)
    assert phase_delays.main(["--netlist", str(netlist()), "--dir", str(tmp_path)]) == status


def test_delays_on_a_netlist_path(tmp_path, capsys):
    print("the cross-check runs both decks on a netlist copied elsewhere and agrees at tt")
    copy = tmp_path / "elsewhere" / "nsddl_ph.spice"
    copy.parent.mkdir()
    copy.write_text(netlist().read_text(encoding="utf-8"), encoding="utf-8")
    status = phase_delays.main(["--netlist", str(copy), "--dir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + printed)
    assert status == 0
    assert (tmp_path / "run" / "phases" / "run.log").is_file()
    assert (tmp_path / "run" / "delays" / "run.log").is_file()
    assert "agree within 5 ps" in printed
