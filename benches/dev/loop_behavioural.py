#!/usr/bin/env python3
"""Development loop with behavioural blocks around the loop logic in d_cosim (not a product bench)."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hunker_tick import cosim, lock, loop_deck, ngspice  # noqa: E402

VDD = 1.8
LEAVES = {"dco": ["bias_ref", "fine_dac", "dco_core", "dco_restore", "clk_buffer"], "divider": ["tspc23"],
          "tdc": ["tdc_stage", "sense_ff"], "characterizer": ["bias_ref", "tdc_stage", "sense_ff", "charge_pump", "comparator", "integrator"]}


def log(message):
    print(message, file=sys.stderr, flush=True)


def prologue(transistors):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             ".temp 25", f".param vdd={VDD}"]
    leaves = sorted({leaf for block in transistors for leaf in LEAVES.get(block, [])})
    lines += [f".include {ROOT / 'spice' / leaf}.spice" for leaf in leaves]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", default="", help="comma-separated blocks on transistors: divider,tdc,characterizer")
    parser.add_argument("--cycles", type=int, default=120, help="reference cycles to simulate")
    parser.add_argument("--f-mid", type=float, default=1.0e9, help="DCO frequency at fine code 512, Hz")
    parser.add_argument("--gain", type=float, default=0.3e9 / 1024, help="DCO gain, Hz per fine code")
    parser.add_argument("--gain-error", type=float, default=1.0, help="factor on the inverse gain register")
    parser.add_argument("--step", type=float, default=40e-12, help="TDC step, s")
    parser.add_argument("--skew", type=float, default=None, help="zero-code skew, s (default half a behavioural step)")
    parser.add_argument("--preset-offset", type=int, default=5, help="preset code less the code for 1.0 GHz")
    parser.add_argument("--phase-error", type=float, default=300e-12, help="divided edge lead at loop start, s")
    parser.add_argument("--max-step", type=float, default=5e-12, help="largest time step, s")
    parser.add_argument("--options", default="method=trap klu", help="ngspice options line")
    parser.add_argument("--workdir", default=str(ROOT / "build/dev/loop/behavioural"))
    args = parser.parse_args()

    transistors = tuple(block for block in args.transistors.split(",") if block)
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    preset = 512 + args.preset_offset
    f_preset = args.f_mid + args.gain * (preset - 512)
    reference_delay = 1e-9

    # Place the divided edge that meets the first filtered sample early by the phase error
    first_sample = reference_delay + loop_deck.REFERENCE_EDGE / 2 + loop_deck.PRESET_CYCLES * loop_deck.PERIOD
    phase0 = loop_deck.RATIO * (loop_deck.PRESET_CYCLES + 1) - f_preset * (first_sample - args.phase_error)

    setup = loop_deck.LoopSetup(
        vdd=VDD, band=0, preset_code=preset, step_ratio=round(args.step / loop_deck.PERIOD * 2**20),
        gain_inverse=round(loop_deck.REFERENCE / args.gain * args.gain_error * 64),
        reference_delay=reference_delay, stop=args.cycles * loop_deck.PERIOD, max_step=args.max_step,
        transistors=transistors, prologue=prologue(transistors), f_mid=args.f_mid, gain=args.gain,
        ic={} if "dco" in transistors else {"phase": phase0},
        title="Development loop with behavioural blocks, not a product bench", tdc_step=args.step, options=args.options, table="loop_behavioural.txt")

    log("compiling the logic")
    parameters = loop_deck.logic_parameters(setup)
    if "tdc" in transistors:
        cosim.compile_logic(workdir / setup.image, parameters)
    else:
        parameters.pop("PRESET_CYCLES")
        parameters["STEP_NS"] = args.step * 1e9
        sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/loop_cosim.sv"] + \
            sorted((ROOT / "benches/dev").glob("*.sv"))
        cosim.compile_verilog(sources, "loop_dev", workdir / setup.image, parameters)

    log(f"running {args.cycles} reference cycles, transistors: {', '.join(transistors) or 'none'}")
    _, text = ngspice.run(loop_deck.build(setup), workdir, "loop_behavioural", tolerate=loop_deck.TIME_REVERSAL)
    log(f"ngspice finished, {loop_deck.time_reversals(text)} time reversals in the logic shim")

    # Judge lock from the edges at the TDC inputs
    table = cosim.read_table(workdir / setup.table, loop_deck.table_names(setup))
    reference_edges = lock.crossings(table["time"], table["ref"], VDD / 2)
    divided_edges = lock.crossings(table["time"], table["div_clk"], VDD / 2)
    skew = args.step / 2 if args.skew is None else args.skew
    errors, counts = lock.phase_errors(reference_edges, divided_edges, loop_deck.PERIOD, skew=skew)
    limit = 2 * args.step
    start = loop_deck.PRESET_CYCLES
    settle = lock.settle_cycle(errors, counts, limit, start)
    locked = lock.locked_cycles(errors, counts, limit)
    code = cosim.bits_to_code(table, "fine", loop_deck.FINE_BITS, VDD)
    codes = lock.codes_at(table["time"], code, reference_edges + loop_deck.PERIOD / 2)
    lock.write_cycles(workdir / "lock_cycles.csv", reference_edges, errors, counts, codes, args.step)

    log(f"first filtered sample error {errors[start] * 1e12:.1f} ps, preset code {preset}")
    print(f"locked_cycles = {locked}")
    print(f"settle_cycles = {settle if settle is not None else -1}")
    print(f"fine_code_locked = {np.mean(codes[-locked:]) if locked else -1:.2f}")
    print(f"mean_error_ps = {np.nanmean(errors[-32:]) * 1e12:.2f}")
    return 0 if locked >= 32 else 1


if __name__ == "__main__":
    sys.exit(main())
