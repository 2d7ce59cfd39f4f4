import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import model_bench  # noqa: E402
from sizing.ngspice_output import SimulationFailed  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "model_params.txt"

# Trips of tests/cases/model_params.txt, by hand. At 00: reference path 2000 + 80 = 2080 Ohm,
# V_SNR = 1.1e-4 * 2080 / (1 + 2e-5 * 2080) = 0.219662 V, plus the 1 mV offset 0.220662 V;
# fuse path = 0.220662 / (1.1e-4 - 2e-5 * 0.220662) = 2089.86 Ohm, less 80 Ohm of series.
TRIPS = {"00": 2009.86, "01": 510.09, "10": 3361.50, "11": 2209.94}


# MODEL IN ICARUS
def run_model(folder, testbench, parameters, *plusargs):
    program = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "efuse_read_model.sv"),
                    str(testbench)], check=True, capture_output=True, text=True)
    arguments = ["vvp", "-n", str(program)] + ([f"+model_params={parameters}"] if parameters else [])
    return subprocess.run(arguments + list(plusargs), capture_output=True, text=True, cwd=folder)


def reads_blown(folder, margin, fuse, parameters=PARAMETERS):
    """Reads one fuse through the trip search's bracket, with no halving, and returns DOUT."""
    run = run_model(folder, ROOT / "model" / "trip_tb.sv", parameters, f"+margin={margin}",
                    f"+low={fuse:g}", f"+high=1e6", "+halvings=0")
    assert run.returncode == 0, run.stdout + run.stderr
    return "trip below the search range" in run.stdout


@pytest.mark.parametrize("margin", sorted(TRIPS))
def test_fuse_just_above_the_trip_reads_blown(tmp_path, margin):
    assert reads_blown(tmp_path, margin, TRIPS[margin] * 1.002)


@pytest.mark.parametrize("margin", sorted(TRIPS))
def test_fuse_just_below_the_trip_reads_intact(tmp_path, margin):
    assert not reads_blown(tmp_path, margin, TRIPS[margin] * 0.998)


def test_timing_cases(tmp_path):
    run = run_model(tmp_path, CASES / "model_timing_tb.sv", PARAMETERS)
    assert run.returncode == 0, run.stdout + run.stderr
    samples = dict(line.split()[1:] for line in run.stdout.splitlines() if line.startswith("sample "))
    assert samples == {
        "power_up": "x", "standby_before_cq": "x", "standby": "0",
        "early_after_rden": "x", "blown_before_cq": "x", "blown": "1",
        "early_after_address": "x", "intact": "0", "early_after_margin": "x", "margin_high_intact": "0",
        "unknown_address": "x", "blown_again": "1", "held_after_fall": "1",
        "standby_after_read": "0", "early_after_second_rden": "x", "blown_after_second_rden": "1"}


# PARAMETER FILE READER OF THE MODEL
def edited(tmp_path, change):
    lines = PARAMETERS.read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("".join(f"{line}\n" for line in change(lines)))
    return path


def test_known_file_reads(tmp_path):
    assert run_model(tmp_path, ROOT / "model" / "trip_tb.sv", PARAMETERS).returncode == 0


def test_missing_plusarg_fails(tmp_path):
    assert run_model(tmp_path, ROOT / "model" / "trip_tb.sv", None).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run_model(tmp_path, ROOT / "model" / "trip_tb.sv", tmp_path / "absent.txt").returncode != 0


@pytest.mark.parametrize("name", ["tap_10", "ref_series_01", "offset", "t_cq"])
def test_missing_parameter_fails(tmp_path, name):
    path = edited(tmp_path, lambda lines: [line for line in lines if line.split()[0] != name])
    run = run_model(tmp_path, ROOT / "model" / "trip_tb.sv", path)
    assert run.returncode != 0
    assert name in run.stdout + run.stderr


