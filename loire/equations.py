"""Hand equations of the LNA."""

import dataclasses
import math

import numpy
from scipy import optimize

from . import ROOT, simulate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# rppd in the kit's model at the typical corner: sheet resistance, width
# offset and contact resistance of each end
RPPD_SHEET_OHMS = 260.0
RPPD_WIDTH_OFFSET_UM = 0.006
RPPD_CONTACT_OHM_UM = 35.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def rppd_ohms(w_um, l_um):
    return RPPD_SHEET_OHMS * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) + 2 * RPPD_CONTACT_OHM_UM / w_um


def ptat_current(sizing, temp_c=27.0):
    """Reference current VT ln(N) / Rptat of the delta-Vbe pair, in A."""
    ratio = sizing.ptat.nx_b / sizing.ptat.nx_a
    return thermal_voltage(temp_c) * math.log(ratio) / rppd_ohms(sizing.rptat.w_um, sizing.rptat.l_um)


def q1_current(sizing, temp_c=27.0):
    """Collector current of Q1: the PTAT current through the mirror ratio, scaled by Q1's emitter count over Qref's."""
    area = (sizing.q1.units * sizing.q1.nx) / (sizing.qref.units * sizing.qref.nx)
    return ptat_current(sizing, temp_c) * sizing.mirror.ratio * area


# npn13G2 unit


class EquationsError(RuntimeError):
    pass


DEVICE_DECK = ROOT / "benches/npn_unit.sp"

# Capacitances are read where rb and the diffusion pole are negligible
CAPACITANCE_HZ = 100e6

DEVICE_FIGURES = ("vbe_op", "ic", "ib", "gm", "gx", "rbx", "re", "xrbx", "xre", "tnom",
                  "y11_im_low", "y12_im_low", "y22_im_low", "h21_probe")


@dataclasses.dataclass(frozen=True)
class Device:
    """Small-signal parameters of npn13G2 units in parallel at one bias (SI units)."""
    nx: int
    units: int
    temp: float
    vce: float
    vbe: float
    ic: float
    gm: float
    cpi: float
    cmu: float
    ccs: float
    rb: float
    re: float
    beta: float
    ft: float

    def array(self, units):
        """The same bias in units instances in parallel."""
        scale = units / self.units
        return dataclasses.replace(self, units=units, ic=self.ic * scale, gm=self.gm * scale, cpi=self.cpi * scale,
                                   cmu=self.cmu * scale, ccs=self.ccs * scale, rb=self.rb / scale, re=self.re / scale)


def unit_device(corner, nx, ic, vce, frequency, folder):
    """Run the kit's npn13G2 of Nx nx at collector current ic and vce, and read its parameters."""
    params = {"nx": nx, "ic_unit": ic, "vce": vce, "f_low_probe": CAPACITANCE_HZ, "f_probe": frequency}
    text = simulate.deck(f"npn13G2 Nx={nx} at {ic * 1e6:.4g} uA", corner, [], DEVICE_DECK, params=params)
    return device_from(simulate.run(text, folder), corner.temp, nx, ic, vce, frequency)


