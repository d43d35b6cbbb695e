import math

import numpy as np
import pytest

from gadmix_measure.common import MeasureError, thermal_voltage
from gadmix_measure.model import (FITTED, ISOTHERMAL, Runner, agreement, block_products, collector_products,
                                  compression_point, corner_lines, fit_input, fit_rf_resistances, fit_triplet,
                                  im3_dbc, input_charge, lo_network, load_network, model_conversion, open_circuit_peak,
                                  pair_skews, quad_cubic, quad_gain, twotone_tolerance,
                                  pair_states, periodic_input, read_complex, read_values, tone_amplitude,
                                  triplet_current)
from gadmix_measure.raw import Plot

VT = thermal_voltage(27.0)
TAILS = {"centre": 6.2e-3, "outer_a": 7.0e-3, "outer_b": 6.9e-3}


def test_pair_state_solves_its_equation():
    vin = np.linspace(-0.3, 0.3, 61)
    states = pair_states(vin, 0.02, VT, 12.0, 5e-3)
    assert np.allclose(2 * VT * states + 12.0 * 5e-3 * np.tanh(states), vin - 0.02, atol=1e-12)
    # no emitter resistance: the plain tanh pair
    assert np.allclose(pair_states(vin, 0.0, VT, 0.0, 5e-3), vin / (2 * VT), atol=1e-12)


def test_triplet_current_without_emitter_resistance_is_the_tanh_sum():
    vin = np.linspace(-0.2, 0.2, 41)
    offset = VT * math.log(28)
    parameters = {"thermal_voltage": VT, "offset_centre": 0.0, "offset_outer_a": offset,
                  "offset_outer_b": -offset, "emitter_resistance_centre": 0.0,
                  "emitter_resistance_outer": 0.0, "alpha": 0.98}
    expected = 0.98 * (TAILS["centre"] * np.tanh(vin / (2 * VT))
                       + TAILS["outer_a"] * np.tanh((vin - offset) / (2 * VT))
                       + TAILS["outer_b"] * np.tanh((vin + offset) / (2 * VT)))
    assert np.allclose(triplet_current(vin, parameters, TAILS), expected, rtol=1e-9, atol=1e-15)


def test_fit_recovers_known_pairs():
    truth = {"thermal_voltage": 1.03 * VT, "offset_centre": 0.4e-3, "offset_outer_a": -0.105,
             "offset_outer_b": 0.102, "emitter_resistance_centre": 2.5,
             "emitter_resistance_outer": 3.5, "alpha": 0.995}
    tails = {"linear": TAILS, "lowpower": {"centre": TAILS["centre"], "outer_a": 1e-9, "outer_b": 1e-9}}
    vin = np.linspace(-0.4, 0.4, 401)
    sweeps = {name: (vin, triplet_current(vin, truth, tails[name])) for name in tails}
    fitted, rms = fit_triplet(sweeps, tails, 27.0, 28.0)
    assert rms < 1e-5
    for name in FITTED:
        assert fitted[name] == pytest.approx(truth[name], rel=0.02, abs=2e-4), name


def test_fit_from_another_area_ratio():
    offset = VT * math.log(12)
    truth = {"thermal_voltage": VT, "offset_centre": -0.3e-3, "offset_outer_a": -offset,
             "offset_outer_b": offset, "emitter_resistance_centre": 3.2,
             "emitter_resistance_outer": 5.0, "alpha": 0.99}
    tails = {"linear": TAILS, "lowpower": {"centre": TAILS["centre"], "outer_a": 1e-9, "outer_b": 1e-9}}
    vin = np.linspace(-0.4, 0.4, 401)
    sweeps = {name: (vin, triplet_current(vin, truth, tails[name])) for name in tails}
    fitted, _ = fit_triplet(sweeps, tails, 27.0, 12.0)
    assert fitted["emitter_resistance_outer"] == pytest.approx(5.0, rel=0.02)
    assert fitted["offset_outer_b"] == pytest.approx(offset, rel=0.02)


