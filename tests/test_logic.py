import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_channel.sv", ROOT / "rtl" / "sar_logic.sv", ROOT / "tests" / "logic" / "tb_sar_logic.sv"]

sys.path.insert(0, str(ROOT / "tools"))
import gen_capdac  # noqa: E402


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = (-?\d+)$", text))
    return {name: int(value) for name, value in found.items()}


def run_bench(folder, weights):
    binary = folder / "tb.vvp"
    listed = ", ".join(str(w) for w in weights)
    subprocess.run(["iverilog", "-g2012", "-Wall", f"-DWEIGHT_LIST={listed}", "-s", "tb_sar_logic",
                    "-o", str(binary), *map(str, SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return run.stdout, figures(run.stdout)


def rtl_weights():
    text = (ROOT / "rtl" / "sar_channel.sv").read_text()
    found = re.search(r"parameter logic \[79:0\] WEIGHTS = \{([^}]*)\}", text)
    assert found, "no WEIGHTS parameter in rtl/sar_channel.sv"
    return tuple(int(value) for value in re.findall(r"8'd(\d+)", found.group(1)))


def capdac_units():
    units = {}
    for line in (ROOT / "circuit" / "capdac.sp").read_text().splitlines():
        found = re.match(r"xu(\d+)_\d+ top b(\d+) cap_cmim", line)
        if found:
            assert found.group(1) == found.group(2), line
            units[int(found.group(1))] = units.get(int(found.group(1)), 0) + 1
    return tuple(units[k] for k in sorted(units))


# SEQUENCER AND CODE ASSEMBLY

def test_sequencer_against_ideal_converter(tmp_path):
    stdout, result = run_bench(tmp_path, gen_capdac.WEIGHTS)
    assert set(result) >= {"checked", "failures", "unknown_outputs", "timing_errors"}, stdout
    assert result["checked"] == 40, stdout
    assert result["failures"] == 0, stdout
    assert result["unknown_outputs"] == 0, stdout
    assert result["timing_errors"] == 0, stdout


@pytest.mark.parametrize("position", range(10))
def test_bench_sees_every_weight(tmp_path, position):
    # the bench's converter with one weight moved by a unit must disagree with the logic
    weights = list(gen_capdac.WEIGHTS)
    weights[position] += 1 if position else -1
    stdout, result = run_bench(tmp_path, weights)
    assert result["failures"] > 0, stdout


# ONE SET OF WEIGHTS

def test_logic_and_capdac_share_their_weights():
    assert rtl_weights() == gen_capdac.WEIGHTS
    assert capdac_units() == gen_capdac.WEIGHTS
    assert sum(gen_capdac.WEIGHTS) + 1 == 512


def test_redundancy_of_the_weights():
    assert gen_capdac.redundancy((236, 126, 68, 37, 20, 11, 6, 4, 2, 1)) == (40, 24, 14, 8, 5, 3, 2, 0, 0, 0)
    assert gen_capdac.redundancy((256, 128, 64, 32, 16, 8, 4, 2, 1)) == (0,) * 9


@pytest.mark.parametrize("weights", [(236, 126, 68, 37, 20, 11, 6, 4, 2, 2), (300, 100, 50, 30, 15, 8, 4, 2, 1, 1)],
                         ids=["sum_512", "negative_redundancy"])
def test_generator_refuses_bad_weights(weights):
    with pytest.raises(ValueError):
        gen_capdac.check(weights)


@pytest.mark.parametrize("unit_w_um", [1.14, 1.0])
def test_generator_refuses_a_unit_under_the_mim_area(unit_w_um):
    with pytest.raises(ValueError, match="MIM.f"):
        gen_capdac.check(unit_w_um=unit_w_um)


def test_generator_takes_the_smallest_legal_unit():
    gen_capdac.check(unit_w_um=1.15)
    assert gen_capdac.UNIT_W_UM ** 2 >= 1.30
