#!/usr/bin/env python3
import contextlib
import importlib.util
import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("buffer_trade", os.path.join(ROOT, "design", "buffer_trade.py"))
trade = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trade)

failed = 0


def check(name, condition):
    global failed
    print(f"{'PASS' if condition else 'FAIL'} {name}")
    if not condition:
        failed = 1


def raises(call, *args):
    try:
        call(*args)
    except trade.TradeError:
        return True
    return False


# wrdata of five vectors, points only around each sampling instant; every
# column is wrong 30 ns after the instant, and the outputs (Cs2, Cs3 and
# the hold) carry a third harmonic that the inputs do not
def write_data(path, third=0.0, late=0.7e-9, periods=200, columns=5):
    lines = [" ".join([f"{0.5e-3 + late:.12e} 0.0"] * columns)]
    for n in range(periods):
        theta = 2 * math.pi * n / 200
        clean = 0.5 * math.sin(theta)
        distorted = clean + third * 0.5 * math.sin(3 * theta)
        for phase in range(1, 5):
            t = 0.5e-3 + n * trade.PERIOD + phase * trade.PERIOD / 4 - 25e-9
            for dt, good in ((-1e-9, True), (0.0, True), (30e-9, False)):
                values = [(clean if column in (0, 2) else distorted) if good else -1.0
                          for column in range(columns)]
                lines.append(" ".join(f"{t + dt:.12e} {v:.12e}" for v in values))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return lines


def signoff_output(corner, thd="-60.00", rows=None, buffer="input_cap_ff=18.0, out_cm_v=2.104"):
    passes = ", ".join(f"thd_{name}_db={thd}" for name, *_ in trade.PASSES)
    rows = rows or {"buffer_gain": "met", "buffer_thd": "met"}
    lines = [f"buffer {corner}: gain=0.997, {buffer}",
             f"buffer_switched {corner}: {passes}, thd_db={thd}, supply_ua=7.69"]
    lines += [f"row {name}, {verdict} on the schematic: 1.0 at {corner}"
              for name, verdict in rows.items()]
    return "\n".join(lines) + "\n"


def completed(stdout, code):
    return subprocess.CompletedProcess([], code, stdout, "")


def results_of(entries):
    results = {}
    for entry, figures in entries:
        for corner, (thd, held, supply, capacitance) in figures.items():
            results[(entry["name"], corner)] = {
                "thd_db": thd, "passes": [thd] * 4, "held_thd_db": held, "supply_ua": supply,
                "input_cap_ff": capacitance, "out_cm_v": 2.1, "missed": [], "attempts": 1}
    return results


def point(name, w, l, segments=1, fingers=12, corners=trade.EXTREMES, committed=False):
    return {"name": name, "w": w, "l": l, "segments": segments, "fingers": fingers,
            "corners": corners, "committed": committed}


