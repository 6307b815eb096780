#!/usr/bin/env python3
import cmath
import importlib.util
import math
import os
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

for count in (1, 2, 3, 4, 6):
    units = study.round_units(solved, 1.0, 0.0, CS / count, count)
    check(f"rounding_even_differential_n{count}",
          units["ci2_cs2"] % 2 == 0 and units["ci4_cs2"] % 2 == 0 and units["ci2_cs2"] > 0
          and units["ci4_cs2"] > 0, str(units))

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
):
    result = run(*arguments)
    check(name, result.returncode != 0 and result.stderr.strip() and "bandwidth_khz" not in result.stdout,
          f"exit {result.returncode}, stderr {result.stderr.strip()!r}")

passed = sum(results)
failed = len(results) - passed
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
