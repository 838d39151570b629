import math
import os
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pump_code  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import ring, spice  # noqa: E402

DECK = Path(__file__).resolve().with_name("pump.sp")
CURRENT_DECK = Path(__file__).resolve().with_name("pump_current.sp")
RING_DECK = Path(__file__).resolve().with_name("pump_ring.sp")
BIAS_DECK = Path(__file__).resolve().with_name("bias_op.sp")
REF_HZ = 120e6
TARGET_HZ = 24.75 * REF_HZ
REF_PERIOD = 1 / REF_HZ
FIRST_EDGE = 4e-9

# a cycle window opens 1 ns before its refclk edge, so the pulses lie well inside it
WINDOW_LEAD = 1e-9

# the filter's own response to the first pulses has died out by cycle 3
CYCLES = 5
MEASURE_FROM = 3

# the band comes from the binary law of two bands at the reference vctrl, and one run of two points
# GAIN_STEP apart around the lock point confirms it and gives the gain
BANDS = ring.BANDS
LAW_BANDS = ring.LAW_BANDS
VCTRL_REFERENCE = ring.VCTRL_REFERENCE
VCTRL_LOW, VCTRL_HIGH = ring.VCTRL_LOW, ring.VCTRL_HIGH
GAIN_STEP = 0.1
LOCK_TRIES = 4
RING_STEP_PS = 1e3 / (50 * TARGET_HZ / 1e9)

# places the first pair of points only; the lock point and gain come from the pair's chord
GUESS_GAIN = -0.8e9

# start, settle and measure in ns. The kicked ring is within 0.1 % of its frequency 1.5 ns after the
# start and 0.02 % after 2 ns, and it follows a vctrl step within 1.5 ns. A law band at slow runs near
# 2 GHz, so its window may hold only two rising edges. A law window from 1.2 ns read within 160 ppm of
# the one from 1.5 ns in every law run of the CI run of commit 0e4a09a, which picks the same band. The
# gain run keeps its 2 ns start and the first guess its -0.8 GHz/V: with 1.2 ns and -0.5 GHz/V the
# gain moved by up to 1.4% and crossed the boundary between codes 1 and 2 in two of ten samples.
LAW_TIMING = (1.2, 0.0, 1.2)
GAIN_TIMING = (2.0, 1.5, 1.5)
MINIMUM_EDGES = 2

# starts of a pump run in the order they are tried: from zero, from the bias block's tt voltages, and
# from zero with finer gmin steps
STARTS = (0, 1, 2)

# the reference diode passes about 1.07 V at 25 uA, and none without iptat
MIN_REFERENCE_VSG = 0.5

RUN = "pump, filter, pfd and bias as transistors, schematic"
RING_RUN = "ring with its loads, schematic"


def windows(first, count):
    """(start, stop) of reference cycles first .. count - 1."""
    if not 0 <= first < count:
        raise ValueError(f"cycles {first} to {count - 1} are empty")
    return [(FIRST_EDGE - WINDOW_LEAD + k * REF_PERIOD, FIRST_EDGE - WINDOW_LEAD + (k + 1) * REF_PERIOD)
            for k in range(first, count)]


def _inside(t, start, stop):
    if not stop > start:
        raise ValueError("stop must be after start")
    if t[0] > start + 1e-12 or t[-1] < stop - 1e-12:
        raise ValueError(f"the waveform spans {t[0]:.4g} to {t[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    inside = (t >= start - 1e-12) & (t <= stop + 1e-12)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 samples between {start:.4g} and {stop:.4g} s")
    return inside


def cycle_charge(t, current, start, stop):
    """Charge (C) that a current waveform carries between start and stop."""
    inside = _inside(t, start, stop)
    return float(np.trapezoid(current[inside], t[inside]))


