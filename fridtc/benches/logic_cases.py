# ----------------------------------------------------------------------------
# logic_cases.py : cocotb cases of the loop logic closed around the model
# ----------------------------------------------------------------------------
import json
import os
import pickle
import statistics
from collections import deque
from pathlib import Path

import cocotb
from cocotb import simulator
from cocotb.triggers import ReadOnly, Timer, ValueChange
from cocotb.utils import get_sim_steps, get_sim_time

from fridtc import logicref, model
from fridtc.benches.logic import find
from fridtc.modulator import channel, gain_word

# ---------------------------------------------------------------- registers
CTRL, CHANNEL, BAND, DTC_GAIN, TRIM, STATUS, COUNT, LOCKCFG = range(0, 32, 4)
STATES = ("RESET", "PRESET", "BAND_SEARCH", "GAIN_CAL", "ACQUIRE", "CALIBRATE", "LOCKED")
FLAGS  = {"lock_lost": 9, "band_fail": 10, "trim_fail": 11, "acquire_fail": 12, "cal_fail": 13}
FAILS  = ("band_fail", "trim_fail", "acquire_fail", "cal_fail")

LOCK_LIMIT   = 80000      # reference cycles from enable to LOCKED
HOLD_CYCLES  = 3000       # LOCKED must last this long
GAIN_TOL     = 0.04       # G within 4% of one period's worth of DTC steps
POLL         = 64         # reference cycles between STATUS reads


def read_word(handle):
    """A vector as an int; X or Z is a miss. The string read skips LogicArray, which is slow."""
    bits = handle._handle.get_signal_val_binstr()
    try:
        return int(bits, 2)
    except ValueError:
        raise Miss(f"unknown logic output {bits}") from None


def decode(word):
    return {"dtc_code": word & 0x1FF, "div_p": (word >> 9) & 0xF, "band": (word >> 13) & 0x7,
            "icp_trim": (word >> 16) & 0xF, "preset_sel": (word >> 20) & 0xF,
            "preset_en": (word >> 24) & 1, "cp_en": (word >> 25) & 1, "vco_en": (word >> 26) & 1,
            "locked": (word >> 27) & 1, "bb_trim": (word >> 28) & 0xFF}


def ctrl_word(enable=1, keep_band=0, lms_en=1, skew_en=1, mu=2, restart=0):
    return enable | keep_band << 1 | lms_en << 2 | skew_en << 3 | mu << 4 | restart << 8


def channel_word(ratio):
    nint, frac = channel(ratio)
    return nint << 16 | frac


class Miss(Exception):
    pass


