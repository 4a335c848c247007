"""The datasheet's pictures: small SVG files written by our own code, byte for byte the
same from the same inputs (fixed formatting, coordinates rounded to 0.1 px, no dates, no
random ids), each read back by the parser beside its writer so that the tests hold what
a reader sees to the figures it came from.

  layout_svg(cell)      the cell as drawn (lasplit.cells.get(cell).draw()), layer by layer in
                        the kit's KLayout colours (libs.tech/klayout/tech/KIT.lyp) on
                        KLayout's black, pins labelled, the met2 tracks numbered, size in um
  timing_svg(cell)      one SCRL cycle (lasplit/sim/sequence.py): each source's level at
                        every tick boundary from sequence.symbols and expected_y over every
                        input state, straight ramps between them, the read points marked
  latch_timing_svg(cell)  the same for a latch (family scrl_latch): one cycle of
                        lasplit/sim/latch.py, latch.symbols and expected_y over its data
                        items, latch.READ marked, the hold with both gates off shaded
  energy_svg(...)       energy per data item against ramp time, log-log: the cell's sweep,
                        its kit counterpart's (same run) and the fitted E(T) = a*T^n + b + c*T

parse_timing() and parse_energy() read a picture back (rows by their visible labels,
levels by where each trace runs, energies by where each marker sits).
"""
from __future__ import annotations

import math
import re
import xml.etree.ElementTree as ET
from functools import lru_cache

from lasplit import tech
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.layout import grid
from lasplit.roles import SUPPLY_ROLES
from lasplit.sim import sequence

FONT = 'font-family="DejaVu Sans, Arial, Helvetica, sans-serif"'


def _n(x: float) -> str:
    """A coordinate: one decimal, never '-0.0'."""
    s = f"{round(x, 1):.1f}"
    return "0.0" if s == "-0.0" else s


def _esc(text: str) -> str:
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def _svg(width: float, height: float, title: str, body: list[str], background: str) -> str:
    return "\n".join([
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{_n(width)}" height="{_n(height)}" '
        f'viewBox="0 0 {_n(width)} {_n(height)}" {FONT} font-size="11">',
        f"<title>{_esc(title)}</title>",
        f'<rect x="0.0" y="0.0" width="{_n(width)}" height="{_n(height)}" fill="{background}"/>',
        *body, "</svg>", ""])


def _text(x: float, y: float, text: str, cls: str = "", anchor: str = "start", fill: str = "#000000",
          size: int | None = None, extra: str = "") -> str:
    c = f' class="{cls}"' if cls else ""
    s = f' font-size="{size}"' if size else ""
    a = "" if anchor == "start" else f' text-anchor="{anchor}"'
    return f'<text{c} x="{_n(x)}" y="{_n(y)}"{a}{s} fill="{fill}"{extra}>{_esc(text)}</text>'


# Layout -----------------------------------------------------------------------------

# drawn layers, bottom to top, with the fill opacity each gets over the ones below
LAYOUT_LAYERS = (("nwell", 0.25), ("diff", 0.45), ("tap", 0.45), ("poly", 0.55), ("licon", 0.8),
                 ("li1", 0.45), ("mcon", 0.8), ("met1", 0.35), ("via1", 0.8), ("met2", 0.35))
PX_PER_UM = 100                   # 1 px = 10 nm: every 5 nm grid point lands on 0.5 px
LABEL_LAYERS = {tech.LAYERS[f"{m}_label"]: m for m in ("li1", "met1", "met2", "nwell", "pwell")}


@lru_cache(maxsize=1)
def kit_colours() -> dict[tuple[int, int], tuple[str, str]]:
    """(layer, datatype) -> (fill, frame) colour of the kit's KLayout layer properties."""
    path = tech.kit_file(f"libs.tech/klayout/tech/{tech.kit()}.lyp")     # the kit's KLayout layer colours
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise LasplitError(f"{path}: not readable layer properties ({exc})") from None
    out: dict[tuple[int, int], tuple[str, str]] = {}
    for p in root.iter("properties"):
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (p.findtext("source") or "").strip())
        fill, frame = p.findtext("fill-color"), p.findtext("frame-color")
        if m and fill and frame:
            out.setdefault((int(m.group(1)), int(m.group(2))), (fill.lower(), frame.lower()))
    missing = [n for n, _ in LAYOUT_LAYERS if tech.LAYERS[n] not in out]
    if missing:
        raise LasplitError(f"{path}: no colour for {', '.join(missing)}")
    return out


