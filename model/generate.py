"""Model parameter files from the model bench at every corner."""
import argparse
import json
import subprocess
import sys
from pathlib import Path

from model import parameters

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/model_runs.toml"
PARAMETER_FILE = "model_parameters.json"
PUMP_FILE = "pump_offsets.json"


def folder(corner, bench="model", root="build"):
    return Path(root) / f"{'model' if bench == 'model' else 'model-pump'}-{corner}"


def command(corner, bench="model", root="build"):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder(corner, bench, root))]


def commit():
    """Short hash of the checkout, which made the runs that are collected."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise parameters.ParameterError("the checkout's commit is unknown")
    return found.stdout.strip()


def collect(corner, root="build", made_at=None):
    """Copy the parameters that the bench wrote at a corner into tests/cases, saying how they were made."""
    found = sorted((ROOT / folder(corner, "model", root)).rglob(PARAMETER_FILE))
    if len(found) != 1:
        raise parameters.ParameterError(f"{len(found)} parameter files from the model bench at {corner}, not 1")
    params = parameters.load(found[0])
    if params["corner"] != corner:
        raise parameters.ParameterError(f"{found[0]} holds corner {params['corner']}, not {corner}")
    params["generated_by"] = (f"python -m model.generate, from '{' '.join(command(corner)[:6])}' "
                              f"(model bench at commit {made_at or commit()}, schematic block measurements)")
    return parameters.save(params, parameters.corner_file(corner, ROOT))


def collect_pump(corner, root="build"):
    """Put the pump offsets of the model_pump bench into a corner's parameter file, in place of its offset."""
    found = sorted((ROOT / folder(corner, "model_pump", root)).rglob(PUMP_FILE))
    if len(found) != 1:
        raise parameters.ParameterError(f"{len(found)} pump offset files from the model_pump bench at {corner}, not 1")
    offsets = json.loads(found[0].read_text())
    if offsets.get("corner") != corner:
        raise parameters.ParameterError(f"{found[0]} holds corner {offsets.get('corner')!r}, not {corner}")
    path = parameters.corner_file(corner, ROOT)
    params = parameters.load(path)
    params["characterizer"] = {"offset_counts": offsets["offset_counts"]}
    source = f"characterizer.offset_counts from '{' '.join(command(corner, 'model_pump')[:6])}' (model/pump.py, schematic)"
    params["generated_by"] = params["generated_by"].split("; characterizer.offset_counts")[0] + f"; {source}"
    return parameters.save(params, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(parameters.CORNERS))
    parser.add_argument("--collect-only", action="store_true", help="copy the last runs' parameters only")
    parser.add_argument("--pump-only", action="store_true",
                        help="measure the pump offset alone and replace only that entry of the files")
    parser.add_argument("--root", default="build", help="folder that holds the runs' folders")
    parser.add_argument("--commit", help="commit that made the runs, where --collect-only takes older runs")
    args = parser.parse_args()
    bench, gather = ("model_pump", collect_pump) if args.pump_only else ("model", collect)
    if args.commit and not args.pump_only:
        gather = lambda corner, root: collect(corner, root, args.commit)  # noqa: E731

    # Run the corners side by side, one core each
    if not args.collect_only:
        runs = {}
        for corner in args.corners:
            print(f"starting: {' '.join(command(corner, bench, args.root))}", flush=True)
            runs[corner] = subprocess.Popen(command(corner, bench, args.root), cwd=ROOT)
        for corner, run in runs.items():
            print(f"{corner}: signoff sim exited with {run.wait()}", flush=True)

    failed = False
    for corner in args.corners:
        try:
            print(f"{corner}: wrote {gather(corner, args.root)}", flush=True)
        except parameters.ParameterError as error:
            print(f"{corner}: {error}", flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
