# ----------------------------------------------------------------------------
# model.py : edge-by-edge time-domain model of the loop
# ----------------------------------------------------------------------------
import bisect
import json
import math
import random
from pathlib import Path
from typing import NamedTuple

import numpy as np

F_REF          = 100e6
T_REF          = 1 / F_REF
LATCH_BEFORE   = 6          # the divider latches its word N - 6 input periods into a cycle
DIV_HIGH       = T_REF / 2  # divider output high time seen by the flop
OUTPUTS        = ("dtc_code", "div_p", "band", "icp_trim", "bb_trim", "cp_en", "preset_en",
                  "preset_sel", "vco_en")
RESET_OUTPUTS  = dict(dtc_code=0, div_p=14, band=4, icp_trim=8, bb_trim=32, cp_en=0, preset_en=0,
                      preset_sel=6, vco_en=0)
OUTPUT_SET     = frozenset(OUTPUTS)
NEVER          = math.inf


class ModelError(ValueError):
    pass


class Edge(NamedTuple):
    kind: str        # "ref" for clk_ref, "div" for clk_div
    time_s: float
    bb_early: int
    vctrl: float


# ---------------------------------------------------------------- corner parameters
def smooth(points, step=0.005):
    """A tuning curve on a fine grid through a monotone cubic of the measured points.

    Straight lines between points 0.15 V apart would step the local gain at
    every point, and the loop bandwidth follows that gain.
    """
    from scipy.interpolate import PchipInterpolator
    volts = np.array([v for v, _ in points])
    curve = PchipInterpolator(volts, np.array([f for _, f in points]))
    grid = np.linspace(volts[0], volts[-1], int(round((volts[-1] - volts[0]) / step)) + 1)
    freqs = curve(grid)
    slopes = np.diff(freqs) / np.diff(grid)
    return [float(v) for v in grid], [float(f) for f in freqs], [float(k) for k in slopes]


class Tuning:
    """Tuning curves and preset levels of one corner, all that the logic's calibration counts on."""

    def __init__(self, tuning, preset_levels, vdd, f_ref=F_REF):
        try:
            self.vdd = float(vdd)
            self.f_ref = float(f_ref)
            self.tuning = {int(band): sorted((float(v), float(f)) for v, f in points)
                           for band, points in tuning.items()}
            self.preset_levels = [float(v) for v in preset_levels]
        except (TypeError, ValueError) as error:
            raise ModelError(f"tuning table garbled: {error}") from None
        if sorted(self.tuning) != list(range(8)):
            raise ModelError(f"tuning table holds bands {sorted(self.tuning)}, 0 to 7 expected")
        for band, points in self.tuning.items():
            for (v0, f0), (v1, f1) in zip(points, points[1:]):
                if not (v1 > v0 and f1 > f0 and f0 > 0):
                    raise ModelError(f"band {band} tuning curve does not rise at {v0} V")
        if not self.preset_levels:
            raise ModelError("no preset levels")
        self.lines = {band: smooth(points) for band, points in self.tuning.items()}

    # tuning curve
    def frequency(self, band, vctrl):
        """Frequency and slope of one band, linear between points and beyond the ends."""
        volts, freqs, slopes = self.lines[band]
        index = bisect.bisect_right(volts, vctrl) - 1
        if index < 0:
            index = 0
        elif index > len(slopes) - 1:
            index = len(slopes) - 1
        return freqs[index] + slopes[index] * (vctrl - volts[index]), slopes[index]

    def control_for(self, band, f_target):
        """Control voltage of one band for a frequency, extrapolated beyond the table."""
        volts, freqs, slopes = self.lines[band]
        index = bisect.bisect_right(freqs, f_target) - 1
        index = min(max(index, 0), len(slopes) - 1)
        return volts[index] + (f_target - freqs[index]) / slopes[index]

    def preset(self, sel):
        return self.preset_levels[min(max(sel, 0), len(self.preset_levels) - 1)]


