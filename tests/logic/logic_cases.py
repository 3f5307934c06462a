"""Cases of the logic bench: namsan_logic in its harness, closed around the Plant."""

import functools
import json
import math
import os
import traceback

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import Timer

from namsan import bias_step
from namsan import logic_bench as bench
from namsan.logic_bench import BenchError, PhaseDetector
from namsan.model import BANDS, ModelError, Parameters, Plant, band_search, gain_trim

# registers and states
CTRL, STATUS, TUNING, COUNT_LOW, COUNT_HIGH, GAIN = 0, 8, 9, 11, 12, 14
(RESET, BIAS, SOFT_START, BAND_SEARCH, GAIN_TRIM, FLL, PLL, LOCKED, HOLDOVER, CAL_FAIL,
 SHUTDOWN) = range(11)
STATE_NAMES = ("RESET", "BIAS", "SOFT_START", "BAND_SEARCH", "GAIN_TRIM", "FLL", "PLL", "LOCKED",
               "HOLDOVER", "CAL_FAIL", "SHUTDOWN", "OPEN_LOOP")
RUN = 0x83                      # enable, clock output and recentring
STOP = 0x82
NO_BAND, BAD_GAIN, NO_BIAS = 1, 2, 16

T_REF = bench.T_REF
PS = 1e-12
REF_FIRST_PS, T_REF_PS = 10000, 20000
NONE = 0x7FFF
REF_RUN, REF_HIGH, REF_LOW = 0, 1, 2

LOCK_TIME_LIMIT = 30e-6
GAIN_TOLERANCE = 0.05
LOL_LIMIT = 2e-6
HOLDOVER_TIME = 100e-6
HOLDOVER_LIMIT_PCT = 1.0
LOCKED_SAMPLES = 50

# REF stops this long after LOCK, in the logic bench's own case and in the model bench's
REF_STOP_AFTER = 3e-6
MODEL_REF_STOP_AFTER = 5e-6
SHUTDOWN_LIMIT = 10e-6

# The watchdog's own delay: 8 quiet DIV cycles, two flops on DIV's falling edge and the output
# flop, with one cycle to spare. It is far inside the 2 us limit, so a slower watchdog is caught
# here and not only by the limit.
WATCHDOG_DIV_CYCLES = 12

# Temperature ramps, compressed: the integrator follows a ramp of r codes a cycle with a standing
# error of r / ki (ki is about 0.001), and FINE moves about 2.1 codes a kelvin when cold and up to
# a third more when hot, where the ring's gain has fallen. The steps are judged against that
# level. The faster ramp (1.2e-3 K a cycle) leaves 4.0 to 4.2 LSB at ff near 125 C and stays in
# as a listed miss beside the slower one (0.9e-3).
RAMP_LOW, RAMP_HIGH = bench.RAMP_LOW, bench.RAMP_HIGH
BIAS_SLOW_TIME = bench.BIAS_SLOW_TIME
TEMPERATURE_STEP_CYCLES = 16
CLR_MARGIN = 2e-9
STANDING_LIMIT = 4.0

# BIAS_OK after EN where a case or the settings give no other time, the sequencer's hold after it
# and its timeout. BIAS_NEVER is a bias whose detector never fires.
BIAS_OK_TIME = bench.BIAS_OK_TIME
BIAS_HOLD = bias_step.rtl_timing()["BIAS_HOLD_CYCLES"] * T_REF
BIAS_TIMEOUT = 500 * T_REF
BIAS_NEVER = -1.0

# The phase error at a band step must stay inside the detector's span of +-64 LSB, where its
# code clips. We hold it to the loss-of-lock threshold, so a step would not trip LOL unmasked.
EXCURSION_LIMIT = 48.0

# plant

class CachedParameters(Parameters):
    """Parameters with v_mid kept, since the Plant asks for it on every ring integral."""

    @functools.cached_property
    def v_mid(self):
        return Parameters.v_mid.fget(self)


class BenchPlant(Plant):
    """Plant with the settled DAC voltage kept per FINE and SS, which it asks for in every step."""

    def __init__(self, params, seed=1):
        self._targets = {}
        super().__init__(CachedParameters.from_dict(params.to_dict()), seed)

    @property
    def target(self):
        key = (self.fine, self.soft_start)
        value = self._targets.get(key)
        if value is None:
            value = self._targets[key] = float(self.params.vref(self.fine, self.soft_start))
        return value


def scaled(params, frequency=1.0, gain=1.0, **changes):
    """A copy of params with every band's frequency scaled, and its gain by a further factor."""
    data = params.to_dict()
    data["bands"] = [dict(band, frequency=band["frequency"] * frequency,
                          gain=band["gain"] * frequency * gain) for band in data["bands"]]

    # a steeper ring must still run at its threshold, so the threshold moves up with the gain
    steepest = max(band.gain / band.frequency for band in params.bands) * gain
    data["ring_threshold"] = max(params.ring_threshold, params.v_mid - 0.9 / steepest)
    data.update(changes)
    return Parameters.from_dict(data)


def corner_parameters(loop, corner):
    """Fitted parameters of a corner from the bench's parameter folder, never nominal ones."""
    folder = loop.settings.get("parameter_folder", bench.PARAMETER_FOLDER)
    return bench.case_parameters(corner, folder)


# pins

class Pins:
    __slots__ = ("cal_fail", "holdover", "lol", "lock", "cnt_clr", "win", "pfd_clr", "sync", "n",
                 "band", "fine", "ss", "clk_rstb", "clk_en", "dco_en", "fast", "en", "unknown")

    def __init__(self, word, unknown=False):
        self.cal_fail = word & 1
        self.holdover = (word >> 1) & 1
        self.lol = (word >> 2) & 1
        self.lock = (word >> 3) & 1
        self.cnt_clr = (word >> 4) & 1
        self.win = (word >> 5) & 1
        self.pfd_clr = (word >> 6) & 1
        self.sync = (word >> 7) & 1
        self.n = (word >> 8) & 0x1F
        self.band = (word >> 13) & 0xF
        self.fine = (word >> 17) & 0x7F
        self.ss = (word >> 24) & 0x7
        self.clk_rstb = (word >> 27) & 1
        self.clk_en = (word >> 28) & 1
        self.dco_en = (word >> 29) & 1
        self.fast = (word >> 30) & 1
        self.en = (word >> 31) & 1
        self.unknown = unknown


# checks

