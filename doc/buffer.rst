Buffer
======

The cell ``buffer`` is the open-loop unity-gain buffer of the filter, used
as B1 and B2. It is drawn by ``layout/buffer.tcl`` with the
``differential_pair`` generator and Magic's device generator, and its
netlist is ``netlist/buffer.spice``.

Circuit
-------

An nfet_g5v0d10v5 pair steers the tail current into two diode-connected
nfet loads that run from VDD to the outputs. The pair sits in an isolated
p-well tied to its tail and each load in its own isolated p-well tied to its
output, so no device sees body effect. A load carries the current of its
pair device and has the same size, so each output lies one gate-source
voltage of that current below VDD. The output therefore repeats the input's
differential voltage whatever the device law, and the gain is set by output
conductance alone. The pair device on INP drains into OUTN, which makes the
cell non-inverting from INP-INN to OUTP-OUTN.

The tail is a mirror of a reference diode on IBIAS, 13 to 1. Each buffer
takes a quarter of a microamp into IBIAS, so the filter's two buffers share
the filter's 0.5 uA reference on one net.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - differential input
   * - OUTP, OUTN
     - output
     - differential output, common mode VDD less one gate-source voltage
   * - IBIAS
     - input
     - reference current into the diode (0.25 uA nominal)
   * - VDD, VSS
     - supply
     - VSS is the only net on the substrate

.. list-table::
   :header-rows: 1

   * - Group
     - W (um)
     - L (um)
     - Segments
   * - pair (each device)
     - 0.75
     - 8.5
     - 1
   * - load (each device)
     - 0.75
     - 8.5
     - 1
   * - tail
     - 4.0
     - 4.0
     - 13
   * - reference
     - 4.0
     - 4.0
     - 1

The layout is 32.9 by 20.3 um (667 um2). The pair and its loads share one
deep n-well. The pair is drawn as two single segments with a shared source
on the axis, and each load in its own well on either side of it. The
mirror is folded into two rows below them in a p+ ring on VSS, with the
reference in the middle of the lower row, and the tail net is labelled
TAIL on its strap so that benches can probe it.

Sizing
------

The input of each buffer is switched between the two filter sections every
half period, so its capacitance is a switched capacitor that carries charge
from XA to XB and from YA to YB. The first sizing (two segments of W 0.6 um
and L 16 um per device) put 42 fF on each input, 10.5% of a 0.4 pF sampling
capacitor, and pulled the bandwidth of the filter to about 7.4 kHz. The
capacitance that the ratio study can absorb sets the gate area, and the
distortion of each pass in the switched filter core at slow_cold and
fast_hot sets the rest (Buffer sizing trade):

- The ratio study (Capacitor ratio study) solves the units with the
  switched capacitance per input, Csw, and finds no ratios that place the
  poles on target above 17.4 fF with the chosen sampling capacitors. Csw is
  the input of the buffer plus 2.4 fF of junction and overlap of its two
  section-select switches (W 1 um transmission gates), so the buffer input
  has to stay near 15 fF.
- At the 0.5 V differential peak one pair device carries only a small part
  of the tail current, and its output node settles with a time constant set
  by that current. This limits the passes at slow_cold, which need
  overdrive (a W/L near 0.09) and tail current.
- At fast_hot the passes fed by a buffer lose linearity. Their input common
  mode is the previous output, one gate-source voltage below VDD, so the
  pair's drain-source voltage is about one gate-source voltage less the
  signal, and its saturation margin is about one threshold voltage. These
  passes came out 1 to 2 dB better in the trade with single segments at or
  above W 0.75 um, where the kit's nfet_g5v0d10v5 model changes bin, than
  below it.
- The chosen point is one segment of W 0.75 um and L 8.5 um for the pair
  and for each load, with 13 tail fingers. The point that the review
  suggested (W 0.42 um, L 5.6 um, 5.5 fF) missed the pass budget at
  slow_cold and fast_hot on the schematic (-63.6 and -64.2 dB), and
  W 0.8 um with L 10 um (18.0 fF) met the budget with 12 fingers but puts
  Csw above what the ratios can absorb.

The thirteenth tail finger costs about 0.3 uA per buffer at fast_hot. In
the trade's schematic runs the supply with the ring's 1.5 uA budget reaches
9.81 uA at fast_hot, 0.19 uA inside the 10 uA supply row, against 9.19 uA
with 12 fingers. The margin for the clock ring is therefore small; a
smaller reference share (a longer mirror at half the reference current per
buffer) is the next lever if the ring needs more.

The cost of sampling capacitors near 0.4 pF is kT/C noise. The ratio
study's budget for the chosen units gives 206 uV input-referred, against
the 60 uV stretch row (Design review, finding 9).

