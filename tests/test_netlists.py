import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_dac_netlist_is_the_generator_output():
    generated = subprocess.run(
        [sys.executable, "-m", "cierzo.trim_dac_netlist"], cwd=ROOT, capture_output=True, text=True, check=True
    ).stdout
    assert generated == (ROOT / "ip" / "trim_dac.spice").read_text()
