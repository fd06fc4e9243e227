"""Block runs of the whole circuit that the behavioural model takes its parameters from."""

import dataclasses
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np
from scipy import optimize

from ourson import coefficients, fir, stream, trim

ROOT = Path(__file__).resolve().parent.parent
TAPS = trim.TAPS
PERIOD_S = stream.PERIOD_S
SAMPLE_LEAD_S = stream.SAMPLE_LEAD_S
OPEN_OHM = "1e12"              # a drive path that is switched out
DRIVE_OHM = "1k"               # output resistance of a kit flip-flop
EDGE_S = 150e-12
DATA_DELAY_S = 2e-9            # data moves this long after clk_in rises, while the latches are shut
TAP_PINS = " ".join(f"d{k}" for k in range(TAPS))
TRIM_PINS = " ".join(f"trim{bit}" for bit in range(4))
STAGE = "model"
POINT_VECTORS = {"outp": "v(outp)", "outn": "v(outn)", "vdd": "v(vdd)", "clk": "v(line_clk)",
                 **{f"trim{bit}": f"v(trim{bit})" for bit in range(4)}}

# DC POINTS
# select 0 puts every tap low, 0.5 the mid-scale code (taps 0 to 15 high) and 1 every tap high.
MID_TAPS = 16
SELECT = trim.SELECT
MID_SELECT = 0.5

# DC TRANSFER
# Taps move to outp one at a time from every tap low, so code c (0 to 32) has the
# first c taps of the order high. The order keeps the codes near even steps of the
# full scale. The sweep is solved far tighter than the DC points, because the bow
# that it reads is tens of microvolts.
TRANSFER_CODES = TAPS + 1
TRANSFER = f"{STAGE}_transfer"
TRANSFER_RELTOL = 1e-7
DEFAULT_RELTOL = 1e-3

# NOISE
NOISE_SWEEP = "dec 4 20 20k"
NOISE_CODES = ("mid", "full")
NOISE_POINTS = 13              # 20 Hz to 20 kHz at four points a decade

# STEERING PATTERN
# Three groups of taps: low (0 to 9), centre (10 to 21) and high (22 to 31). The low
# and high groups have equal weights, so swapping them leaves the ideal output alone
# while 218 units toggle. The centre group (272 units) steps down and back up, once
# each, which gives the charge of a falling and of a rising transition.
GROUPS = {"low": range(0, 10), "centre": range(10, 22), "high": range(22, 32)}
HELD_UP = (1, 1, 0)
HELD_DOWN = (0, 0, 1)
STEERING = (
    HELD_UP, HELD_UP, HELD_UP, HELD_UP,
    (0, 1, 1), (1, 1, 0), (0, 1, 1),          # toggling at +333 mV
    (0, 1, 1), (0, 1, 1),
    HELD_DOWN, HELD_DOWN, HELD_DOWN,          # centre falls
    (1, 0, 0), (0, 0, 1), (1, 0, 0),          # toggling at -333 mV
    (1, 0, 0), (1, 0, 0),
    HELD_UP, HELD_UP, HELD_UP,                # centre rises
)
# The first clocks carry the move from the operating point to the clocked level
# (0.67 mV at the second falling edge), so they are left out of every fit.
SETTLING_CLOCKS = 2
RECORD_MARGIN_S = 1e-9         # past the last window, which wrdata's digits would otherwise cut
# The steering record is solved by Gear's method at a relative tolerance of 1e-5 with steps
# of at most 0.1 ns. The trapezoidal rule rang on the switch gates as the merge pulse ended,
# and the output's 30 ns decay was spanned by 4 ns steps, so single clock means moved by up to
# 0.3 mV at ss_cold and the fit took that for toggle terms (design notes).
STEERING_METHOD = "gear"
STEERING_RELTOL = 1e-5
MAX_STEP_S = 0.1e-9

