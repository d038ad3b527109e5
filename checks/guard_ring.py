#!/usr/bin/env python3
"""Guard-ring check of a PNP layout in SKY130 GDS.

Usage: $PYTHON_EXE checks/guard_ring.py GDS [--top CELL]

Proves, on the flattened top cell, that every PNP device lies inside a hole
of the merged p+ substrate tap (tap & psdm, not over nwell), so inside one
closed loop that is a single connected piece of p+ tap, and that this loop
reaches a text label "VSS" through licon1 -> li1 -> mcon -> met1 -> via ->
met2.  Prints one line per PNP and a last line GUARD PASS (exit 0) or
GUARD FAIL (exit 1).  Anything that keeps the check from running fails.
"""
import argparse
import os
import sys

try:
    import klayout.db as db
    IMPORT_ERROR = None
except ImportError as e:  # reported as a GUARD FAIL by check()
    db, IMPORT_ERROR = None, e

# SKY130 GDS layers (layer, datatype) of the layer logic used here.
LAYERS = {
    "nwell": (64, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "pnpid": (82, 44),
}
# Conductors and cuts from the substrate tap up, in stack order.
STACK = ("ptap", "licon1", "li1", "mcon", "met1", "via", "met2")
# Layers whose labels count, and the datatypes a label may sit on.
LABEL_LAYERS = ("li1", "met1", "met2")
LABEL_DATATYPES = (5, 16, 20)
VSS_LABEL = "VSS"
GDS_HEADER = b"\x00\x06\x00\x02"  # record length 6, HEADER record, int16


class GuardFail(Exception):
    """A reason why the check cannot pass."""


def read_layout(path):
    """Returns the klayout.db.Layout read from the GDS file at path."""
    if not os.path.isfile(path):
        raise GuardFail(f"file not found: {path}")
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise GuardFail(f"file unreadable: {path}: {e}")
    if head != GDS_HEADER:
        raise GuardFail(f"not a GDS file (no GDS header record): {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:
        raise GuardFail(f"GDS file unreadable by klayout: {path}: {e}")
    return layout


def top_cell(layout, name):
    """Returns the named cell, or the single top cell when name is None."""
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise GuardFail(f"top cell {name} not in layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(c.name for c in tops)) or "none"
        raise GuardFail(f"top cell missing or ambiguous ({len(tops)} top "
                        f"cells: {names}); name one with --top")
    return tops[0]


def coherent(region):
    """Returns region merged so that pieces touching at a corner stay apart."""
    region.min_coherence = True
    merged = region.merged(True, 0)
    merged.min_coherence = True
    return merged


def flat_region(layout, cell, name):
    """Returns the merged flat polygons of drawing layer name under cell."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return coherent(db.Region())
    return coherent(db.Region(cell.begin_shapes_rec(index)))


def vss_labels(layout, cell, metal):
    """Returns the flat "VSS" texts on the label datatypes of layer metal."""
    found = db.Texts()
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(LAYERS[metal][0], datatype)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            if text.string == VSS_LABEL:
                found.insert(text)
    return found


def pnp_devices(nwell, pnpid):
    """Returns one Region per PNP: nwell piece over PNPID, else PNPID piece."""
    devices = [db.Region(p) for p in nwell.overlapping(pnpid).each()]
    devices += [db.Region(p) for p in pnpid.not_overlapping(nwell).each()]

    def centre(region):
        box = region.bbox()
        return (box.center().y, box.center().x)
    return sorted(devices, key=centre)


def closed_loops(ptap):
    """Returns (loop piece, its holes) for each p+ tap piece with a hole."""
    loops = []
    for piece in ptap.each():
        if piece.holes() == 0:
            continue
        holes = db.Region()
        for h in range(piece.holes()):
            holes.insert(db.Polygon(list(piece.each_point_hole(h))))
        loops.append((coherent(db.Region(piece)), holes))
    return loops


def reached_from(start, layers):
    """Returns per STACK layer the shapes connected to start (fixed point)."""
    reached = [start] + [db.Region() for _ in STACK[1:]]
    while True:
        sizes = [(r.count(), r.area()) for r in reached]
        for i, name in enumerate(STACK):
            touching = db.Region()
            if i > 0:
                touching += reached[i - 1]
            if i + 1 < len(STACK):
                touching += reached[i + 1]
            reached[i] = reached[i] + layers[name].overlapping(touching)
            reached[i] = coherent(reached[i])
        if [(r.count(), r.area()) for r in reached] == sizes:
            return dict(zip(STACK, reached))


def tied_to_vss(loop, layers, labels):
    """Returns True when the loop reaches a VSS label on li1, met1 or met2."""
    reached = reached_from(loop, layers)
    return any(not reached[m].interacting(labels[m]).is_empty()
               for m in LABEL_LAYERS)


def verdict(device, loops, tied):
    """Returns the reason string for one PNP: 'ring ok' or why it fails."""
    enclosing = [i for i, (_, holes) in enumerate(loops)
                 if not device.inside(holes).is_empty()]
    if not enclosing:
        return "no closed p+ tap loop"
    if not any(tied(i) for i in enclosing):
        return "loop not tied to VSS"
    return "ring ok"


def report(devices, loops, tied, dbu):
    """Returns (one line per PNP plus the GUARD line, passed)."""
    lines, failures = [], []
    for n, device in enumerate(devices, start=1):
        c = device.bbox().center()
        line = (f"pnp {n} at ({c.x * dbu:.3f}, {c.y * dbu:.3f}) um: "
                f"{verdict(device, loops, tied)}")
        lines.append(line)
        if not line.endswith(": ring ok"):
            failures.append(line)
    if failures:
        lines.append(f"GUARD FAIL: {len(failures)} of {len(devices)} PNP "
                     "devices not inside a closed p+ tap ring tied to VSS; "
                     f"first: {failures[0]}")
        return lines, False
    lines.append(f"GUARD PASS: {len(devices)} PNP devices, each inside a "
                 "closed p+ tap ring tied to VSS")
    return lines, True


def check(path, top_name=None):
    """Returns (report lines, passed) for the GDS file at path."""
    if db is None:
        raise GuardFail(f"klayout.db not importable: {IMPORT_ERROR}")
    layout = read_layout(path)
    cell = top_cell(layout, top_name)
    layers = {n: flat_region(layout, cell, n) for n in LAYERS}
    layers["ptap"] = coherent((layers["tap"] & layers["psdm"])
                              - layers["nwell"])
    labels = {m: vss_labels(layout, cell, m) for m in LABEL_LAYERS}
    devices = pnp_devices(layers["nwell"], layers["pnpid"])
    if not devices:
        raise GuardFail(f"no PNP device (PNPID 82/44) in cell {cell.name}: "
                        "nothing to prove")
    loops = closed_loops(layers["ptap"])
    cache = {}

    def tied(i):
        if i not in cache:
            cache[i] = tied_to_vss(loops[i][0], layers, labels)
        return cache[i]
    return report(devices, loops, tied, layout.dbu)


class Parser(argparse.ArgumentParser):
    """Argument parser whose usage errors end in a GUARD FAIL line."""

    def error(self, message):
        print(f"GUARD FAIL: usage: {message}")
        sys.exit(1)


def main(argv):
    """Returns the exit status (0 pass, 1 fail) after printing the report."""
    parser = Parser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS file written by Magic")
    parser.add_argument("--top", default=None, help="top cell name")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.gds, args.top)
    except GuardFail as e:
        lines, passed = [f"GUARD FAIL: {e}"], False
    except Exception as e:  # klayout or this script failed: never a pass
        lines, passed = [f"GUARD FAIL: check crashed: "
                         f"{type(e).__name__}: {e}"], False
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
