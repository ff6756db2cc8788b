#!/usr/bin/env python3
"""Model records too long for CI: trim transfer, residual under mismatch, noise against code.

Every figure printed here comes from the model, fed by the block figures that the model bench
wrote at one corner (blocks.json in its run folder).
"""
import argparse
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agatrim  # noqa: E402

# block mismatch record at tt, 16 samples (doc/notes/block_mismatch.md)
OPAMP_OFFSET_SIGMA = 0.996e-3
COMPARATOR_OFFSET_SIGMA = 2.76e-3
UPSTREAM_OFFSET = 4e-3
TRIM_GAIN = 32

# smallest closed-loop bandwidth at gain 32 over the corners, the ac bench in CI
BANDWIDTH = 1.076e6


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


def comparator_noise(blocks, temp_c):
    """Stage output noise over the gain-32 bandwidth, as the comparator sees it (an estimate)."""
    density = agatrim.input_noise(agatrim.CODES - 1, blocks)
    return density * agatrim.closed_loop_gain(blocks, TRIM_GAIN) * math.sqrt(math.pi / 2 * BANDWIDTH)


def residual_record(blocks, draws, seed, temp_c):
    rng = np.random.default_rng(seed)
    noise = comparator_noise(blocks, temp_c)
    gain = agatrim.closed_loop_gain(blocks, TRIM_GAIN)
    residuals = []
    for _ in range(draws):
        upstream = UPSTREAM_OFFSET * rng.choice([-1, 1])
        opamp = blocks["opamp_offset"] + rng.normal(0.0, OPAMP_OFFSET_SIGMA)
        comparator = blocks["comparator_offset"] + rng.normal(0.0, COMPARATOR_OFFSET_SIGMA)
        offset = agatrim.offset_before(upstream, opamp, TRIM_GAIN)
        code = agatrim.sar_search(offset, blocks, TRIM_GAIN, comparator, noise, rng)
        residuals.append(agatrim.residual(offset, code, blocks) * gain)
    residuals = np.array(residuals)
    return [
        f"residual over {draws} draws, seed {seed} (model, output-referred at gain 32)",
        f"  op-amp offset sigma {OPAMP_OFFSET_SIGMA * 1e3:.3f} mV, comparator offset sigma"
        f" {COMPARATOR_OFFSET_SIGMA * 1e3:.2f} mV, upstream offset +-{UPSTREAM_OFFSET * 1e3:.0f} mV",
        f"  comparator decision noise {noise * 1e3:.3f} mV rms (estimate)",
        f"  mean {np.mean(residuals) * 1e3:.3f} mV, sigma {np.std(residuals) * 1e3:.3f} mV,"
        f" worst {np.max(np.abs(residuals)) * 1e3:.3f} mV",
        f"  over 20 mV: {int(np.sum(np.abs(residuals) > 20e-3))} of {draws}",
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", help="blocks.json of a model bench run")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="PNG of the transfer against the transistors")
    parser.add_argument("--stage", help="command.log of the same run, for the transistor points")
    arguments = parser.parse_args()

    blocks = load(arguments.blocks)
    temp = blocks["temp_c"]
    lines, codes, shifts = transfer_record(blocks)
    lines += residual_record(blocks, arguments.draws, arguments.seed, temp)
    lines += noise_record(blocks, temp)
    print("\n".join(lines))

    if arguments.plot:
        if not arguments.stage:
            raise SystemExit("--plot needs --stage")
        figures = {}
        for line in pathlib.Path(arguments.stage).read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.startswith("stage_range_"):
                figures[name] = float(value)
        try:
            stage = {"pos32": figures["stage_range_pos_mv"], "neg32": -figures["stage_range_neg_mv"],
                     "pos8": figures["stage_range_pos8_mv"], "neg8": -figures["stage_range_neg8_mv"]}
        except KeyError as missing:
            raise SystemExit(f"{arguments.stage}: no figure {missing}")
        plot(arguments.plot, codes, shifts, stage, blocks["corner"])


if __name__ == "__main__":
    main()
