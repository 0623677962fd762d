import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pavett import jitter  # noqa: E402

FLOOR_DBC = -180.0          # groups below this everywhere are left off
BAND_HZ = (100e3, 200e6)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Phase noise by source from the jitter bench's table (phase_noise.csv in "
                    "its run folder).")
    parser.add_argument("table", help="phase_noise.csv written by python3 -m pavett.jitter")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        run, columns = jitter.read_table(args.table)
    except jitter.JitterError as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1
    offset = columns["offset_hz"]

    figure, axes = plt.subplots(figsize=(7.0, 4.0))
    axes.axvspan(*BAND_HZ, color="0.93", label="100 kHz to 200 MHz")
    groups = {}
    for name in columns:
        for kind in ("_white_dbc", "_flicker_dbc"):
            if name.startswith("ring_") and name.endswith(kind):
                group = name[len("ring_"):-len(kind)]
                groups[group] = groups.get(group, 0.0) + 10 ** (columns[name] / 10)
    for index, (group, level) in enumerate(groups.items()):
        level = 10 * np.log10(level)
        if np.max(level) < FLOOR_DBC:
            continue
        axes.semilogx(offset, level, ":", linewidth=1.2, color=f"C{index}",
                      label="ring, " + group.replace("_", " "))
    axes.semilogx(offset, columns["ring_total_dbc"], "-", color="0.45", linewidth=1.6,
                  label="free-running ring")
    axes.semilogx(offset, columns["locked_total_dbc"], "-", color="k", linewidth=2.0,
                  label="locked output, N = 8")
    axes.semilogx(offset, columns["locked_reference_dbc"], "-.", color="C3", linewidth=1.0,
                  label="locked, reference share")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(FLOOR_DBC, max(-40.0, float(np.max(columns["ring_total_dbc"])) + 5))
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.set_title(run, fontsize=7, wrap=True)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
