"""DCO band figures from the table that dco.sp writes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunker_tick.dco_bands import figures, read_bands  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"dco_post: reading {run_dir / 'dco_bands.txt'}", file=sys.stderr)
    values = figures(read_bands(run_dir / "dco_bands.txt"))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
