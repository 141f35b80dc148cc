from pathlib import Path

import numpy as np
import pytest
from scipy import integrate
from scipy.optimize import brentq
from scipy.stats import norm

from model import link, pulses

CASES = Path(__file__).resolve().parent / "cases"
UI = link.UI
SAMPLES = link.SAMPLES_PER_UI
PEAK = 4 * SAMPLES
LENGTH = 24 * SAMPLES


def triangle(cursors):
    """Measured 0-1-0 pulse whose symbol response is a triangle of base 2 UI at each cursor.

    The waveform of any pattern is then a straight line between the symbol values, so the eye
    follows by hand.
    """
    t = np.arange(LENGTH) / SAMPLES
    symbol = sum(value * np.clip(1 - np.abs(t - PEAK / SAMPLES - offset), 0, None)
                 for offset, value in cursors.items())
    return 2 * symbol


def flat_top(cursors):
    """As triangle, but flat for a quarter UI each side of every cursor, so the sample there is the cursor sum."""
    t = np.arange(LENGTH) / SAMPLES
    symbol = sum(value * np.clip(1.5 - 2 * np.abs(t - PEAK / SAMPLES - offset), 0, 1)
                 for offset, value in cursors.items())
    return 2 * symbol


def gaussian(center, width, length=LENGTH):
    t = np.arange(length)
    return np.exp(-0.5 * ((t - center) / width) ** 2)


def upper_boundary(probability_below_one, probability_above_zero, top):
    """Threshold where the mean error ratio of ones and zeros falls to 1e-12, found by bisection."""
    return brentq(lambda v: (probability_below_one(v) + probability_above_zero(v)) / 2 - 1e-12, 0, top, xtol=1e-9)


# main cursor and one post cursor

H0 = 0.05
H1 = -0.01


def test_prbs_eye_of_two_cursors():
    found = link.prbs_eye(triangle({0: H0, 1: H1}))
    assert found["height"] == pytest.approx(2 * (H0 - abs(H1)), abs=1e-9)
    # open from half a UI before the peak to (h0 - |h1|) / 2 h0 after it
    assert found["width_ui"] == pytest.approx(57 / 64)


def test_peak_distortion_of_two_cursors():
    assert link.peak_distortion(triangle({0: H0, 1: H1})) == pytest.approx(2 * (H0 - abs(H1)), abs=1e-9)


def test_height_at_1e12_with_noise():
    sigma = 1e-3
    found = link.eye_1e12(flat_top({0: H0, 1: H1}), noise_rms=sigma, jitter_rms=0.0)

    def below_one(v):
        return (norm.sf((H0 - abs(H1) - v) / sigma) + norm.sf((H0 + abs(H1) - v) / sigma)) / 2

    def above_zero(v):
        return (norm.sf((v + H0 - abs(H1)) / sigma) + norm.sf((v + H0 + abs(H1)) / sigma)) / 2

    top = upper_boundary(below_one, above_zero, H0)
    centre = found["phases_ui"].index(0.0)
    assert found["heights"][centre] == pytest.approx(2 * top, abs=0.02e-3)
    # off the flat top the worst ones are rarer, so the best phase may lie there
    assert 2 * top <= found["height"] <= 2 * top + 2 * sigma * (link.q_inverse(4e-12) - link.q_inverse(16e-12))
    # the ones next to a post cursor of the other sign set the boundary
    assert 2 * top == pytest.approx(2 * (H0 - abs(H1) - sigma * link.q_inverse(4e-12)), abs=0.02e-3)


def test_height_at_1e12_with_jitter():
    sigma, jitter = 1e-3, 0.5e-12
    found = link.eye_1e12(triangle({0: H0}), noise_rms=sigma, jitter_rms=jitter)

    # a one next to a zero falls along the edge by 2 h0 |delta| / UI when the sample moves toward it
    def below_one(v):
        edge = integrate.quad(lambda d: norm.pdf(d, scale=jitter) * norm.sf((H0 * (1 - 2 * abs(d) / UI) - v) / sigma),
                              -8 * jitter, 8 * jitter, points=[0.0], epsabs=1e-16, epsrel=1e-10)[0]
        return (edge + norm.sf((H0 - v) / sigma)) / 2

    def above_zero(v):
        return below_one(-v)

    top = upper_boundary(below_one, above_zero, H0)
    assert found["height"] == pytest.approx(2 * top, rel=0.01)
    assert found["height"] < link.eye_1e12(triangle({0: H0}), noise_rms=sigma, jitter_rms=0.0)["height"] - 3e-3


