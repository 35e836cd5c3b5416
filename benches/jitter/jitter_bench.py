#!/usr/bin/env python3
"""Random-jitter estimate at one corner."""
import os
import shutil
import sys
from pathlib import Path

# Set one thread before numpy loads: OpenBLAS starts a thread a core in every bench, and the benches run side by side
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hunker_tick import ngspice, tdc  # noqa: E402
from hunker_tick.ngspice import log  # noqa: E402
from model import jitter  # noqa: E402


def main():
    settings = ngspice.corner()
    workdir = settings["dir"] / "jitter_work"
    if workdir.exists():
        shutil.rmtree(workdir)
    figures = jitter.estimate(settings, workdir)

    # Keep the spectra of the typical corner for the plot
    if settings["name"] == "tt":
        target = ROOT / "build/jitter/phase_noise_tt.npz"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(workdir / "phase_noise.npz", target)
        log(f"wrote {target}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, jitter.JitterError, tdc.DecodeError) as error:
        log(f"jitter bench failed: {error}")
        sys.exit(1)
