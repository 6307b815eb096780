#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import textwrap
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPIED = ("signoff", "bench", "netlist", "design")
CONFIG = "signoff/biquad_lpf.toml"
BUFFER = "buffer"
SWITCHED = "buffer_switched"
DECK = "bench/buffer_switched.sp"
NETLIST = "netlist/buffer.spice"
CAPACITORS = "bench/core_capacitors.spice"
OUT = "build/trade"
DATA = "buffer_passes.txt"
RUN_TIMEOUT = 3600
MAX_JOBS = 3

PERIOD = 5e-6
GAP = 20e-9
MARGIN = 5e-9
SAMPLES = 200
DATA_COLUMNS = 10
HOLD_COLUMN = 9
AGREEMENT_DB = 0.05
ROUNDING_DB = -200.0

THD_ROW_DB = -50.0
PASS_BUDGET_DB = -64.0
SUPPLY_ROW_UA = 10.0
RING_UA = 1.5
SAMPLING_PF = 0.4
BIN_EDGE_UM = 0.75

PASSES = (
    ("b1_section_a", 1, 0, 1),
    ("b2_section_a", 2, 2, 3),
    ("b1_section_b", 3, 0, 1),
    ("b2_section_b", 4, 2, 4),
)
PASS_LABELS = ("B1 in A", "B2 in A", "B1 in B", "B2 in B")
SIDES = ("pair_a", "pair_b", "load_a", "load_b")
LOADS = ("cs1", "cs2", "cs3", "hold")

CORNERS = ("tt", "slow_cold", "fast_hot")
EXTREMES = ("slow_cold", "fast_hot")

# The first variant is the centre of the trade, and the knob of every other
# one is told from the fields it moves away from the centre. The point that
# the netlist holds is added, or marked, when the runs start.
# name, pair and load W (um), L (um), segments, tail fingers
VARIANTS = (
    ("centre", 0.8, 10.0, 1, 12),
    ("area_w0p42", 0.42, 5.25, 1, 12),
    ("area_w0p6", 0.6, 7.5, 1, 12),
    ("area_w0p96", 0.96, 12.0, 1, 12),
    ("length_l8", 0.8, 8.0, 1, 12),
    ("length_l9", 0.8, 9.0, 1, 12),
    ("length_l11", 0.8, 11.0, 1, 12),
    ("length_l12", 0.8, 12.0, 1, 12),
    ("tail_11", 0.8, 10.0, 1, 11),
    ("tail_13", 0.8, 10.0, 1, 13),
    ("tail_14", 0.8, 10.0, 1, 14),
    ("suggested", 0.42, 5.6, 1, 12),
    ("previous", 0.6, 16.0, 2, 12),
)
FIELDS = ("w", "l", "segments", "fingers")
KNOBS = (
    ("area", "Gate area", ("w", "l"), "W/L (µm)"),
    ("length", "Channel length", ("l",), "L (µm)"),
    ("tail", "Tail current", ("fingers",), "Tail fingers"),
)
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}
REFERENCE_WORDS = {"suggested": "point that the design review suggested",
                   "previous": "previous design"}


class TradeError(Exception):
    pass


def variant(entry):
    name, w, l, segments, fingers = entry
    return {"name": name, "w": w, "l": l, "segments": segments, "fingers": fingers,
            "corners": EXTREMES, "committed": False}


def same_point(one, other):
    return all(math.isclose(one[field], other[field]) for field in FIELDS)


def knob(entry, centre):
    moved = {field for field in FIELDS if not math.isclose(entry[field], centre[field])}
    if not moved:
        return None
    if moved == {"fingers"}:
        return "tail"
    if moved == {"l"}:
        return "length"
    if moved == {"w", "l"} and math.isclose(entry["w"] / entry["l"], centre["w"] / centre["l"]):
        return "area"
    return "reference"


def number(value):
    return f"{value:g}"


def devices(text):
    found = {}
    for line in text.split("\n"):
        match = re.match(r"X(pair|load)_([ab])(\d+) ", line)
        if not match:
            continue
        size = re.search(r"\bW=(\S+) L=(\S+)\s*$", line)
        if not size:
            raise TradeError(f"{NETLIST}: no W and L at the end of {line!r}")
        try:
            w, l = (float(value) for value in size.groups())
        except ValueError:
            raise TradeError(f"{NETLIST}: W and L of {line!r} are not numbers")
        key = f"{match.group(1)}_{match.group(2)}"
        found.setdefault(key, []).append((int(match.group(3)), w, l))
    missing = [key for key in SIDES if key not in found]
    if missing:
        raise TradeError(f"{NETLIST}: no X{missing[0]} device")
    counts = {len(found[key]) for key in SIDES}
    if len(counts) != 1:
        raise TradeError(f"{NETLIST}: the pair and load sides have "
                         f"{', '.join(str(len(found[key])) for key in SIDES)} segments")
    for key in SIDES:
        if sorted(index for index, _, _ in found[key]) != list(range(1, len(found[key]) + 1)):
            raise TradeError(f"{NETLIST}: the X{key} segments are not numbered from 1")
    return found


