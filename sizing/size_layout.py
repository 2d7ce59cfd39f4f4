#!/usr/bin/env python3
"""Layout stage of the sizer: the best schematic candidates drawn, extracted and scored again on the same runs."""
import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from sizing import size  # noqa: E402
from sizing.ngspice_output import SimulationFailed  # noqa: E402
from sizing.score import figure_of_merit  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from merge_fingers import MergeFailed, merge  # noqa: E402

ROOT = size.ROOT
RESULTS = ROOT / "sizing" / "results_layout.csv"
WORK = ROOT / "build" / "sizing" / "layout"
CONFIG = "sizing/layout_stage.toml"
LAYOUT_SCRIPTS = [f"layout/{cell}.tcl" for cell in ("bias_mirror", "ref_select", "preamp", "sense_latch")]
ENVIRONMENT = {"pair_w": "PAIR_W", "pair_l": "PAIR_L", "mirror_l": "MIRROR_L",   # read by preamp.tcl, bias_mirror.tcl
               "clamp_w": "CLAMP_W", "clamp_l": "CLAMP_L"}
COUNT_MAX = 12
JOBS_MAX = 3   # shared machine

# SCORE
# The extracted candidates run every deck and corner of the schematic stage (tt, sf_hot and the
# res-high crossing at 125 C), so both columns are scored with the same objective and constraints.
RUNS = size.RUNS
FIGURES = size.FIGURES
CONSTRAINTS = size.CONSTRAINTS
ELEMENT = re.compile(r"^[XMCRDQL][!-~]*([ \t]+[!-~]+){2,}$", re.IGNORECASE)   # printable names and values


class LayoutFailed(Exception):
    pass


def subcircuit_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.IGNORECASE | re.MULTILINE)
    return match.group(1).split() if match else None


