#!/usr/bin/env python3
"""Loop model at one corner."""
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hunker_tick import ngspice  # noqa: E402
from hunker_tick.ngspice import log  # noqa: E402
from model import bandwidth, figures, measure, parameters  # noqa: E402
from model.loop import Normalisation, characterizer_reading, loop_gain  # noqa: E402
from model.plant import REFERENCE, Dco, Tdc  # noqa: E402
from model.startup import Windows, find_band  # noqa: E402

JITTER_CORNER = "tt"
JITTER_RATIO = 16
PARAMETER_FILE = "model_parameters.json"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def jitter_loop(params, temperature):
    """Band, lock code, TDC step and open loop at 1.0 GHz at the corner's temperature, for the jitter estimate."""
    dco = Dco(params, temperature)
    start, _ = find_band(dco, JITTER_RATIO, Windows())
    code = dco.code_for(start.band, JITTER_RATIO * REFERENCE)
    if code is None:
        raise RuntimeError(f"band {start.band} does not reach 1.0 GHz at {temperature:g} C")
    step_ratio, _ = characterizer_reading(params, temperature)
    normalisation = Normalisation(step_ratio, start.gain_inverse, JITTER_RATIO)
    alpha = loop_gain(params, temperature, start.band, code, normalisation, dco=dco)
    transfer = bandwidth.open_loop(alpha, normalisation.prop_gain / 2**16, normalisation.int_gain / 2**16)
    log(f"jitter loop at {temperature:g} C: band {start.band}, code {code:.0f}, loop gain {alpha:.3f}")
    return {"band": start.band, "code": int(round(code)), "tdc_step_s": Tdc(params, temperature).step,
            "open_loop": lambda frequency: transfer(np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / REFERENCE))}


def main():
    started = time.time()
    settings = ngspice.corner()
    workdir = settings["dir"] / "model_work"
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    generated_by = (f"signoff sim benches/model_runs.toml model --corner {settings['name']} "
                    f"(benches/model_bench.py, collected by python -m model.generate)")

    # Measure the blocks at both temperature ends
    log(f"model bench at {settings['name']}: measuring the blocks of {settings['netlist']}")
    params = parameters.validate(measure.measure(settings, workdir, generated_by))
    path = parameters.save(params, settings["dir"] / PARAMETER_FILE)
    log(f"parameters written to {path}, measurement took {params['cpu_s']['total']:.0f} s of CPU")

    # Run the model
    temperature = settings["temp"]
    log(f"loop model at {settings['name']}, cold start at {temperature:g} C")
    model_before = cpu_seconds()
    results = figures.evaluate(params, temperature, log=log)
    log(f"loop model took {cpu_seconds() - model_before:.0f} s of CPU")

    results["measurement_cpu_s"] = params["cpu_s"]["total"]
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Estimate the random jitter at the typical corner
    if settings["name"] == JITTER_CORNER:
        from model import jitter
        estimate = jitter.estimate(settings, workdir / "jitter", jitter_loop(params, temperature))
        for name, value in estimate.items():
            if name.startswith(("jitter_", "phase_noise_")):
                print(f"{name} = {value:.6g}", flush=True)
    print(f"cpu_s = {cpu_seconds():.6g}")
    log(f"model bench took {time.time() - started:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the bench with a non-zero status
        log(f"model bench failed: {type(error).__name__}: {error}")
        sys.exit(1)
