"""Known answers for the lock judgement."""
import numpy as np
import pytest

from hunker_tick import lock

PERIOD = 16e-9


def square(frequency, duty, stop, delay=0.0, edge=50e-12, points=200):
    """A trapezoidal clock sampled finely enough for interpolation."""
    times = np.linspace(0.0, stop, int(stop * frequency * points) + 1)
    phase = ((times - delay) * frequency) % 1.0
    high = duty / frequency
    t = phase / frequency
    rise = np.clip(t / edge, 0.0, 1.0)
    fall = np.clip((high - t) / edge + 1.0, 0.0, 1.0)
    return times, 1.8 * np.minimum(rise, fall)


def test_crossings_find_rising_and_falling_edges():
    print("interpolating edges of a 1 GHz clock")
    times, values = square(1e9, 0.5, 10e-9, delay=0.2e-9)
    rises = lock.crossings(times, values, 0.9)
    falls = lock.crossings(times, values, 0.9, rising=False)
    assert rises[:3] == pytest.approx([0.225e-9, 1.225e-9, 2.225e-9], abs=1e-13)
    assert falls[:2] == pytest.approx([0.725e-9, 1.725e-9], abs=1e-13)


def test_phase_error_sign_and_skew():
    print("an early divided edge gives a positive error")
    reference = np.arange(1, 6) * PERIOD
    divided = reference - 300e-12
    errors, counts = lock.phase_errors(reference, divided, PERIOD)
    assert np.all(counts == 1)
    assert errors == pytest.approx(np.full(5, 300e-12), abs=1e-15)
    errors, _ = lock.phase_errors(reference, reference + 120e-12, PERIOD, skew=-20e-12)
    assert errors == pytest.approx(np.full(5, -100e-12), abs=1e-15)


def test_missing_and_extra_edges_are_counted():
    print("a slip leaves a window with no edge and one with two")
    reference = np.arange(1, 6) * PERIOD
    divided = np.array([1, 2, 2.3, 4, 5]) * PERIOD
    errors, counts = lock.phase_errors(reference, divided, PERIOD)
    assert list(counts) == [1, 2, 0, 1, 1]
    assert np.isnan(errors[1]) and np.isnan(errors[2])


def test_locked_cycles_count_the_tail():
    print("counting cycles in lock at the end")
    errors = np.array([400, 200, 30, -50, 90, 10, -20, 0]) * 1e-12
    counts = np.ones(8, dtype=int)
    assert lock.locked_cycles(errors, counts, 80e-12) == 3
    assert lock.settle_cycle(errors, counts, 80e-12) == 5
    assert lock.settle_cycle(errors, counts, 80e-12, start=2) == 3
    counts[-2] = 2
    assert lock.locked_cycles(errors, counts, 80e-12) == 1
    assert lock.locked_cycles(errors[::-1], counts[::-1], 80e-12) == 0
    assert lock.settle_cycle(errors[::-1], counts[::-1], 80e-12) is None


def test_duty_cycle_of_a_known_clock():
    print("duty of a 40% clock, then a 60% one")
    times, values = square(1e9, 0.4, 20e-9)
    assert lock.duty_cycle(times, values, 0.9, 2e-9, 18e-9) == pytest.approx(0.4, abs=1e-4)
    times, values = square(1e9, 0.6, 20e-9)
    assert lock.duty_cycle(times, values, 0.9, 2e-9, 18e-9) == pytest.approx(0.6, abs=1e-4)


def test_average_power_of_a_known_current():
    print("power of a 2 mA draw with a 1 mA step")
    times = np.linspace(0, 10e-9, 1001)
    current = np.where(times < 5e-9, -2e-3, -4e-3)
    assert lock.average_power(times, current, 1.8, 0.0, 10e-9) == pytest.approx(1.8 * 3e-3, rel=1e-3)
    assert lock.average_power(times, current, 1.8, 6e-9, 10e-9) == pytest.approx(1.8 * 4e-3, rel=1e-6)


def test_garbled_inputs_fail():
    print("garbled records must raise")
    with pytest.raises(lock.MeasurementError):
        lock.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(lock.MeasurementError):
        lock.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(lock.MeasurementError):
        lock.phase_errors([], [1.0], PERIOD)
    with pytest.raises(lock.MeasurementError):
        lock.average_power([0.0, 1.0], [1.0, 1.0], 1.8, 0.5, 2.0)
    with pytest.raises(lock.MeasurementError):
        lock.duty_cycle([0.0, 1e-9], [0.0, 1.8], 0.9, 0.0, 1e-9)


def test_cycle_record_round_trip_and_garbled(tmp_path):
    print("writing and reading a per-cycle record")
    path = tmp_path / "cycles.csv"
    lock.write_cycles(path, [1e-9, 17e-9], [300e-12, np.nan], [1, 0], [524, 523], 39.25e-12)
    record = lock.read_cycles(path)
    assert record["step"] == pytest.approx(39.25e-12)
    assert list(record["fine_code"]) == [524, 523]
    assert record["phase_error_ps"][0] == pytest.approx(300.0)
    assert np.isnan(record["phase_error_ps"][1])
    path.write_text("cycle,time_us\n0,1\n")
    with pytest.raises(lock.MeasurementError):
        lock.read_cycles(path)
    path.write_text("# tdc_step_ps 40\ncycle,time_us,phase_error_ps,divided_edges,fine_code\n0,x,1,1,\n")
    with pytest.raises(lock.MeasurementError):
        lock.read_cycles(path)


def test_codes_at_instants():
    print("code in force at given instants")
    times = [0.0, 1.0, 2.0, 3.0]
    code = [5, 6, 7, 8]
    assert list(lock.codes_at(times, code, [0.5, 2.0, 9.0])) == [5, 7, 8]
