"""Known answers of the bandwidth fit and the phase margin."""
import numpy as np
import pytest
from scipy.optimize import brentq

from model import bandwidth, figures, synthetic
from model.filter import NORM_TYP
from model.loop import Normalisation, loop_gain
from model.parameters import TEMPERATURES
from model.plant import Dco, REFERENCE
from model.startup import SEARCH_RATIO

GRID = np.linspace(10e3, 10e6, 161)


def first_order(frequencies, pole=0.8):
    z = np.exp(2j * np.pi * np.asarray(frequencies) / REFERENCE)
    return (1 - pole) / (1 - pole / z)


def pll(frequencies, alpha=1.0):
    return bandwidth.closed_loop(bandwidth.open_loop(alpha, 0.135, 0.008), frequencies)


def exact_pll_bandwidth(alpha):
    return brentq(lambda f: abs(pll([f], alpha)[0]) - 2**-0.5, 2.5e6 * alpha**0.5 * 0.6, 12e6)


def test_first_order_known_answer():
    # |H| = 1/sqrt(2) where cos(w) = (1 + a^2 - 2 (1 - a)^2) / (2 a), 2.228 MHz for a = 0.8
    expected = np.arccos((1 + 0.64 - 2 * 0.04) / 1.6) / (2 * np.pi) * REFERENCE
    fitted = bandwidth.fit_bandwidth(GRID, first_order(GRID))
    print(f"first order: fitted {fitted / 1e6:.4f} MHz, expected {expected / 1e6:.4f} MHz")
    assert fitted == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("alpha", [0.775, 1.0, 1.34])
def test_pll_known_answer(alpha):
    expected = exact_pll_bandwidth(alpha)
    fitted = bandwidth.fit_bandwidth(GRID, pll(GRID, alpha))
    print(f"loop gain {alpha}: fitted {fitted / 1e6:.4f} MHz, exact {expected / 1e6:.4f} MHz")
    assert fitted == pytest.approx(expected, rel=0.02)


def test_plan_bandwidths():
    # 2.02, 2.68 and 3.93 MHz at 0.775, 1 and 1.34 in the loop budget, within the grid's reach
    fitted = [bandwidth.fit_bandwidth(GRID, pll(GRID, alpha)) / 1e6 for alpha in (0.775, 1.0, 1.34)]
    assert fitted == pytest.approx([2.02, 2.68, 3.93], rel=0.05)


def test_doubled_loop_gain_moves_the_bandwidth():
    single = bandwidth.fit_bandwidth(GRID, pll(GRID, 1.0))
    double = bandwidth.fit_bandwidth(GRID, pll(GRID, 2.0))
    assert double > 1.5 * single


def test_doubled_response_fails():
    with pytest.raises(bandwidth.ResponseError):
        bandwidth.fit_bandwidth(GRID, 2 * pll(GRID))


def test_swapped_sign_fails():
    with pytest.raises(bandwidth.ResponseError):
        bandwidth.fit_bandwidth(GRID, -pll(GRID))


@pytest.mark.parametrize("frequencies, response", [
    (None, None),
    (GRID, None),
    ([], []),
    (GRID[:5], pll(GRID[:5])),
    (GRID, pll(GRID)[:-1]),
    (GRID[::-1], pll(GRID)),
    (GRID, np.where(GRID > 3e6, np.nan, pll(GRID))),
    (GRID, ["x"] * GRID.size),
    (GRID[:40], pll(GRID[:40])),
])
def test_missing_or_garbled_response_fails(frequencies, response):
    with pytest.raises(bandwidth.ResponseError):
        bandwidth.fit_bandwidth(frequencies, response)


def test_phase_margin_of_an_integrator_with_delay():
    # L = a / (z - 1) crosses unit gain where 2 sin(w / 2) = a, with phase -(90 + w / 2) degrees
    a = 0.5
    crossing = 2 * np.arcsin(a / 2)
    margin, frequency = bandwidth.phase_margin(lambda z: a / (z - 1))
    assert margin == pytest.approx(90 - np.degrees(crossing) / 2, abs=0.05)
    assert frequency == pytest.approx(crossing / (2 * np.pi) * REFERENCE, rel=1e-3)


def test_phase_margin_of_the_loop_over_its_gain_range():
    margins = [bandwidth.phase_margin(bandwidth.open_loop(alpha, 0.135, 0.008))[0] for alpha in (0.55, 1.0, 1.8)]
    print("margins at 0.55, 1 and 1.8:", margins)
    assert margins == pytest.approx([47.2, 51.8, 48.1], abs=0.3)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(bandwidth.ResponseError):
        bandwidth.phase_margin(lambda z: 0.01 + 0 * z)


