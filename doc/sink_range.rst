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
commit 47d5b34, with the whole front end extracted as one cell. The sink gate
voltages are taken in the front end at its operating point, and the OTA
alone is driven from the replica on its local supply, as in the front end.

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
     - 0.583
     - 0.207 to 0.757
     - 466
     - 99
     - 174
   * - slow_cold
     - 0.373
     - 0.650
     - 0.191 to 0.718
     - 526
     - 181
     - 68
   * - slow_hot
     - 0.303
     - 0.635
     - 0.243 to 0.687
     - 327
     - 60
     - 52
   * - fast_cold
     - 0.278
     - 0.527
     - 0.193 to 0.782
     - 512
     - 85
     - 255

The tightest ends are both at slow_hot, where the OTA's low limit rises to
0.24 V and its gain falls to about 330. The high end there lost 6 mV to the
local supplies (58.0 mV from the same testbench on commit 4f9b032, built in
``build/before`` by ``make supply-before``), because the OTA's inputs sit at VM,
which falls with the local supply, and the top of its output range follows
them. The residual that the OTA gain leaves is included in the offset rows,
which are run over the whole mean range.
