#!/usr/bin/env python3
"""Generates the datasheet PNGs in doc/plots from the stage benches' own runs."""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.dont_write_bytecode = True
import thd  # noqa: E402

CONFIG = "signoff/agatrim.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NETLIST = "extracted op-amp, network and driver"
THD_FREQUENCY = 10e3
SIZE = (6.4, 4.0)
DPI = 100

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class PlotError(Exception):
    pass


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            pass
    return found


def figure(log, name):
    value = figures(log).get(name)
    if value is None or not math.isfinite(value):
        raise PlotError(f"{log}: no figure {name}, so the run stopped or a measure failed")
    return value


def caption(corner, deck):
    first = deck.read_text().splitlines()[0]
    if not first.startswith("* run at "):
        raise PlotError(f"{deck}: no corner on the first line")
    return f"corner {corner} ({first[len('* run at '):]}), {NETLIST}"


# sign-off runs

def simulate(bench, corner, out, reuse, cores):
    folder = out / f"{bench}_{corner}"
    runs = folder / "spec" / bench
    if not (reuse and runs.is_dir()):
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                   "-j", str(cores), "--out", str(folder)]
        print("==", " ".join(command), flush=True)
        with open(out / f"{bench}_{corner}.log", "w") as log:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        # exit 1 is also a missed row, which does not void the waveforms, so the run log decides
        if status > 1:
            raise PlotError(f"signoff sim {bench} at {corner} ended with exit {status}, see {log.name}")

    # a row with an at sweep names its folder after it (tt_vdd_3.0)
    candidates = sorted(path for path in runs.glob(f"{corner}*") if (path / "run.sp").is_file())
    exact = [path for path in candidates if path.name == corner]
    chosen = exact or candidates
    if len(chosen) != 1:
        raise PlotError(f"{runs}: expected one run at {corner}, found {len(chosen)}")
    run = chosen[0]
    if not (run / "run.log").is_file():
        raise PlotError(f"{run}: no run.log")
    return folder, run


def rerun(folder, run, check, vectors):
    wave = run / "plot_wave.txt"
    deck = run / "plot.sp"
    log = run / "plot.log"
    for stale in (wave, log):
        stale.unlink(missing_ok=True)

    # the data is written at the very end of the control section, so the run is left as sign-off
    # ran it, and by absolute path, because the deck changes into the project root before the run
    lines = (run / "run.sp").read_text().splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise PlotError(f"{run / 'run.sp'}: no .control section")
    lines[ends[-1]:ends[-1]] = ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave} " + " ".join(vectors)]
    deck.write_text("\n".join(lines) + "\n")

    # ngspice finds the kit's osdi models through the start-up file that sign-off left in the out folder
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), PDK="ihp-sg13g2")
    if not (folder / "spice" / ".spiceinit").is_file():
        raise PlotError(f"{folder / 'spice'}: no .spiceinit")
    print(f"== ngspice -b {deck.relative_to(ROOT)}", flush=True)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=environment,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise PlotError(f"{deck}: ngspice ended with exit {status}, see {log}")

    # the copy must reproduce the figure that the sign-off run printed
    expected = figure(run / "run.log", check)
    got = figure(log, check)
    if not math.isclose(got, expected, rel_tol=1e-3, abs_tol=1e-9):
        raise PlotError(f"{deck}: {check} = {got}, where the sign-off run gave {expected}")
    return read_table(wave, vectors)


def read_table(path, vectors):
    if not path.is_file():
        raise PlotError(f"{path}: no data written")
    text = path.read_text().splitlines()
    if not text:
        raise PlotError(f"{path}: empty")
    names = text[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in text[1:] if line.strip()]
    except ValueError:
        raise PlotError(f"{path}: unreadable values")
    if len(rows) < 16 or any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path}: {len(rows)} rows for {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: values that are not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in vectors if name not in columns]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")
    return names[0], columns


