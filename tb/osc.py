import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.waveform import read_wrdata  # noqa: E402
from tb import klu_transient, ring, spice  # noqa: E402

DECK = Path(__file__).resolve().with_name("osc.sp")
BIAS_DECK = Path(__file__).resolve().with_name("drift_bias.sp")
BANDS = 16
SEARCH_GHZ = 2.9625
BIAS_BAND = 6
GROUP = 4
PARALLEL = 2
# the frequencies come from crossings only, so a cycle gets 25 steps; against a run at 100 steps
# (tt, 125 C) the top read 0.33% low and the gain ratios 0.017 nearer 1, where 50 steps read 0.07%
# and 0.0003, small against the rows' margins of 25% and 0.22
STEPS_PER_CYCLE = 25
WINDOW = (0.7, 1.2, 1.7)

# a band change took up to 2.6 ns to settle at slow and 125 C, where the bank's level shifters are
# slowest, so the first point of a band gets 0.5 ns more than a vctrl step
START_NS = 1.5
SETTLE_NS = 0.5
HOLD_NS = 3.0
MEASURE_NS = 1.5

# every point settles for 1.5 ns, then a group's window spans four cycles of its top; the slowest
# point of a group ran at 0.6 of its top or more, so the window holds at least two rising edges
STEP_SETTLE_NS = HOLD_NS - MEASURE_NS
MEASURE_CYCLES = 4

# two short pilot runs read bands 0 and 8 at the window's low end, and the other groups' tops follow
# from the corner's own binary law 1/f = a + b code through them; that law read band 4 2% low and
# band 12 1.6% high at every corner and temperature end, and a group that outruns its top is run again
# band 0 ran at 5.5 GHz at fast and -40 C, the fastest of all; the kicked ring settles within 2 ns,
# so a pilot stops after a 2 ns hold
PILOT_BANDS = (0, 8)
PILOT_GHZ = 6.5
PILOT_STEPS_PER_CYCLE = 25
PILOT_HOLD_NS = 2.0
PILOT_MARGIN = 1.03
LAW_MARGIN = 1.04
RETRIES = 1


def group_levels(k):
    """Control voltages of band k of a group, in the order the deck visits them."""
    return list(WINDOW) if k % 2 == 0 else list(reversed(WINDOW))


def timing(top_ghz):
    """Hold and measuring window (ns) of every point of a group whose fastest band runs at top_ghz."""
    if not top_ghz > 0:
        raise ValueError(f"frequency {top_ghz!r} is not positive")
    measure = min(MEASURE_NS, MEASURE_CYCLES / top_ghz)
    return STEP_SETTLE_NS + measure, measure


def schedule(hold_ns=HOLD_NS, measure_ns=MEASURE_NS):
    """Measuring window (start, stop) in ns of each point of each band of a group, in visiting order."""
    if not 0 < measure_ns <= hold_ns:
        raise ValueError(f"a {measure_ns} ns window does not fit a {hold_ns} ns hold")
    band_ns = SETTLE_NS + 3 * hold_ns
    windows = []
    for k in range(GROUP):
        begin = START_NS + k * band_ns + SETTLE_NS
        ends = [begin + hold_ns * (p + 1) for p in range(3)]
        windows.append([(end - measure_ns, end) for end in ends])
    return windows, START_NS + GROUP * band_ns


def window_frequency(t, vp, vn, start, stop):
    """Mean frequency (Hz) of the whole cycles of vp - vn that rise inside [start, stop]."""
    return ring.step_frequency(t, vp, vn, start, stop, minimum_edges=2)


