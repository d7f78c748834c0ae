# ==============================================================================
# gateres.py  gate resistance of the drawn core devices
# ==============================================================================
"""Effective gate resistance of the strapped MOS rows of layout/draw.tcl.

A row drawn by mos_row has nf live fingers contacted at one end each, odd
fingers on the top strap and even ones on the bottom strap, because the kit's
generator interleaves the poly contacts below 0.26 um. Each strap is fed by
one via1 from a metal2 column left of the row. A row drawn by
mos_row_both_ends has every finger contacted at both ends and no dummies, and
each metal1 strap carries a metal2 strap on a row of via1 cuts that runs into
the column. The column meets the gate net at a tap. The resistances are
lumped to the one series resistor that makes the same noise when every
finger carries the same gate current.
"""

import sys
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
# Sheets in ohm/sq, contacts in ohm per cut, by resistor corner. Poly is the
# kit's sw_rp1, as its ngspice poly resistor uses it. The contacts and metals
# are rcp1, rcl1, rcvia, rm1 and rm2 of the kit's rescap corner sets.
KIT = {
    "nom":  {"poly": 48.2, "licon": 145.28, "mcon": 9.30,  "via1": 4.50,
             "metal1": 0.125, "metal2": 0.125},
    "low":  {"poly": 42.1, "licon": 61.28,  "mcon": 3.91,  "via1": 2.75,
             "metal1": 0.111, "metal2": 0.111},
    "high": {"poly": 55.6, "licon": 213.88, "mcon": 18.61, "via1": 11.85,
             "metal1": 0.139, "metal2": 0.139},
}

# First-order coefficients (1/K) and reference temperatures of the kit's
# resistor models
TC1 = {"poly": 8.916e-4, "licon": 1.249e-3, "mcon": 1.067e-3,
       "via1": 1.081e-3, "metal1": 3.179e-3, "metal2": 3.161e-3}
TREF = {"poly": 27.0, "licon": 30.0, "mcon": 30.0,
        "via1": 30.0, "metal1": 30.0, "metal2": 30.0}

# ------------------------------------------------------------------------------
# Row geometry of draw.tcl and the kit generator (um)
# ------------------------------------------------------------------------------
PITCH        = 0.48    # finger pitch below 0.26 um
NECK         = 0.11    # gate edge to the poly pad
COLUMN_GAP   = 0.83    # column centre to the first stripe
BAND_WIDTH   = 0.32    # metal1 band from the column to the straps
STRAP_WIDTH  = 0.71    # metal1 strap over the poly pads
PAD_HALF     = 0.145   # half metal1 pad of a finger
COLUMN_WIDTH = 0.60    # metal2 column
PAD_BAR      = 0.165   # pad bar beyond the outer gate edges
CUT_PITCH    = 0.32    # via1 cut and space
CUT_BORDER   = 0.055   # via1 cut inset from the via area
CUT_SPACE    = 0.17

# Column lengths from the tap to each strap, measured on
# build/layout/balun_core.gds. ends is 2 for a row of mos_row_both_ends.
DEVICES = {
    "M1":  {"w": 5.0, "l": 0.15, "nf": 13, "ends": 1, "column_top": 0.0,  "column_bottom": 5.08},
    "M1C": {"w": 5.0, "l": 0.15, "nf": 13, "ends": 1, "column_top": 4.06, "column_bottom": 10.48},
    "M2":  {"w": 5.0, "l": 0.15, "nf": 52, "ends": 2, "column_top": 8.21, "column_bottom": 1.79},
    "M2C": {"w": 5.0, "l": 0.15, "nf": 52, "ends": 2, "column_top": 4.06, "column_bottom": 10.48},
}


class GateError(ValueError):
    pass


@dataclass
class Share:
    finger: float
    strap: float
    via: float
    column: float

    @property
    def total(self):
        return self.finger + self.strap + self.via + self.column


def figures(corner="nom", temp=27.0):
    if corner not in KIT:
        raise GateError(f"no kit figures for resistor corner {corner!r}")
    return {name: value * (1.0 + TC1[name] * (temp - TREF[name]))
            for name, value in KIT[corner].items()}


def require(values, names):
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise GateError("missing " + ", ".join(missing))


# ------------------------------------------------------------------------------
# One finger, one strap, one device
# ------------------------------------------------------------------------------

