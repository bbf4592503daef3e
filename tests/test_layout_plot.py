# Layout picture script

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots" / "layout_plot.py"

# Build two levels below the top, with active area only in the lowest one
WRITE_GDS = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
active, poly, metal2 = (layout.layer(number, 0) for number in (1, 5, 10))

stage = layout.create_cell("stage")
stage.shapes(active).insert(db.DBox(0, 0, 2.5, 1.5))
stage.shapes(poly).insert(db.DBox(1.0, -0.5, 1.5, 3.0))

pair = layout.create_cell("pair")
for x in (0.0, 3.0):
    pair.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(x, 0.0)))

top = layout.create_cell("prescaler")
for x in (0.0, 7.0):
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(x, 0.5)))
top.shapes(metal2).insert(db.DBox(0, 3.0, 12.5, 4.0))

layout.write(sys.argv[1])
"""

# Count the pixels in the kit's Activ green
READ_PNG = """
import sys
import klayout.lay as lay

picture = lay.PixelBuffer.read_png(sys.argv[1])
green = sum(
    1
    for y in range(picture.height())
    for x in range(picture.width())
    if picture.pixel(x, y) & 0xFFFFFF == 0x00FF00
)
print(picture.width(), picture.height(), green)
"""


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path or not Path(path).is_file():
        pytest.fail(f"PYTHON_EXE ({path}) does not name a Python with the klayout module")
    result = subprocess.run([path, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    if result.returncode:
        pytest.fail(f"no klayout module in {path}: {result.stderr.strip()}")
    return path


def run_plot(gds, cell, out):
    print(f"drawing {cell} from {gds.name}")
    return subprocess.run(
        [python_exe(), str(SCRIPT), "--gds", str(gds), "--cell", cell, "--out", str(out)],
        capture_output=True,
        text=True,
        timeout=300,
    )


@pytest.fixture(scope="module")
def tiny_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "tiny.gds"
    print(f"writing {gds}")
    subprocess.run([python_exe(), "-c", WRITE_GDS, str(gds)], check=True)
    return gds


@pytest.fixture(scope="module")
def drawn(tiny_gds):
    out = tiny_gds.with_name("tiny.png")
    result = run_plot(tiny_gds, "prescaler", out)
    assert result.returncode == 0, result.stderr
    return result.stdout, out


def printed(stdout, name):
    match = re.search(rf"^{name} = ([0-9.]+)$", stdout, re.MULTILINE)
    assert match, f"no {name} line in:\n{stdout}"
    return float(match.group(1))


def test_size_of_the_bounding_box_is_printed(drawn):
    stdout, _ = drawn
    assert printed(stdout, "width_um") == pytest.approx(12.5, abs=1e-3)
    assert printed(stdout, "height_um") == pytest.approx(4.0, abs=1e-3)
    assert printed(stdout, "area_um2") == pytest.approx(50.0, abs=1e-3)


def test_picture_is_a_small_png_with_the_lowest_level_drawn(drawn):
    _, out = drawn
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 150_000
    assert not out.with_name(out.name + ".part").exists()

    print(f"reading {out.name}")
    result = subprocess.run([python_exe(), "-c", READ_PNG, str(out)], capture_output=True, text=True, check=True)
    width, height, green = (int(field) for field in result.stdout.split())
    assert width == 1200
    assert 300 <= height <= 1200
    assert green > 1000, "no Activ drawn from the lowest hierarchy level"


def test_missing_cell_fails(tiny_gds):
    out = tiny_gds.with_name("missing_cell.png")
    result = run_plot(tiny_gds, "divider", out)
    assert result.returncode != 0
    assert "no cell divider" in result.stderr
    assert not out.exists()


def test_missing_gds_fails(tiny_gds):
    out = tiny_gds.with_name("missing_gds.png")
    result = run_plot(tiny_gds.with_name("absent.gds"), "prescaler", out)
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not out.exists()


def test_unwritable_picture_fails(tiny_gds):
    blocker = tiny_gds.with_name("blocker")
    blocker.write_text("a file where a folder is expected\n")
    result = run_plot(tiny_gds, "prescaler", blocker / "tiny.png")
    assert result.returncode != 0
    assert "layout_plot:" in result.stderr
