import math
import re
from pathlib import Path

import numpy as np
import pytest

from gialt import replica
from gialt.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# sweep log

def test_sweep_rows_in_units():
    sweep = replica.parse_sweep(read("replica_sweep_good.log"))
    assert sweep["current_ma"][0] == pytest.approx(5.0)
    assert sweep["current_ma"][63] == pytest.approx(11.3)
    assert sweep["swing_mv"][25] == pytest.approx(300.0)
    assert np.all(sweep["target_mv"] == pytest.approx(300.0))


@pytest.mark.parametrize("name", ["replica_sweep_short.log", "replica_sweep_nan.log", "replica_sweep_swapped.log"])
def test_sweep_rejects_bad_log(name):
    with pytest.raises(MeasureError):
        replica.parse_sweep(read(name))


def test_sweep_rejects_empty_log():
    with pytest.raises(MeasureError):
        replica.parse_sweep("")


def sampled_log(codes, applied=None):
    applied = codes if applied is None else applied
    return "".join(f"row {code} {5e-3 + 1e-4 * code:.6g} {0.2 + 0.004 * code:.6g} 0.3\n" for code in applied)


def test_sweep_rows_at_sampled_codes():
    codes = range(0, 64, 9)
    sweep = replica.parse_sweep(sampled_log(codes), codes)
    assert sweep["current_ma"] == pytest.approx([5.0 + 0.1 * code for code in codes])
    assert sweep["swing_mv"][-1] == pytest.approx(452.0)


@pytest.mark.parametrize("applied", [[0, 9, 18, 27, 36, 45, 54, 62], [9, 0, 18, 27, 36, 45, 54, 63],
                                     [0, 9, 18, 27, 36, 45, 54]])
def test_sweep_rejects_codes_not_applied(applied):
    with pytest.raises(MeasureError):
        replica.parse_sweep(sampled_log(range(0, 64, 9), applied), range(0, 64, 9))


def test_sweep_rejects_garbled_value():
    log = sampled_log(range(0, 64, 9)).replace("0.3\nrow 9", "0.3x\nrow 9")
    with pytest.raises(MeasureError):
        replica.parse_sweep(log, range(0, 64, 9))


def bit_sources(deck):
    """{bit: function of the swept code} from the deck's bit sources, vdd taken as 1."""
    found = {}
    for line in deck.splitlines():
        match = re.fullmatch(r"bt(\d) t\1 0 v = \{vdd\}\*(.*)", line)
        if match:
            expression = match.group(2).replace("v(code)", "code").replace("floor", "math.floor")
            found[int(match.group(1))] = eval(f"lambda code: {expression}", {"math": math})
    return found


@pytest.mark.parametrize("step", [1, 9])
def test_sweep_deck_applies_every_code(step):
    deck = replica.sweep_deck("header.sp", "cells.sp", step=step)
    assert f"dc vcode 0 63 {step}" in deck.splitlines()
    bits = bit_sources(deck)
    assert sorted(bits) == list(range(6))
    for code in range(64):
        assert sum(bits[bit](float(code)) * 2 ** bit for bit in range(6)) == code


# aim current

def test_aim_current_interpolates():
    codes = np.arange(64)
    swing = 200 + 4.0 * codes
    current = 5 + 0.1 * codes
    assert replica.aim_current(swing, current, 300.0) == pytest.approx(7.5)
    assert replica.aim_current(swing, current, 302.0) == pytest.approx(7.55)


def test_aim_current_needs_rising_curve():
    codes = np.arange(64)
    with pytest.raises(MeasureError):
        replica.aim_current(452 - 4.0 * codes, 5 + 0.1 * codes, 300.0)


@pytest.mark.parametrize("target", [150.0, 500.0])
def test_aim_current_target_outside_curve(target):
    codes = np.arange(64)
    with pytest.raises(MeasureError):
        replica.aim_current(200 + 4.0 * codes, 5 + 0.1 * codes, target)


# comparator

def test_overdrive_lowers_drain():
    overdrive, drain = replica.comparator_inputs(0.4, replica.coarse_staircase())
    assert drain[0] == pytest.approx(0.4 - overdrive[0] * 1e-3)
    assert overdrive[0] > 0 and drain[0] < 0.4
    assert overdrive[-1] == pytest.approx(replica.OFFSET_SPAN_MV)


def single_staircase():
    return np.arange(-replica.OFFSET_SPAN_MV, replica.OFFSET_SPAN_MV + 0.05, replica.OFFSET_STEP_MV)