class Case:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = []
        self.figure = ""
        self.values = {}
        self.error = None
        self.violations = {}

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.failed.append(message)
        return bool(passed)

    def violation(self, kind, message):
        """Monitor finding, counted once for each kind when the case closes."""
        self.violations.setdefault(kind, message)

    def close(self):
        for kind in MONITORS:
            self.check(kind not in self.violations, self.violations.get(kind, kind))

    def result(self):
        return dict(name=self.name, checks=self.checks, failed=self.failed, figure=self.figure,
                    values=self.values, error=self.error)


MONITORS = ("unknown pins", "dco_en fell with ACK high", "en fell before dco_en",
            "soft start lowered with ACK high", "clk_en raised with clk_rstb low",
            "clk_rstb fell with the gate open", "ring stopped with ACK high")


def microseconds(t):
    return f"{t * 1e6:.3f} us"


# the closed loop

class ClosedLoop:
    """namsan_logic around the Plant, one REF slot a step.

    The bench wakes 1 ps after each REF rising slot, reads the pins, applies them to the Plant
    from that edge, advances the Plant to the next slot and writes the DIV, CODE, EOC and ACK
    edges of that interval into the harness. The PFD runs here on the exact edge times, and
    its events are taken up to the next falling slot, where CLR may move.
    """

    def __init__(self, dut):
        self.dut = dut
        self.index = 0
        self.case = None
        self.plant = None
        self.ref_mode = REF_RUN
        self.reset_asserted = False
        self.settings = {}
        self._new_run()

    def _new_run(self):
        self.pins = Pins(0)
        self.pins.pfd_clr = 1
        self.previous = self.pins
        self.ref_edge = False
        self.early = False
        self.temperature = None
        self.on_step = None
        self.ack = 0
        self.ack_pending = None
        self.counter = 0
        self.count_written = None
        self.detector = PhaseDetector()
        self.queue = []
        self.hold_from = None
        self.hold_until = -1.0
        self.applied = (None,) * 6
        self.temperature_applied = None
        self.recording = False
        self.conversions = []
        self.band_steps = []
        self.div_edges = []
        self.lol_rise = None
        self.clr_fall = None
        self.sync_fall = None
        self.conversions_before_sync = 0
        self.late_conversions = 0
        self.plant_cycles = 0
        self.last_cycles = 0
        self.high_written = None
        self.code_written = None
        self.toggles = [0, 0, 0, 0]

    # time

    @property
    def time(self):
        """Time of the present REF slot (s)."""
        return self.slot(self.index)

    @staticmethod
    def slot(index):
        return (REF_FIRST_PS + index * T_REF_PS) * PS

    async def start(self):
        self.dut.rst_n.value = 0
        self.dut.ref_mode.value = REF_RUN
        await Timer(REF_FIRST_PS + 1, "ps")

    # set-up of a run

    def power_up(self, case, params, temperature=None, seed=1, bias_ok=None):
        """A fresh Plant from this slot on; the caller resets the logic.

        bias_ok is BIAS_OK's time after EN (s), BIAS_NEVER for none; by default the settings'
        bias_ok_us or BIAS_OK_TIME.
        """
        self.case = case
        self._new_run()
        if bias_ok is None:
            bias_ok = self.settings.get("bias_ok_us", BIAS_OK_TIME * 1e6) * 1e-6
        self.bias_ok = bias_ok
        self.dut.bias_ok_delay.value = bias_ok * 1e9 if bias_ok >= 0 else -1.0
        self.plant = BenchPlant(params, seed)
        if temperature is not None:
            self.plant.set_controls(self.time, temperature=temperature)
        else:
            self.plant.set_controls(self.time)
        self.dut.code_next.value = Immediate(64)
        self.dut.eoc.value = 0
        self.dut.code.value = 64
        self.dut.clk_ack.value = Immediate(0)
        if self.ref_mode != REF_RUN:
            self.run_ref()

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        self.reset_asserted = True
        await self.cycles(cycles)
        self.dut.rst_n.value = 1
        self.reset_asserted = False
        await self.cycles(2)

    # bus

    async def write(self, address, value):
        self.dut.addr.value = address
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await self.step()
        self.dut.we.value = 0
        self.dut.addr.value = STATUS
        return self.time

    async def read(self, address):
        self.dut.addr.value = address
        await self.step()
        value = int(self.dut.rdata.value)
        self.dut.addr.value = STATUS
        await self.step()
        return value

    def state(self):
        """Sequencer state from STATUS, which the bus shows whenever no other read is running."""
        return int(self.dut.rdata.value) & 0xF

    def status(self):
        return int(self.dut.rdata.value)

    # REF

    def stop_ref(self, level):
        """Hold REF at level from this slot on; returns the time of REF's last transition."""
        self.ref_mode = REF_HIGH if level else REF_LOW
        self.dut.ref_mode.value = self.ref_mode
        return self.time if level else self.time + T_REF / 2

    def run_ref(self):
        self.ref_mode = REF_RUN
        self.dut.ref_mode.value = REF_RUN

    # stepping

    async def cycles(self, count):
        for _ in range(count):
            await self.step()

    async def wait_for(self, condition, limit):
        """Step until condition() holds; returns the slot time, or None after limit slots."""
        for _ in range(limit):
            await self.step()
            if condition():
                return self.time
        return None

    async def step(self):
        ref_mode = self.ref_mode
        await Timer(T_REF_PS, "ps")
        self.index += 1
        t = self.time
        self.ref_edge = ref_mode == REF_RUN
        self._read_pins()
        if self.plant is None:
            return
        self._monitor(t)
        self._apply(t)
        self._advance(t)
        if self.on_step is not None:
            self.on_step(t)

    def _read_pins(self):
        raw = self.dut.pins.value
        try:
            word, unknown = int(raw), False
        except ValueError:
            word = int(str(raw).lower().replace("x", "0").replace("z", "0"), 2)
            unknown = True
        previous = self.previous = self.pins
        pins = self.pins = Pins(word, unknown)
        if pins.pfd_clr != previous.pfd_clr:
            when = float(self.dut.clr_time.value) * 1e-9
            self.queue.append((when, 0, pins.pfd_clr))
            if not pins.pfd_clr:
                self.clr_fall = when
        if pins.lol and not previous.lol and self.lol_rise is None:
            self.lol_rise = float(self.dut.lol_time.value) * 1e-9

    def _monitor(self, t):
        pins, previous, case = self.pins, self.previous, self.case
        if pins.unknown:
            case.violation("unknown pins", f"unknown pin values at {microseconds(t)}")
        if self.reset_asserted:
            return
        if previous.dco_en and not pins.dco_en and self.ack:
            case.violation("dco_en fell with ACK high",
                           f"dco_en fell with ACK high at {microseconds(t)}")
        if previous.en and not pins.en and (pins.dco_en or previous.dco_en):
            case.violation("en fell before dco_en", f"en fell before dco_en at {microseconds(t)}")
        if pins.ss < previous.ss and self.ack:
            case.violation("soft start lowered with ACK high",
                           f"SS lowered with ACK high at {microseconds(t)}")
        if pins.clk_en and not previous.clk_en and not pins.clk_rstb:
            case.violation("clk_en raised with clk_rstb low",
                           f"clk_en rose with clk_rstb low at {microseconds(t)}")
        if previous.clk_rstb and not pins.clk_rstb and (previous.clk_en or self.ack):
            case.violation("clk_rstb fell with the gate open",
                           f"clk_rstb fell with clk_en or ACK high at {microseconds(t)}")

    def _apply(self, t):
        """Pins to the Plant from this slot on (REF flops move only at REF edges or in reset)."""
        pins, plant, previous = self.pins, self.plant, self.previous
        controls = (pins.band, pins.fine, pins.n, pins.ss, bool(pins.dco_en or self.ack))
        temperature = None
        if self.temperature is not None and (self.temperature_applied is None
                                             or self.index % TEMPERATURE_STEP_CYCLES == 0):
            temperature = self.temperature(t)
        if controls != self.applied or temperature is not None:
            band, fine, n, ss, enable = controls
            old = self.applied
            if old[0] is not None and band != old[0]:
                self.band_steps.append((t, old[0], band))
            plant.set_controls(t, band=band, fine=fine, n=n, soft_start=ss, dco_enable=enable,
                               temperature=temperature)
            self.applied = controls
            if temperature is not None:
                self.temperature_applied = temperature

        # the divider is held while SYNC is high and restarts as it falls
        if pins.sync and not previous.sync:
            self.hold_from = t
        if previous.sync and not pins.sync:
            plant.sync(t)
            self.hold_until = t + plant.params.divider_delay
            self.hold_from = None
            if self.sync_fall is None:
                self.sync_fall = t

    def _advance(self, t):
        pins, plant = self.pins, self.plant
        wake = t + PS
        stop = self.slot(self.index + 1)

        # clock gate: ACK follows clk_en and clk_rstb through two CKV flops and the CK-low
        # latch, and moves only while the ring runs
        frequency = self.last_cycles / T_REF
        gate = pins.clk_en and pins.clk_rstb
        if self.ack_pending is None and frequency > 0 and gate != self.ack:
            lag = 0.5 if not pins.clk_rstb else 2.5
            self.ack_pending = (t + lag / frequency, int(gate))
        if self.ack and frequency <= 0:
            self.case.violation("ring stopped with ACK high",
                                f"ring stopped with ACK high at {microseconds(t)}")

        edges, cycles, ack = [], 0, None
        if self.ack_pending is not None and self.ack_pending[0] <= stop:
            when, value = self.ack_pending
            ack = (max(when, t), value)
            self.ack_pending = None
            self.ack = value
            if not value and not pins.dco_en:
                part, counted = plant.advance(ack[0])
                edges += part
                cycles += counted
                plant.set_controls(ack[0], dco_enable=False)
                self.applied = self.applied[:4] + (False,)
        part, counted = plant.advance(stop)
        edges += part
        cycles += counted
        self.plant_cycles += cycles
        self.last_cycles = cycles

        # divider held by SYNC
        if self.hold_from is not None:
            edges = [edge for edge in edges if edge < self.hold_from]
        if edges and edges[0] <= self.hold_until:
            edges = [edge for edge in edges if edge > self.hold_until]
        self.div_edges = edges

        # counter: cleared by the level of cnt_clr, counting while the window is open
        if pins.cnt_clr:
            self.counter = 0
        if self.counter != self.count_written:
            self.dut.count.value = Immediate(self.counter & 0xFFF)
            self.count_written = self.counter
        if pins.win and not pins.cnt_clr:
            self.counter += cycles

        # PFD, up to the next falling slot
        queue = self.queue
        if self.ref_edge:
            queue.append((t, 1, None))
        for edge in edges:
            queue.append((edge, 2, None))
        if len(queue) > 1:
            queue.sort(key=lambda event: (event[0], event[1]))
        horizon = t + T_REF / 2
        conversion = None
        taken = 0
        for when, kind, level in queue:
            if when >= horizon:
                break
            taken += 1
            if kind == 0:
                self.detector.set_clear(level)
                continue
            pair = self.detector.ref_edge(when) if kind == 1 else self.detector.div_edge(when)
            if pair is not None:
                conversion = self._convert(*pair)
        del queue[:taken]
        self._write(wake, edges, conversion, ack)

    def _convert(self, t_ref, t_div):
        code = self.plant.detector(t_ref, t_div)
        later = max(t_ref, t_div)
        if self.early:
            start, done = bench.EARLY_START, bench.EARLY_CONVERSION
        else:
            start, done = bench.START_DELAY, bench.CONVERSION_TIME
        if self.sync_fall is None:
            self.conversions_before_sync += 1
        if self.recording:
            self.conversions.append((t_ref, t_div, code))
        return later + start, later + done, code

    def _write(self, wake, edges, conversion, ack):
        """DIV, conversion and ACK edges of this interval into the harness."""
        dut, toggles = self.dut, self.toggles

        def delay(when):
            value = round((when - wake) / PS)
            if value >= NONE:
                raise BenchError(f"an edge {value} ps ahead does not fit the plan")
            return max(value, 0)

        def plan(index, first, second):
            # bit 31 toggles, and the harness takes a signed int
            toggles[index] ^= 1
            return first | second << 16 | -toggles[index] << 31

        if edges:
            if len(edges) > 4:
                raise BenchError(f"{len(edges)} DIV edges in one REF cycle")
            high = 5000
            if self.last_cycles:
                high = round(self.plant.n * T_REF / (2 * self.last_cycles) / PS)
            if self.high_written is None or abs(high - self.high_written) > 200:
                dut.div_high.value = Immediate(high)
                self.high_written = high
            delays = [delay(edge) for edge in edges] + [NONE] * (4 - len(edges))
            dut.div_plan.value = Immediate(plan(0, delays[0], delays[1]))
            if len(edges) > 2:
                dut.div_extra.value = Immediate(plan(1, delays[2], delays[3]))
        if conversion is not None:
            start, done, code = conversion
            if done < wake:
                self.late_conversions += 1
            if code != self.code_written:
                dut.code_next.value = Immediate(code)
                self.code_written = code
            dut.conversion.value = Immediate(plan(2, delay(start), delay(done)))
        if ack is not None:
            dut.ack_plan.value = Immediate(plan(3, delay(ack[0]), ack[1]))

    # helpers for the cases

    def phase_errors(self):
        """(time, error in LSB) of the recorded conversions, from the exact edge times."""
        t_res = self.plant.params.t_res
        return [(max(t_ref, t_div), (t_div - t_ref) / t_res)
                for t_ref, t_div, _ in self.conversions]

    def frequency(self):
        return self.plant.frequency()


