"""lib/lasplit.mk, the fragment a user's ORFS design includes to place lasplit cells
safely, and the gate on the lasplit nets of any routed result (block.check_lasplit).

tests/cases/user_design is a user's design: RTL kit logic clocked by CLK (flops, a
clock tree and port buffers to do) beside two SCRL stages of lasplit cells instantiated
by name and a bidirectional latch holding one of their outputs (every registered cell),
whose power-clocks, pass-gate and latch-gate controls its SDC defines as clocks. ORFS's
stock synthesis and flow run it once a session on 2 cores to detailed route (finish
only merges the GDS, which the gate does not read). Asserted: it routes without a DRC
miss; no cell on a power-clock or pass-gate net and nothing added to an SCRL node; the
kit side still got its port buffers and clock tree (the fragment freezes only the
lasplit nets); the flow's time is recorded (junit property flow_seconds).

Each hook, one flow step on that run's own odb (openroad, seconds), beside its case
just past: without the POST_SYNTH_TCL hook buffer_ports buffers the lasplit ports;
without the PRE_CTS_TCL hook TritonCTS stops on a power-clock (ODB-0372); with it CTS
builds CLK's tree only, or none when every clock is a power-clock. Then the fragment's
make values and refusals, and the platform PDN's smallest core.
"""
from __future__ import annotations

import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import runcache
from conftest import REPO
from lasplit import tech
from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.roles import CONTROL_ROLES, SUPPLY_ROLES
from lasplit.signoff import block

pytestmark = pytest.mark.xdist_group("fragment")

USER = REPO / "tests" / "cases" / "user_design"
CONFIG = USER / "config.mk"
PROBE = USER / "hook_probe.tcl"
FRAGMENT = REPO / "lib" / "lasplit.mk"
POST_SYNTH = REPO / "block" / "dont_touch.tcl"
PRE_CTS = REPO / "block" / "cts_nets.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "sky130hd"
NAND, INV, LATCH = "scrl_nand2_1", "scrl_inv_1", "scrl_tgl_1"
# the design as written (user_top.v, flattened by synthesis)
LASPLIT_INSTS = {"u_scrl.F1": NAND, "u_scrl.G1": INV, "u_scrl.F2": INV, "u_scrl.G2": INV,
                 "u_scrl.L3": LATCH}
LATCH_PORTS = ("F3", "F3_B", "R3", "R3_B")          # a pin each: the latch's gates
CONTROL_PORTS = ("PHI1", "PHI1_B", "P1", "P1_B", "PHI2", "PHI2_B", "P2", "P2_B", *LATCH_PORTS)
BUF = f"{tech.REF_LIB}__buf_1"
DIODE = f"{tech.REF_LIB}__diode_2"


# --- the user's design through the flow, once ---------------------------------------

@pytest.fixture(scope="session")
def flow(tmp_path_factory, cell_build) -> dict:
    """The user design from RTL to detailed route; the routed result and the synthesized
    design (the reference) as routed.tcl dumps them."""
    tmp = tmp_path_factory.mktemp("user_design")
    r = block.run_orfs(CONFIG, tmp / "work", {"LASPLIT_GDS_DIR": str(cell_build)},
                       target="route", what="user_design flow")
    res = r["results"] / "user_top" / "base"
    dump = block.parse_routed(block.export_routed(res / "5_route.odb", tmp / "routed")["dump"].read_text())
    ref = block.parse_routed(block.export_routed(res / "1_synth.odb", tmp / "synth")["dump"].read_text())
    return {**r, "res": res, "dump": dump, "ref": ref,
            "logs": r["work"] / "logs" / "sky130hd" / "user_top" / "base"}


def lasplit_insts(dump: dict) -> dict[str, str]:
    return {i: m for i, (m, _) in dump["insts"].items() if m in names()}


