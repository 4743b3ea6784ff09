# ------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ------------------------------------------------------------
import math

import numpy as np
import pytest

from bisalt import measure, post


def sine_record(amplitudes, count=64, cycles=29):
    index = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * harmonic * cycles * index / count)
               for harmonic, amplitude in amplitudes.items())


# ------------------------------------------------------------
# spectrum
# ------------------------------------------------------------

def test_spectrum_known_harmonics():
    figures = measure.spectrum(sine_record({1: 100.0, 2: 0.5, 3: 1.0}))
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(100**2 / (0.5**2 + 1.0**2)), abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["signal_bin"] == 29


def test_spectrum_worst_spur_in_either_order():
    first = measure.spectrum(sine_record({1: 100.0, 2: 1.0, 3: 0.25}))
    second = measure.spectrum(sine_record({1: 100.0, 2: 0.25, 3: 1.0}))
    assert first["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert second["sfdr_db"] == pytest.approx(40.0, abs=1e-6)


def test_third_harmonic_folded_in_either_order():
    # 3 x 29 = 87 folds to bin 23 of 64; the second harmonic (bin 58, folded 6) must not be read
    assert measure.harmonic_dbc(sine_record({1: 100.0, 2: 1.0, 3: 0.1}), 3) == pytest.approx(-60.0, abs=1e-6)
    assert measure.harmonic_dbc(sine_record({1: 100.0, 2: 0.1, 3: 1.0}), 3) == pytest.approx(-40.0, abs=1e-6)
    assert measure.harmonic_dbc(sine_record({1: 100.0, 2: 0.1, 3: 1.0}), 2) == pytest.approx(-60.0, abs=1e-6)


def test_code_widths_with_a_missing_code():
    # eight inputs a code; code 12 never appears and code 13 is twice as wide
    inputs = np.arange(0, 6, 0.125)
    codes = np.floor(inputs).astype(int) + 10
    codes[codes == 12] = 13
    widths, falls = measure.code_widths(list(zip(inputs, codes)), 11, 14)
    assert falls == 0
    assert widths.tolist() == pytest.approx([1.0, 0.0, 2.0, 1.0])


def test_code_widths_count_a_code_crossed_twice():
    inputs = np.arange(0, 3, 0.25)
    codes = np.array([5, 5, 5, 5, 6, 5, 6, 6, 7, 7, 7, 7])
    widths, falls = measure.code_widths(list(zip(inputs[::-1], codes[::-1])), 6, 6)
    assert falls == 1
    assert widths.tolist() == pytest.approx([0.75])
    with pytest.raises(measure.TraceError, match="not beyond 6 to 7"):
        measure.code_widths(list(zip(inputs, codes)), 6, 7)
    with pytest.raises(measure.TraceError, match="not uniform"):
        measure.code_widths(list(zip(inputs ** 2, codes)), 6, 6)


def test_spectrum_ignores_dc():
    plain = measure.spectrum(sine_record({1: 100.0, 3: 1.0}))
    shifted = measure.spectrum(sine_record({1: 100.0, 3: 1.0}) + 511.5)
    assert shifted["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-9)


def test_spectrum_needs_a_record():
    with pytest.raises(measure.TraceError):
        measure.spectrum([1, 2, 3])
    with pytest.raises(measure.TraceError):
        measure.spectrum(np.zeros(64))


# ------------------------------------------------------------
# endpoint line
# ------------------------------------------------------------

def test_endpoint_gain_and_worst_error():
    inputs = np.linspace(-1.125, 1.125, 16)
    codes = 511.5 + 1.02 * inputs / measure.LSB
    codes[5] += 3.0
    codes[9] -= 2.0
    figures = measure.endpoint(inputs, codes)
    assert figures["max_error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=1e-9)
    swapped = codes.copy()
    swapped[5], swapped[9] = codes[5] - 5.0, codes[9] + 5.0
    assert measure.endpoint(inputs, swapped)["max_error_lsb"] == pytest.approx(3.0, abs=1e-9)


def test_endpoint_order_of_points_does_not_matter():
    inputs = np.linspace(-1.0, 1.0, 16)
    codes = 500.0 + inputs / measure.LSB
    codes[3] += 1.5
    order = np.random.default_rng(7).permutation(16)
    assert measure.endpoint(inputs[order], codes[order])["max_error_lsb"] == pytest.approx(1.5, abs=1e-9)


def test_endpoint_offset_sign():
    inputs = np.linspace(-1.0, 1.0, 16)
    figures = measure.endpoint(inputs, 511.5 + 4.0 + inputs / measure.LSB)
    assert figures["offset_lsb"] == pytest.approx(4.0, abs=1e-9)


def test_endpoint_refuses_bad_input():
    with pytest.raises(measure.TraceError):
        measure.endpoint([0.1, 0.2], [1, 2])
    with pytest.raises(measure.TraceError):
        measure.endpoint([0.1, 0.1, 0.1], [1, 2, 3])


# ------------------------------------------------------------
# repeated conversions of one level
# ------------------------------------------------------------

def test_levels_group_repeated_inputs():
    levels = measure.group_levels([(-0.5, 300), (-0.5004, 301), (0.25, 620), (0.2502, 620), (0.2499, 622)])
    assert [level for level, _ in levels] == [-0.5, 0.25]
    assert [codes for _, codes in levels] == [[300, 301], [620, 620, 622]]


def test_repeat_spread_worst_level_in_either_order():
    assert measure.repeat_spread([(0.0, [10, 13]), (1.0, [40, 41])]) == 3
    assert measure.repeat_spread([(0.0, [41, 40]), (1.0, [13, 10])]) == 3


def test_repeat_spread_needs_two_conversions_a_level():
    with pytest.raises(measure.TraceError):
        measure.repeat_spread([(0.0, [10, 11]), (1.0, [40])])
    with pytest.raises(measure.TraceError):
        measure.repeat_spread([])


# ------------------------------------------------------------
# wake-up
# ------------------------------------------------------------

def test_wake_time_first_code_in_tolerance():
    codes = [(1.5e-6, 300), (2.5e-6, 690), (3.5e-6, 681), (4.5e-6, 684), (5.5e-6, 683), (6.5e-6, 683), (7.5e-6, 682)]
    seconds, settled = measure.wake_time(codes, 0.5e-6)
    assert settled == pytest.approx(683.0)
    assert seconds == pytest.approx(3.0e-6)


def test_wake_time_unsettled_fails():
    codes = [(1e-6, 100), (2e-6, 200), (3e-6, 300), (4e-6, 400), (5e-6, 500)]
    with pytest.raises(measure.TraceError):
        measure.wake_time(codes, 0.0)


# ------------------------------------------------------------
# traces
# ------------------------------------------------------------

def write_trace(path, vdd=1.8, codes=(5, 1000), shift=0.0):
    """Two valid pulses; each code is set on valid's rising edge and cleared at its fall."""
    names = ["time", "v(valid)"] + [f"v(code{bit})" for bit in range(10)] + ["vin_diff"]
    rows = []
    for step in range(400):
        time = step * 5e-9
        pulse = next((index for index, start in enumerate((0.5e-6, 1.5e-6)) if start <= time < start + 62.5e-9), None)
        code = codes[pulse] if pulse is not None else 0
        bits = [vdd * ((code >> bit) & 1) for bit in range(10)]
        rows.append([time, vdd * (pulse is not None)] + bits + [0.1 + shift * time])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def test_codes_read_after_the_rising_edge(tmp_path):
    write_trace(tmp_path / "trace.txt")
    codes = measure.codes_at_valid(measure.read_trace(tmp_path / "trace.txt"), 1.8)
    assert [code for _, code in codes] == [5, 1000]
    assert codes[0][0] == pytest.approx(0.5e-6, abs=5e-9)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.TraceError):
        measure.read_trace(tmp_path / "trace.txt")
    assert post.main(["sine", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_garbled_trace_fails(tmp_path):
    write_trace(tmp_path / "trace.txt")
    with open(tmp_path / "trace.txt", "a") as handle:
        handle.write("1e-6 garbage\n")
    with pytest.raises(measure.TraceError):
        measure.read_trace(tmp_path / "trace.txt")


def test_truncated_trace_fails(tmp_path):
    write_trace(tmp_path / "trace.txt")
    lines = (tmp_path / "trace.txt").read_text().splitlines()
    (tmp_path / "trace.txt").write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with pytest.raises(measure.TraceError):
        measure.read_trace(tmp_path / "trace.txt")


def test_trace_cut_inside_its_last_line_fails(tmp_path):
    write_trace(tmp_path / "trace.txt")
    text = (tmp_path / "trace.txt").read_text()
    (tmp_path / "trace.txt").write_text(text[:-4])
    with pytest.raises(measure.TraceError, match="last line"):
        measure.read_trace(tmp_path / "trace.txt")


def test_values_cut_inside_their_last_line_fail(tmp_path):
    (tmp_path / "values.txt").write_text("0.25\n0.5\n1.023")
    with pytest.raises(measure.TraceError, match="last line"):
        measure.read_values(tmp_path / "values.txt", 3)
    (tmp_path / "values.txt").write_text("0.25\n0.5\n1.023\n")
    assert measure.read_values(tmp_path / "values.txt", 3)[-1] == pytest.approx(1.023)


def test_table_needs_whole_rows(tmp_path):
    (tmp_path / "table.txt").write_text("0.0 610.5\n0.6 702.25\n1.2 655.0\n")
    table = measure.read_table(tmp_path / "table.txt", 2, rows=3)
    assert table[1].tolist() == [0.6, 702.25]
    (tmp_path / "table.txt").write_text("0.0 610.5\n0.6 702.25\n1.2\n")
    with pytest.raises(measure.TraceError, match="columns"):
        measure.read_table(tmp_path / "table.txt", 2)
    (tmp_path / "table.txt").write_text("0.0 610.5\n0.6 702.25\n1.2 65")
    with pytest.raises(measure.TraceError, match="last line"):
        measure.read_table(tmp_path / "table.txt", 2)
    (tmp_path / "table.txt").write_text("0.0 610.5\n")
    with pytest.raises(measure.TraceError, match="at least 50"):
        measure.read_table(tmp_path / "table.txt", 2, rows=50)


def write_plates(path, openings, held, vdd=1.8):
    """Sample net falling at each opening, with the top plates at +held/2 and -held/2 after it."""
    rows = []
    for index, (opening, value) in enumerate(zip(openings, held)):
        previous = held[index - 1] if index else 0.0
        for time, level, difference in ((opening - 20e-9, vdd, previous), (opening, vdd, previous),
                                        (opening + 1e-9, 0.0, value), (opening + 500e-9, 0.0, value)):
            rows.append((time, 0.6 + difference / 2, 0.6 - difference / 2, level))
    with open(path, "w") as handle:
        handle.write("time v(xdut.xcore.top_p) v(xdut.xcore.top_n) v(xdut.sample)\n")
        handle.writelines(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows)


def test_held_samples_paired_with_their_codes(tmp_path):
    openings = np.array([0.2e-6, 1.2e-6, 2.2e-6])
    write_plates(tmp_path / "plates.txt", openings, [0.3, -0.5, 0.1])
    held = measure.held_at_openings(measure.read_trace(tmp_path / "plates.txt"), 1.8)
    assert [value for _, value in held] == pytest.approx([0.3, -0.5, 0.1])
    codes = [(when + measure.SAMPLE_TO_VALID, code) for when, code in zip(openings[::-1], (3, 2, 1))]
    assert measure.held_for_codes(held, codes).tolist() == pytest.approx([0.1, -0.5, 0.3])
    with pytest.raises(measure.TraceError, match="no opening"):
        measure.held_for_codes(held, [(openings[0] + 2 * measure.SAMPLE_TO_VALID, 5)])


def test_harmonic_amplitude_in_record_units():
    record = sine_record({1: 500.0, 3: 0.4, 2: 0.7})
    assert measure.harmonic_amplitude(record, 3) == pytest.approx(0.4, abs=1e-9)
    assert measure.harmonic_amplitude(record, 2) == pytest.approx(0.7, abs=1e-9)

    # an error record names the signal's bin, which is not its own largest
    errors = sine_record({1: 0.01, 3: 0.4}) + 0.9 * np.sin(2 * np.pi * 5 * np.arange(64) / 64)
    assert measure.harmonic_amplitude(errors, 3, signal_bin=29) == pytest.approx(0.4, abs=1e-9)


def test_sine_needs_a_full_record(tmp_path):
    write_trace(tmp_path / "trace.txt")
    write_plates(tmp_path / "plates.txt", [0.2e-6, 1.2e-6], [0.1, 0.2])
    assert post.main(["sine", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_sine_needs_its_plates(tmp_path):
    write_trace(tmp_path / "trace.txt", codes=(5, 1000))
    trace = measure.read_trace(tmp_path / "trace.txt")
    with pytest.raises(measure.TraceError, match="no opening"):
        post.held_split(trace | {
            "v(xdut.sample)": np.zeros_like(trace["time"]),
            "v(xdut.xcore.top_p)": np.zeros_like(trace["time"]),
            "v(xdut.xcore.top_n)": np.zeros_like(trace["time"])}, 1.8, measure.codes_at_valid(trace, 1.8), 29)
