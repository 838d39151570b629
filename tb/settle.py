import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop as model  # noqa: E402
from model import measure  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import spice  # noqa: E402
from tb.cosim import build_vvp  # noqa: E402

DECK = Path(__file__).resolve().parent / "settle.sp"
BIAS_DECK = Path(__file__).resolve().parent / "settle_bias.sp"
IMAGE = "mash111_cosim.vvp"

# timing shared with the deck, read from its own .param lines
TIMING = spice.deck_parameters(DECK)
REF_PERIOD = TIMING["ref_period"]
REF_FREQUENCY = 1 / REF_PERIOD
FIRST_REF_EDGE = TIMING["first_ref_edge"]
FDIV_EDGE = TIMING["fdiv_edge"]
HOLD_RELEASE = FIRST_REF_EDGE - REF_PERIOD / 2
S_FIRST = 4

LOCK_WINDOW = 1e-6
LOCK_POINTS = int(0.9 * LOCK_WINDOW / REF_PERIOD)
SETTLE_BAND = 20e-12
# the modulator moves an 8-cycle mean by about 20 ps, a 16-cycle mean by about 8 ps
SETTLE_AVERAGE = 16

# the lock window ends where the ratio steps; from vpreset the slow corner's pull-in tail still
# moved the slope over a window ending at 3 us by several ppm
STEP_TIME = TIMING["step_time"]
STOP = TIMING["stop"]
MAX_STEP = TIMING["max_step"]
K_STEP = 5592405
OUTPUTS = ("fdiv_events.txt", "swallow_events.txt", "loop.txt", "phase_error.txt", "model_phase_error.txt")


def mean_ratio(k):
    return 24.5 + 0.375 * k / 2**24


def target_frequency(k):
    return REF_FREQUENCY * mean_ratio(k)


def ring_frequency(vctrl, f0, v0, kvco):
    return f0 + kvco * (vctrl - v0)


def lock_vctrl(k, f0, v0, kvco):
    return v0 + (target_frequency(k) - f0) / kvco


def initial_phase(f0, v0, kvco, latency, vctrl_start, phase_error):
    """d_osc phase in degrees at time zero that puts the first fdiv edge phase_error after the
    first refclk edge; the oscillator's rising edge falls at half a cycle."""
    first_edge = FIRST_REF_EDGE + phase_error - latency - FDIV_EDGE / 2
    if first_edge < HOLD_RELEASE + 0.2e-9:
        raise ValueError("the first fdiv edge would come before the pfd leaves hold")
    rate = ring_frequency(vctrl_start, f0, v0, kvco) / (23 + 0.375 * S_FIRST)
    phase = 0.5 - first_edge * rate
    if not -0.5 <= phase < 1.0:
        raise ValueError(f"phase error {phase_error:g} s cannot be placed in the first cycle")
    return 360 * phase


