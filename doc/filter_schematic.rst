Filter netlists and schematic benches
=====================================

The filter ``biquad_lpf`` is written as three hand netlists that follow
``design/sizes.tcl``. ``make netlists`` checks each device of them against
that file (``design/check_sizes.tcl``), the MIM unit counts of the core
included.

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - Contents
   * - ``biquad_lpf``
     - ``netlist/biquad_lpf.spice``
     - the core under the clock ring
   * - ``biquad_core``
     - ``netlist/biquad_core.spice``
     - 28 transmission gates, 112 MIM units of 6.28 um by 6.28 um, the two
       buffers and their reference diodes on IBIAS
   * - ``clock_ring``
     - ``netlist/clock_ring.spice``
     - CLK input stage, four flip-flops, the halves and unions, eight phase
       drivers and the FRAME buffer

Ports of biquad_lpf
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, VSS on the substrate
   * - CLK
     - input
     - 800 kHz master clock, edges up to 20 ns
   * - IBIAS
     - input
     - 0.5 uA nominal into the reference diodes of both buffers
   * - INP, INN
     - input
     - differential input at a 1.65 V common mode
   * - OUTP, OUTN
     - output
     - held differential output, valid from the rising edge of FRAME until
       phase 4 begins
   * - FRAME
     - output
     - phase 1 through its own inverter

Core
----

Each half holds 14 transmission gates of W 1 um and L 0.5 um (nfet and pfet
g5v0d10v5). The table gives the switches of one half, with the top-plate
nets of the capacitors they serve.

.. list-table::
   :header-rows: 1

   * - Switch
     - Between
     - Closed in
   * - 1
     - IN and Cs1 (S1)
     - phases 2 to 4 (P234)
   * - 2
     - S1 and XA
     - phase 1
   * - 3, 4
     - XA or XB and the B1 input
     - PA or PB
   * - 5
     - B1 output and Cs2 (S2)
     - phases 1 and 3 (P13)
   * - 6, 7
     - S2 and YA or YB
     - phase 2 or phase 4
   * - 8, 9
     - YA or YB and the B2 input
     - PA or PB
   * - 10, 11
     - B2 output and the lower plate of Ci1 (L1) or Ci3 (L3)
     - PA or PB
   * - 12
     - B2 output and Cs3 (S3)
     - phase 2
   * - 13
     - S3 and XB
     - phase 3
   * - 14
     - B2 output and the hold (OUT)
     - phase 4

Clock ring
----------

CLK enters a long-channel inverter (W 0.42 um, L 4 um), which keeps the
crossover current of 20 ns edges small and gives CKB, and a minimum
inverter gives CK. Two positive-edge master-slave flip-flops form a
two-bit Johnson counter: the first takes the complement of Q2 and the
second takes Q1, so the states Q1 Q2 = 00, 10, 11 and 01 are phases 1 to
4. Every state is legal and one bit changes at each CLK edge, so the
counter needs no start-up logic and no output can glitch inside the
periods of its phases.

Each latch is a clocked inverter held by a clocked inverter. While CK and
CKB overlap high both latches of a flip-flop can only pull down, and while
they overlap low only pull up, so an overlap cannot pass data through
both. A slow CK edge can: with 160 fF added on CK the ring advances twice
in a period (row ``ring_load_margin``).

Each bit has one delayed copy. A slow inverter (nfet L 20 um, pfet L 12 um)
charges the gate of a long-channel inverter (L 9 um), which squares the
edge and sets the delay without added capacitance, and a minimum inverter
gives the copy's complement. Each output is decoded one gate deep from the
bit whose change ends its period and the copy of the bit whose change
starts it, so it falls as soon as the counter moves and rises one delay
later.

.. list-table::
   :header-rows: 1

   * - Output
     - Logic
     - Complement gate
   * - P1
     - not Q1 and not D2
     - NAND(Q1B, D2B)
   * - P2
     - D1 and not Q2
     - NAND(Q2B, D1)
   * - P3
     - Q1 and D2
     - NAND(Q1, D2)
   * - P4
     - Q2 and not D1
     - NAND(Q2, D1B)
   * - PA
     - not Q2 and not D2
     - NAND(Q2B, D2B)
   * - PB
     - Q2 and D2
     - NAND(Q2, D2)
   * - P13
     - Q1 and D2, or not Q1 and not D2
     - AOI(Q1, D2, Q1B, D2B)
   * - P234
     - Q2 or D1
     - NOR(Q2, D1)

