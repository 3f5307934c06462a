"""Closed-loop bench: block fit, settling run, and ten transistor cycles in lock."""

import argparse
import subprocess
import sys
import threading
from dataclasses import replace
from string import Template

import numpy as np

from namsan import measure, reference
from namsan.fit import PASS_SETTLE, BlockFit, ring_fit, ring_threshold
from namsan.harness import (DETECTOR_CHGTOL, DETECTOR_TMAX, DETECTOR_TRTOL, ROOT, BenchError,
                            Harness)
from namsan.measure import MeasureError
from namsan.model import (BANDS, CODES, COUNT_CYCLES, FINE_MID, GAIN_BITS, SS_FULL,
                          STEPS_PER_REF, TRIM_CODES, Band, Loop, ModelError, ParameterError,
                          Parameters, band_search, gain_trim)

TEMPLATES = ROOT / "loop"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__or2_1"]

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 22
F_TARGET = N_DIV * F_REF
T_RES = T_REF / STEPS_PER_REF
INITIAL_ERROR = 200e-12
TRANSISTOR_CYCLES = 10

# Start of the ten transistor cycles: 400 ps at the PFD's receivers (about 33 LSB), on the side
# that the transistor ring's own offset opposes. On transistors the ring runs about one code
# (14 to 18 ps a cycle) off the chain run's reading at the preset, while kp moves FINE only
# 0.056 to 0.074 codes an LSB. From a small start on the helping side the error closes by the
# offset alone and the tenth cycle reads the ring, not the loop. Sides from the clean-clone run of
# 97b6126 (REF leading by 150 ps): at tt the ring ran at 1101.0 to 1101.4 MHz against the chain
# run's 1100.38 MHz at FINE 44 (fast, CODE 76 to 53), at ff CODE fell 77 to 64 with FINE at 42
# and 43 (fast), and at ss CODE rose 74 to 77 with FINE at 88 and 89 (slow). REF lags where the
# ring runs fast and leads where it runs slow. From 550 ps on the helping side the model ends
# the ten cycles a single code off the preset again.
TRANSISTOR_START = 400e-12
RING_FAST = {"tt": True, "ff": True, "ss": False}
# The run ends after the eleventh REF edge, once CODE (read at the edge) and FINE (read 1 ns
# later) can be read and the eleventh DIV edge has come.
TRANSISTOR_TAIL = 2e-9
FINE_MARGIN = 8

# Settling run length from the model's trace: the last LOCK_WINDOW cycles must hold within
# SETTLED_PP, then SETTLE_MARGIN more cycles are run. The lock row allows 50 ps over the window,
# five times SETTLED_PP, so a few cycles of margin cover a loop that settles a little slower than
# the model.
LOCK_WINDOW = 10
SETTLED_PP = 10e-12
SETTLE_MARGIN = 4
SETTLE_MOST = 150

# Every run that yields a detector code uses the comparator bench's step setting
DETECTOR_OPTIONS = dict(trtol=DETECTOR_TRTOL, chgtol=DETECTOR_CHGTOL, step=DETECTOR_TMAX)
# The chain runs make no code (the detector is held clear), so they keep the simulator's own
# truncation control, with 100 points a ring cycle. At 50 points that ring ran 0.09 to 0.12 %
# slower than in the transistor run at the detector's setting (about 1.4 codes high at the
# preset, tt), while 100 points agreed with that setting within 0.004 %.
CHAIN_OPTIONS = dict(trtol=7, chgtol=1e-14)
CHAIN_STEP = 1 / F_TARGET / 100
RING_STEP = 1 / F_TARGET / 50

# The chain runs start the ring with its first node held RING_KICK above its switching point.
# Holding the other two nodes at it as well made an operating point that failed at ff (FINE 79:
# every stepping failed, after 8 minutes), while the first node alone converged at once at tt
# and with true gmin stepping at ff. A run whose operating point fails is made again with all
# three held.
RING_KICK = 0.2
RING_STARTS = ("first node", "balanced")
OP_FAILURES = ("Transient op failed", "initial timepoint")

# From that start VREG sags about 100 mV as the ring starts and settles about 60 ns later (tt).
# The chain runs go on to SNAP_AHEAD before their third expected DIV edge and read the ring's
# frequency from CHAIN_SETTLE after the first one; read 2 ns after it the frequency was 0.42 %
# high at tt. The transistor run then starts from the last point of a chain run (every node
# voltage, with uic), on a running ring and a settled VREG, so it needs neither the run-up
# nor an operating point. A chain run continued so from its own last point for 19 ns at tt
# kept its ring edges within 0.7 ps of the same run carried on, and VREG within 0.03 mV.
SYNC_FALL = 10e-9
CLEAR_FALL = 5e-9
SNAP_EDGES = 3
SNAP_AHEAD = 4e-9
# expected first DIV edge: SYNC_FALL + N / f + DIV_OFFSET (0.23 ns at ff and 0.72 ns at tt
# in the clean-clone run of e4e9691, from the sync path and the ring's start)
DIV_OFFSET = 0.5e-9
# the chain's REF source rises this long before each expected DIV edge, so that the
# transistor run's first REF edge ends a low phase of about half a period
REF_EARLY = 0.45e-9
CHAIN_SETTLE = 27e-9
# PFD_CLR falls this long after the start of the transistor run, and the first REF edge comes
# at least MIN_RUN_UP after it
PFD_CLR_FALL = 0.5e-9
MIN_RUN_UP = 1.5e-9
# the ring on analog_top may differ from the fit's ring points by at most this share
LOAD_SHARE = 0.05
# The fit's ring points carry analog_top's 3 fF route on each ring phase, so the ring on analog_top
# differs from them only by the CKV load and the or2 on DCO_EN, each under 0.01 % in a swap test
# (ss). A second chain run at the preset that this guess gives, two codes off at least, goes beside
# the one at the fit's preset, so the preset is interpolated between two analog_top runs.
# The transistor run starts from the chain run nearest the preset, and a preset more than
# CHAIN_REACH codes from both is run on its own.
LOAD_GUESS = 1.0
CHAIN_REACH = 3
SETTLE_REF_FALL = 10e-9
# a REF source edge of 50 ps starts ramping at its corner, so its midpoint is 25 ps later
EDGE_MIDPOINT = 25e-12
SOURCE_MIDPOINT = 10e-9 + EDGE_MIDPOINT
LOAD_HOLD = 5e-9

