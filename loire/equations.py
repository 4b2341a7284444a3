"""Hand equations of the LNA."""

import dataclasses
import itertools
import math
from pathlib import Path

import numpy
from scipy import optimize

from . import ROOT, simulate, spec, spiral
from .devices import cmim_farads, rppd_ohms
from .spec import LIMITS

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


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

# Vce step of the avalanche sweep, three each side of the bias, and the Vce
# shift either side at which Cmu is read again
AVALANCHE_STEP = 0.02
CMU_SHIFT = 0.1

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


def _unit_figures(corner, nx, ic, vce, frequency, folder):
    params = {"nx": nx, "ic_unit": ic, "vce": vce, "vce_step": AVALANCHE_STEP, "vce_shift": CMU_SHIFT,
              "f_low_probe": CAPACITANCE_HZ, "f_probe": frequency}
    text = simulate.deck(f"npn13G2 Nx={nx} at {ic * 1e6:.4g} uA", corner, [], DEVICE_DECK, params=params)
    return simulate.run(text, folder)


def unit_device(corner, nx, ic, vce, frequency, folder):
    """Run the kit's npn13G2 of Nx nx at collector current ic and vce, and read its parameters."""
    return device_from(_unit_figures(corner, nx, ic, vce, frequency, folder), corner.temp, nx, ic, vce, frequency)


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
    junction: "Junction"
    package: Package
    network: Network
    bias: "Bias"
    r_collector: float
    vce_peak: float
    icp1db: float
    starting: bool = False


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


def sized_design(sizing, corner, folder, limits=LIMITS, current=None):
    """The block as sized at the corner: Q1 and its bias from the kit's model at the bias current (or at
    current, in A), and the sizing's own networks."""
    package = Package.of(corner)
    current = q1_current(sizing, corner.temp) if current is None else current
    unit, junction = unit_junction(corner, sizing.q1.nx, current / sizing.q1.units, corner.vdd, package.f_centre,
                                   Path(folder) / "q1")
    q1 = unit.array(sizing.q1.units)
    network = sizing_network(sizing)

    # Qref at the current density of Q1, its collector about one Vbe up
    reference = unit_device(corner, sizing.qref.nx, current * sizing.qref.nx / (sizing.q1.units * sizing.q1.nx),
                            unit.vbe, package.f_centre, Path(folder) / "qref")
    bias = Bias(rb1=rppd_ohms(sizing.rb1.w_um, sizing.rb1.l_um),
                rbal=rppd_ohms(sizing.rbal.w_um, sizing.rbal.l_um) * sizing.rbal.segments,
                cdec=cmim_farads(sizing.cdec.w_um, sizing.cdec.l_um), qref=reference.array(sizing.qref.units))
    presented = 1 / output_admittance(network, package, package.f_centre).real
    return HandDesign(corner.name, unit, q1, junction.array(sizing.q1.units), package, network, bias, presented,
                      spec.bound("vce_peak", "max", "V", limits), spec.bound("icp1db", "min", "dBm", limits))


def starting_point(sized, match):
    """The hand design's own networks, solved from its first choices on the Q1 and bias of a sized design."""
    return dataclasses.replace(sized, network=design(sized.q1, match, sized.package),
                               r_collector=match["r_collector_ohm"], starting=True)


def hand_design(sizing, match, corner, folder, limits=LIMITS):
    """Hand design of Q1 and its networks at the corner, from the first choices in match."""
    return starting_point(sized_design(sizing, corner, folder, limits), match)


def sizing_network(sizing):
    """The block's own networks from the sizing file, Le from the spiral's geometry."""
    coil = spiral.Spiral(w=sizing.spiral.w_um * 1e-6, s=sizing.spiral.s_um * 1e-6, d=sizing.spiral.d_um * 1e-6,
                         nr_r=sizing.spiral.turns)
    capacitors = sizing.capacitors
    return Network(le=spiral.inductance(coil), cbe=capacitors.cbe_pf * 1e-12, cin=capacitors.cin_pf * 1e-12,
                   lb=sizing.offchip.lb_nh * 1e-9, rfb=sizing.resistors.rfb_ohm, cfb=capacitors.cfb_pf * 1e-12,
                   c1=capacitors.c1_pf * 1e-12, c2=capacitors.c2_pf * 1e-12, lc=sizing.offchip.lc_nh * 1e-9)


