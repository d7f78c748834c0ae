# ==============================================================================
# test_measure.py  known-answer tests of the bench measurements
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from orgbal import measure
from orgbal.measure import MeasureError

CASES     = Path(__file__).resolve().parent / "cases"
ROOT      = CASES.parent.parent
BOLTZMANN = 1.380649e-23
TONE      = 2.5e9
PERIOD    = 1 / TONE

# Sweep past the band on both sides, 25 MHz steps
SWEEP     = np.linspace(2.2e9, 2.8e9, 25)
BAND      = (SWEEP >= 2.3e9 - 1) & (SWEEP <= 2.7e9 + 1)
AC_NAMES  = ["v(src)", "v(rfin)", "i(v.xport.vsense)", "v(outp)", "v(outn)"]


# ------------------------------------------------------------------------------
# Writers in the wrdata layout
# ------------------------------------------------------------------------------

def write_wrdata(path, scale, axis, vectors, names, names_twice=True):
    complex_values = np.iscomplexobj(np.asarray(vectors))
    header = [scale]
    for name in names:
        header += [name, name] if complex_values and names_twice else [name]
    lines = [" ".join(f"{name:<15}" for name in header)]
    for row in range(len(axis)):
        fields = [axis[row]]
        for vector in vectors:
            if complex_values:
                fields += [vector[row].real, vector[row].imag]
            else:
                fields.append(vector[row])
        lines.append(" ".join(f"{value: .8e}" for value in fields) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def write_ac(folder, gain_p, gain_n, input_ohm=50.0, port_ohm=50.0,
             frequency=SWEEP, names_twice=True):
    """Port, pin and outputs for a 1 V source behind port_ohm."""
    shape = np.ones(len(frequency))
    source = shape * (1 + 0j)
    current = source / (port_ohm + input_ohm * shape)
    pin = current * input_ohm
    vectors = [source, pin, current, gain_p * pin, gain_n * pin]
    write_wrdata(Path(folder) / "ac.txt", "frequency", frequency, vectors,
                 AC_NAMES, names_twice)


def write_noise(folder, inoise, frequency=SWEEP, port_ohm=50.0,
                names=("inoise_spectrum", "onoise_spectrum"), ac_frequency=SWEEP):
    write_ac(folder, 3.4, -3.4, port_ohm=port_ohm, frequency=ac_frequency)
    inoise = np.ones(len(frequency)) * inoise
    write_wrdata(Path(folder) / "noise.txt", "frequency", frequency,
                 [inoise, inoise / 2], names)


def band_profile(low_end, high_end):
    """Linear in frequency through the two band-edge values."""
    return low_end + (high_end - low_end) * (SWEEP - 2.3e9) / 0.4e9


def copy_case(folder, case, name):
    shutil.copy(CASES / case, Path(folder) / name)


def johnson(kelvin, ohm=50.0):
    return math.sqrt(4 * BOLTZMANN * kelvin * ohm)


# ------------------------------------------------------------------------------
# ac: gain, balance and match
# ------------------------------------------------------------------------------

def test_ideal_balun(tmp_path):
    write_ac(tmp_path, 3.4, -3.4)
    figures = measure.measure_ac(tmp_path)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(6.8), abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(16.65, abs=0.005)
    assert figures["imb_worst_db"] == pytest.approx(0, abs=1e-6)
    assert figures["phase_worst_deg"] == pytest.approx(0, abs=1e-6)
    assert figures["s11_max_db"] < -100
    assert figures["port_dev_max_pct"] == pytest.approx(0, abs=1e-6)


def test_header_with_single_names(tmp_path):
    write_ac(tmp_path, 3.4, -3.4, names_twice=False)
    assert measure.measure_ac(tmp_path)["gain_min_db"] == pytest.approx(16.6502, abs=1e-3)


def test_known_imbalance_and_phase(tmp_path):
    gain_p = 3.4 * 10 ** (0.5 / 20) * np.exp(1j * math.radians(4))
    write_ac(tmp_path, gain_p, -3.4)
    figures = measure.measure_ac(tmp_path)
    assert figures["imb_worst_db"] == pytest.approx(0.5, abs=1e-4)
    assert figures["phase_worst_deg"] == pytest.approx(4.0, abs=1e-4)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(abs(gain_p + 3.4)), abs=1e-4)