The gate gives the complement and an inverter the phase, so the pfet of
every switch turns off before its nfet and turns on before it. With the
phase taken from the gate and the complement from an inverter, the THD of
the whole filter at fast_hot was -50.5 dB against -56.4 dB as built
(Design review, finding 55). FRAME is P1B through its own inverter. Every
other device is W 0.42 um and L 0.5 um, and every device carries the
junction areas of a one-contact device row (0.12 um2 and 1.42 um). The
ring holds 110 devices against the 204 of the first ring, which had four
one-hot flip-flops and a starved delay driver on each of its eight
signals.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - fast_hot at -40 C
     - slow_cold at 125 C
     - Row
   * - least gap (ns)
     - 22.6
     - 24.0
     - 22.2
     - 13.2
     -
     - at least 10
   * - least width of P1 to P4 (ns)
     - 1223.5
     - 1220.5
     - 1223.5
     - 1233.4
     - 1205.3
     - at least 1200
   * - supply at 3.6 V (uA)
     - 0.434
     - 0.359
     - 0.583
     -
     -
     - at most 1.5
   * - start (CLK periods)
     - 0
     - 0
     - 0
     -
     -
     - at most 4
   * - load held on CK / CKB (fF)
     - 80 / 160
     - 80 / 640
     - 80 / 640
     -
     -
     - at least 40 on each

The gap is the least of the phase gap at 10% of VDD and the complement gap
at 90% of VDD, and the complement gap sets it everywhere, 0.7 to 1.2 ns
below the phase gap. The figures are those of ``signoff sim
signoff/biquad_lpf.toml clock_ring --schematic --samples 0 --corner
tt,slow_cold,fast_hot``, which also runs the two crossing rows, and of the
same command for ``clock_ring_start`` and ``clock_ring_margin``. The eight
mismatch samples at tt (``--samples 8 --corner tt``) hold 80 fF on CK and
160 to 640 fF on CKB. The CK limit lies between 100 and 120 fF at tt, where
the CK edge takes about 9 ns, and the order held in the sweep at reltol
1e-5 and a 5 ns step too. Above 160 fF on CKB the figure depends on the
record length and the solver settings, and CK sets the row everywhere.

Simulation of the ring
----------------------

The ring's edges set most time points of the whole filter, and the core's
devices are evaluated at each of them, so the ring's simulation cost is a
design figure. ``make cost`` (``signoff sim signoff/cost.toml cost
--schematic --corner tt``) runs the first 40 us of the distortion deck on
the whole filter and then on the core with ideal phases
(``bench/cost_core.sp``, 20 ns gaps and 5 ns edges), one after the other
on one core, and prints the CPU seconds, accepted time points and Newton
iterations of each run and their ratios. Three runs, made while two other
simulations shared the machine, gave the following.

.. list-table::
   :header-rows: 1

   * - Run
     - Whole filter (CPU s)
     - Core on ideal phases (CPU s)
     - Cost ratio
   * - 1
     - 24.6
     - 2.27
     - 10.9
   * - 2
     - 25.2
     - 2.88
     - 8.8
   * - 3
     - 24.3
     - 1.91
     - 12.7

The counts repeat exactly: 11,889 accepted points and 53,367 Newton
iterations for the whole filter against 3,835 and 11,092 for the core, a
points ratio of 3.10 and an iteration ratio of 4.81. The first ring took
41.5 s, 14,013 points and 68,232 iterations on the same deck. The plan's
ratio of 5 is not met. ``signoff sim signoff/cost.toml cost_stages
--schematic --corner tt`` runs the ring alone under CLK for the same
40 us, adding one stage at a time.

.. list-table::
   :header-rows: 1

   * - Stages
     - Accepted points
     - Points added
     - CPU s
   * - CLK source alone
     - 2434
     -
     - 0.007
   * - input inverters
     - 5831
     - 3397
     - 0.21
   * - flip-flops
     - 7512
     - 1681
     - 2.75
   * - delay copies
     - 9793
     - 2281
     - 4.27
   * - decoders and FRAME
     - 11352
     - 1559
     - 11.9
   * - the core added (whole filter)
     - 11889
     - 537
     - 24.3

At these tolerances each switching inverter costs about 40 time points
wherever its edge does not coincide with another, whatever the edge rate.
The input inverters add their cluster on both CLK edges, the flip-flops
and decoders share much of it, and the delay copies add a second cluster
about 20 ns after each rising edge. The ring's 110 devices also more than
double the work of each Newton iteration, which makes the cost ratio about
3.5 times the points ratio. CLK edges of 5 ns in place of 20 ns saved 4%
of the whole filter's time on a probe of this ring.

