"""The datasheets of the SCRL gates (simcases.GATES, lasplit.views.datasheet): their
figures equal the views and runs they come from, and each is held to an independent
simulation (its own bench) tightly enough to catch a factor of 2. The committed page and its pictures are the bytes
`lasplit datasheet` writes again from this run's sweep and audits. A damaged copy (an
energy halved, a delay doubled, the area off, a capacitance halved, a leakage swapped
between states, a setup doubled, the timing diagram with P and P_B swapped, ...) is
caught on every cell; a missing or damaged input is one line naming the file and the
command that makes it, exit 2. The layout picture's test is every registered cell's (its
writer is generic); the latch's page (lasplit.views.datasheet_latch, its own runs and
inputs) is tests/test_datasheet_latch.py's.
"""
from __future__ import annotations

import functools
import json
import math
import re
import shutil
import subprocess

import pytest

import simcases as sc
from benches.kit_bench import kit_energy_per_item
from conftest import REPO
from lasplit import cli
from lasplit.cells import get
from lasplit.layout import gdsread
from lasplit.roles import SUPPLY_ROLES
from lasplit.signoff.extract import cell_gds
from lasplit.sim import sequence
from lasplit.spec import spec
from lasplit.views import datasheet, liberty, pictures

W = spec()["waveform"]
CORNERS = spec()["signoff"]["liberty_corners"]
REGEN_REL = spec()["tolerances"]["liberty_regen_rel"]   # a regeneration repeats within 1 %
INDEPENDENT_REL = 0.05                                  # a factor of 2 is far outside
PRINTED_REL = 6e-4           # a figure printed to 4 significant digits, against its source
PICTURE_REL = 0.005          # an energy read back from where its marker sits (0.1 px)


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


def committed_path(cell: str, picture: str | None = None):
    return REPO / "datasheets" / (f"{cell}_{picture}.svg" if picture else f"{cell}.md")


@functools.cache
def regenerated_dir(root, cell: str):
    """The page and pictures made again from this run's sweep and audits (simcases: the
    sweep shared with the energy gate in the cell's group, the audits with
    test_optional's), the committed Liberty and the committed device reports."""
    sc.sweep(root, cell)
    sc.audits(root, cell)
    datasheet.write(cell, root / "waves", REPO / "lib", root / "datasheets")
    return root / "datasheets"


def regenerated(root, cell: str) -> dict:
    return datasheet.parse((regenerated_dir(root, cell) / f"{cell}.md").read_text())


def committed(cell: str) -> dict:
    path = committed_path(cell)
    assert path.is_file(), f"{path} missing: run make datasheets"
    return datasheet.parse(path.read_text())


each_cell = sc.each_cell("sim_energy")
every_cell = sc.each_cell()              # no simulation: any worker


def close(a: float, b: float, rel: float) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b))


def differences(page: dict, ref: dict, rel: float) -> list[str]:
    out = []
    if page["area_um2"] is None or not close(page["area_um2"], ref["area_um2"], rel):
        out.append(f"area {page['area_um2']} against {ref['area_um2']}")
    if page["levels_missed"] is None or page["levels_missed"] != ref["levels_missed"]:
        out.append(f"levels missed at {page['levels_missed']} ns against {ref['levels_missed']}")
    if page["n"] is None or not abs(page["n"] - ref["n"]) <= 0.005:
        out.append(f"exponent {page['n']} against {ref['n']}")
    if sorted(page["energy"]) != sorted(ref["energy"]):
        out.append(f"energy ramps {sorted(page['energy'])} against {sorted(ref['energy'])}")
    for t, row in page["energy"].items():
        for k, v in row.items():
            if t in ref["energy"] and not close(v, ref["energy"][t][k], rel):
                out.append(f"{k} at {t:g} ns: {v} against {ref['energy'][t][k]}")
    rows = [(c, t) for c, by_t in page["delays"].items() for t in by_t]
    ref_rows = [(c, t) for c, by_t in ref["delays"].items() for t in by_t]
    if sorted(rows) != sorted(ref_rows):
        out.append(f"delay rows {sorted(rows)} against {sorted(ref_rows)}")
    for c, by_t in page["delays"].items():
        for t, row in by_t.items():
            for k, v in row.items():
                if (c, t) in ref_rows and not close(v, ref["delays"][c][t][k], rel):
                    out.append(f"{c} {k} at {t:g} ns: {v} against {ref['delays'][c][t][k]}")
    return out


