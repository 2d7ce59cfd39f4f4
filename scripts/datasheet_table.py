#!/usr/bin/env python3
"""Types out the datasheet's table of rows from the values that signoff runs wrote (spec/values.csv).

python3 scripts/datasheet_table.py --source "CI run of commit X=build/signoff/efuse_read/spec/values.csv" \
    [--source "LABEL=PATH" ...] > doc/datasheet_rows.rst

A row takes its values from the first source that holds it.
"""
import argparse
import csv
import pathlib
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff/efuse_read.limits.toml", ROOT / "signoff/efuse_read.toml"]

# WHAT EACH ROW IS TAKEN ON
# The read path's benches simulate every block from its extraction and the DOUT load, a kit cell,
# from its schematic; signoff words such mixed runs as "schematic" and a run of drawn blocks alone
# as "configured".
SOURCES = {
    "model_trip_error": "model against extracted",
    "model_scan": "model",
    "logic_reset": "RTL",
    "flow_setup_slack": "routed layout",
    "flow_hold_slack": "routed layout",
    "flow_violations": "routed layout",
}
NETLISTS = {"schematic": "extracted blocks", "configured": "extracted blocks"}


class TableError(Exception):
    pass


def read_rows(configs):
    """Every [[spec]] row of the configurations, in their order."""
    rows = []
    for path in configs:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(str(p) for p in configs))
    return rows


def read_values(path):
    """row name -> list of (where, value, netlist). A line that does not parse stops the table."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise TableError(f"{path}:{number}: {len(line)} fields")
            name, where, value, _, netlist = line
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            values.setdefault(name, []).append((where, number_value, netlist))
    return values


def typical(entries):
    """The value at tt, or the mean of the tt samples; None where the row has no tt run."""
    plain = [value for where, value, _ in entries if where == "tt" or where.startswith("tt, ")]
    if plain:
        return plain[0]
    sampled = [value for where, value, _ in entries if where.startswith("tt sample ")]
    if sampled:
        return statistics.fmean(sampled)
    return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, sources):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 16 9 9 9 8 27",
        "",
        "   * - Row",
        "     - Limit",
        "     - Min",
        "     - Typical",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    missing = []
    for row in rows:
        entries, run = next(((values[row["name"]], run) for run, values in sources if row["name"] in values),
                            (None, None))
        if not entries:
            missing.append(row["name"])
            low = high = middle = None
            source = "not in this run"
        else:
            numbers = [value for _, value, _ in entries]
            low, high, middle = min(numbers), max(numbers), typical(entries)
            netlists = {netlist for _, _, netlist in entries}
            kind = SOURCES.get(row["name"]) or " and ".join(sorted({NETLISTS.get(n, n) for n in netlists}))
            source = f"{kind}, {run}"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines += [
            f"   * - {name}",
            f"     - {limit_text(row)}",
            f"     - {number(low)}",
            f"     - {number(middle)}",
            f"     - {number(high)}",
            f"     - {row.get('unit', '')}",
            f"     - {source}",
        ]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", action="append", required=True,
                        help="LABEL=PATH: the run that wrote a values.csv, named in the table, and the file")
    parser.add_argument("--config", action="append", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        sources = []
        for item in args.source:
            run, separator, path = item.partition("=")
            if not separator or not run or not path:
                raise TableError(f"--source {item!r} is not LABEL=PATH")
            sources.append((run, read_values(pathlib.Path(path))))
        text, missing = table(read_rows(args.config or CONFIGS), sources)
    except (OSError, TableError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    runs = "; ".join(run for run, _ in sources)
    print(f".. generated by scripts/datasheet_table.py from the values of: {runs}\n")
    print(text, end="")
    for name in missing:
        print(f"datasheet_table: row {name} has no value in any source", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
