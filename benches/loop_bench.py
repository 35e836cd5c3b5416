#!/usr/bin/env python3
"""Closed loop on transistors."""
import argparse
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

# Set one thread before numpy loads: OpenBLAS starts a thread a core in every bench, and the benches run side by side
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hunker_tick import agreement, cosim, lock, loop_deck, ngspice, tdc  # noqa: E402
from hunker_tick.ngspice import cpu_seconds, log  # noqa: E402

TARGET = 1.0e9
LOW_CODE, HIGH_CODE = 205, 819
PHASE_ERROR = 300e-12
LOCK_STEPS = 2
FIRST_DELAY = 10e-9
EARLIEST_REFERENCE = 2e-9

LIMITS = ROOT / "signoff/hunker_tick.limits.toml"

# Every corner of the configuration takes the two-run form; the whole run on transistors, 45 cycles at tt,
# takes over twice the CPU and runs outside CI (`make loop`)
WHOLE_RUN_CORNERS = ()

# Preset cycles, up to 12 cycles to settle from the start error, and 32 in lock. The whole run at tt
# settled in 8 cycles, and the settling run at ss_hot in 8, so 12 leaves a few cycles in hand
LOCK_ROW = 32
SETTLE_ALLOWANCE = 12
CYCLES = loop_deck.PRESET_CYCLES + SETTLE_ALLOWANCE + LOCK_ROW
# The settling run is cheaper, so it keeps 3 more cycles in hand
SETTLING_CYCLES = CYCLES + 3
SETTLING_STEP = 100e-12
# Blocks on transistors in the settling run. The characterizer is left out, because its first reading
# ends thousands of reference cycles after the start, and it doubled the CPU of the run at ff_cold
SETTLING_BLOCKS = ("tdc",)
# The short run: preset cycles, then 10 cycles at the preset code after a phase step of 1.75 TDC steps
# from zero error. A step of one TDC step moves the code by about one code at the proportional gain,
# within the TDC's quantisation and dither, so the step is as large as the lock window of 2 steps
# allows with a quarter step to spare
SHORT_CYCLES = loop_deck.PRESET_CYCLES + 10
SHORT_STEP_STEPS = 1.75
TRANSFER_POINTS = 12
TRANSFER_PARTS = 2

# Cycles from the first filtered sample over which the model's response is compared
COMPARED_CYCLES = 16

# The model's oscillator: a least-squares parabola through the band's readings. The readings scatter
# by 0.01% to 0.03%, as much as one code moves them, and the readings near the preset lie a few codes apart
CURVE_ORDER = 2
CURVE_POINTS = 9

# Filter gains of the product, for the sign of the short run's correction
PROPORTIONAL = 0.135
INTEGRAL = 0.008

# Oscillator runs long enough for 17 rising edges at the slowest band and near the target. Band 0, the
# fastest, needs no more than a reading near the target
BAND_END_STOP = 36e-9
NEAR_TARGET_STOP = 24e-9

DCO_DECK = """* DCO at one band and fine code
{prologue}
{fixture}
vsupply vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
{sources}
xdco vdd 0 vdd_aux {band} {fine} ibias_n ibias_p clk_out div_in dco_fixture
cw_div_in div_in 0 10f $ divider input, its first inverter and 20 um of wire
.ic v(xdco.xcore.n1)=0
.option {options}
.control
tran {step} {stop} 0 {step}
* skip the first periods, which run short while the starving gates settle
meas tran t_first when v(clk_out)={half} rise=8
meas tran t_last when v(clk_out)={half} rise=16
let frequency = 8 / (t_last - t_first)
if t_last > t_first
  echo "frequency = $&frequency"
end
.endc
.end
"""


def code_sources(name, width, value, vdd):
    lines = []
    for k in range(width):
        level = vdd * ((value >> k) & 1)
        lines.append(f"v{name}{k} {name}{k}_source 0 {level}")
        lines.append(f"r{name}{k} {name}{k}_source {name}{k} 1k")
    return "\n".join(lines)


