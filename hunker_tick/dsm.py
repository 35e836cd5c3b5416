"""Delta-sigma readings of the replica line."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("reading", "frame", "clock", "capacitor", "reference", "bit", "request")

# Logic samples more than this far from 0 or 1 (as a share of vdd) are not a level.
LEVEL_TOLERANCE = 0.1


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    """Counts of one reading: ones over `frames` frames, end residue, effective omissions."""

    ones: int
    frames: int
    residue: float
    omitted: int

    @property
    def value(self):
        return (self.ones + self.residue) / self.frames

    @property
    def omission(self):
        return self.omitted / self.frames

    @property
    def clipped(self):
        """True when the loop left its range: bits stuck and C_int running away from vref."""
        return not 0.0 <= self.value <= 1.0


@dataclass(frozen=True)
class Calibration:
    """Line through two omission settings: value = intercept + slope * omission."""

    slope: float
    intercept: float

    @property
    def offset(self):
        return self.intercept + self.slope - 1.0

    @property
    def fixed_delay(self):
        return 1.0 - self.slope


def load_table(path, columns):
    """Read a wrdata table with vector names in its first line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path} lacks columns {missing}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path} holds a field that is not a number: {error}") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(header):
        raise RecordError(f"{path} has ragged or empty rows")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def load_frames(path):
    """Read the frame record of the bench; one dict of arrays per reading, in order."""
    columns = load_table(path, COLUMNS)
    readings = []
    for number in np.unique(columns["reading"]):
        rows = columns["reading"] == number
        record = {name: values[rows] for name, values in columns.items()}
        check_record(record)
        readings.append(record)
    return readings


def check_record(record):
    """Refuse a record that a failed measurement or a broken loop would leave."""
    frames = record["frame"]
    if len(frames) < 3 or not np.array_equal(frames, np.arange(len(frames))):
        raise RecordError("frames are not numbered 0, 1, 2 and so on")
    if np.any(record["clock"] <= 0) or np.any(np.diff(record["clock"]) <= 0):
        raise RecordError("CK edges are missing or out of order")
    if np.any(record["capacitor"] <= 0) or np.any(record["reference"] <= 0):
        raise RecordError("a voltage sample is missing")
    for name in ("bit", "request"):
        values = record[name]
        if np.any(np.minimum(np.abs(values), np.abs(values - 1)) > LEVEL_TOLERANCE):
            raise RecordError(f"{name} holds a sample that is not a logic level")


def levels(values):
    return (np.asarray(values) > 0.5).astype(int)


def frame_steps(record):
    """Voltage step of frames 1..K, with the bit that selected each and whether it was omitted."""
    bits = levels(record["bit"])
    requests = levels(record["request"])
    steps = np.diff(record["capacitor"])
    selected = bits[:-1]
    omitted = (requests[:-1] == 1) & (selected == 0)
    return steps, selected, omitted


def unit_step(records):
    """Volts per count (I T_ref / C_int), from the frames themselves.

    A kept S0 frame and an S1 frame of one reading differ by exactly one reference period
    of discharge. The readings are combined as a least-squares fit with an intercept each.
    """
    total, weight = 0.0, 0.0
    for record in records:
        steps, selected, omitted = frame_steps(record)
        short = steps[(selected == 0) & ~omitted]
        long = steps[selected == 1]
        if len(short) and len(long):
            share = len(short) * len(long) / (len(short) + len(long))
            total += share * (np.mean(short) - np.mean(long))
            weight += share
    if weight == 0:
        raise RecordError("no reading holds both an S1 frame and a kept S0 frame, so the count step is unknown")
    step = float(total / weight)
    if step <= 0:
        raise RecordError(f"S1 frames do not discharge more than S0 frames (step {step:.4g} V)")
    return step


def extract(record, step):
    """Count the ones of bits 0..K-1, add the end residue and count the effective omissions."""
    if step <= 0:
        raise RecordError("the count step must be positive")
    bits = levels(record["bit"])
    capacitor = record["capacitor"]
    _, _, omitted = frame_steps(record)
    frames = len(bits) - 1
    return Reading(
        ones=int(bits[:-1].sum()),
        frames=frames,
        residue=float((capacitor[-1] - capacitor[0]) / step),
        omitted=int(omitted.sum()),
    )


def calibrate(low, high):
    """Fit the calibration line through two readings at different omission settings."""
    spread = high.omission - low.omission
    if abs(spread) < 1.0 / max(low.frames, high.frames):
        raise RecordError("the two calibration readings have the same omission fraction")
    slope = (high.value - low.value) / spread
    return Calibration(slope=slope, intercept=low.value - slope * low.omission)


def line_fraction(tap0, tap32, calibration):
    """Delay of the 32 stages between the taps as a fraction of the reference period.

    Each reading is corrected by the calibration's offset. The fixed delay ahead of the
    taps and the offset are common to both taps, so they leave the difference.
    """
    return (tap32.value - calibration.offset) - (tap0.value - calibration.offset)


def calibration_gain(tap0, calibration):
    """Counts per omitted pulse over the count expected from the tap-0 reading (1 - delay)."""
    expected = 1.0 - (tap0.value - calibration.offset)
    if expected <= 0:
        raise RecordError("the tap-0 reading is a whole reference period or more")
    return calibration.slope / expected