with tempfile.TemporaryDirectory() as work:
    path = os.path.join(work, "data.txt")

    # hand figure: a third harmonic of 1e-3 of the fundamental is -60 dB
    write_data(path, third=1e-3)
    time, columns, start = trade.read_data(path)
    check("held_third_harmonic", abs(trade.held_thd_db(time, columns, start) + 60.0) < 0.05)
    check("pass_third_harmonic",
          abs(trade.pass_thd_db(time, columns, start, 1, 0, 1) + 60.0) < 0.05)
    write_data(path, third=1e-2)
    time, columns, start = trade.read_data(path)
    check("held_ten_times_larger", abs(trade.held_thd_db(time, columns, start) + 40.0) < 0.05)
    write_data(path, third=0.0)
    time, columns, start = trade.read_data(path)
    check("no_harmonics_fails", raises(trade.held_thd_db, time, columns, start))

    # data that ends 1 ns before the last instant fails; at the instant it runs
    lines = write_data(path, third=1e-3)
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-1]) + "\n")
    time, columns, start = trade.read_data(path)
    check("reaches_last_sample", not raises(trade.held_thd_db, time, columns, start))
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-2]) + "\n")
    time, columns, start = trade.read_data(path)
    check("one_ns_short_fails", raises(trade.held_thd_db, time, columns, start))

    # missing and garbled data
    check("missing_file_fails", raises(trade.read_data, os.path.join(work, "absent.txt")))
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:5] + ["5e-04 x " * 5] + lines[5:]) + "\n")
    check("garbled_number_fails", raises(trade.read_data, path))
    write_data(path, columns=4)
    check("missing_column_fails", raises(trade.read_data, path))
    write_data(path, late=51e-9)
    check("start_off_period_fails", raises(trade.read_data, path))

    # one run's output and data, as signoff leaves them
    folder = os.path.join(work, "run")
    data = os.path.join(folder, trade.OUT, "spec", trade.SWITCHED, "fast_hot", trade.DATA)
    os.makedirs(os.path.dirname(data))
    write_data(data, third=1e-3)
    result = trade.collect(folder, "fast_hot", completed(signoff_output("fast_hot"), 0))
    check("run_collected", result["thd_db"] == -60.0 and result["supply_ua"] == 7.69
          and result["input_cap_ff"] == 18.0 and result["out_cm_v"] == 2.104
          and abs(result["held_thd_db"] + 60.0) < 0.05 and result["missed"] == [])
    missed = {"buffer_gain": "met", "buffer_thd": "missed"}
    result = trade.collect(folder, "fast_hot",
                           completed(signoff_output("fast_hot", rows=missed), 1))
    check("missed_row_collected", result["missed"] == ["buffer_thd"])
    check("missed_row_with_exit_0_fails", raises(
        trade.collect, folder, "fast_hot", completed(signoff_output("fast_hot", rows=missed), 0)))
    check("exit_1_with_every_row_met_fails", raises(
        trade.collect, folder, "fast_hot", completed(signoff_output("fast_hot"), 1)))
    check("crash_exit_2_fails", raises(
        trade.collect, folder, "fast_hot", completed(signoff_output("fast_hot"), 2)))
    check("failed_row_fails", raises(trade.collect, folder, "fast_hot", completed(
        signoff_output("fast_hot", rows={"buffer_gain": "failed", "buffer_thd": "met"}), 1)))
    check("no_thd_row_fails", raises(trade.collect, folder, "fast_hot", completed(
        signoff_output("fast_hot", rows={"buffer_gain": "met"}), 0)))
    check("missing_input_cap_fails", raises(trade.collect, folder, "fast_hot", completed(
        signoff_output("fast_hot", buffer="out_cm_v=2.104"), 0)))
    check("nan_figure_fails", raises(trade.collect, folder, "fast_hot", completed(
        signoff_output("fast_hot", buffer="input_cap_ff=nan, out_cm_v=2.104"), 0)))
    check("other_corner_figures_fail", raises(
        trade.collect, folder, "fast_hot", completed(signoff_output("slow_cold"), 0)))
    check("pass_against_data_fails", raises(
        trade.collect, folder, "fast_hot", completed(signoff_output("fast_hot", "-50.00"), 0)))
    check("data_of_other_corner_fails", raises(
        trade.collect, folder, "slow_cold", completed(signoff_output("slow_cold"), 0)))

# figures printed by signoff
check("figures_read", trade.parse_figures(
    "buffer_switched tt: thd_db=-60.5, supply_ua=5.02\nbuffer tt: input_cap_ff=18.0",
    "buffer_switched", "tt") == {"thd_db": -60.5, "supply_ua": 5.02})
check("buffer_figures_apart", trade.parse_figures(
    "buffer_switched tt: thd_db=-60.5\nbuffer tt: input_cap_ff=18.0", "buffer", "tt")
    == {"input_cap_ff": 18.0})
check("garbled_figure_fails", raises(
    trade.parse_figures, "buffer_switched tt: thd_db=-6O.5", "buffer_switched", "tt"))
check("figure_without_value_fails", raises(
    trade.parse_figures, "buffer tt: input_cap_ff", "buffer", "tt"))

# netlist edits with one and two segments
with open(os.path.join(ROOT, "netlist", "buffer.spice")) as handle:
    netlist = handle.read()
one = trade.edit_netlist(netlist, 0.8, 10.0, 1, 12)
two = trade.edit_netlist(one, 0.6, 16.0, 2, 14)
check("one_segment_read", trade.committed_point(one)
      == {"w": 0.8, "l": 10.0, "segments": 1, "fingers": 12})
