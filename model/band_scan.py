"""Every band at mid-code with long windows, against a band law and the model bench's readings."""
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

# Set one thread before numpy loads, since the band scan runs beside other benches
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from hunker_tick import ngspice  # noqa: E402
from hunker_tick.ngspice import cpu_seconds, log  # noqa: E402
from model import bands, measure  # noqa: E402
from model.parameters import BANDS, TEMPERATURES  # noqa: E402


# Long windows of the full scan: eight periods after three scatter by 0.05% rms at tt, twelve by 0.035%
SETTLE_PERIODS = 3
PERIODS = 12


def full_scan(settings, bench, folder, mid):
    """Every band at mid-code with long windows, sized from the bench's own reading."""
    points = [(band, bands.MID_CODE) for band in measure.GRAY_ORDER]
    values = measure.scan(settings, bench, points, folder, "full_scan", lambda band, code: 1 / mid[band], PERIODS,
                          measure.BAND_CODE_SETTLE, SETTLE_PERIODS)
    return {band: values[(band, bands.MID_CODE)] for band in range(BANDS)}


def law_check(full, measured):
    """The band law as a bench would fit it, from the long readings, and its error at every band."""
    checks = bands.check_bands(measured)
    fitted = (set(measured) | set(bands.GUIDE_BANDS)) - set(checks)
    coefficients = bands.fit_law({band: full[band] for band in fitted})
    found = bands.law_frequency(coefficients, np.arange(BANDS))
    errors = {band: float(found[band] / full[band] - 1) for band in range(BANDS)}
    return errors, sorted(fitted), checks


def main():
    settings = ngspice.corner()
    workdir = settings["dir"] / "band_scan"
    ends = {end: measure.at_temperature(settings, end, workdir / f"t{end}") for end in TEMPERATURES}
    folders = {end: workdir / f"t{end}" for end in TEMPERATURES}
    fixture = measure.loop_bench()
    benches = {end: fixture.Bench(ends[end], folders[end]) for end in TEMPERATURES}
    meeting = threading.Barrier(len(TEMPERATURES))
    band_set = measure.BandSet(ends, benches, folders, meeting)

    def end_run(end):
        # Read the bands as the model bench does, then every band with long windows
        try:
            _, measured = band_set.run(end)
        except BaseException:
            meeting.abort()
            raise
        return measured, full_scan(ends[end], benches[end], folders[end], band_set.mid[end])

    log(f"band scan at {settings['name']}: the model bench's band reading, then every band at mid-code")
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        scans = {end: pool.submit(end_run, end) for end in TEMPERATURES}
        results = {end: scans[end].result() for end in TEMPERATURES}

    # Compare the law and the bench's short readings with the long ones
    filled, checked, repeat = [], [], []
    for end in TEMPERATURES:
        measured, full = results[end]
        errors, fitted, checks = law_check(full, measured)
        for band in range(BANDS):
            source = "fitted" if band in fitted else "check" if band in checks else "law"
            short = band_set.mid[end][band] / full[band] - 1
            log(f"  {end:g} C, band {band:2d}: {full[band] / 1e6:8.2f} MHz, short reading {short * 100:+.3f}%, "
                f"law {errors[band] * 100:+.3f}% ({source})")
            repeat.append(abs(short))
            if source == "law":
                filled.append(abs(errors[band]))
            if source == "check":
                checked.append(abs(errors[band]))
    print(f"band_law_error_max_pct = {max(filled) * 100:.6g}")
    print(f"band_law_check_max_pct = {max(checked) * 100:.6g}")
    print(f"band_short_reading_max_pct = {max(repeat) * 100:.6g}")
    print(f"cpu_s = {cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the scan with a non-zero status
        log(f"band scan failed: {type(error).__name__}: {error}")
        sys.exit(1)