class Bench:
    def __init__(self, settings, workdir):
        self.settings = settings
        self.vdd = settings["vdd"]
        self.workdir = Path(workdir)
        netlist = settings["netlist"].read_text()
        fixture = (ROOT / "benches/dco_fixture.spice").read_text()
        match = re.search(r"^\.subckt dco_fixture .*?^\.ends", fixture, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ngspice.SimulationError("the oscillator fixture holds no dco_fixture subcircuit")
        # Take the fixture's own subcircuit alone, since the corner's netlist already holds its blocks
        self.fixture = match.group(0)
        self.defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE)}
        kit = sorted({name.lower() for text in (netlist, self.fixture) for name in loop_deck.KIT_CELL.findall(text)})
        self.prologue = ngspice.prologue(settings)
        self.dco_prologue = self.prologue + ngspice.kit_cells([name for name in kit if name not in self.defined])
        self.netlist = netlist
        self.readings = {}

    def frequency(self, band, code, stop=NEAR_TARGET_STOP):
        """DCO frequency at one band and fine code, through the oscillator fixture."""
        sources = code_sources("band", loop_deck.BAND_BITS, band, self.vdd) + "\n" + \
            code_sources("fine", loop_deck.FINE_BITS, code, self.vdd)
        deck = DCO_DECK.format(
            prologue=self.dco_prologue, fixture=self.fixture, vdd=self.vdd, sources=sources,
            band=loop_deck.bus("band", loop_deck.BAND_BITS), fine=loop_deck.bus("fine", loop_deck.FINE_BITS),
            step=loop_deck.MAX_STEP, stop=stop, half=self.vdd / 2, options=loop_deck.OPTIONS)
        figures, _ = ngspice.run(deck, self.workdir / "dco", f"dco_{band}_{code}")
        if "frequency" not in figures:
            raise ngspice.SimulationError(f"no oscillation at band {band}, code {code}")
        log(f"band {band} code {code}: {figures['frequency'] / 1e6:.2f} MHz")
        self.readings[(band, code)] = figures["frequency"]
        return figures["frequency"]

    def curve(self, band):
        """The readings of one band near the target as (code, frequency) pairs in rising code."""
        points = sorted((code, value) for (read, code), value in self.readings.items() if read == band)
        if len(points) < 2:
            raise ngspice.SimulationError(f"band {band} has {len(points)} readings, too few for a curve")
        if any(second[1] <= first[1] for first, second in zip(points, points[1:])):
            raise ngspice.SimulationError(f"the readings of band {band} do not rise with the code: {points}")
        return tuple(points)

    def band_in_use(self):
        """The band whose mid code is nearest the target, searched from the linear period against band."""
        middle = {0: self.frequency(0, 512), 31: self.frequency(31, 512, stop=BAND_END_STOP)}
        slope = (1 / middle[31] - 1 / middle[0]) / 31
        best = int(np.clip(round((1 / TARGET - 1 / middle[0]) / slope), 0, 31))
        if best not in middle:
            middle[best] = self.frequency(best, 512)

        # Step towards the target while the neighbour comes nearer; a higher band is slower
        while True:
            neighbour = best + (1 if middle[best] > TARGET else -1)
            if not 0 <= neighbour <= 31:
                return best, middle[best]
            if neighbour not in middle:
                middle[neighbour] = self.frequency(neighbour, 512)
            if abs(middle[neighbour] - TARGET) >= abs(middle[best] - TARGET):
                return best, middle[best]
            best = neighbour

    def gain_reading(self, band):
        """Frequencies at 20% and 80% of the fine range, as the product's two-code reading takes them."""
        low = self.frequency(band, LOW_CODE)
        high = self.frequency(band, HIGH_CODE)
        if high <= low:
            raise ngspice.SimulationError(f"fine code does not raise the frequency at band {band}")
        gain = (high - low) / (HIGH_CODE - LOW_CODE)
        return gain, low, high

    def code_for_target(self, band, low, high, gain):
        """Fine code nearest the target, from the two-code line and then secants on the measured curve.

        The tuning curve bows, so the line alone can miss the target by nearly 1% of f, which the
        integral path would take some 60 reference cycles to remove.
        """
        measured = {LOW_CODE: low, HIGH_CODE: high}
        code = int(np.clip(round(LOW_CODE + (TARGET - low) / gain), 0, 1023))
        for _ in range(3):
            if code in measured:
                break
            measured[code] = self.frequency(band, code)
            if abs(measured[code] - TARGET) <= gain / 2:
                break

            # Draw the secant to the reading on the target's far side
            other = LOW_CODE if measured[code] > TARGET else HIGH_CODE
            slope = (measured[code] - measured[other]) / (code - other)
            if slope <= 0:
                raise ngspice.SimulationError(f"the tuning curve of band {band} falls near code {code}")
            code = int(np.clip(round(code + (TARGET - measured[code]) / slope), 0, 1023))
        best = min(measured, key=lambda key: abs(measured[key] - TARGET))
        return best, measured[best]


