# ==============================================================================
# measure.py  figures of the ac, noise, main and stab benches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from orgbal.iip3 import measure_iip3
from orgbal.readout import (BOLTZMANN, CENTRE_HZ, PORT_OHM, RELATIVE_SLACK,
                            S11_FLOOR, SETTLE_PERIODS, T_REFERENCE,
                            TONE_FLOOR_V, TONE_HZ, WINDOW_PERIODS,
                            MeasureError, band_points, fundamental,
                            port_impedance, read_wrdata, run_measurement)
from orgbal.stab import measure_stab

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def signed_worst(values):
    return float(values[int(np.argmax(np.abs(values)))])


def at_centre(label, frequency, values):
    if not frequency[0] <= CENTRE_HZ <= frequency[-1]:
        raise MeasureError(f"{label}: 2.5 GHz lies outside the sweep")
    return float(np.interp(CENTRE_HZ, frequency, values))


# ------------------------------------------------------------------------------
# ac bench
# ------------------------------------------------------------------------------

def ac_curves(folder, whole_sweep=False):
    """Gain, balance and match against frequency, in the band or over the
    whole sweep, after the port and output phase checks."""
    label = "ac.txt"
    frequency, vectors = read_wrdata(Path(folder) / label, "frequency", 2,
                                     count=5)
    inside = band_points(label, frequency)
    if whole_sweep:
        inside = np.ones_like(frequency, dtype=bool)
    frequency = frequency[inside]
    source, pin, current, outp, outn = (vector[inside] for vector in vectors)

    # Port
    _, port_deviation = port_impedance(label, frequency, source, pin,
                                       current)

    # Match
    if np.any(pin == 0):
        raise MeasureError(f"{label}: pin voltage is zero")
    input_impedance = pin / current
    s11 = (input_impedance - PORT_OHM) / (input_impedance + PORT_OHM)
    s11_db = 20 * np.log10(np.maximum(np.abs(s11), S11_FLOOR))

    # Output phase against the pin
    gain_p = outp / pin
    gain_n = outn / pin
    if np.any(gain_p == 0) or np.any(gain_n == 0):
        raise MeasureError(f"{label}: an output is zero")
    phase_p = np.angle(gain_p, deg=True)
    phase_n = np.angle(gain_n, deg=True)
    wrong = np.abs(phase_p) > 90
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise MeasureError(f"{label}: OUTP lies at {phase_p[index]:.1f} deg "
                           f"from the pin at {frequency[index] / 1e9:.4g} GHz, "
                           f"outside +-90 deg (outputs swapped?)")
    wrong = np.abs(phase_n) < 90
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise MeasureError(f"{label}: OUTN lies at {phase_n[index]:.1f} deg "
                           f"from the pin at {frequency[index] / 1e9:.4g} GHz, "
                           f"outside 90 to 270 deg (outputs swapped?)")

    # Gain and balance
    return {
        "frequency":      frequency,
        "gain_db":        20 * np.log10(np.abs(gain_p - gain_n)),
        "imbalance_db":   20 * np.log10(np.abs(gain_p) / np.abs(gain_n)),
        "phase_error":    np.angle(-gain_p / gain_n, deg=True),
        "s11_db":         s11_db,
        "port_deviation": port_deviation,
    }


def measure_ac(folder):
    label = "ac.txt"
    curves = ac_curves(folder)
    frequency = curves["frequency"]
    return {
        "gain_min_db":      float(np.min(curves["gain_db"])),
        "imb_worst_db":     signed_worst(curves["imbalance_db"]),
        "phase_worst_deg":  signed_worst(curves["phase_error"]),
        "s11_max_db":       float(np.max(curves["s11_db"])),
        "gain_2g5_db":      at_centre(label, frequency, curves["gain_db"]),
        "s11_2g5_db":       at_centre(label, frequency, curves["s11_db"]),
        "port_dev_max_pct": 100 * curves["port_deviation"],
    }


