"""The true energy of a block's SCRL cells per data item, from the Liberty.

`lasplit energy NETLIST --corner tt --ramp 20n [--spef F] [--lib DIR]`

OpenSTA's and OpenROAD's report_power add to every output a CMOS switching energy,
C V^2 / 2 a transition (16 fJ an item at 10 fF and 1.8 V), on top of the Liberty's
internal energy. For an SCRL cell that is wrong: the power-clocks deliver Y's charge
and take it back, and the Liberty's internal_power of Y (lasplit.sim.characterize)
is already the whole energy per data item from every source of the cell and its
reverse gate, the load on Y included (0.39 fJ for scrl_inv_1 at 20 ns and 10 fF).

Here the energy per data item of each SCRL node is read from that table:

- A node is the Y net of a forward gate F. Its reverse gate R (sequence.wiring: an
  scrl_inv_1 whose Y is the same net, its pass gate the complement) is inside F's
  figure, never counted again. Of two lasplit drivers on one net, the one that is not
  an scrl_inv_1 is F (the reverse gate always is one); of two inverters, either: the
  figure is the same. A node whose reverse gate the netlist lacks still carries one in
  its figure (noted).
- The load on Y: the pin capacitances of what Y drives (every lasplit pin from our
  Liberty, every kit pin from the kit's Liberty of the corner; R's Y is inout with
  none: its load is in the table) plus the net's capacitance in the SPEF when one is
  given (OpenRCX's D_NET total, wires and couplings). Without a SPEF the wires are
  unknown and the reference load of the spec is used (noted). A load outside the
  table's index is extrapolated linearly (noted); a ramp outside it is refused.
- A latch (family scrl_latch, scrl_tgl_1) has no reverse gate: the node it drives is
  its held node Y, its figure the latch's own internal_power of Y (the energy per item
  of the latch's cycle, every source: the charge of Y's load comes in through the
  forward gate from AF and goes back through the reverse gate to AR) at Y's load. The
  node on its AF (or AR) also charges Y's load while the gate is open: its driver's
  figure is read with Y's load added, a bound (that charge leaves by the other side).
  A held node with another lasplit output on it is refused.
- Leakage: the table's period (the cycle module's TICKS ramps of each family) already
  integrates every static current; a cycle longer than that (--cycle) adds the cells'
  cell_leakage_power (the worst state, a bound; a gate's and its reverse gate's, a
  latch's own) over the rest.
- Kit cells are not adiabatic: they are listed apart, for report_power.
"""
from __future__ import annotations

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

from lasplit import tech
from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.sim import sequence
from lasplit.spec import corner as corner_table
from lasplit.spec import parse_ramps, spec
from lasplit.views import liberty as lv

REF_LOAD_FF = float(spec()["waveform"]["reference_load_ff"])
KIT_NOTE = "not adiabatic: use report_power"
LATCH_FAMILY = "scrl_latch"


# Structural Verilog -------------------------------------------------------------------

@dataclass
class Netlist:
    top: str
    ports: dict[str, str]                               # port -> input/output/inout
    instances: dict[str, tuple[str, dict[str, str]]]    # name -> (master, pin -> net)

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        """net -> [(instance, pin)], nets named after aliases (assign a = b) are joined."""
        out: dict[str, list[tuple[str, str]]] = {}
        for inst, (_, pins) in self.instances.items():
            for pin, net in pins.items():
                out.setdefault(net, []).append((inst, pin))
        return out


_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"                    # a plain or an escaped identifier
_NET = rf"{_ID}(?:\s*\[\s*\d+\s*\])?"


def _name(text: str) -> str:
    text = text.strip()
    return re.sub(r"\s+", "", text[1:] if text.startswith("\\") else text)


