import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, pump_code  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import cosim, ring, spice  # noqa: E402

BIAS_DECK = spice.ROOT / "tb" / "ten_cycle_bias.sp"
START_DECK = spice.ROOT / "tb" / "ten_cycle_start.sp"
LOOP_DECK = spice.ROOT / "tb" / "ten_cycle.sp"
RUN = "ten-cycle run, every analog block as transistors"

REF_HZ = 120e6
REF_PERIOD = 1 / REF_HZ
K_SPREAD_OFF = cosim.K_SPREAD_OFF
S_HOLD = 4
# the modulator's first S from its reset state at K_SPREAD_OFF, which sets the cycle after the restart
S_FIRST = 4
CYCLES = 10

# The power-up run stops before the tails conduct. The loop run then starts the ring with the tail
# line held at the bias block's operating point, because vbn rising through the tails' switch-on
# ends in the HBT model's NaN at every corner, and frees it after HOLD_STOP_S. After a 5 ns ring
# start the loop at fast and -40 C could not take its first time point, and 8 ns serves.
START_STOP_S = 5e-9
HOLD_STOP_S = 8e-9
KEEP_S = 0.05e-9
KICK_V = 0.2

# The self-heating HBT model stops some runs with a NaN at a point that moves with the step, so
# such a run is repeated at a smaller step, a bounded number of times. A 10 ps ceiling (34 steps a
# ring cycle) takes a quarter fewer Newton iterations than 6.7 ps. Against a 3.35 ps run at typical
# it read the latency 0.5 ps high (6.7 ps: 0.16 ps), the spread 0.01 ps low (0.18 ps high), the
# power 0.012% low (0.011%), and every cycle ratio within 0.003 ring periods of it (0.001), against
# the count's tolerance of 1/16. At fast the ring ran about 0.3% faster than at 6.7 ps (fdiv 240 ps
# earlier after ten cycles), and the net charge fell from -0.63 to -0.43 pC with the same sign.
STEP_S = 10e-12
STEP_FACTORS = (1.0, 0.85, 0.7)

# loop run
RELEASE_S = 1e-9
FIRST_EDGE_S = 1.5e-9
PRESET_ERROR_S = 400e-12
TAIL_S = 0.8e-9
S_LEAD_S = 0.2e-9

# nominal capacitance on each filter node, for the sign of the net charge only
FILTER = [("v(xip.xfilter.nz)", 73e-12), ("v(xip.vcp)", 3.9e-12), ("v(vctrl)", 1e-12)]

BENCH_NODES = ("vdd", "vdd_logic")
RESISTORS = {"rppd", "rhigh", "rsil"}

# The HBT's substrate node and the resistor's unheated thermal node take no .ic, because each held
# node costs every iteration of the operating point a scan of the whole matrix, and these follow
# from the held terminals. The HBT's thermal node stays held, since without it the ring start's
# operating point failed at fast.
INNER_NODES = {"npn13g2": ("s1",), "rppd": ("dt",), "rhigh": ("dt",), "rsil": ("dt",)}

BIAS_OUTPUTS = ("vbn", "iptat", "vpreset", "vth_lo", "vth_hi")
TOP_CELL = spice.ROOT / "cells" / "gimbalclock.spice"


def ratio(s):
    return 23 + 0.375 * s


def run_stepped(template, header, netlist, folder, name, params, step=STEP_S, factors=STEP_FACTORS):
    """run_deck at step, and again at a smaller step after a time step too small. The log of each
    run that stopped is kept under the step it used."""
    cpu = 0.0
    for factor in factors:
        before = spice.children_cpu()
        try:
            spice.run_deck(template, header, netlist, folder, name, {**params, "step_max": step * factor})
            return cpu + spice.children_cpu() - before, step * factor
        except spice.SimulationError:
            cpu += spice.children_cpu() - before
            log = Path(folder) / f"{name}.log"
            if not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            log.replace(Path(folder) / f"{name}_{step * factor * 1e12:.1f}ps.log")
    raise spice.SimulationError(f"{name}: time step too small at every step tried, see {folder}")