# shared sequences

async def power_on(loop, case, params, n, temperature=None, seed=1, bias_ok=None):
    """Plant from params, logic reset, then the enable write; returns the write's REF edge."""
    loop.power_up(case, params, temperature, seed, bias_ok)
    await loop.reset()
    await loop.write(CTRL, n << 8 | RUN)
    return loop.time


async def wait_for_lock(loop, limit=LOCK_TIME_LIMIT):
    """Steps until LOCK or CAL_FAIL, at most twice the limit; returns the time of LOCK or None."""
    reached = await loop.wait_for(lambda: loop.pins.lock or loop.pins.cal_fail,
                                  round(2 * limit / T_REF))
    if reached is None or not loop.pins.lock:
        return None
    return reached


async def lock_from_enable(loop, case, params, n, temperature=None, seed=1):
    """Cold start; returns the time from the enable write's REF edge to LOCK, or None."""
    enabled = await power_on(loop, case, params, n, temperature, seed)
    locked = await wait_for_lock(loop)
    return None if locked is None else locked - enabled


def state_name(code):
    return STATE_NAMES[code] if code < len(STATE_NAMES) else str(code)


def tt():
    return Parameters.nominal("tt")


def target_positions(params, n, positions):
    """Band scales that put N f_ref at each position (0 to 1) between two band centres."""
    target = n * params.f_ref
    frequencies = [band.frequency for band in params.bands]
    ratio = (frequencies[-1] / frequencies[0]) ** (1 / (BANDS - 1))
    nearest = min(range(BANDS), key=lambda k: abs(math.log(frequencies[k] / target)))
    low = min(max(nearest, 4), BANDS - 6)
    return [target / (frequencies[low] * ratio ** position) for position in positions]


