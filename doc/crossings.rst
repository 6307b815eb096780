Crossings
=========

The specification's corners pair slow devices with low supply, cold and low
reference current, and fast devices with high supply, hot and high
reference current. The crossings that its ranges also allow are run once
outside CI with ``signoff/crossings.toml``, which takes the benches and rows
of ``signoff/buffer.toml`` and adds the crossing corners below. The filter
core fixture holds its capacitors as MIM units of the kit, so the last two
crossings pair slow devices with low capacitance and fast devices with high
capacitance.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
     - Reference current
   * - slow_hot
     - ss
     - 3.0
     - 125
     - high
     - 0.8
   * - fast_hot_low_supply
     - ff
     - 3.0
     - 125
     - low
     - 1.2
   * - fast_cold
     - ff
     - 3.6
     - -40
     - low
     - 1.2
   * - sf_cold
     - sf
     - 3.0
     - -40
     - typical
     - 0.8
   * - sf_hot
     - sf
     - 3.6
     - 125
     - typical
     - 1.2
   * - fs_cold
     - fs
     - 3.0
     - -40
     - typical
     - 0.8
   * - fs_hot
     - fs
     - 3.6
     - 125
     - typical
     - 1.2
   * - slow_low_cap
     - ss
     - 3.0
     - -40
     - low
     - 0.8
   * - fast_high_cap
     - ff
     - 3.6
     - 125
     - high
     - 1.2

Buffer
------

Figures of ``signoff sim signoff/crossings.toml BENCH --samples 0`` for the
benches ``buffer``, ``buffer_switched`` and ``core_response`` on the
extracted buffer (one segment of W 0.75 um and L 8.5 um per pair and load
device, 13 tail fingers). Entries that miss a row are marked with an
asterisk.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - Bandwidth (MHz)
     - Output CM (V)
     - Tail saturation
     - Next tail saturation
     - Worst pass THD (dB)
     - Core bandwidth (kHz)
     - Core attenuation (dB)
   * - slow_hot
     - 0.9973
     - 1.242
     - 1.589
     - 0.973
     - 0.958
     - -62.9 *
     - 10.34
     - 33.6
   * - fast_hot_low_supply
     - 0.9923
     - 1.554
     - 1.522 *
     - 0.945
     - 0.835 *
     - -61.0 *
     - 9.98
     - 32.4
   * - fast_cold
     - 0.9989
     - 2.410
     - 2.185
     - 0.975
     - 0.993
     - -74.2
     - 10.01
     - 32.4
   * - sf_cold
     - 0.9981
     - 1.941
     - 1.714
     - 0.986
     - 0.988
     - -65.9
     - 10.22
     - 33.1
   * - sf_hot
     - 0.9983
     - 1.544
     - 2.139
     - 0.956
     - 0.993
     - -62.6 *
     - 10.17
     - 33.0
   * - fs_cold
     - 0.9979
     - 1.874
     - 1.594
     - 0.977
     - 0.967
     - -68.5
     - 10.24
     - 33.1
   * - fs_hot
     - 0.9983
     - 1.441
     - 2.058
     - 0.859 *
     - 0.991
     - -67.4
     - 10.16
     - 33.0
   * - slow_low_cap
     - 0.9987
     - 1.842
     - 1.621
     - 0.980
     - 0.977
     - -70.9
     - 10.10
     - 32.6
   * - fast_high_cap
     - 0.9976
     - 1.555
     - 2.121
     - 0.946
     - 0.993
     - -63.9 *
     - 10.25
     - 33.5

The core's bandwidth and attenuation, the gain and the loaded bandwidth
hold at every crossing. The misses are of distortion and headroom at
125 C. At 125 C the passes fed by a buffer run their pair with a
drain-source voltage of about one gate-source voltage less the signal, so
the saturation margin is about one threshold voltage, which is lowest at
125 C. With the pass budget at -64 dB the worst pass misses at slow_hot
(B1 in section B, -62.9 dB), sf_hot (B2 in section A, -62.6 dB),
fast_high_cap (B1 in section B, -63.9 dB) and fast_hot_low_supply (B1 in
section A, -61.0 dB).

