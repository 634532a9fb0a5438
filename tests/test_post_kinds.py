# ---------------------------------------------------------------------------
# test_post_kinds.py   each bench's post-processing on records of known answer
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from orpfe import post
from orpfe.measure import MeasureError
from orpfe.wrdata import WrdataError


def write(path, scale_name, scale, vectors):
    """Write a wrdata file: a complex vector takes two columns of one name."""
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = np.column_stack(columns)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows)
    path.write_text(text + "\n")
    return str(path)


def band(f, gain, fl, fh):
    s = 1j * f
    return gain * (s / fl) / (1 + s / fl) / (1 + s / fh)


F = np.logspace(-1, 7, 801)


# ---------------------------------------------------------------------------
# ac: gain and high cut-off at both gain settings, not swapped
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [((100, 2e5), (200, 1e5)), ((200, 1e5), (100, 2e5))])
def test_ac(tmp_path, low, high):
    path = write(tmp_path / "ac.dat", "frequency", F, {
        "ac1.v(out)": band(F, low[0], 1.0, low[1]),
        "ac2.v(out)": band(F, high[0], 1.0, high[1])})
    got = dict(post.post_ac(path))
    assert got["gain_db"] == pytest.approx(20 * np.log10(low[0]), abs=0.01)
    assert got["gain_hi_db"] == pytest.approx(20 * np.log10(high[0]), abs=0.01)
    assert got["fh_hz"] == pytest.approx(low[1], rel=0.01)
    assert got["fh_hi_hz"] == pytest.approx(high[1], rel=0.01)


def ringing(f, gain, f0, q):
    s = 1j * f / f0
    return gain * s * s / (s * s + s / q + 1)


@pytest.mark.parametrize("q, expected", [(0.5, 0.0), (2.0, 6.30), (4.0, 12.10)])
def test_ac_peaking(tmp_path, q, expected):
    response = ringing(F, 100, 2.0, q) / (1 + 1j * F / 1e5)
    path = write(tmp_path / "ac.dat", "frequency", F, {
        "ac1.v(out)": response, "ac2.v(out)": 2 * response})
    assert dict(post.post_ac(path))["peaking_db"] == pytest.approx(expected, abs=0.05)


def test_ac_peaking_reads_gain_low(tmp_path):
    path = write(tmp_path / "ac.dat", "frequency", F, {
        "ac1.v(out)": band(F, 100, 1.0, 1e5), "ac2.v(out)": ringing(F, 200, 2.0, 4.0)})
    assert dict(post.post_ac(path))["peaking_db"] == pytest.approx(0.0, abs=0.05)


def test_ac_peaking_needs_the_low_end(tmp_path):
    short = np.logspace(0, 7, 701)
    path = write(tmp_path / "ac.dat", "frequency", short, {
        "ac1.v(out)": ringing(short, 100, 2.0, 4.0), "ac2.v(out)": band(short, 200, 1.0, 1e5)})
    with pytest.raises(MeasureError):
        post.post_ac(path)


def test_ac_missing_vector(tmp_path):
    path = write(tmp_path / "ac.dat", "frequency", F, {"ac1.v(out)": band(F, 100, 1, 1e5)})
    with pytest.raises(WrdataError):
        post.post_ac(path)


# ---------------------------------------------------------------------------
# mm: 1 kHz gain of a mismatch sample's short sweep
# ---------------------------------------------------------------------------

FMM = np.logspace(np.log10(500), np.log10(2e3), 13)


@pytest.mark.parametrize("gain", [100, 50])
def test_mm(tmp_path, gain):
    path = write(tmp_path / "mm.dat", "frequency", FMM, {"v(out)": band(FMM, gain, 1.0, 1e5)})
    (name, value), = post.post_mm(path)
    assert name == "gain_db"
    assert value == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_mm_sweep_misses_1khz(tmp_path):
    f = np.logspace(1, 2, 5)
    path = write(tmp_path / "mm.dat", "frequency", f, {"v(out)": band(f, 100, 1.0, 1e5)})
    with pytest.raises(MeasureError):
        post.post_mm(path)