async def check_locked(loop, case, params, n, label):
    """Band, counts, gain and frequency after lock; returns kp's error against the Plant's K_dco."""
    pins = loop.pins
    case.check(pins.clk_en and pins.n == n and not (pins.lol or pins.holdover or pins.cal_fail),
               f"{label}: pins not as in LOCKED")
    case.check(loop.conversions_before_sync == 0,
               f"{label}: {loop.conversions_before_sync} conversions before SYNC")
    tuning = await loop.read(TUNING)
    low = await loop.read(COUNT_LOW)
    high = await loop.read(COUNT_HIGH)
    kp_code = await loop.read(GAIN)
    band = tuning & 0xF
    temperature = loop.plant.temperature
    expected_band = band_search(params, n, temperature)
    case.check(band == expected_band,
               f"{label}: band {band} chosen, nearest count is band {expected_band}")
    counts = [params.count(expected_band, code, temperature) for code in (24, 104)]
    case.check(abs(low - counts[0]) <= 1 and abs(high - counts[1]) <= 1,
               f"{label}: counts {low} and {high} against {counts} from the Plant")

    # kp from the counts alone, against G N f_ref / (1600 K_dco) at the locked FINE
    k_dco = float(params.k_dco(band, tuning >> 8 & 0x7F, temperature))
    expected = 0.08 * n * params.f_ref / (1600 * k_dco)
    kp = kp_code / 2 ** 16
    error = kp / expected - 1
    case.check(abs(error) <= GAIN_TOLERANCE,
               f"{label}: kp {kp:.4f} against {expected:.4f} from K_dco ({100 * error:+.1f} %)")
    try:
        exact, _ = gain_trim(low, high, n)
        case.check(kp_code == exact, f"{label}: kp code {kp_code}, {exact} from the counts")
    except ModelError as problem:
        case.check(False, f"{label}: counts give no gain ({problem})")

    # output frequency over 100 REF cycles
    start_cycles, start = loop.plant_cycles, loop.time
    await loop.cycles(100)
    frequency = (loop.plant_cycles - start_cycles) / (loop.time - start)
    case.check(abs(frequency / (n * params.f_ref) - 1) < 1e-3,
               f"{label}: locked at {frequency / 1e6:.2f} MHz")
    return error


async def locked_runs(loop, case, n_values, positions, gain_scales):
    times, errors = [], []
    for n in n_values:
        for gain in gain_scales:
            for scale in target_positions(tt(), n, positions):
                params = scaled(tt(), scale, gain)
                label = f"N {n}, bands x{scale:.4f}, ring gain x{gain:g}"
                elapsed = await lock_from_enable(loop, case, params, n)
                if not case.check(elapsed is not None and elapsed <= LOCK_TIME_LIMIT,
                                  f"{label}: no lock within 30 us (state "
                                  f"{state_name(loop.state())})"):
                    continue
                times.append(elapsed)
                await loop.cycles(20)
                errors.append(await check_locked(loop, case, params, n, label))
    return times, errors


# 1: reset to lock across a band step at every N

async def case_reset_to_lock(loop, case):
    times, _ = await locked_runs(loop, case, (18, 19, 20, 21, 22), (0.0, 0.2, 0.4, 0.6, 0.8),
                                 (1.0,))
    if times:
        case.figure = (f"lock {min(times) * 1e6:.2f} to {max(times) * 1e6:.2f} us after enable in "
                       f"{len(times)} of 25 runs (N 18 to 22, 5 targets across a band step)")
        case.values["worst_lock_us"] = max(times) * 1e6
    else:
        case.figure = "no run locked"


# 2: a target that no band reaches

