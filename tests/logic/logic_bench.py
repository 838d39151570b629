import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import plant, pump_code  # noqa: E402

REF_PERIOD_FS = 8333334
REF_PERIOD = REF_PERIOD_FS * 1e-15
SEARCH_RATIO = 24.5
SEARCH_PERIODS = 256
BAND_TARGET_HZ = 2.9625e9
K_SPREAD_OFF = 11184811
K_SPREAD_LOW = 5592405
TRIANGLE_PERIOD = 3871
TRIANGLE_STEP = 2889
LOCK_TIME = 480 * REF_PERIOD

CONTROL, K_LOW, K_HIGH, STEP, BAND, CODE, STATUS, CALIBRATION, BAND_COUNT, GAIN_COUNT = range(10)
LOCK, LOSS, CAL_DONE, CAL_FAIL, DRIFT_LO, DRIFT_HI, DRIFT_LO_NOW, DRIFT_HI_NOW, ASLEEP = (1 << i for i in range(9))
CONTROLS = ("en_osc", "en_cp", "hold_div", "hold_pfd", "preset", "preset_dn", "preset_up", "band", "code")


def now():
    return get_sim_time("fs") * 1e-15


def corner(name):
    return plant.load_corner(ROOT / "tests" / "cases" / f"logic_corner_{name}.toml")


def nearest_band(corner_values):
    return min(range(16), key=lambda band: abs(plant.band_frequency(corner_values, band) - BAND_TARGET_HZ))


def expected_count(frequency):
    return frequency / SEARCH_RATIO * SEARCH_PERIODS * REF_PERIOD


def mean_between(log, start, end):
    """Mean of the values logged between start and end; zero when none was."""
    values = [value for time, value in log if start <= time <= end]
    return sum(values) / len(values) if values else 0.0


def triangle_period(trace, top):
    """fdiv periods from the last K at the top, through the sweep, back to the top; None if it never returns."""
    leave = next((index for index, k in enumerate(trace) if k < top), None)
    if leave is None or leave == 0:
        return None
    back = next((index for index in range(leave, len(trace)) if trace[index] == top), None)
    return None if back is None else back - (leave - 1)


def moving_steps(trace):
    return [later - earlier for earlier, later in zip(trace, trace[1:]) if later != earlier]


def swallow_error(s_values, k_values):
    """Swallow counts presented on fdiv against the mean that K asks for; s made at edge n is read at n + 1."""
    if len(s_values) != len(k_values) or len(s_values) < 2:
        raise ValueError("the S and K traces must be equal and longer than one edge")
    return sum(s_values[1:]) - sum(4 + k / 2**24 for k in k_values[:-1])


