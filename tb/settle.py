import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.waveform import read_wrdata  # noqa: E402
from tb.cosim import build_vvp, digital_lines  # noqa: E402

REF_FREQUENCY = 120e6
REF_PERIOD = 1 / REF_FREQUENCY
REF_EDGE = 50e-12
FDIV_EDGE = 30e-12
SOURCE_RESISTANCE = 500
FIRST_REF_EDGE = 6e-9
HOLD_RELEASE = FIRST_REF_EDGE - REF_PERIOD / 2
S_FIRST = 4
LOCK_WINDOW = 1e-6
LOCK_PPM = 10
SETTLE_BAND = 20e-12
SETTLE_AVERAGE = 8

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

FAILURE = re.compile(r"^\s*error|fatal|aborted|timestep too small|singular matrix|"
                     r"no such file|could not find|unknown subckt|cannot open", re.IGNORECASE)


def mean_ratio(k):
    return 24.5 + 0.375 * k / 2**24


def target_frequency(k):
    return REF_FREQUENCY * mean_ratio(k)


def ring_frequency(vctrl, f0, v0, kvco):
    return f0 + kvco * (vctrl - v0)


def lock_vctrl(k, f0, v0, kvco):
    return v0 + (target_frequency(k) - f0) / kvco


def _initial_phase(f0, v0, kvco, td, vctrl_start, phase_error):
    # the oscillator's rising edge falls at half a cycle; place the first one so that
    # fdiv reaches the pfd phase_error after the first refclk edge
    first_edge = FIRST_REF_EDGE + phase_error - td - FDIV_EDGE / 2
    if first_edge < HOLD_RELEASE + 0.2e-9:
        raise ValueError("the first fdiv edge would come before the pfd leaves hold")
    rate = ring_frequency(vctrl_start, f0, v0, kvco) / (23 + 0.375 * S_FIRST)
    phase = 0.5 - first_edge * rate
    if not -0.5 <= phase < 1.0:
        raise ValueError(f"phase error {phase_error:g} s cannot be placed in the first cycle")
    return 360 * phase


def write_deck(run_dir, header, cells, image, f0, v0, kvco, td, vctrl_start, phase_error,
               stop, target, step_time=None, sample_step=1e-9, max_step=1e-9, vctrl_load=200e-15, code=1,
               options=""):
    run_dir = Path(run_dir)
    if isinstance(cells, (str, Path)):
        cells = [cells]
    if not 0 < td < REF_PERIOD / 2:
        raise ValueError("td must lie between 0 and half a reference period")
    if kvco >= 0:
        raise ValueError("the ring's gain is negative")
    if code not in (0, 1, 2, 3):
        raise ValueError(f"pump code {code} is not 0..3")
    if stop < FIRST_REF_EDGE + 2 * LOCK_WINDOW:
        raise ValueError("stop time too short for the lock window")
    init_phase = _initial_phase(f0, v0, kvco, td, vctrl_start, phase_error)
    bits = [(S_FIRST >> bit) & 1 for bit in range(4)]
    modulator = "\n".join(digital_lines(image, "mash", "fdiv_logic", step_time=step_time))
    includes = "\n".join(f".include {Path(path).resolve()}" for path in cells)

    deck = f"""gimbalclock loop settling, behavioural ring and dividers
.include {Path(header).resolve()}
{includes}

* supplies and static controls
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvlogic vdd_logic vss {{vdd_logic}}
ven en_source vss {{vdd_logic}}
ren en_source en 1k
vcode0 code0_source vss {{vdd_logic * {code & 1}}}
rcode0 code0_source code0 1k
vcode1 code1_source vss {{vdd_logic * {code >> 1}}}
rcode1 code1_source code1 1k
vpreset preset_source vss 0
rpreset preset_source preset 1k

* reference and hold
vref refclk_source vss pulse(0 {{vdd_logic}} {FIRST_REF_EDGE - REF_EDGE / 2:.6e} {REF_EDGE:g} {REF_EDGE:g} {REF_PERIOD / 2 - REF_EDGE:.12e} {REF_PERIOD:.12e})
rref refclk_source refclk {SOURCE_RESISTANCE}
vhold hold_source vss pwl(0 {{vdd_logic}} {HOLD_RELEASE - REF_EDGE / 2:.6e} {{vdd_logic}} {HOLD_RELEASE + REF_EDGE / 2:.6e} 0)
rhold hold_source hold {SOURCE_RESISTANCE}

* loop blocks
xbias vdd vdd_logic vss en vbn iptat vpreset vth_lo vth_hi bias
xpfd vdd_logic vss refclk fdiv hold up dn pfd
xcp vdd vdd_logic vss iptat up dn en code0 code1 vcp cp
xfilter vdd vdd_logic vss vcp vctrl preset vpreset loop_filter

* ring control input estimate
cring vctrl vss {vctrl_load:g}

* ring and dividers: the oscillator runs at the ring frequency over the ratio in use
bfring fring 0 v = {f0 / 1e9:.9g} + {kvco / 1e9:.9g} * (v(vctrl) - {v0:.9g})
bppm ppm 0 v = (v(fring) - {target / 1e9:.12g}) * {1e15 / target:.12g}
bratio ratio 0 v = 23 + 0.375 * (8 * v(load3) + 4 * v(load2) + 2 * v(load1) + v(load0))
brate rate 0 v = max(v(fring), 0.01) / max(v(ratio), 23)
adivider rate cycle divider
.model divider d_osc cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5
+ init_phase={init_phase:.9g} rise_delay=1e-12 fall_delay=1e-12

* s is loaded when a division cycle starts, so s made at fdiv edge k is used from edge k+1
aload3 s3 cycle null null q3 nq3 load_{bits[3]}
aload2 s2 cycle null null q2 nq2 load_{bits[2]}
aload1 s1 cycle null null q1 nq1 load_{bits[1]}
aload0 s0 cycle null null q0 nq0 load_{bits[0]}
.model load_0 d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
.model load_1 d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1
aratio [q3 q2 q1 q0] [load3 load2 load1 load0] ratio_dac
.model ratio_dac dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12

* divider latency and the fdiv edge
alatency cycle fdiv_logic latency
.model latency d_buffer rise_delay={td:.6e} fall_delay={td:.6e}
afdiv [fdiv_logic] [fdiv_source] fdiv_dac
.model fdiv_dac dac_bridge out_low=0 out_high={{vdd_logic}} t_rise={FDIV_EDGE:g} t_fall={FDIV_EDGE:g}
rfdiv fdiv_source fdiv {SOURCE_RESISTANCE}

* modulator in icarus
{modulator}

.ic v(vctrl)={vctrl_start:.6g} v(vcp)={vctrl_start:.6g}
.options method=trap {options}

.control
set wr_singlescale
set wr_vecnames
tran {sample_step:g} {stop:.6e} 0 {max_step:g}
meas tran ppm_mean avg v(ppm) from={stop - LOCK_WINDOW:.9e} to={stop:.9e}
print ppm_mean > lock.txt
eprint fdiv_logic > fdiv_events.txt
linearize v(vctrl) v(fring)
wrdata loop.txt v(vctrl) v(fring)
rusage all
.endc
.end
"""
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "settle.cir"
    path.write_text(deck)
    return path


