"""DCO tuning curves from the refdac transfer and the ldo, dco and lvlshift chain."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from kit_cells import write_kit_cells  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches"
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_4"]

CODES = 128
BANDS = 16
ENDS = (0, CODES - 1)
INNER = (32, 64, 96)
F_LOW = 0.9e9
F_HIGH = 1.1e9

# DAC run: bias settles in the first microsecond, then one code every 300 ns
DAC_START = 1e-6
DAC_CODE_TIME = 300e-9
DAC_EDGE = 1e-9
DAC_STEP = 5e-9
# largest drift over a code's last half, in LSB
DAC_SETTLED = 0.05

# chain runs
# The LDO dips by about 25 mV when the ring starts, is back by 25 ns and then overshoots by a
# few mV until near 50 ns. Timing from 30 ns read the frequency up to 0.5 % high, so the
# 20 periods are timed from 45 ns.
SETTLE = 45e-9
PERIODS = 20
STEPS_PER_PERIOD = 50
PASSES = 3
# First guess of each band's frequency, from tt with an ideal VREG. A point that runs faster than
# its time step allows, or gives fewer than 21 CKV rises, is run again from a better guess.
GUESS_BAND0 = 0.65e9
GUESS_BAND15 = 1.47e9
GUESS_CORNER = {"ss": 0.7, "ff": 1.35}
FASTER = 1.2
SLOWER = 0.8


class BenchError(RuntimeError):
    pass


# measurement

def dac_levels(time_points, vref, start=DAC_START, code_time=DAC_CODE_TIME, codes=CODES):
    """VREF at the end of every code window, and its drift over the window's second half.

    Both come from averages over a fifth of the window, because trap rings by a fraction of an
    LSB from one time step to the next at the DAC's long steps.
    """
    time_points = np.asarray(time_points, float)
    vref = np.asarray(vref, float)
    if time_points.size < 2 or time_points.size != vref.size or not np.all(np.isfinite(vref)):
        raise BenchError("DAC waveform is empty or garbled")
    begins = start + code_time * np.arange(codes)
    if begins[-1] + code_time > time_points[-1] * (1 + 1e-9):
        raise BenchError("DAC run stopped before the last code")
    share = np.linspace(0, 0.2, 101)

    def average(offset):
        grid = begins[:, None] + (offset + share[None, :]) * code_time
        return np.interp(grid, time_points, vref).mean(axis=1)

    levels = average(0.78)
    return levels, levels - average(0.48)


def interpolate(vref_points, f_points, vref_codes):
    """f at every code, piecewise linear in VREF through the measured points."""
    vref_points = np.asarray(vref_points, float)
    f_points = np.asarray(f_points, float)
    if vref_points.size < 2 or vref_points.size != f_points.size:
        raise BenchError("a band needs two or more measured points")
    if not (np.all(np.isfinite(vref_points)) and np.all(np.isfinite(f_points))):
        raise BenchError("a measured point is not a number")
    order = np.argsort(vref_points)
    if np.any(np.diff(vref_points[order]) <= 0):
        raise BenchError("two measured points share a VREF")
    vref_codes = np.asarray(vref_codes, float)
    if vref_codes.min() < vref_points.min() - 1e-9 or vref_codes.max() > vref_points.max() + 1e-9:
        raise BenchError("a code lies outside the measured VREF span")
    return np.interp(vref_codes, vref_points[order], f_points[order])


def overlap_min(curves):
    """Least overlap of adjacent bands in %, against the wider of the two spans."""
    if any(curve[-1] <= curve[0] for curve in curves):
        raise BenchError("a band does not rise from FINE 0 to 127")
    worst = math.inf
    for low, high in zip(curves[:-1], curves[1:]):
        span = max(low[-1] - low[0], high[-1] - high[0])
        worst = min(worst, 100 * (low[-1] - high[0]) / span)
    return worst


def reaches(curve, f_low=F_LOW, f_high=F_HIGH):
    return min(curve[0], curve[-1]) <= f_high and max(curve[0], curve[-1]) >= f_low


def fine_steps(curves, used):
    if not used:
        raise BenchError("no band reaches 0.9 to 1.1 GHz")
    steps = np.concatenate([np.diff(curves[band]) for band in used])
    return steps.max(), steps.min()


def preset(curves, target=F_HIGH):
    """Band that holds the target nearest its middle, and the code nearest the target."""
    best, pick = math.inf, None
    for band, curve in enumerate(curves):
        if curve[0] <= target <= curve[-1]:
            offset = abs(target - (curve[0] + curve[-1]) / 2) / (curve[-1] - curve[0])
            if offset < best:
                best, pick = offset, band
    if pick is None:
        raise BenchError(f"no band holds {target / 1e9:g} GHz")
    return pick, int(np.argmin(np.abs(curves[pick] - target)))


def read_points(path, count):
    """Rows of one chain run: index, CKV rises 1, 11 and 21, first fall, ring current, VREG."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise BenchError(f"{path}: garbled line '{line}'") from error
        if len(values) != 7 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: garbled line '{line}'")
        rows[int(values[0])] = values[1:]
    missing = [index for index in range(count) if index not in rows]
    if missing:
        raise BenchError(f"{path}: no result for points {missing}")
    return [rows[index] for index in range(count)]


