"""Random-jitter estimate"""
import re
import time
from pathlib import Path

import numpy as np

from hunker_tick import ngspice
from hunker_tick.lock import crossings
from hunker_tick.ngspice import log
from model.bandwidth import open_loop as filter_open_loop

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/jitter"

REFERENCE = 62.5e6
PERIOD = 1 / REFERENCE
TARGET = 1.0e9
BAND_LOW = 10e3
BAND_HIGH = 31.25e6
PROPORTIONAL = 0.135
INTEGRAL = 0.008
FINE_BITS = 10
BAND_BITS = 5
LABEL = "estimate"

# ISF transient
STEP = 5e-12
RELTOL = 1e-3
KICK_WIDTH = 20e-12
RING_CHARGE = 8e-15
GATE_CHARGE = 1e-15
KICKS_PER_NODE = 8
RING_NODES = ("n1", "n2", "out")
KICK_START = 12e-9
KICK_SPACING = 2
RING_SETTLE = 1
GATE_SETTLE = 6
GATE_SPACING = 9e-9
BIAS_WINDOW = 8e-9
STEP_HOLD = 30e-9
STEP_WINDOW = 16e-9
PERIOD_FIT = 6e-9
SETTLED_FIT = 10e-9
FIT_RESIDUAL_LIMIT = 0.5e-12

# Noise decks
BIAS_POINTS = 12

# The estimate reads the noise from 10 kHz to 31.25 MHz and the ring's white level at the carrier,
# so the sweep starts at the band's lower edge. Its points are those of a sweep from 1 kHz.
NOISE_SWEEP = "dec 5 1e4 1e9"
DEVICE_TOTAL_TOLERANCE = 0.02
STAGE_OF_NODE = {"n1": 1, "n2": 2, "out": 3}
STAGE_DEVICES = (
    ("xmp_head{}", "pfet_01v8", +1),
    ("xmp_inv{}", "pfet_01v8_lvt", +1),
    ("xmn_inv{}", "nfet_01v8_lvt", -1),
    ("xmn_foot{}", "nfet_01v8", -1),
)
HEADER_LINE_DEVICES = ("xcore.xmn_pref", "xcore.xmp_pref")


class JitterError(RuntimeError):
    pass


# Loop transfer

def open_loop(frequency, gain=1.0):
    """Open loop of the PI filter, the 1.5-cycle delay and the DCO at the normalised gain."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / REFERENCE)
    return filter_open_loop(gain, PROPORTIONAL, INTEGRAL)(z)


def transfers(frequency, loop=None):
    """Closed-loop transfers to the output: from the reference side and from the DCO side.

    loop is an open loop as a function of frequency in Hz; None takes the nominal one.
    """
    transfer = loop if callable(loop) else open_loop
    gain = transfer(np.asarray(frequency, dtype=float))
    if not np.all(np.isfinite(gain)):
        raise JitterError("the open loop is not finite in the band")
    return gain / (1 + gain), 1 / (1 + gain)


# Spectra

def integrate(frequency, psd, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a one-sided PSD from low to high, exact for a power law between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise JitterError("a spectrum needs matching frequency and density arrays")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise JitterError("a spectrum holds a negative or non-finite density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise JitterError("the spectrum does not cover the band in rising order")

    # Clip the grid to the band
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    s = np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    s[s <= 1e-299] = 0.0

    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_ps(frequency, psd):
    return float(np.sqrt(integrate(frequency, psd))) * 1e12


def phase_noise_dbc(psd_time, carrier=TARGET):
    """Single-sideband phase noise in dBc/Hz from a one-sided PSD of the time error (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(psd_time) / 2)


def time_psd(phase_noise, carrier=TARGET):
    """One-sided PSD of the time error (s^2/Hz) from phase noise in dBc/Hz."""
    return 2 * 10 ** (np.asarray(phase_noise, dtype=float) / 10) / (2 * np.pi * carrier) ** 2


def sampled_white(variance, frequency):
    """One-sided PSD of a white sequence at the reference rate with the given variance."""
    return np.full(np.shape(frequency), 2 * variance * PERIOD)


