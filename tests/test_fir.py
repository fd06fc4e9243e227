import numpy as np
import pytest

from ourson import fir, modulator
from ourson.coefficients import load

FS = 0.6


@pytest.fixture(scope="module")
def stream():
    bits = modulator.read_stimulus(modulator.DEFAULT_STIMULUS)
    return bits, fir.ideal_output(bits, load())


# IDEAL OUTPUT

def test_ideal_known_answer():
    # s = +1 -1 +1 +1 with -1 before reset release, weights 1 2 3 over 6
    expected = FS * np.array([1 - 2 - 3, -1 + 2 - 3, 1 - 2 + 3, 1 + 2 - 3]) / 6
    assert np.allclose(fir.ideal_output([1, 0, 1, 1], [1, 2, 3], FS), expected, atol=1e-15)


def test_ideal_levels_from_reset():
    weights = load()
    assert np.allclose(fir.ideal_output(np.zeros(40, dtype=int), weights), -FS)
    ones = fir.ideal_output(np.ones(40, dtype=int), weights)
    assert ones[0] == pytest.approx(FS * (2 * weights[0] - weights.sum()) / weights.sum())
    assert np.allclose(ones[31:], FS)
    assert np.all(ones[:31] < FS)


def test_ideal_refuses_bad_bits():
    with pytest.raises(ValueError):
        fir.ideal_output([0, 2, 1], [1, 2, 3])
    with pytest.raises(ValueError):
        fir.ideal_output([], [1, 2, 3])


# STREAM ERROR

def test_exact_match_is_zero(stream):
    _, ideal = stream
    assert fir.stream_error(ideal.copy(), ideal) == (0.0, 0.0)


def test_gain_error_on_full_scale_fails_one_percent():
    ideal = fir.ideal_output(np.r_[np.zeros(40, dtype=int), np.ones(40, dtype=int)], load())
    error, first = fir.stream_error(ideal * 1.0147, ideal)
    assert error == pytest.approx(1.47, abs=0.01)
    assert first == pytest.approx(1.47, abs=0.01)
    assert error > 1.0


def test_one_clock_late_is_caught(stream):
    bits, ideal = stream
    late = np.r_[-FS, ideal[:-1]]
    assert fir.stream_error(late, ideal)[0] > 1.0


def test_outputs_swapped_is_caught(stream):
    _, ideal = stream
    error, first = fir.stream_error(-ideal, ideal)
    assert error > 100
    assert first == pytest.approx(200, abs=1)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_worst_found_first_or_last(stream, order):
    _, ideal = stream
    measured = ideal.copy()
    measured[0] += order[0] * FS / 100
    measured[-1] -= order[1] * FS / 100
    error, first = fir.stream_error(measured, ideal)
    assert error == pytest.approx(max(order), abs=1e-9)
    assert first == pytest.approx(order[0], abs=1e-9)


@pytest.mark.parametrize("measured, ideal", [
    ([], []),
    ([0.1, 0.2], [0.1]),
    ([0.1, np.nan], [0.1, 0.2]),
    ([0.1, np.inf], [0.1, 0.2]),
    (["0.1", "0.2"], [0.1, 0.2]),
    ([None, 0.2], [0.1, 0.2]),
    ([[0.1, 0.2]], [[0.1, 0.2]]),
])
def test_stream_error_refuses(measured, ideal):
    with pytest.raises(ValueError):
        fir.stream_error(measured, ideal)


# SAMPLE FILES