async def case_cal_fail(loop, case):
    runs = (("every band below the target", scaled(tt(), 0.5), NO_BAND),
            ("every band above the target", scaled(tt(), 2.2), NO_BAND),
            ("ring gain a tenth", scaled(tt(), 1.0, 0.1), BAD_GAIN))
    times = []
    for label, params, reason in runs:
        enabled = await power_on(loop, case, params, 22)
        failed = await loop.wait_for(lambda: loop.pins.cal_fail or loop.pins.lock,
                                     round(2 * LOCK_TIME_LIMIT / T_REF))
        if not case.check(failed is not None and loop.pins.cal_fail,
                          f"{label}: no CAL_FAIL within 60 us (state {state_name(loop.state())})"):
            continue
        times.append(failed - enabled)
        case.check(failed - enabled <= LOCK_TIME_LIMIT,
                   f"{label}: CAL_FAIL {microseconds(failed - enabled)} after enable")
        await loop.cycles(200)
        status = loop.status()
        pins = loop.pins
        case.check(status & 0xF == CAL_FAIL and status >> 8 & 0xF == reason,
                   f"{label}: STATUS {status:#06x}, expected CAL_FAIL with reason {reason}")
        on = [name for name, value in (("clk_en", pins.clk_en), ("ACK", loop.ack),
                                        ("dco_en", pins.dco_en), ("en", pins.en),
                                        ("lock", pins.lock), ("SS", pins.ss)) if value]
        case.check(not on, f"{label}: {', '.join(on)} still on in CAL_FAIL")
        await loop.write(CTRL, 22 << 8 | STOP)
        back = await loop.wait_for(lambda: loop.state() == RESET, 100)
        case.check(back is not None, f"{label}: enable cleared in CAL_FAIL, then state "
                                     f"{state_name(loop.state())}")
    if times:
        case.figure = (f"CAL_FAIL {min(times) * 1e6:.2f} to {max(times) * 1e6:.2f} us after enable "
                       f"in {len(times)} of 3 runs (no band above, none below, gain too low)")
    else:
        case.figure = "no run reached CAL_FAIL"


# 3: gain trim from the counts, before the phase loop runs

async def case_gain_trim(loop, case):
    _, errors = await locked_runs(loop, case, (18, 22), (0.3,), (0.85, 1.0, 1.2))
    if errors:
        worst = max(errors, key=abs)
        case.figure = (f"kp {100 * worst:+.1f} % from G N f_ref / (1600 K_dco) at worst in "
                       f"{len(errors)} of 6 runs (ring gain x0.85 to x1.2)")
        case.values["worst_kp_error_pct"] = 100 * worst
    else:
        case.figure = "no run locked"


# 4: REF stuck high and low while locked

async def ref_stop(loop, case, params, n, level, temperature=None, stop_after=REF_STOP_AFTER):
    """LOL delay (s) and holdover drift (%), or None where not measured.

    REF stops stop_after seconds after LOCK, and the locked frequency is taken over the last
    microsecond before it.
    """
    label = "high" if level else "low"
    elapsed = await lock_from_enable(loop, case, params, n, temperature)
    if not case.check(elapsed is not None, f"REF stuck {label}: no lock before REF stopped"):
        return None, None
    await loop.cycles(round(stop_after / T_REF) - LOCKED_SAMPLES)

    # locked frequency over the last microsecond
    samples = []
    for _ in range(LOCKED_SAMPLES):
        await loop.step()
        samples.append(loop.frequency())
    locked = bench.locked_frequency(samples)
    fine, band = loop.pins.fine, loop.pins.band
    loop.lol_rise = None
    stopped = loop.stop_ref(level)

    drift_samples = []
    lol_seen = holdover_seen = False
    for k in range(round(HOLDOVER_TIME / T_REF)):
        await loop.step()
        if k % 10 == 9:
            drift_samples.append(loop.frequency())
        if loop.time - stopped > 4e-6:
            lol_seen = lol_seen or bool(loop.pins.lol)
            holdover_seen = holdover_seen or (loop.pins.holdover and not loop.pins.lock)
    delay = None
    try:
        delay = bench.lol_delay(stopped, loop.lol_rise)
    except BenchError as problem:
        case.check(False, f"REF stuck {label}: {problem}")
    else:
        case.check(delay <= LOL_LIMIT,
                   f"REF stuck {label}: LOL {microseconds(delay)} after REF stopped")
        case.check(delay <= WATCHDOG_DIV_CYCLES * T_REF,
                   f"REF stuck {label}: LOL {delay * 1e9:.0f} ns after REF stopped, over "
                   f"{WATCHDOG_DIV_CYCLES} DIV cycles")
    case.check(lol_seen and holdover_seen,
               f"REF stuck {label}: LOL or HOLDOVER low, or LOCK high, with REF stopped")
    case.check(loop.pins.fine == fine and loop.pins.band == band,
               f"REF stuck {label}: FINE or BAND moved in holdover")
    drift = bench.holdover_drift(drift_samples, locked)
    case.check(drift <= HOLDOVER_LIMIT_PCT,
               f"REF stuck {label}: output {drift:.3f} % off its locked frequency in holdover")

    # back to lock once REF returns
    loop.run_ref()
    seen = await loop.wait_for(lambda: loop.state() == HOLDOVER, 20)
    case.check(seen is not None, f"REF stuck {label}: no HOLDOVER state once REF returned")
    relocked = await wait_for_lock(loop)
    case.check(relocked is not None, f"REF stuck {label}: no lock within 60 us of REF returning")
    await loop.cycles(100)
    case.check(loop.pins.lock and not loop.pins.lol and not loop.pins.holdover,
               f"REF stuck {label}: LOL or HOLDOVER still high after lock")
    return delay, drift


async def case_ref_stop(loop, case):
    delays, drifts = [], []
    for level in (1, 0):
        delay, drift = await ref_stop(loop, case, tt(), 22, level)
        delays.append(delay)
        drifts.append(drift)
    if None in delays or None in drifts:
        case.figure = "not measured at both levels"
        return
    case.figure = (f"LOL {delays[0] * 1e9:.0f} ns (stuck high) and {delays[1] * 1e9:.0f} ns "
                   f"(stuck low) after REF stopped, holdover drift {max(drifts):.3f} % over 100 us")
    case.values.update(lol_detect_us=max(delays) * 1e6, holdover_drift_pct=max(drifts))


# 5: soft start with DIV at half the REF rate

def half_rate_parameters():
    """Band 8 at 0.55 GHz through the top of soft start, so DIV runs at 25 MHz at N 22."""
    base = tt()
    ratio = 2 ** (1 / 7)
    share = 0.12
    centres = [0.55e9 * ratio ** (k - 8) for k in range(BANDS)]
    bands = [dict(frequency=f, gain=f * share / 0.080) for f in centres]
    data = base.to_dict()
    data.update(bands=bands, ring_threshold=0.7,
                soft_start=[0.0, 0.35, 0.6, 0.8, 0.9, 0.95, 0.985, 1.0])
    return Parameters.from_dict(data)


