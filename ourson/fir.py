"""Ideal output of the semidigital FIR and the stream error against it."""

from pathlib import Path

import numpy as np

FULL_SCALE_V = 0.6


def finite_vector(values, name):
    """Finite 1-D float vector, refusing strings, None and booleans."""
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numeric, got {array.dtype}")
    array = array.astype(float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def ideal_output(bits, weights, full_scale=FULL_SCALE_V):
    """Differential output after each bit has entered tap 0, held for the clock.

    Bit 1 steers a tap to outp (+1) and bit 0 to outn (-1). The delay line
    starts from reset, so every tap sits at -1 before the first bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty vector of 0 and 1")
    weights = finite_vector(weights, "weights")
    if weights.sum() <= 0:
        raise ValueError("weights must have a positive sum")

    levels = 2.0 * bits - 1.0
    history = np.concatenate([-np.ones(weights.size - 1), levels])
    output = np.convolve(history, weights, mode="valid")
    return full_scale * output / weights.sum()


def stream_error(measured, ideal, full_scale=FULL_SCALE_V):
    """Worst and first-sample error, both in % of full scale."""
    measured = finite_vector(measured, "measured")
    ideal = finite_vector(ideal, "ideal")
    if measured.size != ideal.size:
        raise ValueError(f"{measured.size} measured samples against {ideal.size} ideal ones")
    if not full_scale > 0:
        raise ValueError("full scale must be positive")

    error = 100 * np.abs(measured - ideal) / full_scale
    return float(error.max()), float(error[0])


def gain_and_offset(measured, ideal):
    """Least-squares gain and offset of measured against ideal."""
    measured = finite_vector(measured, "measured")
    ideal = finite_vector(ideal, "ideal")
    if measured.size != ideal.size:
        raise ValueError(f"{measured.size} measured samples against {ideal.size} ideal ones")
    if np.ptp(ideal) == 0:
        raise ValueError("the ideal output is constant, so gain and offset cannot be told apart")
    basis = np.column_stack([ideal, np.ones_like(ideal)])
    gain, offset = np.linalg.lstsq(basis, measured, rcond=None)[0]
    return float(gain), float(offset)


def residual_pct(measured, ideal, full_scale=FULL_SCALE_V):
    """Rms of what is left after a least-squares gain and offset, in % of full scale.

    A constant gain or offset is trimmed or ignored downstream, so what is
    left is the part of the error that moves with the signal's history.
    """
    if not full_scale > 0:
        raise ValueError("full scale must be positive")
    gain, offset = gain_and_offset(measured, ideal)
    residual = np.asarray(measured, dtype=float) - gain * np.asarray(ideal, dtype=float) - offset
    return float(100 * np.sqrt(np.mean(residual ** 2)) / full_scale)


def agreement_pct(measured, modelled, full_scale=FULL_SCALE_V):
    """Rms difference between two records of the same samples, in % of full scale."""
    measured = finite_vector(measured, "measured")
    modelled = finite_vector(modelled, "modelled")
    if measured.size != modelled.size:
        raise ValueError(f"{measured.size} measured samples against {modelled.size} modelled ones")
    if not full_scale > 0:
        raise ValueError("full scale must be positive")
    return float(100 * np.sqrt(np.mean((measured - modelled) ** 2)) / full_scale)


def explained_pct(measured, modelled, ideal):
    """Share of the measured residual's power that the modelled residual accounts for, in %.

    Both residuals are what is left after each record's own least-squares gain
    and offset against the ideal output. 100 means the model predicts the
    residual exactly, 0 that it predicts nothing, and a negative figure that it
    adds error of its own.
    """
    residuals = []
    for record in (measured, modelled):
        gain, offset = gain_and_offset(record, ideal)
        residuals.append(np.asarray(record, dtype=float) - gain * np.asarray(ideal, dtype=float) - offset)
    power = np.sum(residuals[0] ** 2)
    if np.sqrt(power / residuals[0].size) <= 1e-12 * np.max(np.abs(ideal)):
        raise ValueError("the measured record has no residual to explain")
    return float(100 * (1 - np.sum((residuals[0] - residuals[1]) ** 2) / power))


def load_samples(path):
    """Sample times and values from a wrdata file of one vector.

    Each line holds two numbers, time in s and value in V. Lines starting
    with # are comments, and a first line of vector names (wr_vecnames) is
    skipped. Any other line that is not exactly two finite numbers is refused.
    """
    lines = Path(path).read_text().splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and number == 1:
                continue
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(values) != 2 or not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: expected two finite numbers: {line.strip()}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no samples")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: times go backwards")
    return table[:, 0], table[:, 1]