# --- independent readings of the views the page comes from ---------------------------------

def liberty_of(corner: str) -> liberty.Group:
    return liberty.read(REPO / "lib" / f"{liberty.library_name(corner)}.lib")


def liberty_pins(cell: str) -> dict:
    """corner -> pin -> {rise, fall} in fF, every pin of the cell that has a capacitance."""
    out = {}
    for c in CORNERS:
        g = liberty_of(c).one("cell", cell)
        out[c] = {p.args[0]: {"rise": float(p.attr("rise_capacitance")) * 1e3,
                              "fall": float(p.attr("fall_capacitance")) * 1e3}
                  for p in g.find("pin") if "rise_capacitance" in p.attrs}
    return out


def liberty_leakage(cell: str) -> dict:
    """when -> corner -> pW."""
    out: dict = {}
    for c in CORNERS:
        for g in liberty_of(c).one("cell", cell).find("leakage_power"):
            out.setdefault(g.attr("when"), {})[c] = float(g.attr("value")) * 1e3
    return out


def liberty_constraints(cell: str) -> dict:
    """(setup|hold, corner, pin) -> {rise|fall: {input ramp: [values by PHI ramp]}, index_2}."""
    out = {}
    for c in CORNERS:
        for pin in get(cell).inputs:
            for t in liberty_of(c).one("cell", cell).one("pin", pin).find("timing"):
                typ = t.attr("timing_type")
                if not typ.startswith(("setup", "hold")):
                    continue
                e = out.setdefault((typ.split("_")[0], c, pin), {})
                for edge in ("rise", "fall"):
                    tab = t.one(f"{edge}_constraint")
                    e["index_2"] = tab.floats("index_2")
                    e[edge] = dict(zip(tab.floats("index_1"), tab.matrix()))
    return out


def liberty_differences(page: dict, cell: str, rel: float = PRINTED_REL) -> list[str]:
    """The page's pin capacitances, leakage by state and setup/hold against the Liberty."""
    out = []
    pins = liberty_pins(cell)
    want_pins = sorted(pins[CORNERS[0]])
    have_pins = sorted(p for p, v in page["pins"].items() if v["cap"])
    if have_pins != want_pins:
        out.append(f"pins with a capacitance {have_pins} against {want_pins}")
    for c in CORNERS:
        for p, cap in pins[c].items():
            got = page["pins"].get(p, {}).get("cap", {}).get(c)
            for edge in ("rise", "fall"):
                if got is None or not close(got[edge], cap[edge], rel):
                    out.append(f"{p} {edge} capacitance at {c}: {got and got[edge]} against {cap[edge]}")
    leak = liberty_leakage(cell)
    if sorted(page["leakage"]) != sorted(leak):
        out.append(f"leakage states {sorted(page['leakage'])} against {sorted(leak)}")
    for when, by_c in leak.items():
        for c, v in by_c.items():
            got = page["leakage"].get(when, {}).get(c)
            if got is None or not close(got, v, rel):
                out.append(f"leakage {when} at {c}: {got} against {v}")
    cons = liberty_constraints(cell)
    if sorted(page["constraints"]) != sorted(cons):
        out.append(f"constraints {sorted(page['constraints'])} against {sorted(cons)}")
    for key, e in cons.items():
        got = page["constraints"].get(key)
        if got is None or got["index_2"] != e["index_2"]:
            out.append(f"{key}: PHI ramps {got and got['index_2']} against {e['index_2']}")
            continue
        for edge in ("rise", "fall"):
            for t, row in e[edge].items():
                have = got.get(edge, {}).get(t)
                if have is None or len(have) != len(row) or not all(close(a, b, rel) for a, b in zip(have, row)):
                    out.append(f"{key} {edge} at input ramp {t:g}: {have} against {row}")
    return out


# --- the page against its sources ---------------------------------------------------------

@each_cell
def test_committed_equals_regenerated(cell, root):
    page = committed(cell)
    assert len(page["energy"]) == len(W["energy_sweep_ns"])
    assert set(page["delays"]) == set(CORNERS)
    assert differences(page, regenerated(root, cell), REGEN_REL) == []