def save(plot, path):
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    print(f"== wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


# trim

TRIM_BITS = [f"v(t{bit}_a)" for bit in range(8, -1, -1)]
TRIM_VECTORS = ["v(outp)-v(outn)", "v(cal_a)", "v(done)"] + TRIM_BITS


def plot_trim(out, reuse, cores, target):
    folder, run = simulate("trim", "tt", out, reuse, cores)
    scale, data = rerun(folder, run, "residual_mv", TRIM_VECTORS)
    log = run / "run.log"
    half = figure(log, "logic_high") / 2
    start, done = figure(log, "t_cal"), figure(log, "t_done")
    residual = figure(log, "residual_mv")

    seconds = data[scale]
    bits = [data[name] > half for name in TRIM_BITS]
    magnitude = sum(bit * 2 ** (7 - index) for index, bit in enumerate(bits[1:]))
    code = np.where(bits[0], -magnitude, magnitude)
    shown = (seconds >= start - 2e-6) & (seconds <= done + 4e-6)
    if shown.sum() < 16:
        raise PlotError(f"{run}: too few points between the strobe and done")
    micro = seconds[shown] * 1e6

    plot, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=[3, 2])
    upper.plot(micro, data["v(outp)-v(outn)"][shown] * 1e3, color="tab:blue", linewidth=1)
    upper.set_ylabel("outp - outn (mV)")
    lower.step(micro, code[shown], where="post", color="tab:red", linewidth=1)
    lower.set_ylabel("trim code (LSB)")
    lower.set_xlabel("time (µs)")
    for axis in (upper, lower):
        axis.axvline(start * 1e6, color="gray", linestyle=":", linewidth=1)
        axis.axvline(done * 1e6, color="gray", linestyle="--", linewidth=1)
        axis.grid(True, alpha=0.3)
    final = int(code[seconds <= done + 2e-6][-1])
    lower.annotate(f"done, code {final:+d}", (done * 1e6, final), textcoords="offset points",
                   xytext=(-70, 8), fontsize=8)
    upper.set_title(f"Offset trim at gain 32, residual {residual:.2f} mV", fontsize=10)
    plot.text(0.5, 0.01, caption("tt", run / "run.sp"), ha="center", fontsize=8)
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, target)
    return f"trim tt, {run.relative_to(ROOT)}, residual_mv = {residual:g}, code = {figure(log, 'code'):g}"


# loop gain

LOOP_VECTORS = ["lgdm", "phdm"]


def plot_loop(out, reuse, cores, target):
    margins = {}
    for corner in CORNERS:
        folder, run = simulate("stability", corner, out, reuse, cores)
        margins[corner] = (figure(run / "run.log", "pm_dm_deg"), folder, run)
        print(f"== stability {corner}: pm_dm_deg = {margins[corner][0]:g}", flush=True)
    worst = min(margins, key=lambda corner: margins[corner][0])
    margin, folder, run = margins[worst]
    crossover = figure(run / "run.log", "fc_dm_mhz") * 1e6

    scale, data = rerun(folder, run, "pm_dm_deg", LOOP_VECTORS)
    frequency = data[scale]
    gain, phase = data["lgdm"], data["phdm"]
    phase_at = np.interp(crossover, frequency, phase)

    plot, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.semilogx(frequency, gain, color="tab:blue", linewidth=1)
    upper.axhline(0, color="gray", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    lower.semilogx(frequency, phase, color="tab:red", linewidth=1)
    lower.axhline(-180, color="gray", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.axvline(crossover, color="gray", linestyle="--", linewidth=1)
        axis.grid(True, which="both", alpha=0.3)
    upper.plot([crossover], [0], "o", color="black", markersize=4)
    upper.annotate(f"{crossover / 1e6:.1f} MHz", (crossover, 0), textcoords="offset points",
                   xytext=(6, 6), fontsize=8)
    lower.annotate("", (crossover, -180), (crossover, phase_at),
                   arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1})
    lower.annotate(f"PM {margin:.1f}°", (crossover, (phase_at - 180) / 2), textcoords="offset points",
                   xytext=(6, 0), fontsize=8, va="center")
    upper.set_title(f"Differential loop gain at gain 8, worst phase margin of {len(CORNERS)} corners",
                    fontsize=10)
    plot.text(0.5, 0.01, caption(worst, run / "run.sp"), ha="center", fontsize=8)
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, target)
    listed = ", ".join(f"{corner} {margins[corner][0]:g}" for corner in CORNERS)
    return f"stability {worst}, {run.relative_to(ROOT)}, pm_dm_deg by corner: {listed}"


