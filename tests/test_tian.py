# ---------------------------------------------------------------------------
# test_tian.py   double-injection loop gain against analytic loops
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from orpfe.measure import loop_gain_tian, phase_margin
from orpfe.post import TIAN_VECTORS
from orpfe.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def pole(f, fp):
    return 1.0 / (1.0 + 1j * f / fp)


def rc_pole(r, c):
    return 1.0 / (2 * np.pi * r * c)


def parallel(a, b):
    return a * b / (a + b)


# ---------------------------------------------------------------------------
# Analytic loop gains of the decks in tests/cases
# ---------------------------------------------------------------------------

def two_pole(f):
    return 1000 * pole(f, rc_pole(1e3, 159.155e-9)) * pole(f, rc_pole(1e3, 79.5775e-12))


def loaded(f):
    ro, rin = 10e3, 10e3
    forward = 1e-3 * 1e6 * pole(f, rc_pole(1e6, 159.155e-12))
    return forward * rin / (ro + rin) * pole(f, rc_pole(parallel(ro, rin), 47e-12 + 15e-12))


def three_pole(f):
    first = 1e-3 * 100e3 * pole(f, rc_pole(100e3, 1.59155e-9))
    second = 1e-3 * 1e3 * pole(f, rc_pole(1e3, 130e-12))
    rx = parallel(20e3, 20e3)
    third = 1e-3 * rx * pole(f, rc_pole(rx, 4.7e-12 + 2e-12))
    return first * second * third


def two_paths(f):
    ro = rl = rt = 1e9
    gm1, gm2, ri, ci = 3e-9, 1e-9, 1e12, 1e-9
    forward = rt * (1 / rl + gm1 * gm2 * ri * pole(f, rc_pole(ri, ci)))
    return forward * rl / (ro + rl) * pole(f, rc_pole(parallel(ro, rl), 2e-9 + 1e-9))


def analytic_margin(loop, low=1.0, high=1e9):
    """Crossover by bisection on the monotonic |T|, margin from its phase."""
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + np.degrees(np.angle(loop(low))), low


def run_deck(name, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / name, folder / name)
    result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_wrdata(folder / "tian.dat")


# ---------------------------------------------------------------------------
# ngspice decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("deck, loop, expected_pm", [
    ("tian_two_pole.sp", two_pole, 65.6),
    ("tian_loaded.sp", loaded, 52.5),
    ("tian_three_pole.sp", three_pole, 38.6),
])
def test_deck_margin(tmp_path, deck, loop, expected_pm):
    vectors = run_deck(deck, tmp_path)
    f = vectors["frequency"]
    T = loop_gain_tian(*(vectors[name] for name in TIAN_VECTORS))

    pm, ugf = phase_margin(f, T)
    pm_ref, ugf_ref = analytic_margin(loop)
    assert pm_ref == pytest.approx(expected_pm, abs=0.2)
    assert pm == pytest.approx(pm_ref, abs=1.0)
    assert ugf == pytest.approx(ugf_ref, rel=0.01)

    band = f < 1e7
    assert np.allclose(T[band], loop(f[band]), rtol=1e-3)


def test_loaded_deck_voltage_ratio_misleads(tmp_path):
    vectors = run_deck("tian_loaded.sp", tmp_path)
    f = vectors["frequency"]
    v1 = vectors["ac1.v(loop_x)"]

    # v(drv) = v(loop_x) - 1 in the voltage run
    naive = (1 - v1) / v1
    pm_ref, _ = analytic_margin(loaded)
    pm_naive, _ = phase_margin(f, naive)
    assert abs(pm_naive - pm_ref) > 10
    assert abs(naive[0]) == pytest.approx(1001, rel=1e-3)
    assert abs(loaded(f[0])) == pytest.approx(500, rel=1e-3)


SENSE_VECTORS = ("ac1.v(sense)", "ac1.i(vsense)", "ac2.v(sense)", "ac2.i(vsense)")


