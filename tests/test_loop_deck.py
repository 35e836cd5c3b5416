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
    assert "out_undef=0" in deck
    # 524 is 1000001100: bits 9, 3 and 2 high
    assert "v(fine9)=1.8" in deck and "v(fine3)=1.8" in deck and "v(fine8)=0" in deck
    assert "quarter" in deck and "error" not in deck.lower()


def test_kit_cells_are_found_in_the_deck_and_blocks():
    print("listing the kit cells of the deck")
    names = loop_deck.kit_cell_names(setup(), ["xa a b sky130_fd_sc_hd__nand2_1"])
    assert "sky130_fd_sc_hd__conb_1" in names
    assert "sky130_fd_sc_hd__clkbuf_16" in names
    assert "sky130_fd_sc_hd__nand2_1" in names


def test_a_missing_block_file_is_named(tmp_path):
    print("listing kit cells with the characterizer's file missing")
    for name in ("divider", "tdc", "replica_line"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a b\n.ends\n")
    with pytest.raises(loop_deck.MissingBlock, match=r"characterizer\.spice"):
        loop_deck.kit_cell_names(setup(spice_dir=tmp_path))
    (tmp_path / "characterizer.spice").write_text("xa a b vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n")
    assert "sky130_fd_sc_hd__inv_1" in loop_deck.kit_cell_names(setup(spice_dir=tmp_path))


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
    assert loop_bench.EARLIEST_REFERENCE <= delay < loop_bench.EARLIEST_REFERENCE + period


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


def test_placement_deck_holds_the_oscillator_and_divider_alone():
    print("building the placement deck")
    deck = loop_deck.placement_deck(setup(preset_code=524))
    for block in ("bias_ref", "fine_dac", "dco_core", "clk_buffer", "divider", "cload_div", "cload_ref"):
        assert block in deck
    for absent in ("d_cosim", "xcharacterizer", "xtdc", "adc_bridge"):
        assert absent not in deck
    # 524 is 1000001100: the buffers of bits 9, 3 and 2 take the high tie
    assert "xfine_buf9 fine_high " in deck and "xfine_buf3 fine_high " in deck
    assert "xfine_buf8 fine_low " in deck and "xfine_buf0 fine_low " in deck
    assert "v(xcore.n1)=0" in deck


class CurveBench(loop_bench.Bench):
    """A bench whose oscillator is a known curve, counting the runs it is asked for."""

    def __init__(self, curve):
        self.curve = curve
        self.runs = []

    def frequency(self, band, code, stop=None):
        self.runs.append((band, code))
        return self.curve(band, code)


def bowed(band, code):
    # Period linear in the band, and a tuning curve whose gain falls from 0.50 to 0.39 MHz a code
    middle = 1 / (1 / 1.8e9 + band * (1 / 0.72e9 - 1 / 1.8e9) / 31)
    offset = code - 512
    return middle + 0.445e6 * offset - 0.09e3 * offset ** 2


def test_band_search_finds_the_nearest_mid_code():
    print("searching bands of a known oscillator")
    bench = CurveBench(bowed)
    band, middle = bench.band_in_use()
    nearest = min(range(32), key=lambda k: abs(bowed(k, 512) - loop_bench.TARGET))
    assert band == nearest
    assert middle == pytest.approx(bowed(nearest, 512))
    assert len(bench.runs) <= 5


def test_band_search_from_a_wrong_guess_walks_to_the_target():
    print("searching from a guess three bands off")
    curve = lambda band, code: bowed(max(band - 3, 0), code) if band > 1 else bowed(band, code)  # noqa: E731
    bench = CurveBench(curve)
    band, _ = bench.band_in_use()
    assert band == min(range(32), key=lambda k: abs(curve(k, 512) - loop_bench.TARGET))


def test_preset_lands_on_the_target_despite_the_bow():
    print("finding the code for 1.0 GHz on a bowed curve")
    bench = CurveBench(bowed)
    band = 15
    gain, low, high = bench.gain_reading(band)
    line = loop_bench.LOW_CODE + (loop_bench.TARGET - low) / gain
    code, frequency = bench.code_for_target(band, low, high, gain)
    exact = min(range(1024), key=lambda k: abs(bowed(band, k) - loop_bench.TARGET))
    assert abs(code - exact) <= 1
    assert abs(frequency - loop_bench.TARGET) < abs(bowed(band, round(line)) - loop_bench.TARGET)
    assert frequency == pytest.approx(bowed(band, code))


def test_preset_refuses_a_falling_curve():
    print("a fine code that lowers the frequency must fail")
    bench = CurveBench(lambda band, code: 1.2e9 - 0.4e6 * code)
    with pytest.raises(loop_bench.ngspice.SimulationError):
        bench.gain_reading(10)


def synthetic_run(errors_ps, stop_short=False, extra_edge=False):
    """Waveforms of a loop run whose divided edges lead the reference by the given errors."""
    vdd = 1.8
    period = loop_deck.PERIOD
    cycles = len(errors_ps)
    delay = 12e-9
    stop = delay + cycles * period
    times = np.arange(0.0, stop, 5e-12)
    reference_edges = delay + np.arange(cycles) * period
    divided_edges = reference_edges - np.asarray(errors_ps) * 1e-12
    if extra_edge:
        divided_edges = np.append(divided_edges, reference_edges[3] + 7e-9)

    def clock(edges, high):
        level = np.zeros_like(times)
        for edge in edges:
            level += np.clip((times - edge) / 50e-12 + 0.5, 0, 1) - np.clip((times - edge - high) / 50e-12 + 0.5, 0, 1)
        return vdd * np.clip(level, 0, 1)

    table = {"time": times, "ref": clock(reference_edges, period / 2), "div_clk": clock(divided_edges, 6e-9)}
    for k in range(loop_deck.FINE_BITS):
        table[f"fine{k}"] = np.full(times.size, vdd * ((600 >> k) & 1))
    table["supply_current"] = np.where(times < delay + 4 * period, -2e-3, -3e-3)
    table["clk_out"] = vdd * (((times * 1e9) % 1.0) < 0.4)
    if stop_short:
        keep = times < stop - 1e-9
        table = {key: value[keep] for key, value in table.items()}
    run = loop_deck.LoopSetup(vdd=vdd, band=15, preset_code=600, step_ratio=2700, gain_inverse=8639,
                              reference_delay=delay - 50e-12, stop=stop - 50e-12)
    return table, run


def test_judge_counts_the_locked_tail_with_its_power_and_duty():
    print("judging a run that settles after eight cycles")
    errors = [300, 320, 290, 310, 305, 250, 180, 120, 90, 60, 40] + [10, -20] * 20
    table, run = synthetic_run(errors)
    figures, (_, measured, counts, codes) = loop_bench.judge(table, run, 40e-12, 0.0, len(errors))
    assert figures["locked_cycles"] == len(errors) - 9
    assert figures["settle_cycles"] == 4
    assert figures["start_error_ps"] == pytest.approx(250, abs=1)
    # The tail holds 60 and 40 ps and then 20 pairs of 10 and -20 ps
    assert figures["error_rms_ps"] == pytest.approx(np.sqrt((60 ** 2 + 40 ** 2 + 20 * (10 ** 2 + 20 ** 2)) / 42), rel=0.02)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.5)
    # The locked window lies after the step of the draw to 3 mA
    assert figures["power_mw"] == pytest.approx(1.8 * 3, rel=0.05)
    assert figures["fine_code_locked"] == 600
    assert np.all(counts == 1) and measured[0] * 1e12 == pytest.approx(300, abs=1)


