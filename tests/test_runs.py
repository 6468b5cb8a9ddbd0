# ----------------------------------------------------------------------------
# test_runs.py  recorded runs of make crossed and make mismatch
# ----------------------------------------------------------------------------

import statistics
import sys

import pytest

from skyvane import crossed, mismatch, runs

PEAK_LINE = "peak_bt ff_hot_low: pout_dbm=6.25, hd3_dbc=-21.5, zero_a_deg=63.1"


def fake_run(output, status=0, cpu_s=12.5, argv=("signoff", "sim")):
    return runs.Run(list(argv), status, output, cpu_s)


# ---------------------------------------------------------------- printed figures
def test_parse_figures_known_values():
    figures = runs.parse_figures("pout_dbm=6.25, hd3_dbc=-21.5, settle_ns=1.2e+02", "here")
    assert figures == {"pout_dbm": 6.25, "hd3_dbc": -21.5, "settle_ns": 120.0}


@pytest.mark.parametrize("text", ["pout_dbm=none", "pout_dbm=6.25, and 3 more", "pout_dbm=nan",
                                  "pout_dbm=1e999", "ngspice: timestep too small; see x/run.log", ""])
def test_parse_figures_rejects(text):
    with pytest.raises(runs.RunError):
        runs.parse_figures(text, "here")


def test_summary_finds_one_line():
    output = "peak_bt ff_hot_low: pout_dbm=6.25\npeak_bt ff_hot: pout_dbm=7\nrow pout_bt, met: 6.25 dBm\n"
    assert runs.summary(output, "peak_bt ff_hot_low") == "pout_dbm=6.25"
    with pytest.raises(runs.RunError):
        runs.summary(output, "peak_bt ss_cold_high")
    with pytest.raises(runs.RunError):
        runs.summary(output + output, "peak_bt ff_hot_low")


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: dead time not measured: no crossing\nhd3_dbc = -27.5\npout_dbm = 6.1\n")
    assert runs.read_figures(log) == {"hd3_dbc": -27.5, "pout_dbm": 6.1}


@pytest.mark.parametrize("text", ["hd3_dbc = garbage\n", "hd3_dbc = nan\n", "hd3_dbc =\n"])
def test_read_figures_rejects_garbled(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(runs.RunError):
        runs.read_figures(log)


def test_read_figures_missing_file(tmp_path):
    with pytest.raises(runs.RunError):
        runs.read_figures(tmp_path / "post.log")


# ---------------------------------------------------------------- commands
def test_run_all_keeps_order_and_status(tmp_path):
    commands = [([sys.executable, "-c", f"import sys; print('run {n}'); sys.exit({n % 2})"], tmp_path / f"{n}.log")
                for n in range(3)]
    done = runs.run_all(commands, 2)
    assert [run.output.strip() for run in done] == ["run 0", "run 1", "run 2"]
    assert [run.status for run in done] == [0, 1, 0]
    assert all(run.cpu_s >= 0 for run in done)


def test_run_all_runs_at_most_parallel_at_once(tmp_path):
    # each command holds a lock file while it runs and fails if it finds another two
    hold = ("import pathlib, sys, time\n"
            "folder = pathlib.Path(sys.argv[1])\n"
            "mine = folder / sys.argv[2]\n"
            "mine.touch()\n"
            "time.sleep(0.2)\n"
            "count = len(list(folder.glob('*.lock')))\n"
            "mine.unlink()\n"
            "sys.exit(count > 2)\n")
    folder = tmp_path / "locks"
    folder.mkdir()
    commands = [([sys.executable, "-c", hold, str(folder), f"{n}.lock"], tmp_path / f"{n}.log") for n in range(5)]
    assert [run.status for run in runs.run_all(commands, 2)] == [0] * 5
    with pytest.raises(runs.RunError):
        runs.run_all(commands, 0)


def test_run_all_counts_cpu_of_each_command(tmp_path):
    spin = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    commands = [([sys.executable, "-c", spin], tmp_path / "spin.log"), ([sys.executable, "-c", "pass"], tmp_path / "idle.log")]
    spinning, idle = runs.run_all(commands, 2)
    assert spinning.cpu_s >= 0.3
    assert idle.cpu_s < 0.25


# ---------------------------------------------------------------- crossed
def test_crossed_outcome_reads_summary_and_post(tmp_path):
    post = tmp_path / "spec" / "peak_bt" / "ff_hot_low"
    post.mkdir(parents=True)
    (post / "post.log").write_text("pout_dbm = 6.2513\n")
    output = PEAK_LINE + "\nrow pout_bt, met on the schematic: 6.25 dBm (at least 5) at ff_hot_low\n"
    figures, verdicts, fault = crossed.outcome(fake_run(output, status=1), "peak_bt", "ff_hot_low", tmp_path)
    assert fault == ""
    assert figures == {"pout_dbm": 6.2513, "hd3_dbc": -21.5, "zero_a_deg": 63.1}
    assert verdicts == ["row pout_bt, met on the schematic: 6.25 dBm (at least 5) at ff_hot_low"]


def test_crossed_failed_run_is_recorded(tmp_path):
    output = "peak_bt ff_hot_low: ngspice: timestep too small; see build/x/run.log\n"
    figures, _, fault = crossed.outcome(fake_run(output, status=1), "peak_bt", "ff_hot_low", tmp_path)
    assert figures == {}
    assert "timestep too small" in fault

    cases = [("peak_bt", "ff_hot_low", "ff"), ("startup", "ff_hot_low", "ff")]
    results = [(fake_run(output, 1), figures, [], fault), (fake_run("startup ff_hot_low: settle_ns=120"), {"settle_ns": 120.0}, [], "")]
    text, failed = crossed.record(cases, results, "2026-01-01")
    assert failed == 1
    assert "FAILED" in text and "timestep too small" in text
    assert "settle_ns        120" in text
    assert "1 of 2 runs gave their figures" in text


def test_crossed_cases_cover_every_bench_and_corner():
    names = [case for case, _ in crossed.CASES]
    assert names == ["ff_hot_low", "ss_cold_high", "ss_bcs_hot", "ff_wcs_cold"]
    assert crossed.BENCHES == ("midbuf_loop", "startup", "peak_bt")


def test_crossed_main_fails_on_a_failed_run(tmp_path, monkeypatch):
    def fake_all(commands, parallel):
        assert parallel == 2
        found = []
        for argv, _ in commands:
            bench, case = argv[3], argv[5]
            text = f"{bench} {case}: ngspice: no convergence" if case == "ss_bcs_hot" else f"{bench} {case}: pm_deg=70"
            found.append(fake_run(text, argv=argv))
        return found

    monkeypatch.setattr(runs, "run_all", fake_all)
    record = tmp_path / "crossed.txt"
    assert crossed.main(["--out", str(tmp_path / "out"), "--record", str(record)]) == 1
    text = record.read_text()
    assert text.count("FAILED") == 3
    assert text.count("## ") == 12
    assert "--corner ss_bcs_hot" in text


# ---------------------------------------------------------------- mismatch
def write_sample(out, number, seed, figures):
    folder = mismatch.sample_folder(out, number)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed} method=gear\n.end\n")
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def sample_figures(number):
    return {"pout_dbm": 7.6 + 0.01 * number, "hd3_dbc": -30 - 0.1 * number, "zero_a_deg": 60 + number % 3,
            "zero_b_deg": 61 - number % 2, "idd_ma": 60.0}