def block_state(header, netlist, folder, vctrl_lock, code):
    """Node voltages of the bias block and the pump at their operating point with the pfd held,
    named as inside the chip. Both settle over hundreds of nanoseconds (the bias start-up, the
    pump's 5 pF replica loop), far longer than the ring start."""
    params = {"vctrl_lock": vctrl_lock, "code": code}
    text, cpu = spice.run_deck(BIAS_DECK, header, netlist, folder, "ten_cycle_bias", params)
    state = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2 or "#" in parts[0]:
            continue
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError:
            continue
        if name.startswith(("xbias.", "xcp.")) or name in BIAS_OUTPUTS:
            state["xip." + name] = value
    if "xip.vbn" not in state or "xip.xcp.vo" not in state:
        raise spice.SimulationError("the bias and pump operating point printed no vbn or pump output")
    return state, cpu


def filter_node(name):
    return name in ("vctrl", "xip.vcp", "xip.xfilter.nz") or (
        name.startswith("xip.xfilter.xc") and name.endswith(".1"))


def last_point(path):
    """Every vector's value at the last time point of a wrdata file of all vectors, which repeats
    the time column."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or len(rows[-1]) != len(rows[0]):
        raise spice.SimulationError(f"{path} has no whole data row")
    try:
        values = [float(field) for field in rows[-1]]
    except ValueError:
        raise spice.SimulationError(f"{path}: non-numeric value in the last row") from None
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{path}: NaN in the last row")
    return dict(zip(rows[0], values))


def kit_devices(netlist):
    """(instance, model, nodes) of every kit device in the chip, named as inside xip, flattened from
    the cells in netlist and the top level."""
    cells = spice.subcircuits(spice.netlist_lines(Path(netlist).read_text() + "\n" + TOP_CELL.read_text()))
    if "gimbalclock" not in cells:
        raise spice.SimulationError("the top level gimbalclock is not defined")
    ports, lines = cells["gimbalclock"]
    nets = {**{port: port for port in ports}, "vss": "0"}
    return [element for element in spice.flat_elements(cells, lines, "xip.", nets) if element[1] is not None]


def resistor_nodes(netlist):
    """Nodes of the chip (named as inside xip) that touch only kit resistors."""
    touched = {}
    for _, model, nodes in kit_devices(netlist):
        for node in nodes:
            touched.setdefault(node, set()).add(model)
    return {node for node, models in touched.items() if models <= RESISTORS}


def inner_nodes(netlist):
    """Nodes inside the kit's HBT and resistor cells that INNER_NODES names."""
    return {f"{instance}.{node}" for instance, model, _ in kit_devices(netlist)
            for node in INNER_NODES.get(model, ())}


def state_lines(path, vctrl_lock, skip=(), overrides=None):
    """.ic lines for every node at the last time point of a wrdata file of all vectors, with the
    filter's capacitors at vctrl_lock, the nodes in overrides set and none for the nodes in skip."""
    overrides = overrides or {}
    wave = last_point(path)
    lines = []
    for name, last in wave.items():
        if name == "time" or "#" in name or name in BENCH_NODES or name.endswith("_drive") or name in skip:
            continue
        value = vctrl_lock if filter_node(name) else overrides.get(name, last)
        lines.append(f".ic v({name})={value:.9g}")
    if len(lines) < 100:
        raise spice.SimulationError(f"{path} holds only {len(lines)} node voltages")
    return lines


def start(header, netlist, folder, band, vctrl_lock, code):
    """The power-up state with the bias block and the pump at their operating point and a kicked
    ring: writes ten_cycle_hold.ic into folder and returns vbn and the CPU seconds of each run."""
    blocks, cpu_blocks = block_state(header, netlist, folder, vctrl_lock, code)
    params = {"band_code": band, "code": code, "s_hold": S_HOLD, "t_stop": START_STOP_S,
              "t_keep": START_STOP_S - KEEP_S}
    _, cpu_start = spice.run_deck(START_DECK, header, netlist, folder, "ten_cycle_start", params)

    # KLU holds no matrix element for a node between kit resistors alone, so such a node takes no .ic,
    # and neither do the inner nodes of the kit cells
    skip = resistor_nodes(netlist) | inner_nodes(netlist)
    powered = last_point(folder / "ten_cycle_state.txt")
    kick = {"xip.ph4": powered["xip.ph4"] - KICK_V}
    lines = state_lines(folder / "ten_cycle_state.txt", vctrl_lock, skip | {"xip.vbn"}, {**blocks, **kick})
    (folder / "ten_cycle_hold.ic").write_text("\n".join(lines) + "\n")
    return blocks["xip.vbn"], {"ten_cycle_bias": cpu_blocks, "ten_cycle_start": cpu_start}


