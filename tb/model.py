import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop as model  # noqa: E402
from model import measure, noise, pump_code, start  # noqa: E402
from model.mash import swallow_sequence  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import div, ring, spice  # noqa: E402

TB = Path(__file__).resolve().parent
FILTER_DECK = TB / "model_filter.sp"
PUMP_DECK = TB / "model_pump.sp"
ISF_DECK = TB / "model_isf.sp"
NOISE_DECK = TB / "model_ring_noise.sp"
SETTLE_DECK = TB / "settle.sp"
BIAS_DECK = TB / "bias_op.sp"
LATENCY_DECK = TB / "model_latency.sp"
PFD_DECK = TB / "model_pfd.sp"
STARTUP_DECK = TB / "bias_startup.sp"

REF_HZ = model.REF_HZ
TARGET_HZ = REF_HZ * model.mean_ratio(model.K_SPREAD_OFF)
COLD_C, HOT_C = -40.0, 125.0

# The model's delay td beyond the pfd's half-period hold stands for two latencies: from the rising
# edge of the selected ring phase through phase_mux, the retime flop (the FDMP edge), cml2cmos and
# tspc_div to the fdiv edge, and from that edge at the pfd input to half the pump current. The
# divider run stops at the first fdiv edge after hold, which leaves tspc_div by the same stage as
# every later one (at tt the next whole cycle's edge came 0.2 ps later).
S_LATENCY = 4

# the prescaler settles for 1.5 ns after the supply ramp, and a release at 1.5 ns read 20 ps more;
# the first fdiv edge came 0.37 to 0.83 ns after the release at the three corners
LATENCY_RELEASE_NS = 2.0
LATENCY_RUN_NS = 1.5

# the pfd's delayed reset keeps both pump halves on for about 230 ps every cycle
PFD_RESET_S = 230e-12

# a 120 MHz crystal reference outside the IP; -150 dBc/Hz is an ordinary floor for such a source,
# and inside 2 MHz of loop bandwidth its close-in noise adds little
REFERENCE_FLOOR_DBC = -150.0

# standby and wake: one refclk edge leaves ASLEEP, the ring runs for the sequencer's
# RING_START_CYCLES, the dividers leave reset on the last of those edges and the pfd on the
# falling edge after it; the restart error stays inside one FDMP period of either sign
STANDBY_S = 1e-3
STANDBY_RTL = TB.parent / "rtl" / "standby.sv"
WAKE_LEAVE_CYCLES = 1
WAKE_PFD_CYCLES = 0.5
FDMP_PERIODS_RESTART = 3.25
RELOCK_CYCLES = 1200

# cold start: the power-up run stops at 100 ns, over twice the slowest start-up seen, to save
# two thirds of its cost; the lock from vpreset may start half a band step off the target
STARTUP_STOP_S = 100e-9
COLD_LOCK_CYCLES = 2400

# the start-up time is read on the run's time points; at tt a 50 ps step limit read 29.775 ns, the
# deck's own 20 ps 29.770 ns and 5 ps 29.7725 ns, for half the CPU
STARTUP_STEP_S = 50e-12

# impulse sensitivity: kicks of 1 fC (0.1 mA for 10 ps), alternately differential and common mode and
# 2 9/32 ring periods apart, so the eight of each kind fold onto even sixteenths of a half cycle
KICK_A = 1e-4
KICK_S = 10e-12
KICK_CENTRE_S = 7.5e-12
KICKS = 16
KICK_SPACING_PERIODS = 2 + 9 / 32
KICK_START_NS = 2.0
ISF_STEPS_PER_CYCLE = 80
BIAS_POINTS = 8

# klu gave the same crossings as the sparse solver at tt (every kick's sensitivity to four digits)
# with the same iterations and about half the factor time, an eighth to a fifth of the run; its
# operating point can fail where the sparse solver's holds, so the pair is then repeated on that
ISF_SOLVERS = ("klu", "sparse")

# lock point from a parabola through three ring runs of one band, checked against a 0.1 V chord
# at the lock point at typical (0.2% apart)
FIT_SPACING_V = 0.02
FIT_REACH_V = 0.1

