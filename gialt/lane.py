"""Lane bench: the whole transistor lane sends PRBS-7 through pads and the 1 m channel."""

import argparse
import json
import os
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from gialt import channel_state, measure, rtl_planes, spice
from gialt.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
BIT_RATE = 1 / UI
PRBS7_PERIOD = 127
COMPARED_BITS = 2 * PRBS7_PERIOD

RESET_RELEASE = 0.5e-9
SUPPLY_RAMP = 100e-12
EDGE = 20e-12
# first rising edge of clk2g after rst_n crosses vdd/2, from the serialiser bench at tt;
# the planes change half a word period away from it, so corner spread of tens of ps is harmless
CLK2G_FIRST_RISE = 0.38e-9
PLANE_MARGIN_MIN = 100e-12
PLANE_FIRST_CHANGE = RESET_RELEASE + CLK2G_FIRST_RISE + WORD_PERIOD / 2

# The supply ramp launches a common-mode wave into the line, and the bench receiver, open to the
# common mode, sends it back to the pads after twice the flight, where the loads absorb it. Until
# then the pads sit near half their level and the driver has little headroom, so the near end settles
# only after that round trip or tail_dac's start-up, whichever is later. ibias comes within 0.5% in
# 1.75 ns after rst_n at ss, and BIAS_STARTUP allows twice that.
BIAS_STARTUP = 4.0e-9
SETTLE = 2.0e-9

# A channel charged to the settled common mode is joined to the pads only once the near end has
# settled, so no power-up wave enters it, and the near end then settles again within CONNECTED_SETTLE.
# Joined at rst_n plus 2 ns, the lane still drifted: its two periods differed by 0.9 mV at tt and
# 1.0 mV at ss 1 ns later, against 0.4 mV when joined at rst_n plus BIAS_STARTUP.
CONNECT = RESET_RELEASE + BIAS_STARTUP
CONNECT_EDGE = 10e-12
CONNECTED_SETTLE = 0.5e-9
CONNECT_ON = 100.0
CONNECT_OFF = 1e-12

# the driver's two 50 ohm loads in parallel carry the whole tail current, because the far end
# takes no common-mode current
LOAD_COMMON_MODE = 25.0

STEP_LIMIT = 2e-12
OUTPUT_STEP = 1e-12

# The far end at a time t follows from the pads' waveform before t minus the flight alone, so the
# transistors stop once the last compared bit has left the pads, and the channel then runs by itself,
# driven by the pads as recorded. The margin covers the few ps that the line's fitted part adds to the
# flight; a 1 ps grid of the pads gave the far end of the whole lane to 0.14 mV.
NEAR_MARGIN = 50e-12

NETLISTS = ["netlists/clock.sp", "netlists/serialiser.sp", "netlists/frontend.sp", "netlists/lane.sp"]
STANDINS = ["standin/clock.sp", "standin/serialiser.sp", "standin/frontend.sp", "netlists/lane.sp"]
CHANNEL = "channel/channel_1m.sp"
CHANNEL_CELL = "channel_1m"

# supply groups of the lane subcircuit, each fed by a source of its own; the energy is their sum
SUPPLIES = {"drv": "vdd_drv", "mux": "vdd_mux", "clk": "vdd_clk", "ser": "vdd_ser", "cal": "vdd_cal"}
BRANCHES = [f"v{net}#branch" for net in SUPPLIES.values()]

VECTORS = ["pad_p", "pad_n", *BRANCHES, "clk2g", "xlane.xser.even", "xlane.xser.odd", "xlane.clk_p", "xlane.clk_n"]
FAR_VECTORS = ["rx_p", "rx_n"]
# tail_dac's output, which the stand-ins lack
BIAS = "xlane.xfe.ibias"

# main is the code that the logic drives on main0 to main4, the main tap's units beyond its 42 fixed ones
TAP_LIMIT = 22

# The codes are given to the deck, by hand or from the logic trained on the model, so the duty
# detector and the swing comparator are never strobed and their outputs are left on nets of their own.
DETECTOR_PORTS = ["0", "0", "det_out"]
SWING_PORTS = ["0", "0", "swing_cmp"]

# first tap latches: the 4:2 output and the clock edge that closes its latch
CROSSINGS = {"even": ("xlane.clk_n", "fall"), "odd": ("xlane.clk_p", "fall")}


