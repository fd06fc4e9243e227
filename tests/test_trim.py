import numpy as np
import pytest

from ourson import trim
from ourson.coefficients import load

UNIT_A = 250e-6 / 490
LOAD_P_OHM = 2.70e3
LOAD_N_OHM = 2.08e3


def loaded_record(bits, currents):
    """Outputs of an array whose loads differ, built tap by tap from the delay line."""
    samples = []
    for n in range(len(bits)):
        held = [bits[n - k] if n - k >= 0 else 0 for k in range(len(currents))]
        on_p = sum(current for current, bit in zip(currents, held) if bit)
        on_n = sum(current for current, bit in zip(currents, held) if not bit)
        samples.append(LOAD_P_OHM * on_p - LOAD_N_OHM * on_n)
    return np.array(samples)


@pytest.fixture(scope="module")
def record():
    currents = UNIT_A * load()
    bits = trim.impulse_bits()
    return bits, currents, loaded_record(bits, currents)


# TRIM TABLE

def test_trim_table():
    ratios = [trim.fullscale_ratio(code) for code in range(16)]
    assert ratios[7] == 1.0
    assert ratios[0] == pytest.approx(0.900, abs=0.0005)
    assert ratios[15] == pytest.approx(1.114, abs=0.0005)
    assert np.all(np.diff(ratios) > 0)
    assert trim.sense_resistance(7) == 24e3
    assert trim.sense_resistance(0) == pytest.approx(24e3 / 0.9)


@pytest.mark.parametrize("code", [-1, 16, 7.0, "7", None, True])
def test_trim_code_refused(code):
    with pytest.raises(ValueError):
        trim.fullscale_ratio(code)


# CODE CHOICE

def test_choose_code_low_part():
    # 0.6 / 0.57 = 1.0526, so code 7 + 3.68: code 11 gives 0.6026 V, code 10 gives 0.5944 V
    assert trim.choose_code(0.57) == 11


def test_choose_code_high_part():
    # 0.6 / 0.63 = 0.9524, so code 7 - 3.33: code 4 gives 0.6030 V, code 3 gives 0.5940 V
    assert trim.choose_code(0.63) == 4


def test_choose_code_nominal_and_range_ends():
    assert trim.choose_code(0.6) == 7
    assert trim.choose_code(0.5) == 15
    assert trim.choose_code(0.7) == 0


def test_choose_code_tie_goes_toward_nominal():
    # halfway between codes 8 and 9, so both miss by the same amount
    untrimmed = 0.6 / (1 + 1.5 / 70)
    assert trim.choose_code(untrimmed) == 8


@pytest.mark.parametrize("value", [0.0, -0.6, np.nan, np.inf, "0.6", None])
def test_choose_code_refused(value):
    with pytest.raises(ValueError):
        trim.choose_code(value)


def test_fullscale_from_levels():
    assert trim.fullscale_from_levels(0.3, -0.3) == pytest.approx(0.3)
    assert trim.fullscale_from_levels(0.61, -0.59) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        trim.fullscale_from_levels(np.nan, -0.6)


# TAP FIT

def test_impulse_record():
    bits = trim.impulse_bits()
    assert bits.size == 40
    assert bits.sum() == 1
    assert bits[4] == 1


def test_fit_known_answer(record):
    bits, currents, samples = record
    steps, offset = trim.fit_taps(bits, samples)
    reference = currents * (LOAD_P_OHM + LOAD_N_OHM)
    assert np.allclose(steps, reference, rtol=1e-9, atol=0)
    assert offset == pytest.approx(-LOAD_N_OHM * currents.sum(), rel=1e-9)
    assert trim.fit_error_pct(steps, reference) == pytest.approx(0, abs=1e-6)


def test_fit_catches_swapped_taps(record):
    bits, currents, samples = record
    steps, _ = trim.fit_taps(bits, samples)
    swapped = currents.copy()
    swapped[[3, 9]] = swapped[[9, 3]]
    assert currents[3] != currents[9]
    assert trim.fit_error_pct(steps, swapped * (LOAD_P_OHM + LOAD_N_OHM)) > 5


def test_fit_refuses_truncated_record(record):
    bits, _, samples = record
    with pytest.raises(ValueError):
        trim.fit_taps(bits, samples[:-3])


def test_fit_refuses_record_missing_a_tap(record):
    bits, _, samples = record
    with pytest.raises(ValueError):
        trim.fit_taps(bits[:-5], samples[:-5])


def test_fit_refuses_nan(record):
    bits, _, samples = record
    broken = samples.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        trim.fit_taps(bits, broken)


@pytest.mark.parametrize("first, last", [(0.02, 0.05), (0.05, 0.02)])
def test_fit_error_picks_worst(first, last):
    reference = np.array([1.0, 2.0, 3.0, 4.0])
    fitted = reference + np.array([first, 0.0, 0.0, -last]) * 4
    assert trim.fit_error_pct(fitted, reference) == pytest.approx(100 * max(first, last))


@pytest.mark.parametrize("fitted, reference", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, np.inf], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
    (["1", "2"], [1.0, 2.0]),
])
def test_fit_error_refused(fitted, reference):
    with pytest.raises(ValueError):
        trim.fit_error_pct(fitted, reference)
