"""Reading SPICE netlists: the one reader of a flat .subckt (hand schematics, Magic's
extractions, kit cells), below the layout, the benches and the checks that read them.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from lasplit.errors import LasplitError


@dataclass
class Subckt:
    name: str
    ports: list[str]
    fets: list[dict]          # name, type, model, d, g, s, b (netlist node names)
    nodes: set[str]           # every node named inside
    resistors: list[tuple[str, str]]

    def net(self, node: str) -> str:
        """The node that names node's resistor network: a port if one is in it, else the
        shortest name (extracted R splits a net into sub-nodes; a switch is per net)."""
        if not hasattr(self, "_rep"):
            parent = {n: n for n in self.nodes}

            def find(n):
                while parent[n] != n:
                    parent[n] = parent[parent[n]]
                    n = parent[n]
                return n
            for a, b in self.resistors:
                parent[find(a)] = find(b)
            groups: dict[str, list[str]] = {}
            for n in self.nodes:
                groups.setdefault(find(n), []).append(n)
            self._rep = {}
            for members in groups.values():
                rep = min(members, key=lambda n: (n not in self.ports, len(n), n))
                self._rep.update({n: rep for n in members})
        return self._rep[node]


def read_subckt(path: Path, name: str) -> Subckt:
    """The .subckt NAME of a flat SPICE file: ports, FETs, nodes. Hierarchy is refused."""
    lines: list[str] = []
    for raw_line in Path(path).read_text().splitlines():
        s = raw_line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    body, ports, inside = [], None, False
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            ports, inside = [t for t in tok[2:] if "=" not in t], True
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if inside:
            body.append(tok)
    if ports is None:
        raise LasplitError(f"{path}: no .subckt {name}")
    fets, nodes, res = [], set(ports), []
    for tok in body:
        kind = tok[0][0].lower()
        if kind in "xm":
            model = tok[5].lower() if len(tok) > 5 else ""
            if "nfet" not in model and "pfet" not in model:
                raise LasplitError(f"{path}: {name} calls {tok[0]} ({model or '?'}): "
                                   "the bench reads flat netlists of FETs only")
            d, g, s_, b = tok[1:5]
            params = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
            fets.append({"name": tok[0], "type": "n" if "nfet" in model else "p",
                         "model": model, "d": d, "g": g, "s": s_, "b": b, "params": params})
            nodes.update((d, g, s_, b))
        elif kind in "crl":
            nodes.update(tok[1:3])
            if kind == "r":
                res.append((tok[1], tok[2]))
        elif kind == ".":
            continue
        else:
            raise LasplitError(f"{path}: {name}: element {tok[0]} is not a FET, C, R or L")
    if not fets:
        raise LasplitError(f"{path}: {name} has no transistors")
    return Subckt(name, ports, fets, nodes, res)


def like(sub: Subckt, sch: Subckt, device: str, ports: set[str]) -> dict:
    """The one FET of `sub` (an extraction, its inner nets named otherwise) that stands for
    `device` of the schematic `sch`: the same type, and the same gate and channel nets
    where those are ports (inner nets match any). Refused unless exactly one does."""
    (want,) = [f for f in sch.fets if f["name"] == device] or [None]
    if want is None:
        raise LasplitError(f"{sch.name}: no device {device} in its schematic")

    def sig(s: Subckt, f: dict) -> tuple:
        named = [s.net(f[k]) if s.net(f[k]) in ports else "*" for k in ("g", "d", "s")]
        return f["type"], named[0], tuple(sorted(named[1:]))

    hits = [f for f in sub.fets if sig(sub, f) == sig(sch, want)]
    if len(hits) != 1:
        raise LasplitError(f"{sub.name}: {len(hits)} devices look like {device} of the schematic "
                           f"{sig(sch, want)}; one is needed")
    return hits[0]
