"""A cell's layout as stick rows: librecell's two rows of columns, OpenRAM's gate pitch
from the rules and gate contacts at named places. No placer, no router.

A cell module states its layout as `Sticks`:
  p, n    the pfet and the nfet row, one entry a column: net, gate, net, gate, ..., net,
          "-" where the row has no diffusion. Entry 2k is contact column ck, entry 2k+1
          gate column gk; both rows have the same number of entries.
  gates   gate net -> where its one contact goes, at a level of the template
          (grid.LEVELS): "c3 mid" over contact column 3, "g2 upper" on gate column 2, or
          "left mid" / "right upper" past the rows' diffusion on that side, as near the
          outer diffusion column as li.3 from its li1 lets it (at mid the contact's li1
          runs along the poly run, li.5 in x; at upper along the column, li.5 in y, which
          keeps li.3 from a mid contact's li1 below it). A contact past the rows'
          diffusion (a side, or a contact column with diffusion in neither row) is
          reached by a poly run at its level, across no other gate column.
  routes  Route(net, layer, track, joins): a wire on a named track (a level, or k of the
          layer's y tracks) joining diffusion contacts "p1 p3 n3:met1"; each contact
          drops to it in its column, on the route's layer unless marked ":li1"/":met1".
          A contact marked ":met2" is stacked where it stands (li1, mcon, met1, via1)
          and rises on met2 up its column to the track, where a via1 (and on a li1
          route an mcon) lands on the wire: the way past a gate contact whose input
          must keep a met1 window (pin access) beside that column.
  pins    each control pin (a port of a control role of lasplit.roles: PHI, PHI_B, P,
          P_B, F, F_B, R, R_B) -> its met2 track: every contact of the net is stacked
          li1 - mcon - met1 - via1 onto it.
Inputs are pinned on li1 at their gate contact, grown along its column to li.3 from
their neighbours; a port whose role pins it on its strap (the output, a latch's data)
on its strap. A column whose two rows hold one net is strapped on li1, unless a route
joins its two contacts.

x follows from the column index (`pitch`: the contacted gate pitch from grid.RULES) and
the cell's origin: column 0 as far left as keeps the first diffusion diff.edge from the
left edge and every gate contact its margin (poly.edge, li.edge, and npc.2 / 2 for npc
past the template's band); y from the template (grid.diff_rows, grid.LEVELS); the width
in sites from what is drawn, each shape its margin from the right edge. A description
that cannot be right is refused, naming the column, before anything is drawn: rows that
do not align or alternate; a transistor list that differs from the hand schematic
(checked before any geometry); a diffusion contact on a supply; a net in two columns
that nothing joins; a gate column its contact does not reach (another gate column in
between); two routes overlapping on one track; gate contacts closer than poly.2; a gate
contact's li1 closer than li.3 to the li1 of another net (a strap, a pad, a wire, another
contact); a met2 drop closer than m2.2 to a met2 pin or another met2 drop.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from lasplit.errors import LasplitError
from lasplit.layout import grid
from lasplit.layout.grid import RULES as R

from lasplit.roles import CONTROL_ROLES, ROLE, SUPPLY_ROLES
EMPTY = "-"
CUT = {"licon": R["licon"], "mcon": R["mcon"], "via1": R["via1"]}
DROP_LAYERS = ("li1", "met1", "met2")


def _pin(cell, net: str) -> str | None:
    """Where the role of a port is pinned (lasplit.roles: gate, strap, met2, rail); None
    for an inner net."""
    role = cell.roles.get(net)
    return ROLE[role].pin if role else None


def gate_length() -> int:
    from lasplit.spec import spec
    return grid.nm(spec()["devices"]["l_um"])


def pitch() -> int:
    """The gate pitch (nm): the largest of the poly pitch, the contacted pitch (a diffusion
    contact between two gates, licon.11 from each) and the contact pitch."""
    return max(R["poly.1a"] + R["poly.2"],
               R["licon"] + 2 * R["licon.11"] + gate_length(),
               R["licon"] + R["licon.2"])


def first_col() -> int:
    """Centre x (nm) of a contact column whose diffusion keeps diff.edge from the left edge."""
    return R["diff.edge"] + R["licon.5a"] + R["licon"] // 2


def col_x(k: int, x0: int | None = None) -> int:
    """Centre x (nm) of contact column k, column 0 at x0 (default: first_col(), its
    diffusion diff.edge from the cell edge; a cell's own origin is Sticks.origin)."""
    return (first_col() if x0 is None else x0) + k * pitch()


def gate_x(i: int, x0: int | None = None) -> tuple[int, int]:
    """(left, right) x (nm) of the gate poly of gate column i, licon.11 from contact column i."""
    left = col_x(i, x0) + R["licon"] // 2 + R["licon.11"]
    return left, left + gate_length()


SIDES = ("left", "right")


def margins() -> dict:
    """layer -> the least distance (nm) of its shapes from a side edge of the cell: half
    the layer's spacing, so that two cells abut in any orientation. npc's applies to npc
    past the template's band (protrudes()); inside the band the band joins it across the
    edge."""
    return {"diff": R["diff.edge"], "poly": R["poly.edge"], "li1": R["li.edge"], "met1": R["m1.edge"],
            "met2": R["m2.edge"], "npc": R["npc.2"] // 2}


def protrudes(box: tuple) -> bool:
    """An npc box reaches past the template's npc band (grid.NPC_Y), which spans the cell."""
    return box[1] < grid.NPC_Y[0] or box[3] > grid.NPC_Y[1]


@dataclass(frozen=True)
class Fet:
    """One transistor: kind "n" or "p", gate net, its two channel nets (sorted), W in nm."""
    kind: str
    gate: str
    nets: tuple[str, str]
    w: int
    where: str = field(default="", compare=False)     # "g2 (p row)" or the schematic's name

    def __str__(self) -> str:
        return f"{self.kind}fet gate {self.gate}, {self.nets[0]}-{self.nets[1]}, W {self.w / 1000:.3f}"


@dataclass(frozen=True)
class Route:
    """A wire of `net` on `layer` (li1, met1) along a track: a level name or k of the layer's y tracks."""
    net: str
    layer: str
    track: str | int
    joins: str                 # "p1 p3 n3:met1", "p0 n2:met2"


def schematic_fets(path: Path, cell: str) -> list[Fet]:
    """The FETs of .subckt `cell` in a CDL/SPICE file (lasplit.netlist's reader)."""
    from lasplit.netlist import read_subckt
    return [Fet(f["type"], f["g"], tuple(sorted((f["d"], f["s"]))), _w_nm(path, f), f["name"])
            for f in read_subckt(path, cell).fets]


def _w_nm(path: Path, f: dict) -> int:
    if "w" not in f["params"]:
        raise LasplitError(f"{path}: {f['name']} has no w=")
    return round(float(f["params"]["w"]) * 1000)


def _unmatched(fets: list, others: list) -> list:
    """The fets (in order, with their `where`) left over once each of `others` takes its equal."""
    left = Counter(others)
    out = []
    for f in fets:
        if left[f]:
            left[f] -= 1
        else:
            out.append(f)
    return out


def _box_gap(a: tuple, b: tuple) -> tuple[int, int]:
    """(dx, dy): the gaps between two boxes along x and y (0 where they overlap or touch)."""
    return max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3])


