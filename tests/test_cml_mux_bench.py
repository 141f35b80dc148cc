import math
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "benches" / "cml_mux.sp"
SUPPLY = 0.7
SLOT = 62.5
FIRST_CROSSING = 110.0
CLOCK_EDGE = 10.0
LEVEL = 0.4
STEP = 0.25
STOP = 1700.0
LATCH_DELAY = 14.0
SETTLED_SWING = 0.4
BIAS = 0.3
TARGET = 0.266


def crossing(slot):
    return FIRST_CROSSING + slot * SLOT


def clock(t, phase):
    """ck_p (phase 0) or ck_n (phase 1): high in even or odd slots, linear edges centred on the crossings."""
    slot = math.floor((t - FIRST_CROSSING) / SLOT)
    if slot < 0:
        return SUPPLY * phase

    def level(k):
        return SUPPLY if (k % 2 == 0) == (phase == 0) else 0.0

    since = t - crossing(slot)
    ahead = crossing(slot + 1) - t
    if since < CLOCK_EDGE / 2:
        weight = 0.5 + since / CLOCK_EDGE
        return level(slot - 1) + (level(slot) - level(slot - 1)) * weight
    if ahead < CLOCK_EDGE / 2:
        weight = 0.5 - ahead / CLOCK_EDGE
        return level(slot) + (level(slot + 1) - level(slot)) * weight
    return level(slot)


def bump(t, centre, width, height):
    if abs(t - centre) >= width / 2:
        return 0.0
    return height * 0.5 * (1 + math.cos(2 * math.pi * (t - centre) / width))


def output(t, taus, dips):
    """Differential output of the bench's bit pattern, with exponential edges one ps after each
    launching crossing and raised-cosine bumps (slot, offset from its crossing, volts toward zero)."""
    value = -LEVEL
    for slot, name, sign in ((9, "rise_d1", 1), (13, "fall_d1", -1), (18, "rise_d0", 1), (22, "fall_d0", -1)):
        start = crossing(slot) + 1.0
        if t > start:
            value += sign * 2 * LEVEL * (1 - math.exp(-(t - start) / taus[name]))
    for slot, offset, height in dips:
        toward = -1 if value > 0 else 1
        value += toward * bump(t, crossing(slot) + offset, 16.0, height)
    return value


def data(t, up, down, rail, delays=None):
    """A mux input that rises after the crossing of slot up and falls after that of slot down (rail 0), or
    the complement (rail 1), each a 20 ps ramp centred its latch delay after the crossing."""
    delays = delays or {}

    def step(slot):
        centre = crossing(slot) + delays.get(slot, LATCH_DELAY)
        return min(max((t - centre) / 20.0 + 0.5, 0.0), 1.0)

    weight = step(up) - step(down)
    return SUPPLY * (weight if rail == 0 else 1 - weight)


def settling(t, tau):
    """A swing that rises toward SETTLED_SWING from a power-up at zero with time constant tau (ps)."""
    return SETTLED_SWING * (1 - math.exp(-t / tau))


