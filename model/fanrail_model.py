# ----------------------------------------------------------------------------
# fanrail_model.py   Loop gain, offset and noise model of the follower
# ----------------------------------------------------------------------------
"""Small-signal and offset model of the Fanrail follower.

The follower is a transconductance stage (the core) driving the class-AB
output stage at two gates, GP and GN, with one Miller branch from each gate
to OUT. The loop is broken at INN, as the transistor loop-gain bench breaks
it. Every element value is fitted to block runs at the corner.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

# load of the specification: 5 pF in parallel with 10 kOhm to mid-supply
LOAD_RESISTANCE = 10e3
LOAD_CAPACITANCE = 5e-12

# DAC code at which the block runs hold both DACs (mid-scale, bit 5 set)
MID_CODE = 32
FULL_CODE = 63

# nodes of the output stage: gates, output, Miller mid-nodes (between Cc and Rz)
GP, GN, OUT, MP, MN = range(5)
STAGE_NODES = 5


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class MillerBranch:
    capacitance: float          # Cc
    resistance: float           # Rz, with its TEST switch
    gate_drain: float           # Cgd of that side's output devices

    def admittance(self, s):
        return 1 / (self.resistance + 1 / (s * self.capacitance)) + s * self.gate_drain


@dataclass(frozen=True)
class FirstStage:
    gm: float                   # current into GP and GN per volt of INN
    share_n: float              # part of it that enters GN
    pole_a: float               # Hz, source network and folding nodes
    pole_b: float               # Hz
    conductance: float          # core output conductance, both gates moved together

    def transconductance(self, s):
        return self.gm / ((1 + s / (2 * np.pi * self.pole_a)) * (1 + s / (2 * np.pi * self.pole_b)))


@dataclass(frozen=True)
class OutputStage:
    gate_p: float               # C1 at GP
    gate_n: float               # C1 at GN
    float_p: float              # floating pair current GP to GN per volt at GP
    float_n: float              # the same current per volt at GN, less
    gm_p: float                 # PMOS output devices
    gm_n: float                 # NMOS output devices
    conductance: float          # output devices' own conductance
    capacitance: float          # OUT's own capacitance
    miller_p: MillerBranch
    miller_n: MillerBranch

    def gain(self, load_resistance=LOAD_RESISTANCE):
        """DC gain from both gates to OUT."""
        return (self.gm_p + self.gm_n) / (self.conductance + 1 / load_resistance)


@dataclass(frozen=True)
class Load:
    resistance: float = LOAD_RESISTANCE
    capacitance: float = LOAD_CAPACITANCE


# ----------------------------------------------------------------------------
# Nodal equations of the output stage
# ----------------------------------------------------------------------------

def stage_matrices(first, output, load):
    """G and C of (G + sC) v = i over GP, GN, OUT and the two Miller mid-nodes."""
    conductance = np.zeros((STAGE_NODES, STAGE_NODES))
    capacitance = np.zeros((STAGE_NODES, STAGE_NODES))

    def stamp(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    # gates: own capacitance, core output conductance, gate-drain capacitance
    stamp(capacitance, GP, None, output.gate_p)
    stamp(capacitance, GN, None, output.gate_n)
    stamp(conductance, GP, None, first.conductance / 2)
    stamp(conductance, GN, None, first.conductance / 2)
    stamp(capacitance, GP, OUT, output.miller_p.gate_drain)
    stamp(capacitance, GN, OUT, output.miller_n.gate_drain)

    # Miller branches: OUT - Cc - mid-node - Rz - gate
    stamp(capacitance, OUT, MP, output.miller_p.capacitance)
    stamp(conductance, MP, GP, 1 / output.miller_p.resistance)
    stamp(capacitance, OUT, MN, output.miller_n.capacitance)
    stamp(conductance, MN, GN, 1 / output.miller_n.resistance)

    # floating class-AB pair, current from GP to GN
    conductance[GP, GP] += output.float_p
    conductance[GP, GN] -= output.float_n
    conductance[GN, GP] -= output.float_p
    conductance[GN, GN] += output.float_n

    # output devices sink gm_p vgp + gm_n vgn from OUT
    conductance[OUT, GP] += output.gm_p
    conductance[OUT, GN] += output.gm_n

    # output conductance and load
    stamp(conductance, OUT, None, output.conductance + 1 / load.resistance)
    stamp(capacitance, OUT, None, output.capacitance + load.capacitance)
    return conductance, capacitance


def injection(first):
    """Share of the core's current that enters each node."""
    vector = np.zeros(STAGE_NODES)
    vector[GP] = 1 - first.share_n
    vector[GN] = first.share_n
    return vector


