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
crossover current of 20 ns edges small, and two minimum inverters give CK
and CKB. Four positive-edge master-slave flip-flops of transmission gates
form the ring, the first fed by NOR(Q1, Q2, Q3). The halves and unions are
taken from pairs of stages that never change together, so they do not
glitch inside a half: QA = NOR(Q3, Q4), QB = NOR(Q1, Q2), Q13 = NOR(Q2, Q4)
and Q234 = NOT Q1.

Each of the eight signals goes through a phase driver that delays its
rising edge and passes its falling edge at once, so a phase rises only after
every phase of a disjoint set has fallen. The delay is two inverters, the
first starved in its pull-down and the second in its pull-up by a
long-channel device (W 0.42 um, L 20 um) with its gate on the rail. The
starving device sits next to the output node, where it is pinched off, so
its channel charge does not share onto the node. The slow edge then drives
a NAND whose pfet on the delayed input is long (L 4 um), so little current
crosses the NAND while the edge rises. The NAND gives the complement and an
inverter the phase. All other devices are W 0.42 um and L 0.5 um.

Simulation of the ring
----------------------

With the kit's models the whole filter costs about a second of CPU time
for each microsecond simulated. The ring's edges set nearly every time
point (1765 accepted points a frame at tt, two thirds of them at the CLK
rising edges), and the core's devices are evaluated at each of them. A
40 us run of the ring alone took 45% of the time of the whole filter,
while the core with ideal phases takes 11 s for 655 us at reltol 1e-4.

The ring is numerically fragile. With the default charge tolerance its
small nodes hold less charge than the tolerance, so the step is bounded by
the maximum step and the Newton iterations alone, and a flip-flop can
settle into the wrong state at a clock edge. The ring then runs out of
order without any ngspice error. Runs of the whole filter at fast_hot with
maximum steps of 10, 20 and 50 ns each showed one to three FRAME edges out
of place in 100 frame periods. A charge tolerance of 1e-13 or a reltol of
1e-3 put most periods out of order, and a charge tolerance of 1e-15 ran
300 us at fast_hot in order at 1.5 times the cost. The filter benches
therefore run at ``method=gear reltol=1e-4 chgtol=1e-15`` with a maximum
step of 20 ns, and every measurement script fails when FRAME is not
periodic or a phase is out of order.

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
is the figure of the ring's budget. Both start one-hot with Q1 = 1, so
they run in order from the first CLK edge, and the record holds twelve
CLK periods, two whole frames. ``ring_phases.tcl`` fails any period out
of order, a union or FRAME in the wrong periods, and prints the least gap
between phases of disjoint sets at 10% of VDD, the least width of phases
1 to 4, the delay of FRAME after phase 1 and the supply current.

``bench/ring_start.sp`` runs one unloaded ring from each of the sixteen
power-up states in turn, set by ``alterparam`` and ``.ic`` on the slave
nodes, for twelve CLK periods each. ``ring_start.tcl`` checks that every
record starts in its own state and keeps the one-hot order for its last
eight periods, and prints the CLK periods the worst state needs to reach
that order. Both scripts share the level and order procedures of
``bench/ring_order.tcl``.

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
fast_hot, within 1.5 dB of the whole filter at tt and fast_hot but 5.4 dB
better at slow_cold. The core bench reads the hold at the end of phase 4,
while it still tracks B2, and the filter bench reads it held, after the
hold switch has opened. That the charge of the hold switch accounts for
the difference at slow_cold is the first candidate and has not been run.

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

Made by ``signoff sim signoff/biquad_lpf.toml clock_ring --schematic
--samples 0 --corner CORNER`` and the same for ``clock_ring_start``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start (CLK periods)
     - Least gap (ns)
     - Least width (ns)
     - FRAME after P1 (ns)
     - Supply at 3.6 V (uA)
   * - tt
     - 2
     - 25.3
     - 1224.0
     - 0.62
     - 0.669
   * - slow_cold
     - 2
     - 27.1
     - 1222.1
     - 0.72
     - 0.607
   * - fast_hot
     - 2
     - 24.1
     - 1225.1
     - 0.58
     - 0.801
   * - limit
     - at most 4
     - at least 10
     - at least 1200
     -
     - at most 1.5

The two ring benches took 53 to 97 s and 187 to 192 s of CPU time a corner
on a shared machine. With one starving device of L 20 um in each delay
stage the least gap was 8.4 ns at tt and 9.3 ns at fast_hot, which is why
each stage holds a second one of L 8 um.
