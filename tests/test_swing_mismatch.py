import re
from pathlib import Path

import numpy as np
import pytest

from gialt import replica
from gialt import swing_mismatch as bench
from gialt.measure import MeasureError

CASES = Path(__file__).parent / "cases"
DRAWN = re.compile(r"\s+delvtrand=(\S+)")


def read(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def rewritten():
    cells, frontend = read("swing_mismatch_cells.sp"), read("swing_mismatch_frontend.sp")
    taps = bench.driver_taps(frontend)
    text, values = bench.mismatch_cells(cells, taps, 3)
    return cells, text, values, bench.mismatch_frontend(frontend, taps)


def blocks_of(text):
    lines = text.splitlines()
    return {name: lines[first:end] for name, (first, end) in bench.subckt_blocks(lines).items()}


def device_lines(block):
    return [line for line in block if line[:1] in "Nn"]


# netlist rewrite

def test_every_targeted_device_drawn_once(rewritten):
    _, text, values, _ = rewritten
    blocks = blocks_of(text)
    replica_cells = ["replica", "swing_reference", "swing_comparator", "swing_comparator_xchop_inv",
                     "swing_comparator_xout"]
    for name in replica_cells:
        for line in device_lines(blocks[name]):
            assert len(DRAWN.findall(line)) == 1, line
    for tap in ("xmain_tap", "xpre_tap", "xpost_tap"):
        for line in device_lines(blocks[f"drv_tap_{tap}"]):
            count = len(DRAWN.findall(line))
            assert count == (1 if line.lower().startswith("nunit_") else 0), line
    # 3 + 1 + 2 + 2 + 2 replica devices and 3 tail units in each of three taps
    assert len(values) == 10 + 9
    assert len(DRAWN.findall(text)) == len(values)


def test_value_goes_before_the_comment(rewritten):
    _, text, values, _ = rewritten
    line = next(line for line in text.splitlines() if line.startswith("Nin drain"))
    assert line.endswith("$ slice")
    assert float(DRAWN.search(line).group(1)) == pytest.approx(values["replica/Nin"], rel=1e-5)


def test_taps_get_their_own_values(rewritten):
    _, _, values, frontend = rewritten
    units = [values[f"drv_tap_{tap}/Nunit_f0"] for tap in ("xmain_tap", "xpre_tap", "xpost_tap")]
    assert len(set(units)) == 3
    assert re.search(r"^Xmain_tap .* drv_tap_xmain_tap fixed=42$", frontend, re.M)
    assert re.search(r"^Xpre_tap .* drv_tap_xpre_tap fixed=0$", frontend, re.M)
    assert re.search(r"^Xpost_tap .* drv_tap_xpost_tap fixed=0$", frontend, re.M)


def test_shared_cells_are_copied_per_instance(rewritten):
    _, text, values, _ = rewritten
    blocks = blocks_of(text)
    assert any("swing_comparator_xchop_inv" in line for line in blocks["swing_comparator"])
    assert any("swing_comparator_xout" in line for line in blocks["swing_comparator"])
    assert values["swing_comparator_xchop_inv/Nn"] != values["swing_comparator_xout/Nn"]
    # the replica keeps its own reference and comparator by name, so a comparator-only deck sees the same draw
    assert any(line.split()[-1] == "swing_comparator" for line in blocks["replica"] if line.startswith("X"))


def test_nothing_else_changes(rewritten):
    original, text, _, _ = rewritten
    before, after = blocks_of(original), blocks_of(text)
    for name in ("tail_dac", "drv_tap_switch", "drv_tap", "replica_inv"):
        assert after[name] == before[name]
    for name in ("replica", "swing_reference", "swing_comparator"):
        assert len(after[name]) == len(before[name])
        for old, new in zip(before[name], after[name]):
            new = DRAWN.sub("", new)
            new = re.sub(r"swing_comparator_x\w+", "replica_inv", new) if new.startswith("X") else new
            assert new == old
    copy = after["drv_tap_xpre_tap"]
    assert [DRAWN.sub("", line) for line in copy[1:]] == before["drv_tap"][1:]
    assert copy[0] == before["drv_tap"][0].replace(".subckt drv_tap ", ".subckt drv_tap_xpre_tap ")


def test_front_end_changes_only_the_taps(rewritten):
    _, _, _, frontend = rewritten
    original = read("swing_mismatch_frontend.sp").splitlines()
    changed = [(old, new) for old, new in zip(original, frontend.splitlines()) if old != new]
    assert len(frontend.splitlines()) == len(original)
    assert [old.split()[0] for old, _ in changed] == ["Xmain_tap", "Xpre_tap", "Xpost_tap"]


def test_seed_fixes_the_draw():
    cells, frontend = read("swing_mismatch_cells.sp"), read("swing_mismatch_frontend.sp")
    taps = bench.driver_taps(frontend)
    first = bench.mismatch_cells(cells, taps, 5)
    assert bench.mismatch_cells(cells, taps, 5) == first
    assert bench.mismatch_cells(cells, taps, 6)[1] != first[1]
    expected = np.random.default_rng(5).normal(0.0, 0.015, len(first[1]))
    assert list(first[1].values()) == pytest.approx(list(expected))


@pytest.mark.parametrize("cell", ["swing_reference", "swing_comparator", "drv_tap", "replica_inv"])
def test_missing_subckt_raises(cell):
    cells = read("swing_mismatch_cells.sp")
    lines = cells.splitlines()
    first, end = bench.subckt_blocks(lines)[cell]
    cut = "\n".join(lines[:first] + lines[end:])
    with pytest.raises(bench.NetlistError):
        bench.mismatch_cells(cut, {"Xmain_tap": "drv_tap"}, 1)


def test_drawn_device_twice_raises():
    cells = read("swing_mismatch_cells.sp").replace("Nsink ref iref vss vss nmos_lvt nfin=16 l=20n",
                                                   "Nsink ref iref vss vss nmos_lvt nfin=16 l=20n delvtrand=0.01")
    with pytest.raises(bench.NetlistError):
        bench.mismatch_cells(cells, {"Xmain_tap": "drv_tap"}, 1)


def test_unterminated_subckt_raises():
    cells = read("swing_mismatch_cells.sp").replace(".ends\n\n.subckt replica ", "\n.subckt replica ", 1)
    with pytest.raises(bench.NetlistError):
        bench.subckt_blocks(cells.splitlines())


def test_front_end_without_taps_raises():
    frontend = re.sub(r"(?m)^Xp\w+_tap .*\n", "", read("swing_mismatch_frontend.sp"))
    frontend = frontend.replace("drv_tap fixed=42", "tail_dac")
    with pytest.raises(bench.NetlistError):
        bench.driver_taps(frontend)
    with pytest.raises(bench.NetlistError):
        bench.mismatch_frontend(read("swing_mismatch_frontend.sp"), {"Xmain_tap": "drv_tap", "Xside_tap": "drv_tap"})
    with pytest.raises(bench.NetlistError):
        bench.mismatch_frontend(read("swing_mismatch_cells.sp"), {"Xmain_tap": "drv_tap"})


# replica curve

def test_scaled_curve_known_answer():
    nominal = 240 + 1.5 * np.arange(64)
    codes = bench.SAMPLED_CODES
    assert bench.scaled_curve(nominal, 1.1 * nominal[list(codes)]) == pytest.approx(1.1 * nominal)
    # a ratio rising from 0.9 at code 0 to 1.2 at code 63 is followed between the samples
    ratio = 0.9 + 0.3 * np.arange(64) / 63
    assert bench.scaled_curve(nominal, (ratio * nominal)[list(codes)]) == pytest.approx(ratio * nominal)


@pytest.mark.parametrize("nominal, sampled", [(np.ones(63), np.ones(8)), (np.ones(64), np.ones(7)),
                                              (np.ones(64), -np.ones(8))])
def test_scaled_curve_rejects_bad_input(nominal, sampled):
    with pytest.raises(MeasureError):
        bench.scaled_curve(nominal, sampled)


def sweep_report(codes, swing=lambda code: 0.25 + 0.001 * code):
    # supply 0.7 V with ref at 0.404 V gives a target of 296 mV; the off drain is left at 0.69 V
    return "".join(f"row {code} {0.005 + 1e-5 * code:.6e} 4.040000e-01 {0.404 - swing(code) + 0.296:.6e} 6.900000e-01\n"
                   for code in codes)


def test_rows_in_units():
    codes = np.array(bench.SAMPLED_CODES)
    assert bench.SAMPLED_CODES == (0, 9, 18, 27, 36, 45, 54, 63)
    rows = replica.parse_sweep("Note: op\n" + sweep_report(codes), 0.7, codes)
    assert rows["swing_mv"][1] == pytest.approx(259.0)
    assert rows["current_ma"][-1] == pytest.approx(5.63)
    assert rows["target_mv"] == pytest.approx(296.0)


@pytest.mark.parametrize("report", [
    "",
    sweep_report(bench.SAMPLED_CODES[:-1]),
    sweep_report(reversed(bench.SAMPLED_CODES)),
    sweep_report(bench.SAMPLED_CODES).replace("row 27 ", "row 27 nan "),
    sweep_report(bench.SAMPLED_CODES).replace("6.900000e-01\nrow 9", "6.9e-01x\nrow 9"),
])
def test_rows_reject_garbled_report(report):
    with pytest.raises(MeasureError):
        replica.parse_sweep(report, 0.7, bench.SAMPLED_CODES)


# comparator

def test_expected_decisions_follow_the_chop():
    overdrive = np.array([-3.0, -1.0, 1.0, 3.0])
    assert list(bench.expected(overdrive, 0.0, 0)) == [0, 0, 1, 1]
    assert list(bench.expected(overdrive, 0.0, 1)) == [1, 1, 0, 0]
    assert list(bench.expected(overdrive, 2.0, 0)) == [0, 0, 0, 1]


def ideal_run(plan, trip, chop, latency=90e-12):
    levels, overdrive, search, above = [], [], 0.0, False
    for fixed, move in zip(plan["fixed_mv"], plan["move_mv"]):
        if move:
            search += -move if above else move
        overdrive.append(fixed + search)
        above = overdrive[-1] > trip
        levels.append(int(above) if chop == 0 else int(not above))
    return np.array(levels), np.array(overdrive), np.full(np.count_nonzero(np.diff(levels)) + 1, latency)


@pytest.mark.parametrize("chop", [0, 1])
@pytest.mark.parametrize("trip, found", [(13.4, 13.375), (-33.51, -33.625), (0.01, 0.125), (63.6, 63.625)])
def test_comparator_trip_on_the_grid(monkeypatch, trip, found, chop):
    seen = {}

    def search_run(header, netlist, folder, target_v, supply, chop, plan, name, stepped_op=False, high_v=None):
        seen.update(name=name, stepped_op=stepped_op, strobes=plan["fixed_mv"].size)
        return ideal_run(plan, trip, chop)

    monkeypatch.setattr(bench.replica, "search_run", search_run)
    assert bench.comparator_trip("h", "c", "folder", 0.4, 0.665, chop) == pytest.approx((found, 90e-12))
    assert seen == {"name": f"search_chop{chop}", "stepped_op": True, "strobes": 11}


def test_comparator_trip_checks_the_latency_decisions(monkeypatch):
    def search_run(header, netlist, folder, target_v, supply, chop, plan, name, stepped_op=False, high_v=None):
        levels, overdrive, latency = ideal_run(plan, 5.0, chop)
        levels[-2] ^= 1
        return levels, overdrive, latency

    monkeypatch.setattr(bench.replica, "search_run", search_run)
    with pytest.raises(MeasureError):
        bench.comparator_trip("h", "c", "folder", 0.4, 0.665, 0)


def test_search_reaches_past_the_offset_spread():
    plan = bench.replica.search_plan((), bench.SEARCH_GRID_MV, bench.SEARCH_MOVES, bench.LATENCY_OVERDRIVES_MV)
    reach = plan["move_mv"][plan["search"]].sum()
    assert reach >= 60 and bench.SEARCH_GRID_MV <= 0.25
    # the smallest latency overdrives lie beyond the last search step
    assert min(abs(value) for value in bench.LATENCY_OVERDRIVES_MV) > 2 * bench.SEARCH_GRID_MV
    levels, overdrive, _ = ideal_run(plan, 70.0, 0)
    with pytest.raises(MeasureError):
        bench.replica.search_trip(plan, overdrive, levels, 0)


def test_seed_swing_offset_sign_and_shift():
    nominal = {"swing_mv": list(240 + 1.5 * np.arange(64)), "current_ma": list(5.5 + 0.04 * np.arange(64)),
               "tau_ns": 0.33}
    sampled = {"swing_mv": [nominal["swing_mv"][code] for code in bench.SAMPLED_CODES],
               "current_ma": [nominal["current_ma"][code] for code in bench.SAMPLED_CODES], "target_mv": 290.0}
    # chop 0 trips at swing - target = 15 mV, so its offset is -15 mV; chop 1 at -13 mV puts the
    # offset at -14 mV and moves the target up by 1 mV
    measured = {"sampled": sampled, "trips_mv": [15.0, -13.0], "latency_ns": 0.1}
    swing, inside = bench.seed_swing(measured, nominal)
    assert swing["comparator"]["offset_mv"] == pytest.approx(-14.0)
    assert swing["target_mv"] == pytest.approx(291.0)
    assert inside
    assert swing["aim_current_ma"] == pytest.approx(5.5 + 0.04 * (51 / 1.5))


def test_seed_swing_target_beyond_curve():
    nominal = {"swing_mv": list(240 + 1.5 * np.arange(64)), "current_ma": list(5.5 + 0.04 * np.arange(64)),
               "tau_ns": 0.33}
    sampled = {"swing_mv": [nominal["swing_mv"][code] for code in bench.SAMPLED_CODES],
               "current_ma": [nominal["current_ma"][code] for code in bench.SAMPLED_CODES], "target_mv": 400.0}
    swing, inside = bench.seed_swing({"sampled": sampled, "trips_mv": [0.0, 0.0], "latency_ns": 0.1}, nominal)
    assert not inside
    assert swing["aim_current_ma"] == pytest.approx(5.5 + 0.04 * 63)


# worst seed

def record(seed, swing, code=27, flags=0):
    return {"seed": seed, "launch_swing_vppd": swing, "tail_code": code, "done": 1, "offset_mv": float(seed),
            "flags": {"swing_range": flags, "swing_timeout": 0},
            "replica_error_pct": 1.0, "loop_error_pct": -0.5, "driver_error_pct": 2.0}


def test_error_split_known_answer():
    codes = np.arange(64)
    nominal = {"swing_mv": list(240 + 2.0 * codes), "current_ma": list(5.0 + 0.05 * codes), "target_mv": 290.0}
    # nominal aim at code 25 (6.25 mA); the seed's target sits at code 29 (6.45 mA), the loop wrote 28
    # (6.4 mA), and the seed's own tail units carry 6.08 mA there
    seed_current = np.array(nominal["current_ma"]) * 0.95
    split = bench.error_split({"code_at_target": 29.0, "tail_code": 28}, nominal, seed_current)
    assert split["nominal_code_at_target"] == pytest.approx(25.0)
    assert split["replica_error_pct"] == pytest.approx((6.45 / 6.25 - 1) * 100)
    assert split["loop_error_pct"] == pytest.approx((6.4 / 6.45 - 1) * 100)
    assert split["driver_error_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_both_orders(order):
    records = [record(1, 0.345), record(2, 0.331), record(3, 0.352)][::order]
    assert bench.worst_seed(records)["seed"] == 2
    figures, flagged = bench.summary(records, {"launch_swing_vppd": 0.34})
    assert figures["launch_swing_min_vppd"] == pytest.approx(0.331)
    assert figures["launch_swing_mean_vppd"] == pytest.approx(0.342666667)
    assert figures["swing_flags"] == 0 and flagged == []


def test_flagged_seeds_counted():
    records = [record(1, 0.345), record(2, 0.331, code=63, flags=1), record(3, 0.352)]
    figures, flagged = bench.summary(records, {"launch_swing_vppd": 0.34})
    assert figures["swing_flags"] == 1 and flagged == [2]
    assert figures["tail_code_max"] == 63
    assert figures["launch_swing_min_unflagged_vppd"] == pytest.approx(0.345)
    figures, flagged = bench.summary([record(2, 0.331, flags=1), record(4, 0.36, flags=1)],
                                     {"launch_swing_vppd": 0.34})
    assert "launch_swing_min_unflagged_vppd" not in figures and flagged == [2, 4]
    with pytest.raises(MeasureError):
        bench.summary([record(1, 0.345)], {"launch_swing_vppd": 0.34})


@pytest.mark.parametrize("records", [[], [record(1, 0.34), record(2, float("nan"))], [record(1, None)]])
def test_worst_seed_rejects_garbled_records(records):
    with pytest.raises(MeasureError):
        bench.worst_seed(records)


def test_replica_cell_placed_twice_raises():
    cells = read("swing_mismatch_cells.sp").replace(
        "Xcompare ref drain chop strobe swing_cmp vdd vss swing_comparator",
        "Xcompare ref drain chop strobe swing_cmp vdd vss swing_comparator\n"
        "Xcompare_2 ref drain chop strobe other vdd vss swing_comparator")
    with pytest.raises(bench.NetlistError):
        bench.mismatch_cells(cells, {"Xmain_tap": "drv_tap"}, 1)


def test_seeds_run_one_after_another(tmp_path, monkeypatch):
    (tmp_path / "cells.sp").write_text("")
    calls = []
    monkeypatch.setattr(bench.driver, "corner_environment", lambda: {
        "corner": "ss", "header": tmp_path / "header.sp", "netlist": tmp_path / "cells.sp", "folder": tmp_path / "run"})
    monkeypatch.setattr(bench.replica, "supply_of", lambda header: 0.665)
    monkeypatch.setattr(bench, "run_nominal", lambda *args: calls.append("nominal") or {"launch_swing_vppd": 0.35})
    monkeypatch.setattr(bench, "measure_seed", lambda seed, *args: calls.append(f"measure {seed}") or {"seed": seed})
    monkeypatch.setattr(bench, "finish_seed", lambda measured, *args: calls.append(f"finish {measured['seed']}")
                        or record(measured["seed"], 0.34 + 0.001 * measured["seed"]))
    bench.main(["--seeds", "3"])
    assert calls == ["nominal", "measure 1", "finish 1", "measure 2", "finish 2", "measure 3", "finish 3"]
    with pytest.raises(SystemExit):
        bench.main(["--workers", "3"])


def test_side_taps_on_their_own_cell():
    side = "\n".join([".subckt drv_tap_side in_p in_n out_p out_n s0 ibias vdd vss",
                      "Xswitch0 gate0 s0 ibias vdd vss drv_tap_switch",
                      "Nseg0_p out_n in_p tail0 vss nmos_slvt nfin=6 l=20n",
                      "Nunit_s0_0 tail0 gate0 vss vss nmos_lvt nfin=24 l=20n $ side unit", ".ends", ""])
    cells = read("swing_mismatch_cells.sp") + "\n" + side
    frontend = re.sub(r"drv_tap fixed=0", "drv_tap_side", read("swing_mismatch_frontend.sp"))
    taps = bench.driver_taps(frontend)
    assert taps == {"Xmain_tap": "drv_tap", "Xpre_tap": "drv_tap_side", "Xpost_tap": "drv_tap_side"}
    text, values = bench.mismatch_cells(cells, taps, 3)
    blocks = blocks_of(text)
    for tap in ("xpre_tap", "xpost_tap"):
        body = blocks[f"drv_tap_{tap}"]
        assert body[0].startswith(f".subckt drv_tap_{tap} in_p in_n out_p out_n s0 ibias")
        assert [line.split()[0] for line in body if DRAWN.search(line)] == ["Nunit_s0_0"]
    # the replica's and the main tap's draws keep their places in the sequence
    assert len(values) == 10 + 3 + 1 + 1
    full = bench.mismatch_cells(read("swing_mismatch_cells.sp"), bench.driver_taps(read("swing_mismatch_frontend.sp")), 3)[1]
    assert [values[path] for path in list(values)[:13]] == [full[path] for path in list(full)[:13]]
    rewritten = bench.mismatch_frontend(frontend, taps)
    assert re.search(r"^Xpre_tap .* drv_tap_xpre_tap$", rewritten, re.M)
    assert re.search(r"^Xmain_tap .* drv_tap_xmain_tap fixed=42$", rewritten, re.M)
