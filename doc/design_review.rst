Design review
=============

This table holds the findings against the plan of the filter and the status
of each. A finding is entered with the case that shows it, its fix (or the
reason there is none) and the test or run that covers it. Runs named
``signoff run`` are of ``signoff/biquad_lpf.toml`` on the extracted layout
unless they say ``--schematic``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Ring feedback wrong
     - With D1 = NOR(Q2, Q3, Q4) every power-up state falls into a six-state
       loop with two phases high at once.
     - blocker
     - D1 = NOR(Q1, Q2, Q3) in the first ring. The lean ring is a two-bit
       Johnson counter, whose four states are all legal.
     - Row ``ring_start`` (bench ``clock_ring_start``, 20 forced states of
       the four latches) at three corners on the schematic, in every
       ``signoff run``. Open: the same on the extracted ring.
   * - 2
     - THD fails with the budgeted buffer tails
     - In the switched filter the 0.5 V differential peak nearly turns off
       one side of the pair, whose node does not settle within a phase.
     - blocker
     - The buffer is sized in the switched filter core at slow_cold and
       fast_hot (Buffer, Buffer sizing trade). The first
       sizing ran the pair at W/L = 1.2/16 with 3 uA tails and 0.4 pF
       sampling capacitors. After finding 12 the pair is one segment of
       W 0.75 um and L 8.5 um with 13 tail fingers (3.25 uA at the nominal
       reference current), and the sampling capacitors are those of the
       ratio study (0.33 to 0.50 pF).
     - Rows ``buffer_thd`` (worst of the four passes, bench
       ``buffer_switched``) at tt, slow_cold and fast_hot and
       ``buffer_thd_mismatch`` with 8 samples, on the extracted buffer; the
       trade runs of ``design/buffer_trade.py``. The filter's own
       distortion bench is not built yet.
   * - 3
     - A static buffer check was taken for the filter
     - A continuous sine hides the per-phase settling of the nearly-off side.
     - major
     - Distortion is only judged in the switched fixture.
     - As for 2.
   * - 4
     - Ordinary-operation review
     - Not reported when the first record was made.
     - done
     - Repeated on the plan as built, in the second round below.
     - Findings 12 and 13.
   * - 5
     - Budget review
     - Not reported when the first record was made.
     - done
     - Repeated on the plan as built, in the second round below.
     - Findings 12 to 16.

Findings of the ratio study
---------------------------

The ratio study (``design/ratio_study.py``, report in
Capacitor ratio study) checked three figures of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 6
     - Rounding to whole units moves the sections off their poles
     - Three units of 133 fF per Cs rounded Ci1, Ci2, Ci3 and Ci4 to 3, 8,
       12 and 2 units. With the switched input charge of finding 12 this
       gives section A real poles (f0 10.58 kHz, Q 0.479) and section B a
       Q of 1.39, and the report printed section A's f0 as nan.
     - major
     - The unit and the counts of Cs1, Cs2 and Cs3 are searched, and a
       rounding is kept only when each section's f0 lies within 2% of
       10 kHz and its Q within 3% of 0.541 and 1.307. f0 and Q of real
       and coincident poles follow from the two real poles. The chosen
       83 fF unit with Cs1, Cs2 and Cs3 of 6, 5 and 4 units gives 9.98 kHz
       and Q 0.551 in section A and 10.10 kHz and Q 1.294 in section B.
     - ``python3 design/ratio_study.py`` with the command in
       Capacitor ratio study (figures ``rounded_section_*``);
       ``tests/cases/test_ratio_study.py``, which also checks that
       ``design/sizes.tcl`` holds the counts of that command and the
       case of coincident poles at Q = 0.5.
   * - 7
     - Parasitic capacitance at the buffer inputs moves the bandwidth more
       than the plan states
     - 5% of Cs at each buffer input gives -2.9% of bandwidth, not -1.5%.
     - minor
     - The final ratios are solved with the extracted parasitics included,
       as the plan already requires.
     - ``sensitivity_parasitic_5pct_bandwidth_khz`` of the study.
   * - 8
     - The ideal figures leave out the output hold
     - The held output gives 10.06 kHz and 37.2 dB at 30 kHz, against
       10.08 kHz and 36.9 dB without the hold.
     - note
     - Every figure of the study is of the held output.
     - ``eq3_bandwidth_khz`` and ``eq3_bandwidth_without_hold_khz``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 9
     - The noise row cannot be met with 0.5 pF sampling capacitors
     - The kT/C budget of the sampled model gives 154 uV input-referred
       noise from 100 Hz to 10 kHz with a 0.5 pF Cs. The largest source is
       Cs2 sharing with YB. 60 uV needs a Cs of about 3.3 pF, whose MIM
       array alone takes about 62,000 um2, over the 60,000 um2 area row.
       Larger capacitors also load the buffers, and THD at slow_cold falls
       below the row with the 10 uA supply (Buffer sizing trade).
     - major
     - No fix meets the noise row together with the area, supply and THD
       rows in this architecture. The sampling capacitor is 0.4 pF, set by
       THD within the supply (187 uV by the same budget). The noise row
       stays a stretch row that is printed unmet.
     - ``irn_uv`` and ``irn_uv_at_cs_500ff`` of ``design/ratio_study.py``;
       ``tests/cases/test_ratio_study.py`` checks one sampling event against
       kT/C by hand. The study's figures join the sign-off configuration as
       rows (the noise one a stretch row) with the filter netlist, on which
       a command bench must stand.
   * - 10
     - The supply rejection and clock feedthrough rows pass by symmetry
     - Both rows read the differential output of a matched netlist, where a
       supply tone or a clock edge moves both halves alike. Mismatch of
       capacitors, switches and pairs turns part of it differential on
       silicon.
     - major
     - Both benches apply fixed-seed mismatch to buffers, switches and
       capacitors over several draws and report the worst figure against
       the unchanged limits.
     - Not built yet. The benches are listed under
       ``release:bench:control_scripts`` in ``signoff/pending``.
   * - 11
     - Nothing shows which CLK cycle updates the output
     - The ring has no reset, so phase 4 can fall on any of four CLK cycles
       after power-up. A user sampling once per four CLK cycles may read the
       output while it tracks B2, and two filters on one CLK can differ by
       up to three cycles. Benches that sample at set times have the same
       problem between Monte Carlo samples.
     - major
     - A frame output (a buffered phase 1) is added to the ports, the
       datasheet states the output's valid window against it, and benches
       time their samples from it. This changes the ports of the plan and is
       reviewed before the ring is built.
     - FRAME is a port of ``clock_ring`` and ``biquad_lpf``.
       ``held_response.tcl`` and ``held_distortion.tcl`` time the held
       samples from it and fail when its edges are not one period apart,
       and the ring bench fails a FRAME that is not high exactly with
       phase 1. The datasheet is not written yet.

