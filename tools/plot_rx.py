"""Plot of one rx run: IF output and TIA outputs over time (doc/plots/rx_tt.png)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import receiver as rx  # noqa: E402
from tools.post_rx import IMAGE, NAMES, WANTED  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="the rx run folder, holding rx.dat")
    ap.add_argument("--out", default="doc/plots/rx_tt.png")
    ap.add_argument("--title", default="rx at tt, schematic with mixcore extracted")
    args = ap.parse_args()
    t, cols = rx.load(Path(args.run) / "rx.dat", NAMES)
    fig, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(t * 1e9, cols["out"] * 1e3, lw=0.8)
    axes[0].set_ylabel("IF out (mV, diff.)")
    axes[1].plot(t * 1e9, cols["idiff"] * 1e3, lw=0.5, label="I TIA")
    axes[1].plot(t * 1e9, cols["qdiff"] * 1e3, lw=0.5, label="Q TIA")
    axes[1].set_ylabel("TIA out (mV, diff.)")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="upper right", fontsize=8)
    for ax in axes:
        for start, length in (rx.settling_span(IMAGE), WANTED):
            ax.axvspan(start * 1e9, (start + length) * 1e9, alpha=0.12)
        ax.grid(alpha=0.3)
    axes[0].text(WANTED[0] * 1e9 + 5, axes[0].get_ylim()[1] * 0.8, "wanted 915 MHz", fontsize=8)
    axes[0].text(IMAGE[0] * 1e9 + 5, axes[0].get_ylim()[1] * 0.8, "image 905 MHz", fontsize=8)
    fig.suptitle(args.title, fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
