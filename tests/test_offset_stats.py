import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import offset_stats, runs  # noqa: E402


def sample(range_name, number, residual, raw1=1000.0, raw2=-500.0):
    return offset_stats.Sample(range_name, number, {"vos_uv": residual, "vos_raw_uv": raw1,
                                                     "vos1_null_uv": raw1 + 3.0, "vos2_raw_uv": raw2})


# STATISTICS
def test_mean_and_sample_sigma_of_known_values():
    found = offset_stats.summary(enumerate([10.0, -10.0, 20.0, 0.0], 1))
    assert found.count == 4
    assert found.mean == pytest.approx(5.0)
    assert found.sigma == pytest.approx(math.sqrt(500.0 / 3.0))


@pytest.mark.parametrize("values, worst, number", [
    ([(1, 30.0), (2, -50.0), (3, 40.0)], -50.0, 2),
    ([(3, 40.0), (2, -50.0), (1, 30.0)], -50.0, 2),
    ([(1, -30.0), (2, 50.0)], 50.0, 2),
    ([(2, 50.0), (1, -30.0)], 50.0, 2),
])
def test_worst_is_the_largest_magnitude_in_either_sign_and_order(values, worst, number):
    found = offset_stats.summary(values)
    assert found.worst == worst
    assert found.worst_sample == number


def test_one_value_gives_no_sigma():
    with pytest.raises(offset_stats.StatsError):
        offset_stats.summary([(1, 5.0)])


def test_a_miss_stays_in_the_statistics_and_is_listed():
    samples = [sample("fast", 1, 20.0), sample("fast", 2, -150.0), sample("fast", 3, 40.0),
               sample("lp", 1, 5.0), sample("lp", 2, -5.0)]
    text, missed = offset_stats.rst_table(samples, ["fast", "lp"], "Test samples.")
    assert [(item.range_name, item.number) for item in missed] == [("fast", 2)]
    assert "fast sample 2: -150.0 uV" in text
    found = offset_stats.summaries(samples, ["fast", "lp"])
    assert found["fast", "vos_uv"].count == 3
    assert found["fast", "vos_uv"].mean == pytest.approx(-30.0)
    assert found["fast", "vos_uv"].worst == -150.0


def test_table_lists_every_quantity_of_both_ranges():
    samples = [sample("fast", 1, 20.0, raw2=-800.0), sample("fast", 2, 40.0, raw2=600.0),
               sample("lp", 1, 5.0), sample("lp", 2, -5.0)]
    text, missed = offset_stats.rst_table(samples, ["fast", "lp"], "Test samples.")
    assert not missed
    rows = [line for line in text.splitlines() if line.startswith(("fast", "lp"))]
    assert len(rows) == 8
    assert any("A2 raw offset" in row and "-100.0" in row and "-800.0" in row for row in rows)
    assert "within 100 uV" in text


def test_a_failed_run_fails_the_table():
    samples = [sample("fast", 1, 20.0), offset_stats.Sample("fast", 2, None, "fast sample 2 has no run.log"),
               sample("fast", 3, 30.0)]
    with pytest.raises(offset_stats.StatsError, match="fast sample 2"):
        offset_stats.rst_table(samples, ["fast"], "Test samples.")


def test_a_run_without_one_figure_fails_the_table():
    broken = sample("lp", 2, 5.0)
    del broken.figures["vos2_raw_uv"]
    with pytest.raises(offset_stats.StatsError, match="lp sample 2: no vos2_raw_uv"):
        offset_stats.summaries([sample("lp", 1, 5.0), broken], ["lp"])


def test_a_range_without_samples_fails():
    with pytest.raises(offset_stats.StatsError, match="lp range"):
        offset_stats.summaries([sample("fast", 1, 5.0), sample("fast", 2, 6.0)], ["fast", "lp"])


# RUN FOLDERS
def run_folder(tmp_path, log, post=None, deck=True):
    folder = tmp_path / "run"
    folder.mkdir()
    if deck:
        (folder / "run.sp").write_text("* deck\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_figures_come_from_the_log_and_the_post(tmp_path):
    folder = run_folder(tmp_path, "out_raw             =  1.0e+00 from=  5e-06 to=  5.9e-06\nvos_uv = -44.86\n",
                        "t_settle_us = 9.42\n")
    assert runs.figures(folder, ["vos_uv", "t_settle_us"]) == {"vos_uv": -44.86, "t_settle_us": 9.42}


@pytest.mark.parametrize("log, message", [
    ("vos_uv = \n", "not a number"),
    ("vos_uv = 1.2.3\n", "not a number"),
    ("other = 1\n", "no vos_uv"),
    ("vos_uv = 1\nvos_uv = 2\n", "2 times"),
    ("error: the transient stopped at 3e-05 s, before 62u\n", "transient stopped"),
    ("doAnalyses: TRAN:  Timestep too small\nvos_uv = 1\n", "Timestep too small"),
])
def test_a_garbled_or_failed_log_fails(tmp_path, log, message):
    with pytest.raises(runs.RunError, match=message):
        runs.figures(run_folder(tmp_path, log), ["vos_uv"])


def test_a_run_without_a_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no run.log"):
        runs.figures(run_folder(tmp_path, None), ["vos_uv"])


def test_folder_names_follow_signoff_sim():
    assert runs.folder_name("tt", sample=3) == "tt_sample_3"
    assert runs.folder_name("tt", [("t_pd_fall", "2.26u")]) == "tt_t_pd_fall_2.26u"
    assert runs.folder_name("ss_cold", [("vref_level", 0.5)]) == "ss_cold_vref_level_0.5"


def test_run_time_is_the_log_s_life(tmp_path):
    folder = run_folder(tmp_path, "vos_uv = 1\n")
    assert 0 <= runs.seconds(folder) < 5


def test_run_time_without_a_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no run.log"):
        runs.seconds(run_folder(tmp_path, None))
