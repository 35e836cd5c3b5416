"""Loop logic testbench in Icarus."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^checks (\d+) failures (\d+)$", re.MULTILINE)


def summary(text):
    match = SUMMARY.search(text)
    if not match:
        raise ValueError("testbench printed no summary")
    return int(match.group(1)), int(match.group(2))


def test_summary_is_required():
    with pytest.raises(ValueError):
        summary("ok   decode\n$finish called")
    assert summary("checks 12 failures 1\n") == (12, 1)


def test_loop_logic(tmp_path):
    sources = [ROOT / "tests/rtl/loop_logic_tb.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    image = tmp_path / "loop_logic_tb.vvp"
    print("compiling the loop logic testbench")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in sources], check=True)
    print("running the loop logic testbench")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)
    checks, failures = summary(result.stdout)
    assert failures == 0
    assert checks >= 250
