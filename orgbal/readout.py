# ==============================================================================
# readout.py  wrdata reader, port checks and figure printing
# ==============================================================================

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


def format_figure(name, value):
    # round first, so that -0.00001 prints as 0.0000
    return f"{name} = {round(value, 4) + 0.0:.4f}"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_measurement(measurement, argv, usage):
    """Print the figures of measurement(folder), the folder from argv or
    SIGNOFF_DIR; exit status 1 on a MeasureError and 2 on a usage error."""
    if len(argv) > 1:
        print(f"error: usage: {usage}", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (give DIR or set SIGNOFF_DIR)",
              file=sys.stderr)
        return 2

    # Every check runs before the first figure is printed.
    try:
        figures = measurement(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(format_figure(name, value)
                    for name, value in figures.items()))
    return 0
