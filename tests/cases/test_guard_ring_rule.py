#!/usr/bin/env python3
import importlib.util
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "rules", "guard_ring_check.py")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import guard_ring_cases as cases

spec = importlib.util.spec_from_file_location("guard_ring_check", SCRIPT)
rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule)

DISTANCE = rule.DEFAULT_DISTANCE
HALF = cases.TAP_WIDTH / 2
CLEAN = 2.0
results = []


def check(name, condition, detail=""):
    results.append(bool(condition))
    print(("PASS " if condition else "FAIL ") + name + ("" if condition else f": {detail}"))


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=120)


def summary(stdout):
    found = re.search(r"^guard_ring_check \S+: (\d+) gates checked .*, (\d+) failed, distance (\S+) um$",
                      stdout, re.MULTILINE)
    return (int(found.group(1)), int(found.group(2)), float(found.group(3))) if found else None


def passes(name, path, *arguments):
    result = run(path, *arguments)
    check(name, result.returncode == 0 and summary(result.stdout) == (1, 0, DISTANCE)
          and "VIOLATION" not in result.stdout,
          f"exit {result.returncode}, {result.stdout.strip()!r} {result.stderr.strip()!r}")


def fails(name, path, reason, *arguments, absent="(the closed ring is"):
    result = run(path, *arguments)
    lines = [line for line in result.stdout.splitlines() if line.startswith("VIOLATION ")]
    check(name, result.returncode == 1 and summary(result.stdout) is not None
          and summary(result.stdout)[:2] == (1, 1) and len(lines) == 1
          and "gate at (0.000, 0.000) um" in lines[0] and reason in lines[0]
          and (absent is None or absent not in lines[0]),
          f"exit {result.returncode}, {result.stdout.strip()!r} {result.stderr.strip()!r}")


def refuses(name, arguments, message):
    result = run(*arguments)
    check(name, result.returncode not in (0, 1) and message in result.stderr
          and summary(result.stdout) is None,
          f"exit {result.returncode}, {result.stdout.strip()!r} {result.stderr.strip()!r}")


# hole half size that puts the gate centre at the given distance from the ring
def ring_at(distance):
    return distance + HALF


