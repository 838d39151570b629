import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pump_code  # noqa: E402
from tb import ring, settle, spice, ten_cycle  # noqa: E402

REF_HZ = 120e6
REF_PERIOD = 1 / REF_HZ
K_SPREAD_OFF = 11184811
BIAS_DECK = Path(__file__).resolve().parent / "bias_op.sp"

# settling run, whose pull-in tail from vpreset still moved the slope over the microsecond ending
# at 3 us by several ppm at slow
SETTLE_PHASE_ERROR_S = 1.5e-9
SETTLE_STOP_S = 3.5e-6

RING_RUN = "ring runs with their loads, schematic"
TEN_CYCLE_RUN = "ten-cycle run, all transistors, schematic"
SETTLE_RUN = "settling run, behavioural ring and dividers, pfd cp loop_filter bias as transistors, schematic"


def ratio(k):
    return 24.5 + 0.375 * k / 2**24


def say(name, value, run):
    print(f"{name} = {value:.6g}  ({run})", flush=True)


def preset_voltage(header, netlist, folder):
    """vpreset of the bias block at the corner, from an operating point."""
    text, cpu = spice.run_deck(BIAS_DECK, header, netlist, folder)
    return spice.measured(text, "vpreset_v"), cpu


def main():
    header, netlist, folder = spice.bench_environment()
    vdd, vdd_logic = spice.supplies()
    target_ghz = REF_HZ * ratio(K_SPREAD_OFF) / 1e9
    cpu = {}

    # bias at the corner
    vpreset, cpu["bias"] = preset_voltage(header, netlist, folder / "bias")
    say("vpreset_v", vpreset, "bias operating point, schematic")

    # band, lock point and gain
    ring_folder = folder / "ring"
    before = spice.children_cpu()
    band, vctrl_lock = ring.find_band(header, netlist, ring_folder, target_ghz)
    f0 = ring.frequency(header, netlist, ring_folder, band, vpreset)
    kvco = ring.gain(header, netlist, ring_folder, band, vpreset)
    cpu["ring"] = spice.children_cpu() - before
    say("band", band, RING_RUN)
    say("vctrl_lock_v", vctrl_lock, RING_RUN)
    say("f_preset_ghz", f0, RING_RUN + ", preset band and vpreset")
    say("kvco_ghz_per_v", kvco, RING_RUN + ", preset band and vpreset")

    code = pump_code.pick(kvco * 1e9)
    say("pump_code", code, "chosen as the sequencer will, from the gain at the preset band and vpreset")

    # ten transistor cycles started in lock
    result = ten_cycle.run(header, netlist, folder / "ten_cycle", band, vctrl_lock, vdd, vdd_logic, code)
    for name, seconds in result["cpu_s"].items():
        cpu[name] = seconds
    latency = result["latency_s"]
    say("count_errors", result["count_errors"], TEN_CYCLE_RUN)
    say("correction_sign", result["correction_sign"], TEN_CYCLE_RUN)
    say("power_mw", result["power_mw"], TEN_CYCLE_RUN)
    say("divider_latency_ps", latency * 1e12, TEN_CYCLE_RUN)
    say("divider_latency_spread_ps", result["latency_spread_s"] * 1e12, TEN_CYCLE_RUN)
    say("ten_cycle_step_ps", result["step_s"] * 1e12, TEN_CYCLE_RUN)

    # settling run from the preset band and vpreset, 1.5 ns off in phase
    outcome = settle.settle(header, netlist, folder / "settle", f0 * 1e9, vpreset, kvco * 1e9, latency,
                            K_SPREAD_OFF, vpreset, SETTLE_PHASE_ERROR_S, stop=SETTLE_STOP_S, code=code)
    cpu["settling"] = outcome["cpu_seconds"]
    say("lock_ppm", outcome["lock_ppm"], SETTLE_RUN + ", magnitude of phase_slope_ppm")
    say("phase_slope_ppm", outcome["phase_slope_ppm"], SETTLE_RUN + ", positive when fdiv falls behind")
    say("phase_error_ps", outcome["final_phase_error"] * 1e12, SETTLE_RUN + ", mean over the last microsecond")
    say("settled", int(outcome["settled"]), SETTLE_RUN)
    if outcome["settling_time"] is not None:
        say("settling_us", outcome["settling_time"] * 1e6, SETTLE_RUN)

    for name, seconds in cpu.items():
        print(f"cpu_{name.replace(' ', '_').replace('-', '_')}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
