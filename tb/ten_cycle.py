import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import cosim, ring, spice  # noqa: E402
from tb.loop import K_SPREAD_OFF, REF_HZ, REF_PERIOD, ratio, say  # noqa: E402

S_RESET = 4
CYCLES = 10

# the dividers leave hold after the ring has started
RELEASE_S = 3e-9
PHASE_ERROR_S = 400e-12

# filter capacitors on the nodes the net charge is read from
FILTER_CHARGE = [("v(xip.xfilter.nz)", 73e-12), ("v(xip.vcp)", 3.9e-12), ("v(vctrl)", 1e-12)]


# the whole chip has no DC solution that ngspice finds (the filter floats with the pump idle, and the
# TSPC nodes and CML latches sit metastable with the prescaler attached), so the ten-cycle run starts
# from transient initial conditions built from three operating points that do converge. The counters'
# point is taken with fdmp_cmos low, because with it high the TSPC point does not converge either
GROUPS = {
    "counters": (["xtspc", "xcmos2cml"], ["vvbn vbn vss {vbn}", "vfdmp fdmp_cmos vss 0"]),
    "prescaler": (["xring", "xoutbuf", "xmux", "xcounter", "xacc", "xretime", "xcml2cmos"],
                  ["vvbn vbn vss {vbn}", "vvctrl vctrl vss {vctrl}", "vmcp mc_p vss {mc_p}",
                   "vmcn mc_n vss {mc_n}"]),
    "loop": (["xbias", "xpfd", "xcp", "xfilter", "xwindow"], ["vfdiv fdiv vss 0", "ivbn vbn vss {vbn_load}"]),
}
OWNED = {
    "loop": ["vbn", "iptat", "vpreset", "vth_lo", "vth_hi", "vcp", "up", "dn", "drift_lo", "drift_hi"],
    "prescaler": [f"ph{k}" for k in range(8)] + [f"sel{k}" for k in range(8)]
    + ["sel0_n", "mux_p", "mux_n", "tc_p", "tc_n", "carry_p", "carry_n", "mcs_p", "mcs_n", "fdmp_p",
       "fdmp_n", "fdmp_cmos", "clkout_p", "clkout_n"],
    "counters": ["mc", "mc_p", "mc_n", "fdiv"],
}
VBN_GUESS = 1.03


def group_subckt(keep, extra):
    """The top level with only the kept instances, the rest of its nets held by sources."""
    lines = (spice.ROOT / "cells" / "gimbalclock.spice").read_text().splitlines()
    out, dropping = [], False
    for line in lines:
        if line.startswith("+") and dropping:
            continue
        dropping = line.startswith("x") and line.split()[0] not in keep
        if not dropping:
            out.append(line)
    end = out.index(".ends gimbalclock")
    return "\n".join(out[:end] + extra + out[end:]) + "\n"


def operating_point(header, netlist, folder, name, subckt, lock, vdd_logic, ic_lines):
    band = [(lock["band"] >> bit) & 1 for bit in range(4)]
    levels = {"en": 1, "en_osc": 1, "en_cp": 1, "preset": 0, "code0": 1, "code1": 0, "hold_div": 1,
              "hold_pfd": 1, "refclk": 0, "s0": 0, "s1": 0, "s2": 1, "s3": 0}
    levels.update({f"band{bit}": band[bit] for bit in range(4)})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(subckt)
    deck = [f"{name} operating point", f".include {header}", f".include {netlist}",
            f".include {folder / (name + '.spice')}", "vsup vdd 0 {vdd}", "vlog vdd_logic 0 {vdd_logic}"]
    deck += [f"v{net} {net} 0 {level * vdd_logic:g}" for net, level in levels.items()]
    deck += ["xip vdd vdd_logic 0 refclk en en_osc en_cp hold_div hold_pfd preset band0 band1 band2 band3",
             "+ code0 code1 s0 s1 s2 s3 fdiv vctrl drift_lo drift_hi clkout_p clkout_n gimbalclock",
             *ic_lines, ".control", "op", "print all", ".endc", ".end"]
    text, cpu = spice.run("\n".join(deck) + "\n", folder, name)
    values = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2 or "(" in parts[0] or ("#" in parts[0] and not parts[0].endswith("#branch")):
            continue
        try:
            values[parts[0].strip()] = float(parts[1])
        except ValueError:
            continue
    if not values:
        raise spice.SimulationError(f"{name}: the operating point printed no node")
    return values, cpu


