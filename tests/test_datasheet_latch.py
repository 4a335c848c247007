"""The latch's datasheet (datasheets/scrl_tgl_1.md and its pictures, written by
lasplit.views.datasheet_latch): the committed page and pictures are the bytes `lasplit
datasheet` writes again from this run's sweep and audits (the latch's bench, `make sim`'s
two commands, their ngspice sessions shared with tests/test_latch.py's by tests/simcache.py)
and the committed Liberty and LEF; each figure equals its source, read here on its own:

  - the Liberty (lib/lasplit_C.lib, the latch group): pin capacitances, the arcs' delays and
    transitions, setups and holds, leakage by state (vdd/2 from the group's comment),
    cell_leakage_power and the energy per item, every corner, at the index point (20 ns,
    10 fF) taken from the table itself (no interpolation);
  - the runs: the sweep's energies, ratio and fit, the audit runs' levels at every read
    boundary, turn-ons and energies (their sidecars), and the largest S, Q and H with the
    events reported (lasplit.sim.rules on their waves from the first data cycle);
  - the LEF: area, the kit latch's area, each pin's layer and place;
  - the Verilog model (Icarus): each row of the function table; lasplit/sim/latch.py: the
    cycle table and the timing picture.

A damaged copy of the page (an energy halved, a delay or setup doubled, a capacitance
halved, leakage swapped between states, a turn-on doubled, a level moved, Q doubled, the
area off by a site, a row dropped, the exponent changed) is caught; the comparison's
limit passes a figure moved by 0.8 of the printed precision and fails one moved by 1.25
of it. A missing or damaged input (a sidecar or the audit's waves missing, a sidecar
cut, a Liberty missing, its latch group garbled, a LEF pin missing, ...) is one line
naming the file and the command that makes it, exit 2, nothing written.
"""
from __future__ import annotations

import functools
import itertools
import json
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import simcache
from conftest import REPO
from lasplit import cli
from lasplit.cells import get
from lasplit.sim import latch, latch_bench, rules
from lasplit.spec import spec
from lasplit.views import datasheet_latch as dl
from lasplit.views import liberty, pictures

pytestmark = pytest.mark.xdist_group("latch_datasheet")

CELL = "scrl_tgl_1"
W = spec()["waveform"]
CORNERS = list(spec()["signoff"]["liberty_corners"])
AUDIT_RAMPS = [float(r) for r in spec()["rules"]["audit_ramps_ns"]]
SWEEP = [float(r) for r in W["energy_sweep_ns"]]
REF_RAMP = float(spec()["signoff"]["model_check_ramps_ns"][0])
REF_LOAD_PF = W["reference_load_ff"] * 1e-3
PRINTED_REL = 6e-4           # a figure printed to 4 significant digits, against its source
LEVEL_ABS = 5.1e-5           # a level printed to 0.1 mV
PICTURE_REL = 0.005          # an energy read back from where its marker sits (0.1 px)
NAMES = [f"{CELL}.md"] + [f"{CELL}_{p}.svg" for p in dl.PICTURES]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    simcache.configure(tmp_path_factory)
    return tmp_path_factory.mktemp("latch_sheet")


@functools.cache
def runs(root: Path) -> Path:
    """`make sim`'s two runs of the latch (the tt sweep, the audits at every Liberty corner)
    into root/waves under the names `lasplit sim` gives them, each ngspice session once per
    test run."""
    def one(job):
        corner, ramps, name = job
        with simcache.shared():
            latch_bench.simulate(CELL, corner, ramps, root / "waves", load_ff=W["reference_load_ff"],
                                 netlist="extracted", build_dir=root / "build", name=name)
    from lasplit.signoff.extract import netlist
    netlist(CELL, "extracted", root / "build")            # extract once, before the runs
    jobs = [("tt", SWEEP, f"{CELL}_tt")] + [(c, AUDIT_RAMPS, f"{CELL}_{c}_audit") for c in CORNERS]
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(one, jobs))
    return root / "waves"


@functools.cache
def regenerated_dir(root: Path) -> Path:
    dl.write(CELL, runs(root), REPO / "lib", root / "datasheets")
    return root / "datasheets"


def committed_text() -> str:
    path = REPO / "datasheets" / f"{CELL}.md"
    assert path.is_file(), f"{path} missing: run make datasheets CELLS={CELL}"
    return path.read_text()


def close(a: float, b: float, rel: float = PRINTED_REL) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b))


def lead_number(text: str) -> float | None:
    """The figure a cell of the page starts with ('40.31 (AF-Y)' -> 40.31), None for 'none'."""
    m = re.match(r"(-?[\d.]+(?:e[-+]?\d+)?)", text)
    return float(m.group(1)) if m else None


# --- independent readings of the sources -----------------------------------------------------

@functools.cache
def lib_text(corner: str) -> str:
    return (REPO / "lib" / f"{liberty.library_name(corner)}.lib").read_text()


