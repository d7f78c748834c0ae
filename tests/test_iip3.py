# ==============================================================================
# test_iip3.py  known-answer tests of the two-tone IIP3 measurement
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from orgbal import iip3
from orgbal.measure import MeasureError

LEVELS = (-35.0, -27.5, -20.0)
F_LOW  = 2.495e9
F_HIGH = 2.505e9

# ngspice's grid: a 10 ps step that starts just after tstart and a shortened
# last step that lands on tstop
STEP   = 10e-12
TIME   = np.append(59.00007e-9 + STEP * np.arange(20100), 260e-9)


# ------------------------------------------------------------------------------
# Records in the wrdata layout
# ------------------------------------------------------------------------------

def tone_amplitude(level_dbm):
    """Peak open-circuit amplitude of one tone of this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def write_record(path, source, pin, current, outp, outn, time=TIME,
                 names=iip3.NAMES):
    header = " ".join(f"{name:<17}" for name in ("time", *names))
    columns = np.column_stack([time, source, pin, current, outp, outn])
    np.savetxt(path, columns, fmt="% .10e", delimiter=" ", newline=" \n",
               header=header, comments="")


def two_tone(level_dbm, time=TIME, high_db=0.0):
    amplitude = tone_amplitude(level_dbm)
    return amplitude * (np.sin(2 * np.pi * F_LOW * time)
                        + 10 ** (high_db / 20) * np.sin(2 * np.pi * F_HIGH * time))


def write_levels(folder, output, levels=LEVELS, port_ohm=50.0, time=TIME,
                 high_db=0.0):
    """One record per level. output(pin, time, level) gives (outp, outn).

    The pin sees a matched 50 ohm input, so it carries half the source.
    """
    for record, level in zip(iip3.RECORDS, levels):
        source = two_tone(level, time, high_db)
        pin = source * 50 / (port_ohm + 50)
        current = (source - pin) / port_ohm
        outp, outn = output(pin, time, level)
        write_record(Path(folder) / record, source, pin, current, outp, outn,
                     time)


def cubic(a1, a3, share=0.5):
    """Differential y = a1 x + a3 x^3, split unequally between the outputs,
    with OUTN's part linear and both outputs on their own bias."""
    def output(pin, time, level):
        differential = a1 * pin + a3 * pin ** 3
        outn = -share * a1 * pin
        return 1.43 + differential + outn, 1.33 + outn
    return output


def cubic_iip3_dbm(a1, a3):
    """Closed form: the pin amplitude sqrt(4/3 |a1/a3|) is half the source's."""
    return 10 * math.log10((2 * math.sqrt(4 / 3 * abs(a1 / a3))) ** 2
                           / (8 * 50) / 1e-3)


def products(gain, low, high, power=3):
    """Tones times gain and IM3 products of amplitude low*A^power and
    high*A^power, A being the pin amplitude per tone."""
    def output(pin, time, level):
        amplitude = tone_amplitude(level) / 2
        im3 = amplitude ** power * (
            low * np.cos(2 * np.pi * (2 * F_LOW - F_HIGH) * time)
            + high * np.cos(2 * np.pi * (2 * F_HIGH - F_LOW) * time))
        return 1.4 + gain * pin / 2 + im3, 1.3 - gain * pin / 2
    return output


def products_iip3_dbm(gain, coefficient):
    return 10 * math.log10((2 * math.sqrt(gain / coefficient)) ** 2
                           / (8 * 50) / 1e-3)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [-10.0, 10.0])
def test_cubic_gives_closed_form(tmp_path, a3):
    write_levels(tmp_path, cubic(6.0, a3))
    figures = iip3.measure_iip3(tmp_path)
    expected = cubic_iip3_dbm(6.0, a3)
    assert expected == pytest.approx(9.03, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["iip3_high_dbm"] == pytest.approx(expected, abs=0.1)
    for number in (1, 2, 3):
        assert figures[f"iip3_{number}_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_slope_low"] == pytest.approx(3.0, abs=0.02)
    assert figures["fund_slope_low"] == pytest.approx(1.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6.0), abs=0.05)


def test_levels_are_available_power_per_tone(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0))
    figures = iip3.measure_iip3(tmp_path)
    for number, level in enumerate(LEVELS, start=1):
        assert figures[f"level_{number}_dbm"] == pytest.approx(level, abs=1e-3)


def test_uses_the_differential_output(tmp_path):
    # OUTN is linear and takes half the gain, so OUTP alone would read 3 dB
    # lower and the sum of the outputs would hold no tone at all
    write_levels(tmp_path, cubic(6.0, -10.0, share=0.5))
    assert iip3.measure_iip3(tmp_path)["iip3_dbm"] == pytest.approx(
        cubic_iip3_dbm(6.0, -10.0), abs=0.1)


def test_records_in_any_order(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0), levels=LEVELS[::-1])
    figures = iip3.measure_iip3(tmp_path)
    assert figures["level_1_dbm"] == pytest.approx(-35.0, abs=1e-3)
    assert figures["level_3_dbm"] == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("low, high", [(40.0, 10.0), (10.0, 40.0)])
