Filter benches
==============

The benches of ``biquad_lpf`` drive the whole filter, the transistor clock
ring and the core together, from a CLK source of 800 kHz with 20 ns edges,
IREF of 0.5 uA times ``ibias_scale`` from VDD and 20 fF on OUTP, OUTN and
FRAME. Each saves FRAME and P1 to P4 after its own vectors, and each script
takes the whole frames and the output's valid window from
``bench/phase_order.tcl`` (Filter netlists and schematic benches, section
Benches), so a ring out of order fails the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck and script
     - Stimulus
     - Record
     - Figures
   * - response
     - ``bench/response.sp``, ``held_response.tcl``
     - 0.4 V differential step at 250 us
     - 655 us, saved from 180 us
     - ``dc_gain_db``, ``bandwidth_khz``, ``attenuation_30k_db``
   * - distortion
     - ``bench/distortion.sp``, ``held_distortion.tcl``
     - 1 Vpp differential at 1 kHz
     - 1.31 ms, saved from 300 us
     - ``thd_db``, ``supply_ua``
   * - sine
     - ``bench/sine.sp``, ``held_sine.tcl``
     - 0.4 Vpp differential at 30, 10 and 1 kHz in turn
     - 510 us, 510 us and 1.41 ms
     - the response bench's gains, a second simulation
   * - noise
     - ``bench/noise.tcl``, ``noise_netlist.tcl``, ``held_noise.tcl``
     - kT/C sources on the sampling events, inputs at the common mode
     - 600 frames after 20 frames of settling, and a quiet deck
     - ``irn_uv`` (Filter noise)
   * - psrr
     - ``bench/filter_draws.tcl``, ``psrr.sp``, ``supply_rejection.tcl``
     - 10 mV at 1 kHz on VDD, four mismatch draws
     - 760 us a draw, saved from 450 us
     - ``psrr_db``, the least of the draws
   * - feedthrough
     - ``bench/filter_draws.tcl``, ``feedthrough.sp``, ``clock_feedthrough.tcl``
     - inputs at the common mode, four mismatch draws
     - 325 us a draw, saved from 280 us
     - ``spur_db``, the greatest of the draws

Supply rejection and clock feedthrough benches
----------------------------------------------

The ``psrr`` and ``feedthrough`` benches are command benches of
``biquad_lpf``, since each runs several mismatch draws in one run of the
bench. ``bench/filter_draws.tcl`` writes one deck a draw from the header
and netlist that signoff gives, with the mismatch switch of the kit on and
the seeds 1 to 4, runs ngspice in ``draw_1`` to ``draw_4`` of the run folder
and measures each record. It prints the figures of each draw with the
prefix ``draw_N_`` and then the worst draw under the row's name: the least
``psrr_db`` and the greatest ``spur_db``. A simulation that exits non-zero,
a log that reports an error or a record that fails its measurement fails
the bench. The mismatch reaches the buffers, the switches and each MIM
unit, so the differential figures do not rest on the symmetry of the two
halves.

``bench/psrr.sp`` puts a 1 kHz tone of 10 mV amplitude on VDD and holds
both inputs at the common mode. The row's "10 mV supply tone" is read as
the amplitude, because the figure is a ratio of the supply amplitude to the
output amplitude. Read as 10 mV peak to peak it would give the same figure
while the filter is linear. ``supply_rejection.tcl`` reads OUTP, OUTN and
VDD 3/8 of a frame period after each rising edge of FRAME, inside the valid
window from ``phase_order::frames``, and fits a 1 kHz sine and a constant
to the last 60 held samples of each. The rejection is 20 log10 of the
supply amplitude over the amplitude of the differential output. With 200 or
more held samples the script also prints ``psrr_dft_db`` from the DFT over
the last tone period.

The record is saved from 450 us to 760 us, so the fit begins 460 us after
the start. The slowest pole (Q 1.307) rings at about 9 kHz and decays with
about 42 us. In a draw with mismatch the differential output settles from
its level at the operating point to the offset of the draw, from -6.7 mV to
-20.1 mV in the second draw. With the record saved from 300 us, that draw
still held 14 uV of the ringing where the fit began, and the fit read
62.3 dB with a residual of 2.4 uV rms against 0.6 uV in the first draw.
The figure of each draw is printed with ``output_uv`` and ``residual_uv``,
the rms misfit of the held samples.

