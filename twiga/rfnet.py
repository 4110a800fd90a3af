"""Linear two-port, stability and noise reduction for the LNA."""

import numpy as np
import skrf
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
T0 = 290.0
GROUND = "0"


# ---------------------------------------------------------------- conversions

def _ports(matrix, two_port=False):
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.ndim != 3 or matrix.shape[1] != matrix.shape[2] or matrix.shape[1] == 0:
        raise ValueError(f"expected an array shaped (F, N, N), got {matrix.shape}")
    if two_port and matrix.shape[1] != 2:
        raise ValueError(f"expected a two-port shaped (F, 2, 2), got {matrix.shape}")
    return matrix


def _check_z0(z0):
    if np.ndim(z0) != 0 or not np.isreal(z0) or z0 <= 0:
        raise ValueError(f"z0 must be one positive real impedance, got {z0}")
    return float(np.real(z0))


def y_to_s(y, z0=50.0):
    return skrf.network.y2s(_ports(y), _check_z0(z0))


def s_to_y(s, z0=50.0):
    return skrf.network.s2y(_ports(s), _check_z0(z0))


def z_to_s(z, z0=50.0):
    return skrf.network.z2s(_ports(z), _check_z0(z0))


def s_to_z(s, z0=50.0):
    return skrf.network.s2z(_ports(s), _check_z0(z0))


# ---------------------------------------------------------------- figures

def mu(s):
    """Edwards-Sinsky mu from the S11 side: above 1 means unconditionally stable."""
    s = _ports(s, two_port=True)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky mu' from the S22 side."""
    s = _ports(s, two_port=True)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))


def rollett_k(s):
    """Rollett's K from scikit-rf, for the record beside mu."""
    s = _ports(s, two_port=True)
    return np.real(skrf.Network(s=s, f=np.arange(1, s.shape[0] + 1), f_unit="Hz").stability)


def cubic_1db(a1, a3):
    """Input amplitude where y = a1 x + a3 x^3 has lost 1 dB, for a compressive a3."""
    if a1 == 0 or a3 == 0 or np.sign(a1) == np.sign(a3):
        return np.inf
    return float(np.sqrt(0.145 * abs(a1 / a3)))


def limiter_gain(drive):
    """Fundamental gain of a unit hard limiter at an input amplitude of drive (in limits)."""
    if drive <= 1:
        return 1.0
    ratio = 1 / drive
    return 2 / np.pi * (np.arcsin(ratio) + ratio * np.sqrt(1 - ratio * ratio))


def limiter_1db():
    """Drive, in limits, where a hard limiter's fundamental has fallen by 1 dB."""
    return brentq(lambda d: limiter_gain(d) - 10 ** (-1 / 20), 1.0, 10.0, xtol=1e-12)


def available_dbm(amplitude, rs=50.0):
    """Available power in dBm of a source of open-circuit amplitude and resistance rs."""
    return 10 * np.log10(amplitude ** 2 / (8 * rs) / 1e-3)


def db20(x):
    return 20 * np.log10(np.abs(x))


def s11_db(s):
    return db20(_ports(s)[:, 0, 0])


# ---------------------------------------------------------------- nodal circuit

