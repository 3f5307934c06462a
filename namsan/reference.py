"""Settled state of the detector's current reference (bias and cpbias) at a bench's corner."""

import json
import re
from string import Template

import numpy as np

from namsan import measure
from namsan.harness import ROOT, BenchError
from namsan.kit_cells import write_kit_cells
from namsan.measure import MeasureError

DECK = ROOT / "benches" / "reference.sp"
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]

# nodes that a deck presets, named inside bias and cpbias; OUTPUT is the net from cpbias to the
# pump's reference diode, which each deck names in its own way
CPBIAS_NODES = ("gf", "g", "gz", "x", "vh")
BIAS_NODES = ("pbf", "pb", "pgf", "pg", "nb")
OUTPUT = "icp"
NODES = ([f"xcpbias.{node}" for node in CPBIAS_NODES] + [OUTPUT] +
         [f"xbias.{node}" for node in BIAS_NODES])
# Nodes that set I_cp, which the detector benches need settled. In a mismatch sample at ff the
# bias's bandgap branch was seen swinging by 60 mV at PG, with NB moving by about 1 mV, 10 us
# after EN, while cpbias held within 0.1 mV.
CURRENT_PATH = [f"xcpbias.{node}" for node in CPBIAS_NODES] + [OUTPUT]

# The switched-capacitor loop takes 5 to 8 us from zero. The state is read at the last REF
# rising edge, the phase in which every deck starts, and must hold within SETTLED_V of its
# value CHECK_S earlier. Only the last KEPT_S of the run is written out.
SETTLE_S = 10e-6
CHECK_S = 1e-6
KEPT_S = 1.2e-6
SETTLED_V = 0.5e-3

# Where START_FILE holds the nominal settled state of the bench's corner, the run starts there
# (.ic on every node of NODES) and lasts START_S; a run whose check fails is continued from its
# own last state, at most START_ROUNDS runs in all, and then the run from zero decides. The start
# changes only the run time: the same check judges the state. From the nominal state at ff, a
# mismatch sample's cpbias nodes came within 0.1 mV of their final values in 1.5 to 2 us (the
# bias's PG swinging as in the known fault of that sample), and 4 us took 13.8 s of ngspice
# time against 35 s for the 10 us from zero (hand runs of the settling deck, 651bdef).
START_FILE = ROOT / "namsan" / "reference_start.json"
START_S = 3e-6
START_ROUNDS = 3


class Reference:
    """Node voltages of bias and cpbias, as a deck's .ic terms."""

    def __init__(self, state):
        missing = [node for node in NODES if node not in state]
        if missing:
            raise MeasureError(f"no settled value for {', '.join(missing)}")
        bad = [node for node in NODES if not 0.0 < state[node] < 2.0]
        if bad:
            raise MeasureError(f"implausible settled value at {', '.join(bad)}")
        self.state = {node: float(state[node]) for node in NODES}
        self.how = "read from a settling run's output"
        self.key = "not known"

    def terms(self, prefix="", output=OUTPUT):
        """v(node)=value for each node; the output net takes the deck's own name.

        With output None the operating point sets the output net from the deck's own pump
        diode. A mismatch sample's diode differs from the settling deck's (it is drawn later),
        and a preset there relaxed by 6.7 mV over the first 20 ns in a sample at ff.
        """
        return " ".join(f"v({prefix}{output if node == OUTPUT else node})={value:.5f}"
                        for node, value in self.state.items()
                        if node != OUTPUT or output is not None)

    def ic(self, prefix="", output=OUTPUT):
        return f".ic {self.terms(prefix, output)}"


