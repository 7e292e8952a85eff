Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and
hand calculation only. Each finding below has a failing case, the fix that the
design carries and the testbench or run that covers it in this repository.
A second reading of the plan added the finding T1. The first schematic was
then read cell by cell (F1 to F3), and the plan for the layout, the model and
the error budget was read by itself (L1 to L4). Last, the block testbenches
were run at crossings of the specification's ranges that the locked corners
leave out (X1 and X2). The drawn front end was then read for what a user
would refuse although every row is met (B1), and the plan for the channel's
LDO with power-down was read by itself (B2 to B5). The landed channel was
then run against cases of its own outside CI (P1), and the plan for the
gain stage was checked by hand calculation (G1 and G3). The drawn gain
stage was run at crossings that the channel's corners leave out (S1), and
the plan for a stage gain locked to a resistor ratio was checked by hand
calculation (S2 to S4).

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
       sink gate needs 0.2 to 0.65 V at every locked corner and mean, with
       50 mV of margin to the OTA output range; X2 is the shortfall at the
       fast and hot crossings.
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
     - The ``budget`` command testbench at every corner, and the
       datasheet's sensitivity table at the largest mismatch offset.
   * - T1
     - The assembled front end would only be checked for DRC and LVS, and
       its rows run on separately extracted cells joined by ideal nets. The
       coupling of the IN and tia_out routes across RF (about 7 fF) and the
       route loads on IN and the outputs would never be simulated, so the
       bandwidth can fall below 1.4 GHz while every row passes.
     - serious
     - Until the top level was drawn, ``circuits/frontend.sp`` carried
       estimated route loads, including a coupling element across RF.
       Raising that element from 2 to 7 fF lowered the schematic bandwidth at
       slow_cold from 1.48 to 1.44 GHz (``ac`` testbench at slow_cold on a
       copy of commit a5e19ca with only that element changed). The front end
       is now drawn as the cell frontend and extracted as one cell with its
       routes, and the estimates are gone. Its extraction puts 1.3 fF across
       RF.
     - ``signoff/frontend.toml`` lists frontend with its layout, so every
       testbench that instantiates the front end, and the ``budget`` and
       ``model`` testbenches, simulate the extracted top.
   * - F1
     - The first schematic gave 1.48 GHz at slow_cold. With the route
       estimates raised to 30 fF on IN and on tia_out and 7 fF across RF it
       gave 1.368 GHz, under 1.4 GHz, before any cell was drawn.
     - serious
     - The estimates stayed raised in ``circuits/frontend.sp`` until the top
       level was drawn, and the routed top now replaces them. The inverter is 1.25 times wider, RF is cut to about
       0.82 kOhm and the S2D degeneration capacitor is 26 um square, which
       gives 1.602 GHz and 61.6 dBOhm at slow_cold on the schematic (``ac``
       testbench on commit 72f102d). A
       ``[[goal]]`` in ``signoff/frontend.toml`` holds the lowest corner at
       1.5 GHz. The attempts are in ``doc/failures.rst``.
     - ``ac`` at every corner and the bandwidth goal of
       ``signoff run signoff/frontend.toml``, with the core extracted.
   * - F2
     - Power spreads over the corners, because the inverter and the S2D are
       biased by VM alone: 1.62 mW at slow_cold, 5.28 mW at typical and
       10.97 mW at fast_cold after the resize of F1 (``eye`` testbench on
       commit 72f102d). Only typical is limited.
     - moderate
     - None in the circuit. A per-channel regulator is later work. Power is
       given at every corner in the README.
     - ``power`` (typical) and ``power_mw`` of ``eye`` at every corner.
   * - F3
     - At slow_cold the highest point of the TIA output between 1 MHz and
       20 GHz is the offset loop's bump near 1 MHz, so the peaking row says
       nothing about the TIA pole there.
     - minor
     - The row is kept, and ``ac`` prints ``tia_peaking_hf_db``, the peaking
       above 100 MHz, beside it.
     - ``tia_peaking_hf_db`` of ``ac`` at every corner.
   * - L1
     - A test that asked 6.02 dB for twice the noise would pass a budget
       that prints 20 log10 of an optical power, and reading the eye over
       the full swing as ISI gives 1 - ISI = 0.01.
     - serious
     - The budget prints 10 log10 of OMA over 1 mW, with
       ISI = 1 - eye / (40 uA x Zt0).
     - ``tests/test_budget.py``: 3.01 dB for twice the noise and for half
       the eye, -22.4 dBm for 0.41 uA of noise alone.
   * - L2
     - A core held to 1.5 GHz before routing would leave the routed top near
       1.39 GHz, and a sink configuration held to noise would not see its
       drains loading IN.
     - serious
     - The 1.5 GHz goal held with the raised route estimates in place, and
       holds now on the extracted top. ``signoff/dcoc_sink.toml`` holds the
       bandwidth row.
     - The bandwidth goal of ``signoff/frontend.toml`` and
       ``signoff run signoff/dcoc_sink.toml``.
   * - L3
     - A top cell drawn under another name than frontend would be extracted
       but simulated nowhere, because every testbench instantiates frontend.
     - serious
     - The top cell is named frontend and listed with its layout in
       ``signoff/frontend.toml``. frontend_top names only its configuration.
     - ``signoff run signoff/frontend.toml``, in which the ``model``
       testbench fails unless the front end in its netlist is the extraction
       and prints its transistor count and wiring, and ``signoff run
       signoff/frontend_top.toml`` (DRC and LVS of the whole front end, the
       function row on its extraction). The run's own notes do not name the
       netlist of each cell, which ``signoff/pending`` records.
   * - L4
     - One pole from the TIA and one from the S2D give 1.30 GHz where the
       chained blocks give 1.47 GHz, and missing routing in the block runs
       cancels part of that error.
     - minor
     - The two model poles (a natural frequency and a quality factor, so a
       complex pair is allowed) are fitted to the combined tia and s2d
       response. The error is printed unsigned and the fit error beside it.
     - ``bw_error_pct`` and ``fit_error_pct`` of the ``model`` testbench at
       every corner.
   * - X1
     - Slow transistors at 1.08 V with bcs poly and MIM, a crossing that the
       locked corners leave out, gave 58.76 dBOhm at 0 C and 59.12 dBOhm at
       100 C, under 60 dBOhm, because RF and the S2D loads fall with the
       poly while the inverter and the S2D pair are at their weakest
       (``ac`` testbench of ``corners/crossed.toml`` on the tree of commit
       d610a74). Every other row held at all 25 corners.
     - serious
     - RF is 3.3 um long (0.92 kOhm at typical) and the S2D loads 8.6 um.
       The extracted front end gives 60.39 dBOhm there and 1.578 GHz at
       slow_cold (``signoff run`` on commit 77f8fc9). Longer loads put the
       S2D pair in triode at ff, 100 C, 1.32 V. The attempts are in
       ``doc/failures.rst``.
     - The corner ss_0c_1v08_bcs of ``signoff/frontend.toml``, where every
       row runs in CI, and ``make crossed`` (``doc/crossed.rst``).
   * - X2
     - With fast NMOS at 100 C the sink needs 0.20 to 0.23 V on its gate at
       0 uA, below the OTA's half-gain floor of 0.24 to 0.26 V: the margin
       that R1 asks to be 50 mV is -50 to -17 mV at the four ff corners at
       100 C and at fs, 100 C, and 32 mV at sf, 100 C (``range`` testbench
       of ``make crossed`` on commit e6d314f). The loop still holds the output: at most 3.74 mV of offset
       there without mismatch and 9.04 mV over 30 seeds. With the local
       supplies the margin is -47 to -16 mV there and 33 mV at sf, 100 C,
       with at most 3.81 mV of offset and 11.11 mV over 30 seeds
       (``make crossed`` on commit b379990).
     - minor
     - None yet. The floor is two stacked saturation voltages of the
       cascoded mirror at 100 C: a cascode self-bias resistor of half the
       length lowers it by 10 mV only (schematic ``range`` at every crossed
       corner). Resizing the sink only moves margin between the two ends:
       no size tried gave more than 69 mV for both worst ends together,
       against 100 mV (``doc/failures.rst``). The case is listed in
       ``signoff/pending``.
     - ``range`` and ``offset`` in ``make crossed`` (``doc/crossed.rst``).
   * - B1
     - The TIA output follows VDD by gmp/(gmn+gmp), about 0.56, only while
       RF closes the loop. Above about 400 MHz the input capacitance holds
       IN and the inverter runs open loop, so the TIA output moves by 1.5 to
       2 times VDD near 1 to 2 GHz, while the reference stands still above
       the reference low-pass pole. The differential output gained +5.7 to
       +13.3 dB from VDD (fast_cold worst), so 10 mV of supply noise became
       up to 46 mV at the output (``psrr`` testbench at every corner on
       commit 4f9b032).
     - serious
     - The TIA and the replica run from local supplies, each VDD through
       rppd and lv MOS decoupling (``supply_filter``: 60 Ohm and 17 pF a
       unit, two units for the TIA and one for the replica, pole near
       150 MHz). The two low-pass cells return 58 % of their capacitance to
       the local supply, the share in which the TIA output follows it, and
       the OTA's inputs are isolated by 16 kOhm rhigh resistors, because its
       input pair's capacitance to its n-well would otherwise tie the
       reference to VDD at GHz (``doc/failures.rst``). The highest gain is now -12.5 dB at
       fast_cold and -18.9 dB at ss_0c_1v08_bcs, and the transimpedance there
       60.15 dBOhm (``signoff run`` on commit 47d5b34).
     - The row supply_rejection of ``signoff/frontend.toml`` (at most
       -6 dB at every corner, -10 dB goal) and of
       ``signoff/supply_filter.toml``, and the planted fault
       ``split_cap_to_vss``.
   * - B2
     - With the dominant pole at the pass gate and about 100 pF on VDD, a
       60 deg margin puts the crossover below the output pole at the
       lightest load, so the loop has no gain left at 10 MHz. A 1 mA current
       sink as the lightest load would put that pole near 1 MHz and need
       about 1.5 nF of compensation, and no rejection row above 1 MHz could
       hold.
     - fatal
     - The compensation is a 2 pF cap_cmim from the pass gate to VDDH,
       beside the pass device's own 2 pF of gate, sized with the front end
       itself as the load (2.0 mA at slow_cold, an incremental 114 Ohm, from
       schematic operating points of the front end at 1.15 V while sizing). The
       LDO's rejection is a mask, at most -30 dB from 1 to 100 kHz, with the
       ro of the pass device against the decoupling and the front end above
       the crossover. The channel's -20 dB is the product of that mask and
       the front end's own residue. The LDO with no load runs only in the
       ``enable`` testbench.
     - The rows ldo_phase_margin (crossover 2.2 to 3.3 MHz, margin
       at least 73.6 deg), ldo_rejection and channel_rejection of
       ``signoff/channel.toml`` at every corner (``signoff run`` on commit
       80ffd83).
   * - B3
     - With VREF settled and its filter charged, EN rising shows the
       amplifier 0.6 V of error, so it slews the pass gate down and the
       excess current takes about 100 pF of decoupling up to VDDH, over the
       front end's 1.32 V maximum.
     - serious
     - EN low also discharges the VREF filter's capacitor (``ldo_divider``),
       and the filter (600 kOhm of rhigh and 4 pF, tau near 2.5 us) is the
       soft start: VDD rises with VREFF.
     - The rows enable_settling, enable_peak and enable_offset of
       ``signoff/channel.toml`` at 0 and 200 uA from VDD at 0 and the pass
       gate at VDDH, at every corner, with the LDO alone with no load
       printed in the same run (``enable`` testbench, commit 80ffd83).
   * - B4
     - The amplifier's tail comes from IBIAS, which keeps flowing, so with
       EN low the loop stays alive and works against the pull-down. A pass
       device of 1,500 to 3,000 um leaks 1 to 7 uA with its gate at VDDH at
       the fast corner and 100 C, and a 1.65 V rail would put more than the
       lv devices' 1.5 V drain-source maximum across it.
     - serious
     - EN low pulls the pass gate to VDDH and opens the amplifier's tail
       (``ldo_pass``, ``ldo_amp``). The pass device is 1,000 um at
       l = 0.3 um, which leaks under 1 uA at fast_hot. VDDH runs from 1.35
       to 1.5 V, and every node of the LDO lies between VSS and VDDH. The
       datasheet states that IBIAS keeps flowing into its diode.
     - The rows powerdown and powerdown_vdd of ``signoff/channel.toml``,
       judged at fast_hot and printed at every corner (``ldo_power``
       testbench, commit 80ffd83).
   * - B5
     - The front end's model has no VDDH, VREF or EN, no power-down and no
       supply path, so an integrator's run with EN low would still show an
       eye.
     - moderate
     - ``model/channel.va`` has the channel's ports, the soft start, outputs
       at 0 V and no supply current with EN low, and the measured supply
       rejection as the LDO's ripple on VDD times the front end's high-pass.
     - ``tests/test_channel_model.py`` against the model's equations, and
       the ``channel_model`` testbench of ``signoff/channel.toml`` against
       the extracted channel at typical (commit 80ffd83).
   * - P1
     - EN tied to VDDH and VDDH ramped from 0 in 1 us, with VREF and IBIAS
       present: EN releases the reference filter's discharge at a few
       hundred mV of VDDH, the filter is charged before the amplifier wakes,
       and VDD follows VDDH to 1.336 V at typical and 1.356 V at fast_hot,
       above the front end's 1.32 V.
     - serious
     - ``ldo_hold`` keeps the pass gate at VDDH and the reference filter
       empty until VDDH passes a PMOS diode drop plus 10/7 of an NMOS
       threshold, from a string of 1.6 MOhm, and then lets the soft start
       run. It adds about 1.2 uA to the power-down current at fast_hot.
     - The rows enable_peak and enable_offset of ``signoff/channel.toml``
       also hold the tied-EN power-up with 1 us and 10 us ramps at 0 and
       200 uA at every corner (``enable`` testbench, commit 32d0eb2).
   * - G1
     - The plan's 10 dB from one gm-ZT stage took ZT = RF A/(1 + A) with the
       inverter's open gain. RF and the sampler load the ZT inverter and the
       transconductor's output resistance loads its input, so the node
       equations give 6 to 9 dB at slow_cold within 2 mW, and the channel
       would reach 66 to 68 dBOhm against 70.
     - serious
     - The stage is budgeted at 7 dB with a row of 67 dBOhm and 70 as the
       goal. The drawn stage gives 6.6 dB at slow_cold (9.8 dB at typical and
       11.9 dB at fast_cold) and is held there,
       because more gain also lifts the front end's own supply ripple past
       the channel_rejection row (``doc/failures.rst``).
     - The rows channel_transimpedance, channel_bandwidth and channel_eye
       and their goals at every corner (``channel_ac`` and ``channel_eye``
       testbenches, commit 32d0eb2).
   * - G3
     - The channel's model had two high-pass corners where the circuit has
       three in series (the front end's loop, the couplers and the stage's
       loop). A run of equal bits droops by the sum of the corners, so the
       wander record would understate it by a third at fast_cold.
     - moderate
     - ``model/channel.va`` carries all three, fitted from block runs at the
       corner: the front end's own corner, the couplers' with the stage's
       loop held at its operating point, and the stage loop's from the
       closed stage. ``doc/wander_channel.rst`` gives their sum and the
       31-bit droop at every corner.
     - The ``channel_fit`` testbench and the row channel_model_agreement at
       typical (commit 32d0eb2), ``tests/test_channel_model_bench.py``, and
       ``make wander``.
   * - S1
     - The stage's gain followed its inverters' current on the fixed VDD,
       6.6 dB at slow_cold to 11.9 dB at fast_cold. With slow devices and bcs
       passives the channel gave 65.82 dBOhm (ss, 0 C, 1.35 V) and 66.42 dBOhm
       (ss, 100 C, 1.35 V) against 67, and at fast_cold the extra gain took
       channel_rejection to -21.4 dB and ldo_rejection to -30.6 dB.
     - serious
     - The stage's gain is locked to a ratio of rppd units by a replica loop
       on a rail of its own (S2, S3), and slow_hot takes bcs passives.
     - The rows gmzt_gain and gmzt_gain_mismatch with the channel's rows at
       every corner of ``signoff/channel.toml`` (``.ci/run`` on commit
       c8c732b), and every channel row at the crossings of
       ``corners/crossed_channel.toml`` in ``doc/crossed_channel.rst``
       (``make crossed-channel``).
   * - S2
     - A rail under VDD leaves the inverters' gates near threshold at the
       slow corner, so the stage would have to be 2 to 2.5 times wider, which
       costs the bandwidth row.
     - serious
     - VST is fed from VDDH through the PMOS pass device of ``gmzt_rail``, with
       a ceiling near 1.2 V, and the stage is widened from six and seven
       fingers to eight.
     - The rows gmzt_rail_dropout, gmzt_rail_peak, gmzt_rail_limit and
       channel_bandwidth at every corner (commit c8c732b), and the same at
       the crossings.
   * - S3
     - A constant-gm bias holds only the NMOS transconductance. The PMOS
       share, the output resistance at each VST and the bias's own inversion
       level move the gain by 1.5 to 2 dB over corners against a 1.5 dB
       window.
     - serious
     - The rail's amplifier closes on the gain itself. Two half-scale
       replicas of one side of the stage take VM +- dV/2 from an rppd string
       and the amplifier drives VST until their output difference equals the
       string's outer taps, 10/4 of dV. The replicas' offset over 30 samples
       was 7.3 % at quarter scale and comes to about 5 % by area at half
       scale (not run), over its 3 % budget (``doc/failures.rst``), so the
       stage's gain over the samples is judged directly.
     - The rows gmzt_gain at every corner and gmzt_gain_mismatch over 30
       samples at slow_cold (6.82 to 7.82 dB), and the row gmzt_rail_margin
       at every corner (commit c8c732b), and the ``gmzt_replica`` testbench.
   * - S4
     - Starting every configuration at once would change the build folder
       under a fault check's copy of the project, and one judged PRBS7 period
       alone saves too little for the 30 minutes that CI aims at.
     - moderate
     - Each configuration with faults runs in its own copy of the project
       with its build, outside the project, so every configuration joins one
       pool from the start, longest first, and every PRBS7 run settles for
       one period and judges the next 127 bits.
     - Every log of ``make signoff`` ends with its wall and CPU minutes, and
       ``tests/test_prbs.py`` checks each PRBS7 testbench's stop time and
       power window against the pattern. ``.ci/run`` on a clean clone of
       commit c8c732b took 24 min 10 s and 155 CPU minutes, against 31 min
       57 s and 148 CPU minutes for commit beabf2c on the same machine, and
       a second run on commit 2ff4e43 took 29 min 52 s and 193 CPU minutes.

