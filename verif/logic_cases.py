import json
import os
import random
import re
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from gialt.prbs import prbs7, prbs31
from model.plant import DCC_CODES, plant_params, read_plant_file
from gialt import lane_pins
from verif.harness import FLAG_BITS, PRESETS, RESET_SETTINGS, Lane, bring_up

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
ORDER = ROOT / "doc/serialiser_order.rst"

TAP_LIMIT = 22
UNITS = 64
DUTY_ERROR_LIMIT_PS = 2.0
SETTLED_SPREAD = 2
WANDER_SPREAD = 4


def plant(corner, input_duty=0.5):
    return plant_params(read_plant_file(CASES / f"plant_{corner}.json"), input_duty)


def record(case, **figures):
    folder = Path(os.environ["GIALT_FIGURES"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{case}.json").write_text(json.dumps(figures, indent=1) + "\n")


def raised(flags):
    return sorted(name for name, value in flags.items() if value)


def chop_segments(trace, loop):
    """The strobed codes of each chop state of a loop, in order."""
    segments = []
    for entry in trace:
        if entry["loop"] != loop:
            continue
        if not segments or segments[-1][0] != entry["chop"]:
            segments.append((entry["chop"], []))
        segments[-1][1].append(entry["code"])
    return segments


def dither_spreads(trace, loop, dither):
    """Largest minus smallest code over the dither comparisons that close each chop state."""
    segments = chop_segments(trace, loop)
    if [chop for chop, _ in segments] != [0, 1]:
        raise AssertionError(f"the {loop} loop did not run one straight and one swapped search: {segments}")
    return [max(codes[-dither:]) - min(codes[-dither:]) for _, codes in segments]


def nearest_code(curve, target):
    return min(range(len(curve)), key=lambda code: abs(curve[code] - target))


async def trained_duty(dut, case, input_duty):
    params = plant("tt", input_duty)
    lane, result = await bring_up(dut, params)
    error = params["duty"]["error_ps"][result["dcc_code"]]
    record(case, input_duty=input_duty, dcc_code=result["dcc_code"], duty_error_ps=error, flags=raised(result["flags"]))
    assert result["duty_done"] == 1, f"duty step not done, flags {raised(result['flags'])}"
    assert not result["flags"]["dcc_timeout"] and not result["flags"]["dcc_range"], raised(result["flags"])
    assert abs(error) <= DUTY_ERROR_LIMIT_PS, f"duty error {error:.2f} ps at code {result['dcc_code']}"


@cocotb.test()
async def duty_trained_from_45_percent(dut):
    await trained_duty(dut, "duty_trained_from_45_percent", 0.45)


@cocotb.test()
async def duty_trained_from_55_percent(dut):
    await trained_duty(dut, "duty_trained_from_55_percent", 0.55)


@cocotb.test()
async def trained_at_each_corner(dut):
    runs = {}
    for corner in ("tt", "ss", "ff"):
        params = plant(corner)
        lane, result = await bring_up(dut, params)
        swing = params["swing"]
        runs[corner] = {"dcc_code": result["dcc_code"], "duty_error_ps": params["duty"]["error_ps"][result["dcc_code"]],
                        "tail_code": result["tail_code"], "aim_code": nearest_code(swing["swing_mv"], swing["target_mv"]),
                        "flags": raised(result["flags"])}
    record("trained_at_each_corner", runs=runs)
    for corner, run in runs.items():
        assert not run["flags"], f"{corner}: flags {run['flags']}"
        assert abs(run["duty_error_ps"]) <= DUTY_ERROR_LIMIT_PS, f"{corner}: duty error {run['duty_error_ps']:.2f} ps"
        assert abs(run["tail_code"] - run["aim_code"]) <= 1, f"{corner}: tail_code {run['tail_code']} against {run['aim_code']}"


@cocotb.test()
async def unreachable_duty_flagged(dut):
    params = plant("tt", 0.35)
    reach = params["duty"]["error_ps"]
    assert reach[-1] < 0, "the 35% curve must stay short of zero error at code 127 for this case"

    lane, result = await bring_up(dut, params)
    flags = result["flags"]
    flagged = int(flags["dcc_timeout"] == 1 and flags["dcc_range"] == 1 and result["duty_done"] == 0)
    record("unreachable_duty_flagged", unreachable_duty_flagged=flagged, dcc_code=result["dcc_code"],
           flags=raised(flags))
    assert flagged, f"a 35% input ended with flags {raised(flags)} and duty_done {result['duty_done']}"
    assert result["done"] == 1, "the sequencer must go on to the data step after a flagged time-out"


@cocotb.test()
async def detector_offset_end_code_flagged(dut):
    # the offset puts the swapped state's balance 2 ps beyond the curve's top, while the
    # straight state's balance, as far below zero, stays within a 45% input's longer reach
    params = plant("tt", 0.45)
    errors = params["duty"]["error_ps"]
    detector = params["duty"]["detector"]
    beyond_ps = max(errors) + 2.0
    assert min(errors) < -beyond_ps, f"the 45% curve reaches only {min(errors):.1f} ps, too little for this case"
    detector["offset_mv"] = beyond_ps * detector["gain_mv_per_ps"]

    lane, result = await bring_up(dut, params)
    segments = chop_segments(result["trace"], "duty")
    last = {chop: codes[-1] for chop, codes in segments}
    record("detector_offset_end_code_flagged", offset_mv=detector["offset_mv"], last_codes=last,
           flags=raised(result["flags"]))
    assert result["flags"]["dcc_range"] == 1 and result["flags"]["dcc_timeout"] == 1, raised(result["flags"])
    assert last.get(1) == DCC_CODES - 1, f"the swapped state ended at {last.get(1)}, not the end code"
    assert 0 < last.get(0, 0) < DCC_CODES - 1, f"the straight state ended at {last.get(0)}"


async def dither_run(dut, case, tau_ns, latency_ns, dcc_wait):
    params = plant("ss", 0.5)
    params["duty"]["detector"].update(tau_ns=tau_ns, latency_ns=latency_ns)
    settings = {"dcc_wait": dcc_wait}
    lane, result = await bring_up(dut, params, settings=settings)
    spreads = dither_spreads(result["trace"], "duty", 8)
    error = params["duty"]["error_ps"][result["dcc_code"]]
    record(case, tau_ns=tau_ns, latency_ns=latency_ns, dcc_wait=dcc_wait, dither_spread_codes=spreads,
           dcc_code=result["dcc_code"], duty_error_ps=error, flags=raised(result["flags"]),
           codes=[codes for chop, codes in chop_segments(result["trace"], "duty")])
    return spreads, error, result


@cocotb.test()
async def detector_lag_settles_with_default_wait(dut):
    detector = plant("ss")["duty"]["detector"]
    spreads, error, result = await dither_run(dut, "detector_lag_settles_with_default_wait",
                                              detector["tau_ns"], detector["latency_ns"], 64)
    assert max(spreads) <= SETTLED_SPREAD, f"dither codes spread over {spreads} codes"
    assert abs(error) <= DUTY_ERROR_LIMIT_PS, f"duty error {error:.2f} ps"


@cocotb.test()
async def detector_lag_wanders_with_short_wait(dut):
    detector = plant("ss")["duty"]["detector"]
    spreads, error, result = await dither_run(dut, "detector_lag_wanders_with_short_wait",
                                              detector["tau_ns"], detector["latency_ns"], 1)
    assert max(spreads) >= WANDER_SPREAD, f"dither codes spread over only {spreads} codes with a one-cycle wait"


@cocotb.test()
async def instant_detector_hides_limit_cycle(dut):
    spreads, error, result = await dither_run(dut, "instant_detector_hides_limit_cycle", 0.0, 0.0, 1)
    assert max(spreads) <= SETTLED_SPREAD, f"an instant detector spread over {spreads} codes"


SWING_AIMS = (8, 16, 48, 56)
MISSED_CODES = 3

# ibias time constant of the first tail_dac at ss (1 pF on a 10-fin diode); the present one settles
# in about a sixth of that, so the hazard of a short wait is shown on the lag that it was found with
FIRST_TAIL_DAC_TAU_NS = 2.0


def swing_aims():
    """The ss plant as measured, then with its target moved so that the current aims elsewhere in tail_dac's range."""
    yield plant("ss")
    for aim in SWING_AIMS:
        params = plant("ss")
        params["swing"]["target_mv"] = params["swing"]["swing_mv"][aim]
        yield params


async def swing_runs(dut, case, swing_wait, tau_ns=None):
    runs = []
    for params in swing_aims():
        swing = params["swing"]
        if tau_ns is not None:
            swing["tau_ns"] = tau_ns
        aim = nearest_code(swing["swing_mv"], swing["target_mv"])
        lane, result = await bring_up(dut, params, settings={"swing_wait": swing_wait})
        runs.append({"aim_code": aim, "tail_code": result["tail_code"], "swing_done": result["swing_done"],
                     "flags": raised(result["flags"]), "dither_spread_codes": dither_spreads(result["trace"], "swing", 8),
                     "codes": [codes for chop, codes in chop_segments(result["trace"], "swing")]})
    record(case, tau_ns=tau_ns if tau_ns is not None else plant("ss")["swing"]["tau_ns"], swing_wait=swing_wait,
           runs=runs)
    return runs


@cocotb.test()
async def swing_trained_at_ss(dut):
    runs = await swing_runs(dut, "swing_trained_at_ss", 32)
    for run in runs:
        assert run["swing_done"] == 1, f"swing step not done at aim {run['aim_code']}, flags {run['flags']}"
        assert abs(run["tail_code"] - run["aim_code"]) <= 1, f"tail_code {run['tail_code']} against {run['aim_code']}"
        assert max(run["dither_spread_codes"]) <= SETTLED_SPREAD, f"dither codes wander at aim {run['aim_code']}"


@cocotb.test()
async def swing_short_wait_misses(dut):
    runs = await swing_runs(dut, "swing_short_wait_misses", 1, FIRST_TAIL_DAC_TAU_NS)
    worst = max(abs(run["tail_code"] - run["aim_code"]) for run in runs)
    spread = max(max(run["dither_spread_codes"]) for run in runs)
    flagged = any("swing_range" in run["flags"] for run in runs)
    assert flagged or worst >= MISSED_CODES, f"a one-cycle wait missed by at most {worst} codes"
    assert spread >= WANDER_SPREAD, f"with a one-cycle wait the dither codes spread over only {spread} codes"


async def tap_state(lane, label):
    registers = {tap: await lane.read_register(tap) for tap in lane_pins.TAPS}
    buses = {name: int(getattr(lane.dut, name).value) for name in lane_pins.BUSES}
    return label, registers, buses


async def taps(lane):
    """Tap units as the registers read them, held to the units that the buses place at the lane's pins."""
    _, values, ports = await tap_state(lane, "")
    assert values["main"] == UNITS - values["pre"] - values["post"], f"main is not 64 - pre - post: {values}"
    assert values["pre"] + values["post"] <= TAP_LIMIT, values
    placed = lane_pins.tied_units(lane_pins.read(), ports)
    assert placed == values, f"the buses {ports} place {placed} at the lane, the registers read {values}"
    return values


async def illegal_flag(lane):
    flag = await lane.read_register("flags") >> FLAG_BITS["illegal_write"] & 1
    await lane.write("flags", 1 << FLAG_BITS["illegal_write"])
    return flag


@cocotb.test()
async def illegal_tap_write_refused(dut):
    lane = Lane(dut, plant("tt"))
    lane.start()
    await lane.release()
    await lane.out_of_reset()

    # legal settings are taken
    await lane.write("ctrl", 0 << 2)
    assert await taps(lane) == {"pre": 0, "post": 0, "main": 64}
    await lane.write("pre", 4)
    await lane.write("post", 18)
    assert await taps(lane) == {"pre": 4, "post": 18, "main": 42}
    assert await illegal_flag(lane) == 0

    # one unit over the limit from either register
    await lane.write("pre", 5)
    assert await taps(lane) == {"pre": 4, "post": 18, "main": 42}
    assert await illegal_flag(lane) == 1
    await lane.write("post", 19)
    assert await taps(lane) == {"pre": 4, "post": 18, "main": 42}
    assert await illegal_flag(lane) == 1
    assert await illegal_flag(lane) == 0, "FLAGS.illegal_write does not clear"

    # the reserved preset
    await lane.write("ctrl", 3 << 2)
    assert await taps(lane) == {"pre": 4, "post": 18, "main": 42}
    assert await illegal_flag(lane) == 1

    await lane.write("post", 0)
    await lane.write("pre", 22)
    assert await taps(lane) == {"pre": 22, "post": 0, "main": 42}
    assert await illegal_flag(lane) == 0
    record("illegal_tap_write_refused", refused=1)


@cocotb.test()
async def buses_tie_to_lane_pins(dut):
    # the lane's pins and tap units come from its netlists, so a lane that reads its pins otherwise is seen too
    view = lane_pins.read()
    widths = {name: len(getattr(dut, name).value) for name in lane_pins.BUSES}

    lane = Lane(dut, plant("tt"))
    lane.start()
    await lane.release()
    await lane.out_of_reset()

    states = [await tap_state(lane, "reset")]
    for name, preset in PRESETS.items():
        await lane.write("ctrl", preset << 2)
        states.append(await tap_state(lane, f"preset {name}"))

    # every legal pair, each reached by legal writes
    for pre in range(TAP_LIMIT + 1):
        await lane.write("post", 0)
        await lane.write("pre", pre)
        for post in range(TAP_LIMIT + 1 - pre):
            await lane.write("post", post)
            states.append(await tap_state(lane, f"pre {pre} post {post}"))
    assert await illegal_flag(lane) == 0, "a legal tap write was refused"

    wrong = [(label, reason) for label, registers, buses in states
             if (reason := lane_pins.state_mismatch(view, buses, registers))]
    widths_wrong = lane_pins.width_mismatches(view, widths)
    record("buses_tie_to_lane_pins", lane_tie_mismatches=len(wrong) + len(widths_wrong), states=len(states),
           widths=widths, wrong_widths=widths_wrong, wrong_states=wrong[:5])
    expected = 1 + len(PRESETS) + (TAP_LIMIT + 1) * (TAP_LIMIT + 2) // 2
    assert len(states) == expected, f"{len(states)} tap states read, not {expected}"


RESET_OUTPUTS = {"dcc_code": 64, "tail_code": 32, "det_chop": 0, "det_strobe": 0, "swing_chop": 0, "swing_strobe": 0,
                 "done": 0}


def off_reset(dut):
    """Outputs that differ from their reset values, as read."""
    seen = {name: getattr(dut, name).value for name in RESET_OUTPUTS}
    return {name: str(value) for name, value in seen.items()
            if not value.is_resolvable or int(value) != RESET_OUTPUTS[name]}


@cocotb.test()
async def clk2g_divider_obeys_reset(dut):
    lane = Lane(dut, plant("tt"))
    lane.start()
    lane.set_reset(0)
    dut.reg_addr.value = 0x6
    await Timer(5_031_250, "fs")
    assert lane.clk2g_rises == 0, "clk2g ran while rst_n was low"
    assert not off_reset(dut), f"outputs while held in reset: {off_reset(dut)}"

    # clk2g starts after rst_sync's two clk8g edges, the logic two clk2g edges later
    released_ns = get_sim_time("ns")
    lane.set_reset(1)
    steps = []
    while lane.clk2g_rises < 4:
        await FallingEdge(dut.clk2g)
        steps.append(int(dut.reg_rdata.value) >> 3 & 7)
    start_ns = lane.first_rise_ns - released_ns
    assert 0.25 <= start_ns <= 0.5, f"first clk2g rise {start_ns:.3f} ns after rst_n"
    assert steps[0] == 0, f"the sequencer left reset at the first clk2g edge: steps {steps}"
    assert steps[-1] != 0, f"the sequencer never left reset: steps {steps}"

    # rst_n in the middle of training stops clk2g and resets the logic at once
    await Timer(200, "ns")
    lane.set_reset(0)
    rises = lane.clk2g_rises
    await Timer(5, "ns")
    assert lane.clk2g_rises == rises, "clk2g kept running after rst_n fell"
    assert not off_reset(dut), f"outputs after rst_n fell during training: {off_reset(dut)}"

    lane.done.clear()
    lane.set_reset(1)
    await lane.wait_done(RESET_SETTINGS)
    result = await lane.results()
    assert result["duty_done"] == 1 and result["swing_done"] == 1 and not raised(result["flags"]), result["flags"]
    record("clk2g_divider_obeys_reset", first_rise_ns=start_ns, steps=steps)


async def serial_bits(dut, cycles):
    bits = []
    for _ in range(cycles):
        await FallingEdge(dut.clk2g)
        planes = int(dut.planes.value)
        bits.extend(planes >> plane & 1 for plane in range(8))
    return bits


@cocotb.test()
async def prbs7_polynomial(dut):
    lane, result = await bring_up(dut, plant("tt"))
    bits = await serial_bits(dut, 160)
    seed = sum(bits[6 - k] << k for k in range(7))
    expected = [int(bit) for bit in prbs7(len(bits) - 7, seed=seed)]
    mismatches = sum(a != b for a, b in zip(bits[7:], expected))
    record("prbs7_polynomial", bits=len(bits), mismatches=mismatches)
    assert any(bits), "the serial stream is all zero"
    assert mismatches == 0, f"{mismatches} of {len(bits) - 7} bits break x^7 + x^6 + 1"


@cocotb.test()
async def prbs31_polynomial(dut):
    lane, result = await bring_up(dut, plant("tt"))
    await lane.write("ctrl", 1 << 2 | 1 << 1)
    for _ in range(12):
        await RisingEdge(dut.clk2g)
    bits = await serial_bits(dut, 400)
    seed = sum(bits[30 - k] << k for k in range(31))
    expected = [int(bit) for bit in prbs31(len(bits) - 31, seed=seed)]
    mismatches = sum(a != b for a, b in zip(bits[31:], expected))
    short = sum(bits[n] != bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    record("prbs31_polynomial", bits=len(bits), mismatches=mismatches)
    assert any(bits), "the serial stream is all zero"
    assert mismatches == 0, f"{mismatches} of {len(bits) - 31} bits break x^31 + x^28 + 1"
    assert short > 0, "PRBS-31 mode still sends PRBS-7"


def documented_order():
    """Serial bit offset within a cycle for each plane, from the bit order table."""
    text = ORDER.read_text()
    rows = re.findall(r"^\s*\*\s+-\s+8k(?:\+(\d))?\s*\n\s+-\s+p(\d)\s*$", text, re.M)
    order = {int(plane): int(offset or 0) for offset, plane in rows}
    if sorted(order) != list(range(8)) or sorted(order.values()) != list(range(8)):
        raise AssertionError(f"{ORDER.name} gives no complete plane table: {rows}")
    if "Word bit 0 is sent first" not in text:
        raise AssertionError(f"{ORDER.name} no longer says which word bit is sent first")
    return order


@cocotb.test()
async def gearbox_serial_order(dut):
    order = documented_order()
    lane, result = await bring_up(dut, plant("tt"))
    await lane.write("ctrl", 1 << 2 | 1)

    # words launched at each rising edge of word_clk
    generator = random.Random(31)
    words = [generator.getrandbits(32) for _ in range(12)]
    planes = []

    async def launch():
        for word in words:
            await RisingEdge(dut.word_clk)
            dut.word.value = word

    cocotb.start_soon(launch())
    for _ in range(4 * len(words) + 16):
        await FallingEdge(dut.clk2g)
        planes.append(int(dut.planes.value))

    stream = [0] * (8 * len(planes))
    for cycle, value in enumerate(planes):
        for plane in range(8):
            stream[8 * cycle + order[plane]] = value >> plane & 1

    # each word, bit 0 first, somewhere in the stream and the next word right behind it
    text = "".join(map(str, stream))
    serial = ["".join(str(word >> bit & 1) for bit in range(32)) for word in words]
    found = [text.find(bits) for bits in serial[1:-2]]
    record("gearbox_serial_order", word_starts=found)
    assert -1 not in found, f"words missing from the serial stream: {found}"
    assert found[0] % 8 == 0, f"word bit 0 is not on plane p0: {found}"
    assert all(start % 32 == found[0] % 32 for start in found), f"words off their slots: {found}"
    assert [b - a for a, b in zip(found, found[1:])] == [32] * (len(found) - 1), f"words out of order: {found}"
