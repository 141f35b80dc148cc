import re

import numpy as np
import pytest

from gialt import lane


def write_codes(tmp_path, pre, post, dcc=64, tail=32):
    path = tmp_path / "codes.toml"
    path.write_text(f"dcc_code = {dcc}\ntail_code = {tail}\npre = {pre}\npost = {post}\n")
    return path


def test_main_tap_takes_what_pre_and_post_use(tmp_path):
    # the main code as the logic drives it, 45 units with the 42 fixed ones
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


def test_tail_current_from_the_pad_common_mode():
    t = np.arange(0, 4e-9, 1e-12)
    swing = 0.1 * np.sign(np.sin(2 * np.pi * t / 125e-12))
    pad_p, pad_n = 0.463 + swing, 0.463 - swing
    assert lane.tail_current_ma(t, pad_p, pad_n, 0.7, 1.0, 1e-9, 3e-9) == pytest.approx(9.48, rel=1e-3)
    assert lane.tail_current_ma(t, pad_p, pad_n, 0.7, 1.15, 1e-9, 3e-9) == pytest.approx(9.48 / 1.15, rel=1e-3)


def test_tail_current_refuses_a_pad_above_vdd():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(lane.measure.MeasureError):
        lane.tail_current_ma(t, np.full(t.size, 0.75), np.full(t.size, 0.75), 0.7, 1.0, 1e-9, 3e-9)
    with pytest.raises(lane.measure.MeasureError):
        lane.tail_current_ma(t, np.full(t.size, 0.4), np.full(t.size, 0.4), 0.7, 0.0, 1e-9, 3e-9)


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("1p", 1e-12), ("0.5ps", 0.5e-12), ("1e-12", 1e-12), ("3n", 3e-9)])
def test_step_limit_reads_spice_units(text, value):
    assert lane.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "2q", "fast", "-1p"])
def test_step_limit_refuses_garbage(text):
    with pytest.raises(ValueError):
        lane.seconds(text)


def lane_deck(**options):
    codes = {"dcc_code": 64, "tail_code": 21, "pre": 2, "post": 18, "main": 2}
    stream = np.resize(lane.prbs7(127), 8 * 4)
    return lane.deck("header.sp", "cells.sp", codes, 2e-9, stream, 4, **options)


def test_deck_runs_one_thread_and_writes_every_vector():
    text = lane_deck()
    assert "set num_threads=1" in text
    assert text.index("set num_threads=1") < text.index("\nrun")
    assert ".options klu" in text
    assert f"linearize {' '.join(lane.VECTORS)}" in text
    assert f"wrdata lane.txt {' '.join(lane.VECTORS)}" in text


def test_deck_takes_the_step_limit_and_solver():
    text = lane_deck(step_limit=1e-12, klu=False, vectors=lane.VECTORS + [lane.BIAS])
    assert ".tran 1.0000e-12 2.0000e-09 0 1.0000e-12 uic" in text
    assert ".options klu" not in text
    assert f"wrdata lane.txt {' '.join(lane.VECTORS)} {lane.BIAS}" in text


def recorded(stream):
    return lambda folder, cycles: np.array(stream[:8 * cycles], dtype=np.uint8).reshape(cycles, 8)


def test_gearbox_stream_takes_prbs7_at_any_phase(tmp_path, monkeypatch):
    pattern = lane.prbs7(127)
    shifted = np.resize(np.roll(pattern, -40), 8 * 40)
    monkeypatch.setattr(lane.rtl_planes, "record", recorded(shifted))
    assert np.array_equal(lane.gearbox_stream(tmp_path, 40, pattern), shifted)


def test_gearbox_stream_refuses_a_wrong_bit(tmp_path, monkeypatch):
    pattern = lane.prbs7(127)
    wrong = np.resize(pattern, 8 * 40)
    wrong[200] ^= 1
    monkeypatch.setattr(lane.rtl_planes, "record", recorded(wrong))
    with pytest.raises(lane.measure.MeasureError):
        lane.gearbox_stream(tmp_path, 40, pattern)


def test_gearbox_rtl_sends_prbs7(tmp_path):
    assert lane.gearbox_stream(tmp_path, 40, lane.prbs7(127)).size == 320


