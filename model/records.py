#!/usr/bin/env python3
"""Model records too long for CI: trim transfer, residual under mismatch, noise against code.

Every figure printed by `record` comes from the model, fed by the block figures that the model
bench wrote at one corner (blocks.json in its run folder) and by the rms of the decision noise
deck, which `noise-deck` runs on the same run's kit set-up and cells.
"""
import argparse
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agatrim  # noqa: E402
import bench  # noqa: E402

# Block mismatch, section "Results", 16 samples at tt, seed 0. The comparator's sigma is that
# of the comparator with offset storage, at the stage output.
OPAMP_OFFSET_SIGMA = 0.996e-3
COMPARATOR_OFFSET_SIGMA = 0.212e-3
UPSTREAM_OFFSET = 4e-3
TRIM_GAIN = 32
INNER_LIMIT = 5e-3
OUTER_LIMIT = 20e-3

DECISION_FIGURES = ("clk_v", "clkb_v", "preamp_gain", "preamp_pole_hz", "gain_10k",
                    "preamp_noise_mv", "stage_noise_mv", "decision_noise_mv")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no block figures, run the model bench first")
    blocks = json.loads(path.read_text())
    blocks["trim_noise"] = {int(code): value for code, value in blocks["trim_noise"].items()}
    return blocks


def transfer_record(blocks):
    codes, shifts = agatrim.transfer(blocks)
    dnl, inl = agatrim.linearity(codes, shifts)
    lines = [
        "transfer over 511 codes (model)",
        f"  shift at -255, 0, +255: {shifts[0] * 1e3:.4f} mV, {shifts[255] * 1e3:.4f} mV,"
        f" {shifts[-1] * 1e3:.4f} mV",
        f"  lsb: {(shifts[-1] - shifts[0]) / 510 * 1e6:.3f} uV",
        f"  dnl: worst {np.max(np.abs(dnl)):.4f} LSB, step from code {int(codes[np.argmax(np.abs(dnl))])}",
        f"  inl: worst {np.max(np.abs(inl)):.4f} LSB at code {int(codes[np.argmax(np.abs(inl))])}",
    ]
    return lines, codes, shifts


def decision_noise(run, folder):
    """Decision noise deck on the kit set-up and cells of one model bench run."""
    run = pathlib.Path(run).resolve()
    for name, file in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        if not (run / file).is_file():
            raise bench.BenchError(f"{run / file}: missing, run the model bench first")
        os.environ[name] = str(run / file)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(folder)
    figures = bench.simulate(folder, "decision_noise", bench.DECKS / "decision_noise.sp",
                             DECISION_FIGURES)

    # the deck holds cmpclk low, and a comparator left in its storage phase would read the
    # preamp with both inputs on outn
    if not figures["clk_v"] < 0.1 * figures["clkb_v"]:
        raise bench.BenchError(f"decision_noise: clk {figures['clk_v']:.3g} V, clkb"
                               f" {figures['clkb_v']:.3g} V, not the amplify phase")
    if not figures["preamp_gain"] > 1:
        raise bench.BenchError(f"decision_noise: preamp gain {figures['preamp_gain']:.3g}")
    for name in ("preamp_pole_hz", "preamp_noise_mv", "stage_noise_mv", "decision_noise_mv"):
        if not figures[name] > 0:
            raise bench.BenchError(f"decision_noise: {name} is {figures[name]}")
    return {name: figures[name] for name in DECISION_FIGURES}


