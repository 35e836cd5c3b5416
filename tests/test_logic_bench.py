"""Known-answer tests of the logic bench's own measurement code."""
import importlib.util
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests/logic")]

import logic_cases  # noqa: E402
import plant_hookup  # noqa: E402
from model.plant import PERIOD, Dco  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

STEP = 41.31e-12


def mid(band):
    """Mid-code frequency of a band, 10 MHz apart with band 0 fastest."""
    return 1.2e9 - band * 10e6


def base_parameters():
    """A parameter set with round figures; the DCO part is replaced by each test."""
    ends = ("-40", "125")
    return {
        "generated_by": "tests/test_logic_bench.py, round figures for known answers",
        "corner": "tt", "vdd": 1.8, "process": "tt", "temperatures": [-40, 125], "band_codes": [0, 512, 1023],
        "bands": {end: [[0.9 * mid(band), mid(band), 1.1 * mid(band)] for band in range(32)] for end in ends},
        "curves": {end: {"16": {"codes": [0, 256, 512, 768, 1023], "freq": [f * mid(16) for f in (0.9, 0.95, 1.0, 1.05, 1.1)]}}
                   for end in ends},
        "tdc": {end: {"step_s": STEP, "zero_skew_s": 24e-12, "dither_shift_steps": [0, 0.25, 0.52, 0.78]} for end in ends},
        "replica": {end: {"stage_s": STEP, "fixed_delay_s": 1.26e-9} for end in ends},
        "line_mismatch": 0.0,
    }


def records(statuses):
    return "\n".join(json.dumps({"case": name, "status": status, "detail": "", "cpu_s": 0}) for name, status in statuses) + "\n"


# Result summary
def test_summary_counts_failures():
    names = ["a", "b", "c"]
    assert logic_bench.summary(records([("a", "pass"), ("b", "pass"), ("c", "pass")]), names) == 0
    assert logic_bench.summary(records([("a", "fail"), ("b", "pass"), ("c", "fail")]), names) == 2
    assert logic_bench.summary(records([("c", "fail"), ("a", "pass"), ("b", "pass")]), names) == 1
    assert logic_bench.summary(records([("a", "pass"), ("b", "error"), ("c", "pass")]), names) == 1
    assert logic_bench.summary(records([("a", "error"), ("b", "fail"), ("c", "pass")]), names) == 2


@pytest.mark.parametrize("text", [
    "",
    records([("a", "pass"), ("b", "pass")]),
    records([("a", "pass"), ("b", "pass"), ("c", "pass"), ("d", "pass")]),
    records([("a", "pass"), ("b", "pass"), ("c", "pass"), ("a", "fail")]),
    records([("a", "pass"), ("b", "passed"), ("c", "pass")]),
    records([("a", "pass"), ("b", "pass")]) + '{"case": "c", "status": "pa',
    "failures = 0\n",
])
def test_summary_refuses_missing_or_garbled_results(text):
    with pytest.raises(logic_bench.ResultError):
        logic_bench.summary(text, ["a", "b", "c"])


def test_case_list_is_complete():
    assert len(logic_bench.CASES) == len(set(logic_bench.CASES)) == 44
    source = (ROOT / "tests/logic/logic_cases.py").read_text()
    for name in ("normalisation_swap", "integrator_start_vdd", "ratio_16_to_18", "ratio_16_to_14", "ratio_14_to_18", "refused_writes",
                 "gain_read_reversed", "bus_reset_reads", "bus_reset_ratio_write"):
        assert f'"{name}"' in source


