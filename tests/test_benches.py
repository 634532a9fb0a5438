# ---------------------------------------------------------------------------
# test_benches.py   opened channel of the loop benches matches the channel,
# and every deck's instances match their subcircuits' ports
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
    on a parabola when rsel = 1 and are delayed past 1000 s when rsel = 0."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("ramp", ROOT / "tools/ramp.py")
    ramp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ramp)
    text = (ROOT / "benches/ramp.inc").read_text()
    assert text == "\n".join(ramp.lines()) + "\n"
    assert "+ 0 {1-rsel*1.000000}" in text and "+ 0.001 {1-rsel*0.000000}" in text
    # parabolic: a quarter of the way down at half time, flat at the end
    assert "+ 0.0005 {1-rsel*0.250000}" in text and "+ 0.00099 {1-rsel*0.000100}" in text
    assert text.rstrip().endswith("td={(1-rsel)*1e3}")


# ---------------------------------------------------------------------------
# every instance of the project's own subcircuits has their port count
# ---------------------------------------------------------------------------

def subckt_ports(paths):
    ports = {}
    for path in paths:
        for line in pathlib.Path(path).read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = len(words) - 2
    return ports


def instance_mismatches(deck, ports):
    """(line, expected, found) for each x-line whose last word is a known subcircuit."""
    misses = []
    for line in pathlib.Path(deck).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x") or "=" in words[-1]:
            continue
        name = words[-1]
        if name in ports and len(words) - 2 != ports[name]:
            misses.append((line.strip(), ports[name], len(words) - 2))
    return misses


def test_instances_match_their_subcircuits():
    ports = subckt_ports(sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc")))
    decks = sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "benches").glob("*.inc"))
    misses = [(str(deck),) + miss for deck in decks for miss in instance_mismatches(deck, ports)]
    assert not misses, misses


def test_instance_check_catches_a_missing_and_an_extra_port(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("xg vdd 0 x pre_out vref ib_aux settle gcr\n"
                    "xh vdd 0 x pre_out vref vcb ib settle gcr\n"
                    "xi vdd 0 x pre_out vref ib_aux settle vg vg gcr\n")
    misses = instance_mismatches(deck, {"gcr": 8})
    assert [miss[2] for miss in misses] == [7, 9]
