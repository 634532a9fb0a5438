# ---------------------------------------------------------------------------
# test_measure.py   margins, corners, noise, steps and gain
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from orpfe.measure import (MeasureError, cutoff, gain_at, integrate_psd, settle_time,
                           phase_margin, sine_amplitude, step_extrapolated)

F = np.logspace(0, 7, 281)


def pole(f, fp):
    return 1.0 / (1.0 + 1j * f / fp)


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

def test_margin_two_pole():
    a, f1, f2 = 1e4, 10.0, 2e5
    T = a * pole(F, f1) * pole(F, f2)

    # |T| = 1 is a quadratic in f^2
    x = max(np.roots([1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a ** 2]).real)
    fc = np.sqrt(x)
    expected = 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2))

    pm, ugf = phase_margin(F, T)
    assert expected == pytest.approx(65.5, abs=0.1)
    assert pm == pytest.approx(expected, abs=0.1)
    assert ugf == pytest.approx(fc, rel=0.002)


def test_margin_past_minus_180():
    T = 1e4 * pole(F, 1.0) * pole(F, 100.0) ** 2
    pm, ugf = phase_margin(F, T)

    fine = np.logspace(0, 7, 200001)
    k = np.argmin(np.abs(np.abs(1e4 * pole(fine, 1.0) * pole(fine, 100.0) ** 2) - 1))
    expected = 180 - np.degrees(np.arctan(fine[k]) + 2 * np.arctan(fine[k] / 100))
    assert expected < -20
    assert pm == pytest.approx(expected, abs=0.2)


def shaped_loop(phases):
    """|T| crosses 1 at 10**1.5, 10**3 and 10**4.5 with flat phase there."""
    x = np.log10(F)
    level = np.interp(x, [0, 2, 4, 5, 7], [1.5, -0.5, 0.5, -0.5, -2])
    phase = np.interp(x, [0, 1.2, 1.8, 2.7, 3.3, 4.2, 4.8, 7],
                      [-10, phases[0], phases[0], phases[1], phases[1],
                       phases[2], phases[2], -170])
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, pm_worst, ugf_worst", [
    ((-140, -100, -120), 40, 10 ** 1.5),
    ((-120, -100, -140), 40, 10 ** 4.5),
    ((-110, -150, -120), 30, 10 ** 3.0),
])
def test_margin_worst_crossing(phases, pm_worst, ugf_worst):
    pm, ugf = phase_margin(F, shaped_loop(phases))
    assert pm == pytest.approx(pm_worst, abs=1e-6)
    assert ugf == pytest.approx(ugf_worst, rel=1e-3)


def test_margin_no_crossing():
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(F, 1e4 * pole(F, 1e9))
    with pytest.raises(MeasureError):
        phase_margin(F, 0.5 * pole(F, 10.0))


def test_margin_positive_feedback():
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(F, -1e4 * pole(F, 10.0))


@pytest.mark.parametrize("f, T", [
    (F[::-1], 1e4 * pole(F, 10.0)),
    (F, np.where(F > 1e3, np.nan, 1e4 * pole(F, 10.0))),
    (F[:-1], 1e4 * pole(F, 10.0)),
    (np.zeros(0), np.zeros(0)),
])
def test_margin_garbled(f, T):
    with pytest.raises(MeasureError):
        phase_margin(f, T)


# ---------------------------------------------------------------------------
# Cut-off
# ---------------------------------------------------------------------------

def band_pass(f, gain=100.0, fl=5.0, fh=8e3):
    return gain * (1j * f / fl) * pole(f, fl) * pole(f, fh)


def test_cutoff_band_pass():
    ref = abs(band_pass(1e3))

    # |H|^2 = ref^2/2 is a quadratic in f^2
    a, b, g = 5.0 ** 2, 8e3 ** 2, 100.0
    half = ref ** 2 / 2
    roots = np.sort(np.roots([half, half * (a + b) - g ** 2 * b, half * a * b]).real)
    low, high = np.sqrt(roots)
    assert low == pytest.approx(5.0, rel=0.03)
    assert high == pytest.approx(8e3, rel=0.05)

    H = band_pass(F)
    assert cutoff(F, H, "low", ref) == pytest.approx(low, rel=0.003)
    assert cutoff(F, H, "high", ref) == pytest.approx(high, rel=0.003)
    assert cutoff(F, np.abs(H), "high", ref) == pytest.approx(high, rel=0.003)


def test_cutoff_no_crossing():
    high_pass = 100 * (1j * F / 5.0) * pole(F, 5.0)
    with pytest.raises(MeasureError, match="no high"):
        cutoff(F, high_pass, "high", 100.0)
    with pytest.raises(MeasureError, match="no low"):
        cutoff(F, 100 * pole(F, 1e3), "low", 100.0)
    with pytest.raises(MeasureError):
        cutoff(F, band_pass(F), "high", 1e3)
    with pytest.raises(MeasureError):
        cutoff(F, band_pass(F), "upper", 100.0)


