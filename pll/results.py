# Results table from a sign-off run

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
BEGIN = "<!-- results begin: written by python3 -m pll.results, do not edit by hand -->"
END = "<!-- results end -->"
RST_BEGIN = ".. results begin: written by python3 -m pll.results, do not edit by hand"
RST_END = ".. results end"

SOURCES = {
    "loop": "transistors, extracted divider",
    "model": "model",
    "loop_gain": "model",
    "ring": "schematic",
    "ring_hold": "schematic",
    "dtc": "schematic",
    "bbpd": "schematic",
    "pfd": "schematic",
    "pump": "schematic, ring's gain",
    "bias": "schematic",
    "divider": "extracted divider",
    "p_window": "extracted divider, register schematic",
    "dtc_timing": "extracted divider",
    "power": "extracted divider, rest schematic",
    "logic": "RTL in Icarus",
    "flow": "routed pll_ctrl",
}


class ResultsError(Exception):
    """A run's values or the limits can't be read"""


def rows_of(config):
    """Spec rows of a configuration and its includes, in file order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    """Values by (row, corner); a sampled row keeps its worst sample later."""
    if not path.is_file():
        raise ResultsError(f"no values file at {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns row, where and value")
        for line in reader:
            corner = re.split(r"[#/ ]", line["where"])[0]
            try:
                value = float(line["value"])
            except ValueError:
                raise ResultsError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}") from None
            values.setdefault((line["row"], corner), []).append(value)
    return values


def pending_rows(path):
    keys = set()
    for line in path.read_text().splitlines():
        match = re.match(r"pll:spec:(\w+)", line)
        if match:
            keys.add(match.group(1))
    return keys


def worst(row, samples):
    return max(samples) if "max" in row else min(samples)


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


COUNTS = {"flag", "failures", "cases", "outputs", "violations", "moduli"}


def figure_text(value, unit):
    """A count as a whole number, any other figure to three digits."""
    if unit in COUNTS and float(value).is_integer():
        return f"{int(value)}"
    return number(value)


def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    text = f"{value:.{min(digits, 3)}f}"
    return text.replace("-", "−")


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {figure_text(row['min'], unit)} {unit}")
    if "max" in row:
        parts.append(f"at most {figure_text(row['max'], unit)} {unit}")
    return " and ".join(parts).strip()


def cells(rows, values, pending):
    """Row label, limit, one text a corner and the source, for every row."""
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        texts = []
        for corner in CORNERS:
            samples = values.get((row["name"], corner))
            if not samples:
                texts.append("–")
                continue
            value = worst(row, samples)
            text = figure_text(value, row.get("unit", ""))
            if len(samples) > 1:
                text += f" (worst of {len(samples)})"
            if not meets(row, value):
                text += " (unmet)" if not row.get("stretch") else " (stretch unmet)"
            texts.append(text)
        stretch = row.get("stretch") and "(stretch)" not in row.get("about", "")
        name = row["name"] + (" (stretch)" if stretch else "")
        if row["name"] in pending:
            name += ", pending"
        label = f"{row.get('about', '')} ({name})"
        lines.append((label, limit_text(row), texts, SOURCES.get(bench, bench)))
    return lines


def table(rows, values, pending):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for label, limit, texts, source in cells(rows, values, pending):
        lines.append(f"| {label} | {limit} | " + " | ".join(texts) + f" | {source} |")
    return "\n".join(lines)


def rst_table(rows, values, pending, caption):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "   :widths: 30 12 " + "9 " * len(CORNERS) + "13", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for label, limit, texts, source in cells(rows, values, pending):
        lines += [f"   * - {label}", f"     - {limit}"] + [f"     - {text}" for text in texts] + [f"     - {source}"]
    return "\n".join(lines)


def rewrite(path, text, begin=BEGIN, end=END):
    content = path.read_text()
    if content.count(begin) != 1 or content.count(end) != 1:
        raise ResultsError(f"{path} must hold the results markers once each")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README's results table from a sign-off run")
    parser.add_argument("run", type=Path, help="the run's build/signoff folder")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--name", default="the sign-off run", help="the run's name in the datasheet's caption")
    options = parser.parse_args(argv)

    rows = rows_of(ROOT / "signoff" / "pll.toml")
    values = read_values(options.run / "pll" / "spec" / "values.csv")
    pending = pending_rows(ROOT / "signoff" / "pending")
    rewrite(options.readme, table(rows, values, pending))
    print(f"results table of {len(rows)} rows written to {options.readme}")
    caption = f"Every row of the loop's sign-off at five corners, {options.name}"
    rewrite(options.datasheet, "\n" + rst_table(rows, values, pending, caption) + "\n", RST_BEGIN, RST_END)
    print(f"results table of {len(rows)} rows written to {options.datasheet}")


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        sys.exit(f"results: {error}")
