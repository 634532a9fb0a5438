# ---------------------------------------------------------------------------
# test_nodesets.py   starting-value generator of tools/nodesets.py
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import nodesets  # noqa: E402


def test_parameter_names():
    assert nodesets.parameter("xch.xgcr.va") == "ns_xch_xgcr_va"
    assert nodesets.parameter("e_in") == "ns_e_in"


@pytest.mark.parametrize("base, moved", [(0.30, 0.35), (0.35, 0.30)])
def test_shift_both_signs(base, moved):
    shifts = {"gsel": ("{}", {"n": base}, {"n": moved})}
    text = nodesets.shift_terms("n", shifts)
    assert eval("0" + text, {}, {"gsel": 1}) == pytest.approx(moved - base, abs=1e-5)
    assert eval("0" + text, {}, {"gsel": 0}) == 0


def test_scaled_shift_and_no_shift():
    shifts = {"vcv": ("({}-0)/0.3", {"n": 0.5, "m": 0.2}, {"n": 0.4, "m": 0.2})}
    text = nodesets.shift_terms("n", shifts)
    assert eval("0" + text, {}, {"vcv": 0.3}) == pytest.approx(-0.1, abs=1e-5)
    assert eval("0" + text, {}, {"vcv": 0.15}) == pytest.approx(-0.05, abs=1e-5)
    assert nodesets.shift_terms("m", shifts) == ""


def raw(tmp_path, points, cut=False):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "\t2\tv(b)\tvoltage", "Values:"]
    for index, (t, a, b) in enumerate(points):
        lines += [f" {index}\t{t}", f"\t{a}", f"\t{b}"]
    if cut:
        lines = lines[:-2]
    path = tmp_path / "run.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_raw_last_point(tmp_path):
    values = nodesets.read_raw_last(raw(tmp_path, [(0, 0.0, 1.0), (1e-3, 0.6, 0.2)]))
    assert values == {"time": 1e-3, "v(a)": 0.6, "v(b)": 0.2}


def test_raw_cut_short(tmp_path):
    with pytest.raises(SystemExit):
        nodesets.read_raw_last(raw(tmp_path, [(0, 0.0, 1.0), (1e-3, 0.6, 0.2)], cut=True))


def test_includes_agree(tmp_path, monkeypatch):
    monkeypatch.setattr(nodesets, "NODESETS", tmp_path / "nodesets.inc")
    monkeypatch.setattr(nodesets, "POWER_ON", tmp_path / "power_on.inc")
    monkeypatch.setattr(nodesets, "POWER_AGAIN", tmp_path / "power_again.inc")
    monkeypatch.setattr(nodesets, "ROOT", tmp_path)
    base = {"xch.x": 0.6, "xch.vg": 0.3}
    nodesets.write_includes(base, {"gsel": ("{}", base, {"xch.x": 0.6, "xch.vg": 0.25})})
    sets = (tmp_path / "nodesets.inc").read_text()
    control = (tmp_path / "power_on.inc").read_text()
    assert ".param ns_xch_vg=0" in sets
    assert ".nodeset v(xch.vg)={ns_xch_vg-0.05000*gsel}" in sets
    assert ".nodeset v(xch.x)={ns_xch_x}" in sets
    assert "let ns_xch_vg = v(xch.vg)[length(time)-1]" in control
    assert "alterparam ns_xch_vg=$&ns_xch_vg" in control
    assert control.index("tran ") < control.index("alterparam rsel=0") < control.index("\nop\n")

    # the second power-on starts from zero again and copies the same nodes
    again = (tmp_path / "power_again.inc").read_text()
    assert again.index("alterparam rsel=1") < again.index("alterparam ns_xch_vg=0") < again.index("tran ")
    assert again.index("tran ") < again.index("alterparam ns_xch_vg=$&ns_xch_vg") < again.index("\nop\n")
    assert "quit 1" in again


def test_extracted_names():
    assert nodesets.extracted("xch.xpre.xota.f1") == "xch.xpre.xota_f1"
    assert nodesets.extracted("xch.xpre.x") == "xch.xpre.x"
    assert nodesets.extracted("xch.xgcr.va") == "xch.xgcr.va"
