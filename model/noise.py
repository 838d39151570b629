import numpy as np

from model import measure
from model.waveform import read_wrdata
from model.loop import ring_free_running

STAGES = 4
KICK_SETTLE_PERIODS = 1.0


def read_columns(path, first):
    """Columns of an ngspice wrdata file whose first column is named first; a dc sweep may fall."""
    return read_wrdata(path, first, increasing=False)


def crossing_times(wave):
    """Rising and falling zero crossings of ph0 - ph4, merged in time."""
    rise = measure.differential_crossings(wave["time"], wave["v(ph0)"], wave["v(ph4)"], "rise")
    fall = measure.differential_crossings(wave["time"], wave["v(ph0)"], wave["v(ph4)"], "fall")
    return np.sort(np.concatenate([rise, fall])), rise


def kick_sensitivity(reference, kicked, first_kick, kick_period, kicks, charge):
    """Phase in the cycle (0 at the rising crossing of ph0 - ph4) and sensitivity (rad/C) of each
    kick, from the shift of the kicked run's crossings against the reference run's.

    A kick at time t_k moves every later crossing by the same delay; the delay is read from the
    crossings between KICK_SETTLE_PERIODS after the kick and the next kick, and differenced."""
    if not charge > 0:
        raise ValueError("the kick charge must be positive")
    edges_ref, rises = crossing_times(reference)
    edges_kick, _ = crossing_times(kicked)
    if len(rises) < 4:
        raise ValueError("too few cycles in the reference run")
    period = float(np.median(np.diff(rises)))
    if abs(len(edges_ref) - len(edges_kick)) > 1:
        raise ValueError(f"{len(edges_ref)} crossings against {len(edges_kick)}: a kick was not small")
    count = min(len(edges_ref), len(edges_kick))
    edges_ref, edges_kick = edges_ref[:count], edges_kick[:count]
    delay = edges_kick - edges_ref
    if np.max(np.abs(delay)) > period / 4:
        raise ValueError("the kicked run drifted more than a quarter period")

    times = first_kick + kick_period * np.arange(kicks + 1)
    shifts = []
    for index in range(kicks + 1):
        start = times[index - 1] + KICK_SETTLE_PERIODS * period if index else edges_ref[0]
        stop = times[index]
        window = (edges_ref > start) & (edges_ref < stop)
        if np.count_nonzero(window) < 2:
            raise ValueError(f"no settled crossings before kick {index}")
        shifts.append(float(np.mean(delay[window])))
    step = np.diff(shifts)

    phases = []
    for time in times[:-1]:
        before = rises[rises <= time]
        if len(before) == 0:
            raise ValueError("a kick comes before the first cycle")
        phases.append(((time - before[-1]) / period) % 1.0)
    gamma = -2 * np.pi * step / period / charge
    return np.array(phases), gamma, period


def bias_points(reference, count):
    """Times, phases and ring node voltages at count points spread over half of the last whole
    cycle of the reference run."""
    _, rises = crossing_times(reference)
    if len(rises) < 3:
        raise ValueError("too few cycles for bias points")
    start, stop = rises[-2], rises[-1]
    period = stop - start
    phases = np.arange(count) / (2 * count)
    times = start + phases * period
    voltages = [{f"vph{k}": float(np.interp(time, reference["time"], reference[f"v(ph{k})"])) for k in range(8)}
                for time in times]
    return times, phases, voltages


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    xp, fp = np.asarray(xp)[order], np.asarray(fp)[order]
    return np.interp(x, np.concatenate([xp - 1, xp, xp + 1]), np.concatenate([fp, fp, fp]))


def mirrored(phases, gamma, sign):
    """Samples over the whole cycle from samples anywhere in it: half a cycle later the ring is
    its own mirror with ph0 and ph4 swapped, which flips a differential kick (sign -1) and leaves a
    common-mode one (sign +1)."""
    phases = np.asarray(phases, dtype=float) % 1.0
    gamma = np.asarray(gamma, dtype=float)
    return np.concatenate([phases, (phases + 0.5) % 1.0]), np.concatenate([gamma, sign * gamma])


def ring_phase_noise(f, sensitivity, densities, sample_freqs, white_index=-1):
    """Free-running phase noise of the ring (rad^2/Hz, one-sided) and its differential and
    common-mode parts.

    sensitivity maps 'diff' and 'common' to (phases, gamma) of the kicks; densities maps them to
    A^2/Hz at the half-cycle bias points (rows, phases k / (2 rows)) and sample_freqs (columns).
    The mirror leaves both densities unchanged half a cycle later, and the four stages add alike."""
    total = np.zeros_like(np.asarray(f, dtype=float))
    parts = {}
    for mode, sign in (("diff", -1.0), ("common", 1.0)):
        rows = np.asarray(densities[mode], dtype=float)
        grid = np.arange(2 * len(rows)) / (2 * len(rows))
        full = np.vstack([rows, rows])
        phases, gamma = mirrored(*sensitivity[mode], sign)
        on_grid = periodic_interp(grid, phases, gamma)
        parts[mode] = STAGES * ring_free_running(f, on_grid, full, sample_freqs, full[:, white_index])
        total = total + parts[mode]
    return total, parts