check("two_segments_read", trade.committed_point(two)
      == {"w": 0.6, "l": 16.0, "segments": 2, "fingers": 14})
names = [line.split()[0] for line in two.split("\n") if line.startswith(("Xpair_", "Xload_"))]
check("two_segments_in_order", names == ["Xpair_a1", "Xpair_a2", "Xpair_b1", "Xpair_b2",
                                         "Xload_a1", "Xload_a2", "Xload_b1", "Xload_b2"])
check("two_segments_back_to_one", trade.edit_netlist(two, 0.8, 10.0, 1, 12) == one)
check("tail_comment_follows", "* tail mirror, 14 to 1" in two)
for fingers in (11, 13):
    edited = trade.edit_netlist(one, 0.8, 10.0, 1, fingers)
    count = sum(1 for line in edited.split("\n") if line.startswith("Xtail_"))
    check(f"tail_count_{fingers}", count == fingers and f"Xtail_{fingers} " in edited)
check("uneven_segments_fail", raises(
    trade.edit_netlist, two.replace("Xpair_b2", "* Xpair_b2"), 0.8, 10.0, 1, 12))
check("segment_numbering_fails", raises(
    trade.edit_netlist, two.replace("Xload_a2", "Xload_a3"), 0.8, 10.0, 1, 12))
check("missing_side_fails", raises(
    trade.edit_netlist, one.replace("Xload_b1", "* Xload_b1"), 0.8, 10.0, 1, 12))
check("zero_segments_fail", raises(trade.edit_netlist, one, 0.8, 10.0, 0, 12))
check("zero_fingers_fail", raises(trade.edit_netlist, one, 0.8, 10.0, 1, 0))
check("missing_tail_fails", raises(
    trade.edit_netlist, one.replace("Xtail_", "* Xtail_"), 0.8, 10.0, 1, 12))
check("missing_size_fails", raises(
    trade.edit_netlist, one.replace("W=0.8 L=10", "W=0.8"), 0.8, 10.0, 1, 12))
check("garbled_size_fails", raises(
    trade.committed_point, one.replace("W=0.8 L=10", "W=0.8 L=1O", 1)))
check("unequal_sizes_fail", raises(
    trade.committed_point, one.replace("W=0.8 L=10", "W=0.8 L=12", 1)))
check("committed_without_tail_fails", raises(
    trade.committed_point, one.replace("Xtail_", "* Xtail_")))

# deck and capacitor file
with open(os.path.join(ROOT, "bench", "buffer_switched.sp")) as handle:
    deck = handle.read()
edited = trade.edit_deck(deck)
check("deck_supply_measured", "print supply_ua" in edited
      and edited.index("print supply_ua") > edited.index("\ntran "))
check("deck_without_tran_fails", raises(trade.edit_deck, deck.replace("\ntran ", "\n* tran ")))
check("times_in_ms", trade.milliseconds("0.5m") == "0.5" and trade.milliseconds("1500u") == "1.5"
      and trade.milliseconds("2e-3") == "2")
check("garbled_time_fails", raises(trade.milliseconds, "0.5x"))
capacitors = """.subckt core_capacitors_half S1 S2 S3 XA L1 XB L3 OUT VSS
Xcs1_1 S1 VSS cap W=6.28 L=6.28
Xcs1_2 S1 VSS cap W=6.28 L=6.28
Xcs2_1 S2 VSS cap W=6.28 L=6.28
Xcs3_1 S3 VSS cap W=6.28 L=6.28
Xhold_1 OUT VSS cap W=6.28 L=6.28
.ends
.subckt core_capacitors_between YAP YAN YBP YBN
Xcs1_9 YAP YAN cap W=6.28 L=6.28
.ends
"""
check("units_read", trade.sampling_units(capacitors)
      == ({"cs1": 2, "cs2": 1, "cs3": 1, "hold": 1}, 6.28, 6.28))
check("unequal_units_fail", raises(
    trade.sampling_units, capacitors.replace("OUT VSS cap W=6.28", "OUT VSS cap W=8")))
