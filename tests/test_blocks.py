import shutil
from pathlib import Path

import numpy as np
import pytest

from ourson import blocks, trim

CASES = Path(__file__).resolve().parent / "cases"


def noise_folder(tmp_path, mid="model_mid_noise.txt", full="model_full_noise.txt"):
    for code, name in (("mid", mid), ("full", full)):
        if name:
            shutil.copy(CASES / name, tmp_path / blocks.record_name(f"{code}_noise"))
    return tmp_path


def log(name):
    return (CASES / name).read_text()


# LOG

def test_good_log_gives_its_figures():
    blocks.check_log(log("model_log_good.log"), temperature=27)
    found = blocks.figures(log("model_log_good.log"))
    assert found["mid_noise_v"] == 2.8e-6
    assert found["full_outp_v"] == 0.6003


@pytest.mark.parametrize("name", ["model_log_cut.log", "model_log_error.log", "model_log_garbled.log"])
def test_bad_log_is_refused(name):
    with pytest.raises(ValueError):
        blocks.check_log(log(name))


def test_log_at_another_temperature_is_refused():
    with pytest.raises(ValueError):
        blocks.check_log(log("model_log_good.log"), temperature=-40)


def test_missing_and_repeated_figures_are_refused():
    found = blocks.figures(log("model_log_cut.log"))
    with pytest.raises(ValueError):
        blocks.need(found, ["full_noise_v"])
    with pytest.raises(ValueError):
        blocks.figures(log("model_log_good.log") + "model: finished = 1\n")


# NOISE

def test_noise_records_give_white_and_flicker(tmp_path):
    densities = blocks.read_noise(noise_folder(tmp_path), blocks.figures(log("model_log_good.log")))
    assert densities["mid"].white_v2_hz == pytest.approx((20e-9) ** 2, rel=1e-4)
    assert densities["mid"].flicker_v2 == pytest.approx((150e-9) ** 2, rel=1e-4)
    assert densities["full"].flicker_v2 == pytest.approx((400e-9) ** 2, rel=1e-4)
    assert densities["full"].total_v == 4.1e-6


@pytest.mark.parametrize("mid", ["model_noise_short.txt", "model_noise_garbled.txt", None])
def test_bad_noise_record_is_refused(tmp_path, mid):
    with pytest.raises(ValueError):
        blocks.read_noise(noise_folder(tmp_path, mid=mid), blocks.figures(log("model_log_good.log")))


def test_noise_that_is_not_white_flicker_and_drift_is_refused():
    frequency = np.logspace(np.log10(20), np.log10(20e3), 13)
    peaked = 20e-9 * (1 + 5 * np.exp(-((np.log10(frequency) - 3) ** 2) * 8))
    with pytest.raises(ValueError):
        blocks.fit_density(frequency, peaked)


def test_noise_points_must_sit_at_their_codes():
    found = blocks.figures(log("model_log_good.log"))
    blocks.check_noise_points(found, -0.600, 0.601)
    with pytest.raises(ValueError):
        blocks.check_noise_points(found, -0.600, 0.500)
    with pytest.raises(ValueError):
        blocks.check_noise_points({k: v for k, v in found.items() if k != "mid_outn_v"}, -0.600, 0.601)


# STEERING RECORD

def steering_record(folder, clocks, stop_short=False):
    """outp steps to each clock's level 2 ns after its falling edge, outn stays at 0.1 V."""
    levels = 0.3 + 0.01 * np.arange(clocks)
    times, values = [0.0], [levels[0]]
    for n in range(1, clocks):
        start = n * blocks.PERIOD_S
        times += [start + 2e-9, start + 3e-9]
        values += [levels[n - 1], levels[n]]
    stop = clocks * blocks.PERIOD_S * (0.9 if stop_short else 1.0)
    times.append(stop)
    values.append(levels[-1])
    keep = np.asarray(times) <= stop
    rows = np.column_stack([np.asarray(times)[keep], np.asarray(values)[keep]])
    np.savetxt(folder / blocks.record_name("tran_outp"), rows)
    np.savetxt(folder / blocks.record_name("tran_outn"), np.column_stack([rows[:, 0], np.full(len(rows), 0.1)]))
    return levels - 0.1


def test_steering_record_gives_samples_and_means(tmp_path):
    clocks = len(blocks.STEERING)
    expected = steering_record(tmp_path, clocks)
    record = blocks.read_steering(tmp_path)
    assert record.bits.shape == (clocks, 32)
    assert np.allclose(record.samples_v, expected)
    # Each mean carries 2.5 ns of the previous level: 0.01 V * 2.5 / 81.38 = 0.307 mV short.
    assert np.allclose(record.means_v[1:] - expected[1:], -0.01 * 2.5e-9 / blocks.PERIOD_S, atol=1e-9)
    assert record.means_v[0] == pytest.approx(expected[0])


def test_short_steering_record_is_refused(tmp_path):
    steering_record(tmp_path, len(blocks.STEERING), stop_short=True)
    with pytest.raises(ValueError):
        blocks.read_steering(tmp_path)


