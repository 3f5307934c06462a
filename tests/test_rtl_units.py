"""Unit tests of the logic in Icarus: lock detection, watchdog, band search, gain trim, filter
boost and the band-step preload."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "cosim_top.sv")
BENCHES = ROOT / "tests" / "logic"


def simulate(tmp_path, bench, *plusargs, files=None):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    for name, text in (files or {}).items():
        (tmp_path / name).write_text(text)
    image = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image),
                    str(BENCHES / f"{bench}.sv")] + [str(p) for p in RTL],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=tmp_path,
                            check=True, capture_output=True, text=True, timeout=300)
    return result.stdout


# ---- lock detection ----

def run_lock(tmp_path, codes, masked=()):
    lines = [f"{(0x80 if k in masked else 0) | c:02x}" for k, c in enumerate(codes)]
    out = simulate(tmp_path, "lock_detect_bench", f"+cycles={len(codes)}",
                   files={"codes.txt": "\n".join(lines) + "\n"})
    rows = re.findall(r"cycle (\d+) lock (\d) loss (\d)", out)
    assert len(rows) == len(codes)
    return [int(r[1]) for r in rows], [int(r[2]) for r in rows]


def first(values):
    return values.index(1) if 1 in values else None


@pytest.mark.parametrize("edge", [60, 68])
def test_lock_after_32_codes_within_4(tmp_path, edge):
    lock, _ = run_lock(tmp_path, [edge] * 40)
    # code k is sampled at edge k+1 and counted at edge k+2, shown at line k+2
    assert first(lock) == 31 + 2


@pytest.mark.parametrize("outside", [59, 69])
def test_error_of_5_breaks_the_run(tmp_path, outside):
    lock, _ = run_lock(tmp_path, [64] * 20 + [outside] + [64] * 40)
    assert first(lock) == 21 + 31 + 2


def test_no_lock_after_31(tmp_path):
    lock, _ = run_lock(tmp_path, ([64] * 31 + [100]) * 2)
    assert first(lock) is None


@pytest.mark.parametrize("bad", [16, 112])
def test_loss_after_4_codes_beyond_48(tmp_path, bad):
    lock, loss = run_lock(tmp_path, [64] * 40 + [bad] * 6)
    assert first(lock) == 33
    assert first(loss) == 40 + 3 + 2
    assert lock[40 + 3 + 2] == 0 and sum(loss) == 1


@pytest.mark.parametrize("near", [17, 111])
def test_error_of_47_is_not_a_loss(tmp_path, near):
    _, loss = run_lock(tmp_path, [64] * 40 + [near] * 20)
    assert first(loss) is None


def test_three_bad_codes_are_not_a_loss(tmp_path):
    lock, loss = run_lock(tmp_path, [64] * 40 + ([0] * 3 + [64]) * 4)
    assert first(loss) is None and lock[-1] == 1


def test_mask_holds_off_loss(tmp_path):
    codes = [64] * 40 + [0] * 10
    _, loss = run_lock(tmp_path, codes, masked=range(40, 50))
    assert first(loss) is None


# ---- watchdog ----

def run_watchdog(tmp_path, *plusargs):
    out = simulate(tmp_path, "watchdog_bench", *plusargs)
    return [(float(t), int(lost), int(lol), int(hold)) for t, lost, lol, hold in
            re.findall(r"([\d.]+) ns ref_lost (\d) lol (\d) holdover (\d)", out)]


@pytest.mark.parametrize("level", ["", "+stuck_high"])
def test_ref_stop_raises_lol_within_8_to_11_div_cycles(tmp_path, level):
    args = ["+div_period=20.3", "+stop=1000", "+resume=3000"] + ([level] if level else [])
    changes = run_watchdog(tmp_path, *args)
    raised = [c for c in changes if c[1] == 1]
    assert raised, changes
    delay = raised[0][0] - 1000
    assert 8 * 20.3 <= delay <= 11 * 20.3
    assert raised[0][2] == 1 and raised[0][3] == 1
    cleared = [c for c in changes if c[0] > 3000 and c[1] == 0]
    assert cleared and cleared[0][0] - 3000 < 10 * 20.3


def test_unarmed_watchdog_stays_quiet(tmp_path):
    changes = run_watchdog(tmp_path, "+div_period=20.3", "+stop=1000", "+resume=3000",
                           "+unarmed")
    assert all(c[1] == 0 and c[2] == 0 for c in changes)


def test_short_gap_is_not_a_loss(tmp_path):
    # REF missing for 5 DIV cycles
    changes = run_watchdog(tmp_path, "+div_period=20", "+stop=1000", "+resume=1100")
    assert all(c[1] == 0 for c in changes)


# ---- band search ----

def geometric_counts(lowest=0.62, ratio=1.0583):
    return [round(lowest * ratio ** b * 640) for b in range(16)]


def run_search(tmp_path, counts, target):
    out = simulate(tmp_path, "band_search_bench", f"+target={target}",
                   files={"counts.txt": "\n".join(f"{c:03x}" for c in counts) + "\n"})
    band, windows, pair, low, high = map(int, re.search(
        r"band (\d+) windows (\d+) pair (\d+) counts (\d+) (\d+)", out).groups())
    return band, windows, pair, low, high


def nearest(counts, target):
    return min(range(16), key=lambda b: (abs(counts[b] - target), b))


def test_target_just_under_next_band_is_not_lost(tmp_path):
    # band centres at 1.045 and 1.106 GHz, target 1.1 GHz (N 22)
    counts = geometric_counts()
    counts[9], counts[10] = 669, 708
    band, windows, pair, low, high = run_search(tmp_path, counts, 22 * 32)
    assert band == 10 and windows == 5
    assert (pair, low, high) == (9, 669, 708)


def test_nearer_lower_band_wins(tmp_path):
    counts = geometric_counts()
    counts[9], counts[10] = 700, 740
    assert run_search(tmp_path, counts, 22 * 32)[0] == 9


@pytest.mark.parametrize("n", range(18, 23))
def test_nearest_band_at_every_n(tmp_path, n):
    counts = geometric_counts()
    band, windows, _, _, _ = run_search(tmp_path, counts, n * 32)
    assert band == nearest(counts, n * 32) and windows == 5


@pytest.mark.parametrize("target, expected", [(100, 0), (4000, 15)])
def test_targets_off_the_ends(tmp_path, target, expected):
    assert run_search(tmp_path, geometric_counts(), target)[0] == expected


# ---- gain trim ----

def run_trim(tmp_path, low, high, n, spread_min=16, spread_max=96):
    out = simulate(tmp_path, "gain_trim_bench", f"+low={low}", f"+high={high}", f"+n={n}",
                   f"+spread_min={spread_min}", f"+spread_max={spread_max}")
    values = dict(re.findall(r"(\w+) (\d+)", out))
    assert values["done"] == "1"
    return {k: int(v) for k, v in values.items()}


@pytest.mark.parametrize("low, high, n", [(678, 722, 22), (500, 533, 18), (600, 690, 20),
                                          (700, 720, 22)])
def test_kp_from_counts(tmp_path, low, high, n):
    result = run_trim(tmp_path, low, high, n)
    spread = high - low
    kp = 0.128 * n / spread * 65536
    assert result["implausible"] == 0
    assert abs(result["kp"] - kp) <= 1
    assert abs(result["ki"] - kp / 64) <= 1
    assert abs(result["codes_per_count"] - 80 * 4096 / spread) <= 1


@pytest.mark.parametrize("low, high, limits", [(700, 715, (16, 96)), (600, 697, (16, 96)),
                                               (722, 678, (16, 96)), (700, 707, (0, 96))])
def test_implausible_spread(tmp_path, low, high, limits):
    result = run_trim(tmp_path, low, high, 22, *limits)
    assert result["implausible"] == 1 and result["kp"] == 0


# ---- filter gain boost ----

def run_boost(tmp_path, codes, boosted, kp=1 << 15, ki=1 << 13):
    lines = [f"{(0x80 if k in boosted else 0) | c:02x}" for k, c in enumerate(codes)]
    out = simulate(tmp_path, "pi_boost_bench", f"+cycles={len(codes)}", f"+kp={kp}",
                   f"+ki={ki}", files={"codes.txt": "\n".join(lines) + "\n"})
    rows = [int(f) for f in re.findall(r"cycle \d+ fine (\d+)", out)]
    assert len(rows) == len(codes)
    return rows


@pytest.mark.parametrize("error", [8, -8])
def test_boost_doubles_kp_and_quadruples_ki(tmp_path, error):
    # kp e = 4 and ki e = 1 a cycle are whole codes; code k reaches FINE at line k + 2
    codes = [64] * 4 + [64 + error] * 12
    plain = run_boost(tmp_path, codes, ())
    boosted = run_boost(tmp_path, codes, range(len(codes)))
    sign = 1 if error > 0 else -1
    assert [f - 64 for f in plain[6:10]] == [sign * (4 + k) for k in range(1, 5)]
    assert [f - 64 for f in boosted[6:10]] == [sign * (8 + 4 * k) for k in range(1, 5)]
    assert plain[:6] == boosted[:6] == [64] * 6


def test_boost_ends_with_the_integral_kept(tmp_path):
    # boost acts on the registered error, so lines 5 to 8 boost the first four updates
    codes = [64] * 4 + [72] * 12
    fine = run_boost(tmp_path, codes, range(5, 9))
    assert [f - 64 for f in fine[6:14]] == [12, 16, 20, 24, 21, 22, 23, 24]


# ---- band-step preload ----

def run_recentre(tmp_path, fine, advance, step=80):
    out = simulate(tmp_path, "recentre_bench", f"+fine={fine}", f"+advance={advance}", f"+step={step}")
    rows = [tuple(int(v) for v in row) for row in
            re.findall(r"cycle \d+ preload (\d) step (-?\d+) up (\d) down (\d)", out)]
    assert len(rows) == 48
    return rows


def expected_step(step, offset):
    # the table's step plus (r - 1) codes for each code of offset, r - 1 = step / 1296
    return step + (step * offset * 809 + (1 << 19) >> 20)


@pytest.mark.parametrize("fine, advance, split", [
    (122, 2, (20, 59)),             # up: step 79 from FINE 122, a quarter ahead
    (122, 0, (0, 79)),
    (122, 8, (79, 0)),
    (122, 15, (79, 0)),             # more than a cycle is taken as one
    (5, 2, (19, 57)),               # down: step 76 to a start of FINE 5
    (5, 5, (48, 28)),
])
def test_preload_is_split_around_the_band_step(tmp_path, fine, advance, split):
    rows = run_recentre(tmp_path, fine, advance)
    upward = fine > 119
    moves = [k for k, row in enumerate(rows) if row[2] or row[3]]
    assert len(moves) == 1
    k = moves[0]
    assert rows[k][2:] == ((1, 0) if upward else (0, 1))
    sign = -1 if upward else 1
    assert rows[k - 1][:2] == (1, sign * split[0]) and rows[k][:2] == (1, sign * split[1])
    assert not any(row[0] for j, row in enumerate(rows) if j not in (k - 1, k))
    offset = fine - 80 - 64 if upward else fine - 64
    assert sum(split) == expected_step(80, offset)