def test_mm_garbled(tmp_path):
    path = tmp_path / "mm.dat"
    path.write_text("frequency v(out) v(out)\n1e3 oops 0\n")
    with pytest.raises(WrdataError):
        post.post_mm(str(path))


# ---------------------------------------------------------------------------
# fl: low cut-off at both ends of the control range, not swapped
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lo, hi", [(3.0, 300.0), (300.0, 3.0)])
def test_fl(tmp_path, lo, hi):
    path = write(tmp_path / "fl.dat", "frequency", F, {
        "ac1.v(out)": band(F, 100, lo, 1e5), "ac2.v(out)": band(F, 100, hi, 1e5)})
    got = dict(post.post_fl(path))
    assert got["fl_lo_hz"] == pytest.approx(lo, rel=0.01)
    assert got["fl_hi_hz"] == pytest.approx(hi, rel=0.01)


def test_fl_no_cutoff(tmp_path):
    # a response still flat at the lowest frequency has no low cut-off
    path = write(tmp_path / "fl.dat", "frequency", F, {
        "ac1.v(out)": band(F, 100, 1e-4, 1e5), "ac2.v(out)": band(F, 100, 300, 1e5)})
    with pytest.raises(MeasureError):
        post.post_fl(path)


def test_fl50(tmp_path):
    path = write(tmp_path / "fl50.dat", "frequency", F, {"v(out)": band(F, 100, 50.0, 1e5)})
    assert dict(post.post_fl50(path))["fl_hz"] == pytest.approx(50.0, rel=0.01)


# ---------------------------------------------------------------------------
# noise: white plus flicker output density over the gain at 1 kHz
# ---------------------------------------------------------------------------

def test_noise(tmp_path):
    white, corner, gain = 500e-9, 100.0, 100.0     # V/sqrt(Hz) at the output
    density = white * np.sqrt(1 + corner / F)
    noise = write(tmp_path / "noise.dat", "frequency", F, {"onoise_spectrum": density})
    gainf = write(tmp_path / "gain.dat", "frequency", np.array([1e3]),
                  {"v(out)": np.array([gain * np.exp(0.3j)])})
    power = white ** 2 * ((1e4 - 10) + corner * np.log(1e3))
    expected = 1e6 * np.sqrt(power) / gain
    got = dict(post.post_noise(noise, gainf))
    assert got["irn_uv"] == pytest.approx(expected, rel=1e-3)
    assert got["onoise_uv"] == pytest.approx(expected * gain, rel=1e-3)


def test_noise_bad_gain(tmp_path):
    density = np.full(F.size, 1e-7)
    noise = write(tmp_path / "noise.dat", "frequency", F, {"onoise_spectrum": density})
    two = write(tmp_path / "two.dat", "frequency", np.array([1e3, 2e3]),
                {"v(out)": np.array([100 + 0j, 100 + 0j])})
    zero = write(tmp_path / "zero.dat", "frequency", np.array([1e3]), {"v(out)": np.array([0j])})
    with pytest.raises(MeasureError):
        post.post_noise(noise, two)
    with pytest.raises(MeasureError):
        post.post_noise(noise, zero)
    with pytest.raises(WrdataError):
        post.post_noise(noise, str(tmp_path / "absent.dat"))


# ---------------------------------------------------------------------------
# step: against the drawn capacitor units, with the sign of the pulse
# ---------------------------------------------------------------------------

def netlist(tmp_path, cinj, c2):
    lines = [".subckt core in x out inj"]
    lines += [f"xcinj_{k} in inj cap_cmim w=10u l=10u" for k in range(cinj)]
    lines += [f"xc2_{k} out x cap_cmim w=10u l=10u" for k in range(c2)]
    lines += ["xc1 in x cap_cmim w=10u l=10u m=7"]
    path = tmp_path / "core.sp"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return str(path)


EDGE = 0.7e-3


