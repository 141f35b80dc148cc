import copy
import json
from pathlib import Path

import pytest

from gialt import corrector, dcc_bench, dcc_mismatch
from gialt.measure import MeasureError
from gialt.train import train
from model.plant import DutyPlant, Lag, plant_params

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return plant_params(json.loads((CASES / "plant_tt.json").read_text()), 0.45)


def decision(params, error_ps, chop):
    """The logic's reading of one strobe (1: code too high) with the average settled on error_ps."""
    plant = DutyPlant(params, chop=chop)
    plant.average = Lag(0.0, plant.gain_mv_per_ps * error_ps)
    return plant.strobe(0.0)[1] ^ chop


@pytest.mark.parametrize("offset_mv", [-20.0, 0.0, 35.0])
def test_rest_points_are_where_the_model_turns_its_decision(typical, offset_mv):
    params = copy.deepcopy(typical)
    params["duty"]["detector"]["offset_mv"] = offset_mv
    straight, swapped, _ = corrector.rest_points(params["duty"]["detector"])
    for chop, point in ((0, straight), (1, swapped)):
        assert decision(params, point - 0.01, chop) == 0
        assert decision(params, point + 0.01, chop) == 1


def short_version(params, levels, margin=corrector.REST_MARGIN):
    """params with the curve known only at the coarse codes and the rest window, as short_curve gives it."""
    errors = params["duty"]["error_ps"]
    measured = {code: errors[code] for code in corrector.coarse_codes()}
    window = corrector.rest_window(corrector.filled(measured), levels, margin)
    measured.update({code: errors[code] for code in window})
    short = copy.deepcopy(params)
    short["duty"]["error_ps"] = corrector.filled(measured)
    return short, {"measured_codes": sorted(measured), "error_ps": short["duty"]["error_ps"]}


@pytest.mark.parametrize("offset_mv", [0.0, -40.0])
def test_training_on_the_short_curve_writes_the_full_curve_code(typical, tmp_path, offset_mv):
    params = copy.deepcopy(typical)
    params["duty"]["detector"]["offset_mv"] = offset_mv
    short, curve = short_version(params, corrector.rest_points(params["duty"]["detector"]))
    assert len(curve["measured_codes"]) < 40
    full_result = train(params, tmp_path / "full")
    short_result = train(short, tmp_path / "short")
    assert short_result["dcc_code"] == full_result["dcc_code"]
    assert dcc_bench.checked_training(short_result, curve, params["duty"]["detector"]) == full_result["dcc_code"]


def test_a_training_that_rests_on_interpolated_codes_fails(typical, tmp_path):
    short, curve = short_version(typical, [6.0])
    result = train(short, tmp_path)
    with pytest.raises(MeasureError):
        dcc_bench.checked_training(result, curve, typical["duty"]["detector"])


def test_seed_levels_hold_the_nominal_and_every_seed(typical):
    nominal = copy.deepcopy(typical)
    nominal["duty"]["detector"].update(gain_mv_per_ps=10.0, offset_mv=0.0, ripple_mv=1.0)
    offsets = {2: {"offset_mv": -30.0, "chopped_mv": 1.0}, 1: {"offset_mv": 20.0, "chopped_mv": 0.0}}
    levels = dcc_mismatch.seed_levels(nominal["duty"]["detector"], offsets)
    assert levels == pytest.approx([-0.1, -0.1, -0.1, -2.1, 1.9, -0.1, 2.8, -3.2, -0.2])


@pytest.mark.parametrize("code", [None, 128, "92"])
def test_a_training_without_a_code_fails(code):
    with pytest.raises(MeasureError):
        dcc_bench.checked_training({"dcc_code": code, "trace": []}, {"measured_codes": list(range(128))}, {})


def test_a_curve_with_its_code_bits_reversed_trains_as_on_the_full_curve(typical, tmp_path):
    # the fault_dcc_code_reversed patch: code c switches the loads of code c with its seven bits reversed
    params = copy.deepcopy(typical)
    errors = typical["duty"]["error_ps"]
    params["duty"]["error_ps"] = [errors[int(f"{code:07b}"[::-1], 2)] for code in range(128)]
    short, curve = short_version(params, corrector.rest_points(params["duty"]["detector"]))
    full_result = train(params, tmp_path / "full")
    short_result = train(short, tmp_path / "short")
    assert short_result["dcc_code"] == full_result["dcc_code"] == 127
    assert dcc_bench.checked_training(short_result, curve, params["duty"]["detector"]) == 127


def test_block_params_give_the_short_curve_the_detector_rest_points(typical, monkeypatch, tmp_path):
    from gialt import bench

    sensed = dict(typical["duty"]["detector"], offset_mv=11.2)
    calls = []

    def short_curve(header, netlist, folder, duty, levels):
        calls.append((folder, duty, levels))
        return {"error_ps": typical["duty"]["error_ps"], "narrowest_phase_ps": 40.0, "measured_codes": [0, 60, 127]}

    monkeypatch.setattr(bench.detector, "characterise", lambda *args: sensed)
    monkeypatch.setattr(bench.corrector, "short_curve", short_curve)
    monkeypatch.setattr(bench.replica, "characterise", lambda *args: typical["swing"])
    params = bench.block_params("tt", "header.sp", "cells.sp", tmp_path)
    assert calls == [(tmp_path / "corrector", 0.5, corrector.rest_points(sensed))]
    assert params["duty"]["error_ps"] == typical["duty"]["error_ps"] and params["duty"]["detector"] == sensed
    assert params["duty"]["measured_codes"] == [0, 60, 127]
