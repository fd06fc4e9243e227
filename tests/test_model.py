import dataclasses

import numpy as np
import pytest

from ourson import blocks, model, modulator

PERIODS = 4


@pytest.fixture(scope="module")
def tone():
    return model.tone_bits(PERIODS)


def inband_rms(record, first_hz=20.0, last_hz=20e3):
    """Rms of a record over the FFT bins inside the band."""
    spectrum = np.fft.rfft(record)
    frequency = np.arange(spectrum.size) * model.CLOCK_HZ / record.size
    inside = (frequency >= first_hz) & (frequency <= last_hz)
    return np.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / record.size


# FILTER

def test_ideal_stopband():
    assert model.stopband_db(model.ideal()) == pytest.approx(49.24, abs=0.01)


def test_stopband_follows_the_currents():
    params = model.ideal()
    moved = params.tap_currents_a.copy()
    moved[0] *= 3
    assert model.stopband_db(dataclasses.replace(params, tap_currents_a=moved)) < 46


def test_ideal_stream_has_the_modulators_sqnr(tone):
    params = model.ideal()
    _, mean = model.play(params, tone)
    expected_tone, expected_noise = modulator.inband(modulator.levels(tone[model.LEAD_CLOCKS:]), model.TONE_HZ)
    assert model.sndr_db(mean, params.full_scale_v) == pytest.approx(expected_tone - expected_noise, abs=0.3)
    assert model.sndr_db(mean, params.full_scale_v) > 100


def test_ideal_output_matches_the_fir(tone):
    from ourson import fir
    params = model.ideal()
    sample, mean = model.outputs(params, tone[:500])
    expected = fir.ideal_output(tone[:500], model.coefficients.load())
    assert np.allclose(sample, expected, atol=1e-12)
    assert np.allclose(mean, expected, atol=1e-12)


# NOISE

def test_shaped_noise_has_its_density():
    generator = np.random.default_rng(3)
    count = 12 * model.CLOCKS_PER_TONE
    white, flicker = (30e-9) ** 2, (300e-9) ** 2
    record = model.shaped_noise(count, white, flicker, 0.0, generator)
    spacing = model.CLOCK_HZ / count
    first, last = spacing, np.floor(20e3 / spacing) * spacing
    expected = np.sqrt(white * (last - first + spacing) + flicker * np.log((last + spacing / 2) / (first - spacing / 2)))
    assert inband_rms(record) == pytest.approx(expected, rel=0.05)


def test_unit_noise_sets_the_sndr(tone):
    # 4.24 uV rms in band is 100 dB below the full-scale sine (0.424 V rms), and the modulator's
    # own floor sits near -105 dBFS, so a -3 dBFS tone sees -98.8 dBFS in all.
    params = model.ideal()
    floor = modulator.inband(modulator.levels(tone[model.LEAD_CLOCKS:]), model.TONE_HZ)
    quantization = floor[1]
    white = (4.243e-6) ** 2 / (20e3 - 20)
    noisy = dataclasses.replace(params, unit_white_v2_hz=white)
    _, mean = model.play(noisy, tone)
    expected = -3 - 10 * np.log10(10 ** (-10) + 10 ** (quantization / 10))
    assert model.sndr_db(mean, params.full_scale_v) == pytest.approx(expected, abs=0.6)


def test_common_noise_scales_with_the_signal(tone):
    # A common density that gives 94 dB at the full-scale code carries a quarter of its
    # power under a -3 dBFS sine: 100 dB below full scale.
    params = model.ideal()
    floor = modulator.inband(modulator.levels(tone[model.LEAD_CLOCKS:]), model.TONE_HZ)[1]
    white = (0.6 / np.sqrt(2) * 10 ** (-94 / 20)) ** 2 / (20e3 - 20)
    noisy = dataclasses.replace(params, common_white_v2_hz=white)
    _, mean = model.play(noisy, tone)
    expected = -3 - 10 * np.log10(10 ** (-10) + 10 ** (floor / 10))
    assert model.sndr_db(mean, params.full_scale_v) == pytest.approx(expected, abs=0.6)


