# ---------------------------------------------------------------------------
# measure.py   loop gain, margins, corners, noise and steps
# ---------------------------------------------------------------------------
"""Figures computed from simulated vectors."""

import numpy as np


class MeasureError(ValueError):
    """A figure that the data cannot give."""


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _scale(x, name, positive=True):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise MeasureError(f"{name} must be a 1-D array of at least two points")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds a non-finite value")
    if positive and np.any(x <= 0):
        raise MeasureError(f"{name} must be positive")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return x


def _vector(y, size, name, dtype=complex):
    y = np.asarray(y, dtype=dtype)
    if y.shape != (size,):
        raise MeasureError(f"{name} has shape {y.shape}, expected ({size},)")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"{name} holds a non-finite value")
    return y


def _log_crossing(f, level, a, b):
    """Fraction and frequency where level passes zero between samples a and b."""
    u = -level[a] / (level[b] - level[a])
    return u, np.exp(np.log(f[a]) + u * (np.log(f[b]) - np.log(f[a])))


# ---------------------------------------------------------------------------
# Loop gain and phase margin
# ---------------------------------------------------------------------------

def loop_gain_tian(v1, i1, v2, i2):
    """Loop gain T from the two runs of the double-injection probe.

    Run 1 drives vloop (+ at loop_x, - at drv), run 2 drives iloop into
    loop_x. v is v(loop_x) and i is i(vloop), the current from loop_x
    through vloop to drv. Seen as a two-port Y at (drv, loop_x) with
    S = Y11 + Y12 + Y21 + Y22, the cut gives v1 = (Y11 + Y21)/S,
    i1 = -det(Y)/S, v2 = 1/S and i2 = (Y11 + Y12)/S, so
    X = v1 + i2 + 2 (i1 v2 - v1 i2) = (Y12 + Y21)/S and
    T = X/(1 - X) = (Y12 + Y21)/(Y11 + Y22). T is positive at low
    frequency for negative feedback and equals the return ratio when the
    cut transmits one way only.
    """
    size = np.size(v1)
    if np.ndim(v1) != 1 or size < 1:
        raise MeasureError("probe vectors must be 1-D")
    v1 = _vector(v1, size, "v1")
    i1 = _vector(i1, size, "i1")
    v2 = _vector(v2, size, "v2")
    i2 = _vector(i2, size, "i2")

    x = v1 + i2 + 2.0 * (i1 * v2 - v1 * i2)
    if np.any(x == 1.0):
        raise MeasureError("probe data give an infinite loop gain")
    return x / (1.0 - x)


def phase_margin(f, T):
    """Return (margin in degrees, unity-gain frequency in Hz).

    The phase of T is unwrapped from the lowest frequency, where |T| must
    exceed 1 and T must lie in the right half plane (negative feedback),
    and the margin is 180 plus that phase at a crossing of |T| = 1. Each
    crossing is found by interpolation of log|T| and phase in log f, and
    the smallest margin over all crossings is returned.
    """
    f = _scale(f, "frequency")
    T = _vector(T, f.size, "loop gain")
    if np.any(T == 0):
        raise MeasureError("loop gain is zero at some frequency")

    level = np.log(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    if level[0] <= 0:
        raise MeasureError(f"|T| = {abs(T[0]):.3g} at {f[0]:.3g} Hz, not above 1")
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"T has phase {phase[0]:.1f} deg at {f[0]:.3g} Hz, not negative feedback")

    above = level > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("|T| never crosses 1")

    margins = []
    for a in crossings:
        u, fc = _log_crossing(f, level, a, a + 1)
        margins.append((180.0 + phase[a] + u * (phase[a + 1] - phase[a]), fc))
    pm, fc = min(margins)
    return float(pm), float(fc)


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def cutoff(f, gain, side, ref):
    """-3 dB frequency below ("low") or above ("high") the passband.

    The passband is anchored at the largest |gain|; the search walks from
    there towards the chosen side and returns the first crossing of
    ref/sqrt(2), interpolated in log f and log |gain|.
    """
    f = _scale(f, "frequency")
    magnitude = np.abs(_vector(gain, f.size, "gain"))
    if not np.isfinite(ref) or ref <= 0:
        raise MeasureError(f"reference gain {ref!r} must be positive")
    if side not in ("low", "high"):
        raise MeasureError(f"side must be 'low' or 'high', not {side!r}")
    if np.any(magnitude == 0):
        raise MeasureError("gain is zero at some frequency")

    level = np.log(magnitude) - np.log(ref / np.sqrt(2.0))
    peak = int(np.argmax(level))
    if level[peak] <= 0:
        raise MeasureError("gain never reaches the reference minus 3 dB")

    step = 1 if side == "high" else -1
    k = peak
    while 0 <= k + step < f.size:
        if level[k + step] <= 0:
            return float(_log_crossing(f, level, k, k + step)[1])
        k += step
    raise MeasureError(f"no {side} cut-off within {f[0]:.3g} to {f[-1]:.3g} Hz")


