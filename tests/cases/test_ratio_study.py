#!/usr/bin/env python3
import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "design", "ratio_study.py")

spec = importlib.util.spec_from_file_location("ratio_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

FS = 200e3
F0 = 10e3
CS = 1e-12
KT = 1.380649e-23 * 300.15
results = []


def check(name, condition, detail=""):
    results.append(bool(condition))
    print(("PASS " if condition else "FAIL ") + name + ("" if condition else f": {detail}"))


def run(*arguments):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env=environment, timeout=300)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values


def ideal_bandwidth(gain, parasitic=0.0):
    ratios = study.solve_ratios(1.0, 0.0, CS)
    model = study.PeriodModel(study.capacitors(ratios, CS), gain, parasitic)
    return study.response_figures(model)


# closed form of equation (3): 1 - a1 = r^2, 2 - a1 - a1*a2 = 2 r cos(theta)
def closed_form_ratios():
    ratios = []
    for angle in (math.pi / 8, 3 * math.pi / 8):
        q = 1 / (2 * math.cos(angle))
        pole = 2 * math.pi * F0 * complex(-1 / (2 * q), math.sqrt(1 - 1 / (4 * q * q)))
        r, theta = cmath.polar(cmath.exp(pole / FS))
        a1 = 1 - r * r
        a2 = (2 - a1 - 2 * r * math.cos(theta)) / a1
        ratios += [1 / a1 - 1, 1 / a2 - 1]
    return ratios


solved = study.solve_ratios(1.0, 0.0, CS)
hand = closed_form_ratios()
names = ("ci1_cs1", "ci2_cs2", "ci3_cs3", "ci4_cs2")
worst = max(abs(solved[name] - value) for name, value in zip(names, hand))
check("equation3_solver_matches_closed_form", worst < 1e-6, f"largest difference {worst:.3g}")
expected = (1.271, 4.930, 3.679, 1.456)
check("equation3_ratios_expected",
      all(abs(value - target) < 1e-3 for value, target in zip(hand, expected)), str(hand))

q_a, q_b = 1 / (2 * math.cos(math.pi / 8)), 1 / (2 * math.cos(3 * math.pi / 8))
hand4 = (q_a * FS / (2 * math.pi * F0), FS / (2 * math.pi * F0 * q_a),
         q_b * FS / (2 * math.pi * F0), FS / (2 * math.pi * F0 * q_b))
equation4 = study.equation4_ratios()
check("equation4_ratios_match_formula",
      all(abs(equation4[name] - value) < 1e-9 for name, value in zip(names, hand4)), str(equation4))
check("equation4_ratios_expected",
      all(abs(value - target) < 0.01 for value, target in zip(hand4, (1.72, 5.88, 4.16, 2.44))),
      str(hand4))

ideal = ideal_bandwidth(1.0)
check("ideal_bandwidth_10khz", abs(ideal["bandwidth_khz"] / 10.0 - 1) < 0.02, str(ideal))
check("ideal_attenuation_near_36p9db", abs(ideal["attenuation_30k_db"] - 36.9) < 0.5, str(ideal))
check("ideal_attenuation_without_hold_36p9db",
      abs(ideal["attenuation_30k_without_hold_db"] - 36.9) < 0.1, str(ideal))
# hold sinc: 20*log10(sinc(1/200) / sinc(30/200)) = 0.324 dB more attenuation at 30 kHz
sinc_db = 20 * math.log10((math.sin(math.pi / 200) / (math.pi / 200))
                          / (math.sin(math.pi * 0.15) / (math.pi * 0.15)))
check("ideal_hold_sinc_included",
      abs(ideal["attenuation_30k_db"] - ideal["attenuation_30k_without_hold_db"] - sinc_db) < 0.005,
      f"{ideal['attenuation_30k_db'] - ideal['attenuation_30k_without_hold_db']:.4f} dB "
      f"against {sinc_db:.4f}")
check("ideal_dc_gain_0db", abs(ideal["dc_gain_db"]) < 1e-6, str(ideal))

# hold sample of 1 pF, flat to the output: sqrt(2*kT/1pF * (10 kHz - 100 Hz)/100 kHz) = 28.64 uV
hand_noise = math.sqrt(2 * KT / 1e-12 * (10e3 - 100) / 100e3)
model = study.PeriodModel(study.capacitors(solved, CS), 1.0, 0.0, 1e-12)
hold_noise = study.noise_budget(model, 1.0)["sample_hold"]
check("hold_sample_noise_matches_kt_over_c", abs(hold_noise / hand_noise - 1) < 0.01,
      f"{hold_noise * 1e6:.2f} uV against {hand_noise * 1e6:.2f} uV")
