# ==============================================================================
# hand.py  CG+CS balun gain, pole and noise expressions
# ==============================================================================
"""Small-signal expressions of the common-gate plus common-source balun.

All quantities are SI. The input is the pin voltage vin at RFIN; the CG
device M1 takes it at its source and the CS device M2 at its gate through the
coupling divider k = Cc / (Cc + Cin2). Each branch may carry a cascode, whose
input impedance then loads the device's drain in place of the output load.
Loads are complex admittances so that the output poles follow from the same
expressions.
"""

import cmath
import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
T0 = 290.0


# ------------------------------------------------------------------------------
# Operating point of one device
# ------------------------------------------------------------------------------

@dataclass
class Device:
    gm: float
    gmb: float = 0.0
    gds: float = 0.0
    cgg: float = 0.0
    cgd: float = 0.0
    cdd: float = 0.0
    gamma: float = 1.0


@dataclass
class Balun:
    """Element values of the core with its loads, for one corner."""
    m1: Device
    m2: Device
    r1: float
    r2: float
    m1c: Device = None
    m2c: Device = None
    cc: float = 2e-12
    rb: float = 10e3
    load_p: float = 150e-15       # load capacitance beyond the top device's drain
    load_n: float = 150e-15
    load_g_p: float = 0.0
    load_g_n: float = 0.0
    cbal: float = 0.0
    shunt_g: float = 0.0
    source_r: float = 50.0
    temperature: float = 300.15
    extra: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Gain and match
# ------------------------------------------------------------------------------

def cg_input_resistance(gm, gmb, gds, load):
    """Resistance looking into the CG source with a drain load impedance."""
    return (1 + gds * load) / (gm + gmb + gds)


def cascode_input(cascode, load):
    """Impedance looking into a cascode's source with its drain load."""
    if cascode is None:
        return load
    return (1 + cascode.gds * load) / (cascode.gm + cascode.gmb + cascode.gds)


def branch_factor(gds, cascode, load):
    """Output voltage per unit of drain drive current, the device's gds
    acting against the impedance at its drain."""
    return load / (1 + gds * cascode_input(cascode, load))


def cg_gain(gm, gmb, gds, load, cascode=None):
    """OUTP over the pin voltage."""
    return (gm + gmb + gds) * branch_factor(gds, cascode, load)


def cs_gain(k, gm, gds, load, cascode=None):
    """OUTN over the pin voltage, negative."""
    return -k * gm * branch_factor(gds, cascode, load)


def coupling(cc, cin):
    return cc / (cc + cin)


def cs_input_capacitance(device, gain):
    """Gate capacitance of the CS device with the Miller multiplication of Cgd."""
    return device.cgg - device.cgd + device.cgd * (1 + abs(gain))


def parallel(*impedances):
    return 1 / sum(1 / value for value in impedances)


def load_impedance(resistance, capacitance, frequency, conductance=0.0):
    """Resistor with a load capacitance and a load conductance across it."""
    return 1 / complex(1 / resistance + conductance, 2 * math.pi * frequency * capacitance)


def pole_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def output_capacitances(balun):
    top_p = balun.m1c or balun.m1
    top_n = balun.m2c or balun.m2
    return (balun.load_p + top_p.cdd,
            balun.load_n + top_n.cdd + balun.cbal)


def gains(balun, frequency):
    """(OUTP, OUTN, k) over the pin voltage at one frequency."""
    cap_p, cap_n = output_capacitances(balun)
    zp = load_impedance(balun.r1, cap_p, frequency, balun.load_g_p)
    zn = load_impedance(balun.r2, cap_n, frequency, balun.load_g_n)
    m1, m2 = balun.m1, balun.m2
    outp = cg_gain(m1.gm, m1.gmb, m1.gds, zp, balun.m1c)
    # The Miller gain and k depend on each other; three passes converge.
    # With a cascode, M2's own drain swings only by its gain into the cascode.
    outn, k = -balun.r2 * m2.gm, 1.0
    for _ in range(3):
        drain = outn if balun.m2c is None else outn * cascode_input(balun.m2c, zn) / zn
        k = coupling(balun.cc, cs_input_capacitance(m2, drain))
        outn = cs_gain(k, m2.gm, m2.gds, zn, balun.m2c)
    return outp, outn, k


def input_resistance(balun):
    """Real input resistance at midband: CG, replica and choke loss in parallel."""
    m1 = balun.m1
    cg = cg_input_resistance(m1.gm, m1.gmb, m1.gds, cascode_input(balun.m1c, balun.r1).real)
    return 1 / (1 / cg + balun.shunt_g)