def test_width_at_1e12_shrinks_with_isi():
    clean = link.eye_1e12(triangle({0: H0}))
    closed = link.eye_1e12(triangle({0: H0, 1: H1}))
    assert 0.8 < clean["width_ui"] <= 1.0
    assert closed["width_ui"] < clean["width_ui"] - 0.05


def test_post_cursor_of_the_wrong_sign():
    channel = {0: H0, 1: 0.3 * H0}
    right = link.prbs_eye(triangle(channel) + triangle({1: -0.25 * H0}))
    wrong = link.prbs_eye(triangle(channel) + triangle({1: 0.25 * H0}))
    assert right["height"] == pytest.approx(2 * H0 * (1 - 0.05), abs=1e-9)
    assert wrong["height"] == pytest.approx(2 * H0 * (1 - 0.55), abs=1e-9)
    assert link.eye_1e12(triangle(channel) + triangle({1: 0.25 * H0}))["height"] < 0.5 * link.eye_1e12(
        triangle(channel) + triangle({1: -0.25 * H0}))["height"]


def test_even_and_odd_pulses_alternate():
    # the odd bits carry half the amplitude, so the eye is set by them alone
    pair = np.array([triangle({0: H0}), triangle({0: H0 / 2})])
    assert link.prbs_eye(pair)["height"] == pytest.approx(H0, abs=1e-9)
    assert link.peak_distortion(pair) == pytest.approx(H0, abs=1e-9)
    swapped = link.prbs_eye(pair[::-1])
    assert swapped["height"] == pytest.approx(H0, abs=1e-9)


# taps and channel

def record(currents, admittance, frequency):
    return {"frequency_hz": frequency.tolist(),
            "admittance_s": {"real": np.real(admittance).tolist(), "imag": np.imag(admittance).tolist()},
            "norton_a": {tap: currents[tap].tolist() for tap in link.TAPS}}


def delay_line(frequency, delay):
    """Uncoupled matched 50 ohm lines, p to p and n to n."""
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    through = np.exp(-2j * np.pi * frequency * delay)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, far] = s[:, far, near] = through
    return s


def test_pure_delay_channel():
    frequency = 10e6 * np.arange(1, 4001)
    delay = 100 * link.STEP
    current = 10e-3 * gaussian(PEAK, 20)
    zero = np.zeros(LENGTH)
    taps = link.far_end(record({"pre": zero, "main": current, "post": zero}, np.full(4000, 0.01), frequency),
                        s=delay_line(frequency, delay), receiver=(100.0, 0.0))
    expected = np.zeros_like(taps["main"])
    expected[100:100 + LENGTH] = 25.0 * current
    assert np.abs(taps["main"] - expected).max() < 1e-4 * expected.max()
    assert np.abs(taps["pre"]).max() < 1e-12


def test_pads_and_receiver_load_the_line():
    frequency = 10e6 * np.arange(1, 4001)
    current = 10e-3 * gaussian(PEAK, 20)
    zero = np.zeros(LENGTH)
    currents = {"pre": zero, "main": current, "post": zero}
    line = delay_line(frequency, 50 * link.STEP)
    matched = link.far_end(record(currents, np.full(4000, 0.01), frequency), s=line, receiver=(100.0, 0.0))
    loaded = link.far_end(record(currents, 0.01 + 2j * np.pi * frequency * 150e-15, frequency), s=line,
                          receiver=(100.0, 0.0))
    # a slower edge but the same charge
    assert loaded["main"].max() < 0.95 * matched["main"].max()
    assert loaded["main"].sum() == pytest.approx(matched["main"].sum(), rel=1e-3)


def test_line_loses_its_loss_at_8ghz():
    frequency = np.array([8e9])
    sdd = link.mixed_mode(link.channel_s(1.0, frequency))
    assert -20 * np.log10(abs(sdd[0, 1, 0])) == pytest.approx(14.0, abs=0.05)
    assert link.channel_length("18db") > 1.0


def test_norton_current_of_a_known_port():
    frequency = 10e6 * np.arange(1, 4001)
    capacitance = 100e-15
    voltage = 0.1 * gaussian(PEAK, 20)
    impedance = 1 / (1 / 50 + 2j * np.pi * frequency * capacitance)
    current = pulses.norton(voltage, frequency, impedance)
    slope = np.gradient(voltage, pulses.STEP)
    expected = 2 * (voltage / 50 + capacitance * slope)
    assert np.abs(current - expected).max() < 1e-3 * np.abs(expected).max()


