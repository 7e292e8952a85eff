kimtiafrontend datasheet
========================

kimtiafrontend is a 2.5 Gb/s NRZ optical receiver front end on IHP SG13G2
lv devices. It turns the current of a photodiode into a differential voltage
of at least 60 dBOhm for the sampler that follows it, from one supply of
1.08 to 1.32 V over 0 to 100 C. An inverter shunt-feedback TIA sets the
transimpedance, a single-to-differential stage (S2D) compares its output with
the RC-filtered output of a half-scale replica, and a first-order DC offset
cancellation loop steers a current sink at the TIA input, so the mean
photocurrent never reaches the output as offset.

Every figure below comes from ``signoff`` runs of the drawn front end, in
which the top cell is extracted with capacitance only, its routes included
(with its parallel fingers joined, which gives the same figures),
or from the model where it says so. The tables are in `Results`_, which names
the commit of the runs. The plots are drawn by ``make plots`` from the run
folders of the same runs.

Block diagram
-------------

::

                      VDD --[supply_filter x2]-- vlocal (tia, avg low-pass)
                       |  --[supply_filter]----- vlocal_rep (tia_replica, ref low-pass)
    IBIAS -->[bias]--pbias-->[dcoc_sink: P 20 uA]
               |               |
               |   IN >--------+----[tia]---tia_out---+-------------------> sig
               |               |                      |                      [s2d]--> OUTP, OUTN
               |      ctrl --->[dcoc_sink: N sink] [lowpass]            +---> ref
               |        ^                             | avg             |
               |        +-----------[dcoc_ota]<-------+                 |
               +--nbias------------>[ + cmim ]<-------------------------+ ref
                                                                        |
                  [tia_replica]---replica_out---[lowpass]---------------+

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Cell
     - Function
     - Main devices
   * - tia
     - shunt-feedback inverter TIA, self-biased at its switching threshold VM
     - PMOS 80 um, NMOS 30 um, rppd RF of about 0.92 kOhm
   * - tia_replica
     - zero-signal reference at the same VM
     - the tia at half width with twice RF
   * - supply_filter
     - local supply, two units in parallel for the TIA, one for the replica
     - rppd of about 60 Ohm, NMOS decoupling of 720 um by 2 um (about 17 pF)
   * - lowpass
     - RC low-pass, used for the TIA average and the replica filter, its
       capacitor split between VSS and the local supply
     - rhigh of about 175 kOhm, two cap_cmim 24 um wide (13.4 um to the
       local supply, 9.15 um to VSS)
   * - dcoc_ota
     - offset-loop transconductor and integrator
     - PMOS pair in weak inversion behind 16 kOhm rhigh input resistors,
       cascoded NMOS mirror, two 70 um cap_cmim
   * - dcoc_sink
     - sink steered by the loop, and the 20 uA source that keeps it on
     - NMOS with rppd degeneration, long PMOS
   * - s2d
     - resistively loaded pseudo-differential pair with R-C degeneration
     - NMOS pair of 66 um, rppd loads and tails, rppd and cap_cmim between the sources
   * - bias
     - mirrors IBIAS to the 20 uA source and the OTA tail
     - NMOS diode and mirror, PMOS diode, filtered pbias

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Port
     - Direction
     - Condition
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - the only supply
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - IN
     - input
     - mean 0 to 200 uA into the pin
     - photodiode anode
   * - IBIAS
     - input
     - 20 uA into the pin
     - bias current, into a diode-connected NMOS
   * - OUTP, OUTN
     - output
     - 100 fF to VSS each
     - differential output, OUTP minus OUTN rises with photocurrent

Operating conditions
--------------------

The front end is specified with a photodiode of 1 A/W, 150 fF of junction
capacitance and 100 fF of pad and ESD on IN, a 100 fF sampler on each
output and 20 uA into IBIAS. The data are PRBS7 at 2.5 Gb/s with 50 ps edges.
It is judged at the four locked corners of the kit's models and at one
crossing of them, ss_0c_1v08_bcs, where the transimpedance is lowest.

=========  =======  ===========  ===========  ===================
Corner     Process  VDD (V)      Temp (C)     Resistors and MIM
=========  =======  ===========  ===========  ===================
typical    tt       1.20         27           typical
slow_cold  ss       1.08         0            wcs
slow_hot   ss       1.08         100          wcs
fast_cold  ff       1.32         0            bcs
=========  =======  ===========  ===========  ===================

==============  =======  ===========  ===========  ===================
Crossing        Process  VDD (V)      Temp (C)     Resistors and MIM
==============  =======  ===========  ===========  ===================
ss_0c_1v08_bcs  ss       1.08         0            bcs
==============  =======  ===========  ===========  ===================

