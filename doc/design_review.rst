Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and
hand calculation only. Each finding below has a failing case, the fix that the
design carries and the testbench or run that covers it in this repository.
A second reading of the plan added the finding T1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An NMOS-input OTA cannot pull its output below about 0.43 V (typical)
       and 0.48 V (fast_cold), while the sink needs 0.20 to 0.24 V on its gate
       at 20 uA. At 0 uA the sink would carry 40 to 90 uA against the 20 uA
       source and leave 17 to 97 mV of offset. Sizing at slow_cold hides it.
     - fatal
     - PMOS input pair with an NMOS mirror, replica on the diode side. The
       sink gate needs 0.2 to 0.65 V at every corner and mean, with 50 mV of
       margin to the OTA output range.
     - ``offset`` at 0 uA at every corner, ``loop`` at 0 uA, ``startup``
       at 0 uA and after the 200 to 0 uA step, and the range table in
       ``doc/sink_range.rst``.
   * - R2
     - The bandwidth budget took 1/(2 pi RF CF) and left out the input
       capacitance. With RF (CF + CT/(1+A)) the first plan reached 1.0 to
       1.35 GHz.
     - serious
     - RF near 1.0 kOhm, inverter under 90 um, S2D gain near 1.6 with its
       R-C zero budgeted as an equaliser at slow_cold.
     - ``ac`` (bandwidth, transimpedance, tia_peaking) at slow_cold,
       slow_hot and fast_cold, and ``eye`` at fast_cold.
   * - R3
     - A PRBS source that starts on a bit puts the transient operating point
       20 uA off the mean. The loop keeps that error through the whole run
       and the eye reads about 30 mV low.
     - serious
     - The input is a DC source at the mean plus a data source that is zero
       at t = 0 with its first edge after t = 0. The eye and function
       testbenches print the differential output at their operating point.
     - ``tests/test_prbs.py`` (zero at t = 0, first edge after t = 0, data
       mean) and ``op_offset_mv`` of ``eye`` and ``function``.
   * - R4
     - The S2D pair needs 10 um2 per device for the offset budget, which at
       the TIA's current density draws about 2 mA, not the 0.6 mA first
       budgeted. Kept at 0.6 mA, about one run in ten has a slow_cold sample
       over 15 mV.
     - serious
     - The S2D is budgeted at about 2 mA (typical), with its resistors sized
       at slow_cold. Total power stays near 4.4 mW.
     - ``offset_mismatch`` (30 samples at slow_cold) and ``power``.
   * - R5
     - With a 20 uA OTA tail (Gm about 0.13 mS) the integrator needs about
       113 pF, more area than the rest of the front end.
     - serious (area)
     - Gm of 10 to 15 uS from a tail near 1 uA in weak inversion, so C is
       10 to 15 pF.
     - ``loop`` (crossover and phase margin) and ``ac`` (high-pass corner).
   * - R6
     - The sensitivity stretch row had no budget line. With 10 mV of output
       offset the OMA comes to about -16.2 dBm.
     - stretch at risk
     - The sensitivity row uses each corner's own residual offset, and the
       datasheet also gives it at the largest of the 30 mismatch offsets.
     - The ``budget`` command bench, not built yet (listed in
       ``signoff/pending``).
   * - T1
     - The assembled front end would only be checked for DRC and LVS, and
       its rows run on separately extracted cells joined by ideal nets. The
       coupling of the IN and tia_out routes across RF (about 7 fF) and the
       route loads on IN and the outputs would never be simulated, so the
       bandwidth can fall below 1.4 GHz while every row passes.
     - serious
     - Until the top level is drawn, ``circuits/frontend.sp`` carries
       estimated route loads, including a coupling element across RF.
       Raising that element from 2 to 7 fF lowers the schematic bandwidth at
       slow_cold from 1.48 to 1.44 GHz (``ac`` testbench at slow_cold on a
       copy of commit a5e19ca with only that element changed), so little margin
       is left for the drawn routes. When
       it is drawn, the front end is extracted as one cell with its top-level
       routing, and the transimpedance, bandwidth, noise, eye and model rows
       run on that netlist.
     - Not built yet: the top-level extraction is listed in
       ``signoff/pending``.
