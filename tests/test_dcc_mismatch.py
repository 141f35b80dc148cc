import json
import re
from pathlib import Path

import numpy as np
import pytest

from gialt import dcc_mismatch
from gialt.measure import MeasureError
from model.plant import DutyPlant, Lag, plant_params

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "dcc_mismatch_cells.sp"
DETECTOR_DEVICES = {("duty_det", "Nswitch_p"), ("duty_det", "nswitch_n"),
                    ("duty_det_cmp", "Nin_p"), ("duty_det_cmp", "Nin_n"), ("duty_det_cmp", "Ntail")}
RESOLUTION_MV = 2e3 * dcc_mismatch.BRACKET_V / 2 ** dcc_mismatch.SEARCH_STEPS


# netlist rewrite
def rewritten():
    text = CELLS.read_text()
    devices = dcc_mismatch.detector_devices(text)
    values = {device: 0.001 * (index + 1) for index, device in enumerate(devices)}
    return devices, dcc_mismatch.with_mismatch(text, values)


def test_every_detector_device_is_found_once():
    devices, _ = rewritten()
    assert sorted(devices) == sorted(DETECTOR_DEVICES)


def test_each_detector_device_gets_exactly_one_delvtrand_and_no_other_device_does():
    _, text = rewritten()
    blocks = dcc_mismatch.subcircuits(text)
    lines = text.splitlines()
    for name, block in blocks.items():
        for device, indices in block["devices"]:
            count = " ".join(lines[k] for k in indices).count("delvtrand=")
            assert count == (1 if (name, device) in DETECTOR_DEVICES else 0), f"{name}.{device}"


def test_delvtrand_goes_before_the_comment_and_on_the_continued_line():
    _, text = rewritten()
    line = next(line for line in text.splitlines() if line.startswith("Nin_p"))
    assert line.index("delvtrand=") < line.index("$ input pair")
    continued = next(line for line in text.splitlines() if line.startswith("+ asej"))
    assert "delvtrand=" in continued.split("$")[0]


def test_a_subcircuit_that_another_block_uses_keeps_its_devices():
    _, text = rewritten()
    inverter = text[text.index(".subckt inv"):text.index(".ends")]
    assert "delvtrand" not in inverter


def test_a_missing_child_subcircuit_raises():
    text = CELLS.read_text().replace("duty_det_cmp\n.ends", "duty_det_comparator\n.ends")
    with pytest.raises(MeasureError, match="duty_det_comparator"):
        dcc_mismatch.detector_devices(text)


def test_a_missing_detector_raises():
    text = CELLS.read_text().replace(".subckt duty_det clk_p", ".subckt duty_det_old clk_p")
    with pytest.raises(MeasureError, match="no duty_det"):
        dcc_mismatch.detector_devices(text)


def test_a_value_for_an_absent_device_raises():
    with pytest.raises(MeasureError, match="Nghost"):
        dcc_mismatch.with_mismatch(CELLS.read_text(), {("duty_det", "Nghost"): 0.01})


def test_seeds_draw_the_same_values_every_time_and_differ_between_seeds():
    first = dcc_mismatch.draw(1, 43)
    assert np.array_equal(first, np.random.default_rng(1).normal(0.0, 0.015, 43))
    assert not np.array_equal(first, dcc_mismatch.draw(2, 43))


# offset from the bisection log
def bisection_log(straight_mv, swapped_mv, supply=0.7, held=None):
    """The log lines that the seed deck prints for a detector with these offsets."""
    lines = [f"supply {supply}"]
    brackets = {0: (-dcc_mismatch.BRACKET_V, dcc_mismatch.BRACKET_V, dcc_mismatch.SEARCH_STEPS)}
    for state in (0, 1):
        if state == 1:
            brackets[1] = (-low - dcc_mismatch.SWAP_BRACKET_V, -low + dcc_mismatch.SWAP_BRACKET_V,
                           dcc_mismatch.SWAP_STEPS)
        low, high, steps = brackets[state]
        for _ in range(steps):
            probe = (low + high) / 2
            above = probe * 1e3 + straight_mv > 0 if state == 0 else -probe * 1e3 + swapped_mv > 0
            level = held if held is not None else supply * above
            lines.append(f"trial {state} {probe:.9g} {supply / 2 + probe / 2:.9g} {supply / 2 - probe / 2:.9g} {level}")
            if above == (state == 0):
                high = probe
            else:
                low = probe
    return "\n".join(lines) + "\n"


def offsets(log):
    supply, trials = dcc_mismatch.read_trials(log)
    return dcc_mismatch.seed_offsets(trials, supply)


