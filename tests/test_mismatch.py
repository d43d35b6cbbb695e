import shutil

import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.mismatch import REJECTION, read_time
from gadmix_measure.twotone import Products, SlopeRejected, intercept

ARGUMENTS = ["--bench", "twotone_linear", "--corner", "slow_cold", "--pin", "-35"]


def summarize(tools, run, samples, *extra):
    return tools.run_module("mismatch", [str(run), *ARGUMENTS, "--samples", str(samples), *extra], run)


def copied_case(tools, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(tools.cases / "mismatch", run)
    return run


def test_summary_of_four_samples(tools, tmp_path):
    run = tools.cases / "mismatch"
    output = tmp_path / "summary.md"
    done = summarize(tools, run, 4, "--time", str(run / "slow_cold.time"), "--output", str(output))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == ("twotone_linear at slow_cold, 4 mismatch samples: 3 measured, 1 rejected "
                        "for an IM3 slope outside the window")
    assert "| OIP3 (dBm) | 4.30 | 4.00 | 0.46 | 3.50 | slow_cold_sample_2 (seed 2) |" in lines
    assert "| gain at -35 dBm (dB) | 3.25 | 3.20 | 0.20 | 3.00 | slow_cold_sample_4 (seed 4) |" in lines
    assert any(line.startswith("- slow_cold_sample_3 (seed 3): twotone: IM3 slope outside") for line in lines)
    assert lines[-1] == "Run time: 9.3 min wall, 18.3 min CPU"
    assert output.read_text() == done.stdout


def test_missing_sample_fails(tools):
    done = summarize(tools, tools.cases / "mismatch", 5)
    assert done.returncode == 1
    assert "1 of 5 samples have no run folder" in done.stderr
    assert done.stdout == ""


def test_samples_beyond_the_count_fail(tools):
    done = summarize(tools, tools.cases / "mismatch", 3)
    assert done.returncode == 1
    assert "more samples than the 3 asked for" in done.stderr


def test_sample_without_figures_fails(tools, tmp_path):
    run = copied_case(tools, tmp_path)
    (run / "spec" / "twotone_linear" / "slow_cold_sample_2" / "post.log").unlink()
    done = summarize(tools, run, 4)
    assert done.returncode == 1
    assert "slow_cold_sample_2: neither figures nor an IM3 slope rejection (no post.log)" in done.stderr


def test_sample_with_one_figure_fails(tools, tmp_path):
    run = copied_case(tools, tmp_path)
    (run / "spec" / "twotone_linear" / "slow_cold_sample_4" / "post.log").write_text("gain_db = 3.0000\n")
    done = summarize(tools, run, 4)
    assert done.returncode == 1
    assert "post.log has ['gain_db']" in done.stderr


def test_too_few_measured_samples_fail(tools, tmp_path):
    run = copied_case(tools, tmp_path)
    rejection = (run / "spec" / "twotone_linear" / "slow_cold_sample_3" / "post.log").read_text()
    for number in (1, 2):
        (run / "spec" / "twotone_linear" / f"slow_cold_sample_{number}" / "post.log").write_text(rejection)
    done = summarize(tools, run, 4)
    assert done.returncode == 1
    assert "1 measured samples, too few for a sigma" in done.stderr


def test_time_in_hours(tmp_path):
    path = tmp_path / "run.time"
    path.write_text("\tUser time (seconds): 5400.00\n\tSystem time (seconds): 60.00\n"
                    "\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03\n")
    assert read_time(path) == (3723.0, 5460.0)


def test_time_without_cpu_line_fails(tmp_path):
    path = tmp_path / "run.time"
    path.write_text("\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03\n")
    with pytest.raises(MeasureError, match="no line for user time"):
        read_time(path)


def test_rejection_text_is_what_twotone_prints():
    low = Products(-27.0, -27.0, -90.0, -90.0)
    high = Products(-17.0, -17.0, -55.0, -60.0)
    with pytest.raises(SlopeRejected) as error:
        intercept(low, high, -35.0, -25.0)
    assert REJECTION in str(error.value)
