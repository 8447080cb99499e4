# ==============================================================================
# model.py
# Small-signal, noise and IM3 model of MIRGA
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from mirga import blocks, ngspice
from mirga.blocks import CODES, MIDDLE_CODE, TEE_CAPACITANCE, TEE_INDUCTANCE
from mirga.noise import BOLTZMANN, REFERENCE_KELVIN, SOURCE_OHMS
from mirga.sparam import CENTRE, db, voltage_gain
from mirga.twotone import HIGH_TONE, LOAD_OHMS, LOW_TONE, power_dbm

PORT_OHMS = 50.0
COIL_Q = 8.0
COIL_Q_HZ = 1e9

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = PROJECT_ROOT / "spice" / "mirga.spice"


class ModelError(RuntimeError):
    """Fit inputs or a fit that the model can't stand on."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Starting values near the design's, in SI units. Shared parameters are the
# same in both ranges, the others are fitted to each range on its own.

SHARED = {
    "c_in":              31e-12,
    "c_in_bottom":       0.6e-12,
    "g_gate_bias":       1 / 2000,
    "g_load":            1 / 107,
    "c_feedback_drain":  20e-12,
    "c_fd_shunt":        0.5e-12,
    "g_hold":            1 / 3500,
    "c_off":             20e-15,
    "c_on":              25e-15,
    "g_unit":            0.077e-3,
    "g_shunt_unit":      0.9e-3,
    "c_shunt_off":       40e-15,
    "c_unit":            3e-15,
    "c_fg_shunt":        0.5e-12,
    "c_couple":          3.8e-12,
    "g_follower_bias":   1e-4,
    "c_follower_gate":   50e-15,
    "c_gs_follower":     0.2e-12,
    "gm_follower":       90e-3,
    "g_sink":            1e-3,
    "c_follower_source": 0.5e-12,
    "r_follower_source": 20.0,
    "c_out":             31e-12,
}

# Starting values of each range: high, low
RANGE_START = {
    "gm":          (140e-3,    60e-3),
    "gmb":         (12e-3,     5e-3),
    "g_ds":        (0.2e-3,    0.1e-3),
    "c_gs":        (1.2e-12,   0.35e-12),
    "c_gd":        (0.15e-12,  0.05e-12),
    "c_gate":      (0.1e-12,   0.1e-12),
    "c_source":    (0.5e-12,   0.5e-12),
    "gm_cascode":  (140e-3,    60e-3),
    "c_cascode":   (1e-12,     0.5e-12),
    "c_drain":     (0.2e-12,   0.2e-12),
    "g_base":      (1 / 540,   1 / 540 + 1 / 250),
    "g_range":     (1e-5,      1 / 160),
    "c_base":      (20e-15,    20e-15),
    "r_gate":      (100.0,     100.0),
    "r_source":    (50.0,      50.0),
    "r_cascode":   (50.0,      50.0),
    "r_drain":     (50.0,      50.0),
    "c_transfer":  (0.1e-12,   0.1e-12),
}
PER_RANGE = {name: {key: values[index] for key, values in RANGE_START.items()}
             for index, name in enumerate(("high", "low"))}


@dataclass
class Coils:
    gate_henry: float
    source_henry: float

    @staticmethod
    def loss(henry):
        """Series resistance of a coil, set by its Q of 8 at 1 GHz and the same at DC."""
        return 2 * math.pi * COIL_Q_HZ * henry / COIL_Q

    @staticmethod
    def impedance(henry, omega):
        """Coil of the top cell, L in series with its loss."""
        return 1j * omega * henry + Coils.loss(henry)


def read_coils(path=TOP_CELL):
    """Lg and Ls from the coil instances of the top cell."""
    text = Path(path).read_text()
    values = {}
    for name in ("Xlg", "Xls"):
        found = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+coil\s+inductance=(\S+)\s*$", text)
        if len(found) != 1:
            raise ModelError(f"{path} holds {len(found)} {name} coil lines, expected one")
        values[name] = spice_number(found[0])
    return Coils(values["Xlg"], values["Xls"])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# The DC blocks are drawn from one MIM unit, 11 of them for Cfd and 11 for
# Cfg. Their series value is all that the ports see, so the fit keeps the
# drawn ratio and takes Cfd alone.
FEEDBACK_DRAIN_UNITS = 11
FEEDBACK_GATE_UNITS = 11

# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------
# The core's nodes. vdd, vgate, vcm, vfollow and vsink are AC ground.

CORE_NODES = ("in", "gate", "source", "cascode", "drain", "feedback_drain", "feedback_gate",
              "follower_gate", "follower_source", "out")


@dataclass
class Network:
    """Nodal admittance of a linear network, one matrix a frequency."""
    nodes: tuple
    omega: np.ndarray
    matrix: np.ndarray = field(init=False)

    def __post_init__(self):
        self.omega = np.atleast_1d(np.asarray(self.omega, float))
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.matrix = np.zeros((len(self.omega), len(self.nodes), len(self.nodes)), complex)

    def branch(self, a, b, admittance):
        """Two-terminal admittance between a and b, None being ground."""
        y = np.broadcast_to(admittance, self.omega.shape)
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            here = self.index[node]
            self.matrix[:, here, here] += y
            other = b if sign == 1 else a
            if other is not None:
                self.matrix[:, here, self.index[other]] -= y

    def transconductance(self, gm, control, into, out_of):
        """Current gm * v(control) flowing through the device from out_of to into."""
        plus, minus = control
        for node, sign in ((out_of, 1), (into, -1)):
            if node is None:
                continue
            here = self.index[node]
            if plus is not None:
                self.matrix[:, here, self.index[plus]] += sign * gm
            if minus is not None:
                self.matrix[:, here, self.index[minus]] -= sign * gm

    def vector(self, node):
        """Unit vector of a node, zero for ground."""
        unit = np.zeros(len(self.nodes), complex)
        if node is not None:
            unit[self.index[node]] = 1
        return unit

    def solve(self, currents):
        """Node voltages for currents injected into the nodes, one set a frequency."""
        currents = np.broadcast_to(currents, (len(self.omega), len(self.nodes)))
        return np.linalg.solve(self.matrix, currents[..., None])[..., 0]


def array_admittance(p, code, s):
    """Base strip and code units, each unit with its switch in series."""
    return p["g_base"] + code * p["g_unit"] + s * (p["c_base"] + code * p["c_unit"])


def lossy(capacitance, resistance, s):
    """Junction or gate-body capacitance, reaching the body through its resistance."""
    return s * capacitance / (1 + s * resistance * capacitance)


def off_units_admittance(p, code, s):
    """Units that are off hang on the drain end through their strip and the open switch."""
    return (CODES[-1] - code) / (1 / p["g_unit"] + 1 / (s * p["c_off"]))


def shunt_admittance(p, code, s):
    """Drain shunt to the bypassed node: on units, off units through their strips, and the range shunt."""
    off = (CODES[-1] - code) / (1 / p["g_shunt_unit"] + 1 / (s * p["c_shunt_off"]))
    return code * p["g_shunt_unit"] + off + p["g_range"]


def core_network(p, code, omega, extra_nodes=()):
    network = Network(CORE_NODES + tuple(extra_nodes), omega)
    s = 1j * network.omega
    branch = network.branch

    # Input and M1
    branch("in", "gate", s * p["c_in"])
    branch("in", None, s * p["c_in_bottom"])
    branch("gate", None, p["g_gate_bias"] + lossy(p["c_gate"], p["r_gate"], s))
    branch("gate", "source", s * p["c_gs"])
    branch("gate", "cascode", s * p["c_gd"])
    branch("source", None, lossy(p["c_source"], p["r_source"], s))
    branch("cascode", "source", p["g_ds"])
    network.transconductance(p["gm"] - s * p["c_transfer"], ("gate", "source"), into="source", out_of="cascode")
    network.transconductance(p["gmb"], ("source", None), into="cascode", out_of="source")

    # Cascode, gate at AC ground
    branch("cascode", None, lossy(p["c_cascode"], p["r_cascode"], s))
    network.transconductance(p["gm_cascode"], (None, "cascode"), into="cascode", out_of="drain")

    # Load and feedback
    branch("drain", None, p["g_load"] + lossy(p["c_drain"], p["r_drain"], s))
    branch("drain", "feedback_drain", s * p["c_feedback_drain"])
    branch("feedback_drain", None, p["g_hold"] + s * p["c_fd_shunt"] + off_units_admittance(p, code, s)
           + shunt_admittance(p, code, s))
    branch("feedback_drain", "feedback_gate", array_admittance(p, code, s))
    branch("feedback_gate", None, p["g_hold"] + s * (p["c_fg_shunt"] + code * p["c_on"]))
    branch("feedback_gate", "gate", s * p["c_feedback_drain"] * FEEDBACK_GATE_UNITS / FEEDBACK_DRAIN_UNITS)

    # Follower and output
    branch("drain", "follower_gate", s * p["c_couple"])
    branch("follower_gate", None, p["g_follower_bias"] + s * p["c_follower_gate"])
    branch("follower_gate", "follower_source", s * p["c_gs_follower"])
    network.transconductance(p["gm_follower"], ("follower_gate", "follower_source"),
                             into="follower_source", out_of=None)
    branch("follower_source", None, p["g_sink"] + lossy(p["c_follower_source"], p["r_follower_source"], s))
    branch("follower_source", "out", s * p["c_out"])
    return network


def port_admittance(network, ports):
    """Admittance matrix at the ports, every other node left open."""
    inner = [node for node in network.nodes if node not in ports]
    outer_index = [network.index[node] for node in ports]
    inner_index = [network.index[node] for node in inner]
    y = network.matrix
    y_pp = y[:, outer_index][:, :, outer_index]
    if not inner:
        return y_pp
    y_pi = y[:, outer_index][:, :, inner_index]
    y_ip = y[:, inner_index][:, :, outer_index]
    y_ii = y[:, inner_index][:, :, inner_index]
    return y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)


def s_from_y(y, ohms=PORT_OHMS):
    """S = (1 - Z0 Y) (1 + Z0 Y)^-1 with one real reference at every port."""
    identity = np.eye(y.shape[-1])
    transposed = np.linalg.solve((identity + ohms * y).swapaxes(-1, -2), (identity - ohms * y).swapaxes(-1, -2))
    return transposed.swapaxes(-1, -2)


# Core as the fit deck drives it: source pin on a bias tee, three 50 ohm ports
FIT_PORTS = ("in", "tee", "out")


def fit_ports_s(p, code, omega):
    network = core_network(p, code, omega, extra_nodes=("tee",))
    s = 1j * network.omega
    network.branch("source", None, 1 / (s * TEE_INDUCTANCE))
    network.branch("source", "tee", s * TEE_CAPACITANCE)
    return s_from_y(port_admittance(network, FIT_PORTS))


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def front_network(p, code, omega, coils, load_ohms=LOAD_OHMS):
    """Core with its coils, the 50 ohm source and the load."""
    network = core_network(p, code, omega, extra_nodes=("pin",))
    network.branch("pin", "in", 1 / coils.impedance(coils.gate_henry, network.omega))
    network.branch("source", None, 1 / coils.impedance(coils.source_henry, network.omega))
    network.branch("pin", None, 1 / SOURCE_OHMS)
    network.branch("out", None, 1 / load_ohms)
    return network


def source_response(network):
    """Node voltages for 1 V of source EMF."""
    return network.solve(network.vector("pin") / SOURCE_OHMS)


def gain(p, code, frequency, coils):
    """Voltage gain from the input pin to the 100 ohm load, complex."""
    network = front_network(p, code, 2 * math.pi * np.asarray(frequency, float), coils)
    v = source_response(network)
    return v[:, network.index["out"]] / v[:, network.index["pin"]]


def s11(p, code, frequency, coils):
    network = front_network(p, code, 2 * math.pi * np.asarray(frequency, float), coils)
    v = source_response(network)[:, network.index["pin"]]
    impedance = v / (1 / SOURCE_OHMS - v / SOURCE_OHMS)
    return (impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS)



# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_sources(p, code, omega, coils, kelvin, gamma, gm_sink):
    """(from node, to node, current density in A^2/Hz) of every noisy element."""
    thermal = 4 * BOLTZMANN * kelvin
    s = 1j * np.atleast_1d(omega)
    sources = [
        ("gate", None, thermal * p["g_gate_bias"]),
        ("drain", None, thermal * p["g_load"]),
        ("feedback_drain", "feedback_gate", thermal * (p["g_base"] + code * p["g_unit"])),
        ("feedback_drain", None, thermal * (code * p["g_shunt_unit"] + p["g_range"])),
        ("follower_gate", None, thermal * p["g_follower_bias"]),
        ("drain", "source", thermal * gamma * p["gm"]),
        (None, "follower_source", thermal * gamma * p["gm_follower"]),
        ("follower_source", None, thermal * gamma * gm_sink),
    ]
    if coils is not None:
        # Coil loss as a current across the coil
        for a, b, henry in (("pin", "in", coils.gate_henry), ("source", None, coils.source_henry)):
            sources.append((a, b, thermal * coils.loss(henry) * np.abs(1 / coils.impedance(henry, s.imag)) ** 2))
    return sources


def output_noise(network, sources, output="out"):
    """Output noise density in V^2/Hz from uncorrelated current sources."""
    transimpedance = np.linalg.solve(network.matrix.swapaxes(-1, -2), network.vector(output))
    total = np.zeros(len(network.omega))
    for a, b, density in sources:
        z = transimpedance[:, network.index[b]] if b is not None else 0
        z = z - (transimpedance[:, network.index[a]] if a is not None else 0)
        total = total + np.abs(z) ** 2 * density
    return total


def noise_figure_db(p, code, frequency, coils, kelvin, gamma, gm_sink):
    """NF of the front end with a noiseless 50 ohm source and a noisy 100 ohm load, 290 K referral."""
    omega = 2 * math.pi * np.asarray(frequency, float)
    network = front_network(p, code, omega, coils)
    sources = noise_sources(p, code, omega, coils, kelvin, gamma, gm_sink)
    sources.append(("out", None, 4 * BOLTZMANN * kelvin / LOAD_OHMS))
    transfer = source_response(network)[:, network.index["out"]]
    input_noise = output_noise(network, sources) / np.abs(transfer) ** 2
    return 10 * np.log10(1 + input_noise / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS))


# ------------------------------------------------------------------------------
# Third-order intermodulation
# ------------------------------------------------------------------------------
# Volterra series of two weak nonlinearities in the linear network: the M1
# channel current in its gate-source voltage, and the follower's in its own.
# Each is i = K1 x + K2 x^2 + K3 x^3, with K1 already in the network.

@dataclass(frozen=True)
class Nonlinearity:
    control: tuple
    into: str
    out_of: str
    k2: float
    k3: float


def nonlinearities(terms):
    """M1 into the cascode node, and the follower from vdd into its source."""
    return (
        Nonlinearity(("gate", "source"), "source", "cascode", terms["m1_k2"], terms["m1_k3"]),
        Nonlinearity(("follower_gate", "follower_source"), "follower_source", None,
                     terms["follower_k2"], terms["follower_k3"]),
    )


def _control(network, v, element):
    plus, minus = element.control
    return v[network.index[plus]] - (v[network.index[minus]] if minus is not None else 0)


def _injection(network, element):
    return network.vector(element.into) - network.vector(element.out_of)


def intermodulation(build, elements, drive, output, first, second):
    """Kernels H1(f1) and H3(f1, f1, -f2) of the voltage at output, per volt of EMF.

    build(omega) gives the linear network, drive is the node fed from a
    50 ohm source, and each element adds K2 x^2 + K3 x^3 to its current.
    """
    def network_at(frequency):
        # A real network at a negative frequency has the conjugate admittance
        network = build(2 * math.pi * abs(frequency))
        if frequency < 0:
            network.matrix = np.conj(network.matrix)
        return network

    def solve_at(frequency, currents):
        return network_at(frequency).solve(currents)[0]

    network = network_at(first)
    v1 = {frequency: solve_at(frequency, network.vector(drive) / SOURCE_OHMS) for frequency in (first, -second)}

    def second_order(fa, fb):
        currents = sum(_injection(network, element) * element.k2
                       * _control(network, v1[fa], element) * _control(network, v1[fb], element)
                       for element in elements)
        return solve_at(fa + fb, currents)

    v2 = {"sum": second_order(first, first), "difference": second_order(first, -second)}

    # Symmetrised third-order current of each element at 2 f1 - f2
    currents = 0
    for element in elements:
        x1a, x1b = _control(network, v1[first], element), _control(network, v1[-second], element)
        x2_sum, x2_difference = _control(network, v2["sum"], element), _control(network, v2["difference"], element)
        cubic = element.k3 * x1a * x1a * x1b
        mixed = (2 / 3) * element.k2 * (2 * x1a * x2_difference + x1b * x2_sum)
        currents = currents + _injection(network, element) * (cubic + mixed)
    v3 = solve_at(2 * first - second, currents)
    out = network.index[output]
    return v1[first][out], v3[out]


def intercept_dbm(h1, h3):
    """Input IP3 a tone, referred to the power available from the 50 ohm source."""
    emf_squared = (4 / 3) * abs(h1) / abs(h3)
    return 10 * math.log10(emf_squared / (8 * SOURCE_OHMS) / 1e-3)


def third_order(p, code, coils, terms, first=LOW_TONE, second=HIGH_TONE):
    return intermodulation(lambda omega: front_network(p, code, omega, coils), nonlinearities(terms),
                           "pin", "out", first, second)


def two_tone(p, code, coils, terms, tone_dbm):
    """Fundamental and IM3 power at the load, each tone of tone_dbm available."""
    h1, h3 = third_order(p, code, coils, terms)
    emf = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(tone_dbm, float) / 10))
    return power_dbm(abs(h1) * emf), power_dbm(0.75 * abs(h3) * emf ** 3)


def iip3_dbm(p, code, coils, terms):
    """Input IP3 referred to available power a tone."""
    return intercept_dbm(*third_order(p, code, coils, terms))


# ------------------------------------------------------------------------------
# Fit from the port-level runs
# ------------------------------------------------------------------------------

FIT_EVALUATIONS = 4000
FIT_SPAN = 1000.0
FIT_RESIDUAL_LIMIT = 0.2


@dataclass
class Fit:
    ranges: dict
    residual: float
    terms: dict
    gamma: float
    gm_sink: float
    coils: Coils
    kelvin: float


def parameter_names():
    names = list(SHARED)
    for name, values in PER_RANGE.items():
        names += [f"{name}.{key}" for key in values]
    return names


def unpack(names, x):
    values = dict(zip(names, np.exp(x)))
    ranges = {}
    for name in PER_RANGE:
        p = {key: values[key] for key in SHARED}
        p.update({key: values[f"{name}.{key}"] for key in PER_RANGE[name]})
        ranges[name] = p
    return ranges


def fit_network(measured, frequency):
    """Fit both ranges at once to the core's port S-parameters at the fit codes.

    measured maps (range, code) to S of shape (frequencies, 3, 3).
    """
    if not measured:
        raise ModelError("there are no port measurements to fit")
    omega = 2 * math.pi * np.asarray(frequency, float)
    for key, s in measured.items():
        if s.shape != (len(omega), 3, 3) or not np.all(np.isfinite(s)):
            raise ModelError(f"the port measurement {key} has shape {s.shape} or a value that is not finite")
    names = parameter_names()
    start = np.log([SHARED[name] if "." not in name else PER_RANGE[name.split(".")[0]][name.split(".")[1]]
                    for name in names])

    def residual(x):
        ranges = unpack(names, x)
        errors = [fit_ports_s(ranges[name], code, omega) - s for (name, code), s in measured.items()]
        errors = np.concatenate([error.ravel() for error in errors])
        return np.concatenate([errors.real, errors.imag])

    result = least_squares(residual, start, bounds=(start - math.log(FIT_SPAN), start + math.log(FIT_SPAN)),
                           max_nfev=FIT_EVALUATIONS, x_scale="jac", ftol=1e-10, xtol=1e-10, gtol=1e-10)
    worst = float(np.max(np.abs(residual(result.x))))
    return unpack(names, result.x), worst


def transfer_terms(step_volts, current_amps, degree=5):
    """K1, K2 and K3 of a current against a voltage step, at step zero."""
    step_volts, current_amps = np.asarray(step_volts, float), np.asarray(current_amps, float)
    if len(step_volts) < degree + 2 or len(step_volts) != len(current_amps):
        raise ModelError(f"a transfer needs at least {degree + 2} points, got {len(step_volts)}")
    if not (step_volts.min() < 0 < step_volts.max()):
        raise ModelError("the voltage steps do not straddle the bias point")
    coefficients = np.polynomial.polynomial.polyfit(step_volts, current_amps, degree)
    return coefficients[1], coefficients[2], coefficients[3]


def follower_terms(currents, transconductances, gm):
    """K2 and K3 of the follower from its gm at several sink currents.

    gm(I) = g0 (1 + beta dI + kappa dI^2) around the middle point, and with
    dI/dV = gm, K2 = g0^2 beta / 2 and K3 = g0^3 (2 kappa + beta^2) / 6.
    """
    currents, transconductances = np.asarray(currents, float), np.asarray(transconductances, float)
    if len(currents) < 3 or len(currents) != len(transconductances):
        raise ModelError("the follower needs at least three sink points")
    middle = len(currents) // 2
    shift = currents - currents[middle]
    c0, c1, c2 = np.polynomial.polynomial.polyfit(shift, transconductances, 2)
    beta, kappa = c1 / c0, c2 / c0
    return gm ** 2 * beta / 2, gm ** 3 * (2 * kappa + beta ** 2) / 6


def fit_follower_gm(p, code, frequency, s_measured):
    """gm and sink conductance of the follower that match one port measurement."""
    omega = 2 * math.pi * np.atleast_1d(frequency)

    def residual(x):
        trial = dict(p, gm_follower=math.exp(x[0]), g_sink=math.exp(x[1]))
        error = (fit_ports_s(trial, code, omega)[0] - s_measured).ravel()
        return np.concatenate([error.real, error.imag])

    start = np.log([p["gm_follower"], p["g_sink"]])
    result = least_squares(residual, start, bounds=(start - math.log(10), start + math.log(10)), max_nfev=400)
    return math.exp(result.x[0])


def core_noise_model(p, code, frequency, kelvin, gamma, gm_sink, source_ohms):
    """Output noise of the core alone as the noise deck drives it, every termination noiseless."""
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequency, float))
    network = core_network(p, code, omega)
    network.branch("source", None, 1 / source_ohms)
    network.branch("in", None, 1 / SOURCE_OHMS)
    network.branch("out", None, 1 / LOAD_OHMS)
    return output_noise(network, noise_sources(p, code, omega, None, kelvin, gamma, gm_sink))


def fit_gamma(p, code, frequency, measured_density, kelvin, gm_sink, source_ohms):
    """Channel noise factor of the MOS devices that gives the core's output noise."""
    resistors = core_noise_model(p, code, frequency, kelvin, 0.0, gm_sink, source_ohms)
    with_channels = core_noise_model(p, code, frequency, kelvin, 1.0, gm_sink, source_ohms)
    gamma = float(np.mean((np.asarray(measured_density) ** 2 - resistors) / (with_channels - resistors)))
    if not 0.1 < gamma < 10:
        raise ModelError(f"the fitted channel noise factor {gamma:.3g} is outside 0.1 to 10")
    return gamma


