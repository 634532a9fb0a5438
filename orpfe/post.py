# ---------------------------------------------------------------------------
# post.py   bench post-processing from the command line
# ---------------------------------------------------------------------------
"""Usage: python3 -m orpfe.post KIND FILE

FILE is taken relative to $SIGNOFF_DIR when that is set. Figures are
printed as lines "name = value".
"""

import os
import sys

import re

import numpy as np

from orpfe.measure import (MeasureError, cutoff, gain_at, integrate_psd, loop_gain_tian,
                           largest_excursion, peaking, phase_margin, settle_time,
                           sine_amplitude, step_extrapolated)
from orpfe.wrdata import WrdataError, read_wrdata


TIAN_VECTORS = ("ac1.v(loop_x)", "ac1.i(vloop)", "ac2.v(loop_x)", "ac2.i(vloop)")
CHANNEL_TIAN_VECTORS = ("ac1.v(xch.pre_out)", "ac1.i(v.xch.vloop)",
                        "ac2.v(xch.pre_out)", "ac2.i(v.xch.vloop)")


def _require(vectors, names, path):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise WrdataError(f"{path}: missing vector(s) {', '.join(missing)}")
    return [vectors[name] for name in names]


def post_pm(path, names=TIAN_VECTORS):
    vectors = read_wrdata(path)
    frequency = next(iter(vectors.values()))
    v1, i1, v2, i2 = _require(vectors, names, path)
    pm, ugf = phase_margin(frequency, loop_gain_tian(v1, i1, v2, i2))
    return [("pm_deg", pm), ("ugf_hz", ugf)]


def post_pm_channel(path):
    """Tian's probe inside the opened channel (benches/channel_open.inc)."""
    return post_pm(path, CHANNEL_TIAN_VECTORS)


RETURN_VECTORS = {
    "lo": ("ac1.v(xch.sense)", "ac1.i(v.xch.vsense)", "ac2.v(xch.sense)", "ac2.i(v.xch.vsense)"),
    "hi": ("ac3.v(xch.sense)", "ac3.i(v.xch.vsense)", "ac4.v(xch.sense)", "ac4.i(v.xch.vsense)"),
}


def post_return(path):
    """Return loop opened at its sense input, at both ends of the vc range.

    Each end is one double injection (benches/pm_ret.sp), vc = 0 in ac1 and
    ac2 and vc = 0.3 V in ac3 and ac4. The worse margin of the two is pm_deg.
    Where |T| stays below 1 over the whole sweep, both integrators rest in
    their dead band and the pseudo-resistors alone hold x: that end has no
    loop, so it cannot oscillate, and it reads 180 degrees with idle_LABEL = 1.
    """
    vectors = read_wrdata(path)
    frequency = _scale_of(vectors)
    figures = {}
    for label, names in RETURN_VECTORS.items():
        v1, i1, v2, i2 = _require(vectors, names, path)
        loop = loop_gain_tian(v1, i1, v2, i2)
        idle = bool(np.all(np.abs(loop) < 1))
        pm, ugf = (180.0, 0.0) if idle else phase_margin(frequency, loop)
        figures[f"pm_{label}_deg"], figures[f"ugf_{label}_hz"] = pm, ugf
        figures[f"idle_{label}"] = int(idle)
    figures["pm_deg"] = min(figures["pm_lo_deg"], figures["pm_hi_deg"])
    return list(figures.items())


def post_return_settle(path):
    """Return loop with settle high, vc = 0: one double injection at sense.

    In start-up one integrator always drives its return device, so an idle
    loop is an error here, not a pass.
    """
    return post_pm(path, RETURN_VECTORS["lo"])


def _scale_of(vectors):
    return next(iter(vectors.values()))


def _band(path, name):
    """One AC response and its passband gain, the largest |gain| it reaches.

    The cut-offs are read 3 dB below that peak, so that a low cut-off near
    1 kHz is not judged against a gain it has already reduced.
    """
    vectors = read_wrdata(path)
    frequency = _scale_of(vectors)
    (response,) = _require(vectors, [name], path)
    midband = float(np.max(np.abs(response)))
    return frequency, response, midband


PEAKING_BAND = (0.1, 1e3)


def post_ac(path):
    """Gain at 1 kHz and high cut-off at both gains; peaking at gain low.

    peaking_db is the largest gain from 0.1 Hz to 1 kHz less the gain at
    1 kHz. The cut-offs are read 3 dB below the peak, so a channel that
    rings near its low cut-off would pass them.
    """
    figures = []
    for label, name in (("", "ac1.v(out)"), ("_hi", "ac2.v(out)")):
        frequency, response, midband = _band(path, name)
        figures.append((f"gain{label}_db", gain_at(frequency, response, 1.0, 1e3)))
        figures.append((f"fh{label}_hz", cutoff(frequency, response, "high", midband)))
        if not label:
            figures.append(("peaking_db", peaking(frequency, response, *PEAKING_BAND, 1e3)))
    return figures


def post_mm(path):
    """Gain at 1 kHz of the short sweep of a mismatch sample."""
    vectors = read_wrdata(path)
    frequency = _scale_of(vectors)
    (response,) = _require(vectors, ["v(out)"], path)
    return [("gain_db", gain_at(frequency, response, 1.0, 1e3))]