@pytest.mark.parametrize("coarse_trip, first", [(-4.5, -5.0), (-1.5, -4.0), (0.5, -2.0), (4.5, 2.0)])
def test_fine_staircase_lies_on_the_single_grid(coarse_trip, first):
    fine = replica.fine_staircase(coarse_trip)
    assert fine[0] == pytest.approx(first) and fine[-1] == pytest.approx(coarse_trip + 1.0)
    assert np.diff(fine) == pytest.approx(np.full(fine.size - 1, 0.1))
    # a coarse trip at the top reaches half a step beyond the span, on the same grid
    grid = (fine + replica.OFFSET_SPAN_MV) / replica.OFFSET_STEP_MV
    assert np.abs(grid - np.round(grid)) == pytest.approx(np.zeros(fine.size), abs=1e-9)


@pytest.mark.parametrize("trip, chop", [(-1.03, 0), (-1.03, 1), (2.97, 0), (0.38, 1)])
def test_two_staircases_find_the_single_staircase_trip(trip, chop):
    flip = (0, 1) if chop == 0 else (1, 0)

    def decide(steps):
        above = np.asarray(steps) > trip
        return (above if chop == 0 else ~above).astype(int)

    coarse = replica.coarse_staircase()
    fine = replica.fine_staircase(replica.trip_mv(coarse, decide(coarse), flip))
    single = single_staircase()
    assert replica.trip_mv(fine, decide(fine), flip) == pytest.approx(replica.trip_mv(single, decide(single), flip))


def test_trip_rising_and_falling():
    steps = np.arange(-3.0, 3.05, 0.5)
    rising = (steps > 0.8).astype(int)
    assert replica.trip_mv(steps, rising, (0, 1)) == pytest.approx(0.75)
    falling = (steps < -1.2).astype(int)
    assert replica.trip_mv(steps, falling, (1, 0)) == pytest.approx(-1.25)


@pytest.mark.parametrize("levels", [[0, 0, 0, 0], [0, 1, 0, 1], [1, 1, 0, 1], [0, 0, 1, 0]])
def test_trip_needs_one_clean_flip(levels):
    with pytest.raises(MeasureError):
        replica.trip_mv(np.arange(4.0), np.array(levels), (0, 1))


@pytest.mark.parametrize("slow_chop", [0, 1])
def test_comparator_takes_both_trips_and_the_slower_chop(monkeypatch, slow_chop):
    # chop 0 trips at swing - target = -0.43 mV and chop 1 at +1.37 mV, read on the 0.1 mV grid as
    # -0.45 and +1.35 mV: offset +0.9 mV, shift +0.45 mV
    trips = {0: -0.43, 1: 1.37}
    runs = []

    def staircase_run(header, netlist, folder, target_v, supply, chop, staircase_mv, name):
        runs.append(name)
        above = np.asarray(staircase_mv) > trips[chop]
        latency = np.array([60e-12, 90e-12 if chop == slow_chop else 70e-12])
        return (above if chop == 0 else ~above).astype(int), latency

    monkeypatch.setattr(replica, "staircase_run", staircase_run)
    found = replica.comparator("header.sp", "cells.sp", "folder", 0.4, 0.7)
    assert runs == ["coarse_chop0", "fine_chop0", "coarse_chop1", "fine_chop1"]
    assert found["offset_mv"] == pytest.approx(0.9)
    assert found["shift_mv"] == pytest.approx(0.45)
    assert found["latency_ns"] == pytest.approx(0.09)


def test_offset_and_shift():
    # chop 0 trips at swing - target = 1 mV, chop 1 at 3 mV
    split = replica.offset_and_shift(1.0, 3.0)
    assert split["offset_mv"] == pytest.approx(1.0)
    assert split["shift_mv"] == pytest.approx(2.0)
    swapped = replica.offset_and_shift(3.0, 1.0)
    assert swapped["offset_mv"] == pytest.approx(-1.0)
    assert swapped["shift_mv"] == pytest.approx(2.0)


def strobed(levels, latency, period=500e-12, supply=0.7):
    """strobe and out waveforms: out takes each level latency after its strobe's rising edge."""
    time = np.arange(0, (len(levels) + 0.5) * period, 1e-12)
    phase = (time - period / 2) % period
    strobe = np.where((time >= period / 2) & (phase < period / 2), supply, 0.0)
    out = np.zeros_like(time)
    for index, value in enumerate(levels):
        out[time >= period / 2 + index * period + latency] = value * supply
    return time, strobe, out


