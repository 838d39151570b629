import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fdmp, measure  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import ring, spice  # noqa: E402

DECK = Path(__file__).resolve().with_name("div.sp")
BIAS_DECK = Path(__file__).resolve().with_name("tail_bias.sp")
TARGET_GHZ = 2.97
SEQUENCE = [8, 1, 8, 8, 1, 1, 4, 8, 1, 4]

# the cycle that starts at hold release holds the prescaler's own start-up, so it runs at S = 4 and is
# not one of the counted cycles; restart is the wake run's subject
RESTART_S = 4
HOLD_NS = 6.0

# the first fdiv edge comes one FDMP period after release, and the run stops a little after the last
# counted edge; the ring runs fast while it warms up, so the edges come early rather than late
LEAD_NS = 0.8
TAIL_NS = 1.0

# the vctrl estimate is made on the ring with dummy loads, and in this deck the ring ran 2.2 to 2.5%
# below it at slow and 125 C, so the stop time allows a ring this much below the target
SLOW_RING = 0.04

# the count only needs the ring near the target, so vctrl is the band search's first estimate
SEARCH_TOLERANCE_GHZ = 3e-3

# some runs stop on a time step too small in the tail HBT of cmos2cml, in every case seen within the
# first 7 ns and at a point that moves with the step, so such a run is repeated at a shorter step.
# The first run takes 10 ps steps (about 34 a ring cycle), which against a 4 ps run at typical read
# the ring 0.18% fast and the margins up to 1.2 ps low (0.05% and 0.5 ps at 50 steps a cycle). At
# fast it stopped at 9 to 10 ps, so the repeats take 50 steps a cycle and more.
STEP_SCALES = (1.485, 1.0, 0.95, 0.9)


def stop_ns(sequence, ghz=TARGET_GHZ):
    periods = sum(float(fdmp.ratio(s)) for s in [RESTART_S] + list(sequence))
    return HOLD_NS + LEAD_NS + periods / (ghz * (1 - SLOW_RING)) + TAIL_NS


def parameters(band, vctrl, stop, sequence=SEQUENCE, ghz=TARGET_GHZ, step_scale=1.0, vbn=None):
    if len(sequence) != 10:
        raise ValueError(f"the deck holds ten counted cycles, not {len(sequence)}")
    if not 0 < step_scale <= 1.5:
        raise ValueError(f"step scale {step_scale!r} would leave fewer than 33 steps a cycle")
    ring.band_bits(band)
    params = {"band": int(band), "vctrl": float(vctrl), "hold_ns": HOLD_NS, "stop_ns": float(stop),
              "max_step_ps": ring.max_step_ps(ghz) * step_scale}
    if vbn is not None:
        params["vbn_v"] = float(vbn)
    for k, s in enumerate([RESTART_S] + list(sequence)):
        fdmp.ratio(s)
        params[f"s{k}"] = int(s)
    return params


def run(header, netlist, folder, name, band, vctrl, stop, vbn=None):
    """The div deck at the corner, repeated at a shorter step when it stalls; its parameters and the
    number of runs. The waveforms are in folder/div.dat."""
    for attempt, scale in enumerate(STEP_SCALES, start=1):
        params = parameters(band, vctrl, stop, step_scale=scale, vbn=vbn)
        try:
            spice.run_deck(DECK, header, netlist, folder, name, params)
            return params, attempt
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            stalled = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stalled or attempt == len(STEP_SCALES):
                raise
            print(f"note: {name} run {attempt} stopped on a time step too small, repeated at a shorter step")


# the bias block's start-up must have settled this far over the last tenth of its run
BIAS_SETTLED_MV = 1.0


def tail_bias(header, netlist, folder):
    """vbn (V) of the bias block at the corner, started alone with the chip's tails as its load."""
    text, _ = spice.run_deck(BIAS_DECK, header, netlist, folder, "tail_bias")
    drift = spice.measured(text, "vbn_drift_mv")
    if abs(drift) > BIAS_SETTLED_MV:
        raise ValueError(f"vbn still moved {drift:.2f} mV over the last tenth of the bias run")
    return spice.measured(text, "vbn_v")


