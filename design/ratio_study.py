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
SENSITIVITY = (
    ("A = 1, Cp = 0", "ideal", 1.0, 0.0),
    ("A = 0.99", "gain_0p99", 0.99, 0.0),
    ("A = 0.97", "gain_0p97", 0.97, 0.0),
    ("A = 0.95", "gain_0p95", 0.95, 0.0),
    ("Cp = 5% of Cs", "parasitic_5pct", 1.0, 0.05),
)
RATIOS = ("ci1_cs1", "ci2_cs2", "ci3_cs3", "ci4_cs2")
DIFFERENTIAL = ("ci2_cs2", "ci4_cs2")
SECTIONS = (("a", "ci1_cs1", "ci2_cs2"), ("b", "ci3_cs3", "ci4_cs2"))
PAPER_RATIOS = {"ci1_cs1": 1.33, "ci2_cs2": 2 * 2.5, "ci3_cs3": 3.58, "ci4_cs2": 2 * 0.75}
PAPER_TITLE = ("A 0.02 mm² 59.2 dB SFDR 4th-Order SC LPF With 0.5-to-10 MHz Bandwidth "
               "Scalability Exploiting a Recycling SC-Buffer Biquad")

STATES = ("cs1", "xa", "ya", "xb", "yb", "cs2", "cs3", "hold")
CS1, XA, YA, XB, YB, CS2, CS3, HOLD = range(len(STATES))

