"""The SCRL bench: its waveform files, its energy bookkeeping, its hooks and refusals."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

import simcases as sc
from lasplit.errors import LasplitError
from lasplit.sim import bench, raw, sequence
from lasplit.sim.bench import read_subckt, simulate
from lasplit.spec import spec

pytestmark = pytest.mark.xdist_group("sim")
RAMP = sc.MODEL_RAMP_NS[0]
CELL_SOURCES = ["A", "PHI", "PHI_B", "PSI", "PSI_B", "P", "P_B", "VDD", "VSS"]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


@pytest.fixture(scope="module")
def tt(root):
    """tt at the model-check ramp, alternating data, 6 cycles (shared with test_model)."""
    res = sc.run(root, "tt", [RAMP], name="sim_tt")
    side = json.loads((root / "waves" / "sim_tt.json").read_text())
    plots = raw.read_plots(root / "waves" / "sim_tt.raw")
    return res, side, plots


def test_sidecar_format(tt, root):
    res, side, plots = tt
    assert set(side) == {"cell", "corner", "vdd", "plots", "power_clocks", "switches", "results"}
    assert (side["cell"], side["corner"], side["vdd"]) == (sc.CELL, "tt", spec()["corners"]["tt"]["vdd_v"])
    assert side["plots"] == [{"ramp_ns": RAMP, "tick_s": RAMP * 1e-9, "cycles": 6,
                              "ticks_per_cycle": sequence.TICKS}]
    assert len(plots) == 1
    assert side["power_clocks"] == ["v(phi)", "v(phi_b)", "v(psi)", "v(psi_b)"]
    p = plots[0]
    for v in side["power_clocks"]:
        assert v in p
    sub = read_subckt(Path(res["netlist"]), sc.CELL)
    fets = [f for s in side["switches"] for f in s["fets"]]
    assert len(fets) == 2 * len(sub.fets)               # F and R, every device once
    assert len({f["name"] for f in fets}) == len(fets)
    for s in side["switches"]:
        assert set(s) == {"name", "a", "b", "fets"}
        for node in (s["a"], s["b"]):
            assert node is None or node in p, node
        for f in s["fets"]:
            assert set(f) == {"name", "type", "gate", "id", "vth"} and f["type"] in "np"
            assert f["gate"] in p and f["id"] in p and f["vth"] in p
            assert f["id"].startswith("i(@m.") and f["id"].endswith("[id])")
        # one switch = one unordered pair of channel nodes
    pairs = [frozenset((s["a"], s["b"])) for s in side["switches"]]
    assert len(pairs) == len(set(pairs))
    # the pass gates of F and R are each one switch of an nfet and a pfet, onto Y
    onto_y = [s for s in side["switches"] if "v(y)" in (s["a"], s["b"])]
    assert sorted(sorted(f["type"] for f in s["fets"]) for s in onto_y) == [["n", "p"], ["n", "p"]]
    # every node voltage, inner nodes too
    inner = {n for n in sub.nodes if n not in sub.ports}
    for inst in ("xf", "xr"):
        for n in inner:
            assert f"v({inst}.{n.lower()})" in p, n
    assert side["results"]["ramps"][0]["e_item_fj"] == res["ramps"][0]["e_item_fj"]


def test_waveforms_are_the_sequence(tt):
    """The sources in the raw file are sequence.levels at every boundary."""
    _, side, plots = tt
    p = plots[0]
    T = side["plots"][0]["tick_s"]
    lev = sequence.levels([0, 1, 0, 1, 0, 1], side["vdd"])
    for s, node in bench.NODES.items():
        got = np.interp(np.arange(len(lev[s])) * T, p["time"], p[f"v({node})"])
        assert np.allclose(got, lev[s], atol=1e-6), s


def test_energy_from_every_source(tt):
    res, _, _ = tt
    (row,) = res["ramps"]
    assert list(row["sources_fj"]) == CELL_SOURCES
    assert row["e_item_fj"] == pytest.approx(sum(row["sources_fj"].values()))
    assert set(row["inv_sources_fj"]) == {"A", "VDD", "VSS"}
    assert row["inv_e_item_fj"] == pytest.approx(sum(row["inv_sources_fj"].values()))
    # the kit inverter: about C*V^2/2 of the load and its own capacitance per item
    assert 0.5 < row["inv_e_item_fj"] / (10e-15 * 1.8 ** 2 * 1e15) < 1.5
    assert 0 < row["e_item_fj"] < row["inv_e_item_fj"] / 10
    assert row["ratio"] == pytest.approx(row["inv_e_item_fj"] / row["e_item_fj"])
    assert res["window_cycles"] == [4, 5] and res["items"] == 2
    assert row["levels_ok"], row["level_errors"]


def test_energy_window_is_settled(root, tt):
    """Cycles 2-3 (a 4-cycle run) and 4-5 (6 cycles) give the same energy per item."""
    res, _, _ = tt
    short = sc.run(root, "tt", [RAMP], bits=[0, 1, 0, 1], name="sim_tt_4cycles")
    assert short["window_cycles"] == [2, 3]
    assert short["ramps"][0]["e_item_fj"] == pytest.approx(res["ramps"][0]["e_item_fj"], rel=0.005)


def test_edit_plants_a_fault(root, tt):
    """edit(): PSI never splits, so R's pass gate hands Y to a neutral inner node."""
    good, _, _ = tt

    def no_psi(lev):
        n = len(lev["PSI"])
        lev["PSI"][:] = [lev["PSI"][0]] * n
        lev["PSI_B"][:] = [lev["PSI_B"][0]] * n

    res = simulate(sc.CELL, "tt", [RAMP], root / "waves", netlist=sc.NETLIST,
                   build_dir=root / "build", edit=no_psi, name="sim_fault_psi")
    (row,) = res["ramps"]
    assert not row["levels_ok"]
    handed = {k for k in range(sequence.TICKS)       # R drives Y while Y should be valid
              if sequence.PASS_LOW[0] <= k <= sequence.PASS_LOW[1]
              and sequence.OUT_VALID[0] <= k <= sequence.OUT_VALID[1]}
    assert handed and {e["boundary"] % sequence.TICKS for e in row["level_errors"]} >= handed
    assert row["e_item_fj"] > 3 * good["ramps"][0]["e_item_fj"]
    side = json.loads((root / "waves" / "sim_fault_psi.json").read_text())
    assert side["cell"] == sc.CELL and len(raw.read_plots(root / "waves" / "sim_fault_psi.raw")) == 1


