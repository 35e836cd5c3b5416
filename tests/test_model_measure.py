"""Known answers of the model bench's measurement helpers."""
import numpy as np
import pytest

from model import measure, pump


def square_wave(frequencies, starts, step=5e-12, vdd=1.8):
    """A clock whose frequency changes at the window starts."""
    times = np.arange(0, starts[-1], step)
    phase = np.zeros_like(times)
    for k, frequency in enumerate(frequencies):
        inside = (times >= starts[k]) & (times < starts[k + 1])
        phase[inside] = (times[inside] - starts[k]) * frequency + (phase[np.nonzero(inside)[0][0] - 1] if k else 0)
    return times, vdd * (np.sin(2 * np.pi * phase) > 0)


def test_window_frequencies_known_answer():
    points = [(0, 512), (1, 512), (3, 512), (3, 0)]
    expected = [1.6e9, 1.25e9, 0.95e9, 0.7e9]
    starts, settles = measure.windows(points, lambda band, code: 1 / expected[points.index((band, code))],
                                      measure.BAND_PERIODS, 5e-9)
    times, wave = square_wave(expected, starts)
    found = measure.window_frequencies(times, wave, 0.9, starts, settles, measure.BAND_PERIODS)
    print("found (MHz):", np.round(np.array(found) / 1e6, 3))
    assert found == pytest.approx(expected, rel=2e-3)


def test_window_without_enough_edges_fails():
    points = [(0, 512), (1, 512)]
    starts, settles = measure.windows(points, lambda band, code: 1e-9, measure.BAND_PERIODS, 5e-9)
    times, wave = square_wave([1e9, 0.4e9], starts)
    with pytest.raises(measure.MeasurementError):
        measure.window_frequencies(times, wave, 0.9, starts, settles, measure.BAND_PERIODS)


def test_code_change_gets_the_long_settling_time():
    points = [(0, 512), (1, 512), (1, 0)]
    _, settles = measure.windows(points, lambda band, code: 1e-9, 2, 14e-9)
    assert settles[0] == settles[2] == 14e-9
    assert settles[1] == pytest.approx(measure.BAND_SETTLE_PERIODS * measure.PERIOD_MARGIN * 1e-9)


def test_pwl_bits_step_at_the_window_starts():
    text = measure.pwl_bits("band", 2, [1, 2, 2], [0.0, 10e-9, 20e-9, 30e-9], 1.8)
    assert "vband0 band0_source 0 pwl(0 1.8 1.000000e-08 1.8 1.010000e-08 0.0)" in text
    assert "vband1 band1_source 0 pwl(0 0.0 1.000000e-08 0.0 1.010000e-08 1.8)" in text


def test_windows_take_their_own_periods_and_settling():
    points = [(0, 512), (1, 512), (2, 512), (2, 0)]
    expected = [1.6e9, 1.25e9, 1.1e9, 0.8e9]
    period = lambda band, code: 1 / expected[points.index((band, code))]  # noqa: E731
    starts, settles = measure.windows(points, period, [8, 12, 8, 2], 5e-9, [3, 3, 3, 1.5])
    assert settles[1] == pytest.approx(3 * measure.PERIOD_MARGIN / 1.25e9)
    assert starts[2] - starts[1] == pytest.approx((3 + 13) * measure.PERIOD_MARGIN / 1.25e9)
    times, wave = square_wave(expected, starts, step=2e-12)
    found = measure.window_frequencies(times, wave, 0.9, starts, settles, [8, 12, 8, 2])
    assert found == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        measure.windows(points, period, [8, 12], 5e-9)


def test_gray_order_visits_every_band_once():
    assert sorted(measure.GRAY_ORDER) == list(range(32))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(measure.GRAY_ORDER, measure.GRAY_ORDER[1:]))


def test_temperature_check():
    log = "Note: something\ntemperature_used    =  -4.000000e+01\n"
    measure.check_temperature(log, -40, "run")
    with pytest.raises(measure.MeasurementError):
        measure.check_temperature(log, 125, "run")
    with pytest.raises(measure.MeasurementError):
        measure.check_temperature("no measurement here\n", -40, "run")


# Pump offset from a short reading of the characterizer
def frame_charges(delay, offset, frames=pump.FRAMES, omitted=pump.OMITTED_FRAMES):
    """Charge of each frame in counts and its kind, from the characterizer's frame rules."""
    charge, bit, steps, kinds = 0.0, 0, [], []
    for frame in range(frames):
        if bit:
            step, kind = delay - 1 + offset, "s1"
        elif frame in omitted:
            step, kind = 1 + offset, "omitted"
        else:
            step, kind = delay + offset, "s0"
        charge += step
        bit = int(charge > 0)
        steps.append(step)
        kinds.append(kind)
    return steps, kinds


