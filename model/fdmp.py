from fractions import Fraction

PHASES = 8
PROGRAM = 8
BASE = {True: 2, False: 3}
STEP = {True: 7, False: 2}
S_MIN, S_MAX = 1, 8


def _phase(phase):
    if isinstance(phase, bool) or not isinstance(phase, int) or not 0 <= phase < PHASES:
        raise ValueError(f"phase {phase!r} is not an integer in 0..{PHASES - 1}")
    return phase


def _swallow(s):
    if isinstance(s, bool) or not isinstance(s, int) or not S_MIN <= s <= S_MAX:
        raise ValueError(f"S {s!r} is not an integer in {S_MIN}..{S_MAX}")
    return s


# The counter counts a fixed ring phase and the selected phase retimes its terminal count, so a
# period is base + carry + (p' - p)/8 = base + d/8. A counter clocked by the multiplexer is not this.
def step(mc_high, phase):
    """One FDMP period from selected phase p: (period in ring periods, next phase, carry)."""
    if not isinstance(mc_high, bool):
        raise ValueError(f"MC {mc_high!r} is not a bool")
    phase = _phase(phase)
    total = phase + STEP[mc_high]
    carry = total >= PHASES
    following = total % PHASES
    period = BASE[mc_high] + int(carry) + Fraction(following - phase, PHASES)
    return period, following, carry


def fdmp_periods(mc_sequence, start_phase=0):
    """FDMP periods (Fractions of a ring period) for a sequence of MC values."""
    phase = _phase(start_phase)
    periods = []
    for mc_high in mc_sequence:
        period, phase, _ = step(mc_high, phase)
        periods.append(period)
    return periods


def swallow_mc(s):
    """MC for the eight FDMP periods of one division cycle: low for the first S, high after."""
    s = _swallow(s)
    return [index >= s for index in range(PROGRAM)]


def mc_sequence(s_sequence):
    mc = []
    for s in s_sequence:
        mc += swallow_mc(s)
    return mc


def division_ratios(s_sequence, start_phase=0):
    """Division ratio of each cycle, in ring periods, for a sequence of S values."""
    periods = fdmp_periods(mc_sequence(s_sequence), start_phase)
    return [sum(periods[k:k + PROGRAM]) for k in range(0, len(periods), PROGRAM)]


def ratio(s):
    """Ratio of one division cycle, 23 + 0.375 S."""
    return PROGRAM * BASE[True] + PROGRAM * Fraction(STEP[True], PHASES) + Fraction(3, 8) * _swallow(s)
