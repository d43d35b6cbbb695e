import shutil

import numpy as np
import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.raw import read_plot
from gadmix_measure.twotone import SlopeRejected, intercept, measure_products

LO = 13e9
IF_LOWER, IF_UPPER = 1.00e9, 1.10e9
F1, F2, IM_LOWER, IM_UPPER = 14.00e9, 14.10e9, 13.90e9, 14.20e9
COMMON_MODE = 1.6
TAIL = 0.5


def products_for(fundamental, im3_lower, im3_upper, fundamental_upper=None):
    """Tones of one two-tone run plus products that must not leak into the measured bins."""
    return {
        F1: (fundamental, 0.3),
        F2: (fundamental if fundamental_upper is None else fundamental_upper, 1.1),
        IM_LOWER: (im3_lower, 2.0),
        IM_UPPER: (im3_upper, -0.7),
        LO: (-40.0, 0.2),
        12.00e9: (fundamental - 3, 0.9),
        15.00e9: (fundamental - 20, 0.1),
        28.00e9: (fundamental - 15, 0.4),
    }


def write_run(tools, folder, name, components, stop=12e-9, seed=1, drop=None):
    time = tools.uneven_time(stop, seed=seed)
    differential = tools.tones(time, components) + 0.02
    names = ["time", "v(outp)", "v(outn)", "v(tail)"]
    columns = [time, COMMON_MODE + differential / 2, COMMON_MODE - differential / 2, np.full_like(time, TAIL)]
    if drop:
        keep = [index for index, item in enumerate(names) if item != drop]
        names = [names[index] for index in keep]
        columns = [columns[index] for index in keep]
    return tools.write_raw(folder / name, names, columns)


def measured(tools, folder, components, name="run.raw", **options):
    return measure_products(read_plot(write_run(tools, folder, name, components, **options)), LO, IF_LOWER, IF_UPPER)


def test_known_intercept(tools, tmp_path):
    oip3 = 12.0
    low = measured(tools, tmp_path, products_for(-28.0, 3 * -28.0 - 2 * oip3, 3 * -28.0 - 2 * oip3), "lo.raw")
    high = measured(tools, tmp_path, products_for(-18.0, 3 * -18.0 - 2 * oip3, 3 * -18.0 - 2 * oip3), "hi.raw",
                    seed=2)
    result = intercept(low, high, -35.0, -25.0)
    assert result["oip3_dbm"] == pytest.approx(oip3, abs=0.1)
    assert result["gain_db"] == pytest.approx(-28.0 + 35.0, abs=0.05)
    assert result["im3_slope_low_side"] == pytest.approx(3.0, abs=0.01)
    assert result["im3_slope_high_side"] == pytest.approx(3.0, abs=0.01)


def test_unequal_im3_in_either_order(tools, tmp_path):
    # the same pair of sides, mirrored about the LO
    sides = [((-30.4, -94.0), (-30.0, -100.0)), ((-30.0, -100.0), (-30.4, -94.0))]
    results = []
    for (fundamental_lower, im3_lower), (fundamental_upper, im3_upper) in sides:
        low = measured(tools, tmp_path, products_for(fundamental_lower, im3_lower, im3_upper, fundamental_upper),
                       "lo.raw")
        high = measured(tools, tmp_path, products_for(fundamental_lower + 10, im3_lower + 30, im3_upper + 30,
                                                      fundamental_upper + 10), "hi.raw")
        results.append(intercept(low, high, -35.0, -25.0))

    worst = -30.4 + (-30.4 + 94.0) / 2
    for result in results:
        assert result["oip3_dbm"] == pytest.approx(worst, abs=0.05)
        assert result["gain_db"] == pytest.approx(-30.4 + 35.0, abs=0.05)


def test_slope_of_five_is_rejected(tools, tmp_path):
    low = measured(tools, tmp_path, products_for(-30.0, -100.0, -100.0), "lo.raw")
    high = measured(tools, tmp_path, products_for(-20.0, -50.0, -50.0), "hi.raw")
    with pytest.raises(SlopeRejected, match="slope"):
        intercept(low, high, -35.0, -25.0)


def test_one_bad_side_is_rejected(tools, tmp_path):
    low = measured(tools, tmp_path, products_for(-30.0, -100.0, -100.0), "lo.raw")
    high = measured(tools, tmp_path, products_for(-20.0, -70.0, -50.0), "hi.raw")
    with pytest.raises(SlopeRejected):
        intercept(low, high, -35.0, -25.0)


