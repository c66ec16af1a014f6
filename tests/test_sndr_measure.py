import math

import numpy as np
import pytest

import sndr_measure as sm

POINTS = 1024
BIN = 163
SPUR_DBC = -60.0


def tone_words(amplitude, tone_bin=BIN, spur_bin=3 * BIN, spur=None, points=POINTS, average=sm.AVERAGE):
    """Words whose host averages are exactly a tone and a spur, -60 dBc unless its amplitude is given."""
    if spur is None:
        spur = amplitude * 10 ** (SPUR_DBC / 20)
    m = np.arange(points)
    averages = amplitude * np.sin(2 * np.pi * tone_bin * m / points + 0.3)
    averages += spur * np.sin(2 * np.pi * spur_bin * m / points + 1.1)
    return np.repeat(averages, average)


def integer_words(averages):
    """Integer words, 16 to an average, whose sum is the average times 16 rounded."""
    words = []
    for value in averages:
        total = int(round(16 * value))
        base, extra = divmod(total, 16)
        words += [base + 1] * extra + [base] * (16 - extra)
    return words


def write(path, words):
    path.write_text("".join(f"{w}\n" for w in words))
    return path


def run(path, capsys, *extra):
    code = sm.main([str(path), *extra])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, err


# KNOWN ANSWERS
def test_tone_bin_is_the_prime_nearest_50_khz():
    assert sm.tone_bin(1024) == 163
    assert sm.tone_bin(2048) == 331
    assert sm.tone_frequency(1024) == pytest.approx(49743.65, abs=0.01)


@pytest.mark.parametrize("spur_bin", [81, 3 * BIN, POINTS // 2 - 1])
def test_spur_at_minus_60_dbc(spur_bin):
    sndr, _, tone = sm.measure(tone_words(200.0, spur_bin=spur_bin))
    assert tone == BIN
    assert sndr == pytest.approx(60.0, abs=0.01)


def test_twice_the_tone_adds_6_db():
    low, _, _ = sm.measure(tone_words(100.0, spur=0.1))
    high, _, _ = sm.measure(tone_words(200.0, spur=0.1))
    assert high - low == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_level_of_a_minus_1_dbfs_tone():
    _, level, _ = sm.measure(tone_words(sm.FULL_SCALE * 10 ** (-1 / 20)))
    assert level == pytest.approx(-1.0, abs=0.001)


def test_word_file(tmp_path, capsys):
    words = integer_words(tone_words(200.0)[::sm.AVERAGE])
    code, figures, err = run(write(tmp_path / "words.txt", words), capsys)
    assert code == 0, err
    assert figures["tone_bin"] == BIN
    assert figures["tone_hz"] == pytest.approx(49743.65, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.1)


def test_averages_are_consecutive_and_apart():
    words = np.arange(16 * 1024, dtype=float)
    averages = sm.host_averages(words)
    assert averages[0] == pytest.approx(7.5)
    assert averages[1] == pytest.approx(23.5)


# RECORDS THAT MUST FAIL
@pytest.mark.parametrize("tone_bin", [167, 157])
def test_tone_in_another_bin_fails(tmp_path, capsys, tone_bin):
    words = integer_words(tone_words(200.0, tone_bin=tone_bin)[::sm.AVERAGE])
    code, _, err = run(write(tmp_path / "words.txt", words), capsys)
    assert code == 1
    assert "expected bin 163" in err


def test_spur_above_the_tone_fails():
    with pytest.raises(sm.MeasureError, match="largest tone is in bin 489"):
        sm.measure(tone_words(200.0, spur=300.0))


def test_record_for_an_8_word_average_fails(tmp_path, capsys):
    """Made for 8-word averages, the tone lands in bin 326 of the 16-word averages."""
    eight = tone_words(200.0, tone_bin=2 * BIN, spur_bin=6 * BIN, points=2 * POINTS, average=1)
    words = np.repeat(np.round(eight).astype(int), 8)
    code, _, err = run(write(tmp_path / "words.txt", words), capsys)
    assert code == 1
    assert "bin 326" in err


def test_words_that_are_not_whole_averages_fail(tmp_path, capsys):
    words = integer_words(tone_words(200.0)[::sm.AVERAGE]) + [0] * 8
    code, _, err = run(write(tmp_path / "words.txt", words), capsys)
    assert code == 1
    assert "not a whole number of 16-word averages" in err


@pytest.mark.parametrize("averages", [POINTS - 1, POINTS + 1])
def test_wrong_number_of_averages_fails(tmp_path, capsys, averages):
    words = integer_words(tone_words(200.0, points=averages)[::sm.AVERAGE])
    code, _, err = run(write(tmp_path / "words.txt", words), capsys)
    assert code == 1
    assert f"give {averages} averages" in err


@pytest.mark.parametrize("points", [512, 1000])
def test_points_other_than_a_power_of_two_from_1024_fail(tmp_path, capsys, points):
    words = integer_words(tone_words(200.0)[::sm.AVERAGE])
    code, _, err = run(write(tmp_path / "words.txt", words), capsys, "--points", str(points))
    assert code == 1
    assert "power of two" in err


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("12\n7a\n", "line 2 is not a signed integer"),
    ("12\n3.5\n", "line 2 is not a signed integer"),
    ("12\n\n4\n", "line 2 is not a signed integer"),
    ("12\n300\n", "outside the 9-bit word"),
    ("-257\n", "outside the 9-bit word"),
])
def test_garbled_files_fail(tmp_path, capsys, text, message):
    path = tmp_path / "words.txt"
    path.write_text(text)
    code, _, err = run(path, capsys)
    assert code == 1
    assert message in err


def test_missing_file_fails(tmp_path, capsys):
    code, _, err = run(tmp_path / "absent.txt", capsys)
    assert code == 1
    assert "cannot read" in err


def test_record_without_a_tone_fails():
    with pytest.raises(sm.MeasureError, match="no signal"):
        sm.measure(np.zeros(16 * POINTS))
