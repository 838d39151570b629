import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure as waves  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import spice  # noqa: E402

DECK = Path(__file__).resolve().with_name("ring.sp")
BIAS_DECK = Path(__file__).resolve().with_name("bias_op.sp")
BANDS = 16
STEPS = 8
VCTRL_REFERENCE = 1.2
VCTRL_LOW, VCTRL_HIGH = 0.7, 1.7
GAIN_STEP = 0.1
TARGET_GHZ = 2.97
STEPS_PER_CYCLE = 50
PARALLEL = 2

# the kicked ring is within 100 ppm of its final frequency 2 ns after the start; a 1.5 ns window
# reads 100 ppm below a 2.7 ns one, against the 0.3 MHz search tolerance
FIRST_SETTLE_NS = 2.0
WINDOW_NS = 1.5

# a 1.2 ns settle read within 180 ppm of the 2 ns one over the same window (most within 100 ppm) in
# every ring run of the model and preset_gain benches in the CI run of commit 0e4a09a, for a fifth
# less CPU. At tt, band 7 and 1.2589 V it came nearer a 6 ns run's last window (-40 ppm against
# -47). Against 4 ns settles at slow and -40 C, the gain at the lock point from three runs in band 3
# read 0.9% off (2 ns: 0.6%), and the gain from a 0.1 V step in band 4 0.3% off (2 ns: 0.5%)
SHORT_SETTLE_NS = 1.2

# a vctrl step moves the self-heating, which follows with about 5 ns, so figures come from
# single-step runs
STEP_SETTLE_NS = 4.0

# binary law from two bands either side of the middle of the bank
LAW_BANDS = (4, 11)
NOMINAL_GAIN = -0.7
TOLERANCE_GHZ = 3e-4
SEARCH_RUNS = 6
BAND_TRIES = 3


