Design failures
===============

Each entry is a failure met while the design was sized, drawn or modelled,
with its cause and the fix that the design now carries. The figures of the
failing versions come from block testbenches run while sizing, which are not
kept in the repository. Figures of the present circuits come from the project's own
testbenches (``signoff run signoff/frontend.toml`` and the ``range``
testbench, on commit a5e19ca).

S2D gain too low at 10 um2 per device
   With a 33 um by 0.3 um pair and 320 Ohm loads the S2D gain was 0.76 at
   slow_cold. At VM the device runs at a gm/Id of only about 14, and the tail
   degeneration costs another factor of 1.5. The pair was widened to 66 um
   (20 um2), so the S2D draws 2.7 mA at typical instead of the 2.0 mA
   budgeted, and the front end 4.9 mW against the 9 mW limit.

S2D resistor mismatch over budget
   The first load and tail resistors (2 by 2.55 um and 4 by 0.735 um) gave
   2.1 mV of output offset sigma on their own, against 0.9 mV. The kit's
   rppd has 1.5 % sheet mismatch for 1 um2 plus 10 nm of width and length
   mismatch. Loads of 6 by 8.15 um and tails of 10 by 2.2 um bring it to
   0.65 mV.

Equaliser zero at the TIA pole did almost nothing
   With the R-C zero at 1.8 GHz the chain bandwidth was 1.52 GHz against
   1.57 GHz for the TIA alone, because the boost cannot exceed 1 + gm RT
   (about 1.45) while the tails drop only 30 to 60 mV. The zero was moved
   down to about 1.15 GHz (660 fF at wcs), which holds the chain at the
   TIA's own bandwidth with 0.6 dB of peaking.

S2D gate loads the TIA output
   The 66 um pair puts 150 to 190 fF on the TIA output against the 30 fF
   first assumed, so the whole front end reaches only 1.48 GHz at slow_cold.
   It is not fixed in the first schematic. The margin to the 1.4 GHz limit
   is 6 %, before the top-level routing is extracted.

Averaging pole too low at slow_cold
   The first low-pass (25 by 25 um cap_cmim) had its pole at 0.68 MHz at
   slow_cold, because the rhigh end resistance puts the resistor at 169 kOhm
   rather than 154 kOhm. A 24 by 24 um capacitor moves it to 0.74 MHz.

OTA gain of 75
   The lv NMOS has an Early voltage of only 2 to 7 V even at L of 8 to 20 um,
   so the simple mirror limited the OTA gain. The mirror is cascoded with a
   self-biased low-voltage cascode, which gives 330 to 530.

Long-channel sink below the OTA range
   With L of 2 um the sink gate at 20 uA fell to 0.235 V at fast_cold,
   because the reverse short-channel effect lowers the threshold at long L.
   The sink now uses L of 0.5 um.

Sink gate margin at slow_hot
   With a 24 um sink and 500 Ohm of degeneration the sink gate at zero
   photocurrent sat only 21 mV above the OTA's low limit at slow_hot. The sink
   was narrowed to 16 um, its degeneration cut to about 430 Ohm and the
   cascode bias resistor shortened, which leaves at least 58 mV at every end
   and corner. The OTA gain at slow_hot fell from 410 to 330 and the largest
   offset there rose from 1.7 to 2.3 mV.

PMOS source bias out of headroom
   With a 4 um by 2 um PMOS the 20 uA source needed 0.86 V of source-gate
   voltage at slow_cold, and the NMOS copy in the bias cell was almost out of
   saturation. Both PMOS devices were widened to 10 um.

Offset loop too fast with 12 pF
   The crossover at fast_cold and 200 uA was 211 kHz. The integrator was
   raised to about 15 pF (two 70 by 70 um cap_cmim), giving 146 kHz.

Wider OTA mirror lost gain
   A 12 um by 12 um mirror widened the output range but halved the gain and
   doubled the residual at slow_hot. It was reverted to 6 um by 12 um.

