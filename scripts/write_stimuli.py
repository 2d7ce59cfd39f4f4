#!/usr/bin/env python3
"""Writes the long stimuli of the benches as includes beside the decks in bench/.

The decks themselves are hand-written. What is written here is only what is too long to type:
the address, margin and clock sequences of the reading decks and their 64 bench fuses.
Run it from the project root: python3 scripts/write_stimuli.py
"""
import pathlib
import sys

from deck_blocks import EDGE, R_SOURCE, T_RDEN, eng

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"
NOTE = "* Written by scripts/write_stimuli.py for {deck}; edit the script, not this file."

# READ TIMING
T_EN = 1e-6             # first strobe this long after RDEN
PERIOD = 100e-9         # 10 MHz read clock
T_HIGH = 50e-9          # CLK high phase
SETUP = 35e-9           # address and MARGIN change this long before the rising edge

MARGIN_CODES = {"normal": (0, 0), "low": (1, 0), "high": (0, 1), "normal11": (1, 1)}  # (MARGIN0, MARGIN1)

# 64-BIT PATTERN OF THE READ AND ROW SCAN DECKS
PATTERN = 0x9E3779B97F4A7C15
READ_ORDER = [(k * 37) % 64 for k in range(64)]     # every address once, with row and column changes
MARGIN11_READ = 40                                 # this read is taken at MARGIN 11

# ACCESS DECK
ACCESS_PERIOD = 200e-9
ACCESS_FUSES = {0: 200, 21: 10e3, 42: 200, 63: 10e3}
ACCESS_READS = [(0, "normal"), (21, "normal"), (42, "normal"), (63, "high"), (0, "high"),
                (21, "low"), (42, "low"), (63, "normal"), (0, "normal")]

# FUSE VOLTAGE DECK: open first, intact-open and open-intact column changes, row changes
VOLTAGE_FUSES = {1: 1e9, 2: 200, 3: 1e6, 20: 100e3, 37: 10e3, 36: 50}
VOLTAGE_SEQUENCE = [1, 2, 1, 3, 20, 37, 36, 1]

# ROW SCAN: one row holds an intact fuse at 1 kOhm and a blown fuse at 2.5 kOhm
SCAN_LOW_BIT = 5
SCAN_HIGH_BIT = 12


def wrapped(head, words, width=140):
    """head, then the words on continuation lines of at most about width characters"""
    lines = [head]
    for word in words:
        if len(lines) == 1 or len(lines[-1]) + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines)


def source(name, points):
    """One pin's driver, a PWL through R_SOURCE; points are (time text, level text) pairs."""
    pin = name.lower()
    wave = wrapped(f"V{pin} drive_{pin} 0 pwl(", [f"{time} {level}" for time, level in points]) + " )"
    return f"{wave}\nR{pin} drive_{pin} {name} {R_SOURCE}"


def steps(transitions, initial):
    """A 0/1 pin with real edges; transitions are (time, level) in time order."""
    points, level = [("0", f"{{{initial}*vdd}}")], initial
    for time, new in transitions:
        if new != level:
            points += [(eng(time), f"{{{level}*vdd}}"), (eng(time + EDGE), f"{{{new}*vdd}}")]
            level = new
    return points


def read_sources(reads, strobes):
    """CLK, A0 to A5 and MARGIN for reads of (address, margin) at the given rising edges."""
    clock = []
    for strobe in strobes:
        clock += [(strobe, 1), (strobe + T_HIGH, 0)]
    lines = ["* CLOCK, ADDRESS AND MARGIN, EACH CHANGED 35 NS BEFORE ITS RISING EDGE", source("CLK", steps(clock, 0))]
    first_address, first_margin = reads[0]
    for bit in range(6):
        changes = [(strobe - SETUP, (address >> bit) & 1) for (address, _), strobe in zip(reads[1:], strobes[1:])]
        lines.append(source(f"A{bit}", steps(changes, (first_address >> bit) & 1)))
    for position, name in enumerate(["MARGIN0", "MARGIN1"]):
        changes = [(strobe - SETUP, MARGIN_CODES[margin][position]) for (_, margin), strobe in zip(reads[1:], strobes[1:])]
        lines.append(source(name, steps(changes, MARGIN_CODES[first_margin][position])))
    return "\n".join(lines)


def fuses(values, title="* BENCH FUSES"):
    return "\n".join([title] + [f"Rfuse{bit} FUSE{bit} 0 {value}" for bit, value in enumerate(values)])