def event_rows(path, columns):
    """(time, fields) of each line of an eprint listing with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no event listing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != columns:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        rows.append((time, fields[1:]))
    return rows


def read_edges(path):
    """Rising-edge times of an eprint listing of one digital node."""
    edges = []
    previous = None
    for time, fields in event_rows(path, 2):
        state = fields[0][0]
        if state == "1" and previous != "1":
            edges.append(time)
        previous = state
    if len(edges) < 2:
        raise RuntimeError(f"{path}: fewer than two fdiv edges")
    return np.array(edges)


def phase_errors(fdiv_edges):
    """Per-cycle phase error at the pfd, positive when fdiv lags its refclk edge."""
    fdiv_at_pfd = fdiv_edges + FDIV_EDGE / 2
    fdiv_at_pfd = fdiv_at_pfd[fdiv_at_pfd > HOLD_RELEASE]
    reference = FIRST_REF_EDGE + REF_PERIOD * np.arange(len(fdiv_at_pfd))
    return reference, fdiv_at_pfd - reference


def settling_time(reference, error, stop):
    """End of the last excursion of the averaged phase error outside its final band."""
    window = reference >= stop - LOCK_WINDOW
    final = float(np.mean(error[window]))
    kernel = np.ones(SETTLE_AVERAGE) / SETTLE_AVERAGE
    averaged = np.convolve(error, kernel, mode="valid")
    times = reference[SETTLE_AVERAGE - 1:]
    outside = np.nonzero(np.abs(averaged - final) > SETTLE_BAND)[0]
    if len(outside) == 0:
        return float(times[0]), final
    if outside[-1] + 1 >= len(times):
        return None, final
    return float(times[outside[-1] + 1]), final


def lock_figures(reference, error, stop):
    """Slope of the phase error over the microsecond that ends at stop in ppm (positive when fdiv
    falls further behind each cycle), its mean there, and the settling time."""
    before = reference <= stop
    reference, error = reference[before], error[before]
    slope, mean = measure.phase_slope(reference, error, stop - LOCK_WINDOW, stop, LOCK_POINTS)
    settle_at, _ = settling_time(reference, error, stop)
    return {
        "phase_slope_ppm": 1e6 * slope,
        "lock_ppm": abs(1e6 * slope),
        "final_phase_error": mean,
        "settling_time": settle_at,
        "settled": settle_at is not None and settle_at <= stop - LOCK_WINDOW,
    }


def read_swallow(path, fdiv_edges):
    """Swallow count of the division cycle that each fdiv edge starts, from an eprint listing of
    q3 q2 q1 q0; the first entry is the count the flops start with.

    The flops load on the divider's own edge, a latency before fdiv, and their outputs move 1 ns
    later (the XSPICE default output delay), so each count is read half a reference period after
    its fdiv edge, where it holds at any latency."""
    times, counts = [], []
    for time, fields in event_rows(path, 5):
        bits = "".join(field[0] for field in fields)
        if any(bit not in "01" for bit in bits):
            raise RuntimeError(f"{path}: swallow state {bits} at {time:g} s")
        times.append(time)
        counts.append(int(bits, 2))
    if not times or times[0] > 0:
        raise RuntimeError(f"{path}: no swallow count at the start")
    index = np.searchsorted(times, np.asarray(fdiv_edges) + REF_PERIOD / 2, side="right") - 1
    return [counts[0]] + [counts[i] for i in index]


def bias_point(header, netlist, folder, code, vstart):
    """iptat into the pump's mirror and vpreset, from an operating point of the bias block with
    the pump as its load."""
    text, cpu = spice.run_deck(BIAS_DECK, header, netlist, folder, params={"code": int(code),
                                                                           "vstart": float(vstart)})
    iptat, vpreset = spice.measured(text, "iptat_a"), spice.measured(text, "vpreset_v")
    if not iptat > 0:
        raise spice.SimulationError(f"settle_bias: iptat {iptat:g} A, the wrong sign or none")
    return iptat, vpreset, cpu


def run_loop(header, netlist, folder, f0, v0, kvco, latency, k, vctrl_start, phase_error, iptat, vpreset,
             stop=STOP, k_after=None, step_time=None, code=0, max_step=MAX_STEP, mash_preset=None):
    """Runs tb/settle.sp in folder and measures the lock before step_time (or stop).

    Leaves loop.txt (vctrl and the ring frequency in GHz each nanosecond), fdiv_events.txt,
    swallow_events.txt, phase_error.txt (refclk edge time and the phase error of its fdiv edge)
    and the log there. mash_preset holds build_vvp's reset-state arguments.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not 0 < latency < REF_PERIOD / 2:
        raise ValueError("the latency must lie between 0 and half a reference period")
    if kvco >= 0:
        raise ValueError("the ring's gain is negative")
    if code not in (0, 1, 2, 3):
        raise ValueError(f"pump code {code} is not 0..3")
    if not iptat > 0:
        raise ValueError("iptat must be a current into the bias block")
    window_end = stop if step_time is None else step_time
    if window_end < FIRST_REF_EDGE + 2 * LOCK_WINDOW:
        raise ValueError("the lock window must follow a microsecond or more of settling")
    if step_time is not None and not step_time < stop:
        raise ValueError("the step must come before the stop")
    for stale in OUTPUTS:
        (folder / stale).unlink(missing_ok=True)

    k_final = k if k_after is None else k_after
    build_vvp(folder / IMAGE, k_before=k, k_after=k_final, **(mash_preset or {}))
    params = {
        "f0": float(f0), "v0": float(v0), "kvco": float(kvco), "latency": float(latency),
        "iptat": float(iptat), "vpreset": float(vpreset),
        "vctrl_start": float(vctrl_start), "code": int(code), "stop": float(stop),
        "max_step": float(max_step),
        "init_phase": initial_phase(f0, v0, kvco, latency, vctrl_start, phase_error),
        "step_time": float(step_time if step_time is not None else 10 * stop),
    }
    _, cpu = spice.run_deck(DECK, header, netlist, folder, "settle", params)
    (folder / "target_hz.txt").write_text(f"{target_frequency(k):.6f}\n")

    samples = read_wrdata(folder / "loop.txt")
    if samples["time"][-1] < stop - 2e-9:
        raise RuntimeError(f"{folder}: the run stopped at {samples['time'][-1]:g} s")
    reference, error = phase_errors(read_edges(folder / "fdiv_events.txt"))
    keep = reference <= stop
    reference, error = reference[keep], error[keep]
    np.savetxt(folder / "phase_error.txt", np.column_stack([reference, error]),
               header="time phase_error", comments="", fmt="%.12e")

    result = lock_figures(reference, error, window_end)
    lock = samples["time"] <= window_end
    result.update({
        "cpu_seconds": cpu,
        "cycles": len(error),
        "vctrl_end": float(samples["v(vctrl)"][lock][-1]),
    })
    return result


