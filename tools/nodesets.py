# ---------------------------------------------------------------------------
# nodesets.py   rail-relative starting values for the channel decks
# ---------------------------------------------------------------------------
"""Write the operating-point starting values of the channel decks.

Every channel deck powers the channel up from zero first, at its own
corner and mismatch sample, and starts its operating point from the node
voltages at the end of that run. Two include files carry this out:
benches/nodesets.inc declares one parameter a node (ns_...) and the
.nodeset lines that use it, and benches/power_on.inc is the control block
that runs the power-on, copies each node into its parameter and solves the
operating point. benches/power_again.inc does the same a second time, at
the control voltage that a deck sets after its first analyses. The node list comes from the power-on run at the typical
corner. Where a deck moves the gain pin or the control voltage after the
power-on, the starting values move by the change that the same run at
gain high and at the top of the vc range showed at the typical corner.

    python3 tools/nodesets.py
"""

import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import review  # noqa: E402

ROOT = review.ROOT
NODESETS = ROOT / "benches/nodesets.inc"
POWER_ON = ROOT / "benches/power_on.inc"
POWER_AGAIN = ROOT / "benches/power_again.inc"
DECK = ROOT / "benches/ac.sp"
# Settle stays high for 95 ms of the 100 ms run. With 20 ms of 25 ms, some
# mismatch samples at slow_cold ended the run with the return's integrators
# still moving, and Newton and source stepping failed from there.
RUN_END = 0.1
CORE = "xch.xpre."
VC_HIGH = 0.3

# Node in and the electrode sit behind 2e10 Ohm and the electrode's 1 nF,
# which the power-on run cannot charge (20 s), so they start at vref.
AT_VREF = set()

# Sources, nodes inside kit devices, and nodes that need no starting value:
# the controls and their inverters, and the taps of resistor chains. ngspice
# joins every .nodeset into one line, which fails past about 6000 characters.
# The nodes of the ib_vc stack in bias (svc) keep their starting values: left
# at 0 V, they send the first Newton step out of range and every node to NaN.
EASY = re.compile(r"^(en|gain|iso|inj_en|pulse|settle|out)$|\.(enb|enp|end|isob|isod|settleb)$|\.xfb\.(gb|gd)$"
                  r"|\.q[78][a-g]$|\.rn[1-6]$|\.s[34]m$|\.cbm$")
SKIP = re.compile(r"(#|^ramp$|_s$|^src$|^[gijeps]set(_r)?$|^vdd$|^vref$|^vc$|\.x[a-z0-9_]+\.\d+$|\.xc[a-z0-9]*_\d+\.|\.n\d+$|\.dt$)")


def read_raw_last(path):
    """Node voltages at the last point of an ascii rawfile."""
    lines = path.read_text().splitlines()
    names, values, count, points = [], [], None, None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for row in lines[index + 1:index + 1 + count]:
                names.append(row.split()[1])
            index += count
        elif line.startswith("Values:"):
            flat = " ".join(lines[index + 1:]).split()
            width = count + 1
            if points is None or len(flat) < points * width:
                raise SystemExit(f"nodesets: {path} is cut short")
            last = flat[(points - 1) * width:points * width]
            values = [float(v) for v in last[1:]]
            break
        index += 1
    if not values or len(values) != len(names):
        raise SystemExit(f"nodesets: {path} holds no complete point")
    return dict(zip(names, values))


def power_on(corner, tag, sources=None):
    """The channel at the end of the decks' own power-on run.

    sources replaces whole source lines of the fixture, by their name.
    """
    title, body = review.split_deck(DECK)
    body = body[: body.index(".include benches/power_on.inc")]
    fixture = (ROOT / "benches/fixture.inc").read_text()
    for name, line in (sources or {}).items():
        fixture, count = re.subn(rf"^{name} .*$", line, fixture, flags=re.M)
        if count != 1:
            raise SystemExit(f"nodesets: no source {name} in the fixture")
    # the include being written is not read: the power-on run needs no starting values
    fixture = fixture.replace(".include benches/nodesets.inc\n", "")
    body = body.replace(".include benches/fixture.inc\n", fixture)
    options = review.signoff_options()
    deck = (title + review.header(corner) + f".option {options}\n" + body
            + f".control\ntran 10u {RUN_END} 0 100u uic\nset filetype=ascii\n"
            + "write power_on.raw\n.endc\n.end\n")
    folder = ROOT / "build/nodesets" / corner["name"] / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    review.write_init(folder)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=1800, env=review.environment(folder))
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"too small|error", proc.stdout + proc.stderr, re.I):
        raise SystemExit(f"nodesets: power-on run at {corner['name']} failed, see {folder}/run.log")
    raw = read_raw_last(folder / "power_on.raw")
    if abs(raw["time"] - RUN_END) > 1e-6:
        raise SystemExit(f"nodesets: power-on run stopped at {raw['time']} s")
    nodes = {}
    for name, value in raw.items():
        m = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([a-z_][a-z0-9_.]*)", name)
        node = m.group(1) if m else None
        if node and node != "time" and not SKIP.search(node) and not EASY.search(node):
            nodes[extracted(node)] = value
    return nodes