def _iip3_lines(q1, junction, network, package, bias):
    """One line of hand IIP3 for each tone pair, the lower product first."""
    lines = []
    for low, high in TONE_PAIRS:
        below, above = hand_iip3(q1, junction, network, package, bias, low, high)
        lines.append(f"  {low / 1e6:.0f}/{high / 1e6:.0f} MHz  {min(below, above):6.2f} dBm "
                     f"(product below the tones {below:.2f}, above {above:.2f})")
    return lines


def report(hand):
    """A design and its predicted figures as text: the block as sized, or the hand design's starting point."""
    unit, q1, network, package = hand.unit, hand.q1, hand.network, hand.package
    centre = package.f_centre
    noise = noise_match(q1, centre)
    gains = [(frequency, transducer_gain_db(q1, network, package, frequency))
             for frequency in (package.f_low, centre, package.f_high)]
    worst = lowest(gains)
    port = port_impedance(q1, network, package, centre)
    collector = f"{hand.r_collector:.0f} ohm at the collector"
    if hand.starting:
        chosen = "hand design file"
        reasons = {"Le": chosen, "Cbe": f"input port real part of {package.load:g} ohm",
                   "Lb": "input resonance with the bond wire and pad", "Cin": chosen, "Rfb": chosen, "Cfb": chosen,
                   "C1": f"{collector}, resonant with Lc", "C2": f"{collector}, resonant with Lc", "Lc": chosen}
        lines = [f"Hand design's starting point at {centre / 1e6:.0f} MHz, {hand.corner} corner: its first choices "
                 f"on the same Q1 and bias", ""]
    else:
        reasons = {name: "sizing file" for name in ("Cbe", "Lb", "Cin", "Rfb", "Cfb", "Lc")}
        reasons.update(Le="spiral of the sizing file", C1=f"sizing file, {collector}", C2=f"sizing file, {collector}")
        lines = [f"Block as sized at {centre / 1e6:.0f} MHz, {hand.corner} corner ({unit.temp:g} C, Vce {unit.vce:g} V)",
                 "", f"npn13G2 Nx {unit.nx} at {unit.ic * 1e6:.1f} uA, from the kit's model:",
                 f"  gm {unit.gm * 1e3:.2f} mS, Cpi {unit.cpi * 1e15:.1f} fF, Cmu {unit.cmu * 1e15:.1f} fF, "
                 f"Ccs {unit.ccs * 1e15:.1f} fF, rb {unit.rb:.2f} ohm, re {unit.re:.2f} ohm, beta {unit.beta:.0f}, "
                 f"fT {unit.ft / 1e9:.1f} GHz", ""]
    rows = [
        ("Q1", f"{q1.units} x npn13G2 Nx {q1.nx}", "sizing file"),
        ("Ic", f"{q1.ic * 1e3:.3f} mA", "VT ln(N) / Rptat through the mirror ratio and Q1 over Qref"),
        ("Le", f"{network.le * 1e9:.3f} nH", reasons["Le"]),
        ("Cbe", f"{network.cbe * 1e12:.3f} pF", reasons["Cbe"]),
        ("Lb", f"{network.lb * 1e9:.3f} nH", reasons["Lb"]),
        ("Cin", f"{network.cin * 1e12:.3f} pF", reasons["Cin"]),
        ("Rfb", f"{network.rfb:.0f} ohm", reasons["Rfb"]),
        ("Cfb", f"{network.cfb * 1e12:.3f} pF", reasons["Cfb"]),
        ("C1", f"{network.c1 * 1e12:.3f} pF", reasons["C1"]),
        ("C2", f"{network.c2 * 1e12:.3f} pF", reasons["C2"]),
        ("Lc", f"{network.lc * 1e9:.3f} nH", f"{reasons['Lc']}, Q of {package.q_offchip:g}"),
    ]
    width = max(len(value) for _, value, _ in rows)
    lines += [f"{name:<5}{value:<{width + 2}}{reason}" for name, value, reason in rows]
    lines += ["", "Predicted at the band centre:",
              f"  Zopt of Q1                      {noise.zopt.real:.1f} {'+-'[noise.zopt.imag < 0]} "
              f"j{abs(noise.zopt.imag):.1f} ohm",
              f"  NFmin of Q1, source at 290 K    {noise.nfmin_db:.3f} dB",
              f"  Impedance at the RF port        {port.real:.1f} {'+-'[port.imag < 0]} j{abs(port.imag):.1f} ohm",
              f"  Degeneration real part          {degeneration_resistance(q1, network, package):.1f} ohm",
              f"  Base resistance without Rfb/Cfb {base_impedance(q1, network, package, centre, False).real:.1f} ohm",
              f"  Base resistance with Rfb/Cfb    {base_impedance(q1, network, package, centre).real:.1f} ohm",
              f"  Transducer gain                 {gains[1][1]:.2f} dB",
              f"  Lowest gain in the band         {worst[1]:.2f} dB at {worst[0] / 1e6:.0f} MHz"]

    # IIP3 from the Volterra kernels, fed from the mirror node through Rb1
    bias, junction = hand.bias, hand.junction
    lines += ["", f"Hand IIP3, Rb1 {bias.rb1 / 1e3:.2f} kohm from the mirror node (Rbal {bias.rbal / 1e3:.1f} kohm, "
              f"Cdec {bias.cdec * 1e12:.2f} pF):"]
    lines += _iip3_lines(q1, junction, network, package, bias)
    tau = bias_time_constant(q1, network, package, bias)
    lines.append(f"  Slowest bias time constant {tau * 1e9:.1f} ns, so a two-tone window starts after "
                 f"{10 * tau * 1e9:.0f} ns")

    # Class-A compression bound at the collector
    power, vpk = collector_power_bound(q1.ic, unit.vce, hand.vce_peak, hand.r_collector)
    loss = collector_loss_db(q1, network, package)
    lines += ["", f"Compression bound, P = Vpk Ipk / 2 with Ipk = Ic and Vce at most {hand.vce_peak:g} V:",
              f"  Vpk at the collector            {vpk:.3f} V",
              f"  Collector power                 {10 * math.log10(power / 1e-3):.2f} dBm",
              f"  Loss to the load (Lc, Rfb, Ccs) {loss:.2f} dB",
              f"  Highest ICP1dB at the gain      {icp1db_bound_dbm(power, loss, gains[1][1]):.2f} dBm",
              f"  Peak Vce at ICP1dB {hand.icp1db:g} dBm    "
              f"{peak_vce(hand.icp1db, gains[1][1] + loss, q1.ic, unit.vce):.3f} V"]
    return "\n".join(lines) + "\n"


