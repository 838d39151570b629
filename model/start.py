import re
from pathlib import Path

REF_HZ = 120e6
SEQUENCER_RTL = Path(__file__).resolve().parent.parent / "rtl" / "seq.sv"
COUNTS = ("BIAS_CYCLES", "RING_CYCLES", "BAND_SETTLE_CYCLES", "SEARCH_PERIODS", "PRESET_SETTLE_CYCLES",
          "GAIN_PERIODS")

# reset synchroniser, then the edge that enables the bias
RESET_CYCLES = 3
SEARCH_BANDS = 4

# the kept band and the next code up are counted again; band 15 has no upper neighbour and
# skips one count, and the longer sequence is taken
PICK_BANDS = 2


def sequencer_counts(path=SEQUENCER_RTL):
    """The sequencer's waits and counting windows in refclk periods, from its parameters."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    text = path.read_text()
    counts = {}
    for name in COUNTS:
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ValueError(f"{path} sets no {name}")
        counts[name] = int(match.group(1))
        if counts[name] <= 0:
            raise ValueError(f"{path}: {name} is {counts[name]}")
    return counts


def cold_start(counts, bias_startup_s, wake_s, lock_s, ref_hz=REF_HZ):
    """Steps from reset release to lock as (name, seconds); the bias starts inside the
    sequencer's bias wait, which it must not outlast."""
    period = 1 / ref_hz
    bias_wait = counts["BIAS_CYCLES"] * period
    if not 0 < bias_startup_s <= bias_wait:
        raise ValueError(f"bias start-up {bias_startup_s * 1e9:.1f} ns against a wait of "
                         f"{bias_wait * 1e9:.1f} ns")
    if not wake_s > 0 or lock_s is None or not lock_s > 0:
        raise ValueError(f"no lock time (wake {wake_s}, lock {lock_s})")

    band_count = (counts["BAND_SETTLE_CYCLES"] + counts["SEARCH_PERIODS"]) * period
    gain_count = (counts["PRESET_SETTLE_CYCLES"] + counts["GAIN_PERIODS"]) * period
    return [
        ("reset and bias enable", RESET_CYCLES * period),
        ("bias wait", bias_wait),
        ("ring start", counts["RING_CYCLES"] * period),
        ("band search", SEARCH_BANDS * band_count),
        ("band pick", PICK_BANDS * band_count),
        ("gain counts", 2 * gain_count),
        ("preset return", counts["PRESET_SETTLE_CYCLES"] * period),
        ("loop release", wake_s),
        ("lock from vpreset", lock_s),
    ]


def total(steps):
    return sum(seconds for _, seconds in steps)
