"""Known answers for the fine DAC's DNL."""
from pathlib import Path

import pytest

from hunker_tick.dac_dnl import TransferTableError, figures, read_transfer

CASES = Path(__file__).parent / "cases"


def write_transfer(path, currents):
    lines = ["* code whole_na fraction_na fine_i_v"]
    for code, current in enumerate(currents):
        whole = current // 1
        lines.append(f"{code} {whole:.0f} {current - whole:.6f} 0.8")
    path.write_text("\n".join(lines) + "\n")


def test_straight_transfer_from_file(tmp_path):
    print("reading a straight transfer of 40 nA a code")
    write_transfer(tmp_path / "dnl.txt", [100.0 + 40.0 * code for code in range(1024)])
    values = figures(read_transfer(tmp_path / "dnl.txt"))
    assert values["full_scale_ua"] == pytest.approx(40.92, abs=1e-6)
    assert values["lsb_na"] == pytest.approx(40.0, abs=1e-6)
    assert values["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert values["min_step_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert values["slope_ratio_85_15"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("high_code,low_code", [(511, 767), (767, 511)])
def test_worst_step_found_either_way(high_code, low_code):
    print(f"making step {high_code} 1.5 LSB and step {low_code} 0.2 LSB")
    steps = [40.0] * 1023
    steps[high_code] = 60.0
    steps[low_code] = 8.0
    currents = [0.0]
    for step in steps:
        currents.append(currents[-1] + step)
    values = figures(currents)
    # each neighbourhood of 64 steps is lifted or lowered by its own odd step
    assert values["dnl_max_lsb"] == pytest.approx(60.0 / (40.0 + 20.0 / 64) - 1, abs=1e-6)
    assert values["dnl_min_lsb"] == pytest.approx(8.0 / (40.0 - 32.0 / 64) - 1, abs=1e-6)
    assert values["dnl_worst_code"] == low_code
    assert values["min_step_lsb"] == pytest.approx(8.0 / (sum(steps) / 1023), abs=1e-6)


def test_curved_transfer_reads_its_local_lsb():
    print("bending the transfer so its slope rises by a third")
    currents = [40.0 * code + 40.0 * code * code / 6138 for code in range(1024)]
    values = figures(currents)
    assert abs(values["dnl_max_lsb"]) < 0.01
    assert values["slope_ratio_85_15"] == pytest.approx((1 + 2 * 869 / 6138) / (1 + 2 * 153 / 6138), rel=0.01)


def test_falling_step_is_negative():
    print("making one step fall by one LSB")
    currents = [40.0 * code for code in range(1024)]
    for code in range(300, 1024):
        currents[code] -= 80.0
    values = figures(currents)
    assert values["min_step_lsb"] < 0
    assert values["dnl_min_lsb"] < -1.5


def test_missing_table_fails(tmp_path):
    print("reading a table that is not there")
    with pytest.raises(TransferTableError):
        read_transfer(tmp_path / "absent.txt")


def test_missing_code_fails(tmp_path):
    print("dropping code 700")
    currents = [40.0 * code for code in range(1024)]
    write_transfer(tmp_path / "dnl.txt", currents)
    lines = [line for line in (tmp_path / "dnl.txt").read_text().splitlines() if not line.startswith("700 ")]
    (tmp_path / "dnl.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TransferTableError):
        read_transfer(tmp_path / "dnl.txt")


def test_garbled_table_fails():
    print("reading a transfer table with a text field")
    with pytest.raises(TransferTableError):
        read_transfer(CASES / "dac_dnl_garbled.txt")