class Corner(Tuning):
    """Block parameters of one corner, as fitted from its block runs."""

    def __init__(self, data):
        try:
            self.name = str(data["corner"])
            super().__init__(data["tuning_hz"], data["preset"]["levels_v"], data["vdd"],
                             data.get("f_ref_hz", F_REF))
            lf = data["filter"]
            self.r1, self.c1, self.c2 = lf["r1_ohm"], lf["c1_f"], lf["c2_f"]
            self.r3, self.c3 = lf["r3_ohm"], lf["c3_f"]
            load = lf["load"]
            self.load_volts = [float(v) for v in load["vctrl_v"]]
            self.pump_loads = [float(c) for c in load["pump_f"]]
            self.control_loads = [float(c) for c in load["control_f"]]
            pump = data["pump"]
            self.pump_v = [float(v) for v in pump["vout_v"]]
            self.pump_up = [float(i) for i in pump["up_a"]]
            self.pump_down = [float(i) for i in pump["down_a"]]
            self.up_scale = [float(s) for s in pump["up_scale"]]
            self.down_scale = [float(s) for s in pump["down_scale"]]
            self.reset_pulse = float(pump["reset_pulse_s"])
            self.lock_volts = [float(v) for v in pump["lock_vctrl_v"]]
            self.lock_skews = [float(s) for s in pump["lock_skew_s"]]
            flop = data["flop"]
            self.flop_threshold = float(flop["threshold_s"])
            self.flop_trim = int(flop["threshold_trim"])
            self.trim_delay = [float(d) for d in flop["trim_delay_s"]]
            self.dtc = [float(d) for d in data["dtc_delay_s"]]
            self.divider_delay = float(data["divider"]["delay_s"])
            self.flop_noise = float(data["flop"].get("noise_s", 0.0))
        except (KeyError, TypeError) as error:
            raise ModelError(f"corner parameters incomplete: {error}") from None
        self.check()

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from None
        return cls(data)

    def check(self):
        for name in ("r1", "c1", "c2", "r3", "c3", "reset_pulse", "vdd"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} is {value}, a positive number expected")
        loads = (self.pump_loads, self.control_loads)
        if len(self.load_volts) < 1 or any(len(table) != len(self.load_volts) for table in loads):
            raise ModelError("filter load table is garbled")
        if any(b <= a for a, b in zip(self.load_volts, self.load_volts[1:])):
            raise ModelError("filter load table must rise in control voltage")
        if not all(math.isfinite(c) and c >= 0 for table in loads for c in table):
            raise ModelError("filter loads must be finite and not negative")
        if len(self.dtc) != 512:
            raise ModelError(f"DTC table holds {len(self.dtc)} codes, 512 expected")
        if len(self.up_scale) != 16 or len(self.down_scale) != 16:
            raise ModelError("pump trim table must hold 16 codes")
        if len(self.trim_delay) not in (32, 64):
            raise ModelError(f"flop trim table holds {len(self.trim_delay)} codes, 32 or 64 expected")
        if len(self.pump_v) < 2 or len(self.pump_v) != len(self.pump_up) != len(self.pump_down):
            raise ModelError("pump table is garbled")
        if not self.lock_volts or len(self.lock_volts) != len(self.lock_skews):
            raise ModelError("lock point table is garbled")
        if any(b <= a for a, b in zip(self.lock_volts, self.lock_volts[1:])):
            raise ModelError("lock point table must rise in control voltage")
        if not all(math.isfinite(value) for value in self.lock_volts + self.lock_skews):
            raise ModelError("lock point table holds a value that is not finite")

    # filter
    def loads(self, vctrl):
        """Pump node and control node loads (F) at a control voltage, held at the table's ends."""
        pump = float(np.interp(vctrl, self.load_volts, self.pump_loads))
        control = float(np.interp(vctrl, self.load_volts, self.control_loads))
        return pump, control

    def filter(self, vctrl):
        """The lf cell with the pump and the oscillator loading its two ports at vctrl."""
        pump, control = self.loads(vctrl)
        return Filter(self.r1, self.c1, self.c2, self.r3, self.c3, pump, control)

    def pump(self, vout, trim):
        """Up and down currents (A, both positive) at the pump output voltage."""
        volts = self.pump_v
        index = min(max(bisect.bisect_right(volts, vout) - 1, 0), len(volts) - 2)
        share = min(max((vout - volts[index]) / (volts[index + 1] - volts[index]), 0.0), 1.0)
        up = self.pump_up[index] + share * (self.pump_up[index + 1] - self.pump_up[index])
        down = self.pump_down[index] + share * (self.pump_down[index + 1] - self.pump_down[index])
        return up * self.up_scale[trim], down * self.down_scale[trim]

    def lock_skew(self, vctrl):
        """Divider-minus-reference skew of zero net pump charge at a control voltage.

        Straight between the measured voltages and held beyond the ends.
        """
        volts, skews = self.lock_volts, self.lock_skews
        index = bisect.bisect_right(volts, vctrl)
        if index == 0:
            return skews[0]
        if index == len(volts):
            return skews[-1]
        v0, v1 = volts[index - 1], volts[index]
        return skews[index - 1] + (skews[index] - skews[index - 1]) * (vctrl - v0) / (v1 - v0)

    def overlap_current(self, up, down, vout):
        """Extra current during the reset overlap that puts zero net charge at the lock skew.

        The pump bench finds the divider-minus-reference skew of zero net charge on
        transistors, which holds charge sharing and injection that the plain current
        table does not, so the difference is carried as charge in the reset pulse.
        up and down are the pump's currents at its output voltage vout.
        """
        skew = self.lock_skew(vout)
        charge = down * (self.reset_pulse + max(-skew, 0.0)) - up * (self.reset_pulse + max(skew, 0.0))
        return charge / self.reset_pulse

    # flop and DTC
    def threshold(self, trim):
        """Divider-minus-ref_d skew below which the flop says early."""
        return self.flop_threshold + self.trim_delay[trim] - self.trim_delay[self.flop_trim]

    def lsb(self):
        return (self.dtc[511] - self.dtc[0]) / 511


