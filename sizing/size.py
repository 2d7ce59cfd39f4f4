#!/usr/bin/env python3
"""Schematic stage of the sizer: preamp input pair, mirror and clamps, scored through the trip and access decks.

Run from the project root (make size). Every candidate and its figures go to sizing/results.csv, failures too.
"""
import argparse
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
# value x scale, so the clamp replica keeps 1/6 of the clamp width and every VBP-gated PMOS one length.
MIRROR = r"XM(in|inc|fuse|fusec|ref|refc|clampb|clampbc|nref_p)"
VARIABLES = {
    "pair_w": ([50, 70, 100], [("preamp", r"XMin[pn]", "w", 1)]),
    "pair_l": ([1, 1.5, 2], [("preamp", r"XMin[pn]", "l", 1)]),
    "mirror_l": ([0.8, 1, 1.5], [("bias_mirror", MIRROR, "l", 1), ("bias_mirror", r"XMcas", "l", 2.5),
                                 ("preamp", r"XM(tail|sbias)", "l", 1)]),
    "clamp_w": ([32, 48, 64], [("bias_mirror", r"XMclamp[fr]", "w", 1), ("bias_mirror", r"XMreplica", "w", 1 / 6)]),
    "clamp_l": ([0.35, 0.5, 0.7], [("bias_mirror", r"XMclamp[fr]", "l", 1), ("bias_mirror", r"XMreplica", "l", 1)]),
}

# SCORE
OBJECTIVE = Objective("t_access_ns", weight=1 / 40)
CONSTRAINTS = [
    Constraint("trip_ohm", limit=60, weight=1 / 200, absolute=2000),   # normal trip within 3% of 2 kOhm
    Constraint("t_access_ns", limit=20, weight=1 / 20),                # stretch access time
]
WIDTH_AREA_MIN = 100   # pair W x L, um2, from its mismatch budget

DECKS = {"trip_normal.sp": ["trip_ohm"], "access.sp": ["t_access_ns", "t_as_ns", "t_cq_ns"]}
CORNER_SECTION = "tt"


def kit_header():
    """The kit's typical section with absolute include paths, plus the conditions of the typical corner."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines, inside = [], False
    for line in library.read_text().splitlines():
        stripped = line.strip()
        if stripped.lower() == f".lib {CORNER_SECTION}":
            inside = True
            continue
        if inside and stripped.lower().startswith(".endl"):
            break
        if inside and stripped.lower().startswith(".include"):
            path = stripped.split(None, 1)[1].strip("\"'")
            lines.append(f".include {library.parent / path}")
        elif inside and stripped.lower().startswith(".param"):
            lines.append(stripped)
    if not lines:
        raise RuntimeError(f"no section {CORNER_SECTION} in {library}")
    return "\n".join(lines + [".option seed=1", ".temp 27", ".param vdd=1.8"]) + "\n"


def current_sizes():
    sizes = {}
    for name, (_, targets) in VARIABLES.items():
        block, pattern, attribute, scale = targets[0]
        text = (ROOT / "ip" / f"{block}.spice").read_text()
        values = set()
        for line in text.splitlines():
            if re.match(pattern + r"\s", line):
                values.add(float(re.search(rf"\b{attribute}=([0-9.]+)", line).group(1)) / scale)
        if len(values) != 1:
            raise RuntimeError(f"{name}: expected one {attribute} on {pattern} in {block}, found {sorted(values)}")
        sizes[name] = values.pop()
    return sizes


def apply_sizes(sizes, ip_folder):
    """Rewrites the sized devices' w or l, with their junction areas, in copies of the block files."""
    blocks = {target[0] for _, targets in VARIABLES.values() for target in targets}
    for block in blocks:
        path = ip_folder / f"{block}.spice"
        lines = path.read_text().splitlines()
        for name, (_, targets) in VARIABLES.items():
            for owner, pattern, attribute, scale in targets:
                if owner != block:
                    continue
                for index, line in enumerate(lines):
                    if not re.match(pattern + r"\s", line):
                        continue
                    line = re.sub(rf"\b{attribute}=[0-9.]+", f"{attribute}={sizes[name] * scale:.4g}", line)
                    width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
                    fingers = re.search(r"\bnf=([0-9]+)", line)
                    finger = width / (int(fingers.group(1)) if fingers else 1)
                    # shared diffusion: about half the fingers' drains and sources, each 0.29 um long
                    strips = (int(fingers.group(1)) if fingers else 1) // 2 + 1
                    area, perimeter = 0.29 * finger * strips, 2 * (finger + 0.29) * strips
                    line = re.sub(r"\bad=[0-9.]+", f"ad={area:.4g}", line)
                    line = re.sub(r"\bas=[0-9.]+", f"as={area:.4g}", line)
                    line = re.sub(r"\bpd=[0-9.]+", f"pd={perimeter:.4g}", line)
                    line = re.sub(r"\bps=[0-9.]+", f"ps={perimeter:.4g}", line)
                    lines[index] = line
        path.write_text("\n".join(lines) + "\n")


