import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import capdac_weights  # noqa: E402
import top_plate  # noqa: E402

WEIGHTS = [236, 126, 68, 37, 20, 11, 6, 4, 2, 1]


def _log(values):
    return "Circuit: capacitor DAC weights\n" + "".join(f"response_{k} = {v}\n" for k, v in enumerate(values, 1))


def test_weights_known_answer():
    # 511 bit units, one dummy and 28 units of parasitic: 540 units on the top plate
    values = [w / 540 for w in WEIGHTS]
    result = capdac_weights.figures(capdac_weights.responses(_log(values)))
    assert result["weight_1"] == pytest.approx(236)
    assert result["weight_10"] == pytest.approx(1)
    assert result["bit_share"] == pytest.approx(511 / 540)
    assert result["top_parasitic_ratio"] == pytest.approx(28 / 512)


def test_weights_keep_their_bit_order():
    values = [w / 540 for w in WEIGHTS]
    values[0], values[1] = values[1], values[0]
    result = capdac_weights.figures(capdac_weights.responses(_log(values)))
    assert result["weight_1"] == pytest.approx(126)
    assert result["weight_2"] == pytest.approx(236)


@pytest.mark.parametrize("text", [
    _log([0.1] * 9),
    _log([0.1] * 9 + [0.0]),
    _log([0.1] * 9 + [1.5]),
    "no responses at all\n",
])
def test_missing_or_garbled_responses_fail(text):
    with pytest.raises(capdac_weights.BenchError):
        capdac_weights.responses(text)


CORE = """
.subckt sampling_core vinp vinn topap topan vss
X1 topap gp vinp wp sg13_lv_nmos w=5u l=0.13u m=4
X2 topan gn vinn wn sg13_lv_nmos w=5u l=0.13u m=4
X3 topap vss vinn vss sg13_lv_nmos w=1u l=0.13u
X4 out gp vss vss sg13_lv_nmos w=1u l=0.13u
C1 topap vinp 4.4e-15
C2 topap gp 2e-16
C3 topan vinn 4.1e-15
C4 wp topap 7e-16
.ends
"""


def test_top_plate_load_takes_the_own_side_only():
    text = top_plate.top_plate_load(CORE, "topap", "load_p")
    lines = text.splitlines()
    assert lines[0] == ".subckt load_p top gate input" and lines[-1] == ".ends load_p"
    assert "X1 top gate input 0 sg13_lv_nmos w=5u l=0.13u m=4" in lines
    assert "X3 top 0 input 0 sg13_lv_nmos w=1u l=0.13u" in lines
    assert "C1 top input 4.4e-15" in lines and "C2 top gate 2e-16" in lines and "C4 0 top 7e-16" in lines
    assert not any(line.startswith(("X2", "X4", "C3")) for line in lines)


def test_top_plate_load_needs_the_extracted_switch():
    with pytest.raises(top_plate.MissingNet):
        top_plate.top_plate_load(CORE.replace("X1 topap gp vinp", "X1 topap gp other"), "topap", "load_p")
    with pytest.raises(top_plate.MissingNet):
        top_plate.top_plate_load(".subckt other a\n.ends\n", "topap", "load_p")


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / "capdac_weights.py")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
