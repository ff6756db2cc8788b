#!/usr/bin/env python3
"""Types out signoff's spec table of a run with a column naming the netlist behind each row."""
import argparse
import pathlib
import sys
import tomllib

NETLIST = {
    "model": "model fed by block decks, drawn core extracted",
    "sar_tb": "logic",
    "sar_reset": "logic",
    "sar_flow": "routed SAR",
    "rules": "drawn GDS",
}
STAGE = "stage, drawn core extracted"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, by its about text."""
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        rows.update(rows_of(pathlib.Path(path)))
    for row in data.get("spec", []):
        rows[row.get("about", row["name"])] = row
    return rows


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split(" | ")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--config", default="signoff/agatrim.toml")
    parser.add_argument("--short", metavar="ROW", nargs="+",
                        help="only these rows, by name, with the row, limit, worst, corner and netlist")
    arguments = parser.parse_args()

    rows = rows_of(pathlib.Path(arguments.config))
    lines = pathlib.Path(arguments.table).read_text().splitlines()
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 3:
        sys.exit(f"{arguments.table}: no table")
    header = cells(table[0])
    if arguments.short:
        for column in ("Row", "Limit", "Worst", "Unit", "Where"):
            if column not in header:
                sys.exit(f"{arguments.table}: no column {column}")
        print("| Row | Limit | Worst | Corner | Netlist |")
        print("|---|---|---|---|---|")
    else:
        print(table[0] + " Netlist |")
        print(table[1] + "---|")
    found = set()
    for line in table[2:]:
        about = cells(line)[0].replace("\\|", "|")
        if about not in rows:
            sys.exit(f"{arguments.table}: row '{about}' is not in {arguments.config}")
        row = rows[about]
        netlist = NETLIST.get(row["figure"].split(".")[0], STAGE)
        if not arguments.short:
            print(f"{line} {netlist} |")
        elif row["name"] in arguments.short:
            found.add(row["name"])
            value = dict(zip(header, cells(line)))
            worst = f"{value['Worst']} {value['Unit']}".strip()
            print(f"| {value['Row']} | {value['Limit']} | {worst} | {value['Where']} | {netlist} |")
    missing = [name for name in arguments.short or [] if name not in found]
    if missing:
        sys.exit(f"{arguments.table}: no row named {', '.join(missing)}")


if __name__ == "__main__":
    main()
