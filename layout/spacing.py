"""Space beside wide lines: SG13G2 rules M1.e and TM2.bR, by whole run.

M1.e and TM2.bR ask for more space beside a line wider than a set width where
the two run side by side for more than a set length. The kit's DRC deck looks
at one pair of edges at a time, so a run that steps (a via pad, then a lead)
escapes it; and beside TopMetal2 it finds nothing at all on this machine,
since it checks the layer against its own wide part. This check joins every
piece of too small a space that touches another into one gap, and measures
the gap's run along the wide line.

    spacing.py LAYOUT [TOPCELL]

LAYOUT is a GDS file, or a text file of rectangles (.rects), one
'LAYER/DATATYPE X1 Y1 X2 Y2' in um per line, '#' for a comment. The rule
values are the kit's own (sg13g2_tech_mod.json under $PDK_ROOT). It prints one
line per gap, by rule and the least space first, then 'spacing: N violations',
and exits 0 with none, 1 with some and 2 when it can't judge the layout.
"""

import json
import math
import os
import sys

import klayout.db as db

# rule, layer, what the wide part leaves out, and the keys of space, width
# and run in the kit's rule values
RULES = [
    ("M1.e", (8, 0), None, "M1_e", "M1_e_w", "M1_e_cr"),
    ("TM2.bR", (134, 0), (27, 0), "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]
TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
USAGE = "usage: spacing.py LAYOUT [TOPCELL]"


class Unjudged(Exception):
    pass


def rule_values():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unjudged("PDK_ROOT is not set")
    path = os.path.join(root, TECH)
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
        return {key: float(values[key]) for rule in RULES for key in rule[3:]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Unjudged(f"no rule values in {path}: {error!r}")


def read_rects(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            fields = text.split()
            try:
                layer, datatype = (int(f) for f in fields[0].split("/"))
                x1, y1, x2, y2 = (float(f) for f in fields[1:])
            except ValueError:
                raise Unjudged(f"{path}:{number}: not 'LAYER/DATATYPE X1 Y1 X2 Y2': {text}")
            if not all(math.isfinite(v) for v in (x1, y1, x2, y2)):
                raise Unjudged(f"{path}:{number}: not a finite rectangle: {text}")
            if x2 <= x1 or y2 <= y1:
                raise Unjudged(f"{path}:{number}: empty rectangle: {text}")
            index = layout.layer(layer, datatype)
            top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout, top


def read_layout(path, name):
    if not os.path.isfile(path):
        raise Unjudged(f"no layout {path}")
    if path.endswith(".rects"):
        if name:
            raise Unjudged(f"{path} holds one unnamed cell, not {name}")
        return read_rects(path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unjudged(f"{path} can't be read: {error}")
    if name:
        if not layout.has_cell(name):
            raise Unjudged(f"no cell {name} in {path}")
        return layout, layout.cell(name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unjudged(f"{path} has {len(tops)} top cells; name one")
    return layout, layout.cell(tops[0])


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def gaps(metal, wide, space, run):
    """Each gap under `space` beside the wide part, of run over `run` (dbu).

    A gap is the union of the pieces of too small a space that share an edge,
    taken apart for spaces across horizontal edges and across vertical ones,
    so that two gaps meeting at a corner stay two. Its run is its extent
    along the edges that it shares with the wide part.
    """
    pieces = list(metal.space_check(space, False, db.Metrics.Projection).each())
    found = []
    for flat in (True, False):
        mine = [pair for pair in pieces
                if (abs(pair.first.dx()) >= abs(pair.first.dy())) == flat]
        joined = db.Region([pair.polygon(0) for pair in mine]).merged(True, 0)
        for gap in joined.each():
            shared = db.Edges(gap) & wide.edges()
            if shared.is_empty():
                continue
            box = shared.bbox()
            length = box.width() if flat else box.height()
            if length <= run:
                continue
            inside = db.Region(gap)
            least = min(pair.distance() for pair in mine
                        if not (inside & db.Region(pair.polygon(0))).is_empty())
            found.append((least, length, gap.bbox().center()))
    return found


def check(path, name=None):
    values = rule_values()
    layout, top = read_layout(path, name)
    dbu = layout.dbu
    lines = []
    for rule, pair, leave, key_space, key_width, key_run in RULES:
        metal = region(layout, top, pair)
        if metal.is_empty():
            raise Unjudged(f"no shapes on {pair[0]}/{pair[1]} for {rule} in {path}")
        half = int(round(values[key_width] / 2 / dbu))
        own = metal - region(layout, top, leave) if leave else metal
        wide = own.sized(-half).sized(half)
        space = int(round(values[key_space] / dbu))
        run = int(round(values[key_run] / dbu))
        for least, length, centre in gaps(metal, wide, space, run):
            lines.append((rule, least * dbu, length * dbu, centre.x * dbu, centre.y * dbu))
    lines.sort(key=lambda line: (line[0], line[1], line[3], line[4]))
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        lines = check(argv[1], argv[2] if len(argv) == 3 else None)
    except Unjudged as error:
        print(f"spacing: can't judge: {error}", file=sys.stderr)
        return 2
    for rule, least, length, x, y in lines:
        print(f"{rule}: space {least:.3f} um over a run of {length:.3f} um at ({x:.3f}, {y:.3f})")
    print(f"spacing: {len(lines)} violations")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
