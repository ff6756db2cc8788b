import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/post"))
import thd  # noqa: E402


def wave(second=0.0, third=0.0, periods=2, step=20e-9, offset=0.0):
    time = np.arange(int(round(periods / 10e3 / step)) + 1) * step + 100e-6
    phase = 2 * math.pi * 10e3 * time
    value = offset + 2.0 * np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase)
    return time, value


def test_known_second_harmonic():
    # 2 mV of second harmonic on a 2 V fundamental is -60 dBc
    time, value = wave(second=2e-3)
    assert thd.thd_dbc(time, value, 10e3) == pytest.approx(-60.0, abs=0.05)


def test_harmonics_add_in_power():
    time, value = wave(second=2e-3, third=2e-3)
    assert thd.thd_dbc(time, value, 10e3) == pytest.approx(-60.0 + 10 * math.log10(2), abs=0.05)


def test_factor_of_two_is_seen():
    time, value = wave(second=4e-3)
    assert thd.thd_dbc(time, value, 10e3) == pytest.approx(-53.98, abs=0.05)


def test_offset_does_not_count():
    time, value = wave(second=2e-3, offset=0.3)
    assert thd.thd_dbc(time, value, 10e3) == pytest.approx(-60.0, abs=0.05)


def test_uneven_time_fails():
    time, value = wave(second=2e-3)
    time[10] += 5e-9
    with pytest.raises(thd.MeasureError):
        thd.thd_dbc(time, value, 10e3)


def test_too_short_fails():
    time, value = wave(periods=0.5)
    with pytest.raises(thd.MeasureError):
        thd.thd_dbc(time, value, 10e3)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/post/thd.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "thd_wave.txt"
    time, value = wave(second=2e-3)
    lines = [f"{t:.9e} {v:.9e}" for t, v in zip(time, value)]
    lines[40] = "1.0e-4 nan-ish"
    path.write_text("time vdiff\n" + "\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/post/thd.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_file_round_trip(tmp_path):
    path = tmp_path / "thd_wave.txt"
    time, value = wave(third=2e-3)
    path.write_text("time vdiff\n" + "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, value)) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/post/thd.py"), str(path)],
                            capture_output=True, text=True, check=True)
    figure = float(result.stdout.split("=")[1])
    assert figure == pytest.approx(-60.0, abs=0.05)