check("missing_hold_fails", raises(
    trade.sampling_units, capacitors.replace("Xhold_1", "* Xhold_1")))

# knobs told from the centre, and the committed point
centre = point("centre", 0.8, 10.0, corners=trade.CORNERS)
check("knob_centre", trade.knob(dict(centre), centre) is None)
check("knob_area", trade.knob(point("a", 0.42, 5.25), centre) == "area")
check("knob_length", trade.knob(point("b", 0.8, 8.0), centre) == "length")
check("knob_tail", trade.knob(point("c", 0.8, 10.0, fingers=14), centre) == "tail")
check("knob_other_ratio", trade.knob(point("d", 0.42, 5.6), centre) == "reference")
check("knob_segments", trade.knob(point("e", 0.8, 10.0, segments=2), centre) == "reference")
variants = [trade.variant(entry) for entry in trade.VARIANTS]
trade.mark_committed(variants, {"w": 0.8, "l": 10.0, "segments": 1, "fingers": 12})
check("committed_is_centre", variants[0]["committed"] and len(variants) == len(trade.VARIANTS)
      and variants[0]["corners"] == trade.CORNERS)
variants = [trade.variant(entry) for entry in trade.VARIANTS]
trade.mark_committed(variants, {"w": 0.75, "l": 8.5, "segments": 1, "fingers": 13})
check("committed_added", variants[-1]["name"] == "committed" and variants[-1]["committed"]
      and variants[-1]["corners"] == trade.CORNERS and not variants[0]["committed"])
check("committed_not_a_reference", variants[-1] not in trade.references(variants))

# worst of the corners, with unequal values in both orders
for first, second in ((-60.0, -65.0), (-65.0, -60.0)):
    entry = point("p", 0.8, 10.0)
    results = results_of([(entry, {"slow_cold": (first, -55.0, 5.0, 17.0),
                                   "fast_hot": (second, -56.0, 7.7, 18.0)})])
    worst = "slow_cold" if first > second else "fast_hot"
    check(f"worst_pass_{worst}", trade.worst_of(results, entry, "thd_db") == (-60.0, worst))
    results = results_of([(entry, {"slow_cold": (-65.0, -55.0, first + 70.0, second + 80.0),
                                   "fast_hot": (-65.0, -56.0, second + 70.0, first + 80.0)})])
    check(f"largest_supply_{worst}", trade.worst_of(results, entry, "supply_ua")[1] == worst)
    check(f"largest_capacitance_not_{worst}",
          trade.worst_of(results, entry, "input_cap_ff")[1] != worst)

# best of the runs that meet every row, in both orders
for order in ((0, 1), (1, 0)):
    low = point("low", 0.8, 10.0, committed=True)
    high = point("high", 0.42, 5.25)
    results = results_of([
        (low, {"slow_cold": (-66.0, -55.0, 5.0, 18.0), "fast_hot": (-67.0, -56.0, 7.5, 18.5)}),
        (high, {"slow_cold": (-64.5, -55.0, 5.0, 5.0), "fast_hot": (-65.0, -56.0, 7.5, 5.5)})])
    entries = [[low, high][index] for index in order]
    text = trade.verdict_paragraph(entries, results, low)
    check(f"best_pass_order_{order[0]}", "Of them low has the lowest worst pass, -66.0 dB" in text)
    check(f"smallest_capacitance_order_{order[0]}",
          "and high the smallest input capacitance, 5.5 fF" in text)
    check(f"committed_best_order_{order[0]}", "committed point is among those that meet all "
          "three, the best by its worst pass, which keeps 2.0 dB" in text)
    low["committed"], high["committed"] = False, True
    text = trade.verdict_paragraph(entries, results, high)
    check(f"committed_second_order_{order[0]}", "number 2 of 2 by its worst pass" in text)

# a run over the pass budget is named, not counted as meeting it
entries = [point("inside", 0.8, 10.0, committed=True), point("outside", 0.8, 8.0)]
results = results_of([
    (entries[0], {"slow_cold": (-66.0, -55.0, 5.0, 18.0), "fast_hot": (-65.0, -56.0, 7.5, 18.0)}),
    (entries[1], {"slow_cold": (-66.0, -55.0, 5.0, 14.0), "fast_hot": (-63.9, -56.0, 7.5, 14.0)})])