Planted faults
--------------

Each planted fault is a patch that ``signoff`` applies to a copy of the
project, with first lines that say it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Slip
     - Caught by
   * - ``rf_length`` in ``signoff/tia.toml``
     - The tia's feedback resistor is drawn 3.6 um long, its length before
       the resize of F1, while the schematic has 3.3 um.
     - ``lvs`` of ``signoff run signoff/tia.toml``, which reports the
       resistor length of XRF against the schematic.
   * - ``rf_width`` in ``signoff/frontend.toml``
     - The TIA feedback resistor is entered and drawn at 0.5 um wide instead
       of 1 um, so RF about doubles. The layout still matches the schematic.
       The model moves with it: Zt0 from 63.19 to 69.71 dBOhm, f0 from 1.311
       to 0.967 GHz and the high-pass corner from 93.8 to 198.6 kHz at
       slow_cold (``model`` testbench of ``signoff run`` on commit 77f8fc9,
       and on a patched copy of commit e6d314f).
     - The bandwidth row in the faults check of ``signoff run
       signoff/frontend.toml`` (commit 47d5b34), with 1.119 GHz at
       slow_cold against 1.4 GHz.
   * - ``ota_inputs_swapped`` in ``signoff/frontend.toml``
     - The offset-loop transconductor's inputs are exchanged at the top level,
       in the schematic and in the drawn routes alike, so LVS still matches
       and the loop has positive feedback.
     - The offset row in the faults check of ``signoff run
       signoff/frontend.toml`` (commit 47d5b34), with 367 to 658 mV over the
       five corners against 15 mV.
   * - ``split_cap_to_vss`` in ``signoff/frontend.toml``
     - The upper low-pass capacitor is entered with its bottom plate on VSS
       and drawn with that plate joined to the lower one's, so the whole
       low-pass capacitor returns to VSS as before the local supplies.
     - The supply_rejection row in the faults check of ``signoff run
       signoff/frontend.toml`` (commit 80ffd83), with -4.0 to -1.3 dB over
       the five corners against -6 dB. The top-level strap of the local
       supply is drawn shorter in the fault, so that it meets the low-pass
       cell's VLOCAL stub and not the joined plate, and the fault's layout
       matches its schematic (``doc/failures.rst``).
   * - ``ldo_inputs_swapped`` in ``signoff/channel.toml``
     - The gates of the LDO amplifier's input pair are exchanged, in the
       schematic and in the drawn cell alike, so LVS still matches and the
       LDO's loop has positive feedback.
     - The vdd_regulated row in the faults check of ``signoff run
       signoff/channel.toml`` (commit 80ffd83), with VDD at 1.31 to 1.44 V over
       the five corners against 1.115 to 1.185 V.
   * - ``stage_sense_swapped`` in ``signoff/channel.toml``
     - The gain stage's offset loop senses OUTN on its SENSEP input and OUTP
       on SENSEN, exchanged at the top level in the schematic and in the
       drawn bus alike, so LVS still matches and the loop has positive
       feedback.
     - The channel_offset row in the faults check of ``signoff run
       signoff/channel.toml`` (commit 32d0eb2), with 31.4 to 33.3 mV over the
       five corners against 15 mV, and 26.5 to 30.8 mV with the stage on
       its rail (commit 3048311).
   * - ``replica_rf_width`` in ``signoff/channel.toml``
     - The replicas' feedback units are entered and drawn 1.5 um wide
       instead of the stage's 2 um, so their RF is a third higher than twice
       the stage's and LVS still matches. The rail balances them on the
       string's ratio at a lower VST, where the stage itself gives far less.
     - The gmzt_gain row in the faults check of ``signoff run
       signoff/channel.toml`` (commit 3048311), with 3.67 to 3.91 dB over the
       five corners against 6.75 dB.

A slip that only the extracted bandwidth would see was tried first and
dropped, because no realistic one is caught at every corner. IN drawn on
metal2 over the whole OUT bus adds 0.6 fF across RF and moves the bandwidth
from 1.592 to 1.586 GHz at slow_cold. Even 20 fF more across RF leaves
2.50 GHz at fast_cold (``ac`` testbench of ``signoff/tia.toml`` on scratch
copies of commit 1853264 with the tia extracted and the other cells
schematic).
