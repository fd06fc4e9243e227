import re
from pathlib import Path

import numpy as np
import pytest

from ourson import coefficients, fir, stream

ROOT = Path(__file__).resolve().parent.parent


def write(path, times, values):
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(times, values)))


def steps(edges, levels, stop):
    """Piecewise-linear record that moves to levels[i] over 10 ps from edges[i]."""
    times = [0.0]
    values = [levels[0]]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        times += [edge, edge + 10e-12]
        values += [before, after]
    times.append(stop)
    values.append(levels[-1])
    return np.array(times), np.array(values)


SHARES = {"array": 0.8, "bias": 0.12, "taps": 0.06, "clock": 0.02}


def run_folder(folder, bits, weights, gain=1.0, skew=0, current=100e-6, swap=False, shares=SHARES):
    period = stream.PERIOD_S
    stop = stream.stop_time(bits.size) + period / 4
    ideal = gain * fir.ideal_output(bits, weights)
    # sample n is held from falling edge 3 + n to falling edge 4 + n
    edges = (stream.FIRST_SAMPLE_PERIODS - 1 + np.arange(bits.size) - skew) * period
    levels = np.concatenate([[-0.6 * gain], ideal])
    times, diff = steps(edges, levels, stop)
    outp, outn = 0.3 + diff / 2, 0.3 - diff / 2
    if swap:
        outp, outn = outn, outp
    write(folder / "outp.txt", times, outp)
    write(folder / "outn.txt", times, outn)
    write(folder / "vdd.txt", times, np.full(times.size, 1.8))
    write(folder / "supply.txt", times, np.full(times.size, -current))
    for block, share in shares.items():
        write(folder / f"feed_{block}.txt", times, np.full(times.size, share * current))
    rising = (np.arange(int(stop / period)) + 0.5) * period
    clock_edges = np.sort(np.concatenate([rising, rising + period / 2]))
    clock_edges = clock_edges[clock_edges < stop - 1e-9]
    clock_levels = np.arange(clock_edges.size + 1) % 2 * 1.8
    write(folder / "clk.txt", *steps(clock_edges - 5e-12, clock_levels, stop))
    data_edges = rising[1::2][rising[1::2] < stop - 1e-9] + 0.4e-9
    data_levels = np.arange(data_edges.size + 1) % 2 * 1.8
    write(folder / "d0.txt", *steps(data_edges - 5e-12, data_levels, stop))


@pytest.fixture
def bits():
    return stream.load_bits()


def test_stimulus_has_128_bits(bits):
    assert bits.size == 128
    assert set(np.unique(bits)) == {0, 1}


def test_deck_timing_matches_the_measurement():
    deck = (ROOT / "benches" / "stream.sp").read_text()
    drive = (ROOT / "benches" / "delay_line_drive.inc").read_text()
    assert re.search(r"\.param period = \{1/12\.288e6\}", drive)
    stop = float(re.search(r"^tran \S+ (\S+)u", deck, re.M).group(1)) * 1e-6
    assert stream.stop_time(128) < stop < stream.stop_time(128) + stream.PERIOD_S / 2


def test_source_presents_each_bit_on_a_falling_edge(bits):
    lines = stream.source_lines(bits)
    assert lines[1] == "0 0s 0s"
    time, reset, first = lines[2].split()
    assert float(time) == pytest.approx(2 * stream.PERIOD_S, rel=1e-6)
    assert (reset, first) == ("1s", f"{bits[0]}s")
    assert len(lines) == 2 + bits.size


def test_exact_stream_has_no_error(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load())
    figures = stream.report(tmp_path)
    assert figures["error_pct"] < 1e-6
    assert figures["first_error_pct"] < 1e-6


def test_gain_error_of_1_47_percent_fails_the_bar(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), gain=1.0147)
    figures = stream.report(tmp_path)
    assert figures["first_error_pct"] == pytest.approx(1.47, abs=0.01)
    assert figures["error_pct"] == pytest.approx(1.47, abs=0.01)
    assert figures["error_pct"] > 1


def test_one_clock_late_is_caught(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), skew=-1)
    assert stream.report(tmp_path)["error_pct"] > 5


def test_swapped_outputs_are_caught(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), swap=True)
    assert stream.report(tmp_path)["first_error_pct"] > 190


def test_power_known_answer(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), current=250e-6)
    assert stream.report(tmp_path)["power_mw"] == pytest.approx(0.45, rel=1e-6)


def test_power_sign():
    times = np.linspace(0, 1e-6, 11)
    assert stream.average_power_w(times, np.full(11, 1.8), np.full(11, -1e-3), 0, 1e-6) == pytest.approx(1.8e-3)
    assert stream.average_power_w(times, np.full(11, 1.8), np.full(11, 1e-3), 0, 1e-6) == pytest.approx(-1.8e-3)


