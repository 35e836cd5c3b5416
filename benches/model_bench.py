#!/usr/bin/env python3
"""Loop model at one corner."""
import os
import shutil
import sys
import time
from pathlib import Path

# Set one thread before numpy loads: OpenBLAS starts a thread a core in every bench, and the benches run side by side
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hunker_tick import ngspice  # noqa: E402
from hunker_tick.ngspice import cpu_seconds, log  # noqa: E402
from model import bandwidth, figures, jitter, measure, parameters  # noqa: E402
from model.loop import Normalisation, characterizer_reading, loop_gain  # noqa: E402
from model.plant import REFERENCE, Dco, Tdc  # noqa: E402
from model.startup import Windows, find_band  # noqa: E402

JITTER_CORNER = "tt"
JITTER_RATIO = 16
PARAMETER_FILE = "model_parameters.json"


def measurement_parts(cpu):
    """CPU seconds of the block measurements by part, both temperature ends together."""
    parts = {}
    for key, value in cpu.items():
        if key != "total":
            part = key.rsplit("_", 1)[0] if key.endswith(("_-40", "_125")) else key
            parts[part] = parts.get(part, 0.0) + value
    return parts


def jitter_code(params, temperature):
    """Band and lock code at 1.0 GHz at the corner's temperature, from the band tables and curves alone."""
    dco = Dco(params, temperature)
    start, _ = find_band(dco, JITTER_RATIO, Windows())
    code = dco.code_for(start.band, JITTER_RATIO * REFERENCE)
    if code is None:
        raise RuntimeError(f"band {start.band} does not reach 1.0 GHz at {temperature:g} C")
    return start, int(round(code))


def jitter_loop(params, temperature):
    """Band, lock code, TDC step and open loop at 1.0 GHz at the corner's temperature, for the jitter estimate."""
    start, code = jitter_code(params, temperature)
    step_ratio, _ = characterizer_reading(params, temperature)
    normalisation = Normalisation(step_ratio, start.gain_inverse, JITTER_RATIO)
    alpha = loop_gain(params, temperature, start.band, code, normalisation, dco=Dco(params, temperature))
    transfer = bandwidth.open_loop(alpha, normalisation.prop_gain / 2**16, normalisation.int_gain / 2**16)
    log(f"jitter loop at {temperature:g} C: band {start.band}, code {code}, loop gain {alpha:.3f}")
    return {"band": start.band, "code": code, "tdc_step_s": Tdc(params, temperature).step,
            "open_loop": lambda frequency: transfer(np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / REFERENCE))}


def main():
    started = time.time()
    settings = ngspice.corner()
    temperature = settings["temp"]
    workdir = settings["dir"] / "model_work"
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    generated_by = (f"signoff sim benches/model_runs.toml model --corner {settings['name']} "
                    f"(benches/model_bench.py, collected by python -m model.generate)")

    # Start the jitter estimate's oscillator runs as soon as the bands are known
    start_oscillator = None
    if settings["name"] == JITTER_CORNER:
        def start_oscillator(params):
            start, code = jitter_code(params, temperature)
            return jitter.oscillator_runs(settings, workdir / "jitter", start.band, code)

    # Measure the blocks at both temperature ends
    log(f"model bench at {settings['name']}: measuring the blocks of {settings['netlist']}")
    params, oscillator = measure.measure(settings, workdir, generated_by, after_curves=start_oscillator)
    params = parameters.validate(params)
    path = parameters.save(params, settings["dir"] / PARAMETER_FILE)
    log(f"parameters written to {path}, measurement took {params['cpu_s']['total']:.0f} s of CPU")

    # Run the model while the oscillator runs go on
    log(f"loop model at {settings['name']}, cold start at {temperature:g} C")
    model_before = time.process_time()
    results = figures.evaluate(params, temperature, log=log)
    parts = measurement_parts(params["cpu_s"])
    parts["model"] = time.process_time() - model_before
    log(f"loop model took {parts['model']:.0f} s of CPU")

    results["measurement_cpu_s"] = params["cpu_s"]["total"]
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Estimate the random jitter at the typical corner
    runs = oscillator.result()
    if runs is not None:
        estimate = jitter.estimate(settings, workdir / "jitter", jitter_loop(params, temperature), runs=runs)
        for name, value in estimate.items():
            if name.startswith(("jitter_", "phase_noise_")):
                print(f"{name} = {value:.6g}", flush=True)
        parts.update({f"jitter_{name}": value for name, value in runs["cpu_s"].items()})
        parts["jitter_estimate"] = estimate["cpu_s"] - sum(runs["cpu_s"].values())
        log(f"jitter estimate took {estimate['cpu_s']:.0f} s of CPU")

    # Print where the CPU went
    for name, value in parts.items():
        print(f"cpu_{name}_s = {value:.6g}", flush=True)
    print(f"cpu_s = {cpu_seconds():.6g}")
    log(f"model bench took {time.time() - started:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the bench with a non-zero status
        log(f"model bench failed: {type(error).__name__}: {error}")
        sys.exit(1)
