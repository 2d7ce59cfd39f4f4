#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import deck_blocks as benches  # noqa: E402
from sizing.ngspice_output import SimulationFailed, parse_figures  # noqa: E402

CODES = ["00", "01", "10", "11"]          # MARGIN[1:0] as on the pins

TAPS = {"00": 2000, "01": 500, "10": 4000, "11": 2000}   # the specification's taps, reference loads of the first pass
START_FUSE = 0.8          # first fuse, as a share of the tap: below the clamp ceiling at every code
SPREAD = 0.03             # the two Norton points sit this far either side of the reference level
CENTRING_PASSES = 4
TAP_SHARE = 0.05          # a tap conducts when its top node is above this share of SNR

# SETTLING AFTER AN ADDRESS STEP
# (time of the step, address after it); fuses of 200 Ohm and 10 kOhm, so every step swings SNF
# between an intact and a blown level, once on a column change and once on a row change
SETTLE_FUSES = {0: 200, 1: 10e3, 17: 200, 16: 10e3}
SETTLE_STEPS = [(5e-9, 1), (45e-9, 17), (85e-9, 16)]
SETTLE_STOP = 125e-9
SETTLE_BAND = 0.01        # V; SNF is settled once it stays within this of its level before the next step
SETTLE_QUIET = 5e-9       # SNF must hold its level this long before the next step

# WAKE-UP
WAKE_STROBE = 1.2e-6      # a first strobe this long after RDEN, beyond the 1 us budget so a slow corner still settles

# CLOCK TO DOUT
LATCH_STROBES = [40e-9, 90e-9, 140e-9, 190e-9]
LATCH_HIGH = 25e-9
LATCH_LEVEL = 0.23        # normal sense level, V
LATCH_SENSE = 5e-3        # each input this far off the level, so 10 mV of sense difference


# NGSPICE
def spiceinit(folder):
    """Start-up file that signoff's own runs use, so plain runs read the kit as they do."""
    init = folder / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    return init


def run_deck(folder, name, deck, names):
    """Writes and runs one deck in folder; returns its figures, raising SimulationFailed on any failure."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit(folder)))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return parse_log(log, result.returncode, names, name)


def parse_log(log, returncode, names, name="deck"):
    if returncode != 0:
        raise SimulationFailed(f"{name}: ngspice exited {returncode}: {log[-300:]}")
    try:
        return parse_figures(log, names)
    except SimulationFailed as failure:
        raise SimulationFailed(f"{name}: {failure}") from None


def with_signoff_cells(deck, header, netlist):
    """A project deck with its own block includes swapped for the corner's header and the listed cells."""
    title, rest = deck.split("\n", 1)
    kept = [line for line in rest.split("\n") if not line.startswith(".include ../ip/")]
    if len(kept) == len(rest.split("\n")):
        raise ValueError("deck includes no project block")
    return "\n".join([title, f".include {header}", f".include {netlist}"] + kept)