Bandwidth under the raised route estimates
   With the route estimates in ``circuits/frontend.sp`` raised to 30 fF on
   IN and on tia_out and 7 fF across RF, the first sizes gave 1.368 GHz at
   slow_cold, under the specification's 1.4 GHz. The S2D gate and RF set the
   pole, so the inverter width alone buys little. Each attempt below was run
   with the ``ac`` testbench at slow_cold (``signoff sim`` on copies of
   commit a032938 with only the listed sizes changed).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Bandwidth at slow_cold
        - Transimpedance at slow_cold
      * - 1.25 times the inverter width, RF 3.06 um long (about 0.85 kOhm)
        - 1.521 GHz
        - 62.0 dBOhm
      * - 1.5 times the inverter width, RF 3.06 um long
        - 1.545 GHz
        - 62.3 dBOhm
      * - 1.25 times the inverter width, RF 3.06 um long, 26 um square
          degeneration capacitor
        - 1.569 GHz
        - 62.1 dBOhm
      * - 1.25 times the inverter width, RF 2.9 um long, 26 um square
          degeneration capacitor
        - 1.602 GHz
        - 61.6 dBOhm

   The last attempt is the present design. It leaves 7 % above the 1.5 GHz
   that the drawn core must keep, and at least 61.5 dBOhm at every corner. The
   replica follows the new inverter at half width with two of the new RF
   units. The wider inverter raises the power to 5.28 mW at typical and
   10.97 mW at fast_cold (``eye`` testbench on commit 72f102d).

TIA tie implants too close
   The first tia drawing had its p-tap columns' pSD 0.15 um from the tie
   row's pSD, where the kit's deck asks 0.31 um (pSD.b). A pSD bridge now
   joins each column to the row.

Replica resistor units too close
   The two RF units of the replica at 1.6 um apart broke EXTB.b, EXTB.c,
   Sal.b and pSD.b. They are now 1.9 um apart.

Resistor vias left behind a changed length
   With the via coordinates of the tia fixed, a changed RF length moved the
   resistor's far end away from its via, and the extraction of the cell
   stalled. Both TIA scripts now take the resistor ends from the placed
   PCell, so the IN wiring follows the length.

S2D layout cost 5 % of bandwidth
   The first S2D drawing gave 1.521 GHz at slow_cold, against 1.602 GHz on
   the schematic (``ac`` testbench of ``signoff/s2d.toml`` while drawing,
   before commit b624d04). About 2 % comes
   from the devices, because the extraction gives each finger its own
   single-finger device and the model then adds more fringe capacitance
   than for one 12-finger device. The rest was wiring. The SIG and REF buses
   and the OUTP and OUTN buses were moved 2 um apart and the source drops
   taken to Metal4, which gives 1.534 GHz with the S2D alone extracted
   (the same testbench on commit b624d04).

S2D tie and via rules
   The right substrate tie of the S2D, placed from the cell edge, came
   0.1 um from the dummy (M1.b), and a 1 by 2 Metal2 to Metal4 via stack left
   a Metal3 pad under the 0.144 um2 minimum (M3.d). The tie is now placed
   from the end of the row and the stack is 2 by 2.

Noise testbench printed volts under a microvolt name
   ``onoise_total_uv`` of the ``noise`` testbench was printed in V. It is
   now printed in uV, which the error budget reads. No row used it.

Low-pass bottom plate left open
   The first low-pass drawing put the Metal1 to Metal5 via stack in the
   middle of the VSS rail. The stack's Metal5 pad is only 0.61 um tall, so it
   missed the capacitor's bottom plate by 0.15 um, and LVS found the plate as
   a net of its own. The stack now sits at the top edge of the rail, where
   its pad overlaps the plate.

Low-pass too wide for the floorplan
   The first low-pass cell ran its 52 um resistor straight along the top and
   was 55.8 um wide. Two of them side by side reach past the left edge of
   the signal row, so either IN would have come in about 16 um inside the
   block's edge or the TIA output would have run about 55 um to the
   averaging input. The resistor is now folded once over the capacitor as
   two 26 um halves in series, which LVS merges into the schematic's one
   resistor, and the cell is 31 um by 28.85 um.