@pytest.mark.parametrize("garbled", ["tap_00 abc", "tap_00 1.2.3", "tap_00 2000 Ohm", "tap_00", ""])
def test_garbled_line_fails(tmp_path, garbled):
    path = edited(tmp_path, lambda lines: [garbled if line.startswith("tap_00 ") else line for line in lines])
    assert run_model(tmp_path, ROOT / "model" / "trip_tb.sv", path).returncode != 0


@pytest.mark.parametrize("name", ["fuse_conductance_01", "ref_conductance_10"])
def test_negative_conductance_fails(tmp_path, name):
    path = edited(tmp_path, lambda lines: [f"{name} -1e-6" if line.startswith(f"{name} ") else line for line in lines])
    run = run_model(tmp_path, ROOT / "model" / "trip_tb.sv", path)
    assert run.returncode != 0
    assert "negative branch conductance" in run.stdout + run.stderr


def test_open_fuse_reads_blown_at_every_code(tmp_path):
    for margin in TRIPS:
        assert reads_blown(tmp_path, margin, 1e9)


def test_parameter_given_twice_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines + ["tap_00 4000"])
    assert run_model(tmp_path, ROOT / "model" / "trip_tb.sv", path).returncode != 0


# TRIP SEARCH AND ERROR
@pytest.mark.parametrize("margin", sorted(TRIPS))
def test_model_trip_search_finds_the_hand_trip(tmp_path, margin):
    # 4800 Ohm in 12 halvings is a step of 1.17 Ohm
    trip = model_bench.model_trip(tmp_path, PARAMETERS, margin=margin, bounds=(200, 5000))
    assert trip == pytest.approx(TRIPS[margin], abs=1.2)


def test_trip_below_the_range_gives_its_low_edge(tmp_path):
    assert model_bench.model_trip(tmp_path, PARAMETERS, bounds=(2500, 5000)) == pytest.approx(2500)


def test_trip_above_the_range_gives_its_high_edge(tmp_path):
    assert model_bench.model_trip(tmp_path, PARAMETERS, bounds=(800, 1500)) == pytest.approx(1500)


def test_model_trip_with_a_broken_parameter_file_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[1:])
    with pytest.raises(SimulationFailed):
        model_bench.model_trip(tmp_path, path)


def test_search_range_is_that_of_the_normal_trip_deck():
    assert model_bench.search_range() == pytest.approx((800, 5000))


@pytest.mark.parametrize("model, transistor, error", [
    (1900, 2000, 5.0), (2100, 2000, 5.0),                # either sign
    (2000, 1900, 100 / 19),                              # relative to the transistors, not the model
    (4000, 2000, 100.0), (1000, 2000, 50.0),             # a factor of 2 either way
    (2000, 2000, 0.0)])
def test_trip_error(model, transistor, error):
    assert model_bench.trip_error_pct(model, transistor) == pytest.approx(error)


@pytest.mark.parametrize("model, transistor", [(2000, 0), (2000, -2000), (0, 2000), (math.nan, 2000), (2000, math.inf)])
def test_trip_error_of_no_resistance_fails(model, transistor):
    with pytest.raises(SimulationFailed):
        model_bench.trip_error_pct(model, transistor)


# CHARACTERISATION ARITHMETIC
def test_norton_through_two_points():
    # I = 110 uA - 20 uS x V
    first, second = (0.2, 110e-6 - 4e-6), (0.3, 110e-6 - 6e-6)
    assert characterise.norton(first, second) == pytest.approx((110e-6, 20e-6))
    assert characterise.norton(second, first) == pytest.approx((110e-6, 20e-6))


def test_norton_of_one_voltage_fails():
    with pytest.raises(SimulationFailed):
        characterise.norton((0.2, 1e-4), (0.2, 0.9e-4))


CIRCUIT = {  # code: fuse Norton, fuse series, reference Norton, reference series, conducting tap, tap
    "00": ((110e-6, 20e-6), 80, (112e-6, 22e-6), 85, "nom", 2000),
    "01": ((150e-6, 400e-6), 70, (148e-6, 390e-6), 72, "lo", 500),
    "10": ((110e-6, 10e-6), 95, (95e-6, 15e-6), 97, "hi", 4000),
    "11": ((110e-6, 20e-6), 80, (112e-6, 22e-6), 85, "nom", 2200),
}