``bench/feedthrough.sp`` holds both inputs at the common mode and VDD at its
dc level. ``clock_feedthrough.tcl`` takes the continuous differential
output, its course through phase 4 included, over the last eight whole
frames of the record (280 us to 325 us). It integrates the Fourier
coefficients at 200 kHz and 800 kHz by the trapezoid rule on the
simulator's time points. The window is coherent with both, so no window
function is applied. Each spur is given against 0.5 V, the amplitude of a
1 Vpp differential output, and ``spur_db`` is the greater of the two.

The row takes the 1 Vpp output as the reference level, and the bench runs
without the tone. With the tone present, the hold puts images of the tone at
199 kHz, 201 kHz, 799 kHz and 801 kHz, which are signal and not clock
feedthrough. A window that separates them from the spurs has to hold a
whole tone period (1 ms) and would make each draw about four times as long.
The record of a distortion run at tt (1 Vpp at 1 kHz, without mismatch,
``signoff sim signoff/filter_benches.toml distortion --schematic
--samples 0 --corner tt``) shows the size of both. Over its last 200
frames, by the same trapezoid rule, the images are
-46.4 dB and -45.9 dB at 199 kHz and 201 kHz and -60.2 dB and -57.8 dB at
799 kHz and 801 kHz, and the terms at 200 kHz and 800 kHz are -139 dB and
-150 dB. Over the last eight frames of the same record the images leak into
the two terms and read -78.8 dB and -68.3 dB. Spurs that the mismatch of a
draw makes from the signal itself are not covered by the bench.

Where the benches run
---------------------

The figures and times on this page were made with the first clock ring
(four one-hot flip-flops and eight delay drivers). With it a run of the
whole filter costs about a second of one core for each simulated
microsecond, and more when the machine is loaded. The lean ring halves
that, and its response and distortion figures at the three corners are
given in Filter netlists and schematic benches, section Simulation of the
ring; the mismatch samples and the stretch benches have not been run on
it. The locked
rows need eleven runs of the response bench and eleven of the distortion
bench (three corners and eight mismatch samples at tt), about 400
core-minutes in all, against the 120 core-minutes of a 60-minute CI run on
two cores, of which CI as committed takes about 57, its one run of the
whole filter included. They therefore run outside CI with

    signoff run signoff/filter_benches.toml --only spec

which adds the filter benches to the sign-off configuration and prints
every row. The filter's binding rows stay in ``signoff/pending`` with
their schematic figures until the layout exists. The release is to be
judged with that configuration, where the rows run.

The stretch rows' benches (noise, psrr and feedthrough, at tt) are in the
same configuration and cost about 155 core-minutes together, so they too
run outside CI, where the same command prints their figures.

CI holds one response run of the whole filter at tt, the bench
``filter_response`` with rows ``filter_bandwidth``, ``filter_attenuation``
and ``filter_dc_gain`` at the locked limits (``signoff/filter_typical.toml``).
It is the same deck and script as ``response`` and runs the ring's phase
check on every CI run. The Cs2 cut is caught in CI on the core bench with
ideal phases (fault ``sampling_cap_cut_core``).

Looser simulator settings do not shorten the runs. At reltol 1e-3, with
the default charge tolerance or with 1e-15, 42 to 73 of 80 CLK periods of
a 100 us run were out of order, a latch of a flip-flop flipping within one
time step. At reltol 1e-4 and chgtol 1e-15 a maximum step of 50 ns instead
of 20 ns saved nothing, and device bypass or KLU saved 10% to 20%.

Run lengths and times
---------------------

The times below are wall times of single-thread runs, and for the sine,
noise, psrr and feedthrough benches the CPU times of their ``signoff sim``
commands. The outside-CI run had six simulations at a time pinned to six
of the machine's eight logical cores, beside four other simulations, so
its runs took about 1.8 s for each simulated microsecond. The CI run was
pinned to two logical cores with the rest of the machine idle.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record
     - tt
     - slow_cold
     - fast_hot
     - Samples at tt
     - Where
   * - response
     - 655 us
     - 1222 s
     - 1240 s
     - 1207 s
     - 1161 to 1240 s
     - outside CI
   * - distortion
     - 1.31 ms
     - 2363 s
     - 2400 s
     - 2278 s
     - 2005 to 2367 s
     - outside CI
   * - filter_response
     - 655 us
     - 673 s
     -
     -
     -
     - CI
   * - sine
     - 2.43 ms in three records
     - 2602 s
     -
     -
     -
     - outside CI, once
   * - noise
     - 3.11 ms (600 frames after 20 of settling) and a quiet deck of 500 us
     - 4431 s
     -
     -
     -
     - outside CI
   * - psrr
     - 760 us a draw, four draws
     - 3288 s
     -
     -
     -
     - outside CI
   * - feedthrough
     - 325 us a draw, four draws
     - 1464 s
     -
     -
     -
     - outside CI

