#!/usr/bin/env python3
"""Run a plain ngspice deck at one corner, outside signoff, in its own run folder."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "libs.tech/ngspice/models"

# process, res/cap/hbt, vdd, temp, dvdd: the same corners as signoff/corners.limits.toml
CORNERS = {
    "tt": ("tt", "typ", 3.3, 27, 1.2),
    "ss_hot": ("ss", "wcs", 3.0, 125, 1.08),
    "ss_cold": ("ss", "wcs", 3.0, -40, 1.08),
    "ff_cold": ("ff", "bcs", 3.6, -40, 1.32),
    "ff_hot": ("ff", "bcs", 3.0, 125, 1.32),
}


def spiceinit(pdk: pathlib.Path) -> str:
    osdi = pdk / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath {pdk / MODELS} {pdk / 'libs.ref/sg13g2_stdcell/spice'} )")
    return "\n".join(lines) + "\n"


def localise(deck: pathlib.Path, corner: str, supply=None) -> str:
    process, rc, vdd, temp, dvdd = CORNERS[corner]
    vdd = supply if supply is not None else vdd
    text = deck.read_text().splitlines()
    out = [text[0], f".temp {temp}"]
    for line in text[1:]:
        low = line.lower()
        if low.startswith(".lib") and "cornermos" in low:
            line = re.sub(r"mos_tt", f"mos_{process}", line)
        elif low.startswith(".lib") and re.search(r"corner(res|cap|hbt)", low):
            line = re.sub(r"_typ\b", f"_{rc}", line)
        elif low.startswith(".include") or low.startswith(".inc "):
            word, path = line.split(None, 1)
            path = path.strip().strip('"')
            if not os.path.isabs(path) and (deck.parent / path).exists():
                line = f"{word} {(deck.parent / path).resolve()}"
        elif low.startswith(".temp"):
            continue
        elif low.startswith(".param"):
            line = re.sub(r"\bvdd\s*=\s*[^\s{}]+", f"vdd={vdd}", line)
            line = re.sub(r"\bdvdd\s*=\s*[^\s{}]+", f"dvdd={dvdd}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    args = parser.parse_args()
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    deck = pathlib.Path(args.deck).resolve()
    name = f"{deck.stem}_{args.corner}" + (f"_vdd{args.vdd:g}" if args.vdd is not None else "")
    run = ROOT / "build/spice" / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit(pdk))
    (run / "run.sp").write_text(localise(deck, args.corner, args.vdd))
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run / "run.log").write_text(result.stdout)
    sys.stdout.write(result.stdout)
    failed = result.returncode != 0 or re.search(r"^\s*error|no convergence|timestep too small", result.stdout, re.I | re.M)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