At fast_hot_low_supply the output common mode of one buffer lies one
gate-source voltage below 3.0 V, and the next pass's tail sits a second
gate-source voltage lower, at 98 mV, where it carries 83% of its
saturated current. B1 in section A follows that pass and reaches
-61.0 dB. At fs_hot the tail of a buffer fed at 1.65 V sits at 108 mV
(86%). The one-segment pair improved these figures over the first sizing
(-59.5 dB, 79% and 81%) but does not mend them.

These misses stand in ``signoff/pending`` under
``release:crossings:outside_ci``. The filter's THD row is -50 dB, and four
passes at the worst of these figures add to about -49 dB if they add in
phase, so the filter's own distortion bench at the crossings decides
whether they matter. A mend has to raise the saturation margin of the
chained passes at 125 C. Two candidates are a level shift between the
passes and a higher threshold for the pair (its p-well on VSS instead of
the tail), and both change the plan.

Clock ring
----------

Figures of ``signoff sim signoff/crossings.toml clock_ring --schematic
--samples 0`` for the ring bench at every crossing, on the schematic of the
lean ring (``clock_ring``). The supply figure is that of the bench's second
ring on 3.6 V with its own 3.6 V CLK. The gap is the least of the phase
gap and the complement gap.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least gap (ns)
     - Least width (ns)
     - FRAME delay (ns)
     - Supply at 3.6 V (uA)
   * - tt
     - 22.6
     - 1223.5
     - 0.49
     - 0.434
   * - slow_hot
     - 37.7
     - 1205.3
     - 0.72
     - 0.457
   * - fast_hot_low_supply
     - 28.8
     - 1216.0
     - 0.54
     - 0.583
   * - fast_cold
     - 13.2
     - 1233.4
     - 0.34
     - 0.434
   * - sf_cold
     - 20.0
     - 1223.0
     - 0.53
     - 0.399
   * - sf_hot
     - 25.1
     - 1220.1
     - 0.55
     - 0.545
   * - fs_cold
     - 20.8
     - 1225.2
     - 0.44
     - 0.389
   * - fs_hot
     - 25.1
     - 1219.8
     - 0.49
     - 0.509
   * - slow_low_cap
     - 24.0
     - 1220.5
     - 0.55
     - 0.359
   * - fast_high_cap
     - 22.2
     - 1223.5
     - 0.45
     - 0.583
   * - limit
     - at least 10
     - at least 1200
     -
     - at most 1.5

Every ring row holds at every crossing. The delay copies are fastest at
fast_cold, which sets the least gap, and slowest at slow_hot, which sets
the least width, so both crossings are also rows of every ``signoff run``
(``ring_gap_fast_cold`` and ``ring_phase_width_slow_hot``). The first
ring's least gap was 15.0 ns at fast_cold and its least width 1207.1 ns
at slow_hot.

Whole filter
------------

The distortion bench of ``biquad_lpf`` was run at the four crossings where
a buffer pass or headroom row misses, by ``signoff sim
signoff/crossings.toml distortion --schematic --samples 0 --corner
CROSSING`` (with ``--out`` for runs side by side), on the schematic with
the transistor ring. Every record was in order. The figures are those of
the lean ring, with the first ring's in parentheses.

.. list-table::
   :header-rows: 1

   * - Crossing
     - THD (dB)
     - Supply (uA)
     - Output amplitude (V)
   * - fast_hot_low_supply
     - -51.8 (-52.9)
     - 7.74 (7.95)
     - 0.489 (0.487)
   * - sf_hot
     - -53.3 (-53.7)
     - 8.86 (9.12)
     - 0.493 (0.492)
   * - slow_hot
     - -53.4 (-55.0)
     - 5.69 (5.90)
     - 0.496 (0.495)
   * - fs_hot
     - -58.9 (-59.6)
     - 8.56 (8.80)
     - 0.495 (0.494)
   * - limit
     - at most -50
     - at most 10
     -

The filter meets the THD and supply rows at these crossings on the
schematic, with 1.8 dB of THD margin at fast_hot_low_supply against 6.4 dB
at the specification's worst corner (fast_hot, -56.4 dB). The pass misses
above therefore cost filter margin but do not break a row before
extraction. The response bench was not run at the crossings.
