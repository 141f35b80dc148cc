import numpy as np
import pytest

from gialt import rtl_planes
from gialt.prbs import prbs7


def test_serial_stream_is_prbs7_continued(tmp_path):
    planes = rtl_planes.record(tmp_path, 160)
    assert planes.shape == (160, 8)
    assert planes.dtype == np.uint8
    stream = planes.reshape(-1)
    assert np.array_equal(stream, prbs7(len(stream)))


def test_first_word_in_serial_order(tmp_path):
    planes = rtl_planes.record(tmp_path, 4)
    assert planes[0].tolist() == [0, 0, 0, 0, 0, 0, 1, 0]
    assert planes[1].tolist() == [0, 0, 0, 0, 1, 1, 0, 0]


@pytest.mark.parametrize("cycles", [0, -4, 2.5, True, "8"])
def test_bad_cycle_count_is_refused(tmp_path, cycles):
    with pytest.raises(ValueError):
        rtl_planes.record(tmp_path, cycles)


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_planes, "RTL", tmp_path / "absent")
    with pytest.raises(FileNotFoundError):
        rtl_planes.record(tmp_path, 4)


def test_unknown_planes_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_planes, "BENCH", rtl_planes.BENCH.replace('planes %b", planes', 'planes %b", 8\'bx'))
    with pytest.raises(RuntimeError):
        rtl_planes.record(tmp_path, 4)


def test_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_planes, "BENCH", rtl_planes.BENCH.replace("repeat (cycles)", "repeat (cycles - 1)"))
    with pytest.raises(RuntimeError):
        rtl_planes.record(tmp_path, 4)
