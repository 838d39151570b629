import numpy as np


def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _increasing(array, name):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} not increasing")
    return array


def _waveform(t, *signals):
    t = _increasing(_array(t, "time", 2), "time")
    arrays = []
    for signal in signals:
        array = _array(signal, "signal", 2)
        if array.size != t.size:
            raise ValueError(f"signal has {array.size} points, time has {t.size}")
        arrays.append(array)
    return t, arrays


def _crossing_index(offset, edge):
    above = offset > 0
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    return np.flatnonzero(above[:-1] & ~above[1:])


def crossings(t, v, level, edge="rise"):
    """Times where v passes level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t, (v,) = _waveform(t, v)
    offset = v - _scalar(level, "level")
    index = _crossing_index(offset, edge)
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def differential_crossings(t, vp, vn, edge="rise"):
    t, (vp, vn) = _waveform(t, vp, vn)
    return crossings(t, vp - vn, 0.0, edge)


def periods(edges):
    edges = _increasing(_array(edges, "edges", 2), "edges")
    return np.diff(edges)


def edges_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = _array(edges, "edges")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if stop <= start:
        raise ValueError("stop must be after start")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def ratios(fdiv_edges, ring_period):
    """Each fdiv period in ring periods."""
    ring_period = _scalar(ring_period, "ring_period")
    if ring_period <= 0:
        raise ValueError("ring_period must be positive")
    return periods(fdiv_edges) / ring_period


def count_errors(measured, expected, tolerance=1 / 16):
    """Cycles off by more than tolerance ring periods, plus cycles missing or extra."""
    measured = _array(measured, "measured", 0)
    expected = _array(expected, "expected")
    tolerance = _scalar(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    common = min(measured.size, expected.size)
    wrong = np.count_nonzero(np.abs(measured[:common] - expected[:common]) > tolerance)
    return int(wrong + abs(measured.size - expected.size))


def ppm_error(f_measured, f_target):
    f_measured = _scalar(f_measured, "f_measured")
    f_target = _scalar(f_target, "f_target")
    if f_target <= 0:
        raise ValueError("f_target must be positive")
    return (f_measured - f_target) / f_target * 1e6


def correction_sign(charge, phase_error, gain_sign=-1):
    """+1 when the charge into vctrl moves the ring against the phase error, -1 when with it."""
    charge = _scalar(charge, "charge")
    phase_error = _scalar(phase_error, "phase_error")
    if gain_sign not in (1, -1):
        raise ValueError("gain_sign must be +1 or -1")
    if phase_error == 0:
        raise ValueError("phase_error is zero, so no correction has a sign")
    if charge == 0:
        return 0

    # fdiv lagging (phase_error > 0) needs the ring to speed up
    frequency_step = np.sign(charge) * gain_sign
    return int(frequency_step * np.sign(phase_error))


def narrowest_pulse(t, v, level):
    """Shortest high or low pulse between two crossings of level."""
    edges = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
    if edges.size < 2:
        raise ValueError(f"{edges.size} crossings of {level}, no whole pulse")
    return float(np.min(np.diff(edges)))


def average_power_mw(t, supplies):
    """Mean of the sum of volts times drawn current over the span of t, in mW."""
    t, _ = _waveform(t)
    if not supplies:
        raise ValueError("no supplies")
    energy = 0.0
    for volts, current in supplies:
        volts = _scalar(volts, "volts")
        _, (current,) = _waveform(t, current)
        energy += volts * np.trapezoid(current, t)
    return float(energy / (t[-1] - t[0]) * 1e3)


def worst(values, kind="max"):
    values = _array(values, "values")
    if kind == "max":
        return float(np.max(values))
    if kind == "min":
        return float(np.min(values))
    raise ValueError(f"kind must be max or min, not {kind!r}")


def phase_slope(times, errors, start, stop, minimum_points=10):
    """Least-squares slope (seconds per second) and mean of a phase-error sequence over
    [start, stop]; a slope of x is a frequency error of x, positive when the error grows."""
    times = _increasing(_array(times, "times", 2), "times")
    errors = _array(errors, "errors", 2)
    if errors.size != times.size:
        raise ValueError(f"errors has {errors.size} values, times has {times.size}")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if stop <= start:
        raise ValueError("stop must be after start")
    if int(minimum_points) < 3:
        raise ValueError("a slope with a residual needs at least 3 points")

    inside = (times >= start) & (times <= stop)
    count = int(np.count_nonzero(inside))
    if count < minimum_points:
        raise ValueError(f"{count} points between {start:g} and {stop:g}, needs {minimum_points}")

    # centred on the window's mean time, so the fit is not conditioned on the absolute time
    t = times[inside] - np.mean(times[inside])
    e = errors[inside]
    slope = float(np.sum(t * (e - np.mean(e))) / np.sum(t * t))
    return slope, float(np.mean(e))


def cycle_ratios(fdiv_edges, ring_edges):
    """Each fdiv period in periods of the ring edges inside it."""
    fdiv_edges = _increasing(_array(fdiv_edges, "fdiv_edges", 2), "fdiv_edges")
    ring_edges = _increasing(_array(ring_edges, "ring_edges", 2), "ring_edges")
    result = []
    for start, stop in zip(fdiv_edges[:-1], fdiv_edges[1:]):
        inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
        if inside.size < 2:
            raise ValueError(f"fewer than two ring edges between {start:.4g} and {stop:.4g} s")
        result.append((stop - start) / float(np.mean(np.diff(inside))))
    return np.array(result)


def bus_value(t, bits, at, level):
    """Unsigned value of the bit waveforms (least significant first) at time at."""
    if not bits:
        raise ValueError("no bits")
    t, bits = _waveform(t, *bits)
    at = _scalar(at, "at")
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"{at:.4g} s is outside the waveform")
    level = _scalar(level, "level")
    return sum(int(np.interp(at, t, bit) > level) << index for index, bit in enumerate(bits))


def retime_latency(edge, mux_edges, fdmp_edges):
    """Time from the multiplexer edge that clocked the last FDMP edge before edge to edge."""
    edge = _scalar(edge, "edge")
    fdmp_edges = _array(fdmp_edges, "fdmp_edges")
    mux_edges = _array(mux_edges, "mux_edges")
    cause = fdmp_edges[fdmp_edges < edge]
    if cause.size == 0:
        raise ValueError("no FDMP edge before the fdiv edge")
    clock = mux_edges[mux_edges < cause.max()]
    if clock.size == 0:
        raise ValueError("no multiplexer edge before the FDMP edge")
    return float(edge - clock.max())


def net_charge(waveforms):
    """Charge put on capacitors over the run, from (capacitance, voltage waveform) pairs."""
    if not waveforms:
        raise ValueError("no capacitors")
    total = 0.0
    for capacitance, voltage in waveforms:
        capacitance = _scalar(capacitance, "capacitance")
        if capacitance <= 0:
            raise ValueError("capacitance must be positive")
        voltage = _array(voltage, "voltage", 2)
        total += capacitance * (voltage[-1] - voltage[0])
    return float(total)


def pair_edges(edges, references, window):
    """The edge within window of each reference edge, NaN where there is none."""
    edges = _increasing(_array(edges, "edges", 0), "edges")
    references = _increasing(_array(references, "references"), "references")
    window = _scalar(window, "window")
    if window <= 0:
        raise ValueError("window must be positive")
    paired = np.full(references.size, np.nan)
    for index, reference in enumerate(references):
        near = edges[np.abs(edges - reference) <= window]
        if near.size > 1:
            raise ValueError(f"{near.size} edges within {window:.4g} s of the reference edge at {reference:.4g} s")
        if near.size:
            paired[index] = near[0]
    return paired


def analysis_seconds(log_text):
    """Sum of the 'Total analysis time' lines that ngspice's rusage prints in a run's log."""
    values = []
    for line in log_text.splitlines():
        if line.strip().startswith("Total analysis time (seconds)"):
            try:
                values.append(float(line.split("=")[1]))
            except (IndexError, ValueError):
                raise ValueError(f"unreadable analysis time line: {line.strip()}") from None
    if not values:
        raise ValueError("no analysis time in the log")
    return sum(values)


def cubic_crossings(t, v, level, edge="rise"):
    """Times where v passes level, from the cubic through the two samples either side of each
    crossing; the first and last intervals fall back to the straight line."""
    result = crossings(t, v, level, edge)
    t, (v,) = _waveform(t, v)
    offset = v - _scalar(level, "level")
    for n, i in enumerate(_crossing_index(offset, edge)):
        if i < 1 or i + 2 >= t.size:
            continue
        times = t[i - 1:i + 3]
        scale = times[2] - times[1]
        coefficients = np.polyfit((times - times[1]) / scale, offset[i - 1:i + 3], 3)
        roots = np.roots(coefficients)
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        if len(inside) == 1:
            result[n] = times[1] + inside[0] * scale
    return result


def phase_events(t, phases):
    """Rising zero crossings of ph_i - ph_(i+4) for the eight phases ph0 to ph7; event i of a cycle
    is the rise of phase i, so events 4 to 7 are the falls of the pairs of events 0 to 3."""
    if len(phases) != 8:
        raise ValueError(f"{len(phases)} phases, 8 expected")
    t, phases = _waveform(t, *phases)
    return [cubic_crossings(t, phases[i] - phases[(i + 4) % 8], 0.0, "rise") for i in range(8)]


def phase_spacings(events, start, stop):
    """Mean spacing (s) from each event to the next, mean period (s) and number of cycles, over the
    whole cycles from one event 0 to the next inside [start, stop]; spacing i runs from event i to
    event i + 1 of the cycle, and spacing 7 to event 0 of the next. Every cycle must hold one of each
    event, in order."""
    if len(events) != 8:
        raise ValueError(f"{len(events)} event lists, 8 expected")
    events = [_array(edges, f"events of phase {i}", 0) for i, edges in enumerate(events)]
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if stop <= start:
        raise ValueError("stop must be after start")

    first = events[0][(events[0] >= start) & (events[0] <= stop)]
    if first.size < 2:
        raise ValueError(f"{first.size} rises of phase 0 between {start:.4g} and {stop:.4g} s, 2 needed")
    spacings = []
    for begin, end in zip(first[:-1], first[1:]):
        cycle = [begin]
        for i in range(1, 8):
            inside = events[i][(events[i] > begin) & (events[i] < end)]
            if inside.size != 1:
                raise ValueError(f"{inside.size} rises of phase {i} in the cycle from {begin:.4g} s")
            cycle.append(float(inside[0]))
        cycle.append(end)
        steps = np.diff(cycle)
        if np.any(steps <= 0):
            raise ValueError(f"the phases of the cycle from {begin:.4g} s are out of order")
        spacings.append(steps)
    return np.mean(spacings, axis=0), float(np.mean(np.diff(first))), len(spacings)


def spacing_error(spacings, period):
    """Largest |spacing - period / 8| of the eight spacings."""
    spacings = _array(spacings, "spacings")
    if spacings.size != 8:
        raise ValueError(f"{spacings.size} spacings, 8 expected")
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError("period must be positive")
    if abs(spacings.sum() - period) > 1e-3 * period:
        raise ValueError(f"the spacings add up to {spacings.sum():.4g} s, not the period {period:.4g} s")
    return float(np.max(np.abs(spacings - period / 8)))