def _nm(v: float) -> int:
    return round(v * 1000)


def layout_svg(cell: str) -> str:
    """The cell as drawn, by layer in the kit's colours, pins labelled, size in um."""
    mod = get(cell)
    top = next(c for c in mod.draw().cells if c.name == cell)
    colours = kit_colours()
    bnd = [p for p in top.polygons if (p.layer, p.datatype) == tech.LAYERS["boundary"]]
    if len(bnd) != 1:
        raise LasplitError(f"{cell}: the drawing has {len(bnd)} boundaries, one wanted")
    (bx0, by0), (bx1, by1) = bnd[0].bounding_box()
    W, H = _nm(bx1) - _nm(bx0), _nm(by1) - _nm(by0)
    x0_nm, y1_nm = _nm(bx0), _nm(by1)
    k = PX_PER_UM / 1000
    all_y = [_nm(pt[1]) for p in top.polygons for pt in p.points]
    left, right = 100, 190
    top_m = 48 + (max(all_y) - y1_nm) * k                # room for the track numbers over the nwell

    def X(nm: int) -> float:
        return left + (nm - x0_nm) * k

    def Y(nm: int) -> float:
        return top_m + (y1_nm - nm) * k

    body = [_text(8, 18, f"{cell}: layout, {W / 1000:.2f} x {H / 1000:.2f} um "
                         f"({mod.sites} sites), sky130 KLayout colours", fill="#ffffff", size=12)]
    for name, alpha in LAYOUT_LAYERS:
        ld = tech.LAYERS[name]
        fill, frame = colours[ld]
        shapes = sorted([tuple(tuple(_nm(v) for v in pt) for pt in p.points) for p in top.polygons
                         if (p.layer, p.datatype) == ld])
        if not shapes:
            continue
        body.append(f'<g class="layer" id="{name}" fill="{fill}" fill-opacity="{alpha}" '
                    f'stroke="{frame}" stroke-width="1">')
        for pts in shapes:
            xs, ys = [p[0] for p in pts], [p[1] for p in pts]
            if len(pts) == 4 and len(set(xs)) == 2 and len(set(ys)) == 2:
                body.append(f'<rect x="{_n(X(min(xs)))}" y="{_n(Y(max(ys)))}" '
                            f'width="{_n((max(xs) - min(xs)) * k)}" height="{_n((max(ys) - min(ys)) * k)}"/>')
            else:
                body.append('<polygon points="' + " ".join(f"{_n(X(x))},{_n(Y(y))}" for x, y in pts) + '"/>')
        body.append("</g>")
    body.append(f'<rect class="boundary" x="{_n(X(x0_nm))}" y="{_n(Y(y1_nm))}" width="{_n(W * k)}" '
                f'height="{_n(H * k)}" fill="none" stroke="#ffffff" stroke-width="1" stroke-dasharray="4 3"/>')
    # met2 tracks of the cell, numbered above it
    off, pitch = grid.TRACKS["met2_x"]
    for t in range(mod.sites):
        body.append(_text(X(x0_nm + off + t * pitch), Y(max(all_y)) - 8, f"m2.{t}", "track", "middle",
                          "#ff99ff", 9))
    # pins: signals and controls at their labels; rails and wells named in the left margin
    supplies: dict[int, list[str]] = {}
    pins = []
    for lab in top.labels:
        if (lab.layer, lab.texttype) not in LABEL_LAYERS or lab.text not in mod.roles:
            continue
        x, y = (_nm(v) for v in lab.origin)
        if mod.roles[lab.text] in SUPPLY_ROLES:
            near = next((yy for yy in supplies if abs(yy - y) <= 300), y)
            supplies.setdefault(near, []).append(lab.text)
        else:
            pins.append((lab.text, x, y))
    for text, x, y in sorted(pins):
        body.append(_text(X(x), Y(y) + 4, text, "pin", "middle", "#ffffff", 11,
                          ' font-weight="bold" stroke="#000000" stroke-width="3" paint-order="stroke"'))
    for y, names in sorted(supplies.items()):
        body.append(_text(left - 8, Y(y) + 4, " / ".join(names), "pin", "end", "#ffffff", 11))
    # size: width under the cell, height right of it
    yb = Y(min(all_y)) + 14
    body += [f'<path d="M{_n(X(x0_nm))} {_n(yb)} H{_n(X(x0_nm + W))} M{_n(X(x0_nm))} {_n(yb - 4)} '
             f'V{_n(yb + 4)} M{_n(X(x0_nm + W))} {_n(yb - 4)} V{_n(yb + 4)}" stroke="#ffffff" fill="none"/>',
             _text(X(x0_nm + W // 2), yb + 16, f"{W / 1000:.2f} um", "size", "middle", "#ffffff"),
             ]
    xr = X(x0_nm + W) + 24
    body += [f'<path d="M{_n(xr)} {_n(Y(y1_nm))} V{_n(Y(y1_nm - H))} M{_n(xr - 4)} {_n(Y(y1_nm))} '
             f'H{_n(xr + 4)} M{_n(xr - 4)} {_n(Y(y1_nm - H))} H{_n(xr + 4)}" stroke="#ffffff" fill="none"/>',
             _text(xr + 6, Y(y1_nm - H // 2) + 4, f"{H / 1000:.2f} um", "size", "start", "#ffffff")]
    # legend
    lx, ly = X(x0_nm + W) + 100, top_m + 6
    for i, (name, alpha) in enumerate(LAYOUT_LAYERS):
        fill, frame = colours[tech.LAYERS[name]]
        body += [f'<rect x="{_n(lx)}" y="{_n(ly + 17 * i)}" width="14.0" height="11.0" fill="{fill}" '
                 f'fill-opacity="{alpha}" stroke="{frame}"/>',
                 _text(lx + 20, ly + 17 * i + 10, name, "legend", "start", "#ffffff", 10)]
    width = X(x0_nm + W) + right
    height = max(Y(min(all_y)) + 48, ly + 17 * len(LAYOUT_LAYERS) + 10)
    return _svg(width, height, f"{cell} layout", body, "#000000")


# Timing diagram ----------------------------------------------------------------------

T_LEFT, T_TOP, TICK_PX, ROW_PX, SWING_PX = 150, 58, 64, 36, 11
TRACE = {"1": -1, "N": 0, "0": 1}          # level -> multiple of SWING_PX below the row's middle
# the words of each source's two ramps (sequence.RAMPS), to name the events by tick
EVENTS = {"A": ("inputs valid", "inputs back"), "PHI": ("F splits", "F merges"),
          "PSI": ("R splits", "R merges"), "P": ("P falls: F hands Y to R", "P rises")}


def timing_rows(cell: str) -> list[tuple[str, str, list[tuple[str, ...]]]]:
    """(label, what it is, its distinct traces over every input state) for each row of the
    diagram: a trace is the level at each boundary of one cycle and the closing one."""
    mod = get(cell)
    states = mod.function().states()
    per = {s: sequence.symbols(mod, s) for s in states}
    (_, fnets), (rname, rnets) = sequence.wiring(mod).values()

    def traces(get_syms) -> list[tuple[str, ...]]:
        out = []
        for s in states:
            t = list(get_syms(s))
            t = tuple(t + [t[0]])
            if t not in out:
                out.append(t)
        return sorted(out)

    port_of = {net: port for port, net in fnets.items()}
    rows = []
    for role in ("rail_hi", "rail_lo", "pass", "pass_b"):
        src = sequence.F_CONTROLS[role]
        rows.append((src, f"F's {port_of.get(src, src)}", traces(lambda s, src=src: per[s][src])))
    for pin in mod.inputs:
        rows.append((pin, "input of F", traces(lambda s, pin=pin: per[s][pin])))
    rows.append((mod.output, f"Y = {mod.function().text}",
                 traces(lambda s: sequence.expected_y(mod, s))))
    rev = get(rname)
    for role in ("rail_hi", "rail_lo"):
        src = sequence.R_CONTROLS[role]
        rows.append((src, f"R's {rev.port(role)}", traces(lambda s, src=src: per[s][src])))
    rin = rnets[rev.inputs[0]]
    if rin not in mod.inputs:
        rows.append((rin, f"R's {rev.inputs[0]} = !Y", traces(lambda s, rin=rin: per[s][rin])))
    return rows


def timing_svg(cell: str) -> str:
    """One SCRL cycle of `cell` with its reverse gate: the levels of sequence.py's tables."""
    return cycle_svg(
        f"{cell}: one SCRL cycle of {sequence.TICKS} ramp times T (lasplit/sim/sequence.py)",
        f"R ({sequence.REVERSE_CELL}, pass gate {sequence.R_CONTROLS['pass']}/"
        f"{sequence.R_CONTROLS['pass_b']}) takes Y over from F and returns it to vdd/2; dashed: vdd/2",
        timing_rows(cell), sequence.TICKS, sequence.READ, sequence.RAMPS, EVENTS,
        f"{cell} SCRL cycle")


def cycle_svg(title: str, subtitle: str, rows: list, ticks: int, read, ramps: dict,
              events: dict, label: str, held: tuple[int, int] | None = None) -> str:
    """A cycle's diagram: a row a signal (label, what it is, its distinct traces: a level
    symbol at each boundary), the boundaries numbered, the read ones dashed, each source's
    two ramps named by tick (events: source -> the words of its first ramp and its ramp
    back) and, where `held`, those boundaries shaded."""
    n = ticks
    width = T_LEFT + n * TICK_PX + 30
    bottom = T_TOP + ROW_PX * len(rows)
    height = bottom + 40 + 14 * len(ramps)
    body = [_text(8, 18, title, size=12), _text(8, 34, subtitle, size=10, fill="#444444")]
    if held is not None:
        h0, h1 = held
        body.append(f'<rect class="held" x="{_n(T_LEFT + h0 * TICK_PX)}" y="{_n(T_TOP - 4)}" '
                    f'width="{_n((h1 - h0) * TICK_PX)}" height="{_n(bottom - T_TOP + 4)}" fill="#eeeeee"/>')
    for k in range(n + 1):
        x = T_LEFT + k * TICK_PX
        body.append(f'<line x1="{_n(x)}" y1="{_n(T_TOP - 8)}" x2="{_n(x)}" y2="{_n(bottom)}" '
                    f'stroke="#dddddd" stroke-width="1"/>')
        body.append(_text(x, T_TOP - 10, str(k), "boundary", "middle", "#666666", 9))
    for k in read:
        x = T_LEFT + k * TICK_PX
        body.append(f'<line class="read" x1="{_n(x)}" y1="{_n(T_TOP - 4)}" x2="{_n(x)}" y2="{_n(bottom)}" '
                    f'stroke="#d62728" stroke-width="1.5" stroke-dasharray="5 3"/>')
        body.append(_text(x + 3, bottom + 12, "read", "read", "start", "#d62728", 9))
    for i, (name, what, traces) in enumerate(rows):
        mid = T_TOP + ROW_PX * i + ROW_PX / 2
        body.append(_text(8, mid + 4, name, "sig", "start", "#000000", 12, ' font-weight="bold"'))
        body.append(_text(T_LEFT - 8, mid + 4, what, "what", "end", "#555555", 9))
        body.append(f'<line x1="{_n(T_LEFT)}" y1="{_n(mid)}" x2="{_n(T_LEFT + n * TICK_PX)}" '
                    f'y2="{_n(mid)}" stroke="#999999" stroke-width="0.5" stroke-dasharray="2 2"/>')
        colour = "#1f77b4" if len(traces) == 1 else "#2ca02c"
        for t in traces:
            pts = " ".join(f"{_n(T_LEFT + k * TICK_PX)},{_n(mid + TRACE[c] * SWING_PX)}"
                           for k, c in enumerate(t))
            body.append(f'<polyline class="wave" points="{pts}" fill="none" stroke="{colour}" '
                        f'stroke-width="1.8"/>')
    for j, (src, (a, b)) in enumerate(sorted(ramps.items(), key=lambda kv: kv[1])):
        words = events.get(src, (f"{src} ramps", f"{src} ramps back"))
        y = bottom + 30 + 14 * j
        for tick, word in ((a, words[0]), (b, words[1])):
            body.append(_text(T_LEFT + (tick + 0.5) * TICK_PX, y, f"{tick}: {word}", "event",
                              "middle", "#333333", 9))
    body.append(_text(8, bottom + 30, "ticks:", fill="#333333", size=9))
    return _svg(width, height, label, body, "#ffffff")


# the words of each latch source's two ramps (latch.RAMPS), to name the events by tick
LATCH_EVENTS = {"F": ("F on", "F off"), "AF": ("AF valid, Y follows", "AF back, Y held"),
                "AR": ("AR to Y's level", "AR back, Y follows"), "R": ("R on", "R off")}


def latch_timing_rows(cell: str) -> list[tuple[str, str, list[tuple[str, ...]]]]:
    """(label, what it is, its distinct traces over the latch's data items) for each row of
    a latch's diagram: a trace is the level at each boundary of one cycle and the closing
    one (latch.symbols, latch.expected_y)."""
    from lasplit.sim import latch
    mod = get(cell)
    items = latch.data(mod)
    per = {it: latch.symbols(mod, it) for it in items}

    def traces(get_syms) -> list[tuple[str, ...]]:
        out = []
        for it in items:
            t = list(get_syms(it))
            t = tuple(t + [t[0]])
            if t not in out:
                out.append(t)
        return sorted(out)

    af, ar, f, fb, r, rb = latch.sources(mod)
    what = {f: "forward gate (nfet)", fb: "forward gate (pfet)", af: "forward data",
            ar: "reverse data", r: "reverse gate (nfet)", rb: "reverse gate (pfet)"}
    rows = [(s, what[s], traces(lambda it, s=s: per[it][s])) for s in (f, fb, af, ar, r, rb)]
    rows.append((mod.output, "the held node", traces(lambda it: latch.expected_y(mod, it))))
    return rows


def latch_timing_svg(cell: str) -> str:
    """One cycle of a latch (lasplit/sim/latch.py): the levels of its tables, the read
    boundaries dashed, the hold with both gates off shaded."""
    from lasplit.sim import latch
    return cycle_svg(
        f"{cell}: one latch cycle of {latch.TICKS} ramp times T (lasplit/sim/latch.py)",
        "green: the item's bit, 1 and 0; dashed: vdd/2; grey: held, both gates off",
        latch_timing_rows(cell), latch.TICKS, latch.READ, latch.RAMPS, LATCH_EVENTS,
        f"{cell} latch cycle", held=latch.HELD)


_ATTR = r'(\w[\w-]*)="([^"]*)"'


def _elements(svg: str, tag: str) -> list[tuple[dict, str]]:
    out = []
    for m in re.finditer(rf"<{tag}\b([^>]*?)(/>|>(.*?)</{tag}>)", svg, re.S):
        out.append((dict(re.findall(_ATTR, m.group(1))), m.group(3) or ""))
    return out


def parse_timing(svg: str) -> dict:
    """A timing picture read back: {"rows": {label: sorted traces}, "read": [boundaries]}.
    A row is known by its visible label; a trace belongs to the row whose middle it runs
    about, and reads '1', 'N' or '0' at each boundary by its height there."""
    labels = [(float(a["y"]) - 4, body) for a, body in _elements(svg, "text") if a.get("class") == "sig"]
    rows: dict[str, list] = {name: [] for _, name in labels}
    for a, _ in _elements(svg, "polyline"):
        if a.get("class") != "wave":
            continue
        pts = [tuple(map(float, p.split(","))) for p in a["points"].split()]
        mean = sum(y for _, y in pts) / len(pts)
        mid, name = min(labels, key=lambda lab: abs(lab[0] - mean))
        level = {v: k for k, v in TRACE.items()}
        trace = []
        for x, y in pts:
            step = (y - mid) / SWING_PX
            if abs(step - round(step)) > 0.05 or round(step) not in level:
                raise LasplitError(f"timing picture: a trace of {name} at {y} px is no level")
            trace.append(level[round(step)])
        boundaries = [round((x - T_LEFT) / TICK_PX) for x, _ in pts]
        if boundaries != list(range(len(pts))):
            raise LasplitError(f"timing picture: a trace of {name} is not drawn at the boundaries")
        rows[name].append(tuple(trace))
    read = sorted(round((float(a["x1"]) - T_LEFT) / TICK_PX) for a, _ in _elements(svg, "line")
                  if a.get("class") == "read")
    return {"rows": {k: sorted(v) for k, v in rows.items()}, "read": read}


# Energy against ramp time ------------------------------------------------------------

E_LEFT, E_TOP, E_W, E_H = 70, 40, 440, 300
E_PAD = 0.15                      # decades of room beyond the data on each axis


def _span(values: list[float]) -> tuple[float, float]:
    """An axis's range in decades, the data's with E_PAD on each side, to 0.01 decade."""
    return (math.floor((math.log10(min(values)) - E_PAD) * 100) / 100,
            math.ceil((math.log10(max(values)) + E_PAD) * 100) / 100)


def _ticks(lo: float, hi: float) -> list[tuple[float, bool]]:
    """(value, major) at 1, 2 and 5 times each power of ten inside [lo, hi] decades."""
    return [(m * 10.0 ** d, m == 1) for d in range(math.floor(lo), math.ceil(hi) + 1)
            for m in (1, 2, 5) if lo <= math.log10(m * 10.0 ** d) <= hi]


def energy_svg(cell: str, kit: str, rows: dict, fit: dict, corner: str, load_ff: float,
               sources: str = "all sources, reverse gate included") -> str:
    """log-log energy per item against ramp time: the cell's sweep (a hollow marker where Y
    missed its levels), the kit counterpart's, and the fitted curve over the sweep;
    `sources` says in the legend what the cell's energy counts."""
    ramps = sorted(rows)
    cell_e = [rows[t]["e_item_fj"] for t in ramps]
    kit_e = [rows[t]["inv_e_item_fj"] for t in ramps]
    x0, x1 = _span(ramps)
    y0, y1 = _span(cell_e + kit_e)

    def X(t: float) -> float:
        return E_LEFT + (math.log10(t) - x0) / (x1 - x0) * E_W

    def Y(e: float) -> float:
        return E_TOP + (y1 - math.log10(e)) / (y1 - y0) * E_H

    body = [_text(8, 18, f"{cell}: energy per data item against ramp time, {corner}, "
                         f"{load_ff:g} fF load", size=12),
            f'<rect class="axes" x="{_n(E_LEFT)}" y="{_n(E_TOP)}" width="{_n(E_W)}" height="{_n(E_H)}" '
            f'fill="none" stroke="#000000" data-x="{x0:.2f} {x1:.2f}" data-y="{y0:.2f} {y1:.2f}"/>']
    for t, major in _ticks(x0, x1):
        x = X(t)
        body.append(f'<line x1="{_n(x)}" y1="{_n(E_TOP)}" x2="{_n(x)}" y2="{_n(E_TOP + E_H)}" '
                    f'stroke="{"#bbbbbb" if major else "#e6e6e6"}" stroke-width="1"/>')
        body.append(_text(x, E_TOP + E_H + 14, f"{t:g}", "tick", "middle", "#000000", 10))
    for e, major in _ticks(y0, y1):
        y = Y(e)
        body.append(f'<line x1="{_n(E_LEFT)}" y1="{_n(y)}" x2="{_n(E_LEFT + E_W)}" y2="{_n(y)}" '
                    f'stroke="{"#bbbbbb" if major else "#e6e6e6"}" stroke-width="1"/>')
        body.append(_text(E_LEFT - 6, y + 4, f"{e:g}", "tick", "end", "#000000", 10))
    body += [_text(E_LEFT + E_W / 2, E_TOP + E_H + 32, "ramp time T (ns)", anchor="middle"),
             _text(18, E_TOP + E_H / 2, "energy per item (fJ)", anchor="middle",
                   extra=f' transform="rotate(-90 18 {_n(E_TOP + E_H / 2)})"')]
    # the fitted curve over the sweep, 65 points evenly spaced in log T
    lo, hi = math.log10(ramps[0]), math.log10(ramps[-1])
    pts = []
    for i in range(65):
        t = 10 ** (lo + (hi - lo) * i / 64)
        pts.append(f"{_n(X(t))},{_n(Y(fit['a'] * t ** fit['n'] + fit['b'] + fit['c'] * t))}")
    body.append(f'<polyline class="fit" points="{" ".join(pts)}" fill="none" stroke="#1f77b4" '
                f'stroke-width="1.2" stroke-dasharray="6 3"/>')
    body.append('<polyline points="' + " ".join(f"{_n(X(t))},{_n(Y(e))}" for t, e in zip(ramps, kit_e))
                + '" fill="none" stroke="#ff7f0e" stroke-width="1"/>')
    for t, e in zip(ramps, kit_e):
        body.append(f'<rect class="kit" x="{_n(X(t) - 3.5)}" y="{_n(Y(e) - 3.5)}" width="7.0" '
                    f'height="7.0" fill="#ff7f0e"/>')
    for t, e in zip(ramps, cell_e):
        ok = rows[t]["levels_ok"]
        mark = "" if ok else ' data-levels="missed"'
        body.append(f'<circle class="cell" cx="{_n(X(t))}" cy="{_n(Y(e))}" r="3.5" '
                    f'fill="{"#1f77b4" if ok else "#ffffff"}" stroke="#1f77b4" stroke-width="1.5"{mark}/>')
    # legend, under the axes
    lx, ly = E_LEFT + 12, E_TOP + E_H + 56
    missed = [t for t in ramps if not rows[t]["levels_ok"]]
    legend = [(f'<circle cx="{_n(lx)}" cy="{_n(ly)}" r="3.5" fill="#1f77b4"/>',
               f"{cell}, energy per item ({sources})"),
              (f'<path d="M{_n(lx - 8)} {_n(ly)} H{_n(lx + 8)}" stroke="#1f77b4" stroke-dasharray="4 2"/>',
               f"fit E(T) = a*T^n + b + c*T, n = {fit['n']:.3f}"),
              (f'<rect x="{_n(lx - 3.5)}" y="{_n(ly - 3.5)}" width="7.0" height="7.0" fill="#ff7f0e"/>',
               f"{kit}, same load and data, same run")]
    if missed:
        legend.append((f'<circle cx="{_n(lx)}" cy="{_n(ly)}" r="3.5" fill="#ffffff" stroke="#1f77b4"/>',
                       "Y misses its levels at " + ", ".join(f"{t:g}" for t in missed) + " ns"))
    for i, (mark, words) in enumerate(legend):
        dy = 15 * i
        body.append(f'<g transform="translate(0 {dy})">{mark}</g>')
        body.append(_text(lx + 14, ly + dy + 4, words, "legend", "start", "#000000", 10))
    return _svg(E_LEFT + E_W + 20, ly + 15 * len(legend), f"{cell} energy against ramp time", body,
                "#ffffff")


def parse_energy(svg: str) -> dict:
    """An energy picture read back: {"cell": {T: E}, "kit": {T: E}} (ns, fJ) from where
    each marker sits on the axes; "missed": the ramps drawn as level misses."""
    axes = next((a for a, _ in _elements(svg, "rect") if a.get("class") == "axes"), None)
    if axes is None:
        raise LasplitError("energy picture: no axes")
    x0, x1 = map(float, axes["data-x"].split())
    y0, y1 = map(float, axes["data-y"].split())

    def T(x: float) -> float:
        return 10 ** (x0 + (x - E_LEFT) / E_W * (x1 - x0))

    def E(y: float) -> float:
        return 10 ** (y1 - (y - E_TOP) / E_H * (y1 - y0))

    out: dict = {"cell": {}, "kit": {}, "missed": []}
    for a, _ in _elements(svg, "circle"):
        if a.get("class") == "cell":
            t = T(float(a["cx"]))
            out["cell"][t] = E(float(a["cy"]))
            if a.get("data-levels") == "missed":
                out["missed"].append(t)
    for a, _ in _elements(svg, "rect"):
        if a.get("class") == "kit":
            out["kit"][T(float(a["x"]) + 3.5)] = E(float(a["y"]) + 3.5)
    return out