def test_user_design_routes(flow, record_property):
    """Stock synthesis to detailed route, every stage run; DRT ends with no violation,
    no net over the antenna ratio."""
    assert list(flow["stages"]) == ["synth", "floorplan", "place", "cts", "route"]
    assert (flow["res"] / "5_route.odb").is_file()
    drt = re.findall(r"Number of violations = (\d+)", (flow["logs"] / "5_2_route.log").read_text())
    assert drt and int(drt[-1]) == 0, drt
    assert flow["dump"]["antenna"] == 0
    record_property("flow_seconds", round(flow["seconds"], 1))
    print(f"user_design flow to route on {block.FLOW_CORES} cores: {flow['seconds']:.0f} s "
          + ", ".join(f"{k} {v:.0f} s" for k, v in flow["stages"].items()))


def test_synthesis_kept_the_lasplit_cells_as_written(flow):
    """Every registered cell is in the design; synthesis kept the instances as written
    and inferred none (DONT_USE_CELLS) from the RTL."""
    assert set(LASPLIT_INSTS.values()) == set(names())
    assert lasplit_insts(flow["ref"]) == LASPLIT_INSTS
    assert lasplit_insts(flow["dump"]) == LASPLIT_INSTS


def test_lasplit_nets_free(flow):
    """The gate on the routed result: against the synthesized design and alone."""
    got = block.check_lasplit(flow["dump"], flow["ref"])
    assert got["ok"], got["problems"]
    assert block.check_lasplit(flow["dump"])["ok"]
    assert set(got["controls"]) == set(CONTROL_PORTS)
    for port in CONTROL_PORTS:
        net = flow["dump"]["nets"][port]
        assert net["ports"] == {port} and net["dont_touch"]
        assert {(i, m) for i, m, _ in net["pins"]} <= set(LASPLIT_INSTS.items())
        want = 1 if port in LATCH_PORTS else 2                    # two gates a stage, one latch
        assert len(net["pins"]) == want, (port, net["pins"])


def test_hooks_ran(flow):
    """The fragment's hooks ran where ORFS sources them and said what they did."""
    log = flow["log"].read_text()
    nets = len(block.lasplit_nets(flow["ref"]))
    assert f"lasplit: dont_touch on {nets} nets of {len(LASPLIT_INSTS)} lasplit instances" in log
    assert f"lasplit: no clock tree on {' '.join(CONTROL_PORTS)}; CTS on CLK" in log


def test_kit_side_still_buffered_and_clocked(flow):
    """The flow did its work on the design's own logic: buffer_ports put a buffer on the
    kit ports D and Q, and CTS a clock tree between CLK and the flops."""
    ref, dump = flow["ref"], flow["dump"]
    added = {i: m for i, (m, phys) in dump["insts"].items() if i not in ref["insts"] and not phys}
    for port, pin in (("D", "A"), ("Q", "X")):
        assert any(i in added and p == pin for i, _, p in dump["nets"][port]["pins"]), (port, dump["nets"][port])
    flops = {i for i, m in ref["insts"].items() if "dfxtp" in m[0]}
    assert len(flops) == 8 and {i for i, _, _ in ref["nets"]["CLK"]["pins"]} == flops
    clk = dump["nets"]["CLK"]["pins"]
    assert clk and all(i in added and "clkbuf" in m for i, m, _ in clk), clk
    assert not any(d["type"] == "SIGNAL" and name != "CLK" and name in ref["nets"]
                   and any(i in flops and p == "CLK" for i, _, p in d["pins"])
                   for name, d in dump["nets"].items())


# --- the gate's damage cases on the routed design -------------------------------------

def buffered(dump: dict, net: str, pins=None, name: str = "lasplit_test_buf") -> dict:
    """A buffer inserted on `net`: its input on the net, `pins` (default every pin of
    the net) moved to a new net that the buffer drives; the port stays."""
    d = copy.deepcopy(dump)
    src = d["nets"][net]
    moved = set(src["pins"]) if pins is None else set(pins)
    src["pins"] = (src["pins"] - moved) | {(name, BUF, "A")}
    d["insts"][name] = (BUF, False)
    d["nets"][f"{name}_X"] = {"type": "SIGNAL", "dont_touch": False, "routed": True,
                              "ports": set(), "pins": moved | {(name, BUF, "X")}}
    return d


