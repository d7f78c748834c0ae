# ==============================================================================
# test_gateres.py  hand-worked gate resistance of the core rows
# ==============================================================================

import re

import pytest

from conftest import ROOT
from orgbal import gateres

NOM = gateres.KIT["nom"]


def test_finger_contacted_at_one_end():
    # 48.2 * (5 / 0.15) / 3 + 48.2 * 0.11 / 0.15 + 145.28 + 9.3
    assert gateres.finger_resistance(5.0, 0.15, NOM) == pytest.approx(725.48, abs=0.01)


def test_finger_contacted_at_both_ends():
    # 48.2 * (5 / 0.15) / 12 + (35.35 + 145.28 + 9.3) / 2
    assert gateres.finger_resistance(5.0, 0.15, NOM, ends=2) == pytest.approx(228.85, abs=0.01)


def test_single_tap_strap_is_band_and_pad():
    # 1.0 um of band at 0.32 um plus 0.145 um of strap at 0.71 um
    expected = 0.125 * (1.0 / 0.32 + 0.145 / 0.71)
    assert gateres.strap_resistance([1.145], NOM) == pytest.approx(expected)


def test_doubled_strap_single_tap():
    # metal2 band at 0.32 um, then 0.145 um of metal1 (0.71 um) beside metal2 (0.32 um)
    sheet = 1 / (0.71 / 0.125 + 0.32 / 0.125)
    expected = 0.125 / 0.32 * 1.0 + sheet * 0.145
    assert gateres.strap_resistance([1.145], NOM, doubled=True) == pytest.approx(expected)


def test_via_row_of_the_m2_strap():
    # 52 gates at 0.48 um with 0.165 um of bar each side, less the via1 helper's
    # 0.03 um insets: 77 cuts counted in the drawn layout
    assert gateres.via_cuts(51 * 0.48 + 0.33 - 0.06) == 77
    assert gateres.via_cuts(0.26) == 1


def test_both_end_row_at_typical():
    kit = gateres.figures("nom", 27.0)
    share = gateres.gate_resistance(gateres.DEVICES["M2"], kit)
    # fingers 228.85 ohm / 52 in parallel, counted once for both straps
    assert share.finger == pytest.approx(228.85 / 52, abs=0.01)
    assert share.total == pytest.approx(5.5, abs=0.1)


def test_both_ends_beat_one_end_on_the_same_row():
    kit = gateres.figures("nom", 27.0)
    both = dict(gateres.DEVICES["M2"])
    one = dict(both, ends=1)
    assert gateres.gate_resistance(both, kit).total < gateres.gate_resistance(one, kit).total / 2


def test_equal_sides_halve_the_total():
    device = {"w": 5.0, "l": 0.15, "nf": 2, "column_top": 0.0, "column_bottom": 0.0}
    share = gateres.gate_resistance(device, NOM)
    top = gateres.side_shares([1], 0.0, 5.0, 0.15, NOM).total
    bottom = gateres.side_shares([2], 0.0, 5.0, 0.15, NOM).total
    assert share.total == pytest.approx(top * bottom / (top + bottom))


def test_m1_at_typical():
    kit = gateres.figures("nom", 27.0)
    assert gateres.gate_resistance(gateres.DEVICES["M1"], kit).total == pytest.approx(58.7, abs=0.1)


def test_contacts_follow_their_reference_temperature():
    kit = gateres.figures("nom", 130.0)
    assert kit["licon"] == pytest.approx(145.28 * (1 + 1.249e-3 * 100))
    assert kit["poly"] == pytest.approx(48.2 * (1 + 8.916e-4 * 103))


def test_missing_input_fails():
    device = dict(gateres.DEVICES["M2"])
    del device["column_top"]
    with pytest.raises(gateres.GateError, match="column_top"):
        gateres.gate_resistance(device, NOM)
    kit = dict(NOM)
    kit["licon"] = None
    with pytest.raises(gateres.GateError, match="licon"):
        gateres.finger_resistance(5.0, 0.15, kit)
    with pytest.raises(gateres.GateError):
        gateres.figures("fast")
    with pytest.raises(gateres.GateError, match="not 3"):
        gateres.gate_resistance(dict(gateres.DEVICES["M2"], ends=3), NOM)


def test_sizes_follow_the_layout_script():
    script = (ROOT / "layout" / "balun_core.tcl").read_text()
    sizes = dict(re.findall(r"^set (m[12]_(?:w|nf))\s+(\S+)", script, re.M))
    rows = {cell: proc for proc, cell in
            re.findall(r"^set g \[(mos_row\S*) \$top \$\{top\}_(m1|m1c|m2|m2c) ", script, re.M)}
    assert len(rows) == 4
    for name, prefix in (("M1", "m1"), ("M1C", "m1"), ("M2", "m2"), ("M2C", "m2")):
        assert gateres.DEVICES[name]["w"] == float(sizes[prefix + "_w"])
        assert gateres.DEVICES[name]["nf"] == int(sizes[prefix + "_nf"])
        ends = 2 if rows[name.lower()] == "mos_row_both_ends" else 1
        assert gateres.DEVICES[name]["ends"] == ends
