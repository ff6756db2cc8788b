import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import agatrim  # noqa: E402
import bench  # noqa: E402
import records  # noqa: E402


def round_blocks(**changes):
    blocks = {
        "vref": 1.2,
        "r_vi": 51e3,
        "r1a": 3e3,
        "r1b": 6e3,
        "ra": 24e3,
        "rb": 264e3,
        "r_source": 0.0,
        "converter_gain": 1.0,
        "mirror_gain": 1.0,
        "driver_gains": {"src0": 1.0, "snk0": 1.0, "src1": 1.0, "snk1": 1.0},
        "rout_source": math.inf,
        "rout_sink": math.inf,
    }
    blocks.update(changes)
    return blocks


# range

def test_range_by_hand():
    # 2 x 255/256 x 1.2 V / 51 kohm / 10 x 3 kohm
    positive, negative = agatrim.cancellation_range(round_blocks())
    assert positive == pytest.approx(14.0625e-3, rel=1e-4)
    assert negative == pytest.approx(-14.0625e-3, rel=1e-4)


def test_lsb_by_hand():
    assert agatrim.input_shift(1, round_blocks()) == pytest.approx(55.147e-6, rel=1e-4)


def test_source_resistance_adds_to_r1a():
    positive, _ = agatrim.cancellation_range(round_blocks(r_source=20.0))
    assert positive == pytest.approx(14.0625e-3 * 3020 / 3000, rel=1e-4)


def test_factor_of_two_is_caught():
    model, _ = agatrim.cancellation_range(round_blocks(mirror_gain=2.0))
    error = agatrim.range_error_pct([(model, 14.0625e-3)])
    assert error == pytest.approx(100.0)
    assert error > 3


def test_swapped_sign_is_caught():
    swapped = round_blocks(driver_gains={"src0": -1.0, "snk0": -1.0, "src1": -1.0, "snk1": -1.0})
    positive, negative = agatrim.cancellation_range(swapped)
    error = agatrim.range_error_pct([(positive, 14.0625e-3), (negative, -14.0625e-3)])
    assert error == pytest.approx(200.0)


def test_worst_of_either_order():
    assert agatrim.worst_of([0.5, -2.5]) == -2.5
    assert agatrim.worst_of([-2.5, 0.5]) == -2.5
    pairs = [(14.0e-3, 14.1e-3), (14.9e-3, 14.1e-3)]
    assert agatrim.range_error_pct(pairs) == agatrim.range_error_pct(pairs[::-1])
    assert agatrim.range_error_pct(pairs) == pytest.approx(0.8 / 14.1 * 100)


def test_no_comparison_with_zero():
    with pytest.raises(ValueError):
        agatrim.relative_error_pct(14e-3, 0.0)
    with pytest.raises(ValueError):
        agatrim.relative_error_pct(float("nan"), 14e-3)


def test_linearity_of_ideal_transfer():
    codes, shifts = agatrim.transfer(round_blocks())
    dnl, inl = agatrim.linearity(codes, shifts)
    assert len(codes) == 511
    assert max(abs(dnl)) < 1e-9
    assert max(abs(inl)) < 1e-9


# trim search

def test_search_cancels_either_sign():
    blocks = round_blocks(r_source=20.0)
    for offset in (4e-3, -4e-3, 0.3e-3, -13.9e-3):
        code = agatrim.sar_search(offset, blocks)
        left = agatrim.residual(offset, code, blocks)
        assert abs(left) < agatrim.input_shift(1, blocks) * 1.001
        assert (code < 0) == (offset > 0)


def test_search_sees_comparator_offset():
    blocks = round_blocks(r_source=20.0)
    gain = agatrim.closed_loop_gain(blocks, 32)
    code = agatrim.sar_search(0.0, blocks, comparator_offset=5e-3)
    left = agatrim.residual(0.0, code, blocks) * gain
    assert abs(left - 5e-3) < agatrim.input_shift(1, blocks) * gain * 1.001


def test_closed_loop_gain_by_hand():
    blocks = round_blocks()
    assert agatrim.closed_loop_gain(blocks, 32) == pytest.approx(32.0)
    assert agatrim.closed_loop_gain(blocks, 8) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        agatrim.closed_loop_gain(blocks, 16)


# noise