def test_decisions_levels_and_latency():
    levels = [1, 0, 1, 1, 0, 0, 1]
    time, strobe, out = strobed(levels, 80e-12)
    found, latency = replica.decisions(time, strobe, out, 0.7, len(levels))
    assert list(found) == levels
    assert len(latency) == 5
    assert latency == pytest.approx(80e-12, abs=2e-12)


def test_decisions_missing_strobes():
    time, strobe, out = strobed([1, 0, 1], 80e-12)
    with pytest.raises(MeasureError):
        replica.decisions(time, strobe, out, 0.7, 5)


# code step

def lag(tau, delay=0.0, start=0.2e-9, stop=4e-9, height=0.03):
    time = np.arange(0, stop, 1e-12)
    moved = np.clip(time - start - delay, 0, None)
    return time, 0.28 + height * (1 - np.exp(-moved / tau)) * (time >= start + delay)


def test_settling_tau_known_lag():
    time, level = lag(0.3e-9)
    assert replica.settling_tau(time, level, 0.2e-9, 4e-9) == pytest.approx(0.3e-9, rel=0.02)
    time, level = lag(0.6e-9, stop=6e-9)
    assert replica.settling_tau(time, level, 0.2e-9, 6e-9) == pytest.approx(0.6e-9, rel=0.02)


def test_settling_tau_falling_step():
    time, level = lag(0.3e-9, height=-0.03)
    assert replica.settling_tau(time, level, 0.2e-9, 4e-9) == pytest.approx(0.3e-9, rel=0.02)


def test_settling_tau_counts_dead_time():
    time, level = lag(0.3e-9, delay=0.1e-9)
    assert replica.settling_tau(time, level, 0.2e-9, 4e-9) == pytest.approx(0.4e-9, rel=0.03)


def up_and_back(tau_up, tau_down):
    time = np.arange(0, replica.STEP_TIME + 2 * replica.STEP_HOLD, 1e-12)
    back = replica.STEP_TIME + replica.STEP_HOLD
    rising = 1 - np.exp(-np.clip(time - replica.STEP_TIME, 0, None) / tau_up)
    falling = np.exp(-np.clip(time - back, 0, None) / tau_down)
    return time, 0.28 + 0.03 * np.where(time < back, rising, falling)


@pytest.mark.parametrize("tau_up, tau_down", [(0.2e-9, 0.33e-9), (0.33e-9, 0.2e-9)])
def test_worst_tau_takes_slower_step(tau_up, tau_down):
    time, level = up_and_back(tau_up, tau_down)
    assert replica.worst_tau(time, level) == pytest.approx(0.33e-9, rel=0.02)


def test_worst_tau_refuses_a_step_too_slow_for_its_hold():
    # a time constant of 0.5 ns still moves the level by 0.4% in the last tenth of the hold
    time, level = up_and_back(0.2e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        replica.worst_tau(time, level)


def test_settling_tau_unsettled():
    time, level = lag(2e-9)
    with pytest.raises(MeasureError):
        replica.settling_tau(time, level, 0.2e-9, 4e-9)


def test_settling_tau_no_step():
    time, level = lag(0.3e-9, height=0.0)
    with pytest.raises(MeasureError):
        replica.settling_tau(time, level, 0.2e-9, 4e-9)


# decks and header

def test_supply_of_header():
    assert replica.supply_of(CASES / "replica_header_tt.sp") == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        replica.supply_of(CASES / "replica_header_novdd.sp")
    with pytest.raises(OSError):
        replica.supply_of(CASES / "replica_header_missing.sp")


def test_decks_match_front_end_ports():
    text = replica.FRONTEND.read_text().replace("\n+", " ")
    ports = [word for word in re.search(r"(?m)^\.subckt\s+frontend\s+(.*)$", text).group(1).split()]
    for deck in (replica.sweep_deck("header.sp", "cells.sp"), replica.step_deck("header.sp", "cells.sp", 24, 40)):
        assert "set num_threads=1" in deck
        line = next(line for line in deck.splitlines() if line.startswith("xfe "))
        assert len(line.split()) == len(ports) + 2
        connection = dict(zip(ports, line.split()[1:-1]))
        assert connection["rst_n"] == "vdd" and connection["swing_chop"] == "0"
        assert [connection[f"main{bit}"] for bit in range(5)] == ["0", "vdd", "vdd", "0", "vdd"]
        assert all(connection[f"{tap}{bit}"] == "0" for tap in ("pre", "post") for bit in range(5))