@each_cell
def test_page_and_pictures_regenerate_byte_for_byte(cell, root):
    """`lasplit datasheet` from this run's sweep and audits writes the committed page and
    pictures to the byte (no dates, no paths, fixed formats; the decks repeat to the last
    digit because the extraction writes its capacitors in one order)."""
    out = regenerated_dir(root, cell)
    names = [f"{cell}.md"] + [f"{cell}_{p}.svg" for p in datasheet.PICTURES]
    differ = [n for n in names if (out / n).read_bytes() != (REPO / "datasheets" / n).read_bytes()]
    assert differ == [], f"regenerated in {out} differs from datasheets/: {differ}"
    assert all(len((out / n).read_bytes()) < 60_000 for n in names[1:])
    page = (out / f"{cell}.md").read_text()
    for p in datasheet.PICTURES:           # each picture linked from the page
        assert f"]({cell}_{p}.svg)" in page


@every_cell
def test_same_inputs_same_bytes(cell):
    """The pictures that need no run, made twice, are the same bytes; the timing diagram
    follows a change of sequence's tables (it is drawn from them)."""
    assert pictures.layout_svg(cell) == pictures.layout_svg(cell)
    assert pictures.timing_svg(cell) == pictures.timing_svg(cell)
    assert not re.search(r"20\d\d-\d\d-\d\d|/tmp/|/work/", pictures.layout_svg(cell) + pictures.timing_svg(cell))


@each_cell
def test_levels_note_names_each_failing_ramp(cell, root):
    """The page names exactly the sweep's ramps where Y missed its levels."""
    regen = regenerated(root, cell)
    rows = json.loads((root / "waves" / f"{cell}_tt.json").read_text())["results"]["ramps"]
    assert regen["levels_missed"] == [r["ramp_ns"] for r in rows if not r["levels_ok"]]
    assert datasheet.parse(datasheet.level_note({2.0: {"levels_ok": False, "n_level_errors": 3},
                                                 20.0: {"levels_ok": True, "n_level_errors": 0}})
                           )["levels_missed"] == [2.0]


@each_cell
def test_area_is_the_layout(cell, root):
    """Area against the drawn boundary of the built GDS (not the LEF it was read from)."""
    page = committed(cell)
    ly, top = gdsread.top(cell_gds(cell, root / "build"), cell)
    box = top.dbbox()
    boundary = ly.layer(235, 4)
    b = top.dbbox_per_layer(boundary)
    assert page["area_um2"] == pytest.approx(b.width() * b.height(), rel=1e-6)
    assert b.height() == pytest.approx(2.72) and box.height() > 0


@each_cell
def test_energy_against_liberty(cell):
    """The datasheet's energy at the Liberty index ramps equals the tt Liberty's per-item
    energy at the reference load (the Liberty is held to an independent bench in
    test_liberty)."""
    page = committed(cell)
    lib = liberty.read(REPO / "lib" / "lasplit_tt.lib")
    for t in W["ramps_ns"]:
        e_lib = liberty.lookup(liberty.arc(lib, cell, "rise_power"), t, W["reference_load_ff"] * 1e-3)
        assert close(page["energy"][float(t)]["e_item_fj"], e_lib * 1e3, 0.02), t


@each_cell
def test_kit_energy_against_independent_bench(cell, root):
    """The kit counterpart's energy per item (the datasheet's, from the bench's run) against
    its own deck with the same data, one item a 20 ns cycle."""
    ref = committed(cell)["energy"][20.0]["inv_e_item_fj"]
    got = kit_energy_per_item(cell, "tt", W["reference_load_ff"], sequence.TICKS * 20, 0.3,
                              root / "build", root / f"kit_bench_{cell}")
    assert close(got, ref, INDEPENDENT_REL), (got, ref)


@every_cell
def test_pins_leakage_setup_hold_equal_the_liberty(cell):
    """Pin capacitance (rise and fall, every corner), leakage by state and every setup and
    hold table of the committed page equal the committed Liberty (read here on its own),
    to the 4 digits printed; every port of the cell has its row with its LEF layer."""
    page = committed(cell)
    assert liberty_differences(page, cell) == []
    mod = get(cell)
    assert sorted(page["pins"]) == sorted(mod.ports)
    for p, row in page["pins"].items():
        assert row["role"] == mod.roles[p]
        assert row["layer"] in ("li1", "met1", "met2", "nwell", "pwell")
    assert any(k[0] == "setup" for k in page["constraints"])