def reading_table(path, delay, offset, count_v=0.0498, vdd=1.8, sign=1, step=20e-12):
    """A wrdata table of the short reading: C_int ramps through each frame's pulses, registers move at falling edges."""
    steps, kinds = frame_charges(delay, offset)
    release = pump.release_edge()
    times = np.arange(0, pump.stop_time(), step)
    cycles = (times - pump.FIRST_EDGE) / pump.PERIOD - release
    cap = np.full_like(times, vdd / 2)
    for frame, charge in enumerate(steps):
        ramp = np.clip((cycles - (pump.FRAME_CYCLES * frame + 1)) / 2, 0, 1)
        cap += sign * count_v * charge * ramp
    clock = np.where(cycles < 2, vdd, np.where(np.mod(cycles - 4, 4) < 2, vdd, 0.0))
    frame_of = np.floor((cycles - 0.5) / pump.FRAME_CYCLES).astype(int)
    bit = np.zeros_like(times)
    omit = np.zeros_like(times)
    for frame, kind in enumerate(kinds):
        inside = frame_of == frame
        bit[inside] = vdd * (kind == "s1")
        omit[inside] = vdd * (kind == "omitted")
    reset = np.where(cycles < 0.5 / pump.PERIOD * 1e-9, vdd, 0.0)
    names = ["time"] + list(pump.VECTORS)
    columns = [times, cap, clock, bit, omit, reset]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


@pytest.mark.parametrize("delay, offset", [(0.089, -0.0124), (0.128, -0.0101), (0.0605, -0.0160), (0.09, 0.02)])
def test_pump_offset_known_answer(tmp_path, delay, offset):
    found = pump.reduce(reading_table(tmp_path / pump.TABLE, delay, offset), 1.8)
    print(f"offset {found['offset_counts']:.5f} against {offset}, tap 0 {found['tap0_fraction']:.4f}, "
          f"count {found['count_v'] * 1e3:.2f} mV, frames {found['frames']}")
    # A tenth of the offset tells it from twice or minus the offset
    assert found["offset_counts"] == pytest.approx(offset, abs=0.1 * abs(offset))
    assert found["offset_counts"] == pytest.approx(offset, abs=2e-5)
    assert found["tap0_fraction"] == pytest.approx(delay, abs=2e-5)
    assert found["count_v"] == pytest.approx(0.0498, rel=1e-4)
    assert found["frames"] == {"s0": 2, "s1": 3, "omitted": 2}


def test_pump_offset_tells_twice_and_minus_apart(tmp_path):
    offsets = [pump.reduce(reading_table(tmp_path / f"{k}.txt", 0.089, value), 1.8)["offset_counts"]
               for k, value in enumerate((-0.0124, -0.0248, 0.0124))]
    assert offsets[1] == pytest.approx(2 * offsets[0], rel=0.01)
    assert offsets[2] == pytest.approx(-offsets[0], rel=0.01)


