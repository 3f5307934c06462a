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


def signoff_env(monkeypatch, folder, netlist, vdd):
    """The variables that signoff sets for a command bench, pointing into a test folder."""
    for name, value in (("HEADER", folder / "header.spice"), ("NETLIST", netlist),
                        ("DIR", folder / "run"), ("VDD", vdd)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_loop_bench_takes_its_start_from_the_settling_run(tmp_path, monkeypatch):
    from loop import loop_bench
    cells = ["buf_2", "clkbuf_16", "or2_1", "inv_1", "inv_2", "buf_1", "inv_4"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt sky130_fd_sc_hd__{cell} A\n.ends\n" for cell in cells))
    signoff_env(monkeypatch, tmp_path, netlist, "1.71")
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


FF_HEADER = """* ff
.param MC_MM_SWITCH=0
.include /kit/combined/continuous/parameters_fet_ff.spice
.include /kit/combined/rescap/res_low__cap_low.spice
.include /kit/combined/rescap/res_low__cap_low__lin.spice
.option seed=1
.temp -40
"""


def test_corner_key_names_transistors_passives_supply_and_temperature():
    assert rf.corner_key(FF_HEADER, 1.89) == "ff res_low cap_low 1.89 V -40 C"
    sample = FF_HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=4")
    assert rf.corner_key(sample, 1.89) == rf.corner_key(FF_HEADER, 1.89)
    for line in (".temp -40", "parameters_fet_ff.spice", "rescap/res_low__cap_low.spice"):
        with pytest.raises(MeasureError):
            rf.corner_key(FF_HEADER.replace(line, ""), 1.89)


def test_a_missing_or_garbled_start_table_fails(tmp_path):
    with pytest.raises(rf.BenchError):
        rf.read_starts(tmp_path / "none.json")
    for text in ("not json", '{"states": 3}', '{"states": {"k": {"icp": 0.5}}}'):
        (tmp_path / "t.json").write_text(text)
        with pytest.raises(rf.BenchError):
            rf.read_starts(tmp_path / "t.json")


def test_the_committed_start_table_holds_the_sign_off_corners():
    import tomllib
    starts = rf.read_starts()
    limits = tomllib.loads((ROOT / "signoff" / "namsan_tick.limits.toml").read_text())
    for corner in limits["corner"]:
        keys = [key for key in starts if key.startswith(f"{corner['process']} ") and
                key.endswith(f" {corner['vdd']:g} V {corner['temp']:g} C")]
        assert keys, f"no start for corner {corner['name']}"


class FakeHarness:
    """A folder and header for settle(); run() writes a settling output for each deck."""

    def __init__(self, folder, moving):
        self.folder = folder
        self.vdd = 1.89
        self.header = folder / "header.spice"
        self.header.write_text(FF_HEADER)
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("".join(f".subckt {cell} A\n.ends\n" for cell in rf.KIT_CELLS))
        self.moving = moving  # decks whose output still moves
        self.decks = []

    def run(self, jobs):
        for name, path in jobs:
            self.decks.append((name, path.read_text()))
            time, ref, waves = settling_waves(tau=0.2e-6, stop=3e-6)
            if name in self.moving:
                waves["icp"] = waves["icp"] + 2e-3 * time / 1e-6
            columns = []
            for node in ["ref"] + rf.NODES:
                columns += [time, ref if node == "ref" else waves[node]]
            np.savetxt(self.folder / f"{name}.dat", np.column_stack(columns))


def table():
    return {"ff res_low cap_low 1.89 V -40 C":
            rf.Reference({node: 0.6 + 0.01 * k for k, node in enumerate(rf.NODES)})}


def test_a_tabled_start_runs_short_and_is_judged_by_the_same_check(tmp_path):
    harness = FakeHarness(tmp_path, moving=())
    state = rf.settle(harness, run=harness.run, starts=table())
    assert [name for name, _ in harness.decks] == ["reference_start0"]
    deck = harness.decks[0][1]
    assert ".ic v(xcpbias.gf)=0.60000" in deck and f"tran 100p {rf.START_S:.4e}" in deck
    assert "tabled start" in state.how and state.key == "ff res_low cap_low 1.89 V -40 C"


def test_a_tabled_start_that_does_not_settle_goes_on_then_runs_from_zero(tmp_path):
    harness = FakeHarness(tmp_path, moving=("reference_start0",))
    state = rf.settle(harness, run=harness.run, starts=table())
    assert [name for name, _ in harness.decks] == ["reference_start0", "reference_start1"]
    # the second run starts from the first one's last state, not the table's
    assert ".ic v(xcpbias.gf)=0.60000" not in harness.decks[1][1]
    assert "1 run" not in state.how and "2 run(s)" in state.how
    moving = tuple(f"reference_start{k}" for k in range(rf.START_ROUNDS))
    harness = FakeHarness(tmp_path, moving=moving)
    state = rf.settle(harness, run=harness.run, starts=table())
    assert [name for name, _ in harness.decks] == list(moving) + ["reference"]
    assert "* from zero" in harness.decks[-1][1]
    assert f"tran 100p {rf.SETTLE_S:.4e}" in harness.decks[-1][1]
    assert state.how.startswith("from zero") and "did not settle" in state.how


def test_a_corner_not_in_the_table_settles_from_zero(tmp_path):
    harness = FakeHarness(tmp_path, moving=())
    state = rf.settle(harness, run=harness.run, starts={})
    assert [name for name, _ in harness.decks] == ["reference"]
    assert "no tabled start" in state.how


def test_a_run_from_zero_that_does_not_settle_fails(tmp_path):
    harness = FakeHarness(tmp_path, moving=("reference",))
    with pytest.raises(MeasureError, match="still moves"):
        rf.settle(harness, run=harness.run, starts={})


def test_only_the_loop_bench_runs_ngspice_at_the_normal_priority(tmp_path, monkeypatch):
    from loop import loop_bench
    from namsan.harness import BACKGROUND_NICE, Harness
    cells = ["buf_2", "clkbuf_16", "or2_1", "inv_1", "inv_2", "buf_1", "inv_4"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt sky130_fd_sc_hd__{cell} A\n.ends\n" for cell in cells))
    signoff_env(monkeypatch, tmp_path, netlist, "1.8")
    monkeypatch.setattr(rf, "settle", lambda harness, *args, **kwargs: None)
    other = Harness(tmp_path, [])
    assert BACKGROUND_NICE > 0
    assert other.command("a.sp") == ["nice", "-n", str(BACKGROUND_NICE), "ngspice", "-b", "a.sp"]
    bench = loop_bench.Bench()
    assert bench.command("a.sp") == ["ngspice", "-b", "a.sp"]
    assert bench.blocks.command("a.sp") == ["ngspice", "-b", "a.sp"]


def test_the_harness_records_each_run_s_cpu_time(tmp_path, monkeypatch):
    from namsan.harness import Harness
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    signoff_env(monkeypatch, tmp_path, netlist, "1.8")
    harness = Harness(tmp_path, [])
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"
    monkeypatch.setattr(harness, "command",
                        lambda deck: ["python3", "-c", busy + f"raise SystemExit({deck})"])
    failures = harness.run([("spin", "0"), ("broken", "3")], parallel=2)
    assert set(failures) == {"broken"} and "exit 3" in failures["broken"]
    assert 0.25 < harness.cpu["spin"] < 5
    assert float((tmp_path / "run" / "spin.cpu").read_text()) == pytest.approx(
        harness.cpu["spin"], abs=0.01)
