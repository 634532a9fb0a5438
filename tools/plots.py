# ---------------------------------------------------------------------------
# plots.py   datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
"""Draw the channel's main curves at tt from the records of a sign-off run.

    python3 tools/plots.py [RUN_FOLDER]

RUN_FOLDER defaults to build/signoff/orpfe, which `make test` leaves. The
PNG files go to doc/ and are committed with this script.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from orpfe.wrdata import read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def magnitude_db(vectors, name):
    return 20 * np.log10(np.abs(vectors[name]))


def main(argv):
    run = pathlib.Path(argv[0]) if argv else ROOT / "build/signoff/orpfe"
    spec = run / "spec"
    ac = read_wrdata(spec / "ac/tt/ac.dat")
    fl = read_wrdata(spec / "fl/tt/fl.dat")
    noise = read_wrdata(spec / "noise/tt/noise.dat")
    gain = read_wrdata(spec / "noise/tt/gain.dat")

    # gain against frequency
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    frequency = next(iter(ac.values()))
    axes.semilogx(frequency, magnitude_db(ac, "ac1.v(out)"), label="gain pin low")
    axes.semilogx(frequency, magnitude_db(ac, "ac2.v(out)"), label="gain pin high")
    frequency = next(iter(fl.values()))
    axes.semilogx(frequency, magnitude_db(fl, "ac1.v(out)"), "--", label="vc = 0.3 V")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(0, 50),
             title="orpfe gain at tt, vc = 0 V unless marked")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/gain_tt.png")

    # input-referred noise density
    midband = float(np.abs(next(v for k, v in gain.items() if k != next(iter(gain))))[0])
    frequency = next(iter(noise.values()))
    density = np.abs(noise["onoise_spectrum"]) / midband
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(frequency, 1e9 * density)
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)",
             title="orpfe noise at tt, input at vref through the electrode")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise_tt.png")
    print("plots: doc/gain_tt.png, doc/noise_tt.png")


if __name__ == "__main__":
    main(sys.argv[1:])
