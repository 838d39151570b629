import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.waveform import read_wrdata  # noqa: E402
from tb import klu_transient, osc, spice  # noqa: E402

DECK = Path(__file__).resolve().with_name("drift.sp")
BIAS_DECK = osc.BIAS_DECK
TEMPS = (-40, 125)
SEARCH_GHZ = osc.SEARCH_GHZ
LOCK_GHZ = (2.955, 2.97)
WINDOW = (0.7, 1.7)
LEVELS = (0.7, 1.2, 1.7)
PUMP_CODE = 1
MAX_SET = 4
ROUNDS = 3

# the ring's supplies step from vdd - PUSH_V to vdd + PUSH_V at vpreset, one band
PUSH_V = 0.025

# the search only switches bank bits on from one band to the next: at tt, 125 C and 2.375 V a bit
# switching off took longer than the search's settling, and band 9 after band 5 read 5% slow
LAW_BANDS = (3, 7, 15)

# (start, settle, hold, measure) in ns; the search only places the bracket, so it runs shorter holds
# at half the time-step density, with a window of two cycles of band 15 at slow and -40 C (1.7 GHz);
# a curve's hold follows its top as in the osc bench, and a band change keeps its own settling
# because it took up to 2.6 ns at slow and 125 C, and longer at 2.375 V
CURVE_TIMING = (1.5, 2.5, osc.HOLD_NS, osc.MEASURE_NS)
SEARCH_TIMING = (1.5, 1.0, 2.5, 1.5)
PUSH_TIMING = (1.5, 0.5, 2.0, 1.0)
SEARCH_STEPS_PER_CYCLE = 25
STEPS_PER_CYCLE = 50
# the curves' and push runs' tops follow the search; with the search at 5 GHz supply_pushing moved
# from 0.049 to 0.037 at fast and 2.625 V, so the search keeps its step
SEARCH_TOP_GHZ = 6.0

# a band's top, at 0.7 V, over its law frequency at vpreset; a push run's top over its frequency there
TOP_MARGIN = 1.25
PUSH_TOP_MARGIN = 1.05


def schedule(bands, points, timing=CURVE_TIMING):
    """Measuring windows (start, stop) in ns of each point of each band, in visiting order."""
    start, settle, hold, measure = timing
    band_ns = settle + points * hold
    windows = []
    for k in range(bands):
        begin = start + k * band_ns + settle
        windows.append([(begin + hold * (p + 1) - measure, begin + hold * (p + 1)) for p in range(points)])
    return windows, start + bands * band_ns


def search_law(codes, ghz):
    """1/f (1/GHz) against the band code, as numpy polynomial coefficients: a parabola through the
    bands read at vpreset, since the binary bank's equal steps make it nearly a line."""
    codes, ghz = np.asarray(codes, dtype=float), np.asarray(ghz, dtype=float)
    if codes.shape != ghz.shape or codes.size != 3 or len(set(codes)) != 3:
        raise ValueError(f"a band law needs three bands, not {codes.tolist()}")
    if not np.all(np.isfinite(ghz)) or np.any(ghz <= 0):
        raise ValueError(f"band frequencies {ghz.tolist()} must be positive")
    law = np.polyfit(codes, 1 / ghz, 2)
    if np.any(np.diff(np.polyval(law, np.arange(osc.BANDS))) <= 0):
        raise ValueError(f"frequency does not fall with the band code ({ghz.tolist()} GHz at {codes.tolist()})")
    return law


def law_ghz(law, bands=osc.BANDS):
    """Frequency (GHz) of every band at vpreset by the law."""
    return 1 / np.polyval(law, np.arange(bands))


def bracket(law, target_ghz=SEARCH_GHZ, bands=osc.BANDS):
    """The two adjacent bands whose law frequencies lie either side of the target."""
    faster = np.nonzero(law_ghz(law, bands) >= target_ghz)[0]
    low = int(np.clip(faster.max(), 0, bands - 2)) if faster.size else 0
    return low, low + 1


def curve_set(laws):
    """Bands whose curves both ends need: the law's bracket at each end."""
    return sorted(set().union(*(bracket(laws[temp]) for temp in TEMPS)))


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


