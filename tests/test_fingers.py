# ==============================================================================
# test_fingers.py  merging of extracted fingers
# ==============================================================================

from pathlib import Path

import pytest

from orgbal.fingers import merge

CASE = Path(__file__).parent / "cases/fingers_extracted.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:6])] = {name: float(value) for name, value in params.items()}
    return found


def test_swapped_fingers_merge_with_their_junctions():
    text, fingers, count = merge(CASE.read_text())
    assert (fingers, count) == (5, 4)
    merged = devices(text)[("A", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8")]
    assert merged["w"] == 2 and merged["nf"] == 2
    assert merged["ad"] == pytest.approx(0.58) and merged["as"] == pytest.approx(1.16)


def test_other_widths_stay_apart():
    text = merge(CASE.read_text())[0]
    widths = sorted(line.split()[6] for line in text.splitlines() if line.startswith("XM") and " B " in line)
    assert widths == ["w=1", "w=2"]


def test_units_and_wiring_are_kept():
    text = merge(CASE.read_text())[0]
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 2
    assert "C0 A G 1.5e-16" in text
    assert text.index("XM0") < text.index(".ends")
    assert devices(text)[("VDD", "VDD", "VDD", "VDD", "sky130_fd_pr__pfet_01v8")]["as"] == 1200


def test_a_merged_netlist_is_refused():
    with pytest.raises(ValueError):
        merge("X0 A G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2\n")