def check_netlist(path, cell, ports):
    """Raises LayoutFailed unless path holds subcircuit cell with these ports, its devices and its .ends."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutFailed(f"{cell}: no extracted netlist {path.name}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LayoutFailed(f"{cell}: the extracted netlist is empty")
    found = subcircuit_ports(text, cell)
    if found is None:
        raise LayoutFailed(f"{cell}: the extracted netlist has no subcircuit {cell}")
    if found != ports:
        raise LayoutFailed(f"{cell}: extracted ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I))
    body, ended = [], False
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.lower().startswith(".ends"):
            ended = True
            break
        if stripped and not stripped.startswith(("*", "+")):
            body.append(stripped)
    if not ended:
        raise LayoutFailed(f"{cell}: the extracted netlist is cut short, no .ends")
    garbled = [line for line in body if not ELEMENT.match(line)]
    if garbled:
        raise LayoutFailed(f"{cell}: garbled line in the extracted netlist: {garbled[0][:80]}")
    if not any(line[0] in "XxMm" for line in body):
        raise LayoutFailed(f"{cell}: the extracted netlist holds no transistor")


def draw(folder, sizes, timeout):
    """Runs every block's layout script with the candidate's sizes; the cells drawn are the GDS files they wrote."""
    environment = dict(os.environ, LAYOUT_OUT=str(folder / "layout"))
    environment.update({ENVIRONMENT[name]: f"{value:g}" for name, value in sizes.items()})
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    log = ""
    for script in LAYOUT_SCRIPTS:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script],
                                cwd=ROOT, env=environment, capture_output=True, text=True, timeout=timeout)
        log += f"# {script}\n" + result.stdout + result.stderr
        (folder / "layout.log").write_text(log)
        if result.returncode != 0:
            raise LayoutFailed(f"{script} exited {result.returncode}, see layout.log")
    cells = sorted(path.stem for path in (folder / "layout").glob("*.gds"))
    if not cells:
        raise LayoutFailed("the layout scripts wrote no cell")
    return cells


def extract(folder, number, cells, timeout):
    relative = folder.relative_to(ROOT)
    command = ["signoff", "extract", CONFIG, "-D", f"cand={number}", "-j", "1",
               "--out", str(relative / "extract_log"), "--to", str(relative / "extracted")] + cells
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (folder / "extract.log").write_text(output)
    failures = [line.split(None, 1)[1] for line in output.splitlines() if line.startswith("FAIL")]
    if failures:
        raise LayoutFailed(failures[0])
    if result.returncode != 0:
        raise LayoutFailed(f"signoff extract exited {result.returncode}, see extract.log")
    for cell in cells:
        ports = subcircuit_ports((folder / "ip" / f"{cell}.spice").read_text(), cell)
        check_netlist(folder / "extracted" / f"{cell}.spice", cell, ports)
    return merged_netlists(folder, cells)


def merged_netlists(folder, cells):
    """Each extracted netlist with its fingers merged, as make layout writes them for the sign-off runs."""
    netlists = {}
    for cell in cells:
        try:
            text, _, _ = merge((folder / "extracted" / f"{cell}.spice").read_text())
        except MergeFailed as failure:
            raise LayoutFailed(f"{cell}: {failure}") from None
        path = folder / "merged" / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* generated by scripts/merge_fingers.py from extracted/{cell}.spice\n" + text)
        netlists[cell] = f"merged/{cell}.spice"
    return netlists


def evaluate(number, sizes, timeout, seed):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = WORK / f"cand_{number}"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "bench").mkdir(parents=True)
    shutil.copytree(ROOT / "ip", folder / "ip")
    figures, cells, error = {}, [], ""
    try:
        size.apply_sizes(sizes, folder / "ip")
        cells = draw(folder, sizes, timeout)
        netlists = extract(folder, number, cells, timeout)
        for deck, corner, names in RUNS:
            figures.update(size.run_deck(folder, deck, corner, names, timeout, seed, netlists))
        score = figure_of_merit(figures, size.OBJECTIVE, CONSTRAINTS)
    except (LayoutFailed, SimulationFailed, subprocess.TimeoutExpired, OSError, KeyError, ValueError,
            RuntimeError) as failure:
        error = str(failure).splitlines()[0]
        score = math.inf
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    return number, cells, figures, score, error, seconds


def best_candidates(path, count):
    """The count best distinct candidates of the schematic stage, best first."""
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    missing = [name for name in list(size.VARIABLES) + FIGURES if rows and name not in rows[0]]
    if not rows or missing:
        raise SystemExit(f"{path.relative_to(ROOT)} lacks {', '.join(missing) or 'rows'}; run make size first")
    rows = [row for row in rows if row["score"] != "failed"]
    rows.sort(key=lambda row: (float(row["score"]), int(row["candidate"])))
    chosen, seen = [], set()
    for row in rows:
        sizes = {name: float(row[name]) for name in size.VARIABLES}
        if size.size_key(sizes) in seen:
            continue
        seen.add(size.size_key(sizes))
        figures = {key: float(row[key]) for key in FIGURES}
        chosen.append({"number": int(row["candidate"]), "sizes": sizes, "schematic": figures,
                       "stage_score": float(row["score"]),
                       "schematic_score": figure_of_merit(figures, size.OBJECTIVE, CONSTRAINTS)})
        if len(chosen) == count:
            break
    return chosen


def label(key):
    return key.split(".", 1)[1].split("@")[0]


def shown(figures):
    return ", ".join(f"{label(key)} {figures[key]:.5g}" for key in FIGURES if key in figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--count", type=int, default=8, help=f"best schematic candidates to draw, at most {COUNT_MAX}")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX, help=f"candidates at once, at most {JOBS_MAX}")
    parser.add_argument("--seed", type=int, default=1, help="ngspice's seed in every deck")
    parser.add_argument("--timeout", type=int, default=1800, help="seconds for one tool run, a guard against a hang")
    arguments = parser.parse_args()
    if not 1 <= arguments.count <= COUNT_MAX:
        parser.error(f"--count must be 1 to {COUNT_MAX}")
    if not 1 <= arguments.jobs <= JOBS_MAX:
        parser.error(f"--jobs must be 1 to {JOBS_MAX}")

    candidates = best_candidates(size.RESULTS, arguments.count)
    by_number = {candidate["number"]: candidate for candidate in candidates}
    WORK.mkdir(parents=True, exist_ok=True)
    print(f"drawing {len(candidates)} candidates: {' '.join(str(number) for number in by_number)}", flush=True)

    # CANDIDATES
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(evaluate, candidate["number"], candidate["sizes"], arguments.timeout, arguments.seed)
                   for candidate in candidates]
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            number, cells, figures, score, error, seconds = future.result()
            candidate = by_number[number]
            candidate.update(cells=cells, extracted=figures, extracted_score=score, error=error, cpu_s=seconds)
            verdict = f"FAILED {error}" if score == math.inf else f"score {score:.4f}, {shown(figures)}"
            print(f"[{done}/{len(candidates)}] candidate {number}: {verdict} "
                  f"(schematic {candidate['schematic_score']:.4f}; {' '.join(cells) or 'no cell'}; "
                  f"{seconds:.0f} s CPU)", flush=True)

    # RESULTS
    with RESULTS.open("w", newline="") as handle:
        handle.write("# generated by sizing/size_layout.py from sizing/results.csv; scores on the runs of the "
                     "schematic stage, schematic and extracted; failures too\n")
        writer = csv.writer(handle)
        writer.writerow(["candidate"] + list(size.VARIABLES) + ["cells"]
                        + [f"schematic:{key}" for key in FIGURES] + [f"extracted:{key}" for key in FIGURES]
                        + ["score_schematic", "score_extracted", "score_schematic_stage", "cpu_s", "error"])
        for candidate in candidates:
            extracted = candidate["extracted"]
            writer.writerow([candidate["number"]] + [f"{candidate['sizes'][name]:g}" for name in size.VARIABLES]
                            + [" ".join(candidate["cells"])]
                            + [f"{candidate['schematic'][key]:.5g}" for key in FIGURES]
                            + [f"{extracted[key]:.5g}" if key in extracted else "" for key in FIGURES]
                            + [f"{candidate['schematic_score']:.5f}",
                               "failed" if candidate["extracted_score"] == math.inf
                               else f"{candidate['extracted_score']:.5f}",
                               f"{candidate['stage_score']:.5f}", f"{candidate['cpu_s']:.0f}", candidate["error"]])

    # SUMMARY
    schematic_best = candidates[0]
    print(f"schematic optimum: candidate {schematic_best['number']} {schematic_best['sizes']} "
          f"score {schematic_best['schematic_score']:.4f} ({shown(schematic_best['schematic'])})")
    ranked = sorted((candidate for candidate in candidates if candidate["extracted_score"] < math.inf),
                    key=lambda candidate: (candidate["extracted_score"], candidate["number"]))
    if not ranked:
        print("no candidate was drawn, extracted and simulated; see the errors above", flush=True)
        return 1
    extracted_best = ranked[0]
    print(f"extracted optimum: candidate {extracted_best['number']} {extracted_best['sizes']} "
          f"score {extracted_best['extracted_score']:.4f} ({shown(extracted_best['extracted'])})")
    gaps = [f"{label(key)} {extracted_best['extracted'][key] - schematic_best['schematic'][key]:+.4g}"
            for key in FIGURES]
    print(f"gap, extracted optimum less schematic optimum: score "
          f"{extracted_best['extracted_score'] - schematic_best['schematic_score']:+.4f}, {', '.join(gaps)}")
    if schematic_best in ranked:
        print(f"schematic optimum ranks {ranked.index(schematic_best) + 1} of {len(ranked)} extracted candidates "
              f"(extracted score {schematic_best['extracted_score']:.4f})", flush=True)
    else:
        print(f"schematic optimum failed the layout stage: {schematic_best['error']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
