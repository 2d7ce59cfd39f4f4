#!/usr/bin/env python3
"""Schematic stage of the sizer: input pair, mirror and clamps, scored at tt and at two hot corners.

Run from the project root (make size). Every candidate and its figures go to sizing/results.csv, failures too.
"""
import argparse
import collections
import concurrent.futures
import csv
import math
import os
import pathlib
import random
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from sizing.ngspice_output import SimulationFailed, parse_figures  # noqa: E402
from sizing.score import Constraint, Objective, figure_of_merit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "sizing" / "results.csv"
WORK = ROOT / "build" / "sizing"

# DESIGN VARIABLES
# name: (allowed values, [(block, instance pattern, attribute, scale), ...]); each target device gets
# value x scale, so the clamp replica keeps 1/8 of the clamp width and every VBP-gated PMOS one length.
MIRROR = r"XM(in|inc|fuse|fusec|ref|refc|clampb|clampbc|nref_p)"
VARIABLES = {
    "pair_w": ([56, 70, 84], [("preamp", r"XMin[pn]", "w", 1)]),
    "pair_l": ([1.5, 2], [("preamp", r"XMin[pn]", "l", 1)]),
    "mirror_l": ([0.8, 1, 1.25], [("bias_mirror", MIRROR, "l", 1), ("bias_mirror", r"XMcas", "l", 2.5),
                                  ("preamp", r"XM(tail|sbias)", "l", 1)]),
    "clamp_w": ([96, 128, 160], [("bias_mirror", r"XMclamp[fr]", "w", 1), ("bias_mirror", r"XMreplica", "w", 1 / 8)]),
    "clamp_l": ([0.35, 0.5, 0.7], [("bias_mirror", r"XMclamp[fr]", "l", 1), ("bias_mirror", r"XMreplica", "l", 1)]),
}
WIDTH_AREA_MIN = 100   # pair W x L, um2, from its mismatch budget


def pair_fingers(width):
    # same rule and rounding (half away from zero) as layout/preamp.tcl
    return 4 * max(1, math.floor(width / 40 + 0.5))


def clamp_fingers(width):
    fingers = width / 4
    if fingers != int(fingers):
        raise ValueError(f"clamp width {width} is no whole number of 4 um fingers")
    return int(fingers)


def replica_fingers(width):
    # an even count keeps the replica's middle strip on the block's centre line, where
    # layout/bias_mirror.tcl runs VBP; same rule and rounding as there, from the clamp width (8 times
    # the replica's)
    return 2 * max(1, math.floor(width * 8 / 64 + 0.5))


# finger count of a sized device from its new width, as the layout draws it
FINGERS = [
    ("preamp", r"XMin[pn]", pair_fingers),
    ("bias_mirror", r"XMclamp[fr]", clamp_fingers),
    ("bias_mirror", r"XMreplica", replica_fingers),
]

# CORNERS
Corner = collections.namedtuple("Corner", "process vdd temp res cap")
CORNERS = {
    "tt": Corner("tt", 1.8, 27, "nominal", "nominal"),
    "sf_hot": Corner("sf", 1.62, 125, "nominal", "nominal"),
    "ss_hot_rc_high": Corner("ss", 1.62, 125, "high", "high"),   # crossing of ss_cold's res and cap with 125 C
}

# DECK RUNS: deck in bench/, corner, figures that it prints
RUNS = [
    ("trip_normal", "tt", ["trip_ohm"]),
    ("access", "tt", ["t_access_ns", "t_as_ns", "t_cq_ns"]),
    ("trip_high", "sf_hot", ["trip_ohm"]),
    ("trip_high", "ss_hot_rc_high", ["trip_ohm"]),
    ("fuse_voltage", "sf_hot", ["vfuse_max_v"]),
    ("fuse_voltage", "ss_hot_rc_high", ["vfuse_max_v"]),
]


def figure_key(deck, name, corner):
    return f"{deck}.{name}@{corner}"


