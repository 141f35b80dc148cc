from pathlib import Path

import numpy as np
import pytest

from gialt import measure
from gialt.measure import MeasureError
from gialt.prbs import prbs7

CASES = Path(__file__).parent / "cases"

UI = 62.5e-12
STEP = 0.25e-12
AMPLITUDE = 0.1
EDGE = 12.5e-12
DELAY = 110e-12
TIME = np.arange(0, 32e-9, STEP)
PATTERN = prbs7(127)

# the transmitter starts 17 bits into the period, so bit 14 carries pattern bit 31
SENT = PATTERN[(17 + np.arange(508)) % 127]
OFFSET = 31
COMPARED = 3 * 127

# slot 0 starts at bit 14, half a phase step late so no crossing falls on the phase grid
T_BEGIN = DELAY + 14 * UI + UI / 128


def nrz(bits, delay=DELAY, spread=0.0):
    """Linear-edge NRZ at +/-AMPLITUDE with bit 0 from delay, boundaries alternately late and early by spread."""
    levels = AMPLITUDE * (2.0 * bits - 1)
    k = np.arange(1, len(bits))
    centres = delay + k * UI + spread * (-1.0) ** k
    times = np.column_stack((centres - EDGE / 2, centres + EDGE / 2)).ravel()
    values = np.column_stack((levels[:-1], levels[1:])).ravel()
    return np.interp(TIME, times, values)


def labels(offset=OFFSET, count=COMPARED):
    return PATTERN[(offset + np.arange(count)) % 127]


def toggling(t, centres, ramp=10e-12, high=0.7):
    """Waveform that starts low and toggles between 0 and high with a linear ramp centred on each time."""
    levels = high * (np.arange(len(centres) + 1) % 2)
    times = np.column_stack((np.array(centres) - ramp / 2, np.array(centres) + ramp / 2)).ravel()
    values = np.column_stack((levels[:-1], levels[1:])).ravel()
    return np.interp(t, times, values)


# reading wrdata
def test_read_wrdata_returns_the_named_columns():
    wave = measure.read_wrdata(CASES / "measure_good.txt", ["v(rx_n)", "vdd#branch"])
    assert set(wave) == {"time", "v(rx_n)", "vdd#branch"}
    assert np.array_equal(wave["time"], [0.0, 0.25e-12, 0.5e-12])
    assert np.array_equal(wave["v(rx_n)"], [-0.1, -0.09, -0.08])
    assert np.array_equal(wave["vdd#branch"], [-0.01, -0.012, -0.014])


@pytest.mark.parametrize("name", [
    "measure_absent.txt",
    "measure_empty.txt",
    "measure_header_only.txt",
    "measure_no_time.txt",
    "measure_short_row.txt",
    "measure_text_value.txt",
    "measure_nan_value.txt",
    "measure_time_repeated.txt",
])
def test_garbled_wrdata_fails(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(rx_p)"])


def test_absent_vector_fails():
    with pytest.raises(MeasureError, match="v\\(rx_q\\)"):
        measure.read_wrdata(CASES / "measure_good.txt", ["v(rx_p)", "v(rx_q)"])


# crossings
def test_crossings_are_interpolated_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])
    assert np.allclose(measure.crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.25, 3.75])


def test_crossings_refuse_a_flat_waveform_and_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.full(11, 0.2), 0.35, "both")
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(0, 0.7, 11), 0.35, "up")
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(0, 0.7, 10), 0.35, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], np.linspace(0, 0.7, 11), 0.35, "rise")


# bit comparison
def test_align_bits_finds_the_offset():
    assert measure.align_bits(PATTERN[(50 + np.arange(200)) % 127], PATTERN) == (50, 0)
    received = PATTERN[(50 + np.arange(200)) % 127].copy()
    received[[3, 150]] ^= 1
    assert measure.align_bits(received, PATTERN) == (50, 2)