def run_form(corner, whole=False, limits=LIMITS):
    """The run form of a corner of the configuration: "whole" or "two-run".

    The form is chosen by the corner's name, or is the whole run where the caller asks for it.
    """
    with open(limits, "rb") as limits_file:
        names = [entry.get("name") for entry in tomllib.load(limits_file).get("corner", [])]
    if corner not in names:
        raise lock.MeasurementError(f"corner {corner} is not one of the configuration's corners {names}")
    return "whole" if whole or corner in WHOLE_RUN_CORNERS else "two-run"


RUSAGE = {"iterations": "Total iterations", "transient_iterations": "Transient iterations",
          "points": "Accepted timepoints", "rejected": "Rejected timepoints",
          "analysis_s": "Total analysis time (seconds)", "transient_s": "Transient analysis time"}


def run_statistics(text):
    """Newton iterations, time points and analysis time of a run, from the log's rusage lines."""
    values = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"^{re.escape(label)} = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
        if not match:
            raise ngspice.SimulationError(f"the run's log holds no '{label}'")
        values[key] = float(match.group(1))
    return values


def describe_run(name, text):
    """Log where a loop run's time went: operating point, transient, iterations a time point.

    ngspice's analysis timers count elapsed time, so the operating point is given as its share of them.
    """
    stats = run_statistics(text)
    operating = stats["iterations"] - stats["transient_iterations"]
    share = 1 - stats["transient_s"] / stats["analysis_s"] if stats["analysis_s"] > 0 else 0.0
    log(f"{name}: operating point {operating:.0f} iterations ({share * 100:.0f}% of the analysis), "
        f"transient {stats['transient_iterations']:.0f} iterations for {stats['points']:.0f} points "
        f"({stats['transient_iterations'] / max(stats['points'], 1):.2f} a point, {stats['rejected']:.0f} rejected)")


def logged_cpu(folder):
    """CPU seconds of every ngspice run whose log lies in the folder."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise ngspice.SimulationError(f"{folder} holds no run's log")
    return sum(ngspice.run_cpu(path.read_text(errors="replace")) for path in logs)


def run_loop(setup, workdir, name):
    """One loop run; returns its table and the CPU time of ngspice."""
    _, text = ngspice.run(loop_deck.build(setup), workdir, name, tolerate=loop_deck.TIME_REVERSAL)
    cpu = ngspice.run_cpu(text)
    describe_run(name, text)
    reversals = loop_deck.time_reversals(text)
    if reversals:
        log(f"{reversals} time reversals in the logic shim, each at a rejected time point")
    table = cosim.read_table(Path(workdir) / setup.table, loop_deck.table_names(setup))
    complete(table, setup)
    return table, cpu


def run_placement(setup, workdir, name):
    """A placement run; returns its table of ref and div_clk and its CPU time."""
    _, text = ngspice.run(loop_deck.placement_deck(setup), workdir, name)
    cpu = ngspice.run_cpu(text)
    table = cosim.read_table(Path(workdir) / setup.table, ["ref", "div_clk"])
    complete(table, setup)
    return table, cpu


def complete(table, setup):
    """Refuse a table that stops short of the run's end."""
    if table["time"][-1] < setup.stop - setup.max_step:
        raise lock.MeasurementError(f"{setup.table} ends at {table['time'][-1] * 1e9:.3f} ns, "
                                    f"before the run's end at {setup.stop * 1e9:.3f} ns")


