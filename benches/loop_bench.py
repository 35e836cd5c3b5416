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

from hunker_tick import cosim, lock, loop_deck, ngspice  # noqa: E402
from hunker_tick.ngspice import log  # noqa: E402

TARGET = 1.0e9
LOW_CODE, HIGH_CODE = 205, 819
PHASE_ERROR = 300e-12
LOCK_STEPS = 2
CYCLES = 72
FIRST_DELAY = 10e-9

DCO_DECK = """* DCO at one band and fine code
{prologue}
{fixture}
vsupply vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
{sources}
xdco vdd 0 vdd_aux {band} {fine} ibias_n ibias_p clk_out div_in dco_fixture
cw_div_in div_in 0 10f $ divider input, its first inverter and 20 um of wire
.ic v(xdco.xcore.n1)=0
.option method=trap
.control
tran {step} {stop} 0 {step}
meas tran t_first when v(clk_out)={half} rise=4
meas tran t_last when v(clk_out)={half} rise=24
let frequency = 20 / (t_last - t_first)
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
        kit = sorted({name.lower() for text in (netlist, self.fixture) for name in loop_deck.KIT_CELL.findall(text)})
        self.prologue = ngspice.prologue(settings)
        self.dco_prologue = self.prologue + ngspice.kit_cells(kit)
        self.netlist = netlist

    def frequency(self, band, code):
        """DCO frequency at one band and fine code, through the oscillator fixture."""
        sources = code_sources("band", loop_deck.BAND_BITS, band, self.vdd) + "\n" + \
            code_sources("fine", loop_deck.FINE_BITS, code, self.vdd)
        deck = DCO_DECK.format(
            prologue=self.dco_prologue, fixture=self.fixture, vdd=self.vdd, sources=sources,
            band=loop_deck.bus("band", loop_deck.BAND_BITS), fine=loop_deck.bus("fine", loop_deck.FINE_BITS),
            step=10e-12, stop=40e-9, half=self.vdd / 2)
        figures, _ = ngspice.run(deck, self.workdir / "dco", f"dco_{band}_{code}")
        if "frequency" not in figures:
            raise ngspice.SimulationError(f"no oscillation at band {band}, code {code}")
        log(f"band {band} code {code}: {figures['frequency'] / 1e6:.2f} MHz")
        return figures["frequency"]

    def band_in_use(self):
        """The band whose mid code is nearest the target, searched from the linear period against band."""
        middle = {}
        for band in (0, 31):
            middle[band] = self.frequency(band, 512)
        slope = (1 / middle[31] - 1 / middle[0]) / 31
        guess = int(np.clip(round((1 / TARGET - 1 / middle[0]) / slope), 0, 31))
        best = guess
        while True:
            for band in (best - 1, best, best + 1):
                if 0 <= band <= 31 and band not in middle:
                    middle[band] = self.frequency(band, 512)
            nearest = min((band for band in middle if abs(band - best) <= 1),
                          key=lambda band: abs(middle[band] - TARGET))
            if nearest == best:
                return best, middle[best]
            best = nearest

    def gain_reading(self, band):
        """Frequencies at 20% and 80% of the fine range, as the product's two-code reading takes them."""
        low = self.frequency(band, LOW_CODE)
        high = self.frequency(band, HIGH_CODE)
        if high <= low:
            raise ngspice.SimulationError(f"fine code does not raise the frequency at band {band}")
        gain = (high - low) / (HIGH_CODE - LOW_CODE)
        preset = LOW_CODE + (TARGET - low) / gain
        return gain, preset, low, high


