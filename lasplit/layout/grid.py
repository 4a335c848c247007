"""The hd grid and template, in laygo2's spirit, drawn with gdstk.

Coordinates are integer nanometres. Every point and size must lie on the 5 nm
manufacturing grid; a point that does not is refused with LasplitError, never
rounded. The template gives placement sites, named tracks and the edge bands
that let a cell abut sky130_fd_sc_hd: the template gate (lasplit.layout.conform)
holds every cell to them, and the DRC gate checks it beside and between kit cells
(README, What is signed off).
"""
from __future__ import annotations

import gdstk

from lasplit import tech
from lasplit.errors import LasplitError

GRID = 5                                   # nm, manufacturing grid
SITE = round(tech.SITE_W * 1000)           # 460
ROW = round(tech.ROW_H * 1000)             # 2720
RAIL = round(tech.RAIL_W * 1000)           # 480

# Named tracks: centre = offset + pitch * k (nm)
TRACKS = {
    "li1_x": (230, 460), "li1_y": (170, 340),
    "met1_y": (170, 340), "met2_x": (230, 460),
    "mcon_rail_x": (230, 460),
}

# Rule values the generator draws to (nm; Magic's rule names): every cell drawn to them
# passes the DRC gate, Magic and the kit's KLayout deck (README, What is signed off).
RULES = {
    "poly.1a": 150, "poly.2": 210, "poly.4": 75, "poly.7": 250, "poly.8": 130,
    "licon": 170, "licon.2": 170, "licon.5a": 40, "licon.5c": 60, "licon.11": 50,
    "licon.8": 50, "licon.8a": 80, "licon.14": 190, "licon.14p": 235, "npc.licon": 100,
    "li.1": 170, "li.3": 170, "li.5": 80,
    "mcon": 170, "m1.4": 30, "m1.5": 60, "m1.2": 140,
    "via1": 150, "via1.m1": 55, "via1.m1a": 85, "via1.m2": 55, "via1.m2a": 85, "m2.2": 140,
    "diff.edge": 135, "poly.edge": 105, "li.edge": 85, "m1.edge": 70, "m2.edge": 70,
    "sdm.enc": 125, "nwell.pdiff": 180, "nwell.ndiff": 340, "npc.2": 270,
    "hvtp.4": 360,
}

