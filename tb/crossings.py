import argparse
import concurrent.futures
import os
import re
import runpy
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import spice  # noqa: E402

CONFIG = spice.ROOT / "signoff" / "gimbalclock.toml"
OUTPUT = spice.ROOT / "build" / "crossings"
MODELS = spice.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# a crossing has no sign-off corner of its own, so SIGNOFF_CORNER names the one of the same MOS process
CROSSINGS = {
    "cold_slow": {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 2.375, "vdd_logic": 1.14,
                  "temp": -40, "corner": "slow"},
    "hot_fast": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "vdd": 2.375, "vdd_logic": 1.14,
                 "temp": 125, "corner": "fast"},
    "slow_passives": {"process": "ff", "res": "wcs", "cap": "wcs", "hbt": "bcs", "vdd": 2.5, "vdd_logic": 1.2,
                      "temp": 27, "corner": "fast"},
    "fast_passives": {"process": "ss", "res": "bcs", "cap": "bcs", "hbt": "wcs", "vdd": 2.5, "vdd_logic": 1.2,
                      "temp": 27, "corner": "slow"},
}

BENCHES = ("div", "pump", "bias_startup", "preset")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


def header_text(name, crossing):
    """The corner header of one crossing, in the form the sign-off tool writes for a command bench."""
    missing = {"process", "res", "cap", "hbt", "vdd", "vdd_logic", "temp"} - set(crossing)
    if missing:
        raise CrossingError(f"crossing {name} has no {', '.join(sorted(missing))}")
    process = crossing["process"]
    if process not in ("tt", "ss", "ff"):
        raise CrossingError(f"crossing {name}: process {process!r} is not tt, ss or ff")
    for part in ("res", "cap", "hbt"):
        if crossing[part] not in ("typ", "wcs", "bcs"):
            raise CrossingError(f"crossing {name}: {part} {crossing[part]!r} is not typ, wcs or bcs")
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{crossing['res']}"),
                ("CAP", f"cap_{crossing['cap']}"), ("HBT", f"hbt_{crossing['hbt']}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f"* {name}"]
    lines += [f".lib {MODELS / f'corner{part}.lib'} {section}" for part, section in sections]
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {crossing['temp']}",
              f".param vdd={crossing['vdd']}", f".param vdd_logic={crossing['vdd_logic']}"]
    return "\n".join(lines) + "\n"


def environment(crossing, folder):
    values = {"corner": crossing["corner"], "process": crossing["process"], "vdd": crossing["vdd"],
              "temp": crossing["temp"], "res": crossing["res"], "cap": crossing["cap"], "hbt": crossing["hbt"],
              "vdd_logic": crossing["vdd_logic"], "seed": "", "dir": folder, "netlist": folder / "cells.spice",
              "header": folder / "header.spice"}
    result = {f"SIGNOFF_{key.upper()}": str(value) for key, value in values.items()}
    result["OPENBLAS_NUM_THREADS"] = "1"
    return result


def load_config(path=CONFIG):
    """Benches, cells and rows of the sign-off configuration and the limits file it includes."""
    config = tomllib.loads(Path(path).read_text())
    rows = list(config.get("spec", []))
    included = config.get("include")
    if included:
        rows += tomllib.loads((spice.ROOT / included).read_text()).get("spec", [])
    cells = {cell["name"]: cell["schematic"] for cell in config.get("cell", [])}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    return benches, cells, rows


def limits(rows, bench):
    """Rows of the bench that hold at every corner on one run: no corner list and no mismatch samples."""
    chosen = {}
    for row in rows:
        figure = row.get("figure", "")
        if not figure.startswith(f"{bench}.") or "corners" in row or "samples" in row:
            continue
        chosen[row["name"]] = {"figure": figure.split(".", 1)[1], "min": row.get("min"), "max": row.get("max"),
                               "unit": row.get("unit", "")}
    return chosen


def netlist_text(bench, cells):
    names = bench.get("cell", [])
    if not names:
        raise CrossingError(f"bench {bench['name']} lists no cells")
    parts = [f"* the cells of bench {bench['name']}"]
    for name in names:
        if name not in cells:
            raise CrossingError(f"bench {bench['name']}: cell {name} has no schematic")
        parts.append((spice.ROOT / cells[name]).read_text())
    return "\n".join(parts) + "\n"


def figures(text):
    """Every 'name = value' line of a bench's output; a value that is no number is kept as text."""
    result = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = value
        if name in result and result[name] != number:
            raise CrossingError(f"{name} printed twice, as {result[name]} and {number}")
        result[name] = number
    return result


def judge(values, rows):
    """Each row of the bench with its figure and whether it was met; a missing or garbled figure raises."""
    if not rows:
        raise CrossingError("the bench has no row to judge")
    judged = []
    for name, row in rows.items():
        if row["figure"] not in values:
            raise CrossingError(f"no figure {row['figure']} for row {name}")
        value = values[row["figure"]]
        if not isinstance(value, float) or value != value:
            raise CrossingError(f"figure {row['figure']} is not a number: {value!r}")
        met = (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])
        judged.append({"row": name, **row, "value": value, "met": met})
    if "cpu_s" not in values or not isinstance(values["cpu_s"], float):
        raise CrossingError("no cpu_s")
    return judged