def test_align_bits_refuses_too_few_bits():
    with pytest.raises(MeasureError):
        measure.align_bits(PATTERN[:126], PATTERN)
    with pytest.raises(MeasureError):
        measure.align_bits(np.full(200, 2), PATTERN)


def test_compare_bits_on_a_clean_lane():
    found = measure.compare_bits(TIME, nrz(SENT), UI, T_BEGIN, COMPARED, PATTERN)
    assert found["errors"] == 0
    assert found["compared"] == COMPARED
    assert found["offset"] == OFFSET
    assert EDGE / 2 - UI / 128 <= found["phase"] <= UI - EDGE / 2 - UI / 128


def test_compare_bits_offset_follows_the_delay():
    found = measure.compare_bits(TIME, nrz(SENT, DELAY + 3 * UI), UI, T_BEGIN, COMPARED, PATTERN)
    assert (found["errors"], found["offset"]) == (0, OFFSET - 3)


def test_compare_bits_counts_one_flipped_bit():
    flipped = SENT.copy()
    flipped[14 + 200] ^= 1
    found = measure.compare_bits(TIME, nrz(flipped), UI, T_BEGIN, COMPARED, PATTERN)
    assert (found["errors"], found["offset"]) == (1, OFFSET)


def test_compare_bits_counts_an_inverted_lane():
    # an inverted m-sequence differs from every shift of itself in 63 bits a period
    found = measure.compare_bits(TIME, -nrz(SENT), UI, T_BEGIN, COMPARED, PATTERN)
    assert found["errors"] == 3 * 63


def test_compare_bits_refuses_short_windows():
    with pytest.raises(MeasureError):
        measure.compare_bits(TIME, nrz(SENT), UI, T_BEGIN, 100, PATTERN)
    with pytest.raises(MeasureError):
        measure.compare_bits(TIME, nrz(SENT), UI, T_BEGIN, 600, PATTERN)
    with pytest.raises(MeasureError):
        measure.compare_bits(TIME, nrz(SENT), UI, -1e-9, COMPARED, PATTERN)


# eye
def test_eye_of_ideal_trapezoid():
    # the inner opening of linear edges closes only at the crossing, so the width is a full UI
    opened = measure.eye(TIME, nrz(SENT), UI, T_BEGIN, COMPARED, labels())
    assert opened["height"] == pytest.approx(0.2, abs=1e-9)
    assert opened["width_ui"] == pytest.approx(1.0)
    assert EDGE / 2 - UI / 128 <= opened["phase"] <= UI - EDGE / 2 - UI / 128


def test_eye_width_of_spread_edges():
    spread = 5e-12
    opened = measure.eye(TIME, nrz(SENT, spread=spread), UI, T_BEGIN, COMPARED, labels())
    assert opened["height"] == pytest.approx(0.2, abs=1e-9)
    assert opened["width_ui"] == pytest.approx(1 - 2 * spread / UI, abs=1 / 64)


def test_eye_height_loses_the_isi():
    # a post-cursor of 15 mV moves each level by 15 mV both ways
    wave = nrz(SENT) + 0.15 * nrz(SENT, DELAY + UI)
    opened = measure.eye(TIME, wave, UI, T_BEGIN, COMPARED, labels())
    assert opened["height"] == pytest.approx(0.2 - 2 * 0.015, abs=1e-9)


def test_closed_eye_is_negative_with_no_width():
    wave = nrz(SENT) + 0.75 * nrz(SENT, DELAY + UI) + 0.75 * nrz(SENT, DELAY - UI)
    opened = measure.eye(TIME, wave, UI, T_BEGIN, COMPARED, labels())
    assert opened["height"] == pytest.approx(0.2 - 4 * 0.075, abs=1e-9)
    assert opened["width_ui"] == 0


