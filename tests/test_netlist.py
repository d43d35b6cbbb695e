import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gadmix_measure.common import MeasureError
from gadmix_measure.netlist import devices, read_netlist
from gadmix_measure.raw import read_plot
from gadmix_measure.vce import save_lines, vce_extremes

EXPECTED = {
    "xamp.xleft.xq1": ("outp", "xamp.tail"),
    "xamp.xleft.xq2": ("outn", "xamp.tail"),
    "xamp.xtail": ("xamp.tail", "xamp.sink"),
    "xref.xd": ("xref.ref", "0"),
    "xref.xo": ("refout", "0"),
    "xref.xs": ("xref.ref", "0"),
}


def found_in(deck, **options):
    return {device.path: (device.terminals["c"], device.terminals["e"])
            for device in devices(read_netlist([(deck, True)], **options))}


def test_hierarchy_count_and_names(tools):
    assert found_in(tools.cases / "netlist" / "hier.sp") == EXPECTED


def test_save_lines(tools):
    found = devices(read_netlist([(tools.cases / "netlist" / "hier.sp", True)]))
    assert save_lines(found) == [".save v(outn)", ".save v(outp)", ".save v(refout)", ".save v(xamp.sink)",
                                 ".save v(xamp.tail)", ".save v(xref.ref)"]


def test_garbled_device_line_fails(tools):
    with pytest.raises(MeasureError, match="npn13g2 needs 4 nodes"):
        found_in(tools.cases / "netlist" / "garbled.sp")


@pytest.mark.parametrize("body, message", [
    ("xa a b {unit 0 amp\n", "unbalanced"),
    ("xa a b nowhere\n", "not defined"),
    ("xa a b amp\n", "has 2 nodes but amp has 7 ports"),
    (".ends\n", "without .subckt"),
    (".subckt open a b\nr1 a b 1k\n", "has no .ends"),
    ("+ w=1\n", "nothing to continue"),
    (".include absent.sp\n", "not found"),
    ("xa a b c d e f g amp gain=2 extra\n", "bare word after parameters"),
    ("1 2 3\n", "unparsed line"),
])
def test_garbled_lines_fail(tools, tmp_path, body, message):
    shutil.copy(tools.cases / "netlist" / "hier_cells.sp", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("garbled deck\n" + body + ".include hier_cells.sp\n.param unit=1\n.end\n")
    with pytest.raises(MeasureError, match=message):
        found_in(deck)


def test_kit_files_are_not_read(tools, monkeypatch):
    folder = tools.cases / "netlist"
    monkeypatch.setenv("PDK_ROOT", str(folder / "kit"))
    assert found_in(folder / "kit_skip.sp") == {"xq1": ("c", "e")}
    monkeypatch.delenv("PDK_ROOT")
    assert found_in(folder / "kit_skip.sp") == {}


def test_model_library_includes_are_not_read(tools, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    shutil.copy(tools.cases / "netlist" / "kit" / "models.sp", tmp_path / "models.lib")
    (tmp_path / "deck.sp").write_text("deck\n.include models.lib\nxq1 c b e 0 npn13G2 Nx=1\n.end\n")
    assert found_in(tmp_path / "deck.sp") == {"xq1": ("c", "e")}


def test_includes_resolve_in_run_folder_then_root(tools, tmp_path):
    run = tmp_path / "run"
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    run.mkdir()
    shutil.copy(tools.cases / "netlist" / "hier_cells.sp", root / "cells" / "hier_cells.sp")
    (run / "cells.spice").write_text(".subckt wrap a\nxw a a 0 0 npn13G2 Nx=1\n.ends\n")
    (run / "run.sp").write_text("* run deck\n.include cells.spice\n.include cells/hier_cells.sp\n"
                                "xone o wrap\nxtwo o ref 0 mirror\n.end\n")
    found = found_in(run / "run.sp", root=root, run_folder=run)
    assert found == {"xone.xw": ("o", "0"), "xtwo.xd": ("xtwo.ref", "0"), "xtwo.xo": ("ref", "0"),
                     "xtwo.xs": ("xtwo.ref", "0")}


def test_names_match_ngspice(tools, tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert (kit / "cornerHBT.lib").is_file(), "the kit's model files are needed to run ngspice"
    folder = tools.cases / "netlist"
    shutil.copy(folder / "hier_cells.sp", tmp_path)
    lines = (folder / "hier.sp").read_text().splitlines()
    lines[1:1] = [f".lib {kit / 'cornerHBT.lib'} hbt_typ", f".lib {kit / 'cornerCAP.lib'} cap_typ"]
    (tmp_path / "hier.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "hier.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)

    found = devices(read_netlist([(tmp_path / "hier.sp", True)]))
    plot = read_plot(tmp_path / "hier_op.raw")
    built = {name[len("v(q."):-len(".qnpn13g2#collci)")] for name in plot.names if name.endswith("qnpn13g2#collci)")}
    assert built == {device.path for device in found}
    lowest, highest, count = vce_extremes([plot], found)
    assert count == 6
    def voltage(node):
        return 0.0 if node == "0" else plot.vector(f"v({node})")[0]

    vces = [voltage(collector) - voltage(emitter) for collector, emitter in EXPECTED.values()]
    assert lowest == pytest.approx(min(vces))
    assert highest == pytest.approx(max(vces))
    assert 0.6 < voltage("xref.ref") < 1.0

    plot.data = plot.data[[index for index, name in enumerate(plot.names) if name != "v(xamp.tail)"]]
    plot.names = [name for name in plot.names if name != "v(xamp.tail)"]
    plot.__post_init__()
    with pytest.raises(MeasureError, match="3 npn13G2 measurable against 6"):
        vce_extremes([plot], found)


def test_saves_command(tools, tmp_path):
    shutil.copy(tools.cases / "netlist" / "hier_cells.sp", tmp_path)
    deck = tmp_path / "bench.sp"
    deck.write_text((tools.cases / "netlist" / "hier.sp").read_text().replace(
        ".param unit = 1", ".param unit = 1\n.include npn_nodes.inc"))
    output = tmp_path / "npn_nodes.inc"
    done = subprocess.run([sys.executable, "-m", "gadmix_measure.vce", "saves", "--deck", str(deck),
                           "--output", str(output)], cwd=tools.root, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated by python3 -m gadmix_measure.vce saves")
    assert lines[1] == "* 6 npn13G2"
    assert len([line for line in lines if line.startswith(".save")]) == 6