# ---------------------------------------------------------------- filter
class Filter:
    """Third-order passive filter in modal form, stepped exactly over constant current.

    Node order: pump node (C2), zero node (C1 behind R1), control node (C3 behind R3).
    The pump's output and the oscillator's control input load the two ports,
    so their capacitance adds to C2 and C3.
    """

    def __init__(self, r1, c1, c2, r3, c3, pump_load=0.0, control_load=0.0):
        c2 = c2 + pump_load
        c3 = c3 + control_load
        self.values = (r1, c1, c2, r3, c3)
        a = np.array([[-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
                      [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                      [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
        eigen, vectors = np.linalg.eig(a)
        if np.max(np.abs(eigen.imag)) > 1e-9 * np.max(np.abs(eigen)):
            raise ModelError("filter matrix has complex modes")
        eigen, vectors = eigen.real, vectors.real
        scale = np.max(np.abs(eigen))
        eigen[np.abs(eigen) < 1e-9 * scale] = 0.0
        inverse = np.linalg.inv(vectors)
        self.a = a
        self.poles = [float(x) for x in eigen]
        self.to_node = [[float(x) for x in row] for row in vectors]
        self.to_mode = [[float(x) for x in row] for row in inverse]
        self.drive = [float(inverse[i, 0] / c2) for i in range(3)]

    def modes(self, nodes):
        return [sum(self.to_mode[i][j] * nodes[j] for j in range(3)) for i in range(3)]

    def nodes(self, modes):
        return [sum(self.to_node[i][j] * modes[j] for j in range(3)) for i in range(3)]

    def step(self, modes, current, h):
        """Modes after h seconds of constant pump current, and the integral of the control node."""
        new = [0.0, 0.0, 0.0]
        integral = 0.0
        row = self.to_node[2]
        for i in range(3):
            pole = self.poles[i]
            drive = self.drive[i] * current
            if pole == 0.0:
                new[i] = modes[i] + drive * h
                integral += row[i] * (modes[i] * h + drive * h * h / 2)
            else:
                decay = math.exp(pole * h)
                phi1 = (decay - 1) / pole
                new[i] = decay * modes[i] + drive * phi1
                integral += row[i] * (modes[i] * phi1 + drive * (phi1 - h) / pole)
        return new, integral

    def control(self, modes):
        row = self.to_node[2]
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def pump_node(self, modes):
        row = self.to_node[0]
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def impedance(self, s):
        """Pump current to control voltage transimpedance at complex frequency s."""
        r1, c1, c2, r3, c3 = self.values
        admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
        return 1 / admittance / (1 + s * r3 * c3)


# ---------------------------------------------------------------- plant
class Plant:
    """The analog blocks of fridtc, edge by edge, for a bench of the logic.

    Usage::

        corner = Corner.load("tests/cases/model_tt.json")
        plant  = Plant(corner, seed=1, vctrl_clamp=None, dtc_scale=1.0)
        edge   = plant.next_edge(outputs)

    outputs is a dict of the logic's outputs (dtc_code, div_p, band, icp_trim,
    bb_trim, cp_en, preset_en, preset_sel, vco_en), all ints, held from this
    call to the next. next_edge advances the blocks to the next rising edge of
    clk_ref or clk_div and returns Edge(kind="ref" or "div", time_s, bb_early,
    vctrl), with bb_early and vctrl as the logic sees them at that edge.

    Latencies follow the timing table of the design. The DTC latch takes
    dtc_code while the reference is low, so a code given before a clk_ref edge
    delays that edge's ref_d. The divider latches div_p N - 6 input periods
    into its cycle and counts the next cycle with it. bb_early is the flop's
    decision on the last ref_d rising edge, retimed on the falling edge of
    ref_d. Before lock a reference cycle can hold no divider edge, or two.

    slip() adds one oscillator cycle of phase. vctrl_clamp = (low, high) rails
    the oscillator's control input, and dtc_scale shrinks the DTC delay span.
    Units are seconds, volts and hertz.
    """

    def __init__(self, corner, seed=1, vctrl_clamp=None, dtc_scale=1.0, vctrl=None, ref_phase=None,
                 pump_scale=1.0):
        self.corner = corner
        self.pump_scale = float(pump_scale)
        start = corner.vdd / 2 if vctrl is None else vctrl
        self.filter = corner.filter(start)
        self.random = random.Random(seed)
        self.clamp = tuple(vctrl_clamp) if vctrl_clamp is not None else None
        if self.clamp is not None and not self.clamp[0] < self.clamp[1]:
            raise ModelError("vctrl_clamp must be (low, high) with low below high")
        if not 0 < dtc_scale <= 1.5:
            raise ModelError("dtc_scale must lie in (0, 1.5]")
        self.dtc = [corner.dtc[0] + (d - corner.dtc[0]) * dtc_scale for d in corner.dtc]
        self.t_ref = 1 / corner.f_ref
        self.half_ref = self.t_ref / 2
        self.thresholds = [corner.threshold(trim) for trim in range(len(corner.trim_delay))]

        # filter in modal form
        f = self.filter
        self.poles = f.poles
        self.drive = f.drive
        self.row_in = f.to_node[0]
        self.row_out = f.to_node[2]
        r1, c1, _, r3, c3 = f.values
        self.tau1 = r1 * c1
        self.tau3 = r3 * c3
        self.modes = f.modes([start, start, start])
        self.preset_level = None

        # oscillator and divider
        self.line_index = [0] * 8   # tuning segment of each band at its last edge
        self.time = 0.0
        self.phase = self.random.random()
        self.lo_cycles = 0.0
        self.latched = None
        self.count_end = float(16 + RESET_OUTPUTS["div_p"])
        self.latch_at = self.count_end - LATCH_BEFORE
        self.pending_div = NEVER
        self.div_times = [-NEVER, -NEVER, -NEVER]

        # reference path and flop
        phase = self.random.random() if ref_phase is None else ref_phase
        self.next_raw = (0.5 + phase) * self.t_ref
        self.ref_d = NEVER
        self.flop = []          # (sample time, fall time) of ref_d edges not yet retimed
        self.bb_early = 0

        # PFD
        self.up = False
        self.down = False
        self.reset_at = NEVER

    # ------------------------------------------------------------ read-out
    def node_voltages(self):
        return self.filter.nodes(self.modes)

    def vctrl(self):
        m = self.modes
        r = self.row_out
        return r[0] * m[0] + r[1] * m[1] + r[2] * m[2]

    def lo_phase(self):
        """Oscillator phase in cycles since the plant started."""
        return self.lo_cycles + self.phase

    def slip(self):
        self.phase += 1.0

    def set_vctrl(self, volts):
        """Every filter node to one voltage, as a settled preset leaves them."""
        self.modes = self.filter.modes([volts, volts, volts])

    def set_nodes(self, nodes):
        """Pump, zero and control node voltages, as a run being compared holds them."""
        pump, zero, control = (float(v) for v in nodes)
        self.modes = self.filter.modes([pump, zero, control])

    # ------------------------------------------------------------ blocks
    def _tuning(self, band, vco_en, vctrl):
        if not vco_en:
            return 0.0, 0.0
        if self.clamp is not None:
            if vctrl <= self.clamp[0]:
                return self.corner.frequency(band, self.clamp[0])[0], 0.0
            if vctrl >= self.clamp[1]:
                return self.corner.frequency(band, self.clamp[1])[0], 0.0
        frequency, slope = self.corner.frequency(band, vctrl)
        if frequency < 1e8:
            return 1e8, 0.0
        return frequency, slope

    def _step(self, m0, m1, m2, h, current):
        """Modes after h seconds of constant current, the control node's integral and end value."""
        p0, p1, p2 = self.poles
        d0, d1, d2 = self.drive
        r0, r1, r2 = self.row_out
        d0 *= current
        d1 *= current
        d2 *= current
        if p0 == 0.0:
            n0, i0 = m0 + d0 * h, m0 * h + d0 * h * h / 2.0
        else:
            e = math.exp(p0 * h)
            q = (e - 1.0) / p0
            n0, i0 = e * m0 + d0 * q, m0 * q + d0 * (q - h) / p0
        if p1 == 0.0:
            n1, i1 = m1 + d1 * h, m1 * h + d1 * h * h / 2.0
        else:
            e = math.exp(p1 * h)
            q = (e - 1.0) / p1
            n1, i1 = e * m1 + d1 * q, m1 * q + d1 * (q - h) / p1
        if p2 == 0.0:
            n2, i2 = m2 + d2 * h, m2 * h + d2 * h * h / 2.0
        else:
            e = math.exp(p2 * h)
            q = (e - 1.0) / p2
            n2, i2 = e * m2 + d2 * q, m2 * q + d2 * (q - h) / p2
        return n0, n1, n2, r0 * i0 + r1 * i1 + r2 * i2, r0 * n0 + r1 * n1 + r2 * n2

    def _preset_step(self, m0, m1, m2, h, current):
        """The pump node held at the preset level, the zero and control nodes relaxing to it.

        The pump is off while the preset holds, so current is not used.
        """
        level = self.preset_level
        _, mid, out = self.filter.nodes([m0, m1, m2])
        mid = level + (mid - level) * math.exp(-h / self.tau1)
        decay = math.exp(-h / self.tau3)
        integral = level * h + (out - level) * self.tau3 * (1 - decay)
        out = level + (out - level) * decay
        n0, n1, n2 = self.filter.modes([level, mid, out])
        return n0, n1, n2, integral, out

    def _count_time(self, step, m0, m1, m2, need, span, current, vctrl, frequency, slope):
        """Time within span at which need cycles are gained, with the modes and phase there."""
        if need <= 0.0:
            n0, n1, n2, integral, _ = step(m0, m1, m2, 0.0, current)
            return 0.0, n0, n1, n2, frequency * 0.0 + slope * (integral - vctrl * 0.0)

        # Newton steps on the phase, h kept within the span
        h = need / frequency
        for _ in range(12):
            if h < 0.0:
                h = 0.0
            if h > span:
                h = span
            n0, n1, n2, integral, end = step(m0, m1, m2, h, current)
            gained = frequency * h + slope * (integral - vctrl * h)
            error = gained - need
            if -1e-9 < error < 1e-9:
                break
            rate = frequency + slope * (end - vctrl)
            h -= error / (rate if rate > 0.0 else frequency)
        return h, n0, n1, n2, gained

    def _pfd(self, up, time):
        """An edge on one PFD input; both set start the reset pulse, which masks new edges."""
        if self.reset_at < NEVER:
            return
        if up:
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.reset_at = time + self.corner.reset_pulse

    # ------------------------------------------------------------ edges
    def next_edge(self, outputs):
        """Advance to the next rising edge of clk_ref or clk_div, with outputs held."""
        try:
            dtc_code, div_p, band = outputs["dtc_code"], outputs["div_p"], outputs["band"]
            icp_trim, bb_trim, cp_en = outputs["icp_trim"], outputs["bb_trim"], outputs["cp_en"]
            preset_en, preset_sel, vco_en = outputs["preset_en"], outputs["preset_sel"], outputs["vco_en"]
        except KeyError:
            raise ModelError(f"outputs {sorted(OUTPUT_SET - set(outputs))} missing") from None
        if not 0 <= div_p <= 15:
            raise ModelError(f"div_p {div_p} is not a 4-bit word")
        if not 0 <= band <= 7:
            raise ModelError(f"band {band} is not a 3-bit word")

        # blocks as the outputs set them
        volts, freqs, slopes = self.corner.lines[band]
        index = self.line_index[band]
        fast = vco_en and self.clamp is None
        pumping = cp_en and not preset_en
        if preset_en:
            self.preset_level = self.corner.preset(preset_sel)
            step = self._preset_step
        else:
            step = self._step
        r0, r1, r2 = self.row_out
        m0, m1, m2 = self.modes
        time, phase = self.time, self.phase

        while True:
            # oscillator, from the tuning segment of the last edge while vctrl stays in it
            vctrl = r0 * m0 + r1 * m1 + r2 * m2
            if fast:
                if not volts[index] <= vctrl < volts[index + 1]:
                    index = bisect.bisect_right(volts, vctrl) - 1
                    if index < 0:
                        index = 0
                    elif index > len(slopes) - 1:
                        index = len(slopes) - 1
                slope = slopes[index]
                frequency = freqs[index] + slope * (vctrl - volts[index])
                if frequency < 1e8:
                    frequency, slope = 1e8, 0.0
            else:
                frequency, slope = self._tuning(band, vco_en, vctrl)

            # pump, interpolated in its table at the pump node
            up_on, down_on = self.up, self.down
            if pumping and (up_on or down_on):
                row = self.row_in
                node = row[0] * m0 + row[1] * m1 + row[2] * m2
                up, down = self.corner.pump(node, icp_trim)
                current = (up if up_on else 0.0) - (down if down_on else 0.0)
                if up_on and down_on:
                    current += self.corner.overlap_current(up, down, node)
                current *= self.pump_scale
            else:
                current = 0.0

            # filter and phase up to the next timed edge, or to the count end before it
            timed = self.next_raw
            if self.ref_d < timed:
                timed = self.ref_d
            if self.reset_at < timed:
                timed = self.reset_at
            if self.pending_div < timed:
                timed = self.pending_div
            span = timed - time
            need = self.count_end - phase
            n0, n1, n2, integral, _ = step(m0, m1, m2, span, current)
            gained = frequency * span + slope * (integral - vctrl * span)
            h = span
            if not (frequency <= 0.0 or gained < need):
                h, n0, n1, n2, gained = self._count_time(step, m0, m1, m2, need, span, current, vctrl,
                                                         frequency, slope)
            m0, m1, m2 = n0, n1, n2
            time += h
            phase += gained

            # divider: word latch and count end
            if self.latched is None and phase >= self.latch_at:
                self.latched = 16 + div_p
            if h < span:
                if self.latched is None:
                    self.latched = 16 + div_p
                self.lo_cycles += self.count_end
                phase -= self.count_end
                self.count_end = float(self.latched)
                self.latch_at = self.count_end - LATCH_BEFORE
                self.latched = None
                self.pending_div = time + self.corner.divider_delay
                if self.corner.divider_delay > 0:
                    continue
                timed = self.pending_div
            time = timed

            # PFD and reference path at the edge reached
            if timed == self.pending_div:
                self.pending_div = NEVER
                times = self.div_times
                times[0], times[1], times[2] = times[1], times[2], timed
                self._pfd(False, timed)
                kind = "div"
                break
            if timed == self.reset_at:
                self.up = self.down = False
                self.reset_at = NEVER
                continue
            if timed == self.ref_d:
                self._pfd(True, timed)
                self.ref_d = NEVER
                continue

            # raw reference edge: the DTC latch closes on the code now held
            self.ref_d = timed + self.dtc[0 if dtc_code < 0 else 511 if dtc_code > 511 else dtc_code]
            top = len(self.thresholds) - 1
            sample = self.ref_d + self.thresholds[0 if bb_trim < 0 else top if bb_trim > top else bb_trim]
            if self.corner.flop_noise > 0:
                sample += self.random.gauss(0.0, self.corner.flop_noise)
            self.flop.append((sample, timed + self.half_ref + self.dtc[0]))
            self.next_raw = timed + self.t_ref
            kind = "ref"
            break

        self.time, self.phase, self.modes = time, phase, (m0, m1, m2)
        self.line_index[band] = index

        # flop decisions retimed on every ref_d falling edge up to now
        flop = self.flop
        while flop and flop[0][1] <= time:
            sample, _ = flop.pop(0)
            low = sample - DIV_HIGH
            first, second, third = self.div_times
            self.bb_early = int(low < first <= sample or low < second <= sample or low < third <= sample)

        vctrl = r0 * m0 + r1 * m1 + r2 * m2
        if self.clamp is not None:
            vctrl = min(max(vctrl, self.clamp[0]), self.clamp[1])
        return Edge(kind, time, self.bb_early, vctrl)


def synthetic(kvco=100e6, f_mid=3.03e9, icp=200e-6, mismatch=0.0, lsb=1.1e-12, reset_pulse=200e-12,
              lock_skew=None, threshold=0.0, trim_step=0.5e-12, noise=0.0, vdd=1.8, name="synthetic",
              pump_load=0.0, control_load=0.0):
    """Parameters of an ideal corner: straight tuning lines, flat pump, linear DTC.

    With lock_skew left out, the lock point is the one that the pump mismatch
    and reset pulse give alone.
    """
    volts = [0.3 + 0.15 * k for k in range(9)]
    bands = {str(band): [[v, f_mid * (1 - 0.02 * (band - 3)) + kvco * (v - vdd / 2)] for v in volts]
             for band in range(8)}
    up, down = icp * (1 + mismatch / 2), icp * (1 - mismatch / 2)
    if lock_skew is None:
        lock_skew = reset_pulse * (down - up) / up if down >= up else reset_pulse * (down - up) / down
    return {"corner": name, "vdd": vdd, "f_ref_hz": F_REF,
            "filter": {"r1_ohm": 9.8e3, "c1_f": 81e-12, "c2_f": 2.8e-12, "r3_ohm": 5.7e3, "c3_f": 1.4e-12,
                       "load": {"vctrl_v": [vdd / 2], "pump_f": [pump_load], "control_f": [control_load]}},
            "tuning_hz": bands,
            "pump": {"vout_v": [0.2, vdd - 0.2], "up_a": [up, up], "down_a": [down, down],
                     "up_scale": [0.6 + 0.05 * k for k in range(16)],
                     "down_scale": [0.6 + 0.05 * k for k in range(16)],
                     "reset_pulse_s": reset_pulse, "lock_vctrl_v": [vdd / 2], "lock_skew_s": [lock_skew]},
            "flop": {"threshold_s": threshold, "threshold_trim": 32,
                     "trim_delay_s": [trim_step * k for k in range(64)], "noise_s": noise},
            "dtc_delay_s": [100e-12 + lsb * k for k in range(512)],
            "divider": {"delay_s": 0.0, "measured": False},
            "preset": {"levels_v": [(5 + sel) / 20 * vdd for sel in range(16)]}}
