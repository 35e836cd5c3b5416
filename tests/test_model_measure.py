"""Known answers of the model bench's measurement helpers."""
import numpy as np
import pytest

from model import measure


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


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_band_in_both_orders(order):
    table = [[0, f, 0] for f in (1.30e9, 1.10e9, 1.03e9, 0.98e9, 0.80e9)][::order]
    assert measure.nearest_band(table, 1.0e9) == (3 if order == 1 else 1)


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
