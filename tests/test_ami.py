from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.model import AMIModel
from pyibisami.ami.parser import parse_ami_file_contents

from gialt import bench
from model import ami

CASES = Path(__file__).parent / "cases"
DRIVER = CASES / "ami_driver.ibs"
IDEAL = CASES / "ami_ideal.ibs"
AMI_FILE = ami.ROOT / "ibis/gialt_tx.ami"
PRESET = ami.ROOT / "channel/preset_1m.txt"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami.build(tmp_path_factory.mktemp("ami"))


def initialised(library, impulse, pre, post, main=None, sample_interval=ami.STEP):
    settings = ami.configurator(AMI_FILE)
    params = settings.input_ami_params | {"tx_pre": pre, "tx_post": post,
                                          "tx_main": 64 - pre - post if main is None else main}
    init = settings.get_init(ami.UI, sample_interval, np.asarray(impulse, dtype=float), ami_params=params)
    model = AMIModel(str(library))
    model.initialize(init)
    return model


def fir(x, pre, post, spacing=ami.SAMPLES_PER_UI):
    delayed = lambda k: np.concatenate((np.zeros(k * spacing), x[:len(x) - k * spacing]))
    return (-pre * delayed(0) + (64 - pre - post) * delayed(1) - post * delayed(2)) / 64


# fir

def test_init_applies_the_taps_to_a_known_impulse(library):
    impulse = np.zeros(4 * ami.SAMPLES_PER_UI)
    impulse[5] = 1.0
    model = initialised(library, impulse, pre=3, post=7)
    shaped = np.array(model.initOut)
    expected = np.zeros_like(shaped)
    expected[5], expected[5 + 64], expected[5 + 128] = -3 / 64, 54 / 64, -7 / 64
    assert shaped == pytest.approx(expected, abs=1e-15)
    assert model.msg == b"gialt_tx taps pre 3 main 54 post 7"


def test_getwave_over_two_calls_equals_one_call(library):
    stimulus = np.random.default_rng(7).choice([-0.5, 0.5], 40).repeat(ami.SAMPLES_PER_UI)
    impulse = np.zeros(2 * ami.SAMPLES_PER_UI)
    whole, _, _ = initialised(library, impulse, 4, 9).getWave(stimulus, bits_per_call=40)
    split, _, _ = initialised(library, impulse, 4, 9).getWave(stimulus, bits_per_call=23)
    assert split == pytest.approx(whole, abs=1e-15)
    assert whole == pytest.approx(fir(stimulus, 4, 9), abs=1e-15)


@pytest.mark.parametrize("pre, post, main, reason", [
    (12, 11, 41, "pre 12 + post 11 = 23 exceeds 22"),
    (11, 12, 41, "pre 11 + post 12 = 23 exceeds 22"),
    (2, 18, 46, "main 46 must be 64 - pre - post = 44"),
    (2, 18, 42, "main 42 must be 64 - pre - post = 44"),
    (-1, 3, 62, "must not be negative")])
def test_illegal_taps_are_refused_with_a_message(library, pre, post, main, reason):
    impulse = np.zeros(2 * ami.SAMPLES_PER_UI)
    impulse[0] = 1.0
    model = initialised(library, impulse, pre, post, main)
    assert model.msg.decode().startswith("gialt_tx refused: ")
    assert reason in model.msg.decode()
    assert model.initOut[0] == 1.0


def test_the_eye_refuses_an_illegal_setting(library):
    with pytest.raises(ami.AmiError, match="23 exceeds 22"):
        ami.initialise(library, AMI_FILE, np.ones(ami.SAMPLES_PER_UI), 12, 11)


def test_a_bit_time_off_the_sample_grid_is_refused(library):
    model = initialised(library, np.ones(256), 2, 18, sample_interval=ami.UI / 64.5)
    assert b"whole number of sample intervals" in model.msg


# build

def test_a_missing_compiler_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="nokit-g\\+\\+ is not on PATH"):
        ami.build(tmp_path, compiler="nokit-g++")


def test_a_failed_build_fails(tmp_path):
    source = tmp_path / "broken.cpp"
    source.write_text("long AMI_Init( {\n")
    with pytest.raises(ami.AmiError, match="failed on broken.cpp"):
        ami.build(tmp_path, source=source)


# parameter file

def test_pyibisami_reads_the_parameter_file():
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(AMI_FILE.read_text())
    assert (errors, warnings, root) == ([], [], "gialt_tx")
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    preset = dict(line.split(" = ") for line in PRESET.read_text().splitlines() if not line.startswith("#"))
    assert {name: specific[f"tx_{name}"].pvalue for name in ("pre", "main", "post")} == \
        {name: int(preset[name]) for name in ("pre", "main", "post")}
    assert (specific["tx_pre"].pmin, specific["tx_pre"].pmax) == (0, 22)
    assert (specific["tx_post"].pmin, specific["tx_post"].pmax) == (0, 22)