check("hold_sample_noise_hand_number", abs(hand_noise * 1e6 - 28.64) < 0.01, f"{hand_noise * 1e6:.3f}")

# a sampled source shared into Ci leaves kT/Ci on it in the steady state
events = []
study.sample(events, "input", study.CS1, None, 1.0, CS)
study.share(events, "share", study.CS1, study.XA, CS, 3e-12)
period = events[1][1] @ events[0][1]
drive = np.zeros((len(study.STATES), len(study.STATES)))
for index, (_, _, vector, variance) in enumerate(events):
    for _, matrix, _, _ in events[index + 1:]:
        vector = matrix @ vector
    drive += variance * np.outer(vector, vector)
covariance = np.zeros_like(drive)
for _ in range(400):
    covariance = period @ covariance @ period.T + drive
check("shared_charge_noise_equipartition", abs(covariance[study.XA, study.XA] * 3e-12 / KT - 1) < 1e-9,
      f"{covariance[study.XA, study.XA] * 3e-12 / KT:.6f} kT/Ci")

change_099 = ideal_bandwidth(0.99)["bandwidth_khz"] / ideal["bandwidth_khz"] - 1
change_095 = ideal_bandwidth(0.95)["bandwidth_khz"] / ideal["bandwidth_khz"] - 1
check("bandwidth_falls_with_gain_0p99", -0.022 < change_099 < -0.012, f"{change_099:+.4f}")
check("bandwidth_falls_with_gain_0p95", -0.10 < change_095 < -0.08, f"{change_095:+.4f}")
change_cp = ideal_bandwidth(1.0, 0.05 * CS)["bandwidth_khz"] / ideal["bandwidth_khz"] - 1
check("bandwidth_falls_with_parasitic", change_cp < -0.005, f"{change_cp:+.4f}")

solved_values = np.array([solved[name] for name in names])
for count in (1, 2, 3, 4, 6):
    options = study.rounding_candidates(solved_values, (count, count, count))[0]
    check(f"rounding_even_differential_n{count}",
          np.all(options[:, [1, 3]] % 2 == 0) and np.all(options > 0), str(options.tolist()))

