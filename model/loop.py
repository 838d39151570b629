import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.signal import welch

from model.mash import swallow_sequence

REF_HZ = 120e6
K_SPREAD_OFF = 11184811
K_SPREAD_LOW = 5592405
TRIANGLE_STEP = 2889
TRIANGLE_PERIODS = 3871
BOLTZMANN = 1.380649e-23


def mean_ratio(k):
    return 24.5 + 0.375 * k / 2**24


def ratio(s):
    return 23 + 0.375 * np.asarray(s, dtype=float)


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop with the third-order passive filter; kvco is signed (Hz/V) and icp is the
    magnitude of the pump current, whose up current discharges vctrl. The small-signal figures use
    icp; the time-domain runs use icp_up and icp_dn where given."""
    icp: float
    kvco: float
    n: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    c_load: float = 0.0
    latency: float = 0.0
    ref_hz: float = REF_HZ
    icp_up: float = None
    icp_dn: float = None

    @property
    def delay(self):
        # the pump acts once a reference cycle, like a hold of half a period, then the latency
        return 0.5 / self.ref_hz + self.latency

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    @property
    def pole_hz(self):
        return (self.c1 + self.c2) / (2 * math.pi * self.r1 * self.c1 * self.c2)


def impedance(loop, s):
    """vctrl over the pump current into vcp."""
    s = np.asarray(s, dtype=complex)
    admittance = s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1))
    c3 = loop.c3 + loop.c_load
    if loop.r3 > 0 and c3 > 0:
        admittance = admittance + 1 / (loop.r3 + 1 / (s * c3))
        return 1 / admittance / (1 + s * loop.r3 * c3)
    return 1 / admittance


def open_loop(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.icp * abs(loop.kvco) * impedance(loop, s) * np.exp(-s * loop.delay) / (loop.n * s)


def open_loop_phase_deg(loop, f):
    """Phase of T without wrapping: -90 from the integrator, the filter's own and the delay's."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    return -90 + np.degrees(np.angle(impedance(loop, s))) - 360 * f * loop.delay


def crossover_hz(loop, low=1e3, high=1e9):
    def excess(log_f):
        return math.log(abs(open_loop(loop, 10**log_f)))

    if excess(math.log10(low)) < 0 or excess(math.log10(high)) > 0:
        raise ValueError("the open-loop gain does not cross unity between "
                         f"{low:g} and {high:g} Hz")
    return 10 ** brentq(excess, math.log10(low), math.log10(high), xtol=1e-10)


def phase_margin_deg(loop):
    return 180 + float(open_loop_phase_deg(loop, crossover_hz(loop)))


def closed_loop(loop, f):
    """Output phase over reference phase, times N (the reference and modulator path)."""
    t = open_loop(loop, f)
    return loop.n * t / (1 + t)


def error_transfer(loop, f):
    """Output phase over the oscillator's own phase."""
    return 1 / (1 + open_loop(loop, f))