FIGURE = re.compile(r"^model: (\w+) = (\S+)\s*$", re.MULTILINE)


def tap_units():
    return coefficients.load()


def transfer_order(units=None):
    """Taps in the order that they move to outp, each bringing the high units nearest an even share.

    Ties go to the lower tap.
    """
    units = tap_units() if units is None else np.asarray(units)
    left = list(range(units.size))
    order, high = [], 0
    for step in range(1, units.size + 1):
        target = step * units.sum() / units.size
        best = min(left, key=lambda k: (abs(high + units[k] - target), k))
        left.remove(best)
        order.append(best)
        high += units[best]
    return order


def transfer_bits(order=None):
    """Bits of every tap at each code of the transfer, codes by taps."""
    order = transfer_order() if order is None else list(order)
    if sorted(order) != list(range(TAPS)):
        raise ValueError("the transfer order must hold every tap once")
    bits = np.zeros((TRANSFER_CODES, TAPS), dtype=int)
    for code in range(1, TRANSFER_CODES):
        bits[code:, order[code - 1]] = 1
    return bits


def pattern_bits(pattern=STEERING):
    """Bits of every tap at each clock of a group pattern, clocks by taps."""
    rows = np.asarray(pattern, dtype=int)
    if rows.ndim != 2 or rows.shape[1] != len(GROUPS) or not np.all((rows == 0) | (rows == 1)):
        raise ValueError("a pattern is a list of 0/1 triples, one a clock")
    bits = np.zeros((rows.shape[0], TAPS), dtype=int)
    for column, taps in enumerate(GROUPS.values()):
        bits[:, list(taps)] = rows[:, [column]]
    return bits


# DECK

def circuit(header, netlist, pattern):
    """Macro, supply, reference, code 7, clock and both drive paths of every tap input."""
    lines = [
        "Ourson-Taps model: DC tap steps, noise and steering at one corner",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/ourson_taps.spice"',
        f'.include "{ROOT}/spice/bias.spice"',
        "",
        "* SUPPLY AND REFERENCE",
        "vsupply vdd 0 {vdd}",
        "vreference vref_source 0 dc 0.6 ac 1",
        "rreference vref_source vref 1k",
        "",
        f"* TRIM CODE {trim.NOMINAL_CODE}",
        "vhigh trim_high 0 {vdd}",
    ]
    for bit in range(4):
        source = "trim_high" if trim.NOMINAL_CODE >> bit & 1 else "0"
        lines.append(f"rtrim{bit} {source} trim{bit} 1k")

    lines += [
        "",
        "* CLOCK",
        "* Low for the first half period, so every DC point has transparent latches.",
        f".param period = {PERIOD_S:.10e}",
        "vclock clock_source 0 pulse(0 {vdd} {period/2} 150p 150p {period/2-150p} {period})",
        "rclock clock_source clk_in 100",
        "cline line_clk 0 64f",
        "",
        "* DC LEVELS",
        "* Each tap input has its own source, because a shared one left every tap high",
        "* on a false solution in the trim bench.",
        "* select sets them while code is below 0, and code picks a transfer code otherwise.",
        "vselect select 0 0",
        "vcode code 0 -1",
    ]
    rank = {tap: position for position, tap in enumerate(transfer_order())}
    for k in range(TAPS):
        threshold = 0.25 if k < MID_TAPS else 0.75
        lines += [f"bfixed{k} fixed{k} 0 v = v(vdd) * (v(code) > -0.5 ? v(code) > {rank[k] + 0.5} : "
                  f"v(select) > {threshold})",
                  f"rfixed{k} fixed{k} d{k} {DRIVE_OHM}"]

    lines += ["", "* STEERING", "* One source a group, switched in for the transient."]
    rows = np.asarray(pattern, dtype=int)
    for column, (group, taps) in enumerate(GROUPS.items()):
        lines.append(f"vgroup_{group} group_{group} 0 pwl({pwl(rows[:, column])})")
        lines += [f"rline{k} group_{group} d{k} {OPEN_OHM}" for k in taps]

    lines += [
        "",
        "* MACRO",
        f"xdut vdd 0 vref clk_in line_clk {TAP_PINS} {TRIM_PINS} outp outn ourson_taps",
        "cnextp outp 0 2p",
        "cnextn outn 0 2p",
        "",
        "* The gate lines float in the audio band, so a loose charge tolerance drifts them",
        "* (trim bench). 0.1 pC as in the stream and trim benches.",
        ".options chgtol=1e-13",
    ]
    return lines


