import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from namsan import frontend
from namsan.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def plates(lead, lag, overlap=0.05):
    """Ideal plate differences in V for the bench's offsets, with an offset of the plates."""
    return [overlap + (lead if t > 0 else lag) * t for t in frontend.OFFSETS_PS]


def test_equal_gains_give_no_mismatch():
    assert frontend.gain_mismatch_pct(frontend.OFFSETS_PS, plates(1e-3, 1e-3)) == \
        pytest.approx(0.0, abs=1e-9)


def test_a_faster_lead_reads_positive():
    value = frontend.gain_mismatch_pct(frontend.OFFSETS_PS, plates(1.02e-3, 1e-3))
    assert value == pytest.approx(2.0)


def test_a_plate_that_does_not_move_fails():
    flat = [0.0, 0.0, -0.1, -0.4]
    with pytest.raises(MeasureError):
        frontend.gains(frontend.OFFSETS_PS, flat)


def test_measures_are_read_in_order_and_a_missing_one_fails():
    log = "".join(f"topp{i} = {0.6 + d:.3f}\ntopn{i} = 0.6\n"
                  for i, d in enumerate([0.01, 0.04, -0.01, -0.04]))
    assert frontend.read_measures(log, 4) == pytest.approx([0.01, 0.04, -0.01, -0.04])
    with pytest.raises(MeasureError):
        frontend.read_measures(log.replace("topn2", "xx"), 4)


def test_stimulus_puts_div_at_each_offset():
    ref, div = frontend.stimulus(1.8)
    rises = [t for (t, v), (_, w) in zip(ref[1:], ref[2:]) if v == 0.0 and w == 1.8]
    div_rises = [t for (t, v), (_, w) in zip(div[1:], div[2:]) if v == 0.0 and w == 1.8]
    offsets = [round((d - r) * 1000, 6) for r, d in zip(rises, div_rises)]
    assert offsets == [0.0] + list(frontend.OFFSETS_PS)


def flat_devices():
    text = (ROOT / "blocks" / "tdc_frontend.spice").read_text()
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")]


def test_flat_schematic_holds_every_device_of_the_four_blocks():
    expected = []
    for block, instance in (("pfd", "xpfd"), ("comparator", "xcmp"), ("cdac", "xdac"),
                            ("chargepump", "xpump")):
        text = (ROOT / "blocks" / f"{block}.spice").read_text()
        expected += [f"{instance}_{line.split()[0]}" for line in text.splitlines()
                     if line.startswith("x") and "diode" not in line]
    assert sorted(flat_devices()) == sorted(expected)


def test_layout_labels_every_port(tmp_path):
    out = tmp_path / "tdc_frontend.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "tdc_frontend.py"), "--out", str(out)],
                   check=True, capture_output=True)
    cell = gdstk.read_gds(str(out)).top_level()[0]
    labels = {label.text for label in cell.labels}
    header = re.search(r"^\.subckt tdc_frontend (.*)$",
                       (ROOT / "blocks" / "tdc_frontend.spice").read_text(), re.M)
    assert set(header.group(1).split()) <= labels