def pwl(values):
    points = [f"{STEP * i:g}p {v:.6f}" for i, v in enumerate(values)]
    return "\n".join("+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8))


def figures_section():
    text = BENCH.read_text()
    start = re.search(r"^tran ", text, re.M).start()
    end = text.index(".endc")
    return text[start:end]


def run(tmp_path, taus, dips=(), flat=False, drop=None, delays=None, low=0.27, settle_tau=100.0):
    times = [STEP * i for i in range(int(STOP / STEP) + 1)]
    vq = [0.0 if flat else output(t, taus, dips) for t in times]
    sources = {
        "ck_p": [clock(t, 0) for t in times],
        "ck_n": [clock(t, 1) for t in times],
        "q_p": [0.45 + v / 2 for v in vq],
        "q_n": [0.45 - v / 2 for v in vq],
        "d1_p": [data(t, 8, 12, 0, delays) for t in times],
        "d1_n": [data(t, 8, 12, 1, delays) for t in times],
        "d0_p": [data(t, 17, 21, 0, delays) for t in times],
        "d0_n": [data(t, 17, 21, 1, delays) for t in times],
        "start_main_p": [0.7 for t in times],
        "start_main_n": [0.7 - settling(t, settle_tau) for t in times],
    }
    lines = ["cml_mux bench figures on known waveforms"]
    for node, values in sources.items():
        if node != drop:
            lines.append(f"V{node} {node} 0 pwl(\n{pwl(values)})")
    lines += [
        f"Vbench vdd_bench 0 {SUPPLY}",
        f"Vmux vdd_mux 0 {SUPPLY}", "Rmux vdd_mux 0 200",
        f"Vdrv vdd_drv 0 {SUPPLY}", "Rdrv vdd_drv 0 100",
        f"Vdac vdd_dac 0 {SUPPLY}", "Rdac vdd_dac 0 2k",
        "Vout out_n 0 0.4", "Vibias ibias 0 0.3",
        ".subckt stub a", "Vtail tail_fixed 0 0.2", "Rstub a 0 1k", ".ends",
        "Xtap out_n stub",
        f"Vmux_bias mux_bias 0 {BIAS}", f"Vmux_low mux_low 0 {low}",
        ".subckt bias_stub a", f"Vtarget target 0 {TARGET}", "Rstub a 0 1k", ".ends",
        "Xbias mux_bias bias_stub",
        "Vsettled_p settled_p 0 0.7", f"Vsettled_n settled_n 0 {0.7 - SETTLED_SWING}",
        ".control", "set num_threads=1", figures_section(), ".endc", ".end",
    ]
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    log = result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    return {name: float(value) for name, value in found.items()}, log


TAUS = {"rise_d1": 6.0, "fall_d1": 8.0, "rise_d0": 5.0, "fall_d0": 7.0}


def test_time_constant_is_the_slowest_edge(tmp_path):
    values, _ = run(tmp_path, TAUS)
    assert values["tau_rise_d1"] == pytest.approx(6e-12, rel=0.02)
    assert values["tau_fall_d1"] == pytest.approx(8e-12, rel=0.02)
    assert values["tau_rise_d0"] == pytest.approx(5e-12, rel=0.02)
    assert values["tau_fall_d0"] == pytest.approx(7e-12, rel=0.02)
    assert values["cml_tau_ps"] == pytest.approx(8.0, rel=0.02)
    assert values["cml_kick_pct"] < 0.3
    assert values["latch_d1_ps"] == pytest.approx(LATCH_DELAY, abs=0.1)
    assert values["latch_d0_ps"] == pytest.approx(LATCH_DELAY, abs=0.1)
    assert values["latch_margin_ps"] == pytest.approx(SLOT - 4.0 - LATCH_DELAY - 8.0, abs=0.2)
    assert values["mux_bias_v"] == pytest.approx(BIAS, abs=1e-4)
    assert values["mux_target_v"] == pytest.approx(TARGET, abs=1e-4)
    assert values["replica_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert values["bias_settle_ps"] == pytest.approx(100.0 * math.log(100), rel=0.01)


@pytest.mark.parametrize("slowest", ["rise_d1", "fall_d1", "rise_d0", "fall_d0"])
def test_each_edge_can_set_the_time_constant(tmp_path, slowest):
    taus = {name: 5.0 for name in TAUS}
    taus[slowest] = 9.0
    values, _ = run(tmp_path, taus)
    assert values["cml_tau_ps"] == pytest.approx(9.0, rel=0.02)


def test_kick_toward_the_other_level(tmp_path):
    values, _ = run(tmp_path, TAUS, dips=[(12, 25.0, 0.06), (17, 30.0, 0.02)])
    assert values["toward12"] == pytest.approx(0.06 / 0.8, rel=0.02)
    assert values["toward17"] == pytest.approx(0.02 / 0.8, rel=0.02)
    assert values["kick_toward_pct"] == pytest.approx(7.5, rel=0.02)
    assert values["kick_away_pct"] < 0.3
    assert values["cml_kick_pct"] == pytest.approx(7.5, rel=0.02)


@pytest.mark.parametrize("slots", [(8, 21), (21, 8)])
def test_kick_takes_the_larger_of_either_pair(tmp_path, slots):
    values, _ = run(tmp_path, TAUS, dips=[(slots[0], 20.0, 0.04), (slots[1], 20.0, 0.024)])
    assert values["cml_kick_pct"] == pytest.approx(5.0, rel=0.02)


def test_kick_away_from_zero_counts_on_its_own_side(tmp_path):
    values, _ = run(tmp_path, TAUS, dips=[(17, 25.0, -0.032)])
    assert values["kick_away_pct"] == pytest.approx(4.0, rel=0.02)
    assert values["kick_toward_pct"] < 0.3
    assert values["cml_kick_pct"] == pytest.approx(4.0, rel=0.02)


def test_crossing_glitch_is_apart_from_the_kick(tmp_path):
    values, _ = run(tmp_path, TAUS, dips=[(19, 2.0, 0.048)])
    assert values["cml_crossing_pct"] == pytest.approx(6.0, rel=0.02)
    assert values["cml_kick_pct"] < 0.3


def test_flat_output_prints_no_figure(tmp_path):
    values, log = run(tmp_path, TAUS, flat=True)
    assert "failed" in log
    assert "cml_tau_ps" not in values and "cml_kick_pct" not in values


def test_missing_clock_prints_no_figure(tmp_path):
    values, log = run(tmp_path, TAUS, drop="ck_n")
    assert "cml_tau_ps" not in values and "cml_kick_pct" not in values
    assert re.search(r"error|failed", log, re.I)


@pytest.mark.parametrize("slot", [12, 21])
def test_latch_margin_takes_the_latest_idle_change(tmp_path, slot):
    values, _ = run(tmp_path, TAUS, delays={slot: 24.0})
    assert values["latch_margin_ps"] == pytest.approx(SLOT - 4.0 - 24.0 - 8.0, abs=0.2)


def test_replica_error_keeps_its_sign(tmp_path):
    values, _ = run(tmp_path, TAUS, low=0.26)
    assert values["mux_low_v"] == pytest.approx(0.26, abs=1e-4)
    assert values["replica_error_mv"] == pytest.approx(-6.0, abs=0.05)


def test_slow_bias_start_takes_longer(tmp_path):
    values, _ = run(tmp_path, TAUS, settle_tau=200.0)
    assert values["bias_settle_ps"] == pytest.approx(200.0 * math.log(100), rel=0.01)


def test_missing_start_up_prints_no_settling_time(tmp_path):
    values, log = run(tmp_path, TAUS, drop="start_main_n")
    assert "bias_settle_ps" not in values
    assert re.search(r"error|failed", log, re.I)
