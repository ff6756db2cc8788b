#!/usr/bin/env python3
"""Model bench: block decks at one corner feed the stage model, then the range deck checks it."""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agatrim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
LIBRARY_CELLS = ("opamp", "network", "converter", "idac", "mirror", "driver", "comparator",
                 "level_shift")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^(error|.*\bfatal\b|.*simulation\(s\) aborted|.*doAnalyses)", re.IGNORECASE)
SOURCE_RESISTANCE = 20.0
UPSTREAM_OFFSET = 4e-3
TRIM_GAIN = 32


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def spiceinit(folder):
    osdi = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def kept(line, source):
    """Drops the deck's own models, cells and supply parameters, and anchors its includes."""
    words = line.split()
    if not words:
        return line
    keyword = words[0].lower()
    if keyword == ".lib":
        return None
    if keyword == ".param" and len(words) > 1 and re.match(r"d?vdd=", words[1]):
        rest = [word for word in words[1:] if not re.match(r"d?vdd=", word)]
        return ".param " + " ".join(rest) if rest else None
    if keyword == ".include":
        target = words[1].strip("'\"")
        if pathlib.Path(target).stem in LIBRARY_CELLS and "cells" in target:
            return None
        if target == "sg13g2_stdcell.spice":
            kit = pathlib.Path(environment("PDK_ROOT"))
            return f".include {kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        return f".include {(source.parent / target).resolve()}"
    return line


def deck_text(source, params):
    lines = source.read_text().splitlines()
    body = [kept(line, source) for line in lines[1:]]
    head = [lines[0], f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    head += [f".param {name}={value:.9g}" for name, value in params.items()]
    return "\n".join(head + [line for line in body if line is not None]) + "\n"


def figures_of(log, wanted, name):
    figures = {}
    for line in log.splitlines():
        if FAILURE.match(line):
            raise BenchError(f"{name}: ngspice reports '{line.strip()}'")
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for figure in wanted:
        if figure not in figures:
            raise BenchError(f"{name}: no figure {figure}")
        if not math.isfinite(figures[figure]):
            raise BenchError(f"{name}: figure {figure} is {figures[figure]}")
    return figures


def simulate(folder, name, source, wanted, params=None):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(source, params or {}))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {run.returncode}, see {folder / name}.log")
    return figures_of(log, wanted, name)


def ladder_fractions(path):
    if not path.is_file():
        raise BenchError(f"{path}: no ladder transfer")
    values = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values.append(float(words[-1]))
        except ValueError as error:
            raise BenchError(f"{path}: unreadable line '{line}'") from error
    if len(values) != agatrim.CODES or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: {len(values)} codes, expected {agatrim.CODES}")
    return values


def block_figures(folder):
    network = simulate(folder, "network", DECKS / "network.sp",
                       ["r1a_ohm", "r1b_ohm", "ra_ohm", "rb_ohm", "rvi_ohm"])
    converter = simulate(folder, "converter", DECKS / "converter.sp", ["iref_a", "vb"])
    params = {"iref": converter["iref_a"], "vb": converter["vb"]}
    driver = simulate(folder, "driver", DECKS / "driver.sp",
                      ["v_in", "gain_src0", "gain_snk0", "gain_src1", "gain_snk1",
                       "rout_src_ohm", "rout_snk_ohm"], params)
    mirror = simulate(folder, "mirror", DECKS / "mirror.sp", ["ratio", "v_in"],
                      dict(params, v_driver_in=driver["v_in"]))
    ladder = simulate(folder, "idac", DECKS / "idac.sp", ["v_iref", "full_gain"],
                      dict(params, v_mirror_in=mirror["v_in"]))
    fractions = ladder_fractions(folder / "codes.txt")
    opamp = simulate(folder, "opamp_noise", DECKS / "opamp_noise.sp", ["noise_v"])
    network_noise = simulate(folder, "network_noise", DECKS / "network_noise.sp", ["noise_v"])
    trim = simulate(folder, "trimpath_noise", DECKS / "trimpath_noise.sp",
                    ["i_noise_0", "i_noise_64", "i_noise_255"])
    offset = simulate(folder, "opamp_offset", ROOT / "benches" / "blocks" / "opamp_offset.sp",
                      ["offset_mv"])
    comparator = simulate(folder, "comparator_offset",
                          ROOT / "benches" / "blocks" / "comparator_offset.sp", ["offset_mv"])

    vref = 1.2
    return {
        "vref": vref,
        "r_vi": network["rvi_ohm"],
        "r1a": network["r1a_ohm"],
        "r1b": network["r1b_ohm"],
        "ra": network["ra_ohm"],
        "rb": network["rb_ohm"],
        "r_source": SOURCE_RESISTANCE,
        "converter_gain": converter["iref_a"] * network["rvi_ohm"] / vref,
        "fractions": fractions,
        "ladder_full_gain": ladder["full_gain"],
        "mirror_gain": mirror["ratio"],
        "driver_gains": {key: driver[f"gain_{key}"] for key in ("src0", "snk0", "src1", "snk1")},
        "rout_source": driver["rout_src_ohm"],
        "rout_sink": driver["rout_snk_ohm"],
        "opamp_noise": opamp["noise_v"],
        "network_noise": network_noise["noise_v"],
        "trim_noise": {0: trim["i_noise_0"], 64: trim["i_noise_64"], 255: trim["i_noise_255"]},
        "opamp_offset": offset["offset_mv"] * 1e-3,
        "comparator_offset": comparator["offset_mv"] * 1e-3,
        "ladder_input_v": ladder["v_iref"],
    }