@every_cell
def test_liberty_figures_limit(cell):
    """The comparison's limit: a capacitance, a leakage and a setup value moved by 0.8 of
    PRINTED_REL from the Liberty's pass; moved by 1.25 of it they fail."""
    for factor, ok in ((1 + 0.8 * PRINTED_REL, True), (1 + 1.25 * PRINTED_REL, False)):
        exact = {"pins": {}, "leakage": {}, "constraints": {}}
        for c, by_pin in liberty_pins(cell).items():
            for p, cap in by_pin.items():
                exact["pins"].setdefault(p, {"cap": {}})["cap"][c] = dict(cap)
        for when, by_c in liberty_leakage(cell).items():
            exact["leakage"][when] = dict(by_c)
        for key, e in liberty_constraints(cell).items():
            exact["constraints"][key] = {"index_2": e["index_2"], "rise": dict(e["rise"]),
                                         "fall": dict(e["fall"])}
        assert liberty_differences(exact, cell) == []
        for what in ("pin", "leakage", "setup"):
            page = json.loads(json.dumps({k: v for k, v in exact.items() if k != "constraints"}))
            page["constraints"] = {k: {"index_2": v["index_2"], "rise": dict(v["rise"]),
                                       "fall": dict(v["fall"])} for k, v in exact["constraints"].items()}
            if what == "pin":
                cap = page["pins"][get(cell).inputs[0]]["cap"][CORNERS[0]]
                cap["rise"] *= factor
            elif what == "leakage":
                when = next(iter(page["leakage"]))
                page["leakage"][when][CORNERS[0]] *= factor
            else:
                key = ("setup", CORNERS[0], get(cell).inputs[0])
                t = next(iter(page["constraints"][key]["rise"]))
                page["constraints"][key]["rise"][t] = [v * factor for v in page["constraints"][key]["rise"][t]]
            assert (liberty_differences(page, cell) == []) is ok, (what, factor)


def _icarus_y(cell: str, rows: list[dict], folder) -> list[set[str]]:
    """Y of the committed Verilog model (lib/CELL.v) for each function row, every 'any'
    signal taken at 0, 1 and x in turn: the set of values Y took."""
    import itertools
    mod = get(cell)
    sigs = [p for p in mod.ports if mod.roles[p] not in SUPPLY_ROLES and p != mod.output]
    lit = {"vdd": ["1'b1"], "0": ["1'b0"], "vdd/2": ["1'bx"], "any": ["1'b0", "1'b1", "1'bx"]}
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(sigs)};", f"  wire {mod.output};",
             f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in sigs + [mod.output]) + ");",
             "  initial begin"]
    for k, r in enumerate(rows):
        for combo in itertools.product(*(lit[r[s]] for s in sigs)):
            lines += [f"    {s} = {v};" for s, v in zip(sigs, combo)]
            lines.append(f'    #1 $display("row {k} %b", {mod.output});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    (folder / "tb.v").write_text("\n".join(lines))
    shutil.copy(REPO / "lib" / f"{cell}.v", folder / "model.v")
    comp = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", "model.v"], cwd=folder,
                          text=True, capture_output=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, text=True, capture_output=True)
    got: list[set[str]] = [set() for _ in rows]
    for m in re.finditer(r"^row (\d+) (\S+)$", run.stdout, re.M):
        got[int(m.group(1))].add(m.group(2).lower())
    return got


MODEL_OF = {"1'b1": "1", "1'b0": "0", "1'bx": "x", "1'bz": "z"}


def function_differences(page: dict, cell: str, folder) -> list[str]:
    """The page's function table against the cell's function (every input state once) and
    against the Verilog model run in Icarus, row by row."""
    mod = get(cell)
    rows = page["function"]
    out = []
    f = mod.function()
    states = [tuple(int(r[p] == "vdd") for p in mod.inputs) for r in rows
              if all(r[p] in ("vdd", "0") for p in mod.inputs)]
    if sorted(states) != f.states():
        out.append(f"input states {states} against {f.states()}")
    for r in rows:
        if all(r[p] in ("vdd", "0") for p in mod.inputs):
            want = "vdd (1)" if f(tuple(int(r[p] == "vdd") for p in mod.inputs)) else "0 (0)"
            if r[mod.output] != want:
                out.append(f"{r}: {mod.output} {r[mod.output]} against {want}")
    kinds = {(r[mod.port("rail_hi")], r[mod.port("pass")], r["model"]) for r in rows}
    for need in (("vdd/2", "vdd", "1'bx"), ("any", "0", "1'bz")):
        if need not in kinds:
            out.append(f"no row with {mod.port('rail_hi')} {need[0]}, {mod.port('pass')} {need[1]}: {need[2]}")
    for r, got in zip(rows, _icarus_y(cell, rows, folder)):
        if got != {MODEL_OF[r["model"]]}:
            out.append(f"{r}: the model gives {sorted(got)}")
    return out