def lib_cell(corner: str) -> liberty.Group:
    lib = liberty.parse(lib_text(corner))
    assert lib.attr("time_unit") == "1ns" and lib.attr("leakage_power_unit") == "1nW"
    assert [str(x).strip('" ').lower() for x in lib.attrs["capacitive_load_unit"]] == ["1.0000000000", "pf"]
    return lib.one("cell", CELL)


def at_index(table: liberty.Group, x1: float, x2: float) -> float:
    """A table's entry at the index point itself (x1 in index_1, x2 in index_2); a scalar
    table's one value."""
    if "index_1" not in table.attrs:
        (v,) = table.floats("values")
        return v
    rows = table.floats("values")
    i1, i2 = table.floats("index_1"), table.floats("index_2")
    return rows[i1.index(x1) * len(i2) + i2.index(x2)]


def timing(pin: liberty.Group, related: str, ttype: str) -> liberty.Group:
    (t,) = [t for t in pin.find("timing") if t.attrs["related_pin"] == [related]
            and t.attrs["timing_type"] == [ttype]]
    return t


def liberty_truth() -> dict:
    """Every Liberty figure of the page, from the files (ns, fF, pW, fJ)."""
    out: dict = {"arcs": {}, "checks": {}, "caps": {}, "leakage": {}, "energy": {}}
    for c in CORNERS:
        g = lib_cell(c)
        y = g.one("pin", "Y")
        for rel, ttype in (("AF", "combinational"), ("AR", "combinational"), ("F", "rising_edge"),
                           ("R", "three_state_enable"), ("R", "three_state_disable")):
            t = timing(y, rel, ttype)
            out["arcs"][(c, rel, ttype)] = {k: at_index(t.one(k), REF_RAMP, REF_LOAD_PF) for k in
                                            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for data, gate in (("AF", "F"), ("AR", "R")):
            for ctype in ("setup_falling", "hold_falling"):
                t = timing(g.one("pin", data), gate, ctype)
                out["checks"][(c, data, ctype)] = {"gate": gate, **{
                    k: at_index(t.one(k), REF_RAMP, REF_RAMP) for k in ("rise_constraint", "fall_constraint")}}
        for p in ("AF", "AR", "F", "F_B", "R", "R_B"):
            pin = g.one("pin", p)
            out["caps"][(c, p)] = {"rise": float(pin.attr("rise_capacitance")) * 1e3,
                                   "fall": float(pin.attr("fall_capacitance")) * 1e3}
        for lp in g.find("leakage_power"):
            out["leakage"][(c, lp.attr("when"))] = float(lp.attr("value")) * 1e3
        m = re.search(r"Y held\s+at vdd/2 draws ([-\d.e+]+) nW", lib_text(c).split(f'cell ("{CELL}")')[1])
        out["leakage"][(c, "(comment)")] = float(m.group(1)) * 1e3
        out["leakage"][(c, "")] = float(g.attr("cell_leakage_power")) * 1e3
        out["energy"][c] = at_index(y.one("internal_power").one("rise_power"), REF_RAMP, REF_LOAD_PF) * 1e3
    return out


def liberty_differences(page: dict, truth: dict) -> list[str]:
    out = []
    if sorted(page["arcs"]) != sorted(truth["arcs"]):
        out.append(f"arcs {sorted(page['arcs'])} against {sorted(truth['arcs'])}")
    for key, want in truth["arcs"].items():
        for k, v in want.items():
            got = page["arcs"].get(key, {}).get(k)
            if got is None or not close(got, v):
                out.append(f"{key} {k}: {got} against {v}")
    if sorted(page["checks"]) != sorted(truth["checks"]):
        out.append(f"checks {sorted(page['checks'])} against {sorted(truth['checks'])}")
    for key, want in truth["checks"].items():
        got = page["checks"].get(key, {})
        if got.get("gate") != want["gate"]:
            out.append(f"{key}: against {got.get('gate')}, not {want['gate']}")
        for k in ("rise_constraint", "fall_constraint"):
            if k not in got or not close(got[k], want[k]):
                out.append(f"{key} {k}: {got.get(k)} against {want[k]}")
    have_caps = sorted(p for p, v in page["pins"].items() if v["cap"])
    if have_caps != sorted({p for _, p in truth["caps"]}):
        out.append(f"pins with a capacitance {have_caps}")
    for (c, p), want in truth["caps"].items():
        got = page["pins"].get(p, {}).get("cap", {}).get(c)
        for edge in ("rise", "fall"):
            if got is None or not close(got[edge], want[edge]):
                out.append(f"{p} {edge} capacitance at {c}: {got and got[edge]} against {want[edge]}")
    leak = {(c, when): v for (_, when), by_c in page["leakage"].items() for c, v in by_c.items()}
    if sorted(leak) != sorted(truth["leakage"]):
        out.append(f"leakage {sorted(leak)} against {sorted(truth['leakage'])}")
    for key, want in truth["leakage"].items():
        if key not in leak or not close(leak[key], want):
            out.append(f"leakage {key}: {leak.get(key)} against {want}")
    for c, want in truth["energy"].items():
        if c not in page["lib_energy"] or not close(page["lib_energy"][c], want):
            out.append(f"Liberty energy at {c}: {page['lib_energy'].get(c)} against {want}")
    return out


def run_truth(waves: Path) -> dict:
    """The sweep's and the audits' figures, from their sidecars and the audit of their waves."""
    sweep = json.loads((waves / f"{CELL}_tt.json").read_text())["results"]
    out: dict = {"energy": {r["ramp_ns"]: r for r in sweep["ramps"]}, "fit": sweep["fit"],
                 "levels": {}, "proof": {}, "limits": {}}
    for c in CORNERS:
        res = json.loads((waves / f"{CELL}_{c}_audit.json").read_text())["results"]
        rep = rules.audit(waves / f"{CELL}_{c}_audit.raw", res["lead_cycles"])
        lim = rules.limits(rep.vdd)
        out["limits"][c] = {"vdd": rep.vdd, "event_v_mv": lim["event_v"] * 1e3,
                            "S": lim["event_energy_aj"], "Q": lim["stranded_energy_aj"], "H": lim["hold_power_nw"]}
        bits = [b for (b,) in res["bits"]]
        for r in res["ramps"]:
            t = r["ramp_ns"]
            y = r["y_boundaries_v"]
            for bit in (0, 1):
                for k in latch.READ:
                    vs = [y[(n + res["lead_cycles"]) * latch.TICKS + k] for n, b in enumerate(bits) if b == bit]
                    out["levels"][(c, t, bit, k)] = (min(vs), max(vs))
            largest = {rule: rep.largest(rule, t) for rule in rules.RULES}
            out["proof"][(c, t)] = {
                "turn_on_mv": {g: v * 1e3 for g, v in r["turn_on_max_v"].items()},
                "e_item_fj": r["e_item_fj"], "inv_e_item_fj": r["inv_e_item_fj"], "ratio": r["ratio"],
                **{rule: (e.value if e else None) for rule, e in largest.items()},
                "reported": len([e for e in rep.events if e.ramp_ns == t]),
                "levels_ok": r["levels_ok"]}
    return out


def run_differences(page: dict, truth: dict) -> list[str]:
    out = []
    if sorted(page["energy"]) != sorted(truth["energy"]):
        out.append(f"sweep ramps {sorted(page['energy'])} against {sorted(truth['energy'])}")
    for t, r in truth["energy"].items():
        got = page["energy"].get(t, {})
        for k in ("e_item_fj", "inv_e_item_fj"):
            if k not in got or not close(got[k], r[k]):
                out.append(f"sweep {k} at {t:g} ns: {got.get(k)} against {r[k]}")
    missed = [t for t, r in truth["energy"].items() if not r["levels_ok"]]
    if page["levels_missed"] != missed:
        out.append(f"levels missed at {page['levels_missed']} against {missed}")
    fit = page["fit"] or {}
    for k in "abc":
        if k not in fit or not close(fit[k], truth["fit"][k]):
            out.append(f"fit {k}: {fit.get(k)} against {truth['fit'][k]}")
    if "n" not in fit or abs(fit["n"] - truth["fit"]["n"]) > 5.1e-4:
        out.append(f"fit n: {fit.get('n')} against {truth['fit']['n']}")
    levels = {k: v for k, v in page["levels"].items() if k[-1] != "verdict"}
    if sorted(levels) != sorted(truth["levels"]):
        out.append(f"levels read {sorted(levels)} against {sorted(truth['levels'])}")
    for key, (lo, hi) in truth["levels"].items():
        got = levels.get(key)
        if got is None or abs(got[0] - lo) > LEVEL_ABS or abs(got[1] - hi) > LEVEL_ABS:
            out.append(f"Y at {key}: {got} against {(lo, hi)}")
    if sorted(page["proof"]) != sorted(truth["proof"]):
        out.append(f"audit rows {sorted(page['proof'])} against {sorted(truth['proof'])}")
    for key, want in truth["proof"].items():
        got = page["proof"].get(key)
        if got is None:
            continue
        verdict = page["levels"].get((*key, "verdict"))
        if (verdict == "reads right") != want["levels_ok"]:
            out.append(f"{key}: '{verdict}' against levels_ok {want['levels_ok']}")
        for g, v in want["turn_on_mv"].items():
            if not close(got["turn_on_mv"].get(g, math.nan), v):
                out.append(f"{key} turn-on {g}: {got['turn_on_mv'].get(g)} against {v}")
        for k in ("e_item_fj", "inv_e_item_fj", "ratio"):
            if not close(got[k], want[k]):
                out.append(f"{key} {k}: {got[k]} against {want[k]}")
        for rule in rules.RULES:
            have = lead_number(got[rule])
            if (have is None) != (want[rule] is None) or (have is not None and not close(have, want[rule])):
                out.append(f"{key} largest {rule}: {got[rule]} against {want[rule]}")
        if got["reported"] != want["reported"]:
            out.append(f"{key} reported: {got['reported']} against {want['reported']}")
    for c, want in truth["limits"].items():
        got = page["limits"].get(c, {})
        for k, v in want.items():
            if k not in got or not close(got[k], v):
                out.append(f"limit {k} at {c}: {got.get(k)} against {v}")
    return out


def lef_truth() -> dict:
    """Size and each pin's first shape (layer, x0, y0, x1, y1) of the latch's LEF; the kit
    latch's size in the kit's LEF."""
    from lasplit import tech
    text = (REPO / "lib" / f"{CELL}.lef").read_text()
    w, h = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    kit = tech.ref_file("lef", "lef").read_text()
    kw, kh = map(float, re.search(rf"MACRO {get(CELL).kit}\b.*?SIZE ([\d.]+) BY ([\d.]+)", kit, re.S).groups())
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.S | re.M):
        m = re.search(r"LAYER (\S+) ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)
        pins[name] = (m.group(1), *map(float, m.groups()[1:]))
    return {"area": w * h, "kit_area": kw * kh, "pins": pins}


def lef_differences(text: str, page: dict, truth: dict) -> list[str]:
    out = []
    if page["area_um2"] is None or not close(page["area_um2"], truth["area"], 1e-6):
        out.append(f"area {page['area_um2']} against {truth['area']}")
    m = re.search(r"^\| \S+dlxtp_1 \| \| ([\d.]+) \|$", text, re.M)
    if not m or not close(float(m.group(1)), truth["kit_area"], 1e-6):
        out.append(f"kit area {m and m.group(1)} against {truth['kit_area']}")
    if sorted(page["pins"]) != sorted(truth["pins"]):
        out.append(f"pins {sorted(page['pins'])} against {sorted(truth['pins'])}")
    for p, (layer, x0, y0, x1, y1) in truth["pins"].items():
        row = page["pins"].get(p)
        if row is None:
            continue
        nums = [float(x) for x in re.findall(r"-?\d+\.\d+", re.sub(r"m2\.\d+", "", row["place"]))]
        want = [y0, y1] if ("track" in row["place"] or "rail" in row["place"]) else [x0, x1, y0, y1]
        if row["layer"] != layer or nums != want:
            out.append(f"pin {p}: {row['layer']} {row['place']} against {layer} {(x0, y0, x1, y1)}")
        if row["role"] != get(CELL).roles[p]:
            out.append(f"pin {p}: role {row['role']} against {get(CELL).roles[p]}")
        if "track" in row["place"]:
            k = int(re.search(r"m2\.(\d+)", row["place"]).group(1))
            if abs((x0 + x1) / 2 - (0.23 + 0.46 * k)) > 1e-6:
                out.append(f"pin {p}: track m2.{k} is not where the LEF puts it ({x0}..{x1})")
    return out


def page_differences(text: str, root: Path) -> list[str]:
    page = dl.parse(text)
    return (liberty_differences(page, liberty_truth()) + run_differences(page, run_truth(runs(root)))
            + lef_differences(text, page, lef_truth()))


# --- the page against its inputs ------------------------------------------------------------

def test_page_and_pictures_regenerate_byte_for_byte(root, tmp_path):
    """`lasplit datasheet scrl_tgl_1` from this run's sweep and audits writes the committed
    page and pictures to the byte, and again the same bytes from the same inputs."""
    out = regenerated_dir(root)
    differ = [n for n in NAMES if (out / n).read_bytes() != (REPO / "datasheets" / n).read_bytes()]
    assert differ == [], f"regenerated in {out} differs from datasheets/: {differ}"
    dl.write(CELL, runs(root), REPO / "lib", tmp_path / "again")
    assert [n for n in NAMES if (tmp_path / "again" / n).read_bytes() != (out / n).read_bytes()] == []
    page = (out / f"{CELL}.md").read_text()
    for p in dl.PICTURES:
        assert f"]({CELL}_{p}.svg)" in page
    assert all(len((out / n).read_bytes()) < 60_000 for n in NAMES[1:])
    assert not re.search(r"20\d\d-\d\d-\d\d|/tmp/|/work/", "".join((out / n).read_text() for n in NAMES))


def test_figures_equal_their_sources(root):
    """Every figure of the committed page equals the Liberty, the runs and the LEF it comes
    from, to the digits printed."""
    assert page_differences(committed_text(), root) == []


def test_liberty_comparison_limit():
    """The comparison's limit: a delay, a capacitance, a setup and a leakage moved by 0.8 of
    PRINTED_REL from the Liberty's pass; moved by 1.25 of it each fails."""
    truth = liberty_truth()
    exact = {"arcs": {k: dict(v) for k, v in truth["arcs"].items()},
             "checks": {k: dict(v) for k, v in truth["checks"].items()},
             "pins": {}, "leakage": {}, "lib_energy": dict(truth["energy"])}
    for (c, p), cap in truth["caps"].items():
        exact["pins"].setdefault(p, {"cap": {}})["cap"][c] = dict(cap)
    for (c, when), v in truth["leakage"].items():
        exact["leakage"].setdefault(("state", when), {})[c] = v
    assert liberty_differences(exact, truth) == []
    for factor, ok in ((1 + 0.8 * PRINTED_REL, True), (1 + 1.25 * PRINTED_REL, False)):
        for what in ("delay", "capacitance", "setup", "leakage"):
            page = json.loads(json.dumps({"pins": exact["pins"]}))
            page.update(arcs={k: dict(v) for k, v in exact["arcs"].items()},
                        checks={k: dict(v) for k, v in exact["checks"].items()},
                        leakage={k: dict(v) for k, v in exact["leakage"].items()},
                        lib_energy=dict(exact["lib_energy"]))
            if what == "delay":
                page["arcs"][("tt", "AF", "combinational")]["cell_rise"] *= factor
            elif what == "capacitance":
                page["pins"]["AF"]["cap"]["ss"]["fall"] *= factor
            elif what == "setup":
                page["checks"][("ff", "AR", "setup_falling")]["rise_constraint"] *= factor
            else:
                page["leakage"][("state", "!F&F_B&!R&R_B&Y")]["tt"] *= factor
            assert (liberty_differences(page, truth) == []) is ok, (what, factor)


def test_function_table_is_the_model(tmp_path):
    """Each row of the function table is what the committed Verilog model (lib/scrl_tgl_1.v)
    gives in Icarus, every 'any' pin at 0, 1 and x in turn; a row's 'kept' value after each
    level driven onto the node first (forward: 1, 0, x; the return: x); a Y flipped is caught."""
    rows = dl.parse(committed_text())["function"]
    assert [r["state"] for r in rows] == [r["state"] for r in dl.function_rows(CELL)]
    assert icarus_differences(rows, tmp_path) == []
    bad = [dict(r) for r in rows]
    bad[0]["Y"], bad[0]["model"] = "0 (0)", "1'b0"
    assert icarus_differences(bad, tmp_path / "bad")


LIT = {"vdd": ["1'b1"], "0": ["1'b0"], "vdd/2": ["1'bx"], "any": ["1'b0", "1'b1", "1'bx"]}
MODEL = {"1'b1": "1", "1'b0": "0", "1'bx": "x"}
SIGS = ["AF", "AR", "F", "F_B", "R", "R_B"]
GATES = ("F", "F_B", "R", "R_B")


def icarus_differences(rows: list[dict], folder: Path) -> list[str]:
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(SIGS)};", "  wire Y;",
             "  scrl_tgl_1 dut (" + ", ".join(f".{p}({p})" for p in SIGS + ["Y"]) + ");", "  initial begin"]
    wants = []
    for k, r in enumerate(rows):
        if r["model"] == "IQ (kept)":
            pres = [({"F": "1'b1", "F_B": "1'b0", "R": "1'b0", "R_B": "1'b1", "AF": v}, MODEL[v])
                    for v in ("1'b1", "1'b0", "1'bx")]
        elif r["model"] == "1'bx (kept)":
            pres = [({"F": "1'b0", "F_B": "1'b1", "R": "1'b1", "R_B": "1'b0", "AR": "1'bx"}, "x")]
        else:
            pres = [({}, MODEL.get(r["model"], "?"))]
        for pre, want in pres:
            for combo in itertools.product(*(LIT[r[s]] for s in SIGS)):
                # the gates first, then the data pins: data does not move while a gate closes
                lines += [f"    {s} = {v};" for s, v in pre.items()] + ["    #1;"]
                lines += [f"    {s} = {v};" for s, v in zip(SIGS, combo) if s in GATES] + ["    #1;"]
                lines += [f"    {s} = {v};" for s, v in zip(SIGS, combo) if s not in GATES]
                lines.append(f'    #1 $display("row {k} {len(wants)} %b", Y);')
                wants.append((k, want))
    lines += ["    $finish;", "  end", "endmodule", ""]
    (folder / "tb.v").write_text("\n".join(lines))
    shutil.copy(REPO / "lib" / f"{CELL}.v", folder / "model.v")
    comp = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", "model.v"], cwd=folder,
                          text=True, capture_output=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, text=True, capture_output=True)
    got = {int(m.group(2)): m.group(3).lower() for m in re.finditer(r"^row (\d+) (\d+) (\S+)$", run.stdout, re.M)}
    out = [f"row {k} ({rows[k]['state']}): the model gives {got.get(n)}, the page {want}"
           for n, (k, want) in enumerate(wants) if got.get(n) != want]
    return out if len(got) == len(wants) else out + [f"{len(got)} of {len(wants)} cases ran"]