# figures before the buffer inputs were modelled, from the default run and from the earlier
# units (133.333 fF, 3 units per Cs, Ci1 3, Ci2 8, Ci3 12, Ci4 2)
PREVIOUS_FIGURES = {
    "eq3_ci1_cs1": "1.27079", "eq3_ci2_cs2": "4.92994", "eq3_ci2_cs2_differential": "2.46497",
    "eq3_ci3_cs3": "3.67894", "eq3_ci4_cs2": "1.45636", "eq3_ci4_cs2_differential": "0.728178",
    "eq3_dc_gain_db": "0", "eq3_passband_peak_db": "0.014743", "eq3_bandwidth_khz": "10.0619",
    "eq3_attenuation_30k_db": "37.1998", "eq3_bandwidth_without_hold_khz": "10.0827",
    "eq3_attenuation_30k_without_hold_db": "36.8762", "eq3_section_a_f0_khz": "10",
    "eq3_section_a_q": "0.541196", "eq3_section_b_f0_khz": "10", "eq3_section_b_q": "1.30656",
    "eq4_ci1_cs1": "1.72268", "eq4_ci2_cs2": "5.8816", "eq4_ci2_cs2_differential": "2.9408",
    "eq4_ci3_cs3": "4.15892", "eq4_ci4_cs2": "2.43624", "eq4_ci4_cs2_differential": "1.21812",
    "eq4_dc_gain_db": "0", "eq4_passband_peak_db": "0.08773", "eq4_bandwidth_khz": "7.847",
    "eq4_attenuation_30k_db": "44.4793", "eq4_bandwidth_without_hold_khz": "7.85791",
    "eq4_attenuation_30k_without_hold_db": "44.1558", "eq4_section_a_f0_khz": "8.23227",
    "eq4_section_a_q": "0.565008", "eq4_section_b_f0_khz": "7.99179", "eq4_section_b_q": "1.16521",
    "paper_ci1_cs1": "1.33", "paper_ci2_cs2": "5", "paper_ci2_cs2_differential": "2.5",
    "paper_ci3_cs3": "3.58", "paper_ci4_cs2": "1.5", "paper_ci4_cs2_differential": "0.75",
    "paper_dc_gain_db": "0", "paper_passband_peak_db": "5.1e-05", "paper_bandwidth_khz": "9.90954",
    "paper_attenuation_30k_db": "37.496", "paper_bandwidth_without_hold_khz": "9.93051",
    "paper_attenuation_30k_without_hold_db": "37.1725", "paper_section_a_f0_khz": "9.7686",
    "paper_section_a_q": "0.547343", "paper_section_b_f0_khz": "10.0333",
    "paper_section_b_q": "1.27957", "lowest_solvable_gain": "0.923321",
    "sensitivity_ideal_bandwidth_khz": "10.0619", "sensitivity_gain_0p99_bandwidth_khz": "9.88996",
    "sensitivity_gain_0p97_bandwidth_khz": "9.53309",
    "sensitivity_gain_0p95_bandwidth_khz": "9.16429",
    "sensitivity_parasitic_5pct_bandwidth_khz": "9.77472", "mim_area_ff_um2": "2",
    "mim_perimeter_ff_um": "0.19", "mim_bias_um": "-0.025", "mim_spacing_um": "0.84",
}
PREVIOUS_UNITS = {
    "dc_gain_db": "0", "bandwidth_khz": "9.98341", "attenuation_30k_db": "36.8663",
    "passband_peak_db": "0", "irn_uv": "187", "section_b_f0_khz": "9.88322", "section_b_q": "1.39144",
    "noise_input_cs1_uv": "42.7492", "noise_share_cs1_xa_uv": "60.4565",
    "noise_sample_cs2_xa_uv": "43.9887", "noise_share_cs2_ya_uv": "47.9355",
    "noise_sample_cs3_ya_uv": "56.5477", "noise_share_cs3_xb_uv": "63.2223",
    "noise_sample_cs2_xb_uv": "76.3093", "noise_share_cs2_yb_uv": "100.948",
    "noise_sample_hold_uv": "45.2286",
}
BUILT = {"ci1_cs1": 3, "ci2_cs2": 8, "ci3_cs3": 12, "ci4_cs2": 2}


class Memory:
    def __init__(self, memory):
        self.memory = memory

    def section_block(self, section):
        index = [0, 1] if section == "a" else [2, 3]
        return self.memory[np.ix_(index, index)]


def companion(f0, q):
    pole = 2 * math.pi * f0 * complex(-1 / (2 * q), math.sqrt(1 - 1 / (4 * q * q)))
    z = cmath.exp(pole / FS)
    return np.array([[2 * z.real, -abs(z) ** 2], [1.0, 0.0]])


def closed_form_section(alpha1, alpha2):
    roots = np.roots([1.0, -(2 - alpha1 - alpha1 * alpha2), 1 - alpha1])
    if abs(roots[0].imag) > 0:
        p = FS * cmath.log(roots[0])
        return abs(p) / (2 * math.pi), abs(p) / (-2 * p.real)
    p1, p2 = FS * math.log(roots[0].real), FS * math.log(roots[1].real)
    return math.sqrt(p1 * p2) / (2 * math.pi), math.sqrt(p1 * p2) / -(p1 + p2)


def section_model(alpha1, alpha2):
    ratios = dict(solved)
    ratios["ci1_cs1"], ratios["ci2_cs2"] = 1 / alpha1 - 1, 1 / alpha2 - 1
    return study.PeriodModel(study.capacitors(ratios, CS), 1.0, 0.0)


# the earlier units without Csw
unit = 133.333e-15
earlier = study.PeriodModel(study.capacitors(study.units_to_ratios(BUILT, (3, 3, 3)), 3 * unit),
                            1.0, 0.0, 3 * unit)
earlier_figures = study.response_figures(earlier)
budget = study.noise_budget(earlier, 1.0)
earlier_figures["irn_uv"] = math.sqrt(sum(value ** 2 for value in budget.values())) * 1e6
for name, value in budget.items():
    earlier_figures[f"noise_{name}_uv"] = value * 1e6
earlier_poles = study.section_poles(earlier)
earlier_figures["section_b_f0_khz"] = earlier_poles["b"][0] / 1e3
earlier_figures["section_b_q"] = earlier_poles["b"][1]
mismatch = {name: study.format_value(earlier_figures[name]) for name in PREVIOUS_UNITS
            if study.format_value(earlier_figures[name]) != PREVIOUS_UNITS[name]}