``make crossed-frontend`` runs the block testbenches at 21 more crossings of
process, supply, temperature and passives, outside CI, and
``doc/crossed.rst`` records the figures with each miss marked.

Every testbench starts from the operating point at its mean photocurrent.
The input is a DC source at the mean plus a data source that is exactly zero
at t = 0 with its first edge after it. Mismatch runs 30 fixed seeds at
slow_cold.

Performance
-----------

The transimpedance is the differential output over the input current at
100 MHz, and the bandwidth its -3 dB point, both the lowest over means of 0,
100 and 200 uA. The eye is the vertical opening at the best sampling phase
for 40 uA peak-to-peak on a 100 uA mean. The offset is the largest
differential output at the operating points from 0 to 200 uA in 25 uA
steps. Every row of the specification is met at every corner, the two
stretch rows included (see `Specification rows`_).

.. image:: plot_transimpedance.png

.. image:: plot_eye_slow_cold.png

Power is limited at typical only. It spreads by about 6 times over the
corners, because the inverter and the S2D are biased by VM alone. The
channel's LDO (see `Channel`_) holds VDD at 1.15 V over its corners.

Supply rejection
----------------

The TIA's VM follows its supply by about 0.58, and above about 400 MHz,
where the input capacitance holds IN, the inverter runs open loop and its
output follows by more than 1. The TIA and the replica therefore run from
local supplies, each VDD through about 30 Ohm of rppd (60 Ohm for the
replica) with about 35 pF of MOS decoupling (17 pF for the replica), so
above about 150 MHz neither inverter sees VDD. The two low-pass cells return
58 % of their capacitance to the same local supply, so the reference and the
average follow it as the TIA output does below the filter pole. The OTA's
inputs are isolated by 16 kOhm rhigh resistors, because the input pair's
capacitance to its n-well and tail would otherwise tie the reference to VDD
at GHz. The local supplies drop 7.6 mV at slow_cold, 27 mV at typical and
52 mV at fast_cold at the operating point (``psrr`` testbench of ``signoff
run`` on commit 47d5b34).

The gain from VDD to OUTP minus OUTN, from 1 kHz to 10 GHz at a 100 uA mean,
is held to at most -6 dB at every corner by a row of the project's own
(supply_rejection), with -10 dB as a goal. The offset loop rejects the
supply below about 100 kHz, the split capacitors from there to about
100 MHz, and the local supplies above (see `Supply to differential
output`_). The plot shows every corner of the present design and, dotted,
of commit 4f9b032, before the local supplies, when the gain reached
+5.7 to +13.3 dB between 1 and 3 GHz (``psrr`` testbench on the extracted
front end of that commit, ``make supply-before``).

.. image:: plot_supply.png

Output common-mode level
------------------------

The output common-mode level, (OUTP + OUTN)/2, is the level about which the
sampler's inputs swing. The ``offset`` testbench prints it at the operating
points at means of 0, 100 and 200 uA on the extracted front end (see `Output
common mode by corner`_). It has no row in the specification.

Input range
-----------

The ``input_range`` testbench runs the PRBS7 pattern of the ``function``
testbench at full extinction through the extracted front end, with 400 uA
peak-to-peak on a 200 uA mean and 200 uA peak-to-peak on a 100 uA mean, so
the photocurrent falls to zero on every zero bit. The larger swing is ten times
the 40 uA of the eye row. The decision errors and the eye of each are in
`Input range by corner`_. Neither is a row of the specification.

Noise
-----

The input-referred noise is the output noise of ``.noise`` at a 200 uA mean,
integrated from 1 kHz to 2 GHz, over the mid-band transimpedance. The
contributors are summed by device group from each device's integrated noise
in the same run (see `Noise contributors`_). The feedback resistor, the
inverter, the sink with its source, and the S2D each give about a quarter of
the total. The poly resistors are counted, and each must show thermal noise.
ngspice has no noise in transient, so the eye and the start-up runs are
noiseless.

Sensitivity
-----------

The sensitivity is the OMA at which the bit error rate reaches 1e-12, from
the error budget. It takes the output noise, the mid-band transimpedance Zt0,
the ISI from the eye (ISI = 1 - eye / (40 uA x Zt0)) and the residual output
offset Vos, and solves 0.5 [Q((s - Vos)/sigma) + Q((s + Vos)/sigma)] = 1e-12
with s = OMA x Zt0 x (1 - ISI)/2. OMA is optical power at 1 A/W. The stretch
row uses each corner's own residual offset. At the largest offset of the 30
mismatch samples (6.38 mV), the sensitivity misses -18 dBm at
ss_0c_1v08_bcs only (see `Sensitivity by corner`_), where the
transimpedance is lowest, so the offset takes the largest share of the
signal.