def test_missing_records_are_refused(tmp_path):
    with pytest.raises(ValueError):
        blocks.read_steering(tmp_path)
    with pytest.raises(ValueError):
        blocks.read_dc(tmp_path, 1.8)


# PATTERN

def test_pattern_groups():
    bits = blocks.pattern_bits()
    weights = blocks.tap_units()
    assert bits.shape == (len(blocks.STEERING), 32)
    toggling = bits[4] != bits[3]
    assert weights[toggling].sum() == 218
    assert weights[bits[3] == 1].sum() == 381
    assert weights[bits[10] == 1].sum() == 109
    with pytest.raises(ValueError):
        blocks.pattern_bits([(1, 0)])


def test_pwl_moves_only_on_changes():
    text = blocks.pwl([1, 1, 0, 0, 1])
    assert text.startswith("0 {1*vdd}")
    assert text.count("vdd") == 5
    first = float(text.split()[2])
    assert first == pytest.approx(1.5 * blocks.PERIOD_S + 2e-9, rel=1e-6)


# DC TRANSFER

def test_transfer_order_moves_every_tap_once_near_even_steps():
    order = blocks.transfer_order()
    assert sorted(order) == list(range(32))
    high = np.cumsum(blocks.tap_units()[order])
    assert high[-1] == 490
    assert np.max(np.abs(high - 490 / 32 * np.arange(1, 33))) < 12
    assert blocks.transfer_order([1, 3, 2]) == [2, 0, 1]


def test_transfer_bits_add_one_tap_a_code():
    bits = blocks.transfer_bits()
    assert bits.shape == (33, 32)
    assert not bits[0].any() and bits[-1].all()
    assert np.all(np.diff(bits.sum(axis=1)) == 1)
    with pytest.raises(ValueError):
        blocks.transfer_bits([0] * 32)


def off_record(bits, off_na):
    """Currents with 0.5 uA a unit on the on side and the given off-side currents on the off side."""
    units = blocks.tap_units()
    on = 0.5e-6 * units
    currents = {"p": np.where(bits == 1, on, 0.0), "n": np.where(bits == 1, 0.0, on)}
    for code, value in enumerate(off_na):
        side = np.where(bits[code] == 1, "n", "p")
        tap = 5
        currents[side[tap]][code, tap] = 1e-9 * value
    return currents


@pytest.mark.parametrize("off_na", [[0, 70, -3], [0, -3, 70]])
def test_off_current_sums_magnitudes_of_the_off_side(off_na):
    bits = blocks.transfer_bits()[:3]
    found = blocks.off_currents(bits, off_record(bits, off_na))
    assert np.allclose(1e9 * found, np.abs(off_na))
    assert 1e9 * found.max() == pytest.approx(70)


def write_transfer(folder, levels, trim_high=(1, 1, 1, 0), vdd=1.8, codes=33):
    codes = np.arange(codes, dtype=float)
    vectors = {"outp": 0.3 + levels / 2, "outn": 0.3 - levels / 2, "vdd": np.full(codes.size, vdd),
               "clk": np.zeros(codes.size)}
    vectors |= {f"trim{bit}": np.full(codes.size, vdd * trim_high[bit]) for bit in range(4)}
    for name, values in vectors.items():
        np.savetxt(folder / trim.record_name(blocks.TRANSFER, name), np.column_stack([codes, values]))
    bits = blocks.transfer_bits()[: codes.size]
    currents = off_record(bits, np.zeros(codes.size))
    names = trim.current_names()
    table = [[codes[c]] + [currents[side][c, k] for k in range(32) for side in trim.SIDES] for c in range(codes.size)]
    with open(folder / trim.record_name(blocks.TRANSFER, trim.CURRENTS), "w") as out:
        out.write(" ".join(["code"] + names) + "\n")
        np.savetxt(out, np.array(table))


def test_transfer_record_gives_levels(tmp_path):
    levels = np.linspace(-0.6, 0.6, 33)
    write_transfer(tmp_path, levels)
    found = blocks.read_transfer(tmp_path, 1.8)
    assert np.allclose(found.levels_v, levels)
    assert found.bits.shape == (33, 32)
    assert np.all(found.off_current_a == 0)


def test_bad_transfer_records_are_refused(tmp_path):
    levels = np.linspace(-0.6, 0.6, 33)
    with pytest.raises(ValueError):
        blocks.read_transfer(tmp_path, 1.8)
    falling = levels.copy()
    falling[20] = falling[19] - 1e-3
    write_transfer(tmp_path, falling)
    with pytest.raises(ValueError):
        blocks.read_transfer(tmp_path, 1.8)
    write_transfer(tmp_path, levels, trim_high=(0, 0, 0, 1))
    with pytest.raises(ValueError):
        blocks.read_transfer(tmp_path, 1.8)
    write_transfer(tmp_path, levels[:20], codes=20)
    with pytest.raises(ValueError):
        blocks.read_transfer(tmp_path, 1.8)
    write_transfer(tmp_path, levels)
    path = tmp_path / trim.record_name(blocks.TRANSFER, "outp")
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(ValueError):
        blocks.read_transfer(tmp_path, 1.8)
