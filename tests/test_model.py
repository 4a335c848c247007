"""Gate 3: the extracted cell against its Verilog model, at the end of each flat top.

At tt and ss, at the spec's model_check_ramps_ns, bits 0,1,1,0,1,0: where the model
(Icarus, -gspecify, N driven as 1'bx, inputs changing at mid-ramp) says 0/1 the
analog Y is full swing, where it says x Y is neutral. Damaged cases must fail: the
model fed swapped P/P_B, and the netlist with the pass gate cut from the inner node.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import simcases as sc
from lasplit.errors import LasplitError
from lasplit.sim import levels as lv
from lasplit.sim import sequence
from lasplit.sim.bench import cell_netlist, read_subckt
from lasplit.spec import spec, vdd

pytestmark = pytest.mark.xdist_group("sim")
L = spec()["levels"]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


@pytest.mark.parametrize("corner", sc.MODEL_CORNERS)
@pytest.mark.parametrize("ramp", sc.MODEL_RAMP_NS)
def test_extracted_matches_model(root, corner, ramp):
    res = sc.run(root, corner, [ramp], bits=sc.MODEL_BITS)
    assert res["netlist"].endswith(".spice") and "schematic" not in Path(res["netlist"]).name
    bad = sc.model_mismatches(res, corner, root / f"model_{corner}_{ramp:g}")
    assert bad == [], f"{corner} {ramp} ns: Y differs from the model at {bad}"


def test_model_fed_swapped_pass_fails(root):
    corner, ramp = sc.MODEL_CORNERS[0], sc.MODEL_RAMP_NS[0]
    res = sc.run(root, corner, [ramp], bits=sc.MODEL_BITS)
    bad = sc.model_mismatches(res, corner, root / "model_swapped", swap_pass=True)
    assert len(bad) >= len(sc.MODEL_BITS), bad


def cut_pass_gate(src: Path, dst: Path) -> Path:
    """A copy of the netlist whose pass-gate FETs (gates P, P_B) no longer reach the
    inner node: their channel terminal other than Y is renamed to a node of its own."""
    sub = read_subckt(src, sc.CELL)
    cut = {f["name"]: f for f in sub.fets if sub.net(f["g"]) in ("P", "P_B")}
    assert len(cut) == 2, sub.fets
    out = []
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok and tok[0] in cut:
            f = cut[tok[0]]
            inner = f["s"] if sub.net(f["d"]) == "Y" else f["d"]
            assert sub.net(inner) != "Y"
            tok[1:5] = ["YB_CUT" if t == inner else t for t in tok[1:5]]
            line = " ".join(tok)
        out.append(line)
    dst.write_text("\n".join(out) + "\n")
    return dst


def test_cut_inner_node_fails(root):
    corner, ramp = sc.MODEL_CORNERS[0], sc.MODEL_RAMP_NS[0]
    good = cell_netlist(sc.CELL, sc.NETLIST, root / "build")
    bad_net = cut_pass_gate(good, root / "model_cut.spice")
    res = sc.run(root, corner, [ramp], bits=sc.MODEL_BITS, netlist=bad_net, name="model_cut")
    bad = sc.model_mismatches(res, corner, root / "model_cut")
    # Y stays neutral: every read boundary where the model says 0 or 1 must fail
    want01 = sum(sequence.expected_y(b)[k] in "01" for b in sc.MODEL_BITS for k in sequence.READ)
    assert want01 > 0 and len(bad) >= want01, bad


# The level reading itself: each limit, each side, each kind --------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_level_limits(corner):
    v = vdd(corner)
    eps = 1e-4
    swing = (1 - L["full_swing_min"]) * v
    band = L["neutral_band"] * v
    cases = [("0", swing - eps, True), ("0", swing + eps, False),
             ("1", v - swing + eps, True), ("1", v - swing - eps, False),
             ("N", v / 2 + band - eps, True), ("N", v / 2 + band + eps, False),
             ("N", v / 2 - band + eps, True), ("N", v / 2 - band - eps, False),
             ("z", v / 2, False)]
    for want, volts, ok in cases:
        assert lv.matches(volts, v, want) is ok, (want, volts)
    assert lv.classify(L["low_max"] * v - eps, v) == "0"
    assert lv.classify(L["low_max"] * v + eps, v) == "?"
    assert lv.classify(L["high_min"] * v + eps, v) == "1"
    assert lv.classify(L["high_min"] * v - eps, v) == "?"
    assert lv.classify(v / 2 + band - eps, v) == "N"
    assert lv.compare([v / 2, swing + eps], ["N", "0"], v)[0]["boundary"] == 1


def test_model_stimulus_is_the_sequence(tmp_path):
    """The model under the SCRL cycle gives exactly sequence.expected_y, x for neutral."""
    bits = [0, 1, 1, 0]
    got = lv.model_levels(sc.CELL, bits, 20, tmp_path)
    want = [s.replace("N", "x") for s in lv.expected_y(sc.CELL, bits)]
    assert got == want


def test_model_delay_must_settle(tmp_path):
    with pytest.raises(LasplitError, match="half a tick"):
        lv.model_levels(sc.CELL, [0, 1], 2, tmp_path, rise_ns=1.0, fall_ns=1.0)


def test_level_count_mismatch():
    with pytest.raises(LasplitError, match="expected"):
        lv.compare([0.0, 1.8], ["0"], 1.8)
