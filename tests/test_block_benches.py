"""The hand-written block benches' measurements, run in ngspice with stand-in blocks of known values.

Each test takes the committed deck, puts stand-in subcircuits where it includes the blocks, and
checks the figures it prints."""
import pathlib

import pytest

from ngspice_run import run_ngspice
from sizing.ngspice_output import SimulationFailed, parse_figures

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"

PREAMP = """.subckt preamp VDD VSS INP INN OUTP OUTN VBP EN
Routp OUTP VSS 1Meg
Routn OUTN VSS 1Meg
.ends"""


def run(tmp_path, deck, stand_ins, names):
    text = (BENCH / deck).read_text()
    for cell, body in stand_ins.items():
        include = f".include ../ip/{cell}.spice"
        assert include in text, f"{deck} no longer includes {cell}"
        text = text.replace(include, body)
    title, rest = text.split("\n", 1)
    log = run_ngspice(tmp_path, deck, f"{title}\n.param vdd=1.8\n{rest}", errors_fail=True)
    return parse_figures(log, names)


# REF_SELECT ALONE
def ref_select(lo, nom, hi, snr="SNR"):
    """Three taps behind voltage-controlled switches that close above 0.9 V on their selects."""
    return f""".subckt ref_select VDD VSS SNR SEL_LO SEL_NOM SEL_HI
Slo {snr} tap_lo SEL_LO VSS select
Rlo tap_lo VSS {lo}
Snom {snr} tap_nom SEL_NOM VSS select
Rnom tap_nom VSS {nom}
Shi {snr} tap_hi SEL_HI VSS select
Rhi tap_hi VSS {hi}
Rfloor {snr} VSS 1e12
.model select sw vt=0.9 ron=1e-3 roff=1e12
.ends"""


BIAS_IDLE = """.subckt bias_mirror VDD VSS IBIAS EN ENB SEL_HI SNF SNR VBP VBPC
Rvbp VBP VSS 1Meg
Rvbpc VBPC VSS 1Meg
Rsnf SNF VSS 1Meg
Rsnr SNR VSS 1Meg
Rclamp vclamp VSS 1Meg
.ends"""


def test_ref_select_taps_each_read_alone(tmp_path):
    figures = run(tmp_path, "ref_select_alone.sp",
                  {"ref_select": ref_select(512, 2048, 4096), "bias_mirror": BIAS_IDLE, "preamp": PREAMP},
                  ["r_lo_ohm", "r_nom_ohm", "r_hi_ohm"])
    assert figures["r_lo_ohm"] == pytest.approx(512, rel=1e-3)
    assert figures["r_nom_ohm"] == pytest.approx(2048, rel=1e-3)
    assert figures["r_hi_ohm"] == pytest.approx(4096, rel=1e-3)


def test_ref_select_taps_in_the_other_order(tmp_path):
    figures = run(tmp_path, "ref_select_alone.sp",
                  {"ref_select": ref_select(4096, 512, 2048), "bias_mirror": BIAS_IDLE, "preamp": PREAMP},
                  ["r_lo_ohm", "r_nom_ohm", "r_hi_ohm"])
    assert (figures["r_lo_ohm"], figures["r_nom_ohm"], figures["r_hi_ohm"]) == pytest.approx((4096, 512, 2048), rel=1e-3)


def test_ref_select_with_no_tap_on_its_node_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        run(tmp_path, "ref_select_alone.sp",
            {"ref_select": ref_select(512, 2048, 4096).replace(".subckt ref_select VDD VSS SNR",
                                                               ".subckt ref_select VDD VSS SNX"),
             "bias_mirror": BIAS_IDLE, "preamp": PREAMP}, ["r_nom_ohm"])


# BIAS_MIRROR ALONE
def bias_mirror(fuse_ua, reference_ua):
    """Ideal currents into the two sense nodes; vclamp sits at 1.1 V."""
    return f""".subckt bias_mirror VDD VSS IBIAS EN ENB SEL_HI SNF SNR VBP VBPC
Ifuse VSS SNF {fuse_ua}u
Iref VSS SNR {reference_ua}u
Vclamp vclamp VSS 1.1
Rvbp VBP VSS 1Meg
Rvbpc VBPC VSS 1Meg
.ends"""


def test_bias_mirror_currents(tmp_path):
    figures = run(tmp_path, "bias_mirror_alone.sp", {"bias_mirror": bias_mirror(109, 91), "preamp": PREAMP},
                  ["i_snf_ua", "i_snr_ua", "vclamp"])
    # the 1 MOhm preamp stand-in loads neither sense node, so each 2 kOhm load takes the whole current
    assert figures["i_snf_ua"] == pytest.approx(109, rel=1e-3)
    assert figures["i_snr_ua"] == pytest.approx(91, rel=1e-3)
    assert figures["vclamp"] == pytest.approx(1.1, rel=1e-3)


def test_bias_mirror_currents_in_the_other_order(tmp_path):
    figures = run(tmp_path, "bias_mirror_alone.sp", {"bias_mirror": bias_mirror(91, 218), "preamp": PREAMP},
                  ["i_snf_ua", "i_snr_ua"])
    assert (figures["i_snf_ua"], figures["i_snr_ua"]) == pytest.approx((91, 218), rel=1e-3)


