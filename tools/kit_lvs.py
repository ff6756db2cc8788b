#!/usr/bin/env python3
"""Runs the kit's own KLayout LVS on a drawn cell, outside sign-off.

usage: kit_lvs.py CELL   (from the project root, after the cell is drawn into build/gds)
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kit_netlist(cell):
    # the kit deck reads m, r and c cards, and extracts every ptap1 and ntap1 as a device
    # between its rail and the substrate or well, so bodies move to those nets
    lines = []
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        line = line.split("$")[0].rstrip()
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][:2] in ("XM", "XR", "XC"):
            fields[0] = fields[0][1:]
        if fields[0].startswith("M"):
            fields[4] = "well" if "pmos" in fields[5] else "sub"
        elif fields[0].startswith("R") and "rppd" in fields:
            fields[3] = "sub"
        elif fields[0] == ".ends":
            lines.append("Rptap avss sub ptap1 A=3p P=8u")
            lines.append("Rntap avdd well ntap1 A=3p P=8u")
        lines.append(" ".join(fields))
    return "\n".join(lines + [".end"]) + "\n"


def main(cell):
    run = ROOT / "build" / "kit_lvs" / cell
    run.mkdir(parents=True, exist_ok=True)
    netlist = run / f"{cell}.cir"
    netlist.write_text(kit_netlist(cell))
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run(
        [python, str(deck), f"--layout={ROOT / 'build' / 'gds' / f'{cell}.gds'}", f"--netlist={netlist}",
         f"--topcell={cell}", f"--run_dir={run}"],
        capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    outcome = [line for line in (result.stdout + result.stderr).splitlines() if "Outcome" in line]
    print(f"{cell}: {outcome[-1].split('|')[-2].strip() if outcome else 'no outcome line, see ' + str(run / 'run.log')}")
    return 0 if outcome and "PASS" in outcome[-1] else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