def with_diode(dump: dict, net: str) -> dict:
    d = copy.deepcopy(dump)
    d["insts"]["ANTENNA_lasplit_test"] = (DIODE, False)
    d["nets"][net]["pins"].add(("ANTENNA_lasplit_test", DIODE, "DIODE"))
    return d


def touchable(dump: dict, net: str) -> dict:
    d = copy.deepcopy(dump)
    d["nets"][net]["dont_touch"] = False
    return d


def resized(dump: dict, inst: str, master: str) -> dict:
    d = copy.deepcopy(dump)
    d["insts"][inst] = (master, False)
    for net in d["nets"].values():
        net["pins"] = {(i, master if i == inst else m, p) for i, m, p in net["pins"]}
    return d


DAMAGE = {
    "buffer_on_PHI1": lambda d: buffered(d, "PHI1"),
    "buffer_on_one_sink_of_P2_B": lambda d: buffered(
        d, "P2_B", [sorted(p for p in d["nets"]["P2_B"]["pins"])[0]]),
    "buffer_on_node_n1": lambda d: buffered(
        d, "u_scrl.n1", [p for p in d["nets"]["u_scrl.n1"]["pins"] if p[2] == "A"]),
    "buffer_on_OUT": lambda d: buffered(d, "OUT", set()),
    "diode_on_P1": lambda d: with_diode(d, "P1"),
    "buffer_on_F3": lambda d: buffered(d, "F3"),
    "diode_on_R3_B": lambda d: with_diode(d, "R3_B"),
    "buffer_on_HOLD": lambda d: buffered(d, "HOLD", set()),
    "PHI2_B_not_dont_touch": lambda d: touchable(d, "PHI2_B"),
    "G1_resized_to_kit_inv": lambda d: resized(d, "u_scrl.G1", tech.KIT_INV),
}


@pytest.mark.parametrize("damage", DAMAGE, ids=list(DAMAGE))
def test_damage_fails(flow, damage):
    bad = DAMAGE[damage](flow["dump"])
    assert not block.check_lasplit(bad, flow["ref"])["ok"]
    if damage != "G1_resized_to_kit_inv":        # a resize needs the design to be seen
        assert not block.check_lasplit(bad)["ok"]


@pytest.mark.parametrize("net", ["Q", "D", "CLK"])
def test_buffer_on_kit_net_passes(flow, net):
    """A buffer on a kit-only net is the flow's business: the gate passes."""
    ok = buffered(flow["dump"], net)
    assert block.check_lasplit(ok, flow["ref"])["ok"]
    assert block.check_lasplit(ok)["ok"]


# --- the gate on one cell of each kind, every signal pin ------------------------------

def one_cell(cell: str) -> dict:
    """A routed dump of one instance X of `cell`, each signal pin on a port of its own
    (dont_touch, routed), and a kit buffer K between ports KI and KO."""
    d = {"die": (0.0, 0.0, 45.0, 45.0), "insts": {"X": (cell, False), "K": (BUF, False),
                                                  "TAP": (tech.TAP_CELL, True)},
         "nets": {}, "pins": {}, "antenna": 0}
    for pin, role in get(cell).roles.items():
        if role not in SUPPLY_ROLES:
            d["nets"][f"n_{pin}"] = {"type": "SIGNAL", "dont_touch": True, "routed": True,
                                     "ports": {f"n_{pin}"}, "pins": {("X", cell, pin)}}
    for net, pin in (("KI", "A"), ("KO", "X")):
        d["nets"][net] = {"type": "SIGNAL", "dont_touch": False, "routed": True,
                          "ports": {net}, "pins": {("K", BUF, pin)}}
    return d