Second round of the plan review
-------------------------------

The ordinary-operation and budget reviews were repeated on the plan as
built (first buffer sizing, 0.4 pF sampling capacitors, the frame output
added). Their findings 6 to 10 are entered here as 12 to 16.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 12
     - The buffer inputs carry charge between sections A and B
     - Each input of B1 moves from XA to XB and back every half period,
       and each input of B2 from YA to YB, holding the voltage of the node
       it left. With two segments of W 0.6 um and L 16 um per pair device
       this was 42 fF, 10.5% of Cs, and the core with transistor buffers
       gave 7.3 to 7.4 kHz at tt and 6.9 kHz at fast_hot with low MIM.
       Solving the ratios again could not restore the Butterworth shape.
     - blocker
     - The pair and loads are one segment of W 0.75 um and L 8.5 um
       (14.2 fF per input on the schematic, 17.6 fF extracted). The ratio
       study carries the switched charge as two more states and solves
       the units with 16.6 fF per input (the schematic input and the
       junctions of the two section-select switches). The review's
       W 0.42 um and L 5.6 um was tried and missed the pass budget at
       slow_cold and fast_hot (Buffer sizing trade).
     - Rows ``core_bandwidth`` and ``core_attenuation`` (bench
       ``core_response``, held output of the switched core after a step)
       and ``buffer_input_cap`` in ``signoff run`` at tt, slow_cold and
       fast_hot on the extracted buffer; ``tests/cases/test_ratio_study.py``
       (switched charge against a hand charge share, the falling
       bandwidth with Csw, the section bands). The filter's own response
       bench waits for the filter netlist.
   * - 13
     - The clock ring does not fit its 1.5 uA at fast_hot
     - Four flip-flops, NOR3 feedback and delay chains built of W 1 um
       logic took 2.67 uA at ff, 125 C and 3.6 V with 20 ns CLK edges,
       3.15 uA with 5 fF on every net, of which 0.69 uA was crossover
       current of the edges.
     - major
     - CLK is squared in one small or Schmitt stage, the logic is W 0.42 um
       and the non-overlap delays are long-channel devices. The 13 tail
       fingers of finding 12 leave 0.19 uA of the supply row at fast_hot
       with the ring at 1.5 uA, so the ring is held to that budget or the
       reference share of the buffers is halved.
     - Row ``ring_supply`` (a loaded ring on 3.6 V with 20 ns CLK edges,
       at most 1.5 uA) at three corners on the schematic, 0.80 uA at
       fast_hot with the first ring and 0.58 uA with the lean ring
       (``signoff sim signoff/biquad_lpf.toml clock_ring --schematic
       --corner fast_hot``). Open: the same on the extracted ring.
   * - 14
     - The CI time budget does not close
     - A transistor ring kept its phase order only with a 1 ns maximum
       step, and a 200 us core run then took 230 s. The filter benches
       with their corners, samples and faults came to about 51 minutes on
       two cores before layout and extraction.
     - major
     - Each bench gets a measured length and checks the phase order and
       FRAME, failing when they are wrong. The core response bench is
       0.655 ms long (63 to 72 s a run on one thread), set by measuring
       when its figures stop moving. The buffer benches' times are in the
       CI record of this change.
     - ``tests/cases/test_held_response.tcl`` (a phase 1 that never
       switches or whose edges are not one period apart fails). The
       filter benches time from FRAME but run outside CI, and the
       phase-order check of the filter benches is open (findings 27
       and 29).
   * - 15
     - The mismatch rows are judged at tt only
     - A row with samples and no corners runs at tt, so bandwidth, dc gain
       and THD were never judged at slow_cold or fast_hot.
     - major
     - The locked limits add bandwidth_corners, dc_gain_corners and
       thd_corners, judged at every corner without samples. The buffer's
       distortion is judged both ways as well.
     - The three rows in every ``signoff run``, pending until the
       filter's benches exist; rows ``buffer_thd`` (three corners) and
       ``buffer_thd_mismatch`` (8 samples at tt).
   * - 16
     - The per-pass THD budget does not close
     - Four passes in phase add 12.04 dB, so four passes at -62 dB give
       -49.96 dB, over the -50 dB row with nothing left for mismatch, the
       real clock or extraction.
     - minor
     - Each pass is held to -64 dB, which keeps 2 dB for mismatch and
       extraction.
     - Rows ``buffer_thd`` and ``buffer_thd_mismatch`` at -64 dB in
       ``signoff run``; the trade of ``design/buffer_trade.py`` against
       the same budget.

