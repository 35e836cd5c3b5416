# Generates doc/img/dco_tuning_tt.png from the dco bench's tables at tt (schematic).
"""Plot DCO tuning curves and band edges."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hunker_tick.dco_bands import SERVED_HIGH_MHZ, SERVED_LOW_MHZ, read_bands  # noqa: E402

DEFAULT_RUN = ROOT / "build/signoff/hunker_tick.sim.dco/spec/dco/tt"
DEFAULT_OUT = ROOT / "doc/img/dco_tuning_tt.png"


def read_curves(path):
    curves = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        band, code, mhz = line.split()
        curves.setdefault(int(float(band)), []).append((int(float(code)), float(mhz)))
    if not curves:
        raise ValueError(f"no tuning points in {path}")
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN, help="dco bench run folder")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    args = parser.parse_args()

    # Read the bench's tables
    print(f"plot_dco: reading {args.run}")
    bands = read_bands(args.run / "dco_bands.txt")
    curves = read_curves(args.run / "dco_curves.txt")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=110)

    # Draw tuning curves, band edges included
    for band in sorted(curves):
        low, high = bands[band]
        points = sorted([(0, low), (1023, high)] + curves[band])
        left.plot([code for code, _ in points], [mhz for _, mhz in points], "o-", markersize=3, label=f"band {band}")
    left.axhline(1000, color="grey", linewidth=0.6, linestyle=":")
    left.set_xlabel("fine code")
    left.set_ylabel("frequency (MHz)")
    left.set_title("Tuning near 1.0 GHz")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)

    # Draw every band's range
    for band, (low, high) in sorted(bands.items()):
        right.plot([band, band], [low, high], color="tab:blue", linewidth=2.5)
    right.axhspan(SERVED_LOW_MHZ, SERVED_HIGH_MHZ, color="tab:orange", alpha=0.2, label="875 to 1125 MHz")
    right.set_xlabel("band code")
    right.set_ylabel("frequency (MHz)")
    right.set_title("Bands, fine code 0 to 1023")
    right.legend(fontsize=8)
    right.grid(alpha=0.3)

    figure.suptitle("DCO at tt, schematic, dco bench", fontsize=10)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"plot_dco: wrote {args.out}")


if __name__ == "__main__":
    main()