check("switched_zero_earlier_units_match_previous_figures", not mismatch, str(mismatch))
releases = [budget[name] for name in ("release_b1_xa", "release_b2_ya", "release_b1_xb", "release_b2_yb")]
check("switched_zero_release_noise_is_zero", all(value == 0 for value in releases), str(releases))
check("earlier_units_section_a_has_real_poles",
      math.isfinite(earlier_poles["a"][0]) and earlier_poles["a"][1] < 0.5, str(earlier_poles["a"]))

# charge shares with Csw, by hand
switched, parasitic, gain = 0.02 * CS, 0.03 * CS, 0.98
caps = study.capacitors(solved, CS)
events = {name: (matrix, noise, variance)
          for name, matrix, noise, variance in study.period_events(caps, gain, parasitic, CS, switched)}
state = np.zeros(len(study.STATES))
state[[study.YA, study.IN2, study.XA, study.IN1, study.LOWER1]] = (0.3, 0.8, 0.1, -0.2, 0.45)
after = events["join_b2_ya"][0] @ state
node_y = caps["ci2"] + parasitic
node_x = caps["ci1"] + parasitic
shared = (node_y * 0.3 + switched * 0.8) / (node_y + switched)
follower = 0.1 + caps["ci1"] / node_x * (gain * shared - 0.45)
charge_before = node_x * 0.1 - caps["ci1"] * 0.45
charge_after = node_x * after[study.XA] - caps["ci1"] * after[study.LOWER1]
check("switched_join_matches_hand_share",
      abs(after[study.YA] - shared) < 1e-12 and abs(after[study.IN2] - shared) < 1e-12
      and abs(after[study.LOWER1] - gain * shared) < 1e-12 and abs(after[study.XA] - follower) < 1e-12
      and abs(after[study.IN1] + 0.2) < 1e-12,
      f"YA {after[study.YA]:.9f} against {shared:.9f}, XA {after[study.XA]:.9f} against {follower:.9f}")
check("switched_join_conserves_xa_charge", abs(charge_after - charge_before) < 1e-12 * CS,
      f"{charge_before:.6g} C against {charge_after:.6g} C")
state = np.zeros(len(study.STATES))
state[[study.CS2, study.YA, study.IN2, study.XA, study.IN1, study.LOWER1]] = (0.6, 0.2, 0.2, 0.1, 0.1, gain * 0.2)
after = events["share_cs2_ya"][0] @ state
total = caps["cs2"] + node_y + switched
shared = (caps["cs2"] * 0.6 + (node_y + switched) * 0.2) / total
follower = 0.1 + caps["ci1"] / (node_x + switched) * gain * (shared - 0.2)
check("switched_share_matches_hand_share",
      max(abs(after[study.CS2] - shared), abs(after[study.YA] - shared), abs(after[study.IN2] - shared),
          abs(after[study.XA] - follower), abs(after[study.IN1] - follower)) < 1e-12,
      f"YA {after[study.YA]:.9f} against {shared:.9f}, XA {after[study.XA]:.9f} against {follower:.9f}")

# a released buffer input leaves kT/(Csw in series with the node) across its switch
pair = []
study.join(pair, "join", study.IN2, study.YA, switched, node_y)
study.release(pair, "release", study.IN2, study.YA, switched, node_y)
difference = np.zeros(len(study.STATES))
difference[study.IN2], difference[study.YA] = 1.0, -1.0
covariance = np.zeros((len(study.STATES), len(study.STATES)))
for _ in range(50):
    covariance = pair[0][1] @ covariance @ pair[0][1].T + pair[1][3] * np.outer(pair[1][2], pair[1][2])
series = switched * node_y / (switched + node_y)
in_kt = difference @ covariance @ difference * series / KT
check("release_noise_matches_kt_over_series_c", abs(in_kt - 1) < 1e-9, f"{in_kt:.9f} kT/C")

# poles of the whole period matrix
model = study.PeriodModel(study.capacitors(solved, CS), 0.98, 0.03 * CS, switched=0.06 * CS)
full = np.linalg.eigvals(model.period)
largest = full[np.argsort(-np.abs(full))]
reduced = np.linalg.eigvals(model.memory)
gap = max(min(abs(value - largest[:4])) for value in reduced)
check("period_matrix_poles_match_reduced_matrix", gap < 1e-9 and np.max(np.abs(largest[4:])) < 1e-6,
      f"largest difference {gap:.3g}, other eigenvalues up to {np.max(np.abs(largest[4:])):.3g}")
