import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.noise import read_columns  # noqa: E402


def main(run_folder, output):
    data = read_columns(Path(run_folder) / "phase_noise.txt", "frequency")
    f = data.pop("frequency")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    total = np.zeros_like(f)
    for name, density in data.items():
        total += density
        # single-sideband L(f) is half the one-sided phase density
        axes.semilogx(f, 10 * np.log10(density / 2), linewidth=0.8, label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at tt, an estimate from .noise and kicks\n(model bench, signoff sim model --corner tt)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: phase_noise_plot.py RUN_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
