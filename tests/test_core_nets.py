import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import core_nets  # noqa: E402

SCHEMATIC = """.subckt sampling_core clk_in vdd vss
xswap phia vinp topap vddc vdd vss boot_switch
xswbp phib vinp topbp vddc vdd vss boot_switch
.ends sampling_core
"""

EXTRACTED = """.subckt sampling_core clk_in vdd vss
xswap_xs topap xswap_g vinp xswap_cb sg13_lv_nmos w=20u l=0.13u
C12 xswap_g vss 3.1f
.ends sampling_core
"""


def test_schematic_net_keeps_its_hierarchy():
    assert core_nets.core_net(SCHEMATIC, "xswap", "g") == "xswap.g"
    assert core_nets.core_net(SCHEMATIC, "xswbp", "g") == "xswbp.g"


def test_extracted_net_is_flat():
    assert core_nets.core_net(EXTRACTED, "xswap", "g") == "xswap_g"


def test_unknown_instance_fails():
    with pytest.raises(core_nets.MissingNet):
        core_nets.core_net(EXTRACTED, "xswbp", "g")


def test_netlist_without_the_core_fails():
    with pytest.raises(core_nets.MissingNet):
        core_nets.core_net(".subckt capdac top vss\n.ends capdac\n", "xswap", "g")


def test_wells_view_is_found_by_its_own_name_only():
    wells = EXTRACTED.replace("sampling_core", "sampling_core_wells")
    assert core_nets.core_net(wells, "xswap", "g", "sampling_core_wells") == "xswap_g"
    with pytest.raises(core_nets.MissingNet, match="no sampling_core subcircuit"):
        core_nets.core_net(wells, "xswap", "g")


def test_included_netlist_is_read_in_place(tmp_path):
    (tmp_path / "core.sp").write_text(EXTRACTED)
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "core.sp"}"\n.subckt capdac top vss\n.ends capdac\n')
    text = core_nets.read_netlist(tmp_path / "cells.spice")
    assert core_nets.core_net(text, "xswap", "g") == "xswap_g"
    assert text.index("xswap_xs") < text.index("capdac")


def test_missing_included_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "gone.sp"\n')
    with pytest.raises(OSError):
        core_nets.read_netlist(tmp_path / "cells.spice")