Offset cancellation loop
------------------------

The loop holds the average TIA output at the replica's output. Its unity-gain
frequency is the high-pass corner of the front end, from about 70 kHz at
slow_hot to about 135 kHz at fast_cold. The averaging pole sits far above
the crossover, so the phase margin stays near 80 deg at every mean and
corner.

.. image:: plot_loop_slow_cold.png

The start-up testbench ramps VDD and IBIAS over 1 us in the dark and with
200 uA of light, then steps the mean from 0 to 200 uA and back. The output
settles within 15 mV in under 25 us at every corner.

Beyond the locked corners, with fast NMOS at 100 C, the sink carries its
dark 20 uA at a gate voltage 16 to 47 mV under the OTA's half-gain floor, so
the loop works there on a lower OTA gain. It still holds the offset to
3.81 mV, and to 11.11 mV over 30 mismatch seeds (see `Crossed corners`_).

.. image:: plot_startup_slow_cold.png

The loop's high-pass makes the baseline wander with long runs of equal bits.
``make wander`` runs 2^18 bits of PRBS31 through the model at each corner and
records the drift of the eye centre and the eye against run length (see
`Baseline wander`_). The centre drifts by under 2.5 mV and the eye closes by
1.5 to 2.5 mV over the segment at every corner (commit 43c2701).

Model
-----

``model/frontend.va`` is the front end as the receiver sees it: a current
input with the front end's input capacitance, a differential output, and

   Zt(s) = Zt0 x s/(s + w_hp) x 1/(1 + s/(q w0) + s^2/w0^2)

with a white input noise current. The pole pair stands for
(1 + s/w1)(1 + s/w2) and may be complex. OpenVAF compiles it in the build.
The ``model`` testbench takes every parameter from block runs at the same
corner: Zt0 from the TIA and S2D runs, w0 and q fitted to their combined
response, w_hp from the OTA's Gm, the sink's gm, the TIA transimpedance and
the integrator capacitance, and the noise from the TIA and sink at 200 uA.
It then compares the model's bandwidth with the extracted front end's (see
`Model parameters`_). The model leaves out the delay of the poles far above
the band, offset, supply dependence and large-signal limiting. Its noise
covers the TIA, the sink and the bias devices only, so it reads about 16 %
below the front end's input noise at slow_hot, and its high-pass corner,
which leaves out the averaging low-pass and the OTA's finite gain, reads
11 to 20 % above the circuit's at a 100 uA mean.

Layout
------

The front end is drawn as the cell frontend, which places the eight drawn
cells from their own GDS and routes between them on Metal2 to TopMetal1 by
coordinates (``layout/frontend.py``). The signal path runs along the bottom
row: IN enters at the left edge and reaches the sink and source drains and
the TIA gate within 23 um, and tia_out reaches the S2D input in 4 um and the
averaging low-pass in 25 um. OUTP and OUTN leave at the right end of the
signal row as an equal pair. The replica sits above the TIA in the same
orientation, the two low-pass cells share one orientation in the middle row,
and the bias cell and the OTA with its integrator capacitors form the top
row. The three supply filter units sit right of the S2D below the
capacitors, the two TIA units level with the signal row and the replica's
above the outputs. The local supplies reach the TIA and the replica rails on
Metal5, and VDD reaches the units on TopMetal1. The block is 242.8 um by
171.2 um.

.. image:: layout_frontend.png

The top and each cell pass the kit's DRC and match their schematics in LVS
(see `Drawn cells`_). Antenna and density rules are not run. The kit's deck,
as ``signoff run`` runs it, reports rules M1.f and Mn.f (0.6 um beside a
line wider than 10 um over a run of more than 10 um) only where the other
line is narrower than 10 um, not between two such wide lines. The Metal5
plates of the low-pass cell's two capacitors, both wider than 10 um, stand
0.6 um apart. A KLayout check of M1.f and Mn.f between separate shapes on
Metal1 to Metal5, run outside CI on every drawn cell, the front end and the
channel of commit 14c371d, found no space under 0.6 um.

Views
-----

Three views of the front end serve the design around it. The LEF abstract
``build/lef/frontend.lef`` is built from the GDS by ``make views`` and is not
committed. It is a macro of class BLOCK the size of the layout, with a pin
on the pin shape of each port of the Ports table and an obstruction over the
rest of the metal from Metal1 to TopMetal2. VDD and VSS are power and ground
pins. The Verilog stub ``views/frontend.v`` declares module frontend with the
ports in the order VDD, VSS, IN, IBIAS, OUTP, OUTN and their directions, and
has no behaviour. The Verilog-A model ``model/frontend.va`` carries the
behaviour between IN, OUTP, OUTN and VSS (see `Model`_).

