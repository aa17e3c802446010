import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402

SWITCH = """.subckt sw vin out vdd vss
xs out g vin cb sg13_lv_nmos w=1u l=0.13u
xwell cb vdd vss isolbox w=5u l=4u     $ drawn
xpwell pd vdd vss isolbox w=3u l=6u
.ends sw
"""
CORE = """.include sw.sp
.subckt core vinp vinn topp topn vdd vss
xa vinp topp vdd vss sw
xb vinn topn vdd vss sw
.ends core
"""
EXTRACTED = """.subckt core vinp vinn topp topn vdd vss
X1 topp xa_g vinp xa_cb sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u
X2 topn xb_g vinn xb_cb sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u
C1 xa_pd vss 1f
C2 xb_pd vss 1f
.ends core
"""


@pytest.fixture
def schematic(tmp_path):
    (tmp_path / "sw.sp").write_text(SWITCH)
    (tmp_path / "core.sp").write_text(CORE)
    return tmp_path / "core.sp"


def test_each_instance_gets_its_wells_on_its_own_nets(schematic):
    lines = merge_parallel.well_lines(schematic, "core")
    assert lines == [
        "xwell_xa xa_cb vdd vss isolbox w=5u l=4u",
        "xpwell_xa xa_pd vdd vss isolbox w=3u l=6u",
        "xwell_xb xb_cb vdd vss isolbox w=5u l=4u",
        "xpwell_xb xb_pd vdd vss isolbox w=3u l=6u",
    ]
    view = merge_parallel.add_wells(EXTRACTED, lines, "core")
    assert view.index("xwell_xb") < view.index(".ends core_wells")
    assert view.startswith(".subckt core_wells vinp vinn topp topn vdd vss\n")
    assert view.count(" isolbox ") == 4


def test_a_well_on_a_net_that_extraction_lacks_fails(schematic):
    lines = merge_parallel.well_lines(schematic, "core")
    with pytest.raises(merge_parallel.NetlistError, match="xb_pd"):
        merge_parallel.add_wells(EXTRACTED.replace("xb_pd", "other"), lines, "core")


def test_garbled_or_missing_wells_fail(schematic, tmp_path):
    (tmp_path / "sw.sp").write_text(SWITCH.replace("cb vdd vss isolbox", "cb vdd isolbox"))
    with pytest.raises(merge_parallel.NetlistError, match="isolbox line"):
        merge_parallel.well_lines(schematic, "core")
    (tmp_path / "sw.sp").write_text("\n".join(l for l in SWITCH.splitlines() if "isolbox" not in l))
    with pytest.raises(merge_parallel.NetlistError, match="no isolbox"):
        merge_parallel.well_lines(schematic, "core")
    with pytest.raises(merge_parallel.NetlistError, match="no subcircuit"):
        merge_parallel.well_lines(schematic, "other")


def test_command_writes_both_views(schematic, tmp_path):
    extracted = tmp_path / "core.spice"
    extracted.write_text(EXTRACTED)
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"), str(extracted),
                          str(tmp_path / "merged.sp"), "--wells", str(schematic), str(tmp_path / "wells.sp")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "isolbox" not in (tmp_path / "merged.sp").read_text()
    assert (tmp_path / "wells.sp").read_text().count(" isolbox ") == 4


def test_drawn_wells_have_the_schematic_sizes():
    # the GDS that make all draws: each well's outer size, its nBuLay grown by the ring's 0.4 um
    import klayout.db as db

    gds = ROOT / "build" / "layout" / "sampling_core.gds"
    assert gds.exists(), "run make all first"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    drawn = sorted(
        tuple(sorted((round(box.width() * layout.dbu + 0.8, 2), round(box.height() * layout.dbu + 0.8, 2))))
        for box in (poly.bbox() for poly in db.Region(top.begin_shapes_rec(layout.layer(32, 0))).merged().each()))
    schematic = sorted(
        tuple(sorted(float(field.split("=")[1].rstrip("u")) for field in line.split()[5:7]))
        for line in merge_parallel.well_lines(ROOT / "circuit" / "sampling_core.sp", "sampling_core"))
    assert drawn == schematic
