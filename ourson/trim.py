"""Full-scale trim arithmetic and the least-squares fit of the tap steps."""

import numbers
import re
from pathlib import Path

import numpy as np

from ourson import fir, stream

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

def impulse_bits(taps=TAPS, lead=2, tail=0):
    """A single 1 walked through every tap, after lead zeros that show the offset.

    One sample a tap and the lead samples are all that the fit needs, and
    every clock of the record costs about 3 s of simulation.
    """
    if taps < 1 or lead < 1 or tail < 0:
        raise ValueError("the record needs at least one tap and one lead clock")
    return np.concatenate([
        np.zeros(lead, dtype=np.int8),
        np.ones(1, dtype=np.int8),
        np.zeros(taps - 1 + tail, dtype=np.int8),
    ])


def record_stop(count):
    """End of an impulse record of count samples, the falling edge after its last sample."""
    if count < 1:
        raise ValueError("the record needs at least one sample")
    return stream.sample_times(count)[-1] + stream.SAMPLE_LEAD_S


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
    samples = fir.finite_vector(samples, "samples")
    if samples.size != matrix.shape[0]:
        raise ValueError(f"{samples.size} samples for a record of {matrix.shape[0]} bits")
    if np.linalg.matrix_rank(matrix) < taps + 1:
        raise ValueError("the bits do not excite every tap on its own")

    solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    return solution[:taps], float(solution[taps])


def fit_error_pct(fitted, reference):
    """Worst tap error in % of the largest reference step."""
    fitted = fir.finite_vector(fitted, "fitted steps")
    reference = fir.finite_vector(reference, "reference steps")
    if fitted.size != reference.size:
        raise ValueError(f"{fitted.size} fitted steps against {reference.size} reference steps")
    scale = np.abs(reference).max()
    if scale == 0:
        raise ValueError("reference steps are all zero")
    return float(100 * np.abs(fitted - reference).max() / scale)


# CODE SEARCH IN THE SIMULATOR

def code_thresholds(target_v=TARGET_V):
    """Untrimmed full scales at which choose_code steps down by one, ascending.

    choose_code(v) is 15 minus the number of thresholds below v, so a control
    script can pick the code without a copy of the rule. Each threshold is
    found by bisection on choose_code itself.
    """
    target_v = _positive(target_v, "target full scale")
    low, high = target_v / 2, 2 * target_v
    if choose_code(low, target_v) != CODES - 1 or choose_code(high, target_v) != 0:
        raise ValueError("the trim range does not fit inside the search bracket")
    thresholds = []
    for code in range(CODES - 1, 0, -1):
        below, above = low, high
        for _ in range(100):
            middle = (below + above) / 2
            if choose_code(middle, target_v) >= code:
                below = middle
            else:
                above = middle
        thresholds.append((below + above) / 2)
    return np.array(thresholds)


def code_from_pins(pin_volts, vdd, tolerance=0.05):
    """Trim code read back from the four pin voltages, trim0 first."""
    pins = fir.finite_vector(pin_volts, "trim pin voltages")
    vdd = _positive(vdd, "supply")
    if pins.size != 4:
        raise ValueError(f"expected 4 trim pins, got {pins.size}")
    high = np.abs(pins - vdd) < tolerance * vdd
    low = np.abs(pins) < tolerance * vdd
    if not np.all(high | low):
        raise ValueError(f"a trim pin sits between the rails: {pins}")
    return int(sum(1 << bit for bit in range(4) if high[bit]))


# RUN RECORDS