Channel
-------

The channel is the front end behind a low-dropout regulator (LDO) of its
own, followed by a gm-ZT gain stage with an offset loop of its own, drawn as
the cell channel. The LDO makes the 1.15 V VDD of the front end and the stage
from VDDH, isolates it from the rail and from neighbouring channels, and
powers the channel down when EN is low. The gain stage gives the sampler
about 7.4 dB more than the front end alone at every corner, because a
replica loop on a rail of its own locks its gain to a ratio of resistors,
and it holds the channel's output offset under 1 mV. The front end is unchanged and keeps its own rows and
corners on a direct supply. The channel's rows are the project's
own and are judged in ``signoff/channel.toml`` at corners of its own, on the
channel extracted as one cell with its routes.

::

    VDDH --+----------------------+------------+
           |                      |            |
        [ldo_pass]--gate--<[ldo_amp]<--IBIAS   |
           |     ^ EN          ^   ^ EN        |
           |     |             |   +--fb----+  |
          VDD ---+-------------+------------[ldo_divider]<-- VREF, enb
           |                                   vreff
        [ldo_decap]   [ldo_hold]: pass gate and VREFF held until VDDH is up
           |
        [frontend]--fe_outp, fe_outn--[gmzt_gm]--[gmzt_zt]--+-- OUTP, OUTN
           ^ IN, IBIAS                 ^ vm      ^ inj      |
                                       |     [gmzt_loop]<---+
    VDDH --[gmzt_rail]-- VST: gmzt_gm, gmzt_zt, gmzt_replica
              ^ ^  ^ EN, VREF (ceiling)
              | +-- taphi, taplo --[gmzt_bias]<-- vm, IBIAS
              +---- repouthi, repoutlo --[gmzt_replica]<-- inhi, inlo

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Cell
     - Function
     - Main devices
   * - ldo_amp
     - error amplifier, VREFF against FB; its tail mirrors the front end's
       IBIAS diode and opens when EN is low
     - NMOS pair of 16 um by 2 um in common centroid, PMOS mirror, 8 uA tail
       with an EN switch
   * - ldo_pass
     - pass device, the compensation at its gate, and the EN switches that
       pull the gate to VDDH and VDD to VSS
     - PMOS of 1,000 um by 0.3 um, 2 pF cap_cmim from the gate to VDDH
       stacked above it, EN inverter
   * - ldo_decap
     - output decoupling
     - NMOS of 8,400 um2 of gate at l = 3 um with two cap_cmim stacked above,
       about 120 pF in 10,490 um2
   * - ldo_divider
     - VDD divider, the VREF filter that is also the soft start, and its
       discharge when EN is low
     - 23 equal rppd units interleaved about a common centre (FB = 12/23 of
       VDD), 600 kOhm of rhigh and 4 pF, NMOS switch
   * - ldo_hold
     - power-on hold: keeps the pass gate at VDDH and the VREF filter empty
       until VDDH is up, with EN high or tied to VDDH
     - PMOS diode over 1.6 MOhm of rhigh, short NMOS on its 7/10 tap,
       inverter, pull-up and discharge switch
   * - gmzt_gm
     - AC coupling of the front end's outputs and the transconductor, biased
       at the stage's VM
     - 2 pF cap_cmim couplers stacked over the devices, 1.5 MOhm of rhigh a
       side from a shorted one-finger inverter, inverters of 32 um and 24 um
       in eight fingers a side, on VST
   * - gmzt_zt
     - transimpedance, one shunt-feedback inverter a side, loaded by the
       sampler
     - inverters of 32 um and 24 um in eight fingers, rppd feedback of
       0.69 kOhm, on VST
   * - gmzt_bias
     - reference string for the gain lock, centred on the stage's VM
     - 8 uA mirrored from IBIAS, ten equal rppd units of 1 um by 14 um, inner
       taps at VM +- dV/2 and outer taps at VM +- 5/4 dV
   * - gmzt_replica
     - two half-scale replicas of one side of the stage on VST, driven from
       the string's inner taps
     - transconductor and transimpedance inverters of four of the stage's
       fingers each, two of its rppd feedback units in series, 16 uA of
       injection a replica, common centroid with dummies
   * - gmzt_rail
     - the stage's rail: amplifier, ceiling, PMOS pass device from VDDH and
       VST's decoupling
     - two PMOS pairs of 16 um by 2 um in common centroid on 2 uA each,
       cascoded NMOS mirrors, 3 pF from the pass gate to VDDH, PMOS pass
       device of 200 um by 0.3 um, NMOS pair against VREF on a rhigh
       divider, about 15 pF of MOS and cap_cmim
   * - gmzt_loop
     - the stage's offset loop: low-pass of OUTP and OUTN, transconductor
       and integrator, and a pair that steers a correction current into the
       transimpedance inputs
     - 0.28 MOhm and 0.5 pF a side, PMOS pair of 16 um by 4 um in common
       centroid on 0.25 uA, 3.7 pF integrator, PMOS pair of 24 um by 0.5 um
       on a 64 uA tail mirrored from IBIAS