def test_pair_skews_use_each_pair_tail():
    parameters = {"thermal_voltage": 0.025, "emitter_resistance_centre": 2.5, "emitter_resistance_outer": 5.0}
    skews = pair_skews(parameters, {"centre": 6e-3, "outer_a": 7e-3, "outer_b": 8e-3})
    assert skews == pytest.approx({"reivt_centre": 0.6, "reivt_outer_a": 1.4, "reivt_outer_b": 1.6})


def test_control_lines_open_the_control_section(tmp_path):
    (tmp_path / "bench.sp").write_text("title\nr1 a 0 1\n.control\nop\n.endc\n")
    runner = Runner(tmp_path, tmp_path, header=str(tmp_path / "header.sp"), netlist=str(tmp_path / "cells.sp"))
    lines = runner.compose("bench.sp", "deck", control=ISOTHERMAL).read_text().splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 4] == [*ISOTHERMAL, "op"]
    (tmp_path / "plain.sp").write_text("title\nr1 a 0 1\n")
    with pytest.raises(MeasureError, match="control section"):
        runner.compose("plain.sp", "deck", control=ISOTHERMAL)


def test_fit_refuses_a_curve_that_is_no_triplet():
    vin = np.linspace(-0.4, 0.4, 401)
    tails = {"linear": TAILS, "lowpower": TAILS}
    sweeps = {name: (vin, 0.02 * np.sign(vin) * np.abs(vin) ** 0.3) for name in tails}
    with pytest.raises(MeasureError):
        fit_triplet(sweeps, tails, 27.0, 28.0)


def test_input_fit_recovers_a_known_capacitance_curve():
    offsets = np.linspace(-0.1, 0.1, 17)
    capacitance = 488e-15 + 140e-15 * np.tanh(offsets / 0.19) ** 2
    admittances = 1 / 100.1 + 2j * math.pi * 1.05e9 * capacitance
    network, spread = fit_input(offsets, admittances, 1.05e9)
    assert spread < 1e-6
    assert network["resistance"] == pytest.approx(100.1)
    assert network["capacitance"] == pytest.approx(488e-15, rel=1e-4)
    # rise and width trade against each other over a span short of the width, but the
    # curvature at rest is pinned
    assert network["rise"] / network["width"] ** 2 == pytest.approx(140e-15 / 0.19 ** 2, rel=1e-3)


def test_input_fit_refuses_bad_admittances():
    offsets = np.linspace(-0.1, 0.1, 17)
    with pytest.raises(MeasureError):
        fit_input(offsets, np.full(17, -0.01 + 3e-3j), 1.05e9)
    with pytest.raises(MeasureError):
        fit_input(offsets, np.full(17, 0.01 - 3e-3j), 1.05e9)
    with pytest.raises(MeasureError):
        fit_input(offsets[:3], np.full(3, 0.01 + 3e-3j), 1.05e9)


def test_input_charge_is_the_integral_of_its_capacitance():
    vin = np.linspace(-0.3, 0.3, 6001)
    charge = input_charge(vin, 488e-15, 140e-15, 0.19)
    capacitance = np.gradient(charge, vin)
    assert np.allclose(capacitance[1:-1], (488e-15 + 140e-15 * np.tanh(vin / 0.19) ** 2)[1:-1], rtol=1e-5)


PARAMETERS = {"thermal_voltage": VT, "offset_centre": 0.0, "offset_outer_a": VT * math.log(11),
              "offset_outer_b": -VT * math.log(11), "emitter_resistance_centre": 3.5,
              "emitter_resistance_outer": 4.5, "alpha": 0.995}
RESISTIVE = {"resistance": 100.0, "capacitance": 0.0, "rise": 0.0, "width": 0.1}
CAPACITIVE = {"resistance": 100.0, "capacitance": 490e-15, "rise": 140e-15, "width": 0.19}


def test_periodic_input_of_a_linear_network():
    network = dict(CAPACITIVE, rise=0.0)
    time, vin = periodic_input(network, (0.02, 0.01), (1.0e9, 1.1e9), 10e-9)
    expected = 0.0
    for amplitude, frequency in ((0.02, 1.0e9), (0.01, 1.1e9)):
        admittance = 1 / 100.0 + 2j * math.pi * frequency * 490e-15
        ratio = (1 / admittance) / (100.0 + 1 / admittance)
        expected = expected + amplitude * np.imag(ratio * np.exp(2j * math.pi * frequency * time))
    assert np.allclose(vin, expected, atol=1e-12)


