import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np


def lock_plot(path, time, ring_freq_hz, phase_error_s, target_hz):
    time_us = np.asarray(time, dtype=float) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    top.plot(time_us, np.asarray(ring_freq_hz, dtype=float) / 1e9, linewidth=0.8)
    top.axhline(target_hz / 1e9, color="gray", linestyle="--", linewidth=0.8)
    top.set_ylabel("ring (GHz)")

    bottom.plot(time_us, np.asarray(phase_error_s, dtype=float) * 1e12, linewidth=0.8)
    bottom.axhline(0, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tuning_plot(path, table):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colors = plt.cm.viridis(np.linspace(0, 0.9, max(len(table), 1)))
    for color, (band, (vctrl, frequency_ghz)) in zip(colors, sorted(table.items())):
        axes.plot(vctrl, frequency_ghz, marker=".", linewidth=0.8, color=color, label=str(band))
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