def finger_resistance(w, l, kit, ends=1):
    """Distributed poly plus neck, licon and mcon of one finger."""
    require(kit, ("poly", "licon", "mcon"))
    if ends not in (1, 2):
        raise GateError(f"a finger is contacted at one end or both, not {ends}")
    distributed = kit["poly"] * (w / l) / (3.0 if ends == 1 else 12.0)
    contact = kit["poly"] * NECK / l + kit["licon"] + kit["mcon"]
    return distributed + contact / ends


def strap_resistance(positions, kit, doubled=False):
    """Strap fed at x = 0 with equal currents drawn at positions.

    A doubled strap is metal1 with metal2 on top along its length, and its
    band to the column is metal2 alone.
    """
    require(kit, ("metal1", "metal2"))
    taps = sorted(positions)
    count = len(taps)
    band = max(taps[0] - PAD_HALF, 0.0)
    if doubled:
        band_sheet = kit["metal2"] / BAND_WIDTH
        sheet = 1.0 / (STRAP_WIDTH / kit["metal1"] + BAND_WIDTH / kit["metal2"])
    else:
        band_sheet = kit["metal1"] / BAND_WIDTH
        sheet = kit["metal1"] / STRAP_WIDTH
    total = band * band_sheet + (taps[0] - band) * sheet
    for k in range(1, count):
        share = (count - k) / count
        total += (taps[k] - taps[k - 1]) * sheet * share ** 2
    return total


def via_cuts(length):
    """via1 cuts that Magic places along a via area of this length (um)."""
    return max(int((length - 2 * CUT_BORDER + CUT_SPACE) // CUT_PITCH), 1)


def side_shares(fingers, column, w, l, kit):
    positions = [COLUMN_GAP + (i + 0.5) * PITCH for i in fingers]
    return Share(finger=finger_resistance(w, l, kit) / len(fingers),
                 strap=strap_resistance(positions, kit),
                 via=kit["via1"],
                 column=kit["metal2"] * column / COLUMN_WIDTH)


def both_side_shares(nf, column, w, l, kit):
    """One strap of a row contacted at both ends, feeding every finger."""
    positions = [COLUMN_GAP + (i + 0.5) * PITCH for i in range(nf)]
    bar = (nf - 1) * PITCH + 2 * PAD_BAR
    return Share(finger=finger_resistance(w, l, kit, ends=2) / nf,
                 strap=strap_resistance(positions, kit, doubled=True),
                 via=kit["via1"] / via_cuts(bar - 0.06),
                 column=kit["metal2"] * column / COLUMN_WIDTH)


def gate_resistance(device, kit):
    """Shares of the two straps in parallel, each scaled by its weight."""
    require(device, ("w", "l", "nf", "column_top", "column_bottom"))
    require(kit, ("poly", "licon", "mcon", "via1", "metal1", "metal2"))
    ends = device.get("ends", 1)
    if ends == 2:
        # Both straps feed every finger, whose two ends are taken as one
        # node, so the finger share is counted once.
        top = both_side_shares(device["nf"], device["column_top"],
                               device["w"], device["l"], kit)
        bottom = both_side_shares(device["nf"], device["column_bottom"],
                                  device["w"], device["l"], kit)
        finger = top.finger
        top.finger = bottom.finger = 0.0
    elif ends == 1:
        live = range(1, device["nf"] + 1)
        top = side_shares([i for i in live if i % 2], device["column_top"],
                          device["w"], device["l"], kit)
        bottom = side_shares([i for i in live if not i % 2], device["column_bottom"],
                             device["w"], device["l"], kit)
        finger = 0.0
    else:
        raise GateError(f"a row is contacted at one end or both, not {ends}")

    # A parallel pair splits its noise by conductance, so each share is
    # weighted by the square of its side's current fraction.
    weight_top = bottom.total / (top.total + bottom.total)
    weight_bottom = 1.0 - weight_top
    share = Share(*(weight_top ** 2 * a + weight_bottom ** 2 * b
                    for a, b in zip((top.finger, top.strap, top.via, top.column),
                                    (bottom.finger, bottom.strap, bottom.via, bottom.column))))
    share.finger += finger
    return share


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    corner = argv[0] if argv else "nom"
    temp = float(argv[1]) if len(argv) > 1 else 27.0
    kit = figures(corner, temp)
    print(f"{'device':8s}{'finger':>9s}{'strap':>9s}{'via1':>9s}{'column':>9s}{'total':>9s}   ohm, {corner}, {temp:g} C")
    for name, device in DEVICES.items():
        share = gate_resistance(device, kit)
        print(f"{name:8s}{share.finger:9.2f}{share.strap:9.2f}{share.via:9.2f}{share.column:9.2f}{share.total:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