def _closer(a: tuple, b: tuple, space: int) -> bool:
    """True when boxes a and b are closer than `space` (both gaps below it)."""
    dx, dy = _box_gap(a, b)
    return dx < space and dy < space


@dataclass
class _Plan:
    """What draw() puts on the canvas: (layer, box, net) shapes, pins and the width."""
    shapes: list = field(default_factory=list)     # (layer, box, net)
    pins: list = field(default_factory=list)       # (net, metal, box, at)
    sites: int = 0

    def add(self, layer: str, box: tuple, net: str = "") -> tuple:
        self.shapes.append((layer, box, net))
        return box


@dataclass(frozen=True)
class Sticks:
    """The stick rows of a cell (see the module docstring)."""
    p: tuple
    n: tuple
    gates: dict
    pins: dict
    routes: tuple = ()

    # --- the description ----------------------------------------------------------
    def row(self, r: str) -> tuple:
        return {"p": self.p, "n": self.n}[r]

    @property
    def ncols(self) -> int:
        """Number of contact columns."""
        return (len(self.p) + 1) // 2

    def net(self, r: str, k: int) -> str:
        """The net at contact column k of row r ("-" if none or past the row)."""
        row = self.row(r)
        return row[2 * k] if 0 <= 2 * k < len(row) else EMPTY

    def gate(self, r: str, i: int) -> str:
        row = self.row(r)
        return row[2 * i + 1] if 0 <= 2 * i + 1 < len(row) else EMPTY

    def fets(self) -> list[Fet]:
        """The transistors of the rows: one per gate entry, W that of its row."""
        self._check_rows()
        rows = grid.diff_rows()
        out = []
        for i in range(self.ncols - 1):
            for r in ("p", "n"):
                g = self.gate(r, i)
                if g != EMPTY:
                    w = rows[r][1] - rows[r][0]
                    nets = tuple(sorted((self.net(r, i), self.net(r, i + 1))))
                    out.append(Fet(r, g, nets, w, f"g{i} ({r} row)"))
        return out

    # --- refusals -----------------------------------------------------------------
    def _check_rows(self) -> None:
        for r in ("p", "n"):
            row = self.row(r)
            if not isinstance(row, tuple) or not all(isinstance(t, str) and t for t in row):
                raise LasplitError(f"the {r} row must be a tuple of net names and '-'")
            if len(row) % 2 == 0:
                raise LasplitError(f"the {r} row has {len(row)} entries: a row is net, gate, ..., net, "
                                   f"an odd number; c{len(row) // 2} has no net")
        if len(self.p) != len(self.n):
            a, b = sorted(((len(self.p), "p"), (len(self.n), "n")))
            col = lambda j: f"{'c' if j % 2 == 0 else 'g'}{j // 2}"
            raise LasplitError(f"rows do not align: the {a[1]} row has {a[0]} entries, the {b[1]} row "
                               f"{b[0]}: columns {col(a[0])}..{col(b[0] - 1)} of the {b[1]} row face nothing")
        channel = {t for r in ("p", "n") for t in self.row(r)[::2]} - {EMPTY}
        for r in ("p", "n"):
            row = self.row(r)
            for j, t in enumerate(row):
                col = f"{'c' if j % 2 == 0 else 'g'}{j // 2}"
                if j % 2 == 0 and t in self.gates:
                    raise LasplitError(f"the {r} row does not alternate: contact column {col} holds gate "
                                       f"net {t} (rows are net, gate, net, ...)")
                if j % 2 == 1 and t != EMPTY:
                    if t in channel:
                        raise LasplitError(f"the {r} row does not alternate: gate column {col} holds "
                                           f"channel net {t} (rows are net, gate, net, ...)")
                    if row[j - 1] == EMPTY or row[j + 1] == EMPTY:
                        side = "left" if row[j - 1] == EMPTY else "right"
                        raise LasplitError(f"the {r} row: gate {t} at {col} has no diffusion on its {side}")
                if j % 2 == 1 and t == EMPTY and row[j - 1] != EMPTY and row[j + 1] != EMPTY:
                    raise LasplitError(f"the {r} row: gate column {col} is empty between two contacts "
                                       "(two strips closer than difftap.3)")
        if all(t == EMPTY for t in self.p + self.n):
            raise LasplitError("both rows are empty")

    def check_schematic(self, cell) -> None:
        """Refuse rows whose transistors (kind, gate, channel nets, W) differ from the hand schematic."""
        ours, theirs = self.fets(), schematic_fets(cell.schematic, cell.name)
        if Counter(ours) == Counter(theirs):
            return
        o_fets, t_fets = _unmatched(ours, theirs), _unmatched(theirs, ours)
        msgs = []
        cnt = lambda fs, k: sum(1 for f in fs if f.kind == k)
        if (cnt(ours, "n"), cnt(ours, "p")) != (cnt(theirs, "n"), cnt(theirs, "p")):
            msgs.append(f"the rows hold {cnt(ours, 'n')} nfets and {cnt(ours, 'p')} pfets, the schematic "
                        f"{cnt(theirs, 'n')} and {cnt(theirs, 'p')}")
        seen_t: set = set()
        for o in o_fets:
            diffs = []
            for t in t_fets:
                if id(t) in seen_t:
                    continue
                d = [what for what, a, b in (("kind", o.kind, t.kind), ("gate", o.gate, t.gate),
                                             ("channel nets", o.nets, t.nets), ("W", o.w, t.w)) if a != b]
                diffs.append((len(d), t.where, t, d))
            best = min(diffs, key=lambda x: (x[0], x[1])) if diffs else None
            if best and best[0] < 4:
                _, _, t, d = best
                seen_t.add(id(t))
                msgs.append(f"column {o.where}: {o}; the schematic's {t.where}: {t} "
                            f"(differs in {', '.join(d)})")
            else:
                msgs.append(f"column {o.where}: {o} is not in the schematic")
        for t in t_fets:
            if id(t) not in seen_t:
                msgs.append(f"the schematic's {t.where} ({t}) has no column in the rows")
        raise LasplitError(f"{cell.name}: the stick rows differ from {cell.schematic.name}: "
                           + "; ".join(msgs))

    def _check_supplies(self, cell) -> None:
        for r in ("p", "n"):
            for k in range(self.ncols):
                net = self.net(r, k)
                if cell.roles.get(net) in SUPPLY_ROLES:
                    raise LasplitError(f"{cell.name}: the {r} row has a diffusion contact on {net} at c{k}: "
                                       f"{net} ({cell.roles[net]}) carries no cell current")

    def _check_nets(self, cell) -> None:
        roles = cell.roles
        in_rows = {t for t in self.p + self.n} - {EMPTY}
        for port, role in roles.items():
            if role not in SUPPLY_ROLES and port not in in_rows:
                raise LasplitError(f"{cell.name}: port {port} ({role}) is in no column")
        for net in self.gates:
            if net not in in_rows:
                raise LasplitError(f"{cell.name}: a gate contact for {net}, which gates no column")
        for port in cell.ports:
            if roles[port] in CONTROL_ROLES and port not in self.pins:
                raise LasplitError(f"{cell.name}: control pin {port} has no met2 track in pins")
        tracks: dict = {}
        for net, t in self.pins.items():
            if roles.get(net) not in CONTROL_ROLES:
                raise LasplitError(f"{cell.name}: pins lists {net}, not a control pin (a port of role "
                                   f"{', '.join(CONTROL_ROLES)})")
            if t in tracks:
                raise LasplitError(f"{cell.name}: pins {tracks[t]} and {net} on one met2 track {t}")
            tracks[t] = net

    def _contact(self, net: str) -> tuple[str, int, str]:
        """(kind "c"/"g"/"left"/"right", column index, level) of the gate contact of net; on a
        side, the index is the outer contact column with diffusion on that side."""
        spec = self.gates.get(net)
        m = re.fullmatch(r"(?:([cg])(\d+)|(left|right)) (\w+)", spec or "")
        if not m or m.group(4) not in grid.LEVELS:
            raise LasplitError(f"gate contact of {net}: {spec!r} is not 'cK LEVEL', 'gK LEVEL', "
                               f"'left LEVEL' or 'right LEVEL' with LEVEL one of {', '.join(grid.LEVELS)}")
        level = m.group(4)
        if m.group(3):
            cols = [k for k in range(self.ncols) if not self._beyond(k)]
            if not cols:
                raise LasplitError("both rows are empty")
            return m.group(3), cols[0] if m.group(3) == "left" else cols[-1], level
        kind, idx = m.group(1), int(m.group(2))
        if kind == "g" and (idx >= self.ncols - 1 or net not in (self.gate("p", idx), self.gate("n", idx))):
            raise LasplitError(f"gate contact of {net} on g{idx}: gate column g{idx} holds no gate {net}")
        return kind, idx, level

    def _reaches(self, net: str, i: int) -> str:
        """'' if the contact of net reaches gate column i, else why not."""
        kind, k, _ = self._contact(net)
        if kind in SIDES:
            between = reversed(range(i)) if kind == "left" else range(i + 1, self.ncols - 1)
            for j in between:
                if self.gate("p", j) != EMPTY or self.gate("n", j) != EMPTY:
                    return f"its contact on the {kind} lies past gate column g{j}"
            return ""
        if kind == "g":
            return "" if k == i else f"its contact is on g{k}"
        if k in (i, i + 1):
            return ""
        between = range(i + 1, k) if k > i else range(k, i)
        for j in between:
            if self.gate("p", j) != EMPTY or self.gate("n", j) != EMPTY:
                return f"its contact at c{k} lies past gate column g{j}"
        return ""

    def _beyond(self, k: int) -> bool:
        """Contact column k holds no diffusion in either row."""
        return self.net("p", k) == EMPTY and self.net("n", k) == EMPTY

    def _terminals(self, route: Route) -> list[tuple[str, int, str]]:
        """(row, column, drop layer) of each contact a route joins."""
        out = []
        for tok in route.joins.split():
            m = re.fullmatch(rf"([pn])(\d+)(?::({'|'.join(DROP_LAYERS)}))?", tok)
            if not m:
                raise LasplitError(f"route {route.net}: '{tok}' is not a contact (p3, n1:met1, n2:met2)")
            r, k = m.group(1), int(m.group(2))
            if self.net(r, k) != route.net:
                raise LasplitError(f"route {route.net}: {r}{k} (the {r} row at c{k}) holds "
                                   f"{self.net(r, k)}, not {route.net}")
            out.append((r, k, m.group(3) or route.layer))
        if len(out) < 2:
            raise LasplitError(f"route {route.net}: a route joins two contacts or more, not {route.joins!r}")
        return out

    def _route_y(self, route: Route) -> int:
        if route.layer not in ("li1", "met1"):
            raise LasplitError(f"route {route.net}: layer {route.layer!r}, routes are on li1 or met1")
        if isinstance(route.track, str):
            if route.track not in grid.LEVELS:
                raise LasplitError(f"route {route.net}: unknown level {route.track!r} "
                                   f"({', '.join(grid.LEVELS)})")
            return grid.LEVELS[route.track]
        return grid.track(f"{route.layer}_y", route.track)

    def _routed(self, k: int) -> bool:
        """Both contacts of column k are joined by one route."""
        return any({("p", k), ("n", k)} <= {(r, c) for r, c, _ in self._terminals(rt)} for rt in self.routes)

    def _check_joins(self, cell) -> None:
        """Every gate column reached by its net's contact; every net's contacts joined."""
        for i in range(self.ncols - 1):
            for r in ("p", "n"):
                g = self.gate(r, i)
                if g == EMPTY:
                    continue
                if g not in self.gates:
                    raise LasplitError(f"{cell.name}: gate {g} at g{i} ({r} row) has no contact in gates")
                why = self._reaches(g, i)
                if why:
                    raise LasplitError(f"{cell.name}: net {g} at g{i} ({r} row) is joined by nothing: {why}")
        parent: dict = {}

        def find(a):
            while parent.setdefault(a, a) != a:
                a = parent[a]
            return a

        def union(a, b):
            parent[find(a)] = find(b)

        terms: dict = {}
        for r in ("p", "n"):
            for k in range(self.ncols):
                if self.net(r, k) != EMPTY:
                    terms.setdefault(self.net(r, k), []).append((r, k))
                    find((r, k))
        for k in range(self.ncols):
            if self.net("p", k) == self.net("n", k) != EMPTY:
                union(("p", k), ("n", k))             # a strap, or a route drawn instead
        for rt in self.routes:
            ts = [(r, k) for r, k, _ in self._terminals(rt)]
            for t in ts[1:]:
                union(ts[0], t)
        for net in self.pins:
            for t in terms.get(net, [])[1:]:
                union(terms[net][0], t)               # stacked onto one met2 track
        for net, ts in terms.items():
            groups: dict = {}
            for t in ts:
                groups.setdefault(find(t), []).append(f"{t[0]}{t[1]}")
            if len(groups) > 1:
                cols = " and ".join(", ".join(g) for g in groups.values())
                raise LasplitError(f"{cell.name}: net {net} at {cols}: nothing joins them "
                                   "(no strap, route or met2 pin)")

    def _check_routes(self, contacts: dict) -> None:
        """Two routes on one track, or a route and a gate contact on its level, must not meet."""
        wires = []
        for rt in self.routes:
            y = self._route_y(rt)
            ks = [k for _, k, _ in self._terminals(rt)]
            wires.append((rt, y, self._wire(rt, y, min(ks), max(ks)), f"c{min(ks)}..c{max(ks)}"))
        space = {"li1": R["li.3"], "met1": R["m1.2"]}
        for i, (a, ya, ba, ca) in enumerate(wires):
            for b, yb, bb, cb in wires[i + 1:]:
                if a.layer == b.layer and ya == yb and _closer(ba, bb, space[a.layer]):
                    raise LasplitError(f"routes of {a.net} ({ca}) and {b.net} ({cb}) overlap on the "
                                       f"{a.layer} track {a.track}")
            if a.layer == "li1":
                for net, c in contacts.items():
                    if net != a.net and c["y"] == ya and _closer(ba, c["li"], R["li.3"]):
                        raise LasplitError(f"route of {a.net} ({ca}) overlaps the gate contact of {net} "
                                           f"({c['at']}) on the li1 track {a.track}")

    def _wire(self, rt: Route, y: int, k0: int, k1: int) -> tuple:
        """A route's wire from column k0 to k1: li1 as wide as a contact; met1 holding an mcon
        at each column (m1.5 past the end ones, m1.4 across)."""
        if rt.layer == "li1":
            h = R["licon"] // 2
            return (self.col_x(k0) - h, y - h, self.col_x(k1) + h, y + h)
        h = R["mcon"] // 2
        return (self.col_x(k0) - h - R["m1.5"], y - h - R["m1.4"], self.col_x(k1) + h + R["m1.5"], y + h + R["m1.4"])

    def _check_poly(self, poly: list) -> None:
        """Gate contacts (pads and runs) keep poly.2 from every poly of another net."""
        for a_net, a_box, a_what, a_contact in poly:
            if not a_contact:
                continue
            for b_net, b_box, b_what, b_contact in poly:
                if b_net == a_net or (b_contact and (b_net, b_what) < (a_net, a_what)):
                    continue
                if _closer(a_box, b_box, R["poly.2"]):
                    dx, dy = _box_gap(a_box, b_box)
                    raise LasplitError(f"the gate contact of {a_net} ({a_what}) is {max(dx, dy)} nm from "
                                       f"the {'gate contact' if b_contact else 'gate'} of {b_net} ({b_what}): "
                                       f"poly.2 is {R['poly.2']}")

    # --- geometry -------------------------------------------------------------------
    def plan(self, cell) -> _Plan:
        """Check the description, then lay it out (nm); nothing is drawn."""
        self._check_rows()
        self._check_supplies(cell)
        self.check_schematic(cell)
        self._check_nets(cell)
        self._check_joins(cell)
        contacts = self._contacts()
        self._check_routes(contacts)
        poly = self._poly(contacts)
        self._check_poly(poly)
        plan = _Plan()
        self._front_end(plan, contacts, poly)
        li, met1, met2, cuts, own = self._interconnect()
        self._check_li1(cell, contacts, li)
        self._check_met2(cell, met2)
        self._stacks(plan, contacts, met1, cuts)
        for net, box in self._li1_pins(plan, cell, contacts, li, own):
            plan.add("li1", box, net)
        for layer, (x, y), net in cuts:
            plan.add(layer, grid.around(x, y, CUT[layer], 0, 0), net)
        for net, box in met1:
            plan.add("met1", box, net)
        for net, box, _ in met2:
            plan.add("met2", box, net)
        plan.sites = self._width(plan)
        return plan

    @staticmethod
    def _row_y() -> tuple[dict, dict]:
        """The rows' diffusion (y0, y1) and contact centre y, by row."""
        rows = grid.diff_rows()
        return rows, {r: (y0 + y1) // 2 for r, (y0, y1) in rows.items()}

    def _pad(self, r: str, k: int) -> tuple:
        """The li1 over the diffusion contact of row r at column k (li.5 along the column)."""
        return grid.around(self.col_x(k), self._row_y()[1][r], R["licon"], 0, R["li.5"])

    def origin(self) -> int:
        """x (nm) of column 0's centre in the drawn cell: the least that keeps the first
        column with diffusion diff.edge from the left edge, and every gate contact its
        margins (margins(): its poly pad, its li1, its npc past the template's band)."""
        cols = [k for k in range(self.ncols) if not self._beyond(k)]
        if not cols:
            raise LasplitError("both rows are empty")
        m = margins()
        need = [first_col() - cols[0] * pitch()]
        for c in self._contacts(0).values():
            need += [m["poly"] - c["pad"][0], m["li1"] - c["li"][0]]
            if protrudes(c["npc"]):
                need.append(m["npc"] - c["npc"][0])
        return max(need)

    def col_x(self, k: int) -> int:
        """Centre x (nm) of contact column k in the drawn cell."""
        return col_x(k, self.origin())

    def gate_x(self, i: int) -> tuple[int, int]:
        """(left, right) x (nm) of the gate poly of gate column i in the drawn cell."""
        return gate_x(i, self.origin())

    def _contacts(self, x0: int | None = None) -> dict:
        """net -> its gate contact: licon centre, poly pad, li1, npc and where it is, column 0
        at x0 (default: the origin). In a row the pad's licon.8a and the li1's li.5 go along
        the gate (y); past the rows' diffusion the pad's along the poly run (x), and so does
        the li1's, but for a side contact at upper (along the column, y: module docstring)."""
        x0 = self.origin() if x0 is None else x0
        out = {}
        half, npc = R["licon"] // 2, R["npc.licon"] + R["licon"] // 2
        for net in self.gates:
            kind, idx, level = self._contact(net)
            y = grid.LEVELS[level]
            if kind in SIDES:
                along_x = level == "mid"
                off = R["licon"] + R["li.3"] + (R["li.5"] if along_x else 0)
                x = col_x(idx, x0) + (-off if kind == "left" else off)
                at = f"{kind} {level}"
                beyond = True
                lx, ly = (R["li.5"], 0) if along_x else (0, R["li.5"])
            else:
                x = col_x(idx, x0) if kind == "c" else sum(gate_x(idx, x0)) // 2
                at = f"{kind}{idx} {level}"
                beyond = kind == "c" and self._beyond(idx)
                lx, ly = (R["li.5"], 0) if beyond else (0, R["li.5"])
            ex, ey = (R["licon.8a"], R["licon.8"]) if beyond else (R["licon.8"], R["licon.8a"])
            out[net] = {"x": x, "y": y, "at": at, "grow": not beyond,
                        "pad": grid.around(x, y, 2 * half, ex, ey), "li": grid.around(x, y, 2 * half, lx, ly),
                        "npc": (x - npc, min(grid.NPC_Y[0], y - npc), x + npc, max(grid.NPC_Y[1], y + npc))}
        return out

    def _poly(self, contacts: dict) -> list:
        """(net, box, where, is a contact) of every poly shape: gate lines (one across both rows
        when they share the gate, else each from its row to its contact), runs and pads."""
        rows, _ = self._row_y()
        cap = R["poly.8"]
        poly = []
        for i in range(self.ncols - 1):
            gx0, gx1 = self.gate_x(i)
            gp, gn = self.gate("p", i), self.gate("n", i)
            if gp == gn != EMPTY:
                lines = [(gp, (gx0, rows["n"][0] - cap, gx1, rows["p"][1] + cap))]
            else:
                lines = []
                if gn != EMPTY:
                    top = max(rows["n"][1] + cap, contacts[gn]["pad"][3])
                    lines.append((gn, (gx0, rows["n"][0] - cap, gx1, top)))
                if gp != EMPTY:
                    bottom = min(rows["p"][0] - cap, contacts[gp]["pad"][1])
                    lines.append((gp, (gx0, bottom, gx1, rows["p"][1] + cap)))
            for net, box in lines:
                poly.append((net, box, f"g{i}", False))
                pad = contacts[net]["pad"]
                if pad[2] < gx0 or pad[0] > gx1:          # a run at the pad's height
                    run = (min(gx0, pad[0]), pad[1], max(gx1, pad[2]), pad[3])
                    poly.append((net, run, f"run g{i}-{contacts[net]['at']}", True))
        poly += [(net, c["pad"], c["at"], True) for net, c in contacts.items()]
        return poly

    def _front_end(self, plan: _Plan, contacts: dict, poly: list) -> None:
        """Diffusion strips (each run of a row from contact to contact), poly, npc and licons."""
        rows, rc = self._row_y()
        edge = R["licon"] // 2 + R["licon.5a"]
        for r in ("p", "n"):
            k = 0
            while k < self.ncols:
                if self.net(r, k) == EMPTY:
                    k += 1
                    continue
                k1 = k
                while k1 + 1 < self.ncols and self.gate(r, k1) != EMPTY:
                    k1 += 1
                plan.add("diff", (self.col_x(k) - edge, rows[r][0], self.col_x(k1) + edge, rows[r][1]))
                k = k1 + 1
        for net, box, _, _ in poly:
            plan.add("poly", box, net)
        for box in _npc([c["npc"] for c in contacts.values()]):
            plan.add("npc", box)
        for r in ("p", "n"):
            for k in range(self.ncols):
                if self.net(r, k) != EMPTY:
                    plan.add("licon", grid.around(self.col_x(k), rc[r], R["licon"], 0, 0), self.net(r, k))
        for net, c in contacts.items():
            plan.add("licon", grid.around(c["x"], c["y"], R["licon"], 0, 0), net)

    def _interconnect(self) -> tuple[list, list, list, list, dict]:
        """li1 pads and straps, routes and their drops: (li1, met1, met2, cuts, own) with li1,
        met1 and met2 (net, box), cuts (layer, centre, net), own the output candidates (straps,
        li1 wires)."""
        _, rc = self._row_y()
        half, L = R["licon"] // 2, R["licon"]
        li, met1, met2, cuts, own = [], [], [], [], {}
        strapped = set()
        for k in range(self.ncols):
            net = self.net("p", k)
            if net == self.net("n", k) != EMPTY and not self._routed(k):
                box = (self.col_x(k) - half, self._pad("n", k)[1], self.col_x(k) + half, self._pad("p", k)[3])
                own.setdefault(net, []).append(box)
                strapped.add(k)
        li += [(self.net(r, k), self._pad(r, k)) for r in ("p", "n") for k in range(self.ncols)
               if self.net(r, k) != EMPTY and k not in strapped]
        li += [(net, b) for net, boxes in own.items() for b in boxes]
        rail_lo = grid.RAIL // 2 + R["m1.2"] + R["m1.5"] + half     # a drop's mcon keeps its met1 off the rail
        for rt in self.routes:
            y = self._route_y(rt)
            terms = self._terminals(rt)
            wire = self._wire(rt, y, min(k for _, k, _ in terms), max(k for _, k, _ in terms))
            if rt.layer == "li1":
                li.append((rt.net, wire))
                own.setdefault(rt.net, []).append(wire)
            else:
                met1.append((rt.net, wire))
            for r, k, drop in terms:
                x, pad = self.col_x(k), self._pad(r, k)
                if drop == "met2":
                    d1, d2, dc = self._met2_drop(rt, r, k, y)
                    met1 += d1
                    met2 += d2
                    cuts += dc
                    continue
                if drop == "li1":
                    li.append((rt.net, (x - half, min(pad[1], y - half), x + half, max(pad[3], y + half))))
                    if rt.layer == "met1":
                        cuts.append(("mcon", (x, y), rt.net))
                    continue
                my = min(max(rc[r], rail_lo), grid.ROW - rail_lo)
                cuts.append(("mcon", (x, my), rt.net))
                at_pad = grid.around(x, my, L, R["m1.4"], R["m1.5"])
                if rt.layer == "li1":
                    cuts.append(("mcon", (x, y), rt.net))
                    at_wire = grid.around(x, y, L, R["m1.4"], R["m1.5"])
                else:
                    at_wire = (x - half - R["m1.4"], wire[1], x + half + R["m1.4"], wire[3])
                met1.append((rt.net, grid.hull(at_pad, at_wire)))
        return li, met1, met2, cuts, own

    def _met2_drop(self, rt: Route, r: str, k: int, y: int) -> tuple[list, list, list]:
        """A contact's met2 drop to a route at height y: (met1, met2, cuts). The contact is
        stacked in its column, the mcon and via1 one above the other at the via's height (as
        low as the met2 pins' band allows, on the pad); met2 rises to y; there a via1, and on a
        li1 route an mcon, lands on the wire. Each met1 pad holds its mcon (m1.4, m1.5) and
        via1 (via1.m1 across, via1.m1a along the column); met2 holds each via1 (via1.m2,
        via1.m2a)."""
        _, rc = self._row_y()
        x, pad = self.col_x(k), self._pad(r, k)
        vh, mh = R["via1"] // 2, R["mcon"] // 2
        vy = min(max(rc[r], grid.M2_BAND[0] + R["via1.m2a"] + vh), grid.M2_BAND[1] - R["via1.m2a"] - vh)
        if not pad[1] + mh <= vy <= pad[3] - mh:
            raise LasplitError(f"route {rt.net}: the met2 drop at {r}{k} has no room for its stack on "
                               f"the contact's li1 (via1 at y {vy} nm)")
        ex = max(mh + R["m1.4"], vh + R["via1.m1"])
        ey = max(mh + R["m1.5"], vh + R["via1.m1a"])
        met1 = [(rt.net, (x - ex, vy - ey, x + ex, vy + ey)), (rt.net, (x - ex, y - ey, x + ex, y + ey))]
        w2 = vh + R["via1.m2"]
        met2 = [(rt.net, (x - w2, min(vy, y) - vh - R["via1.m2a"], x + w2, max(vy, y) + vh + R["via1.m2a"]),
                 f"{r}{k}")]
        cuts = [("mcon", (x, vy), rt.net), ("via1", (x, vy), rt.net), ("via1", (x, y), rt.net)]
        if rt.layer == "li1":
            cuts.append(("mcon", (x, y), rt.net))
        return met1, met2, cuts

    def _check_li1(self, cell, contacts: dict, li: list) -> None:
        """Every gate contact's li1 keeps li.3 from the li1 of other nets: the diffusion
        contacts' pads and straps, li1 wires and drops, the other gate contacts, the rails."""
        rails = [("VGND rail", (0, -grid.RAIL_LI_HALF, 10 ** 7, grid.RAIL_LI_HALF)),
                 ("VPWR rail", (0, grid.ROW - grid.RAIL_LI_HALF, 10 ** 7, grid.ROW + grid.RAIL_LI_HALF))]
        others = [(net, f"the li1 of {net} at {self._columns(box)}", box) for net, box in li]
        others += [(net, f"the gate contact of {net} ({c['at']})", c["li"]) for net, c in contacts.items()]
        others += [("", f"the li1 of the {what}", box) for what, box in rails]
        for net, c in contacts.items():
            for o_net, o_what, o_box in others:
                if o_net != net and _closer(c["li"], o_box, R["li.3"]):
                    gap = max(_box_gap(c["li"], o_box))
                    raise LasplitError(f"{cell.name}: the li1 of the gate contact of {net} ({c['at']}) is "
                                       f"{gap} nm from {o_what}: li.3 is {R['li.3']}")

    def _columns(self, box: tuple) -> str:
        """The contact columns a box spans ("c2", "c1..c3"), or the nearest one."""
        ks = [k for k in range(self.ncols) if box[0] <= self.col_x(k) <= box[2]]
        if not ks:
            mid = (box[0] + box[2]) // 2
            ks = [min(range(self.ncols), key=lambda k: abs(self.col_x(k) - mid))]
        return f"c{ks[0]}" if len(ks) == 1 else f"c{ks[0]}..c{ks[-1]}"

    def _check_met2(self, cell, met2: list) -> None:
        """Every met2 drop keeps m2.2 from the met2 pins and from the drops of other nets."""
        pins = [(net, f"met2 pin {net} (track {t})", self._pin_met2(t)) for net, t in self.pins.items()]
        drops = [(net, f"met2 drop of {net} at {at} (c{at[1:]})", box) for net, box, at in met2]
        for i, (net, what, box) in enumerate(drops):
            for o_net, o_what, o_box in pins + drops[i + 1:]:
                if o_net != net and _closer(box, o_box, R["m2.2"]):
                    dx, dy = _box_gap(box, o_box)
                    raise LasplitError(f"{cell.name}: the {what} is {max(dx, dy)} nm from the {o_what}: "
                                       f"m2.2 is {R['m2.2']}")

    @staticmethod
    def _pin_met2(t: int) -> tuple:
        """The met2 of a control pin on track t: via1.m2 either side of a via1, the pins' band."""
        x, w2 = grid.track("met2_x", t), R["via1"] // 2 + R["via1.m2"]
        return (x - w2, grid.M2_BAND[0], x + w2, grid.M2_BAND[1])

    def _stacks(self, plan: _Plan, contacts: dict, met1: list, cuts: list) -> None:
        """Each contact of a control pin's net: mcon, met1, via1 onto the pin's met2 track, at the
        mcon's y as far as the pin (rail_clear from the rails) holds the via."""
        _, rc = self._row_y()
        m2_lo, m2_hi = grid.M2_BAND
        vhalf = R["via1"] // 2
        for net, t in self.pins.items():
            vx = grid.track("met2_x", t)
            ends = [(self.col_x(k), rc[r]) for r in ("p", "n") for k in range(self.ncols) if self.net(r, k) == net]
            if net in contacts:
                ends.append((contacts[net]["x"], contacts[net]["y"]))
            label = None
            for mx, my in ends:
                vy = min(max(my, m2_lo + R["via1.m2a"] + vhalf), m2_hi - R["via1.m2a"] - vhalf)
                m_box = grid.around(mx, my, R["mcon"], R["m1.5"], R["m1.4"])
                beside = vx + vhalf < m_box[0] or vx - vhalf > m_box[2]      # via1.m1a along the run
                e = (R["via1.m1a"], R["via1.m1"]) if beside else (R["via1.m1"], R["via1.m1a"])
                cuts += [("mcon", (mx, my), net), ("via1", (vx, vy), net)]
                met1.append((net, grid.hull(m_box, grid.around(vx, vy, R["via1"], *e))))
                label = label or (vx, vy)
            plan.pins.append((net, "met2", self._pin_met2(t), label))

    def _li1_pins(self, plan: _Plan, cell, contacts: dict, li: list, own: dict) -> list:
        """Pin each input on its gate contact's li1, grown along its column to li.3 from its
        neighbours, and the output on its strap (or li1 wire, or pad); the li1 left to draw."""
        rail_li = [(0, -grid.RAIL_LI_HALF, 10 ** 7, grid.RAIL_LI_HALF),
                   (0, grid.ROW - grid.RAIL_LI_HALF, 10 ** 7, grid.ROW + grid.RAIL_LI_HALF)]
        li = li + [(net, c["li"]) for net, c in contacts.items() if _pin(cell, net) != "gate"]
        for port in cell.ports:
            role = cell.roles[port]
            if ROLE[role].pin == "gate":
                box = contacts[port]["li"]
                if contacts[port]["grow"]:
                    others = [b for n, b in li if n != port] + rail_li
                    others += [c["li"] for n, c in contacts.items() if n != port]
                    box = _grow(box, others, R["li.3"])
                plan.pins.append((port, "li1", box, None))
            elif ROLE[role].pin == "strap":
                box = (own.get(port) or [b for n, b in li if n == port])[0]
                li = [(n, b) for n, b in li if (n, b) != (port, box)]
                plan.pins.append((port, "li1", box, None))
        return li

    def _width(self, plan: _Plan) -> int:
        """The fewest sites that keep every shape its margin from the right edge (margins(); npc
        where it reaches past the template's band), every pfet gate hvtp.4 from it, and hold
        every met2 track used."""
        margin = margins()
        need = [box[2] + margin.get(layer, 0) for layer, box, _ in plan.shapes
                if layer != "npc" or protrudes(box)]
        need += [box[2] + R["li.edge"] for _, metal, box, _ in plan.pins if metal == "li1"]
        need += [grid.site_x(t + 1) for t in self.pins.values()]
        for i in range(self.ncols - 1):
            if self.gate("p", i) != EMPTY:
                need.append(self.gate_x(i)[1] + R["hvtp.4"])
        return -(-max(need) // grid.SITE)

    # --- what a Cell asks of its layout ---------------------------------------------
    def sites(self, cell) -> int:
        return self.plan(cell).sites

    def draw(self, cell) -> gdstk.Library:
        """The cell on the hd template: a gdstk.Library with the top cell cell.name."""
        plan = self.plan(cell)
        cv = grid.Canvas(cell.name)
        grid.HdTemplate(plan.sites).draw(cv)
        for layer, box, _ in plan.shapes:
            cv.rect(layer, *box)
        for net, metal, box, at in plan.pins:
            cv.pin(net, metal, box, at=at)
        return cv.lib


def _npc(boxes: list) -> list:
    """The gate contacts' npc: a box within the template's band (which spans the cell) is
    dropped where another box holds it; two boxes closer than npc.2 are replaced by their
    hull (no npc notch below npc.2), unless one reaches past the band and the other does
    not (the band already joins them: their hull would only widen what reaches past it)."""
    out = [b for i, b in enumerate(boxes)
           if protrudes(b) or not any(j != i and o != b and _inside(b, o) for j, o in enumerate(boxes))]
    merged = True
    while merged:
        merged = False
        for i in range(len(out)):
            for j in range(i + 1, len(out)):
                if protrudes(out[i]) == protrudes(out[j]) and _closer(out[i], out[j], R["npc.2"]):
                    out[i] = grid.hull(out[i], out.pop(j))
                    merged = True
                    break
            if merged:
                break
    return out


def _inside(a: tuple, b: tuple) -> bool:
    """Box a within box b."""
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def _grow(box: tuple, others: list, space: int) -> tuple:
    """box grown down and up to `space` from the nearest of `others` that would face it."""
    x0, y0, x1, y1 = box
    facing = [o for o in others if o[0] < x1 + space and o[2] > x0 - space]
    below = [o[3] for o in facing if o[3] <= y0]
    above = [o[1] for o in facing if o[1] >= y1]
    clash = [o for o in facing if o[3] > y0 and o[1] < y1]
    lo = max(below) + space if below and not clash else y0
    hi = min(above) - space if above and not clash else y1
    return (x0, min(lo, y0), x1, max(hi, y1))