def expected_cycle() -> dict[str, list[str]]:
    """Each source and Y at each boundary of one cycle over the latch's data, from
    latch.symbols and expected_y read here: a level word, 'v' where the item's bit stands."""
    mod = get(CELL)
    per = []
    for it in latch.data(mod):
        syms = dict(latch.symbols(mod, it))
        syms["Y"] = latch.expected_y(mod, it)
        per.append(syms)
    word = {"0": "0", "1": "vdd", "N": "vdd/2"}
    return {s: [word[per[0][s][k]] if len({p[s][k] for p in per}) == 1 else "v" for k in range(latch.TICKS)]
            for s in per[0]}


def test_cycle_table_is_the_cycle():
    """The page's cycle table is lasplit/sim/latch.py's cycle, its read row latch.READ; a
    gate's row moved by a tick is caught."""
    table = dl.parse(committed_text())["cycle"]
    read = table.pop("read")
    assert table == expected_cycle()
    assert [k for k, x in enumerate(read) if x == "read"] == list(latch.READ)
    text = committed_text().replace("| F | 0 | vdd | vdd | 0 |", "| F | 0 | 0 | vdd | vdd |")
    assert text != committed_text() and dl.parse(text)["cycle"]["F"] != expected_cycle()["F"]


def expected_timing() -> dict:
    mod = get(CELL)
    out: dict = {}
    for it in latch.data(mod):
        syms = dict(latch.symbols(mod, it))
        syms[mod.output] = latch.expected_y(mod, it)
        for name, t in syms.items():
            out.setdefault(name, set()).add(tuple(t) + (t[0],))
    return {k: sorted(v) for k, v in out.items()}


