import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.levels import NODES, level_figures
from gadmix_measure.netlist import Device


def operating_point(tools, values, path):
    names = list(values)
    return tools.make_plot(names, [[values[name]] for name in names], path=path)


def levels(shift):
    values = {vector: 1.0 + 0.1 * index + shift for index, vector in enumerate(NODES.values())}
    values.update({"v(xdut.c1)": 2.2 + shift, "v(xdut.e1)": 1.0, "v(xdut.c2)": 1.5, "v(xdut.e2)": 0.9 + shift})
    return values


DEVICES = [Device(path="xdut.xq1", terminals={"c": "xdut.c1", "e": "xdut.e1"}),
           Device(path="xdut.xq2", terminals={"c": "xdut.c2", "e": "xdut.e2"})]


def test_levels_and_vce_of_each_range(tools):
    plots = {"linear": operating_point(tools, levels(0.0), "dc_linear.raw"),
             "lowpower": operating_point(tools, levels(0.3), "dc_lowpower.raw")}
    result = level_figures(plots, DEVICES)
    assert result["ifb_linear_v"] == pytest.approx(1.0)
    assert result["ifb_lowpower_v"] == pytest.approx(1.3)
    assert result["vce_min_linear_v"] == pytest.approx(0.6)
    assert result["vce_max_linear_v"] == pytest.approx(1.2)
    assert result["vce_min_lowpower_v"] == pytest.approx(0.3)
    assert result["vce_max_lowpower_v"] == pytest.approx(1.5)


def test_levels_need_every_node(tools):
    values = levels(0.0)
    del values["v(xdut.qbp)"]
    plots = {name: operating_point(tools, values, f"dc_{name}.raw") for name in ("linear", "lowpower")}
    with pytest.raises(MeasureError, match="qbp"):
        level_figures(plots, DEVICES)


def test_levels_refuse_a_transient(tools):
    values = levels(0.0)
    names = list(values)
    plot = tools.make_plot(names, [[values[name]] * 3 for name in names])
    with pytest.raises(MeasureError, match="operating point"):
        level_figures({"linear": plot, "lowpower": plot}, DEVICES)