Findings of the capacitor array
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 17
     - The routing of the capacitor array moves the ratios
     - In the extracted ``capacitor_array_demo`` Ci1 of the P half reads
       711.5 fF and Cs1 562.3 fF against 661.5 fF and 496.1 fF on the
       schematic, so Ci1/Cs1 is 1.2653 instead of 1.3333 (-5.1%). The
       top-plate nets carry 32 fF (YBP) to 278 fF (XBP) of wiring, and the
       array takes 24,532 um2 against the 7,800 um2 of the budget.
     - major
     - The units are to be solved again with the capacitances of the
       extracted array, as the plan requires, and the channels kept
       narrower or the top-plate tracks shielded where a ratio moves by
       more than the bands allow. The filter core layout is not drawn yet.
     - ``signoff sim signoff/biquad_lpf.toml capacitor_ratio --corner tt``
       (figure ``ratio``); the re-solve waits for the filter core layout
       (``release:layout:biquad_lpf``).

Review of the resized buffer and capacitors
-------------------------------------------

The sizing of this round (one-segment pair of W 0.75 um and L 8.5 um,
13 tail fingers, 83 fF units with unequal counts) was given with the
requirements and the plan to a reviewer that had no part in it. Its runs
used the schematic buffer, ideal phases and no mismatch, in copies of the
project. The findings are entered as 18 to 23.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 18
     - The wiring of the extracted capacitor array is left out of the
       ratio study, the core fixture and the ratio bench
     - In the extracted ``capacitor_array_demo`` L3 to XB carries 138 fF
       (7.6% of Ci3), YAP to YAN 108 fF (11% of Ci2) and YBP to YBN 17 fF
       (10% of Ci4). XA couples to XB by 26 to 28 fF, and the halves are
       not alike (L3N to YAP 30.7 fF against 6.4 fF for L3P to YAN). With
       that netlist in place of the fixture's capacitors the core's
       bandwidth rose from 10.37 to 10.71 kHz at tt and reached 10.78 kHz
       at slow_cold, the attenuation fell to 31.7 dB at fast_hot, and the
       held output at fast_hot went from -57.1 to -55.0 dB with a second
       harmonic of -67.5 dB.
     - major
     - Route the array so that L1 and S3 share no channel with XA and XB
       and the halves are mirror images, give the period model a coupling
       matrix between nodes, and solve the units again with the extracted
       array. The ratio bench is to report the wiring between nets as well.
     - Open, with the filter core layout: core_response and
       buffer_switched on the extracted array at the three corners
       (``release:layout:biquad_lpf``).
   * - 19
     - The units place the poles only at the switched capacitance they
       were solved with
     - The units were solved at 16.6 fF per buffer input. At the 20 fF of
       the extracted buffer with its switches, the period model gives
       section B a Q of 1.216 at tt and 1.148 at fast_hot with low MIM,
       outside 3% of 1.307, and the attenuation falls by about 0.17 dB per
       fF. With 8.4 fF more at each buffer input, 10 fF at XA, YA, XB and
       YB and 20 fF at the output, the core gave 9.54 kHz and 31.9 dB at
       fast_hot (model 9.58 kHz and 32.1 dB).
     - minor
     - Solve the units with the switched capacitance of the extracted
       buffer and the filter's route. Above 17.4 fF no ratios place the
       poles exactly, so either the accepted section Q is stated with a
       row for it or the switched capacitance is cut.
     - Open: the ratio study at the extracted value and core_response on
       the extracted filter.
   * - 20
     - The supply row closes only if the clock ring meets a budget not yet
       measured
     - The trade leaves 0.19 uA beyond the ring's 1.5 uA at fast_hot. One
       inverter driven by 20 ns CLK edges at ff, 125 C and 3.6 V into
       10 fF draws 0.36 uA at W 0.42 um and L 0.5 um, 0.69 uA at W 1 um and
       0.046 uA at W 0.42 um and L 4 um. The core also needs the unions
       phase 1 or 3 and phases 2 to 4 (P13 and P234), which the ring must
       make and drive.
     - major
     - A long-channel CLK input stage, and the whole ring measured at
       fast_hot before the thirteenth tail finger is kept. The fallback is
       half the reference share per buffer (about 0.3 uA at fast_hot).
     - ``ring_supply`` (finding 13) and ``core_supply`` (finding 30) in
       every ``signoff run``. Open: ``distortion.supply_ua`` of the whole
       filter in CI.
   * - 21
     - The per-pass budget does not predict the held output
     - At fast_hot the passes (-92.4, -65.1, -65.5 and -65.9 dB) add in
       phase to -55.8 dB and the held output is -57.1 dB. At
       fast_hot_low_supply they add to -52.3 dB and the held output is
       -53.8 dB, -53.1 dB with the parasitics of finding 19. With the array
       of finding 18 about 1 dB would remain there (estimated, not run).
     - major
     - Budget the held output of the core directly at the corners and
       crossings (about -56 dB) in place of four times the pass, and run
       the crossings with the extracted array.
     - Row ``core_held_thd`` (figure ``held_thd_db`` of buffer_switched,
       at most -56 dB) at tt, slow_cold and fast_hot on the extracted
       buffer, -61.4, -61.0 and -56.8 dB. Open: the crossings with the
       extracted array and the filter's distortion bench with 8 samples.
   * - 22
     - The loaded-bandwidth bench is lighter than B1's real load
     - ``bench/buffer.sp`` loads the buffer with 0.4 pF, and B1 drives Cs2
       (415 fF) with the junctions of its three switches, about 5% more.
       The bench keeps 1.56 MHz against the 0.93 MHz row.
     - note
     - Load the bench with Cs2 and its switches.
     - Open: ``buffer_bandwidth`` with the new load.
   * - 23
     - The plan's budget table gives the earlier capacitors
     - The plan gives 133.3 fF units and 3 units per Cs. The sizes file
       holds 83 fF units with Cs1, Cs2 and Cs3 of 6, 5 and 4.
     - note
     - The plan's budget table is to follow the sizes file; the plan is
       not held in this repository.
     - ``tests/cases/test_ratio_study.py`` keeps the sizes file and the
       study's report together.

