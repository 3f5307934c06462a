"""PI filter in Icarus: gains, latency, saturation and error feedback."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "pi_filter.sv"
SCALE = 1 << 16

# One line of the stimulus a REF cycle: code, eoc, enable, load. FINE is printed just before
# each rising edge, so line k of the output is what edge k-1 left behind.
BENCH = r"""
`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, enable, load, eoc;
    logic [6:0] code, preset, fine;
    logic [15:0] kp, ki;
    logic [9:0] stimulus [0:4095];
    integer cycles, k;

    pi_filter dut (.*);

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no cycle count");
        if (!$value$plusargs("kp=%d", kp)) $fatal(1, "no kp");
        if (!$value$plusargs("ki=%d", ki)) $fatal(1, "no ki");
        if (!$value$plusargs("preset=%d", preset)) $fatal(1, "no preset");
        $readmemb("stimulus.txt", stimulus);
        {code, eoc, enable, load} = 10'b1000000_0_1_1;
        #1 rst_n = 0;
        #4 rst_n = 1;
        for (k = 0; k < cycles; k = k + 1) begin
            {code, eoc, enable, load} = stimulus[k];
            #9 $display("fine %0d", fine);
            #1 clk = 1;
            #10 clk = 0;
        end
        $finish;
    end
endmodule
"""


def run_filter(tmp_path, lines, kp, ki, preset=64, source=SOURCE):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "bench.sv").write_text(BENCH)
    (tmp_path / "stimulus.txt").write_text(
        "\n".join(f"{c:07b}{eoc:b}{en:b}{ld:b}" for c, eoc, en, ld in lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", "bench.vvp", "bench.sv",
                    str(source)], cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp", f"+cycles={len(lines)}", f"+kp={kp}",
                             f"+ki={ki}", f"+preset={preset}"],
                            cwd=tmp_path, check=True, capture_output=True, text=True)
    values = [int(line.split()[1]) for line in result.stdout.splitlines()
              if line.startswith("fine ")]
    assert len(values) == len(lines)
    return np.array(values)


def step_stimulus(error, before=4, after=60, enable=1):
    lines = [(64, 1, 1, 1)] + [(64, 1, 1, 0)] * before
    lines += [(64 + error, 1, enable, 0)] * after
    return lines


def test_step_gives_proportional_then_integral(tmp_path):
    # kp e = 4 and ki e = 1 a cycle are whole codes, so no residue enters
    fine = run_filter(tmp_path, step_stimulus(8, after=12), SCALE // 2, SCALE // 8)
    first = 1 + 4
    assert (fine[:first + 2] == 64).all()
    steps = fine[first + 2:] - 64
    expected = 4 + np.arange(1, len(steps) + 1)
    assert list(steps) == list(expected)


def test_latency_is_two_cycles(tmp_path):
    lines = [(64, 1, 1, 1)] + [(64, 1, 1, 0)] * 3 + [(74, 1, 1, 0)] + [(64, 1, 1, 0)] * 5
    fine = run_filter(tmp_path, lines, SCALE // 2, 0)
    # the code is applied before edge 4: sampled there, FINE moves at edge 5 and shows at 6
    assert list(fine) == [64, 64, 64, 64, 64, 64, 69, 64, 64, 64]


def test_negative_error_lowers_fine(tmp_path):
    fine = run_filter(tmp_path, step_stimulus(-16, after=6), SCALE // 2, 0)
    assert fine[-1] == 56


def test_saturates_at_both_ends(tmp_path):
    high = run_filter(tmp_path, step_stimulus(63, after=80), SCALE // 2, SCALE // 4)
    low = run_filter(tmp_path, step_stimulus(-64, after=80), SCALE // 2, SCALE // 4)
    assert high.max() == 127 and high[-1] == 127
    assert low.min() == 0 and low[-1] == 0
    # no windup: the integrator leaves the rail within a few cycles of the error reversing
    lines = step_stimulus(63, after=80) + [(64 - 4, 1, 1, 0)] * 40
    back = run_filter(tmp_path, lines, 0, SCALE // 8)
    assert back[1 + 4 + 80 + 1] == 127
    assert back[-1] <= 110


def test_error_feedback_averages_fraction(tmp_path):
    # a constant error of 1 with kp = 0.3 must average to 64.3, not stick at 64
    kp = round(0.3 * SCALE)
    fine = run_filter(tmp_path, step_stimulus(1, after=200), kp, 0)
    settled = fine[20:]
    assert set(settled) == {64, 65}
    assert abs(settled.mean() - 64.3) < 0.02


def test_enable_freezes_and_load_presets(tmp_path):
    lines = step_stimulus(10, after=5) + [(74, 1, 0, 0)] * 5
    frozen = run_filter(tmp_path, lines, SCALE // 2, SCALE // 16)
    assert len(set(frozen[-4:])) == 1
    lines = step_stimulus(10, after=5) + [(74, 1, 1, 1)] * 3
    loaded = run_filter(tmp_path, lines, SCALE // 2, SCALE // 16, preset=40)
    assert loaded[-1] == 40


def test_missing_conversion_counts_as_zero_error(tmp_path):
    lines = [(64, 1, 1, 1)] + [(64, 1, 1, 0)] * 3 + [(100, 0, 1, 0)] * 6
    fine = run_filter(tmp_path, lines, SCALE // 2, SCALE // 2)
    assert (fine == 64).all()


# exact bounds: integrator from -preset to 127 - preset codes, FINE from 0 to 127

def hold(error, cycles):
    return [(64 + error, 1, 1, 0)] * cycles


def start(preset_cycles=4):
    return [(64, 1, 1, 1)] + hold(0, preset_cycles)


def integrator_top(tmp_path, source=SOURCE):
    # ki is half a code an LSB: +20 fills the integrator in 9 cycles, then -2 takes one code a
    # cycle off its top, two cycles after the code arrives
    lines = start() + hold(20, 20) + hold(-2, 6)
    return run_filter(tmp_path, lines, 0, SCALE // 2, preset=40, source=source)[-6:]


def integrator_bottom(tmp_path, source=SOURCE):
    lines = start() + hold(-20, 20) + hold(2, 6)
    return run_filter(tmp_path, lines, 0, SCALE // 2, preset=40, source=source)[-8:]


def fine_top(tmp_path, source=SOURCE):
    # integrator at its top (127.0) under a proportional 1.5 codes: the target alternates
    # between 128.5 and 129.0 with the residue, just past the last code
    lines = start() + hold(40, 10) + hold(3, 12)
    return run_filter(tmp_path, lines, SCALE // 2, SCALE // 2, preset=40, source=source)[-10:]


def fine_bottom(tmp_path, source=SOURCE):
    # integrator at its bottom (0.0) under a proportional -0.5 codes: the target is -0.5, half
    # a code under the first code
    lines = start() + hold(-40, 10) + hold(-1, 12)
    return run_filter(tmp_path, lines, SCALE // 2, SCALE // 2, preset=40, source=source)[-10:]


BOUNDS = {
    integrator_top: [127, 127, 126, 125, 124, 123],
    integrator_bottom: [0, 0, 0, 0, 1, 2, 3, 4],
    fine_top: [127] * 10,
    fine_bottom: [0] * 10,
}


@pytest.mark.parametrize("run", BOUNDS, ids=lambda run: run.__name__)
def test_bounds_are_exact(tmp_path, run):
    assert list(run(tmp_path)) == BOUNDS[run]


# Each slip is applied to a copy of the filter, and the bound run named with it must see it.
SLIPS = [
    ("integrator clamped at 128", "($signed(W'(127)) <<< FRAC) - preset_fx",
     "($signed(W'(128)) <<< FRAC) - preset_fx", integrator_top),
    ("integrator clamped at 126", "($signed(W'(127)) <<< FRAC) - preset_fx",
     "($signed(W'(126)) <<< FRAC) - preset_fx", integrator_top),
    ("integrator floor a code low", "assign integral_low  = -preset_fx;",
     "assign integral_low  = -preset_fx - (W'(1) <<< FRAC);", integrator_bottom),
    ("integrator floor a code high", "assign integral_low  = -preset_fx;",
     "assign integral_low  = -preset_fx + (W'(1) <<< FRAC);", integrator_bottom),
    ("FINE clipped from 129", "target >= ($signed(W'(128)) <<< FRAC)",
     "target >= ($signed(W'(129)) <<< FRAC)", fine_top),
    ("FINE clipped to 126", "fine_fx = $signed(W'(127)) <<< FRAC;",
     "fine_fx = $signed(W'(126)) <<< FRAC;", fine_top),
    ("FINE floored from -1", "        if (target < 0)\n            fine_fx = '0;",
     "        if (target < -($signed(W'(1)) <<< FRAC))\n            fine_fx = '0;", fine_bottom),
    ("FINE floored to 1", "            fine_fx = '0;",
     "            fine_fx = $signed(W'(1)) <<< FRAC;", fine_bottom),
]


@pytest.mark.parametrize("name, old, new, run", SLIPS, ids=[slip[0] for slip in SLIPS])
def test_bound_run_sees_a_slip(tmp_path, name, old, new, run):
    text = SOURCE.read_text()
    assert text.count(old) == 1
    slipped = tmp_path / "pi_filter.sv"
    slipped.write_text(f"// Deliberate test bug: {name}\n" + text.replace(old, new))
    assert list(run(tmp_path, slipped)) != BOUNDS[run], f"{name} passed {run.__name__}"
