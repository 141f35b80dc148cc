import shutil

import pytest

from gialt import lane_pins
from gialt.netlist import NetlistError

ROOT = lane_pins.ROOT
BINARY = [1, 2, 4, 8, 16]
WIDTHS = {"dcc_code": 7, "tail_code": 6, "pre": 5, "post": 5, "main": 5}


@pytest.fixture(scope="module")
def view():
    return lane_pins.read()


def copy(tmp_path):
    """The lane, front end and driver tap cells in a folder of their own."""
    (tmp_path / "cells").mkdir()
    for name in ("drv_tap", "drv_tap_side"):
        shutil.copy(ROOT / f"cells/{name}.sp", tmp_path / f"cells/{name}.sp")
    for name in ("lane", "frontend"):
        shutil.copy(ROOT / f"netlists/{name}.sp", tmp_path / f"{name}.sp")
    return tmp_path


def read(folder):
    return lane_pins.read(folder / "lane.sp", folder / "frontend.sp", folder / "cells")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_the_lane_reads_its_pins_as_built(view):
    assert view["pins"] == {"dcc": 7, "tail": 6, "pre": 5, "post": 5, "main": 5}
    assert view["taps"] == {"pre": (0, BINARY), "main": (42, BINARY), "post": (0, BINARY)}


@pytest.mark.parametrize("pre, post", [(0, 0), (2, 18), (1, 21), (22, 0), (0, 22), (7, 3)])
def test_a_code_of_22_less_the_side_taps_places_64_units(view, pre, post):
    buses = {"pre": pre, "post": post, "main": 22 - pre - post}
    registers = {"pre": pre, "post": post, "main": 64 - pre - post}
    assert lane_pins.tied_units(view, buses) == registers
    assert lane_pins.state_mismatch(view, buses, registers) is None


def test_units_on_the_main_bus_lose_their_top_bits(view):
    # 44 units on a seven-bit bus leave 12 on the five pins, so the lane places 54
    buses = {"pre": 2, "post": 18, "main": 44}
    assert lane_pins.tied_units(view, buses)["main"] == 54
    reason = lane_pins.state_mismatch(view, buses, {"pre": 2, "post": 18, "main": 44})
    assert "main places 54 units, the register reads 44" in reason and "74 units in all" in reason


@pytest.mark.parametrize("main", [0b11010, 22, 5])
def test_a_reversed_doubled_or_halved_code_is_wrong(view, main):
    # 11 (0b01011) is the right code for pre 2 and post 9
    registers = {"pre": 2, "post": 9, "main": 53}
    assert lane_pins.state_mismatch(view, {"pre": 2, "post": 9, "main": 11}, registers) is None
    assert lane_pins.state_mismatch(view, {"pre": 2, "post": 9, "main": main}, registers) is not None


def test_swapped_side_taps_are_wrong(view):
    buses = {"pre": 18, "post": 2, "main": 2}
    assert lane_pins.state_mismatch(view, buses, {"pre": 2, "post": 18, "main": 44}) is not None
    assert lane_pins.state_mismatch(view, {"pre": 2, "post": 18, "main": 2}, {"pre": 18, "post": 2, "main": 44})


def test_total_is_held_even_where_registers_agree(view):
    # a main code that was not reduced: the registers and pins agree, the driver has 86 units
    buses = {"pre": 4, "post": 18, "main": 22}
    reason = lane_pins.state_mismatch(view, buses, {"pre": 4, "post": 18, "main": 64})
    assert reason == "the taps place 86 units in all, not 64"


def test_widths_are_held_to_the_pins(view):
    assert lane_pins.width_mismatches(view, WIDTHS) == []
    assert lane_pins.width_mismatches(view, WIDTHS | {"main": 7}) == ["main"]
    assert lane_pins.width_mismatches(view, WIDTHS | {"dcc_code": 6, "pre": 6}) == ["dcc_code", "pre"]


def test_a_cell_with_other_segments_is_read_as_built(tmp_path):
    folder = copy(tmp_path)
    # segments 3 and 4 swapped in the main tap's cell
    text = (folder / "cells/drv_tap.sp").read_text()
    text = text.replace("Nunit_s3_", "Nunit_sX_").replace("Nunit_s4_", "Nunit_s3_").replace("Nunit_sX_", "Nunit_s4_")
    (folder / "cells/drv_tap.sp").write_text(text)
    assert read(folder)["taps"]["main"] == (42, [1, 2, 4, 16, 8])


def test_the_fixed_units_are_read_from_the_instance(tmp_path):
    folder = copy(tmp_path)
    edit(folder / "frontend.sp", "drv_tap fixed=42", "drv_tap fixed=21")
    assert read(folder)["taps"]["main"] == (21, BINARY)


@pytest.mark.parametrize("file, old, new, message", [
    ("lane.sp", ".subckt lane ", ".subckt lanes ", "no subcircuit lane"),
    ("lane.sp", " main2 main3", " main3", "main pins are [0, 1, 3, 4]"),
    ("lane.sp", " main0 main1 main2 main3 main4\n+ iref", " main0 main1 main2 main3\n+ iref",
     "main tap has 5 segments and the lane 4"),
    ("frontend.sp", "Xmain_tap main_p main_n out_p out_n main0", "Xmain_tap main_p main_n out_p out_n mainx",
     "0 instances of the front end take the main code"),
    ("frontend.sp", "drv_tap fixed=42", "drv_tap fixed=4x", "fixed units are '4x'"),
    ("frontend.sp", "drv_tap_side\nXpost", "drv_tap_sides\nXpost", "has no file"),
    ("cells/drv_tap_side.sp", "Nunit_s2_0 ", "Nother_s2_0 ", None),
])
def test_a_garbled_lane_fails(tmp_path, file, old, new, message):
    folder = copy(tmp_path)
    edit(folder / file, old, new)
    if message is None:
        # a segment that lost one of its four units is read as three
        assert read(folder)["taps"]["pre"][1] == [1, 2, 3, 8, 16]
        return
    with pytest.raises(NetlistError, match=message.replace("[", r"\[").replace("]", r"\]")):
        read(folder)


def test_a_segment_with_no_unit_fails(tmp_path):
    folder = copy(tmp_path)
    text = (folder / "cells/drv_tap.sp").read_text().replace("Nunit_s0_0 ", "Nother_s0_0 ")
    (folder / "cells/drv_tap.sp").write_text(text)
    with pytest.raises(NetlistError, match="no tail unit on segment 0"):
        read(folder)


def test_a_missing_file_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "frontend.sp").unlink()
    with pytest.raises(OSError):
        read(folder)
