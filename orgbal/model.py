# ==============================================================================
# model.py  fit and check of the Verilog-A balun model
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from orgbal.measure import measure_ac
from orgbal.readout import MeasureError, format_figure, read_wrdata

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

ROOT          = Path(__file__).resolve().parent.parent
BLOCKS_DECK   = ROOT / "benches/model_blocks.sp"
NETWORK_DECK  = ROOT / "benches/model_network.sp"
FIXTURES      = ROOT / "benches/fixtures"
OSDI          = ROOT / "build/model/orgbal_balun.osdi"

CENTRE_HZ     = 2.5e9
FIT_TOLERANCE = 0.05          # largest residual of a fitted admittance, relative
REVERSE_LIMIT = 0.02          # reverse over forward transadmittance

# Port drives: file, driven port, the pin voltage column, extra columns
DRIVES = {
    "in": ("drive_in.txt", ["i(v.xy1.vin)", "i(v.xy1.vp)", "i(v.xy1.vn)",
                            "v(xy1.xdie.xcore.g2)", "v(xy1.pin_in)"]),
    "p":  ("drive_p.txt",  ["i(v.xy2.vin)", "i(v.xy2.vp)", "i(v.xy2.vn)",
                            "v(xy2.pin_p)"]),
    "n":  ("drive_n.txt",  ["i(v.xy3.vin)", "i(v.xy3.vp)", "i(v.xy3.vn)",
                            "v(xy3.pin_n)"]),
}

PARAMETERS = ["gin", "cin", "gm1", "tau1", "k", "gm2", "tau2",
              "goutp", "coutp", "voutp", "goutn", "coutn", "voutn"]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def read_ports(folder):
    """Y parameters of the die (into each pin), the coupling ratio to M2's
    gate and the output levels, from the three port drives."""
    folder = Path(folder)
    frequency = None
    y = {}
    ratio = None
    for port, (name, columns) in DRIVES.items():
        axis, vectors = read_wrdata(folder / name, "frequency", 2, names=columns)
        if frequency is None:
            frequency = axis
        elif axis.shape != frequency.shape or np.any(np.abs(axis - frequency) > 1.0):
            raise MeasureError(f"{name}: frequencies differ from {DRIVES['in'][0]}")

        # every current is divided by the driven pin's own voltage
        drive = vectors[-1]
        if np.any(np.abs(drive) < 0.5):
            raise MeasureError(f"{name}: the driven pin is not at 1 V AC")
        for other, current in zip(("in", "p", "n"), vectors[:3]):
            y[other, port] = current / drive
        if port == "in":
            ratio = vectors[3] / drive

    _, levels = read_wrdata(folder / "op.txt", "vdd", 1,
                            names=["v(outp4)", "v(outn4)"])
    if len(levels[0]) != 1:
        raise MeasureError("op.txt: expected one operating point")
    return frequency, y, ratio, (float(levels[0][0]), float(levels[1][0]))


def shunt_fit(label, frequency, admittance):
    """g + jwc by least squares."""
    omega = 2 * math.pi * frequency
    g = float(np.mean(admittance.real))
    c = float(np.dot(omega, admittance.imag) / np.dot(omega, omega))
    model = g + 1j * omega * c
    return g, c, residual(label, admittance, model)


def pole_fit(label, frequency, admittance, sign):
    """sign*gm/(1 + jw tau), fitted on the impedance sign/Y, which is linear."""
    omega = 2 * math.pi * frequency
    impedance = sign / admittance
    if np.any(impedance.real <= 0):
        raise MeasureError(f"{label}: transadmittance has the wrong sign "
                           f"(outputs swapped or inverted)")
    inverse = float(np.mean(impedance.real))
    slope = float(np.dot(omega, impedance.imag) / np.dot(omega, omega))
    gm = 1.0 / inverse
    tau = slope * gm
    model = sign * gm / (1 + 1j * omega * tau)
    return gm, tau, residual(label, admittance, model)


def residual(label, data, model):
    worst = float(np.max(np.abs(model - data) / np.abs(data)))
    if worst > FIT_TOLERANCE:
        raise MeasureError(f"{label}: fit misses by {100 * worst:.1f}% "
                           f"(at most {100 * FIT_TOLERANCE:.0f}%)")
    return worst


