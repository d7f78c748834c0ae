# ==============================================================================
# test_floorplan.py  wiring estimates of the level netlists
# ==============================================================================

import re
from pathlib import Path

from orgbal.floorplan import CW_PER_UM, WIRES, plan

ROOT = Path(__file__).resolve().parent.parent

# Level net and the capacitors that stand for it
NETLISTS = {
    "tap":   ("spice/orgbal_afe.spice", ["CwTapA", "CwTapB"]),
    "drive": ("spice/orgbal_selftest.spice", ["CwDrA", "CwDrB"]),
    "gate":  ("spice/orgbal_selftest.spice", ["CwGtA", "CwGtB"]),
    "cmp":   ("spice/orgbal_selftest.spice", ["CwCmpP", "CwCmpN"]),
}


def capacitor_ff(path, name):
    text = (ROOT / path).read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)f\s*$", text, re.M)
    assert match, f"{name} not in {path}"
    return float(match.group(1))


def test_every_wire_has_its_capacitors():
    assert set(NETLISTS) == set(WIRES)


def test_level_netlists_carry_the_floorplan_estimates():
    _, wires = plan()
    for net, (path, names) in NETLISTS.items():
        expected = wires[net][0] * CW_PER_UM
        for name in names:
            assert abs(capacitor_ff(path, name) - expected) < 0.06, (net, name)


def test_a_and_b_wires_are_equal():
    _, wires = plan()
    for net, (path, names) in NETLISTS.items():
        values = {capacitor_ff(path, name) for name in names}
        assert len(values) == 1, net


def test_benches_with_the_taps_carry_the_same_estimates():
    _, wires = plan()
    names = {"tap": ["CWTAPA", "CWTAPB"], "drive": ["CWDRA", "CWDRB"], "gate": ["CWGTA", "CWGTB"]}
    for bench in ["benches/core.sp", "benches/iip3.sp", "benches/model_blocks.sp"]:
        for net, caps in names.items():
            for name in caps:
                assert abs(capacitor_ff(bench, name) - wires[net][0] * CW_PER_UM) < 0.06, (bench, name)
