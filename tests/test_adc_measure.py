import numpy as np
import pytest

import adc_measure as am

ROOT = am.__file__.rsplit("/scripts/", 1)[0]
DVDD = 1.2
FRAME = 200e-9


def record(words, t_enable=100e-9, first=1e-6, iavdd=-1e-3, idvdd=-0.25e-3, step=0.5e-9, edges=None):
    """A wrdata-style record: valid rises at the start of each word's frame, bits MSB first.

    With edges = (start, stop, before, after) the AVDD current is iavdd only between start and stop.
    """
    stop = first + FRAME * (len(words) + 1)
    time = np.arange(0.0, stop, step)
    valid = np.zeros_like(time)
    bits = np.zeros((am.WORD_BITS, len(time)))
    for k, word in enumerate(words):
        start = first + k * FRAME
        inside = (time >= start) & (time < start + 50e-9)
        valid[inside] = DVDD
        after = time >= start
        pattern = word & ((1 << am.WORD_BITS) - 1)
        for b in range(am.WORD_BITS):
            bits[b, after] = DVDD * ((pattern >> (am.WORD_BITS - 1 - b)) & 1)
    en = np.where(time >= t_enable, DVDD, 0.0)
    current = np.full_like(time, iavdd)
    if edges is not None:
        window_start, window_stop, before, later = edges
        current[time < window_start] = before
        current[time > window_stop] = later
    columns = [valid, *bits, en, current, np.full_like(time, idvdd)]
    return time, columns


def write(path, time, columns):
    out = np.empty((len(time), 2 * len(columns)))
    for i, column in enumerate(columns):
        out[:, 2 * i] = time
        out[:, 2 * i + 1] = column
    np.savetxt(path, out)


def run(tmp_path, parts, inputs, **kw):
    """Write one record for each list of words in parts and measure them together."""
    paths = []
    for index, words in enumerate(parts):
        write(tmp_path / f"part{index}.txt", *record(words, **kw))
        paths.append(str(tmp_path / f"part{index}.txt"))
    np.savetxt(tmp_path / "inputs.txt", inputs)
    return am.main(paths + ["--inputs", str(tmp_path / "inputs.txt"), "--vdd", "1.2", "--dvdd", str(DVDD)])


def ideal_codes(inputs):
    return np.round(np.asarray(inputs) * 256 / 0.52).astype(int)


def split(codes, count=3, first_words=None):
    """Words of count parts, each input twice; first_words replaces the opening words of the first part."""
    share = len(codes) // count
    parts = [[int(w) for c in codes[k * share:(k + 1) * share] for w in (c, c)] for k in range(count)]
    if first_words is not None:
        parts[0][:len(first_words)] = first_words
    return parts


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("#")}


def test_endpoint_error_known_answer():
    inputs = [-0.4, -0.1, 0.2, 0.4]
    codes = [-197, -49, 99.5, 197]
    errors = am.endpoint_errors(inputs, codes)
    assert errors[0] == pytest.approx(0.0)
    assert errors[-1] == pytest.approx(0.0)
    line = -197 + 394 / 0.8 * 0.6
    assert errors[2] == pytest.approx(99.5 - line)


def test_endpoint_error_sign():
    errors = am.endpoint_errors([0.0, 1.0, 2.0], [0.0, 13.0, 20.0])
    assert errors[1] == pytest.approx(3.0)


def test_whole_record(tmp_path, capsys):
    inputs = np.linspace(-0.49, 0.49, 12)
    ideal = ideal_codes(inputs)
    judged = ideal.copy()
    judged[5] += 1
    words = [int(w) for k in range(12) for w in (ideal[k] + 1, judged[k])]
    assert run(tmp_path, [words[:12], words[12:]], inputs) == 0
    got = figures(capsys.readouterr().out)
    ends = np.polyval(np.polyfit(inputs[[0, -1]], ideal[[0, -1]], 1), inputs)
    assert got["code_err_lsb"] == pytest.approx(np.max(np.abs(judged - ends)), abs=1e-3)
    assert got["code_err_lsb"] > 0.9
    assert got["wake_us"] == pytest.approx((1e-6 - 100e-9) * 1e6, abs=1e-3)
    assert got["power_mw"] == pytest.approx(1.2 * 1.0 + 1.2 * 0.25, rel=1e-3)


@pytest.mark.parametrize("order", [(2, -3), (-3, 2)])
def test_worst_code_either_order(tmp_path, capsys, order):
    inputs = np.linspace(-0.44, 0.44, 12)
    codes = np.round(inputs * 250).astype(int)
    codes[2] += order[0]
    codes[9] += order[1]
    assert run(tmp_path, split(codes), inputs) == 0
    assert figures(capsys.readouterr().out)["code_err_lsb"] == pytest.approx(3.0, abs=1e-3)


