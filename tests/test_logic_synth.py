"""Generic synthesis of the top-level logic with Yosys and read_slang."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$", re.MULTILINE)
OLD_CELLS = re.compile(r"^\s*Number of cells:\s+(\d+)\s*$", re.MULTILINE)


def cell_count(text):
    """Cell count of the top from a Yosys stat report."""
    match = CELLS.search(text) or OLD_CELLS.search(text)
    if not match:
        raise ValueError("the stat report holds no cell count")
    return int(match.group(1))


def test_cell_count_is_required():
    with pytest.raises(ValueError):
        cell_count("=== hunker_tick_logic ===\n  22 ports\n")
    assert cell_count("   17473 wires\n   18784 cells\n     422   $_ANDNOT_\n") == 18784
    assert cell_count("   Number of cells:              12 \n") == 12


def test_synthesis(tmp_path):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    report = tmp_path / "stat.txt"
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top hunker_tick_logic; "
              f"synth -top hunker_tick_logic; check -assert; tee -o {report} stat")
    print("synthesising hunker_tick_logic with Yosys")
    result = subprocess.run(["yosys", "-q", "-m", "slang", "-p", script], capture_output=True, text=True, timeout=900)
    print(result.stdout[-4000:])
    print(result.stderr[-4000:])
    assert result.returncode == 0, "Yosys failed"
    assert "ERROR" not in result.stdout + result.stderr
    cells = cell_count(report.read_text())
    print(f"hunker_tick_logic: {cells} cells after generic synthesis")
    assert cells > 1000