with tempfile.TemporaryDirectory() as folder:
    def written(name, case):
        path = os.path.join(folder, f"{name}.gds")
        case.write(path)
        return path

    inside = ring_at(DISTANCE - 0.05)
    past = ring_at(DISTANCE + 0.05)

    # nfet on the substrate in a p+ ring, pfet in an n-well with an n+ ring on it
    for name, make, own, other in (("nfet", cases.nfet, "p", "n"), ("pfet", cases.pfet, "n", "p")):
        missing = f"no closed {own}+ tap ring"
        passes(f"{name}_clean", written(f"{name}_clean", make(CLEAN)))
        fails(f"{name}_ring_removed", written(f"{name}_removed", make(CLEAN, with_ring=False)), missing)
        fails(f"{name}_ring_gap", written(f"{name}_gap", make(CLEAN, with_gap=True)), missing)
        passes(f"{name}_ring_just_inside_distance", written(f"{name}_inside", make(inside)))
        fails(f"{name}_ring_just_past_distance", written(f"{name}_past", make(past)),
              f"{DISTANCE + 0.05:.2f} um, more than {DISTANCE:g} um")
        fails(f"{name}_ring_wrong_type", written(f"{name}_wrong", make(CLEAN, kind=other)),
              f"{missing} around it (the closed ring is {other}+)", absent=None)
    case = cases.nfet(CLEAN)
    case.shapes["licon"] &= cases.db.Region(cases.box(-1, -1, 1, 1))
    fails("nfet_ring_without_contacts", written("nfet_uncontacted", case), "no closed p+ tap ring")

    case = cases.pfet(CLEAN)
    case.shapes["nwell"] = cases.db.Region(cases.box(-CLEAN - 1, -CLEAN - 1, CLEAN - 1, CLEAN + 1))
    fails("pfet_ring_off_its_nwell", written("pfet_off_well", case), "no closed n+ tap ring")

    # nfet in an isolated p-well with both rings
    passes("isolated_clean", written("isolated_clean", cases.isolated(CLEAN)))
    fails("isolated_ring_removed", written("isolated_removed", cases.isolated(CLEAN, with_ring=False)),
          "no closed p+ tap ring around it")
    fails("isolated_ring_gap", written("isolated_gap", cases.isolated(CLEAN, with_gap=True)),
          "no closed p+ tap ring")
    passes("isolated_ring_just_inside_distance", written("isolated_inside", cases.isolated(inside)))
    fails("isolated_ring_just_past_distance", written("isolated_past", cases.isolated(past)),
          f"{DISTANCE + 0.05:.2f} um, more than {DISTANCE:g} um")
    fails("isolated_ring_wrong_type", written("isolated_wrong", cases.isolated(CLEAN, kind="n")),
          "no closed p+ tap ring around it (the closed ring is n+)", absent=None)
    fails("isolated_deep_tap_removed", written("isolated_deep_tap", cases.isolated(CLEAN, deep_tap=False)),
          "no closed n+ tap ring on the deep n-well edge ring")
    fails("isolated_deep_tap_gap", written("isolated_deep_gap", cases.isolated(CLEAN, deep_gap=True)),
          "no closed n+ tap ring on the deep n-well edge ring")
    fails("isolated_deep_well_removed",
          written("isolated_deep_well", cases.isolated(CLEAN, deep_tap=False, deep_well=False)),
          "no closed n-well ring around its isolated p-well")
    case = cases.isolated(CLEAN)
    case.shapes["dnwell"] = cases.db.Region(cases.box(-9, -9, 9, 9))
    fails("isolated_deep_edge_outside_well_ring", written("isolated_deep_edge", case),
          "does not cover the deep n-well edge")

    # distance option and cell choice
    path = written("nfet_far", cases.nfet(ring_at(7.0)))
    result = run(path, "--distance", "7.1")
    check("distance_option_widens", result.returncode == 0 and summary(result.stdout) == (1, 0, 7.1),
          result.stdout.strip() + result.stderr.strip())
    result = run(path, "--distance", "6.9")
    check("distance_option_narrows", result.returncode == 1 and "7.00 um, more than 6.9 um" in result.stdout,
          result.stdout.strip() + result.stderr.strip())
    path = os.path.join(folder, "named.gds")
    cases.nfet(CLEAN).write(path, cell="named_cell")
    passes("top_named", path, "--top", "named_cell")

    # inputs that leave nothing checked
    refuses("missing_file", [os.path.join(folder, "absent.gds")], "no such file")
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58 this is not a stream file \xff\xfe" * 20)
    refuses("garbled_file", [garbled], "not a readable layout")
    text = os.path.join(folder, "text.gds")
    with open(text, "w") as handle:
        handle.write("magic\ntech sky130A\n")
    refuses("text_file", [text], "not a GDSII stream file")
    truncated = written("truncated", cases.nfet(CLEAN))
    with open(truncated, "rb") as handle:
        content = handle.read()
    with open(truncated, "wb") as handle:
        handle.write(content[:len(content) // 2])
    refuses("truncated_file", [truncated], "not a readable layout")
    refuses("empty_file", [written("empty", cases.Case())], "no MOS gate")
    refuses("top_cell_absent", [written("nfet_top", cases.nfet(CLEAN)), "--top", "absent_cell"],
            "no cell named absent_cell")
    path = os.path.join(folder, "two_tops.gds")
    layout = cases.db.Layout()
    layout.read(written("first", cases.nfet(CLEAN)))
    layout.create_cell("second_top")
    layout.write(path)
    refuses("two_top_cells", [path], "2 top cells")
    refuses("no_gate", [written("ring_only", cases.ring_only())], "no MOS gate")
    refuses("distance_zero", [written("nfet_zero", cases.nfet(CLEAN)), "--distance", "0"],
            "--distance must be a positive")
    refuses("distance_nan", [written("nfet_nan", cases.nfet(CLEAN)), "--distance", "nan"],
            "--distance must be a positive")
    refuses("distance_garbled", [written("nfet_text", cases.nfet(CLEAN)), "--distance", "5um"],
            "invalid float value")

passed = sum(results)
failed = len(results) - passed
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