def signal_pins():
    return [pytest.param(c, p, id=f"{c}-{p}") for c in names()
            for p, r in get(c).roles.items() if r not in SUPPLY_ROLES]


@pytest.mark.parametrize("cell,pin", signal_pins())
def test_buffer_on_each_pin_fails(cell, pin):
    """Per registered cell and signal pin: as built it passes; a buffer between the pin
    and its port fails, against the design and alone; a buffer on the kit net passes."""
    d = one_cell(cell)
    ref = copy.deepcopy(d)
    assert block.check_lasplit(d, ref)["ok"] and block.check_lasplit(d)["ok"]
    kinds = block.lasplit_nets(d)
    assert kinds[f"n_{pin}"] == ("control" if get(cell).roles[pin] in CONTROL_ROLES else "node")
    bad = buffered(d, f"n_{pin}")
    assert not block.check_lasplit(bad, ref)["ok"] and not block.check_lasplit(bad)["ok"]
    assert block.check_lasplit(buffered(d, "KI"), ref)["ok"]


@pytest.mark.parametrize("cell,pin", [p for p in signal_pins()
                                      if get(p.values[0]).roles[p.values[1]] in CONTROL_ROLES])
def test_control_net_needs_its_port(cell, pin):
    """A power-clock or pass-gate net comes from a port: driven from inside (no port), or
    with a second port, it fails; a pin left open fails."""
    d = one_cell(cell)
    no_port = copy.deepcopy(d)
    no_port["nets"][f"n_{pin}"]["ports"] = set()
    two = copy.deepcopy(d)
    two["nets"][f"n_{pin}"]["ports"].add("EXTRA")
    open_pin = copy.deepcopy(d)
    del open_pin["nets"][f"n_{pin}"]
    for bad in (no_port, two, open_pin):
        assert not block.check_lasplit(bad)["ok"]


# --- each hook, one flow step on the run's odb ------------------------------------------