def test_deck_fills_every_port_of_the_lane():
    netlist = (lane.ROOT / "netlists/lane.sp").read_text()
    header = re.search(r"(?ims)^\.subckt\s+lane\s+(.*?)\n(?!\+)", netlist)[1]
    wanted = header.replace("\n+", " ").split()
    instance = next(line for line in lane_deck().splitlines() if line.startswith("xlane "))
    assert len(instance.split()) - 2 == len(wanted)


def test_deck_ties_the_main_code_as_it_comes():
    instance = next(line for line in lane_deck().splitlines() if line.startswith("xlane ")).split()
    main_code = instance[1 + 3 + 8 + 7 + 6 + 5 + 5:][:5]
    assert main_code == ["0", "vdd", "0", "0", "0"]


@pytest.mark.parametrize("main", [1, 3, 44])
def test_deck_refuses_a_main_tap_that_does_not_fit(main):
    codes = {"dcc_code": 64, "tail_code": 21, "pre": 2, "post": 18, "main": main}
    with pytest.raises(ValueError):
        lane.deck("header.sp", "cells.sp", codes, 2e-9, np.zeros(32, dtype=np.uint8), 4)


def test_deck_feeds_each_supply_group_from_a_source_of_its_own():
    instance = next(line for line in lane_deck().splitlines() if line.startswith("xlane ")).split()
    assert instance[-8:-1] == [*lane.SUPPLIES.values(), "vdd_gbx", "0"]
    text = lane_deck()
    for net in lane.SUPPLIES.values():
        assert re.search(rf"(?m)^v{net} {net} 0 pwl", text)
    assert re.search(r"(?m)^iref vdd_cal iref 40u$", text)


def test_group_powers_add_up_to_the_energy(tmp_path):
    # two groups of 10 mA and 2 mA at 0.7 V over 4 ns: 8.4 mW, 0.525 pJ/bit at 16 Gb/s
    t = np.arange(0, 4.001e-9, 1e-12)
    currents = {"drv": -10e-3, "mux": -2e-3, "clk": 0.0, "ser": 0.0, "cal": 0.0}
    energies = {group: lane.measure.energy_pj_per_bit(t, np.full_like(t, value), 0.7, 0.5e-9, 3.5e-9, lane.BIT_RATE,
                                                      idle=True) for group, value in currents.items()}
    assert energies["drv"] == pytest.approx(7e-3 / 16e9 * 1e12)
    assert sum(energies.values()) == pytest.approx(8.4e-3 / 16e9 * 1e12)
    with pytest.raises(lane.measure.MeasureError):
        lane.measure.energy_pj_per_bit(t, np.full_like(t, 2e-3), 0.7, 0.5e-9, 3.5e-9, lane.BIT_RATE, idle=True)
    with pytest.raises(lane.measure.MeasureError):
        lane.measure.energy_pj_per_bit(t, np.zeros_like(t), 0.7, 0.5e-9, 3.5e-9, lane.BIT_RATE)


def test_window_waits_for_the_round_trip_only_on_an_uncharged_channel():
    flight = 6e-9
    charged = lane.window_start(flight)
    assert charged == pytest.approx(lane.CONNECT + lane.CONNECTED_SETTLE + flight)
    uncharged = lane.window_start(flight, charged=False)
    assert uncharged == pytest.approx(lane.SUPPLY_RAMP + 2 * flight + lane.SETTLE + flight)
    assert uncharged > charged + flight


def test_charged_channel_is_connected_at_its_time():
    plain = lane_deck()
    assert re.search(r"(?m)^xchannel pad_p pad_n rx_p rx_n channel_1m$", plain)
    assert "bconnect" not in plain
    connected = lane_deck(connect=4.5e-9)
    assert re.search(r"(?m)^xchannel line_p line_n rx_p rx_n channel_1m$", connected)
    for side in "pn":
        line = next(line for line in connected.splitlines() if line.startswith(f"bconnect_{side} "))
        assert line.startswith(f"bconnect_{side} pad_{side} line_{side} i = v(pad_{side},line_{side})*")
        assert "time-4.500000e-09" in line