Checked in this review with no fault found: Ci4 of two units (half a unit
more or less moves the bandwidth by 0.7%, and the two halves sit on either
side of the array's centre), the unequal Cs in the phase plan (the hold of
4 units equals Cs3, and the dc gain was -0.02 to -0.12 dB in every run),
the 20 fF load on the hold, and the study's model of the switched charge,
which agreed with the transistor core within 0.5%. The model assumes that
the buffer inputs open before the lower plates are released, which the
phase plan does not enforce and the fixture does on the same edge.

Review of the netlists and the bench plan
-----------------------------------------

The hand netlists of the filter, the ring bench and the move of the
filter's response and distortion benches out of CI were given to a
reviewer before they were committed, with the plan, the locked limits and
the team's run folders. The reviewer saw the ring with one starving device
in each delay stage and the ring bench of 18 rings in one deck. The reviewer ran the ring with the core at three corners, six core
bench runs with and without the Cs2 cut, and edited copies of the team's
filter records.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 24
     - CI never simulates the filter that ships
     - No CI bench holds ``biquad_lpf`` or ``biquad_core``. The core benches
       run the fixture of ``bench/core_fixture.spice``, so a phase crossed
       between ring and core in ``biquad_lpf.spice``, or a Cs2 unit on the
       Cs1 net in ``biquad_core.spice``, passes every check. LVS later
       compares the layout with the same hand netlists.
     - blocker
     - ``design/check_core.tcl`` flattens the fixture and ``biquad_core``
       and compares every device with its nets, and checks that each net
       between ring and core in ``biquad_lpf`` joins ports of one name. It
       runs in ``make netlists``. The core benches cannot instantiate
       ``biquad_core`` while it has no layout, because signoff then takes
       the bench as one of ``biquad_core`` and leaves the buffer's rows
       unmeasured. A short whole-filter bench in CI is open.
     - ``tests/cases/test_check_core.tcl`` (crossed phases, crossed
       unions, a moved, turned or resized unit, a switch on the wrong
       phase, a buffer on the wrong bias net, an extra switch, missing and
       garbled input). Open: a CI bench of ``biquad_lpf``.
   * - 25
     - The wildcard pending row hides every failing row
     - ``biquad_lpf:spec:*`` covers every spec row of the configuration,
       so a ring row or a core row that fails ends as SIGNOFF OPEN and CI
       passes. The ring bench of the single-stage delay gave 8.4 ns at tt
       and 9.3 ns at fast_hot against the 10 ns row, which CI would have
       passed.
     - blocker
     - The wildcard is dropped and each pending row names one row. The
       ring's delay is two starving devices in series again (L 20 um and
       L 8 um).
     - ``signoff/pending``, and the ring rows in every ``signoff run``.
   * - 26
     - The Cs2 cut is caught by a thin margin
     - On the core bench with the schematic buffer the 20% cut gives
       8.88 kHz at tt, 9.07 kHz at slow_cold and 8.62 kHz at fast_hot
       (nominal 10.38, 10.52 and 10.17 kHz), a drop of 14 to 15%. The
       bandwidth row runs at tt only, so it catches the cut only while the
       nominal bandwidth at tt stays under about 10.5 kHz, and the
       extracted array moved it up by about 0.34 kHz in finding 18.
     - major
     - Solve the units again with the extracted array so that the nominal
       bandwidth sits near 10 kHz, and record the catch margin of the
       fault at each corner.
     - Open with the filter core layout. In CI the cut is caught on the
       core bench by ``core_bandwidth`` (fault ``sampling_cap_cut_core``).
   * - 27
     - A regular FRAME does not show that the phases were in order
     - The filter benches record FRAME only. In one response run at tt the
       held output jumped 1.17 mV for one period with FRAME regular to
       2e-5 of a period, and a ring run at a loose charge tolerance had one
       frame of phases in the order 1, 3, 4, 2 with FRAME in place. Placed
       earlier in the record, the jump moves the attenuation by up to
       1.16 dB.
     - major
     - The filter benches are to record the eight phase signals at the
       core and fail any period out of order or with a gap under 10 ns,
       and any motion of the held output between FRAME rising and phase 4.
     - Partly closed. Every script of the filter benches checks through
       ``bench/phase_order.tcl`` that P1 to P4 rise once a frame in order
       without overlap and reads the held output inside the window from
       FRAME to P4 (``tests/cases/test_held_response.tcl``,
       ``test_held_distortion.tcl``). The halves and unions, the 10 ns gap
       and the held output's motion inside the window are checked by the
       ring bench only.
   * - 28
     - The settings against the ring's fragility rest on one run
     - The charge tolerance of 1e-15 was chosen from one 300 us run at
       fast_hot, about 60 frame periods, judged by FRAME alone. The ring
       bench ran at the default tolerance.
     - major
     - The ring bench runs at the filter benches' settings. A convergence
       run of 200 frame periods per corner at these settings and at half
       the step, with the same phase order and edges within 0.1 ns, is
       still to be made. Flip-flops on two non-overlapping clocks are the
       design alternative.
     - Closed for the lean ring by the convergence runs of finding 47,
       whose margin is shown by the load sweep of finding 46.
   * - 29
     - The ring bench takes a large part of CI and the filter benches do
       not fit it
     - The ring bench of 18 rings in one deck took 12 to 14 minutes a
       corner on one thread. The filter's response runs took 10.7 to
       11.1 minutes and a distortion run about 26 minutes, so the locked
       rows need about 495 CPU minutes against 60 minutes on two cores.
     - major
     - The ring bench is split. ``clock_ring`` holds the two loaded rings
       for 15.7 us and ``clock_ring_start`` runs one ring from each of the
       16 states in turn, 4.3 to 4.7 CPU minutes a corner together. The
       filter's rows can be judged on the core with phases rebuilt from a
       short whole-filter run, with the whole filter at every corner
       outside CI as the cross-check. Until then the filter benches run
       outside CI.
     - The CI time record of this change. With the lean ring a corner
       takes about 26 s for ``clock_ring``, 115 s for ``clock_ring_start``
       and 55 s for ``clock_ring_margin``. Open: the filter benches in CI,
       see findings 37 and 38.
   * - 30
     - No CI row holds the supply total
     - The supply row is pending in CI and no buffer row holds the
       current. Two more tail fingers in each buffer would put the filter
       at about 10.1 uA at fast_hot and pass CI.
     - major
     - Row ``core_supply``: the mean VDD current of the switched core
       (both buffers and the reference) at most 8.5 uA, the supply row less
       the ring's 1.5 uA budget, with the ring's own row beside it.
     - ``core_supply`` (buffer_switched) and ``ring_supply`` at three
       corners in every ``signoff run``.
   * - 31
     - The outside-CI configuration cannot give a verdict
     - ``signoff/filter_benches.toml`` takes its name from its file, so no
       pending row covers it, and its binding rows fail for the missing
       layout. A fault on ``spec:bandwidth`` cannot turn a passing row into
       a failing one while the row fails on the clean copy.
     - major
     - The configuration is used with ``signoff sim`` for the schematic
       figures only, and the fault on ``spec:bandwidth`` is entered when
       the layout exists. The Cs2 cut on the whole filter is run once by
       hand outside CI.
     - Filter netlists and schematic benches, section Capacitor cuts;
       ``release:fault:sampling_cap_cut``.
   * - 32
     - The pending rows did not say what was run
     - The rows still called the netlists and the response bench missing,
       and the document promised figures that did not follow.
     - minor
     - Each row names the configuration, the settings and the last figure
       outside CI.
     - ``signoff/pending``.
   * - 33
     - The filter benches cannot tell which phase FRAME marks
     - With FRAME moved onto phase 2 or phase 4 the response script gives
       the same figures, since the output is read where it is held in
       most phases.
     - minor
     - The filter benches are to check that the held output is still from
       FRAME rising until phase 4 rises.
     - Closed: ``phase_order.tcl`` fails a P1 that rises more than 1/32
       of a period from FRAME, and FRAME high outside P1
       (``tests/cases/test_held_response.tcl``).
   * - 34
     - The core fixture feeds the buffers differently from biquad_core
     - The fixture gives each buffer its own 0.25 uA, the core feeds
       0.5 uA into both reference diodes in parallel, so under mismatch
       only the core splits the reference by the diodes' mismatch.
     - minor
     - The fixture's wiring is compared with the core by
       ``design/check_core.tcl``, which maps its two reference inputs onto
       the core's one. The split under mismatch is left to the filter
       benches.
     - ``tests/cases/test_check_core.tcl``.
   * - 35
     - The filter benches run at a looser tolerance than the core bench
       needed
     - The core bench runs at reltol 1e-6 because 1e-5 moved the 30 kHz
       gain by up to 0.1 dB. The filter benches run at 1e-4, and two runs
       at slow_cold gave 35.07 and 35.24 dB with steps of 50 and 20 ns.
     - minor
     - A convergence pair per bench (half the step and a tenth of the
       reltol, agreeing within 0.02 kHz and 0.05 dB) before the settings
       are fixed.
     - The pairs of finding 47 on the lean ring.
   * - 36
     - The listed misses rest on the core at tt
     - The Cs1 and Cs3 misses are judged on the core bench at tt only, and
       the Cs2 case repeats the fault's run.
     - note
     - The cuts are to be run on the whole filter at every corner outside
       CI. The Cs2 case stays as the case that the row is known to catch.
     - Open with finding 26.