# ------------------------------------------------------------------------------
# Characterisation from one set of block runs
# ------------------------------------------------------------------------------

TONES_DBM = np.arange(-40.0, 1.0, 1.0)


def characterise(results, coils, kelvin):
    """Fit every model parameter from the block runs of one corner."""
    frequency = results["core_frequencies"]
    measured = {key[1:]: value for key, value in results.items() if isinstance(key, tuple) and key[0] == "core"}
    ranges, residual = fit_network(measured, frequency)
    if residual > FIT_RESIDUAL_LIMIT:
        raise ModelError(f"the network fits the core's ports only to {residual:.3f} in S")

    # M1, low range, from the gate steps
    steps, currents = results["gate_steps"]
    m1_k1, m1_k2, m1_k3 = transfer_terms(steps, currents)

    # Follower from its sink steps, low range at the middle code
    sink = results["sink_steps"]
    follower_currents = [current for _, current, _, _ in sink]
    follower_gm = [fit_follower_gm(ranges["low"], MIDDLE_CODE, point_frequency, s)
                   for _, _, point_frequency, s in sink]
    sink_steps = [step for step, _, _, _ in sink]
    gm_sink = float(np.polyfit(sink_steps, follower_currents, 1)[0])
    follower_k2, follower_k3 = follower_terms(follower_currents, follower_gm, ranges["low"]["gm_follower"])
    terms = {"m1_k1": m1_k1, "m1_k2": m1_k2, "m1_k3": m1_k3, "follower_k2": follower_k2, "follower_k3": follower_k3}

    # Channel noise factor from the core's own output noise, high range
    noise_frequency, noise_density = results["core_noise"]
    gamma = fit_gamma(ranges["high"], MIDDLE_CODE, noise_frequency, noise_density, kelvin, gm_sink,
                      coils.loss(coils.source_henry))
    return Fit(ranges, residual, terms, gamma, gm_sink, coils, kelvin)


