import numpy as np
import pytest

from lapseflash import measure, record, transfer
from lapseflash.record import RecordError

VDD = 1.2


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def ideal_ramp(narrow, samples_per_lsb=8):
    low, high = transfer.span(narrow)
    step = transfer.lsb(narrow)
    vin = np.arange(low - 0.25 * step, high + 0.25 * step, step / samples_per_lsb) + step / 100
    return vin, transfer.ideal_code(vin, narrow)


def shifted_codes(vin, narrow, shifts):
    """Codes of a converter whose transition k is moved by shifts[k] LSB."""
    transitions = transfer.ideal_transitions(narrow).copy()
    for code, shift in shifts.items():
        transitions[code - 1] += shift * transfer.lsb(narrow)
    return np.array([int(np.sum(v >= transitions)) for v in vin])


# TRANSFER FUNCTION

def test_ideal_points_of_both_ranges():
    assert transfer.lsb(0) == pytest.approx(0.05625)
    assert transfer.lsb(1) == pytest.approx(0.028125)
    assert transfer.ideal_transitions(1)[0] == pytest.approx(0.403125)
    assert transfer.ideal_code([0.14, 0.5, 1.2], 0).tolist() == [0, 6, 15]


def test_bin_distance_of_neighbour_and_second_neighbour():
    step = transfer.lsb(1)
    vin = transfer.ideal_transitions(1)[14] + 0.1 * step
    assert transfer.bin_distance_lsb([vin], [15], 1)[0] == pytest.approx(0)
    assert transfer.bin_distance_lsb([vin], [14], 1)[0] == pytest.approx(0.1)
    assert transfer.bin_distance_lsb([vin], [13], 1)[0] == pytest.approx(1.1)


# RAMP

@pytest.mark.parametrize("narrow", [0, 1])
def test_ideal_ramp_is_clean(narrow):
    vin, codes = ideal_ramp(narrow)
    figures = measure.ramp_figures(vin, codes, narrow)
    assert figures["missing_codes"] == 0
    assert figures["backsteps"] == 0
    assert figures["max_error_lsb"] <= 1 / 16 + 1e-9


def test_known_transition_error_is_measured_to_a_sixteenth():
    vin, _ = ideal_ramp(1)
    figures = measure.ramp_figures(vin, shifted_codes(vin, 1, {5: 0.5}), 1)
    assert figures["max_error_lsb"] == pytest.approx(0.5, abs=1 / 16 + 1e-9)


@pytest.mark.parametrize("shifts", [{3: 0.3, 10: -0.7}, {3: -0.7, 10: 0.3}])
def test_worst_transition_is_picked_in_either_order(shifts):
    vin, _ = ideal_ramp(0)
    figures = measure.ramp_figures(vin, shifted_codes(vin, 0, shifts), 0)
    assert figures["max_error_lsb"] == pytest.approx(0.7, abs=1 / 16 + 1e-9)


def test_missing_code_and_backstep_are_counted():
    vin, codes = ideal_ramp(1)
    missing = np.where(codes == 7, 8, codes)
    assert measure.ramp_figures(vin, missing, 1)["missing_codes"] == 1

    backstep = codes.copy()
    first_nine = np.nonzero(codes == 9)[0][0]
    backstep[first_nine + 1] = 8
    assert measure.ramp_figures(vin, backstep, 1)["backsteps"] == 1


def test_narrow_ramp_read_as_wide_fails():
    vin, codes = ideal_ramp(1)
    with pytest.raises(RecordError):
        measure.ramp_figures(vin, codes, 0)


def test_falling_ramp_is_refused():
    vin, codes = ideal_ramp(0)
    with pytest.raises(RecordError):
        measure.ramp_figures(vin[::-1], codes[::-1], 0)


# SAMPLING

