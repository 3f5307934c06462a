"""Closed-loop bench: DCO and divider fit, settling run, and ten transistor cycles in lock."""

import argparse
import subprocess
import sys
from string import Template

import numpy as np

from namsan import measure
from namsan.harness import ROOT, BenchError, Harness

TEMPLATES = ROOT / "loop"

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 22
F_TARGET = N_DIV * F_REF
LOOP_GAIN = 0.08
SETTLE_CYCLES = 80
TRANSISTOR_CYCLES = 10
INITIAL_ERROR = 200e-12
REF_DELAY = 9e-9
VREG_MID = 1.30
# FINE codes of the tuning-chain fit, and the part of each run after the LDO has recovered
# from the ring's start. Frequency is linear in FINE to well under a code over the range.
CHAIN_CODES = np.array([32, 96])
CHAIN_STOP = 36e-9
CHAIN_FROM = 26e-9
# Detector step near zero at tt, from the tdc bench. The gain trim takes it in place of the
# nominal t_res because the detector's code, not the design value, drives the filter.
DETECTOR_STEP = 10.5e-12
SYNC_FALL = 3e-9
# bias settles in the first microsecond of the DAC fit, then a code every 0.5 us
DAC_CODES = np.array([0, 32, 64, 96, 127])
DAC_BOUNDS = [0, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6]
# Time step limits: that of the tdc bench in the settling run (its ring is an integrator with
# no GHz waveform), 50 a DCO cycle in the transistor run and the chain fit
SETTLE_STEP = 400e-12
TRANSISTOR_STEP = 1 / F_TARGET / 50
TRANSISTOR_OFFSET = 150e-12
# The switched-capacitor reference takes microseconds to reach its periodic state, so it is
# run once alone and the loop runs start from its node voltages
CPBIAS_NODES = ["X", "VH", "G", "GZ", "GF", "D1", "TAIL"]
CPBIAS_CYCLES = 250
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16"]

# Next stages of the ring in the band search, lighter than in analog_top
LIGHT_STAGES = """* next stages, light: band search only
xl1 CKV 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
xl2 CKVB 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
Cw_CKV CKV 0 45f"""

# detector and PI filter of the settling run
TDC_LINE = "xtdc VDD 0 REF DIV IB_CP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC tdc"
FILTER = """.model filter d_cosim simulation="ivlng" delay=1p
+ sim_args=["$vvp" "+kp=$kp" "+ki=$ki" "+preset=$preset"]
ain [REF RSTNs ENABLEs LOADs EOC CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [dref drstn denable dload deoc dc6 dc5 dc4 dc3 dc2 dc1 dc0] tologic
afilter [dref drstn denable dload deoc dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [df6 df5 df4 df3 df2 df1 df0] filter
aout [df6 df5 df4 df3 df2 df1 df0] [FINE6s FINE5s FINE4s FINE3s FINE2s FINE1s FINE0s] toanalog"""
TRANSISTOR_LINES = {
    "cpbias": "xcpbias VDD 0 EN REF IB_BIAS_CP IB_CP cpbias",
    "refdac": "xrefdac VDD 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 VREF refdac",
    "ldo": "xldo VDD 0 EN IB_LDO VREF VREG ldo",
}


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