def log_interp(frequency, grid, values):
    """Values on a log frequency grid, interpolated in log-log; zero stays zero."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    floor = 1e-300
    result = np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(values, floor))))
    result[result <= floor * 10] = 0.0
    return result


# Kick record

def fit_kicks(edges, kicks, period_guess):
    """Period and phase shift of each kick from one record of rising edges.

    kicks is a list of (time, settle) pairs; the first settle edges after a kick are left out,
    since the ring's amplitude is still recovering there. Every edge after a kick carries its
    shift, so one least-squares fit over the whole record gives the period and all shifts.
    Returns the period, the shifts (positive when the edges come later) and the rms residual.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise JitterError("the kick record needs at least four rising edges in order")
    gaps = np.diff(edges) / period_guess
    if np.any(np.abs(gaps - 1) > 0.2):
        raise JitterError("the kick record skips or doubles an edge")

    index = np.arange(edges.size, dtype=float)
    keep = np.ones(edges.size, dtype=bool)
    columns = [np.ones(edges.size), index]
    for moment, settle in kicks:
        first = int(np.searchsorted(edges, moment, side="right"))
        keep[first:first + int(settle)] = False
        columns.append((edges > moment).astype(float))
    matrix = np.column_stack(columns)[keep]
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise JitterError("too few edges between kicks to fit their shifts")

    # Refuse a kick with no kept edge of its own before the next kick
    moments = sorted(moment for moment, _ in kicks) + [np.inf]
    kept = edges[keep]
    for first, second in zip(moments[:-1], moments[1:]):
        if not np.any((kept > first) & (kept < second)):
            raise JitterError("a kick has no edge of its own to read its shift from")

    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise JitterError("the kick record does not determine every shift")
    residual = edges[keep] - matrix @ solution
    return float(solution[1]), solution[2:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(edges, kicks, period):
    """Phase of each kick after the last rising edge before it, in periods."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for moment in kicks:
        before = edges[edges <= moment]
        if before.size == 0:
            raise JitterError(f"no rising edge before the kick at {moment * 1e9:.3f} ns")
        phases.append(((moment - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic_interp(phase, points, values):
    order = np.argsort(points)
    points = np.asarray(points)[order]
    values = np.asarray(values)[order]
    wrapped_points = np.concatenate([points - 1, points, points + 1])
    wrapped_values = np.concatenate([values, values, values])
    return np.interp(np.asarray(phase) % 1.0, wrapped_points, wrapped_values)


def isf_from_record(edges, kicks, period_guess):
    """Impulse sensitivity from a kick record.

    kicks is a list of dicts with time (centre of the kick), charge and settle (periods).
    Returns the period, and for each kick its phase after the last rising edge and its
    sensitivity in seconds of edge delay per coulomb.
    """
    period, shifts, residual = fit_kicks(edges, [(k["time"], k["settle"]) for k in kicks], period_guess)
    if residual > FIT_RESIDUAL_LIMIT:
        raise JitterError(f"the edges stray {residual * 1e12:.2f} ps rms from the kick fit")
    phases = kick_phases(edges, [k["time"] for k in kicks], period)
    charges = np.array([k["charge"] for k in kicks], dtype=float)
    if np.any(charges == 0):
        raise JitterError("a kick carries no charge")
    return period, phases, shifts / charges, residual


# Fine-code step

def excess_waveform(edges, step_time, period_from, anchor, period_to):
    """Excess phase at each edge after a code step against an instantaneous frequency step.

    anchor is an edge time of the line that the edges follow before the step at period_from.
    Positive excess means the oscillator runs ahead. Returns the edge times and their excess.
    """
    edges = np.asarray(edges, dtype=float)
    after = edges[edges > step_time]
    static = anchor + np.round((after - anchor) / period_from) * period_from
    expected = step_time + (static - step_time) * period_to / period_from
    return after, expected - after


def line_fit(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise JitterError(f"only {inside.size} edges between {start * 1e9:.1f} ns and {stop * 1e9:.1f} ns")
    slope, intercept = np.polyfit(np.arange(inside.size), inside, 1)
    return float(slope), float(intercept)


def step_variance(mean_up, mean_down):
    """Largest variance of the per-cycle excursion over the share of cycles in which the code moves.

    The code moves up or down with equal odds, in a share p of the cycles.
    """
    shares = np.linspace(0, 1, 1001)
    variance = shares / 2 * (mean_up ** 2 + mean_down ** 2) - (shares / 2 * (mean_up + mean_down)) ** 2
    k = int(np.argmax(variance))
    return float(variance[k]), float(shares[k])


# ngspice tables

def read_columns(path, required):
    """Columns of a wrdata table with vector names, refusing a missing, short or garbled table."""
    return ngspice.read_named_table(path, required, error=JitterError)


def read_raw(path):
    """Vectors of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise JitterError(f"{path.name} is not an ASCII raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise JitterError(f"{path.name} holds {len(fields)} fields, not {points * (count + 1)}")
    try:
        data = np.array([float(field.split(",")[0]) for field in fields]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise JitterError(f"{path.name}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path.name} holds a value that is not a number")
    return {name: data[:, k] for k, name in enumerate(names)}


def checked_density(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{name} is not a number")
    if np.any(values < 0):
        raise JitterError(f"{name} is negative, as a fully-on thick-oxide switch makes it in the kit")
    return values


MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.m(sky130_\w+)$")
RES_TOTAL = re.compile(r"^onoise_r\.(.+?)$")


def device_totals(vectors):
    """Noise of each device at the output, keyed by its instance path."""
    totals = {}
    for name, values in vectors.items():
        match = MOS_TOTAL.match(name)
        if match:
            totals[match.group(1)] = checked_density(values, name)
            continue
        match = RES_TOTAL.match(name)
        if match and not re.search(r"_(thermal|1overf)$", name):
            totals[match.group(1)] = checked_density(values, name)
    return totals


def referred_groups(vectors, groups):
    """Input-referred current noise of each group of devices (A^2/Hz), from one noise run's raw vectors.

    groups maps a name to a test on the device path. The device totals must add up to the output
    noise, or the run is refused.
    """
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise JitterError(f"the noise run lacks {name}")
    output = checked_density(vectors["onoise_spectrum"], "onoise_spectrum")
    referred = checked_density(vectors["inoise_spectrum"], "inoise_spectrum")
    totals = device_totals(vectors)
    if not totals:
        raise JitterError("the noise run lists no device contributions")
    summed = np.sum(list(totals.values()), axis=0)
    if np.any(np.abs(summed - output) > DEVICE_TOTAL_TOLERANCE * output):
        raise JitterError("the device contributions do not add up to the output noise")
    if np.any(output <= 0):
        raise JitterError("the output noise is zero")
    scale = referred / output
    result = {}
    for group, test in groups.items():
        members = [values for path, values in totals.items() if test(path)]
        result[group] = (np.sum(members, axis=0) if members else np.zeros_like(output)) * scale
    return np.asarray(vectors["frequency"], dtype=float), result


# Decks

def code_sources(name, width, value, vdd, after=None, step_times=()):
    """Code sources behind 1 kOhm; after and step_times give the codes the bus steps to."""
    lines = []
    for bit in range(width):
        level = vdd * ((value >> bit) & 1)
        if not step_times:
            lines.append(f"v{name}{bit} {name}{bit}_source 0 {level}")
        else:
            points = ["0", f"{level}"]
            current = level
            for moment, code in zip(step_times, after):
                target = vdd * ((code >> bit) & 1)
                points += [f"{moment:.6e}", f"{current}", f"{moment + 100e-12:.6e}", f"{target}"]
                current = target
            lines.append(f"v{name}{bit} {name}{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return "\n".join(lines)


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


def triangles(kicks):
    """PWL points of current triangles carrying each kick's charge."""
    points = ["0 0"]
    for kick in sorted(kicks, key=lambda k: k["time"]):
        peak = 2 * kick["charge"] / KICK_WIDTH
        start = kick["time"] - KICK_WIDTH / 2
        points += [f"{start:.6e} 0", f"{kick['time']:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def kick_plan(period):
    """Ring kicks spread over the period on every ring node, then one kick on each gate line."""
    kicks = []
    count = KICKS_PER_NODE * len(RING_NODES)
    for k in range(count):
        node = RING_NODES[k % len(RING_NODES)]
        phase = ((k // len(RING_NODES)) + (k % len(RING_NODES)) / len(RING_NODES)) / KICKS_PER_NODE
        moment = KICK_START + (KICK_SPACING * k + phase) * period
        kicks.append({"node": node, "time": moment, "charge": RING_CHARGE, "settle": RING_SETTLE})
    gate_start = KICK_START + (KICK_SPACING * count + 1.3) * period
    kicks.append({"node": "fine", "time": gate_start, "charge": GATE_CHARGE, "settle": GATE_SETTLE})
    kicks.append({"node": "vp", "time": gate_start + GATE_SPACING, "charge": GATE_CHARGE, "settle": GATE_SETTLE})
    return kicks


class Oscillator:
    """The oscillator fixture's text and the kit cells a deck needs."""

    def __init__(self, settings):
        netlist = settings["netlist"].read_text()
        fixture = (ROOT / "benches/dco_fixture.spice").read_text()
        match = re.search(r"^\.subckt dco_fixture .*?^\.ends", fixture, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise JitterError("the oscillator fixture holds no dco_fixture subcircuit")
        self.fixture = match.group(0)
        defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE)}
        for block in ("bias_ref", "fine_dac", "dco_core", "dco_restore", "clk_buffer"):
            if block not in defined:
                raise JitterError(f"the corner's netlist lacks {block}")
        kit = sorted({name.lower() for text in (netlist, self.fixture)
                      for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text, re.IGNORECASE)} - defined)
        self.prologue = ngspice.prologue(settings) + ngspice.kit_cells(kit)


def isf_deck(settings, oscillator, band, code, kicks, step_times, step_codes, stop, edges_file):
    vdd = settings["vdd"]
    sources = code_sources("band", BAND_BITS, band, vdd) + "\n" + \
        code_sources("fine", FINE_BITS, code, vdd, after=step_codes, step_times=step_times)
    by_node = {node: [k for k in kicks if k["node"] == node] for node in RING_NODES + ("fine", "vp")}
    template = (DECKS / "isf.sp").read_text()
    return template.format(
        prologue=oscillator.prologue, fixture=oscillator.fixture, vdd=vdd, sources=sources,
        band=bus("band", BAND_BITS), fine=bus("fine", FINE_BITS),
        kicks_n1=triangles(by_node["n1"]), kicks_n2=triangles(by_node["n2"]), kicks_out=triangles(by_node["out"]),
        kicks_fine=triangles(by_node["fine"]), kicks_vp=triangles(by_node["vp"]),
        reltol=RELTOL, step=STEP, stop=stop, edges_file=edges_file)


def device_vector(stage, pattern, model, generator):
    return f"'onoise.m.xcore.{pattern.format(stage)}.msky130_fd_pr__{model}.{generator}'"


def noise_deck(settings, oscillator, band, code, bias_points):
    """Noise runs at every bias point on every ring node, then on the two gate lines."""
    vdd = settings["vdd"]
    codes = [f"vfine{bit} fine{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(FINE_BITS)]
    codes += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(BAND_BITS)]
    runs = []
    plot = 1
    for k, levels in enumerate(bias_points):
        runs.append(f"* bias point {k}")
        for node in RING_NODES:
            runs.append(f"alter vhold_{node} = {levels[node]:.6f}")
        for node in RING_NODES:
            stage = STAGE_OF_NODE[node]
            sense = "xcore.n1" if node == "n1" else "xcore.n2" if node == "n2" else "ring"
            vectors = ["onoise_spectrum"] + [device_vector(stage, pattern, model, "1overf")
                                             for pattern, model, _ in STAGE_DEVICES]
            runs.append(f"noise v({sense},hold_{node}) iinject_fine {NOISE_SWEEP} 1")
            runs.append(f"setplot noise{plot}")
            runs.append(f"wrdata noise_{k}_{node}.txt {' '.join(vectors)}")
            plot += 2
    for line, current in (("fine_i", "iinject_fine"), ("xcore.vp", "iinject_vp")):
        runs.append(f"noise v({line}) {current} {NOISE_SWEEP} 1")
        runs.append(f"setplot noise{plot}")
        runs.append(f"write noise_{line.replace('xcore.', '')}.raw")
        plot += 2
    template = (DECKS / "noise.sp").read_text()
    return template.format(prologue=oscillator.prologue, vdd=vdd, codes="\n".join(codes),
                           fine=bus("fine", FINE_BITS), band=bus("band", BAND_BITS), runs="\n".join(runs))


# Estimate

def band_and_code(settings, workdir, loop):
    """Band and fine code that give 1.0 GHz, from the caller or from the loop bench's search."""
    if isinstance(loop, dict) and "band" in loop and "code" in loop:
        return int(loop["band"]), int(loop["code"])
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    bench = module.Bench(settings, Path(workdir) / "search")
    band, _ = bench.band_in_use()
    gain, low, high = bench.gain_reading(band)
    code, _ = bench.code_for_target(band, low, high, gain)
    return band, code


def tdc_step(settings, workdir, loop):
    if isinstance(loop, dict) and "tdc_step_s" in loop:
        return float(loop["tdc_step_s"])
    from hunker_tick import tdc
    transfer = tdc.measure_transfer(settings, Path(workdir) / "tdc", points=12)
    return transfer["step_ps"] * 1e-12


def analyse_isf(table, kicks, vdd, record_end):
    """ISF of the ring, gate-line sensitivities and the bias-point voltages from the kick record."""
    time_axis = table["time"]
    half = vdd / 2
    edges = crossings(time_axis, table["v(xdco.ring)"], half)
    record = edges[(edges > KICK_START - 4 / TARGET) & (edges < record_end)]
    period, phases, sensitivity, residual = isf_from_record(record, kicks, 1 / TARGET)
    log(f"kick fit: period {period * 1e12:.3f} ps, {len(kicks)} kicks, residual {residual * 1e15:.0f} fs rms")

    # Map every ring kick to the phase of its own node's rising edge
    window = (time_axis > BIAS_WINDOW) & (time_axis < KICK_START - 1e-9)
    start = edges[(edges > BIAS_WINDOW)][0]
    own_offset = {"out": 0.0}
    for node, vector in (("n1", "v(xdco.xcore.n1)"), ("n2", "v(xdco.xcore.n2)")):
        rises = crossings(time_axis[window], table[vector][window], half)
        own_offset[node] = ((rises[rises > start][0] - start) / period) % 1.0
    ring_phase, ring_h, ring_node = [], [], []
    for kick, phase, h in zip(kicks, phases, sensitivity):
        if kick["node"] in RING_NODES:
            ring_phase.append((phase - own_offset[kick["node"]]) % 1.0)
            ring_h.append(h)
            ring_node.append(kick["node"])
    gate = {k["node"]: h for k, h in zip(kicks, sensitivity) if k["node"] not in RING_NODES}

    # Take the bias points over one unkicked period
    points = []
    for k in range(BIAS_POINTS):
        moment = start + (k + 0.5) / BIAS_POINTS * period
        levels = {node: float(np.interp(moment, time_axis, table[vector])) for node, vector in
                  (("n1", "v(xdco.xcore.n1)"), ("n2", "v(xdco.xcore.n2)"), ("out", "v(xdco.ring)"))}
        levels["phase"] = (k + 0.5) / BIAS_POINTS
        points.append(levels)
    return {"period": period, "edges": edges, "residual": residual, "own_offset": own_offset,
            "ring_phase": np.array(ring_phase), "ring_h": np.array(ring_h), "ring_node": ring_node,
            "gate": gate, "bias_points": points}


def analyse_step(edges, period_from, step_times):
    """Excursion of the two code steps, as the mean excess over the reference period after each."""
    up, down = step_times
    slope_before, anchor = line_fit(edges, up - PERIOD_FIT, up)
    if abs(slope_before / period_from - 1) > 1e-3:
        raise JitterError("the period before the step differs from the kick record's")
    period_to, anchor_to = line_fit(edges, down - SETTLED_FIT, down)
    results = {}
    for name, step_time, p_from, p_to, a in (("up", up, period_from, period_to, anchor),
                                              ("down", down, period_to, period_from, anchor_to)):
        times, excess = excess_waveform(edges[edges < step_time + STEP_HOLD], step_time, p_from, a, p_to)
        inside = times <= step_time + STEP_WINDOW
        if np.count_nonzero(inside) < 8:
            raise JitterError(f"too few edges after the {name} step")
        results[name] = {"mean": float(np.mean(excess[inside])), "peak": float(excess[inside][np.argmax(np.abs(excess[inside]))]),
                         "end": float(excess[inside][-1])}
    gain = 1 / period_to - 1 / period_from
    if gain <= 0:
        raise JitterError("the code step up does not raise the frequency")
    return results, gain


def ring_terms(isf, noise_dir, frequency):
    """Free-running ring noise, white and flicker, as one-sided PSDs of the time error."""
    phase, h = isf["ring_phase"], isf["ring_h"]
    white = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    carrier = 1 / isf["period"]
    for node in RING_NODES:
        stage = STAGE_OF_NODE[node]
        names = [device_vector(stage, pattern, model, "1overf").strip("'") for pattern, model, _ in STAGE_DEVICES]
        signs = [sign for _, _, sign in STAGE_DEVICES]
        white_sum = 0.0
        flicker_sum = [np.zeros_like(frequency) for _ in names]
        for k, point in enumerate(isf["bias_points"]):
            table = read_columns(Path(noise_dir) / f"noise_{k}_{node}.txt", ["frequency", "onoise_spectrum"] + names)
            grid = table["frequency"]
            total = checked_density(table["onoise_spectrum"], f"noise at {node}, bias point {k}")
            sensitivity = periodic_interp(point["phase"] - isf["own_offset"][node], phase, h)
            level = float(np.exp(np.interp(np.log(carrier), np.log(grid), np.log(np.maximum(total, 1e-300)))))
            white_sum += sensitivity ** 2 * level
            for j, name in enumerate(names):
                density = log_interp(frequency, grid, checked_density(table[name], name))
                flicker_sum[j] += signs[j] * sensitivity * np.sqrt(density)
        count = len(isf["bias_points"])
        white += white_sum / count / (2 * np.pi * frequency) ** 2
        for part in flicker_sum:
            flicker += (part / count) ** 2 / (2 * np.pi * frequency) ** 2
    return white, flicker


def gate_terms(isf, noise_dir, frequency):
    """Starving-current noise of the mirrors, the DAC and the bias reference, through the gate lines."""
    fine_grid, fine = referred_groups(read_raw(Path(noise_dir) / "noise_fine_i.raw"), {
        "bias": lambda path: path.startswith("xbias."),
        "starving": lambda path: not path.startswith("xbias.") and path not in HEADER_LINE_DEVICES,
    })
    vp_grid, vp = referred_groups(read_raw(Path(noise_dir) / "noise_vp.raw"), {
        "header_line": lambda path: path in HEADER_LINE_DEVICES,
    })
    h_fine, h_vp = isf["gate"]["fine"], isf["gate"]["vp"]
    # Charge on the footer line speeds the ring up; on the header line it slows it down
    if h_fine >= 0 or h_vp <= 0:
        raise JitterError("a gate-line kick moves the edges the wrong way")
    omega = (2 * np.pi * frequency) ** 2
    bias = h_fine ** 2 * log_interp(frequency, fine_grid, fine["bias"]) / omega
    starving = (h_fine ** 2 * log_interp(frequency, fine_grid, fine["starving"]) +
                h_vp ** 2 * log_interp(frequency, vp_grid, vp["header_line"])) / omega
    return bias, starving


def oscillator_runs(settings, workdir, band, code):
    """Kick record, code steps and bias-point noise of the oscillator at a band and lock code.

    Needs nothing but the band and code, so a caller can start it before its loop is known.
    Returns what the estimate reads from the runs, with their CPU time.
    """
    workdir = Path(workdir)

    # Step across the nearest carry of 32 codes, where the step bench saw its largest excursions
    carry = int(np.clip(32 * round(code / 32), 32, 992))
    base = carry - 1
    log(f"jitter estimate at {settings['name']}: band {band}, code {base} (lock code {code})")

    # Run the kick record
    oscillator = Oscillator(settings)
    kicks = kick_plan(1 / TARGET)
    gate_end = kicks[-1]["time"] + GATE_SETTLE / TARGET
    step_times = (gate_end + PERIOD_FIT, gate_end + PERIOD_FIT + STEP_HOLD)
    stop = step_times[1] + STEP_WINDOW + 1e-9
    deck = isf_deck(settings, oscillator, band, base, kicks, step_times, (carry, base), stop, "kicks.txt")
    _, text = ngspice.run(deck, workdir / "isf", "isf")
    cpu = {"isf": ngspice.run_cpu(text)}
    table = read_columns(workdir / "isf/kicks.txt", ["time", "v(xdco.ring)", "v(xdco.xcore.n1)", "v(xdco.xcore.n2)"])
    isf = analyse_isf(table, kicks, settings["vdd"], step_times[0])
    steps, dco_gain = analyse_step(isf["edges"], isf["period"], step_times)
    log(f"oscillator at {1e-6 / isf['period']:.2f} MHz, {dco_gain / 1e3:.0f} kHz a code; excursion mean "
        f"{steps['up']['mean'] * 1e12:.2f} ps up, {steps['down']['mean'] * 1e12:.2f} ps down, "
        f"{cpu['isf']:.0f} s of CPU")

    # Run the noise at the bias points
    _, text = ngspice.run(noise_deck(settings, oscillator, band, base, isf["bias_points"]), workdir / "noise", "noise")
    cpu["noise"] = ngspice.run_cpu(text)
    log(f"noise at {len(isf['bias_points'])} bias points, {cpu['noise']:.0f} s of CPU")
    return {"band": band, "code": base, "isf": isf, "steps": steps, "dco_gain": dco_gain,
            "noise_dir": workdir / "noise", "cpu_s": cpu}


def estimate(settings, workdir, loop=None, runs=None):
    """Integrated random jitter at the corner, 10 kHz to 31.25 MHz, with one term a source.

    loop may be an open loop L(f) of frequency in Hz, or a dict with band, code, tdc_step_s and
    open_loop that the caller has measured already. runs may hold the result of oscillator_runs
    that the caller has started itself. Every figure is an estimate.
    """
    started = time.process_time()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    transfer = loop.get("open_loop") if isinstance(loop, dict) else loop
    cpu_before = ngspice_cpu()

    # Count the caller's runs apart, since they ended before this call
    earlier = sum(runs["cpu_s"].values()) if runs is not None else 0.0
    if runs is None:
        band, code = band_and_code(settings, workdir, loop)
        runs = oscillator_runs(settings, workdir, band, code)
    step = tdc_step(settings, workdir, loop)
    isf, steps, dco_gain = runs["isf"], runs["steps"], runs["dco_gain"]
    log(f"jitter estimate at {settings['name']}: TDC step {step * 1e12:.2f} ps")

    # Read the device noise
    frequency = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), 400)
    ring_white, ring_flicker = ring_terms(isf, runs["noise_dir"], frequency)
    bias, starving = gate_terms(isf, runs["noise_dir"], frequency)

    # Shape every source by the loop
    reference_side, dco_side = transfers(frequency, transfer)
    dco_free = ring_white + ring_flicker + starving
    variance, share = step_variance(steps["up"]["mean"], steps["down"]["mean"])
    dac_lsb = PERIOD * dco_gain * isf["period"]
    spectra = {
        "dco": dco_free * np.abs(dco_side) ** 2,
        "bias": bias * np.abs(dco_side) ** 2,
        "tdc": sampled_white(step ** 2 / 12, frequency) * np.abs(reference_side) ** 2,
        "dac_quantisation": sampled_white(dac_lsb ** 2 / 12, frequency) * np.abs(dco_side) ** 2,
        "dac_step": sampled_white(variance, frequency),
    }
    spectra["total"] = np.sum([spectra[name] for name in list(spectra)], axis=0)
    figures = {"jitter_rms_ps": rms_ps(frequency, spectra["total"])}
    for name in ("dco", "bias", "tdc", "dac_quantisation", "dac_step"):
        figures[f"jitter_{name}_ps"] = rms_ps(frequency, spectra[name])
    figures.update({
        "jitter_dco_ring_white_ps": rms_ps(frequency, ring_white * np.abs(dco_side) ** 2),
        "jitter_dco_ring_flicker_ps": rms_ps(frequency, ring_flicker * np.abs(dco_side) ** 2),
        "jitter_dco_starving_ps": rms_ps(frequency, starving * np.abs(dco_side) ** 2),
        "phase_noise_free_1mhz_dbc": float(phase_noise_dbc(np.interp(1e6, frequency, dco_free + bias), 1 / isf["period"])),
        "isf_rms_ps_per_fc": float(np.sqrt(np.mean(isf["ring_h"] ** 2))) * 1e-3,
        "dco_frequency_mhz": 1e-6 / isf["period"],
        "dco_gain_khz_per_code": dco_gain * 1e-3,
        "tdc_step_ps": step * 1e12,
        "step_mean_up_ps": steps["up"]["mean"] * 1e12, "step_mean_down_ps": steps["down"]["mean"] * 1e12,
        "step_peak_up_ps": steps["up"]["peak"] * 1e12, "step_peak_down_ps": steps["down"]["peak"] * 1e12,
        "step_move_share": share, "band": runs["band"], "code": runs["code"],
        "cpu_s": earlier + ngspice_cpu() - cpu_before + time.process_time() - started,
    })
    np.savez(workdir / "phase_noise.npz", frequency=frequency,
             free_dco=dco_free, free_bias=bias, carrier=1 / isf["period"],
             **{name: values for name, values in spectra.items()})
    log(f"jitter {LABEL}: {figures['jitter_rms_ps']:.2f} ps rms, 10 kHz to 31.25 MHz")
    return figures


def ngspice_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
