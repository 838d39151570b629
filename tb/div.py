import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fdmp, measure  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import ring, spice  # noqa: E402

TARGET_GHZ = 2.97
SEQUENCE = [8, 1, 8, 8, 1, 1, 4, 8, 1, 4]

# the cycle that starts at hold release holds the prescaler's own start-up, so it runs at S = 4 and is
# not one of the counted cycles; restart is the wake run's subject
RESTART_S = 4
LOAD_FF = 150
HOLD_NS = 6.0
RAMP_NS = 0.5
MAX_STEP_PS = 4.0
TAIL_CYCLES = 1.3
S_EDGE_PS = 50


def prescaler_lines():
    phases = " ".join(f"ph{k}" for k in range(8))
    selects = " ".join(f"sel{k}" for k in range(8))
    return [
        f"xmux vdd vss vbn {phases} {selects} mux_p mux_n phase_mux",
        "xcnt vdd vss vbn ph2 ph6 sel0 sel0_n mcs_lo_p mcs_lo_n carry_p carry_n tc_p tc_n fdmp_counter",
        f"xacc vdd vdd_logic vss vbn hold fdmp_p fdmp_n mc_p mc_n {selects} sel0_n mcs_lo_p mcs_lo_n carry_p carry_n"
        " phase_acc",
        "xret vdd vss vbn mux_p mux_n tc_p tc_n fdmp_p fdmp_n retime",
    ]


def sequencer_lines(sequence, vdd_logic):
    """S for the cycle after each fdiv edge, from a one-hot ring of XSPICE flops clocked by fdiv."""
    count = len(sequence)
    lines = [
        "aadc [fdiv hold] [dfdiv dhold] sadc",
        ".model sadc adc_bridge(in_low=0.3 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)",
        ".model sdff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12"
        " fall_delay=1e-12)",
        f"astage0 dq{count - 1} dfdiv dhold NULL dq0 dqn0 sdff",
    ]
    lines += [f"astage{k} dq{k - 1} dfdiv NULL dhold dq{k} dqn{k} sdff" for k in range(1, count)]
    lines += [
        ".model sor d_or(rise_delay=1e-12 fall_delay=1e-12)",
        ".model sbuf d_buffer(rise_delay=1e-12 fall_delay=1e-12)",
        ".model szero d_pulldown",
        f".model sdac dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic / 2}"
        f" t_rise={S_EDGE_PS}e-12 t_fall={S_EDGE_PS}e-12)",
    ]
    for bit in range(4):
        stages = [f"dq{k}" for k, s in enumerate(sequence) if (s >> bit) & 1]
        if not stages:
            lines.append(f"azero{bit} ds{bit} szero")
        elif len(stages) == 1:
            lines.append(f"abit{bit} {stages[0]} ds{bit} sbuf")
        else:
            lines.append(f"abit{bit} [{' '.join(stages)}] ds{bit} sor")
    lines.append("adac [ds0 ds1 ds2 ds3] [s0_src s1_src s2_src s3_src] sdac")
    lines += [f"rs{bit} s{bit}_src s{bit} 1k" for bit in range(4)]
    return lines


