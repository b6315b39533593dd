"""Figures from ngspice results: S-parameters, noise figure, stability and wake-up settling."""

import math
import os

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def _vector(name, values, complex_ok=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not complex_ok and np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} is not numeric ({array.dtype})")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _scale(name, values):
    array = _vector(name, values).astype(float)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _pair(scale_name, scale, name, values, complex_ok=True):
    axis = _scale(scale_name, scale)
    data = _vector(name, values, complex_ok)
    if data.size != axis.size:
        raise ValueError(f"{name} has {data.size} points but {scale_name} has {axis.size}")
    return axis, data


def _number(name, value, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be finite{' and positive' if positive else ''}, got {value!r}")
    return number


def _inside(scale, f, name):
    if not scale[0] <= f <= scale[-1]:
        raise ValueError(f"{name} = {f:g} lies outside the data ({scale[0]:g} to {scale[-1]:g})")


def _band(freq, values, f_low, f_high):
    """Values at the points inside [f_low, f_high], plus the edges interpolated linearly."""
    f_low = _number("f_low", f_low)
    f_high = _number("f_high", f_high)
    if f_high < f_low:
        raise ValueError(f"band edges are swapped ({f_low:g} > {f_high:g})")
    _inside(freq, f_low, "f_low")
    _inside(freq, f_high, "f_high")

    inside = (freq >= f_low) & (freq <= f_high)
    if not np.any(inside):
        raise ValueError(f"no frequency point between {f_low:g} and {f_high:g}")
    edges = np.interp([f_low, f_high], freq, values)
    return np.concatenate([values[inside], edges])


# ngspice output

def read_wrdata(path, names):
    """Read a wrdata file written without wr_vecnames or wr_singlescale.

    names lists (name, is_complex) in the order of the wrdata command. Every vector
    comes after its own copy of the scale, and a complex vector takes two columns
    (real, imaginary). Returns (scale, {name: array}).
    """
    layout = []
    for entry in names:
        if not (isinstance(entry, (tuple, list)) and len(entry) == 2
                and isinstance(entry[0], str) and isinstance(entry[1], (bool, np.bool_))):
            raise ValueError(f"names must hold (name, is_complex) pairs, got {entry!r}")
        layout.append((entry[0], bool(entry[1])))
    if not layout:
        raise ValueError("names is empty")
    if len({name for name, _ in layout}) != len(layout):
        raise ValueError(f"names repeat a name: {layout}")
    columns = sum(3 if is_complex else 2 for _, is_complex in layout)

    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != columns:
                raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns} for {layout}")
            try:
                rows.append([float(token) for token in tokens])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    # every vector's own scale column must repeat the first one
    scale = table[:, 0]
    vectors = {}
    column = 0
    for name, is_complex in layout:
        if not np.array_equal(table[:, column], scale):
            raise ValueError(f"{path}: scale copy before {name} differs, so the complex flags or order are wrong")
        if is_complex:
            vectors[name] = table[:, column + 1] + 1j * table[:, column + 2]
        else:
            vectors[name] = table[:, column + 1]
        column += 3 if is_complex else 2

    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError(f"{path}: scale is not monotonic")
    return scale, vectors


# two-port S-parameters