# ---------------------------------------------------------------- harness
class Harness:
    """The model's edges into the logic, and the logic's outputs back."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.origin = round(get_sim_time("ps"))
        self.now = self.origin
        self.writes = deque()
        self.apb_phase = 0
        self.ref_level = 0
        self.div_level = 0
        self.bb_early = 0
        self.last_div = -1000000
        self.ref_edges = 0
        self.div_edges = 0
        self.word = decode(read_word(dut.outputs))
        self.last_ref = None
        self.error = None
        self.errors = None
        self.locked_seen = False
        self.trace = []
        self.status = {"state": "RESET", **{name: 0 for name in FLAGS}}
        self.pins = {name: getattr(dut, name)._handle.set_signal_val_int for name in
                     ("bb_early", "ref_kick", "div_kick", "psel", "penable", "pwrite", "paddr", "wake")}
        self.outputs = dut.outputs._handle.get_signal_val_binstr
        self.prdata = dut.prdata._handle.get_signal_val_binstr
        # Written straight to the simulator: inside a bare callback cocotb
        # still takes the phase of the last awaited trigger, which may be
        # read-only, and refuses the write.
        self.pwdata = dut.pwdata._handle.set_signal_val_binstr
        self.decoded = {}
        self.steps = int(get_sim_steps(1, "ps"))
        # At gate level the flops switch a unit delay after the clock, so the
        # outputs are read that much later.
        self.settle = int(os.environ.get("FRIDTC_SETTLE_PS", "0"))
        self.wake = 0
        self.wait = 0

    async def edge(self):
        edge = self._schedule()
        await Timer(self.wait, "ps")
        self._kick(edge)
        if self.settle:
            await Timer(self.settle, "ps")
            self.now += self.settle
        await ReadOnly()
        self._sample()
        return edge

    # ------------------------------------------------------------ one edge
    def _schedule(self):
        """The plant's next edge for the outputs now held; sets the wait to it in ps."""
        edge = self.plant.next_edge(self.word)
        due = self.origin + round(edge.time_s * 1e12)
        # An instant slip gives two divider edges at once; the second is
        # kicked one nanosecond later so that the logic sees both.
        if edge.kind == "div":
            due = max(due, self.last_div + 1000)
            self.last_div = due
        self.wait = max(due - self.now, 1)
        self.now += self.wait
        return edge

    def _kick(self, edge):
        if edge.bb_early != self.bb_early:
            self.bb_early = edge.bb_early
            self.pins["bb_early"](0, edge.bb_early)
        if edge.kind == "ref":
            self.apb()
            self.ref_level ^= 1
            self.pins["ref_kick"](0, self.ref_level)
            self.ref_edges += 1
            self.last_ref = edge.time_s + self.plant.dtc[self.word["dtc_code"]]
        else:
            self.div_level ^= 1
            self.pins["div_kick"](0, self.div_level)
            self.div_edges += 1
            if self.last_ref is not None:
                self.error = edge.time_s - self.last_ref
                if self.errors is not None:
                    self.errors.append(self.error)

    def _sample(self):
        bits = self.outputs()
        word = self.decoded.get(bits)
        if word is None:
            try:
                word = decode(int(bits, 2))
            except ValueError:
                raise Miss(f"unknown logic output {bits}") from None
            self.decoded[bits] = word
        self.word = word
        self.locked_seen |= bool(word["locked"])

    def apb(self):
        pins = self.pins
        if self.apb_phase == 0 and self.writes:
            address, data = self.writes.popleft()
            pins["psel"](0, 1)
            pins["pwrite"](0, 1)
            pins["paddr"](0, address)
            self.pwdata(0, f"{data:032b}")
            self.apb_phase = 1
        elif self.apb_phase == 1:
            pins["penable"](0, 1)
            self.apb_phase = 2
        elif self.apb_phase == 2:
            pins["psel"](0, 0)
            pins["penable"](0, 0)
            pins["pwrite"](0, 0)
            self.apb_phase = 0

    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address):
        """Register contents as an APB read returns them; only while the bus is idle."""
        if self.apb_phase != 0:
            raise Miss("read while a write is on the bus")
        await self.writable()
        self.dut.paddr.value = address
        await ReadOnly()
        return read_word(self.dut.prdata)

    async def writable(self):
        """Leave the read-only phase of the last edge before writing an input."""
        await Timer(1, "ps")
        self.now += 1

    async def poll(self):
        if self.apb_phase != 0:
            return self.status
        word = await self.read(STATUS)
        if self._status_state(word) != self.status["state"]:
            self._trace_state(word, await self.read(COUNT))
        self._set_status(word)
        return self.status

    @staticmethod
    def _status_state(word):
        return STATES[word & 7] if (word & 7) < len(STATES) else f"state {word & 7}"

    def _trace_state(self, word, count):
        self.trace.append(f"{self.ref_edges} {self._status_state(word)} band {self.word['band']} "
                          f"icp_trim {self.word['icp_trim']} preset_sel {self.word['preset_sel']} "
                          f"counts {count & 0xFFFF} {count >> 16}")

    def _set_status(self, word):
        self.status = {"state": self._status_state(word),
                       **{name: (word >> bit) & 1 for name, bit in FLAGS.items()}}

    def failed(self):
        return [name for name in FAILS if self.status[name]]

    async def run(self, cycles, until=None):
        """Edges for up to cycles reference cycles, or until until(self) holds.

        The edges run on bare simulator callbacks rather than awaited triggers,
        because the task switch of every trigger costs more than the edge. The
        task sleeps on the wake pin until the run ends.
        """
        if cycles <= 0:
            return False
        self.end = self.ref_edges + cycles
        self.until = until
        self.found = False
        self.failure = None
        self._next()
        await ValueChange(self.dut.wake)
        if self.failure is not None:
            raise self.failure
        return self.found

    def _guard(self, step, *args):
        try:
            step(*args)
        except BaseException as failure:
            self.failure = failure
            self._finish(False)

    def _next(self):
        edge = self._schedule()
        simulator.register_timed_callback(self.wait * self.steps, self._guard, self._fire, edge)

    def _fire(self, edge):
        self._kick(edge)
        if self.settle:
            self.now += self.settle
            simulator.register_timed_callback(self.settle * self.steps, self._guard, self._read_late, edge)
        else:
            simulator.register_readonly_callback(self._guard, self._settled, edge)

    def _read_late(self, edge):
        simulator.register_readonly_callback(self._guard, self._settled, edge)

    def _settled(self, edge):
        self._sample()
        if edge.kind == "ref" and self.ref_edges % POLL == 0 and self.apb_phase == 0:
            self._address(STATUS)
        else:
            self._after_edge()

    def _after_edge(self):
        if self.until is not None and self.until(self):
            self._finish(True)
        elif self.ref_edges >= self.end:
            self._finish(False)
        else:
            self._next()

    # The STATUS read of a poll lies 1 ps after the edge, as an awaited read does.
    def _address(self, address, status=None):
        self.now += 1
        simulator.register_timed_callback(self.steps, self._guard, self._set_address, address, status)

    def _set_address(self, address, status):
        self.pins["paddr"](0, address)
        simulator.register_readonly_callback(self._guard, self._polled, address, status)

    def _polled(self, address, status):
        bits = self.prdata()
        try:
            word = int(bits, 2)
        except ValueError:
            raise Miss(f"unknown logic output {bits}") from None
        if address == STATUS:
            if self._status_state(word) != self.status["state"]:
                self._address(COUNT, word)
                return
            self._set_status(word)
        else:
            self._trace_state(status, word)
            self._set_status(status)
        self._after_edge()

    def _finish(self, found):
        self.found = found
        self.now += 1
        simulator.register_timed_callback(self.steps, self._wake)

    def _wake(self):
        self.wake ^= 1
        self.pins["wake"](0, self.wake)

    async def settle_writes(self):
        while self.writes or self.apb_phase:
            await self.edge()

    async def gain(self):
        await self.settle_writes()
        return (await self.read(DTC_GAIN) & 0x7FFF) / 64

    def describe(self):
        outside = (f"state {self.status['state']}, band {self.word['band']}, icp_trim {self.word['icp_trim']}, "
                   f"bb_trim {self.word['bb_trim']}, flags {','.join(self.failed()) or 'none'}")
        # the routed netlist keeps no tracking hierarchy
        try:
            tracking = self.dut.dut.tracking
        except AttributeError:
            return outside
        inside = {name: read_word(getattr(tracking, name)) for name in
                  ("gain", "gain_settled", "skew_settled", "decisions", "wraps")}
        return (f"{outside}, G {inside['gain'] / 64:.2f}, settled {inside['gain_settled']}{inside['skew_settled']}, "
                f"decisions {inside['decisions']}, wraps {inside['wraps']}")