def test_offsets_of_a_known_detector():
    result = offsets(bisection_log(20.0, 17.0))
    assert result["straight_mv"] == pytest.approx(20.0, abs=RESOLUTION_MV)
    assert result["swapped_mv"] == pytest.approx(17.0, abs=RESOLUTION_MV)
    assert result["offset_mv"] == pytest.approx(18.5, abs=RESOLUTION_MV)
    assert result["chopped_mv"] == pytest.approx(1.5, abs=RESOLUTION_MV)


def test_offsets_keep_their_sign():
    result = offsets(bisection_log(-35.0, -31.0))
    assert result["offset_mv"] == pytest.approx(-33.0, abs=RESOLUTION_MV)
    assert result["chopped_mv"] == pytest.approx(-2.0, abs=RESOLUTION_MV)


def test_an_offset_beyond_the_bracket_raises():
    with pytest.raises(MeasureError, match="outside the bracket"):
        offsets(bisection_log(300.0, 300.0))


@pytest.mark.parametrize("straight_mv, swapped_mv", [(20.0, 37.0), (20.0, 3.0)])
def test_a_swapped_offset_beyond_its_bracket_raises(straight_mv, swapped_mv):
    with pytest.raises(MeasureError, match="chop state 1 lies outside the bracket"):
        offsets(bisection_log(straight_mv, swapped_mv))


def test_the_swapped_bracket_is_about_minus_the_straight_trip_point():
    trials = [line.split() for line in bisection_log(-40.0, -37.0).splitlines() if line.startswith("trial 1")]
    probes = [float(words[2]) * 1e3 for words in trials]
    assert len(probes) == dcc_mismatch.SWAP_STEPS
    assert probes[0] == pytest.approx(-40.0, abs=RESOLUTION_MV)
    assert max(abs(probe + 40.0) for probe in probes) < 16.0


def test_an_undecided_comparator_raises():
    with pytest.raises(MeasureError, match="logic level"):
        offsets(bisection_log(10.0, 10.0, held=0.35))


def test_a_missing_log_raises():
    with pytest.raises(MeasureError, match="supply"):
        offsets("")


def test_a_cut_log_raises():
    log = bisection_log(10.0, 10.0)
    with pytest.raises(MeasureError, match="trials"):
        offsets("\n".join(log.splitlines()[:-3]) + "\n")


def test_a_garbled_trial_raises():
    log = re.sub(r"(?m)^trial 1 \S+", "trial 1 zero", bisection_log(10.0, 10.0), count=1)
    with pytest.raises(MeasureError, match="garbled"):
        offsets(log)


# duty referred offset and worst seed
def test_duty_referred_offset_of_a_known_detector():
    assert dcc_mismatch.duty_referred_ps(22.26, 11.13) == pytest.approx(2.0)
    assert dcc_mismatch.duty_referred_ps(-22.26, 11.13) == pytest.approx(-2.0)


@pytest.mark.parametrize("gain", [0.0, -11.13])
def test_a_gain_that_is_not_positive_raises(gain):
    with pytest.raises(MeasureError):
        dcc_mismatch.duty_referred_ps(10.0, gain)


@pytest.mark.parametrize("values", [{3: 0.4, 7: -0.9}, {7: -0.9, 3: 0.4}])
def test_worst_seed_is_the_largest_magnitude_in_either_order(values):
    assert dcc_mismatch.worst(values) == (7, -0.9)


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError):
        dcc_mismatch.worst({})


# end codes
def trace(codes_straight, codes_swapped):
    return [{"loop": "duty", "chop": chop, "code": code, "bit": 0}
            for chop, codes in ((0, codes_straight), (1, codes_swapped)) for code in codes]


SEARCH = [64, 96, 80, 88, 92, 90, 91]


def test_a_loop_inside_the_range_rests_on_no_end_code():
    assert dcc_mismatch.end_code_states(trace(SEARCH + [91, 92] * 4, SEARCH + [92, 91] * 4)) == []


def test_a_loop_dithering_on_the_top_code_is_found_in_its_chop_state():
    top = [64, 96, 112, 120, 124, 126, 127]
    assert dcc_mismatch.end_code_states(trace(SEARCH + [91, 92] * 4, top + [126, 127] * 4)) == [1]


def test_a_trace_without_the_duty_loop_raises():
    with pytest.raises(MeasureError):
        dcc_mismatch.end_code_states([{"loop": "swing", "chop": 0, "code": 32, "bit": 1}])