def reference_delay(table, vdd, delay, skew, lead=PHASE_ERROR):
    """Reference delay that puts a divided edge `lead` early at the first filtered sample.

    The loop is open until then, so the divided edges of the placement run hold for the loop run. The
    edge taken is the first that allows a first reference edge no earlier than EARLIEST_REFERENCE, so
    the start of the oscillator and divider is part of the placement. Returns the delay and the divided
    period there.
    """
    reference_edges = lock.crossings(table["time"], table["ref"], vdd / 2)
    divided_edges = lock.crossings(table["time"], table["div_clk"], vdd / 2)
    if reference_edges.size < 1 or divided_edges.size < 2:
        raise lock.MeasurementError("the placement run shows too few edges to place the phase")
    offset = reference_edges[0] - delay
    delays = divided_edges + skew + lead - loop_deck.PRESET_CYCLES * loop_deck.PERIOD - offset
    usable = np.nonzero(delays >= EARLIEST_REFERENCE)[0]
    if usable.size == 0:
        raise lock.MeasurementError("the placement run ends before a divided edge that can be placed")
    edge = max(usable[0], 1)
    return delays[usable[0]], divided_edges[edge] - divided_edges[edge - 1]


def place(setup, workdir, name, skew, lead):
    """Run the placement of one loop run and set its reference delay and stop; returns the divided period and CPU."""
    setup.reference_delay = FIRST_DELAY
    setup.stop = EARLIEST_REFERENCE + (loop_deck.PRESET_CYCLES + 2.5) * loop_deck.PERIOD
    setup.table = f"{name}.txt"
    table, cpu = run_placement(setup, workdir, name)
    setup.reference_delay, period = reference_delay(table, setup.vdd, FIRST_DELAY, skew, lead)
    log(f"{name}: divided period {period * 1e9:.4f} ns at code {setup.preset_code}, reference delay "
        f"{setup.reference_delay * 1e9:.3f} ns")
    return period, cpu


def logic_outputs(table, setup, reference_edges):
    """Refuse a run in which the logic's band or ratio leaves the manual setting."""
    instants = reference_edges + loop_deck.PERIOD / 4
    for name, width, wanted in (("band", loop_deck.BAND_BITS, setup.band),
                                ("ratio", loop_deck.RATIO_BITS, loop_deck.RATIO)):
        values = lock.codes_at(table["time"], cosim.bits_to_code(table, name, width, setup.vdd), instants)
        if np.any(values != wanted):
            raise lock.MeasurementError(f"the logic drives {name} {sorted(set(values.astype(int)))}, not {wanted}")


def judge(table, setup, step, skew, cycles):
    """Lock figures of a completed loop run, judged from the edges at the TDC inputs."""
    vdd = setup.vdd
    reference_edges = lock.crossings(table["time"], table["ref"], vdd / 2)
    divided_edges = lock.crossings(table["time"], table["div_clk"], vdd / 2)
    if reference_edges.size != cycles:
        raise lock.MeasurementError(f"the run holds {reference_edges.size} reference edges, not {cycles}")
    logic_outputs(table, setup, reference_edges)
    errors, counts = lock.phase_errors(reference_edges, divided_edges, loop_deck.PERIOD, skew=skew)
    start = loop_deck.PRESET_CYCLES
    if not np.isfinite(errors[start]):
        raise lock.MeasurementError(f"{counts[start]} divided edges at the first filtered sample")
    limit = LOCK_STEPS * step
    code = cosim.bits_to_code(table, "fine", loop_deck.FINE_BITS, vdd)
    # Take each cycle's code a quarter period after its edge, away from the falling edge that registers it
    codes = lock.codes_at(table["time"], code, reference_edges + loop_deck.PERIOD / 4)
    locked = lock.locked_cycles(errors, counts, limit)
    figures = {"locked_cycles": locked, "start_error_ps": errors[start] * 1e12}
    settle = lock.settle_cycle(errors, counts, limit, start)
    if settle is not None:
        figures["settle_cycles"] = settle

    # Take power and duty over the locked cycles after the first filtered sample
    held = min(locked, cycles - start)
    if held >= 2:
        figures["fine_code_locked"] = float(np.mean(codes[-held:]))
        figures["error_locked_ps"] = float(np.mean(errors[-held:])) * 1e12
        figures["error_rms_ps"] = float(np.sqrt(np.mean(errors[-held:] ** 2))) * 1e12
        if "dco" in setup.transistors:
            window = (reference_edges[-held], table["time"][-1])
            figures["power_mw"] = lock.average_power(table["time"], table["supply_current"], vdd, *window) * 1e3
            figures["duty_pct"] = lock.duty_cycle(table["time"], table["clk_out"], vdd / 2, *window) * 100
    return figures, (reference_edges, errors, counts, codes)