def test_judge_skew_and_sign():
    print("a late divided edge is a negative error, and the skew is taken off")
    errors = [-100] * 40
    table, run = synthetic_run(errors)
    figures, _ = loop_bench.judge(table, run, 40e-12, -30e-12, len(errors))
    assert figures["start_error_ps"] == pytest.approx(-70, abs=1)
    assert figures["locked_cycles"] == 40
    figures, _ = loop_bench.judge(table, run, 40e-12, 30e-12, len(errors))
    assert figures["locked_cycles"] == 0
    assert "power_mw" not in figures and "settle_cycles" not in figures


def test_judge_refuses_runs_it_cannot_read():
    print("a short table, a missing cycle and a doubled edge must fail")
    table, run = synthetic_run([0] * 40, stop_short=True)
    with pytest.raises(loop_bench.lock.MeasurementError):
        loop_bench.complete(table, run)
    table, run = synthetic_run([0] * 40)
    with pytest.raises(loop_bench.lock.MeasurementError):
        loop_bench.judge(table, run, 40e-12, 0.0, 41)
    table, run = synthetic_run([0] * 40, extra_edge=True)
    figures, (_, _, counts, _) = loop_bench.judge(table, run, 40e-12, 0.0, 40)
    assert counts[3] == 2 and figures["locked_cycles"] == 36
