import pytest

from namsan.kit_cells import write_kit_cells


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_present_cell_is_not_copied(tmp_path):
    source = netlist(tmp_path, ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    out = write_kit_cells(source, tmp_path / "extra.spice", ["sky130_fd_sc_hd__buf_2"])
    assert out.read_text().startswith("* no extra kit cells")


def test_missing_cell_comes_from_the_kit(tmp_path):
    source = netlist(tmp_path, "* empty\n")
    out = write_kit_cells(source, tmp_path / "extra.spice",
                          ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16"])
    text = out.read_text()
    assert text.count(".subckt") == 2
    assert ".subckt sky130_fd_sc_hd__clkbuf_16 " in text
    assert text.rstrip().endswith(".ends")


def test_unknown_cell_fails(tmp_path):
    source = netlist(tmp_path, "* empty\n")
    with pytest.raises(RuntimeError, match="not found"):
        write_kit_cells(source, tmp_path / "extra.spice", ["sky130_fd_sc_hd__nokit_9"])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    source = netlist(tmp_path, "* empty\n")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        write_kit_cells(source, tmp_path / "extra.spice", ["sky130_fd_sc_hd__buf_2"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        write_kit_cells(tmp_path / "absent.spice", tmp_path / "extra.spice", ["sky130_fd_sc_hd__buf_2"])


def test_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    source = netlist(tmp_path, "* empty\n")
    with pytest.raises(FileNotFoundError):
        write_kit_cells(source, tmp_path / "extra.spice", ["sky130_fd_sc_hd__buf_2"])
