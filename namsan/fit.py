"""Block measurements on the corner's transistors and the model parameters fitted from them."""

import math
import re
import threading
from pathlib import Path

import numpy as np

from namsan import measure, reference
from namsan.harness import (DETECTOR_CHGTOL, DETECTOR_TMAX, DETECTOR_TRTOL, ROOT, BenchError,
                            Harness)
from namsan.measure import MeasureError
from namsan.model import (BANDS, CODES, FINE_MID, HALF_POWER_DB, SOFT_START_SHARES, TRIM_CODES,
                          Band, ParameterError, Parameters)
from namsan.tuning import PERIODS, SETTLE, point_figures, read_points

TEMPLATES = ROOT / "benches" / "model"
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]

F_REF = 50e6
T_REF = 1 / F_REF
TARGETS = (0.9e9, 1.1e9)
DAC_CODES = (0, 24, 64, 104, 127)
RING_CODES = TRIM_CODES

# second temperature for the ring's coefficient, kept inside -40 to 125 C
TEMPERATURE_STEP = 40.0
TEMPERATURE_RANGE = (-40.0, 125.0)

# The pass runs FINE 64 in every third band and the bands between follow from near-geometric
# steps. A band is then measured in full when its FINE 64 frequency lies within this share of
# a target, since the fine range from FINE 24 to 104 is about +-3 % of the band's frequency.
PASS_BANDS = (0, 3, 6, 9, 12, 15)
CANDIDATE_SHARE = 0.04

# chain runs: time step of 50 points a period at the guess raised by STEP_MARGIN, and a stop
# that leaves 21 rises after the settling time down to STOP_MARGIN of the guess. The band pass
# times its periods from 20 ns, while the LDO still recovers from the ring's start; that reads
# 0.1 % fast at tt, close enough to choose bands. The fitted points wait the full SETTLE.
PASS_SETTLE = 20e-9
STEPS_PER_PERIOD = 50
STEP_MARGIN = 1.25
STOP_MARGIN = 0.75

# VREF window and LSB that a working DAC can have
WINDOW_LIMITS = (0.05, 0.15)
DAC_NONLINEARITY = 0.05

# The ring stops in the model where every band's frequency model falls to this share of its
# centre frequency. The linear fit holds over the fine window only, so the threshold is a
# model choice that keeps soft start coarse but in the right order.
RING_FLOOR = 0.2

# AC sweep. The DAC's output impedance steps down near 0.5 MHz, where the 100 pF at the string
# top starts to shunt the current sources, and is flat from there to its pole; the pole is
# taken against the level at DAC_PLATEAU, and the level an octave above must agree within
# PLATEAU_FLAT.
AC_POINTS = "dec 50 10k 1g"
DAC_PLATEAU = 10e6
PLATEAU_FLAT = 0.05

# Detector: REF edges every 20 ns from 20 ns, one conversion an offset, started from the
# references' settled state with CLR held over the first 5 ns as in the detector bench. Signs
# alternate and sizes are mixed, so that a code that depends on the previous cycle shows as
# mismatch. With the settings below a conversion takes about 1700 time points, so the run is
# kept to four.
DETECTOR_LEAD = 0
DETECTOR_OFFSETS = (0.05e-9, -0.4e-9, 0.4e-9, -0.05e-9)
DETECTOR_FIRST_EDGE = 20e-9
DETECTOR_READ = 19.5e-9
DETECTOR_NODES = ["ref", "div", "eoc"] + [f"c{bit}" for bit in reversed(range(7))]
TDC_PORTS = "VDD VSS REF_IN DIV CLR IB_CP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC"


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# fits from measured figures

