import math
from dataclasses import dataclass

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from model import channel

FIT_TOP = 20e9
FIT_LOW = np.logspace(6, 8, 41)
FIT_HIGH = np.linspace(1e8, FIT_TOP, 400)
POLES_REAL = 4
POLES_COMPLEX = 8
MAX_RMS_ERROR = 2e-3


def matched_parameters(network):
    """Characteristic impedance and propagation factor exp(-gamma l) of a uniform line.

    Both follow from the ABCD matrix of its two-port, A = cosh(gamma l) and
    B / C = Zc^2, taking the root of Zc in the right half plane.
    """
    abcd = network.a
    a, b, c = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0]
    if not (np.isfinite(a).all() and np.isfinite(b).all() and np.isfinite(c).all()) or np.any(c == 0):
        raise ValueError("the network is not a line with finite ABCD parameters")
    zc = np.sqrt(b / c)
    zc = np.where(zc.real < 0, -zc, zc)
    return zc, 1 / (a + zc * c)


def front_delay(network):
    """Phase delay of the line at the top of its band, the delay that is taken out before the fit.

    Dispersion makes the phase delay fall with frequency, so the value at the
    top leaves a remainder that is causal.
    """
    _, propagation = matched_parameters(network)
    f = network.frequency.f
    phase = -np.unwrap(np.angle(propagation))
    return float(phase[-1] / (2 * math.pi * f[-1]))


def reflection(zc, z_port=channel.Z_PORT):
    return (zc - z_port) / (zc + z_port)


def impedance_from_reflection(gamma, z_port=channel.Z_PORT):
    return z_port * (1 + gamma) / (1 - gamma)


def _fit(f, response, poles_real, poles_complex):
    frequency = skrf.Frequency.from_f(f, unit="hz")
    fitting = VectorFitting(skrf.Network(frequency=frequency, s=response[:, None, None]))
    fitting.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_complex, init_pole_spacing="log")
    error = fitting.get_rms_error()
    if not error < MAX_RMS_ERROR:
        raise RuntimeError(f"vector fit rms error {error:.3g} exceeds {MAX_RMS_ERROR}")
    return fitting


@dataclass
class LineFit:
    length: float
    delay: float
    dc_ohm: float
    propagation: VectorFitting
    impedance: VectorFitting

    def matched(self, f):
        """(Zc, P) at the frequencies f > 0 from the fits, P with the delay put back.

        Above the fitted band the line is taken as opaque (P = 0).
        """
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if np.any(f <= 0):
            raise ValueError("the fitted line is evaluated above dc only")
        inside = f <= FIT_TOP
        zc = np.full(f.shape, channel.Z_LINE, dtype=complex)
        p = np.zeros(f.shape, dtype=complex)
        if inside.any():
            fi = f[inside]
            gamma = self.impedance.get_model_response(0, 0, fi)
            zc[inside] = impedance_from_reflection(gamma)
            p[inside] = self.propagation.get_model_response(0, 0, fi) * np.exp(-2j * math.pi * fi * self.delay)
        return zc, p


def fit_line(length, series=channel.series_impedance, shunt=channel.shunt_admittance):
    """Vector fits of the line's propagation factor, delay taken out, and of its Zc as a reflection in 50 Ohm."""
    if not length > 0:
        raise ValueError(f"length must be positive, not {length}")
    f = np.unique(np.concatenate([FIT_LOW, FIT_HIGH]))
    network = channel.line(f, length, series, shunt)
    zc, propagation = matched_parameters(network)
    delay = front_delay(network)
    remainder = propagation * np.exp(2j * math.pi * f * delay)
    dc_ohm = float(series(np.array([0.0]))[0].real * length)
    return LineFit(
        length=length,
        delay=delay,
        dc_ohm=dc_ohm,
        propagation=_fit(f, remainder, POLES_REAL, POLES_COMPLEX),
        impedance=_fit(f, reflection(zc), POLES_REAL, 2),
    )


def s21(fit, f, z_port=channel.Z_PORT):
    """S21 of the fitted line between ports of z_port, (1 - rho^2) P / (1 - rho^2 P^2)."""
    zc, p = fit.matched(f)
    rho = (zc - z_port) / (zc + z_port)
    return (1 - rho ** 2) * p / (1 - rho ** 2 * p ** 2)


def input_impedance(zc, p, z_load):
    """Zc (1 + G P^2) / (1 - G P^2) with G the load's reflection against Zc."""
    g = (z_load - zc) / (z_load + zc)
    return zc * (1 + g * p ** 2) / (1 - g * p ** 2)


def through_gain(zc, p, z_load):
    """V2 / V1 of a line driven at port 1 and loaded by z_load, P (1 + G) / (1 + G P^2)."""
    g = (z_load - zc) / (z_load + zc)
    return p * (1 + g) / (1 + g * p ** 2)


def open_gain(zc, p, z_source):
    """Open-circuit V1 / E for a source E behind z_source at port 2, 2 P Zc / (Zc (1 + P^2) + Zs (1 - P^2))."""
    return 2 * p * zc / (zc * (1 + p ** 2) + z_source * (1 - p ** 2))


def shorted_impedance(zc, p):
    """Impedance into port 2 with port 1 shorted, Zc (1 - P^2) / (1 + P^2)."""
    return zc * (1 - p ** 2) / (1 + p ** 2)