def extracted(node):
    """The node's name in the channel with the drawn core extracted.

    signoff simulates pre_core as one flat extracted netlist, whose inner
    nets keep their schematic names with the hierarchy joined by '_'.
    """
    if node.startswith(CORE):
        return CORE + node[len(CORE):].replace(".", "_")
    return node


def parameter(node):
    return "ns_" + re.sub(r"[^a-z0-9]", "_", node)


def shift_terms(node, shifts):
    terms = ""
    for param, (scale, base, moved) in shifts.items():
        delta = moved[node] - base[node]
        if abs(delta) >= 5e-6:
            terms += f"{delta:+.5f}*{scale.format(param)}"
    return terms


def run_and_solve(copies, alters, figure, failure):
    """Control lines of a power-on run, the operating point from its end, and
    the check that stops the deck when that point is not found."""
    return [f"tran 10u {RUN_END:g} 0 100u uic"] + copies + ["alterparam rsel=0"] + alters + [
        "reset",
        "option abstol=1e-12",
        "op",
        "* a failed operating point leaves an empty plot, so the sentinel stays",
        f"let {figure} = 1e6",
        f"let {figure} = 1000*(v(xch.pre_out) - v(vref))",
        f'echo "{figure} = $&{figure}"',
        f"if abs({figure}) > 100",
        f'  echo "error: {failure}, pre_out is $&{figure} mV from vref"',
        "  quit 1",
        "end",
        ".endc"]


def write_includes(nodes, shifts):
    """shifts maps a deck parameter to (scale, base run, moved run)."""
    banner = ["* Generated by tools/nodesets.py. Do not edit; run the tool again after a",
              "* change of the circuits."]
    names = sorted(n for n in nodes if n not in AT_VREF)
    params = [f".param {parameter(n)}=0" for n in names]
    sets = []
    for node in names + sorted(AT_VREF):
        keyword = ".nodeset"
        value = "vref*(1-rsel)" if node in AT_VREF else parameter(node) + shift_terms(node, shifts)
        sets.append(f"{keyword} v({node})={{{value}}}")
    NODESETS.write_text("\n".join(banner + [
        "* Starting values of the operating point, one parameter a node. They are 0",
        "* in the power-on run, whose start ngspice sets from them too, and hold the",
        "* end of that run afterwards, moved with gsel and vcv."] + params + sets) + "\n")

    copies = [f"let {parameter(n)} = v({n})[length(time)-1]" for n in names]
    alters = [f"alterparam {parameter(n)}=$&{parameter(n)}" for n in names]
    POWER_ON.write_text("\n".join(banner + [
        ".control",
        "* Power-on run at the deck's corner and sample, then the operating point",
        "* from its end. A failed operating point stops the run, because ngspice's",
        "* transient fallback is off.",
        "optran 1 0 1 0 0 0",
        "* Transient current tolerance 10 pA: C1's top-plate resistor on x turns",
        "* rounding into about 0.6 pA there, which fails the default 1 pA at every",
        "* Newton step. The operating point keeps 1 pA.",
        "option abstol=1e-11",
        ] + run_and_solve(copies, alters, "pre_offset_mv", "operating point not found")) + "\n")
    zeros = [f"alterparam {parameter(n)}=0" for n in names]
    POWER_AGAIN.write_text("\n".join(banner + [
        ".control",
        "* A second power-on run at the control voltage the deck has set in vc_on",
        "* and vcv, for an operating point that the first one's end cannot reach",
        "* (the return's active side changes with vc at some corners).",
        "alterparam rsel=1"] + zeros + [
        "reset",
        "option abstol=1e-11",
        ] + run_and_solve(copies, alters, "pre_again_mv",
                          "operating point not found after the second power-on")) + "\n")
    print(f"nodesets: {NODESETS.relative_to(ROOT)}, {POWER_ON.relative_to(ROOT)} and "
          f"{POWER_AGAIN.relative_to(ROOT)}, {len(names)} nodes")


def fixture_vc_on():
    """The control voltage of the fixture's power-on run."""
    m = re.search(r"^\.param .*\bvc_on=(\S+)", (ROOT / "benches/fixture.inc").read_text(), re.M)
    if not m:
        raise SystemExit("nodesets: benches/fixture.inc sets no vc_on")
    return float(m.group(1))


def main():
    corner = review.corner_of("tt")
    vc_low = fixture_vc_on()
    nodes = power_on(corner, "base")
    gain = power_on(corner, "gain", {"egain": "egain  gset   0      ramp   0      {vdd}"})
    control = power_on(corner, "vc", {"evc": f"evc    vc_s   0      ramp   0      {VC_HIGH}"})
    shifts = {"gsel": ("({}-g_on)", nodes, gain),
              "vcv": (f"({{}}-vc_on)/{VC_HIGH - vc_low:g}", nodes, control)}
    write_includes(nodes, shifts)


if __name__ == "__main__":
    main()
