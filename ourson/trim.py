"""Full-scale trim arithmetic and the least-squares fit of the tap steps."""

import numbers

import numpy as np

CODES = 16
NOMINAL_CODE = 7
STEPS_PER_UNIT = 70
CHAIN_OHM = 24e3
TARGET_V = 0.6
TAPS = 32


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    return int(code)


def _vector(values, name):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numeric, got {array.dtype}")
    array = array.astype(float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return float(value)


# TRIM TABLE

def fullscale_ratio(code):
    """Full scale at this code over full scale at code 7."""
    return 1 + (_code(code) - NOMINAL_CODE) / STEPS_PER_UNIT


def sense_resistance(code, chain=CHAIN_OHM):
    return chain / fullscale_ratio(code)


def choose_code(untrimmed_v, target_v=TARGET_V):
    """Code whose predicted full scale lands nearest the target.

    Ties go to the code nearer 7. Errors are rounded to 1 pV first so that
    two codes equally far off in exact arithmetic compare as equal.
    """
    untrimmed_v = _positive(untrimmed_v, "untrimmed full scale")
    target_v = _positive(target_v, "target full scale")
    error = lambda code: round(abs(untrimmed_v * fullscale_ratio(code) - target_v), 12)
    return min(range(CODES), key=lambda code: (error(code), abs(code - NOMINAL_CODE)))


def fullscale_from_levels(all_ones_v, all_zeros_v):
    """Half the swing between every tap on outp and every tap on outn."""
    for value, name in ((all_ones_v, "all-ones level"), (all_zeros_v, "all-zeros level")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    return (all_ones_v - all_zeros_v) / 2


# TAP FIT

def impulse_bits(taps=TAPS, lead=4, tail=4):
    """A single 1 walked through every tap, with zeros either side."""
    if taps < 1 or lead < 1 or tail < 0:
        raise ValueError("the record needs at least one tap and one lead clock")
    return np.concatenate([
        np.zeros(lead, dtype=np.int8),
        np.ones(1, dtype=np.int8),
        np.zeros(taps - 1 + tail, dtype=np.int8),
    ])


def design_matrix(bits, taps=TAPS):
    """Column k is the bit held in tap k at each sample, last column the offset."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty vector of 0 and 1")
    matrix = np.zeros((bits.size, taps + 1))
    for k in range(taps):
        matrix[k:, k] = bits[: bits.size - k]
    matrix[:, taps] = 1
    return matrix


def fit_taps(bits, samples, taps=TAPS):
    """Each tap's output step and the all-zeros offset, both in volts.

    Sample n is taken after bit n has entered tap 0, so the record must hold
    exactly one sample a bit.
    """
    matrix = design_matrix(bits, taps)
    samples = _vector(samples, "samples")
    if samples.size != matrix.shape[0]:
        raise ValueError(f"{samples.size} samples for a record of {matrix.shape[0]} bits")
    if np.linalg.matrix_rank(matrix) < taps + 1:
        raise ValueError("the bits do not excite every tap on its own")

    solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    return solution[:taps], float(solution[taps])


def fit_error_pct(fitted, reference):
    """Worst tap error in % of the largest reference step."""
    fitted = _vector(fitted, "fitted steps")
    reference = _vector(reference, "reference steps")
    if fitted.size != reference.size:
        raise ValueError(f"{fitted.size} fitted steps against {reference.size} reference steps")
    scale = np.abs(reference).max()
    if scale == 0:
        raise ValueError("reference steps are all zero")
    return float(100 * np.abs(fitted - reference).max() / scale)
