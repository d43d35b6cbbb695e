import cmath
import math

import numpy as np
import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.rotated import RANGES, ROTATIONS, run_bins, separate
from gadmix_measure.spectrum import power_dbm, tone_amplitudes, tone_bins
from gadmix_measure.twotone import output_frequencies

LO = 13e9
F1, F2, IM_LOWER, IM_UPPER = output_frequencies(LO, 1.00e9, 1.10e9)
COMMON_MODE = 1.6
OIP3 = {"linear": 6.0, "lowpower": -4.0}
GAIN = {"linear": 5.0, "lowpower": 2.0}


def phasor(dbm, degrees):
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10)) * cmath.exp(1j * math.radians(degrees))


def rotated_components(turn, fundamental, im3_lower, im3_upper, leakage_lower, leakage_upper):
    """Tones of one run whose 1.10 GHz input is turned by turn degrees.

    The lower IM3 bin also holds a leakage of the 14.0 GHz tone, which does not turn, and the
    upper one a leakage of the 14.1 GHz tone, which turns with it.
    """
    bins = {
        F1: phasor(fundamental, 20.0),
        F2: phasor(fundamental - 0.3, 65.0 + turn),
        IM_LOWER: phasor(im3_lower, 110.0 - turn) + phasor(leakage_lower, -35.0),
        IM_UPPER: phasor(im3_upper, -40.0 + 2 * turn) + phasor(leakage_upper, 150.0 + turn),
    }
    components = {frequency: (power_dbm(abs(value)), cmath.phase(value)) for frequency, value in bins.items()}
    components.update({LO: (-40.0, 0.2), 12.00e9: (fundamental - 3, 0.9), 28.00e9: (fundamental - 15, 0.4)})
    return components


def write_run(tools, path, components, stop=12e-9, seed=1, drift=None):
    time = tools.uneven_time(stop, seed=seed)
    differential = tools.tones(time, components) + 0.02
    if drift is not None:
        differential *= drift(time)
    path.parent.mkdir(parents=True, exist_ok=True)
    return tools.write_raw(path, ["time", "v(outp)", "v(outn)"],
                           [time, COMMON_MODE + differential / 2, COMMON_MODE - differential / 2])


def level_runs(tools, folder, level, **levels):
    runs = []
    for seed, (_, turn) in enumerate(ROTATIONS):
        path = write_run(tools, folder / f"run{seed}" / f"{level}.raw", rotated_components(turn, **levels),
                         seed=seed + 1)
        runs.append((turn, run_bins(path, (F1, F2, IM_LOWER, IM_UPPER))))
    return runs


@pytest.mark.parametrize("lower, upper", [((-100.0, -106.0), (-104.0, -97.0)),
                                          ((-104.0, -97.0), (-100.0, -106.0))])
def test_leakage_and_im3_are_separated(tools, tmp_path, lower, upper):
    (im3_lower, leakage_lower), (im3_upper, leakage_upper) = lower, upper
    runs = level_runs(tools, tmp_path, "lo", fundamental=-30.0, im3_lower=im3_lower, im3_upper=im3_upper,
                      leakage_lower=leakage_lower, leakage_upper=leakage_upper)
    result = separate(runs, (F1, F2, IM_LOWER, IM_UPPER))

    assert result.rotated.im3_lower == pytest.approx(im3_lower, abs=0.1)
    assert result.rotated.im3_upper == pytest.approx(im3_upper, abs=0.1)
    assert result.leakage_lower_dbm == pytest.approx(leakage_lower, abs=0.1)
    assert result.leakage_upper_dbm == pytest.approx(leakage_upper, abs=0.1)

    plain_lower = power_dbm(abs(phasor(im3_lower, 110.0) + phasor(leakage_lower, -35.0)))
    plain_upper = power_dbm(abs(phasor(im3_upper, -40.0) + phasor(leakage_upper, 150.0)))
    assert result.plain.im3_lower == pytest.approx(plain_lower, abs=0.1)
    assert result.plain.im3_upper == pytest.approx(plain_upper, abs=0.1)
    assert result.rotated.fundamental_lower == pytest.approx(-30.0, abs=0.01)
    assert result.rotated.fundamental_upper == pytest.approx(-30.3, abs=0.01)