FIGURES = [figure_key(deck, name, corner) for deck, corner, names in RUNS for name in names]

# SCORE
OBJECTIVE = Objective(figure_key("access", "t_access_ns", "tt"), weight=1 / 40)
CONSTRAINTS = [
    Constraint(figure_key("trip_normal", "trip_ohm", "tt"), limit=60, weight=1 / 200, absolute=2000),  # 3% of 2 kOhm
    Constraint(figure_key("access", "t_access_ns", "tt"), limit=20, weight=1 / 20),   # stretch access time
    # Margin-high trip from 3.2 to 4.8 kOhm. The 200 Ohm left to either edge of the 3 to 5 kOhm row is
    # the room for 40-sample mismatch, so a miss by 200 Ohm takes the full penalty.
    Constraint(figure_key("trip_high", "trip_ohm", "sf_hot"), limit=800, weight=1 / 200, absolute=4000),
    Constraint(figure_key("trip_high", "trip_ohm", "ss_hot_rc_high"), limit=800, weight=1 / 200, absolute=4000),
    # Fuse voltage at most 0.58 V. A miss by 20 mV reaches the 0.6 V row, so it takes the full penalty.
    Constraint(figure_key("fuse_voltage", "vfuse_max_v", "sf_hot"), limit=0.58, weight=1 / 0.02),
    Constraint(figure_key("fuse_voltage", "vfuse_max_v", "ss_hot_rc_high"), limit=0.58, weight=1 / 0.02),
]


