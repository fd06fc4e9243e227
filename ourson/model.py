"""Behavioural model of the filter, with parameters from the block runs, and its long records."""

import dataclasses

import numpy as np
from scipy import signal

from ourson import coefficients, fir, modulator

CLOCK_HZ = modulator.CLOCK_HZ
PERIOD_S = 1 / CLOCK_HZ
FULL_SCALE_V = fir.FULL_SCALE_V
TONE_HZ = 1e3
TONE_DBFS = -3.0
CLOCKS_PER_TONE = round(CLOCK_HZ / TONE_HZ)     # 12288, so the tone sits on a bin
LEAD_CLOCKS = 8192             # modulator and model start-up, dropped before the spectrum
NOISE_SEED = 20240613          # the model's own noise, fixed; mismatch comes from the circuit
MEMORY_GRID = np.round(np.arange(0, 0.96, 0.05), 2)
MEMORY_GAIN = 0.1


# PARAMETERS

@dataclasses.dataclass
class Parameters:
    tap_currents_a: np.ndarray             # each tap's current, steered to outp (+1) or outn (-1)
    load_ohm: float
    offset_v: float = 0.0                  # DC differential output with the taps balanced
    sample_gain: float = 1.0               # held output at the sample instant over the DC level
    sample_offset_v: float = 0.0
    mean_gain: float = 1.0                 # clock-period mean over the DC level (merge pulse)
    mean_offset_v: float = 0.0
    toggle_sample: float = 0.0             # relative gain per unit toggled, at the sample instant
    toggle_mean: float = 0.0               # relative gain per unit toggled, in the clock mean
    toggle_memory: float = 0.0             # pole of the toggle count's memory, per clock
    rise_charge_c: float = 0.0             # extra differential charge per unit steered outn to outp
    fall_charge_c: float = 0.0             # extra differential charge per unit steered outp to outn
    unit_white_v2_hz: float = 0.0          # noise that every unit makes alone (mid-scale density)
    unit_flicker_v2: float = 0.0
    unit_drift_v2_hz: float = 0.0
    common_white_v2_hz: float = 0.0        # reference path noise at full scale, moves every unit together
    common_flicker_v2: float = 0.0
    common_drift_v2_hz: float = 0.0
    transfer_levels_v: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))  # linear level of each code
    transfer_errors_v: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))  # static transfer less it

    def __post_init__(self):
        self.tap_currents_a = fir.finite_vector(self.tap_currents_a, "tap currents")
        if np.any(self.tap_currents_a <= 0):
            raise ValueError("every tap current must be positive")
        self.transfer_levels_v = np.asarray(self.transfer_levels_v, dtype=float)
        self.transfer_errors_v = np.asarray(self.transfer_errors_v, dtype=float)
        levels, errors = self.transfer_levels_v, self.transfer_errors_v
        if levels.ndim != 1 or levels.shape != errors.shape or levels.size == 1:
            raise ValueError("the transfer needs a level for each error, and two points or none")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors)) and np.all(np.diff(levels) > 0)):
            raise ValueError("the transfer's levels must be finite and rise, and its errors finite")
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name not in ("tap_currents_a", "transfer_levels_v", "transfer_errors_v") and not np.isfinite(value):
                raise ValueError(f"{field.name} is not finite")
        if self.load_ohm <= 0 or not 0 <= self.toggle_memory < 1:
            raise ValueError("the load must be positive and the memory pole within 0 to 1")
        if min(self.unit_white_v2_hz, self.unit_flicker_v2, self.unit_drift_v2_hz,
               self.common_white_v2_hz, self.common_flicker_v2, self.common_drift_v2_hz) < 0:
            raise ValueError("noise densities must not be negative")

    @property
    def units(self):
        return coefficients.load() if self.tap_currents_a.size == coefficients.TAPS else np.ones(self.tap_currents_a.size)

    @property
    def full_scale_v(self):
        return self.load_ohm * self.tap_currents_a.sum()

    def static_error(self, linear_v):
        """The static transfer less the linear level, between the codes of the DC transfer."""
        if self.transfer_levels_v.size == 0:
            return np.zeros_like(np.asarray(linear_v, dtype=float))
        return np.interp(linear_v, self.transfer_levels_v, self.transfer_errors_v)

    def figures(self):
        """Every parameter as a printable figure, in the units of its name."""
        found = {f"tap{k}_ua": 1e6 * current for k, current in enumerate(self.tap_currents_a)}
        found |= {
            "load_ohm": self.load_ohm,
            "full_scale_v": self.full_scale_v,
            "offset_uv": 1e6 * self.offset_v,
            "sample_gain": self.sample_gain,
            "sample_offset_uv": 1e6 * self.sample_offset_v,
            "mean_gain": self.mean_gain,
            "mean_offset_uv": 1e6 * self.mean_offset_v,
            "toggle_sample_ppm": 1e6 * self.toggle_sample,
            "toggle_mean_ppm": 1e6 * self.toggle_mean,
            "toggle_memory": self.toggle_memory,
            "rise_charge_fc": 1e15 * self.rise_charge_c,
            "fall_charge_fc": 1e15 * self.fall_charge_c,
            "unit_white_nv_rthz": 1e9 * np.sqrt(self.unit_white_v2_hz),
            "unit_flicker_nv_at_1hz": 1e9 * np.sqrt(self.unit_flicker_v2),
            "unit_drift_nv_at_1hz": 1e9 * np.sqrt(self.unit_drift_v2_hz),
            "common_white_nv_rthz": 1e9 * np.sqrt(self.common_white_v2_hz),
            "common_flicker_nv_at_1hz": 1e9 * np.sqrt(self.common_flicker_v2),
            "common_drift_nv_at_1hz": 1e9 * np.sqrt(self.common_drift_v2_hz),
            "transfer_error_uv": 1e6 * np.max(np.abs(self.transfer_errors_v), initial=0.0),
        }
        return found