def loop_gain(first, output, load, frequency):
    """T(f) of the follower broken at INN: T = -v(OUT)/v(INN)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    conductance, capacitance = stage_matrices(first, output, load)
    admittance = conductance[None] + s[:, None, None] * capacitance[None]
    current = first.transconductance(s)[:, None] * injection(first)[None]
    voltage = np.linalg.solve(admittance, current[..., None])[..., 0]
    return -voltage[:, OUT]


def closed_loop(first, output, load, frequency):
    """OUT over INP of the follower."""
    gain = loop_gain(first, output, load, frequency)
    return gain / (1 + gain)


# ----------------------------------------------------------------------------
# Unity-gain frequency and errors
# ----------------------------------------------------------------------------

def unity_gain_frequency(frequency, gain):
    """First fall of |T| through 1, interpolated in log |T| against log f."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.size != magnitude.size or frequency.size < 2:
        raise ModelError("frequency and gain differ in length")
    if not (np.all(np.isfinite(magnitude)) and np.all(frequency > 0)):
        raise ModelError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies are not increasing")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("loop gain has no unity crossing in the sweep")
    k = below[0]
    x = np.log(magnitude[[k - 1, k]])
    y = np.log(frequency[[k - 1, k]])
    return float(np.exp(y[0] + (0 - x[0]) * (y[1] - y[0]) / (x[1] - x[0])))


def model_unity_gain_frequency(first, output, load, start=1e5, stop=1e10, per_decade=200):
    decades = np.log10(stop / start)
    frequency = np.logspace(np.log10(start), np.log10(stop), int(decades * per_decade) + 1)
    return unity_gain_frequency(frequency, loop_gain(first, output, load, frequency))


def phase_margin(frequency, gain, crossing):
    """Degrees of phase left at the crossing, interpolated in log f."""
    phase = np.unwrap(np.angle(gain))
    return float(180 + np.degrees(np.interp(np.log(crossing), np.log(frequency), phase)))


def relative_error_pct(model, measured):
    if not measured > 0:
        raise ModelError("transistor figure is not positive")
    return 100 * (model - measured) / measured


def worst_error(errors):
    """The error of largest magnitude, with its sign, and its index."""
    errors = list(errors)
    if not errors:
        raise ModelError("no errors to compare")
    index = int(np.argmax(np.abs(errors)))
    return errors[index], index


def middlebrook(v_out, v_inn, i_inject):
    """Loop gain from the voltage and current injections at the OUT to INN break."""
    voltage_ratio = -v_out / v_inn
    current_ratio = i_inject / (1 - i_inject)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# ----------------------------------------------------------------------------
# Fits to the block runs
# ----------------------------------------------------------------------------

def _stack(rows, rhs, weight):
    matrix = np.concatenate(rows) * weight[:, None]
    vector = np.concatenate(rhs) * weight
    return np.concatenate([matrix.real, matrix.imag]), np.concatenate([vector.real, vector.imag])


def fit_miller_branch(frequency, admittance):
    """Cc, Rz and Cgd from the current into a held gate with OUT driven."""
    s = 2j * np.pi * frequency
    start = admittance[0].imag / (2 * np.pi * frequency[0])
    if not start > 0:
        raise ModelError("Miller branch shows no capacitance")

    def residual(parameters):
        branch = MillerBranch(*np.exp(parameters))
        error = (branch.admittance(s) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.log([start, 1e3, 0.05 * start]))
    if not solution.success:
        raise ModelError("Miller branch fit did not converge")
    return MillerBranch(*np.exp(solution.x))


def fit_output_stage(frequency, response_p, response_n, miller_p, miller_n, load, top=3e8):
    """Element values from OUT, GP and GN for a unit current into GP, then GN.

    Both node equations are linear in the unknowns once the Miller branches
    are known, so each is a least-squares solve over the band up to top.
    """
    band = frequency <= top * 1.001
    s = 2j * np.pi * frequency[band]
    branch_p = miller_p.admittance(s)
    branch_n = miller_n.admittance(s)
    responses = [tuple(np.asarray(x)[band] for x in response) for response in (response_p, response_n)]

    # OUT: (G2 + s C2) vo + gm_p vgp + gm_n vgn = -Ycp (vo - vgp) - Ycn (vo - vgn)
    rows, rhs = [], []
    for out, gate_p, gate_n in responses:
        rows.append(np.stack([out, s * out, gate_p, gate_n], -1))
        rhs.append(-branch_p * (out - gate_p) - branch_n * (out - gate_n))
    weight = 1 / np.abs(np.concatenate(rhs))
    total_conductance, total_capacitance, gm_p, gm_n = np.linalg.lstsq(*_stack(rows, rhs, weight), rcond=None)[0]

    # gates: s C1 v + floating pair = injected - Miller current
    rows, rhs = [], []
    for (out, gate_p, gate_n), (into_p, into_n) in zip(responses, ((1, 0), (0, 1))):
        zero = np.zeros_like(out)
        rows.append(np.stack([s * gate_p, zero, gate_p, -gate_n], -1))
        rhs.append(into_p - branch_p * (gate_p - out))
        rows.append(np.stack([zero, s * gate_n, -gate_p, gate_n], -1))
        rhs.append(into_n - branch_n * (gate_n - out))
    magnitude = np.abs(np.concatenate(rhs))
    weight = 1 / np.maximum(magnitude, 1e-3 * magnitude.max())
    gate_p, gate_n, float_p, float_n = np.linalg.lstsq(*_stack(rows, rhs, weight), rcond=None)[0]

    stage = OutputStage(gate_p=gate_p, gate_n=gate_n, float_p=float_p, float_n=float_n,
                        gm_p=gm_p, gm_n=gm_n,
                        conductance=total_conductance - 1 / load.resistance,
                        capacitance=total_capacitance - load.capacitance,
                        miller_p=miller_p, miller_n=miller_n)
    if not (gm_p > 0 and gm_n > 0 and gate_p > 0 and gate_n > 0):
        raise ModelError(f"output stage fit is not physical: {stage}")
    return stage


