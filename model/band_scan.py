"""Every band at mid-code against the band law, at one corner."""
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

# Set one thread before numpy loads, since the band scan runs beside other benches
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from hunker_tick import ngspice  # noqa: E402
from hunker_tick.ngspice import log  # noqa: E402
from model import bands, measure  # noqa: E402
from model.parameters import BANDS, TEMPERATURES  # noqa: E402


def full_scan(settings, bench, folder, prescan):
    """Every band at mid-code with the windows of the law's check points."""
    points = [(band, measure.MID_CODE) for band in measure.GRAY_ORDER]
    values = measure.scan(settings, bench, points, folder, "full_scan", measure.period_model(prescan),
                          measure.CHECK_PERIODS, measure.BAND_CODE_SETTLE, measure.LAW_SETTLE_PERIODS)
    return {band: values[(band, measure.MID_CODE)] for band in range(BANDS)}


def law_errors(law, full):
    """Error of the law against the full scan at every band, as a fraction of f."""
    found = bands.law_frequency(law["coefficients"], np.arange(BANDS))
    return {band: float(found[band] / full[band] - 1) for band in range(BANDS)}


def main():
    settings = ngspice.corner()
    workdir = settings["dir"] / "band_scan"
    ends = {end: measure.at_temperature(settings, end, workdir / f"t{end}") for end in TEMPERATURES}
    folders = {end: workdir / f"t{end}" for end in TEMPERATURES}
    fixture = measure.loop_bench()
    benches = {end: fixture.Bench(ends[end], folders[end]) for end in TEMPERATURES}
    meeting = threading.Barrier(len(TEMPERATURES))
    band_set = measure.BandSet(ends, benches, folders, meeting)
    failed = {}

    def end_run(end):
        # Run the model bench's band reading, then scan every band
        try:
            band_set.run(end)
        except measure.MeasurementError as error:
            if end not in band_set.laws:
                meeting.abort()
                raise
            failed[end] = str(error)
            log(f"  {end:g} C: {error}")
        except BaseException:
            meeting.abort()
            raise
        return full_scan(ends[end], benches[end], folders[end], band_set.prescans[end])

    log(f"band scan at {settings['name']}: the model bench's band reading, then every band at mid-code")
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        scans = {end: pool.submit(end_run, end) for end in TEMPERATURES}
        full = {end: scans[end].result() for end in TEMPERATURES}

    # Compare the law with every band
    filled, every, repeat = [], [], []
    for end in TEMPERATURES:
        law = band_set.laws[end]
        errors = law_errors(law, full[end])
        for band in range(BANDS):
            source = "fitted" if band in law["fitted"] else "check" if band in band_set.mid[end] else "law"
            reread = band_set.mid[end].get(band)
            log(f"  {end:g} C, band {band:2d}: {full[end][band] / 1e6:8.2f} MHz, law {errors[band] * 100:+.3f}% "
                f"({source})" + (f", model bench's reading {(reread / full[end][band] - 1) * 100:+.3f}%" if reread else ""))
            every.append(abs(errors[band]))
            if source == "law":
                filled.append(abs(errors[band]))
            if reread:
                repeat.append(abs(reread / full[end][band] - 1))
        print(f"band_law_error_max_{'cold' if end < 0 else 'hot'}_pct = "
              f"{max(abs(errors[b]) for b in range(BANDS) if b not in band_set.mid[end]) * 100:.6g}")
    print(f"band_law_error_max_pct = {max(filled) * 100:.6g}")
    print(f"band_law_error_max_all_pct = {max(every) * 100:.6g}")
    print(f"band_reading_repeat_max_pct = {max(repeat) * 100:.6g}")
    print(f"band_law_check_failed = {len(failed)}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the scan with a non-zero status
        log(f"band scan failed: {type(error).__name__}: {error}")
        sys.exit(1)