def initial_state(header, netlist, folder, lock, vdd, vdd_logic):
    """.ic lines for every node of the chip, from the three group operating points.

    The counters go first so the prescaler sees their MC levels, and the bias goes last with the
    base current that the other groups drew from vbn, so the state is consistent at the seams.
    """
    state, cpu = {}, 0.0
    settings = {"vbn": VBN_GUESS, "vctrl": lock["vctrl"], "vbn_load": 0.0}
    hold_filter = [f".ic v(vctrl)={lock['vctrl']:.6f} v(xip.vcp)={lock['vctrl']:.6f} "
                   f"v(xip.xfilter.nz)={lock['vctrl']:.6f}"]
    for name, (keep, extra) in GROUPS.items():
        lines = [line.format(**settings) for line in extra]
        values, seconds = operating_point(header, netlist, folder, name, group_subckt(keep, lines), lock,
                                          vdd_logic, hold_filter if name == "loop" else [])
        cpu += seconds
        for node, value in values.items():
            owned = node.split(".")[1] in keep if node.startswith("xip.x") else False
            net = node[4:] if node.startswith("xip.") else node
            if owned or net in OWNED[name]:
                state[node] = value
        if "v.xip.vvbn#branch" in values:
            settings["vbn_load"] += abs(values["v.xip.vvbn#branch"])
        settings.update(mc_p=values.get("xip.mc_p", vdd), mc_n=values.get("xip.mc_n", vdd))

    # the ring starts from a kick, and the filter from the lock voltage
    state["xip.ph0"], state["xip.ph4"] = vdd, vdd - 0.3
    for node in ("vctrl", "xip.vcp", "xip.xfilter.nz"):
        state[node] = lock["vctrl"]
    return [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())], cpu


