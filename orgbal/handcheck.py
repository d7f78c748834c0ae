# ==============================================================================
# handcheck.py  hand equations against ngspice
# ==============================================================================
"""Simulate orgbal_afe at tt (or one corner of orgbal.tracking) in normal mode
and compare gain, match, balance, the cancellation of M1's channel noise and
the noise factor by source with orgbal.hand.

Run from the project root: python3 -m orgbal.handcheck [--corner NAME]
"""

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from orgbal import hand
from orgbal.corners import CORNERS, CROSSINGS, PDK, models

ROOT = Path(__file__).resolve().parent.parent
KIT = PDK / "libs.tech/combined/sky130.lib.spice"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FREQUENCY = 2.5e9
CHOKE_L = 17e-9
CHOKE_R = 26.7

M1 = "@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"
M1C = "@m.xdut.xcore.xm1c.msky130_fd_pr__nfet_01v8"
M1R = "@m.xdut.xcore.xm1r.msky130_fd_pr__nfet_01v8"
M2 = "@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8"
M2C = "@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8"
SPICE = ["balun_core", "bias_mirror", "tap_amp_pair", "cap_div", "peak_det_pair", "sa_comp", "orgbal_selftest", "orgbal_afe"]
FIXTURES = ["port", "choke", "quad", "iref"]


def application():
    """orgbal_afe in normal mode with its application circuit and AC drive."""
    return [
        "VDD VDD 0 {vdd}",
        "VSRC SRC 0 dc 0 ac 1",
        "XPORT SRC RFIN port50",
        "XCHOKE RFIN 0 choke_series",
        "XIREF VDD IREF iref",
        "XQUADP OUTP 0 quad_load",
        "XQUADN OUTN 0 quad_load",
        "ITESTP 0 OUTP dc 0 ac 0",
        "ITESTN 0 OUTN dc 0 ac 0",
        "XDUT VDD 0 RFIN OUTP OUTN IREF 0 0 0 0 0 CMP_OUT orgbal_afe",
    ]


def echo_complex(tag, *names):
    """Control lines that echo each complex vector as its real and imaginary part."""
    lines = []
    for name in names:
        lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
    return lines + [f"echo {tag} " + " ".join(f"$&{name}_re $&{name}_im" for name in names)]


def output_admittances():
    """Control lines that drive each output alone and echo its admittance."""
    return [
        "alter VSRC ac = 0",
        "alter ITESTP ac = 1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let yp = 1 / v(outp)",
        *echo_complex("YP", "yp"),
        "alter ITESTP ac = 0",
        "alter ITESTN ac = 1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let yn = 1 / v(outn)",
        *echo_complex("YN", "yn"),
        "alter ITESTN ac = 0",
    ]


def replica_resistors():
    """Instance lines of RP and RF from balun_core, renamed onto test nodes."""
    text = (ROOT / "spice/balun_core.spice").read_text()
    lines = []
    for name in ("XRP", "XRF"):
        found = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\S+\s+(\S+.*)$", text)
        if not found:
            sys.exit(f"error: no {name} in spice/balun_core.spice")
        lines.append(f"{name}T T{name} 0 0 {found.group(1)}")
        lines.append(f"V{name}T T{name} 0 1")
    return lines


def deck(corner=None):
    includes = [f".include {ROOT}/spice/{name}.spice" for name in SPICE]
    includes += [f".include {ROOT}/benches/fixtures/{name}.spice" for name in FIXTURES]
    op = " ".join(f"$&{device}[{name}]" for device in (M1, M1R, M2, M1C, M2C) for name in ("gm", "gmbs", "gds"))
    return "\n".join([
        "* orgbal hand check",
        *header(corner),
        f".include {CELLS}",
        *includes,
        f".param vdd = {1.8 if corner is None else corner[2]}",
        *application(),
        "* RP and RF alone at 1 V, for their resistance",
        *replica_resistors(),
        ".control",
        "set num_threads=1",
        "op",
        f"echo OPS {op}",
        "let rp = -1 / i(vxrpt)",
        "let rf = -1 / i(vxrft)",
        "echo REP $&rp $&rf",
        "let r1 = (v(vdd) - v(outp)) / @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]",
        "let r2 = (v(vdd) - v(outn)) / @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]",
        "echo RES $&r1 $&r2",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let zin = v(rfin) / i(v.xport.vsense)",
        "let gp = v(outp) / v(rfin)",
        "let gn = v(outn) / v(rfin)",
        "let k = v(xdut.xcore.g2) / v(rfin)",
        *echo_complex("AC", "zin", "gp", "gn", "k"),
        *output_admittances(),
        "alter VSRC ac = 1",
        f"noise v(outp) vsrc lin 1 {FREQUENCY} {FREQUENCY} 1",
        "print all",
        f"noise v(outp,outn) vsrc lin 1 {FREQUENCY} {FREQUENCY} 1",
        "print all",
        ".endc",
        ".end",
    ]) + "\n"


