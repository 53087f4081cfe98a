"""Figures printed by ngspice"""

import math


def read_values(pairs, names, error, what="figure"):
    """Numbers of the named figures from (name, text) pairs, each printed once"""
    found = {}
    for name, text in pairs:
        if name not in names:
            continue
        text = text.strip()
        if name in found:
            raise error(f"the {what} {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise error(f"the {what} {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise error(f"the {what} {name} is not finite: {text!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"missing from the log: no {what} {' '.join(missing)}")
    return found
