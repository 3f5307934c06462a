"""Settled state of the detector's current reference (bias and cpbias) at a bench's corner."""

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
    worst = max(checked, key=lambda node: abs(moved[node]))
    if abs(moved[worst]) > SETTLED_V:
        raise MeasureError(f"{worst} still moves {moved[worst] * 1e3:+.2f} mV over the last "
                           f"{(last - earlier) * 1e6:.2f} us of the settling run")
    return state


def settle_deck(harness, name="reference"):
    """Write the settling deck into harness's folder and return (name, path)."""
    try:
        cells = write_kit_cells(harness.netlist, harness.folder / "reference_cells.spice",
                                KIT_CELLS)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    nodes = " ".join(f"v({node})" for node in ["ref"] + NODES)
    path = harness.folder / f"{name}.sp"
    path.write_text(Template(DECK.read_text()).substitute(
        header=harness.header, netlist=harness.netlist, cells=cells, vdd=f"{harness.vdd:g}",
        run=name, stop=f"{SETTLE_S:.4e}", start=f"{SETTLE_S - KEPT_S:.4e}", nodes=nodes))
    return name, path


def read_state(harness, name="reference", checked=NODES):
    time, waves = measure.read_wrdata(harness.folder / f"{name}.dat", ["ref"] + NODES)
    return Reference(settled(time, waves["ref"], waves, harness.vdd, checked))


def settle(harness, name="reference", checked=NODES):
    """Run the settling deck at harness's corner and return the settled Reference."""
    harness.run_all([settle_deck(harness, name)], parallel=1)
    return read_state(harness, name, checked)