def sense(source, resistance):
    """Sense node of a source I0 - g V - k V^2 (k = 0 if not given) into a resistance."""
    current, conductance, *curve = source
    if not curve or curve[0] == 0:
        return current * resistance / (1 + conductance * resistance)
    a, b = curve[0] * resistance, 1 + conductance * resistance
    return (-b + math.sqrt(b * b + 4 * a * current * resistance)) / (2 * a)


def figures_of(circuit, loads):
    """Node voltages that the branches deck would print for circuit at loads."""
    figures = {}
    for code, points in loads.items():
        fuse_norton, fuse_series, ref_norton, ref_series, conducting, tap = circuit[code]
        for index, (fuse, load) in enumerate(points):
            snf = sense(fuse_norton, fuse + fuse_series)
            snr = sense(ref_norton, tap + ref_series)
            values = {"snf": snf, "fuse": snf * fuse / (fuse + fuse_series), "snr": snr,
                      "lo": 1e-6, "nom": 1e-6, "hi": 1e-6, "load": sense(ref_norton, load)}
            values[conducting] = snr * tap / (tap + ref_series)
            figures.update({f"c{code}_{index}_{name}": value for name, value in values.items()})
    return figures


def characterised(circuit):
    figures, loads = characterise.centred_branches(lambda loads: figures_of(circuit, loads))
    return loads, characterise.branch_parameters(figures, loads)


def test_branch_parameters_of_a_known_circuit():
    _, parameters = characterised(CIRCUIT)
    for code, (fuse_norton, fuse_series, ref_norton, ref_series, _, tap) in CIRCUIT.items():
        assert parameters[f"fuse_current_{code}"] == pytest.approx(fuse_norton[0], rel=1e-9)
        assert parameters[f"fuse_conductance_{code}"] == pytest.approx(fuse_norton[1], rel=1e-6)
        assert parameters[f"fuse_series_{code}"] == pytest.approx(fuse_series, rel=1e-9)
        assert parameters[f"ref_current_{code}"] == pytest.approx(ref_norton[0], rel=1e-9)
        assert parameters[f"ref_conductance_{code}"] == pytest.approx(ref_norton[1], rel=1e-6)
        assert parameters[f"ref_series_{code}"] == pytest.approx(ref_series, rel=1e-9)
        assert parameters[f"tap_{code}"] == pytest.approx(tap, rel=1e-9)


def test_decode_slip_moves_the_tap():
    # MARGIN 01 and 10 swapped in the decode: 01 reaches the 4 kOhm tap, 10 the 500 Ohm one
    slipped = dict(CIRCUIT, **{"01": CIRCUIT["10"], "10": CIRCUIT["01"]})
    _, parameters = characterised(slipped)
    assert parameters["tap_01"] == pytest.approx(4000)
    assert parameters["tap_10"] == pytest.approx(500)


def test_loads_are_centred_on_the_reference_level():
    loads, _ = characterised(CIRCUIT)
    for code, (fuse_norton, fuse_series, ref_norton, ref_series, _, tap) in CIRCUIT.items():
        snr = sense(ref_norton, tap + ref_series)
        trip = snr / (fuse_norton[0] - fuse_norton[1] * snr) - fuse_series
        (fuse_low, load_low), (fuse_high, load_high) = loads[code]
        assert fuse_low < trip < fuse_high
        assert load_low < tap + ref_series < load_high


START = {"00": [(2000, 2000), (500, 500)]}