def gain_at(f, vout, vin, f0):
    """|vout/vin| at f0 in dB, interpolated in log f."""
    f = _scale(f, "frequency")
    vout = _vector(vout, f.size, "vout")
    vin = _vector(np.broadcast_to(vin, f.shape), f.size, "vin")
    if np.any(vin == 0) or np.any(vout == 0):
        raise MeasureError("zero in vout or vin")
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0} Hz lies outside {f[0]:.3g} to {f[-1]:.3g} Hz")
    db = 20.0 * np.log10(np.abs(vout / vin))
    return float(np.interp(np.log(f0), np.log(f), db))


def peaking(f, response, f1, f2, f0):
    """Largest |response| over [f1, f2] less |response| at f0, in dB.

    The sweep must cover [f1, f2] and f0, so that a peak outside a short
    sweep is never missed.
    """
    f = _scale(f, "frequency")
    response = _vector(response, f.size, "response")
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise MeasureError(f"sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not cover {f1:.3g} to {f2:.3g} Hz")
    inside = (f >= f1 * (1 - 1e-9)) & (f <= f2 * (1 + 1e-9))
    db = 20.0 * np.log10(np.abs(response[inside]))
    return float(np.max(db)) - gain_at(f, response, 1.0, f0)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def integrate_psd(f, density, f1, f2):
    """Rms over [f1, f2] of a density in V/sqrt(Hz).

    The PSD is taken as a power law between neighbouring samples, which is
    exact for white and 1/f noise, and the band edges are interpolated the
    same way.
    """
    f = _scale(f, "frequency")
    density = _vector(density, f.size, "density", dtype=float)
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    if not f[0] <= f1 < f2 <= f[-1]:
        raise MeasureError(
            f"band {f1} to {f2} Hz is empty or outside {f[0]:.3g} to {f[-1]:.3g} Hz")

    psd = density ** 2
    inside = (f > f1) & (f < f2)
    grid = np.concatenate(([f1], f[inside], [f2]))
    power = np.concatenate(([_psd_at(f, psd, f1)], psd[inside], [_psd_at(f, psd, f2)]))

    total = 0.0
    for a in range(grid.size - 1):
        total += _segment(grid[a], grid[a + 1], power[a], power[a + 1])
    return float(np.sqrt(total))


def _psd_at(f, psd, x):
    b = int(np.searchsorted(f, x))
    if b < f.size and f[b] == x:
        return psd[b]
    a = b - 1
    if psd[a] == 0 or psd[b] == 0:
        return psd[a] + (psd[b] - psd[a]) * (x - f[a]) / (f[b] - f[a])
    k = np.log(psd[b] / psd[a]) / np.log(f[b] / f[a])
    return psd[a] * (x / f[a]) ** k


def _segment(fa, fb, pa, pb):
    # a zero sample has no power law, so that segment falls back to a trapezoid
    if pa == 0 or pb == 0:
        return 0.5 * (pa + pb) * (fb - fa)
    ratio = np.log(fb / fa)
    k = np.log(pb / pa) / ratio
    if abs(k + 1.0) < 1e-9:
        return pa * fa * ratio
    return pa * fa * ((fb / fa) ** (k + 1.0) - 1.0) / (k + 1.0)


