"""Logic compilation for d_cosim and waveform tables from ngspice."""
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
IVLNG = "/usr/local/lib/ngspice/ivlng.so"


class CosimError(RuntimeError):
    pass


def compile_verilog(sources, top, image, parameters=None):
    """Compile SystemVerilog sources with Icarus into a vvp image for d_cosim."""
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    for name, value in (parameters or {}).items():
        command += ["-P", f"{top}.{name}={value}"]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError(f"iverilog failed on {top}:\n{result.stderr}")
    return Path(image)


def compile_logic(image, parameters, rtl=ROOT / "rtl"):
    """The product's logic in its deck wrapper, with the register reset values of one run."""
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "hunker_tick_logic.sv" for source in sources):
        raise CosimError(f"{rtl} holds no hunker_tick_logic.sv, the top of the logic")
    return compile_verilog(sources + [ROOT / "benches/loop_cosim.sv"], "loop_cosim", image, parameters)


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise CosimError(f"missing waveform table {path}")
    with open(path) as table_file:
        header = table_file.readline().split()
    if len(header) != len(names) + 1 or header[0] != "time":
        raise CosimError(f"{path} has columns {header}, expected time and {len(names)} more")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as error:
        raise CosimError(f"unreadable waveform table {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise CosimError(f"{path} has {data.shape[1]} columns, expected {len(names) + 1}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index + 1]
    return table


def bits_to_code(table, prefix, width, vdd):
    """Bus value from its bit waveforms, MSB first names prefix{width-1}..prefix0."""
    code = np.zeros_like(table["time"])
    for bit in range(width):
        code += (table[f"{prefix}{bit}"] > vdd / 2) * (1 << bit)
    return code