@every_cell
def test_function_is_the_model(cell, tmp_path):
    """The function table (with the neutral and released rows) is the cell's function and
    what the committed Verilog model does (Icarus); a Y flipped is caught."""
    page = committed(cell)
    assert function_differences(page, cell, tmp_path) == []
    bad = dict(page)
    rows = [dict(r) for r in page["function"]]
    y = get(cell).output
    rows[0][y], rows[0]["model"] = ("0 (0)", "1'b0") if rows[0][y] == "vdd (1)" else ("vdd (1)", "1'b1")
    bad["function"] = rows
    (tmp_path / "bad").mkdir()
    assert function_differences(bad, cell, tmp_path / "bad")


def expected_timing(cell: str) -> dict:
    """Each source of the cycle and Y, its traces over every input state (sequence.py's own
    tables, read here without the picture's code): levels at each boundary and the closing one."""
    mod = get(cell)
    out: dict = {}
    for s in mod.function().states():
        syms = dict(sequence.symbols(mod, s))
        syms[mod.output] = sequence.expected_y(mod, s)
        for name, t in syms.items():
            trace = tuple(t) + (t[0],)
            out.setdefault(name, set()).add(trace)
    return {k: sorted(v) for k, v in out.items()}


def timing_differences(svg: str, cell: str) -> list[str]:
    got = pictures.parse_timing(svg)
    want = expected_timing(cell)
    out = [f"{k}: {got['rows'].get(k)} against {v}" for k, v in want.items() if got["rows"].get(k) != v]
    out += [f"row {k} is no source of the cycle" for k in got["rows"] if k not in want]
    if got["read"] != sorted(sequence.READ):
        out.append(f"read points {got['read']} against {sorted(sequence.READ)}")
    return out


def swap_labels(svg: str, a: str, b: str) -> str:
    """The picture with the visible labels of rows a and b exchanged."""
    tag = lambda n: f'font-weight="bold">{n}</text>'                         # noqa: E731
    return svg.replace(tag(a), "\0").replace(tag(b), tag(a)).replace("\0", tag(b))


@every_cell
def test_timing_picture_is_the_sequence(cell):
    """The committed timing diagram shows sequence.py's cycle: every source's level at every
    boundary for every input state, Y, and the read points; P and P_B swapped is caught, and
    so is a read point moved."""
    svg = committed_path(cell, "timing").read_text()
    assert timing_differences(svg, cell) == []
    assert pictures.timing_svg(cell) == svg
    assert timing_differences(swap_labels(svg, "P", "P_B"), cell)
    assert timing_differences(swap_labels(svg, "PHI", "PSI"), cell)
    k = sequence.READ[0]
    x = lambda b: f'x1="{pictures._n(pictures.T_LEFT + b * pictures.TICK_PX)}"'   # noqa: E731
    assert timing_differences(svg.replace(f'class="read" {x(k)}', f'class="read" {x(k + 1)}', 1), cell)


def energy_picture_differences(svg: str, page: dict) -> list[str]:
    got = pictures.parse_energy(svg)
    out = []
    for which, key in (("cell", "e_item_fj"), ("kit", "inv_e_item_fj")):
        pts = sorted(got[which].items())
        ramps = sorted(page["energy"])
        if len(pts) != len(ramps):
            out.append(f"{which}: {len(pts)} points against {len(ramps)} ramps")
            continue
        for (t, e), r in zip(pts, ramps):
            if not (close(t, r, PICTURE_REL) and close(e, page["energy"][r][key], PICTURE_REL)):
                out.append(f"{which} at {r:g} ns: drawn ({t:.4g} ns, {e:.4g} fJ) against {page['energy'][r][key]}")
    missed = [r for r in sorted(page["energy"]) if any(close(r, t, PICTURE_REL) for t in got["missed"])]
    if missed != page["levels_missed"]:
        out.append(f"drawn as level misses {missed} against {page['levels_missed']}")
    return out