def test_fitted_density_gives_its_inband_rms():
    frequency = np.logspace(np.log10(20), np.log10(20e3), 13)
    white, flicker, drift = (20e-9) ** 2, (150e-9) ** 2, (3e-6) ** 2
    density = np.sqrt(white + flicker / frequency + drift / frequency ** 2)
    found = blocks.Density(*blocks.fit_density(frequency, density), total_v=0)
    assert found.white_v2_hz == pytest.approx(white, rel=1e-5)
    assert found.flicker_v2 == pytest.approx(flicker, rel=1e-5)
    assert found.drift_v2_hz == pytest.approx(drift, rel=1e-5)
    # by hand: 400e-18 * 19980 + 22500e-18 * ln(1000) + 9e-12 * (1/20 - 1/20e3)
    # = 7.992e-12 + 1.5543e-13 + 4.4955e-13 V^2
    assert found.inband_v() == pytest.approx(2.9322e-6, rel=1e-3)


def test_drift_noise_has_its_density():
    # The lowest bins hold most of the power, so the power is averaged over 32 records
    # and held to the sum of the density over the bins.
    generator = np.random.default_rng(5)
    count = 12 * model.CLOCKS_PER_TONE
    drift = (2e-6) ** 2
    power = np.mean([inband_rms(model.shaped_noise(count, 0.0, 0.0, drift, generator)) ** 2 for _ in range(32)])
    spacing = model.CLOCK_HZ / count
    bins = np.arange(1, int(20e3 / spacing) + 1) * spacing
    assert power == pytest.approx(np.sum(drift / bins ** 2) * spacing, rel=0.2)


# TOGGLE TERM

def third_harmonic(record, cycles):
    """Coefficients of sin and cos at three times the tone."""
    phase = 2 * np.pi * 3 * cycles * np.arange(record.size) / record.size
    return 2 * np.mean(record * np.sin(phase)), 2 * np.mean(record * np.cos(phase))


@pytest.mark.parametrize("memory", [0.0, 0.6])
def test_toggle_term_third_harmonic(memory):
    # level A sin(wn) times a toggle count u0 + u2 cos(2wn): sin(wn) cos(2wn) = (sin(3wn) - sin(wn)) / 2,
    # so the third harmonic is kappa * A * u2 / 2 on sin(3wn).
    count, cycles = 12288, 3
    phase = 2 * np.pi * cycles * np.arange(count) / count
    amplitude, steady, swing, kappa = 0.3, 240.0, 97.0, 2e-6
    params = dataclasses.replace(model.ideal(), toggle_mean=kappa, toggle_memory=memory)
    toggled = steady + swing * np.cos(2 * phase)
    _, mean = model.respond(params, amplitude * np.sin(phase), toggled / 2, toggled / 2)
    sine, cosine = third_harmonic(mean, cycles)
    assert sine == pytest.approx(kappa * amplitude * swing / 2, rel=0.01)
    assert abs(cosine) < 0.01 * abs(sine)


def test_toggle_term_follows_its_own_sign():
    count, cycles = 12288, 3
    phase = 2 * np.pi * cycles * np.arange(count) / count
    toggled = 240 + 97 * np.cos(2 * phase)
    base = model.ideal()
    up = model.respond(dataclasses.replace(base, toggle_mean=2e-6), 0.3 * np.sin(phase), toggled / 2, toggled / 2)[1]
    down = model.respond(dataclasses.replace(base, toggle_mean=-2e-6), 0.3 * np.sin(phase), toggled / 2, toggled / 2)[1]
    assert third_harmonic(up, cycles)[0] > 0 > third_harmonic(down, cycles)[0]


def test_toggle_term_reaches_the_sample_only_by_its_own_coefficient():
    params = dataclasses.replace(model.ideal(), toggle_mean=1e-6)
    sample, mean = model.respond(params, np.full(4, 0.3), np.full(4, 100.0), np.full(4, 100.0))
    assert np.allclose(sample, 0.3)
    assert np.allclose(mean, 0.3 * (1 + 200e-6))


