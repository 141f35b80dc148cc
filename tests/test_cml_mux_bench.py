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
PAD_LEVEL = 0.18
HIGH_SLOTS = {9, 10, 11, 12, 18, 19, 20, 21}
KICK_SLOTS = (8, 9, 12, 13, 17, 18, 21, 22)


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


def output(t, taus, bumps=(), level=LEVEL):
    """Differential output of the bench's bit pattern, with exponential edges one ps after each
    launching crossing and raised-cosine bumps (slot, offset from its crossing, volts toward the other
    level of the slot's own bit)."""
    value = -level
    for slot, name, sign in ((9, "rise_d1", 1), (13, "fall_d1", -1), (18, "rise_d0", 1), (22, "fall_d0", -1)):
        start = crossing(slot) + 1.0
        if t > start:
            value += sign * 2 * level * (1 - math.exp(-(t - start) / taus[name]))
    for slot, offset, height in bumps:
        toward = -1 if slot in HIGH_SLOTS else 1
        value += toward * bump(t, crossing(slot) + offset, 16.0, height)
    return value


def staircase(t, size):
    """An offset of size, alternating in sign from slot to slot, that steps over the last 7 to 1 ps of each slot."""
    slot = math.floor((t - FIRST_CROSSING) / SLOT)
    weight = min(max((7.0 - (crossing(slot + 1) - t)) / 6.0, 0.0), 1.0)
    return size * (-1) ** slot * (1 - 2 * weight)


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


def rails(node, differential, common):
    """The two rails of a differential waveform about its common level."""
    return {f"{node}_p": [common + v / 2 for v in differential], f"{node}_n": [common - v / 2 for v in differential]}