def test_eye_centred_on_the_slot_boundary_keeps_its_width():
    spread = 5e-12
    wave = nrz(SENT, DELAY + UI / 2, spread=spread)
    found = measure.compare_bits(TIME, wave, UI, T_BEGIN, COMPARED, PATTERN)
    opened = measure.eye(TIME, wave, UI, T_BEGIN, COMPARED, labels(found["offset"]))
    assert found["errors"] == 0
    assert opened["height"] == pytest.approx(0.2, abs=1e-9)
    assert opened["width_ui"] == pytest.approx(1 - 2 * spread / UI, abs=1 / 64)


def test_eye_of_wrong_labels_is_closed():
    opened = measure.eye(TIME, -nrz(SENT), UI, T_BEGIN, COMPARED, labels())
    assert opened["height"] == pytest.approx(-0.2, abs=1e-9)
    assert opened["width_ui"] == 0


def test_eye_refuses_bad_labels():
    with pytest.raises(MeasureError):
        measure.eye(TIME, nrz(SENT), UI, T_BEGIN, COMPARED, labels()[:-1])
    with pytest.raises(MeasureError):
        measure.eye(TIME, nrz(SENT), UI, T_BEGIN, COMPARED, np.ones(COMPARED))


# energy
def test_energy_of_a_constant_supply():
    t = np.arange(0, 10e-9, 1e-12)
    current = np.full(t.size, -10e-3)
    assert measure.energy_pj_per_bit(t, current, 0.7, 2e-9, 6e-9, 16e9) == pytest.approx(0.4375, rel=1e-9)
    assert measure.energy_pj_per_bit(t, current, np.full(t.size, 0.7), 2e-9, 6e-9, 16e9) == pytest.approx(0.4375)


def test_energy_averages_over_the_window_only():
    t = np.arange(0, 10e-9, 1e-12)
    current = np.select([t < 5e-9, t < 8e-9], [-10e-3, -30e-3], -50e-3)
    assert measure.energy_pj_per_bit(t, current, 0.7, 3e-9, 7e-9, 16e9) == pytest.approx(0.875, rel=1e-3)
    assert measure.energy_pj_per_bit(t, current, 0.7, 5.5e-9, 7.5e-9, 16e9) == pytest.approx(1.3125, rel=1e-9)


def test_energy_refuses_a_supply_that_absorbs_power():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(t, np.full(t.size, 10e-3), 0.7, 2e-9, 6e-9, 16e9)


@pytest.mark.parametrize("t_begin, t_end", [(-1e-9, 4e-9), (6e-9, 11e-9), (2e-9, 2.5e-9)])
def test_energy_refuses_a_bad_window(t_begin, t_end):
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(t, np.full(t.size, -10e-3), 0.7, t_begin, t_end, 16e9)


# setup and hold at a latch
CLOCK_TIME = np.arange(0, 700e-12, STEP)
CLOCK = toggling(CLOCK_TIME, [100e-12, 200e-12, 300e-12, 400e-12, 500e-12, 600e-12])


def test_crossing_margin_is_exact():
    data = toggling(CLOCK_TIME, [80e-12, 130e-12])
    margin = measure.crossing_margin(CLOCK_TIME, data, CLOCK, 0.35, "rise")
    assert margin["setup"] == pytest.approx(20e-12, abs=1e-16)
    assert margin["hold"] == pytest.approx(30e-12, abs=1e-16)


@pytest.mark.parametrize("toggles", [[85e-12, 135e-12, 255e-12, 325e-12], [55e-12, 125e-12, 285e-12, 335e-12]])
def test_crossing_margin_takes_the_worst_cycle(toggles):
    # setups of 15 and 45 ps and holds of 35 and 25 ps, in both orders
    data = toggling(CLOCK_TIME, toggles)
    margin = measure.crossing_margin(CLOCK_TIME, data, CLOCK, 0.35, "rise")
    assert margin["setup"] == pytest.approx(15e-12, abs=1e-16)
    assert margin["hold"] == pytest.approx(25e-12, abs=1e-16)


def test_crossing_margin_on_the_falling_edge():
    data = toggling(CLOCK_TIME, [85e-12, 135e-12, 255e-12, 325e-12])
    margin = measure.crossing_margin(CLOCK_TIME, data, CLOCK, 0.35, "fall")
    assert margin["setup"] == pytest.approx(65e-12, abs=1e-16)
    assert margin["hold"] == pytest.approx(55e-12, abs=1e-16)


