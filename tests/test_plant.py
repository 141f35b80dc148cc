import copy
import json
import math
from pathlib import Path

import pytest

from model.plant import (DividerChain, DutyPlant, Lag, SwingPlant, check, plant_params, read_plant_file)

CASES = Path(__file__).parent / "cases"
ONE_TAU = 1 - math.exp(-1)


def params(error_step=0.25, gain=5.0, offset=0.0, ripple=0.0, tau=6.0, latency=0.1, swing_offset=0.0):
    return {
        "corner": "tt",
        "duty": {
            "input_duty": 0.5,
            "error_ps": [error_step * (code - 64) for code in range(128)],
            "narrowest_phase_ps": 46.0,
            "detector": {"gain_mv_per_ps": gain, "offset_mv": offset, "tau_ns": tau, "latency_ns": latency,
                         "ripple_mv": ripple},
        },
        "swing": {
            "swing_mv": [300.0 + 5.0 * code for code in range(64)],
            "target_mv": 402.5,
            "comparator": {"offset_mv": swing_offset, "latency_ns": 0.2},
            "tau_ns": 2.0,
            "current_ma": [6.0 + 0.1 * code for code in range(64)],
            "aim_current_ma": 8.05,
        },
    }


# first-order lag

def test_step_reaches_63_percent_after_one_tau():
    lag = Lag(5.0, 0.0)
    lag.drive(0.0, 100.0)
    assert lag.at(0.0) == pytest.approx(0.0)
    assert lag.at(5.0) == pytest.approx(100 * ONE_TAU, abs=0.01)
    assert lag.at(10.0) == pytest.approx(100 * (1 - math.exp(-2)), abs=0.01)


def test_second_step_starts_from_the_level_reached():
    lag = Lag(2.0, 0.0)
    lag.drive(0.0, 10.0)
    lag.drive(2.0, 0.0)
    assert lag.at(4.0) == pytest.approx(10 * ONE_TAU * math.exp(-1), abs=1e-6)


def test_instant_lag_follows_at_once():
    lag = Lag(0.0, 1.0)
    lag.drive(3.0, -4.0)
    assert lag.at(3.0) == -4.0


def test_lag_refuses_time_running_backwards():
    lag = Lag(1.0, 0.0, time_ns=10.0)
    with pytest.raises(ValueError):
        lag.at(9.0)


# duty detector

def test_code_step_shows_63_percent_after_one_tau():
    duty = DutyPlant(params(tau=6.0), time_ns=100.0)
    duty.set_code(100.0, 72)
    settled = 5.0 * 0.25 * 8
    assert duty.compared_mv(100.0) == pytest.approx(0.0)
    assert duty.compared_mv(106.0) == pytest.approx(settled * ONE_TAU, abs=1e-3)
    assert duty.compared_mv(160.0) == pytest.approx(settled, abs=1e-3)


def test_chop_inverts_the_detector_at_once():
    duty = DutyPlant(params(tau=6.0), code=72)
    assert duty.strobe(0.0)[1] == 1
    duty.set_chop(10.0, 1)
    assert duty.compared_mv(10.0) == pytest.approx(-10.0)
    assert duty.strobe(10.0)[1] == 0

    # a code step during the swapped state still goes through the rc
    duty.set_code(10.0, 56)
    assert duty.compared_mv(16.0) == pytest.approx(-10.0 + 20.0 * ONE_TAU, abs=1e-3)
    assert duty.strobe(60.0)[1] == 1


def test_low_duty_reads_the_other_way():
    duty = DutyPlant(params(), code=56)
    assert duty.strobe(0.0)[1] == 0
    duty.set_chop(0.0, 1)
    assert duty.strobe(100.0)[1] == 1


@pytest.mark.parametrize("offset, bit", [(3.0, 1), (-3.0, 0)])
def test_offset_keeps_its_sign_in_both_chop_states(offset, bit):
    duty = DutyPlant(params(offset=offset), code=64)
    assert duty.strobe(0.0) == (pytest.approx(0.1), bit)
    duty.set_chop(0.0, 1)
    assert duty.strobe(100.0) == (pytest.approx(100.1), bit)


def test_ripple_turns_with_the_chop():
    duty = DutyPlant(params(ripple=1.5), code=64)
    assert duty.compared_mv(0.0) == pytest.approx(1.5)
    duty.set_chop(0.0, 1)
    assert duty.compared_mv(0.0) == pytest.approx(-1.5)


def test_detector_output_waits_for_its_latency():
    duty = DutyPlant(params(latency=0.35))
    assert duty.strobe(20.0)[0] == pytest.approx(20.35)


def test_bad_code_and_chop_are_refused():
    duty = DutyPlant(params())
    with pytest.raises(ValueError):
        duty.set_code(0.0, 128)
    with pytest.raises(ValueError):
        duty.set_chop(0.0, 2)


# swing comparator

def test_tail_step_shows_63_percent_after_one_tau():
    swing = SwingPlant(params(), code=20)
    swing.set_code(0.0, 30)
    assert swing.level.at(2.0) == pytest.approx(400.0 + 50.0 * ONE_TAU, abs=1e-3)
    assert swing.compared_mv(2.0) == pytest.approx(400.0 + 50.0 * ONE_TAU - 402.5, abs=1e-3)


