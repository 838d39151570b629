import math

REF_HZ = 120e6
N_SEARCH = 24.5
GAIN_STEP_V = 0.25
GAIN_PERIODS = 1024

# pump current of each code at tt and 27 C, from tb/pump_current.sp
CODE_CURRENTS_A = (111.6e-6, 132.9e-6, 156.8e-6, 178.1e-6)

# Icp |Kvco| (A Hz/V) for a 2 MHz crossover at N = 24.75 with the whole filter impedance (R1 = 4.85 kOhm,
# C1 = 73 pF, C2 = 3.9 pF, and R3 = 4 kOhm to C3 = 1 pF with 0.2 pF of ring gate load)
ICP_KVCO = 7.0e4


def pick(kvco_hz_per_v):
    """Code whose current brings Icp |Kvco| nearest the design product, on a log scale."""
    gain = abs(kvco_hz_per_v)
    if not gain > 0 or not math.isfinite(gain):
        raise ValueError(f"gain {kvco_hz_per_v!r} is not a finite non-zero number")
    errors = [abs(math.log(current * gain / ICP_KVCO)) for current in CODE_CURRENTS_A]
    return errors.index(min(errors))


def delta_count(kvco_hz_per_v):
    """fdiv count difference over GAIN_PERIODS refclk periods between vpreset - 0.25 V and + 0.25 V at S = 4."""
    return abs(kvco_hz_per_v) * 2 * GAIN_STEP_V / N_SEARCH * GAIN_PERIODS / REF_HZ


def count_thresholds():
    """The sequencer's thresholds, lowest first: a count difference below the first picks code 3, above
    the last code 0."""
    gains = [ICP_KVCO / current for current in CODE_CURRENTS_A]
    bounds = [math.sqrt(high * low) for high, low in zip(gains, gains[1:])]
    return [delta_count(gain) for gain in sorted(bounds)]