# Groups of simulations
CORNERS = ("tt", "ss_hot", "ff_cold")
TESTS = ([f"cold_start/corner={corner}/ratio={ratio}" for corner in CORNERS for ratio in (14, 16, 18)]
         + ["band_search_window_phase", "gain_bowed_curve", "reading_and_ratio_writes", "replica_out_of_range/speed=fast",
            "replica_out_of_range/speed=slow", "calibration_stuck/level=0", "calibration_stuck/level=1", "integrator_start_0v",
            "lock_loss/cause=0", "lock_loss/cause=1", "pull_in_band_step/sign=1", "pull_in_band_step/sign=-1", "refused_writes",
            "bus_reset_reads", "bus_reset_ratio_write", "gain_read_reversed", "not_yet_written"]
         + [f"{test}/corner={corner}" for test in ("restart_timing", "ratio_write_bias_wait", "noise_hold") for corner in CORNERS]
         + [f"target_out_of_reach/corner={corner}/direction={way}" for corner in CORNERS for way in ("fast", "slow")])


def runs_of(test, only=None):
    """The (group, image) pairs whose filter takes a test, as cocotb searches its full name."""
    found = []
    for group in list(logic_bench.GROUPS) + [logic_bench.REST]:
        for image, selection in logic_bench.group_runs(group):
            selected = f"^(?=.*(?:{only}))" + selection[1:] if only else selection
            if re.search(selected, f"{logic_bench.MODULE}.{test}"):
                found.append((group, image))
    return found


@pytest.mark.parametrize("test", TESTS)
def test_every_test_runs_in_exactly_one_group(test):
    runs = runs_of(test)
    assert len(runs) == 1
    short = test.startswith(("replica_out_of_range", "calibration_stuck"))
    assert runs[0][1] == ("short_readings" if short else "product")
    named = any(test in tests for tests in logic_bench.GROUPS.values())
    assert (runs[0][0] == logic_bench.REST) != named


def test_only_narrows_every_group():
    assert runs_of("restart_timing/corner=tt", only="restart_timing") == [("restart", "product")]
    assert runs_of("noise_hold/corner=tt", only="restart_timing") == []
    assert runs_of("calibration_stuck/level=1", only="stuck") == [("others", "short_readings")]


def test_unknown_group_is_refused():
    with pytest.raises(ValueError):
        logic_bench.group_runs("all")


def test_merged_results_keep_every_group(tmp_path):
    (tmp_path / "cases_restart.jsonl").write_text(records([("a", "pass"), ("b", "fail")]))
    (tmp_path / "cases_others.jsonl").write_text(records([("c", "pass")]).rstrip("\n"))
    assert logic_bench.summary(logic_bench.merged(tmp_path), ["a", "b", "c"]) == 1

    # A group that wrote nothing leaves its cases missing, and a case in two groups is repeated
    (tmp_path / "cases_others.jsonl").unlink()
    with pytest.raises(logic_bench.ResultError):
        logic_bench.summary(logic_bench.merged(tmp_path), ["a", "b", "c"])
    (tmp_path / "cases_others.jsonl").write_text(records([("c", "pass"), ("a", "pass")]))
    with pytest.raises(logic_bench.ResultError):
        logic_bench.summary(logic_bench.merged(tmp_path), ["a", "b", "c"])


# Bench top's buses
def test_unpack_fields():
    value = 1 << 26 | 0 << 25 | 1 << 24 | 0 << 23 | 1 << 22 | 2 << 20 | 18 << 15 | 700 << 5 | 9
    outputs = plant_hookup.unpack(value)
    assert (outputs.band, outputs.fine_code, outputs.divide_ratio, outputs.dither) == (9, 700, 18, 2)
    assert (outputs.tap, outputs.cal_omit, outputs.int_reset, outputs.fallback, outputs.locked) == (1, 0, 1, 0, 1)


def test_edge_plan_fields():
    now = 1e-6
    edges = [(now + 300e-12, 1), (now + 8.3e-9, 0), (now + 16.3e-9, 1)]
    plan = plant_hookup.plan(edges, 8e-9, now, 1)
    assert plan >> 47 == 1
    assert (plan >> 43) & 0xF == 3
    assert (plan >> 42) & 1 == 1
    assert (plan >> 26) & 0xFFFF == 300
    assert plan & (1 << 26) - 1 == 8_000_000
    assert plant_hookup.plan([], 8e-9, now, 0) == 0
    with pytest.raises(RuntimeError):
        plant_hookup.plan([(now + k * 1e-9, k % 2) for k in range(16)], 1e-9, now, 0)