def test_slow_gain_drift_cancels(tools, tmp_path):
    # a 0.3 % gain droop with a 4 ns time constant spreads each fundamental into its neighbours
    def drift(time):
        return 1.0 - 3e-3 * (1.0 - np.exp(-time / 4e-9))

    runs = []
    for seed, (_, turn) in enumerate(ROTATIONS):
        components = rotated_components(turn, -30.0, -100.0, -103.0, -300.0, -300.0)
        path = write_run(tools, tmp_path / f"drift{seed}.raw", components, seed=seed + 1, drift=drift)
        runs.append((turn, run_bins(path, (F1, F2, IM_LOWER, IM_UPPER))))
    result = separate(runs, (F1, F2, IM_LOWER, IM_UPPER))

    # the window's mean gain scales every tone alike
    mean_gain_db = 20 * math.log10(np.mean(drift(np.linspace(2e-9, 12e-9, 10001))))
    assert result.rotated.im3_lower == pytest.approx(-100.0 + mean_gain_db, abs=0.1)
    assert result.rotated.im3_upper == pytest.approx(-103.0 + mean_gain_db, abs=0.1)
    assert abs(result.plain.im3_lower - result.rotated.im3_lower) > 1.0
    assert abs(result.plain.im3_upper - result.rotated.im3_upper) > 1.0
    assert result.leakage_lower_dbm > -110.0
    assert result.leakage_upper_dbm > -110.0


def test_run_without_its_delay_fails(tools, tmp_path):
    runs = level_runs(tools, tmp_path, "lo", fundamental=-30.0, im3_lower=-100.0, im3_upper=-100.0,
                      leakage_lower=-110.0, leakage_upper=-110.0)
    runs[1] = (runs[1][0], runs[0][1])
    with pytest.raises(MeasureError, match="turned by 0.00 degrees, not 120.00"):
        separate(runs, (F1, F2, IM_LOWER, IM_UPPER))


def test_tone_bins_keep_the_phase(tools):
    time = tools.uneven_time(12e-9)
    values = tools.tones(time, {F1: (-30.0, 0.7), IM_UPPER: (-90.0, -2.0)})
    bins = tone_bins(time, values, [F1, IM_UPPER], 2e-9, 10e-9)
    for frequency, (power, phase) in ((F1, (-30.0, 0.7)), (IM_UPPER, (-90.0, -2.0))):
        expected = phase + 2 * math.pi * frequency * 2e-9
        assert power_dbm(abs(bins[frequency])) == pytest.approx(power, abs=0.01)
        assert math.remainder(cmath.phase(bins[frequency]) - expected, 2 * math.pi) == pytest.approx(0, abs=1e-3)
    amplitudes = tone_amplitudes(time, values, [F1, IM_UPPER], 2e-9, 10e-9)
    assert amplitudes == {frequency: abs(value) for frequency, value in bins.items()}


def range_levels(range_name, pin):
    """Products of one level: IM3 on a 3:1 slope, leakage on the fundamental's 1:1 slope."""
    fundamental = pin + GAIN[range_name]
    return {"fundamental": fundamental,
            "im3_lower": 3 * fundamental - 2 * OIP3[range_name],
            "im3_upper": 3 * fundamental - 2 * OIP3[range_name] + 1.0,
            "leakage_lower": fundamental - 72.0,
            "leakage_upper": fundamental - 70.0}


def write_corner(tools, run, corner="tt", stop=None):
    seed = 1
    for range_name, (bench, pins) in RANGES.items():
        for suffix, turn in ROTATIONS:
            folder = run / "spec" / (bench + suffix) / corner
            for name, pin in zip(("twotone_lo.raw", "twotone_hi.raw"), pins):
                components = rotated_components(turn, **range_levels(range_name, pin))
                options = {"stop": stop} if stop and suffix == "_r240" and name == "twotone_hi.raw" else {}
                write_run(tools, folder / name, components, seed=seed, **options)
                seed += 1