def probe(flow, tmp: Path, odb: str, step: str, hook: Path | None, clear: bool = False,
          sdc: Path | None = None, env: dict | None = None,
          cache: Path | None = None) -> tuple[subprocess.CompletedProcess, Path]:
    """One flow step (hook_probe.tcl) on the flow's odb; with `cache` (the run_cache
    fixture), made once in this pytest run for the same script, odb, step, hook, SDC and
    variables, every other caller reading that run's output and odb."""
    if cache is not None:
        k = runcache.key("probe", PROBE, flow["res"] / odb, step, str(hook or ""), hook or b"", clear,
                         sdc or flow["res"] / "3_place.sdc", sorted((env or {}).items()))
        return runcache.shared(cache, k, lambda: probe(flow, tmp, odb, step, hook, clear, sdc, env))
    out = tmp / f"{step}.odb"
    full = {**os.environ, "OMP_NUM_THREADS": "1", "FLOW_HOME": str(FLOW_HOME),
            "LASPLIT_CELLS": " ".join(names()),
            "PROBE_LIBS": f"{PLATFORM_DIR}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib {REPO}/lib/lasplit_tt.lib",
            "PROBE_ODB": str(flow["res"] / odb), "PROBE_SDC": str(sdc or flow["res"] / "3_place.sdc"),
            "PROBE_CLEAR": "1" if clear else "0", "PROBE_HOOK": str(hook or ""),
            "PROBE_STEP": step, "PROBE_OUT": str(out), **(env or {})}
    proc = subprocess.run([tech.tool("openroad"), "-no_init", "-exit", str(PROBE)], cwd=tmp,
                          env=full, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return proc, out


def probe_dump(out: Path, tmp: Path) -> dict:
    return block.parse_routed(block.export_routed(out, tmp / "dump")["dump"].read_text())


@pytest.mark.parametrize("hook", [False, True], ids=["without_hook", "with_hook"])
def test_post_synth_hook_keeps_buffer_ports_off(flow, tmp_path, hook, run_cache):
    """buffer_ports (global_place.tcl) on the floorplan with every dont_touch taken off:
    it buffers the lasplit data ports (the power-clocks and latch gates are clocks here,
    which it skips anyway) and the gate fails; after the hook it buffers D and Q only.
    The SCRL outputs OUT and OUT2 get none either way: their drivers are Y pins, inout in
    our Liberty (tests/test_synth.py), and buffer_ports buffers an output port's driver
    only when it is an output pin. The latch's held node HOLD is one (its Y an output,
    the Liberty's latch form): without the hook it gets a buffer."""
    proc, out = probe(flow, tmp_path, "2_floorplan.odb", "ports", POST_SYNTH if hook else None, clear=True,
                      cache=run_cache)
    assert "PROBE-DONE" in proc.stdout, proc.stdout[-2000:]
    d = probe_dump(out, tmp_path)
    assert block.check_lasplit(d, flow["ref"])["ok"] is hook
    buffers = {i for i, (m, _) in d["insts"].items() if i not in flow["ref"]["insts"] and "buf" in m}
    buffered = {p for p, net in d["nets"].items() if p in net["ports"]
                and any(i in buffers for i, _, _ in net["pins"])}
    assert buffered == ({"D", "Q"} if hook else {"D", "Q", "IN", "IN2", "IN3", "RHOLD", "HOLD"}), \
        (buffered, buffers)


def test_main_check(flow, tmp_path, run_cache):
    """`python3 -m lasplit.signoff.block --check ODB`, the gate for a user's own routed
    design: PASS and exit 0 on the routed run (against 1_synth.odb beside it); FAIL,
    exit 1 and the nets named on the floorplan buffered without the hook."""
    def check(*args):
        return subprocess.run([sys.executable, "-m", "lasplit.signoff.block", "--check", *map(str, args)],
                              cwd=REPO, text=True, capture_output=True)
    good = check(flow["res"] / "5_route.odb")
    assert good.returncode == 0 and "lasplit nets: PASS" in good.stdout, good.stdout + good.stderr
    assert f"against {flow['res'] / '1_synth.odb'}" in good.stdout
    _, out = probe(flow, tmp_path, "2_floorplan.odb", "ports", None, clear=True, cache=run_cache)
    bad = check(out, "--reference", flow["res"] / "1_synth.odb")
    assert bad.returncode == 1 and "lasplit nets: FAIL" in bad.stdout
    assert re.search(r"SCRL node IN: .*clkdlybuf4s50_1", bad.stdout) or "u_scrl.F1/A on net" in bad.stdout, bad.stdout


def test_pre_cts_hook_needed(flow, tmp_path):
    """Without the hook TritonCTS takes the power-clocks the SDC defines and stops on
    their dont_touch (ODB-0372): the flow dies."""
    proc, _ = probe(flow, tmp_path, "3_place.odb", "cts", None)
    assert "PROBE-DONE" not in proc.stdout
    assert re.search(r"\[ERROR ODB-0372\] Attempt to disconnect iterm \S+/(PHI|PHI_B|P|P_B) of dont_touch net",
                     proc.stdout), proc.stdout[-2000:]


def test_pre_cts_hook_trees_clk_only(flow, tmp_path):
    proc, out = probe(flow, tmp_path, "3_place.odb", "cts", PRE_CTS)
    assert "PROBE-DONE" in proc.stdout, proc.stdout[-2000:]
    assert re.findall(r'Clock net "(\S+)" has \d+ sinks', proc.stdout) == ["CLK"]
    d = probe_dump(out, tmp_path)
    assert block.check_lasplit(d, flow["ref"])["ok"]
    assert any("clkbuf" in m for m, _ in (d["insts"][i] for i in d["insts"] if i not in flow["ref"]["insts"]))


def test_pre_cts_hook_skips_when_every_clock_is_a_power_clock(flow, tmp_path):
    sdc = tmp_path / "scrl_only.sdc"
    sdc.write_text("".join(l for l in (USER / "user_top.sdc").read_text().splitlines(True)
                           if "CLK" not in l))
    assert "create_clock -name PHI1 " in sdc.read_text()
    proc, out = probe(flow, tmp_path, "3_place.odb", "cts", PRE_CTS, sdc=sdc)
    assert "PROBE-DONE" in proc.stdout, proc.stdout[-2000:]
    assert "lasplit: clock_tree_synthesis skipped: every clock is on a lasplit net" in proc.stdout
    d = probe_dump(out, tmp_path)
    assert set(d["insts"]) == set(block.parse_routed(block.export_routed(
        flow["res"] / "3_place.odb", tmp_path / "before")["dump"].read_text())["insts"])


@pytest.mark.parametrize("hook,step,odb,var", [
    (POST_SYNTH, "none", "1_synth.odb", "LASPLIT_USER_POST_SYNTH_TCL"),
    (PRE_CTS, "none", "3_place.odb", "LASPLIT_USER_PRE_CTS_TCL"),
], ids=["post_synth", "pre_cts"])
def test_hook_chains_the_users_own(flow, tmp_path, hook, step, odb, var):
    """The design's own hook (set before the include) runs after lasplit's."""
    mine = tmp_path / "mine.tcl"
    mine.write_text('puts "USER-HOOK-RAN"\n')
    proc, _ = probe(flow, tmp_path, odb, step, hook, env={var: str(mine)})
    assert "PROBE-DONE" in proc.stdout, proc.stdout[-2000:]
    assert proc.stdout.index("lasplit:") < proc.stdout.index("USER-HOOK-RAN")


# --- the fragment's make values and refusals -----------------------------------------

def fragment_cells() -> list[str]:
    return re.search(r"^LASPLIT_ALL_CELLS := (.*)$", FRAGMENT.read_text(), re.M).group(1).split()


def test_fragment_cells_are_the_registry():
    assert fragment_cells() == names()


def user_config(tmp_path: Path, before: str = "", after: str = "") -> Path:
    path = tmp_path / "config.mk"
    path.write_text("export DESIGN_NAME = top\nexport PLATFORM ?= sky130hd\n" + before
                    + f"include {FRAGMENT}\n" + after)
    return path


def make_values(config: Path, *names_: str, overrides: tuple = ()) -> tuple[subprocess.CompletedProcess, dict]:
    """What make expands variables of a config to (after the fragment's include)."""
    show = "@" + ("; ".join(f"echo '{n}=$({n})'" for n in names_) if names_ else "true")
    proc = subprocess.run(["make", "-s", "-f", str(config), "--eval", f"show: ; {show}", "show", *overrides],
                          text=True, capture_output=True, cwd=config.parent)
    vals = dict(l.split("=", 1) for l in proc.stdout.splitlines() if "=" in l)
    return proc, {k: v.split() for k, v in vals.items()}


def test_fragment_values(tmp_path, cell_build):
    proc, v = make_values(user_config(tmp_path), "ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS",
                          "DONT_USE_CELLS", "POST_SYNTH_TCL", "PRE_CTS_TCL", "LASPLIT_USER_POST_SYNTH_TCL",
                          overrides=(f"LASPLIT_GDS_DIR={cell_build}",))
    assert proc.returncode == 0 and "lasplit.mk" not in proc.stderr, proc.stderr
    assert v["ADDITIONAL_LEFS"] == [str(REPO / "lib" / f"{c}.lef") for c in names()]
    assert v["ADDITIONAL_LIBS"] == [str(REPO / "lib" / "lasplit_tt.lib")]
    assert v["ADDITIONAL_GDS"] == [str(Path(cell_build) / c / f"{c}.gds") for c in names()]
    assert v["DONT_USE_CELLS"] == names()
    assert v["POST_SYNTH_TCL"] == [str(POST_SYNTH)] and v["PRE_CTS_TCL"] == [str(PRE_CTS)]
    assert v.get("LASPLIT_USER_POST_SYNTH_TCL", []) == []


def test_fragment_in_orfs(cell_build):
    """Through ORFS's own Makefile: the platform's dont_use list is kept and ours added,
    the views and hooks reach the flow."""
    def orfs(var: str) -> list[str]:
        proc = subprocess.run(["make", "-s", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                               f"LASPLIT_GDS_DIR={cell_build}", f"print-{var}"],
                              text=True, capture_output=True, cwd=cell_build)
        assert proc.returncode == 0, proc.stderr
        line = next(l for l in proc.stdout.splitlines() if l.startswith(f"{var}:"))
        return line.split(":", 1)[1].split()
    dont_use = orfs("DONT_USE_CELLS")
    assert set(names()) <= set(dont_use) and f"{tech.REF_LIB}__probe_p_8" in dont_use
    assert str(REPO / "lib" / "lasplit_tt.lib") in orfs("LIB_FILES")
    assert orfs("POST_SYNTH_TCL") == [str(POST_SYNTH)]
    assert [str(Path(cell_build) / c / f"{c}.gds") for c in names()] == \
        [g for g in orfs("GDS_FILES") if g.startswith(str(cell_build))]


def test_fragment_chains_a_hook_set_before(tmp_path):
    cfg = user_config(tmp_path, before="export POST_SYNTH_TCL = /my/post_synth.tcl\nexport PRE_CTS_TCL = /my/pre_cts.tcl\n")
    proc, v = make_values(cfg, "POST_SYNTH_TCL", "LASPLIT_USER_POST_SYNTH_TCL", "PRE_CTS_TCL",
                          "LASPLIT_USER_PRE_CTS_TCL")
    assert proc.returncode == 0, proc.stderr
    assert v["POST_SYNTH_TCL"] == [str(POST_SYNTH)] and v["LASPLIT_USER_POST_SYNTH_TCL"] == ["/my/post_synth.tcl"]
    assert v["PRE_CTS_TCL"] == [str(PRE_CTS)] and v["LASPLIT_USER_PRE_CTS_TCL"] == ["/my/pre_cts.tcl"]
    # set after the include, the design's hook replaces lasplit's (the gate then fails)
    _, after = make_values(user_config(tmp_path, after="export POST_SYNTH_TCL = /my/post_synth.tcl\n"),
                           "POST_SYNTH_TCL")
    assert after["POST_SYNTH_TCL"] == ["/my/post_synth.tcl"]


def test_fragment_cell_subset(tmp_path):
    """The views of the cells named; every lasplit cell stays dont_use."""
    _, v = make_values(user_config(tmp_path), "ADDITIONAL_LEFS", "DONT_USE_CELLS",
                       overrides=(f"LASPLIT_CELLS={INV}",))
    assert v["ADDITIONAL_LEFS"] == [str(REPO / "lib" / f"{INV}.lef")]
    assert v["DONT_USE_CELLS"] == names()


@pytest.mark.parametrize("override,words", [
    ("PLATFORM=nokit", r"set PLATFORM = sky130hd before the include \(it is 'nokit'\)"),
    ("LASPLIT_CELLS=scrl_inv_1 scrl_xor2_1", r"unknown cell\(s\) scrl_xor2_1 in LASPLIT_CELLS: lasplit cells are"),
    ("LASPLIT_LIB=/nonexistent/lasplit_tt.lib", r"view\(s\) missing: /nonexistent/lasplit_tt.lib: .*`make corners`"),
    ("LASPLIT_LEFS=/nonexistent/scrl_inv_1.lef", r"view\(s\) missing: /nonexistent/scrl_inv_1.lef: .*`make cells`"),
], ids=["platform", "unknown_cell", "no_liberty", "no_lef"])
def test_fragment_refuses(tmp_path, override, words):
    """Bad input stops make with one line naming the problem and the fix; the same
    config without it passes."""
    cfg = user_config(tmp_path)
    good, _ = make_values(cfg)
    assert good.returncode == 0, good.stderr
    proc, _ = make_values(cfg, overrides=(override,))
    assert proc.returncode != 0
    errors = [l for l in proc.stderr.splitlines() if "*** lasplit.mk:" in l]
    assert len(errors) == 1 and re.search(words, errors[0]), proc.stderr


def test_fragment_warns_on_missing_gds(tmp_path):
    """No GDS yet: placement and routing go on (only finish reads them), with a warning
    that names `make cells`."""
    (tmp_path / "empty").mkdir()
    proc, v = make_values(user_config(tmp_path), "ADDITIONAL_GDS", overrides=(f"LASPLIT_GDS_DIR={tmp_path / 'empty'}",))
    assert proc.returncode == 0
    assert re.search(r"lasplit.mk: GDS missing: .*scrl_inv_1.gds.*`make cells`", proc.stderr), proc.stderr


# --- the platform PDN's smallest core ---------------------------------------------------

def pdn_minimum() -> tuple[int, int]:
    """Sites and rows of the smallest core the platform's PDN takes: its met4 (vertical)
    and met5 (horizontal) straps need offset + width + pitch/2 (a VDD and a VSS strap)."""
    text = (PLATFORM_DIR / "pdn.tcl").read_text()
    need = {}
    for layer in ("met4", "met5"):
        m = re.search(rf"add_pdn_stripe .*-layer \{{{layer}\}} -width \{{([\d.]+)\}} -pitch \{{([\d.]+)\}}"
                      rf" -offset \{{([\d.]+)\}}", text)
        w, pitch, off = map(float, m.groups())
        need[layer] = off + pitch / 2 + w
    return math.ceil(need["met4"] / tech.SITE_W - 1e-9), math.ceil(need["met5"] / tech.ROW_H - 1e-9)


def test_fragment_states_the_pdn_minimum():
    sites, rows = pdn_minimum()
    assert (sites, rows) == (63, 11)
    assert f"{sites} sites by {rows} rows" in FRAGMENT.read_text()


@pytest.mark.parametrize("less", [(0, 0), (1, 0), (0, 1)], ids=["minimum", "one_site_less", "one_row_less"])
def test_pdn_smallest_core(tmp_path, cell_build, flow, less):
    """The user design's floorplan on the smallest core passes the PDN; one site or one
    row less stops it (PDN-0185). The floorplan reads the session flow's own synthesized
    netlist (ORFS's SYNTH_NETLIST_FILES), not a synthesis of its own: ORFS's synthesis
    erases every variable that is not of its stage, so the die and core areas set here
    leave it as the flow's."""
    sites, rows = pdn_minimum()
    x0, y0 = 6 * tech.SITE_W, tech.ROW_H
    x1, y1 = x0 + (sites - less[0]) * tech.SITE_W, y0 + (rows - less[1]) * tech.ROW_H
    area = {"DIE_AREA": f"0 0 {x1 + x0:.2f} {y1 + y0:.2f}",
            "CORE_AREA": f"{x0:.2f} {y0:.2f} {x1:.2f} {y1:.2f}", "LASPLIT_GDS_DIR": str(cell_build),
            "SYNTH_NETLIST_FILES": str(flow["res"] / "1_2_yosys.v")}
    if less == (0, 0):
        r = block.run_orfs(CONFIG, tmp_path / "work", area, target="floorplan", what="pdn minimum")
        assert (r["results"] / "user_top" / "base" / "2_floorplan.odb").is_file()
    else:
        with pytest.raises(LasplitError, match=r"PDN-0185\] Insufficient width"):
            block.run_orfs(CONFIG, tmp_path / "work", area, target="floorplan", what="pdn minimum")