check("switched_charge_keeps_unit_dc_gain",
      abs(study.response_figures(study.PeriodModel(study.capacitors(solved, CS), 1.0, 0.03 * CS,
                                                    switched=0.05 * CS))["dc_gain_db"]) < 1e-9)

# section f0 and Q
alpha1 = 0.3
coincident = (2 - alpha1 - 2 * math.sqrt(1 - alpha1)) / alpha1
f0, q = study.section_poles(section_model(alpha1, coincident))["a"]
expected = -FS * math.log(math.sqrt(1 - alpha1)) / (2 * math.pi)
check("section_coincident_poles_q_0p5", abs(q - 0.5) < 1e-9 and abs(f0 / expected - 1) < 1e-9,
      f"f0 {f0:.6f} Hz against {expected:.6f} Hz, Q {q:.12f}")
hand_f0, hand_q = closed_form_section(alpha1, 0.5 * coincident)
f0, q = study.section_poles(section_model(alpha1, 0.5 * coincident))["a"]
check("section_real_poles_match_closed_form",
      hand_q < 0.5 and abs(q / hand_q - 1) < 1e-9 and abs(f0 / hand_f0 - 1) < 1e-9,
      f"f0 {f0:.6f} Hz against {hand_f0:.6f} Hz, Q {q:.9f} against {hand_q:.9f}")
paper = study.section_poles(study.PeriodModel(study.capacitors(study.PAPER_RATIOS, CS), 1.0, 0.0))
hand = (closed_form_section(1 / (1 + 1.33), 1 / (1 + 5.0)), closed_form_section(1 / (1 + 3.58), 1 / (1 + 1.5)))
check("section_complex_poles_match_closed_form",
      all(abs(paper[name][k] / hand[index][k] - 1) < 1e-9 for index, name in enumerate("ab") for k in (0, 1))
      and all(hand[index][1] > 0.5 for index in (0, 1)), f"{paper} against {hand}")
first, second = companion(9e3, 0.7), companion(12e3, 2.0)
for label, coupling in (("uncoupled", 0.0), ("coupled", 0.02)):
    for order, (upper, lower, top) in enumerate(((first, second, "low_q"), (second, first, "high_q"))):
        memory = np.zeros((4, 4))
        memory[:2, :2], memory[2:, 2:] = upper, lower
        memory[:2, 2:] = coupling
        memory[2:, :2] = coupling
        poles = study.section_poles(Memory(memory))
        wanted = (9e3, 0.7, 12e3, 2.0) if order == 0 else (12e3, 2.0, 9e3, 0.7)
        tolerance = 1e-9 if coupling == 0 else 0.05
        got = (poles["a"][0], poles["a"][1], poles["b"][0], poles["b"][1])
        check(f"section_assignment_{label}_{top}_block_on_top",
              all(abs(value / target - 1) < tolerance for value, target in zip(got, wanted)),
              f"{got} against {wanted}")

# coupled solve
ratios_1pct = study.solve_ratios(1.0, 0.0, CS, 0.01 * CS)
poles = study.section_poles(study.PeriodModel(study.capacitors(ratios_1pct, CS), 1.0, 0.0,
                                              switched=0.01 * CS))
check("switched_1pct_solve_places_poles",
      all(abs(poles[name][0] / F0 - 1) < 1e-6 for name in "ab")
      and abs(poles["a"][1] / q_a - 1) < 1e-6 and abs(poles["b"][1] / q_b - 1) < 1e-6, str(poles))
try:
    study.solve_ratios(1.0, 0.0, CS, 0.10 * CS)
    check("switched_10pct_solve_fails", False, "solved")
except study.StudyError as error:
    check("switched_10pct_solve_fails", "four poles" in str(error), str(error))

bandwidths = [study.response_figures(study.PeriodModel(study.capacitors(solved, CS), 1.0, 0.0,
                                                       switched=share_of * CS))["bandwidth_khz"]
              for share_of in (0.0, 0.01, 0.10)]
check("bandwidth_falls_with_switched_0_1_10pct", bandwidths[0] > bandwidths[1] > bandwidths[2],
      str(bandwidths))

# choice among roundings
check("choose_fewer_units_first_order", study.choose([120, 122], [0.3, 0.1]) == 0)
check("choose_fewer_units_second_order", study.choose([122, 120], [0.1, 0.3]) == 1)
check("choose_smaller_error_first_order", study.choose([120, 120], [0.1, 0.3]) == 0)
check("choose_smaller_error_second_order", study.choose([120, 120], [0.3, 0.1]) == 1)

