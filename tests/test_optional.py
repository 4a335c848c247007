"""Every cell's network with its rails split, and what a device removed by a deliberate
test bug costs.

- No static path from PHI to PHI_B for any input state (operating points of F alone,
  its own deck here, at tt, ss and ff): the current PHI gives stays below the spec's
  event_i (1 nA, "above off-state leakage"); inputs resting at vdd/2 while the rails
  split (the planted static fight) must exceed it.
- No inner node of F floats at the end of F's flat top (lasplit.sim.rules.floating)
  in any input state, at tt, ss and ff, at the audit ramps; with a device cut from a
  copy of the extracted netlist by its patch (device_study.DEVICES: the NAND's hold
  pfet, tests/patches/netlist) the node it holds floats.
- The planted fault: the cell without that device must raise a squelch in
  the audit at the spec's audit ramps and thresholds; where it does not, UNMET.md holds
  a row with the largest rule S and Q energies of the cell with and without it at each
  corner (measured here).
- What the device buys is on the datasheet only as the figures of the committed report
  (reports/CELL_without_DEVICE.json, naming the test run that made it): this run's
  study must equal it (the spec's regeneration tolerance), and writes its own report for
  a maintainer to commit when the figures move.
"""
from __future__ import annotations

import functools
import json
import re
import subprocess

import numpy as np
import pytest

import device_study as ds
import simcases as sc
from conftest import REPO
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import ngspice, raw, rules, sequence
from lasplit.spec import corner as corner_table
from lasplit.spec import spec
from lasplit.views import datasheet

CORNERS = ds.CORNERS
LIMIT_A = spec()["rules"]["event_i_na"] * 1e-9
DEVICES = [(d.cell, d.device) for d in ds.DEVICES]
REPORT_REL = spec()["tolerances"]["liberty_regen_rel"]   # a report's figure against this run's
REPORT_LEVEL_V = 0.005                                    # a held node's level against this run's


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


def each_device(fn):
    """Parametrize over (cell, device) of device_study.DEVICES, each in its cell's group
    (simcases.audits)."""
    return pytest.mark.parametrize("cell,device", [
        pytest.param(c, d, id=f"{c}-{d}", marks=pytest.mark.xdist_group(sc.group("audits", c)))
        for c, d in DEVICES])(fn)


# --- no static path from PHI to PHI_B ----------------------------------------------------

def static_currents(cell: str, corner: str, folder, build) -> dict:
    """{state: current out of PHI (A)} of F alone, the rails split, the pass gate on;
    the state "N" holds every input at vdd/2 (a static fight)."""
    from lasplit.signoff.extract import netlist
    mod = get(cell)
    vdd = corner_table(corner)["vdd_v"]
    net = netlist(cell, "extracted", build)
    src = {p: f"in_{p.lower()}" for p in mod.inputs}
    nodes = {**{p: src[p] for p in mod.inputs}, mod.port("rail_hi"): "phi",
             mod.port("rail_lo"): "phib", mod.port("pass"): "p", mod.port("pass_b"): "pb",
             mod.port("power"): "vp", mod.port("nwell"): "vp", mod.port("ground"): "0",
             mod.port("pwell"): "0", mod.output: "y"}
    deck = [ngspice.header(corner, [net]).rstrip(),
            f"VPHI phi 0 {vdd}", "VPHIB phib 0 0", f"VP p 0 {vdd}", "VPB pb 0 0", f"VVP vp 0 {vdd}",
            *[f"V{n} {n} 0 0" for n in src.values()],
            f"XF {' '.join(nodes[p] for p in mod.ports)} {cell}", ".control"]
    states = mod.function().states() + ["N"]
    for k, st in enumerate(states):
        vals = [vdd / 2] * len(mod.inputs) if st == "N" else [vdd * b for b in st]
        deck += [f"alter V{src[p]} = {v}" for p, v in zip(mod.inputs, vals)]
        deck += ["op", f"let iphi{k} = -i(vphi)", f"print iphi{k}", "destroy all"]
    deck += ["quit", ".endc", ".end", ""]
    res = ngspice.run("\n".join(deck), folder, "static")
    return {st: res.measures[f"iphi{k}"] for k, st in enumerate(states)}