# ---------------------------------------------------------------------------
# Transient step
# ---------------------------------------------------------------------------

def _window_average(t, v, start, stop):
    """Time average of v over [start, stop], samples and both ends included."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return np.trapezoid(np.interp(times, t, v), times) / (stop - start)


def step_extrapolated(t, v, t_edge, t1, t2, baseline_window):
    """Step height at t_edge with its sign.

    Both levels are taken at the edge itself. Before it, v is averaged over
    each half of [t_edge - baseline_window, t_edge], and the line through
    the two averages is carried to the edge, so that a drift that was
    already running does not count as step. After it, the straight line
    through v(t1) and v(t2) is extrapolated back to the edge, which removes
    the droop.
    """
    t = _scale(t, "time", positive=False)
    v = _vector(v, t.size, "signal", dtype=float)
    if not baseline_window > 0:
        raise MeasureError("baseline window must be positive")
    if not t_edge < t1 < t2:
        raise MeasureError(f"need t_edge < t1 < t2, got {t_edge}, {t1}, {t2}")
    start = t_edge - baseline_window
    if start < t[0] or t2 > t[-1]:
        raise MeasureError(
            f"window {start} to {t2} s lies outside the record {t[0]} to {t[-1]} s")

    middle = t_edge - baseline_window / 2
    first = _window_average(t, v, start, middle)
    second = _window_average(t, v, middle, t_edge)
    baseline = second + (second - first) / 2

    v1, v2 = np.interp([t1, t2], t, v)
    level = v1 + (v2 - v1) * (t_edge - t1) / (t2 - t1)
    return float(level - baseline)


# ---------------------------------------------------------------------------
# Sine amplitude
# ---------------------------------------------------------------------------

def sine_amplitude(t, v, f0, t_start, t_stop):
    """Amplitude of the f0 component of v over [t_start, t_stop].

    A least-squares fit of offset, cosine and sine on a uniform resampling;
    the window must hold a whole number of periods within 1%.
    """
    t = _scale(t, "time", positive=False)
    v = _vector(v, t.size, "signal", dtype=float)
    if not f0 > 0:
        raise MeasureError("frequency must be positive")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"window {t_start} to {t_stop} s lies outside the record {t[0]} to {t[-1]} s")
    periods = (t_stop - t_start) * f0
    if periods < 1 or abs(periods - round(periods)) > 0.01:
        raise MeasureError(f"window holds {periods:.3f} periods, not a whole number")

    grid = np.linspace(t_start, t_stop, 64 * int(round(periods)), endpoint=False)
    samples = np.interp(grid, t, v)
    phase = 2.0 * np.pi * f0 * grid
    basis = np.column_stack((np.ones_like(grid), np.cos(phase), np.sin(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle_time(t, v, reference, band, t_stop):
    """Last time before t_stop at which |v - reference| exceeds band.

    The crossing is interpolated between samples. A record that is still
    outside the band at t_stop never settled and reads t_stop; one that
    never leaves it reads the record's start.
    """
    t = _scale(t, "time", positive=False)
    v = _vector(v, t.size, "signal", dtype=float)
    reference = _vector(reference, t.size, "reference", dtype=float)
    if not band > 0:
        raise MeasureError("band must be positive")
    if not t[0] < t_stop <= t[-1]:
        raise MeasureError(f"stop {t_stop} s lies outside the record {t[0]} to {t[-1]} s")

    inside = t <= t_stop
    times = np.append(t[inside], t_stop)
    error = np.abs(np.append((v - reference)[inside], np.interp(t_stop, t, v - reference)))
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        return float(t_stop)
    e0, e1 = error[last], error[last + 1]
    return float(times[last] + (times[last + 1] - times[last]) * (e0 - band) / (e0 - e1))


def largest_excursion(t, v):
    """Largest |v - v(t0)| over the record, with the time it occurs."""
    t = _scale(t, "time", positive=False)
    v = _vector(v, t.size, "signal", dtype=float)
    if t.size < 2:
        raise MeasureError("the record holds under two samples")
    deviation = np.abs(v - v[0])
    index = int(np.argmax(deviation))
    return float(deviation[index]), float(t[index])
