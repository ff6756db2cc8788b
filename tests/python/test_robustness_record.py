import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tools/robustness_record.py"

CONFIG = """
[[bench]]
name = "stability"
deck = "{deck}"

[[spec]]
name = "robust_pm"
figure = "stability.pm_dm_deg"
min = 55
unit = "deg"
samples = 2

[[bench]]
name = "startup"
deck = "{deck}"

[[spec]]
name = "robust_ref"
figure = "startup.ref_err_mv"
max = 5
unit = "mV"
samples = 2
"""


def record(tmp_path, logs, status="0", benches="startup"):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(deck=deck))
    seed = tmp_path / "runs" / "seed5"
    for bench in benches.split():
        seed.mkdir(parents=True, exist_ok=True)
        (seed / f"{bench}.status").write_text(status)
        (seed / f"{bench}.log").write_text("signoff output\n")
        for run, text in logs.get(bench, {}).items():
            folder = seed / bench / "spec" / bench / run
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(config), str(tmp_path / "runs"), "ss_cold", "5",
                             benches, "2", "4"], capture_output=True, text=True)
    return result.returncode, result.stdout


def runs(first, second):
    return {"ss_cold_sample_50001": first, "ss_cold_sample_50002": second}


def test_finished_runs_and_worst_of_a_maximum(tmp_path):
    status, out = record(tmp_path, {"startup": runs("ref_err_mv = 2.5\n", "ref_err_mv = 1.5\n")})
    assert status == 0
    assert "2 runs expected, 2 finished, 0 stopped" in out
    assert "worst ref_err_mv 2.5 mV at ss_cold_sample_50001" in out


def test_worst_of_a_maximum_in_the_other_order(tmp_path):
    status, out = record(tmp_path, {"startup": runs("ref_err_mv = 1.5\n", "ref_err_mv = 2.5\n")})
    assert status == 0
    assert "worst ref_err_mv 2.5 mV at ss_cold_sample_50002" in out


def test_worst_of_a_minimum_in_both_orders(tmp_path):
    for first, second, where in (("71\n", "62\n", "50002"), ("62\n", "71\n", "50001")):
        case = tmp_path / where
        case.mkdir()
        status, out = record(case, {"stability": runs("pm_dm_deg = " + first, "pm_dm_deg = " + second)},
                             benches="stability")
        assert status == 0
        assert f"worst pm_dm_deg 62 deg at ss_cold_sample_{where}" in out


def test_missed_row_is_printed_but_not_a_stop(tmp_path):
    status, out = record(tmp_path, {"startup": runs("ref_err_mv = 7\n", "ref_err_mv = 1\n")})
    assert status == 0
    assert "missed" in out


def test_aborted_transient_counts_as_stopped(tmp_path):
    # a deck goes on after a failed transient and prints stale figures
    aborted = "doAnalyses: TRAN: Timestep too small\nref_err_mv = 0\n"
    status, out = record(tmp_path, {"startup": runs("ref_err_mv = 1\n", aborted)})
    assert status == 1
    assert "1 stopped (ss_cold_sample_50002)" in out


def test_missing_or_garbled_figure_counts_as_stopped(tmp_path):
    for second in ("", "ref_err_mv = nan\n", "ref_err_mv = none\n"):
        case = tmp_path / str(len(list(tmp_path.iterdir())))
        case.mkdir()
        status, out = record(case, {"startup": runs("ref_err_mv = 1\n", second)})
        assert status == 1
        assert "1 stopped" in out


def test_missing_run_folder_fails(tmp_path):
    status, out = record(tmp_path, {"startup": {"ss_cold_sample_50001": "ref_err_mv = 1\n"}})
    assert status == 1
    assert "never ran: ss_cold_sample_50002" in out


def test_signoff_crash_fails(tmp_path):
    status, out = record(tmp_path, {"startup": runs("ref_err_mv = 1\n", "ref_err_mv = 2\n")}, status="2")
    assert status == 1
    assert "signoff exit 2" in out