def run_ngspice(deck):
    deck = Path(deck)
    spiceinit = deck.parent / ".spiceinit"
    if not spiceinit.is_file():
        spiceinit.write_text(SPICEINIT)
    for stale in ("lock.txt", "fdiv_events.txt", "loop.txt"):
        (deck.parent / stale).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = result.stdout + result.stderr
    (deck.parent / "ngspice.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}):\n"
                           + "\n".join(failures[:20]))
    return cpu


def read_edges(path):
    """Rising-edge times of an eprint listing of one digital node."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no event listing")
    edges = []
    previous = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        state = fields[1][0]
        if state == "1" and previous != "1":
            edges.append(time)
        previous = state
    if len(edges) < 2:
        raise RuntimeError(f"{path}: fewer than two fdiv edges")
    return np.array(edges)


def read_lock_ppm(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: the lock measurement did not run")
    match = re.search(r"ppm_mean\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise RuntimeError(f"{path}: no ppm_mean value")
    return float(match.group(1))


def phase_errors(fdiv_edges):
    """Per-cycle phase error at the pfd, positive when fdiv lags its refclk edge."""
    fdiv_at_pfd = fdiv_edges + FDIV_EDGE / 2
    fdiv_at_pfd = fdiv_at_pfd[fdiv_at_pfd > HOLD_RELEASE]
    reference = FIRST_REF_EDGE + REF_PERIOD * np.arange(len(fdiv_at_pfd))
    return reference, fdiv_at_pfd - reference


def settling_time(reference, error, stop):
    """End of the last excursion of the averaged phase error outside its final band."""
    window = reference >= stop - LOCK_WINDOW
    final = float(np.mean(error[window]))
    kernel = np.ones(SETTLE_AVERAGE) / SETTLE_AVERAGE
    averaged = np.convolve(error, kernel, mode="valid")
    times = reference[SETTLE_AVERAGE - 1:]
    outside = np.nonzero(np.abs(averaged - final) > SETTLE_BAND)[0]
    if len(outside) == 0:
        return float(times[0]), final
    if outside[-1] + 1 >= len(times):
        return None, final
    return float(times[outside[-1] + 1]), final


def run_loop(header, cells, run_dir, f0, v0, kvco, td, k, vctrl_start, phase_error, stop,
             k_after=None, step_time=None, mash_preset=None, **deck_options):
    """Write and run the loop deck and measure it.

    Saves loop.txt (vctrl in V and the ring frequency in GHz every sample_step),
    phase_error.txt (refclk edge time and the phase error of its fdiv edge) and
    the ngspice log in run_dir. mash_preset holds build_vvp's reset-state arguments.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    k_final = k if k_after is None else k_after
    image = build_vvp(run_dir / "mash111_cosim.vvp", k_before=k, k_after=k_final,
                      **(mash_preset or {}))
    deck = write_deck(run_dir, header, cells, image, f0, v0, kvco, td, vctrl_start,
                      phase_error, stop, target_frequency(k_final),
                      step_time=None if k_after is None else step_time, **deck_options)
    (run_dir / "target_hz.txt").write_text(f"{target_frequency(k_final):.6f}\n")
    cpu = run_ngspice(deck)

    samples = read_wrdata(run_dir / "loop.txt")
    if samples["time"][-1] < stop - 2 * deck_options.get("sample_step", 1e-9):
        raise RuntimeError(f"{run_dir}: the run stopped at {samples['time'][-1]:g} s")
    edges = read_edges(run_dir / "fdiv_events.txt")
    reference, error = phase_errors(edges)
    keep = reference <= stop
    reference, error = reference[keep], error[keep]
    np.savetxt(run_dir / "phase_error.txt", np.column_stack([reference, error]),
               header="time phase_error", comments="", fmt="%.12e")

    # the ppm node keeps the mean clear of the measurement's six-digit rounding
    lock_ppm = read_lock_ppm(run_dir / "lock.txt")
    settle_at, final_error = settling_time(reference, error, stop)
    settled = (abs(lock_ppm) <= LOCK_PPM and settle_at is not None
               and settle_at <= stop - LOCK_WINDOW)
    return {
        "lock_ppm": lock_ppm,
        "settled": settled,
        "settling_time": settle_at,
        "final_phase_error": final_error,
        "cpu_seconds": cpu,
        "mean_frequency": target_frequency(k_final) * (1 + lock_ppm * 1e-6),
        "cycles": len(error),
        "vctrl_end": float(samples[next(name for name in samples if "vctrl" in name)][-1]),
    }