TRIM_TEMP_C = 27
TRIM_VDD_V = 1.8
SELECT = np.array([0, 1])      # every tap low, every tap high
HIGH = SELECT[1:]              # the one point of the trim sweep
OUTPUT_RANGE_V = (-1e-3, 0.7)  # the side with every tap off rests on its load at 0 V
COMMON_RANGE_V = (0.45, 0.75)  # outp + outn, the whole array current in the loads
LOAD_RANGE_OHM = (1.6e3, 3.6e3)  # a 2.4 kOhm load over the resistor corners, with room
# Every tap high and every tap low carry the same array current, within 4 ppm at
# tt. A DC point on a false solution breaks that: one with every tap high, met
# while every tap input shared one drive source, carried 29% more.
ARRAY_TOLERANCE = 5e-4
CLOCK_LOW_FRACTION = 0.1
SUPPLY_TOLERANCE_V = 1e-3
# The lead samples of the impulse are held clocked levels, and the all-zeros level is
# the transient's own operating point. A false or redrawn point moves one against the
# other by millivolts, so the two must agree closely.
SAME_DRAW_V = 1e-3 * TARGET_V
STAGES = ("impulse", "trim", "corner")
POINT_VECTORS = ("outp", "outn", "vdd", "clk", "trim0", "trim1", "trim2", "trim3")
SIDES = ("p", "n")
CURRENTS = "currents"
CASCODE_CURRENT = "@m.xdut.xtap{tap}.xcascode{side}.msky130_fd_pr__pfet_01v8_lvt[id]"

# An operating point that needed the transient fallback is refused, because a
# latch can be left half way and the point is then no DC level.
FAILURE = re.compile(
    r"error|fatal|abort|timestep too small|transient op|iteration limit|singular|"
    r"could not|cannot|unable to|undefined|no such|not a valid|not found",
    re.IGNORECASE)
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


def record_name(stage, vector):
    return f"{stage}_{vector}.txt"


