"""Netlist lines for the decks that scripts write, and the measurements of the hand-written decks.

The measurements live in the decks in bench/. control_block cuts one out, so that the model's own
decks and the tests run the deck's lines and no copy of them.
"""
import pathlib
import textwrap

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"

T_RDEN = 10e-9          # RDEN rising edge in every reading deck
EDGE = 200e-12          # rise and fall of every driven pin
R_SOURCE = 500          # source impedance of every driven pin, Ohm


def eng(value):
    """Seconds or Ohms as an ngspice number with a suffix-free exponent."""
    return f"{value:.6g}"


def wrap(words, width=10, lead="+ "):
    return "\n".join(lead + " ".join(words[start:start + width]) for start in range(0, len(words), width))


def pwl(transitions, initial, vdd="vdd"):
    """A 0/1 pin as a PWL with real edges; transitions are (time, level) in time order."""
    points, level = [f"0 {{{initial}*{vdd}}}"], initial
    for time, new in transitions:
        if new != level:
            points += [f"{eng(time)} {{{level}*{vdd}}}", f"{eng(time + EDGE)} {{{new}*{vdd}}}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def drivers(pins):
    """pins: name -> source text. Each pin is driven through R_SOURCE."""
    lines = ["* PIN DRIVERS THROUGH A SOURCE IMPEDANCE"]
    for name, wave in pins.items():
        lines.append(f"V{name.lower()} drive_{name.lower()} 0 {wave}")
        lines.append(f"R{name.lower()} drive_{name.lower()} {name} {R_SOURCE}")
    return "\n".join(lines)


def control_block(deck, title):
    """The lines from '* TITLE' to '* END OF TITLE' in bench/deck, both kept, indentation removed.

    A deck without the block, or with it twice, raises ValueError."""
    lines = (BENCH / deck).read_text().split("\n")
    starts = [k for k, line in enumerate(lines) if line.strip() == f"* {title}"]
    ends = [k for k, line in enumerate(lines) if line.strip() == f"* END OF {title}"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"bench/{deck} does not hold the block {title} exactly once")
    return textwrap.dedent("\n".join(lines[starts[0]:ends[0] + 1]))
