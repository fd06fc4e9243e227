from pathlib import Path

import numpy as np
import pytest

from ourson import stream, trim
from ourson.coefficients import load

CASES = Path(__file__).resolve().parent / "cases"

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
    assert bits.size == 34
    assert bits.sum() == 1
    assert bits[2] == 1


def test_record_stop():
    bits = trim.impulse_bits()
    stop = trim.record_stop(bits.size)
    assert stop == pytest.approx((stream.FIRST_SAMPLE_PERIODS + bits.size - 1) * stream.PERIOD_S, rel=1e-12)
    assert stream.sample_times(bits.size)[-1] == pytest.approx(stop - stream.SAMPLE_LEAD_S, rel=1e-12)
    with pytest.raises(ValueError):
        trim.record_stop(0)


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


# CODE SEARCH IN THE SIMULATOR

def test_code_thresholds_known_answer():
    thresholds = trim.code_thresholds()
    assert thresholds.size == 15
    assert np.all(np.diff(thresholds) > 0)
    # code 15 gives way to 14 where both miss 0.6 V by the same amount
    assert thresholds[0] == pytest.approx(1.2 / (trim.fullscale_ratio(14) + trim.fullscale_ratio(15)), rel=1e-12)
    assert thresholds[8] == pytest.approx(1.2 / (trim.fullscale_ratio(6) + trim.fullscale_ratio(7)), rel=1e-12)


def test_code_thresholds_follow_choose_code():
    thresholds = trim.code_thresholds()
    for untrimmed in np.linspace(0.45, 0.75, 3001):
        assert 15 - np.sum(untrimmed > thresholds) == trim.choose_code(untrimmed)


@pytest.mark.parametrize("pins, vdd, code", [
    ([1.8, 1.8, 1.8, 0.0], 1.8, 7),
    ([0.0, 0.0, 0.0, 1.8], 1.8, 8),
    ([1.71, 1.71, 0.0, 1.71], 1.71, 11),
    ([0.01, 0.0, 0.0, 0.0], 1.89, 0),
])
def test_code_from_pins(pins, vdd, code):
    assert trim.code_from_pins(pins, vdd) == code


@pytest.mark.parametrize("pins", [[1.8, 0.9, 0.0, 0.0], [1.8, 1.8, 1.8], [1.8, np.nan, 0.0, 0.0], ["1", 0, 0, 0]])
def test_code_from_pins_refused(pins):
    with pytest.raises(ValueError):
        trim.code_from_pins(pins, 1.8)


# RUN RECORDS

TEMPERATURE_LINE = "Doing analysis at TEMP = {:.6f} and TNOM = 27.000000\n"
CLEAN_LOG = "".join(TEMPERATURE_LINE.format(temp) for temp in (27, 27, -40)) + "No. of Data Rows : 2\n"
RUN_UNIT_A = 0.57 * 2 / ((LOAD_P_OHM + LOAD_N_OHM) * 490)  # untrimmed 0.57 V, code 11
CORNER_LEVELS = ((0.001, 0.605), (0.61, 0.002))             # all low, all high: full scale 0.606 V


def write(path, scale, values):
    path.write_text("".join(f" {x:.12e}  {y:.12e}\n" for x, y in zip(scale, values)))


LEAK_A = 2e-12                                             # an off cascode's drain current


def split_levels(currents, high):
    """outp and outn with the taps in high steered to outp, each off cascode leaking LEAK_A."""
    on_p = sum(current if bit else LEAK_A for current, bit in zip(currents, high))
    on_n = sum(LEAK_A if bit else current for current, bit in zip(currents, high))
    return LOAD_P_OHM * on_p, LOAD_N_OHM * on_n


def side_currents(currents, high):
    """Cascode currents of each side with every tap high or every tap low."""
    on = np.asarray(currents, dtype=float)
    off = np.full(on.size, LEAK_A)
    return (on, off) if high else (off, on)


def write_currents(path, select, rows, names=None, scale="v-sweep"):
    """A wrdata table as ngspice writes it with wr_vecnames and wr_singlescale."""
    names = trim.current_names() if names is None else names
    lines = [f"{scale} " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in (point, *row)) for point, row in zip(select, rows)]
    path.write_text("\n".join(lines) + "\n")


def dc_levels(currents):
    """outp and outn at the every-tap-low and every-tap-high points."""
    levels = [split_levels(currents, [high] * trim.TAPS) for high in (0, 1)]
    return np.array([p for p, _ in levels]), np.array([n for _, n in levels])