def ideal(weights=None, full_scale_v=FULL_SCALE_V, load_ohm=2.4e3):
    """Parameters of the quantized FIR alone: taps in proportion to their weights, no error terms."""
    weights = coefficients.load() if weights is None else np.asarray(weights, dtype=float)
    return Parameters(full_scale_v / load_ohm * weights / weights.sum(), load_ohm)


# EQUATIONS

def tap_history(bits, taps):
    """Bit held in each tap at each clock, clocks by taps. From reset every tap holds 0 (outn)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty vector of 0 and 1")
    padded = np.concatenate([np.zeros(taps - 1, dtype=np.int8), bits.astype(np.int8)])
    return np.lib.stride_tricks.sliding_window_view(padded, taps)[:, ::-1]


def activity(held, units):
    """Units steered outn to outp (rises) and outp to outn (falls) at the start of each clock.

    held is clocks by taps. The clock before the first holds what the first holds.
    """
    held = np.asarray(held, dtype=np.int8)
    before = np.vstack([held[:1], held[:-1]])
    rises = ((held == 1) & (before == 0)) @ units
    falls = ((held == 0) & (before == 1)) @ units
    return rises.astype(float), falls.astype(float)


def remembered(toggled, memory):
    """Toggle count through a one-pole memory of unity DC gain: U[n] = (1 - p) u[n] + p U[n-1]."""
    toggled = np.asarray(toggled, dtype=float)
    if memory == 0:
        return toggled
    state = signal.lfiltic([1 - memory], [1, -memory], [toggled[0]], [toggled[0]])
    return signal.lfilter([1 - memory], [1, -memory], toggled, zi=state)[0]


def level(params, held):
    """DC differential output of the code held at each clock: the load times the steered tap currents,
    bent by the static transfer."""
    steering = 2.0 * np.asarray(held, dtype=float) - 1.0
    linear = params.offset_v + params.load_ohm * steering @ params.tap_currents_a
    return linear + params.static_error(linear)


def respond(params, level_v, rises, falls):
    """Sample-instant value and clock-period mean of each clock, without noise."""
    level_v = np.asarray(level_v, dtype=float)
    toggled = remembered(np.asarray(rises) + np.asarray(falls), params.toggle_memory)
    sample = params.sample_gain * level_v + params.sample_offset_v + params.toggle_sample * level_v * toggled
    charge = params.rise_charge_c * np.asarray(rises) + params.fall_charge_c * np.asarray(falls)
    mean = (params.mean_gain * level_v + params.mean_offset_v + params.toggle_mean * level_v * toggled
            + params.load_ohm * charge / PERIOD_S)
    return sample, mean


def outputs(params, bits):
    """Sample-instant value and clock-period mean of each clock for a bit stream from reset, without noise."""
    held = tap_history(bits, params.tap_currents_a.size)
    rises, falls = activity(held, params.units)
    return respond(params, level(params, held), rises, falls)


# NOISE

def shaped_noise(count, white_v2_hz, flicker_v2, drift_v2_hz, generator, clock_hz=CLOCK_HZ):
    """Gaussian sequence at the clock rate whose one-sided density is white + flicker / f + drift / f^2."""
    frequency = np.arange(count // 2 + 1) * clock_hz / count
    density = np.zeros_like(frequency)
    density[1:] = white_v2_hz + flicker_v2 / frequency[1:] + drift_v2_hz / frequency[1:] ** 2
    scale = np.sqrt(density * count * clock_hz / 4)
    spectrum = scale * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    if count % 2 == 0:
        spectrum[-1] = np.sqrt(2) * scale[-1] * generator.standard_normal()
    return np.fft.irfft(spectrum, n=count)


def noise(params, level_v, seed=NOISE_SEED):
    """Each unit's own noise, plus the reference path's, which scales with the output."""
    generator = np.random.default_rng(seed)
    count = np.asarray(level_v).size
    alone = shaped_noise(count, params.unit_white_v2_hz, params.unit_flicker_v2, params.unit_drift_v2_hz, generator)
    common = shaped_noise(count, params.common_white_v2_hz, params.common_flicker_v2, params.common_drift_v2_hz,
                          generator)
    return alone + (np.asarray(level_v) - params.offset_v) / params.full_scale_v * common


# RECORDS

def tone_bits(periods, lead=LEAD_CLOCKS, amplitude_dbfs=TONE_DBFS):
    """Modulator stream of the test tone: a lead that is dropped, then whole periods of 1 kHz."""
    clocks = lead + periods * CLOCKS_PER_TONE
    return modulator.modulate(modulator.sine(clocks, amplitude_dbfs, TONE_HZ))


def play(params, bits, seed=NOISE_SEED, lead=LEAD_CLOCKS):
    """Clock means and samples of a stream with noise, the lead dropped."""
    held = tap_history(bits, params.tap_currents_a.size)
    rises, falls = activity(held, params.units)
    level_v = level(params, held)
    sample, mean = respond(params, level_v, rises, falls)
    extra = noise(params, level_v, seed)
    return sample[lead:] + extra[lead:], mean[lead:] + extra[lead:]


def sndr_db(record_v, full_scale_v, tone_hz=TONE_HZ):
    """Tone over everything else from 20 Hz to 20 kHz (Hann window, tone on a bin)."""
    tone, rest = modulator.inband(record_v, tone_hz, full_scale=full_scale_v)
    return tone - rest


def harmonic_dbc(record_v, order, tone_hz=TONE_HZ, clock_hz=CLOCK_HZ):
    """Level of one harmonic against the tone, both read on their bins under a Hann window."""
    record_v = np.asarray(record_v, dtype=float)
    window = np.hanning(record_v.size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft((record_v - record_v.mean()) * window))
    tone_bin = round(tone_hz * record_v.size / clock_hz)
    return float(20 * np.log10(spectrum[order * tone_bin] / spectrum[tone_bin]))


def stopband_db(params):
    """Worst attenuation from 1.536 to 6.144 MHz of the taps with the hold, against DC."""
    return coefficients.stopband_db(params.tap_currents_a)


# PARAMETERS FROM THE BLOCK RUNS

def from_dc(dc):
    """Tap currents, load and offset from the two DC points."""
    steps = fir.finite_vector(dc.steps_v, "tap steps")
    return Parameters(steps / (2 * dc.load_ohm), dc.load_ohm, offset_v=(dc.low_v + dc.high_v) / 2)


def with_transfer(params, bits, levels_v):
    """Static transfer from the DC levels of a set of codes, against the linear level of each.

    The codes must rise in linear level, as taps moved one at a time to outp do.
    """
    linear = level(dataclasses.replace(params, transfer_levels_v=np.zeros(0), transfer_errors_v=np.zeros(0)), bits)
    levels_v = fir.finite_vector(levels_v, "transfer levels")
    if levels_v.size != linear.size:
        raise ValueError(f"{levels_v.size} transfer levels for {linear.size} codes")
    return dataclasses.replace(params, transfer_levels_v=linear, transfer_errors_v=levels_v - linear)


def transfer_hd3_dbc(params, periods=4):
    """Third harmonic of the test tone through the static transfer alone, with no other error or noise."""
    static = Parameters(params.tap_currents_a, params.load_ohm, offset_v=params.offset_v,
                        transfer_levels_v=params.transfer_levels_v, transfer_errors_v=params.transfer_errors_v)
    _, mean = outputs(static, tone_bits(periods))
    return harmonic_dbc(mean[LEAD_CLOCKS:], 3)


def with_noise(params, mid, full):
    """Mid-scale density as the units' own noise, full-scale minus mid-scale (in power) as the common part.

    A common part that the fits put below zero is within their error and is
    taken as zero.
    """
    return dataclasses.replace(
        params,
        unit_white_v2_hz=mid.white_v2_hz, unit_flicker_v2=mid.flicker_v2, unit_drift_v2_hz=mid.drift_v2_hz,
        common_white_v2_hz=max(full.white_v2_hz - mid.white_v2_hz, 0.0),
        common_flicker_v2=max(full.flicker_v2 - mid.flicker_v2, 0.0),
        common_drift_v2_hz=max(full.drift_v2_hz - mid.drift_v2_hz, 0.0))


def solve(basis, values):
    """Least squares on columns scaled to unit norm, since charges and gains differ by 1e15."""
    norms = np.linalg.norm(basis, axis=0)
    if np.any(norms == 0) or np.linalg.matrix_rank(basis / norms) < basis.shape[1]:
        raise ValueError("the steering pattern does not excite every term of the model")
    return np.linalg.lstsq(basis / norms, values, rcond=None)[0] / norms


def fit_steering(params, bits, samples_v, means_v, skip):
    """Gains, offsets, toggle terms and transition charges from a steering record, by least squares.

    bits is clocks by taps, with the clock before the first holding the same
    bits. Each memory pole of MEMORY_GRID is tried in rising order, and a longer
    memory replaces a shorter one only if it lowers the rms residual of the
    samples and means together by more than MEMORY_GAIN. The residual that
    the model cannot follow (9 to 31 uV, mostly clock means that differ between
    codes of one DC level) otherwise picks a long pole at random where the
    toggle terms are too small to show.
    Returns the parameters and the rms residual in volts.
    """
    bits = np.asarray(bits)
    samples_v = fir.finite_vector(samples_v, "steering samples")
    means_v = fir.finite_vector(means_v, "steering means")
    if bits.shape != (samples_v.size, params.tap_currents_a.size) or means_v.size != samples_v.size:
        raise ValueError("the steering record and its bits differ in length")
    rises, falls = activity(bits, params.units)
    level_v = level(params, bits)
    kept = slice(skip, None)
    if samples_v.size - skip < 8:
        raise ValueError("the steering record is too short to fit")

    best = None
    for memory in MEMORY_GRID:
        toggled = remembered(rises + falls, memory)
        common = [level_v, np.ones_like(level_v), level_v * toggled]
        sample_basis = np.column_stack(common)[kept]
        mean_basis = np.column_stack(common + [params.load_ohm * rises / PERIOD_S,
                                               params.load_ohm * falls / PERIOD_S])[kept]
        sample_fit = solve(sample_basis, samples_v[kept])
        mean_fit = solve(mean_basis, means_v[kept])
        residual = np.concatenate([samples_v[kept] - sample_basis @ sample_fit, means_v[kept] - mean_basis @ mean_fit])
        score = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or score < (1 - MEMORY_GAIN) * best[0]:
            best = (score, memory, sample_fit, mean_fit)

    score, memory, (sample_gain, sample_offset, toggle_sample), (mean_gain, mean_offset, toggle_mean, rise, fall) = best
    fitted = dataclasses.replace(
        params, sample_gain=sample_gain, sample_offset_v=sample_offset, toggle_sample=toggle_sample,
        mean_gain=mean_gain, mean_offset_v=mean_offset, toggle_mean=toggle_mean, toggle_memory=memory,
        rise_charge_c=rise, fall_charge_c=fall)
    return fitted, score


def from_blocks(dc, transfer, noise_densities, steering, skip):
    params = with_transfer(from_dc(dc), transfer.bits, transfer.levels_v)
    params = with_noise(params, noise_densities["mid"], noise_densities["full"])
    return fit_steering(params, steering.bits, steering.samples_v, steering.means_v, skip)
