#!/usr/bin/env python3
"""Logic bench around the loop model."""
import argparse
import importlib
import json
import os
import re
import resource
import subprocess
import sys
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
IMAGES = {"product": 13, "short_readings": 10}
CORNERS = ("tt", "ss_hot", "ff_cold")

# Run the cocotb tests as two simulations side by side, of about equal CPU; the second takes every test that the
# first does not name, so that a new test always runs somewhere
GROUPS = {
    "restart": [f"{test}/corner={corner}" for test in ("restart_timing", "ratio_write_bias_wait") for corner in CORNERS],
}
REST = "others"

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


def group_runs(group):
    """The (image, test filter) pairs that one group simulates, in order."""
    named = "|".join(re.escape(f"{MODULE}.{test}") for tests in GROUPS.values() for test in tests)
    if group in GROUPS:
        return [("product", "^(?:" + "|".join(re.escape(f"{MODULE}.{test}") for test in GROUPS[group]) + ")$")]
    if group == REST:
        return [("product", rf"^(?!.*(?:{SHORT_CASES}))(?!(?:{named})$)"), ("short_readings", rf"^(?=.*(?:{SHORT_CASES}))")]
    raise ValueError(f"no group {group}")


def run_group(folder, group, cases, only):
    """Simulate one group's tests in Icarus from the images already built; return the exit status."""
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(CASE_DIR))
    status = 0
    for image, selection in group_runs(group):
        runner = get_runner("icarus")
        environment = {"LOGIC_BENCH_RESULTS": str(folder / f"cases_{group}.jsonl"), "LOGIC_BENCH_ROOT": str(cases),
                       "LOGIC_BENCH_FRAMES_LOG2": str(IMAGES[image])}
        selected = f"^(?=.*(?:{only}))" + selection[1:] if only else selection
        log(f"group {group}: running the cases of the {image} image in Icarus")
        try:
            runner.test(test_module=MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder / f"sim_{image}", test_dir=CASE_DIR,
                        extra_env=environment, results_xml=str(folder / f"results_{group}_{image}.xml"),
                        log_file=folder / f"sim_{group}_{image}.log", test_filter=selected, seed=1)
        except SystemExit as error:
            log(f"group {group}: the simulation of the {image} image ended with {error.code}")
            status = 1
    return status


def merged(folder):
    """Every group's results, in the order of the groups; a group that wrote nothing adds nothing."""
    texts = []
    for group in list(GROUPS) + [REST]:
        path = folder / f"cases_{group}.jsonl"
        texts.append(path.read_text() if path.exists() else "")
    return "".join(text if text.endswith("\n") or not text else text + "\n" for text in texts)


def run_cases(folder, cases, only):
    """Build both images, run the groups side by side and echo each result as it lands; return the merged results."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv")) + [CASE_DIR / f"{TOP}.sv"]
    for image, frames_log2 in IMAGES.items():
        log(f"compiling {len(sources)} sources with FRAMES_LOG2 = {frames_log2}")
        get_runner("icarus").build(sources=sources, hdl_toplevel=TOP, build_dir=folder / f"sim_{image}",
                                   timescale=("1ns", "1ps"), parameters={"FRAMES_LOG2": frames_log2}, always=True,
                                   log_file=folder / f"build_{image}.log")

    # Start one process a group; each appends its records to its own file
    groups = list(GROUPS) + [REST]
    for group in groups:
        (folder / f"cases_{group}.jsonl").write_text("")
    command = [sys.executable, str(Path(__file__).resolve()), "--cases", str(cases), "--out", str(folder)]
    command += ["--only", only] if only else []
    started = time.time()
    running = {}
    for group in groups:
        process = subprocess.Popen(command + ["--group", group])
        running[process.pid] = (group, process)
        log(f"group {group} started as process {process.pid}")

    # Echo the records as they land and reap each group with its own CPU time
    shown = {group: 0 for group in groups}
    usage = {}
    while True:
        for pid, (group, process) in list(running.items()):
            done, code, rusage = os.wait4(pid, os.WNOHANG)
            if done:
                usage[group] = (rusage.ru_utime + rusage.ru_stime, time.time() - started, os.waitstatus_to_exitcode(code))
                process.returncode = usage[group][2]
                del running[pid]
        for group in groups:
            text = (folder / f"cases_{group}.jsonl").read_text()
            lines = text[:text.rfind("\n") + 1].splitlines()
            for line in lines[shown[group]:]:
                record = parse_line(line)
                print(f"case {record['case']}: {record['status']} ({record['cpu_s']} s): {record['detail']}", flush=True)
            shown[group] = len(lines)
        if not running:
            break
        time.sleep(1)

    # Say where the CPU went
    for group in groups:
        cpu, wall, code = usage[group]
        records = [parse_line(line) for line in (folder / f"cases_{group}.jsonl").read_text().splitlines() if line.strip()]
        in_cases = sum(float(record.get("cpu_s", 0)) for record in records)
        print(f"group {group}: {len(records)} cases, {in_cases:.1f} s of CPU in its cases, {cpu:.1f} s of CPU, "
              f"{wall:.0f} s of wall time", flush=True)
        if code:
            log(f"group {group} ended with exit status {code}")
    return merged(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=str(ROOT), help="folder that holds tests/cases with the model's parameters")
    parser.add_argument("--only", help="regular expression of the cocotb tests to run, for development; the figures then cover only these")
    parser.add_argument("--out", help="run folder when signoff gives none (default build/logic)")
    parser.add_argument("--group", choices=list(GROUPS) + [REST], help=argparse.SUPPRESS)
    args = parser.parse_args()

    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    if args.group:
        return run_group(folder, args.group, Path(args.cases), args.only)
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