Benches
-------

``bench/buffer.sp`` loads the buffer with one sampling capacitor through a
closed switch, as in the filter, and prints the output common mode, the
tail current, the small-signal differential gain and the -3 dB bandwidth.
It also measures each tail current at the operating point and with both
inputs 0.4 V higher, for this buffer at a 1.65 V input and for a second
buffer fed at this buffer's output common mode, as B2 is fed by B1. From
the same AC run it prints ``input_cap_ff``, the capacitance of one input
with the two inputs driven in antiphase, which is the charge that each
input carries between the sections per volt of its own swing.

The filter core fixture (``bench/core_fixture.spice``) holds both halves of
the core with switches of the kit, the capacitors as MIM units of the kit
(``bench/core_capacitors.spice``, written from ``design/sizes.tcl`` by
``design/write_capacitors.tcl``), ideal phases with 20 ns gaps and the two
buffers. ``bench/buffer_switched.sp`` drives it with 1 Vpp differential at
1 kHz. Its post script ``bench/buffer_passes.tcl`` samples the input and
output of each of the four passes just before the sampling switch opens,
fits the output to the input, and reports the harmonics 2 to 9 of the
residual against the fitted fundamental. Settling that depends on the
previous sample is linear and lands on the fundamental, so the harmonics
are the pass's own distortion. The worst of the four passes is
``thd_db``. The held output, sampled where the hold stops tracking B2, gives
``held_thd_db`` against its own fundamental. The same run prints
``core_supply_ua``, the mean current drawn from VDD over the saved 1 ms,
which is both tails and the reference, since the fixture's phases draw
nothing from VDD.

``bench/core_response.sp`` applies a 0.2 V differential step to the same
fixture. Its post script ``bench/held_response.tcl`` takes the held output
once per period from the rising edges of phase 1, which the deck saves as
FRAME, and checks the order of the four phases as on the filter benches.
It differences the sequence into the impulse response and evaluates its
DFT times the sinc of the hold.
It prints the dc gain, the -3 dB bandwidth and the attenuation from 1 kHz
to 30 kHz of the held output, so the switched input charge of the
transistor buffers is in the figure.

Checks of the figures
---------------------

The loaded bandwidth was compared once with a hand estimate at tt on the
schematic of the first sizing (``signoff sim signoff/biquad_lpf.toml buffer
--schematic --corner tt``): gm/(2 pi C) gave 1.49 MHz against 1.52 MHz
simulated.

The input capacitance was compared once with a hand estimate from the gate
area. The gate oxide of nfet_g5v0d10v5 is 11.6 nm (2.98 fF/um2), and the
effective gate of W 0.75 um and L 8.5 um, less 0.02 um of width and
0.07 um of length on each side, is 0.71 by 8.37 um. Two thirds of that in
saturation is 11.8 fF. The overlaps add 0.21 fF to the tail and twice
0.21 fF to the drain, which moves against the gate, for 12.4 fF in all.
The schematic gives 14.2 fF at tt, 15% more, which is the gate-to-body
charge of a device in moderate inversion whose p-well rides on the tail.
Extraction adds 3.4 fF of wiring, most of it from the gate contact strip
over the pair's p-well.

The distortion of ``bench/buffer_passes.tcl`` is checked in
``tests/cases/test_buffer_passes.tcl`` against data with a known third
harmonic of -60 dB, which it reads within 0.05 dB for the pass and for the
held output, and against data that is wrong 30 ns after each sampling
instant, which it must not read. The
response of ``bench/held_response.tcl`` is checked in
``tests/cases/test_held_response.tcl`` against sampled first- and
second-order sections in closed form.

The bandwidth of the core was compared once with the ratio study, which
predicts 10.43, 10.54 and 10.27 kHz at tt, slow_cold with high MIM and
fast_hot with low MIM for the chosen units and Csw of 16.6 fF. The
schematic runs of ``bench/core_response.sp`` (``signoff sim
signoff/biquad_lpf.toml core_response --schematic --corner C``) give
10.37, 10.52 and 10.17 kHz, within 1%.

Rows
----