NOISE_GRID = np.logspace(5, np.log10(60e6), 240)
MODULATOR_CYCLES = 2**16


def say(name, value, source):
    print(f"{name} = {value:.6g}  ({source})", flush=True)


def header_at(header, folder, celsius):
    """Copy of the corner header at another temperature."""
    text = Path(header).read_text()
    if not re.search(r"^\.temp\s", text, re.MULTILINE):
        raise spice.SimulationError(f"{header} sets no temperature")
    path = Path(folder) / f"header_{celsius:+.0f}C.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(re.sub(r"^\.temp\s+\S+", f".temp {celsius:g}", text, flags=re.MULTILINE))
    return path


def loop_filter(header, netlist, folder, vlock):
    spice.run_deck(FILTER_DECK, header, netlist, folder, params={"vbias": vlock})
    data = noise.read_columns(Path(folder) / "filter_ac.txt", "frequency")
    return model.filter_from_ac(data["f_hz"], data["cp_re"] + 1j * data["cp_im"],
                                data["nz_re"] + 1j * data["nz_im"], data["ctrl_re"] + 1j * data["ctrl_im"])


def pump(header, netlist, folder, code, vlock, full=True):
    """Pump currents at the code; in full, also its noise while on and the standby leakage."""
    text, _ = spice.run_deck(PUMP_DECK, header, netlist, folder,
                             params={"code": code, "vlock": vlock, "full": int(full)})
    folder = Path(folder)
    values = {name: spice.measured(text, name) for name in ("icp_up_a", "icp_dn_a")}
    for name in ("icp_up_a", "icp_dn_a"):
        if not values[name] > 0:
            raise spice.SimulationError(f"pump: {name} = {values[name]:g}, the wrong sign or none")
    if not full:
        return values
    spectrum = noise.read_columns(folder / "pump_noise.txt", "frequency")
    values["noise_f"] = spectrum["frequency"]
    values["noise_a2"] = spectrum["onoise_spectrum"]**2
    for name, file in (("leak", "pump_leak.txt"), ("leak_hot", "pump_leak_hot.txt")):
        sweep = noise.read_columns(folder / file, "v-sweep")
        values[name] = (sweep["v-sweep"], sweep["leak_a"])
    return values


def tuning_fit(points, target, near):
    """Parabola through three (vctrl, Hz) points of one band: the vctrl for target nearest near, the
    gain there, and the parabola's coefficients."""
    volts = np.array([point[0] for point in points], dtype=float)
    hertz = np.array([point[1] for point in points], dtype=float)
    if volts.size != 3 or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(hertz)):
        raise ValueError(f"three finite points are needed, not {points}")
    if np.min(np.diff(np.sort(volts))) < FIT_SPACING_V:
        raise ValueError(f"points {np.round(np.sort(volts), 4).tolist()} V lie closer than {FIT_SPACING_V} V")
    coefficients = np.polyfit(volts, hertz, 2)
    roots = np.roots(coefficients - np.array([0.0, 0.0, target]))
    real = roots[np.abs(roots.imag) < 1e-9].real
    if real.size == 0:
        raise ValueError(f"the band does not reach {target / 1e9:.4f} GHz")
    vlock = float(real[np.argmin(np.abs(real - near))])
    gain = float(np.polyval(np.polyder(coefficients), vlock))
    if not gain < 0:
        raise ValueError(f"gain {gain:g} Hz/V at {vlock:.3f} V is not negative")
    if np.min(np.abs(volts - vlock)) > FIT_REACH_V:
        raise ValueError(f"the lock point {vlock:.3f} V lies over {FIT_REACH_V} V from every run")
    return vlock, gain, coefficients


def bias_point(header, netlist, folder):
    """vpreset and the tail bias vbn from the bias block's operating point."""
    text, _ = spice.run_deck(BIAS_DECK, header, netlist, Path(folder) / "bias")
    return {"vpreset": spice.measured(text, "vpreset_v"), "vbn": spice.measured(text, "vbn_v")}


def ring_ghz(header, netlist, folder, points, vbn):
    """Frequency (GHz) of the ring with its loads at each (band, vctrl), a run each, ring.PARALLEL at
    a time, with vbn held at the bias block's operating point."""
    return ring.measure_each(header, netlist, folder, points, vbn=vbn, first_settle_ns=ring.SHORT_SETTLE_NS)


