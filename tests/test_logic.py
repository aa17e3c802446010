import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_channel.sv", ROOT / "rtl" / "sar_logic.sv", ROOT / "tests" / "logic" / "tb_sar_logic.sv"]


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = (-?\d+)$", text))
    return {name: int(value) for name, value in found.items()}


def test_sequencer_against_ideal_converter(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_sar_logic", "-o", str(binary), *map(str, SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    result = figures(run.stdout)
    assert set(result) >= {"checked", "failures", "unknown_outputs"}, run.stdout
    assert result["checked"] == 12, run.stdout
    assert result["failures"] == 0, run.stdout
    assert result["unknown_outputs"] == 0, run.stdout