def preset_bracket(curves, vpreset, target_ghz=SEARCH_GHZ, bands=osc.BANDS):
    """The adjacent bands either side of the target at vpreset, from the measured curves {band: poly},
    and the bands still to be measured before that pair is known. At an end of the bank the pair is
    the last two bands."""
    if not curves:
        raise ValueError("no band measured")
    at_preset = {band: float(np.polyval(poly, vpreset)) for band, poly in curves.items()}
    order = sorted(at_preset)
    for lower, upper in zip(order, order[1:]):
        if not at_preset[lower] > at_preset[upper]:
            raise ValueError(f"band {upper} ({at_preset[upper]:.4f} GHz) is not slower than band {lower} "
                             f"({at_preset[lower]:.4f} GHz) at {vpreset:.3f} V")
    faster = [band for band in order if at_preset[band] >= target_ghz]
    if faster and faster[-1] == order[-1]:
        low = min(faster[-1], bands - 2)
    elif faster:
        low = faster[-1]
    else:
        low = max(order[0] - 1, 0)
    pair = (low, low + 1)
    return pair, sorted(set(pair) - set(at_preset))


def chosen_band(curves, vpreset, target_ghz=SEARCH_GHZ):
    """Band of a measured bracket nearest the target at vpreset; the lower code wins a tie."""
    (low, high), missing = preset_bracket(curves, vpreset, target_ghz)
    if missing:
        raise ValueError(f"bands {missing} of the bracket at {vpreset:.3f} V are not measured")
    return min((low, high), key=lambda band: (abs(float(np.polyval(curves[band], vpreset)) - target_ghz), band))


def drift_case(curves, band, picked, run, window):
    """Band picked at one end, run at the other: vctrl of both lock frequencies and the margin (mV)."""
    if band not in curves[run]:
        raise ValueError(f"band {band} chosen at {picked} C has no curve at {run} C")
    volts = [vctrl_for(curves[run][band], f) for f in LOCK_GHZ]
    return {"picked": picked, "run": run, "band": band, "vctrl": volts,
            "margin_mv": min(margin_mv(v, window) for v in volts)}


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


def pushing(ghz_low, ghz_high, step_v, poly, vpreset):
    """The ring's df/dvdd between two supplies step_v apart, over |Kvco| at vpreset on its curve."""
    values = [float(v) for v in (ghz_low, ghz_high, step_v, vpreset)]
    if not all(math.isfinite(v) for v in values) or not (ghz_low > 0 and ghz_high > 0 and step_v > 0):
        raise ValueError(f"frequencies {ghz_low}, {ghz_high} GHz over {step_v} V do not give a push")
    gain = float(np.polyval(np.polyder(poly), vpreset))
    if not gain < 0:
        raise ValueError(f"gain {gain:+.4f} GHz/V at {vpreset:.3f} V is not negative")
    return abs((ghz_high - ghz_low) / step_v) / abs(gain)