def step_file(tmp_path, dv_pulse, dv_out, edge=EDGE, iso=None):
    # the pulse pin rises with the supply first, as in the power-on run
    # with a 100 ns edge centred on edge
    t = np.linspace(0, 1.2e-3, 12001)
    after = np.clip((t - edge) / 100e-9 + 0.5, 0.0, 1.0)
    droop = after * (1 - np.maximum(t - edge, 0.0) / 2e-3)
    pulse = np.minimum(t / 0.1e-3, 1.0) * 0.2 + dv_pulse * after
    out = 0.6 + dv_out * droop
    vectors = {"v(out)": out, "v(pset)": pulse}
    vectors["v(iso)"] = np.zeros_like(t) if iso is None else iso
    return write(tmp_path / "step.dat", "time", t, vectors)


@pytest.mark.parametrize("cinj, c2", [(1, 2), (2, 1)])
def test_step(tmp_path, cinj, c2):
    # the pulse falls by 200 mV; the inverting core steps up by Cinj/C2 of it
    expected = 0.2 * cinj / c2
    path = step_file(tmp_path, -0.2, expected * 1.01)
    got = dict(post.post_step(path, netlist(tmp_path, cinj, c2)))
    assert got["err_pct"] == pytest.approx(1.0, abs=0.02)
    assert got["step_mv"] == pytest.approx(1e3 * expected * 1.01, rel=1e-3)
    assert got["iso_final_v"] == 0.0


@pytest.mark.parametrize("edge", [0.3e-3, 0.9e-3])
def test_step_edge_from_the_pulse_pin(tmp_path, edge):
    # the edge is found wherever it falls; a read at the wrong time would
    # take the droop or the baseline for the step
    path = step_file(tmp_path, -0.2, 0.1, edge=edge)
    got = dict(post.post_step(path, netlist(tmp_path, 1, 2)))
    assert got["err_pct"] == pytest.approx(0.0, abs=0.02)
    assert post.falling_edge(*np.loadtxt(path, skiprows=1, usecols=(0, 2)).T) == pytest.approx(edge, abs=2e-7)


def test_step_repeated_times(tmp_path):
    # a breakpoint's time appears twice in the record, the second sample
    # holding the value after it
    t = np.linspace(0, 1.2e-3, 12001)
    t = np.insert(t, 7000, t[7000])
    edge = t[7000]
    after = (np.arange(t.size) > 7000).astype(float)
    pulse = 0.2 - 0.2 * after
    out = 0.6 + 0.1 * after
    path = write(tmp_path / "step.dat", "time", t,
                 {"v(out)": out, "v(pset)": pulse, "v(iso)": np.zeros_like(t)})
    got = dict(post.post_step(path, netlist(tmp_path, 1, 2)))
    assert got["step_mv"] == pytest.approx(100.0, rel=1e-3)
    assert got["err_pct"] == pytest.approx(0.0, abs=0.1)


def test_step_iso_final_level(tmp_path):
    t = np.linspace(0, 1.2e-3, 12001)
    iso = np.where(t > 1.1e-3, 0.05, 1.2)
    got = dict(post.post_step(step_file(tmp_path, -0.2, 0.1, iso=iso), netlist(tmp_path, 1, 2)))
    assert got["iso_final_v"] == pytest.approx(0.05)
    got = dict(post.post_step(step_file(tmp_path, -0.2, 0.1, iso=1.2 - iso), netlist(tmp_path, 1, 2)))
    assert got["iso_final_v"] == pytest.approx(1.15)


def test_step_wrong_sign(tmp_path):
    path = step_file(tmp_path, -0.2, -0.1)
    got = dict(post.post_step(path, netlist(tmp_path, 1, 2)))
    assert got["err_pct"] == pytest.approx(-200.0, abs=0.1)


def test_step_drawn_units_of_the_core():
    # the product netlist: C1 300, C2 3 and Cinj 1 units
    assert post.drawn_units("circuits/pre_core.sp", "cinj") == 1
    assert post.drawn_units("circuits/pre_core.sp", "c2") == 3
    assert post.drawn_units("circuits/pre_core.sp", "c1") == 300


