import numpy as np
import pytest

from gialt import lane


def write_codes(tmp_path, pre, post, dcc=64, tail=32):
    path = tmp_path / "codes.toml"
    path.write_text(f"dcc_code = {dcc}\ntail_code = {tail}\npre = {pre}\npost = {post}\n")
    return path


def test_main_tap_takes_what_pre_and_post_use(tmp_path):
    codes = lane.load_codes(write_codes(tmp_path, pre=3, post=16))
    assert codes["main"] == 3


@pytest.mark.parametrize("pre, post", [(0, 23), (12, 11), (-1, 4)])
def test_illegal_taps_are_refused(tmp_path, pre, post):
    with pytest.raises(ValueError):
        lane.load_codes(write_codes(tmp_path, pre, post))


@pytest.mark.parametrize("dcc, tail", [(128, 32), (64, 64), (-1, 0)])
def test_codes_out_of_width_are_refused(tmp_path, dcc, tail):
    with pytest.raises(ValueError):
        lane.load_codes(write_codes(tmp_path, 0, 0, dcc, tail))


def test_tie_is_lsb_first():
    assert lane.tie(0b0000110, 7) == ["0", "vdd", "vdd", "0", "0", "0", "0"]


def test_planes_carry_serial_bits_in_order():
    stream = np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0])
    lines = lane.plane_sources(stream, 3)
    first_change = lane.PLANE_FIRST_CHANGE
    sources = {line.split()[0]: line for line in lines if line.startswith("vp")}
    # plane 0 starts high and falls at the first change
    assert "0.0000e+00 {1*vdd}" in sources["vp0"]
    assert f"{first_change:.4e} {{1*vdd}}" in sources["vp0"]
    # plane 1 rises at the first change, plane 2 one word later
    assert f"{first_change:.4e} {{0*vdd}}" in sources["vp1"]
    assert f"{first_change + lane.WORD_PERIOD:.4e} {{0*vdd}}" in sources["vp2"]
    assert sources["vp3"].count("vdd}") == 1


def test_channel_delay_reads_the_t_line(tmp_path):
    netlist = tmp_path / "channel.sp"
    netlist.write_text("* test\nT1 a 0 b 0 z0=50 td=4.95n\nT2 c 0 d 0 z0=50 td=4.95n\n")
    assert lane.channel_delay(netlist) == pytest.approx(4.95e-9)


def test_channel_without_t_line_fails(tmp_path):
    netlist = tmp_path / "channel.sp"
    netlist.write_text("* test\nR1 a b 50\n")
    with pytest.raises(lane.measure.MeasureError):
        lane.channel_delay(netlist)