def filter_from_ac(f, vcp, vnz, vctrl):
    """R1, C1, C2, R3 and C3 from the node voltages of the filter driven by a unit ac current into
    vcp: each RC branch gives its time constant, and the three capacitor currents add to the
    drive."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    vcp, vnz, vctrl = (np.asarray(v, dtype=complex) for v in (vcp, vnz, vctrl))
    if not (len(w) == len(vcp) == len(vnz) == len(vctrl)) or len(w) < 3:
        raise ValueError("the ac response needs three or more frequencies of every node")
    tau1 = float(np.median(((vcp - vnz) / vnz).imag / w))
    tau3 = float(np.median(((vcp - vctrl) / vctrl).imag / w))
    rows = np.column_stack([vnz, vcp, vctrl]) * w[:, None]
    drive = np.full(len(w), -1.0 + 0j)
    matrix = np.vstack([rows.imag, rows.real])
    target = np.concatenate([drive.real, drive.imag])
    (c1, c2, c3), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    values = {"r1": tau1 / c1, "c1": c1, "c2": c2, "r3": tau3 / c3, "c3": c3}
    if not all(v > 0 and math.isfinite(v) for v in values.values()):
        raise ValueError(f"the ac response gives a non-physical filter {values}")
    return values


class Filter:
    """Exact propagation of the filter (states nz, vcp, vctrl) under a constant current into vcp."""

    def __init__(self, loop):
        c3 = loop.c3 + loop.c_load
        g1, g3 = 1 / loop.r1, 1 / loop.r3
        self.a = np.array([
            [-g1 / loop.c1, g1 / loop.c1, 0.0],
            [g1 / loop.c2, -(g1 + g3) / loop.c2, g3 / loop.c2],
            [0.0, g3 / c3, -g3 / c3],
        ])
        self.b = np.array([0.0, 1 / loop.c2, 0.0])
        values, vectors = np.linalg.eig(self.a)
        self.values = values.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.modal_b = self.inverse @ self.b
        self.output = self.vectors[2]

    def _terms(self, tau):
        lt = self.values * tau
        small = np.abs(lt) < 1e-6
        safe = np.where(small, 1.0, self.values)
        grow = np.exp(lt)
        phi = np.where(small, tau * (1 + lt / 2), np.expm1(lt) / safe)
        psi = np.where(small, tau**2 / 2 * (1 + lt / 3), (phi - tau) / safe)
        return grow, phi, psi

    def step(self, x, current, tau):
        """State after tau and the integral of vctrl over it."""
        grow, phi, psi = self._terms(tau)
        modal = self.inverse @ x
        x_next = self.vectors @ (grow * modal + phi * self.modal_b * current)
        area = self.output @ (phi * modal + psi * self.modal_b * current)
        return x_next, float(area)


@dataclass
class Run:
    """Per reference cycle: refclk edge, fdiv edge at the pfd, phase error (fdiv minus refclk),
    ring frequency averaged over the cycle, vctrl at the refclk edge, and the ring phase there."""
    reference: np.ndarray
    fdiv: np.ndarray
    phase_error: np.ndarray
    frequency: np.ndarray
    vctrl: np.ndarray
    ring_cycles: np.ndarray
    pulse_width: np.ndarray


def simulate(loop, f0, v0, vctrl_start, phase_error, cycles, s_values=None, k_values=None,
             leakage=0.0, icp_up=None, icp_dn=None):
    """Event-driven loop from vctrl_start (every filter node) with the first fdiv edge at the pfd
    phase_error after the first refclk edge.

    The tri-state pfd counts edges, so cycle slips are kept. s_values gives the swallow count of each
    division cycle; without it k_values (or the loop's own mean ratio) feeds the MASH reference model.
    The ring runs at f0 + kvco (vctrl - v0)."""
    if cycles < 2:
        raise ValueError("at least two reference cycles")
    if s_values is None:
        if k_values is None:
            k = round((loop.n - 24.5) * 2**24 / 0.375)
            k_values = [k] * (cycles + 4)
        s_values = swallow_sequence(list(k_values))
    ratios = ratio(s_values)
    if len(ratios) < cycles + 2:
        raise ValueError(f"{len(ratios)} division cycles for {cycles} reference cycles")
    up = icp_up or loop.icp_up or loop.icp
    dn = icp_dn or loop.icp_dn or loop.icp
    period = 1 / loop.ref_hz
    network = Filter(loop)
    x = np.full(3, float(vctrl_start))

    def rate(vctrl):
        return f0 + loop.kvco * (vctrl - v0)

    # the first division cycle ends so that its fdiv edge meets the pfd phase_error after refclk
    first_ref = period
    t = 0.0
    first_count = first_ref + phase_error - loop.latency
    if first_count <= t:
        raise ValueError("the phase error places the first fdiv edge before the start")
    cycles_left = rate(vctrl_start) * first_count
    if not cycles_left > 0:
        raise ValueError("the ring does not run at vctrl_start")
    division = 0
    phase = 0.0
    state = 0
    pending = []
    next_ref = first_ref
    refs, fdivs, freqs, vctrls, phases = [], [], [], [], []
    last_ref_phase = None
    up_on = None
    widths = []

    while len(refs) < cycles:
        current = leakage - up * (state > 0) + dn * (state < 0)
        horizon = min([next_ref] + pending[:1])
        tau = horizon - t
        x_end, area = network.step(x, current, tau)
        advance = (f0 - loop.kvco * v0) * tau + loop.kvco * area
        if advance >= cycles_left:
            def short(offset):
                _, partial = network.step(x, current, offset)
                return (f0 - loop.kvco * v0) * offset + loop.kvco * partial - cycles_left

            tau = brentq(short, 0.0, tau, xtol=1e-16)
            x, area = network.step(x, current, tau)
            t += tau
            phase += cycles_left
            pending.append(t + loop.latency)
            division += 1
            if division >= len(ratios):
                raise ValueError("the swallow sequence ran out")
            cycles_left = ratios[division]
            continue

        x, t = x_end, horizon
        phase += advance
        cycles_left -= advance
        if pending and horizon == pending[0]:
            pending.pop(0)
            fdivs.append(t)
            state = max(state - 1, -1)
        if horizon == next_ref:
            refs.append(t)
            vctrls.append(x[2])
            phases.append(phase)
            if last_ref_phase is not None:
                freqs.append((phase - last_ref_phase) / period)
            last_ref_phase = phase
            state = min(state + 1, 1)
            next_ref += period

        # a pulse ends when the pfd returns to its rest state
        if state != 0 and up_on is None:
            up_on = t
        elif state == 0 and up_on is not None:
            widths.append(t - up_on)
            up_on = None

    count = min(len(refs), len(fdivs))
    reference = np.array(refs[:count])
    fdiv = np.array(fdivs[:count])
    frequency = np.append(np.array(freqs), np.nan)[:count]
    return Run(reference, fdiv, fdiv - reference, frequency, np.array(vctrls[:count]),
               np.array(phases[:count]), np.array(widths))


def moving_mean(values, length):
    if length < 1 or len(values) < length:
        raise ValueError(f"{len(values)} values for a mean over {length}")
    return np.convolve(values, np.ones(length) / length, mode="valid")


def settling_time(times, values, target, tolerance, average=16):
    """Time at which the running mean of values last enters target +- tolerance and stays; None
    when it ends outside."""
    finite = np.isfinite(values)
    times, values = np.asarray(times)[finite], np.asarray(values)[finite]
    smooth = moving_mean(values, average)
    stamp = times[average - 1:]
    outside = np.nonzero(np.abs(smooth - target) > tolerance)[0]
    if len(outside) == 0:
        return float(stamp[0])
    if outside[-1] + 1 >= len(stamp):
        return None
    return float(stamp[outside[-1] + 1])


def droop(loop, vctrl, leakage_at, seconds, steps=1000):
    """vctrl after standby with the pump tri-stated; leakage_at(v) is the current into the filter
    (A, positive charges it) and every node moves together, because R1 C1 is far shorter."""
    capacitance = loop.c1 + loop.c2 + loop.c3 + loop.c_load
    v = float(vctrl)
    dt = seconds / steps
    for _ in range(steps):
        v += leakage_at(v) * dt / capacitance
    return v


def relock_time(loop, f0, v0, vctrl_lock, vctrl_wake, restart_error, cycles, tolerance_ppm=50,
                k_values=None):
    """Time from pfd release until the 16-cycle mean ring frequency stays within tolerance_ppm of
    N fref, from the drooped vctrl and a restart error (s, positive when fdiv lags)."""
    run = simulate(loop, f0, v0, vctrl_wake, restart_error, cycles, k_values=k_values)
    target = loop.n * loop.ref_hz
    settle = settling_time(run.reference[1:], run.frequency[:-1], target, target * tolerance_ppm * 1e-6)
    if settle is None:
        return None, run
    return settle - run.reference[0], run


def triangle(count, k_high=K_SPREAD_OFF, k_low=K_SPREAD_LOW, step=TRIANGLE_STEP, period=TRIANGLE_PERIODS):
    """K for each fdiv period: down from k_high by step, then up, over period fdiv periods."""
    position = np.arange(count) % period
    half = period / 2
    distance = np.where(position <= half, position, period - position)
    return np.clip(k_high - step * np.round(distance), k_low, k_high).astype(np.int64)


def spectrum_peak(phase_cycles, sample_hz, carrier_hz, rbw_hz=100e3):
    """Highest reading of a swept analyser with a Gaussian filter of rbw_hz (3 dB width) on the
    signal whose phase in cycles is sampled at sample_hz, relative to an unmodulated carrier."""
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if len(phase_cycles) < 64:
        raise ValueError("too few samples for a spectrum")
    times = np.arange(len(phase_cycles)) / sample_hz
    baseband = np.exp(2j * np.pi * (phase_cycles - carrier_hz * times))
    window = np.hanning(len(baseband))
    density = np.abs(np.fft.fft(baseband * window))**2 / (sample_hz * np.sum(window**2))
    bin_hz = sample_hz / len(baseband)
    if bin_hz > rbw_hz / 4:
        raise ValueError(f"record too short: {bin_hz:.3g} Hz bins against a {rbw_hz:.3g} Hz filter")
    density = np.fft.fftshift(density)
    sigma = rbw_hz / (2 * math.sqrt(2 * math.log(2)))
    reach = int(4 * sigma / bin_hz) + 1
    offsets = np.arange(-reach, reach + 1) * bin_hz
    response = np.exp(-offsets**2 / (2 * sigma**2))
    reading = np.convolve(density, response, mode="same") * bin_hz
    return float(reading.max())


def emi_reduction_db(loop, f0, v0, vctrl_lock, triangles=3, rbw_hz=100e3):
    """Spread-off peak over spread-on peak at rbw_hz, both through the loop with the real
    modulator sequence; returns (dB, spread-on run, spread-off run)."""
    cycles = int(triangles * TRIANGLE_PERIODS)
    carrier = loop.n * loop.ref_hz
    runs = {}
    for name, k_values in (("off", [K_SPREAD_OFF] * (cycles + 8)), ("on", triangle(cycles + 8))):
        runs[name] = simulate(loop, f0, v0, vctrl_lock, 0.0, cycles, k_values=list(k_values))
    peaks = {name: spectrum_peak(run.ring_cycles, loop.ref_hz, carrier, rbw_hz) for name, run in runs.items()}
    return 10 * math.log10(peaks["off"] / peaks["on"]), runs["on"], runs["off"]


# noise by source, one-sided phase spectra in rad^2/Hz at the output

def reference_noise(loop, f, floor_dbc):
    return 2 * 10 ** (floor_dbc / 10) * np.abs(closed_loop(loop, f))**2


def pump_noise(loop, f, current_density, duty):
    """Pump current noise (A^2/Hz while on), flowing for the fraction duty of each cycle."""
    return current_density * duty * (2 * math.pi / loop.icp)**2 * np.abs(closed_loop(loop, f))**2


def resistor_noise(loop, f, resistance, temperature_k, node):
    """Thermal noise of R1 or R3 at vctrl, then through the ring's gain and the loop's high pass."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c3 = loop.c3 + loop.c_load
    y1 = 1 / (loop.r1 + 1 / (s * loop.c1))
    y3 = 1 / (loop.r3 + 1 / (s * c3))
    y_cp = s * loop.c2 + y1 + y3
    divider3 = 1 / (1 + s * loop.r3 * c3)
    if node == "r1":
        # series source in the R1 C1 branch: the short-circuit current y1 v into vcp
        to_vctrl = y1 / y_cp * divider3
    elif node == "r3":
        # series source in R3: vctrl moves by the R3 C3 divider of the source and the vcp shift
        to_vctrl = (1 - y3 / y_cp) / (1 + s * loop.r3 * c3)
    else:
        raise ValueError(f"resistor {node!r} is not r1 or r3")
    density = 4 * BOLTZMANN * temperature_k * resistance
    free_run = density * np.abs(to_vctrl)**2 * (loop.kvco / np.asarray(f))**2
    return free_run * np.abs(error_transfer(loop, f))**2


def modulator_noise(loop, f, s_values, segment=4096):
    """The division ratios' running error in ring cycles, sampled at fref, as phase at the output;
    its spectrum is a Welch mean of Hann segments."""
    n = ratio(s_values)
    if len(n) < 2 * segment:
        raise ValueError(f"{len(n)} division cycles, at least {2 * segment} needed")
    error = np.cumsum(n - np.mean(n))
    grid, density = welch(error, fs=loop.ref_hz, window="hann", nperseg=segment, detrend="linear")
    cycles2 = np.exp(np.interp(np.log(f), np.log(grid[1:]), np.log(density[1:])))
    return (2 * math.pi)**2 * cycles2 * np.abs(closed_loop(loop, f) / loop.n)**2


def ring_free_running(f, gamma, current_density_at, sample_freqs, white_density):
    """Free-running ring phase noise (rad^2/Hz) from the impulse sensitivity gamma(x) (rad/C, on
    an even phase grid of one cycle) and the node's noise current at the same phases.

    current_density_at holds A^2/Hz at each phase (rows) and each of sample_freqs (columns);
    white_density (A^2/Hz at each phase) is the level far from flicker, which the harmonics of
    the ring fold down. The sum covers one differential node; scale for the stages outside."""
    gamma = np.asarray(gamma, dtype=float)
    f = np.asarray(f, dtype=float)
    low = np.array([np.interp(np.log(f), np.log(sample_freqs), np.log(row)) for row in current_density_at])
    root = np.sqrt(np.exp(low))
    baseband = np.mean(gamma[:, None] * root, axis=0)**2
    white = np.asarray(white_density, dtype=float)
    folded = np.mean(gamma**2 * white) - np.mean(gamma * np.sqrt(white))**2
    return (baseband + folded) / (2 * math.pi * f)**2


def integrate(f, density, low=100e3, high=60e6):
    """Integral of a one-sided density over [low, high] on a log grid."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 8 or f[inside][0] > low * 1.001 or f[inside][-1] < high * 0.999:
        raise ValueError(f"the grid does not cover {low:g} to {high:g} Hz")
    return float(np.trapezoid(density[inside], f[inside]))


def jitter_s(variance_rad2, carrier_hz):
    return math.sqrt(variance_rad2) / (2 * math.pi * carrier_hz)


def fractional_swallow(n):
    """Swallow count, not a whole number, that gives the mean ratio n in every division cycle."""
    return (n - 23) / 0.375


def paired_errors(times, errors, model_times, model_errors, start, stop, tolerance):
    """Phase errors of a run and of the model on the run's reference edges from start up to stop,
    each edge paired with the model's nearest edge, which must lie within tolerance."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    model_times, model_errors = np.asarray(model_times, dtype=float), np.asarray(model_errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or model_times.shape != model_errors.shape:
        raise ValueError("every response needs one phase error per reference edge")
    if len(model_times) < 2 or np.any(np.diff(model_times) <= 0):
        raise ValueError("the model's reference edges must be two or more, in order")
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two reference edges from {start:g} to {stop:g} s")
    wanted = times[inside]
    index = np.clip(np.searchsorted(model_times, wanted), 1, len(model_times) - 1)
    earlier = np.abs(model_times[index - 1] - wanted) <= np.abs(model_times[index] - wanted)
    index = np.where(earlier, index - 1, index)
    if np.any(np.abs(model_times[index] - wanted) > tolerance):
        raise ValueError("the model has no reference edge for every edge of the run")
    return wanted, errors[inside], model_errors[index]


def step_difference_pct(measured, modelled, step):
    """Largest difference of two phase-error responses on the same reference edges, as a
    percentage of the step's size."""
    measured, modelled = np.asarray(measured, dtype=float), np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or len(measured) < 2:
        raise ValueError("the responses need the same two or more reference edges")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a response holds a value that is not a number")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step {step!r} is not a nonzero number")
    return 100 * float(np.max(np.abs(measured - modelled))) / abs(step)


def phase_step_pct(times, measured, model_times, modelled, start, stop, step, tolerance):
    """Phase step: the run against the model from the same preset phase error (step), from the
    first reference edge (start) up to stop."""
    _, run, model = paired_errors(times, measured, model_times, modelled, start, stop, tolerance)
    return step_difference_pct(run, model, step)


def ratio_step_pct(times, measured, model_times, modelled, window, stop, peak, tolerance):
    """Ratio step: each response is its phase error less its own mean over window (the lock
    window just before the step), compared from the window's end up to stop, as a percentage of
    peak, the largest phase error of the model's response to the ratio step alone."""
    _, run_before, model_before = paired_errors(times, measured, model_times, modelled, window[0], window[1],
                                                tolerance)
    _, run, model = paired_errors(times, measured, model_times, modelled, window[1], stop, tolerance)
    return step_difference_pct(run - np.mean(run_before), model - np.mean(model_before), peak)


def ratio_step_peak(times, errors, window, stop):
    """Largest excursion of a phase-error response after window from its mean over window."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    before = (times >= window[0]) & (times < window[1])
    after = (times >= window[1]) & (times < stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise ValueError("the response does not cover the window and the step")
    return float(np.max(np.abs(errors[after] - np.mean(errors[before]))))
