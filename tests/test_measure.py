# ---------------------------------------------------------------------------
# test_measure.py: known answers for the measurement functions
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import CASES
import measure
from measure import MeasureError

BOLTZMANN = 1.380649e-23


def bandpass(freq, centre, quality, gain=1.0):
    x = freq / centre
    return gain / (1.0 + 1j * quality * (x - 1.0 / x))


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------- passband

def test_peak_and_bandwidth_of_analytic_bandpass():
    freq = np.linspace(5e9, 10e9, 201)
    centre, quality = 7.3e9, 8.0
    fc, level = measure.peak(freq, bandpass(freq, centre, quality, gain=5.0))
    assert fc == pytest.approx(centre, rel=5e-4)
    assert level == pytest.approx(20 * math.log10(5.0), abs=0.01)

    lower, upper = measure.half_power_edges(freq, bandpass(freq, centre, quality))
    half = 1.0 / (2 * quality)
    assert lower == pytest.approx(centre * (math.sqrt(1 + half ** 2) - half), rel=2e-3)
    assert upper == pytest.approx(centre * (math.sqrt(1 + half ** 2) + half), rel=2e-3)
    assert measure.bandwidth(freq, bandpass(freq, centre, quality)) == pytest.approx(
        centre / quality, rel=5e-3)


def test_peak_and_bandwidth_of_ngspice_rlc(ngspice_batch):
    folder = ngspice_batch(CASES / "rlc_bandpass.cir")
    data = measure.read_wrdata(folder / "rlc_bandpass.txt")
    freq, tank = data["frequency"], data["v(tank)"]
    assert np.iscomplexobj(tank)

    centre = 1 / (2 * math.pi * math.sqrt(1e-9 * 0.45e-12))
    width = 1 / (2 * math.pi * 500 * 0.45e-12)
    fc, level = measure.peak(freq, tank)
    assert fc == pytest.approx(centre, rel=5e-4)
    assert level == pytest.approx(-6.0206, abs=0.01)
    assert measure.bandwidth(freq, tank) == pytest.approx(width, rel=5e-3)


def test_peak_at_sweep_edge_fails():
    freq = np.linspace(5e9, 7e9, 101)
    with pytest.raises(MeasureError, match="edge"):
        measure.peak(freq, bandpass(freq, 7.5e9, 8.0))
    with pytest.raises(MeasureError, match="edge"):
        measure.peak(freq, bandpass(freq, 4.5e9, 8.0))


def test_bandwidth_edge_outside_sweep_fails():
    with pytest.raises(MeasureError, match="lower"):
        freq = np.linspace(7.2e9, 9e9, 101)
        measure.half_power_edges(freq, bandpass(freq, 7.5e9, 8.0))
    with pytest.raises(MeasureError, match="upper"):
        freq = np.linspace(6e9, 7.8e9, 101)
        measure.half_power_edges(freq, bandpass(freq, 7.5e9, 8.0))


def test_worst_s11_in_both_orders():
    freq = np.linspace(6e9, 9e9, 31)
    level = np.full(freq.size, -15.0)
    level[0] = -3.0                                   # outside the band
    level[np.argmin(abs(freq - 6.6e9))] = -8.0
    s11 = 10 ** (level / 20)
    assert measure.worst_s11_db(freq, s11, 6.5e9, 8.5e9) == pytest.approx(-8.0)

    assert measure.worst_s11_db(freq, s11[::-1], 6.5e9, 8.5e9) == pytest.approx(-8.0)


def test_worst_s11_interpolates_band_edges():
    freq = np.array([6e9, 7e9, 8e9, 9e9])
    s11 = 10 ** (np.array([-4.0, -20.0, -20.0, -20.0]) / 20)
    assert measure.worst_s11_db(freq, s11, 6.5e9, 8.5e9) == pytest.approx(-12.0)


def test_worst_s11_band_outside_sweep_fails():
    freq = np.linspace(7e9, 9e9, 21)
    with pytest.raises(MeasureError, match="not inside"):
        measure.worst_s11_db(freq, np.full(21, 0.1), 6.5e9, 8.5e9)


