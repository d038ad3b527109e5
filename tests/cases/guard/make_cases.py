#!/usr/bin/env python3
"""Synthetic SKY130 layouts for the guard-ring check's tests.

Usage: $PYTHON_EXE tests/cases/guard/make_cases.py OUTDIR

Writes one GDS per case into OUTDIR (a temporary or build/ folder; GDS is
never committed).  A PNP here is an nwell box with a PNPID marker, a p+
emitter and an n+ base tap inside; a ring segment is p+ tap (tap + psdm)
with licon1, li1, mcon and met1 over it.  Geometry is not DRC-clean: only
the layer logic matters.  Layer numbers are written here on their own, not
taken from the check, so that a wrong number in the check shows up.
"""
import os
import random
import sys

import klayout.db as db

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
    "nsdm": (93, 44), "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "pnpid": (82, 44),
}
# Pitch table (um): PNP unit pitch, nwell size, ring width.
UNIT_PITCH = 10.0
NWELL = 6.0
EMITTER = 3.4
RING_W = 1.0
# Unit origins (um) of the 2 x 2 group; the ring's inner edge is 2 um away.
GROUP = [(0, 0), (10, 0), (0, 10), (10, 10)]
RING = (-3.0, -3.0, 23.0, 23.0)   # outer edge of the group's ring


def box(cell, layer, x1, y1, x2, y2):
    """Returns nothing; draws a box (um) on the named layer of cell."""
    ly = cell.layout()
    cell.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    """Returns nothing; places a text label (um) on layer (ln, dt) of cell."""
    ly = cell.layout()
    at = db.DTrans(db.DVector(x, y))
    cell.shapes(ly.layer(*layer)).insert(db.DText(text, at))


def pnp_unit(ly):
    """Returns the PNP unit cell (origin at its lower left, 10 x 10 um)."""
    cell = ly.cell("pnp_unit")
    if cell is not None:
        return cell
    cell = ly.create_cell("pnp_unit")
    a, b = 2.0, 2.0 + NWELL
    box(cell, L["nwell"], a, a, b, b)
    box(cell, L["pnpid"], a - 0.4, a - 0.4, b + 0.4, b + 0.4)
    e1, e2 = 5.0 - EMITTER / 2, 5.0 + EMITTER / 2
    box(cell, L["diff"], e1, e1, e2, e2)
    box(cell, L["psdm"], e1 - 0.125, e1 - 0.125, e2 + 0.125, e2 + 0.125)
    for lay in ("tap", "nsdm", "li1"):
        box(cell, L[lay], a + 0.3, b - 1.0, b - 0.3, b - 0.5)  # base strip
    box(cell, L["li1"], e1, e1, e2, e2)                         # emitter
    box(cell, L["licon1"], 4.9, 4.9, 5.1, 5.1)
    box(cell, L["licon1"], 4.9, b - 0.85, 5.1, b - 0.65)
    label(cell, (67, 5), "E", 5.0, 5.0)
    label(cell, (67, 5), "B", 5.0, b - 0.75)
    return cell


def segment_cell(ly, w, h, select="psdm", tap=True):
    """Returns a ring segment cell, w x h um: p+ tap, licon, li1, mcon, met1."""
    name = f"seg_{w:g}x{h:g}_{select}_{'tap' if tap else 'notap'}"
    cell = ly.cell(name)
    if cell is not None:
        return cell
    cell = ly.create_cell(name)
    if tap:
        box(cell, L["tap"], 0, 0, w, h)
    box(cell, L[select], -0.125, -0.125, w + 0.125, h + 0.125)
    box(cell, L["li1"], 0, 0, w, h)
    box(cell, L["met1"], 0, 0, w, h)
    cx, cy = w / 2, h / 2
    box(cell, L["licon1"], cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box(cell, L["mcon"], cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    return cell


def place(parent, child, x, y):
    """Returns nothing; places child in parent at (x, y) um."""
    at = db.DTrans(db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), at))