def settle(header, cells, run_dir, f0, v0, kvco, td, k, vctrl_start, phase_error, stop,
           **deck_options):
    """Settling run from a preset vctrl and phase error; raises on any ngspice failure."""
    if abs(phase_error) < 1e-9:
        raise ValueError("the settling run starts at least 1 ns off in phase")
    return run_loop(header, cells, run_dir, f0, v0, kvco, td, k, vctrl_start, phase_error,
                    stop, **deck_options)


def ratio_step(header, cells, run_dir, f0, v0, kvco, td, k_before, k_after, step_time, stop,
               vctrl_start=None, phase_error=0.0, **deck_options):
    """K stepped from k_before to k_after at step_time, starting near lock on k_before."""
    if vctrl_start is None:
        vctrl_start = lock_vctrl(k_before, f0, v0, kvco)
    if not FIRST_REF_EDGE < step_time < stop - LOCK_WINDOW:
        raise ValueError("the step must come after the start and a lock window before the stop")
    return run_loop(header, cells, run_dir, f0, v0, kvco, td, k_before, vctrl_start,
                    phase_error, stop, k_after=k_after, step_time=step_time, **deck_options)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--cells", required=True, nargs="+")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--v0", type=float, required=True)
    parser.add_argument("--kvco", type=float, required=True)
    parser.add_argument("--td", type=float, required=True)
    parser.add_argument("--k", type=int, default=11184811)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--phase-error", type=float, default=1.5e-9)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--k-after", type=int)
    parser.add_argument("--step-time", type=float)
    arguments = parser.parse_args(argv)

    common = (arguments.header, arguments.cells, arguments.run_dir, arguments.f0, arguments.v0,
              arguments.kvco, arguments.td)
    if arguments.k_after is None:
        result = settle(*common, arguments.k, arguments.vctrl, arguments.phase_error,
                        arguments.stop)
    else:
        result = ratio_step(*common, arguments.k, arguments.k_after, arguments.step_time,
                            arguments.stop, vctrl_start=arguments.vctrl,
                            phase_error=arguments.phase_error)
    print(f"lock_ppm = {result['lock_ppm']:.4f}")
    print(f"settled = {int(result['settled'])}")
    if result["settling_time"] is not None:
        print(f"settling_us = {result['settling_time'] * 1e6:.3f}")
    print(f"cpu_s = {result['cpu_seconds']:.1f}")


if __name__ == "__main__":
    sys.exit(main())
