# ---------------------------------------------------------------------------
# test_benches.py   opened channel of the loop benches matches the channel
# ---------------------------------------------------------------------------
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def instances(path, skip=()):
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xc" and not line.startswith("*") and words[0] not in skip:
            lines.append(" ".join(words))
    return lines


def test_channel_open_follows_channel():
    opened = instances("benches/channel_open.inc", skip=("xpre", "xgcr"))
    channel = instances("circuits/channel.sp", skip=("xpre", "xgcr"))
    assert opened == channel
    # the probed instances differ only in the two opened nets
    assert "xpre vdd vss in inj x pre_out ota vref vcb ib_pre pre_core" in instances("benches/channel_open.inc")
    assert "xgcr vdd vss x pre_out vref ib_aux settle vg gate gcr" in instances("benches/channel_open.inc")
