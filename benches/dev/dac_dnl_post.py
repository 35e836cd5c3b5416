"""DNL figures from the transfer table that dac_dnl.sp writes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from hunker_tick.dac_dnl import figures, read_transfer  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"dac_dnl_post: reading {run_dir / 'dac_dnl.txt'}", file=sys.stderr)
    for name, value in figures(read_transfer(run_dir / "dac_dnl.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