def test_combined_pulse_keeps_each_tap():
    combined = link.combine({"pre": np.ones(64), "main": 3 * np.ones(64), "post": -2 * np.ones(64)})
    assert np.allclose(combined, 2.0)
    with pytest.raises(link.LinkError):
        link.combine({"pre": np.ones(64), "main": np.ones(128), "post": np.ones(64)})


# bench deck

FRONTEND_NEW = ("pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b "
                "clk_p clk_n pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 main0 main1 main2 main3 main4 "
                "tail0 tail1 tail2 tail3 tail4 tail5 iref rst_n swing_chop swing_strobe swing_cmp pad_p pad_n vdd vss")

CODES = {"tail_code": 21, "pre": 2, "post": 18}


def test_codes_reach_their_ports():
    nets = dict(zip(FRONTEND_NEW.split(), pulses.connections(FRONTEND_NEW.split(), pulses.check_codes(CODES))))
    assert [nets[f"tail{bit}"] for bit in range(6)] == ["vdd", "0", "vdd", "0", "vdd", "0"]
    assert [nets[f"post{bit}"] for bit in range(5)] == ["0", "vdd", "0", "0", "vdd"]
    assert [nets[f"main{bit}"] for bit in range(5)] == ["0", "vdd", "0", "0", "0"]
    assert nets["rst_n"] == "rst_n" and nets["swing_strobe"] == "0"


def test_unknown_port_is_refused():
    with pytest.raises(pulses.PulseError):
        pulses.connections(FRONTEND_NEW.split() + ["det_chop"], pulses.check_codes(CODES))


@pytest.mark.parametrize("codes", [{"tail_code": 21, "pre": 5, "post": 18}, {"tail_code": 64, "pre": 2, "post": 18},
                                   {"tail_code": 21, "pre": -1, "post": 0}, {"tail_code": 21, "pre": 2},
                                   {"tail_code": 21.0, "pre": 2, "post": 18}])
def test_bad_codes_are_refused(codes):
    with pytest.raises(pulses.PulseError):
        pulses.check_codes(codes)


def test_frontend_ports_are_read(tmp_path):
    netlist = tmp_path / "frontend.sp"
    netlist.write_text(".subckt frontend a b\n+ c vdd vss params: x=1\n.ends\n")
    assert pulses.subckt_ports(netlist, "frontend") == ["a", "b", "c", "vdd", "vss"]
    with pytest.raises(pulses.PulseError):
        pulses.subckt_ports(netlist, "driver")


def rises(lines, name):
    source = next(line for line in lines if line.startswith(f"V{name} "))
    values = source[source.index("pwl(") + 4:-1].split()
    points = list(zip(map(float, values[::2]), values[1::2]))
    return [(time + later) / 2 for (time, level), (later, _) in zip(points, points[1:])
            if level == "0" and _ == "{vdd}"]


def test_each_tap_gets_its_bit_on_the_right_half():
    lines = pulses.data_sources()
    starts = dict(pulses.windows())
    reference = pulses.REFERENCE
    assert reference % 2 == 0 and all(start % 2 == 0 for start in starts.values())

    def at(slot):
        return pytest.approx(pulses.slot_time(slot) - UI / 2, abs=1e-15)

    # an even data bit rides main's d0, and pre's and post's d1 one slot before and after
    assert rises(lines, "main_d0") == [at(starts["main"] + reference)]
    assert rises(lines, "pre_d1") == [at(starts["pre"] + reference - 1)]
    assert rises(lines, "post_d1") == [at(starts["post"] + reference + 1)]
    for held in ("main_d1", "pre_d0", "post_d0"):
        assert rises(lines, held) == []
    # the complement rises as the true input falls, two slots later
    assert rises(lines, "post_d1b") == [at(starts["post"] + reference + 3)]


def synthetic_run(pulse, level=-0.075, ripple=0.3e-3, drift=0.0, tail=0.0):
    """Pad waveform of the pulse bench: a held level, clock ripple and one pulse a window."""
    stop = pulses.stop_time()
    t = np.arange(0, stop, pulses.STEP / 2)
    v = level + ripple * np.sin(2 * np.pi * t / (2 * UI)) + drift * t / stop
    for tap, start in pulses.windows():
        slot = start + pulses.REFERENCE
        begin = pulses.slot_time(slot - pulses.LEAD)
        v += np.interp(t, begin + np.arange(len(pulse)) * pulses.STEP, pulse, left=0.0, right=tail)
    return t, v