def device_from(figures, temp_c, nx, ic, vce, frequency):
    """Device parameters from the figures of the npn13G2 deck; a missing or implausible figure is an error."""
    missing = [name for name in DEVICE_FIGURES if name not in figures]
    if missing:
        raise EquationsError(f"the npn13G2 run printed no {', '.join(missing)}")
    value = {name: figures[name] for name in DEVICE_FIGURES}
    if not all(math.isfinite(number) for number in value.values()):
        raise EquationsError(f"the npn13G2 run printed a value that is not finite: {value}")
    if abs(value["ic"] / ic - 1) > 0.01:
        raise EquationsError(f"the npn13G2 run settled at {value['ic']:.4g} A, not {ic:.4g} A")

    # Map rbx and re from tnom as ngspice's VBIC does; gx is already at temperature
    ratio = (temp_c + 273.15) / (value["tnom"] + 273.15)
    rb = value["rbx"] * ratio ** value["xrbx"] + 1 / value["gx"]
    re = value["re"] * ratio ** value["xre"]

    # Capacitances from the short-circuit admittances
    omega = 2 * math.pi * CAPACITANCE_HZ
    cmu = -value["y12_im_low"] / omega
    cpi = (value["y11_im_low"] + value["y12_im_low"]) / omega
    ccs = (value["y22_im_low"] + value["y12_im_low"]) / omega

    device = Device(nx=nx, units=1, temp=temp_c, vce=vce, vbe=value["vbe_op"], ic=value["ic"], gm=value["gm"],
                    cpi=cpi, cmu=cmu, ccs=ccs, rb=rb, re=re, beta=value["ic"] / value["ib"],
                    ft=value["h21_probe"] * frequency)
    bad = [field.name for field in dataclasses.fields(device) if getattr(device, field.name) <= 0 and field.name != "temp"]
    if bad:
        raise EquationsError(f"the npn13G2 run gave {', '.join(bad)} at or below zero: {device}")
    return device


# Noise match of the HBT


@dataclasses.dataclass(frozen=True)
class NoiseMatch:
    zopt: complex
    nfmin_db: float
    rn: float


def noise_match(device, frequency, source_kelvin=290.0):
    """Zopt, NFmin and Rn from the thermal noise of rb and re and the shot noise of the base and collector.

    The collector's shot noise appears at the input both as a voltage ic/gm and
    as a current ic y11/gm, which correlates the two. Rn is in ohm at the
    device temperature, and NFmin is referred to a source at source_kelvin.
    """
    kelvin = device.temp + 273.15
    kt4 = 4 * BOLTZMANN * kelvin
    y11 = device.gm / device.beta + 2j * math.pi * frequency * (device.cpi + device.cmu)
    shot = 2 * CHARGE * device.ic

    # Input noise voltage, current and their correlation, in units of 4kT
    rn = device.rb + device.re + shot / device.gm ** 2 / kt4
    current = (shot / device.beta + shot * abs(y11 / device.gm) ** 2) / kt4
    ycor = shot * y11 / device.gm ** 2 / kt4 / rn
    gu = current - abs(ycor) ** 2 * rn

    # Optimum source: cancel the correlation susceptance
    gopt = math.sqrt(gu / rn + ycor.real ** 2)
    bopt = -ycor.imag
    excess = 2 * rn * (gopt + ycor.real) * kelvin / source_kelvin
    return NoiseMatch(1 / complex(gopt, bopt), 10 * math.log10(1 + excess), rn)


# Degenerated stage with its networks


@dataclasses.dataclass(frozen=True)
class Package:
    """Specification's package and band at one corner (SI units)."""
    q_offchip: float
    l_bond: float
    l_ground: float
    c_pad: float
    f_low: float
    f_high: float
    load: float = 50.0

    @property
    def f_centre(self):
        return (self.f_low + self.f_high) / 2

    @classmethod
    def of(cls, corner):
        params = dict(corner.params)
        missing = [field.name for field in dataclasses.fields(cls) if field.name != "load" and field.name not in params]
        if missing:
            raise EquationsError(f"corner {corner.name} has no {', '.join(missing)}")
        return cls(**{field.name: float(params[field.name]) for field in dataclasses.fields(cls) if field.name != "load"})


@dataclasses.dataclass(frozen=True)
class Network:
    """Input and output networks of Q1 (SI units). Lb and Lc are off chip, the rest on chip."""
    le: float
    cbe: float
    cin: float
    lb: float
    rfb: float
    cfb: float
    c1: float
    c2: float
    lc: float


def _omega(frequency):
    return 2 * math.pi * frequency


def _offchip_loss(inductance, package):
    """Series resistance of an off-chip inductor at the specification's Q, taken at the band centre."""
    return _omega(package.f_centre) * inductance / package.q_offchip


def output_admittance(network, package, frequency):
    """Admittance that C1, C2 and the RFOUT pad, bond wire and load present at the collector."""
    w = _omega(frequency)
    pin = 1 / (1j * w * package.c_pad + 1 / (1j * w * package.l_bond + package.load))
    return 1 / (1 / (1j * w * network.c1) + 1 / (1j * w * network.c2 + 1 / pin))


