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
    include = data.get("include")
    if include:
        rows.update(rows_of(pathlib.Path(include)))
    for row in data.get("spec", []):
        rows[row.get("about", row["name"])] = row
    return rows


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split(" | ")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--config", default="signoff/agatrim.toml")
    arguments = parser.parse_args()

    rows = rows_of(pathlib.Path(arguments.config))
    lines = pathlib.Path(arguments.table).read_text().splitlines()
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 3:
        sys.exit(f"{arguments.table}: no table")
    print(table[0] + " Netlist |")
    print(table[1] + "---|")
    for line in table[2:]:
        about = cells(line)[0].replace("\\|", "|")
        if about not in rows:
            sys.exit(f"{arguments.table}: row '{about}' is not in {arguments.config}")
        bench = rows[about]["figure"].split(".")[0]
        print(f"{line} {NETLIST.get(bench, STAGE)} |")


if __name__ == "__main__":
    main()