def fit(folder):
    """Model parameters and fit figures from the block runs in folder."""
    frequency, y, ratio, (voutp, voutn) = read_ports(folder)
    if frequency[0] > CENTRE_HZ or frequency[-1] < CENTRE_HZ:
        raise MeasureError("block runs do not span 2.5 GHz")

    gin, cin, r_in = shunt_fit("input admittance", frequency, y["in", "in"])
    gm1, tau1, r_p = pole_fit("CG transadmittance", frequency, y["p", "in"], -1)
    kgm2, tau2, r_n = pole_fit("CS transadmittance", frequency, y["n", "in"], 1)
    goutp, coutp, r_op = shunt_fit("OUTP admittance", frequency, y["p", "p"])
    goutn, coutn, r_on = shunt_fit("OUTN admittance", frequency, y["n", "n"])

    # The CS transadmittance is pin-referred, so gm2 is taken behind k
    k = float(np.interp(CENTRE_HZ, frequency, np.abs(ratio)))
    if not 0 < k <= 1:
        raise MeasureError(f"coupling ratio k = {k:.3f} lies outside 0 to 1")
    gm2 = kgm2 / k

    for name, value in (("gin", gin), ("goutp", goutp), ("goutn", goutn)):
        if value <= 0:
            raise MeasureError(f"{name} = {value:.3e} S is not positive")
    for name, value in (("tau1", tau1), ("tau2", tau2), ("cin", cin)):
        if value < 0:
            raise MeasureError(f"{name} = {value:.3e} is negative")

    forward = min(np.min(np.abs(y["p", "in"])), np.min(np.abs(y["n", "in"])))
    reverse = max(np.max(np.abs(y[a, b])) for a, b in
                  (("in", "p"), ("in", "n"), ("p", "n"), ("n", "p")))
    if reverse / forward > REVERSE_LIMIT:
        raise MeasureError(f"reverse transadmittance {reverse / forward:.3f} of "
                           f"the forward, the unilateral model does not hold")

    parameters = dict(gin=gin, cin=cin, gm1=gm1, tau1=tau1, k=k, gm2=gm2,
                      tau2=tau2, goutp=goutp, coutp=coutp, voutp=voutp,
                      goutn=goutn, coutn=coutn, voutn=voutn)
    quality = dict(fit_residual_pct=100 * max(r_in, r_p, r_n, r_op, r_on),
                   reverse_pct=100 * reverse / forward)
    return parameters, quality


def balance_db(parameters):
    """Pin-referred balance R1/Rin against k*gm2*R2, both outputs unloaded."""
    p = parameters
    return 20 * math.log10((p["gm1"] / p["goutp"])
                           / (p["k"] * p["gm2"] / p["goutn"]))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill(template, values):
    text = template.read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", value)
    if "@" in text.replace("@@", ""):
        left = text[text.index("@"):][:40]
        raise MeasureError(f"{template.name}: placeholder left unfilled near '{left}'")
    return text


def run(folder, deck, name):
    path = Path(folder) / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / (path.stem + ".log")).write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if line.strip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed (exit {done.returncode}), "
                           f"see {path.stem}.log")


def spice_number(value):
    return f"{value:.6e}"


def bench(folder, header, netlist):
    """Block runs, fit, model run and the gain difference at 2.5 GHz."""
    folder = Path(folder)
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing (make model)")

    # signoff's start-up file sets one thread, the kit's HSPICE reading and the
    # compiled model. A .spiceinit in the run folder would hide it.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasureError("SPICE_USERINIT_DIR is not set (run the bench under signoff)")
    if (folder / ".spiceinit").exists():
        raise MeasureError(f"{folder}/.spiceinit would hide signoff's start-up file")
    for name in ("app", "model"):
        (folder / name).mkdir(exist_ok=True)

    places = dict(HEADER=str(header), NETLIST=str(netlist), FIXTURES=str(FIXTURES))
    run(folder, fill(BLOCKS_DECK, places), "blocks.sp")
    parameters, quality = fit(folder)

    places = dict(HEADER=str(header), FIXTURES=str(FIXTURES))
    places.update({name: spice_number(value) for name, value in parameters.items()})
    run(folder, fill(NETWORK_DECK, places), "network.sp")

    # Both application runs are judged as the ac bench judges its own
    transistors = measure_ac(folder / "app")
    model = measure_ac(folder / "model")

    figures = dict(gain_transistors_db=transistors["gain_2g5_db"],
                   gain_model_db=model["gain_2g5_db"],
                   err_db=model["gain_2g5_db"] - transistors["gain_2g5_db"],
                   balance_db=balance_db(parameters))
    figures.update(quality)
    for name in ("gain_min_db", "imb_worst_db", "phase_worst_deg", "s11_max_db"):
        figures["model_" + name] = model[name]
    return figures, parameters


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Printed in the units a reader of the model expects
UNITS = {"gin": ("gin_ms", 1e3), "cin": ("cin_ff", 1e15), "gm1": ("gm1_ms", 1e3),
         "tau1": ("tau1_ps", 1e12), "k": ("k", 1.0), "gm2": ("gm2_ms", 1e3),
         "tau2": ("tau2_ps", 1e12), "goutp": ("goutp_ms", 1e3),
         "coutp": ("coutp_ff", 1e15), "voutp": ("voutp_v", 1.0),
         "goutn": ("goutn_ms", 1e3), "coutn": ("coutn_ff", 1e15),
         "voutn": ("voutn_v", 1.0)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv == ["bench"]:
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            print(f"error: {missing.args[0]} is not set", file=sys.stderr)
            return 2
        try:
            figures, parameters = bench(folder, header, netlist)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    elif len(argv) == 2 and argv[0] == "fit":
        try:
            parameters, figures = fit(argv[1])
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    else:
        print("error: usage: python3 -m orgbal.model {bench | fit DIR}", file=sys.stderr)
        return 2

    lines = [format_figure(name, value) for name, value in figures.items()]
    lines += [format_figure(UNITS[name][0], value * UNITS[name][1])
              for name, value in parameters.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