def test_centring_converges_on_curved_sources():
    # a curved source, whose current falls by a further 0.2 mA/V^2, so no one fit spans the codes
    curved = {code: ((*fuse, 2e-4), series, (*ref, 2e-4), *rest)
              for code, (fuse, series, ref, *rest) in CIRCUIT.items()}
    loads, parameters = characterised(curved)
    figures = figures_of(curved, loads)
    for code, (_, _, ref, ref_series, _, tap) in curved.items():
        assert characterise.straddles(figures, code, loads[code])
        assert parameters[f"tap_{code}"] == pytest.approx(tap, rel=1e-3)
        assert parameters[f"ref_series_{code}"] == pytest.approx(ref_series, rel=1e-3)


def test_centring_that_never_brackets_fails():
    # a source that grows 20% between passes, so every centring misses the next pass's level
    calls = []

    def drifting(loads):
        calls.append(loads)
        grown = {code: ((fuse[0] * 1.2 ** len(calls), fuse[1]), *rest) for code, (fuse, *rest) in CIRCUIT.items()}
        return figures_of(grown, loads)

    with pytest.raises(SimulationFailed, match="not centred"):
        characterise.centred_branches(drifting)
    assert len(calls) == characterise.CENTRING_PASSES


def test_two_conducting_taps_fail():
    figures = figures_of(CIRCUIT, START)
    for index in (0, 1):
        figures[f"c00_{index}_lo"] = figures[f"c00_{index}_nom"]
    with pytest.raises(SimulationFailed, match="2 reference taps"):
        characterise.branch_parameters(figures, START)


def test_no_conducting_tap_fails():
    figures = figures_of(CIRCUIT, START)
    for index in (0, 1):
        figures[f"c00_{index}_nom"] = 1e-6
    with pytest.raises(SimulationFailed, match="0 reference taps"):
        characterise.branch_parameters(figures, START)


# SETTLING AFTER AN ADDRESS STEP
def exponential_steps(taus, levels, step=0.05e-9):
    """SNF moving exponentially from each level to the next, from half way up each address edge."""
    times, values = [], []
    starts = [time + characterise.benches.EDGE / 2 for time, _ in characterise.SETTLE_STEPS]
    ends = starts[1:] + [characterise.SETTLE_STOP]
    time, previous = 0.0, levels[0]
    for start, end, tau, level in zip(starts, ends, taus, levels[1:]):
        while time < end:
            value = previous if time < start else level + (previous - level) * math.exp(-(time - start) / tau)
            times.append(time)
            values.append(value)
            time += step
        previous = values[-1]
    return times, values


def test_settle_time_of_known_exponentials():
    # 0.4 V into a 10 mV band: tau x ln(40), 7.38 ns at 2 ns and 11.07 ns at 3 ns
    times, values = exponential_steps([2e-9, 3e-9, 2e-9], [0.04, 0.44, 0.04, 0.44])
    assert characterise.settle_time(times, values) == pytest.approx(3e-9 * math.log(40), abs=0.1e-9)


def test_settle_time_takes_the_worst_step_in_any_order():
    times, values = exponential_steps([2e-9, 2e-9, 3e-9], [0.44, 0.04, 0.44, 0.04])
    assert characterise.settle_time(times, values) == pytest.approx(3e-9 * math.log(40), abs=0.1e-9)


def test_settle_time_of_a_node_twice_as_slow():
    # at 6 ns SNF is still 0.5 mV off its level at the next step, which takes 0.3 ns off the answer
    times, values = exponential_steps([4e-9, 6e-9, 4e-9], [0.04, 0.44, 0.04, 0.44])
    assert characterise.settle_time(times, values) == pytest.approx(6e-9 * math.log(40), abs=0.4e-9)


def test_node_still_moving_at_the_next_step_fails():
    times, values = exponential_steps([2e-9, 12e-9, 2e-9], [0.04, 0.44, 0.04, 0.44])
    with pytest.raises(SimulationFailed, match="still moving"):
        characterise.settle_time(times, values)


def test_node_that_never_moves_fails():
    times, values = exponential_steps([2e-9, 2e-9, 2e-9], [0.04, 0.04, 0.04, 0.04])
    with pytest.raises(SimulationFailed, match="never left"):
        characterise.settle_time(times, values)


