import numpy as np
import pytest

from gadmix_measure.common import MeasureError, thermal_voltage
from gadmix_measure.gm import equiripple_ratio, gm_figures, ideal_gm, ripple_db, transconductance

VT = thermal_voltage(27.0)


@pytest.mark.parametrize("area_ratio, tail_ratio", [(16, 1.265), (20, 1.209), (24, 1.173)])
def test_equiripple_ratio(area_ratio, tail_ratio):
    assert equiripple_ratio(area_ratio) == pytest.approx(tail_ratio, abs=0.005)


def triplet_current(vin, area_ratio, tail_ratio, centre):
    offset = VT * np.log(area_ratio)
    return centre * (np.tanh(vin / (2 * VT))
                     + tail_ratio * np.tanh((vin - offset) / (2 * VT))
                     + tail_ratio * np.tanh((vin + offset) / (2 * VT)))


def test_transconductance_of_tanh_pairs():
    vin = np.linspace(-0.4, 0.4, 1601)
    centre = 6.5e-3
    vin_sorted, gm = transconductance(vin[::-1], triplet_current(vin[::-1], 16, 1.265, centre))
    expected = ideal_gm(vin_sorted, 16, 1.265, VT, centre)
    assert np.allclose(gm, expected, rtol=1e-3, atol=1e-6)
    peak_at_zero = centre / (2 * VT) * (1 + 2 * 1.265 / np.cosh(np.log(16) / 2) ** 2)
    assert gm[800] == pytest.approx(peak_at_zero, rel=1e-4)


def test_ripple_of_known_curves():
    vin = np.linspace(-0.5, 0.5, 4001)
    # single pair: one maximum, no valley
    assert ripple_db(vin, 1 / np.cosh(vin / (2 * VT)) ** 2) == 0.0
    # two pairs with unequal tails: a valley between them, above half the peak
    two = 1 / np.cosh((vin - 0.06) / (2 * VT)) ** 2 + 0.8 / np.cosh((vin + 0.06) / (2 * VT)) ** 2
    between = (vin > -0.06) & (vin < 0.06)
    assert two[between].min() > two.max() / 2
    assert ripple_db(vin, two) == pytest.approx(20 * np.log10(two.max() / two[between].min()), abs=1e-6)
    assert ripple_db(vin, -two) == pytest.approx(ripple_db(vin, two))


def test_narrow_sweep_fails():
    vin = np.linspace(-0.05, 0.05, 201)
    with pytest.raises(MeasureError, match="too narrow"):
        ripple_db(vin, ideal_gm(vin, 16, 1.265, VT, 1e-3))


def test_figures_and_table():
    vin = np.linspace(-0.4, 0.4, 801)
    linear = triplet_current(vin, 20, 1.3, 6.5e-3)
    lowpower = 6.5e-3 * np.tanh(vin / (2 * VT))
    result, table = gm_figures({"linear": (vin, linear), "lowpower": (vin, lowpower)}, 20, 1.3, VT)
    assert result["gm_lowpower_ms"] == pytest.approx(1e3 * 6.5e-3 / (2 * VT), rel=1e-3)
    assert result["ripple_linear_db"] == pytest.approx(result["ideal_ripple_db"], abs=0.01)
    assert result["ripple_linear_db"] > 0.1
    assert table.shape == (801, 4)
    assert np.allclose(table[:, 3], table[:, 1], rtol=2e-3, atol=1e-5)


def test_command_writes_curve(tools, tmp_path):
    vin = np.linspace(-0.4, 0.4, 401)
    for name, current in (("linear", triplet_current(vin, 16, 1.265, 6.5e-3)),
                          ("lowpower", 6.5e-3 * np.tanh(vin / (2 * VT)))):
        tools.write_raw(tmp_path / f"gm_{name}.raw", ["v(v-sweep)", "i(vcp)", "i(vcn)"],
                        [vin, current / 2, -current / 2], plotname="DC transfer characteristic")
    # the isothermal linear sweep stands for a wider curve, a fifth more degenerated
    for name, current in (("linear_isothermal", triplet_current(vin / 1.2, 16, 1.265, 6.5e-3)),
                          ("lowpower_isothermal", 6.5e-3 * np.tanh(vin / (2 * VT)))):
        tools.write_raw(tmp_path / f"gm_{name}.raw", ["v(v-sweep)", "i(vcp)", "i(vcn)"],
                        [vin, current / 2, -current / 2], plotname="DC transfer characteristic")
    done = tools.run_module("gm", ["--area-ratio", "16"], tmp_path)
    assert done.returncode == 0, done.stderr
    result = tools.figures(done.stdout)
    assert result["ideal_ripple_db"] == pytest.approx(result["ripple_linear_db"], abs=0.02)
    assert result["gm_linear_isothermal_ms"] == pytest.approx(result["gm_linear_ms"] / 1.2, rel=2e-3)
    lines = (tmp_path / "gm_curve.csv").read_text().splitlines()
    assert lines[0] == "vin,gm_linear,gm_lowpower,gm_ideal,gm_linear_isothermal,gm_lowpower_isothermal"
    assert len(lines) == 402


def test_missing_isothermal_sweep_fails(tools, tmp_path):
    vin = np.linspace(-0.4, 0.4, 401)
    for name, current in (("linear", triplet_current(vin, 16, 1.265, 6.5e-3)),
                          ("lowpower", 6.5e-3 * np.tanh(vin / (2 * VT))),
                          ("lowpower_isothermal", 6.5e-3 * np.tanh(vin / (2 * VT)))):
        tools.write_raw(tmp_path / f"gm_{name}.raw", ["v(v-sweep)", "i(vcp)", "i(vcn)"],
                        [vin, current / 2, -current / 2], plotname="DC transfer characteristic")
    done = tools.run_module("gm", ["--area-ratio", "16"], tmp_path)
    assert done.returncode != 0
    assert "gm_linear_isothermal.raw" in done.stderr