def feedback_admittance(network, frequency):
    return 1 / (network.rfb + 1 / (1j * _omega(frequency) * network.cfb))


def collector_impedance(device, network, package, frequency):
    """Impedance at the collector: output match, Lc with its loss through the bond wire, pad, Ccs and feedback."""
    w = _omega(frequency)
    supply = 1 / (1j * w * (network.lc + package.l_bond) + _offchip_loss(network.lc, package))
    shunt = 1j * w * (package.c_pad + device.ccs + device.cmu) + feedback_admittance(network, frequency)
    return 1 / (output_admittance(network, package, frequency) + supply + shunt)


def _pi_admittance(device, network, frequency):
    return device.gm / device.beta + 1j * _omega(frequency) * (device.cpi + network.cbe)


def core_impedance(device, network, package, frequency):
    """Impedance into the base without feedback: rb, Cpi with Cbe, and re with Le and the ground return.

    The emitter carries the base current and gm vbe, so the emitter inductance
    adds gm (Le + Lground) / (Cpi + Cbe) of real part.
    """
    ypi = _pi_admittance(device, network, frequency)
    emitter = device.re + 1j * _omega(frequency) * (network.le + package.l_ground)
    return device.rb + 1 / ypi + emitter * (1 + device.gm / ypi)


def voltage_gain(device, network, package, frequency):
    """Collector voltage over base voltage."""
    ypi = _pi_admittance(device, network, frequency)
    zcore = core_impedance(device, network, package, frequency)
    return -device.gm * collector_impedance(device, network, package, frequency) / (ypi * zcore)


def degeneration_resistance(device, network, package):
    """Real part that Le and the ground return give the base: gm (Le + Lground) / (Cpi + Cbe)."""
    return device.gm * (network.le + package.l_ground) / (device.cpi + network.cbe)


def base_impedance(device, network, package, frequency, feedback=True):
    """Impedance into the base with Rfb/Cfb (unless feedback is False) and Cmu multiplied by 1 - Av."""
    across = 1j * _omega(frequency) * device.cmu
    if feedback:
        across += feedback_admittance(network, frequency)
    miller = across * (1 - voltage_gain(device, network, package, frequency))
    return 1 / (1 / core_impedance(device, network, package, frequency) + miller)


def _pad_impedance(device, network, package, frequency):
    w = _omega(frequency)
    chip = 1 / (1j * w * network.cin) + base_impedance(device, network, package, frequency)
    return 1 / (1j * w * package.c_pad + 1 / chip)


def port_impedance(device, network, package, frequency):
    """Impedance at the RF input port: Lb with its loss, the bond wire, the pad, Cin and the base."""
    series = 1j * _omega(frequency) * (network.lb + package.l_bond) + _offchip_loss(network.lb, package)
    return series + _pad_impedance(device, network, package, frequency)


def transducer_gain_db(device, network, package, frequency):
    """Power into the load over the power available from the 50 ohm source.

    The output network is lossless apart from the load, so the load's power is
    the power into the output admittance at the collector.
    """
    w = _omega(frequency)
    current = 1 / (package.load + port_impedance(device, network, package, frequency))
    pad = current * _pad_impedance(device, network, package, frequency)
    base = base_impedance(device, network, package, frequency)
    collector = voltage_gain(device, network, package, frequency) * pad * base / (1 / (1j * w * network.cin) + base)
    power = abs(collector) ** 2 * output_admittance(network, package, frequency).real / 2
    return 10 * math.log10(power * 8 * package.load)


def lowest(values):
    """The least of (frequency, value) pairs, as that pair."""
    if not values:
        raise EquationsError("no values to pick the least from")
    return min(values, key=lambda pair: pair[1])


# Hand design at the band centre

MATCH_UNITS = {"le_nh": 1e-9, "lc_nh": 1e-9, "cin_pf": 1e-12, "rfb_ohm": 1.0, "cfb_pf": 1e-12, "r_collector_ohm": 1.0}