def loop(header, netlist, folder, band, code, vbn, t_release):
    """The ring start with vbn held, then the ten cycles; returns the waveform, the CPU seconds and
    the step used."""
    folder = Path(folder)
    ring_period = 1 / (REF_HZ * (24.5 + 0.375 * K_SPREAD_OFF / 2**24))
    first_ratio = ratio(S_FIRST)
    restart = ratio(S_HOLD) + 1
    t_stop = t_release + FIRST_EDGE_S + (restart + first_ratio) * ring_period + CYCLES * REF_PERIOD + TAIL_S
    params = {"band_code": band, "code": code, "vbn_hold": vbn, "t_hold": HOLD_STOP_S, "t_release": t_release,
              "ref_hz": REF_HZ, "first_ratio": first_ratio, "ring_period": ring_period,
              "preset_error": PRESET_ERROR_S, "t_stop": t_stop}
    cpu, step = run_stepped(LOOP_DECK, header, netlist, folder, "ten_cycle", params, STEP_S, STEP_FACTORS)
    return read_wrdata(folder / "ten_cycle.txt"), cpu, step


def latencies(wave, vdd_logic, cycles=CYCLES):
    """Multiplexer edge to fdiv edge for each fdiv edge paired with one of the first cycles + 1
    reference edges."""
    t = wave["time"]
    half = vdd_logic / 2
    fdiv = measure.crossings(t, wave["v(fdiv)"], half, "rise")
    refs = measure.crossings(t, wave["v(refclk)"], half, "rise")[:cycles + 1]
    if refs.size == 0:
        raise spice.SimulationError("no reference edge, so no fdiv edge to time")
    paired = measure.pair_edges(fdiv, refs, REF_PERIOD / 2)
    paired = paired[np.isfinite(paired)]
    if paired.size == 0:
        raise spice.SimulationError("no fdiv edge pairs with a reference edge")
    mux = measure.differential_crossings(t, wave["v(xip.mux_p)"], wave["v(xip.mux_n)"], "rise")
    fdmp = measure.differential_crossings(t, wave["v(xip.fdmp_p)"], wave["v(xip.fdmp_n)"], "rise")
    return np.array([measure.retime_latency(edge, mux, fdmp) for edge in paired])


def analyse(wave, vdd, vdd_logic):
    t = wave["time"]
    half = vdd_logic / 2
    fdiv = measure.crossings(t, wave["v(fdiv)"], half, "rise")
    refs = measure.crossings(t, wave["v(refclk)"], half, "rise")[:CYCLES + 1]
    if refs.size < 2:
        raise spice.SimulationError(f"{refs.size} reference edges, so no cycle to count")
    ring_edges = measure.differential_crossings(t, wave["v(xip.ph0)"], wave["v(xip.ph4)"], "rise")
    paired = measure.pair_edges(fdiv, refs, REF_PERIOD / 2)
    if np.isnan(paired[0]):
        raise spice.SimulationError("no fdiv edge pairs with the first reference edge")
    errors = paired - refs

    # each cycle against the S that the swallow register took in the cycle before
    s_bits = [wave[f"v(s{bit})"] for bit in range(4)]
    measured, expected, missing = [], [], CYCLES + 1 - refs.size
    for begin, end in zip(paired[:-1], paired[1:]):
        if np.isnan(begin) or np.isnan(end):
            missing += 1
            continue
        measured.append(float(measure.cycle_ratios([begin, end], ring_edges)[0]))
        expected.append(ratio(measure.bus_value(t, s_bits, begin - S_LEAD_S, half)))
    count_errors = measure.count_errors(measured, expected) + missing

    # net charge from the pfd release to the end, against the preset error
    window = t >= refs[0] - REF_PERIOD / 2
    charge = measure.net_charge([(capacitance, wave[node][window]) for node, capacitance in FILTER])
    sign = measure.correction_sign(charge, errors[0], gain_sign=-1)

    span = (t >= refs[0]) & (t <= refs[-1])
    power = measure.average_power_mw(
        t[span], [(vdd, -wave["i(vsup)"][span]), (vdd_logic, -wave["i(vlog)"][span])])

    # multiplexer edge to fdiv edge, from the third fdiv edge after hold on
    delays = latencies(wave, vdd_logic)

    return {"count_errors": count_errors, "correction_sign": sign, "power_mw": power,
            "latency_s": float(np.mean(delays)), "latency_spread_s": float(np.ptp(delays)),
            "preset_error_s": float(errors[0]), "phase_errors_s": [float(e) for e in errors],
            "ratios": measured, "expected_ratios": expected, "net_charge_c": charge}