Review of the filter benches and their share of CI
---------------------------------------------------

The benches of ``biquad_lpf`` and the plan to run its binding rows outside
CI, with one response run of the whole filter at tt in CI, went to a
reviewer with no part in them. The reviewer ran its cases in a copy of the
project, one simulation at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 37
     - The plan's CI budget for the filter benches does not hold
     - The plan gives 12 minutes for 11 response runs of 0.5 ms and 18
       minutes for 11 distortion runs on two cores. A run of the whole
       filter costs 0.95 to 1.3 s of one core for each simulated
       microsecond, so the 22 runs cost about 400 core-minutes against
       the 120 of a whole CI run on two cores.
     - major
     - The binding rows of the filter run outside CI with
       ``signoff/filter_benches.toml`` and stay pending with their
       schematic figures. CI holds one response run of the whole filter at
       tt (``signoff/filter_typical.toml``). The CI time is measured.
     - Filter benches, section Run lengths and times.
   * - 38
     - A split of ring and core would fit CI
     - Recording the 16 phase lines of a 20 us run of the whole filter,
       fitting pulse sources to them and driving ``biquad_core`` alone
       gave 10.380 kHz and -0.047 dB at tt against 10.378 kHz and
       -0.055 dB, for 75 s of CPU time against 690 s. The same split read
       the THD 1.7 to 2.1 dB worse than the whole filter (-59.3 against
       -61.4 dB at tt, -55.9 against -57.6 dB at slow_cold). A repeating
       PWL of the recorded edges stopped with a time step too small.
     - major
     - Not taken for the locked rows: the split drives the core's phase
       lines from ideal sources, loses the kickback on the phase lines
       and, on the extracted filter, the coupling of the phase routing,
       and its THD does not agree. It stays the candidate for a CI
       stand-in of the thd rows once its edges reproduce the recorded
       ones.
     - Open. The whole-filter runs outside CI hold the figures.
   * - 39
     - The response step came too early for the mismatch samples
     - With the step at 150 us the held output still moved by 7.4e-4 to
       1.5e-3 of the dc response a period before the step in mismatch
       samples, against the script's 5e-4, so the 8-sample rows failed.
       The core bench puts its step at 252.5 us for this reason.
     - major
     - The step is placed 250 us in and the record is 655 us long.
     - The eight samples at tt of ``signoff run
       signoff/filter_benches.toml --only spec`` pass the drift check
       (Filter benches, section Figures over corners and samples).
   * - 40
     - The seven-column records broke the script tests
     - ``tests/cases/test_held_response.tcl`` gave 29 failures and
       ``test_held_distortion.tcl`` stopped with a Tcl error, since their
       records had three columns.
     - major
     - The records written by the tests carry FRAME and the four phases,
       and the scripts check the phase order through
       ``bench/phase_order.tcl``.
     - ``tests/cases/test_held_response.tcl``,
       ``test_held_distortion.tcl``, ``test_phase_order.tcl``.
   * - 41
     - CI judges the filter's THD only on the core with ideal phases
     - At slow_cold the core bench reads -63.0 dB and the whole filter
       -57.6 dB. On the split at slow_cold the hold switch moves the THD
       from -55.9 dB to -54.0 dB at W 0.42 um and to -60.0 dB at W 4 um,
       so a change of the hold path can move the filter's THD by several
       dB with no CI row seeing it.
     - major
     - The distortion rows are judged outside CI on the whole filter. A
       CI stand-in waits for finding 38.
     - Open. With the lean ring the whole filter reads -61.5 dB at
       slow_cold, 1.5 dB from the core. On the core with ideal phases at
       slow_cold, phase edges of 1 ns read -60.6 dB and of 10 ns -64.0 dB
       against -63.0 dB at 5 ns, so the edges of the phase lines account
       for differences of this size (Filter netlists and schematic
       benches, section Second simulations).
   * - 42
     - The Cs2 fault on the whole filter is caught by a small margin
     - The cut gives 8.880 kHz at tt against the 9 kHz limit. It scales
       the bandwidth by 0.856, so a nominal above 10.52 kHz at tt would
       let it pass. At slow_cold the nominal of 10.568 kHz would give
       about 9.04 kHz. The patch is tied to five units of Cs2.
     - minor
     - The fault stays on the core bench in CI (``sampling_cap_cut_core``).
       A fault on the whole filter is not entered in CI, where it would
       cost another run of the whole filter.
     - ``release:fault:sampling_cap_cut`` stays pending until the fault
       on ``spec:bandwidth`` can be judged on the layout.
   * - 43
     - Rows pending for their cost can never be released
     - A binding row held pending because its bench is too slow for CI
       would stay pending after the layout exists, and the release bars
       allow no open item.
     - major
     - The release is judged with ``signoff run --release`` on the
       configuration that holds the filter benches, outside CI. The
       pending rows name the configuration and its last figures.
     - Open until the layout exists.
   * - 44
     - The ring's hold margin
     - A falling Q waits for its slave's pfet, which CKB drives, so the
       data change follows the same CKB edge that closes the next master.
       With 40 fF and 80 fF added on CKB (about three and five times its
       own load) the order held in all 18 runs at the three corners, the
       least held-high master node falling from 3.14 V to 1.93 V at tt
       with 80 fF.
     - minor
     - None needed on the schematic. The ring's layout is to keep CKB
       skew between the flip-flops well inside that margin.
     - A ring row on the least held-high master node with the ring's
       layout.
   * - 45
     - The outside-CI configuration repeats the CI runs
     - ``signoff/filter_benches.toml`` includes the sign-off
       configuration, so ``--only spec`` also runs the buffer, core and
       ring rows and the tt run of ``filter_response``.
     - note
     - Accepted: about 40 core-minutes on top of the filter benches, and
       the outside-CI run then prints every row.
     - None.

