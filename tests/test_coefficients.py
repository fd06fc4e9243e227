import math

import numpy as np
import pytest

from ourson import coefficients


@pytest.fixture(scope="module")
def committed():
    return coefficients.load()


def test_committed_set(committed):
    assert committed.size == 32
    assert np.array_equal(committed, committed[::-1])
    assert committed.min() >= 1 and committed.max() <= 63
    assert committed.sum() % 10 == 0
    assert abs(committed.sum() - 500) <= 10
    assert coefficients.stopband_db(committed) >= 48


def test_committed_values(committed):
    half = [1, 2, 4, 6, 9, 12, 15, 18, 20, 22, 23, 23, 23, 23, 22, 22]
    assert list(committed) == half + half[::-1]
    assert committed.sum() == 490


def test_stopband_single_tap_is_the_hold():
    edge = math.pi * 1.536 / 12.288
    assert coefficients.stopband_db([1]) == pytest.approx(-20 * math.log10(math.sin(edge) / edge), abs=1e-9)


def test_stopband_two_taps():
    # |H| = cos(pi f / fs) times the hold, worst at the band edge
    edge = math.pi * 1.536 / 12.288
    expected = -20 * math.log10(math.cos(edge) * math.sin(edge) / edge)
    assert coefficients.stopband_db([1, 1]) == pytest.approx(expected, abs=1e-9)
    assert coefficients.stopband_db([2, 2]) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("tap, value", [(0, 2), (31, 2), (0, 0), (31, 64)])
def test_end_tap_changed_fails(committed, tap, value):
    changed = committed.copy()
    changed[tap] = value
    with pytest.raises(ValueError):
        coefficients.check(changed)


def test_short_or_fractional_set_fails(committed):
    with pytest.raises(ValueError):
        coefficients.check(committed[:-1])
    with pytest.raises(ValueError):
        coefficients.check(committed.astype(float))


@pytest.mark.parametrize("weights", [[], [1, np.nan], [0, 0], [[1, 2], [2, 1]]])
def test_stopband_refuses(weights):
    with pytest.raises(ValueError):
        coefficients.stopband_db(weights)


@pytest.mark.parametrize("text", ["1\n2\nabc\n", "1\n2.5\n", "1\n2\n3\n"])
def test_garbled_file_refused(tmp_path, text):
    path = tmp_path / "coefficients.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        coefficients.load(path)