def tone_phasor(t, v, start, periods, frequency, harmonics=6):
    """Complex amplitude (peak) of the frequency component of v over whole periods from start. A
    straight line and the first harmonics are fitted together, because a drift and a tone over the
    same span are not orthogonal."""
    if not (isinstance(periods, int) and periods >= 1):
        raise ValueError(f"periods {periods!r} must be a whole number of at least 1")
    if not frequency > 0:
        raise ValueError(f"frequency {frequency!r} must be positive")
    stop = start + periods / frequency
    inside = _inside(t, start, stop)
    time, value = t[inside], v[inside]

    # trapezoid weights, so uneven time steps count by the time they cover
    weights = np.zeros_like(time)
    weights[1:] += np.diff(time) / 2
    weights[:-1] += np.diff(time) / 2
    angle = 2 * math.pi * frequency * time
    columns = [np.ones_like(time), (time - start) / (stop - start)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    basis = np.column_stack(columns) * np.sqrt(weights)[:, None]
    fit, *_ = np.linalg.lstsq(basis, value * np.sqrt(weights), rcond=None)
    return complex(fit[2], -fit[3])


def tone_amplitude(t, v, start, periods, frequency):
    return abs(tone_phasor(t, v, start, periods, frequency))


def at_zero_charge(charge_a, phasor_a, charge_b, phasor_b):
    """Tone of the run whose net charge a cycle is zero, by straight-line interpolation between two
    runs at different fdiv offsets; the filter is linear and the pulses change little between them."""
    if not abs(charge_b - charge_a) > 1e-18:
        raise ValueError(f"net charges {charge_a:.4g} and {charge_b:.4g} C are too close to interpolate")
    return phasor_a + (phasor_b - phasor_a) * (0 - charge_a) / (charge_b - charge_a)


def spur_dbc(kvco_hz_per_v, amplitude_v, ref_hz=REF_HZ):
    """Narrow-band FM sideband of a sinusoidal vctrl ripple at the reference frequency."""
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v != 0):
        raise ValueError(f"gain {kvco_hz_per_v!r} is not a finite non-zero number")
    if not amplitude_v > 0 or not math.isfinite(amplitude_v):
        raise ValueError(f"ripple amplitude {amplitude_v!r} is not positive")
    return 20 * math.log10(abs(kvco_hz_per_v) * amplitude_v / (2 * ref_hz))


def lock_skew(charge, icp):
    """fdiv delay (s) whose longer up pulse sinks the net charge of a cycle, as the loop's static phase
    offset does in lock."""
    if not icp > 0:
        raise ValueError(f"pump current {icp!r} must be positive")
    return charge / icp


def ring_windows(steps, timing):
    """Measuring window (start, stop) in s of each point of a pump_ring.sp run."""
    start, settle, measure = timing
    if steps not in (1, 2):
        raise ValueError(f"{steps} points, the ring deck holds 1 or 2")
    if not (start > 0 and settle >= 0 and measure > 0):
        raise ValueError(f"timing {timing!r} is not positive")
    windows = [(start, start + measure)]
    for k in range(1, steps):
        begin = start + k * (settle + measure)
        windows.append((begin, begin + measure))
    return [(a * 1e-9, b * 1e-9) for a, b in windows]


def ring_run(header, netlist, folder, name, band, vctrls, timing, vbn):
    """Ring frequency (Hz) at each vctrl of one band in one transient, with the tails' vbn held at vbn,
    and the run's CPU seconds."""
    windows = ring_windows(len(vctrls), timing)
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is outside 0 to {BANDS - 1}")
    params = {"steps": len(vctrls), "start_ns": float(timing[0]), "settle_ns": float(timing[1]),
              "measure_ns": float(timing[2]), "max_step_ps": RING_STEP_PS, "band": int(band), "vbn_v": float(vbn)}
    for k, vctrl in enumerate(vctrls, start=1):
        params[f"vctrl{k}"] = float(vctrl)
    _, cpu = spice.run_deck(RING_DECK, header, netlist, Path(folder) / name, "pump_ring", params)
    try:
        data = read_wrdata(Path(folder) / name / "pump_ring.dat")
        hertz = [ring.step_frequency(data["time"], data["v(ph0)"], data["v(ph4)"], start, stop, MINIMUM_EDGES)
                 for start, stop in windows]
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from None
    return hertz, cpu


def nearest_band(law, target_hz=TARGET_HZ):
    """Band whose law frequency at the reference vctrl is nearest the target."""
    intercept, slope = law
    hertz = 1e9 / (intercept + slope * np.arange(BANDS))
    return int(np.argmin(np.abs(hertz - target_hz)))


def law_ratio(law, band, other):
    """Frequency of band other over that of band by the law."""
    intercept, slope = law
    return (intercept + slope * band) / (intercept + slope * other)


def chord(low, high, target_hz=TARGET_HZ):
    """Gain (Hz/V) of the chord through two (vctrl, Hz) points, and the vctrl where it meets the target."""
    (v1, f1), (v2, f2) = low, high
    if not abs(v2 - v1) > 1e-6:
        raise ValueError(f"points at {v1} and {v2} V are too close for a gain")
    gain = (f2 - f1) / (v2 - v1)
    if not (math.isfinite(gain) and gain < 0):
        raise ValueError(f"ring gain {gain:g} Hz/V between {v1} and {v2} V is not negative")
    return gain, v1 + (target_hz - f1) / gain


