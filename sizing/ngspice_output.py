"""Figures that a bench prints as 'name = number' in an ngspice log."""
import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"search did not bracket|\berror\s*:|fatal error|singular matrix|timestep too small",
                     re.IGNORECASE)


class SimulationFailed(Exception):
    pass


def parse_figures(log, names):
    """Returns {name: value} for every wanted name; any failure mark, missing or garbled figure raises."""
    for line in log.splitlines():
        if FAILURE.search(line):
            raise SimulationFailed(f"simulation failed: {line.strip()}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationFailed(f"figure {name} is garbled: {text!r}") from None
        if not math.isfinite(value):
            raise SimulationFailed(f"figure {name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationFailed(f"figures missing from the log: {', '.join(missing)}")
    return found
