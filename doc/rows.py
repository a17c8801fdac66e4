#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
# a drawn block's area has no corner
BOX = re.compile(r"the bounding box of \S+")


class Garbled(Exception):
    pass


def read_config(path, seen=()):
    """Corners, rows and each bench's drawn cells (those with a layout), includes first."""
    path = Path(path)
    if path.resolve() in seen:
        raise Garbled(f"{path} includes itself")
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Garbled(f"cannot read {path}: {error}")

    # included files first, as signoff adds them up
    included = config.get("include", [])
    corners, rows, drawn, benches = [], [], set(), {}
    for name in [included] if isinstance(included, str) else included:
        more = read_config(ROOT / name, (*seen, path.resolve()))
        corners += more[0]
        rows += more[1]
        drawn |= more[2]
        benches.update(more[3])
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    drawn |= {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = [cells] if isinstance(cells, str) else cells
    return corners, rows, drawn, benches


def read_values(path, rows, corners):
    units = {row["name"]: row.get("unit", "") for row in rows}
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise Garbled(f"cannot read {path}: {error.strerror}")
    with stream:
        table = csv.reader(stream)
        header = next(table, [])
        if missing := [name for name in COLUMNS if name not in header]:
            raise Garbled(f"{path}: no column {', '.join(missing)} in the header {','.join(header)!r}")
        found = {}
        for line in table:
            place = f"{path}:{table.line_num}"
            if not line:
                continue
            if len(line) != len(header):
                raise Garbled(f"{place}: {len(line)} fields where the header has {len(header)}")
            entry = dict(zip(header, line))
            name, where = entry["row"], entry["where"]
            if name not in units:
                raise Garbled(f"{place}: row {name!r} is in no [[spec]] of the configuration")
            corner = "box" if BOX.fullmatch(where) else re.split(r"[ ,]", where, maxsplit=1)[0]
            if corner != "box" and corner not in corners:
                raise Garbled(f"{place}: {where!r} names no corner of the configuration ({', '.join(corners)})")
            try:
                value = float(entry["value"])
            except ValueError:
                raise Garbled(f"{place}: value {entry['value']!r} of row {name} is not a number")
            if not math.isfinite(value):
                raise Garbled(f"{place}: value {entry['value']!r} of row {name} is not finite")
            if entry["unit"] != units[name]:
                raise Garbled(f"{place}: row {name} is in {entry['unit']!r} here but in {units[name]!r} in the configuration")
            figures = found.setdefault(name, {"netlists": [], "corners": {}})
            figures["corners"].setdefault(corner, []).append(value)
            if entry["netlist"] not in figures["netlists"]:
                figures["netlists"].append(entry["netlist"])
    return found


def limit(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:.7g} to {high:.7g}"
    elif low is not None:
        text = f"at least {low:.7g}"
    elif high is not None:
        text = f"at most {high:.7g}"
    else:
        text = "no limit"
    text = f"{text} {unit}".strip()
    return text + " (stretch)" * bool(row.get("stretch"))


def figure(values):
    if len(values) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g} to {max(values):.5g}"


def source(row, netlists, drawn):
    about = row.get("about", "")
    if re.match(r"(model|cocotb with the model)\b", about):
        return "model"
    cells = drawn.get(row.get("figure", "").split(".")[0], [])
    if netlists == ["configured"] and ":" in about:
        text = about.split(":")[0]
        return f"{text}, {', '.join(cells)} extracted" if cells else text
    text = ", ".join({"layout": "extracted"}.get(netlist, netlist) for netlist in netlists)
    return f"{text}, {', '.join(cells)} extracted" if cells and text == "schematic" else text


def tabulate(rows, corners, found, drawn):
    table, absent = [], []
    for row in rows:
        name = row["name"]
        if name in found and "box" in found[name]["corners"]:
            cells = [f"{figure(found[name]['corners']['box'])} (bounding box, no corner)"] + [""] * (len(corners) - 1)
            netlist = source(row, found[name]["netlists"], drawn)
        elif name in found:
            cells = [figure(found[name]["corners"][corner]) if corner in found[name]["corners"] else "" for corner in corners]
            netlist = source(row, found[name]["netlists"], drawn)
        else:
            absent.append(name)
            covered = row.get("corners", corners)
            cells = ["not run" if corner in covered else "" for corner in corners]
            netlist = ""
        table.append([name, row.get("about", ""), *cells, limit(row), netlist])
    return table, absent


def markdown(header, table, source):
    def cell(text):
        return text.replace("|", r"\|")

    output = [f"<!-- generated by doc/rows.py from {source} -->", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for name, *rest in table:
        output.append("| " + " | ".join([f"`{name}`", *map(cell, rest)]) + " |")
    return output


def restructured(header, table, source):
    def cell(text):
        text = re.sub(r"([\\*`|])", r"\\\1", text)
        return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)

    output = [f".. generated by doc/rows.py from {source}", "", ".. list-table::", "   :header-rows: 1", ""]
    for number, items in enumerate([header, *table]):
        if number:
            items = [f"``{items[0]}``", *map(cell, items[1:])]
        output.append(f"   * - {items[0]}".rstrip())
        output += [f"     - {item}".rstrip() for item in items[1:]]
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("form", choices=["md", "rst"])
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--config", default=ROOT / "signoff" / "pll.toml")
    arguments = parser.parse_args()

    try:
        corners, rows, drawn, benches = read_config(arguments.config)
        found = read_values(arguments.values, rows, corners)
    except Garbled as error:
        sys.exit(f"doc/rows.py: {error}")

    header = ["Row", "About", *[corner[:1].upper() + corner[1:] for corner in corners], "Limit", "Source"]
    drawn = {name: [cell for cell in cells if cell in drawn] for name, cells in benches.items()}
    table, absent = tabulate(rows, corners, found, drawn)
    write = markdown if arguments.form == "md" else restructured
    print("\n".join(write(header, table, arguments.values)))
    if absent:
        print(f"doc/rows.py: not run: {', '.join(absent)}", file=sys.stderr)


if __name__ == "__main__":
    main()