# TRANSITION CHARGE

def test_rise_and_fall_charges_are_told_apart():
    # Tap 31 (one unit) rises at clock 40 and falls at clock 45; the charge shows in the
    # mean of that clock as R * q / T: 2.4 kOhm * 2 fC * 12.288 MHz = 58.98 uV.
    held = np.zeros((80, 32), dtype=int)
    held[40:45, 31] = 1
    base = model.ideal()
    rises, falls = model.activity(held, base.units)

    def mean_error(params):
        return model.respond(params, model.level(params, held), rises, falls)[1] - model.level(base, held)

    error = mean_error(dataclasses.replace(base, rise_charge_c=2e-15, fall_charge_c=-0.5e-15))
    error_swapped = mean_error(dataclasses.replace(base, rise_charge_c=-0.5e-15, fall_charge_c=2e-15))
    assert error[40] == pytest.approx(58.98e-6, rel=1e-3)
    assert error[45] == pytest.approx(-14.75e-6, rel=1e-3)
    assert error_swapped[40] == pytest.approx(-14.75e-6, rel=1e-3)
    assert error_swapped[45] == pytest.approx(58.98e-6, rel=1e-3)
    assert np.count_nonzero(np.abs(error) > 1e-12) == 2


def test_activity_counts_units():
    held = np.array([[0, 0, 1], [1, 0, 1], [1, 1, 0], [0, 1, 0]])
    rises, falls = model.activity(held, np.array([2, 3, 5]))
    assert list(rises) == [0, 2, 3, 0]
    assert list(falls) == [0, 0, 5, 2]


# FIT TO A STEERING RECORD

@pytest.mark.parametrize("memory, rise, fall", [(0.3, 1.5e-15, -2.5e-15), (0.7, -2.5e-15, 1.5e-15)])
def test_steering_fit_recovers_known_parameters(memory, rise, fall):
    known = dataclasses.replace(
        model.ideal(), sample_gain=0.9995, sample_offset_v=20e-6, mean_gain=0.969, mean_offset_v=-10e-6,
        toggle_sample=3e-7, toggle_mean=-2e-7, toggle_memory=memory, rise_charge_c=rise, fall_charge_c=fall)
    bits = blocks.pattern_bits()
    rises, falls = model.activity(bits, known.units)
    sample, mean = model.respond(known, model.level(known, bits), rises, falls)
    fitted, residual = model.fit_steering(model.ideal(), bits, sample, mean, blocks.SETTLING_CLOCKS)
    assert residual < 1e-9
    assert fitted.toggle_memory == memory
    for name in ("sample_gain", "mean_gain", "toggle_sample", "toggle_mean", "rise_charge_c", "fall_charge_c"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-4), name


def test_steering_fit_refuses_a_short_record():
    bits = blocks.pattern_bits()
    with pytest.raises(ValueError):
        model.fit_steering(model.ideal(), bits, np.zeros(bits.shape[0] - 1), np.zeros(bits.shape[0]), 2)


def test_parameters_refuse_nonsense():
    with pytest.raises(ValueError):
        dataclasses.replace(model.ideal(), toggle_memory=1.0)
    with pytest.raises(ValueError):
        dataclasses.replace(model.ideal(), unit_white_v2_hz=-1e-18)
    with pytest.raises(ValueError):
        model.Parameters(np.array([1e-6, np.nan]), 2.4e3)


def test_every_parameter_is_printed():
    found = model.ideal().figures()
    # The tap vector gives one figure a tap, the full scale is added, and the two
    # transfer vectors give one figure, the largest error.
    assert len(found) == 32 + len(dataclasses.fields(model.Parameters)) - 3 + 2
    assert found["transfer_error_uv"] == 0
    assert found["tap10_ua"] == pytest.approx(1e6 * 0.6 / 2.4e3 * 23 / 490)