def timing_differences(svg: str) -> list[str]:
    got = pictures.parse_timing(svg)
    want = expected_timing()
    out = [f"{k}: {got['rows'].get(k)} against {v}" for k, v in want.items() if got["rows"].get(k) != v]
    out += [f"row {k} is no source of the cycle" for k in got["rows"] if k not in want]
    if got["read"] != sorted(latch.READ):
        out.append(f"read points {got['read']} against {sorted(latch.READ)}")
    return out


def test_timing_picture_is_the_cycle():
    """The committed timing picture shows latch.py's cycle (every source and Y at every
    boundary for both bits, the read points); F and R swapped, or AF and AR, is caught, and
    so is a read point moved; the gates' pictures are not drawn by it."""
    svg = (REPO / "datasheets" / f"{CELL}_timing.svg").read_text()
    assert pictures.latch_timing_svg(CELL) == svg
    assert timing_differences(svg) == []
    tag = lambda n: f'font-weight="bold">{n}</text>'                          # noqa: E731
    for a, b in (("F", "R"), ("AF", "AR"), ("F", "F_B")):
        swapped = svg.replace(tag(a), "\0").replace(tag(b), tag(a)).replace("\0", tag(b))
        assert timing_differences(swapped), (a, b)
    x = lambda b: f'x1="{pictures._n(pictures.T_LEFT + b * pictures.TICK_PX)}"'   # noqa: E731
    k = latch.READ[1]
    assert timing_differences(svg.replace(f'class="read" {x(k)}', f'class="read" {x(k + 1)}', 1))