The rows are the project's own, on the extracted buffer at tt, slow_cold
and fast_hot. Their limits come from the filter's budgets.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Derivation
   * - buffer_gain
     - ``buffer.gain``
     - 0.980 to 1.014
     - Gain error moves the bandwidth by about 1.7% per 1% of gain. Of the
       bandwidth row's 10%, 3% is given to buffer gain, which allows 1.75%
       about the gain of 0.997 that the ratios are solved with.
   * - buffer_bandwidth
     - ``buffer.bandwidth_mhz``
     - at least 0.93 MHz
     - Seven time constants within a phase of 1.25 us less two 20 ns gaps
       and a 5 ns edge give a time constant of at most 0.17 us.
   * - buffer_input_cap
     - ``buffer.input_cap_ff``
     - 10.0 to 18.5 fF
     - The units are solved with 14.2 fF per input. With the units fixed,
       the ratio study moves the bandwidth by 0.47% per fF of Csw. Of the
       bandwidth row's 10%, 2% is given to the input capacitance, which
       allows 4.3 fF either way.
   * - buffer_output_cm
     - ``buffer.out_cm_v``
     - 1.56 to 2.45 V
     - The next pass's tail lies at twice the output common mode less VDD.
       At 3.0 V this is 0.12 V, which the tail needs at -40 C, at 1.56 V.
       2.45 V is the highest section-B common mode at which the buffer's
       headroom was checked.
   * - buffer_tail_saturation, buffer_next_tail_saturation
     - ``buffer.tail_ratio``, ``buffer.next_tail_ratio``
     - at least 0.90
     - The settling and distortion were sized with the tail current at its
       operating point; a tail more than 10% below its saturated current
       has lost the headroom the sizing assumed.
   * - buffer_thd, buffer_thd_mismatch
     - ``buffer_switched.thd_db``
     - at most -64 dB
     - Four passes can add in phase, 12 dB. Each is held 14 dB below the
       filter's -50 dB, which leaves 2 dB for mismatch, the real clock and
       extraction. buffer_thd_mismatch runs 8 mismatch samples at tt.
   * - core_held_thd
     - ``buffer_switched.held_thd_db``
     - at most -56 dB
     - The held output of the core against the filter's -50 dB, with 6 dB
       kept for mismatch, the real clock and the parasitics of the
       capacitor array, which cost about 2 dB at fast_hot in the review's
       run (Design review, findings 18 and 21).
   * - core_bandwidth
     - ``core_response.bandwidth_khz``
     - 9 to 11 kHz
     - The filter's bandwidth row, on the core with transistor buffers.
   * - core_attenuation
     - ``core_response.attenuation_30k_db``
     - at least 30 dB
     - The filter's attenuation row, on the same core.
   * - core_supply
     - ``buffer_switched.core_supply_ua``
     - at most 8.5 uA
     - The filter's 10 uA supply row less the clock ring's 1.5 uA budget,
       which the ring's own row holds.

Results
-------

Figures of ``signoff run signoff/biquad_lpf.toml`` on the extracted cell,
with the core's capacitors of ``design/sizes.tcl`` in the fixture. The
mismatch row runs 8 samples at tt, which gave -69.2 to -67.7 dB for the
worst pass.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - tail current (uA)
     - 3.15
     - 2.53
     - 3.68
   * - gain
     - 0.9982
     - 0.9987
     - 0.9976
   * - bandwidth (MHz)
     - 1.77
     - 1.84
     - 1.56
   * - input capacitance (fF)
     - 17.6
     - 17.5
     - 17.7
   * - output common mode (V)
     - 1.876
     - 1.621
     - 2.121
   * - tail saturation
     - 0.973
     - 0.980
     - 0.946
   * - next tail saturation
     - 0.989
     - 0.977
     - 0.993
   * - THD, worst pass (dB)
     - -68.6
     - -66.3
     - -65.0
   * - THD, held output (dB)
     - -61.4
     - -61.0
     - -56.8
   * - core bandwidth (kHz)
     - 10.21
     - 10.37
     - 9.98
   * - core attenuation at 30 kHz (dB)
     - 33.1
     - 33.7
     - 32.4

The extracted input carries 3.4 fF more than the schematic one that the
units were solved with. The ratio study puts that at -1.6% of bandwidth,
and the core bench on the extracted cell gives 10.21 kHz at tt against
10.37 kHz on the schematic.

At the operating point the two buffers of the filter draw 2 x 3.15 uA of
tail current and 0.5 uA of reference at tt, and 2 x 3.68 uA and 0.6 uA at
fast_hot. Over whole periods of the switched core the tails carry more,
because the inputs of section B sit near 2.1 V at fast_hot. In the trade's
schematic runs the buffers and references draw 8.31 uA at fast_hot, which
leaves 1.69 uA of the 10 uA supply row for the clock ring.

The fault ``tail_current_halved`` (``tests/faults/tail_current_halved.patch``)
cuts the mirror from 13 to 6 segments. The worst pass then falls to
-29.5 dB at slow_cold and lies between -60.7 and -29.5 dB over the three
corners, so ``buffer_thd`` catches it in the ``signoff run`` of the CI.
