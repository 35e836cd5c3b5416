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
    # band 17 is 10001 and ratio 16 is 10000, held at the operating point as the logic drives them
    assert "v(band4)=1.8" in deck and "v(band3)=0" in deck and "v(band0)=1.8" in deck
    assert "v(ratio4)=1.8" in deck and "v(ratio0)=0" in deck
    assert "error" not in deck.lower()


def test_logic_drives_every_control_through_kit_cells():
    print("band, ratio, fine code, dither and the characterizer's controls come from the logic")
    deck = loop_deck.build(setup())
    assert "conb_1" not in deck and "vreset_source" not in deck
    logic = next(line for line in deck.splitlines() if line.startswith("alogic"))
    inputs, outputs = logic.split("] [")
    assert "chr_bit_d" in inputs and "word_d31" in inputs and "ref_d div_d" in inputs
    for node in ("band4_d", "fine9_d", "fine0_d", "ratio0_d", "dither1_d", "tap_d", "cal_omit_d", "int_reset_d",
                 "locked_d"):
        assert node in outputs
    for node, cell in (("band3", "buf_2"), ("fine5", "buf_2"), ("ratio2", "buf_1"), ("dither0", "buf_1"),
                       ("tap", "buf_1"), ("cal_omit", "buf_1"), ("int_reset", "buf_1")):
        assert f"x{node}_buf {node}_l vss vss vdd_logic vdd_logic {node} sky130_fd_sc_hd__{cell}" in deck
    assert "xcore vdd vss ibias_p band4 band3 band2 band1 band0 fine_i ring dco_core" in deck
    assert "xdivider vdd vss dco_div ratio4 ratio3 ratio2 ratio1 ratio0 div_clk divider" in deck
    assert "ref tap cal_omit int_reset vref chr_bit characterizer" in deck


def test_logic_parameters_carry_the_manual_settings():
    print("register reset values of the wrapper")
    assert loop_deck.logic_parameters(setup()) == {"BAND": 17, "PRESET_CODE": 524, "STEP_RATIO": 2572,
                                                   "GAIN_INVERSE": 11378, "RATIO": 16}


def test_settling_deck_runs_the_dco_through_its_readings():
    print("building the settling deck with a behavioural DCO and divider")
    curve = ((205, 880.1e6), (487, 999.9e6), (512, 1009.8e6), (819, 1125.3e6))
    deck = loop_deck.build(setup(transistors=("tdc", "characterizer"), dco_curve=curve, ic={"phase": 4}))
    assert "pwl(v(code), 205, 880100000, 487, 999900000, 512, 1.0098e+09, 819, 1.1253e+09)" in deck
    for absent in ("xcore", "xdac", "xdivider", "xbuffer", "xcore.n1", "divider.spice"):
        assert absent not in deck
    for present in ("xtdc", "xcharacterizer", "xbias", "bdivider", "v(phase)=4", "bphase"):
        assert present in deck
    assert " uic" not in deck
    deck = loop_deck.build(setup(transistors=("tdc", "characterizer"), dco_curve=curve, ic={"phase": 4}, uic=True))
    assert next(line for line in deck.splitlines() if line.startswith("tran ")).endswith(" uic")
    # the logic's outputs start from their reset levels: int_reset high, dither 1, tap 0
    assert "v(int_reset)=1.8" in deck and "v(dither0)=1.8" in deck and "v(dither1)=0" in deck and "v(tap)=0" in deck
    with pytest.raises(loop_deck.MissingBlock):
        loop_deck.build(setup(transistors=("dco", "divider")))