def current_rows(currents):
    """Table rows at the every-tap-low and every-tap-high points, tap 0 first and outp before outn."""
    rows = []
    for high in (False, True):
        p, n = side_currents(currents, high)
        rows.append(np.column_stack([p, n]).ravel())
    return rows


def write_sweep(folder, stage, select, outp, outn, vdd, code):
    write(folder / trim.record_name(stage, "outp"), select, outp)
    write(folder / trim.record_name(stage, "outn"), select, outn)
    write(folder / trim.record_name(stage, "vdd"), select, np.full(len(select), vdd))
    write(folder / trim.record_name(stage, "clk"), select, np.full(len(select), 1e-9))
    for bit in range(4):
        write(folder / trim.record_name(stage, f"trim{bit}"), select, np.full(len(select), vdd * (code >> bit & 1)))


def write_run(folder, currents, stop=None, swap=None, start_shift=0.0):
    """wrdata files of a linear array at 27 C and 1.8 V, held at a corner of 1.71 V.

    The impulse records start at the operating point, every tap low, and
    start_shift moves that first row of outn alone.
    """
    bits = trim.impulse_bits()
    period = stream.PERIOD_S
    stop = trim.record_stop(bits.size) if stop is None else stop
    # sample n is held from falling edge 3 + n to falling edge 4 + n
    edges = (stream.FIRST_SAMPLE_PERIODS - 1 + np.arange(bits.size)) * period
    outp, outn = zip(*[split_levels(currents, [bits[n - k] if n >= k else 0 for k in range(trim.TAPS)])
                       for n in range(bits.size)])
    first_p, first_n = split_levels(currents, [0] * trim.TAPS)
    times = [0.0]
    levels = [(first_p, first_n)]
    for edge, level in zip(edges, zip(outp, outn)):
        times += [edge, edge + 10e-12]
        levels += [levels[-1], level]
    times.append(stop)
    levels.append(levels[-1])
    times = np.array(times)
    keep = times <= stop
    levels = np.array(levels)[keep]
    levels[0, 1] += start_shift
    write_sweep(folder, "impulse", times[keep], levels[:, 0], levels[:, 1], 1.8, 7)

    dc_p, dc_n = dc_levels(currents)
    write_sweep(folder, "trim", trim.HIGH, dc_p[1:], dc_n[1:], 1.8, 7)
    recorded = currents.copy()
    if swap:
        recorded[list(swap)] = recorded[list(swap[::-1])]
    low, high = current_rows(recorded)
    write_currents(folder / trim.record_name("impulse", trim.CURRENTS), times[keep], [low] * keep.sum(), scale="time")
    write_currents(folder / trim.record_name("trim", trim.CURRENTS), trim.HIGH, [high])

    corner_p, corner_n = zip(*CORNER_LEVELS)
    write_sweep(folder, "corner", trim.SELECT, corner_p, corner_n, 1.71, 11)
    write_currents(folder / trim.record_name("corner", trim.CURRENTS), trim.SELECT, current_rows(1.05 * currents))


@pytest.fixture
def run_folder(tmp_path):
    write_run(tmp_path, RUN_UNIT_A * load())
    return tmp_path


def test_report_known_answer(run_folder):
    figures = trim.report(run_folder, CLEAN_LOG, -40, 1.71)
    assert figures["untrimmed_v"] == pytest.approx(0.57, rel=1e-6)
    assert figures["code"] == 11
    assert figures["fullscale_v"] == pytest.approx(0.606, rel=1e-9)
    assert figures["fit_error_pct"] == pytest.approx(0, abs=1e-6)


def test_report_catches_swapped_current_taps(tmp_path):
    currents = RUN_UNIT_A * load()
    assert currents[3] != currents[9]
    write_run(tmp_path, currents, swap=(3, 9))
    assert trim.report(tmp_path, CLEAN_LOG, -40, 1.71)["fit_error_pct"] > 5


def test_report_refuses_another_draw(tmp_path):
    # a load redrawn by 0.3% between the operating point and the clocked samples
    write_run(tmp_path, RUN_UNIT_A * load(), start_shift=0.003 * 0.57)
    with pytest.raises(ValueError, match="impulse starts"):
        trim.report(tmp_path, CLEAN_LOG, -40, 1.71)


def test_report_refuses_truncated_impulse(tmp_path):
    write_run(tmp_path, RUN_UNIT_A * load(), stop=trim.record_stop(trim.impulse_bits().size) - 3 * stream.PERIOD_S)
    with pytest.raises(ValueError, match="impulse record ends"):
        trim.report(tmp_path, CLEAN_LOG, -40, 1.71)