def test_pump_offset_refuses_a_swapped_sign(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.reduce(reading_table(tmp_path / pump.TABLE, 0.089, -0.0124, sign=-1), 1.8)


def test_pump_offset_refuses_a_missing_or_short_table(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.reduce(tmp_path / pump.TABLE, 1.8)
    path = reading_table(tmp_path / pump.TABLE, 0.089, -0.0124)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(pump.PumpError):
        pump.reduce(path, 1.8)


def test_pump_offset_refuses_a_table_without_omissions(tmp_path):
    path = reading_table(tmp_path / pump.TABLE, 0.089, -0.0124)
    table = np.loadtxt(path, skiprows=1)
    table[:, 4] = 0.0
    np.savetxt(path, table, header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(pump.PumpError):
        pump.reduce(path, 1.8)


def test_pump_comb_covers_every_frame_read():
    points = pump.comb_points()
    last_ck = pump.edge(pump.release_edge() + pump.FRAME_CYCLES * pump.FRAMES)
    teeth = [time for time, value in points if value > 0]
    assert last_ck < teeth[-1] < last_ck + pump.COMB_SHORT
    assert points[-1][0] == pytest.approx(pump.stop_time())


def test_pump_deck_requests_the_two_omissions():
    points = pump.omission_points(1.8)
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value > before]
    cycles = [round((time - 0.6e-9 - pump.FIRST_EDGE) / pump.PERIOD) - pump.release_edge() for time in rises]
    assert cycles == [pump.FRAME_CYCLES * frame - 2 for frame in pump.OMITTED_FRAMES]


# Order of the measurements at both temperature ends
class FixtureStandIn:
    netlist = ".subckt cells\n.ends"

    def __init__(self, settings, folder):
        pass


def stand_in_measurements(monkeypatch, tmp_path, failing=None):
    """Replace every ngspice run of measure() by a stand-in that returns numbers."""
    def table(self, end):
        if failing == "bands" and end == -40:
            raise measure.MeasurementError("band scan failed")
        self.runs[end] = ["bands", "codes"]
        return [[1e9 - 2e7 * band + 1e5 * code for code in (0, 512, 1023)] for band in range(32)], [0, 15, 16, 31]

    def curves(settings, bench, folder, table, serving):
        return {str(band): {"codes": list(measure.CURVE_CODES), "freq": [1e9 + code for code in measure.CURVE_CODES]}
                for band in serving}

    def timing(settings, folder):
        return {"step_s": 40e-12}, {"stage_s": 40e-12}, 0.001 * settings["temp"] / 125

    monkeypatch.setattr(measure, "loop_bench", lambda: type("Module", (), {"Bench": FixtureStandIn}))
    monkeypatch.setattr(measure.BandSet, "run", table)
    monkeypatch.setattr(measure, "band_curves", curves)
    monkeypatch.setattr(measure, "lines_and_tdc", timing)
    monkeypatch.setattr(measure, "pump_offset", lambda settings, folder: -0.01)
    monkeypatch.setattr(measure, "run_cpu", lambda folder, names: float(len(names)))
    return {"name": "tt", "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8,
            "temp": 25.0}


def test_measure_calls_back_with_both_ends_curves(monkeypatch, tmp_path):
    settings = stand_in_measurements(monkeypatch, tmp_path)
    seen = {}

    def after_curves(params):
        seen.update({key: sorted(params[key]) for key in ("bands", "curves")})
        return "oscillator runs"

    params, oscillator = measure.measure(settings, tmp_path, "test", after_curves=after_curves)
    assert oscillator.result() == "oscillator runs"
    assert seen == {"bands": ["-40", "125"], "curves": ["-40", "125"]}
    assert sorted(params["tdc"]) == sorted(params["replica"]) == ["-40", "125"]
    assert params["characterizer"] == {"offset_counts": -0.01, "offset_temperature": 25.0}
    assert params["line_mismatch"] == pytest.approx(0.001)
    assert params["cpu_s"]["total"] == sum(value for key, value in params["cpu_s"].items() if key != "total")


def test_measure_reports_the_failing_scan(monkeypatch, tmp_path):
    settings = stand_in_measurements(monkeypatch, tmp_path, failing="bands")
    with pytest.raises(measure.MeasurementError, match="band scan failed"):
        measure.measure(settings, tmp_path, "test")


# Band reading of both temperature ends on a synthetic ring
def test_band_set_reads_the_neighbourhood_of_every_target():
    from concurrent.futures import ThreadPoolExecutor
    import threading

    from model import bands, synthetic
    seen = {-40: [], 125: []}

    def fake_scan(settings, bench, points, workdir, name, period, periods, code_settle, settle_periods=1.5):
        seen[settings["temp"]].append((name, sorted({code for _, code in points})))
        return {(band, code): synthetic.frequency(band, code, settings["temp"]) for band, code in points}

    original = measure.scan
    measure.scan = fake_scan
    try:
        ends = {end: {"temp": end} for end in (-40, 125)}
        band_set = measure.BandSet(ends, dict.fromkeys(ends), dict.fromkeys(ends), threading.Barrier(2))
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {end: pool.submit(band_set.run, end) for end in ends}
            results = {end: job.result() for end, job in jobs.items()}
    finally:
        measure.scan = original
    assert seen == {end: [("prescan", [512]), ("bands", [512]), ("codes", [0, 1023])] for end in ends}
    rows = {end: results[end][0] for end in results}
    expected = bands.needed(rows)
    print("bands read at every code:", sorted(expected))
    for end, (table, measured) in results.items():
        assert set(measured) == expected
        for band in range(32):
            assert table[band][1] == pytest.approx(synthetic.frequency(band, 512, end), rel=1e-12)
        for band in measured:
            assert table[band] == pytest.approx([synthetic.frequency(band, code, end) for code in (0, 512, 1023)])
    assert 6 <= len(expected) < 20