def evaluate(curves, vpreset, icp, thresholds=None):
    """Drift figures from the tuning curves {temp: {band: poly}}, vpreset {temp: V} and pump current
    {temp: A} at both temperature ends. The window at each end is 0.7 to 1.7 V, narrowed to the
    comparator thresholds {temp: (low, high)} where they lie inside it."""
    cold, hot = TEMPS
    windows = {temp: (max(WINDOW[0], thresholds[temp][0]), min(WINDOW[1], thresholds[temp][1]))
               if thresholds else WINDOW for temp in TEMPS}
    brackets = {}
    for temp in TEMPS:
        brackets[temp], missing = preset_bracket(curves[temp], vpreset[temp])
        if missing:
            raise ValueError(f"bands {missing} of the bracket at {temp} C are not measured")
    chosen = {temp: chosen_band(curves[temp], vpreset[temp]) for temp in TEMPS}
    cases, bracket_cases = [], []
    for picked, run in ((cold, hot), (hot, cold)):
        cases.append(drift_case(curves, chosen[picked], picked, run, windows[run]))
        for band in brackets[picked]:
            bracket_cases.append(drift_case(curves, band, picked, run, windows[run]))
    ratios = {}
    for temp in TEMPS:
        band = chosen[temp]
        if band not in curves[cold] or band not in curves[hot]:
            raise ValueError(f"band {band} chosen at {temp} C lacks a curve at one end")
        ratios[band] = icp_kvco_ratio(icp[hot], curves[hot][band], icp[cold], curves[cold][band])
    return {"chosen": chosen, "brackets": brackets, "cases": cases, "bracket_cases": bracket_cases,
            "windows": windows,
            "margin_mv": min(case["margin_mv"] for case in cases),
            "bracket_margin_mv": min(case["margin_mv"] for case in bracket_cases),
            "band_edge_distance": min(osc.edge_distance(band) for band in chosen.values()),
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


def max_step_ps(mode, top_ghz):
    if not top_ghz > 0:
        raise ValueError(f"frequency {top_ghz!r} is not positive")
    return 1e3 / ((SEARCH_STEPS_PER_CYCLE if mode == "search" else STEPS_PER_CYCLE) * top_ghz)


def bias_point(header, netlist, folder, temp):
    """vpreset, tail bias (V), pump current (A) and comparator thresholds (V) at one temperature end."""
    return osc.bias_point(header, netlist, folder, temp, f"bias_{temp}", PUMP_CODE)


def run(header, netlist, folder, name, temp, bands, mode, top_ghz, bias):
    """One transient of up to MAX_SET bands: 'search' reads each band once at vpreset, 'curves' at the
    three levels, 'push' one band at vpreset with the supply PUSH_V below and then above vdd."""
    points = {"search": 1, "curves": len(LEVELS), "push": 2}[mode]
    timing = {"search": SEARCH_TIMING, "push": PUSH_TIMING}.get(mode) or curve_timing(top_ghz)
    step_ps = max_step_ps(mode, top_ghz)
    if not 1 <= len(bands) <= MAX_SET or (mode == "push" and len(bands) != 1):
        raise ValueError(f"{len(bands)} bands for a {mode} run")
    padded = list(bands) + [bands[-1]] * (MAX_SET - len(bands))
    params = {"temp_c": temp, "preset": 0 if mode == "curves" else 1, "bands": len(bands), "points": points,
              "start_ns": timing[0], "settle_ns": timing[1], "hold_ns": timing[2],
              "max_step_ps": step_ps, "vbn_v": bias["vbn"], "vpreset_v": bias["vpreset"],
              "push_v": PUSH_V if mode == "push" else 0.0}
    params.update({f"band{k + 1}": band for k, band in enumerate(padded)})
    params.update({f"v{k + 1}": level for k, level in enumerate(LEVELS)})
    _, cpu = klu_transient.run_deck(DECK, header, netlist, Path(folder) / name, "drift", params)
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


def measure_curves(header, netlist, folder, bands, laws, bias, tag):
    """Tuning curves {temp: {band: poly}} of the bands at both ends, and their CPU."""
    def sweep_at(temp):
        top = TOP_MARGIN * law_ghz(laws[temp])[bands[0]]
        return run(header, netlist, folder, f"curves_{tag}_{temp}", temp, bands, "curves", top, bias[temp])

    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = dict(zip(TEMPS, pool.map(sweep_at, TEMPS)))
    curves = {temp: {} for temp in TEMPS}
    for temp in TEMPS:
        for k, band in enumerate(bands):
            measured = dict(zip(visiting_order(k), sweep[temp]["ghz"][k]))
            curves[temp][band] = curve(LEVELS, [measured[level] for level in LEVELS])
    return curves, sum(r["cpu"] for r in sweep.values())


def main():
    try:
        header, netlist, folder = spice.bench_environment()
        # the stages run one after another and each stage's two threads overlap, so a stage's CPU is
        # read as the change of the whole process's, not summed a run each
        cpu = {"bias": 0.0, "search": 0.0, "curves": 0.0, "push": 0.0}
        mark = spice.children_cpu()

        # bias, pump and thresholds at both ends
        with ThreadPoolExecutor(max_workers=2) as pool:
            bias = dict(zip(TEMPS, pool.map(lambda temp: bias_point(header, netlist, folder, temp), TEMPS)))
        cpu["bias"], mark = spice.children_cpu() - mark, spice.children_cpu()

        # law bands at vpreset, as the band search sees them
        with ThreadPoolExecutor(max_workers=2) as pool:
            search = dict(zip(TEMPS, pool.map(
                lambda temp: run(header, netlist, folder, f"search_{temp}", temp, LAW_BANDS, "search",
                                 SEARCH_TOP_GHZ, bias[temp]), TEMPS)))
        cpu["search"], mark = spice.children_cpu() - mark, spice.children_cpu()
        laws = {temp: search_law(LAW_BANDS, [row[0] for row in search[temp]["ghz"]]) for temp in TEMPS}

        # curves at both ends of the law's brackets, then of any band the measured brackets add
        curves = {temp: {} for temp in TEMPS}
        wanted = curve_set(laws)
        for round_number in range(ROUNDS):
            if len(wanted) > MAX_SET:
                raise ValueError(f"bands {wanted} are more than one run holds")
            found, _ = measure_curves(header, netlist, folder, wanted, laws, bias, round_number)
            cpu["curves"], mark = cpu["curves"] + spice.children_cpu() - mark, spice.children_cpu()
            for temp in TEMPS:
                curves[temp].update(found[temp])
            wanted = sorted(set().union(*(preset_bracket(curves[temp], bias[temp]["vpreset"])[1] for temp in TEMPS)))
            if not wanted:
                break
        else:
            raise ValueError(f"the brackets at vpreset still lack bands {wanted} after {ROUNDS} runs")
        result = evaluate(curves, {t: bias[t]["vpreset"] for t in TEMPS}, {t: bias[t]["icp"] for t in TEMPS},
                          {t: bias[t]["thresholds"] for t in TEMPS})

        # supply push of the chosen band at vpreset
        def push_at(temp):
            band = result["chosen"][temp]
            top = PUSH_TOP_MARGIN * float(np.polyval(curves[temp][band], bias[temp]["vpreset"]))
            return run(header, netlist, folder, f"push_{temp}", temp, [band], "push", top, bias[temp])

        with ThreadPoolExecutor(max_workers=2) as pool:
            push = dict(zip(TEMPS, pool.map(push_at, TEMPS)))
        cpu["push"] = spice.children_cpu() - mark
        pushes = {temp: pushing(*push[temp]["ghz"][0], 2 * PUSH_V, curves[temp][result["chosen"][temp]],
                                bias[temp]["vpreset"]) for temp in TEMPS}
    except (spice.SimulationError, ValueError) as failure:
        print(f"error: {failure}")
        return 1

    for temp in TEMPS:
        low, high = bias[temp]["thresholds"]
        print(f"# {temp} C: vpreset {bias[temp]['vpreset']:.4f} V, thresholds {low:.4f} and {high:.4f} V, "
              f"pump code {PUMP_CODE} {bias[temp]['icp'] * 1e6:.2f} uA, bracket {result['brackets'][temp]}, "
              f"band {result['chosen'][temp]} chosen")
        for band in sorted(curves[temp]):
            values = " ".join(f"{np.polyval(curves[temp][band], v):.4f}" for v in LEVELS)
            print(f"#   band {band}: {values} GHz at {' '.join(f'{v:.3f}' for v in LEVELS)} V")
        f_low, f_high = push[temp]["ghz"][0]
        print(f"#   band {result['chosen'][temp]} at vpreset: {f_low:.5f} GHz at vdd - {PUSH_V * 1e3:.0f} mV, "
              f"{f_high:.5f} GHz at vdd + {PUSH_V * 1e3:.0f} mV, push over |Kvco| {pushes[temp]:.4f}")
    for case in result["cases"]:
        print(f"# band {case['band']} chosen at {case['picked']} C, run at {case['run']} C: 2.955 GHz at "
              f"{case['vctrl'][0]:.4f} V, 2.970 GHz at {case['vctrl'][1]:.4f} V, margin {case['margin_mv']:.1f} mV")
    for case in result["bracket_cases"]:
        print(f"# band {case['band']} of the bracket at {case['picked']} C, run at {case['run']} C: "
              f"margin {case['margin_mv']:.1f} mV")
    for band, ratio in result["ratios"].items():
        print(f"# band {band}: Icp |Kvco| hot over cold {ratio:.4f}")
    print(f"margin_mv = {result['margin_mv']:.2f}")
    print(f"bracket_margin_mv = {result['bracket_margin_mv']:.2f}")
    print(f"icp_kvco_ratio = {result['icp_kvco_ratio']:.4f}")
    print(f"supply_pushing = {max(pushes.values()):.4f}")
    print(f"band_edge_distance = {result['band_edge_distance']}")
    for temp in TEMPS:
        tag = "cold" if temp == TEMPS[0] else "hot"
        print(f"vpreset_{tag}_v = {bias[temp]['vpreset']:.4f}")
        print(f"band_{tag} = {result['chosen'][temp]}")
    print("# cpu_s: " + ", ".join(f"{stage} {used:.1f}" for stage, used in cpu.items()))
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