Top-level routes to the wrong transconductor pins
   The first top-level drawing took the OTA's three bottom pins in the order
   OUT, AVG, REF, where the cell has AVG, REF, OUT. LVS of the top found ref
   joined to the OTA output and the integrator capacitors in parallel with
   the reference low-pass capacitor. The three stubs now land on the pins
   that the cell labels.

Two poles alone against the block response
   Two poles fitted alone to the combined tia and s2d response gave
   2.19 GHz against the blocks' 2.42 GHz at typical, with up to 47 % error in
   the band. The poles far above the band add about 30 ps of phase, and two
   poles can only follow it by moving down in frequency. A delay is now
   fitted with the poles and left out of the model, because it moves only
   the sampling phase, and the fit lands within 0.2 % of the blocks'
   bandwidth with 3 to 6 % error.

PWL source too slow for 2^18 bits
   ngspice searches a PWL source from its start at every time step, and the
   261,000-point PRBS31 source took 4.5 minutes for 10 us of the run. An
   XSPICE filesource now feeds the pattern, and the 105 us run takes about
   2 minutes.

Input capacitance from the closed-loop admittance
   Read from the admittance of the closed-loop TIA input, the model's input
   capacitance came out at -640 fF at 100 MHz, because the input impedance
   rises with frequency. It is now measured with the TIA output held at VM
   (168 to 191 fF).

Fault builds collided in the PCell library
   The two circuit faults of ``signoff/frontend.toml`` rebuild the drawn
   cells in their own copies at the same time. The kit's PCell library writes
   its preprocessed modules to ``/tmp`` under fixed names and deletes them
   after loading, so one KLayout run found the other's file gone and the
   fault's build failed, which counts as no catch. Each layout build now runs
   KLayout with a temporary folder of its own.

Transimpedance under 60 dBOhm with slow transistors and fast poly
   The crossed corners of ``corners/crossed.toml`` pair slow transistors at
   1.08 V with bcs poly, whose sheet resistance is 18 % under wcs. RF and the
   S2D loads both fall with it while the inverter and the S2D pair are at
   their weakest, and the extracted front end gave 58.76 dBOhm at ss, 0 C,
   1.08 V, bcs (59.12 at 100 C), under the specification's 60. The locked
   corners never meet this case, because they pair slow transistors with
   wcs poly. Tried on the schematic at every crossed corner: the S2D loads
   alone at 10 um long reach 60.3 dBOhm but put the pair in triode at ff,
   100 C, 1.32 V (57.9 dBOhm there); a 100 um pair does the same (56.0); a
   0.13 um pair loses gain to the reverse short-channel effect (55.3); a
   0.45 um pair gains nothing. RF is now 3.3 um long (0.92 kOhm at typical)
   and the S2D loads 8.6 um (0.42 kOhm at wcs), which gives 60.42 dBOhm there
   on the schematic, with 1.676 GHz at slow_cold. The case is kept as the
   corner ss_0c_1v08_bcs of ``signoff/frontend.toml``.

Drawn RF pushed the top-level nBuLay gap under 1.5 um
   The longer RF widens the TIA cell by 0.4 um to the left, and the top
   level's DRC found the TIA's and the sink's n-well tie rows 1.17 um apart
   in nBuLay (rule NBL.b). The sink and its two gate routes now sit 0.4 um
   further left.

Sink gate below the OTA range with fast NMOS at 100 C
   At the ff and fs crossings at 100 C the sink carries its 20 uA in the
   dark at 0.20 to 0.23 V on its gate, while the OTA keeps half its gain
   only down to 0.24 to 0.26 V, because its cascoded mirror stacks two
   saturation voltages that grow with temperature. The margin is -50 to
   -17 mV against the 50 mV target (``range`` testbench of ``make crossed``
   on commit e6d314f). The loop still holds the output: at most 3.74 mV of
   offset there, and 9.04 mV over 30 mismatch seeds. A cascode self-bias
   resistor of half the length lowered the floor by 10 mV only. Resizing
   the sink moves margin from one end to the other: of the sizes tried
   (4 to 16 um wide, 0.3 or 0.5 um long, about 70 to 430 Ohm of
   degeneration), none gave more than 69 mV for the worst low end and the
   worst high end together, against the 100 mV that the target asks
   (schematic ``range`` testbench at every crossed corner). It is not
   mended, and stands in ``signoff/pending``.