RETIME_NODES = ["time", "v(ph2)", "v(ph6)", "v(xcnt.t_p)", "v(xcnt.t_n)", "v(tc_p)", "v(tc_n)", "v(mux_p)",
                "v(mux_n)"] + [f"v(sel{k})" for k in range(fdmp.PHASES)]


def least_separation(data_edges, clock_edges):
    """Distance from each data edge to the nearest clock edge on either side."""
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if data_edges.ndim != 1 or clock_edges.ndim != 1 or data_edges.size == 0 or clock_edges.size < 2:
        raise ValueError("no data edge or fewer than two clock edges")
    if not (np.all(np.isfinite(data_edges)) and np.all(np.isfinite(clock_edges))):
        raise ValueError("edge times hold NaN or infinite values")
    if data_edges.min() <= clock_edges[0] or data_edges.max() >= clock_edges[-1]:
        raise ValueError("a data edge has no clock edge on one side")
    after = np.searchsorted(clock_edges, data_edges)
    return np.minimum(data_edges - clock_edges[after - 1], clock_edges[after] - data_edges)


def selected_phase(t, selects, at):
    """Index of the highest of the one-hot select waveforms at time at."""
    levels = [float(np.interp(at, t, select)) for select in selects]
    ordered = sorted(levels)
    if ordered[-1] - ordered[-2] < 0.1:
        raise ValueError(f"no one select stands above the others at {at:.4e} s")
    return int(np.argmax(levels))


def retime_margins(data, start, stop):
    """Least separation (s) between a rising terminal count and the clock edges around it, at the
    re-latch (ph2 rise) and at the FDMP flop (multiplexer rise) for each selected phase."""
    missing = [name for name in RETIME_NODES if name not in data]
    if missing:
        raise ValueError(f"the run holds no {', '.join(missing)}")
    t = data["time"]
    state = measure.differential_crossings(t, data["v(xcnt.t_p)"], data["v(xcnt.t_n)"], "rise")
    relatch_clock = measure.differential_crossings(t, data["v(ph2)"], data["v(ph6)"], "rise")
    state = state[(state > start) & (state < stop)]
    if state.size == 0:
        raise ValueError("no terminal count after the start")
    relatch = float(least_separation(state, relatch_clock).min())

    # a falling terminal count only moves the FDMP fall by a ring period, so rises alone are timed
    tc = measure.differential_crossings(t, data["v(tc_p)"], data["v(tc_n)"], "rise")
    mux = measure.differential_crossings(t, data["v(mux_p)"], data["v(mux_n)"], "rise")
    tc = tc[(tc > start) & (tc < stop)]
    if tc.size == 0:
        raise ValueError("no retimed terminal count after the start")
    separations = least_separation(tc, mux)
    selects = [data[f"v(sel{k})"] for k in range(fdmp.PHASES)]
    phases = {}
    for edge, separation in zip(tc, separations):
        sampling = mux[np.searchsorted(mux, edge)]
        phase = selected_phase(t, selects, sampling)
        phases[phase] = min(phases.get(phase, np.inf), float(separation))
    return relatch, phases


