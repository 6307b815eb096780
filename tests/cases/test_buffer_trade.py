#!/usr/bin/env python3
import importlib.util
import math
import os
import sys
import tempfile

import numpy as np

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
# column is wrong 30 ns after the instant
def write_data(path, third=0.0, late=0.7e-9, periods=200, columns=5):
    lines = [" ".join([f"{0.5e-3 + late:.12e} 0.0"] * columns)]
    for n in range(periods):
        theta = 2 * math.pi * n / 200
        value = 0.5 * math.sin(theta) + third * 0.5 * math.sin(3 * theta)
        for phase in range(1, 5):
            t = 0.5e-3 + n * trade.PERIOD + phase * trade.PERIOD / 4 - 25e-9
            for dt, good in ((-1e-9, True), (0.0, True), (30e-9, False)):
                v = value if good else -1.0
                lines.append(" ".join([f"{t + dt:.12e} {v:.12e}"] * columns))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return lines


with tempfile.TemporaryDirectory() as work:
    path = os.path.join(work, "data.txt")

    # hand figure: a third harmonic of 1e-3 of the fundamental is -60 dB
    write_data(path, third=1e-3)
    time, columns, start = trade.read_data(path)
    check("held_third_harmonic", abs(trade.held_thd_db(time, columns, start) + 60.0) < 0.05)
    write_data(path, third=1e-2)
    time, columns, start = trade.read_data(path)
    check("held_ten_times_larger", abs(trade.held_thd_db(time, columns, start) + 40.0) < 0.05)

    # data that ends 1 ns before the last instant fails; at the instant it runs
    lines = write_data(path)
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

# figures printed by signoff
check("figures_read", trade.parse_figures("buffer_switched tt: thd_db=-60.5, supply_ua=5.02", "tt")
      == {"thd_db": -60.5, "supply_ua": 5.02})
check("garbled_figure_fails", raises(trade.parse_figures, "buffer_switched tt: thd_db=-6O.5", "tt"))

# netlist and deck edits
with open(os.path.join(ROOT, "netlist", "buffer.spice")) as handle:
    netlist = handle.read()
for fingers in (10, 14):
    edited = trade.edit_netlist(netlist, 0.8, 16, fingers)
    count = sum(1 for line in edited.split("\n") if line.startswith("Xtail_"))
    check(f"tail_count_{fingers}", count == fingers and "W=0.8 L=16" in edited)
check("missing_segment_fails", raises(trade.edit_netlist,
      netlist.replace("Xpair_a2", "* Xpair_a2"), 0.6, 16, 12))
with open(os.path.join(ROOT, "bench", "buffer_switched.sp")) as handle:
    deck = handle.read()
check("deck_cs_set", ".param cs=0.45p" in trade.edit_deck(deck, 0.45))
check("deck_without_cs_fails", raises(trade.edit_deck, deck.replace(".param cs=", ".param cx="), 0.45))

sys.exit(failed)