def static_paths(currents: dict, limit: float = LIMIT_A) -> list:
    """The states whose current from PHI exceeds the limit (either sign)."""
    return [st for st, i in currents.items() if abs(i) > limit]


@pytest.mark.parametrize("factor,n", [(0.99, 0), (1.01, 1)])
def test_static_path_limit(factor, n):
    assert len(static_paths({(0,): factor * LIMIT_A, (1,): -0.5 * LIMIT_A})) == n
    assert len(static_paths({(0,): -factor * LIMIT_A})) == n


@pytest.mark.parametrize("corner", CORNERS)
@sc.each_cell("static")
def test_no_static_path_for_any_input(cell, corner, root):
    cur = static_currents(cell, corner, root / "static" / cell / corner, root / "build")
    for st, i in cur.items():
        print(f"{cell} {corner} inputs {st}: {i * 1e12:.4g} pA from PHI")
    logic = {st: i for st, i in cur.items() if st != "N"}
    assert static_paths(logic) == [], logic
    assert static_paths({"N": cur["N"]}) == ["N"], cur["N"]      # the planted fight is caught


# --- audit runs with and without each device of device_study ----------------------------

@pytest.mark.parametrize("corner", CORNERS)
@sc.each_cell("audits")
def test_no_inner_node_floats_while_split(cell, corner, root):
    path = sc.audits(root, cell) / f"{ds.stem(cell, corner)}.raw"
    assert rules.floating(path) == []
    assert rules.audit(path, ds.FIRST_CYCLE).events == []


@functools.cache
def study(root, cell: str, device: str) -> dict:
    return ds.study(ds.find(cell, device), sc.audits(root, cell))


@each_device
def test_the_patch_cuts_the_device(cell, device, root):
    """The run without the device ran the patched copy (device_study.cut_copy held it to be
    the extraction less that one FET); the run with it, the extraction itself."""
    waves = sc.audits(root, cell)
    for c in CORNERS:
        with_it = json.loads((waves / f"{ds.stem(cell, c)}.json").read_text())["results"]["netlist"]
        without = json.loads((waves / f"{ds.stem(cell, c, device)}.json").read_text())["results"]["netlist"]
        assert without == str((root / "patched" / f"{cell}_without_{device}.spice").resolve())
        assert with_it.endswith(f"/extract/{cell}.spice") and with_it != without


@each_device
def test_without_the_device_its_node_floats(cell, device, root):
    st = study(root, cell, device)
    for c in CORNERS:
        good, bad = st["runs"][(c, True)], st["runs"][(c, False)]
        assert good["floating"] == []
        assert bad["floating"], f"{cell} without {device} at {c}: no node floats"
        assert {x["node"] for x in bad["floating"]} == {f"v(xf.{st['runs'][(c, True)]['node'].lower()})"}
        print(f"{cell} {c}: without {device}: {len(bad['floating'])} floating read boundaries; "
              f"E/item {bad['e_item_fj']} fJ against {good['e_item_fj']}")


def unmet_row(text: str, cell: str, device: str) -> list[str] | None:
    rows = [[x.strip() for x in ln.strip().strip("|").split("|")]
            for ln in text.splitlines() if ln.startswith("|")][2:]
    mine = [r for r in rows if f"{cell} without {device}" in r[0]]
    return mine[0] if mine else None