text = trade.verdict_paragraph(entries, results, entries[0])
check("over_budget_named", "The only run that meets the THD row, the supply row and the pass "
      "budget together at every corner it was run at is inside." in text
      and "outside meets the two rows but misses the pass budget" in text)
results[("outside", "fast_hot")]["supply_ua"] = 8.6
text = trade.verdict_paragraph(entries, results, entries[0])
check("over_supply_left_out", "outside" not in text)
results[("inside", "fast_hot")]["held_thd_db"] = -49.9
text = trade.verdict_paragraph(entries, results, entries[0])
check("nothing_meets_both_rows", text.startswith("No run meets the THD row and the supply row"))

# the bin edge and the gap, ranges in both orders
for order in ((0, 1), (1, 0)):
    narrow = [point("n1", 0.42, 5.25), point("n2", 0.6, 7.5)]
    wide = [point("w1", 0.8, 10.0), point("w2", 0.96, 12.0)]
    narrow = [narrow[index] for index in order]
    entries = [wide[0], narrow[0], wide[1], narrow[1]]
    results = results_of([
        (narrow[0], {"slow_cold": (-66.0, -58.0, 5.0, 5.0), "fast_hot": (-62.0, -55.0, 7.0, 5.0)}),
        (narrow[1], {"slow_cold": (-66.0, -61.0, 5.0, 9.0), "fast_hot": (-64.5, -54.0, 7.0, 9.0)}),
        (wide[0], {"slow_cold": (-66.0, -60.0, 5.0, 17.0), "fast_hot": (-66.0, -57.0, 7.0, 17.0)}),
        (wide[1], {"slow_cold": (-66.0, -57.0, 5.0, 25.0), "fast_hot": (-67.0, -58.0, 7.0, 25.0)})])
    text = trade.bin_paragraph(entries, results)
    check(f"bin_narrow_range_{order[0]}", "the worst pass at fast_hot is -62.0 to -64.5 dB, and "
          "1 of these 2 runs meets" in text)
    check(f"bin_wide_range_{order[0]}", "the worst pass at fast_hot is -66.0 to -67.0 dB, and "
          "2 of these 2 runs meet" in text)
    text = trade.gap_paragraph(entries, results)
    check(f"gap_range_{order[0]}", "+5.0 to +9.0 dB at slow_cold" in text
          and "+7.0 to +10.5 dB at fast_hot" in text)
check("bin_one_side_left_out", trade.bin_paragraph(wide, results) is None)

# tail counts that fit the supply row
entries = [point("centre", 0.8, 10.0, corners=trade.CORNERS, committed=True),
           point("t13", 0.8, 10.0, fingers=13), point("t11", 0.8, 10.0, fingers=11)]
figures = {11: 7.2, 12: 7.9, 13: 8.6}
results = results_of([(entry, {corner: (-66.0, -55.0, figures[entry["fingers"]] - 1.0, 18.0)
                               for corner in ("tt", "slow_cold")}
                       | {"fast_hot": (-66.0, -55.0, figures[entry["fingers"]], 18.0)})
                      for entry in entries])
text = trade.tail_paragraph(entries, results, entries[0])
check("tail_slope", "adds about 0.70 µA at fast_hot" in text)
check("tail_fits", "only 11 and 12 fingers keep" in text)
check("tail_room", "leaves 0.60 µA of the row, less than one more finger costs." in text)
results[("centre", "fast_hot")]["supply_ua"] = 8.7
text = trade.tail_paragraph(entries, results, entries[0])
check("tail_over_row", "is 0.20 µA over the row." in text)

# simulations at once
check("jobs_3_allowed", trade.arguments(["--jobs", "3"]).jobs == 3)
for jobs in ("0", "4"):
    try:
        with open(os.devnull, "w") as sink, contextlib.redirect_stderr(sink):
            trade.arguments(["--jobs", jobs])
        refused = False
    except SystemExit:
        refused = True
    check(f"jobs_{jobs}_refused", refused)

sys.exit(failed)