def clocked_adc(narrow, vin_of_time, period=4e-9, cycles=40, delay=0.5e-9, lag_cycles=1.5):
    """Waveforms of an ideal ADC: CLK at the source, D updated one and a half cycles plus delay after each edge."""
    time = np.arange(0, cycles * period, period / 200)
    phase = np.mod(time, period) / period
    clk = np.where(phase < 0.5, VDD, 0.0)
    edges = np.arange(cycles) * period
    codes = transfer.ideal_code(vin_of_time(edges), narrow)
    updates = edges + lag_cycles * period + delay
    code_now = np.zeros(len(time), dtype=int)
    for update, code in zip(updates, codes):
        code_now[time >= update] = code
    bits = [np.where((code_now >> weight) & 1, VDD, 0.0) for weight in range(4)]
    rst_n = np.where(time > 2 * period, VDD, 0.0)
    return time, clk, vin_of_time(time), bits, rst_n, edges, codes


def test_code_of_each_edge_is_read_from_its_own_edge():
    def vin_of_time(t):
        return 0.375 + 0.45 * t / 160e-9

    time, clk, vin, bits, rst_n, edges, codes = clocked_adc(1, vin_of_time)
    sample_times, sampled, read = measure.conversions(time, clk, vin, bits, rst_n, VDD)
    first = int(np.argmin(np.abs(edges - sample_times[0])))
    assert np.allclose(sample_times, edges[first:first + len(sample_times)], atol=3e-11)
    assert np.array_equal(read, codes[first:first + len(read)])
    assert np.allclose(sampled, vin_of_time(sample_times))


def test_code_of_a_one_cycle_shorter_pipeline_is_not_taken_for_its_own_edge():
    def vin_of_time(t):
        return 0.375 + 0.45 * t / 160e-9

    time, clk, vin, bits, rst_n, edges, codes = clocked_adc(1, vin_of_time, lag_cycles=0.5)
    sample_times, _, read = measure.conversions(time, clk, vin, bits, rst_n, VDD)
    first = int(np.argmin(np.abs(edges - sample_times[0])))
    assert not np.array_equal(read, codes[first:first + len(read)])
    assert np.array_equal(read, codes[first + 1:first + 1 + len(read)])


def test_falling_edges_are_not_sampling_edges():
    time = np.linspace(0, 10e-9, 1001)
    clk = np.where(np.mod(time, 4e-9) < 2e-9, VDD, 0.0)
    rising = measure.crossings(time, clk, VDD / 2)
    falling = measure.crossings(time, clk, VDD / 2, rising=False)
    assert np.allclose(rising, [4e-9, 8e-9], atol=2e-11)
    assert np.allclose(falling, [2e-9, 6e-9, 10e-9][: len(falling)], atol=2e-11)


def test_half_level_bit_reads_as_undecided():
    time = np.array([0.0, 1e-9, 2e-9])
    bits = [np.full(3, VDD), np.full(3, VDD / 2), np.zeros(3), np.zeros(3)]
    assert measure.read_codes(time, bits, [1e-9], VDD).tolist() == [-1]


# STEP

def step_record(narrow, codes_after_step):
    step = transfer.lsb(narrow)
    low, high = transfer.span(narrow)
    tap15 = transfer.ideal_transitions(narrow)[14]
    vin = np.array([low - 0.5 * step] * 3 + [tap15 + 0.1 * step] * 3 + [high + 0.5 * step] * 3)
    codes = np.array([0, 0, 0, *codes_after_step, 15, 15, 15])
    return np.arange(len(vin)) * 4e-9, vin, codes


@pytest.mark.parametrize("late, expected", [(15, 0.0), (14, 0.1), (13, 1.1)])
def test_step_error_counts_from_the_bin_edge(late, expected):
    times, vin, codes = step_record(1, [late, 15, 15])
    figures = measure.step_figures(times, vin, codes, 1)
    assert figures["max_error_lsb"] == pytest.approx(expected, abs=1e-9)