with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "ratio_study.rst")
    default = run("--report", path)
    values = figures(default.stdout)
    required = ("eq3_ci1_cs1", "eq4_ci2_cs2", "paper_ci3_cs3", "units_ci1", "units_ci2_differential",
                "units_ci3", "units_ci4_differential", "dc_gain_db", "bandwidth_khz",
                "attenuation_30k_db", "irn_uv", "total_capacitance_pf", "mim_area_um2")
    check("cli_default_runs", default.returncode == 0 and all(name in values for name in required),
          default.stderr.strip() or "missing figures")
    counts = (values.get("units_ci2_differential", "1"), values.get("units_ci4_differential", "1"))
    check("cli_rounded_counts_even", all(int(count) % 2 == 0 for count in counts), str(counts))
    check("cli_default_bandwidth_in_range", 9.0 < float(values.get("bandwidth_khz", "0")) < 11.0,
          values.get("bandwidth_khz"))
    text = open(path).read() if os.path.exists(path) else ""
    head = "\n".join(text.splitlines()[:3])
    check("report_names_generator_and_command",
          "design/ratio_study.py" in head and "--report" in head, head)
    check("report_cites_paper_sections",
          "Recycling SC-Buffer Biquad" in text and "Section III.A" in text and "Section V" in text)
    mismatch = {name: values.get(name) for name, value in PREVIOUS_FIGURES.items() if values.get(name) != value}
    check("cli_switched_zero_matches_previous_figures", values.get("switched_ff") == "0" and not mismatch,
          str(mismatch))
    flat = [values.get(f"spread_{corner}_{mim}_bandwidth_khz") for corner, mim in study.SPREAD]
    check("cli_spread_flat_without_switched_charge",
          all(value == values.get("bandwidth_khz") for value in flat), str(flat))

    path6 = os.path.join(folder, "ratio_study_6ff.rst")
    result = run("--switched-ff", "6", "--report", path6)
    values = figures(result.stdout)
    check("cli_switched_6ff_runs", result.returncode == 0 and "units_total" in values,
          result.stderr.strip() or "missing figures")
    number = {name: float(value) for name, value in values.items()}
    counts = {name: int(values.get(key, "0")) for name, key in
              (("ci1_cs1", "units_ci1"), ("ci2_cs2", "units_ci2_differential"), ("ci3_cs3", "units_ci3"),
               ("ci4_cs2", "units_ci4_differential"))}
    per_cs = tuple(int(values.get(f"units_cs{k}", "1")) for k in (1, 2, 3))
    rebuilt = study.PeriodModel(study.capacitors(study.units_to_ratios(counts, per_cs),
                                                 tuple(n * number.get("unit_ff", 0) * 1e-15 for n in per_cs)),
                                1.0, 0.0, switched=6e-15)
    poles = study.section_poles(rebuilt)
    within = (abs(poles["a"][0] / F0 - 1) <= 0.02 and abs(poles["b"][0] / F0 - 1) <= 0.02
              and abs(poles["a"][1] / q_a - 1) <= 0.03 and abs(poles["b"][1] / q_b - 1) <= 0.03)
    printed = all(values.get(f"rounded_section_{name}_f0_khz") == study.format_value(poles[name][0] / 1e3)
                  and values.get(f"rounded_section_{name}_q") == study.format_value(poles[name][1])
                  for name in "ab")
    check("cli_rounding_meets_f0_and_q_bands", within and printed, f"{poles} from {counts} and {per_cs}")
    check("cli_rounding_even_differential",
          int(values.get("units_ci2_differential", "1")) % 2 == 0
          and int(values.get("units_ci4_differential", "1")) % 2 == 0,
          f"{values.get('units_ci2_differential')} and {values.get('units_ci4_differential')}")
    check("cli_capacitors_within_bands",
          300 <= number.get("cs1_ff", 0) <= 500 and all(300 <= number.get(name, 0) <= 420
                                                         for name in ("cs2_ff", "cs3_ff", "hold_ff"))
          and values.get("units_hold") == values.get("units_cs3"),
          str({name: values.get(name) for name in ("cs1_ff", "cs2_ff", "cs3_ff", "hold_ff")}))
    counted = (2 * sum(int(values.get(name, "0")) for name in ("units_cs1", "units_cs2", "units_cs3",
                                                               "units_hold", "units_ci1", "units_ci3"))
               + int(values.get("units_ci2_differential", "0")) + int(values.get("units_ci4_differential", "0")))
    check("cli_total_units_counted", str(counted) == values.get("units_total") == values.get("unit_count"),
          f"{counted} against {values.get('units_total')}")
    unit_value = number.get("unit_ff", 0)
    check("cli_unit_in_search_range", 50 <= unit_value <= 200
          and all(abs(number.get(f"{name}_ff", 0) - number.get(f"units_{name}", 0) * unit_value) < 1e-6
                  for name in ("cs1", "cs2", "cs3", "hold")), str(unit_value))
    check("cli_switched_corner_defaults",
          values.get("switched_slow_ff") == "5.28" and values.get("switched_fast_ff") == "6.72",
          f"{values.get('switched_slow_ff')} and {values.get('switched_fast_ff')}")
    names_spread = [f"spread_{corner}_{mim}_{figure}" for corner, mim in study.SPREAD
                    for figure in ("bandwidth_khz", "attenuation_30k_db")]
    check("cli_spread_figures_printed", all(name in values for name in names_spread),
          str([name for name in names_spread if name not in values]))
    check("cli_spread_specification_corners_ordered",
          number.get("spread_slow_cold_high_bandwidth_khz", 0)
          > number.get("bandwidth_khz", 0) > number.get("spread_fast_hot_low_bandwidth_khz", 99),
          str([values.get(name) for name in ("spread_slow_cold_high_bandwidth_khz", "bandwidth_khz",
                                             "spread_fast_hot_low_bandwidth_khz")]))
    check("cli_sensitivity_falls_with_switched",
          number.get("sensitivity_ideal_bandwidth_khz", 0) > number.get("sensitivity_switched_1pct_bandwidth_khz", 0)
          > number.get("sensitivity_switched_10pct_bandwidth_khz", 99),
          str([values.get(f"sensitivity_{key}_bandwidth_khz") for key in ("ideal", "switched_1pct",
                                                                           "switched_10pct")]))
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "ngspice", "r+c")
    side = None
    corners_ok = []
    for corner in ("typical", "low", "high"):
        text = open(os.path.join(kit, f"res_{corner}__cap_{corner}__lin.spice")).read()
        area = float(re.search(r"camimc\s*=\s*([-+0-9.eE]+)", text).group(1)) * 1e15
        perimeter = float(re.search(r"cpmimc\s*=\s*([-+0-9.eE]+)", text).group(1)) * 1e15
        if side is None:
            side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * unit_value)) / (2 * area)
        scale = (area * side * side + 4 * perimeter * side) / unit_value
        corners_ok.append(abs(number.get(f"mim_{corner}_area_ff_um2", 0) - area) < 1e-9
                          and abs(number.get(f"mim_{corner}_perimeter_ff_um", 0) - perimeter) < 1e-9
                          and abs(number.get(f"mim_{corner}_unit_scale", 0) / scale - 1) < 1e-5)
    check("cli_mim_corners_match_kit", all(corners_ok), str(corners_ok))
    text = open(path6).read() if os.path.exists(path6) else ""
    check("report_describes_switched_model",
          "--switched-ff 6" in "\n".join(text.splitlines()[:3]) and "Corner spread" in text
          and "Section poles" in text and "leaves out the input capacitance" not in text
          and "B2 input released from YA" in text)