class Bench:
    """The logic with the behavioural loop closed around it, and the checks of one case."""

    def __init__(self, dut, case, corner_values, **options):
        self.dut = dut
        self.case = case
        self.corner = corner_values
        self.options = options
        self.checks = []
        self.events = []
        self.k_trace = None

    def check(self, name, ok, detail=""):
        self.checks.append({"case": self.case, "check": name, "ok": bool(ok), "detail": str(detail)})
        if not ok:
            self.dut._log.error("%s: %s failed (%s)", self.case, name, detail)

    def finish(self):
        path = os.environ.get("LOGIC_CHECKS")
        if path:
            with open(path, "a") as out:
                for entry in self.checks:
                    out.write(json.dumps(entry) + "\n")
        failed = [entry["check"] for entry in self.checks if not entry["ok"]]
        assert self.checks, "no check was made"
        assert not failed, f"failed checks: {failed}"

    # start-up
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fdiv.value = 0
        dut.drift_lo.value = 0
        dut.drift_hi.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        Clock(dut.refclk, REF_PERIOD_FS, unit="fs").start()
        await Timer(REF_PERIOD_FS // 4, unit="fs")
        self.origin = now() - REF_PERIOD / 4
        self.plant = plant.Plant(self.corner, ref_origin=self.origin, ref_period=REF_PERIOD, **self.options)
        for _ in range(4):
            await RisingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.run_plant())
        for name in ("hold_div", "hold_pfd", "en_osc", "en_cp", "lock", "band"):
            cocotb.start_soon(self.watch(name))

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.events.append((now(), name, int(signal.value)))

    def controls(self):
        dut = self.dut
        return plant.Controls(**{name: int(getattr(dut, name).value) for name in CONTROLS})

    async def run_plant(self):
        dut = self.dut
        model = self.plant
        changes = [getattr(dut, name).value_change for name in CONTROLS]
        drift = (0, 0)
        while True:
            event = model.next_event()
            if event is None:
                await First(*changes)
                model.apply(now(), self.controls())
            else:
                target_fs = round(event.time * 1e15)
                if event.kind == "ref":
                    target_fs += 1000
                wait_fs = target_fs - get_sim_time("fs")
                if wait_fs > 0:
                    await Timer(wait_fs, unit="fs")
                time = max(event.time, model.time)
                model.apply(time, self.controls())
                if event.kind == "ref":
                    model.ref_edge(time)
                elif event.kind == "rise" and model.dividing:
                    swallow = int(dut.s.value)
                    model.rise(time, swallow)
                    dut.fdiv.value = 1
                    if self.k_trace is not None:
                        self.k_trace.append((time, int(dut.logic_top.k.value), swallow))
                elif event.kind == "fall":
                    model.fall(time)
                    dut.fdiv.value = 0
            flags = (model.drift_lo, model.drift_hi)
            if flags != drift:
                dut.drift_lo.value, dut.drift_hi.value = flags
                drift = flags

    # register port
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.we.value = 1
        dut.addr.value = address
        dut.wdata.value = data
        await FallingEdge(dut.refclk)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.addr.value = address
        await RisingEdge(dut.refclk)
        return int(dut.rdata.value)

    async def status(self):
        return await self.read(STATUS)

    async def wait_for(self, condition, limit, step=0.1e-6):
        """Polls condition every step until limit seconds from now; returns the time it held, or None."""
        end = now() + limit
        while now() < end:
            if condition():
                return now()
            await Timer(round(step * 1e15), unit="fs")
        return now() if condition() else None

    async def wait(self, seconds):
        await Timer(round(seconds * 1e15), unit="fs")

    def last(self, name, before=None):
        values = [(time, value) for time, signal, value in self.events
                  if signal == name and (before is None or time <= before)]
        return values[-1] if values else None

    def ring_mean(self, start, end):
        return mean_between(self.plant.ring_log, start, end)

    # calibration and lock
    async def calibrate(self, limit=60e-6):
        dut = self.dut
        start = now()
        done = await self.wait_for(lambda: int(dut.logic_top.cal_done.value) or int(dut.logic_top.cal_fail.value),
                                   limit, step=0.5e-6)
        return None if done is None else done - start

    async def calibrate_and_lock(self):
        """The start-up checks every case shares: calibration, band, code and lock."""
        dut = self.dut
        elapsed = await self.calibrate()
        self.check("calibration ends", elapsed is not None, f"{elapsed}")
        if elapsed is None:
            return False
        status = await self.status()
        self.check("calibration succeeds", status & CAL_DONE and not status & CAL_FAIL, f"status {status:#06x}")

        band = nearest_band(self.corner)
        calibration = await self.read(CALIBRATION)
        self.check("band nearest 2.9625 GHz", calibration & 0xF == band and int(dut.band.value) == band,
                   f"chose {calibration & 0xF}, expected {band}")
        count = await self.read(BAND_COUNT)
        expected = expected_count(plant.band_frequency(self.corner, band))
        self.check("band count", abs(count - expected) <= 2, f"{count} against {expected:.1f}")

        gain = abs(self.corner.kvco_hz_per_v) * plant.band_frequency(self.corner, band) / self.corner.f_preset_hz
        delta = await self.read(GAIN_COUNT)
        self.check("gain count", abs(delta - pump_code.delta_count(gain)) <= 2,
                   f"{delta} against {pump_code.delta_count(gain):.1f}")
        code = pump_code.pick(gain)
        self.check("pump code from the gain", (calibration >> 4) & 3 == code and int(dut.code.value) == code,
                   f"chose {(calibration >> 4) & 3}, expected {code}")

        locked = await self.wait_for(lambda: int(dut.lock.value), 15e-6, step=0.1e-6)
        self.check("lock asserts", locked is not None)
        return locked is not None


async def locked_bench(dut, case, corner_name="tt", **options):
    bench = Bench(dut, case, corner(corner_name), **options)
    await bench.start()
    locked = await bench.calibrate_and_lock()
    return bench, locked