def test_drawn_units_multiplier_and_names(tmp_path):
    path = tmp_path / "core.sp"
    path.write_text("xc1 in x cap_cmim w=10u l=10u m=7\nxc12 a b cap_cmim w=10u l=10u m=5\n"
                    "xc2_1 out x cap_cmim w=10u l=10u\nxc2_2 out x cap_cmim w=10u l=10u m=2\n")
    assert post.drawn_units(str(path), "c1") == 7
    assert post.drawn_units(str(path), "c2") == 3
    with pytest.raises(MeasureError):
        post.drawn_units(str(path), "cinj")
    path.write_text("xc1 in x cap_cmim w=10u l=10u m=many\n")
    with pytest.raises(MeasureError):
        post.drawn_units(str(path), "c1")


def test_step_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        post.post_step(step_file(tmp_path, 0.0, 0.1), netlist(tmp_path, 1, 2))
    with pytest.raises(MeasureError):
        post.post_step(step_file(tmp_path, -0.2, 0.1), netlist(tmp_path, 0, 2))
    t = np.linspace(0, 1.2e-3, 101)
    short = write(tmp_path / "short.dat", "time", t, {"v(out)": t})
    with pytest.raises(WrdataError):
        post.post_step(short, netlist(tmp_path, 1, 2))
    no_iso = write(tmp_path / "no_iso.dat", "time", t, {"v(out)": t, "v(pset)": 0.2 - t})
    with pytest.raises(WrdataError):
        post.post_step(no_iso, netlist(tmp_path, 1, 2))
    # a pulse that never falls back has no edge
    rising = write(tmp_path / "rising.dat", "time", t, {"v(out)": t, "v(pset)": t, "v(iso)": t})
    with pytest.raises(MeasureError):
        post.post_step(rising, netlist(tmp_path, 1, 2))


# ---------------------------------------------------------------------------
# tran: gain from the source to the bus over the last 4 ms
# ---------------------------------------------------------------------------

def tran_file(tmp_path, vin, vout, stop=6e-3):
    t = np.linspace(0, stop, 6001)
    src = 0.6 + vin * np.sin(2 * np.pi * 1e3 * t)
    out = 0.6 + vout * np.sin(2 * np.pi * 1e3 * t - 0.4) + 0.05 * vout * np.sin(6 * np.pi * 1e3 * t)
    return write(tmp_path / "tran.dat", "time", t,
                 {"v(out)": out, "v(src)": src, "v(vref)": np.full(t.size, 0.6)})


@pytest.mark.parametrize("vin, vout, db", [(1e-3, 0.1, 40.0), (1e-3, 0.2, 46.02), (2e-3, 0.1, 33.98)])
def test_tran(tmp_path, vin, vout, db):
    got = dict(post.post_tran(tran_file(tmp_path, vin, vout)))
    assert got["gain_db"] == pytest.approx(db, abs=0.01)


def test_tran_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        post.post_tran(tran_file(tmp_path, 0.0, 0.1))
    with pytest.raises(MeasureError):
        post.post_tran(tran_file(tmp_path, 1e-3, 0.1, stop=3e-3))
    path = tmp_path / "garbled.dat"
    path.write_text("time v(out) v(src) v(vref)\n0 0.6 0.6\n")
    with pytest.raises(WrdataError):
        post.post_tran(str(path))


# ---------------------------------------------------------------------------
# startup: settling after power-on and the gain over the last 100 ms
# ---------------------------------------------------------------------------

def startup_file(tmp_path, tau, vout, stop=2.0):
    t = np.linspace(0, stop, 400001)
    sine = np.where(t >= post.SIGNAL_START, np.sin(2 * np.pi * 1e3 * (t - post.SIGNAL_START)), 0.0)
    src = 0.6 + 1e-3 * sine
    out = 0.6 - 0.5 * np.exp(-t / tau) + vout * sine
    return write(tmp_path / "startup.dat", "time", t,
                 {"v(out)": out, "v(src)": src, "v(vref)": np.full(t.size, 0.6)})


@pytest.mark.parametrize("tau, vout, db", [(0.1, 0.1, 40.0), (0.2, 0.2, 46.02)])
def test_startup(tmp_path, tau, vout, db):
    got = dict(post.post_startup(startup_file(tmp_path, tau, vout)))
    assert got["settle_ms"] == pytest.approx(1e3 * tau * np.log(10), rel=2e-3)
    assert got["gain_db"] == pytest.approx(db, abs=0.01)