def fit_first_stage(into_p, into_n, conductance, frequency, current_p, current_n, top=2.5e8):
    """gm, its split and two poles from the core's currents into held gates."""
    gm = into_p + into_n
    if not gm > 0:
        raise ModelError("core transconductance is not positive")
    band = frequency <= top * 1.001
    s = 2j * np.pi * frequency[band]
    shape = (current_p + current_n)[band] / gm

    def residual(parameters):
        pole_a, pole_b = np.exp(parameters)
        error = 1 / ((1 + s / (2 * np.pi * pole_a)) * (1 + s / (2 * np.pi * pole_b))) - shape
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.log([1e8, 3e8]))
    if not solution.success:
        raise ModelError("first-stage pole fit did not converge")
    pole_a, pole_b = sorted(np.exp(solution.x))
    return FirstStage(gm=gm, share_n=into_n / gm, pole_a=pole_a, pole_b=pole_b, conductance=conductance)


# ----------------------------------------------------------------------------
# Offset and trim
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class OffsetPoint:
    """Core figures at one common mode, both DACs at mid-scale, gates held."""
    common_mode: float
    imbalance: float            # current into GP and GN with INN at VCM
    gm: float
    sense_p: float              # sense currents that feed the DACs
    sense_n: float


def dac_gain(current_full, current_zero, sense):
    """Gate current per code per unit of sense current, from codes 63 and 0."""
    if not sense > 0:
        raise ModelError("DAC sense current is not positive")
    return (current_full - current_zero) / (FULL_CODE * sense)


def follower_offset(point, input_offset, gain_p, gain_n, code_p, code_n):
    """OUT minus the source, with each DAC's correction following its sense current.

    input_offset is a threshold difference of the pairs, referred to INP.
    """
    correction = ((code_p - MID_CODE) * gain_p * point.sense_p
                  + (code_n - MID_CODE) * gain_n * point.sense_n)
    return input_offset - (point.imbalance + correction) / point.gm


def trim_step(point, gain, sense):
    """Input-referred change of offset for one code."""
    return gain * sense / point.gm


def nearest_code(point, input_offset, gain_p, gain_n, code_p, code_n, trimmed):
    """The code of one DAC that brings the offset nearest zero, the other held."""
    held_p = code_p if trimmed == "n" else MID_CODE
    held_n = code_n if trimmed == "p" else MID_CODE
    residual = follower_offset(point, input_offset, gain_p, gain_n, held_p, held_n)
    step = trim_step(point, gain_p, point.sense_p) if trimmed == "p" else trim_step(point, gain_n, point.sense_n)
    held = held_p if trimmed == "p" else held_n
    return int(np.clip(np.round(held + residual / step), 0, FULL_CODE))


def trim(point_p, point_n, input_offset, gain_p, gain_n):
    """P code at its trim point first, then N code at its own."""
    code_p = nearest_code(point_p, input_offset, gain_p, gain_n, MID_CODE, MID_CODE, "p")
    code_n = nearest_code(point_n, input_offset, gain_p, gain_n, code_p, MID_CODE, "n")
    return code_p, code_n


def drift_slope(temperature, offset):
    """Least-squares slope of offset against temperature, with its sign."""
    temperature = np.asarray(temperature, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if temperature.size < 2 or temperature.size != offset.size:
        raise ModelError("drift needs two or more temperatures, one offset each")
    if np.ptp(temperature) == 0 or not np.all(np.isfinite(offset)):
        raise ModelError("drift points are not usable")
    return float(np.polyfit(temperature, offset, 1)[0])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def density_at(frequency, density, at):
    """Input noise density at one frequency, interpolated in log-log."""
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def output_noise_rms(frequency, density, response):
    """RMS of the input noise density shaped by a transfer function, trapezoidal in f."""
    power = np.abs(response) ** 2 * np.asarray(density) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