def test_connection_is_open_before_and_closed_after():
    switch, near = lane.connection(4.5e-9)
    assert near == "line_p line_n"
    expression = switch[1].split("*", 1)[1]
    conductance = lambda at: eval(expression.replace("time", repr(at)), {"tanh": np.tanh})
    assert conductance(4.0e-9) < 1e-9
    assert conductance(4.5e-9) == pytest.approx(lane.CONNECT_ON / 2, rel=1e-6)
    assert conductance(5.0e-9) == pytest.approx(lane.CONNECT_ON, rel=1e-6)


def test_window_is_written_and_read_back(tmp_path):
    lane.write_window(tmp_path, 10e-9, 26e-9)
    t_begin, t_end = lane.read_window(tmp_path)
    assert t_begin == pytest.approx(10e-9)
    assert t_end - t_begin == pytest.approx(254 * 62.5e-12)


@pytest.mark.parametrize("text", [None, "{}", '{"t_begin": 2e-8, "t_end": 1e-8}', "not json"])
def test_missing_or_garbled_window_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "window.json").write_text(text)
    with pytest.raises(lane.measure.MeasureError):
        lane.read_window(tmp_path)


def test_far_end_run_holds_the_lane_decks_channel_and_receiver():
    initial = [".ic v(rx_p)=0.5 v(rx_n)=0.5"]
    near = lane_deck(connect=4.5e-9, initial=initial).splitlines()
    far = lane.far_deck(lane.CHANNEL, 27e-9, initial=initial, connect=4.5e-9).splitlines()
    shared = lane.receiver(4.5e-9, initial)
    for text in (near, far):
        start = text.index(shared[0])
        assert text[start:start + len(shared)] == shared
    assert "set num_threads=1" in far
    assert f"wrdata far.txt {' '.join(lane.FAR_VECTORS)}" in far
    assert any('filesource (file="pads.txt"' in line for line in far)
    assert not any(line.startswith("xlane") for line in far)


def pads_record(folder, stop, step=1e-12):
    t = np.arange(0, stop + step / 2, step)
    rows = np.column_stack([t, 0.5 + 0.05 * (t > 1e-9), 0.5 - 0.05 * (t > 1e-9)])
    np.savetxt(folder / "lane.txt", rows, header="time pad_p pad_n", comments="")


def test_pads_are_held_at_their_last_value_until_the_stop(tmp_path):
    pads_record(tmp_path, 3e-9)
    lane.write_pads(tmp_path, 3e-9, 5e-9)
    rows = np.loadtxt(tmp_path / "pads.txt")
    assert rows[-1, 0] == pytest.approx(5e-9)
    assert rows[-1, 1:] == pytest.approx([0.55, 0.45])
    assert np.all(np.diff(rows[:, 0]) > 0)


def test_pads_that_stop_short_fail(tmp_path):
    pads_record(tmp_path, 2e-9)
    with pytest.raises(lane.measure.MeasureError):
        lane.write_pads(tmp_path, 3e-9, 5e-9)
    (tmp_path / "lane.txt").write_text("time pad_p pad_n\n0 0.5\n")
    with pytest.raises(lane.measure.MeasureError):
        lane.write_pads(tmp_path, 1e-12, 5e-9)


def test_far_end_takes_a_pad_step_one_flight_later(tmp_path):
    # a 100 mV differential step at the pads at 1 ns reaches the receiver a flight later, in its own sign
    pads_record(tmp_path, 1.5e-9)
    stop = 1e-9 + 6.021934e-9 + 3e-9
    lane.write_pads(tmp_path, 1.5e-9, stop)
    _, initial = lane.channel_state.settled(tmp_path / "channel", lane.ROOT / lane.CHANNEL, lane.CHANNEL_CELL, 0.5)
    lane.spice.run(tmp_path, "far", lane.far_deck(lane.CHANNEL, stop, initial=initial), ["far.txt"])
    far = lane.measure.read_wrdata(tmp_path / "far.txt", lane.FAR_VECTORS)
    t, differential = far["time"], far["rx_p"] - far["rx_n"]
    flight = lane.channel_delay(lane.ROOT / lane.CHANNEL)
    assert np.max(np.abs(differential[t < 1e-9 + flight - 20e-12])) < 1e-4
    arrival = t[np.argmax(differential > 0.05)]
    assert 1e-9 + flight < arrival < 1e-9 + flight + 0.5e-9
    assert 0.08 < differential[-1] < 0.1
