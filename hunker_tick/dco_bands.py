"""DCO band table: edges, overlap, fine range and band step."""
from pathlib import Path

SERVED_LOW_MHZ = 875.0
SERVED_HIGH_MHZ = 1125.0


class BandTableError(ValueError):
    pass


def read_bands(path):
    """Read 'band low_mhz high_mhz' lines; '*' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise BandTableError(f"no band table at {path}")
    bands = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BandTableError(f"{path}:{number}: expected band, low and high, got {line!r}")
        try:
            band = int(float(fields[0]))
            low, high = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise BandTableError(f"{path}:{number}: {error}") from None
        if band in bands:
            raise BandTableError(f"{path}:{number}: band {band} twice")
        bands[band] = (low, high)
    return bands


def check(bands, count=32):
    missing = [band for band in range(count) if band not in bands]
    if missing:
        raise BandTableError(f"bands missing from the table: {missing}")
    for band, (low, high) in sorted(bands.items()):
        if not (low > 0 and high > low):
            raise BandTableError(f"band {band} did not tune up: low {low} MHz, high {high} MHz")


def fine_range_pct(low, high):
    """Fine range as a share of the band's centre frequency."""
    return 200.0 * (high - low) / (high + low)


def figures(bands, count=32):
    """Figures of a complete band table, keyed as the bench prints them."""
    check(bands, count)
    lows = [bands[band][0] for band in range(count)]
    highs = [bands[band][1] for band in range(count)]

    # Serving bands, ordered by frequency
    served = [band for band in range(count) if highs[band] >= SERVED_LOW_MHZ and lows[band] <= SERVED_HIGH_MHZ]
    served.sort(key=lambda band: lows[band] + highs[band])
    if len(served) < 2:
        raise BandTableError(f"fewer than two bands serve {SERVED_LOW_MHZ:g} to {SERVED_HIGH_MHZ:g} MHz: {served}")

    # Overlap of neighbours that serve
    overlaps = []
    for lower, upper in zip(served, served[1:]):
        shared = min(highs[lower], highs[upper]) - max(lows[lower], lows[upper])
        narrower = min(highs[lower] - lows[lower], highs[upper] - lows[upper])
        overlaps.append(100.0 * shared / narrower)

    # Band step against the fine range, over every neighbouring pair
    steps = []
    for band in range(count - 1):
        centre_step = abs((lows[band] + highs[band]) - (lows[band + 1] + highs[band + 1])) / 2
        narrower = min(highs[band] - lows[band], highs[band + 1] - lows[band + 1])
        steps.append(100.0 * centre_step / narrower)

    return {
        "f_low_mhz": min(lows),
        "f_high_mhz": max(highs),
        "overlap_min_pct": min(overlaps),
        "span": max(highs) / min(lows),
        "fine_range_min_pct": min(fine_range_pct(lows[band], highs[band]) for band in served),
        "band_step_max_pct": max(steps),
    }