# The detector's current reference and the bias start from the state of a settling run at this
# corner (namsan.reference). The drift of the pump diode over a run is checked against DRIFT_LIMIT.
DRIFT_LIMIT = 1e-3
DRIFT_SPAN = 3

FILTER = """.model filter d_cosim simulation="ivlng" delay=1p
+ sim_args=["$vvp" "+kp=$kp" "+ki=$ki" "+preset=$preset"]
ain [REF RSTNs ENABLEs LOADs EOC CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [dref drstn denable dload deoc dc6 dc5 dc4 dc3 dc2 dc1 dc0] tologic
afilter [dref drstn denable dload deoc dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [df6 df5 df4 df3 df2 df1 df0] filter
aout [df6 df5 df4 df3 df2 df1 df0] [FINE6s FINE5s FINE4s FINE3s FINE2s FINE1s FINE0s] toanalog"""


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# figures of the runs

def nearest_count_band(centres, n=N_DIV, f_ref=F_REF):
    """Band whose count at FINE 64 is nearest the target, the lower one on a tie.

    centres maps a band to its frequency at FINE 64; the count is that of the logic's
    frequency counter, whole DCO cycles in COUNT_CYCLES reference cycles.
    """
    if not centres:
        raise MeasureError("band search without bands")
    bands = sorted(centres)
    f = np.array([centres[band] for band in bands], float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("band frequencies must be positive numbers")
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"band frequencies do not rise with the band: {np.round(f / 1e6, 1)}")
    counts = np.floor(f * COUNT_CYCLES / f_ref)
    return bands[int(np.argmin(np.abs(counts - n * COUNT_CYCLES)))]


def model_trace(loop, initial_error, drift, cycles):
    """Time error of the sampled loop from a phase step plus a constant frequency offset.

    drift is the time error that the preset's own frequency adds each reference cycle
    (N / f_preset - T_ref; the settling run's DCO starts at f_preset). It is a ramp at the
    loop's input, so it adds the running sum of the step response, one cycle late.
    """
    trace = loop.phase_trace(initial_error, cycles)
    if drift:
        ramp = np.cumsum(loop.phase_trace(drift, cycles))
        trace = trace + np.concatenate([[0.0], ramp[:-1]])
    return trace


def settle_cycles(trace, window=LOCK_WINDOW, settled=SETTLED_PP, margin=SETTLE_MARGIN):
    """Cycles to run: the first point where the last `window` values hold within `settled`,
    plus `margin`."""
    trace = np.asarray(trace, float)
    if trace.size < window or not np.all(np.isfinite(trace)):
        raise MeasureError("model trace too short or not a number")
    for end in range(window, trace.size + 1):
        if np.ptp(trace[end - window:end]) <= settled:
            return end + margin
    raise MeasureError(f"model trace does not settle within {trace.size} cycles")


def count_ok(counts, n=N_DIV, cycles=TRANSISTOR_CYCLES):
    """1 when there are exactly `cycles` DIV cycles and every one holds n CKV periods."""
    counts = np.asarray(counts)
    return int(counts.size == cycles and bool(np.all(counts == n)))


