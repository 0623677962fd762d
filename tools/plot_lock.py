import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pavett import measure  # noqa: E402


def main(folder, out, label):
    folder = Path(folder)
    record = json.loads((folder / "lock.json").read_text())
    table = measure.read_table(folder / "loop.txt")
    t = table["time"]
    errors = np.array(record["errors"]) * 1e12
    cycles = np.arange(len(errors))

    figure, axes = plt.subplots(3, 1, figsize=(7.5, 8.0))

    # DETECTOR-INPUT ERROR
    axes[0].plot(cycles, errors, "o-", markersize=3)
    axes[0].axhspan(-10, 10, color="0.9")
    axes[0].axvline(20, color="0.5", linestyle=":")
    axes[0].set_xlabel("reference cycle")
    axes[0].set_ylabel("divided minus reference (ps)")
    axes[0].set_title("Detector-input phase error (40 ps reference step at cycle 20)")

    # INJECTION PULLING THE RING
    edge = record["reference_edges"][-2]
    window = (t > edge - 0.25e-9) & (t < edge + 0.15e-9)
    axes[1].plot((t[window] - edge) * 1e12, table["v(xloop.inj_pulse)"][window], label="inj_pulse")
    axes[1].plot((t[window] - edge) * 1e12, table["v(xloop.xring.pos0)"][window], label="pos0")
    axes[1].plot((t[window] - edge) * 1e12, table["v(xloop.xring.neg0)"][window], label="neg0")
    axes[1].set_xlabel("time from the detector's reference edge, cycle 46 (ps)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[1].set_title("Injection pulse and the injected stage")

    # FINE-CODE DITHER
    line = record["fine_line"]
    span = (t > record["t_first"]) & (t < record["reference_edges"][-1])
    axes[2].plot(t[span] * 1e9, table[f"v(fine{line})"][span], linewidth=0.8)
    axes[2].set_xlabel("time (ns)")
    axes[2].set_ylabel(f"fine{line} (V)")
    axes[2].set_title(f"Sigma-delta dither of fine line {line}")

    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
