# ==============================================================================
# measure.py  figures of the ac, noise, main and stab benches
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BAND_LOW_HZ      = 2.3e9
BAND_HIGH_HZ     = 2.7e9
CENTRE_HZ        = 2.5e9
BAND_MIN_POINTS  = 5
RELATIVE_SLACK   = 1e-9       # edges read back from %e text

PORT_OHM         = 50.0
PORT_TOLERANCE   = 0.01

BOLTZMANN        = 1.380649e-23
T_REFERENCE      = 290.0

TONE_HZ          = 2.5e9
SETTLE_PERIODS   = 20
WINDOW_PERIODS   = 10
TONE_FLOOR_V     = 1e-6

# An exact match would print -inf, which no row can judge.
S11_FLOOR        = 1e-10


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def read_wrdata(path, scale, width, count=None, least=None, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    width is 2 for complex vectors (real and imaginary columns) and 1 for
    real ones. The header may name a complex vector once or twice. Returns
    the scale and a list of vectors.
    """
    path = Path(path)
    label = path.name
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read "
                           f"({error.strerror or error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{label}: file is empty")
    header = lines[0][1]
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{label}: no data rows after the header")
    if header[0].lower() != scale:
        raise MeasureError(f"{label}: first column is '{header[0]}', "
                           f"expected '{scale}'")

    # Vector count from the header and the first row
    columns = len(rows[0][1])
    given = header[1:]
    if (width == 2 and len(header) == columns and len(given) % 2 == 0
            and given[0::2] == given[1::2]):
        vector_names = given[0::2]
    elif 1 + width * len(given) == columns:
        vector_names = given
    else:
        raise MeasureError(f"{label}: line {rows[0][0]} has {columns} columns, "
                           f"which do not fit the header '{' '.join(header)}'")
    if not vector_names:
        raise MeasureError(f"{label}: no vectors beside the scale")
    if count is not None and len(vector_names) != count:
        raise MeasureError(f"{label}: {len(vector_names)} vectors, "
                           f"expected {count}")
    if least is not None and len(vector_names) < least:
        raise MeasureError(f"{label}: {len(vector_names)} vectors, "
                           f"expected at least {least}")
    if names is not None:
        found = [name.lower() for name in vector_names]
        if found != [name.lower() for name in names]:
            raise MeasureError(f"{label}: vectors {' '.join(vector_names)}, "
                               f"expected {' '.join(names)}")

    # Rows
    data = np.empty((len(rows), columns))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != columns:
            raise MeasureError(f"{label}: line {number} has {len(fields)} "
                               f"columns, expected {columns}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{label}: line {number} cannot be parsed: "
                               f"{' '.join(fields)[:80]}") from None
        if not np.all(np.isfinite(data[index])):
            raise MeasureError(f"{label}: line {number} holds a value that "
                               f"is not finite")

    axis = data[:, 0]
    steps = np.diff(axis)
    if scale == "frequency" and np.any(steps <= 0):
        raise MeasureError(f"{label}: frequency does not rise on every line")
    if np.any(steps < 0):
        raise MeasureError(f"{label}: {scale} falls on line "
                           f"{rows[int(np.argmax(steps < 0)) + 1][0]}")

    if width == 2:
        vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
                   for k in range(len(vector_names))]
    else:
        vectors = [data[:, 1 + k] for k in range(len(vector_names))]
    return axis, vectors


# ------------------------------------------------------------------------------
# Band and port
# ------------------------------------------------------------------------------

def band_points(label, frequency, span=True):
    """Points in 2.3 to 2.7 GHz.

    With span, the sweep must also reach both band edges, so that a worst
    case over the band is not taken from part of it.
    """
    low = BAND_LOW_HZ * (1 - RELATIVE_SLACK)
    high = BAND_HIGH_HZ * (1 + RELATIVE_SLACK)
    if span and (frequency[0] > BAND_LOW_HZ * (1 + RELATIVE_SLACK)
                 or frequency[-1] < BAND_HIGH_HZ * (1 - RELATIVE_SLACK)):
        raise MeasureError(f"{label}: sweep {frequency[0] / 1e9:.4g} to "
                           f"{frequency[-1] / 1e9:.4g} GHz does not span "
                           f"2.3 to 2.7 GHz")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < BAND_MIN_POINTS:
        raise MeasureError(f"{label}: {np.count_nonzero(inside)} points in "
                           f"2.3 to 2.7 GHz, at least {BAND_MIN_POINTS} needed")
    return inside


def port_impedance(label, frequency, source, pin, current):
    """Port impedance from the source, pin voltage and pin current.

    Fails beyond 1% of 50 ohm, which also catches a sense source placed
    the wrong way round (-50 ohm).
    """
    return termination(label, frequency, source - pin, current, PORT_OHM,
                       "port impedance")


def port_check(label, frequency, voltage, current, ohm):
    """A port termination of ohm, within 1%, from its voltage and the
    current that it takes."""
    return termination(label, frequency, voltage, current, ohm,
                       "termination")[1]


def termination(label, frequency, voltage, current, ohm, what):
    """Impedance voltage/current and its worst deviation from ohm, failing
    beyond 1%."""
    if np.any(current == 0):
        raise MeasureError(f"{label}: zero current at the {what}")
    impedance = voltage / current
    deviation = np.abs(impedance - ohm) / ohm
    worst = int(np.argmax(deviation))
    if deviation[worst] > PORT_TOLERANCE:
        value = impedance[worst]
        raise MeasureError(f"{label}: {what} {value.real:.2f}"
                           f"{value.imag:+.2f}j ohm at "
                           f"{frequency[worst] / 1e9:.4g} GHz is "
                           f"{100 * deviation[worst]:.2f}% from {ohm:g} ohm "
                           f"(limit 1%)")
    return impedance, float(deviation[worst])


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

def fundamental(time, signal, frequency, start):
    """Complex amplitude at frequency over [start, end of record].

    The window opens on a point interpolated at start, so that it spans a
    whole number of periods on any time grid.
    """
    first = int(np.searchsorted(time, start, side="right"))
    window_time = np.concatenate(([start], time[first:]))
    window_signal = np.concatenate(([np.interp(start, time, signal)],
                                    signal[first:]))
    span = window_time[-1] - window_time[0]

    # Remove the window mean first. On a non-uniform grid the trapezoidal
    # rule leaks a constant into the fundamental, and the output bias is
    # some 40 times the tone (1.7 dB of gain error on a random T/10 grid).
    window_signal = window_signal - np.trapezoid(window_signal,
                                                 window_time) / span

    product = window_signal * np.exp(-2j * np.pi * frequency * window_time)
    return 2 * np.trapezoid(product, window_time) / span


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

def measure_stab(folder):
    from orgbal.stab import measure_stab as stab
    return stab(folder)


def measure_iip3(folder):
    from orgbal.iip3 import measure_iip3 as iip3
    return iip3(folder)


BENCHES = {
    "ac":     measure_ac,
    "noise":  measure_noise,
    "main":   measure_main,
    "stab":   measure_stab,
    "iip3":   measure_iip3,
}


def format_figure(name, value):
    # round first, so that -0.00001 prints as 0.0000
    return f"{name} = {round(value, 4) + 0.0:.4f}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print("error: usage: python3 -m orgbal.measure {ac|noise|main|stab|iip3} [DIR]",
              file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (give DIR or set SIGNOFF_DIR)",
              file=sys.stderr)
        return 2

    # Every check runs before the first figure is printed.
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(format_figure(name, value)
                    for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    # Run the package's copy of this module, so that orgbal.stab raises the
    # same MeasureError that main catches.
    from orgbal import measure as package_module
    sys.exit(package_module.main())
