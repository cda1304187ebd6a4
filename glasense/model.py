"""Sense amplifier model."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23

# Pelgrom coefficients of the kit's 1.8 V devices, V um
NMOS_VTH_MATCHING = 3.4e-3
PMOS_VTH_MATCHING = 5.9e-3


class ModelError(Exception):
    """Raised for a parameter that gives no physical answer."""


def positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def threshold_sigma(matching, width_um, length_um):
    """Sigma of one device's threshold, V."""
    return positive("matching", matching) / math.sqrt(positive("width", width_um) * positive("length", length_um))


def gate_ratio(cl, c_gl):
    """Share of a bitline step that reaches the gate node through CL, CL/(CL + C_GL)."""
    return positive("CL", cl) / (cl + positive("C_GL", c_gl))


def gate_capacitance(cl, ratio):
    """Whole capacitance of a gate node, CL + C_GL, from CL and the ratio."""
    if not 0 < ratio < 1:
        raise ModelError(f"the gate ratio must lie between 0 and 1, got {ratio!r}")
    return positive("CL", cl) / ratio


def switch_charge_sigma(gate_capacitance_f, threshold_sigma_v):
    """Sigma of the charge one switch device leaves on its gate node at release, half its channel's."""
    return 0.5 * positive("switch capacitance", gate_capacitance_f) * positive("switch sigma", threshold_sigma_v)


def residual_offset(pair_sigma_v, ratio, charge_sigma_c, cl):
    """Offset sigma left after cancellation, referred to the bitlines, V.

    The pair's threshold difference is stored on the gate nodes less the share 1 - ratio that
    C_GL keeps. The charge that the offset switches leave differs between the sides, and its
    difference divided by the gate node's capacitance is referred back to the bitlines by the
    ratio.
    """
    if not 0 < ratio < 1:
        raise ModelError(f"the gate ratio must lie between 0 and 1, got {ratio!r}")
    stored = positive("pair sigma", pair_sigma_v) * (1 - ratio)
    switched = math.sqrt(2) * positive("charge sigma", charge_sigma_c) / gate_capacitance(cl, ratio) / ratio
    return math.hypot(stored, switched)


def half_latch_admittance(frequency, load_conductance, transconductance, loop_pole, capacitance):
    """Admittance of half the latch, Y = G - gm k/(1 + jw tau_p) + jwC."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return load_conductance - transconductance / (1 + 1j * omega * loop_pole) + 1j * omega * capacitance


def fit_half_latch(frequency, admittance, load_conductance):
    """Loop transconductance gm k, loop pole and capacitance of half the latch from its admittance.

    G comes from the run with the gates held. For each trial pole the other two enter linearly,
    so the pole is searched on a fine logarithmic grid and the best least-squares fit is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 4 or admittance.shape != frequency.shape:
        raise ModelError("the fit needs four or more frequencies with one admittance each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ModelError("the admittance holds non-finite values")
    load = positive("load conductance", load_conductance)
    omega = 2 * math.pi * frequency
    target = np.concatenate([(admittance - load).real, (admittance - load).imag])
    best = None
    for pole in np.logspace(-13, -9, 401):
        response = -1 / (1 + 1j * omega * pole)
        basis = np.column_stack([np.concatenate([response.real, response.imag]),
                                 np.concatenate([np.zeros_like(omega), omega])])
        (transconductance, capacitance), *_ = np.linalg.lstsq(basis, target, rcond=None)
        residual = float(np.sum((basis @ [transconductance, capacitance] - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(transconductance), float(pole), float(capacitance))
    _, transconductance, pole, capacitance = best
    positive("fitted gm k", transconductance)
    positive("fitted capacitance", capacitance)
    return transconductance, pole, capacitance


def loop_parameters(load_conductance, transconductance, capacitance):
    """Time constant and loop gain of half the latch, tau = C/G and A = gm k/G."""
    load = positive("load conductance", load_conductance)
    return positive("capacitance", capacitance) / load, positive("gm k", transconductance) / load


def growth_rate(tau, loop_gain, loop_pole=0.0):
    """Rate at which the split grows, the positive root of (1 + rate tau)(1 + rate tau_p) = A.

    With no pole in the loop this is (A - 1)/tau. The cross switches' resistance against the
    drain node adds the pole tau_p, which slows the loop.
    """
    if not (math.isfinite(loop_gain) and loop_gain > 1):
        raise ModelError(f"a latch regenerates only with a loop gain above 1, got {loop_gain!r}")
    tau = positive("tau", tau)
    if not (math.isfinite(loop_pole) and loop_pole >= 0):
        raise ModelError(f"the loop pole must be zero or positive, got {loop_pole!r}")
    if loop_pole == 0:
        return (loop_gain - 1) / tau
    a, b, c = tau * loop_pole, tau + loop_pole, 1 - loop_gain
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def regeneration_time(tau, loop_gain, gain, loop_pole=0.0):
    """Time for the latch to grow a split by gain, t = tau ln(G)/(A - 1) with no pole in the loop."""
    return time_to_gain(gain, growth_rate(tau, loop_gain, loop_pole))


def path_rate(start, middle, end):
    """Mean growth rate over the regeneration by Simpson's rule, from the rates at its start, middle and end.

    The bitlines' common mode falls while the split grows, so A and tau move along the way, and
    ln(G) is the integral of the rate over the regeneration time.
    """
    return (positive("start rate", start) + 4 * positive("middle rate", middle) + positive("end rate", end)) / 6


def time_to_gain(gain, rate):
    """Time for a split growing at rate to grow by gain, ln(G)/rate."""
    if not (math.isfinite(gain) and gain > 1):
        raise ModelError(f"the regeneration gain must be above 1, got {gain!r}")
    return math.log(gain) / positive("rate", rate)


def sense_delay(release_to_tail, regeneration, lat_to_output):
    """Release to 90% DOUT: control gates to the tail, regeneration, then LAT to DOUT."""
    return release_to_tail + regeneration + lat_to_output


def delay_error_pct(model, measured):
    return abs(model - positive("measured delay", measured)) / measured * 100


def regeneration_noise(frequency, current_density, capacitance, rate):
    """Split-referred noise of a regenerating latch, V rms.

    A noise current i into BL and out of BLB grows the split as a step of charge would, weighted
    by exp(-rate t) from release on, so its input-referred variance is the integral of
    S_i / (C_d^2 (rate^2 + w^2)), with C_d = C/2 the differential capacitance.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("the noise spectrum needs two or more points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise spectrum must be finite with rising frequency")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    differential = positive("capacitance", capacitance) / 2
    omega = 2 * math.pi * frequency
    weighted = density / (differential ** 2 * (positive("rate", rate) ** 2 + omega ** 2))
    return math.sqrt(float(np.trapezoid(weighted, frequency)))


def sampled_noise(cl, ratio, temperature_c):
    """kT/C that each gate node keeps when its offset switch opens, referred to the split, V rms.

    Each node holds kT/(CL + C_GL), and a gate difference is a bitline split divided by the ratio.
    """
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ModelError(f"temperature below absolute zero: {temperature_c!r} C")
    return math.sqrt(2 * BOLTZMANN * kelvin / gate_capacitance(cl, ratio)) / ratio
