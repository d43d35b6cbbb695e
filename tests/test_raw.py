import shutil
import subprocess

import numpy as np
import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.raw import read_plot, read_raw


@pytest.fixture(scope="module")
def divider(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("divider")
    cases = request.config.rootpath / "tests" / "cases"
    shutil.copy(cases / "divider.sp", folder)
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder


def test_transient_binary_and_ascii_agree(divider):
    binary = read_plot(divider / "divider_tran_binary.raw")
    ascii = read_plot(divider / "divider_tran_ascii.raw")
    assert binary.scale_name == "time"
    assert binary.points == ascii.points > 100
    for name in ("time", "v(in)", "v(out)", "i(v1)"):
        assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-12, atol=1e-18)

    time = binary.scale
    assert np.allclose(binary.vector("v(in)"), np.sin(2 * np.pi * 1e9 * time), atol=1e-9)
    assert np.allclose(binary.vector("out"), 0.75 * binary.vector("in"), atol=1e-9)
    assert np.allclose(binary.vector("v1#branch"), -binary.vector("in") / 4e3, atol=1e-12)


def test_dc_sweep_scale_is_first_vector(divider):
    plot = read_plot(divider / "divider_dc.raw")
    assert plot.scale_name == "v(v-sweep)"
    assert np.allclose(plot.scale, np.arange(-1, 1.01, 0.25))
    assert np.allclose(plot.vector("v(out)"), 0.75 * plot.scale)


def test_operating_point_has_one_point(divider):
    plot = read_plot(divider / "divider_op.raw")
    assert plot.points == 1
    assert plot.vector("v(out)")[0] == pytest.approx(0.75)
    assert plot.vector("i(v1)")[0] == pytest.approx(-0.25e-3)


def test_truncated_binary_fails(divider, tmp_path):
    blob = (divider / "divider_tran_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-20])
    with pytest.raises(MeasureError, match="truncated"):
        read_plot(tmp_path / "cut.raw")


def test_truncated_ascii_fails(divider, tmp_path):
    text = (divider / "divider_tran_ascii.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError, match="truncated"):
        read_plot(tmp_path / "cut.raw")


def test_header_cut_before_data_fails(divider, tmp_path):
    blob = (divider / "divider_tran_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:blob.index(b"Binary:")])
    with pytest.raises(MeasureError, match="truncated"):
        read_plot(tmp_path / "cut.raw")


def test_garbled_inputs_fail(divider, tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError):
        read_plot(tmp_path / "empty.raw")

    text = (divider / "divider_tran_ascii.raw").read_text()
    (tmp_path / "word.raw").write_text(text.replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError, match="unparsed"):
        read_plot(tmp_path / "word.raw")

    blob = (divider / "divider_op.raw").read_bytes()
    (tmp_path / "complex.raw").write_bytes(blob.replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(MeasureError, match="complex"):
        read_plot(tmp_path / "complex.raw")

    (tmp_path / "tail.raw").write_bytes(blob + b"garbage")
    with pytest.raises(MeasureError, match="unexpected"):
        read_plot(tmp_path / "tail.raw")


def test_two_plots_in_one_file(divider, tmp_path):
    blob = (divider / "divider_op.raw").read_bytes() + (divider / "divider_dc.raw").read_bytes()
    (tmp_path / "both.raw").write_bytes(blob)
    assert [plot.points for plot in read_raw(tmp_path / "both.raw")] == [1, 9]
    with pytest.raises(MeasureError, match="2 plots"):
        read_plot(tmp_path / "both.raw")


def test_missing_vector_and_nan_fail(tools, tmp_path):
    time = np.linspace(0, 1e-9, 11)
    values = np.ones_like(time)
    values[3] = np.nan
    path = tools.write_raw(tmp_path / "nan.raw", ["time", "v(a)"], [time, values])
    plot = read_plot(path)
    with pytest.raises(MeasureError, match="NaN"):
        plot.vector("v(a)")
    with pytest.raises(MeasureError, match="no vector"):
        plot.vector("v(b)")
