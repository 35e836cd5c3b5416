"""Timing of the product's logic in the loop deck's wrapper."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hunker_tick import cosim, loop_deck  # noqa: E402

PRESET = 566
LINE = re.compile(r"^edge (-?\d+) band (\d+) ratio (\d+) fine (\d+)$")
START = re.compile(r"^start dither (\d+) tap (\d+) cal_omit (\d+) int_reset (\d+)$")


def outputs(tmp_path, pulse_edge):
    """Band, ratio and fine code a quarter period after each reference edge, with one error pulse."""
    image = tmp_path / f"pulse_{pulse_edge}.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/loop_cosim.sv", ROOT / "tests/cases/loop_cosim_tb.sv"]
    cosim.compile_verilog(sources, "loop_cosim_tb", image, {"PULSE_EDGE": pulse_edge})
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    rows = [LINE.match(line) for line in result.stdout.splitlines() if line.startswith("edge")]
    assert rows and all(rows), result.stdout
    starts = [START.match(line) for line in result.stdout.splitlines() if line.startswith("start")]
    assert len(starts) == 1 and starts[0], result.stdout
    values = [int(value) for value in starts[0].groups()]
    # The deck holds these outputs at their reset levels through the operating point
    assert dict(zip(("dither", "tap", "cal_omit", "int_reset"), values)) == loop_deck.RESET_LEVELS
    return [tuple(int(value) for value in row.groups()) for row in rows]


def test_manual_settings_hold_from_the_first_edge(tmp_path):
    print("band, ratio and preset from the register reset values, 1 ns into the run and at every edge")
    rows = outputs(tmp_path, loop_deck.PRESET_CYCLES)
    assert rows[0] == (-1, 9, 16, PRESET)
    for edge, band, ratio, fine in rows:
        assert (band, ratio) == (9, 16), f"edge {edge}"
        if edge < loop_deck.PRESET_CYCLES + loop_deck.CODE_LAG:
            assert fine == PRESET, f"edge {edge}"


def test_first_filtered_sample_and_code_lag(tmp_path):
    print(f"an error pulse at edge {loop_deck.PRESET_CYCLES} must lower the code at edge "
          f"{loop_deck.PRESET_CYCLES + loop_deck.CODE_LAG}")
    rows = {edge: fine for edge, _, _, fine in outputs(tmp_path, loop_deck.PRESET_CYCLES)}
    answer = loop_deck.PRESET_CYCLES + loop_deck.CODE_LAG
    assert rows[answer - 1] == PRESET
    assert rows[answer] < PRESET - 5


@pytest.mark.parametrize("early", [1])
def test_pulses_before_the_first_filtered_sample_are_ignored(tmp_path, early):
    print(f"an error pulse {early} edges before the first filtered sample")
    rows = outputs(tmp_path, loop_deck.PRESET_CYCLES - early)
    assert all(fine > PRESET - 5 for _, _, _, fine in rows)