@pytest.mark.parametrize("log, match", [
    (CLEAN_LOG + "Note: Transient op started\n", "Transient op"),
    (CLEAN_LOG + "Error: no such vector v(outp)\n", "no such vector"),
    (CLEAN_LOG.replace("-40.000000", "27.000000"), "analyses ran"),
    ("".join(TEMPERATURE_LINE.format(temp) for temp in (27, -40)), "analyses ran"),
    ("", "analyses ran"),
])
def test_report_refuses_log(run_folder, log, match):
    with pytest.raises(ValueError, match=match):
        trim.report(run_folder, log, -40, 1.71)


def test_report_refuses_missing_record(run_folder):
    (run_folder / trim.record_name("corner", "trim2")).unlink()
    with pytest.raises(OSError):
        trim.report(run_folder, CLEAN_LOG, -40, 1.71)


@pytest.mark.parametrize("stage", ["impulse", "trim", "corner"])
def test_report_refuses_garbled_record(run_folder, stage):
    path = run_folder / trim.record_name(stage, "outn")
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace("e-", "x-")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        trim.report(run_folder, CLEAN_LOG, -40, 1.71)


@pytest.mark.parametrize("stage", ["trim", "corner"])
def test_report_refuses_other_sweep(run_folder, stage):
    # the trim sweep solves every tap high alone, the corner sweep both points
    for name in trim.POINT_VECTORS:
        path = run_folder / trim.record_name(stage, name)
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:-1] if len(lines) > 1 else lines * 2))
    with pytest.raises(ValueError, match="swept over"):
        trim.report(run_folder, CLEAN_LOG, -40, 1.71)


@pytest.mark.parametrize("stage, name, value, match", [
    ("trim", "clk", 1.8, "clock"),
    ("impulse", "clk", 1.8, "clock"),
    ("impulse", "trim1", 0.0, "code"),
    ("corner", "vdd", 1.8, "supply"),
    ("corner", "trim3", 0.0, "code"),
    ("corner", "trim0", 0.9, "between the rails"),
])
def test_report_refuses_bad_point(run_folder, stage, name, value, match):
    path = run_folder / trim.record_name(stage, name)
    select = [float(line.split()[0]) for line in path.read_text().splitlines()]
    write(path, select, np.full(len(select), value))
    with pytest.raises(ValueError, match=match):
        trim.report(run_folder, CLEAN_LOG, -40, 1.71)


def test_report_refuses_dead_bias(tmp_path):
    write_run(tmp_path, 1e-3 * RUN_UNIT_A * load())
    with pytest.raises(ValueError, match="outp \\+ outn"):
        trim.report(tmp_path, CLEAN_LOG, -40, 1.71)


@pytest.mark.parametrize("stage", ["impulse", "trim", "corner"])
def test_report_refuses_missing_currents(run_folder, stage):
    (run_folder / trim.record_name(stage, trim.CURRENTS)).unlink()
    with pytest.raises(OSError):
        trim.report(run_folder, CLEAN_LOG, -40, 1.71)


def test_report_refuses_false_corner_point(run_folder):
    # every tap high drew 2% more array current than every tap low
    rows = current_rows(RUN_UNIT_A * load())
    rows[1] = rows[1] * np.tile([1.02, 1.0], trim.TAPS)
    write_currents(run_folder / trim.record_name("corner", trim.CURRENTS), trim.SELECT, rows)
    with pytest.raises(ValueError, match="false solution"):
        trim.report(run_folder, CLEAN_LOG, -40, 1.71)


def test_report_refuses_currents_in_another_unit(tmp_path):
    write_run(tmp_path, RUN_UNIT_A * load())
    low, high = current_rows(RUN_UNIT_A * load())
    write_currents(tmp_path / trim.record_name("impulse", trim.CURRENTS), [0.0], [1e3 * low], scale="time")
    write_currents(tmp_path / trim.record_name("trim", trim.CURRENTS), trim.HIGH, [1e3 * high])
    with pytest.raises(ValueError, match="load of"):
        trim.report(tmp_path, CLEAN_LOG, -40, 1.71)


def test_report_refuses_currents_of_two_units(tmp_path):
    write_run(tmp_path, RUN_UNIT_A * load())
    write_currents(tmp_path / trim.record_name("trim", trim.CURRENTS), trim.HIGH, [1e3 * current_rows(RUN_UNIT_A * load())[1]])
    with pytest.raises(ValueError, match="false solution"):
        trim.report(tmp_path, CLEAN_LOG, -40, 1.71)


# OPERATING POINT