The first ring was numerically fragile: at the default charge tolerance
its small nodes held less charge than the tolerance, and runs of the whole
filter went out of order without an ngspice error. The filter benches keep
``method=gear reltol=1e-4 chgtol=1e-15`` with a maximum step of 20 ns. The
lean ring's margin is shown by its load sweep, not by tolerances, and the
convergence runs below repeat the full-length response and distortion
runs at tt and fast_hot with half the maximum step and a tenth of reltol
and chgtol (``reltol=1e-5 chgtol=1e-16``, 10 ns), each by ``signoff sim
signoff/filter_benches.toml BENCH --schematic --samples 0 --corner C`` in
a copy of the project whose decks carry the changed line.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, bench settings
     - tt, tightened
     - fast_hot, bench settings
     - fast_hot, tightened
     - Bound
   * - bandwidth (kHz)
     - 10.399
     - 10.398
     - 10.186
     - 10.186
     - 0.02
   * - attenuation at 30 kHz (dB)
     - 33.447
     - 33.426
     - 32.907
     - 32.904
     - 0.1
   * - dc gain (dB)
     - -0.043
     - -0.044
     - -0.138
     - -0.139
     - 0.1
   * - THD (dB)
     - -60.18
     - -60.11
     - -56.44
     - -56.54
     - 0.5

The whole filter with the lean ring, run by the same command at the bench
settings, beside the first ring's figures (Filter benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - bandwidth (kHz)
     - 10.399 (10.378)
     - 10.580 (10.569)
     - 10.186 (10.157)
   * - attenuation at 30 kHz (dB)
     - 33.45 (33.62)
     - 35.12 (35.11)
     - 32.91 (33.04)
   * - dc gain (dB)
     - -0.043 (-0.055)
     - 0.006 (0.002)
     - -0.138 (-0.159)
   * - THD (dB)
     - -60.2 (-61.4)
     - -61.5 (-57.6)
     - -56.4 (-57.4)
   * - supply (uA)
     - 7.26 (7.48)
     - 5.71 (5.91)
     - 8.87 (9.09)

A response run took 430 to 450 CPU seconds and a distortion run 860 to
890, against 690 and 1660 with the first ring, while the machine ran ten
simulations on eight cores.

Benches
-------

``bench/response.sp`` steps the differential input by 0.4 V at 250 us, as
CLK falls, half a CLK period from every rising edge, so the step lies clear
of the input sampling whichever CLK period is phase 4. ``held_response.tcl``
reads the held output 3/8 of a period after each rising edge of FRAME and
prints the dc gain, the bandwidth and the attenuation at 30 kHz from the
DFT of the differenced sequence. A step nearer than a tenth of a period to
phase 1 fails.

``bench/distortion.sp`` applies 1 Vpp differential at 1 kHz, 200 frame
periods to the tone period, and saves 1.01 ms after 300 us of start-up.
``held_distortion.tcl`` takes the last 200 held samples, timed from FRAME,
and prints ``thd_db`` from harmonics 2 to 9 and ``supply_ua``, the mean
current drawn from VDD over the same whole periods. The reference current
is fed from VDD, so it is in that figure, as is the ring.

``bench/sine.sp`` applies 0.4 Vpp differential at 30 kHz, 10 kHz and
1 kHz in turn, one run of the deck changed by ``alterparam``, and saves
each record from 290 us, after the onset of the tone has died away.
``held_sine.tcl`` takes the whole frames from FRAME and the phases through
``phase_order::frames``, reads the held output and the input 3/8 of a
period after each rising edge of FRAME, and divides the output by the
input in the tone's DFT bin over a coherent window of the last frames.
The window is 20 frame periods at 30 kHz (three tone periods) and at
10 kHz (one), and 200 frame periods at 1 kHz. The gain is multiplied by
the sinc of the hold, as in ``held_response.tcl``, and printed under the
response bench's names (``gain_1k_db``, ``gain_10k_db``, ``gain_30k_db``
and ``attenuation_30k_db``). The script fails when the gain over the
window 20 frame periods earlier differs by more than 0.02 dB, when more
than 1e-3 of the input lies outside the tone's bin, when the input tone is
below 1 mV or when the held output is read less than 1/16 of a period inside its valid window. It is
checked in ``tests/cases/test_held_sine.tcl`` against records of known
gain at each tone.

The three benches load OUTP, OUTN and FRAME with 20 fF.