@every_cell
def test_energy_picture_is_the_page(cell):
    """The committed energy plot draws the page's energies (cell and kit) where they are on
    its log axes, the level misses hollow; an energy halved in the picture is caught."""
    svg = committed_path(cell, "energy").read_text()
    page = committed(cell)
    assert energy_picture_differences(svg, page) == []
    m = re.search(r'<circle class="cell" cx="[\d.]+" cy="([\d.]+)"', svg)
    y0, y1 = map(float, re.search(r'data-y="([-\d.]+) ([-\d.]+)"', svg).groups())
    moved = float(m.group(1)) + 0.30103 / (y1 - y0) * pictures.E_H        # log10(2) lower
    bad = svg.replace(m.group(0), m.group(0).replace(m.group(1), f"{moved:.1f}"), 1)
    assert energy_picture_differences(bad, page)


@every_cell
def test_energy_picture_limit(cell):
    """A marker moved by half PICTURE_REL (in energy) still reads as the page's figure; moved
    by twice it, it does not."""
    svg = committed_path(cell, "energy").read_text()
    page = committed(cell)
    y0, y1 = map(float, re.search(r'data-y="([-\d.]+) ([-\d.]+)"', svg).groups())
    m = re.search(r'<circle class="cell" cx="[\d.]+" cy="([\d.]+)"', svg)
    for share, ok in ((0.5, True), (2.0, False)):
        dy = math.log10(1 + share * PICTURE_REL) / (y1 - y0) * pictures.E_H
        moved = m.group(0).replace(m.group(1), f"{float(m.group(1)) - dy:.3f}")
        assert (energy_picture_differences(svg.replace(m.group(0), moved, 1), page) == []) is ok, share


def test_layout_picture_shows_every_pin_and_size(tmp_path):
    """The layout picture of every cell names each of its ports and states its size as the LEF does."""
    for cell in sc.CELLS:
        svg = committed_path(cell, "layout").read_text()
        assert svg == pictures.layout_svg(cell)
        shown = re.findall(r'class="pin"[^>]*>([^<]+)<', svg)
        names = {n for s in shown for n in s.split(" / ")}
        assert names == set(get(cell).ports), (cell, names)
        w, h = datasheet.lef_size((REPO / "lib" / f"{cell}.lef").read_text(), cell)
        assert f"{w:.2f} x {h:.2f} um" in svg


# --- damage ---------------------------------------------------------------------------------

def halve_energy(text: str) -> str:
    row = re.search(r"^\| 20 \| ([\d.]+) \|", text, re.M)
    return text.replace(row.group(0), f"| 20 | {float(row.group(1)) / 2:.4g} |")


def halve_capacitance(text: str) -> str:
    """The first input's tt rise capacitance halved in the pin table."""
    row = re.search(r"^(\| \w+ \| input .*?\| )([\d.]+)( / )", text, re.M)
    return text.replace(row.group(0), row.group(1) + f"{float(row.group(2)) / 2:.4g}" + row.group(3), 1)


def swap_leakage(text: str) -> str:
    """The tt leakage of the least and the most leaking states exchanged."""
    rows = re.findall(r"^(\| `[^`]+` \| [^|]* \| \w+ \| )([\d.e-]+)( \|.*)$", text, re.M)
    lo, hi = min(rows, key=lambda r: float(r[1])), max(rows, key=lambda r: float(r[1]))
    text = text.replace("".join(lo), "\0lo").replace("".join(hi), "\0hi")
    return text.replace("\0lo", lo[0] + hi[1] + lo[2]).replace("\0hi", hi[0] + lo[1] + hi[2])


def double_setup(text: str) -> str:
    row = re.search(r"^(\| setup \| tt \| [^|]+ \| rise \| 20 \| )([-\d.]+)", text, re.M)
    return text.replace(row.group(0), row.group(1) + f"{2 * float(row.group(2)):.4g}", 1)


def swap_setup_edges(text: str) -> str:
    """setup rise and fall rows exchanged (a swapped edge)."""
    return re.sub(r"^(\| setup \| \w+ \| [^|]+ \| )(rise|fall)( \|)",
                  lambda m: m.group(1) + {"rise": "fall", "fall": "rise"}[m.group(2)] + m.group(3),
                  text, flags=re.M)