def failure_line(text):
    for line in text.splitlines():
        if ERROR.search(line):
            return line.strip()
    return None


def run_bench(name, crossing, bench, cells, folder):
    """Runs one bench at one crossing in its own folder; the text it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").unlink(missing_ok=True)
    (folder / "header.spice").write_text(header_text(name, crossing))
    (folder / "cells.spice").write_text(netlist_text(bench, cells))
    env = os.environ | environment(crossing, folder)
    timeout = 60 * 2 * bench.get("minutes", 30)
    printed = ""
    if "deck" in bench:
        deck = spice.deck_text(spice.ROOT / bench["deck"], folder / "header.spice", folder / "cells.spice")
        try:
            printed, _ = spice.run(deck, folder, "run", timeout)
        except spice.SimulationError as failure:
            raise CrossingError(str(failure)) from None
        commands = [bench["post"]] if "post" in bench else []
    else:
        commands = [bench["command"]]
    for command in commands:
        words = shlex.split(command)
        # worker pools of a bench run one ngspice at a time, so a crossing never takes more than one core
        if len(words) == 2 and words[1].endswith(".py"):
            words = [words[0], str(Path(__file__).resolve()), "serial", words[1]]
        try:
            done = subprocess.run(words, cwd=spice.ROOT, env=env, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise CrossingError(f"{command} ran past {timeout} s") from None
        printed += done.stdout + done.stderr
        (folder / "command.log").write_text(printed)
        if done.returncode != 0:
            said = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
            raise CrossingError(f"{command} exited with {done.returncode}" + (f": {said[-1]}" if said else ""))
    (folder / "command.log").write_text(printed)
    return printed


def collect(rows, printed):
    failure = failure_line(printed)
    if failure:
        raise CrossingError(failure)
    values = figures(printed)
    return judge(values, rows), values["cpu_s"]


def run_serial(script):
    """Runs a bench script with every thread pool cut to one worker."""
    class Serial(concurrent.futures.ThreadPoolExecutor):
        def __init__(self, max_workers=None, *args, **kwargs):
            super().__init__(1, *args, **kwargs)

    concurrent.futures.ThreadPoolExecutor = Serial
    sys.argv = [script]
    runpy.run_path(script, run_name="__main__")


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        text = f"{row['min']:g} to {row['max']:g}"
    elif row["min"] is not None:
        text = f">= {row['min']:g}"
    else:
        text = f"<= {row['max']:g}"
    return f"{text} {row['unit']}".strip()


def table(results):
    lines = ["| crossing | bench | row | figure | value | limit | result | cpu_s | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if "error" in result:
            lines.append(f"| {result['crossing']} | {result['bench']} | | | | | failed: {result['error']} | | "
                         f"{result['run']} |")
            continue
        for row in result["rows"]:
            lines.append(f"| {result['crossing']} | {result['bench']} | {row['row']} | {row['figure']} | "
                         f"{row['value']:g} | {limit_text(row)} | {'met' if row['met'] else 'miss'} | "
                         f"{result['cpu_s']:.1f} | {result['run']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--collect", action="store_true", help="read the logs of earlier runs, run nothing")
    options = parser.parse_args(argv)
    benches, cells, rows = load_config()

    results = []
    for bench_name in options.bench or BENCHES:
        bench = benches[bench_name]
        bench_rows = limits(rows, bench_name)
        for name in options.crossing or CROSSINGS:
            folder = OUTPUT / name / bench_name
            log = folder / "command.log"
            started = time.gmtime(log.stat().st_mtime) if options.collect and log.is_file() else time.gmtime()
            result = {"crossing": name, "bench": bench_name, "run": time.strftime("%Y-%m-%d %H:%M UTC", started)}
            try:
                if options.collect:
                    if not log.is_file():
                        raise CrossingError(f"{log} is missing")
                    printed = log.read_text()
                else:
                    print(f"{result['run']}: {bench_name} at {name}", flush=True)
                    printed = run_bench(name, CROSSINGS[name], bench, cells, folder)
                result["rows"], result["cpu_s"] = collect(bench_rows, printed)
            except (CrossingError, spice.SimulationError, OSError) as failure:
                result["error"] = str(failure)
            results.append(result)

    text = table(results)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "table.md").write_text(text)
    print(text, end="")
    cpu = sum(result.get("cpu_s", 0.0) for result in results)
    print(f"cpu_s = {cpu:.1f}")
    failed = [f"{result['bench']} at {result['crossing']}" for result in results if "error" in result]
    if failed:
        print(f"crossings failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["serial"] and len(sys.argv) == 3:
        run_serial(sys.argv[2])
    else:
        sys.exit(main())
