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
IBIAS_SCALE = {"tt": 1.0, "slow_cold": 0.8, "fast_hot": 1.2}

# The first variant is the centre of the trade, and each other one moves
# a single knob away from it. The point that the netlist and the deck hold
# is added, or marked, when the runs start.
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
)
FIELDS = ("w", "l", "fingers", "cs")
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
    # slow_cold runs are the longest, so they start first
    runs.sort(key=lambda run: run[1] != "slow_cold")
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, entry, corner, scratch, source, attempts, keep): (entry, corner)
                   for entry, corner in runs}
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


def knob_rows(variants, results, field, label):
    rows = []
    members = sorted(variants, key=lambda entry: entry[field])
    for entry in members:
        for corner in EXTREMES:
            result = results[(entry["name"], corner)]
            value = number(entry[field])
            if entry["knob"] is None:
                value += " (chosen)"
            rows.append([value, corner, decibels(result["thd_db"]),
                         decibels(result["held_thd_db"]), microamperes(result["supply_ua"]),
                         microamperes(result["supply_ua"] + RING_UA)])
    return table([label, "Corner", "Worst pass (dB)", "Held output (dB)", "Supply (µA)",
                  "With ring (µA)"], rows)


def trend(values):
    steps = np.sign(np.diff(values))
    if np.all(steps > 0):
        return "rises"
    if np.all(steps < 0):
        return "falls"
    return "is not monotonic"


def worst(results, names, corners, key):
    return max(results[(name, corner)][key] for name in names for corner in corners)


def meets(results, entry, margin_db=0.0):
    thd = max(results[(entry["name"], corner)]["held_thd_db"] for corner in entry["corners"])
    passes = max(results[(entry["name"], corner)]["thd_db"] for corner in entry["corners"])
    supply = max(results[(entry["name"], corner)]["supply_ua"] for corner in entry["corners"])
    return (thd <= THD_ROW_DB - margin_db and passes <= PASS_BUDGET_DB
            and supply + RING_UA <= SUPPLY_ROW_UA)


def knob_sentences(variants, results, knob, field, what):
    members = sorted([entry for entry in variants if entry["knob"] in (None, knob)],
                     key=lambda entry: entry[field])
    sentences = []
    for corner in EXTREMES:
        held = [results[(entry["name"], corner)]["held_thd_db"] for entry in members]
        passes = [results[(entry["name"], corner)]["thd_db"] for entry in members]
        supply = [results[(entry["name"], corner)]["supply_ua"] for entry in members]
        low, high = members[0], members[-1]
        sentences.append(
            f"At {corner}, raising {what} from {number(low[field])} to {number(high[field])} "
            f"moves the held-output THD from {decibels(held[0])} to {decibels(held[-1])} dB "
            f"(it {trend(held)}), the worst pass from {decibels(passes[0])} to "
            f"{decibels(passes[-1])} dB (it {trend(passes)}) and the supply from "
            f"{microamperes(supply[0])} to {microamperes(supply[-1])} µA.")
    return " ".join(sentences)