def test_refusals(root, tmp_path):
    def run(**kw):
        args = dict(cell=sc.CELL, corner="tt", ramps_ns=[RAMP], out_dir=tmp_path,
                    netlist="schematic", build_dir=root / "build")
        args.update(kw)
        return simulate(**args)

    with pytest.raises(LasplitError, match="unknown netlist kind"):
        run(netlist="layout")
    with pytest.raises(LasplitError, match="netlist file not found"):
        run(netlist=tmp_path / "none.spice")
    with pytest.raises(LasplitError, match="ramps"):
        run(ramps_ns=[0])
    with pytest.raises(LasplitError, match="unknown corner"):
        run(corner="sf")
    with pytest.raises(LasplitError, match="unknown cell"):
        run(cell="scrl_nope_1")
    with pytest.raises(LasplitError, match="bits"):
        run(bits=[0, 2, 1])
    with pytest.raises(LasplitError, match="edit"):
        run(edit=lambda lev: lev.pop("P_B"))
    with pytest.raises(LasplitError, match="load"):
        run(load_ff=-1)
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt scrl_inv_1 A Y\nX1 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(LasplitError, match="ports"):
        run(netlist=wrong)
    assert not list(tmp_path.glob("*.raw"))           # nothing half-written


def test_read_subckt_refuses_hierarchy(tmp_path):
    p = tmp_path / "h.spice"
    p.write_text(".subckt scrl_inv_1 A Y\nX1 A Y other_cell\n.ends\n")
    with pytest.raises(LasplitError, match="flat netlists"):
        read_subckt(p, sc.CELL)
    with pytest.raises(LasplitError, match="no .subckt"):
        read_subckt(p, "scrl_nand2_1")


def test_switches_join_resistor_subnodes(tmp_path):
    """Extracted R splits a net: FETs on sub-nodes of one net still form one switch."""
    p = tmp_path / "r.spice"
    p.write_text(".subckt c A Y VSS\nX1 YB.n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                 "X2 YB.n2 A Y VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                 "X3 Y A YB VSS sky130_fd_pr__pfet_01v8 w=1 l=1\n"
                 "R1 YB.n1 YB 1\nR2 YB YB.n2 2\n.ends\n")
    sw, saves = bench.switches(read_subckt(p, "c"), {"xf": {"A": "a", "Y": "y", "VSS": "vss"}})
    assert sorted((s["a"], s["b"], len(s["fets"])) for s in sw) == [
        ("v(vss)", "v(xf.yb)", 1), ("v(xf.yb)", "v(y)", 2)]
    assert "@m.xf.x2.msky130_fd_pr__nfet_01v8[id]" in saves