def post_fl(path):
    """Low cut-off at both ends of the control range; the deck runs the low
    end (vc = 0 V) first, as ac1, and the high end (vc = 0.3 V) as ac2."""
    figures = []
    for label, name in (("fl_lo_hz", "ac1.v(out)"), ("fl_hi_hz", "ac2.v(out)")):
        frequency, response, midband = _band(path, name)
        figures.append((label, cutoff(frequency, response, "low", midband)))
    return figures


def post_fl50(path):
    frequency, response, midband = _band(path, "v(out)")
    return [("fl_hz", cutoff(frequency, response, "low", midband))]


NOISE_GROUPS = (
    ("return", lambda name: ".xgcr." in name),
    ("shot", lambda name: name.endswith("_igig")),
    ("ota", lambda name: ".xpre." in name),
    ("electrode", lambda name: name.startswith("relec")),
)


def noise_groups(path):
    """Integrated output noise of each group from ngspice's noise summary.

    The summary lists onoise_total_NAME for every device and mechanism. Only
    leaves are summed (a name that no longer name extends), so that a
    device's total and its mechanisms are not counted twice. The first group
    whose test a leaf meets takes it: the return's devices, then every gate
    current (_igig, the shot noise of tunnelling), then the core, then the
    electrode; the rest is 'other'. Returns rms volts by group and the total.
    """
    pattern = re.compile(r"^onoise_total(?:_(\S+))?\s*=\s*(\S+)$")
    totals, overall = {}, None
    with open(path) as handle:
        for line in handle:
            m = pattern.match(line.strip())
            if not m:
                continue
            value = float(m.group(2))
            if m.group(1) is None:
                overall = value
            else:
                totals[m.group(1)] = value
    if overall is None or not totals:
        raise MeasureError(f"{path}: no noise summary")
    names = sorted(totals)
    leaves = [n for n in names if not any(o.startswith(n + "_") for o in names)]
    power = {label: 0.0 for label, _ in NOISE_GROUPS}
    power["other"] = 0.0
    for name in leaves:
        label = next((g for g, test in NOISE_GROUPS if test(name)), "other")
        power[label] += totals[name] ** 2
    summed = np.sqrt(sum(power.values()))
    if abs(summed - overall) > 0.02 * overall:
        raise MeasureError(f"{path}: the groups give {summed:.4g} V against a total of {overall:.4g} V")
    return {label: float(np.sqrt(p)) for label, p in power.items()}, overall


def post_noise(noise_path, gain_path, summary_path=None):
    """Output noise from 10 Hz to 10 kHz over the gain at 1 kHz, in uV.

    With the noise summary, the input-referred share of each group follows
    (root of its power over the gain).
    """
    noise = read_wrdata(noise_path)
    (density,) = _require(noise, ["onoise_spectrum"], noise_path)
    gain = read_wrdata(gain_path)
    (response,) = _require(gain, ["v(out)"], gain_path)
    if np.size(response) != 1:
        raise MeasureError(f"{gain_path}: expected the gain at one frequency")
    midband = abs(complex(np.ravel(response)[0]))
    if midband <= 0:
        raise MeasureError(f"{gain_path}: zero gain")
    total = integrate_psd(_scale_of(noise), density, 10.0, 1e4)
    figures = [("irn_uv", 1e6 * total / midband), ("onoise_uv", 1e6 * total)]
    if summary_path is not None:
        groups, _ = noise_groups(summary_path)
        figures += [(f"irn_{label}_uv", 1e6 * value / midband) for label, value in groups.items()]
    return figures


def drawn_units(netlist, name):
    """Count the cap_cmim units of capacitor NAME: instances xNAME or
    xNAME_k, each multiplied by its m."""
    pattern = re.compile(rf"^x{name}(_\d+)?\s.*\bcap_cmim\b", re.IGNORECASE)
    count = 0
    with open(netlist) as handle:
        for line in handle:
            if not pattern.match(line):
                continue
            multiplier = re.search(r"\bm=(\S+)", line, re.IGNORECASE)
            if multiplier and not re.fullmatch(r"\d+", multiplier.group(1)):
                raise MeasureError(f"{netlist}: unparsed m in: {line.strip()}")
            count += int(multiplier.group(1)) if multiplier else 1
    if count == 0:
        raise MeasureError(f"{netlist}: no cap_cmim units named x{name}")
    return count


STEP_READ = (20e-6, 60e-6)
STEP_BASELINE = 100e-6


