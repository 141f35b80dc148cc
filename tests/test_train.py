import copy
from xml.etree.ElementTree import ParseError
from pathlib import Path

import pytest

from gialt.train import SimulationError, simulate, train, verdicts
from model.plant import SwingPlant, plant_params, read_plant_file
from verif.logic_cases import chop_segments, dither_spreads, nearest_code

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return plant_params(read_plant_file(CASES / "plant_tt.json"), 0.5)


@pytest.fixture(scope="module")
def trained(typical, tmp_path_factory):
    return train(typical, tmp_path_factory.mktemp("train"))


def test_codes_land_where_the_curves_say(typical, trained):
    assert trained["done"] == 1
    assert not any(trained["flags"].values()), trained["flags"]
    assert abs(typical["duty"]["error_ps"][trained["dcc_code"]]) <= 1.0
    assert abs(trained["tail_code"] - SwingPlant(typical).target_code()) <= 1.0
    assert trained["main"] == 22 - trained["pre"] - trained["post"]
    assert trained["main_units"] == 64 - trained["pre"] - trained["post"]
    assert trained["pre"] + trained["post"] <= 22


def test_trace_holds_both_chop_states_of_both_loops(trained):
    for loop in ("duty", "swing"):
        assert [chop for chop, _ in chop_segments(trained["trace"], loop)] == [0, 1]


def test_training_repeats_exactly(typical, trained, tmp_path):
    again = train(typical, tmp_path)
    assert again == trained
    assert {path.name for path in tmp_path.iterdir()} >= {"params.json", "result.json", "train_test.xml"}


def test_moved_curve_moves_the_code(typical, trained, tmp_path):
    shifted = copy.deepcopy(typical)
    shifted["duty"]["error_ps"] = [error + 2.5 for error in typical["duty"]["error_ps"]]
    result = train(shifted, tmp_path)
    assert result["dcc_code"] == pytest.approx(trained["dcc_code"] - 10, abs=1)


def test_preset_sets_the_taps(typical, tmp_path):
    result = train(typical, tmp_path, preset="off")
    assert (result["pre"], result["post"], result["main"], result["main_units"]) == (0, 0, 22, 64)


def test_missing_key_raises_before_simulating(typical, tmp_path):
    broken = copy.deepcopy(typical)
    del broken["swing"]["tau_ns"]
    with pytest.raises(KeyError):
        train(broken, tmp_path)
    assert not (tmp_path / "sim_build").exists()


def test_unknown_preset_raises(typical, tmp_path):
    with pytest.raises(ValueError):
        train(typical, tmp_path, preset="2m")


def test_unfinished_run_raises(typical, tmp_path):
    with pytest.raises(SimulationError):
        train(typical, tmp_path, cycle_limit=100)


def test_missing_test_module_raises(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, "verif.no_such_cases", {})


def test_verdicts_read_passes_and_failures(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite name="all">'
                       '<testcase name="first" classname="verif.logic_cases"/>'
                       '<testcase name="second" classname="verif.logic_cases"><failure message="wrong code"/></testcase>'
                       '</testsuite></testsuites>')
    assert verdicts(results) == {"first": None, "second": "wrong code"}
    results.write_text('<testsuites><testsuite name="all"><testcase name="first"')
    with pytest.raises(ParseError):
        verdicts(results)


def strobes(codes):
    return [{"loop": "duty", "chop": chop, "code": code} for chop, part in codes for code in part]


def test_dither_spread_takes_the_last_comparisons_of_each_chop_state():
    trace = strobes([(0, [64, 32, 48, 40, 41, 40, 41]), (1, [64, 96, 80, 70, 73, 71])])
    assert dither_spreads(trace, "duty", 3) == [1, 3]
    assert dither_spreads(strobes([(0, [5, 9, 7]), (1, [1, 2, 3])]), "duty", 3) == [4, 2]


def test_dither_spread_needs_both_chop_states():
    with pytest.raises(AssertionError):
        dither_spreads(strobes([(0, [64, 32, 48])]), "duty", 2)


def test_nearest_code_in_both_directions():
    assert nearest_code([0.0, 10.0, 20.0, 30.0], 18.0) == 2
    assert nearest_code([30.0, 20.0, 10.0, 0.0], 18.0) == 1