def test_step_residual_and_lag_of_a_known_tap_wave():
    narrow = 1
    step = transfer.lsb(narrow)
    times, vin, codes = step_record(narrow, [15, 15, 15])
    time = np.linspace(0, times[-1], 2001)
    tap15 = transfer.ideal_transitions(narrow)[14]
    tap_wave = np.full(len(time), tap15)
    tap_wave[(time > times[3] - 1e-9) & (time < times[3] + 1e-9)] += 0.3 * step
    pin = np.interp(time, times, vin)
    figures = measure.step_figures(times, vin, codes, narrow, time, {15: tap_wave}, pin)
    assert figures["residual_tap15_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["lag_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_record_without_step_fails():
    times = np.arange(5) * 4e-9
    with pytest.raises(RecordError):
        measure.step_figures(times, np.full(5, 0.5), np.full(5, 4), 1)


# WAKE

def wake_run(release=100e-9, correct_from=112e-9, bias_settled=115e-9, end=160e-9, pd_high_from=40e-9):
    period = 4e-9
    time = np.arange(0, end, 0.02e-9)
    pd = np.where((time > pd_high_from) & (time < release), VDD, 0.0)
    clkd_phase = np.mod(time - period / 2, period) / period
    running = (time < pd_high_from + 2 * period) | (time > release + 2 * period)
    clkd = np.where(running & (clkd_phase < 0.5), VDD, 0.0)
    clkd[~running] = VDD
    code = np.where(time < correct_from, 5, 8)
    bits = [np.where((code >> weight) & 1, VDD, 0.0) for weight in range(4)]
    ibias = np.where(time < bias_settled, 0.9, 0.6)
    return {"time": time, "pd": pd, "clkd": clkd, "bits": bits, "ibias": ibias}


def wake_reference():
    period = 4e-9
    time = np.arange(0, 60e-9, 0.02e-9)
    clkd = np.where(np.mod(time - period / 2, period) / period < 0.5, VDD, 0.0)
    bits = [np.full(len(time), VDD * ((8 >> weight) & 1)) for weight in range(4)]
    return {"time": time, "pd": np.zeros(len(time)), "clkd": clkd, "bits": bits, "ibias": np.full(len(time), 0.6)}


def vin_of_code(code):
    return transfer.ideal_transitions(1)[code - 1] + 0.25 * transfer.lsb(1)


# A bias step at bias_settled enters the 1% band of its one-cycle mean 0.98 of a period later.
@pytest.mark.parametrize("correct_from, bias_settled, expected", [(112e-9, 115e-9, 18.92), (122.2e-9, 104e-9, 22)])
def test_wake_is_the_later_of_code_and_bias(correct_from, bias_settled, expected):
    figures = measure.wake_figures(wake_run(correct_from=correct_from, bias_settled=bias_settled),
                                   wake_reference(), VDD, 1, vin_of_code(8), ["ibias"])
    assert figures["wake_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["reference_error_lsb"] == 0


def test_wake_bias_ripple_at_the_clock_is_averaged():
    run = wake_run(correct_from=112e-9, bias_settled=115e-9)
    run["ibias"] = run["ibias"] + np.where(np.mod(run["time"], 4e-9) < 2e-9, 0.05, -0.05)
    figures = measure.wake_figures(run, wake_reference(), VDD, 1, vin_of_code(8), ["ibias"])
    assert figures["bias_ns"] == pytest.approx(18.92, abs=0.1)


def test_cycle_mean_of_a_ramp_lags_half_a_period():
    time = np.linspace(0, 40e-9, 4001)
    grid, mean = measure.cycle_mean(time, time * 1e9, 4e-9)
    assert mean[-1] == pytest.approx(38.0, abs=1e-3)
    assert grid[-1] == pytest.approx(40e-9, abs=1e-12)


def test_wake_without_clkd_after_release_fails():
    run = wake_run()
    run["clkd"] = np.where(run["time"] > 100e-9, VDD, run["clkd"])
    with pytest.raises(RecordError):
        measure.wake_figures(run, wake_reference(), VDD, 1, vin_of_code(8), ["ibias"])


def test_wake_with_a_line_unsettled_at_the_end_has_no_wake_time():
    run = wake_run(bias_settled=1e-6)
    figures = measure.wake_figures(run, wake_reference(), VDD, 1, vin_of_code(8), ["ibias"])
    assert "wake_ns" not in figures and "bias_ns" not in figures
    assert figures["code_ns"] == pytest.approx(10.02, abs=0.1)
    assert figures["reference_error_lsb"] == 0


def test_wake_reference_far_from_ideal_is_reported():
    figures = measure.wake_figures(wake_run(), wake_reference(), VDD, 1, vin_of_code(10), ["ibias"])
    assert figures["reference_error_lsb"] == pytest.approx(1.25, abs=1e-6)


def test_wake_with_code_never_lasting_fails():
    run = wake_run(correct_from=1e-6)
    with pytest.raises(RecordError):
        measure.wake_figures(run, wake_reference(), VDD, 1, vin_of_code(8), ["ibias"])


# RECORDS

def test_record_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, {"time": np.arange(20) * 1e-9, "v(a)": np.linspace(0, 1, 20)})
    data = record.read(path, ["v(a)"])
    assert data["v(a)"][-1] == pytest.approx(1.0)


@pytest.mark.parametrize("damage", ["missing", "no_header", "text", "short_row", "column", "nan", "time"])
def test_garbled_record_fails(tmp_path, damage):
    path = tmp_path / "run.dat"
    write_record(path, {"time": np.arange(20) * 1e-9, "v(a)": np.linspace(0, 1, 20)})
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "no_header":
        path.write_text("\n".join(lines[1:]))
    elif damage == "text":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif damage == "short_row":
        lines[7] = lines[7].split()[0]
        path.write_text("\n".join(lines))
    elif damage == "column":
        path.write_text("\n".join([lines[0].replace("v(a)", "v(b)")] + lines[1:]))
    elif damage == "nan":
        lines[9] = lines[9].split()[0] + " nan"
        path.write_text("\n".join(lines))
    elif damage == "time":
        lines[3], lines[4] = lines[4], lines[3]
        path.write_text("\n".join(lines))
    with pytest.raises(RecordError):
        record.read(path, ["v(a)"])


def test_swapped_range_pin_fails():
    with pytest.raises(RecordError):
        measure.check_range(np.full(10, VDD), VDD, 0)
    with pytest.raises(RecordError):
        measure.check_range(np.zeros(10), VDD, 1)
    measure.check_range(np.zeros(10), VDD, 0)


# MEMORY

def two_passes(narrow, up_shifts, down_shifts, samples_per_lsb=16):
    """Rising then falling input over taps 7 to 9, with transitions moved on each pass."""
    step = transfer.lsb(narrow)
    low, _ = transfer.span(narrow)
    rise = low + step * np.arange(6.7, 9.3, 1 / samples_per_lsb) + step / 1000
    fall = rise[::-1][1:] - step / 500
    return np.concatenate([rise, fall]), np.concatenate(
        [shifted_codes(rise, narrow, up_shifts), shifted_codes(fall, narrow, down_shifts)])


def test_memory_of_a_known_hysteresis():
    vin, codes = two_passes(1, {8: 0.1}, {8: -0.1})
    figures = measure.memory_figures(vin, codes, 1)
    assert figures["memory_mv"] == pytest.approx(0.1 * transfer.lsb(1) * 1000, abs=transfer.lsb(1) * 1000 / 16)
    assert figures["memory_transition"] == 8
    assert figures["memory_transitions"] == 3


def test_memory_that_favours_the_other_decision_is_negative():
    vin, codes = two_passes(1, {8: -0.2}, {8: 0.2})
    assert measure.memory_figures(vin, codes, 1)["memory_mv"] < -0.15 * transfer.lsb(1) * 1000


@pytest.mark.parametrize("shifts", [({7: 0.1, 8: 0.3}, {7: -0.1, 8: -0.3}), ({7: 0.3, 8: 0.1}, {7: -0.3, 8: -0.1})])
def test_largest_memory_is_picked_in_either_order(shifts):
    vin, codes = two_passes(1, *shifts)
    figures = measure.memory_figures(vin, codes, 1)
    worst = 7 if shifts[0][7] > shifts[0][8] else 8
    assert figures["memory_transition"] == worst
    assert figures["memory_mv"] == pytest.approx(0.3 * transfer.lsb(1) * 1000, abs=transfer.lsb(1) * 1000 / 16)


def test_memory_record_that_only_rises_fails():
    vin, codes = two_passes(1, {}, {})
    half = int(np.argmax(vin)) + 1
    with pytest.raises(RecordError):
        measure.memory_figures(vin[:half], codes[:half], 1)


def test_memory_record_with_undecided_code_fails():
    vin, codes = two_passes(1, {}, {})
    codes[10] = -1
    with pytest.raises(RecordError):
        measure.memory_figures(vin, codes, 1)