# analog part

@pytest.mark.parametrize("column, vdd, operating, ohms, tail, capacitance", [
    ("typ", 0.7, 0.5, 50.0, 8e-3, 300e-15),
    ("min", 0.665, 0.665 - 57.5 * 3.5e-3, 57.5, 7e-3, 330e-15),
    ("max", 0.735, 0.735 - 42.5 * 4.5e-3, 42.5, 9e-3, 270e-15)])
def test_each_column_gives_its_own_analog_part(column, vdd, operating, ohms, tail, capacitance):
    driver = ami.analog(DRIVER, column)
    assert driver["vdd"] == vdd
    assert driver["operating_v"] == pytest.approx(operating, abs=1e-6)
    assert 1 / driver["conductance_s"] == pytest.approx(ohms, rel=1e-4)
    assert driver["tail_a"] == pytest.approx(tail, rel=1e-6)
    assert driver["capacitance_f"] == pytest.approx(capacitance)


def test_c_comp_columns_stand_in_without_c_comp_corner(tmp_path):
    plain = tmp_path / "plain.ibs"
    plain.write_text(DRIVER.read_text().replace("[C Comp Corner]\nC_comp       300f   330f   270f\n", ""))
    assert ami.analog(plain, "min")["capacitance_f"] == pytest.approx(270e-15)
    assert ami.analog(plain, "max")["capacitance_f"] == pytest.approx(330e-15)


def test_the_edge_is_solved_from_the_waveforms_with_c_comp():
    # A fraction a into the ramp, both rising tables give k = 1 - a - C_comp dV/dt / tail = 0.625 - a
    # and both falling ones k = a + 0.375, so the Norton current p less n is (2a - 0.25) of the tail.
    driver = ami.analog(DRIVER, "typ")
    step = driver["norton_step_a"]
    sample = 20
    a = (sample * ami.STEP - 10e-12) / 20e-12
    assert step[sample] == pytest.approx((2 * a - 0.25) * 8e-3, rel=1e-6)
    assert step[0] == pytest.approx(-8e-3) and step[-1] == pytest.approx(8e-3)


def test_tables_that_disagree_fail(tmp_path):
    text = DRIVER.read_text().replace(" 0.1      8m     7m     9m\n  1.4      8m     7m     9m",
                                      " 0.1      12m    7m     9m\n  1.4      12m    7m     9m")
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(text)
    with pytest.raises(ami.AmiError, match="V-I and V-t tables disagree"):
        ami.analog(garbled, "typ")


def test_a_missing_ibis_file_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="cannot read"):
        ami.analog(tmp_path / "none.ibs", "typ")


@pytest.mark.parametrize("cut, reason", [("[Falling Waveform]", "no \\[Falling Waveform\\]"),
                                         ("[Pulldown]", "no \\[Model\\] gialt_tx read"),
                                         ("[Model]      gialt_tx", "no \\[Model\\] gialt_tx")])
def test_an_ibis_file_without_a_part_fails(tmp_path, cut, reason):
    text = DRIVER.read_text()
    if cut == "[Model]      gialt_tx":
        text = text.replace(cut, "[Model]      other")
    else:
        text = text.replace(cut, "[Notes] removed")
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(text)
    with pytest.raises(ami.AmiError, match=reason):
        ami.analog(garbled, "typ")


def test_a_garbled_waveform_row_fails(tmp_path):
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(DRIVER.read_text().replace(" 30p     0.7     0.665      0.735", " 30p     high"))
    with pytest.raises(ami.AmiError, match="not a number"):
        ami.analog(garbled, "typ")


# eye

