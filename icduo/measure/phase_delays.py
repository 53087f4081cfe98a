"""nsddl_ph delay cross-check"""

import argparse
import sys
from pathlib import Path

from . import ngspice, phases

DECK = ngspice.ROOT / "benches" / "phase_delays.sp"
SCHEMATIC = ngspice.ROOT / "build" / "netlist" / "nsddl_ph.spice"
RUN_DIR = ngspice.ROOT / "build" / "phase_delays"
CORNER = "tt"
NAMES = ("high_ns", "low_ns", "pre_rise_ns", "dis_rise_ns", "dis_fall_ns", "pre_fall_ns")

# The delays agree with the phase figures within 0.2 ps at tt on the schematic, and the
# nearest planted mistake, evaluation and discharge exchanged, is 15 ps off
TOLERANCE = 0.005


class DelayError(Exception):
    pass


def read_delays(log):
    """Clock to output delays and clock half periods of a log, in ns"""
    errors = ngspice.log_errors(log)
    if errors:
        raise DelayError(f"ngspice reported {errors[0]!r}")
    delays = ngspice.read_figures(log, NAMES, DelayError)
    for name, value in delays.items():
        if not value > 0:
            raise DelayError(f"{name} is {value:g}, not a positive time")
    return delays


def simulate(netlist, corner, folder, deck=DECK):
    """Run the delay deck on a netlist at one corner in its own folder"""
    netlist, folder = phases.check_netlist(netlist, DelayError), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_file = folder / "corner.spice"
    corner_file.write_text(ngspice.header(corner), encoding="utf-8")
    staged = ngspice.stage_deck(deck, folder, [corner_file, netlist], name="run.sp")
    log = ngspice.run(staged, folder, DelayError)
    try:
        return read_delays(log)
    except DelayError as error:
        raise DelayError(f"{error}, see {folder / 'run.log'}") from None


def cross_check(figures, delays):
    """Differences of eval_ns and discharge_ns from the clock to output delays, in ns"""
    # Discharge ends with whichever of PRE and DIS falls first, about 2 ps apart at tt
    ending = min(delays["dis_fall_ns"], delays["pre_fall_ns"])
    evaluation = delays["high_ns"] - delays["pre_rise_ns"] + delays["dis_rise_ns"]
    discharge = delays["low_ns"] - delays["dis_rise_ns"] + ending
    return figures["eval_ns"] - evaluation, figures["discharge_ns"] - discharge


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.phase_delays",
        description="Checks eval_ns and discharge_ns of benches/phases.sp against the clock to "
                    "output delays of benches/phase_delays.sp, both run on one nsddl_ph netlist.")
    parser.add_argument("--netlist", default=str(SCHEMATIC),
                        help="nsddl_ph netlist, schematic or extracted (default: the schematic one)")
    parser.add_argument("--dir", default=str(RUN_DIR), help="run folder (default: build/phase_delays)")
    parser.add_argument("--corner", default=CORNER, help="corner of the limits file (default: tt)")
    options = parser.parse_args(argv)

    folder = Path(options.dir)
    try:
        found = [corner for corner in ngspice.corners(error=DelayError) if corner.name == options.corner]
        if not found:
            raise DelayError(f"the limits file has no corner {options.corner}")
        corner = found[0]

        # Run both decks in folders of their own
        print(f"phase delays: {options.netlist} at {corner.name} in {folder}", flush=True)
        figures = phases.simulate(options.netlist, corner, folder / "phases")
        delays = simulate(options.netlist, corner, folder / "delays")
    except (DelayError, phases.PhaseError, ngspice.NgspiceError) as error:
        print(f"phase delays failed: {error}", file=sys.stderr)
        return 1

    # Compare the windows
    for name in NAMES:
        print(f"{name} = {delays[name]:.5f}")
    evaluation, discharge = cross_check(figures, delays)
    print(f"eval_ns {figures['eval_ns']:.4f} ns, {evaluation * 1e3:+.2f} ps from the delays")
    print(f"discharge_ns {figures['discharge_ns']:.4f} ns, {discharge * 1e3:+.2f} ps from the delays")
    if max(abs(evaluation), abs(discharge)) > TOLERANCE:
        print(f"phase delays failed: the windows and the delays differ by more than "
              f"{TOLERANCE * 1e3:.0f} ps", file=sys.stderr)
        return 1
    print(f"phase delays agree within {TOLERANCE * 1e3:.0f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
