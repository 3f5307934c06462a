"""make synth: Yosys takes the logic with no latch and every flop reset, and refuses copies that break either."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def synth(tmp_path, rtl=None):
    command = ["make", "--no-print-directory", "synth"]
    if rtl is not None:
        sources = sorted(str(p) for p in rtl.glob("*.sv") if p.name != "cosim_top.sv")
        command += [f"LOGIC_SOURCES={' '.join(sources)}", f"LOGIC_DIR={tmp_path / 'out'}"]
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def planted(tmp_path, name, old, new, note):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(f"// Deliberate test bug: {note}\n" + text.replace(old, new))
    return rtl


def test_logic_synthesises_clean(tmp_path):
    result = synth(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no latch, every flop reset" in result.stdout


def test_latch_fails(tmp_path):
    old = ("    always_comb begin\n        case (addr)\n")
    rtl = planted(tmp_path, "regs.sv", old, "    always_latch begin\n        case (addr)\n",
                  "read-back mux written as a latch")
    text = (rtl / "regs.sv").read_text()
    (rtl / "regs.sv").write_text(text.replace("            default:     rdata = '0;\n", "")
                                 .replace("            BAND_STEPS:  rdata = {step_down, step_up};\n", ""))
    result = synth(tmp_path, rtl)
    assert result.returncode != 0
    assert "$_DLATCH" in (tmp_path / "out" / "synth.log").read_text()


def test_flop_without_reset_fails(tmp_path):
    rtl = planted(tmp_path, "watchdog.sv", "            toggle_last <= 1'b0;\n", "",
                  "toggle_last has no reset")
    result = synth(tmp_path, rtl)
    assert result.returncode != 0
    assert "t:$_DFF_?_" in (tmp_path / "out" / "synth.log").read_text()


def test_incomplete_comb_fails(tmp_path):
    rtl = planted(tmp_path, "watchdog.sv", "        lost_next = ref_lost;\n", "",
                  "lost_next is not assigned on every path")
    result = synth(tmp_path, rtl)
    assert result.returncode != 0