def analyse(path, sequence, hold_ns=HOLD_NS, vdd_logic=None):
    data = read_wrdata(path)
    t = data["time"]
    vdd_logic = vdd_logic or spice.supplies()[1]
    start = (hold_ns + 0.5) * 1e-9
    ring_edges = measure.differential_crossings(t, data["v(ph0)"], data["v(ph4)"], "rise")
    ring_edges = ring_edges[ring_edges > start]
    ring_period = float(measure.periods(ring_edges).mean())

    fdiv_edges = measure.crossings(t, data["v(fdiv)"], 0.5 * vdd_logic, "rise")
    fdiv_edges = fdiv_edges[fdiv_edges > hold_ns * 1e-9]
    if len(fdiv_edges) < 3:
        raise ValueError(f"{len(fdiv_edges)} fdiv edges after hold, so no counted division cycle")

    # each cycle against the ring period inside it, since self-heating still moves the ring after release
    measured = []
    for begin, end in zip(fdiv_edges[1:-1], fdiv_edges[2:]):
        inside = ring_edges[(ring_edges >= begin) & (ring_edges <= end)]
        if inside.size < 3:
            raise ValueError(f"no ring edges between fdiv edges at {begin:.4e} and {end:.4e} s")
        measured.append(float((end - begin) / measure.periods(inside).mean()))
    expected = [float(fdmp.ratio(s)) for s in sequence]
    errors = measure.count_errors(measured[:len(expected)], expected)

    # fdmp periods from the edge that starts the first counted cycle, some 0.3 ns before fdiv
    fdmp_edges = measure.differential_crossings(t, data["v(fdmp_p)"], data["v(fdmp_n)"], "rise")
    fdmp_edges = fdmp_edges[fdmp_edges > fdiv_edges[1] - 1.5e-9 / TARGET_GHZ]
    fdmp_periods = measure.periods(fdmp_edges) / ring_period

    window = t > start
    mux = data["v(mux_p)"] - data["v(mux_n)"]
    narrowest = measure.narrowest_pulse(t[window], mux[window], 0.0)
    counted = fdiv_edges[1:len(expected) + 2]
    relatch, phases = retime_margins(data, counted[0] - 1.5e-9 / TARGET_GHZ, counted[-1])
    return ring_period, measured[:len(expected)], errors, list(fdmp_periods), narrowest, relatch, phases


def main():
    header, netlist, folder = spice.bench_environment()
    spice.write_spiceinit(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    _, vdd_logic = spice.supplies()

    # the search runs on the same vbn as the sequence
    vbn = tail_bias(header, netlist, folder / "bias")
    print(f"vbn_v = {vbn:.4f}")
    before = spice.children_cpu()
    band, vctrl = ring.find_band(header, netlist, folder / "band", TARGET_GHZ,
                                 tolerance_ghz=SEARCH_TOLERANCE_GHZ, confirm=False, vbn=vbn)
    print(f"band = {band}")
    print(f"vctrl = {vctrl:.4f}")
    search_cpu = spice.children_cpu()
    print(f"search_cpu_s = {search_cpu - before:.1f}")
    params, attempt = run(header, netlist, folder, f"div_{corner}", band, vctrl, stop_ns(SEQUENCE), vbn=vbn)
    print(f"sequence_runs = {attempt}")
    print(f"max_step_ps = {params['max_step_ps']:.3f}")
    print(f"sequence_cpu_s = {spice.children_cpu() - search_cpu:.1f}")
    ring_period, measured, errors, fdmp_periods, narrowest, relatch, phases = analyse(
        folder / "div.dat", SEQUENCE, vdd_logic=vdd_logic)

    print(f"ring_ghz = {1e-9 / ring_period:.4f}")
    for k, value in enumerate(measured):
        print(f"ratio_{k} = {value:.4f}")
    for k, value in enumerate(fdmp_periods):
        print(f"fdmp_period_{k} = {value:.4f}")
    print(f"count_errors = {errors}")
    print(f"narrowest_mux_pulse_ps = {narrowest * 1e12:.1f}")
    print(f"relatch_margin_ps = {relatch * 1e12:.1f}")
    for phase in sorted(phases):
        print(f"retime_margin_phase{phase}_ps = {phases[phase] * 1e12:.1f}")
    if len(phases) < fdmp.PHASES:
        raise ValueError(f"phases {sorted(set(range(fdmp.PHASES)) - set(phases))} never selected, so no margin")
    print(f"retime_margin_ps = {min(relatch, min(phases.values())) * 1e12:.1f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"div bench failed: {failure}")
        sys.exit(1)