def correction(errors, codes, preset_code, start, lag, proportional=PROPORTIONAL, integral=INTEGRAL):
    """Correlation of the code's move from its preset with the filter's response to the measured errors.

    The code sampled at cycle k answers the errors up to cycle k - lag. A negative figure means that the
    code moves against the error, the right sign for a positive error meaning a fast DCO.
    """
    errors = np.asarray(errors, dtype=float)[start:]
    if errors.size <= lag + 1 or not np.all(np.isfinite(errors)):
        raise lock.MeasurementError("the short run needs one divided edge in every cycle after the first filtered sample")
    response = proportional * errors + integral * np.cumsum(errors)
    moves = np.asarray(codes, dtype=float)[start + lag:] - preset_code
    response = response[:moves.size]
    scale = np.sqrt(np.sum(response**2) * np.sum(moves**2))
    if scale == 0:
        raise lock.MeasurementError("the code never left its preset in the short run")
    return float(np.sum(response * moves) / scale)


def short_lead(settled_error, step, steps=SHORT_STEP_STEPS, window=LOCK_STEPS):
    """Start error of the short run: a phase step of `steps` TDC steps from a settled phase error.

    The step points towards zero from the settled error (from zero error it leaves the divided edge
    early), so the start stays inside the lock window of `window` steps. A start outside it is refused.
    """
    if step <= 0 or steps <= 0:
        raise lock.MeasurementError("the short run's phase step needs a positive TDC step")
    lead = settled_error - steps * step if settled_error > 0 else settled_error + steps * step
    if abs(lead) > window * step:
        raise lock.MeasurementError(f"a start of {lead * 1e12:.1f} ps lies outside the lock window of "
                                    f"+-{window * step * 1e12:.1f} ps")
    return lead


def smooth_curve(readings, order=CURVE_ORDER, points=CURVE_POINTS):
    """Least-squares polynomial through a band's readings, sampled at evenly spaced codes.

    Readings a few codes apart differ by their scatter as much as by the gain, so a curve through
    each of them gives the model a local gain that is mostly scatter.
    """
    codes, frequencies = (np.asarray(values, dtype=float) for values in zip(*readings))
    if codes.size < 2:
        raise agreement.AgreementError("the model's oscillator needs at least two readings of the band")
    order = min(order, codes.size - 1)
    grid = np.round(np.linspace(codes.min(), codes.max(), points))
    fitted = np.polyval(np.polyfit(codes, frequencies, order), grid)
    if np.any(np.diff(fitted) <= 0):
        raise agreement.AgreementError("the fit through the band's readings does not rise at every code")
    return grid, fitted


def model_response(readings, tdc_values, setup, temperature, start_error, cycles):
    """Per-cycle phase error of the loop model from the run's presets and start error.

    The model's plant takes this corner's readings at the corner's temperature: the band in use
    through a smooth fit of the oscillator readings, and the TDC step, zero-code skew and dither shifts.
    """
    try:
        from model import loop as model_loop, plant
    except ImportError as error:
        raise agreement.AgreementError(f"the loop model cannot be imported: {error}") from error
    codes, frequencies = smooth_curve(readings)
    dco = plant.Dco.from_points(setup.band, codes, frequencies, temperature)
    tdc_model = plant.Tdc.from_values(*tdc_values)
    return model_loop.phase_response(None, temperature, setup.band, setup.preset_code, setup.step_ratio,
                                     setup.gain_inverse, start_error, cycles, ratio=loop_deck.RATIO,
                                     dco=dco, tdc=tdc_model)