async def case_soft_start(loop, case):
    params = half_rate_parameters()
    rates = []
    watch = {"lol": False}

    def observe(t):
        pins = loop.pins
        watch["lol"] = watch["lol"] or bool(pins.lol or pins.holdover)
        if pins.dco_en and not pins.fast and loop.state() in (SOFT_START, BAND_SEARCH) \
                and pins.band == 8 and pins.ss >= 5:
            rates.append(len(loop.div_edges))

    loop.power_up(case, params)
    await loop.reset()
    loop.on_step = observe
    enabled = await loop.write(CTRL, 22 << 8 | RUN)
    locked = await wait_for_lock(loop)
    loop.on_step = None
    case.check(locked is not None, "no lock after the slow soft start")
    case.check(not watch["lol"], "LOL or HOLDOVER raised during start-up")
    ratio = sum(rates) / len(rates) if rates else 0.0
    case.check(len(rates) >= 40 and 0.4 <= ratio <= 0.55,
               f"DIV ran at {ratio:.2f} of REF for {len(rates)} cycles, not at half the rate")
    case.figure = (f"DIV at {ratio:.2f} of the REF rate for {len(rates)} REF cycles at SS 5 to 7, "
                   f"no LOL, lock {microseconds(locked - enabled) if locked else 'missed'}")


# 6: SYNC with the PFD in its UP or DN state

async def sync_with_state(loop, case, state):
    params = scaled(tt(), target_positions(tt(), 20, (0.5,))[0])
    loop.power_up(case, params)
    await loop.reset()
    marks = {}

    def observe(t):
        pins, previous = loop.pins, loop.previous
        if pins.sync and not previous.sync and "sync" not in marks:
            marks["sync"] = t
            marks["clear_at_sync"] = pins.pfd_clr
            loop.detector.force(state, t if state == "up" else t - 2e-9)
            marks["forced"] = loop.detector.state
            loop.recording = True
        if "sync" in marks and "idle" not in marks and loop.clr_fall is not None:
            marks["idle"] = loop.detector.state

    loop.on_step = observe
    await loop.write(CTRL, 20 << 8 | RUN)
    locked = await wait_for_lock(loop)
    loop.on_step = None
    label = f"SYNC with the PFD in {state.upper()}"
    if not case.check("sync" in marks, f"{label}: no SYNC"):
        return None
    case.check(marks["clear_at_sync"], f"{label}: pfd_clr low when SYNC rose")
    case.check(marks.get("idle") == "idle",
               f"{label}: PFD left in {marks.get('idle')} when CLR fell")
    clr_fall = loop.clr_fall
    if not case.check(clr_fall is not None and clr_fall > loop.sync_fall,
                      f"{label}: pfd_clr did not fall after SYNC"):
        return None
    ref_edges = [marks["sync"] + k * T_REF for k in range(-2, 6)]
    pairs = [(t_ref, t_div, code) for t_ref, t_div, code in loop.conversions if
             max(t_ref, t_div) > clr_fall]
    div_near = [t for t_ref, t_div, _ in pairs[:3] for t in (t_div,)]
    margin = min(bench.transition_margin(clr_fall, ref_edges),
                 bench.transition_margin(clr_fall, div_near))
    case.check(margin >= CLR_MARGIN, f"{label}: pfd_clr fell {margin * 1e9:.2f} ns from an edge")
    if not case.check(len(pairs) >= 20, f"{label}: only {len(pairs)} conversions after CLR fell"):
        return None
    t_ref, t_div, code = pairs[0]
    error = (t_div - t_ref) / params.t_res
    expected = loop.plant.detector(t_ref, t_div)
    case.check(abs(t_div - t_ref) < T_REF / 4 and code == expected and 0 < code < 127,
               f"{label}: first pair after CLR {error:+.1f} LSB apart, code {code}")
    case.check(all(abs(b - a) < T_REF / 4 for a, b, _ in pairs[:20]),
               f"{label}: an edge pair more than 5 ns apart among the first 20")
    case.check(locked is not None, f"{label}: no lock")
    return error, margin


async def case_sync_pfd(loop, case):
    found = {}
    for state in ("up", "down"):
        found[state] = await sync_with_state(loop, case, state)
    if None in found.values():
        case.figure = "not measured in both states"
        return
    margin = min(value[1] for value in found.values())
    case.figure = (f"first pair after SYNC {found['up'][0]:+.1f} LSB (UP) and "
                   f"{found['down'][0]:+.1f} LSB (DN), pfd_clr fell {margin * 1e9:.1f} ns or "
                   f"more from any edge")


# 7: CODE moving just after the sampling edge

async def fine_trace(loop, case, params, early, cycles):
    loop.power_up(case, params)
    await loop.reset()
    loop.early = early
    trace = []
    await loop.write(CTRL, 20 << 8 | RUN)
    locked_at = None
    for k in range(cycles):
        await loop.step()
        trace.append(loop.pins.fine)
        if locked_at is None and loop.pins.lock:
            locked_at = k
    return trace, locked_at


async def case_code_hold(loop, case):
    params = scaled(tt(), target_positions(tt(), 20, (0.7,))[0])
    cycles = 1200
    normal, lock_normal = await fine_trace(loop, case, params, False, cycles)
    early, lock_early = await fine_trace(loop, case, params, True, cycles)
    case.check(lock_normal is not None and lock_early is not None,
               "no lock with CODE at its latest or its earliest")
    differ = [k for k, (a, b) in enumerate(zip(normal, early)) if a != b]
    case.check(not differ, f"FINE differs from cycle {differ[0] if differ else 0} on when CODE "
                           f"moves {bench.EARLY_CONVERSION * 1e9:.1f} ns after the later edge")
    case.figure = (f"FINE identical over {cycles} cycles with CODE "
                   f"{bench.EARLY_CONVERSION * 1e9:.1f} and {bench.CONVERSION_TIME * 1e9:.0f} ns "
                   f"after the later edge"
                   if not differ else f"FINE differs in {len(differ)} of {cycles} cycles")


# 8: temperature ramps without a restart, at two rates

