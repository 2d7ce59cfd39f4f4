#!/usr/bin/env python3
"""Plots the column selects around a column change at ss_cold and ff_hot from fresh signoff sim runs."""
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["ss_cold", "ff_hot"]
WINDOW = (19e-9, 30e-9)     # the change from column 0 to column 1 at 20 ns


def run(corner):
    out = ROOT / "build" / "plots" / f"column_bbm.{corner}"
    command = ["signoff", "sim", "signoff/efuse_read.toml", "column_bbm", "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else result.stderr[-300:])
    data = out / "spec" / "column_bbm" / corner / "column_bbm.txt"
    if result.returncode != 0 or not data.exists():
        raise SystemExit(f"no waveform for {corner}")
    rows = [list(map(float, line.split())) for line in data.read_text().splitlines() if line.strip()]
    # wrdata writes time and value for every vector: sel0, sel0_b, sel1, sel1_b
    return [[row[0] for row in rows]] + [[row[2 * k + 1] for row in rows] for k in range(4)]


def main():
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(8, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        time, sel0, sel0_b, sel1, sel1_b = run(corner)
        keep = [k for k, t in enumerate(time) if WINDOW[0] <= t <= WINDOW[1]]
        ns = [time[k] * 1e9 for k in keep]
        for values, label, style in [(sel0, "sel0", "-"), (sel0_b, "sel0_b", "--"),
                                     (sel1, "sel1", "-"), (sel1_b, "sel1_b", "--")]:
            axis.plot(ns, [values[k] for k in keep], style, label=label)
        axis.set_title(f"column 0 to 1, {corner} (schematic)")
        axis.set_xlabel("time (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("V")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    target = ROOT / "doc" / "column_bbm.png"
    figure.savefig(target, dpi=90)
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
