import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.waveform import read_wrdata  # noqa: E402
from tb import ring, spice  # noqa: E402
from tb.drift import SEARCH_GHZ  # noqa: E402

DECK = Path(__file__).resolve().with_name("preset.sp")
REF_HZ = 120e6
SETTLE_PERIODS = 256
COUNT_PERIODS = 1024
OFFSET_V = 0.25
GAIN_STEP = ring.GAIN_STEP

# the bias block starts from the supply ramp and charges the filter from zero through vpreset, which
# took under 4 us at every corner and temperature end
START_S = 8e-6

# a settled level is the mean over the 100 ns that end 1 ns before the next bit change, and a level
# counts as reached within 1% of the nominal offset
SETTLED_S = 100e-9
GUARD_S = 1e-9
SETTLE_TOLERANCE_V = 0.01 * OFFSET_V

# the law bands run well above the target at vpreset, the chosen band a little above it at vpreset - 0.25 V
LAW_FASTEST_GHZ = 4.0
BAND_FASTEST_GHZ = 3.5
BAND_TRIES = 3

RUN = "bias, offset circuit and loop filter as schematic transistors"
RING_RUN = "ring with its loads, schematic"


def timing(ref_hz=REF_HZ):
    """Times (s) of the dn, up and back changes and the stop, and the settling wait."""
    if not ref_hz > 0:
        raise ValueError(f"reference {ref_hz!r} is not positive")
    wait = SETTLE_PERIODS / ref_hz
    count = COUNT_PERIODS / ref_hz
    dn = START_S
    up = dn + wait + count
    back = up + wait + count
    return {"dn": dn, "up": up, "back": back, "stop": back + wait, "wait": wait, "count": count}


def settled(t, v, end, span=SETTLED_S):
    """Mean of v over the span before end."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal arrays of at least two samples")
    if not span > 0:
        raise ValueError(f"span {span!r} is not positive")
    if t[0] > end - span or t[-1] < end - 1e-15:
        raise ValueError(f"the waveform spans {t[0]:.4g} to {t[-1]:.4g} s, not {end - span:.4g} to {end:.4g} s")
    grid = np.linspace(end - span, end, 201)
    return float(np.mean(np.interp(grid, t, v)))


def settle_time(t, v, start, end, tolerance=SETTLE_TOLERANCE_V):
    """Time after start at which v last lay further than tolerance from its settled level before end."""
    if not end > start:
        raise ValueError("end must be after start")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance!r} is not positive")
    final = settled(t, v, end)
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2 or t[0] > start:
        raise ValueError(f"no samples between {start:.4g} and {end:.4g} s")
    outside = np.abs(v[inside] - final) > tolerance
    if not outside.any():
        return 0.0
    return float(t[inside][np.nonzero(outside)[0][-1]] - start)


def levels(data, times):
    """Settled vctrl with neither bit, dn and up, after the return, and the settled vpreset in each."""
    t = data["time"]
    ends = {"neither": times["dn"] - GUARD_S, "dn": times["up"] - GUARD_S, "up": times["back"] - GUARD_S,
            "back": times["stop"]}
    vctrl = {name: settled(t, data["v(vctrl)"], end) for name, end in ends.items()}
    vpreset = {name: settled(t, data["v(vpreset)"], end) for name, end in ends.items()}
    return vctrl, vpreset


def counts_gain(f_dn, f_up, offset=OFFSET_V):
    """Gain (Hz/V) that the two counts give: their difference over the nominal span of the offsets."""
    if not offset > 0:
        raise ValueError(f"offset {offset!r} is not positive")
    return (f_up - f_dn) / (2 * offset)


def step_gain(f_low, f_high, step=GAIN_STEP):
    """Gain (Hz/V) of the ring from frequencies a step apart, the higher vctrl second."""
    if not step > 0:
        raise ValueError(f"step {step!r} is not positive")
    gain = (f_high - f_low) / step
    if not (np.isfinite(gain) and gain < 0):
        raise ValueError(f"ring gain {gain:g} Hz/V is not negative")
    return gain


def gain_error_pct(measured, reference):
    """Distance of the counts' gain from the ring's own, in percent of the ring's."""
    if not (np.isfinite(measured) and np.isfinite(reference) and reference != 0):
        raise ValueError(f"gains {measured!r}, {reference!r} do not give a ratio")
    if measured * reference <= 0:
        raise ValueError(f"the counts' gain {measured:g} and the ring's {reference:g} differ in sign")
    return 100 * abs(measured / reference - 1)


