# ==============================================================================
# iip3.py  two-tone IIP3 of the balun core
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from orgbal.readout import (MeasureError, RELATIVE_SLACK, TONE_FLOOR_V,
                            fundamental, read_wrdata, run_measurement,
                            termination)

# ------------------------------------------------------------------------------
# Tones and window
# ------------------------------------------------------------------------------

TONE_LOW_HZ    = 2.495e9
TONE_HIGH_HZ   = 2.505e9
IM3_LOW_HZ     = 2 * TONE_LOW_HZ - TONE_HIGH_HZ
IM3_HIGH_HZ    = 2 * TONE_HIGH_HZ - TONE_LOW_HZ
BEAT_S         = 1 / (TONE_HIGH_HZ - TONE_LOW_HZ)

# Two beat periods hold a whole number of cycles of every mixing product
# (all lie on a 5 MHz grid), so each product has a bin of its own and the
# bins at 2.5 GHz + k * 10 MHz carry none.
WINDOW_BEATS   = 2
WINDOW_S       = WINDOW_BEATS * BEAT_S
SETTLE_S       = 60e-9
MAX_STEP_S     = 10e-12
FLOOR_HZ       = 2.5e9 + 10e6 * np.arange(-5, 6)

# ------------------------------------------------------------------------------
# Limits of the measurement
# ------------------------------------------------------------------------------

PORT_OHM        = 50.0
LEAST_LEVELS    = 3
LEAST_SPAN_DB   = 10.0
TONE_MATCH_DB   = 0.1
IM3_SLOPE       = 3.0
IM3_SLOPE_TOL   = 0.5
FUND_SLOPE      = 1.0
FUND_SLOPE_TOL  = 0.2
FLOOR_MARGIN_DB = 10.0

RECORDS = ("iip3_1.txt", "iip3_2.txt", "iip3_3.txt")
NAMES   = ("v(src)", "v(rfin)", "i(v.xport.vsense)", "v(outp)", "v(outn)")


# ------------------------------------------------------------------------------
# One level
# ------------------------------------------------------------------------------