def test_crossing_margin_refuses_idle_data():
    with pytest.raises(MeasureError):
        measure.crossing_margin(CLOCK_TIME, np.zeros(CLOCK_TIME.size), CLOCK, 0.35, "rise")
    with pytest.raises(MeasureError):
        measure.crossing_margin(CLOCK_TIME, toggling(CLOCK_TIME, [650e-12]), CLOCK, 0.35, "rise")
    with pytest.raises(MeasureError):
        measure.crossing_margin(CLOCK_TIME, toggling(CLOCK_TIME, [80e-12, 130e-12]), CLOCK, 0.35, "both")


# settling between the two compared periods
SETTLE_PHASE = UI / 2


def gain_ramp(start, end):
    """Gain that moves linearly from start at T_BEGIN to end two periods later."""
    return start + (end - start) * (TIME - T_BEGIN) / (2 * 127 * UI)


def test_period_difference_of_a_settled_lane_is_nil():
    assert measure.period_difference(TIME, nrz(SENT), UI, T_BEGIN, 127, SETTLE_PHASE) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("start, end", [(0.5, 1.5), (1.5, 0.5)])
def test_period_difference_of_a_ramping_amplitude(start, end):
    # the gain moves by half its swing over one period, so every bit moves by 50 mV
    wave = nrz(SENT) * gain_ramp(start, end)
    assert measure.period_difference(TIME, wave, UI, T_BEGIN, 127, SETTLE_PHASE) == pytest.approx(0.05, rel=1e-6)


def test_period_difference_follows_a_common_mode_step():
    wave = nrz(SENT) + np.where(TIME > T_BEGIN + 127 * UI, 0.02, 0.0)
    assert measure.period_difference(TIME, wave, UI, T_BEGIN, 127, SETTLE_PHASE) == pytest.approx(0.02, rel=1e-9)


def bump(bit, size):
    centre = T_BEGIN + bit * UI + SETTLE_PHASE
    return size * np.clip(1 - np.abs(TIME - centre) / (UI / 4), 0, None)


@pytest.mark.parametrize("first, second", [(0.03, 0.012), (0.012, 0.03)])
def test_period_difference_takes_the_largest_bit(first, second):
    # a bump on bit 10 of the first period and on bit 60 of the second, in both orders
    wave = nrz(SENT) + bump(10, first) + bump(127 + 60, second)
    assert measure.period_difference(TIME, wave, UI, T_BEGIN, 127, SETTLE_PHASE) == pytest.approx(0.03, rel=0.01)


def test_period_difference_samples_at_the_phase():
    # a bump off the sampling phase is not seen
    wave = nrz(SENT) + bump(10, 0.03)
    assert measure.period_difference(TIME, wave, UI, T_BEGIN, 127, 0.0) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("t_begin, period, phase", [
    (T_BEGIN, 0, SETTLE_PHASE),
    (T_BEGIN, 127.0, SETTLE_PHASE),
    (T_BEGIN, 127, UI),
    (T_BEGIN, 127, -1e-12),
    (T_BEGIN, 300, SETTLE_PHASE),
    (-1e-9, 127, SETTLE_PHASE),
])
def test_period_difference_refuses_bad_arguments(t_begin, period, phase):
    with pytest.raises(MeasureError):
        measure.period_difference(TIME, nrz(SENT), UI, t_begin, period, phase)


