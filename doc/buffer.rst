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

The tail is a mirror of a reference diode on IBIAS, 12 to 1. Each buffer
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
     - 0.6
     - 16
     - 2
   * - load (each device)
     - 0.6
     - 16
     - 2
   * - tail
     - 4.0
     - 4.0
     - 12
   * - reference
     - 4.0
     - 4.0
     - 1

The layout is 75.7 by 15.2 um. The pair and its loads share one deep
n-well, the mirror row lies below them in a p+ ring on VSS, and the tail
net is labelled TAIL on its strap so that benches can probe it.

Sizing
------

In the filter the input of the buffer switches between the two sections
and its output charges a sampling capacitor that last held the other
section's value. At the 0.5 V differential peak one pair device carries
only a small part of the tail current, and its output node settles with a
time constant set by that current. The sizing therefore follows the
distortion of each pass in the switched filter core at slow_cold and
fast_hot (``doc/buffer_trade.rst``):

- The overdrive is set by the pair's W/L of 1.2/16. A larger overdrive
  keeps the nearly-off device in moderate inversion at slow_cold, where
  mobility is high. It is bounded by the tail's headroom at the 1.65 V input
  common mode and by fast_hot, where the passes at the higher common mode of
  section B lose linearity as the pair's drain-source voltage falls to one
  gate-source voltage.
- More tail current helps little once the tail runs out of headroom. At 14
  segments the slow_cold pass gained 1.2 dB while the tail at fast_hot left
  saturation (0.876 of its saturated current).
- The sampling capacitor is the strongest lever. At slow_cold the worst
  pass moved from -60.5 dB at 0.5 pF to -63.1 dB at 0.45 pF and -66.1 dB at
  0.4 pF on the extracted cell. The filter's sampling capacitors are 0.4 pF.

In the trade's schematic runs the chosen point keeps the held output of
the fixture at -56.6 dB at fast_hot and the supply with the ring's 1.5 uA
budget at 9.19 uA, and the held output at fast_hot lies 6 to 10 dB above
the worst pass, less than the 12 dB the pass budget allows. A pair of
W = 0.8 um at 0.4 pF reached -58.9 dB at its worse corner in the same runs
and lowers the gate-source voltage at 125 C, which the crossings need
(``doc/crossings.rst``). It is the first candidate for the crossing mend
and is not adopted yet.

The cost of 0.4 pF is kT/C noise. The ratio study's budget at three units
of 133 fF per sampling capacitor gives 187 uV input-referred
(``doc/ratio_study.rst``), against the 60 uV stretch row, which would need
sampling capacitors of about 3.3 pF and more area than the area row allows
(``doc/design_review.rst``, finding 9).

Benches
-------

``bench/buffer.sp`` loads the buffer with one sampling capacitor through a
closed switch, as in the filter, and prints the output common mode, the
tail current, the small-signal differential gain and the -3 dB bandwidth.
It also measures each tail current at the operating point and with both
inputs 0.4 V higher, for this buffer at a 1.65 V input and for a second
buffer fed at this buffer's output common mode, as B2 is fed by B1.

``bench/buffer_switched.sp`` is the filter core (switches of the kit,
ideal capacitors at the ratios of the study, ideal phases with 20 ns gaps)
around two buffers, driven with 1 Vpp differential at 1 kHz. Its post
script ``bench/buffer_passes.tcl`` samples the input and output of each of
the four passes just before the sampling switch opens, fits the output to
the input, and reports the harmonics 2 to 9 of the residual against the
fitted fundamental. Settling that depends on the previous sample is linear
and lands on the fundamental, so the harmonics are the pass's own
distortion. The worst of the four passes is ``thd_db``.

Checks of the figures
---------------------

The loaded bandwidth was compared once with a hand estimate at tt on the
schematic (``signoff sim signoff/biquad_lpf.toml buffer --schematic
--corner tt``, with the devices' operating points printed from the same
deck). An output node sees the transconductance of its load, 4.21 uS for
the two segments. It carries 0.4 pF, 34 fF of load gate-source
capacitance, 9.5 fF of load source-body capacitance and about 5 fF of
switch junction, 449 fF in all, which gives 1.49 MHz against the simulated
1.52 MHz. The extracted cell adds about 30 fF of wiring per output and
measures 1.41 MHz.

The distortion of ``bench/buffer_passes.tcl`` is checked in
``tests/cases/test_buffer_passes.tcl`` against data with a known third
harmonic of -60 dB, which it reads within 0.05 dB, and against data that
is wrong 30 ns after each sampling instant, which it must not read.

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
   * - buffer_thd
     - ``buffer_switched.thd_db``
     - at most -62 dB
     - Four passes can add, so each is held 12 dB below the filter's -50 dB.

Results
-------

Figures of ``signoff run signoff/biquad_lpf.toml`` on the extracted cell,
with the sizes above and 0.4 pF sampling capacitors in the fixture.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - tail current (uA)
     - 2.88
     - 2.32
     - 3.34
   * - gain
     - 0.9983
     - 0.9979
     - 0.9985
   * - bandwidth (MHz)
     - 1.41
     - 1.44
     - 1.27
   * - output common mode (V)
     - 1.842
     - 1.576
     - 2.105
   * - tail saturation
     - 0.964
     - 0.974
     - 0.933
   * - next tail saturation
     - 0.987
     - 0.955
     - 0.993
   * - THD, B1 in section A (dB)
     - -77.0
     - -66.1
     - -78.8
   * - THD, B2 in section A (dB)
     - -72.6
     - -73.9
     - -65.1
   * - THD, B1 in section B (dB)
     - -69.1
     - -66.2
     - -64.6
   * - THD, B2 in section B (dB)
     - -73.0
     - -76.6
     - -66.4
   * - THD, worst pass (dB)
     - -69.1
     - -66.1
     - -64.6

The two buffers of the filter draw 2 x 2.88 uA of tail current and 0.5 uA
of reference at tt, and 2 x 3.34 uA and 0.6 uA at fast_hot, which leaves
2.7 uA of the 10 uA supply row at fast_hot for the clock ring.

The fault ``tail_current_halved`` (``tests/faults/tail_current_halved.patch``)
cuts the mirror to 6 segments. The loaded bandwidth then still measures
0.93 to 1.01 MHz, because small-signal settling follows the square root of
the current, while the worst pass falls to -54.3 dB at tt, -38.0 dB at
slow_cold and -60.1 dB at fast_hot. The fault is entered against
``buffer_thd``, which catches it in the ``signoff run`` of the CI.
