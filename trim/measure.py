# ---------------------------------------------------------------------------
# measure.py: pesto-loop figures from ngspice results
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

BOLTZMANN      = 1.380649e-23
T_REFERENCE    = 290.0
HALF_POWER_DB  = 10.0 * math.log10(2.0)


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- checks

def _vector(values, name, complex_ok=True):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    array = np.atleast_1d(array)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if complex_ok and not np.any(array.imag):
        array = array.real
    return array


def _axis(values, name, points=3):
    axis = _vector(values, name, complex_ok=False)
    if axis.size < points:
        raise MeasureError(f"{name} has {axis.size} points, needs at least {points}")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return axis


def _pair(x, y, x_name, y_name, points=3):
    axis = _axis(x, x_name, points)
    values = _vector(y, y_name)
    if values.size != axis.size:
        raise MeasureError(f"{y_name} has {values.size} points against {axis.size} in {x_name}")
    return axis, values


def _transient(time, signal):
    """Time and real signal of a transient record.

    ngspice can write the last time point twice, so one exact repeat of the
    final time is dropped before time is checked.
    """
    time = _vector(time, "time", complex_ok=False)
    signal = _vector(signal, "signal")
    if time.size == signal.size and time.size >= 2 and time[-1] == time[-2]:
        time, signal = time[:-1], signal[:-1]
    time, signal = _pair(time, signal, "time", "signal")
    return time, np.real(signal)


def to_db(values):
    magnitude = np.abs(_vector(values, "amplitude"))
    if np.any(magnitude == 0):
        raise MeasureError("zero amplitude has no level in dB")
    return 20.0 * np.log10(magnitude)