def load_codes(path=ROOT / "netlists/codes.toml"):
    with open(path, "rb") as handle:
        codes = tomllib.load(handle)
    pre, post = codes["pre"], codes["post"]
    if not (0 <= pre and 0 <= post and pre + post <= TAP_LIMIT):
        raise ValueError(f"illegal taps pre={pre} post={post}: pre + post must be 0 to {TAP_LIMIT}")
    if not 0 <= codes["dcc_code"] < 128 or not 0 <= codes["tail_code"] < 64:
        raise ValueError("dcc_code is 7 bits and tail_code 6 bits")
    codes["main"] = TAP_LIMIT - pre - post
    return codes


def tie(value, width):
    return ["vdd" if value >> bit & 1 else "0" for bit in range(width)]


def seconds(text):
    """A time such as 2p, 0.5n or 1e-12, in seconds."""
    found = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)\s*([pn]?)s?\s*", str(text))
    if not found:
        raise ValueError(f"{text!r} is not a time")
    return float(found[1]) * {"p": 1e-12, "n": 1e-9, "": 1.0}[found[2]]


def channel_delay(path):
    delays = re.findall(r"(?im)^t\S*\s.*\btd\s*=\s*([0-9.eE+-]+)(p|n)?", Path(path).read_text())
    if not delays:
        raise measure.MeasureError(f"no T line delay found in {path}")
    value, unit = delays[0]
    return float(value) * {"p": 1e-12, "n": 1e-9, "": 1.0}[unit.lower()]


def window_start(flight, charged=True):
    """Start of the compared window at the bench receiver, once the settled near end has crossed the channel.

    A channel that starts uncharged takes the power-up wave and holds it until it has come back from
    the far end. A charged one is connected once tail_dac has started, and sees no such wave.
    """
    if charged:
        return CONNECT + CONNECTED_SETTLE + flight
    return max(RESET_RELEASE + BIAS_STARTUP, SUPPLY_RAMP + 2 * flight) + SETTLE + flight


def write_window(folder, t_begin, stop):
    (Path(folder) / "window.json").write_text(json.dumps(
        {"t_begin": t_begin, "t_end": t_begin + COMPARED_BITS * UI, "stop": stop}, indent=1) + "\n")


def read_window(folder):
    """Compared window (s) that a lane run wrote beside its waveforms."""
    path = Path(folder) / "window.json"
    try:
        window = json.loads(path.read_text())
        t_begin, t_end = float(window["t_begin"]), float(window["t_end"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"no readable compared window in {path}: {error}") from None
    if not (np.isfinite(t_begin) and np.isfinite(t_end) and 0 < t_begin < t_end):
        raise measure.MeasureError(f"{path} gives a window of {t_begin!r} to {t_end!r} s")
    return t_begin, t_end


def plane_sources(stream, cycles):
    """PWL sources for the eight gearbox planes; cycle k holds serial bits 8k to 8k + 7."""
    lines = []
    for plane in range(8):
        values = stream[plane::8][:cycles]
        points = [(0.0, values[0])]
        for k in range(1, cycles):
            if values[k] != values[k - 1]:
                start = PLANE_FIRST_CHANGE + (k - 1) * WORD_PERIOD
                points += [(start, values[k - 1]), (start + EDGE, values[k])]
        pwl = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"vp{plane} p{plane}_src 0 pwl({pwl})")
        lines.append(f"rp{plane} p{plane}_src p{plane} 100")
    return lines


def gearbox_stream(folder, cycles, pattern):
    """Serial stream of the gearbox RTL's recorded planes, which must be the periodic pattern."""
    stream = rtl_planes.record(folder, cycles).reshape(-1)
    _, errors = measure.align_bits(stream, pattern)
    if errors:
        raise measure.MeasureError(f"the gearbox RTL's stream differs from PRBS-7 in {errors} of {stream.size} bits")
    return stream


def connection(connect):
    """The pads to the channel: wires, or a conductance that closes at connect (s)."""
    if connect is None:
        return [], "pad_p pad_n"
    closing = f"({CONNECT_OFF:g}+{CONNECT_ON:g}*0.5*(1+tanh((time-{connect:.6e})/{CONNECT_EDGE:.4e})))"
    return ["* the charged channel is connected once the near end has started",
            f"bconnect_p pad_p line_p i = v(pad_p,line_p)*{closing}",
            f"bconnect_n pad_n line_n i = v(pad_n,line_n)*{closing}"], "line_p line_n"


