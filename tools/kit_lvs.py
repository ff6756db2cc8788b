#!/usr/bin/env python3
"""Runs the kit's own KLayout LVS on a drawn cell, outside sign-off.

usage: kit_lvs.py CELL   (from the project root, after the cell is drawn into build/gds)
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kit_length(fields):
    # the kit deck reports a bent rppd's l as its first stripe plus one w, and the pcell moves
    # the contacts into the end stripes when ps is under 0.4 um and there are more than two
    size = {k: float(v.rstrip("u")) for k, v in (f.split("=") for f in fields if "=" in f)}
    w, l, bends, space = size["w"], size["l"], int(size.get("b", 0)), size.get("ps", 0.18)
    if bends == 0:
        return fields
    stripes = bends + 1
    if space < 0.4 - 1e-9 and stripes > 2:
        push = w + 0.2
        l += push - (int(2 * push / stripes / 0.005 + 1e-6) * 0.005 + 0.005)
    return [f"l={l + w:.3f}u" if f.startswith("l=") else f for f in fields]


def tap_sizes(extracted):
    # the schematics have no tap devices, so their area and perimeter come from the kit's extraction
    sizes = {}
    for line in extracted.read_text().splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[3] in ("ptap1", "ntap1"):
            sizes[fields[3]] = " ".join(fields[4:])
    return sizes


def kit_netlist(cell, taps):
    # the kit deck reads m, r and c cards, and extracts every ptap1 and ntap1 as a device
    # between its rail and the substrate or well, so bodies move to those nets
    lines = []
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        line = line.split("$")[0].rstrip()
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_hv_"):
            fields[0] = "M" + fields[0][1:]
            fields[4] = "well" if "pmos" in fields[5] else "sub"
        elif fields[0].startswith("X") and "rppd" in fields:
            fields[0] = "R" + fields[0][1:]
            fields[3] = "sub"
            fields = kit_length(fields)
        elif fields[0].startswith("X") and "cap_cmim" in fields:
            fields[0] = "C" + fields[0][1:]
        elif fields[0] == ".ends":
            lines.append(f"Rptap avss sub ptap1 {taps.get('ptap1', '')}".rstrip())
            if "well" in " ".join(lines):
                lines.append(f"Rntap avdd well ntap1 {taps.get('ntap1', '')}".rstrip())
        lines.append(" ".join(fields))
    return "\n".join(lines + [".end"]) + "\n"


def main(cell):
    run = ROOT / "build" / "kit_lvs" / cell
    run.mkdir(parents=True, exist_ok=True)
    netlist = run / f"{cell}.cir"
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, str(deck), f"--layout={ROOT / 'build' / 'gds' / f'{cell}.gds'}", f"--topcell={cell}",
               f"--run_dir={run}"]
    subprocess.run(command + ["--net_only"], capture_output=True, text=True)
    netlist.write_text(kit_netlist(cell, tap_sizes(run / f"{cell}_extracted.cir")))
    result = subprocess.run(command + [f"--netlist={netlist}"], capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    outcome = [line for line in (result.stdout + result.stderr).splitlines() if "Outcome" in line]
    print(f"{cell}: {outcome[-1].split('|')[-2].strip() if outcome else 'no outcome line, see ' + str(run / 'run.log')}")
    return 0 if outcome and "PASS" in outcome[-1] else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