def includes(header, netlist):
    return "\n".join([f".include {header}", f".include {netlist}",
                      ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"])


def core(addresses=(0,)):
    """Control, sense core and the column paths, with a fuse node at each given address and VSS elsewhere."""
    fuse_nodes = [f"FUSE{bit}" if bit in addresses else "0" for bit in range(64)]
    return f"""* CONTROL AND SENSE CORE
Xcontrol VDD 0 RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI read_control
Xbias VDD 0 IBIAS EN ENB SEL_HI SNF SNR VBP VBPC bias_mirror
Xref VDD 0 SNR SEL_LO SEL_NOM SEL_HI ref_select
Xpreamp VDD 0 SNF SNR OUTP OUTN VBP EN preamp
Xlatch VDD 0 CLKI OUTP OUTN DOUT sense_latch
Xload DOUT 0 0 VDD VDD dout_load sky130_fd_sc_hd__inv_1

* COLUMN PATHS
Xcolumn VDD 0 A0 A1 A2 A3 EN SNF
{benches.wrap([f"BL{c}" for c in range(16)])}
+ column_mux
Xrow VDD 0 A4 A5 EN WL0 WL1 WL2 WL3 row_driver
Xarray 0 {" ".join(f"BL{c}" for c in range(16))}
+ WL0 WL1 WL2 WL3
{benches.wrap(fuse_nodes)}
+ fuse_array"""


ADDRESS_ZERO = {f"A{bit}": "0" for bit in range(6)}


def margin_levels(code):
    """MARGIN0 and MARGIN1 pin levels (0 or 1) of a code written MARGIN[1:0]."""
    return int(code[1]), int(code[0])


# BRANCH CURRENTS AND PATH RESISTANCES
# Two copies share the MARGIN pins. The first is the core with its real fuse and reference paths.
# The second is control and bias_mirror alone, its SNR on a resistor that stands for the reference
# path, so the reference branch's current is known from its load.
def branches_deck(header, netlist, loads):
    """loads: code -> list of (fuse resistance, reference load) operating points."""
    lines = []
    for code, points in loads.items():
        # alter takes no expression, so a high pin is the corner's supply from .csparam
        margin0, margin1 = ("$&supply" if level else "0" for level in margin_levels(code))
        lines += [f"* MARGIN {code}", f"alter vmargin0 = {margin0}", f"alter vmargin1 = {margin1}"]
        for index, (fuse, load) in enumerate(points):
            lines += [f"alter rfuse = {fuse:.9g}", f"alter rload_r = {load:.9g}", "op"]
            for name, node in [("snf", "snf"), ("fuse", "fuse0"), ("snr", "snr"), ("lo", "xref.lo_3"),
                               ("nom", "xref.nom_3"), ("hi", "xref.hi_3"), ("load", "snr_n")]:
                lines += [f"let c{code}_{index}_{name} = v({node})",
                          f'echo "c{code}_{index}_{name} = $&c{code}_{index}_{name}"']
    control = "\n".join(lines)
    return f"""efuse_read model: branch currents and path resistances at each MARGIN code
{includes(header, netlist)}

* SUPPLIES AND BIAS SINKS, 10 uA WITH FINITE OUTPUT RESISTANCE
Vdd VDD 0 {{vdd}}
Ibias IBIAS 0 10u
Rbias_out IBIAS 0 20Meg
Ibias_n IBIAS_N 0 10u
Rbias_out_n IBIAS_N 0 20Meg

{benches.drivers(dict({"RDEN": "{vdd}", "CLK": "0", "MARGIN0": "0", "MARGIN1": "0"}, **ADDRESS_ZERO))}

{core()}
Rfuse FUSE0 0 {TAPS["00"]}

* CONTROL AND BIAS ON LOADS
Xcontrol_n VDD 0 RDEN CLK MARGIN0 MARGIN1 EN_N ENB_N CLKI_N SEL_LO_N SEL_NOM_N SEL_HI_N read_control
Xbias_n VDD 0 IBIAS_N EN_N ENB_N SEL_HI_N SNF_N SNR_N VBP_N VBPC_N bias_mirror
Rload_f SNF_N 0 {TAPS["00"]}
Rload_r SNR_N 0 {TAPS["00"]}
Xpreamp_n VDD 0 SNF_N SNR_N OUTP_N OUTN_N VBP_N EN_N preamp

.csparam supply={{vdd}}
.control
set num_threads=1
{control}
.endc
.end
"""


def branch_names(loads):
    return [f"c{code}_{index}_{name}" for code, points in loads.items() for index in range(len(points))
            for name in ("snf", "fuse", "snr", "lo", "nom", "hi", "load")]


def operating_point(figures, code, index, fuse, load):
    """One operating point's node voltages with the branch currents that follow from its loads."""
    value = {name: figures[f"c{code}_{index}_{name}"] for name in ("snf", "fuse", "snr", "lo", "nom", "hi", "load")}
    value["fuse_current"] = value["fuse"] / fuse
    value["load_current"] = value["load"] / load
    return value


def norton(first, second):
    """Current I0 and conductance g of the source I = I0 - g V through two (V, I) points."""
    (v1, i1), (v2, i2) = first, second
    if v1 == v2:
        raise SimulationFailed("Norton fit: both points at the same voltage")
    conductance = (i1 - i2) / (v2 - v1)
    return i1 + conductance * v1, conductance


def fit(figures, code, points):
    """Branch sources and path resistances of one code through its two operating points.

    Fuse branch: the Norton source at SNF through the two points of the real fuse path, whose
    current is the fuse's own voltage over its resistance, and the series part (common TG, column TG,
    access NMOS) as SNF less the fuse's top over that current, mean of the two points.
    Reference branch: the Norton source at SNR through the two points of the loaded copy. The real
    reference path carries that source's current at its own SNR level, so its resistance is SNR over
    that current, the tap's share being the conducting tap's top node over it."""
    ops = [operating_point(figures, code, index, fuse, load) for index, (fuse, load) in enumerate(points)]
    fuse_current, fuse_conductance = norton(*[(op["snf"], op["fuse_current"]) for op in ops])
    ref_current, ref_conductance = norton(*[(op["load"], op["load_current"]) for op in ops])
    series = [(op["snf"] - op["fuse"]) / op["fuse_current"] for op in ops]
    snr = sum(op["snr"] for op in ops) / len(ops)
    taps = {name: sum(op[name] for op in ops) / len(ops) for name in ("lo", "nom", "hi")}
    conducting = [name for name, level in taps.items() if level > TAP_SHARE * snr]
    if len(conducting) != 1:
        raise SimulationFailed(f"MARGIN {code}: {len(conducting)} reference taps conduct, not one")
    current = ref_current - ref_conductance * snr
    if current <= 0:
        raise SimulationFailed(f"MARGIN {code}: the reference branch carries no current at its level")
    tap_level = taps[conducting[0]]
    return {
        f"fuse_current_{code}": fuse_current,
        f"fuse_conductance_{code}": fuse_conductance,
        f"fuse_series_{code}": sum(series) / len(series),
        f"ref_current_{code}": ref_current,
        f"ref_conductance_{code}": ref_conductance,
        f"ref_series_{code}": (snr - tap_level) / current,
        f"tap_{code}": tap_level / current,
        "snr": snr,
    }


def centred_loads(figures, loads):
    """Loads of the next pass, SPREAD either side of each code's reference level.

    From this pass's fit: the fuse at which SNF equals SNR, and the reference load equal to the
    reference path's resistance."""
    centred = {}
    for code, points in loads.items():
        try:
            branch = fit(figures, code, points)
            snr = branch["snr"]
            fuse_current = branch[f"fuse_current_{code}"] - branch[f"fuse_conductance_{code}"] * snr
            if fuse_current <= 0:
                raise SimulationFailed(f"MARGIN {code}: the fuse branch carries no current at the reference level")
            fuse = snr / fuse_current - branch[f"fuse_series_{code}"]
            load = branch[f"tap_{code}"] + branch[f"ref_series_{code}"]
            if fuse <= 0:
                raise SimulationFailed(f"MARGIN {code}: no fuse brings SNF to the reference level")
        except SimulationFailed:
            fuse, load = rescaled(figures, code, points)
        centred[code] = [(fuse * (1 - SPREAD), load * (1 - SPREAD)), (fuse * (1 + SPREAD), load * (1 + SPREAD))]
    return centred


def rescaled(figures, code, points):
    """Fuse and reference load scaled by the ratio of the reference level to their sense voltages.

    Used where the local fit cannot be carried to the reference level, as when read_control selects
    a tap far from the one that the points were placed for: each branch then acts as a current
    source, whose sense voltage grows in proportion to its load."""
    ops = [operating_point(figures, code, index, fuse, load) for index, (fuse, load) in enumerate(points)]
    snr = sum(op["snr"] for op in ops) / len(ops)
    snf = sum(op["snf"] for op in ops) / len(ops)
    level = sum(op["load"] for op in ops) / len(ops)
    if min(snr, snf, level) <= 0:
        raise SimulationFailed(f"MARGIN {code}: a sense node sits at or below 0 V")
    fuse = sum(fuse for fuse, _ in points) / len(points) * snr / snf
    load = sum(load for _, load in points) / len(points) * snr / level
    return fuse, load


def straddles(figures, code, points):
    """Both branches' two points lie either side of the code's reference level."""
    ops = [operating_point(figures, code, index, fuse, load) for index, (fuse, load) in enumerate(points)]
    snr = sum(op["snr"] for op in ops) / len(ops)
    return all(min(op[node] for op in ops) <= snr <= max(op[node] for op in ops) for node in ("snf", "load"))


def centred_branches(measure):
    """Figures and loads of measure(loads) once every code's points straddle its reference level.

    The branch sources are far from linear between the codes' levels, so the loads are centred
    again from each pass's local fit until they bracket the level."""
    loads = {}
    for code in CODES:
        loads[code] = [(START_FUSE * TAPS[code] * scale, TAPS[code] * scale) for scale in (1 - SPREAD, 1 + SPREAD)]
    for _ in range(CENTRING_PASSES):
        figures = measure(loads)
        if all(straddles(figures, code, points) for code, points in loads.items()):
            return figures, loads
        loads = centred_loads(figures, loads)
    raise SimulationFailed(f"branch loads not centred on the reference levels in {CENTRING_PASSES} passes")


def branch_parameters(figures, loads):
    """Model parameters of every code from its centred points."""
    parameters = {}
    for code, points in loads.items():
        branch = fit(figures, code, points)
        del branch["snr"]
        parameters.update(branch)
    return parameters


# OFFSET: THE OFFSET ROW'S SEARCH, PREAMP AND LATCH AT THE NORMAL SENSE LEVEL
def offset_deck(header, netlist):
    return with_signoff_cells((ROOT / "bench" / "offset.sp").read_text(), header, netlist)


# WAKE-UP: RDEN RISING TO SNR WITHIN 1% OF ITS LEVEL, THE WAKE-UP ROW'S MEASURE
def wake_deck(header, netlist):
    strobe = benches.T_RDEN + WAKE_STROBE
    pins = dict({"RDEN": benches.pwl([(benches.T_RDEN, 1)], 0), "CLK": "0", "MARGIN0": "0", "MARGIN1": "0"},
                **ADDRESS_ZERO)
    sink = f"pwl(0 0 {benches.eng(benches.T_RDEN)} 0 {benches.eng(benches.T_RDEN + benches.EDGE)} 10u)"
    return f"""efuse_read model: bias wake-up after RDEN rises
{includes(header, netlist)}

* SUPPLIES AND BIAS SINK, 10 uA WITH FINITE OUTPUT RESISTANCE
Vdd VDD 0 {{vdd}}
Ibias IBIAS 0 {sink}
Rbias_out IBIAS 0 20Meg

{benches.drivers(pins)}

{core()}
Rfuse FUSE0 0 200

.save v(snr)
.control
set num_threads=1
tran 0.1n {benches.eng(strobe)} 0 1n
* compose makes a scalar of a single value, which the measure cannot index
compose strobe values {benches.eng(strobe)} {benches.eng(strobe)}
let index_all = vector(length(time))
{benches.control_block("access.sp", "WAKE-UP").replace("v(xdut.snr)", "v(snr)")}
.endc
.end
"""


# ADDRESS SETTLING: SNF AFTER COLUMN AND ROW CHANGES
def settle_deck(header, netlist):
    first = 0
    pins = {"RDEN": "{vdd}", "CLK": "0", "MARGIN0": "0", "MARGIN1": "0"}
    for bit in range(6):
        pins[f"A{bit}"] = benches.pwl([(time, (address >> bit) & 1) for time, address in SETTLE_STEPS],
                                      (first >> bit) & 1)
    fuses = "\n".join(f"Rfuse{bit} FUSE{bit} 0 {value:g}" for bit, value in SETTLE_FUSES.items())
    return f"""efuse_read model: sense node settling after address steps
{includes(header, netlist)}

* SUPPLIES AND BIAS SINK, 10 uA WITH FINITE OUTPUT RESISTANCE
Vdd VDD 0 {{vdd}}
Ibias IBIAS 0 10u
Rbias_out IBIAS 0 20Meg

{benches.drivers(pins)}

{core(SETTLE_FUSES)}
{fuses}

.save v(snf)
.control
set num_threads=1
set wr_singlescale
tran 0.05n {benches.eng(SETTLE_STOP)} 0 0.1n
wrdata settle.txt v(snf)
echo "written = 1"
.endc
.end
"""


def read_wave(path):
    """Two-column ngspice wrdata file as (times, values)."""
    times, values = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise SimulationFailed(f"{path}: line {number} is garbled: {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise SimulationFailed(f"{path}: line {number} is garbled: {line!r}") from None
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise SimulationFailed(f"{path}: no waveform")
    return times, values


def settle_time(times, values, steps=SETTLE_STEPS, stop=SETTLE_STOP, band=SETTLE_BAND, quiet=SETTLE_QUIET):
    """Worst time from an address step (half way up its edge) to SNF staying within band of its level.

    The level of each step is SNF just before the next step, or at the end of the run. A step whose
    SNF still moves by a quarter of the band in the last quiet seconds has no level yet and fails."""
    ends = [time for time, _ in steps[1:]] + [stop]
    worst = 0.0
    for (start, _), end in zip(steps, ends):
        inside = [k for k, time in enumerate(times) if start <= time <= end]
        if len(inside) < 2:
            raise SimulationFailed(f"step at {start:g} s: no samples")
        final = values[inside[-1]]
        if any(abs(values[k] - final) > band / 4 for k in inside if times[k] >= end - quiet):
            raise SimulationFailed(f"step at {start:g} s: SNF still moving {quiet:g} s before the next step")
        outside = [k for k in inside if abs(values[k] - final) > band]
        if not outside:
            raise SimulationFailed(f"step at {start:g} s: SNF never left its band, the step did not reach it")
        worst = max(worst, times[outside[-1]] - (start + benches.EDGE / 2))
    return worst


# CLOCK TO DOUT: CLK PIN THROUGH READ_CONTROL TO DOUT, THE LATCH BEHIND THE PREAMP
def latch_deck(header, netlist):
    plus, minus, expected = [], [], []
    for k, strobe in enumerate(LATCH_STROBES):
        sign = 1 if k % 2 == 0 else -1
        plus.append((strobe - LATCH_HIGH, LATCH_LEVEL + sign * LATCH_SENSE))
        minus.append((strobe - LATCH_HIGH, LATCH_LEVEL - sign * LATCH_SENSE))
        expected.append(1 if sign > 0 else 0)

    def wave(points):
        text, previous = [f"0 {LATCH_LEVEL:g}"], LATCH_LEVEL
        for time, value in points:
            text += [f"{benches.eng(time)} {previous:g}", f"{benches.eng(time + 1e-9)} {value:g}"]
            previous = value
        return "pwl(" + " ".join(text) + ")"

    clock = []
    for strobe in LATCH_STROBES:
        clock += [(strobe, 1), (strobe + LATCH_HIGH, 0)]
    pins = {"RDEN": "{vdd}", "CLK": benches.pwl(clock, 0), "MARGIN0": "0", "MARGIN1": "0"}
    stop = LATCH_STROBES[-1] + 2 * LATCH_HIGH
    return f"""efuse_read model: CLK to DOUT behind the preamp at a 10 mV sense difference of either sign
{includes(header, netlist)}

* SUPPLIES AND BIAS SINK, 10 uA WITH FINITE OUTPUT RESISTANCE
Vdd VDD 0 {{vdd}}
Ibias IBIAS 0 10u
Rbias_out IBIAS 0 20Meg

{benches.drivers(pins)}

* CONTROL, BIAS WITH THE SENSE NODES ON 2 KOHM LOADS
Xcontrol VDD 0 RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI read_control
Xbias VDD 0 IBIAS EN ENB SEL_HI SNF SNR VBP VBPC bias_mirror
Rsnf SNF 0 2k
Rsnr SNR 0 2k

* SENSE LEVELS THROUGH A SENSE NODE'S SOURCE RESISTANCE
Vinp drive_inp 0 {wave(plus)}
Rinp drive_inp INP 2k
Vinn drive_inn 0 {wave(minus)}
Rinn drive_inn INN 2k

* PREAMP, LATCH AND ITS LOAD
Xpreamp VDD 0 INP INN OUTP OUTN VBP EN preamp
Xlatch VDD 0 CLKI OUTP OUTN DOUT sense_latch
Xload DOUT 0 0 VDD VDD dout_load sky130_fd_sc_hd__inv_1

.save v(clk) v(dout)
.csparam supply={{vdd}}
.control
set num_threads=1
tran 0.02n {benches.eng(stop)} 0 0.05n
compose strobe values {" ".join(benches.eng(s) for s in LATCH_STROBES)}
compose expect values {" ".join(str(b) for b in expected)}
compose targets values {" ".join(str(k) for k in range(1, len(LATCH_STROBES)))}
let window = 40n
{benches.control_block("sense_latch_alone.sp", "CLOCK TO DOUT")}
echo "t_cq_ns = $&t_cq_ns"
.endc
.end
"""


# PARAMETER FILE
def parameter_names():
    names = [f"{kind}_{code}" for code in CODES for kind in
             ("fuse_current", "fuse_conductance", "fuse_series", "ref_current", "ref_conductance", "ref_series", "tap")]
    return names + ["offset", "t_en", "t_as", "t_cq"]


def write_parameters(path, parameters):
    missing = [name for name in parameter_names() if name not in parameters]
    if missing:
        raise SimulationFailed(f"parameters missing: {', '.join(missing)}")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise SimulationFailed(f"parameter {name} is not finite")
    text = "".join(f"{name} {parameters[name]:.9g}\n" for name in parameter_names())
    pathlib.Path(path).write_text(text)


# CHARACTERISATION
def characterise(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    passes = []

    def measure(loads):
        passes.append(loads)
        deck = branches_deck(header, netlist, loads)
        return run_deck(folder, f"branches_{len(passes)}", deck, branch_names(loads))

    parameters = branch_parameters(*centred_branches(measure))

    parameters["offset"] = run_deck(folder, "offset", offset_deck(header, netlist), ["offset_mv"])["offset_mv"] * 1e-3
    parameters["t_en"] = run_deck(folder, "wake", wake_deck(header, netlist), ["t_en_ns"])["t_en_ns"] * 1e-9
    run_deck(folder, "settle", settle_deck(header, netlist), ["written"])
    parameters["t_as"] = settle_time(*read_wave(folder / "settle.txt"))
    parameters["t_cq"] = run_deck(folder, "latch", latch_deck(header, netlist), ["t_cq_ns"])["t_cq_ns"] * 1e-9
    return parameters


def main():
    parser = argparse.ArgumentParser(description="Characterises the efuse_read model at signoff's corner.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    arguments = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"{name} is not set: run under signoff or set it")
            return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "characterise"
    try:
        parameters = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        write_parameters(arguments.out, parameters)
    except SimulationFailed as failure:
        print(f"characterisation failed: {failure}")
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