async def ramp(loop, case, corner, n, rate):
    params, origin = corner_parameters(loop, corner)
    label = f"{corner} N {n}"
    elapsed = await lock_from_enable(loop, case, params, n, RAMP_LOW)
    if not case.check(elapsed is not None, f"{label}: no lock at {RAMP_LOW:g} C"):
        return None
    await loop.cycles(200)

    span = RAMP_HIGH - RAMP_LOW
    leg = round(span / rate)
    start = loop.time

    def temperature(t):
        k = (t - start) / T_REF
        if k <= leg:
            return RAMP_LOW + rate * k
        return max(RAMP_HIGH - rate * (k - leg), RAMP_LOW)

    loop.temperature = temperature
    loop.recording = True
    loop.band_steps = []
    loop.lol_rise = None
    unlocked = 0
    for _ in range(2 * leg + 200):
        await loop.step()
        if not loop.pins.lock:
            unlocked += 1
    loop.recording = False
    end = loop.time

    samples = loop.phase_errors()
    steps = loop.band_steps
    case.check(loop.lol_rise is None,
               f"{label}: LOL at {microseconds(loop.lol_rise or 0)} in the ramp")
    case.check(unlocked == 0 and loop.state() == LOCKED,
               f"{label}: LOCK low for {unlocked} cycles in the ramp")
    up = [s for s in steps if s[0] - start < leg * T_REF]
    case.check(len(up) >= 1 and len(steps) > len(up),
               f"{label}: {len(up)} band steps up the ramp and {len(steps) - len(up)} down")
    worst, slowest, standing, highest = 0.0, 0.0, 0.0, 0.0
    for k, (when, old, new) in enumerate(steps):
        following = steps[k + 1][0] if k + 1 < len(steps) else end
        closing = min(following, when + 4e-6)
        excursion, recovery, level = bench.step_response(samples, when, closing)
        peak = bench.peak_error(samples, when, closing)
        worst, slowest = max(worst, excursion), max(slowest, recovery)
        standing = max(standing, abs(level))
        highest = max(highest, peak)
        loop.dut._log.info("%s: band %d to %d at %.2f us, %.1f C, %.1f LSB, peak %.1f LSB, "
                           "%.2f us, standing %.1f", label, old, new, (when - start) * 1e6,
                           temperature(when), excursion, peak, recovery * 1e6, level)
        case.check(peak <= EXCURSION_LIMIT,
                   f"{label}: band {old} to {new} at {microseconds(when - start)}: phase error "
                   f"{peak:.1f} LSB, past the {EXCURSION_LIMIT:g} LSB loss threshold")
        case.check(recovery <= bench.SETTLE_LIMIT,
                   f"{label}: band {old} to {new} at {microseconds(when - start)}: error "
                   f"{excursion:.1f} LSB from its standing {level:+.1f}, back within 4 LSB after "
                   f"{microseconds(recovery)}")
    case.check(standing <= STANDING_LIMIT,
               f"{label}: standing phase error {standing:.1f} LSB in the ramp")
    return dict(origin=origin["commit"], steps=len(steps), worst=worst, slowest=slowest,
                standing=standing, peak=highest, ms=leg * T_REF * 1e3, rate=rate)


async def case_temperature_ramp(loop, case):
    found = {}
    corners = loop.settings.get("ramp_corners", list(bench.RAMP_CORNERS))
    for corner, n in bench.RAMP_CORNERS.items():
        if corner in corners:
            found[corner] = await ramp(loop, case, corner, n, bench.RAMP_RATES[case.name])
    if not found or None in found.values():
        case.figure = "not measured at every corner"
        return
    case.figure, values = bench.ramp_summary(found, RAMP_LOW, RAMP_HIGH)
    case.values.update(values, corners=found)


# 9: disable and reset while running

async def shutdown_and_restart(loop, case, label, params, n):
    cleared = await loop.write(CTRL, n << 8 | STOP)
    back = await loop.wait_for(lambda: loop.state() == RESET, round(SHUTDOWN_LIMIT / T_REF))
    if not case.check(back is not None, f"{label}: no RESET within 10 us of enable cleared"):
        return None
    await loop.cycles(50)
    pins = loop.pins
    case.check(not (pins.clk_en or loop.ack or pins.dco_en or pins.en or pins.clk_rstb)
               and loop.last_cycles == 0,
               f"{label}: gate, ACK, DCO, bias or gate reset still on after shutdown")
    enabled = await loop.write(CTRL, n << 8 | RUN)
    locked = await wait_for_lock(loop)
    case.check(locked is not None, f"{label}: no lock after restart")
    return back - cleared, None if locked is None else locked - enabled


async def case_disable_reset(loop, case):
    params = scaled(tt(), target_positions(tt(), 21, (0.5,))[0])
    figures = []

    # enable cleared while locked
    elapsed = await lock_from_enable(loop, case, params, 21)
    if case.check(elapsed is not None, "no first lock"):
        await loop.cycles(200)
        found = await shutdown_and_restart(loop, case, "disable while locked", params, 21)
        if found:
            figures.append(f"shutdown {found[0] * 1e6:.2f} us")

    # enable cleared during band search
    await power_on(loop, case, params, 21)
    await loop.wait_for(lambda: loop.state() == BAND_SEARCH, 400)
    await loop.cycles(60)
    found = await shutdown_and_restart(loop, case, "disable in band search", params, 21)
    if found:
        figures.append(f"from band search {found[0] * 1e6:.2f} us")

    # rst_n while locked, gate open
    elapsed = await lock_from_enable(loop, case, params, 21)
    if case.check(elapsed is not None, "no lock before rst_n"):
        await loop.cycles(200)
        case.check(loop.ack == 1, "ACK low while locked")
        loop.dut.rst_n.value = 0
        loop.reset_asserted = True
        await loop.cycles(5)
        pins = loop.pins
        case.check(not (pins.clk_en or pins.clk_rstb or pins.dco_en) and loop.ack == 0
                   and loop.last_cycles == 0,
                   "gate, gate reset or DCO still on 100 ns into rst_n")
        loop.dut.rst_n.value = 1
        loop.reset_asserted = False
        await loop.cycles(4)
        enabled = await loop.write(CTRL, 21 << 8 | RUN)
        locked = await wait_for_lock(loop)
        if case.check(locked is not None, "no lock after rst_n"):
            figures.append(f"relock after rst_n {(locked - enabled) * 1e6:.2f} us")
    case.figure = ", ".join(figures) if figures else "no restart measured"


# 10: a bias as slow as the slowest crossing, and one that never settles

def watch_bias(loop):
    """Slot times of EN rising, FAST falling, SS leaving 0 and CAL_FAIL, kept in a dict."""
    marks = {}

    def observe(t):
        pins = loop.pins
        if pins.en and "en" not in marks:
            marks["en"] = t
        if "en" in marks and pins.en and not pins.fast and "fast" not in marks:
            marks["fast"] = t
        if pins.ss and "ss" not in marks:
            marks["ss"] = t
        if pins.cal_fail and "cal_fail" not in marks:
            marks["cal_fail"] = t

    loop.on_step = observe
    return marks


