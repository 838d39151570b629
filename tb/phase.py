import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import spice  # noqa: E402

DECK = Path(__file__).resolve().with_name("phase.sp")
BIAS_DECK = Path(__file__).resolve().with_name("bias_op.sp")
CELLS = spice.ROOT / "cells"
LOAD_CELLS = ("outbuf", "bias")
PHASES = [f"v(ph{i})" for i in range(8)]

# a mid band at vpreset, so that every sample costs one transient and no band search; another band
# can be named on the command line
BAND = 7
STEPS_PER_CYCLE = 50
TARGET_GHZ = 2.97

# the spacings settle within 0.01 ps by 1 ns after the kick and then repeat cycle to cycle within
# 0.01 ps; the cubic crossings at 50 steps a cycle read within 0.02 ps of a run at half the step
SETTLE_NS = 1.0
MEASURE_NS = 1.5
MINIMUM_CYCLES = 2

# klu ran the extracted ring about four times faster than the sparse solver, with the same time
# points and spacings, but its operating point failed in one sample of twenty at typical, so a failed
# run is repeated on the sparse solver
SOLVERS = ("klu", "sparse")


def missing_cells(netlist, names=LOAD_CELLS):
    """Include lines for the load blocks that the netlist does not define: the ring's own
    configuration holds the extracted ring alone, so its loads come from their schematics."""
    text = Path(netlist).read_text()
    lines = []
    for name in names:
        if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE):
            path = CELLS / f"{name}.spice"
            if not path.is_file():
                raise spice.SimulationError(f"{path} is missing")
            lines.append(f".include {path}")
    return lines


def run_deck(template, header, netlist, folder, name, params=None, solver="sparse"):
    text = spice.deck_text(template, header, netlist, params).splitlines()
    text[3:3] = missing_cells(netlist) + ([".options klu"] if solver == "klu" else [])
    return spice.run("\n".join(text) + "\n", Path(folder) / name, name)


def bias_point(header, netlist, folder):
    """vpreset and the tail bias vbn (V) from the bias block's operating point at the corner."""
    text, cpu = run_deck(BIAS_DECK, header, netlist, folder, "bias_op")
    return spice.measured(text, "vpreset_v"), spice.measured(text, "vbn_v"), cpu


def transient(header, netlist, folder, params):
    """Spacings, period (s) and cycles of the measuring window, the CPU of every attempt and the
    solver that gave them."""
    before = spice.children_cpu()
    failures = []
    for solver in SOLVERS:
        name = "phase" if solver == SOLVERS[0] else f"phase_{solver}"
        try:
            run_deck(DECK, header, netlist, folder, name, params, solver)
        except spice.SimulationError as failure:
            failures.append(f"{solver}: {failure}")
            continue
        for line in failures:
            print(f"# {line}, so the run was repeated")
        return analyse(Path(folder) / name / "phase.dat"), spice.children_cpu() - before, solver
    raise spice.SimulationError("; ".join(failures))


def analyse(path):
    """Mean spacings (s), period (s) and number of the whole cycles in the measuring window."""
    data = read_wrdata(path)
    missing = [name for name in PHASES if name not in data]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    events = measure.phase_events(data["time"], [data[name] for name in PHASES])
    start = SETTLE_NS * 1e-9
    spacings, period, cycles = measure.phase_spacings(events, start, start + MEASURE_NS * 1e-9)
    if cycles < MINIMUM_CYCLES:
        raise ValueError(f"{cycles} cycles of {period * 1e12:.1f} ps measured, {MINIMUM_CYCLES} needed")
    return spacings, period, cycles


def band_argument(arguments):
    if not arguments:
        return BAND
    if len(arguments) > 1 or not arguments[0].isdigit() or not 0 <= int(arguments[0]) < 16:
        raise ValueError(f"the band must be one code of 0 to 15, not {' '.join(arguments)!r}")
    return int(arguments[0])


def main(arguments=()):
    try:
        band = band_argument(list(arguments))
        header, netlist, folder = spice.bench_environment()
        vpreset, vbn, cpu = bias_point(header, netlist, folder)
        params = {"band": band, "vctrl_v": vpreset, "vbn_v": vbn, "save_ns": SETTLE_NS,
                  "stop_ns": SETTLE_NS + MEASURE_NS, "max_step_ps": 1e3 / (STEPS_PER_CYCLE * TARGET_GHZ)}
        (spacings, period, cycles), used, solver = transient(header, netlist, folder, params)
        cpu += used
        error = measure.spacing_error(spacings, period)
    except (spice.SimulationError, ValueError) as failure:
        print(f"error: {failure}")
        return 1

    print(f"# ring with its loads at {os.environ.get('SIGNOFF_CORNER', '?')}, band {band}, "
          f"vctrl at vpreset {vpreset:.4f} V, vbn {vbn:.4f} V from the bias block, {solver} solver")
    print(f"spacing_err_ps = {error * 1e12:.4f}")
    for index, spacing in enumerate(spacings):
        print(f"spacing_{index}_ps = {spacing * 1e12:.4f}")
    print(f"period_ps = {period * 1e12:.3f}")
    print(f"f_ghz = {1e-9 / period:.4f}")
    print(f"cycles = {cycles}")
    print(f"vpreset_v = {vpreset:.4f}")
    print(f"vbn_v = {vbn:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
