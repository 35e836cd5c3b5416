"""Known answers for the loop deck and its waveform tables."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from hunker_tick import cosim, loop_deck  # noqa: E402
import loop_bench  # noqa: E402


def setup(**changes):
    values = dict(vdd=1.8, band=17, preset_code=524, step_ratio=2572, gain_inverse=11378,
                  reference_delay=10e-9, stop=100e-9)
    values.update(changes)
    return loop_deck.LoopSetup(**values)


def test_buses_expand_msb_first():
    print("ratio 16 and band 17 as kit tie levels")
    assert loop_deck.bits(16, 5) == [1, 0, 0, 0, 0]
    assert loop_deck.bus("band", 3) == "band2 band1 band0"
    line, nodes = loop_deck.tie("band", loop_deck.bits(17, 5))
    assert nodes == "band_high band_low band_low band_low band_high"
    assert "sky130_fd_sc_hd__conb_1" in line


def test_deck_holds_every_block_and_the_preset():
    print("building the whole transistor deck")
    deck = loop_deck.build(setup())
    for block in ("bias_ref", "fine_dac", "dco_core", "dco_restore", "clk_buffer", "divider", " tdc",
                  "characterizer", "d_cosim"):
        assert block in deck
    assert deck.count("dco_restore") == 2
    assert "set xtrtol=7" in deck
    # 524 is 1000001100: bits 9, 3 and 2 high
    assert "v(fine9)=1.8" in deck and "v(fine3)=1.8" in deck and "v(fine8)=0" in deck
    assert "quarter" in deck and "error" not in deck.lower()


def test_kit_cells_are_found_in_the_deck_and_blocks():
    print("listing the kit cells of the deck")
    names = loop_deck.kit_cell_names(setup(), ["xa a b sky130_fd_sc_hd__nand2_1"])
    assert "sky130_fd_sc_hd__conb_1" in names
    assert "sky130_fd_sc_hd__clkbuf_16" in names
    assert "sky130_fd_sc_hd__nand2_1" in names


def test_reference_delay_places_the_phase_error():
    print("placing a 300 ps lead from three divided edges")
    vdd = 1.8
    period = 15.9e-9
    skew = -150e-12
    times = np.linspace(0, 60e-9, 60001)
    offset = 0.4e-9
    reference = vdd * ((times - (loop_bench.FIRST_DELAY + offset)) % loop_deck.PERIOD < 8e-9) * (times > loop_bench.FIRST_DELAY + offset)
    divided = vdd * (((times - 3e-9) % period) < period / 2) * (times > 3e-9)
    table = {"time": times, "ref": reference, "div_clk": divided}
    delay, measured = loop_bench.reference_delay(table, vdd, loop_bench.FIRST_DELAY, skew)
    assert measured == pytest.approx(period, abs=2e-12)
    first_sample = delay + offset + loop_deck.PRESET_CYCLES * loop_deck.PERIOD
    lead = (first_sample - 3e-9 - skew) % period
    assert lead == pytest.approx(loop_bench.PHASE_ERROR, abs=3e-12)
    assert loop_bench.FIRST_DELAY / 2 <= delay < loop_bench.FIRST_DELAY / 2 + period


def test_tables_read_by_name_and_garbled_tables_fail(tmp_path):
    print("reading a wrdata table, then broken ones")
    path = tmp_path / "table.txt"
    path.write_text(" time v(a) v(b0) v(b1)\n 0 1 0 1.8\n 1e-9 2 1.8 1.8\n")
    table = cosim.read_table(path, ["a", "b0", "b1"])
    assert list(table["a"]) == [1, 2]
    assert list(cosim.bits_to_code(table, "b", 2, 1.8)) == [2, 3]
    with pytest.raises(cosim.CosimError):
        cosim.read_table(path, ["a", "b0"])
    with pytest.raises(cosim.CosimError):
        cosim.read_table(tmp_path / "missing.txt", ["a"])
    path.write_text(" time v(a)\n 0 x\n 1 2\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_table(path, ["a"])
