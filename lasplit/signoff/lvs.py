"""LVS with netgen: a layout netlist against a schematic, judged from netgen's own report.

netgen exits 0 whatever it finds, and "Circuits match uniquely." can come with
property errors, port errors or black boxes. `lvs` reads the comparison report
and its JSON and passes only when none of these is there (nor a row of netgen's pin
table marked as a mismatch, unmatched, or a pin one side has only as an inner node).

The gate of a cell is two runs: `lvs_cell`, the cell against its hand schematic (pins
paired by name, W and L within the kit setup's tolerance), and `lvs_row`, the cell
between kit tap cells against a schematic of the row, which sees what pairing by name
hides: which rail is which (the taps tie VPWR to the nwell, VGND to the substrate) and
the schematic's port order (the cell an instance by position in the order the views
take, its signal ports ports of the row).
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.util import run_tool, write_atomic

TCL = Path(__file__).resolve().parent / "tcl"
MATCH = "Circuits match uniquely."
# The row net of each rail and well role: in an hd row the kit tap ties VPWR to the
# nwell and VGND to the substrate (VPB and VNB of every cell in the row).
ROW_NETS = {"power": "VPWR", "ground": "VGND", "nwell": "VPWR", "pwell": "VGND"}


@dataclass
class LvsResult:
    ok: bool
    reasons: list[str] = field(default_factory=list)
    report: Path | None = None          # netgen's comparison report (.comp.out)
    json: Path | None = None

    def __bool__(self) -> bool:
        return self.ok


@lru_cache(maxsize=1)
def kit_devices() -> frozenset[str]:
    """Primitive device names of the kit, as the netgen setup lists them.

    netgen shows every X device as a placeholder "black box"; these names are
    devices, any other black box is a missing subcircuit.
    """
    text = tech.netgen_setup().read_text()
    names = set()
    for m in re.finditer(r"^\s*lappend\s+devices\s+(.+)$", text, re.M):
        names.update(m.group(1).split())
    m = re.search(r"^\s*set\s+devices\s+\{([^}]+)\}", text, re.M)
    if m:
        names.update(m.group(1).split())
    return frozenset(names)


def _tops(path: Path) -> set[str]:
    text = path.read_text(errors="replace")
    if path.suffix.lower() == ".v":
        return {m.group(1) for m in re.finditer(r"^\s*module\s+(\S+?)\s*[(;#]", text, re.M)}
    return {m.group(1) for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def _need(path: Path, top: str | None, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise LasplitError(f"LVS: {what} netlist missing: {path}")
    if top is not None and top not in _tops(path):
        raise LasplitError(f"LVS: {what} netlist {path} defines no cell '{top}'")
    return path


def lvs(layout_spice: str | Path, layout_top: str, schematic_spice: str | Path,
        schematic_top: str, workdir: str | Path,
        leaves: list[str | Path] | tuple = ()) -> LvsResult:
    """netgen LVS of `layout_top` against `schematic_top`.

    `schematic_spice` may be SPICE/CDL or Verilog (.v); `leaves` are extra files
    (leaf-cell SPICE) read on the schematic side first. The report and JSON are
    written in `workdir` as lvs.comp.out and lvs.comp.json.
    """
    layout = _need(layout_spice, layout_top, "layout")
    schem = _need(schematic_spice, schematic_top, "schematic")
    extra = [_need(p, None, "leaf") for p in leaves]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out, js = workdir / "lvs.comp.out", workdir / "lvs.comp.json"
    for p in (out, js):
        p.unlink(missing_ok=True)
    files = " ".join("{%s}" % p for p in [*extra, schem])
    script = (f"set layout {{{layout}}}\nset layout_top {{{layout_top}}}\n"
              f"set schematics [list {files}]\nset schematic_top {{{schematic_top}}}\n"
              f"set setup {{{tech.netgen_setup()}}}\nset out {{{out}}}\n"
              f"source {{{TCL / 'lvs_run.tcl'}}}\n")
    write_atomic(workdir / "lvs.tcl", script)
    proc = run_tool(["netgen", "-batch", "source", "lvs.tcl"], cwd=workdir,
                    log=workdir / "lvs.log")
    defined = set().union(*(_tops(p) for p in (layout, schem, *extra)))
    reasons = judge(proc.stdout, out.read_text() if out.is_file() else "",
                    json.loads(js.read_text()) if js.is_file() else None, defined)
    return LvsResult(not reasons, reasons, out, js if js.is_file() else None)


_PROP = re.compile(r"^\s*(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)\s*(\(.*\))?")


def judge(log: str, report: str, data: list | None, defined=frozenset()) -> list[str]:
    """Reasons an LVS run fails, from netgen's log, report and JSON ([] = clean).

    `defined`: the cells the files read define (so forward references are no black box).
    """
    reasons: list[str] = []
    devices = kit_devices()
    if "LASPLIT-DONE" not in log or not report:
        first = next((l for l in log.splitlines() if re.search(r"error|cannot|can't", l, re.I)), "")
        return [f"netgen did not finish the comparison {first}".strip()]
    lines = report.splitlines()

    finals = [i for i, l in enumerate(lines) if l.startswith("Final result:")]
    if not finals:
        reasons.append("netgen wrote no final result")
    elif not re.search(r"^\s*Final result:\s*Circuits match uniquely\.\s*$", lines[finals[-1]]):
        reasons.append(f"no unique match: {lines[finals[-1]].split(':', 1)[1].strip()}")

    if "with port errors" in report or "failed pin matching" in report:
        reasons.append("port errors (a pin is missing, extra, renamed or not connected as in the schematic)")
    pins = _pin_mismatches(lines)
    if pins:
        reasons.append("pin mismatches: " + "; ".join(pins))

    if "Property errors were found" in report or "with property errors" in report:
        props = []
        dev = ""
        for l in lines:
            if re.match(r"^\S+:\S+ vs\. \S+:", l):
                dev = l.split(" vs. ")[0]
            m = _PROP.match(l)
            if m and dev:
                props.append(f"{dev} {m.group(1)} layout {m.group(2)} schematic {m.group(3)} {m.group(4) or ''}".strip())
        reasons.append("property errors: " + ("; ".join(props) or "see report"))

    boxes = set()
    for l in lines:
        for m in re.finditer(r"cell (\S+) (?:is a placeholder|is a black box)", l):
            boxes.add(m.group(1))
        m = re.match(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes", l)
        if m:
            boxes.update(m.groups())
    # a cell called and defined in no file read (netgen makes a placeholder);
    # forward references (the kit SPICE has some) are defined further down
    for name in set(re.findall(r"Call to undefined subcircuit (\S+)", log)) - set(defined):
        if re.search(rf"(^|[\s(|/]){re.escape(name)}([\s(:|]|$)", report, re.M):
            boxes.add(name)
    bad = sorted(b for b in boxes if b not in devices)
    if bad:
        reasons.append("black boxes (subcircuit undefined on a side): " + ", ".join(bad))
    dup = sorted(set(re.findall(r"Duplicate cell (\S+) in file", log)))
    if dup:
        reasons.append("cells defined twice: " + ", ".join(dup))

    # counts: the top's on the console (netgen does not log them to the report),
    # and each subcircuit's summary in the report
    counts = [re.match(r"^Circuit 1 contains (?P<a>\d+) (?P<kind>devices|nets),"
                       r"\s+Circuit 2 contains (?P<b>\d+)", l) for l in log.splitlines()]
    counts += [re.match(r"^Number of (?P<kind>devices|nets): (?P<a>\d+)\b.*\|"
                        r"\s*Number of (?P=kind): (?P<b>\d+)", l) for l in lines]
    for m in filter(None, counts):
        if m["a"] != m["b"]:
            reasons.append(f"{m['kind']} count: layout {m['a']}, schematic {m['b']}")
    if "Netlists do not match" in report:
        reasons.append("netlists do not match (see the device and net mismatches in the report)")

    for entry in data or []:
        if not isinstance(entry, dict) or "name" not in entry:
            continue
        name = entry["name"][0]
        dv = entry.get("devices")
        if dv and len(dv) == 2 and sorted(map(tuple, dv[0])) != sorted(map(tuple, dv[1])):
            reasons.append(f"{name}: device classes differ: layout {dv[0]}, schematic {dv[1]}")
        nets = entry.get("nets")
        if nets and len(nets) == 2 and nets[0] != nets[1]:
            reasons.append(f"{name}: net count layout {nets[0]}, schematic {nets[1]}")
        if entry.get("badnets") or entry.get("badelements"):
            reasons.append(f"{name}: {len(entry.get('badnets') or [])} unmatched nets, "
                           f"{len(entry.get('badelements') or [])} unmatched devices")
    if data is None:
        reasons.append("netgen wrote no JSON result")
    return list(dict.fromkeys(reasons))


def _pin_mismatches(lines: list[str]) -> list[str]:
    """Rows of the 'Subcircuit pins' tables that netgen marks as unmatched: a pin with no
    match, a mismatch, or a pin one side has only as an inner node ("(no pin, node is ...)")."""
    out = []
    in_pins = False
    for l in lines:
        if l.startswith("Subcircuit pins:"):
            in_pins = True
            continue
        if in_pins and (l.startswith("Cell pin lists") or not l.strip()):
            in_pins = False
        if in_pins and "|" in l and ("no matching pin" in l or "**Mismatch**" in l
                                     or "(no pin, node is" in l):
            left, right = (s.replace("**Mismatch**", "").strip() for s in l.split("|", 1))
            if left.isdigit() or right.isdigit():   # black-box proxy pins, reported above
                continue
            out.append(f"layout {left or '-'} / schematic {right or '-'}")
    return out


def lvs_cell(cell: str, build_dir: str | Path) -> LvsResult:
    """LVS of a built cell (extracted from build_dir/CELL/CELL.gds) against schematics/CELL.cdl."""
    from lasplit.cells import schematic
    from lasplit.signoff import extract
    build_dir = Path(build_dir)
    gds = extract.cell_gds(cell, build_dir)
    work = build_dir / cell / "lvs"
    layout = extract.lvs_netlist(gds, cell, work)
    return lvs(layout, cell, schematic(cell), cell, work)


def row_schematic(cell: str, top: str, out: Path) -> Path:
    """The schematic of kit tap | cell | kit tap. Its ports are the tap's (VPWR, VGND)
    and the cell's signal ports (every port but the supplies, lasplit.views.verilog.signals);
    the cell is instantiated BY POSITION in the cell's port order (Cell.ports, the order
    the Verilog model and the simulation netlists take), each rail and well port on its
    ROW_NETS, each signal port on the row port of its name."""
    from lasplit.cells import get
    from lasplit.signoff import extract
    from lasplit.views.verilog import signals
    mod = get(cell)
    tap = extract.kit_subckt(tech.TAP_CELL)
    tap_ports = tap.split("\n")[0].split()[2:]
    if set(tap_ports) != set(ROW_NETS.values()):
        raise LasplitError(f"kit {tech.TAP_CELL} has ports {tap_ports}, not {sorted(set(ROW_NETS.values()))}")
    conn = " ".join(ROW_NETS.get(mod.roles[p], p) for p in mod.ports)
    taps = " ".join(tap_ports)
    head = (f"* {top}: kit tap | {cell} | kit tap (the taps tie VPWR to the nwell, VGND to the "
            f"substrate); {cell} by position in its port order\n")
    body = (f".subckt {top} {taps} {' '.join(signals(cell))}\nXT0 {taps} {tech.TAP_CELL}\n"
            f"X0 {conn} {cell}\nXT1 {taps} {tech.TAP_CELL}\n.ends\n")
    return write_atomic(out, head + tap + body)


def lvs_row(cell: str, build_dir: str | Path, schematic: str | Path | None = None,
            workdir: str | Path | None = None) -> LvsResult:
    """LVS of the built cell in a row between kit tap cells, against the row's schematic.

    `schematic`: the cell's schematic to read as the leaf (default schematics/CELL.cdl);
    the work is done in `workdir` (default build_dir/CELL/lvs_row).

    Two things the cell alone cannot see:
    - which rail is which. The rails connect no device of the cell, so lvs_cell pairs
      them by name alone. In the row the kit taps tie the rail their VPWR pin is on to
      the nwell (VPB) and the other to the substrate (VNB), and the row's rail ports are
      the taps' own pins: a cell whose VPWR is not the rail over its nwell fails with
      misnamed ports.
    - the schematic's port order. netgen pairs a top's pins by name, so a .subckt line
      with two ports swapped matches the layout as a cell. In the row the cell is an
      instance by position, in the cell description's port order (row_schematic), and its
      signal ports are ports of the row on both sides (on the layout, the cell's own
      labels copied into the row's top): a schematic whose .subckt line orders them
      otherwise wires other nets to those ports and fails. The order is the cell
      description's (Cell.ports, the roles table's order, which the Verilog model and
      the simulation netlists follow), never the schematic's own: a schematic, the
      hand-written one in schematics/ or a `schematic` given here, whose .subckt line
      differs from it fails.
    """
    from lasplit.cells import schematic as hand_schematic
    from lasplit.layout import testbeds
    from lasplit.signoff import extract
    from lasplit.views.verilog import signals
    build_dir = Path(build_dir)
    work = Path(workdir) if workdir is not None else build_dir / cell / "lvs_row"
    leaf = Path(schematic) if schematic is not None else hand_schematic(cell)
    gds, top = testbeds.tap_sandwich(extract.cell_gds(cell, build_dir), cell, work / "row.gds",
                                     ports=True, signals=signals(cell))
    layout = extract.lvs_netlist(gds, top, work)
    return lvs(layout, top, row_schematic(cell, top, work / "row.spice"), top, work,
               leaves=[leaf])
