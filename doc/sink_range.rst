Sink gate against the OTA output range
======================================

The offset loop works only while the sink gate voltage that a mean photocurrent
needs lies inside the range over which the OTA output keeps its gain. The
sink carries the 20 uA of the PMOS source at zero photocurrent and 220 uA at
a 200 uA mean. The OTA range is taken where its DC gain, with its inputs at
the replica level, is at least half of its peak. The design target is 50 mV
of margin at each end on every corner.

The figures below come from the ``range`` testbench, run as
``signoff sim signoff/frontend.toml range --corner CORNER --samples 0`` on
commit cce7831, with the core cells extracted and the other cells schematic.
The sink gate voltages are taken in the whole front end at its operating
point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink gate at 0 uA (V)
     - Sink gate at 200 uA (V)
     - OTA output range (V)
     - OTA peak gain
     - Margin, low end (mV)
     - Margin, high end (mV)
   * - typical
     - 0.306
     - 0.582
     - 0.208 to 0.769
     - 471
     - 98
     - 187
   * - slow_cold
     - 0.372
     - 0.650
     - 0.191 to 0.721
     - 527
     - 181
     - 71
   * - slow_hot
     - 0.303
     - 0.635
     - 0.243 to 0.693
     - 329
     - 59
     - 58
   * - fast_cold
     - 0.277
     - 0.526
     - 0.194 to 0.806
     - 523
     - 84
     - 280

The tightest ends are both at slow_hot, where the OTA's low limit rises to
0.24 V and its gain falls to about 330. The residual that this gain leaves is
included in the offset rows, which are run over the whole mean range.