def _strip_comments(text: str) -> str:
    """Comments and attributes ((* src = ... *), as Yosys writes them) out."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_netlist(path: str | Path) -> Netlist:
    """The top module of a structural (gate-level) Verilog netlist: ports and instances
    with named connections. The top is the module no other module instantiates."""
    path = Path(path)
    if not path.is_file():
        raise LasplitError(f"netlist not found: {path}: give a gate-level Verilog file "
                           "(e.g. block/scrl_pipe2.v or ORFS's 6_final.v)")
    text = _strip_comments(path.read_text(errors="replace"))
    modules = {}
    for m in re.finditer(rf"\bmodule\s+({_ID})\s*(?:#\s*\(.*?\)\s*)?(\(.*?\))?\s*;(.*?)\bendmodule\b",
                         text, re.S):
        modules[_name(m.group(1))] = m.group(3)
    if not modules:
        raise LasplitError(f"{path}: no module in the netlist: give a gate-level Verilog file")
    parsed = {name: _module(name, body, path) for name, body in modules.items()}
    used = {master for n in parsed.values() for master, _ in n.instances.values()}
    tops = [n for n in parsed if n not in used]
    if len(tops) != 1:
        raise LasplitError(f"{path}: cannot tell the top module among {', '.join(tops or parsed)}: "
                           "give a netlist with one top module")
    top = parsed[tops[0]]
    if any(master in parsed for master, _ in top.instances.values()):
        raise LasplitError(f"{path}: {top.top} instantiates modules of the file: flatten it "
                           "(a gate-level netlist of cells)")
    return top


def _module(name: str, body: str, path: Path) -> Netlist:
    ports: dict[str, str] = {}
    alias: dict[str, str] = {}
    instances: dict[str, tuple[str, dict[str, str]]] = {}
    for stmt in body.split(";"):
        s = stmt.strip()
        if not s:
            continue
        m = re.match(r"(input|output|inout)\b(.*)", s, re.S)
        if m:
            decl = re.sub(r"\b(wire|reg|tri|logic|signed)\b|\[[^\]]*\]", " ", m.group(2))
            for p in decl.split(","):
                if p.strip():
                    ports[_name(p)] = m.group(1)
            continue
        if re.match(r"(wire|reg|tri|supply0|supply1|timescale|`)\b", s) or s.startswith("`"):
            continue
        m = re.match(rf"assign\s+({_NET})\s*=\s*({_NET})\s*$", s, re.S)
        if m:
            alias[_name(m.group(1))] = _name(m.group(2))
            continue
        m = re.match(rf"({_ID})\s+(?:#\s*\(.*?\)\s*)?({_ID})\s*\((.*)\)\s*$", s, re.S)
        if not m:
            continue                                     # assign of constants, specify, ...
        master, inst, conns = _name(m.group(1)), _name(m.group(2)), m.group(3)
        pins = {}
        for pm in re.finditer(rf"\.\s*({_ID})\s*\(\s*({_NET})?\s*\)", conns):
            if pm.group(2):
                pins[_name(pm.group(1))] = _name(pm.group(2))
        if conns.strip() and not pins and "." not in conns:
            raise LasplitError(f"{path}: instance {inst} of {master} connects by position: "
                               "write named connections (.PIN(net))")
        instances[inst] = (master, pins)

    def root(n: str) -> str:
        seen = set()
        while n in alias and n not in seen:
            seen.add(n)
            n = alias[n]
        return n

    for inst, (master, pins) in instances.items():
        instances[inst] = (master, {p: root(n) for p, n in pins.items()})
    return Netlist(name, ports, instances)


# Liberty: pin capacitances and the energy tables -----------------------------------------

def _cell_texts(text: str, cells: set[str]) -> str:
    """A library text holding only the named cells of a (large) Liberty text."""
    head = text[:text.find("cell (")] if "cell (" in text else text
    out = [head]
    for m in re.finditer(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text):
        if m.group(1) not in cells:
            continue
        depth, k = 0, m.end() - 1
        while k < len(text):
            if text[k] == "{":
                depth += 1
            elif text[k] == "}":
                depth -= 1
                if depth == 0:
                    break
            k += 1
        out.append(text[m.start():k + 1])
    return "\n".join(out) + "\n}\n"


def kit_liberty(corner_name: str) -> Path:
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner_table(corner_name)['kit_liberty']}.lib")


def _pins(cell: lv.Group) -> dict[str, tuple[str, float]]:
    """pin -> (direction, capacitance pF; 0 where the Liberty gives none)."""
    out = {}
    for pin in cell.find("pin"):
        cap = float(pin.attr("capacitance")) if "capacitance" in pin.attrs else 0.0
        for name in pin.args:
            out[name] = (str(pin.attrs.get("direction", ["input"])[0]), cap)
    return out


def _interp(table: lv.Group, ramp_ns: float, load_pf: float) -> tuple[float, bool]:
    """Bilinear in (ramp, load), linear outside the load index (flagged); the ramp must
    lie inside its index."""
    i1, i2, m = table.floats("index_1"), table.floats("index_2"), table.matrix()
    if not i1[0] <= ramp_ns <= i1[-1]:
        raise LasplitError(f"ramp {ramp_ns:g} ns outside the Liberty's ramps "
                           f"{i1[0]:g}-{i1[-1]:g} ns: give --ramp inside them")

    def seg(idx, x):
        k = next((n for n in range(len(idx) - 1) if x <= idx[n + 1]), len(idx) - 2)
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])

    a, fa = seg(i1, ramp_ns)
    b, fb = seg(i2, load_pf)
    row = [m[a][j] * (1 - fa) + m[a + 1][j] * fa for j in (b, b + 1)]
    return row[0] * (1 - fb) + row[1] * fb, not i2[0] <= load_pf <= i2[-1]


def cycle_ticks() -> int:
    """Ramps of the longest cycle a lasplit table is read over (every family's cycle
    module's TICKS: the SCRL gates' sequence, the latch's)."""
    return max(get(c).module("cycle").TICKS for c in names())


# The report -------------------------------------------------------------------------------

@dataclass
class Node:
    net: str
    forward: str                      # instance
    cell: str
    reverse: str | None               # instance of the reverse gate on the same net
    pins_pf: float                    # pin capacitance of what Y drives
    wire_pf: float | None             # from the SPEF
    load_pf: float                    # the load the table is read at
    table_fj: float                   # internal_power at (ramp, load), per item
    leak_fj: float                    # leakage over the cycle beyond the table's period
    notes: list[str] = field(default_factory=list)
    through_pf: float = 0.0           # a latch's held node driven through its open gate (in load_pf)

    @property
    def energy_fj(self) -> float:
        return self.table_fj + self.leak_fj


@dataclass
class Report:
    netlist: Path
    top: str
    corner: str
    ramp_ns: float
    cycle_ns: float
    spef: Path | None
    nodes: list[Node]
    kit: dict[str, list[str]]         # kit master -> instances
    notes: list[str] = field(default_factory=list)

    @property
    def total_fj(self) -> float:
        return sum(n.energy_fj for n in self.nodes)

    def instance_fj(self) -> dict[str, float]:
        """Energy per data item of every lasplit instance: F carries its node, R none."""
        out = {}
        for n in self.nodes:
            out[n.forward] = out.get(n.forward, 0.0) + n.energy_fj
            if n.reverse:
                out.setdefault(n.reverse, 0.0)
        return out


def read_spef(path: str | Path) -> dict[str, float]:
    """net -> total capacitance (pF) of each D_NET of a SPEF."""
    path = Path(path)
    if not path.is_file():
        raise LasplitError(f"SPEF not found: {path}")
    text = path.read_text(errors="replace")
    m = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    if not m:
        raise LasplitError(f"{path}: no *C_UNIT: not a SPEF file")
    unit = float(m.group(1)) * {"PF": 1.0, "FF": 1e-3, "NF": 1e3}.get(m.group(2).upper(), 0.0)
    if not unit:
        raise LasplitError(f"{path}: unknown capacitance unit {m.group(2)}")
    names_map = {}
    nm = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    if nm:
        for line in nm.group(1).splitlines():
            w = line.split()
            if len(w) == 2 and w[0].startswith("*"):
                names_map[w[0]] = w[1]
    out = {}
    for d in re.finditer(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M):
        net = names_map.get(d.group(1), d.group(1)).replace("\\", "")
        out[net] = float(d.group(2)) * unit
    return out


def energy(netlist: str | Path, corner_name: str, ramp_ns: float, lib_dir: str | Path = "lib",
           spef: str | Path | None = None, cycle_ns: float | None = None) -> Report:
    """The energy per data item of every SCRL node of a gate-level netlist (see the module)."""
    corner_table(corner_name)
    period = cycle_ticks() * ramp_ns
    cycle = period if cycle_ns is None else cycle_ns
    if cycle < period:
        raise LasplitError(f"cycle {cycle:g} ns shorter than the SCRL cycle at {ramp_ns:g} ns "
                           f"({cycle_ticks()} ramps, {period:g} ns): give a longer --cycle")
    lib_path = Path(lib_dir) / f"{lv.library_name(corner_name)}.lib"
    if not lib_path.is_file():
        raise LasplitError(f"Liberty not found: {lib_path}: run `lasplit lib --corner {corner_name}` "
                           "or give --lib DIR")
    ours = lv.read(lib_path)
    net = read_netlist(netlist)
    ours_cells = {g.args[0]: g for g in ours.find("cell")}
    masters = {m for m, _ in net.instances.values()}
    lasplit_masters = {m for m in masters if m in names()}
    missing = sorted(m for m in lasplit_masters if m not in ours_cells)
    if missing:
        raise LasplitError(f"{lib_path} lacks {', '.join(missing)}: regenerate it with `lasplit lib`")
    others = masters - lasplit_masters
    kit_pins: dict[str, dict[str, tuple[str, float]]] = {}
    if others:
        kit = lv.parse(_cell_texts(kit_liberty(corner_name).read_text(), others))
        kit_pins = {g.args[0]: _pins(g) for g in kit.find("cell")}
    pins_of = {m: _pins(ours_cells[m]) for m in lasplit_masters} | kit_pins
    wires = read_spef(spef) if spef else None
    report = Report(Path(netlist), net.top, corner_name, ramp_ns, cycle, Path(spef) if spef else None,
                    [], {})
    if wires is None:
        report.notes.append(f"no SPEF: the wires are unknown, every node is read at the reference "
                            f"load {REF_LOAD_FF:g} fF (give --spef for the routed loads)")
    unknown = sorted(m for m in others if m not in kit_pins)
    if unknown:
        report.notes.append(f"cells in neither Liberty (their pins count 0 fF): {', '.join(unknown)}")
    for inst, (master, _) in sorted(net.instances.items()):
        if master not in lasplit_masters:
            report.kit.setdefault(master, []).append(inst)
    reverse = sequence.REVERSE_CELL
    nets = net.nets()

    def is_latch(inst: str) -> bool:
        return get(net.instances[inst][0]).family == LATCH_FAMILY

    nodes: dict[str, dict] = {}
    for name, pins in sorted(nets.items()):
        drivers = [(i, p) for i, p in pins if net.instances[i][0] in lasplit_masters
                   and p == get(net.instances[i][0]).output]
        if not drivers:
            continue
        notes = []
        latches = [i for i, _ in drivers if is_latch(i)]
        if latches and len(drivers) > 1:
            raise LasplitError(f"net {name}: the held node of latch {latches[0]} has another lasplit "
                               f"output on it ({', '.join(i for i, _ in drivers if i != latches[0])}): "
                               "a latch's node has its latch alone")
        if len(drivers) > 2:
            raise LasplitError(f"net {name}: {len(drivers)} lasplit outputs "
                               f"({', '.join(i for i, _ in drivers)}): a node has a forward and "
                               "a reverse gate, no more")
        drivers.sort(key=lambda d: (net.instances[d[0]][0] == reverse, d[0]))
        fwd, rev = drivers[0][0], (drivers[1][0] if len(drivers) == 2 else None)
        cell = net.instances[fwd][0]
        if latches:
            pass                                          # its figure is its own: no reverse gate
        elif rev is None:
            notes.append(f"no reverse gate on {name} in the netlist: the figure holds one "
                         f"({reverse})")
        elif net.instances[rev][0] != reverse:
            notes.append(f"{rev} ({net.instances[rev][0]}) is no {reverse}: read as {fwd}'s "
                         "reverse gate all the same")
        load_pins = [(i, p) for i, p in pins if (i, p) not in drivers]
        pin_pf = 0.0
        for i, p in load_pins:
            m = net.instances[i][0]
            direction, cap = pins_of.get(m, {}).get(p, ("input", 0.0))
            pin_pf += cap
            if m in kit_pins and direction != "input":
                notes.append(f"{i}/{p} ({m}) is a kit {direction} on an SCRL node: a fight, "
                             "not an adiabatic node")
        if name in net.ports:
            notes.append(f"{name} is a port of {net.top}: what it drives outside is not counted")
        if wires is None:
            wire, load = None, REF_LOAD_FF * 1e-3
        else:
            wire = wires.get(name)
            if wire is None:
                notes.append(f"{name} is not in the SPEF: wire 0 fF")
            load = pin_pf + (wire or 0.0)
        nodes[name] = {"fwd": fwd, "rev": rev, "cell": cell, "pin_pf": pin_pf, "wire": wire,
                       "load": load, "notes": notes, "through": 0.0}
    # A node on a latch's forward or reverse data drives the latch's held node too, through
    # the gate while it is open: read with that node's load added (a bound: the held
    # node's charge comes from one side and goes back through the other).
    for inst, (master, conns) in sorted(net.instances.items()):
        if master not in lasplit_masters or not is_latch(inst):
            continue
        c = get(master)
        held = conns.get(c.output)
        for role in ("fwd_data", "rev_data"):
            data = conns.get(c.port(role))
            if data in nodes and held in nodes:
                nodes[data]["through"] += nodes[held]["load"]
                nodes[data]["notes"].append(
                    f"drives {held} through {inst}'s {'forward' if role == 'fwd_data' else 'reverse'} "
                    f"gate while it is open: {held}'s {nodes[held]['load'] * 1e3:.3g} fF added (a "
                    "bound: that charge goes back through the latch's other side)")
    for name, n in nodes.items():
        cell, notes = n["cell"], n["notes"]
        load = n["load"] + n["through"]
        y = ours_cells[cell].one("pin", get(cell).output)
        table = y.one("internal_power").one("rise_power")
        e_pj, outside = _interp(table, ramp_ns, load)
        if outside:
            idx = table.floats("index_2")
            notes.append(f"load {load * 1e3:.3g} fF outside the table's {idx[0] * 1e3:g}-"
                         f"{idx[-1] * 1e3:g} fF: extrapolated")
        leak_nw = float(ours_cells[cell].attr("cell_leakage_power"))
        if not is_latch(n["fwd"]):
            leak_nw += float(ours_cells[reverse].attr("cell_leakage_power")) if reverse in ours_cells else 0.0
        table_period = get(cell).module("cycle").TICKS * ramp_ns
        leak_fj = leak_nw * 1e-9 * (cycle - table_period) * 1e-9 * 1e15
        report.nodes.append(Node(name, n["fwd"], cell, n["rev"], n["pin_pf"], n["wire"], load,
                                 e_pj * 1e3, leak_fj, notes, n["through"]))
    if not report.nodes:
        report.notes.append(f"no lasplit cell in {net.top}")
    return report


def format_report(r: Report) -> str:
    lines = [f"lasplit energy: {r.top} ({r.netlist}), corner {r.corner}, ramp {r.ramp_ns:g} ns, "
             f"cycle {r.cycle_ns:g} ns; energy per data item from the Liberty (internal_power of Y: "
             f"every source of the cell and its reverse gate, the load included)",
             f"{'node':12s} {'forward':18s} {'reverse':18s} {'pins fF':>8s} {'wire fF':>8s} "
             f"{'load fF':>8s} {'E fJ':>10s}"]
    for n in r.nodes:
        wire = "-" if n.wire_pf is None else f"{n.wire_pf * 1e3:.3f}"
        lines.append(f"{n.net:12s} {n.forward + ' ' + n.cell:18s} {n.reverse or '-':18s} "
                     f"{n.pins_pf * 1e3:8.3f} {wire:>8s} {n.load_pf * 1e3:8.3f} {n.energy_fj:10.4f}")
        lines += [f"{'':12s} note: {x}" for x in n.notes]
    lines.append(f"total, {len(r.nodes)} SCRL nodes: {r.total_fj:.4f} fJ per data item "
                 f"({r.total_fj * 1e-15 / (r.cycle_ns * 1e-9) * 1e9:.4g} nW at one item per "
                 f"{r.cycle_ns:g} ns)")
    if r.cycle_ns > cycle_ticks() * r.ramp_ns:
        lines.append(f"  leakage beyond the table's {cycle_ticks() * r.ramp_ns:g} ns: "
                     f"{sum(n.leak_fj for n in r.nodes):.4g} fJ (cell_leakage_power, worst state)")
    if r.kit:
        lines.append(f"kit cells ({KIT_NOTE}; report_power's switching term C V^2/2 a "
                     "transition belongs to them, not to the SCRL nodes):")
        for master, insts in sorted(r.kit.items()):
            lines.append(f"  {master}: {len(insts)} ({', '.join(insts[:6])}{' ...' if len(insts) > 6 else ''})")
    lines += [f"note: {x}" for x in r.notes]
    return "\n".join(lines) + "\n"


# Command ----------------------------------------------------------------------------------

HELP = ("the true energy per data item of a block's SCRL cells, from the Liberty "
        "(report_power adds a CMOS switching term that SCRL does not spend)")


def add_arguments(p: argparse.ArgumentParser) -> argparse.ArgumentParser:
    """The options of `lasplit energy` on its subparser (lasplit.cli makes it)."""
    p.add_argument("netlist", type=Path, help="gate-level Verilog (e.g. block/scrl_pipe2.v, 6_final.v)")
    p.add_argument("--corner", default="tt", help="corner of the Liberty, lib/lasplit_CORNER.lib (default: %(default)s)")
    p.add_argument("--ramp", required=True,
                   help="power-clock ramp time T, a number with n (ns, also the unit of a bare "
                        "number), u or p, e.g. 20n, inside the Liberty's ramps (default: none, "
                        "required)")
    p.add_argument("--spef", type=Path, default=None,
                   help="SPEF of the routed block: each node's wire capacitance "
                        f"(default: none, every node at the reference load {REF_LOAD_FF:g} fF)")
    p.add_argument("--cycle", default=None,
                   help=f"time per data item when longer than the SCRL cycle ({cycle_ticks()} "
                        "ramps): leakage over the rest is added (default: the SCRL cycle)")
    p.add_argument("--lib", type=Path, default=Path("lib"),
                   help="folder of lasplit_CORNER.lib (default: lib)")
    return p


def _one_time(text: str, what: str) -> float:
    values = parse_ramps(text)
    if len(values) != 1:
        raise LasplitError(f"--{what} '{text}': give one time, like 20n")
    return values[0]


def run(args) -> int:
    corner_table(args.corner)
    ramp = _one_time(args.ramp, "ramp")
    cycle = _one_time(args.cycle, "cycle") if getattr(args, "cycle", None) else None
    report = energy(args.netlist, args.corner, ramp, args.lib, args.spef, cycle)
    print(format_report(report), end="")
    return 0
