import math
from pathlib import Path

import numpy as np
import pytest

from pudex import measure
from pudex.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def triangle(rise, fall, height=0.2, start=1e-6, step=1e-9, length=5e-6):
    time = np.arange(0, length, step)
    up = (time - start) / rise
    down = 1 - (time - start - rise) / fall
    shape = np.where(time < start, 0, np.where(time < start + rise, up, np.clip(down, 0, None)))
    return time, 0.45 + height * shape


# pulse shape

def test_peak_and_peaking_time_of_a_triangle():
    time, signal = triangle(400e-9, 100e-9)
    peak, peak_time, level = measure.pulse_peak(time, signal, 1e-6)
    assert peak == pytest.approx(0.2, rel=1e-3)
    assert level == pytest.approx(0.45)
    assert peak_time == pytest.approx(1.4e-6, abs=2e-9)
    assert measure.peaking_time(time, signal, 1e-6) == pytest.approx(0.99 * 400e-9, abs=2e-9)


def test_peaking_time_follows_the_rising_edge():
    time, signal = triangle(100e-9, 400e-9)
    assert measure.peaking_time(time, signal, 1e-6) == pytest.approx(99e-9, abs=2e-9)


def test_peaking_time_of_a_semi_gaussian():
    tau = 100e-9
    time = np.arange(0, 4e-6, 0.5e-9)
    x = np.clip((time - 1e-6) / tau, 0, None)
    signal = x ** 4 * np.exp(-x)
    # 1% of the peak of x^4 exp(-x) is reached at x = 0.531456
    root = 0.531456
    assert (root ** 4 * math.exp(-root)) / (4 ** 4 * math.exp(-4)) == pytest.approx(0.01, rel=1e-3)
    assert measure.peaking_time(time, signal, 1e-6) == pytest.approx((4 - root) * tau, rel=2e-3)


def test_negative_pulse_is_refused():
    time, signal = triangle(400e-9, 100e-9, height=-0.2)
    with pytest.raises(MeasureError, match="polarity"):
        measure.pulse_peak(time, signal, 1e-6)


def test_flat_record_is_refused():
    time = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(MeasureError):
        measure.pulse_peak(time, np.full_like(time, 0.4), 1e-6)


def test_undershoot_of_a_known_tail():
    time, signal = triangle(400e-9, 100e-9)
    dip = (time > 2e-6) & (time < 3e-6)
    signal = signal - np.where(dip, 0.004 * np.sin(np.pi * (time - 2e-6) / 1e-6), 0)
    assert measure.undershoot_pct(time, signal, 1e-6) == pytest.approx(2.0, rel=1e-3)


def test_no_undershoot_reads_zero():
    time, signal = triangle(400e-9, 100e-9)
    assert measure.undershoot_pct(time, signal, 1e-6) == 0


# transfer figures

@pytest.mark.parametrize("deviation", [0.03, -0.03])
def test_inl_of_one_displaced_point(deviation):
    # least squares through (0, 0), (1, 1 + d), (2, 2): residuals -d/3, 2d/3, -d/3
    charges = np.array([0.0, 1.0, 2.0])
    peaks = charges.copy()
    peaks[1] += deviation
    expected = abs(2 * deviation / 3) / (2 + deviation / 3) * 100
    assert measure.inl_pct(charges, peaks) == pytest.approx(expected, rel=1e-6)


def test_inl_of_a_displaced_end_point():
    # (0, d), (1, 1), (2, 2): residuals d/6, -d/3, d/6 and a line ending at 2 - d/6
    charges = np.array([0.0, 1.0, 2.0])
    peaks = np.array([0.06, 1.0, 2.0])
    assert measure.inl_pct(charges, peaks) == pytest.approx(0.02 / 1.99 * 100, rel=1e-6)


def test_inl_of_a_straight_line_is_zero():
    charges = np.linspace(10e-15, 70e-15, 7)
    assert measure.inl_pct(charges, 5e12 * charges) == pytest.approx(0, abs=1e-9)


def test_inl_refuses_falling_output():
    with pytest.raises(MeasureError):
        measure.inl_pct([1, 2, 3], [3, 2, 1])


def test_enc_of_white_noise():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 10e-9)
    # 10 uV rms at 5 mV/fC is 2 aC, or 12.48 electrons
    assert measure.enc_electrons(frequency, density, 5e12) == pytest.approx(10e-6 / 5e12 / 1.602176634e-19, rel=1e-9)


def test_enc_split_of_white_noise_at_a_tenth_of_the_band():
    frequency = np.linspace(1, 1e4 + 1, 1001)
    density = np.full_like(frequency, 10e-9)
    total, low_pct, above = measure.enc_split(frequency, density, 5e12, 1e3 + 1)
    assert low_pct == pytest.approx(10, rel=1e-6)
    assert above == pytest.approx(total * math.sqrt(0.9), rel=1e-6)


def test_enc_split_puts_a_low_spectrum_below_and_a_high_one_above():
    frequency = np.logspace(0, 6, 121)
    low = np.where(frequency < 100, 10e-9, 1e-15)
    high = np.where(frequency > 1e4, 10e-9, 1e-15)
    assert measure.enc_split(frequency, low, 5e12, 1e3)[1] > 99.99
    assert measure.enc_split(frequency, high, 5e12, 1e3)[1] < 0.01