# the seed's offsets in the model
def test_the_model_gives_back_the_offset_of_each_chop_state():
    nominal = plant_params(json.loads((CASES / "plant_tt.json").read_text()), 0.45)
    nominal["duty"]["detector"]["ripple_mv"] = 0.0
    params = dcc_mismatch.seed_params(nominal, {"offset_mv": 18.5, "chopped_mv": 1.5})
    assert nominal["duty"]["detector"]["ripple_mv"] == 0.0
    plant = DutyPlant(params)
    plant.average = Lag(0.0, 0.0)
    assert plant.compared_mv(0.0) == pytest.approx(20.0)
    plant.set_chop(0.0, 1)
    assert plant.compared_mv(0.0) == pytest.approx(17.0)


def test_seed_levels_turn_at_each_seed_offset_about_the_nominal_ripple():
    figures = {"gain_mv_per_ps": 10.0, "offset_mv": 0.0, "ripple_mv": 1.0}
    offsets = {2: {"offset_mv": -30.0, "chopped_mv": 2.0}, 1: {"offset_mv": 20.0, "chopped_mv": 0.0}}
    levels = dcc_mismatch.seed_levels(figures, offsets)
    assert levels == pytest.approx([-0.1, -0.1, -0.1, -2.1, 1.9, -0.1, 2.7, -3.3, -0.3])
    assert figures == {"gain_mv_per_ps": 10.0, "offset_mv": 0.0, "ripple_mv": 1.0}


# bench flow
def fake_blocks(monkeypatch, tmp_path):
    """Stand-ins for the seed runs, the corrector's short curve and the detector, which record their calls."""
    calls = {"curves": [], "detector": []}
    figures = {"gain_mv_per_ps": 11.0, "offset_mv": 0.0, "tau_ns": 8.0, "latency_ns": 0.1, "ripple_mv": 0.15}

    def short_curve(header, netlist, folder, duty, levels=(0.0,), allow_swallow=False, earlier=None):
        calls["curves"].append({"duty": duty, "levels": list(levels), "earlier": earlier})
        errors = [0.25 * (code - (92 if duty < 0.5 else 39)) for code in range(128)]
        return {"input_duty": duty, "codes": list(range(128)), "error_ps": errors, "measured_codes": [0, 40, 92, 127],
                "narrowest_phase_ps": 40.0, "swallowed_codes": [], "passes": [{}]}

    def characterise(header, netlist, folder, duty, code):
        calls["detector"].append((duty, code))
        return dict(figures)

    offsets = {seed: {"straight_mv": seed, "swapped_mv": seed, "offset_mv": float(seed), "chopped_mv": 0.0}
               for seed in dcc_mismatch.SEEDS}
    monkeypatch.setattr(dcc_mismatch, "run_seed", lambda header, text, devices, seed, folder: offsets[seed])
    monkeypatch.setattr(dcc_mismatch.corrector, "short_curve", short_curve)
    monkeypatch.setattr(dcc_mismatch.detector, "characterise", characterise)
    return calls, figures


def test_the_detector_is_measured_once_for_both_input_duties(monkeypatch, tmp_path):
    calls, figures = fake_blocks(monkeypatch, tmp_path)
    nominal, _, curves = dcc_mismatch.simulate("header.sp", CELLS, tmp_path, "tt")
    assert calls["detector"] == [(dcc_mismatch.DETECTOR_DUTY, 40)]
    assert all(nominal[duty]["duty"]["detector"] == figures for duty in dcc_mismatch.DUTIES)
    assert set(curves) == set(dcc_mismatch.DUTIES)


def test_each_input_duty_takes_one_curve_to_every_seed_rest(monkeypatch, tmp_path):
    calls, figures = fake_blocks(monkeypatch, tmp_path)
    offsets = {seed: {"offset_mv": float(seed), "chopped_mv": 0.0} for seed in dcc_mismatch.SEEDS}
    levels = dcc_mismatch.seed_levels(figures, offsets)
    dcc_mismatch.simulate("header.sp", CELLS, tmp_path, "tt")
    first, *later = calls["curves"]
    assert first["duty"] == dcc_mismatch.DETECTOR_DUTY and first["earlier"] is None
    by_duty = {call["duty"]: call for call in later}
    assert sorted(by_duty) == sorted(dcc_mismatch.DUTIES) and len(later) == 2
    assert by_duty[dcc_mismatch.DETECTOR_DUTY]["earlier"] is not None
    assert by_duty[dcc_mismatch.DETECTOR_DUTY]["levels"] == pytest.approx(levels)
    other = next(duty for duty in dcc_mismatch.DUTIES if duty != dcc_mismatch.DETECTOR_DUTY)
    assert by_duty[other]["earlier"] is None and by_duty[other]["levels"] == pytest.approx(levels + [0.0])