def simulator_failures(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def analysis_temperatures(text):
    """Temperature of every analysis in an ngspice log, in order."""
    found = []
    for value in TEMPERATURE.findall(text):
        try:
            found.append(float(value))
        except ValueError:
            raise ValueError(f"unreadable analysis temperature {value!r}") from None
    return found


def check_temperatures(text, expected, tolerance=0.01):
    found = analysis_temperatures(text)
    if len(found) != len(expected) or any(abs(a - b) > tolerance for a, b in zip(found, expected)):
        raise ValueError(f"analyses ran at {found} C, expected {list(expected)} C")


def load_points(folder, stage, select):
    """Vectors of one DC sweep, refusing a sweep that did not visit exactly these select values."""
    select = np.asarray(select, dtype=float)
    points = {"select": select}
    for name in POINT_VECTORS:
        swept, values = fir.load_samples(Path(folder) / record_name(stage, name))
        if swept.size != select.size or np.any(np.abs(swept - select) > 1e-6):
            raise ValueError(f"{stage}: {name} was swept over {swept}, not {select}")
        points[name] = values
    return points


def check_points(points, vdd, stage=""):
    """Refuse DC points that cannot be a biased circuit with transparent latches at this supply."""
    outp, outn = points["outp"], points["outn"]
    if np.any(np.abs(points["vdd"] - vdd) > SUPPLY_TOLERANCE_V):
        raise ValueError(f"{stage}: supply at {points['vdd']} V, expected {vdd} V")
    if np.any(points["clk"] > CLOCK_LOW_FRACTION * vdd):
        raise ValueError(f"{stage}: the latch clock is not low at every point")
    low, high = OUTPUT_RANGE_V
    if np.any((outp <= low) | (outp >= high) | (outn <= low) | (outn >= high)):
        raise ValueError(f"{stage}: an output lies outside {low} to {high} V")
    low, high = COMMON_RANGE_V
    common = outp + outn
    if np.any((common < low) | (common > high)):
        raise ValueError(f"{stage}: outp + outn of {common.min():.4f} to {common.max():.4f} V is outside {low} to {high} V")


def point_code(points, vdd, stage=""):
    """The one trim code that every point of a sweep was run at."""
    codes = {code_from_pins([points[f"trim{bit}"][index] for bit in range(4)], vdd)
             for index in range(points["select"].size)}
    if len(codes) != 1:
        raise ValueError(f"{stage}: the trim code changed during the sweep: {sorted(codes)}")
    return codes.pop()


def current_names(taps=TAPS):
    """Vector names of the record of tap currents, tap 0 first and outp before outn."""
    return [CASCODE_CURRENT.format(tap=k, side=side) for k in range(taps) for side in SIDES]


def _current_table(path, taps, first_only=False):
    """Scale and cascode currents of a wrdata table, as (scale, {side: points by taps})."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty current record")
    names = lines[0].split()
    expected = current_names(taps)
    if sorted(names[1:]) != sorted(expected) or len(set(names)) != len(names):
        raise ValueError(f"{path}: the columns are not the {len(expected)} cascode currents")

    rows = []
    for number, line in enumerate(lines[1:2] if first_only else lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(values) != len(names) or not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(values)
    table = np.array(rows).reshape(-1, len(names))

    column = {name: index for index, name in enumerate(names)}
    return table[:, 0], {side: np.column_stack([table[:, column[CASCODE_CURRENT.format(tap=k, side=side)]]
                                                for k in range(taps)]).reshape(-1, taps)
                         for side in SIDES}


def load_currents(path, select, taps=TAPS):
    """Cascode drain currents of every tap at each DC point, as two arrays of points by taps.

    The record is one wrdata table with a first line of vector names, the sweep
    value in the first column, and exactly the columns of current_names in any
    order.
    """
    swept, currents = _current_table(path, taps)
    select = np.asarray(select, dtype=float)
    if swept.size != select.size or np.any(np.abs(swept - select) > 1e-6):
        raise ValueError(f"{path}: currents were swept over {swept}, not {select}")
    return currents


def operating_point(folder, taps=TAPS):
    """The every-tap-low point at trim conditions, from the first row of each impulse record.

    The transient's operating point drives every tap input low through its 1 kOhm,
    as the DC sweeps do with select at 0. Returns the point's vectors, as
    load_points does, and its currents, as load_currents does.
    """
    folder = Path(folder)
    point = {"select": SELECT[:1].astype(float)}
    for name in POINT_VECTORS:
        times, values = fir.load_samples(folder / record_name("impulse", name))
        if times[0] != 0:
            raise ValueError(f"impulse: {name} starts at {times[0]:.4e} s, not at the operating point")
        point[name] = values[:1]
    path = folder / record_name("impulse", CURRENTS)
    times, currents = _current_table(path, taps, first_only=True)
    if times.size != 1 or times[0] != 0:
        raise ValueError(f"{path}: the currents do not start at the operating point")
    return point, currents


def trim_points(folder, taps=TAPS):
    """Vectors and currents of every tap low (the operating point) and every tap high (the trim sweep)."""
    folder = Path(folder)
    low, low_currents = operating_point(folder, taps)
    high = load_points(folder, "trim", HIGH)
    high_currents = load_currents(folder / record_name("trim", CURRENTS), HIGH, taps)
    points = {name: np.concatenate([low[name], high[name]]) for name in low}
    return points, {side: np.vstack([low_currents[side], high_currents[side]]) for side in SIDES}


def moved_currents(currents):
    """Current that each tap moved onto outp and off outn from the every-tap-low to the every-tap-high point.

    Refuses a tap that did not move and two points that do not carry the same
    array current.
    """
    moved = {}
    for side, sign in (("p", 1), ("n", -1)):
        table = np.asarray(currents[side], dtype=float)
        if table.ndim != 2 or table.shape[0] != 2 or not np.all(np.isfinite(table)):
            raise ValueError(f"out{side}: expected finite currents at two points")
        moved[side] = sign * (table[1] - table[0])
        if np.any(moved[side] <= 0):
            taps = np.nonzero(moved[side] <= 0)[0].tolist()
            raise ValueError(f"out{side}: taps {taps} did not move their current from outn to outp")

    onto, off = moved["p"].sum(), moved["n"].sum()
    if abs(onto - off) > ARRAY_TOLERANCE * max(onto, off):
        raise ValueError(f"{1e6 * onto:.3f} uA moved onto outp but {1e6 * off:.3f} uA off outn, "
                         "so one of the DC points is a false solution")
    return moved


def current_steps(outp, outn, currents):
    """Each tap's DC output step in volts, from its currents at the every-tap-low and every-tap-high points.

    Each side's swing between the two points is shared out over the taps in
    proportion to the current that each moved onto or off that side, so the
    steps add up to the measured full-scale swing and no load resistance is
    assumed. The resistance that the swing and the currents imply must still
    be a load's, which refuses a record in the wrong unit or of the wrong
    points.
    """
    outp = fir.finite_vector(outp, "outp levels")
    outn = fir.finite_vector(outn, "outn levels")
    if outp.size != 2 or outn.size != 2:
        raise ValueError("expected outp and outn at two points, every tap low and every tap high")
    swing = {"p": outp[1] - outp[0], "n": outn[0] - outn[1]}
    moved = moved_currents(currents)

    low, high = LOAD_RANGE_OHM
    for side in SIDES:
        load = swing[side] / moved[side].sum()
        if not low < load < high:
            raise ValueError(f"out{side}: the swing and the currents imply a load of {load:.4g} Ohm, "
                             f"outside {low:g} to {high:g} Ohm")
    return sum(swing[side] * moved[side] / moved[side].sum() for side in SIDES)


def impulse_samples(folder, bits, vdd=TRIM_VDD_V):
    """One differential sample a clock from the impulse record, which must cover every sample."""
    folder = Path(folder)
    time_p, outp = fir.load_samples(folder / record_name("impulse", "outp"))
    time_n, outn = fir.load_samples(folder / record_name("impulse", "outn"))
    time_v, supply = fir.load_samples(folder / record_name("impulse", "vdd"))
    stop = record_stop(len(bits))
    for times in (time_p, time_n, time_v):
        if times[-1] < stop - 1e-12:
            raise ValueError(f"the impulse record ends at {times[-1]:.4e} s, before {stop:.4e} s")
    if np.any(np.abs(supply - vdd) > SUPPLY_TOLERANCE_V):
        raise ValueError(f"impulse: supply left {vdd} V")
    at = stream.sample_times(len(bits))
    return stream.sample(time_p, outp, at) - stream.sample(time_n, outn, at)


def report(folder, log_text, corner_temp, corner_vdd):
    """The four trim figures of one run, from its log and wrdata files."""
    folder = Path(folder)
    if failures := simulator_failures(log_text):
        raise ValueError(f"ngspice: {failures[0]}")
    check_temperatures(log_text, [TRIM_TEMP_C, TRIM_TEMP_C, corner_temp])

    bits = impulse_bits()
    samples = impulse_samples(folder, bits)
    fitted, _ = fit_taps(bits, samples)

    trim, currents = trim_points(folder)
    check_points(trim, TRIM_VDD_V, "trim")
    if (code := point_code(trim, TRIM_VDD_V, "trim")) != NOMINAL_CODE:
        raise ValueError(f"trim: points ran at code {code}, not {NOMINAL_CODE}")
    steps = current_steps(trim["outp"], trim["outn"], currents)
    all_zeros, all_ones = trim["outp"] - trim["outn"]
    lead = samples[: np.argmax(bits)]
    if np.any(np.abs(lead - all_zeros) > SAME_DRAW_V):
        raise ValueError(f"the impulse starts at {lead.min():.6f} to {lead.max():.6f} V, "
                         f"but the operating point puts every tap low at {all_zeros:.6f} V")
    untrimmed = fullscale_from_levels(float(all_ones), float(all_zeros))
    chosen = choose_code(untrimmed)

    corner = load_points(folder, "corner", SELECT)
    check_points(corner, corner_vdd, "corner")
    if (code := point_code(corner, corner_vdd, "corner")) != chosen:
        raise ValueError(f"corner: points ran at code {code}, but {untrimmed:.6f} V calls for code {chosen}")
    moved_currents(load_currents(folder / record_name("corner", CURRENTS), SELECT))
    levels = corner["outp"] - corner["outn"]

    return {
        "fullscale_v": fullscale_from_levels(float(levels[1]), float(levels[0])),
        "untrimmed_v": untrimmed,
        "code": chosen,
        "fit_error_pct": fit_error_pct(fitted, steps),
    }