The dominant pole of the loop is at the pass gate, with its capacitor to
VDDH, so the pass device's source-gate voltage holds against VDDH and it
shows its ro, not 1/gm, to the supply. The compensation was sized with the
front end alone as the lightest load (2.0 mA at slow_cold), which put the
crossover at 2.2 to 3.3 MHz, under the output pole of the decoupling against
the front end's supply impedance. The gain stage's inverters draw from their
own rail, so VDD carries the front end with the stage's offset loop and
reference string, and the margin is at least 73.7 deg (``ldo_loop``
testbench).
The amplifier draws 8 uA and the divider 19 uA. At fast_hot the
decoupling's gate oxide leaks about 20 uA more (an operating point of
the ldo_decap schematic alone at 1.176 V, fast_hot, run while sizing and not
kept), so the LDO's own current runs from 26 to 50 uA
over the corners.

With EN low the pass gate is pulled to VDDH, the amplifier's tail opens, the
VREF filter's capacitor is discharged and VDD is pulled to VSS, which only
sinks the pass device's leakage. The channel then draws under 2 uA from
VDDH, most of it the power-on hold's string. IBIAS keeps flowing into the front end's bias diode while EN is low,
and VREF is loaded by about 1 uA (0.6 V over the filter's 600 kOhm, by
hand) through the filter's resistor into its
discharge switch. At EN rising the filter recharges with a time constant
near 2.5 us and VDD rises with it, so VDD never overshoots.

EN may also be tied to VDDH. The EN inverter then switches at a few hundred
mV of VDDH, before the amplifier can hold the pass gate, so ``ldo_hold``
keeps the pass gate at VDDH and the VREF filter discharged until VDDH passes
a PMOS diode drop plus 10/7 of an NMOS threshold (0.6 to 1.2 V over the
corners), and the soft start runs from there. A MOS gate capacitor from the
hold node to VDDH keeps the hold asserted on a fast ramp. The hold draws
about 1.2 uA from VDDH at fast_hot, also while EN is low.

Gain stage
~~~~~~~~~~

The front end's outputs sit at 0.56 V (fast_hot) to 0.87 V (slow_cold) of
common mode in the channel, where an inverter switches near 0.5 V, so the
stage is AC coupled. Each output drives a 2 pF cap_cmim coupler to the gate
of a transconductor inverter, biased through 1.5 MOhm of rhigh from a
shorted inverter of the same ratio (VM). The transconductors drive the
inputs of two shunt-feedback inverters of the same ratio (``gmzt_zt``),
which sit at the same VM, so no DC current flows between the two and the
outputs sit near VM. Both halves are inverting, so OUTP minus OUTN rises
with the photocurrent. The couplers block the front end's own offset, and
the stage's offset loop senses the channel's outputs through a 1 MHz
low-pass, integrates their difference on 3.7 pF and steers up to 64 uA
between the two transimpedance inputs. It closes through the steering pair
and the feedback resistors only, with one integrator and the low-pass pole,
so it is first order with 90 deg of margin, and the couplers stay outside
it. The residual offset is the loop's own transconductor's, under 1 mV over
30 mismatch samples.

The stage's gain is gm times its transimpedance, and both follow the
inverters' current, which on a fixed supply moves with process and
temperature (6.6 dB at slow_cold to 11.9 dB at fast_cold on 1.15 V, commit beabf2c). Its
inverters and its bias inverter therefore run from a rail of their own,
VST, that a slow loop sets so that a DC replica of the stage has the gain of
a resistor ratio. ``gmzt_bias`` runs 8 uA, mirrored from IBIAS, through ten
equal rppd units centred on VM. The inner taps, VM +- dV/2 with dV near
123 mV, drive two half-scale replicas of one side of the stage
(``gmzt_replica``), each a transconductor inverter into a transimpedance
inverter with twice the stage's RF and half its common injection current.
The amplifier of ``gmzt_rail`` compares the replicas' output difference with
the outer taps, 10/4 of dV, and drives the gate of a PMOS pass device from
VDDH until they agree. The replicas' DC gain then equals 7.96 dB, which
leaves the stage about 7.4 dB at 100 MHz behind its couplers. Feeding the
replicas from both sides cancels the bias inverter's own offset and the even
curvature of their chord. The rail's loop has its dominant pole at the pass
gate, with 3 pF to VDDH, so the gate follows VDDH on a ramp and the pass
device stays off until the loop takes it.