def report(variants, results, iref_ua, mirror, command):
    chosen = next(entry for entry in variants if entry["knob"] is None)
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
        "schematic with ideal phases, the kit's switches and ideal capacitors around the two "
        "buffers, and varies three knobs of netlist/buffer.spice and the deck: the pair and "
        f"load width at L = {number(chosen['l'])} µm (overdrive), the number of tail fingers "
        f"(tail current, {number(iref_ua)} µA of reference per finger scaled by the corner's "
        "ibias_scale) and the sampling capacitor cs (load capacitance). Everything else is "
        f"held at the chosen point: {SEGMENTS} segments of W = {number(chosen['w'])} µm and "
        f"L = {number(chosen['l'])} µm in the pair and the diode loads, {chosen['fingers']} tail "
        f"fingers and cs = {number(chosen['cs'])} pF. Each tail finger is W = "
        f"{number(mirror['tail'][0])} µm, L = {number(mirror['tail'][1])} µm, mirrored from one "
        f"reference diode of W = {number(mirror['reference'][0])} µm, "
        f"L = {number(mirror['reference'][1])} µm, as the netlist gives them. The other "
        "capacitors of the fixture follow cs with their ratios.",
        "",
        "Each run gives the THD of the four buffer passes from bench/buffer_passes.tcl, "
        "their worst, the THD of the held output and the mean supply current. The held output "
        f"is sampled once per period {number((GAP + MARGIN) * 1e9)} ns before the end of "
        f"phase 4, {SAMPLES} samples over one period of the 1 kHz tone, and its THD counts "
        "harmonics 2 to 9 against its own fundamental. The supply current is the mean VDD "
        "current over the saved 1 ms and holds both buffers and both reference currents, but "
        f"not the clock ring. The column with the ring adds its {number(RING_UA)} µA budget "
        "at every corner, which is conservative away from 3.6 V.",
        "",
        f"The held output is held against the {number(THD_ROW_DB)} dB THD row of the filter, "
        f"each pass against the {number(PASS_BUDGET_DB)} dB budget of a single pass, and the "
        f"supply with the ring against the {number(SUPPLY_ROW_UA)} µA supply row. The fixture "
        "has no extracted parasitics, mismatch or real clock edges.",
        "",
        "Chosen point",
        "------------",
        "",
    ]
    rows = []
    for corner in chosen["corners"]:
        result = results[(chosen["name"], corner)]
        rows.append([corner] + [decibels(value) for value in result["passes"]]
                    + [decibels(result["thd_db"]), decibels(result["held_thd_db"]),
                       microamperes(result["supply_ua"])])
    out += [table(["Corner"] + [f"{label} (dB)" for label in PASS_LABELS]
                  + ["Worst pass (dB)", "Held output (dB)", "Supply (µA)"], rows), ""]

    texts = {
        "overdrive": "The pair and the diode loads change width together, so the loads still "
                     "match the pair. A narrower device runs at a higher overdrive for the "
                     "same tail.",
        "tail": "The tail mirror is repeated finger by finger from the one reference diode of "
                "each buffer, so the reference current is the same in every row.",
        "load": "The sampling capacitors Cs1, Cs2 and Cs3 and the hold capacitor take the "
                "value of cs, and Ci1 to Ci4 follow it with their ratios, so the filter's "
                "response stays the same and only the load of each pass changes.",
    }
    for knob, heading, field, label in KNOBS:
        members = [entry for entry in variants if entry["knob"] in (None, knob)]
        out += [heading, "-" * len(heading), "", texts[knob], "",
                knob_rows(members, results, field, label), ""]

    out += ["Passes of every run", "-------------------", ""]
    rows = []
    for entry in variants:
        for corner in entry["corners"]:
            result = results[(entry["name"], corner)]
            rows.append([entry["name"], number(entry["w"]), number(entry["l"]),
                         str(entry["fingers"]), number(entry["cs"]), corner]
                        + [decibels(value) for value in result["passes"]])
    out += [table(["Run", "W (µm)", "L (µm)", "Fingers", "Cs (pF)", "Corner"]
                  + [f"{label} (dB)" for label in PASS_LABELS], rows), ""]

    retried = [f"{name} at {corner}" for (name, corner), result in sorted(results.items())
               if result["attempts"] > 1]
    if retried:
        out += ["These runs failed once and passed when repeated: " + ", ".join(retried) + ".",
                ""]

    out += ["Conclusion", "----------", ""]
    out += conclusion(variants, results, chosen)
    return "\n".join(textwrap.fill(part, 92, break_long_words=False, break_on_hyphens=False)
                     if "\n" not in part and not part.startswith((" ", "..")) else part
                     for part in out) + "\n"


def conclusion(variants, results, chosen):
    names = [chosen["name"]]
    held = worst(results, names, chosen["corners"], "held_thd_db")
    passes = worst(results, names, chosen["corners"], "thd_db")
    supply = results[(chosen["name"], "fast_hot")]["supply_ua"]
    paragraphs = [
        f"At the chosen point the held output reaches {decibels(held)} dB at its worst corner "
        f"against the {number(THD_ROW_DB)} dB row, the worst pass {decibels(passes)} dB against "
        f"the {number(PASS_BUDGET_DB)} dB budget, and the fast_hot supply is "
        f"{microamperes(supply)} µA, or {microamperes(supply + RING_UA)} µA with the ring, "
        f"against {number(SUPPLY_ROW_UA)} µA.",
        knob_sentences(variants, results, "tail", "fingers", "the tail fingers"),
        knob_sentences(variants, results, "overdrive", "w", "the pair width (µm)"),
        knob_sentences(variants, results, "load", "cs", "cs (pF)"),
    ]
    both = [entry["name"] for entry in variants if meets(results, entry)]
    if both:
        paragraphs.append("These runs meet the THD row, the pass budget and the supply row "
                          "at every corner they were run at: " + ", ".join(both) + ".")
    else:
        paragraphs.append("No run meets the THD row, the pass budget and the supply row "
                          "together at every corner it was run at.")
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

    if args.json:
        records = [{"name": name, "corner": corner, **result}
                   for (name, corner), result in sorted(results.items())]
        with open(args.json, "w") as handle:
            json.dump(records, handle, indent=1)
    if args.report:
        command = "python3 design/buffer_trade.py " + shlex.join(argv)
        try:
            with open(args.report, "w") as handle:
                handle.write(report(variants, results, iref_ua, mirror, command))
        except OSError as error:
            print(f"buffer_trade.py: cannot write {args.report}: {error.strerror}",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