def ring(top, outer, skip=(), odd=None, **odd_args):
    """Returns nothing; draws a closed ring of 4 segments inside outer (um).

    skip names sides left out; odd names one side drawn with odd_args
    (select=, tap=) passed to segment_cell.
    """
    x1, y1, x2, y2 = outer
    w = RING_W
    sides = {"bottom": (x1, y1, x2 - x1, w), "top": (x1, y2 - w, x2 - x1, w),
             "left": (x1, y1 + w, w, y2 - y1 - 2 * w),
             "right": (x2 - w, y1 + w, w, y2 - y1 - 2 * w)}
    ly = top.layout()
    for side, (x, y, sw, sh) in sides.items():
        if side in skip:
            continue
        args = odd_args if side == odd else {}
        place(top, segment_cell(ly, sw, sh, **args), x, y)


def vss(top, outer, text="VSS", layer=(68, 5)):
    """Returns nothing; labels the middle of the ring's bottom side."""
    x1, y1, x2, _ = outer
    label(top, layer, text, (x1 + x2) / 2, y1 + RING_W / 2)


def group(top, origins=GROUP):
    """Returns nothing; places PNP units at the given origins (um)."""
    unit = pnp_unit(top.layout())
    for x, y in origins:
        place(top, unit, x, y)


# ---- the cases: each draws into an empty top cell named pnp_group ----

def ring_vss(top):
    """4 PNPs inside a closed ring, VSS label on met1 (68/5)."""
    group(top)
    ring(top, RING)
    vss(top, RING)


def ring_gap(top):
    """As ring_vss with the right ring segment left out."""
    group(top)
    ring(top, RING, skip=("right",))
    vss(top, RING)


def no_ring(top):
    """4 PNPs and a VSS-labelled met1 box, no ring."""
    group(top)
    box(top, L["met1"], -3, -3, 23, -2)
    vss(top, RING)


def ring_no_label(top):
    """Closed ring with no label at all."""
    group(top)
    ring(top, RING)


def ring_vdd_label(top):
    """Closed ring labelled VDD instead of VSS."""
    group(top)
    ring(top, RING)
    vss(top, RING, text="VDD")


def two_rings(top):
    """One closed ring around each half (2 PNPs each), both labelled VSS."""
    left, right = (-3.0, -3.0, 11.0, 23.0), (12.0, -3.0, 26.0, 23.0)
    group(top, [(0, 0), (0, 10), (15, 0), (15, 10)])
    for outer in (left, right):
        ring(top, outer)
        vss(top, outer)


def one_outside(top):
    """Ring around three PNPs; the fourth sits outside it."""
    group(top, [(0, 0), (10, 0), (0, 10), (30, 10)])
    ring(top, RING)
    vss(top, RING)


def no_pnp(top):
    """Closed ring tied to VSS with no PNP inside."""
    ring(top, RING)
    vss(top, RING)


def corner_kiss(top):
    """Right segment touches the bottom one at a single corner point only."""
    group(top)
    ring(top, RING, skip=("bottom",))
    x1, y1, x2, _ = RING
    place(top, segment_cell(top.layout(), x2 - x1 - RING_W, RING_W), x1, y1)
    vss(top, RING)


def gap_1dbu(top):
    """Right segment ends 0.001 um (1 dbu) short of the top segment."""
    group(top)
    ring(top, RING, skip=("right",))
    x1, y1, x2, y2 = RING
    h = y2 - y1 - 2 * RING_W - 0.001
    place(top, segment_cell(top.layout(), RING_W, h), x2 - RING_W, y1 + RING_W)
    vss(top, RING)


def metal_only_side(top):
    """Right side has li1 and met1 but no tap: metal loop, open p+ loop."""
    group(top)
    ring(top, RING, odd="right", tap=False)
    vss(top, RING)


def nplus_side(top):
    """Right side's tap carries nsdm (n+) instead of psdm."""
    group(top)
    ring(top, RING, odd="right", select="nsdm")
    vss(top, RING)


def side_in_nwell(top):
    """Right side's tap lies in an nwell (not a substrate tap there)."""
    group(top)
    ring(top, RING)
    box(top, L["nwell"], 21.5, -2.5, 23.5, 22.5)
    vss(top, RING)


def label_li1_dt20(top):
    """VSS text on li1's drawing datatype 67/20."""
    group(top)
    ring(top, RING)
    vss(top, RING, layer=(67, 20))


def label_met1_pin(top):
    """VSS text on the met1 pin datatype 68/16."""
    group(top)
    ring(top, RING)
    vss(top, RING, layer=(68, 16))


