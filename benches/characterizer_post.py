"""Characterizer bench figures."""
import os
import re
import sys
from pathlib import Path

# Set one thread before numpy loads: OpenBLAS starts a thread a core in every bench, and the benches run side by side
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunker_tick import dsm  # noqa: E402

READINGS = ("tap 0", "tap 32", "one omission in 8", "one omission in 2")


def log(message):
    print(message, file=sys.stderr, flush=True)


def analysis_time(run_log):
    if not run_log.is_file():
        raise dsm.RecordError(f"no ngspice log at {run_log}")
    matches = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", run_log.read_text(errors="replace"))
    if not matches:
        raise dsm.RecordError(f"no analysis time in {run_log}")
    return float(matches[-1])


def figures(folder):
    """Figures of one run folder, in print order."""
    # count the readings
    records = dsm.load_frames(folder / "characterizer_frames.txt")
    if len(records) != len(READINGS):
        raise dsm.RecordError(f"expected {len(READINGS)} readings, found {len(records)}")
    step = dsm.unit_step(records)
    readings = [dsm.extract(record, step) for record in records]
    for name, reading in zip(READINGS, readings):
        log(f"{name}: {reading.ones} ones in {reading.frames} frames, residue {reading.residue:+.3f}, "
            f"{reading.omitted} omitted, value {reading.value:.5f}{', clipped' if reading.clipped else ''}")
    reference_period = float(np.median(np.diff(records[0]["clock"]))) / 4

    # calibrate and read the line
    tap0, tap32, low, high = readings
    calibration = dsm.calibrate(low, high)
    reading_ps = dsm.line_fraction(tap0, tap32, calibration) * reference_period * 1e12
    log(f"calibration: slope {calibration.slope:.5f}, intercept {calibration.intercept:.5f}, "
        f"fixed delay {calibration.fixed_delay * reference_period * 1e12:.1f} ps")

    # measure the line directly
    direct = dsm.load_table(folder / "characterizer_direct.txt", ("delay",))["delay"]
    frames = tap0.frames
    if len(direct) != 2 * frames or np.any(direct <= 0) or np.any(direct >= reference_period):
        raise dsm.RecordError("a direct delay measurement is missing or out of range")
    direct_ps = float(np.mean(direct[frames:]) - np.mean(direct[:frames])) * 1e12
    if direct_ps <= 0:
        raise dsm.RecordError(f"tap 32 is not slower than tap 0 ({direct_ps:.1f} ps)")
    log(f"direct: tap 0 {np.mean(direct[:frames]) * 1e12:.1f} ps, tap 32 {np.mean(direct[frames:]) * 1e12:.1f} ps")

    # read the supply and the excursion
    summary = dsm.load_table(folder / "characterizer_readings.txt", ("excursion", "current"))
    if len(summary["excursion"]) != len(READINGS) or np.any(summary["excursion"] < 0):
        raise dsm.RecordError("the excursion of a reading is missing")
    if np.any(summary["current"] <= 0):
        raise dsm.RecordError("the supply current of a reading is missing")

    return {
        "reading_error_pct": abs(reading_ps - direct_ps) / direct_ps * 100,
        "reading_ps": reading_ps,
        "direct_ps": direct_ps,
        "cal_gain": dsm.calibration_gain(tap0, calibration),
        "cal_offset": calibration.offset * 100,
        "vcap_excursion_mv": float(np.max(summary["excursion"])) * 1000,
        "step_mv": step * 1000,
        "tap0_fraction": tap0.value,
        "clipped_readings": sum(reading.clipped for reading in readings),
        "supply_ua": float(np.mean(summary["current"])) * 1e6,
        "cpu_s": analysis_time(folder / "run.log"),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise dsm.RecordError("SIGNOFF_DIR is not set to the run folder")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
