# ==============================================================================
# floorplan.py  block placement and wiring estimates of orgbal
# ==============================================================================
"""Place the drawn blocks, measure the wires between their ports and give
each wire's capacitance for the level netlists.

Run from the project root after make layout:
python3 -m orgbal.floorplan [--picture doc/floorplan.png]
"""

import argparse
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/layout"

# Metal3 or metal4 at 0.4 um over the substrate, from Magic's extraction of
# a 100 um line of each: 0.087 and 0.077 fF/um. The larger is used.
CW_PER_UM = 0.087
GAP       = 3.0

# name: x, y of the cell origin, and whether x and y are mirrored. From the
# top: the balun core with its outputs facing down, the tap amplifier pair
# with its outputs facing down, the two dividers side by side with their
# outputs at the centre line, the detector pair and the comparator. A lies
# left of the centre line and B right.
PLACEMENT = {
    "balun_core":    (-9.0, 209.1, False, True),
    "tap_amp_pair":  ( 0.0,  97.5, False, True),
    "cap_div_a":     (-3.0,  30.6, True,  True),
    "cap_div_b":     ( 3.0,  30.6, False, True),
    "peak_det_pair": ( 0.0, -17.1, False, False),
    "sa_comp":       ( 0.0, -86.9, False, False),
}
CELL = {"cap_div_a": "cap_div", "cap_div_b": "cap_div"}

# Level net: the A and B wires, each from one port to another
WIRES = {
    "tap":   [("balun_core", "OUTP", "tap_amp_pair", "INA"),
              ("balun_core", "OUTN", "tap_amp_pair", "INB")],
    "drive": [("tap_amp_pair", "OUTA", "cap_div_a", "IN"),
              ("tap_amp_pair", "OUTB", "cap_div_b", "IN")],
    "gate":  [("cap_div_a", "OUT", "peak_det_pair", "INA"),
              ("cap_div_b", "OUT", "peak_det_pair", "INB")],
    "cmp":   [("peak_det_pair", "OUTA", "sa_comp", "INP"),
              ("peak_det_pair", "OUTB", "sa_comp", "INN")],
}


def read_cell(cell):
    """Bounding box and port label positions of a built layout, in um."""
    import klayout.db as db
    path = LAYOUT / f"{cell}.gds"
    if not path.is_file():
        sys.exit(f"floorplan: no layout {path}; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    ports = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                ports.setdefault(shape.text.string, (shape.text.x * layout.dbu,
                                                     shape.text.y * layout.dbu))
    box = top.dbbox()
    return (box.left, box.bottom, box.right, box.top), ports


def place(name, point):
    x0, y0, flip_x, flip_y = PLACEMENT[name]
    x, y = point
    return (x0 + (-x if flip_x else x), y0 + (-y if flip_y else y))


def placed_box(name, box):
    corners = [place(name, (box[0], box[1])), place(name, (box[2], box[3]))]
    xs = sorted(c[0] for c in corners)
    ys = sorted(c[1] for c in corners)
    return (xs[0], ys[0], xs[1], ys[1])


def plan():
    cells = {name: read_cell(CELL.get(name, name)) for name in PLACEMENT}
    boxes = {name: placed_box(name, cells[name][0]) for name in PLACEMENT}
    wires = {}
    for net, pair in WIRES.items():
        lengths = []
        for block_a, port_a, block_b, port_b in pair:
            ax, ay = place(block_a, cells[block_a][1][port_a])
            bx, by = place(block_b, cells[block_b][1][port_b])
            lengths.append((abs(ax - bx) + abs(ay - by), (ax, ay), (bx, by)))
        # the shorter path takes a detour, so that A and B stay equal
        length = max(item[0] for item in lengths)
        wires[net] = (length, [item[1:] for item in lengths])
    return boxes, wires


def overlaps(boxes):
    names = list(boxes)
    found = []
    margin = GAP - 0.05
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            p, q = boxes[a], boxes[b]
            if (p[0] < q[2] + margin and q[0] < p[2] + margin
                    and p[1] < q[3] + margin and q[1] < p[3] + margin):
                found.append((a, b))
    return found


def picture(boxes, wires, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    fig, axis = plt.subplots(figsize=(5.5, 7.5))
    for name, (x0, y0, x1, y1) in boxes.items():
        axis.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, lw=1.0))
        axis.text((x0 + x1) / 2, (y0 + y1) / 2, name.replace("_", " "),
                  ha="center", va="center", fontsize=7)
    for net, (length, paths) in wires.items():
        for (ax, ay), (bx, by) in paths:
            axis.plot([ax, bx, bx], [ay, ay, by], lw=1.2)
        (ax, ay), _ = paths[0]
        axis.annotate(f"{net} {length:.0f} um", (ax, ay), fontsize=6,
                      xytext=(3, 3), textcoords="offset points")
    axis.set_aspect("equal")
    axis.autoscale()
    axis.set_xlabel("um")
    axis.set_ylabel("um")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    print(f"floorplan: wrote {path}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--picture", help="write the floorplan as a PNG")
    args = parser.parse_args(argv[1:])

    boxes, wires = plan()
    clash = overlaps(boxes)
    if clash:
        sys.exit(f"floorplan: blocks closer than {GAP} um: {clash}")
    print(f"{'wire':8s} {'length um':>10s} {'Cw fF':>7s}")
    for net, (length, _) in wires.items():
        print(f"{net:8s} {length:10.1f} {length * CW_PER_UM:7.1f}")
    if args.picture:
        picture(boxes, wires, args.picture)


if __name__ == "__main__":
    main(sys.argv)