def operating_point(header, netlist, folder, band, bias):
    """What the sequencer and the loop see in one band: vpreset, the gain the sequencer measures
    from vpreset - 0.25 V to vpreset + 0.25 V and the code it picks from it, and the frequency at
    vpreset, the lock point and the gain there from a parabola through those two runs and a third
    where their chord puts the lock point."""
    vpreset, vbn = bias["vpreset"], bias["vbn"]
    step = pump_code.GAIN_STEP_V
    points = [vpreset - step, vpreset + step]
    where = Path(folder) / "ring"
    low, high = (1e9 * f for f in ring_ghz(header, netlist, where, [(band, v) for v in points], vbn))
    sequencer_gain = (high - low) / (2 * step)
    if not sequencer_gain < 0:
        raise spice.SimulationError(f"band {band}: sequencer gain {sequencer_gain:g} Hz/V is not negative")
    vguess = away_from(float(np.clip(points[0] + (TARGET_HZ - low) / sequencer_gain, ring.VCTRL_LOW,
                                     ring.VCTRL_HIGH)), points)
    near = 1e9 * ring_ghz(header, netlist, where, [(band, vguess)], vbn)[0]
    try:
        vlock, kvco, parabola = tuning_fit([(points[0], low), (points[1], high), (vguess, near)], TARGET_HZ,
                                           vguess)
    except ValueError as failure:
        raise spice.SimulationError(f"band {band}: {failure}") from None
    if not ring.VCTRL_LOW <= vlock <= ring.VCTRL_HIGH:
        raise spice.SimulationError(f"band {band}: lock point {vlock:.3f} V is outside the window")
    return {"vpreset": vpreset, "vbn": vbn, "sequencer_gain": sequencer_gain,
            "f_preset": float(np.polyval(parabola, vpreset)),
            "code": pump_code.pick(sequencer_gain), "vlock": vlock, "f0": TARGET_HZ, "v0": vlock, "kvco": kvco,
            "vguess": vguess, "parabola": parabola}


def away_from(vctrl, points):
    """vctrl, or a point twice FIT_SPACING_V from the nearest of points towards their middle when
    vctrl lies closer to it than FIT_SPACING_V."""
    nearest = min(points, key=lambda point: abs(vctrl - point))
    if abs(vctrl - nearest) >= FIT_SPACING_V:
        return vctrl
    middle = sum(points) / len(points)
    return nearest + 2 * FIT_SPACING_V * (1 if middle > nearest else -1)


def isf_pair(header, netlist, folder, params):
    """Waveforms of the quiet and the kicked run, both on one solver: klu, else the sparse solver."""
    failures = []
    for solver in ISF_SOLVERS:
        try:
            waves = {}
            for name, amplitude in (("quiet", 0.0), ("kicked", KICK_A)):
                where = Path(folder) / (name if solver == ISF_SOLVERS[0] else f"{name}_{solver}")
                text = spice.deck_text(ISF_DECK, header, netlist, {**params, "kick_a": amplitude})
                if solver == "klu":
                    text = text.replace("\n.tran ", "\n.options klu\n.tran ", 1)
                spice.run(text, where, ISF_DECK.stem)
                waves[name] = read_wrdata(where / "isf.dat")
        except (spice.SimulationError, ValueError) as failure:
            failures.append(f"{solver}: {failure}")
            continue
        for line in failures:
            print(f"# isf {line}, so both runs were repeated")
        return waves
    raise spice.SimulationError("isf: " + "; ".join(failures))


def kick_runs(header, netlist, folder, band, vctrl, frequency, vbn):
    period = 1 / frequency
    spacing = KICK_SPACING_PERIODS * period
    params = {"band": band, "vctrl": vctrl, "vbn_v": vbn, "kick_period_ps": spacing * 1e12,
              "kick_start_ns": KICK_START_NS,
              "stop_ns": KICK_START_NS + (KICKS + 0.5) * spacing * 1e9,
              "max_step_ps": period / ISF_STEPS_PER_CYCLE * 1e12}
    waves = isf_pair(header, netlist, folder, params)
    phases, gamma, measured_period = noise.kick_sensitivity(
        waves["quiet"], waves["kicked"], KICK_START_NS * 1e-9 + KICK_CENTRE_S, spacing, KICKS, KICK_A * KICK_S)
    sensitivity = {"diff": (phases[0::2], gamma[0::2]), "common": (phases[1::2], gamma[1::2])}
    return sensitivity, waves["quiet"], measured_period