def test_model_response_matches_the_linear_loop():
    params = synthetic.parameters()
    dco = Dco(params, -40)
    band = 13
    code = dco.code_for(band, 1e9)
    normalisation = Normalisation(2360, 12348)
    alpha = loop_gain(params, -40, band, code, normalisation, dco=dco)
    fitted = bandwidth.fit_bandwidth(*figures.modulation_response(params, -40, band, code, normalisation, dco))
    expected = exact_pll_bandwidth(alpha)
    print(f"model loop: loop gain {alpha:.3f}, fitted {fitted / 1e6:.3f} MHz, linear {expected / 1e6:.3f} MHz")
    assert fitted == pytest.approx(expected, rel=0.03)


@pytest.fixture(scope="module")
def sweep():
    """Provisional sweep and fallback margin at N = 14 over the start phases, on round numbers."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(figures, "RATIOS", (14,))
        corner = figures.Corner(synthetic.parameters())
        rows = figures.tracking_bandwidth(corner, provisional=True)
        margin = figures.fallback_margin(corner)
    return corner, rows, margin


def test_start_phases_cover_the_search_divider(sweep):
    corner, _, _ = sweep
    assert len(corner.phases) >= 8
    assert corner.phases[0] == 0.0
    assert np.diff(corner.phases) == pytest.approx([SEARCH_RATIO / len(corner.phases)] * (len(corner.phases) - 1))
    assert figures.Corner(synthetic.parameters()).phases == corner.phases


@pytest.mark.parametrize("read_end", TEMPERATURES)
def test_start_phase_moves_the_inverse_gain_at_14(sweep, read_end):
    # The weighted count spreads the reading by 0.2% to 0.35% at one comparison count here. A comparison count one
    # higher moves the predicted code by 13 codes along the bowed curve, so the whole spread reaches about 1%. The
    # plain counts that the model took before spread it by 1% to 6.5%, which these limits replaced.
    corner, _, _ = sweep
    starts = [corner.start(14, read_end, phase) for phase in corner.phases]
    gains = [start.gain_inverse for start in starts]
    print(f"read at {read_end} C: inverse gain {min(gains) / 64:.2f} to {max(gains) / 64:.2f} codes")
    assert len(set(gains)) >= 2
    assert 1.002 < max(gains) / min(gains) < 1.02
    for low_code in {start.counts["low"][0] for start in starts}:
        same = [start.gain_inverse for start in starts if start.counts["low"][0] == low_code]
        assert max(same) / min(same) < 1.005


def test_every_pair_of_ends_has_its_extreme_phases(sweep):
    _, rows, _ = sweep
    pairs = [(row["read_end"], row["end"], row["extreme"]) for row in rows]
    assert sorted(pairs) == sorted((read, end, extreme) for read in TEMPERATURES for end in TEMPERATURES
                                   for extreme in ("least", "greatest"))


def test_rows_take_the_extreme_loop_gains_over_phases(sweep):
    corner, rows, _ = sweep
    for row in rows:
        cases = figures.phase_sweep(corner, 14, row["read_end"], row["end"], NORM_TYP)
        gains = [case["alpha"] for case in cases]
        wanted = min(gains) if row["extreme"] == "least" else max(gains)
        assert row["alpha"] == pytest.approx(wanted, rel=1e-9)


def test_fitted_row_is_the_least_over_phases(sweep):
    # Fit every distinct start of one pair of ends, to check that ranking by the linear loop picks the fitted extremes.
    # With the weighted count neighbouring starts differ by about 0.05% in loop gain, less than the fit's own scatter
    # of up to 0.3% about the linear loop, so the rows match the fitted extremes to within 0.5% and not exactly.
    corner, rows, _ = sweep
    read_end, end = 125, 125
    cases = figures.phase_sweep(corner, 14, read_end, end, NORM_TYP)
    fitted = [corner.fitted_bandwidth(end, case["band"], case["code"], case["normalisation"]) for case in cases]
    pair = [row for row in rows if (row["read_end"], row["end"]) == (read_end, end)]
    least = next(row for row in pair if row["extreme"] == "least")["bandwidth_hz"]
    greatest = next(row for row in pair if row["extreme"] == "greatest")["bandwidth_hz"]
    print(f"fitted over phases {min(fitted) / 1e6:.4f} to {max(fitted) / 1e6:.4f} MHz, "
          f"rows {least / 1e6:.4f} and {greatest / 1e6:.4f} MHz")
    assert len(set(fitted)) >= 2
    assert least == pytest.approx(min(fitted), rel=0.005)
    assert greatest == pytest.approx(max(fitted), rel=0.005)
    assert least <= fitted[corner.phases.index(0.0)] * 1.005


def test_fallback_margin_is_the_least_over_phases(sweep):
    corner, _, margin = sweep
    margins = []
    for read_end in TEMPERATURES:
        for end in TEMPERATURES:
            for case in figures.phase_sweep(corner, 14, read_end, end, NORM_TYP):
                margins.append(bandwidth.phase_margin(bandwidth.open_loop(case["alpha"], 0.135, 0.008))[0])
    print(f"fallback margins {min(margins):.2f} to {max(margins):.2f} deg")
    assert margin == pytest.approx(min(margins), abs=0.05)
    assert max(margins) > margin + 0.01