def test_cut_recovers_each_pulse():
    pulse = 0.2 * gaussian(pulses.LEAD * SAMPLES + 40, 10, pulses.SPAN * SAMPLES)
    found, level = pulses.cut(*synthetic_run(pulse))
    assert level == pytest.approx(-0.075, abs=1e-5)
    for tap in pulses.TAPS:
        assert np.abs(found[tap] - pulse).max() < 1e-3 * pulse.max()


def test_cut_refuses_a_moving_bias():
    pulse = 0.2 * gaussian(pulses.LEAD * SAMPLES + 40, 10, pulses.SPAN * SAMPLES)
    with pytest.raises(pulses.PulseError):
        pulses.cut(*synthetic_run(pulse, drift=0.02))


def test_cut_refuses_a_pulse_that_has_not_died_out():
    pulse = 0.2 * gaussian(pulses.LEAD * SAMPLES + 40, 10, pulses.SPAN * SAMPLES)
    pulse[-SAMPLES:] = 0.02
    with pytest.raises(pulses.PulseError):
        pulses.cut(*synthetic_run(pulse, tail=0.02))


# bad input

@pytest.mark.parametrize("pulse", [np.full(LENGTH, np.nan), np.zeros(10), np.zeros((3, LENGTH)), []])
def test_bad_pulse_is_refused(pulse):
    with pytest.raises(link.LinkError):
        link.prbs_eye(pulse)
    with pytest.raises(link.LinkError):
        link.eye_1e12(pulse)


@pytest.mark.parametrize("noise, jitter", [(0.0, 0.5e-12), (-1e-3, 0.5e-12), (1e-3, -1e-12), (np.nan, 0.5e-12)])
def test_bad_noise_or_jitter_is_refused(noise, jitter):
    with pytest.raises(link.LinkError):
        link.eye_1e12(triangle({0: H0}), noise_rms=noise, jitter_rms=jitter)


def test_incomplete_record_is_refused():
    frequency = 10e6 * np.arange(1, 4001)
    broken = record({tap: np.zeros(LENGTH) for tap in link.TAPS}, np.full(4000, 0.01), frequency)
    del broken["norton_a"]["post"]
    with pytest.raises(link.LinkError):
        link.far_end(broken)
    with pytest.raises(link.LinkError):
        link.combine({"pre": {"even": np.zeros(64)}})


@pytest.mark.parametrize("name", ["2m", "", None])
def test_unknown_channel_is_refused(name):
    with pytest.raises(link.LinkError):
        link.channel_length(name)


def test_bad_length_is_refused():
    frequency = 10e6 * np.arange(1, 4001)
    good = record({tap: np.zeros(LENGTH) for tap in link.TAPS}, np.full(4000, 0.01), frequency)
    with pytest.raises(link.LinkError):
        link.far_end(good, length=0.0)


@pytest.mark.parametrize("name", ["impedance_short.txt", "impedance_text.txt", "impedance_absent.txt",
                                  "impedance_log_sweep.txt"])
def test_garbled_impedance_file_is_refused(name):
    with pytest.raises(pulses.PulseError):
        pulses.read_impedance(CASES / name)


def test_impedance_sweep_is_carried_onto_the_grid():
    frequency, impedance = pulses.read_impedance(CASES / "impedance_branch.txt")
    assert len(frequency) == 4000
    assert frequency[0] == pytest.approx(10e6) and np.allclose(np.diff(frequency), 10e6)
    # 50 ohm and 100 fF across the port, and 200 fF through 30 ohm
    w = 2 * np.pi * frequency
    exact = 1 / (1 / 50 + 1j * w * 100e-15 + 1 / (30 + 1 / (1j * w * 200e-15)))
    assert np.abs(impedance - exact).max() < 1e-5 * np.abs(exact).max()
    assert impedance[-1].imag < 0 and abs(impedance[-1]) == pytest.approx(abs(exact[-1]), rel=1e-6)


def test_idle_comparator_is_left_out_of_the_replica_alone():
    text = pulses.without_idle_block((CASES / "pulses_replica.sp").read_text())
    lines = text.splitlines()
    assert not any(line.startswith("Xcompare ref drain") for line in lines)
    assert "Xcompare inp inn chop strobe out vdd vss swing_comparator params: offset=0" in lines
    assert "Rload vdd drain 150" in lines and ".ends replica" in lines
    assert not any(line.startswith("+") for line in lines)