class Bench(Harness):
    def __init__(self):
        super().__init__(TEMPLATES, KIT_CELLS, "loop_cells.spice")
        self.reversals = {}

    def simulate(self, *jobs):
        # The Icarus shim reports a time reversal when ngspice rejects a step that the logic
        # had already passed; it is counted in the notes, not taken as a failure.
        failures = self.run(jobs, parallel=2, allowed=": time reversal")
        for name in [job[0] for job in jobs]:
            self.reversals[name] = self.logs.get(name, "").count("time reversal")
        return failures

    def simulate_all(self, *jobs):
        failures = self.simulate(*jobs)
        if failures:
            raise BenchError("; ".join(failures.values()))

    def waves(self, name, names):
        return measure.read_wrdata(self.folder / f"{name}.dat", names)

    # a. fit of the tuning chain and divider at this corner

    def fit(self):
        self.search_band()
        self.simulate_all(self.dac_deck())
        self.dac_result()
        self.fit_chain()

    def cpbias_deck(self):
        nodes = " ".join(f"xcpbias.{node}" for node in CPBIAS_NODES)
        return self.deck("fit_cpbias", "fit_cpbias.sp", nodes=nodes,
                                       stop=f"{CPBIAS_CYCLES * T_REF + 9e-9:.4e}")

    def cpbias_result(self):
        """Node voltages of the settled current reference, taken at a REF edge."""
        t, w = self.waves("fit_cpbias", CPBIAS_NODES)
        end = (CPBIAS_CYCLES - 1) * T_REF + 9e-9
        early = end - 20 * T_REF
        self.cpbias_ic = {}
        for node in CPBIAS_NODES:
            value, before = (measure.sample_at(t, w[node], [moment])[0] for moment in (end, early))
            if abs(value - before) > 5e-3:
                raise BenchError(f"cpbias node {node} still moves: {before:.4f} to {value:.4f} V")
            self.cpbias_ic[node] = value

    def cpbias_ics(self, prefix):
        return " ".join(f"v({prefix}xcpbias.{node})={value:.5f}"
                        for node, value in self.cpbias_ic.items())

    def search_band(self):
        """Band nearest the target on an ideal VREG at mid range, as a start for the chain fit."""
        lines = []
        for band in range(16):
            lines += self.ring_step(band, VREG_MID, f"fit_band{band}")
        bands = self.deck("fit_bands", "fit_dco.sp", runs="\n".join(lines), stages=LIGHT_STAGES)
        self.simulate_all(bands, self.cpbias_deck())
        self.cpbias_result()
        results = np.array([self.ring_result(f"fit_band{band}") for band in range(16)])
        self.band_freq, self.band_current = results[:, 0], results[:, 1]
        self.band = int(np.argmin(np.abs(self.band_freq - F_TARGET)))

    def dac_deck(self):
        sources = []
        for k in range(7):
            points = []
            for step, code in enumerate(DAC_CODES):
                level = ((code >> (6 - k)) & 1) * self.vdd
                points += [f"{DAC_BOUNDS[step] + 1e-9:.4e} {level:g}",
                           f"{DAC_BOUNDS[step + 1]:.4e} {level:g}"]
            sources.append(f"vfine{6 - k} FINE{6 - k}s 0 PWL({' '.join(points)})")
        if hasattr(self, "band_current"):
            load = self.band_current[self.band]
        else:
            load = float(np.polyval(self.i_of_v, self.vreg_target))
        return self.deck("fit_dac", "fit_dac.sp", fine="\n".join(sources),
                                    load=f"{load:.4e}")

    def dac_result(self):
        t, w = self.waves("fit_dac", ["vref", "vreg"])
        self.vreg_codes = np.array([measure.sample_at(t, w["vreg"], [end - 0.05e-6])[0]
                                    for end in DAC_BOUNDS[1:]])
        if np.any(np.diff(self.vreg_codes) <= 0):
            raise BenchError(f"VREG not monotonic in FINE: {self.vreg_codes}")
        self.dac = np.polyfit(DAC_CODES, self.vreg_codes, 2)

    def check_preset(self):
        if not 8 <= self.preset <= 119:
            raise BenchError(f"preset FINE {self.preset} is at the edge of the range")

    def set_gain(self):
        # gain trim: G = kp (K_dco / f_ref) (T_dco / t_step), ki = kp / 64
        kp = LOOP_GAIN / (self.k_dco / F_REF * (1 / F_TARGET) / DETECTOR_STEP)
        self.kp = int(round(kp * 65536))
        self.ki = int(round(kp * 65536 / 64))
        if not 0 < self.kp < 65536:
            raise BenchError(f"kp {kp:.4f} out of range for K_dco {self.k_dco:.4g} Hz")

    def fit_chain(self):
        """Frequency against FINE through refdac, LDO, ring and level shifter as in analog_top.

        The ring on the transistor LDO runs about 1 % slower than on an ideal VREG of the same
        mean, so the preset, K_dco and the settling run's DCO model all come from these runs.
        One band step is tried when the target falls outside the FINE range.
        """
        for attempt in range(2):
            self.simulate_all(*[self.chain_deck(code) for code in CHAIN_CODES])
            rows = np.array([self.chain_point(code) for code in CHAIN_CODES])
            freq = rows[:, 0]
            if np.any(np.diff(freq) <= 0):
                raise BenchError(f"band {self.band}: frequency falls with FINE: {freq}")
            fine = np.arange(128)
            f_of_code = np.polyfit(CHAIN_CODES, freq, 1)
            self.preset = int(np.argmin(np.abs(np.polyval(f_of_code, fine) - F_TARGET)))
            if 8 <= self.preset <= 119 or attempt:
                break
            self.band += 1 if self.preset > 119 else -1
            if not 0 <= self.band <= 15:
                break
        self.check_preset()
        self.chain = rows
        self.k_dco = float(np.polyval(np.polyder(f_of_code), self.preset))
        at_preset = [float(np.polyval(np.polyfit(CHAIN_CODES, column, 1), self.preset))
                     for column in rows.T]
        self.vreg_target, self.first_div, self.divider_delay = (at_preset[k] for k in (1, 3, 4))
        self.f_of_v = np.concatenate([[0], np.polyfit(rows[:, 1], freq, 1)])
        self.i_of_v = np.polyfit(rows[:, 1], rows[:, 2], 1)
        self.set_gain()

    def chain_deck(self, code):
        name = f"fit_chain{code}"
        values = bits(code, 7)
        fine = "\n".join(f"vfine{6 - k} FINE{6 - k}s 0 {values[k] * self.vdd:g}"
                         for k in range(7))
        fine_ic = " ".join(f"v(FINE{6 - k})={values[k] * self.vdd:g}" for k in range(7))
        return self.deck(
            name, "fit_chain.sp", run=name, fine=fine, fine_ic=fine_ic,
            vreg=f"{np.polyval(self.dac, code):.6f}",
            band=self.logic(bits(self.band, 4), "band"), count=self.logic(bits(N_DIV, 5), "n"),
            sync_fall=f"{SYNC_FALL:.4e}", step=f"{TRANSISTOR_STEP:.4e}", stop=f"{CHAIN_STOP:.4e}")

    def chain_point(self, code):
        """Frequency, mean VREG, ring current, first DIV edge and CKV-to-DIV delay."""
        name = f"fit_chain{code}"
        t, w = self.waves(name, ["ckv", "div", "vreg", "pass"])
        ckv = measure.rising_edges(t, w["ckv"], self.vdd / 2)
        div = measure.rising_edges(t, w["div"], self.vdd / 2)
        div = div[div > SYNC_FALL]
        if div.size < 1:
            raise BenchError(f"{name}: no DIV edge after SYNC")
        late = ckv[ckv > CHAIN_FROM]
        if late.size < 8:
            raise BenchError(f"{name}: the ring did not oscillate")
        freq = measure.frequency(late)
        vreg = measure.mean_between(t, w["vreg"], late[0], late[-1])
        current = measure.mean_between(t, w["pass"], late[0], late[-1])
        before = ckv[np.searchsorted(ckv, div[-1]) - 1]
        return freq, vreg, abs(current), div[0], div[-1] - before

    def ring_step(self, band, vreg, name):
        values = bits(band, 4)
        lines = [f"alter vband{3 - k} dc={values[k] * self.vdd:g}" for k in range(4)]
        lines += [f"alter vreg dc={vreg:.6f}",
                  f"tran {1 / F_TARGET / 50:.4e} 16n",
                  f"wrdata {name}.dat v(ckv) i(vreg)"]
        return lines

    def ring_result(self, name):
        t, w = self.waves(name, ["ckv", "current"])
        edges = measure.rising_edges(t, w["ckv"], self.vdd / 2)
        edges = edges[edges > 6e-9]
        if edges.size < 4:
            raise BenchError(f"{name}: the ring did not oscillate")
        span = (edges[0] <= t) & (t <= edges[-1])
        current = -np.trapezoid(w["current"][span], t[span]) / (edges[-1] - edges[0])
        return (edges.size - 1) / (edges[-1] - edges[0]), current

    def logic(self, values, name):
        return "\n".join(f"v{name}{len(values) - 1 - k} {name.upper()}{len(values) - 1 - k}s 0 "
                         f"{values[k] * self.vdd:g}" for k in range(len(values)))

    # b. settling run with the fitted DCO and divider

    def settle_deck(self, cycles):
        phase = 1 - F_REF * (REF_DELAY + INITIAL_ERROR) + F_REF * self.divider_delay
        blocks = "\n".join(TRANSISTOR_LINES[b] for b in ("cpbias", "refdac", "ldo"))
        return self.deck(
            "settle", "settle.sp", blocks=blocks,
            preset=self.preset, kp=self.kp, ki=self.ki,
            fc=f"{np.polyval(self.f_of_v, self.vreg_target):.6e}",
            kv=f"{np.polyval(np.polyder(self.f_of_v), self.vreg_target):.6e}",
            kq=f"{self.f_of_v[0]:.6e}", vc=f"{self.vreg_target:.6f}",
            iload=f"{np.polyval(self.i_of_v, self.vreg_target):.6e}",
            gload=f"{self.i_of_v[0]:.6e}", delay=f"{self.divider_delay:.6e}",
            phase=f"{phase % 1:.6f}", ref_delay=f"{REF_DELAY:.4e}",
            fine_ic=self.fine_ic() + " " + self.cpbias_ics(""),
            stop=f"{(cycles + 0.5) * T_REF:.6e}", step=f"{SETTLE_STEP:.4e}",
            detector=TDC_LINE,
            logic=Template(FILTER).substitute(vvp=ROOT / "build/cosim/pi_filter.vvp",
                                              kp=self.kp, ki=self.ki, preset=self.preset))

    def settle_result(self):
        names = ["ref", "div", "vreg"] + [f"fine{k}" for k in reversed(range(7))]
        names += ["eoc"] + [f"code{k}" for k in reversed(range(7))]
        t, w = self.waves("settle", names)
        errors, ref = self.detector_errors(t, w)
        fine = measure.bus_value([measure.sample_at(t, w[f"fine{k}"], ref + 1e-9)
                                  for k in reversed(range(7))], self.vdd)
        code = measure.bus_value([measure.sample_at(t, w[f"code{k}"], ref)
                                  for k in reversed(range(7))], self.vdd)
        np.savetxt(self.folder / "settle_cycles.txt",
                   np.column_stack([ref, errors, fine, code]), header="t_ref_s error_s fine code")
        # the code read at a REF edge is the conversion of the edge before
        near = np.abs(errors[:-1]) < 0.3e-9
        if np.ptp(errors[:-1][near]) > 50e-12:
            self.detector_step = 1 / np.polyfit(errors[:-1][near], code[1:][near], 1)[0]
        return measure.peak_to_peak(errors, last=10)

    def fine_ic(self):
        return " ".join(f"v(FINE{6 - k})={level * self.vdd:g}"
                        for k, level in enumerate(bits(self.preset, 7)))

    def detector_errors(self, t, w):
        ref = measure.rising_edges(t, w["ref"], self.vdd / 2)
        div = measure.rising_edges(t, w["div"], self.vdd / 2)
        if ref.size < 3 or div.size < 3:
            raise BenchError("too few REF or DIV edges")
        ref = ref[(ref > div[0] - T_REF / 2) & (ref < div[-1] + T_REF / 2)]
        return measure.time_errors(ref, div, T_REF), ref

    # c. ten cycles with every analog block as transistors

    def transistor_deck(self):
        # SYNC, the ring's kick and the VREG start are those of the chain fit, so the first DIV
        # edge comes at the same time here and REF can be placed against it
        ref_delay = self.first_div - TRANSISTOR_OFFSET
        return self.deck(
            "transistor", "transistor.sp", vreg=f"{np.polyval(self.dac, self.preset):.6f}",
            fine_ic=self.fine_ic() + " " + self.cpbias_ics("xtop."),
            band=self.logic(bits(self.band, 4), "band"),
            count=self.logic(bits(N_DIV, 5), "n"), preset=self.preset, kp=self.kp, ki=self.ki,
            sync_fall=f"{SYNC_FALL:.4e}", ref_delay=f"{ref_delay:.4e}",
            load_end=f"{ref_delay + 5e-9:.4e}", step=f"{TRANSISTOR_STEP:.4e}",
            stop=f"{ref_delay + (TRANSISTOR_CYCLES + 0.5) * T_REF:.6e}")

    def transistor_result(self):
        names = ["ref", "div", "ckv", "supply", "vreg", "eoc"]
        names += [f"code{k}" for k in reversed(range(7))]
        names += [f"fine{k}" for k in reversed(range(7))]
        t, w = self.waves("transistor", names)
        errors, ref = self.detector_errors(t, w)
        div = measure.rising_edges(t, w["div"], self.vdd / 2)
        ckv = measure.rising_edges(t, w["ckv"], self.vdd / 2)
        counts = measure.edges_between(ckv, div)
        code = measure.bus_value([measure.sample_at(t, w[f"code{k}"], ref)
                                  for k in reversed(range(7))], self.vdd)
        fine = measure.bus_value([measure.sample_at(t, w[f"fine{k}"], ref + 1e-9)
                                  for k in reversed(range(7))], self.vdd)
        span = (t >= ref[0]) & (t <= ref[-1])
        power = -self.vdd * np.trapezoid(w["supply"][span], t[span]) / (ref[-1] - ref[0])
        np.savetxt(self.folder / "transistor_cycles.txt",
                   np.column_stack([ref, errors, code, fine]),
                   header="t_ref_s error_s code fine")
        # The detector must read on the side of the first error, and FINE must move to undo
        # it (up when DIV is late). code[0] is sampled before the first conversion.
        side = np.sign(errors[0])
        sign_ok = int(side * (np.median(code[1:]) - 64) > 0
                      and side * (np.mean(fine[1:]) - self.preset) > 0)
        return dict(count_ok=int(np.all(counts == N_DIV)), correction_sign_ok=sign_ok,
                    transistor_error_ps=measure.peak_to_peak(errors) * 1e12,
                    power_mw=power * 1e3, counts=counts, code=code, fine=fine)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES,
                        help="reference cycles of the settling run")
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
        decks = [bench.settle_deck(args.cycles)]
        decks.append(bench.transistor_deck())
        failures = bench.simulate(*decks)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # each run's figures stand alone, so one failed run still leaves the other's
    figures, notes = {}, []
    parts = [f"transistor {b}" for b in ("tdc", "bias", "cpbias", "refdac", "ldo")]
    if hasattr(bench, "chain"):
        points = [f"FINE {code} {row[0] / 1e6:.2f} MHz at VREG {row[1]:.4f} V and "
                  f"{row[2] * 1e3:.3f} mA" for code, row in zip(CHAIN_CODES, bench.chain)]
        notes.append(f"# tuning chain at {bench.corner} (refdac, LDO, ring, level shifter and "
                     f"divider as transistors), band {bench.band}: {', '.join(points)}")
    notes.append(f"# fit at {bench.corner}: band {bench.band}, preset FINE {bench.preset}, "
                 f"VREG {bench.vreg_target:.4f} V, K_dco {bench.k_dco / 1e6:.3f} MHz a code, "
                 f"kp {bench.kp / 65536:.4f}, divider delay {bench.divider_delay * 1e12:.0f} ps")
    notes.append("# lock_error_ps: run settle, behavioural DCO and divider fitted at this "
                 f"corner, {', '.join(parts)}, {args.cycles} reference cycles from "
                 f"{INITIAL_ERROR * 1e12:.0f} ps")
    try:
        if "settle" in failures:
            raise BenchError(failures["settle"])
        figures["lock_error_ps"] = bench.settle_result() * 1e12
        if hasattr(bench, "detector_step"):
            notes.append(f"# settle run: detector step {bench.detector_step * 1e12:.1f} ps within "
                         f"+-0.3 ns, gain trim taken with {DETECTOR_STEP * 1e12:.1f} ps")
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench: settle run failed: {error}", file=sys.stderr)
    if len(decks) > 1:
        notes.append("# count_ok, correction_sign_ok, transistor_error_ps, power_mw: run "
                     "transistor, every analog block as transistors, started in lock with REF "
                     f"leading by {TRANSISTOR_OFFSET * 1e12:.0f} ps")
        try:
            if "transistor" in failures:
                raise BenchError(failures["transistor"])
            result = bench.transistor_result()
            notes.append("# transistor run: " + ", ".join(
                f"{label} {[int(value) for value in result[key]]}"
                for label, key in (("DIV counts", "counts"), ("CODE", "code"), ("FINE", "fine"))))
            for name in ("count_ok", "correction_sign_ok", "transistor_error_ps", "power_mw"):
                figures[name] = result[name]
        except (BenchError, measure.MeasureError) as error:
            print(f"loop bench: transistor run failed: {error}", file=sys.stderr)
    notes.append("# run minutes: " + ", ".join(f"{k} {v:.1f}" for k, v in bench.minutes.items()))
    notes.append("# Icarus shim time reversals: " + ", ".join(
        f"{k} {v}" for k, v in bench.reversals.items() if k in ("settle", "transistor")))

    print("\n".join(notes))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if len(figures) == 1 + 4 * (len(decks) > 1) else 1


if __name__ == "__main__":
    sys.exit(main())