# Template bands (nm), from the abutment contract
NWELL_Y = (1305, 2910)
NWELL_OVERHANG = 190
NSDM_Y = (-190, 1015)
PSDM_Y = (1355, 2910)
NPC_Y = (975, 1345)
RAIL_LI_HALF = 85
# met2 (pins and drops) keeps m1.2 from the rails' met1 band: a PDN via stack on a
# rail never lands on it.
M2_BAND = (RAIL // 2 + RULES["m1.2"], ROW - RAIL // 2 - RULES["m1.2"])

# Stick rows on the template (nm; lasplit.layout.stick). Two levels between the
# diffusion rows hold gate contacts and routes: "mid", the centre of the npc band,
# and "upper", one poly-contact pitch above it (pad, poly spacing, pad). The n row
# is centred on li1 track 1, the p row starts licon.14p above an upper contact.
LEVELS = {"mid": sum(NPC_Y) // 2}
LEVELS["upper"] = LEVELS["mid"] + RULES["licon"] + 2 * RULES["licon.8"] + RULES["poly.2"]

# Pin layers: label (xx/5), pin shape (xx/16), drawn shape under it (xx/20). VNB is
# a 122/16 pin on the substrate, labelled on 64/59, with nothing drawn.
PIN_LAYERS = {m: (tech.LAYERS[f"{m}_label"], tech.LAYERS[f"{m}_pin"],
                  None if m == "pwell" else tech.LAYERS[m])
              for m in ("li1", "met1", "met2", "nwell", "pwell")}


def on_grid(v: int, what: str = "coordinate") -> int:
    """v itself if it is a whole number of nm on the 5 nm grid, else LasplitError."""
    if isinstance(v, bool) or not isinstance(v, int):
        if isinstance(v, float) and v.is_integer():
            v = int(v)
        else:
            raise LasplitError(f"{what} {v!r} is not a whole number of nm")
    if v % GRID:
        raise LasplitError(f"{what} {v} nm is off the {GRID} nm grid")
    return v


def nm(um: float) -> int:
    """um -> nm, refusing a value that is not on the 5 nm grid."""
    v = um * 1000
    if abs(v - round(v)) > 1e-6:
        raise LasplitError(f"{um} um is not a whole number of nm")
    return on_grid(round(v), f"{um} um =")


def track(name: str, k: int) -> int:
    """Centre (nm) of track k of a named track set, e.g. track('met2_x', 3) = 1610."""
    if name not in TRACKS:
        raise LasplitError(f"unknown track set '{name}': known are {', '.join(TRACKS)}")
    off, pitch = TRACKS[name]
    return off + pitch * k


def on_track(name: str, v: int) -> int:
    """v if it is the centre of a track of the set, else LasplitError."""
    track(name, 0)
    off, pitch = TRACKS[name]
    on_grid(v)
    if (v - off) % pitch:
        raise LasplitError(f"{v} nm is not on a {name} track ({off} + {pitch} k)")
    return v


def diff_rows() -> dict:
    """{"n": (y0, y1), "p": (y0, y1)}: the stick rows' diffusion strips (nm), W from the spec."""
    from lasplit.spec import spec

    dev = spec()["devices"]
    wn, wp = nm(dev["nfet_w_um"]), nm(dev["pfet_w_um"])
    n0 = track("li1_y", 1) - wn // 2
    p0 = LEVELS["upper"] + RULES["licon"] // 2 + RULES["licon.14p"]
    return {"n": (n0, n0 + wn), "p": (p0, p0 + wp)}


def around(cx: int, cy: int, size: int, ex: int, ey: int) -> tuple:
    """The box that encloses a cut of `size` centred on (cx, cy) by ex left/right, ey up/down."""
    h = size // 2
    return (cx - h - ex, cy - h - ey, cx + h + ex, cy + h + ey)


def hull(*boxes: tuple) -> tuple:
    """The bounding box of boxes (x0, y0, x1, y1)."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def site_x(k: int) -> int:
    """Left edge (nm) of placement site k."""
    return SITE * k


class Canvas:
    """A gdstk cell drawn in nm on the grid, by kit layer name (tech.LAYERS)."""

    def __init__(self, name: str, lib: gdstk.Library | None = None):
        self.lib = lib or gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)
        self.name = name

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> tuple:
        if layer not in tech.LAYERS:
            raise LasplitError(f"unknown layer '{layer}'")
        for v in (x0, y0, x1, y1):
            on_grid(v, f"{layer} edge")
        if x1 <= x0 or y1 <= y0:
            raise LasplitError(f"empty {layer} rectangle ({x0},{y0})-({x1},{y1})")
        lay, dt = tech.LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=lay, datatype=dt))
        return (x0, y0, x1, y1)

    def square(self, layer: str, cx: int, cy: int, size: int) -> tuple:
        """A cut (licon, mcon, via1) of the given size centred on (cx, cy)."""
        h = size // 2
        if size % 10:
            raise LasplitError(f"{layer} of {size} nm cannot be centred on the grid")
        return self.rect(layer, cx - h, cy - h, cx + h, cy + h)

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        on_grid(x, "label x")
        on_grid(y, "label y")
        lay, tt = tech.LAYERS[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=lay, texttype=tt))

    def pin(self, text: str, metal: str, box: tuple, drawn: bool = True,
            at: tuple | None = None) -> None:
        """A pin: drawn shape (xx/20), pin shape (xx/16) and its label (xx/5).

        metal is li1, met1, met2 (label on xx/5), nwell (64/16, label 64/5) or
        pwell (122/16, label 64/59; nothing drawn: the substrate).
        """
        if metal == "pwell":
            self.rect("pwell_pin", *box)
            lab = "pwell_label"
        else:
            if drawn:
                self.rect(metal, *box)
            self.rect(f"{metal}_pin", *box)
            lab = f"{metal}_label"
        if at is None:           # the centre of the shape, floored to the grid
            at = ((box[0] + box[2]) // 2 // GRID * GRID, (box[1] + box[3]) // 2 // GRID * GRID)
        self.label(lab, text, *at)


class HdTemplate:
    """The hd row template for a cell of `sites` sites: boundary, rails, wells, bands."""

    def __init__(self, sites: int):
        if not isinstance(sites, int) or sites < 1:
            raise LasplitError(f"a cell is a whole number of sites >= 1, not {sites!r}")
        self.sites = sites
        self.width = site_x(sites)
        self.height = ROW

    def rail_clear(self) -> int:
        """Lowest y (nm) of a shape that keeps met1 spacing from the VGND rail (380).

        The met2 pins keep to the same band, so that a PDN via stack on a rail
        never lands on them.
        """
        return RAIL // 2 + RULES["m1.2"]

    def draw(self, cv: Canvas, power: str = "VPWR", ground: str = "VGND",
             nwell: str = "VPB", pwell: str = "VNB") -> None:
        w, h = self.width, self.height
        for layer in ("boundary", "outline", "areaid_sc"):
            cv.rect(layer, 0, 0, w, h)
        cv.rect("nwell", -NWELL_OVERHANG, NWELL_Y[0], w + NWELL_OVERHANG, NWELL_Y[1])
        cv.rect("nsdm", 0, NSDM_Y[0], w, NSDM_Y[1])
        cv.rect("psdm", 0, PSDM_Y[0], w, PSDM_Y[1])
        cv.rect("npc", 0, NPC_Y[0], w, NPC_Y[1])
        x_lab = track("mcon_rail_x", 0)
        for net, yc in ((ground, 0), (power, h)):
            cv.rect("li1", 0, yc - RAIL_LI_HALF, w, yc + RAIL_LI_HALF)
            for k in range(self.sites):
                cv.square("mcon", track("mcon_rail_x", k), yc, RULES["mcon"])
            cv.pin(net, "met1", (0, yc - RAIL // 2, w, yc + RAIL // 2), at=(x_lab, yc))
        # well pins: VPB on the nwell, VNB on the p-substrate under the nfets
        cv.pin(nwell, "nwell", (-NWELL_OVERHANG, NWELL_Y[0], w + NWELL_OVERHANG, NWELL_Y[1]),
               drawn=False, at=(x_lab, h))
        cv.pin(pwell, "pwell", (0, 0, w, NSDM_Y[1]), at=(x_lab, TRACKS["li1_y"][0]))
