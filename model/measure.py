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


def crossings(t, v, level, edge="rise"):
    """Times where v passes level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t, (v,) = _waveform(t, v)
    offset = v - _scalar(level, "level")
    above = offset > 0
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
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