def deck(header, netlist, codes, stop, stream, cycles, netlists=NETLISTS, channel=CHANNEL,
         step_limit=STEP_LIMIT, klu=True, vectors=VECTORS, initial=(), connect=None):
    high_time = CLOCK_PERIOD / 2 - EDGE
    low, high = "{vdd/2-0.2}", "{vdd/2+0.2}"
    planes = plane_sources(stream, cycles)
    if codes["main"] != TAP_LIMIT - codes["pre"] - codes["post"] or codes["pre"] + codes["post"] > TAP_LIMIT:
        raise ValueError(f"taps pre={codes['pre']} post={codes['post']} main={codes['main']} are not a legal split")
    ports = (["ck8_p", "ck8_n", "rst_n"] + [f"p{j}" for j in range(8)]
             + tie(codes["dcc_code"], 7) + tie(codes["tail_code"], 6)
             + tie(codes["pre"], 5) + tie(codes["post"], 5) + tie(codes["main"], 5)
             + ["iref", *DETECTOR_PORTS, *SWING_PORTS, "pad_p", "pad_n", "clk2g", *SUPPLIES.values(), "vdd_gbx", "0"])
    lines = [
        "* gialt lane",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in netlists),
        f".include {ROOT / channel}",
        # KLU matched Sparse on the whole tt lane to a microvolt, in 17% less CPU time
        *([".options klu"] if klu else []),
        "",
        "* supplies ramp up from zero; the groups are counted, vdd_gbx feeds the gearbox flops alone",
        *(f"v{net} {net} 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})" for net in SUPPLIES.values()),
        f"vgbx vdd_gbx 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        "* static codes come from the logic, whose supply is not counted",
        f"vlogic vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        "* the chip's bias block is counted with the calibration group",
        "iref vdd_cal iref 40u",
        "",
        "* 8 GHz clock through 50 ohm",
        f"vckp ckp_src 0 pulse({low} {high} 0 {EDGE} {EDGE} {high_time} {CLOCK_PERIOD})",
        f"vckn ckn_src 0 pulse({high} {low} 0 {EDGE} {EDGE} {high_time} {CLOCK_PERIOD})",
        "rckp ckp_src ck8_p 50",
        "rckn ckn_src ck8_n 50",
        "",
        "* chip reset and gearbox planes",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE - EDGE / 2:.4e} 0 {RESET_RELEASE + EDGE / 2:.4e} {{vdd}})",
        "rrst rst_src rst_n 100",
        *planes,
        "",
        "xlane " + " ".join(ports) + " lane",
        "",
        *receiver(connect, initial),
        "",
        "* the lane powers up from zero, because the latches' operating point has no unique solution",
        *transient(stop, step_limit, vectors, "lane.txt"),
    ]
    return "\n".join(lines) + "\n"


def receiver(connect, initial):
    """The 1 m flex and the bench receiver from the pads, as both the lane and its far-end run hold them."""
    switch, near = connection(connect)
    return ["* 1 m flex and bench receiver", *switch, f"xchannel {near} rx_p rx_n {CHANNEL_CELL}",
            "rrx rx_p rx_n 100", "crx_p rx_p 0 150f", "crx_n rx_n 0 150f", *initial]


def transient(stop, step_limit, vectors, output):
    return [f".tran {OUTPUT_STEP:.4e} {stop:.4e} 0 {step_limit:.4e} uic",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
            f"linearize {' '.join(vectors)}", f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]


def far_deck(channel, stop, step_limit=STEP_LIMIT, klu=True, initial=(), connect=None):
    """The channel and bench receiver alone, driven by the pads of a lane run (pads.txt)."""
    lines = [
        "* gialt far end",
        f".include {ROOT / channel}",
        *([".options klu"] if klu else []),
        "",
        "* the pads as the lane run left them, linear between its 1 ps points",
        "apads [pad_src_p pad_src_n] pads",
        ".model pads filesource (file=\"pads.txt\" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1"
        " timerelative=false amplstep=false)",
        "epad_p pad_p 0 pad_src_p 0 1",
        "epad_n pad_n 0 pad_src_n 0 1",
        "",
        *receiver(connect, initial),
        "",
        *transient(stop, step_limit, FAR_VECTORS, "far.txt"),
    ]
    return "\n".join(lines) + "\n"