def dac_fit(codes, vref):
    """Quadratic VREF(FINE) through the measured codes, refused if the DAC is implausible."""
    codes = np.asarray(codes, float)
    vref = np.asarray(vref, float)
    if codes.size < 3 or codes.size != vref.size or not np.all(np.isfinite(vref)):
        raise MeasureError("DAC needs three or more finite points")
    order = np.argsort(codes)
    codes, vref = codes[order], vref[order]
    if np.any(np.diff(vref) <= 0):
        raise MeasureError(f"VREF does not rise with FINE: {np.round(vref, 5)}")
    window = (vref[-1] - vref[0]) / (codes[-1] - codes[0]) * (CODES - 1)
    if not WINDOW_LIMITS[0] <= window <= WINDOW_LIMITS[1]:
        raise MeasureError(f"DAC window {window * 1e3:.1f} mV is implausible")
    coefficients = np.polyfit(codes, vref, 2)[::-1]
    bow = abs(coefficients[2]) * (CODES - 1) ** 2 / 4
    if bow > DAC_NONLINEARITY * window:
        raise MeasureError(f"DAC bows by {bow * 1e3:.1f} mV over its window")
    return [float(value) for value in coefficients]


def band_candidates(centre_frequencies, targets=TARGETS, share=CANDIDATE_SHARE):
    """Bands whose FINE 64 frequency lies near a target, with the nearest band for each."""
    f = np.asarray(centre_frequencies, float)
    chosen = set()
    for target in targets:
        chosen.add(int(np.argmin(np.abs(f - target))))
        chosen.update(int(band) for band in np.nonzero(np.abs(f / target - 1) <= share)[0])
    return sorted(chosen)


def band_centres(measured):
    """FINE 64 frequency of every band, log-linear in the band between the measured ones."""
    bands = sorted(measured)
    if len(bands) < 2:
        raise MeasureError("two or more bands are needed to place the others")
    logs = np.log([measured[band] for band in bands])
    if np.any(np.diff(logs) <= 0):
        raise MeasureError("band frequencies do not rise with the band")
    return np.exp(np.interp(np.arange(BANDS), bands, logs))


def ring_fit(v_points, f_points, v_mid):
    """Frequency, gain and curvature of one band about v_mid, exact through the points."""
    v = np.asarray(v_points, float) - v_mid
    f = np.asarray(f_points, float)
    if v.size < 2 or v.size != f.size or not np.all(np.isfinite(f)):
        raise MeasureError("a band needs two or more finite points")
    if np.any(np.diff(f[np.argsort(v)]) <= 0):
        raise MeasureError(f"frequency does not rise with FINE: {np.round(f / 1e6, 2)} MHz")
    degree = min(v.size - 1, 2)
    coefficients = np.polyfit(v, f, degree)[::-1]
    curvature = float(coefficients[2]) if degree == 2 else 0.0
    return float(coefficients[0]), float(coefficients[1]), curvature


def temperature_coefficient(f_fit, f_other, t_fit, t_other):
    if t_other == t_fit or f_fit <= 0:
        raise MeasureError("temperature coefficient needs two temperatures and a frequency")
    return (f_other / f_fit - 1) / (t_other - t_fit)


def ring_threshold(params_bands, v_mid, floor=RING_FLOOR):
    """Lowest VREG at which every band's frequency model is still floor of its centre."""
    worst = 0.0
    for band in params_bands:
        # solve frequency + gain dv + curvature dv^2 = floor frequency for the root below v_mid
        a, b, c = band.curvature, band.gain, band.frequency * (1 - floor)
        if abs(a) < 1e-30:
            dv = -c / b
        else:
            disc = b * b - 4 * a * c
            if disc < 0:
                raise MeasureError("a band's frequency model never falls to the ring floor")
            roots = [(-b + sign * math.sqrt(disc)) / (2 * a) for sign in (1, -1)]
            below = [root for root in roots if root < 0]
            if not below:
                raise MeasureError("a band's frequency model has no floor below the window")
            dv = max(below)
        worst = max(worst, v_mid + dv)
    return worst