DAMAGES = {
    "energy at 20 ns halved": halve_energy,
    "a delay doubled": lambda t: re.sub(r"^(\| tt \| 20 \| )([\d.]+)",
                                        lambda m: m.group(1) + f"{2 * float(m.group(2)):.4g}", t, flags=re.M),
    "area off by a site": lambda t: re.sub(r"^(\| \w+ \| [\d.]+ x 2.72 \| )([\d.]+)",
                                           lambda m: m.group(1) + f"{float(m.group(2)) + 0.46 * 2.72:.4f}",
                                           t, count=1, flags=re.M),
    "exponent made -1.0": lambda t: re.sub(r"n = -?[\d.]+ \(target", "n = -1.000 (target", t),
    "a level failure left out": lambda t: re.sub(r"^Y misses its levels .*$", "Y reads right.", t, flags=re.M),
    "a corner's delay row dropped": lambda t: re.sub(r"^\| ss \| 200 \|.*\n", "", t, flags=re.M),
    "a capacitance halved": halve_capacitance,
    "a leakage swapped between states": swap_leakage,
    "a setup doubled": double_setup,
    "setup edges swapped": swap_setup_edges,
}


def page_differences(text: str, cell: str, root) -> list[str]:
    page = datasheet.parse(text)
    return differences(page, regenerated(root, cell), REGEN_REL) + liberty_differences(page, cell)


@each_cell
@pytest.mark.parametrize("name", list(DAMAGES))
def test_damaged_datasheet_is_caught(name, cell, root):
    text = committed_path(cell).read_text()
    bad = DAMAGES[name](text)
    assert bad != text, name
    assert page_differences(text, cell, root) == []
    assert page_differences(bad, cell, root), name


# --- bad input: one line, the file and the command that makes it, exit 2 -------------------

def _inputs(root, cell: str, tmp_path):
    """A lib folder (a copy of the committed one), a reports folder beside it (a copy of
    the committed one) and a waves folder (links to this run's sweep and audits) that make
    the page."""
    regenerated_dir(root, cell)
    lib = tmp_path / "lib"
    shutil.copytree(REPO / "lib", lib)
    shutil.copytree(datasheet.REPORTS, tmp_path / "reports")
    waves = tmp_path / "waves"
    waves.mkdir()
    for p in (root / "waves").iterdir():
        if p.name.startswith(f"{cell}_"):
            (waves / p.name).symlink_to(p)
    return lib, waves


def _replace(path, text: str) -> None:
    path.unlink()
    path.write_text(text)