def test_startup_never_settles(tmp_path):
    got = dict(post.post_startup(startup_file(tmp_path, 50.0, 0.1)))
    assert got["settle_ms"] == pytest.approx(1e3 * post.SIGNAL_START)


def test_startup_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        post.post_startup(startup_file(tmp_path, 0.1, 0.1, stop=1.9))
    path = tmp_path / "garbled.dat"
    path.write_text("time v(out) v(src)\n0 0.6 0.6\n")
    with pytest.raises(WrdataError):
        post.post_startup(str(path))


# ---------------------------------------------------------------------------
# noise summary: integrated contributions by group
# ---------------------------------------------------------------------------

def summary_file(tmp_path, entries, total):
    lines = [f"onoise_total = {total}"] + [f"onoise_total_{n} = {v}" for n, v in entries]
    path = tmp_path / "summary.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_noise_groups(tmp_path):
    entries = [("n.xch.xgcr.xret.nsg13_hv_pmos", 5.0), ("n.xch.xgcr.xret.nsg13_hv_pmos_idid", 3.0),
               ("n.xch.xgcr.xret.nsg13_hv_pmos_flicker", 4.0),
               ("n.xch.xpre.x81.nsg13_lv_pmos", np.sqrt(13.0)),
               ("n.xch.xpre.x81.nsg13_lv_pmos_flicker", 3.0), ("n.xch.xpre.x81.nsg13_lv_pmos_igig", 2.0),
               ("relec", 1.0), ("relec_thermal", 1.0), ("n.xch.xs2.xota.xm1.nsg13_lv_nmos", 1.0)]
    total = np.sqrt(25 + 9 + 4 + 1 + 1)
    groups, overall = post.noise_groups(summary_file(tmp_path, entries, total))
    assert overall == pytest.approx(total)
    assert groups["return"] == pytest.approx(5.0)
    assert groups["ota"] == pytest.approx(3.0)
    assert groups["shot"] == pytest.approx(2.0)
    assert groups["electrode"] == pytest.approx(1.0)
    assert groups["other"] == pytest.approx(1.0)


def test_noise_groups_must_add_up(tmp_path):
    with pytest.raises(MeasureError):
        post.noise_groups(summary_file(tmp_path, [("relec", 1.0)], 2.0))
    path = tmp_path / "empty.txt"
    path.write_text("nothing here\n")
    with pytest.raises(MeasureError):
        post.noise_groups(str(path))


# ---------------------------------------------------------------------------
# return: double injection at sense, both vc ends
# ---------------------------------------------------------------------------

FRET = np.logspace(-6, 3, 181)


def two_pole(dc, pole1, pole2):
    return lambda f: dc / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def two_pole_margin(dc, pole1, pole2):
    """Exact crossing of dc/((1 + jf/p1)(1 + jf/p2)) and its margin."""
    b = pole1 ** 2 + pole2 ** 2
    c = (1 - dc ** 2) * (pole1 * pole2) ** 2
    fc = np.sqrt((-b + np.sqrt(b * b - 4 * c)) / 2)
    return 180 - np.degrees(np.arctan(fc / pole1) + np.arctan(fc / pole2)), fc


def probe_runs(T, f):
    """Both runs of the probe on a one-way cut whose load draws current."""
    driver = np.ones(f.size)
    load = 0.5 + 2j * f
    transfer = T(f) * (driver + load)
    total = driver + load + transfer
    return driver / total, -driver * load / total, 1 / total, (driver + transfer) / total


def return_file(tmp_path, low, high, drop=None):
    vectors = {}
    for (first, second), T in ((("ac1", "ac2"), low), (("ac3", "ac4"), high)):
        v1, i1, v2, i2 = probe_runs(T, FRET)
        vectors.update({f"{first}.v(xch.sense)": v1, f"{first}.i(v.xch.vsense)": i1,
                        f"{second}.v(xch.sense)": v2, f"{second}.i(v.xch.vsense)": i2})
    vectors.pop(drop, None)
    return write(tmp_path / "ret.dat", "frequency", FRET, vectors)


