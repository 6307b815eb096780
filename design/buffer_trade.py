#!/usr/bin/env python3
import argparse
import concurrent.futures
import glob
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
BENCH = "buffer_switched"
DECK = "bench/buffer_switched.sp"
NETLIST = "netlist/buffer.spice"
DATA = "buffer_passes.txt"
RUN_TIMEOUT = 3600

PERIOD = 5e-6
GAP = 20e-9
MARGIN = 5e-9
SAMPLES = 200
DATA_COLUMNS = 10
HOLD_COLUMN = 9
AGREEMENT_DB = 0.05

THD_ROW_DB = -50.0
PASS_BUDGET_DB = -62.0
SUPPLY_ROW_UA = 10.0
RING_UA = 1.5
SEGMENTS = 2

PASSES = (
    ("b1_section_a", 1, 0, 1),
    ("b2_section_a", 2, 2, 3),
    ("b1_section_b", 3, 0, 1),
    ("b2_section_b", 4, 2, 4),
)
PASS_LABELS = ("B1 in A", "B2 in A", "B1 in B", "B2 in B")

CORNERS = ("tt", "slow_cold", "fast_hot")
EXTREMES = ("slow_cold", "fast_hot")

# The first variant is the centre of the trade. A variant that moves more
# than one knob away from it goes to a table of its own. The point that the
# netlist and the deck hold is added, or marked, when the runs start.
# name, pair and load W per segment (um), L (um), tail fingers, cs (pF), corners
VARIANTS = (
    ("centre", 0.6, 16.0, 12, 0.5, CORNERS),
    ("w0p5", 0.5, 16.0, 12, 0.5, EXTREMES),
    ("w0p7", 0.7, 16.0, 12, 0.5, EXTREMES),
    ("w1p0", 1.0, 16.0, 12, 0.5, EXTREMES),
    ("tail10", 0.6, 16.0, 10, 0.5, EXTREMES),
    ("tail14", 0.6, 16.0, 14, 0.5, EXTREMES),
    ("tail16", 0.6, 16.0, 16, 0.5, EXTREMES),
    ("cs0p4", 0.6, 16.0, 12, 0.4, EXTREMES),
    ("cs0p75", 0.6, 16.0, 12, 0.75, EXTREMES),
    ("cs1p0", 0.6, 16.0, 12, 1.0, EXTREMES),
    ("w0p8_cs0p4", 0.8, 16.0, 12, 0.4, EXTREMES),
    ("w1p0_cs0p4", 1.0, 16.0, 12, 0.4, EXTREMES),
)
FIELDS = ("w", "l", "fingers", "cs")
FIELD_LABELS = {"w": "Pair W (µm)", "l": "L (µm)", "fingers": "Tail fingers", "cs": "Cs (pF)"}
FIELD_NAMES = {"w": "pair widths of", "l": "lengths of", "fingers": "tail counts of",
               "cs": "cs of"}
FIELD_WORDS = {"w": ("W = ", " µm"), "l": ("L = ", " µm"), "fingers": ("", " tail fingers"),
               "cs": ("cs = ", " pF")}
KNOBS = (
    ("overdrive", "Overdrive", ("w", "l"), "Pair W/L (µm)"),
    ("tail", "Tail current", ("fingers",), "Tail fingers"),
    ("load", "Load capacitance", ("cs",), "Cs (pF)"),
)


class TradeError(Exception):
    pass


def variant(entry):
    name, w, l, fingers, cs, corners = entry
    return {"name": name, "w": w, "l": l, "fingers": fingers, "cs": cs,
            "corners": corners, "committed": False}


def same_point(one, other):
    return all(math.isclose(one[field], other[field]) for field in FIELDS)


def knob(entry, centre):
    moved = {field for field in FIELDS if not math.isclose(entry[field], centre[field])}
    if not moved:
        return None
    for name, _, fields, _ in KNOBS:
        if moved <= set(fields):
            return name
    return "several"