def pattern_fuses(pattern):
    """Blown bits from 10 kOhm to 1 MOhm, intact bits from 50 to 200 Ohm."""
    values, intact, blown = [], 0, 0
    for bit in range(64):
        if (pattern >> bit) & 1:
            values.append(eng(10e3 * 100 ** ((blown % 9) / 8)))
            blown += 1
        else:
            values.append(eng(50 + 150 * (intact % 8) / 7))
            intact += 1
    return values


def checkerboard(bit):
    return ((bit >> 4) + (bit & 15)) & 1


def strobes_for(count, period=PERIOD):
    return [T_RDEN + T_EN + k * period for k in range(count)]


def read_stimulus():
    reads = [(address, "normal11" if k == MARGIN11_READ else "normal") for k, address in enumerate(READ_ORDER)]
    return read_sources(reads, strobes_for(64)) + "\n\n" + fuses(pattern_fuses(PATTERN))


def checkerboard_stimulus():
    values = [f"{{200 + 9800 * abs(inverse - {checkerboard(bit)})}}" for bit in range(64)]
    return (read_sources([(address, "normal") for address in range(64)], strobes_for(64)) + "\n\n"
            + fuses(values, "* BENCH FUSES, 200 OHM AND 10 KOHM, INVERTED WHEN inverse=1"))


def access_stimulus():
    """The change times follow the deck parameter setup, so each is written as strobe minus setup."""
    strobes = strobes_for(len(ACCESS_READS), ACCESS_PERIOD)
    clock = []
    for strobe in strobes:
        clock += [(strobe, 1), (strobe + T_HIGH, 0)]
    lines = ["* CLOCK, ADDRESS AND MARGIN, EACH CHANGED setup BEFORE ITS RISING EDGE", source("CLK", steps(clock, 0))]
    for name in [f"A{bit}" for bit in range(6)] + ["MARGIN0", "MARGIN1"]:
        if name.startswith("A"):
            levels = [(address >> int(name[1:])) & 1 for address, _ in ACCESS_READS]
        else:
            levels = [MARGIN_CODES[margin][name == "MARGIN1"] for _, margin in ACCESS_READS]
        points = [("0", f"{{{levels[0]}*vdd}}")]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                points += [(f"{{{eng(strobes[k])}-setup}}", f"{{{levels[k - 1]}*vdd}}"),
                           (f"{{{eng(strobes[k] + EDGE)}-setup}}", f"{{{levels[k]}*vdd}}")]
        lines.append(source(name, points))
    values = [eng(ACCESS_FUSES[bit]) if bit in ACCESS_FUSES else ("200" if checkerboard(bit) == 0 else "10k")
              for bit in range(64)]
    return "\n".join(lines) + "\n\n" + fuses(values)


def fuse_voltage_stimulus():
    reads = [(address, margin) for margin in ("normal", "low", "high") for address in VOLTAGE_SEQUENCE]
    values = [eng(VOLTAGE_FUSES.get(bit, 200)) for bit in range(64)]
    return read_sources(reads, strobes_for(len(reads))) + "\n\n" + fuses(values)


def standby_stimulus():
    return fuses([eng(200 if checkerboard(bit) == 0 else 10e3) for bit in range(64)])


def scan_map():
    values = pattern_fuses(PATTERN)
    values[SCAN_LOW_BIT] = eng(1e3)
    values[SCAN_HIGH_BIT] = eng(2.5e3)
    expected = (PATTERN & ~(1 << SCAN_LOW_BIT)) | (1 << SCAN_HIGH_BIT)
    return values, expected


def row_scan_stimulus():
    return fuses(scan_map()[0])


def row_scan_map():
    return f"""// Written by scripts/write_stimuli.py; edit the script, not this file.
localparam logic [63:0] MAP = 64'h{scan_map()[1]:016X};
localparam logic [5:0] LOW_BIT = 6'd{SCAN_LOW_BIT};
localparam logic [5:0] HIGH_BIT = 6'd{SCAN_HIGH_BIT};
"""


def main():
    includes = {
        "read": read_stimulus(),
        "checkerboard": checkerboard_stimulus(),
        "access": access_stimulus(),
        "fuse_voltage": fuse_voltage_stimulus(),
        "standby": standby_stimulus(),
        "row_scan": row_scan_stimulus(),
    }
    for deck, text in includes.items():
        (BENCH / f"{deck}_stimulus.inc").write_text(NOTE.format(deck=f"bench/{deck}.sp") + "\n" + text + "\n")
        print(f"wrote bench/{deck}_stimulus.inc")
    (BENCH / "row_scan_map.svh").write_text(row_scan_map())
    print("wrote bench/row_scan_map.svh")
    return 0


if __name__ == "__main__":
    sys.exit(main())
