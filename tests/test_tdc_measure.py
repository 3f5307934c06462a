import numpy as np
import pytest

from namsan import detector as tm

LSB = 0.0061


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0])
    assert tm.sample(time, np.array([0.0, 2.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(tm.MeasureError):
        tm.sample(time, np.array([0.0, 2.0]), 1.5)


@pytest.mark.parametrize("difference", [5.3, -5.3, 0.4, -0.4, 40.7, -63.2])
def test_refined_recovers_the_plate_difference(difference):
    # run the monotonic search on an ideal DAC
    left = difference
    code = 0
    for bit in range(6, -1, -1):
        decision = left > 0
        code |= decision << bit
        if bit:
            left += -(2 ** (bit - 1)) if decision else 2 ** (bit - 1)
    record = {"code": code, "residue_v": left * LSB}
    assert code - 64 == np.floor(difference)
    assert tm.refined(record, LSB) == pytest.approx(difference)


def make_records(gain_pos, gain_neg, offset=0.7, offsets=tm.OFFSETS_NS):
    out = []
    for dt in offsets:
        gain = gain_pos if dt > 0 else gain_neg
        value = min(max(offset + gain * dt, -64.0), 63.99)
        code = int(np.floor(value)) + 64
        if code in (0, 127):
            residue = 0.0
        else:
            residue = value - (code - (code & 1) - 63)
        out.append({"dt_ns": dt, "code": code, "residue_v": residue * LSB,
                    "msb_step_v": 32 * LSB * (1 if dt > 0 else -1),
                    "conv_ns": 6.0 + abs(dt), "release_ns": 8.0 + abs(dt),
                    "reset_v": (0.480, 0.485 if dt > 0.9 else 0.482)})
    return out


def test_figures_known_gains_and_order():
    result = tm.figures(make_records(80.0, 80.0))
    assert result["step_ps"] == pytest.approx(12.5, rel=1e-3)
    assert result["gain_mismatch_pct"] == pytest.approx(0.0, abs=0.05)
    # +0.78 ns clips at 127, -0.78 ns does not
    assert result["span_ns"] == pytest.approx(1.50, abs=1e-6)
    assert result["lsb_mv"] == pytest.approx(6.1)
    assert result["conv_ns"] == pytest.approx(6.95)
    assert result["release_ns"] == pytest.approx(8.95)
    assert result["reset_spread_mv"] == pytest.approx(5.0)
    high = tm.figures(make_records(88.0, 80.0))["gain_mismatch_pct"]
    low = tm.figures(make_records(80.0, 88.0))["gain_mismatch_pct"]
    assert high == pytest.approx(10.0, abs=0.1)
    assert low == pytest.approx(-9.09, abs=0.1)


def test_sample_takes_slopes_from_four_points_and_gives_no_span():
    sample = tm.OFFSETS_NS[:tm.SAMPLE_CONVERSIONS]
    assert sorted(sample) == [-0.6, -0.3, 0.3, 0.6]
    result = tm.figures(make_records(84.0, 80.0, offsets=sample))
    assert result["gain_mismatch_pct"] == pytest.approx(5.0, abs=0.1)
    assert result["step_ps"] == pytest.approx(1000 / 82.0, rel=0.01)
    assert "span_ns" not in result
    backward = tm.figures(make_records(80.0, 84.0, offsets=sample[::-1]))
    assert backward["gain_mismatch_pct"] == pytest.approx(-4.76, abs=0.1)


def test_slopes_ignore_points_near_zero():
    # a point near zero one LSB off would move a slope by about 2 % if it were used
    offsets = (0.03, -0.6, 0.6, -0.04, 0.3, -0.3)
    records = make_records(80.0, 80.0, offsets=offsets)
    records[0]["residue_v"] += LSB
    assert tm.figures(records)["gain_mismatch_pct"] == pytest.approx(0.0, abs=0.05)


def test_step_follows_gain():
    assert tm.figures(make_records(40.0, 40.0))["step_ps"] == pytest.approx(25.0, rel=1e-3)


def test_saturated_points_stay_out_of_the_fit():
    records = make_records(80.0, 80.0)
    codes = {r["dt_ns"]: r["code"] for r in records}
    assert codes[0.95] == 127 and codes[-0.95] == 0
    # a wrapped code beyond the span would pull the fit if it were used
    records[tm.OFFSETS_NS.index(0.95)]["code"] = 1
    with pytest.raises(tm.MeasureError):
        tm.check_saturation(records)


def test_span_stops_at_a_point_off_the_line():
    dt = np.array([-0.67, -0.34, -0.04, 0.03, 0.33, 0.66])
    value = 80.0 * dt
    linear = np.ones(6, dtype=bool)
    assert tm.linear_span(dt, value, 80.0, 0.0, linear) == pytest.approx(1.33)
    value[0] += 5.0
    assert tm.linear_span(dt, value, 80.0, 0.0, linear) == pytest.approx(1.0)
    linear[5] = False
    assert tm.linear_span(dt, value, 80.0, 0.0, linear) == pytest.approx(0.67)


def test_one_sided_data_fails():
    records = [r for r in make_records(80.0, 80.0) if r["dt_ns"] > 0]
    with pytest.raises(tm.MeasureError):
        tm.figures(records)


def wave_for(codes, eoc_delay=8.0, free_delay=10.0, clocks=7):
    """A sampled bench waveform with the given code after each REF edge."""
    step = 0.01e-9
    time = np.arange(0, (20 + 20 * len(codes) + 1) * 1e-9, step)
    vdd = 1.8
    phase = np.mod(time, 20e-9)
    wave = {"time": time, "v(ref)": np.where(phase < 10e-9, vdd, 0.0)}
    wave["v(ref)"][time < 10e-9] = vdd
    wave["v(ref)"][(time >= 10e-9) & (time < 20e-9)] = 0.0
    wave["v(div)"] = np.roll(wave["v(ref)"], 3)
    eoc = np.zeros_like(time)
    rst = np.zeros_like(time)
    clkc = np.zeros_like(time)
    bits = np.zeros((7, time.size))
    for k, code in enumerate(codes):
        edge = (20 + 20 * k) * 1e-9
        for n in range(clocks):
            start = edge + (1.5 + 0.8 * n) * 1e-9
            clkc[(time >= start) & (time < start + 0.3e-9)] = vdd
        eoc[(time >= edge + eoc_delay * 1e-9) & (time < edge + 21e-9)] = vdd
        rst[(time >= edge + eoc_delay * 1e-9) & (time < edge + free_delay * 1e-9)] = vdd
        after = time >= edge + eoc_delay * 1e-9
        for n in range(7):
            bits[n, after] = vdd * ((code >> n) & 1)
    wave.update({"v(eoc)": eoc, "v(xtdc.rst)": rst, "v(xtdc.clkc)": clkc,
                 "v(xtdc.topp)": np.full_like(time, 0.5), "v(xtdc.topn)": np.full_like(time, 0.5)})
    for n in range(7):
        wave[f"v(c{n})"] = bits[n]
    return wave


def test_conversions_read_code_at_the_next_edge():
    records = tm.conversions(wave_for([69, 58, 100]), 1.8, 3)
    assert [r["code"] for r in records] == [69, 58, 100]
    assert records[0]["conv_ns"] == pytest.approx(8.0, abs=0.02)
    assert records[0]["release_ns"] == pytest.approx(10.0, abs=0.02)


def test_conversions_catch_missing_eoc_and_late_reset():
    with pytest.raises(tm.MeasureError):
        tm.conversions(wave_for([69, 58]), 1.8, 3)
    with pytest.raises(tm.MeasureError):
        tm.conversions(wave_for([69, 58, 100], free_delay=20.5), 1.8, 3)


def test_garbled_raw_and_missing_file(tmp_path):
    bad = tmp_path / "tdc.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nBinary:\n" + b"\0" * 16)
    assert tm.main(["tdc_measure", str(tmp_path)]) == 1
    assert tm.main(["tdc_measure", str(tmp_path / "none")]) == 1


def test_worst_times_in_either_order():
    records = make_records(80.0, 80.0)
    records[0]["conv_ns"], records[0]["release_ns"] = 7.5, 9.5
    forward = tm.figures(records)
    backward = tm.figures(records[::-1])
    for result in (forward, backward):
        assert result["conv_ns"] == pytest.approx(7.5)
        assert result["release_ns"] == pytest.approx(9.5)


def test_a_conversion_with_an_extra_comparator_clock_fails():
    with pytest.raises(tm.MeasureError):
        tm.conversions(wave_for([69, 58, 100], clocks=8), 1.8, 3)
    with pytest.raises(tm.MeasureError):
        tm.conversions(wave_for([69, 58, 100], clocks=6), 1.8, 3)


def test_drift_is_in_millivolts():
    time = np.linspace(0, 101e-9, 1011)
    icp = np.where(time < 50e-9, 0.9, 0.9005)
    assert tm.drift_mv({"time": time, "v(icp)": icp}) == pytest.approx(0.5, rel=1e-6)
    assert tm.drift_mv({"time": time, "v(icp)": icp[::-1]}) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("end_ns, count", [(101.0, 4), (221.0, 10), (141.0, None), (99.0, None)])
def test_conversion_count_from_the_run_length(end_ns, count):
    wave = {"time": np.linspace(0, end_ns * 1e-9, 100)}
    if count is None:
        with pytest.raises(tm.MeasureError):
            tm.conversion_count(wave)
    else:
        assert tm.conversion_count(wave) == count


def test_offsets_must_be_the_stimulus_ones():
    records = make_records(80.0, 80.0)
    tm.check_offsets(records)
    records[3]["dt_ns"] = -records[3]["dt_ns"]
    with pytest.raises(tm.MeasureError):
        tm.check_offsets(records)


@pytest.mark.parametrize("sample, count", [(True, 4), (False, 10)])
def test_bench_run_length_gives_the_conversions_it_means(sample, count):
    from benches import tdc_bench
    end_ns = tdc_bench.stop_ns(sample)
    assert tm.conversion_count({"time": np.linspace(0, end_ns * 1e-9, 100)}) == count


@pytest.mark.parametrize("line, sample", [(".param MC_MM_SWITCH=1", True),
                                          (".param MC_MM_SWITCH=0", False),
                                          (".PARAM mc_mm_switch = 1", True)])
def test_bench_reads_a_sample_from_the_header(line, sample):
    from benches import tdc_bench
    assert tdc_bench.mismatch_sample(f"* tt\n{line}\n.param MC_PR_SWITCH=0\n") is sample


def test_bench_refuses_a_header_without_the_mismatch_switch():
    from benches import tdc_bench
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.mismatch_sample("* tt\n.param MC_PR_SWITCH=1\n")
