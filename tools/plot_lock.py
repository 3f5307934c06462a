"""Plot of the loop settling run: time error at the detector against the model, and FINE.

doc/plots/lock_transient.png comes from the settle_cycles.txt and model_trace.txt that the loop
bench leaves in its run folder:

    python3 tools/plot_lock.py build/signoff/namsan_tick.sim.loop/spec/loop/tt doc/plots/lock_transient.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, output, title="settling run at tt"):
    folder = Path(folder)
    data = np.loadtxt(folder / "settle_cycles.txt", ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise SystemExit(f"{folder}: settle_cycles.txt is too short or garbled")
    time_us, error_ps, fine = data[:, 0] * 1e6, data[:, 1] * 1e12, data[:, 2]
    model = np.loadtxt(folder / "model_trace.txt", ndmin=2)
    if model.shape != (data.shape[0], 2):
        raise SystemExit(f"{folder}: model_trace.txt does not match the settling run")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time_us, error_ps, ".-", markersize=3, linewidth=0.8, label="transistor detector")
    top.plot(time_us, model[:, 1] * 1e12, "--", linewidth=0.8, label="model, same start")
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel("t_DIV - t_REF (ps)")
    top.set_title(title, fontsize=10)
    top.legend(fontsize=8)
    bottom.step(time_us, fine, where="post", linewidth=0.8)
    bottom.set_ylabel("FINE")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [TITLE]")
    main(*sys.argv[1:])