async def corner_case(dut, corner_name):
    bench, locked = await locked_bench(dut, f"start_{corner_name}", corner_name)
    if locked:
        await bench.wait(3e-6)
        target = (24.5 + 0.375 * K_SPREAD_OFF / 2**24) / REF_PERIOD
        frequency = bench.ring_mean(now() - 1e-6, now())
        bench.check("ring at 24.75 times refclk", abs(frequency / target - 1) < 200e-6,
                    f"{frequency / 1e9:.6f} GHz against {target / 1e9:.6f} GHz")
        status = await bench.status()
        bench.check("no loss, no drift flag", not status & (LOSS | DRIFT_LO | DRIFT_HI) and status & LOCK,
                    f"status {status:#06x}")
        bench.check("vctrl inside the window", 0.7 < bench.plant.vctrl < 1.7, f"{bench.plant.vctrl:.3f} V")
    bench.finish()


@cocotb.test()
async def start_tt(dut):
    await corner_case(dut, "tt")


@cocotb.test()
async def start_slow(dut):
    await corner_case(dut, "slow")


@cocotb.test()
async def start_fast(dut):
    await corner_case(dut, "fast")


@cocotb.test()
async def calibration_fails(dut):
    # every band 60% fast, so the slowest is still far above the target
    fast_bank = replace(corner("tt"), f_preset_hz=1.6 * corner("tt").f_preset_hz)
    bench = Bench(dut, "calibration_fails", fast_bank)
    await bench.start()
    elapsed = await bench.calibrate()
    bench.check("calibration ends", elapsed is not None)
    status = await bench.status()
    bench.check("cal_fail in the status", status & CAL_FAIL and not status & CAL_DONE, f"status {status:#06x}")
    count = await bench.read(BAND_COUNT)
    slowest = expected_count(plant.band_frequency(fast_bank, 15))
    bench.check("nearest band's count kept", abs(count - slowest) <= 2, f"{count} against {slowest:.1f}")
    await bench.wait(10e-6)
    status = await bench.status()
    bench.check("no lock", not status & LOCK and not int(dut.lock.value)
                and bench.last("lock") is None, f"status {status:#06x}")
    bench.check("loop left open", int(dut.preset.value) == 1 and int(dut.en_cp.value) == 0
                and int(dut.hold_pfd.value) == 1)
    bench.finish()


async def offset_case(dut, case, offset, slips_allowed, watch_after):
    bench, locked = await locked_bench(dut, case)
    if locked:
        pinned_at = now()
        bench.plant.pinned_hz = (1 + offset) / REF_PERIOD * (24.5 + 0.375 * K_SPREAD_OFF / 2**24)
        slip_time = REF_PERIOD / abs(offset)
        lost = await bench.wait_for(lambda: not int(dut.lock.value), slips_allowed * slip_time + 0.2e-6,
                                    step=20e-9)
        bench.check("lock drops within two slips", lost is not None,
                    f"{'never' if lost is None else f'{(lost - pinned_at) * 1e6:.2f} us'} against "
                    f"{slips_allowed * slip_time * 1e6:.2f} us")
        status = await bench.status()
        bench.check("loss in the status", status & LOSS, f"status {status:#06x}")
        await bench.write(STATUS, LOSS)
        status = await bench.status()
        bench.check("loss clears when written", not status & LOSS, f"status {status:#06x}")
        start = now()
        await bench.wait(watch_after)
        relocked = [time for time, name, value in bench.events if name == "lock" and value and time > start]
        bench.check("lock never asserts while pinned", not relocked,
                    f"lock rose at {[(time - start) * 1e6 for time in relocked]} us")
    bench.finish()


@cocotb.test()
async def pinned_low(dut):
    await offset_case(dut, "pinned_low", -0.003, 2, 12e-6)


@cocotb.test()
async def offset_one_percent(dut):
    await offset_case(dut, "offset_one_percent", 0.01, 2, 6e-6)


