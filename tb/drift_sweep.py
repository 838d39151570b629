import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import spice  # noqa: E402

CONFIG = "signoff/gimbalclock.toml"
OUTPUT = spice.ROOT / "build" / "drift_sweep"
CORNERS = ("tt", "slow", "fast")
VDD_MV = tuple(range(2375, 2626, 25))
FIGURES = ("margin_mv", "bracket_margin_mv", "supply_pushing", "band_cold", "band_hot", "cpu_s")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
COLUMNS = ("vdd (V)", "corner", "margin (mV)", "bracket margin (mV)", "pushing", "bands (-40, 125 C)",
           "bias converged", "cpu_s", "note")


def run_name(corner, vdd_mv):
    return f"{corner}_vdd_{vdd_mv}"


def read_run(folder):
    """Figures of one drift run from the log its command left, and the first error line it printed."""
    logs = sorted(Path(folder).glob("spec/drift/*/command.log"))
    if len(logs) != 1:
        raise FileNotFoundError(f"{folder}: {len(logs)} drift command logs, one expected")
    values, error = {}, None
    for line in logs[0].read_text().splitlines():
        if line.lower().startswith("error") and error is None:
            error = line.strip()
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    if error is None and set(values) != set(FIGURES):
        raise ValueError(f"{logs[0]}: no error and no figures {sorted(set(FIGURES) - set(values))}")
    return values, error


def bias_converged(folder):
    """Whether the operating point of both bias runs gave its figures; None where none ran."""
    logs = sorted(Path(folder).glob("spec/drift/*/bias_*/drift_bias.log"))
    if not logs:
        return None
    return all("vpreset_v = " in log.read_text() and spice.first_failure(log.read_text()) is None for log in logs)


def row(corner, vdd_mv, folder):
    values, error = read_run(folder)
    converged = bias_converged(folder)
    cells = [f"{vdd_mv / 1000:.3f}", corner]
    if error:
        cells += ["-", "-", "-", "-"]
    else:
        cells += [f"{values['margin_mv']:.1f}", f"{values['bracket_margin_mv']:.1f}",
                  f"{values['supply_pushing']:.3f}", f"{values['band_cold']:.0f}, {values['band_hot']:.0f}"]
    cells += [{None: "not run", True: "yes", False: "no"}[converged],
              f"{values['cpu_s']:.0f}" if "cpu_s" in values else "-", error or ""]
    return cells


def table(rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(COLUMNS, *rows)]
    lines = ["| " + " | ".join(c.ljust(w) for c, w in zip(COLUMNS, widths)) + " |",
             "|" + "|".join("-" * (w + 2) for w in widths) + "|"]
    lines += ["| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |" for cells in rows]
    return "\n".join(lines) + "\n"


def simulate(corner, vdd_mv, output):
    folder = output / run_name(corner, vdd_mv)
    command = ["signoff", "sim", CONFIG, "drift", "--corner", corner, "-j", "1",
               "--at", f"vdd={vdd_mv / 1000:.3f}", "--out", str(folder)]
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    (output / f"{run_name(corner, vdd_mv)}.log").write_text(done.stdout + done.stderr)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="drift bench over the supply range at every corner")
    parser.add_argument("--parallel", type=int, default=2, help="runs at once")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--vdd", action="append", type=float, help="only these supplies (V)")
    parser.add_argument("--collect", action="store_true", help="rebuild the table from earlier runs")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    if args.parallel < 1:
        parser.error("--parallel must be at least 1")
    supplies = [round(v * 1000) for v in args.vdd] if args.vdd else list(VDD_MV)
    cases = [(corner, vdd_mv) for corner in (args.corner or CORNERS) for vdd_mv in supplies]
    args.out.mkdir(parents=True, exist_ok=True)

    if not args.collect:
        with ThreadPoolExecutor(max_workers=args.parallel) as pool:
            list(pool.map(lambda case: simulate(*case, args.out), cases))

    rows, broken = [], []
    for corner, vdd_mv in cases:
        try:
            rows.append(row(corner, vdd_mv, args.out / run_name(corner, vdd_mv)))
        except (OSError, ValueError) as failure:
            broken.append(f"{corner} {vdd_mv / 1000:.3f} V: {failure}")
    text = table(rows)
    (args.out / "table.md").write_text(text)
    print(text, end="")
    for line in broken:
        print(f"error: {line}")
    failed = [cells for cells in rows if cells[-1]]
    return 1 if broken or failed else 0


if __name__ == "__main__":
    sys.exit(main())
