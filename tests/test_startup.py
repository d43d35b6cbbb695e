import numpy as np
import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.startup import expected_current, settle_after, startup_figures

NOMINAL = 50e-6


def ramp_response(stop, delay, tau, final, points=4000):
    """Current that stays off for a delay, then rises as 1 - exp(-t / tau) to its final value."""
    time = np.linspace(0.0, stop, points)
    current = np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 1e-12)
    return time, current


def exact_settle(stop, delay, tau):
    """Time at which 1 - exp(-(t - delay) / tau) comes within 1 % of its value at stop."""
    last = 1 - np.exp(-(stop - delay) / tau)
    return delay + tau * -np.log(1 - 0.99 * last)


def test_good_cell_passes_with_its_settle_time():
    final = expected_current(NOMINAL, 85.0)
    records = {
        "fast": ramp_response(5e-6, 0.05e-6, 0.3e-6, final),
        "slow": ramp_response(200e-6, 60e-6, 1.0e-6, final),
    }
    result = startup_figures(records, final, NOMINAL, 0.3, 85.0)
    assert result["settle_fast_us"] == pytest.approx(1e6 * exact_settle(5e-6, 0.05e-6, 0.3e-6), rel=0.01)
    assert result["settle_slow_us"] == pytest.approx(1e6 * exact_settle(200e-6, 60e-6, 1.0e-6), rel=0.01)
    assert result["settle_us"] == result["settle_slow_us"]
    assert result["iptat_op_ua"] == pytest.approx(50.0 * 358.15 / 300.15)


def test_settle_counts_from_the_given_start():
    time, current = ramp_response(200e-6, 60e-6, 1.0e-6, NOMINAL)
    whole = settle_after(time, current)
    assert settle_after(time, current, start=50e-6) == pytest.approx(whole - 50e-6)
    assert settle_after(time, current, start=150e-6) == 0.0


def test_dead_cell_fails():
    leakage = 2e-12
    time = np.linspace(0.0, 5e-6, 1000)
    records = {name: (time, np.full_like(time, leakage)) for name in ("fast", "slow")}
    with pytest.raises(MeasureError, match="did not start"):
        startup_figures(records, leakage, NOMINAL, 0.3, 27.0)


def test_ramp_that_ends_elsewhere_fails():
    records = {
        "fast": ramp_response(5e-6, 0.05e-6, 0.3e-6, NOMINAL),
        "slow": ramp_response(200e-6, 60e-6, 1.0e-6, 1e-12),
    }
    with pytest.raises(MeasureError, match="slow ramp ends"):
        startup_figures(records, NOMINAL, NOMINAL, 0.3, 27.0)


def test_current_off_by_a_factor_of_two_fails():
    records = {"fast": ramp_response(5e-6, 0.05e-6, 0.3e-6, 2 * NOMINAL)}
    with pytest.raises(MeasureError, match="did not start"):
        startup_figures(records, 2 * NOMINAL, NOMINAL, 0.3, 27.0)


def test_temperature_scaling_is_applied():
    cold = expected_current(NOMINAL, -40.0)
    records = {"fast": ramp_response(5e-6, 0.05e-6, 0.3e-6, 0.6 * NOMINAL)}
    with pytest.raises(MeasureError, match="did not start"):
        startup_figures(records, 0.6 * NOMINAL, NOMINAL, 0.3, 85.0)
    records = {"fast": ramp_response(5e-6, 0.05e-6, 0.3e-6, cold)}
    assert startup_figures(records, cold, NOMINAL, 0.3, -40.0)["iptat_op_ua"] == pytest.approx(1e6 * cold)


def test_command(tools, tmp_path):
    for name, (stop, delay) in {"fast": (5e-6, 0.05e-6), "slow": (200e-6, 60e-6)}.items():
        time, current = ramp_response(stop, delay, 0.3e-6, NOMINAL)
        tools.write_raw(tmp_path / f"startup_{name}.raw", ["time", "i(vmon)"], [time, current])
    tools.write_raw(tmp_path / "startup_op.raw", ["v(vcc)", "i(vmon)"], [[3.3], [NOMINAL]],
                    plotname="Operating Point")
    done = tools.run_module("startup", ["--expect-ua", "50"], tmp_path)
    assert done.returncode == 0, done.stderr
    result = tools.figures(done.stdout)
    assert result["iptat_op_ua"] == pytest.approx(50.0)
    assert result["settle_us"] == pytest.approx(1e6 * exact_settle(200e-6, 60e-6, 0.3e-6), rel=0.01)

    done = tools.run_module("startup", ["--expect-ua", "50"], tmp_path, {"SIGNOFF_TEMP": ""})
    assert done.returncode != 0
    assert done.stdout.strip() == ""
