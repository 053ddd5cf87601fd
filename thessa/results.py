import argparse
import csv
import sys
import tomllib
from pathlib import Path


class ResultsError(Exception):
    pass


def limits(config):
    """Rows of a sign-off configuration and the files it includes, by name."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = {}
    for included in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(limits(Path(included)))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst(row, values):
    """The (value, where) pair furthest toward failing the row's limit."""
    if not values:
        raise ResultsError(f"row {row['name']} has no values")
    if "max" in row:
        return max(values, key=lambda pair: pair[0])
    if "min" in row:
        return min(values, key=lambda pair: pair[0])
    raise ResultsError(f"row {row['name']} has neither min nor max")


def met(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no header of row, where, value, unit, netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: value {line['value']!r} of row {line['row']}") from None
            values.setdefault(line["row"], []).append((value, line["where"], line["netlist"]))
    return values


# command benches print figures that come from neither netlist that signoff
# names, and the logic's benches run once whatever the corner is called
SOURCES = {
    "model_sndr": ("model", None),
    "model_agree": ("model and schematic", None),
    "decimator": ("RTL", "none, logic"),
    "reset": ("RTL", "none, logic"),
    "flow": ("routed layout", "slow and fast"),
}


def entries(rows, values, run):
    """Row, limit, figure, corner, source, status and run of every row, in the rows' order."""
    lines = []
    for name, row in rows.items():
        bound = " and ".join(word for word in (
            f"≥ {row['min']:g}" if "min" in row else "", f"≤ {row['max']:g}" if "max" in row else "") if word)
        bound += f" {row.get('unit', '')}".rstrip()
        if name not in values:
            lines.append((name, bound, "no value", "", "", "open", ""))
            continue
        value, where = worst(row, [(value, (where, netlist)) for value, where, netlist in values[name]])
        status = "met" if met(row, value) else "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        source, corner = SOURCES.get(row["figure"].split(".")[0], (where[1], None))
        lines.append((name, bound, f"{value:.6g}", corner or where[0], source, status, run))
    return lines


HEADINGS = ("Row", "Limit", "Figure", "Corner", "Source", "Status", "Run")


def table(rows, values, run):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    for entry in entries(rows, values, run):
        lines.append("|" + "|".join(f" {cell} " if cell else " " for cell in entry) + "|")
    return "\n".join(lines)


def list_table(rows, values, run):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entry in [HEADINGS] + entries(rows, values, run):
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}".rstrip() for cell in entry[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thessa.results")
    parser.add_argument("--config", default="signoff/thessa.toml")
    parser.add_argument("--values", default="build/signoff/thessa/spec/values.csv")
    parser.add_argument("--run", required=True, help="the run that made the values, as printed in the table")
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown")
    arguments = parser.parse_args(argv)
    try:
        write = list_table if arguments.format == "rst" else table
        print(write(limits(arguments.config), read_values(arguments.values), arguments.run))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"thessa.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
