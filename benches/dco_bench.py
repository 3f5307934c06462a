"""DCO tuning curves from the refdac transfer and the ldo, dco and lvlshift chain."""

import sys

import numpy as np

from namsan.harness import ROOT, BenchError, Harness
from namsan.measure import MeasureError
from namsan.tuning import (CODES, farthest, fine_steps, frequency_span, interpolate, overlap_min,
                           point_figures, preset, reaches, read_levels, read_points)

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_4"]

BANDS = 16
ENDS = (0, CODES - 1)
INNER = (32, 64, 96)
EDGES = (0, BANDS - 1)

STEPS_PER_PERIOD = 50
PASSES = 3

# Every point times 10 CKV periods from 25 ns after the ring starts, with the ring started so
# that the LDO's load does not step (below). Over 10 periods the crossings scatter by about
# 0.005 %, well under what the fine steps and the overlap need, and the drift figure compares
# the two halves.
PERIODS_TIMED = 10
START = 25e-9

# Margins on a guess: the step resolves 50 points a period up to `faster` times the guess, and
# the stop leaves the timed rises down to `slower` times it.
MARGINS = (1.03, 0.97)
PROBE_MARGINS = (1.2, 0.8)

# First guesses: FINE 0 of every band at tt (GHz), and FINE 127 about 10.6 % above. A point
# that runs faster than its time step allows, or gives too few CKV rises, is run again.
GUESS_TT = (0.6165, 0.6577, 0.7005, 0.7446, 0.7904, 0.8375, 0.8864, 0.9364, 0.9893, 1.0427,
            1.0981, 1.1548, 1.2143, 1.2743, 1.3366, 1.3996)
GUESS_FINE_SPAN = 0.106
GUESS_CORNER = {"ss": 0.7, "ff": 1.38}

# Start of the ring. P1 is held `kick` from the switching point in the operating point, and
# the held ring draws about 16 % more for every 0.1 V that P1 sits lower. We want the LDO to supply
# in the operating point what it supplies on average once the ring runs, since any difference
# sets off the LDO's own ringing, which takes some 40 ns to fall under 0.01 %. The four probe
# points start from the tt kicks of bands 0 and 15 and are run briefly, only to learn the kick
# and the frequency of each corner of the band table. Every later kick follows from the LDO
# currents of points already run.
KICK_TT = {0: -0.19, CODES - 1: -0.07}
KICK_SLOPE = 1.6
PROBE_START = 15e-9


# decks and runs

def matched_kick(point):
    """Kick at which the held ring would have drawn the LDO's running current."""
    return point["kick"] - (point["ldo"] - point["ldo_start"]) / (KICK_SLOPE * point["ring_start"])


