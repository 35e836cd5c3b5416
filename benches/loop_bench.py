#!/usr/bin/env python3
"""Closed loop on transistors."""
import argparse
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hunker_tick import cosim, lock, loop_deck, ngspice, tdc  # noqa: E402
from hunker_tick.ngspice import log  # noqa: E402

TARGET = 1.0e9
LOW_CODE, HIGH_CODE = 205, 819
PHASE_ERROR = 300e-12
LOCK_STEPS = 2
FIRST_DELAY = 10e-9
EARLIEST_REFERENCE = 2e-9

# Preset cycles, up to 9 cycles to settle from the start error, and 32 in lock
CYCLES = 46
TRANSFER_POINTS = 12

# Oscillator runs long enough for 17 rising edges at the band ends and near the target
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
        return figures["frequency"]

    def band_in_use(self):
        """The band whose mid code is nearest the target, searched from the linear period against band."""
        middle = {band: self.frequency(band, 512, stop=BAND_END_STOP) for band in (0, 31)}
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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_loop(setup, workdir, name):
    """One transistor loop run; returns its table and the CPU time of ngspice."""
    before = cpu_seconds()
    _, text = ngspice.run(loop_deck.build(setup), workdir, name, tolerate=loop_deck.TIME_REVERSAL)
    cpu = cpu_seconds() - before
    reversals = loop_deck.time_reversals(text)
    if reversals:
        log(f"{reversals} time reversals in the logic shim, each at a rejected time point")
    table = cosim.read_table(Path(workdir) / setup.table, loop_deck.table_names(setup))
    complete(table, setup)
    return table, cpu


def run_placement(setup, workdir):
    """The placement run; returns its table of ref and div_clk."""
    ngspice.run(loop_deck.placement_deck(setup), workdir, "placement")
    table = cosim.read_table(Path(workdir) / setup.table, ["ref", "div_clk"])
    complete(table, setup)
    return table


def complete(table, setup):
    """Refuse a table that stops short of the run's end."""
    if table["time"][-1] < setup.stop - setup.max_step:
        raise lock.MeasurementError(f"{setup.table} ends at {table['time'][-1] * 1e9:.3f} ns, "
                                    f"before the run's end at {setup.stop * 1e9:.3f} ns")


def reference_delay(table, vdd, delay, skew):
    """Reference delay that puts the divided edge PHASE_ERROR early at the first filtered sample.

    The loop is open until then, so the divided edges of the placement run hold for the loop run.
    Returns the delay and the divided period at the preset.
    """
    reference_edges = lock.crossings(table["time"], table["ref"], vdd / 2)
    divided_edges = lock.crossings(table["time"], table["div_clk"], vdd / 2)
    if reference_edges.size < 1 or divided_edges.size < 3:
        raise lock.MeasurementError("the placement run shows too few edges to place the phase")
    offset = reference_edges[0] - delay
    period = divided_edges[-1] - divided_edges[-2]
    first_sample = loop_deck.PRESET_CYCLES * loop_deck.PERIOD + offset
    wanted = divided_edges[-1] + skew + PHASE_ERROR - first_sample
    cycles = np.ceil((EARLIEST_REFERENCE - wanted) / period)
    return wanted + cycles * period, period