def test_load_wrdata(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text(" time v(outp,outn)\n 1.0e-07  -5.9e-01\n 2.0e-07  1.5e-01\n")
    times, values = fir.load_samples(path)
    assert np.allclose(times, [1e-7, 2e-7])
    assert np.allclose(values, [-0.59, 0.15])


@pytest.mark.parametrize("text", [
    "",
    "time v\n",
    "1.0e-07 -0.59\n2.0e-07\n",
    "1.0e-07 -0.59\n2.0e-07 0.1 0.2\n",
    "1.0e-07 -0.59\n2.0e-07 abc\n",
    "1.0e-07 -0.59\n2.0e-07 nan\n",
    "2.0e-07 -0.59\n1.0e-07 0.1\n",
])
def test_load_garbled_refused(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        fir.load_samples(path)


def test_load_missing_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        fir.load_samples(tmp_path / "absent.txt")


# RESIDUAL AFTER GAIN AND OFFSET

def test_residual_known_answer(stream):
    _, ideal = stream
    wobble = 0.003 * np.cos(np.arange(ideal.size) * 2.1)
    wobble -= np.polyval(np.polyfit(ideal, wobble, 1), ideal)
    measured = 1.02 * ideal + 0.004 + wobble
    expected = 100 * np.sqrt(np.mean(wobble ** 2)) / FS
    assert fir.residual_pct(measured, ideal) == pytest.approx(expected, rel=1e-9)
    assert fir.residual_pct(ideal + 2 * wobble, ideal) == pytest.approx(2 * expected, rel=1e-9)


def test_residual_ignores_gain_and_offset_of_either_sign(stream):
    _, ideal = stream
    assert fir.residual_pct(0.97 * ideal - 0.01, ideal) < 1e-9
    assert fir.residual_pct(-ideal + 0.01, ideal) < 1e-9


def test_residual_sees_a_history_term(stream):
    bits, ideal = stream
    toggles = np.convolve(np.abs(np.diff(np.r_[0, bits])), np.ones(32))[: bits.size]
    measured = ideal * (1 + 1e-4 * toggles)
    assert fir.residual_pct(measured, ideal) > 1e-3


def test_residual_refuses_bad_input(stream):
    _, ideal = stream
    with pytest.raises(ValueError):
        fir.residual_pct(ideal[:-1], ideal)
    with pytest.raises(ValueError):
        fir.residual_pct(np.r_[ideal[:-1], np.nan], ideal)
    with pytest.raises(ValueError):
        fir.residual_pct(ideal, np.full(ideal.size, 0.3))


# GAIN AND OFFSET

def test_gain_and_offset_known_answer(stream):
    _, ideal = stream
    assert fir.gain_and_offset(1.02 * ideal + 0.004, ideal) == pytest.approx((1.02, 0.004), rel=1e-9)
    assert fir.gain_and_offset(-0.5 * ideal - 0.004, ideal) == pytest.approx((-0.5, -0.004), rel=1e-9)


def test_gain_and_offset_refuses_bad_input(stream):
    _, ideal = stream
    with pytest.raises(ValueError):
        fir.gain_and_offset(ideal[:-1], ideal)
    with pytest.raises(ValueError):
        fir.gain_and_offset(np.r_[ideal[:-1], np.inf], ideal)
    with pytest.raises(ValueError):
        fir.gain_and_offset(ideal, np.zeros(ideal.size))


# AGREEMENT WITH THE MODEL

def test_agreement_known_answer(stream):
    _, ideal = stream
    offset = np.where(np.arange(ideal.size) % 2, 0.003, -0.003)
    assert fir.agreement_pct(ideal + offset, ideal) == pytest.approx(0.5, rel=1e-9)
    assert fir.agreement_pct(ideal, ideal + 2 * offset) == pytest.approx(1.0, rel=1e-9)
    assert fir.agreement_pct(ideal + offset, ideal, full_scale=1.2) == pytest.approx(0.25, rel=1e-9)


def test_agreement_refuses_bad_records(stream):
    _, ideal = stream
    with pytest.raises(ValueError):
        fir.agreement_pct(ideal[:-1], ideal)
    with pytest.raises(ValueError):
        fir.agreement_pct(np.where(ideal > 0, np.nan, ideal), ideal)
    with pytest.raises(ValueError):
        fir.agreement_pct(["0.1"] * ideal.size, ideal)


def test_explained_share(stream):
    _, ideal = stream
    wobble = 1e-4 * np.sin(np.arange(ideal.size))
    measured = 0.97 * ideal + 0.002 + wobble
    # the model's own gain and offset do not count, its residual does
    assert fir.explained_pct(measured, 1.01 * ideal - 0.001 + wobble, ideal) == pytest.approx(100, abs=1e-6)
    assert fir.explained_pct(measured, ideal + 0.5 * wobble, ideal) == pytest.approx(75, abs=0.5)
    assert fir.explained_pct(measured, ideal, ideal) == pytest.approx(0, abs=1e-6)
    assert fir.explained_pct(measured, ideal - wobble, ideal) == pytest.approx(-300, abs=2)


def test_explained_share_refuses_a_perfect_record(stream):
    _, ideal = stream
    with pytest.raises(ValueError):
        fir.explained_pct(ideal, ideal, ideal)