def stage_range(folder):
    """Signed input-referred shifts at full code from the whole-stage range deck."""
    stage = simulate(folder, "range", ROOT / "benches" / "range.sp",
                     ["zero32", "pos32", "neg32", "zero8", "pos8", "neg8",
                      "gain32_dc", "gain8_dc"])
    return {
        "pos32": (stage["pos32"] - stage["zero32"]) / stage["gain32_dc"],
        "neg32": (stage["neg32"] - stage["zero32"]) / stage["gain32_dc"],
        "pos8": (stage["pos8"] - stage["zero8"]) / stage["gain8_dc"],
        "neg8": (stage["neg8"] - stage["zero8"]) / stage["gain8_dc"],
    }


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    spiceinit(folder)

    blocks = block_figures(folder)
    positive, negative = agatrim.cancellation_range(blocks)
    stage = stage_range(folder)
    error = agatrim.range_error_pct([(positive, stage["pos32"]), (negative, stage["neg32"]),
                                     (positive, stage["pos8"]), (negative, stage["neg8"])])

    offset = agatrim.offset_before(UPSTREAM_OFFSET, blocks["opamp_offset"], TRIM_GAIN)
    code = agatrim.sar_search(offset, blocks, TRIM_GAIN, blocks["comparator_offset"])
    left = agatrim.residual(offset, code, blocks)
    noise_zero = agatrim.input_noise(0, blocks)
    noise_full = agatrim.input_noise(agatrim.CODES - 1, blocks)

    (folder / "blocks.json").write_text(json.dumps(dict(blocks, temp_c=temp, corner=environment("SIGNOFF_CORNER")), indent=1) + "\n")
    printed = {
        "range_err_pct": error,
        "model_range_pos_mv": positive * 1e3,
        "model_range_neg_mv": abs(negative) * 1e3,
        "stage_range_pos_mv": stage["pos32"] * 1e3,
        "stage_range_neg_mv": abs(stage["neg32"]) * 1e3,
        "stage_range_pos8_mv": stage["pos8"] * 1e3,
        "stage_range_neg8_mv": abs(stage["neg8"]) * 1e3,
        "lsb_uv": positive / (agatrim.CODES - 1) * 1e6,
        "offset_before_mv": abs(offset) * 1e3,
        "code": code,
        "residual_mv": abs(left) * agatrim.closed_loop_gain(blocks, TRIM_GAIN) * 1e3,
        "noise_nv": noise_zero * 1e9,
        "noise_full_nv": noise_full * 1e9,
        "rise_db": agatrim.noise_rise_db(blocks),
        "converter_gain": blocks["converter_gain"],
        "ladder_full_gain": blocks["ladder_full_gain"],
        "mirror_gain": blocks["mirror_gain"],
        "r1a_ohm": blocks["r1a"],
        "r_vi_ohm": blocks["r_vi"],
        "opamp_noise_nv": blocks["opamp_noise"] * 1e9,
        "network_noise_nv": blocks["network_noise"] * 1e9,
        "switch_noise_nv": agatrim.switch_noise(blocks, temp) * 1e9,
        "comparator_offset_mv": blocks["comparator_offset"] * 1e3,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
