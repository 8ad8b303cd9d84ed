# ----------------------------------------------------------------------------
# sar.py   SAR sampling error of the follower over a long record
# ----------------------------------------------------------------------------
"""Sampling error of a 12-bit, 1 MS/s SAR ADC driven by the follower.

Each period the follower's input steps to a new random value and the ADC's
sampling capacitor, still holding the previous sample (the DAC code of the
last conversion), is connected to OUT through its switch for the
acquisition time. The error of a sample is the settling error left at the
end of acquisition, the trimmed offset at that input, and the sampled noise.
Quantisation is not part of it.

Beyond its linear range the first stage delivers the current that the
transistors show in motion. It is taken from the 10 to 90 % slew rate of OUT
in a full-scale transistor step of each direction, times the charge that the
model's gates take per volt of OUT while they slew. The core's current into
held gates at DC does not describe a large step, because the N pair's source
node, the makeup and steal mirrors and the P tail lag OUT.

With the slew boosts the transistors' full-scale steps end within 1 LSB of
the model's at the sample at every corner. What the constant slew rate
leaves out are the brief pauses where the pairs hand over and the overshoot
of a boosted step, both over well before the sample.
"""
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.linalg import expm

import fanrail_model as fm

BOLTZMANN = 1.380649e-23
SAMPLE = 5                      # sampling capacitor node after the stage's five


@dataclass(frozen=True)
class SamplingNetwork:
    capacitance: float = 2e-12      # sampling capacitor
    resistance: float = 500.0       # switch on-resistance
    acquisition: float = 250e-9     # track time in each period
    rate: float = 1e6               # samples a second
    bits: int = 12


@dataclass(frozen=True)
class SlewRate:
    fall: float                     # V/s of OUT, falling step
    rise: float                     # V/s of OUT, rising step


# ----------------------------------------------------------------------------
# Parameters between the fitted points
# ----------------------------------------------------------------------------

def interpolate_stage(points, stages, at):
    """Field by field linear interpolation of fitted dataclasses."""
    first = stages[0]
    values = {}
    for field in fields(first):
        items = [getattr(stage, field.name) for stage in stages]
        if hasattr(items[0], "__dataclass_fields__"):
            values[field.name] = interpolate_stage(points, items, at)
        else:
            values[field.name] = float(np.interp(at, points, items))
    return replace(first, **values)


# ----------------------------------------------------------------------------
# Large-signal step of the follower into the sampling network
# ----------------------------------------------------------------------------

def gate_current(difference, gm, fall, rise):
    """Current into both gates for INN - INP after the first stage's poles.

    A positive difference pushes OUT down, so fall limits that side.
    """
    return np.where(difference > 0,
                    fall * np.tanh(gm * difference / fall),
                    rise * np.tanh(gm * difference / rise))


def step_system(first, output, load, network):
    """Continuous-time matrices of the follower loaded by the sampling network.

    State: GP, GN, OUT, the Miller mid-nodes, the sample node, then the two
    first-stage pole states, which follow INN - INP = OUT - IN.
    """
    stage_g, stage_c = fm.stage_matrices(first, output, load)
    nodes = fm.STAGE_NODES + 1
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros((nodes, nodes))
    conductance[:fm.STAGE_NODES, :fm.STAGE_NODES] = stage_g
    capacitance[:fm.STAGE_NODES, :fm.STAGE_NODES] = stage_c

    switch = 1 / network.resistance
    conductance[fm.OUT, fm.OUT] += switch
    conductance[SAMPLE, SAMPLE] += switch
    conductance[fm.OUT, SAMPLE] -= switch
    conductance[SAMPLE, fm.OUT] -= switch
    capacitance[SAMPLE, SAMPLE] += network.capacitance

    inverse = np.linalg.inv(capacitance)
    pole_a = 2 * np.pi * first.pole_a
    pole_b = 2 * np.pi * first.pole_b
    states = nodes + 2
    first_pole, second_pole = nodes, nodes + 1

    system = np.zeros((states, states))
    system[:nodes, :nodes] = -inverse @ conductance
    system[first_pole, fm.OUT] = pole_a
    system[first_pole, first_pole] = -pole_a
    system[second_pole, first_pole] = pole_b
    system[second_pole, second_pole] = -pole_b

    from_input = np.zeros(states)
    from_input[first_pole] = -pole_a
    from_gates = np.zeros(states)
    from_gates[:nodes] = inverse @ np.pad(fm.injection(first), (0, 1))
    return system, from_input, from_gates, second_pole


def slew_capacitance(system, from_gates, network):
    """Charge into the gates per volt of OUT under a constant gate current.

    The slope of OUT is read half way through the acquisition, after the
    gates' own transient and long before their conductance holds them.
    """
    slope = (expm(system * network.acquisition / 2) @ from_gates)[fm.OUT]
    if not slope < 0:
        raise fm.ModelError("OUT does not fall for current into the gates")
    return -1 / slope