def test_bias_mirror_without_its_clamp_node_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        run(tmp_path, "bias_mirror_alone.sp",
            {"bias_mirror": bias_mirror(109, 91).replace("Vclamp vclamp VSS 1.1", "Vclamp other VSS 1.1"),
             "preamp": PREAMP}, ["i_snf_ua", "vclamp"])


# FUSE_ARRAY LEAKAGE
def fuse_array(leak_ohm):
    """BL0 leaks to VSS through one resistor; the other pins only load the bench."""
    ports = " ".join([f"BL{c}" for c in range(16)] + [f"WL{r}" for r in range(4)] + [f"FUSE{b}" for b in range(64)])
    return f""".subckt fuse_array VSS {ports}
Rleak BL0 VSS {leak_ohm}
.ends"""


def row_driver(selected):
    """The selected word line at VDD, the others at VSS, each through 100 Ohm."""
    lines = [".subckt row_driver VDD VSS A4 A5 EN WL0 WL1 WL2 WL3"]
    for row in range(4):
        lines.append(f"Rwl{row} WL{row} {'VDD' if row == selected else 'VSS'} 100")
    return "\n".join(lines + [".ends"])


def test_fuse_array_leakage_reads_the_bit_line_current(tmp_path):
    figures = run(tmp_path, "fuse_array_leakage.sp", {"fuse_array": fuse_array(6e6), "row_driver": row_driver(0)},
                  ["i_leak_ua"])
    # 0.6 V over the 10 kOhm source impedance and the leak in series
    assert figures["i_leak_ua"] == pytest.approx(0.6 / (6e6 + 1e4) * 1e6, rel=1e-3)


def test_fuse_array_leakage_at_another_leak(tmp_path):
    figures = run(tmp_path, "fuse_array_leakage.sp", {"fuse_array": fuse_array(2e8), "row_driver": row_driver(0)},
                  ["i_leak_ua"])
    assert figures["i_leak_ua"] == pytest.approx(0.6 / (2e8 + 1e4) * 1e6, rel=1e-3)


def test_fuse_array_leakage_with_another_row_selected_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        run(tmp_path, "fuse_array_leakage.sp", {"fuse_array": fuse_array(6e6), "row_driver": row_driver(1)},
            ["i_leak_ua"])


# COLUMN_MUX ON-RESISTANCE
def column_mux(r_path, column=0):
    """SNF to one bit line through a plain resistor, every other bit line open."""
    bit_lines = " ".join(f"BL{c}" for c in range(16))
    return f""".subckt column_mux VDD VSS A0 A1 A2 A3 EN SNF {bit_lines}
Rpath SNF BL{column} {r_path}
Rfloor SNF VSS 1e12
.ends"""


def access_array(r_access):
    bit_lines = " ".join(f"BL{c}" for c in range(16))
    fuses = " ".join(f"FUSE{k}" for k in range(64))
    lines = [f".subckt fuse_array VSS {bit_lines} WL0 WL1 WL2 WL3 {fuses}"]
    lines += [f"Racc{c} BL{c} FUSE{c} {r_access}" for c in range(16)]
    return "\n".join(lines + [".ends"])


def replica(r_path, r_access, r_tap, node="nom_2"):
    """The 2 kOhm tap's path as resistors, with the inner nodes that the bench probes."""
    return f""".subckt ref_select VDD VSS SNR SEL_LO SEL_NOM SEL_HI
Rpath SNR {node} {r_path}
Racc {node} nom_3 {r_access}
Rtap nom_3 VSS {r_tap}
.ends"""


def ron(tmp_path, mux, reference, names=("r_mux_ohm", "r_rep_ohm", "ron_error_pct")):
    return run(tmp_path, "column_mux_ron.sp",
               {"column_mux": mux, "fuse_array": access_array(5), "ref_select": reference,
                "bias_mirror": BIAS_IDLE, "preamp": PREAMP}, list(names))


