"""tools/cell_size.py against hand-computed boxes."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "cell_size.py"


def run(*paths):
    return subprocess.run([sys.executable, str(TOOL), *map(str, paths)], capture_output=True, text=True, timeout=60)


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for layer, (x0, y0, x1, y1) in boxes:
            index = layout.layer(layer, 0)
            cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def test_box_over_two_layers(tmp_path):
    # diffusion 0..2 x 0..3 and an implant grown 0.125 past it on the left and top
    gds = write(tmp_path / "unit.gds", {"unit": [(65, (0, 0, 2, 3)), (94, (-0.125, 0, 1, 3.125))]})
    result = run(gds)
    assert result.returncode == 0, result.stderr
    row = result.stdout.strip().splitlines()[-1]
    assert row == "| unit | 2.125 | 3.125 | 6.641 |"


def test_width_and_height_not_swapped(tmp_path):
    gds = write(tmp_path / "tall.gds", {"tall": [(68, (0, 0, 1, 4))]})
    row = run(gds).stdout.strip().splitlines()[-1]
    assert row == "| tall | 1.000 | 4.000 | 4.000 |"


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n")
    result = run(path)
    assert result.returncode != 0
    assert "not a readable GDS" in result.stderr


def test_two_top_cells_fail(tmp_path):
    gds = write(tmp_path / "two.gds", {"one": [(68, (0, 0, 1, 1))], "two": [(68, (0, 0, 1, 1))]})
    result = run(gds)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr


def test_empty_cell_fails(tmp_path):
    gds = write(tmp_path / "empty.gds", {"empty": []})
    result = run(gds)
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_no_argument_fails():
    result = run()
    assert result.returncode != 0