# Range of the capacitor searches
SMALLEST_C = 1e-16
LARGEST_C = 1e-10


@dataclasses.dataclass(frozen=True)
class HandDesign:
    corner: str
    unit: Device
    q1: Device
    package: Package
    network: Network
    r_collector: float


def divider(q1, network, package, r_collector):
    """C1 and C2 that present r_collector at the collector and resonate it with Lc at the band centre."""
    frequency = package.f_centre

    def c2_for(c1):
        def excess(c2):
            changed = dataclasses.replace(network, c1=c1, c2=c2)
            return output_admittance(changed, package, frequency).real - 1 / r_collector
        if excess(SMALLEST_C) <= 0:
            return None
        high = 1e-13
        while excess(high) > 0:
            high *= 2
            if high > LARGEST_C:
                return None
        return optimize.brentq(excess, SMALLEST_C, high, xtol=1e-19)

    def susceptance(c1):
        c2 = c2_for(c1)
        if c2 is None:
            return None
        changed = dataclasses.replace(network, c1=c1, c2=c2)
        return (1 / collector_impedance(q1, changed, package, frequency)).imag

    # Step C1 up until the collector turns capacitive, then close in
    c1 = _first_crossing(susceptance, numpy.geomspace(SMALLEST_C, LARGEST_C, 400), rising=True)
    if c1 is None:
        raise EquationsError(f"no C1 and C2 present {r_collector:g} ohm and resonate Lc of {network.lc * 1e9:g} nH "
                             f"at {frequency / 1e6:g} MHz")
    return c1, c2_for(c1)


def input_match(q1, network, package):
    """Cbe that gives the input port a real part equal to the load, and the Lb that then resonates it."""
    frequency = package.f_centre
    w = _omega(frequency)

    def lb_for(cbe):
        changed = dataclasses.replace(network, cbe=cbe)
        return -_pad_impedance(q1, changed, package, frequency).imag / w - package.l_bond

    def excess(cbe):
        changed = dataclasses.replace(network, cbe=cbe, lb=lb_for(cbe))
        return port_impedance(q1, changed, package, frequency).real - package.load

    # Cbe lowers the real part from gm Le / Cpi; take the first crossing
    cbe = _first_crossing(excess, [0.0, *numpy.geomspace(SMALLEST_C, LARGEST_C, 400)], rising=False)
    if cbe is None:
        raise EquationsError(f"no Cbe gives the input {package.load:g} ohm with Le of {network.le * 1e9:g} nH")
    lb = lb_for(cbe)
    if lb <= 0:
        raise EquationsError(f"the input is inductive at {frequency / 1e6:g} MHz without Lb (Lb {lb * 1e9:.3g} nH)")
    return cbe, lb


def _first_crossing(function, steps, rising):
    """Root of function between the first neighbouring steps where it crosses zero upwards (rising) or downwards.

    Steps where function gives None are passed over.
    """
    previous = None
    for step in steps:
        value = function(step)
        if value is None:
            continue
        if previous is not None:
            low, below = previous
            if (below < 0 <= value) if rising else (below > 0 >= value):
                return optimize.brentq(function, low, step, xtol=1e-19)
        previous = (step, value)
    return None


def design(q1, match, package):
    """Network of the hand design from the chosen Le, Lc, Cin, Rfb, Cfb and collector resistance."""
    chosen = {key: match[key] * scale for key, scale in MATCH_UNITS.items()}
    network = Network(le=chosen["le_nh"], cbe=0.0, cin=chosen["cin_pf"], lb=0.0, rfb=chosen["rfb_ohm"],
                      cfb=chosen["cfb_pf"], c1=1e-12, c2=1e-12, lc=chosen["lc_nh"])
    c1, c2 = divider(q1, network, package, chosen["r_collector_ohm"])
    network = dataclasses.replace(network, c1=c1, c2=c2)
    cbe, lb = input_match(q1, network, package)
    return dataclasses.replace(network, cbe=cbe, lb=lb)


