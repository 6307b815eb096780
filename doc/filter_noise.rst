Filter noise
============

The kT/C noise of ``biquad_lpf`` is measured on the schematic by a
transient bench. A transient analysis has no device noise, so each
sampling event of the phase plan is given a random voltage source in
series with the switch that closes its loop. The source takes a new value
while its switch is closed, holds it until the switch opens, and has the
variance kT/C of that loop. The held differential output is read once a
frame, and its noise from 100 Hz to 10 kHz is divided by the dc gain.

Sources
-------

The events are those of the period model in "Capacitor ratio study"
(section "kT/C noise") less the two releases of the B2 input, which are
described below. The loop capacitance follows the same rules:

- a capacitor C that samples a buffer output or the input leaves kT/C,
- a floating switch that joins Cs to a node of capacitance Ci leaves
  kT(Cs + Ci)/(Cs Ci), with the buffer input (Csw) counted in Ci while it
  is joined,
- a buffer-input switch leaves kT(Csw + Ci)/(Csw Ci) with Ci of its node
  alone.

The capacitances are single ended, with Ci2 and Ci4 at twice the drawn
capacitor between the halves. Each is its unit count in ``design/sizes.tcl``
times one MIM unit of 6.28 um by 6.28 um, which the kit's model makes
83.00 fF at tt (camimc, cpmimc, m3_dw and tol_m3 are read from the files
that the run's header includes). The bench fails when the units of
``biquad_core`` in the netlist differ from the sizes file. Csw is the
16.6 fF per buffer input that the ratio study is solved with, and Cp is
0 fF. The sources of one half at 27 °C are listed below. The N half has
the same sources on its own nets.

.. list-table::
   :header-rows: 1

   * - Event
     - Switch
     - Source on
     - Changes in
     - Loop (fF)
     - Sigma (uV)
   * - Cs1 shared with XA
     - 2
     - S1
     - phase 1
     - 287.6
     - 120.0
   * - B1 output sampled on Cs2
     - 5
     - B1 output
     - phase 1
     - 415.0
     - 99.9
   * - Cs2 shared with YA
     - 6
     - S2
     - phase 2
     - 344.0
     - 109.8
   * - B2 output sampled on Cs3
     - 12
     - B2 output
     - phase 2
     - 332.0
     - 111.7
   * - B1 input released from XA
     - 3
     - XA
     - phase 2
     - 16.2
     - 505.8
   * - Cs3 shared with XB
     - 13
     - S3
     - phase 3
     - 281.3
     - 121.4
   * - B1 output sampled on Cs2
     - 5
     - B1 output
     - phase 3
     - 415.0
     - 99.9
   * - Cs2 shared with YB
     - 7
     - S2
     - phase 4
     - 189.5
     - 147.9
   * - B2 output sampled on the hold
     - 14
     - B2 output
     - phase 4
     - 332.0
     - 111.7
   * - B1 input released from XB
     - 4
     - XB
     - phase 4
     - 16.5
     - 501.9
   * - Input sampled on Cs1
     - 1
     - IN
     - phase 4
     - 498.0
     - 91.2

Switch 5 samples B1 in phases 1 and 3, and its source takes two values a
frame. Switches 10 and 11 drive the lower plates of Ci1 and Ci3 and carry
no source, as in the model.

A buffer-input switch stays closed for a whole half, and the model frees
its charge when it opens at the end of the half. A series source holds the
buffer input away from its node for as long as it is applied, and the
buffer output carries the offset to every capacitor that samples it. The
sources of switches 3 and 4 are therefore applied only in the second phase
of their half, in which B1 is not sampled, and act as the release. B2 is in
use in both phases of each half. In the first it drives the lower plate of
Ci1 or Ci3, which XA or XB follows into the sample of B1 on Cs2, and in
the second Cs3 or the hold samples it. The releases of the B2 input from
YA and YB (switches 8 and 9) carry no source for that reason. In the model
they give 30.8 and 28.7 uV of the 206.1 uV total.

Bench
-----

``bench/noise.tcl`` is a command bench of ``biquad_lpf`` that takes the
number of frames of its record. It writes two copies of the netlist that
signoff supplies, with the sources in ``biquad_core``, and a deck for each:

- ``noise.sp`` with the sources at their size and both inputs at the common
  mode,
- ``quiet.sp`` with the sources at zero and a differential step of 0.4 V at
  150 us.

Each source is placed between its net and both devices of its transmission
gate, and the writer fails when either device is missing or is not on that
net. The sources are also listed in ``sources.txt`` of the run folder. The
command exits non-zero when ngspice exits non-zero or its log holds an
error.

Each value is a Gaussian draw of ``trrandom`` (type 2), which repeats
with the seed of the header. A ``trnoise`` source differs from run to run,
and five runs long enough for a spread under 10% would cost five times one
run of that length. A single seeded run is made instead, and its
statistical uncertainty is estimated from the periodogram. The
configuration runs the bench with 600 frames.

The ring is started in phase 1 with both counter bits low by ``.ic``, as
in the ring bench. Phase 1 then rises again 4.375 us after the start, and
each phase follows its CLK edge. A source changes 0.2 us after the CLK
edge that starts its phase, about 0.16 us after the phase has risen, and
settles for the rest of the phase. The draw reaches its series source through an RC of
20 ns, and a pulse window applies it from 30 ns before the change until
1.17 us after, when the switch has opened. Outside the window the source
is zero, and a switch closes without the value of the last frame. The RC
and a delay of 50 ns on the source of switch 5 are workarounds:

- a ``trrandom`` value stepping in series with a closed switch stopped a
  run with a time step too small,
- the breakpoints of the source of switch 5 came within 1e-20 s of those
  of the other sources and stopped a run the same way.

The decks use the options and the 20 ns maximum step of the response
bench. The noise deck saves from 20 frames after the first draw, when the
noise of the slowest section has built up.

Measurement
-----------

``bench/held_noise.tcl NOISE QUIET DC_GAIN_DB FIRST_CHANGE`` takes the held
output 3/8 of a period after each rising edge of FRAME, inside the window
from FRAME to phase 4 that ``phase_order::frames`` returns, which also
checks the phase order. It fails when fewer than 64 whole frames are
found, when the input of the noise record moves by more than 1 uV, or when
a source changes before its phase rises or later than 1/8 of a period
after.

The mean is removed and the periodogram of the held differential output
is taken. Bin k holds the power from k - 1/2 to k + 1/2 bin widths, and
the first bin stands for the band from 0 Hz. The part of the band below
half a bin is thereby read at the density of the first bin, where the
kT/C noise is flat. The bins are weighted by their overlap with 100 Hz to
10 kHz and by the squared sinc of the hold, summed, and the root is
divided by the dc gain (``irn_uv``). The ordinates of a periodogram spread
as widely as their mean. The uncertainty of the band power is taken as the
root of the sum of the squared terms, and that of ``irn_uv`` as half of it
(``irn_uncertainty_uv``).

The dc gain is that of ``bench/held_response.tcl`` on the quiet record, the
measurement of the response bench. The numerical floor (``floor_uv``) is
the rms of the held output of the quiet record before its step, divided
by the dc gain. It covers the whole band to half the frame rate, and the
script fails when it is not below a tenth of ``irn_uv``.

Buffer noise
------------

``bench/buffer_noise.sp`` runs ``.noise`` on one buffer at the operating
point of ``bench/buffer.sp``, with the differential input taken from one
source through noiseless controlled sources and each output loaded by Cs2
(415 fF) without its switch. The kit gives a fully-on
``nfet_g5v0d10v5`` a negative thermal noise, so a closed switch would make
``.noise`` read low.

Results
-------

The figures were made on the schematic at tt, one run each, by

    signoff sim signoff/filter_benches.toml noise --schematic --samples 0 --corner tt
    signoff sim signoff/filter_benches.toml buffer_noise --schematic --samples 0 --corner tt

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Input-referred noise from 100 Hz to 10 kHz (``irn_uv``)
     - 193.56 uV
   * - Statistical uncertainty (``irn_uncertainty_uv``)
     - 23.65 uV
   * - Numerical floor (``floor_uv``)
     - 0.1765 uV
   * - DC gain of the quiet record
     - -0.0559 dB
   * - Record
     - 600 frames, bins of 333.33 Hz
   * - Capacitor ratio study, the 11 events of the bench
     - 201.7 uV
   * - Capacitor ratio study, all 13 events
     - 206.1 uV
   * - Buffer alone, input-referred, 100 Hz to 10 kHz (``band_irn_uv``)
     - 65.4 uV
   * - Buffer alone, output on Cs2, 1 Hz to 10 GHz (``sampled_output_uv``)
     - 270.7 uV
   * - Limit of the stretch row ``noise``
     - at most 60 uV

The run of the noise bench took 74 minutes of CPU time, 10.7 of them
for the quiet record, on a shared machine.

The model figure for the bench's events is the sum in quadrature of the
table in the ratio study without the releases of the B2 input. The bench
reads 193.56 uV against it, 4% lower and within 30%. The uncertainty is
12% of the result. It falls with the root of the record length, and under
10% would take about 900 frames. The floor is 0.1% of the result. The
stretch row of 60 uV is missed, as the study predicts for these
capacitors.

The window and the omission of switches 8 and 9 follow from three runs of
64 frames with earlier versions of the writer. With every source held
until its next draw, the sources of switches 3, 4, 8 and 9 included, the
bench read 542 ± 171 uV, and without those of switches 8 and 9 it read
864 ± 265 uV. With the window and without them the same length read
279 ± 107 uV.

The buffer's own noise is in neither the bench nor the model. One buffer
refers 65.4 uV to its input in the band, and a differential sample of its
output on Cs2 carries 270.7 uV of its wideband noise, against 141 uV from
the two kT/C sources of that sample (99.9 uV on each half). The filter's
noise with the buffers' own noise included has not been run.

Tests
-----

``tests/cases/test_held_noise.tcl`` checks the measurement against
synthetic records whose held output is a sum of tones on DFT bins, true
until phase 4 rises and wrong in phase 4. It reads the power of two tones
in the band, leaves out a tone above it, weights the first bin and the bin
across 10 kHz by their share of the band, divides by the dc gain in both
directions and gives the uncertainty of the formula above. Each limit is
run just inside and just past (64 frames, 16 floor frames, a floor of a
tenth of the result, a change 1/8 of a period after its phase, an input
that moves by 1 uV). A sample past the rise of phase 4, a quiet record
without a step, a FRAME that never rises, two phases swapped, missing
files and a garbled line or gain fail.

``tests/cases/test_noise_netlist.tcl`` checks the writer on the committed
netlists: the unit from a kit of known parameters (83.00 fF), hand values
of the loops, the 20 sources with their delays and windows, and the gates
moved onto the new nodes. A switch that is missing or on another net, a
missing core, units that differ from the sizes file and a kit parameter
that is missing or garbled fail. The command exits non-zero when ngspice
exits non-zero, reports an error or writes no record.