def pwl(levels):
    """Pwl points of one group: level n holds from just after clk_in rises ahead of falling edge n."""
    points = [f"0 {{{int(levels[0])}*vdd}}"]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            start = (n - 0.5) * PERIOD_S + DATA_DELAY_S
            points += [f"{start:.6e} {{{int(levels[n - 1])}*vdd}}", f"{start + EDGE_S:.6e} {{{int(levels[n])}*vdd}}"]
    return " ".join(points)


def record_name(name):
    return f"{STAGE}_{name}.txt"


def load_record(path):
    """Two-column wrdata record, refusing a missing file as well as a garbled one."""
    if not Path(path).is_file():
        raise ValueError(f"{path} is missing")
    return fir.load_samples(path)


def sweep_records(stage, currents):
    return [
        *(f"wrdata {trim.record_name(stage, name)} {vector}" for name, vector in POINT_VECTORS.items()),
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {trim.record_name(stage, trim.CURRENTS)} {currents}",
        "unset wr_vecnames",
        "unset wr_singlescale",
    ]


def dc_control(transfer=False):
    currents = " ".join(trim.current_names())
    low, high = SELECT
    lines = [
        "* DC POINTS",
        "* A latch flipped at a DC point never converges by plain Newton, so the",
        "* points go straight to gmin stepping.",
        "option noopiter",
        "save " + " ".join(POINT_VECTORS.values()) + " " + currents,
        f"dc vselect {low} {high} {high - low}",
        *sweep_records(STAGE, currents),
    ]
    if transfer:
        lines += [
            "* DC TRANSFER",
            f"option reltol = {TRANSFER_RELTOL}",
            f"dc vcode 0 {TRANSFER_CODES - 1} 1",
            *sweep_records(TRANSFER, currents),
            f"option reltol = {DEFAULT_RELTOL}",
            "alter vcode dc = -1",
        ]
    return lines + [
        "* A save list also holds for .noise, which then keeps no onoise_total.",
        "delete all",
    ]


def noise_control():
    """Mid-scale and full-scale .noise. Each .noise leaves its integrated plot current, with
    the spectrum in the plot before it; ngspice's plot numbers depend on the earlier analyses."""
    lines = ["* NOISE", "* The sparse solver, because KLU gives no .noise.", "option noopiter"]
    for code, select in zip(NOISE_CODES, (MID_SELECT, SELECT[1])):
        lines += [
            f"alter vselect dc = {select}",
            "op",
            "let level_p = v(outp)",
            "let level_n = v(outn)",
            f'echo "model: {code}_outp_v = $&level_p"',
            f'echo "model: {code}_outn_v = $&level_n"',
            f"noise v(outp, outn) vreference {NOISE_SWEEP}",
            "let total = onoise_total",
            f'echo "model: {code}_noise_v = $&total"',
            "setplot previous",
            "set wr_singlescale",
            f"wrdata {record_name(code + '_noise')} onoise_spectrum",
            "unset wr_singlescale",
        ]
    return lines