# ---------------------------------------------------------------------------
# Integrated noise
# ---------------------------------------------------------------------------

NOISE_F = np.logspace(0, 5, 101)


def test_noise_white():
    rms = integrate_psd(NOISE_F, np.full(NOISE_F.size, 20e-9), 13.7, 7300.0)
    assert rms == pytest.approx(20e-9 * np.sqrt(7300.0 - 13.7), rel=1e-3)


def test_noise_flicker():
    k = 1e-12
    rms = integrate_psd(NOISE_F, np.sqrt(k / NOISE_F), 10.0, 1e4)
    assert rms == pytest.approx(np.sqrt(k * np.log(1e3)), rel=0.01)
    rms = integrate_psd(NOISE_F, np.sqrt(k / NOISE_F), 1.0, 1e5)
    assert rms == pytest.approx(np.sqrt(k * np.log(1e5)), rel=0.01)


def test_noise_white_and_flicker():
    white, k = 20e-9, 1e-12
    density = np.sqrt(white ** 2 + k / NOISE_F)
    expected = np.sqrt(white ** 2 * (1e4 - 10.0) + k * np.log(1e3))
    assert integrate_psd(NOISE_F, density, 10.0, 1e4) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("f1, f2, density", [
    (1e4, 10.0, np.full(NOISE_F.size, 1e-8)),
    (10.0, 10.0, np.full(NOISE_F.size, 1e-8)),
    (0.5, 1e4, np.full(NOISE_F.size, 1e-8)),
    (10.0, 2e5, np.full(NOISE_F.size, 1e-8)),
    (10.0, 1e4, np.full(NOISE_F.size, -1e-8)),
    (10.0, 1e4, np.full(NOISE_F.size - 1, 1e-8)),
])
def test_noise_bad_input(f1, f2, density):
    with pytest.raises(MeasureError):
        integrate_psd(NOISE_F, density, f1, f2)


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

T_EDGE = 200e-6


def step_record(height, tau=5e-3, baseline=0.6, drift=0.0):
    rng = np.random.default_rng(7)
    # crowd the samples into the positive halves of the ripple before the edge
    crowd = np.concatenate((rng.uniform(T_EDGE - 100e-6, T_EDGE - 87.5e-6, 2000),
                            rng.uniform(T_EDGE - 50e-6, T_EDGE - 37.5e-6, 2000)))
    t = np.unique(np.concatenate((rng.uniform(0, 1e-3, 4000), crowd, [0, T_EDGE, 1e-3])))
    ripple = 1e-3 * np.sin(2 * np.pi * t / 25e-6)
    after = t > T_EDGE
    ramp = np.clip((t - T_EDGE) / 100e-9, 0, 1)
    v = baseline + drift * (t - T_EDGE) + np.where(after, 0.0, ripple)
    v = v + height * ramp * np.exp(-np.clip(t - T_EDGE, 0, None) / tau)
    return t, v


@pytest.mark.parametrize("height", [0.1, -0.1])
def test_step_droop(height):
    t, v = step_record(height)
    got = step_extrapolated(t, v, T_EDGE, T_EDGE + 20e-6, T_EDGE + 60e-6, 100e-6)
    assert got == pytest.approx(height, rel=1e-3)

    # a single reading at t1 is off by the droop, which the test must see
    single = np.interp(T_EDGE + 20e-6, t, v) - 0.6
    assert abs(single - height) > 3e-3 * abs(height)


@pytest.mark.parametrize("height, drift", [(0.1, -43.0), (0.1, 43.0), (-0.1, -43.0)])
def test_step_running_drift(height, drift):
    # a drift of 43 V/s runs through the edge; it is no part of the step
    t, v = step_record(height, drift=drift)
    got = step_extrapolated(t, v, T_EDGE, T_EDGE + 20e-6, T_EDGE + 60e-6, 100e-6)
    assert got == pytest.approx(height, rel=1e-3)

    # the average of the window alone lags the edge by 50 us of drift
    lagging = got + drift * 50e-6
    assert abs(lagging - height) > 0.02 * abs(height)


@pytest.mark.parametrize("t1, t2, window", [
    (T_EDGE + 60e-6, T_EDGE + 20e-6, 100e-6),
    (T_EDGE + 20e-6, T_EDGE + 20e-6, 100e-6),
    (T_EDGE - 10e-6, T_EDGE + 20e-6, 100e-6),
    (T_EDGE + 20e-6, 2e-3, 100e-6),
    (T_EDGE + 20e-6, T_EDGE + 60e-6, 300e-6),
    (T_EDGE + 20e-6, T_EDGE + 60e-6, 0.0),
])
def test_step_bad_times(t1, t2, window):
    t, v = step_record(0.1)
    with pytest.raises(MeasureError):
        step_extrapolated(t, v, T_EDGE, t1, t2, window)


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