@pytest.mark.parametrize("name", ["pulses_replica_twice.sp", "impedance_branch.txt"])
def test_replica_without_one_comparator_is_refused(name):
    with pytest.raises(pulses.PulseError):
        pulses.without_idle_block((CASES / name).read_text())


def test_rescaled_taps_follow_their_units():
    taps = {"pre": -np.ones(64), "main": 44 * np.ones(64), "post": -18 * np.ones(64)}
    codes = {"pre": 1, "post": 18}
    scaled = link.rescale(taps, codes, 2, 20)
    assert np.allclose(scaled["pre"], -2) and np.allclose(scaled["post"], -20)
    assert np.allclose(scaled["main"], 44 * 42 / 45)
    with pytest.raises(link.LinkError):
        link.rescale(taps, codes, 3, 20)
    with pytest.raises(link.LinkError):
        link.rescale(taps, {"pre": 0, "post": 18}, 1, 18)


def test_chosen_taps_cancel_a_post_cursor():
    # a channel whose first post-cursor is 20% of the cursor wants about 20% post
    main = triangle({0: H0, 1: 0.2 * H0})
    taps = {"pre": -triangle({-1: H0 / 64}), "main": 44 / 64 * main, "post": -18 / 64 * triangle({1: H0, 2: 0.2 * H0})}
    chosen = link.choose_taps(taps, {"pre": 1, "post": 18})
    assert 8 <= chosen["post"] <= 14 and chosen["pre"] <= 2


def test_planted_fault_still_fits_the_front_end():
    patch = (Path(__file__).resolve().parent / "faults" / "fault_swapped_tap_polarity.patch").read_text()
    netlist = (Path(__file__).resolve().parents[1] / "netlists" / "frontend.sp").read_text().splitlines()
    removed = [line[1:] for line in patch.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in patch.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert removed and all(line in netlist for line in removed)
    assert [line.split()[3:5] for line in removed] == [["out_n", "out_p"]]
    assert [line.split()[3:5] for line in added] == [["out_p", "out_n"]]


def test_ones_held_inverts_every_input():
    zeros = {line.split()[0]: line for line in pulses.data_sources(0) if line.startswith("V")}
    ones = {line.split()[0]: line for line in pulses.data_sources(1) if line.startswith("V")}
    assert zeros["Vmain_d0"].split("pwl(")[1] == ones["Vmain_d0b"].split("pwl(")[1]
    assert ones["Vpost_d1"].split()[4] == "{vdd}" and zeros["Vpost_d1"].split()[4] == "0"


# resampling of the pad waveform

def test_resample_follows_a_smooth_edge_between_coarse_points():
    # a 20 ps edge sampled at uneven points about 2 ps apart, as a 2 ps step limit leaves it
    rng = np.random.default_rng(5)
    t = np.cumsum(np.concatenate(([0.0], rng.uniform(1.2e-12, 2e-12, 200))))
    edge = lambda time: 0.2 * np.tanh((time - 150e-12) / 20e-12)
    grid = np.arange(20e-12, 280e-12, pulses.STEP)
    found = pulses.resample(t, edge(t), grid)
    linear = np.interp(grid, t, edge(t))
    assert np.abs(found - edge(grid)).max() < 2e-5
    assert np.abs(found - edge(grid)).max() < 0.25 * np.abs(linear - edge(grid)).max()


def test_resample_keeps_a_straight_line_and_a_step_in_range():
    t = np.array([0.0, 1e-12, 3e-12, 4e-12, 7e-12])
    grid = np.linspace(0, 7e-12, 15)
    assert pulses.resample(t, 2 * t + 1, grid) == pytest.approx(2 * grid + 1)
    step = pulses.resample(t, np.array([0.0, 0.0, 1.0, 1.0, 1.0]), grid)
    assert step.min() >= 0.0 and step.max() <= 1.0


@pytest.mark.parametrize("t, v, grid", [
    ([0.0, 1e-12, 1e-12, 2e-12], [0.0, 1.0, 1.0, 2.0], [0.5e-12]),
    ([0.0, 1e-12, 2e-12], [0.0, np.nan, 2.0], [0.5e-12]),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0], [0.5e-12]),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0, 2.0], [0.5e-12, 3e-12]),
])
def test_resample_refuses_a_bad_waveform(t, v, grid):
    with pytest.raises(pulses.PulseError):
        pulses.resample(np.array(t), np.array(v), np.array(grid))