def test_command_prints_both_ranges(tools, tmp_path):
    run = tmp_path / "run"
    write_corner(tools, run)
    done = tools.run_module("rotated", [str(run), "--corner", "tt", "--output", str(tmp_path / "out")], tmp_path)
    assert done.returncode == 0, done.stderr
    result = tools.figures(done.stdout)

    for range_name, (_, pins) in RANGES.items():
        for level, pin in zip(("low", "high"), pins):
            expected = range_levels(range_name, pin)
            for side in ("lower", "upper"):
                prefix = f"{range_name}_{level}"
                assert result[f"{prefix}_im3_{side}_rotated_dbm"] == pytest.approx(expected[f"im3_{side}"], abs=0.1)
                assert result[f"{prefix}_leakage_{side}_dbm"] == pytest.approx(expected[f"leakage_{side}"], abs=0.1)
                assert result[f"{prefix}_leakage_{side}_relative_db"] == pytest.approx(
                    expected[f"leakage_{side}"] - expected[f"im3_{side}"], abs=0.1)
                assert result[f"{prefix}_im3_{side}_difference_db"] == pytest.approx(
                    result[f"{prefix}_im3_{side}_plain_dbm"] - result[f"{prefix}_im3_{side}_rotated_dbm"], abs=1e-3)
        for side in ("lower", "upper"):
            assert result[f"{range_name}_im3_{side}_slope_rotated"] == pytest.approx(3.0, abs=0.02)
        assert result[f"{range_name}_gain_db"] == pytest.approx(GAIN[range_name] - 0.3, abs=0.02)

        # the upper side is worse: its tone lies 0.3 dB lower and its IM3 1 dB higher
        assert result[f"{range_name}_oip3_rotated_dbm"] == pytest.approx(OIP3[range_name] - 0.95, abs=0.05)

        # the plain bins hold the leakage too, which moves only 1 dB per dB
        plain = {}
        for level, pin in zip(("low", "high"), pins):
            expected = range_levels(range_name, pin)
            plain[level] = power_dbm(abs(phasor(expected["im3_lower"], 110.0) +
                                         phasor(expected["leakage_lower"], -35.0)))
        slope = (plain["high"] - plain["low"]) / (pins[1] - pins[0])
        assert result[f"{range_name}_im3_lower_slope_plain"] == pytest.approx(slope, abs=0.02)

    # the linear range's leakage equals its IM3 at the lower level
    assert result["linear_im3_lower_slope_plain"] > 3.3
    assert "note: linear: plain IM3 slope outside 2.7 to 3.3 dB/dB (lower side" in done.stdout
    assert "rotated IM3 slope outside" not in done.stdout
    table = (tmp_path / "out" / "rotated.md").read_text()
    assert "| linear | -35 | lower |" in table
    assert "| lowpower | -30 | upper |" in table


def test_command_fails_on_a_missing_run(tools, tmp_path):
    run = tmp_path / "run"
    write_corner(tools, run)
    missing = run / "spec" / "twotone_lowpower_r120" / "tt" / "twotone_hi.raw"
    missing.unlink()
    done = tools.run_module("rotated", [str(run), "--corner", "tt", "--output", str(tmp_path / "out")], tmp_path)
    assert done.returncode != 0
    assert str(missing) in done.stderr
    assert done.stdout.strip() == ""
    assert not (tmp_path / "out" / "rotated.md").exists()

    done = tools.run_module("rotated", [str(run), "--corner", "fast_hot", "--output", str(tmp_path / "out")],
                            tmp_path)
    assert done.returncode != 0
    assert "no run of bench twotone_linear at corner fast_hot" in done.stderr


def test_command_fails_on_a_truncated_run(tools, tmp_path):
    run = tmp_path / "run"
    write_corner(tools, run, stop=11.5e-9)
    done = tools.run_module("rotated", [str(run), "--corner", "tt", "--output", str(tmp_path / "out")], tmp_path)
    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert done.stdout.strip() == ""


def test_run_check(tools, tmp_path):
    folder = tmp_path / "twotone_linear_r120"
    for name, pin in (("twotone_lo.raw", -35.0), ("twotone_hi.raw", -25.0)):
        write_run(tools, folder / name, rotated_components(120.0, **range_levels("linear", pin)))
    done = tools.run_module("rotated", ["--check-run"], folder)
    assert done.returncode == 0, done.stderr
    result = tools.figures(done.stdout)
    assert result["low_fundamental_lower_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert result["high_fundamental_upper_dbm"] == pytest.approx(-20.3, abs=0.01)

    (folder / "twotone_hi.raw").unlink()
    done = tools.run_module("rotated", ["--check-run"], folder)
    assert done.returncode != 0
    assert "twotone_hi.raw: raw file not found" in done.stderr
