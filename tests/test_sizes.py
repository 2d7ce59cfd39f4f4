import re
import shutil

import pytest

from sizing import size

PRESENT = {"pair_w": 70, "pair_l": 1.5, "mirror_l": 1.0, "clamp_w": 96, "clamp_l": 0.35}


def device(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def attribute(line, name):
    return float(re.search(rf"\b{name}=([0-9.]+)", line).group(1))


@pytest.fixture
def ip_copy(tmp_path):
    shutil.copytree(size.ROOT / "ip", tmp_path / "ip")
    return tmp_path / "ip"


def test_present_sizes_are_read_from_ip():
    assert size.current_sizes() == PRESENT


def test_present_sizes_leave_ip_unchanged(ip_copy):
    size.apply_sizes(size.current_sizes(), ip_copy)
    for block in ("bias_mirror", "preamp"):
        assert (ip_copy / f"{block}.spice").read_text() == (size.ROOT / "ip" / f"{block}.spice").read_text()


def test_present_sizes_are_among_the_choices():
    for name, value in PRESENT.items():
        assert value in size.VARIABLES[name][0]


def test_fingers_follow_the_layout(ip_copy):
    size.apply_sizes({"pair_w": 56, "pair_l": 2, "mirror_l": 0.8, "clamp_w": 160, "clamp_l": 0.5}, ip_copy)
    preamp = (ip_copy / "preamp.spice").read_text()
    mirror = (ip_copy / "bias_mirror.spice").read_text()

    # pair: 56 / 40 rounds to 1, so 4 fingers a side
    pair = device(preamp, "XMinp")
    assert (attribute(pair, "w"), attribute(pair, "l"), attribute(pair, "nf")) == (56, 2, 4)
    assert attribute(pair, "ad") == pytest.approx(0.29 * 14 * 3, rel=1e-3)

    # clamps at 4 um fingers; the replica, 1/8 of a clamp, in an even count (160 / 64 rounds to 3)
    for name, width, fingers in (("XMclampf", 160, 40), ("XMclampr", 160, 40), ("XMreplica", 20, 6)):
        line = device(mirror, name)
        assert (attribute(line, "w"), attribute(line, "l"), attribute(line, "nf")) == (width, 0.5, fingers)
        finger = width / fingers
        assert attribute(line, "pd") == pytest.approx(2 * (finger + 0.29) * (fingers // 2 + 1), rel=1e-3)

    # mirror length on the mirror, its cascode bias at 2.5 times, and the preamp's tail
    assert attribute(device(mirror, "XMfuse"), "l") == 0.8
    assert attribute(device(mirror, "XMcas"), "l") == pytest.approx(2.0)
    assert attribute(device(preamp, "XMtail"), "l") == 0.8
    assert attribute(device(mirror, "XMbleedf"), "l") == 2


@pytest.mark.parametrize("width, fingers", [(50, 4), (60, 8), (70, 8), (84, 8), (100, 12)])
def test_pair_fingers_round_as_tcl(width, fingers):
    assert size.pair_fingers(width) == fingers


def test_clamp_width_off_the_finger_grid_fails():
    with pytest.raises(ValueError):
        size.clamp_fingers(98)


def test_crossing_corner_header():
    header = size.corner_header("ss_hot_rc_high")
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_high.spice" in header and "parameters_cap_high.spice" in header
    assert "rescap/res_high__cap_high.spice" in header and "rescap/res_high__cap_high__lin.spice" in header
    assert "corners/ss/specialized_cells.spice" in header
    assert ".temp 125" in header and ".param vdd=1.62" in header
    assert "res_typical__cap_typical.spice" in size.corner_header("sf_hot")