def unmet_problems(st: dict, text: str, rel: float = 0.03) -> list[str]:
    """A fault caught has no row; a fault not caught has one whose measured column holds
    the largest S and Q with and without the device at every corner (within rel or 1 aJ)."""
    row = unmet_row(text, st["cell"], st["device"])
    what = f"{st['cell']} without {st['device']}"
    if st["caught"]:
        return [f"{what} raises a squelch, but UNMET.md still holds {row}"] if row else []
    if row is None:
        return [f"{what} raises no squelch and UNMET.md has no row '{what}'"]
    out = []
    for rule in ("S", "Q"):
        m = re.search(rf"\b{rule} with/without \(aJ\): ([^;|]*)", row[2])
        got = dict((c, (float(a), float(b))) for c, a, b in
                   re.findall(r"(\w+) ([\d.]+)/([\d.]+)", m.group(1))) if m else {}
        for c in CORNERS:
            want = (st["runs"][(c, True)]["largest"][rule], st["runs"][(c, False)]["largest"][rule])
            have = got.get(c)
            if have is None or any(abs(h - w) > max(rel * w, 1.0) for h, w in zip(have, want)):
                out.append(f"{what}: UNMET.md's {rule} at {c} is {have}, measured "
                           f"{want[0]:.4g}/{want[1]:.4g} aJ")
    return out


def unmet_text(st: dict) -> str:
    """The row as UNMET.md should hold it (printed by the test, for a maintainer)."""
    part = lambda rule: ", ".join(f"{c} {st['runs'][(c, True)]['largest'][rule]:.4g}/"
                                  f"{st['runs'][(c, False)]['largest'][rule]:.4g}" for c in CORNERS)
    return (f"| {st['cell']} without {st['device']} raises a squelch (the planted fault) | "
            f"a rule S squelch or a rule Q event above the spec's limits at "
            f"{', '.join(f'{r:g}' for r in ds.RAMPS_NS)} ns, {'/'.join(CORNERS)} | "
            f"none; S with/without (aJ): {part('S')}; Q with/without (aJ): {part('Q')} | "
            f"tests/test_optional.py, reports/{st['cell']}_without_{st['device']}.json, "
            f"datasheets/{st['cell']}.md |")


@each_device
def test_planted_fault_is_caught_or_unmet(cell, device, root):
    st = study(root, cell, device)
    print(unmet_text(st))
    assert unmet_problems(st, (REPO / "UNMET.md").read_text()) == []


HEAD = "| figure | target | measured | where |\n|---|---|---|---|\n"


def _fake(caught: bool, s=(100.0, 30.0), q=(40.0, 50.0)) -> dict:
    run = lambda w: {"largest": {"S": s[0 if w else 1], "Q": q[0 if w else 1]}}
    return {"cell": "c", "device": "D", "caught": caught,
            "runs": {(c, w): run(w) for c in CORNERS for w in (True, False)}}


@pytest.mark.parametrize("caught,row,ok", [
    (False, None, False),                                   # not caught, no row
    (False, "exact", True),
    (False, "S off 4 %", False),                            # just past the 3 % a row may differ
    (False, "S off 2 %", True),                             # just inside
    (True, None, True),                                     # caught: no row
    (True, "exact", False),                                 # caught: the row must leave
])
def test_unmet_gate(caught, row, ok):
    st = _fake(caught)
    text = HEAD
    if row:
        line = unmet_text(st)
        if row.startswith("S off"):
            f = 1 + float(row.split()[2]) / 100
            line = line.replace(f"{CORNERS[0]} 100/30", f"{CORNERS[0]} {100 * f:.4g}/30", 1)
        text += line + "\n"
    assert (unmet_problems(st, text) == []) is ok


@each_device
def test_datasheet_says_what_it_buys(cell, device, root):
    """The committed datasheet's section equals the study here (regeneration tolerance)."""
    st = study(root, cell, device)
    page = (REPO / "datasheets" / f"{cell}.md").read_text()
    assert f"## What {device} buys" in page
    rows = re.findall(r"^\| (\w+) \| ([\d.]+) \| ([\d.e-]+) \| ([\d.e-]+) \| ([\d.]+) / ([\d.]+) \| "
                      r"([\d.]+) / ([\d.]+) \|", page, re.M)
    assert len(rows) == len(CORNERS) * len(ds.RAMPS_NS), rows
    rel = spec()["tolerances"]["liberty_regen_rel"]
    for c, t, e_w, e_wo, s_w, s_wo, q_w, q_wo in rows:
        g, b = st["runs"][(c, True)], st["runs"][(c, False)]
        pairs = [(float(e_w), g["e_item_fj"][float(t)]), (float(e_wo), b["e_item_fj"][float(t)]),
                 (float(s_w), g["largest"]["S"]), (float(s_wo), b["largest"]["S"]),
                 (float(q_w), g["largest"]["Q"]), (float(q_wo), b["largest"]["Q"])]
        for have, want in pairs:
            assert abs(have - want) <= max(rel * abs(want), 0.5e-3 * abs(want) + 0.05), (c, t, have, want)


