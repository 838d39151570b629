import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop as model  # noqa: E402
from model import noise, pump_code  # noqa: E402
from model.mash import swallow_sequence  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import ring, spice  # noqa: E402

TB = Path(__file__).resolve().parent
FILTER_DECK = TB / "model_filter.sp"
PUMP_DECK = TB / "model_pump.sp"
ISF_DECK = TB / "model_isf.sp"
NOISE_DECK = TB / "model_ring_noise.sp"
SETTLE_DECK = TB / "settle.sp"
BIAS_DECK = TB / "bias_op.sp"

REF_HZ = model.REF_HZ
TARGET_HZ = REF_HZ * model.mean_ratio(model.K_SPREAD_OFF)
COLD_C, HOT_C = -40.0, 125.0

# divider and pfd latency from the loop bench's ten-cycle transistor run (multiplexer edge to fdiv)
LATENCY_S = {"tt": 416e-12, "slow": 576e-12, "fast": 308e-12}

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

NOISE_GRID = np.logspace(5, np.log10(60e6), 240)
MODULATOR_CYCLES = 2**16


def say(name, value, source):
    print(f"{name} = {value:.6g}  ({source})", flush=True)


def corner_temperature(header):
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"{header} sets no temperature")
    return float(match.group(1))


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


def ring_at(header, netlist, folder, band, vctrl):
    """Frequency (Hz) at vctrl and the gain (Hz/V) from two runs GAIN_STEP apart around it."""
    low, high = ring.measure_each(header, netlist, folder,
                                  [(band, vctrl - ring.GAIN_STEP / 2), (band, vctrl + ring.GAIN_STEP / 2)])
    return 1e9 * (low + high) / 2, 1e9 * (high - low) / ring.GAIN_STEP


def lock_point(header, netlist, folder, band, vctrl, tries=3):
    """vctrl for the target in a fixed band by secant steps, with the frequency and gain there."""
    for _ in range(tries):
        frequency, gain = ring_at(header, netlist, folder, band, vctrl)
        if not gain < 0:
            raise spice.SimulationError(f"band {band}: gain {gain:g} Hz/V at {vctrl:.3f} V is not negative")
        step = (TARGET_HZ - frequency) / gain
        if abs(step) < ring.GAIN_STEP / 2:
            return vctrl + step, frequency, gain, vctrl
        vctrl = float(np.clip(vctrl + step, ring.VCTRL_LOW, ring.VCTRL_HIGH))
    raise spice.SimulationError(f"band {band}: no lock point inside the window in {tries} steps")


def operating_point(header, netlist, folder, band, vguess=None):
    """What the sequencer and the loop see in one band: vpreset, the gain the sequencer measures
    from vpreset - 0.25 V to vpreset + 0.25 V and the code it picks from it, and the lock point
    with the gain there. Without vguess the lock point comes from one more run, paired with the
    nearer of the sequencer's two for the gain."""
    text, _ = spice.run_deck(BIAS_DECK, header, netlist, Path(folder) / "bias")
    vpreset = spice.measured(text, "vpreset_v")
    step = pump_code.GAIN_STEP_V
    points = [vpreset - step, vpreset + step]
    low, high = (1e9 * f for f in ring.measure_each(header, netlist, Path(folder) / "ring",
                                                     [(band, v) for v in points]))
    sequencer_gain = (high - low) / (2 * step)
    if not sequencer_gain < 0:
        raise spice.SimulationError(f"band {band}: sequencer gain {sequencer_gain:g} Hz/V is not negative")
    result = {"vpreset": vpreset, "sequencer_gain": sequencer_gain, "code": pump_code.pick(sequencer_gain)}
    if vguess is not None:
        vlock, frequency, kvco, vmeasured = lock_point(header, netlist, Path(folder) / "ring", band, vguess)
        return {**result, "vlock": vlock, "f0": frequency, "v0": vmeasured, "kvco": kvco}

    vguess = float(np.clip(points[0] + (TARGET_HZ - low) / sequencer_gain, ring.VCTRL_LOW, ring.VCTRL_HIGH))
    frequency = 1e9 * ring.frequency(header, netlist, Path(folder) / "ring", band, vguess)
    nearer, f_nearer = min(zip(points, (low, high)), key=lambda pair: abs(pair[0] - vguess))
    kvco = (frequency - f_nearer) / (vguess - nearer)
    if not kvco < 0:
        raise spice.SimulationError(f"band {band}: gain {kvco:g} Hz/V near {vguess:.3f} V is not negative")
    vlock = vguess + (TARGET_HZ - frequency) / kvco
    if not ring.VCTRL_LOW <= vlock <= ring.VCTRL_HIGH:
        raise spice.SimulationError(f"band {band}: lock point {vlock:.3f} V is outside the window")
    return {**result, "vlock": vlock, "f0": frequency, "v0": vguess, "kvco": kvco}


def kick_runs(header, netlist, folder, band, vctrl, frequency):
    period = 1 / frequency
    spacing = KICK_SPACING_PERIODS * period
    params = {"band": band, "vctrl": vctrl, "kick_period_ps": spacing * 1e12, "kick_start_ns": KICK_START_NS,
              "stop_ns": KICK_START_NS + (KICKS + 0.5) * spacing * 1e9,
              "max_step_ps": period / ISF_STEPS_PER_CYCLE * 1e12}
    waves = {}
    for name, amplitude in (("quiet", 0.0), ("kicked", KICK_A)):
        spice.run_deck(ISF_DECK, header, netlist, Path(folder) / name, params={**params, "kick_a": amplitude})
        waves[name] = read_wrdata(Path(folder) / name / "isf.dat")
    phases, gamma, measured_period = noise.kick_sensitivity(
        waves["quiet"], waves["kicked"], KICK_START_NS * 1e-9 + KICK_CENTRE_S, spacing, KICKS, KICK_A * KICK_S)
    sensitivity = {"diff": (phases[0::2], gamma[0::2]), "common": (phases[1::2], gamma[1::2])}
    return sensitivity, waves["quiet"], measured_period


