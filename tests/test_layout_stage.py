import re
import shutil
import tomllib

import pytest

from sizing import size, size_layout
from sizing.ngspice_output import SimulationFailed
from sizing.size_layout import LayoutFailed, check_netlist, merged_netlists

PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "DOUT"]
GOOD = """* sense_latch, extracted by Magic
.subckt sense_latch VDD VSS CLK INP INN DOUT
X0 tail INP dip VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 DOUT qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=0.15
Cw0 qb sr_r1 2.6352e-16
.ends sense_latch
"""


def write(tmp_path, text):
    path = tmp_path / "sense_latch.spice"
    path.write_text(text)
    return path


def test_good_netlist_parses(tmp_path):
    check_netlist(write(tmp_path, GOOD), "sense_latch", PORTS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutFailed, match="no extracted netlist"):
        check_netlist(tmp_path / "sense_latch.spice", "sense_latch", PORTS)


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(LayoutFailed, match="empty"):
        check_netlist(write(tmp_path, "\n"), "sense_latch", PORTS)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(LayoutFailed, match="no subcircuit"):
        check_netlist(write(tmp_path, GOOD.replace("sense_latch", "preamp")), "sense_latch", PORTS)


@pytest.mark.parametrize("garbled", [
    GOOD.replace(".ends sense_latch\n", ""),                        # cut short
    GOOD.replace("Cw0 qb sr_r1", "Cw0 \x00\x07"),                    # junk in a line
    GOOD.replace("VDD VSS CLK INP INN DOUT", "VDD VSS CLK INN INP DOUT", 1),   # ports swapped
    GOOD.replace("X0 tail", "?? tail"),
    "\n".join(line for line in GOOD.splitlines() if not line.startswith(("X", "+"))) + "\n",
])
def test_garbled_netlist_fails(tmp_path, garbled):
    with pytest.raises(LayoutFailed):
        check_netlist(write(tmp_path, garbled), "sense_latch", PORTS)


def test_configuration_lists_every_block_the_layout_scripts_can_draw():
    config = tomllib.loads((size_layout.ROOT / size_layout.CONFIG).read_text())
    drawn = set()
    for script in size_layout.LAYOUT_SCRIPTS:
        drawn |= set(re.findall(r"^write_cell (\w+)", (size_layout.ROOT / script).read_text(), re.MULTILINE))
    assert {"sense_latch", "ref_select", "preamp"} <= drawn
    assert drawn <= set(config["library"]["cells"])
    assert "bias_mirror" in config["library"]["cells"]


def test_extracted_runs_are_the_schematic_stage_runs():
    assert size_layout.RUNS == size.RUNS
    assert [constraint.name for constraint in size_layout.CONSTRAINTS] == [c.name for c in size.CONSTRAINTS]
    assert {corner for _, corner, _ in size_layout.RUNS} == {"tt", "sf_hot", "ss_hot_rc_high"}


def test_ngspice_error_on_a_broken_netlist_fails(tmp_path):
    shutil.copytree(size.ROOT / "ip", tmp_path / "ip")
    (tmp_path / "bench").mkdir()
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "preamp.spice").write_text("* nothing\n")
    with pytest.raises(SimulationFailed, match="unknown subckt"):
        size.run_deck(tmp_path, "trip_normal", "tt", ["trip_ohm"], 120, netlists={"preamp": "extracted/preamp.spice"})


def test_extracted_fingers_are_merged_for_the_benches(tmp_path):
    (tmp_path / "extracted").mkdir()
    second = "X2 tail INP dip VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5\n"
    (tmp_path / "extracted" / "sense_latch.spice").write_text(GOOD.replace("Cw0", second + "Cw0"))
    assert merged_netlists(tmp_path, ["sense_latch"]) == {"sense_latch": "merged/sense_latch.spice"}
    text = (tmp_path / "merged" / "sense_latch.spice").read_text()
    assert re.search(r"^X0 tail INP dip VSS sky130_fd_pr__nfet_01v8_lvt .*w=8 nf=2", text, re.MULTILINE)
    assert "X2 " not in text


def test_garbled_extraction_fails_the_merge(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sense_latch.spice").write_text(GOOD.replace("w=4 l=0.5", "w=4u4 l=0.5"))
    with pytest.raises(LayoutFailed, match="non-numeric"):
        merged_netlists(tmp_path, ["sense_latch"])