A ceiling holds VST under about 1.2 V at every instant, under the 1.26 V
that the rows gmzt_rail_peak and gmzt_rail_limit allow the stage's lv
devices. A divider halves VST against VREF in an
NMOS pair, and above the threshold the excess current raises the pass gate
against the amplifier. It holds VST with the loop at its limit, when the
replicas give no gain before VDD and the string are up. EN low opens the
amplifier's and the ceiling's tails, pulls the pass gate to VDDH and VST to
VSS, and the outputs follow VST to 0 V.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Figure
     - Limit
     - Worst figure and corner
   * - stage gain at 100 MHz (gmzt_gain)
     - 6.75 to 8.25 dB
     - 7.27 dB (fast_cold) to 7.41 dB (fast_hot)
   * - the same over 30 mismatch samples (gmzt_gain_mismatch)
     - 6.75 to 8.25 dB
     - 6.82 to 7.82 dB at slow_cold (samples 4 and 13)
   * - VDDH minus VST (gmzt_rail_dropout)
     - at least 150 mV
     - 214 mV at slow_hot
   * - rail loop phase margin (gmzt_rail_margin)
     - at least 60 deg
     - 74.2 deg at fast_cold
   * - VST peak in the enable runs (gmzt_rail_peak)
     - at most 1.26 V
     - 1.181 V at slow_hot
   * - VST peak with the loop at its limit (gmzt_rail_limit)
     - at most 1.26 V
     - 1.222 V at slow_hot
   * - stage, replicas, rail and string from VDDH (gmzt_power)
     - at most 3 mW at typical
     - 2.39 mW at typical

The figures are from ``signoff run signoff/channel.toml`` on commit
c8c732b, on the extracted channel, and VST, the output common mode and the
rail's crossover at each corner are in `Gain stage by corner`_. The output
common mode follows VST, from 0.40 V at fast_hot to 0.51 V at slow_hot,
for the sampler's input range. The replicas' offset over 30 samples reached
7.3 % of the taps' difference at quarter scale against a 3 % budget. At half
scale it was not run again, and by area it comes to about 5 %, so the
stage's gain over the samples is judged by its own row instead
(``doc/failures.rst``). The bandwidth at slow_cold falls from
1.566 GHz with the stage at 6.6 dB on 1.15 V (commit beabf2c) to 1.476 GHz with it locked near
7.4 dB, which meets the 1.4 GHz row and misses the 1.5 GHz goal, and the
70 dBOhm goal is out of reach at slow_hot with bcs passives (68.76 dBOhm),
where the front end gives about 61.4 dBOhm. Both goals stand open in
``signoff/pending``.

Three high-pass corners stand in series: the front end's loop, the couplers
and the stage's loop. At typical they are 85, 51 and 16 kHz (``channel_fit``
testbench, commit c8c732b), and the ``channel_ac`` testbench measures them
as one corner of at most 165.3 kHz, at fast_cold, against the 200 kHz row.
A run of equal bits droops by 2 pi times their sum times its length, and
2^18 bits of PRBS31 through the channel's model at every corner are in
`Baseline wander of the channel`_. At fast_cold the three corners sum to
199.0 kHz, a droop of 1.55 % over 31 bits, and the eye's centre moves by at
most 6.8 mV with no decision error at any corner (``make wander`` on commit
c8c732b).

.. image:: plot_channel_transimpedance.png

The eye at the sampler for 40 uA peak-to-peak on a 100 uA mean is 108.9 mV
at slow_hot, where the bcs passives give the lowest transimpedance, and
131.3 to 150.1 mV at the other corners (commit c8c732b), against the 75 mV
of channel_eye. With the gain locked, the eye no longer grows at the fast
corners as it did on commit beabf2c (242 mV at fast_cold).
At full extinction, 0 to 400 uA on a 200 uA mean, the transconductors clip
and the couplers recentre the balanced data, with no decision error at any
corner (channel_overload).

.. image:: plot_channel_eye_slow_cold.png

Channel ports
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Port
     - Direction
     - Condition
     - Function
   * - VDDH
     - supply
     - 1.35 to 1.5 V
     - the only supply; at most 1.5 V, the lv devices' drain-source maximum
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - VREF
     - input
     - 0.6 V from the chip's shared reference
     - sets VDD at 23/12 of VREF; about 1 uA flows in while EN is low
   * - EN
     - input
     - VDDH logic level
     - high runs the channel, low powers it down
   * - IN
     - input
     - mean 0 to 200 uA into the pin
     - photodiode anode
   * - IBIAS
     - input
     - 20 uA into the pin
     - bias current into the front end's diode; keeps flowing while EN is
       low, and the LDO's amplifier mirrors its gate
   * - OUTP, OUTN
     - output
     - 100 fF to VSS each
     - differential output; both at 0 V while EN is low

