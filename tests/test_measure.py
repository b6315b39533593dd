import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

# the package is used from the checkout, not installed
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from siewake import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
Z0 = 50.0
F0 = 2.44e9


def two_runs(z, emf=1.0):
    """Port voltages of both runs for an (N, 2, 2) Z matrix with z0 terminations."""
    loaded = z + Z0 * np.eye(2)
    v1a, v2a = (z @ np.linalg.solve(loaded, [[emf], [0]]))[:, :, 0].T
    v1b, v2b = (z @ np.linalg.solve(loaded, [[0], [emf]]))[:, :, 0].T
    return v1a, v2a, v1b, v2b


def tone(amplitude, seed=1, stop=300e-9, step=10e-12):
    """Tone at F0 on a jittered 10 ps grid, with amplitude(t) in peak volts."""
    rng = np.random.default_rng(seed)
    count = int(round(stop / step))
    t = step * (np.arange(count) + rng.uniform(-0.3, 0.3, count))
    t[0] = 0
    return t, amplitude(t) * np.sin(2 * np.pi * F0 * t + 0.3)


# ngspice files

def test_read_wrdata_complex():
    scale, vectors = measure.read_wrdata(CASES / "wrdata_ac.dat", [("in", True), ("out", True)])
    load = 1 / (1 / 50 + 2j * np.pi * scale * 1e-12)
    assert scale == pytest.approx([1e9, 1.5e9, 2e9])
    assert vectors["in"] == pytest.approx(np.ones(3))
    assert vectors["out"] == pytest.approx(load / (50 + load), rel=1e-7)


def test_read_wrdata_real(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text("0 1 0 -2\n1e-9 1.5 1e-9 -2.5\n\n2e-9 2 2e-9 -3\n")
    scale, vectors = measure.read_wrdata(path, [("a", False), ("b", False)])
    assert scale == pytest.approx([0, 1e-9, 2e-9])
    assert vectors["a"] == pytest.approx([1, 1.5, 2])
    assert vectors["b"] == pytest.approx([-2, -2.5, -3])


@pytest.mark.parametrize("text, names", [
    ("", [("a", False)]),
    ("\n  \n", [("a", False)]),
    ("1 2\n2 x3\n", [("a", False)]),
    ("1 2\n2 3 4\n", [("a", False)]),
    ("1 2 1 3\n", [("a", False)]),
    ("1 2\n3 4\n2 5\n", [("a", False)]),
    ("1 2\n2 nan\n", [("a", False)]),
    ("1 2 3 1 4\n2 5 6 2 7\n", [("a", False), ("b", True)]),
    ("1 2\n", []),
    ("1 2 1 3\n", [("a", False), ("a", False)]),
    ("1 2 3\n", [("a", "yes")]),
])
def test_read_wrdata_rejects(tmp_path, text, names):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, names)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.dat", [("a", False)])


# S-parameters

def test_series_rlc_to_ground():
    resistance, inductance, capacitance = 20.0, 5e-9, 1e-12
    resonance = 1 / (2 * np.pi * math.sqrt(inductance * capacitance))
    freq = np.array([1e9, resonance, 3e9, 5e9])
    omega = 2 * np.pi * freq
    z = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)

    # z from port 1 to ground, port 2 sees only its own termination
    emf = 2.0
    v1a = emf * z / (z + Z0)
    v2b = emf * Z0 / (2 * Z0)
    zero = np.zeros(freq.size)
    s = measure.s_parameters(v1a, zero, zero, v2b + zero, emf=emf)

    expected = (z - Z0) / (z + Z0)
    assert np.abs(s[:, 0, 0]) == pytest.approx(np.abs(expected), rel=1e-12)
    assert np.angle(s[:, 0, 0]) == pytest.approx(np.angle(expected), abs=1e-12)
    assert s[1, 0, 0] == pytest.approx(-30 / 70)
    assert np.abs(s[:, 1, 0]).max() == 0 and np.abs(s[:, 0, 1]).max() == 0
    assert np.abs(s[:, 1, 1]).max() == pytest.approx(0, abs=1e-15)


