Crossings
=========

The specification's corners pair slow devices with low supply, cold and low
reference current, and fast devices with high supply, hot and high
reference current. The crossings that its ranges also allow are run once
outside CI with ``signoff/crossings.toml``, which takes the benches and rows
of ``signoff/buffer.toml`` and adds the crossing corners below. The buffer
has no passive device, so the crossings of capacitance against transistors
wait for the filter.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Reference current
   * - slow_hot
     - ss
     - 3.0
     - 125
     - 0.8
   * - fast_hot_low_supply
     - ff
     - 3.0
     - 125
     - 1.2
   * - fast_cold
     - ff
     - 3.6
     - -40
     - 1.2
   * - sf_cold
     - sf
     - 3.0
     - -40
     - 0.8
   * - sf_hot
     - sf
     - 3.6
     - 125
     - 1.2
   * - fs_cold
     - fs
     - 3.0
     - -40
     - 0.8
   * - fs_hot
     - fs
     - 3.6
     - 125
     - 1.2

Buffer
------

Figures of ``signoff sim signoff/crossings.toml buffer`` and
``signoff sim signoff/crossings.toml buffer_switched`` on the extracted
buffer. Entries that miss a row are marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - Bandwidth (MHz)
     - Output CM (V)
     - Tail saturation
     - Next tail saturation
     - Worst pass THD (dB)
   * - slow_hot
     - 0.9956
     - 0.956
     - 1.537 *
     - 0.958
     - 0.880 *
     - -62.0
   * - fast_hot_low_supply
     - 0.9945
     - 1.269
     - 1.505 *
     - 0.932
     - 0.789 *
     - -59.5 *
   * - fast_cold
     - 0.9993
     - 1.979
     - 2.169
     - 0.972
     - 0.993
     - -72.9
   * - sf_cold
     - 0.9982
     - 1.554
     - 1.687
     - 0.985
     - 0.986
     - -67.3
   * - sf_hot
     - 0.9984
     - 1.221
     - 2.106
     - 0.934
     - 0.993
     - -63.6
   * - fs_cold
     - 0.9981
     - 1.510
     - 1.565
     - 0.972
     - 0.943
     - -64.9
   * - fs_hot
     - 0.9985
     - 1.117
     - 2.040
     - 0.807 *
     - 0.989
     - -67.9

Gain and bandwidth hold at every crossing. The misses are of headroom, at
125 C where the mobility is low and the pair's gate-source voltage is
largest. At 3.0 V the output common mode of one buffer, which feeds the
next, lies one gate-source voltage below VDD, and the next pass's tail sits
a second gate-source voltage lower. At fast_hot_low_supply that leaves the
next tail at 85 mV, where it carries 79% of its saturated current. B1 in
section B is fed at B2's output common mode in this way, and the
distortion of B1 in section A, which follows it, rises to -59.5 dB against
the budget of -62 dB. At fs_hot the tail of a buffer fed at 1.65 V sits at
91 mV.

These misses are not mended yet and stand in ``signoff/pending`` under
``release:crossings:outside_ci``. A mend has to lower the pair's
gate-source voltage at 125 C without losing the overdrive that slow_cold
needs (``doc/buffer.rst``). In the trade's schematic runs a pair of W = 0.8 um at
0.4 pF kept slow_cold at -64.6 dB for the worst pass and improved the held
output, which makes a wider pair in both buffers the first candidate.
Another is a B2 with a larger W/L than B1, which raises the common mode that B1 sees in section B and leaves B2's
own passes, which have margin at slow_cold, as the ones that give up
overdrive. The filter's THD row, which the budget of -62 dB per pass
protects, is judged on the filter once it is built.
