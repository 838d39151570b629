import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from model import pump_code

REF_HZ = 120e6
GAIN_STEP_V = pump_code.GAIN_STEP_V
PUMP_CURRENTS_A = pump_code.CODE_CURRENTS_A

CORNER_KEYS = ("name", "run", "band", "vpreset_v", "f_preset_hz", "kvco_hz_per_v", "vth_lo_v", "vth_hi_v",
               "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "latency_s", "r_preset_ohm", "bank_step")


@dataclass(frozen=True)
class Corner:
    name: str
    run: str
    band: int
    vpreset_v: float
    f_preset_hz: float
    kvco_hz_per_v: float
    vth_lo_v: float
    vth_hi_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    latency_s: float
    r_preset_ohm: float
    bank_step: float


def load_corner(path):
    """Corner parameters from a case file; every key must be there and nothing else."""
    data = tomllib.loads(Path(path).read_text())
    missing = [key for key in CORNER_KEYS if key not in data]
    extra = [key for key in data if key not in CORNER_KEYS]
    if missing or extra:
        raise ValueError(f"{path}: missing {missing}, unknown {extra}")
    values = {key: data[key] for key in CORNER_KEYS}
    for key in CORNER_KEYS[3:]:
        values[key] = float(values[key])
        if not math.isfinite(values[key]):
            raise ValueError(f"{path}: {key} is not finite")
    if not 0 <= values["band"] <= 15:
        raise ValueError(f"{path}: band {values['band']} is outside 0 to 15")
    return Corner(**values)


def ratio(s):
    """Division ratio of one fdiv cycle for swallow count s."""
    return 23 + 0.375 * s


def band_frequency(corner, band):
    """Ring frequency at vpreset for a band: a binary bank adds equal capacitance steps to the stage."""
    return corner.f_preset_hz * (1 + corner.bank_step * corner.band) / (1 + corner.bank_step * band)


def ring_frequency(corner, band, vctrl):
    """f_band(v0) + Kvco (vctrl - v0) with v0 = vpreset, the gain scaled with the band's frequency."""
    f_band = band_frequency(corner, band)
    gain = corner.kvco_hz_per_v * f_band / corner.f_preset_hz
    return max(f_band + gain * (vctrl - corner.vpreset_v), 0.05 * f_band)


@dataclass
class Controls:
    en_osc: int = 0
    en_cp: int = 0
    hold_div: int = 1
    hold_pfd: int = 1
    preset: int = 1
    preset_dn: int = 0
    preset_up: int = 0
    band: int = 0
    code: int = 0


class Filter:
    """Third-order loop filter: C1 behind R1 and C2 on vcp, R3 C3 to vctrl, preset switches on vcp and vctrl."""

    def __init__(self, corner, vstart):
        self.corner = corner
        self.state = np.full(3, float(vstart))
        self._cache = {}

    @property
    def vctrl(self):
        return float(self.state[2])

    def _system(self, conductance):
        c = self.corner
        g1, g3 = 1 / c.r1_ohm, 1 / c.r3_ohm
        return np.array([
            [-g1 / c.c1_f, g1 / c.c1_f, 0.0],
            [g1 / c.c2_f, -(g1 + g3 + conductance) / c.c2_f, g3 / c.c2_f],
            [0.0, g3 / c.c3_f, -(g3 + conductance) / c.c3_f],
        ])

    def advance(self, dt, current=0.0, target=None):
        """Holds the pump current (into vcp) and the preset target for dt; exact for a linear network."""
        if dt <= 0:
            return
        c = self.corner
        conductance = 0.0 if target is None else 1 / c.r_preset_ohm
        drive = np.array([0.0, (current + conductance * (target or 0.0)) / c.c2_f,
                          conductance * (target or 0.0) / c.c3_f])
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = self._system(conductance)
        augmented[:3, 3] = drive
        step = expm(augmented * dt)
        self.state = step[:3, :3] @ self.state + step[:3, 3]


@dataclass
class Event:
    time: float
    kind: str


@dataclass
class Plant:
    """Behavioural loop around the logic: ring, dividers, PFD, pump, filter and window comparators."""

    corner: Corner
    ref_origin: float = 0.0
    ref_period: float = 1 / REF_HZ
    leakage_a: float = 0.0
    scale: float = 1.0
    pinned_hz: float | None = None
    controls: Controls = field(default_factory=Controls)

    def __post_init__(self):
        self.filter = Filter(self.corner, self.corner.vpreset_v)
        self.time = self.ref_origin
        self.pfd = 0
        self.dividing = False
        self.cycles_left = 0.0
        self.fall_time = None
        self.s = 4
        self.next_ref = 0
        self.last_ref_time = None
        self.phase_errors = []
        self.div_edges = []
        self.ring_log = []
        self.ref_edges_seen = 0

    # ring
    def frequency(self, vctrl=None):
        if not self.controls.en_osc:
            return 0.0
        if self.pinned_hz is not None:
            return self.pinned_hz
        vctrl = self.filter.vctrl if vctrl is None else vctrl
        return self.scale * ring_frequency(self.corner, self.controls.band, vctrl)

    @property
    def vctrl(self):
        return self.filter.vctrl

    @property
    def drift_lo(self):
        return int(self.vctrl < self.corner.vth_lo_v)

    @property
    def drift_hi(self):
        return int(self.vctrl > self.corner.vth_hi_v)

    def pump_current(self):
        if not self.controls.en_cp or self.pfd == 0:
            return 0.0
        # up discharges vctrl, because the ring's gain is negative
        current = PUMP_CURRENTS_A[self.controls.code]
        return -current if self.pfd > 0 else current

    def preset_target(self):
        c = self.controls
        if not c.preset:
            return None
        return self.corner.vpreset_v + GAIN_STEP_V * (c.preset_up - c.preset_dn)

    def advance(self, time):
        """Moves the filter and the ring's phase up to time."""
        dt = time - self.time
        if dt < 0:
            raise ValueError(f"time runs backwards by {-dt:g} s")
        if dt == 0:
            return
        f_before = self.frequency()
        leak = self.leakage_a if not self.controls.en_cp else 0.0
        self.filter.advance(dt, self.pump_current() - leak, self.preset_target())
        f_after = self.frequency()
        if self.dividing:
            self.cycles_left -= 0.5 * (f_before + f_after) * dt
        self.time = time

    def apply(self, time, controls):
        """New logic outputs seen at time."""
        self.advance(time)
        old = self.controls
        self.controls = controls
        running = controls.en_osc and not controls.hold_div
        if running and not self.dividing:
            self.dividing = True
            self.cycles_left = ratio(self.s) + self.corner.latency_s * self.frequency()
        elif not running and self.dividing:
            self.dividing = False
            if self.fall_time is not None:
                self.fall_time = time
        if controls.hold_pfd:
            self.pfd = 0
        if old.hold_pfd and not controls.hold_pfd:
            self.ref_edges_seen = 0

    def ref_time(self, index):
        return self.ref_origin + index * self.ref_period

    def next_event(self):
        """The next ref edge, fdiv rising or falling edge, or None while nothing moves."""
        events = []
        if self.dividing or not self.controls.hold_pfd:
            while self.ref_time(self.next_ref) < self.time:
                self.next_ref += 1
            events.append(Event(self.ref_time(self.next_ref), "ref"))
        if self.dividing:
            frequency = self.frequency()
            if frequency > 0:
                events.append(Event(self.time + max(self.cycles_left, 0.0) / frequency, "rise"))
        if self.fall_time is not None:
            events.append(Event(self.fall_time, "fall"))
        return min(events, key=lambda event: event.time) if events else None

    def ref_edge(self, time):
        self.advance(time)
        self.next_ref = round((time - self.ref_origin) / self.ref_period) + 1
        if self.controls.hold_pfd:
            return
        self.ref_edges_seen += 1
        self.last_ref_time = time
        self.pfd = 0 if self.pfd < 0 else 1

    def rise(self, time, s):
        """fdiv rising edge; s is the swallow count the logic presents for the cycle that starts."""
        self.advance(time)
        self.s = s
        frequency = self.frequency()
        self.cycles_left += ratio(s)
        self.fall_time = time + 0.5 * ratio(s) / frequency
        self.div_edges.append(time)
        self.ring_log.append((time, frequency))
        if self.controls.hold_pfd:
            return
        if self.pfd > 0 and self.last_ref_time is not None:
            self.phase_errors.append((time, time - self.last_ref_time))
        elif self.pfd == 0:
            partner = math.ceil((time - self.ref_origin) / self.ref_period)
            self.phase_errors.append((time, time - self.ref_time(partner)))
        self.pfd = 0 if self.pfd > 0 else -1

    def fall(self, time):
        self.advance(time)
        self.fall_time = None
