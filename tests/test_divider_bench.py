# Divider bench measurement
import re
from pathlib import Path

import pytest

from hunker_tick import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/divider.sp"
STAND_IN = ROOT / "tests/cases/divider_stand_in.spice"
RUN_LINE = re.compile(r"^divider: ratio (\d+) at ([0-9.e+-]+) GHz: (correct|wrong)", re.MULTILINE)
GRID_GHZ = 3.0 / 64
# A run with fewer than five rising edges misses the autostop measure, which the bench's count then fails
MISSED_EDGE = re.compile(r"last_counted")


def bench_control():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def bench_measures():
    """The bench's .meas lines, which end each transient at its last counted edge."""
    netlist = BENCH.read_text().split(".control", 1)[0]
    return [line for line in netlist.splitlines() if line.lower().startswith(".meas")]


def run_stand_in(tmp_path, name, fail_ratio=15, fail_ghz=2.3, fail8_ghz=3.1, high14=5, high18=11, mode=0):
    """The bench's own control section around a divider with known faults."""
    params = (
        f".param vdd=1.8 fail_ratio={fail_ratio} fail_period={1 / (fail_ghz * 1e9):.6e} "
        f"fail8_period={1 / (fail8_ghz * 1e9):.6e} high14={high14} high18={high18} mode={mode}\n"
    )
    deck = ("divider bench on a stand-in\n" + params + STAND_IN.read_text() + "\n".join(bench_measures()) + "\n"
            + bench_control() + "\n.end\n")
    figures, text = ngspice.run(deck, tmp_path, name, tolerate=MISSED_EDGE)
    figures["runs"] = RUN_LINE.findall(text)
    figures["autostops"] = text.count("Autostop after")
    return figures


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    print("running the bench on a stand-in that miscounts ratio 15 above 2.3 GHz and ratio 8 above 3.1 GHz")
    return run_stand_in(tmp_path_factory.mktemp("divider"), "nominal")


def test_search_finds_the_failing_frequencies(nominal):
    assert 2.25 <= nominal["fmax_ghz"] < 2.3
    assert 3.05 <= nominal["fmax8_ghz"] < 3.1


def verdict(figures, ratio, ghz):
    """The verdict of the run at this ratio and input frequency, or None if there was none."""
    for run_ratio, run_ghz, run_verdict in figures["runs"]:
        if int(run_ratio) == ratio and abs(float(run_ghz) - ghz) < 1e-3:
            return run_verdict == "correct"
    return None


def test_every_ratio_is_judged_at_the_figure(nominal):
    fmax = nominal["fmax_ghz"]
    fmax8 = nominal["fmax8_ghz"]
    assert all(verdict(nominal, ratio, fmax) for ratio in (14, 15, 16, 17, 18))
    assert verdict(nominal, 15, fmax + GRID_GHZ) is False
    assert verdict(nominal, 8, fmax8) is True
    assert verdict(nominal, 8, fmax8 + GRID_GHZ) is False


def test_search_stops_at_the_top(tmp_path):
    print("running the bench on a stand-in that divides correctly up to 5 GHz")
    figures = run_stand_in(tmp_path, "top", fail_ghz=5.0, fail8_ghz=5.0)
    assert figures["fmax_ghz"] == 4.0
    assert figures["fmax8_ghz"] == 4.0
    assert all(result == "correct" for _, _, result in figures["runs"])


def test_duty_extremes_come_from_their_ratios(nominal):
    assert nominal["duty_min_pct"] == pytest.approx(100 * 5 / 14, abs=0.1)
    assert nominal["duty_max_pct"] == pytest.approx(100 * 11 / 18, abs=0.1)


def test_duty_extremes_in_the_other_order(tmp_path):
    print("running the bench with the extremes swapped and ratio 18 failing above 1.8 GHz")
    figures = run_stand_in(tmp_path, "swapped", fail_ratio=18, fail_ghz=1.8, high14=9, high18=7)
    assert figures["duty_min_pct"] == pytest.approx(100 * 7 / 18, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(100 * 9 / 14, abs=0.1)
    assert 1.75 <= figures["fmax_ghz"] < 1.8
    assert verdict(figures, 18, figures["fmax_ghz"] + GRID_GHZ) is False


def test_power_is_the_divider_supply(nominal):
    assert nominal["power_mw"] == pytest.approx(1.8 ** 2 / 10e3 * 1e3, rel=0.01)


def test_stuck_output_fails(tmp_path):
    print("running the bench on an output that never rises")
    figures = run_stand_in(tmp_path, "stuck", mode=1)
    assert figures["fmax_ghz"] == 0
    assert figures["fmax8_ghz"] == 0
    assert "duty_min_pct" not in figures
    assert "power_mw" not in figures


def test_wrong_count_fails(tmp_path):
    print("running the bench on a divider that counts one input period too many")
    figures = run_stand_in(tmp_path, "miscount", mode=2)
    assert figures["fmax_ghz"] == 0
    assert figures["fmax8_ghz"] == 0


def test_autostop_measure_is_the_last_counted_edge():
    print("comparing the bench's .meas line with the edges that its control section counts")
    assert bench_measures() == [".meas tran last_counted when v(div_clk)={vdd/2} rise=5"]
    control = bench_control()
    assert "let settle = 1\n" in control
    assert "let window = 3\n" in control
    assert "set autostop" in control
    # the last edge read is rises[settle + window], the fifth rise
    assert "rises[j+1]" in control and "while j lt settle + window" in control
    assert "rise_index[settle + window]" in control


def test_runs_end_at_the_last_counted_edge(nominal):
    print("every correct stand-in run must have ended at its fifth rising edge")
    correct = sum(result == "correct" for _, _, result in nominal["runs"])
    assert correct > 0
    assert nominal["autostops"] >= correct