def complex_values(text):
    """Pairs of real and imaginary parts."""
    numbers = [float(part) for part in text.split()]
    return [complex(real, imaginary) for real, imaginary in zip(numbers[::2], numbers[1::2])]


def header(corner):
    """The kit's tt section, or the model files of one corner of orgbal.corners."""
    if corner is None:
        return [f".lib {KIT} tt"]
    _, process, _, temperature, passives = corner
    return [*models(process, passives), f".temp {temperature}"]


def simulate(corner=None):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "handcheck.sp"
        path.write_text(deck(corner))
        # The kit's models read otherwise without HSPICE compatibility
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "OPS" not in done.stdout:
        sys.exit(f"error: ngspice failed\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    found = {}
    for tag, rest in re.findall(r"(?m)^(OPS|RES|REP|AC|YP|YN) (.*)$", done.stdout):
        found[tag] = rest.split() if tag in ("OPS", "RES", "REP") else complex_values(rest)
    noise = re.findall(r"(?m)^(onoise\S*|inoise_spectrum|onoise_spectrum) = (\S+)", done.stdout)
    half = len(noise) // 2
    found["noise_p"] = {name: float(value) for name, value in noise[:half]}
    found["noise_d"] = {name: float(value) for name, value in noise[half:]}
    missing = {"OPS", "RES", "REP", "AC", "YP", "YN"} - set(found)
    if missing or not half:
        sys.exit(f"error: the run printed no {sorted(missing) or 'noise'}")
    return found


def compare(corner=None):
    sim = simulate(corner)
    ops = [float(value) for value in sim["OPS"]]
    m1 = hand.Device(gm=ops[0], gmb=ops[1], gds=ops[2])
    m2 = hand.Device(gm=ops[6], gmb=ops[7], gds=ops[8])
    m1c = hand.Device(gm=ops[9], gmb=ops[10], gds=ops[11])
    m2c = hand.Device(gm=ops[12], gmb=ops[13], gds=ops[14])

    # The replica node floats at RF behind RP and RF, so the replica's
    # conductance reaches RFIN in series with them.
    rp, rf = (float(value) for value in sim["REP"])
    replica = 1 / (1 / (ops[3] + ops[4] + ops[5]) + hand.parallel(rp, rf))
    r1, r2 = (float(value) for value in sim["RES"])
    zin, gp, gn, k_sim = sim["AC"]
    omega = 2 * math.pi * FREQUENCY
    yp, yn = sim["YP"][0], sim["YN"][0]

    # Output loads from the simulated node admittance (the capacitance, and the
    # conductance beyond the resistor and the branch's own output conductance),
    # k from the gate
    choke_g = CHOKE_R / (CHOKE_R ** 2 + (omega * CHOKE_L) ** 2)
    balun = hand.Balun(m1=m1, m2=m2, r1=r1, r2=r2, m1c=m1c, m2c=m2c, load_p=yp.imag / omega,
                       temperature=273.15 + (27 if corner is None else corner[3]),
                       load_n=yn.imag / omega, shunt_g=replica + choke_g,
                       load_g_p=yp.real - 1 / r1 - hand.output_conductance(m1.gds, m1c),
                       load_g_n=yn.real - 1 / r2 - hand.output_conductance(m2.gds, m2c))
    balun.cc = 1.0
    m2.cgg = m2.cgd = 0.0
    outp, outn, _ = hand.gains(balun, FREQUENCY)
    outn *= abs(k_sim)
    rin = hand.input_resistance(balun)
    s11_hand = 20 * math.log10(abs((rin - 50) / (rin + 50)))
    s11_sim = 20 * math.log10(abs((zin - 50) / (zin + 50)))

    parts = hand.noise(balun, FREQUENCY)
    m1_p, _, m1_d = (math.sqrt(value) for value in parts["m1"])
    key = "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id"
    sim_p, sim_d = sim["noise_p"].get(key), sim["noise_d"].get(key)
    if sim_p is None or sim_d is None:
        sys.exit(f"error: no {key} in the noise summary")
    inoise = sim["noise_d"]["inoise_spectrum"]
    # The port is noiseless, so inoise is the circuit's own noise at the pin
    nf_sim = 10 * math.log10(1 + inoise ** 2 / (4 * hand.BOLTZMANN * hand.T0 * 50))

    def db(value):
        return 20 * math.log10(abs(value))

    rows = [
        ("OUTP over the pin", "dB", db(outp), db(gp)),
        ("OUTN over the pin", "dB", db(outn), db(gn)),
        ("Differential gain", "dB", db(outp - outn), db(gp - gn)),
        ("Imbalance", "dB", db(outp) - db(outn), db(gp) - db(gn)),
        ("Phase error", "deg", (math.degrees(math.atan2((outp / outn).imag, (outp / outn).real)) % 360) - 180,
         (math.degrees(math.atan2((gp / gn).imag, (gp / gn).real)) % 360) - 180),
        ("Input resistance", "ohm", rin, zin.real),
        ("S11", "dB", s11_hand, s11_sim),
        ("M1 channel noise at OUTP", "nV/rtHz", m1_p * 1e9, sim_p * 1e9),
        ("M1 channel noise at OUTP-OUTN", "nV/rtHz", m1_d * 1e9, sim_d * 1e9),
        ("M1 noise cancelled at OUTP-OUTN", "dB", db(m1_d / m1_p), db(sim_d / sim_p)),
        ("Noise figure", "dB", hand.noise_figure_db(balun, FREQUENCY), nf_sim),
    ]
    print(f"Operating point: gm1 {m1.gm*1e3:.2f} mS, gmb1 {m1.gmb*1e3:.2f} mS, gds1 {m1.gds*1e3:.3f} mS, "
          f"gm2 {m2.gm*1e3:.2f} mS, gds2 {m2.gds*1e3:.3f} mS, gm of the cascodes {m1c.gm*1e3:.1f} and "
          f"{m2c.gm*1e3:.1f} mS, R1 {r1:.1f} ohm, R2 {r2:.1f} ohm, replica path {1e3*replica:.2f} mS, "
          f"k {abs(k_sim):.3f}, C(OUTP) {balun.load_p*1e15:.0f} fF, C(OUTN) {balun.load_n*1e15:.0f} fF, "
          f"G(OUTP) {balun.load_g_p*1e3:.2f} mS, G(OUTN) {balun.load_g_n*1e3:.2f} mS beyond R1, R2 and the cascodes")
    print()
    print(f"| {'Quantity at 2.5 GHz':32s} | {'Unit':8s} | {'Hand':>8s} | {'Simulated':>9s} |")
    print(f"|{'-'*34}|{'-'*10}|{'-'*10}|{'-'*11}|")
    for name, unit, hand_value, sim_value in rows:
        print(f"| {name:32s} | {unit:8s} | {hand_value:8.2f} | {sim_value:9.2f} |")
    print()

    # Noise factor above 1 by source
    total = sim["noise_d"]["onoise_spectrum"]
    factor = inoise ** 2 / (4 * hand.BOLTZMANN * hand.T0 * 50)

    def share(*prefixes, suffix=""):
        picked = [value for name, value in sim["noise_d"].items()
                  if name.startswith(prefixes) and name.endswith(suffix)
                  and not name.endswith(("_thermal", "_1overf", "overf", ".id", ".rd", ".rs", ".igs", ".igd",
                                         ".igb", ".rg", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb"))]
        return sum(value ** 2 for value in picked) / total ** 2 * factor

    def exact(name):
        value = sim["noise_d"].get(name)
        if value is None:
            sys.exit(f"error: no {name} in the noise summary")
        return value ** 2 / total ** 2 * factor

    core = "onoise.m.xdut.xcore."
    source = parts["source"][2]
    split = [
        ("M2 channel", parts["m2"][2] / source, exact(f"{core}xm2.msky130_fd_pr__nfet_01v8.id")),
        ("M2 flicker", 0.0, exact(f"{core}xm2.msky130_fd_pr__nfet_01v8.1overf")),
        ("R1", parts["r1"][2] / source, share("onoise_r.xdut.xcore.xr1")),
        ("R2", parts["r2"][2] / source, share("onoise_r.xdut.xcore.xr2")),
        ("M1", parts["m1"][2] / source, share(f"{core}xm1.")),
        ("Replica path and choke loss", parts["shunt"][2] / source,
         share(f"{core}xm1r.", "onoise_r.xdut.xcore.xrp", "onoise_r.xdut.xcore.xrf", "onoise_r.xchoke")),
    ]
    split.append(("Everything else", sum(value[2] for name, value in parts.items()
                                         if name not in ("source", "m1", "m2", "r1", "r2", "shunt")) / source,
                  factor - sum(row[2] for row in split)))
    split.append(("Total", sum(row[1] for row in split), factor))
    print(f"| {'Noise factor above 1, 2.5 GHz':32s} | {'Hand':>8s} | {'Simulated':>9s} |")
    print(f"|{'-'*34}|{'-'*10}|{'-'*11}|")
    for name, hand_value, sim_value in split:
        print(f"| {name:32s} | {hand_value:8.3f} | {sim_value:9.3f} |")
    print()

    resistors = {name: value for name, value in sim["noise_d"].items()
                 if name.startswith("onoise_r.") and not name.endswith(("_thermal", "_1overf"))}
    print("Resistor noise at OUTP-OUTN (nV/rtHz): " + ", ".join(
        f"{name.removeprefix('onoise_r.').removesuffix('.rsky130_fd_pr__res_generic_po')} {value*1e9:.3f}"
        for name, value in resistors.items()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv:
        return compare()
    named = {corner[0]: corner for corner in CORNERS + CROSSINGS}
    if len(argv) != 2 or argv[0] != "--corner" or argv[1] not in named:
        sys.exit(f"error: usage: python3 -m orgbal.handcheck [--corner {{{','.join(named)}}}]")
    return compare(named[argv[1]])


if __name__ == "__main__":
    main()