def test_steering_fit_keeps_no_memory_for_noise_alone():
    # 30 uV of noise on a record with no toggle term must not buy a long memory pole.
    known = dataclasses.replace(model.ideal(), mean_gain=0.969, rise_charge_c=-7e-15, fall_charge_c=7e-15)
    bits = blocks.pattern_bits()
    rises, falls = model.activity(bits, known.units)
    sample, mean = model.respond(known, model.level(known, bits), rises, falls)
    noise = 30e-6 * np.random.default_rng(11).standard_normal((2, sample.size))
    fitted, residual = model.fit_steering(model.ideal(), bits, sample + noise[0], mean + noise[1], 2)
    assert fitted.toggle_memory == 0
    assert 15e-6 < residual < 45e-6
    assert abs(fitted.toggle_mean) * 218 * 0.333 < 100e-6


# STATIC TRANSFER

def cubic_transfer(params, bow_per_v2, codes=33):
    """A transfer bent by bow * (y^3 - FS^2 y), which is zero at both full-scale points."""
    full = params.full_scale_v
    levels = np.linspace(-full, full, codes)
    return dataclasses.replace(params, transfer_levels_v=levels,
                               transfer_errors_v=bow_per_v2 * (levels ** 3 - full ** 2 * levels))


def test_transfer_third_harmonic_known_answer():
    # y + a y^3 with y = A sin gives a third harmonic of a A^3 / 4 against A: -86.9 dBc for
    # a = 1e-3 / V^2 and A = 0.6 V at -3 dBFS.
    amplitude = 0.6 * 10 ** (-3 / 20)
    expected = 20 * np.log10(1e-3 * amplitude ** 2 / 4)
    assert model.transfer_hd3_dbc(cubic_transfer(model.ideal(), 1e-3)) == pytest.approx(expected, abs=0.5)
    assert model.transfer_hd3_dbc(cubic_transfer(model.ideal(), 2e-3)) == pytest.approx(expected + 6.02, abs=0.5)


def test_straight_transfer_has_no_third_harmonic():
    # What is left is the modulator's own, near -128 dBc.
    assert model.transfer_hd3_dbc(cubic_transfer(model.ideal(), 0.0)) < -120


def test_level_follows_the_transfer():
    params = cubic_transfer(model.ideal(), 1e-3)
    bits = np.zeros((1, 32), dtype=int)
    bits[0, :16] = 1
    straight = model.level(model.ideal(), bits)
    # The balanced code lies at 0 V, where the bow is zero; a code of +0.3 V is bent by -81 uV.
    assert model.level(params, bits) == pytest.approx(straight, abs=1e-12)
    assert params.static_error(0.3) == pytest.approx(1e-3 * (0.027 - 0.36 * 0.3), rel=0.01)
    assert params.static_error(-0.3) == pytest.approx(-1e-3 * (0.027 - 0.36 * 0.3), rel=0.01)


def test_transfer_from_levels_is_measured_against_the_linear_level():
    params = model.ideal()
    bits = blocks.transfer_bits()
    linear = model.level(params, bits)
    bent = linear + 50e-6 * np.sin(np.pi * np.arange(bits.shape[0]) / (bits.shape[0] - 1))
    fitted = model.with_transfer(params, bits, bent)
    assert np.allclose(fitted.transfer_levels_v, linear)
    assert fitted.transfer_errors_v.max() == pytest.approx(50e-6, rel=0.01)
    assert fitted.transfer_errors_v[0] == pytest.approx(0, abs=1e-12)
    assert np.allclose(model.level(fitted, bits), bent, atol=1e-12)
    with pytest.raises(ValueError):
        model.with_transfer(params, bits, bent[:-1])


def test_transfer_that_does_not_rise_is_refused():
    params = cubic_transfer(model.ideal(), 1e-3)
    with pytest.raises(ValueError):
        dataclasses.replace(params, transfer_levels_v=params.transfer_levels_v[::-1])
    with pytest.raises(ValueError):
        dataclasses.replace(params, transfer_errors_v=params.transfer_errors_v[:-1])
    with pytest.raises(ValueError):
        dataclasses.replace(params, transfer_errors_v=np.full(params.transfer_levels_v.size, np.nan))