def noise_points(header, netlist, folder, band, vctrl, quiet, vbn):
    _, phases, voltages = noise.bias_points(quiet, BIAS_POINTS)
    densities = {"diff": [], "common": []}
    freqs = None
    for index, point in enumerate(voltages):
        where = Path(folder) / f"point{index}"
        spice.run_deck(NOISE_DECK, header, netlist, where,
                       params={"band": band, "vctrl": vctrl, "vbn_v": vbn, **point})
        for mode, file in (("diff", "noise_diff.txt"), ("common", "noise_common.txt")):
            data = noise.read_columns(where / file, "frequency")
            freqs = data["frequency"]
            densities[mode].append(data["onoise_spectrum"]**2)
    return phases, {mode: np.array(rows) for mode, rows in densities.items()}, freqs


def selected_phase(t, selects, at):
    """Index of the one select line that is high at time at."""
    levels = np.array([np.interp(at, t, line) for line in selects])
    middle = (levels.max() + levels.min()) / 2
    high = np.flatnonzero(levels > middle)
    if len(selects) != 8 or high.size != 1 or levels.max() - levels.min() < 0.1:
        raise ValueError(f"the selects at {at:.4g} s are not one-hot: {np.round(levels, 3).tolist()}")
    return int(high[0])


def divider_latency(wave, level, after):
    """Rising edge of the selected ring phase to the first fdiv edge after the time after; returns
    the latency, the phase and the multiplexer's own delay."""
    t = wave["time"]
    fdiv = measure.crossings(t, wave["v(fdiv)"], level, "rise")
    fdiv = fdiv[fdiv > after]
    if fdiv.size == 0:
        raise ValueError(f"no fdiv edge after {after:.4g} s")
    edge = float(fdiv[0])
    mux = measure.differential_crossings(t, wave["v(mux_p)"], wave["v(mux_n)"], "rise")
    fdmp = measure.differential_crossings(t, wave["v(fdmp_p)"], wave["v(fdmp_n)"], "rise")
    clock = edge - measure.retime_latency(edge, mux, fdmp)
    phase = selected_phase(t, [wave[f"v(sel{k})"] for k in range(8)], clock)

    # a select k of 4 to 7 passes pair k - 4 crossed, so its rising edge is that of ph k - ph k+4 too
    rises = measure.differential_crossings(t, wave[f"v(ph{phase})"], wave[f"v(ph{(phase + 4) % 8})"], "rise")
    if rises.size < 2:
        raise ValueError(f"ph{phase} has no whole cycle")
    before = rises[rises < clock]
    if before.size == 0:
        raise ValueError(f"no ph{phase} edge before the multiplexer edge at {clock:.4g} s")
    mux_delay = clock - float(before[-1])
    if mux_delay > float(np.median(np.diff(rises))) / 2:
        raise ValueError(f"the multiplexer edge comes {mux_delay * 1e12:.1f} ps after ph{phase}, "
                         "more than half a cycle")
    return edge - float(before[-1]), phase, mux_delay


def pump_latency(wave, level):
    """The fdiv edge at the pfd input to the pump current's half step, the half of the change from
    that edge to the end of the run."""
    t = wave["time"]
    edges = measure.crossings(t, wave["v(fdiv)"], level, "rise")
    if edges.size != 1:
        raise ValueError(f"{edges.size} fdiv edges, one expected")
    current = wave["pump_a"]
    before = float(np.interp(edges[0], t, current))
    step = float(current[-1]) - before
    if not step > 0:
        raise ValueError(f"the pump current steps by {step * 1e6:.3g} uA after the fdiv edge, "
                         "so dn does not source it")
    after = t >= edges[0]
    half = measure.crossings(t[after], current[after], before + step / 2, "rise")
    if half.size == 0:
        raise ValueError("the pump current never crosses its half step")
    return float(half[0] - edges[0])