# ---------------------------------------------------------------- helpers
def corner_of(spec):
    folder = Path(os.environ["FRIDTC_CORNERS"])
    with open(folder / f"model_{spec['corner']}.pickle", "rb") as stored:
        return pickle.load(stored)


def true_gain(plant, ratio):
    """DTC steps in one oscillator period at the channel."""
    lsb = (plant.dtc[511] - plant.dtc[0]) / 511
    return 1 / (ratio * plant.corner.f_ref) / lsb


def trim_centre():
    return 1 << (int(os.environ["FRIDTC_TRIM_BITS"]) - 1)


def fastest_order(corner):
    """Bands from the fastest to the slowest at mid-rail."""
    mid = corner.vdd / 2
    return sorted(corner.tuning, key=lambda band: -corner.frequency(band, mid)[0])


async def start(h, spec, ratio, gain=None, ctrl=None, band=None, trim=None):
    await h.run(3)
    await h.writable()
    h.dut.rst_n.value = 1
    await h.run(3)
    h.write(CHANNEL, channel_word(ratio))
    if spec.get("lockcfg"):
        h.write(LOCKCFG, spec["lockcfg"])
    if gain is not None:
        h.write(DTC_GAIN, gain_word(gain))
    if band is not None:
        h.write(BAND, band | 1 << 8)
    if trim is not None:
        h.write(TRIM, trim[0] | trim[1] << 8 | 1 << 16)
    h.write(CTRL, ctrl_word(**(ctrl or {})))