def run_loop(setup, workdir, name):
    """One transistor loop run; returns its table and the CPU time of ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, text = ngspice.run(loop_deck.build(setup), workdir, name, tolerate=loop_deck.TIME_REVERSAL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    reversals = loop_deck.time_reversals(text)
    if reversals:
        log(f"{reversals} time reversals in the logic shim, each at a rejected time point")
    table = cosim.read_table(Path(workdir) / setup.table, loop_deck.table_names(setup))
    return table, cpu


def reference_delay(pre_table, vdd, delay, skew):
    """Reference delay that puts the divided edge PHASE_ERROR early at the first filtered sample.

    The loop is open until then, so the divided edges of the short first run hold for the long one.
    """
    reference_edges = lock.crossings(pre_table["time"], pre_table["ref"], vdd / 2)
    divided_edges = lock.crossings(pre_table["time"], pre_table["div_clk"], vdd / 2)
    if reference_edges.size < 1 or divided_edges.size < 3:
        raise ngspice.SimulationError("the first run shows too few edges to place the phase")
    offset = reference_edges[0] - delay
    period = divided_edges[-1] - divided_edges[-2]
    first_sample = loop_deck.PRESET_CYCLES * loop_deck.PERIOD + offset
    wanted = divided_edges[-1] + skew + PHASE_ERROR - first_sample
    cycles = np.ceil((FIRST_DELAY / 2 - wanted) / period)
    return wanted + cycles * period, period


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the transistor run")
    args = parser.parse_args()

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
    band, middle = bench.band_in_use()
    gain, preset, low, high = bench.gain_reading(band)
    preset_code = int(round(preset))
    if not 0 <= preset_code <= 1023:
        raise ngspice.SimulationError(f"the preset code {preset:.1f} lies outside the fine range")
    gain_inverse = round(loop_deck.REFERENCE / gain * 64)
    log(f"band {band}, {gain / 1e3:.1f} kHz a code, preset {preset:.1f}")

    # Take the TDC step as the characterizer's previous reading would give it
    from hunker_tick import tdc
    transfer = tdc.measure_transfer(settings, workdir / "tdc")
    step = transfer["step_ps"] * 1e-12
    skew = transfer["zero_skew_ps"] * 1e-12
    step_ratio = round(step / loop_deck.PERIOD * 2**20)

    setup = loop_deck.LoopSetup(
        vdd=vdd, band=band, preset_code=preset_code, step_ratio=step_ratio, gain_inverse=gain_inverse,
        reference_delay=FIRST_DELAY, stop=3.2 * loop_deck.PERIOD, prologue=bench.prologue, table="prerun.txt")
    setup.prologue += ngspice.kit_cells(loop_deck.kit_cell_names(setup, [bench.netlist]))
    cosim.compile_logic(workdir / setup.image, loop_deck.logic_parameters(setup))

    # Place the phase from a short open-loop run, then run the loop
    log("placing the phase error from the first cycles")
    pre_table, pre_cpu = run_loop(setup, workdir, "loop_prerun")
    setup.reference_delay, divided_period = reference_delay(pre_table, vdd, FIRST_DELAY, skew)
    setup.stop = setup.reference_delay + args.cycles * loop_deck.PERIOD
    setup.table = "loop.txt"
    log(f"divided period {divided_period * 1e9:.4f} ns at the preset, reference delay {setup.reference_delay * 1e9:.3f} ns")
    log(f"running {args.cycles} reference cycles on transistors")
    table, cpu = run_loop(setup, workdir, "loop")
    log(f"transistor loop took {cpu + pre_cpu:.0f} s of CPU, first run included")

    # Judge the run from the edges at the TDC inputs
    reference_edges = lock.crossings(table["time"], table["ref"], vdd / 2)
    divided_edges = lock.crossings(table["time"], table["div_clk"], vdd / 2)
    errors, counts = lock.phase_errors(reference_edges, divided_edges, loop_deck.PERIOD, skew=skew)
    limit = LOCK_STEPS * step
    start = loop_deck.PRESET_CYCLES
    locked = lock.locked_cycles(errors, counts, limit)
    settle = lock.settle_cycle(errors, counts, limit, start)
    code = cosim.bits_to_code(table, "fine", loop_deck.FINE_BITS, vdd)
    codes = lock.codes_at(table["time"], code, reference_edges + loop_deck.PERIOD / 2)
    if errors.size <= start:
        raise lock.MeasurementError(f"the run holds {errors.size} reference cycles, fewer than the preset")
    log(f"first filtered sample: {errors[start] * 1e12:.1f} ps, {locked} cycles in lock at the end")
    if settings["name"] == "tt":
        record = ROOT / "build/loop/lock_tt.csv"
        record.parent.mkdir(parents=True, exist_ok=True)
        lock.write_cycles(record, reference_edges, errors, counts, codes, step)
        log(f"wrote {record}")

    # Power and duty over the locked cycles
    if locked >= 2:
        window = (reference_edges[-locked], table["time"][-1])
        power = lock.average_power(table["time"], table["supply_current"], vdd, *window)
        duty = lock.duty_cycle(table["time"], table["clk_out"], vdd / 2, *window)
        print(f"power_mw = {power * 1e3:.3f}")
        print(f"duty_pct = {duty * 100:.2f}")
        print(f"fine_code_locked = {np.mean(codes[-locked:]):.2f}")
    print(f"locked_cycles = {locked}")
    print(f"settle_cycles = {settle if settle is not None else -1}")
    print(f"cpu_s = {cpu + pre_cpu:.0f}")
    print(f"band = {band}")
    print(f"preset_code = {preset_code}")
    print(f"gain_khz_per_code = {gain / 1e3:.2f}")
    print(f"tdc_step_ps = {step * 1e12:.2f}")
    print(f"tdc_zero_skew_ps = {skew * 1e12:.2f}")
    print(f"start_error_ps = {errors[start] * 1e12:.1f}")
    print(f"preset_offset_pct = {(loop_deck.RATIO / divided_period / TARGET - 1) * 100:.3f}")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"bench took {total.ru_utime + total.ru_stime:.0f} s of CPU in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, cosim.CosimError, lock.MeasurementError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
