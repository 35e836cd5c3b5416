"""Reset test of the top-level logic in Icarus: unknown output bits after reset."""
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests/rtl/logic_reset_tb.sv"
SUMMARY = re.compile(r"^samples (\d+) unknown bits (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


@dataclass(frozen=True)
class ResetResult:
    samples: int
    unknown_bits: int
    log: str


def parse(text):
    """Samples and unknown bits from the testbench's summary line."""
    match = SUMMARY.search(text)
    if not match:
        raise ResetTestError("the reset testbench printed no summary")
    samples, unknown = int(match.group(1)), int(match.group(2))
    if samples == 0:
        raise ResetTestError("the reset testbench took no sample")
    return samples, unknown


def run(cycles=400, seed=1, top="hunker_tick_logic", extra_sources=(), rtl=ROOT / "rtl", workdir=None):
    """Compile and run the reset testbench; return its count of unknown output bits."""
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "hunker_tick_logic.sv" for source in sources):
        raise ResetTestError(f"{rtl} holds no hunker_tick_logic.sv")
    sources = [TESTBENCH] + [Path(source) for source in extra_sources] + sources
    with tempfile.TemporaryDirectory() as scratch:
        image = Path(workdir or scratch) / "logic_reset_tb.vvp"
        command = ["iverilog", "-g2012", f"-DDUT={top}", "-o", str(image)] + [str(source) for source in sources]
        compiled = subprocess.run(command, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ResetTestError(f"iverilog failed:\n{compiled.stderr}")
        result = subprocess.run(["vvp", "-n", str(image), f"+cycles={cycles}", f"+seed={seed}"],
                                capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{result.stderr}")
    samples, unknown = parse(result.stdout)
    return ResetResult(samples=samples, unknown_bits=unknown, log=result.stdout)


def main():
    print("running the reset test of hunker_tick_logic")
    result = run()
    print(result.log.strip())
    print(f"reset_unknowns {result.unknown_bits}")
    return 1 if result.unknown_bits else 0


if __name__ == "__main__":
    sys.exit(main())
