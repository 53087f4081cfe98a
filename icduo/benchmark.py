"""Synthesiser run time"""

import argparse
import statistics
import time
from pathlib import Path

from . import cli


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icduo.benchmark")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--runs", type=int, default=7)
    args = parser.parse_args(argv)

    out = Path("build")
    print(f"{'cell':<12} {'runs':>4} {'median s':>9} {'min s':>7} {'max s':>7}")
    for name in args.cells:
        seconds = []
        for _ in range(args.runs):
            start = time.perf_counter()
            cli.build(name, Path("."), out)
            seconds.append(time.perf_counter() - start)
        print(f"{name:<12} {args.runs:>4} {statistics.median(seconds):>9.2f} {min(seconds):>7.2f} {max(seconds):>7.2f}")


if __name__ == "__main__":
    main()
