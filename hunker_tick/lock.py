"""Edge extraction and the lock judgement of the transistor loop."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _as_record(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasurementError("a waveform needs matching time and value columns")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("a waveform holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("waveform times go backwards")
    return times, values


def crossings(times, values, level, rising=True):
    """Times at which a waveform crosses a level, interpolated linearly."""
    times, values = _as_record(times, values)
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference_edges, divided_edges, period, skew=0.0):
    """Phase error at every reference edge, positive when the divided edge is early.

    A reference cycle is the window of one period centred on its edge. The error is
    the reference edge time less the divided edge time less the skew at which the TDC
    reads mid-code, and it is NaN unless exactly one divided edge falls in the window.
    Returns the errors and the count of divided edges in each window.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divided_edges = np.sort(np.asarray(divided_edges, dtype=float))
    if period <= 0:
        raise MeasurementError("the reference period must be positive")
    if reference_edges.size == 0:
        raise MeasurementError("no reference edges")
    low = np.searchsorted(divided_edges, reference_edges - period / 2, side="left")
    high = np.searchsorted(divided_edges, reference_edges + period / 2, side="left")
    counts = high - low
    errors = np.full(reference_edges.size, np.nan)
    single = counts == 1
    errors[single] = reference_edges[single] - divided_edges[low[single]] - skew
    return errors, counts


def in_lock(errors, counts, limit):
    return (counts == 1) & (np.abs(np.nan_to_num(errors, nan=np.inf)) <= limit)


def locked_cycles(errors, counts, limit):
    """Consecutive cycles at the end of the record that are in lock."""
    good = in_lock(np.asarray(errors, dtype=float), np.asarray(counts), limit)
    bad = np.nonzero(~good)[0]
    return int(good.size if bad.size == 0 else good.size - 1 - bad[-1])


def settle_cycle(errors, counts, limit, start=0):
    """Cycles after start until the loop stays in lock to the end, or None."""
    good = in_lock(np.asarray(errors, dtype=float), np.asarray(counts), limit)
    good = good[start:]
    bad = np.nonzero(~good)[0]
    if good.size == 0 or (bad.size and bad[-1] == good.size - 1):
        return None
    return int(0 if bad.size == 0 else bad[-1] + 1)


def duty_cycle(times, values, level, start, stop):
    """Mean high fraction over the whole periods between start and stop."""
    times, values = _as_record(times, values)
    rises = crossings(times, values, level, rising=True)
    falls = crossings(times, values, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasurementError("fewer than three rising edges in the window")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasurementError("a period without exactly one falling edge")
        highs.append(fall[0] - first)
    return float(np.sum(highs) / (rises[-1] - rises[0]))


def average_power(times, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is current (negative when it delivers)."""
    times, current = _as_record(times, current)
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasurementError("the power window lies outside the record")
    window = (times >= start) & (times <= stop)
    t = np.concatenate(([start], times[window], [stop]))
    i = np.interp(t, times, current)
    return float(-vdd * np.trapezoid(i, t) / (stop - start))


def write_cycles(path, reference_edges, errors, counts, codes, step):
    """Per-cycle record of a loop run for the lock plot."""
    with open(path, "w") as record:
        record.write(f"# tdc_step_ps {step * 1e12:.3f}\n")
        record.write("cycle,time_us,phase_error_ps,divided_edges,fine_code\n")
        for cycle, (edge, error, count, code) in enumerate(zip(reference_edges, errors, counts, codes)):
            record.write(f"{cycle},{edge * 1e6:.6f},{error * 1e12:.3f},{count},{code:.0f}\n")


def read_cycles(path):
    """The per-cycle record written by write_cycles, with the TDC step in seconds."""
    with open(path) as record:
        first = record.readline().split()
        if len(first) != 3 or first[:2] != ["#", "tdc_step_ps"]:
            raise MeasurementError(f"{path} does not start with the TDC step")
        step = float(first[2]) * 1e-12
        header = record.readline().strip().split(",")
    if header != ["cycle", "time_us", "phase_error_ps", "divided_edges", "fine_code"]:
        raise MeasurementError(f"{path} has an unexpected header")
    data = np.genfromtxt(path, delimiter=",", skip_header=2, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 5 or np.any(np.isnan(data[:, [0, 1, 3, 4]])):
        raise MeasurementError(f"{path} holds a garbled row")
    return {"step": step, "cycle": data[:, 0], "time_us": data[:, 1], "phase_error_ps": data[:, 2],
            "divided_edges": data[:, 3], "fine_code": data[:, 4]}


def codes_at(times, code, instants):
    """Code in force at each instant, from a sampled code waveform."""
    index = np.searchsorted(np.asarray(times), np.asarray(instants), side="right") - 1
    return np.asarray(code)[np.clip(index, 0, len(code) - 1)]