def ten_cycle_deck(header, netlist, image, lock, initial, vdd_logic, t_stop, t_ref_first=None):
    """Every analog block as transistors with mash111 in d_cosim, started in lock.

    The dividers and the modulator leave hold at RELEASE_S; the pfd stays held until half a
    reference period before t_ref_first. With t_ref_first None the pfd is never released,
    which the first pass uses to find the divider's first edge.
    """
    band = [(lock["band"] >> bit) & 1 for bit in range(4)]
    logic = {"en": 1, "en_osc": 1, "en_cp": 1, "preset": 0, "code0": 1, "code1": 0}
    logic.update({f"band{bit}": band[bit] for bit in range(4)})
    if t_ref_first is None:
        t_ref0, t_pfd = t_stop + REF_PERIOD, t_stop + 1e-9
    else:
        t_ref0 = t_ref_first - REF_PERIOD * np.ceil((t_ref_first - RELEASE_S) / REF_PERIOD)
        t_pfd = t_ref_first - REF_PERIOD / 2
    edge = 50e-12
    lines = [
        "gimbalclock ten-cycle loop run",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'cells' / 'gimbalclock.spice'}",
        "",
        "* supplies of the ip",
        "vsup vdd 0 {vdd}",
        "vlog vdd_logic 0 {vdd_logic}",
        "",
        "* bench drivers through a source impedance",
    ]
    for name, level in logic.items():
        lines.append(f"v{name} {name}_src 0 {level * vdd_logic:g}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [
        f"vref refsrc 0 pulse(0 {vdd_logic:g} {t_ref0 - edge / 2:.9e} {edge:g} {edge:g} "
        f"{REF_PERIOD / 2 - edge:.9e} {REF_PERIOD:.9e})",
        "rref refsrc refclk 200",
        f"vholddiv hold_div_src 0 pwl(0 {vdd_logic:g} {RELEASE_S:.9e} {vdd_logic:g} {RELEASE_S + edge:.9e} 0)",
        "rholddiv hold_div_src hold_div 1k",
        f"vholdpfd hold_pfd_src 0 pwl(0 {vdd_logic:g} {t_pfd:.9e} {vdd_logic:g} {t_pfd + edge:.9e} 0)",
        "rholdpfd hold_pfd_src hold_pfd 1k",
        "",
        "* output load",
        "cloadp clkout_p 0 150f",
        "cloadn clkout_n 0 150f",
        "",
        "xip vdd vdd_logic 0 refclk en en_osc en_cp hold_div hold_pfd preset band0 band1 band2 band3",
        "+ code0 code1 s0 s1 s2 s3 fdiv vctrl drift_lo drift_hi clkout_p clkout_n gimbalclock",
        "",
        "* modulator",
        *cosim.analog_lines(image, vdd_logic=vdd_logic),
        "",
        *initial,
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {t_stop:.9e} 0 5p uic",
        "wrdata ten_cycle.txt v(refclk) v(fdiv) v(xip.ph0) v(xip.ph4) v(xip.mux_p) v(xip.mux_n) "
        "v(xip.fdmp_p) v(xip.fdmp_n) v(xip.up) v(xip.dn) v(s0) v(s1) v(s2) v(s3) i(vsup) i(vlog) "
        + " ".join(node for node, _ in FILTER_CHARGE),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse_ten_cycle(wave, vdd, vdd_logic, t_ref_first):
    t = wave["time"]
    fdiv = measure.crossings(t, wave["v(fdiv)"], vdd_logic / 2, "rise")
    fdiv = fdiv[fdiv > RELEASE_S]
    ring_edges = measure.differential_crossings(t, wave["v(xip.ph0)"], wave["v(xip.ph4)"], "rise")

    # pair each reference edge with the fdiv edge the pfd sees next to it
    refs = t_ref_first + REF_PERIOD * np.arange(CYCLES + 1)
    paired = fdiv[fdiv > t_ref_first - REF_PERIOD / 2]
    error = float(paired[0] - refs[0]) if paired.size else float("nan")

    # S of each cycle is the one the modulator presented just before the cycle's first edge
    s_bits = [wave[f"v(s{bit})"] for bit in range(4)]
    expected, measured = [], []
    for k in range(CYCLES):
        if k + 1 >= paired.size:
            expected.append(np.nan)
            continue
        start, stop = paired[k], paired[k + 1]
        sample = np.searchsorted(t, start - 0.2e-9)
        s_value = sum(int(s_bits[bit][sample] > vdd_logic / 2) << bit for bit in range(4))
        expected.append(23 + 0.375 * s_value)
        inside = ring_edges[(ring_edges >= start - 1e-9) & (ring_edges <= stop + 1e-9)]
        if inside.size < 3:
            continue
        measured.append((stop - start) / float(np.mean(np.diff(inside))))
    expected = np.array(expected)
    known = expected[np.isfinite(expected)]
    errors = measure.count_errors(np.array(measured), known) + int(np.count_nonzero(~np.isfinite(expected)))

    # net charge into the filter over the run, against the preset error
    charge = sum(capacitance * (wave[node][-1] - wave[node][0]) for node, capacitance in FILTER_CHARGE)
    sign = measure.correction_sign(charge, error, gain_sign=-1) if np.isfinite(error) else 0

    window = t >= RELEASE_S
    power = measure.average_power_mw(
        t[window], [(vdd, -wave["i(vsup)"][window]), (vdd_logic, -wave["i(vlog)"][window])])
    return {"errors": errors, "sign": sign, "power": power, "measured": measured,
            "expected": list(known), "charge": charge, "error": error}


def ten_cycle_run(header, netlist, folder, lock, vdd, vdd_logic, cpu):
    """Every analog block as transistors with mash111 in d_cosim, started in lock."""
    image = cosim.build_vvp(folder / "mash111_cosim.vvp", K_SPREAD_OFF, K_SPREAD_OFF, s_reset=S_RESET)
    initial, cpu["operating points"] = initial_state(header, netlist, folder / "state", lock, vdd, vdd_logic)

    # first pass with the pfd held, to place the reference against the divider's first edge
    first_stop = RELEASE_S + 4e-9
    _, cpu["first edge"] = spice.run(
        ten_cycle_deck(header, netlist, image, lock, initial, vdd_logic, first_stop), folder / "first", "first")
    wave = read_wrdata(folder / "first" / "ten_cycle.txt")
    fdiv = measure.crossings(wave["time"], wave["v(fdiv)"], vdd_logic / 2, "rise")
    fdiv = fdiv[fdiv > RELEASE_S]
    if fdiv.size == 0:
        raise spice.SimulationError("no fdiv edge after the dividers left hold")

    ring_period = 1 / (REF_HZ * ratio(K_SPREAD_OFF))
    t_ref_first = fdiv[0] + (23 + 0.375 * S_RESET) * ring_period - PHASE_ERROR_S
    t_stop = t_ref_first + CYCLES * REF_PERIOD + 1.5e-9
    _, cpu["ten-cycle"] = spice.run(
        ten_cycle_deck(header, netlist, image, lock, initial, vdd_logic, t_stop, t_ref_first),
        folder / "ten_cycle", "ten_cycle")
    return analyse_ten_cycle(read_wrdata(folder / "ten_cycle" / "ten_cycle.txt"), vdd, vdd_logic, t_ref_first)


def main():
    header, netlist, folder = spice.bench_environment()
    vdd, vdd_logic = spice.supplies()
    target_ghz = REF_HZ * ratio(K_SPREAD_OFF) / 1e9
    cpu = {}
    band, vctrl_lock = ring.find_band(header, netlist, folder / "ring", target_ghz)
    outcome = ten_cycle_run(header, netlist, folder, {"band": band, "vctrl": vctrl_lock}, vdd, vdd_logic, cpu)
    run = "ten-cycle run, all transistors"
    say("preset_error_ps", outcome["error"] * 1e12, run)
    for k, value in enumerate(outcome["measured"]):
        say(f"cycle_ratio_{k}", value, run)
    say("count_errors", outcome["errors"], run)
    say("net_charge_pc", outcome["charge"] * 1e12, run)
    say("correction_sign", outcome["sign"], run)
    say("power_mw", outcome["power"], run)
    for name, seconds in cpu.items():
        print(f"cpu_{name.replace(' ', '_').replace('-', '_')}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"ten-cycle run failed: {failure}", file=sys.stderr)
        sys.exit(1)