def whole_run(bench, setup, workdir, step, skew, cycles):
    """The whole run on transistors; returns its figures, record and the CPU of its parts."""
    period, placement_cpu = place(setup, workdir, "placement", skew, PHASE_ERROR)
    setup.stop = setup.reference_delay + cycles * loop_deck.PERIOD
    setup.table = "loop.txt"
    log(f"running {cycles} reference cycles on transistors")
    table, cpu = run_loop(setup, workdir, "loop")
    log(f"transistor loop took {cpu:.0f} s of CPU, {cpu / cycles:.1f} s a reference cycle")
    figures, record = judge(table, setup, step, skew, cycles)
    figures["preset_offset_pct"] = (loop_deck.RATIO / period / TARGET - 1) * 100
    return figures, record, {"placement": placement_cpu, "whole run": cpu}


def settling_run(bench, setup, workdir, step, skew, cycles):
    """The settling run with the behavioural DCO and divider; returns its figures, record and CPU by part."""
    cpu = {}

    # Settle from the preset with the DCO through this corner's readings of the band in use. The deck
    # starts without an operating point, which it does not reach without the ring and divider (see the
    # failure note on the settling deck's operating point); its placement run starts the same way
    settling = loop_deck.LoopSetup(**{**setup.__dict__, "transistors": SETTLING_BLOCKS,
                                      "dco_curve": bench.curve(setup.band), "max_step": SETTLING_STEP,
                                      "ic": {"phase": loop_deck.RATIO / 4}, "uic": True,
                                      "title": "hunker_tick settling run, behavioural DCO and divider"})
    log("settling run: DCO through " + ", ".join(f"{c} {f / 1e6:.2f} MHz" for c, f in settling.dco_curve))
    _, cpu["settling placement"] = place(settling, workdir, "settling_placement", skew, PHASE_ERROR)
    settling.stop = settling.reference_delay + cycles * loop_deck.PERIOD
    settling.table = "settling.txt"
    log(f"running {cycles} reference cycles with the behavioural DCO and divider")
    table, cpu["settling run"] = run_loop(settling, workdir, "settling")
    log(f"settling run took {cpu['settling run']:.0f} s of CPU")
    figures, record = judge(table, settling, step, skew, cycles)
    return figures, record, cpu


def short_run(setup, workdir, step, skew, cycles, rtl):
    """The short run on transistors, started in lock; returns its figures and CPU by part.

    It starts from the preset code, which the gain reading puts within a code of the lock code, with
    the divided edge a phase step of SHORT_STEP_STEPS TDC steps from zero error.
    """
    cpu = {}
    short = loop_deck.LoopSetup(**{**setup.__dict__, "image": "short_cosim.vvp"})
    cosim.compile_logic(workdir / short.image, loop_deck.logic_parameters(short), rtl=rtl)
    lead = short_lead(0.0, step)
    period, cpu["short placement"] = place(short, workdir, "short_placement", skew, lead)
    short.stop = short.reference_delay + cycles * loop_deck.PERIOD
    short.table = "short.txt"
    log(f"short run: {cycles} reference cycles on transistors from code {short.preset_code}, {lead * 1e12:.1f} ps")
    table, cpu["short run"] = run_loop(short, workdir, "short")
    log(f"short run took {cpu['short run']:.0f} s of CPU")
    figures, (_, errors, counts, codes) = judge(table, short, step, skew, cycles)
    start = loop_deck.PRESET_CYCLES
    if np.any(counts[start:] != 1):
        raise lock.MeasurementError(f"the short run shows {counts[start:].tolist()} divided edges a cycle")
    sign = correction(errors, codes, short.preset_code, start, loop_deck.CODE_LAG)
    if sign >= 0:
        raise lock.MeasurementError(f"the short run's code follows the phase error (correlation {sign:.2f})")
    log(f"short run: one divided edge in each of {cycles - start} cycles, correction correlation {sign:.2f}")
    return {
        "power_mw": figures["power_mw"], "duty_pct": figures["duty_pct"],
        "short_start_error_ps": figures["start_error_ps"], "short_correction": sign,
        "short_preset_code": short.preset_code, "preset_offset_pct": (loop_deck.RATIO / period / TARGET - 1) * 100}, cpu


