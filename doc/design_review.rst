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
     - D1 = NOR(Q1, Q2, Q3). The ring is not built yet.
     - The ring bench that forces each of the 16 states is not built yet
       (``release:netlist:clock_ring`` in ``signoff/pending``).
   * - 2
     - THD fails with the budgeted buffer tails
     - In the switched filter the 0.5 V differential peak nearly turns off
       one side of the pair, whose node does not settle within a phase.
     - blocker
     - The buffer is sized in the switched filter core at slow_cold and
       fast_hot (``doc/buffer.rst``, ``doc/buffer_trade.rst``). The pair runs
       at W/L = 1.2/16 for overdrive, with 3 uA tails at the nominal
       reference current and 0.5 pF sampling capacitors.
     - Rows ``buffer_thd`` (worst of the four passes, bench
       ``buffer_switched``) at tt, slow_cold and fast_hot on the extracted
       buffer; the trade runs of ``design/buffer_trade.py``. The filter's own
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
     - open
     - To be repeated on the plan as fixed, by one reviewer, before the
       layout of the filter starts.
     - Open.
   * - 5
     - Budget review
     - Not reported when the first record was made.
     - open
     - As for 4. Case 1 of the second review below is a budget finding.
     - Open.

Findings of the ratio study
---------------------------

The ratio study (``design/ratio_study.py``, report in
``doc/ratio_study.rst``) checked three figures of the plan.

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
     - Rounding with two units per sampling capacitor costs more than 2% of
       bandwidth
     - Two units per Cs rounds Ci1, Ci2, Ci3 and Ci4 to 2, 4, 7 and 2 units
       and gives 9.77 kHz with 0.39 dB of passband peaking (-2.9%).
     - minor
     - Three units per Cs (3, 8, 12 and 2 units) gives 9.98 kHz and no
       peaking. The capacitor array takes three units per Cs.
     - ``python3 design/ratio_study.py`` (figures ``rounding_n2_*`` and
       ``rounding_n3_*``); ``tests/cases/test_ratio_study.py``.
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
       below the row with the 10 uA supply (``doc/buffer_trade.rst``).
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
     - Not built yet. Listed with the ring under
       ``release:netlist:clock_ring`` in ``signoff/pending``.
