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
    sweep = replica.parse_sweep(read("replica_sweep_good.log"), 0.7)
    assert sweep["current_ma"][0] == pytest.approx(5.0)
    assert sweep["current_ma"][63] == pytest.approx(11.3)
    assert sweep["swing_mv"][25] == pytest.approx(300.0)
    assert sweep["swing_mv"][0] == pytest.approx(200.0)
    assert sweep["target_mv"] == pytest.approx(300.0)
    assert sweep["off_drain_v"] == pytest.approx(np.full(64, 0.69))


def test_sweep_follows_the_reference_as_the_off_side_moves_it():
    # ref falls 0.1 mV a code, as the off side's current pulls the divider down
    codes = np.arange(64)
    rows = "".join(f"row {code} {5e-3 + 1e-4 * code:.6e} {0.4 - 1e-4 * code:.7f} {0.5 - 0.004 * code:.7f} "
                   f"{0.69 - 2e-4 * code:.7f}\n" for code in codes)
    sweep = replica.parse_sweep(rows, 0.7)
    assert sweep["target_mv"] == pytest.approx(303.15)
    compared = (0.4 - 1e-4 * codes) - (0.5 - 0.004 * codes)
    assert sweep["swing_mv"] - sweep["target_mv"] == pytest.approx(compared * 1e3)
    assert sweep["swing_mv"][0] == pytest.approx(203.15)


@pytest.mark.parametrize("name", ["replica_sweep_short.log", "replica_sweep_nan.log", "replica_sweep_swapped.log"])
def test_sweep_rejects_bad_log(name):
    with pytest.raises(MeasureError):
        replica.parse_sweep(read(name), 0.7)


def test_sweep_rejects_empty_log():
    with pytest.raises(MeasureError):
        replica.parse_sweep("", 0.7)


def sampled_log(codes, applied=None):
    applied = codes if applied is None else applied
    return "".join(f"row {code} {5e-3 + 1e-4 * code:.6g} 0.4 {0.5 - 0.004 * code:.6g} 0.69\n" for code in applied)


def test_sweep_rows_at_sampled_codes():
    codes = range(0, 64, 9)
    sweep = replica.parse_sweep(sampled_log(codes), 0.7, codes)
    assert sweep["current_ma"] == pytest.approx([5.0 + 0.1 * code for code in codes])
    assert sweep["swing_mv"][-1] == pytest.approx(452.0)


@pytest.mark.parametrize("applied", [[0, 9, 18, 27, 36, 45, 54, 62], [9, 0, 18, 27, 36, 45, 54, 63],
                                     [0, 9, 18, 27, 36, 45, 54]])
def test_sweep_rejects_codes_not_applied(applied):
    with pytest.raises(MeasureError):
        replica.parse_sweep(sampled_log(range(0, 64, 9), applied), 0.7, range(0, 64, 9))


def test_sweep_rejects_garbled_value():
    log = sampled_log(range(0, 64, 9)).replace("0.69\nrow 9", "0.69x\nrow 9")
    assert log.count("0.69x") == 1
    with pytest.raises(MeasureError):
        replica.parse_sweep(log, 0.7, range(0, 64, 9))


def bit_sources(deck):
    """{bit: level (0 to 1) against the sweep point} from the deck's piecewise-linear bit sources."""
    found = {}
    for line in deck.splitlines():
        match = re.fullmatch(r"bt(\d) t\1 0 v = \{vdd\}\*pwl\(v\(code\), (.*)\)", line)
        if match:
            table = np.array([float(value) for value in match.group(2).split(",")]).reshape(-1, 2)
            assert np.all(np.diff(table[:, 0]) > 0)
            found[int(match.group(1))] = lambda point, table=table: np.interp(point, table[:, 0], table[:, 1])
    return found


def sweep_points(deck):
    last = int(re.search(r"(?m)^dc vcode 0 (\d+) 1$", deck).group(1))
    read = [int(index) for index in re.findall(r"(?m)^let point_code = applied\[(\d+)\]$", deck)]
    return np.arange(last + 1), read


@pytest.mark.parametrize("step", [1, 9])
def test_sweep_deck_reads_every_code_in_order(step):
    deck = replica.sweep_deck("header.sp", "cells.sp", step=step)
    bits = bit_sources(deck)
    assert sorted(bits) == list(range(6))
    points, read = sweep_points(deck)
    codes = [sum(bits[bit](point) * 2 ** bit for bit in range(6)) for point in read]
    assert codes == pytest.approx(list(range(0, 64, step)), abs=1e-12)
    assert deck.count("echo row ") == len(range(0, 64, step))


@pytest.mark.parametrize("step", [1, 9])
def test_sweep_deck_moves_one_bit_a_tenth_at_a_time(step):
    deck = replica.sweep_deck("header.sp", "cells.sp", step=step)
    bits = bit_sources(deck)
    points, _ = sweep_points(deck)
    levels = np.array([[bits[bit](point) for bit in range(6)] for point in points])
    moves = np.abs(np.diff(levels, axis=0))
    assert moves.max() == pytest.approx(1 / replica.SWEEP_RAMP)
    assert np.all(np.count_nonzero(moves > 1e-12, axis=1) == 1)