def test_period_difference_refuses_a_garbled_waveform():
    wave = nrz(SENT)
    wave[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.period_difference(TIME, wave, UI, T_BEGIN, 127, SETTLE_PHASE)
    with pytest.raises(MeasureError):
        measure.period_difference(TIME[::-1], wave, UI, T_BEGIN, 127, SETTLE_PHASE)
    with pytest.raises(MeasureError):
        measure.period_difference(TIME, nrz(SENT)[:-1], UI, T_BEGIN, 127, SETTLE_PHASE)


# window mean
def test_window_mean_of_a_step():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.where(t < 5e-9, 0.4, 0.6)
    assert measure.window_mean(t, v, 3e-9, 7e-9) == pytest.approx(0.5, abs=1e-4)
    assert measure.window_mean(t, v, 6e-9, 8e-9) == pytest.approx(0.6)
    assert measure.window_mean(t, np.linspace(0, 1, t.size), 0, t[-1]) == pytest.approx(0.5)


@pytest.mark.parametrize("t_begin, t_end", [(-1e-9, 4e-9), (6e-9, 11e-9), (4e-9, 4e-9), (5e-9, 2e-9)])
def test_window_mean_refuses_a_bad_window(t_begin, t_end):
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.window_mean(t, np.zeros(t.size), t_begin, t_end)


# pads with a post tap, a first-order edge and an idle-pair kick in mid-bit
def kicked_pads(kick, bits=None, ui=62.5e-12, tau=5e-12, post=0.25, phase=0.45):
    bits = np.asarray(prbs7(300) if bits is None else bits, dtype=float)
    signs = 2 * bits - 1
    t = np.arange(0, len(bits) * ui, 0.25e-12)
    slot = np.minimum((t // ui).astype(int), len(bits) - 1)
    level = np.zeros(len(bits))
    level[1:] = signs[1:] - post * signs[:-1]
    level[0] = signs[0]
    v = np.zeros_like(t)
    for k in range(1, len(bits)):
        v += (level[k] - level[k - 1]) * (t >= k * ui) * (1 - np.exp(-np.clip(t - k * ui, 0, None) / tau))
    v += level[0]
    change = np.zeros(len(bits))
    change[1:-1] = (signs[2:] - signs[:-2]) / 2
    bump = np.exp(-(((t - slot * ui) / ui - phase) / 0.08) ** 2 / 2)
    return t, 0.1 * (v + kick * change[slot] * bump)


def test_mid_bit_dip_reads_a_known_kick():
    swing = 0.1 * 2 * (1 - 0.25)
    for kick in (0.06, 0.12):
        t, v = kicked_pads(kick)
        dip = measure.mid_bit_dip(t, v, 62.5e-12, 1e-9, t[-1] - 1e-9)
        assert dip == pytest.approx(0.1 * kick / swing, rel=0.1)


def test_mid_bit_dip_of_a_clean_lane_is_small():
    t, v = kicked_pads(0.0)
    assert measure.mid_bit_dip(t, v, 62.5e-12, 1e-9, t[-1] - 1e-9) < 0.005


def test_mid_bit_dip_is_a_magnitude():
    t, up = kicked_pads(0.08)
    _, down = kicked_pads(-0.08)
    read = [measure.mid_bit_dip(t, v, 62.5e-12, 1e-9, t[-1] - 1e-9) for v in (up, down)]
    assert read[0] == pytest.approx(read[1], rel=0.05) and read[0] > 0.04


def test_mid_bit_dip_refuses_bad_input():
    t, v = kicked_pads(0.05)
    with pytest.raises(MeasureError):
        measure.mid_bit_dip(t, np.full_like(v, 0.1), 62.5e-12, 1e-9, t[-1] - 1e-9)
    with pytest.raises(MeasureError):
        measure.mid_bit_dip(t, v, 62.5e-12, 1e-9, 1.5e-9)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.mid_bit_dip(t, garbled, 62.5e-12, 1e-9, t[-1] - 1e-9)
    with pytest.raises(MeasureError):
        measure.mid_bit_dip(t, v, 62.5e-12, 1e-9, t[-1] + 1e-9)
    t_clock, v_clock = kicked_pads(0.05, bits=[0, 1] * 150)
    with pytest.raises(MeasureError):
        measure.mid_bit_dip(t_clock, v_clock, 62.5e-12, 1e-9, t_clock[-1] - 1e-9)
