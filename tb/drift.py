import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.waveform import read_wrdata  # noqa: E402
from tb import osc, spice  # noqa: E402
from tb.ring import band_law  # noqa: E402

DECK = Path(__file__).resolve().with_name("drift.sp")
BIAS_DECK = Path(__file__).resolve().with_name("drift_bias.sp")
TEMPS = (-40, 125)
SEARCH_GHZ = 2.9625
LOCK_GHZ = (2.955, 2.97)
WINDOW = (0.7, 1.7)
LEVELS = (0.7, 1.2, 1.7)
LAW_BANDS = (6, 10)
PUMP_CODE = 1
MAX_SET = 3

# (start, settle, hold, measure) in ns; the search only places the bracket, so it runs shorter holds
# at half the time-step density; a curve's hold follows its top as in the osc bench, and a band change
# keeps its own settling because it took up to 2.6 ns at slow and 125 C
CURVE_TIMING = (1.5, 1.5, osc.HOLD_NS, osc.MEASURE_NS)
SEARCH_TIMING = (1.5, 1.0, 2.0, 1.0)
SEARCH_STEPS_PER_CYCLE = 25
SEARCH_TOP_GHZ = 6.0

# a band's top, at 0.7 V, over its law frequency at vpreset
TOP_MARGIN = 1.25


def schedule(bands, points, timing=CURVE_TIMING):
    """Measuring windows (start, stop) in ns of each point of each band, in visiting order."""
    start, settle, hold, measure = timing
    band_ns = settle + points * hold
    windows = []
    for k in range(bands):
        begin = start + k * band_ns + settle
        windows.append([(begin + hold * (p + 1) - measure, begin + hold * (p + 1)) for p in range(points)])
    return windows, start + bands * band_ns


def bracket(law, target_ghz=SEARCH_GHZ, bands=osc.BANDS):
    """The two adjacent bands whose law frequencies lie either side of the target."""
    intercept, slope = law
    code = (1 / target_ghz - intercept) / slope
    low = int(np.clip(math.floor(code), 0, bands - 2))
    return low, low + 1


def nearest(law, target_ghz=SEARCH_GHZ, bands=osc.BANDS):
    """Band whose law frequency is nearest the target."""
    ghz = 1 / (law[0] + law[1] * np.arange(bands))
    return int(np.argmin(np.abs(ghz - target_ghz)))


def band_sets(laws):
    """Bands to sweep at each temperature end: the pair that brackets the target there, and the band
    the other end picks, which runs here in the drift case."""
    cold, hot = TEMPS
    return {cold: sorted(set(bracket(laws[cold])) | {nearest(laws[hot])}),
            hot: sorted(set(bracket(laws[hot])) | {nearest(laws[cold])})}


def curve(levels, ghz):
    """Parabola through the measured points of one band, as numpy polynomial coefficients."""
    levels, ghz = np.asarray(levels, dtype=float), np.asarray(ghz, dtype=float)
    if levels.shape != ghz.shape or levels.size < 3 or not np.all(np.isfinite(ghz)) or np.any(ghz <= 0):
        raise ValueError("a tuning curve needs at least three positive frequencies, one a level")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    return np.polyfit(levels, ghz, 2)


def vctrl_for(poly, target_ghz, window=WINDOW):
    """Control voltage of the target frequency on a falling tuning curve; outside the window it is
    extended along the slope at the nearer edge, so a miss gives a negative margin of the right size."""
    low, high = window
    f_low, f_high = np.polyval(poly, low), np.polyval(poly, high)
    if not f_low > f_high:
        raise ValueError(f"tuning curve rises across the window ({f_low:.4f} to {f_high:.4f} GHz)")
    slope = np.polyder(poly)
    if target_ghz > f_low:
        return low + (target_ghz - f_low) / np.polyval(slope, low)
    if target_ghz < f_high:
        return high + (target_ghz - f_high) / np.polyval(slope, high)
    roots = np.roots(np.polysub(poly, [target_ghz]))
    inside = [r.real for r in roots if abs(r.imag) < 1e-9 and low - 1e-9 <= r.real <= high + 1e-9]
    if not inside:
        raise ValueError(f"no control voltage for {target_ghz} GHz inside the window")
    return float(min(inside, key=lambda v: abs(np.polyval(slope, v))))


def margin_mv(vctrl, window=WINDOW):
    return 1e3 * min(vctrl - window[0], window[1] - vctrl)