# ------------------------------------------------------------------------------
# noise bench
# ------------------------------------------------------------------------------

def noise_figure_db(density, port_ohm):
    """Noise figure from the circuit's own input noise density (V^2/Hz)."""
    return 10 * np.log10(1 + density / (4 * BOLTZMANN * T_REFERENCE * port_ohm))


def measure_noise(folder):
    folder = Path(folder)

    # Port resistance from the same bench's ac run. The port is a plain
    # resistor, so a sweep over part of the band will do here.
    label = "ac.txt"
    frequency, vectors = read_wrdata(folder / label, "frequency", 2, least=3)
    inside = band_points(label, frequency, span=False)
    frequency = frequency[inside]
    source, pin, current = (vector[inside] for vector in vectors[:3])
    impedance, port_deviation = port_impedance(label, frequency, source, pin,
                                               current)
    port_ohm = at_centre(label, frequency, impedance.real)

    # Input-referred noise at 2.5 GHz
    label = "noise.txt"
    frequency, (inoise, _) = read_wrdata(
        folder / label, "frequency", 1, count=2,
        names=("inoise_spectrum", "onoise_spectrum"))
    if np.any(inoise <= 0):
        raise MeasureError(f"{label}: inoise_spectrum is not positive")
    # The port resistor is noiseless in the benches, so inoise holds the
    # circuit's own noise, and the source's is taken at 290 K here.
    density = at_centre(label, frequency, inoise ** 2)
    figure_db = noise_figure_db(density, port_ohm)

    return {
        "nf_db":            float(figure_db),
        "inoise_nv":        1e9 * math.sqrt(density),
        "port_ohm":         port_ohm,
        "port_dev_max_pct": 100 * port_deviation,
    }


# ------------------------------------------------------------------------------
# main bench
# ------------------------------------------------------------------------------

def measure_main(folder):
    label = "main.txt"
    time, (rfin, outp, outn) = read_wrdata(Path(folder) / label, "time", 1,
                                           count=3)

    # Window
    period = 1 / TONE_HZ
    record = time[-1] - time[0]
    needed = (SETTLE_PERIODS + WINDOW_PERIODS) * period
    if record < needed * (1 - RELATIVE_SLACK):
        raise MeasureError(f"{label}: record of {record * 1e9:.3f} ns is "
                           f"shorter than {SETTLE_PERIODS} periods to settle "
                           f"and {WINDOW_PERIODS} to measure "
                           f"({needed * 1e9:.3f} ns)")
    start = time[-1] - WINDOW_PERIODS * period

    # Fundamentals
    tone_rfin = fundamental(time, rfin, TONE_HZ, start)
    tone_outp = fundamental(time, outp, TONE_HZ, start)
    tone_outn = fundamental(time, outn, TONE_HZ, start)
    if abs(tone_rfin) < TONE_FLOOR_V:
        raise MeasureError(f"{label}: no 2.5 GHz tone at the pin "
                           f"({abs(tone_rfin) * 1e3:.2g} mV)")
    if tone_outp == tone_outn:
        raise MeasureError(f"{label}: no differential tone at the outputs")

    return {
        "gain_db":  20 * math.log10(abs(tone_outp - tone_outn)
                                    / abs(tone_rfin)),
        "rfin_mv":  1e3 * abs(tone_rfin),
        "outp_mv":  1e3 * abs(tone_outp),
        "outn_mv":  1e3 * abs(tone_outn),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

BENCHES = {
    "ac":     measure_ac,
    "noise":  measure_noise,
    "main":   measure_main,
    "stab":   measure_stab,
    "iip3":   measure_iip3,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    usage = "python3 -m orgbal.measure {ac|noise|main|stab|iip3} [DIR]"
    if not argv or argv[0] not in BENCHES:
        print(f"error: usage: {usage}", file=sys.stderr)
        return 2
    return run_measurement(BENCHES[argv[0]], argv[1:], usage)


if __name__ == "__main__":
    sys.exit(main())
