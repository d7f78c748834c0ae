# ==============================================================================
# test_stab.py  known-answer tests of the stab measurement
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from orgbal import measure, stab
from orgbal.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parent.parent


def load_case(folder, case):
    shutil.copy(CASES / f"stab_{case}_1.txt", Path(folder) / "stab1.txt")
    shutil.copy(CASES / f"stab_{case}_2.txt", Path(folder) / "stab2.txt")


def output_reflection(impedance):
    return (impedance - 100) / (impedance + 100)


def case_frequency():
    frequency, _ = stab.read_run(CASES / "stab_unilateral_1.txt")
    return frequency


# ------------------------------------------------------------------------------
# Closed-form mu
# ------------------------------------------------------------------------------

def test_unilateral_mu_is_one_over_s22(tmp_path):
    # S12 = 0, S11 = 0.2 and S22 = 0.5: mu = 1/|S22|, mu' = 1/|S11|
    load_case(tmp_path, "unilateral")
    figures = stab.measure_stab(tmp_path)
    assert figures["mu_min"] == pytest.approx(2.0, rel=1e-4)
    assert figures["mu_prime_min"] == pytest.approx(5.0, rel=1e-4)


def test_negative_input_resistance_is_unstable(tmp_path):
    # -100 ohm on 50 ohm: |S11| = 3, so mu = (1 - 9)/(8 |S22|) = -2
    load_case(tmp_path, "negative")
    figures = stab.measure_stab(tmp_path)
    assert figures["mu_min"] < 1
    assert figures["mu_min"] == pytest.approx(-2.0, rel=1e-4)


def test_scattering_of_known_waves():
    # One point: S = [[0.2, 0.01], [3, 0.5]] with 50 and 100 ohm references
    s = np.array([[0.2, 0.01], [3.0, 0.5]])
    incident = np.eye(2)
    reflected = s @ incident
    root = np.sqrt([50.0, 100.0])[:, None]
    zref = np.array([50.0, 100.0])[:, None]
    voltages = root * (incident + reflected)
    currents = (incident - reflected) * root / zref
    found = stab.scattering(voltages[None], currents[None], (50.0, 100.0))
    assert np.allclose(found[0], s, atol=1e-12)

    mu, mu_prime = stab.mu_factors(found)
    delta = 0.2 * 0.5 - 0.01 * 3.0
    assert mu[0] == pytest.approx((1 - 0.04) / (abs(0.5 - delta * 0.2) + 0.03))
    assert mu_prime[0] == pytest.approx((1 - 0.25) / (abs(0.2 - delta * 0.5) + 0.03))


# ------------------------------------------------------------------------------
# Worst frequency at either end of the sweep
# ------------------------------------------------------------------------------

def test_worst_at_the_top_of_the_sweep(tmp_path):
    # 300 ohm across 1 pF: |S22| rises towards 1 with frequency
    load_case(tmp_path, "shunt_c")
    frequency = case_frequency()
    impedance = 1 / (1 / 300 + 2j * np.pi * frequency * 1e-12)
    expected = 1 / np.abs(output_reflection(impedance))
    figures = stab.measure_stab(tmp_path)
    assert figures["mu_min"] == pytest.approx(expected.min(), rel=1e-4)
    assert figures["mu_min_ghz"] == pytest.approx(20.0)
    assert expected[0] == pytest.approx(2.0, rel=1e-2)


def test_worst_at_the_bottom_of_the_sweep(tmp_path):
    # 300 ohm in series with 1 pF: |S22| falls towards 0.5 with frequency
    load_case(tmp_path, "series_c")
    frequency = case_frequency()
    impedance = 300 + 1 / (2j * np.pi * frequency * 1e-12)
    expected = 1 / np.abs(output_reflection(impedance))
    figures = stab.measure_stab(tmp_path)
    assert figures["mu_min"] == pytest.approx(expected.min(), rel=1e-4)
    assert figures["mu_min_ghz"] == pytest.approx(0.1)
    assert expected[-1] == pytest.approx(2.0, rel=1e-2)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_second_run_fails(tmp_path):
    load_case(tmp_path, "unilateral")
    (tmp_path / "stab2.txt").unlink()
    with pytest.raises(MeasureError, match="stab2.txt: cannot read"):
        stab.measure_stab(tmp_path)


def test_garbled_line_fails(tmp_path):
    load_case(tmp_path, "unilateral")
    path = tmp_path / "stab1.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 6 cannot be parsed"):
        stab.measure_stab(tmp_path)


def test_swapped_runs_fail(tmp_path):
    # The undriven port must show its own termination
    shutil.copy(CASES / "stab_unilateral_2.txt", tmp_path / "stab1.txt")
    shutil.copy(CASES / "stab_unilateral_1.txt", tmp_path / "stab2.txt")
    with pytest.raises(MeasureError, match="termination"):
        stab.measure_stab(tmp_path)


def test_short_sweep_fails(tmp_path):
    load_case(tmp_path, "unilateral")
    for name in ("stab1.txt", "stab2.txt"):
        path = tmp_path / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="does not span"):
        stab.measure_stab(tmp_path)


def test_unequal_sweeps_fail(tmp_path):
    load_case(tmp_path, "unilateral")
    path = tmp_path / "stab2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2] + lines[-1:]) + "\n")
    with pytest.raises(MeasureError, match="different sweeps"):
        stab.measure_stab(tmp_path)


def test_wrong_vectors_fail(tmp_path):
    load_case(tmp_path, "unilateral")
    path = tmp_path / "stab1.txt"
    path.write_text(path.read_text().replace("v(outp,outn)", "v(outp)"))
    with pytest.raises(MeasureError, match="expected"):
        stab.measure_stab(tmp_path)


def test_command_prints_mu(tmp_path):
    load_case(tmp_path, "shunt_c")
    run = subprocess.run([sys.executable, "-m", "orgbal.measure", "stab", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines()[1] == "mu_min_ghz = 20.0000"

    (tmp_path / "stab1.txt").unlink()
    run = subprocess.run([sys.executable, "-m", "orgbal.measure", "stab", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("error: ")


def test_command_in_process(tmp_path, capsys):
    load_case(tmp_path, "negative")
    assert measure.main(["stab", str(tmp_path)]) == 0
    assert "mu_min = -2.0000" in capsys.readouterr().out.splitlines()