def steering_control(clocks, reltol):
    stop = clocks * PERIOD_S + RECORD_MARGIN_S
    lines = [
        "* STEERING",
        "option klu",
        f"option method = {STEERING_METHOD}",
        f"option reltol = {reltol}",
        "alter vselect dc = 0",
        *(f"alter rfixed{k} = {OPEN_OHM}" for k in range(TAPS)),
        *(f"alter rline{k} = {DRIVE_OHM}" for k in range(TAPS)),
        "save v(outp) v(outn) v(vdd)",
        f"tran 10n {stop:.6e} 0 {MAX_STEP_S:.3e}",
        f"wrdata {record_name('tran_outp')} v(outp)",
        f"wrdata {record_name('tran_outn')} v(outn)",
        f"wrdata {record_name('tran_vdd')} v(vdd)",
    ]
    return lines


def deck(header, netlist, dc=True, transfer=False, noise=False, steering=False, pattern=STEERING,
         reltol=STEERING_RELTOL):
    body = ["", ".control", "set num_threads = 1"]
    if dc:
        body += [""] + dc_control(transfer)
    if noise:
        body += [""] + noise_control()
    if steering:
        body += [""] + steering_control(len(pattern), reltol)
    body += ['echo "model: finished = 1"', ".endc", ".end"]
    return circuit(header, netlist, pattern) + body


# RUN

def run(folder, text, name="model"):
    """Write a deck into folder and run ngspice on it. Returns the log and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{STAGE}_*.txt"):
        old.unlink()
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode}, see {folder / name}.log")
    check_log(text)
    return text, cpu


def check_log(text, temperature=None):
    """Refuse a log with a failure line or without its closing line."""
    if failures := trim.simulator_failures(text):
        raise ValueError(f"ngspice: {failures[0]}")
    if "finished" not in figures(text):
        raise ValueError("the ngspice log ends before the control script did")
    if temperature is not None:
        found = trim.analysis_temperatures(text)
        if not found or any(abs(value - temperature) > 0.01 for value in found):
            raise ValueError(f"analyses ran at {found} C, not {temperature} C")


def figures(text):
    """Every 'model: name = number' line of a log. A name given twice or a value that is not a number is refused."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise ValueError(f"{name} is printed twice in the log")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
        if not np.isfinite(found[name]):
            raise ValueError(f"{name} = {value} is not finite")
    return found