def s11_db(balun, frequency=None):
    """Reflection at the resonance, where the input is real."""
    rin = input_resistance(balun)
    gamma = (rin - balun.source_r) / (rin + balun.source_r)
    return 20 * math.log10(max(abs(gamma), 1e-12))


def differential_gain_db(balun, frequency):
    outp, outn, _ = gains(balun, frequency)
    return 20 * math.log10(abs(outp - outn))


def imbalance_db(balun, frequency):
    outp, outn, _ = gains(balun, frequency)
    return 20 * math.log10(abs(outp) / abs(outn))


def phase_error_deg(balun, frequency):
    outp, outn, _ = gains(balun, frequency)
    error = math.degrees(cmath.phase(outp / outn)) - 180
    return (error + 180) % 360 - 180


# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

def balance_r2(r1, rin, k, gm2, gds2):
    """R2 from the pin-referred balance R1/Rin = k*gm2*(R2 || ro2)."""
    target = r1 / rin / (k * gm2)
    if target * gds2 >= 1:
        raise ValueError("ro2 is too low for the balance")
    return 1 / (1 / target - gds2)


def balance_gm2(r1, rin, k, r2, gds2):
    """gm2 that balances fixed R1 and R2."""
    return r1 / rin / (k * parallel(r2, 1 / gds2) if gds2 else k * r2)


def balance_cap(r1, cap_p, r2_effective, cap_n):
    """Cbal on OUTN that equals the output time constants."""
    return r1 * cap_p / r2_effective - cap_n


# ------------------------------------------------------------------------------
# Noise at the outputs
# ------------------------------------------------------------------------------

def output_conductance(gds, cascode):
    """Conductance looking into a branch's output node."""
    if cascode is None:
        return gds
    return gds * cascode.gds / (cascode.gm + cascode.gmb + cascode.gds + gds)


def parallel_output(load, gds, cascode):
    return load / (1 + output_conductance(gds, cascode) * load)


def noise(balun, frequency):
    """Noise densities (V^2/Hz) at OUTP, OUTN and OUTP-OUTN of each source."""
    kt = BOLTZMANN * balun.temperature
    m1, m2 = balun.m1, balun.m2
    cap_p, cap_n = output_capacitances(balun)
    zp = load_impedance(balun.r1, cap_p, frequency, balun.load_g_p)
    zn = load_impedance(balun.r2, cap_n, frequency, balun.load_g_n)
    outp, outn, k = gains(balun, frequency)
    g1 = m1.gm + m1.gmb
    rest = 1 / balun.shunt_g if balun.shunt_g else math.inf
    rs_shunt = parallel(balun.source_r, rest) if rest != math.inf else balun.source_r
    rin = input_resistance(balun)
    node = parallel(balun.source_r, rin)

    contributions = {}

    # Source at T0, divided into the input
    vx = math.sqrt(4 * BOLTZMANN * T0 * balun.source_r) * rin / (balun.source_r + rin)
    contributions["source"] = (outp * vx, outn * vx)

    # M1 channel noise: part returns through the source, so the outputs move together
    current = math.sqrt(4 * kt * m1.gamma * m1.gm)
    drain = current / (1 + g1 * rs_shunt)
    vx = drain * rs_shunt
    contributions["m1"] = (-drain * zp, outn * vx)

    # M2 channel noise
    current = math.sqrt(4 * kt * m2.gamma * m2.gm)
    on_n = branch_factor(m2.gds, balun.m2c, zn)
    contributions["m2"] = (0.0, -current * on_n)

    # Load resistors, against the output resistance of each branch
    contributions["r1"] = (math.sqrt(4 * kt / balun.r1) * parallel_output(zp, m1.gds, balun.m1c), 0.0)
    contributions["r2"] = (0.0, math.sqrt(4 * kt / balun.r2) * parallel_output(zn, m2.gds, balun.m2c))

    # Choke loss and replica at the input node
    if balun.shunt_g:
        vx = math.sqrt(4 * kt * balun.shunt_g) * node
        contributions["shunt"] = (outp * vx, outn * vx)

    # Gate bias resistor against the gate node capacitance
    miller = outn / max(k, 1e-9)
    if balun.m2c is not None:
        miller *= cascode_input(balun.m2c, zn) / zn
    cin2 = cs_input_capacitance(m2, miller)
    gate = load_impedance(balun.rb, balun.cc + cin2, frequency)
    vg = math.sqrt(4 * kt / balun.rb) * gate
    contributions["rb"] = (0.0, -m2.gm * vg * on_n)

    return {name: (abs(p) ** 2, abs(n) ** 2, abs(p - n) ** 2) for name, (p, n) in contributions.items()}


def noise_figure_db(balun, frequency):
    parts = noise(balun, frequency)
    total = sum(value[2] for value in parts.values())
    return 10 * math.log10(total / parts["source"][2])
