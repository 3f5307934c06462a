"""Sampled z-domain loop model and the continuous-time analog plant it is fitted from."""

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy import optimize, signal

F_REF = 50e6
CODES = 128
FINE_MID = 64
CODE_ZERO = 64
BANDS = 16
SS_FULL = 7

# The refdac's string current at each SS code, in its 21 source units: the ramp reaches the whole
# current at SS 6, and SS 7 only closes the DAC's gate filter.
SOFT_START_SHARES = tuple(units / 21 for units in (0, 3, 6, 9, 12, 15, 21, 21))
BOLTZMANN = 1.380649e-23

# gain trim as the logic does it
LOOP_GAIN = 0.08
STEPS_PER_REF = 1600
COUNT_CYCLES = 32
TRIM_CODES = (24, 104)
GAIN_BITS = 16
KI_SHIFT = 6
KP_SCALE = round(LOOP_GAIN * COUNT_CYCLES * (TRIM_CODES[1] - TRIM_CODES[0]) / STEPS_PER_REF
                 * 2 ** GAIN_BITS)
# one count is then over 12 % of the spread
MIN_SPREAD = 8

HALF_POWER_DB = 10 * math.log10(0.5)

# loop latency in reference cycles: CODE sampled at the next edge, FINE moved at the one after
LATENCY = 2

# The plant's closed form holds the DAC target constant within a segment, so while VREF is still
# settling after SS 7 it advances in pieces of at most this length.
SETTLING_PIECE = 20e-9

# bounds of a settling table's entries
SETTLING_SPAN = 1e-2
SHORTFALL_LIMIT = 0.5


class ModelError(ValueError):
    pass


class ParameterError(ModelError):
    pass


@dataclass
class Band:
    """Ring frequency of one band against the DAC voltage v and temperature.

    f = (frequency + gain (v - v_mid) + curvature (v - v_mid)^2) (1 + tc (T - T_fit)), with
    v_mid the DAC's voltage at FINE 64. `fitted` is false for a band that was measured at
    FINE 64 only and took its slope and temperature coefficient from a fitted neighbour.
    """
    frequency: float
    gain: float
    curvature: float = 0.0
    temperature_coefficient: float = 0.0
    fitted: bool = True