Third round of the plan review
------------------------------

The plan's sections Clock ring, CI budget and Stretch rows went to a
reviewer before the lean ring was built, with a probe of two-bit Johnson
rings. The reviewer stopped after three serious faults. They are that
round's findings 11 to 13, given below with the ring as built.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 46
     - A lean ring stops with a little load on CKB
     - A probe with its master inverter at L 2 um stayed in phase 4 with
       10 fF from CKB to VSS at tt and slow_cold, also at reltol 1e-6 and
       a 2 ns step. The slave keeper pulled the slowed master inverter's
       output from 3.30 V to 0.58 V and the master flipped.
     - blocker
     - Flip-flops of clocked inverters with clocked keepers, whose
       latches cannot both pass data under an overlap of CK and CKB. Rows
       ``ring_load_margin`` (three corners) and
       ``ring_load_margin_mismatch`` (eight samples at tt) add 20 to
       640 fF in doubling steps on CK alone and on CKB alone until the
       ring fails, and hold the largest load held on both to at least
       40 fF.
     - ``signoff sim signoff/biquad_lpf.toml clock_ring_margin --schematic
       --samples 0 --corner tt,slow_cold,fast_hot``: 80 fF on CK at every
       corner (160 fF fails: the slow CK edge lets the ring advance twice
       in a period), 160, 640 and 640 fF on CKB; the eight samples hold
       80 fF. Open: three times the extracted wiring load of CK and CKB on
       the extracted ring.
   * - 47
     - The order check at loose tolerances tests the solver
     - At reltol 1e-3 a probe advanced on falling CLK edges: a master
       node held near 0 V for 560 ns jumped to 2.51 V in one 1.23 ns step
       with its input gate off.
     - major
     - The ring's margin is shown by the load sweep of finding 46.
       Tolerance runs are convergence checks only, made on full-length
       records: response and distortion at tt and fast_hot at the bench
       settings and with half the maximum step and a tenth of reltol and
       chgtol.
     - Filter netlists and schematic benches, section Simulation of the
       ring: the figures agree within the bounds of 0.02 kHz, 0.1 dB and
       0.5 dB of THD.
   * - 48
     - The CI budget closes only at a cost ratio not yet reached
     - The locked rows need about 26.9 ms of whole-filter time, about
       150 minutes on two cores at the probe's 10.9 times the ideal-phase
       core.
     - major
     - ``make cost`` measures the ratio on the first 40 us of the
       distortion deck, and ``cost_stages`` gives the time points each
       stage of the ring adds. The ring as built is 1.7 times faster than
       the first ring on that deck, about 11 times the core, not the 5 of
       the plan. The levers of the plan's CI budget and the time table on
       two cores follow with the filter rows in CI.
     - Filter netlists and schematic benches, section Simulation of the
       ring. Open: the CI time table on two cores.

