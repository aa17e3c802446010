import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tools"))

import finish_gds  # noqa: E402
import plot_layout  # noqa: E402


def _write(path, shapes):
    """A one-cell GDS of {(layer, datatype): [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = lambda pair: db.Region(top.begin_shapes_rec(layout.layer(*pair)))
    texts = [(shape.text_string, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
             for shape in top.shapes(layout.layer(63, 0)).each() if shape.is_text()]
    return region, layout.dbu, texts


# FINISHING MAGIC'S GDS
def test_isolbox_marker_follows_the_kit_ring(tmp_path):
    _write(tmp_path / "in.gds", {(32, 0): [(0, 0, 10, 6)]})
    finish_gds.finish(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
    region, dbu, texts = _read(tmp_path / "out.gds")
    ring = region((99, 31))
    assert ring.area() * dbu * dbu == pytest.approx(10.8 * 6.8 - 8.7 * 4.7, abs=1e-6)
    box = ring.bbox().to_dtype(dbu)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((-0.4, -0.4, 10.4, 6.4))
    assert texts == [("isolbox", pytest.approx(5.0), pytest.approx(0.125))]


def test_each_well_gets_its_own_ring(tmp_path):
    for order in ([(0, 0, 10, 6), (20, 0, 24, 12)], [(20, 0, 24, 12), (0, 0, 10, 6)]):
        _write(tmp_path / "in.gds", {(32, 0): order})
        finish_gds.finish(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
        region, dbu, texts = _read(tmp_path / "out.gds")
        assert region((99, 31)).count() == 2
        assert sorted(x for _, x, _ in texts) == pytest.approx([5.0, 22.0])


def test_resistor_gets_its_block(tmp_path):
    _write(tmp_path / "in.gds", {(128, 0): [(20, 0, 20.5, 10)]})
    finish_gds.finish(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
    region, dbu, texts = _read(tmp_path / "out.gds")
    assert region((111, 0)).area() * dbu * dbu == pytest.approx(0.9 * 10.4, abs=1e-6)
    assert region((99, 31)).is_empty() and texts == []


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        finish_gds.finish(str(tmp_path / "none.gds"), str(tmp_path / "out.gds"))
    (tmp_path / "bad.gds").write_text("not a layout")
    with pytest.raises(RuntimeError):
        finish_gds.finish(str(tmp_path / "bad.gds"), str(tmp_path / "out.gds"))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "finish_gds.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0


# LAYOUT PICTURE
def test_picture_keeps_the_layout_aspect(tmp_path):
    _write(tmp_path / "in.gds", {(8, 0): [(0, 0, 40, 10)], (10, 0): [(0, 0, 10, 10)]})
    assert plot_layout.plot(str(tmp_path / "in.gds"), str(tmp_path / "out.png"), width=400) == (400, 100)
    header = (tmp_path / "out.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 400 and int.from_bytes(header[20:24], "big") == 100


def test_picture_of_nothing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_layout.plot(str(tmp_path / "none.gds"), str(tmp_path / "out.png"))
    _write(tmp_path / "empty.gds", {})
    with pytest.raises(ValueError):
        plot_layout.plot(str(tmp_path / "empty.gds"), str(tmp_path / "out.png"))


def test_scale_bar_is_a_round_fifth_at_most():
    assert plot_layout.scale_length(680) == 100
    assert plot_layout.scale_length(400) == 50
    assert plot_layout.scale_length(9.9) == 1
    with pytest.raises(ValueError):
        plot_layout.scale_length(0)


def test_block_names_are_read_with_their_place():
    assert plot_layout.block("channel A@-170,20.5") == ("channel A", -170.0, 20.5)
    with pytest.raises(ValueError):
        plot_layout.block("channel A@-170")
    with pytest.raises(ValueError):
        plot_layout.block("@1,2")