def test_energy_picture_is_the_page():
    """The committed energy picture draws the page's sweep (latch and kit latch) where it is
    on its log axes, the level misses hollow; an energy halved in the picture is caught."""
    svg = (REPO / "datasheets" / f"{CELL}_energy.svg").read_text()
    page = dl.parse(committed_text())

    def differences(svg: str) -> list[str]:
        got = pictures.parse_energy(svg)
        out = []
        for which, key in (("cell", "e_item_fj"), ("kit", "inv_e_item_fj")):
            pts = sorted(got[which].items())
            if len(pts) != len(page["energy"]):
                out.append(f"{which}: {len(pts)} points")
                continue
            for (t, e), r in zip(pts, sorted(page["energy"])):
                if not (close(t, r, PICTURE_REL) and close(e, page["energy"][r][key], PICTURE_REL)):
                    out.append(f"{which} at {r:g} ns: ({t:.4g}, {e:.4g})")
        missed = [r for r in sorted(page["energy"]) if any(close(r, t, PICTURE_REL) for t in got["missed"])]
        if missed != page["levels_missed"]:
            out.append(f"misses {missed} against {page['levels_missed']}")
        return out
    assert differences(svg) == []
    m = re.search(r'<circle class="cell" cx="[\d.]+" cy="([\d.]+)"', svg)
    y0, y1 = map(float, re.search(r'data-y="([-\d.]+) ([-\d.]+)"', svg).groups())
    moved = float(m.group(1)) + math.log10(2) / (y1 - y0) * pictures.E_H
    assert differences(svg.replace(m.group(0), m.group(0).replace(m.group(1), f"{moved:.1f}"), 1))


