"""Reset test of the logic: the real RTL, a copy with an unreset flop, and broken runs."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from namsan import logic_reset

ROOT = Path(__file__).resolve().parents[1]
RESET_LINE = "            override        <= 16'h4008;\n"


def copy_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl


def test_real_rtl_has_no_unknowns():
    result = subprocess.run([sys.executable, "-m", "namsan.logic_reset"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "reset_unknowns = 0"


def test_flop_without_reset_is_counted(tmp_path):
    rtl = copy_rtl(tmp_path)
    regs = rtl / "regs.sv"
    text = regs.read_text()
    assert text.count(RESET_LINE) == 1
    regs.write_text("// Deliberate test bug: the override register has no reset.\n"
                    + text.replace(RESET_LINE, ""))
    # band and fine fields of the override register, read back at address 1
    assert logic_reset.run(rtl, tmp_path / "build") == 16


def test_compile_error_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "regs.sv").write_text("// Deliberate test bug: a syntax error.\nmodule regs (;\n")
    result = subprocess.run([sys.executable, "-m", "namsan.logic_reset", "--rtl", str(rtl),
                             "--folder", str(tmp_path / "build")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_missing_top_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "namsan_logic.sv").unlink()
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.run(rtl, tmp_path / "build")


@pytest.mark.parametrize("output", ["", "reset_unknowns x\n", "reset_unknowns 1\nreset_unknowns 0\n",
                                    "reset_unknowns = 0\n"])
def test_missing_or_garbled_result_fails(output):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse(output)


def test_result_is_parsed():
    assert logic_reset.parse("unknown rdata at address 1: 1\nreset_unknowns 3\n") == 3