def chosen_band(curves, vpreset, law, target_ghz=SEARCH_GHZ, bands=osc.BANDS):
    """Band of the set nearest the target at vpreset. A neighbour outside the set, placed by the law
    from its measured partner, must not be nearer."""
    at_preset = {band: float(np.polyval(poly, vpreset)) for band, poly in curves.items()}
    best = min(at_preset, key=lambda band: (abs(at_preset[band] - target_ghz), band))
    intercept, slope = law
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour < bands and neighbour not in at_preset:
            predicted = at_preset[best] * (intercept + slope * best) / (intercept + slope * neighbour)
            if abs(predicted - target_ghz) < abs(at_preset[best] - target_ghz):
                raise ValueError(f"band {neighbour} ({predicted:.4f} GHz by the law) is nearer {target_ghz} GHz at "
                                 f"vpreset {vpreset:.3f} V than the swept bands {sorted(at_preset)}")
    return best


def icp_kvco_ratio(icp_hot, poly_hot, icp_cold, poly_cold, lock_ghz=LOCK_GHZ[1]):
    """Icp |Kvco| at the hot lock point over the cold one, one band, one code."""
    if not (icp_hot > 0 and icp_cold > 0):
        raise ValueError(f"pump currents {icp_hot}, {icp_cold} must be positive")
    gains = []
    for poly in (poly_hot, poly_cold):
        gains.append(abs(np.polyval(np.polyder(poly), vctrl_for(poly, lock_ghz))))
    if not gains[1] > 0:
        raise ValueError("no gain at the cold lock point")
    return icp_hot * gains[0] / (icp_cold * gains[1])


def worst_ratio(ratios):
    """The ratio furthest from 1 on a log scale."""
    ratios = [float(r) for r in ratios]
    if not ratios or any(not r > 0 for r in ratios):
        raise ValueError(f"ratios {ratios} must be positive")
    return max(ratios, key=lambda r: abs(math.log(r)))


def evaluate(curves, vpreset, icp, laws, thresholds=None):
    """Drift figures from the tuning curves {temp: {band: poly}}, vpreset {temp: V}, pump current
    {temp: A} and band laws {temp: (a, b)} at both temperature ends. The window at each end is 0.7 to
    1.7 V, narrowed to the comparator thresholds {temp: (low, high)} where they lie inside it."""
    cold, hot = TEMPS
    windows = {temp: (max(WINDOW[0], thresholds[temp][0]), min(WINDOW[1], thresholds[temp][1]))
               if thresholds else WINDOW for temp in TEMPS}
    chosen = {temp: chosen_band(curves[temp], vpreset[temp], laws[temp]) for temp in TEMPS}
    cases = []
    for picked, run in ((cold, hot), (hot, cold)):
        band = chosen[picked]
        if band not in curves[run]:
            raise ValueError(f"band {band} chosen at {picked} C has no curve at {run} C")
        volts = [vctrl_for(curves[run][band], f) for f in LOCK_GHZ]
        cases.append({"picked": picked, "run": run, "band": band, "vctrl": volts,
                      "margin_mv": min(margin_mv(v, windows[run]) for v in volts)})
    ratios = {chosen[temp]: icp_kvco_ratio(icp[hot], curves[hot][chosen[temp]], icp[cold], curves[cold][chosen[temp]])
              for temp in TEMPS}
    return {"chosen": chosen, "cases": cases, "windows": windows,
            "margin_mv": min(case["margin_mv"] for case in cases),
            "ratios": ratios, "icp_kvco_ratio": worst_ratio(ratios.values())}