@cocotb.test()
async def standby_wake(dut):
    # a small leak moves vctrl in standby, so the loop has something to correct after wake
    bench, locked = await locked_bench(dut, "standby_wake", leakage_a=1e-9)
    if locked:
        await bench.write(CONTROL, 0b1000)
        asleep = await bench.wait_for(lambda: int(dut.en_osc.value) == 0, 0.2e-6, step=REF_PERIOD)
        bench.check("ring off in standby", asleep is not None)
        stop = [name for _, name, value in bench.events[-6:] if value == (0 if name in ("en_cp", "en_osc") else 1)]
        bench.check("PFD and pump stop first, then the dividers, then the ring",
                    stop[-4:] == ["hold_pfd", "en_cp", "hold_div", "en_osc"]
                    or stop[-4:] == ["en_cp", "hold_pfd", "hold_div", "en_osc"], f"{stop}")
        status = await bench.status()
        bench.check("asleep in the status, lock frozen", status & ASLEEP and status & LOCK, f"status {status:#06x}")

        await bench.wait(1e-3)
        status = await bench.status()
        bench.check("no loss through 1 ms of standby", not status & LOSS and status & LOCK, f"status {status:#06x}")

        wake = now()
        await bench.write(CONTROL, 0)
        released = await bench.wait_for(lambda: int(dut.hold_pfd.value) == 0, 1e-6, step=REF_PERIOD / 2)
        bench.check("PFD released", released is not None)
        await bench.wait(4 * REF_PERIOD)
        ring = bench.last("en_osc")
        dividers = bench.last("hold_div")
        pfd = bench.last("hold_pfd")
        pump = bench.last("en_cp")
        order_ok = ring and dividers and pfd and ring[1] == 1 and dividers[1] == 0 and ring[0] < dividers[0]
        bench.check("ring starts before the dividers", order_ok, f"{ring} {dividers}")
        if order_ok and pfd and pump:
            edge = (dividers[0] - bench.origin) / REF_PERIOD
            bench.check("dividers leave reset on a refclk rising edge", abs(edge - round(edge)) < 1e-3,
                        f"{edge:.4f} periods")
            bench.check("PFD and pump released on the next falling edge",
                        abs(pfd[0] - dividers[0] - REF_PERIOD / 2) < 2e-12
                        and abs(pump[0] - pfd[0]) < 2e-12 and pump[1] == 1,
                        f"{(pfd[0] - dividers[0]) * 1e9:.3f} ns after the dividers")
            first = [error for time, error in bench.plant.phase_errors if time > pfd[0]][:1]
            bench.check("first PFD pair within one FDMP period",
                        first and abs(first[0]) < 3.25 / bench.plant.frequency(), f"{first}")
            relock = await bench.wait_for(lambda: int(dut.lock.value) == 1 and bench.last("lock")[0] > wake,
                                          LOCK_TIME + 0.3e-6, step=20e-9)
            delay = None if relock is None else bench.last("lock")[0] - pfd[0]
            bench.check("lock 4 us after the PFD release",
                        delay is not None and LOCK_TIME - 0.1e-6 <= delay <= LOCK_TIME + 3 * REF_PERIOD,
                        f"{None if delay is None else delay * 1e6} us")
        status = await bench.status()
        bench.check("no loss event on wake", not status & LOSS, f"status {status:#06x}")
    bench.finish()


@cocotb.test()
async def drift_flag(dut):
    # the ring slows by 20%, as when it warms, and the loop follows it down past vth_lo
    bench, locked = await locked_bench(dut, "drift_flag")
    if locked:
        band = int(dut.band.value)
        start = now()
        steps = 100
        for index in range(steps + 1):
            bench.plant.scale = 1 - 0.2 * index / steps
            await bench.wait(0.2e-6)
        bench.check("vctrl below the low threshold", bench.plant.vctrl < bench.corner.vth_lo_v,
                    f"{bench.plant.vctrl:.3f} V")
        status = await bench.status()
        bench.check("drift_lo flagged", status & DRIFT_LO and status & DRIFT_LO_NOW and not status & DRIFT_HI,
                    f"status {status:#06x}")
        for index in range(steps + 1):
            bench.plant.scale = 0.8 + 0.2 * index / steps
            await bench.wait(0.2e-6)
        await bench.wait(1e-6)
        status = await bench.status()
        bench.check("flag stays once the comparator clears", status & DRIFT_LO and not status & DRIFT_LO_NOW,
                    f"status {status:#06x}")
        await bench.write(STATUS, DRIFT_LO)
        status = await bench.status()
        bench.check("flag clears when written", not status & DRIFT_LO, f"status {status:#06x}")
        bands = {value for time, name, value in bench.events if name == "band" and time > start}
        bench.check("band never changes", int(dut.band.value) == band and not bands, f"{band} to {int(dut.band.value)}")
        bench.check("lock held through the drift", status & LOCK and not status & LOSS, f"status {status:#06x}")
    bench.finish()