def falling_edge(time, signal):
    """Time of the last fall of signal through the middle of its range from
    its highest value to its final one."""
    high, final = float(np.max(signal)), float(signal[-1])
    if high - final < 1e-3:
        raise MeasureError(f"the pulse pin fell {high - final:.3g} V, under 1 mV")
    level = (high + final) / 2
    above = signal > level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasureError("the pulse pin never falls through the middle of its swing")
    k = falls[-1]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def post_step(path, netlist="circuits/pre_core.sp"):
    """Step on the bus at the pulse edge against Vpulse*Cinj/C2 from the
    drawn units (gain 1), and the level of iso at the end of the run."""
    vectors = read_wrdata(path)
    time = _scale_of(vectors)
    out, pulse, iso = _require(vectors, ["v(out)", "v(pset)", "v(iso)"], path)
    # ngspice writes a breakpoint's time twice; the later sample stands
    last = np.append(np.diff(time) != 0, True)
    time, out, pulse, iso = time[last], out[last], pulse[last], iso[last]
    edge = falling_edge(time, pulse)
    reads = (edge, edge + STEP_READ[0], edge + STEP_READ[1], STEP_BASELINE)
    step = step_extrapolated(time, out, *reads)
    swing = step_extrapolated(time, pulse, *reads)
    if abs(swing) < 1e-3:
        raise MeasureError(f"the pulse pin moved {swing:.3g} V, under 1 mV")
    expected = -swing * drawn_units(netlist, "cinj") / drawn_units(netlist, "c2")
    return [("err_pct", 100.0 * (step - expected) / expected), ("step_mv", 1e3 * step),
            ("iso_final_v", float(iso[-1]))]


def post_tran(path):
    """Gain from the electrode source to the bus over the last 4 ms, in dB."""
    vectors = read_wrdata(path)
    time = _scale_of(vectors)
    out, source, reference = _require(vectors, ["v(out)", "v(src)", "v(vref)"], path)
    start, stop = time[-1] - 4e-3, time[-1]
    vin = sine_amplitude(time, source - reference, 1e3, start, stop)
    vout = sine_amplitude(time, out, 1e3, start, stop)
    if vin == 0:
        raise MeasureError(f"{path}: no input signal")
    return [("gain_db", 20.0 * np.log10(vout / vin))]


SIGNAL_START = 1.85
SETTLE_BAND = 50e-3


def post_startup(path):
    """Settling after power-on, and the gain over the last 100 ms, in dB.

    The bus must stay within 50 mV of vref from settle_ms on, up to the
    start of the sine. settle_ms counts from the start of the supply ramp
    and reads the whole window when the bus never settles.
    """
    vectors = read_wrdata(path)
    time = _scale_of(vectors)
    out, source, reference = _require(vectors, ["v(out)", "v(src)", "v(vref)"], path)
    settled = settle_time(time, out, reference, SETTLE_BAND, SIGNAL_START)
    if time[-1] < SIGNAL_START + 0.1:
        raise MeasureError(f"{path}: the record ends at {time[-1]} s, before the gain window")
    start, stop = time[-1] - 0.1, time[-1]
    vin = sine_amplitude(time, source - reference, 1e3, start, stop)
    vout = sine_amplitude(time, out, 1e3, start, stop)
    if vin == 0:
        raise MeasureError(f"{path}: no input signal")
    return [("settle_ms", 1e3 * settled), ("gain_db", 20.0 * np.log10(vout / vin))]


def post_wait(path, netlist="circuits/pre_core.sp"):
    """Test-mode gain from the pulse pin to the bus against Cinj/C2 (gain 1)."""
    vectors = read_wrdata(path)
    out, pulse = _require(vectors, ["v(out)", "v(pset)"], path)
    if np.size(out) != 1:
        raise MeasureError(f"{path}: expected the gain at one frequency")
    swing = complex(np.ravel(pulse)[0])
    if abs(swing) == 0:
        raise MeasureError(f"{path}: no drive at the pulse pin")
    gain = complex(np.ravel(out)[0]) / swing
    expected = -drawn_units(netlist, "cinj") / drawn_units(netlist, "c2")
    return [("err_pct", 100.0 * (gain.real - expected) / expected)]


QUIET_LENGTH = 2.0


def post_quiet(path):
    """Largest drift of the bus from its starting value, in mV."""
    vectors = read_wrdata(path)
    time = _scale_of(vectors)
    (out,) = _require(vectors, ["v(out)"], path)
    if time[-1] < QUIET_LENGTH * (1 - 1e-6):
        raise MeasureError(f"{path}: the record ends at {time[-1]} s, before {QUIET_LENGTH} s")
    drift, when = largest_excursion(time, out)
    return [("drift_mv", 1e3 * drift), ("drift_at_s", when)]


KINDS = {
    "pm": post_pm,
    "pm_channel": post_pm_channel,
    "return": post_return,
    "return_settle": post_return_settle,
    "ac": post_ac,
    "mm": post_mm,
    "fl": post_fl,
    "fl50": post_fl50,
    "noise": post_noise,
    "step": post_step,
    "tran": post_tran,
    "startup": post_startup,
    "quiet": post_quiet,
    "wait": post_wait,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] not in KINDS:
        print(f"usage: python3 -m orpfe.post {{{'|'.join(KINDS)}}} FILE [FILE ...]", file=sys.stderr)
        return 2

    kind, names = argv[0], argv[1:]
    paths = [os.path.join(os.environ.get("SIGNOFF_DIR", ""), name) for name in names]
    try:
        figures = KINDS[kind](*paths)
    except (WrdataError, MeasureError, OSError, TypeError) as error:
        print(f"orpfe.post {kind}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