Channel operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel is judged at five corners in which VDD stands for VDDH, with
VREF at 0.6 V and IBIAS from its own source, so that the VDDH current is the
channel's alone. The photodiode and the sampler are those of the front end.

==========  =======  ==========  ========  =================
Corner      Process  VDDH (V)    Temp (C)  Resistors and MIM
==========  =======  ==========  ========  =================
typical     tt       1.42        27        typical
slow_cold   ss       1.35        0         wcs
slow_hot    ss       1.35        100       bcs
fast_cold   ff       1.35        0         bcs
fast_hot    ff       1.50        100       bcs
==========  =======  ==========  ========  =================

slow_hot takes bcs passives, where the front end's and the stage's rppd are
lowest, so it gives the lowest transimpedance and asks the stage's rail for
the highest VST. fast_cold sets the LDO's dropout, with the highest load at
the lowest VDDH, and fast_hot the leakage and the power. ``make
crossed-channel`` runs every channel row outside CI at eight crossings of
process, VDDH, temperature and passives besides these
(``corners/crossed_channel.toml``), for ``doc/crossed_channel.rst``.
The rows and their figures are in
`Channel rows`_, the power from VDDH beside the front end's own in `Channel
power`_, and the drawn cells in `Channel cells`_.

Channel supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~

The LDO's loop holds VDDH off VDD below its crossover, and above it the pass
device's ro works against the decoupling and the front end's supply
impedance. The gain from VDDH to VDD is at most -32.7 dB from 1 kHz to
100 kHz (ldo_rejection, at most -30 dB) and rises near 10 MHz. The gain
from VDDH to OUTP minus OUTN is mostly the product of that, the front end's
own supply gain and the gain stage's locked gain, because VST moves both
halves of the stage alike, and stays at or below -26.0 dB from 1 kHz to
10 GHz at every corner (channel_rejection, at most -20 dB), both at a
100 uA mean (``ldo_psrr`` testbench on commit c8c732b, see `Channel
rejection by corner`_). With the stage at 11.9 dB on VDD at fast_cold these
were -30.6 dB and -21.4 dB on commit beabf2c.

.. image:: plot_channel_supply.png

Enable and power-down
~~~~~~~~~~~~~~~~~~~~~

The ``enable`` testbench starts with EN low, VDD at 0 and the pass gate at
VDDH, and raises EN at 1 us with the front end at 0 and at 200 uA, and with
the LDO alone and no load. VDD is within 0.50 % of its final value
20 us after EN, never exceeds its final value, and the differential output
is within 0.060 mV of zero from 100 us after EN at every corner
(`Channel rows`_). The same testbench then ties EN to VDDH and ramps VDDH
from 0 in 1 us and in 10 us, at 0 and 200 uA, with VREF and IBIAS present
from the start, and last drops EN for 5 us with VDDH up. VDD peaks at its
final value, at most 1.153 V, and VST at most 1.181 V, in every one
of these runs (`Power-up with EN tied high`_). With EN low the channel
draws 2.20 uA from VDDH at fast_hot, with VDD at 0.23 mV (commit
c8c732b).

.. image:: plot_channel_enable.png

Channel noise
~~~~~~~~~~~~~

The ``channel_noise`` testbench runs ``.noise`` at a 200 uA mean through the
channel and through the same front end on a noiseless supply set to the
channel's VDD, at slow_hot, each referred to the input by its own
transimpedance at 100 MHz. The channel's input noise is 0.992 times the
front end's own (commit c8c732b), against the 1.1 that channel_noise
allows: the LDO and the stage add noise, and the stage's roll-off above
2 GHz takes out about as much of the front end's own.

Channel sensitivity
~~~~~~~~~~~~~~~~~~~

The ``channel_budget`` testbench runs the ``channel_noise``, ``channel_eye``
and ``channel_offset`` decks at each corner into the error budget of the
front end. The channel reaches -21.76 (slow_hot) to -22.98 (slow_cold) dBm OMA at each corner's own offset
(commit c8c732b), with slow_hot's bcs passives the lowest, and the largest
offset of the 30 mismatch samples stays under 1 mV, because the stage's
loop holds it (`Channel sensitivity by corner`_).

Channel layout and views
~~~~~~~~~~~~~~~~~~~~~~~~

The channel is drawn as the cell channel by ``layout/channel.py``, which
places the drawn front end, the five LDO cells and the three cells of the
gain stage from their own GDS. The
LDO sits in a row 10 um above the front end: the decoupling at the left, the
pass device right of it with its VDD strip facing the decoupling's VDD
column, then the amplifier and the divider. The small signals run in the
channel between the row and the front end. VDD leaves the decoupling's top
plate on a TopMetal1 strip 5 um wide, straight down to the front end's own
TopMetal1 strap that feeds its supply filter units, and also reaches the
front end's VDD lane at its top edge. The front end's VSS lane is extended
up into the decoupling's VSS column. VDDH enters at the top edge on the pass
device's VDDH strip, VREF and EN at the right edge, and IN, IBIAS and VSS
are the front end's own pins. The power-on hold sits above the pass device.
The transconductor and the transimpedance cell fill the bay right of the
front end's supply filters, the transimpedance cell at the bottom edge,
where its output pins are the channel's OUTP and OUTN. The front end's
outputs reach the couplers on Metal2 between the supply filter units. The
stage's offset loop sits above the LDO's amplifier, mirrored so that its
sense and VDD pins face a bus of Metal4 lines that runs down over the front
end's integrator capacitors to the stage. VDD reaches the stage's loop on a
TopMetal1 bar from the channel's VDD strip, and VSS from the rail of the
front end's transconductor above it. The stage's rail, its replicas and the
reference string stand in a column right of the stage: the replicas on the
transimpedance cell's rows, so that their VSS and VST rails continue the
stage's, the rail mirrored above them with its VST column facing the stage,
and the string on top. VST joins the stage's two supply rails over about
7 um each on three metals. VDDH reaches the rail on TopMetal2, which no
other cell uses, from the port's strip over the LDO row. The cell is
316.5 um by 298.96 um (94,621 um2, the channel.area_um2 figure of
``signoff run signoff/channel.toml`` on commit 3048311), and every cell of
``signoff/channel.toml`` passes the kit's DRC and matches its schematic in
LVS. The testbenches simulate the
channel from Magic's extraction with its parallel fingers joined into one
instance each (``make extracted``), which ``signoff/channel.toml`` names as
the channel's own extraction, because ngspice's time grows with the number of
transistor instances; the eye at typical was 64.883 mV on both netlists on commit 80ffd83, before the gain stage.

.. image:: layout_channel.png

The LEF abstract ``build/lef/channel.lef`` is built from the GDS by ``make
views`` like the front end's, and signoff's lef check reads it in
``signoff/channel.toml``. The Verilog stub ``views/channel.v`` declares
module channel with the ports in the order VDDH, VSS, VREF, EN, IN, IBIAS,
OUTP, OUTN. The Verilog-A model ``model/channel.va`` holds the front end's
model followed by the gain stage, stage_gain s/(s + wc) s/(s + wt) /
(1 + s/(stage_q ws) + s^2/ws^2), so it carries the three high-pass corners
of the channel. A supply path feeds the LDO's ripple on VDD,
ldo_dc (1 + s/wz) / (1 + s/(q wl) + s^2/wl^2), through the front end's own
high-pass fe_gain s/(s + wf) into the stage. A soft start of tau_start
follows EN, and with EN low the outputs are at 0 V and no supply current
flows. The ``channel_fit`` testbench fits the signal path at a corner from
block runs of the front end on 1.15 V and the stage on its own rail from
VDDH: the front end's pole pair and corner from its own outputs, the stage's
gain and pole pair from the ratio of the channel's outputs to the front
end's, the couplers' corner with the stage's loop held at its operating
point, and the loop's corner from the closed stage. At typical the compiled
model's bandwidth is within 9.8 % of the extracted channel's
(channel_model_agreement, at most 15 %, see `Channel model parameters`_).
The parameters' defaults are the fit at typical on the extracted cells
(``signoff run`` on commit 3048311). With the stage off VDD, the supply path
was fitted again at typical to the extracted channel's gain from VDDH to
OUTP minus OUTN in the ``channel_model`` testbench on commit 3048311, by a
least-squares fit of ldo_f0, ldo_q, fe_gain and fe_fc from 0.1 MHz to
3 GHz with ldo_dc and ldo_fz held, run outside the repository. The
``channel_model`` testbench compares the model with the extracted channel
at typical (see `Channel model against the extracted channel`_), and its
row channel_model_rejection holds the supply gain within 6 dB from 1 MHz to
1 GHz: 2.40 dB, against 9.3 dB before the stage had its rail. The model
leaves out the rail's start-up, during which the outputs' common mode sits
near 0.8 V for a few microseconds (the common-mode error of that
testbench), the offset loops' transients at start-up and the dependence of
the rejection on corner.

.. include:: results.rst

.. include:: wander.rst

.. include:: wander_channel.rst

.. include:: crossed.rst

.. include:: crossed_channel.rst
