#!/usr/bin/env python3
"""Total harmonic distortion of a differential output from a uniformly sampled waveform."""
import math
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wave(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise MeasureError(f"{path}:{number}: unreadable line")
        if len(values) < 2:
            raise MeasureError(f"{path}:{number}: expected time and value")
        rows.append(values[:2])
    if len(rows) < 16:
        raise MeasureError(f"{path}: too few samples ({len(rows)})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: samples that are not finite")
    return data[:, 0], data[:, 1]


def thd_dbc(time, value, frequency, harmonics=10):
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("samples are not uniform in time")
    step = step.mean()
    periods = int(math.floor((time[-1] - time[0] + step) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError("less than one whole period")
    count = int(round(periods / frequency / step))
    if count > len(value):
        raise MeasureError("less than one whole period")

    # a whole number of periods at the end, so every harmonic sits on a bin
    window = value[-count:] - value[-count:].mean()
    spectrum = np.abs(np.fft.rfft(window))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    bins = [h * periods for h in range(2, harmonics + 1) if h * periods < len(spectrum)]
    if not bins:
        raise MeasureError("too few samples for the harmonics")
    distortion = math.sqrt(sum(spectrum[b] ** 2 for b in bins))
    return 20 * math.log10(max(distortion, 1e-300) / fundamental)


def main(argv):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = argv[1] if len(argv) > 1 else folder / "thd_wave.txt"
    try:
        time, value = read_wave(path)
        result = thd_dbc(time, value, 10e3)
    except MeasureError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