def committed_point(netlist):
    found = devices(netlist)
    sizes = {(w, l) for key in SIDES for _, w, l in found[key]}
    if len(sizes) != 1:
        raise TradeError(f"{NETLIST}: the pair and load segments differ in W or L")
    fingers = len(re.findall(r"^Xtail_\d+ ", netlist, re.M))
    if not fingers:
        raise TradeError(f"{NETLIST}: no Xtail_ device")
    w, l = sizes.pop()
    return {"w": w, "l": l, "segments": len(found["pair_a"]), "fingers": fingers}


def mark_committed(variants, point):
    for entry in variants:
        if same_point(entry, point):
            entry["corners"] = CORNERS
            entry["committed"] = True
            return
    variants.append(dict(point, name="committed", corners=CORNERS, committed=True))


def edit_netlist(text, w, l, segments, fingers):
    if segments < 1 or fingers < 1:
        raise TradeError(f"{segments} segments and {fingers} tail fingers, "
                         "expected at least one of each")
    devices(text)
    kept = []
    inserts = {}
    for line in text.split("\n"):
        match = re.match(r"X(pair|load)_([ab])\d+ ", line)
        if match:
            key = f"{match.group(1)}_{match.group(2)}"
            if key not in inserts:
                resized = re.sub(r"\bW=\S+ L=\S+\s*$", f"W={number(w)} L={number(l)}", line)
                inserts[key] = (len(kept), [
                    re.sub(r"^X(pair|load)_([ab])\d+", rf"X\g<1>_\g<2>{index}", resized)
                    for index in range(1, segments + 1)])
            continue
        if re.match(r"Xtail_\d+ ", line):
            if "tail" not in inserts:
                inserts["tail"] = (len(kept), [re.sub(r"^Xtail_\d+", f"Xtail_{index}", line)
                                               for index in range(1, fingers + 1)])
            continue
        if re.match(r"\* tail mirror, \d+ to 1$", line):
            line = f"* tail mirror, {fingers} to 1"
        kept.append(line)
    if "tail" not in inserts:
        raise TradeError(f"{NETLIST}: no Xtail_ device")

    # Groups are met in the order of their places, so they go in from the
    # last one back, which keeps the earlier places and, for groups that
    # share a place, their order.
    for at, lines in reversed(list(inserts.values())):
        kept[at:at] = lines
    return "\n".join(kept)


def saved_interval(deck):
    match = re.search(r"^tran\s+\S+\s+(\S+)\s+(\S+)", deck, re.M)
    if not match:
        raise TradeError(f"{DECK}: no tran line with a start time")
    stop, start = match.groups()
    return start, stop


def edit_deck(text):
    start, stop = saved_interval(text)
    measure = (f"meas tran supply avg i(VDD) from={start} to={stop}\n"
               "let supply_ua = -supply * 1e6\n"
               "print supply_ua\n")
    text, count = re.subn(r"^(tran\s.*\n)", lambda match: match.group(1) + measure, text,
                          count=1, flags=re.M)
    if count != 1:
        raise TradeError(f"{DECK}: no tran line")
    return text


def reference_ua(deck):
    match = re.search(r"\biref=\{([0-9.]+)u\*ibias_scale\}", deck)
    if not match:
        raise TradeError(f"{DECK}: cannot read the reference current iref")
    return float(match.group(1))


def mirror_device(netlist):
    sizes = {}
    for group in ("reference", "tail"):
        match = re.search(rf"^X{group}_\w+ .* W=(\S+) L=(\S+)\s*$", netlist, re.M)
        if not match:
            raise TradeError(f"{NETLIST}: no X{group}_ device with W and L")
        sizes[group] = tuple(float(value) for value in match.groups())
    return sizes


def sampling_units(capacitors):
    half = re.search(r"^\.subckt core_capacitors_half\b(.*?)^\.ends", capacitors, re.M | re.S)
    if not half:
        raise TradeError(f"{CAPACITORS}: no core_capacitors_half")
    counts = {}
    sizes = set()
    for name in LOADS:
        units = re.findall(rf"^X{name}_\d+ .* W=(\S+) L=(\S+)\s*$", half.group(1), re.M)
        if not units:
            raise TradeError(f"{CAPACITORS}: no units of {name}")
        counts[name] = len(units)
        sizes.update(units)
    if len(sizes) != 1:
        raise TradeError(f"{CAPACITORS}: the units differ in size")
    w, l = (float(value) for value in sizes.pop())
    return counts, w, l


def snapshot(source):
    for name in COPIED:
        shutil.copytree(os.path.join(ROOT, name), os.path.join(source, name))


def prepare(folder, source, entry):
    for name in COPIED:
        shutil.copytree(os.path.join(source, name), os.path.join(folder, name))
    path = os.path.join(folder, NETLIST)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(edit_netlist(text, entry["w"], entry["l"], entry["segments"],
                                  entry["fingers"]))
    path = os.path.join(folder, DECK)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(edit_deck(text))