def test_settling_deck_holds_the_comparator_bit_by_a_tie_without_the_characterizer():
    print("building the settling deck of the bench, the TDC alone on transistors")
    curve = ((205, 880.1e6), (487, 999.9e6), (819, 1125.3e6))
    run = setup(transistors=loop_bench.SETTLING_BLOCKS, dco_curve=curve, ic={"phase": 4}, uic=True)
    deck = loop_deck.build(run)
    for absent in ("xcharacterizer", "characterizer.spice", "replica_line.spice", "xbias", "xcore", "xdivider"):
        assert absent not in deck
    assert "xchr_tie vss vss vdd vdd chr_high chr_bit sky130_fd_sc_hd__conb_1" in deck
    assert "xchr_load chr_bit vss vss vdd_logic vdd_logic chr_bit_logic sky130_fd_sc_hd__buf_1" in deck
    assert "cload_chr_ref" not in deck and "xtdc" in deck
    # the characterizer's five flops stay as the reference's clock load
    flops = [line.split() for line in deck.splitlines() if line.startswith("xchr_") and "__df" in line]
    assert len(flops) == 5 and all(fields[1] == "ref" for fields in flops)
    logic = next(line for line in deck.splitlines() if line.startswith("ainto"))
    assert "chr_bit_logic" in logic
    names = loop_deck.kit_cell_names(run)
    assert "sky130_fd_sc_hd__conb_1" in names
    # the whole deck keeps the characterizer and no tie
    whole = loop_deck.build(setup())
    assert "xchr_tie" not in whole and "cload_chr_ref" not in whole and "xcharacterizer" in whole


def test_operating_point_by_source_stepping_where_a_deck_has_one():
    print("the loop deck and the placement deck take source stepping, a deck started with uic none")
    option = ".option " + loop_deck.OPERATING_POINT
    assert "gminsteps=0" in option and "noopiter" in option
    assert option in loop_deck.build(setup()).splitlines()
    assert option in loop_deck.placement_deck(setup()).splitlines()
    curve = ((205, 880.1e6), (487, 999.9e6), (819, 1125.3e6))
    run = setup(transistors=loop_bench.SETTLING_BLOCKS, dco_curve=curve, ic={"phase": 4}, uic=True)
    assert "gminsteps" not in loop_deck.build(run)
    assert "gminsteps" not in loop_deck.placement_deck(run)


def test_kit_cells_are_found_in_the_deck_and_blocks():
    print("listing the kit cells of the deck")
    names = loop_deck.kit_cell_names(setup(), ["xa a b sky130_fd_sc_hd__nand2_1"])
    assert "sky130_fd_sc_hd__buf_2" in names and "sky130_fd_sc_hd__buf_1" in names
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


def clock_table(divided_edges, stop, vdd=1.8, offset=0.4e-9):
    times = np.linspace(0, stop, int(stop / 1e-12) + 1)
    reference = vdd * ((times - (loop_bench.FIRST_DELAY + offset)) % loop_deck.PERIOD < 8e-9) * (times > loop_bench.FIRST_DELAY + offset)
    divided = np.zeros_like(times)
    for edge in divided_edges:
        divided += vdd * ((times >= edge) & (times < edge + 6e-9))
    return {"time": times, "ref": reference, "div_clk": divided}