def nearer_neighbour(band, ghz, law, target_ghz=SEARCH_GHZ, bands=ring.BANDS):
    """The neighbour of a measured band that the law places nearer the target, or None."""
    if not ghz > 0:
        raise ValueError(f"frequency {ghz!r} is not positive")
    neighbour = band + (1 if ghz > target_ghz else -1)
    if not 0 <= neighbour < bands:
        return None
    intercept, slope = law
    predicted = ghz * (intercept + slope * band) / (intercept + slope * neighbour)
    return neighbour if abs(predicted - target_ghz) < abs(ghz - target_ghz) else None


def ring_ghz(header, netlist, folder, band, vctrl, fastest_ghz, vbn):
    """Frequency (GHz) of one band at one vctrl from its own run, and the run's CPU seconds."""
    name = ring.run_name(band, vctrl)
    before = spice.children_cpu()
    result = ring.run(header, netlist, folder, [(band, vctrl)], name, fastest_ghz, vbn=vbn,
                      first_settle_ns=ring.SHORT_SETTLE_NS)[0]
    return result["ghz"], spice.children_cpu() - before


def search_band(header, netlist, folder, vpreset, vbn):
    """Band the sequencer's search picks at vpreset, its frequency there (GHz) and the runs' CPU."""
    cpu = 0.0
    law_ghz = []
    for band in ring.LAW_BANDS:
        ghz, seconds = ring_ghz(header, netlist, folder, band, vpreset, LAW_FASTEST_GHZ, vbn)
        law_ghz.append(ghz)
        cpu += seconds
    law = ring.band_law(ring.LAW_BANDS, law_ghz)
    band = ring.law_band(*law, SEARCH_GHZ)
    measured = {}
    for _ in range(BAND_TRIES):
        if band not in measured:
            measured[band], seconds = ring_ghz(header, netlist, folder, band, vpreset, BAND_FASTEST_GHZ, vbn)
            cpu += seconds
        neighbour = nearer_neighbour(band, measured[band], law)
        if neighbour is None:
            return band, measured[band], cpu
        if neighbour in measured:
            best = min((band, neighbour), key=lambda b: abs(measured[b] - SEARCH_GHZ))
            return best, measured[best], cpu
        band = neighbour
    raise spice.SimulationError(f"band search at vpreset {vpreset:.4f} V did not settle in {BAND_TRIES} runs")


def preset_levels(header, netlist, folder):
    """Settled vctrl and vpreset of each state, the settling times after each bit change and the run's
    CPU seconds, from one run of the deck."""
    times = timing()
    params = {"t_start": times["dn"], "t_settle": times["wait"], "t_count": times["count"]}
    _, cpu = spice.run_deck(DECK, header, netlist, Path(folder) / "preset", "preset", params)
    try:
        data = read_wrdata(Path(folder) / "preset" / "preset.dat")
        if data["time"][-1] < times["stop"] * (1 - 1e-6):
            raise ValueError(f"the run stops at {data['time'][-1] * 1e6:.3f} us, before {times['stop'] * 1e6:.3f} us")
        vctrl, vpreset = levels(data, times)
        t = data["time"]
        settle = {name: settle_time(t, data["v(vctrl)"], start, end) for name, start, end in (
            ("dn", times["dn"], times["up"] - GUARD_S), ("up", times["up"], times["back"] - GUARD_S),
            ("back", times["back"], times["stop"]))}
    except ValueError as failure:
        raise spice.SimulationError(f"preset: {failure}") from None
    return {"vctrl": vctrl, "vpreset": vpreset, "settle": settle, "wait": times["wait"], "cpu": cpu}


