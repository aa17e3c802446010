import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402

# Two fingers of one NMOS, the second written source first, a third with another gate, a fourth as
# wide as the others but longer, and a capacitor.
EXTRACTED = """.subckt core a b g h vss
X1 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=5p pd=10u
+ as=3p ps=6u w=1u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.2u pre_layout=0
C1 a vss 1.5f
.ends core
"""


def _devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = dict(field.split("=") for field in fields[6:]) | {"nets": fields[1:5]}
    return found


def test_fingers_become_one_device_with_their_areas_on_their_own_sides():
    merged, read, written = merge_parallel.merge(EXTRACTED)
    assert (read, written) == (4, 3)
    devices = _devices(merged)
    assert set(devices) == {"X1", "X3", "X4"}
    first = devices["X1"]
    assert first["nets"] == ["a", "g", "b", "vss"]
    assert first["m"] == "2"
    # drain a: X1's drain (1p) and X2's source (3p); source b: X1's source (2p) and X2's drain (5p)
    assert float(first["ad"]) == pytest.approx(2e-12)
    assert float(first["as"]) == pytest.approx(3.5e-12)
    assert float(first["pd"]) == pytest.approx(4e-6)
    assert float(first["ps"]) == pytest.approx(7e-6)
    assert first["w"] == "1u" and first["l"] == "0.13u" and first["pre_layout"] == "0"
    assert devices["X3"]["m"] == "1" and devices["X4"]["m"] == "1"


def test_other_lines_are_kept_in_place():
    merged, _, _ = merge_parallel.merge(EXTRACTED)
    lines = merged.splitlines()
    assert lines[0] == ".subckt core a b g h vss"
    assert "C1 a vss 1.5f" in lines
    assert lines[-1] == ".ends core"


@pytest.mark.parametrize("line", [
    "X1 a g b vss sg13_lv_nmos pd=2u as=2p ps=4u w=1u l=0.13u",           # no ad
    "X1 a g b vss sg13_lv_nmos ad=1q pd=2u as=2p ps=4u w=1u l=0.13u",     # an unreadable value
    "X1 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=0.13u m=2",  # merged already
    "X1 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=0.13u 7",   # a stray field
    "X1 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=0.13u ng=2",  # a parameter it would drop
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(line + "\nX2 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=0.13u\n")


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core a vss\nC1 a vss 1f\n.ends core\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"), str(source),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "no MOS" in run.stderr
    assert not (tmp_path / "out.spice").exists()


KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"


def test_merged_fingers_draw_the_same_current_and_charge(tmp_path):
    """Three fingers of unequal junctions against their merged device, on the kit's models: the
    same drain current in saturation and the same drain charge (a 1 GHz admittance)."""
    fingers = (
        "X1 d g s 0 sg13_lv_nmos ad=0.2p pd=1.5u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0\n"
        "X2 s g d 0 sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.5u w=1u l=0.13u pre_layout=0\n"
        "X3 d g s 0 sg13_lv_nmos ad=0.2p pd=1.5u as=0.6p ps=3.6u w=1u l=0.13u pre_layout=0\n")
    merged, _, written = merge_parallel.merge(fingers)
    assert written == 1
    results = []
    for name, devices in (("fingers", fingers), ("merged", merged)):
        deck = tmp_path / f"{name}.sp"
        (tmp_path / ".spiceinit").write_text(f"osdi {KIT}/osdi/psp103.osdi\n")
        deck.write_text(
            f"* {name}\n.lib {KIT}/models/cornerMOSlv.lib mos_tt\n{devices}"
            "vd d 0 dc 0.9 ac 1\nvg g 0 0.7\nvs s 0 0\n"
            ".control\nop\nprint -i(vd)\nac lin 1 1e9 1e9\n"
            "print imag(-i(vd))\n.endc\n.end\n")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
        values = [float(line.split("=")[1]) for line in run.stdout.splitlines()
                  if line.strip().startswith(("-i(vd)", "imag("))]
        assert len(values) == 2, run.stdout + run.stderr
        results.append(values)
    assert results[1][0] == pytest.approx(results[0][0], rel=1e-6)
    assert results[1][1] == pytest.approx(results[0][1], rel=1e-6)
    assert results[0][0] > 1e-4 and results[0][1] > 1e-6