def run_deck(folder, deck, names, header, timeout):
    text = (ROOT / "bench" / deck).read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    title, body = text.split("\n", 1)
    run = folder / "bench" / deck
    run.write_text(f"{title}\n{header}{body}")
    # the kit's start-up settings (HSPICE compatibility, which its models and junction units expect)
    kit_init = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    (run.parent / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", run.name], cwd=run.parent, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "bench" / (deck + ".log")).write_text(log)
    if result.returncode != 0:
        raise SimulationFailed(f"{deck}: ngspice exited {result.returncode}")
    return parse_figures(log, names)


def evaluate(index, sizes, header, timeout):
    folder = WORK / f"candidate_{index:03d}"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "bench").mkdir(parents=True)
    shutil.copytree(ROOT / "ip", folder / "ip")
    apply_sizes(sizes, folder / "ip")
    figures, error = {}, ""
    try:
        for deck, names in DECKS.items():
            figures.update(run_deck(folder, deck, names, header, timeout))
        score = figure_of_merit(figures, OBJECTIVE, CONSTRAINTS)
    except (SimulationFailed, subprocess.TimeoutExpired, KeyError, ValueError) as failure:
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--first", type=int, default=8, help="random candidates besides the present sizes")
    parser.add_argument("--rounds", type=int, default=2, help="rounds of neighbours around the best")
    parser.add_argument("--per-round", type=int, default=6)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--timeout", type=int, default=1800, help="seconds for one deck, a guard against a hang")
    parser.add_argument("--apply", action="store_true", help="write the best candidate's sizes into ip/")
    arguments = parser.parse_args()

    generator = random.Random(arguments.seed)
    header = kit_header()
    WORK.mkdir(parents=True, exist_ok=True)
    records, best = [], None
    pending = [current_sizes()] + [random_candidate(generator) for _ in range(arguments.first)]
    index = 0
    for round_number in range(arguments.rounds + 1):
        with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(evaluate, index + k, sizes, header, arguments.timeout)
                       for k, sizes in enumerate(pending)]
            for future in concurrent.futures.as_completed(futures):
                record = future.result()
                records.append(record)
                if best is None or record[3] < best[3]:
                    best = record
                number, sizes, figures, score, error = record
                shown = ", ".join(f"{key}={value:.4g}" for key, value in sorted(figures.items()))
                print(f"candidate {number:3d} score {score:.4f} best {best[3]:.4f} "
                      f"{sizes} {shown} {error}", flush=True)
        index += len(pending)
        if best[3] == math.inf:
            print("no candidate simulated; stopping", flush=True)
            break
        pending = [neighbour(best[1], generator) for _ in range(arguments.per_round)]

    records.sort(key=lambda record: record[0])
    with RESULTS.open("w", newline="") as handle:
        handle.write("# generated by sizing/size.py (schematic stage, tt); one row a candidate\n")
        writer = csv.writer(handle)
        figure_names = sorted({name for names in DECKS.values() for name in names})
        writer.writerow(["candidate"] + list(VARIABLES) + figure_names + ["score", "error"])
        for number, sizes, figures, score, error in records:
            writer.writerow([number] + [sizes[name] for name in VARIABLES]
                            + [f"{figures[name]:.5g}" if name in figures else "" for name in figure_names]
                            + ["failed" if score == math.inf else f"{score:.5f}", error])
    print(f"best candidate {best[0]} score {best[3]:.4f} sizes {best[1]}", flush=True)
    if arguments.apply and best[3] < math.inf:
        apply_sizes(best[1], ROOT / "ip")
        print("applied to ip/", flush=True)
    return 0 if best[3] < math.inf else 1


if __name__ == "__main__":
    sys.exit(main())