def test_port_formulas():
    # a 150 ohm differential load behind 100 ohm of source resistance
    load = 150.0
    across = load / (load + 100.0)
    s11 = measure.differential_s11(across / 2, -across / 2)
    assert s11 == pytest.approx((load - 100) / (load + 100))

    # a matched through line gives S21 of one
    assert measure.differential_s21(0.25, -0.25) == pytest.approx(1.0)
    assert measure.differential_s21(-0.25, 0.25) == pytest.approx(-1.0)


def test_available_power():
    peak = math.sqrt(8 * 100 * 1e-3 * 10 ** (-36 / 10))
    assert peak == pytest.approx(14.176e-3, rel=1e-4)
    assert measure.available_power_dbm(peak, 100.0) == pytest.approx(-36.0)
    assert measure.open_circuit_peak(-36.0, 100.0) == pytest.approx(peak)


# ---------------------------------------------------------------- noise

def attenuator_noise(temp_c):
    """Output noise and gain of a 6.02 dB matched pad a side with noiseless loads."""
    kelvin = temp_c + 273.15
    output = 4 * BOLTZMANN * kelvin * 25.0
    gain = 0.25
    return output, gain, 10 * math.log10(1 + 3 * kelvin / 290)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_noise_figure_of_attenuator(temp_c):
    output, gain, expected = attenuator_noise(temp_c)
    assert measure.noise_figure_db(output, gain, temp_c, 100.0) == pytest.approx(expected, abs=1e-6)
    assert measure.noise_figure_db(output / 2, gain, temp_c, 100.0) < expected - 1.0


def test_noise_figure_of_ngspice_attenuator(ngspice_batch):
    folder = ngspice_batch(CASES / "attenuator_noise.cir")
    for temp_c in (27.0, 85.0):
        data = measure.read_wrdata(folder / f"attenuator_{temp_c:.0f}c.txt")
        figure = measure.noise_figure_from_spectra(
            data["onoise_spectrum"], data["inoise_spectrum"], temp_c, 100.0)
        assert figure == pytest.approx(attenuator_noise(temp_c)[2], abs=0.01)


def test_noise_below_source_fails():
    output, gain, _ = attenuator_noise(27.0)
    with pytest.raises(MeasureError, match="below 1"):
        measure.noise_figure_db(0.1 * output, gain, 27.0, 100.0)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(output, 0.0, 27.0, 100.0)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(float("nan"), gain, 27.0, 100.0)


# ---------------------------------------------------------------- large signal

def compression_curve(pin, saturation, gain=15.0):
    return gain - 10 * np.log10(1 + 10 ** ((pin - saturation) / 10))


def test_p1db_of_known_curve():
    pin = np.arange(-50.0, -19.0, 2.0)
    saturation = -30.0
    start_loss = 10 * math.log10(1 + 10 ** ((pin[0] - saturation) / 10))
    expected = saturation + 10 * math.log10(10 ** ((1 + start_loss) / 10) - 1)
    assert expected == pytest.approx(-35.66, abs=0.01)
    assert measure.p1db_dbm(pin, compression_curve(pin, saturation)) == pytest.approx(expected, abs=0.1)


def test_p1db_not_reached_fails():
    pin = np.arange(-50.0, -39.0, 2.0)
    with pytest.raises(MeasureError, match="short of"):
        measure.p1db_dbm(pin, compression_curve(pin, -30.0))


def test_p1db_garbled_curves_fail():
    pin = np.arange(-50.0, -19.0, 2.0)
    gain = compression_curve(pin, -30.0)
    with pytest.raises(MeasureError, match="linear"):
        measure.p1db_dbm(pin[10:], gain[10:])
    with pytest.raises(MeasureError, match="increasing"):
        measure.p1db_dbm(pin[::-1], gain[::-1])
    with pytest.raises(MeasureError, match="differs|points"):
        measure.p1db_dbm(pin, gain[:-1])


def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0.0, 20e-9], rng.uniform(0, 20e-9, 20000)]))
    signal = 0.3 + 0.5 * np.sin(2 * np.pi * 7.5e9 * time + 0.4) + 0.05 * np.cos(2 * np.pi * 2.5e9 * time)
    assert measure.tone_amplitude(time, signal, 7.5e9, 2e-9, 18e-9) == pytest.approx(0.5, rel=2e-3)
    assert measure.tone_amplitude(time, signal, 2.5e9, 2e-9, 18e-9) == pytest.approx(0.05, rel=2e-3)
    with pytest.raises(MeasureError, match="not inside"):
        measure.tone_amplitude(time, signal, 7.5e9, 2e-9, 25e-9)


