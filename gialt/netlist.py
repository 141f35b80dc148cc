import re

from gialt.measure import MeasureError


class NetlistError(MeasureError, ValueError):
    pass


def statements(lines):
    """Index ranges of the statements of a netlist, each a line and its '+' continuations."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            found[-1][1] = index + 1
        else:
            found.append([index, index + 1])
    return [tuple(span) for span in found]


def code_of(line):
    """A line without its trailing '$' comment, and the comment."""
    found = re.search(r"\s\$", line)
    return (line[:found.start()], line[found.start():]) if found else (line, "")


def statement_words(lines):
    return " ".join(code_of(line)[0].lstrip("+") for line in lines).split()


def instance_cell(words):
    """Subcircuit named by an X statement: the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(names) < 2:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return names[-1]


def subckt_blocks(lines):
    """{name: (first line, line after .ends)} of every subcircuit, names in lower case."""
    blocks, start, name = {}, None, None
    for first, end in statements(lines):
        words = statement_words(lines[first:end])
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None:
                raise NetlistError(f"nested .subckt {words[1:2]} inside {name}")
            if len(words) < 2:
                raise NetlistError(f"line {first + 1}: .subckt without a name")
            start, name = first, words[1].lower()
        elif keyword == ".ends":
            if start is None:
                raise NetlistError(f"line {first + 1}: .ends without .subckt")
            if name in blocks:
                raise NetlistError(f"subcircuit {name} is defined twice")
            blocks[name] = (start, end)
            start, name = None, None
    if start is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return blocks


def without_instance(lines, parent, cell):
    """Statements of subcircuit parent, as line lists, less its one instance of cell."""
    blocks = subckt_blocks(lines)
    if parent.lower() not in blocks:
        raise NetlistError(f"no subcircuit {parent} in the netlist")
    first, end = blocks[parent.lower()]
    body = lines[first:end]
    kept, dropped = [], 0
    for start, stop in statements(body):
        words = statement_words(body[start:stop])
        if words and words[0][0] in "Xx" and instance_cell(words).lower() == cell.lower():
            dropped += 1
        else:
            kept.append(body[start:stop])
    if dropped != 1:
        raise NetlistError(f"subcircuit {parent} places {cell} {dropped} times, not once")
    return first, end, kept