def committed_point(netlist, deck):
    sizes = re.findall(r"^X(?:pair|load)_\w+ .* W=(\S+) L=(\S+)\s*$", netlist, re.M)
    if len(sizes) != 4 * SEGMENTS or len(set(sizes)) != 1:
        raise TradeError(f"{NETLIST}: the pair and load segments differ or are not "
                         f"{4 * SEGMENTS}")
    fingers = len(re.findall(r"^Xtail_\w+ ", netlist, re.M))
    match = re.search(r"^\.param cs=([0-9.]+)p\s", deck, re.M)
    if not match:
        raise TradeError(f"{DECK}: cannot read cs in pF")
    w, l = (float(value) for value in sizes[0])
    return {"w": w, "l": l, "fingers": fingers, "cs": float(match.group(1))}


def mark_committed(variants, point):
    for entry in variants:
        if same_point(entry, point):
            entry["corners"] = CORNERS
            entry["committed"] = True
            return
    variants.append(dict(point, name="committed", corners=CORNERS, committed=True))


def number(value):
    return f"{value:g}"


def edit_netlist(text, w, l, fingers):
    lines = text.split("\n")
    kept = []
    resized = 0
    tail = None
    for line in lines:
        if re.match(r"X(pair|load)_\w+ ", line):
            line, count = re.subn(r"\bW=\S+ L=\S+", f"W={number(w)} L={number(l)}", line)
            if count != 1:
                raise TradeError(f"{NETLIST}: no W and L in {line!r}")
            resized += 1
        elif re.match(r"Xtail_\d+ ", line):
            if tail is None:
                tail = (len(kept), line)
            continue
        elif re.match(r"\* tail mirror, \d+ to 1$", line):
            line = f"* tail mirror, {fingers} to 1"
        kept.append(line)
    if resized != 4 * SEGMENTS:
        raise TradeError(f"{NETLIST}: {resized} pair and load segments, expected {4 * SEGMENTS}")
    if tail is None:
        raise TradeError(f"{NETLIST}: no Xtail_ device")
    at, template = tail
    kept[at:at] = [re.sub(r"^Xtail_\d+", f"Xtail_{index}", template)
                   for index in range(1, fingers + 1)]
    return "\n".join(kept)


def saved_interval(deck):
    match = re.search(r"^tran\s+\S+\s+(\S+)\s+(\S+)", deck, re.M)
    if not match:
        raise TradeError(f"{DECK}: no tran line with a start time")
    stop, start = match.groups()
    return start, stop


def edit_deck(text, cs):
    text, count = re.subn(r"^\.param cs=\S+", f".param cs={number(cs)}p", text, flags=re.M)
    if count != 1:
        raise TradeError(f"{DECK}: {count} lines set cs, expected 1")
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


def snapshot(source):
    for name in COPIED:
        shutil.copytree(os.path.join(ROOT, name), os.path.join(source, name))


def mirror_device(netlist):
    sizes = {}
    for group in ("reference", "tail"):
        match = re.search(rf"^X{group}_\w+ .* W=(\S+) L=(\S+)\s*$", netlist, re.M)
        if not match:
            raise TradeError(f"{NETLIST}: no X{group}_ device with W and L")
        sizes[group] = tuple(float(value) for value in match.groups())
    return sizes


def prepare(folder, source, entry):
    for name in COPIED:
        shutil.copytree(os.path.join(source, name), os.path.join(folder, name))
    path = os.path.join(folder, NETLIST)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(edit_netlist(text, entry["w"], entry["l"], entry["fingers"]))
    path = os.path.join(folder, DECK)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(edit_deck(text, entry["cs"]))


def amplitudes(values):
    return 2.0 * np.abs(np.fft.rfft(values)) / len(values)


def thd_db(values, reference):
    harmonics = amplitudes(values)[2:10]
    fundamental = amplitudes(reference)[1]
    if not fundamental > 0:
        raise TradeError("no fundamental in bin 1")
    return 10.0 * math.log10(float(np.sum(harmonics ** 2))) - 20.0 * math.log10(fundamental)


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


def parse_figures(stdout, corner):
    figures = {}
    for line in stdout.splitlines():
        prefix = f"{BENCH} {corner}: "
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


