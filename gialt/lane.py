"""Lane bench: the whole transistor lane sends PRBS-7 through pads and the 1 m channel."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from gialt import measure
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
STARTUP = 3.0e-9
SETTLE = 1.0e-9
PLANE_MARGIN_MIN = 100e-12
PLANE_FIRST_CHANGE = RESET_RELEASE + CLK2G_FIRST_RISE + WORD_PERIOD / 2

NETLISTS = ["netlists/clock.sp", "netlists/serialiser.sp", "netlists/frontend.sp", "netlists/lane.sp"]
STANDINS = ["standin/clock.sp", "standin/serialiser.sp", "standin/frontend.sp", "netlists/lane.sp"]
CHANNEL = "channel/channel_1m.sp"

# first tap latches: the 4:2 output and the clock edge that closes its latch
CROSSINGS = {"even": ("xlane.clk_n", "fall"), "odd": ("xlane.clk_p", "fall")}


def load_codes(path=ROOT / "netlists/codes.toml"):
    with open(path, "rb") as handle:
        codes = tomllib.load(handle)
    pre, post = codes["pre"], codes["post"]
    if not (0 <= pre and 0 <= post and pre + post <= 22):
        raise ValueError(f"illegal taps pre={pre} post={post}: pre + post must be 0 to 22")
    if not 0 <= codes["dcc_code"] < 128 or not 0 <= codes["tail_code"] < 64:
        raise ValueError("dcc_code is 7 bits and tail_code 6 bits")
    codes["main"] = 22 - pre - post
    return codes


def tie(value, width):
    return ["vdd" if value >> bit & 1 else "0" for bit in range(width)]


def channel_delay(path):
    delays = re.findall(r"(?im)^t\S*\s.*\btd\s*=\s*([0-9.eE+-]+)(p|n)?", Path(path).read_text())
    if not delays:
        raise measure.MeasureError(f"no T line delay found in {path}")
    value, unit = delays[0]
    return float(value) * {"p": 1e-12, "n": 1e-9, "": 1.0}[unit.lower()]


def window_start(flight):
    """Start of the compared window at the bench receiver, after start-up and flight."""
    return RESET_RELEASE + STARTUP + flight + SETTLE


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


def deck(header, netlist, codes, stop, stream, cycles, netlists=NETLISTS, channel=CHANNEL):
    high_time = CLOCK_PERIOD / 2 - EDGE
    low, high = "{vdd/2-0.2}", "{vdd/2+0.2}"
    planes = plane_sources(stream, cycles)
    ports = (["ck8_p", "ck8_n", "rst_n"] + [f"p{j}" for j in range(8)]
             + tie(codes["dcc_code"], 7) + tie(codes["tail_code"], 6)
             + tie(codes["pre"], 5) + tie(codes["post"], 5) + tie(codes["main"], 5)
             + ["iref", "pad_p", "pad_n", "vdd", "vdd_gbx", "0"])
    lines = [
        "* gialt lane",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in netlists),
        f".include {ROOT / channel}",
        "",
        "* supplies ramp up from zero; vdd is counted, vdd_gbx feeds the gearbox flops alone",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        f"vgbx vdd_gbx 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        "iref vdd iref 40u",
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
        "* 1 m flex and bench receiver",
        "xchannel pad_p pad_n rx_p rx_n channel_1m",
        "rrx rx_p rx_n 100",
        "crx_p rx_p 0 150f",
        "crx_n rx_n 0 150f",
        "",
        "* the lane powers up from zero, because the latches' operating point has no unique solution",
        f".tran 1p {stop:.4e} 0 2p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "linearize rx_p rx_n vdd#branch xlane.clk2g xlane.xser.even xlane.xser.odd xlane.clk_p xlane.clk_n",
        "wrdata lane.txt rx_p rx_n vdd#branch xlane.clk2g xlane.xser.even xlane.xser.odd xlane.clk_p xlane.clk_n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text):
    path = folder / "lane.sp"
    path.write_text(text)
    log = folder / "lane.log"
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    report = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in report.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix", line, re.I)]
    if done.returncode != 0 or bad or not (folder / "lane.txt").exists():
        raise measure.MeasureError(f"ngspice failed (exit {done.returncode}): {bad[:3]}; see {log}")


def analyse(folder, vdd, t_begin, pattern):
    names = ["time", "rx_p", "rx_n", "vdd#branch", "xlane.clk2g", "xlane.xser.even", "xlane.xser.odd",
             "xlane.clk_p", "xlane.clk_n"]
    wave = measure.read_wrdata(folder / "lane.txt", names)
    t = wave["time"]
    differential = wave["rx_p"] - wave["rx_n"]

    found = measure.compare_bits(t, differential, UI, t_begin, COMPARED_BITS, pattern)
    slots = (np.arange(COMPARED_BITS) + found["offset"]) % len(pattern)
    opening = measure.eye(t, differential, UI, t_begin, COMPARED_BITS, pattern[slots])
    t_end = t_begin + COMPARED_BITS * UI
    energy = measure.energy_pj_per_bit(t, wave["vdd#branch"], vdd, t_begin, t_end, BIT_RATE)

    margins = [measure.crossing_margin(t, wave[f"xlane.xser.{stream}"], wave[clock], vdd / 2, edge)
               for stream, (clock, edge) in CROSSINGS.items()]

    clk2g_rises = measure.crossings(t, wave["xlane.clk2g"], vdd / 2, "rise")
    changes = PLANE_FIRST_CHANGE + np.arange(0, t[-1] / WORD_PERIOD + 1) * WORD_PERIOD
    plane_margin = min(np.min(np.abs(changes - rise)) for rise in clk2g_rises)

    return {
        "bit_errors": found["errors"],
        "bits_compared": found["compared"],
        "eye_height_mvppd": opening["height"] * 1e3,
        "eye_width_ui": opening["width_ui"],
        "energy_pj_per_bit": energy,
        "power_mw": energy * 1e-12 * BIT_RATE * 1e3,
        "setup_margin_ps": min(margin["setup"] for margin in margins) * 1e12,
        "hold_margin_ps": min(margin["hold"] for margin in margins) * 1e12,
        "crossing_margin_ps": min(min(margin["setup"], margin["hold"]) for margin in margins) * 1e12,
        "plane_margin_ps": plane_margin * 1e12,
        "latency_offset": found["offset"],
    }


def standin_header(folder):
    """Typical-corner parameters for a run of the behavioural stand-ins, outside every sign-off bench."""
    path = folder / "standin_header.sp"
    path.write_text(".param vdd=0.7 res_scale=1 cap_scale=1\n"
                    f".param standin_t0={PLANE_FIRST_CHANGE - WORD_PERIOD:.6e} standin_word={WORD_PERIOD:.6e} standin_ui={UI:.6e}\n")
    (folder / "standin_cells.sp").write_text("* no transistor cells in a stand-in run\n")
    return str(path), str(folder / "standin_cells.sp"), 0.7


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/lane")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes = load_codes()
    channel = arguments[arguments.index("--channel") + 1] if "--channel" in arguments else CHANNEL

    t_begin = window_start(channel_delay(ROOT / channel))
    stop = t_begin + (COMPARED_BITS + 2) * UI
    cycles = int(np.ceil(stop / WORD_PERIOD)) + 2
    pattern = prbs7(PRBS7_PERIOD)
    stream = np.resize(pattern, 8 * cycles)

    if "--standin" in arguments:
        netlists = STANDINS
        header, netlist, vdd = standin_header(folder)
    else:
        netlists = NETLISTS
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])

    run_ngspice(folder, deck(header, netlist, codes, stop, stream, cycles, netlists, channel))
    figures = analyse(folder, vdd, t_begin, pattern)

    if figures["plane_margin_ps"] < PLANE_MARGIN_MIN * 1e12:
        raise measure.MeasureError(f"gearbox planes change {figures['plane_margin_ps']:.0f} ps from a clk2g edge")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, KeyError, ValueError, OSError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
