#!/usr/bin/env python3
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
from characterise import SimulationFailed, parse_figures  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "efuse_read_model.sv", ROOT / "model" / "trip_tb.sv"]
MODEL_HALVINGS = 12
TRIP_DECK = ROOT / "bench" / "trip_normal.sp"


def search_range():
    """The normal trip deck's search range, read from its let lines."""
    text = TRIP_DECK.read_text()
    edges = []
    for name in ("low", "high"):
        found = re.search(rf"^let {name} = ([0-9.]+)$", text, re.MULTILINE)
        if not found:
            raise SimulationFailed(f"bench/trip_normal.sp sets no {name} edge of its search")
        edges.append(float(found.group(1)))
    return tuple(edges)


def trip_error_pct(model_ohm, transistor_ohm):
    for name, value in (("model", model_ohm), ("transistor", transistor_ohm)):
        if not math.isfinite(value) or value <= 0:
            raise SimulationFailed(f"{name} trip {value!r} is no resistance")
    return 100 * abs(model_ohm - transistor_ohm) / transistor_ohm


def model_trip(folder, parameters, margin="00", bounds=None, halvings=MODEL_HALVINGS):
    """Trip of the model in Icarus at one MARGIN code, bisected between bounds (Ohm)."""
    low, high = bounds or search_range()
    program = folder / "trip_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in MODEL_SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise SimulationFailed(f"iverilog exited {compile_run.returncode}: {compile_run.stderr[-300:]}")
    run = subprocess.run(["vvp", "-n", str(program), f"+model_params={parameters}", f"+margin={margin}",
                          f"+low={low:g}", f"+high={high:g}", f"+halvings={halvings}"],
                         capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "trip_tb.log").write_text(log)
    return characterise.parse_log(log, run.returncode, ["trip_ohm"], "model trip search")["trip_ohm"]


def transistor_trip(folder, header, netlist):
    """The normal trip deck of the trip_normal row, on the cells that signoff gives this bench."""
    deck = characterise.with_signoff_cells(TRIP_DECK.read_text(), header, netlist)
    return characterise.run_deck(folder, "trip_normal", deck, ["trip_ohm"])["trip_ohm"]


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"{name} is not set: the bench runs under signoff")
            return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    parameters = folder / "model.params"
    try:
        characterise.write_parameters(parameters, characterise.characterise(folder / "characterise", header, netlist))
        characterisation = resource.getrusage(resource.RUSAGE_CHILDREN)
        model_ohm = model_trip(folder, parameters)
        transistor_ohm = transistor_trip(folder, header, netlist)
        error = trip_error_pct(model_ohm, transistor_ohm)
    except SimulationFailed as failure:
        print(f"model bench failed: {failure}")
        return 1

    # PARAMETERS FOR THE LOG, THEN THE FIGURES
    print(f"parameters at {os.environ.get('SIGNOFF_CORNER', 'this corner')}:")
    print(parameters.read_text(), end="")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time: {usage.ru_utime + usage.ru_stime:.1f} s, of which characterisation "
          f"{characterisation.ru_utime + characterisation.ru_stime:.1f} s")
    print(f"model_trip_ohm = {model_ohm:.2f}")
    print(f"transistor_trip_ohm = {transistor_ohm:.2f}")
    print(f"trip_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