def two_runs(bench, setup, workdir, step, skew, settling_cycles, short_cycles, rtl):
    """The settling run with the behavioural DCO and divider, and beside it the short run on transistors."""

    # Run both at once, since neither needs the other; the short run is the longer at both corners
    with ThreadPoolExecutor(max_workers=2) as runs:
        short_job = runs.submit(short_run, setup, workdir, step, skew, short_cycles, rtl)
        settling_job = runs.submit(settling_run, bench, setup, workdir, step, skew, settling_cycles)
        figures, record, cpu = settling_job.result()
        short_figures, short_cpu = short_job.result()
    if "fine_code_locked" not in figures:
        log(f"the settling run ends with {figures['locked_cycles']} cycles in lock")
    figures.update(short_figures)
    cpu.update(short_cpu)
    return figures, record, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles of the whole run or of the settling run")
    parser.add_argument("--short-cycles", type=int, default=SHORT_CYCLES, help="reference cycles of the short run")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic's sources")
    parser.add_argument("--whole", action="store_true",
                        help="run the whole loop on transistors at any corner instead of the two-run form")
    args = parser.parse_args()

    settings = ngspice.corner()
    form = run_form(settings["name"], whole=args.whole)
    cycles = args.cycles or (CYCLES if form == "whole" else SETTLING_CYCLES)
    if min(cycles, args.short_cycles) <= loop_deck.PRESET_CYCLES + loop_deck.CODE_LAG:
        raise lock.MeasurementError(f"runs of {cycles} and {args.short_cycles} cycles end before the first correction")
    workdir = settings["dir"] / "loop_work"
    if workdir.exists():
        shutil.rmtree(workdir)
    bench = Bench(settings, workdir)
    if ".subckt" not in bench.netlist.lower():
        raise ngspice.SimulationError(f"{settings['netlist']} holds no cells")
    vdd = settings["vdd"]
    cpu = {}

    log(f"loop at {settings['name']}, {form} form: DCO band and gain, TDC dither and transfer")

    # Start the TDC's dither and transfer readings beside the oscillator's, since neither needs the other.
    # The transfer runs as two sweeps at once, so no TDC reading outlasts the oscillator's readings
    readings = ThreadPoolExecutor(max_workers=2)
    transfer_job = readings.submit(tdc.measure_transfer, settings, workdir / "tdc", points=TRANSFER_POINTS,
                                   parts=TRANSFER_PARTS)
    dither_job = readings.submit(tdc.measure_dither, settings, workdir / "tdc_dither")
    readings.shutdown(wait=False)

    # Read the oscillator at this corner as the band search and gain reading would
    before = cpu_seconds()
    band, _ = bench.band_in_use()
    gain, low, high = bench.gain_reading(band)
    gain_inverse = round(loop_deck.REFERENCE / gain * 64)
    interpolated = LOW_CODE + (TARGET - low) / gain
    preset_code, preset_frequency = bench.code_for_target(band, low, high, gain)
    log(f"band {band}, {gain / 1e3:.1f} kHz a code, line gives code {interpolated:.1f}, "
        f"preset {preset_code} at {preset_frequency / 1e6:.2f} MHz")

    # Take the TDC step as the characterizer's previous reading would give it
    transfer = transfer_job.result()
    wait([dither_job])
    readings_cpu = cpu_seconds() - before
    cpu["DCO readings"] = logged_cpu(workdir / "dco")
    cpu["TDC transfer"] = logged_cpu(workdir / "tdc")
    cpu["TDC dither reading"] = logged_cpu(workdir / "tdc_dither")
    log(f"the readings took {readings_cpu:.0f} s of CPU, of which ngspice "
        f"{cpu['DCO readings'] + cpu['TDC transfer'] + cpu['TDC dither reading']:.0f} s")
    step = transfer["step_ps"] * 1e-12
    skew = transfer["zero_skew_ps"] * 1e-12
    step_ratio = round(step / loop_deck.PERIOD * 2**20)

    setup = loop_deck.LoopSetup(
        vdd=vdd, band=band, preset_code=preset_code, step_ratio=step_ratio, gain_inverse=gain_inverse,
        reference_delay=FIRST_DELAY, stop=FIRST_DELAY, prologue=bench.prologue)
    texts = [bench.netlist]
    kit = loop_deck.kit_cell_names(setup, texts)
    kit += loop_deck.kit_cell_names(loop_deck.LoopSetup(**{**setup.__dict__, "transistors": SETTLING_BLOCKS}), texts)
    setup.prologue += ngspice.kit_cells([name for name in dict.fromkeys(kit) if name not in bench.defined])
    cosim.compile_logic(workdir / setup.image, loop_deck.logic_parameters(setup), rtl=args.rtl)

    if form == "whole":
        figures, record, run_cpu = whole_run(bench, setup, workdir, step, skew, cycles)
        run_names = {"locked_cycles": "whole run", "power_mw": "whole run", "duty_pct": "whole run"}
    else:
        figures, record, run_cpu = two_runs(bench, setup, workdir, step, skew, cycles, args.short_cycles, args.rtl)
        run_names = {"locked_cycles": "settling run", "power_mw": "short run", "duty_pct": "short run"}
    cpu.update(run_cpu)
    log(f"first filtered sample: {figures['start_error_ps']:.1f} ps, {figures['locked_cycles']} cycles in lock at the end")
    # Keep the lock plot's table for the whole run at tt, the run that the plot shows
    if settings["name"] == "tt" and form == "whole":
        path = ROOT / "build/loop/lock_tt.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        lock.write_cycles(path, *record, step)
        log(f"wrote {path}")

    # Compare the model's response with the run that settled from the 300 ps start
    before = cpu_seconds()
    try:
        shifts = dither_job.result()
        tdc_values = (step, skew, [shift * 1e-12 / step for shift in shifts])
        response = model_response(bench.curve(band), tdc_values, setup, settings["temp"],
                                  figures["start_error_ps"] * 1e-12, COMPARED_CYCLES)
        figures["model_error_pct"] = agreement.model_error_pct(record[1][loop_deck.PRESET_CYCLES:], response,
                                                               COMPARED_CYCLES)
        run_names["model_error_pct"] = run_names["locked_cycles"]
        log("cycle  transistor_ps  model_ps")
        for cycle, (measured, modelled) in enumerate(zip(record[1][loop_deck.PRESET_CYCLES:], response)):
            log(f"{cycle:5d}  {measured * 1e12:12.1f}  {modelled * 1e12:8.1f}")
    except Exception as error:  # noqa: BLE001
        # Keep the lock figures of a run that has been judged; the model's row fails for want of its figure
        log(f"model comparison failed, so the bench prints no model_error_pct: {type(error).__name__}: {error}")
    cpu["model comparison"] = cpu_seconds() - before

    # Print every figure only once the runs are judged
    figures.update({
        "cpu_s": cpu_seconds(), "band": band, "preset_code": preset_code,
        "preset_mhz": preset_frequency / 1e6, "gain_khz_per_code": gain / 1e3,
        "tdc_step_ps": step * 1e12, "tdc_zero_skew_ps": skew * 1e12})
    for name, run in run_names.items():
        if name in figures:
            log(f"{name} comes from the {run}")
    for part, seconds in cpu.items():
        log(f"CPU of the {part}: {seconds:.0f} s")
    figures.update({f"cpu_{re.sub(r'[^a-z]+', '_', part.lower()).strip('_')}_s": seconds for part, seconds in cpu.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, cosim.CosimError, lock.MeasurementError, tdc.DecodeError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
