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
    assert "xgcr vdd vss x sense vref vcb ib_aux settle gcr" in instances("benches/channel_open.inc")


def test_ramp_is_generated_and_leaves_measurements():
    """benches/ramp.inc is tools/ramp.py's output; its points rise over 1 ms
    when rsel = 1 and are delayed past 1000 s when rsel = 0."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("ramp", ROOT / "tools/ramp.py")
    ramp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ramp)
    text = (ROOT / "benches/ramp.inc").read_text()
    assert text == "\n".join(ramp.lines()) + "\n"
    assert "+ 0 {1-rsel*1.0000}" in text and "+ 0.001 {1-rsel*0.0000}" in text
    assert text.rstrip().endswith("td={(1-rsel)*1e3}")