# --- damage ---------------------------------------------------------------------------------

def _scale_first(pattern: str, factor: float, group: int = 2):
    """The first match of `pattern`'s number (its group 2) times factor."""
    def damage(text: str) -> str:
        m = re.search(pattern, text, re.M)
        assert m, pattern
        v = float(m.group(group))
        return text[:m.start(group)] + f"{v * factor:.4g}" + text[m.end(group):]
    return damage


def swap_leakage(text: str) -> str:
    a = re.search(r"^(\| Y held at 0 \| `[^`]+` \| )([\d.e-]+)", text, re.M)
    b = re.search(r"^(\| Y held at vdd \| `[^`]+` \| )([\d.e-]+)", text, re.M)
    text = text.replace(a.group(0), "\0a").replace(b.group(0), "\0b")
    return text.replace("\0a", a.group(1) + b.group(2)).replace("\0b", b.group(1) + a.group(2))


DAMAGES = {
    "sweep energy at 20 ns halved": _scale_first(r"^(\| 20 \| )([\d.]+)", 0.5),
    "AF -> Y cell_rise doubled": _scale_first(r"^(\| tt \| AF -> Y \| combinational \| )([-\d.]+)", 2),
    "R disable cell_fall doubled": _scale_first(
        r"^(\| ss \| R -> Y \| three_state_disable \| [-\d.]+ \| )([-\d.]+)", 2),
    "AR setup doubled": _scale_first(r"^(\| ff \| setup_falling \| AR vs R \| )([-\d.]+)", 2),
    "a capacitance halved": _scale_first(r"^(\| F_B \| .*?\| )([\d.]+)( / )", 0.5),
    "leakage swapped between states": swap_leakage,
    "a turn-on doubled": _scale_first(r"^(\| ss \| 20 \| )([\d.]+)( / )", 2),
    "a level moved": lambda t: re.sub(r"^(\| tt \| 200 \| 1 \| [\d.]+\.\.[\d.]+ \| )([\d.]+)\.\.([\d.]+)",
                                      lambda m: m.group(1) + f"{float(m.group(2)) - 0.01:.4f}.."
                                                + f"{float(m.group(3)) - 0.01:.4f}", t, count=1, flags=re.M),
    "Q doubled": lambda t: re.sub(r"^(\| ff \| 200 \| (?:[^|]*\| ){5})([\d.]+)",
                                  lambda m: m.group(1) + f"{2 * float(m.group(2)):.4g}", t, count=1, flags=re.M),
    "area off by a site": lambda t: re.sub(r"^(\| scrl_tgl_1 \| [\d.]+ x 2.72 \| )([\d.]+)",
                                           lambda m: m.group(1) + f"{float(m.group(2)) + 0.46 * 2.72:.4f}",
                                           t, count=1, flags=re.M),
    "an arc row dropped": lambda t: re.sub(r"^\| ff \| F -> Y \|.*\n", "", t, flags=re.M),
    "the exponent changed": lambda t: re.sub(r"n = (-?[\d.]+) \(target",
                                             lambda m: f"n = {float(m.group(1)) + 0.01:.3f} (target", t),
    "a level miss left out": lambda t: re.sub(r"^Y misses its levels .*$", "Y reads right.", t, flags=re.M),
    "Liberty energy halved": _scale_first(r"^(\| ss \| )([\d.]+)( \|)$", 0.5),
}