def test_series_element_between_ports():
    freq = np.array([1e9, 2.44e9, 4e9])
    series = 30 + 1j * 2 * np.pi * freq * 3e-9
    current = 1 / (2 * Z0 + series)
    s = measure.s_parameters(1 - Z0 * current, Z0 * current, Z0 * current, 1 - Z0 * current)

    assert s[:, 0, 0] == pytest.approx(series / (series + 2 * Z0), rel=1e-12)
    assert s[:, 1, 0] == pytest.approx(2 * Z0 / (series + 2 * Z0), rel=1e-12)
    assert s[:, 0, 1] == pytest.approx(s[:, 1, 0], rel=1e-12)


def test_nonreciprocal_two_port():
    # unequal S11, S22, S21 and S12, so a swapped port or run shows
    z = np.array([[[80 + 10j, 5 - 2j], [300 - 40j, 30 + 25j]],
                  [[60 - 30j, 2 + 1j], [150 + 90j, 45 - 5j]]])
    s = measure.s_parameters(*two_runs(z, emf=1.5), emf=1.5)
    identity = np.eye(2)
    expected = np.array([(m - Z0 * identity) @ np.linalg.inv(m + Z0 * identity) for m in z])
    assert s == pytest.approx(expected, rel=1e-12)

    network = measure.network([1e9, 2e9], s)
    assert network.s == pytest.approx(expected, rel=1e-12)
    assert network.z0 == pytest.approx(np.full((2, 2), Z0))


def test_s_parameters_reject_mismatch():
    with pytest.raises(ValueError):
        measure.s_parameters([0.5, 0.5], [0.1, 0.1], [0.1], [0.5, 0.5])
    with pytest.raises(ValueError):
        measure.s_parameters([0.5, np.nan], [0.1, 0.1], [0.1, 0.1], [0.5, 0.5])


# band figures

@pytest.mark.parametrize("order", [1, -1])
def test_s11_max_db_worst_in_band(order):
    freq = np.array([2.38e9, 2.40e9, 2.44e9, 2.48e9, 2.50e9])
    magnitude = np.array([0.9, 0.5, 0.1, 0.2, 0.9])
    magnitude[1:4] = magnitude[1:4][::order]
    s11 = magnitude * np.exp(1j * np.linspace(0, 3, 5))
    assert measure.s11_max_db(freq, s11, 2.40e9, 2.48e9) == pytest.approx(20 * math.log10(0.5))


def test_s11_max_db_interpolates_edges():
    freq = np.array([2.38e9, 2.42e9, 2.46e9, 2.50e9])
    assert measure.s11_max_db(freq, [0.6, 0.2, 0.1, 0.1], 2.40e9, 2.48e9) == pytest.approx(20 * math.log10(0.4))
    assert measure.s11_max_db(freq, [0.1, 0.1, 0.2, 0.6], 2.40e9, 2.48e9) == pytest.approx(20 * math.log10(0.4))


@pytest.mark.parametrize("f_low, f_high", [(2.41e9, 2.43e9), (2.30e9, 2.48e9), (2.40e9, 2.60e9), (2.48e9, 2.40e9)])
def test_band_rejects(f_low, f_high):
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    with pytest.raises(ValueError):
        measure.s11_max_db(freq, [0.1, 0.2, 0.3], f_low, f_high)
    with pytest.raises(ValueError):
        measure.mu_min(freq, np.full((3, 2, 2), 0.1 + 0j), f_low, f_high)


def test_s21_db_at():
    freq = np.array([2.0e9, 2.4e9, 2.5e9])
    s21 = np.array([1.0, 2.0, 4.0]) * np.exp(1j * np.array([0, 2, 4]))
    assert measure.s21_db_at(freq, s21, 2.44e9) == pytest.approx(20 * math.log10(2.8))
    assert measure.s21_db_at(freq, s21, 2.0e9) == pytest.approx(0, abs=1e-12)
    with pytest.raises(ValueError):
        measure.s21_db_at(freq, s21, 2.6e9)
    with pytest.raises(ValueError):
        measure.s21_db_at(freq, s21[:2], 2.44e9)