@cocotb.test()
async def registers(dut):
    bench, locked = await locked_bench(dut, "registers")
    defaults = {CONTROL: 0, K_LOW: K_SPREAD_OFF & 0xFFFF, K_HIGH: K_SPREAD_OFF >> 16, STEP: TRIANGLE_STEP,
                BAND: 0, CODE: 0}
    for address, value in defaults.items():
        read = await bench.read(address)
        bench.check(f"register {address} reset value", read == value, f"{read:#x} against {value:#x}")
    band = int(dut.band.value)
    code = int(dut.code.value)
    written = {K_LOW: 0x1234, K_HIGH: 0x56, STEP: 0xBEEF, BAND: 0x5, CODE: 0x2}
    for address, value in written.items():
        await bench.write(address, value)
    for address, value in written.items():
        read = await bench.read(address)
        bench.check(f"register {address} reads back", read == value, f"{read:#x} against {value:#x}")
    unused = await bench.read(0x1F)
    bench.check("unused address reads zero", unused == 0, f"{unused:#x}")
    bench.check("no override until enabled", int(dut.band.value) == band and int(dut.code.value) == code)
    await bench.write(CONTROL, 0b0110)
    await bench.read(CONTROL)
    bench.check("band and code overrides reach the pins", int(dut.band.value) == 5 and int(dut.code.value) == 2,
                f"band {int(dut.band.value)} code {int(dut.code.value)}")
    await bench.write(CONTROL, 0b0010)
    await bench.read(CONTROL)
    bench.check("code override alone released", int(dut.band.value) == 5 and int(dut.code.value) == code)
    await bench.write(CONTROL, 0)
    await bench.read(CONTROL)
    bench.check("calibrated band and code return", int(dut.band.value) == band and int(dut.code.value) == code)
    calibration = await bench.read(CALIBRATION)
    bench.check("calibration register", calibration == band | code << 4, f"{calibration:#x}")
    bench.check("status readable", ((await bench.status()) & CAL_DONE) != 0)
    bench.finish()


@cocotb.test()
async def spreading(dut):
    bench, locked = await locked_bench(dut, "spreading")
    if locked:
        bench.k_trace = []
        await bench.write(CONTROL, 1)
        await bench.wait(1.25 * TRIANGLE_PERIOD * REF_PERIOD)
        times = [time for time, _, _ in bench.k_trace]
        trace = [k for _, k, _ in bench.k_trace]
        swallows = [swallow for _, _, swallow in bench.k_trace]
        moving = moving_steps(trace)
        bench.check("triangle step 2889 per fdiv period",
                    moving and all(abs(step) == TRIANGLE_STEP for step in moving),
                    f"steps {sorted(set(moving))[:4]}")
        period = triangle_period(trace, K_SPREAD_OFF)
        bench.check("triangle period 3871 fdiv periods", period == TRIANGLE_PERIOD, f"{period} periods")
        error = swallow_error(swallows, trace)
        bench.check("swallow counts on fdiv follow the sweep", abs(error) <= 4,
                    f"{error:+.2f} counts over {len(trace)} periods")
        bottom = trace.index(min(trace))
        back = bottom + trace[bottom:].index(K_SPREAD_OFF) if K_SPREAD_OFF in trace[bottom:] else 0
        low, high = min(trace), max(trace)
        bench.check("K between 11184811 and 5592405",
                    K_SPREAD_LOW <= low < K_SPREAD_LOW + TRIANGLE_STEP and high == K_SPREAD_OFF,
                    f"{low} to {high}")

        # the ring follows the sweep: 2.970 GHz at the top, 0.5% lower at the bottom
        window = 100 * REF_PERIOD
        for label, index in (("top", back or 0), ("bottom", bottom)):
            ring = bench.ring_mean(times[index] - window, times[index] + window)
            expected = (24.5 + 0.375 * trace[index] / 2**24) / REF_PERIOD
            bench.check(f"ring follows the sweep at the {label}", abs(ring / expected - 1) < 5e-4,
                        f"{ring / 1e9:.5f} GHz against {expected / 1e9:.5f} GHz")
        status = await bench.status()
        bench.check("lock held while spreading", status & LOCK and not status & LOSS, f"status {status:#06x}")

        await bench.write(CONTROL, 0)
        await bench.wait(1e-6)
        recent = [k for _, k, _ in bench.k_trace[-50:]]
        bench.check("spreading off returns K to 11184811", recent and all(k == K_SPREAD_OFF for k in recent))
    bench.finish()
