"""The bias cell's icode steering (xschem/cells/bias.sch) as a thermometer: the cell netlisted by
scripts/netlist.tcl, its pmos pass switches read as conducting when the gate is low (icode0-3 and
their complements icn0-3 at each code), and for every icode 0 to 15 each branch N9_m (m = 1 to 15)
followed switch by switch from its drain: exactly one switch on at every node, the path ending
at vbn when icode >= m and at vss otherwise; the always-on branch N8 into vbn through N25.
Known answers both ways: the cell as drawn passes; a copy with two gates swapped, with a switch
left out, or with a switch's gate tied to the wrong bit, fails."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bias_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias")
    done = subprocess.run(["tclsh", str(ROOT / "scripts" / "netlist.tcl"), str(out), "bias"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return (out / "bias.spice").read_text()


def transistors(text):
    """{name: (d, g, s, b, model)} of the .subckt bias's FinFETs; an error on an unread line."""
    body = re.search(r"^\.subckt bias .*?^\.ends", text, re.S | re.M)
    if not body:
        raise ValueError("no .subckt bias")
    out = {}
    for line in body.group(0).splitlines():
        if line[:1] in "Nn":
            w = line.split()
            if len(w) < 6:
                raise ValueError(f"unread transistor line: {line!r}")
            out[w[0]] = (w[1], w[2], w[3], w[4], w[5])
    return out


def code_levels(code):
    """The gate nets' logic levels at an icode: icode0-3 and the complements icn0-3."""
    lv = {}
    for b in range(4):
        bit = (code >> b) & 1
        lv[f"icode{b}"] = bit
        lv[f"icn{b}"] = 1 - bit
    return lv


def steering(devs, code):
    """Where each branch's current goes at an icode: {m: 'vbn' or 'vss'} for the branches N9_m,
    following the pass switches (pmos on when their gate is low) from the branch's drain. An
    error when a node has no switch on or more than one, or a path loops."""
    lv = code_levels(code)
    branch = {}
    for name, (d, g, s, b, model) in devs.items():
        m = re.fullmatch(r"N9_(\d+)", name)
        if m:
            branch[int(m.group(1))] = d
    on = {}
    for name, (d, g, s, b, model) in devs.items():
        if g in lv and model.startswith("pmos") and lv[g] == 0:
            on.setdefault(s, []).append(d)
    out = {}
    for m, node in sorted(branch.items()):
        seen = set()
        while node not in ("vbn", "vss"):
            nxt = on.get(node, [])
            if len(nxt) != 1:
                raise ValueError(f"icode {code}: node {node} of branch {m} has {len(nxt)} switches on")
            if node in seen:
                raise ValueError(f"icode {code}: branch {m} loops at {node}")
            seen.add(node)
            node = nxt[0]
        out[m] = node
    return out


def check_thermometer(devs):
    branches = sorted(int(n[3:]) for n in devs if re.fullmatch(r"N9_\d+", n))
    assert branches == list(range(1, 16)), f"branches N9_m: {branches}"
    d8 = devs["N8"][0]
    assert devs["N25"][2] == d8 and devs["N25"][0] == "vbn", "N8 reaches vbn through N25"
    for code in range(16):
        got = steering(devs, code)
        want = {m: ("vbn" if code >= m else "vss") for m in range(1, 16)}
        assert got == want, f"icode {code}: {got}"


def test_the_drawn_cell_is_a_thermometer(bias_netlist):
    devs = transistors(bias_netlist)
    check_thermometer(devs)
    # one 1-fin instance a branch, each over its own resistor
    for m in range(1, 16):
        d, g, s, b, model = devs[f"N9_{m}"]
        assert g == "vbq" and model == "pmos_lvt"
        assert re.search(rf"^R9_{m} vdd {s} ", bias_netlist, re.M), f"R9_{m} in N9_{m}'s source"


def test_each_code_adds_one_branch(bias_netlist):
    devs = transistors(bias_netlist)
    counts = [sum(v == "vbn" for v in steering(devs, c).values()) for c in range(16)]
    assert counts == list(range(16))


def test_two_gates_swapped_fail(bias_netlist):
    devs = transistors(bias_netlist)
    # the first switch on icn3 and the first on icode3, their gates swapped
    a = next(n for n, v in devs.items() if n.startswith("N13_") and v[1] == "icn3")
    b = next(n for n, v in devs.items() if n.startswith("N13_") and v[1] == "icode3")
    bad = dict(devs)
    bad[a] = devs[a][:1] + ("icode3",) + devs[a][2:]
    bad[b] = devs[b][:1] + ("icn3",) + devs[b][2:]
    with pytest.raises((AssertionError, ValueError)):
        check_thermometer(bad)


def test_a_missing_switch_fails(bias_netlist):
    devs = transistors(bias_netlist)
    bad = {n: v for n, v in devs.items() if n != "N13_30"}
    with pytest.raises((AssertionError, ValueError)):
        check_thermometer(bad)


def test_a_gate_on_the_wrong_bit_fails(bias_netlist):
    devs = transistors(bias_netlist)
    a = next(n for n, v in devs.items() if n.startswith("N13_") and v[1] == "icn1")
    bad = dict(devs)
    bad[a] = devs[a][:1] + ("icn2",) + devs[a][2:]
    with pytest.raises((AssertionError, ValueError)):
        check_thermometer(bad)


def test_no_subckt_fails():
    with pytest.raises(ValueError):
        transistors(".subckt lpf cp vctrl\n.ends\n")
