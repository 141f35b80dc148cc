import pytest

from gialt import bench, train
from gialt.measure import MeasureError


@pytest.mark.parametrize("model, transistors, percent", [(90.0, 100.0, 10.0), (110.0, 100.0, 10.0),
                                                          (100.0, 50.0, 100.0), (50.0, 100.0, 50.0)])
def test_agreement_is_relative_to_the_transistors(model, transistors, percent):
    assert bench.agreement(model, transistors) == pytest.approx(percent)


@pytest.mark.parametrize("transistors", [0.0, -3.0, float("nan")])
def test_agreement_needs_a_positive_transistor_figure(transistors):
    with pytest.raises(MeasureError):
        bench.agreement(1.0, transistors)


def fake_training(done, **raised):
    flags = dict.fromkeys(bench.FLAGS_THAT_STOP, 0) | raised
    result = {"dcc_code": 65, "tail_code": 29, "pre": 2, "post": 18, "main": 2, "main_units": 44, "done": done, "flags": flags,
              "trace": [{"loop": "duty", "code": 65, "chop": 0}]}
    return lambda params, folder, preset: result


SHORT = {"duty": {"measured_codes": [0, 64, 65, 127], "error_ps": [0.0] * 128, "detector": {}}}


def test_trained_codes_are_the_logic_buses(monkeypatch, tmp_path):
    monkeypatch.setattr(train, "train", fake_training(1))
    monkeypatch.setattr(bench.corrector, "unsafe_codes", lambda trace, code, curve, figures: [])
    assert bench.trained_codes(SHORT, tmp_path, "1m") == {"dcc_code": 65, "tail_code": 29, "pre": 2, "post": 18,
                                                          "main": 2}


def test_training_on_an_unmeasured_code_near_a_turn_fails_the_bench(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(train, "train", fake_training(1))
    monkeypatch.setattr(bench.corrector, "unsafe_codes", lambda trace, code, curve, figures: seen.append(code) or [66])
    with pytest.raises(MeasureError, match=r"\[66\]"):
        bench.trained_codes(SHORT, tmp_path, "1m")
    assert seen == [65]


@pytest.mark.parametrize("done, raised", [(1, {"dcc_range": 1}), (1, {"swing_timeout": 1}), (0, {})])
def test_flagged_or_unfinished_training_fails_the_bench(monkeypatch, tmp_path, done, raised):
    monkeypatch.setattr(train, "train", fake_training(done, **raised))
    with pytest.raises(MeasureError):
        bench.trained_codes({}, tmp_path, "1m")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        bench.corner_environment()