def write_pads(folder, near_stop, stop):
    """pads.txt for the far-end run from the lane's lane.txt, held at its last value until stop."""
    wave = measure.read_wrdata(Path(folder) / "lane.txt", ["pad_p", "pad_n"])
    t = wave["time"]
    if t[0] > 0 or t[-1] < near_stop - OUTPUT_STEP:
        raise measure.MeasureError(f"the lane's pads cover {t[0]:.4g} to {t[-1]:.4g} s, not 0 to {near_stop:.4g} s")
    rows = np.column_stack([t, wave["pad_p"], wave["pad_n"]])
    if stop > t[-1]:
        rows = np.vstack([rows, [stop, rows[-1, 1], rows[-1, 2]]])
    np.savetxt(Path(folder) / "pads.txt", rows, fmt="%.12e")


def tail_current_ma(t, pad_p, pad_n, vdd, res_scale, t_begin, t_end):
    """Mean tail current (mA) over the window from the near-end common mode."""
    if not res_scale > 0:
        raise measure.MeasureError(f"res_scale must be positive, not {res_scale!r}")
    common = measure.window_mean(t, (np.asarray(pad_p) + np.asarray(pad_n)) / 2, t_begin, t_end)
    current = (vdd - common) / (LOAD_COMMON_MODE * res_scale)
    if not current > 0:
        raise measure.MeasureError(f"pad common mode {common:.4g} V is not below vdd {vdd:.4g} V")
    return current * 1e3


def analyse(folder, vdd, res_scale, t_begin, flight, pattern, vectors=VECTORS, netlists=NETLISTS):
    """Figures of a lane run: the far end over the compared window, the near end a flight earlier."""
    wave = measure.read_wrdata(folder / "lane.txt", vectors)
    far = measure.read_wrdata(folder / "far.txt", FAR_VECTORS)
    t, t_far = wave["time"], far["time"]
    differential = far["rx_p"] - far["rx_n"]
    t_end = t_begin + COMPARED_BITS * UI
    t_half = t_begin + PRBS7_PERIOD * UI
    near_begin, near_end = t_begin - flight, t_end - flight

    found = measure.compare_bits(t_far, differential, UI, t_begin, COMPARED_BITS, pattern)
    slots = (np.arange(COMPARED_BITS) + found["offset"]) % len(pattern)
    opening = measure.eye(t_far, differential, UI, t_begin, COMPARED_BITS, pattern[slots])
    settle = measure.period_difference(t_far, differential, UI, t_begin, PRBS7_PERIOD, opening["phase"])
    far_common = (far["rx_p"] + far["rx_n"]) / 2
    drift = (measure.window_mean(t_far, far_common, t_half, t_end)
             - measure.window_mean(t_far, far_common, t_begin, t_half))

    # the supplies and the pads are read while the compared bits leave the driver
    group_energy = {group: measure.energy_pj_per_bit(t, wave[f"v{net}#branch"], vdd, near_begin, near_end, BIT_RATE,
                                                     idle=netlists == STANDINS)
                    for group, net in SUPPLIES.items()}
    energy = sum(group_energy.values())
    if not energy > 0:
        raise measure.MeasureError("the lane's supplies deliver no power over the window")
    tail = tail_current_ma(t, wave["pad_p"], wave["pad_n"], vdd, res_scale, near_begin, near_end)
    dip = measure.mid_bit_dip(t, wave["pad_p"] - wave["pad_n"], UI, near_begin, near_end)

    margins = [measure.crossing_margin(t, wave[f"xlane.xser.{stream}"], wave[clock], vdd / 2, edge)
               for stream, (clock, edge) in CROSSINGS.items()]

    clk2g_rises = measure.crossings(t, wave["clk2g"], vdd / 2, "rise")
    changes = PLANE_FIRST_CHANGE + np.arange(0, t[-1] / WORD_PERIOD + 1) * WORD_PERIOD
    plane_margin = min(np.min(np.abs(changes - rise)) for rise in clk2g_rises)

    figures = {
        "bit_errors": found["errors"],
        "bits_compared": found["compared"],
        "eye_height_mvppd": opening["height"] * 1e3,
        "eye_width_ui": opening["width_ui"],
        "settle_mv": settle * 1e3,
        "tail_current_ma": tail,
        "mid_bit_dip_pct": dip * 100,
        "far_cm_drift_mv": abs(drift) * 1e3,
        "energy_pj_per_bit": energy,
        "power_mw": energy * 1e-12 * BIT_RATE * 1e3,
        **{f"power_{group}_mw": value * 1e-12 * BIT_RATE * 1e3 for group, value in group_energy.items()},
        "setup_margin_ps": min(margin["setup"] for margin in margins) * 1e12,
        "hold_margin_ps": min(margin["hold"] for margin in margins) * 1e12,
        "crossing_margin_ps": min(min(margin["setup"], margin["hold"]) for margin in margins) * 1e12,
        "plane_margin_ps": plane_margin * 1e12,
        "latency_offset": found["offset"],
    }

    if BIAS in wave:
        bias_drift = (measure.window_mean(t, wave[BIAS], t_half - flight, near_end)
                      - measure.window_mean(t, wave[BIAS], near_begin, t_half - flight))
        figures["ibias_drift_mv"] = abs(bias_drift) * 1e3
    return figures


