import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAIN = ROOT / "cells/drv_tap.sp"
SIDE = ROOT / "cells/drv_tap_side.sp"
FIXED_SLICE = re.compile(r"^(nfixed_|nunit_f|cw_tail_fixed\b)", re.I)


def subckts(text):
    """{name: (header words, [statement code])} with comments and blank lines left out."""
    blocks, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        code = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not code or code.startswith("*"):
            continue
        words = code.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            blocks[name] = (words, [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            blocks[name][1].append(code)
    return blocks


SIDE_SWITCH = re.compile(r"^Xswitch(\d) gate\1 pair_p\1 pair_n\1 in_p in_n s\1 ibias vdd vss drv_tap_side_switch units=(\d+)$")
INPUT_GATES = re.compile(r"^(npass_|nhold_|cw_pair_)", re.I)


def side_as_main(statements):
    """The side tap's statements with each segment's pair on the tap's inputs, as the main tap wires them."""
    found = []
    for line in statements:
        switch = SIDE_SWITCH.match(line)
        if switch:
            segment = switch.group(1)
            assert int(switch.group(2)) == 2 ** int(segment)
            line = f"Xswitch{segment} gate{segment} s{segment} ibias vdd vss drv_tap_switch"
        found.append(re.sub(r" pair_([pn])\d ", r" in_\1 ", line))
    return found


def test_side_tap_is_main_tap_without_fixed_slice():
    main, side = subckts(MAIN.read_text())["drv_tap"], subckts(SIDE.read_text())["drv_tap_side"]
    assert side[0][2:] == [word for word in main[0][2:] if word != "params:" and "=" not in word]
    assert side_as_main(side[1]) == [line for line in main[1] if not FIXED_SLICE.match(line)]


def check_segment_switches(side):
    """Every segment's switch and both of its pair devices on that switch's outputs."""
    switches = [line for line in side if line.startswith("Xswitch")]
    assert len(switches) == 5 and all(SIDE_SWITCH.match(line) for line in switches)
    pairs = [line.split() for line in side if line.lower().startswith("nseg")]
    assert len(pairs) == 10
    assert all(words[2] == f"pair_{words[0][-1]}{words[0][4]}" for words in pairs)
    side_as_main(side)


def test_side_tap_segments_reach_their_pairs_through_their_switches():
    check_segment_switches(subckts(SIDE.read_text())["drv_tap_side"][1])


def test_side_tap_switch_is_main_tap_switch_with_input_gates():
    main, side = subckts(MAIN.read_text())["drv_tap_switch"], subckts(SIDE.read_text())["drv_tap_side_switch"]
    assert side[0][2:] == ["gate", "pair_p", "pair_n", "in_p", "in_n", "code", "ibias", "vdd", "vss", "params:",
                           "units=1"]
    assert main[0][2:] == ["gate", "code", "ibias", "vdd", "vss"]
    assert [line for line in side[1] if not INPUT_GATES.match(line)] == main[1]
    gates = [line for line in side[1] if INPUT_GATES.match(line)]
    assert len(gates) == 8


def test_side_tap_holds_no_device_with_a_multiplier():
    body = subckts(SIDE.read_text())["drv_tap_side"][1]
    assert not [line for line in body if re.search(r"\bm=", line)]
    assert not [line for line in body if FIXED_SLICE.match(line)]


def test_every_tail_unit_is_its_own_instance():
    units = {cell: [line.split()[0] for line in subckts(path.read_text())[cell][1] if line.lower().startswith("nunit_")]
             for cell, path in (("drv_tap", MAIN), ("drv_tap_side", SIDE))}
    assert len(units["drv_tap_side"]) == 1 + 2 + 4 + 8 + 16
    assert len(units["drv_tap"]) == 42 + 31
    assert all(len(set(names)) == len(names) for names in units.values())


@pytest.mark.parametrize("broken", ["drop", "resize"])
def test_copy_check_catches_a_side_tap_that_drifts(broken):
    text = SIDE.read_text()
    if broken == "drop":
        text = re.sub(r"^Nunit_s4_15 .*\n", "", text, flags=re.M)
    else:
        text = text.replace("Nseg2_p out_n pair_p2 tail2 vss nmos_slvt nfin=32", "Nseg2_p out_n pair_p2 tail2 vss nmos_slvt nfin=28")
        assert "nfin=28" in text
    main = subckts(MAIN.read_text())["drv_tap"][1]
    assert side_as_main(subckts(text)["drv_tap_side"][1]) != [line for line in main if not FIXED_SLICE.match(line)]

FRONTEND = ROOT / "netlists/frontend.sp"


def test_front_end_places_fixed_slice_in_main_tap_only():
    body = subckts(FRONTEND.read_text())["frontend"][1]
    taps = {line.split()[0]: line.split() for line in body if line.split()[0] in ("Xmain_tap", "Xpre_tap", "Xpost_tap")}
    assert taps["Xmain_tap"][-2:] == ["drv_tap", "fixed=42"]
    assert taps["Xpre_tap"][-1] == "drv_tap_side" and taps["Xpost_tap"][-1] == "drv_tap_side"


@pytest.mark.parametrize("broken", ["straight", "units"])
def test_segment_check_catches_a_pair_without_its_switch(broken):
    text = SIDE.read_text()
    if broken == "straight":
        text = text.replace("Nseg2_p out_n pair_p2 tail2", "Nseg2_p out_n in_p tail2")
    else:
        text = text.replace("drv_tap_side_switch units=8", "drv_tap_side_switch units=4")
    with pytest.raises(AssertionError):
        check_segment_switches(subckts(text)["drv_tap_side"][1])