@dataclass
class Parameters:
    """Analog side of the loop at one corner, fitted or nominal."""
    corner: str
    temperature: float
    bands: list
    dac: list                    # VREF at SS 7 against FINE: c0 + c1 FINE + c2 FINE^2 (V)
    dac_pole: float              # Hz
    ldo_pole: float              # Hz
    t_res: float                 # mean detector step (s)
    span: float                  # linear detector range, both sides together (s)
    gain_mismatch: float         # positive-side gain over negative-side gain, minus one
    offset: float                # detector offset (LSB)
    ring_threshold: float        # v below which the ring stops (V)
    soft_start: list             # share of the DAC window for SS 0..7
    divider_delay: float         # last CKV rising edge to DIV rising edge (s)
    detector_noise: float = 0.0  # input-referred rms (s); zero for a noiseless plant
    f_ref: float = F_REF
    # [s after SS reaches 7, VREF's shortfall as a share of its settled value]; empty: settled
    vref_settling: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.bands = [band if isinstance(band, Band) else Band(**band) for band in self.bands]
        self.validate()

    # checks

    def validate(self):
        def number(name, value, low=-math.inf, high=math.inf):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{name} is not a number: {value!r}")
            if not (math.isfinite(value) and low <= value <= high):
                raise ParameterError(f"{name} = {value!r} is outside {low:g} to {high:g}")

        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        number("temperature", self.temperature, -60, 160)
        number("f_ref", self.f_ref, 1e6, 1e9)
        number("dac_pole", self.dac_pole, 1e5, 1e11)
        number("ldo_pole", self.ldo_pole, 1e5, 1e11)
        number("t_res", self.t_res, 1e-13, 1e-10)
        number("span", self.span, 1e-11, 1e-8)
        number("gain_mismatch", self.gain_mismatch, -0.5, 0.5)
        number("offset", self.offset, -32, 32)
        number("ring_threshold", self.ring_threshold, 0, 1.8)
        number("divider_delay", self.divider_delay, 0, 5e-9)
        number("detector_noise", self.detector_noise, 0, 1e-10)
        if not isinstance(self.dac, list) or len(self.dac) != 3:
            raise ParameterError("dac must hold three coefficients")
        for k, value in enumerate(self.dac):
            number(f"dac[{k}]", value)
        if not isinstance(self.soft_start, list) or len(self.soft_start) != SS_FULL + 1:
            raise ParameterError(f"soft_start must hold {SS_FULL + 1} shares")
        for k, value in enumerate(self.soft_start):
            number(f"soft_start[{k}]", value, 0, 1.5)
        # SS 7 only closes the DAC's gate filter, so its share may equal SS 6's
        steps = np.diff(self.soft_start)
        if np.any(steps[:-1] <= 0) or steps[-1] < 0:
            raise ParameterError("soft_start shares must rise with SS up to 6, and SS 7 not fall")
        if not isinstance(self.vref_settling, list):
            raise ParameterError("vref_settling must be a list of [time, shortfall] pairs")
        for k, pair in enumerate(self.vref_settling):
            if not isinstance(pair, (list, tuple)) or len(pair) != 2:
                raise ParameterError(f"vref_settling[{k}] is not a [time, shortfall] pair")
            number(f"vref_settling[{k}] time", pair[0], 0, SETTLING_SPAN)
            number(f"vref_settling[{k}] shortfall", pair[1], -SHORTFALL_LIMIT, SHORTFALL_LIMIT)
        times = [pair[0] for pair in self.vref_settling]
        if times and (times[0] != 0 or np.any(np.diff(times) <= 0)):
            raise ParameterError("vref_settling times must start at 0 and rise")
        if not isinstance(self.notes, dict):
            raise ParameterError("notes must be a table")
        if len(self.bands) != BANDS:
            raise ParameterError(f"{len(self.bands)} bands, {BANDS} expected")
        codes = np.arange(CODES)
        vref = self.vref(codes)
        if np.any(np.diff(vref) <= 0):
            raise ParameterError("VREF does not rise with FINE over the whole range")
        for index, band in enumerate(self.bands):
            if not isinstance(band.fitted, bool):
                raise ParameterError(f"band {index}: fitted must be true or false")
            number(f"band {index} frequency", band.frequency, 1e7, 1e10)
            number(f"band {index} gain", band.gain, 0, 1e11)
            number(f"band {index} curvature", band.curvature)
            number(f"band {index} temperature_coefficient", band.temperature_coefficient,
                   -0.02, 0.02)
            slope = band.gain + 2 * band.curvature * (vref - self.v_mid)
            if np.any(slope <= 0):
                raise ParameterError(f"band {index}: frequency does not rise with FINE")
            if self.band_frequency(index, self.ring_threshold) <= 0:
                raise ParameterError(f"band {index}: no frequency at the ring threshold")

    # analog transfer

    @property
    def v_mid(self):
        return float(np.polyval(self.dac[::-1], FINE_MID))

    def vref(self, fine, ss=SS_FULL):
        """Settled DAC voltage for a FINE code (array or scalar) and an SS code."""
        return np.polyval(self.dac[::-1], fine) * self.soft_start[ss]

    def vref_shortfall(self, elapsed):
        """VREF's shortfall, as a share of its settled value, elapsed seconds after SS 7.

        Linear between the table's points and held at its last value after them; zero without
        a table.
        """
        if not self.vref_settling:
            return 0.0
        times, shortfalls = zip(*self.vref_settling)
        return float(np.interp(elapsed, times, shortfalls))

    @property
    def settling_end(self):
        """Time after SS 7 from which the shortfall no longer changes (s)."""
        return self.vref_settling[-1][0] if self.vref_settling else 0.0

    def band_frequency(self, band, v, temperature=None):
        """Ring frequency of a band at DAC voltage v; zero where the ring does not run."""
        entry = self.bands[band]
        dv = np.asarray(v, float) - self.v_mid
        f = entry.frequency + entry.gain * dv + entry.curvature * dv * dv
        f = f * self.temperature_scale(band, temperature)
        return np.where(np.asarray(v) >= self.ring_threshold, f, 0.0)

    def temperature_scale(self, band, temperature=None):
        if temperature is None:
            return 1.0
        return 1 + self.bands[band].temperature_coefficient * (temperature - self.temperature)

    def frequency(self, band, fine, temperature=None):
        """Settled ring frequency at a FINE code (SS 7)."""
        return self.band_frequency(band, self.vref(fine), temperature)

    def k_dco(self, band, fine, temperature=None):
        """df / dFINE in Hz a code at a (possibly fractional) FINE."""
        entry = self.bands[band]
        dv = self.vref(fine) - self.v_mid
        slope_v = entry.gain + 2 * entry.curvature * dv
        slope_code = self.dac[1] + 2 * self.dac[2] * np.asarray(fine, float)
        return slope_v * slope_code * self.temperature_scale(band, temperature)

    def count(self, band, fine, temperature=None):
        """Frequency counter reading over COUNT_CYCLES reference cycles (whole DCO cycles)."""
        f = float(self.frequency(band, fine, temperature))
        return int(math.floor(f * COUNT_CYCLES / self.f_ref))

    def fine_for(self, band, f_target, temperature=None):
        """Fractional FINE at which a band reaches f_target, or None outside 0..127."""
        def miss(fine):
            return float(self.frequency(band, fine, temperature)) - f_target
        if miss(0) > 0 or miss(CODES - 1) < 0:
            return None
        return optimize.brentq(miss, 0, CODES - 1, xtol=1e-9)

    # storage

    def to_dict(self):
        data = asdict(self)
        data["bands"] = [asdict(band) for band in self.bands]
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a JSON object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls)
                    if item.default is MISSING and item.default_factory is MISSING}
        unknown = set(data) - names
        missing = required - set(data)
        if unknown or missing:
            raise ParameterError(f"unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        bands = data["bands"]
        if not isinstance(bands, list) or not all(isinstance(band, dict) for band in bands):
            raise ParameterError("bands must be a list of objects")
        band_names = {item.name for item in fields(Band)}
        for band in bands:
            if set(band) - band_names or {"frequency", "gain"} - set(band):
                raise ParameterError(f"band entry with keys {sorted(band)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(str(error)) from error

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ParameterError(f"cannot read {path}: {error}") from error
        return cls.from_dict(data)

    # design values

    @classmethod
    def nominal(cls, corner="tt"):
        """Design values of the plan, before any fit.

        The band centres are geometric over the measured tuning range of the corner, each band
        tunes 9.8 % of its frequency over the 80 mV DAC window, and the ring slows by
        0.16 % a kelvin at a fixed VREG (27 % from -40 to 125 C).
        """
        corners = {"tt": (27.0, 0.646e9, 1.478e9),
                   "ss": (125.0, 0.449e9, 1.062e9),
                   "ff": (-40.0, 0.911e9, 2.000e9)}
        if corner not in corners:
            raise ParameterError(f"no nominal values for corner {corner!r}")
        temperature, low, high = corners[corner]
        window = 0.080
        fine_range = 0.098
        dac = [1.280, window / (CODES - 1), 0.0]
        bands = [Band(frequency=low * (high / low) ** (k / (BANDS - 1)),
                      gain=low * (high / low) ** (k / (BANDS - 1)) * fine_range / window,
                      temperature_coefficient=-1.6e-3)
                 for k in range(BANDS)]
        return cls(corner=corner, temperature=temperature, bands=bands, dac=dac,
                   dac_pole=20e6, ldo_pole=10e6, t_res=1 / F_REF / STEPS_PER_REF, span=1.6e-9,
                   gain_mismatch=0.0, offset=0.0, ring_threshold=0.6,
                   soft_start=list(SOFT_START_SHARES), divider_delay=0.4e-9)


# gain trim and band choice, as the logic does them

def gain_trim(count_low, count_high, n):
    """kp and ki as the logic holds them (integers with GAIN_BITS fractional bits).

    kp = G N f_ref / (1600 K_dco), and with K_dco = (count_high - count_low) f_ref /
    (COUNT_CYCLES (104 - 24)) the reference frequency drops out: kp = 0.128 N / spread for
    G = 0.08. The logic holds 0.128 x 2^16 as the integer 8389 and rounds both divisions.
    """
    if not all(isinstance(value, (int, np.integer)) for value in (count_low, count_high, n)):
        raise ModelError("counts and N must be integers")
    spread = int(count_high) - int(count_low)
    if spread < MIN_SPREAD:
        raise ModelError(f"count spread {spread} from FINE 24 to 104 is implausible "
                         f"({count_low}, {count_high})")
    kp_code = min((KP_SCALE * int(n) + spread // 2) // spread, 2 ** GAIN_BITS - 1)
    return kp_code, (kp_code + 2 ** (KI_SHIFT - 1)) >> KI_SHIFT


def band_search(params, n, temperature=None):
    """Band whose count at FINE 64 is nearest N COUNT_CYCLES (the lower band on a tie)."""
    target = n * COUNT_CYCLES
    counts = [params.count(band, FINE_MID, temperature) for band in range(BANDS)]
    return int(np.argmin([abs(count - target) for count in counts]))


# loop

class Loop:
    """Sampled loop, one sample a reference cycle, from the detector code to the time error.

    The open loop is G (1 + (ki/kp)/(1 - z^-1)) z^-2 D(z), where D(z) is the DCO's phase
    integrator z^-1/(1 - z^-1) with the DAC and LDO poles in front of it, sampled exactly for a
    FINE code held over each reference cycle. G = kp (K_dco / f_ref)(T_dco / t_res).
    """

    def __init__(self, params, kp, ki, n, band=None, fine=None, temperature=None,
                 latency=LATENCY):
        if kp <= 0 or ki < 0:
            raise ModelError(f"kp {kp} and ki {ki} must be positive")
        self.params, self.kp, self.ki, self.n = params, float(kp), float(ki), int(n)
        self.latency = int(latency)
        self.band = band_search(params, n, temperature) if band is None else band
        if fine is None:
            fine = params.fine_for(self.band, n * params.f_ref, temperature)
            if fine is None:
                raise ModelError(f"band {self.band} does not reach {n * params.f_ref / 1e9:g} GHz")
        self.fine = fine
        self.k_dco = float(params.k_dco(self.band, fine, temperature))
        t_dco = 1 / (n * params.f_ref)
        self.gain = self.kp * self.k_dco / params.f_ref * t_dco / params.t_res

        # DCO path: FINE held over a cycle, through the poles, integrated to phase
        t_ref = 1 / params.f_ref
        den = [1.0, 0.0]
        for pole in (params.dac_pole, params.ldo_pole):
            den = np.polymul(den, [1 / (2 * math.pi * pole), 1.0])
        num_d, den_d, _ = signal.cont2discrete(([1.0], den), t_ref, method="zoh")
        num_d = np.squeeze(num_d) / t_ref
        den_d = np.squeeze(den_d)

        # polynomials in z^-1. With ki = 0 the filter is kp alone: writing it as
        # (1 - z^-1)/(1 - z^-1) would leave a cancelled pole at z = 1, and np.roots puts that
        # root on either side of the unit circle by rounding.
        if self.ki > 0:
            filter_num = np.array([1 + self.ki / self.kp, -1.0])
            filter_den = np.array([1.0, -1.0])
        else:
            filter_num = filter_den = np.array([1.0])
        delay = np.zeros(self.latency + 1)
        delay[-1] = 1.0
        self.num = self.gain * np.convolve(np.convolve(filter_num, delay), num_d)
        self.den = np.convolve(filter_den, den_d)
        size = max(self.num.size, self.den.size)
        self.num = np.pad(self.num, (0, size - self.num.size))
        self.den = np.pad(self.den, (0, size - self.den.size))
        roots = np.roots(np.trim_zeros(self.den + self.num, "b"))
        self.stable = bool(np.all(np.abs(roots) < 1))

    @classmethod
    def trimmed(cls, params, n, temperature=None):
        """The loop after band search and gain trim at N, as the logic sets it up."""
        band = band_search(params, n, temperature)
        counts = [params.count(band, code, temperature) for code in TRIM_CODES]
        kp_code, ki_code = gain_trim(counts[0], counts[1], n)
        loop = cls(params, kp_code / 2 ** GAIN_BITS, ki_code / 2 ** GAIN_BITS, n, band=band,
                   temperature=temperature)
        loop.counts, loop.kp_code, loop.ki_code = counts, kp_code, ki_code
        return loop

    def _evaluate(self, poly, f):
        inverse = np.exp(-2j * math.pi * np.asarray(f, float) / self.params.f_ref)
        return np.polyval(poly[::-1], inverse)

    def open_loop(self, f):
        return self._evaluate(self.num, f) / self._evaluate(self.den, f)

    def closed_loop(self, f):
        """Output phase over reference phase."""
        loop = self.open_loop(f)
        return loop / (1 + loop)

    def _grid(self):
        return np.geomspace(1e3, 0.4999 * self.params.f_ref, 4000)

    def _require_stable(self):
        if not self.stable:
            raise ModelError(f"loop is unstable (G = {self.gain:.3f})")

    def crossover_hz(self):
        self._require_stable()
        grid = self._grid()
        magnitude = np.log(np.abs(self.open_loop(grid)))
        below = np.nonzero(magnitude < 0)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("open loop has no unity-gain crossing")
        k = below[0]
        return optimize.brentq(lambda f: np.log(abs(self.open_loop(f))), grid[k - 1], grid[k])

    def phase_margin_deg(self):
        f = self.crossover_hz()
        grid = np.append(self._grid()[self._grid() < f], f)
        phase = np.unwrap(np.angle(self.open_loop(grid)))
        return float(180 + math.degrees(phase[-1]))

    def equation9_phase_margin_deg(self, crossover=None):
        """Phase margin by equation (9) of A 3.6 GHz Low-Noise Fractional-N Digital PLL Using
        SAR-ADC-Based TDC (section IV-A), written with 2m + 1 delay terms.

        m is the latency (2 cycles in the logic) and the extra term is the DCO's own sample.
        f_BW is the sampled model's crossover unless given.
        """
        f = self.crossover_hz() if crossover is None else crossover
        ratio = self.kp / self.ki if self.ki > 0 else math.inf
        lead = math.atan(2 * math.pi * f / self.params.f_ref * ratio)
        lag = (2 * self.latency + 1) * math.atan(math.pi * f / self.params.f_ref)
        return math.degrees(lead - lag)

    def _closed_db(self, f):
        return 20 * np.log10(np.abs(self.closed_loop(f)))

    def peaking_db(self):
        self._require_stable()
        grid = self._grid()
        level = self._closed_db(grid)
        k = int(np.argmax(level))
        low, high = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
        best = optimize.minimize_scalar(lambda f: -self._closed_db(f), bounds=(low, high),
                                        method="bounded", options={"xatol": 1.0})
        return float(max(level[k], -best.fun, 0.0))

    def bandwidth_hz(self):
        """Closed-loop -3 dB frequency."""
        self._require_stable()
        grid = self._grid()
        level = self._closed_db(grid)
        peak = int(np.argmax(level))
        below = np.nonzero(level[peak:] < HALF_POWER_DB)[0]
        if below.size == 0:
            raise ModelError("closed loop stays above -3 dB up to half the reference rate")
        k = peak + below[0]
        return optimize.brentq(lambda f: self._closed_db(f) - HALF_POWER_DB, grid[k - 1], grid[k])

    def phase_trace(self, initial_error_s, cycles):
        """Time error at the detector (s), one value a reference cycle, after a phase step.

        The step is present from cycle 0 on, so the first 1 + latency values equal it.
        """
        self._require_stable()
        step = np.full(int(cycles), float(initial_error_s))
        return signal.lfilter(self.den, self.den + self.num, step)


def tdc_noise(t_range, bits, capacitance, gm_over_id, v_ref, t_d, temperature=300.0,
              gamma=2 / 3):
    """Effective TDC resolution (s rms) by equation (7) of A 3.6 GHz Low-Noise Fractional-N
    Digital PLL Using SAR-ADC-Based TDC (section II).

    The quantization term is t_res^2 / 12 with t_res = T_range / 2^n, as in equations (2)
    and (6). The first thermal term is the pump's current source, the second the kT/C of the
    sampling CDAC.
    """
    if min(t_range, capacitance, gm_over_id, v_ref, temperature) <= 0 or t_d < 0 or bits < 1:
        raise ModelError("tdc_noise takes positive ranges, capacitance, gm/ID and reference")
    kt = BOLTZMANN * temperature
    quantization = 1 / (12 * 4.0 ** bits)
    pump = 4 * kt * gamma / capacitance * gm_over_id / v_ref * (1 + 4 * t_d / t_range)
    sampling = 4 * kt / capacitance * 2 / v_ref ** 2
    return t_range * math.sqrt(quantization + pump + sampling)


# plant

class Plant:
    """The analog side in continuous time for an event-driven testbench.

    Between control changes the DAC and LDO are exact first-order responses, so VREG is a sum
    of two exponentials and the ring's phase has a closed form. The divider counts N rising
    CKV edges per DIV edge and the detector turns an edge pair into a code. A new plant is
    cold: ring disabled, SS 0 and VREG at 0 V.

    When SS rises to 7, the DAC's target falls short of the settled VREF by the parameters'
    vref_settling table from then on, until SS falls again or settle() is called. Within the
    table the plant advances in pieces of at most SETTLING_PIECE, each with the target of its
    middle.
    """

    def __init__(self, params, seed=1):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.time = 0.0
        self.phase = 0.0
        self.band, self.fine, self.n = 0, FINE_MID, 22
        self.dco_enable, self.soft_start = False, 0
        self.ss7_time = None
        self.shortfall = 0.0
        self.temperature = params.temperature
        self.dac_v = self.ldo_v = 0.0
        self.next_div = self.n
        self.pending_div = []
        self.pending_cycles = 0
        self.tau_dac = 1 / (2 * math.pi * params.dac_pole)
        self.tau_ldo = 1 / (2 * math.pi * params.ldo_pole)
        # the closed form divides by the difference of the time constants
        if abs(self.tau_dac - self.tau_ldo) < 1e-6 * self.tau_ldo:
            self.tau_dac *= 1 + 1e-5

    # controls

    def set_controls(self, t, band=None, fine=None, n=None, dco_enable=None, soft_start=None,
                     temperature=None):
        self._run_to(t)
        if band is not None:
            if not 0 <= band < BANDS:
                raise ModelError(f"band {band} out of range")
            self.band = int(band)
        if fine is not None:
            if not 0 <= fine < CODES:
                raise ModelError(f"FINE {fine} out of range")
            self.fine = int(fine)
        if n is not None:
            if n < 2:
                raise ModelError(f"N {n} out of range")
            self.n = int(n)
        if dco_enable is not None:
            self.dco_enable = bool(dco_enable)
        if soft_start is not None:
            if not 0 <= soft_start <= SS_FULL:
                raise ModelError(f"SS {soft_start} out of range")
            if soft_start == SS_FULL and self.soft_start < SS_FULL:
                self.ss7_time = t
            elif soft_start < SS_FULL:
                self.ss7_time = None
            self.soft_start = int(soft_start)
            self.shortfall = self._shortfall_at(t)
        if temperature is not None:
            self.temperature = float(temperature)

    def settle(self):
        """Put the DAC and LDO at their settled targets now, as a start from an operating point.

        Any VREF settling after an earlier rise to SS 7 ends here.
        """
        self.ss7_time = None
        self.shortfall = 0.0
        self.dac_v = self.ldo_v = self.goal

    def sync(self, t):
        """Restart the divider: the first DIV edge comes N rising CKV edges after t."""
        self._run_to(t)
        self.next_div = math.floor(self.phase) + self.n

    def advance(self, t_stop):
        """DIV rising edges and the count of CKV rising edges since the last call."""
        self._run_to(t_stop)
        edges = [edge for edge in self.pending_div if edge <= t_stop]
        self.pending_div = [edge for edge in self.pending_div if edge > t_stop]
        cycles, self.pending_cycles = self.pending_cycles, 0
        return edges, cycles

    def frequency(self, t=None):
        t = self.time if t is None else t
        if t < self.time:
            raise ModelError("frequency asked for a time already passed")
        v = self._ldo_at(t - self.time)
        if not self.dco_enable:
            return 0.0
        return float(self.params.band_frequency(self.band, v, self.temperature))

    def detector(self, t_ref, t_div):
        """Detector code for an edge pair: 64 + e, e = (t_div - t_ref) / t_res, DIV late > 0."""
        p = self.params
        error = (t_div - t_ref) / p.t_res
        if p.detector_noise > 0:
            error += self.rng.normal(0, p.detector_noise / p.t_res)
        # side gains 2 (1 + m) / (2 + m) and 2 / (2 + m): ratio 1 + m, mean 1
        if error > 0:
            error *= 2 * (1 + p.gain_mismatch) / (2 + p.gain_mismatch)
        else:
            error *= 2 / (2 + p.gain_mismatch)
        code = math.floor(error + p.offset + 0.5) + CODE_ZERO
        return int(min(max(code, 0), CODES - 1))

    # DAC and LDO voltages within one control segment

    @property
    def target(self):
        """Settled DAC voltage at the present FINE and SS."""
        return float(self.params.vref(self.fine, self.soft_start))

    @property
    def goal(self):
        """The voltage the DAC moves to in this segment: the target less VREF's shortfall."""
        return self.target * (1 - self.shortfall)

    def _shortfall_at(self, t):
        if self.ss7_time is None:
            return 0.0
        return self.params.vref_shortfall(t - self.ss7_time)

    def _coefficients(self):
        """VREG(t) = goal + c e^(-t/tau_dac) + d e^(-t/tau_ldo)."""
        goal = self.goal
        c = (self.dac_v - goal) * self.tau_dac / (self.tau_dac - self.tau_ldo)
        d = self.ldo_v - goal - c
        return goal, c, d

    def _ldo_at(self, dt):
        target, c, d = self._coefficients()
        return target + c * math.exp(-dt / self.tau_dac) + d * math.exp(-dt / self.tau_ldo)

    def _dac_at(self, dt):
        goal = self.goal
        return goal + (self.dac_v - goal) * math.exp(-dt / self.tau_dac)

    def _cycles(self, dt_a, dt_b):
        """Ring cycles from dt_a to dt_b after the segment start, the ring running throughout."""
        p, entry = self.params, self.params.bands[self.band]
        target, c, d = self._coefficients()
        a = target - p.v_mid
        tau_cross = 1 / (1 / self.tau_dac + 1 / self.tau_ldo)

        def integral(dt):
            e1 = self.tau_dac * -math.expm1(-dt / self.tau_dac)
            e2 = self.tau_ldo * -math.expm1(-dt / self.tau_ldo)
            e11 = self.tau_dac / 2 * -math.expm1(-2 * dt / self.tau_dac)
            e22 = self.tau_ldo / 2 * -math.expm1(-2 * dt / self.tau_ldo)
            e12 = tau_cross * -math.expm1(-dt / tau_cross)
            linear = a * dt + c * e1 + d * e2
            square = a * a * dt + 2 * a * (c * e1 + d * e2) + c * c * e11 + d * d * e22 \
                + 2 * c * d * e12
            return entry.frequency * dt + entry.gain * linear + entry.curvature * square

        return p.temperature_scale(self.band, self.temperature) * (integral(dt_b) - integral(dt_a))

    def _threshold_crossings(self, span):
        """Times within (0, span) where VREG crosses the ring threshold (at most two)."""
        target, c, d = self._coefficients()
        level = self.params.ring_threshold

        def offset(dt):
            return self._ldo_at(dt) - level

        marks = [0.0]
        if c != 0 and d != 0:
            ratio = -d * self.tau_dac / (c * self.tau_ldo)
            rate = 1 / self.tau_ldo - 1 / self.tau_dac
            if ratio > 0:
                extremum = math.log(ratio) / rate
                if 0 < extremum < span:
                    marks.append(extremum)
        marks.append(span)
        crossings = []
        for left, right in zip(marks[:-1], marks[1:]):
            if offset(left) * offset(right) < 0:
                crossings.append(optimize.brentq(offset, left, right, xtol=1e-15))
        return crossings

    def _run_to(self, t):
        if t < self.time:
            raise ModelError(f"time {t:.6e} s is before the plant's present {self.time:.6e} s")
        if t == self.time:
            return

        # pieces while VREF settles, each with the shortfall of its middle
        if self.ss7_time is not None and self.params.vref_settling:
            start = self.time
            end = min(t, self.ss7_time + self.params.settling_end)
            if end > start:
                pieces = max(1, math.ceil((end - start) / SETTLING_PIECE * (1 - 1e-9)))
                for k in range(1, pieces + 1):
                    stop = end if k == pieces else start + (end - start) * k / pieces
                    self.shortfall = self._shortfall_at((self.time + stop) / 2)
                    self._segment(stop)
            self.shortfall = self._shortfall_at(t)
        if t > self.time:
            self._segment(t)

    def _segment(self, t):
        """Advance to t with the present goal."""
        span = t - self.time
        if span <= 0:
            return
        if self.dco_enable:
            marks = [0.0] + self._threshold_crossings(span) + [span]
            for left, right in zip(marks[:-1], marks[1:]):
                if self._ldo_at((left + right) / 2) >= self.params.ring_threshold:
                    self._ring(left, right)
        self.ldo_v, self.dac_v = self._ldo_at(span), self._dac_at(span)
        self.time = t

    def _ring(self, left, right):
        """Advance the ring's phase over (left, right], counting edges and placing DIV edges."""
        start_phase = self.phase
        end_phase = start_phase + self._cycles(left, right)
        self.pending_cycles += math.floor(end_phase) - math.floor(start_phase)
        while self.next_div <= end_phase:
            if self.next_div > start_phase:
                goal = self.next_div - start_phase
                dt = optimize.brentq(lambda x: self._cycles(left, x) - goal, left, right,
                                     xtol=1e-16, rtol=1e-15)
                self.pending_div.append(self.time + dt + self.params.divider_delay)
            self.next_div += self.n
        self.phase = end_phase