class Circuit:
    """Small-signal nodal circuit with uncorrelated noise current sources.

    Element values can be numbers, arrays over the analysis frequencies, or
    callables of frequency in Hz, so that a coil's resistance can follow f.
    """

    def __init__(self, temp_k=300.15):
        self.temp_k = temp_k
        self.nodes = {}
        self.elements = []
        self.noise_sources = []

    def _node(self, name):
        name = str(name)
        if name != GROUND and name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return name

    def _add(self, kind, n1, n2, value, **extra):
        element = dict(kind=kind, n1=self._node(n1), n2=self._node(n2), value=value, **extra)
        self.elements.append(element)
        return element

    def _add_noise(self, prefix, name, **source):
        name = name or f"{prefix}{len(self.noise_sources) + 1}"
        if name == "source" or any(other["name"] == name for other in self.noise_sources):
            raise ValueError(f"noise source name {name!r} is already taken")
        self.noise_sources.append(dict(source, name=name))

    def add_r(self, n1, n2, ohms, temp_k=None, noisy=True, name=None):
        element = self._add("r", n1, n2, ohms)
        if noisy:
            self._add_noise("R", name, n1=element["n1"], n2=element["n2"], kind="r",
                            value=ohms, temp_k=temp_k)
        return element

    def add_c(self, n1, n2, farads):
        return self._add("c", n1, n2, farads)

    def add_l(self, n1, n2, henries):
        return self._add("l", n1, n2, henries)

    def add_vccs(self, out_p, out_n, ctl_p, ctl_n, gm):
        # current gm*(v(ctl_p) - v(ctl_n)) flows from out_p to out_n through the source
        return self._add("g", out_p, out_n, gm, ctl_p=self._node(ctl_p), ctl_n=self._node(ctl_n))

    def add_noise_current(self, n1, n2, psd, name=None):
        self._add_noise("I", name, n1=self._node(n1), n2=self._node(n2), kind="i", value=psd)

    # ------------------------------------------------------------ solving

    @staticmethod
    def _freqs(freqs):
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs)):
            raise ValueError("freqs must be a non-empty 1-D array of finite values")
        return freqs

    @staticmethod
    def _value(value, freqs):
        value = value(freqs) if callable(value) else value
        value = np.asarray(value)
        if value.ndim == 0:
            return np.full(freqs.shape, value, dtype=complex)
        if value.shape != freqs.shape:
            raise ValueError(f"element value shaped {value.shape} does not match "
                             f"{freqs.size} frequencies")
        return value.astype(complex)

    def _index(self, node):
        node = str(node)
        if node == GROUND:
            return None
        if node not in self.nodes:
            raise KeyError(f"no node {node!r} in the circuit")
        return self.nodes[node]

    def _stamp(self, y, i, j, value):
        if i is not None and j is not None:
            y[:, i, j] += value

    def _two_terminal(self, y, n1, n2, admittance):
        a, b = self._index(n1), self._index(n2)
        self._stamp(y, a, a, admittance)
        self._stamp(y, b, b, admittance)
        self._stamp(y, a, b, -admittance)
        self._stamp(y, b, a, -admittance)

    def nodal_matrix(self, freqs, extra=()):
        """Full nodal admittance matrix (F, N, N), plus extra (n1, n2, ohms) resistors."""
        freqs = self._freqs(freqs)
        if not self.nodes:
            raise ValueError("the circuit has no nodes")
        omega = 2j * np.pi * freqs
        size = len(self.nodes)
        y = np.zeros((freqs.size, size, size), dtype=complex)

        for element in self.elements:
            value = self._value(element["value"], freqs)
            kind = element["kind"]
            if kind == "r":
                if np.any(value == 0):
                    raise ValueError("zero resistance; merge the nodes instead")
                self._two_terminal(y, element["n1"], element["n2"], 1 / value)
            elif kind == "c":
                self._two_terminal(y, element["n1"], element["n2"], omega * value)
            elif kind == "l":
                if np.any(omega == 0) or np.any(value == 0):
                    raise ValueError("an inductor needs a non-zero value and frequency")
                self._two_terminal(y, element["n1"], element["n2"], 1 / (omega * value))
            else:
                op, on = self._index(element["n1"]), self._index(element["n2"])
                cp, cn = self._index(element["ctl_p"]), self._index(element["ctl_n"])
                self._stamp(y, op, cp, value)
                self._stamp(y, op, cn, -value)
                self._stamp(y, on, cp, -value)
                self._stamp(y, on, cn, value)

        for n1, n2, ohms in extra:
            self._two_terminal(y, n1, n2, 1 / self._value(ohms, freqs))
        return y

    def y_matrix(self, freqs, ports):
        """Y parameters (F, P, P) of the ports, each a node against ground."""
        indices = [self._index(port) for port in ports]
        if not indices or None in indices or len(set(indices)) != len(indices):
            raise ValueError(f"ports must be distinct non-ground nodes, got {ports}")
        y = self.nodal_matrix(freqs)
        inner = [k for k in range(y.shape[1]) if k not in indices]
        y_pp = y[:, indices][:, :, indices]
        if not inner:
            return y_pp

        # fold the internal nodes in (Schur complement), which also works where Z does not exist
        y_pi = y[:, indices][:, :, inner]
        y_ip = y[:, inner][:, :, indices]
        y_ii = y[:, inner][:, :, inner]
        return y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)

    def s_matrix(self, freqs, ports, z0=50.0):
        return y_to_s(self.y_matrix(freqs, ports), z0)

    def impedance(self, freqs, node):
        return 1 / self.y_matrix(freqs, [node])[:, 0, 0]

    def _transfer_row(self, freqs, source_node, output_node, rs):
        # row of the impedance matrix at the output: voltage there per unit current injected at each node
        y = self.nodal_matrix(freqs, extra=[(source_node, GROUND, rs)])
        out = self._index(output_node)
        if out is None:
            raise ValueError("the output node cannot be ground")
        unit = np.zeros((y.shape[0], y.shape[1]), dtype=complex)
        unit[:, out] = 1
        return np.linalg.solve(y.transpose(0, 2, 1), unit[:, :, None])[:, :, 0]

    def voltage_gain(self, freqs, source_node, output_node, rs=50.0):
        """Vout / (Vs / 2) for a Thevenin source Vs with rs at source_node."""
        freqs = self._freqs(freqs)
        src = self._index(source_node)
        if src is None:
            raise ValueError("the source node cannot be ground")
        row = self._transfer_row(freqs, source_node, output_node, rs)
        rs = self._value(rs, freqs)
        return 2 * row[:, src] / rs

    def _noise_psd(self, source, freqs):
        if source["kind"] == "i":
            psd = self._value(source["value"], freqs).real
        else:
            temp_k = self.temp_k if source["temp_k"] is None else source["temp_k"]
            ohms = self._value(source["value"], freqs)
            if np.any(ohms.real <= 0):
                raise ValueError(f"noisy resistor {source['name']} needs a positive resistance")
            psd = 4 * BOLTZMANN * temp_k * np.real(1 / ohms)
        if np.any(psd < 0):
            raise ValueError(f"noise source {source['name']} has a negative PSD")
        return psd

    def noise_contributions(self, freqs, source_node, output_node, rs=50.0, t_source=T0):
        """Output noise PSD in V^2/Hz of the source resistance and of each noise source."""
        freqs = self._freqs(freqs)
        row = self._transfer_row(freqs, source_node, output_node, rs)

        def transfer(n1, n2):
            a, b = self._index(n1), self._index(n2)
            za = 0 if a is None else row[:, a]
            zb = 0 if b is None else row[:, b]
            return np.abs(za - zb) ** 2

        rs_value = self._value(rs, freqs)
        source_psd = 4 * BOLTZMANN * t_source * np.real(1 / rs_value)
        result = {"source": source_psd * transfer(source_node, GROUND)}
        for source in self.noise_sources:
            result[source["name"]] = self._noise_psd(source, freqs) * transfer(source["n1"], source["n2"])
        return result

    def noise_figure(self, freqs, source_node, output_node, rs=50.0, t_source=T0):
        """NF in dB: all output noise over the part that comes from rs at t_source."""
        parts = self.noise_contributions(freqs, source_node, output_node, rs, t_source)
        total = sum(parts.values())
        return 10 * np.log10(total / parts["source"])
