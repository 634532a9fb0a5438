# ---------------------------------------------------------------------------
# test_merge_caps.py   merging of parallel capacitor units
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_caps  # noqa: E402

NETLIST = """\
.subckt core vdd vss in x out
X0 x in cap_cmim l=12.9u w=12.9u
X1 a b vss rppd l=5.41u w=0.5u
X2 x in cap_cmim l=12.9u w=12.9u
X3 in x cap_cmim l=12.9u w=12.9u
X4 x in cap_cmim l=6.5u w=6.5u
X5 x in cap_cmim l=12.9u w=12.9u
X6 vss vss cap_cmim l=12.9u w=12.9u
C0 x vss 1.5f
.ends core
""".splitlines()


def test_groups_by_nets_orientation_and_size():
    merged, counts = merge_caps.merge(NETLIST, group=10)
    assert counts[("x", "in", "12.9u", "12.9u")] == 3
    assert counts[("in", "x", "12.9u", "12.9u")] == 1
    assert counts[("x", "in", "6.5u", "6.5u")] == 1
    assert counts[("vss", "vss", "12.9u", "12.9u")] == 1
    assert "X0 x in cap_cmim l=12.9u w=12.9u m=3" in merged
    assert not any(line.startswith(("X2 ", "X5 ")) for line in merged)
    assert "X3 in x cap_cmim l=12.9u w=12.9u" in merged
    assert "X1 a b vss rppd l=5.41u w=0.5u" in merged
    assert "C0 x vss 1.5f" in merged
    assert len(merged) == len(NETLIST) - 2


def test_every_unit_is_counted_once():
    _, counts = merge_caps.merge(NETLIST)
    units = sum(1 for line in NETLIST if " cap_cmim " in line)
    assert sum(counts.values()) == units == 6


def test_runs_of_at_most_group_units():
    lines = [f"X{k} x in cap_cmim l=12.9u w=12.9u" for k in range(25)]
    merged, counts = merge_caps.merge(lines, group=10)
    assert counts[("x", "in", "12.9u", "12.9u")] == 25
    assert merged == ["X0 x in cap_cmim l=12.9u w=12.9u m=10",
                      "X10 x in cap_cmim l=12.9u w=12.9u m=10",
                      "X20 x in cap_cmim l=12.9u w=12.9u m=5"]
    with pytest.raises(ValueError):
        merge_caps.merge(lines, group=0)


def test_netlist_without_units_fails():
    with pytest.raises(ValueError):
        merge_caps.merge([".subckt core a b", "R0 a b 1k", ".ends core"])


def test_garbled_unit_fails():
    with pytest.raises(ValueError):
        merge_caps.merge(["X0 x in cap_cmim l=12.9u 12.9u"])
    with pytest.raises(ValueError):
        merge_caps.merge(["X0 x in cap_cmim l=12.9u w=12.9u m=2"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_caps.main(["merge_caps.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
