"""Known answers for the excess phase after a fine-code step."""
from pathlib import Path

import pytest

from hunker_tick.dac_step import (
    Job,
    StepTableError,
    excess_phase,
    figures,
    period_ps,
    read_edges,
    read_jobs,
    read_window,
)

CASES = Path(__file__).parent / "cases"
STEP_PS = 20000.0
WINDOW_PS = 20000.0


def straight(first_ps, period, count=26):
    return [first_ps + k * period for k in range(count)]


def stepped(static_from, period_from, period_to, jump_at_ps=None, jump_ps=0.0):
    """Edges of an ideal step at STEP_PS, ahead by jump_ps from jump_at_ps on."""
    edges = []
    for time in static_from:
        if time > STEP_PS:
            time = STEP_PS + (time - STEP_PS) * period_to / period_from
            if jump_at_ps is not None and time > jump_at_ps:
                time -= jump_ps
        edges.append(time)
    return edges


def write_tables(folder, jobs, edges):
    (folder / "jobs.txt").write_text("* job from to lsb_delay_ps msb_delay_ps\n" + "".join(
        f"{number} {code_from} {code_to} {lsb} {msb}\n" for number, code_from, code_to, lsb, msb in jobs))
    lines = ["* job edge whole_ps fraction_ps"]
    for number, times in edges.items():
        for k, time in enumerate(times, 1):
            whole = int(time // 1)
            lines.append(f"{number} {k} {whole} {time - whole:.6f}")
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")
    (folder / "window.txt").write_text(f"* step_ps window_ps\n{STEP_PS} {WINDOW_PS}\n")


def test_period_of_straight_edges():
    print("fitting 26 edges 1000 ps apart")
    assert period_ps(straight(17500.0, 1000.0), 0, 1e9) == pytest.approx(1000.0, abs=1e-9)


@pytest.mark.parametrize("jump_ps", [7.0, -7.0])
def test_jump_reads_with_its_sign(jump_ps):
    print(f"stepping 1000 ps to 999 ps with a jump of {jump_ps} ps")
    static_from = straight(17500.0, 1000.0)
    step = stepped(static_from, 1000.0, 999.0, jump_at_ps=22000.0, jump_ps=jump_ps)
    end, peak = excess_phase(step, static_from, 1000.0, 999.0, STEP_PS, WINDOW_PS)
    assert end == pytest.approx(jump_ps, abs=1e-6)
    assert peak == pytest.approx(jump_ps, abs=1e-6)


def test_large_clean_step_reads_zero():
    print("stepping 1000 ps to 900 ps with no excess")
    static_from = straight(17500.0, 1000.0)
    step = stepped(static_from, 1000.0, 900.0)
    end, peak = excess_phase(step, static_from, 1000.0, 900.0, STEP_PS, WINDOW_PS)
    # taking the periods the wrong way round would read about 4 ns here
    assert end == pytest.approx(0.0, abs=1e-6)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_peak_that_returns_is_kept_apart_from_the_end():
    print("adding a 12 ps excursion that is gone by the end of the window")
    static_from = straight(17500.0, 1000.0)
    step = stepped(static_from, 1000.0, 1000.0)
    step = [time - 12.0 if 21000.0 < time < 24000.0 else time for time in step]
    end, peak = excess_phase(step, static_from, 1000.0, 1000.0, STEP_PS, WINDOW_PS)
    assert end == pytest.approx(0.0, abs=1e-6)
    assert peak == pytest.approx(12.0, abs=1e-6)


def test_runs_that_differ_before_the_step_fail():
    print("shifting an edge before the step by 2 ps")
    static_from = straight(17500.0, 1000.0)
    step = list(static_from)
    step[1] += 2.0
    with pytest.raises(StepTableError):
        excess_phase(step, static_from, 1000.0, 1000.0, STEP_PS, WINDOW_PS)


@pytest.mark.parametrize("order", [(3.0, -8.0), (-8.0, 3.0)])
def test_worst_step_found_in_either_order(tmp_path, order):
    print(f"two steps with excess {order[0]} ps and {order[1]} ps")
    first, second = order
    edges = {0: straight(17500.0, 1000.0), 1: straight(17600.0, 999.0)}
    edges[2] = stepped(edges[0], 1000.0, 999.0, jump_at_ps=21000.0, jump_ps=first)
    edges[3] = stepped(edges[0], 1000.0, 999.0, jump_at_ps=21000.0, jump_ps=second)
    jobs = [(0, 511, 511, 0, 0), (1, 512, 512, 0, 0), (2, 511, 512, 0, 0), (3, 511, 512, 50, 0)]
    write_tables(tmp_path, jobs, edges)
    values = figures(read_jobs(tmp_path / "jobs.txt"), read_edges(tmp_path / "edges.txt"), *read_window(tmp_path / "window.txt"))
    assert values["excess_511_512_ps"] == pytest.approx(first, abs=1e-5)
    assert values["excess_511_512_lsb_late_ps"] == pytest.approx(second, abs=1e-5)
    assert values["worst_excess_ps"] == pytest.approx(8.0, abs=1e-5)
    assert values["f_511_mhz"] == pytest.approx(1000.0, abs=1e-6)
    assert values["f_512_mhz"] == pytest.approx(1e6 / 999.0, abs=1e-6)


def test_step_without_its_static_run_fails():
    print("stepping to a code that has no static run")
    jobs = {0: Job(0, 511, 511, 0, 0), 1: Job(1, 511, 512, 0, 0)}
    edges = {0: straight(17500.0, 1000.0), 1: straight(17500.0, 1000.0)}
    with pytest.raises(StepTableError):
        figures(jobs, edges, STEP_PS, WINDOW_PS)


def test_missing_table_fails(tmp_path):
    print("reading a table that is not there")
    with pytest.raises(StepTableError):
        read_edges(tmp_path / "absent.txt")


def test_garbled_edge_table_fails():
    print("reading an edge table with a text field")
    with pytest.raises(StepTableError):
        read_edges(CASES / "dac_step_edges_garbled.txt")


def test_fraction_out_of_range_fails(tmp_path):
    print("reading an edge whose fraction is a whole picosecond")
    (tmp_path / "edges.txt").write_text("0 1 17500 1.5\n")
    with pytest.raises(StepTableError):
        read_edges(tmp_path / "edges.txt")


def test_fraction_rounded_up_to_a_whole_picosecond_is_read():
    print("reading an edge whose fraction was printed as 1")
    edges = read_edges(CASES / "dac_step_edges_rounded.txt")
    assert edges[18] == pytest.approx([20977.9, 21935.0, 22902.59], abs=1e-9)