def ring_lock(header, netlist, folder, target_hz=TARGET_HZ, measure=ring_run):
    """Band, lock vctrl and gain there (Hz/V) of the ring with its loads; the runs' CPU seconds."""
    cpu = []
    law_hz = []
    for band in LAW_BANDS:
        (hertz,), seconds = measure(header, netlist, folder, f"ring_law_b{band}", band, [VCTRL_REFERENCE],
                                    LAW_TIMING)
        law_hz.append(hertz)
        cpu.append(seconds)
    law = ring.band_law(LAW_BANDS, [f / 1e9 for f in law_hz])
    band = nearest_band(law, target_hz)
    predicted = 1e9 / (law[0] + law[1] * band)
    centre = VCTRL_REFERENCE + (target_hz - predicted) / GUESS_GAIN

    # the pair confirms the band and places the next pair until the lock point lies between them
    half = GAIN_STEP / 2
    visited = {}
    for attempt in range(LOCK_TRIES):
        centre = float(np.clip(centre, VCTRL_LOW + half, VCTRL_HIGH - half))
        vctrls = [centre - half, centre + half]
        hertz, seconds = measure(header, netlist, folder, f"ring_gain_{attempt + 1}", band, vctrls, GAIN_TIMING)
        cpu.append(seconds)
        try:
            gain, vlock = chord((vctrls[0], hertz[0]), (vctrls[1], hertz[1]), target_hz)
        except ValueError as failure:
            raise spice.SimulationError(f"band {band}: {failure}") from None

        # a band half a step off the law hands the lock to its neighbour, and a neighbour already run
        # is judged by its own run
        at_reference = (hertz[0] + hertz[1]) / 2 + gain * (VCTRL_REFERENCE - centre)
        visited[band] = (at_reference, vlock)
        neighbour = band + (1 if at_reference > target_hz else -1)
        if 0 <= neighbour < BANDS:
            if neighbour in visited:
                moved, next_centre = visited[neighbour]
            else:
                moved = at_reference * law_ratio(law, band, neighbour)
                next_centre = VCTRL_REFERENCE + (target_hz - moved) / gain
            if abs(moved - target_hz) < abs(at_reference - target_hz):
                band, centre = neighbour, next_centre
                continue

        if not VCTRL_LOW <= vlock <= VCTRL_HIGH:
            raise spice.SimulationError(f"band {band} meets {target_hz / 1e9:.4f} GHz at {vlock:.3f} V, "
                                        f"outside {VCTRL_LOW} to {VCTRL_HIGH} V")
        if abs(vlock - centre) <= half:
            return {"band": band, "vctrl": vlock, "kvco": gain, "law_ghz": [f / 1e9 for f in law_hz],
                    "centre": centre, "runs": len(cpu), "cpu": sum(cpu)}
        centre = vlock
    raise spice.SimulationError(f"band {band}: no pair of points around the lock point in {LOCK_TRIES} runs")


def run(header, netlist, folder, cycles, vctrl, code, skew, name, start=0):
    """One pump run, with the data, its CPU seconds and the start it found its operating point from."""
    if start not in STARTS:
        raise ValueError(f"start {start!r} is not one of {STARTS}")
    params = {"cycles": cycles, "vctrl_lock": vctrl, "code": code, "skew": skew}
    before = spice.children_cpu()
    for start in STARTS[STARTS.index(start):]:
        params["start_hint"] = start
        try:
            spice.run_deck(DECK, header, netlist, Path(folder) / name, "pump", params)
            break
        except spice.SimulationError:
            if start == STARTS[-1] or not no_operating_point(Path(folder) / name / "pump.log"):
                raise
    cpu = spice.children_cpu() - before
    try:
        data = read_wrdata(Path(folder) / name / "pump.dat")
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from None
    check_reference(data["v(iptat)"][0], float(os.environ.get("SIGNOFF_VDD", "2.5")), name)
    return data, cpu, start


def no_operating_point(log):
    """True when a run's log shows that ngspice found no operating point."""
    return log.is_file() and "operating point could not be simulated" in log.read_text(errors="replace")


def check_reference(v_iptat, vdd, name="run"):
    """The pump's reference diode must carry current, or the bias block sits in its zero state."""
    if not vdd - v_iptat > MIN_REFERENCE_VSG:
        raise spice.SimulationError(f"{name}: the pump reference diode holds {vdd - v_iptat:.3f} V, so no iptat")


def mean_charge(data, first, count):
    return float(np.mean([cycle_charge(data["time"], data["i(vcharge)"], start, stop)
                          for start, stop in windows(first, count)]))