async def lock(h, limit=LOCK_LIMIT):
    enabled = h.ref_edges
    await h.run(limit, lambda h: h.word["locked"] or h.failed())
    await h.poll()
    if not h.word["locked"]:
        raise Miss(f"no LOCKED after {h.ref_edges - enabled} cycles: {h.describe()}")
    return h.ref_edges - enabled


async def hold(h, cycles=HOLD_CYCLES):
    lost = await h.run(cycles, lambda h: not h.word["locked"])
    await h.poll()
    if lost or h.status["lock_lost"]:
        raise Miss(f"LOCKED did not last {cycles} cycles: {h.describe()}")


def check_gain(found, expected, tolerance=GAIN_TOL):
    if abs(found - expected) > tolerance * expected:
        raise Miss(f"G {found:.2f} against {expected:.2f} at LOCKED ({(found / expected - 1) * 100:+.1f}%)")


# ---------------------------------------------------------------- cases
async def case_cold(h, spec):
    await start(h, spec, spec["ratio"])
    cycles = await lock(h)
    found = await h.gain()
    if channel(spec["ratio"])[1]:
        check_gain(found, true_gain(h.plant, spec["ratio"]))
    await hold(h)
    return f"LOCKED after {cycles} cycles, G {found:.2f}, {h.describe()}"


def nearest_band(corner, ratio):
    search = corner.preset(logicref.SEARCH_LEVEL)
    return min(corner.tuning, key=lambda band: abs(corner.frequency(band, search)[0] - ratio * corner.f_ref))


async def case_gain(h, spec):
    # band and pump trim are forced, so the case starts at ACQUIRE without the
    # 34000 cycles of search and calibration that the cold cases cover
    # with no gain_start the gain word is left at its reset value
    expected = true_gain(h.plant, spec["ratio"])
    gain = None if spec.get("gain_start") is None else expected * spec["gain_start"]
    await start(h, spec, spec["ratio"], gain=gain,
                ctrl={"mu": spec.get("mu", 2)}, band=nearest_band(h.plant.corner, spec["ratio"]),
                trim=(8, trim_centre()))
    cycles = await lock(h, spec.get("limit", LOCK_LIMIT))
    found = await h.gain()
    check_gain(found, expected, spec.get("tolerance", GAIN_TOL))
    return f"LOCKED after {cycles} cycles, G {found:.2f} against {expected:.2f}"


async def case_last_step(h, spec):
    expected = true_gain(h.plant, spec["ratio"])
    await start(h, spec, spec["ratio"], gain=expected, band=nearest_band(h.plant.corner, spec["ratio"]),
                trim=(8, trim_centre()))
    cycles = await lock(h)
    shift = read_word(h.dut.dut.tracking.near_shift)
    if shift != logicref.NEAR_SHIFT_END:
        raise Miss(f"near-integer step 2^{shift} of a 64th at LOCKED, not its last size: {h.describe()}")
    found = await h.gain()
    check_gain(found, expected, spec["tolerance"])
    return f"LOCKED after {cycles} cycles with the step at half a code, G {found:.2f} against {expected:.2f}"


async def case_band(h, spec):
    corner = h.plant.corner
    order = fastest_order(corner)
    search = corner.preset(logicref.SEARCH_LEVEL)
    choices = []
    for faster, band in zip(order, order[1:]):
        low = corner.frequency(band, search)[0]
        high = corner.frequency(faster, search)[0]
        target = low + spec["offset"] * (high - low)
        if 29.6e8 <= target <= 31.0e8:
            choices.append((abs(target - 30.3e8), target, band, faster))
    if not choices:
        raise Miss("no band pair puts the channel within 29.6 to 31.0")
    _, target, band, faster = min(choices)
    ratio = round(target / corner.f_ref * 65536) / 65536
    # the pump trim is forced, so gain calibration (covered by the cold
    # cases) is skipped
    await start(h, spec, ratio, trim=(8, trim_centre()))
    cycles = await lock(h)
    if h.word["band"] != faster:
        raise Miss(f"band {h.word['band']} kept where band {faster} is nearest (R = {ratio:.5f})")
    await hold(h)
    return f"R = {ratio:.5f}: band {faster} LOCKED after {cycles} cycles"


