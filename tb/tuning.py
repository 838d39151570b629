import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import ring, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = [0, 4, 7, 8, 11, 15]
VCTRL = [0.7, 0.95, 1.2, 1.45, 1.7]
TARGET_GHZ = 2.97
FASTEST_GHZ = 4.5


def sweep(header, netlist, folder, bands, points):
    vbn = ring.bias_vbn(header, netlist, Path(folder) / "bias")
    curves = {}
    for band in bands:
        curves[band] = ring.measure_each(header, netlist, folder, [(band, vctrl) for vctrl in points],
                                         fastest_ghz=FASTEST_GHZ, vbn=vbn)
    return curves


def table(curves, points):
    lines = ["band  " + "  ".join(f"{v:6.2f} V" for v in points) + "   tuning 0.7-1.7 V"]
    low, high = points.index(0.7), points.index(1.7)
    for band, ghz in curves.items():
        tuning = (ghz[low] - ghz[high]) / ghz[points.index(1.2)]
        lines.append(f"{band:4d}  " + "  ".join(f"{f:8.4f}" for f in ghz) + f"   {100 * tuning:5.1f} %")
    return "\n".join(lines)


def plot(curves, points, path):
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band, ghz in curves.items():
        axis.plot(points, ghz, marker="o", markersize=3, label=f"band {band}")
    axis.axvspan(0.7, 1.7, color="0.92", zorder=0)
    axis.axhline(TARGET_GHZ, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("ring tuning, typical, 27 C", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="ring frequency against vctrl for several bands")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("--folder", help="run folder (a new temporary folder when omitted)")
    parser.add_argument("--bands", type=int, nargs="+", default=BANDS)
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "tuning_tt.png"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="tuning_"))
    try:
        curves = sweep(arguments.header, arguments.netlist, folder, arguments.bands, VCTRL)
    except spice.SimulationError as failure:
        print(f"error: {failure}")
        return 1
    print(table(curves, VCTRL))
    plot(curves, VCTRL, Path(arguments.plot))
    return 0


if __name__ == "__main__":
    sys.exit(main())