# --- the committed report the datasheet reads ----------------------------------------------

def _commit() -> str:
    git = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, text=True,
                         capture_output=True)
    return git.stdout.strip() if git.returncode == 0 and git.stdout.strip() else "no commit"


def report_problems(have: dict, want: dict, rel: float = REPORT_REL,
                    level_v: float = REPORT_LEVEL_V) -> list[str]:
    """A committed report (`have`) against this run's (`want`): the same device, patch,
    nodes, verdict and counts; each energy and rule figure within rel of this run's, each
    node level within level_v. The run that made it is not compared: it names that run."""
    out = [f"{k}: {have.get(k)!r} against {want[k]!r}" for k in
           ("cell", "device", "purpose", "patch", "net", "node", "caught", "corners", "ramps_ns")
           if have.get(k) != want[k]]
    for c in want["corners"]:
        for side in ("with", "without"):
            h, w = have.get("runs", {}).get(c, {}).get(side), want["runs"][c][side]
            if h is None:
                out.append(f"{c} {side}: missing")
                continue
            pairs = [(f"E/item {t}", h["e_item_fj"].get(t), v) for t, v in w["e_item_fj"].items()]
            pairs += [(f"largest {k}", h["largest"].get(k), v) for k, v in w["largest"].items()]
            for what, a, b in pairs:
                if a is None or abs(a - b) > rel * abs(b):
                    out.append(f"{c} {side} {what}: {a} against {b}")
            if h["reported"] != w["reported"] or h["floating"] != w["floating"]:
                out.append(f"{c} {side}: reported {h['reported']}, floating {h['floating']} against "
                           f"{w['reported']}, {w['floating']}")
            for t, by_state in w["node_levels"].items():
                for st, v in by_state.items():
                    a = h["node_levels"].get(t, {}).get(st)
                    if a is None or abs(a - v) > level_v:
                        out.append(f"{c} {side} node level {st} at {t} ns: {a} against {v}")
    return out


@each_device
def test_report_is_the_measured(cell, device, root):
    """The committed report (reports/CELL_without_DEVICE.json, read whole by the datasheet's
    reader) equals this run's study; this run's report is written beside its waves (the
    file to commit when the figures move, naming this run)."""
    dev = ds.find(cell, device)
    fresh = ds.report(dev, study(root, cell, device), f"tests/test_optional.py at commit {_commit()}")
    path = root / "reports" / dev.report_name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fresh, indent=1) + "\n")
    committed = datasheet.REPORTS / dev.report_name
    have = datasheet.device_report(committed, cell, "(its test)")
    assert report_problems(have, fresh) == [], f"this run's report: {path}"
    print(f"{cell} without {device}: the committed report ({have['run']}) is this run's; "
          f"this run's in {path}")


def _report(e=1.0, s=40.0, q=9.0, level=1.8, floating=6) -> dict:
    side = lambda k: {"e_item_fj": {"20": e * k}, "largest": {"S": s * k, "Q": q * k}, "reported": 0,
                      "floating": {"20": floating}, "node_levels": {"20": {"0": level, "1": 0.0}}}
    return {"cell": "c", "device": "D", "purpose": "p", "patch": "x.patch", "net": "S", "node": "n",
            "caught": False, "corners": ["tt"], "ramps_ns": [20.0], "run": "r",
            "runs": {"tt": {"with": side(1.0), "without": side(0.5)}}}


