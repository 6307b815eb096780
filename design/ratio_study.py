#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import shlex
import sys
import textwrap

import numpy as np

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
SAMPLE_RATE = 200e3
CUTOFF = 10e3
ORDER = 4
BAND = (100.0, 10e3)
STOPBAND = 30e3
PASSBAND = 1e3
HALF_POWER_DB = 10 * math.log10(2)
NOISE_GOAL_UV = 60.0
SWEEP_UNITS_FF = (500, 1000, 1500, 2000, 3000, 4000)
ROUNDING_COUNTS = (1, 2, 3, 4, 6)
UNIT_RANGE_FF = (50.0, 200.0)
UNIT_STEP_FF = 1.0
CS_BAND_FF = (300.0, 420.0)
CS1_BAND_FF = (300.0, 500.0)
F0_TOLERANCE = 0.02
Q_TOLERANCE = 0.03
SWITCHED_SLOW = 0.88
SWITCHED_FAST = 1.12
MIM_CORNERS = ("low", "typical", "high")
SPREAD = (
    ("slow_cold", "high"), ("slow_cold", "typical"), ("slow_cold", "low"),
    ("fast_hot", "low"), ("fast_hot", "typical"), ("fast_hot", "high"),
)
SPECIFIED = (("slow_cold", "high"), ("fast_hot", "low"))
SENSITIVITY = (
    ("A = 1, Cp = 0", "ideal", 1.0, 0.0, 0.0),
    ("A = 0.99", "gain_0p99", 0.99, 0.0, 0.0),
    ("A = 0.97", "gain_0p97", 0.97, 0.0, 0.0),
    ("A = 0.95", "gain_0p95", 0.95, 0.0, 0.0),
    ("Cp = 5% of Cs", "parasitic_5pct", 1.0, 0.05, 0.0),
    ("Cp = 10% of Cs", "parasitic_10pct", 1.0, 0.10, 0.0),
    ("Csw = 1% of Cs", "switched_1pct", 1.0, 0.0, 0.01),
    ("Csw = 10% of Cs", "switched_10pct", 1.0, 0.0, 0.10),
)
BUILT_UNIT_FF = 400 / 3
BUILT_CS_UNITS = (3, 3, 3)
BUILT_UNITS = {"ci1_cs1": 3, "ci2_cs2": 8, "ci3_cs3": 12, "ci4_cs2": 2}
BUILT_SWITCHED = 0.105
RATIOS = ("ci1_cs1", "ci2_cs2", "ci3_cs3", "ci4_cs2")
DIFFERENTIAL = ("ci2_cs2", "ci4_cs2")
SECTIONS = (("a", "ci1_cs1", "ci2_cs2"), ("b", "ci3_cs3", "ci4_cs2"))
PAPER_RATIOS = {"ci1_cs1": 1.33, "ci2_cs2": 2 * 2.5, "ci3_cs3": 3.58, "ci4_cs2": 2 * 0.75}
PAPER_TITLE = ("A 0.02 mm² 59.2 dB SFDR 4th-Order SC LPF With 0.5-to-10 MHz Bandwidth "
               "Scalability Exploiting a Recycling SC-Buffer Biquad")

STATES = ("cs1", "xa", "ya", "xb", "yb", "cs2", "cs3", "hold",
          "b1_input", "b2_input", "ci1_lower", "ci3_lower")
CS1, XA, YA, XB, YB, CS2, CS3, HOLD, IN1, IN2, LOWER1, LOWER3 = range(len(STATES))
MEMORY = (XA, YA, XB, YB)
PAIRINGS = (((0, 1), (2, 3)), ((0, 2), (1, 3)), ((0, 3), (1, 2)))

SOURCES = (
    ("input_cs1", "input sampled on Cs1 (end of phase 4)"),
    ("share_cs1_xa", "Cs1 shared with XA (phase 1)"),
    ("sample_cs2_xa", "B1 output sampled on Cs2 (phase 1)"),
    ("share_cs2_ya", "Cs2 shared with YA (phase 2)"),
    ("sample_cs3_ya", "B2 output sampled on Cs3 (phase 2)"),
    ("release_b1_xa", "B1 input released from XA (end of phase 2)"),
    ("release_b2_ya", "B2 input released from YA (end of phase 2)"),
    ("share_cs3_xb", "Cs3 shared with XB (phase 3)"),
    ("sample_cs2_xb", "B1 output sampled on Cs2 (phase 3)"),
    ("share_cs2_yb", "Cs2 shared with YB (phase 4)"),
    ("sample_hold", "B2 output sampled on the hold (phase 4)"),
    ("release_b1_xb", "B1 input released from XB (end of phase 4)"),
    ("release_b2_yb", "B2 input released from YB (end of phase 4)"),
)


class StudyError(Exception):
    pass


