import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import spice  # noqa: E402

BANDS = 16
VCTRL_REFERENCE = 1.2
GAIN_STEP = 0.1
LOAD_FF = 150

# the ring starts from a kicked .ic and is within 0.05% of its final frequency after 2 ns
SETTLE_NS = 2.0
CYCLES = 5
MAX_STEP_PS = 4.0
LOWEST_GHZ = 1.4


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(4)]


def deck(header, netlist, band, vctrl, settle_ns=SETTLE_NS, cycles=CYCLES, title="ring with its loads"):
    """Ring, outbuf and the prescaler's input load, measured on the ph0 - ph4 crossings."""
    stop_ns = settle_ns + (cycles + 1.5) / LOWEST_GHZ
    bits = band_bits(band)
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, separate so each block's current can be read",
        "vring vdd 0 {vdd}",
        "vbuf vdd_buf 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vlog vdd_logic 0 {vdd_logic}",
        "",
        "* tail bias as the bias block makes it",
        "ibias vdd_load vbn 200u",
        "xqbias vbn vbn ebias 0 npn13G2 Nx=1",
        "xrbias ebias 0 0 rppd w=1u l=4u",
        "",
        "* controls through a real source impedance",
        f"vvctrl vctrl_src 0 {vctrl}",
        "rvctrl vctrl_src vctrl 1k",
        "cvctrl vctrl 0 4p",
        "ven en_src 0 {vdd_logic}",
        "ren en_src en 1k",
    ]
    for bit, value in enumerate(bits):
        level = "{vdd_logic}" if value else "0"
        lines.append(f"vband{bit} band{bit}_src 0 {level}")
        lines.append(f"rband{bit} band{bit}_src band{bit} 1k")
    lines += [
        "",
        "xring vdd vdd_logic 0 vbn vctrl band0 band1 band2 band3 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
        "xbuf vdd_buf vdd_logic 0 vbn en ph0 ph4 clkout_p clkout_n outbuf",
        f"cloadp clkout_p 0 {LOAD_FF}f",
        f"cloadn clkout_n 0 {LOAD_FF}f",
        "",
        "* phase multiplexer input followers, one a node, each driving one selector base",
    ]
    for k in range(8):
        lines += [
            f"xqmux{k} vdd_load ph{k} mux{k} 0 npn13G2 Nx=1",
            f"xqmuxt{k} mux{k} vbn emuxt{k} 0 npn13G2 Nx=1",
            f"xrmuxt{k} emuxt{k} 0 0 rppd w=1u l=8u",
            f"xqmuxb{k} vdd_load mux{k} emuxb{k % 4} 0 npn13G2 Nx=1",
            f"cwmux{k} mux{k} 0 3f",
        ]
    lines += [
        "",
        "* counter clock followers on ph2 and ph6, each driving six clock bases in three biased pairs",
    ]
    for side, node in (("p", "ph2"), ("n", "ph6")):
        lines += [
            f"xqcnt{side} vdd_load {node} cnt{side} 0 npn13G2 Nx=1",
            f"xqcntt{side} cnt{side} vbn ecntt{side} 0 npn13G2 Nx=1",
            f"xrcntt{side} ecntt{side} 0 0 rppd w=1u l=4u",
            f"cwcnt{side} cnt{side} 0 4f",
        ]
    for pair in range(3):
        lines += [
            f"xqclk{pair}p vdd_load cntp eclk{pair} 0 npn13G2 Nx=1",
            f"xqclk{pair}n vdd_load cntn eclk{pair} 0 npn13G2 Nx=1",
            f"xqclkt{pair} eclk{pair} vbn eclkt{pair} 0 npn13G2 Nx=1",
            f"xrclkt{pair} eclkt{pair} 0 0 rppd w=1u l=4u",
        ]
    lines += [
        "",
        "bdiff diff 0 v=v(ph0)-v(ph4)",
        "bout out 0 v=v(clkout_p)-v(clkout_n)",
        ".ic v(ph0)={vdd} v(ph4)={vdd-0.3}",
        ".options method=trap",
        f".tran 1p {stop_ns}n 0 {MAX_STEP_PS}p",
        "",
        f".meas tran t_first when v(diff)=0 rise=1 td={settle_ns}n",
        f".meas tran t_last when v(diff)=0 rise={cycles + 1} td={settle_ns}n",
        f".meas tran i_ring avg i(vring) from={settle_ns}n to={stop_ns}n",
        f".meas tran i_buf avg i(vbuf) from={settle_ns}n to={stop_ns}n",
        f".meas tran ph_max max v(diff) from={settle_ns}n to={stop_ns}n",
        f".meas tran ph_min min v(diff) from={settle_ns}n to={stop_ns}n",
        f".meas tran out_max max v(out) from={settle_ns}n to={stop_ns}n",
        f".meas tran out_min min v(out) from={settle_ns}n to={stop_ns}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(header, netlist, folder, band, vctrl, name=None, **options):
    """One transient; returns a dict of frequency (GHz), supply currents (mA) and swings (V)."""
    cycles = options.get("cycles", CYCLES)
    name = name or f"ring_b{band}_v{vctrl:.4f}".replace(".", "p")
    text, cpu = spice.run(deck(header, netlist, band, vctrl, **options), folder, name)
    first = spice.measured(text, "t_first")
    last = spice.measured(text, "t_last")
    if not last > first:
        raise spice.SimulationError(f"{name}: crossings out of order")
    return {
        "ghz": cycles / (last - first) / 1e9,
        "i_ring_ma": -1e3 * spice.measured(text, "i_ring"),
        "i_buf_ma": -1e3 * spice.measured(text, "i_buf"),
        "phase_vppd": spice.measured(text, "ph_max") - spice.measured(text, "ph_min"),
        "out_vppd": spice.measured(text, "out_max") - spice.measured(text, "out_min"),
        "cpu_s": cpu,
    }


def frequency(header, netlist, folder, band, vctrl, **options):
    """Ring frequency in GHz at one band code and control voltage."""
    return measure(header, netlist, folder, band, vctrl, **options)["ghz"]


def gain(header, netlist, folder, band, vctrl, **options):
    """Oscillator gain in GHz/V from two points GAIN_STEP apart around vctrl."""
    low = frequency(header, netlist, folder, band, vctrl - GAIN_STEP / 2, **options)
    high = frequency(header, netlist, folder, band, vctrl + GAIN_STEP / 2, **options)
    return (high - low) / GAIN_STEP


def find_band(header, netlist, folder, target_ghz, vctrl_low=0.7, vctrl_high=1.7, tolerance_ghz=3e-4,
              **options):
    """Band nearest the target at 1.2 V, then vctrl by regula falsi; the gain is negative."""
    at_reference = {}

    def reference(band):
        if band not in at_reference:
            at_reference[band] = frequency(header, netlist, folder, band, VCTRL_REFERENCE, **options)
        return at_reference[band]

    # frequency falls with the band code, so a binary search finds the bracketing pair
    low_band, high_band = 0, BANDS - 1
    while high_band - low_band > 1:
        middle = (low_band + high_band) // 2
        if reference(middle) > target_ghz:
            low_band = middle
        else:
            high_band = middle
    band = min((low_band, high_band), key=lambda b: abs(reference(b) - target_ghz))

    # the search stays inside the window because above about 1.75 V the pmos loads are off and the
    # falling gate capacitance turns the gain positive
    low, high = vctrl_low, vctrl_high
    f_low = frequency(header, netlist, folder, band, low, **options)
    f_high = frequency(header, netlist, folder, band, high, **options)
    if not f_high < target_ghz < f_low:
        raise spice.SimulationError(
            f"band {band} spans {f_high:.4f} to {f_low:.4f} GHz and misses {target_ghz} GHz")

    # regula falsi on the bracket (Illinois form), since the curve is smooth and nearly straight
    kept = 0
    for _ in range(12):
        middle = low + (f_low - target_ghz) * (high - low) / (f_low - f_high)
        f_middle = frequency(header, netlist, folder, band, middle, **options)
        if abs(f_middle - target_ghz) < tolerance_ghz:
            return band, middle
        if f_middle > target_ghz:
            low, f_low = middle, f_middle
            if kept == 1:
                f_high = target_ghz + (f_high - target_ghz) / 2
            kept = 1
        else:
            high, f_high = middle, f_middle
            if kept == -1:
                f_low = target_ghz + (f_low - target_ghz) / 2
            kept = -1
    raise spice.SimulationError(f"band {band}: vctrl for {target_ghz} GHz not found in 12 steps")