Both benches save FRAME and P1 to P4 after their own vectors, and both
scripts take their held samples from ``bench/phase_order.tcl``. The rising
edges of FRAME must lie one period apart within 1e-4 of the period, and
each whole frame between two of them is checked. In each frame P1 to P4
rise once and in that order, P1 within 1/32 of a period of FRAME, and each
phase falls before the next one rises. Levels are judged against the
highest level of the four phases. A phase counts as on once it leaves the
band below 10% of that level, and in the middle of each pulse every phase
and FRAME must lie below 10% or above 90%, with that phase alone high
and FRAME high only in P1. The held output is read in its valid window, from
the rising edge of FRAME to the rise of P4 in the same frame, and a sample
nearer than 1/16 of a period to either end of the window fails. Samples
are taken in whole frames only, so a frame that the record cuts off is
not read.

``bench/clock_ring.sp`` is the ring's own bench. It holds one ring under
the gate load of the core's 28 switches and 20 fF on FRAME, and a second
loaded ring on a 3.6 V supply with its own 3.6 V CLK, whose supply current
is the figure of the ring's budget. Both start in phase 1 with both bits
low, so they run in order from the first CLK edge, and the record holds
twelve CLK periods, two whole frames, of all 17 outputs. ``ring_phases.tcl``
fails any period out of order, an output in the wrong periods, a dip of a
half or union at its inner boundaries, a runt on any output, an output
that crosses half VDD more or less often than its phases require in a
frame, and FRAME more than 10 ns from P1. It prints the least gap (the
phase gap at 10% of VDD between phases of disjoint sets, or the
complement gap at 90% of VDD, whichever is less), the least width of
phases 1 to 4, the delay of FRAME after phase 1 and the supply current.

``bench/ring_start.sp`` runs one unloaded ring from 20 forced power-up
states in turn, set by ``alterparam`` and ``.ic`` on the four latch nodes
(both masters and both slaves): their 16 states with CLK starting low,
and the four states of the masters with CLK starting high, when the
masters hold. ``ring_start.tcl`` checks from the recorded latch nodes that
each state was forced, that every phase rises at most once a period, and
that the ring keeps the one-hot order for its last eight periods, and
prints the CLK periods the worst state needs to reach that order. With
CLK starting low the masters are transparent, so their forced levels last
only until D reaches them. Both scripts share the level and order
procedures of ``bench/ring_order.tcl``.

``bench/ring_margin.tcl`` is a command bench. For CK and then CKB it runs
one unloaded ring with 20, 40, 80, 160, 320 and 640 fF added on that net,
stopping at the first load at which the ring is not one-hot in order in
every period or a phase rises other than once a frame, and prints the
largest load held on each net and the smaller of the two.

Where the benches run
---------------------

The ring benches and their rows (``signoff/clock_ring.toml``) run in CI.
The filter's benches, where they run, their lengths and times, and their
figures over the corners and samples are given in Filter benches. In CI
the Cs2 cut is caught on the core bench with ideal phases (fault
``sampling_cap_cut_core``, row ``core_bandwidth``), and the Cs1, Cs2 and
Cs3 cuts run as cases of ``tests/cases/test_capacitor_cuts.sh``.

Second simulations
------------------

Each figure was compared once with a second simulation. The core with
ideal phases and the schematic buffer gives 10.37 kHz and 33.69 dB at tt
(``signoff sim signoff/biquad_lpf.toml core_response --schematic
--samples 0 --corner tt``), within 0.01 kHz and 0.1 dB of the whole
filter. The supply current of the core with ideal phases
(``core_supply_ua`` of ``buffer_switched`` on the schematic) is 8.31 uA at
fast_hot, and with the ring's 0.80 uA at 3.6 V it makes 9.11 uA against
the 9.09 uA of the whole filter. The held output of the core with ideal
phases (``held_thd_db``) is -62.9, -63.0 and -57.1 dB at tt, slow_cold and
fast_hot. The whole filter read -61.4, -57.6 and -57.4 dB with the first
ring and reads -60.2, -61.5 and -56.4 dB with the lean ring, within
2.7 dB of the core everywhere. The core reads the hold at the end of phase
4 and the filter bench after the hold switch has opened, and the phase
lines of the core are ideal ramps. Runs of the core bench with the phase
edges and the lag of each complement changed (``bench/buffer_switched.sp``
on a copy of ``bench/core_fixture.spice`` whose complements are pulse
sources of their own) show that the edges of the phase lines move the
held THD by differences of this size.

.. list-table::
   :header-rows: 1

   * - Phase edges (ns)
     - Complement after its phase (ns)
     - slow_cold (dB)
     - fast_hot (dB)
   * - 10
     - 0
     - -64.00
     - -58.04
   * - 5
     - 0
     - -63.02
     - -57.08
   * - 5
     - 0.5
     - -61.68
     - -58.49
   * - 5
     - -0.5
     - -61.48
     - -55.72
   * - 1
     - 0
     - -60.61
     - -55.10
   * - 1
     - 0.4
     - not run
     - -53.23
   * - 1
     - -0.4
     - not run
     - -57.41
   * - 1
     - -0.3
     - -54.33
     - not run
   * - 0.3
     - -0.3
     - -47.18
     - not run

