import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pump_code  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import spice  # noqa: E402

DECK = Path(__file__).resolve().with_name("pump.sp")
CURRENT_DECK = Path(__file__).resolve().with_name("pump_current.sp")
REF_HZ = 120e6
REF_PERIOD = 1 / REF_HZ
FIRST_EDGE = 4e-9

# a cycle window opens 1 ns before its refclk edge, so the pulses lie well inside it
WINDOW_LEAD = 1e-9

# the filter's own response to the first pulses has died out by cycle 3
CYCLES = 5
MEASURE_FROM = 3

# band, lock point and ring gain there from the model bench's ring runs with their loads; the two
# ring runs of a gain alone cost 12 to 24 CPU s and the band search six runs more, well past this
# bench's budget, so they are not repeated here
LOCK_POINTS = {
    "tt": (10, 1.266, -0.639e9),
    "slow": (5, 1.173, -0.365e9),
    "fast": (15, 1.474, -0.874e9),
}

# the reference diode passes about 1.07 V at 25 uA, and none without iptat
MIN_REFERENCE_VSG = 0.5

RUN = "pump, filter, pfd and bias as transistors, schematic"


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


def run(header, netlist, folder, cycles, vctrl, code, skew, name):
    params = {"cycles": cycles, "vctrl_lock": vctrl, "code": code, "skew": skew}
    before = spice.children_cpu()
    try:
        spice.run_deck(DECK, header, netlist, Path(folder) / name, "pump", params)
    except spice.SimulationError:
        if not no_operating_point(Path(folder) / name / "pump.log"):
            raise
        params["start_hint"] = 1
        spice.run_deck(DECK, header, netlist, Path(folder) / name, "pump", params)
    cpu = spice.children_cpu() - before
    try:
        data = read_wrdata(Path(folder) / name / "pump.dat")
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from None
    check_reference(data["v(iptat)"][0], float(os.environ.get("SIGNOFF_VDD", "2.5")), name)
    return data, cpu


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


def main():
    header, netlist, folder = spice.bench_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in LOCK_POINTS:
        raise ValueError(f"no lock point for corner {corner!r}")
    band, vctrl, kvco = LOCK_POINTS[corner]
    code = pump_code.pick(kvco)
    icp = pump_code.CODE_CURRENTS_A[code]

    # net charge and tone with the edges together, then at the offset that should cancel the charge
    skew = 0.0
    charges, phasors, cpu = [], [], []
    for name in ("aligned", "offset"):
        data, seconds = run(header, netlist, folder, CYCLES, vctrl, code, skew, name)
        charges.append(mean_charge(data, MEASURE_FROM, CYCLES))
        start = windows(MEASURE_FROM, CYCLES)[0][0]
        phasors.append(tone_phasor(data["time"], data["v(vctrl)"], start, CYCLES - MEASURE_FROM, REF_HZ))
        cpu.append(seconds)
        if name == "aligned":
            skew = lock_skew(charges[0], icp)

    # in lock the loop holds the offset where the net charge is zero
    amplitude = abs(at_zero_charge(charges[0], phasors[0], charges[1], phasors[1]))

    print(f"band = {band}  (lock band of the corner, ring runs)")
    print(f"vctrl_lock_v = {vctrl:.4f}  (ring runs)")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}  (ring runs)")
    print(f"pump_code = {code}  (model/pump_code.pick)")
    print(f"charge_aligned_fc = {charges[0] * 1e15:.4f}  ({RUN}, net charge a cycle)")
    print(f"skew_ps = {skew * 1e12:.4f}  ({RUN}, fdiv after refclk in the second run)")
    print(f"charge_offset_fc = {charges[1] * 1e15:.4f}  ({RUN}, net charge a cycle at that skew)")
    print(f"ripple_aligned_uv = {abs(phasors[0]) * 1e6:.4f}  ({RUN}, 120 MHz amplitude on vctrl)")
    print(f"ripple_offset_uv = {abs(phasors[1]) * 1e6:.4f}  ({RUN}, 120 MHz amplitude on vctrl)")
    print(f"ripple_uv = {amplitude * 1e6:.4f}  ({RUN}, 120 MHz amplitude at zero net charge)")
    print(f"ref_spur_dbc = {spur_dbc(kvco, amplitude):.3f}  ({RUN})")
    print(f"cpu_aligned_s = {cpu[0]:.1f}")
    print(f"cpu_offset_s = {cpu[1]:.1f}")
    print(f"cpu_s = {sum(cpu):.1f}")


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