def model_responses(folder, loop, f0, v0, vctrl_start, phase_error, k, k_after, step_time):
    """The model's phase errors on the run's refclk edges from the run's own start and swallow
    counts, and with constant fractional ratios (k, then k_after from the division the step
    reaches first); written to model_phase_error.txt and returned as (time, modelled, ideal)."""
    folder = Path(folder)
    edges = read_edges(folder / "fdiv_events.txt")
    counts = read_swallow(folder / "swallow_events.txt", edges)
    first = int(np.searchsorted(edges, step_time))
    ideal = [model.fractional_swallow(mean_ratio(k))] * (first + 2)
    ideal += [model.fractional_swallow(mean_ratio(k_after))] * (len(counts) - len(ideal))
    cycles = len(counts) - 2
    shift = FIRST_REF_EDGE - 1 / loop.ref_hz
    runs = [model.simulate(loop, f0, v0, vctrl_start, phase_error, cycles, s_values=values)
            for values in (counts, ideal)]
    count = min(len(run.phase_error) for run in runs)
    table = np.column_stack([runs[0].reference[:count] + shift, runs[0].phase_error[:count],
                             runs[1].phase_error[:count]])
    np.savetxt(folder / "model_phase_error.txt", table, header="time phase_error ideal", comments="",
               fmt="%.12e")
    return table[:, 0], table[:, 1], table[:, 2]


def step_figures(folder, loop, f0, v0, vctrl_start, phase_error, k, k_after, step_time, stop):
    """Model against the run: the phase step from the start to step_time as a percentage of the
    preset phase error, and the ratio step from step_time to stop as a percentage of the ideal
    model's peak response to it."""
    measured = np.loadtxt(Path(folder) / "phase_error.txt", skiprows=1, ndmin=2)
    times, modelled, ideal = model_responses(folder, loop, f0, v0, vctrl_start, phase_error, k, k_after,
                                             step_time)
    end = min(stop, times[-1] + REF_PERIOD / 2)
    window = (step_time - LOCK_WINDOW, step_time)
    tolerance = REF_PERIOD / 100
    peak = model.ratio_step_peak(times, ideal, window, end)
    return {
        "phase_step_err_pct": model.phase_step_pct(measured[:, 0], measured[:, 1], times, modelled,
                                                   FIRST_REF_EDGE - REF_PERIOD / 2, step_time, phase_error,
                                                   tolerance),
        "freq_step_err_pct": model.ratio_step_pct(measured[:, 0], measured[:, 1], times, modelled, window, end,
                                                  peak, tolerance),
        "freq_step_peak": peak,
        "phase_step_peak": float(np.max(np.abs(modelled[times < step_time]))),
    }


def settle(header, netlist, folder, f0, v0, kvco, latency, k, vctrl_start, phase_error, iptat, vpreset,
           **options):
    """Settling run from a preset vctrl and phase error; raises on any ngspice failure."""
    if abs(phase_error) < 1e-9:
        raise ValueError("the settling run starts at least 1 ns off in phase")
    return run_loop(header, netlist, folder, f0, v0, kvco, latency, k, vctrl_start, phase_error, iptat,
                    vpreset, **options)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--v0", type=float, required=True)
    parser.add_argument("--kvco", type=float, required=True)
    parser.add_argument("--latency", type=float, required=True)
    parser.add_argument("--k", type=int, default=11184811)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--phase-error", type=float, default=1.5e-9)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--k-after", type=int, default=K_STEP)
    parser.add_argument("--step-time", type=float, default=STEP_TIME)
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    iptat, vpreset, _ = bias_point(arguments.header, arguments.netlist, folder / "bias", arguments.code,
                                   arguments.vctrl)
    result = settle(arguments.header, arguments.netlist, folder, arguments.f0, arguments.v0, arguments.kvco,
                    arguments.latency, arguments.k, arguments.vctrl, arguments.phase_error, iptat, vpreset,
                    stop=arguments.stop, max_step=arguments.max_step, code=arguments.code,
                    k_after=arguments.k_after, step_time=arguments.step_time)
    print(f"lock_ppm = {result['lock_ppm']:.4f}")
    print(f"phase_slope_ppm = {result['phase_slope_ppm']:.4f}")
    print(f"phase_error_ps = {result['final_phase_error'] * 1e12:.3f}")
    print(f"settled = {int(result['settled'])}")
    if result["settling_time"] is not None:
        print(f"settling_us = {result['settling_time'] * 1e6:.3f}")
    print(f"cpu_s = {result['cpu_seconds']:.1f}")


if __name__ == "__main__":
    sys.exit(main())
