#!/usr/bin/env python3
"""Lock transient plot."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hunker_tick import lock  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="per-cycle record written by the loop bench")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", default="Lock transient")
    args = parser.parse_args()

    print(f"reading {args.record}", file=sys.stderr)
    record = lock.read_cycles(args.record)
    step_ps = record["step"] * 1e12

    # Draw phase error and fine code against reference cycles
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    cycle = record["cycle"]
    upper.plot(cycle, record["phase_error_ps"], ".-", markersize=3, linewidth=0.8)
    upper.axhspan(-2 * step_ps, 2 * step_ps, color="tab:green", alpha=0.15, label="lock window (±2 TDC steps)")
    slips = np.nonzero(record["divided_edges"] != 1)[0]
    if slips.size:
        upper.plot(cycle[slips], np.zeros(slips.size), "rx", label="not one divided edge")
    upper.set_ylabel("phase error (ps)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.step(cycle, record["fine_code"], where="post", linewidth=0.8)
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle (16 ns)")
    lower.grid(alpha=0.3)
    upper.set_title(args.title)
    figure.tight_layout()

    Path(args.image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.image, dpi=110)
    print(f"wrote {args.image}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
