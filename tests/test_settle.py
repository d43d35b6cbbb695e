import numpy as np
import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.settle import settle_figures, sliding_amplitude

TONE = 1e9
EDGE = 20e-9
TOLERANCE_DB = 0.5


def recovery(time, before, after, tau):
    """Envelope that steps at the edge and recovers exponentially to its final value."""
    envelope = np.full_like(time, before)
    late = time > EDGE
    envelope[late] = after + (before - after) * np.exp(-(time[late] - EDGE) / tau)
    return envelope


def tone_plot(tools, envelope_function, stop, name):
    time = tools.uneven_time(stop, low=2e-12, high=5e-12, seed=len(name))
    envelope = envelope_function(time)
    differential = envelope * np.cos(2 * np.pi * TONE * time + 0.4) + 0.1 * envelope * np.cos(4 * np.pi * TONE * time)
    return tools.make_plot(["time", "v(outp)", "v(outn)"], [time, 1.5 + differential / 2 + 0.01, 1.5 - differential / 2],
                           path=name)


def true_settle(before, after, tau):
    """Time after the edge at which the envelope enters the band for good."""
    band = 10 ** (-TOLERANCE_DB / 20) if before < after else 10 ** (TOLERANCE_DB / 20)
    return tau * np.log((before - after) / (after * band - after))


def test_exponential_recovery(tools):
    final = {"linear": 0.2, "lowpower": 0.1}
    steps = {
        "linear": tone_plot(tools, lambda t: recovery(t, 0.1, 0.2, 15e-9), 120e-9, "up"),
        "lowpower": tone_plot(tools, lambda t: recovery(t, 0.2, 0.1, 8e-9), 120e-9, "down"),
    }
    steady = {name: tone_plot(tools, lambda t, level=level: np.full_like(t, level), 40e-9, f"steady_{name}")
              for name, level in final.items()}
    result = settle_figures(steps, steady, TONE, EDGE)

    # a window is stamped with its end, so it reads the envelope about half a window earlier
    assert result["settle_linear_ns"] == pytest.approx(1e9 * true_settle(0.1, 0.2, 15e-9) + 0.55, abs=0.1)
    assert result["settle_lowpower_ns"] == pytest.approx(1e9 * true_settle(0.2, 0.1, 8e-9) + 0.55, abs=0.1)
    assert result["settle_ns"] == result["settle_linear_ns"]


def test_unsettled_record_fails(tools):
    steps = {name: tone_plot(tools, lambda t: recovery(t, 0.1, 0.2, 15e-9), 45e-9, name)
             for name in ("linear", "lowpower")}
    steady = {name: tone_plot(tools, lambda t: np.full_like(t, 0.2), 40e-9, name) for name in ("linear", "lowpower")}
    with pytest.raises(MeasureError, match="before the gain settles"):
        settle_figures(steps, steady, TONE, EDGE)


def test_dead_output_fails_the_floor(tools):
    quiet = 1e-5
    steps = {name: tone_plot(tools, lambda t: np.full_like(t, quiet), 60e-9, name) for name in ("linear", "lowpower")}
    steady = {name: tone_plot(tools, lambda t: np.full_like(t, quiet), 40e-9, name) for name in ("linear", "lowpower")}
    with pytest.raises(MeasureError, match="floor"):
        settle_figures(steps, steady, TONE, EDGE)


def test_sliding_amplitude_of_a_steady_tone(tools):
    plot = tone_plot(tools, lambda t: np.full_like(t, 0.3), 10e-9, "steady")
    ends, amplitudes = sliding_amplitude(plot.scale, plot.vector("v(outp)") - plot.vector("v(outn)"), TONE,
                                         1e-9, 0.1e-9)
    assert ends[0] == pytest.approx(1e-9)
    assert ends[-1] == pytest.approx(10e-9)
    assert np.allclose(amplitudes, 0.3, rtol=1e-6)