def test_mismatch_sample_reads_seed_and_figures(tmp_path):
    write_sample(tmp_path, 4, 4, sample_figures(4))
    seed, figures = mismatch.sample(tmp_path, 4)
    assert seed == 4
    assert figures == {name: sample_figures(4)[name] for name in mismatch.FIGURES}


def test_mismatch_sample_missing_figure_fails(tmp_path):
    figures = sample_figures(2)
    del figures["zero_b_deg"]
    write_sample(tmp_path, 2, 2, figures)
    with pytest.raises(runs.RunError):
        mismatch.sample(tmp_path, 2)


def test_mismatch_sample_without_seed_fails(tmp_path):
    write_sample(tmp_path, 3, 3, sample_figures(3))
    (mismatch.sample_folder(tmp_path, 3) / "run.sp").write_text("* no seed\n.end\n")
    with pytest.raises(runs.RunError):
        mismatch.sample(tmp_path, 3)


def fake_mismatch(tmp_path, monkeypatch, samples, figures_of):
    def fake_all(commands, parallel):
        (argv, _), = commands
        assert argv[argv.index("--samples") + 1] == samples
        for number in range(1, samples + 1):
            if figures_of(number) is not None:
                write_sample(tmp_path / "out", number, number, figures_of(number))
        return [fake_run("peak_bt tt mismatch: pout_dbm=7.6..7.9(sigma 0.1)", status=1, argv=argv)]

    monkeypatch.setattr(runs, "run_all", fake_all)
    record = tmp_path / "mismatch.txt"
    status = mismatch.main(["--out", str(tmp_path / "out"), "--record", str(record), "--samples", str(samples)])
    return status, record.read_text()


def test_mismatch_mean_and_sigma(tmp_path, monkeypatch):
    status, text = fake_mismatch(tmp_path, monkeypatch, 5, sample_figures)
    assert status == 0
    hd3 = [sample_figures(n)["hd3_dbc"] for n in range(1, 6)]
    mean_line = next(line for line in text.splitlines() if line.strip().startswith("mean"))
    sigma_line = next(line for line in text.splitlines() if line.strip().startswith("sigma"))
    assert float(mean_line.split()[1]) == pytest.approx(statistics.fmean(hd3), abs=1e-4)
    assert float(sigma_line.split()[1]) == pytest.approx(statistics.stdev(hd3), abs=1e-4)
    assert "5 of 5 samples gave their figures" in text


def test_mismatch_failed_sample_is_recorded(tmp_path, monkeypatch):
    status, text = fake_mismatch(tmp_path, monkeypatch, 4, lambda n: None if n == 3 else sample_figures(n))
    assert status == 1
    assert "     3        FAILED" in text
    assert "3 of 4 samples gave their figures" in text


def test_mismatch_that_does_not_act_fails(tmp_path, monkeypatch):
    status, text = fake_mismatch(tmp_path, monkeypatch, 3, lambda n: sample_figures(1))
    assert status == 1
    assert "mismatch did not act" in text
