"""Tiny layouts with a known answer for each rule of layout/rules.py."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    for layer, *corners in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), "--layers", str(LAYER_FILE), *map(str, paths)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def tied(n_plus_x=0.0):
    """One N+ area and one contacted p+ tie whose left edge is 10 um right of x = 0."""
    return [(ACTIV, n_plus_x, 0, n_plus_x + 1, 1),
            (ACTIV, 10, 0, 11, 1), (PSD, 9.8, -0.2, 11.2, 1.2), (CONT, 10.42, 0.42, 10.58, 0.58)]


def parallel(layer, width, gap, run, x=0.0, y=20.0):
    """A line of the given width and a narrow neighbour gap away, side by side over run."""
    return [(layer, x, y, x + run, y + width), (layer, x, y + width + gap, x + run, y + width + gap + 0.2)]


def test_clean_layout_passes(tmp_path):
    shapes = tied() + parallel(METAL1, 0.5, 0.22, 5) + parallel(METAL3, 0.5, 0.24, 5, y=30)
    code, text = run(write(tmp_path / "clean.gds", shapes))
    assert code == 0, text
    assert "farthest N+ corner lies 10.00 um" in text
    assert "Metal1 beside lines wider than 0.3 um, run above 1 um: closest 0.220 um" in text
    assert "rules: PASS" in text


def test_n_plus_beyond_reach_of_tie(tmp_path):
    code, text = run(write(tmp_path / "far.gds", tied(n_plus_x=-15)))
    assert code == 1
    assert "MISS LU.b: N+ at (-15.00, 0.00)" in text
    assert "farthest N+ corner lies 25.00 um" in text


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [shape for shape in tied() if shape[0] != CONT] + [(CONT, 30, 0, 30.16, 0.16)]
    code, text = run(write(tmp_path / "open.gds", shapes))
    assert code == 1
    assert "no contacted substrate tie" in text


def test_metal1_close_beside_wide_line(tmp_path):
    code, text = run(write(tmp_path / "m1.gds", tied() + parallel(METAL1, 0.5, 0.2, 2)))
    assert code == 1
    assert "MISS Metal1: 0.200 um beside a line wider than 0.3 um" in text


def test_short_run_and_narrow_line_are_exempt(tmp_path):
    shapes = tied() + parallel(METAL1, 0.5, 0.2, 0.9) + parallel(METAL2, 0.38, 0.21, 5, y=30)
    code, text = run(write(tmp_path / "exempt.gds", shapes))
    assert code == 0, text


def test_upper_metal_close_beside_wide_line(tmp_path):
    code, text = run(write(tmp_path / "m3.gds", tied() + parallel(METAL3, 0.5, 0.22, 2)))
    assert code == 1
    assert "MISS Metal3: 0.220 um beside a line wider than 0.39 um" in text


def test_very_wide_lines_need_more_space(tmp_path):
    shapes = tied() + [(METAL2, 0, 20, 12, 32), (METAL2, 0, 32.5, 12, 44.5)]
    code, text = run(write(tmp_path / "m2wide.gds", shapes))
    assert code == 1
    assert "MISS Metal2: 0.500 um beside a line wider than 10 um" in text
    assert "Metal2: 0.500 um beside a line wider than 0.39 um" not in text


def test_top_metal2_wide_line(tmp_path):
    shapes = tied() + [(TOPMETAL2, 0, 20, 60, 26), (TOPMETAL2, 0, 30, 60, 32)]
    code, text = run(write(tmp_path / "tm2.gds", shapes))
    assert code == 1
    assert "MISS TopMetal2: 4.000 um beside a line wider than 5 um" in text


def test_missing_file_fails(tmp_path):
    code, text = run(tmp_path / "absent.gds")
    assert code == 1
    assert "absent.gds is missing" in text


def test_layout_without_diffusion_fails(tmp_path):
    code, text = run(write(tmp_path / "metal.gds", parallel(METAL1, 0.5, 0.3, 2)))
    assert code == 1
    assert "no Activ shapes" in text


def test_missing_layer_file_fails(tmp_path):
    gds = write(tmp_path / "clean.gds", tied())
    result = subprocess.run([sys.executable, str(SCRIPT), "--layers", str(tmp_path / "none.lyp"), str(gds)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "layer file" in result.stderr