def label_met2_via(top):
    """VSS text on a met2 strap joined to the ring's met1 by a via."""
    group(top)
    ring(top, RING)
    box(top, L["met2"], 9, -12, 11, -2.2)
    box(top, L["via"], 9.9, -2.9, 10.1, -2.7)
    label(top, (69, 5), "VSS", 10, -11)


def label_met2_no_via(top):
    """VSS text on a met2 strap over the ring with no via."""
    group(top)
    ring(top, RING)
    box(top, L["met2"], 9, -12, 11, -2.2)
    label(top, (69, 5), "VSS", 10, -11)


def label_elsewhere(top):
    """VSS text on a met1 box that does not touch the ring."""
    group(top)
    ring(top, RING)
    box(top, L["met1"], -3, -8, 23, -6)
    label(top, (68, 5), "VSS", 10, -7)


def nested_inner_tied(top):
    """Inner ring tied to VSS, outer ring around it tied to nothing."""
    group(top)
    ring(top, RING)
    vss(top, RING)
    ring(top, (-6.0, -6.0, 26.0, 26.0))


def nested_outer_tied(top):
    """Inner ring tied to nothing, outer ring around it tied to VSS."""
    group(top)
    ring(top, RING)
    outer = (-6.0, -6.0, 26.0, 26.0)
    ring(top, outer)
    vss(top, outer)


def fail_order_open_first(top):
    """Left PNP has no loop; right PNP's ring is untied."""
    group(top, [(0, 0), (40, 0)])
    ring(top, (37.0, -3.0, 53.0, 13.0))


def fail_order_untied_first(top):
    """Left PNP's ring is untied; right PNP has no loop."""
    group(top, [(0, 0), (40, 0)])
    ring(top, (-3.0, -3.0, 13.0, 13.0))


def pnpid_over_ring(top):
    """PNPID drawn over the whole group and ring (as a bloated marker)."""
    group(top)
    ring(top, RING)
    vss(top, RING)
    box(top, L["pnpid"], -3.4, -3.4, 23.4, 23.4)


CASES = [ring_vss, ring_gap, no_ring, ring_no_label, ring_vdd_label,
         two_rings, one_outside, no_pnp, corner_kiss, gap_1dbu,
         metal_only_side, nplus_side, side_in_nwell, label_li1_dt20,
         label_met1_pin, label_met2_via, label_met2_no_via, label_elsewhere,
         nested_inner_tied, nested_outer_tied, fail_order_open_first,
         fail_order_untied_first, pnpid_over_ring]


def write_case(draw, path, extra_top=False):
    """Returns path after writing the case drawn by draw as GDS there."""
    ly = db.Layout()
    ly.dbu = 0.001
    draw(ly.create_cell("pnp_group"))
    if extra_top:
        box(ly.create_cell("stray_top"), L["met1"], 0, 0, 1, 1)
    ly.write(path)
    return path


def write_garbled(folder, good_gds):
    """Returns {name: path} of the files that are not (whole) GDS."""
    paths = {n: os.path.join(folder, n) for n in
             ("random.gds", "text.gds", "empty.gds", "truncated.gds")}
    rng = random.Random(20240917)
    with open(paths["random.gds"], "wb") as f:
        f.write(bytes(rng.randrange(256) for _ in range(4096)))
    with open(paths["text.gds"], "w") as f:
        f.write("magic\ntech sky130A\n<< nwell >>\nrect 0 0 10 10\n")
    open(paths["empty.gds"], "wb").close()
    with open(good_gds, "rb") as src, open(paths["truncated.gds"], "wb") as f:
        data = src.read()
        f.write(data[: len(data) // 2])
    return paths


def write_all(folder):
    """Returns {case name: GDS path} after writing every case into folder."""
    os.makedirs(folder, exist_ok=True)
    paths = {d.__name__: write_case(d, os.path.join(folder, d.__name__ +
                                                    ".gds")) for d in CASES}
    paths["two_tops"] = write_case(ring_vss, os.path.join(
        folder, "two_tops.gds"), extra_top=True)
    paths.update(write_garbled(folder, paths["ring_vss"]))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTDIR")
    for name, path in sorted(write_all(sys.argv[1]).items()):
        print(f"{name}: {path}")