def hand_design(sizing, corner, folder):
    """Hand design of Q1 and its networks at the corner, from the kit's model at the bias current."""
    package = Package.of(corner)
    current = q1_current(sizing, corner.temp)
    unit = unit_device(corner, sizing.q1.nx, current / sizing.q1.units, corner.vdd, package.f_centre, folder)
    q1 = unit.array(sizing.q1.units)
    network = design(q1, sizing.match, package)
    return HandDesign(corner.name, unit, q1, package, network, sizing.match["r_collector_ohm"])


def report(hand):
    """The hand design and its predicted figures as text."""
    unit, q1, network, package = hand.unit, hand.q1, hand.network, hand.package
    centre = package.f_centre
    noise = noise_match(q1, centre)
    gains = [(frequency, transducer_gain_db(q1, network, package, frequency))
             for frequency in (package.f_low, centre, package.f_high)]
    worst = lowest(gains)
    rows = [
        ("Q1", f"{q1.units} x npn13G2 Nx {q1.nx}", "sizing file"),
        ("Ic", f"{q1.ic * 1e3:.3f} mA", "VT ln(N) / Rptat through the mirror ratio and Q1 over Qref"),
        ("Le", f"{network.le * 1e9:.3f} nH", "sizing file"),
        ("Cbe", f"{network.cbe * 1e12:.3f} pF", f"input port real part of {package.load:g} ohm"),
        ("Lb", f"{network.lb * 1e9:.3f} nH", "input resonance with the bond wire and pad"),
        ("Cin", f"{network.cin * 1e12:.3f} pF", "sizing file"),
        ("Rfb", f"{network.rfb:.0f} ohm", "sizing file"),
        ("Cfb", f"{network.cfb * 1e12:.3f} pF", "sizing file"),
        ("C1", f"{network.c1 * 1e12:.3f} pF", f"{hand.r_collector:g} ohm at the collector, resonant with Lc"),
        ("C2", f"{network.c2 * 1e12:.3f} pF", f"{hand.r_collector:g} ohm at the collector, resonant with Lc"),
        ("Lc", f"{network.lc * 1e9:.3f} nH", f"sizing file, Q of {package.q_offchip:g}"),
    ]
    lines = [f"Hand design at {centre / 1e6:.0f} MHz, {hand.corner} corner ({unit.temp:g} C, Vce {unit.vce:g} V)", "",
             f"npn13G2 Nx {unit.nx} at {unit.ic * 1e6:.1f} uA, from the kit's model:",
             f"  gm {unit.gm * 1e3:.2f} mS, Cpi {unit.cpi * 1e15:.1f} fF, Cmu {unit.cmu * 1e15:.1f} fF, "
             f"Ccs {unit.ccs * 1e15:.1f} fF, rb {unit.rb:.2f} ohm, re {unit.re:.2f} ohm, beta {unit.beta:.0f}, "
             f"fT {unit.ft / 1e9:.1f} GHz", ""]
    width = max(len(value) for _, value, _ in rows)
    lines += [f"{name:<5}{value:<{width + 2}}{reason}" for name, value, reason in rows]
    lines += ["", "Predicted at the band centre:",
              f"  Zopt of Q1                      {noise.zopt.real:.1f} {'+-'[noise.zopt.imag < 0]} "
              f"j{abs(noise.zopt.imag):.1f} ohm",
              f"  NFmin of Q1, source at 290 K    {noise.nfmin_db:.3f} dB",
              f"  Degeneration real part          {degeneration_resistance(q1, network, package):.1f} ohm",
              f"  Base resistance without Rfb/Cfb {base_impedance(q1, network, package, centre, False).real:.1f} ohm",
              f"  Base resistance with Rfb/Cfb    {base_impedance(q1, network, package, centre).real:.1f} ohm",
              f"  Transducer gain                 {gains[1][1]:.2f} dB",
              f"  Lowest gain in the band         {worst[1]:.2f} dB at {worst[0] / 1e6:.0f} MHz"]
    return "\n".join(lines) + "\n"