def matched_pad(loss):
    s = np.zeros((len(ami.frequency_grid()), 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 0, 2] = s[:, 3, 1] = s[:, 1, 3] = loss
    return s


@pytest.mark.parametrize("pre, post, height, phases", [(2, 18, 75.0, 60), (0, 0, 200.0, 63)])
def test_eye_through_a_matched_pad_is_worked_by_hand(tmp_path, pre, post, height, phases):
    # The 8 mA switch on 50 ohm loads drives 50 ohm differential into the matched 6 dB pad, so the
    # far end swings 0.1 V each way times (main - pre - post) / 64 at worst: 75 mVppd with 24 of
    # 64 units, 200 mVppd with taps off. On the 16-sample ramp the eye opens 9 samples into an
    # edge that crosses from -64 to 60 units and closes after sample 4 of one from 28 to -64
    # units, 60 phases; with taps off it is open from 9 to 7 of the next, 63 phases.
    eye = ami.corner_eye("tt", pre, post, tmp_path, ibis=IDEAL, s=matched_pad(0.5), receiver=(100.0, 0.0))
    assert eye["eye_height_mvppd"] == pytest.approx(height, rel=1e-9)
    assert eye["eye_width_ui"] == phases / 64
    assert eye["init_eye_height_mvppd"] == pytest.approx(eye["eye_height_mvppd"], rel=1e-9)
    assert eye["init_getwave_difference_mv"] < 1e-6


def test_eye_at_a_corner_reads_its_column(tmp_path):
    typical = ami.corner_eye("tt", 2, 18, tmp_path, ibis=DRIVER)
    fast = ami.corner_eye("ff", 2, 18, tmp_path, ibis=DRIVER)
    assert fast["tail_ma"] == pytest.approx(9.0) and typical["tail_ma"] == pytest.approx(8.0)
    assert fast["eye_height_mvppd"] > typical["eye_height_mvppd"]
    with pytest.raises(ami.AmiError, match="unknown corner"):
        ami.corner_eye("nokit", 2, 18, tmp_path, ibis=DRIVER)


# lane bench

def test_lane_bench_holds_the_ami_eye_against_a_fake_lane(tmp_path):
    eye = ami.corner_eye("tt", 2, 18, tmp_path, ibis=DRIVER)
    lane = {"eye_height_mvppd": 81.8, "eye_width_ui": 0.875}
    figures = bench.ami_agreement(eye, lane)
    assert figures["ami_height_error_pct"] == pytest.approx(abs(eye["eye_height_mvppd"] - 81.8) / 81.8 * 100)
    assert figures["ami_width_error_pct"] == pytest.approx(abs(eye["eye_width_ui"] - 0.875) / 0.875 * 100)
    assert figures["ami_eye_height_mvppd"] == eye["eye_height_mvppd"]


def test_lane_bench_prints_the_ami_rows(monkeypatch, tmp_path, capsys):
    swing = {"current_ma": [8.0] * 64, "aim_current_ma": 8.0}
    codes = {"dcc_code": 66, "tail_code": 29, "pre": 2, "post": 18, "main": 44}
    calls = []
    fake_eye = {"eye_height_mvppd": 90.0, "eye_width_ui": 0.8, "init_getwave_difference_mv": 0.0}
    for name, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.665", "SIGNOFF_RES_SCALE": "1.15"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "block_params", lambda *args: {"swing": swing})
    monkeypatch.setattr(bench, "trained_codes", lambda *args: codes)
    monkeypatch.setattr(bench.link, "corner_figures", lambda *args: {
        "eye_height_mvppd": 60.0, "eye_width_ui": 0.85, "eye_height_1e12_mvppd": 40.0})
    monkeypatch.setattr(bench.lane, "run", lambda *args, **kwargs: {
        "eye_height_mvppd": 100.0, "eye_width_ui": 1.0, "tail_current_ma": 8.0})
    monkeypatch.setattr(bench.ami, "corner_eye", lambda *args: calls.append(args) or fake_eye)
    bench.main(["lane"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ami_height_error_pct"]) == pytest.approx(10.0)
    assert float(printed["ami_width_error_pct"]) == pytest.approx(20.0)
    assert calls == [("ss", 2, 18, tmp_path.resolve() / "ami")]


def test_model_bench_prints_no_ami_rows(monkeypatch, tmp_path, capsys):
    for name, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.665", "SIGNOFF_RES_SCALE": "1.15"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "block_params", lambda *args: {"swing": {"aim_current_ma": 8.0}})
    monkeypatch.setattr(bench, "trained_codes", lambda *args: {"dcc_code": 66, "tail_code": 29, "pre": 2,
                                                              "post": 18, "main": 44})
    monkeypatch.setattr(bench.link, "corner_figures", lambda *args: {
        "eye_height_mvppd": 60.0, "eye_width_ui": 0.85, "eye_height_1e12_mvppd": 40.0})
    monkeypatch.setattr(bench.ami, "corner_eye", lambda *args: pytest.fail("the model bench ran the AMI eye"))
    bench.main(["model"])
    assert "ami_" not in capsys.readouterr().out


def test_the_project_ibis_file_reads_at_every_corner():
    tails = [ami.analog(ami.IBIS_FILE, ami.COLUMNS[corner])["tail_a"] for corner in ("ss", "tt", "ff")]
    assert tails == sorted(tails) and tails[0] > 0
    assert (ami.SOURCE.parent / ami.analog(ami.IBIS_FILE, "typ")["ami"]).is_file()
