import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import settle  # noqa: E402


def main(run_folder, output, run=None):
    folder = Path(run_folder) / "settle"
    measured = np.loadtxt(folder / "phase_error.txt", skiprows=1, ndmin=2)
    modelled = np.loadtxt(folder / "model_phase_error.txt", skiprows=1, ndmin=2)
    made = datetime.fromtimestamp((folder / "phase_error.txt").stat().st_mtime, timezone.utc)
    corner = Path(run_folder).name
    window = (settle.STEP_TIME - settle.LOCK_WINDOW, settle.STEP_TIME)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100)

    # phase step from vpreset
    for data, label in ((measured, "transistors"), (modelled, "model")):
        early = data[:, 0] < settle.STEP_TIME
        top.plot(data[early, 0] * 1e6, data[early, 1] * 1e12, linewidth=0.8, label=label)
    top.axhline(0, color="gray", linestyle="--", linewidth=0.6)
    top.set_xlabel("time (us)")
    top.set_ylabel("phase error (ps)")
    top.set_title("phase step, 1.5 ns at vpreset", fontsize=9)
    top.legend(fontsize=7)

    # ratio step, each taken from its mean over the lock window
    for data, column, label in ((measured, 1, "transistors"), (modelled, 1, "model"),
                                (modelled, 2, "model without the modulator")):
        times = data[:, 0]
        before = (times >= window[0]) & (times < window[1])
        shown = times >= window[1] - 0.1e-6
        bottom.plot((times[shown] - window[1]) * 1e9, (data[shown, column] - np.mean(data[before, column])) * 1e12,
                    linewidth=0.8, label=label)
    bottom.axhline(0, color="gray", linestyle="--", linewidth=0.6)
    bottom.set_xlabel("time after the ratio step (ns)")
    bottom.set_ylabel("change of phase error (ps)")
    bottom.set_title(f"ratio step, {settle.mean_ratio(11184811):g} to {settle.mean_ratio(settle.K_STEP):g}",
                     fontsize=9)
    bottom.legend(fontsize=7)

    run = run or f"signoff sim loop --corner {corner}"
    figure.suptitle(f"Settling run at {corner} against the model, schematic\n(loop bench, {run}, "
                    f"run of {made:%d %B %Y %H:%M} UTC)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: step_plot.py RUN_FOLDER OUTPUT_PNG [RUN_NAME]")
    main(*sys.argv[1:])