def test_reference_delay_takes_the_actual_edge_after_a_short_first_period():
    print("placing on a divided edge that follows an irregular start")
    table = clock_table([5e-9, 19e-9, 34.9e-9, 50.8e-9], 60e-9)
    skew, lead = -150e-12, 300e-12
    delay, measured = loop_bench.reference_delay(table, 1.8, loop_bench.FIRST_DELAY, skew, lead)
    first_sample = delay + 0.4e-9 + loop_deck.PRESET_CYCLES * loop_deck.PERIOD
    expected = min(edge for edge in (5e-9, 19e-9, 34.9e-9, 50.8e-9)
                   if edge + skew + lead - loop_deck.PRESET_CYCLES * loop_deck.PERIOD - 0.4e-9 >= loop_bench.EARLIEST_REFERENCE)
    assert first_sample == pytest.approx(expected + skew + lead, abs=3e-12)
    assert delay >= loop_bench.EARLIEST_REFERENCE
    assert measured == pytest.approx(expected - max(e for e in (5e-9, 19e-9, 34.9e-9) if e < expected), abs=3e-12)
    table = clock_table([5e-9, 12e-9], 14e-9)
    with pytest.raises(loop_bench.lock.MeasurementError):
        loop_bench.reference_delay(table, 1.8, loop_bench.FIRST_DELAY, skew, lead)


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
    # 524 is 1000001100: the drives of bits 9, 3 and 2 rise to vdd as the bridges do
    assert "vfine9_drive fine9_l 0 pwl(0 0 2e-12 0 1.02e-10 1.8)" in deck
    assert "vfine3_drive fine3_l 0 pwl(0 0 2e-12 0 1.02e-10 1.8)" in deck
    assert "vfine8_drive fine8_l 0 pwl(0 0 2e-12 0 1.02e-10 0)" in deck
    assert "xfine0_buf fine0_l vss vss vdd_logic vdd_logic fine0 sky130_fd_sc_hd__buf_2" in deck
    # band 17 and ratio 16 through the same kit buffers as the logic's
    assert "xband4_buf band4_l vss vss vdd_logic vdd_logic band4 sky130_fd_sc_hd__buf_2" in deck
    assert "vband1_drive band1_l 0 pwl(0 0 2e-12 0 1.02e-10 0)" in deck
    assert "vratio4_drive ratio4_l 0 pwl(0 0 2e-12 0 1.02e-10 1.8)" in deck
    assert "v(xcore.n1)=0" in deck and "v(band4)=1.8" in deck and "v(fine9)=1.8" in deck


def test_behavioural_placement_deck_starts_its_phase():
    print("building the placement deck of the settling run")
    deck = loop_deck.placement_deck(setup(transistors=("tdc", "characterizer"), dco_curve=((0, 8e8), (1023, 1.2e9)),
                                          ic={"phase": 4}))
    assert "v(phase)=4" in deck and "xcore" not in deck and "divider.spice" not in deck
    assert "pwl(v(code), 0, 800000000, 1023, 1.2e+09)" in deck


class CurveBench(loop_bench.Bench):
    """A bench whose oscillator is a known curve, counting the runs it is asked for."""

    def __init__(self, oscillator):
        self.oscillator = oscillator
        self.runs = []
        self.stops = {}
        self.readings = {}

    def frequency(self, band, code, stop=loop_bench.NEAR_TARGET_STOP):
        self.runs.append((band, code))
        self.stops[(band, code)] = stop
        return self.oscillator(band, code)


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


def test_band_search_runs_only_the_slowest_band_longer():
    print("band 0 is the fastest band, so its reading is as short as one near the target")
    bench = CurveBench(bowed)
    bench.band_in_use()
    assert bench.stops[(31, 512)] == loop_bench.BAND_END_STOP
    assert all(stop == loop_bench.NEAR_TARGET_STOP for read, stop in bench.stops.items() if read != (31, 512))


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


def synthetic_run(errors_ps, stop_short=False, extra_edge=False, band=15):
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
    for k in range(5):
        table[f"band{k}"] = np.full(times.size, vdd * ((band >> k) & 1))
        table[f"ratio{k}"] = np.full(times.size, vdd * ((16 >> k) & 1))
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
    errors = [300] * loop_deck.PRESET_CYCLES + [250, 180, 120, 90, 60, 40] + [10, -20] * 20
    table, run = synthetic_run(errors)
    figures, (_, measured, counts, codes) = loop_bench.judge(table, run, 40e-12, 0.0, len(errors))
    assert figures["locked_cycles"] == len(errors) - loop_deck.PRESET_CYCLES - 4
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


def test_judge_refuses_a_band_the_logic_was_not_given():
    print("the logic driving band 14 instead of 15 must fail")
    table, run = synthetic_run([0] * 40, band=14)
    with pytest.raises(loop_bench.lock.MeasurementError, match="band"):
        loop_bench.judge(table, run, 40e-12, 0.0, 40)