def band_frequencies(path, bands, points, timing=CURVE_TIMING):
    data = read_wrdata(path)
    t = data["time"]
    windows, stop_ns = schedule(bands, points, timing)
    if t[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise ValueError(f"{path}: the run stops at {t[-1] * 1e9:.3f} ns, before {stop_ns:.3f} ns")
    return [[osc.window_frequency(t, data["v(ph0)"], data["v(ph4)"], a * 1e-9, b * 1e-9) / 1e9 for a, b in band]
            for band in windows]


def curve_timing(top_ghz):
    return (CURVE_TIMING[0], CURVE_TIMING[1]) + osc.timing(top_ghz)


def bias_point(header, netlist, folder, temp):
    """vpreset, tail bias (V), pump current (A) and comparator thresholds (V) from the operating point of
    the ring with its loads, the bias block and the pump at one temperature end."""
    params = {"temp_c": temp, "band": LAW_BANDS[0], "code": PUMP_CODE}
    text, cpu = spice.run_deck(BIAS_DECK, header, netlist, Path(folder) / f"bias_{temp}", "drift_bias", params)
    return {"vpreset": spice.measured(text, "vpreset_v"), "vbn": spice.measured(text, "vbn_v"),
            "icp": abs(spice.measured(text, "icp_a")),
            "thresholds": (spice.measured(text, "vth_lo_v"), spice.measured(text, "vth_hi_v")), "cpu": cpu}


def run(header, netlist, folder, name, temp, bands, preset, top_ghz, bias):
    points = 1 if preset else len(LEVELS)
    timing = SEARCH_TIMING if preset else curve_timing(top_ghz)
    step_ps = 1e3 / (SEARCH_STEPS_PER_CYCLE * top_ghz) if preset else osc.max_step_ps(top_ghz)
    padded = list(bands) + [bands[-1]] * (MAX_SET - len(bands))
    params = {"temp_c": temp, "preset": 1 if preset else 0, "bands": len(bands), "points": points,
              "start_ns": timing[0], "settle_ns": timing[1], "hold_ns": timing[2],
              "max_step_ps": step_ps, "vbn_v": bias["vbn"], "vpreset_v": bias["vpreset"]}
    params.update({f"band{k + 1}": band for k, band in enumerate(padded)})
    params.update({f"v{k + 1}": level for k, level in enumerate(LEVELS)})
    _, cpu = spice.run_deck(DECK, header, netlist, Path(folder) / name, "drift", params)
    try:
        ghz = band_frequencies(Path(folder) / name / "drift.dat", len(bands), points, timing)
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from None
    fastest = max(max(row) for row in ghz)
    if fastest > top_ghz:
        raise spice.SimulationError(f"{name}: {fastest:.3f} GHz is above the {top_ghz:.3f} GHz its time step serves")
    return {"ghz": ghz, "cpu": cpu}


def visiting_order(k, levels=LEVELS):
    return list(levels) if k % 2 == 0 else list(reversed(levels))


def main():
    try:
        header, netlist, folder = spice.bench_environment()
        cpu = 0.0

        # bias, pump and thresholds at both ends
        with ThreadPoolExecutor(max_workers=2) as pool:
            bias = dict(zip(TEMPS, pool.map(lambda temp: bias_point(header, netlist, folder, temp), TEMPS)))
        cpu += sum(point["cpu"] for point in bias.values())

        # law bands at vpreset, as the band search sees them
        with ThreadPoolExecutor(max_workers=2) as pool:
            search = dict(zip(TEMPS, pool.map(
                lambda temp: run(header, netlist, folder, f"search_{temp}", temp, LAW_BANDS, True,
                                 SEARCH_TOP_GHZ, bias[temp]), TEMPS)))
        cpu += sum(r["cpu"] for r in search.values())
        laws = {temp: band_law(LAW_BANDS, [row[0] for row in search[temp]["ghz"]]) for temp in TEMPS}
        sets = band_sets(laws)

        # tuning curves at both ends
        def sweep_at(temp):
            law = laws[temp]
            top = TOP_MARGIN / (law[0] + law[1] * sets[temp][0])
            return run(header, netlist, folder, f"curves_{temp}", temp, sets[temp], False, top, bias[temp])

        with ThreadPoolExecutor(max_workers=2) as pool:
            sweep = dict(zip(TEMPS, pool.map(sweep_at, TEMPS)))
        cpu += sum(r["cpu"] for r in sweep.values())
        curves = {}
        for temp in TEMPS:
            curves[temp] = {}
            for k, band in enumerate(sets[temp]):
                measured = dict(zip(visiting_order(k), sweep[temp]["ghz"][k]))
                curves[temp][band] = curve(LEVELS, [measured[level] for level in LEVELS])
        result = evaluate(curves, {t: bias[t]["vpreset"] for t in TEMPS}, {t: bias[t]["icp"] for t in TEMPS},
                          laws, {t: bias[t]["thresholds"] for t in TEMPS})
    except (spice.SimulationError, ValueError) as failure:
        print(f"error: {failure}")
        return 1

    for temp in TEMPS:
        low, high = bias[temp]["thresholds"]
        print(f"# {temp} C: vpreset {bias[temp]['vpreset']:.4f} V, thresholds {low:.4f} and {high:.4f} V, "
              f"pump code {PUMP_CODE} {bias[temp]['icp'] * 1e6:.2f} uA, band {result['chosen'][temp]} chosen")
        for band in sets[temp]:
            values = " ".join(f"{np.polyval(curves[temp][band], v):.4f}" for v in LEVELS)
            print(f"#   band {band}: {values} GHz at {' '.join(f'{v:.3f}' for v in LEVELS)} V")
    for case in result["cases"]:
        print(f"# band {case['band']} chosen at {case['picked']} C, run at {case['run']} C: 2.955 GHz at "
              f"{case['vctrl'][0]:.4f} V, 2.970 GHz at {case['vctrl'][1]:.4f} V, margin {case['margin_mv']:.1f} mV")
    for band, ratio in result["ratios"].items():
        print(f"# band {band}: Icp |Kvco| hot over cold {ratio:.4f}")
    print(f"margin_mv = {result['margin_mv']:.2f}")
    print(f"icp_kvco_ratio = {result['icp_kvco_ratio']:.4f}")
    for temp in TEMPS:
        tag = "cold" if temp == TEMPS[0] else "hot"
        print(f"vpreset_{tag}_v = {bias[temp]['vpreset']:.4f}")
        print(f"band_{tag} = {result['chosen'][temp]}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