# Third-order intercept of the stage

# Tone pairs of the two-tone benches
TONE_PAIRS = ((2110e6, 2120e6), (2130e6, 2140e6), (2160e6, 2170e6))

# Relative current step of the runs that give the power series of the junction
JUNCTION_STEP = 0.05


@dataclasses.dataclass(frozen=True)
class Junction:
    """Power series of Q1's nonlinear currents (SI units).

    In the intrinsic vbe: the collector current (g), the base current (h) and
    the base-emitter charge (c), whose first-order terms are gm, gm/beta and
    Cpi. In the intrinsic vcb: the avalanche current from the collector into
    the base, as the fraction m of the collector current, and the
    base-collector charge (k), whose first-order term is Cmu.
    """
    g2: float
    g3: float
    h2: float
    h3: float
    c2: float
    c3: float
    m1: float
    m2: float
    m3: float
    k2: float
    k3: float

    def array(self, units):
        scaled = {name: units * getattr(self, name) for name in ("g2", "g3", "h2", "h3", "c2", "c3", "k2", "k3")}
        return dataclasses.replace(self, **scaled)


def _series_in_vbe(gm, currents, values):
    """Second- and third-order terms in vbe of a quantity known at three collector currents.

    d/dvbe is gm d/dic, so the terminal voltages and the drops across rb and
    re never enter. values are the first derivatives in vbe at each current.
    """
    offsets = [current - currents[1] for current in currents]
    fit = numpy.polyfit(offsets, values, 2)
    slope, curve = fit[1], 2 * fit[0]
    gm_fit = numpy.polyfit(offsets, gm, 2)
    return gm[1] * slope / 2, gm[1] * (gm_fit[1] * slope + gm[1] * curve) / 6