GOOD = (1e4, 1e-5, 0.3)     # crossing near 0.1 Hz, 72 degrees
POOR = (1e4, 1e-5, 0.05)    # second pole below the crossing, 39 degrees


@pytest.mark.parametrize("low, high, worst", [(GOOD, POOR, "hi"), (POOR, GOOD, "lo")])
def test_return_margins_both_orders(tmp_path, low, high, worst):
    got = dict(post.post_return(return_file(tmp_path, two_pole(*low), two_pole(*high))))
    for label, loop in (("lo", low), ("hi", high)):
        pm, fc = two_pole_margin(*loop)
        assert got[f"pm_{label}_deg"] == pytest.approx(pm, abs=0.2)
        assert got[f"ugf_{label}_hz"] == pytest.approx(fc, rel=0.01)
    assert got["pm_deg"] == got[f"pm_{worst}_deg"]
    assert got["pm_deg"] == pytest.approx(two_pole_margin(*POOR)[0], abs=0.2)


@pytest.mark.parametrize("low, high", [(GOOD, (1e-4, 1e-5, 0.3)), ((1e-4, 1e-5, 0.3), GOOD)])
def test_return_idle_end(tmp_path, low, high):
    got = dict(post.post_return(return_file(tmp_path, two_pole(*low), two_pole(*high))))
    active = "lo" if low is GOOD else "hi"
    idle = "hi" if active == "lo" else "lo"
    assert got[f"idle_{idle}"] == 1 and got[f"pm_{idle}_deg"] == 180.0
    assert got[f"idle_{active}"] == 0
    assert got["pm_deg"] == pytest.approx(two_pole_margin(*GOOD)[0], abs=0.2)


def test_return_below_one_only_at_low_frequency_fails(tmp_path):
    rising = lambda f: 0.5 * (1 + 1j * f / 1e-4) / (1 + 1j * f / 10.0)
    with pytest.raises(MeasureError):
        post.post_return(return_file(tmp_path, two_pole(*GOOD), rising))


def test_return_gain_doubled(tmp_path):
    doubled = (2 * GOOD[0],) + GOOD[1:]
    got = dict(post.post_return(return_file(tmp_path, two_pole(*GOOD), two_pole(*doubled))))
    pm, fc = two_pole_margin(*doubled)
    assert got["ugf_hi_hz"] == pytest.approx(fc, rel=0.01)
    assert got["ugf_hi_hz"] > 1.5 * got["ugf_lo_hz"]
    assert got["pm_hi_deg"] == pytest.approx(pm, abs=0.2)
    assert got["pm_lo_deg"] - got["pm_hi_deg"] > 5


def test_return_positive_feedback_fails(tmp_path):
    flipped = lambda f: -two_pole(*GOOD)(f)
    with pytest.raises(MeasureError):
        post.post_return(return_file(tmp_path, flipped, two_pole(*GOOD)))


def test_return_missing_vector(tmp_path):
    path = return_file(tmp_path, two_pole(*GOOD), two_pole(*POOR), drop="ac4.i(v.xch.vsense)")
    with pytest.raises(WrdataError):
        post.post_return(path)


