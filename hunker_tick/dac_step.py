"""Excess phase of the DCO after a fine-code step."""
from dataclasses import dataclass
from pathlib import Path

# Runs of the same deck agree to this before the step; a larger gap means the tables do not belong together
MATCH_BEFORE_STEP_PS = 0.5


class StepTableError(ValueError):
    pass


@dataclass
class Job:
    number: int
    code_from: int
    code_to: int
    lsb_delay_ps: float
    msb_delay_ps: float

    @property
    def static(self):
        return self.code_from == self.code_to

    @property
    def name(self):
        name = f"{self.code_from}_{self.code_to}"
        if self.lsb_delay_ps > 0:
            name += "_lsb_late"
        if self.msb_delay_ps > 0:
            name += "_msb_late"
        return name


def _rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise StepTableError(f"no table at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise StepTableError(f"{path}:{number}: expected {columns} fields, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise StepTableError(f"{path}:{number}: {error}") from None
    if not rows:
        raise StepTableError(f"{path} holds no rows")
    return rows


def read_jobs(path):
    jobs = {}
    for number, code_from, code_to, lsb, msb in _rows(path, 5):
        job = Job(int(number), int(code_from), int(code_to), lsb, msb)
        if job.number in jobs:
            raise StepTableError(f"job {job.number} twice in {path}")
        jobs[job.number] = job
    return jobs


def read_edges(path):
    edges = {}
    for number, edge, whole_ps, fraction_ps in _rows(path, 4):
        if not 0 <= fraction_ps <= 1:
            raise StepTableError(f"{path}: edge {int(edge)} of job {int(number)} has a fraction of {fraction_ps} ps")
        edges.setdefault(int(number), {})[int(edge)] = whole_ps + fraction_ps
    return {number: [times[k] for k in sorted(times)] for number, times in edges.items()}


def read_window(path):
    rows = _rows(path, 2)
    if len(rows) != 1:
        raise StepTableError(f"{path}: expected one row of step time and window")
    step_ps, window_ps = rows[0]
    if window_ps <= 0:
        raise StepTableError(f"{path}: window of {window_ps} ps")
    return step_ps, window_ps


def period_ps(times, start_ps, stop_ps):
    """Least-squares period of the edges that fall between start and stop."""
    inside = [time for time in times if start_ps <= time <= stop_ps]
    if len(inside) < 4:
        raise StepTableError(f"only {len(inside)} edges between {start_ps:.0f} ps and {stop_ps:.0f} ps")
    count = len(inside)
    mean_index = (count - 1) / 2
    mean_time = sum(inside) / count
    numerator = sum((index - mean_index) * (time - mean_time) for index, time in enumerate(inside))
    denominator = sum((index - mean_index) ** 2 for index in range(count))
    return numerator / denominator


def excess_phase(step, static_from, period_from, period_to, step_ps, window_ps):
    """Phase that a stepped run gains on a straight-line step between two static frequencies.

    step and static_from are edge times counted from the same edge before the step. Returns the excess at the
    last edge within the window and the largest excess at any edge in it, in ps; positive means the stepped
    oscillator ran ahead.
    """
    stop_ps = step_ps + window_ps
    count = min(len(step), len(static_from))
    excess = []
    for k in range(count):
        if static_from[k] <= step_ps:
            gap = static_from[k] - step[k]
            if abs(gap) > MATCH_BEFORE_STEP_PS:
                raise StepTableError(f"edge {k + 1} differs by {gap:.2f} ps before the step")
            continue
        if static_from[k] > stop_ps:
            break
        expected = step_ps + (static_from[k] - step_ps) * period_to / period_from
        excess.append(expected - step[k])
    if len(excess) < 4:
        raise StepTableError(f"only {len(excess)} edges inside the window")
    return excess[-1], max(excess, key=abs)


def figures(jobs, edges, step_ps, window_ps):
    """Figures of a step run, keyed as the bench prints them."""
    periods = {}
    for job in jobs.values():
        if job.static:
            if job.number not in edges:
                raise StepTableError(f"no edges for static job {job.number}")
            periods[job.code_from] = (job.number, period_ps(edges[job.number], step_ps, step_ps + window_ps))
    values = {}
    for code, (_, period) in sorted(periods.items()):
        values[f"f_{code}_mhz"] = 1e6 / period
    worst_end = None
    worst_peak = None
    for job in jobs.values():
        if job.static:
            continue
        for code in (job.code_from, job.code_to):
            if code not in periods:
                raise StepTableError(f"job {job.number} steps from {job.code_from} to {job.code_to}, but code {code} has no static run")
        if job.number not in edges:
            raise StepTableError(f"no edges for step job {job.number}")
        number_from, period_from = periods[job.code_from]
        _, period_to = periods[job.code_to]
        end, peak = excess_phase(edges[job.number], edges[number_from], period_from, period_to, step_ps, window_ps)
        values[f"excess_{job.name}_ps"] = end
        values[f"peak_{job.name}_ps"] = peak
        if worst_end is None or abs(end) > abs(worst_end):
            worst_end = end
        if worst_peak is None or abs(peak) > abs(worst_peak):
            worst_peak = peak
    if worst_end is None:
        raise StepTableError("no step jobs")
    values["worst_excess_ps"] = abs(worst_end)
    values["worst_peak_ps"] = abs(worst_peak)
    return values