def butterworth_poles():
    poles = []
    for k in range(ORDER // 2):
        angle = math.pi * (2 * k + 1) / (2 * ORDER)
        q = 1 / (2 * math.cos(angle))
        omega = 2 * math.pi * CUTOFF
        poles.append((q, complex(-omega / (2 * q), omega * math.sqrt(1 - 1 / (4 * q * q)))))
    return poles


def target_polynomials():
    return [(q, 2 * np.exp(p / SAMPLE_RATE).real, abs(np.exp(p / SAMPLE_RATE)) ** 2)
            for q, p in butterworth_poles()]


def target_quartic():
    (_, trace_a, det_a), (_, trace_b, det_b) = target_polynomials()
    return np.array([trace_a + trace_b, det_a + det_b + trace_a * trace_b,
                     trace_a * det_b + trace_b * det_a, det_a * det_b])


def equation4_ratios():
    ratios = {}
    for (name, first, second), (q, _) in zip(SECTIONS, butterworth_poles()):
        ratios[first] = q * SAMPLE_RATE / (2 * math.pi * CUTOFF)
        ratios[second] = SAMPLE_RATE / (2 * math.pi * CUTOFF * q)
    return ratios


def capacitors(ratios, cs):
    cs1, cs2, cs3 = cs if isinstance(cs, tuple) else (cs, cs, cs)
    return {
        "cs1": cs1, "cs2": cs2, "cs3": cs3,
        "ci1": ratios["ci1_cs1"] * cs1,
        "ci2": ratios["ci2_cs2"] * cs2,
        "ci3": ratios["ci3_cs3"] * cs3,
        "ci4": ratios["ci4_cs2"] * cs2,
    }


# period model
#
# Every event is a matrix on the state at the end of the event before it (None
# when the state is unchanged), a noise vector (the state change for one unit
# of noise) and its variance. Capacitances are single ended, with Ci2 and Ci4
# as their half-circuit equivalents (twice the drawn differential capacitor).
# A leading batch shape in the capacitances gives a batch of models.
def identity(shape):
    size = len(STATES)
    if not shape:
        return np.eye(size)
    return np.broadcast_to(np.eye(size), shape + (size, size)).copy()


def joined_row(shape, first, second, first_cap, second_cap):
    row = np.zeros(shape + (len(STATES),))
    total = first_cap + second_cap
    row[..., first] = first_cap / total
    row[..., second] = second_cap / total
    return row


# The lower plate of Ci1 or Ci3 is driven by B2, whose input is the node that
# has just changed. The floating top plate takes the step of the lower plate
# times Ci over all the capacitance joined to the top plate at that moment.
def drive(matrix, noise, row, step, follower):
    lower, node, gain, coupling, tied = follower
    coupling = np.asarray(coupling, dtype=float)
    if matrix is not None:
        matrix[..., node, :] += coupling[..., None] * (gain * row - matrix[..., lower, :])
        matrix[..., lower, :] = gain * row
        for state in tied:
            matrix[..., state, :] = matrix[..., node, :]
    if noise is not None:
        noise[..., lower] = gain * step
        noise[..., node] += coupling * noise[..., lower]
        for state in tied:
            noise[..., state] = noise[..., node]


def share(events, name, cs_state, node, cs, node_cap, follower=None, tied=()):
    shape = np.broadcast(cs, node_cap).shape
    matrix = identity(shape)
    row = joined_row(shape, cs_state, node, cs, node_cap)
    noise = np.zeros(shape + (len(STATES),))
    matrix[..., cs_state, :] = row
    noise[..., cs_state] = -1 / cs
    for state in (node,) + tuple(tied):
        matrix[..., state, :] = row
        noise[..., state] = 1 / node_cap
    if follower is not None:
        drive(matrix, noise, row, 1 / node_cap, follower)
    events.append((name, matrix, noise, BOLTZMANN * TEMPERATURE * cs * node_cap / (cs + node_cap)))


def join(events, name, gate, node, switched, node_cap, follower=None):
    shape = np.broadcast(switched, node_cap).shape
    matrix = identity(shape)
    row = joined_row(shape, gate, node, switched, node_cap)
    matrix[..., gate, :] = row
    matrix[..., node, :] = row
    if follower is not None:
        drive(matrix, None, row, None, follower)
    events.append((name, matrix, None, 0.0))


def release(events, name, gate, node, switched, node_cap, follower=None):
    switched = np.asarray(switched, dtype=float)
    shape = np.broadcast(switched, node_cap).shape
    noise = np.zeros(shape + (len(STATES),))
    noise[..., node] = 1 / node_cap
    present = switched > 0
    noise[..., gate] = np.where(present, -1 / np.where(present, switched, 1.0), 0.0)
    if follower is not None:
        drive(None, noise, None, noise[..., gate], follower)
    events.append((name, None, noise,
                   BOLTZMANN * TEMPERATURE * switched * node_cap / (switched + node_cap)))


def sample(events, name, target, source, gain, cap):
    matrix = np.eye(len(STATES))
    matrix[target] = 0.0
    if source is not None:
        matrix[target, source] = gain
    noise = np.zeros(len(STATES))
    noise[target] = 1.0
    events.append((name, matrix, noise, BOLTZMANN * TEMPERATURE / cap))


def period_events(caps, gain, parasitic, hold, switched):
    node_xa = caps["ci1"] + parasitic
    node_ya = caps["ci2"] + parasitic
    node_xb = caps["ci3"] + parasitic
    node_yb = caps["ci4"] + parasitic
    events = []

    # phase 1, B2 input and the lower plate of Ci1 join section A
    join(events, "join_b2_ya", IN2, YA, switched, node_ya,
         (LOWER1, XA, gain, caps["ci1"] / node_xa, ()))
    join(events, "join_b1_xa", IN1, XA, switched, node_xa)
    share(events, "share_cs1_xa", CS1, XA, caps["cs1"], node_xa + switched, tied=(IN1,))
    sample(events, "sample_cs2_xa", CS2, IN1, gain, caps["cs2"])

    # phase 2
    share(events, "share_cs2_ya", CS2, YA, caps["cs2"], node_ya + switched,
          (LOWER1, XA, gain, caps["ci1"] / (node_xa + switched), (IN1,)), tied=(IN2,))
    sample(events, "sample_cs3_ya", CS3, IN2, gain, caps["cs3"])

    # buffer inputs open before the lower plates float
    release(events, "release_b1_xa", IN1, XA, switched, node_xa)
    release(events, "release_b2_ya", IN2, YA, switched, node_ya,
            (LOWER1, XA, gain, caps["ci1"] / node_xa, ()))

    # phase 3, B2 input and the lower plate of Ci3 join section B
    join(events, "join_b2_yb", IN2, YB, switched, node_yb,
         (LOWER3, XB, gain, caps["ci3"] / node_xb, ()))
    join(events, "join_b1_xb", IN1, XB, switched, node_xb)
    share(events, "share_cs3_xb", CS3, XB, caps["cs3"], node_xb + switched, tied=(IN1,))
    sample(events, "sample_cs2_xb", CS2, IN1, gain, caps["cs2"])

    # phase 4
    share(events, "share_cs2_yb", CS2, YB, caps["cs2"], node_yb + switched,
          (LOWER3, XB, gain, caps["ci3"] / (node_xb + switched), (IN1,)), tied=(IN2,))
    sample(events, "sample_hold", HOLD, IN2, gain, hold)

    # buffer inputs open before the lower plates float
    release(events, "release_b1_xb", IN1, XB, switched, node_xb)
    release(events, "release_b2_yb", IN2, YB, switched, node_yb,
            (LOWER3, XB, gain, caps["ci3"] / node_xb, ()))

    sample(events, "input_cs1", CS1, None, gain, caps["cs1"])
    return events


# At the end of a period with no input, B1 input holds XB, B2 input holds YB
# and the lower plates hold B2's output from the end of their half, so the
# four top plates carry the whole state.
def embedding(gain):
    embed = np.zeros((len(STATES), len(MEMORY)))
    for column, state in enumerate(MEMORY):
        embed[state, column] = 1.0
    embed[LOWER1, 1] = gain
    embed[IN1, 2] = 1.0
    embed[IN2, 3] = 1.0
    embed[LOWER3, 3] = gain
    return embed


class PeriodModel:
    def __init__(self, caps, gain, parasitic, hold=None, switched=0.0, noise=True):
        if hold is None:
            hold = caps["cs3"]
        events = period_events(caps, gain, parasitic, hold, switched)
        matrices = [matrix for _, matrix, _, _ in events if matrix is not None]
        self.period = matrices[0]
        for matrix in matrices[1:]:
            self.period = matrix @ self.period
        self.sources = {}
        if noise:
            names = {name for name, _ in SOURCES}
            for index, (name, _, vector, variance) in enumerate(events):
                if name not in names:
                    continue
                for _, matrix, _, _ in events[index + 1:]:
                    if matrix is not None:
                        vector = matrix @ vector
                self.sources[name] = (vector, variance)
        self.input = np.zeros(len(STATES))
        self.input[CS1] = 1.0
        self.memory = self.period[..., MEMORY, :] @ embedding(gain)
        self._radius = None

    @property
    def radius(self):
        if self._radius is None:
            self._radius = np.max(np.abs(np.linalg.eigvals(self.memory)), axis=-1)
        return self._radius

    def section_block(self, section):
        index = [0, 1] if section == "a" else [2, 3]
        return self.memory[..., index, :][..., index]

    def impulse(self, vector):
        if self.radius >= 1.0:
            raise StudyError(f"period model is unstable (pole radius {self.radius:.4f})")
        periods = int(math.ceil(math.log(1e-13) / math.log(max(self.radius, 1e-3)))) + 8
        response = np.empty(periods)
        state = vector.copy()
        for k in range(periods):
            response[k] = state[HOLD]
            state = self.period @ state
        return response

    def impulses(self):
        radius = float(np.max(self.radius))
        if not radius < 1.0:
            raise StudyError(f"period model is unstable (pole radius {radius:.4f})")
        periods = int(math.ceil(math.log(1e-13) / math.log(max(radius, 1e-3)))) + 8
        state = np.zeros(self.period.shape[:-1])
        state[..., CS1] = 1.0
        response = np.empty(state.shape[:-1] + (periods,))
        for k in range(periods):
            response[..., k] = state[..., HOLD]
            state = np.einsum("...ij,...j->...i", self.period, state)
        return response


def transfer(response, frequencies, held=True):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    phase = np.exp(-2j * np.pi * np.outer(frequencies / SAMPLE_RATE, np.arange(response.shape[-1])))
    values = response @ phase.T
    if held:
        values = values * np.sinc(frequencies / SAMPLE_RATE)
    return values


def gain_db(response, frequencies, held=True):
    return 20 * np.log10(np.abs(transfer(response, frequencies, held)))


def bandwidth(response, held=True):
    reference = gain_db(response, 0.0, held)[0] - HALF_POWER_DB
    step = 50.0
    bins = int(round(SAMPLE_RATE / step))
    size = bins * math.ceil(len(response) / bins)
    grid = np.arange(0.0, SAMPLE_RATE / 2, step)
    spectrum = np.fft.fft(response, size)[::size // bins][:len(grid)]
    if held:
        spectrum = spectrum * np.sinc(grid / SAMPLE_RATE)
    below = np.nonzero(20 * np.log10(np.abs(spectrum)) < reference)[0]
    if len(below) == 0:
        raise StudyError("response does not fall 3 dB below its dc gain before fs/2")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(50):
        middle = 0.5 * (low + high)
        if gain_db(response, middle, held)[0] < reference:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def response_figures(model):
    response = model.impulse(model.input)
    dc = gain_db(response, 0.0)[0]
    peak = np.max(gain_db(response, np.linspace(0.0, CUTOFF, 201))) - dc
    figures = {"dc_gain_db": round(dc, 9) + 0.0, "passband_peak_db": round(max(peak, 0.0), 6)}
    for suffix, held in (("", True), ("_without_hold", False)):
        figures[f"bandwidth{suffix}_khz"] = bandwidth(response, held) / 1e3
        figures[f"attenuation_30k{suffix}_db"] = (gain_db(response, PASSBAND, held)[0]
                                                  - gain_db(response, STOPBAND, held)[0])
    return figures


# section poles
def pair_figures(first, second):
    first = np.asarray(first, dtype=complex)
    second = np.asarray(second, dtype=complex)
    with np.errstate(all="ignore"):
        conjugate = (first.imag != 0) & (np.abs(first - np.conj(second)) <= 1e-9 * np.abs(first))
        real = (first.imag == 0) & (second.imag == 0) & (first.real > 0) & (second.real > 0)
        pole = SAMPLE_RATE * np.log(first)
        complex_f0 = np.abs(pole) / (2 * math.pi)
        complex_q = np.abs(pole) / (-2 * pole.real)
        first_pole = SAMPLE_RATE * np.log(first.real)
        second_pole = SAMPLE_RATE * np.log(second.real)
        natural = np.sqrt(first_pole * second_pole)
        real_f0 = natural / (2 * math.pi)
        real_q = natural / -(first_pole + second_pole)
    f0 = np.where(conjugate, complex_f0, np.where(real, real_f0, np.nan))
    q = np.where(conjugate, complex_q, np.where(real, real_q, np.nan))
    return f0, q


# Each section takes the pair of poles whose sum and product lie nearest to
# the trace and determinant of its own 2x2 block. Without Csw the period
# matrix is block triangular and the blocks hold the poles exactly.
def section_poles(model):
    poles = np.linalg.eigvals(model.memory)
    blocks = {}
    for name, _, _ in SECTIONS:
        block = model.section_block(name)
        blocks[name] = (np.trace(block, axis1=-2, axis2=-1), np.linalg.det(block))
    options = [order for first, second in PAIRINGS for order in ((first, second), (second, first))]
    distance = []
    for option in options:
        total = 0.0
        for (name, _, _), (i, j) in zip(SECTIONS, option):
            trace, det = blocks[name]
            total = (total + np.abs(poles[..., i] + poles[..., j] - trace)
                     + np.abs(poles[..., i] * poles[..., j] - det))
        distance.append(total)
    choice = np.argmin(np.stack(distance), axis=0)
    result = {}
    for slot, (name, _, _) in enumerate(SECTIONS):
        chosen = np.array([option[slot] for option in options])[choice]
        first = np.take_along_axis(poles, chosen[..., :1], -1)[..., 0]
        second = np.take_along_axis(poles, chosen[..., 1:], -1)[..., 0]
        f0, q = pair_figures(first, second)
        result[name] = (float(f0), float(q)) if np.ndim(f0) == 0 else (f0, q)
    return result


# ratio solver
def ratio_dict(values):
    return {name: values[..., index] for index, name in enumerate(RATIOS)}


def quartic(memory):
    powers = []
    current = memory
    for _ in range(len(MEMORY)):
        powers.append(np.trace(current, axis1=-2, axis2=-1))
        current = current @ memory
    p1, p2, p3, p4 = powers
    e1 = p1
    e2 = (e1 * p1 - p2) / 2
    e3 = (e2 * p1 - e1 * p2 + p3) / 3
    e4 = (e3 * p1 - e2 * p2 + e1 * p3 - p4) / 4
    return np.stack([e1, e2, e3, e4], axis=-1)


def solve_each(jacobian, error):
    try:
        return np.linalg.solve(jacobian, error[..., None])[..., 0]
    except np.linalg.LinAlgError:
        update = np.full(error.shape, np.nan)
        for index in range(len(error)):
            try:
                update[index] = np.linalg.solve(jacobian[index], error[index])
            except np.linalg.LinAlgError:
                pass
        return update


def newton(residual, values, floor, tolerance, active, steps):
    values = np.array(values, dtype=float)
    solved = np.zeros(len(values), dtype=bool)
    failed = np.ones(len(values), dtype=bool)
    failed[active] = False
    for _ in range(steps):
        active = np.nonzero(~solved & ~failed)[0]
        if len(active) == 0:
            break
        error = residual(values[active], active)
        finite = np.all(np.isfinite(error), axis=-1)
        close = finite & (np.max(np.abs(np.where(finite[:, None], error, 0.0)), axis=-1) < tolerance)
        failed[active[~finite]] = True
        solved[active[close]] = True
        keep = finite & ~close
        active, error = active[keep], error[keep]
        if len(active) == 0:
            break
        current = values[active]
        jacobian = np.empty(error.shape + (values.shape[1],))
        for column in range(values.shape[1]):
            step = current.copy()
            delta = 1e-7 * np.maximum(np.abs(current[:, column]), 1e-3)
            step[:, column] += delta
            jacobian[..., column] = (residual(step, active) - error) / delta[:, None]
        update = solve_each(jacobian, error)
        usable = np.all(np.isfinite(update), axis=-1)
        failed[active[~usable]] = True
        scale = np.ones(len(active))
        for _ in range(10):
            low = np.any(current - scale[:, None] * update <= floor[active], axis=-1)
            if not low.any():
                break
            scale[low] /= 2
        values[active[usable]] = (current - scale[:, None] * update)[usable]
    return values, solved


def solve_batch(gain, parasitic, switched, cs):
    cs = tuple(np.atleast_1d(np.asarray(value, dtype=float)) for value in cs)
    cs = tuple(np.broadcast_arrays(*cs))
    count = len(cs[0])
    switched = np.broadcast_to(np.asarray(switched, dtype=float), (count,))
    start = equation4_ratios()
    values = np.tile([start[name] for name in RATIOS], (count, 1))
    floor = -parasitic / np.stack([cs[0], cs[1], cs[2], cs[1]], axis=-1)
    problems = [None] * count
    condition = f"A = {gain:g} and Cp = {parasitic * 1e15:g} fF"

    def flag(mask, message):
        for index in np.nonzero(mask)[0]:
            if problems[index] is None:
                problems[index] = message(index)

    def negative(columns, label):
        for column in columns:
            name = RATIOS[column]
            flag(values[:, column] <= 0,
                 lambda index: f"{label}solved {name} = {values[index, column]:.4f} "
                               f"is a negative capacitance ({condition})")

    for (section, first, second), (q, trace, det) in zip(SECTIONS, target_polynomials()):
        columns = [RATIOS.index(first), RATIOS.index(second)]
        target = np.array([trace, det])

        def residual(trial, index):
            full = values[index].copy()
            full[:, columns] = trial
            caps = capacitors(ratio_dict(full), tuple(value[index] for value in cs))
            block = PeriodModel(caps, gain, parasitic, noise=False).section_block(section)
            return np.stack([np.trace(block, axis1=-2, axis2=-1), np.linalg.det(block)], axis=-1) - target

        waiting = np.array([problem is None for problem in problems])
        result, solved = newton(residual, values[:, columns], floor[:, columns], 1e-14,
                                np.nonzero(waiting)[0], 100)
        values[:, columns] = result
        flag(waiting & ~solved, lambda index: f"section {section}: no ratios place the poles at "
                                              f"Q = {q:.3f} with {condition}")
        negative(columns, f"section {section}: ")

    if np.any(switched > 0):
        target = target_quartic()

        def residual(trial, index):
            caps = capacitors(ratio_dict(trial), tuple(value[index] for value in cs))
            model = PeriodModel(caps, gain, parasitic, switched=switched[index], noise=False)
            return quartic(model.memory) - target

        waiting = np.array([problem is None for problem in problems])
        values, solved = newton(residual, values, floor, 1e-13, np.nonzero(waiting)[0], 30)
        flag(waiting & ~solved,
             lambda index: f"no ratios place the four poles at the Butterworth poles with "
                           f"A = {gain:g}, Cp = {parasitic * 1e15:g} fF and "
                           f"Csw = {switched[index] * 1e15:g} fF")
        negative(range(len(RATIOS)), "")

    waiting = np.array([problem is None for problem in problems])
    if waiting.any():
        index = np.nonzero(waiting)[0]
        caps = capacitors(ratio_dict(values[index]), tuple(value[index] for value in cs))
        poles = section_poles(PeriodModel(caps, gain, parasitic, switched=switched[index], noise=False))
        for section, (_, q) in poles.items():
            low = np.zeros(count, dtype=bool)
            low[index] = ~(q > 0.5)
            flag(low, lambda item: f"section {section}: solved ratios give Q = "
                                   f"{poles[section][1][np.searchsorted(index, item)]:.3f}, not above 0.5")
    return values, problems


def solve_ratios(gain, parasitic, cs, switched=0.0):
    cs = cs if isinstance(cs, tuple) else (cs, cs, cs)
    values, problems = solve_batch(gain, parasitic, switched, cs)
    if problems[0] is not None:
        raise StudyError(problems[0])
    return {name: float(values[0, index]) for index, name in enumerate(RATIOS)}


# rounding to unit capacitors
def units_to_ratios(units, cs_units):
    n1, n2, n3 = cs_units if isinstance(cs_units, tuple) else (cs_units,) * 3
    return {"ci1_cs1": units["ci1_cs1"] / n1, "ci2_cs2": 2 * units["ci2_cs2"] / n2,
            "ci3_cs3": units["ci3_cs3"] / n3, "ci4_cs2": 2 * units["ci4_cs2"] / n2}


def rounding_candidates(ratios, cs_units):
    ratios = np.atleast_2d(ratios)
    n1, n2, n3 = np.atleast_2d(cs_units).T
    ideal = np.stack([ratios[:, 0] * n1, ratios[:, 1] * n2 / 4,
                      ratios[:, 2] * n3, ratios[:, 3] * n2 / 4], axis=-1)
    low = np.maximum(1, np.floor(ideal))
    choices = []
    for pattern in itertools.product((0, 1), repeat=len(RATIOS)):
        counts = low + np.array(pattern)
        counts[:, [1, 3]] *= 2
        choices.append(counts)
    return np.stack(choices, axis=1).astype(int)


def counts_in(band, unit):
    return range(max(1, math.ceil(band[0] / unit - 1e-9)), math.floor(band[1] / unit + 1e-9) + 1)


def hold_units_for(unit, n3, hold_ff):
    if hold_ff is None:
        return n3
    return max(1, math.ceil(hold_ff / unit - 1e-9))


def total_units(cs_units, hold_units, counts):
    counts = np.asarray(counts)
    return (2 * (np.sum(cs_units, axis=-1) + hold_units + counts[..., 0] + counts[..., 2])
            + counts[..., 1] + counts[..., 3])


def search(args, units_ff, cs_units=None):
    rows = []
    for unit in units_ff:
        if cs_units is not None:
            if (cs_units[0] in counts_in(CS1_BAND_FF, unit) and cs_units[1] in counts_in(CS_BAND_FF, unit)
                    and cs_units[2] in counts_in(CS_BAND_FF, unit)):
                rows.append((unit,) + tuple(cs_units))
            continue
        for n1 in counts_in(CS1_BAND_FF, unit):
            for n2 in counts_in(CS_BAND_FF, unit):
                for n3 in counts_in(CS_BAND_FF, unit):
                    rows.append((unit, n1, n2, n3))
    if not rows:
        raise StudyError(f"no count of {describe_units(units_ff)} puts Cs1 within "
                         f"{CS1_BAND_FF[0] / 1e3:g} to {CS1_BAND_FF[1] / 1e3:g} pF and Cs2 and Cs3 within "
                         f"{CS_BAND_FF[0] / 1e3:g} to {CS_BAND_FF[1] / 1e3:g} pF")
    rows = np.array(rows)
    unit, counts = rows[:, 0], rows[:, 1:].astype(int)
    cs = tuple(counts[:, k] * unit * 1e-15 for k in range(3))
    parasitic, switched = args.parasitic_ff * 1e-15, args.switched_ff * 1e-15
    solved, problems = solve_batch(args.gain, parasitic, switched, cs)
    owners = np.array([index for index, problem in enumerate(problems) if problem is None])
    if len(owners) == 0:
        raise StudyError(problems[0])

    candidates = rounding_candidates(solved[owners], counts[owners])
    owner = np.repeat(owners, candidates.shape[1])
    candidates = candidates.reshape(-1, len(RATIOS))
    cs_units = counts[owner]
    hold_units = np.array([hold_units_for(unit[index], counts[index, 2], args.hold_ff) for index in owner])
    units = {name: candidates[:, index] for index, name in enumerate(RATIOS)}
    caps = capacitors(units_to_ratios(units, tuple(cs_units.T)), tuple(c[owner] for c in cs))
    model = PeriodModel(caps, args.gain, parasitic, switched=switched, noise=False)
    poles = section_poles(model)
    f0 = np.stack([poles[name][0] for name, _, _ in SECTIONS], axis=-1)
    q = np.stack([poles[name][1] for name, _, _ in SECTIONS], axis=-1)
    targets = np.array([target for target, _ in butterworth_poles()])
    with np.errstate(invalid="ignore"):
        within = (np.all(np.abs(f0 / CUTOFF - 1) <= F0_TOLERANCE, axis=-1)
                  & np.all(np.abs(q / targets - 1) <= Q_TOLERANCE, axis=-1))
    hold_ff = hold_units * unit[owner]
    held = (hold_ff >= CS_BAND_FF[0] - 1e-9) & (hold_ff <= CS_BAND_FF[1] + 1e-9)
    stable = model.radius < 1.0
    return {
        "unit": unit[owner], "cs_units": cs_units, "hold_units": hold_units, "counts": candidates,
        "owner": owner, "solved": solved, "combinations": len(rows), "f0": f0, "q": q,
        "stable": stable, "meets": within & held & stable,
        "total": total_units(cs_units, hold_units, candidates), "args": args,
    }


def describe_units(units_ff):
    if len(units_ff) == 1:
        return f"a {units_ff[0]:g} fF unit"
    return f"units of {units_ff[0]:g} to {units_ff[-1]:g} fF"


def response_errors(result, index):
    args = result["args"]
    parasitic, switched = args.parasitic_ff * 1e-15, args.switched_ff * 1e-15
    owner = result["owner"][index]
    unit = result["unit"][index]
    cs = tuple(result["cs_units"][index, k] * unit * 1e-15 for k in range(3))
    units = {name: result["counts"][index, k] for k, name in enumerate(RATIOS)}
    rounded = PeriodModel(capacitors(units_to_ratios(units, tuple(result["cs_units"][index].T)), cs),
                          args.gain, parasitic, switched=switched, noise=False)
    solved = PeriodModel(capacitors(ratio_dict(result["solved"][owner]), cs),
                         args.gain, parasitic, switched=switched, noise=False)
    grid = np.geomspace(PASSBAND, STOPBAND, 30)
    difference = gain_db(rounded.impulses(), grid) - gain_db(solved.impulses(), grid)
    return np.sqrt(np.mean(difference ** 2, axis=-1))


def choose(totals, errors):
    return int(np.lexsort((np.asarray(errors), np.asarray(totals)))[0])


def best(result, required=True):
    meets = np.nonzero(result["meets"])[0]
    if len(meets) == 0:
        if required:
            raise StudyError(
                f"no rounding with {describe_units(sorted(set(result['unit'])))} puts both "
                f"sections within {100 * F0_TOLERANCE:g}% of {CUTOFF / 1e3:g} kHz and "
                f"{100 * Q_TOLERANCE:g}% of the Butterworth Q with the hold within "
                f"{CS_BAND_FF[0] / 1e3:g} to {CS_BAND_FF[1] / 1e3:g} pF")
        stable = np.nonzero(result["stable"])[0]
        if len(stable) == 0:
            return None
        errors = response_errors(result, stable)
        return design_from(result, stable[int(np.argmin(errors))], float(np.min(errors)))
    fewest = result["total"][meets].min()
    tied = meets[result["total"][meets] == fewest]
    errors = response_errors(result, tied)
    pick = choose(result["total"][tied], errors)
    return design_from(result, tied[pick], float(errors[pick]))


def design_from(result, index, error):
    return {
        "unit_ff": float(result["unit"][index]),
        "cs_units": tuple(int(n) for n in result["cs_units"][index]),
        "hold_units": int(result["hold_units"][index]),
        "units": {name: int(result["counts"][index, k]) for k, name in enumerate(RATIOS)},
        "solved": {name: float(value) for name, value in
                   zip(RATIOS, result["solved"][result["owner"][index]])},
        "total_units": int(result["total"][index]),
        "meets": bool(result["meets"][index]),
        "error_db": error,
    }


# kT/C noise
def noise_budget(model, dc_gain):
    frequencies = np.linspace(BAND[0], BAND[1], 2001)
    held = np.sinc(frequencies / SAMPLE_RATE) ** 2
    responses = [model.impulse(model.sources[name][0]) for name, _ in SOURCES]
    length = max(len(response) for response in responses)
    padded = np.array([np.pad(response, (0, length - len(response))) for response in responses])
    magnitude = np.abs(transfer(padded, frequencies, held=False)) ** 2
    budget = {}
    for (name, _), row in zip(SOURCES, magnitude):
        variance = model.sources[name][1]
        psd = 2 * variance * row * held * 2 / SAMPLE_RATE
        power = np.trapezoid(psd, frequencies) if hasattr(np, "trapezoid") else np.trapz(psd, frequencies)
        budget[name] = math.sqrt(power) / dc_gain
    return budget


# MIM unit capacitor
def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")


def kit_number(path, pattern):
    match = re.search(pattern, read_text(path), re.MULTILINE)
    if not match:
        raise StudyError(f"{path}: no match for {pattern}")
    return float(match.group(1)) * (1e-6 if match.group(2) == "u" else 1.0)


def kit_folder():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech")


def mim_corner(corner):
    number = r"([-+0-9.eE]+)"
    path = os.path.join(kit_folder(), "ngspice", "r+c", f"res_{corner}__cap_{corner}__lin.spice")
    return (kit_number(path, r"camimc\s*=\s*" + number + r"()") * 1e15,
            kit_number(path, r"cpmimc\s*=\s*" + number + r"()") * 1e15)


def mim_rules():
    tech = kit_folder()
    ngspice = os.path.join(tech, "ngspice")
    number = r"([-+0-9.eE]+)"
    area, perimeter = mim_corner("typical")
    bias = kit_number(os.path.join(ngspice, "sky130_fd_pr__model__r+c.model.spice"),
                      r"m3_dw\s*=\s*" + number + r"(u?)") * 1e6
    magic = os.path.join(tech, "magic", "sky130A.tech")
    text = read_text(magic)
    rule = re.search(r"spacing\s+\*mimcap\s+\*mimcap\s+(\d+).*\(capm\.2a\)", text)
    drc = re.search(r"^drc\s*$.*?^\s*scalefactor\s+(\d+)", text, re.MULTILINE | re.DOTALL)
    grid = re.search(r"^cifoutput\s*$.*?^\s*scalefactor\s+(\d+)\s+nanometers", text, re.MULTILINE | re.DOTALL)
    if not (rule and drc and grid):
        raise StudyError(f"{magic}: capm.2a spacing rule or its scale factors not found")
    spacing = int(rule.group(1)) / int(drc.group(1)) * int(grid.group(1)) * 1e-3
    return {"area_ff_um2": area, "perimeter_ff_um": perimeter, "bias_um": bias, "spacing_um": spacing}


def effective_side(unit_ff, rules):
    a, p = rules["area_ff_um2"], 4 * rules["perimeter_ff_um"]
    return (-p + math.sqrt(p * p + 4 * a * unit_ff)) / (2 * a)


def unit_side(unit_ff, rules):
    return effective_side(unit_ff, rules) - rules["bias_um"]


def mim_scale(unit_ff, rules, corner):
    area, perimeter = corner
    side = effective_side(unit_ff, rules)
    return (area * side * side + 4 * perimeter * side) / unit_ff


def array_figures(units, cs_units, hold_units, unit_ff, rules):
    count = int(total_units(cs_units, hold_units, [units[name] for name in RATIOS]))
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    side = unit_side(unit_ff, rules)
    pitch = side + rules["spacing_um"]
    return {
        "unit_count": count,
        "hold_units": hold_units,
        "array_columns": columns + 2,
        "array_rows": rows + 2,
        "unit_side_um": side,
        "total_capacitance_pf": count * unit_ff * 1e-3,
        "mim_area_um2": (columns + 2) * (rows + 2) * pitch * pitch,
    }


# one design point
def design_model(design, args, unit_ff=None, scale=1.0, switched_ff=None, noise=True):
    unit = design["unit_ff"] if unit_ff is None else unit_ff
    hold_units = design["hold_units"] if unit_ff is None else hold_units_for(
        unit, design["cs_units"][2], args.hold_ff)
    cs = tuple(n * unit * scale * 1e-15 for n in design["cs_units"])
    switched = args.switched_ff if switched_ff is None else switched_ff
    caps = capacitors(units_to_ratios(design["units"], design["cs_units"]), cs)
    model = PeriodModel(caps, args.gain, args.parasitic_ff * 1e-15, hold_units * unit * scale * 1e-15,
                        switched * 1e-15, noise)
    return model, hold_units


def design_point(design, args, rules, unit_ff=None):
    model, hold_units = design_model(design, args, unit_ff)
    figures = response_figures(model)
    budget = noise_budget(model, 10 ** (figures["dc_gain_db"] / 20))
    figures["irn_uv"] = math.sqrt(sum(value ** 2 for value in budget.values())) * 1e6
    unit = design["unit_ff"] if unit_ff is None else unit_ff
    figures.update(array_figures(design["units"], design["cs_units"], hold_units, unit, rules))
    return {"figures": figures, "budget": budget, "poles": section_poles(model)}


def noise_only(design, args, unit_ff):
    model, _ = design_model(design, args, unit_ff)
    response = model.impulse(model.input)
    budget = noise_budget(model, 10 ** (gain_db(response, 0.0)[0] / 20))
    return math.sqrt(sum(value ** 2 for value in budget.values())) * 1e6


def unit_for_goal(design, args):
    def meets(unit):
        try:
            return noise_only(design, args, unit) <= NOISE_GOAL_UV
        except StudyError:
            return False

    low, high = 50.0, 20000.0
    if not meets(high):
        return float("nan")
    for _ in range(20):
        middle = math.sqrt(low * high)
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


def lowest_gain(parasitic, cs, switched):
    low, high = 0.5, 1.05
    for _ in range(30):
        middle = 0.5 * (low + high)
        try:
            solve_ratios(middle, parasitic, cs, switched)
            high = middle
        except StudyError:
            low = middle
    return high


def highest_switched(gain, parasitic, cs):
    def solvable(switched):
        try:
            solve_ratios(gain, parasitic, cs, switched)
            return True
        except StudyError:
            return False

    low, high = 0.0, 0.25 * cs[1]
    if solvable(high):
        return float("inf")
    for _ in range(14):
        middle = 0.5 * (low + high)
        if solvable(middle):
            low = middle
        else:
            high = middle
    return low


def unit_choices(args):
    if args.unit_ff is not None:
        return [args.unit_ff]
    count = int(round((UNIT_RANGE_FF[1] - UNIT_RANGE_FF[0]) / UNIT_STEP_FF)) + 1
    return list(np.linspace(UNIT_RANGE_FF[0], UNIT_RANGE_FF[1], count))


def study(args):
    rules = mim_rules()
    corners = {name: mim_corner(name) for name in MIM_CORNERS}
    parasitic = args.parasitic_ff * 1e-15
    switched = args.switched_ff * 1e-15
    fixed = None if args.units_per_cs is None else (args.units_per_cs,) * 3

    result = search(args, unit_choices(args), fixed)
    design = best(result)
    unit = design["unit_ff"]
    cs = tuple(n * unit * 1e-15 for n in design["cs_units"])
    final = design_point(design, args, rules)
    solved_model = PeriodModel(capacitors(design["solved"], cs), args.gain, parasitic,
                               switched=switched, noise=False)

    methods = {
        "eq3": solve_ratios(1.0, 0.0, cs),
        "eq4": equation4_ratios(),
        "paper": dict(PAPER_RATIOS),
    }
    responses = {}
    for name, ratios in methods.items():
        model = PeriodModel(capacitors(ratios, cs), args.gain, parasitic, switched=switched, noise=False)
        responses[name] = (response_figures(model), section_poles(model))

    common = cs[1]
    sensitivity = []
    for label, key, trial_gain, trial_parasitic, trial_switched in SENSITIVITY:
        model = PeriodModel(capacitors(methods["eq3"], common), trial_gain, trial_parasitic * common,
                            switched=trial_switched * common, noise=False)
        sensitivity.append((label, key, response_figures(model)["bandwidth_khz"]))
    built_cs = BUILT_CS_UNITS[1] * BUILT_UNIT_FF * 1e-15
    built = response_figures(PeriodModel(
        capacitors(units_to_ratios(BUILT_UNITS, BUILT_CS_UNITS), built_cs), args.gain, parasitic,
        switched=BUILT_SWITCHED * built_cs, noise=False))

    switched_corners = {"slow_cold": args.switched_slow_ff, "tt": args.switched_ff,
                        "fast_hot": args.switched_fast_ff}
    scales = {name: mim_scale(unit, rules, corner) for name, corner in corners.items()}
    spread = []
    for corner, mim in (("tt", "typical"),) + SPREAD:
        model, _ = design_model(design, args, scale=scales[mim], switched_ff=switched_corners[corner],
                                noise=False)
        spread.append((corner, mim, response_figures(model)))

    rounding = []
    for count in ROUNDING_COUNTS:
        try:
            point = best(search(args, [common * 1e15 / count], (count,) * 3), required=False)
        except StudyError:
            point = None
        if point is not None:
            model, _ = design_model(point, args, noise=False)
            point["figures"] = response_figures(model)
        rounding.append((count, point))

    sweep = [(unit_ff, design_point(design, args, rules, unit_ff)) for unit_ff in SWEEP_UNITS_FF]
    goal = unit_for_goal(design, args)
    goal_point = design_point(design, args, rules, goal) if math.isfinite(goal) else None
    half_unit = 500.0 / design["cs_units"][1]

    return {
        "methods": methods, "responses": responses, "sensitivity": sensitivity, "built": built,
        "design": design, "final": final, "rules": rules, "corners": corners, "scales": scales,
        "search": result, "spread": spread, "switched_corners": switched_corners,
        "solved_bandwidth_khz": response_figures(solved_model)["bandwidth_khz"],
        "lowest_gain": lowest_gain(parasitic, cs, switched),
        "highest_switched": highest_switched(args.gain, parasitic, cs),
        "sweep": sweep, "rounding": rounding,
        "half_pf_irn_uv": noise_only(design, args, half_unit),
        "goal_unit_ff": goal,
        "goal_area_um2": goal_point["figures"]["mim_area_um2"] if goal_point else float("nan"),
    }


# output
def figure_lines(args, result):
    design = result["design"]
    final = result["final"]
    unit = design["unit_ff"]
    lines = [("gain", args.gain), ("parasitic_ff", args.parasitic_ff), ("switched_ff", args.switched_ff),
             ("switched_slow_ff", args.switched_slow_ff), ("switched_fast_ff", args.switched_fast_ff)]
    for method, ratios in result["methods"].items():
        for name in RATIOS:
            lines.append((f"{method}_{name}", ratios[name]))
            if name in DIFFERENTIAL:
                lines.append((f"{method}_{name}_differential", ratios[name] / 2))
        figures, poles = result["responses"][method]
        for name, value in figures.items():
            lines.append((f"{method}_{name}", value))
        for section, (f0, q) in poles.items():
            lines.append((f"{method}_section_{section}_f0_khz", f0 / 1e3))
            lines.append((f"{method}_section_{section}_q", q))
    for name in RATIOS:
        lines.append((f"solved_{name}", design["solved"][name]))
    units = design["units"]
    n1, n2, n3 = design["cs_units"]
    lines += [("unit_ff", unit), ("units_cs1", n1), ("units_cs2", n2), ("units_cs3", n3),
              ("units_hold", design["hold_units"]), ("units_ci1", units["ci1_cs1"]),
              ("units_ci2_differential", units["ci2_cs2"]), ("units_ci3", units["ci3_cs3"]),
              ("units_ci4_differential", units["ci4_cs2"]), ("units_total", design["total_units"]),
              ("cs1_ff", n1 * unit), ("cs2_ff", n2 * unit), ("cs3_ff", n3 * unit),
              ("hold_ff", design["hold_units"] * unit)]
    rounded = units_to_ratios(units, design["cs_units"])
    for name in RATIOS:
        lines.append((f"rounded_{name}", rounded[name]))
    for section, (f0, q) in final["poles"].items():
        lines.append((f"rounded_section_{section}_f0_khz", f0 / 1e3))
        lines.append((f"rounded_section_{section}_q", q))
    search = result["search"]
    lines += [("search_combinations", search["combinations"]),
              ("search_roundings", len(search["meets"])),
              ("search_roundings_meeting_bands", int(np.sum(search["meets"]))),
              ("rounding_error_db", design["error_db"])]
    for name in ("dc_gain_db", "bandwidth_khz", "attenuation_30k_db", "passband_peak_db", "irn_uv",
                 "total_capacitance_pf", "unit_count", "unit_side_um", "mim_area_um2"):
        lines.append((name, final["figures"][name]))
    for name, _ in SOURCES:
        lines.append((f"noise_{name}_uv", final["budget"][name] * 1e6))
    for unit_ff, point in result["sweep"]:
        for name in ("irn_uv", "total_capacitance_pf", "mim_area_um2"):
            lines.append((f"sweep_{unit_ff}ff_{name}", point["figures"][name]))
    for count, point in result["rounding"]:
        for name in RATIOS:
            lines.append((f"rounding_n{count}_units_{name.split('_')[0]}",
                          point["units"][name] if point else float("nan")))
        for name in ("bandwidth_khz", "attenuation_30k_db", "passband_peak_db"):
            lines.append((f"rounding_n{count}_{name}", point["figures"][name] if point else float("nan")))
        lines.append((f"rounding_n{count}_meets_bands", int(bool(point and point["meets"]))))
    lines.append(("unit_ff_for_60uv", result["goal_unit_ff"]))
    lines.append(("mim_area_um2_for_60uv", result["goal_area_um2"]))
    lines.append(("irn_uv_at_cs_500ff", result["half_pf_irn_uv"]))
    lines.append(("lowest_solvable_gain", result["lowest_gain"]))
    lines.append(("highest_solvable_switched_ff", result["highest_switched"] * 1e15))
    for _, key, value in result["sensitivity"]:
        lines.append((f"sensitivity_{key}_bandwidth_khz", value))
    lines.append(("built_units_switched_10p5pct_bandwidth_khz", result["built"]["bandwidth_khz"]))
    lines.append(("built_units_switched_10p5pct_attenuation_30k_db", result["built"]["attenuation_30k_db"]))
    for name, value in result["rules"].items():
        lines.append((f"mim_{name}", value))
    for name, (area, perimeter) in result["corners"].items():
        lines.append((f"mim_{name}_area_ff_um2", area))
        lines.append((f"mim_{name}_perimeter_ff_um", perimeter))
        lines.append((f"mim_{name}_unit_scale", result["scales"][name]))
    for corner, mim, figures in result["spread"]:
        lines.append((f"spread_{corner}_{mim}_bandwidth_khz", figures["bandwidth_khz"]))
        lines.append((f"spread_{corner}_{mim}_attenuation_30k_db", figures["attenuation_30k_db"]))
    return lines


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(value)
    return f"{value:.6g}"


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        text.append(" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def percent(value, reference):
    return f"{100 * (value / reference - 1):+.1f}%"


def report(args, result, command):
    design = result["design"]
    final = result["final"]
    figures = final["figures"]
    units = design["units"]
    rules = result["rules"]
    methods = result["methods"]
    responses = result["responses"]
    unit = design["unit_ff"]
    n1, n2, n3 = design["cs_units"]
    cs_ff = (n1 * unit, n2 * unit, n3 * unit)
    hold_ff = design["hold_units"] * unit
    cs = tuple(value * 1e-15 for value in cs_ff)
    condition = f"A = {args.gain:g}, Cp = {args.parasitic_ff:g} fF and Csw = {args.switched_ff:g} fF"
    paper = f'"{PAPER_TITLE}" (Y. Zhao, P.-I. Mak, R. P. Martins and F. Maloberti, IEEE JSSC 2015)'
    names = {"eq3": "Equation (3)", "eq4": "Equation (4)", "paper": "Paper, Section V"}
    labels = {"ci1_cs1": "Ci1/Cs1", "ci2_cs2": "Ci2/Cs2", "ci3_cs3": "Ci3/Cs3", "ci4_cs2": "Ci4/Cs2"}
    targets = [q for q, _ in butterworth_poles()]
    title = "Capacitor ratio study"
    out = [
        ".. Generated by design/ratio_study.py with the command",
        f"   {command}",
        "",
        title,
        "=" * len(title),
        "",
        f"The filter reuses the SC-buffer biquad of {paper} twice in each 200 kHz period. "
        "Section A (Q = 0.541) runs in phases 1 and 2 and section B (Q = 1.307) in phases 3 "
        "and 4, which together give a 4th-order Butterworth low-pass response with a 10 kHz "
        "bandwidth. This study sets the capacitor ratios of both sections with the switched input "
        "capacitance of the buffers included, rounds them to unit capacitors, checks the spread "
        "of the response over the corners and budgets the kT/C noise.",
        "",
        "Ratios",
        "------",
        "",
        "Equation (3) in Section III.A of the paper gives the pole polynomial "
        "z² − (2 − α1 − α1α2)z + (1 − α1) when α is read as Cs/(Cs + Ci). "
        "The ratios in the column for equation (3) place these poles at exp(pT) for the "
        "Butterworth poles p at 10 kHz. Equation (4) is the s-domain form for ω ≪ fs and gives "
        "Ci1/Cs1 = Q·fs/(2πf0) and Ci2/Cs2 = fs/(2πf0·Q). Section V of the paper uses "
        "Cs1 : Cs2 : Ci1 : Ci2 = 1 : 1 : 1.33 : 2.5 and Cs3 : Cs2 : Ci3 : Ci4 = 1 : 1 : 3.58 : 0.75 "
        "with Ci2 and Ci4 placed differentially. Here too Ci2 and Ci4 are placed between the "
        "P and N halves, so the drawn capacitor is half of the single-ended value.",
        "",
    ]
    rows = []
    for name in RATIOS:
        if name in DIFFERENTIAL:
            rows.append([labels[name] + " single ended"] + [f"{methods[m][name]:.3f}" for m in methods])
            rows.append([labels[name] + " placed differentially"]
                        + [f"{methods[m][name] / 2:.3f}" for m in methods])
        else:
            rows.append([labels[name]] + [f"{methods[m][name]:.3f}" for m in methods])
    out += [table(["Ratio"] + [names[m] for m in methods], rows), ""]

    out += [
        "Period model",
        "------------",
        "",
        "The response comes from a sampled model of one period that follows the phase plan. "
        "Its state is the voltage of every node that keeps charge from one event to the next: "
        "Cs1, Cs2, Cs3, the hold, XA, YA, XB, YB, the inputs of B1 and B2 and the lower plates "
        "of Ci1 and Ci3. Capacitances are single ended, with Ci2 and Ci4 taken as twice the "
        "drawn differential capacitor. Each buffer pass multiplies by the gain A, so the dc "
        "gain is A⁴. A fixed parasitic capacitance Cp to ground is placed at XA, YA, XB and YB.",
        "",
        "Each buffer input carries a capacitance Csw, made of the gate of its pair, the "
        "buffer-side junctions of its two section-select switches and its wiring. The input of "
        "B1 is joined to XA during ΦA and to XB during ΦB, and the input of B2 to YA and YB. "
        "While it is joined, Csw adds to the capacitance of the node. When it is released it "
        "keeps the voltage of the node and shares it with the node it joins next, so charge is "
        "carried between the two sections every half period (the crosstalk of Section III.C of "
        "the paper). The lower plate of Ci1 or Ci3 floats while its section is idle and holds "
        "the output of B2 from the end of the last half. When B2's input joins YA, the output "
        "of B2 moves to the shared voltage, the lower plate of Ci1 is driven from its held value "
        "to that output, and XA follows by Ci1/(Ci1 + Cp) of the step.",
        "",
        "The events of one period are listed below in the order of the model. C(XA) stands "
        "for Ci1 + Cp and likewise for the other nodes.",
        "",
        table(["Event", "Time", "Charge balance"], [
            ["B2 input joins YA", "start of ΦA",
             "YA shares with Csw, and XA follows the lower plate of Ci1 by Ci1/C(XA)"],
            ["B1 input joins XA", "start of ΦA", "XA shares with Csw"],
            ["Cs1 shares with XA", "phase 1", "over C(XA) + Csw"],
            ["Cs2 samples B1", "phase 1", "Cs2 takes A times the B1 input"],
            ["Cs2 shares with YA", "phase 2",
             "over C(YA) + Csw, and XA follows by Ci1/(C(XA) + Csw)"],
            ["Cs3 samples B2", "phase 2", "Cs3 takes A times the B2 input"],
            ["B1 and B2 inputs released", "end of ΦA", "each input keeps its node voltage"],
            ["B2 input joins YB", "start of ΦB",
             "YB shares with Csw, and XB follows the lower plate of Ci3 by Ci3/C(XB)"],
            ["B1 input joins XB", "start of ΦB", "XB shares with Csw"],
            ["Cs3 shares with XB", "phase 3", "over C(XB) + Csw"],
            ["Cs2 samples B1", "phase 3", "Cs2 takes A times the B1 input"],
            ["Cs2 shares with YB", "phase 4",
             "over C(YB) + Csw, and XB follows by Ci3/(C(XB) + Csw)"],
            ["Hold samples B2", "phase 4", "the hold takes A times the B2 input"],
            ["B1 and B2 inputs released", "end of ΦB", "each input keeps its node voltage"],
            ["Cs1 samples the input", "end of phase 4", "Cs1 takes the input"],
        ]),
        "",
        "The charge of each floating node is conserved at every event, and the lower plates are "
        "driven from B2 alone, so the state after the joins at the start of a half does not "
        "depend on their order. With Csw = 0 the joins and releases change nothing and the model "
        "reduces to the one without the buffer inputs.",
        "",
        "Section poles",
        "-------------",
        "",
        "At the end of a period without input the B1 input holds XB, the B2 input holds YB and "
        "each lower plate holds A times YA or YB. The period matrix therefore reduces to a 4 × 4 "
        "matrix on XA, YA, XB and YB whose eigenvalues z are the four poles. Without Csw this "
        "matrix is block triangular and the 2 × 2 block of each section holds its two poles. "
        "Csw couples the sections, and each section then takes the pair of poles whose sum and "
        "product lie nearest to the trace and determinant of its own block. The assignment is "
        "exact at Csw = 0 and moves continuously with Csw.",
        "",
        "With p = fs·ln z, a complex pair gives f0 = |p|/2π and Q = |p|/(−2 Re p). Two positive "
        "real poles give f0 = √(p1·p2)/2π and Q = √(p1·p2)/(−(p1 + p2)), which is 0.5 for "
        "coincident poles and below 0.5 for distinct ones. Any other pair has no f0 or Q.",
        "",
        "The ratios of each section are first solved from its block so that its two poles land "
        "on the Butterworth poles. With Csw the four ratios are then solved together so that the "
        "characteristic polynomial of the whole matrix equals that of the four Butterworth poles.",
        "",
    ]

    eq3 = responses["eq3"][0]
    eq4 = responses["eq4"][0]
    out += [
        "Predicted response",
        "------------------",
        "",
        "The gain is the DFT of the impulse response of the model, taken once per period, "
        "times the sinc of the zero-order hold, so the figures are those of the held "
        "differential output that the specification names. The bandwidth is the first "
        "frequency at which the gain is 3.01 dB below its dc value. The attenuation is the "
        "gain at 1 kHz less the gain at 30 kHz. The last two columns leave the hold out. "
        f"The table is for {condition} with Cs1, Cs2 and Cs3 of {cs_ff[0]:g}, {cs_ff[1]:g} and "
        f"{cs_ff[2]:g} fF.",
        "",
    ]
    rows = []
    for method in methods:
        values, poles = responses[method]
        rows.append([names[method], f"{values['bandwidth_khz']:.2f}",
                     f"{values['attenuation_30k_db']:.1f}",
                     f"{poles['a'][0] / 1e3:.2f}", f"{poles['a'][1]:.3f}",
                     f"{poles['b'][0] / 1e3:.2f}", f"{poles['b'][1]:.3f}",
                     f"{values['bandwidth_without_hold_khz']:.2f}",
                     f"{values['attenuation_30k_without_hold_db']:.1f}"])
    out += [table(["Ratios", "Bandwidth (kHz)", "Attenuation (dB)", "A f0 (kHz)", "A Q",
                   "B f0 (kHz)", "B Q", "Without hold (kHz)", "Without hold (dB)"], rows), ""]
    out += [
        f"The dc gain is {eq3['dc_gain_db']:.2f} dB for all three sets. "
        "The ratios of equation (3) are solved with A = 1 and without Cp and Csw, where they put "
        "the poles of both sections on target. The hold lowers the bandwidth from "
        f"{eq3['bandwidth_without_hold_khz']:.2f} kHz to {eq3['bandwidth_khz']:.2f} kHz and adds "
        f"{eq3['attenuation_30k_db'] - eq3['attenuation_30k_without_hold_db']:.2f} dB at 30 kHz. "
        f"Equation (4) is poor at fs/f0 = 20 and gives {eq4['bandwidth_khz']:.2f} kHz. "
        "The ratios of the paper come from a bilinear transform and land close to those of "
        "equation (3) once its differentially placed capacitors are doubled.",
        "",
        "With the ratios of equation (3) held fixed, the bandwidth falls with the buffer gain, "
        "with the parasitic capacitance and with the switched capacitance. Cp and Csw are given "
        "as a fraction of a common Cs.",
        "",
        table(["Condition", "Bandwidth (kHz)", "Change"],
              [[label, f"{value:.2f}", percent(value, result["sensitivity"][0][2])]
               for label, _, value in result["sensitivity"]]),
        "",
    ]
    built = result["built"]
    change = {key: percent(value, result["sensitivity"][0][2]) for _, key, value in result["sensitivity"]}
    out += [
        f"At 10% of Cs, Csw changes the bandwidth by {change['switched_10pct']} against "
        f"{change['parasitic_10pct']} for a fixed Cp of the same size, because it also carries "
        "charge from one section to the other. The plan as first built used a "
        f"{BUILT_UNIT_FF:.1f} fF unit, three units for each Cs and 3, 8, 12 and 2 units for Ci1, "
        f"Ci2, Ci3 and Ci4. With these units, A = {args.gain:g}, Cp = {args.parasitic_ff:g} fF and "
        f"Csw at {100 * BUILT_SWITCHED:g}% of Cs the model gives {built['bandwidth_khz']:.2f} kHz "
        f"and {built['attenuation_30k_db']:.1f} dB at 30 kHz. For the same units and Csw, the "
        'second round of "Design review of the first plan" (finding 6) reports 7.3 to 7.4 kHz '
        "and 30.9 dB at tt from a core with transistor buffers.",
        "",
    ]

    search = result["search"]
    out += [
        "Chosen units",
        "------------",
        "",
        f"The units are chosen for {condition}. "
        + ("The unit is held at "
           f"{args.unit_ff:g} fF. " if args.unit_ff is not None else
           f"Every unit from {UNIT_RANGE_FF[0]:g} fF to {UNIT_RANGE_FF[1]:g} fF in steps of "
           f"{UNIT_STEP_FF:g} fF is tried. ")
        + ("Cs1, Cs2 and Cs3 each take "
           f"{args.units_per_cs} units. " if args.units_per_cs is not None else
           "Cs1, Cs2 and Cs3 take every count of units that puts Cs1 within "
           f"{CS1_BAND_FF[0] / 1e3:.2f} to {CS1_BAND_FF[1] / 1e3:.2f} pF and Cs2 and Cs3 within "
           f"{CS_BAND_FF[0] / 1e3:.2f} to {CS_BAND_FF[1] / 1e3:.2f} pF. Cs2, Cs3 and the hold "
           "load the buffers and set the distortion, so their range is the narrower one. ")
        + ("The hold is one Cs3, so B2 drives the same sampling capacitor in phases 2 and 4, "
           if args.hold_ff is None else
           f"The hold is the whole number of units at or above {args.hold_ff:g} fF, ")
        + f"and it is kept within {CS_BAND_FF[0] / 1e3:.2f} to {CS_BAND_FF[1] / 1e3:.2f} pF too. "
        "For each combination the four ratios are solved as above. Ci1 and Ci3 then take the "
        "whole count of units below or above their solved value, and Ci2 and Ci4 the even count "
        "below or above, because each is split into two halves of opposite orientation.",
        "",
        "A rounding is kept when both sections have f0 within "
        f"{100 * F0_TOLERANCE:g}% of {CUTOFF / 1e3:g} kHz and Q within {100 * Q_TOLERANCE:g}% of "
        f"the Butterworth value ({targets[0]:.3f} for section A and {targets[1]:.3f} for section "
        "B), with Csw at its typical value. Among the kept roundings the one with the fewest "
        "units is chosen, counting both halves and Ci2 and Ci4 once, and then the one whose held "
        "response from 1 kHz to 30 kHz is nearest that of its solved ratios (rms in dB). "
        f"Of {len(search['meets'])} roundings of {search['combinations']} combinations, "
        f"{int(np.sum(search['meets']))} meet both bands. With the chosen Cs, no ratios place "
        f"the poles on target below A = {result['lowest_gain']:.3f}"
        + (f" or above Csw = {result['highest_switched'] * 1e15:.1f} fF "
           f"({100 * result['highest_switched'] / cs[1]:.1f}% of Cs2)."
           if math.isfinite(result["highest_switched"]) else "."),
        "",
    ]
    rounded = units_to_ratios(units, design["cs_units"])
    rows = [
        ["Cs1", str(n1), f"{cs_ff[0]:.1f}", "", ""],
        ["Cs2", str(n2), f"{cs_ff[1]:.1f}", "", ""],
        ["Cs3", str(n3), f"{cs_ff[2]:.1f}", "", ""],
        ["Hold", str(design["hold_units"]), f"{hold_ff:.1f}", "", ""],
        ["Ci1", str(units["ci1_cs1"]), f"{units['ci1_cs1'] * unit:.1f}",
         f"{design['solved']['ci1_cs1']:.3f}", f"{rounded['ci1_cs1']:.3f}"],
        ["Ci2 placed differentially", str(units["ci2_cs2"]), f"{units['ci2_cs2'] * unit:.1f}",
         f"{design['solved']['ci2_cs2'] / 2:.3f}", f"{rounded['ci2_cs2'] / 2:.3f}"],
        ["Ci3", str(units["ci3_cs3"]), f"{units['ci3_cs3'] * unit:.1f}",
         f"{design['solved']['ci3_cs3']:.3f}", f"{rounded['ci3_cs3']:.3f}"],
        ["Ci4 placed differentially", str(units["ci4_cs2"]), f"{units['ci4_cs2'] * unit:.1f}",
         f"{design['solved']['ci4_cs2'] / 2:.3f}", f"{rounded['ci4_cs2'] / 2:.3f}"],
    ]
    out += [
        f"The chosen unit is {unit:g} fF. The ratios are given to the Cs of the same section "
        "(Cs2 for Ci2 and Ci4).",
        "",
        table(["Capacitor", "Units", "Capacitance (fF)", "Solved ratio", "Rounded ratio"], rows),
        "",
    ]
    poles = final["poles"]
    out += [
        f"The {design['total_units']} units predict the following figures for the held "
        "differential output.",
        "",
        table(["Figure", "Value"], [
            ["DC gain", f"{figures['dc_gain_db']:.2f} dB"],
            ["Bandwidth", f"{figures['bandwidth_khz']:.2f} kHz"],
            ["Attenuation at 30 kHz", f"{figures['attenuation_30k_db']:.1f} dB"],
            ["Passband peak above dc", f"{figures['passband_peak_db']:.2f} dB"],
            ["Section A f0 and Q", f"{poles['a'][0] / 1e3:.2f} kHz, {poles['a'][1]:.3f}"],
            ["Section B f0 and Q", f"{poles['b'][0] / 1e3:.2f} kHz, {poles['b'][1]:.3f}"],
            ["Rms difference from the solved response", f"{design['error_db']:.3f} dB"],
        ]),
        "",
        "The free unit and the unequal counts matter because the bands are narrow against a "
        f"step of one unit. The next table keeps Cs1, Cs2 and Cs3 at the chosen Cs2 of "
        f"{cs_ff[1]:g} fF, divides each into N units and searches the rounding in the same way. "
        "Where no rounding meets both bands, the row gives the rounding nearest the solved "
        "response.",
        "",
    ]
    rows = []
    for count, point in result["rounding"]:
        if point is None:
            rows.append([str(count), f"{cs_ff[1] / count:.0f}", "not solvable", "", "", "", ""])
            continue
        values = point["figures"]
        rows.append([str(count), f"{cs_ff[1] / count:.0f}",
                     " : ".join(str(point["units"][name]) for name in RATIOS),
                     "yes" if point["meets"] else "no",
                     f"{values['bandwidth_khz']:.2f}", f"{values['attenuation_30k_db']:.1f}",
                     f"{values['passband_peak_db']:.2f}"])
    out += [table(["N", "Unit (fF)", "Ci1 : Ci2 : Ci3 : Ci4 units", "Bands met", "Bandwidth (kHz)",
                   "Attenuation (dB)", "Peak (dB)"], rows), ""]

    corners = result["corners"]
    switched_corners = result["switched_corners"]
    out += [
        "Corner spread",
        "-------------",
        "",
        "With the chosen units fixed, every MIM capacitor moves with the corner of the kit, so "
        "only the ratios to Csw and Cp change. The unit is scaled by the area and perimeter "
        "capacitance of sky130_fd_pr__cap_mim_m3_1 at the low, typical and high corners of the "
        "kit (res_low__cap_low, res_typical__cap_typical and res_high__cap_high) over the drawn "
        f"side of the unit. Csw takes {switched_corners['slow_cold']:g} fF at slow_cold and "
        f"{switched_corners['fast_hot']:g} fF at fast_hot, and Cp and A are held. "
        "The specification pairs slow_cold with high capacitance and fast_hot with low "
        "capacitance, and the other pairs are crossings. The first row is the chosen design "
        "at tt.",
        "",
    ]
    rows = []
    for corner, mim, values in result["spread"]:
        kind = ("typical" if corner == "tt" else
                "specification" if (corner, mim) in SPECIFIED else "crossing")
        area, perimeter = corners[mim]
        rows.append([corner, mim, kind, f"{area:.3f}", f"{perimeter:.2f}",
                     f"{unit * result['scales'][mim]:.1f}", f"{switched_corners[corner]:g}",
                     f"{values['bandwidth_khz']:.2f}", f"{values['attenuation_30k_db']:.1f}"])
    out += [table(["Corner", "MIM", "Pair", "Area (fF/µm²)", "Perimeter (fF/µm)", "Unit (fF)",
                   "Csw (fF)", "Bandwidth (kHz)", "Attenuation (dB)"], rows), ""]

    out += [
        "kT/C noise",
        "----------",
        "",
        "Each sampling event is a noise source in the period model at 27 °C. Sampling a buffer "
        "output or the input onto a capacitor C leaves kT/C on it. A floating switch that joins "
        "a sampling capacitor Cs to an integrating node of capacitance Ci (with Cp, and Csw "
        "while a buffer input is joined) conserves charge, so it leaves a charge q of variance "
        "kT·Cs·Ci/(Cs + Ci) moved between the two, which is +q/Ci on the node and −q/Cs on Cs.",
        "",
        "A buffer-input switch stays closed for a whole half, while the switches of Cs1, Cs2 "
        "and Cs3 open and close beside it, so its source is placed where it opens at the end of "
        "the half. Its charge q has variance kT·Csw·C/(Csw + C), where C is Ci + Cp of the node "
        "with the lower plate still driven, because the buffer-input switches are taken to open "
        "after the sampling switches of the phase and before the lower plates are released. "
        "The B2 input also moves the output of B2, so the lower plate and the top plate of Ci1 "
        "or Ci3 take the step as well. The joins at the start of a half add no source. With "
        "Csw = 0 these sources are zero.",
        "",
        "The one-sided output density is the sum over the sources of the variance times the "
        "squared magnitude of the transfer Hk(f) from the source to the output times 2/fs, and "
        "times the squared sinc of the hold. The P and N halves are independent, so the "
        "differential variance is twice the single-ended one. The output noise from 100 Hz to "
        "10 kHz is divided by the dc gain. The noise of the buffers themselves is left out. "
        "This is the sample-and-hold noise that Section III.D and the Appendix of the paper "
        "find dominant and proportional to 1/Cs.",
        "",
        f"The sources for the chosen units ({unit:g} fF unit, {hold_ff / 1e3:g} pF hold) are "
        "listed below.",
        "",
    ]
    rows = [[label[0].upper() + label[1:], f"{final['budget'][name] * 1e6:.1f}"]
            for name, label in SOURCES]
    rows.append(["Total", f"{figures['irn_uv']:.1f}"])
    out += [table(["Source", "Input-referred noise (µV rms)"], rows), ""]
    out += [
        "The next table keeps the unit counts of the chosen design and scales the unit, with "
        f"{condition}. "
        + ("The hold is one Cs3. " if args.hold_ff is None else f"The hold is {args.hold_ff:g} fF. ")
        + "The total counts the drawn units of both halves without the dummies. "
        f"The unit is a square MIM capacitor with {rules['area_ff_um2']:.2f} fF/µm² and "
        f"{rules['perimeter_ff_um']:.2f} fF/µm and a width bias of {rules['bias_um']:+.3f} µm, "
        "from the typical sky130_fd_pr__cap_mim_m3_1 model of the kit. Each unit takes a "
        f"square cell of its side plus the {rules['spacing_um']:.2f} µm capm spacing (capm.2a), "
        "and one ring of dummy units surrounds a near-square array.",
        "",
    ]
    rows = []
    for unit_ff, point in result["sweep"]:
        row = point["figures"]
        rows.append([f"{unit_ff / 1e3:g}", f"{n2 * unit_ff / 1e3:g}", f"{row['irn_uv']:.1f}",
                     f"{row['total_capacitance_pf']:.1f}", str(row["unit_count"]),
                     f"{row['unit_side_um']:.2f}", f"{row['mim_area_um2']:,.0f}"])
    out += [table(["Unit (pF)", "Cs2 (pF)", "Noise (µV rms)", "Total (pF)", "Units",
                   "Side (µm)", "MIM area (µm²)"], rows), ""]
    goal = result["goal_unit_ff"]
    if math.isfinite(goal):
        closing = (f"The 60 µV stretch row needs a unit of about {goal / 1e3:.2f} pF "
                   f"(Cs2 of about {n2 * goal / 1e3:.1f} pF), for which the array takes about "
                   f"{result['goal_area_um2']:,.0f} µm² against the 40,000 µm² budget of the "
                   "whole filter. ")
    else:
        closing = "No unit up to 20 pF meets the 60 µV stretch row. "
    closing += (f"The chosen {unit:g} fF units hold {figures['total_capacitance_pf']:.1f} pF "
                f"in about {figures['mim_area_um2']:,.0f} µm², and a Cs2 of 0.5 pF would give "
                f"{result['half_pf_irn_uv']:.0f} µV.")
    out += [closing, ""]
    return "\n".join(textwrap.fill(part, 92, break_long_words=False, break_on_hyphens=False)
                     if "\n" not in part and not part.startswith((" ", "..")) else part
                     for part in out)


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="ratio_study.py")
    parser.add_argument("--gain", type=finite, default=1.0, help="buffer gain A, 0.5 to 1.05")
    parser.add_argument("--parasitic-ff", type=finite, default=0.0,
                        help="fixed parasitic capacitance at XA, YA, XB and YB in fF")
    parser.add_argument("--switched-ff", type=finite, default=0.0,
                        help="switched capacitance of each buffer input in fF, single ended, at tt")
    parser.add_argument("--switched-slow-ff", type=finite, default=None,
                        help=f"the same at slow_cold (default {SWITCHED_SLOW:g} times --switched-ff)")
    parser.add_argument("--switched-fast-ff", type=finite, default=None,
                        help=f"the same at fast_hot (default {SWITCHED_FAST:g} times --switched-ff)")
    parser.add_argument("--unit-ff", type=finite, default=None,
                        help=f"unit capacitor in fF (default: search {UNIT_RANGE_FF[0]:g} to "
                             f"{UNIT_RANGE_FF[1]:g} fF)")
    parser.add_argument("--units-per-cs", type=whole, default=None,
                        help="units in each of Cs1, Cs2 and Cs3 (default: search)")
    parser.add_argument("--hold-ff", type=finite, default=None, help="hold capacitor in fF (default one Cs3)")
    parser.add_argument("--report", help="write the reStructuredText report to this file")
    args = parser.parse_args(argv)
    if not 0.5 <= args.gain <= 1.05:
        parser.error(f"--gain {args.gain:g} is outside 0.5 to 1.05")
    for option in ("parasitic_ff", "switched_ff", "switched_slow_ff", "switched_fast_ff"):
        value = getattr(args, option)
        if value is not None and value < 0:
            parser.error(f"--{option.replace('_', '-')} {value:g} is negative")
    if args.unit_ff is not None and args.unit_ff <= 0:
        parser.error(f"--unit-ff {args.unit_ff:g} must be above zero")
    if args.units_per_cs is not None and args.units_per_cs < 1:
        parser.error(f"--units-per-cs {args.units_per_cs} must be at least 1")
    if args.hold_ff is not None and args.hold_ff <= 0:
        parser.error(f"--hold-ff {args.hold_ff:g} must be above zero")
    if args.switched_slow_ff is None:
        args.switched_slow_ff = SWITCHED_SLOW * args.switched_ff
    if args.switched_fast_ff is None:
        args.switched_fast_ff = SWITCHED_FAST * args.switched_ff
    return args


def main(argv):
    args = arguments(argv)
    try:
        result = study(args)
    except StudyError as error:
        print(f"ratio_study.py: {error}", file=sys.stderr)
        return 1
    for name, value in figure_lines(args, result):
        print(f"{name} = {format_value(value)}")
    if args.report:
        command = "python3 design/ratio_study.py " + shlex.join(argv)
        try:
            with open(args.report, "w") as handle:
                handle.write(report(args, result, command))
        except OSError as error:
            print(f"ratio_study.py: cannot write {args.report}: {error.strerror}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