def test_iip3_of_cubic():
    cubic = 0.8
    spacing = 50e6
    low, high = 150 * spacing, 151 * spacing
    time = np.linspace(0, 1 / spacing, 40001)
    amplitude = 0.01
    x = amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    y = x - cubic * x ** 3

    fundamental = measure.tone_amplitude(time, y, low, 0, 1 / spacing)
    intermod = measure.tone_amplitude(time, y, 2 * low - high, 0, 1 / spacing)
    assert intermod == pytest.approx(0.75 * cubic * amplitude ** 3, rel=1e-3)
    pin_db = 20 * math.log10(amplitude)
    assert measure.iip3_dbm(pin_db, fundamental, intermod) == pytest.approx(
        10 * math.log10(4 / (3 * cubic)), abs=0.01)

    with pytest.raises(MeasureError):
        measure.iip3_dbm(pin_db, fundamental, 0.0)
    with pytest.raises(MeasureError, match="not below"):
        measure.iip3_dbm(pin_db, intermod, fundamental)


@pytest.mark.parametrize("below, above", [(0.01, 0.001), (0.001, 0.01)])
def test_two_tone_iip3_takes_the_worse_side(below, above):
    spacing = 50e6
    low, high = 150 * spacing, 151 * spacing
    time = np.linspace(0, 1 / spacing, 40001)
    signal = (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time)
              + below * np.sin(2 * np.pi * (2 * low - high) * time)
              + above * np.sin(2 * np.pi * (2 * high - low) * time))
    worst, sides = measure.two_tone_iip3_dbm(time, signal, low, high, 0, 1 / spacing, -40.0)
    assert worst == pytest.approx(-20.0, abs=0.01)
    assert sorted(sides.values()) == pytest.approx([-20.0, -10.0], abs=0.01)


# ---------------------------------------------------------------- stability

def matched_pad(loss_db):
    through = 10 ** (-loss_db / 20)
    return 0.0, through, through, 0.0


def pad_k(loss_db):
    through = 10 ** (-loss_db / 20)
    return (1 + through ** 4) / (2 * through ** 2)


def test_rollett_of_resistive_pads_in_both_orders():
    three, ten = matched_pad(3.0), matched_pad(10.0)
    forward = [np.array(pair) for pair in zip(three, ten)]
    backward = [np.array(pair) for pair in zip(ten, three)]
    assert measure.rollett_k_min(*forward) == pytest.approx(pad_k(3.0))
    assert measure.rollett_k_min(*backward) == pytest.approx(pad_k(3.0))
    assert pad_k(3.0) == pytest.approx(1.248, abs=1e-3)


def test_rollett_of_active_two_port():
    # |Delta| = 0.25 only with the minus sign in Delta
    phase = np.exp(0.7j)
    s11, s22 = 0.5 * phase, 0.5 * phase
    s21, s12 = 5.0 * phase, 0.1 * phase
    assert measure.rollett_k_min(s11, s12, s21, s22) == pytest.approx(0.5625)


def test_rollett_without_transfer_fails():
    with pytest.raises(MeasureError, match="undefined"):
        measure.rollett_k_min(0.1, 0.0, 2.0, 0.1)
    with pytest.raises(MeasureError, match="length"):
        measure.rollett_k_min([0.1, 0.1], [0.1], [2.0], [0.1])


def kick_record(decay, freq=7.5e9, offset=0.3, kick=2e-9, stop=25e-9, steps=200000):
    time = np.linspace(0, stop, steps)
    after = np.clip(time - kick, 0, None)
    ring = np.where(time >= kick, np.exp(-after / decay) * np.sin(2 * np.pi * freq * after), 0.0)
    return time, offset + 0.02 * ring


def test_ring_ratio_of_decaying_sine():
    decay = 10e-9
    time, signal = kick_record(decay)
    assert measure.ring_ratio(time, signal, 2e-9) == pytest.approx(math.exp(-14e-9 / decay), rel=0.01)

    time, signal = kick_record(decay, freq=7.31e9, offset=-0.1)
    assert measure.ring_ratio(time, signal, 2e-9) == pytest.approx(math.exp(-14e-9 / decay), rel=0.03)