def amplitudes(values):
    return 2.0 * np.abs(np.fft.rfft(values)) / len(values)


def thd_db(values, reference):
    power = float(np.sum(amplitudes(values)[2:10] ** 2))
    fundamental = amplitudes(reference)[1]
    if not fundamental > 0:
        raise TradeError("no fundamental in bin 1")
    if not power > 0:
        raise TradeError("no harmonics at all, which no simulation gives")
    thd = 10.0 * math.log10(power) - 20.0 * math.log10(fundamental)

    # Harmonics at the rounding level of the data mean a clean copy of the
    # input, not a simulated pass, so they fail instead of passing with room.
    if thd < ROUNDING_DB:
        raise TradeError(f"harmonics at {thd:.0f} dB, the rounding level of the data")
    return thd


def read_data(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TradeError(f"cannot read {path}: {error}")
    if data.shape[1] != DATA_COLUMNS or data.shape[0] < 2:
        raise TradeError(f"{path}: {data.shape[1]} columns in {data.shape[0]} lines, "
                         f"expected {DATA_COLUMNS}")
    if not np.all(np.isfinite(data)):
        raise TradeError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise TradeError(f"{path}: time goes back")
    start = math.floor(time[0] / PERIOD + 1e-9) * PERIOD
    if time[0] - start > 0.01 * PERIOD:
        raise TradeError(f"{path}: starts {time[0]:.4g} s, off a clock period")
    return time, data[:, 1::2], start


def phase_ends(start, phase):
    return start + np.arange(SAMPLES) * PERIOD + phase * PERIOD / 4 - GAP - MARGIN


def sample(time, values, times):
    if times[0] < time[0] or times[-1] > time[-1]:
        raise TradeError(f"samples from {times[0]:.4g} to {times[-1]:.4g} s lie outside the data")
    return np.interp(times, time, values)


def held_thd_db(time, columns, start):
    held = sample(time, columns[:, HOLD_COLUMN // 2], phase_ends(start, 4))
    return thd_db(held, held)


def pass_thd_db(time, columns, start, phase, source, target):
    times = phase_ends(start, phase)
    u = sample(time, columns[:, source], times)
    y = sample(time, columns[:, target], times)
    gain, offset = np.polyfit(u, y, 1)
    return thd_db(y - gain * u - offset, gain * u)


def parse_figures(stdout, bench, corner):
    figures = {}
    prefix = f"{bench} {corner}: "
    for line in stdout.splitlines():
        if not line.startswith(prefix):
            continue
        for field in line[len(prefix):].split(", "):
            name, equals, value = field.partition("=")
            if not equals:
                raise TradeError(f"signoff: {line[len(prefix):]}")
            try:
                figures[name] = float(value)
            except ValueError:
                raise TradeError(f"signoff: {name} = {value!r} is not a number")
    return figures


def parse_rows(stdout):
    rows = {}
    for match in re.finditer(r"^row (\w+), (\w+) on the schematic", stdout, re.M):
        rows[match.group(1)] = match.group(2)
    return rows


def needed(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise TradeError(f"{bench}: missing figures: " + ", ".join(missing))
    if not all(math.isfinite(figures[name]) for name in names):
        raise TradeError(f"{bench}: a figure is not finite")


def collect(folder, corner, completed):
    rows = parse_rows(completed.stdout)
    odd = sorted(name for name, verdict in rows.items() if verdict not in ("met", "missed"))
    if "buffer_thd" not in rows or odd:
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-3:]
        raise TradeError(f"signoff exit {completed.returncode}: " + " | ".join(tail))
    missed = sorted(name for name, verdict in rows.items() if verdict == "missed")
    if completed.returncode != (1 if missed else 0):
        raise TradeError(f"signoff exit {completed.returncode} with "
                         f"{len(missed)} rows missed")

    switched = parse_figures(completed.stdout, SWITCHED, corner)
    needed(switched, ["thd_db", "supply_ua"] + [f"thd_{name}_db" for name, *_ in PASSES],
           SWITCHED)
    buffer = parse_figures(completed.stdout, BUFFER, corner)
    needed(buffer, ["input_cap_ff", "out_cm_v"], BUFFER)

    path = os.path.join(folder, OUT, "spec", SWITCHED, corner, DATA)
    time, columns, start = read_data(path)

    # The passes are measured again from the same file, so the sampling of
    # the held output is the post script's own.
    for name, phase, source, target in PASSES:
        again = pass_thd_db(time, columns, start, phase, source, target)
        if abs(again - switched[f"thd_{name}_db"]) > AGREEMENT_DB:
            raise TradeError(f"thd_{name}_db is {switched[f'thd_{name}_db']} from the post "
                             f"script and {again:.2f} from {DATA}")
    return {
        "thd_db": switched["thd_db"],
        "passes": [switched[f"thd_{name}_db"] for name, *_ in PASSES],
        "held_thd_db": held_thd_db(time, columns, start),
        "supply_ua": switched["supply_ua"],
        "input_cap_ff": buffer["input_cap_ff"],
        "out_cm_v": buffer["out_cm_v"],
        "missed": missed,
    }


def simulate(entry, corner, scratch, source, attempts, keep):
    failures = []
    for attempt in range(1, attempts + 1):
        folder = os.path.join(scratch, f"{entry['name']}.{corner}.{attempt}")
        started = time.monotonic()

        # One core and no mismatch samples, so each run is one ngspice at a
        # time and --jobs bounds the simulations on the machine.
        try:
            prepare(folder, source, entry)
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            completed = subprocess.run(
                ["signoff", "sim", CONFIG, BUFFER, SWITCHED, "--schematic", "--corner", corner,
                 "--samples", "0", "-j", "1", "--out", OUT],
                cwd=folder, env=environment, capture_output=True, text=True,
                timeout=RUN_TIMEOUT)
            result = collect(folder, corner, completed)
        except (TradeError, OSError, subprocess.TimeoutExpired) as error:
            failures.append(f"attempt {attempt}: {error}")
            continue
        result["attempts"] = attempt
        result["failures"] = failures
        result["seconds"] = time.monotonic() - started
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)
        return result
    raise TradeError(f"{entry['name']} at {corner} failed; " + "; ".join(failures))


def trade(variants, jobs, attempts, scratch, source, keep):
    runs = [(entry, corner) for entry in variants for corner in entry["corners"]]
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, entry, corner, scratch, source, attempts, keep):
                   (entry, corner) for entry, corner in runs}
        for future in concurrent.futures.as_completed(futures):
            entry, corner = futures[future]
            try:
                result = future.result()
            except TradeError as error:
                failures.append(str(error))
                print(f"{entry['name']} {corner}: FAILED, {error}", flush=True)
                continue
            results[(entry["name"], corner)] = result
            retried = f", after {result['attempts'] - 1} failed" if result["attempts"] > 1 else ""
            print(f"{entry['name']} {corner}: thd_db = {result['thd_db']:.2f}, "
                  f"held_thd_db = {result['held_thd_db']:.2f}, "
                  f"supply_ua = {result['supply_ua']:.3f}, "
                  f"input_cap_ff = {result['input_cap_ff']:.2f}, "
                  f"out_cm_v = {result['out_cm_v']:.3f} "
                  f"({result['seconds']:.0f} s{retried})", flush=True)
    return results, failures