def test_two_path_deck(tmp_path):
    vectors = run_deck("tian_two_paths.sp", tmp_path)
    f = vectors["frequency"]
    T = loop_gain_tian(*(vectors[name] for name in SENSE_VECTORS))

    pm, ugf = phase_margin(f, T)
    pm_ref, ugf_ref = analytic_margin(two_paths, 1e-6, 1e3)
    assert pm_ref == pytest.approx(53.1, abs=0.1)
    assert pm == pytest.approx(pm_ref, abs=1.0)
    assert ugf == pytest.approx(ugf_ref, rel=0.01)
    assert np.allclose(T, two_paths(f), rtol=1e-3)

    # vsense holds sense 1 V above pre_out in the first run
    sense, pre_out = vectors["ac1.v(sense)"], vectors["ac1.v(pre_out)"]
    assert np.allclose(sense - pre_out, 1.0, rtol=0, atol=1e-6)

    # the voltage ratio alone reads T (1 + ro/rl) + ro/rl at low frequency
    naive = -pre_out / sense
    pm_naive, _ = phase_margin(f, naive)
    assert abs(pm_naive - pm_ref) > 10
    assert abs(naive[0]) == pytest.approx(2 * abs(T[0]) + 1, rel=1e-3)


# ---------------------------------------------------------------------------
# Synthetic probe data
# ---------------------------------------------------------------------------

def test_synthetic_loaded_loop():
    # Node equations of the loaded loop solved by hand for both runs: a
    # source -A(s) v(loop_x) behind ro into drv with cl, and yin at loop_x.
    f = np.logspace(0, 8, 161)
    s = 2j * np.pi * f
    ro, cl, yin = 5e3, 20e-12, 1 / 30e3 + s * 3e-12
    gain = 2000 * pole(f, 300.0)
    drive = (1 + gain) / ro + s * cl

    v1 = (1 / ro + s * cl) / (drive + yin)
    i1 = -yin * v1
    v2 = 1 / (drive + yin)
    i2 = v2 * drive

    expected = (gain / ro) / (1 / ro + s * cl + yin)
    assert np.allclose(loop_gain_tian(v1, i1, v2, i2), expected, rtol=1e-9)


def test_synthetic_ideal_loop():
    f = np.logspace(0, 7, 50)
    T = 1e4 * pole(f, 10.0) * pole(f, 1e6)
    v1 = 1 / (1 + T)
    ones = np.ones_like(v1)
    got = loop_gain_tian(v1, 0 * ones, 1e3 * ones, ones)
    assert np.allclose(got, T, rtol=1e-9)
    assert got[0].real > 0


def probe_runs(Y):
    """Solve the probe around a two-port Y at (drv, loop_x) for both runs."""
    (y11, y12), (y21, y22) = Y
    runs = []
    for vs, is_ in ((1, 0), (0, 1)):
        # unknowns v(drv), v(loop_x), i(vloop)
        a = np.array([[y11, y12, -1], [y21, y22, 1], [-1, 1, 0]])
        v_drv, v_x, i = np.linalg.solve(a, [0, is_, vs])
        runs.append((v_x, i))
    (v1, i1), (v2, i2) = runs
    return v1, i1, v2, i2


def test_synthetic_two_way_cut():
    # With transmission both ways across the cut, T = (Y12 + Y21)/(Y11 + Y22),
    # so 1 + T is the closed-loop admittance of the cut over its value with
    # both transfer terms removed, and reversing the probe changes nothing.
    rng = np.random.default_rng(11)
    for _ in range(20):
        Y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        expected = (Y[0, 1] + Y[1, 0]) / (Y[0, 0] + Y[1, 1])
        got = loop_gain_tian(*(np.array([x]) for x in probe_runs(Y)))[0]
        reversed_probe = loop_gain_tian(*(np.array([x]) for x in probe_runs(Y[::-1, ::-1])))[0]
        assert got == pytest.approx(expected, rel=1e-9)
        assert reversed_probe == pytest.approx(expected, rel=1e-9)


def test_probe_vectors_must_match():
    with pytest.raises(ValueError):
        loop_gain_tian(np.ones(4), np.ones(3), np.ones(4), np.ones(4))
    with pytest.raises(ValueError):
        loop_gain_tian([1, np.nan], [0, 0], [1, 1], [1, 1])
