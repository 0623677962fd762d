import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pavett import osc  # noqa: E402

COLOURS = {"tt": "C0", "ss_hot": "C3", "ff_cold": "C2"}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tuning curves drawn from the run folders of the osc bench (tuning.csv in "
                    "each), one folder a corner.")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("title", help="plot title, naming the run")
    parser.add_argument("folders", nargs="+", help="osc bench run folders")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.axhspan(osc.WINDOW[0] / 1e9, osc.WINDOW[1] / 1e9, color="0.9", label="2.4 to 3.6 GHz")
    for folder in args.folders:
        corner, points = osc.read_table(Path(folder) / osc.TABLE)
        table = osc.band_table(points)
        bands = range(len(table))
        colour = COLOURS.get(corner)
        axes.plot(bands, [fast / 1e9 for fast, _ in table], "-", color=colour, linewidth=1.2,
                  label=f"{corner}, fine 0")
        axes.plot(bands, [slow / 1e9 for _, slow in table], "--", color=colour, linewidth=1.2,
                  label=f"{corner}, fine 63")
    axes.set_xlabel("band code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xlim(0, 63)
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