def detector_fit(offsets, codes):
    """Mean step, gain mismatch and offset (LSB) from codes at known DIV - REF offsets.

    Each side gets its own gain through a shared offset: e = offset + g_pos dt (dt > 0) or
    offset + g_neg dt (dt < 0), least squares over every unclipped point.
    """
    dt = np.asarray(offsets, float)
    codes = np.asarray(codes, float)
    if dt.size != codes.size or dt.size == 0:
        raise MeasureError("detector offsets and codes differ in number")
    keep = (codes > 0) & (codes < CODES - 1)
    dt, error = dt[keep], codes[keep] - 64
    positive, negative = dt > 0, dt < 0
    if np.count_nonzero(positive) < 2 or np.count_nonzero(negative) < 2:
        raise MeasureError("detector fit needs two unclipped codes on each side")
    matrix = np.column_stack([np.ones_like(dt), dt * positive, dt * negative])
    (offset, g_pos, g_neg), *_ = np.linalg.lstsq(matrix, error, rcond=None)
    if g_pos <= 0 or g_neg <= 0:
        raise MeasureError(f"detector code does not rise with DIV's lag: {codes}")
    return 2 / (g_pos + g_neg), float(g_pos / g_neg - 1), float(offset)


def response_pole(frequency, response, reference=None):
    """-3 dB frequency of a low-pass response, against its level at the reference frequency.

    The reference is the lowest frequency unless given, for a response with a step below its
    pole such as the DAC's output impedance.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or magnitude.size != frequency.size or not np.all(np.isfinite(magnitude)):
        raise MeasureError("AC response is empty or garbled")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("AC frequencies are not rising")
    start = 0 if reference is None else int(np.searchsorted(frequency, reference))
    if start >= frequency.size - 2:
        raise MeasureError("reference frequency lies beyond the sweep")
    level = 20 * np.log10(magnitude[start:] / magnitude[start])
    frequency = frequency[start:]
    peak = int(np.argmax(level))
    below = np.nonzero(level[peak:] < HALF_POWER_DB)[0]
    if below.size == 0:
        raise MeasureError("response does not fall 3 dB within the sweep")
    k = peak + below[0]
    return float(np.exp(np.interp(HALF_POWER_DB, [level[k], level[k - 1]],
                                  [np.log(frequency[k]), np.log(frequency[k - 1])])))


def read_table(path, columns):
    """Rows of a text file written by the decks' echo lines, every value a number."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}: garbled line '{line}'") from error
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: garbled line '{line}'")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return np.array(rows)


def read_ac(path):
    """Frequency and complex response from wrdata of a real and an imaginary vector."""
    data = read_table(path, 4)
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


# runs

