# ==============================================================================
# stab.py  Edwards-Sinsky mu of the two-port from two AC runs
# ==============================================================================

from pathlib import Path

import numpy as np

from orgbal.readout import MeasureError, RELATIVE_SLACK, port_check, read_wrdata

PORT1_OHM   = 50.0
PORT2_OHM   = 100.0
SWEEP_LOW   = 0.1e9
SWEEP_HIGH  = 20e9
LEAST_LINES = 20

NAMES = ("v(rfin)", "i(v.xport.vsense)", "v(outp,outn)", "i(vsens2)")


# ------------------------------------------------------------------------------
# Waves and S-parameters
# ------------------------------------------------------------------------------

def scattering(voltages, currents, references):
    """S-matrices (N x 2 x 2) from port voltages and inflowing currents.

    voltages and currents are N x 2 x 2 arrays: [point, port, run]. The two
    runs must drive the ports independently. Power waves use the real
    reference resistance of each port.
    """
    root = np.sqrt(np.asarray(references, dtype=float))[None, :, None]
    zref = np.asarray(references, dtype=float)[None, :, None]
    incident = (voltages + zref * currents) / (2 * root)
    reflected = (voltages - zref * currents) / (2 * root)
    determinant = np.linalg.det(incident)
    if np.any(np.abs(determinant) < 1e-30):
        raise MeasureError("the two runs do not drive the ports independently")
    return reflected @ np.linalg.inv(incident)


def mu_factors(s):
    """Edwards-Sinsky mu (load side) and mu' (source side) of each S-matrix."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    through = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + through)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + through)
    return mu, mu_prime


# ------------------------------------------------------------------------------
# stab bench
# ------------------------------------------------------------------------------

def read_run(path):
    frequency, vectors = read_wrdata(path, "frequency", 2, names=NAMES)
    if len(frequency) < LEAST_LINES:
        raise MeasureError(f"{Path(path).name}: {len(frequency)} points, "
                           f"at least {LEAST_LINES} needed")
    return frequency, vectors


def measure_stab(folder):
    folder = Path(folder)
    frequency, first = read_run(folder / "stab1.txt")
    other, second = read_run(folder / "stab2.txt")
    if len(other) != len(frequency) or np.any(
            np.abs(other - frequency) > RELATIVE_SLACK * frequency):
        raise MeasureError("stab1.txt and stab2.txt hold different sweeps")
    if (frequency[0] > SWEEP_LOW * (1 + RELATIVE_SLACK)
            or frequency[-1] < SWEEP_HIGH * (1 - RELATIVE_SLACK)):
        raise MeasureError(f"sweep {frequency[0] / 1e9:.4g} to "
                           f"{frequency[-1] / 1e9:.4g} GHz does not span "
                           f"0.1 to 20 GHz")

    # Terminations of the port that is not driven
    v1a, i1a, v2a, i2a = first
    v1b, i1b, v2b, i2b = second
    port_check("stab1.txt, port 2", frequency, -v2a, i2a, PORT2_OHM)
    port_check("stab2.txt, port 1", frequency, -v1b, i1b, PORT1_OHM)

    voltages = np.stack([np.stack([v1a, v1b], axis=-1),
                         np.stack([v2a, v2b], axis=-1)], axis=1)
    currents = np.stack([np.stack([i1a, i1b], axis=-1),
                         np.stack([i2a, i2b], axis=-1)], axis=1)
    s = scattering(voltages, currents, (PORT1_OHM, PORT2_OHM))
    mu, mu_prime = mu_factors(s)
    if not np.all(np.isfinite(mu)) or not np.all(np.isfinite(mu_prime)):
        raise MeasureError("mu is not finite at every point")

    worst = int(np.argmin(mu))
    return {
        "mu_min":        float(mu[worst]),
        "mu_min_ghz":    float(frequency[worst] / 1e9),
        "mu_prime_min":  float(np.min(mu_prime)),
    }