def transistor_gain_db(frequency, s, at=CENTRE):
    """Gain at 'at' of a two-port measured into 50 and 100 ohm."""
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise ModelError(f"the transistor run has no point at {at / 1e9:g} GHz")
    return float(db(voltage_gain(s[index, 0, 0], s[index, 1, 0], SOURCE_OHMS, LOAD_OHMS)))


def worst_distance(first, second):
    """Largest absolute difference between two equal-length series."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != second.shape or not len(first):
        raise ModelError(f"series of {first.shape} and {second.shape} values can't be compared")
    return float(np.max(np.abs(first - second)))


def figures(fit, results):
    """Model figures, with the transistors' figures from the same runs beside them."""
    high, low, coils = fit.ranges["high"], fit.ranges["low"], fit.coils

    # Gain per code
    table = []
    for code in CODES:
        row = {"code": code}
        for name in ("high", "low"):
            row[f"model_{name}_db"] = float(db(gain(fit.ranges[name], code, CENTRE, coils))[0])
            row[f"transistor_{name}_db"] = transistor_gain_db(*results[("front", name, code)])
        table.append(row)
    gain_error = worst_distance([row["model_high_db"] for row in table], [row["transistor_high_db"] for row in table])
    gain_error_low = worst_distance([row["model_low_db"] for row in table], [row["transistor_low_db"] for row in table])

    # Band at the middle code
    band_frequency, _ = results[("band", "high")]
    band = {"frequency_hz": band_frequency}
    for name in ("high", "low"):
        frequency, s = results[("band", name)]
        if not np.allclose(frequency, band_frequency):
            raise ModelError("the band runs of the two ranges have different frequencies")
        band[f"gain_{name}_db"] = db(gain(fit.ranges[name], MIDDLE_CODE, frequency, coils))
        band[f"s11_{name}_db"] = db(s11(fit.ranges[name], MIDDLE_CODE, frequency, coils))
        band[f"transistor_s11_{name}_db"] = db(s[:, 0, 0])
    noise_frequency, input_noise = results["front_noise"]
    if not np.allclose(noise_frequency, band_frequency):
        raise ModelError("the noise run and the band runs have different frequencies")
    band["nf_high_db"] = noise_figure_db(high, MIDDLE_CODE, band_frequency, coils, fit.kelvin, fit.gamma, fit.gm_sink)
    band["transistor_nf_high_db"] = 10 * np.log10(
        1 + input_noise ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS))

    # Intermodulation, low range
    only_m1 = dict(fit.terms, follower_k2=0.0, follower_k3=0.0)
    only_follower = dict(fit.terms, m1_k2=0.0, m1_k3=0.0)
    fundamental, im3 = two_tone(low, MIDDLE_CODE, coils, fit.terms, TONES_DBM)

    values = {
        "iip3_low_dbm":              iip3_dbm(low, MIDDLE_CODE, coils, fit.terms),
        "gain_error_db":             gain_error,
        "gain_error_low_db":         gain_error_low,
        "gain_high_db":              table[MIDDLE_CODE]["model_high_db"],
        "gain_low_db":               table[MIDDLE_CODE]["model_low_db"],
        "step_db":                   table[MIDDLE_CODE]["model_high_db"] - table[MIDDLE_CODE]["model_low_db"],
        "s11_high_db":               float(np.max(band["s11_high_db"])),
        "s11_low_db":                float(np.max(band["s11_low_db"])),
        "s11_error_db":              max(worst_distance(band["s11_high_db"], band["transistor_s11_high_db"]),
                                         worst_distance(band["s11_low_db"], band["transistor_s11_low_db"])),
        "nf_high_db":                float(np.max(band["nf_high_db"])),
        "nf_error_db":               worst_distance(band["nf_high_db"], band["transistor_nf_high_db"]),
        "iip3_low_m1_only_dbm":      iip3_dbm(low, MIDDLE_CODE, coils, only_m1),
        "iip3_low_follower_only_dbm": iip3_dbm(low, MIDDLE_CODE, coils, only_follower),
        "fit_residual":              fit.residual,
        "channel_noise_factor":      fit.gamma,
        "m1_gm_low_ms":              low["gm"] * 1e3,
        "m1_gm_low_dc_ms":           fit.terms["m1_k1"] * 1e3,
        "follower_gm_ms":            low["gm_follower"] * 1e3,
    }
    curves = {"codes": table, "band": band,
              "two_tone": {"tone_dbm": TONES_DBM, "fundamental_dbm": fundamental, "im3_dbm": im3}}
    return values, curves


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_columns(path, columns):
    names = list(columns)
    length = len(columns[names[0]])
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(names)
        for index in range(length):
            writer.writerow([f"{columns[name][index]:.6g}" for name in names])