def collect(folder, corner, completed):
    row = re.search(r"^row buffer_thd, (met|missed) on the schematic", completed.stdout, re.M)
    verdict = row.group(1) if row else None
    if (completed.returncode, verdict) not in ((0, "met"), (1, "missed")):
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-3:]
        raise TradeError(f"signoff exit {completed.returncode}: " + " | ".join(tail))
    figures = parse_figures(completed.stdout, corner)
    names = ["thd_db", "supply_ua"] + [f"thd_{name}_db" for name, *_ in PASSES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise TradeError("missing figures: " + ", ".join(missing))
    if not all(math.isfinite(figures[name]) for name in names):
        raise TradeError("a figure is not finite")

    paths = glob.glob(os.path.join(folder, "build", "signoff", "*", "spec", BENCH, corner, DATA))
    if len(paths) != 1:
        raise TradeError(f"{len(paths)} copies of {DATA} for {corner}, expected 1")
    time, columns, start = read_data(paths[0])

    # The passes are measured again from the same file, so the sampling of
    # the held output is the post script's own.
    for name, phase, source, target in PASSES:
        again = pass_thd_db(time, columns, start, phase, source, target)
        if abs(again - figures[f"thd_{name}_db"]) > AGREEMENT_DB:
            raise TradeError(f"thd_{name}_db is {figures[f'thd_{name}_db']} from the post script "
                             f"and {again:.2f} from {DATA}")
    return {
        "thd_db": figures["thd_db"],
        "passes": [figures[f"thd_{name}_db"] for name, *_ in PASSES],
        "held_thd_db": held_thd_db(time, columns, start),
        "supply_ua": figures["supply_ua"],
    }


def simulate(entry, corner, scratch, source, attempts, keep):
    failures = []
    for attempt in range(1, attempts + 1):
        folder = os.path.join(scratch, f"{entry['name']}.{corner}.{attempt}")
        started = time.monotonic()
        try:
            prepare(folder, source, entry)
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            completed = subprocess.run(
                ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", corner],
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
                  f"supply_ua = {result['supply_ua']:.3f} "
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


def label(entry, fields):
    text = "/".join(number(entry[field]) for field in fields)
    marks = [mark for mark, flag in (("centre", entry["name"] == "centre"),
                                     ("committed", entry["committed"])) if flag]
    return text + (f" ({', '.join(marks)})" if marks else "")


def figure_cells(result):
    return [decibels(result["thd_db"]), decibels(result["held_thd_db"]),
            microamperes(result["supply_ua"]), microamperes(result["supply_ua"] + RING_UA)]


FIGURE_HEADER = ["Worst pass (dB)", "Held output (dB)", "Supply (µA)", "With ring (µA)"]


def members(variants, name):
    centre = variants[0]
    fields = next(fields for knob_name, _, fields, _ in KNOBS if knob_name == name)
    picked = [entry for entry in variants if knob(entry, centre) in (None, name)]
    return sorted(picked, key=lambda entry: [entry[field] for field in fields]), fields


def combined(variants):
    centre = variants[0]
    moved = [entry for entry in variants if knob(entry, centre) == "several"]
    if not moved:
        return [], ()
    committed = next(entry for entry in variants if entry["committed"])
    entries = moved if committed in moved else [committed] + moved
    fields = tuple(field for field in FIELDS if len({entry[field] for entry in entries}) > 1)
    return sorted(entries, key=lambda entry: [entry[field] for field in fields]), fields


def knob_table(entries, fields, results, heading):
    rows = []
    for entry in entries:
        for corner in EXTREMES:
            rows.append([label(entry, fields), corner]
                        + figure_cells(results[(entry["name"], corner)]))
    return table([heading, "Corner"] + FIGURE_HEADER, rows)


def fixed_words(entry, moved):
    fixed = [field for field in FIELDS if field not in moved]
    return listed([f"{FIELD_WORDS[field][0]}{number(entry[field])}{FIELD_WORDS[field][1]}"
                   for field in fixed])


def worst_of(results, entry, key):
    return max((results[(entry["name"], corner)][key], corner) for corner in entry["corners"])


def describe(entry):
    return (f"W = {number(entry['w'])} µm, L = {number(entry['l'])} µm, "
            f"{entry['fingers']} tail fingers, cs = {number(entry['cs'])} pF")


def against(value, limit, unit):
    if value <= limit:
        return f"{abs(limit - value):.1f} {unit} inside"
    return f"{abs(value - limit):.1f} {unit} outside"


def point_sentences(results, entry, title):
    held, held_corner = worst_of(results, entry, "held_thd_db")
    passes, pass_corner = worst_of(results, entry, "thd_db")
    supply, supply_corner = worst_of(results, entry, "supply_ua")
    total = supply + RING_UA
    return (f"At the {title} ({describe(entry)}) the held output is at worst "
            f"{decibels(held)} dB at {held_corner}, {against(held, THD_ROW_DB, 'dB')} the "
            f"THD row. Its worst pass is {decibels(passes)} dB at {pass_corner}, "
            f"{against(passes, PASS_BUDGET_DB, 'dB')} the pass budget. With the ring the supply "
            f"reaches {microamperes(total)} µA at {supply_corner}, "
            f"{against(total, SUPPLY_ROW_UA, 'µA')} the supply row.")


def report(variants, results, iref_ua, mirror, command):
    centre = variants[0]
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
        "one phase. This study runs the switched fixture of bench/buffer_switched.sp on the "
        "schematic, with ideal phases, the kit's switches and ideal capacitors around two "
        "buffers, and moves three knobs one at a time away from a centre point. The knobs "
        "are the width of the pair and load devices (overdrive), the number of tail fingers "
        "(tail current) and the sampling capacitor cs (load capacitance).",
        "",
        f"The centre point has {SEGMENTS} segments of W = {number(centre['w'])} µm and "
        f"L = {number(centre['l'])} µm in the pair and in the diode loads, "
        f"{centre['fingers']} tail fingers and cs = {number(centre['cs'])} pF. Each tail finger "
        f"is W = {number(mirror['tail'][0])} µm, L = {number(mirror['tail'][1])} µm and mirrors "
        f"one reference diode of W = {number(mirror['reference'][0])} µm, "
        f"L = {number(mirror['reference'][1])} µm that takes {number(iref_ua)} µA times the "
        "corner's ibias_scale. The rest of netlist/buffer.spice and of the fixture is held as "
        "committed, and the other capacitors of the fixture follow cs with their ratios. The "
        "point that the netlist and the deck hold is marked committed and is run at every "
        "corner.",
        "",
        "Each run gives the THD of the four buffer passes from bench/buffer_passes.tcl and "
        "their worst, the THD of the held output and the mean supply current. The held output "
        f"is sampled once per period {number((GAP + MARGIN) * 1e9)} ns before the end of "
        f"phase 4, {SAMPLES} samples over one period of the 1 kHz tone, and its THD counts "
        "harmonics 2 to 9 against its own fundamental. The supply current is the mean VDD "
        "current over the saved 1 ms. It holds both buffers and both reference currents but "
        f"not the clock ring, whose {number(RING_UA)} µA budget at 3.6 V is added in the "
        "column with the ring at every corner.",
        "",
        f"The held output is compared with the {number(THD_ROW_DB)} dB THD row of the filter, "
        f"the worst pass with the {number(PASS_BUDGET_DB)} dB budget of one pass, and the "
        f"supply with the ring with the {number(SUPPLY_ROW_UA)} µA supply row. The fixture "
        "has no extracted parasitics, mismatch or clock ring, and no margin here allows for "
        "them.",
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
            rows.append([label(entry, ("w", "l")), str(entry["fingers"]), number(entry["cs"]),
                         corner] + figure_cells(results[(entry["name"], corner)]))
    out += [table(["W/L (µm)", "Fingers", "Cs (pF)", "Corner"] + FIGURE_HEADER, rows), ""]

    texts = {
        "overdrive": "The pair and the diode loads change width together, so the loads still "
                     "match the pair. A narrower device runs at a higher overdrive for the "
                     "same tail current.",
        "tail": "The tail mirror is repeated finger by finger from the one reference diode "
                "of each buffer, so the reference current is the same in every row.",
        "load": "The sampling capacitors Cs1, Cs2 and Cs3 and the hold capacitor take the "
                "value of cs, and Ci1 to Ci4 follow it with their ratios. The ideal response "
                "is the same in every row and only the load of each pass changes.",
    }
    for name, heading, fields, column in KNOBS:
        entries, fields = members(variants, name)
        out += [heading, "-" * len(heading), "", texts[name], "",
                knob_table(entries, fields, results, column), ""]

    entries, fields = combined(variants)
    if entries:
        heading = "Combined knobs"
        column = "/".join(FIELD_LABELS[field].split(" (")[0] for field in fields)
        units = {FIELD_LABELS[field].split(" (")[1].rstrip(")") for field in fields
                 if " (" in FIELD_LABELS[field]}
        column += f" ({units.pop()})" if len(units) == 1 else ""
        out += [heading, "-" * len(heading), "",
                f"These points move more than one knob from the centre point. They hold "
                f"{fixed_words(entries[0], fields)}, and the committed point is repeated for "
                "comparison.", "",
                knob_table(entries, fields, results, column), ""]

    out += ["Passes of every run", "-------------------", ""]
    rows = []
    for entry in variants:
        for corner in CORNERS:
            if corner not in entry["corners"]:
                continue
            result = results[(entry["name"], corner)]
            rows.append([entry["name"], number(entry["w"]), number(entry["l"]),
                         str(entry["fingers"]), number(entry["cs"]), corner]
                        + [decibels(value) for value in result["passes"]])
    out += [table(["Run", "W (µm)", "L (µm)", "Fingers", "Cs (pF)", "Corner"]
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


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def worst_held(results, entry):
    return worst_of(results, entry, "held_thd_db")[0]


def worst_pass(results, entry):
    return worst_of(results, entry, "thd_db")[0]


def total_supply(results, entry):
    return worst_of(results, entry, "supply_ua")[0] + RING_UA


def knob_summary(results, entries, fields, lead, unit):
    values = listed([label(entry, fields).split(" ")[0] for entry in entries])
    held = listed([decibels(worst_held(results, entry)) for entry in entries])
    passes = listed([decibels(worst_pass(results, entry)) for entry in entries])
    supply = listed([microamperes(total_supply(results, entry)) for entry in entries])
    return (f"{lead} {values}{unit}, the held output at its worse corner is {held} dB, "
            f"the worst pass {passes} dB and the supply with the ring {supply} µA.")


def conclusion(variants, results):
    centre = variants[0]
    committed = next(entry for entry in variants if entry["committed"])
    paragraphs = [point_sentences(results, committed, "committed point")]
    if committed is not centre:
        paragraphs.append(point_sentences(results, centre, "centre point"))

    entries, fields = members(variants, "tail")
    tail = knob_summary(results, entries, fields, "For tail counts of", " fingers")
    fingers = np.array([entry["fingers"] for entry in entries], dtype=float)
    supply = np.array([results[(entry["name"], "fast_hot")]["supply_ua"] for entry in entries])
    slope = np.polyfit(fingers, supply, 1)[0]
    fits = [str(entry["fingers"]) for entry in entries
            if results[(entry["name"], "fast_hot")]["supply_ua"] + RING_UA <= SUPPLY_ROW_UA]
    fitting = (f"only {listed(fits)} fingers keep" if fits else "no count keeps")
    spare = SUPPLY_ROW_UA - total_supply(results, committed)
    room = math.floor(spare / slope)
    paragraphs.append(
        f"{tail} One more tail finger in each buffer adds about {microamperes(slope)} µA at "
        f"fast_hot, and of the "
        f"counts run {fitting} the supply with the ring inside {number(SUPPLY_ROW_UA)} µA. The "
        f"committed point leaves {microamperes(spare)} µA of the row, "
        + ("less than one more finger costs." if room < 1 else
           "room for one more finger." if room == 1 else f"room for {room} more fingers."))
    paragraphs.append(knob_summary(results, *members(variants, "overdrive"),
                                   "For pair W/L of", " µm"))
    paragraphs.append(knob_summary(results, *members(variants, "load"), "For cs of", " pF"))
    entries, fields = combined(variants)
    if entries:
        if len(fields) == 1:
            words, unit = FIELD_NAMES[fields[0]], FIELD_WORDS[fields[0]][1]
        else:
            words, unit = "/".join(FIELD_LABELS[field] for field in fields) + " of", ""
        paragraphs.append(knob_summary(
            results, entries, fields, f"With {fixed_words(entries[0], fields)} and {words}",
            unit))

    gaps = {corner: [results[(entry["name"], corner)]["held_thd_db"]
                     - results[(entry["name"], corner)]["thd_db"]
                     for entry in variants if corner in entry["corners"]]
            for corner in EXTREMES}
    paragraphs.append(
        "The held output does not follow the worst pass. Over every run the held output "
        "less the worst pass is "
        + " and ".join(f"{min(gaps[corner]):+.1f} to {max(gaps[corner]):+.1f} dB at {corner}"
                       for corner in EXTREMES)
        + f", against the {THD_ROW_DB - PASS_BUDGET_DB:+.0f} dB that the pass budget allows "
        "for four passes that add.")

    both = [entry for entry in variants
            if worst_held(results, entry) <= THD_ROW_DB
            and total_supply(results, entry) <= SUPPLY_ROW_UA]
    budget = [entry for entry in both if worst_pass(results, entry) <= PASS_BUDGET_DB]
    if budget:
        best = min(budget, key=lambda entry: worst_held(results, entry))
        paragraphs.append(
            f"The runs that meet the THD row, the supply row and the pass budget at every "
            f"corner they were run at are {listed([entry['name'] for entry in budget])}. "
            f"The best of them, {best['name']}, keeps "
            f"{THD_ROW_DB - worst_held(results, best):.1f} dB of THD margin and "
            f"{microamperes(SUPPLY_ROW_UA - total_supply(results, best))} µA of supply margin.")
    elif both:
        best = min(both, key=lambda entry: worst_held(results, entry))
        paragraphs.append(
            f"No run keeps every pass within the {number(PASS_BUDGET_DB)} dB budget with the "
            f"supply inside the row. The best run that meets both rows, {best['name']}, keeps "
            f"{THD_ROW_DB - worst_held(results, best):.1f} dB of THD margin and "
            f"{microamperes(SUPPLY_ROW_UA - total_supply(results, best))} µA of supply margin.")
    else:
        paragraphs.append("No run meets the THD row and the supply row together at every "
                          "corner it was run at.")
    return [part for paragraph in paragraphs for part in (paragraph, "")]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="buffer_trade.py")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, 1 or 2")
    parser.add_argument("--attempts", type=int, default=2,
                        help="tries of each run before it counts as failed")
    parser.add_argument("--report", help="write the reStructuredText report to this file")
    parser.add_argument("--json", help="write the collected figures to this file")
    parser.add_argument("--keep", action="store_true", help="keep the scratch copies")
    args = parser.parse_args(argv)
    if args.jobs not in (1, 2):
        parser.error(f"--jobs {args.jobs} must be 1 or 2")
    if args.attempts < 1:
        parser.error(f"--attempts {args.attempts} must be at least 1")
    return args


def main(argv):
    args = arguments(argv)
    variants = [variant(entry) for entry in VARIANTS]
    scratch = tempfile.mkdtemp(prefix="buffer_trade.")
    source = os.path.join(scratch, "source")

    # Every run starts from one copy of the project, taken here, so that a
    # change to the working tree during the runs reaches none of them.
    try:
        snapshot(source)
        with open(os.path.join(source, DECK)) as handle:
            deck = handle.read()
        with open(os.path.join(source, NETLIST)) as handle:
            netlist = handle.read()
        iref_ua = reference_ua(deck)
        mirror = mirror_device(netlist)
        mark_committed(variants, committed_point(netlist, deck))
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
        outputs.append((args.report, report(variants, results, iref_ua, mirror, command)))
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