def test_operating_point_reads_first_row(run_folder):
    point, currents = trim.operating_point(run_folder)
    on = RUN_UNIT_A * load()
    dc_p, dc_n = dc_levels(on)
    assert point["select"].tolist() == [0]
    assert point["outp"] == pytest.approx([dc_p[0]], rel=1e-9) and point["outn"] == pytest.approx([dc_n[0]], rel=1e-9)
    assert point["trim0"] == pytest.approx([1.8]) and point["trim3"] == pytest.approx([0])
    assert currents["p"].shape == currents["n"].shape == (1, 32)
    assert np.allclose(currents["n"][0], on, rtol=1e-9) and np.allclose(currents["p"][0], LEAK_A)


def test_trim_points_put_every_tap_low_first(run_folder):
    points, currents = trim.trim_points(run_folder)
    dc_p, dc_n = dc_levels(RUN_UNIT_A * load())
    assert points["select"].tolist() == [0, 1]
    assert points["outp"] == pytest.approx(dc_p, rel=1e-9) and points["outn"] == pytest.approx(dc_n, rel=1e-9)
    assert np.all(currents["p"][1] > currents["p"][0]) and np.all(currents["n"][0] > currents["n"][1])


def test_operating_point_refuses_record_after_time_zero(run_folder):
    path = run_folder / trim.record_name("impulse", "clk")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(ValueError, match="operating point"):
        trim.operating_point(run_folder)


def test_operating_point_refuses_currents_after_time_zero(run_folder):
    path = run_folder / trim.record_name("impulse", trim.CURRENTS)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:1] + lines[2:]))
    with pytest.raises(ValueError, match="operating point"):
        trim.operating_point(run_folder)


def test_operating_point_refuses_garbled_currents(run_folder):
    edit_line(run_folder / trim.record_name("impulse", trim.CURRENTS), 1, lambda line: line.replace("e-", "x-", 1))
    with pytest.raises(ValueError, match="not a number"):
        trim.operating_point(run_folder)


# CURRENT RECORD

@pytest.fixture
def currents_path(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, trim.SELECT, current_rows(RUN_UNIT_A * load()))
    return path


def test_current_names():
    names = trim.current_names()
    assert len(names) == 64 and len(set(names)) == 64
    assert names[0] == "@m.xdut.xtap0.xcascodep.msky130_fd_pr__pfet_01v8_lvt[id]"
    assert names[63] == "@m.xdut.xtap31.xcascoden.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_load_currents(currents_path):
    currents = trim.load_currents(currents_path, trim.SELECT)
    on = RUN_UNIT_A * load()
    assert currents["p"].shape == currents["n"].shape == (2, 32)
    assert np.allclose(currents["p"][1], on, rtol=1e-9) and np.allclose(currents["n"][0], on, rtol=1e-9)
    assert np.allclose(currents["p"][0], LEAK_A) and np.allclose(currents["n"][1], LEAK_A)


def test_load_currents_in_any_column_order(tmp_path, currents_path):
    names = trim.current_names()
    order = np.arange(len(names))[::-1]
    path = tmp_path / "reversed.txt"
    write_currents(path, trim.SELECT, [row[order] for row in current_rows(RUN_UNIT_A * load())],
                   [names[index] for index in order])
    reversed_record = trim.load_currents(path, trim.SELECT)
    ordered = trim.load_currents(currents_path, trim.SELECT)
    for side in trim.SIDES:
        assert np.array_equal(reversed_record[side], ordered[side])


def test_load_currents_from_ngspice():
    """A table that ngspice wrote in a trim run at tt without mismatch, where every unit carries the same current."""
    currents = trim.load_currents(CASES / "trim_currents.txt", trim.SELECT)
    for side, sign in (("p", 1), ("n", -1)):
        moved = sign * (currents[side][1] - currents[side][0])
        assert np.allclose(moved / moved.sum(), load() / load().sum(), rtol=1e-6, atol=0)
        assert 240e-6 < moved.sum() < 260e-6


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, match", [
    (lambda line: line.replace("xtap12.xcascoden", "xtap12.xcascodep"), "columns"),
    (lambda line: line.rsplit(" ", 1)[0], "columns"),
    (lambda line: line.replace("[id]", "[ig]", 1), "columns"),
    (lambda line: "", "columns"),
])
def test_load_currents_refuses_garbled_names(currents_path, change, match):
    edit_line(currents_path, 0, change)
    with pytest.raises(ValueError, match=match):
        trim.load_currents(currents_path, trim.SELECT)