# distortion

def spectrum(seconds, value, frequency):
    # the window of benches/post/thd.py: the last whole periods, mean removed, no taper
    step = np.diff(seconds).mean()
    periods = int(math.floor((seconds[-1] - seconds[0] + step) * frequency + 1e-6))
    count = int(round(periods / frequency / step))
    window = value[-count:] - value[-count:].mean()
    magnitude = np.abs(np.fft.rfft(window))
    bins = np.arange(len(magnitude)) * frequency / periods
    return bins, magnitude / magnitude[periods], periods


def plot_thd(out, reuse, cores, target):
    folder, run = simulate("thd", "tt", out, reuse, cores)
    try:
        seconds, value = thd.read_wave(run / "thd_wave.txt")
        result = thd.thd_dbc(seconds, value, THD_FREQUENCY)
    except thd.MeasureError as error:
        raise PlotError(str(error))
    bins, relative, periods = spectrum(seconds, value, THD_FREQUENCY)
    harmonics = [order for order in range(2, 11) if order * periods < len(relative)]
    own = 20 * math.log10(math.sqrt(sum(relative[order * periods] ** 2 for order in harmonics)))
    if abs(own - result) > 0.01:
        raise PlotError(f"spectrum gives {own:.3f} dBc where thd.py gives {result:.3f} dBc")
    printed = figure(run / "post.log", "thd_dbc")
    if abs(printed - result) > 0.01:
        raise PlotError(f"{run / 'post.log'}: thd_dbc = {printed}, where the waveform gives {result:.3f}")

    # two periods give 5 kHz bins, so the bins are drawn as lines and not joined
    level = 20 * np.log10(np.maximum(relative, 1e-15))
    floor = 20 * math.floor((min(level[order * periods] for order in harmonics) - 10) / 20)
    shown = bins <= (max(harmonics) + 0.5) * THD_FREQUENCY
    plot, axis = plt.subplots(figsize=SIZE)
    axis.vlines(bins[shown] / 1e3, floor, level[shown], color="tab:blue", linewidth=1.5)
    for order in harmonics:
        frequency, height = bins[order * periods] / 1e3, level[order * periods]
        axis.plot(frequency, height, "v", color="tab:red", markersize=4)
        axis.annotate(f"H{order}", (frequency, height), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=7)
    axis.set_ylim(floor, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Output spectrum, 10 kHz, 4 Vpp differential, gain 8, THD {result:.1f} dBc", fontsize=10)
    plot.text(0.5, 0.01, caption("tt", run / "run.sp"), ha="center", fontsize=8)
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, target)
    return f"thd tt, {run.relative_to(ROOT)}, thd_dbc = {printed:g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/plots", help="folder for the sign-off runs")
    parser.add_argument("--reuse", action="store_true", help="take the sign-off runs already in --out")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for signoff sim")
    options = parser.parse_args()

    out = (ROOT / options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        print("plots: signoff and ngspice must be on the path", file=sys.stderr)
        return 1

    began = time.monotonic()
    try:
        summary = [
            plot_trim(out, options.reuse, options.cores, plots / "trim_settling.png"),
            plot_loop(out, options.reuse, options.cores, plots / "loop_gain8.png"),
            plot_thd(out, options.reuse, options.cores, plots / "thd_spectrum.png"),
        ]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for line in summary:
        print("==", line)
    print(f"== {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