SOURCES = (
    ("input_cs1", "input sampled on Cs1 (end of phase 4)"),
    ("share_cs1_xa", "Cs1 shared with XA (phase 1)"),
    ("sample_cs2_xa", "B1 output sampled on Cs2 (phase 1)"),
    ("share_cs2_ya", "Cs2 shared with YA (phase 2)"),
    ("sample_cs3_ya", "B2 output sampled on Cs3 (phase 2)"),
    ("share_cs3_xb", "Cs3 shared with XB (phase 3)"),
    ("sample_cs2_xb", "B1 output sampled on Cs2 (phase 3)"),
    ("share_cs2_yb", "Cs2 shared with YB (phase 4)"),
    ("sample_hold", "B2 output sampled on the hold (phase 4)"),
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


def equation4_ratios():
    ratios = {}
    for (name, first, second), (q, _) in zip(SECTIONS, butterworth_poles()):
        ratios[first] = q * SAMPLE_RATE / (2 * math.pi * CUTOFF)
        ratios[second] = SAMPLE_RATE / (2 * math.pi * CUTOFF * q)
    return ratios


def capacitors(ratios, cs):
    return {
        "cs1": cs, "cs2": cs, "cs3": cs,
        "ci1": ratios["ci1_cs1"] * cs,
        "ci2": ratios["ci2_cs2"] * cs,
        "ci3": ratios["ci3_cs3"] * cs,
        "ci4": ratios["ci4_cs2"] * cs,
    }


# period model
#
# Every event is a matrix on the state at the end of the event before it, a
# noise vector (the state change for one unit of noise) and its variance.
# Capacitances are single ended, with Ci2 and Ci4 as their half-circuit
# equivalents (twice the drawn differential capacitor).
def share(events, name, cs_state, node, cs, node_cap, follower=None):
    matrix = np.eye(len(STATES))
    total = cs + node_cap
    row = np.zeros(len(STATES))
    row[cs_state] = cs / total
    row[node] = node_cap / total
    matrix[node] = row
    matrix[cs_state] = row
    noise = np.zeros(len(STATES))
    noise[node] = 1 / node_cap
    noise[cs_state] = -1 / cs
    if follower is not None:
        state, step = follower
        matrix[state] += step * (row - np.eye(len(STATES))[node])
        noise[state] = step / node_cap
    events.append((name, matrix, noise, BOLTZMANN * TEMPERATURE * cs * node_cap / total))


def sample(events, name, target, source, gain, cap):
    matrix = np.eye(len(STATES))
    matrix[target] = 0.0
    if source is not None:
        matrix[target, source] = gain
    noise = np.zeros(len(STATES))
    noise[target] = 1.0
    events.append((name, matrix, noise, BOLTZMANN * TEMPERATURE / cap))


def period_events(caps, gain, parasitic, hold):
    node_xa = caps["ci1"] + parasitic
    node_ya = caps["ci2"] + parasitic
    node_xb = caps["ci3"] + parasitic
    node_yb = caps["ci4"] + parasitic
    follow_a = gain * caps["ci1"] / node_xa
    follow_b = gain * caps["ci3"] / node_xb
    events = []
    share(events, "share_cs1_xa", CS1, XA, caps["cs1"], node_xa)
    sample(events, "sample_cs2_xa", CS2, XA, gain, caps["cs2"])
    share(events, "share_cs2_ya", CS2, YA, caps["cs2"], node_ya, (XA, follow_a))
    sample(events, "sample_cs3_ya", CS3, YA, gain, caps["cs3"])
    share(events, "share_cs3_xb", CS3, XB, caps["cs3"], node_xb)
    sample(events, "sample_cs2_xb", CS2, XB, gain, caps["cs2"])
    share(events, "share_cs2_yb", CS2, YB, caps["cs2"], node_yb, (XB, follow_b))
    sample(events, "sample_hold", HOLD, YB, gain, hold)
    sample(events, "input_cs1", CS1, None, gain, caps["cs1"])
    return events


class PeriodModel:
    def __init__(self, caps, gain, parasitic, hold=None):
        if hold is None:
            hold = caps["cs1"]
        events = period_events(caps, gain, parasitic, hold)
        self.period = np.eye(len(STATES))
        for _, matrix, _, _ in events:
            self.period = matrix @ self.period
        self.sources = {}
        for index, (name, _, noise, variance) in enumerate(events):
            vector = noise
            for _, matrix, _, _ in events[index + 1:]:
                vector = matrix @ vector
            self.sources[name] = (vector, variance)
        self.input = np.zeros(len(STATES))
        self.input[CS1] = 1.0
        self.radius = max(abs(np.linalg.eigvals(self.period)))

    def section_block(self, section):
        states = (XA, YA) if section == "a" else (XB, YB)
        return self.period[np.ix_(states, states)]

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


def transfer(response, frequencies, held=True):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    phase = np.exp(-2j * np.pi * np.outer(frequencies / SAMPLE_RATE, np.arange(len(response))))
    values = phase @ response
    if held:
        values = values * np.sinc(frequencies / SAMPLE_RATE)
    return values


def gain_db(response, frequencies, held=True):
    return 20 * np.log10(np.abs(transfer(response, frequencies, held)))


def bandwidth(response, held=True):
    reference = gain_db(response, 0.0, held)[0] - HALF_POWER_DB
    grid = np.arange(0.0, SAMPLE_RATE / 2, 50.0)
    below = np.nonzero(gain_db(response, grid, held) < reference)[0]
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


def section_poles(model):
    result = {}
    for name, _, _ in SECTIONS:
        roots = np.linalg.eigvals(model.section_block(name))
        z = roots[np.argmax(roots.imag)]
        if abs(z.imag) < 1e-12 or z.real <= 0:
            result[name] = (float("nan"), 0.5)
            continue
        p = np.log(complex(z)) * SAMPLE_RATE
        result[name] = (abs(p) / (2 * math.pi), abs(p) / (-2 * p.real))
    return result


# ratio solver
def section_residual(section, values, gain, parasitic, cs, fixed):
    ratios = dict(fixed)
    _, first, second = next(s for s in SECTIONS if s[0] == section)
    ratios[first], ratios[second] = values
    block = PeriodModel(capacitors(ratios, cs), gain, parasitic).section_block(section)
    return np.array([np.trace(block), np.linalg.det(block)])


def solve_ratios(gain, parasitic, cs):
    ratios = equation4_ratios()
    for (section, first, second), (q, trace, det) in zip(SECTIONS, target_polynomials()):
        target = np.array([trace, det])
        values = np.array([ratios[first], ratios[second]])
        for _ in range(100):
            residual = section_residual(section, values, gain, parasitic, cs, ratios) - target
            if np.max(np.abs(residual)) < 1e-14:
                break
            jacobian = np.empty((2, 2))
            for column in range(2):
                step = np.array(values)
                delta = 1e-7 * max(abs(values[column]), 1e-3)
                step[column] += delta
                jacobian[:, column] = (section_residual(section, step, gain, parasitic, cs, ratios)
                                       - target - residual) / delta
            update = np.linalg.solve(jacobian, residual)
            scale = 1.0
            while scale > 1e-3 and np.any(values - scale * update <= -parasitic / cs):
                scale /= 2
            values = values - scale * update
        else:
            raise StudyError(f"section {section}: no ratios place the poles at Q = {q:.3f} "
                             f"with A = {gain:g} and Cp = {parasitic * 1e15:g} fF")
        ratios[first], ratios[second] = float(values[0]), float(values[1])
        for name in (first, second):
            if ratios[name] <= 0:
                raise StudyError(f"section {section}: solved {name} = {ratios[name]:.4f} "
                                 f"is a negative capacitance (A = {gain:g}, Cp = {parasitic * 1e15:g} fF)")
    model = PeriodModel(capacitors(ratios, cs), gain, parasitic)
    for section, (_, q) in section_poles(model).items():
        if not q > 0.5:
            raise StudyError(f"section {section}: solved ratios give Q = {q:.3f}, not above 0.5")
    return ratios


# rounding to unit capacitors
def candidates(ideal):
    low = max(1, math.floor(ideal))
    return (low, low + 1)


def round_units(ratios, gain, parasitic, unit, units_per_cs):
    cs = units_per_cs * unit
    grid = np.geomspace(PASSBAND, STOPBAND, 30)
    solved = PeriodModel(capacitors(ratios, cs), gain, parasitic)
    reference = gain_db(solved.impulse(solved.input), grid)
    options = []
    for name in RATIOS:
        if name in DIFFERENTIAL:
            options.append(candidates(ratios[name] * units_per_cs / 4))
        else:
            options.append(candidates(ratios[name] * units_per_cs))
    best = None
    for counts in itertools.product(*options):
        units = {name: count * (2 if name in DIFFERENTIAL else 1) for name, count in zip(RATIOS, counts)}
        model = PeriodModel(capacitors(units_to_ratios(units, units_per_cs), cs), gain, parasitic)
        if model.radius >= 1.0:
            continue
        error = np.sqrt(np.mean((gain_db(model.impulse(model.input), grid) - reference) ** 2))
        if best is None or error < best[0]:
            best = (error, units)
    if best is None:
        raise StudyError("no rounding of the solved ratios gives a stable filter")
    return best[1]


def units_to_ratios(units, units_per_cs):
    return {name: units[name] * (2 if name in DIFFERENTIAL else 1) / units_per_cs for name in RATIOS}


# kT/C noise
def noise_budget(model, dc_gain):
    frequencies = np.linspace(BAND[0], BAND[1], 2001)
    held = np.sinc(frequencies / SAMPLE_RATE) ** 2
    budget = {}
    for name, _ in SOURCES:
        vector, variance = model.sources[name]
        response = model.impulse(vector)
        psd = 2 * variance * np.abs(transfer(response, frequencies, held=False)) ** 2 * held * 2 / SAMPLE_RATE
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


def mim_rules():
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech")
    ngspice = os.path.join(tech, "ngspice")
    number = r"([-+0-9.eE]+)"
    corner = os.path.join(ngspice, "r+c", "res_typical__cap_typical__lin.spice")
    area = kit_number(corner, r"camimc\s*=\s*" + number + r"()") * 1e15
    perimeter = kit_number(corner, r"cpmimc\s*=\s*" + number + r"()") * 1e15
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


def unit_side(unit_ff, rules):
    a, p = rules["area_ff_um2"], 4 * rules["perimeter_ff_um"]
    effective = (-p + math.sqrt(p * p + 4 * a * unit_ff)) / (2 * a)
    return effective - rules["bias_um"]


def array_figures(units, units_per_cs, hold_ff, unit_ff, rules):
    hold_units = max(1, math.ceil(hold_ff / unit_ff - 1e-9))
    per_half = 3 * units_per_cs + units["ci1_cs1"] + units["ci3_cs3"] + hold_units
    count = 2 * per_half + units["ci2_cs2"] + units["ci4_cs2"]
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
def design_point(gain, parasitic_ff, unit_ff, units_per_cs, hold_ff, rules):
    cs = units_per_cs * unit_ff * 1e-15
    parasitic = parasitic_ff * 1e-15
    hold = hold_ff * 1e-15
    solved = solve_ratios(gain, parasitic, cs)
    units = round_units(solved, gain, parasitic, unit_ff * 1e-15, units_per_cs)
    rounded = units_to_ratios(units, units_per_cs)
    model = PeriodModel(capacitors(rounded, cs), gain, parasitic, hold)
    figures = response_figures(model)
    budget = noise_budget(model, 10 ** (figures["dc_gain_db"] / 20))
    figures["irn_uv"] = math.sqrt(sum(value ** 2 for value in budget.values())) * 1e6
    figures.update(array_figures(units, units_per_cs, hold_ff, unit_ff, rules))
    return {"solved": solved, "units": units, "rounded": rounded, "figures": figures,
            "budget": budget, "poles": section_poles(model)}


def optional_point(*arguments):
    try:
        return design_point(*arguments)
    except StudyError:
        return None


def unit_for_goal(gain, parasitic_ff, units_per_cs, hold_ff, rules):
    def meets(unit):
        hold = hold_ff if hold_ff is not None else units_per_cs * unit
        point = optional_point(gain, parasitic_ff, unit, units_per_cs, hold, rules)
        return point is not None and point["figures"]["irn_uv"] <= NOISE_GOAL_UV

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


def lowest_gain(parasitic, cs):
    low, high = 0.5, 1.05
    for _ in range(30):
        middle = 0.5 * (low + high)
        try:
            solve_ratios(middle, parasitic, cs)
            high = middle
        except StudyError:
            low = middle
    return high


def study(args):
    gain, parasitic_ff = args.gain, args.parasitic_ff
    unit_ff, units_per_cs = args.unit_ff, args.units_per_cs
    hold_ff = args.hold_ff if args.hold_ff is not None else units_per_cs * unit_ff
    cs = units_per_cs * unit_ff * 1e-15
    parasitic = parasitic_ff * 1e-15
    rules = mim_rules()

    methods = {
        "eq3": solve_ratios(1.0, 0.0, cs),
        "eq4": equation4_ratios(),
        "paper": dict(PAPER_RATIOS),
    }
    responses = {}
    for name, ratios in methods.items():
        model = PeriodModel(capacitors(ratios, cs), gain, parasitic)
        responses[name] = (response_figures(model), section_poles(model))
    sensitivity = []
    for label, key, trial_gain, trial_parasitic in SENSITIVITY:
        model = PeriodModel(capacitors(methods["eq3"], cs), trial_gain, trial_parasitic * cs)
        sensitivity.append((label, key, response_figures(model)["bandwidth_khz"]))

    final = design_point(gain, parasitic_ff, unit_ff, units_per_cs, hold_ff, rules)
    solved = PeriodModel(capacitors(final["solved"], cs), gain, parasitic)

    sweep = []
    for unit in SWEEP_UNITS_FF:
        hold = args.hold_ff if args.hold_ff is not None else units_per_cs * unit
        sweep.append((unit, optional_point(gain, parasitic_ff, unit, units_per_cs, hold, rules)))
    rounding = []
    for count in ROUNDING_COUNTS:
        rounding.append((count, optional_point(gain, parasitic_ff, cs * 1e15 / count, count, hold_ff, rules)))
    half = optional_point(gain, parasitic_ff, 500 / units_per_cs, units_per_cs,
                          500 if args.hold_ff is None else args.hold_ff, rules)
    goal = unit_for_goal(gain, parasitic_ff, units_per_cs, args.hold_ff, rules)
    goal_point = None
    if math.isfinite(goal):
        goal_point = design_point(gain, parasitic_ff, goal, units_per_cs,
                                  args.hold_ff if args.hold_ff is not None else units_per_cs * goal, rules)

    return {
        "methods": methods, "responses": responses, "sensitivity": sensitivity,
        "final": final, "hold_ff": hold_ff, "rules": rules,
        "solved_bandwidth_khz": response_figures(solved)["bandwidth_khz"],
        "lowest_gain": lowest_gain(parasitic, cs),
        "sweep": sweep, "rounding": rounding,
        "half_pf_irn_uv": half["figures"]["irn_uv"] if half else float("nan"),
        "goal_unit_ff": goal,
        "goal_area_um2": goal_point["figures"]["mim_area_um2"] if goal_point else float("nan"),
    }


# output
def figure_lines(args, result):
    lines = [("gain", args.gain), ("parasitic_ff", args.parasitic_ff), ("unit_ff", args.unit_ff),
             ("units_per_cs", args.units_per_cs), ("hold_ff", result["hold_ff"])]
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
    final = result["final"]
    for name in RATIOS:
        lines.append((f"solved_{name}", final["solved"][name]))
    units = final["units"]
    lines += [("units_cs1", args.units_per_cs), ("units_cs2", args.units_per_cs),
              ("units_cs3", args.units_per_cs), ("units_ci1", units["ci1_cs1"]),
              ("units_ci2_differential", units["ci2_cs2"]), ("units_ci3", units["ci3_cs3"]),
              ("units_ci4_differential", units["ci4_cs2"]),
              ("units_hold", final["figures"]["hold_units"])]
    for name in RATIOS:
        lines.append((f"rounded_{name}", final["rounded"][name]))
    for section, (f0, q) in final["poles"].items():
        lines.append((f"rounded_section_{section}_f0_khz", f0 / 1e3))
        lines.append((f"rounded_section_{section}_q", q))
    for name in ("dc_gain_db", "bandwidth_khz", "attenuation_30k_db", "passband_peak_db", "irn_uv",
                 "total_capacitance_pf", "unit_count", "unit_side_um", "mim_area_um2"):
        lines.append((name, final["figures"][name]))
    for name, _ in SOURCES:
        lines.append((f"noise_{name}_uv", final["budget"][name] * 1e6))
    for unit, point in result["sweep"]:
        for name in ("irn_uv", "total_capacitance_pf", "mim_area_um2"):
            lines.append((f"sweep_{unit}ff_{name}", point["figures"][name] if point else float("nan")))
    for count, point in result["rounding"]:
        for name in RATIOS:
            lines.append((f"rounding_n{count}_units_{name.split('_')[0]}",
                          point["units"][name] if point else float("nan")))
        for name in ("bandwidth_khz", "attenuation_30k_db", "passband_peak_db"):
            lines.append((f"rounding_n{count}_{name}", point["figures"][name] if point else float("nan")))
    lines.append(("unit_ff_for_60uv", result["goal_unit_ff"]))
    lines.append(("mim_area_um2_for_60uv", result["goal_area_um2"]))
    lines.append(("irn_uv_at_cs_500ff", result["half_pf_irn_uv"]))
    lines.append(("lowest_solvable_gain", result["lowest_gain"]))
    for _, key, value in result["sensitivity"]:
        lines.append((f"sensitivity_{key}_bandwidth_khz", value))
    for name, value in result["rules"].items():
        lines.append((f"mim_{name}", value))
    return lines


def format_value(value):
    if isinstance(value, int):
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


def report(args, result, command):
    final = result["final"]
    figures = final["figures"]
    units = final["units"]
    rules = result["rules"]
    methods = result["methods"]
    responses = result["responses"]
    n = args.units_per_cs
    cs_pf = n * args.unit_ff / 1e3
    condition = f"A = {args.gain:g} and Cp = {args.parasitic_ff:g} fF"
    paper = f'"{PAPER_TITLE}" (Y. Zhao, P.-I. Mak, R. P. Martins and F. Maloberti, IEEE JSSC 2015)'
    names = {"eq3": "Equation (3)", "eq4": "Equation (4)", "paper": "Paper, Section V"}
    labels = {"ci1_cs1": "Ci1/Cs1", "ci2_cs2": "Ci2/Cs2", "ci3_cs3": "Ci3/Cs3", "ci4_cs2": "Ci4/Cs2"}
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
        "bandwidth. This study sets the capacitor ratios of both sections, rounds them to unit "
        "capacitors and budgets the kT/C noise against the unit value.",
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

    eq3 = responses["eq3"][0]
    eq4 = responses["eq4"][0]
    out += [
        "Predicted response",
        "------------------",
        "",
        "The response comes from a sampled model of one period that follows the phase plan. "
        "In phase 1 Cs1 shares its charge with XA while the lower plate of Ci1 is held at the "
        "output of B2, and Cs2 samples the output of B1. In phase 2 Cs2 shares with YA, the "
        "output of B2 steps and the isolated node XA follows it through Ci1, and Cs3 samples "
        "the output of B2. Phases 3 and 4 repeat this for section B with Cs3, XB, Ci3, YB and "
        "Ci4. The hold samples the output of B2 at the end of phase 4, and the input is "
        "sampled on Cs1 at the same edge. Each buffer pass multiplies by the gain A, so the "
        "dc gain is A⁴. A parasitic capacitance Cp to ground is placed at XA, YA, XB and YB. "
        "It adds to the integrating capacitor in each charge share and scales the step that "
        "XA and XB take from the lower plate of Ci1 and Ci3 by Ci/(Ci + Cp).",
        "",
        "The gain is the DFT of the impulse response of the model, taken once per period, "
        "times the sinc of the zero-order hold, so the figures are those of the held "
        "differential output that the specification names. The bandwidth is the first "
        "frequency at which the gain is 3.01 dB below its dc value. The attenuation is the "
        "gain at 1 kHz less the gain at 30 kHz. The last two columns leave the hold out. "
        f"The table is for {condition} with Cs = {cs_pf:g} pF.",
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
        "The ratios of equation (3) put the poles of both sections on target. The hold lowers "
        f"the bandwidth from {eq3['bandwidth_without_hold_khz']:.2f} kHz to "
        f"{eq3['bandwidth_khz']:.2f} kHz and adds "
        f"{eq3['attenuation_30k_db'] - eq3['attenuation_30k_without_hold_db']:.2f} dB at 30 kHz. "
        f"Equation (4) is poor at fs/f0 = 20 and gives {eq4['bandwidth_khz']:.2f} kHz. "
        "The ratios of the paper come from a bilinear transform and land close to those of "
        "equation (3) once its differentially placed capacitors are doubled.",
        "",
        "With the ratios of equation (3) held fixed, the bandwidth falls with the buffer gain "
        "and with the parasitic capacitance.",
        "",
        table(["Condition", "Bandwidth (kHz)", "Change"],
              [[label, f"{value:.2f}", f"{100 * (value / result['sensitivity'][0][2] - 1):+.1f}%"]
               for label, _, value in result["sensitivity"]]),
        "",
        "Chosen units",
        "------------",
        "",
        f"The final ratios are solved for {condition} so that the poles of each section land on "
        "the Butterworth poles, and are then rounded to whole units. "
        f"Each of Cs1, Cs2 and Cs3 is {n} units of {args.unit_ff:g} fF. Ci1 and Ci3 take whole "
        "units. Ci2 and Ci4 take even unit counts because each is split into two halves of "
        "opposite orientation. Of the 16 combinations of the neighbouring counts, the one whose "
        "held response from 1 kHz to 30 kHz is nearest that of the solved ratios (rms in dB) "
        f"is kept. Below A = {result['lowest_gain']:.3f} no ratios reach the Q of section B "
        f"with Cp = {args.parasitic_ff:g} fF.",
        "",
    ]
    rows = [
        ["Cs1, Cs2, Cs3", "1", str(n), "1"],
        ["Ci1", f"{final['solved']['ci1_cs1']:.3f}", str(units["ci1_cs1"]),
         f"{units['ci1_cs1'] / n:.3f}"],
        ["Ci2 placed differentially", f"{final['solved']['ci2_cs2'] / 2:.3f}",
         str(units["ci2_cs2"]), f"{units['ci2_cs2'] / n:.3f}"],
        ["Ci3", f"{final['solved']['ci3_cs3']:.3f}", str(units["ci3_cs3"]),
         f"{units['ci3_cs3'] / n:.3f}"],
        ["Ci4 placed differentially", f"{final['solved']['ci4_cs2'] / 2:.3f}",
         str(units["ci4_cs2"]), f"{units['ci4_cs2'] / n:.3f}"],
        ["Hold", "", str(figures["hold_units"]), f"{result['hold_ff'] / 1e3 / cs_pf:.3f}"],
    ]
    out += [table(["Capacitor", "Solved ratio to Cs", "Units", "Rounded ratio to Cs"], rows), ""]
    poles = final["poles"]
    out += [
        "The rounded units predict the following figures for the held differential output.",
        "",
        table(["Figure", "Value"], [
            ["DC gain", f"{figures['dc_gain_db']:.2f} dB"],
            ["Bandwidth", f"{figures['bandwidth_khz']:.2f} kHz"],
            ["Attenuation at 30 kHz", f"{figures['attenuation_30k_db']:.1f} dB"],
            ["Passband peak above dc", f"{figures['passband_peak_db']:.2f} dB"],
            ["Section A f0 and Q", f"{poles['a'][0] / 1e3:.2f} kHz, {poles['a'][1]:.3f}"],
            ["Section B f0 and Q", f"{poles['b'][0] / 1e3:.2f} kHz, {poles['b'][1]:.3f}"],
        ]),
        "",
        f"The count of units per Cs sets how closely the ratios can be met. The table keeps "
        f"Cs = {cs_pf:g} pF and divides it into N units.",
        "",
    ]
    rows = []
    for count, point in result["rounding"]:
        if point is None:
            rows.append([str(count), f"{cs_pf / count * 1e3:.0f}", "not solvable", "", "", ""])
            continue
        values = point["figures"]
        rows.append([str(count), f"{cs_pf / count * 1e3:.0f}",
                     " : ".join(str(point["units"][name]) for name in RATIOS),
                     f"{values['bandwidth_khz']:.2f}", f"{values['attenuation_30k_db']:.1f}",
                     f"{values['passband_peak_db']:.2f}"])
    out += [table(["N", "Unit (fF)", "Ci1 : Ci2 : Ci3 : Ci4 units", "Bandwidth (kHz)",
                   "Attenuation (dB)", "Peak (dB)"], rows), ""]
    close = [str(count) for count, point in result["rounding"] if point
             and abs(point["figures"]["bandwidth_khz"] / result["solved_bandwidth_khz"] - 1) < 0.01
             and point["figures"]["passband_peak_db"] < 0.1]
    if close:
        out += [
            f"N = {' and N = '.join(close)} come{'s' if len(close) == 1 else ''} within 1% of the "
            "solved bandwidth without passband peaking, because the differential counts of Ci2 "
            "and Ci4 then fall near even numbers.",
            "",
        ]
    out += [
        "kT/C noise",
        "----------",
        "",
        "Each sampling event is a noise source in the period model at 27 °C. Sampling a buffer "
        "output or the input onto a capacitor C leaves kT/C on it. A floating switch that joins "
        "a sampling capacitor Cs to an integrating node of capacitance Ci (with Cp) conserves "
        "charge, so it leaves a charge q of variance kT·Cs·Ci/(Cs + Ci) moved between the two, "
        "which is +q/Ci on the node and −q/Cs on Cs. The one-sided output density is the sum over "
        "the sources of the variance times the squared magnitude of the transfer Hk(f) "
        "from the source to the output times 2/fs, and times the squared sinc of the hold. "
        "The P and N halves are independent, so the differential variance is twice the "
        "single-ended one. The output noise from 100 Hz to 10 kHz is divided by the dc gain. "
        "The noise of the buffers themselves is left out. This is the sample-and-hold noise "
        "that Section III.D and the Appendix of the paper find dominant and proportional to 1/Cs.",
        "",
        f"The sources for the chosen units ({args.unit_ff:g} fF unit, {n} units per Cs, "
        f"{result['hold_ff'] / 1e3:g} pF hold) are listed below.",
        "",
    ]
    rows = [[label[0].upper() + label[1:], f"{final['budget'][name] * 1e6:.1f}"]
            for name, label in SOURCES]
    rows.append(["Total", f"{figures['irn_uv']:.1f}"])
    out += [table(["Source", "Input-referred noise (µV rms)"], rows), ""]
    out += [
        "The model leaves out the input capacitance of B1 and B2, which is switched between "
        "the nodes of section A and section B and carries charge from one section to the other "
        "(the crosstalk of Section III.C of the paper).",
        "",
        "The ratios are solved and rounded again for each unit value of the next table, "
        f"with {condition}. "
        + ("The hold is one Cs. " if args.hold_ff is None else f"The hold is {args.hold_ff:g} fF. ")
        + "The total counts the drawn units of both halves without the dummies. "
        f"The unit is a square MIM capacitor with {rules['area_ff_um2']:.2f} fF/µm² and "
        f"{rules['perimeter_ff_um']:.2f} fF/µm and a width bias of {rules['bias_um']:+.3f} µm, "
        "from the typical sky130_fd_pr__cap_mim_m3_1 model of the kit. Each unit takes a "
        f"square cell of its side plus the {rules['spacing_um']:.2f} µm capm spacing (capm.2a), "
        "and one ring of dummy units surrounds a near-square array.",
        "",
    ]
    rows = []
    for unit, point in result["sweep"]:
        if point is None:
            rows.append([f"{unit / 1e3:g}", f"{n * unit / 1e3:g}", "not solvable", "", "", "", ""])
            continue
        row = point["figures"]
        rows.append([f"{unit / 1e3:g}", f"{n * unit / 1e3:g}", f"{row['irn_uv']:.1f}",
                     f"{row['total_capacitance_pf']:.1f}", str(row["unit_count"]),
                     f"{row['unit_side_um']:.2f}", f"{row['mim_area_um2']:,.0f}"])
    out += [table(["Unit (pF)", "Cs (pF)", "Noise (µV rms)", "Total (pF)", "Units",
                   "Side (µm)", "MIM area (µm²)"], rows), ""]
    goal = result["goal_unit_ff"]
    if math.isfinite(goal):
        closing = (f"The 60 µV stretch row needs a unit of about {goal / 1e3:.2f} pF "
                   f"(Cs of about {n * goal / 1e3:.1f} pF), for which the array takes about "
                   f"{result['goal_area_um2']:,.0f} µm² against the 40,000 µm² budget of the "
                   "whole filter. ")
    else:
        closing = "No unit up to 20 pF meets the 60 µV stretch row. "
    closing += (f"The chosen {args.unit_ff:g} fF units hold {figures['total_capacitance_pf']:.0f} pF "
                f"in about {figures['mim_area_um2']:,.0f} µm², and a Cs of 0.5 pF would give "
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
                        help="parasitic capacitance at each buffer input node in fF")
    parser.add_argument("--unit-ff", type=finite, default=500.0, help="unit capacitor in fF")
    parser.add_argument("--units-per-cs", type=whole, default=2, help="units in each of Cs1, Cs2, Cs3")
    parser.add_argument("--hold-ff", type=finite, default=None, help="hold capacitor in fF (default one Cs)")
    parser.add_argument("--report", help="write the reStructuredText report to this file")
    args = parser.parse_args(argv)
    if not 0.5 <= args.gain <= 1.05:
        parser.error(f"--gain {args.gain:g} is outside 0.5 to 1.05")
    if args.parasitic_ff < 0:
        parser.error(f"--parasitic-ff {args.parasitic_ff:g} is negative")
    if args.unit_ff <= 0:
        parser.error(f"--unit-ff {args.unit_ff:g} must be above zero")
    if args.units_per_cs < 1:
        parser.error(f"--units-per-cs {args.units_per_cs} must be at least 1")
    if args.hold_ff is not None and args.hold_ff <= 0:
        parser.error(f"--hold-ff {args.hold_ff:g} must be above zero")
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