def latency(header, netlist, folder, code, vlock):
    """Divider and pfd latency at the corner, each from its own short run."""
    _, vdd_logic = spice.supplies()
    ring_period = 1 / TARGET_HZ
    vbn = div.tail_bias(header, netlist, Path(folder) / "bias")
    params = {"freq": TARGET_HZ, "swallow": S_LATENCY, "release_ns": LATENCY_RELEASE_NS,
              "stop_ns": LATENCY_RELEASE_NS + LATENCY_RUN_NS, "max_step_ps": ring_period / 50 * 1e12,
              "vbn_v": vbn}
    spice.run_deck(LATENCY_DECK, header, netlist, Path(folder) / "divider", params=params)
    spice.run_deck(PFD_DECK, header, netlist, Path(folder) / "pfd", params={"code": code, "vlock": vlock})
    try:
        divider, phase, mux_delay = divider_latency(read_wrdata(Path(folder) / "divider" / "latency.dat"),
                                                    vdd_logic / 2, LATENCY_RELEASE_NS * 1e-9)
        pfd = pump_latency(read_wrdata(Path(folder) / "pfd" / "pfd.dat"), vdd_logic / 2)
    except ValueError as failure:
        raise spice.SimulationError(f"latency: {failure}") from None
    return {"divider": divider, "phase": phase, "mux": mux_delay, "pfd": pfd}


def bias_startup(header, netlist, folder):
    """Start-up time and the settled window thresholds from the power-up deck."""
    text, _ = spice.run_deck(STARTUP_DECK, header, netlist, folder,
                             params={"tstop": STARTUP_STOP_S, "max_step": STARTUP_STEP_S})
    return {name: spice.measured(text, name) for name in ("startup_ns", "vth_lo_v", "vth_hi_v")}


def search_band(header, netlist, folder, bias):
    """The band nearest the target at the reference vctrl, from the binary law of two bands, and its
    operating point. A neighbour that the law and the band's own runs put nearer the target is
    taken instead, as in the ring's band search. Returns the band, the point and the law's
    s in f = f_b (1 + s b) / (1 + s k)."""
    reference = ring.VCTRL_REFERENCE
    ghz = ring_ghz(header, netlist, Path(folder) / "ring", [(band, reference) for band in ring.LAW_BANDS],
                   bias["vbn"])
    try:
        intercept, slope = ring.band_law(ring.LAW_BANDS, ghz)
    except ValueError as failure:
        raise spice.SimulationError(f"band law: {failure}") from None
    band = ring.law_band(intercept, slope, TARGET_HZ / 1e9)
    tried = set()
    while True:
        tried.add(band)
        point = operating_point(header, netlist, folder, band, bias)
        f_reference = float(np.polyval(point["parabola"], reference))
        neighbour = band + (1 if f_reference > TARGET_HZ else -1)
        if not 0 <= neighbour < ring.BANDS or neighbour in tried:
            break
        f_neighbour = f_reference * (intercept + slope * band) / (intercept + slope * neighbour)
        if abs(f_neighbour - TARGET_HZ) >= abs(f_reference - TARGET_HZ):
            break
        band = neighbour
    return band, point, slope / intercept


def wake_wait():
    """Wake request to pfd release, from the standby sequencer's own ring start count."""
    if not STANDBY_RTL.is_file():
        raise spice.SimulationError(f"{STANDBY_RTL} is missing")
    match = re.search(r"parameter\s+int\s+RING_START_CYCLES\s*=\s*(\d+)", STANDBY_RTL.read_text())
    if not match:
        raise spice.SimulationError(f"{STANDBY_RTL} sets no RING_START_CYCLES")
    return (WAKE_LEAVE_CYCLES + int(match.group(1)) + WAKE_PFD_CYCLES) / REF_HZ


def leakage_function(sweep):
    volts, amps = sweep
    return lambda v: float(np.interp(v, volts, amps))


def slowest(times):
    """The longest relock time, or None when any case never relocked."""
    if not times or any(time is None for time in times):
        return None
    return max(times)