@pytest.mark.parametrize("change, match", [
    (lambda line: line.replace("e-", "x-", 1), "not a number"),
    (lambda line: line.rsplit(" ", 1)[0], "finite numbers"),
    (lambda line: line + " 1e-6", "finite numbers"),
    (lambda line: line.replace(line.split()[5], "nan"), "finite numbers"),
])
def test_load_currents_refuses_garbled_row(currents_path, change, match):
    edit_line(currents_path, 2, change)
    with pytest.raises(ValueError, match=match):
        trim.load_currents(currents_path, trim.SELECT)


def test_load_currents_refuses_truncated_record(currents_path):
    currents_path.write_text("".join(currents_path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(ValueError, match="swept over"):
        trim.load_currents(currents_path, trim.SELECT)


def test_load_currents_refuses_other_points(tmp_path):
    path = tmp_path / "currents.txt"
    write_currents(path, [0, 33], current_rows(RUN_UNIT_A * load()))
    with pytest.raises(ValueError, match="swept over"):
        trim.load_currents(path, trim.SELECT)


def test_load_currents_refuses_empty_record(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        trim.load_currents(path, trim.SELECT)


# STEPS FROM CURRENTS

def dc_record(currents):
    """outp, outn and the side currents at the every-tap-low and every-tap-high points."""
    outp, outn = dc_levels(currents)
    low, high = side_currents(currents, False), side_currents(currents, True)
    sides = {"p": np.array([low[0], high[0]]), "n": np.array([low[1], high[1]])}
    return outp, outn, sides


def test_current_steps_known_answer():
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    steps = trim.current_steps(outp, outn, sides)
    # each tap moves its current less the off cascode's from the 2.08 kOhm load to the 2.70 kOhm one
    assert np.allclose(steps, (currents - LEAK_A) * (LOAD_P_OHM + LOAD_N_OHM), rtol=1e-9, atol=0)
    assert steps.sum() == pytest.approx((outp[1] - outn[1]) - (outp[0] - outn[0]), rel=1e-12)


def test_current_steps_follow_each_load():
    # a larger outp swing must grow each step by its own current times the outp load alone
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    steps = trim.current_steps(outp, outn, sides)
    bigger = trim.current_steps(outp * 1.1, outn, sides)
    assert np.allclose(bigger - steps, 0.1 * (currents - LEAK_A) * LOAD_P_OHM, rtol=1e-9, atol=0)


def test_current_steps_catch_swapped_taps():
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    swapped = {side: table[:, [*range(3), 9, *range(4, 9), 3, *range(10, 32)]] for side, table in sides.items()}
    assert currents[3] != currents[9]
    steps = trim.current_steps(outp, outn, swapped)
    assert trim.fit_error_pct(steps, currents * (LOAD_P_OHM + LOAD_N_OHM)) > 5


@pytest.mark.parametrize("side, point, scale", [("p", 1, 1.002), ("n", 0, 1.002), ("p", 1, 0.998), ("n", 0, 0.998)])
def test_current_steps_refuse_unequal_array_currents(side, point, scale):
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    sides[side][point] *= scale
    with pytest.raises(ValueError, match="false solution"):
        trim.current_steps(outp, outn, sides)


def test_current_steps_accept_array_currents_within_tolerance():
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    sides["p"][1] *= 1 + trim.ARRAY_TOLERANCE / 2
    steps = trim.current_steps(outp, outn, sides)
    assert steps.sum() == pytest.approx((outp[1] - outn[1]) - (outp[0] - outn[0]), rel=1e-12)


@pytest.mark.parametrize("side, tap", [("p", 0), ("n", 31)])
def test_current_steps_refuse_a_tap_that_did_not_move(side, tap):
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    sides[side][:, tap] = sides[side][0, tap]
    with pytest.raises(ValueError, match="did not move"):
        trim.current_steps(outp, outn, sides)


@pytest.mark.parametrize("scale", [1e3, 0.25, -1])
def test_current_steps_refuse_another_unit_or_sign(scale):
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    sides["n"] = scale * sides["n"]
    with pytest.raises(ValueError):
        trim.current_steps(outp, outn, sides)


def test_current_steps_refuse_other_shapes():
    currents = RUN_UNIT_A * load()
    outp, outn, sides = dc_record(currents)
    with pytest.raises(ValueError):
        trim.current_steps(np.append(outp, 0.3), outn, sides)
    with pytest.raises(ValueError):
        trim.current_steps(outp, outn, {"p": sides["p"][:1], "n": sides["n"]})
    broken = sides["p"].copy()
    broken[1, 4] = np.nan
    with pytest.raises(ValueError):
        trim.current_steps(outp, outn, {"p": broken, "n": sides["n"]})