result = run("--switched-ff", "6", "--unit-ff", "64", "--switched-slow-ff", "4", "--switched-fast-ff", "9")
values = figures(result.stdout)
number = {name: float(value) for name, value in values.items()}
check("cli_unit_fixed_and_corner_values_taken",
      result.returncode == 0 and values.get("unit_ff") == "64" and values.get("switched_slow_ff") == "4"
      and values.get("switched_fast_ff") == "9"
      and number.get("spread_slow_cold_typical_bandwidth_khz", 0) > number.get("bandwidth_khz", 0)
      > number.get("spread_fast_hot_typical_bandwidth_khz", 99), result.stderr.strip() or str(values.get("unit_ff")))
result = run("--units-per-cs", "8", "--switched-ff", "0", "--switched-slow-ff", "0", "--switched-fast-ff", "0")
values = figures(result.stdout)
check("cli_units_per_cs_fixed_and_switched_zero_runs",
      result.returncode == 0 and all(values.get(f"units_cs{k}") == "8" for k in (1, 2, 3)),
      result.stderr.strip() or str([values.get(f"units_cs{k}") for k in (1, 2, 3)]))

highest = run("--gain", "1.05")
check("cli_gain_1p05_runs", highest.returncode == 0 and "bandwidth_khz = " in highest.stdout,
      highest.stderr.strip())