def test_collector_products_of_a_resistive_input_match_the_triplet_curve():
    open_circuit = open_circuit_peak(-25.0)
    products = collector_products(PARAMETERS, TAILS, RESISTIVE, open_circuit)
    time = np.arange(4096) * 10e-9 / 4096
    vin = 0.5 * open_circuit * (np.sin(2 * math.pi * 1.0e9 * time) + np.sin(2 * math.pi * 1.1e9 * time))
    spectrum = np.abs(np.fft.rfft(triplet_current(vin, PARAMETERS, TAILS))) * 2 / time.size
    assert products == pytest.approx(spectrum[[10, 11, 9, 12]], rel=1e-6)
    assert np.all(im3_dbc(products) < -30)


def test_rf_fit_recovers_the_emitter_resistances_scale():
    levels = [open_circuit_peak(level) for level in (-35.0, -25.0)]
    measured = [collector_products(PARAMETERS, TAILS, CAPACITIVE, level) for level in levels]
    start = dict(PARAMETERS, emitter_resistance_centre=2.8, emitter_resistance_outer=3.6)
    fitted, residual = fit_rf_resistances(start, TAILS, CAPACITIVE, measured, levels)
    assert residual < 1e-3
    assert fitted["emitter_resistance_centre"] == pytest.approx(3.5, rel=1e-3)
    assert fitted["emitter_resistance_outer"] == pytest.approx(4.5, rel=1e-3)


def test_open_circuit_peak_matches_the_benches():
    assert open_circuit_peak(-35.0) == pytest.approx(math.sqrt(8 * 100 * 1e-3 * 10 ** -3.5))


def test_block_products_of_known_tones(tmp_path):
    time = np.arange(0.0, 12.5e-9, 1e-12)
    lines = {1.0e9: 2e-3, 1.1e9: 1.9e-3, 0.9e9: 3e-6, 1.2e9: 2e-6}
    current = sum(amplitude * np.cos(2 * math.pi * frequency * time) for frequency, amplitude in lines.items())
    plot = Plot(tmp_path / "rf.raw", "t", "Transient Analysis", ["time", "i(vcp)", "i(vcn)"],
                ["time", "current", "current"], np.vstack([time, 0.01 + current / 2, 0.01 - current / 2]))
    assert block_products(plot) == pytest.approx([2e-3, 1.9e-3, 3e-6, 2e-6], rel=1e-3)


def mixer_output(tmp_path, if_current, cubic, quadrature=0.0):
    """A quad output for two injected tones through y = x + cubic x^3 (plus a cubic in
    quadrature at the products), upper sideband of a 13 GHz LO, with arbitrary tone phases."""
    time = np.arange(0.0, 12.5e-9, 0.5e-12)
    phases = (0.7, -1.9)
    x_lower = if_current * np.cos(2 * math.pi * 1.0e9 * time + phases[0])
    x_upper = if_current * np.cos(2 * math.pi * 1.1e9 * time + phases[1])
    x = x_lower + x_upper
    # quadrature part: the same products shifted by a quarter cycle
    shifted = {}
    for name, (first, second, frequency) in {"lower": (0, 1, 0.9e9), "upper": (1, 0, 1.2e9)}.items():
        phase = 2 * phases[first] - phases[second]
        shifted[name] = 0.75 * quadrature * if_current ** 3 * np.cos(2 * math.pi * frequency * time + phase + math.pi / 2)
    y = x + cubic * x ** 3 + shifted["lower"] + shifted["upper"]
    output = 0.5 * y * np.cos(2 * math.pi * 13e9 * time + 0.3)
    return Plot(tmp_path / "quad.raw", "t", "Transient Analysis", ["time", "v(outp)", "v(outn)"],
                ["time", "voltage", "voltage"], np.vstack([time, output / 2, -output / 2]))