def run(header, netlist, folder, band, vctrl_lock, vdd, vdd_logic, code):
    """Ten reference cycles with every analog block as transistors and mash111 in d_cosim, started in
    lock at band and vctrl_lock."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cosim.build_vvp(folder / "mash111_cosim.vvp", K_SPREAD_OFF, K_SPREAD_OFF, s_reset=S_HOLD)
    vbn, cpu = start(header, netlist, folder, band, vctrl_lock, code)
    wave, cpu["ten_cycle"], step = loop(header, netlist, folder, band, code, vbn, HOLD_STOP_S + RELEASE_S)
    result = analyse(wave, vdd, vdd_logic)
    result["cpu_s"] = cpu
    result["step_s"] = step
    return result


def report(result, run_name=RUN):
    def say(name, value):
        print(f"{name} = {value:.6g}  ({run_name})", flush=True)

    say("preset_error_ps", result["preset_error_s"] * 1e12)
    for k, (measured, expected) in enumerate(zip(result["ratios"], result["expected_ratios"])):
        say(f"cycle_ratio_{k}", measured)
        say(f"cycle_expected_{k}", expected)
    for k, error in enumerate(result["phase_errors_s"]):
        say(f"phase_error_{k}_ps", error * 1e12)
    say("count_errors", result["count_errors"])
    say("net_charge_pc", result["net_charge_c"] * 1e12)
    say("correction_sign", result["correction_sign"])
    say("power_mw", result["power_mw"])
    say("divider_latency_ps", result["latency_s"] * 1e12)
    say("divider_latency_spread_ps", result["latency_spread_s"] * 1e12)
    say("step_ps", result["step_s"] * 1e12)
    for name, seconds in result["cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")


def main():
    header, netlist, folder = spice.bench_environment()
    vdd, vdd_logic = spice.supplies()
    before = spice.children_cpu()
    vbn = ring.bias_vbn(header, netlist, folder / "bias")
    band, vctrl_lock = ring.find_band(header, netlist, folder / "ring", REF_HZ * 24.75 / 1e9, vbn=vbn)
    ring_cpu = spice.children_cpu() - before
    print(f"band = {band}  (ring band search, schematic)")
    print(f"vctrl_lock_v = {vctrl_lock:.6g}  (ring band search, schematic)")
    before = spice.children_cpu()
    code = pump_code.pick(ring.gain(header, netlist, folder / "ring", band, vctrl_lock, vbn=vbn) * 1e9)
    ring_cpu += spice.children_cpu() - before
    print(f"pump_code = {code}  (from the ring gain at the lock point)")
    result = run(header, netlist, folder / "ten_cycle", band, vctrl_lock, vdd, vdd_logic, code)
    result["cpu_s"] = {"band_search": ring_cpu, **result["cpu_s"]}
    report(result)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"ten-cycle run failed: {failure}", file=sys.stderr)
        sys.exit(1)