def main():
    header, netlist, folder = spice.bench_environment()
    run = preset_levels(header, netlist, folder)
    vctrl, vpreset, settle = run["vctrl"], run["vpreset"], run["settle"]
    print(f"vpreset_v = {vpreset['neither']:.4f}  ({RUN})")
    print(f"preset_shift_mv = {(vctrl['neither'] - vpreset['neither']) * 1e3:.3f}  ({RUN}, vctrl less vpreset, neither bit)")
    print(f"vpreset_load_mv = {max(abs(vpreset[k] - vpreset['neither']) for k in ('dn', 'up')) * 1e3:.3f}  "
          f"({RUN}, vpreset with a bit set less vpreset with neither)")
    print(f"offset_dn_v = {vctrl['dn'] - vctrl['neither']:.4f}  ({RUN})")
    print(f"offset_up_v = {vctrl['up'] - vctrl['neither']:.4f}  ({RUN})")
    print(f"return_mv = {(vctrl['back'] - vctrl['neither']) * 1e3:.3f}  ({RUN}, neither bit again, less before)")
    print(f"wait_ns = {run['wait'] * 1e9:.1f}  (the sequencer's {SETTLE_PERIODS} refclk periods)")
    for name in ("dn", "up", "back"):
        print(f"settle_{name}_ns = {settle[name] * 1e9:.1f}  ({RUN}, within {SETTLE_TOLERANCE_V * 1e3:.1f} mV)")
    print(f"settle_max_ns = {max(settle.values()) * 1e9:.1f}")
    print(f"cpu_s = {run['cpu']:.1f}")


def main_gain():
    header, netlist, folder = spice.bench_environment()
    run = preset_levels(header, netlist, folder)
    vctrl = run["vctrl"]
    before = spice.children_cpu()
    vbn = ring.bias_vbn(header, netlist, folder / "bias")
    band, f_preset, _ = search_band(header, netlist, folder, vctrl["neither"], vbn)
    cpu_ring = spice.children_cpu() - before
    f = {}
    for name, level in (("low", vctrl["neither"] - GAIN_STEP / 2), ("high", vctrl["neither"] + GAIN_STEP / 2),
                        ("dn", vctrl["dn"]), ("up", vctrl["up"])):
        f[name], seconds = ring_ghz(header, netlist, folder, band, level, BAND_FASTEST_GHZ, vbn)
        cpu_ring += seconds
    kvco = step_gain(f["low"] * 1e9, f["high"] * 1e9)
    kcount = counts_gain(f["dn"] * 1e9, f["up"] * 1e9)
    error = gain_error_pct(kcount, kvco)

    for name in ("neither", "dn", "up"):
        print(f"vctrl_{name}_v = {vctrl[name]:.4f}  ({RUN})")
    print(f"band = {band}  ({RING_RUN}, nearest {SEARCH_GHZ} GHz at vpreset)")
    print(f"f_preset_ghz = {f_preset:.5f}  ({RING_RUN})")
    print(f"f_dn_ghz = {f['dn']:.5f}  ({RING_RUN}, at the settled vctrl with dn)")
    print(f"f_up_ghz = {f['up']:.5f}  ({RING_RUN}, at the settled vctrl with up)")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}  ({RING_RUN}, {GAIN_STEP} V step about vpreset)")
    print(f"kcount_ghz_per_v = {kcount / 1e9:.4f}  ({RING_RUN}, the two levels over {2 * OFFSET_V} V)")
    print(f"gain_ratio = {kcount / kvco:.4f}")
    print(f"gain_error_pct = {error:.3f}")
    print(f"cpu_deck_s = {run['cpu']:.1f}")
    print(f"cpu_ring_s = {cpu_ring:.1f}")
    print(f"cpu_s = {run['cpu'] + cpu_ring:.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["gain"]:
            main_gain()
        else:
            main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"preset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