def band_bits(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is outside 0..{BANDS - 1}")
    return [(int(band) >> bit) & 1 for bit in range(4)]


def max_step_ps(fastest_ghz):
    if not fastest_ghz > 0:
        raise ValueError(f"frequency {fastest_ghz!r} is not positive")
    return 1e3 / (STEPS_PER_CYCLE * fastest_ghz)


def schedule(points, first_settle_ns=FIRST_SETTLE_NS):
    """Start, measuring window start and stop of each step, in ns."""
    if not 1 <= len(points) <= STEPS:
        raise ValueError(f"{len(points)} steps, the deck holds 1 to {STEPS}")
    if not 0 < first_settle_ns:
        raise ValueError(f"first settle {first_settle_ns!r} ns is not positive")
    first_ns = first_settle_ns + WINDOW_NS
    step_ns = STEP_SETTLE_NS + WINDOW_NS
    windows = [(0.0, first_settle_ns, first_ns)]
    for k in range(1, len(points)):
        start = first_ns + (k - 1) * step_ns
        windows.append((start, start + STEP_SETTLE_NS, start + step_ns))
    return first_ns, step_ns, windows


def step_frequency(t, vp, vn, start, stop, minimum_edges=3):
    """Mean frequency (Hz) over the whole cycles of vp - vn that rise inside [start, stop]."""
    if not stop > start:
        raise ValueError("stop must be after start")
    if t[0] > start + 1e-12 or t[-1] < stop - 1e-12:
        raise ValueError(f"the waveform spans {t[0]:.4g} to {t[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    edges = waves.differential_crossings(t, vp, vn, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < max(minimum_edges, 2):
        raise ValueError(f"{edges.size} rising crossings between {start:.4g} and {stop:.4g} s, "
                         f"{max(minimum_edges, 2)} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_between(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def analyse(path, windows):
    """Frequency (GHz), supply currents (mA) and swings (V) of each step."""
    data = read_wrdata(path)
    t = data["time"]
    results = []
    for _, begin, end in windows:
        begin, end = begin * 1e-9, end * 1e-9
        inside = (t >= begin) & (t <= end)
        phase = data["v(ph0)"][inside] - data["v(ph4)"][inside]
        out = data["v(clkout_p)"][inside] - data["v(clkout_n)"][inside]
        results.append({
            "ghz": step_frequency(t, data["v(ph0)"], data["v(ph4)"], begin, end) / 1e9,
            "i_ring_ma": -1e3 * mean_between(t, data["i(vring)"], begin, end),
            "i_buf_ma": -1e3 * mean_between(t, data["i(vbuf)"], begin, end),
            "phase_vppd": float(phase.max() - phase.min()),
            "out_vppd": float(out.max() - out.min()),
        })
    return results


def bias_vbn(header, netlist, folder):
    """Tail bias vbn (V) from the bias block's operating point at the corner."""
    text, _ = spice.run_deck(BIAS_DECK, header, netlist, Path(folder))
    return spice.measured(text, "vbn_v")


def run(header, netlist, folder, points, name, fastest_ghz=None, *, vbn, first_settle_ns=FIRST_SETTLE_NS):
    """One transient through the (band, vctrl) points with the tails on vbn (V); a dict for each
    point, with the run's CPU."""
    first_ns, step_ns, windows = schedule(points, first_settle_ns)
    params = {"steps": len(points), "first_ns": first_ns, "step_ns": step_ns,
              "max_step_ps": max_step_ps(fastest_ghz or TARGET_GHZ), "vbn_v": float(vbn)}
    for k, (band, vctrl) in enumerate(points, start=1):
        band_bits(band)
        params[f"band{k}"] = int(band)
        params[f"vctrl{k}"] = float(vctrl)
    folder = Path(folder) / name
    _, cpu = spice.run_deck(DECK, header, netlist, folder, "ring", params)
    try:
        results = analyse(folder / "ring.dat", windows)
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: {failure}") from None
    for result in results:
        result["cpu_s"] = cpu / len(results)
    return results


def run_name(band, vctrl):
    return f"ring_b{band}_v{vctrl:.4f}".replace(".", "p")


def measure(header, netlist, folder, band, vctrl, name=None, fastest_ghz=None, *, vbn,
            first_settle_ns=FIRST_SETTLE_NS):
    """Frequency (GHz), supply currents (mA) and swings (V) at one band and vctrl."""
    return run(header, netlist, folder, [(band, vctrl)], name or run_name(band, vctrl), fastest_ghz, vbn=vbn,
               first_settle_ns=first_settle_ns)[0]


def measure_each(header, netlist, folder, points, fastest_ghz=None, *, vbn, first_settle_ns=FIRST_SETTLE_NS):
    """Separate runs of single points, PARALLEL at a time; their frequencies in GHz."""
    def one(point):
        return measure(header, netlist, folder, point[0], point[1], fastest_ghz=fastest_ghz, vbn=vbn,
                       first_settle_ns=first_settle_ns)["ghz"]

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return list(pool.map(one, points))


def frequency(header, netlist, folder, band, vctrl, **options):
    """Ring frequency in GHz at one band code and control voltage."""
    return measure(header, netlist, folder, band, vctrl, **options)["ghz"]


def gain(header, netlist, folder, band, vctrl, **options):
    """Oscillator gain in GHz/V from two runs GAIN_STEP apart around vctrl."""
    low, high = measure_each(header, netlist, folder,
                             [(band, vctrl - GAIN_STEP / 2), (band, vctrl + GAIN_STEP / 2)], **options)
    return (high - low) / GAIN_STEP


def band_law(codes, ghz):
    """Intercept and slope of 1/f against the band code, since every code adds equal capacitance."""
    (c1, c2), (f1, f2) = codes, ghz
    if c1 == c2 or not (f1 > 0 and f2 > 0):
        raise ValueError(f"no law from bands {c1}, {c2} at {f1}, {f2} GHz")
    slope = (1 / f2 - 1 / f1) / (c2 - c1)
    if not slope > 0:
        raise ValueError(f"frequency does not fall with the band code ({f1} GHz at {c1}, {f2} GHz at {c2})")
    return 1 / f1 - slope * c1, slope


def law_band(intercept, slope, target_ghz):
    """Band whose frequency by the law is nearest the target."""
    predicted = 1 / (intercept + slope * np.arange(BANDS))
    return int(np.argmin(np.abs(predicted - target_ghz)))


def secant(v1, f1, v2, f2, target_ghz):
    if f1 == f2:
        raise ValueError(f"equal frequencies at {v1} and {v2} V, so no slope")
    return v1 + (target_ghz - f1) * (v2 - v1) / (f2 - f1)


def parabola_vctrl(points, target_ghz):
    """vctrl for the target on the parabola f(v) through three (vctrl, GHz) points, or None where the
    points do not give one root inside their span."""
    volts, ghz = zip(*points)
    if len(set(volts)) < 3:
        return None
    roots = np.roots(np.polysub(np.polyfit(volts, ghz, 2), [target_ghz]))
    inside = [float(r.real) for r in roots if abs(r.imag) < 1e-12 and min(volts) <= r.real <= max(volts)]
    return inside[0] if len(inside) == 1 else None


def find_band(header, netlist, folder, target_ghz, vctrl_low=VCTRL_LOW, vctrl_high=VCTRL_HIGH,
              tolerance_ghz=TOLERANCE_GHZ, confirm=True, **options):
    """Band nearest the target at VCTRL_REFERENCE, from the binary law of two bands and a check
    of its neighbour, then vctrl for the target by secant steps; the gain is negative. Without
    confirm the first secant estimate inside the window is returned unmeasured."""
    options.setdefault("fastest_ghz", target_ghz)
    law = band_law(LAW_BANDS, measure_each(header, netlist, folder,
                                           [(b, VCTRL_REFERENCE) for b in LAW_BANDS], **options))
    band = law_band(*law, target_ghz)

    # the band and a point towards the target, both from the law and a nominal gain
    tried = {}
    for _ in range(BAND_TRIES):
        f_reference = 1 / (law[0] + law[1] * band)
        guess = np.clip(VCTRL_REFERENCE + (target_ghz - f_reference) / NOMINAL_GAIN, vctrl_low, vctrl_high)
        points = [(band, VCTRL_REFERENCE), (band, float(guess))]
        if abs(guess - VCTRL_REFERENCE) < 1e-3:
            points[1] = (band, VCTRL_REFERENCE - 0.05)
        tried[band] = dict(zip([p[1] for p in points], measure_each(header, netlist, folder, points, **options)))

        # a band half a step off the law's prediction hands the search to its neighbour; where the
        # neighbour was measured already, the measured frequencies decide
        f_measured = tried[band][VCTRL_REFERENCE]
        neighbour = band + (1 if f_measured > target_ghz else -1)
        if not 0 <= neighbour < BANDS:
            break
        if neighbour in tried:
            if abs(tried[neighbour][VCTRL_REFERENCE] - target_ghz) < abs(f_measured - target_ghz):
                band = neighbour
            break
        f_neighbour = f_measured * (law[0] + law[1] * band) / (law[0] + law[1] * neighbour)
        if abs(f_neighbour - target_ghz) >= abs(f_measured - target_ghz):
            break
        band = neighbour
    else:
        raise spice.SimulationError(f"band search did not settle in {BAND_TRIES} bands ({sorted(tried)})")
    known = tried[band]

    # the tuning curve bends, so three points give a parabola where they bracket the target
    for _ in range(SEARCH_RUNS):
        nearest = sorted(known.items(), key=lambda item: abs(item[1] - target_ghz))
        (v1, f1), (v2, f2) = nearest[:2]
        if abs(f1 - target_ghz) < tolerance_ghz:
            return band, v1
        vctrl = parabola_vctrl(nearest[:3], target_ghz) if len(nearest) >= 3 else None
        if vctrl is None:
            try:
                vctrl = secant(v1, f1, v2, f2, target_ghz)
            except ValueError as failure:
                raise spice.SimulationError(f"band {band}: {failure}") from None
        if not confirm and vctrl_low <= vctrl <= vctrl_high:
            return band, float(vctrl)
        if not vctrl_low <= vctrl <= vctrl_high:
            edge = vctrl_low if vctrl < vctrl_low else vctrl_high
            if edge not in known:
                known[edge] = frequency(header, netlist, folder, band, edge, **options)
            f_low = known.get(vctrl_low)
            f_high = known.get(vctrl_high)
            if (f_low is not None and f_low < target_ghz) or (f_high is not None and f_high > target_ghz):
                raise spice.SimulationError(
                    f"band {band} reaches {known[edge]:.4f} GHz at {edge} V and misses {target_ghz} GHz")
            continue
        known[vctrl] = frequency(header, netlist, folder, band, vctrl, **options)
    raise spice.SimulationError(f"band {band}: vctrl for {target_ghz} GHz not found in {SEARCH_RUNS} runs")