def test_run_form_follows_the_corner_name(tmp_path):
    print("every corner takes the two-run form unless the whole run is asked for, whatever their order")
    assert loop_bench.run_form("tt") == "two-run"
    assert loop_bench.run_form("ss_hot") == "two-run"
    assert loop_bench.run_form("ff_cold") == "two-run"
    assert loop_bench.run_form("tt", whole=True) == "whole"
    assert loop_bench.run_form("ff_cold", whole=True) == "whole"
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ff_cold"\n[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_hot"\n')
    assert [loop_bench.run_form(name, limits=limits) for name in ("tt", "ss_hot", "ff_cold")] == ["two-run"] * 3
    assert loop_bench.run_form("tt", True, limits) == "whole"
    with pytest.raises(loop_bench.lock.MeasurementError, match="not one of"):
        loop_bench.run_form("ss_cold")
    with pytest.raises(loop_bench.lock.MeasurementError, match="not one of"):
        loop_bench.run_form("ss_cold", whole=True)
    limits.write_text('[[corner]]\nname = "ss_hot"\n')
    with pytest.raises(loop_bench.lock.MeasurementError):
        loop_bench.run_form("tt", limits=limits)


def test_run_statistics_from_the_rusage_lines():
    print("iterations, points and times read from a run's rusage, and a log without them refused")
    text = "\n".join(["Total iterations = 19672", "Transient iterations = 19428", "Accepted timepoints = 3767",
                      "Rejected timepoints = 156", "Total analysis time (seconds) = 226.553",
                      "Transient analysis time = 211.138"])
    stats = loop_bench.run_statistics(text)
    assert stats["iterations"] - stats["transient_iterations"] == 244
    assert stats["points"] == 3767 and stats["rejected"] == 156
    assert stats["analysis_s"] - stats["transient_s"] == pytest.approx(15.415)
    with pytest.raises(loop_bench.ngspice.SimulationError, match="Accepted"):
        loop_bench.run_statistics(text.replace("Accepted timepoints = 3767", ""))


def test_logged_cpu_sums_the_runs(tmp_path):
    print("the CPU of a folder's runs is the sum of their logs, and an empty folder fails")
    (tmp_path / "a.log").write_text("x\nngspice CPU time: 7.50 s\n")
    (tmp_path / "b.log").write_text("ngspice CPU time: 2.25 s\n")
    assert loop_bench.logged_cpu(tmp_path) == pytest.approx(9.75)
    with pytest.raises(loop_bench.ngspice.SimulationError):
        loop_bench.logged_cpu(tmp_path / "missing")
    (tmp_path / "c.log").write_text("no time here\n")
    with pytest.raises(loop_bench.ngspice.SimulationError):
        loop_bench.logged_cpu(tmp_path)


def filter_codes(errors, lag, gain, preset=500, sign=-1):
    """Codes of an unquantised PI filter answering the errors lag cycles later."""
    errors = np.asarray(errors, dtype=float)
    response = loop_bench.PROPORTIONAL * errors + loop_bench.INTEGRAL * np.cumsum(errors)
    return np.concatenate((np.full(lag, preset), preset + sign * gain * response))


def test_correction_sign_in_both_directions():
    print("a code that moves against the error, and one that follows it")
    start = 3
    errors = np.concatenate(([0.0] * start, 40e-12 * 0.6 ** np.arange(10)))
    closed = errors[start:]
    codes = np.concatenate(([500] * start, np.round(filter_codes(closed, 2, 5e11))))[:errors.size]
    assert loop_bench.correction(errors, codes, 500, start, 2) < -0.9
    codes = np.concatenate(([500] * start, np.round(filter_codes(closed, 2, 5e11, sign=1))))[:errors.size]
    assert loop_bench.correction(errors, codes, 500, start, 2) > 0.9
    # a negative error must raise the code
    codes = np.concatenate(([500] * start, np.round(filter_codes(-closed, 2, 5e11))))[:errors.size]
    assert loop_bench.correction(-errors, codes, 500, start, 2) < -0.9


