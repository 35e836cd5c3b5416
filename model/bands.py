"""Bands that the model reads at every code, and a band law for the band scan."""
import numpy as np

from model.parameters import BANDS

TARGETS = (875e6, 1000e6, 1125e6)
MID_CODE = 512

# Bands that a band law would be fitted to away from the targets: every far probe of the search's first three bits
GUIDE_BANDS = (4, 8, 12, 16, 20, 24, 28)
END_BANDS = (0, BANDS - 1)
CHECK_POINTS = 2


class BandLawError(RuntimeError):
    pass


def law_columns(bands):
    """Design matrix of the law: a constant, the five band bits and the band's square and cube."""
    bands = np.atleast_1d(np.asarray(bands))
    whole = bands.astype(int)
    columns = [np.ones(bands.size)] + [((whole >> bit) & 1).astype(float) for bit in range(5)]
    scaled = whole / (BANDS - 1)
    return np.column_stack(columns + [scaled**2, scaled**3])


def fit_law(points):
    """Coefficients of the law from measured mid-code frequencies {band: Hz}."""
    bands = sorted(points)
    matrix = law_columns(bands)
    if len(bands) < matrix.shape[1] + 2:
        raise BandLawError(f"{len(bands)} measured bands are too few to fit the band law")
    periods = np.array([1 / points[band] for band in bands])
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, periods, rcond=None)
    if rank < matrix.shape[1]:
        raise BandLawError(f"bands {bands} do not determine every coefficient of the band law")
    return [float(value) for value in coefficients]


def law_frequency(coefficients, bands):
    """Mid-code frequency of the law at a band or an array of bands."""
    return 1 / (law_columns(bands) @ np.asarray(coefficients, dtype=float))


def nearest(mid, target):
    """The band whose mid-code frequency in a row of every band lies nearest a target."""
    return int(np.argmin(np.abs(np.asarray(mid) - target)))


def neighbourhood(band):
    return {other for other in (band - 1, band, band + 1) if 0 <= other < BANDS}


def check_bands(measured, guides=GUIDE_BANDS, count=CHECK_POINTS):
    """Guide bands outside the measured set and nearest to the bands near the targets, which check the law."""
    spare = [band for band in guides if band not in measured]
    if len(spare) < count:
        raise BandLawError(f"only {len(spare)} guide bands lie outside bands {sorted(measured)}")
    near = set(measured) - set(END_BANDS) or set(measured)
    distance = lambda band: min(abs(band - other) for other in near)  # noqa: E731
    return sorted(sorted(spare, key=lambda band: (distance(band), band))[:count])


def table(mid, full):
    """Rows of every band at codes 0, 512 and 1023.

    mid holds every band at mid-code and full the bands read at every code. Codes 0 and 1023 of the
    other bands take the ratio to mid-code of the bands read at every code, interpolated in the band.
    The model never runs on them: the band search probes at mid-code alone, and it refuses to end on
    a band that was not read at every code or whose neighbours were not.
    """
    read = sorted(full)
    ratios = {k: np.interp(np.arange(BANDS), read, [full[band][k] / full[band][1] for band in read])
              for k in (0, 2)}
    rows = []
    for band in range(BANDS):
        if band in full:
            rows.append([float(value) for value in full[band]])
        else:
            rows.append([float(mid[band] * ratios[0][band]), float(mid[band]), float(mid[band] * ratios[2][band])])
    return rows


def needed(rows_by_end, targets=TARGETS):
    """Bands to read at every code: the nearest to each target at each end and its neighbours."""
    result = set(END_BANDS)
    for rows in rows_by_end.values():
        mid = [row[1] for row in rows]
        for target in targets:
            result |= neighbourhood(nearest(mid, target))
    return result


def serving(rows_by_end, targets=TARGETS):
    """Bands nearest each target at either end, which get full curves."""
    return sorted({nearest([row[1] for row in rows], target) for rows in rows_by_end.values() for target in targets})