def deck(header, netlist, band, vctrl, vdd_logic, stop_ns):
    bits = ring.band_bits(band)
    lines = [
        "ring, prescaler and counters at the target frequency",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies ramp up, so the run starts from rest without an operating point",
        f"vsup vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
        f"vlog vdd_logic 0 pwl(0 0 {RAMP_NS}n {{vdd_logic}})",
        "vss vss 0 0",
        "",
        "* tail bias as the bias block makes it",
        f"ibias vdd vbn pwl(0 0 {RAMP_NS}n 200u)",
        "xqbias vbn vbn ebias 0 npn13G2 Nx=1",
        "xrbias ebias 0 0 rppd w=1u l=4u",
        "",
        "* controls through a real source impedance",
        f"vvctrl vctrl_src 0 {vctrl:.5f}",
        "rvctrl vctrl_src vctrl 1k",
        "cvctrl vctrl 0 4p",
        f"ven en_src 0 pwl(0 0 {RAMP_NS}n {{vdd_logic}})",
        "ren en_src en 1k",
    ]
    for bit, value in enumerate(bits):
        level = f"pwl(0 0 {RAMP_NS}n {{vdd_logic}})" if value else "0"
        lines += [f"vband{bit} band{bit}_src 0 {level}", f"rband{bit} band{bit}_src band{bit} 1k"]
    lines += [
        f"vhold hold_src 0 pwl(0 0 {RAMP_NS}n {{vdd_logic}} {HOLD_NS}n {{vdd_logic}} {HOLD_NS + 0.05}n 0)",
        "rhold hold_src hold 1k",
        "",
        "* oscillator with its output buffer",
        "xring vdd vdd_logic vss vbn vctrl band0 band1 band2 band3 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
        "xbuf vdd vdd_logic vss vbn en ph0 ph4 clkout_p clkout_n outbuf",
        f"cloadp clkout_p 0 {LOAD_FF}f",
        f"cloadn clkout_n 0 {LOAD_FF}f",
        "",
        "* prescaler",
        *prescaler_lines(),
        "",
        "* counters and the mode control return",
        "xcml2cmos vdd vdd_logic vss vbn fdmp_p fdmp_n fdmp_cmos cml2cmos",
        "xtspc vdd_logic vss fdmp_cmos s0 s1 s2 s3 hold mc fdiv tspc_div",
        "xcmos2cml vdd vdd_logic vss vbn mc mc_p mc_n cmos2cml",
        "cfdiv fdiv 0 20f",
        "",
        "* swallow values in step with fdiv",
        *sequencer_lines([RESTART_S] + SEQUENCE, vdd_logic),
        "",
        "* the operating point of the whole deck does not converge, so it is skipped",
        f".ic v(vctrl)={vctrl:.5f}",
        ".options method=trap klu",
        f".tran 1p {stop_ns:.3f}n 0 {MAX_STEP_PS}p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata div.dat v(ph0) v(ph4) v(mux_p) v(mux_n) v(fdmp_p) v(fdmp_n) v(fdiv) v(tc_p) v(tc_n) v(fdmp_cmos) v(mc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(path, sequence):
    data = read_wrdata(path)
    t = data["time"]
    start = (HOLD_NS + 0.5) * 1e-9
    ring_edges = measure.differential_crossings(t, data["v(ph0)"], data["v(ph4)"], "rise")
    ring_edges = ring_edges[ring_edges > start]
    ring_period = float(measure.periods(ring_edges).mean())

    fdiv_edges = measure.crossings(t, data["v(fdiv)"], 0.5 * spice.supplies()[1], "rise")
    fdiv_edges = fdiv_edges[fdiv_edges > HOLD_NS * 1e-9]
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
    return ring_period, measured[:len(expected)], errors, list(fdmp_periods), narrowest


def main():
    header, netlist, folder = spice.bench_environment()
    spice.write_spiceinit(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    _, vdd_logic = spice.supplies()

    band, vctrl = ring.find_band(header, netlist, folder / "band", TARGET_GHZ)
    print(f"band = {band}")
    print(f"vctrl = {vctrl:.4f}")

    period_ns = 1.0 / TARGET_GHZ
    stop_ns = HOLD_NS + period_ns * (sum(float(fdmp.ratio(s)) for s in [RESTART_S] + SEQUENCE) + TAIL_CYCLES * 26)
    spice.run(deck(header, netlist, band, vctrl, vdd_logic, stop_ns), folder, f"div_{corner}")
    ring_period, measured, errors, fdmp_periods, narrowest = analyse(folder / "div.dat", SEQUENCE)

    print(f"ring_ghz = {1e-9 / ring_period:.4f}")
    for k, value in enumerate(measured):
        print(f"ratio_{k} = {value:.4f}")
    for k, value in enumerate(fdmp_periods):
        print(f"fdmp_period_{k} = {value:.4f}")
    print(f"narrowest_mux_pulse_ps = {narrowest * 1e12:.1f}")
    print(f"count_errors = {errors}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"div bench failed: {failure}")
        sys.exit(1)