@pytest.mark.parametrize("case,ok", [
    ("same", True),
    ("E 0.99 rel", True), ("E 1.01 rel", False),           # just inside, just past each side
    ("E -0.99 rel", True), ("E -1.01 rel", False),
    ("S 1.01 rel", False), ("Q -1.01 rel", False),
    ("level +4 mV", True), ("level +6 mV", False), ("level -6 mV", False),
    ("a floating count", False), ("caught", False), ("another patch", False),
    ("without removed", False), ("a level removed", False),
])
def test_report_gate(case, ok):
    want, have = _report(), _report()
    r = REPORT_REL
    if case.startswith(("E", "S", "Q")):
        k, f = case.split()[0].lower(), float(case.split()[1])
        have = _report(**{k: {"e": 1.0, "s": 40.0, "q": 9.0}[k] * (1 + f * r)})
    elif case.startswith("level"):
        have = _report(level=1.8 + float(case.split()[1]) * 1e-3)
    elif case == "a floating count":
        have = _report(floating=5)
    elif case == "caught":
        have["caught"] = True
    elif case == "another patch":
        have["patch"] = "y.patch"
    elif case == "without removed":
        del have["runs"]["tt"]["without"]
    elif case == "a level removed":
        del have["runs"]["tt"]["with"]["node_levels"]["20"]["0"]
    assert (report_problems(have, want) == []) is ok, report_problems(have, want)