def discrete_step(first, output, load, network, time_step):
    """Exact discretisation with the gate current held over each time step."""
    system, from_input, from_gates, difference = step_system(first, output, load, network)
    states = system.shape[0]
    augmented = np.zeros((states + 2, states + 2))
    augmented[:states, :states] = system
    augmented[:states, states] = from_input
    augmented[:states, states + 1] = from_gates
    transition = expm(augmented * time_step)

    # final value of the sample node per volt of step, first stage in its linear range
    linear = system + np.outer(from_gates, np.eye(states)[difference]) * first.gm
    final = -np.linalg.solve(linear, from_input)[SAMPLE]
    capacitance = slew_capacitance(system, from_gates, network)
    return (transition[:states, :states], transition[:states, states], transition[:states, states + 1],
            final, capacitance)


def settling_table(grid, first_at, output_at, slew, load, network, time_step=0.1e-9):
    """Sample-node error at the end of acquisition, start value by end value.

    Every element takes its value at the end value of the step.
    """
    if not (slew.fall > 0 and slew.rise > 0):
        raise fm.ModelError("a slew rate is not positive")
    grid = np.asarray(grid, dtype=float)
    firsts = [first_at(end) for end in grid]
    parts = [discrete_step(first, output_at(end), load, network, time_step)
             for first, end in zip(firsts, grid)]
    hold = np.stack([part[0] for part in parts])
    by_input = np.stack([part[1] for part in parts])
    by_gates = np.stack([part[2] for part in parts])
    final = np.array([part[3] for part in parts])
    capacitance = np.array([part[4] for part in parts])[:, None]
    gm = np.array([first.gm for first in firsts])[:, None]
    _, _, _, difference = step_system(firsts[0], output_at(grid[0]), load, network)

    # gate current limits in motion
    fall = capacitance * slew.fall
    rise = capacitance * slew.rise

    # steps[end, start]; the state starts settled at the start value
    steps = grid[:, None] - grid[None, :]
    state = np.zeros(steps.shape + (hold.shape[1],))
    for _ in range(int(round(network.acquisition / time_step))):
        offset = state[..., difference]
        current = gate_current(offset, gm, fall, rise)
        state = (np.einsum("esi,eji->esj", state, hold)
                 + steps[..., None] * by_input[:, None, :] + current[..., None] * by_gates[:, None, :])
    return (state[..., SAMPLE] - final[:, None] * steps).T


# ----------------------------------------------------------------------------
# Noise at the sampling instant
# ----------------------------------------------------------------------------

def sampled_noise(frequency, density, closed_loop, network, temperature):
    """RMS of the follower's noise through the switch, with kT/C of the capacitor.

    The follower's part is integrated over the .noise sweep, flicker noise
    included, and taken as independent from sample to sample.
    """
    s = 2j * np.pi * frequency
    switch = 1 / (1 + s * network.resistance * network.capacitance)
    follower = fm.output_noise_rms(frequency, density, closed_loop * switch)
    capacitor = BOLTZMANN * (temperature + 273.15) / network.capacitance
    return float(np.sqrt(follower ** 2 + capacitor))


# ----------------------------------------------------------------------------
# Long record
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RecordResult:
    rms_lsb: float
    worst_lsb: float
    settling_worst_lsb: float
    offset_worst_lsb: float
    noise_rms_lsb: float
    samples: int
    histogram_edges: tuple = ()
    histogram_counts: tuple = ()


def record(table_grid, table, offset_grid, offset, noise_grid, noise_rms,
           low, high, lsb, samples=1_000_000, seed=1):
    """Errors of a record of random full-scale inputs, in LSB."""
    generator = np.random.default_rng(seed)
    inputs = generator.uniform(low, high, samples + 1)
    previous, current = inputs[:-1], inputs[1:]

    settling = RegularGridInterpolator((table_grid, table_grid), table)(np.stack([previous, current], -1))
    static = np.interp(current, offset_grid, offset)
    noise = generator.standard_normal(samples) * np.interp(current, noise_grid, noise_rms)
    error = (settling + static + noise) / lsb

    # magnitude histogram on log bins for the datasheet curve
    edges = np.logspace(-3, 3, 61)
    counts, _ = np.histogram(np.clip(np.abs(error), edges[0], edges[-1]), edges)
    return RecordResult(rms_lsb=float(np.sqrt(np.mean(error ** 2))),
                        worst_lsb=float(np.max(np.abs(error))),
                        settling_worst_lsb=float(np.max(np.abs(settling)) / lsb),
                        offset_worst_lsb=float(np.max(np.abs(static)) / lsb),
                        noise_rms_lsb=float(np.sqrt(np.mean(noise ** 2)) / lsb),
                        samples=samples,
                        histogram_edges=tuple(float(edge) for edge in edges),
                        histogram_counts=tuple(int(count) for count in counts))
