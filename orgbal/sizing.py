# ==============================================================================
# sizing.py  first-cut sizes of M1, M2, R1, R2, Cc and Cbal
# ==============================================================================
"""Size the cascoded balun core from the nfet_01v8 operating-point table.

Run from the project root: python3 -m orgbal.sizing
"""

import csv
import math
from pathlib import Path

from orgbal import hand

TABLE = Path(__file__).resolve().parent / "nfet_01v8_op.csv"

# Targets and choices
FREQUENCY   = 2.5e9
R1          = 170.0      # CG load, gain about 3.8 from the pin
R1_UNITS    = 3          # R1 and R2 in series units of one size
R2_UNITS    = 1
RIN         = 42.0       # at tt, so that S11 stays under -10 dB at ff_cold
VGS         = 0.85       # M1 and M2 at one density, about 32 uA/um
VDS         = 0.85       # under the cascodes, whose gates sit on VDD
FINGER      = 5.0        # um, every finger of M1, M2, their cascodes and replicas
LOAD        = 110e-15    # each output: quad, tap amplifier input, wiring
CC          = 4.6e-12
CHOKE_L     = 17e-9
CHOKE_Q     = 10.0
REPLICA_G   = 1.0e-3     # replica path at RFIN, in series with RP and RF
CIN_EXTRA   = 110e-15    # pin wiring and Cc bottom plate at RFIN


def table():
    with TABLE.open() as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    return [{key: float(value) for key, value in row.items()} for row in rows]


def per_micron(vgs, vds):
    """Linear interpolation in Vgs at the nearest tabulated Vds."""
    rows = table()
    nearest = min(sorted({row["vds"] for row in rows}), key=lambda value: abs(value - vds))
    line = sorted((row for row in rows if row["vds"] == nearest), key=lambda row: row["vgs"])
    for low, high in zip(line, line[1:]):
        if low["vgs"] <= vgs <= high["vgs"]:
            share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"Vgs {vgs} is outside the table")


def device(vgs, vds, width):
    data = per_micron(vgs, vds)
    return hand.Device(gm=data["gm"] * width, gmb=data["gmb"] * width, gds=data["gds"] * width,
                       cgg=data["cgg"] * width, cgd=data["cgd"] * width, cdd=data["cdd"] * width), data["id"] * width


def balun(fingers1, fingers2, cbal=0.0):
    m1, _ = device(VGS, VDS, fingers1 * FINGER)
    m2, _ = device(VGS, VDS, fingers2 * FINGER)
    # Each cascode is a copy of its device, and its drain loads the output.
    m1c, _ = device(VGS, VDS, fingers1 * FINGER)
    m2c, _ = device(VGS, VDS, fingers2 * FINGER)
    omega = 2 * math.pi * FREQUENCY
    choke_g = 1 / (CHOKE_Q * omega * CHOKE_L)
    unit = R1 / R1_UNITS
    return hand.Balun(m1=m1, m2=m2, m1c=m1c, m2c=m2c, r1=R1, r2=unit * R2_UNITS, cc=CC,
                      load_p=LOAD, load_n=LOAD, cbal=cbal,
                      shunt_g=choke_g + REPLICA_G)


def size():
    omega = 2 * math.pi * FREQUENCY

    # M1: input resistance with the replica path and the choke loss in parallel
    fingers1 = min(range(4, 40), key=lambda count: abs(hand.input_resistance(balun(count, 20)) - RIN))

    # M2 at the same density: balance at low frequency, where the poles are out
    fingers2 = min(range(8, 100), key=lambda count: abs(hand.imbalance_db(balun(fingers1, count), 1e6)))

    # Cbal: equal output time constants, the cascodes taking ro out
    core = balun(fingers1, fingers2)
    cap_p, cap_n = hand.output_capacitances(core)
    core.cbal = max(0.0, hand.balance_cap(core.r1, cap_p, core.r2, cap_n))

    _, current1 = device(VGS, VDS, fingers1 * FINGER)
    _, current2 = device(VGS, VDS, fingers2 * FINGER)
    _, _, k = hand.gains(core, FREQUENCY)
    m1, m2 = core.m1, core.m2
    cin = m1.cgg - m1.cgd + hand.parallel(CC, hand.cs_input_capacitance(m2, 1.0)) + CIN_EXTRA
    return {
        "M1 fingers x 5 um": fingers1, "M1 current mA": current1 * 1e3,
        "M1 gm+gmb mS": (m1.gm + m1.gmb) * 1e3, "M1 gds mS": m1.gds * 1e3,
        "M2 fingers x 5 um": fingers2, "M2 current mA": current2 * 1e3,
        "M2 gm mS": m2.gm * 1e3, "M2 gds mS": m2.gds * 1e3,
        "R unit ohm": R1 / R1_UNITS, "R1 ohm": core.r1, "R2 ohm": core.r2, "k": k,
        "Cbal fF": core.cbal * 1e15, "Rin ohm": hand.input_resistance(core),
        "replica current uA": current1 / fingers1 * 2 * 1e6,
        "input C fF": cin * 1e15, "choke nH for 2.5 GHz": 1 / (omega ** 2 * cin) * 1e9,
        "gain dB": hand.differential_gain_db(core, FREQUENCY),
        "imbalance dB": hand.imbalance_db(core, FREQUENCY),
        "phase error deg": hand.phase_error_deg(core, FREQUENCY),
        "NF dB": hand.noise_figure_db(core, FREQUENCY),
    }


if __name__ == "__main__":
    for name, value in size().items():
        print(f"{name:24s} {value:10.3f}")
