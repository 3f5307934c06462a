import re

import numpy as np
import pytest

from namsan import reference as rf
from namsan.harness import ROOT
from namsan.measure import MeasureError


def settling_waves(tau=0.5e-6, final=0.92, stop=10e-6):
    """A REF square wave and every node decaying to final + k mV with time constant tau."""
    time = np.arange(0, stop, 0.5e-9)
    ref = np.where(np.mod(time, 20e-9) < 10e-9, 1.8, 0.0)
    waves = {node: final + 1e-3 * k - 0.3 * np.exp(-time / tau)
             for k, node in enumerate(rf.NODES)}
    return time, ref, waves


def test_settled_state_is_read_at_the_last_rising_edge():
    time, ref, waves = settling_waves()
    state = rf.settled(time, ref, waves, 1.8)
    for k, node in enumerate(rf.NODES):
        assert state[node] == pytest.approx(0.92 + 1e-3 * k, abs=1e-6)


def test_a_reference_still_moving_is_refused():
    time, ref, waves = settling_waves(tau=2e-6)
    with pytest.raises(MeasureError, match="still moves"):
        rf.settled(time, ref, waves, 1.8)


def test_one_node_moving_is_refused_whichever_it_is():
    for node in (rf.NODES[0], rf.NODES[-1]):
        time, ref, waves = settling_waves()
        waves[node] = waves[node] + 1e-3 * time / 1e-6
        with pytest.raises(MeasureError, match=re.escape(node)):
            rf.settled(time, ref, waves, 1.8)


def test_a_run_without_ref_edges_is_refused():
    time, _, waves = settling_waves()
    with pytest.raises(MeasureError):
        rf.settled(time, np.zeros_like(time), waves, 1.8)


def test_terms_name_the_deck_nodes():
    state = {node: 0.5 + 0.01 * k for k, node in enumerate(rf.NODES)}
    terms = rf.Reference(state).terms("xtop.", output="ib_cp")
    assert "v(xtop.xcpbias.gf)=0.50000" in terms
    assert f"v(xtop.ib_cp)={0.5 + 0.01 * rf.NODES.index(rf.OUTPUT):.5f}" in terms
    assert "icp" not in terms
    assert len(terms.split()) == len(rf.NODES)
    assert rf.Reference(state).ic().startswith(".ic v(xcpbias.gf)=0.50000 ")
    alone = rf.Reference(state).ic(output=None)
    assert "icp" not in alone and len(alone.split()) == len(rf.NODES)


def test_missing_or_implausible_state_is_refused():
    state = {node: 0.6 for node in rf.NODES}
    del state["xbias.nb"]
    with pytest.raises(MeasureError):
        rf.Reference(state)
    state = {node: 0.6 for node in rf.NODES}
    state["icp"] = 0.0
    with pytest.raises(MeasureError):
        rf.Reference(state)


def test_garbled_settling_output_fails(tmp_path):
    class Folder:
        folder = tmp_path
        vdd = 1.8
    (tmp_path / "reference.dat").write_text("0 1 0\nnot numbers\n")
    with pytest.raises(MeasureError):
        rf.read_state(Folder())
    with pytest.raises(MeasureError):
        rf.read_state(type("Empty", (), {"folder": tmp_path / "none", "vdd": 1.8})())


def instances(path):
    """Instance lines (subcircuits and devices) of a deck, in order, joined over + lines."""
    text = path.read_text().replace("\n+", " ")
    return [line.split()[0:1] + line.split()[1:] for line in text.splitlines()
            if re.match(r"x", line, re.I)]


def test_settling_deck_draws_bias_and_cpbias_as_the_detector_bench_does():
    # a mismatch sample draws devices in netlist order: the settling deck's instances up to
    # xcpbias must be the detector bench's, in the same order
    settle = instances(rf.DECK)
    bench = instances(ROOT / "benches" / "tdc.sp")
    names = [line[0] for line in settle]
    last = names.index("xcpbias") + 1
    assert settle[:last] == bench[:last]


def test_the_current_path_check_leaves_out_the_bias():
    time, ref, waves = settling_waves()
    waves["xbias.pg"] = waves["xbias.pg"] + 0.03 * np.sin(2 * np.pi * time / 2.5e-6)
    waves["xbias.nb"] = waves["xbias.nb"] + 1e-3 * np.sin(2 * np.pi * time / 2.5e-6)
    with pytest.raises(MeasureError, match="xbias"):
        rf.settled(time, ref, waves, 1.8)
    state = rf.settled(time, ref, waves, 1.8, rf.CURRENT_PATH)
    assert state["icp"] == pytest.approx(0.92 + 1e-3 * rf.NODES.index("icp"), abs=1e-6)
    assert sorted(rf.CURRENT_PATH) == sorted(["xcpbias.gf", "xcpbias.g", "xcpbias.gz",
                                              "xcpbias.x", "xcpbias.vh", "icp"])
    waves["icp"] = waves["icp"] + 1e-3 * time / 1e-6
    with pytest.raises(MeasureError, match="icp"):
        rf.settled(time, ref, waves, 1.8, rf.CURRENT_PATH)


def test_loop_bench_takes_its_start_from_the_settling_run(tmp_path, monkeypatch):
    from loop import loop_bench
    cells = ["buf_2", "clkbuf_16", "or2_1", "inv_1", "inv_2", "buf_1", "inv_4"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt sky130_fd_sc_hd__{cell} A\n.ends\n" for cell in cells))
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist),
                        ("DIR", tmp_path / "run"), ("VDD", "1.71")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    runs = []

    def settle(harness, name="reference", checked=rf.NODES):
        runs.append(harness.vdd)
        return rf.Reference({node: 0.5 + 0.01 * k for k, node in enumerate(rf.NODES)})

    monkeypatch.setattr(rf, "settle", settle)
    bench = loop_bench.Bench()
    assert runs == [1.71]
    top = bench.ic("xtop.")
    assert "v(xtop.xcpbias.gf)=0.50000" in top and "v(xtop.ib_cp)=0.55000" in top
    assert "v(ib_cp)=0.55000" in bench.ic("")