def test_ring_ratio_of_growing_sine():
    time, signal = kick_record(-20e-9)
    assert measure.ring_ratio(time, signal, 2e-9) == pytest.approx(math.exp(14e-9 / 20e-9), rel=0.01)


def test_ring_ratio_fails_without_record_or_ring():
    time, signal = kick_record(10e-9, stop=20e-9)
    with pytest.raises(MeasureError, match="not inside"):
        measure.ring_ratio(time, signal, 2e-9)
    with pytest.raises(MeasureError, match="no ring"):
        measure.ring_ratio(time, np.full(time.size, 0.3), 2e-9)


def test_ring_ratio_windows_out_of_order_fail():
    time, signal = kick_record(10e-9)
    with pytest.raises(MeasureError, match="order"):
        measure.ring_ratio(time, signal, 2e-9, early=(15e-9, 20e-9), late=(1e-9, 6e-9))
    with pytest.raises(MeasureError, match="order"):
        measure.ring_ratio(time, signal, 2e-9, early=(4e-9, 1e-9), late=(7e-9, 10e-9))


# ---------------------------------------------------------------- repeated time points

def repeat(values, index):
    index %= values.size
    return np.insert(values, index + 1, values[index])


def test_repeated_last_time_point_is_dropped():
    time, signal = kick_record(5e-9)
    ratio = measure.ring_ratio(time, signal, 2e-9)
    assert ratio == pytest.approx(math.exp(-14e-9 / 5e-9), rel=0.02)
    assert measure.ring_ratio(repeat(time, -1), repeat(signal, -1), 2e-9) == ratio

    time = np.linspace(0, 20e-9, 20001)
    signal = 0.2 * np.sin(2 * np.pi * 7.5e9 * time)
    amplitude = measure.tone_amplitude(time, signal, 7.5e9, 2e-9, 20e-9)
    assert amplitude == pytest.approx(0.2, rel=1e-3)
    assert measure.tone_amplitude(repeat(time, -1), repeat(signal, -1), 7.5e9, 2e-9, 20e-9) == amplitude


@pytest.mark.parametrize("index", [100, 2000, -2])
def test_repeated_time_point_elsewhere_fails(index):
    time, signal = kick_record(5e-9)
    time, signal = repeat(time, index), repeat(signal, index)
    with pytest.raises(MeasureError, match="increasing"):
        measure.ring_ratio(time, signal, 2e-9)
    with pytest.raises(MeasureError, match="increasing"):
        measure.tone_amplitude(time, signal, 7.5e9, 2e-9, 20e-9)


def test_last_time_point_going_back_fails():
    time, signal = kick_record(5e-9)
    time = np.append(time, time[-2])
    signal = np.append(signal, signal[-2])
    with pytest.raises(MeasureError, match="increasing"):
        measure.ring_ratio(time, signal, 2e-9)


# ---------------------------------------------------------------- ngspice output

GOOD = (" frequency       v(t)            v(t)            v(in)\n"
        " 7.0e+09  8.9e-01  1.1e-01  1.0e+00\n"
        " 7.5e+09  9.0e-01  6.1e-04  1.0e+00\n")


def test_read_wrdata_groups_complex_columns(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "good.txt", GOOD))
    assert list(data) == ["frequency", "v(t)", "v(in)"]
    assert data["v(t)"][1] == pytest.approx(0.9 + 6.1e-4j)
    assert not np.iscomplexobj(data["v(in)"])


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" frequency v(t)\n", "no data"),
    (" 7.0e+09 8.9e-01\n 7.5e+09 9.0e-01\n", "header"),
    (GOOD + " 8.0e+09  9.0e-01  6.1e-04\n", "width"),
    (GOOD + " 8.0e+09  9.0e-01  garbage  1.0\n", "not a number"),
    (GOOD + " 8.0e+09  nan  6.1e-04  1.0\n", "NaN"),
    (" frequency v(t) v(t) v(t)\n 1 2 3 4\n", "repeats"),
])
def test_read_wrdata_garbled_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice output"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "good.txt", GOOD))
    with pytest.raises(MeasureError, match="missing"):
        measure.column(data, "v(out_p)")