def noise_points(header, netlist, folder, band, vctrl, quiet):
    _, phases, voltages = noise.bias_points(quiet, BIAS_POINTS)
    densities = {"diff": [], "common": []}
    freqs = None
    for index, point in enumerate(voltages):
        where = Path(folder) / f"point{index}"
        spice.run_deck(NOISE_DECK, header, netlist, where, params={"band": band, "vctrl": vctrl, **point})
        for mode, file in (("diff", "noise_diff.txt"), ("common", "noise_common.txt")):
            data = noise.read_columns(where / file, "frequency")
            freqs = data["frequency"]
            densities[mode].append(data["onoise_spectrum"]**2)
    return phases, {mode: np.array(rows) for mode, rows in densities.items()}, freqs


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


def build_loop(filter_values, pumped, kvco, corner):
    c_load = spice.deck_parameters(SETTLE_DECK)["vctrl_load"]
    up, dn = pumped["icp_up_a"], pumped["icp_dn_a"]
    return model.Loop(icp=(up + dn) / 2, kvco=kvco, n=TARGET_HZ / REF_HZ, c_load=c_load,
                      latency=LATENCY_S[corner], icp_up=up, icp_dn=dn, **filter_values)


def temperature_swap(header, netlist, folder, band, corner, corner_point, temperature):
    """Loop figures with the code the sequencer sets at one temperature end, run at the other; an end
    at the corner's own temperature takes the corner's operating point."""
    ends = {}
    for name, celsius in (("cold", COLD_C), ("hot", HOT_C)):
        if abs(celsius - temperature) < 0.5:
            ends[name] = {**corner_point, "header": Path(header), "celsius": celsius}
            continue
        where = Path(folder) / name
        shifted = header_at(header, where, celsius)
        ends[name] = {**operating_point(shifted, netlist, where, band), "header": shifted, "celsius": celsius}
    figures = {}
    for setting, running in (("cold", "hot"), ("hot", "cold")):
        end = ends[running]
        where = Path(folder) / running / f"code_{setting}"
        pumped = pump(end["header"], netlist, where / "pump", ends[setting]["code"], end["vlock"], full=False)
        values = loop_filter(end["header"], netlist, where / "filter", end["vlock"])
        loop = build_loop(values, pumped, end["kvco"], corner)
        figures[setting, running] = (model.crossover_hz(loop), model.phase_margin_deg(loop),
                                     pumped["icp_up_a"], ends[setting]["code"])
    return ends, figures


def main():
    header, netlist, folder = spice.bench_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in LATENCY_S:
        raise spice.SimulationError(f"no divider latency for corner {corner!r}")
    temperature = corner_temperature(header)
    before = spice.children_cpu()
    ring_run = "ring runs with their loads, schematic"

    # band, the sequencer's gain and code, lock point
    band, vguess = ring.find_band(header, netlist, folder / "ring", TARGET_HZ / 1e9, confirm=False)
    point = operating_point(header, netlist, folder, band, vguess)
    vlock, f0, v0, kvco, code = point["vlock"], point["f0"], point["v0"], point["kvco"], point["code"]
    say("band", band, ring_run)
    say("vpreset_v", point["vpreset"], "bias operating point, schematic")
    say("kvco_sequencer_ghz_per_v", point["sequencer_gain"] / 1e9, ring_run + ", vpreset -+ 0.25 V")
    say("vctrl_lock_v", vlock, ring_run)
    say("kvco_ghz_per_v", kvco / 1e9, ring_run + f", around {v0:.4f} V")

    # filter, pump at the code the sequencer picks
    values = loop_filter(header, netlist, folder / "filter", vlock)
    pumped = pump(header, netlist, folder / "pump", code, vlock)
    for name, scale, unit in (("r1", 1, "ohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"), ("r3", 1, "ohm"),
                              ("c3", 1e12, "pf")):
        say(f"{name}_{unit}", values[name] * scale, "loop_filter ac response, schematic")
    say("pump_code", code, "model/pump_code.pick from the sequencer's gain")
    say("icp_up_ua", pumped["icp_up_a"] * 1e6, "pump dc, bias and cp schematic")
    say("icp_dn_ua", pumped["icp_dn_a"] * 1e6, "pump dc, bias and cp schematic")

    loop = build_loop(values, pumped, kvco, corner)
    say("vctrl_load_ff", loop.c_load * 1e15, "ring gate load on vctrl, as in the settling run")
    say("latency_ps", loop.latency * 1e12, "divider and pfd latency of the loop bench's ten-cycle run")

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

    # spreading
    emi_db, _, _ = model.emi_reduction_db(loop, f0, v0, vlock)
    say("emi_reduction_db", emi_db, "model, 100 kHz resolution, three triangle periods")

    # ring noise from the kicks and the noise at the cycle's bias points
    sensitivity, quiet, period = kick_runs(header, netlist, folder / "isf", band, vlock, TARGET_HZ)
    _, densities, sample_freqs = noise_points(header, netlist, folder / "ring_noise", band, vlock, quiet)
    ring_density, _ = noise.ring_phase_noise(NOISE_GRID, sensitivity, densities, sample_freqs)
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
    ends, figures = temperature_swap(header, netlist, folder / "swap", band, corner, point, temperature)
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

    print(f"cpu_s = {spice.children_cpu() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