@pytest.mark.parametrize("low_end, high_end, worst", [
    (0.2, -0.7, -0.7),
    (-0.7, 0.2, -0.7),
    (-0.2, 0.7, 0.7),
    (0.7, -0.2, 0.7),
])
def test_imbalance_worst_either_band_end(tmp_path, low_end, high_end, worst):
    # the profile runs on past the band to larger values, which must be ignored
    gain_p = 3.4 * 10 ** (band_profile(low_end, high_end) / 20)
    write_ac(tmp_path, gain_p, -3.4)
    assert measure.measure_ac(tmp_path)["imb_worst_db"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("low_end, high_end, worst", [
    (0.2, -0.7, -0.7),
    (-0.7, 0.2, -0.7),
    (-0.2, 0.7, 0.7),
    (0.7, -0.2, 0.7),
])
def test_phase_worst_either_band_end(tmp_path, low_end, high_end, worst):
    gain_p = 3.4 * np.exp(1j * np.radians(band_profile(low_end, high_end)))
    write_ac(tmp_path, gain_p, -3.4)
    assert measure.measure_ac(tmp_path)["phase_worst_deg"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("low_end, high_end", [(15.0, 13.0), (13.0, 15.0)])
def test_gain_minimum_either_band_end(tmp_path, low_end, high_end):
    each = 10 ** (band_profile(low_end, high_end) / 20) / 2
    write_ac(tmp_path, each, -each)
    figures = measure.measure_ac(tmp_path)
    assert figures["gain_min_db"] == pytest.approx(13.0, abs=1e-4)
    assert figures["gain_2g5_db"] == pytest.approx(14.0, abs=1e-4)


@pytest.mark.parametrize("input_ohm, s11_db", [
    (75.0, -13.98),
    (100.0, -9.54),
    (25.0, -9.54),
])
def test_s11_known_input_impedance(tmp_path, input_ohm, s11_db):
    write_ac(tmp_path, 3.4, -3.4, input_ohm=input_ohm)
    figures = measure.measure_ac(tmp_path)
    assert figures["s11_max_db"] == pytest.approx(s11_db, abs=0.005)
    assert figures["s11_2g5_db"] == pytest.approx(s11_db, abs=0.005)


@pytest.mark.parametrize("low_end, high_end", [(60.0, 100.0), (100.0, 60.0)])
def test_s11_worst_either_band_end(tmp_path, low_end, high_end):
    write_ac(tmp_path, 3.4, -3.4, input_ohm=band_profile(low_end, high_end))
    assert measure.measure_ac(tmp_path)["s11_max_db"] == pytest.approx(-9.5424, abs=1e-3)


def test_ngspice_balun_case(tmp_path):
    copy_case(tmp_path, "controlled_balun_ac.txt", "ac.txt")
    figures = measure.measure_ac(tmp_path)

    # OUTN pole of 1 kohm and 5.8946 fF, 0.2 pF across the 50 ohm input
    frequency = SWEEP[BAND]
    pole = 1 / (2 * math.pi * 1e3 * 5.8946e-15)
    gain_n = -3.4 / (1 + 1j * frequency / pole)
    x = 2 * math.pi * 2.7e9 * 0.2e-12 * 50
    assert figures["gain_min_db"] == pytest.approx(np.min(20 * np.log10(np.abs(3.4 - gain_n))), abs=1e-3)
    assert figures["imb_worst_db"] == pytest.approx(10 * math.log10(1 + (2.7e9 / pole) ** 2), abs=1e-3)
    assert figures["phase_worst_deg"] == pytest.approx(math.degrees(math.atan(2.7e9 / pole)), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(x / math.sqrt(4 + x * x)), abs=1e-3)


# ------------------------------------------------------------------------------
# ac: faults that must fail
# ------------------------------------------------------------------------------

def test_swapped_outputs_fail(tmp_path):
    write_ac(tmp_path, -3.4, 3.4)
    with pytest.raises(MeasureError, match="OUTP"):
        measure.measure_ac(tmp_path)


def test_swapped_outputs_fail_on_ngspice_case(tmp_path):
    lines = (CASES / "controlled_balun_ac.txt").read_text().splitlines()
    swapped = []
    for line in lines:
        fields = line.split()
        fields[7:9], fields[9:11] = fields[9:11], fields[7:9]
        swapped.append(" ".join(fields))
    (tmp_path / "ac.txt").write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasureError, match="outside"):
        measure.measure_ac(tmp_path)


def test_outn_in_phase_fails(tmp_path):
    write_ac(tmp_path, 3.4, 3.4 * np.exp(1j * math.radians(80)))
    with pytest.raises(MeasureError, match="OUTN"):
        measure.measure_ac(tmp_path)


@pytest.mark.parametrize("port_ohm", [75.0, 50.6, 49.4, 25.0])
def test_wrong_port_fails(tmp_path, port_ohm):
    # 50 ohm at the pin, so V/I alone would read a perfect match
    write_ac(tmp_path, 3.4, -3.4, port_ohm=port_ohm)
    with pytest.raises(MeasureError, match="port impedance"):
        measure.measure_ac(tmp_path)


def test_port_within_tolerance_passes(tmp_path):
    write_ac(tmp_path, 3.4, -3.4, port_ohm=50.4)
    assert measure.measure_ac(tmp_path)["port_dev_max_pct"] == pytest.approx(0.8, abs=1e-4)


def test_reversed_sense_source_fails(tmp_path):
    write_ac(tmp_path, 3.4, -3.4)
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[5:7] = [f"{-float(value):.8e}" for value in fields[5:7]]
        flipped.append(" ".join(fields))
    (tmp_path / "ac.txt").write_text("\n".join(flipped) + "\n")
    with pytest.raises(MeasureError, match="port impedance"):
        measure.measure_ac(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.measure_ac(tmp_path)


def edit_line(path, number, change):
    lines = Path(path).read_text().splitlines()
    lines[number] = change(lines[number])
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("e+00", "e+0x", 1), "cannot be parsed"),
    (lambda line: "Warning: singular matrix", "columns"),
    (lambda line: line.rsplit(None, 1)[0], "columns"),
    (lambda line: line.replace(line.split()[3], "nan"), "not finite"),
])
def test_garbled_line_fails(tmp_path, change, message):
    write_ac(tmp_path, 3.4, -3.4)
    edit_line(tmp_path / "ac.txt", 7, change)
    with pytest.raises(MeasureError, match=message):
        measure.measure_ac(tmp_path)