def need(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log gives no {', '.join(missing)}")
    return [found[name] for name in names]


# DC STEPS

@dataclasses.dataclass
class DcPoints:
    steps_v: np.ndarray        # each tap's output step from outn to outp
    low_v: float               # differential output with every tap low
    high_v: float              # differential output with every tap high
    load_ohm: float            # mean of the two loads, from each side's swing over its current
    cpu_s: float = 0.0


def load_sweep(folder, vdd, stage, values, what):
    """Levels and tap cascode currents of one DC sweep, refusing a sweep that cannot be a biased circuit at code 7."""
    for name in (*POINT_VECTORS, trim.CURRENTS):
        if not (Path(folder) / trim.record_name(stage, name)).is_file():
            raise ValueError(f"the {what} record {trim.record_name(stage, name)} is missing")
    points = trim.load_points(folder, stage, values)
    trim.check_points(points, vdd, stage)
    if (code := trim.point_code(points, vdd, stage)) != trim.NOMINAL_CODE:
        raise ValueError(f"the {what} ran at code {code}, not {trim.NOMINAL_CODE}")
    return points, trim.load_currents(Path(folder) / trim.record_name(stage, trim.CURRENTS), values)


def read_dc(folder, vdd):
    """Tap steps from the two DC points, refusing points that cannot be a biased circuit at code 7."""
    points, currents = load_sweep(folder, vdd, STAGE, SELECT, "DC points")
    steps = trim.current_steps(points["outp"], points["outn"], currents)
    moved = trim.moved_currents(currents)
    loads = [(points["outp"][1] - points["outp"][0]) / moved["p"].sum(),
             (points["outn"][0] - points["outn"][1]) / moved["n"].sum()]
    low, high = points["outp"] - points["outn"]
    return DcPoints(steps, float(low), float(high), float(np.mean(loads)))


def dc_steps(folder, header, netlist, vdd, temperature):
    """Each tap's DC output step at code 7 on this corner and draw, from one ngspice run."""
    log, cpu = run(folder, deck(header, netlist, dc=True))
    check_log(log, temperature)
    result = read_dc(folder, vdd)
    result.cpu_s = cpu
    return result


# DC TRANSFER

@dataclasses.dataclass
class Transfer:
    bits: np.ndarray           # codes by taps, 1 where the tap steers to outp
    levels_v: np.ndarray       # differential output at each code
    off_current_a: np.ndarray  # summed magnitude of the off-side cascode currents at each code


def off_currents(bits, currents):
    """Summed magnitude of the off-side cascode currents at each code.

    The off side of a tap on outp is its outn cascode, and the other way round.
    ngspice gives a pmos drain current the same sign whichever terminal acts as
    the drain, so the record cannot tell a forward current from a reverse one,
    and magnitudes are summed.
    """
    bits = np.asarray(bits)
    if bits.shape != currents["p"].shape or bits.shape != currents["n"].shape:
        raise ValueError("the current record does not hold every tap at every code")
    return np.abs(np.where(bits == 1, currents["n"], currents["p"])).sum(axis=1)


def read_transfer(folder, vdd):
    """Levels and off-side currents of the DC transfer, refusing a sweep that is not a biased circuit at code 7."""
    points, currents = load_sweep(folder, vdd, TRANSFER, np.arange(TRANSFER_CODES, dtype=float), "transfer")
    levels = points["outp"] - points["outn"]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the transfer does not rise with every tap moved to outp")
    bits = transfer_bits()
    return Transfer(bits, levels, off_currents(bits, currents))


# NOISE

@dataclasses.dataclass
class Density:
    white_v2_hz: float         # S(f) = white + flicker / f + drift / f^2, of the differential output
    flicker_v2: float
    drift_v2_hz: float
    total_v: float             # ngspice's own integral from 20 Hz to 20 kHz

    def at(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white_v2_hz + self.flicker_v2 / frequency + self.drift_v2_hz / frequency ** 2

    def inband_v(self, band=(20.0, 20e3)):
        low, high = band
        return float(np.sqrt(self.white_v2_hz * (high - low) + self.flicker_v2 * np.log(high / low)
                             + self.drift_v2_hz * (1 / low - 1 / high)))


def fit_density(frequency, density):
    """White, flicker and drift parts of an output noise density in V/sqrt(Hz), none negative.

    The full-scale code carries the gate-line filters' own noise, which falls
    as 1/f^2 above their corners below 1 Hz, so flicker alone left its 20 Hz
    end 43% low at tt.
    """
    frequency = fir.finite_vector(frequency, "noise frequencies")
    density = fir.finite_vector(density, "noise density")
    if frequency.size != density.size or frequency.size < 4:
        raise ValueError("a noise density needs at least four points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("noise frequencies must rise from above 0 and densities be positive")
    power = density ** 2
    # Relative residuals, so the low end does not swamp the white end.
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency, 1 / frequency ** 2]) / power[:, None]
    scale = np.linalg.norm(basis, axis=0)
    white, flicker, drift = optimize.nnls(basis / scale, np.ones_like(power))[0] / scale
    fitted = white + flicker / frequency + drift / frequency ** 2
    if np.max(np.abs(fitted / power - 1)) > 0.1:
        raise ValueError("the noise density is not white, flicker and drift within 10% in power")
    return float(white), float(flicker), float(drift)


def read_noise(folder, found):
    densities = {}
    for code in NOISE_CODES:
        frequency, density = load_record(Path(folder) / record_name(f"{code}_noise"))
        if frequency.size != NOISE_POINTS or abs(frequency[0] - 20) > 1e-6 or abs(frequency[-1] - 20e3) > 1e-3:
            raise ValueError(f"{code}-scale noise covers {frequency.size} points from {frequency[0]:g} "
                             f"to {frequency[-1]:g} Hz, not {NOISE_POINTS} from 20 Hz to 20 kHz")
        (total,) = need(found, [f"{code}_noise_v"])
        densities[code] = Density(*fit_density(frequency, density), total)
    return densities


def check_noise_points(found, low_v, high_v, tolerance=0.03):
    """The mid-scale point must sit half way and the full-scale point at the every-tap-high level."""
    mid_p, mid_n, full_p, full_n = need(found, ["mid_outp_v", "mid_outn_v", "full_outp_v", "full_outn_v"])
    full_scale = (high_v - low_v) / 2
    if abs((mid_p - mid_n) - (high_v + low_v) / 2) > tolerance * full_scale:
        raise ValueError(f"the mid-scale point gives {mid_p - mid_n:.4f} V, not half way between the DC points")
    if abs((full_p - full_n) - high_v) > tolerance * full_scale:
        raise ValueError(f"the full-scale point gives {full_p - full_n:.4f} V, not {high_v:.4f} V")


# STEERING

@dataclasses.dataclass
class Steering:
    bits: np.ndarray           # clocks by taps
    samples_v: np.ndarray      # differential output just before each falling edge
    means_v: np.ndarray        # mean over each clock period


def read_steering(folder, pattern=STEERING, vdd=None):
    """Sample and clock-period mean of every clock of a steering record, which must cover the whole pattern."""
    folder = Path(folder)
    bits = pattern_bits(pattern)
    clocks = bits.shape[0]
    time_p, outp = load_record(folder / record_name("tran_outp"))
    time_n, outn = load_record(folder / record_name("tran_outn"))
    stop = clocks * PERIOD_S
    for times in (time_p, time_n):
        if times[-1] < stop:
            raise ValueError(f"the steering record ends at {times[-1]:.4e} s, before {stop:.4e} s")
    if vdd is not None:
        time_v, supply = load_record(folder / record_name("tran_vdd"))
        if np.any(np.abs(supply - vdd) > trim.SUPPLY_TOLERANCE_V):
            raise ValueError(f"steering: the supply left {vdd} V")
    ends = (np.arange(clocks) + 1) * PERIOD_S
    samples = stream.sample(time_p, outp, ends - SAMPLE_LEAD_S) - stream.sample(time_n, outn, ends - SAMPLE_LEAD_S)
    means = np.array([stream.window_mean(time_p, outp, end - PERIOD_S, end) - stream.window_mean(time_n, outn, end - PERIOD_S, end)
                      for end in ends])
    return Steering(bits, samples, means)


def steering(folder, header, netlist, vdd, temperature, pattern=STEERING, reltol=STEERING_RELTOL):
    """Samples and clock means of the steering pattern, from one ngspice run."""
    log, cpu = run(folder, deck(header, netlist, dc=False, steering=True, pattern=pattern, reltol=reltol))
    check_log(log, temperature)
    return read_steering(folder, pattern, vdd), cpu


# EVERY BLOCK RUN IN ONE

@dataclasses.dataclass
class Nominal:
    dc: DcPoints
    transfer: Transfer
    noise: dict
    steering: Steering
    cpu_s: float


def nominal(folder, header, netlist, vdd, temperature, reltol=STEERING_RELTOL):
    """DC points, the transfer, both noise densities and the steering record from a single parse of the circuit."""
    log, cpu = run(folder, deck(header, netlist, dc=True, transfer=True, noise=True, steering=True, reltol=reltol))
    check_log(log, temperature)
    found = figures(log)
    dc = read_dc(folder, vdd)
    dc.cpu_s = cpu
    check_noise_points(found, dc.low_v, dc.high_v)
    return Nominal(dc, read_transfer(folder, vdd), read_noise(folder, found), read_steering(folder, STEERING, vdd),
                   cpu)
