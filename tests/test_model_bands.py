"""Known answers of the band law and the choice of measured bands."""
import numpy as np
import pytest

from model import bands, synthetic
from model.parameters import BANDS, ParameterError, validate
from model.plant import Dco
from model.startup import Windows, find_band


def law_points(coefficients, chosen):
    return {band: float(bands.law_frequency(coefficients, band)[0]) for band in chosen}


# A ring whose period rises with the bank's capacitance, with bit weights a few percent off binary
TRUE_LAW = [0.5e-9, 0.0305e-9, 0.0618e-9, 0.1215e-9, 0.2460e-9, 0.4890e-9, 0.02e-9, -0.01e-9]


def test_law_recovers_its_coefficients():
    chosen = [0, 4, 8, 10, 11, 12, 14, 15, 16, 18, 19, 20, 21, 22, 24, 28, 31]
    coefficients = bands.fit_law(law_points(TRUE_LAW, chosen))
    print("coefficients:", np.round(np.array(coefficients) * 1e12, 3))
    assert coefficients == pytest.approx(TRUE_LAW, rel=1e-6, abs=1e-16)
    every = bands.law_frequency(coefficients, np.arange(BANDS))
    assert every == pytest.approx(bands.law_frequency(TRUE_LAW, np.arange(BANDS)), rel=1e-9)


def test_law_refuses_too_few_or_degenerate_points():
    with pytest.raises(bands.BandLawError):
        bands.fit_law(law_points(TRUE_LAW, [0, 8, 16, 24, 31]))
    with pytest.raises(bands.BandLawError):
        bands.fit_law(law_points(TRUE_LAW, [0, 4, 8, 12, 16, 20, 24, 28]))


def test_neighbourhood_stops_at_the_end_bands():
    assert bands.neighbourhood(0) == {0, 1} and bands.neighbourhood(31) == {30, 31}
    assert bands.neighbourhood(15) == {14, 15, 16}


def test_checks_are_guides_next_to_the_measured_bands():
    assert bands.check_bands({0, 10, 11, 12, 14, 15, 16, 18, 19, 20, 21, 22, 31}) == [8, 24]
    assert bands.check_bands({0, 19, 20, 21, 24, 25, 26, 27, 28, 29, 30, 31}) == [12, 16]
    with pytest.raises(bands.BandLawError):
        bands.check_bands(set(range(32)))


def test_table_keeps_every_reading_and_scales_the_rest():
    full = {band: [0.8e9 - 1e7 * band, 1e9 - 1e7 * band, 1.1e9 - 1e7 * band] for band in (0, 14, 15, 16, 31)}
    mid = [1.2e9 - 2e7 * band for band in range(32)]
    rows = bands.table(mid, full)
    assert rows[15] == full[15]
    assert [row[1] for band, row in enumerate(rows) if band not in full] == [
        value for band, value in enumerate(mid) if band not in full]
    ratio = np.interp(20, [0, 14, 15, 16, 31], [full[b][0] / full[b][1] for b in (0, 14, 15, 16, 31)])
    assert rows[20][0] == pytest.approx(mid[20] * ratio)


def test_needed_bands_follow_the_nearest_at_each_end():
    rows = {end: synthetic.parameters()["bands"][str(end)] for end in (-40, 125)}
    chosen = bands.needed(rows)
    for end, table in rows.items():
        for target in bands.TARGETS:
            assert bands.neighbourhood(bands.nearest([row[1] for row in table], target)) <= chosen
    assert {0, 31} <= chosen
    assert set(bands.serving(rows)) <= chosen


def measured_parameters(measured):
    params = synthetic.parameters()
    params["measured_bands"] = sorted(measured)
    return params


def test_search_refuses_a_band_next_to_an_unread_band():
    dco = Dco(measured_parameters(set(range(32))), -40)
    start, _ = find_band(dco, 16, Windows())
    near = {start.band - 1, start.band, start.band + 1}
    assert find_band(Dco(measured_parameters({0, 31} | near), -40), 16, Windows())[0].band == start.band
    with pytest.raises(RuntimeError, match="not read at every code"):
        find_band(Dco(measured_parameters({0, 31} | near - {start.band + 1}), -40), 16, Windows())


def test_parameters_refuse_garbled_measured_bands():
    validate(measured_parameters({0, 14, 15, 16, 31}))
    for garbled in ([0, 14, 15, 16], [0, 15, 32, 31], "0 15 31", [0, 15.0, 31], [True, 31]):
        params = synthetic.parameters()
        params["measured_bands"] = garbled
        with pytest.raises(ParameterError):
            validate(params)


def test_band_scan_fits_the_law_away_from_its_checks():
    from model import band_scan
    full = law_points(TRUE_LAW, range(BANDS))
    measured = [0, 10, 11, 12, 14, 15, 16, 18, 19, 20, 21, 22, 31]
    errors, fitted, checks = band_scan.law_check(full, measured)
    assert checks == [8, 24] and not set(checks) & set(fitted)
    assert set(fitted) == set(measured) | {4, 12, 16, 20, 28}
    assert max(abs(value) for value in errors.values()) < 1e-9
    full[8] *= 1.002
    errors, _, _ = band_scan.law_check(full, measured)
    assert errors[8] == pytest.approx(1 / 1.002 - 1, rel=1e-6)
