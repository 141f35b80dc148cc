import re
from pathlib import Path

from gialt.netlist import NetlistError, instance_cell, statement_words, statements, subckt_blocks

ROOT = Path(__file__).resolve().parent.parent
LANE = ROOT / "netlists/lane.sp"
FRONTEND = ROOT / "netlists/frontend.sp"
CELLS = ROOT / "cells"

# logic bus and the lane pins that it is tied to, bit i to pin i
BUSES = {"dcc_code": "dcc", "tail_code": "tail", "pre": "pre", "post": "post", "main": "main"}
TAPS = ("pre", "main", "post")
# the driver's units, every tap together
UNITS = 64


def block_words(text, name):
    """Port words of subcircuit name and the words of each statement in its body."""
    lines = text.splitlines()
    blocks = subckt_blocks(lines)
    if name not in blocks:
        raise NetlistError(f"no subcircuit {name}")
    first, end = blocks[name]
    block = lines[first:end - 1]
    body = [statement_words(block[start:stop]) for start, stop in statements(block)]
    body = [words for words in body if words and not words[0].startswith("*")]
    header = body[0]
    ports = [word for word in header[2:] if "=" not in word and word.lower() != "params:"]
    defaults = dict(word.split("=", 1) for word in header[2:] if "=" in word)
    return ports, defaults, body[1:]


def pin_groups(ports):
    """{stem: pin count} of the code pins among a subcircuit's ports, numbered from 0 without a gap."""
    found = {}
    for port in ports:
        match = re.fullmatch(r"([a-z]+)(\d+)", port.lower())
        if match and match[1] in BUSES.values():
            found.setdefault(match[1], []).append(int(match[2]))
    for stem in BUSES.values():
        if stem not in found:
            raise NetlistError(f"the lane has no {stem} pins")
        if sorted(found[stem]) != list(range(len(found[stem]))):
            raise NetlistError(f"the lane's {stem} pins are {sorted(found[stem])}, not 0 to n-1")
    return {stem: len(found[stem]) for stem in BUSES.values()}


def segment_weights(ports, body, cell):
    """Tail units behind each segment pin s0, s1, ... of a driver tap cell, from its ports and body words."""
    segments = sorted(int(port[1:]) for port in ports if re.fullmatch(r"s\d+", port))
    if segments != list(range(len(segments))) or not segments:
        raise NetlistError(f"{cell} has segment pins {segments}")
    weights = []
    for segment in segments:
        units = sum(1 for words in body if re.fullmatch(rf"nunit_s{segment}_\d+", words[0].lower()))
        if units == 0:
            raise NetlistError(f"{cell} has no tail unit on segment {segment}")
        weights.append(units)
    return weights


def tap_view(frontend_text, cells=CELLS):
    """{tap: (fixed units, weight of each code pin)} of the front end's driver taps."""
    _, _, body = block_words(frontend_text, "frontend")
    view = {}
    for tap in TAPS:
        found = [words for words in body if words[0].lower().startswith("x") and f"{tap}0" in words]
        if len(found) != 1:
            raise NetlistError(f"{len(found)} instances of the front end take the {tap} code")
        words = found[0]
        cell = instance_cell(words).lower()
        path = Path(cells) / f"{cell}.sp"
        if not path.exists():
            raise NetlistError(f"the {tap} tap's cell {cell} has no file {path}")
        ports, defaults, cell_body = block_words(path.read_text(), cell)
        settings = defaults | dict(word.split("=", 1) for word in words if "=" in word)
        try:
            fixed = int(settings.get("fixed", "0"))
        except ValueError:
            raise NetlistError(f"the {tap} tap's fixed units are {settings['fixed']!r}") from None
        view[tap] = (fixed, segment_weights(ports, cell_body, cell))
    return view


def read(lane=LANE, frontend=FRONTEND, cells=CELLS):
    """The lane's code pins and the units that its driver taps place for them."""
    ports, _, _ = block_words(Path(lane).read_text(), "lane")
    pins = pin_groups(ports)
    taps = tap_view(Path(frontend).read_text(), cells)
    for tap, (_, weights) in taps.items():
        if len(weights) != pins[tap]:
            raise NetlistError(f"the {tap} tap has {len(weights)} segments and the lane {pins[tap]} {tap} pins")
    return {"pins": pins, "taps": taps}


def tied_units(view, buses):
    """Units of each tap with each bus tied bit by bit to the lane's pins; bits beyond the pins are lost."""
    units = {}
    for tap in TAPS:
        fixed, weights = view["taps"][tap]
        units[tap] = fixed + sum(weight for bit, weight in enumerate(weights) if buses[tap] >> bit & 1)
    return units


def width_mismatches(view, widths):
    """Logic buses whose width differs from the lane's pin count."""
    return sorted(name for name, stem in BUSES.items() if widths[name] != view["pins"][stem])


def state_mismatch(view, buses, registers):
    """Why one tap state is wrong at the lane, or None: the units placed against the registers and the total."""
    units = tied_units(view, buses)
    reasons = [f"{tap} places {units[tap]} units, the register reads {registers[tap]}"
               for tap in TAPS if units[tap] != registers[tap]]
    if sum(units.values()) != UNITS:
        reasons.append(f"the taps place {sum(units.values())} units in all, not {UNITS}")
    return "; ".join(reasons) or None