def test_resistor_noise_by_hand():
    # both sides: 4kT (R1 + R1^2 / R2), R1 = 9 kohm, R2 = 288 kohm, 300 K
    expected = math.sqrt(2 * 4 * 1.380649e-23 * 300 * (9e3 + 9e3 ** 2 / 288e3))
    assert agatrim.resistor_noise(round_blocks(), 32, 300 - 273.15) == pytest.approx(expected,
                                                                                    rel=1e-6)


def test_noise_adds_in_power():
    blocks = round_blocks(network_noise=20e-9, opamp_noise=30e-9 * 288 / 297,
                          trim_noise={0: 0.0, 64: 0.0, 255: 0.0})
    assert agatrim.input_noise(0, blocks) == pytest.approx(math.sqrt(20 ** 2 + 30 ** 2) * 1e-9)


def test_switch_share_of_network_noise():
    resistors = agatrim.resistor_noise(round_blocks(), 32, 27.0)
    blocks = round_blocks(network_noise=math.hypot(resistors, 10e-9))
    assert agatrim.switch_noise(blocks, 27.0) == pytest.approx(10e-9)


def test_noise_rise_from_trim_current():
    blocks = round_blocks(network_noise=20e-9, opamp_noise=30e-9,
                          trim_noise={0: 0.0, 64: 1e-12, 255: 4e-12})
    assert agatrim.noise_rise_db(blocks) > 0
    assert agatrim.trim_current_noise(255, blocks) == pytest.approx(4e-12)
    assert agatrim.trim_current_noise(64, blocks) == pytest.approx(1e-12)


# block figures

def test_missing_block_figure_fails():
    with pytest.raises(bench.BenchError, match="no figure r1a_ohm"):
        bench.figures_of("rb_ohm = 264000\n", ["r1a_ohm", "rb_ohm"], "network")


def test_garbled_block_figure_fails():
    with pytest.raises(bench.BenchError, match="no figure r1a_ohm"):
        bench.figures_of("r1a_ohm = 2.9e+0x3\n", ["r1a_ohm"], "network")


def test_nan_block_figure_fails():
    with pytest.raises(bench.BenchError, match="is nan"):
        bench.figures_of("r1a_ohm = nan\n", ["r1a_ohm"], "network")


def test_ngspice_error_fails():
    with pytest.raises(bench.BenchError, match="ngspice reports"):
        bench.figures_of("Error: no such vector\nr1a_ohm = 3000\n", ["r1a_ohm"], "network")


def test_short_ladder_transfer_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} {code / 256}\n" for code in range(200)))
    with pytest.raises(bench.BenchError, match="200 codes"):
        bench.ladder_fractions(path)


def test_deck_keeps_no_models_or_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    source = tmp_path / "benches" / "deck.sp"
    source.parent.mkdir()
    source.write_text("title\n.lib cornerMOShv.lib mos_tt\n.include ../cells/opamp.sp\n"
                      ".include ../cells/agatrim.sp\n.param vdd=3.3 dvdd=1.2 step=10m\n"
                      ".include harness/next_stage.sp\n")
    text = bench.deck_text(source, {"iref": 23.5e-6})
    assert ".lib" not in text
    assert "opamp.sp" not in text
    assert f".include {tmp_path / 'cells' / 'agatrim.sp'}" in text
    assert ".param step=10m" in text
    assert "vdd=3.3" not in text
    assert ".param iref=2.35e-05" in text
    assert text.index("/run/header.spice") < text.index("/run/cells.spice")


# residual with decision noise

def trim_blocks(**changes):
    blocks = round_blocks(r_source=20.0, fractions=[code / 256 for code in range(256)],
                          opamp_offset=0.0, comparator_offset=0.0)
    blocks.update(changes)
    return blocks


def output_lsb(blocks):
    return agatrim.input_shift(1, blocks) * agatrim.closed_loop_gain(blocks, 32)


def test_noiseless_draws_land_within_one_lsb():
    blocks = trim_blocks()
    residuals = agatrim.residual_draws(blocks, 500, np.random.default_rng(3), 0.0, 1e-3, 0.0)
    assert np.max(np.abs(residuals)) < output_lsb(blocks) * 1.001