class Bench(Harness):
    def __init__(self):
        super().__init__(ROOT / "benches", KIT_CELLS, "dco_cells.spice")
        self.points = {band: {} for band in range(BANDS)}
        self.probes = {band: {} for band in EDGES}

    def simulate(self, jobs):
        # A measurement that finds too few edges is judged by point_figures and run again.
        self.run_all(jobs, parallel=2, allowed=": measure")

    # DAC transfer

    def dac_deck(self):
        lines = []
        for code in range(CODES):
            lines += [f"alter vfine{bit} dc = {((code >> bit) & 1) * self.vdd:g}"
                      for bit in range(7)]
            lines += ["op", f"let code = {code}", "print code v(vref) >> dco_dac.txt",
                      "destroy all"]
        result = self.folder / "dco_dac.txt"
        if result.exists():
            result.unlink()
        return self.deck("dco_dac", "dco_dac.sp", points="\n".join(lines))

    def dac(self):
        self.simulate([self.dac_deck()])
        self.vref = read_levels(self.folder / "dco_dac.txt")
        if self.vref[-1] <= self.vref[0]:
            raise BenchError("VREF does not rise from FINE 0 to 127")
        self.dac_steps = np.diff(self.vref)

    # guesses and starts

    def table_guess(self, band, code):
        return 1e9 * GUESS_TT[band] * (1 + GUESS_FINE_SPAN * code / (CODES - 1))

    def guess(self, band, code):
        """From the band's own ends, else from the table scaled by the probes."""
        own = [self.points[band].get(end) for end in ENDS]
        if None not in own:
            return float(np.interp(self.vref[code], self.vref[list(ENDS)],
                                   [point["f"] for point in own]))
        probes = [self.probes[edge].get(code) for edge in EDGES]
        if None in probes:
            return GUESS_CORNER.get(self.corner[:2].lower(), 1.0) * self.table_guess(band, code)
        ratios = [probe["f"] / self.table_guess(edge, code) for edge, probe in zip(EDGES, probes)]
        return float(np.interp(band, EDGES, ratios)) * self.table_guess(band, code)

    def kick(self, band, code):
        """Kick from the band's own ends, else from the probes, else from tt."""
        own = [self.points[band].get(end) for end in ENDS]
        if None not in own:
            return float(np.interp(self.vref[code], self.vref[list(ENDS)],
                                   [matched_kick(point) for point in own]))
        probes = [self.probes[edge].get(code) for edge in EDGES]
        if None in probes:
            return KICK_TT[code]
        return float(np.interp(band, EDGES, [matched_kick(probe) for probe in probes]))

    # chain

    def chain_deck(self, name, points, start, periods):
        """One deck for a list of (band, code, kick, guess, faster, slower) points."""
        half = self.vdd / 2
        vreg = float(np.mean(self.vref[list(ENDS)]))
        lines, kick = [], None
        for index, (band, code, point_kick, guess, faster, slower) in enumerate(points):
            step = 1 / (STEPS_PER_PERIOD * faster * guess)
            stop = start + (periods + 1.5) / (slower * guess)
            lines.append(f"* band {band}, FINE {code}")
            # A new .ic needs reset, which rebuilds the circuit (about 0.5 s) and clears the
            # save list.
            if kick is not None:
                lines += [f"alterparam kick = {point_kick:.4f}", "reset"]
            kick = point_kick
            lines.append("save v(ckv) v(vreg) i(vring) i(vldo)")
            lines.append(f"alter vref dc = {self.vref[code]:.6f}")
            lines += [f"alter vb{bit} dc = {((band >> bit) & 1) * self.vdd:g}" for bit in range(4)]
            lines += [
                f"tran 10p {stop:.4e} 0 {step:.4e}",
                "let first = -1", "let middle = -1", "let last = -1", "let fall = -1",
                "let iring = -1", "let vregavg = -1", "let ildo = 1",
                f"meas tran first when v(ckv)={half:g} rise=1 td={start:g}",
                f"meas tran middle when v(ckv)={half:g} rise={periods // 2 + 1} td={start:g}",
                f"meas tran last when v(ckv)={half:g} rise={periods + 1} td={start:g}",
                f"meas tran fall when v(ckv)={half:g} fall=1 td=$&first",
                "meas tran iring avg i(vring) from=$&first to=$&last",
                "meas tran vregavg avg v(vreg) from=$&first to=$&last",
                "meas tran ildo avg i(vldo) from=$&first to=$&last",
                "let ringstart = i(vring)[0]",
                "let ldostart = -i(vldo)[0]",
                "let ldoavg = -ildo",
                f"echo \"{index} $&first $&middle $&last $&fall $&iring $&vregavg $&ringstart "
                f"$&ldostart $&ldoavg\" >> {name}.txt",
                "destroy all",
            ]
        result = self.folder / f"{name}.txt"
        if result.exists():
            result.unlink()
        return self.deck(name, "dco_chain.sp", vref=f"{self.vref[0]:.6f}", vreg=f"{vreg:.4f}",
                         kick=f"{points[0][2]:.4f}", band3="0", band2="0", band1="0", band0="0",
                         points="\n".join(lines))

    def split(self, plan, start, periods):
        """Two decks of about equal time steps."""
        def cost(point):
            _, _, _, guess, faster, slower = point
            return (start + (periods + 1.5) / (slower * guess)) * faster * guess
        decks = [[], []]
        for point in sorted(plan, key=cost, reverse=True):
            min(decks, key=lambda deck: sum(map(cost, deck))).append(point)
        return [deck for deck in decks if deck]

    def measure(self, name, points, start, margins, store):
        """Run (band, code) points into store, again with a better guess where one missed."""
        faster, slower = margins
        guesses = {point: self.guess(*point) for point in points}
        kicks = {point: self.kick(*point) for point in points}
        for attempt in range(PASSES):
            plan = [(band, code, kicks[band, code], guesses[band, code], faster, slower)
                    for band, code in points]
            decks = self.split(plan, start, PERIODS_TIMED)
            jobs = [self.chain_deck(f"{name}{attempt}_{index}", deck, start, PERIODS_TIMED)
                    for index, deck in enumerate(decks)]
            self.simulate(jobs)
            again = []
            for (job, _), deck in zip(jobs, decks):
                rows = read_points(self.folder / f"{job}.txt", len(deck), extra=3)
                for (band, code, kick, guess, _, _), row in zip(deck, rows):
                    # The first rise is interpolated inside the step that crosses td, so it can
                    # read up to one step before the start.
                    step = 1 / (STEPS_PER_PERIOD * faster * guess)
                    figures = point_figures(row[:6], start - step, PERIODS_TIMED)
                    if figures and figures["f"] <= faster * guess:
                        if min(row[6:]) <= 0:
                            raise BenchError(f"band {band} FINE {code}: a start current is not "
                                             f"positive: {row[6:]}")
                        figures.update(kick=kick, ring_start=row[6], ldo_start=row[7],
                                       ldo=row[8])
                        store[band][code] = figures
                    else:
                        again.append((band, code))
                        guesses[band, code] = figures["f"] if figures else slower * guess / 2
            if not again:
                return
            points = again
        raise BenchError("no clean point for " + ", ".join(
            f"band {band} FINE {code}" for band, code in points))

    def chain(self):
        probes = [(band, code) for band in EDGES for code in ENDS]
        self.measure("dco_probe", probes, PROBE_START, PROBE_MARGINS, self.probes)
        ends = [(band, code) for band in range(BANDS) for code in ENDS]
        self.measure("dco_ends", ends, START, MARGINS, self.points)
        ends = {band: [self.points[band][code]["f"] for code in ENDS] for band in range(BANDS)}
        self.used = [band for band in range(BANDS) if reaches(ends[band])]
        inner = [(band, code) for band in self.used for code in INNER]
        if inner:
            self.measure("dco_inner", inner, START, MARGINS, self.points)

    # tuning table and figures

    def curves(self):
        table = []
        for band in range(BANDS):
            codes = sorted(self.points[band])
            table.append(interpolate(self.vref[codes],
                                     [self.points[band][code]["f"] for code in codes], self.vref))
        return np.array(table)

    def report(self):
        curves = self.curves()
        step_max, step_min = fine_steps(curves, self.used)
        band, code = preset(curves)
        codes = sorted(self.points[band])
        currents = [self.points[band][measured]["current"] for measured in codes]
        ring = float(np.interp(self.vref[code], self.vref[codes], currents))
        low, high = max(code - 1, 0), min(code + 1, CODES - 1)
        kdco = (curves[band][high] - curves[band][low]) / (high - low)
        every = [point for band_points in self.points.values() for point in band_points.values()]
        duty = farthest([point["duty"] for point in every], 50)
        drift = farthest([point["drift"] for point in every])
        f_low, f_high = frequency_span(curves)

        with open(self.folder / "tuning.csv", "w") as handle:
            handle.write("band,fine,vref_v,f_ghz\n")
            for band_index in range(BANDS):
                for fine in range(CODES):
                    handle.write(f"{band_index},{fine},{self.vref[fine]:.6f},"
                                 f"{curves[band_index][fine] / 1e9:.6f}\n")
        with open(self.folder / "points.csv", "w") as handle:
            handle.write("band,fine,vref_v,f_ghz,vreg_v,duty_pct,ring_ma\n")
            for band_index in range(BANDS):
                for fine, point in sorted(self.points[band_index].items()):
                    handle.write(f"{band_index},{fine},{self.vref[fine]:.6f},"
                                 f"{point['f'] / 1e9:.6f},{point['vreg']:.5f},"
                                 f"{point['duty']:.3f},{point['current'] * 1e3:.4f}\n")

        figures = dict(
            f_low_ghz=f_low / 1e9,
            f_high_ghz=f_high / 1e9,
            overlap_min_pct=overlap_min(curves),
            step_max_mhz=step_max / 1e6,
            step_min_mhz=step_min / 1e6,
            kdco_mhz_per_lsb=kdco / 1e6,
            ring_ma=ring * 1e3,
            ckv_duty_pct=duty,
            preset_band=band,
            preset_fine=code,
            bands_used=len(self.used),
            vref0_v=self.vref[0],
            vref127_v=self.vref[-1],
            dac_step_min_mv=self.dac_steps.min() * 1e3,
            dac_step_max_mv=self.dac_steps.max() * 1e3,
            drift_max_pct=100 * drift,
            sim_minutes=sum(self.minutes.values()),
        )
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")


def main():
    try:
        bench = Bench()
        bench.dac()
        bench.chain()
        bench.report()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