def s_parameters(v1a, v2a, v1b, v2b, emf=1.0):
    """S matrix (N, 2, 2) from two AC runs with the same z0 at both ports.

    Run a drives port 1 with EMF emf through z0, run b drives port 2, and the other
    port is terminated in z0. v1a, v2a, v1b, v2b are the port voltages.
    """
    try:
        emf = complex(emf)
    except (TypeError, ValueError):
        raise ValueError(f"emf must be a number, got {emf!r}") from None
    if not np.isfinite(emf) or emf == 0:
        raise ValueError(f"emf must be finite and non-zero, got {emf!r}")
    ports = [_vector(name, values, complex_ok=True)
             for name, values in (("v1a", v1a), ("v2a", v2a), ("v1b", v1b), ("v2b", v2b))]
    if len({port.size for port in ports}) != 1:
        raise ValueError(f"port voltages differ in length: {[port.size for port in ports]}")
    v1a, v2a, v1b, v2b = ports

    s = np.empty((v1a.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1a / emf - 1
    s[:, 1, 0] = 2 * v2a / emf
    s[:, 0, 1] = 2 * v1b / emf
    s[:, 1, 1] = 2 * v2b / emf - 1
    return s


def network(freq, s, z0=50.0, name="siewake"):
    """scikit-rf Network of an (N, 2, 2) S matrix."""
    import skrf

    freq = _scale("freq", freq)
    s = np.asarray(s)
    if s.shape != (freq.size, 2, 2):
        raise ValueError(f"s must have shape ({freq.size}, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("s holds a non-finite value")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s,
                        z0=_number("z0", z0), name=name)


def _db(magnitude):
    if np.any(magnitude <= 0):
        raise ValueError("magnitude is zero, so it has no value in dB")
    return 20 * np.log10(magnitude)


def s11_max_db(freq, s11, f_low, f_high):
    """Largest |S11| in dB over f_low to f_high, edges included."""
    freq, s11 = _pair("freq", freq, "s11", s11)
    return float(_db(np.max(_band(freq, np.abs(s11), f_low, f_high))))


def s21_db_at(freq, s21, f):
    """|S21| in dB at f, linear in magnitude between points."""
    freq, s21 = _pair("freq", freq, "s21", s21)
    f = _number("f", f)
    _inside(freq, f, "f")
    return float(_db(np.interp(f, freq, np.abs(s21))))


def s21_shift_db(freq, s21, freq_reference, s21_reference, f):
    """|S21| at f in dB above that of a reference run (negative where it is lower)."""
    return s21_db_at(freq, s21, f) - s21_db_at(freq_reference, s21_reference, f)


def mu(s):
    """Edwards-Sinsky factor mu per point, above 1 where the two-port is unconditionally stable."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise ValueError(f"s must have shape (N, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("s holds a non-finite value")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]

    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise ValueError("mu is undefined where S12*S21 and S22 - Delta*conj(S11) are both zero")
    return (1 - np.abs(s11) ** 2) / denominator


def mu_min(freq, s, f_low, f_high):
    """Least mu over f_low to f_high, edges included."""
    freq = _scale("freq", freq)
    factor = mu(s)
    if factor.size != freq.size:
        raise ValueError(f"s has {factor.size} points but freq has {freq.size}")
    return float(np.min(_band(freq, factor, f_low, f_high)))


# noise figure

def noise_density(onoise_spectrum):
    """V^2/Hz from ngspice's onoise_spectrum, which is in V/sqrt(Hz)."""
    spectrum = np.asarray(onoise_spectrum, dtype=float)
    if spectrum.size == 0 or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ValueError("onoise_spectrum must be finite, non-negative and not empty")
    return spectrum ** 2


def nf_db(s_out, h, r_source=50.0, t0=T0):
    """Noise figure in dB from a .noise run with noiseless source and load resistors.

    s_out is the output noise density in V^2/Hz (see noise_density) and h the gain
    from the source's EMF to the output in the same run. T0 is the 290 K of the
    noise figure's definition, whatever the circuit temperature.
    """
    s_out = np.asarray(s_out, dtype=float)
    h = np.asarray(h)
    if s_out.size == 0 or h.size == 0:
        raise ValueError("s_out and h must not be empty")
    if not (np.all(np.isfinite(s_out)) and np.all(np.isfinite(h))):
        raise ValueError("s_out or h holds a non-finite value")
    if s_out.shape != h.shape and s_out.size != 1 and h.size != 1:
        raise ValueError(f"s_out has shape {s_out.shape} but h has {h.shape}")
    if np.any(s_out <= 0):
        raise ValueError("s_out is not positive, so the run either lost its noise sources or is not a V^2/Hz density")
    if np.any(np.abs(h) == 0):
        raise ValueError("h is zero, so the input-referred noise is undefined")
    r_source = _number("r_source", r_source)
    t0 = _number("t0", t0)

    factor = 1 + s_out / (np.abs(h) ** 2 * 4 * BOLTZMANN * t0 * r_source)
    result = 10 * np.log10(factor)
    return float(result) if result.ndim == 0 else result


# wake-up envelope

def _periodic_grid(t, v, period, periods):
    """v on a uniform grid with a whole number of points per period, and the window's width in points."""
    if t.size < 2:
        raise ValueError("t needs at least two points")
    points = math.ceil(period / np.median(np.diff(t)))
    if points < 8:
        raise ValueError(f"time step too coarse for {1 / period:g} Hz ({points} points a period, need 8)")
    step = period / points
    count = int(math.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    width = int(periods) * points
    if count < width:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is shorter than the {periods}-period window")
    grid = t[0] + step * np.arange(count)
    return grid, np.interp(grid, t, v), step, width


def envelope(t, v, f0, periods=4):
    """Peak amplitude of the tone at f0 in v(t).

    The waveform is resampled linearly onto a uniform grid with a whole number of
    points per period, mixed down by exp(-j*2*pi*f0*t) and averaged over a sliding
    window of exactly `periods` periods (4 periods is 1.64 ns at 2.44 GHz). A whole
    number of periods nulls DC and every harmonic of f0. Each amplitude is dated at
    the centre of its window, so the record loses half a window at each end.
    """
    t, v = _pair("t", t, "v", v, complex_ok=False)
    f0 = _number("f0", f0)
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")
    period = 1 / f0

    grid, samples, step, width = _periodic_grid(t, v, period, periods)

    # mix down and average
    baseband = samples * np.exp(-2j * np.pi * f0 * (grid - t[0]))
    total = np.concatenate([[0], np.cumsum(baseband)])
    mean = (total[width:] - total[:-width]) / width

    times = grid[:mean.size] + (width - 1) * step / 2
    return times, 2 * np.abs(mean)


def settling_time(t, amplitude, final, t_start, band_db=1.0):
    """Time from t_start until amplitude last enters final +- band_db and stays there."""
    if final is None:
        raise ValueError("final level is missing")
    final = _number("final", final)
    t_start = _number("t_start", t_start, positive=False)
    band_db = _number("band_db", band_db)
    t, amplitude = _pair("t", t, "amplitude", amplitude, complex_ok=False)
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start = {t_start:g} lies outside the record ({t[0]:g} to {t[-1]:g})")

    after = t >= t_start
    t, amplitude = t[after], amplitude[after]
    low = final * 10 ** (-band_db / 20)
    high = final * 10 ** (band_db / 20)
    inside = (amplitude >= low) & (amplitude <= high)
    if not np.any(inside):
        raise ValueError(f"amplitude never enters {final:g} +- {band_db:g} dB after {t_start:g} s")
    if not inside[-1]:
        raise ValueError(f"amplitude is outside {final:g} +- {band_db:g} dB at the end of the record")

    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0.0

    # crossing of the edge that the last outside point lay beyond
    last = outside[-1]
    edge = high if amplitude[last] > high else low
    fraction = (edge - amplitude[last]) / (amplitude[last + 1] - amplitude[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_start)


def window_level(t, amplitude, t_from, t_to):
    """Mean amplitude over t_from to t_to and its drift in dB across the window.

    The drift is the straight-line fit over the window, taken as the dB ratio of its
    value at the end to its value at the start.
    """
    t, amplitude = _pair("t", t, "amplitude", amplitude, complex_ok=False)
    t_from = _number("t_from", t_from, positive=False)
    t_to = _number("t_to", t_to, positive=False)
    if t_to <= t_from:
        raise ValueError(f"window is empty ({t_from:g} to {t_to:g})")

    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {t_from:g} and {t_to:g}")
    t, amplitude = t[inside], amplitude[inside]

    mean = np.trapezoid(amplitude, t) / (t[-1] - t[0])
    slope, offset = np.polyfit(t, amplitude, 1)
    start, end = offset + slope * t[0], offset + slope * t[-1]
    if start <= 0 or end <= 0 or mean <= 0:
        raise ValueError("level in the window is not positive, so it has no drift in dB")
    return float(mean), float(20 * np.log10(end / start))


def edge_time(t, v, level, rising, after=-math.inf, name="signal"):
    """First time after `after` that v passes level in the given direction, interpolated."""
    t, v = _pair("t", t, name, v, complex_ok=False)
    side = v > level if rising else v < level
    found = np.nonzero(side & (t > after))[0]
    if found.size == 0 or found[0] == 0 or side[found[0] - 1]:
        raise ValueError(f"{name} never {'rises' if rising else 'falls'} through {level:g} after {after:g} s")
    i = found[0]
    return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def mode_edge(t, hg, vdd):
    """Time of the one hg edge of a mode-change run and whether it rises."""
    t, hg = _pair("t", t, "hg", hg, complex_ok=False)
    if abs(hg[-1] - hg[0]) < vdd / 2:
        raise ValueError("hg ends where it started, so the run holds no mode change")
    rising = bool(hg[-1] > hg[0])
    return edge_time(t, hg, vdd / 2, rising, t[0], "hg"), rising


def awake_gain(folder, vdd):
    """Voltage gain from the AC run at the awake operating point (op.dat, final.dat), EMF to load."""
    require_released(os.path.join(folder, "op.dat"), vdd)
    _, final = read_wrdata(os.path.join(folder, "final.dat"), [("out", True)])
    return 2 * abs(final["out"][0])


def require_released(path, vdd):
    """Read the byp level that a deck wrote from its operating point, and fail unless it is low.

    An AC run sees no clock edge, so the sequencer's byp register takes whatever
    state the DC solution finds; the benches set it released by .nodeset and
    refuse a run where that did not hold.
    """
    vdd = _number("vdd", vdd)
    _, values = read_wrdata(path, [("byp", False)])
    byp = float(values["byp"][0])
    if byp > 0.1 * vdd:
        raise ValueError(f"byp is at {byp:.3f} V of {vdd:.2f} V, not released")
    return byp


def baseband_peak(t, v, f0, t_start, periods=1):
    """Value of largest magnitude in the baseband of v(t) from t_start on, with its sign.

    The baseband is the sliding mean of v over exactly `periods` periods of f0, on a
    uniform grid with a whole number of points per period, which nulls the tone and
    every harmonic of it. Each mean is dated at the centre of its window. One period
    (0.41 ns at 2.44 GHz) smooths a fast step least.
    """
    t, v = _pair("t", t, "v", v, complex_ok=False)
    f0 = _number("f0", f0)
    t_start = _number("t_start", t_start, positive=False)
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")
    period = 1 / f0

    grid, samples, step, width = _periodic_grid(t, v, period, periods)

    # sliding mean
    total = np.concatenate([[0], np.cumsum(samples)])
    mean = (total[width:] - total[:-width]) / width
    times = grid[:mean.size] + (width - 1) * step / 2

    if not t[0] <= t_start <= times[-1]:
        raise ValueError(f"t_start = {t_start:g} leaves no whole window in the record ({t[0]:g} to {t[-1]:g})")
    mean = mean[times >= t_start]
    return float(mean[np.argmax(np.abs(mean))])


def tone_amplitudes(t, v, frequencies, t_from, t_to):
    """Amplitude of v at each frequency over [t_from, t_to], on a uniform grid.

    Every frequency must fit a whole number of cycles in the window, so that
    the tones do not leak into each other's bins.
    """
    t, v = _pair("t", t, "v", v, complex_ok=False)
    t_from = _number("t_from", t_from, positive=False)
    t_to = _number("t_to", t_to)
    if t_to <= t_from:
        raise ValueError(f"window is empty ({t_from:g} to {t_to:g})")
    inside = (t >= t_from - 1e-15) & (t < t_to - 1e-15)
    t, v = t[inside], v[inside]
    if t.size < 16:
        raise ValueError("fewer than 16 points in the window")
    step = np.diff(t)
    if np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise ValueError("the grid is not uniform; linearize the waveform first")
    span = t.size * step.mean()
    amplitudes = []
    for f in frequencies:
        f = _number("frequency", f)
        cycles = f * span
        if abs(cycles - round(cycles)) > 1e-3:
            raise ValueError(f"{f:g} Hz makes {cycles:.4f} cycles in the window, not a whole number")
        if f >= 0.5 / step.mean():
            raise ValueError(f"{f:g} Hz is above the grid's Nyquist frequency")
        amplitudes.append(2 * abs(np.mean(v * np.exp(-2j * np.pi * f * t))))
    return np.array(amplitudes)


def iip3_dbm(p_in_dbm, fundamental, intermod):
    """Input IP3 from the tones' level and the output amplitudes of a fundamental and its IM3."""
    fundamental = _number("fundamental", fundamental)
    intermod = _number("intermod", intermod)
    p_in_dbm = _number("p_in_dbm", p_in_dbm, positive=False)
    return p_in_dbm + 10 * math.log10(fundamental / intermod)


def excursion(t, v, f0, t_edge, before, after, periods=1):
    """Largest deviation of the baseband of v(t) from its level just before t_edge, with its sign.

    The baseband is the sliding mean of v over exactly `periods` periods of f0,
    as in baseband_peak. Its level is the mean over [t_edge - before, t_edge),
    and the deviation is searched over [t_edge, t_edge + after].
    """
    t, v = _pair("t", t, "v", v, complex_ok=False)
    f0 = _number("f0", f0)
    t_edge = _number("t_edge", t_edge, positive=False)
    before = _number("before", before)
    after = _number("after", after)
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")

    grid, samples, step, width = _periodic_grid(t, v, 1 / f0, periods)
    total = np.concatenate([[0], np.cumsum(samples)])
    mean = (total[width:] - total[:-width]) / width
    times = grid[:mean.size] + (width - 1) * step / 2

    if t_edge - before < times[0] or t_edge + after > times[-1]:
        raise ValueError(f"{t_edge - before:g} to {t_edge + after:g} s leaves the record's whole windows "
                         f"({times[0]:g} to {times[-1]:g})")
    ahead = (times >= t_edge - before) & (times < t_edge)
    behind = (times >= t_edge) & (times <= t_edge + after)
    if np.count_nonzero(ahead) < 2 or np.count_nonzero(behind) < 2:
        raise ValueError("fewer than two baseband points before or after the edge")
    deviation = mean[behind] - np.mean(mean[ahead])
    return float(deviation[np.argmax(np.abs(deviation))])