def test_report_reader_refuses_a_garbled_report(tmp_path):
    """The datasheet's reader refuses a report cut short, one of another cell, or one that
    lacks a corner, naming the file and what makes it."""
    good = (datasheet.REPORTS / ds.DEVICES[0].report_name).read_text()
    cell = ds.DEVICES[0].cell
    path = tmp_path / ds.DEVICES[0].report_name
    path.write_text(good)
    assert datasheet.device_report(path, cell, "`x`")["device"] == ds.DEVICES[0].device   # whole: read
    d = json.loads(good)
    del d["runs"][CORNERS[-1]]
    for text in (good[: len(good) // 2], json.dumps({**json.loads(good), "cell": "scrl_inv_1"}), json.dumps(d)):
        path.write_text(text)
        with pytest.raises(LasplitError, match=re.escape(str(path))):
            datasheet.device_report(path, cell, "`x`")


# --- the floating reading itself: just inside and just past ------------------------------

def _floating_case(folder, overdrive: float):
    """One nfet switch from v(xf.n) (0.3 V) to ground, gate held so that its overdrive at the end
    of F's first flat top is `overdrive` (table: |Vth| 0.5 V)."""
    T = 20e-9
    t = np.linspace(0, sequence.TICKS * T, 801)
    vn = np.full_like(t, 0.3)
    plot = {"time": t, "v(xf.n)": vn, "v(g)": np.full_like(t, 0.5 + overdrive),   # the channel's low side is ground
            "i(@m.m1[id])": np.zeros_like(t)}
    path = raw.write(folder / "fl.raw", [plot])
    side = {"cell": "synthetic", "corner": "tt", "vdd": 1.8,
            "plots": [{"ramp_ns": 20.0, "tick_s": T, "cycles": 1, "ticks_per_cycle": sequence.TICKS}],
            "power_clocks": [], "results": {},
            "switches": [{"name": "sw", "a": "v(xf.n)", "b": None,
                          "fets": [{"name": "xf.m1", "type": "n", "gate": "v(g)", "body": 0.0,
                                    "id": "i(@m.m1[id])"}]}],
            "vth_table": {"n": {"vsb": [-0.5, 2.0], "vth": [0.5, 0.5]},
                          "p": {"vsb": [-0.5, 2.0], "vth": [0.5, 0.5]}}}
    (folder / "fl.json").write_text(json.dumps(side))
    return path


@pytest.mark.parametrize("overdrive,floats", [(1e-3, False), (-1e-3, True)])
def test_floating_limit(tmp_path, overdrive, floats):
    found = rules.floating(_floating_case(tmp_path, overdrive))
    assert bool(found) is floats, found


# --- Y at the audit corners: every level right, or a row of UNMET.md ------------------------

REST_TOL_V = 0.01                  # a row's voltage may differ from the measured by 10 mV


def level_misses(waves, cell: str) -> dict[tuple[str, float], list[dict]]:
    """{(corner, ramp): level errors} of the good cell's audit runs (simcases.audits)."""
    out = {}
    for c in CORNERS:
        side = json.loads((waves / f"{ds.stem(cell, c)}.json").read_text())
        for r in side["results"]["ramps"]:
            if r["level_errors"]:
                out[(c, r["ramp_ns"])] = r["level_errors"]
    return out


def rest_row(text: str, cell: str) -> list[str] | None:
    rows = [[x.strip() for x in ln.strip().strip("|").split("|")]
            for ln in text.splitlines() if ln.startswith("|")][2:]
    mine = [r for r in rows if r[0].startswith(f"{cell} Y neutral after the rest")]
    return mine[0] if mine else None


def rest_problems(misses: dict, text: str, cell: str) -> list[str]:
    """No miss and no row; or a row whose measured column names each miss: 'CORNER RAMP ns:
    V V at boundary K', within REST_TOL_V, and nothing else."""
    row = rest_row(text, cell)
    if not misses:
        return [f"{cell}: every audit level right, but UNMET.md still holds {row[0]}"] if row else []
    if row is None:
        return [f"{cell}: levels missed at {sorted(misses)} and UNMET.md has no row "
                f"'{cell} Y neutral after the rest ...'"]
    got = {(c, float(t)): (float(v), int(k)) for c, t, v, k in
           re.findall(r"(\w+) ([\d.]+) ns: ([\d.]+) V at boundary (\d+)", row[2])}
    want = {key: (errs[0]["v"], errs[0]["boundary"]) for key, errs in misses.items()}
    out = []
    if set(got) != set(want):
        out.append(f"{cell}: UNMET.md names misses at {sorted(got)}, measured at {sorted(want)}")
    for key in set(got) & set(want):
        (gv, gk), (wv, wk) = got[key], want[key]
        if gk != wk or abs(gv - wv) > REST_TOL_V or len(misses[key]) != 1:
            out.append(f"{cell} {key}: UNMET.md {gv} V at boundary {gk}, measured "
                       f"{[(e['v'], e['boundary']) for e in misses[key]]}")
    return out


@sc.each_cell("audits")
def test_audit_levels_right_or_unmet(cell, root):
    """Y reads right at every read of the audit runs at tt, ss and ff, or UNMET.md holds the
    misses (after the DC rest that starts a run, at ff, Y has drifted off neutral)."""
    misses = level_misses(sc.audits(root, cell), cell)
    for key, errs in misses.items():
        print(cell, key, [(round(e["v"], 4), e["boundary"]) for e in errs])
    assert rest_problems(misses, (REPO / "UNMET.md").read_text(), cell) == []


@pytest.mark.parametrize("measured,row,ok", [
    ({}, None, True),
    ({}, "ff 20 ns: 0.752 V at boundary 1", False),                  # met: the row must leave
    ({("ff", 20.0): [{"v": 0.752, "boundary": 1}]}, None, False),   # missed, no row
    ({("ff", 20.0): [{"v": 0.752, "boundary": 1}]}, "ff 20 ns: 0.752 V at boundary 1", True),
    ({("ff", 20.0): [{"v": 0.7619, "boundary": 1}]}, "ff 20 ns: 0.752 V at boundary 1", True),
    ({("ff", 20.0): [{"v": 0.7621, "boundary": 1}]}, "ff 20 ns: 0.752 V at boundary 1", False),
    ({("ff", 20.0): [{"v": 0.752, "boundary": 9}]}, "ff 20 ns: 0.752 V at boundary 1", False),
    ({("ff", 20.0): [{"v": 0.752, "boundary": 1}, {"v": 0.8, "boundary": 9}]},
     "ff 20 ns: 0.752 V at boundary 1", False),                       # a second miss
    ({("ss", 20.0): [{"v": 0.752, "boundary": 1}]}, "ff 20 ns: 0.752 V at boundary 1", False),
])
def test_rest_gate(measured, row, ok):
    text = HEAD + (f"| c Y neutral after the rest | t | {row} | w |\n" if row else "")
    assert (rest_problems(measured, text, "c") == []) == ok
