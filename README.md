# diobiquad-primitives

A Tcl library of Magic layout generators for SKY130 3.3 V analog design, and
the filter built from them: `biquad_lpf`, a recycling SC-buffer biquad used
under a four-phase 25% clock as a 4th-order Butterworth low-pass filter with
a 10 kHz bandwidth at a 200 kHz sample clock.

Every device is a `sky130_fd_pr__nfet_g5v0d10v5`,
`sky130_fd_pr__pfet_g5v0d10v5` or `sky130_fd_pr__cap_mim_m3_1` of sky130A.

## Required tools

| Tool | Used for |
| --- | --- |
| Magic 8.3 with the sky130A tech files under `$PDK_ROOT` | layouts, extraction |
| Netgen | LVS |
| ngspice 45 | benches |
| KLayout and its Python module | DRC, the guard-ring rule check |
| tclsh 8.6, python3 with NumPy | measurement scripts, ratio study, tests |
| `signoff` | sign-off of every check |

`$PDK_ROOT` defaults to `/opt/pdk`.

## Commands

    make         # every layout into build/gds/ and every checked netlist into build/netlist/
    make test    # the guard-ring rule on every cell, the project's tests, then signoff run signoff/biquad_lpf.toml

`make cost` runs `signoff sim signoff/cost.toml cost --schematic --corner tt`,
a benchmark that gates nothing: the first 40 us of the distortion deck on
the whole filter and on its core with ideal phases, with their CPU times,
time points and Newton iterations and the ratios.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means every failing item is listed in
`signoff/pending` with its reason, which the run prints.

## Library

The package is loaded in Magic with `package require diobiquad` after
adding `tcl/` to `auto_path`. Each generator takes named parameters,
checks all of them before drawing, draws into the current edit cell and
returns a dictionary of its terminals (net, layer and box in um).

| Generator | Draws |
| --- | --- |
| `diobiquad::transmission_gate` | an nfet and a pfet g5v0d10v5 of equal size, wired as a switch or an inverter |
| `diobiquad::differential_pair` | an interdigitated common-centroid nfet pair, or a pair of single segments on a shared source, with a matched load pair (nfet diodes, pfet diodes or pfet mirror), optionally in isolated p-wells |
| `diobiquad::capacitor_array` | a common-centroid array of `cap_mim_m3_1` units with dummy rings, each capacitor routed to its top-plate and lower-plate nets |
| `diobiquad::guard_ring` | a closed p+ substrate ring, n-well ring with n+ tap, or deep n-well ring around a box |

## Repository

| Folder | Contents |
| --- | --- |
| `tcl/diobiquad/` | the generator package |
| `layout/` | Magic Tcl scripts of every cell; `layout/build.tcl` runs one |
| `netlist/` | hand SPICE netlists, the sources for LVS: the primitives' demonstration cells, `buffer`, `clock_ring`, `biquad_core` and `biquad_lpf` |
| `design/` | `sizes.tcl`, the device sizes and MIM unit counts that netlists, benches and layouts follow, `write_capacitors.tcl`, which writes the benches' capacitors from it, the capacitor ratio study and the buffer trade |
| `bench/` | ngspice decks and their Tcl measurement scripts |
| `rules/` | `guard_ring_check.py`, the guard-ring rule check that `make test` runs on every cell's GDS |
| `signoff/` | `biquad_lpf.toml` (the sign-off configuration), the locked `biquad_lpf.limits.toml`, `buffer.toml` (the buffer's benches and rows), `capacitor_array.toml` (the array's ratio bench), `clock_ring.toml` (the ring's benches and rows: phases, start-up from forced states, clock-load margin), `ring_crossings.toml` (the ring's gap and width rows at the crossings that set them), `cost.toml` (the simulation-cost benchmark of `make cost` and the ring's cost stage by stage, outside CI), `filter_typical.toml` (one response run of the whole filter at tt, in CI), `filter_benches.toml` (the filter's benches over every corner and sample and its stretch rows' benches, run outside CI with `signoff run signoff/filter_benches.toml --only spec`), `filter_checks.toml` (the imbalance checks of the supply rejection and feedthrough benches, run outside CI), `crossings.toml` (crossing corners of the buffer, the ring and the filter's distortion, run outside CI) and `pending` |
| `doc/` | primitive reference, buffer, ratio study, buffer trade, filter netlists and schematic benches, filter benches, filter noise, crossings and the design review table |
| `tests/` | `run` (the test driver), `cases/`, `fixtures/`, `faults/`, `misses`; `cases/capacitor_array_cases.tcl` lists three capacitor arrays that `make` draws and writes netlists for, and that `signoff run` checks for DRC and LVS with the cells |