def collector_charge_from(figures):
    """k2 and k3 of the base-collector charge from Cmu at the bias and CMU_SHIFT either side of it."""
    names = ("y12_im_below", "y12_im_low", "y12_im_above")
    missing = [name for name in names if name not in figures]
    if missing:
        raise EquationsError(f"the npn13G2 run printed no {', '.join(missing)}")
    below, centre, above = (-figures[name] / (2 * math.pi * CAPACITANCE_HZ) for name in names)
    return (above - below) / (2 * CMU_SHIFT) / 2, (above - 2 * centre + below) / CMU_SHIFT ** 2 / 6


AVALANCHE_FIGURES = ("ic_iso", "vce_points", "dib_0", "dib_1", "dib_2", "dib_4", "dib_5", "dib_6")


def avalanche_from(figures):
    """m1, m2 and m3 of the avalanche current in the base from the isothermal vce sweep (per V, V^2, V^3)."""
    missing = [name for name in AVALANCHE_FIGURES if name not in figures]
    if missing:
        raise EquationsError(f"the npn13G2 run printed no {', '.join(missing)}")
    if figures["vce_points"] != 7 or not figures["ic_iso"] > 0:
        raise EquationsError(f"the avalanche sweep gave {figures['vce_points']:g} points at {figures['ic_iso']:g} A")
    steps = [-3, -2, -1, 0, 1, 2, 3]
    change = [-figures[f"dib_{step + 3}"] * 1e-12 if step else 0.0 for step in steps]
    fit = numpy.polyfit([step * AVALANCHE_STEP for step in steps], change, 3)
    return fit[2] / figures["ic_iso"], fit[1] / figures["ic_iso"], fit[0] / figures["ic_iso"]


def junction_from(devices, figures):
    """Power series from three runs of one unit at nearby currents, the middle one at the bias and its figures."""
    if len(devices) != 3 or len({device.ic for device in devices}) != 3:
        raise EquationsError("the power series needs three runs at different currents")
    currents = [device.ic for device in devices]
    gm = [device.gm for device in devices]
    g2, g3 = _series_in_vbe(gm, currents, gm)
    # Small-signal gpi from the slope of the base current, which has its own ideality
    offsets = [current - currents[1] for current in currents]
    base = numpy.polyder(numpy.polyfit(offsets, [device.ic / device.beta for device in devices], 2))
    h2, h3 = _series_in_vbe(gm, currents, [value * numpy.polyval(base, offset) for value, offset in zip(gm, offsets)])
    c2, c3 = _series_in_vbe(gm, currents, [device.cpi for device in devices])
    return Junction(g2, g3, h2, h3, c2, c3, *avalanche_from(figures), *collector_charge_from(figures))


def unit_junction(corner, nx, ic, vce, frequency, folder):
    """The unit device at ic and its power series, from the kit's model at ic and ic (1 +- JUNCTION_STEP)."""
    currents = [ic * (1 + step * JUNCTION_STEP) for step in (-1, 0, 1)]
    runs = [_unit_figures(corner, nx, current, vce, frequency, Path(folder) / name)
            for current, name in zip(currents, ("below", "bias", "above"))]
    devices = [device_from(figures, corner.temp, nx, current, vce, frequency) for figures, current in zip(runs, currents)]
    return devices[1], junction_from(devices, runs[1])


@dataclasses.dataclass(frozen=True)
class Bias:
    """Base feed of Q1: Rb1 from the mirror node, where the diode-connected Qref array sits behind Rbal and Cdec."""
    rb1: float
    rbal: float
    cdec: float
    qref: Device