def dbm_available(amplitude):
    """Available power of a tone of peak open-circuit amplitude behind the
    port, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * PORT_OHM) / 1e-3)


def db(value):
    return 20 * math.log10(value)


def measure_level(path):
    label = Path(path).name
    time, (source, pin, current, outp, outn) = read_wrdata(path, "time", 1,
                                                           names=NAMES)

    # Window
    start = time[-1] - WINDOW_S
    if time[0] > start:
        raise MeasureError(f"{label}: record of {(time[-1] - time[0]) * 1e9:.3f}"
                           f" ns is shorter than the {WINDOW_S * 1e9:.0f} ns "
                           f"window")
    if start < SETTLE_S * (1 - RELATIVE_SLACK):
        raise MeasureError(f"{label}: window opens at {start * 1e9:.3f} ns, "
                           f"before {SETTLE_S * 1e9:.0f} ns of settling")
    inside = time >= start * (1 - RELATIVE_SLACK)
    step = float(np.max(np.diff(time[inside])))
    if step > MAX_STEP_S * (1 + 1e-3):
        raise MeasureError(f"{label}: time step of {step * 1e12:.3f} ps in "
                           f"the window, at most {MAX_STEP_S * 1e12:g} ps")

    def tone(signal, frequency):
        return fundamental(time, signal, frequency, start)

    # Source tones and port
    tones = [tone(source, frequency) for frequency in (TONE_LOW_HZ, TONE_HIGH_HZ)]
    if min(abs(value) for value in tones) < TONE_FLOOR_V:
        raise MeasureError(f"{label}: a source tone is missing")
    mismatch = db(abs(tones[1]) / abs(tones[0]))
    if abs(mismatch) > TONE_MATCH_DB:
        raise MeasureError(f"{label}: source tones differ by {mismatch:+.3f} "
                           f"dB (limit {TONE_MATCH_DB} dB)")
    frequency = np.array([TONE_LOW_HZ, TONE_HIGH_HZ])
    drop = np.array([tone(source - pin, f) for f in frequency])
    flow = np.array([tone(current, f) for f in frequency])
    termination(label, frequency, drop, flow, PORT_OHM, "port impedance")

    # Differential output
    output = outp - outn
    wanted = (TONE_LOW_HZ, TONE_HIGH_HZ, IM3_LOW_HZ, IM3_HIGH_HZ)
    fund_low, fund_high, im3_low, im3_high = (abs(tone(output, f))
                                              for f in wanted)
    if min(fund_low, fund_high) <= 0:
        raise MeasureError(f"{label}: no tone at the differential output")
    if min(im3_low, im3_high) <= 0:
        raise MeasureError(f"{label}: an IM3 product is exactly zero")
    floor = math.sqrt(np.mean([abs(tone(output, f)) ** 2 for f in FLOOR_HZ]))
    pin_tone = abs(tone(pin, TONE_LOW_HZ))
    if pin_tone < TONE_FLOOR_V:
        raise MeasureError(f"{label}: no tone at the pin")

    return {
        "label":      label,
        "level_low":  dbm_available(abs(tones[0])),
        "level_high": dbm_available(abs(tones[1])),
        "fund_low":   db(fund_low),
        "fund_high":  db(fund_high),
        "im3_low":    db(im3_low),
        "im3_high":   db(im3_high),
        "floor":      db(floor) if floor > 0 else -math.inf,
        "gain":       db(fund_low / pin_tone),
    }


# ------------------------------------------------------------------------------
# Lines through the levels
# ------------------------------------------------------------------------------

def slope(levels, values):
    return float(np.polyfit(levels, values, 1)[0])


def side(levels, fund, im3, name):
    """Fitted IIP3 of one side, its per-level values and the slopes.

    The fundamental line has slope 1 and the IM3 line slope 3, each fitted
    by least squares, so the crossing is the mean of the per-level values.
    """
    levels, fund, im3 = (np.asarray(values) for values in (levels, fund, im3))
    fund_slope = slope(levels, fund)
    im3_slope = slope(levels, im3)
    if abs(im3_slope - IM3_SLOPE) > IM3_SLOPE_TOL:
        raise MeasureError(f"IM3 at {name} rises {im3_slope:.2f} dB per dB "
                           f"of input, not {IM3_SLOPE:g} within "
                           f"{IM3_SLOPE_TOL}")
    if abs(fund_slope - FUND_SLOPE) > FUND_SLOPE_TOL:
        raise MeasureError(f"the tone next to {name} rises {fund_slope:.2f} dB "
                           f"per dB of input, not {FUND_SLOPE:g} within "
                           f"{FUND_SLOPE_TOL}")
    per_level = levels + (fund - im3) / 2
    intercept_fund = np.mean(fund - levels)
    intercept_im3 = np.mean(im3 - 3 * levels)
    fitted = float((intercept_fund - intercept_im3) / 2)
    return fitted, per_level, im3_slope, fund_slope


def measure_iip3(folder, records=RECORDS):
    levels = [measure_level(Path(folder) / record) for record in records]
    if len(levels) < LEAST_LEVELS:
        raise MeasureError(f"{len(levels)} levels, at least {LEAST_LEVELS} "
                           f"needed")
    levels.sort(key=lambda level: level["level_low"])

    # Levels
    power = np.array([level["level_low"] for level in levels])
    if np.any(np.diff(power) < 0.5):
        raise MeasureError("two records share an input level ("
                           + ", ".join(f"{value:.2f}" for value in power)
                           + " dBm)")
    if power[-1] - power[0] < LEAST_SPAN_DB:
        raise MeasureError(f"levels span {power[-1] - power[0]:.2f} dB, at "
                           f"least {LEAST_SPAN_DB:g} dB needed")

    # Distance from the numerical floor
    margin = math.inf
    for level in levels:
        for name, frequency in (("im3_low", IM3_LOW_HZ), ("im3_high", IM3_HIGH_HZ)):
            distance = level[name] - level["floor"]
            if distance < FLOOR_MARGIN_DB:
                raise MeasureError(
                    f"{level['label']}: IM3 at {frequency / 1e9:.3f} GHz lies "
                    f"{distance:.1f} dB above the floor of the spectrum "
                    f"away from every product, at least "
                    f"{FLOOR_MARGIN_DB:g} dB needed")
            margin = min(margin, distance)

    # Both sides, the worse one reported
    low = side(power, [level["fund_low"] for level in levels],
               [level["im3_low"] for level in levels],
               f"{IM3_LOW_HZ / 1e9:.3f} GHz")
    high = side([level["level_high"] for level in levels],
                [level["fund_high"] for level in levels],
                [level["im3_high"] for level in levels],
                f"{IM3_HIGH_HZ / 1e9:.3f} GHz")
    worse = low if low[0] <= high[0] else high

    figures = {
        "iip3_dbm":        worse[0],
        "iip3_low_dbm":    low[0],
        "iip3_high_dbm":   high[0],
        "im3_slope_low":   low[2],
        "im3_slope_high":  high[2],
        "fund_slope_low":  low[3],
        "fund_slope_high": high[3],
        "floor_margin_db": margin,
        "gain_db":         levels[0]["gain"],
    }
    for number, level in enumerate(levels, start=1):
        figures[f"level_{number}_dbm"] = level["level_low"]
        figures[f"iip3_{number}_dbm"] = float(min(low[1][number - 1],
                                                  high[1][number - 1]))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    return run_measurement(measure_iip3, argv, "python3 -m orgbal.iip3 [DIR]")


if __name__ == "__main__":
    sys.exit(main())