def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        text.append(" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def decibels(value):
    return f"{value:.1f}"


def microamperes(value):
    return f"{value:.2f}"


def femtofarads(value):
    return f"{value:.1f}"


def milliseconds(text):
    scales = {"": 1e3, "m": 1.0, "u": 1e-3, "n": 1e-6}
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(m|u|n)?s?", text.lower())
    if not match:
        raise TradeError(f"{DECK}: cannot read the time {text!r}")
    return number(float(match.group(1)) * scales[match.group(2) or ""])


def share(capacitance_ff):
    return f"{100.0 * capacitance_ff / (SAMPLING_PF * 1000.0):.1f}%"


def device(entry):
    size = f"{number(entry['w'])}/{number(entry['l'])}"
    return size if entry["segments"] == 1 else f"{entry['segments']} × {size}"


def label(entry, fields):
    text = "/".join(number(entry[field]) for field in fields)
    marks = [mark for mark, flag in (("centre", entry["name"] == "centre"),
                                     ("committed", entry["committed"])) if flag]
    return text + (f" ({', '.join(marks)})" if marks else "")


def figure_cells(result):
    return [decibels(result["thd_db"]), decibels(result["held_thd_db"]),
            microamperes(result["supply_ua"]), microamperes(result["supply_ua"] + RING_UA),
            femtofarads(result["input_cap_ff"]), f"{result['out_cm_v']:.3f}"]


FIGURE_HEADER = ["Worst pass (dB)", "Held output (dB)", "Supply (µA)", "With ring (µA)",
                 "Input C (fF)", "Output CM (V)"]


def members(variants, name):
    centre = variants[0]
    fields = next(fields for knob_name, _, fields, _ in KNOBS if knob_name == name)
    picked = [entry for entry in variants if knob(entry, centre) in (None, name)]
    return sorted(picked, key=lambda entry: [entry[field] for field in fields]), fields


def references(variants):
    centre = variants[0]
    return [entry for entry in variants
            if knob(entry, centre) == "reference" and not entry["committed"]]


def knob_table(entries, fields, results, heading):
    rows = []
    for entry in entries:
        for corner in EXTREMES:
            rows.append([label(entry, fields), corner]
                        + figure_cells(results[(entry["name"], corner)]))
    return table([heading, "Corner"] + FIGURE_HEADER, rows)


def worst_of(results, entry, key):
    return max((results[(entry["name"], corner)][key], corner) for corner in entry["corners"])


def segments_words(entry):
    count = COUNTS.get(entry["segments"], str(entry["segments"]))
    return f"{count} segment{'s' if entry['segments'] > 1 else ''}"


def describe(entry):
    return (f"{segments_words(entry)} of W = {number(entry['w'])} µm and "
            f"L = {number(entry['l'])} µm, {entry['fingers']} tail fingers")


def against(value, limit, unit):
    if value <= limit:
        return f"{abs(limit - value):.1f} {unit} inside"
    return f"{abs(value - limit):.1f} {unit} outside"


def point_sentences(results, entry, title):
    held, held_corner = worst_of(results, entry, "held_thd_db")
    passes, pass_corner = worst_of(results, entry, "thd_db")
    supply, supply_corner = worst_of(results, entry, "supply_ua")
    capacitance, capacitance_corner = worst_of(results, entry, "input_cap_ff")
    total = supply + RING_UA
    text = (f"For the {title} ({describe(entry)}) the held output is at worst "
            f"{decibels(held)} dB at {held_corner}, {against(held, THD_ROW_DB, 'dB')} the "
            f"THD row. Its worst pass is {decibels(passes)} dB at {pass_corner}, "
            f"{against(passes, PASS_BUDGET_DB, 'dB')} the pass budget. With the ring the supply "
            f"reaches {microamperes(total)} µA at {supply_corner}, "
            f"{against(total, SUPPLY_ROW_UA, 'µA')} the supply row. ")
    if "tt" in entry["corners"]:
        typical = results[(entry["name"], "tt")]["input_cap_ff"]
        text += (f"Each input carries {femtofarads(typical)} fF at tt, {share(typical)} of a "
                 f"{number(SAMPLING_PF)} pF Cs, and at most {femtofarads(capacitance)} fF "
                 f"({share(capacitance)}) at {capacitance_corner}.")
    else:
        text += (f"Each input carries at most {femtofarads(capacitance)} fF at "
                 f"{capacitance_corner}, {share(capacitance)} of a {number(SAMPLING_PF)} pF Cs.")
    return text


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def worst_held(results, entry):
    return worst_of(results, entry, "held_thd_db")[0]


def worst_pass(results, entry):
    return worst_of(results, entry, "thd_db")[0]


def total_supply(results, entry):
    return worst_of(results, entry, "supply_ua")[0] + RING_UA


def largest_capacitance(results, entry):
    return worst_of(results, entry, "input_cap_ff")[0]


def knob_summary(results, entries, fields, lead, unit):
    values = listed([label(entry, fields).split(" ")[0] for entry in entries])
    held = listed([decibels(worst_held(results, entry)) for entry in entries])
    passes = listed([decibels(worst_pass(results, entry)) for entry in entries])
    supply = listed([microamperes(total_supply(results, entry)) for entry in entries])
    capacitance = listed([femtofarads(largest_capacitance(results, entry))
                          for entry in entries])
    return (f"{lead} {values}{unit}, the held output at its worse corner is {held} dB, "
            f"the worst pass {passes} dB, the supply with the ring {supply} µA and the "
            f"input capacitance at its larger corner {capacitance} fF.")


def tail_paragraph(variants, results, committed):
    entries, fields = members(variants, "tail")
    text = knob_summary(results, entries, fields, "For tail counts of", " fingers")
    fingers = np.array([entry["fingers"] for entry in entries], dtype=float)
    supply = np.array([results[(entry["name"], "fast_hot")]["supply_ua"] for entry in entries])
    slope = np.polyfit(fingers, supply, 1)[0]
    fits = [str(entry["fingers"]) for entry in entries
            if results[(entry["name"], "fast_hot")]["supply_ua"] + RING_UA <= SUPPLY_ROW_UA]
    if len(fits) == len(entries):
        fitting = "every count run keeps"
    elif fits:
        fitting = f"of the counts run only {listed(fits)} fingers keep"
    else:
        fitting = "no count run keeps"
    spare = SUPPLY_ROW_UA - total_supply(results, committed)
    if spare < 0:
        left = f"is {microamperes(-spare)} µA over the row."
    else:
        room = math.floor(spare / slope) if slope > 0 else 0
        left = (f"leaves {microamperes(spare)} µA of the row, "
                + ("less than one more finger costs." if room < 1 else
                   "room for one more finger." if room == 1 else
                   f"room for {room} more fingers."))
    return (f"{text} One more tail finger in each buffer adds about {microamperes(slope)} µA "
            f"at fast_hot, and {fitting} the supply with the ring inside "
            f"{number(SUPPLY_ROW_UA)} µA. The committed point {left}")


def bin_paragraph(variants, results):
    fingers = variants[0]["fingers"]
    single = [entry for entry in variants
              if entry["segments"] == 1 and entry["fingers"] == fingers]
    narrow = [entry for entry in single if entry["w"] < BIN_EDGE_UM]
    wide = [entry for entry in single if entry["w"] >= BIN_EDGE_UM]
    if not narrow or not wide:
        return None

    def spread(entries):
        values = [results[(entry["name"], "fast_hot")]["thd_db"] for entry in entries]
        inside = sum(1 for value in values if value <= PASS_BUDGET_DB)
        sizes = listed(dict.fromkeys(device(entry) for entry in entries))
        count = (f"{inside} of these {len(values)} runs" if inside
                 else f"none of these {len(values)}")
        return (f"({sizes}) the worst pass at fast_hot is {decibels(max(values))} to "
                f"{decibels(min(values))} dB, and {count} "
                f"{'meet' if inside > 1 else 'meets'} the pass budget there")

    return (f"W = {number(BIN_EDGE_UM)} µm is a bin edge of the kit's nfet_g5v0d10v5 model. "
            f"For the one-segment points at {fingers} tail fingers with W below "
            f"{number(BIN_EDGE_UM)} µm {spread(narrow)}. For those at {number(BIN_EDGE_UM)} µm "
            f"and above {spread(wide)}. The points on the two sides of the edge also differ "
            "in L, so the runs show the difference but do not separate the bin from the size.")


def gap_paragraph(variants, results):
    gaps = {corner: [results[(entry["name"], corner)]["held_thd_db"]
                     - results[(entry["name"], corner)]["thd_db"]
                     for entry in variants if corner in entry["corners"]]
            for corner in EXTREMES}
    return ("Over every run the held output less the worst pass is "
            + " and ".join(f"{min(gaps[corner]):+.1f} to {max(gaps[corner]):+.1f} dB at {corner}"
                           for corner in EXTREMES)
            + f", against the {20.0 * math.log10(len(PASSES)):.0f} dB by which "
            f"{COUNTS[len(PASSES)]} equal passes add in phase.")


def verdict_paragraph(variants, results, committed):
    both = [entry for entry in variants
            if worst_held(results, entry) <= THD_ROW_DB
            and total_supply(results, entry) <= SUPPLY_ROW_UA]
    budget = [entry for entry in both if worst_pass(results, entry) <= PASS_BUDGET_DB]
    short = [entry for entry in both if entry not in budget]
    if not both:
        return ("No run meets the THD row and the supply row together at every corner it was "
                "run at.")
    text = ""
    if len(budget) == 1:
        text += (f"The only run that meets the THD row, the supply row and the pass budget "
                 f"together at every corner it was run at is {budget[0]['name']}. ")
    elif budget:
        best = min(budget, key=lambda entry: worst_pass(results, entry))
        smallest = min(budget, key=lambda entry: largest_capacitance(results, entry))
        text += (f"The runs that meet the THD row, the supply row and the pass budget together "
                 f"at every corner they were run at are "
                 f"{listed([entry['name'] for entry in budget])}. Of them {best['name']} has "
                 f"the lowest worst pass, {decibels(worst_pass(results, best))} dB, and "
                 f"{smallest['name']} the smallest input capacitance, "
                 f"{femtofarads(largest_capacitance(results, smallest))} fF at its larger "
                 "corner. ")
    else:
        text += (f"No run keeps every pass within the {number(PASS_BUDGET_DB)} dB budget with "
                 "the THD row and the supply row met. ")
    if short:
        single = len(short) == 1
        text += (f"{listed([entry['name'] for entry in short])} "
                 f"{'meets' if single else 'meet'} the two rows but "
                 f"{'misses' if single else 'miss'} the pass budget. ")
    if committed in budget:
        rank = sorted(budget, key=lambda entry: worst_pass(results, entry)).index(committed) + 1
        text += (f"The committed point is among those that meet all three, "
                 f"{'the best' if rank == 1 else f'number {rank} of {len(budget)}'} by its "
                 f"worst pass, which keeps "
                 f"{PASS_BUDGET_DB - worst_pass(results, committed):.1f} dB of the pass budget.")
    else:
        text += "The committed point does not meet all three."
    return text.strip()


def missed_paragraph(variants, results):
    missed = []
    for entry in variants:
        for corner in CORNERS:
            if corner not in entry["corners"]:
                continue
            rows = [row for row in results[(entry["name"], corner)]["missed"]
                    if row != "buffer_thd"]
            if rows:
                missed.append(f"{entry['name']} at {corner} ({listed(rows)})")
    if not missed:
        return "Every run meets the rows of the buffer bench."
    return "These runs miss a row of the buffer bench: " + "; ".join(missed) + "."


def conclusion(variants, results):
    committed = next(entry for entry in variants if entry["committed"])
    paragraphs = [point_sentences(results, committed, "committed point")]
    if committed is not variants[0]:
        paragraphs.append(point_sentences(results, variants[0], "centre point"))
    entries, fields = members(variants, "area")
    ratio = number(variants[0]["w"] / variants[0]["l"])
    paragraphs.append(knob_summary(results, entries, fields,
                                   f"For gate areas at W/L = {ratio} of", " µm"))
    entries, fields = members(variants, "length")
    paragraphs.append(knob_summary(results, entries, fields,
                                   f"At W = {number(variants[0]['w'])} µm and lengths of", " µm"))
    paragraphs.append(tail_paragraph(variants, results, committed))
    for entry in references(variants):
        paragraphs.append(point_sentences(results, entry,
                                          REFERENCE_WORDS.get(entry["name"], entry["name"])))
    paragraphs.append(bin_paragraph(variants, results))
    paragraphs.append(gap_paragraph(variants, results))
    paragraphs.append(missed_paragraph(variants, results))
    paragraphs.append(verdict_paragraph(variants, results, committed))
    return [part for paragraph in paragraphs if paragraph for part in (paragraph, "")]


def held_point(variants):
    committed = next(entry for entry in variants if entry["committed"])
    if committed is variants[0]:
        return ("The centre is the point that the netlist holds. It is marked committed and "
                "is run at every corner, and the other points at slow_cold and fast_hot.")
    return (f"The netlist holds another point ({describe(committed)}), which is marked "
            "committed. It and the centre are run at every corner, and the other points at "
            "slow_cold and fast_hot.")


KNOB_TEXTS = {
    "area": "The pair and the diode loads keep their W/L while W and L scale together, so the "
            "overdrive stays about the same for the same tail current while the gate area, "
            "and with it the input capacitance, changes.",
    "length": "The pair and the diode loads keep their width and change length together, so "
              "the loads still match the pair. A longer device runs at a higher overdrive "
              "for the same tail current and carries more gate capacitance.",
    "tail": "The tail mirror is repeated finger by finger from the one reference diode of each "
            "buffer, so the reference current is the same in every row.",
}


def report(variants, results, setting, command):
    centre = variants[0]
    mirror = setting["mirror"]
    start, stop = setting["interval"]
    counts, unit_w, unit_l = setting["units"]
    title = "Buffer sizing trade"
    out = [
        ".. Generated by design/buffer_trade.py with the command",
        f"   {command}",
        "",
        title,
        "=" * len(title),
        "",
        "The open-loop buffers B1 and B2 are sized against the distortion they give in the "
        "switched filter, where the nearly-off side of the pair must settle its node within "
        "one phase, and against the capacitance of their inputs, which is switched between "
        "the two sections every half period. This study runs the switched fixture of "
        "bench/buffer_switched.sp on the schematic, with ideal phases, the kit's switches and "
        "MIM capacitors around two buffers, and moves three knobs one at a time away from a "
        "centre point. The knobs are the gate area at a fixed W/L, the channel length at a "
        "fixed width and the number of tail fingers (tail current).",
        "",
        f"The centre point has {segments_words(centre)} of W = {number(centre['w'])} µm and "
        f"L = {number(centre['l'])} µm in the pair and in each diode load and "
        f"{centre['fingers']} tail fingers. Each "
        f"tail finger is W = {number(mirror['tail'][0])} µm, L = {number(mirror['tail'][1])} µm "
        f"and mirrors one reference diode of W = {number(mirror['reference'][0])} µm, "
        f"L = {number(mirror['reference'][1])} µm that takes {number(setting['iref_ua'])} µA "
        "times the "
        "corner's ibias_scale. The rest of netlist/buffer.spice and of the fixture is held as "
        "committed. " + held_point(variants),
        "",
        "The sampling capacitors are not a knob of this study. They are set by the ratio "
        f"study and taken as committed from {CAPACITORS}, where Cs1, Cs2, Cs3 and the hold "
        f"capacitor are {listed(str(counts[name]) for name in LOADS)} MIM units of "
        f"{number(unit_w)} by {number(unit_l)} µm.",
        "",
        "Each run gives the THD of the four buffer passes from bench/buffer_passes.tcl and "
        "their worst, the THD of the held output and the mean supply current. The held output "
        f"is sampled once per period {number((GAP + MARGIN) * 1e9)} ns before the end of "
        f"phase 4, {SAMPLES} samples over one period of the 1 kHz tone, and its THD counts "
        "harmonics 2 to 9 against its own fundamental. The supply current is the mean VDD "
        f"current from {milliseconds(start)} to {milliseconds(stop)} ms. It holds both "
        "buffers and both reference currents but not the clock ring, whose "
        f"{number(RING_UA)} µA budget at 3.6 V is added in the column with the ring at every "
        "corner.",
        "",
        "The buffer bench bench/buffer.sp is run with the same netlist at the same corner. It "
        "gives the capacitance of one input with the two inputs driven in antiphase "
        "(input_cap_ff), which is the charge that each input carries between the sections "
        "per volt of its swing, and the output common mode at a 1.65 V input (out_cm_v), "
        "which is the input common mode of B2.",
        "",
        f"The held output is compared with the {number(THD_ROW_DB)} dB THD row of the filter, "
        f"the worst pass with the {number(PASS_BUDGET_DB)} dB budget of one pass (row "
        f"buffer_thd), and the supply with the ring with the {number(SUPPLY_ROW_UA)} µA supply "
        "row. The fixture has no extracted parasitics, mismatch or clock ring, and no margin "
        "here allows for them.",
        "",
        "Points at every corner",
        "----------------------",
        "",
    ]
    rows = []
    for entry in variants:
        if tuple(entry["corners"]) != CORNERS:
            continue
        for corner in CORNERS:
            rows.append([device(entry), str(entry["fingers"]), corner]
                        + figure_cells(results[(entry["name"], corner)]))
    out += [table(["W/L (µm)", "Fingers", "Corner"] + FIGURE_HEADER, rows), ""]

    for name, heading, fields, column in KNOBS:
        entries, fields = members(variants, name)
        out += [heading, "-" * len(heading), "", KNOB_TEXTS[name], "",
                knob_table(entries, fields, results, column), ""]

    entries = references(variants)
    if entries:
        heading = "Reference points"
        named = [f"the {REFERENCE_WORDS.get(entry['name'], entry['name'])} ({entry['name']}, "
                 f"{describe(entry)})" for entry in entries]
        rows = []
        for entry in entries + [next(item for item in variants if item["committed"])]:
            for corner in EXTREMES:
                rows.append([entry["name"], device(entry), str(entry["fingers"]), corner]
                            + figure_cells(results[(entry["name"], corner)]))
        out += [heading, "-" * len(heading), "",
                f"These points move more than one knob from the centre point. They are "
                f"{listed(named)}. The committed point is repeated for comparison.", "",
                table(["Point", "W/L (µm)", "Fingers", "Corner"] + FIGURE_HEADER, rows), ""]

    out += ["Passes of every run", "-------------------", ""]
    rows = []
    for entry in variants:
        for corner in CORNERS:
            if corner not in entry["corners"]:
                continue
            result = results[(entry["name"], corner)]
            rows.append([entry["name"], number(entry["w"]), number(entry["l"]),
                         str(entry["segments"]), str(entry["fingers"]), corner]
                        + [decibels(value) for value in result["passes"]])
    out += [table(["Run", "W (µm)", "L (µm)", "Segments", "Fingers", "Corner"]
                  + [f"{name} (dB)" for name in PASS_LABELS], rows), ""]

    retried = [f"{name} at {corner}" for (name, corner), result in sorted(results.items())
               if result["attempts"] > 1]
    if retried:
        out += ["These runs failed once and passed when repeated: " + ", ".join(retried) + ".",
                ""]

    out += ["Conclusion", "----------", ""]
    out += conclusion(variants, results)
    return "\n".join(textwrap.fill(part, 92, break_long_words=False, break_on_hyphens=False)
                     if "\n" not in part and not part.startswith((" ", "..")) else part
                     for part in out) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(prog="buffer_trade.py")
    parser.add_argument("--jobs", type=int, default=2,
                        help=f"simulations at once, 1 to {MAX_JOBS}")
    parser.add_argument("--attempts", type=int, default=2,
                        help="tries of each run before it counts as failed")
    parser.add_argument("--report", help="write the reStructuredText report to this file")
    parser.add_argument("--json", help="write the collected figures to this file")
    parser.add_argument("--keep", action="store_true", help="keep the scratch copies")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs {args.jobs} must be 1 to {MAX_JOBS}")
    if args.attempts < 1:
        parser.error(f"--attempts {args.attempts} must be at least 1")
    return args


def read(source, path):
    with open(os.path.join(source, path)) as handle:
        return handle.read()


def main(argv):
    args = arguments(argv)
    variants = [variant(entry) for entry in VARIANTS]

    # The knobs are read against the centre, so it is run at every corner
    # even when the netlist holds another point.
    variants[0]["corners"] = CORNERS
    scratch = tempfile.mkdtemp(prefix="buffer_trade.")
    source = os.path.join(scratch, "source")

    # Every run starts from one copy of the project, taken here, so that a
    # change to the working tree during the runs reaches none of them.
    try:
        snapshot(source)
        deck = read(source, DECK)
        netlist = read(source, NETLIST)
        setting = {"iref_ua": reference_ua(deck), "mirror": mirror_device(netlist),
                   "interval": saved_interval(deck),
                   "units": sampling_units(read(source, CAPACITORS))}
        mark_committed(variants, committed_point(netlist))
    except (OSError, TradeError) as error:
        print(f"buffer_trade.py: {error}", file=sys.stderr)
        shutil.rmtree(scratch, ignore_errors=True)
        return 1
    committed = next(entry for entry in variants if entry["committed"])
    print(f"committed point: {committed['name']}, {describe(committed)}", flush=True)

    started = time.monotonic()
    results, failures = trade(variants, args.jobs, args.attempts, scratch, source, args.keep)
    print(f"total = {time.monotonic() - started:.0f} s")
    if failures:
        print(f"buffer_trade.py: {len(failures)} runs failed; copies kept in {scratch}",
              file=sys.stderr)
        return 1
    if args.keep:
        print(f"copies kept in {scratch}")
    else:
        shutil.rmtree(scratch, ignore_errors=True)

    outputs = []
    if args.json:
        records = [{"name": name, "corner": corner, **result}
                   for (name, corner), result in sorted(results.items())]
        outputs.append((args.json, json.dumps(records, indent=1) + "\n"))
    if args.report:
        command = "python3 design/buffer_trade.py " + shlex.join(argv)
        outputs.append((args.report, report(variants, results, setting, command)))
    for path, text in outputs:
        try:
            with open(path, "w") as handle:
                handle.write(text)
        except OSError as error:
            print(f"buffer_trade.py: cannot write {path}: {error.strerror}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