def test_truncated_column_fails(tmp_path):
    write_ac(tmp_path, 3.4, -3.4)
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    cut = [lines[0]] + [line.rsplit(None, 1)[0] for line in lines[1:]]
    (tmp_path / "ac.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(MeasureError, match="do not fit the header"):
        measure.measure_ac(tmp_path)


def test_file_cut_mid_line_fails(tmp_path):
    write_ac(tmp_path, 3.4, -3.4)
    text = (tmp_path / "ac.txt").read_text()
    (tmp_path / "ac.txt").write_text(text[: len(text) * 2 // 3])
    with pytest.raises(MeasureError, match="columns"):
        measure.measure_ac(tmp_path)


def test_missing_vector_fails(tmp_path):
    vectors = [np.ones(len(SWEEP), complex)] * 4
    write_wrdata(tmp_path / "ac.txt", "frequency", SWEEP, vectors, AC_NAMES[:4])
    with pytest.raises(MeasureError, match="4 vectors, expected 5"):
        measure.measure_ac(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency v(src) v(src)\n", "no data rows"),
])
def test_empty_input_fails(tmp_path, text, message):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.measure_ac(tmp_path)


def test_transient_file_as_ac_fails(tmp_path):
    copy_case(tmp_path, "controlled_balun_main.txt", "ac.txt")
    with pytest.raises(MeasureError, match="expected 'frequency'"):
        measure.measure_ac(tmp_path)


@pytest.mark.parametrize("frequency, message", [
    (np.linspace(1.0e9, 2.0e9, 11), "does not span"),
    (np.linspace(2.4e9, 2.8e9, 11), "does not span"),
    (np.linspace(2.2e9, 2.8e9, 4), "at least 5"),
    (np.linspace(2.3e9, 2.7e9, 4), "at least 5"),
])
def test_thin_band_fails(tmp_path, frequency, message):
    write_ac(tmp_path, 3.4, -3.4, frequency=frequency)
    with pytest.raises(MeasureError, match=message):
        measure.measure_ac(tmp_path)


def test_five_band_points_pass(tmp_path):
    write_ac(tmp_path, 3.4, -3.4, frequency=np.linspace(2.3e9, 2.7e9, 5))
    assert measure.measure_ac(tmp_path)["gain_min_db"] == pytest.approx(16.6502, abs=1e-3)


def test_falling_frequency_fails(tmp_path):
    write_ac(tmp_path, 3.4, -3.4, frequency=SWEEP[::-1])
    with pytest.raises(MeasureError, match="does not rise"):
        measure.measure_ac(tmp_path)


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inoise, nf_db", [
    (johnson(290.0), 3.0103),
    (johnson(290.0) * math.sqrt(2), 4.7712),
    (johnson(290.0) / 3, 0.4576),
])
def test_noise_figure_known_inoise(tmp_path, inoise, nf_db):
    write_noise(tmp_path, inoise)
    figures = measure.measure_noise(tmp_path)
    assert figures["nf_db"] == pytest.approx(nf_db, abs=1e-3)
    assert figures["port_ohm"] == pytest.approx(50.0, abs=1e-6)


