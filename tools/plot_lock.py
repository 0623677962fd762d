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
    step_cycle = record["step_cycle"]
    axes[0].plot(cycles, errors, "o-", markersize=3, label="transistors")
    if record.get("model_errors"):
        axes[0].plot(cycles, np.array(record["model_errors"]) * 1e12, "x--", markersize=3,
                     color="C3", label="model with the run's codes")
        axes[0].legend(loc="upper right", fontsize=8)
    axes[0].axhspan(-10, 10, color="0.9")
    axes[0].axvline(step_cycle, color="0.5", linestyle=":")
    axes[0].set_xlabel("reference cycle")
    axes[0].set_ylabel("divided minus reference (ps)")
    axes[0].set_title(f"Detector-input phase error ({record['step'] * 1e12:.0f} ps reference step "
                      f"at cycle {step_cycle})")

    # INJECTION PULLING THE RING
    edge = record["reference_edges"][-2]
    window = (t > edge - 0.25e-9) & (t < edge + 0.15e-9)
    axes[1].plot((t[window] - edge) * 1e12, table["v(xloop.inj_pulse)"][window], label="inj_pulse")
    axes[1].plot((t[window] - edge) * 1e12, table["v(xloop.xring.pos0)"][window], label="pos0")
    axes[1].plot((t[window] - edge) * 1e12, table["v(xloop.xring.neg0)"][window], label="neg0")
    axes[1].set_xlabel(f"time from the detector's reference edge, cycle {len(errors) - 2} (ps)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[1].set_title("Injection pulse and the injected stage")

    # CODE AND DECISIONS
    fine_codes = np.array(record["fine_codes"])
    early = np.array(record["early"], dtype=int)
    axes[2].step(cycles, fine_codes, where="post", label="fine code")
    axes[2].set_yticks(range(int(fine_codes.min()), int(fine_codes.max()) + 1))
    axes[2].set_xlabel("reference cycle")
    axes[2].set_ylabel("fine code")
    decisions = axes[2].twinx()
    decisions.plot(cycles, early, "o", markersize=3, color="C1", label="early")
    decisions.set_ylim(-0.5, 3.5)
    decisions.set_yticks([0, 1])
    decisions.set_ylabel("early", color="C1")
    axes[2].set_title("Fine code after each falling reference edge, and the detector's decision")

    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
