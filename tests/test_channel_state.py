import re

import pytest

from gialt import channel_state
from gialt.lane import ROOT
from gialt.measure import MeasureError

CHANNEL = ROOT / "channel/channel_1m.sp"


def test_receiver_and_line_start_at_the_common_mode(tmp_path):
    copy, initial = channel_state.settled(tmp_path, CHANNEL, "channel_1m", 0.47)
    receiver = initial[-1]
    assert re.fullmatch(r"\.ic v\(rx_p\)=0\.47\d* v\(rx_n\)=0\.47\d*", receiver)
    lines = [line for line in copy.read_text().splitlines() if line.lower().startswith("tline")]
    assert len(lines) == 2 and all(line.endswith("ic=0.47,0,0.47,0") for line in lines)
    assert len(initial) > 100 and all(line.startswith(".ic v(xchannel.") for line in initial[:-1])


def test_internal_states_scale_with_the_common_mode(tmp_path):
    _, low = channel_state.settled(tmp_path / "low", CHANNEL, "channel_1m", 0.2)
    _, high = channel_state.settled(tmp_path / "high", CHANNEL, "channel_1m", 0.6)
    values = [[float(line.rpartition("=")[2]) for line in lines[:-1]] for lines in (low, high)]
    for small, large in zip(*values):
        assert large == pytest.approx(3 * small, rel=1e-6, abs=1e-12)
    assert max(abs(value) for value in values[1]) > 0.01


def test_channel_without_a_line_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(re.sub(r"(?im)^tline.*$", "", CHANNEL.read_text()))
    with pytest.raises(MeasureError):
        channel_state.settled(tmp_path / "run", broken, "channel_1m", 0.5)


def test_missing_channel_fails(tmp_path):
    with pytest.raises(MeasureError):
        channel_state.settled(tmp_path, tmp_path / "absent.sp", "channel_1m", 0.5)
