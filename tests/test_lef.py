"""Gate 7: the LEF abstract of each registered cell, generated from its GDS pin shapes, and its check."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from lasplit import tech
from lasplit.cells import get
from lasplit.layout.conform import PIN_LAYER
from lasplit.layout.stick import schematic_fets
from lasplit.roles import ROLE
from lasplit.views import lef

from layout_cases import CELLS, built, cases, damaged, port

pytestmark = pytest.mark.xdist_group("layout")   # one xdist worker, its session fixtures

REPO = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module", params=CELLS)
def cell(request) -> str:
    return request.param


@pytest.fixture(scope="module")
def views(cell, tmp_path_factory):
    return built(tmp_path_factory.mktemp(f"lef_{cell}"), cell)


def test_committed_lef_equals_regenerated(cell, views):
    committed = REPO / "lib" / f"{cell}.lef"
    assert committed.is_file(), f"lib/{cell}.lef is not committed"
    assert committed.read_bytes() == views["lef"].read_bytes()


def test_lef_pins_lie_on_their_shapes(cell, views):
    assert lef.check(views["lef"], views["gds"]) == []
    assert lef.check(REPO / "lib" / f"{cell}.lef", views["gds"]) == []


_RECT = re.compile(r"^ +RECT (\S+) (\S+) (\S+) (\S+) ;\n", re.M)


def _size(text: str) -> tuple[int, int]:
    m = re.search(r"^  SIZE (\S+) BY (\S+) ;", text, re.M)
    return round(float(m.group(1)) * 1000), round(float(m.group(2)) * 1000)


def _rect_line(text: str, case: dict) -> tuple[re.Match, re.Match]:
    """(block, RECT line) a case edits: the first RECT of the pin of its port, or the OBS
    rect of layer obs[0] nearest the side obs[1] (full-width rects, the template bands,
    left out unless obs[2] is "bands")."""
    if "pin" in case:
        m = re.search(rf"^  PIN {case['pin']}\n.*?^  END {case['pin']}\n", text, re.S | re.M)
        assert m, case["pin"]
        return m, _RECT.search(text, m.start(), m.end())
    layer, side, *bands = case["obs"]
    m = re.search(rf"^  OBS\n(?:.*\n)*?      LAYER {layer} ;\n(?:        RECT .*\n)+", text, re.M)
    assert m, case["obs"]
    start = text.index(f"LAYER {layer} ;", m.start())
    rects = [r for r in _RECT.finditer(text, start, m.end()) if bands
             or (float(r.group(1)), round(float(r.group(3)) * 1000)) != (0, _size(text)[0])]
    i, sign = {"left": (1, -1), "bottom": (2, -1), "right": (3, 1), "top": (4, 1)}[side]
    return m, max(rects, key=lambda r: sign * float(r.group(i)))


def _edit(text: str, case: dict) -> str:
    """The LEF text with the case's edit: drop, layer, edge (nm added to x0 y0 x1 y1) or
    reach ([side, inset]: that side of the rect inset nm inside SIZE, < 0 past it)."""
    block, r = _rect_line(text, case)
    if case.get("drop"):
        cut = block if "pin" in case else r
        return text[:cut.start()] + text[cut.end():]
    if "layer" in case:
        new = re.sub(r"LAYER \S+ ;", f"LAYER {case['layer']} ;", block.group(0))
        return text[:block.start()] + new + text[block.end():]
    vals = [round(float(v) * 1000) for v in r.groups()]
    if "edge" in case:
        vals = [v + d for v, d in zip(vals, case["edge"])]
    else:
        side, inset = case["reach"]
        w, h = _size(text)
        i = ("left", "bottom", "right", "top").index(side)
        vals[i] = inset if i < 2 else (w, h)[i - 2] - inset
    indent = r.group(0)[:r.group(0).index("RECT")]
    return text[:r.start()] + indent + "RECT " + " ".join(f"{v / 1000:.3f}" for v in vals) + " ;\n" + text[r.end():]


@pytest.mark.parametrize("case", cases("lef_damage.toml"), ids=lambda c: c["name"])
def test_damaged_lef_is_caught(cell, case, views, tmp_path):
    """A LEF edit, or a GDS damage (layout_cases ops) with the LEF made from it, or with
    the intact LEF kept (keep_lef), checked by lef.check against that GDS."""
    gds = views["gds"]
    text = views["lef"].read_text()
    if "role" in case:
        case = {**case, "pin": port(cell, case["role"])}
    if "gds" in case:
        gds = damaged(gds, case["gds"], tmp_path / "gds" / f"{cell}.gds", cell)
        text = text if case.get("keep_lef") else lef.text(gds, cell)
    if "pin" in case or "obs" in case:
        text = _edit(text, case)
    bad = tmp_path / f"{cell}.lef"
    bad.write_text(text)
    found = lef.check(bad, gds)
    if case["problem"]:
        assert any(case["problem"] in p for p in found), found
    else:
        assert found == []


def test_lef_size_must_match_the_boundary(cell, views, tmp_path):
    bad = tmp_path / f"{cell}.lef"
    size = f"{get(cell).sites * tech.SITE_W:.3f}"
    wider = f"{get(cell).sites * tech.SITE_W + 0.005:.3f}"
    bad.write_text(views["lef"].read_text().replace(f"SIZE {size} BY", f"SIZE {wider} BY"))
    assert any("SIZE differs" in p for p in lef.check(bad, views["gds"]))


def test_lef_fields(cell, views):
    text = views["lef"].read_text()
    mod = get(cell)
    for line in (f"MACRO {cell}", "  CLASS CORE ;", f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
                 f"  SIZE {mod.sites * tech.SITE_W:.3f} BY {tech.ROW_H:.3f} ;", "  SYMMETRY X Y ;",
                 f"  SITE {tech.SITE_NAME} ;", "END LIBRARY"):
        assert line in text.splitlines()
    pins = lef.parse(text)
    assert set(pins) == set(mod.ports)
    layers = {p: {layer for layer, _ in rects} for p, rects in pins.items()}
    assert layers == {p: {PIN_LAYER[mod.roles[p]]} for p in mod.ports}
    assert {PIN_LAYER[r] for r in ("input", "output", "fwd_data", "rev_data")} == {"li1"}
    assert {PIN_LAYER[r] for r in ("rail_hi", "rail_lo", "pass", "pass_b", "fwd_gate", "fwd_gate_b",
                                   "rev_gate", "rev_gate_b")} == {"met2"}
    assert {PIN_LAYER[r] for r in ("power", "ground")} == {"met1"}
    blocks = {m.group(1): m.group(0) for m in
              re.finditer(r"^  PIN (\S+)\n.*?^  END \1\n", text, re.S | re.M)}
    # the latch's gates are CLOCK as the kit latch's GATE (sky130_fd_sc_hd__dlxtp_1), its
    # data INPUT SIGNAL as its D
    want = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"), "rail_hi": ("INPUT", "CLOCK"),
            "rail_lo": ("INPUT", "CLOCK"), "pass": ("INPUT", "SIGNAL"), "pass_b": ("INPUT", "SIGNAL"),
            "fwd_data": ("INPUT", "SIGNAL"), "rev_data": ("INPUT", "SIGNAL"),
            "fwd_gate": ("INPUT", "CLOCK"), "fwd_gate_b": ("INPUT", "CLOCK"),
            "rev_gate": ("INPUT", "CLOCK"), "rev_gate_b": ("INPUT", "CLOCK"),
            "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"),
            "nwell": ("INOUT", "POWER"), "pwell": ("INOUT", "GROUND")}
    for pin in mod.ports:
        d, u = want[mod.roles[pin]]
        assert f"DIRECTION {d} ;" in blocks[pin] and f"USE {u} ;" in blocks[pin]
    assert "SHAPE ABUTMENT" in blocks["VPWR"] and "SHAPE ABUTMENT" in blocks["VGND"]
    obs = text.split("  OBS\n")[1]
    assert "LAYER li1 ;" in obs and "LAYER met1 ;" in obs


def test_antenna_areas_follow_the_devices(cell, views):
    """Each pin that gates a device of the schematic has the area L times the W of the
    devices it gates; every other pin that is no supply (on diffusion: the output, the
    power-clocks, the latch's data) a diffusion area; the supplies none."""
    from lasplit.spec import spec

    mod = get(cell)
    lw = spec()["devices"]["l_um"]
    text = views["lef"].read_text()
    area = {}
    for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.S | re.M):
        a = re.search(r"ANTENNA(GATE|DIFF)AREA (\S+) ;", m.group(2))
        if a:
            area[m.group(1)] = (a.group(1), float(a.group(2)))
    fets = schematic_fets(mod.schematic, cell)
    gating = [p for p in mod.ports if any(f.gate == p for f in fets)]
    assert set(mod.inputs) <= set(gating) and len(gating) >= 2
    for pin in gating:
        want = lw * sum(f.w for f in fets if f.gate == pin) / 1000
        assert want > 0 and area[pin] == ("GATE", pytest.approx(want)), pin
    supplies = {mod.port(r) for r in ("power", "ground", "nwell", "pwell")}
    on_diffusion = [p for p in mod.ports if p not in gating and p not in supplies]
    assert mod.output in on_diffusion
    for pin in on_diffusion:
        assert area[pin][0] == "DIFF" and area[pin][1] > 0
    assert not supplies & set(area)


def test_openroad_reads_the_lef(cell, views, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"""read_lef {tech.kit_file(f'libs.ref/{tech.REF_LIB}/techlef/{tech.REF_LIB}__nom.tlef')}
read_lef {views['lef']}
set m [[ord::get_db] findMaster {cell}]
puts "MASTER [$m getWidth] [$m getHeight] [[$m getSite] getName]"
foreach t [$m getMTerms] {{ puts "MTERM [$t getName] [$t getSigType] [$t getIoType]" }}
""")
    proc = subprocess.run([tech.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, cwd=tmp_path)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    ours = [ln for ln in out.splitlines() if str(views["lef"]) in ln and ("WARN" in ln or "ERROR" in ln)]
    assert ours == [] and "ERROR" not in out, out
    assert f"MASTER {round(get(cell).sites * tech.SITE_W * 1000)} {round(tech.ROW_H * 1000)} unithd" in out
    mod = get(cell)
    for p in mod.ports:                 # OpenROAD's signal and io types: the LEF's USE, DIRECTION
        role = ROLE[mod.roles[p]]
        assert f"MTERM {p} {role.use} {role.direction}" in out, (p, out)
    assert "MTERM Y SIGNAL OUTPUT" in out