def test_wake_ignores_the_parts_own_line(tmp_path, capsys):
    # Words 0 to 2 of the first part are 3 LSB off. Word 1 is also an end point of the code
    # line, so a line through it would call word 0 good.
    inputs = np.linspace(-0.44, 0.44, 12)
    codes = np.round(inputs * 250).astype(int)
    off = [int(codes[0]) + 3, int(codes[0]) + 3, int(codes[1]) + 3]
    assert run(tmp_path, split(codes, first_words=off), inputs) == 0
    got = figures(capsys.readouterr().out)
    assert got["wake_us"] == pytest.approx((1e-6 + 3 * FRAME - 100e-9) * 1e6, abs=1e-3)


@pytest.mark.parametrize("late", [0, 1])
def test_wake_is_the_worst_part(tmp_path, capsys, late):
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = ideal_codes(inputs)
    parts = split(codes)
    parts[late][3] += 3
    parts[1 - late][0] -= 3
    assert run(tmp_path, parts, inputs) == 0
    assert figures(capsys.readouterr().out)["wake_us"] == pytest.approx((1e-6 + 5 * FRAME - 100e-9) * 1e6,
                                                                        abs=1e-3)


def test_wake_needs_every_later_word_good(tmp_path, capsys):
    # A word within 2 LSB that is followed by a bad one does not end the wake.
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = ideal_codes(inputs)
    parts = split(codes, first_words=[int(codes[0]) + 3])
    parts[0][5] -= 3
    assert run(tmp_path, parts, inputs) == 0
    assert figures(capsys.readouterr().out)["wake_us"] == pytest.approx((1e-6 + 7 * FRAME - 100e-9) * 1e6,
                                                                        abs=1e-3)


def test_wake_at_two_lsb_is_good():
    words = [(1e-6, 12), (1.2e-6, 8), (1.4e-6, 10)]
    assert am.settled_time(0.0, words, [10, 10, 10], 2.0) == pytest.approx(1e-6)
    assert am.settled_time(0.0, words, [9.9, 10, 10], 2.0) == pytest.approx(1.2e-6)


def test_no_settled_word_fails(tmp_path, capsys):
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = ideal_codes(inputs)
    parts = split(codes)
    parts[1][-1] += 4
    assert run(tmp_path, parts, inputs) != 0
    out, err = capsys.readouterr()
    assert "last word" in err
    assert " = " not in out


def test_one_record_has_no_wake(tmp_path, capsys):
    inputs = np.linspace(-0.4, 0.4, 6)
    codes = np.round(inputs * 400).astype(int)
    assert run(tmp_path, [[int(w) for c in codes for w in (c, c)]], inputs) != 0
    out, err = capsys.readouterr()
    assert "two records" in err
    assert " = " not in out


def test_power_window_is_the_conversion(tmp_path, capsys):
    # The AVDD current is 5 mA before the window (two frames before the first word) and
    # 3 mA after the last judged word; only the 1 mA between counts.
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = ideal_codes(inputs)
    edges = (1e-6 - 2 * FRAME, 1e-6 + 7 * FRAME, -5e-3, -3e-3)
    assert run(tmp_path, split(codes), inputs, edges=edges) == 0
    assert figures(capsys.readouterr().out)["power_mw"] == pytest.approx(1.2 * 1.0 + 1.2 * 0.25, rel=2e-3)


def test_negative_words_decode():
    time, columns = record([-246, 5, -1])
    words = am.decode_words(time, columns[0], columns[1:1 + am.WORD_BITS], DVDD / 2, 5e-9)
    assert [w for _, w in words] == [-246, 5, -1]


def test_words_start_on_rising_edges():
    time, columns = record([7, 9])
    words = am.decode_words(time, columns[0], columns[1:1 + am.WORD_BITS], DVDD / 2, 5e-9)
    assert [t for t, _ in words] == pytest.approx([1e-6, 1.2e-6], abs=1e-9)
    inverted = am.decode_words(time, DVDD - columns[0], columns[1:1 + am.WORD_BITS], DVDD / 2, 5e-9)
    assert [t for t, _ in inverted] == pytest.approx([1.05e-6, 1.25e-6], abs=1e-9)


def test_missing_record_fails(tmp_path, capsys):
    np.savetxt(tmp_path / "inputs.txt", [0.1, 0.2, 0.3])
    code = am.main([str(tmp_path / "none.txt"), "--inputs", str(tmp_path / "inputs.txt"),
                    "--vdd", "1.2", "--dvdd", "1.2"])
    out, err = capsys.readouterr()
    assert code != 0
    assert "cannot read" in err
    assert " = " not in out


def test_garbled_record_fails(capsys):
    code = am.main([f"{ROOT}/tests/cases/adc_garbled.txt", "--inputs", f"{ROOT}/tests/cases/adc_inputs.txt",
                    "--vdd", "1.2", "--dvdd", "1.2"])
    out, err = capsys.readouterr()
    assert code != 0
    assert "garbled" in err
    assert " = " not in out