def corner_header(corner, seed=1):
    """Model and condition lines of one corner, built as signoff builds them for its runs."""
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    setting = CORNERS[corner]
    parameter_name = {"nominal": "nom", "high": "high", "low": "low"}
    rescap_name = {"nominal": "typical", "high": "high", "low": "low"}
    files = [f"continuous/parameters_fet_{setting.process}.spice",
             f"continuous/parameters_res_{parameter_name[setting.res]}.spice",
             f"continuous/parameters_cap_{parameter_name[setting.cap]}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"rescap/res_{rescap_name[setting.res]}__cap_{rescap_name[setting.cap]}"
    files += [f"corners/{setting.process}.spice", f"corners/{setting.process}/specialized_cells.spice",
              f"{rescap}.spice", f"{rescap}__lin.spice"]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise RuntimeError(f"corner {corner}: the kit has no {', '.join(missing)}")
    lines = [f"* run at {setting.process}, {setting.vdd} V, {setting.temp} C, res {setting.res}, cap {setting.cap}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
              ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {combined / name}" for name in files]
    # KLU, as in the sign-off configuration: the same figures as the default solver, in 10 to 12% less time
    lines += [f".option seed={seed} klu", f".temp {setting.temp}", f".param vdd={setting.vdd}"]
    return "\n".join(lines) + "\n"


def read_attribute(line, attribute):
    match = re.search(rf"\b{attribute}=([0-9.]+)", line)
    if not match:
        raise RuntimeError(f"no {attribute}= in: {line}")
    return float(match.group(1))


def write_attribute(line, attribute, value):
    read_attribute(line, attribute)
    return re.sub(rf"\b{attribute}=[0-9.]+", f"{attribute}={value:.4g}", line)


def current_sizes():
    """The sizes now in ip/; every target of a variable must agree on it."""
    sizes = {}
    for name, (_, targets) in VARIABLES.items():
        values = set()
        for block, pattern, attribute, scale in targets:
            text = (ROOT / "ip" / f"{block}.spice").read_text()
            found = [line for line in text.splitlines() if re.match(pattern + r"\s", line)]
            if not found:
                raise RuntimeError(f"{name}: no device {pattern} in {block}")
            values.update(round(read_attribute(line, attribute) / scale, 6) for line in found)
        if len(values) != 1:
            raise RuntimeError(f"{name}: its devices disagree, {sorted(values)}")
        sizes[name] = values.pop()
    return sizes


def junction_areas(line):
    width = read_attribute(line, "w")
    fingers = re.search(r"\bnf=([0-9]+)", line)
    count = int(fingers.group(1)) if fingers else 1
    finger = width / count
    # shared diffusion: about half the fingers' drains and sources, each 0.29 um long
    strips = count // 2 + 1
    area, perimeter = 0.29 * finger * strips, 2 * (finger + 0.29) * strips
    for attribute, value in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
        line = write_attribute(line, attribute, value)
    return line


def apply_sizes(sizes, ip_folder):
    """Rewrites the sized devices' w, l and nf, with their junction areas, in copies of the block files."""
    blocks = sorted({target[0] for _, targets in VARIABLES.values() for target in targets})
    for block in blocks:
        path = ip_folder / f"{block}.spice"
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            sized = False
            for name, (_, targets) in VARIABLES.items():
                for owner, pattern, attribute, scale in targets:
                    if owner == block and re.match(pattern + r"\s", line):
                        line = write_attribute(line, attribute, sizes[name] * scale)
                        sized = True
            if not sized:
                continue
            for owner, pattern, rule in FINGERS:
                if owner == block and re.match(f"({pattern})" + r"\s", line):
                    line = write_attribute(line, "nf", rule(read_attribute(line, "w")))
            lines[index] = junction_areas(line)
        path.write_text("\n".join(lines) + "\n")


def run_deck(folder, deck, corner, names, timeout, seed=1, netlists=None):
    """Runs bench/DECK.sp at one corner in folder/bench, on folder/ip or on the netlists given.

    netlists maps a cell to a file that stands in for ip/CELL.spice, relative to folder.
    """
    text = (ROOT / "bench" / f"{deck}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    # the copy runs elsewhere, so its stimulus includes are read from bench/
    text = re.sub(r"^\.include (\w+_stimulus\.inc)$", lambda match: f".include {ROOT / 'bench' / match.group(1)}",
                  text, flags=re.MULTILINE)
    for cell, netlist in (netlists or {}).items():
        include = f".include ../ip/{cell}.spice\n"
        if include not in text:
            raise SimulationFailed(f"{deck}: the deck does not include ip/{cell}.spice")
        text = text.replace(include, f".include ../{netlist}\n")
    title, body = text.split("\n", 1)
    run = folder / "bench" / f"{deck}.{corner}.sp"
    run.write_text(f"{title}\n{corner_header(corner, seed)}{body}")

    # ngspice reads .spiceinit from the deck's own folder. The kit's copy sets ngbehavior=hsa,
    # without which its junction units, mismatch and some currents come out different.
    kit_init = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    (run.parent / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(run)], cwd=run.parent, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    run.with_suffix(".log").write_text(log)
    if not re.search(r"Compatibility modes selected:.*\bhs\b", log):
        raise SimulationFailed(f"{deck} at {corner}: ngspice ran without the kit's hsa compatibility mode")
    if result.returncode != 0:
        first = next((line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.I)), "")
        raise SimulationFailed(f"{deck} at {corner}: ngspice exited {result.returncode} {first}".rstrip())
    figures = parse_figures(log, names)
    return {figure_key(deck, name, corner): value for name, value in figures.items()}


def evaluate(index, sizes, timeout, seed=1):
    folder = WORK / f"candidate_{index:03d}"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "bench").mkdir(parents=True)
    shutil.copytree(ROOT / "ip", folder / "ip")
    figures, error = {}, ""
    try:
        apply_sizes(sizes, folder / "ip")
        for deck, corner, names in RUNS:
            figures.update(run_deck(folder, deck, corner, names, timeout, seed))
        score = figure_of_merit(figures, OBJECTIVE, CONSTRAINTS)
    except (SimulationFailed, subprocess.TimeoutExpired, KeyError, ValueError, RuntimeError) as failure:
        error = str(failure).splitlines()[0]
        score = math.inf
    return index, sizes, figures, score, error


def legal(sizes):
    return sizes["pair_w"] * sizes["pair_l"] >= WIDTH_AREA_MIN


def random_candidate(generator):
    while True:
        sizes = {name: generator.choice(values) for name, (values, _) in VARIABLES.items()}
        if legal(sizes):
            return sizes


def neighbour(sizes, generator):
    while True:
        moved = dict(sizes)
        for name in generator.sample(list(VARIABLES), 2):
            choices = VARIABLES[name][0]
            position = choices.index(moved[name]) if moved[name] in choices else len(choices) // 2
            position = min(len(choices) - 1, max(0, position + generator.choice((-1, 1))))
            moved[name] = choices[position]
        if legal(moved):
            return moved


def size_key(sizes):
    return tuple(float(sizes[name]) for name in VARIABLES)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=7, help="seed of the candidate draws")
    parser.add_argument("--first", type=int, default=8, help="random candidates besides the present sizes")
    parser.add_argument("--rounds", type=int, default=2, help="rounds of neighbours around the best")
    parser.add_argument("--per-round", type=int, default=6)
    parser.add_argument("--jobs", type=int, default=3, help="candidates at once, each ngspice run on one thread")
    parser.add_argument("--timeout", type=int, default=1800, help="seconds for one deck, a guard against a hang")
    parser.add_argument("--apply", action="store_true", help="write the best candidate's sizes into ip/")
    arguments = parser.parse_args()

    generator = random.Random(arguments.seed)
    WORK.mkdir(parents=True, exist_ok=True)
    records, best, seen = [], None, set()
    pending = [current_sizes()] + [random_candidate(generator) for _ in range(arguments.first)]
    index = 0
    for round_number in range(arguments.rounds + 1):
        # a repeat of an earlier candidate would only cost another access run
        fresh = []
        for sizes in pending:
            if size_key(sizes) not in seen:
                seen.add(size_key(sizes))
                fresh.append(sizes)
        with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(evaluate, index + k, sizes, arguments.timeout)
                       for k, sizes in enumerate(fresh)]
            for future in concurrent.futures.as_completed(futures):
                record = future.result()
                records.append(record)
                if best is None or record[3] < best[3]:
                    best = record
                number, sizes, figures, score, error = record
                shown = ", ".join(f"{key}={figures[key]:.4g}" for key in FIGURES if key in figures)
                print(f"candidate {number:3d} score {score:.4f} best {best[3]:.4f} "
                      f"{sizes} {shown} {error}", flush=True)
        index += len(fresh)
        if best is None or best[3] == math.inf:
            print("no candidate simulated; stopping", flush=True)
            break
        pending = []
        for _ in range(20 * arguments.per_round):
            if len(pending) == arguments.per_round:
                break
            moved = neighbour(best[1], generator)
            if size_key(moved) not in seen and moved not in pending:
                pending.append(moved)

    records.sort(key=lambda record: record[0])
    with RESULTS.open("w", newline="") as handle:
        handle.write("# generated by sizing/size.py (schematic stage at " + ", ".join(CORNERS)
                     + "); one row a candidate, failures too\n")
        writer = csv.writer(handle)
        writer.writerow(["candidate"] + list(VARIABLES) + FIGURES + ["score", "error"])
        for number, sizes, figures, score, error in records:
            writer.writerow([number] + [f"{sizes[name]:g}" for name in VARIABLES]
                            + [f"{figures[key]:.5g}" if key in figures else "" for key in FIGURES]
                            + ["failed" if score == math.inf else f"{score:.5f}", error])
    if best is None:
        return 1
    print(f"best candidate {best[0]} score {best[3]:.4f} sizes {best[1]}", flush=True)
    if arguments.apply and best[3] < math.inf:
        apply_sizes(best[1], ROOT / "ip")
        print("applied to ip/", flush=True)
    return 0 if best[3] < math.inf else 1


if __name__ == "__main__":
    sys.exit(main())