def test_correction_refuses_missing_cycles_and_a_still_code():
    print("a cycle without a divided edge, and a code that never moves")
    errors = np.full(12, 20e-12)
    errors[6] = np.nan
    with pytest.raises(loop_bench.lock.MeasurementError, match="divided edge"):
        loop_bench.correction(errors, np.full(12, 500), 500, 2, 2)
    with pytest.raises(loop_bench.lock.MeasurementError, match="never left"):
        loop_bench.correction(np.full(12, 20e-12), np.full(12, 500), 500, 2, 2)


def test_short_lead_steps_towards_zero_inside_the_lock_window():
    print("short-run starts from settled phases either side of zero")
    step = 40e-12
    assert loop_bench.short_lead(-7e-12, step) == pytest.approx(63e-12)
    assert loop_bench.short_lead(20e-12, step) == pytest.approx(-50e-12)
    assert loop_bench.short_lead(0.0, step) == pytest.approx(70e-12)
    assert loop_bench.short_lead(-7e-12, step, steps=1) == pytest.approx(33e-12)
    # a step that leaves the window of 2 steps, and a missing step, are refused
    with pytest.raises(loop_bench.lock.MeasurementError, match="outside the lock window"):
        loop_bench.short_lead(-7e-12, step, steps=4)
    with pytest.raises(loop_bench.lock.MeasurementError, match="positive TDC step"):
        loop_bench.short_lead(-7e-12, 0.0)


def test_runs_keep_cycles_in_hand_over_the_lock_row():
    print("cycles of the whole run and the settling run")
    assert loop_bench.CYCLES == loop_deck.PRESET_CYCLES + 12 + 32 == 45
    assert loop_bench.SETTLING_CYCLES == 48
    assert loop_bench.SHORT_CYCLES - loop_deck.PRESET_CYCLES - loop_deck.CODE_LAG >= 8


def test_curve_takes_the_readings_of_the_band_in_rising_code():
    print("the behavioural DCO's points from the bench's readings")
    bench = CurveBench(bowed)
    bench.readings = {(15, 819): 1.12e9, (15, 205): 0.88e9, (14, 512): 1.05e9, (15, 487): 1.0e9}
    assert bench.curve(15) == ((205, 0.88e9), (487, 1.0e9), (819, 1.12e9))
    with pytest.raises(loop_bench.ngspice.SimulationError, match="too few"):
        bench.curve(14)
    bench.readings[(15, 600)] = 0.95e9
    with pytest.raises(loop_bench.ngspice.SimulationError, match="do not rise"):
        bench.curve(15)


def test_model_response_starts_at_the_start_error_and_corrects_it():
    print("the loop model from presets read on a straight band")
    readings = ((205, 880e6), (487, 1000e6), (819, 1125e6))
    run = setup(band=15, preset_code=487, step_ratio=2700, gain_inverse=9980)
    response = loop_bench.model_response(readings, (41e-12, 22e-12, [0, 0.25, 0.5, 0.75]), run, 25.0, 300e-12, 12)
    assert response.shape == (12,)
    assert response[0] == pytest.approx(300e-12, abs=1e-15)
    assert response[8] < 100e-12
    late = loop_bench.model_response(readings, (41e-12, 22e-12, [0, 0.25, 0.5, 0.75]), run, 25.0, -300e-12, 12)
    assert late[0] == pytest.approx(-300e-12, abs=1e-15) and late[8] > -100e-12