Reference pulled to VDD by the OTA's input pair
   The first local supplies (VDD through 30 Ohm of rppd and 35 pF of MOS
   decoupling for the TIA, the same at half scale for the replica) and the
   split low-pass capacitors (19 and 15 um squares) left the OTA on VDD. The
   schematic's highest supply gain was then -8.1 dB at typical and -6.8 dB
   at fast_cold, against the -10 dB goal, with its peak between 2 and
   3 GHz. At 2.5 GHz the reference moved by 0.15 of VDD while the local
   supplies moved by 0.068. The OTA's PMOS pair hangs about 0.15 pF from ref
   to its n-well and tail, which follow VDD, and that part of the reference
   filter is not filtered. Feeding the OTA's reference input from a copy of
   the reference low-pass gave -11.7 dB at fast_cold, which located the
   path. Running the OTA from the TIA's local supply gave -12.3 dB at
   fast_cold on the extracted front end (``signoff run`` on commit 5b48a46),
   but the OTA then lost the supply's 13 mV drop at slow_hot, and the margin
   of its output range over the sink gate at 200 uA fell to 49.9 mV against
   the 50 mV target (``range`` testbench on the same commit). The OTA is now
   on VDD again, and a 16 kOhm rhigh resistor in each of its inputs keeps
   the pair's capacitance off ref and avg above about 60 MHz. That gives
   -12.5 dB at fast_cold and 51.9 mV of margin at slow_hot (``psrr`` and
   ``range`` testbenches on commit 47d5b34). The remaining loss of margin
   against the 58.0 mV before the local supplies (the same testbench on
   commit 4f9b032) comes from VM, which the
   OTA's inputs sit at and which falls with the local supply.

Split low-pass capacitors outside the cell outline
   Two square capacitors of 19 and 15 um, the first split that matched the
   TIA's share, need 37 um of width in a 31 um cell that sits between the
   replica and the OTA row. The capacitors are now 24 um wide and 13.4 and
   9.15 um tall, stacked under the folded resistor, so the cell keeps its
   outline. They hold 6 % less capacitance than the 24 um square before, and
   the resistor is 54 um instead of 52 um long, so the averaging pole moves
   up by about 2 %.

Low-pass capacitor plates under the wide-line space
   The capacitor PCell draws its Metal5 bottom plate 0.6 um past the MIM on
   every side. With the two stacked capacitors 1.45 um apart, their plates,
   both wider than 10 um, stood 0.25 um apart over 25 um, where rule M5.f
   asks for 0.6 um, in lowpass and in the front end and the channel that
   place it. The kit's deck as ``signoff run`` runs it does not check two
   wide lines against each other, so its drc passed. The upper capacitor
   now stands 1.8 um above the lower one, with the outline and the ports
   unchanged.

LDO amplifier output left on a stray net
   The first schematic of ``ldo_amp`` named the drain of the VREFF-side input
   device after the mirror's output device but not after the OUT port, so
   the pair drove nothing. The operating point settled with VDD at 1 to
   16 mV and the pass gate at VDDH at every corner, which the first
   schematic run of the channel showed. The drain is now OUT.

LDO with no load drifted high at fast_hot
   With the input pair at 8 um by 1 um, the amplifier's gain at fast_hot,
   1.5 V and no load left FB 16 mV above VREFF, because the pass gate must
   sit within 0.18 V of VDDH to pass only the divider's and the
   decoupling's current. VDD read 1.179 V. A pair of 16 um by 2 um raised
   the gain and brings it to 1.176 V (``ldo_power`` testbench on the
   schematic). With the front end as the load VDD stays within 10 mV of
   1.15 V.