def test_quad_cubic_of_a_known_transfer(tmp_path):
    for cubic in (50.0, -80.0):
        fitted, ratios = quad_cubic(mixer_output(tmp_path, 3.6e-3, cubic), 3.6e-3)
        assert fitted == pytest.approx(cubic, rel=0.01)
        assert all(abs(np.angle(ratio * np.sign(cubic))) < 0.01 for ratio in ratios)


def test_quad_cubic_keeps_the_in_phase_part(tmp_path):
    fitted, ratios = quad_cubic(mixer_output(tmp_path, 3.6e-3, 40.0, quadrature=60.0), 3.6e-3)
    assert fitted == pytest.approx(40.0, rel=0.02)
    assert all(abs(ratio) == pytest.approx(0.75 * math.hypot(40.0, 60.0) * 3.6e-3 ** 2, rel=0.02)
               for ratio in ratios)


def test_quad_gain_of_a_known_conversion(tmp_path):
    plot = mixer_output(tmp_path, 3.6e-3, 50.0)
    conversion = {14.0e9: 0.2, 14.1e9: 0.2}
    assert quad_gain(plot, (3.6e-3, 3.6e-3), conversion, 50.0) == pytest.approx(1.25, rel=1e-3)
    # leaving the cubic out reads its lift of the fundamentals as conversion
    assert quad_gain(plot, (3.6e-3, 3.6e-3), conversion) == pytest.approx(1.25 * (1 + 2.25 * 50.0 * 3.6e-3 ** 2),
                                                                          rel=1e-3)
    with pytest.raises(MeasureError):
        quad_gain(plot, (0.0, 0.0), conversion)


def test_model_conversion_of_a_hard_switched_quad():
    parameters = {"lo_resistance": 100.0, "lo_gain": 1e4, "load_resistance": 78.0, "load_pole": 20e9}
    capacitance = 1 / (2 * math.pi * 20e9 * 78.0)
    admittance = 1 / 156.0 + 1 / 100.0 + 2j * math.pi * 14e9 * (capacitance / 2 + 25e-15)
    expected = (4 / math.pi) / 4 / abs(admittance)
    assert model_conversion(parameters, 27.0, 14e9) == pytest.approx(expected, rel=1e-3)


def test_agreement_splits_the_error():
    split = agreement("linear", {"oip3_dbm": 7.0, "gain_db": 7.5}, {"oip3_dbm": 7.9, "gain_db": 8.0})
    assert split["oip3_linear_error_db"] == pytest.approx(0.9)
    assert split["gain_linear_offset_db"] == pytest.approx(-0.5)
    assert split["iip3_linear_offset_db"] == pytest.approx(-0.4)


def transimpedance(load_resistance, load_pole, frequency):
    """Differential impedance of the model's load beside the 100 ohm, 50 fF a side network."""
    load_capacitance = 1 / (2 * math.pi * load_pole * load_resistance)
    admittance = (1 / (2 * load_resistance) + 1 / 100.0
                  + 2j * math.pi * frequency * (load_capacitance / 2 + 25e-15))
    return 1 / admittance


def test_load_network_recovers_resistance_and_pole():
    low = transimpedance(78.0, 20e9, 0.1e9)
    band = transimpedance(78.0, 20e9, 14.05e9)
    resistance, pole = load_network(low, abs(band), 14.05e9)
    assert resistance == pytest.approx(78.0, rel=1e-3)
    assert pole == pytest.approx(20e9, rel=1e-2)


def test_load_network_refuses_swapped_or_impossible_values():
    low = transimpedance(78.0, 20e9, 0.1e9)
    band = transimpedance(78.0, 20e9, 14.05e9)
    with pytest.raises(MeasureError):
        load_network(band, abs(low), 14.05e9)
    with pytest.raises(MeasureError):
        load_network(120.0, 50.0, 14.05e9)


def test_lo_network():
    resistance, gain = lo_network(0.447, 0.366)
    assert resistance == pytest.approx(100.0 * 0.447 / (0.894 - 0.447))
    assert gain == pytest.approx(0.366 / 0.447)
    with pytest.raises(MeasureError):
        lo_network(0.9, 0.3)
    with pytest.raises(MeasureError):
        lo_network(0.4, 0.0)