def test_wave_file_is_read(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" 0.000000e+00  4.2e-02\n 1.0e-10  4.3e-02\n")
    assert characterise.read_wave(path) == ([0.0, 1e-10], [0.042, 0.043])


@pytest.mark.parametrize("text", ["", " 0.0 0.042\n", " 0.0 0.042\n 1e-10\n", " 0.0 0.042\n 1e-10 abc\n"])
def test_garbled_or_short_wave_file_fails(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    with pytest.raises(SimulationFailed):
        characterise.read_wave(path)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.read_wave(tmp_path / "settle.txt")


# NGSPICE OUTPUT
LOG = "Circuit: efuse_read model\nc00_0_snf = 0.2204\nt_en_ns = 685.169\n"


def test_figures_are_read_from_the_log():
    assert characterise.parse_log(LOG, 0, ["t_en_ns", "c00_0_snf"]) == {"t_en_ns": 685.169, "c00_0_snf": 0.2204}


def test_failed_run_fails_even_with_figures():
    with pytest.raises(SimulationFailed, match="exited 1"):
        characterise.parse_log(LOG, 1, ["t_en_ns"])


@pytest.mark.parametrize("log", ["", "Circuit: efuse_read model\n", LOG.replace("685.169", "nan"),
                                 LOG.replace("685.169", "685.1.69"), LOG + "Error: no such vector snf\n",
                                 LOG + "search did not bracket: -15 mV reads blown\n"])
def test_missing_or_garbled_output_fails(log):
    with pytest.raises(SimulationFailed):
        characterise.parse_log(log, 0, ["t_en_ns"])


def test_ngspice_that_cannot_start_fails(tmp_path):
    # a deck whose include is missing stops ngspice before any figure is printed
    deck = f"broken deck\n.include {tmp_path / 'absent.spice'}\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationFailed):
        characterise.run_deck(tmp_path, "broken", deck, ["t_en_ns"])


# DECKS AND PARAMETER FILE
def test_project_includes_give_way_to_the_signoff_cells():
    deck = characterise.with_signoff_cells(model_bench.TRIP_DECK.read_text(), "/h.spice", "/n.spice")
    lines = deck.split("\n")
    assert lines[0].startswith("efuse_read normal trip")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert not any(line.startswith(".include ../ip/") for line in lines)
    assert any("sky130_fd_sc_hd.spice" in line for line in lines)


def test_search_range_is_the_normal_trip_decks():
    assert model_bench.search_range() == (800, 5000)


def test_search_range_of_a_deck_without_its_edges_fails(tmp_path, monkeypatch):
    deck = tmp_path / "trip_normal.sp"
    deck.write_text("trip deck\n.control\nlet low = 800\nlet high = five\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "TRIP_DECK", deck)
    with pytest.raises(SimulationFailed):
        model_bench.search_range()


def test_deck_without_project_includes_is_refused():
    with pytest.raises(ValueError):
        characterise.with_signoff_cells("title\nR1 a 0 1k\n.end\n", "/h.spice", "/n.spice")


def test_branches_deck_drives_the_margin_pins_of_read_control():
    loads = {"01": [(500, 600)], "10": [(3500, 4000)]}
    deck = characterise.branches_deck("/h.spice", "/n.spice", loads)
    assert "alter vmargin0 = $&supply\nalter vmargin1 = 0" in deck.split("* MARGIN 01")[1]
    assert "alter vmargin0 = 0\nalter vmargin1 = $&supply" in deck.split("* MARGIN 10")[1]
    sources = [line for line in deck.split("\n") if line[:1] in "VIRvir"]
    assert not any("SEL_" in line.upper() for line in sources)


def test_parameter_file_round_trip(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(characterise.parameter_names())}
    path = tmp_path / "model.params"
    characterise.write_parameters(path, values)
    lines = path.read_text().splitlines()
    assert len(lines) == len(values)
    assert {line.split()[0]: float(line.split()[1]) for line in lines} == values


def test_written_file_is_the_one_the_model_reads(tmp_path):
    values = {line.split()[0]: float(line.split()[1]) for line in PARAMETERS.read_text().splitlines()}
    path = tmp_path / "model.params"
    characterise.write_parameters(path, values)
    assert model_bench.model_trip(tmp_path, path, bounds=(200, 5000)) == pytest.approx(TRIPS["00"], abs=1.2)


def test_missing_parameter_is_not_written(tmp_path):
    values = {name: 1.0 for name in characterise.parameter_names() if name != "t_as"}
    with pytest.raises(SimulationFailed, match="t_as"):
        characterise.write_parameters(tmp_path / "model.params", values)
    assert not (tmp_path / "model.params").exists()


def test_non_finite_parameter_is_not_written(tmp_path):
    values = {name: 1.0 for name in characterise.parameter_names()}
    values["tap_01"] = math.nan
    with pytest.raises(SimulationFailed, match="tap_01"):
        characterise.write_parameters(tmp_path / "model.params", values)


@pytest.mark.parametrize("script, arguments", [("characterise.py", ["--out", "model.params"]), ("model_bench.py", [])])
def test_scripts_outside_signoff_fail(tmp_path, script, arguments):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "model" / script)] + arguments,
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert run.returncode != 0
    assert not (tmp_path / "model.params").exists()