def test_worse_side_either_order(tmp_path, low, high):
    write_levels(tmp_path, products(6.0, low, high))
    figures = iip3.measure_iip3(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(products_iip3_dbm(6.0, low), abs=0.02)
    assert figures["iip3_high_dbm"] == pytest.approx(products_iip3_dbm(6.0, high), abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(products_iip3_dbm(6.0, 40.0), abs=0.02)
    assert figures["iip3_2_dbm"] == pytest.approx(products_iip3_dbm(6.0, 40.0), abs=0.02)


# ------------------------------------------------------------------------------
# Slope and floor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("power, coefficient", [(2, 1.0), (5, 2e3)])
def test_slope_far_from_three_fails(tmp_path, power, coefficient):
    write_levels(tmp_path, products(6.0, coefficient, coefficient, power))
    with pytest.raises(MeasureError, match=f"rises {power:.2f} dB per dB"):
        iip3.measure_iip3(tmp_path)


def test_fifth_order_device_fails(tmp_path):
    def output(pin, time, level):
        return 1.4 + 6.0 * pin - 3e4 * pin ** 5, np.full(len(time), 1.3)
    write_levels(tmp_path, output)
    with pytest.raises(MeasureError, match="rises 5.0"):
        iip3.measure_iip3(tmp_path)


def test_no_nonlinearity_fails(tmp_path):
    write_levels(tmp_path, cubic(6.0, 0.0))
    with pytest.raises(MeasureError, match="above the floor"):
        iip3.measure_iip3(tmp_path)


def noisy(a3, sigma):
    generator = np.random.default_rng(7)
    def output(pin, time, level):
        outp, outn = cubic(6.0, a3)(pin, time, level)
        return outp + generator.normal(0, sigma, len(time)), outn
    return output


def test_im3_near_noise_floor_fails(tmp_path):
    # IM3 at -35 dBm is about as large as the noise in one bin
    write_levels(tmp_path, noisy(-0.1, 1e-6))
    with pytest.raises(MeasureError, match=r"iip3_1.txt: IM3 .* above the floor"):
        iip3.measure_iip3(tmp_path)


def test_im3_clear_of_noise_floor_passes(tmp_path):
    # about 40 dB from the floor at -35 dBm
    write_levels(tmp_path, noisy(-10.0, 1e-6))
    figures = iip3.measure_iip3(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(6.0, -10.0), abs=0.1)
    assert 30 < figures["floor_margin_db"] < 50


# ------------------------------------------------------------------------------
# Faults of the records
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0))
    (tmp_path / "iip3_2.txt").unlink()
    with pytest.raises(MeasureError, match="iip3_2.txt: cannot read"):
        iip3.measure_iip3(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("e-0", "e-0x", 1), "cannot be parsed"),
    (lambda line: line.rsplit(None, 1)[0], "columns"),
    (lambda line: "Warning: timestep too small", "columns"),
    (lambda line: line.replace(line.split()[4], "nan"), "not finite"),
])
def test_garbled_line_fails(tmp_path, change, message):
    write_levels(tmp_path, cubic(6.0, -10.0))
    path = tmp_path / "iip3_3.txt"
    lines = path.read_text().splitlines()
    lines[5000] = change(lines[5000])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        iip3.measure_iip3(tmp_path)


def test_wrong_vectors_fail(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0))
    source = two_tone(-35.0)
    names = ("v(src)", "v(rfin)", "i(v.xport.vsense)", "v(outn)", "v(outp)")
    write_record(tmp_path / "iip3_1.txt", source, source / 2, source / 100,
                 source, source, names=names)
    with pytest.raises(MeasureError, match="expected v\\(src\\)"):
        iip3.measure_iip3(tmp_path)


def test_short_record_fails(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0), time=TIME[TIME > 80e-9])
    with pytest.raises(MeasureError, match="shorter than the 200 ns window"):
        iip3.measure_iip3(tmp_path)


def test_unsettled_window_fails(tmp_path):
    time = np.arange(0, 200e-9 + STEP / 2, STEP)
    write_levels(tmp_path, cubic(6.0, -10.0), time=time)
    with pytest.raises(MeasureError, match="before 60 ns of settling"):
        iip3.measure_iip3(tmp_path)


def test_coarse_step_fails(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0), time=TIME[::2])
    with pytest.raises(MeasureError, match="time step of 20.000 ps"):
        iip3.measure_iip3(tmp_path)


def test_wrong_port_fails(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0), port_ohm=75.0)
    with pytest.raises(MeasureError, match="port impedance"):
        iip3.measure_iip3(tmp_path)


def test_unequal_tones_fail(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0), high_db=0.5)
    with pytest.raises(MeasureError, match="source tones differ by \\+0.500 dB"):
        iip3.measure_iip3(tmp_path)


def test_repeated_level_fails(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0), levels=(-35.0, -20.0, -20.0))
    with pytest.raises(MeasureError, match="share an input level"):
        iip3.measure_iip3(tmp_path)


def test_narrow_span_fails(tmp_path):
    write_levels(tmp_path, cubic(6.0, -10.0), levels=(-35.0, -31.0, -27.0))
    with pytest.raises(MeasureError, match="span 8.00 dB"):
        iip3.measure_iip3(tmp_path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys):
    write_levels(tmp_path, cubic(6.0, -10.0))
    assert iip3.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(cubic_iip3_dbm(6.0, -10.0), abs=0.1)


def test_command_fails_on_missing_folder(tmp_path, capsys):
    assert iip3.main([str(tmp_path / "none")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert iip3.main([]) == 2