def test_short_record_fails(tmp_path, capsys):
    inputs = np.linspace(-0.4, 0.4, 6)
    assert run(tmp_path, [[0, 1, 2], [0, 1, 2, 3, 4, 5]], inputs) != 0
    out, err = capsys.readouterr()
    assert "words" in err
    assert " = " not in out


def test_records_share_the_inputs_in_order(tmp_path, capsys):
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = np.round(inputs * 256 / 0.52).astype(int)
    codes[8] -= 2
    for part, (iavdd, chunk) in enumerate([(-1e-3, codes[:6]), (-2e-3, codes[6:])]):
        write(tmp_path / f"part{part}.txt", *record([int(w) for c in chunk for w in (c, c)], iavdd=iavdd))
    np.savetxt(tmp_path / "inputs.txt", inputs)
    assert am.main([str(tmp_path / "part0.txt"), str(tmp_path / "part1.txt"), "--inputs",
                    str(tmp_path / "inputs.txt"), "--vdd", "1.2", "--dvdd", str(DVDD)]) == 0
    got = figures(capsys.readouterr().out)
    ends = np.polyval(np.polyfit(inputs[[0, -1]], codes[[0, -1]], 1), inputs)
    assert got["code_err_lsb"] == pytest.approx(np.max(np.abs(codes - ends)), abs=1e-3)
    assert got["power_mw"] == pytest.approx(1.2 * 1.5 + 1.2 * 0.25, rel=1e-3)


def test_inputs_that_do_not_share_fail(tmp_path, capsys):
    inputs = np.linspace(-0.4, 0.4, 5)
    for part in range(2):
        write(tmp_path / f"part{part}.txt", *record([0, 0, 1, 1, 2, 2]))
    np.savetxt(tmp_path / "inputs.txt", inputs)
    assert am.main([str(tmp_path / "part0.txt"), str(tmp_path / "part1.txt"), "--inputs",
                    str(tmp_path / "inputs.txt"), "--vdd", "1.2", "--dvdd", str(DVDD)]) != 0
    out, err = capsys.readouterr()
    assert "share" in err
    assert " = " not in out


# RAW OFFSET AND GAIN
@pytest.mark.parametrize("gain, offset", [(1.01, 3.0), (0.99, -3.0)])
def test_raw_offset_and_gain_error(gain, offset):
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = inputs * 256 / 0.52 * gain + offset
    found_offset, found_gain = am.raw_offset_gain(inputs, codes, 0.52)
    assert found_offset == pytest.approx(offset, abs=1e-9)
    assert found_gain == pytest.approx(100 * (gain - 1), abs=1e-9)


def test_raw_gain_follows_the_reference():
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = inputs * 256 / 0.26
    assert am.raw_offset_gain(inputs, codes, 0.52)[1] == pytest.approx(100.0)
    assert am.raw_offset_gain(inputs, codes, 0.26)[1] == pytest.approx(0.0, abs=1e-9)


def test_raw_offset_needs_two_inputs_and_a_reference():
    with pytest.raises(am.MeasureError):
        am.raw_offset_gain([0.1], [5], 0.52)
    with pytest.raises(am.MeasureError):
        am.raw_offset_gain([0.1, 0.2], [5, 9], 0.0)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [2, 4, 0, 3, 1], [4, 3, 2, 1, 0]])
def test_end_points_are_the_extreme_inputs_in_any_order(order):
    inputs = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])
    codes = np.array([-200.0, -97.0, 3.0, 101.0, 196.0])
    errors = am.endpoint_errors(inputs[order], codes[order])
    assert errors[order.index(1)] == pytest.approx(-97.0 - (-200.0 + 396.0 * 0.2 / 0.8))
    assert errors[order.index(0)] == pytest.approx(0.0)
    assert errors[order.index(4)] == pytest.approx(0.0)
    offset, gain = am.raw_offset_gain(inputs[order], codes[order], 0.52)
    assert offset == pytest.approx(-2.0)
    assert gain == pytest.approx(100 * (396.0 / 0.8 * 0.52 / 256 - 1))


def test_wake_leaves_out_the_first_word_after_a_step(tmp_path, capsys):
    # Word 4 is the first of input 2, 3 LSB off; word 1, the first input's second, is also 3 off.
    inputs = np.linspace(-0.49, 0.49, 12)
    codes = ideal_codes(inputs)
    parts = split(codes)
    parts[0][4] += 3
    assert run(tmp_path, parts, inputs) == 0
    assert figures(capsys.readouterr().out)["wake_us"] == pytest.approx((1e-6 - 100e-9) * 1e6, abs=1e-3)
    parts[0][1] += 3
    assert run(tmp_path, parts, inputs) == 0
    assert figures(capsys.readouterr().out)["wake_us"] == pytest.approx((1e-6 + 3 * FRAME - 100e-9) * 1e6,
                                                                        abs=1e-3)