def test_swing_chop_inverts_the_comparison_at_once():
    swing = SwingPlant(params(), code=30)
    assert swing.strobe(0.0) == (pytest.approx(0.2), 1)
    swing.set_chop(0.0, 1)
    assert swing.strobe(0.0)[1] == 0
    swing.set_code(0.0, 10)
    assert swing.strobe(100.0)[1] == 1
    swing.set_chop(100.0, 0)
    assert swing.strobe(100.0)[1] == 0


@pytest.mark.parametrize("offset, bit", [(5.0, 1), (-5.0, 0)])
def test_swing_offset_keeps_its_sign_in_both_chop_states(offset, bit):
    record = params(swing_offset=offset)
    record["swing"]["target_mv"] = 400.0
    swing = SwingPlant(record, code=20)
    assert swing.strobe(0.0)[1] == bit
    swing.set_chop(0.0, 1)
    assert swing.strobe(0.0)[1] == bit


def test_target_code_interpolates_the_curve():
    assert SwingPlant(params()).target_code() == pytest.approx(20.5)
    record = params()
    record["swing"]["target_mv"] = 700.0
    with pytest.raises(ValueError):
        SwingPlant(record).target_code()


# params

@pytest.mark.parametrize("path", [("duty",), ("swing",), ("corner",), ("duty", "detector", "tau_ns"),
                                  ("duty", "error_ps"), ("swing", "comparator", "latency_ns"), ("swing", "tau_ns")])
def test_missing_key_raises(path):
    record = params()
    section = record
    for key in path[:-1]:
        section = section[key]
    del section[path[-1]]
    with pytest.raises(KeyError):
        check(record)


@pytest.mark.parametrize("path, value", [(("duty", "error_ps"), [0.0] * 127), (("duty", "detector", "tau_ns"), "6n"),
                                         (("duty", "detector", "gain_mv_per_ps"), 0.0),
                                         (("swing", "tau_ns"), -1.0), (("swing", "target_mv"), float("nan")),
                                         (("swing", "swing_mv"), [1.0] * 63 + [None]),
                                         (("duty", "input_duty"), 55)])
def test_garbled_value_raises(path, value):
    record = params()
    section = record
    for key in path[:-1]:
        section = section[key]
    section[path[-1]] = value
    with pytest.raises(ValueError):
        check(record)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_files_load_and_say_where_they_come_from(corner):
    record = read_plant_file(CASES / f"plant_{corner}.json")
    assert record["corner"] == corner
    assert "design values" in record["source"] or "signoff" in record["source"]
    for input_duty in (0.45, 0.5, 0.55):
        assert plant_params(record, input_duty)["duty"]["input_duty"] == input_duty


def test_case_file_without_a_section_raises(tmp_path):
    record = json.loads((CASES / "plant_tt.json").read_text())
    broken = copy.deepcopy(record)
    del broken["duty"]["0.45"]["detector"]["offset_mv"]
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    with pytest.raises(KeyError):
        read_plant_file(tmp_path / "broken.json")
    with pytest.raises(KeyError):
        plant_params(record, 0.4)
    (tmp_path / "cut.json").write_text((CASES / "plant_tt.json").read_text()[:500])
    with pytest.raises(ValueError):
        read_plant_file(tmp_path / "cut.json")
    with pytest.raises(FileNotFoundError):
        read_plant_file(tmp_path / "absent.json")


# dividers

def run_chain(chain, edges, rst_n):
    levels = []
    for _ in range(edges):
        clk8g = 1 - chain.clk8g
        levels.append((clk8g, chain.edge(clk8g, rst_n), chain.clk4g_i, chain.clk4g_q))
    return levels


def test_clk2g_stays_low_while_rst_n_is_low():
    chain = DividerChain()
    assert all(clk2g == 0 and clk4g_i == 0 and clk4g_q == 0
               for _, clk2g, clk4g_i, clk4g_q in run_chain(chain, 64, 0))


def test_clk2g_starts_on_the_third_rising_edge_after_release():
    chain = DividerChain()
    run_chain(chain, 8, 0)
    levels = run_chain(chain, 64, 1)
    rising = [index for index, (clk8g, *_) in enumerate(levels) if clk8g == 1]
    first = next(index for index, (_, clk2g, _, _) in enumerate(levels) if clk2g)
    assert first == rising[2]

    # clk4g_q rises half a clk8g period ahead of clk4g_i
    first_q = next(index for index, (*_, clk4g_q) in enumerate(levels) if clk4g_q)
    assert first - first_q == 1

    # 4 clk8g periods, half of them high
    clk2g = [level for _, level, _, _ in levels[first:first + 32]]
    assert clk2g == ([1] * 4 + [0] * 4) * 4


def test_rst_n_stops_clk2g_at_once():
    chain = DividerChain()
    run_chain(chain, 20, 1)
    while not chain.clk2g:
        run_chain(chain, 1, 1)
    chain.edge(chain.clk8g, 0)
    assert chain.clk2g == 0 and chain.div_rst_n == 0
    assert all(clk2g == 0 for _, clk2g, _, _ in run_chain(chain, 16, 0))
