"""Row tables of the datasheet from a signoff values.csv, written to doc/datasheet_rows.rst."""

import argparse
import csv
import fnmatch
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/gialt.toml"
PENDING = ROOT / "signoff/pending"
OUT = ROOT / "doc/datasheet_rows.rst"

ROW_KEYS = {"name", "about", "figure", "min", "max", "unit", "corners", "reason", "at", "stretch", "out_of_reach",
            "cell"}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# benches whose figures come from neither the lane's netlists nor the model
BENCH_SOURCE = {"logic": "RTL, model plant", "flow": "layout (routed logic)"}
NETLIST_SOURCE = {"schematic": "schematic", "extracted": "layout", "layout": "layout"}


class DatasheetError(ValueError):
    """A limits, pending or values file from which the row tables can't be made."""


def load_config(path=CONFIG):
    """Corner names and every [[spec]] row of a configuration and its includes, each marked locked or own."""
    path = Path(path)

    def read(file):
        try:
            return tomllib.loads(Path(file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{file}: {error}") from None

    top = read(path)
    included = top.get("include", [])
    included = [included] if isinstance(included, str) else included
    corners, rows = [], []
    for file, locked in [(ROOT / name, True) for name in included] + [(path, False)]:
        data = top if file == path else read(file)
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows += [dict(row, locked=locked) for row in data.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path} and its includes name no corner")
    if not rows:
        raise DatasheetError(f"{path} and its includes hold no [[spec]] row")
    names = [row.get("name") for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name is used twice")
    return top.get("name", path.stem), corners, rows


def points(row, corners):
    """Every (corner, point, where) at which a row is judged, where as signoff's values.csv writes it."""
    name = row.get("name")
    unknown = set(row) - ROW_KEYS - {"locked"}
    if unknown:
        raise DatasheetError(f"row {name} has keys that the datasheet can't place: {', '.join(sorted(unknown))}")
    if not isinstance(row.get("figure"), str) or "." not in row["figure"]:
        raise DatasheetError(f"row {name} names no BENCH.FIGURE")
    own = row.get("corners", corners)
    strange = [corner for corner in own if corner not in corners]
    if strange:
        raise DatasheetError(f"row {name} is judged at {', '.join(strange)}, which is not a corner")

    at = row.get("at", {})
    if not at:
        return [(corner, "", corner) for corner in own]
    if len(at) > 1:
        # several parameters set once each are one condition; signoff writes them in name order
        fixed = {key: value for key, value in at.items() if isinstance(value, (int, float)) and not isinstance(value, bool)}
        if len(fixed) != len(at):
            raise DatasheetError(f"row {name} sweeps more than one parameter, which the datasheet can't place")
        label = ", ".join(f"{key} {value:g}" for key, value in sorted(fixed.items()))
        settings = " ".join(f"{key}={value:g}" for key, value in sorted(fixed.items()))
        return [(corner, label, f"{corner} {settings}") for corner in own]
    (key, values), = at.items()
    values = values if isinstance(values, list) else [values]
    if not values or not all(isinstance(value, (int, float)) for value in values):
        raise DatasheetError(f"row {name} has a sweep of {key} that is not a list of numbers")
    return [(corner, f"{key} {value:g}", f"{corner} {key}={value:g}") for value in values for corner in own]


def read_pending(path, config_name):
    """First clause of each pending row's reason, keyed by row name; wildcards are matched later."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"no pending list: {error}") from None
    pending = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) < 3 or parts[1] != "spec" or not fnmatch.fnmatchcase(config_name, parts[0]):
            continue
        if not reason.strip():
            raise DatasheetError(f"{path}: pending row {key} gives no reason")
        pending.append((":".join(parts[2:]), first_clause(reason.strip())))
    return pending


def first_clause(reason):
    depth = 0
    for index, character in enumerate(reason):
        if character in "([":
            depth += 1
        elif character in ")]":
            depth = max(depth - 1, 0)
        elif character in ",;:" and depth == 0:
            return reason[:index].strip()
    return reason.strip()


def pending_reason(pending, name):
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(name, pattern):
            return reason
    return None


def read_values(path):
    """Figures of a signoff values.csv keyed by (row, where), each with its unit and netlist."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"cannot read values file {path}: {error}") from None
    if not lines or tuple(lines[0]) != VALUE_COLUMNS:
        raise DatasheetError(f"{path} is not a signoff values.csv (header {lines[0] if lines else 'missing'})")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: expected {len(VALUE_COLUMNS)} fields, found {len(line)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {row} at {where} has value {text!r}")
        if (row, where) in values:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is given twice")
        values[(row, where)] = {"value": value, "unit": unit, "netlist": netlist}
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"{number(low)} or more"
    if high is not None:
        return "0" if high == 0 else f"{number(high)} or less"
    return "no limit"


def holds(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def source(row, netlists):
    bench = row["figure"].split(".", 1)[0]
    if bench in BENCH_SOURCE:
        return BENCH_SOURCE[bench]
    if row.get("about", "").rstrip().endswith("(model)"):
        return "model"
    if not netlists:
        return "schematic" if row.get("about", "").rstrip().endswith("(schematic)") else "not measured"
    return ", ".join(sorted({NETLIST_SOURCE.get(netlist, netlist) for netlist in netlists}))


def table_rows(corners, rows, values, pending):
    """One line a row and point: name, about, limit, unit, a figure at each corner, source, status, locked."""
    known = {}
    for row in rows:
        for corner, point, where in points(row, corners):
            known[(row["name"], where)] = row
    strays = sorted(key for key in values if key not in known)
    if strays:
        row, where = strays[0]
        raise DatasheetError(f"values file has {row} at {where!r}, which no row of the limits places")

    lines = []
    for row in rows:
        name = row["name"]
        placed = points(row, corners)
        found = {where: values[(name, where)] for _, _, where in placed if (name, where) in values}
        reason = pending_reason(pending, name)
        if found and len(found) < len(placed):
            missing = [where for _, _, where in placed if where not in found]
            raise DatasheetError(f"values file has {name} at some points but not at {', '.join(missing)}")
        # signoff refuses a pending row over a stretch row, which never fails
        if not found and reason is None and not row.get("stretch"):
            raise DatasheetError(f"values file has no figure of {name}, which is measured (not in the pending list)")

        for label in dict.fromkeys(point for _, point, _ in placed):
            cells = {}
            for corner, point, where in placed:
                if point == label:
                    cells[corner] = number(found[where]["value"]) if where in found else "none"
            figures = [found[where]["value"] for _, point, where in placed if point == label and where in found]
            if not figures:
                status = f"not measured, pending: {reason}" if reason else "not measured"
            elif row.get("min") is None and row.get("max") is None:
                status = "measured, no limit"
            else:
                status = "met" if all(holds(row, value) for value in figures) else "unmet"
                if reason is not None:
                    status += f", pending: {reason}"
            if row.get("stretch"):
                status += " (stretch)"
            unit = row.get("unit") or next((entry["unit"] for entry in found.values() if entry["unit"]), "")
            lines.append({
                "name": name + (f" ({label})" if label else ""),
                "about": row.get("about", ""),
                "limit": limit_text(row),
                "unit": unit,
                "corners": [cells.get(corner, "") for corner in corners],
                "source": source(row, [entry["netlist"] for entry in found.values()]),
                "status": status,
                "locked": row["locked"],
            })
    return lines


# rows of the lane's supply groups, in the order of the power table
POWER_ROWS = (("power_driver", "driver taps, loads and pads"),
              ("power_final_muxes", "final CML muxes"),
              ("power_clock_path", "clock receiver, corrector and buffers"),
              ("power_serialiser", "reset synchroniser, dividers, DDR muxes and tap latches"),
              ("power_calibration", "duty detector, tail_dac, replica and reference"))
BIT_RATE_GBPS = 16.0


def has_power(rows):
    """Whether the configuration holds the power rows; some of them without the rest is an error."""
    names = {row["name"] for row in rows}
    found = [name for name, _ in POWER_ROWS if name in names]
    if found and len(found) < len(POWER_ROWS):
        missing = [name for name, _ in POWER_ROWS if name not in names]
        raise DatasheetError(f"the configuration has power rows but not {', '.join(missing)}")
    return bool(found)


def power_lines(corners, values):
    """The power table's lines: each supply group at each corner (mW), their sum and the energy per bit."""
    table, totals = [], dict.fromkeys(corners, 0.0)
    for name, about in POWER_ROWS:
        cells = []
        for corner in corners:
            entry = values.get((name, corner))
            if entry is None:
                raise DatasheetError(f"values file has no figure of {name} at {corner}")
            if entry["unit"] not in ("", "mW"):
                raise DatasheetError(f"{name} at {corner} is in {entry['unit']}, not mW")
            if not entry["value"] >= 0:
                raise DatasheetError(f"{name} at {corner} is {entry['value']}, a supply that takes power in")
            totals[corner] += entry["value"]
            cells.append(f"{entry['value']:.2f}")
        table.append([about, *cells])
    table.append(["sum of the groups", *(f"{totals[corner]:.2f}" for corner in corners)])
    table.append(["energy (pJ/bit)", *(f"{totals[corner] / BIT_RATE_GBPS:.3f}" for corner in corners)])
    return table


def power_table(corners, values):
    text = [".. list-table:: Supply power by block group over the compared window (mW, schematic)",
            "   :header-rows: 1", ""]
    for cells in [["Group", *corners]] + power_lines(corners, values):
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def cell_text(cell):
    # a cell of punctuation alone, such as %, reads as a section rule in reStructuredText
    return "\\" + cell if cell and not any(character.isalnum() for character in cell) else cell


def list_table(title, corners, lines):
    heads = ["Row", "About", "Limit", "Unit", *corners, "Source", "Status"]
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [heads] + [[line["name"], line["about"], line["limit"], line["unit"], *line["corners"],
                             line["source"], line["status"]] for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell_text(cell)}" if cell else "     -" for cell in cells[1:]]
    return text + [""]


def document(corners, lines, run, values=None):
    text = [
        ".. generated by gialt/datasheet.py from the values.csv of the run below; edit the generator, not this file",
        "",
        f":Run: {run}",
        "",
        "An empty cell is a corner at which the row is not judged, and none marks a figure that no",
        "bench has made yet. A row listed as pending gives the first clause of its reason.",
        "",
    ]
    text += list_table("Rows of the specification", corners, [line for line in lines if line["locked"]])
    own = [line for line in lines if not line["locked"]]
    if own:
        text += list_table("Rows of the project's own", corners, own)
    if values is not None:
        text += power_table(corners, values)
    return "\n".join(text)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.datasheet", description=__doc__)
    parser.add_argument("--values", type=Path, required=True, help="values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values file, named in the tables")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(arguments)
    if not options.run.strip():
        parser.error("--run must name the run")

    config_name, corners, rows = load_config(options.config)
    values = read_values(options.values)
    lines = table_rows(corners, rows, values, read_pending(options.pending, config_name))
    options.out.write_text(document(corners, lines, options.run.strip(), values if has_power(rows) else None))
    unmet = [line["name"] for line in lines if line["status"].startswith("unmet")]
    waiting = [line["name"] for line in lines if line["status"].startswith("not measured")]
    print(f"{options.out}: {len(lines)} lines, unmet {', '.join(unmet) or 'none'}, "
          f"not measured {', '.join(waiting) or 'none'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as failure:
        print(f"datasheet rows failed: {failure}", file=sys.stderr)
        sys.exit(1)
