#!/usr/bin/env python3
"""Logic bench around the loop model."""
import argparse
import importlib
import json
import os
import resource
import sys
import threading
import time
from pathlib import Path

# Set one thread for the simulator's Python, which inherits this environment and loads numpy with the model:
# OpenBLAS starts a thread a core in every bench, and the benches run side by side
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASE_DIR = ROOT / "tests/logic"
TOP = "logic_bench_top"
MODULE = "logic_cases"
STATUSES = ("pass", "fail", "error")

# The fallback cases read 1024 frames, a test setting of FRAMES_LOG2; every other case runs the product's 8192
SHORT_CASES = "replica_out_of_range|calibration_stuck"
IMAGES = (("product", 13, rf"^(?!.*(?:{SHORT_CASES}))"), ("short_readings", 10, rf"^(?=.*(?:{SHORT_CASES}))"))

CORNERS = ("tt", "ss_hot", "ff_cold")
CASES = [f"cold_start_{corner}_n{ratio}" for corner in CORNERS for ratio in (14, 16, 18)] + [
    "band_search_window_phase",
    "gain_bowed_curve",
    "normalisation_swap",
    "ratio_16_to_18",
    "ratio_16_to_14",
    "ratio_14_to_18",
    "replica_too_fast",
    "replica_too_slow",
    "calibration_stuck_0",
    "calibration_stuck_1",
    "integrator_start_0v",
    "integrator_start_vdd",
    "lock_loss_phase_jump",
    "lock_loss_frequency_step",
    "pull_in_band_step_up",
    "pull_in_band_step_down",
    "refused_writes",
    "bus_reset_reads",
    "bus_reset_ratio_write",
] + [f"restart_timing_{corner}" for corner in CORNERS] + [f"ratio_write_bias_wait_{corner}" for corner in CORNERS] + [
    f"target_out_of_reach_{corner}_{direction}" for corner in CORNERS for direction in ("fast", "slow")] + [
    "gain_read_reversed"] + [f"noise_hold_{corner}" for corner in CORNERS]


class ResultError(ValueError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def parse_line(line):
    """One case record of the results file: {"case", "status", "detail", ...}."""
    try:
        record = json.loads(line)
    except json.JSONDecodeError as error:
        raise ResultError(f"unreadable result line {line[:80]!r}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("case"), str) or record.get("status") not in STATUSES:
        raise ResultError(f"result line without a case name and a known status: {line[:80]!r}")
    return record


def summary(text, expected):
    """Failures of a whole run; raise if any case is missing, unknown, repeated or could not run."""
    records = [parse_line(line) for line in text.splitlines() if line.strip()]
    seen = {}
    for record in records:
        if record["case"] in seen:
            raise ResultError(f"case {record['case']} reported twice")
        seen[record["case"]] = record
    unknown = sorted(set(seen) - set(expected))
    if unknown:
        raise ResultError(f"cases outside the bench's list: {', '.join(unknown)}")
    missing = [name for name in expected if name not in seen]
    if missing:
        raise ResultError(f"cases that did not report: {', '.join(missing)}")
    # Count a case that could not run as failed, so the row stays failed while the other figures are judged
    errors = [name for name in expected if seen[name]["status"] == "error"]
    if errors:
        log(f"cases that could not run, counted as failed: {', '.join(errors)}")
    return sum(seen[name]["status"] in ("fail", "error") for name in expected)


def read_netlist():
    """Open the circuit netlist that signoff hands every command bench, though no cell of it acts here."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        if os.environ.get("SIGNOFF_DIR"):
            raise SystemExit("SIGNOFF_NETLIST is not set")
        return 0
    return len(Path(path).read_text())


def reset_unknowns(folder):
    """Unknown output bits after reset, from the logic's own Icarus reset test; None when it cannot run."""
    try:
        reset_test = importlib.import_module("hunker_tick.reset_test")
    except ModuleNotFoundError as error:
        log(f"no reset test: {error}")
        return None
    log("running the reset test")
    try:
        result = reset_test.run(workdir=folder)
    except reset_test.ResetTestError as error:
        log(f"the reset test could not run: {error}")
        return None
    (folder / "reset_test.log").write_text(result.log)
    log(f"reset test: {result.unknown_bits} unknown output bits")
    return result.unknown_bits


def run_cases(folder, cases, only):
    """Build the bench top with the RTL, run the cases in Icarus and echo each result as it lands."""
    from cocotb_tools.runner import get_runner

    results = folder / "cases.jsonl"
    results.write_text("")
    sys.path.insert(0, str(CASE_DIR))
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [CASE_DIR / f"{TOP}.sv"]
    shown = 0
    for name, frames_log2, selection in IMAGES:
        runner = get_runner("icarus")
        build = folder / f"sim_{name}"
        log(f"compiling {len(sources)} sources with FRAMES_LOG2 = {frames_log2}")
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                     parameters={"FRAMES_LOG2": frames_log2}, always=True, log_file=folder / f"build_{name}.log")
        environment = {"LOGIC_BENCH_RESULTS": str(results), "LOGIC_BENCH_ROOT": str(cases),
                       "LOGIC_BENCH_FRAMES_LOG2": str(frames_log2)}
        selected = f"^(?=.*(?:{only}))" + selection[1:] if only else selection
        outcome = {}

        def simulate():
            try:
                runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=CASE_DIR,
                            extra_env=environment, results_xml=str(folder / f"results_{name}.xml"),
                            log_file=folder / f"sim_{name}.log", test_filter=selected, seed=1)
            except SystemExit as error:
                outcome["exit"] = error.code
            except Exception as error:
                outcome["exit"] = f"{type(error).__name__}: {error}"

        log(f"running the cases of the {name} image in Icarus")
        thread = threading.Thread(target=simulate)
        thread.start()
        while True:
            alive = thread.is_alive()
            text = results.read_text()
            lines = text[:text.rfind("\n") + 1].splitlines()
            for line in lines[shown:]:
                record = parse_line(line)
                print(f"case {record['case']}: {record['status']} ({record['cpu_s']} s): {record['detail']}", flush=True)
            shown = len(lines)
            if not alive:
                break
            time.sleep(1)
        thread.join()
        if outcome.get("exit"):
            log(f"the simulation of the {name} image ended with {outcome['exit']}")
    return results.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=str(ROOT), help="folder that holds tests/cases with the model's parameters")
    parser.add_argument("--only", help="regular expression of the cocotb tests to run, for development; the figures then cover only these")
    parser.add_argument("--out", help="run folder when signoff gives none (default build/logic)")
    args = parser.parse_args()

    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    log(f"netlist of {read_netlist()} characters read")

    unknowns = reset_unknowns(folder)
    text = run_cases(folder, Path(args.cases), args.only)
    expected = CASES if not args.only else [json.loads(line)["case"] for line in text.splitlines() if line.strip()] or ["none"]
    status = 0
    try:
        failures = summary(text, expected)
    except ResultError as error:
        log(f"logic bench cannot judge its cases: {error}")
        failures, status = None, 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime + time.process_time()
    if failures is not None:
        print(f"cases = {len(expected)}")
        print(f"failures = {failures}")
    if unknowns is None:
        log("the reset test is missing, so reset_unknowns has no figure")
        status = 1
    else:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_s:.1f}")
    log(f"logic bench took {time.time() - start:.0f} s of wall time")
    return status


if __name__ == "__main__":
    sys.exit(main())
