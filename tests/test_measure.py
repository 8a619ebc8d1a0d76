import math

import numpy as np
import pytest

from punvo import measure


def uneven_time(stop, points, seed=7):
    """Strictly increasing samples from 0 to stop with random spacing."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def sine(frequency, time, offset=0.0, amplitude=1.0):
    return offset + amplitude * np.sin(2 * math.pi * frequency * time)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# READ_WRDATA AND COLUMNS

WRDATA = (
    " 0.000000000000000e+00  1.800000000000000e+00  0.000000000000000e+00 -2.000000000000000e-03\n"
    " 1.000000000000000e-10  1.700000000000000e+00  1.000000000000000e-10 -2.500000000000000e-03\n"
    " 2.500000000000000e-10  1.500000000000000e+00  2.500000000000000e-10 -3.000000000000000e-03\n"
)


def test_read_wrdata_values(tmp_path):
    data = measure.read_wrdata(write(tmp_path, WRDATA))
    assert data.shape == (3, 4)
    assert data[2, 0] == pytest.approx(2.5e-10)
    assert data[1, 3] == pytest.approx(-2.5e-3)


def test_columns_pairs(tmp_path):
    (time_a, value_a), (time_b, value_b) = measure.columns(write(tmp_path, WRDATA), 2)
    assert list(value_a) == pytest.approx([1.8, 1.7, 1.5])
    assert list(value_b) == pytest.approx([-2e-3, -2.5e-3, -3e-3])
    assert list(time_b) == pytest.approx([0, 1e-10, 2.5e-10])


def test_columns_wrong_count(tmp_path):
    with pytest.raises(ValueError):
        measure.columns(write(tmp_path, WRDATA), 3)


def test_read_wrdata_vector_names(tmp_path):
    data = measure.read_wrdata(write(tmp_path, "time v(a) time v(b)\n" + WRDATA))
    assert data.shape == (3, 4)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_empty(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, ""))


def test_read_wrdata_truncated_line(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, WRDATA + " 3.0e-10  1.4e+00  3.0e-10\n"))


def test_read_wrdata_garbled_line(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, WRDATA + " 3.0e-10  1.4e+0x  3.0e-10 -3e-3\n"))


def test_read_wrdata_nan(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, WRDATA + " 3.0e-10  nan  3.0e-10 -3e-3\n"))


# CROSSINGS

def test_crossings_rise_and_fall():
    frequency = 123e6
    time = uneven_time(9.75 / frequency, 2000)
    value = sine(frequency, time, offset=0.9, amplitude=0.4)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    # sine starts exactly at the level, which counts as above
    assert rises == pytest.approx(np.arange(1, 10) / frequency, abs=1e-12)
    assert falls == pytest.approx((np.arange(10) + 0.5) / frequency, abs=1e-12)


def test_crossings_interpolated():
    edges = measure.crossings([0.0, 1.0, 3.0], [0.0, 0.2, 1.0], 0.6)
    assert edges == pytest.approx([2.0])


def test_crossings_wrong_edge_name():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


def test_crossings_length_mismatch():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_crossings_one_point():
    with pytest.raises(ValueError):
        measure.crossings([0.0], [1.0], 0.5)


def test_crossings_empty():
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)


def test_crossings_time_not_increasing():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_crossings_nan():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)


# FREQUENCY

def test_frequency_uneven_sine():
    frequency = 537e6
    time = uneven_time(20 / frequency, 3000)
    value = sine(frequency, time, offset=0.9, amplitude=0.4)
    assert measure.frequency(time, value, 0.9) == pytest.approx(frequency, rel=1e-6)


def test_frequency_skips_start_up():
    # 100 MHz for 25 ns (rises at 10 and 20 ns), then 400 MHz
    time = np.linspace(0, 50e-9, 50001)
    phase = np.where(time < 25e-9, 100e6 * time, 2.5 + 400e6 * (time - 25e-9))
    value = np.sin(2 * math.pi * phase)
    assert measure.frequency(time, value, 0.0, skip=2) == pytest.approx(400e6, rel=1e-6)
    assert measure.frequency(time, value, 0.0) < 390e6


def test_frequency_square_wave():
    # 50 samples a period, 20 % rise and fall
    period = 1.25e-9
    time = uneven_time(8 * period, 400, seed=3)
    phase = (time / period) % 1
    value = np.clip(np.where(phase < 0.5, phase, 1 - phase) * 10 - 1.5, 0, 1) * 1.8
    assert measure.frequency(time, value, 0.9) == pytest.approx(1 / period, rel=1e-3)


def test_frequency_too_few_crossings():
    time = np.linspace(0, 2.5e-9, 500)
    with pytest.raises(ValueError):
        measure.frequency(time, sine(1e9, time), 0.0)


def test_frequency_skip_leaves_too_few():
    time = np.linspace(0, 10e-9, 2000)
    with pytest.raises(ValueError):
        measure.frequency(time, sine(1e9, time), 0.0, skip=8)


# EDGE OFFSETS AND STATIC PHASE ERROR

REFERENCE = np.arange(40) * 20e-9 + 3e-9


def test_edge_offsets_late_feedback():
    assert measure.edge_offsets(REFERENCE, REFERENCE + 37e-12) == pytest.approx(37e-12, abs=1e-15)


def test_edge_offsets_early_feedback():
    assert measure.edge_offsets(REFERENCE, REFERENCE - 37e-12) == pytest.approx(-37e-12, abs=1e-15)


def test_edge_offsets_nearest_edge():
    feedback = np.array([9e-9, 22.9e-9, 43.2e-9])
    assert measure.edge_offsets([3e-9, 23e-9, 43e-9], feedback) == pytest.approx([6e-9, -0.1e-9, 0.2e-9])


def test_edge_offsets_empty():
    with pytest.raises(ValueError):
        measure.edge_offsets([], REFERENCE)
    with pytest.raises(ValueError):
        measure.edge_offsets(REFERENCE, [])


def settling(sign):
    """Feedback 2 ns late, settling to 37 ps off in sign."""
    offsets = 2e-9 * np.exp(-np.arange(40) / 3.0) + sign * 37e-12
    offsets[-10:] = sign * 37e-12
    return REFERENCE + offsets


def test_static_phase_error_late():
    assert measure.static_phase_error(REFERENCE, settling(+1), 10) == pytest.approx(37e-12, abs=1e-15)


def test_static_phase_error_early():
    assert measure.static_phase_error(REFERENCE, settling(-1), 10) == pytest.approx(-37e-12, abs=1e-15)


def test_static_phase_error_too_few_pairs():
    with pytest.raises(ValueError):
        measure.static_phase_error(REFERENCE[:5], REFERENCE[:5], 10)


# LOCKED

JITTER = np.random.default_rng(11).uniform(-5e-12, 5e-12, REFERENCE.size)


def test_locked_steady():
    assert measure.locked(REFERENCE, REFERENCE + 37e-12 + JITTER, 32, 20e-9, 10e-12)


def test_locked_jitter_over_tolerance():
    assert not measure.locked(REFERENCE, REFERENCE + 37e-12 + 4 * JITTER, 32, 20e-9, 10e-12)


def test_locked_frequency_off():
    # feedback 1 % slow
    feedback = 3e-9 + np.arange(41) * 20.2e-9
    assert not measure.locked(REFERENCE, feedback, 32, 20e-9, 100e-12)


def test_locked_missing_edge():
    feedback = np.delete(REFERENCE + 37e-12, 30)
    assert not measure.locked(REFERENCE, feedback, 32, 20e-9, 10e-12)


def test_locked_extra_edge():
    feedback = np.sort(np.append(REFERENCE + 37e-12, REFERENCE[30] + 10e-9))
    assert not measure.locked(REFERENCE, feedback, 32, 20e-9, 10e-12)


def test_locked_offset_over_quarter_period():
    assert not measure.locked(REFERENCE, REFERENCE + 6e-9, 32, 20e-9, 10e-12)
    assert not measure.locked(REFERENCE, REFERENCE - 6e-9, 32, 20e-9, 10e-12)


def test_locked_no_feedback():
    assert not measure.locked(REFERENCE, [], 32, 20e-9, 10e-12)


def test_locked_too_few_reference_edges():
    with pytest.raises(ValueError):
        measure.locked(REFERENCE[:8], REFERENCE[:8], 32, 20e-9, 10e-12)


def test_locked_nan():
    with pytest.raises(ValueError):
        measure.locked(REFERENCE, np.append(REFERENCE, math.nan), 32, 20e-9, 10e-12)


# BAND SPAN

# merged: 400-450 | gap | 480-560 (touching at 520) | gap | 600-650
BOTTOM = [400e6, 480e6, 520e6, 600e6]
TOP = [450e6, 520e6, 560e6, 650e6]


def test_band_span_gap_below_and_above():
    assert measure.band_span(BOTTOM, TOP, 500e6) == (480e6, 560e6)


def test_band_span_order_of_codes_and_columns():
    # bottom above top and codes shuffled give the same span
    assert measure.band_span(TOP[::-1], BOTTOM[::-1], 500e6) == (480e6, 560e6)


def test_band_span_overlapping_bands_merge():
    assert measure.band_span([500e6, 530e6, 590e6], [540e6, 595e6, 610e6], 600e6) == (500e6, 610e6)


def test_band_span_target_in_gap_below():
    # 470 is 10 below 480 and 20 above 450
    assert measure.band_span(BOTTOM, TOP, 470e6) == (480e6, 560e6)


def test_band_span_target_in_gap_above():
    # 570 is 10 above 560 and 30 below 600
    assert measure.band_span(BOTTOM, TOP, 570e6) == (480e6, 560e6)
    assert measure.band_span(BOTTOM, TOP, 590e6) == (600e6, 650e6)


def test_band_span_target_outside_all():
    assert measure.band_span(BOTTOM, TOP, 300e6) == (400e6, 450e6)
    assert measure.band_span(BOTTOM, TOP, 900e6) == (600e6, 650e6)


def test_band_span_empty():
    with pytest.raises(ValueError):
        measure.band_span([], [], 500e6)


def test_band_span_unequal_lengths():
    with pytest.raises(ValueError):
        measure.band_span(BOTTOM, TOP[:3], 500e6)


def test_band_span_nan():
    with pytest.raises(ValueError):
        measure.band_span([400e6, math.nan], [450e6, 500e6], 500e6)


def test_band_span_non_positive():
    with pytest.raises(ValueError):
        measure.band_span([400e6, 0.0], [450e6, 500e6], 500e6)


# OVERLAP

# mids 10 MHz apart; overlaps 5, 3 and 8 MHz
MIDDLE = [100e6, 110e6, 120e6, 130e6]


def test_overlap_least_in_middle():
    bottom = [95e6, 100e6, 112e6, 120e6]
    top = [105e6, 115e6, 128e6, 140e6]
    # pairs: 105-100, 115-112, 128-120
    assert measure.overlap_min_pct(bottom, MIDDLE, top) == pytest.approx(30.0)


def test_overlap_least_at_first_pair():
    bottom = [95e6, 102.5e6, 111e6, 121e6]
    top = [105e6, 118e6, 129e6, 140e6]
    # pairs: 2.5, 7, 8 MHz
    assert measure.overlap_min_pct(bottom, MIDDLE, top) == pytest.approx(25.0)


def test_overlap_least_at_last_pair():
    bottom = [95e6, 101e6, 111e6, 127.5e6]
    top = [109e6, 118e6, 130e6, 140e6]
    # pairs: 8, 7, 2.5 MHz
    assert measure.overlap_min_pct(bottom, MIDDLE, top) == pytest.approx(25.0)


def test_overlap_columns_swapped():
    # top below bottom, as when V_H gives the lower frequency
    bottom = [105e6, 115e6, 128e6, 140e6]
    top = [95e6, 100e6, 112e6, 120e6]
    assert measure.overlap_min_pct(bottom, MIDDLE, top) == pytest.approx(30.0)


def test_overlap_gap_is_negative():
    assert measure.overlap_min_pct([95e6, 108e6], [100e6, 110e6], [105e6, 112e6]) == pytest.approx(-30.0)


def test_overlap_non_monotonic_fails():
    bottom = [95e6, 100e6, 112e6, 120e6]
    top = [105e6, 115e6, 128e6, 140e6]
    middle = [100e6, 110e6, 109e6, 130e6]
    assert measure.overlap_min_pct(bottom, middle, top) == -100.0


def test_overlap_one_code():
    with pytest.raises(ValueError):
        measure.overlap_min_pct([95e6], [100e6], [105e6])


def test_overlap_unequal_lengths():
    with pytest.raises(ValueError):
        measure.overlap_min_pct([95e6, 100e6], [100e6, 110e6, 120e6], [105e6, 115e6])


def test_overlap_nan():
    with pytest.raises(ValueError):
        measure.overlap_min_pct([95e6, 100e6], [100e6, math.nan], [105e6, 115e6])


# KV

def test_kv_per_volt_positive_when_low_is_fast():
    # 40 MHz over 0.11 V at 800 MHz
    kv = measure.kv_per_volt(780e6, 820e6, 1.66, 1.55, 800e6)
    assert kv == pytest.approx(40 / 0.11 / 800)


def test_kv_per_volt_negative_when_low_is_slow():
    assert measure.kv_per_volt(820e6, 780e6, 1.66, 1.55, 800e6) == pytest.approx(-40 / 0.11 / 800)


def test_kv_per_volt_bad_voltages():
    with pytest.raises(ValueError):
        measure.kv_per_volt(780e6, 820e6, 1.55, 1.66, 800e6)
    with pytest.raises(ValueError):
        measure.kv_per_volt(780e6, 820e6, 1.6, 1.6, 800e6)


def test_kv_per_volt_bad_middle():
    with pytest.raises(ValueError):
        measure.kv_per_volt(780e6, 820e6, 1.66, 1.55, 0.0)


# POWER

def test_mean_power_ramp_window_between_samples():
    # 1 mA + 0.1 mA/ns; mean over 2.5 to 7.3 ns is at 4.9 ns
    time = uneven_time(10e-9, 101)
    current = 1e-3 + 0.1e-3 * time / 1e-9
    power = measure.mean_power(time, current, 1.8, 2.5e-9, 7.3e-9)
    assert power == pytest.approx(1.8 * 1.49e-3, rel=1e-9)


def test_mean_power_ripple_averages_out():
    # 2 mA with 1 mA of 800 MHz ripple over whole periods
    time = uneven_time(20e-9, 4000)
    current = 2e-3 + 1e-3 * np.sin(2 * math.pi * 800e6 * time)
    power = measure.mean_power(time, current, 1.8, 5e-9, 15e-9)
    assert power == pytest.approx(3.6e-3, rel=1e-4)


def test_mean_power_window_outside():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.ones(11), 1.8, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.ones(11), 1.8, -1e-9, 5e-9)


def test_mean_power_empty_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.ones(11), 1.8, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.ones(11), 1.8, 6e-9, 5e-9)


def test_mean_power_nan():
    time = np.linspace(0, 10e-9, 11)
    current = np.ones(11)
    current[4] = math.nan
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 1.8, 1e-9, 9e-9)


# REPEATED TIME POINTS

def test_unique_times_drops_repeats():
    time, value = measure.unique_times([0.0, 1.0, 1.0, 2.0], [5.0, 6.0, 7.0, 8.0])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(value) == [5.0, 6.0, 8.0]


def test_unique_times_keeps_several_vectors_aligned():
    time, first, second = measure.unique_times([0.0, 0.0, 1.0], [1.0, 2.0, 3.0], [4.0, 5.0, 6.0])
    assert list(first) == [1.0, 3.0]
    assert list(second) == [4.0, 6.0]


def test_unique_times_rejects_time_going_back():
    with pytest.raises(ValueError):
        measure.unique_times([0.0, 2.0, 1.0], [1.0, 2.0, 3.0])


def test_unique_times_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.unique_times([0.0, 1.0], [1.0])
    with pytest.raises(ValueError):
        measure.unique_times([0.0, float("nan")], [1.0, 2.0])
