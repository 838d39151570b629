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


# Timed counter and retime path, in phase steps of the ring (eight a period). The counter's state
# and its terminal count change on edge E, a ph6 rise. Entering the window, z takes sel0; at E + 8
# the counter ends a count of 2 when MC is high and z is set, and at E + 16 it ends a count of 4
# when MC is low and the carry is set, so E' = E + 8 count.
COUNT_2_DECISION = 8
COUNT_4_DECISION = 16
RELATCH = 4
SAMPLE_OFFSET = 2

# mcs and the carry settle this long after the FDMP edge's nominal time: a step of multiplexer
# delay, then about half a step a CML stage (five stages for MC, seven for the carry)
MC_STEPS = 3.5
CARRY_STEPS = 4.5
SELECT_STEPS = 3.5

PATHS = ("two_step", "relatch_all")


def data_edge(window, phase, path="two_step"):
    """Step at which the data that phase samples goes high: the counter's own terminal count for
    phases 0 to 3, the copy re-latched on the ph2 rise for phases 4 to 7, or the copy for all
    phases (path relatch_all, the variant that breaks the count)."""
    phase = _phase(phase)
    if path == "two_step":
        return window + (RELATCH if phase >= PHASES // 2 else 0)
    if path == "relatch_all":
        return window + RELATCH
    raise ValueError(f"path {path!r} is not one of {PATHS}")


def sampling_edge(window, phase, path="two_step"):
    """Nominal step of the FDMP edge for the window that opens at step window."""
    phase = _phase(phase)
    served = phase % (PHASES // 2) if path == "two_step" else phase
    return data_edge(window, phase, path) + SAMPLE_OFFSET + served


def _settled(history, time, latency):
    """The newest value whose FDMP edge lies at least latency before time."""
    value = history[0][1]
    for edge, entry in history:
        if edge + latency <= time:
            value = entry
    return value


def edge_steps(mc_sequence, start_phase=0, path="two_step", mc_steps=MC_STEPS, carry_steps=CARRY_STEPS,
               select_steps=SELECT_STEPS):
    """Steps of the FDMP edges, one for each MC value (the MC of the period that the edge starts),
    with the counter deciding from what has settled at its decision edges."""
    phase = _phase(start_phase)
    mc_sequence = list(mc_sequence)
    if not mc_sequence:
        raise ValueError("no MC values")
    for mc_high in mc_sequence:
        if not isinstance(mc_high, bool):
            raise ValueError(f"MC {mc_high!r} is not a bool")
    sampling_edge(0, phase, path)

    # before the first edge every register holds what the first period would give it
    window = 0
    first_carry = step(mc_sequence[0], phase)[2]
    mc_history = [(float("-inf"), mc_sequence[0])]
    carry_history = [(float("-inf"), first_carry)]
    select_history = [(float("-inf"), phase)]
    edges = []
    for mc_high in mc_sequence:
        edge = sampling_edge(window, phase, path)
        edges.append(edge)
        _, following, carry = step(mc_high, phase)
        mc_history.append((edge, mc_high))
        carry_history.append((edge, carry))
        select_history.append((edge, following))

        z = _settled(select_history, window, select_steps) == 0
        if _settled(mc_history, window + COUNT_2_DECISION, mc_steps) and z:
            count = 2
        else:
            mc_then = _settled(mc_history, window + COUNT_4_DECISION, mc_steps)
            carry_then = _settled(carry_history, window + COUNT_4_DECISION, carry_steps)
            count = 4 if (not mc_then and carry_then) else 3
        window += PHASES * count
        phase = following
    return edges


def timed_periods(mc_sequence, start_phase=0, path="two_step", **latencies):
    """FDMP periods (Fractions of a ring period) of the timed model."""
    edges = edge_steps(list(mc_sequence) + [True], start_phase, path, **latencies)
    return [Fraction(later - earlier, PHASES) for earlier, later in zip(edges[:-1], edges[1:])]


def timed_ratios(s_sequence, start_phase=0, path="two_step", **latencies):
    periods = timed_periods(mc_sequence(s_sequence), start_phase, path, **latencies)
    return [sum(periods[k:k + PROGRAM]) for k in range(0, len(periods), PROGRAM)]
