import re
from pathlib import Path

from gialt import spice
from gialt.measure import MeasureError

T_LINE = re.compile(r"(?im)^(t\S*\s.*\brel\s*=\s*\S+)\s*$")


def operating_point(folder, channel, subcircuit, common_mode):
    """Node voltages of the channel and bench receiver with both pads held at common_mode (V)."""
    lines = [
        "* channel at its common mode",
        f".include {channel}",
        f"vpad_p pad_p 0 {common_mode:.6g}",
        f"vpad_n pad_n 0 {common_mode:.6g}",
        f"xchannel pad_p pad_n rx_p rx_n {subcircuit}",
        "rrx rx_p rx_n 100",
        "crx_p rx_p 0 150f",
        "crx_n rx_n 0 150f",
        ".control",
        "set num_threads=1",
        "op",
        "print all > operating_point.txt",
        ".endc",
        ".end",
    ]
    spice.run(folder, "operating_point", "\n".join(lines) + "\n", ["operating_point.txt"])

    voltages = {}
    for number, line in enumerate((Path(folder) / "operating_point.txt").read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            voltages[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"operating_point.txt:{number}: unreadable line {line!r}") from None
        if not equals:
            raise MeasureError(f"operating_point.txt:{number}: unreadable line {line!r}")
    return voltages


def settled(folder, channel, subcircuit, common_mode):
    """A copy of the channel whose lines start charged, and .ic lines for its nodes and the receiver.

    The lane powers up with uic, and an uncharged 1 m line then draws common-mode current for
    over 80 ns, which starves the driver's tail, so the channel starts at the common mode that
    the driver will settle to.
    """
    folder = Path(folder)
    voltages = operating_point(folder, channel, subcircuit, common_mode)
    inside = {name: value for name, value in voltages.items() if name.startswith("xchannel.") and "#" not in name}
    if not inside or "rx_p" not in voltages or "rx_n" not in voltages:
        raise MeasureError("the channel's operating point holds no internal node or no receiver node")

    text = Path(channel).read_text()
    lines, count = T_LINE.subn(lambda found: f"{found[1]} ic={common_mode:.6g},0,{common_mode:.6g},0", text)
    if count == 0:
        raise MeasureError(f"no T line with rel= found in {channel}")
    copy = folder / Path(channel).name
    copy.write_text(lines)

    initial = [f".ic v({name})={value:.9g}" for name, value in inside.items()]
    initial += [f".ic v(rx_p)={voltages['rx_p']:.9g} v(rx_n)={voltages['rx_n']:.9g}"]
    return copy, initial
