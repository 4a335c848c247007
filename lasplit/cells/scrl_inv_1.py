"""scrl_inv_1: the split-level charge-recovery inverter (Younis 1994, Fig. 4.1).

A CMOS inverter whose pull-up source is PHI and pull-down source PHI_B, followed by
a transmission gate (nfet gate P, pfet gate P_B) to the output Y.
"""
from __future__ import annotations

from lasplit import tech
from lasplit.cells.cell import Cell

SITES = 4  # four met2 tracks: PHI, PHI_B, P, P_B each on its own


class _ByHand:          # interim: replaced by the stick rows
    def sites(self, cell):
        return SITES

    def draw(self, cell):
        return _draw_by_hand(cell)


CELL = Cell(
    name="scrl_inv_1",
    summary="split-level charge-recovery inverter (Younis 1994, Fig. 4.1)",
    roles={"A": "input", "Y": "output", "PHI": "rail_hi", "PHI_B": "rail_lo",
           "P": "pass", "P_B": "pass_b", "VPWR": "power", "VGND": "ground",
           "VPB": "nwell", "VNB": "pwell"},
    functions={"Y": "!A"},
    kit=tech.KIT_INV,
    layout=_ByHand(),
)


def _draw_by_hand(cell):
    """The layout on the hd template (nm; notes/hd-template.md gives the rules).

    Two diffusion strips, columns C0 | A | C1 | P,P_B | C2:
      pfet  PHI  -[A]- YB -[P_B]- Y    (W 0.42, no hvtp)
      nfet  PHI_B-[A]- YB -[P]  - Y    (W 0.36 under areaid.standardc)
    A's poly is shared and contacted left in the npc band. P and P_B are split
    poly, each run right under the Y li1 to a contact beside the strips (P in
    the npc band, P_B above it). YB and Y join the strips on li1 columns.
    PHI, PHI_B, P, P_B go li1 -> mcon -> met1 -> via1 -> their own met2 track.
    """
    from lasplit.layout.grid import RULES as R, NPC_Y, Canvas, HdTemplate, around, hull, nm, track
    from lasplit.spec import spec

    t = HdTemplate(SITES)
    cv = Canvas(cell.name)
    t.draw(cv)

    dev = spec()["devices"]
    L, G, GAP = R["licon"], nm(dev["l_um"]), R["licon.11"]
    # x: the strips and their contact / gate columns (left edges)
    dx0 = R["diff.edge"]                  # 135
    c0 = dx0 + R["licon.5a"]              # 175 contacts PHI / PHI_B
    ga = c0 + L + GAP                     # 395 gate A (pfet gate >= 0.36 from the edge)
    c1 = ga + G + GAP                     # 595 contacts YB
    gp = c1 + L + GAP                     # 815 gates P / P_B
    c2 = gp + G + GAP                     # 1015 contacts Y
    dx1 = c2 + L + R["licon.5a"]          # 1225
    # y: nfet strip W 0.36, pfet strip W 0.42 (the pfet strip >= licon.14p above P_B's contact)
    ny0, py0 = 330, 1960
    ny1, py1 = ny0 + nm(dev["nfet_w_um"]), py0 + nm(dev["pfet_w_um"])
    ncy, pcy = (ny0 + ny1) // 2, (py0 + py1) // 2
    pc_y = sum(NPC_Y) // 2                # poly contacts of A and P: the npc band centre
    pb_y = 1640                           # poly contact of P_B
    pc_x = 1520                           # poly contacts of P and P_B (x centre)
    cx0, cx1, cx2 = (c + L // 2 for c in (c0, c1, c2))

    # diffusion and poly
    cv.rect("diff", dx0, ny0, dx1, ny1)
    cv.rect("diff", dx0, py0, dx1, py1)
    cap = R["poly.8"]
    pad_a = around(cx0, pc_y, L, R["licon.8"], R["licon.8a"])
    pad_p = around(pc_x, pc_y, L, R["licon.8a"], R["licon.8"])
    pad_pb = around(pc_x, pb_y, L, R["licon.8a"], R["licon.8"])
    cv.rect("poly", ga, ny0 - cap, ga + G, py1 + cap)                 # A, shared
    cv.rect("poly", pad_a[0], pad_a[1], ga + G, pad_a[3])             # A contact
    cv.rect("poly", gp, ny0 - cap, gp + G, pad_p[3])                  # P gate
    cv.rect("poly", gp, pad_p[1], pad_p[2], pad_p[3])                 # P run + contact
    cv.rect("poly", gp, pad_pb[1], gp + G, py1 + cap)                 # P_B gate
    cv.rect("poly", gp, pad_pb[1], pad_pb[2], pad_pb[3])              # P_B run + contact
    npc = R["npc.licon"]
    cv.rect("npc", *hull(around(pc_x, pc_y, L, npc, npc), around(pc_x, pb_y, L, npc, npc)))

    # licon
    for cx in (cx0, cx1, cx2):
        for cy in (ncy, pcy):
            cv.square("licon", cx, cy, L)
    for cx, cy in ((cx0, pc_y), (pc_x, pc_y), (pc_x, pb_y)):
        cv.square("licon", cx, cy, L)

    # li1 (li.5: 0.08 past each licon in one direction)
    ext = R["li.5"] + L // 2
    cv.rect("li1", c0, 1905, c0 + L, pcy + ext)                       # PHI
    cv.rect("li1", c0, 255, c0 + L, ncy + ext)                        # PHI_B
    cv.pin("A", "li1", (c0, 845, c0 + L, 1735))
    cv.rect("li1", c1, ncy - ext, c1 + L, pcy + ext)                  # YB
    cv.pin("Y", "li1", (c2, ncy - ext, c2 + L, pcy + ext))
    cv.rect("li1", pc_x - ext, pc_y - 125, pc_x + ext, pc_y + 125)    # P
    cv.rect("li1", pc_x - ext, pb_y - 125, pc_x + ext, pb_y + 125)    # P_B

    # li1 -> mcon -> met1 -> via1 -> met2 track, one track each
    m2x = {n: track("met2_x", k) for k, n in enumerate(("PHI", "PHI_B", "P_B", "P"))}
    V, M = R["via1"], R["mcon"]
    stacks = {   # net: mcon centre, via1 centre, via1 met1 enclosure (x, y)
        "PHI": ((cx0, pcy), (m2x["PHI"], 2180), (R["via1.m1"], R["via1.m1a"])),
        "PHI_B": ((cx0, ncy), (m2x["PHI_B"], 550), (R["via1.m1a"], R["via1.m1"])),
        "P": ((pc_x, pc_y), (m2x["P"], pc_y), (R["via1.m1"], R["via1.m1a"])),
        "P_B": ((pc_x, pb_y), (m2x["P_B"], pb_y), (R["via1.m1a"], R["via1.m1"])),
    }
    m2_y = (t.rail_clear(), t.height - t.rail_clear())
    for net, ((mx, my), (vx, vy), (ex, ey)) in stacks.items():
        cv.square("mcon", mx, my, M)
        cv.square("via1", vx, vy, V)
        cv.rect("met1", *hull(around(mx, my, M, R["m1.5"], R["m1.4"]), around(vx, vy, V, ex, ey)))
        cv.pin(net, "met2", (vx - V // 2 - R["via1.m2"], m2_y[0], vx + V // 2 + R["via1.m2"], m2_y[1]),
               at=(vx, vy))
    return cv.lib
