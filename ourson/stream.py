"""Timing, stimulus source and measurements of the whole-circuit stream bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from ourson import coefficients, fir

CLOCK_HZ = 12.288e6
PERIOD_S = 1 / CLOCK_HZ
RESET_RELEASE_PERIODS = 2      # rst_n rises on a falling edge of clk_in
FIRST_SAMPLE_PERIODS = 4       # bit n is read just before falling edge 4 + n
SAMPLE_LEAD_S = 0.5e-9
FEEDS = ("array", "bias", "taps", "clock")     # top-level supply feeds, one a block group
STIMULUS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "stream_stimulus.txt"
RECORDS = ("outp.txt", "outn.txt", "vdd.txt", "supply.txt", "clk.txt", "d0.txt",
           *(f"feed_{block}.txt" for block in FEEDS))


def load_bits(path=STIMULUS):
    """0/1 stream from a file of one bit a line, # starting a comment."""
    bits = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        if text not in ("0", "1"):
            raise ValueError(f"{path}:{number}: not a bit: {line.strip()}")
        bits.append(int(text))
    if not bits:
        raise ValueError(f"{path}: no bits")
    return np.array(bits, dtype=int)


def source_lines(bits):
    """d_source lines of rst_n and din, bit n on din from falling edge 2 + n of clk_in.

    din changes half a period ahead of the rising edge that takes it, so the
    delay line sees it settled whatever the clock buffer's delay. rst_n is
    released with the first bit.
    """
    lines = ["* time rst_n din", "0 0s 0s"]
    for n, bit in enumerate(bits):
        lines.append(f"{(RESET_RELEASE_PERIODS + n) * PERIOD_S:.6e} 1s {bit}s")
    return lines


def sample_times(count):
    """Instants just before each falling edge that ends a held sample."""
    return (FIRST_SAMPLE_PERIODS + np.arange(count)) * PERIOD_S - SAMPLE_LEAD_S


def stop_time(count):
    return (FIRST_SAMPLE_PERIODS + count) * PERIOD_S


def sample(times, values, at):
    """Linear interpolation at each instant, refusing instants off the record."""
    times = np.asarray(times, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.min() < times[0] or at.max() > times[-1]:
        raise ValueError("sample instant outside the simulated record")
    return np.interp(at, times, values)


def window_mean(times, values, start, stop):
    """Time average of a piecewise-linear record between start and stop."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise ValueError("averaging window is empty")
    if times.size < 2 or start < times[0] or stop > times[-1]:
        raise ValueError("averaging window lies outside the record")
    inside = (times > start) & (times < stop)
    window_times = np.concatenate([[start], times[inside], [stop]])
    window_values = np.concatenate([[np.interp(start, times, values)], values[inside],
                                    [np.interp(stop, times, values)]])
    return float(np.trapezoid(window_values, window_times) / (stop - start))


def clock_means(times, values, count):
    """Mean of a record over each clock period that ends at a sample's falling edge.

    The merge pulse pulls the output toward zero at the start of every period,
    so these means, and not the samples, carry the in-band gain.
    """
    ends = sample_times(count) + SAMPLE_LEAD_S
    return np.array([window_mean(times, values, end - PERIOD_S, end) for end in ends])


def average_power_w(times, volts, amps, start, stop):
    """Mean of the power delivered by a supply source between start and stop.

    ngspice counts a source's current into its positive node, so a supply that
    delivers power reads negative current.
    """
    return window_mean(times, -np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float), start, stop)


def block_currents_a(folder, supply_a, start, stop, tolerance=0.01):
    """Mean current of each block's supply feed, which must add up to the supply's own.

    A block fed straight from the pin, or a feed read with the wrong sign,
    leaves the sum short of the supply current and is refused.
    """
    currents = {}
    for block in FEEDS:
        times, amps = fir.load_samples(Path(folder) / f"feed_{block}.txt")
        currents[block] = window_mean(times, amps, start, stop)
    total = sum(currents.values())
    if not abs(total - supply_a) <= tolerance * abs(supply_a):
        raise ValueError(f"block feeds carry {1e6 * total:.2f} uA, the supply {1e6 * supply_a:.2f} uA")
    return currents


def crossings(times, values, level, rising=None):
    """Interpolated instants at which values cross level (rising, falling or both)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float) - level
    above = values > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = values[index] / (values[index] - values[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def hold_margin_s(clock_times, clock, data_times, data, level):
    """Least time from a rising latch clock edge to the next change of a tap input."""
    edges = crossings(clock_times, clock, level, rising=True)
    changes = crossings(data_times, data, level)
    if edges.size == 0 or changes.size == 0:
        raise ValueError("no clock edge or no data change in the record")
    margins = []
    for change in changes:
        before = edges[edges <= change]
        if before.size:
            margins.append(change - before[-1])
    if not margins:
        raise ValueError("no data change follows a clock edge")
    return float(min(margins))


def report(folder, bits=None, weights=None):
    """Figures of one stream run from the wrdata files in folder."""
    folder = Path(folder)
    bits = load_bits() if bits is None else bits
    weights = coefficients.load() if weights is None else weights

    time_p, outp = fir.load_samples(folder / "outp.txt")
    time_n, outn = fir.load_samples(folder / "outn.txt")
    at = sample_times(bits.size)
    measured = sample(time_p, outp, at) - sample(time_n, outn, at)
    ideal = fir.ideal_output(bits, weights)
    error, first = fir.stream_error(measured, ideal)
    residual = fir.residual_pct(measured, ideal)
    sample_gain, _ = fir.gain_and_offset(measured, ideal)
    means = clock_means(time_p, outp, bits.size) - clock_means(time_n, outn, bits.size)
    mean_gain, _ = fir.gain_and_offset(means, ideal)

    time_v, vdd = fir.load_samples(folder / "vdd.txt")
    time_i, supply = fir.load_samples(folder / "supply.txt")
    if time_v.size != time_i.size or np.any(time_v != time_i):
        raise ValueError("supply voltage and current are on different time points")
    start, stop = RESET_RELEASE_PERIODS * PERIOD_S, stop_time(bits.size)
    power = average_power_w(time_v, vdd, supply, start, stop)
    feeds = block_currents_a(folder, -window_mean(time_i, supply, start, stop), start, stop)

    time_c, clock = fir.load_samples(folder / "clk.txt")
    time_d, data = fir.load_samples(folder / "d0.txt")
    margin = hold_margin_s(time_c, clock, time_d, data, float(np.median(vdd)) / 2)

    return {
        "error_pct": error,
        "first_error_pct": first,
        "residual_pct": residual,
        "sample_gain": sample_gain,
        "mean_gain": mean_gain,
        "power_mw": 1e3 * power,
        "hold_margin_ns": 1e9 * margin,
        **{f"current_{block}_ua": 1e6 * amps for block, amps in feeds.items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", type=Path, help="write the d_source file of din")
    parser.add_argument("--report", type=Path, help="folder of a finished run")
    args = parser.parse_args(argv)
    if args.source:
        args.source.parent.mkdir(parents=True, exist_ok=True)
        args.source.write_text("\n".join(source_lines(load_bits())) + "\n")
    if args.report:
        for name, value in report(args.report).items():
            print(f"{name} = {value:.6g}")
    if not (args.source or args.report):
        parser.error("nothing to do")


if __name__ == "__main__":
    sys.exit(main())