async def case_change(h, spec):
    await start(h, spec, spec["ratio"])
    await lock(h)
    await h.run(500)
    before = h.word["band"]
    h.write(CHANNEL, channel_word(spec["ratio_to"]))
    left = await h.run(200, lambda h: not h.word["locked"])
    if not left:
        raise Miss("LOCKED stayed after the channel write")
    cycles = await lock(h)
    await hold(h)
    if h.word["band"] == before:
        raise Miss(f"band {before} kept after a move of over two band steps")
    return f"band {before} to {h.word['band']}, LOCKED again after {cycles} cycles"


async def case_keep_band(h, spec):
    await start(h, spec, spec["ratio"], ctrl={"keep_band": 1},
                band=nearest_band(h.plant.corner, spec["ratio"]), trim=(8, trim_centre()))
    await lock(h)
    await h.run(2000)
    h.errors = []
    await h.run(300)
    baseline = statistics.fmean(h.errors)
    band = h.word["band"]
    h.errors = []
    h.write(CHANNEL, channel_word(spec["ratio_to"]))
    await h.run(4000)
    peak = max(abs(error - baseline) for error in h.errors) * 1e12
    h.errors = None
    if h.word["band"] != band:
        raise Miss(f"band moved from {band} to {h.word['band']} with keep_band")
    if peak > spec["limit_ps"]:
        raise Miss(f"phase error peaked at {peak:.1f} ps after the step (limit {spec['limit_ps']:.0f} ps)")
    cycles = await lock(h)
    if h.status["lock_lost"]:
        raise Miss("lock_lost raised by the step")
    return f"peak phase error {peak:.1f} ps, LOCKED again after {cycles} cycles"


async def case_railed(h, spec):
    await start(h, spec, spec["ratio"], trim=(8, trim_centre()))
    await h.run(LOCK_LIMIT, lambda h: h.status["acquire_fail"] or h.failed())
    await h.poll()
    held = await h.run(0)
    if not h.status["acquire_fail"]:
        raise Miss(f"no acquire_fail: {h.describe()}")
    if h.word["locked"]:
        raise Miss("LOCKED at the end of a railed run")
    return f"acquire_fail after {h.ref_edges} cycles, LOCKED seen {h.locked_seen}"


async def case_dtc_short(h, spec):
    await start(h, spec, spec["ratio"], band=nearest_band(h.plant.corner, spec["ratio"]), trim=(8, trim_centre()))
    await h.run(LOCK_LIMIT, lambda h: h.failed() or h.word["locked"])
    await h.poll()
    if h.locked_seen:
        raise Miss("LOCKED with a DTC short of one period")
    if not h.status["cal_fail"]:
        raise Miss(f"no cal_fail: {h.describe()}")
    return f"cal_fail after {h.ref_edges} cycles, never LOCKED"


def slip_cycle(h, spec):
    """One reference cycle of phase, which the count difference must see."""
    for _ in range(channel(spec["ratio"])[0]):
        h.plant.slip()


async def slip_and_relock(h, spec, which):
    """Slip one reference cycle, see lock_lost within 400 cycles, clear it, and wait for LOCKED."""
    slip_cycle(h, spec)
    await h.run(400)
    await h.poll()
    if not h.status["lock_lost"]:
        raise Miss(f"no lock_lost within 400 cycles of {which}: {h.describe()}")
    h.write(STATUS, 1 << FLAGS["lock_lost"])
    return await lock(h)


async def case_slip(h, spec):
    await start(h, spec, spec["ratio"], band=nearest_band(h.plant.corner, spec["ratio"]), trim=(8, trim_centre()))
    await lock(h)
    await h.run(9000)
    cycles = await slip_and_relock(h, spec, "the slip")
    await hold(h)
    return f"lock_lost, LOCKED again after {cycles} cycles"


async def case_slip_twice(h, spec):
    # The band is searched, not forced, so a neighbour retry would show as a
    # band change. The second slip falls inside the lock window of the relock.
    await start(h, spec, spec["ratio"], trim=(8, trim_centre()))
    await lock(h)
    band = h.word["band"]
    await h.run(9000)
    first = await slip_and_relock(h, spec, "the first slip")
    await h.run(spec["second_after"])
    second = await slip_and_relock(h, spec, "the second slip")
    await hold(h)
    if h.failed():
        raise Miss(f"{', '.join(h.failed())} after the second slip: {h.describe()}")
    if h.word["band"] != band:
        raise Miss(f"band {band} left for band {h.word['band']} after the second slip")
    return f"band {band} kept, LOCKED again after {first} and {second} cycles"


