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


def test_side_tap_is_main_tap_without_fixed_slice():
    main, side = subckts(MAIN.read_text())["drv_tap"], subckts(SIDE.read_text())["drv_tap_side"]
    assert side[0][2:] == [word for word in main[0][2:] if word != "params:" and "=" not in word]
    assert side[1] == [line.replace(" drv_tap_switch", " drv_tap_side_switch") for line in main[1]
                       if not FIXED_SLICE.match(line)]


def test_side_tap_switch_is_main_tap_switch():
    main, side = subckts(MAIN.read_text())["drv_tap_switch"], subckts(SIDE.read_text())["drv_tap_side_switch"]
    assert side[0][2:] == main[0][2:] and side[1] == main[1]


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
        text = text.replace("Nseg2_p out_n in_p tail2 vss nmos_slvt nfin=32", "Nseg2_p out_n in_p tail2 vss nmos_slvt nfin=28")
        assert "nfin=28" in text
    main = subckts(MAIN.read_text())["drv_tap"][1]
    assert subckts(text)["drv_tap_side"][1] != [line.replace(" drv_tap_switch", " drv_tap_side_switch") for line in main
                                                if not FIXED_SLICE.match(line)]

FRONTEND = ROOT / "netlists/frontend.sp"


def test_front_end_places_fixed_slice_in_main_tap_only():
    body = subckts(FRONTEND.read_text())["frontend"][1]
    taps = {line.split()[0]: line.split() for line in body if line.split()[0] in ("Xmain_tap", "Xpre_tap", "Xpost_tap")}
    assert taps["Xmain_tap"][-2:] == ["drv_tap", "fixed=42"]
    assert taps["Xpre_tap"][-1] == "drv_tap_side" and taps["Xpost_tap"][-1] == "drv_tap_side"
