"""Run ngspice decks under signoff's corner header and read their figures."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")
CPU_LINE = re.compile(r"^ngspice CPU time: ([0-9.]+) s$", re.MULTILINE)
ERRORS = re.compile(r"(^Error|error:|Simulation interrupted|Timestep too small|doAnalyses:)", re.IGNORECASE | re.MULTILINE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU time of this process and of the child runs it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def corner():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: missing " + ", ".join(missing))
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
    }


def prologue(settings, temp=None):
    """Deck lines that load the corner's models and the project's cells."""
    lines = [f".include {settings['header']}", f".include {settings['netlist']}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def kit_cells(names):
    """Subcircuit text of the named kit standard cells, read from the PDK's SPICE library.

    A command bench's netlist holds the project's cells only, so its decks add the kit cells they use.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    library = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in dict.fromkeys(names):
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise SimulationError(f"kit cell {name} is not in {library.name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def run_cpu(text):
    """CPU seconds of the ngspice run whose log text this is."""
    found = CPU_LINE.findall(text)
    if not found:
        raise SimulationError("the log holds no CPU time of its run")
    return float(found[-1])


def run(deck, workdir, name, tolerate=None):
    """Run one deck in batch mode; return the figures it printed as name = value.

    tolerate is a compiled pattern for log lines that look like errors but are known to be harmless.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # Replace the settings file whole, since runs side by side share a folder
    init = workdir / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        staged = workdir / f".spiceinit.{name}"
        staged.write_text(SPICEINIT)
        os.replace(staged, init)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)

    # Note the run's own CPU time, which the benches add up by part even when runs overlap
    with open(log_path, "a") as log_file:
        log_file.write(f"\nngspice CPU time: {usage.ru_utime + usage.ru_stime:.2f} s\n")
    text = log_path.read_text(errors="replace")
    checked = text if tolerate is None else "\n".join(line for line in text.splitlines() if not tolerate.search(line))
    if process.returncode != 0 or ERRORS.search(checked):
        raise SimulationError(f"ngspice failed on {deck_path} (exit {process.returncode}), see {log_path}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, text


def read_named_table(path, required, error=SimulationError, lower=False):
    """Columns of a wrdata table whose first line names them, refusing a missing, short or garbled table."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no table {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise error(f"{path.name} holds no rows")
    names = [name.lower() if lower else name for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as reason:
        raise error(f"{path.name}: {reason}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise error(f"{path.name}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise error(f"{path.name} holds a value that is not a number")
    table = {name: data[:, k] for k, name in enumerate(names)}
    missing = [name for name in required if name not in table]
    if missing:
        raise error(f"{path.name} lacks {', '.join(missing)}")
    return table