def two_runs_with_records(monkeypatch, tmp_path, short_codes):
    """The two-run form with its ngspice runs replaced by records; returns its result and the runs' starts."""
    compiled, placed = [], []
    monkeypatch.setattr(loop_bench.cosim, "compile_logic",
                        lambda image, parameters, rtl: compiled.append((image.name, parameters["PRESET_CODE"])))

    def fake_place(run, workdir, name, skew, lead):
        placed.append((name, run.preset_code, run.uic, round(lead * 1e12, 1)))
        run.reference_delay = 5e-9
        return 16e-9, 1.0

    def fake_judge(table, run, step, skew, cycles):
        if table == "settling":
            return {"locked_cycles": 40, "start_error_ps": 300.0, "fine_code_locked": 565.6, "error_locked_ps": 5.0}, \
                (None, np.zeros(cycles), np.ones(cycles, int), np.full(cycles, 566))
        errors = np.array([0, 70, 60, 45, 30, 20, 12, 8, 5, 3, 2]) * 1e-12
        return {"power_mw": 6.0, "duty_pct": 50.0, "start_error_ps": 70.0}, \
            (None, errors, np.ones(11, int), np.array(short_codes))

    monkeypatch.setattr(loop_bench, "place", fake_place)
    monkeypatch.setattr(loop_bench, "run_loop", lambda run, workdir, name: (name, 1.0))
    monkeypatch.setattr(loop_bench, "judge", fake_judge)
    bench = CurveBench(bowed)
    bench.readings = {(9, 205): 0.87e9, (9, 566): 1.0e9, (9, 819): 1.07e9}
    result = loop_bench.two_runs(bench, setup(band=9, preset_code=566), tmp_path, 40e-12, 30e-12, 45, 11, tmp_path)
    return result, compiled, placed


def test_short_run_starts_in_lock_at_the_preset_beside_the_settling_run(monkeypatch, tmp_path):
    print("the two-run form with its ngspice runs replaced by records")
    (figures, _, cpu), compiled, placed = two_runs_with_records(
        monkeypatch, tmp_path, [566, 566, 566, 563, 564, 565, 565, 566, 566, 566, 566])
    assert compiled == [("short_cosim.vvp", 566)]
    assert sorted(placed) == [("settling_placement", 566, True, 300.0), ("short_placement", 566, False, 70.0)]
    assert figures["locked_cycles"] == 40 and figures["short_preset_code"] == 566
    assert figures["power_mw"] == 6.0 and figures["short_correction"] < 0
    assert set(cpu) == {"settling placement", "settling run", "short placement", "short run"}


def test_short_run_that_follows_its_error_fails_the_two_runs(monkeypatch, tmp_path):
    print("a short run whose code moves with the phase error")
    with pytest.raises(loop_bench.lock.MeasurementError, match="follows the phase error"):
        two_runs_with_records(monkeypatch, tmp_path, [566, 566, 566, 569, 568, 567, 567, 566, 566, 566, 566])


def test_smooth_curve_keeps_the_gain_of_scattered_readings():
    print("a bowed band read at close codes with 0.02% scatter")
    true = lambda code: 880e6 + 420e3 * (code - 205) - 60.0 * (code - 205) ** 2  # noqa: E731
    codes = [205, 485, 486, 505, 512, 819]
    scatter = [0.0, 0.2e6, -0.2e6, 0.15e6, -0.15e6, 0.0]
    readings = [(code, true(code) + error) for code, error in zip(codes, scatter)]
    grid, fitted = loop_bench.smooth_curve(readings)
    local = np.interp(496, grid, np.gradient(fitted, grid))
    wanted = 420e3 - 120.0 * (496 - 205)
    assert local == pytest.approx(wanted, rel=0.05)
    # a curve through each reading would give the scatter's slope between 485 and 486
    assert abs((readings[2][1] - readings[1][1]) - wanted) > 0.5 * wanted
    # twice the gain is read as twice the gain
    doubled = [(code, 2 * frequency - 1e9) for code, frequency in readings]
    grid, fitted = loop_bench.smooth_curve(doubled)
    assert np.interp(496, grid, np.gradient(fitted, grid)) == pytest.approx(2 * wanted, rel=0.05)


def test_smooth_curve_refuses_too_few_or_falling_readings():
    print("one reading, and readings that fall")
    with pytest.raises(loop_bench.agreement.AgreementError, match="at least two"):
        loop_bench.smooth_curve([(487, 1e9)])
    with pytest.raises(loop_bench.agreement.AgreementError, match="does not rise"):
        loop_bench.smooth_curve([(205, 1.1e9), (487, 1.0e9), (819, 0.9e9)])
    grid, fitted = loop_bench.smooth_curve([(205, 0.88e9), (819, 1.12e9)])
    assert grid[0] == 205 and grid[-1] == 819 and fitted[-1] == pytest.approx(1.12e9)