def saturating_sense(resistance):
    """Sense node of a source whose conductance is large near 0 V and vanishes above 0.2 V, like a
    bleed in triode, into a resistance (bisection of V = I(V) R)."""
    low, high = 0.0, 2.0
    for _ in range(100):
        middle = (low + high) / 2
        if middle < (110e-6 + 60e-6 * math.exp(-middle / 0.05)) * resistance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_decode_slip_to_a_tap_far_from_the_first_loads():
    # MARGIN 01 reaches the 4 kOhm tap while its first loads sit near 500 Ohm, and its sources
    # flatten between the two levels, so the fit at the first points runs out of current before
    # the reference level and the loads are scaled to it instead.
    def measure(loads):
        figures = figures_of({code: CIRCUIT[code] for code in loads if code != "01"},
                             {code: points for code, points in loads.items() if code != "01"})
        snr = saturating_sense(4000 + 97)
        for index, (fuse, load) in enumerate(loads["01"]):
            snf = saturating_sense(fuse + 95)
            values = {"snf": snf, "fuse": snf * fuse / (fuse + 95), "snr": snr, "lo": 1e-6, "nom": 1e-6,
                      "hi": snr * 4000 / 4097, "load": saturating_sense(load)}
            figures.update({f"c01_{index}_{name}": value for name, value in values.items()})
        return figures

    first = {code: [(400, 485), (425, 515)] for code in CIRCUIT}
    with pytest.raises(SimulationFailed, match="no current"):
        characterise.fit(measure(first), "01", first["01"])
    figures, loads = characterise.centred_branches(measure)
    parameters = characterise.branch_parameters(figures, loads)
    assert parameters["tap_01"] == pytest.approx(4000, rel=2e-3)
    assert parameters["ref_series_01"] == pytest.approx(97, rel=0.05)


def test_rescaled_loads_follow_the_level_and_a_dead_node_fails():
    figures = {f"c10_{index}_{name}": value for index in (0, 1)
               for name, value in {"snf": 0.1, "fuse": 0.09, "snr": 0.4, "lo": 0, "nom": 0, "hi": 0.38,
                                   "load": 0.2}.items()}
    fuse, load = characterise.rescaled(figures, "10", [(900, 1900), (1100, 2100)])
    assert fuse == pytest.approx(4000)
    assert load == pytest.approx(4000)
    figures["c10_0_load"] = figures["c10_1_load"] = 0.0
    with pytest.raises(SimulationFailed, match="0 V"):
        characterise.rescaled(figures, "10", [(900, 1900), (1100, 2100)])