The ring's own phase lines switch in 0.1 to 1.6 ns, each complement 0.1 to
0.5 ns before its phase, and the whole filter does better than the core
with ideal ramps of 1 ns, so these ramps bound the effect and do not
reproduce the ring's edges. Slower phase edges are the lever if the THD
margin at fast_hot (6.4 dB) is needed.

The gains of the response bench at tt were compared once with the tone
bench, run by

    signoff sim signoff/filter_benches.toml sine --schematic --samples 0 --corner tt

against the response run at tt of ``signoff run
signoff/filter_benches.toml --only spec`` (Filter benches, section Figures
over corners and samples). Both figures include the sinc of the hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Response bench (dB)
     - Tone bench (dB)
     - Difference (dB)
   * - gain at 1 kHz
     - -0.0466
     - -0.0407
     - 0.006
   * - gain at 10 kHz
     - -2.4543
     - -2.4627
     - -0.008
   * - gain at 30 kHz
     - -33.6684
     - -33.764
     - -0.096
   * - attenuation at 30 kHz
     - 33.622
     - 33.723
     - 0.101

Each tone lies within 0.2 dB of the response bench. The largest
difference is at 30 kHz, where the output is 33.7 dB below the input. The
tone run of 2.43 ms took 43.4 minutes of CPU time, with up to ten
simulations sharing the machine's eight cores.

The supply current of the distortion bench at tt was compared once with a
hand sum of its parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Current (uA)
     - Source
   * - tails of B1 and B2
     - 6.50
     - 13 times the 0.25 uA share of the reference in each buffer
   * - reference
     - 0.50
     - IREF of the bench, fed from VDD
   * - clock ring at 3.3 V
     - 0.582
     - ring bench at tt with the budget ring on 3.3 V
   * - sum
     - 7.58
     -
   * - distortion bench
     - 7.48
     - ``supply_ua`` at tt

The ring figure was made by ``signoff sim signoff/biquad_lpf.toml
clock_ring --schematic --samples 0 --corner tt`` on a copy of the ring
bench with ``budget_vdd`` at 3.3 V, in 43 s of CPU time. The 0.669 uA at
3.6 V scaled with the supply would give 0.613 uA.

The sum lies 0.10 uA (1.4%) above the bench, and the difference is in the
tails. At the operating point each tail sits at 0.226 V and carries
3.147 uA (``tail_v`` and ``tail_ua`` of ``signoff sim
signoff/biquad_lpf.toml buffer --schematic --samples 0 --corner tt``),
3.2% short of 13 times its reference, which brings the sum to 7.38 uA.
Under the 1 Vpp tone the tail node rises with the larger input and the
tail current with it (``tail_ratio`` is 0.973 at tt). The core with ideal
phases draws 6.91 uA for both tails and the reference at tt, and with the
ring at 3.3 V that makes 7.49 uA, within 0.01 uA of the whole filter.

Capacitor cuts
--------------

The cuts are patches of the sizes file, the core netlist and the fixture's
capacitors (``tests/faults/``). On the core bench with the extracted buffer
at tt (``bash tests/cases/test_capacitor_cuts.sh``) the nominal core gives
10.21 kHz.

.. list-table::
   :header-rows: 1

   * - Cut
     - Core bench at tt (kHz)
     - Whole filter at tt, schematic (kHz)
     - Caught
   * - Cs2 to 4 units (-20%)
     - 8.66
     - 8.880
     - yes, by core_bandwidth in CI
   * - Cs1 to 0.8 of its width
     - 10.06
     - not run
     - no, listed miss
   * - Cs3 to 0.8 of its width
     - 9.94
     - not run
     - no, listed miss

The whole-filter figure of the Cs2 cut comes from a copy of the project
with ``tests/faults/sampling_cap_cut.patch`` applied and ``signoff sim
signoff/filter_benches.toml response --schematic --samples 0 --corner tt``,
with the step of the response bench then at 150 us. In the fault run of CI (``sampling_cap_cut_core``)
the core bench gave 8.36 to 8.88 kHz over the three corners.

Ring figures on the schematic
-----------------------------

The ring's rows are given with the ring in section Clock ring. FRAME
follows P1 by 0.49, 0.55 and 0.45 ns at tt, slow_cold and fast_hot. A
corner took about 26 s of CPU time for ``clock_ring``, 115 s for
``clock_ring_start`` and 55 s for ``clock_ring_margin`` on a shared
machine.
