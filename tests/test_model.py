# ==============================================================================
# test_model.py  known-answer tests of the model fit
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from orgbal import model
from orgbal.measure import MeasureError, measure_ac

CASE = Path(__file__).resolve().parent / "cases" / "model_network"

# Element values of tests/cases/model_network.sp
KNOWN = dict(gin=25e-3, cin=0.5e-12, gm1=21e-3, tau1=8e-12, k=0.9, gm2=70e-3,
             tau2=10e-12, goutp=1 / 160, coutp=0.25e-12, voutp=1.4,
             goutn=1 / 55, coutn=0.7e-12, voutn=1.3)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def swap_columns(path, first, second):
    """Swap the data of two complex vectors, as if the pins were exchanged."""
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines]
    a, b = 1 + 2 * first, 1 + 2 * second
    for fields in rows[1:]:
        fields[a:a + 2], fields[b:b + 2] = fields[b:b + 2], fields[a:a + 2]
    path.write_text("\n".join(" ".join(fields) for fields in rows) + "\n")


# ------------------------------------------------------------------------------
# Known network
# ------------------------------------------------------------------------------

def test_known_network_parameters():
    parameters, quality = model.fit(CASE)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=0.01), name
    assert quality["fit_residual_pct"] < 0.5
    assert quality["reverse_pct"] < 0.01


def test_balance_both_orders():
    balanced = dict(KNOWN, gm1=0.02, goutp=0.005, k=0.8, gm2=0.05, goutn=0.01)
    assert model.balance_db(balanced) == pytest.approx(0.0, abs=1e-9)
    high = dict(balanced, gm1=0.04)
    low = dict(balanced, gm2=0.1)
    assert model.balance_db(high) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.balance_db(low) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_application_gain_closed_form():
    omega = 2 * math.pi * 2.5e9
    p = KNOWN
    outp = p["gm1"] / (1 + 1j * omega * p["tau1"]) / (p["goutp"] + 1j * omega * p["coutp"])
    outn = -p["k"] * p["gm2"] / (1 + 1j * omega * p["tau2"]) / (p["goutn"] + 1j * omega * p["coutn"])
    expected = 20 * math.log10(abs(outp - outn))
    figures = measure_ac(CASE / "app")
    assert figures["gain_2g5_db"] == pytest.approx(expected, abs=0.01)


# ------------------------------------------------------------------------------
# Faults in the runs
# ------------------------------------------------------------------------------

def test_swapped_outputs_fail(case):
    # OUTP and OUTN currents exchanged in the pin drive
    swap_columns(case / "drive_in.txt", 1, 2)
    with pytest.raises(MeasureError, match="wrong sign"):
        model.fit(case)


def test_missing_file_fails(case):
    (case / "drive_p.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model.fit(case)


def test_garbled_line_fails(case):
    path = case / "drive_n.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot be parsed"):
        model.fit(case)


def test_truncated_file_fails(case):
    path = case / "drive_in.txt"
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        model.fit(case)


def test_unfilled_placeholder_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include @HEADER@\n.model m x g=@gin@\n")
    with pytest.raises(MeasureError, match="placeholder"):
        model.fill(deck, {"HEADER": "h.spice"})