def write_curves(folder, fit, curves):
    folder = Path(folder)
    table = curves["codes"]
    write_columns(folder / "model_codes.csv", {
        "code":               [row["code"] for row in table],
        "model_high_db":      [row["model_high_db"] for row in table],
        "model_low_db":       [row["model_low_db"] for row in table],
        "transistor_high_db": [row["transistor_high_db"] for row in table],
        "transistor_low_db":  [row["transistor_low_db"] for row in table],
    })
    write_columns(folder / "model_gains.csv", {
        "code":         [row["code"] for row in table],
        "gain_high_db": [row["model_high_db"] for row in table],
        "gain_low_db":  [row["model_low_db"] for row in table],
    })
    band = curves["band"]
    write_columns(folder / "model_band.csv", {name: band[name] for name in (
        "frequency_hz", "gain_high_db", "gain_low_db", "s11_high_db", "s11_low_db", "nf_high_db")})
    write_columns(folder / "model_two_tone.csv", curves["two_tone"])

    # Fitted parameters, one line each
    with open(folder / "model_parameters.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["parameter", "high", "low"])
        for name in fit.ranges["high"]:
            writer.writerow([name, f"{fit.ranges['high'][name]:.6g}", f"{fit.ranges['low'][name]:.6g}"])
        for name, value in fit.terms.items():
            writer.writerow([name, "", f"{value:.6g}"])
        writer.writerow(["channel_noise_factor", f"{fit.gamma:.6g}", f"{fit.gamma:.6g}"])
        writer.writerow(["gm_sink", f"{fit.gm_sink:.6g}", f"{fit.gm_sink:.6g}"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.model",
                                     description="Run the core and bias at the pins at the corner that "
                                                 "$SIGNOFF_HEADER gives, fit the model and print its figures.")
    parser.parse_args(arguments)
    try:
        folder, header, netlist, _, temp = ngspice.bench_environment()
        kelvin = temp + 273.15
        coils = read_coils()
        results = blocks.run_all(folder, header, netlist, coils.loss(coils.source_henry))
        fit = characterise(results, coils, kelvin)
        values, curves = figures(fit, results)
        write_curves(folder, fit, curves)
    except (ModelError, blocks.BlockError, ngspice.SimulationError, ValueError, OSError,
            np.linalg.LinAlgError) as error:
        print(f"mirga.model: {error}", file=sys.stderr)
        return 1

    if not all(math.isfinite(value) for value in values.values()):
        print(f"mirga.model: a figure is not finite: {values}", file=sys.stderr)
        return 1
    width = max(map(len, values))
    for name, value in values.items():
        print(f"{name:<{width}} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