@pytest.mark.parametrize("damage", ["word", "cut"])
def test_return_garbled(tmp_path, damage):
    path = Path(return_file(tmp_path, two_pole(*GOOD), two_pole(*POOR)))
    lines = path.read_text().splitlines()
    fields = lines[90].split()
    lines[90] = " ".join(fields[:5] + ["x"] + fields[6:]) if damage == "word" else " ".join(fields[:-3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError):
        post.post_return(str(path))


# ---------------------------------------------------------------------------
# return_settle: one double injection at sense with settle high
# ---------------------------------------------------------------------------

FSETTLE = np.logspace(-2, 6, 161)
# x on C2 from 0.1 Hz, crossing near 700 Hz, with and without a lag from
# 50 to 500 Hz in the integrator stage
CLEAN = lambda f: 7e3 / ((1 + 1j * f / 0.1) * (1 + 1j * f / 2e4))
LAGGED = lambda f: 10 * CLEAN(f) * (1 + 1j * f / 500.0) / (1 + 1j * f / 50.0)


def settle_file(tmp_path, T, drop=None):
    v1, i1, v2, i2 = probe_runs(T, FSETTLE)
    vectors = {"ac1.v(xch.sense)": v1, "ac1.i(v.xch.vsense)": i1,
               "ac2.v(xch.sense)": v2, "ac2.i(v.xch.vsense)": i2}
    vectors.pop(drop, None)
    return write(tmp_path / "ret_settle.dat", "frequency", FSETTLE, vectors)


def exact_margin(T):
    f = np.logspace(-2, 6, 200001)
    k = np.nonzero(np.abs(T(f)) < 1)[0][0]
    return 180 + np.degrees(np.angle(T(f[k]))), f[k]


@pytest.mark.parametrize("T", [LAGGED, CLEAN])
def test_return_settle_margin(tmp_path, T):
    got = dict(post.post_return_settle(settle_file(tmp_path, T)))
    pm, fc = exact_margin(T)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert got["ugf_hz"] == pytest.approx(fc, rel=0.01)


def test_return_settle_lag_costs_margin(tmp_path):
    lagged = dict(post.post_return_settle(settle_file(tmp_path, LAGGED)))
    clean = dict(post.post_return_settle(settle_file(tmp_path, CLEAN)))
    assert clean["pm_deg"] - lagged["pm_deg"] > 20


def test_return_settle_idle_loop_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.post_return_settle(settle_file(tmp_path, lambda f: 1e-3 * CLEAN(f) / CLEAN(1e-2)))


def test_return_settle_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.post_return_settle(settle_file(tmp_path, lambda f: -CLEAN(f)))


def test_return_settle_missing_vector(tmp_path):
    with pytest.raises(WrdataError):
        post.post_return_settle(settle_file(tmp_path, CLEAN, drop="ac2.i(v.xch.vsense)"))


def test_return_settle_garbled(tmp_path):
    path = Path(settle_file(tmp_path, LAGGED))
    lines = path.read_text().splitlines()
    lines[80] = " ".join(lines[80].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError):
        post.post_return_settle(str(path))


# ---------------------------------------------------------------------------
# quiet and wait
# ---------------------------------------------------------------------------

def quiet_file(tmp_path, bump, stop=2.0):
    t = np.linspace(0, stop, 2001)
    out = 0.605 + bump * np.exp(-((t - 0.7) / 0.05) ** 2)
    return write(tmp_path / "quiet.dat", "time", t, {"v(out)": out})


@pytest.mark.parametrize("bump", [0.5e-3, -2e-3])
def test_quiet(tmp_path, bump):
    got = dict(post.post_quiet(quiet_file(tmp_path, bump)))
    assert got["drift_mv"] == pytest.approx(1e3 * abs(bump), rel=1e-3)
    assert got["drift_at_s"] == pytest.approx(0.7, abs=2e-3)


def test_quiet_short_run(tmp_path):
    with pytest.raises(MeasureError):
        post.post_quiet(quiet_file(tmp_path, 1e-3, stop=1.0))


def wait_file(tmp_path, gain):
    return write(tmp_path / "wait.dat", "frequency", np.array([1e3]),
                 {"v(out)": np.array([gain + 0j]), "v(pset)": np.array([1 + 0j])})


def test_wait(tmp_path):
    got = dict(post.post_wait(wait_file(tmp_path, -1 / 3 * 1.02), netlist(tmp_path, 1, 3)))
    assert got["err_pct"] == pytest.approx(2.0, abs=1e-6)
    got = dict(post.post_wait(wait_file(tmp_path, +1 / 3), netlist(tmp_path, 1, 3)))
    assert got["err_pct"] == pytest.approx(-200.0, abs=1e-6)
    undriven = write(tmp_path / "w0.dat", "frequency", np.array([1e3]),
                     {"v(out)": np.array([0.3 + 0j]), "v(pset)": np.array([0j])})
    with pytest.raises(MeasureError):
        post.post_wait(undriven, netlist(tmp_path, 1, 3))
