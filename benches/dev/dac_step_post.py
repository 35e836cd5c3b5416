"""Excess phase figures from the tables that dac_step.sp writes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from hunker_tick.dac_step import figures, read_edges, read_jobs, read_window  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"dac_step_post: reading the step tables in {run_dir}", file=sys.stderr)
    step_ps, window_ps = read_window(run_dir / "dac_step_window.txt")
    values = figures(read_jobs(run_dir / "dac_step_jobs.txt"), read_edges(run_dir / "dac_step_edges.txt"), step_ps, window_ps)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