# ---------------------------------------------------------------- ngspice output

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the vectors by name, the scale first. A vector written as two
    columns of the same name (real and imaginary part) comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no ngspice output at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")

    names = lines[0]
    try:
        float(names[0])
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")
    except ValueError:
        pass

    if any(len(row) != len(names) for row in lines[1:]):
        raise MeasureError(f"{path} has rows whose width differs from its {len(names)} names")
    try:
        table = np.array([[float(token) for token in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    # group repeated names into complex vectors
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        width = 1
        while column + width < len(names) and names[column + width] == name:
            width += 1
        if width == 1:
            vectors[name] = table[:, column]
        elif width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            raise MeasureError(f"{path} repeats vector {name} {width} times")
        if name in names[:column]:
            raise MeasureError(f"{path} names vector {name} twice")
        column += width
    return vectors


def column(vectors, name):
    if name not in vectors:
        raise MeasureError(f"vector {name} is missing, found {', '.join(vectors)}")
    return vectors[name]


# ---------------------------------------------------------------- ports

def differential_s21(v_out_p, v_out_n, source=1.0):
    """S21 of a 50 ohm a side fixture, from the load voltages."""
    return 2.0 * (_vector(v_out_p, "v_out_p") - _vector(v_out_n, "v_out_n")) / source


def differential_s11(v_in_p, v_in_n, source=1.0):
    """S11 from the voltages behind the 50 ohm source resistors."""
    return 2.0 * (_vector(v_in_p, "v_in_p") - _vector(v_in_n, "v_in_n")) / source - 1.0


def available_power_dbm(peak, source_ohms):
    """Available power of a source of open-circuit peak amplitude."""
    peak = np.abs(_vector(peak, "peak amplitude"))
    if np.any(peak == 0) or source_ohms <= 0:
        raise MeasureError("available power needs a nonzero amplitude and source resistance")
    power = 10.0 * np.log10(peak ** 2 / (8.0 * source_ohms) / 1e-3)
    return float(power[0]) if power.size == 1 else power


def open_circuit_peak(power_dbm, source_ohms):
    return math.sqrt(8.0 * source_ohms * 1e-3 * 10.0 ** (power_dbm / 10.0))


# ---------------------------------------------------------------- passband

def peak(freq, s21):
    """Peak frequency and level in dB, from a parabola through the top three points."""
    freq, response = _pair(freq, s21, "frequency", "S21")
    level = to_db(response)
    top = int(np.argmax(level))
    if top == 0 or top == level.size - 1:
        raise MeasureError(
            f"S21 peaks at the sweep edge ({freq[top]:.6g} Hz); the centre lies outside "
            f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")

    x = freq[top - 1:top + 2] - freq[top]
    a, b, c = np.polyfit(x, level[top - 1:top + 2], 2)
    if a >= 0:
        raise MeasureError("S21 has no curvature at its peak")
    offset = -b / (2.0 * a)
    return float(freq[top] + offset), float(c - b * b / (4.0 * a))


def half_power_edges(freq, s21):
    """Lower and upper -3 dB frequencies, linear in dB between points."""
    freq, response = _pair(freq, s21, "frequency", "S21")
    level = to_db(response)
    _, top_db = peak(freq, response)
    threshold = top_db - HALF_POWER_DB
    top = int(np.argmax(level))

    below = np.nonzero(level[:top] < threshold)[0]
    above = np.nonzero(level[top:] < threshold)[0]
    if below.size == 0:
        raise MeasureError(f"the lower -3 dB edge lies below the sweep start {freq[0]:.6g} Hz")
    if above.size == 0:
        raise MeasureError(f"the upper -3 dB edge lies above the sweep stop {freq[-1]:.6g} Hz")

    i = below[-1]
    j = top + above[0]
    lower = np.interp(threshold, level[i:i + 2], freq[i:i + 2])
    upper = np.interp(threshold, level[j - 1:j + 1][::-1], freq[j - 1:j + 1][::-1])
    return float(lower), float(upper)


def bandwidth(freq, s21):
    lower, upper = half_power_edges(freq, s21)
    return upper - lower


def worst_s11_db(freq, s11, start, stop):
    """Highest S11 in dB from start to stop, band edges interpolated."""
    freq, response = _pair(freq, s11, "frequency", "S11", points=2)
    if not start < stop:
        raise MeasureError(f"band {start:.6g} to {stop:.6g} Hz is empty")
    if start < freq[0] or stop > freq[-1]:
        raise MeasureError(
            f"band {start:.6g} to {stop:.6g} Hz is not inside the sweep "
            f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
    level = to_db(response)
    inside = level[(freq >= start) & (freq <= stop)]
    edges = np.interp([start, stop], freq, level)
    return float(max(np.max(edges), np.max(inside) if inside.size else -np.inf))


# ---------------------------------------------------------------- noise

def noise_figure_db(output_noise, gain, temp_c, source_ohms):
    """Noise figure from the total output noise of a .noise run.

    output_noise is in V^2/Hz and gain is |v_out / v_source|, with v_source
    the open-circuit source voltage behind source_ohms. The source resistors
    make their noise at the simulation temperature, so that share is taken
    out and the reference share at 290 K put back:
        F = 1 + (S_out - G 4k T_sim R_s) / (G 4k 290 R_s)
    """
    output_noise = np.abs(_vector(output_noise, "output noise"))
    gain = np.abs(_vector(gain, "gain"))
    if gain.size != output_noise.size:
        raise MeasureError("output noise and gain differ in length")
    if np.any(gain == 0) or source_ohms <= 0:
        raise MeasureError("noise figure needs a nonzero gain and source resistance")
    t_sim = temp_c + 273.15
    if t_sim <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")

    source_share = gain ** 2 * 4.0 * BOLTZMANN * t_sim * source_ohms
    reference = gain ** 2 * 4.0 * BOLTZMANN * T_REFERENCE * source_ohms
    factor = 1.0 + (output_noise - source_share) / reference
    if np.any(factor < 0.999):
        raise MeasureError(
            f"noise factor {float(np.min(factor)):.4g} is below 1; the output noise is less "
            f"than the source resistors alone make")
    figure = 10.0 * np.log10(factor)
    return float(figure[0]) if figure.size == 1 else figure


def noise_figure_from_spectra(onoise, inoise, temp_c, source_ohms):
    """ngspice onoise_spectrum and inoise_spectrum (V/sqrt(Hz)) to NF in dB."""
    onoise = np.abs(_vector(onoise, "onoise_spectrum"))
    inoise = np.abs(_vector(inoise, "inoise_spectrum"))
    if np.any(inoise == 0):
        raise MeasureError("inoise_spectrum is zero")
    return noise_figure_db(onoise ** 2, onoise / inoise, temp_c, source_ohms)


# ---------------------------------------------------------------- large signal

def tone_amplitude(time, signal, freq, start, stop):
    """Peak amplitude of one tone over a whole number of its periods.

    The window starts at start and runs for as many whole periods as fit
    before stop. The record is resampled on a uniform grid first, because
    ngspice steps are not uniform.
    """
    time, signal = _transient(time, signal)
    if freq <= 0:
        raise MeasureError(f"tone frequency {freq} is not positive")
    if start < time[0] or stop > time[-1] or not start < stop:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is not inside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    periods = math.floor((stop - start) * freq + 1e-6)
    if periods < 1:
        raise MeasureError(f"window {stop - start:.6g} s is shorter than one period")

    samples = max(64 * periods, 256)
    grid = start + np.arange(samples) * (periods / freq) / samples
    values = np.interp(grid, time, signal)
    phasor = 2.0 / samples * np.sum(values * np.exp(-2j * np.pi * freq * grid))
    return float(abs(phasor))


def p1db_dbm(pin_dbm, gain_db, drop_db=1.0):
    """Input power where the gain has fallen drop_db below its lowest-level value."""
    pin, gain = _pair(pin_dbm, gain_db, "input power", "gain")
    gain = np.real(gain)
    if abs(gain[1] - gain[0]) > 0.2:
        raise MeasureError(
            f"gain moves {gain[1] - gain[0]:.3f} dB between the two lowest levels, "
            f"so the curve does not start in the linear range")
    threshold = gain[0] - drop_db
    crossing = np.nonzero(gain <= threshold)[0]
    if crossing.size == 0:
        raise MeasureError(
            f"gain falls only {gain[0] - gain.min():.3f} dB up to {pin[-1]:.4g} dBm, "
            f"short of {drop_db} dB")
    i = crossing[0]
    return float(np.interp(threshold, [gain[i], gain[i - 1]], [pin[i], pin[i - 1]]))


def iip3_dbm(pin_dbm, fundamental, intermod):
    """Input intercept from one two-tone level, output amplitudes of a tone and its IM3."""
    fundamental = abs(float(fundamental))
    intermod = abs(float(intermod))
    if not (math.isfinite(fundamental) and math.isfinite(intermod)) or intermod == 0:
        raise MeasureError("IM3 amplitude is zero or not a number")
    if intermod >= fundamental:
        raise MeasureError("IM3 is not below the fundamental, so the level is not in the cubic range")
    return float(pin_dbm + 10.0 * math.log10(fundamental / intermod))


def two_tone_iip3_dbm(time, signal, low, high, start, stop, pin_dbm):
    """Lower of the two IIP3 figures, each tone against the IM3 on its own side."""
    def tone(freq):
        return tone_amplitude(time, signal, freq, start, stop)

    sides = {
        "low": iip3_dbm(pin_dbm, tone(low), tone(2 * low - high)),
        "high": iip3_dbm(pin_dbm, tone(high), tone(2 * high - low)),
    }
    return min(sides.values()), sides


# ---------------------------------------------------------------- stability

def rollett_k_min(s11, s12, s21, s22):
    """Least Rollett factor over frequency."""
    s11 = _vector(s11, "S11")
    s12 = _vector(s12, "S12")
    s21 = _vector(s21, "S21")
    s22 = _vector(s22, "S22")
    if not s11.size == s12.size == s21.size == s22.size:
        raise MeasureError("S-parameter vectors differ in length")
    transfer = np.abs(s12 * s21)
    if np.any(transfer == 0):
        raise MeasureError("S12 S21 is zero, so K is undefined")
    delta = s11 * s22 - s12 * s21
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2.0 * transfer)
    return float(np.min(k))


def ring_ratio(time, signal, kick_time, early=(1e-9, 6e-9), late=(15e-9, 20e-9)):
    """Ring amplitude late after a kick over that early after it.

    Amplitude is half the peak-to-peak swing in each window, so an output
    offset does not count.
    """
    time, signal = _transient(time, signal)
    if not 0 <= early[0] < early[1] <= late[0] < late[1]:
        raise MeasureError(f"windows {early} and {late} after the kick are not in order")

    def swing(window):
        start, stop = kick_time + window[0], kick_time + window[1]
        if start < time[0] or stop > time[-1]:
            raise MeasureError(
                f"window {start:.6g} to {stop:.6g} s is not inside the record "
                f"{time[0]:.6g} to {time[-1]:.6g} s")
        inside = signal[(time >= start) & (time <= stop)]
        ends = np.interp([start, stop], time, signal)
        values = np.concatenate([inside, ends])
        return 0.5 * (values.max() - values.min())

    first = swing(early)
    if first == 0:
        raise MeasureError("no ring after the kick")
    return float(swing(late) / first)