def residual_record(blocks, draws, seed, noise):
    rng = np.random.default_rng(seed)
    residuals = agatrim.residual_draws(blocks, draws, rng, noise, OPAMP_OFFSET_SIGMA,
                                       COMPARATOR_OFFSET_SIGMA, (-UPSTREAM_OFFSET, UPSTREAM_OFFSET),
                                       TRIM_GAIN)
    summary = agatrim.residual_summary(residuals, INNER_LIMIT, OUTER_LIMIT)
    return [
        f"residual over {draws} draws, seed {seed} (model, output-referred at gain 32)",
        f"  op-amp offset {blocks['opamp_offset'] * 1e3:.3f} mV,"
        f" sigma {OPAMP_OFFSET_SIGMA * 1e3:.3f} mV",
        f"  comparator offset {blocks['comparator_offset'] * 1e3:.3f} mV,"
        f" sigma {COMPARATOR_OFFSET_SIGMA * 1e3:.2f} mV",
        f"  upstream offset +-{UPSTREAM_OFFSET * 1e3:.0f} mV",
        f"  decision noise {noise * 1e3:.3f} mV rms on every decision",
        f"  mean {summary['mean'] * 1e3:.3f} mV, sigma {summary['sigma'] * 1e3:.3f} mV,"
        f" worst {summary['worst'] * 1e3:.3f} mV",
        f"  within {INNER_LIMIT * 1e3:.0f} mV: {summary['within_inner'] * 100:.1f}%,"
        f" within {OUTER_LIMIT * 1e3:.0f} mV: {summary['within_outer'] * 100:.1f}%",
        f"  beyond {OUTER_LIMIT * 1e3:.0f} mV: {summary['beyond_outer_ppm']:.3g} ppm"
        " from a normal fit",
    ]


def noise_record(blocks, temp_c):
    lines = ["input-referred noise at 10 kHz against code, gain 32 (model)",
             f"  network {blocks['network_noise'] * 1e9:.2f} nV/rtHz, of which resistors"
             f" {agatrim.resistor_noise(blocks, 32, temp_c) * 1e9:.2f} and tap switches"
             f" {agatrim.switch_noise(blocks, temp_c) * 1e9:.2f}, op-amp"
             f" {agatrim.opamp_noise(blocks, 32) * 1e9:.2f} at the input"]
    for magnitude in (0, 16, 32, 64, 128, 192, 255):
        density = agatrim.input_noise(magnitude, blocks)
        lines.append(f"  code {magnitude:3d}: {density * 1e9:.2f} nV/rtHz")
    lines.append(f"  rise at full code: {agatrim.noise_rise_db(blocks):.3f} dB")
    return lines


def plot(path, codes, shifts, stage, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot(codes, shifts * 1e3, color="tab:blue", label="model, every code")
    for name, marker in (("32", "o"), ("8", "s")):
        axis.plot([-255, 255], [stage[f"neg{name}"], stage[f"pos{name}"]], marker, color="tab:red",
                  fillstyle="none", label=f"transistors, gain {name}")
    axis.set_xlabel("signed trim code")
    axis.set_ylabel("input-referred shift (mV)")
    axis.set_title(f"Cancellation range, {corner}, drawn core extracted")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


def stage_points(path):
    figures = {}
    for line in pathlib.Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("stage_range_"):
            figures[name] = float(value)
    try:
        return {"pos32": figures["stage_range_pos_mv"], "neg32": -figures["stage_range_neg_mv"],
                "pos8": figures["stage_range_pos8_mv"], "neg8": -figures["stage_range_neg8_mv"]}
    except KeyError as missing:
        raise SystemExit(f"{path}: no figure {missing}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("noise-deck", help="run the decision noise deck")
    deck.add_argument("run", help="run folder of a model bench run (header.spice, cells.spice)")
    deck.add_argument("folder", help="folder for the deck's own run")
    record = commands.add_parser("record", help="print the records of one model bench run")
    record.add_argument("blocks", help="blocks.json of a model bench run")
    record.add_argument("--decision-noise-mv", type=float, required=True,
                        help="rms at the comparator's decision, output-referred")
    record.add_argument("--draws", type=int, default=1000)
    record.add_argument("--seed", type=int, default=1)
    record.add_argument("--plot", help="PNG of the transfer against the transistors")
    record.add_argument("--stage", help="command.log of the same run, for the transistor points")
    arguments = parser.parse_args()

    if arguments.command == "noise-deck":
        figures = decision_noise(arguments.run, arguments.folder)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    if arguments.plot and not arguments.stage:
        raise SystemExit("--plot needs --stage")
    blocks = load(arguments.blocks)
    temp = blocks["temp_c"]
    lines, codes, shifts = transfer_record(blocks)
    lines += residual_record(blocks, arguments.draws, arguments.seed,
                             arguments.decision_noise_mv * 1e-3)
    lines += noise_record(blocks, temp)
    print("\n".join(lines))

    if arguments.plot:
        plot(arguments.plot, codes, shifts, stage_points(arguments.stage), blocks["corner"])


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError) as error:
        raise SystemExit(f"model records: {error}")