The outside-CI run of ``signoff/filter_benches.toml --only spec`` took
1 hour 54 minutes from start to verdict, the buffer, core and ring rows
of CI included.

A clean clone of main at commit 76c4370, run by

    taskset -c 6,7 env CI=true HOME=$(mktemp -d) bash .ci/run

took 2162 s (36.0 minutes) of wall time and 3439 s (57.3 minutes) of CPU
time on two logical cores, and ended with ``SIGNOFF OPEN``. Of that, the
spec check took 1667 s and the faults 289 s. A machine of two whole cores
is expected to take about the same or less, since two logical cores of
this machine may share one physical core. The CPU time divided by two is
28.7 minutes, the bound for perfect packing.

With the lean ring, its margin bench and its crossing rows, a clean clone
at commit 266e7f8 took 2270 s (37.8 minutes) of wall time on two logical
cores by the same command, while a second clean clone ran on two other
cores. The spec check took 1672 s and the faults 342 s. The lean ring's
benches take less time than the first ring's, and the margin bench's
eight samples take about the time saved.

Figures over corners and samples
--------------------------------

The figures below come from the outside-CI run above, on the schematic of
``biquad_lpf`` (the filter has no layout yet, so every row is held on its
schematic item). The records of that run were read again by the scripts as
committed, with the phase check, and gave the same figures. Every record
was in order. The samples are the eight mismatch samples of signoff at tt,
with fixed seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - fast_hot
     - Samples at tt
     - Limit
   * - bandwidth (kHz)
     - 10.378
     - 10.569
     - 10.157
     - 10.343 to 10.386
     - 9.0 to 11.0
   * - attenuation at 30 kHz (dB)
     - 33.62
     - 35.11
     - 33.04
     - 33.58 to 33.69
     - at least 30
   * - dc gain (dB)
     - -0.055
     - 0.002
     - -0.159
     - -0.060 to -0.047
     - -3.0 to 0.5
   * - THD (dB)
     - -61.4
     - -57.6
     - -57.4
     - -64.9 to -61.2
     - at most -50
   * - supply (uA)
     - 7.48
     - 5.91
     - 9.09
     - 7.39 to 7.83
     - at most 10

The rows of the limits file hold the bandwidth and dc gain at every
corner and over the samples, the THD likewise, and the attenuation and
supply at every corner. The samples' supply currents are not a row and are
given for reference.

Supply rejection and feedthrough figures
----------------------------------------

Made at tt on the schematic with the ring as committed by

    signoff sim signoff/filter_benches.toml psrr --schematic --samples 0 --corner tt
    signoff sim signoff/filter_benches.toml feedthrough --schematic --samples 0 --corner tt

.. list-table::
   :header-rows: 1

   * - Draw
     - Supply rejection (dB)
     - Output at 1 kHz (uV)
     - Fit residual (uV rms)
     - Spur at 200 kHz (dB)
     - Spur at 800 kHz (dB)
   * - 1
     - 68.15
     - 3.91
     - 0.50
     - -90.50
     - -102.59
   * - 2
     - 74.79
     - 1.82
     - 0.29
     - -85.73
     - -95.01
   * - 3
     - 72.57
     - 2.35
     - 0.65
     - -82.50
     - -95.22
   * - 4
     - 71.25
     - 2.74
     - 0.28
     - -81.67
     - -97.67
   * - limit
     - at least 40
     -
     -
     - at most -60
     - at most -60

The worst draws give ``psrr_db`` 68.15 dB and ``spur_db`` -81.67 dB. The
output tone of a few microvolts is fitted over 0.3 of its period, and the
figure of the first draw moved from 70.22 dB to 68.15 dB when the record
was moved from 300 us to 450 us, so each rejection figure is good to a few
decibels. The limit is met by 28 dB.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated a draw
     - Saved and used
     - CPU time of the bench
   * - psrr
     - 760 us
     - 450 us to 760 us, the last 60 held samples (300 us)
     - 54.8 min
   * - feedthrough
     - 325 us
     - 280 us to 325 us, the last 8 whole frames (40 us)
     - 24.4 min