def settled(time, ref, waves, vdd, checked=NODES):
    """State at the last REF rising edge; a checked node must not move over CHECK_S before it."""
    edges = measure.rising_edges(time, ref, vdd / 2)
    if edges.size < 2 or edges[-1] - edges[0] < CHECK_S:
        raise MeasureError("too few REF edges in the settling run")
    last = edges[-1]
    earlier = edges[np.argmin(np.abs(edges - (last - CHECK_S)))]
    state, moved = {}, {}
    for node in NODES:
        state[node] = float(np.interp(last, time, waves[node]))
        moved[node] = state[node] - float(np.interp(earlier, time, waves[node]))
    if checked:
        worst = max(checked, key=lambda node: abs(moved[node]))
        if abs(moved[worst]) > SETTLED_V:
            raise MeasureError(f"{worst} still moves {moved[worst] * 1e3:+.2f} mV over the last "
                               f"{(last - earlier) * 1e6:.2f} us of the settling run")
    return state


def corner_key(header, vdd):
    """The corner that a signoff header sets: transistors, passives, supply and temperature.

    Samples share their corner's key, since the start is only a starting point.
    """
    fet = re.search(r"parameters_fet_(\w+)\.spice", header)
    rescap = re.search(r"rescap/res_([a-z]+)__cap_([a-z]+)\.spice", header)
    temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
    if not (fet and rescap and temp):
        raise MeasureError("the corner's header names no transistor corner, passives or "
                           "temperature")
    return (f"{fet.group(1)} res_{rescap.group(1)} cap_{rescap.group(2)} {vdd:g} V "
            f"{float(temp.group(1)):g} C")


def read_starts(path=START_FILE):
    """{corner key: Reference} from the start table; a missing or garbled table fails."""
    try:
        table = json.loads(path.read_text())
        return {key: Reference(state) for key, state in table["states"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"start table {path.name}: {error}") from error
    except MeasureError as error:
        raise BenchError(f"start table {path.name}: {error}") from error


def settle_deck(harness, name="reference", start=None, stop=SETTLE_S):
    """Write the settling deck into harness's folder and return (name, path).

    start is a Reference whose every node the run starts from, or None for a start from zero.
    """
    try:
        cells = write_kit_cells(harness.netlist, harness.folder / "reference_cells.spice",
                                KIT_CELLS)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    nodes = " ".join(f"v({node})" for node in ["ref"] + NODES)
    path = harness.folder / f"{name}.sp"
    path.write_text(Template(DECK.read_text()).substitute(
        header=harness.header, netlist=harness.netlist, cells=cells, vdd=f"{harness.vdd:g}",
        run=name, stop=f"{stop:.4e}", start=f"{stop - KEPT_S:.4e}", nodes=nodes,
        ic=start.ic() if start is not None else "* from zero: no start"))
    return name, path


def read_state(harness, name="reference", checked=NODES):
    time, waves = measure.read_wrdata(harness.folder / f"{name}.dat", ["ref"] + NODES)
    return Reference(settled(time, waves["ref"], waves, harness.vdd, checked))


def settle(harness, name="reference", checked=NODES, run=None, starts=None):
    """Run the settling deck at harness's corner and return the settled Reference.

    run(jobs) runs decks (default: one at a time in harness); starts is the start table
    (default: read from START_FILE). The returned Reference's `how` says which runs made it.
    """
    if run is None:
        def run(jobs):
            harness.run_all(jobs, parallel=1)
    with open(harness.header) as header:
        key = corner_key(header.read(), harness.vdd)
    start = (read_starts() if starts is None else starts).get(key)
    runs = []
    for round_ in range(START_ROUNDS if start is not None else 0):
        deck = f"{name}_start{round_}"
        run([settle_deck(harness, deck, start, START_S)])
        runs.append(f"{START_S * 1e6:g} us")
        try:
            state = read_state(harness, deck, checked)
        except MeasureError as error:
            if "still moves" not in str(error):
                raise
            start = read_state(harness, deck, ())
            continue
        state.how = (f"from the tabled start of {key}: {len(runs)} run(s) of "
                     f"{START_S * 1e6:g} us")
        state.key = key
        return state
    run([settle_deck(harness, name)])
    state = read_state(harness, name, checked)
    state.how = (f"from zero, {SETTLE_S * 1e6:g} us" +
                 (f", after {len(runs)} runs from the tabled start did not settle" if runs
                  else f" (no tabled start for {key})"))
    state.key = key
    return state