def test_noise_widens_the_spread_in_power():
    # The op-amp offset spreads the trim over many codes, so the noiseless residual is uniform
    # over one LSB (sigma^2 = LSB^2 / 12). With noise well below an LSB only the decision closest
    # to the threshold can go wrong, which moves that threshold by the noise, so the variances add.
    blocks = trim_blocks()
    lsb = output_lsb(blocks)
    noise = 0.25 * lsb
    quiet = agatrim.residual_draws(blocks, 2000, np.random.default_rng(1), 0.0, 1e-3, 0.0, (4e-3,))
    noisy = agatrim.residual_draws(blocks, 2000, np.random.default_rng(11), noise, 1e-3, 0.0,
                                   (4e-3,))
    assert np.std(quiet) == pytest.approx(lsb / math.sqrt(12), rel=0.03)
    assert np.std(noisy) / np.std(quiet) == pytest.approx(math.sqrt(1 + 12 * 0.25 ** 2), rel=0.05)


def test_comparator_offset_moves_every_residual():
    blocks = trim_blocks(comparator_offset=5e-3)
    residuals = agatrim.residual_draws(blocks, 200, np.random.default_rng(5), 0.0, 1e-3, 0.0)
    assert np.all(np.abs(residuals - 5e-3) < output_lsb(blocks) * 1.001)


def test_tail_of_a_known_normal():
    residuals = np.random.default_rng(2).normal(0.0, 5e-3, 20000)
    # two-sided tail of a normal at 4 sigma
    assert agatrim.tail_ppm(residuals, 20e-3) == pytest.approx(63.34, rel=0.3)


def test_shares_within_limits():
    residuals = np.array([1e-3, -4e-3, 6e-3, -19e-3, 25e-3] * 4)
    summary = agatrim.residual_summary(residuals)
    assert summary["within_inner"] == pytest.approx(0.4)
    assert summary["within_outer"] == pytest.approx(0.8)
    assert summary["worst"] == pytest.approx(25e-3)


def reversed_step():
    fractions = [code / 256 for code in range(256)]
    fractions[127], fractions[128] = fractions[128], fractions[127]
    return fractions


def without(name):
    blocks = trim_blocks()
    del blocks[name]
    return blocks


@pytest.mark.parametrize("blocks, noise, message", [
    (trim_blocks(comparator_offset=float("nan")), 1e-3, "comparator_offset is nan"),
    (trim_blocks(opamp_offset="0.3m"), 1e-3, "opamp_offset is '0.3m'"),
    (trim_blocks(r1a=-3e3), 1e-3, "r1a is -3000"),
    (trim_blocks(), -1e-3, "decision noise is -0.001"),
    (trim_blocks(), float("nan"), "decision noise is nan"),
    (without("r1a"), 1e-3, "no block figure 'r1a'"),
    (without("fractions"), 1e-3, "no block figure 'fractions'"),
    (trim_blocks(fractions=reversed_step()), 1e-3, "not monotonic: code 128"),
    (trim_blocks(fractions=[code / 256 for code in range(255)]), 1e-3, "255 codes"),
    (trim_blocks(fractions=[math.inf] + [code / 256 for code in range(1, 256)]), 1e-3,
     "code 0 is not finite"),
])
def test_garbled_block_figure_fails(blocks, noise, message):
    with pytest.raises(ValueError, match=message):
        agatrim.residual_draws(blocks, 10, np.random.default_rng(0), noise, 1e-3, 1e-3)


def test_decision_noise_needs_a_model_run(tmp_path):
    with pytest.raises(bench.BenchError, match="header.spice: missing"):
        records.decision_noise(tmp_path / "run", tmp_path / "deck")


def test_decision_noise_refuses_the_storage_phase(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(bench, "spiceinit", lambda folder: None)
    figures = {"clk_v": 3.3, "clkb_v": 0.0, "preamp_gain": 21.0, "preamp_pole_hz": 1.3e6,
               "gain_10k": 32.0, "preamp_noise_mv": 17.0, "stage_noise_mv": 1.1,
               "decision_noise_mv": 0.8}
    monkeypatch.setattr(bench, "simulate", lambda *arguments: figures)
    with pytest.raises(bench.BenchError, match="not the amplify phase"):
        records.decision_noise(tmp_path, tmp_path / "deck")

    figures.update(clk_v=0.0, clkb_v=3.3)
    assert records.decision_noise(tmp_path, tmp_path / "deck")["decision_noise_mv"] == 0.8