def run(tmp_path, taus, dips=(), flat=False, drop=None, delays=None, low=0.27, settle_tau=100.0, shared=(),
        held_dips=(), launch_dips=(), offsets=(0.0, 0.0), pad_dips=()):
    """dips are in the main output alone, shared ones in the references too, and held_dips and launch_dips
    in one reference alone. offsets size a staircase added to the held and the launch reference, at the mux
    and at the pads."""
    times = [STEP * i for i in range(int(STOP / STEP) + 1)]

    def differential(bumps, level=LEVEL, offset=0.0):
        return [0.0 if flat else output(t, taus, bumps, level) + staircase(t, offset) for t in times]

    vq = differential([*dips, *shared])
    held = differential([*held_dips, *shared], offset=offsets[0])
    launch = differential([*launch_dips, *shared], offset=offsets[1])
    pad = differential(pad_dips, PAD_LEVEL)
    pad_held = differential((), PAD_LEVEL, offsets[0])
    pad_launch = differential((), PAD_LEVEL, offsets[1])
    sources = {
        "ck_p": [clock(t, 0) for t in times],
        "ck_n": [clock(t, 1) for t in times],
        **rails("q", vq, 0.45),
        **rails("ref_held_q", held, 0.45),
        **rails("ref_launch_q", launch, 0.45),
        **rails("pad", pad, 0.5),
        **rails("ref_held_pad", pad_held, 0.5),
        **rails("ref_launch_pad", pad_launch, 0.5),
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
    values, _ = run(tmp_path, TAUS, dips=[(12, 25.0, 0.06), (17, 30.0, 0.02), (13, 8.0, 0.03)])
    assert values["toward12"] == pytest.approx(0.06 / 0.8, rel=0.02)
    assert values["toward17"] == pytest.approx(0.02 / 0.8, rel=0.02)
    assert values["toward13"] == pytest.approx(0.03 / 0.8, rel=0.02)
    assert values["kick_toward_pct"] == pytest.approx(7.5, rel=0.02)
    assert values["kick_held_pct"] == pytest.approx(7.5, rel=0.02)
    assert values["kick_launch_pct"] == pytest.approx(3.75, rel=0.02)
    assert values["kick_away_pct"] < 0.3
    assert values["cml_kick_pct"] == pytest.approx(7.5, rel=0.02)


@pytest.mark.parametrize("slot", [9, 13, 18, 22])
def test_kick_early_in_a_launch_slot(tmp_path, slot):
    values, _ = run(tmp_path, TAUS, dips=[(slot, 8.0, 0.032)])
    assert values[f"toward{slot}"] == pytest.approx(0.04, rel=0.02)
    assert values["kick_launch_pct"] == pytest.approx(4.0, rel=0.02)
    assert values["kick_held_pct"] < 0.3
    assert values["kick_away_pct"] < 0.3
    assert values["cml_kick_pct"] == pytest.approx(4.0, rel=0.02)


@pytest.mark.parametrize("slots", [(8, 21), (21, 8), (13, 18), (18, 13), (12, 22), (22, 12), (9, 17), (17, 9)])
def test_kick_takes_the_larger_of_either_slot(tmp_path, slots):
    values, _ = run(tmp_path, TAUS, dips=[(slots[0], 20.0, 0.04), (slots[1], 20.0, 0.024)])
    assert values["cml_kick_pct"] == pytest.approx(5.0, rel=0.02)
    assert values[f"toward{slots[0]}"] == pytest.approx(0.05, rel=0.02)
    assert values[f"toward{slots[1]}"] == pytest.approx(0.03, rel=0.02)


@pytest.mark.parametrize("slots", [(8, 22), (22, 8)])
def test_held_and_launch_kicks_stay_apart(tmp_path, slots):
    values, _ = run(tmp_path, TAUS, dips=[(slots[0], 20.0, 0.04), (slots[1], 8.0, 0.024)])
    larger, smaller = ("kick_held_pct", "kick_launch_pct") if slots[0] == 8 else ("kick_launch_pct", "kick_held_pct")
    assert values[larger] == pytest.approx(5.0, rel=0.02)
    assert values[smaller] == pytest.approx(3.0, rel=0.02)
    assert values["cml_kick_pct"] == pytest.approx(5.0, rel=0.02)


@pytest.mark.parametrize("slot", [17, 18])
def test_kick_away_from_the_other_level_counts_on_its_own_side(tmp_path, slot):
    values, _ = run(tmp_path, TAUS, dips=[(slot, 25.0, -0.032)])
    assert values[f"away{slot}"] == pytest.approx(0.04, rel=0.02)
    assert values["kick_away_pct"] == pytest.approx(4.0, rel=0.02)
    assert values["kick_toward_pct"] < 0.3
    assert values["cml_kick_pct"] == pytest.approx(4.0, rel=0.02)


def test_offset_present_at_the_crossing_is_not_a_kick(tmp_path):
    values, _ = run(tmp_path, TAUS, offsets=(0.018, -0.024))
    for slot in KICK_SLOTS:
        assert values[f"toward{slot}"] == pytest.approx(0.0, abs=0.003)
        assert values[f"away{slot}"] == pytest.approx(0.0, abs=0.003)
        assert values[f"pad{slot}"] == pytest.approx(0.0, abs=0.003)
    assert values["cml_kick_pct"] < 0.3
    assert values["pad_kick_pct"] < 0.3
    values, _ = run(tmp_path, TAUS, dips=[(21, 30.0, 0.04)], pad_dips=[(13, 30.0, 0.009)], offsets=(0.018, -0.024))
    assert values["cml_kick_pct"] == pytest.approx(5.0, rel=0.02)
    assert values["pad_kick_pct"] == pytest.approx(2.5, rel=0.02)


def test_each_slot_is_compared_with_its_own_reference(tmp_path):
    values, _ = run(tmp_path, TAUS, held_dips=[(9, 20.0, 0.04), (18, 8.0, 0.04)],
                    launch_dips=[(12, 20.0, 0.04), (17, 20.0, 0.04)])
    assert values["cml_kick_pct"] < 0.3
    values, _ = run(tmp_path, TAUS, held_dips=[(12, 20.0, 0.024)], launch_dips=[(18, 8.0, 0.04)])
    assert values["toward12"] == pytest.approx(0.0, abs=0.003)
    assert values["away12"] == pytest.approx(0.03, rel=0.02)
    assert values["away18"] == pytest.approx(0.05, rel=0.02)
    assert values["kick_away_pct"] == pytest.approx(5.0, rel=0.02)


def test_crossing_glitch_is_apart_from_the_kick(tmp_path):
    values, _ = run(tmp_path, TAUS, dips=[(19, 2.0, 0.048)])
    assert values["cml_crossing_pct"] == pytest.approx(6.0, rel=0.02)
    assert values["cml_kick_pct"] < 0.3


def test_bump_in_the_references_too_is_no_kick(tmp_path):
    values, _ = run(tmp_path, TAUS, shared=[(8, 8.0, 0.06), (13, 8.0, 0.06), (21, 30.0, -0.06)])
    assert values["cml_kick_pct"] < 0.3


@pytest.mark.parametrize("reference", ["ref_held_q_n", "ref_launch_q_p"])
def test_missing_reference_prints_no_kick(tmp_path, reference):
    values, log = run(tmp_path, TAUS, dips=[(12, 25.0, 0.06)], drop=reference)
    assert "cml_kick_pct" not in values
    assert re.search(r"error|failed", log, re.I)
    assert values["cml_tau_ps"] == pytest.approx(8.0, rel=0.02)


@pytest.mark.parametrize("slots", [(21, 13), (13, 21)])
def test_pad_kick_takes_the_larger_in_either_order(tmp_path, slots):
    values, _ = run(tmp_path, TAUS, pad_dips=[(slots[0], 30.0, 0.009), (slots[1], 8.0, 0.0054)])
    assert values["pad_swing_d1"] == pytest.approx(2 * PAD_LEVEL, rel=0.01)
    assert values["pad_kick_pct"] == pytest.approx(2.5, rel=0.02)
    assert values["cml_kick_pct"] < 0.3


def test_pad_kick_counts_either_sign(tmp_path):
    values, _ = run(tmp_path, TAUS, pad_dips=[(9, 8.0, -0.009)])
    assert values["pad_kick_pct"] == pytest.approx(2.5, rel=0.02)
    values, _ = run(tmp_path, TAUS)
    assert values["pad_kick_pct"] < 0.3


def test_missing_pad_reference_prints_no_pad_kick(tmp_path):
    values, log = run(tmp_path, TAUS, drop="ref_launch_pad_p")
    assert "pad_kick_pct" not in values
    assert re.search(r"error|failed", log, re.I)
    assert "cml_kick_pct" in values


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