def judge(table, setup, step, skew, cycles):
    """Lock figures of a completed loop run, judged from the edges at the TDC inputs."""
    vdd = setup.vdd
    reference_edges = lock.crossings(table["time"], table["ref"], vdd / 2)
    divided_edges = lock.crossings(table["time"], table["div_clk"], vdd / 2)
    if reference_edges.size != cycles:
        raise lock.MeasurementError(f"the run holds {reference_edges.size} reference edges, not {cycles}")
    errors, counts = lock.phase_errors(reference_edges, divided_edges, loop_deck.PERIOD, skew=skew)
    start = loop_deck.PRESET_CYCLES
    if not np.isfinite(errors[start]):
        raise lock.MeasurementError(f"{counts[start]} divided edges at the first filtered sample")
    limit = LOCK_STEPS * step
    code = cosim.bits_to_code(table, "fine", loop_deck.FINE_BITS, vdd)
    codes = lock.codes_at(table["time"], code, reference_edges + loop_deck.PERIOD / 2)
    locked = lock.locked_cycles(errors, counts, limit)
    figures = {"locked_cycles": locked, "start_error_ps": errors[start] * 1e12}
    settle = lock.settle_cycle(errors, counts, limit, start)
    if settle is not None:
        figures["settle_cycles"] = settle

    # Take power and duty over the locked cycles only
    if locked >= 2:
        window = (reference_edges[-locked], table["time"][-1])
        figures["power_mw"] = lock.average_power(table["time"], table["supply_current"], vdd, *window) * 1e3
        figures["duty_pct"] = lock.duty_cycle(table["time"], table["clk_out"], vdd / 2, *window) * 100
        figures["fine_code_locked"] = float(np.mean(codes[-locked:]))
        figures["error_rms_ps"] = float(np.sqrt(np.mean(errors[-locked:] ** 2))) * 1e12
    return figures, (reference_edges, errors, counts, codes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the transistor run")
    args = parser.parse_args()
    if args.cycles <= loop_deck.PRESET_CYCLES:
        raise lock.MeasurementError(f"{args.cycles} cycles end before the first filtered sample")

    settings = ngspice.corner()
    workdir = settings["dir"] / "loop_work"
    if workdir.exists():
        shutil.rmtree(workdir)
    bench = Bench(settings, workdir)
    if ".subckt" not in bench.netlist.lower():
        raise ngspice.SimulationError(f"{settings['netlist']} holds no cells")
    vdd = settings["vdd"]

    # Read the oscillator at this corner as the band search and gain reading would
    log(f"loop at {settings['name']}: DCO band and gain")
    band, _ = bench.band_in_use()
    gain, low, high = bench.gain_reading(band)
    gain_inverse = round(loop_deck.REFERENCE / gain * 64)
    interpolated = LOW_CODE + (TARGET - low) / gain
    preset_code, preset_frequency = bench.code_for_target(band, low, high, gain)
    log(f"band {band}, {gain / 1e3:.1f} kHz a code, line gives code {interpolated:.1f}, "
        f"preset {preset_code} at {preset_frequency / 1e6:.2f} MHz")

    # Take the TDC step as the characterizer's previous reading would give it
    transfer = tdc.measure_transfer(settings, workdir / "tdc", points=TRANSFER_POINTS)
    step = transfer["step_ps"] * 1e-12
    skew = transfer["zero_skew_ps"] * 1e-12
    step_ratio = round(step / loop_deck.PERIOD * 2**20)

    setup = loop_deck.LoopSetup(
        vdd=vdd, band=band, preset_code=preset_code, step_ratio=step_ratio, gain_inverse=gain_inverse,
        reference_delay=FIRST_DELAY, stop=FIRST_DELAY + (loop_deck.PRESET_CYCLES + 1.5) * loop_deck.PERIOD,
        prologue=bench.prologue, table="placement.txt")
    kit = [name for name in loop_deck.kit_cell_names(setup, [bench.netlist]) if name not in bench.defined]
    setup.prologue += ngspice.kit_cells(kit)
    cosim.compile_logic(workdir / setup.image, loop_deck.logic_parameters(setup))

    # Place the phase from the open-loop cycles, then run the loop
    log("placing the phase error from the open-loop cycles")
    before = cpu_seconds()
    placement = run_placement(setup, workdir)
    placement_cpu = cpu_seconds() - before
    setup.reference_delay, divided_period = reference_delay(placement, vdd, FIRST_DELAY, skew)
    setup.stop = setup.reference_delay + args.cycles * loop_deck.PERIOD
    setup.table = "loop.txt"
    log(f"divided period {divided_period * 1e9:.4f} ns at the preset, reference delay "
        f"{setup.reference_delay * 1e9:.3f} ns")
    log(f"running {args.cycles} reference cycles on transistors")
    table, cpu = run_loop(setup, workdir, "loop")
    log(f"transistor loop took {cpu:.0f} s of CPU, {cpu / args.cycles:.1f} s a reference cycle")

    figures, record = judge(table, setup, step, skew, args.cycles)
    log(f"first filtered sample: {figures['start_error_ps']:.1f} ps, {figures['locked_cycles']} cycles in lock at the end")
    if settings["name"] == "tt":
        path = ROOT / "build/loop/lock_tt.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        lock.write_cycles(path, *record, step)
        log(f"wrote {path}")

    # Print every figure only once the run is judged
    figures.update({
        "cpu_s": cpu + placement_cpu, "band": band, "preset_code": preset_code,
        "preset_mhz": preset_frequency / 1e6, "gain_khz_per_code": gain / 1e3,
        "tdc_step_ps": step * 1e12, "tdc_zero_skew_ps": skew * 1e12,
        "preset_offset_pct": (loop_deck.RATIO / divided_period / TARGET - 1) * 100})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"bench took {cpu_seconds():.0f} s of CPU in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, cosim.CosimError, lock.MeasurementError, tdc.DecodeError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