LDO rejection at the edge of its mask with a 4 uA tail
   With a 4 uA tail and 2 pF at the pass gate the crossover was 1.3 MHz at
   slow_hot, and the gain from VDDH to VDD reached -30.3 dB at 100 kHz,
   against at most -30 dB. An 8 uA tail doubles the amplifier's gm and the
   crossover, which gives -33.8 dB there, with the phase margin still above
   73 deg at every corner (``ldo_psrr`` and ``ldo_loop`` testbenches on the
   drawn LDO cells joined by the schematic's wiring).

Shorts and via enclosures in the drawn LDO cells
   In ``ldo_decap`` a Via1 row on the gate strap ran under the VSS column
   and later under the VDD column, so LVS found VDD shorted to VSS, both
   fixed by stopping the via rows short of the columns. In ``ldo_pass`` the
   widened Metal1 pads on the 0.16 um source and drain stripes ended
   0.045 um beyond their outer vias, under the 0.05 um endcap of V1.c1, and
   the vias now stay 0.1 um inside. In ``ldo_divider`` the capacitor's
   bottom-plate via stack put Via1 cuts over the VSS rail's own, on another
   grid, and the stack now starts at Metal2.

Channel transients past the simulator's 30-minute limit
   The first ``signoff run signoff/channel.toml`` took 43 minutes, and the
   ``channel_function`` runs at slow_cold and one more corner stopped at the
   30-minute limit. Magic writes each finger of a MOS device as an instance
   of its own, 534 in the channel, and ngspice's time grows with the number
   of PSP instances rather than with their width: one eye run took 788 s.
   ``scripts/join_fingers.py`` now joins equal parallel fingers into one
   instance with m set, 56 for the channel and 35 for the front end, which
   the configurations name as their own extraction (``make extracted``).
   The same eye run then takes 202 s, and 70 s with KLU, with the same eye of
   64.883 mV, offset and power to six digits.

Planted low-pass fault drawn with a short
   The first drawing of the planted fault ``split_cap_to_vss`` joined the
   upper low-pass capacitor's bottom plate to the lower one's, and that
   plate's edge touched the front end's Metal5 strap of the local supply, so
   the drawn fault also shorted vlocal to VSS and no longer matched its own
   schematic. The models configuration runs no LVS, so this showed only once
   the fault's build extracted the front end with ``signoff extract`` for the
   joined netlist, which refused the layout. The patch now also shortens that
   strap so that it meets the low-pass cell's VLOCAL stub only. The fault then
   matches its schematic and still fails supply_rejection, with -4.0 to
   -1.3 dB over the five corners (``psrr`` testbench on a patched copy of
   commit 0eb0b32).

Channel VDD strip planned over the bias capacitor
   The channel's first floorplan ran VDD down the front end's left edge on
   TopMetal1, over its VDD lane. The bias cell's capacitor covers that edge
   with Metal5 and TopMetal1 from y 68 to 104 um, so the strip could not
   pass. It now runs at x 77.5 to 82.5 um from the decoupling's top plate
   straight down to the front end's own TopMetal1 strap at y 14 to 18 um,
   1.9 um clear of the pass device's gate plate.

Power-on hold that never asserted at the hot corners
   The first power-on hold for the LDO fed a tap of a resistor string from
   VDDH into a long NMOS with a weak PMOS load. The long lv NMOS has a
   threshold of only about 0.17 V at l = 1 um (the reverse short-channel
   effect), so at the hot corners the hold never asserted, and where it did
   the release spread from 0.43 to 1.45 V of VDDH. The string now hangs from
   a PMOS diode and a short NMOS (l = 0.13 um) senses its 7/10 tap, so the
   hold lets go when VDDH passes a PMOS diode drop plus 10/7 of an NMOS
   threshold, 0.58 to 1.20 V over the corners (block runs of the LDO alone
   while sizing, not kept).

Power-on hold too slow on the 1 us ramp
   With an always-on l = 40 um load the hold node lagged VDDH on the 1 us
   ramp, the inverter after it followed VDDH up, and VDD peaked at 1.31 to
   1.50 V, because VREF is present from t = 0 and the reference filter was
   not emptied in time. A MOS gate capacitor from the hold node to VDDH now
   lifts it on a fast ramp, the load is mirrored from the diode, and the
   discharge of the reference filter is stronger. Every corner and ramp then
   peaks at its final VDD (``enable`` testbench, tied-EN runs).

Hold discharge switch leaking into the reference filter
   The first discharge switch (w = 2 um, l = 0.3 um) leaked 23 nA into the
   600 kOhm reference filter at fast_hot, which pulled VDD down to 1.1298 V.
   A 1 um by 0.13 um switch, with its higher threshold, leaks 1.9 nA and
   still empties the 4 pF capacitor within a fraction of a microsecond.

Gain stage loop: cascoded mirror collapsed at fast_hot
   The stage loop's transconductor first copied the cascoded mirror of
   dcoc_ota. At 62 nA a side the low threshold of the long lv NMOS put its
   diode node at 0.15 V at fast_hot, the cascode fell out of saturation and
   the loop's DC gain fell to 10.7 dB. A plain mirror of 1 um by 40 um in
   strong inversion holds the diode node at 0.27 to 0.35 V and gives 24.6 to
   30.6 dB. The injection pair's bulk is on VDD, because with its gate near
   0.2 V at fast_hot the pair had only 0.05 V across it with the bulk on its
   source. Its tail is 64 uA, because a 48 uA tail corrected only 19 mV of
   output offset at fast_hot.

Gain stage over its power budget
   The first gain stage (transconductors of 40 um and 30 um in 10 fingers,
   transimpedance inverters of 48 um and 36 um in 12) drew 2.96 mA at
   typical, 3.4 mW against 3 mW.

Gain stage lifting the front end's supply ripple past -20 dB
   The first drawn stage (transconductors of 8 fingers, transimpedance
   inverters of 10 and a 0.78 kOhm feedback) gave the channel 75.5 to
   79.8 dBOhm, and channel_rejection failed at fast_cold with -16.5 dB
   against -20 dB (``signoff run signoff/channel.toml`` on commit af22f14).
   The stage amplifies whatever differential ripple the front end's S2D puts
   out, and above the LDO's crossover the ripple on VDD is only 7 to 18 dB
   under VDDH from 10 to 160 MHz, so the channel's supply gain is the front
   end's own times the stage's 16 dB at fast_cold. A schematic run at
   fast_cold showed the front end's outputs at -34.7 dB from VDDH at 100 MHz
   and the channel's at -18.7 dB, 16 dB apart. The stage's gain was traded
   against the rejection, the transimpedance goal and the noise row over
   fourteen sizings in schematic runs (``channel_ac``, ``ldo_psrr``,
   ``gmzt_power`` and ``channel_noise`` at slow_cold, fast_cold, typical and
   slow_hot, not kept). Four transconductor fingers pushed the noise ratio to
   1.12. Six transconductor fingers with five transimpedance fingers and a
   0.73 kOhm feedback gave -21.8 dB extracted, but only 1.449 GHz at
   slow_cold, because a small transimpedance inverter feels the 40 fF of
   each injection drain and the loop's routes more. Seven transimpedance
   fingers and a 0.69 kOhm feedback keep the bandwidth.

Gain stage's loop placed over the VDDH strip
   The gain stage's loop was first placed at x = 121 um above the LDO's
   amplifier, where the VDDH port strip of the channel runs up to
   x = 123.6 um on Metal3 and Metal4. LVS found VDDH shorted to IBIAS, OUTP
   and OUTN through the loop's own wiring. The strip now ends at
   x = 120.0 um, 15.4 um wide, and the loop sits at x = 121.4 um, as far
   right as the divider below allows.

Offset printed below a tenth of a millivolt
   With the gain stage's loop the channel's output offset after EN rises
   fell to 0.01 to 0.14 mV, and ``signoff`` took enable_offset for a figure
   printed without its unit's prefix. The enable testbench now lists
   offset_mv in its as_printed, as the offset testbenches do.

Channel model's wander run ringing under trapezoidal integration
   The channel's PRBS31 record through the model took 294,000 time points
   for 200 ns where the front end's takes 8,700, because trapezoidal
   integration rings on the chain of three high-pass nodes. The wander deck
   integrates with gear, which takes 9,500.

Replicas' offset against a 60 mV string
   The first reference string carried 4 uA, so dV was about 60 mV, and the
   replicas' own offset over 30 samples reached twice the share of the taps'
   difference that it reaches now. The string carries 8 uA (dV of 114 to
   132 mV over the channel's corners). At 180 and 240 mV the replicas'
   chord no longer follows the stage's small-signal gain at fast_hot
   (0.18 and then -0.55 dB of tracking), so about 120 mV is the top
   (``gmzt_replica`` testbench runs while sizing, before commit 826be4d).

Reference mirrors in 2 um fingers
   With 2 um mirror fingers the string's current followed the corners
   differently from the IBIAS diode's 1 um fingers, and dV ran from 116 to
   149 mV (``gmzt_replica`` testbench runs while sizing). The mirrors are
   drawn in 1 um fingers like the diode (commit 826be4d).

Quarter-scale replicas spread the gain over mismatch
   Replicas a quarter of one side of the stage (two fingers each) left the
   stage's gain at 6.78 to 8.08 dB over 30 samples at slow_cold against the
   6.75 to 8.25 dB row, with one sample 0.03 dB inside it (``gmzt_gain``
   testbench on the schematic of the parent of commit 5fcacc0). Their
   offset reached 7.3 % of the taps' difference against a 3 % budget, set by
   the 0.13 um PMOS at that area (``gmzt_replica`` testbench, commit
   826be4d). Half-scale replicas (four fingers each, twice the stage's RF)
   give 7.07 to 8.03 dB on the schematic and 6.82 to 7.82 dB extracted
   (commit c8c732b) for 0.4 mW more. Their own offset was not run again. By area
   it comes to about 5 %, still over the 3 % budget, which would need about
   five times the quarter-scale area.

Rail ceiling on a threshold of its own
   The first ceiling took its threshold from a separate mirror of IBIAS, so
   the ceiling level spread by 10 mV over 30 samples. The threshold now
   comes from the ceiling pair's own tail, mirrored against the sensing
   side, for 6.7 mV. Mirroring the excess sixteen times into the
   amplifier's pull-up left the ceiling's own loop 20 deg of margin at ss,
   0 C, bcs. Eight times gives 78 to 97 deg (schematic runs while sizing,
   not kept; the cell as drawn is that of commit 3cb0c43).

Rail loop read at one sensing input
   Broken at the amplifier's SENSEHI input alone, the rail's loop read 87 to
   94 deg of margin, because SENSELO still returned the replicas' common
   mode, which the amplifier rejects only against SENSEHI. A break at the
   pass gate gave 76.5 deg where the single break read about 90. The
   ``gmzt_rail_loop`` testbench breaks both sensing inputs in antiphase and
   agrees with the gate's figure (schematic runs at typical while sizing,
   not kept).

Channel bandwidth under its 1.5 GHz goal
   With the stage widened to eight fingers and its gain locked near 7.4 dB,
   the extracted channel's bandwidth at slow_cold is 1.476 GHz, over the
   1.4 GHz row and under the 1.5 GHz goal (``signoff run
   signoff/channel.toml`` on commit 3048311). A trial with the stage's and
   the replicas' RF units shortened from 5.0 to 4.4 um made the rail hold
   the same gain at a higher VST and gave 1.517 GHz at slow_cold, but at ss,
   0 C, 1.35 V, bcs VST rose to 1.189 V, 161 mV under VDDH and at the
   ceiling, where the gain fell to 7.16 dB and no longer followed the
   string (``channel_ac`` and ``gmzt_gain`` on a copy of the same commit).
   The 5.0 um units are kept and the goal stays open in ``signoff/pending``.

Stage gain over mismatch at the crossings
   The stage's gain over 30 samples holds 6.82 to 7.82 dB at slow_cold, but
   at the crossings of ``make crossed-channel`` it spreads to 6.63 dB at ff,
   0 C, 1.5 V, bcs (sample 21), and 5 of the 240 samples fall under the
   6.75 dB bound (``doc/crossed_channel.rst``, commit c8c732b). The nominal
   gain holds at every crossing. The string's 10/4 ratio centres the stage
   near 7.35 dB rather than 7.5, and the replicas' offset spreads it by
   about +-0.5 dB. A ratio nearer 2.55 and larger replicas are the fixes
   not yet made, so the miss stands in ``signoff/pending``.