Review of the lean ring
-----------------------

The ring as first drawn (phases from the gates, complements from
inverters, a square stage of L 6 um) went with the requirements and the
plan to a reviewer with no part in it, who ran its own decks at the
corners, 16 crossings, mismatch, CLK edges of 1 to 20 ns, duty cycles of
30% and 70%, loads on CK and CKB and planted faults in copies of the
project, and stopped after four serious faults. Finding 55 was found by
the filter's distortion bench on the same ring.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 49
     - The gap falls below 10 ns cold at high supply
     - ff, -40 C, 3.6 V: 8.2 ns (8.22 ns at a 1 ns step and reltol 1e-6),
       also 9.2 to 10.0 ns at fs, tt and sf at -40 C. The delay copies are
       fastest cold and at high supply, which no corner pairs. The slowest
       crossing, ss at 125 C and 3.0 V, sets the least width.
     - major
     - Square stage at L 9 um and junction areas on every device. Rows
       ``ring_gap_fast_cold`` (fast_hot at -40 C) and
       ``ring_phase_width_slow_hot`` (slow_cold at 125 C) in every
       ``signoff run``.
     - ``signoff sim signoff/biquad_lpf.toml clock_ring --schematic
       --samples 0 --corner tt,slow_cold,fast_hot``: gap 13.2 ns at
       fast_hot and -40 C, width 1205.3 ns at slow_cold and 125 C.
   * - 50
     - The start bench could not run on the new ring
     - Its ``.ic`` named the old ring's slave nodes, and its script
       expected sixteen phase patterns before the first edge, which two
       bits cannot show.
     - major
     - The bench forces the four latch nodes (both masters and both
       slaves) in their 16 states with CLK starting low, and the two
       masters in their four states with CLK starting high, records the
       latch nodes and checks each forced state, the order and one rise a
       period per phase.
     - Row ``ring_start``: 0 CLK periods at tt, slow_cold and fast_hot.
       ``tests/cases/test_ring_start.tcl``.
   * - 51
     - The ring bench cannot see a union dip or a late complement
     - PA made as NAND(P1B, P2B) dipped to 0 V for 15.1 ns between P1
       and P2, and a slow complement inverter left the pfets of two
       switches of disjoint phases on together for 5.5 ns. The bench
       passed both.
     - major
     - The bench records all 17 outputs. The script fails a dip of a
       union at its inner boundaries, a runt on any output, an output
       that crosses half VDD other than its phases require in a frame and
       FRAME more than 10 ns off P1, and ``gap_ns`` is the least of the
       phase gap and the complement gap at 90% of VDD.
     - ``tests/cases/test_ring_phases.tcl``. The union fault planted in a
       copy fails the script, and the slow complement gives a gap of
       3.9 ns against the 10 ns of ``ring_gap``.
   * - 52
     - The whole filter costs about 8.5 times the ideal-phase core
     - The distortion deck cut to 45 us took 216.9 s with the ring and
       25.5 s with ideal phases in its place. 5 ns CLK edges took 230.7 s.
     - major
     - As finding 48.
     - As finding 48.
   * - 53
     - The library cannot draw the ring
     - The transmission-gate generator takes one L for both devices and
       wires a switch or an inverter. The delay copy (nfet L 20 um, pfet
       L 12 um), the clocked inverters and the NAND, NOR and AOI stacks
       are none of these.
     - minor
     - A device row with a length per device and series wiring, before
       the ring's layout. The schematic carries the junction areas of a
       one-contact row meanwhile.
     - Open with the ring's layout.
   * - 54
     - An inner node of the AOI gate had the name of a port
     - The AOI's series node was named PA, a port of ``clock_ring``.
     - minor
     - Renamed.
     - ``netlist/clock_ring.spice``.
   * - 55
     - The THD follows the order of the two gates of each switch
     - With each phase from its gate and the complement from an inverter
       the nfet of a switch turned off before its pfet. The whole filter
       read -56.9, -53.9 and -50.5 dB at tt, slow_cold and fast_hot
       against -61.4, -57.6 and -57.4 dB with the first ring, and the same
       ring with the square stage at L 8 um read -50.5 dB at fast_hot.
     - blocker
     - The gate gives the complement and an inverter the phase. The
       filter then reads -60.2, -61.5 and -56.4 dB.
     - ``signoff sim signoff/filter_benches.toml distortion --schematic
       --samples 0 --corner C`` (Filter netlists and schematic benches,
       section Simulation of the ring). Rows ``thd`` and ``thd_corners``
       outside CI until the filter's rows run in CI.

   * - 56
     - A phase pulses once at power-up with CLK high
     - With CLK high at power-up both slaves take their masters' levels
       at once, and the decoders put out a full-swing pulse of about 15 ns
       on a third phase before the first CLK edge (P4 from 1.9 to 16.5 ns
       in a start-up record at tt, P1 high at the start).
     - minor
     - None: it comes before the first CLK edge, the counter then moves
       one bit a period, and the output is valid only from FRAME.
     - ``clock_ring_start`` records with CLK starting high; the start row
       holds at 0 CLK periods.
