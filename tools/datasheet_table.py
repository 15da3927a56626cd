"""The datasheet's results table: every row of the specification at every corner, from one signoff run."""

import argparse
import csv
import math
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ABOUT_LENGTH = 100
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by", re.M)
# benches that simulate no analog cells: the model, the logic in Icarus and Verilator, and the routed logic
LOGIC_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed"}


class DatasheetError(ValueError):
    pass


def merge(base, extra):
    for key, value in extra.items():
        if isinstance(value, list) and isinstance(base.get(key), list):
            base[key] = base[key] + value
        elif isinstance(value, dict) and isinstance(base.get(key), dict):
            merge(base[key], value)
        else:
            base[key] = value
    return base


def configuration(path):
    """The configuration with its includes, whose tables come ahead of the including file's own."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as stream:
        try:
            own = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    includes = own.pop("include", [])
    merged = {}
    for name in [includes] if isinstance(includes, str) else includes:
        # signoff names includes from the project's root; a path beside the file is taken first
        found = [base / name for base in (path.parent, ROOT) if (base / name).is_file()]
        if not found:
            raise DatasheetError(f"{path}: the include {name} is not found")
        merge(merged, configuration(found[0]))
    return merge(merged, own)


class Row:
    def __init__(self, entry, corners):
        try:
            self.name = entry["name"]
            self.bench, self.figure = entry["figure"].split(".", 1)
        except (KeyError, ValueError):
            raise DatasheetError(f"a [[spec]] entry lacks a name or a figure of the form bench.value: {entry}") from None
        self.least = entry.get("min")
        self.most = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch", False))
        self.corners = list(entry.get("corners", corners))
        unknown = [corner for corner in self.corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"row {self.name}: corners {' '.join(unknown)} are not in the configuration")

    def margin(self, value):
        margins = []
        if self.most is not None:
            margins.append(self.most - value)
        if self.least is not None:
            margins.append(value - self.least)
        return min(margins) if margins else None

    def worst(self, values):
        if self.least is None and self.most is None:
            return None
        return min(values, key=self.margin)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g}{unit}"
        if self.least is not None:
            return f"at least {self.least:g}{unit}"
        if self.most is not None:
            return f"at most {self.most:g}{unit}"
        return ""


def rows(config):
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise DatasheetError("the configuration names no [[corner]]")
    specified = [Row(entry, corners) for entry in config.get("spec", [])]
    if not specified:
        raise DatasheetError("the configuration holds no [[spec]] row")
    return corners, specified


def read_values(path, corners):
    """{row: {corner: [values]}} from a run's values.csv; samples and points of a corner share its list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header is not row,where,value,...")
        for line, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path}:{line}: the line has {'more' if None in record else 'fewer'} fields than the header")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{line}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: the value is not finite")
            corner = re.split(r"[ ,]", record["where"].strip(), maxsplit=1)[0]
            if corner not in corners:
                raise DatasheetError(f"{path}:{line}: '{record['where']}' names no corner of the configuration")
            found.setdefault(record["row"].strip(), {}).setdefault(corner, []).append(value)
    if not found:
        raise DatasheetError(f"{path}: no figures")
    return found


def source(run, row, corners):
    """model, RTL, routed, layout (lna_core extracted) or schematic, from the cells that the row's bench simulated."""
    if row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench]
    kinds = set()
    for corner in corners:
        folders = [Path(run, "spec", row.bench, corner)] + sorted(Path(run, "spec", row.bench).glob(f"{corner}_*"))
        for cells in (folder / "cells.spice" for folder in folders):
            if cells.is_file():
                extracted = EXTRACTED.findall(cells.read_text(errors="replace"))
                kinds.add("layout (" + ", ".join(sorted(extracted)) + ")" if extracted else "schematic")
    if len(kinds) != 1:
        raise DatasheetError(f"row {row.name}: the cells of bench {row.bench} are "
                             + ("missing from the run" if not kinds else "not the same at every corner"))
    return kinds.pop()


def number(value):
    if value.is_integer() and abs(value) < 1e4:
        return str(int(value))
    return f"{value:#.4g}"


def shorten(text):
    """The about text to its first clause, then without its last phrases while it is too long."""
    text = text.split("; ")[0].split(", so ")[0]
    while len(text) > ABOUT_LENGTH and ", " in text:
        text = text.rsplit(", ", 1)[0]
    if len(text) > ABOUT_LENGTH:
        text = text[:ABOUT_LENGTH].rsplit(" ", 1)[0] + " ..."
    return text


def result(run, row, values):
    """Cells of one row: figure at each corner, margin, status and source."""
    cells, margins, missing = {}, [], []
    for corner in row.corners:
        found = values.get(corner)
        if not found:
            cells[corner] = "not run"
            missing.append(corner)
            continue
        worst = row.worst(found)
        if worst is None:
            cells[corner] = number(found[0]) if len(found) == 1 else f"{number(min(found))} to {number(max(found))}"
        else:
            cells[corner] = number(worst)
            margins.append(row.margin(worst))
    stray = sorted(set(values) - set(row.corners))
    if stray:
        raise DatasheetError(f"row {row.name}: figures at {' '.join(stray)}, which the row does not cover")
    if len(missing) == len(row.corners):
        return {**cells, "margin": "", "status": "not run", "source": "model" if row.bench == "model" else ""}
    unit = f" {row.unit}" if row.unit else ""
    margin = min(margins) if margins else None
    if margin is None:
        status = "reported"
    elif margin < 0:
        status = "missed"
    elif missing:
        status = "not run at " + ", ".join(missing)
    else:
        status = "met"
    if row.stretch and margin is not None:
        status = f"stretch, {status}"
    shown = "" if margin is None or (missing and margin >= 0) else f"{margin:+.3g}{unit}"
    return {**cells, "margin": shown, "status": status, "source": source(run, row, row.corners)}


def table(run, config, run_text, command):
    corners, specified = rows(config)
    values = read_values(Path(run, "spec", "values.csv"), corners)
    unknown = sorted(set(values) - {row.name for row in specified})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {' '.join(unknown)}")
    about = (f"The figures are those of {run_text}. Where a row has mismatch samples or several operating points at a "
             "corner, the worst of them is given. The margin is the least distance to the limit over the corners, "
             "positive where the limit is met. In the source column, layout means that lna_core was extracted from "
             "its drawn layout and the other blocks were simulated from their schematics.")
    lines = [f".. Generated by tools/datasheet_table.py from {run_text}, with `{command}`. Do not edit.", "",
             "Results", "=======", "", *textwrap.wrap(about, 110), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Description", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Margin", "     - Status", "     - Source"]
    for row in specified:
        cells = result(run, row, values.get(row.name, {}))
        lines += [f"   * - ``{row.name}``", f"     - {shorten(row.about)}", f"     - {row.limit()}"]
        lines += [f"     - {cells.get(corner, '')}".rstrip() for corner in corners]
        lines += [f"     - {cells[key]}".rstrip() for key in ("margin", "status", "source")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff run, holding spec/values.csv")
    parser.add_argument("--run", dest="run_text", required=True, help="name of the run, printed in the table")
    parser.add_argument("--config", default=str(ROOT / "signoff/tabard_lna.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet_results.rst"))
    arguments = parser.parse_args(argv)
    command = "tools/datasheet_table.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    text = table(arguments.run, configuration(arguments.config), arguments.run_text, command)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet_table: {error}")
