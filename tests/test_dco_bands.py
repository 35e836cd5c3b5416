"""Known answers for the DCO band figures."""
from pathlib import Path

import pytest

from hunker_tick.dco_bands import BandTableError, figures, read_bands

CASES = Path(__file__).parent / "cases"


def uniform():
    return {band: (1850.0 - 40 * band, 2150.0 - 40 * band) for band in range(32)}


def test_uniform_table_from_file():
    print("reading the uniform table")
    values = figures(read_bands(CASES / "dco_bands_uniform.txt"))
    assert values["f_low_mhz"] == pytest.approx(610.0)
    assert values["f_high_mhz"] == pytest.approx(2150.0)
    assert values["span"] == pytest.approx(2150.0 / 610.0)
    assert values["overlap_min_pct"] == pytest.approx(100.0 * 260 / 300)
    assert values["band_step_max_pct"] == pytest.approx(100.0 * 40 / 300)
    # band 19 (centre 1240 MHz) is the fastest band that serves
    assert values["fine_range_min_pct"] == pytest.approx(100.0 * 300 / 1240)


@pytest.mark.parametrize("first_shifted", [20, 30])
def test_least_overlap_found_at_either_end(first_shifted):
    print(f"shifting bands {first_shifted} to 31 down by 60 MHz")
    bands = uniform()
    for band in range(first_shifted, 32):
        low, high = bands[band]
        bands[band] = (low - 60, high - 60)
    values = figures(bands)
    # the shifted pair is 100 MHz apart and shares 200 MHz of 300
    assert values["overlap_min_pct"] == pytest.approx(100.0 * 200 / 300)
    assert values["band_step_max_pct"] == pytest.approx(100.0 * 100 / 300)


@pytest.mark.parametrize("edges", [(800.0, 1250.0), (750.0, 1200.0)])
def test_overlap_is_a_share_of_the_narrower_band(edges):
    print(f"widening band 27 to {edges[0]:g} .. {edges[1]:g} MHz among bands 300 MHz wide, 200 MHz apart")
    bands = {band: (6250.0 - 200 * band, 6550.0 - 200 * band) for band in range(32)}
    bands[27] = edges
    values = figures(bands)
    # one neighbour shares 150 MHz, the other 200 MHz, of its own 300 MHz
    assert values["overlap_min_pct"] == pytest.approx(50.0)


def test_gap_reads_negative():
    print("building bands 15 MHz wide and 20 MHz apart")
    bands = {band: (1300.0 - 20 * band, 1315.0 - 20 * band) for band in range(32)}
    values = figures(bands)
    assert values["overlap_min_pct"] == pytest.approx(-100.0 * 5 / 15)


def test_band_order_does_not_matter():
    print("reversing the band numbering")
    bands = uniform()
    reversed_bands = {31 - band: edges for band, edges in bands.items()}
    assert figures(reversed_bands) == pytest.approx(figures(bands))


def test_garbled_table_fails():
    print("reading the garbled table")
    with pytest.raises(BandTableError):
        read_bands(CASES / "dco_bands_garbled.txt")


def test_missing_table_fails(tmp_path):
    print("reading a table that is not there")
    with pytest.raises(BandTableError):
        read_bands(tmp_path / "dco_bands.txt")


def test_missing_band_fails():
    print("dropping band 5")
    bands = uniform()
    del bands[5]
    with pytest.raises(BandTableError):
        figures(bands)


def test_band_that_did_not_tune_fails():
    print("giving band 3 no fine range")
    bands = uniform()
    bands[3] = (1730.0, 0.0)
    with pytest.raises(BandTableError):
        figures(bands)


def test_short_line_fails(tmp_path):
    print("reading a line with two fields")
    path = tmp_path / "dco_bands.txt"
    path.write_text("0 1850\n")
    with pytest.raises(BandTableError):
        read_bands(path)