@pytest.mark.parametrize("name", list(DAMAGES))
def test_damaged_page_is_caught(name, root):
    text = committed_text()
    bad = DAMAGES[name](text)
    assert bad != text, name
    assert page_differences(bad, root), name


# --- bad input: one line, the file and the command that makes it, exit 2 -------------------

def _inputs(root: Path, tmp_path: Path) -> tuple[Path, Path]:
    """A copy of the committed lib folder and a waves folder of links to this run's waves."""
    runs(root)
    lib = tmp_path / "lib"
    shutil.copytree(REPO / "lib", lib)
    waves = tmp_path / "waves"
    waves.mkdir()
    for p in runs(root).iterdir():
        if p.name.startswith(f"{CELL}_"):
            (waves / p.name).symlink_to(p)
    return lib, waves


def _replace(path: Path, text: str) -> None:
    path.unlink()
    path.write_text(text)


def _cut(path: Path) -> None:
    text = path.read_text()
    _replace(path, text[: len(text) // 2])


def _edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert old in text, old
    _replace(path, text.replace(old, new, count))


def _latch_group(text: str) -> tuple[int, int]:
    start = text.index(f'    cell ("{CELL}") {{')
    end = text.index("\n    }\n", start) + len("\n    }\n")
    return start, end


def _garble_group(path: Path) -> None:
    """The latch group's first values list made text (a garbled table)."""
    text = path.read_text()
    s, e = _latch_group(text)
    group = re.sub(r'values \("[^"]*"', 'values ("1.0, two, 3.0"', text[s:e], count=1)
    _replace(path, text[:s] + group + text[e:])


def _drop_arc(path: Path) -> None:
    """The latch group's R -> Y three_state_enable timing group removed."""
    text = path.read_text()
    s, e = _latch_group(text)
    group = text[s:e]
    i = group.index('timing_type : "three_state_enable"')
    a = group.rindex("timing () {", 0, i)
    b = group.index('timing () {', i)
    _replace(path, text[:s] + group[:a] + group[b:] + text[e:])


def _drop_lef_pin(path: Path) -> None:
    text = path.read_text()
    _replace(path, re.sub(r"^\s*PIN AR\n.*?^\s*END AR\n", "", text, flags=re.S | re.M))


def bad_inputs() -> dict:
    """case -> (damage(lib, waves), the file named, the command named)."""
    sweep = ",".join(f"{r:g}n" for r in SWEEP)
    audit = (f"lasplit sim {CELL} --corner {','.join(CORNERS)} --ramps "
             f"{','.join(f'{r:g}n' for r in AUDIT_RAMPS)} --tag audit")
    sim = f"lasplit sim {CELL} --corner tt --ramps {sweep}"
    lib_cmd = f"lasplit lib --corner {','.join(CORNERS)}"
    lef_cmd = f"lasplit build {CELL} --grid hd"
    return {
        "lib folder missing": (lambda lib, w: shutil.rmtree(lib), "lib", "lasplit build"),
        "the LEF missing": (lambda lib, w: (lib / f"{CELL}.lef").unlink(), f"{CELL}.lef", lef_cmd),
        "a LEF pin missing": (lambda lib, w: _drop_lef_pin(lib / f"{CELL}.lef"), f"{CELL}.lef", lef_cmd),
        "the sweep missing": (lambda lib, w: (w / f"{CELL}_tt.json").unlink(), f"{CELL}_tt.json", sim),
        "the sweep cut": (lambda lib, w: _cut(w / f"{CELL}_tt.json"), f"{CELL}_tt.json", sim),
        "a Liberty missing": (lambda lib, w: (lib / "lasplit_ss.lib").unlink(), "lasplit_ss.lib", lib_cmd),
        "a Liberty cut": (lambda lib, w: _cut(lib / "lasplit_tt.lib"), "lasplit_tt.lib", lib_cmd),
        "the latch group garbled": (lambda lib, w: _garble_group(lib / "lasplit_ff.lib"), "lasplit_ff.lib",
                                    lib_cmd),
        "an arc of the latch group missing": (lambda lib, w: _drop_arc(lib / "lasplit_tt.lib"),
                                              "lasplit_tt.lib", lib_cmd),
        "the latch group's comment without its netlist": (
            lambda lib, w: _edit(lib / "lasplit_ss.lib", "characterized on its", "made from its"),
            "lasplit_ss.lib", lib_cmd),
        "an audit sidecar missing": (lambda lib, w: (w / f"{CELL}_ss_audit.json").unlink(),
                                     f"{CELL}_ss_audit.json", audit),
        "an audit sidecar cut": (lambda lib, w: _cut(w / f"{CELL}_ff_audit.json"), f"{CELL}_ff_audit.json",
                                 audit),
        "an audit's waves missing": (lambda lib, w: (w / f"{CELL}_tt_audit.raw").unlink(),
                                     f"{CELL}_tt_audit.raw", audit),
        "an audit's waves cut": (lambda lib, w: _cut_bytes(w / f"{CELL}_ff_audit.raw"),
                                 f"{CELL}_ff_audit.raw", audit),
    }


def _cut_bytes(path: Path) -> None:
    data = path.read_bytes()
    path.unlink()
    path.write_bytes(data[: len(data) // 2])


@pytest.mark.parametrize("case", list(bad_inputs()))
def test_bad_input_is_one_line(case, root, tmp_path, capsys):
    lib, waves = _inputs(root, tmp_path)
    out = tmp_path / "out"
    damage, named, command = bad_inputs()[case]
    damage(lib, waves)
    rc = cli.main(["datasheet", CELL, "--waves", str(waves), "--lib", str(lib), "--out", str(out)])
    err = capsys.readouterr().err
    assert rc == 2, err
    assert err.startswith("lasplit: error: ") and err.count("\n") == 1, err
    assert named in err and command in err and "Traceback" not in err, err
    assert not out.exists(), "nothing is written from damaged inputs"


def test_whole_inputs_make_the_page(root, tmp_path):
    """Just inside the cases above: the same folders, undamaged, make the page and its
    pictures (exit 0), the same bytes as from the run's own folder."""
    lib, waves = _inputs(root, tmp_path)
    out = tmp_path / "out"
    assert cli.main(["datasheet", CELL, "--waves", str(waves), "--lib", str(lib), "--out", str(out)]) == 0
    for n in NAMES:
        assert (out / n).read_bytes() == (regenerated_dir(root) / n).read_bytes(), n