# Plant: divided edges and the lead that the TDC sees
def stepped_plant(frequency, ratio, cycles, phase=0.25):
    plant = plant_hookup.Plant(base_parameters(), 25.0, divider_phase=phase)
    plant.frequencies[(16, 512)] = frequency
    outputs = plant_hookup.Outputs(band=16, fine_code=512, divide_ratio=ratio, dither=0, tap=0, cal_omit=0,
                                   int_reset=1, locked=0, fallback=0)
    now, cycled = 1e-9, []
    for _ in range(cycles):
        cycled.append(plant.cycle(now, outputs))
        now += PERIOD
    return plant, cycled


@pytest.mark.parametrize("frequency, ratio, rises", [(1.0e9, 16, 1), (1.0e9, 8, 2), (0.875e9, 14, 1)])
def test_divided_edges_a_cycle(frequency, ratio, rises):
    _, cycled = stepped_plant(frequency, ratio, 40)
    assert all(record.rises == rises for _, record in cycled[2:])
    _, _, plan, _ = cycled[-1][0]
    assert (plan & (1 << 26) - 1) == round(ratio / 2 / frequency * 1e15)


def test_lead_sign_and_size():
    plant = plant_hookup.Plant(base_parameters(), 25.0)
    rise = 1e-6
    early = [(rise - 100e-12, 1)]
    late = [(rise - 4e-9, 0), (rise + 100e-12, 1)]
    assert plant.lead(rise, early) == pytest.approx(100e-12)
    assert plant.lead(rise, late) == pytest.approx(-100e-12)
    assert plant.tdc.code(plant.lead(rise, early)) > 16 > plant.tdc.code(plant.lead(rise, late))


def test_frequency_offset_moves_the_lead():
    """A DCO 0.1% fast at N = 16 gains 16 ps a cycle on the reference: the lead grows by that much."""
    _, cycled = stepped_plant(1.001e9, 16, 12, phase=0.5)
    leads = [record.lead for _, record in cycled[3:]]
    assert np.diff(leads) == pytest.approx([16 * 0.001 / 1.001e9] * (len(leads) - 1), rel=1e-3)


# Band choice and the codes of a start
def test_band_prediction_picks_the_nearest_mid_code():
    plant = plant_hookup.Plant(base_parameters(), 25.0)
    assert logic_cases.predicted_band(plant, 1.001e9)[:2] == (20, 19)
    assert logic_cases.predicted_band(plant, 0.999e9)[:2] == (20, 21)
    # One count of the comparison window is 3.9 MHz: 4 and 6 MHz away cannot be told apart, 1 and 9 MHz can
    assert logic_cases.acceptable_band(plant, 1.004e9, 19) == (True, 20)
    assert logic_cases.acceptable_band(plant, 1.004e9, 20) == (True, 20)
    assert logic_cases.acceptable_band(plant, 1.001e9, 19) == (False, 20)
    assert logic_cases.acceptable_band(plant, 1.001e9, 21) == (False, 20)


def test_closed_loop_codes():
    def record(ratio, code):
        outputs = plant_hookup.Outputs(band=3, fine_code=code, divide_ratio=ratio, dither=0, tap=0, cal_omit=0,
                                       int_reset=0, locked=0, fallback=0)
        return plant_hookup.Cycle(0, outputs, 1e9, 0.0, 0, 16, 1, 0)

    history = [record(16, 512)] + [record(8, 512)] * 5 + [record(8, 300)] * 3 + [record(8, 710)] * 3 + \
        [record(8, 505)] + [record(16, 520)] * 3 + [record(16, 530)]
    preset, codes = logic_cases.closed_loop_codes(history, 16)
    assert preset == 520
    assert codes == [300, 710]
    assert logic_cases.closed_loop_codes([record(16, 512)] * 4, 16) == (None, [])


