import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from rtl.tb.icarus import SimulationError, figure, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = {"MODEL_SOURCE": str(CASES / "efuse_read_model_standin.sv"),
            "MODEL_PARAMS": str(CASES / "standin_model_params.txt")}


def project_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    return copy


def run_bench(root, script, tmp_path, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("MODEL_", "SIGNOFF_"))}
    environment.update(settings, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(root / "rtl" / "tb" / script)], env=environment,
                          capture_output=True, text=True)


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"


# FIGURE PARSER
def test_figure_reads_its_line():
    assert figure("check a: met\nexpectations_met = 3\n", "expectations_met") == 3
    assert figure("unknown_outputs = 0\nother = 7\n", "unknown_outputs") == 0


@pytest.mark.parametrize("output", ["", "expectations_met = \n", "expectations_met = 3.5\n",
                                    "expectations_met = x\n", "expectations_met = 3\nexpectations_met = 4\n",
                                    "expectations_met_total = 4\n"])
def test_figure_missing_or_garbled_fails(output):
    with pytest.raises(SimulationError):
        figure(output, "expectations_met")


# ICARUS RUNS
def test_simulation_that_stops_fatally_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module top; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(SimulationError):
        simulate([source], tmp_path / "run")


def test_simulation_that_never_finishes_fails(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text("module top; initial $display(\"unknown_outputs = 0\"); endmodule\n")
    with pytest.raises(SimulationError):
        simulate([source], tmp_path / "run")


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module top; initial begin $finish; endmodule\n")
    with pytest.raises(SimulationError):
        simulate([source], tmp_path / "run")


# RESET BENCH
def test_reset_leaves_no_unknown_output(tmp_path):
    result = run_bench(ROOT, "logic_reset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_unreset_register_is_counted(tmp_path):
    copy = project_copy(tmp_path, CASES / "unreset_fail_address.patch")
    result = run_bench(copy, "logic_reset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 6


# SCAN BENCH ON THE STAND-IN MODEL
def test_scans_meet_all_four_checks(tmp_path):
    result = run_bench(ROOT, "model_scan.py", tmp_path, **STAND_IN)
    assert result.returncode == 0, result.stderr
    checks = [line for line in result.stdout.splitlines() if line.startswith("check ")]
    assert len(checks) == 4 and all(": met (" in line for line in checks)
    assert "fail address 6, weak bit at 6" in checks[0]
    assert "fail address 11, weak bit at 11" in checks[2]
    assert figure(result.stdout, "expectations_met") == 4


def test_off_by_one_fault_fails_every_check(tmp_path):
    copy = project_copy(tmp_path, ROOT / "tests" / "faults" / "fail_address_off_by_one.patch")
    result = run_bench(copy, "model_scan.py", tmp_path, **STAND_IN)
    assert result.returncode == 0, result.stderr
    assert "fail address 7, weak bit at 6" in result.stdout
    assert figure(result.stdout, "expectations_met") == 0


def test_read_inside_the_access_time_counts_unknown_samples(tmp_path):
    copy = project_copy(tmp_path)
    rtl = copy / "rtl" / "efuse_scan.sv"
    text = rtl.read_text()
    assert "T_AS = 4," in text
    rtl.write_text(text.replace("T_AS = 4,", "T_AS = 1,"))
    result = run_bench(copy, "model_scan.py", tmp_path, **STAND_IN)
    assert result.returncode == 0, result.stderr
    assert "63 unknown samples" in result.stdout
    assert figure(result.stdout, "expectations_met") == 0


def test_missing_model_fails(tmp_path):
    result = run_bench(ROOT, "model_scan.py", tmp_path, MODEL_SOURCE=str(tmp_path / "absent.sv"),
                       MODEL_PARAMS=STAND_IN["MODEL_PARAMS"])
    assert result.returncode != 0
    assert "expectations_met" not in result.stdout


def test_missing_model_parameters_fail(tmp_path):
    result = run_bench(ROOT, "model_scan.py", tmp_path, MODEL_SOURCE=STAND_IN["MODEL_SOURCE"],
                       MODEL_PARAMS=str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "expectations_met" not in result.stdout


def test_missing_characterisation_fails(tmp_path):
    copy = project_copy(tmp_path)
    result = run_bench(copy, "model_scan.py", tmp_path, MODEL_SOURCE=STAND_IN["MODEL_SOURCE"])
    assert result.returncode != 0
    assert "characterise.py" in result.stderr
    assert "expectations_met" not in result.stdout


# UNKNOWN DOUT
def run_unknown_scan(tmp_path, *plusargs):
    sources = [ROOT / "rtl" / "efuse_scan.sv", ROOT / "rtl" / "tb" / "scan_unknown_tb.sv"]
    output = simulate(sources, tmp_path / "run", plusargs)
    return {name: figure(output, name) for name in ("scan_ended", "reads", "pass", "fail_address")}


@pytest.mark.parametrize("level, address", [("x", 37), ("z", 20)])
def test_unknown_dout_fails_the_scan(tmp_path, level, address):
    result = run_unknown_scan(tmp_path, f"+unknown={level}", f"+unknown_address={address}")
    assert result == {"scan_ended": 1, "reads": 64, "pass": 0, "fail_address": address}


def test_known_dout_passes_the_scan(tmp_path):
    result = run_unknown_scan(tmp_path, "+unknown=none")
    assert result == {"scan_ended": 1, "reads": 64, "pass": 1, "fail_address": 0}


@pytest.mark.parametrize("plusargs", [(), ("+unknown=w", "+unknown_address=5"), ("+unknown=x",),
                                      ("+unknown=z", "+unknown_address=64")])
def test_unknown_scan_without_its_settings_fails(tmp_path, plusargs):
    with pytest.raises(SimulationError):
        run_unknown_scan(tmp_path, *plusargs)


# MARGIN-HIGH WAKE-UP
def wake_cycles(tmp_path, *plusargs):
    sources = [ROOT / "rtl" / "efuse_scan.sv", ROOT / "rtl" / "tb" / "scan_unknown_tb.sv"]
    output = simulate(sources, tmp_path / "run", ("+unknown=none",) + plusargs)
    return figure(output, "wake_cycles"), figure(output, "pass")


def test_margin_high_scan_waits_its_own_t_en(tmp_path):
    assert wake_cycles(tmp_path / "low") == (104, 1)
    assert wake_cycles(tmp_path / "high", "+margin_high") == (304, 1)
