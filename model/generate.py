"""Model parameter files from the model bench at every corner."""
import argparse
import subprocess
import sys
from pathlib import Path

from model import parameters

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/model_runs.toml"
PARAMETER_FILE = "model_parameters.json"


def command(corner):
    return ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", f"build/model-{corner}"]


def collect(corner):
    """Copy the parameters that the bench wrote at a corner into tests/cases, saying how they were made."""
    found = sorted((ROOT / f"build/model-{corner}").rglob(PARAMETER_FILE))
    if len(found) != 1:
        raise parameters.ParameterError(f"{len(found)} parameter files from the model bench at {corner}, not 1")
    params = parameters.load(found[0])
    if params["corner"] != corner:
        raise parameters.ParameterError(f"{found[0]} holds corner {params['corner']}, not {corner}")
    params["generated_by"] = (f"python -m model.generate, from '{' '.join(command(corner)[:6])}' "
                              f"(model bench, schematic block measurements)")
    return parameters.save(params, parameters.corner_file(corner, ROOT))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(parameters.CORNERS))
    parser.add_argument("--collect-only", action="store_true", help="copy the last runs' parameters only")
    args = parser.parse_args()

    # Run the corners side by side, one core each
    if not args.collect_only:
        runs = {}
        for corner in args.corners:
            print(f"starting: {' '.join(command(corner))}", flush=True)
            runs[corner] = subprocess.Popen(command(corner), cwd=ROOT)
        for corner, run in runs.items():
            print(f"{corner}: signoff sim exited with {run.wait()}", flush=True)

    failed = False
    for corner in args.corners:
        try:
            print(f"{corner}: wrote {collect(corner)}", flush=True)
        except parameters.ParameterError as error:
            print(f"{corner}: {error}", flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