def correction_sign_ok(first_error, codes, fine, preset, latency=2):
    """1 when the detector reads the side of the first error and FINE undoes it in time.

    codes[k] and fine[k] are read at REF edge k + 1, so codes[0] is the first conversion. The
    first `latency` + 1 conversions come before FINE can act, and each must read the error's
    side. FINE must stand on the side that undoes the error by fine[latency] (the third cycle),
    never stand on the other side of the preset, and end at least a code from the preset on
    the right side. A DIV edge late (positive) calls for a faster ring, so FINE goes up.
    """
    codes = np.asarray(codes, float)
    fine = np.asarray(fine, float)
    side = np.sign(first_error)
    if side == 0 or codes.size != fine.size or codes.size < latency + 2:
        return 0
    reads = np.all(side * (codes[:latency + 1] - CODES // 2) > 0)
    prompt = side * (fine[latency] - preset) >= 1
    kept = np.all(side * (fine - preset) >= 0)
    ends = side * (fine[-1] - preset) >= 1
    return int(bool(reads and prompt and kept and ends))


def transistor_lead(corner):
    """REF's lead on DIV at the PFD's receivers at the start of the transistor run."""
    if corner not in RING_FAST:
        raise MeasureError(f"no side for the transistor run's start at corner {corner!r}: the "
                           "ring's offset was measured at " + ", ".join(RING_FAST))
    return -TRANSISTOR_START if RING_FAST[corner] else TRANSISTOR_START


def reference_start(next_div, div_period, div_receiver, ref_path, ahead):
    """REF source edge, the PULSE delay of its first edge and PFD_CLR's fall in the
    transistor run, from the next DIV edge after its start and DIV's period.

    REF's edge reaches the PFD's receiver output `ahead` of DIV's (negative when it lags), for
    the first DIV edge that leaves MIN_RUN_UP after PFD_CLR_FALL for both edges. REF keeps its
    period before that edge, and PFD_CLR falls half a period ahead of it (or PFD_CLR_FALL into
    the run), so an earlier REF edge comes while the PFD is cleared.
    """
    if not div_period > 0:
        raise MeasureError(f"DIV period {div_period!r} is not a positive time")
    source = next_div + div_receiver - ahead - ref_path
    while min(source, source + ahead) < PFD_CLR_FALL + MIN_RUN_UP:
        source += div_period
    early = (source - EDGE_MIDPOINT) % T_REF
    return source, early, max(PFD_CLR_FALL, source - T_REF / 2)


class Bench(Harness):
    # the loop's runs set CI's time, so they keep the normal priority
    nice = 0

    def __init__(self):
        super().__init__(TEMPLATES, KIT_CELLS, "loop_cells.spice")
        self.blocks = BlockFit(parallel=2)
        self.blocks.nice = 0
        self.reversals = {}
        self.notes = []
        self.start = RING_STARTS[0]
        self.chain_ref = {}
        self.reference = reference.settle(self)

    def simulate(self, jobs, slots=1):
        # The Icarus shim reports a time reversal when ngspice rejects a step that the logic
        # had already passed; it is counted in the notes, not taken as a failure.
        failures = self.run(jobs, parallel=slots, allowed=": time reversal")
        for name, _ in jobs:
            self.reversals[name] = self.logs.get(name, "").count("time reversal")
        return failures

    def waves(self, name, names):
        return measure.read_wrdata(self.folder / f"{name}.dat", names)

    def ic(self, prefix):
        return self.reference.terms(prefix, output="ib_cp")

    # a. block fit at this corner

    def fit(self):
        """DAC, band search and ring points through the model fit's runs, then the trim.

        Only what the loop needs is run: the bands around the target at FINE 64, the chosen
        band at FINE 24 and 104, and the LDO's response. The detector is taken from the design
        (t_res = T_ref / 1600, no mismatch or offset), because the gain trim assumes exactly
        that; its conversions are the model bench's to measure.
        """
        blocks = self.blocks
        blocks.simulate([blocks.dac_deck()])
        blocks.dac_result()
        self.search_bands()
        pass_point = self.pass_points[self.band]
        points = [(self.band, code, blocks.temperature) for code in TRIM_CODES]
        errors = []

        def ldo():
            try:
                blocks.simulate([blocks.ldo_deck(pass_point["current"], self.band)])
                blocks.ldo_result()
            except (BenchError, MeasureError) as error:
                errors.append(error)

        thread = threading.Thread(target=ldo)
        thread.start()
        try:
            blocks.measure_points(points, "bands")
        finally:
            thread.join()
        if errors:
            raise BenchError(str(errors[0]))
        self.points = [blocks.points[point] for point in points]
        self.fit_params = self.params = self.parameters()
        self.ring_ratio = 1.0
        self.trim()

    def search_bands(self):
        """Band whose count at FINE 64 is nearest the target, from a window of bands.

        Frequency rises with the band, so only the bands around the target can win. The window
        starts around the nominal choice and grows until it holds the target or an end band.
        """
        blocks, temperature = self.blocks, self.blocks.temperature
        guess = band_search(blocks.nominal, N_DIV)
        window = range(max(guess - 1, 0), min(guess + 3, BANDS))
        self.pass_points = {}
        for round_ in range(BANDS):
            todo = [(band, FINE_MID, temperature) for band in window
                    if band not in self.pass_points]
            if todo:
                blocks.measure_points(todo, f"pass{round_}_", PASS_SETTLE)
                for point in todo:
                    self.pass_points[point[0]] = blocks.points.pop(point)
            low, high = min(self.pass_points), max(self.pass_points)
            if self.pass_points[low]["f"] > F_TARGET and low > 0:
                window = range(max(low - 2, 0), high + 1)
            elif self.pass_points[high]["f"] < F_TARGET and high < BANDS - 1:
                window = range(low, min(high + 3, BANDS))
            else:
                break
        self.centres = {band: point["f"] for band, point in sorted(self.pass_points.items())}
        self.band = nearest_count_band(self.centres)

    def parameters(self):
        """Model parameters: the chosen band fitted, the other measured bands scaled from it.

        Bands outside the window were not run; they take the nominal spread about the chosen
        band and are marked as not fitted.
        """
        blocks = self.blocks
        v_mid = float(np.polyval(blocks.dac[::-1], FINE_MID))
        v_points = [float(np.polyval(blocks.dac[::-1], code)) for code in TRIM_CODES]
        frequency, gain, curvature = ring_fit(v_points, [p["f"] for p in self.points], v_mid)
        pass_error = frequency / self.centres[self.band]
        nominal = blocks.nominal.bands
        bands = []
        for band in range(BANDS):
            if band in self.centres:
                centre = self.centres[band] * pass_error
            else:
                centre = frequency * nominal[band].frequency / nominal[self.band].frequency
            scale = centre / frequency
            bands.append(Band(centre, gain * scale, curvature * scale, 0.0, band == self.band))
        notes = {"measured_bands": sorted(self.centres), "band_pass_error": pass_error,
                 "detector": "design step T_ref/1600, no mismatch or offset",
                 "temperature_coefficient": "not measured by the loop bench"}
        try:
            return Parameters(
                corner=blocks.corner, temperature=blocks.temperature, bands=bands,
                dac=blocks.dac, dac_pole=blocks.dac_pole, ldo_pole=blocks.ldo_pole, t_res=T_RES,
                span=CODES * T_RES, gain_mismatch=0.0, offset=0.0,
                ring_threshold=ring_threshold(bands, v_mid),
                soft_start=[k / SS_FULL for k in range(SS_FULL + 1)],
                divider_delay=blocks.nominal.divider_delay, f_ref=F_REF, notes=notes)
        except ParameterError as error:
            raise BenchError(f"fitted parameters are implausible: {error}") from error

    def load_correction(self):
        """Scale the ring to its frequency on analog_top at the preset, and trim again.

        The fit's ring points leave out analog_top's route on the ring phases, and the ring
        runs about 1 % slower there.
        Every band, the counts and the settling run's DCO take the measured ratio.
        """
        expected = float(self.fit_params.frequency(self.band, self.preset))
        ratio = self.chain_frequency / expected
        if abs(ratio - 1) > LOAD_SHARE:
            raise BenchError(f"ring on analog_top at {self.chain_frequency / 1e6:.1f} MHz, "
                             f"the fit gives {expected / 1e6:.1f} MHz")
        bands = [Band(band.frequency * ratio, band.gain * ratio, band.curvature * ratio,
                      band.temperature_coefficient, band.fitted)
                 for band in self.fit_params.bands]
        try:
            self.params = replace(self.fit_params, bands=bands)
        except ParameterError as error:
            raise BenchError(f"scaled parameters are implausible: {error}") from error
        self.ring_ratio, self.first_preset = ratio, self.preset
        self.trim()

    def trim(self):
        """Preset FINE, kp and ki as the logic sets them, and the settling run's DCO."""
        params = self.params
        self.counts = [params.count(self.band, code) for code in TRIM_CODES]
        try:
            self.kp, self.ki = gain_trim(self.counts[0], self.counts[1], N_DIV)
        except ModelError as error:
            raise BenchError(f"gain trim: {error}") from error
        fine = params.fine_for(self.band, F_TARGET)
        if fine is None:
            raise BenchError(f"band {self.band} does not reach {F_TARGET / 1e9:g} GHz")
        self.preset = int(round(fine))
        if not FINE_MARGIN <= self.preset <= CODES - 1 - FINE_MARGIN:
            raise BenchError(f"preset FINE {self.preset} in band {self.band} is at the edge "
                             "of the range")
        try:
            self.loop = Loop(params, self.kp / 2 ** GAIN_BITS, self.ki / 2 ** GAIN_BITS, N_DIV,
                             band=self.band, fine=self.preset)
            self.bandwidth = self.loop.bandwidth_hz()
        except ModelError as error:
            raise BenchError(f"model loop: {error}") from error
        self.k_dco = self.loop.k_dco
        self.f_preset = float(params.frequency(self.band, self.preset))
        self.drift = N_DIV / self.f_preset - T_REF

        # VREG, ring current and frequency near the preset, for the settling run's DCO
        vreg = np.array([point["vreg"] for point in self.points])
        freq = np.array([point["f"] for point in self.points])
        current = np.array([point["current"] for point in self.points])
        if np.any(np.diff(vreg) <= 0) or np.any(np.diff(freq) <= 0):
            raise BenchError(f"band {self.band}: VREG or frequency does not rise with FINE")
        self.vreg_fit = np.polyfit(TRIM_CODES, vreg, 1)
        self.vreg = float(np.polyval(self.vreg_fit, self.preset))
        self.f_of_v = np.polyfit(vreg - self.vreg, freq * self.ring_ratio, 1)
        self.i_of_v = np.polyfit(vreg - self.vreg, current, 1)

    # b. analog_top at the preset: DIV edges, receiver delays and the settled ring

    def expected_div(self, preset, edge):
        """Expected time of DIV edge `edge` (1 for the first) after SYNC at FINE preset."""
        frequency = float(self.fit_params.frequency(self.band, preset)) * LOAD_GUESS
        return SYNC_FALL + DIV_OFFSET + edge * N_DIV / frequency

    def chain_deck(self, name, preset):
        values = bits(preset, 7)
        fine = "\n".join(f"vfine{6 - k} FINE{6 - k}s 0 {values[k] * self.vdd:g}"
                         for k in range(7))
        ref_fall = self.expected_div(preset, 1) - REF_EARLY - SOURCE_MIDPOINT
        self.chain_ref[name] = ref_fall + SOURCE_MIDPOINT
        return self.deck(
            name, "fit_chain.sp", run=name, fine=fine, **self.top_ic(preset),
            band=self.logic(bits(self.band, 4), "band"), count=self.logic(bits(N_DIV, 5), "n"),
            ref_fall=f"{ref_fall:.4e}", sync_fall=f"{SYNC_FALL:.4e}",
            stop=f"{self.expected_div(preset, SNAP_EDGES) - SNAP_AHEAD:.4e}",
            trtol=f"{CHAIN_OPTIONS['trtol']:g}", chgtol=f"{CHAIN_OPTIONS['chgtol']:g}",
            step=f"{CHAIN_STEP:.4e}")

    def guessed_preset(self):
        """The preset that the usual load correction would give, two codes off at least."""
        fine = self.params.fine_for(self.band, F_TARGET / LOAD_GUESS)
        guess = int(round(fine)) if fine is not None else CODES - 1
        if abs(guess - self.preset) < 2:
            guess = min(self.preset + 2, CODES - 1)
        return guess

    def run_chains(self, presets):
        """analog_top from the same start at each {name: preset}, side by side."""
        failures = self.simulate_started(
            lambda: [self.chain_deck(name, preset) for name, preset in presets.items()])
        if failures:
            raise BenchError("; ".join(failures.values()))
        return {name: (preset, self.chain_result(name)) for name, preset in presets.items()}

    def place(self, chains):
        """Ring frequency and receiver delays at the preset, and the chain run to start from.

        The frequency is exact where a chain ran at the preset, else linear in FINE through the
        two nearest. The transistor run starts from the nearest chain run.
        """
        runs = sorted(chains.values(), key=lambda run: abs(run[0] - self.preset))
        (near_preset, near), (far_preset, far) = runs[0], runs[1]
        if near_preset == self.preset:
            share, self.placed_by = 0.0, f"the chain run at FINE {near_preset}"
        else:
            share = (self.preset - near_preset) / (far_preset - near_preset)
            how = "between" if 0 <= share <= 1 else "extrapolated from"
            self.placed_by = (f"FINE {self.preset} {how} the chain runs at FINE "
                              f"{near_preset} and {far_preset}")
        self.chain_frequency = near["frequency"] + share * (far["frequency"] - near["frequency"])
        self.snapshot, self.snapshot_fine = near, near_preset

    def top_ic(self, preset=None):
        """Start of the chain runs: codes, references and the ring at its switching point.

        VREG is only a node set. Held at a given VREG, the LDO's amplifier saturates in the
        operating point and VREG overshoots on release (to 1.64 V at ss). With the ring held at
        its switching point the LDO starts loaded and near regulation, and P1 a little high
        starts the ring at once.
        """
        preset = self.preset if preset is None else preset
        vreg = float(np.polyval(self.vreg_fit, preset))
        fine = " ".join(f"v(FINE{6 - k})={level * self.vdd:g}"
                        for k, level in enumerate(bits(preset, 7)))
        switch = vreg / 2
        ring = f"v(xtop.P1)={switch + RING_KICK:.4f}"
        if self.start == "balanced":
            ring += f" v(xtop.P2)={switch:.4f} v(xtop.P3)={switch:.4f}"
        return dict(ic=f"{fine} {ring} {self.ic('xtop.')}", vreg=f"{vreg:.4f}")

    def simulate_started(self, make):
        """Run the chain decks that make() writes, side by side, again from the next ring
        start where an operating point fails."""
        for start in RING_STARTS[RING_STARTS.index(self.start):]:
            self.start = start
            jobs = make()
            failures = self.simulate(jobs, slots=len(jobs))
            stuck = [name for name in failures
                     if any(text in self.logs.get(name, "") for text in OP_FAILURES)]
            if not stuck:
                return failures
            self.notes.append(f"# {', '.join(stuck)}: no operating point with the ring "
                              f"started {start}")
        return failures

    def transistor_step(self):
        return min(RING_STEP, DETECTOR_OPTIONS["step"])

    def step_setting(self, step):
        return dict(trtol=f"{DETECTOR_OPTIONS['trtol']:g}",
                    chgtol=f"{DETECTOR_OPTIONS['chgtol']:g}", step=f"{step:.4e}")

    def chain_result(self, name):
        t, w = self.waves(name, ["ckv", "div", "vreg", "ref", "refc", "divc"])
        half = self.vdd / 2
        ckv = measure.rising_edges(t, w["ckv"], half)
        div = measure.rising_edges(t, w["div"], half)
        div = div[div > SYNC_FALL]
        divc = measure.rising_edges(t, w["divc"], half)
        refc = measure.rising_edges(t, w["refc"], half)
        ref = measure.rising_edges(t, w["ref"], half)
        source = self.chain_ref[name]
        if div.size < 1 or ref.size < 1 or refc.size < 1:
            raise BenchError(f"{name}: no DIV or REF edge")
        first_div = float(div[0])
        late = ckv[ckv > first_div + CHAIN_SETTLE]
        if late.size < 6:
            raise BenchError(f"{name}: too few ring cycles after the first DIV edge")
        divc = divc[divc > first_div]
        if divc.size < 1:
            raise BenchError(f"{name}: DIV did not reach the PFD's receiver")
        before = ckv[ckv < div[0]]
        frequency = measure.frequency(late)
        result = dict(first_div=first_div, first_divc=float(divc[0]),
                      div_receiver=float(divc[0] - first_div),
                      ref_path=float(refc[refc > source][0] - source),
                      ref_buffer=float(ref[ref > source][0] - source),
                      divider_delay=float(div[0] - before[-1]), frequency=frequency)
        result.update(self.snapshot_of(name, t[-1], float(div[-1]), frequency))
        return result

    def snapshot_of(self, name, end, last_div, frequency):
        """Every node voltage at the chain run's last point, as .ic lines for the transistor
        run, and the next DIV edge after it (N ring periods after the last one)."""
        raw = self.folder / f"{name}.raw"
        state = measure.read_raw(raw)
        raw.unlink()
        if abs(state["time"][-1] - end) > 1e-15:
            raise BenchError(f"{name}: the raw file and the waveforms end apart")
        if state["v(refs)"][-1] > self.vdd / 2:
            raise BenchError(f"{name}: REF is high at the end of the run")
        # the kit's body resistor nodes are internal to each transistor and take no .ic
        lines = [f".ic {node}={values[-1]:.6g}" for node, values in state.items()
                 if node.startswith("v(") and not node.endswith("body)")]
        path = self.folder / f"{name}.ic"
        path.write_text(f"* node voltages of {name} at {end * 1e9:.4f} ns\n"
                        + "\n".join(lines) + "\n")
        next_div = last_div + N_DIV / frequency
        return dict(snapshot=path, end=float(end), next_div=float(next_div - end),
                    div_period=float(N_DIV / frequency))

    # c. settling run with the fitted DCO and divider

    def settle_deck(self, cycles):
        ref_source = SETTLE_REF_FALL + SOURCE_MIDPOINT
        # DIV leaves the phase integrator through a buffer like REF's, so the source times
        # place the first error
        phase = 2 - F_REF * (ref_source + INITIAL_ERROR)
        kv = self.f_of_v[0]
        return self.deck(
            "settle", "settle.sp", preset=self.preset, n=N_DIV, fref=f"{F_REF:g}",
            fc=f"{self.f_preset:.6e}", kv=f"{kv:.6e}", kq="0",
            iload=f"{self.i_of_v[1]:.6e}", gload=f"{self.i_of_v[0]:.6e}",
            ref_fall=f"{SETTLE_REF_FALL:.4e}", clear_fall=f"{CLEAR_FALL:.4e}",
            load_end=f"{ref_source + LOAD_HOLD:.4e}",
            ic=f"{self.fine_ic()} v(xdco.PHASE)={phase % 1:.6f} {self.ic('')}",
            stop=f"{ref_source + (cycles - 0.5) * T_REF:.6e}",
            logic=self.filter_lines(), **self.step_setting(DETECTOR_OPTIONS["step"]))

    def filter_lines(self):
        return Template(FILTER).substitute(vvp=ROOT / "build/cosim/pi_filter.vvp", kp=self.kp,
                                           ki=self.ki, preset=self.preset)

    def fine_ic(self):
        return " ".join(f"v(FINE{6 - k})={level * self.vdd:g}"
                        for k, level in enumerate(bits(self.preset, 7)))

    def settle_result(self):
        names = ["ref", "div", "vreg", "ib_cp"] + [f"fine{k}" for k in reversed(range(7))]
        names += ["eoc"] + [f"code{k}" for k in reversed(range(7))]
        t, w = self.waves("settle", names)
        errors, ref = self.detector_errors(t, w)
        fine = self.bus(t, w, "fine", ref + 1e-9)
        code = self.bus(t, w, "code", ref)
        np.savetxt(self.folder / "settle_cycles.txt",
                   np.column_stack([ref, errors, fine, code]), header="t_ref_s error_s fine code")
        self.settle_errors = errors
        self.settle_drift = self.reference_drift(t, w["ib_cp"], ref)
        return measure.peak_to_peak(errors, last=LOCK_WINDOW)

    def reference_drift(self, t, diode, ref):
        """Change of the pump diode's mean from the first to the last few cycles."""
        if ref.size < 2 * DRIFT_SPAN + 1:
            raise MeasureError("too few cycles for the reference drift")
        early = measure.mean_between(t, diode, ref[0], ref[DRIFT_SPAN])
        late = measure.mean_between(t, diode, ref[-1 - DRIFT_SPAN], ref[-1])
        return late - early

    def bus(self, t, w, name, instants):
        return measure.bus_value([measure.sample_at(t, w[f"{name}{k}"], instants)
                                  for k in reversed(range(7))], self.vdd)

    def detector_errors(self, t, w):
        ref = measure.rising_edges(t, w["ref"], self.vdd / 2)
        div = measure.rising_edges(t, w["div"], self.vdd / 2)
        div = div[div > CLEAR_FALL]
        if ref.size < 3 or div.size < 3:
            raise MeasureError("too few REF or DIV edges")
        ref = ref[(ref > div[0] - T_REF / 2) & (ref < div[-1] + T_REF / 2)]
        return measure.time_errors(ref, div, T_REF), ref

    # d. ten cycles with every analog block as transistors

    def transistor_deck(self):
        snap = self.snapshot
        try:
            self.transistor_lead = transistor_lead(self.corner)
            source, early, clear = reference_start(snap["next_div"], snap["div_period"],
                                                   snap["div_receiver"], snap["ref_path"],
                                                   self.transistor_lead)
        except MeasureError as error:
            raise BenchError(f"transistor run: {error}") from error
        self.transistor_source = source
        return self.deck(
            "transistor", "transistor.sp", snapshot=snap["snapshot"],
            band=self.logic(bits(self.band, 4), "band"), count=self.logic(bits(N_DIV, 5), "n"),
            ref_rise=f"{early:.5e}", clear_fall=f"{clear:.5e}",
            load_end=f"{source + LOAD_HOLD:.5e}", logic=self.filter_lines(),
            stop=f"{source + TRANSISTOR_CYCLES * T_REF + TRANSISTOR_TAIL:.6e}",
            **self.step_setting(self.transistor_step()))

    def logic(self, values, name):
        return "\n".join(f"v{name}{len(values) - 1 - k} {name.upper()}{len(values) - 1 - k}s 0 "
                         f"{values[k] * self.vdd:g}" for k in range(len(values)))

    def transistor_result(self):
        names = ["ref", "div", "ckv", "supply", "vreg", "ib_cp", "eoc"]
        names += [f"code{k}" for k in reversed(range(7))]
        names += [f"fine{k}" for k in reversed(range(7))]
        names += ["refc", "divc"]
        t, w = self.waves("transistor", names)
        half = self.vdd / 2
        ref = measure.rising_edges(t, w["ref"], half)
        ref = ref[ref > self.transistor_source - 1e-9][:TRANSISTOR_CYCLES + 1]
        div = measure.rising_edges(t, w["div"], half)
        ckv = measure.rising_edges(t, w["ckv"], half)
        refc = measure.rising_edges(t, w["refc"], half)
        divc = measure.rising_edges(t, w["divc"], half)
        result = dict(count_ok=0, correction_sign_ok=0)
        try:
            errors = measure.time_errors(ref, div, T_REF)
        except MeasureError as error:
            # a missing or extra DIV edge is itself a wrong count
            result["note"] = str(error)
            return result
        paired = np.array([div[np.argmin(np.abs(div - edge))] for edge in ref])
        counts = measure.edges_between(ckv, paired)
        ahead = measure.time_errors(refc[refc > ref[0] - 1e-9][:1], divc, T_REF)[0]
        codes = self.bus(t, w, "code", ref[1:])
        fine = self.bus(t, w, "fine", ref[1:] + 1e-9)
        span = (t >= ref[0]) & (t <= ref[-1])
        power = -self.vdd * np.trapezoid(w["supply"][span], t[span]) / (ref[-1] - ref[0])
        result.update(
            count_ok=count_ok(counts), correction_sign_ok=correction_sign_ok(
                errors[0], codes, fine, self.preset),
            transistor_error_ps=measure.peak_to_peak(errors) * 1e12, power_mw=power * 1e3,
            counts=counts, codes=codes, fine=fine, errors=errors, first_error=errors[0],
            pfd_ahead=ahead, drift=self.reference_drift(t, w["ib_cp"], ref))

        # ring offset while FINE holds the preset, and the model from the same start
        try:
            result.update(self.transistor_model(ckv, ref, errors, fine))
        except (MeasureError, ModelError) as error:
            result["note"] = f"model comparison: {error}"
            np.savetxt(self.folder / "transistor_cycles.txt",
                       np.column_stack([ref[1:], errors[1:], codes, fine]),
                       header="t_ref_s error_s code fine")
            return result
        np.savetxt(self.folder / "transistor_cycles.txt",
                   np.column_stack([ref[1:], errors[1:], result["model"][1:], codes, fine]),
                   header=f"{start_note(self.corner)}\n{start_reading(ahead, int(codes[0]))}, "
                   f"start {errors[0]:.4e} s at the pins\nring {result['ring']:.6e} Hz at "
                   f"FINE {self.preset} against the chain run's {self.chain_frequency:.6e} Hz "
                   f"({result['ring_offset_pct']:+.4f} %), drift against REF "
                   f"{result['ring_drift']:.4e} s a cycle\nt_ref_s error_s model_error_s code fine")
        return result

    def transistor_model(self, ckv, ref, errors, fine, latency=2):
        """Ring offset over the last cycle before FINE can move, and the model trace from the
        first error with that offset's drift.

        The first cycle is left out. Where the chain run that the transistor run starts from
        ran a few codes off the preset, VREG is still moving to the preset's level there (a hand
        run of 2ccc398 at ss, from FINE 91 to 88: +0.058 % in the first cycle, -0.071 % in the
        second). At tt and ff, started at the preset, the two cycles agreed within 0.01 %.
        """
        if ref.size < latency + 1 or fine.size < latency:
            raise MeasureError(f"{ref.size} REF edges, too few for the ring offset")
        if fine[0] != self.preset:
            raise MeasureError(f"FINE {fine[0]} at the second REF edge, preset {self.preset}")
        stop = ref[latency]
        offset = measure.frequency_offset_pct(ckv, ref[latency - 1], stop, self.chain_frequency)
        ring = self.chain_frequency * (1 + offset / 100)
        drift = N_DIV / ring - T_REF
        model = model_trace(self.loop, errors[0], drift, errors.size)
        mismatch = measure.trace_mismatch_pct(errors, model, errors.size)
        return dict(ring=ring, ring_offset_pct=offset, ring_drift=drift, ring_window=stop,
                    model=model, transistor_model_pct=mismatch)


def settle_figures(bench, cycles, figures, failures):
    if "settle" in failures:
        raise BenchError(failures["settle"])
    figures["lock_error_ps"] = bench.settle_result() * 1e12
    measured = bench.settle_errors
    model = model_trace(bench.loop, measured[0], bench.drift, measured.size)
    figures["step_mismatch_pct"] = measure.trace_mismatch_pct(measured, model, cycles)
    np.savetxt(bench.folder / "model_trace.txt", np.column_stack([measured, model]),
               header="settle_error_s model_error_s")
    bench.notes.append(
        f"# settle run: first error {measured[0] * 1e12:.1f} ps, {measured.size} cycles, "
        f"pump diode drift {bench.settle_drift * 1e3:.2f} mV; the model starts from the same "
        f"error and the preset's own drift of {bench.drift * 1e12:.2f} ps a cycle")
    if abs(bench.settle_drift) > DRIFT_LIMIT:
        raise BenchError(f"settle run: the detector's current reference drifted "
                         f"{bench.settle_drift * 1e3:.2f} mV")


def transistor_figures(bench, figures, failures):
    if "transistor" in failures:
        raise BenchError(failures["transistor"])
    result = bench.transistor_result()
    for name in ("count_ok", "correction_sign_ok", "transistor_model_pct", "transistor_error_ps",
                 "power_mw"):
        if name in result:
            figures[name] = result[name]
    if "codes" in result:
        bench.notes.extend(transistor_notes(bench, result))
    if "note" in result:
        raise BenchError(f"transistor run: {result['note']}")


def start_note(corner):
    if corner not in RING_FAST:
        return f"no side for the start at {corner}"
    side, speed = ("lag", "fast") if RING_FAST[corner] else ("lead", "slow")
    return (f"REF set to {side} DIV by {TRANSISTOR_START * 1e12:.0f} ps at the receivers, "
            f"because the ring ran {speed} at {corner} in the clean-clone run of 97b6126")


def start_reading(ahead, code):
    """The start at the receivers in ps and in LSB of the step that the first code gives."""
    try:
        step = measure.code_step(ahead, code)
        lsb = f"{ahead / step:+.0f} LSB at the {step * 1e12:.2f} ps step of the first code"
    except MeasureError as error:
        lsb = f"no step from the first code ({error})"
    return (f"REF led DIV by {ahead * 1e12:+.0f} ps at the PFD's receivers ({lsb}, {code} "
            "against 64)")


def transistor_notes(bench, result):
    notes = [
        f"# transistor run: {start_reading(result['pfd_ahead'], int(result['codes'][0]))} and "
        f"by {result['first_error'] * 1e12:+.0f} ps at the pins; DIV counts "
        f"{[int(v) for v in result['counts']]}, pump diode drift {result['drift'] * 1e3:.2f} mV",
        f"# transistor run: CODE {[int(v) for v in result['codes']]}, "
        f"FINE {[int(v) for v in result['fine']]} (preset {bench.preset})",
        "# transistor run: time error (ps) " + " ".join(
            f"{v * 1e12:.0f}" for v in result["errors"])]
    if "model" in result:
        fast = result["ring_offset_pct"] > 0
        agrees = "as" if fast == RING_FAST[bench.corner] else "against"
        notes += [
            f"# ring offset: {result['ring'] / 1e6:.2f} MHz from the second REF edge to the "
            f"third at FINE {bench.preset}, {result['ring_offset_pct']:+.3f} % against the chain "
            f"run's {bench.chain_frequency / 1e6:.2f} MHz, {'fast' if fast else 'slow'} {agrees} "
            f"the side was chosen; drift against REF {result['ring_drift'] * 1e12:+.1f} ps a "
            "cycle",
            "# model from the same start and offset: time error (ps) " + " ".join(
                f"{v * 1e12:.0f}" for v in result["model"])]
    return notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=0,
                        help="reference cycles of the settling run (default: from the model)")
    args = parser.parse_args()

    # the project Makefile includes mk/cosim.mk; the fragment alone serves a tree without it
    make = ["make"] if (ROOT / "Makefile").exists() else ["make", "-f", "mk/cosim.mk"]
    built = subprocess.run(make + ["--no-print-directory", "cosim"], cwd=ROOT,
                           stdout=subprocess.DEVNULL)
    if built.returncode != 0:
        print("loop bench failed: make cosim", file=sys.stderr)
        return 1

    try:
        bench = Bench()
        bench.fit()
        chains = bench.run_chains({"fit_chain": bench.preset,
                                   "fit_chain_guess": bench.guessed_preset()})
        bench.chain_frequency = chains["fit_chain"][1]["frequency"]
        bench.first_chain_frequency = bench.chain_frequency
        bench.load_correction()
        if min(abs(preset - bench.preset) for preset, _ in chains.values()) > CHAIN_REACH:
            chains.update(bench.run_chains({"fit_chain_preset": bench.preset}))
        bench.place(chains)
        bench.chain_presets = sorted(preset for preset, _ in chains.values())
        trace = model_trace(bench.loop, INITIAL_ERROR, bench.drift, SETTLE_MOST)
        cycles = args.cycles or settle_cycles(trace)
    except (BenchError, MeasureError, ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # the settling run and the transistor run side by side
    failures = {}
    settle = threading.Thread(target=lambda: failures.update(
        bench.simulate([bench.settle_deck(cycles)])))
    settle.start()
    problems = []
    try:
        failures.update(bench.simulate([bench.transistor_deck()]))
    except (BenchError, MeasureError) as error:
        problems.append(f"transistor run: {error}")
    settle.join()

    figures = {}
    fit = bench.blocks
    counts = {band: int(f * COUNT_CYCLES / F_REF) for band, f in bench.centres.items()}
    bench.notes[:0] = [
        f"# fit at {bench.corner} (transistor bias, refdac, LDO, ring and level shifter): "
        f"counts at FINE 64 {counts} for the target {N_DIV * COUNT_CYCLES}, band {bench.band}; "
        "FINE 24 and 104 at " + " and ".join(
            f"{point['f'] / 1e6:.2f} MHz (VREG {point['vreg']:.4f} V)" for point in bench.points),
        f"# chain fit on analog_top at the fit's preset FINE {bench.first_preset}: "
        f"{bench.first_chain_frequency / 1e6:.2f} MHz, ring scaled by {bench.ring_ratio:.4f}",
        f"# fit at {bench.corner}: preset FINE {bench.preset} ({bench.f_preset / 1e6:.2f} MHz), "
        f"K_dco {bench.k_dco / 1e6:.3f} MHz a code, counts {bench.counts} at FINE 24 and 104, "
        f"kp {bench.kp}/2^{GAIN_BITS}, ki {bench.ki}/2^{GAIN_BITS}, LDO pole "
        f"{fit.ldo_pole / 1e6:.1f} MHz, DAC pole {fit.dac_pole / 1e6:.1f} MHz, detector step "
        f"{T_RES * 1e12:.1f} ps (T_ref/1600); model bandwidth {bench.bandwidth / 1e6:.2f} MHz, "
        f"{cycles} settling cycles",
        f"# step setting of the settling and transistor runs: trtol {DETECTOR_OPTIONS['trtol']}, "
        f"chgtol {DETECTOR_OPTIONS['chgtol']:g}, at most {DETECTOR_OPTIONS['step'] * 1e12:.0f} ps "
        f"(transistor run {bench.transistor_step() * 1e12:.1f} ps for the ring)",
    ]
    bench.notes.append(f"# detector's current reference settled {bench.reference.how}")
    bench.notes.append(f"# chain runs: ring started {bench.start} "
                       f"(first node {RING_KICK:g} V above its switching point)")
    if hasattr(bench, "snapshot"):
        snap = bench.snapshot
        bench.notes.append(
            f"# chain runs at FINE {bench.chain_presets}; at FINE {bench.preset} "
            f"({bench.placed_by}) {bench.chain_frequency / 1e6:.2f} MHz; at FINE "
            f"{bench.snapshot_fine}: first DIV edge at {snap['first_div'] * 1e9:.3f} ns, "
            f"divider delay {snap['divider_delay'] * 1e12:.0f} ps, REF source to the pin "
            f"{snap['ref_buffer'] * 1e12:.0f} ps and to the PFD's receiver "
            f"{snap['ref_path'] * 1e12:.0f} ps, DIV receiver {snap['div_receiver'] * 1e12:.0f} "
            f"ps; the transistor run starts from its end at {snap['end'] * 1e9:.3f} ns, "
            f"{snap['next_div'] * 1e9:.3f} ns before the next DIV edge")
    bench.notes.append(
        "# lock_error_ps, step_mismatch_pct: run settle, behavioural DCO and divider fitted at "
        "this corner, transistor bias, cpbias, refdac, LDO and TDC, PI filter in Icarus, "
        f"{cycles} reference cycles from {INITIAL_ERROR * 1e12:.0f} ps")
    try:
        settle_figures(bench, cycles, figures, failures)
    except (BenchError, MeasureError) as error:
        problems.append(f"settle run: {error}")
    bench.notes.append(
        "# count_ok, correction_sign_ok, transistor_model_pct, transistor_error_ps, power_mw: "
        "run transistor, every analog block as transistors, started in lock from the end of the "
        f"chain run at FINE {getattr(bench, 'snapshot_fine', '-')} with the filter's preset FINE "
        f"{bench.preset}; {start_note(bench.corner)}")
    if not any(problem.startswith("transistor") for problem in problems):
        try:
            transistor_figures(bench, figures, failures)
        except (BenchError, MeasureError) as error:
            problems.append(f"transistor run: {error}")
    bench.notes.append("# run minutes: " + ", ".join(
        f"{k} {v:.1f}" for k, v in {**bench.blocks.minutes, **bench.minutes}.items()))
    bench.notes.append("# CPU minutes: " + ", ".join(
        f"{k} {v / 60:.1f}" for k, v in {**bench.blocks.cpu, **bench.cpu}.items()))
    bench.notes.append("# Icarus shim time reversals: " + ", ".join(
        f"{k} {v}" for k, v in bench.reversals.items() if k in ("settle", "transistor")))

    print("\n".join(bench.notes))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for problem in problems:
        print(f"loop bench: {problem}", file=sys.stderr)
    expected = ("lock_error_ps", "step_mismatch_pct", "count_ok", "correction_sign_ok",
                "transistor_model_pct", "transistor_error_ps", "power_mw")
    # count_ok and correction_sign_ok are judged by their own rows, so a 0 leaves the settling
    # run's figures standing
    if problems or any(name not in figures for name in expected):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