def mirror_admittance(bias, frequency):
    """Admittance of the mirror node: Qref through Rbal, which gm multiplies by 1 + gm zpi, and Cdec."""
    qref = bias.qref
    zpi = 1 / (qref.gm / qref.beta + 1j * _omega(frequency) * qref.cpi)
    return (1 + qref.gm * zpi) / (bias.rbal + zpi) + 1j * _omega(frequency) * bias.cdec


def _stamp(matrix, a, b, value):
    """Add a two-terminal element between nodes a and b (None for ground) to a nodal matrix."""
    matrix[a, a] += value
    if b is not None:
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value


# Nodes of the stage: input pad, external and intrinsic base, intrinsic and
# external emitter, collector, output and mirror node
PAD, BASE, BASE_INT, EMITTER_INT, EMITTER, COLLECTOR, OUTPUT, MIRROR = range(8)

# Nonlinear sources: the nodes a current leaves and enters, and whether it is a charge
SOURCES = {"collector": (COLLECTOR, EMITTER_INT, False), "base": (BASE_INT, EMITTER_INT, False),
           "charge": (BASE_INT, EMITTER_INT, True), "avalanche": (COLLECTOR, BASE_INT, False),
           "collector_charge": (COLLECTOR, BASE_INT, True)}


def _stage_admittance(device, junction, network, package, bias, frequency):
    """Nodal admittance matrix of the stage and the admittance of the port behind Lb."""
    w = _omega(frequency)
    matrix = numpy.zeros((8, 8), complex)

    port = 1 / (package.load + _offchip_loss(network.lb, package) + 1j * w * (network.lb + package.l_bond))
    _stamp(matrix, PAD, None, port + 1j * w * package.c_pad)
    _stamp(matrix, PAD, BASE, 1j * w * network.cin)
    _stamp(matrix, BASE, MIRROR, 1 / bias.rb1)
    _stamp(matrix, MIRROR, None, mirror_admittance(bias, frequency))
    _stamp(matrix, BASE, BASE_INT, 1 / device.rb)
    _stamp(matrix, BASE, COLLECTOR, 1j * w * device.cmu + feedback_admittance(network, frequency))
    _stamp(matrix, BASE, EMITTER, 1j * w * network.cbe)
    _stamp(matrix, BASE_INT, EMITTER_INT, device.gm / device.beta + 1j * w * device.cpi)
    _stamp(matrix, EMITTER_INT, EMITTER, 1 / device.re)
    _stamp(matrix, EMITTER, None, 1 / (1j * w * (network.le + package.l_ground)))
    supply = 1 / (1j * w * (network.lc + package.l_bond) + _offchip_loss(network.lc, package))
    _stamp(matrix, COLLECTOR, None, 1j * w * (package.c_pad + device.ccs) + supply)
    _stamp(matrix, COLLECTOR, OUTPUT, 1j * w * network.c1)
    _stamp(matrix, OUTPUT, None, 1j * w * (network.c2 + package.c_pad) + 1 / (1j * w * package.l_bond + package.load))

    # Avalanche current Ic m1 vcb flows from the collector into the base, a conductance
    _stamp(matrix, COLLECTOR, BASE_INT, device.ic * junction.m1)

    # gm vbe leaves the collector and enters the intrinsic emitter
    for node, sign in ((COLLECTOR, 1), (EMITTER_INT, -1)):
        matrix[node, BASE_INT] += sign * device.gm
        matrix[node, EMITTER_INT] -= sign * device.gm
    return matrix, port


@dataclasses.dataclass(frozen=True)
class Response:
    """vbe, vcb and the load voltage at one frequency: per volt of port EMF, and per unit of each nonlinear source."""
    vbe: complex
    vcb: complex
    load: complex
    sources: dict


