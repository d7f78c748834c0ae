# ==============================================================================
# tracking.py  balun bias tracking and balance over the corners
# ==============================================================================
"""Simulate orgbal_afe in normal mode at each corner with plain ngspice and
print the mirror ratios, the current densities, the output conductance
beyond the load resistors, the differential gain and the balance at 2.5 GHz.

Run from the project root: python3 -m orgbal.tracking [--crossings]
"""

import math
import subprocess
import sys
import tempfile
from pathlib import Path

from orgbal.corners import CORNERS, CROSSINGS, models
from orgbal.handcheck import (CELLS, FIXTURES, ROOT, SPICE, SPICEINIT, application,
                              echo_complex, output_admittances)

FREQUENCY = 2.5e9

DEVICES = {
    "m1":  "xdut.xcore.xm1",
    "m1r": "xdut.xcore.xm1r",
    "m2":  "xdut.xcore.xm2",
    "m2r": "xdut.xbias.xm2r",
}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(process, vdd, temperature, passives):
    op = [f"echo OP {name} $&@m.{path}.msky130_fd_pr__nfet_01v8[id] $&@m.{path}.msky130_fd_pr__nfet_01v8[gm] "
          f"$&@m.{path}.msky130_fd_pr__nfet_01v8[gmbs]" for name, path in DEVICES.items()]

    return "\n".join([
        "* orgbal bias tracking at one corner",
        *models(process, passives),
        f".include {CELLS}",
        *[f".include {ROOT}/spice/{name}.spice" for name in SPICE],
        *[f".include {ROOT}/benches/fixtures/{name}.spice" for name in FIXTURES],
        f".temp {temperature}",
        f".param vdd = {vdd}",
        *application(),
        ".control",
        "op",
        *op,
        "let r1 = (v(vdd) - v(outp)) / @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]",
        "let r2 = (v(vdd) - v(outn)) / @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]",
        "echo RES $&r1 $&r2",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let gp = v(outp) / v(rfin)",
        "let gn = v(outn) / v(rfin)",
        *echo_complex("GP", "gp"),
        *echo_complex("GN", "gn"),
        *output_admittances(),
        ".endc",
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Run and table
# ------------------------------------------------------------------------------

def simulate(corner):
    _, process, vdd, temperature, passives = corner
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tracking.sp"
        path.write_text(deck(process, vdd, temperature, passives))
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    found = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("OP", "RES", "GP", "GN", "YP", "YN"):
            key = fields[0] if fields[0] != "OP" else fields[1]
            values = fields[1:] if fields[0] != "OP" else fields[2:]
            try:
                found[key] = [float(value) for value in values]
            except ValueError:
                sys.exit(f"error: {corner[0]}: cannot read '{line}'")
    missing = {"RES", "GP", "GN", "YP", "YN", *DEVICES} - set(found)
    if done.returncode != 0 or missing:
        sys.exit(f"error: {corner[0]}: ngspice printed no {sorted(missing)}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found


def row(corner):
    found = simulate(corner)
    r1, r2 = found["RES"]
    gp, gn, yp, yn = (complex(*found[name]) for name in ("GP", "GN", "YP", "YN"))
    m1, m1r, m2, m2r = (found[name] for name in DEVICES)
    return [
        corner[0],
        f"{m1[0] * 1e3:.2f}", f"{m2[0] * 1e3:.2f}",
        f"{m1[0] / m1r[0]:.2f}", f"{m2[0] / m2r[0]:.2f}",
        f"{m1[1] / m1[0]:.1f}", f"{m2[1] / m2[0]:.1f}",
        f"{yp.real * r1 - 1:+.3f}", f"{yn.real * r2 - 1:+.3f}",
        f"{(m1[1] + m1[2]) * 1e3:.1f}", f"{m2[1] * 1e3:.1f}",
        f"{20 * math.log10(abs(gp - gn)):.2f}",
        f"{20 * math.log10(abs(gp) / abs(gn)):+.2f}",
        f"{math.degrees(math.atan2((-gp / gn).imag, (-gp / gn).real)):+.2f}",
    ]


HEADER = ["Corner", "I1 (mA)", "I2 (mA)", "I1/I1R", "I2/I2R", "gm1/Id", "gm2/Id",
          "G(OUTP)R1-1", "G(OUTN)R2-1", "gm1+gmb1 (mS)", "gm2 (mS)", "Gain (dB)", "Imbalance (dB)", "Phase (deg)"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    corners = CORNERS + (CROSSINGS if "--crossings" in argv else [])
    rows = [HEADER] + [row(corner) for corner in corners]
    widths = [max(len(line[index]) for line in rows) for index in range(len(HEADER))]
    for number, line in enumerate(rows):
        print("| " + " | ".join(cell.rjust(width) for cell, width in zip(line, widths)) + " |")
        if number == 0:
            print("|" + "|".join("-" * (width + 2) for width in widths) + "|")


if __name__ == "__main__":
    main()
