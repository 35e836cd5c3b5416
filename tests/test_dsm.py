# Delta-sigma count extraction and calibration
from pathlib import Path

import numpy as np
import pytest

from hunker_tick import dsm

CASES = Path(__file__).parent / "cases"
STEP = 0.05


def loop_record(delay, frames=128, mismatch=0.0, every=0, threshold=0.9, start=0.9):
    """Ideal first-order loop, frame by frame, as the bench records it."""
    capacitor = [start]
    bits = [int(start > threshold)]
    requests = [int(every > 0)]
    for frame in range(1, frames + 1):
        omitted = requests[-1] and not bits[-1]
        discharge = 0.0 if omitted else 1.0 - delay + bits[-1]
        capacitor.append(capacitor[-1] + STEP * (1.0 + mismatch - discharge))
        bits.append(int(capacitor[-1] > threshold))
        requests.append(int(every > 0 and frame % every == 0))
    count = frames + 1
    return {
        "reading": np.zeros(count),
        "frame": np.arange(count, dtype=float),
        "clock": 64e-9 * (1 + np.arange(count)),
        "capacitor": np.array(capacitor),
        "reference": np.full(count, threshold),
        "bit": np.array(bits, dtype=float),
        "request": np.array(requests, dtype=float),
    }


def write_record(path, records):
    rows = []
    for number, record in enumerate(records):
        for k in range(len(record["frame"])):
            rows.append([len(rows), number] + [record[name][k] for name in dsm.COLUMNS[1:]])
    lines = ["row " + " ".join(dsm.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_ratio_is_recovered():
    print("extracting a 128-frame reading of 0.0825")
    record = loop_record(0.0825)
    reading = dsm.extract(record, dsm.unit_step([record]))
    assert abs(reading.residue) > 0.3, "the case must carry a residue that a wrong sign would show"
    assert reading.value == pytest.approx(0.0825, rel=1e-3)


def test_step_is_one_count():
    print("estimating the count step from the frames")
    records = [loop_record(0.0825), loop_record(0.1625, start=0.87)]
    assert dsm.unit_step(records) == pytest.approx(STEP, rel=1e-9)


def test_swapped_residue_sign_misses():
    print("checking that a swapped residue sign would miss by more than 0.1%")
    record = loop_record(0.0825)
    reading = dsm.extract(record, STEP)
    swapped = (reading.ones - reading.residue) / reading.frames
    assert abs(swapped - 0.0825) > 1e-3 * 0.0825
    assert abs(reading.value - 0.0825) < 1e-3 * 0.0825


def test_doubled_step_misses():
    print("checking that a step off by a factor of 2 would miss")
    record = loop_record(0.0825)
    assert abs(dsm.extract(record, 2 * STEP).value - 0.0825) > 1e-3 * 0.0825
    assert abs(dsm.extract(record, STEP / 2).value - 0.0825) > 1e-3 * 0.0825


def test_omissions_are_counted_only_where_kept():
    print("counting omissions of a one-in-four pattern")
    record = loop_record(0.0825, every=4)
    steps, selected, omitted = dsm.frame_steps(record)
    requested = dsm.levels(record["request"][:-1]) == 1
    assert omitted.sum() == (requested & (selected == 0)).sum()
    assert 0 < omitted.sum() < requested.sum() + 1
    reading = dsm.extract(record, STEP)
    expected = 0.0825 + reading.omission * (1 - 0.0825)
    assert reading.value == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("mismatch", [-0.02, 0.0, 0.02])
def test_calibration_removes_offset(mismatch):
    print(f"calibrating with a pump mismatch of {mismatch:+.2f}")
    tap0 = dsm.extract(loop_record(0.0825, mismatch=mismatch), STEP)
    tap32 = dsm.extract(loop_record(0.1625, mismatch=mismatch), STEP)
    low = dsm.extract(loop_record(0.0825, mismatch=mismatch, every=8), STEP)
    high = dsm.extract(loop_record(0.0825, mismatch=mismatch, every=4), STEP)
    calibration = dsm.calibrate(low, high)
    assert calibration.offset == pytest.approx(mismatch, abs=2e-3)
    assert calibration.fixed_delay == pytest.approx(0.0825, abs=2e-3)
    assert dsm.line_fraction(tap0, tap32, calibration) == pytest.approx(0.08, rel=5e-3)
    assert dsm.calibration_gain(tap0, calibration) == pytest.approx(1.0, abs=5e-3)


def test_calibration_order_does_not_matter():
    print("calibrating with the settings in both orders")
    low = dsm.extract(loop_record(0.0825, mismatch=0.01, every=8), STEP)
    high = dsm.extract(loop_record(0.0825, mismatch=0.01, every=4), STEP)
    forward, backward = dsm.calibrate(low, high), dsm.calibrate(high, low)
    assert forward.slope == pytest.approx(backward.slope, rel=1e-12)
    assert forward.offset == pytest.approx(backward.offset, rel=1e-12)


def test_equal_settings_fail():
    print("refusing a calibration from two equal settings")
    reading = dsm.extract(loop_record(0.0825, every=8), STEP)
    with pytest.raises(dsm.RecordError):
        dsm.calibrate(reading, reading)


def test_record_round_trip(tmp_path):
    print("writing and reading back a four-reading record")
    records = [loop_record(delay, start=0.88) for delay in (0.0825, 0.1625, 0.05, 0.3)]
    path = tmp_path / "frames.txt"
    write_record(path, records)
    loaded = dsm.load_frames(path)
    assert len(loaded) == 4
    assert dsm.extract(loaded[1], STEP).value == pytest.approx(0.1625, rel=1e-3)


def test_missing_record_fails(tmp_path):
    print("reading a record that is not there")
    with pytest.raises(dsm.RecordError):
        dsm.load_frames(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["frames_text_field.txt", "frames_missing_column.txt",
                                  "frames_half_level.txt", "frames_clock_order.txt", "frames_empty.txt"])
def test_garbled_record_fails(name):
    print(f"reading the garbled record {name}")
    with pytest.raises(dsm.RecordError):
        dsm.load_frames(CASES / name)


def test_no_long_frame_fails():
    print("estimating the step from a reading that never chose S1")
    record = loop_record(0.0825)
    record["bit"][:] = 0
    with pytest.raises(dsm.RecordError):
        dsm.unit_step([record])


@pytest.mark.parametrize("delay, mismatch, clipped", [
    (0.0825, -0.02, False),
    (0.01, -0.03, True),
    (0.99, 0.03, True),
])
def test_clipping_is_flagged(delay, mismatch, clipped):
    print(f"reading a loop with delay {delay} and pump mismatch {mismatch:+}")
    record = loop_record(delay, frames=16, mismatch=mismatch)
    reading = dsm.extract(record, STEP)
    assert reading.clipped == clipped
    if clipped:
        assert len(set(record["bit"][1:-1])) == 1, "a clipped case must have its bits stuck"


@pytest.mark.parametrize("frames, spread, ceiling", [(16, 1.0, 2), (8, 0.5, 1)])
def test_calibration_settings_stay_apart(frames, spread, ceiling):
    print(f"counting effective omissions of 1 in 8 and 1 in 2 over {frames} frames, "
          f"starting within {spread} count of vref")
    most, least = 0, frames
    for delay in np.linspace(0.03, 0.25, 12):
        for mismatch in (-0.04, -0.02, 0.0, 0.02, 0.04):
            for start in np.linspace(0.9 - spread * STEP, 0.9 + spread * STEP, 11):
                most = max(most, dsm.extract(loop_record(delay, frames, mismatch, every=8, start=start), STEP).omitted)
                least = min(least, dsm.extract(loop_record(delay, frames, mismatch, every=2, start=start), STEP).omitted)
    assert most <= ceiling < least