def test_s21_shift_db_sign_and_size():
    band = np.array([2.40e9, 2.44e9, 2.48e9])
    s21 = np.array([3.0, 4.0, 5.0]) * np.exp(1j * np.array([0.3, 1.1, 2.0]))
    point = np.array([2.44e9])
    reference = np.array([2.0j])
    # twice the reference's magnitude reads +6 dB, and the swapped pair -6 dB
    assert measure.s21_shift_db(band, s21, point, reference, 2.44e9) == pytest.approx(20 * math.log10(2))
    assert measure.s21_shift_db(point, reference, band, s21, 2.44e9) == pytest.approx(-20 * math.log10(2))
    assert measure.s21_shift_db(band, s21, band, s21, 2.44e9) == pytest.approx(0, abs=1e-12)


def test_s21_shift_db_rejects():
    band = np.array([2.40e9, 2.44e9, 2.48e9])
    s21 = np.array([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        measure.s21_shift_db(band, s21, np.array([]), np.array([]), 2.44e9)
    with pytest.raises(ValueError):
        measure.s21_shift_db(band, s21, np.array([2.40e9]), np.array([1.0]), 2.44e9)
    with pytest.raises(ValueError):
        measure.s21_shift_db(band, s21, np.array([2.44e9]), np.array([np.nan]), 2.44e9)
    with pytest.raises(ValueError):
        measure.s21_shift_db(band, s21, np.array([2.44e9]), np.array([0.0]), 2.44e9)


def test_mu_known_value():
    s = np.array([[[0.5j, 0.1], [2.0, 0.3]]])
    assert measure.mu(s)[0] == pytest.approx(0.75 / (math.hypot(0.225, 0.1) + 0.2), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_worst_in_band(order):
    # with S11 = S22 = 0, mu is 1/|S12*S21|
    freq = np.array([0.05e9, 0.1e9, 5e9, 10e9, 12e9])
    gain = np.array([20.0, 12.5, 5.0, 8.0, 20.0])
    gain[1:4] = gain[1:4][::order]
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 0, 1], s[:, 1, 0] = 0.1, gain * np.exp(1j * np.arange(5))
    assert measure.mu_min(freq, s, 0.1e9, 10e9) == pytest.approx(0.8)


# noise figure

def pad_deck(loss, temperature):
    """Matched 50 ohm pi pad of power loss `loss` between noiseless source and load."""
    ratio = math.sqrt(loss)
    shunt = Z0 * (ratio + 1) / (ratio - 1)
    series = Z0 * (ratio ** 2 - 1) / (2 * ratio)
    return f"""matched pad noise figure
vs src 0 dc 0 ac 1
rs src in {Z0} noisy=0
rp1 in 0 {shunt:.9g}
rser in out {series:.9g}
rp2 out 0 {shunt:.9g}
rl out 0 {Z0} noisy=0
.temp {temperature}
.control
set num_threads=1
ac lin 1 {F0} {F0}
wrdata gain.dat v(out)
noise v(out) vs lin 1 {F0} {F0}
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("loss, temperature, expected", [
    (4.0, 16.85, 10 * math.log10(4)),
    (4.0, 27.0, 10 * math.log10(1 + 3 * 300.15 / 290)),
    (2.0, 85.0, 10 * math.log10(1 + 1 * 358.15 / 290)),
])
def test_nf_of_matched_pad(tmp_path, loss, temperature, expected):
    (tmp_path / "pad.sp").write_text(pad_deck(loss, temperature))
    result = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    _, gain = measure.read_wrdata(tmp_path / "gain.dat", [("out", True)])
    _, noise = measure.read_wrdata(tmp_path / "noise.dat", [("onoise", False)])
    assert np.abs(gain["out"]) == pytest.approx([1 / (2 * math.sqrt(loss))], rel=1e-6)

    figure = measure.nf_db(measure.noise_density(noise["onoise"]), gain["out"])
    assert figure == pytest.approx([expected], abs=0.01)
    if temperature == 85.0:
        assert round(float(figure[0]), 2) == 3.49


def test_nf_db_rejects():
    with pytest.raises(ValueError):
        measure.nf_db(-1e-18, 0.25)
    with pytest.raises(ValueError):
        measure.nf_db(0.0, 0.25)
    with pytest.raises(ValueError):
        measure.nf_db(1e-18, 0)
    with pytest.raises(ValueError):
        measure.nf_db([1e-18, 2e-18], [0.25, 0.25, 0.25])
    with pytest.raises(ValueError):
        measure.nf_db(np.nan, 0.25)
    with pytest.raises(ValueError):
        measure.nf_db([], 0.25)
    with pytest.raises(ValueError):
        measure.noise_density([-1e-9])


# envelope and settling

def test_envelope_of_steady_tone():
    t, v = tone(lambda t: np.full(t.size, 0.01), stop=50e-9)
    times, amplitude = measure.envelope(t, v + 0.3, F0)
    assert amplitude == pytest.approx(np.full(amplitude.size, 0.01), rel=5e-3)
    assert times[0] == pytest.approx(2 / F0, rel=0.02)


def test_envelope_rejects():
    t = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ValueError):
        measure.envelope(t, np.sin(t)[:-1], F0)
    with pytest.raises(ValueError):
        measure.envelope(t[::10], np.sin(t[::10]), F0)
    with pytest.raises(ValueError):
        measure.envelope(t[:100], np.sin(t[:100]), F0, periods=8)


def wake(shape, start=50e-9, tau=20e-9, final=0.01):
    t, v = tone(lambda t: final * np.where(t > start, shape(np.maximum(t - start, 0) / tau), 0))
    return measure.envelope(t, v, F0)


def test_settling_of_exponential():
    times, amplitude = wake(lambda x: 1 - np.exp(-x))
    expected = 20e-9 * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert measure.settling_time(times, amplitude, 0.01, 50e-9) == pytest.approx(expected, rel=0.02)


def test_settling_from_above_after_overshoot():
    def shape(x):
        return 1 + 0.5 * np.exp(-x) - 1.5 * np.exp(-4 * x)

    # passes through the band on the way up, so only the last entry counts
    expected = 20e-9 * brentq(lambda x: shape(x) - 10 ** (1 / 20), 1.0, 5.0)
    times, amplitude = wake(shape)
    assert expected > 20e-9 * 1.2
    assert measure.settling_time(times, amplitude, 0.01, 50e-9) == pytest.approx(expected, rel=0.02)


def test_settling_rejects():
    times, amplitude = wake(lambda x: 1 - np.exp(-x))
    with pytest.raises(ValueError, match="never enters"):
        measure.settling_time(times, amplitude, 0.03, 50e-9)
    for final in (None, 0.0, -0.01, np.nan):
        with pytest.raises(ValueError):
            measure.settling_time(times, amplitude, final, 50e-9)

    # settles, then leaves the band before the end
    times, amplitude = wake(lambda x: 1 - np.exp(-x) + np.where(x > 10, 0.1 * (x - 10), 0))
    with pytest.raises(ValueError, match="at the end"):
        measure.settling_time(times, amplitude, 0.01, 50e-9)


@pytest.mark.parametrize("start, end", [(1.0, 1.1), (1.1, 1.0)])
def test_window_level(start, end):
    t = np.linspace(0, 200e-9, 2001)
    amplitude = np.interp(t, [50e-9, 150e-9], [start, end])
    mean, drift = measure.window_level(t, amplitude, 50e-9, 150e-9)
    assert mean == pytest.approx(1.05, rel=1e-9)
    assert drift == pytest.approx(20 * math.log10(end / start), rel=1e-9)


def test_window_level_rejects():
    t = np.linspace(0, 200e-9, 21)
    with pytest.raises(ValueError):
        measure.window_level(t, np.ones(21), 101e-9, 109e-9)
    with pytest.raises(ValueError):
        measure.window_level(t, np.ones(21), 150e-9, 50e-9)
    with pytest.raises(ValueError):
        measure.window_level(t, np.ones(20), 50e-9, 150e-9)


def test_require_released(tmp_path):
    released = tmp_path / "released.dat"
    released.write_text(" 0.00000000e+00  7.49e-09 \n")
    assert measure.require_released(str(released), 1.8) == pytest.approx(7.49e-9)

    held = tmp_path / "held.dat"
    held.write_text(" 0.00000000e+00  1.79999 \n")
    with pytest.raises(ValueError, match="not released"):
        measure.require_released(str(held), 1.8)

    # just above a tenth of the supply fails, just below passes
    edge = tmp_path / "edge.dat"
    edge.write_text(" 0.0  0.181 \n")
    with pytest.raises(ValueError, match="not released"):
        measure.require_released(str(edge), 1.8)
    edge.write_text(" 0.0  0.179 \n")
    measure.require_released(str(edge), 1.8)

    with pytest.raises(ValueError):
        measure.require_released(str(tmp_path / "missing.dat"), 1.8)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.0  low \n")
    with pytest.raises(ValueError):
        measure.require_released(str(garbled), 1.8)


# wake-up output step

def stepped_tone(seed=2):
    """30 mV tone with a 0.3 V bump before 40 ns, a -0.2 V step decaying from 50 ns and a 0.12 V pulse at 150 ns."""
    t, v = tone(lambda t: np.full(t.size, 0.03), seed=seed)
    bump = np.where((t > 10e-9) & (t < 30e-9), 0.3, 0)
    step = np.where(t > 50e-9, -0.2 * np.exp(-np.maximum(t - 50e-9, 0) / 100e-9), 0)
    pulse = 0.12 * np.exp(-(((t - 150e-9) / 5e-9) ** 2))
    return t, v + bump + step + pulse


def test_baseband_peak_of_step():
    t, v = stepped_tone()
    # a one-period mean of the decay is its value half a period in, 0.2% low
    assert measure.baseband_peak(t, v, F0, 40e-9) == pytest.approx(-0.2 * (1 - 0.5 / (F0 * 100e-9)), rel=2e-3)

    # the bump before t_start counts once t_start lies ahead of it
    assert measure.baseband_peak(t, v, F0, 5e-9) == pytest.approx(0.3, rel=2e-3)


def test_baseband_peak_removes_tone():
    t, v = tone(lambda t: np.full(t.size, 0.05), stop=50e-9)
    assert measure.baseband_peak(t, v, F0, 0) == pytest.approx(0, abs=5e-4)
    assert measure.baseband_peak(t, v + 0.01, F0, 0, periods=4) == pytest.approx(0.01, abs=2e-4)


def test_baseband_peak_rejects():
    t, v = stepped_tone()
    with pytest.raises(ValueError):
        measure.baseband_peak(t, v[:-1], F0, 40e-9)
    with pytest.raises(ValueError):
        measure.baseband_peak(t, np.where(t > 60e-9, np.nan, v), F0, 40e-9)
    with pytest.raises(ValueError):
        measure.baseband_peak(t[::50], v[::50], F0, 40e-9)
    with pytest.raises(ValueError):
        measure.baseband_peak(t, v, F0, t[-1] + 1e-9)
    with pytest.raises(ValueError):
        measure.baseband_peak(t, v, F0, -1e-9)
    with pytest.raises(ValueError):
        measure.baseband_peak([], [], F0, 0)
    with pytest.raises(ValueError):
        measure.baseband_peak(t, v, None, 40e-9)
    with pytest.raises(ValueError):
        measure.baseband_peak(t, v.astype(str), F0, 40e-9)


# two-tone measurement

def test_tone_amplitudes_of_a_known_signal():
    t = np.arange(0, 300e-9, 4e-12)
    v = 0.3 * np.cos(2 * np.pi * 2.44e9 * t) + 0.2 * np.sin(2 * np.pi * 2.45e9 * t + 1) \
        + 3e-3 * np.cos(2 * np.pi * 2.43e9 * t + 2)
    amplitudes = measure.tone_amplitudes(t, v, [2.43e9, 2.44e9, 2.45e9, 2.46e9], 100e-9, 300e-9)
    assert amplitudes == pytest.approx([3e-3, 0.3, 0.2, 0.0], abs=1e-9)


def test_tone_amplitudes_refuses_bad_windows():
    t = np.arange(0, 300e-9, 4e-12)
    v = np.cos(2 * np.pi * 2.44e9 * t)
    with pytest.raises(ValueError):
        measure.tone_amplitudes(t, v, [2.441e9], 100e-9, 300e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitudes(np.sort(np.random.default_rng(1).uniform(0, 300e-9, t.size)), v,
                                [2.44e9], 100e-9, 300e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitudes(t, v, [2.44e9], 300e-9, 100e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitudes(t, v[:-1], [2.44e9], 100e-9, 300e-9)


def test_iip3_from_a_cubic():
    # y = x - x^3/30: with two tones of amplitude a, each fundamental is
    # a - (9/4) a^3/30 and each IM3 (3/4) a^3/30, and the input IP3 amplitude
    # is sqrt(4/3 * 30) = 6.32 V, or 26.0 dBm available from 50 ohm
    a = 0.05
    t = np.arange(0, 300e-9, 4e-12)
    x = a * np.cos(2 * np.pi * 2.44e9 * t) + a * np.cos(2 * np.pi * 2.45e9 * t)
    y = x - x ** 3 / 30
    low, f1, f2, high = measure.tone_amplitudes(t, y, [2.43e9, 2.44e9, 2.45e9, 2.46e9], 100e-9, 300e-9)
    p_in = 10 * math.log10(a ** 2 / (8 * 50) / 1e-3)
    expected = 10 * math.log10(4 / 3 * 30 / (8 * 50) / 1e-3)
    assert measure.iip3_dbm(p_in, (f1 + f2) / 2, (low + high) / 2) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ValueError):
        measure.iip3_dbm(p_in, f1, 0.0)


# edges and the awake level

def test_edge_time_of_a_ramp_both_ways():
    t = np.linspace(0, 10e-9, 101)
    v = np.interp(t, [0, 2e-9, 3e-9, 6e-9, 7e-9], [0, 0, 1.8, 1.8, 0])
    assert measure.edge_time(t, v, 0.9, rising=True) == pytest.approx(2.5e-9, rel=1e-6)
    assert measure.edge_time(t, v, 0.9, rising=False, after=3e-9) == pytest.approx(6.5e-9, rel=1e-6)
    assert measure.edge_time(t, v, 0.45, rising=False, after=3e-9) == pytest.approx(6.75e-9, rel=1e-6)
    with pytest.raises(ValueError):
        measure.edge_time(t, v, 0.9, rising=True, after=3e-9)
    with pytest.raises(ValueError):
        measure.edge_time(t, np.full(t.size, 1.8), 0.9, rising=False)
    with pytest.raises(ValueError):
        measure.edge_time(t, v[:-1], 0.9, rising=True)


def write_awake(folder, byp, out):
    (folder / "op.dat").write_text(f" 0.000000e+00  {byp:e}\n")
    (folder / "final.dat").write_text(f" 2.440000e+09  {out.real:e}  {out.imag:e}\n")


def test_awake_gain_reads_the_ac_level(tmp_path):
    write_awake(tmp_path, 1e-6, 1.5 - 2j)
    assert measure.awake_gain(str(tmp_path), 1.8) == pytest.approx(5.0)


def test_awake_gain_refuses_a_set_register_or_missing_run(tmp_path):
    write_awake(tmp_path, 1.7, 1.5 - 2j)
    with pytest.raises(ValueError):
        measure.awake_gain(str(tmp_path), 1.8)
    (tmp_path / "op.dat").unlink()
    with pytest.raises(ValueError):
        measure.awake_gain(str(tmp_path), 1.8)


# gate kick at an edge

def kicked_tone(size, sign=1.0):
    """0.7 V with a tone, a kick of size at 100 ns that decays in 5 ns, and a slow
    settling of 0.1 V of the other sign after it."""
    t, v = tone(lambda t: np.full(t.size, 0.05), stop=200e-9)
    after = np.clip(t - 100e-9, 0, None)
    kick = np.where(t >= 100e-9, sign * size * np.exp(-after / 5e-9), 0)
    drift = np.where(t >= 100e-9, -sign * 0.1 * (1 - np.exp(-after / 40e-9)), 0)
    return t, 0.7 + v + kick + drift


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excursion_of_a_kick_both_ways(sign):
    t, v = kicked_tone(0.036, sign)
    # the first whole period after the edge reads the decay half a period in,
    # less the slow move's start there
    half = 0.5 / F0
    kick = measure.excursion(t, v, F0, 100e-9, 10e-9, 3e-9)
    assert kick == pytest.approx(sign * (0.036 * math.exp(-half / 5e-9) - 0.1 * half / 40e-9), rel=0.01)

    # later the slow move of the other sign is the larger
    late = measure.excursion(t, v, F0, 100e-9, 10e-9, 95e-9)
    assert late == pytest.approx(-sign * 0.1 * (1 - math.exp(-95 / 40)), rel=0.02)


def test_excursion_picks_the_larger_deviation_in_both_orders():
    # a large kick ahead of the smaller slow move
    t, v = kicked_tone(0.2)
    half = 0.5 / F0
    assert measure.excursion(t, v, F0, 100e-9, 10e-9, 95e-9) == pytest.approx(
        0.2 * math.exp(-half / 5e-9) - 0.1 * half / 40e-9, rel=0.01)
    # and a small one ahead of the larger move, of the other sign
    t, v = kicked_tone(0.036)
    assert measure.excursion(t, v, F0, 100e-9, 10e-9, 95e-9) < -0.09


def test_excursion_reads_the_level_before_the_edge_only():
    t, v = kicked_tone(0.036)
    shifted = v + np.where(t < 50e-9, 0.5, 0)
    assert measure.excursion(t, shifted, F0, 100e-9, 10e-9, 3e-9) == pytest.approx(
        measure.excursion(t, v, F0, 100e-9, 10e-9, 3e-9), rel=1e-9)


def test_excursion_rejects():
    t, v = kicked_tone(0.036)
    with pytest.raises(ValueError):
        measure.excursion(t, v[:-1], F0, 100e-9, 10e-9, 3e-9)
    with pytest.raises(ValueError):
        measure.excursion(t, np.where(t > 60e-9, np.nan, v), F0, 100e-9, 10e-9, 3e-9)
    with pytest.raises(ValueError):
        measure.excursion(t, v, F0, 195e-9, 10e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.excursion(t, v, F0, 5e-9, 10e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.excursion(t, v, F0, 100e-9, 0, 20e-9)
    with pytest.raises(ValueError):
        measure.excursion(t, v, F0, 100e-9, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.excursion(t[::50], v[::50], F0, 100e-9, 10e-9, 3e-9)
    with pytest.raises(ValueError):
        measure.excursion([], [], F0, 100e-9, 10e-9, 3e-9)
    with pytest.raises(ValueError):
        measure.excursion(t, v, None, 100e-9, 10e-9, 3e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_mode_edge_both_ways(rising):
    t = np.linspace(0, 10e-9, 101)
    hg = np.where(t < 4e-9, 0.0, 1.8) if rising else np.where(t < 4e-9, 1.8, 0.0)
    edge, found_rising = measure.mode_edge(t, hg, 1.8)
    assert found_rising == rising
    assert 3.9e-9 < edge < 4.0e-9


def test_mode_edge_without_a_change_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.mode_edge(t, np.full_like(t, 1.8), 1.8)