The CPU times are the user times of the ``signoff sim`` commands, on a
machine shared with up to eight other simulations. In the first
feedthrough draw the 200 kHz term moves by 0.07 dB between windows of one
and eight frames, so the output has settled. The plan gives noise, psrr
and feedthrough 10 minutes of CI together, and the two benches take about
80 minutes.

Imbalance checks
----------------

Each bench is checked once against a hand estimate by

    signoff sim signoff/filter_checks.toml feedthrough_imbalance --schematic --samples 0 --corner tt
    signoff sim signoff/filter_checks.toml psrr_imbalance --schematic --samples 0 --corner tt

Both run ``filter_draws.tcl`` with ``-imbalance``, which copies the netlist
into the run folder with the units of one capacitor of the N half 1% wider
and runs one draw without mismatch, so the imbalance is the only difference
between the halves. With the kit's edge extension of 0.15 um a unit of
W 6.28 um holds 82.7 fF and the wider unit 0.98% more. The inputs of each
estimate were read from the record of the same run.

.. list-table::
   :header-rows: 1

   * - Check
     - Capacitor widened
     - Hand estimate
     - Simulated
   * - feedthrough_imbalance
     - hold (Xhold_n1 to Xhold_n4)
     - -102.3 dB at 200 kHz
     - -103.38 dB at 200 kHz (``spur_200k_db``)
   * - psrr_imbalance
     - Cs1 (Xcs1_n1 to Xcs1_n6)
     - 3.85 uV, 68.3 dB
     - 3.80 uV, 68.41 dB (``psrr_db``)

In the feedthrough check the hold switch leaves charge on OUTP and OUTN as
phase 4 falls, which steps the common mode of the held output by
0.939 mV (the held level less the level 10 ns before phase 4 falls).
OUTN carries the 330.8 fF of the hold, the 20 fF load and about 1.5 fF of
the hold switch, and the wider units add 3.23 fF, so the step on OUTN is
0.92% smaller. The differential output is then a pulse train of 8.61 uV
while the output is held and zero while phase 4 is high (1224 ns of the
5 us frame), since the two halves track B2 alike. Its 200 kHz term is
(2/pi) sin(0.755 pi) of the height, 3.82 uV.
The record holds a pulse of 7.98 uV, 7% below the estimate.

In the psrr check Cs1 hands the charge Cs1 (V(INN) - V(XAN)) to XAN at the
end of phase 1. The wider Cs1 adds 0.98% of that charge, which acts as an
input error of 0.98% of V(INN) - V(XAN) and reaches the output with the
filter's gain (-0.05 dB at dc and at 1 kHz). INN is held at the common
mode, so the 1 kHz part of the error comes from the supply ripple on XAN,
0.396 mV at the end of phase 1, and the estimate is 0.98% of that ripple
at the gain of the filter. The dc
part is a check of its own. XAN sits at 1.651288 V, so the estimate of the
dc offset of the output is 12.5 uV, and the constant of the fit is 13.0 uV.

The record of the psrr check is saved from 450 us to 1.46 ms and holds
more than 200 held samples, so the same run gives the DFT over the last
tone period. It reads 68.45 dB (``psrr_dft_db``) against 68.41 dB from the
fit, whose residual is 0.019 uV rms. The psrr check took 25.8 minutes of
CPU time and the feedthrough check 5.5 minutes.

Stretch rows
------------

The stretch rows are measured at tt by

    signoff sim signoff/filter_benches.toml noise --schematic --samples 0 --corner tt
    signoff sim signoff/filter_benches.toml psrr --schematic --samples 0 --corner tt
    signoff sim signoff/filter_benches.toml feedthrough --schematic --samples 0 --corner tt

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Met
   * - noise
     - 193.6 uV, one standard deviation 23.6 uV (Filter noise)
     - at most 60 uV
     - no
   * - psrr
     - 68.15 dB, the least of four draws
     - at least 40 dB
     - yes
   * - clock_feedthrough
     - -81.67 dB, the greatest of four draws
     - at most -60 dB
     - yes

The noise row is missed by design. The ratio study gives 206.1 uV for the
chosen capacitors and sizes the capacitors that 60 uV would need, about
117,663 um2 of MIM against the 60,000 um2 of the area row. A stretch row
gates nothing, so signoff drops a pending row under it, and the miss is
kept on the printed list by the row ``release:stretch:noise``.