for name, arguments in (
    ("cli_gain_1p051_fails", ("--gain", "1.051")),
    ("cli_gain_0p499_fails", ("--gain", "0.499")),
    ("cli_parasitic_negative_fails", ("--parasitic-ff", "-0.001")),
    ("cli_units_per_cs_0_fails", ("--units-per-cs", "0")),
    ("cli_unit_zero_fails", ("--unit-ff", "0")),
    ("cli_unit_negative_fails", ("--unit-ff", "-500")),
    ("cli_gain_garbled_fails", ("--gain", "abc")),
    ("cli_gain_nan_fails", ("--gain", "nan")),
    ("cli_negative_capacitance_fails", ("--parasitic-ff", "1300")),
    ("cli_unreachable_q_fails", ("--gain", "0.5")),
    ("cli_switched_negative_fails", ("--switched-ff", "-0.001")),
    ("cli_switched_garbled_fails", ("--switched-ff", "abc")),
    ("cli_switched_nan_fails", ("--switched-ff", "nan")),
    ("cli_switched_slow_negative_fails", ("--switched-slow-ff", "-0.001")),
    ("cli_switched_slow_garbled_fails", ("--switched-slow-ff", "6fF")),
    ("cli_switched_slow_nan_fails", ("--switched-slow-ff", "nan")),
    ("cli_switched_fast_negative_fails", ("--switched-fast-ff", "-0.001")),
    ("cli_switched_fast_garbled_fails", ("--switched-fast-ff", "")),
    ("cli_switched_fast_nan_fails", ("--switched-fast-ff", "nan")),
    ("cli_units_per_cs_garbled_fails", ("--units-per-cs", "2.5")),
    ("cli_unit_without_cs_count_fails", ("--unit-ff", "250")),
    ("cli_unit_missing_bands_fails", ("--unit-ff", "400")),
    ("cli_previous_units_miss_bands_fails", ("--unit-ff", "133.333", "--units-per-cs", "3")),
    ("cli_hold_outside_band_fails", ("--hold-ff", "430")),
):
    result = run(*arguments)
    check(name, result.returncode != 0 and result.stderr.strip() and "bandwidth_khz" not in result.stdout,
          f"exit {result.returncode}, stderr {result.stderr.strip()!r}")

# the sizes file holds the units of the committed report's command
report_path = os.path.join(ROOT, "doc", "ratio_study.rst")
command = open(report_path).read().splitlines()[1].split() if os.path.exists(report_path) else []
arguments = command[2:]
if "--report" in arguments:
    at = arguments.index("--report")
    arguments = arguments[:at] + arguments[at + 2:]
committed = run(*arguments) if command[:2] == ["python3", "design/ratio_study.py"] else None
committed_values = figures(committed.stdout) if committed and committed.returncode == 0 else {}
dump = subprocess.run(["tclsh"], input=f"source {os.path.join(ROOT, 'design', 'sizes.tcl')}\n"
                      "puts [dict get $capacitors count]\nputs [dict get $capacitors unit]\n",
                      capture_output=True, text=True, timeout=60)
drawn = dump.stdout.split("\n")
counts = dict(zip(drawn[0].split()[::2], drawn[0].split()[1::2])) if dump.returncode == 0 else {}
unit = dict(zip(drawn[1].split()[::2], drawn[1].split()[1::2])) if dump.returncode == 0 else {}
pairs = {"cs1": "units_cs1", "cs2": "units_cs2", "cs3": "units_cs3", "hold": "units_hold",
         "ci1": "units_ci1", "ci2": "units_ci2_differential", "ci3": "units_ci3",
         "ci4": "units_ci4_differential"}
check("sizes_counts_follow_report",
      bool(committed_values) and all(counts.get(name) == committed_values.get(figure)
                                     for name, figure in pairs.items()),
      f"sizes {counts}, study {[committed_values.get(figure) for figure in pairs.values()]}")
side = float(committed_values.get("unit_side_um", "nan"))
check("sizes_unit_follows_report",
      all(abs(float(unit.get(key, "nan")) - side) < 0.01 for key in ("w", "l")),
      f"sizes {unit}, study {side:.4f} um")

passed = sum(results)
failed = len(results) - passed
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