KINDS = {"cold": case_cold, "gain": case_gain, "band": case_band, "change": case_change,
         "keep_band": case_keep_band, "railed": case_railed, "dtc_short": case_dtc_short,
         "slip": case_slip, "slip_twice": case_slip_twice, "last_step": case_last_step}


def crossing(spec, corner):
    """The corner's model with the lock point, flop ends or band that a block run read elsewhere.

    lock_skew_ps holds (control voltage, lock point) pairs and flop_ps the
    thresholds at trim codes 0 and top, in ps; the trim table keeps its shape.
    band_shift_hz holds a band and the shift of its whole tuning curve.
    """
    if "band_shift_hz" in spec:
        band, shift = int(spec["band_shift_hz"][0]), float(spec["band_shift_hz"][1])
        corner.tuning[band] = [(volts, freq + shift) for volts, freq in corner.tuning[band]]
        corner.lines[band] = model.smooth(corner.tuning[band])
    if "lock_skew_ps" in spec:
        corner.lock_volts = [float(volts) for volts, _ in spec["lock_skew_ps"]]
        corner.lock_skews = [float(skew) * 1e-12 for _, skew in spec["lock_skew_ps"]]
    if "flop_ps" in spec:
        low, high = (float(value) * 1e-12 for value in spec["flop_ps"])
        first, span = corner.trim_delay[0], corner.trim_delay[-1] - corner.trim_delay[0]
        corner.trim_delay = [(delay - first) * (high - low) / span for delay in corner.trim_delay]
        corner.flop_threshold, corner.flop_trim = low, 0
    corner.check()
    return corner


def plant_for(spec, corner):
    corner = crossing(spec, corner)
    scale = 1.0
    if "dtc_span" in spec:
        # the whole DTC span set to a share of one period at the channel
        span = corner.dtc[511] - corner.dtc[0]
        scale = spec["dtc_span"] / (spec["ratio"] * corner.f_ref) / span
    clamp = None
    if spec["kind"] == "railed":
        # a narrow control window leaves a gap between bands; the channel sits
        # short_hz above the top of one band's window
        mid = corner.vdd / 2
        clamp = (mid - 0.05, mid + 0.05)
    plant = model.Plant(corner, seed=1, vctrl_clamp=clamp, dtc_scale=scale)
    return plant


def railed_ratio(spec, corner):
    mid = corner.vdd / 2
    order = fastest_order(corner)
    best = None
    for band in order:
        top = corner.frequency(band, mid + 0.05)[0] - spec["short_hz"]
        top += 2 * spec["short_hz"]
        ratio = (corner.frequency(band, mid + 0.05)[0] + spec["short_hz"]) / corner.f_ref
        if 29.6 <= ratio <= 31.0 and (best is None or abs(ratio - spec["ratio"]) < abs(best - spec["ratio"])):
            best = ratio
    return best


@cocotb.test()
async def logic_case(dut):
    spec = dict(find(os.environ["FRIDTC_CASE"]))
    record = {"name": spec["name"], "passed": False, "detail": ""}
    h = None
    try:
        corner = corner_of(spec)
        if spec["kind"] == "railed":
            ratio = railed_ratio(spec, corner)
            if ratio is None:
                raise Miss("no band puts a railed channel within 29.6 to 31.0")
            spec["ratio"] = ratio
        dut.rst_n.value = 0
        await Timer(1, "ns")
        h = Harness(dut, plant_for(spec, corner))
        h.trace.append(f"R = {spec.get('ratio')}")
        record["detail"] = await KINDS[spec["kind"]](h, spec)
        record["passed"] = True
        record["cycles"] = h.ref_edges
    except Miss as miss:
        record["detail"] = str(miss)
    except model.ModelError as error:
        record["detail"] = f"model error: {error}"
    except Exception as error:
        record["detail"] = f"bench error: {type(error).__name__}: {error}"
        Path(os.environ["FRIDTC_RESULT"]).write_text(json.dumps(record))
        raise
    if h is not None:
        record["trace"] = h.trace
    Path(os.environ["FRIDTC_RESULT"]).write_text(json.dumps(record))