@pytest.mark.parametrize("split", [0.5, 2e6])
def test_enc_split_outside_the_spectrum_is_an_error(split):
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(MeasureError, match="outside"):
        measure.enc_split(frequency, np.full_like(frequency, 1e-8), 5e12, split)


def test_enc_split_refuses_a_zero_density():
    frequency = np.logspace(0, 6, 121)
    density = np.full_like(frequency, 1e-8)
    density[3] = 0
    with pytest.raises(MeasureError, match="positive"):
        measure.enc_split(frequency, density, 5e12, 1e3)


def test_enc_halves_with_double_gain():
    frequency = np.linspace(0, 1e6, 101)
    density = np.full_like(frequency, 10e-9)
    assert measure.enc_electrons(frequency, density, 10e12) == pytest.approx(
        measure.enc_electrons(frequency, density, 5e12) / 2)


# loops

def sweep():
    return np.logspace(0, 10, 2001)


def two_poles(frequency):
    s = 2j * np.pi * frequency
    # dominant pole at 10 Hz and the second one at the 1 MHz crossover
    return 1e5 * math.sqrt(2) / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e6)))


def test_phase_margin_of_two_poles_with_one_at_crossover():
    frequency = sweep()
    margin, unity = measure.phase_margin(frequency, two_poles(frequency))
    assert margin == pytest.approx(45, abs=0.2)
    assert unity == pytest.approx(1e6, rel=5e-3)


def test_phase_margin_of_three_poles():
    frequency = sweep()
    s = 2j * np.pi * frequency
    poles = 2 * np.pi * np.array([1e3, 1e6, 3e6])
    loop_gain = 1e4 / np.prod([1 + s / p for p in poles], axis=0)
    magnitude = np.abs(loop_gain)
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    unity = frequency[k]
    expected = 180 - sum(math.degrees(math.atan(unity / p * 2 * math.pi)) for p in poles)
    assert measure.phase_margin(frequency, loop_gain)[0] == pytest.approx(expected, abs=0.5)


def test_positive_feedback_is_refused():
    frequency = sweep()
    loop_gain = two_poles(frequency)
    with pytest.raises(MeasureError, match="negative in band"):
        measure.phase_margin(frequency, -loop_gain)


def test_highest_crossing_is_taken():
    frequency = sweep()
    s = 2j * np.pi * frequency
    corners = np.array([1e3, 1e5, 2e6])
    # rises through one near 1 Hz, falls through one near 10 MHz
    loop_gain = 1e3 * s / (s + 2 * np.pi * corners[0]) / ((1 + s / (2 * np.pi * corners[1])) * (1 + s / (2 * np.pi * corners[2])))
    magnitude = np.abs(loop_gain)
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    unity = frequency[k]
    expected = 180 + 90 - sum(math.degrees(math.atan(unity / corner)) for corner in corners)
    margin, found = measure.phase_margin(frequency, loop_gain)
    assert found > 1e6
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_that_never_reaches_one_is_refused():
    frequency = sweep()
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 2j * np.pi * frequency / 1e3))


def test_sweep_that_ends_above_one_is_refused():
    frequency = np.logspace(0, 5, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 1e6 / (1 + 2j * np.pi * frequency / 1e3))


def test_gain_and_low_corner_of_a_band_pass():
    frequency = sweep()
    s = 2j * np.pi * frequency
    loop_gain = 1000 * s / (s + 2 * np.pi * 2e3) / (1 + s / (2 * np.pi * 1e8))
    assert measure.in_band_gain_db(loop_gain) == pytest.approx(60, abs=0.05)
    assert measure.low_corner(frequency, loop_gain) == pytest.approx(2e3, rel=0.01)
    assert measure.gain_db_at(frequency, loop_gain, 2e3) == pytest.approx(57, abs=0.05)


def test_gain_outside_the_sweep_is_refused():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.gain_db_at(frequency, np.ones(31), 10)


# start-up

def test_settle_time_of_an_exponential():
    tau = 10e-6
    time = np.linspace(0, 400e-6, 40001)
    signal = 1 - np.exp(-time / tau)
    assert measure.settle_time(time, signal, 0.01) == pytest.approx(tau * math.log(100), abs=2e-8)


def test_settle_time_of_a_falling_node():
    tau = 20e-6
    time = np.linspace(0, 800e-6, 80001)
    signal = 0.5 + 0.3 * np.exp(-time / tau)
    assert measure.settle_time(time, signal, 0.01) == pytest.approx(tau * math.log(30), abs=2e-8)


def test_record_still_moving_at_its_end_is_refused():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time * 1e6, 0.01)


# files

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table_joins_complex_columns(tmp_path):
    path = tmp_path / "loop.txt"
    write_table(path, ["frequency", "loop_gain", "loop_gain"], [[1, 2, 3], [10, 4, -5], [100, 6, 7]])
    table = measure.read_table(path)
    assert table["loop_gain"][1] == 4 - 5j
    assert table["frequency"][2] == 100


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("name", ["garbled_loop.txt", "wrong_width.txt", "nan_pulse.txt", "header_only.txt"])
def test_garbled_files_are_refused(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)