def test_code_path_is_gray_over_every_code():
    path, places = replica.code_path(range(64))
    assert sorted(path) == list(range(64)) and path[:4] == [0, 1, 3, 2]
    assert [path[place] for place in places] == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(path, path[1:]))


def test_code_path_through_sampled_codes():
    codes = list(range(0, 64, 9))
    path, places = replica.code_path(codes)
    assert [path[place] for place in places] == codes and places == sorted(places)
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(path, path[1:]))
    assert len(path) - 1 == sum(bin(a ^ b).count("1") for a, b in zip(codes, codes[1:]))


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

def ideal_run(plan, trip, chop, latency=80e-12):
    """Decisions and overdrives of a comparator that trips exactly at trip (mV), with a fixed latency."""
    levels, overdrive, search, above = [], [], 0.0, False
    for fixed, move in zip(plan["fixed_mv"], plan["move_mv"]):
        if move:
            search += -move if above else move
        overdrive.append(fixed + search)
        above = overdrive[-1] > trip
        levels.append(int(above) if chop == 0 else int(not above))
    moved = np.count_nonzero(np.diff(levels)) + 1
    return np.array(levels), np.array(overdrive), np.full(moved, latency)


def replica_plan():
    return replica.search_plan(replica.LATENCY_OVERDRIVES_MV, replica.SEARCH_GRID_MV, replica.SEARCH_MOVES)


def test_plan_moves_halve_to_the_grid():
    plan = replica_plan()
    lead = len(replica.LATENCY_OVERDRIVES_MV)
    assert plan["fixed_mv"].size == lead + 7 and plan["search"].sum() == 7
    assert plan["move_mv"][lead + 1:] == pytest.approx([3.2, 1.6, 0.8, 0.4, 0.2, 0.1])
    assert not plan["move_mv"][:lead + 1].any()
    tailed = replica.search_plan((), 0.25, 8, (8.0, -4.0))
    assert tailed["move_mv"][-2:] == pytest.approx([0.125, 0.0])
    assert tailed["fixed_mv"][-2:] == pytest.approx([8.0, -4.0]) and not tailed["search"][-2:].any()


@pytest.mark.parametrize("chop", [0, 1])
@pytest.mark.parametrize("trip, found", [(-1.03, -1.05), (2.97, 2.95), (0.38, 0.35), (-6.24, -6.25), (6.21, 6.25)])
def test_search_finds_the_grid_trip(trip, found, chop):
    plan = replica_plan()
    levels, overdrive, _ = ideal_run(plan, trip, chop)
    assert replica.planned_overdrive(plan, levels, chop) == pytest.approx(overdrive)
    assert replica.search_trip(plan, overdrive, levels, chop) == pytest.approx(found)


def test_search_tail_sits_around_the_trip():
    plan = replica.search_plan((), 0.25, 8, (8.0, -8.0))
    levels, overdrive, _ = ideal_run(plan, -13.4, 1)
    trip = replica.search_trip(plan, overdrive, levels, 1)
    assert trip == pytest.approx(-13.375)
    assert overdrive[-2:] == pytest.approx([trip + 8.0, trip - 8.0])


@pytest.mark.parametrize("trip", [6.32, -6.4, 20.0])
def test_search_refuses_a_trip_out_of_range(trip):
    plan = replica_plan()
    levels, overdrive, _ = ideal_run(plan, trip, 0)
    with pytest.raises(MeasureError):
        replica.search_trip(plan, overdrive, levels, 0)


def test_search_refuses_decisions_that_do_not_close():
    plan = replica_plan()
    levels, overdrive, _ = ideal_run(plan, 0.38, 0)
    # a decision that contradicts the others leaves a bracket wider than one step
    search = np.flatnonzero(plan["search"])
    flipped = levels.copy()
    flipped[search[2]] ^= 1
    with pytest.raises(MeasureError):
        replica.search_trip(plan, overdrive, flipped, 0)
    with pytest.raises(MeasureError):
        replica.search_trip(plan, overdrive[:-1], levels, 0)
    with pytest.raises(MeasureError):
        replica.planned_overdrive(plan, levels[:-1], 0)


def test_planned_overdrive_follows_the_chop():
    plan = replica.search_plan((), 1.0, 2)
    # chop 0 decides 1 above the trip and moves down, chop 1 decides 1 below it and moves up
    assert replica.planned_overdrive(plan, [1, 0, 1], 0) == pytest.approx([0.0, -2.0, -1.0])
    assert replica.planned_overdrive(plan, [1, 0, 1], 1) == pytest.approx([0.0, 2.0, 1.0])