def standin_header(folder):
    """Typical-corner parameters for a run of the behavioural stand-ins, outside every sign-off bench."""
    path = folder / "standin_header.sp"
    path.write_text(".param vdd=0.7 res_scale=1 cap_scale=1\n"
                    f".param standin_t0={PLANE_FIRST_CHANGE - WORD_PERIOD:.6e} standin_word={WORD_PERIOD:.6e} standin_ui={UI:.6e}\n")
    (folder / "standin_cells.sp").write_text("* no transistor cells in a stand-in run\n")
    return str(path), str(folder / "standin_cells.sp"), 0.7, 1.0


def run(folder, header, netlist, codes, vdd, res_scale, netlists=NETLISTS, channel=CHANNEL,
        step_limit=STEP_LIMIT, klu=True, common_mode=None):
    """Run the lane at the corner of header with these codes in folder, and return its figures.

    With common_mode (V), the channel and bench receiver start charged to it, as on a lane that
    has been running.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flight = channel_delay(ROOT / channel)
    initial, connect = [], None
    if common_mode is not None:
        channel, initial = channel_state.settled(folder / "channel", ROOT / channel, CHANNEL_CELL, common_mode)
        initial.append(f".ic v(line_p)={common_mode:.9g} v(line_n)={common_mode:.9g}")
        connect = CONNECT
    t_begin = window_start(flight, charged=common_mode is not None)
    t_end = t_begin + COMPARED_BITS * UI
    near_stop = t_end - flight + NEAR_MARGIN
    stop = t_end + OUTPUT_STEP
    cycles = int(np.ceil(near_stop / WORD_PERIOD)) + 2
    pattern = prbs7(PRBS7_PERIOD)
    stream = gearbox_stream(folder / "rtl", cycles, pattern)
    vectors = VECTORS if netlists == STANDINS else VECTORS + [BIAS]

    text = deck(header, netlist, codes, near_stop, stream, cycles, netlists, channel, step_limit, klu, vectors, initial,
                connect)
    write_window(folder, t_begin, stop)
    wall = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(folder, "lane", text, ["lane.txt"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ngspice: {cpu:.0f} CPU s in {time.monotonic() - wall:.0f} s, step limit {step_limit * 1e12:g} ps, "
          f"{'KLU' if klu else 'Sparse'}", file=sys.stderr)

    write_pads(folder, near_stop, stop)
    spice.run(folder, "far", far_deck(channel, stop, step_limit, klu, initial, connect), ["far.txt"])

    figures = analyse(folder, vdd, res_scale, t_begin, flight, pattern, vectors, netlists)
    if figures["plane_margin_ps"] < PLANE_MARGIN_MIN * 1e12:
        raise measure.MeasureError(f"gearbox planes change {figures['plane_margin_ps']:.0f} ps from a clk2g edge")
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.lane", description="whole lane at one corner")
    parser.add_argument("--standin", action="store_true", help="behavioural stand-ins, outside sign-off")
    parser.add_argument("--channel", default=CHANNEL)
    parser.add_argument("--max-step", type=seconds, default=STEP_LIMIT, help="transient step limit, for example 1p")
    parser.add_argument("--sparse", action="store_true", help="Sparse in place of KLU")
    options = parser.parse_args(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/lane")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if options.standin:
        netlists = STANDINS
        header, netlist, vdd, res_scale = standin_header(folder)
    else:
        netlists = NETLISTS
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        res_scale = float(os.environ["SIGNOFF_RES_SCALE"])

    figures = run(folder, header, netlist, load_codes(), vdd, res_scale, netlists, options.channel,
                  options.max_step, not options.sparse)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, KeyError, ValueError, OSError, RuntimeError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