def stage_response(device, junction, network, package, bias, frequency):
    """Responses of the stage to the port EMF and to a unit current of each nonlinear source."""
    matrix, port = _stage_admittance(device, junction, network, package, bias, frequency)
    jw = 1j * _omega(frequency)
    drives = numpy.zeros((8, 1 + len(SOURCES)), complex)
    drives[PAD, 0] = port
    for column, (leaves, enters, charge) in enumerate(SOURCES.values(), 1):
        scale = jw if charge else 1
        drives[leaves, column] -= scale
        drives[enters, column] += scale
    voltages = numpy.linalg.solve(matrix, drives)
    vbe = voltages[BASE_INT] - voltages[EMITTER_INT]
    vcb = voltages[COLLECTOR] - voltages[BASE_INT]
    load = voltages[OUTPUT] * package.load / (package.load + jw * package.l_bond)
    sources = {name: (vbe[column], vcb[column], load[column]) for column, name in enumerate(SOURCES, 1)}
    return Response(vbe[0], vcb[0], load[0], sources)


def _power_series(device, junction):
    """Coefficients of each nonlinear source in (vbe, vcb), keyed by their powers; the linear terms are in the matrix.

    The avalanche current is Ic(vbe) m(vcb), so its cross terms carry gm and g2.
    """
    return {
        "collector": {(2, 0): junction.g2, (3, 0): junction.g3},
        "base": {(2, 0): junction.h2, (3, 0): junction.h3},
        "charge": {(2, 0): junction.c2, (3, 0): junction.c3},
        "avalanche": {(0, 2): device.ic * junction.m2, (1, 1): device.gm * junction.m1,
                      (0, 3): device.ic * junction.m3, (1, 2): device.gm * junction.m2,
                      (2, 1): junction.g2 * junction.m1},
        "collector_charge": {(0, 2): junction.k2, (0, 3): junction.k3},
    }


def _symmetric(factors, frequencies):
    """Mean over the orders of the frequencies of the product of kernels, each taking as many as its order."""
    total, count = 0, 0
    for order in itertools.permutations(frequencies):
        product, at = 1, 0
        for kernel, size in factors:
            product *= kernel(*order[at:at + size])
            at += size
        total += product
        count += 1
    return total / count


class Volterra:
    """Kernels of vbe, vcb and the load voltage up to the third order, per volt of port EMF."""

    def __init__(self, device, junction, network, package, bias):
        self.arguments = (device, junction, network, package, bias)
        self.series = _power_series(device, junction)
        self.cache = {}

    def response(self, frequency):
        if frequency not in self.cache:
            self.cache[frequency] = stage_response(*self.arguments, frequency)
        return self.cache[frequency]

    def first(self, frequency):
        response = self.response(frequency)
        return response.vbe, response.vcb

    def _sources(self, terms):
        """Nonlinear source values from a function of the powers of (vbe, vcb)."""
        return {name: sum(coefficient * terms(powers) for powers, coefficient in series.items())
                for name, series in self.series.items()}

    def _apply(self, frequency, values, index):
        response = self.response(frequency)
        return sum(response.sources[name][index] * value for name, value in values.items())

    def second(self, a, b):
        """Second-order vbe and vcb at a + b."""
        def terms(powers):
            if sum(powers) != 2:
                return 0
            kernels = [(lambda f: self.first(f)[0], 1)] * powers[0] + [(lambda f: self.first(f)[1], 1)] * powers[1]
            return _symmetric(kernels, (a, b))
        values = self._sources(terms)
        return self._apply(a + b, values, 0), self._apply(a + b, values, 1)

    def third_load(self, frequencies):
        """Load voltage of the third-order kernel at the sum of the three frequencies."""
        def vbe1(f):
            return self.first(f)[0]

        def vcb1(f):
            return self.first(f)[1]

        def vbe2(a, b):
            return self.second(a, b)[0]

        def vcb2(a, b):
            return self.second(a, b)[1]

        def terms(powers):
            if sum(powers) == 3:
                return _symmetric([(vbe1, 1)] * powers[0] + [(vcb1, 1)] * powers[1], frequencies)
            if powers == (2, 0):
                return 2 * _symmetric([(vbe1, 1), (vbe2, 2)], frequencies)
            if powers == (0, 2):
                return 2 * _symmetric([(vcb1, 1), (vcb2, 2)], frequencies)
            return _symmetric([(vbe1, 1), (vcb2, 2)], frequencies) + _symmetric([(vcb1, 1), (vbe2, 2)], frequencies)
        return self._apply(sum(frequencies), self._sources(terms), 2)