def _cut(path) -> None:
    text = path.read_text()
    _replace(path, text[: len(text) // 2])


def _three_ramps(path) -> None:
    side = json.loads(path.read_text())
    side["results"]["ramps"] = [r for r in side["results"]["ramps"] if r["ramp_ns"] in W["ramps_ns"]]
    _replace(path, json.dumps(side))


def _drop_corner(path) -> None:
    report = json.loads(path.read_text())
    del report["runs"][CORNERS[-1]]
    _replace(path, json.dumps(report))


def bad_inputs(cell: str) -> dict:
    """case -> (damage(lib, waves), the file named, the command named); a report's damage
    is to the reports folder beside lib (_inputs)."""
    sweep = ",".join(f"{r:g}n" for r in W["energy_sweep_ns"])
    audit = (f"lasplit sim {cell} --corner {','.join(CORNERS)} --ramps "
             f"{','.join(f'{r:g}n' for r in spec()['rules']['audit_ramps_ns'])} --tag audit")
    sim = f"lasplit sim {cell} --corner tt --ramps {sweep}"
    lib_cmd = f"lasplit lib --corner {','.join(CORNERS)}"
    cases = {
        "lib folder missing": (lambda lib, w: shutil.rmtree(lib), "lib", "lasplit build"),
        "a Liberty missing": (lambda lib, w: (lib / "lasplit_ss.lib").unlink(), "lasplit_ss.lib", lib_cmd),
        "a Liberty cut": (lambda lib, w: _cut(lib / "lasplit_tt.lib"), "lasplit_tt.lib", lib_cmd),
        "the LEF missing": (lambda lib, w: (lib / f"{cell}.lef").unlink(), f"{cell}.lef",
                            f"lasplit build {cell} --grid hd"),
        "the sweep sidecar cut": (lambda lib, w: _cut(w / f"{cell}_tt.json"), f"{cell}_tt.json", sim),
        "the sweep on three ramps": (lambda lib, w: _three_ramps(w / f"{cell}_tt.json"), f"{cell}_tt.json", sim),
        "the sweep missing": (lambda lib, w: (w / f"{cell}_tt.json").unlink(), f"{cell}_tt.json", sim),
        "an audit sidecar cut": (lambda lib, w: _cut(w / f"{cell}_ff_audit.json"), f"{cell}_ff_audit.json",
                                 audit),
        "an audit sidecar missing": (lambda lib, w: (w / f"{cell}_ss_audit.json").unlink(),
                                     f"{cell}_ss_audit.json", audit),
    }
    for path in sorted(datasheet.REPORTS.glob(f"{cell}_without_*.json")):
        report = "tests/test_optional.py"
        cases[f"the report {path.name} cut"] = (
            lambda lib, w, n=path.name: _cut(lib.parent / "reports" / n), path.name, report)
        cases[f"the report {path.name} without a corner"] = (
            lambda lib, w, n=path.name: _drop_corner(lib.parent / "reports" / n), path.name, report)
    return cases


def _bad_cases():
    return [pytest.param(c, k, id=f"{c}-{k}", marks=pytest.mark.xdist_group(sc.group("sim_energy", c)))
            for c in sc.GATES for k in bad_inputs(c)]


@pytest.mark.parametrize("cell,case", _bad_cases())
def test_bad_input_is_one_line(cell, case, root, tmp_path, capsys):
    lib, waves = _inputs(root, cell, tmp_path)
    out = tmp_path / "out"
    damage, named, command = bad_inputs(cell)[case]
    damage(lib, waves)
    rc = cli.main(["datasheet", cell, "--waves", str(waves), "--lib", str(lib), "--out", str(out),
                   "--reports", str(tmp_path / "reports")])
    err = capsys.readouterr().err
    assert rc == 2, err
    assert err.startswith("lasplit: error: ") and err.count("\n") == 1, err
    wanted = command if isinstance(command, tuple) else (command,)
    assert named in err and all(c in err for c in wanted) and "Traceback" not in err, err
    assert not out.exists(), "nothing is written from damaged inputs"


@each_cell
def test_whole_inputs_make_the_page(cell, root, tmp_path, capsys):
    """Just inside the cases above: the same folders, undamaged, make the page and its
    pictures (exit 0), the same bytes as from the run's own folder."""
    lib, waves = _inputs(root, cell, tmp_path)
    out = tmp_path / "out"
    assert cli.main(["datasheet", cell, "--waves", str(waves), "--lib", str(lib), "--out", str(out),
                     "--reports", str(tmp_path / "reports")]) == 0
    for n in [f"{cell}.md"] + [f"{cell}_{p}.svg" for p in datasheet.PICTURES]:
        assert (out / n).read_bytes() == (regenerated_dir(root, cell) / n).read_bytes(), n


@each_cell
def test_a_report_removed_leaves_the_committed_page(cell, root, tmp_path):
    """What a device buys is on the page only from its committed report: with the reports
    folder emptied the page lacks the section, and differs from the committed page where
    the cell has a report (a report removed is caught by the byte-for-byte test)."""
    regenerated_dir(root, cell)
    (tmp_path / "reports").mkdir()
    page = datasheet.write(cell, root / "waves", REPO / "lib", tmp_path / "out",
                           tmp_path / "reports").read_text()
    assert "## What " not in page and "buys" not in page
    has = bool(list(datasheet.REPORTS.glob(f"{cell}_without_*.json")))
    assert (page != committed_path(cell).read_text()) is has


def test_page_and_pictures_written_together(tmp_path, monkeypatch):
    """A write that fails on the last file leaves every file as it was, and no temporary file."""
    import os
    old = {tmp_path / n: f"old {n}" for n in ("c.md", "c_layout.svg", "c_timing.svg", "c_energy.svg")}
    for p, t in old.items():
        p.write_text(t)
    real = os.fdopen
    calls = []

    def failing(fd, *a, **k):
        calls.append(fd)
        if len(calls) == len(old):
            os.close(fd)
            raise OSError("disk full")
        return real(fd, *a, **k)
    monkeypatch.setattr(datasheet.os, "fdopen", failing)
    with pytest.raises(OSError):
        datasheet._write_together({p: "new" for p in old})
    monkeypatch.setattr(datasheet.os, "fdopen", real)
    assert {p: p.read_text() for p in old} == old
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(p.name for p in old)
    datasheet._write_together({p: "new" for p in old})        # just inside: every file written
    assert all(p.read_text() == "new" for p in old)