def compressing_gains(levels, small_signal=5.0, knee=-5.0):
    """A gain that falls off as 10 log10(1 + (P/Pk)^2), which is 1 dB down at a known level."""
    return small_signal - 10 * np.log10(1 + (10 ** ((np.asarray(levels) - knee) / 10)) ** 2)


def test_compression_point_of_a_known_curve():
    levels = np.arange(-40.0, 10.01, 0.5)
    gains = compressing_gains(levels)
    p1db_in, p1db_out = compression_point(levels, gains)
    expected = -5.0 + 5 * math.log10(10 ** 0.1 - 1)
    assert p1db_in == pytest.approx(expected, abs=0.05)
    assert p1db_out == pytest.approx(p1db_in + 4.0, abs=0.05)


def test_compression_point_refuses_bad_sweeps():
    levels = np.arange(-40.0, -20.0, 2.0)
    with pytest.raises(MeasureError):
        compression_point(levels, np.full(levels.size, 5.0))
    with pytest.raises(MeasureError):
        compression_point(levels[::-1], compressing_gains(levels[::-1]))
    with pytest.raises(MeasureError):
        compression_point(levels, compressing_gains(levels, knee=-60.0))


def test_tone_amplitude_of_a_known_sine(tmp_path):
    time = np.arange(0.0, 3.2e-9, 0.5e-12)
    positive = 1.2 + 0.2 * np.sin(2 * np.pi * 13e9 * time) + 0.05 * np.sin(2 * np.pi * 26e9 * time)
    negative = 1.2 - 0.2 * np.sin(2 * np.pi * 13e9 * time)
    plot = Plot(tmp_path / "lo.raw", "t", "Transient Analysis", ["time", "v(p)", "v(n)"],
                ["time", "voltage", "voltage"], np.vstack([time, positive, negative]))
    assert tone_amplitude(plot, "v(p)", "v(n)", 13e9, 2e-9, 1e-9) == pytest.approx(0.4, rel=1e-4)
    with pytest.raises(MeasureError):
        tone_amplitude(plot, "v(p)", "v(n)", 13e9, 2.5e-9, 1e-9)


def test_readers(tmp_path):
    values = tmp_path / "tails.txt"
    values.write_text("i(vec) = 6.2e-03\ni(vea) = 7.0e-03\n")
    assert read_values(values) == {"i(vec)": 6.2e-3, "i(vea)": 7.0e-3}
    table = tmp_path / "load.txt"
    table.write_text(" 1e8 61.0 1e8 -0.5\n 2e8 60.9 2e8 -1.0\n")
    frequency, data = read_complex(table)
    assert list(frequency) == [1e8, 2e8]
    assert data[1] == pytest.approx(60.9 - 1.0j)
    table.write_text(" 1e8 61.0\n")
    with pytest.raises(MeasureError):
        read_complex(table)


def test_corner_lines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib x.lib y\n.temp 27\n.param vdd=3.3\n")
    assert corner_lines(header) == [".temp 27", ".param vdd=3.3"]
    header.write_text("* tt\n.param vdd=3.3\n")
    with pytest.raises(MeasureError):
        corner_lines(header)
    with pytest.raises(MeasureError):
        corner_lines(None)


def test_twotone_tolerance_is_loosened_above_the_test_levels():
    tight = ".option reltol=1e-10 abstol=1e-18 vntol=1e-12"
    assert twotone_tolerance((-35.0, -25.0)) == tight
    assert twotone_tolerance((-40.0, -30.0)) == tight
    assert twotone_tolerance((-15.0, -12.5)) == ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"


def test_tail_lines_follow_the_bench_body(tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.option reltol=1e-5\nr1 a 0 1\n")
    runner = Runner(tmp_path, tmp_path, header=str(tmp_path / "header.sp"), netlist=str(tmp_path / "cells.sp"))
    lines = runner.compose("bench.sp", "deck", tail=[".option reltol=1e-10"]).read_text().splitlines()
    assert lines[-2:] == [".option reltol=1e-10", ".end"]
    assert lines.index(".option reltol=1e-5") < lines.index(".option reltol=1e-10")
