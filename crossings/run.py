#!/usr/bin/env python3
"""Runs each block's shortest bench once at every crossing corner and tables what each printed."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/efuse_read.toml"
CORNERS = ["ss_cold_high_vdd", "ff_hot_low_vdd", "ff_res_high", "ss_res_low", "fs_res_low", "ss_res_high_hot"]
BENCHES = ["trip_normal", "trip_low_plain", "trip_high_plain", "fuse_voltage", "preamp_gain", "column_bbm",
           "ref_select_alone", "sense_latch_alone", "bias_mirror_alone", "access"]
OUT = ROOT / "build" / "crossings"
FIGURES = re.compile(r"^\S+ \S+: (.*)$")


def run(bench, corner):
    folder = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    first = (result.stdout.strip().splitlines() or [""])[0]
    match = FIGURES.match(first)
    if result.returncode != 0 or not match or "=" not in match.group(1):
        return bench, corner, f"FAILED: {first or result.stderr.strip()[-200:]}"
    return bench, corner, match.group(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in arguments.benches for corner in CORNERS]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        for bench, corner, text in pool.map(lambda job: run(*job), jobs):
            print(f"{bench:18s} {corner:18s} {text}", flush=True)
            rows.append((bench, corner, text))
    table = ["| bench | corner | figures |", "|---|---|---|"]
    table += [f"| {bench} | {corner} | {text} |" for bench, corner, text in rows]
    (OUT / "table.md").write_text("\n".join(table) + "\n")
    return 1 if any(text.startswith("FAILED") for _, _, text in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