def pwl_points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    values = np.array([float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()])
    return values[0::2], values[1::2]


@pytest.mark.parametrize("chop", [0, 1])
def test_search_deck_moves_by_the_plan(chop):
    plan = replica_plan()
    deck = replica.search_deck("header.sp", "cells.sp", 0.4, chop, plan, "* probe", "probe")
    assert "set num_threads=1" in deck and ".option noopiter" not in deck
    assert "wrdata probe.txt strobe out overdrive" in deck
    direction = "(1 - 2*u(v(out) - v(vdd)/2))" if chop == 0 else "(2*u(v(out) - v(vdd)/2) - 1)"
    assert f"bsearch 0 search i = v(rate)*{direction}" in deck.splitlines()
    edges = (np.arange(plan["fixed_mv"].size) + 0.5) * replica.STROBE_PERIOD
    time, rate = pwl_points(deck, "vrate")
    assert np.all(np.diff(time) > 0)
    # each window's area on the 1 F node is its move in volts, between a decision and the next strobe
    for index in range(1, edges.size):
        inside = (time > edges[index - 1] + replica.MOVE_AT - 1e-15) & (time < edges[index])
        area = np.trapezoid(rate[inside], time[inside])
        assert area * 1e3 == pytest.approx(plan["move_mv"][index], abs=1e-6)
    time, fixed = pwl_points(deck, "vfixed")
    assert np.interp(edges, time, fixed) * 1e3 == pytest.approx(plan["fixed_mv"])
    assert ".option noopiter" in replica.search_deck("h", "c", 0.4, chop, plan, "* probe", "probe", stepped_op=True)


def write_run(path, plan, levels, overdrive, latency=80e-12, supply=0.7):
    time, strobe, out = strobed(levels, latency, supply=supply)
    edges = (np.arange(len(levels)) + 0.5) * replica.STROBE_PERIOD
    level = np.full_like(time, overdrive[0])
    for index in range(1, len(levels)):
        level[time >= edges[index - 1] + replica.MOVE_AT] = overdrive[index]
    rows = np.column_stack([time, strobe, out, level])
    np.savetxt(path, rows, header="time strobe out overdrive", comments="")


@pytest.mark.parametrize("shift", [0.0, 0.002])
def test_search_run_reads_the_levels(monkeypatch, tmp_path, shift):
    plan = replica_plan()
    levels, overdrive, _ = ideal_run(plan, 0.38, 1)
    seen = overdrive.copy()
    seen[-1] += shift

    def run(folder, name, text, outputs=(), judge=None):
        assert judge is replica.spice.recovered
        write_run(Path(folder) / f"{name}.txt", plan, levels, seen)
        return ""

    monkeypatch.setattr(replica.spice, "run", run)
    if shift:
        with pytest.raises(MeasureError):
            replica.search_run("h", "c", tmp_path, 0.4, 0.7, 1, plan, "probe")
        return
    found, planned, latency = replica.search_run("h", "c", tmp_path, 0.4, 0.7, 1, plan, "probe")
    assert list(found) == list(levels)
    assert planned == pytest.approx(overdrive)
    assert latency == pytest.approx(80e-12, abs=2e-12)


@pytest.mark.parametrize("slow_chop", [0, 1])
def test_comparator_takes_both_trips_and_the_slower_chop(monkeypatch, slow_chop):
    # chop 0 trips at swing - target = -0.43 mV and chop 1 at +1.37 mV, read on the 0.1 mV grid as
    # -0.45 and +1.35 mV: offset +0.9 mV, shift +0.45 mV
    trips = {0: -0.43, 1: 1.37}
    runs = []

    def search_run(header, netlist, folder, target_v, supply, chop, plan, name, stepped_op=False, high_v=None):
        runs.append(name)
        return ideal_run(plan, trips[chop], chop, 90e-12 if chop == slow_chop else 70e-12)

    monkeypatch.setattr(replica, "search_run", search_run)
    found = replica.comparator("header.sp", "cells.sp", "folder", 0.4, 0.7)
    assert runs == ["search_chop0", "search_chop1"]
    assert found["offset_mv"] == pytest.approx(0.9)
    assert found["shift_mv"] == pytest.approx(0.45)
    assert found["latency_ns"] == pytest.approx(0.09)


def test_comparator_refuses_a_wrong_latency_decision(monkeypatch):
    def search_run(header, netlist, folder, target_v, supply, chop, plan, name, stepped_op=False, high_v=None):
        # a trip beyond +2 mV turns the answer at the +2 mV overdrive
        return ideal_run(plan, 2.5, chop)

    monkeypatch.setattr(replica, "search_run", search_run)
    with pytest.raises(MeasureError):
        replica.comparator("header.sp", "cells.sp", "folder", 0.4, 0.7)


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
    # a time constant of 1.4 ns leaves the level 2% short at the start of the last tenth of the hold
    time, level = up_and_back(0.2e-9, 1.4e-9)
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