def test_column_mux_ron_error_of_either_sign(tmp_path):
    figures = ron(tmp_path, column_mux(61.2), replica(60, 5, 2000))
    assert figures["r_mux_ohm"] == pytest.approx(61.2, rel=1e-4)
    assert figures["r_rep_ohm"] == pytest.approx(60, rel=1e-4)
    assert figures["ron_error_pct"] == pytest.approx(2.0, abs=1e-3)
    figures = ron(tmp_path, column_mux(58.8), replica(60, 5, 2000))
    assert figures["ron_error_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_column_mux_ron_bit_line_at_the_tap_level(tmp_path):
    figures = ron(tmp_path, column_mux(40), replica(70, 5, 2500), ["r_tap_ohm", "v_bl", "v_nom_2"])
    assert figures["r_tap_ohm"] == pytest.approx(2500, rel=1e-4)
    # 100 uA less what the source's own 1 MOhm takes at SNF
    current = 100e-6 / (1 + (40 + 2505) / 1e6)
    assert figures["v_bl"] == pytest.approx(current * 2505, rel=1e-4)
    assert figures["v_bl"] == pytest.approx(figures["v_nom_2"], rel=1e-4)


def test_column_mux_ron_on_another_column_reads_far_off(tmp_path):
    figures = ron(tmp_path, column_mux(60, column=1), replica(60, 5, 2000))
    assert abs(figures["ron_error_pct"]) > 100


def test_column_mux_ron_without_the_replica_node_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        ron(tmp_path, column_mux(60), replica(60, 5, 2000, node="other"))


# ROW_DRIVER WORD-LINE RISE
def decoding_driver(ohms):
    """Each word line switches to VDD through its own resistor when EN is high and A5 A4 name its row."""
    lines = [".subckt row_driver VDD VSS A4 A5 EN WL0 WL1 WL2 WL3"]
    for row, ohm in enumerate(ohms):
        a4 = "v(A4) > 0.9" if row & 1 else "v(A4) < 0.9"
        a5 = "v(A5) > 0.9" if row & 2 else "v(A5) < 0.9"
        lines += [f"Bsel{row} drive{row} VSS V = (v(EN) > 0.9 && {a4} && {a5}) ? v(VDD) : 0",
                  f"Rdrive{row} drive{row} WL{row} {ohm}"]
    return "\n".join(lines + [".ends"])


def capacitive_array(farads=1e-12):
    """Each word line a plain capacitor; the bit lines and fuse pins only load the bench."""
    ports = " ".join([f"BL{c}" for c in range(16)] + [f"WL{r}" for r in range(4)] + [f"FUSE{b}" for b in range(64)])
    lines = [f".subckt fuse_array VSS {ports}"]
    lines += [f"Cwl{row} WL{row} VSS {farads}" for row in range(4)]
    lines += [f"Rfuse_pin{bit} FUSE{bit} VSS 1Meg" for bit in range(64)]
    return "\n".join(lines + [".ends"])


def word_line_rise(tmp_path, ohms, array=None):
    stand_ins = {"row_driver": decoding_driver(ohms), "fuse_array": array or capacitive_array()}
    return run(tmp_path, "row_driver_rise.sp", stand_ins, ["t_rise_ns"])["t_rise_ns"]


def test_word_line_rise_of_an_rc_load(tmp_path):
    # 10 to 90% of an RC step is RC ln 9: 2.197 ns for 1 kOhm into 1 pF
    assert word_line_rise(tmp_path, [1e3] * 4) == pytest.approx(2.197, rel=0.02)


def test_slowest_word_line_wins_in_either_place(tmp_path):
    assert word_line_rise(tmp_path, [1e3, 1e3, 1e3, 2e3]) == pytest.approx(4.394, rel=0.02)
    assert word_line_rise(tmp_path, [2e3, 1e3, 1e3, 1e3]) == pytest.approx(4.394, rel=0.02)


def test_word_line_that_never_rises_fails(tmp_path):
    driver = decoding_driver([1e3] * 4).replace("Rdrive2 drive2 WL2", "Rdrive2 drive2 elsewhere")
    with pytest.raises(SimulationFailed):
        run(tmp_path, "row_driver_rise.sp", {"row_driver": driver, "fuse_array": capacitive_array()}, ["t_rise_ns"])


# READ_CONTROL CLOCK
def clock_path(threshold):
    """CLKI switches when an RC copy of CLK (5 ns) crosses threshold x VDD: at 0.25 the rise takes
    RC ln(4/3) = 1.44 ns and the fall RC ln 4 = 6.93 ns, at 0.75 the other way round."""
    return f""".subckt read_control VDD VSS RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI
Bcopy copy_in VSS V = v(CLK)
Rcopy copy_in copy 5k
Ccopy copy VSS 1p
Bout CLKI VSS V = v(copy) > {threshold} * v(VDD) ? v(VDD) : 0
.ends"""


IDLE_LATCH = """.subckt sense_latch VDD VSS CLK INP INN DOUT
Rdout DOUT VSS 1Meg
.ends"""


def clock_delay(tmp_path, threshold):
    stand_ins = {"read_control": clock_path(threshold), "sense_latch": IDLE_LATCH}
    return run(tmp_path, "read_control_clock.sp", stand_ins, ["t_clki_ns"])["t_clki_ns"]


def test_slower_clock_edge_wins_in_either_direction(tmp_path):
    # a 0.2 ns ramp into the RC copy lags by half the ramp, so the delay from CLK at half supply stays RC ln 4
    assert clock_delay(tmp_path, 0.25) == pytest.approx(6.93, abs=0.1)
    assert clock_delay(tmp_path, 0.75) == pytest.approx(6.93, abs=0.1)


def test_clock_that_never_reaches_clki_fails(tmp_path):
    stand_ins = {"read_control": clock_path(0.25).replace("Bout CLKI", "Bout elsewhere"), "sense_latch": IDLE_LATCH}
    with pytest.raises(SimulationFailed):
        run(tmp_path, "read_control_clock.sp", stand_ins, ["t_clki_ns"])
