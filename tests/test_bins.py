import numpy as np
import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.leakage import leakage_figures
from gadmix_measure.upconvert import lo_swing_figures, upconvert_figures


def output_plot(tools, components, stop, seed=1, name="run.raw"):
    time = tools.uneven_time(stop, seed=seed)
    differential = tools.tones(time, components)
    return tools.make_plot(["time", "v(outp)", "v(outn)"], [time, 1.2 + differential / 2, 1.2 - differential / 2],
                           path=name)


def test_leakage_reads_the_lo_bin(tools):
    plots = {
        "linear": output_plot(tools, {13e9: (-41.0, 0.3), 12e9: (-20.0, 0.0), 14e9: (-20.0, 1.0)}, 3e-9),
        "lowpower": output_plot(tools, {13e9: (-47.5, 2.0), 26e9: (-30.0, 0.0)}, 3e-9, seed=2),
    }
    result = leakage_figures(plots, 13e9, 2e-9, 1e-9)
    assert result["lo_leak_linear_dbm"] == pytest.approx(-41.0, abs=0.01)
    assert result["lo_leak_lowpower_dbm"] == pytest.approx(-47.5, abs=0.01)


def test_leakage_needs_the_whole_window(tools):
    plots = {name: output_plot(tools, {13e9: (-41.0, 0.3)}, 2.8e-9) for name in ("linear", "lowpower")}
    with pytest.raises(MeasureError, match="truncated"):
        leakage_figures(plots, 13e9, 2e-9, 1e-9)


def test_leakage_window_must_be_coherent(tools):
    plots = {name: output_plot(tools, {13e9: (-41.0, 0.3)}, 3.5e-9) for name in ("linear", "lowpower")}
    with pytest.raises(MeasureError, match="bin"):
        leakage_figures(plots, 13e9, 2e-9, 1.3e-9)


def test_upconvert_gain_and_floor(tools):
    results = []
    for first, second in ((-31.0, -33.0), (-33.0, -31.0)):
        plots = {
            "linear": output_plot(tools, {14.0e9: (first, 0.1), 13.9e9: (-140.0, 0.0), 12.0e9: (-25.0, 0.5),
                                          15.0e9: (-60.0, 0.0)}, 12e-9),
            "lowpower": output_plot(tools, {14.0e9: (second, 0.7), 14.2e9: (-150.0, 0.0), 13.0e9: (-45.0, 0.0)},
                                    12e-9, seed=2),
        }
        results.append(upconvert_figures(plots, -35.0, 13e9, 1e9, [13.9e9, 14.2e9]))
    for result in results:
        assert result["gain_min_db"] == pytest.approx(2.0, abs=0.01)
        assert result["floor_dbm"] == pytest.approx(-140.0, abs=0.5)
    assert results[0]["gain_linear_db"] == pytest.approx(4.0, abs=0.01)
    assert results[1]["gain_lowpower_db"] == pytest.approx(4.0, abs=0.01)


def test_upconvert_bins_of_each_range(tools):
    plots = {
        "linear": output_plot(tools, {14.0e9: (-31.0, 0.1), 13.9e9: (-120.0, 0.0), 14.2e9: (-135.0, 0.4)}, 12e-9),
        "lowpower": output_plot(tools, {14.0e9: (-33.0, 0.7), 13.9e9: (-128.0, 0.2), 14.2e9: (-125.0, 0.0)},
                                12e-9, seed=2),
    }
    plain = upconvert_figures(plots, -35.0, 13e9, 1e9, [13.9e9, 14.2e9])
    result = upconvert_figures(plots, -35.0, 13e9, 1e9, [13.9e9, 14.2e9], bins=True)
    assert {name: result[name] for name in plain} == plain
    assert result["floor_linear_13p90_dbm"] == pytest.approx(-120.0, abs=0.1)
    assert result["floor_linear_14p20_dbm"] == pytest.approx(-135.0, abs=0.1)
    assert result["floor_lowpower_13p90_dbm"] == pytest.approx(-128.0, abs=0.1)
    assert result["floor_lowpower_14p20_dbm"] == pytest.approx(-125.0, abs=0.1)
    assert result["floor_dbm"] == pytest.approx(-120.0, abs=0.1)


def test_upconvert_command_fails_on_missing_file(tools, tmp_path):
    time = tools.uneven_time(12e-9)
    differential = tools.tones(time, {14e9: (-31.0, 0.0)})
    tools.write_raw(tmp_path / "upconvert_linear.raw", ["time", "v(outp)", "v(outn)"],
                    [time, differential / 2, -differential / 2])
    done = tools.run_module("upconvert", ["--pin", "-35"], tmp_path)
    assert done.returncode != 0
    assert "upconvert_lowpower.raw" in done.stderr
    assert done.stdout.strip() == ""

    tools.write_raw(tmp_path / "upconvert_lowpower.raw", ["time", "v(outp)", "v(outn)"],
                    [time, differential / 2, -differential / 2])
    done = tools.run_module("upconvert", ["--pin", "-35"], tmp_path)
    assert done.returncode == 0, done.stderr
    result = tools.figures(done.stdout)
    assert result["gain_min_db"] == pytest.approx(4.0, abs=0.01)
    assert result["floor_dbm"] < -150


def quad_base_plot(tools, amplitude, stop, seed):
    time = tools.uneven_time(stop, seed=seed)
    swing = amplitude * np.cos(2 * np.pi * 13e9 * time + 0.4)
    return tools.make_plot(["time", "v(qbp)", "v(qbn)"], [time, 2.4 + swing / 2, 2.4 - swing / 2])


def test_lo_swing_is_the_smaller_range(tools):
    for linear, lowpower in ((0.42, 0.37), (0.37, 0.42)):
        plots = {"linear": quad_base_plot(tools, linear, 12e-9, 1),
                 "lowpower": quad_base_plot(tools, lowpower, 12e-9, 2)}
        result = lo_swing_figures(plots, 13e9, "v(qbp)", "v(qbn)")
        assert result["lo_swing_min_v"] == pytest.approx(0.37, rel=1e-3)
        assert result["lo_swing_linear_v"] == pytest.approx(linear, rel=1e-3)


def test_lo_swing_needs_its_vectors(tools):
    plots = {name: output_plot(tools, {13e9: (-41.0, 0.3)}, 12e-9) for name in ("linear", "lowpower")}
    with pytest.raises(MeasureError, match="qbp"):
        lo_swing_figures(plots, 13e9, "v(qbp)", "v(qbn)")
