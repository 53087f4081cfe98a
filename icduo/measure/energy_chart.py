"""Energy per transition charts"""

import argparse
import json
import sys
from pathlib import Path


class ChartError(Exception):
    pass


def read_report(path):
    """The report that the energy post wrote for one corner"""
    try:
        report = json.loads(Path(path).read_text(encoding="utf-8"))
        runs, transitions, corner = report["runs"], report["transitions"], report["corner"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ChartError(f"{path} cannot be read as an energy report: {error!r}") from None
    for run in runs:
        names = run.get("transitions", transitions)
        keys = ("supply_fj",) if run.get("inputs_fj", ()) is None else ("supply_fj", "inputs_fj")
        for key in keys:
            if len(run.get(key, ())) != len(names):
                raise ChartError(f"{path}: {run.get('design')} {run.get('load')} has "
                                 f"{len(run.get(key, ()))} values of {key}, not {len(names)}")
    return corner, transitions, runs


def draw(report_path, folder):
    """One bar chart of E_k and E_k + Ein_k per transition for every design and load case"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner, transitions, runs = read_report(report_path)
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for run in runs:
        names = run.get("transitions", transitions)
        positions = range(len(names))
        own = run["supply_fj"]

        # Draw the own supply in front of the total with the inputs, which the flip-flops lack
        figure, axes = pyplot.subplots(figsize=(8, 3.5))
        if run.get("inputs_fj") is not None:
            total = [supply + drawn for supply, drawn in zip(own, run["inputs_fj"])]
            axes.bar(positions, total, width=0.8, color="none", edgecolor="grey", label="E_k + Ein_k")
        axes.bar(positions, own, width=0.5, color="tab:blue", label="E_k")
        axes.set_xticks(list(positions), names, rotation=60, fontsize=8)
        axes.set_xlabel("transition (bit before - after)" if run.get("inputs_fj") is None
                        else "transition (A B before - after)")
        axes.set_ylabel("energy (fJ)")
        netlist = ", schematic netlist" if run.get("schematic") else ""
        axes.set_title(f"{run['design']}, {run['load']} load, {corner}{netlist}")
        axes.legend(fontsize=8)
        figure.tight_layout()

        path = folder / f"{run['design']}_{run['load']}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m icduo.measure.energy_chart",
        description="Bar charts of the energy per transition from the energy.json of each corner")
    parser.add_argument("reports", nargs="+", help="energy.json files written by the energy post")
    parser.add_argument("--out", required=True, help="folder for the charts, one subfolder per corner")
    options = parser.parse_args(argv)

    try:
        for report in options.reports:
            for path in draw(report, options.out):
                print(f"energy_chart: wrote {path}", file=sys.stderr)
    except ChartError as error:
        print(f"energy_chart failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
