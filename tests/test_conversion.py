import numpy as np
import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.conversion import conversion_db

NAMES = ["time", "i(vmcp)", "i(vmcn)", "i(vmoutp)", "i(vmoutn)"]


def currents(tools, output_tones, input_peak=2e-3, stop=3e-9, seed=1):
    """10 mA a side with input_peak of 1 GHz differential current in, and output_tones
    (frequency: differential peak in A) out, each split evenly between the two sides."""
    time = tools.uneven_time(stop, seed=seed)
    entering = input_peak * np.sin(2 * np.pi * 1e9 * time)
    leaving = np.zeros_like(time)
    for frequency, peak in output_tones.items():
        leaving += peak * np.cos(2 * np.pi * frequency * time + 0.4)
    columns = [time, 10e-3 + entering / 2, 10e-3 - entering / 2, 10e-3 + leaving / 2, 10e-3 - leaving / 2]
    return tools.make_plot(NAMES, columns)


def measure(plot):
    return conversion_db(plot, 1e9, 13e9, ("i(vmcp)", "i(vmcn)"), ("i(vmoutp)", "i(vmoutn)"))


def test_ideal_switching_gives_two_over_pi(tools):
    plot = currents(tools, {14e9: 2e-3 * 2 / np.pi, 12e9: 2e-3 * 2 / np.pi, 13e9: 1e-3})
    assert measure(plot) == pytest.approx(20 * np.log10(2 / np.pi), abs=0.01)


def test_reads_the_upper_sideband_only(tools):
    first = measure(currents(tools, {14e9: 1e-3, 12e9: 0.25e-3}))
    second = measure(currents(tools, {14e9: 0.25e-3, 12e9: 1e-3}, seed=2))
    assert first == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert second == pytest.approx(20 * np.log10(0.125), abs=0.01)


def test_missing_vector_fails(tools):
    time = tools.uneven_time(3e-9)
    plot = tools.make_plot(["time", "i(vmcp)", "i(vmcn)", "i(vmoutp)"], [time, time, time, time])
    with pytest.raises(MeasureError, match="i\\(vmoutn\\)"):
        measure(plot)


def test_no_output_tone_fails(tools):
    with pytest.raises(MeasureError, match="no tone"):
        measure(currents(tools, {}))


def test_command_fails_without_its_record(tools, tmp_path):
    done = tools.run_module("conversion", [], tmp_path)
    assert done.returncode != 0
    assert "quad_conversion.raw" in done.stderr


def test_command_prints_the_figure(tools, tmp_path):
    time = tools.uneven_time(3e-9)
    entering = 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    leaving = 1e-3 * np.sin(2 * np.pi * 14e9 * time)
    tools.write_raw(tmp_path / "quad_conversion.raw", NAMES,
                    [time, entering / 2, -entering / 2, leaving / 2, -leaving / 2])
    done = tools.run_module("conversion", [], tmp_path)
    assert done.returncode == 0, done.stderr
    assert tools.figures(done.stdout)["conversion_db"] == pytest.approx(-6.02, abs=0.01)