def _available_dbm(emf, load):
    """Power available per tone from a port of resistance load for an EMF of this amplitude."""
    return 10 * math.log10(emf ** 2 / (8 * load) / 1e-3)


def hand_iip3(device, junction, network, package, bias, low, high):
    """IIP3 of each product, (below the tones, above them), in dBm of power available per tone.

    With two tones of EMF E the product is 3/4 E^3 times the third-order
    kernel, and the intercept is where it equals the neighbouring tone. The
    second-order kernels at the difference and at twice a tone mix back with
    the first, which is where the base impedance at the difference frequency
    and the Lb/Le split enter.
    """
    volterra = Volterra(device, junction, network, package, bias)
    figures = []
    for tone, other in ((low, high), (high, low)):
        linear = abs(volterra.response(tone).load)
        cubic = abs(volterra.third_load((tone, tone, -other)))
        figures.append(_available_dbm(math.sqrt(4 * linear / (3 * cubic)), package.load))
    return tuple(figures)


def bias_time_constant(device, network, package, bias):
    """Slowest time constant of the bias and DC-blocking network at low frequency, in s.

    Inductors are shorts and the collector is at signal ground through Lc. The
    nodes are the input pad (Cin, pad, port), the base (rpi, Cpi, Cbe, Cmu),
    the feedback midpoint (Rfb, Cfb), the mirror node (Rb1, Qref, Cdec) and the
    output (C1, C2, pad, load).
    """
    qref = bias.qref
    mirror = (1 + qref.beta) / (bias.rbal + qref.beta / qref.gm)
    port = 1 / (package.load + _offchip_loss(network.lb, package))
    nodes = 5
    conductance, capacitance = numpy.zeros((nodes, nodes)), numpy.zeros((nodes, nodes))
    pad, base, feedback, node, output = range(nodes)
    _stamp(conductance, pad, None, port)
    _stamp(capacitance, pad, None, package.c_pad)
    _stamp(capacitance, pad, base, network.cin)
    _stamp(conductance, base, None, device.gm / device.beta)
    _stamp(capacitance, base, None, device.cpi + network.cbe + device.cmu)
    _stamp(conductance, base, feedback, 1 / network.rfb)
    _stamp(capacitance, feedback, None, network.cfb)
    _stamp(conductance, base, node, 1 / bias.rb1)
    _stamp(conductance, node, None, mirror)
    _stamp(capacitance, node, None, bias.cdec)
    _stamp(conductance, output, None, 1 / package.load)
    _stamp(capacitance, output, None, network.c1 + network.c2 + package.c_pad)
    return float(numpy.max(numpy.linalg.eigvals(numpy.linalg.solve(conductance, capacitance)).real))


# Compression bound of the class-A collector


def collector_power_bound(ic, vce, vce_peak, r_load):
    """Largest output power at the collector, P = Vpk Ipk / 2, and its Vpk.

    Ipk is the bias current, and Vpk the lesser of Ic RL and the headroom from
    the DC Vce to the highest allowed peak.
    """
    vpk = min(ic * r_load, vce_peak - vce)
    if vpk <= 0:
        raise EquationsError(f"a DC Vce of {vce:g} V leaves no swing below a peak of {vce_peak:g} V")
    return vpk * ic / 2, vpk


def collector_loss_db(device, network, package):
    """Share of the collector's power that misses the load: Lc's loss, Rfb/Cfb with the base at ground, Ccs."""
    total = 1 / collector_impedance(device, network, package, package.f_centre)
    return 10 * math.log10(total.real / output_admittance(network, package, package.f_centre).real)


def icp1db_bound_dbm(power, loss_db, gain_db):
    """Highest input compression point: the output at compression is 1 dB under the gain line."""
    return 10 * math.log10(power / 1e-3) - loss_db - gain_db + 1


def peak_vce(icp1db_dbm, gain_db, ic, vce):
    """Peak collector-emitter voltage at the compression point, with the full output power at the collector."""
    power = 1e-3 * 10 ** ((icp1db_dbm + gain_db - 1) / 10)
    return vce + 2 * power / ic
