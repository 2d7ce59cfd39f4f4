#!/usr/bin/env python3
"""Merges the fingers of each extracted transistor back into one multi-finger device.

Magic writes every finger of a drawn transistor as a device of its own, so the bias mirror's 40-finger
branches come out as 40 transistors each and the extracted core costs ngspice about twice the time
of its schematic. Fingers of one model with the same gate, bulk, source-drain pair, finger width and
length are in parallel; they become one device with nf fingers, their total width, and the sum of
their junction areas and perimeters. The kit's mismatch scales with 1/sqrt(l*w*mult) of the device,
so one merged device draws the spread of the mean of its fingers. Every other line (wiring
capacitors, resistors, ties, the subcircuit's ports) is copied unchanged.

usage: merge_fingers.py EXTRACTED MERGED
"""
import pathlib
import re
import sys

TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeFailed(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix; None if it is not one."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def parameters(text, line):
    values = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeFailed(f"unparsed parameter {word!r} in: {line}")
        values[name.lower()] = number(value)
        if values[name.lower()] is None:
            raise MergeFailed(f"non-numeric {name}={value} in: {line}")
    for name in ("w", "l"):
        if name not in values:
            raise MergeFailed(f"no {name}= in: {line}")
    return values


def merge(text):
    """The netlist text with parallel fingers merged; raises MergeFailed on a netlist it can't read."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeFailed("no .subckt in the extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeFailed("no .ends in the extracted netlist: it is cut short")
    out, groups, count, subcircuit = [], {}, 0, ""
    for line in lines:
        if line.lower().startswith(".subckt"):
            subcircuit = line.split()[1].lower()
        match = TRANSISTOR.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        fingers = int(values.pop("nf", 1))
        finger_w = values["w"] / fingers
        others = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED + ("w",)))
        key = (subcircuit, model.lower(), gate, bulk, frozenset((drain, source)), round(finger_w, 4), others)
        count += 1
        if key in groups:
            merged = groups[key]
            merged["nf"] += fingers
            merged["w"] += values["w"]
            for item in SUMMED:
                if item in values:
                    merged[item] = merged.get(item, 0.0) + values[item]
            continue
        merged = {"name": name, "nodes": (drain, gate, source, bulk), "model": model, "nf": fingers,
                  "w": values["w"], "others": others, "index": len(out)}
        for item in SUMMED:
            if item in values:
                merged[item] = values[item]
        groups[key] = merged
        out.append(None)
    if count == 0:
        raise MergeFailed("the extracted netlist holds no transistor")
    for merged in groups.values():
        words = [merged["name"], *merged["nodes"], merged["model"]]
        # a junction that no finger gives is left to the model's own default, not written as 0
        words += [f"{item}={merged[item]:.6g}" for item in SUMMED if item in merged]
        words += [f"w={merged['w']:.6g}", f"nf={merged['nf']}"]
        words += [f"{key}={value:.6g}" for key, value in merged["others"]]
        out[merged["index"]] = " ".join(words)
    return "\n".join(out) + "\n", count, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not source.is_file():
        print(f"merge_fingers: no extracted netlist {source}", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(source.read_text())
    except MergeFailed as failure:
        print(f"merge_fingers: {source}: {failure}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by scripts/merge_fingers.py from {source}: {before} fingers as {after} devices\n"
                      + text)
    print(f"{target}: {before} transistor fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
