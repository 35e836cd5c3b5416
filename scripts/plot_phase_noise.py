# Generates doc/img/phase_noise_tt.png from the jitter estimate's spectra at tt (schematic, estimate).
"""Plot the output phase noise estimate by source."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import jitter  # noqa: E402

DEFAULT_SPECTRA = ROOT / "build/jitter/phase_noise_tt.npz"
DEFAULT_OUT = ROOT / "doc/img/phase_noise_tt.png"
SOURCES = [("dco", "DCO (ring and starving current)"), ("bias", "bias reference"),
           ("tdc", "TDC quantisation, dithered"), ("dac_quantisation", "DAC quantisation, shaped"),
           ("dac_step", "DAC code-step excursion")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", nargs="?", default=DEFAULT_SPECTRA, type=Path)
    parser.add_argument("output", nargs="?", default=DEFAULT_OUT, type=Path)
    parser.add_argument("--run", default="", help="name of the run that made the spectra, for the title")
    args = parser.parse_args()
    if not args.spectra.is_file():
        sys.exit(f"no spectra at {args.spectra}; run the jitter bench at tt first")
    data = np.load(args.spectra)
    frequency = data["frequency"]
    carrier = float(data["carrier"])

    # Draw each source and the total at the output
    print(f"plotting {args.spectra}")
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    for name, label in SOURCES:
        rms = jitter.rms_ps(frequency, data[name])
        axes.semilogx(frequency, jitter.phase_noise_dbc(np.maximum(data[name], 1e-40), carrier),
                      label=f"{label}: {rms:.2f} ps")
    total = jitter.rms_ps(frequency, data["total"])
    axes.semilogx(frequency, jitter.phase_noise_dbc(data["total"], carrier), "k", linewidth=2,
                  label=f"total: {total:.2f} ps rms")
    axes.set_xlim(jitter.BAND_LOW, jitter.BAND_HIGH)
    top = np.ceil(np.max(jitter.phase_noise_dbc(data["total"], carrier)) / 10) * 10 + 10
    axes.set_ylim(top - 80, top)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    title = "Output phase noise at tt, estimate (schematic, 10 kHz to 31.25 MHz)"
    axes.set_title(title + (f"\n{args.run}" if args.run else ""), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
