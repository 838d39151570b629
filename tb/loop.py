import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from tb import div, ring, settle, spice  # noqa: E402

REF_HZ = 120e6
REF_PERIOD = 1 / REF_HZ
K_SPREAD_OFF = 11184811

# settling run
SETTLE_PHASE_ERROR_S = 1.5e-9
SETTLE_STOP_S = 5e-6

# pump code: Icp = 100 + 50 code uA, chosen as the sequencer will, to hold Icp |Kvco| at the design point
ICP_KVCO = 150e-6 * 0.45e9


def ratio(k):
    return 24.5 + 0.375 * k / 2**24


def say(name, value, run):
    print(f"{name} = {value:.6g}  ({run})", flush=True)


def preset_voltage(header, netlist, folder):
    """vpreset of the bias block at the corner, from an operating point."""
    text, cpu = spice.run("\n".join([
        "bias operating point",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "vlog vdd_logic 0 {vdd_logic}",
        "ven en 0 {vdd_logic}",
        "iload vdd iptat 25u",
        "xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias",
        ".control",
        "op",
        "print v(vpreset)",
        ".endc",
        ".end",
    ]) + "\n", folder, "vpreset")
    for line in text.splitlines():
        if line.strip().startswith("v(vpreset)"):
            return float(line.split("=")[1]), cpu
    raise spice.SimulationError("vpreset was not printed")


def divider_latency(header, netlist, folder, band, vctrl, vdd_logic):
    """Ring, prescaler and counters as transistors: multiplexer edge to fdiv edge, and the CPU time."""
    stop_ns = div.HOLD_NS + 2.2 * 26 / div.TARGET_GHZ
    _, cpu = spice.run(div.deck(header, netlist, band, vctrl, vdd_logic, stop_ns), folder, "latency")
    wave = read_wrdata(folder / "div.dat")
    t = wave["time"]
    fdiv = measure.crossings(t, wave["v(fdiv)"], vdd_logic / 2, "rise")
    fdiv = fdiv[fdiv > div.HOLD_NS * 1e-9]
    if fdiv.size < 2:
        raise spice.SimulationError(f"{fdiv.size} fdiv edges after the dividers left hold, 2 needed")
    mux = measure.differential_crossings(t, wave["v(mux_p)"], wave["v(mux_n)"], "rise")
    fdmp = measure.differential_crossings(t, wave["v(fdmp_p)"], wave["v(fdmp_n)"], "rise")

    # the second edge, because the first one holds the prescaler's start-up
    return latency(fdiv[1], mux, fdmp), cpu


def latency(edge, mux, fdmp):
    """Time from the multiplexer edge that retimes the terminal count to the fdiv edge at edge."""
    cause = fdmp[fdmp < edge]
    if cause.size == 0:
        raise spice.SimulationError("no FDMP edge before the first fdiv edge")
    clock = mux[mux < cause[-1]]
    if clock.size == 0:
        raise spice.SimulationError("no multiplexer edge before the FDMP edge")
    return float(edge - clock[-1])


def main():
    header, netlist, folder = spice.bench_environment()
    vdd, vdd_logic = spice.supplies()
    target_ghz = REF_HZ * ratio(K_SPREAD_OFF) / 1e9
    cpu = {}

    # ring and bias at the corner
    vpreset, cpu["vpreset"] = preset_voltage(header, netlist, folder / "bias")
    say("vpreset_v", vpreset, "bias operating point, schematic")
    ring_folder = folder / "ring"
    before = spice.children_cpu()
    band, vctrl_lock = ring.find_band(header, netlist, ring_folder, target_ghz)
    f0 = ring.frequency(header, netlist, ring_folder, band, vpreset)
    kvco = ring.gain(header, netlist, ring_folder, band, vpreset)
    cpu["ring"] = spice.children_cpu() - before
    run = "ring runs with their loads, schematic"
    say("band", band, run)
    say("vctrl_lock_v", vctrl_lock, run)
    say("f_preset_ghz", f0, run + ", preset band and vpreset")
    say("kvco_ghz_per_v", kvco, run + ", preset band and vpreset")

    code = min(range(4), key=lambda c: abs((100e-6 + 50e-6 * c) * abs(kvco) * 1e9 - ICP_KVCO))
    say("pump_code", code, "chosen from the measured gain")

    # divider latency from the transistor chain
    td, cpu["latency"] = divider_latency(header, netlist, folder / "latency", band, vctrl_lock, vdd_logic)
    say("divider_latency_ps", td * 1e12, "ring, prescaler and counters as transistors, schematic")

    # settling run: behavioural ring and dividers, pfd, pump, filter and bias as transistors
    settle_folder = folder / "settle"
    result = settle.settle(header, [netlist], settle_folder, f0 * 1e9, vpreset, kvco * 1e9, td,
                           K_SPREAD_OFF, vpreset, SETTLE_PHASE_ERROR_S, SETTLE_STOP_S, code=code)
    (settle_folder / "target_hz.txt").write_text(f"{target_ghz * 1e9:.6f}\n")
    cpu["settling"] = result["cpu_seconds"]
    run = "settling run, behavioural ring and dividers, pfd cp loop_filter bias as transistors"
    say("lock_ppm", abs(result["lock_ppm"]), run + ", magnitude")
    say("lock_ppm_signed", result["lock_ppm"], run)
    say("settled", int(result["settled"]), run)
    if result["settling_time"] is not None:
        say("settling_us", result["settling_time"] * 1e6, run)

    for name, seconds in cpu.items():
        print(f"cpu_{name.replace(' ', '_').replace('-', '_')}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