def relock(loop, f0, v0, vlock, leak, droop_s):
    """Worst relock over both restart signs from the drooped vctrl, with the wait to pfd release."""
    vwake = model.droop(loop, vlock, leakage_function(leak), droop_s)
    restart = FDMP_PERIODS_RESTART / TARGET_HZ
    times = [model.relock_time(loop, f0, v0, vlock, vwake, sign * restart, RELOCK_CYCLES)[0] for sign in (1, -1)]
    longest = slowest(times)
    if longest is None:
        return None, vwake
    return wake_wait() + longest, vwake


def lock_from_preset(loop, f0, v0, vlock, vpreset):
    """Time from pfd release to 50 ppm with the filter at vpreset, the worse restart sign."""
    restart = FDMP_PERIODS_RESTART / TARGET_HZ
    return slowest([model.relock_time(loop, f0, v0, vlock, vpreset, sign * restart, COLD_LOCK_CYCLES)[0]
                    for sign in (1, -1)])


def jitter_by_source(loop, temperature_c, ring_density, pump_values, duty):
    f = NOISE_GRID
    kelvin = temperature_c + 273.15
    pump_density = np.interp(f, pump_values["noise_f"], pump_values["noise_a2"])
    s_values = swallow_sequence([model.K_SPREAD_OFF] * MODULATOR_CYCLES)
    sources = {
        "ring": ring_density * np.abs(model.error_transfer(loop, f))**2,
        "pump": model.pump_noise(loop, f, pump_density, duty),
        "r1": model.resistor_noise(loop, f, loop.r1, kelvin, "r1"),
        "r3": model.resistor_noise(loop, f, loop.r3, kelvin, "r3"),
        "reference": model.reference_noise(loop, f, REFERENCE_FLOOR_DBC),
        "modulator": model.modulator_noise(loop, f, s_values),
    }
    return f, sources


def build_loop(filter_values, pumped, kvco, delay):
    c_load = spice.deck_parameters(SETTLE_DECK)["vctrl_load"]
    up, dn = pumped["icp_up_a"], pumped["icp_dn_a"]
    return model.Loop(icp=(up + dn) / 2, kvco=kvco, n=TARGET_HZ / REF_HZ, c_load=c_load,
                      latency=delay, icp_up=up, icp_dn=dn, **filter_values)


def temperature_swap(header, netlist, folder, band, delay, corner_point, temperature):
    """Loop figures with the code the sequencer sets at one temperature end, run at the other; an end
    at the corner's own temperature takes the corner's operating point. Both ends take the latency
    measured at the corner, which moves the margin by a fraction of a degree."""
    ends = {}
    for name, celsius in (("cold", COLD_C), ("hot", HOT_C)):
        if abs(celsius - temperature) < 0.5:
            ends[name] = {**corner_point, "header": Path(header), "celsius": celsius}
            continue
        where = Path(folder) / name
        shifted = header_at(header, where, celsius)
        bias = bias_point(shifted, netlist, where)
        ends[name] = {**operating_point(shifted, netlist, where, band, bias), "header": shifted, "celsius": celsius}
    figures = {}
    for setting, running in (("cold", "hot"), ("hot", "cold")):
        end = ends[running]
        where = Path(folder) / running / f"code_{setting}"
        pumped = pump(end["header"], netlist, where / "pump", ends[setting]["code"], end["vlock"], full=False)
        values = loop_filter(end["header"], netlist, where / "filter", end["vlock"])
        loop = build_loop(values, pumped, end["kvco"], delay)
        figures[setting, running] = (model.crossover_hz(loop), model.phase_margin_deg(loop),
                                     pumped["icp_up_a"], ends[setting]["code"])
    return ends, figures


def least_swap_margin(figures):
    """The least phase margin of the swap cases, with the case that gives it."""
    margins = {case: float(values[1]) for case, values in figures.items()}
    if not margins:
        raise ValueError("no swap case to take a margin from")
    if not all(np.isfinite(list(margins.values()))):
        raise ValueError(f"a swap margin is not a number: {margins}")
    case = min(margins, key=margins.get)
    return margins[case], case


