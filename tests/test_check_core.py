"""The core's centroid check on small drawn pairs, on broken files and on the drawn core."""
import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "layout", "check_core.py")

spec = importlib.util.spec_from_file_location("check_core", CHECK)
check_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_core)

CENTRED = ["a", "b", "b", "a", "a", "b", "b", "a"]
PITCH = 0.8             # strip 0.3 and gate 0.5


def rect(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def draw_pair(layout, cell, x0, y0, gates, first, second, dummies=("west", "east"), labels=True):
    """One row of 1 um fingers; first's gates joined by a poly bar above, second's below, each bar labelled."""
    diff, poly, label = (65, 20), (66, 20), (66, 5)
    x1 = x0 + 0.3 + len(gates) * PITCH
    rect(layout, cell, diff, x0, y0, x1, y0 + 1.0)
    for k, net in enumerate(gates):
        x = x0 + 0.3 + k * PITCH
        if net == "a":
            rect(layout, cell, poly, x, y0 - 0.13, x + 0.5, y0 + 1.3)
        else:
            rect(layout, cell, poly, x, y0 - 0.3, x + 0.5, y0 + 1.13)
    rect(layout, cell, poly, x0 + 0.3, y0 + 1.3, x1 - 0.3, y0 + 1.6)
    rect(layout, cell, poly, x0 + 0.3, y0 - 0.6, x1 - 0.3, y0 - 0.3)
    if labels:
        cell.shapes(layout.layer(*label)).insert(db.DText(first, db.DTrans(x0 + 0.5, y0 + 1.45)))
        cell.shapes(layout.layer(*label)).insert(db.DText(second, db.DTrans(x0 + 0.5, y0 - 0.45)))
    if "west" in dummies:
        rect(layout, cell, poly, x0 - 0.575, y0 - 0.13, x0 - 0.075, y0 + 1.13)
    if "east" in dummies:
        rect(layout, cell, poly, x1 + 0.075, y0 - 0.13, x1 + 0.575, y0 + 1.13)


def write_core(path, patterns=None, dummies=None, skip_layer=None):
    """Both comparator cells, each with its preamp and StrongARM pair, under a top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fujim_core")
    for key in check_core.LAYERS.values():
        if key != skip_layer:
            rect(layout, top, key, -10.0, -10.0, -9.0, -9.0)
    for k, name in enumerate(("fujim_cmp_hi", "fujim_cmp_lo")):
        cell = layout.create_cell(name)
        for row, (first, second) in enumerate((("inp", "inn"), ("pp", "pn"))):
            key = (name, first)
            gates = (patterns or {}).get(key, CENTRED)
            draw_pair(layout, cell, 0.0, 5.0 * row, gates, first, second, (dummies or {}).get(key, ("west", "east")))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(20.0 * k, 0.0)))
    if skip_layer:
        layout.delete_layer(layout.find_layer(*skip_layer))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, CHECK, str(path)], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_centroid_of_an_l_shape():
    # a 3 x 1 bar with a 1 x 1 square on its west end: area 4, centre (1.25, 0.75)
    shape = db.Region(db.Polygon([db.Point(0, 0), db.Point(3000, 0), db.Point(3000, 1000), db.Point(1000, 1000),
                                  db.Point(1000, 2000), db.Point(0, 2000)]))
    x, y, area = check_core.centroid(shape)
    assert x == pytest.approx(1.25, abs=1e-9)
    assert y == pytest.approx(0.75, abs=1e-9)
    assert area == pytest.approx(4.0, abs=1e-9)


def test_centroid_of_a_ring():
    # a 4 x 4 square with a 1 x 1 hole off centre: area 15, centre (2 - 0.5 / 15, 2 - 0.5 / 15)
    square = db.Region(db.Box(0, 0, 4000, 4000)) - db.Region(db.Box(2000, 2000, 3000, 3000))
    x, y, area = check_core.centroid(square)
    assert x == pytest.approx(2 - 0.5 / 15, abs=1e-9)
    assert y == pytest.approx(2 - 0.5 / 15, abs=1e-9)
    assert area == pytest.approx(15.0, abs=1e-9)


def test_centred_pairs_pass(tmp_path):
    code, out = run(write_core(tmp_path / "core.gds"))
    assert code == 0, out
    assert "centroid check: PASS" in out
    assert out.count("difference (+0.000, +0.000) um") == 4


@pytest.mark.parametrize("gates, dx", [(["a"] * 4 + ["b"] * 4, -4 * PITCH), (["b"] * 4 + ["a"] * 4, 4 * PITCH)])
def test_pair_split_west_and_east_fails(tmp_path, gates, dx):
    path = write_core(tmp_path / "split.gds", patterns={("fujim_cmp_lo", "pp"): gates})
    code, out = run(path)
    assert code == 1, out
    assert f"FAIL fujim_cmp_lo strongarm: centroids apart by ({dx:+.3f}, +0.000) um" in out
    assert "fujim_cmp_hi strongarm: centroids apart" not in out


def test_pair_off_by_one_pitch_fails(tmp_path):
    path = write_core(tmp_path / "shifted.gds", patterns={("fujim_cmp_hi", "inp"): ["a", "b"] * 4})
    code, out = run(path)
    assert code == 1, out
    assert f"centroids apart by ({-PITCH:+.3f}, +0.000) um" in out


def test_pair_split_low_and_high_fails(tmp_path):
    # two rows 3 um apart: a a a b over b b b a, joined by poly 2 um beyond the rows' ends
    path = write_core(tmp_path / "rows.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("fujim_cmp_hi")
    cell.shapes(layout.layer(66, 20)).clear()
    cell.shapes(layout.layer(65, 20)).clear()
    cell.shapes(layout.layer(66, 5)).clear()
    draw_pair(layout, cell, 0.0, 5.0, CENTRED, "pp", "pn")
    draw_pair(layout, cell, 0.0, 0.0, ["a", "a", "a", "b"], "inp", "inn")
    draw_pair(layout, cell, 0.0, 3.0, ["b", "b", "b", "a"], "inp", "inn", labels=False)
    x1 = 0.3 + 4 * PITCH
    rect(layout, cell, (66, 20), -2.5, 1.3, x1 - 0.3, 1.6)
    rect(layout, cell, (66, 20), -2.5, 4.3, x1 - 0.3, 4.6)
    rect(layout, cell, (66, 20), -2.5, 1.3, -2.2, 4.6)
    rect(layout, cell, (66, 20), 0.3, -0.6, x1 + 2.5, -0.3)
    rect(layout, cell, (66, 20), 0.3, 2.4, x1 + 2.5, 2.7)
    rect(layout, cell, (66, 20), x1 + 2.2, -0.6, x1 + 2.5, 2.7)
    layout.write(str(path))
    code, out = run(path)
    assert code == 1, out
    assert "fujim_cmp_hi preamp: inp" in out and "4 fingers" in out and "2 rows" in out
    assert "FAIL fujim_cmp_hi preamp: centroids apart by (+0.000, -1.500) um" in out


@pytest.mark.parametrize("end", ["west", "east"])
def test_row_without_an_end_dummy_fails(tmp_path, end):
    kept = tuple(side for side in ("west", "east") if side != end)
    path = write_core(tmp_path / "dummy.gds", dummies={("fujim_cmp_hi", "inp"): kept})
    code, out = run(path)
    assert code == 1, out
    assert f"FAIL fujim_cmp_hi preamp: no dummy at the {end} end" in out
    assert out.count("no dummy") == 1


def test_unequal_pair_fails(tmp_path):
    path = write_core(tmp_path / "unequal.gds", patterns={("fujim_cmp_lo", "inp"): ["a", "b", "b", "a", "a"]})
    code, out = run(path)
    assert code == 1, out
    assert "gate areas differ" in out


def test_missing_label_fails(tmp_path):
    path = tmp_path / "unlabelled.gds"
    write_core(path)
    layout = db.Layout()
    layout.read(str(path))
    texts = layout.cell("fujim_cmp_lo").shapes(layout.layer(66, 5))
    for shape in list(texts.each()):
        if shape.text_string == "pn":
            texts.erase(shape)
    layout.write(str(path))
    code, out = run(path)
    assert code == 1, out
    assert "no net labelled pn" in out


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "no_cell.gds"
    write_core(path)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("fujim_cmp_lo").name = "fujim_cmp_other"
    layout.write(str(path))
    code, out = run(path)
    assert code == 1, out
    assert "no cell fujim_cmp_lo" in out


def test_missing_layer_fails(tmp_path):
    code, out = run(write_core(tmp_path / "no_diff.gds", skip_layer=(65, 20)))
    assert code == 1, out
    assert "layer diff (65/20) is not in the GDS" in out


def test_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "absent.gds")
    assert code == 1, out
    assert "no GDS at" in out


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n" * 20])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, out = run(path)
    assert code == 1, out
    assert "centroid check: PASS" not in out


def test_truncated_file_fails(tmp_path):
    path = write_core(tmp_path / "core.gds")
    path.write_bytes(path.read_bytes()[:600])
    code, out = run(path)
    assert code == 1, out
    assert "centroid check: PASS" not in out


def test_drawn_core_passes(tmp_path):
    gds = tmp_path / "fujim_core.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "fujim_core.py"), str(gds)], check=True, timeout=300)
    code, out = run(gds)
    assert code == 0, out
    for cell in ("fujim_cmp_hi", "fujim_cmp_lo"):
        assert f"{cell} preamp: inp" in out and f"{cell} strongarm: pp" in out
    assert out.count("difference (+0.000, +0.000) um, 2 rows") == 4