def test_missing_waveform_fails(tools, tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_plot(tmp_path / "twotone_hi.raw")
    path = write_run(tools, tmp_path, "lo.raw", products_for(-30.0, -100.0, -100.0), drop="v(outn)")
    with pytest.raises(MeasureError, match="outn"):
        measure_products(read_plot(path), LO, IF_LOWER, IF_UPPER)


def test_truncated_waveform_fails(tools, tmp_path):
    with pytest.raises(MeasureError, match="truncated"):
        measured(tools, tmp_path, products_for(-30.0, -100.0, -100.0), stop=11.5e-9)

    path = write_run(tools, tmp_path, "cut.raw", products_for(-30.0, -100.0, -100.0))
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) * 2 // 3])
    with pytest.raises(MeasureError, match="truncated"):
        read_plot(path)


def test_late_start_fails(tools, tmp_path):
    path = write_run(tools, tmp_path, "late.raw", products_for(-30.0, -100.0, -100.0))
    plot = read_plot(path)
    keep = plot.data[0] >= 2.5e-9
    plot.data = plot.data[:, keep]
    with pytest.raises(MeasureError, match="truncated"):
        measure_products(plot, LO, IF_LOWER, IF_UPPER)


def test_nan_fails(tools, tmp_path):
    path = write_run(tools, tmp_path, "nan.raw", products_for(-30.0, -100.0, -100.0))
    plot = read_plot(path)
    plot.data[1, 5000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure_products(plot, LO, IF_LOWER, IF_UPPER)


def prepare_command(tools, folder, low_im3, high_im3):
    """Run folder for the post command; returns the largest output swing from the common mode."""
    shutil.copy(tools.cases / "twotone_run.sp", folder / "run.sp")
    swing = 0.0
    for name, components, seed in (("twotone_lo.raw", products_for(-31.0, low_im3, low_im3), 1),
                                   ("twotone_hi.raw", products_for(-21.0, high_im3, high_im3), 3)):
        plot = read_plot(write_run(tools, folder, name, components, seed=seed))
        swing = max(swing, np.abs(plot.vector("v(outp)") - COMMON_MODE).max())
    return swing


def test_command_prints_figures(tools, tmp_path):
    swing = prepare_command(tools, tmp_path, -103.0, -73.0)
    done = tools.run_module("twotone", ["--pin", "-35", "-25"], tmp_path)
    assert done.returncode == 0, done.stderr
    result = tools.figures(done.stdout)
    assert result["oip3_dbm"] == pytest.approx(-31.0 + 36.0, abs=0.1)
    assert result["gain_db"] == pytest.approx(4.0, abs=0.05)

    # xq3 sits from tail to ground, the others from the swinging outputs to the tail
    assert result["vce_min_v"] == pytest.approx(TAIL, abs=1e-4)
    assert result["vce_max_v"] == pytest.approx(COMMON_MODE - TAIL + swing, abs=1e-4)


def test_command_rejects_slope_without_figures(tools, tmp_path):
    prepare_command(tools, tmp_path, -103.0, -53.0)
    done = tools.run_module("twotone", ["--pin", "-35", "-25"], tmp_path)
    assert done.returncode != 0
    assert "slope" in done.stderr
    assert done.stdout.strip() == ""


def test_command_fails_on_missing_file(tools, tmp_path):
    prepare_command(tools, tmp_path, -103.0, -73.0)
    (tmp_path / "twotone_hi.raw").unlink()
    done = tools.run_module("twotone", ["--pin", "-35", "-25"], tmp_path)
    assert done.returncode != 0
    assert "twotone_hi.raw" in done.stderr
    assert done.stdout.strip() == ""


def test_command_fails_on_missing_device_node(tools, tmp_path):
    prepare_command(tools, tmp_path, -103.0, -73.0)
    write_run(tools, tmp_path, "twotone_lo.raw", products_for(-31.0, -103.0, -103.0), drop="v(tail)")
    done = tools.run_module("twotone", ["--pin", "-35", "-25"], tmp_path)
    assert done.returncode != 0
    assert "0 npn13G2 measurable against 3" in done.stderr
    assert done.stdout.strip() == ""