def test_matched_load_at_27c(tmp_path):
    # a 50 ohm load at 27 C behind a noiseless port refers 9.10e-10 V/rtHz to the input
    write_noise(tmp_path, 9.10e-10)
    assert measure.measure_noise(tmp_path)["nf_db"] == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.01)


def test_noise_uses_the_port_resistance(tmp_path):
    write_noise(tmp_path, johnson(290.0, 50.4) * math.sqrt(2), port_ohm=50.4)
    figures = measure.measure_noise(tmp_path)
    assert figures["port_ohm"] == pytest.approx(50.4, abs=1e-6)
    assert figures["nf_db"] == pytest.approx(4.7712, abs=1e-3)


def test_noise_interpolates_at_centre(tmp_path):
    # density linear in frequency, no point at 2.5 GHz
    frequency = np.array([2.2e9, 2.3e9, 2.45e9, 2.55e9, 2.7e9, 2.8e9])
    density = johnson(290.0) ** 2 * (1 + (frequency - 2.2e9) / 0.3e9)
    write_noise(tmp_path, np.sqrt(density), frequency=frequency)
    assert measure.measure_noise(tmp_path)["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)


def test_ngspice_matched_load_case(tmp_path):
    copy_case(tmp_path, "matched_load_ac.txt", "ac.txt")
    copy_case(tmp_path, "matched_load_noise.txt", "noise.txt")
    assert measure.measure_noise(tmp_path)["nf_db"] == pytest.approx(3.0103, abs=1e-3)


def test_noise_port_sweep_inside_band(tmp_path):
    # the noise bench sweeps 2.4 to 2.6 GHz only
    sweep = np.linspace(2.4e9, 2.6e9, 5)
    write_noise(tmp_path, johnson(290.0), frequency=sweep, ac_frequency=sweep)
    assert measure.measure_noise(tmp_path)["nf_db"] == pytest.approx(3.0103, abs=1e-4)


def test_noise_port_sweep_thin_fails(tmp_path):
    sweep = np.linspace(2.4e9, 2.6e9, 4)
    write_noise(tmp_path, johnson(290.0), frequency=sweep, ac_frequency=sweep)
    with pytest.raises(MeasureError, match="at least 5"):
        measure.measure_noise(tmp_path)


def test_noise_wrong_port_fails(tmp_path):
    write_noise(tmp_path, johnson(290.0), port_ohm=75.0)
    with pytest.raises(MeasureError, match="port impedance"):
        measure.measure_noise(tmp_path)


def test_noise_missing_file_fails(tmp_path):
    write_ac(tmp_path, 3.4, -3.4)
    with pytest.raises(MeasureError, match="noise.txt: cannot read"):
        measure.measure_noise(tmp_path)


def test_noise_vectors_out_of_order_fail(tmp_path):
    write_noise(tmp_path, johnson(290.0), names=("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(MeasureError, match="expected inoise_spectrum"):
        measure.measure_noise(tmp_path)


def test_noise_sweep_missing_centre_fails(tmp_path):
    write_noise(tmp_path, johnson(290.0), frequency=np.linspace(2.6e9, 2.8e9, 5))
    with pytest.raises(MeasureError, match="2.5 GHz lies outside"):
        measure.measure_noise(tmp_path)


def test_noise_zero_inoise_fails(tmp_path):
    write_noise(tmp_path, 0.0)
    with pytest.raises(MeasureError, match="not positive"):
        measure.measure_noise(tmp_path)


# ------------------------------------------------------------------------------
# main: fundamental on a non-uniform grid
# ------------------------------------------------------------------------------

def write_tone(folder, periods, seed, step=PERIOD / 20, rfin=(10e-3, 20.0),
               outp=(30e-3, 25.0), outn=(36e-3, 197.0)):
    """Biased tones with a loud start-up and random time steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, int(3 * periods * PERIOD / step)) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods * PERIOD]
    settling = 1 + 4 * np.exp(-time / (4 * PERIOD))

    def tone(amplitude_phase, bias):
        amplitude, phase = amplitude_phase
        return bias + settling * amplitude * np.cos(2 * np.pi * TONE * time + math.radians(phase))

    write_wrdata(Path(folder) / "main.txt", "time", time,
                 [tone(rfin, 0.35), tone(outp, 1.2), tone(outn, 1.2)],
                 ["v(rfin)", "v(outp)", "v(outn)"])


def expected_gain(rfin=(10e-3, 20.0), outp=(30e-3, 25.0), outn=(36e-3, 197.0)):
    def phasor(amplitude_phase):
        return amplitude_phase[0] * np.exp(1j * math.radians(amplitude_phase[1]))
    return 20 * math.log10(abs(phasor(outp) - phasor(outn)) / abs(phasor(rfin)))


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("step", [PERIOD / 10, PERIOD / 20, PERIOD / 40])
def test_main_gain_on_random_grid(tmp_path, seed, step):
    write_tone(tmp_path, 34.37, seed, step=step)
    figures = measure.measure_main(tmp_path)
    assert figures["gain_db"] == pytest.approx(expected_gain(), abs=0.01)
    assert figures["rfin_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["outp_mv"] == pytest.approx(30.0, rel=0.02)
    assert figures["outn_mv"] == pytest.approx(36.0, rel=0.02)


def test_main_outputs_in_phase(tmp_path):
    # a sign slip in the difference would read 22.5 dB here
    write_tone(tmp_path, 31.0, 4, outp=(34e-3, 20.0), outn=(33e-3, 20.0))
    assert measure.measure_main(tmp_path)["gain_db"] == pytest.approx(-20.0, abs=0.01)


def test_main_equal_outputs_fail(tmp_path):
    write_tone(tmp_path, 31.0, 4, outp=(34e-3, 20.0), outn=(34e-3, 20.0))
    with pytest.raises(MeasureError, match="no differential tone"):
        measure.measure_main(tmp_path)


def test_ngspice_tone_case(tmp_path):
    copy_case(tmp_path, "controlled_balun_main.txt", "main.txt")
    figures = measure.measure_main(tmp_path)

    # 20 mV source into 50 ohm with 0.2 pF across the 50 ohm input
    pole = 1 / (2 * math.pi * 1e3 * 5.8946e-15)
    gain_n = -3.4 / (1 + 1j * TONE / pole)
    x = 2 * math.pi * TONE * 0.2e-12 * 50
    rfin_mv = 20.0 / math.sqrt(4 + x * x)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(3.4 - gain_n)), abs=0.002)
    assert figures["rfin_mv"] == pytest.approx(rfin_mv, rel=1e-3)
    assert figures["outp_mv"] == pytest.approx(3.4 * rfin_mv, rel=1e-3)
    assert figures["outn_mv"] == pytest.approx(abs(gain_n) * rfin_mv, rel=1e-3)


def test_main_thirty_periods_pass(tmp_path):
    write_tone(tmp_path, 30.2, 5)
    assert measure.measure_main(tmp_path)["gain_db"] == pytest.approx(expected_gain(), abs=0.01)


def test_main_short_record_fails(tmp_path):
    write_tone(tmp_path, 29.5, 5)
    with pytest.raises(MeasureError, match="shorter than 20 periods"):
        measure.measure_main(tmp_path)


def test_main_without_tone_fails(tmp_path):
    write_tone(tmp_path, 31.0, 6, rfin=(0.0, 0.0))
    with pytest.raises(MeasureError, match="no 2.5 GHz tone"):
        measure.measure_main(tmp_path)


def test_main_falling_time_fails(tmp_path):
    write_tone(tmp_path, 31.0, 7)
    lines = (tmp_path / "main.txt").read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    (tmp_path / "main.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="time falls on line 12"):
        measure.measure_main(tmp_path)


def test_main_missing_column_fails(tmp_path):
    write_tone(tmp_path, 31.0, 8)
    edit_line(tmp_path / "main.txt", 0, lambda line: line.rsplit(None, 1)[0])
    with pytest.raises(MeasureError, match="do not fit the header"):
        measure.measure_main(tmp_path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = -?\d+\.\d+$")


def test_command_prints_figures(tmp_path, capsys):
    write_ac(tmp_path, 3.4, -3.4)
    assert measure.main(["ac", str(tmp_path)]) == 0
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines)
    assert "gain_min_db = 16.6502" in lines
    assert "imb_worst_db = 0.0000" in lines
    assert output.err == ""


def test_command_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_noise(tmp_path, johnson(290.0) * math.sqrt(2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 0
    assert "nf_db = 4.7712" in capsys.readouterr().out.splitlines()


def test_command_failure_prints_no_figure(tmp_path, capsys):
    write_ac(tmp_path, 3.4, -3.4, port_ohm=75.0)
    assert measure.main(["ac", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ")


@pytest.mark.parametrize("argv", [[], ["model"], ["ac"]])
def test_command_usage_fails(capsys, monkeypatch, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(argv) != 0
    assert capsys.readouterr().err.startswith("error: ")


def test_module_entry_point(tmp_path):
    copy_case(tmp_path, "controlled_balun_main.txt", "main.txt")
    run = subprocess.run([sys.executable, "-m", "orgbal.measure", "main", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.startswith("gain_db = 16.62")

    (tmp_path / "main.txt").unlink()
    run = subprocess.run([sys.executable, "-m", "orgbal.measure", "main", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("error: ")