def group_frequencies(path, hold_ns=HOLD_NS, measure_ns=MEASURE_NS):
    """Frequency (GHz) of each band of a group at 0.7, 1.2 and 1.7 V, window order."""
    data = read_wrdata(path)
    t = data["time"]
    windows, stop_ns = schedule(hold_ns, measure_ns)
    if t[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise ValueError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns, before {stop_ns:.3f} ns")
    result = []
    for k, band_windows in enumerate(windows):
        measured = {}
        for level, (start, stop) in zip(group_levels(k), band_windows):
            measured[level] = window_frequency(t, data["v(ph0)"], data["v(ph4)"], start * 1e-9, stop * 1e-9) / 1e9
        result.append([measured[level] for level in WINDOW])
    return result


def gains(ghz, window=WINDOW):
    """Gain (GHz/V) at the window's low end, middle and high end from the parabola through three
    equally spaced points."""
    low, mid, high = (float(value) for value in ghz)
    v_low, v_mid, v_high = window
    step = v_mid - v_low
    if not step > 0 or abs((v_high - v_mid) - step) > 1e-9:
        raise ValueError(f"window points {window} are not equally spaced and rising")
    return ((-3 * low + 4 * mid - high) / (2 * step),
            (high - low) / (2 * step),
            (low - 4 * mid + 3 * high) / (2 * step))


def overlap_pct(upper, lower):
    """Overlap of two bands' ranges, as a share of the narrower range; each band is (f at the window's
    low end, f at its high end), so the first value is the larger."""
    ranges = []
    for band in (upper, lower):
        top, bottom = float(band[0]), float(band[1])
        if not top > bottom:
            raise ValueError(f"band range {band} does not fall with vctrl")
        ranges.append((bottom, top))
    (b1, t1), (b2, t2) = ranges
    shared = min(t1, t2) - max(b1, b2)
    return 100 * max(shared, 0.0) / min(t1 - b1, t2 - b2)


def figures(curves):
    """Band plan figures from the frequencies (GHz) of every band at the window's three points."""
    if len(curves) != BANDS:
        raise ValueError(f"{len(curves)} bands measured, {BANDS} expected")
    curves = np.array(curves, dtype=float)
    if curves.shape != (BANDS, 3) or not np.all(np.isfinite(curves)) or np.any(curves <= 0):
        raise ValueError("band frequencies must be 16 rows of three positive numbers")
    slopes = np.array([gains(row) for row in curves])
    if np.any(slopes[:, 1] >= 0):
        worst = int(np.argmax(slopes[:, 1]))
        raise ValueError(f"band {worst} has a mid-window gain of {slopes[worst, 1]:+.3f} GHz/V, not negative")
    ratios = np.concatenate([slopes[:, 0] / slopes[:, 1], slopes[:, 2] / slopes[:, 1]])
    overlaps = [overlap_pct((curves[b, 0], curves[b, 2]), (curves[b + 1, 0], curves[b + 1, 2]))
                for b in range(BANDS - 1)]
    tuning = 100 * (curves[:, 0] - curves[:, 2]) / curves[:, 1]
    return {
        "f_lo_ghz": float(curves.min()),
        "f_hi_ghz": float(curves.max()),
        "overlap_pct": float(min(overlaps)),
        "overlap_pair": int(np.argmin(overlaps)),
        "gain_ratio_min": float(ratios.min()),
        "gain_ratio_max": float(ratios.max()),
        "tuning_min_pct": float(tuning.min()),
        "tuning_band": int(np.argmin(tuning)),
        "gains": slopes,
    }


def preset_band(curves, vpreset, target_ghz=SEARCH_GHZ, window=WINDOW):
    """Band nearest the target at vpreset, on the parabola through each band's three points."""
    curves = np.array(curves, dtype=float)
    if curves.shape != (BANDS, 3) or not np.all(np.isfinite(curves)) or np.any(curves <= 0):
        raise ValueError("band frequencies must be 16 rows of three positive numbers")
    if not window[0] <= vpreset <= window[-1]:
        raise ValueError(f"vpreset {vpreset!r} V lies outside the window {window[0]} to {window[-1]} V")
    at_preset = [np.polyval(np.polyfit(window, row, 2), vpreset) for row in curves]
    return int(np.argmin(np.abs(np.array(at_preset) - target_ghz)))


def edge_distance(band, bands=BANDS):
    """Bands between a chosen band and the nearer end of the bank."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < bands:
        raise ValueError(f"band {band!r} is outside 0..{bands - 1}")
    return int(min(band, bands - 1 - band))


def bias_point(header, netlist, folder, temp, name="bias", code=1):
    """vpreset, tail bias (V), pump current at one code (A) and comparator thresholds (V) from the
    operating point of the ring with its loads, the bias block and the pump."""
    params = {"temp_c": temp, "band": BIAS_BAND, "code": code}
    text, cpu = spice.run_deck(BIAS_DECK, header, netlist, Path(folder) / name, "drift_bias", params)
    return {"vpreset": spice.measured(text, "vpreset_v"), "vbn": spice.measured(text, "vbn_v"),
            "icp": abs(spice.measured(text, "icp_a")),
            "thresholds": (spice.measured(text, "vth_lo_v"), spice.measured(text, "vth_hi_v")), "cpu": cpu}


def expected_top_ghz(first, law):
    """Highest frequency of bands first to first + 3, from the pilots' law (intercept, slope of 1/GHz)."""
    intercept, slope = law
    if not (intercept > 0 and slope > 0):
        raise ValueError(f"pilot law {law!r} does not give falling positive frequencies")
    margin = PILOT_MARGIN if first in PILOT_BANDS else LAW_MARGIN
    return margin / (intercept + slope * first)


def pilot(header, netlist, folder, band, vbn):
    """One band at the window's low end (GHz), from a short run at 25 steps a cycle of PILOT_GHZ, and its CPU."""
    name = f"osc_pilot_b{band}"
    params = {"first": band, "start_ns": START_NS, "settle_ns": SETTLE_NS, "hold_ns": PILOT_HOLD_NS,
              "stop_ns": START_NS + SETTLE_NS + PILOT_HOLD_NS, "vbn_v": vbn,
              "max_step_ps": 1e3 / (PILOT_STEPS_PER_CYCLE * PILOT_GHZ)}
    _, cpu = klu_transient.run_deck(DECK, header, netlist, Path(folder) / name, "osc", params)
    start, stop = schedule(PILOT_HOLD_NS)[0][0][0]
    try:
        data = read_wrdata(Path(folder) / name / "osc.dat")
        ghz = window_frequency(data["time"], data["v(ph0)"], data["v(ph4)"], start * 1e-9, stop * 1e-9) / 1e9
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from None
    if ghz > PILOT_GHZ:
        raise spice.SimulationError(f"{name}: band {band} runs at {ghz:.3f} GHz, above the pilot's {PILOT_GHZ} GHz")
    return ghz, cpu


def pilot_law(header, netlist, folder, vbn):
    """The corner's binary law from the pilot bands, their frequencies (GHz) and their CPU."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = list(pool.map(lambda band: pilot(header, netlist, folder, band, vbn), PILOT_BANDS))
    ghz = [f for f, _ in runs]
    try:
        law = ring.band_law(PILOT_BANDS, ghz)
    except ValueError as failure:
        raise spice.SimulationError(f"osc pilots: {failure}") from None
    return law, ghz, sum(cpu for _, cpu in runs)


def max_step_ps(top_ghz):
    if not top_ghz > 0:
        raise ValueError(f"frequency {top_ghz!r} is not positive")
    return 1e3 / (STEPS_PER_CYCLE * top_ghz)


def run_group(header, netlist, folder, first, law, vbn):
    """Frequencies of bands first to first + 3 and the CPU of every run made for them."""
    top = expected_top_ghz(first, law)
    cpu = 0.0
    for attempt in range(RETRIES + 1):
        step = max_step_ps(top)
        hold, measure = timing(top)
        name = f"osc_b{first}" + (f"_r{attempt}" if attempt else "")
        params = {"first": first, "start_ns": START_NS, "settle_ns": SETTLE_NS, "hold_ns": hold,
                  "max_step_ps": step, "vlow": WINDOW[0], "vmid": WINDOW[1], "vhigh": WINDOW[2], "vbn_v": vbn}
        _, used = klu_transient.run_deck(DECK, header, netlist, Path(folder) / name, "osc", params)
        cpu += used
        try:
            curves = group_frequencies(Path(folder) / name / "osc.dat", hold, measure)
        except ValueError as failure:
            raise spice.SimulationError(f"{name}: {failure}") from None
        fastest = max(max(row) for row in curves)
        if fastest <= top:
            return curves, cpu
        top = fastest * 1.02
    raise spice.SimulationError(f"bands {first} to {first + GROUP - 1} reach {fastest:.3f} GHz, above "
                                f"the {STEPS_PER_CYCLE} steps a cycle of the run's time step")


def main():
    try:
        header, netlist, folder = spice.bench_environment()
        temp = spice.corner_temperature(header)
        bias = bias_point(header, netlist, folder, temp)
        law, pilot_ghz, _ = pilot_law(header, netlist, folder, bias["vbn"])
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            results = list(pool.map(lambda first: run_group(header, netlist, folder, first, law, bias["vbn"]),
                                    range(0, BANDS, GROUP)))
        curves = [row for group, _ in results for row in group]
        # the runs of both threads overlap, so the bench's whole CPU is read once, not summed a run each
        cpu = spice.children_cpu()
        result = figures(curves)
        chosen = preset_band(curves, bias["vpreset"])
    except (spice.SimulationError, ValueError) as failure:
        print(f"error: {failure}")
        return 1

    print(f"# ring with its loads at {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C, "
          f"vbn {bias['vbn']:.4f} V and vpreset {bias['vpreset']:.4f} V from the bias block")
    print("# band   f 0.7 V  f 1.2 V  f 1.7 V (GHz)   gain 0.7 V  1.2 V  1.7 V (GHz/V)   tuning")
    for band, (row, slope) in enumerate(zip(curves, result["gains"])):
        tuning = 100 * (row[0] - row[2]) / row[1]
        print(f"# {band:4d}  {row[0]:8.4f} {row[1]:8.4f} {row[2]:8.4f}      "
              f"{slope[0]:7.3f} {slope[1]:7.3f} {slope[2]:7.3f}      {tuning:5.1f} %")
    for name in ("f_lo_ghz", "f_hi_ghz", "overlap_pct", "gain_ratio_min", "gain_ratio_max", "tuning_min_pct"):
        print(f"{name} = {result[name]:.4f}")
    print(f"overlap_pair = {result['overlap_pair']}")
    print(f"tuning_band = {result['tuning_band']}")
    print(f"vpreset_v = {bias['vpreset']:.4f}")
    print(f"preset_band = {chosen}")
    print(f"band_edge_distance = {edge_distance(chosen)}")
    print(f"pilot_ghz = {pilot_ghz[0]:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
