import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop as model  # noqa: E402
from model import pump_code  # noqa: E402
from tb import model as blocks  # noqa: E402
from tb import ring, settle, spice, ten_cycle  # noqa: E402

REF_HZ = 120e6
REF_PERIOD = 1 / REF_HZ
K_SPREAD_OFF = 11184811
BIAS_DECK = Path(__file__).resolve().parent / "bias_op.sp"

SETTLE_PHASE_ERROR_S = 1.5e-9

RING_RUN = "ring runs with their loads, schematic"
TEN_CYCLE_RUN = "ten-cycle run, all transistors, schematic"
SETTLE_RUN = ("settling run, behavioural ring and dividers, pfd cp loop_filter as transistors, bias at its "
              "operating point, schematic")
BLOCK_RUN = "block runs at the behavioural lock point, schematic"
MODEL_RUN = "model/loop.py from the block runs, the ring's gain at vpreset and the divider latency"


def ratio(k):
    return 24.5 + 0.375 * k / 2**24


def say(name, value, run):
    print(f"{name} = {value:.6g}  ({run})", flush=True)


def bias_point(header, netlist, folder):
    """vpreset and the tail bias vbn of the bias block at the corner, from an operating point."""
    text, cpu = spice.run_deck(BIAS_DECK, header, netlist, folder)
    return spice.measured(text, "vpreset_v"), spice.measured(text, "vbn_v"), cpu


def loop_model(header, netlist, folder, kvco, latency, code, vlock):
    """The phase-domain loop with the filter's element values and the pump currents at the code,
    each from its own block run at the corner."""
    values = blocks.loop_filter(header, netlist, folder / "filter", vlock)
    pumped = blocks.pump(header, netlist, folder / "pump", code, vlock, full=False)
    up, dn = pumped["icp_up_a"], pumped["icp_dn_a"]
    c_load = spice.deck_parameters(settle.DECK)["vctrl_load"]
    return model.Loop(icp=(up + dn) / 2, kvco=kvco, n=ratio(K_SPREAD_OFF), c_load=c_load, latency=latency,
                      icp_up=up, icp_dn=dn, **values)


def settling(header, netlist, folder, f0, vpreset, kvco, latency, code):
    """Settling run from the preset band and vpreset, 1.5 ns off in phase, with the ratio step
    after its lock window, and the model from the same start; f0 and kvco in Hz and Hz/V."""
    cpu = {}
    before = spice.children_cpu()
    vlock = settle.lock_vctrl(K_SPREAD_OFF, f0, vpreset, kvco)
    iptat, vpreset_loaded, _ = settle.bias_point(header, netlist, folder / "bias", code, vpreset)
    loop = loop_model(header, netlist, folder, kvco, latency, code, vlock)
    cpu["settling_blocks"] = spice.children_cpu() - before

    outcome = settle.settle(header, netlist, folder, f0, vpreset, kvco, latency, K_SPREAD_OFF, vpreset,
                            SETTLE_PHASE_ERROR_S, iptat, vpreset_loaded, code=code, k_after=settle.K_STEP,
                            step_time=settle.STEP_TIME)
    cpu["settling"] = outcome["cpu_seconds"]
    outcome.update(settle.step_figures(folder, loop, f0, vpreset, vpreset, SETTLE_PHASE_ERROR_S, K_SPREAD_OFF,
                                       settle.K_STEP, settle.STEP_TIME, settle.STOP))
    outcome.update({"iptat": iptat, "loop": loop, "cpu": cpu})
    return outcome


def report_settling(outcome):
    loop = outcome["loop"]
    say("iptat_ua", outcome["iptat"] * 1e6, "bias operating point with the pump as its load, schematic")
    say("icp_up_ua", loop.icp_up * 1e6, BLOCK_RUN)
    say("icp_dn_ua", loop.icp_dn * 1e6, BLOCK_RUN)
    values = {"r1_kohm": loop.r1 / 1e3, "c1_pf": loop.c1 * 1e12, "c2_pf": loop.c2 * 1e12,
              "r3_kohm": loop.r3 / 1e3, "c3_pf": loop.c3 * 1e12}
    for name, value in values.items():
        say(name, value, BLOCK_RUN + ", filter ac response")
    say("model_bw_mhz", model.crossover_hz(loop) / 1e6, MODEL_RUN)
    say("model_pm_deg", model.phase_margin_deg(loop), MODEL_RUN)

    run = SETTLE_RUN + f", lock window {1e6 * (settle.STEP_TIME - settle.LOCK_WINDOW):.1f} to " \
                       f"{1e6 * settle.STEP_TIME:.1f} us"
    say("lock_ppm", outcome["lock_ppm"], run + ", magnitude of phase_slope_ppm")
    say("phase_slope_ppm", outcome["phase_slope_ppm"], run + ", positive when fdiv falls behind")
    say("phase_error_ps", outcome["final_phase_error"] * 1e12, run + ", mean over the lock window")
    say("settled", int(outcome["settled"]), run)
    if outcome["settling_time"] is not None:
        say("settling_us", outcome["settling_time"] * 1e6, run)

    step = f"ratio {ratio(K_SPREAD_OFF):g} to {ratio(settle.K_STEP):g} at {1e6 * settle.STEP_TIME:.1f} us"
    say("phase_step_err_pct", outcome["phase_step_err_pct"],
        SETTLE_RUN + " against " + MODEL_RUN + ", largest difference up to the ratio step, share of the "
        f"{SETTLE_PHASE_ERROR_S * 1e9:g} ns preset phase error")
    say("freq_step_err_pct", outcome["freq_step_err_pct"],
        SETTLE_RUN + " against " + MODEL_RUN + f", {step}, largest difference of the changes from the lock "
        "window's mean, share of the peak of the model's response without the modulator")
    say("freq_step_peak_ps", outcome["freq_step_peak"] * 1e12, MODEL_RUN + f", {step}, without the modulator")


def main():
    header, netlist, folder = spice.bench_environment()
    vdd, vdd_logic = spice.supplies()
    target_ghz = REF_HZ * ratio(K_SPREAD_OFF) / 1e9
    cpu = {}

    # bias at the corner
    vpreset, vbn, cpu["bias"] = bias_point(header, netlist, folder / "bias")
    say("vpreset_v", vpreset, "bias operating point, schematic")
    say("vbn_v", vbn, "bias operating point, schematic")

    # band, lock point and gain
    ring_folder = folder / "ring"
    before = spice.children_cpu()
    band, vctrl_lock = ring.find_band(header, netlist, ring_folder, target_ghz, vbn=vbn)
    f0 = ring.frequency(header, netlist, ring_folder, band, vpreset, vbn=vbn)
    kvco = ring.gain(header, netlist, ring_folder, band, vpreset, vbn=vbn)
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

    # settling run with the ratio step, and the model from the same start
    outcome = settling(header, netlist, folder / "settle", f0 * 1e9, vpreset, kvco * 1e9, latency, code)
    cpu.update(outcome["cpu"])
    report_settling(outcome)

    for name, seconds in cpu.items():
        print(f"cpu_{name.replace(' ', '_').replace('-', '_')}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, subprocess.SubprocessError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
