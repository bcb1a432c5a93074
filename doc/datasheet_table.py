"""Row tables of the datasheet and the README, from the values of whole signoff runs.

usage: python3 doc/datasheet_table.py [--run build/signoff/jura_probe] [--blocks build/signoff]
The drawn blocks' own runs are read from BLOCKS/NAME for each name in BLOCKS below.
Writes doc/rows.rst (included by the datasheet) and the same table in Markdown between the README's
row markers.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "fs_cold_hv", "ff_hot", "ss_hot_lv")
SOURCE = {
    "model": "model",
    "logic": "RTL and gates",
    "flow": "routed layout",
}
BLOCKS = {
    "drccm_core": "drawn core alone",
    "precharge": "drawn precharge alone",
    "pad_switch": "drawn pad switch alone",
    "pad_esd": "drawn ESD path alone",
    "voltage_sense": "drawn voltage sense alone",
    "supply_clamp": "drawn supply clamp alone",
}
TRANSISTORS = "transistors, drawn blocks extracted"
README_START = "<!-- rows written by doc/datasheet_table.py -->"
README_END = "<!-- end of rows -->"


def load_rows(config: Path) -> list[dict]:
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(Path(include))
    return rows + list(data.get("spec", []))


def load_values(run: Path) -> dict:
    """Values of each row by the place that produced it, as signoff wrote them."""
    values = {}
    with open(run / "spec/values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def meets(row: dict, value: float) -> bool:
    if math.isnan(value):
        return False
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def worst(row: dict, values: list[float]) -> float:
    """The value farthest on the wrong side: the lowest for a lower bound, else the highest."""
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def cells(row: dict, found: list) -> tuple[list[str], str]:
    """One text per corner and the row's status."""
    by_corner = {}
    for where, value in found:
        corner = where.split(",")[0].split(" sample")[0].strip()
        if corner not in CORNERS:
            raise ValueError(f"row {row['name']}: unknown place '{where}'")
        by_corner.setdefault(corner, []).append(value)
    texts = []
    for corner in CORNERS:
        if corner in by_corner:
            texts.append(f"{worst(row, by_corner[corner]):.5g}")
        else:
            texts.append("")
    if not by_corner:
        return texts, "not measured"
    every = [value for values in by_corner.values() for value in values]
    status = "met" if all(meets(row, value) for value in every) else "missed"
    if row.get("stretch"):
        status += " (stretch, gates nothing)"
    return texts, status


def table(rows: list[dict], values: dict, source_of) -> list[list[str]]:
    lines = []
    for row in rows:
        texts, status = cells(row, values.get(row["name"], []))
        lines.append([row["name"], limit_text(row), *texts, source_of(row), status])
    return lines


def source(row: dict) -> str:
    bench = row["figure"].split(".")[0]
    return SOURCE.get(bench, TRANSISTORS)


def rst(lines: list[list[str]]) -> str:
    header = ["row", "limit", *CORNERS, "from", "status"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def markdown(lines: list[list[str]]) -> str:
    header = ["row", "limit", *CORNERS, "from", "status"]
    out = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/signoff/jura_probe"))
    parser.add_argument("--blocks", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("doc/rows.rst"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    args = parser.parse_args()

    lines = table(load_rows(Path("signoff/jura_probe.toml")), load_values(args.run), source)
    for block, label in BLOCKS.items():
        lines += table(load_rows(Path(f"signoff/{block}.toml")), load_values(args.blocks / block),
                       lambda row, label=label: label)
    note = ".. Generated by doc/datasheet_table.py from the runs named in the datasheet; do not edit.\n\n"
    args.out.write_text(note + rst(lines))

    readme = args.readme.read_text()
    start, end = readme.find(README_START), readme.find(README_END)
    if start < 0 or end < start:
        raise ValueError(f"{args.readme} has no row markers")
    args.readme.write_text(readme[:start + len(README_START)] + "\n" + markdown(lines) + readme[end:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