# Known answer of the bowed curve, against the model's own DCO
def test_bowed_curve_gain_matches_the_model():
    params, gain = logic_cases.bowed_parameters(base_parameters(), 1e9)
    dco = Dco(params, 25.0)
    for band in (15, 16, 17):
        for code in (250, 460, 512, 700):
            measured = (dco.frequency(band, code + 8) - dco.frequency(band, code - 8)) / 16
            assert measured == pytest.approx(gain(band, code), rel=2e-3)
    assert gain(16, 100) / gain(16, 900) > 1.5
    target_code = dco.code_for(16, 1e9)
    assert target_code / 1023 == pytest.approx(0.45, abs=0.01)


def test_replica_parameters_change_only_the_stage():
    params = logic_cases.replica_parameters(base_parameters(), 10e-12)
    assert params["replica"]["-40"]["stage_s"] == params["replica"]["125"]["stage_s"] == 10e-12
    assert params["tdc"]["-40"]["step_s"] == STEP


# Code steps against the error terms
class FakeBench:
    def __init__(self):
        self.watchers = []
        self.plant = type("P", (), {"in_lock": staticmethod(lambda record: True)})()


def code_steps(codes, errors):
    steps = logic_cases.CodeSteps(FakeBench(), 16)
    for index, (code, error) in enumerate(zip(codes, errors)):
        outputs = plant_hookup.Outputs(band=3, fine_code=code, divide_ratio=16, dither=0, tap=0, cal_omit=0,
                                       int_reset=0, locked=1, fallback=0)
        steps.record(plant_hookup.Cycle(index, outputs, 1e9, 0.0, 0, 16 + error // 4, 1, 0))
    return steps


def test_code_steps_bound():
    """Step ratio 2621, N = 16 and inverse gain 13653 give 2.13 codes a quarter step; 0.2779 of it per quarter step bounds a step."""
    scale = 2621 / 2**20 * 16 * 13653 / 64 / 4
    per_quarter = (2 * 8847 + 524) / 2**16 * scale
    quiet = code_steps([512] * 10, [0] * 10)
    assert quiet.worst(2621, 13653)[0] == 0
    glitch = code_steps([512] * 6 + [540] + [540] * 3, [4] * 10)
    worst, at = glitch.worst(2621, 13653)
    assert worst == pytest.approx(28 / (per_quarter * 4 + logic_cases.CODE_STEP_MARGIN), rel=1e-6)
    assert at == 6
    assert worst > 1
    # The larger of two glitches wins whichever comes first
    first = code_steps([512] * 6 + [530, 560] + [560] * 2, [0] * 10).worst(2621, 13653)[0]
    second = code_steps([512] * 6 + [542, 554] + [554] * 2, [0] * 10).worst(2621, 13653)[0]
    assert first == pytest.approx(30 / logic_cases.CODE_STEP_MARGIN)
    assert second == pytest.approx(30 / logic_cases.CODE_STEP_MARGIN)
    assert code_steps([512] * 6 + [513] * 4, [4] * 10).worst(2621, 13653)[0] < 1


def test_plain_tdc_count_is_the_model_s():
    plant = plant_hookup.Plant(base_parameters(), 25.0)
    for lead in np.linspace(-1e-9, 1e-9, 401):
        for dither in range(4):
            assert plant.word_code(lead, dither) == plant.tdc.code(lead, dither)


# Bus during reset
def test_status_state_around_the_release():
    hold, sync = logic_cases.PLL_RESET_CYCLES, logic_cases.SYNC_CYCLES
    assert logic_cases.shown_state(100, 100) == logic_cases.RESET_STATE
    assert logic_cases.shown_state(100 + hold + sync - 1, 100) == logic_cases.RESET_STATE
    assert logic_cases.shown_state(100 + hold + sync, 100) == logic_cases.BIAS_WAIT_STATE
    assert list(logic_cases.timings()) == list(range(hold + logic_cases.AFTER_RELEASE + 1))