async def case_bias_slow(loop, case):
    params = tt()
    loop.power_up(case, params, bias_ok=BIAS_SLOW_TIME)
    marks = watch_bias(loop)
    await loop.reset()
    enabled = await loop.write(CTRL, 22 << 8 | RUN)
    locked = await wait_for_lock(loop)
    label = f"BIAS_OK {microseconds(BIAS_SLOW_TIME)} after EN"
    if not case.check(locked is not None and "fast" in marks and "en" in marks,
                      f"{label}: no lock within 60 us (state {state_name(loop.state())})"):
        case.figure = "no lock"
        return
    held = marks["fast"] - marks["en"]
    earliest = BIAS_SLOW_TIME + BIAS_HOLD
    case.check(earliest <= held <= earliest + 3 * T_REF,
               f"{label}: FAST fell {microseconds(held)} after EN, expected "
               f"{microseconds(earliest)} and up to three REF cycles more")
    case.check(marks.get("ss", 0.0) > marks["fast"], f"{label}: soft start began with FAST high")
    elapsed = locked - enabled
    case.check(elapsed <= LOCK_TIME_LIMIT, f"{label}: lock {microseconds(elapsed)} after enable")
    await loop.cycles(20)
    await check_locked(loop, case, params, 22, label)
    case.figure = (f"FAST fell {microseconds(held)} after EN, lock {microseconds(elapsed)} after "
                   f"enable with {label}")
    case.values.update(fast_us=held * 1e6, lock_us=elapsed * 1e6)


async def case_bias_never(loop, case):
    params = tt()
    loop.power_up(case, params, bias_ok=BIAS_NEVER)
    marks = watch_bias(loop)
    await loop.reset()
    await loop.write(CTRL, 22 << 8 | RUN)
    failed = await loop.wait_for(lambda: loop.pins.cal_fail or loop.pins.lock,
                                 round(2 * BIAS_TIMEOUT / T_REF))
    if not case.check(failed is not None and loop.pins.cal_fail and "en" in marks,
                      f"no CAL_FAIL within 20 us (state {state_name(loop.state())})"):
        case.figure = "no CAL_FAIL"
        return
    waited = marks["cal_fail"] - marks["en"]
    case.check(BIAS_TIMEOUT <= waited <= BIAS_TIMEOUT + 3 * T_REF,
               f"CAL_FAIL {microseconds(waited)} after EN against the {microseconds(BIAS_TIMEOUT)} "
               "timeout")
    case.check(marks.get("fast", math.inf) >= marks["cal_fail"] and "ss" not in marks,
               "FAST fell or soft start began without BIAS_OK")
    await loop.cycles(20)
    status = loop.status()
    pins = loop.pins
    case.check(status & 0xF == CAL_FAIL and status >> 8 & 0x1F == NO_BIAS,
               f"STATUS {status:#06x}, expected CAL_FAIL with reason {NO_BIAS}")
    on = [name for name, value in (("en", pins.en), ("fast", pins.fast), ("dco_en", pins.dco_en),
                                   ("clk_en", pins.clk_en)) if value]
    case.check(not on, f"{', '.join(on)} still on in CAL_FAIL")

    # enable cleared, then a bias that settles locks as usual
    await loop.write(CTRL, 22 << 8 | STOP)
    back = await loop.wait_for(lambda: loop.state() == RESET, 100)
    case.check(back is not None, f"enable cleared in CAL_FAIL, then state "
                                 f"{state_name(loop.state())}")
    elapsed = await lock_from_enable(loop, case, params, 22)
    case.check(elapsed is not None and elapsed <= LOCK_TIME_LIMIT,
               "no lock within 30 us of the next enable with a settling bias")
    case.figure = (f"CAL_FAIL {microseconds(waited)} after EN with no BIAS_OK; the next enable "
                   + (f"locked in {microseconds(elapsed)}" if elapsed is not None else
                      "did not lock"))
    case.values.update(cal_fail_us=waited * 1e6)


# model bench runs on one parameter file

async def case_cold_start(loop, case):
    params = Parameters.load(loop.settings["params"])
    n = int(loop.settings.get("n", 22))
    elapsed = await lock_from_enable(loop, case, params, n, params.temperature)
    if case.check(elapsed is not None, f"no lock within 60 us at N {n}"):
        case.values["cold_start_us"] = elapsed * 1e6
        case.figure = f"lock {microseconds(elapsed)} after enable at N {n}"
    else:
        case.figure = "no lock"


async def case_model_ref_stop(loop, case):
    params = Parameters.load(loop.settings["params"])
    n = int(loop.settings.get("n", 22))
    delays, drifts = [], []
    for level in (1, 0):
        delay, drift = await ref_stop(loop, case, params, n, level, params.temperature,
                                      MODEL_REF_STOP_AFTER)
        delays.append(delay)
        drifts.append(drift)
    if None not in delays:
        case.values["lol_detect_us"] = max(delays) * 1e6
    if None not in drifts:
        case.values["holdover_drift_pct"] = max(drifts)
    case.figure = ", ".join(f"{key} {value:.3f}" for key, value in case.values.items())


CASE_FUNCTIONS = {
    "reset_to_lock": case_reset_to_lock,
    "cal_fail": case_cal_fail,
    "gain_trim": case_gain_trim,
    "ref_stop": case_ref_stop,
    "soft_start": case_soft_start,
    "sync_pfd": case_sync_pfd,
    "code_hold": case_code_hold,
    "temperature_ramp": case_temperature_ramp,
    "temperature_ramp_fast": case_temperature_ramp,
    "disable_reset": case_disable_reset,
    "bias_slow": case_bias_slow,
    "bias_never": case_bias_never,
    "model_cold_start": case_cold_start,
    "model_ref_stop": case_model_ref_stop,
}


@cocotb.test()
async def logic_bench(dut):
    names = [name for name in os.environ["NAMSAN_LOGIC_CASES"].split(",") if name]
    loop = ClosedLoop(dut)
    loop.settings = json.loads(os.environ.get("NAMSAN_LOGIC_SETTINGS", "{}"))
    await loop.start()
    results = []
    for name in names:
        case = Case(name)
        try:
            await CASE_FUNCTIONS[name](loop, case)
            case.close()
        except Exception:
            case.error = traceback.format_exc()
            dut._log.error("%s did not run:\n%s", name, case.error)
        results.append(case.result())
        dut._log.info("%s: %d checks, %d failed, %s", name, case.checks, len(case.failed),
                      case.figure)
    with open(os.environ["NAMSAN_LOGIC_RESULTS"], "w") as handle:
        json.dump(dict(complete=True, cases=results), handle, indent=1)