def test_gain_at():
    f = np.logspace(0, 6, 121)
    vout = 1e-3 * 100 * pole(f, 1e4)
    expected = 40 - 10 * np.log10(1 + 0.1 ** 2)
    assert gain_at(f, vout, 1e-3, 1e3) == pytest.approx(expected, abs=0.005)
    assert gain_at(f, vout, np.full(f.size, 1e-3), 1234.0) == pytest.approx(
        40 - 10 * np.log10(1 + 0.1234 ** 2), abs=0.005)
    with pytest.raises(MeasureError):
        gain_at(f, vout, 1e-3, 2e6)


# ---------------------------------------------------------------------------
# Sine amplitude
# ---------------------------------------------------------------------------

def sine_record(amplitude, offset=0.6, phase=0.7, f0=1e3, stop=6e-3, points=6001):
    t = np.linspace(0.0, stop, points)
    second = 0.3 * amplitude * np.sin(2 * np.pi * 2 * f0 * t)
    return t, offset + amplitude * np.sin(2 * np.pi * f0 * t + phase) + second


@pytest.mark.parametrize("amplitude", [1e-3, 0.1, 0.2])
def test_sine_amplitude(amplitude):
    t, v = sine_record(amplitude)
    got = sine_amplitude(t, v, 1e3, 2e-3, 6e-3)
    assert got == pytest.approx(amplitude, rel=1e-3)


def test_sine_amplitude_wrong_frequency():
    # a 2 kHz tone is orthogonal to the 1 kHz fit over whole periods
    t = np.linspace(0.0, 6e-3, 6001)
    v = 0.1 * np.sin(2 * np.pi * 2e3 * t)
    assert sine_amplitude(t, v, 1e3, 2e-3, 6e-3) < 1e-4


@pytest.mark.parametrize("start, stop", [
    (2e-3, 5.5e-3),   # three and a half periods
    (2e-3, 7e-3),     # past the record
    (4e-3, 4e-3),     # empty window
    (-1e-3, 3e-3),    # before the record
])
def test_sine_amplitude_bad_window(start, stop):
    t, v = sine_record(0.1)
    with pytest.raises(MeasureError):
        sine_amplitude(t, v, 1e3, start, stop)


def test_sine_amplitude_garbled():
    t, v = sine_record(0.1)
    with pytest.raises(MeasureError):
        sine_amplitude(t, v[:-1], 1e3, 2e-3, 6e-3)
    v_nan = v.copy()
    v_nan[100] = np.nan
    with pytest.raises(MeasureError):
        sine_amplitude(t, v_nan, 1e3, 2e-3, 6e-3)
    with pytest.raises(MeasureError):
        sine_amplitude(t, v, 0.0, 2e-3, 6e-3)


# ---------------------------------------------------------------------------
# Settling after power-on
# ---------------------------------------------------------------------------

def decay(tau, start, stop=2.0, points=4001):
    t = np.linspace(0, stop, points)
    return t, start * np.exp(-t / tau)


def test_settle_exponential():
    # 0.5 V decaying with 100 ms crosses 50 mV at tau ln 10
    t, v = decay(0.1, 0.5)
    got = settle_time(t, v, np.zeros_like(t), 0.05, 1.85)
    assert got == pytest.approx(0.1 * np.log(10), rel=2e-3)


def test_settle_sign_and_reference():
    # a negative excursion about a 0.6 V reference settles the same way
    t, v = decay(0.1, -0.5)
    got = settle_time(t, 0.6 + v, np.full_like(t, 0.6), 0.05, 1.85)
    assert got == pytest.approx(0.1 * np.log(10), rel=2e-3)


def test_settle_last_excursion_counts():
    t, v = decay(0.01, 0.5)
    v = v + np.where((t > 0.9) & (t < 1.0), 0.08, 0.0)
    got = settle_time(t, v, np.zeros_like(t), 0.05, 1.85)
    assert got == pytest.approx(1.0, abs=1e-3)


def test_settle_never():
    t, v = decay(10.0, 0.5)
    assert settle_time(t, v, np.zeros_like(t), 0.05, 1.85) == pytest.approx(1.85)


def test_settle_bad_input():
    t, v = decay(0.1, 0.5)
    with pytest.raises(MeasureError):
        settle_time(t, v, np.zeros_like(t), 0.0, 1.85)
    with pytest.raises(MeasureError):
        settle_time(t, v, np.zeros_like(t), 0.05, 3.0)
    with pytest.raises(MeasureError):
        settle_time(t, v[:-1], np.zeros_like(t), 0.05, 1.85)