def main():
    header, netlist, folder = spice.bench_environment()
    temperature = spice.corner_temperature(header)
    before = spice.children_cpu()
    stages = {}
    ring_run = "ring runs with their loads, schematic"

    # band, the sequencer's gain and code, lock point
    band, point, step = search_band(header, netlist, folder, bias_point(header, netlist, folder))
    vlock, f0, v0, kvco, code = point["vlock"], point["f0"], point["v0"], point["kvco"], point["code"]
    say("band", band, ring_run)
    say("bank_step", step, ring_run + f", bands {ring.LAW_BANDS} at {ring.VCTRL_REFERENCE} V")
    say("vpreset_v", point["vpreset"], "bias operating point, schematic")
    say("vbn_v", point["vbn"], "bias operating point, schematic")
    say("f_preset_ghz", point["f_preset"] / 1e9, ring_run + ", parabola at vpreset")
    say("kvco_sequencer_ghz_per_v", point["sequencer_gain"] / 1e9, ring_run + ", vpreset -+ 0.25 V")
    say("vctrl_lock_v", vlock, ring_run)
    say("kvco_ghz_per_v", kvco / 1e9,
        ring_run + f", parabola through vpreset -+ 0.25 V and {point['vguess']:.4f} V")

    # filter, pump at the code the sequencer picks
    values = loop_filter(header, netlist, folder / "filter", vlock)
    pumped = pump(header, netlist, folder / "pump", code, vlock)
    for name, scale, unit in (("r1", 1, "ohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"), ("r3", 1, "ohm"),
                              ("c3", 1e12, "pf")):
        say(f"{name}_{unit}", values[name] * scale, "loop_filter ac response, schematic")
    say("pump_code", code, "model/pump_code.pick from the sequencer's gain")
    say("icp_up_ua", pumped["icp_up_a"] * 1e6, "pump dc, bias and cp schematic")
    say("icp_dn_ua", pumped["icp_dn_a"] * 1e6, "pump dc, bias and cp schematic")
    stages["operating_point"] = spice.children_cpu() - before

    # divider and pfd latency
    delays = latency(header, netlist, folder / "latency", code, vlock)
    stages["latency"] = spice.children_cpu() - before - sum(stages.values())
    block_run = "prescaler and counters driven by eight phase sources, schematic"
    say("divider_latency_ps", delays["divider"] * 1e12, block_run + f", ph{delays['phase']} edge to fdiv")
    say("mux_delay_ps", delays["mux"] * 1e12, block_run + ", phase edge to multiplexer edge")
    say("pfd_latency_ps", delays["pfd"] * 1e12,
        "pfd and pump with the bias, schematic, fdiv edge to half the current")
    loop = build_loop(values, pumped, kvco, delays["divider"] + delays["pfd"])
    say("vctrl_load_ff", loop.c_load * 1e15, "ring gate load on vctrl, as in the settling run")
    say("latency_ps", loop.latency * 1e12, "divider and pfd latency, the model's delay beyond the pfd's hold")

    # crossover and margin
    say("bw_mhz", model.crossover_hz(loop) / 1e6, "model")
    say("pm_deg", model.phase_margin_deg(loop), "model")

    # relock after standby, leakage at the corner and at 125 C
    times = []
    for name, label in (("leak", f"{temperature:g} C"), ("leak_hot", f"{HOT_C:g} C")):
        seconds, vwake = relock(loop, f0, v0, vlock, pumped[name], STANDBY_S)
        say(f"droop_{name}_mv", (vwake - vlock) * 1e3, f"model, pump and filter leakage at {label}")
        if seconds is None:
            raise spice.SimulationError(f"no relock within {RELOCK_CYCLES} cycles, leakage at {label}")
        times.append(seconds)
    worst = slowest(times)
    say("wake_release_ns", wake_wait() * 1e9, "standby sequencer, wake to pfd release")
    say("relock_us", worst * 1e6, "model, worst of both restart signs and both leakages, wake wait included")

    # cold start
    startup = bias_startup(header, netlist, folder / "startup")
    stages["startup"] = spice.children_cpu() - before - sum(stages.values())
    say("bias_startup_ns", startup["startup_ns"], "bias_startup deck, bias and window_comp schematic")
    say("vth_lo_v", startup["vth_lo_v"], "bias_startup deck, settled")
    say("vth_hi_v", startup["vth_hi_v"], "bias_startup deck, settled")
    lock = lock_from_preset(loop, f0, v0, vlock, point["vpreset"])
    if lock is None:
        raise spice.SimulationError(f"no lock from vpreset within {COLD_LOCK_CYCLES} cycles")
    try:
        steps = start.cold_start(start.sequencer_counts(), startup["startup_ns"] * 1e-9, wake_wait(), lock)
    except ValueError as failure:
        raise spice.SimulationError(f"cold start: {failure}") from None
    for name, seconds in steps:
        source = "model, the worse restart sign" if name == "lock from vpreset" else "sequencer counts"
        say(f"cold_{name.replace(' ', '_')}_us", seconds * 1e6, source)
    say("cold_start_us", start.total(steps) * 1e6, "model and sequencer counts, reset release to 50 ppm")

    # spreading
    emi_db, _, _ = model.emi_reduction_db(loop, f0, v0, vlock)
    say("emi_reduction_db", emi_db, "model, 100 kHz resolution, three triangle periods")

    # ring noise from the kicks and the noise at the cycle's bias points
    sensitivity, quiet, period = kick_runs(header, netlist, folder / "isf", band, vlock, TARGET_HZ,
                                                point["vbn"])
    _, densities, sample_freqs = noise_points(header, netlist, folder / "ring_noise", band, vlock, quiet,
                                                 point["vbn"])
    ring_density, _ = noise.ring_phase_noise(NOISE_GRID, sensitivity, densities, sample_freqs)
    stages["noise"] = spice.children_cpu() - before - sum(stages.values())
    lock_run = model.simulate(loop, f0, v0, vlock, 0.0, 2000)
    duty = (np.mean(lock_run.pulse_width[200:]) + 2 * PFD_RESET_S) * REF_HZ
    f, sources = jitter_by_source(loop, temperature, ring_density, pumped, duty)
    total = 0.0
    table = [f]
    for name, density in sources.items():
        variance = model.integrate(f, density)
        total += variance
        table.append(density)
        say(f"jitter_{name}_ps", model.jitter_s(variance, TARGET_HZ) * 1e12, "estimate, 100 kHz to 60 MHz")
    np.savetxt(folder / "phase_noise.txt", np.column_stack(table), fmt="%.6e",
               header="frequency " + " ".join(sources), comments="")
    say("ring_period_ps", period * 1e12, ring_run + ", kick runs")
    say("pump_duty", duty, "model, mean pump pulse in lock with the modulator, both halves through the reset")
    say("jitter_ps", model.jitter_s(total, TARGET_HZ) * 1e12,
        "estimate from .noise at the cycle's bias points and the impulse sensitivity, triangle off")

    # code set at one temperature end, loop run at the other, same band
    ends, figures = temperature_swap(header, netlist, folder / "swap", band, loop.latency, point, temperature)
    for name, end in ends.items():
        source = f"{ring_run}, band {band} at {end['celsius']:g} C"
        say(f"vpreset_{name}_v", end["vpreset"], f"bias operating point, schematic, at {end['celsius']:g} C")
        say(f"kvco_sequencer_{name}_ghz_per_v", end["sequencer_gain"] / 1e9, source + ", vpreset -+ 0.25 V")
        say(f"vctrl_lock_{name}_v", end["vlock"], source)
        say(f"kvco_{name}_ghz_per_v", end["kvco"] / 1e9, source + ", at the lock point")
        say(f"pump_code_{name}", end["code"], source + ", the sequencer's gain")
    for (setting, running), (bw, pm, current, chosen) in figures.items():
        source = f"model, code {chosen} set at the {setting} end, run at the {running} end"
        say(f"icp_{setting}_code_{running}_ua", current * 1e6, "pump dc at the run's temperature")
        say(f"bw_{setting}_code_{running}_mhz", bw / 1e6, source)
        say(f"pm_{setting}_code_{running}_deg", pm, source)
    least, (setting, running) = least_swap_margin(figures)
    say("pm_swap_deg", least, f"model, least of the swap cases, code set at the {setting} end")

    stages["swap"] = spice.children_cpu() - before - sum(stages.values())
    for name, seconds in stages.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {spice.children_cpu() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