class BlockFit(Harness):
    """Short runs of the real blocks at this corner, and the model parameters they give."""

    def __init__(self, parallel=2, tdc=ROOT / "blocks" / "tdc.spice"):
        super().__init__(TEMPLATES, KIT_CELLS, "model_cells.spice")
        self.tdc = Path(tdc).resolve()
        if parallel < 1:
            raise BenchError("the block fit needs a simulation slot")
        self.parallel = parallel
        self.slots = threading.BoundedSemaphore(parallel)
        self.nominal = Parameters.nominal(self.corner if self.corner in ("tt", "ss", "ff")
                                          else "tt")
        low, high = TEMPERATURE_RANGE
        up = self.temperature + TEMPERATURE_STEP
        self.other_temperature = up if up <= high else self.temperature - TEMPERATURE_STEP
        if self.other_temperature < low:
            raise BenchError(f"no second temperature within range for {self.temperature} C")
        self.points = {}

    def simulate(self, jobs):
        """Run decks, each in a slot of the pool shared by every thread of this fit."""
        failures = {}

        def one(job):
            with self.slots:
                failures.update(self.run([job], parallel=1, allowed=": measure"))

        threads = [threading.Thread(target=one, args=(job,)) for job in jobs]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            raise BenchError("; ".join(failures.values()))

    # DAC transfer

    def dac_deck(self):
        lines = []
        for temperature in (self.temperature, self.other_temperature):
            lines.append(f"option temp={temperature:g}")
            for code in DAC_CODES:
                lines += [f"alter vfine{6 - k} dc={level * self.vdd:g}"
                          for k, level in enumerate(bits(code, 7))]
                lines += ["op", "let vout = v(vref)",
                          f"echo \"{code} {temperature:g} $&vout\" >> dac_points.txt"]
        self.clear("dac_points.txt")
        return self.deck("dac", "dac.sp", points="\n".join(lines))

    def dac_result(self):
        table = read_table(self.folder / "dac_points.txt", 3)
        self.dac_points = {}
        for temperature in (self.temperature, self.other_temperature):
            rows = table[np.isclose(table[:, 1], temperature)]
            if sorted(rows[:, 0]) != sorted(DAC_CODES):
                raise MeasureError(f"DAC points at {temperature:g} C are incomplete")
            self.dac_points[temperature] = rows[np.argsort(rows[:, 0])][:, 2]
        self.dac = dac_fit(DAC_CODES, self.dac_points[self.temperature])

    def dac_voltage(self, code, temperature):
        return float(self.dac_points[temperature][DAC_CODES.index(code)])

    # ring points

    def guess(self, band, code=FINE_MID, temperature=None):
        """Expected frequency of a point: from the pass where it has run, or nominal."""
        nominal = self.nominal
        temperature = self.temperature if temperature is None else temperature
        ratio = float(nominal.frequency(band, code) / nominal.frequency(band, FINE_MID))
        ratio *= nominal.temperature_scale(band, nominal.temperature + temperature -
                                           self.temperature)
        if hasattr(self, "passed"):
            return float(band_centres(self.passed)[band]) * ratio
        return float(nominal.frequency(band, FINE_MID)) * ratio

    def chain_deck(self, name, points, guesses, settle):
        """One deck for a list of (band, code, temperature) points."""
        half = self.vdd / 2
        lines = []
        for index, ((band, code, temperature), guess) in enumerate(zip(points, guesses)):
            step = 1 / (STEPS_PER_PERIOD * STEP_MARGIN * guess)
            stop = settle + (PERIODS + 1.5) / (STOP_MARGIN * guess)
            lines += [f"* band {band}, FINE {code}, {temperature:g} C",
                      f"option temp={temperature:g}"]
            lines.append(f"alter vref dc={self.dac_voltage(code, temperature):.6f}")
            lines += [f"alter vband{3 - k} dc={level * self.vdd:g}"
                      for k, level in enumerate(bits(band, 4))]
            lines += [
                f"tran 10p {stop:.4e} 0 {step:.4e}",
                "let rise1 = -1", "let rise11 = -1", "let rise21 = -1", "let fall1 = -1",
                "let iring = -1", "let vregavg = -1",
                f"meas tran rise1 when v(ckv)={half:g} rise=1 td={settle:g}",
                f"meas tran rise11 when v(ckv)={half:g} rise=11 td={settle:g}",
                f"meas tran rise21 when v(ckv)={half:g} rise=21 td={settle:g}",
                f"meas tran fall1 when v(ckv)={half:g} fall=1 td=$&rise1",
                "meas tran iring avg i(vring) from=$&rise1 to=$&rise21",
                "meas tran vregavg avg v(vreg) from=$&rise1 to=$&rise21",
                f"echo \"{index} $&rise1 $&rise11 $&rise21 $&fall1 $&iring $&vregavg\" "
                f">> {name}.txt",
                "destroy all",
            ]
        self.clear(f"{name}.txt")
        vreg = float(np.polyval(self.dac[::-1], FINE_MID))
        return self.deck(name, "chain.sp", points="\n".join(lines), vreg=f"{vreg:.4f}",
                         switch=f"{vreg / 2:.4f}", kick=f"{vreg / 2 + 0.2:.4f}")

    def measure_points(self, points, name, settle=SETTLE):
        """Run points over all slots but the detector's, and again where a guess missed.

        A point missed when its ring ran faster than its time step allows, or gave fewer than
        21 rises before the stop.
        """
        guesses = {point: self.guess(*point) for point in points}
        slots = max(self.parallel - 1, 1)
        for attempt in range(2):
            groups = [points[k::slots] for k in range(slots) if points[k::slots]]
            jobs = [self.chain_deck(f"{name}{attempt}_{k}", group,
                                    [guesses[point] for point in group], settle)
                    for k, group in enumerate(groups)]
            self.simulate(jobs)
            again = []
            for (job_name, _), group in zip(jobs, groups):
                rows = read_points(self.folder / f"{job_name}.txt", len(group))
                for point, row in zip(group, rows):
                    figures = point_figures(row, settle)
                    if figures and figures["f"] <= STEP_MARGIN * guesses[point]:
                        self.points[point] = figures
                    else:
                        again.append(point)
                        guesses[point] = figures["f"] if figures else guesses[point] / 2
            if not again:
                return
            points = again
        raise BenchError(f"no clean ring point for {points}")

    # LDO and DAC poles

    def ldo_deck(self, load_current, band):
        if not 0.1e-3 < load_current < 20e-3:
            raise BenchError(f"ring current {load_current * 1e3:.3f} mA is implausible")
        self.clear("ldo_ac.dat")
        self.clear("dac_ac.dat")
        levels = {f"band{3 - k}": f"{level * self.vdd:g}" for k, level in enumerate(bits(band, 4))}
        return self.deck("ldo_ac", "ldo_ac.sp", load=f"{load_current:.5e}", sweep=AC_POINTS,
                         **levels)

    def ldo_result(self):
        f, h = read_ac(self.folder / "ldo_ac.dat")
        self.ldo_pole = response_pole(f, h)
        f, z = read_ac(self.folder / "dac_ac.dat")
        plateau = np.abs(np.interp([DAC_PLATEAU, 2 * DAC_PLATEAU], f, np.abs(z)))
        if abs(plateau[1] / plateau[0] - 1) > PLATEAU_FLAT:
            raise MeasureError(f"DAC output impedance is not flat from {DAC_PLATEAU / 1e6:g} MHz: "
                               f"{plateau[0]:.0f} and {plateau[1]:.0f} Ohm")
        self.dac_pole = response_pole(f, z, DAC_PLATEAU)
        found = re.search(r"^load_ma = (\S+)", self.logs.get("ldo_ac", ""), re.M)
        if not found:
            raise MeasureError("the LDO run printed no load current")
        self.ldo_load = float(found.group(1)) * 1e-3

    # detector

    def tdc_include(self):
        try:
            text = self.tdc.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the detector netlist: {error}") from error
        header = re.search(r"^\.subckt\s+tdc\s+(.*)$", text, re.M | re.I)
        if not header or header.group(1).split() != TDC_PORTS.split():
            raise BenchError(f"{self.tdc} has no tdc subcircuit with ports {TDC_PORTS}")
        return self.tdc

    def detector_deck(self, name, offsets):
        offsets = [0.0] * DETECTOR_LEAD + list(offsets)
        # DIV through an inverter like REF: the source falls at each edge, as REF's does
        points = [f"0 {self.vdd:g}"]
        for k, offset in enumerate(offsets):
            edge = DETECTOR_FIRST_EDGE + k * T_REF + offset
            points += [f"{edge:.5e} {self.vdd:g}", f"{edge + 0.1e-9:.5e} 0",
                       f"{edge + 10e-9:.5e} 0", f"{edge + 10.1e-9:.5e} {self.vdd:g}"]
        stop = DETECTOR_FIRST_EDGE + len(offsets) * T_REF + 1e-9
        self.clear(f"{name}.dat")
        return self.deck(name, "detector.sp", tdc=str(self.tdc_include()), run=name,
                         ic=self.reference.ic(output=None),
                         div=" ".join(points), stop=f"{stop:.5e}", step=f"{DETECTOR_TMAX:.3e}",
                         trtol=f"{DETECTOR_TRTOL:g}", chgtol=f"{DETECTOR_CHGTOL:g}",
                         nodes=" ".join(DETECTOR_NODES))

    def read_conversions(self, name, count):
        """Time errors and codes of the conversions of one run, past any warm-up cycles."""
        t, w = measure.read_wrdata(self.folder / f"{name}.dat", DETECTOR_NODES)
        half = self.vdd / 2
        ref = measure.rising_edges(t, w["ref"], half)
        div = measure.rising_edges(t, w["div"], half)
        cycles = DETECTOR_LEAD + count
        ref = ref[ref > DETECTOR_FIRST_EDGE - 2e-9]
        if ref.size < cycles:
            raise MeasureError(f"{name}: {ref.size} REF edges, {cycles} expected")
        ref = ref[:cycles]
        errors = measure.time_errors(ref, div, T_REF)
        codes = measure.bus_value([measure.sample_at(t, w[f"c{bit}"], ref + DETECTOR_READ)
                                   for bit in reversed(range(7))], self.vdd)
        return errors[DETECTOR_LEAD:], np.asarray(codes)[DETECTOR_LEAD:]

    # whole fit

    def measured_notes(self):
        """What has been measured so far, as note lines, for a fit that stopped on the way."""
        lines = []
        if hasattr(self, "dac_points"):
            lines += [f"# DAC at {temperature:g} C, FINE {' '.join(map(str, DAC_CODES))}: " +
                      " ".join(f"{value:.4f}" for value in values) + " V"
                      for temperature, values in self.dac_points.items()]
        if hasattr(self, "passed"):
            lines.append("# pass at FINE 64: " + ", ".join(
                f"band {band} {f / 1e9:.4f} GHz" for band, f in self.passed.items()))
        for (band, code, temperature), figures in sorted(self.points.items()):
            lines.append(f"# band {band}, FINE {code}, {temperature:g} C: "
                         f"{figures['f'] / 1e9:.4f} GHz, {figures['current'] * 1e3:.3f} mA")
        if hasattr(self, "ldo_pole"):
            lines.append(f"# LDO pole {self.ldo_pole / 1e6:.2f} MHz")
        if hasattr(self, "dac_pole"):
            lines.append(f"# DAC pole {self.dac_pole / 1e6:.1f} MHz")
        if hasattr(self, "detector_codes"):
            lines.append("# detector codes: " + ", ".join(
                f"{code} at {error * 1e9:+.3f} ns"
                for error, code in zip(self.detector_errors, self.detector_codes)))
        return lines

    def clear(self, name):
        path = self.folder / name
        if path.exists():
            path.unlink()

    def tuning_chain(self):
        self.simulate([self.dac_deck()])
        self.dac_result()

        # pass at FINE 64, then two codes and a second temperature in the bands near targets
        self.measure_points([(band, FINE_MID, self.temperature) for band in PASS_BANDS],
                            "pass", PASS_SETTLE)
        self.passed = {band: self.points.pop((band, FINE_MID, self.temperature))["f"]
                       for band in PASS_BANDS}
        self.fitted_bands = band_candidates(band_centres(self.passed))
        full = [(band, code, self.temperature) for band in self.fitted_bands
                for code in RING_CODES]
        full += [(band, RING_CODES[-1], self.other_temperature) for band in self.fitted_bands]
        self.measure_points(full, "bands")

        # LDO at the ring current of the band nearest 1.1 GHz, interpolated to the target
        self.load_band = band_candidates(band_centres(self.passed), targets=TARGETS[1:],
                                         share=0)[0]
        currents = [self.points[(self.load_band, code, self.temperature)]["current"]
                    for code in RING_CODES]
        frequencies = [self.points[(self.load_band, code, self.temperature)]["f"]
                       for code in RING_CODES]
        load = float(np.interp(TARGETS[1], frequencies, currents))
        self.simulate([self.ldo_deck(load, self.load_band)])
        self.ldo_result()

    def detector_work(self):
        self.reference = reference.settle(self, checked=reference.CURRENT_PATH,
                                          run=self.simulate)
        self.simulate([self.detector_deck("detector", DETECTOR_OFFSETS)])
        self.detector_errors, self.detector_codes = self.read_conversions(
            "detector", len(DETECTOR_OFFSETS))
        self.t_res, self.gain_mismatch, self.offset = detector_fit(self.detector_errors,
                                                                   self.detector_codes)

    def measure_all(self):
        """Detector in one thread, DAC, ring points and LDO in another, sharing the slots."""
        errors = []

        def guarded(work):
            try:
                work()
            except (BenchError, MeasureError, OSError, ValueError) as error:
                errors.append(error)

        detector = threading.Thread(target=guarded, args=(self.detector_work,))
        detector.start()
        guarded(self.tuning_chain)
        detector.join()
        if errors:
            raise BenchError("; ".join(str(error) for error in errors))

    def parameters(self):
        v_mid = float(np.polyval(self.dac[::-1], FINE_MID))

        def v(code):
            return float(np.polyval(self.dac[::-1], code))

        bands = [None] * BANDS
        high = RING_CODES[-1]
        for band in self.fitted_bands:
            f_points = [self.points[(band, code, self.temperature)]["f"] for code in RING_CODES]
            frequency, gain, curvature = ring_fit([v(code) for code in RING_CODES], f_points,
                                                  v_mid)
            coefficient = temperature_coefficient(
                f_points[1], self.points[(band, high, self.other_temperature)]["f"],
                self.temperature, self.other_temperature)
            bands[band] = Band(frequency, gain, curvature, coefficient, True)
        # the pass reads a little fast, by the share the fitted bands show
        estimate = band_centres(self.passed)
        pass_error = float(np.mean([bands[band].frequency / estimate[band]
                                    for band in self.fitted_bands]))
        measured = {band: f * pass_error for band, f in self.passed.items()}
        measured.update({band: bands[band].frequency for band in self.fitted_bands})
        centres = band_centres(measured)
        # Bands between two fitted ones take a blend of their relative gain, curvature and
        # temperature coefficient; copying the nearest one put the whole difference of two
        # fitted bands on a single band step.
        for band in range(BANDS):
            if bands[band] is None:
                below = [fitted for fitted in self.fitted_bands if fitted < band]
                above = [fitted for fitted in self.fitted_bands if fitted > band]
                if below and above:
                    lower, upper = bands[max(below)], bands[min(above)]
                    share = (band - max(below)) / (min(above) - max(below))
                else:
                    lower = upper = bands[max(below) if below else min(above)]
                    share = 0.0

                def blend(low_value, high_value):
                    return (1 - share) * low_value + share * high_value

                bands[band] = Band(
                    centres[band],
                    centres[band] * blend(lower.gain / lower.frequency,
                                          upper.gain / upper.frequency),
                    centres[band] * blend(lower.curvature / lower.frequency,
                                          upper.curvature / upper.frequency),
                    blend(lower.temperature_coefficient, upper.temperature_coefficient), False)
        notes = {
            "band_pass_hz": {str(band): round(f, 1) for band, f in self.passed.items()},
            "band_pass_error": float(pass_error),
            "dac_points_v": {f"{temperature:g}": [round(float(value), 6) for value in values]
                             for temperature, values in self.dac_points.items()},
            "ring_points": [[band, code, temperature, round(figures["f"], 1),
                             round(figures["current"], 8), round(figures["vreg"], 5)]
                            for (band, code, temperature), figures in sorted(self.points.items())],
            "detector": [[float(error), int(code)] for error, code in
                         zip(self.detector_errors, self.detector_codes)],
            "reference_v": {node: round(value, 5)
                            for node, value in self.reference.state.items()},
            "reference_settled": self.reference.how,
            "ldo_load_a": self.ldo_load,
            "load_band": self.load_band,
            "divider_delay": "nominal, not measured by this fit",
            "soft_start": "design shares of the string current, not measured by this fit",
        }
        try:
            return Parameters(
                corner=self.corner, temperature=self.temperature, bands=bands, dac=self.dac,
                dac_pole=self.dac_pole, ldo_pole=self.ldo_pole, t_res=self.t_res,
                span=CODES * self.t_res, gain_mismatch=self.gain_mismatch, offset=self.offset,
                ring_threshold=ring_threshold(bands, v_mid),
                soft_start=list(SOFT_START_SHARES),
                divider_delay=self.nominal.divider_delay, f_ref=F_REF, notes=notes)
        except ParameterError as error:
            raise BenchError(f"fitted parameters are implausible: {error}") from error
