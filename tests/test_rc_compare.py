import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import rc_compare  # noqa: E402

# vinp feeds xswap through 10 ohm, then 20 ohm to each of its two source columns;
# xswbp's source is 4 ohm from the pin
NETLIST = """.subckt sampling_core vinp vinn topap topbp vss
R0 vinp vinp__a 10
R1 vinp__a vinp__s1 20
R2 vinp__a vinp__s2 20
R3 vinp vinp__b 4
R4 topap topap__x 3
X1 topap__x xswap_g__a vinp__s1 xswap_cb sg13_lv_nmos w=5u l=0.13u
X2 vinp__s2 xswap_g topap xswap_cb sg13_lv_nmos w=5u l=0.13u
X3 topbp xswbp_g vinp__b xswbp_cb sg13_lv_nmos w=5u l=0.13u
X4 vinp__a xswap_g xswap_cb xswap_cb sg13_lv_nmos w=3u l=0.13u
.ends sampling_core
"""

C_LOG = "edges typ: range_ps=85.8, skew_ps=-1.2, gate_skew_ps=-1.6\nedges fast: gate_skew_ps=-0.9\n"
RC_LOG = "edges typ: range_ps=84.1, gate_skew_ps=-1.1\nedges fast: gate_skew_ps=-0.4\n"
MIRRORED_LOG = "edges typ: gate_skew_ps=-0.1\nedges fast: gate_skew_ps=-0.4\n"


def test_resistance_to_the_tied_sources():
    assert rc_compare.input_resistance(NETLIST, "xswap", "topap", "vinp") == pytest.approx(20.0)
    assert rc_compare.input_resistance(NETLIST, "xswbp", "topbp", "vinp") == pytest.approx(4.0)


def test_resistance_does_not_depend_on_line_order():
    reordered = "\n".join(reversed(NETLIST.splitlines()))
    assert rc_compare.input_resistance(reordered, "xswap", "topap", "vinp") == pytest.approx(20.0)


def test_switch_without_a_sampling_device_fails():
    with pytest.raises(rc_compare.BadInput):
        rc_compare.input_resistance(NETLIST, "xswbn", "topbn", "vinn")


def test_source_cut_off_from_the_pin_fails():
    with pytest.raises(rc_compare.BadInput):
        rc_compare.input_resistance(NETLIST.replace("R3 vinp vinp__b 4\n", ""), "xswbp", "topbp", "vinp")


def test_garbled_resistor_fails():
    with pytest.raises(rc_compare.BadInput):
        rc_compare.input_resistance(NETLIST.replace("vinp__a 10", "vinp__a ten"), "xswap", "topap", "vinp")


def test_figures_by_corner():
    found = rc_compare.figures(C_LOG)
    assert found["typ"]["gate_skew_ps"] == -1.6
    assert found["fast"]["gate_skew_ps"] == -0.9
    with pytest.raises(rc_compare.BadInput):
        rc_compare.figures("no figures here\n")


def _resistances(a, b):
    return {"xswap": a, "xswan": 6.0, "xswbp": b, "xswbn": 6.0}


def _compare(rc_log=RC_LOG, mirrored_log=MIRRORED_LOG, resistances=(6.0, 6.0)):
    return rc_compare.compare(rc_compare.figures(C_LOG), rc_compare.figures(rc_log),
                              rc_compare.figures(mirrored_log), _resistances(*resistances))


def test_bounds_met_on_the_mean_of_both_orientations():
    lines, missed = _compare(resistances=(6.0, 6.5))
    assert missed == []
    # typ: (-1.1 - 0.1) / 2 = -0.6, which is 1.0 above -1.6
    assert any(line.startswith("typ") and line.split()[-2:] == ["-0.60", "1.00"] for line in lines)


def test_skew_moved_by_resistance_is_caught_in_either_orientation():
    for rc_log, mirrored_log in ((RC_LOG.replace("=-0.4", "=2.1"), MIRRORED_LOG),
                                 (RC_LOG, MIRRORED_LOG.replace("=-0.4", "=2.1"))):
        _, missed = _compare(rc_log, mirrored_log)
        assert len(missed) == 1 and missed[0].startswith("fast")


def test_unequal_inputs_are_caught_in_both_orders():
    for pair in ((6.0, 8.5), (8.5, 6.0)):
        _, missed = _compare(resistances=pair)
        assert len(missed) == 1 and "xswap - xswbp" in missed[0]


def test_missing_corner_fails():
    with pytest.raises(rc_compare.BadInput):
        _compare(mirrored_log="edges typ: gate_skew_ps=1\n")


def test_mirror_flips_about_the_axis(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(1, 0, 3, 1))
    top.shapes(layout.layer(8, 25)).insert(db.DText("vinp", db.DTrans(db.DVector(2, 0.5))))
    layout.write(str(tmp_path / "in.gds"))
    rc_compare.mirror(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
    flipped = db.Layout()
    flipped.read(str(tmp_path / "out.gds"))
    cell = flipped.top_cell()
    box = cell.dbbox_per_layer(flipped.layer(8, 0))
    assert (box.left, box.right) == pytest.approx((-3, -1))
    texts = [shape for shape in cell.shapes(flipped.layer(8, 25)).each() if shape.is_text()]
    assert texts[0].text_string == "vinp" and texts[0].dtext.x == pytest.approx(-2)
    with pytest.raises(rc_compare.BadInput):
        rc_compare.mirror(str(tmp_path / "none.gds"), str(tmp_path / "out.gds"))