def code_currents(header, netlist, folder):
    """Up and dn current of each code (A) with the output at 1.285 V, from operating points."""
    text, cpu = spice.run_deck(CURRENT_DECK, header, netlist, Path(folder) / "pump_current")
    currents = {code: (-spice.measured(text, f"up_{code}"), spice.measured(text, f"dn_{code}"))
                for code in range(4)}
    return currents, cpu


def bias_vbn(header, netlist, folder):
    """The tails' vbn from the bias block's operating point, and the run's CPU seconds."""
    text, cpu = spice.run_deck(BIAS_DECK, header, netlist, Path(folder) / "bias")
    return spice.measured(text, "vbn_v"), cpu


def main():
    header, netlist, folder = spice.bench_environment()
    vbn, bias_cpu = bias_vbn(header, netlist, folder)
    lock = ring_lock(header, netlist, folder, measure=partial(ring_run, vbn=vbn))
    band, vctrl, kvco = lock["band"], lock["vctrl"], lock["kvco"]
    code = pump_code.pick(kvco)
    icp = pump_code.CODE_CURRENTS_A[code]

    # net charge and tone with the edges together, then at the offset that should cancel the charge
    skew = 0.0
    charges, phasors, cpu = [], [], []

    # the offset run has the aligned run's operating point, so it begins with the start that the aligned
    # run needed, because a failed operating point costs about as much as a run
    start = STARTS[0]
    for name in ("aligned", "offset"):
        data, seconds, start = run(header, netlist, folder, CYCLES, vctrl, code, skew, name, start)
        charges.append(mean_charge(data, MEASURE_FROM, CYCLES))
        begin = windows(MEASURE_FROM, CYCLES)[0][0]
        phasors.append(tone_phasor(data["time"], data["v(vctrl)"], begin, CYCLES - MEASURE_FROM, REF_HZ))
        cpu.append(seconds)
        if name == "aligned":
            skew = lock_skew(charges[0], icp)

    # in lock the loop holds the offset where the net charge is zero
    amplitude = abs(at_zero_charge(charges[0], phasors[0], charges[1], phasors[1]))

    law = ", ".join(f"{f:.4f} GHz in band {b}" for b, f in zip(LAW_BANDS, lock["law_ghz"]))
    print(f"# band law from {law} at {VCTRL_REFERENCE} V")
    print(f"band = {band}  ({RING_RUN}, nearest {TARGET_HZ / 1e9:.4f} GHz at {VCTRL_REFERENCE} V)")
    print(f"vctrl_lock_v = {vctrl:.4f}  ({RING_RUN})")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}  ({RING_RUN}, {lock['centre'] - GAIN_STEP / 2:.4f} "
          f"to {lock['centre'] + GAIN_STEP / 2:.4f} V in one run)")
    print(f"ring_runs = {lock['runs']}")
    print(f"vbn_v = {vbn:.4f}  (bias operating point, schematic, held in the ring runs)")
    print(f"pump_code = {code}  (model/pump_code.pick)")
    print(f"charge_aligned_fc = {charges[0] * 1e15:.4f}  ({RUN}, net charge a cycle)")
    print(f"skew_ps = {skew * 1e12:.4f}  ({RUN}, fdiv after refclk in the second run)")
    print(f"charge_offset_fc = {charges[1] * 1e15:.4f}  ({RUN}, net charge a cycle at that skew)")
    print(f"ripple_aligned_uv = {abs(phasors[0]) * 1e6:.4f}  ({RUN}, 120 MHz amplitude on vctrl)")
    print(f"ripple_offset_uv = {abs(phasors[1]) * 1e6:.4f}  ({RUN}, 120 MHz amplitude on vctrl)")
    print(f"ripple_uv = {amplitude * 1e6:.4f}  ({RUN}, 120 MHz amplitude at zero net charge)")
    print(f"ref_spur_dbc = {spur_dbc(kvco, amplitude):.3f}  ({RUN}, with the gain of the ring runs)")
    print(f"cpu_ring_s = {lock['cpu']:.1f}")
    print(f"cpu_aligned_s = {cpu[0]:.1f}")
    print(f"cpu_offset_s = {cpu[1]:.1f}")
    print(f"cpu_s = {bias_cpu + lock['cpu'] + sum(cpu):.1f}")


def print_currents():
    """Each code's up and dn current at the corner, for the model and by hand."""
    header, netlist, folder = spice.bench_environment()
    currents, cpu = code_currents(header, netlist, folder)
    for code, (up, dn) in currents.items():
        print(f"icp_up_code{code}_ua = {up * 1e6:.3f}  (pump and bias operating points, schematic)")
        print(f"icp_dn_code{code}_ua = {dn * 1e6:.3f}  (pump and bias operating points, schematic)")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["currents"]:
            print_currents()
        else:
            main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
