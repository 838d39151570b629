import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.plots import lock_plot  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402


def main(run_folder, output):
    settle = Path(run_folder) / "settle"
    samples = read_wrdata(settle / "loop.txt")
    frequency = next(samples[name] for name in samples if "fring" in name) * 1e9
    error = np.loadtxt(settle / "phase_error.txt", skiprows=1, ndmin=2)
    target = float((settle / "target_hz.txt").read_text())
    lock_plot(output, samples["time"], frequency, np.interp(samples["time"], error[:, 0], error[:, 1]), target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_plot.py RUN_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