def point_figures(row, settle=SETTLE):
    """Frequency, duty cycle, ring current, VREG and drift of one point, or None if it failed."""
    rise1, rise11, rise21, fall1, current, vreg = row
    if not (settle <= rise1 < fall1 < rise11 < rise21) or current <= 0 or vreg <= 0:
        return None
    frequency = PERIODS / (rise21 - rise1)
    duty = 100 * (fall1 - rise1) * frequency
    drift = (rise11 - rise1) / (rise21 - rise11) - 1
    return dict(f=frequency, duty=duty, current=current, vreg=vreg, drift=drift)


# decks and runs

class Bench:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set") from missing
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cell_file = self.cells()
        self.minutes = {}

    def cells(self):
        """Kit cells that the decks use beyond those the leaf netlist pulls in."""
        try:
            return write_kit_cells(self.netlist, self.folder / "dco_cells.spice", KIT_CELLS)
        except RuntimeError as error:
            raise BenchError(str(error)) from error

    def deck(self, name, template, **values):
        text = Template((TEMPLATES / template).read_text())
        common = dict(header=self.header, netlist=self.netlist, cells=self.cell_file,
                      vdd=f"{self.vdd:g}")
        path = self.folder / f"{name}.sp"
        path.write_text(text.substitute(common, **values))
        return name, path

    def run(self, jobs):
        """Run decks two at a time and fail on any ngspice error."""
        waiting, running, finished = list(jobs), [], []
        while waiting or running:
            while waiting and len(running) < 2:
                name, deck = waiting.pop(0)
                log = open(self.folder / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder,
                                           stdout=log, stderr=subprocess.STDOUT)
                running.append((name, process, log, time.time()))
            time.sleep(0.5)
            for job in [job for job in running if job[1].poll() is not None]:
                name, process, log, start = job
                log.close()
                self.minutes[name] = (time.time() - start) / 60
                running.remove(job)
                finished.append(job)
        failures = []
        for name, process, log, start in finished:
            text = Path(log.name).read_text(errors="replace")
            # A measurement that finds too few edges is judged by point_figures and run again.
            fatal = re.search(r"^(Error(?!: measure)|ERROR|.*[Ff]atal|.*simulation\(s\) aborted|"
                              r".*[Tt]imestep too small).*$", text, re.M)
            if process.returncode != 0 or fatal:
                reason = fatal.group(0) if fatal else f"exit {process.returncode}"
                failures.append(f"run {name} failed: {reason} (see {log.name})")
        if failures:
            raise BenchError("; ".join(failures))

    # DAC transfer

    def dac_deck(self):
        sources = []
        for bit in reversed(range(7)):
            points = []
            for code in range(CODES):
                level = ((code >> bit) & 1) * self.vdd
                begin = DAC_START + code * DAC_CODE_TIME if code else 0
                points += [f"{begin + (DAC_EDGE if code else 0):.6e} {level:g}",
                           f"{DAC_START + (code + 1) * DAC_CODE_TIME:.6e} {level:g}"]
            sources.append(f"vfine{bit} FINE{bit}s 0 PWL({' '.join(points)})")
        stop = DAC_START + CODES * DAC_CODE_TIME
        return self.deck("dco_dac", "dco_dac.sp", fine="\n".join(sources),
                         stop=f"{stop:.6e}", step=f"{DAC_STEP:g}")

    def dac(self):
        self.run([self.dac_deck()])
        data = np.loadtxt(self.folder / "dco_dac.dat", ndmin=2)
        if data.shape[1] < 2:
            raise BenchError("dco_dac.dat has no VREF column")
        self.vref, drift = dac_levels(data[:, 0], data[:, 1])
        lsb = (self.vref[-1] - self.vref[0]) / (CODES - 1)
        if lsb <= 0:
            raise BenchError("VREF does not rise from FINE 0 to 127")
        worst = int(np.argmax(np.abs(drift)))
        if abs(drift[worst]) > DAC_SETTLED * lsb:
            raise BenchError(f"VREF still moves at the end of code {worst}: "
                             f"{drift[worst] * 1e3:.3f} mV")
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
            self.run(jobs)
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
        duty = max((point["duty"] for point in every), key=lambda value: abs(value - 50))
        drift = max((point["drift"] for point in every), key=abs)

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
            f_low_ghz=curves[0][0] / 1e9,
            f_high_ghz=curves[-1][-1] / 1e9,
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
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
