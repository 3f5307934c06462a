"""Command-bench harness: signoff's environment, deck templates and ngspice runs."""

import os
import re
import subprocess
import time
from pathlib import Path
from string import Template

from namsan.kit_cells import write_kit_cells

ROOT = Path(__file__).resolve().parents[1]
FATAL = (r"^(Error{allowed}|ERROR|.*[Ff]atal|.*simulation\(s\) aborted|.*[Tt]imestep too small)"
         r".*$")


# Time step of every run that makes a detector code. The comparator bench shows that these give
# the same decision sign, and a decision time within 3 ps, as a quarter of trtol and half the step
# at +-1/4 LSB; the truncation control, not the step limit, shortens the step through the race.
DETECTOR_TRTOL = 0.5
DETECTOR_CHGTOL = 3e-15
DETECTOR_TMAX = 200e-12


# CI's time is set by the loop bench's long simulations, which signoff starts first. Every other
# command bench starts ngspice at this niceness, so that it takes the cores the loop leaves
# rather than slowing the loop; the loop bench runs at 0. No result depends on it, since every
# run is limited by count and never by time.
BACKGROUND_NICE = 5


class BenchError(RuntimeError):
    pass


class Harness:
    """One command bench at one corner, as signoff starts it."""

    nice = BACKGROUND_NICE

    def __init__(self, templates, kit_cells=(), cell_file="cells.spice"):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set") from missing
        except ValueError as error:
            raise BenchError(f"SIGNOFF_VDD is not a number: {error}") from error
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.templates = Path(templates)
        self.minutes = {}
        self.cpu = {}
        self.logs = {}
        try:
            self.cell_file = write_kit_cells(self.netlist, self.folder / cell_file, kit_cells)
        except RuntimeError as error:
            raise BenchError(str(error)) from error

    def deck(self, name, template, **values):
        """Write deck name.sp from a template and return (name, path)."""
        text = Template((self.templates / template).read_text())
        common = dict(header=self.header, netlist=self.netlist, cells=self.cell_file,
                      root=str(ROOT), vdd=f"{self.vdd:g}")
        path = self.folder / f"{name}.sp"
        path.write_text(text.substitute(common, **values))
        return name, path

    def command(self, deck):
        lower = ["nice", "-n", str(self.nice)] if self.nice else []
        return lower + ["ngspice", "-b", str(deck)]

    def run(self, jobs, parallel=2, allowed=""):
        """Run decks, at most `parallel` at a time; return {name: reason} for the failed ones.

        `allowed` is a regular expression for ngspice lines that begin with "Error" and are
        expected, such as a measure that a search lets fail.
        """
        waiting, running, failures = list(jobs), [], {}
        fatal = re.compile(FATAL.format(allowed=f"(?!{allowed})" if allowed else ""), re.M)
        while waiting or running:
            while waiting and len(running) < parallel:
                name, deck = waiting.pop(0)
                log = open(self.folder / f"{name}.log", "w")
                process = subprocess.Popen(self.command(deck), cwd=self.folder,
                                           stdout=log, stderr=subprocess.STDOUT)
                running.append((name, process, log, time.time()))
            time.sleep(0.2)
            for job in [job for job in running if self.reaped(job[0], job[1])]:
                name, process, log, started = job
                log.close()
                running.remove(job)
                self.minutes[name] = (time.time() - started) / 60
                text = Path(log.name).read_text(errors="replace")
                self.logs[name] = text
                found = fatal.search(text)
                if process.returncode != 0 or found:
                    reason = found.group(0) if found else f"exit {process.returncode}"
                    failures[name] = f"run {name} failed: {reason} (see {log.name})"
        return failures

    def reaped(self, name, process):
        """True once the run has ended; its CPU seconds go into self.cpu and NAME.cpu.

        The CPU time, unlike the wall time, does not count the time that a run at a lower
        priority waits for a core, so tools/core_minutes.py takes it where it is written.
        """
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == 0:
            return False
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        (self.folder / f"{name}.cpu").write_text(f"{self.cpu[name]:.2f}\n")
        return True

    def run_all(self, jobs, parallel=2, allowed=""):
        failures = self.run(jobs, parallel, allowed)
        if failures:
            raise BenchError("; ".join(failures.values()))
