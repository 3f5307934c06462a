"""DCO tuning curves from the refdac transfer and the ldo, dco and lvlshift chain."""

import sys

import numpy as np

from namsan.harness import ROOT, BenchError, Harness
from namsan.measure import MeasureError
from namsan.tuning import (CODES, PERIODS, SETTLE, farthest, fine_steps, frequency_span,
                           interpolate, overlap_min, point_figures, preset, reaches, read_levels,
                           read_points)

KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_4"]

BANDS = 16
ENDS = (0, CODES - 1)
INNER = (32, 64, 96)

STEPS_PER_PERIOD = 50
PASSES = 3
# First guess of each band's frequency, from tt with an ideal VREG. A point that runs faster than
# its time step allows, or gives fewer than 21 CKV rises, is run again from a better guess.
GUESS_BAND0 = 0.65e9
GUESS_BAND15 = 1.47e9
GUESS_CORNER = {"ss": 0.7, "ff": 1.35}
FASTER = 1.2
SLOWER = 0.8


# decks and runs

class Bench(Harness):
    def __init__(self):
        super().__init__(ROOT / "benches", KIT_CELLS, "dco_cells.spice")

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

    # chain

    def guess(self, band):
        scale = GUESS_CORNER.get(self.corner[:2].lower(), 1.0)
        return scale * GUESS_BAND0 * (GUESS_BAND15 / GUESS_BAND0) ** (band / (BANDS - 1))

    def chain_deck(self, band, codes, guesses):
        levels = {f"band{bit}": f"{((band >> bit) & 1) * self.vdd:g}" for bit in range(4)}
        half = self.vdd / 2
        vreg = float(np.mean(self.vref[list(codes)]))
        name = f"dco_band{band}"
        lines = []
        for index, (code, guess) in enumerate(zip(codes, guesses)):
            step = 1 / (STEPS_PER_PERIOD * FASTER * guess)
            stop = SETTLE + (PERIODS + 1.5) / (SLOWER * guess)
            lines += [
                f"* FINE {code}",
                f"alter vref dc = {self.vref[code]:.6f}",
                f"tran 10p {stop:.4e} 0 {step:.4e}",
                "let rise1 = -1", "let rise11 = -1", "let rise21 = -1", "let fall1 = -1",
                "let iring = -1", "let vregavg = -1",
                f"meas tran rise1 when v(ckv)={half:g} rise=1 td={SETTLE:g}",
                f"meas tran rise11 when v(ckv)={half:g} rise=11 td={SETTLE:g}",
                f"meas tran rise21 when v(ckv)={half:g} rise=21 td={SETTLE:g}",
                f"meas tran fall1 when v(ckv)={half:g} fall=1 td=$&rise1",
                "meas tran iring avg i(vring) from=$&rise1 to=$&rise21",
                "meas tran vregavg avg v(vreg) from=$&rise1 to=$&rise21",
                f"echo \"{index} $&rise1 $&rise11 $&rise21 $&fall1 $&iring $&vregavg\" >> {name}.txt",
                "destroy all",
            ]
        result = self.folder / f"{name}.txt"
        if result.exists():
            result.unlink()
        deck = self.deck(name, "dco_chain.sp", band=band, vref=f"{self.vref[codes[0]]:.6f}",
                         vreg=f"{vreg:.4f}", switch=f"{vreg / 2:.4f}", kick=f"{vreg / 2 + 0.2:.4f}",
                         points="\n".join(lines), **levels)
        return deck

    def measure(self, plan):
        """Run every band's points, again with a better guess where the first one missed."""
        for attempt in range(PASSES):
            jobs = [self.chain_deck(band, codes, guesses) for band, (codes, guesses) in plan.items()]
            self.simulate(jobs)
            again = {}
            for band, (codes, guesses) in plan.items():
                rows = read_points(self.folder / f"dco_band{band}.txt", len(codes))
                retry = []
                for code, guess, row in zip(codes, guesses, rows):
                    figures = point_figures(row)
                    if figures and figures["f"] <= FASTER * guess:
                        self.points[band][code] = figures
                    else:
                        retry.append((code, figures["f"] if figures else SLOWER * guess / 2))
                if retry:
                    again[band] = ([code for code, _ in retry], [guess for _, guess in retry])
            if not again:
                return
            plan = again
        raise BenchError("no clean point for band(s) " + ", ".join(str(band) for band in plan))

    def chain(self):
        self.points = {band: {} for band in range(BANDS)}
        self.measure({band: (list(ENDS), [0.95 * self.guess(band), 1.05 * self.guess(band)])
                      for band in range(BANDS)})
        ends = {band: [self.points[band][code]["f"] for code in ENDS] for band in range(BANDS)}
        self.used = [band for band in range(BANDS) if reaches(ends[band])]
        plan = {}
        for band in self.used:
            guesses = [float(np.interp(self.vref[code], self.vref[list(ENDS)], ends[band]))
                       for code in INNER]
            plan[band] = (list(INNER), guesses)
        if plan:
            self.measure(plan)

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