def test_hold_margin_known_answer(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load())
    assert stream.report(tmp_path)["hold_margin_ns"] == pytest.approx(0.4, abs=0.01)


def test_hold_margin_takes_the_least_in_either_order():
    times = np.linspace(0, 100e-9, 100001)
    clock = np.where(((times // 20e-9) % 2) == 1, 1.0, 0.0)
    early_first = np.zeros_like(times)
    early_first[(times > 20.1e-9) & (times < 60.5e-9)] = 1.0
    late_first = np.zeros_like(times)
    late_first[(times > 20.5e-9) & (times < 60.1e-9)] = 1.0
    assert stream.hold_margin_s(times, clock, times, early_first, 0.5) == pytest.approx(0.1e-9, abs=2e-12)
    assert stream.hold_margin_s(times, clock, times, late_first, 0.5) == pytest.approx(0.1e-9, abs=2e-12)


def test_hold_margin_needs_a_data_change():
    times = np.linspace(0, 100e-9, 1001)
    clock = np.where(((times // 20e-9) % 2) == 1, 1.0, 0.0)
    with pytest.raises(ValueError):
        stream.hold_margin_s(times, clock, times, np.zeros_like(times), 0.5)


def test_missing_file_fails(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load())
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(FileNotFoundError):
        stream.report(tmp_path)


def test_garbled_file_fails(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load())
    with open(tmp_path / "outp.txt", "a") as handle:
        handle.write("1.0e-5 garbage\n")
    with pytest.raises(ValueError):
        stream.report(tmp_path)


def test_short_record_fails(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load())
    lines = (tmp_path / "outp.txt").read_text().splitlines()
    (tmp_path / "outp.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        stream.report(tmp_path)


def test_garbled_stimulus_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n2\n")
    with pytest.raises(ValueError):
        stream.load_bits(path)


def test_residual_of_a_pure_gain_error_is_zero(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), gain=1.0147)
    assert stream.report(tmp_path)["residual_pct"] < 1e-6


def test_block_currents_known_answer(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), current=250e-6)
    figures = stream.report(tmp_path)
    for block, share in SHARES.items():
        assert figures[f"current_{block}_ua"] == pytest.approx(250 * share, rel=1e-9)


def test_block_feed_missing_from_the_sum_fails(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), shares={**SHARES, "bias": 0.0})
    with pytest.raises(ValueError, match="block feeds"):
        stream.report(tmp_path)


def test_block_feed_of_wrong_sign_fails(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), shares={**SHARES, "taps": -0.06})
    with pytest.raises(ValueError, match="block feeds"):
        stream.report(tmp_path)


def test_block_feed_record_missing_fails(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load())
    (tmp_path / "feed_clock.txt").unlink()
    with pytest.raises(FileNotFoundError):
        stream.report(tmp_path)


def merged_record(levels, fraction):
    """Held levels, one a clock period ending at each sample's falling edge, each
    pulled to zero for the first fraction of its period."""
    period = stream.PERIOD_S
    ends = stream.sample_times(levels.size) + stream.SAMPLE_LEAD_S
    edges, steps_to = [], [0.0]
    for end, level in zip(ends, levels):
        edges += [end - period, end - period + fraction * period]
        steps_to += [0.0, level]
    return steps(np.array(edges), np.array(steps_to), ends[-1] + period / 4)


def test_clock_means_known_answer():
    levels = np.array([0.5, -0.3, 0.2, 0.6, -0.6, 0.1])
    for fraction in (0.05, 0.1):
        times, values = merged_record(levels, fraction)
        means = stream.clock_means(times, values, levels.size)
        assert means == pytest.approx((1 - fraction) * levels, abs=1e-4)
        gain, offset = fir.gain_and_offset(means, levels)
        assert gain == pytest.approx(1 - fraction, abs=1e-3)
        assert offset == pytest.approx(0, abs=1e-4)


def test_clock_means_of_a_short_record_fail():
    levels = np.array([0.5, -0.3, 0.2])
    times, values = merged_record(levels, 0.1)
    with pytest.raises(ValueError):
        stream.clock_means(times, values, levels.size + 2)


def test_mean_gain_of_an_exact_stream_is_one(tmp_path, bits):
    run_folder(tmp_path, bits, coefficients.load(), gain=0.98)
    figures = stream.report(tmp_path)
    assert figures["sample_gain"] == pytest.approx(0.98, abs=1e-6)
    assert figures["mean_gain"] == pytest.approx(0.98, abs=1e-3)
